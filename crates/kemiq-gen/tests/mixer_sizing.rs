use std::f64::consts::PI;
use std::fs;
use std::path::PathBuf;
use std::sync::OnceLock;

use kemiq_gen::gilbert::GilbertCell;
use kemiq_gen::mixer_sizing::{self, MixerSizing, MixerSpec};
use kemiq_spiral::deck;
use kemiq_spiral::geometry::SpiralKind;

const CARRIER: f64 = 24.125e9;

fn run_dir(test: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("kemiq-mixer-{test}-{}", std::process::id()));
    let _ = fs::remove_dir_all(&dir);
    dir
}

fn spec() -> MixerSpec {
    MixerSpec {
        frequency: CARRIER,
        tail_current: 15e-3,
        quad_devices: 2,
        emitters: 10,
        vce: 1.2,
        node_capacitance: 0.0,
        load_trim: 1.0,
    }
}

// one ngspice run shared by the tests of this file
fn sized() -> &'static MixerSizing {
    static SIZED: OnceLock<MixerSizing> = OnceLock::new();
    SIZED.get_or_init(|| mixer_sizing::size(&run_dir("sizing"), &spec()).unwrap())
}

fn relative(value: f64, reference: f64) -> f64 {
    (value / reference - 1.0).abs()
}

/// Reverse-biased depletion capacitance, C0 / (1 - V/P)^M for V < 0.
fn depletion(zero_bias: f64, voltage: f64, potential: f64, grading: f64) -> f64 {
    zero_bias / (1.0 - voltage / potential).powf(grading)
}

#[test]
fn default_spec_is_the_gilbert_cell() {
    let cell = GilbertCell::default();
    assert_eq!(spec().quad_devices, cell.quad_devices());
    assert_eq!(spec().emitters, cell.quad().emitters());
    assert_eq!(spec().tail_current, cell.tail_current());
}

#[test]
fn mixer_tuned_load_against_hand_calculation() {
    let sized = sized();
    let device = &sized.device;
    eprintln!(
        "device {} at {:.4e} A, {:.4} V; transistor {}; tuned load {} bare, {} with plate, node {}",
        device.capacitance,
        device.collector_current,
        device.vce,
        sized.transistor,
        sized.tuned_load.without_plate,
        sized.tuned_load.inductance,
        sized.tuned_load.capacitance
    );

    // 15 mA / 2 / 2 devices
    assert!(relative(device.collector_current, 3.75e-3) < 0.01);
    assert!((device.vce - 1.2).abs() < 1e-3);

    // the model card's capacitances at the collector, as in kemiq-eq's own test, with VBE
    // about 0.83 V at 0.375 mA per emitter: VBC = -0.37 V, VSC = -1.2 V
    // 5.900 + 3.599 + 8.373 + 7.065 fF = 24.94 fF per device, 49.87 fF per transistor
    let scale: f64 = 0.25 * 10.0;
    let hand_device = 2.36e-15 * scale
        + depletion(1.53e-15 * scale, 0.83 - 1.2, 0.558, 0.12)
        + depletion(3.56e-15 * scale, 0.83 - 1.2, 0.558, 0.12)
        + depletion(4.56e-15 * scale.powf(0.8), -1.2, 0.46, 0.23);
    assert!(
        (hand_device - 24.94e-15).abs() < 0.01e-15,
        "{hand_device:e}"
    );
    let hand_transistor = 2.0 * hand_device;
    let hand_load = 1.0 / (16.0 * (PI * CARRIER).powi(2) * hand_transistor);
    let ratio = sized.tuned_load.without_plate.value() / hand_load;
    eprintln!("hand {hand_load:e} H for {hand_transistor:e} F, ratio {ratio:.3}");
    assert!((ratio - 1.0).abs() < 0.35, "ratio {ratio}");

    // from the printed capacitance of one device
    let transistor = 2.0 * device.capacitance.value();
    assert!(relative(sized.transistor.value(), transistor) < 1e-12);
    let bare = 1.0 / (16.0 * (PI * CARRIER).powi(2) * transistor);
    assert!(relative(sized.tuned_load.without_plate.value(), bare) < 1e-9);

    // the centre-tapped spiral puts a quarter of its plate capacitance on each output node and
    // spans both, so it has twice the inductance from outp to outn
    assert_eq!(sized.tuned_load.spiral.geometry.kind, SpiralKind::Inductor3);
    let plate = sized.tuned_load.spiral.plate.total() / 4.0;
    let node = 4.0 * transistor + plate;
    let with_plate = 1.0 / (16.0 * (PI * CARRIER).powi(2) * (transistor + plate / 4.0));
    assert!(relative(sized.tuned_load.capacitance.value(), node) < 1e-9);
    assert!(relative(sized.tuned_load.inductance.value(), with_plate) < 1e-9);
    let spiral = sized.tuned_load.spiral.network.effective_inductance();
    assert!(relative(spiral, 2.0 * with_plate) <= 1e-3, "{spiral:e} H");
    assert!(sized.tuned_load.spiral.geometry.turns >= 2);
}

#[test]
fn even_mode_inductor_against_hand_calculation() {
    let sized = sized();
    let even = &sized.even_mode;
    eprintln!(
        "even mode {} bare, {} with plate, {} resonated",
        even.without_plate, even.inductance, even.capacitance
    );
    let half = 2.0 * sized.device.capacitance.value() / 2.0;
    let omega = 2.0 * PI * CARRIER;
    let bare = 1.0 / (omega * omega * half);
    assert!(relative(even.without_plate.value(), bare) < 1e-9);
    // one transistor's half against the quarter of four on the output node
    assert!(
        relative(
            even.without_plate.value(),
            8.0 * sized.tuned_load.without_plate.value()
        ) < 1e-9
    );

    let node = half + even.spiral.plate.total() / 2.0;
    let with_plate = 1.0 / (omega * omega * node);
    assert!(relative(even.capacitance.value(), node) < 1e-9);
    assert!(relative(even.inductance.value(), with_plate) < 1e-9);
    let spiral = even.spiral.network.effective_inductance();
    assert!(relative(spiral, with_plate) <= 1e-3, "{spiral:e} H");
}

#[test]
fn spirals_carry_the_deck_diameter_and_their_floors() {
    let sized = sized();
    for resonator in [&sized.tuned_load, &sized.even_mode] {
        let geometry = resonator.spiral.geometry;
        eprintln!("{geometry}, deck d {} nm", resonator.measured_diameter_nm);
        assert_eq!(
            resonator.measured_diameter_nm,
            deck::measured_diameter_nm(&geometry).unwrap(),
            "{geometry}"
        );
    }

    // half of 15 mA times 1.25, 9.375 mA, over 16 mA/um and 10 mA per cut, both times
    // 0.5398 at 125 C: 1.086 um rounded up to 1.09 um, and 1.74 cuts
    let floor = &sized.floor;
    assert!(relative(floor.current, 9.375e-3) < 1e-12);
    assert_eq!(floor.min_width_nm, 1090);
    assert_eq!(floor.min_topvia2_per_side, 2);
    assert!(relative(sized.tuned_load.dc_current, 9.375e-3) < 1e-12);
    let load = sized.tuned_load.spiral.geometry;
    assert!(load.width_nm >= 1090, "{load}");
    assert!(
        !load.has_underpass() || load.topvia2_per_side() >= 2,
        "{load}"
    );
    assert_eq!(sized.even_mode.dc_current, 0.0);
}

#[test]
fn refuses_parameters_past_their_limits() {
    let good = spec();
    assert!(good.check().is_ok());
    let at_limits = [
        // half the tail in one device at 3 mA per emitter
        MixerSpec {
            quad_devices: 1,
            tail_current: 60e-3,
            ..good
        },
        MixerSpec {
            quad_devices: 8,
            ..good
        },
        MixerSpec {
            emitters: 1,
            tail_current: 12e-3,
            ..good
        },
    ];
    for spec in at_limits {
        assert!(spec.check().is_ok(), "{spec:?}");
    }
    let past = [
        MixerSpec {
            quad_devices: 0,
            ..good
        },
        MixerSpec {
            quad_devices: 9,
            ..good
        },
        MixerSpec {
            emitters: 0,
            ..good
        },
        MixerSpec {
            emitters: 11,
            ..good
        },
        MixerSpec {
            quad_devices: 1,
            tail_current: 60.01e-3,
            ..good
        },
        MixerSpec {
            emitters: 1,
            tail_current: 12.01e-3,
            ..good
        },
        MixerSpec {
            tail_current: 0.0,
            ..good
        },
        MixerSpec {
            tail_current: f64::NAN,
            ..good
        },
        MixerSpec { vce: 0.0, ..good },
        MixerSpec {
            vce: f64::INFINITY,
            ..good
        },
        MixerSpec {
            node_capacitance: -1e-18,
            ..good
        },
        MixerSpec {
            node_capacitance: f64::NAN,
            ..good
        },
        MixerSpec {
            frequency: 0.0,
            ..good
        },
    ];
    let run = run_dir("refused");
    for spec in past {
        assert!(spec.check().is_err(), "{spec:?}");
        let error = mixer_sizing::size(&run, &spec).unwrap_err().to_string();
        assert!(error.contains("refused"), "{spec:?}: {error}");
    }
    assert!(!run.exists());
}

#[test]
fn refuses_a_tuned_load_that_the_kit_cannot_draw() {
    // 10 pF on the node leaves about 4 pH a side, far under the smallest inductor3
    let spec = MixerSpec {
        node_capacitance: 10e-12,
        ..spec()
    };
    let error = mixer_sizing::size(&run_dir("small-load"), &spec)
        .unwrap_err()
        .to_string();
    assert!(
        error.contains("tuned load: spiral sizing: no inductor3"),
        "{error}"
    );
}
