use kemiq_eq::combiner::{analyse, synthesise, CombinerSpec, Element};
use kemiq_eq::hybrid::hybrid;
use kemiq_eq::tuned_load::tuned_load;
use kemiq_eq::units::{Capacitance, Frequency, Impedance, Resistance};
use nalgebra::Complex;

fn carrier() -> Frequency {
    Frequency::new(24.125e9).unwrap()
}

fn close(value: f64, expected: f64, tolerance: f64) -> bool {
    (value - expected).abs() <= tolerance * expected.abs()
}

// hand calculations at 24.125 GHz, written out
const L_TUNED_18FF: f64 = 604.4677e-12;
const L_TUNED_18FF_PLUS_8FF: f64 = 544.0210e-12;
const L1_50_OHM: f64 = 329.8548e-12;
const L2_50_OHM: f64 = 233.2426e-12;
const C_50_OHM: f64 = 318.5360e-15;
const C_MINUS_J50: f64 = 131.9419e-15;
const L_PLUS_J50: f64 = 329.8548e-12;

#[test]
fn tuned_load_against_hand_calculation() {
    let collector = Capacitance::new(18e-15).unwrap();
    for (other, expected) in [(0.0, L_TUNED_18FF), (8e-15, L_TUNED_18FF_PLUS_8FF)] {
        let inductance = tuned_load(carrier(), collector, other)
            .map(|load| load.inductance.value())
            .unwrap_or(f64::NAN);
        assert!(
            close(inductance, expected, 1e-5),
            "tuned load off its hand calculation: {inductance:e} H against {expected:e} H"
        );
    }
    let node = tuned_load(carrier(), collector, 8e-15)
        .unwrap()
        .node_capacitance;
    assert!(close(node.value(), 80e-15, 1e-12));
}

#[test]
fn tuned_load_refuses_bad_inputs() {
    let collector = Capacitance::new(18e-15).unwrap();
    assert!(tuned_load(carrier(), collector, -1e-18).is_err());
    assert!(tuned_load(carrier(), collector, f64::NAN).is_err());
    assert!(tuned_load(carrier(), collector, 0.0).is_ok());
    assert!(Capacitance::new(0.0).is_err());
    assert!(Capacitance::new(-18e-15).is_err());
    assert!(Frequency::new(0.0).is_err());
    assert!(Frequency::new(-24.125e9).is_err());
}

#[test]
fn hybrid_against_hand_calculation() {
    let z0 = Resistance::new(50.0).unwrap();
    let values = hybrid(carrier(), z0).map(|h| (h.l1.value(), h.l2.value(), h.c.value()));
    let (l1, l2, c) = values.unwrap_or((f64::NAN, f64::NAN, f64::NAN));
    assert!(
        close(l1, L1_50_OHM, 1e-5) && close(l2, L2_50_OHM, 1e-5) && close(c, C_50_OHM, 1e-5),
        "hybrid off its hand calculation: L1 {l1:e} H, L2 {l2:e} H and C {c:e} F against 329.85 pH, 233.24 pH and 318.54 fF"
    );
}

#[test]
fn hybrid_refuses_bad_inputs() {
    assert!(Resistance::new(0.0).is_err());
    assert!(Resistance::new(-50.0).is_err());
    assert!(Resistance::new(f64::INFINITY).is_err());
    assert!(Resistance::new(-f64::MIN_POSITIVE).is_err());
    assert!(hybrid(carrier(), Resistance::new(f64::MIN_POSITIVE).unwrap()).is_ok());
}

fn input_error(spec: CombinerSpec, drive: [Complex<f64>; 2]) -> Result<(f64, f64), String> {
    let combiner = synthesise(spec).map_err(|e| e.to_string())?;
    let report = analyse(
        &combiner.i_leg,
        &combiner.q_leg,
        spec.load,
        spec.frequency,
        drive,
    )
    .map_err(|e| e.to_string())?;
    let design = spec.source.complex();
    let worst = report
        .input
        .iter()
        .map(|z| (z - design).norm() / design.norm())
        .fold(0.0, f64::max);
    Ok((worst, report.efficiency))
}

const Q_LEADING: [Complex<f64>; 2] = [Complex { re: 1.0, im: 0.0 }, Complex { re: 0.0, im: 1.0 }];
const Q_LAGGING: [Complex<f64>; 2] = [Complex { re: 1.0, im: 0.0 }, Complex { re: 0.0, im: -1.0 }];

fn assert_design_met(spec: CombinerSpec) {
    match input_error(spec, Q_LEADING) {
        Ok((error, efficiency)) => {
            assert!(
                error < 1e-6,
                "input impedance off the design load by {:.3e} of it for source {} and load {}",
                error,
                spec.source,
                spec.load
            );
            assert!(
                close(efficiency, 1.0, 1e-6),
                "the load takes {efficiency} of the input power for source {} and load {}",
                spec.source,
                spec.load
            );
        }
        Err(e) => panic!("input impedance off the design load: no network ({e})"),
    }
}

#[test]
fn combiner_meets_the_thesis_case_by_nodal_analysis() {
    // appendix B of the thesis: 52.5/2 ohm at each input, 25 ohm load
    let spec = CombinerSpec {
        frequency: carrier(),
        source: Impedance::resistive(52.5 / 2.0).unwrap(),
        load: Impedance::resistive(25.0).unwrap(),
    };
    assert_design_met(spec);
    let combiner = synthesise(spec).unwrap();
    let drawn = [
        combiner.i_leg.input_series,
        combiner.i_leg.shunt,
        combiner.i_leg.load_series,
        combiner.q_leg.input_series,
        combiner.q_leg.shunt,
        combiner.q_leg.load_series,
    ]
    .iter()
    .filter(|e| !matches!(e, Element::Short | Element::Open))
    .count();
    assert_eq!(
        drawn, 4,
        "the thesis expects four elements in the single-ended form"
    );
}

#[test]
fn combiner_meets_other_design_loads() {
    let out = Impedance::resistive(100.0).unwrap();
    for (r, x) in [
        (100.0, 0.0),
        (60.0, 0.0),
        (160.0, 0.0),
        (100.0, 30.0),
        (80.0, -20.0),
    ] {
        let spec = CombinerSpec::differential(carrier(), Impedance::new(r, x).unwrap(), out);
        assert_design_met(spec);
    }
}

#[test]
fn combiner_of_equal_loads_is_one_series_reactance_per_leg() {
    let hundred = Impedance::resistive(100.0).unwrap();
    let combiner = synthesise(CombinerSpec::differential(carrier(), hundred, hundred)).unwrap();
    assert_eq!(combiner.i_leg.input_series, Element::Short);
    assert_eq!(combiner.i_leg.shunt, Element::Open);
    assert_eq!(combiner.q_leg.input_series, Element::Short);
    assert_eq!(combiner.q_leg.shunt, Element::Open);
    match (combiner.i_leg.load_series, combiner.q_leg.load_series) {
        (Element::Capacitor(c), Element::Inductor(l)) => {
            assert!(
                close(c.value(), C_MINUS_J50, 1e-6),
                "I leg {c} is not -j50 ohm"
            );
            assert!(
                close(l.value(), L_PLUS_J50, 1e-6),
                "Q leg {l} is not +j50 ohm"
            );
        }
        other => {
            panic!("expected a capacitor in the I leg and an inductor in the Q leg, got {other:?}")
        }
    }
    let components = combiner.differential().unwrap();
    assert_eq!(components.len(), 4);
    for component in &components {
        let (from, to) = &component.nodes;
        let leg = &component.name[..1];
        assert!(from.starts_with("in") && from.ends_with(leg) && to.starts_with("out"));
    }
}

#[test]
fn combiner_rejects_the_lagging_drive() {
    let spec = CombinerSpec::differential(
        carrier(),
        Impedance::resistive(100.0).unwrap(),
        Impedance::resistive(100.0).unwrap(),
    );
    let (error, _) = input_error(spec, Q_LAGGING).unwrap();
    // each input sees (1 -/+ 2j) R under the wrong sense
    assert!(
        error > 1.5,
        "the lagging drive left the inputs within {error} of the design load"
    );
}

#[test]
fn combiner_refuses_bad_ports() {
    assert!(Impedance::new(0.0, 0.0).is_err());
    assert!(Impedance::new(-50.0, 0.0).is_err());
    assert!(Impedance::new(50.0, f64::NAN).is_err());
    assert!(Impedance::new(f64::MIN_POSITIVE, 0.0).is_ok());
}

#[test]
fn combiner_reports_elements_below_the_kit() {
    // equal 10 ohm loads give +j5 ohm in the Q leg, 32.99 pH, under the kit's 33.303 pH
    for (load, reported) in [(10.0, 1), (10.1, 0), (100.0, 0)] {
        let port = Impedance::resistive(load).unwrap();
        let combiner = synthesise(CombinerSpec::differential(carrier(), port, port)).unwrap();
        let small = combiner.below_kit();
        assert_eq!(small.len(), reported, "{load} ohm: {small:?}");
    }
}

#[test]
fn kit_minimum_elements() {
    use kemiq_eq::combiner::{KIT_MIN_CAPACITANCE, KIT_MIN_INDUCTANCE};
    use kemiq_eq::units::Inductance;
    assert!(close(KIT_MIN_CAPACITANCE, 2.1318e-15, 1e-4));
    assert!(Element::Capacitor(Capacitance::new(2.131e-15).unwrap()).below_kit());
    assert!(!Element::Capacitor(Capacitance::new(2.132e-15).unwrap()).below_kit());
    assert!(Element::Inductor(Inductance::new(KIT_MIN_INDUCTANCE * 0.9999).unwrap()).below_kit());
    assert!(!Element::Inductor(Inductance::new(KIT_MIN_INDUCTANCE).unwrap()).below_kit());
}

#[test]
fn combiner_port_impedances_agree_with_ngspice() {
    use kemiq_eq::spice::{run, Deck, Kit};

    let spec = CombinerSpec {
        frequency: carrier(),
        source: Impedance::resistive(52.5 / 2.0).unwrap(),
        load: Impedance::resistive(25.0).unwrap(),
    };
    let combiner = synthesise(spec).unwrap();
    let nodal = combiner.design_report().unwrap();

    // currents into both inputs, Q leading I by 90 degrees
    let mut circuit = combiner.spice_lines();
    circuit.extend([
        "iin_i 0 in_i dc 0 ac 1 0".to_string(),
        "iin_q 0 in_q dc 0 ac 1 90".to_string(),
        "rload out 0 25".to_string(),
    ]);
    let control = [
        "ac lin 1 24.125e9 24.125e9",
        "let vi_re = real(v(in_i))",
        "let vi_im = imag(v(in_i))",
        "let vq_re = real(v(in_q))",
        "let vq_im = imag(v(in_q))",
        "let vout = abs(v(out))",
        "echo \"vi_re = $&vi_re\"",
        "echo \"vi_im = $&vi_im\"",
        "echo \"vq_re = $&vq_re\"",
        "echo \"vq_im = $&vq_im\"",
        "echo \"vout = $&vout\"",
    ];
    let deck = Deck {
        title: "combiner port impedances".into(),
        circuit,
        control: control.iter().map(|line| line.to_string()).collect(),
    };
    let folder = std::env::temp_dir().join(format!("kemiq-eq-combiner-ac-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let kit = Kit::from_env().expect("the kit for ngspice");
    let figures = run(
        &kit,
        &folder,
        &deck,
        &["vi_re", "vi_im", "vq_re", "vq_im", "vout"],
    )
    .expect("ngspice .ac run of the realised combiner")
    .figures;
    let value = |name: &str| figures.value(name).unwrap();

    let zi = Complex::new(value("vi_re"), value("vi_im"));
    println!("ngspice: I input {zi}, nodal {}", nodal.input[0]);
    let zq = Complex::new(value("vq_re"), value("vq_im")) / Complex::new(0.0, 1.0);
    for (spice, nodal, name) in [(zi, nodal.input[0], "I"), (zq, nodal.input[1], "Q")] {
        assert!(
            (spice - nodal).norm() < 1e-3 * nodal.norm(),
            "{name} input: ngspice gives {spice}, nodal analysis {nodal}"
        );
        assert!((spice - Complex::new(26.25, 0.0)).norm() < 1e-3 * 26.25);
    }
    let power_load = value("vout").powi(2) / 25.0;
    let power_in = zi.re + zq.re;
    assert!(
        close(power_load / power_in, 1.0, 1e-3),
        "ngspice efficiency {}",
        power_load / power_in
    );
    std::fs::remove_dir_all(&folder).ok();
}
