mod common;

use std::fs;

use common::{fixture, kit, test_folder};
use kemiq_spiral::stack::{
    PlateCoefficients, Process, Stack, EXTRACT_TECH_FILE, ITF_FILE, VACUUM_PERMITTIVITY,
};
use kemiq_spiral::SpiralError;

fn close(value: f64, expected: f64, tolerance: f64) -> bool {
    (value - expected).abs() <= tolerance * expected.abs()
}

#[test]
fn fixtures_are_the_kit_files() {
    for (name, relative) in [
        ("sg13g2_typ.itf", ITF_FILE),
        ("ihp-sg13g2-extract.tech", EXTRACT_TECH_FILE),
    ] {
        let copy = fs::read(fixture(name)).expect("fixture read");
        let original = fs::read(kit().join(relative)).expect("kit file read");
        assert!(
            copy == original,
            "tests/fixtures/{name} differs from the kit's {relative}"
        );
    }
}

#[test]
fn reads_the_kit_stack() {
    let process = Process::from_env().unwrap();
    let stack = &process.stack;
    assert_eq!(
        (
            stack.topmetal2.thickness_m,
            stack.topmetal2.sheet_resistance
        ),
        (3.0e-6, 0.011)
    );
    assert_eq!(
        (
            stack.topmetal1.thickness_m,
            stack.topmetal1.sheet_resistance
        ),
        (2.0e-6, 0.018)
    );
    // the kit's line: CONDUCTOR Metal5 {THICKNESS=0.490 WMIN=0.2 SMIN=0.21 RPSQ=0.088 }
    assert!(
        close(stack.metal5.thickness_m, 0.49e-6, 1e-12) && stack.metal5.sheet_resistance == 0.088
    );
    assert!(close(stack.underpass.distance_m, 2.8e-6, 1e-9) && stack.underpass.permittivity == 4.1);
    assert!(close(stack.topmetal2_over_metal1.distance_m, 9.73e-6, 1e-9));
    assert!(close(stack.topmetal1_over_metal1.distance_m, 4.93e-6, 1e-9));
    assert_eq!(stack.topvia2_resistance, 1.1);
    let plate = &process.plate;
    assert!(
        close(plate.topmetal2_area, 3.716e-6, 1e-12)
            && close(plate.topmetal2_perimeter, 32.318e-12, 1e-12)
    );
    assert!(
        close(plate.topmetal1_area, 7.304e-6, 1e-12)
            && close(plate.topmetal1_perimeter, 39.678e-12, 1e-12)
    );
    assert_eq!(
        Stack::read(&fixture("sg13g2_typ.itf")).unwrap().topmetal2,
        stack.topmetal2
    );
}

#[test]
fn itf_heights_agree_with_magic_area_coefficients() {
    // two kit files, one check: the parallel-plate value of the ITF heights against Magic's area terms
    let process = Process::from_env().unwrap();
    let stack = &process.stack;
    let topmetal2 = VACUUM_PERMITTIVITY * stack.topmetal2_over_metal1.permittivity
        / stack.topmetal2_over_metal1.distance_m;
    let topmetal1 = VACUUM_PERMITTIVITY * stack.topmetal1_over_metal1.permittivity
        / stack.topmetal1_over_metal1.distance_m;
    println!(
        "ITF parallel plate: TopMetal2 {:.3} aF/um², TopMetal1 {:.3} aF/um², TopMetal2 over TopMetal1 {:.3} aF/um²",
        topmetal2 * 1e6,
        topmetal1 * 1e6,
        stack.underpass.capacitance_per_area() * 1e6
    );
    assert!(close(topmetal2, process.plate.topmetal2_area, 0.02));
    assert!(close(topmetal1, process.plate.topmetal1_area, 0.02));
    // Magic's own TopMetal2 over TopMetal1 term, 12.965 aF/um²
    assert!(close(
        stack.underpass.capacitance_per_area(),
        12.965e-6,
        0.02
    ));
}

fn stack_reason(result: Result<Stack, SpiralError>, path: &std::path::Path) -> String {
    match result {
        Err(SpiralError::Stack {
            path: named,
            reason,
        }) => {
            assert_eq!(named, path);
            reason
        }
        other => panic!("expected a stack error, got {other:?}"),
    }
}

#[test]
fn refuses_missing_or_garbled_itf() {
    let folder = test_folder("stack-itf");
    let original = fs::read_to_string(fixture("sg13g2_typ.itf")).unwrap();
    let cases = [
        (
            "no-topmetal2.itf",
            original.replace("CONDUCTOR TopMetal2 ", "CONDUCTOR TopMetalX "),
            "no CONDUCTOR TopMetal2",
        ),
        (
            "garbled-rpsq.itf",
            original.replace("RPSQ=0.011", "RPSQ=0.0l1"),
            "RPSQ=0.0l1 is not a number",
        ),
        (
            "no-thickness.itf",
            original.replace("{THICKNESS=2.0    WMIN=1.5", "{WMIN=1.5"),
            "TopMetal1 has no THICKNESS",
        ),
        (
            "no-topvia2.itf",
            original.replace("VIA TopVia2", "$ VIA TopVia2"),
            "no VIA FROM=TopMetal1 TO=TopMetal2",
        ),
        (
            "unclosed.itf",
            original.replace("RPV=1.1 }", "RPV=1.1 "),
            "unclosed",
        ),
        ("empty.itf", String::new(), "no DIELECTRIC"),
    ];
    for (name, text, expected) in cases {
        assert_ne!(text, original, "{name} was not changed");
        let path = folder.join(name);
        fs::write(&path, text).unwrap();
        let reason = stack_reason(Stack::read(&path), &path);
        assert!(reason.contains(expected), "{name}: {reason}");
    }
    let missing = folder.join("missing.itf");
    assert!(stack_reason(Stack::read(&missing), &missing).contains("cannot be read"));
}

#[test]
fn refuses_missing_or_garbled_extraction_rules() {
    let folder = test_folder("stack-tech");
    let original = fs::read_to_string(fixture("ihp-sg13g2-extract.tech")).unwrap();
    let cases = [
        (
            "no-sideoverlap.tech",
            original.replacen(
                " defaultsideoverlap allm7 metal7 allm1 metal1 32.318",
                "",
                1,
            ),
            "no nominal \"defaultsideoverlap allm7 metal7 allm1 metal1\"",
        ),
        (
            "garbled.tech",
            original.replacen(
                "allm6 metal6 allm1 metal1 7.304",
                "allm6 metal6 allm1 metal1 7,304",
                1,
            ),
            "\"7,304\" is not a number",
        ),
        (
            "no-extract.tech",
            original.replacen("extract\n", "drc\n", 1),
            "no nominal",
        ),
    ];
    for (name, text, expected) in cases {
        assert_ne!(text, original, "{name} was not changed");
        let path = folder.join(name);
        fs::write(&path, text).unwrap();
        let error = PlateCoefficients::read(&path).unwrap_err();
        match &error {
            SpiralError::Stack {
                path: named,
                reason,
            } => {
                assert_eq!(named, &path);
                assert!(reason.contains(expected), "{name}: {reason}");
            }
            other => panic!("expected a stack error, got {other:?}"),
        }
    }
    let missing = folder.join("missing.tech");
    assert!(PlateCoefficients::read(&missing)
        .unwrap_err()
        .to_string()
        .contains("cannot be read"));
}

#[test]
fn refuses_a_kit_folder_without_the_files() {
    let folder = test_folder("stack-nokit");
    let error = Process::from_kit(&folder.join("nokit"))
        .unwrap_err()
        .to_string();
    assert!(
        error.contains("nokit")
            && error.contains("sg13g2_typ.itf")
            && error.contains("cannot be read"),
        "{error}"
    );
}
