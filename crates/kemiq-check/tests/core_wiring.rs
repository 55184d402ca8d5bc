use std::path::{Path, PathBuf};

use kemiq_check::core_wiring::{check, Net, Report};
use kemiq_check::CheckError;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("../../tests/cases/core_wiring")
        .join(format!("{name}.spice"))
}

fn report(core: &str) -> Report {
    check(&case(core), &case("gilbert")).unwrap_or_else(|e| panic!("{core}: {e}"))
}

fn refused(core: &str, cell: &str) -> String {
    match check(&case(core), &case(cell)) {
        Ok(report) => panic!("{core} against {cell} was printed:\n{}", report.table()),
        Err(e) => e.to_string(),
    }
}

fn assert_net(net: &Net, name: &str, core_ff: f64, cells_ff: f64) {
    assert_eq!(net.name, name);
    assert!((net.core_ff - core_ff).abs() < 1e-9, "{net:?}");
    assert!((net.cells_ff - cells_ff).abs() < 1e-9, "{net:?}");
    assert!(
        (net.own_ff() - (core_ff - cells_ff)).abs() < 1e-9,
        "{net:?}"
    );
}

/// The line of the table that starts with `net`.
fn table_line<'a>(table: &'a str, net: &str) -> &'a str {
    table
        .lines()
        .find(|line| line.split_whitespace().next() == Some(net))
        .unwrap_or_else(|| panic!("no line {net} in\n{table}"))
}

#[test]
fn hand_figures_of_every_net() {
    // one cell: outp 20 + 2 x 5 = 30 fF, outn 22 + 2 x 5 = 32 fF, t1 7 + 2 x 1 = 9 fF,
    // t2 8 + 2 x 1 = 10 fF, tail 4 + 1.5 = 5.5 fF
    let report = report("outp_larger");
    let rows = report.rows();
    assert_eq!(rows.len(), 4);

    // outp 100 + 500 + 2 x 10, outn 90 + 2 x 10, each with two cells
    assert_net(&rows[0].0, "outp", 620.0, 60.0);
    assert_net(&rows[0].1, "outn", 110.0, 64.0);
    assert_net(&rows[1].0, "t1_0", 19.0, 9.0);
    assert_net(&rows[1].1, "t2_0", 13.0, 10.0);
    assert_net(&rows[2].0, "t1_90", 18.0, 9.0);
    assert_net(&rows[2].1, "t2_90", 16.0, 10.0);

    // the tails are no differential pair, so their capacitor counts once
    assert_net(&rows[3].0, "tail_0", 7.0, 5.5);
    assert_net(&rows[3].1, "tail_90", 5.0, 5.5);
    assert!(rows[3].1.own_ff() < 0.0);

    let cell = report.cell_nets();
    let names: Vec<&str> = cell.iter().map(|(net, _)| *net).collect();
    assert_eq!(names, ["outp", "outn", "t1", "t2", "tail"]);
    assert!((cell[1].1 - 32.0).abs() < 1e-9);
}

#[test]
fn outputs_keep_their_columns_in_either_order() {
    let outp = report("outp_larger");
    let outn = report("outn_larger");
    assert_net(&outn.rows()[0].0, "outp", 110.0, 60.0);
    assert_net(&outn.rows()[0].1, "outn", 620.0, 64.0);
    for report in [&outp, &outn] {
        for (index, row) in report.rows().iter().enumerate().skip(1) {
            assert_eq!(row, &outp.rows()[index]);
        }
    }

    let line = table_line(&outn.table(), "outp").to_string();
    let words: Vec<&str> = line.split_whitespace().collect();
    assert_eq!(
        words,
        ["outp", "110.00", "60.00", "50.00", "outn", "620.00", "64.00", "556.00"]
    );
    let line = table_line(&outp.table(), "outp").to_string();
    let words: Vec<&str> = line.split_whitespace().collect();
    assert_eq!(
        words,
        ["outp", "620.00", "60.00", "560.00", "outn", "110.00", "64.00", "46.00"]
    );
}

#[test]
fn missing_net_fails() {
    let message = refused("missing_net", "gilbert");
    assert!(
        message.contains("missing_net.spice: no capacitor on t1_90"),
        "{message}"
    );

    // a core netlist in place of the cell's holds no t1
    let message = refused("outp_larger", "outp_larger");
    assert!(message.contains("no capacitor on t1"), "{message}");
}

#[test]
fn garbled_line_fails() {
    let message = refused("garbled", "gilbert");
    assert!(message.contains("line 8: expected name"), "{message}");
    let message = refused("outp_larger", "garbled");
    assert!(message.contains("garbled.spice: line 8"), "{message}");
}

#[test]
fn missing_netlist_fails() {
    for (core, cell) in [("absent", "gilbert"), ("outp_larger", "absent")] {
        assert!(matches!(
            check(&case(core), &case(cell)),
            Err(CheckError::Io { .. })
        ));
    }
}
