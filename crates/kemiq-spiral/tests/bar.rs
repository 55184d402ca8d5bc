use kemiq_spiral::model::bar_inductance;
use kemiq_spiral::SpiralError;

#[test]
fn bar_by_hand() {
    // TopMetal2 bar 100 um long, 4 um wide, 3 um thick:
    // mu0 l / (2 pi) = 2e-7 H/m x 100e-6 m = 2e-11 H
    // ln(2 x 100 / 7) = ln(28.571) = 3.35241, + 0.50049 + 7/300 = 3.87624
    // 2e-11 H x 3.87624 = 77.52 pH
    let value = bar_inductance(100e-6, 4e-6, 3e-6).unwrap();
    assert!((value / 77.52e-12 - 1.0).abs() < 0.005, "{value:e}");
}

#[test]
fn bar_refuses_sizes_that_are_not_positive() {
    for bad in [0.0, -1e-6, f64::NAN, f64::INFINITY] {
        for (sizes, name) in [
            ((bad, 4e-6, 3e-6), "length"),
            ((100e-6, bad, 3e-6), "width"),
            ((100e-6, 4e-6, bad), "thickness"),
        ] {
            match bar_inductance(sizes.0, sizes.1, sizes.2) {
                Err(SpiralError::Input(reason)) => {
                    assert!(reason.contains(name), "{reason}")
                }
                other => panic!("{name} {bad} gave {other:?}"),
            }
        }
    }
}
