use std::fs;
use std::path::{Path, PathBuf};

use kemiq_check::resistivity::{Resistivity, Spread};
use kemiq_check::CheckError;
use kemiq_layout::rules::Conductor;

fn table_path() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../data/wire_resistance.txt")
}

fn table() -> Resistivity {
    Resistivity::load(&table_path()).expect("the committed wire resistance table")
}

/// The committed table with its first `from` replaced by `to`.
fn edited(from: &str, to: &str) -> String {
    let text = fs::read_to_string(table_path()).unwrap();
    assert!(text.contains(from), "no '{from}' in the table");
    text.replacen(from, to, 1)
}

fn refused(text: &str, reason: &str) {
    let error = Resistivity::parse(text).expect_err("a refusal");
    assert!(error.contains(reason), "{error}");
}

#[test]
fn committed_table() {
    let table = table();
    assert_eq!(table.measured_at(), 27.0);
    for conductor in Conductor::ALL {
        if conductor.is_cut() && conductor != Conductor::Cont {
            assert!(table.cut(conductor, Spread::Max).unwrap() > 0.0);
        } else if !conductor.is_cut() {
            assert!(table.sheet(conductor, Spread::Max, 125.0).unwrap() > 0.0);
        }
    }
}

#[test]
fn hand_check() {
    let table = table();

    // 0.011 * (1 + 3800e-6 * 98)
    let sheet = table
        .sheet(Conductor::TopMetal2, Spread::Target, 125.0)
        .unwrap();
    assert!((sheet - 0.0150964).abs() < 1e-12, "{sheet}");

    assert_eq!(
        table.sheet(Conductor::Metal1, Spread::Max, 27.0).unwrap(),
        0.135
    );
    assert_eq!(table.cut(Conductor::Via1, Spread::Target).unwrap(), 9.0);
    assert_eq!(table.cut(Conductor::TopVia2, Spread::Max).unwrap(), 2.2);
}

#[test]
fn refusals() {
    refused(&edited("RVIA3 ohm/cut 5 9 20\n", ""), "no row RVIA3");
    refused(&edited("TC1RSTM1 ppm/K - 3700 -\n", ""), "TC1RSTM1");
    refused(&edited("RSTM1 mohm/sq", "RSTM2 mohm/sq"), "repeated row");
    refused(&edited("RVIA4 ", "RVIA5 "), "unknown row");
    refused(&edited("RTV1 ohm/cut", "RTV1 mohm/sq"), "unit mohm/sq");
    refused(
        &edited("RSMET2 mohm/sq 73 88 103", "RSMET2 mohm/sq 73 88"),
        "expected name",
    );
    refused(
        &edited("RSMET3 mohm/sq 73 88", "RSMET3 mohm/sq 73 eighty"),
        "no positive number",
    );
    refused(
        &edited("RTV2 ohm/cut 0.5", "RTV2 ohm/cut -0.5"),
        "no positive number",
    );
    refused(
        &edited("RVIA2 ohm/cut 5 9", "RVIA2 ohm/cut 10 9"),
        "out of order",
    );
    refused(&edited("# measured at: 27 °C\n", ""), "measured at");
    refused("", "measured at");
}

#[test]
fn metal_and_cut_apart() {
    let table = table();
    assert!(table.sheet(Conductor::Via1, Spread::Target, 27.0).is_err());
    assert!(table.cut(Conductor::Metal1, Spread::Target).is_err());
    let error = table.cut(Conductor::Cont, Spread::Target).unwrap_err();
    assert!(error.to_string().contains("Cont"), "{error}");
}

#[test]
fn missing_file() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("no_such_table.txt");
    let error = Resistivity::load(&path).unwrap_err();
    assert!(matches!(error, CheckError::Io { .. }), "{error}");
    assert!(error.to_string().contains("no_such_table.txt"), "{error}");
}
