use std::path::{Path, PathBuf};

use kemiq_check::coupling::{check, Report, Row};
use kemiq_check::CheckError;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("../../tests/cases/coupling")
        .join(format!("{name}.spice"))
}

fn report(name: &str) -> Report {
    check(&case(name)).unwrap_or_else(|e| panic!("{name}: {e}"))
}

fn row<'a>(report: &'a Report, net: &str, positive: &str) -> &'a Row {
    report
        .rows()
        .iter()
        .find(|r| r.net == net && r.positive == positive)
        .unwrap_or_else(|| panic!("no row {net} to {positive}\n{}", report.table()))
}

fn table_line<'a>(table: &'a str, net: &str, pair: &str) -> &'a str {
    table
        .lines()
        .find(|line| line.split_whitespace().take(2).eq([net, pair]))
        .unwrap_or_else(|| panic!("no line {net} {pair} in\n{table}"))
}

fn refused(name: &str) -> String {
    match check(&case(name)) {
        Ok(report) => panic!("{name} was judged:\n{}", report.table()),
        Err(e) => e.to_string(),
    }
}

#[test]
fn equal_values_give_zero_mismatch() {
    let report = report("equal");
    assert_eq!(report.rows().len(), 2, "{}", report.table());
    for r in report.rows() {
        assert_eq!(r.mismatch_percent(), 0.0);
        assert!(!r.over_limit());
        assert_eq!(r.missing(), None);
    }
    assert!((row(&report, "tail", "t1").positive_ff - 3.2).abs() < 1e-9);
    assert!(report.over_limit().is_empty());
}

#[test]
fn spice_suffixes_and_exponents_parse() {
    let report = report("suffixes");
    assert_eq!(report.rows().len(), 5, "{}", report.table());
    for r in report.rows() {
        assert!((r.positive_ff - 1.5).abs() < 1e-9, "{r:?}");
        assert!(r.mismatch_percent() < 1e-9, "{r:?}");
    }
}

#[test]
fn just_past_the_limit_is_marked() {
    let report = report("limit");
    let past = row(&report, "vss", "outp");
    let under = row(&report, "tail", "lop");
    assert!((past.mismatch_percent() - 10.1).abs() < 1e-9);
    assert!((under.mismatch_percent() - 9.9).abs() < 1e-9);
    assert!(past.over_limit());
    assert!(!under.over_limit());
    assert_eq!(report.worst(), past);

    let table = report.table();
    assert!(table_line(&table, "vss", "outp/outn").ends_with("over 10 %"));
    assert!(!table_line(&table, "tail", "lop/lon").contains("over"));
}

#[test]
fn mismatch_does_not_depend_on_the_larger_half() {
    let positive = report("positive_larger");
    let negative = report("negative_larger");
    assert_eq!(positive.rows().len(), 2);
    assert_eq!(negative.rows().len(), 2);
    for (p, n) in positive.rows().iter().zip(negative.rows()) {
        assert_eq!((&p.net, p.positive), (&n.net, n.positive));
        assert_eq!(p.mismatch_percent(), n.mismatch_percent());
        assert_eq!(p.difference_ff(), -n.difference_ff());
    }
    for report in [&positive, &negative] {
        let worst = report.worst();
        assert_eq!((worst.net.as_str(), worst.positive), ("vss", "outp"));
        assert!(worst.over_limit());
    }
}

#[test]
fn hand_calculation_of_one_mismatch() {
    // vss to outp 2.2 pF, to outn 1900 fF: (2200 - 1900) / 2200 = 13.636 %
    let report = report("hand");
    let worst = report.worst();
    assert!((worst.positive_ff - 2200.0).abs() < 1e-9);
    assert!((worst.difference_ff() - 300.0).abs() < 1e-9);
    assert!((worst.mismatch_percent() - 13.636).abs() < 1e-3);
    assert!(worst.over_limit());
}

#[test]
fn capacitors_on_one_pair_of_nets_add_up() {
    let report = report("parallel");
    let r = row(&report, "vss", "outp");
    assert!((r.positive_ff - 3.0).abs() < 1e-9);
    assert!((r.negative_ff - 3.0).abs() < 1e-9);
    assert!(r.mismatch_percent() < 1e-9);
}

#[test]
fn pieces_of_an_rc_extraction_count_as_their_net() {
    let report = report("pieces");
    // t1 to outp through t1 and t1__label1, t1 to outn through t1__label2; the 5 fF between
    // two pieces of t1 couples nothing
    let r = row(&report, "t1", "outp");
    assert!((r.positive_ff - 3.0).abs() < 1e-9);
    assert!((r.negative_ff - 3.0).abs() < 1e-9);
    assert!(report.rows().iter().all(|r| !r.net.contains("__")));
}

#[test]
fn a_piece_without_its_net_fails() {
    let message = refused("nameless_piece");
    assert!(message.contains("without its net"), "{message}");
}

#[test]
fn one_sided_pair_reads_full_mismatch() {
    let report = report("one_sided");
    assert_eq!(report.rows().len(), 2, "{}", report.table());
    let worst = report.worst();
    assert_eq!((worst.net.as_str(), worst.positive), ("vss", "outp"));
    assert_eq!(worst.mismatch_percent(), 100.0);
    assert_eq!(worst.missing(), Some("outn"));
    assert!(table_line(&report.table(), "vss", "outp/outn")
        .contains("no capacitor to outn, counted as 0"));
    assert_eq!(row(&report, "tail", "lop").mismatch_percent(), 0.0);
}

#[test]
fn garbled_capacitor_fails() {
    let message = refused("garbled");
    assert!(message.contains("line 3: expected name"), "{message}");
}

#[test]
fn value_that_is_no_number_fails() {
    let message = refused("not_a_number");
    assert!(
        message.contains("line 3: value two is no number"),
        "{message}"
    );
}

#[test]
fn negative_value_fails() {
    let message = refused("negative");
    assert!(message.contains("line 3: value -2f is not"), "{message}");
}

#[test]
fn repeated_or_shorted_capacitor_fails() {
    let message = refused("repeated");
    assert!(
        message.contains("line 4: repeated capacitor cw1"),
        "{message}"
    );
    let message = refused("shorted");
    assert!(
        message.contains("line 4: both ends on one net"),
        "{message}"
    );
}

#[test]
fn netlist_without_capacitors_fails() {
    for name in ["empty", "no_capacitor"] {
        let message = refused(name);
        assert!(message.contains("no coupling capacitor"), "{message}");
    }
}

#[test]
fn netlist_with_no_pair_coupled_fails() {
    let message = refused("unpaired");
    assert!(message.contains("no net couples"), "{message}");
}

#[test]
fn missing_netlist_fails() {
    assert!(matches!(check(&case("absent")), Err(CheckError::Io { .. })));
}

#[test]
fn output_wiring_counts_the_other_output_twice_and_takes_the_larger() {
    use kemiq_check::coupling::Couplings;
    // outp: 10 to vss, 3 to t1, 2 to outn twice = 17 fF; outn: 12 to vss, 2 twice = 16 fF
    let text = "c1 outp vss 10f\nc2 outp__3 t1 3f\nc3 outp outn 2f\nc4 outn vss 12f\n";
    let couplings = Couplings::parse(text).unwrap();
    assert!((couplings.differential_load_ff("outp", "outn") - 17.0).abs() < 1e-9);
    assert!((couplings.differential_load_ff("outn", "outp") - 16.0).abs() < 1e-9);
    assert!((couplings.output_wiring().unwrap() - 17e-15).abs() < 1e-24);

    // the larger in the other order
    let swapped = text
        .replace("outp", "x")
        .replace("outn", "outp")
        .replace('x', "outn");
    let couplings = Couplings::parse(&swapped).unwrap();
    assert!((couplings.output_wiring().unwrap() - 17e-15).abs() < 1e-24);

    let reason = Couplings::parse("c1 outp vss 1f\n")
        .unwrap()
        .output_wiring()
        .unwrap_err();
    assert!(reason.contains("no capacitor on outn"), "{reason}");
    let missing = kemiq_check::coupling::output_wiring(&case("no_such_netlist")).unwrap_err();
    assert!(matches!(missing, CheckError::Io { .. }), "{missing}");
    let garbled = kemiq_check::coupling::output_wiring(&case("garbled")).unwrap_err();
    assert!(garbled.to_string().contains("line"), "{garbled}");
}
