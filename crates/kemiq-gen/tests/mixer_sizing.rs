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
    }
}

/// Both extracted Gilbert cells' wiring on one output at commit 0528f10, 69.10 fF each.
const WIRING: f64 = 138.2e-15;

// one sizing without wiring and one with it, shared by the tests of this file
fn sized() -> &'static MixerSizing {
    static SIZED: OnceLock<MixerSizing> = OnceLock::new();
    SIZED.get_or_init(|| mixer_sizing::size(&run_dir("sizing"), &spec()).unwrap())
}

fn sized_on_wiring() -> &'static MixerSizing {
    static SIZED: OnceLock<MixerSizing> = OnceLock::new();
    SIZED.get_or_init(|| {
        let spec = MixerSpec {
            node_capacitance: WIRING,
            ..spec()
        };
        mixer_sizing::size(&run_dir("sizing-wiring"), &spec).unwrap()
    })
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
    let ratio = device.capacitance.value() / hand_device;
    assert!((ratio - 1.0).abs() < 0.2, "ratio {ratio}");

    // an idle device at 30 uA: VBE about 0.68 V, VBC = -0.52 V
    // 5.900 + 3.534 + 8.223 + 7.065 fF = 24.72 fF
    let idle = &sized.idle_device;
    assert!(relative(idle.collector_current, 30e-6) < 0.01);
    let hand_idle = 2.36e-15 * scale
        + depletion(1.53e-15 * scale, 0.68 - 1.2, 0.558, 0.12)
        + depletion(3.56e-15 * scale, 0.68 - 1.2, 0.558, 0.12)
        + depletion(4.56e-15 * scale.powf(0.8), -1.2, 0.46, 0.23);
    assert!((hand_idle - 24.72e-15).abs() < 0.01e-15, "{hand_idle:e}");
    let ratio = idle.capacitance.value() / hand_idle;
    assert!((ratio - 1.0).abs() < 0.2, "ratio {ratio}");
    assert!(idle.capacitance.value() < device.capacitance.value());

    // one conducting and three idle transistors on a node, from the printed capacitances
    let transistor = 2.0 * device.capacitance.value();
    let idle_transistor = 2.0 * idle.capacitance.value();
    assert!(relative(sized.transistor.value(), transistor) < 1e-12);
    assert!(relative(sized.idle_transistor.value(), idle_transistor) < 1e-12);
    let per_side = |node: f64| 1.0 / (4.0 * (PI * CARRIER).powi(2) * node);
    let devices = transistor + 3.0 * idle_transistor;
    let tuned = &sized.tuned_load;
    assert!(relative(tuned.without_plate.value(), per_side(devices)) < 1e-9);

    // without wiring the centre-tapped spiral alone spans outp and outn, with a quarter of
    // its plate on each
    assert!(tuned.across.is_none());
    let centre = &tuned.centre_tapped.spiral;
    assert_eq!(centre.geometry.kind, SpiralKind::Inductor3);
    assert!(centre.geometry.turns >= 2);
    let node = devices + centre.plate.total() / 4.0;
    assert!(relative(tuned.capacitance.value(), node) < 1e-9);
    assert!(relative(tuned.inductance.value(), per_side(node)) < 1e-9);
    let spiral = centre.network.effective_inductance();
    assert!(
        relative(spiral, 2.0 * per_side(node)) <= 1e-3,
        "{spiral:e} H"
    );
    assert!(relative(tuned.differential_inductance(), spiral) < 1e-12);
    assert!(
        relative(tuned.tank_hz(), CARRIER) < 1e-3,
        "{}",
        tuned.tank_hz()
    );
}

#[test]
fn wiring_brings_in_an_inductor2_across_the_outputs() {
    let bare = sized();
    let sized = sized_on_wiring();
    let tuned = &sized.tuned_load;
    let centre = &tuned.centre_tapped.spiral;
    let across = &tuned
        .across
        .as_ref()
        .expect("an inductor2 across the outputs")
        .spiral;
    eprintln!(
        "centre-tapped {} {:.2} pH, across {} {:.2} pH, node {}",
        centre.geometry,
        centre.network.effective_inductance() * 1e12,
        across.geometry,
        across.network.effective_inductance() * 1e12,
        tuned.capacitance
    );

    // the least inductor3 with two TopVia2 per side, and an inductor2 of its Q at least
    assert_eq!(centre.geometry.width_nm, 3900);
    assert_eq!(centre.geometry.topvia2_per_side(), 2);
    assert_eq!(across.geometry.kind, SpiralKind::Inductor2);
    assert!(across.geometry.turns >= 2);
    assert!(across.network.quality() >= centre.network.quality());

    // a quarter of the inductor3's plate and half of the inductor2's on each output
    let devices = sized.transistor.value() + 3.0 * sized.idle_transistor.value();
    let node = devices + WIRING + centre.plate.total() / 4.0 + across.plate.total() / 2.0;
    assert!(relative(tuned.capacitance.value(), node) < 1e-9);
    let per_side = 1.0 / (4.0 * (PI * CARRIER).powi(2) * node);
    assert!(relative(tuned.inductance.value(), per_side) < 1e-9);
    let pair = 1.0
        / (1.0 / centre.network.effective_inductance()
            + 1.0 / across.network.effective_inductance());
    assert!(relative(pair, 2.0 * per_side) <= 2e-3, "{pair:e} H");
    assert!(relative(tuned.differential_inductance(), pair) < 1e-12);
    assert!(
        relative(tuned.tank_hz(), CARRIER) < 2e-3,
        "{}",
        tuned.tank_hz()
    );

    // the wiring takes the pair below the bare block's spiral
    assert!(pair < bare.tuned_load.differential_inductance());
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
    // half a conducting transistor against the output node
    assert!(
        relative(
            even.without_plate.value(),
            2.0 * (sized.transistor.value() + 3.0 * sized.idle_transistor.value())
                / sized.transistor.value()
                * sized.tuned_load.without_plate.value()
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
    let tuned = &sized_on_wiring().tuned_load;
    let across = tuned.across.as_ref().unwrap();
    for (spiral, measured) in [
        (
            &tuned.centre_tapped.spiral,
            tuned.centre_tapped.measured_diameter_nm,
        ),
        (&across.spiral, across.measured_diameter_nm),
        (
            &sized.even_mode.spiral,
            sized.even_mode.measured_diameter_nm,
        ),
    ] {
        let geometry = spiral.geometry;
        eprintln!("{geometry}, deck d {measured} nm");
        assert_eq!(
            measured,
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
    for load in [
        sized.tuned_load.centre_tapped.spiral.geometry,
        tuned.centre_tapped.spiral.geometry,
    ] {
        assert!(load.width_nm >= 1090, "{load}");
        assert!(
            !load.has_underpass() || load.topvia2_per_side() >= 2,
            "{load}"
        );
    }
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
    // 10 pF on the node leaves about 8 pH across the outputs, far under any inductor2 that
    // could sit across the least inductor3
    let spec = MixerSpec {
        node_capacitance: 10e-12,
        ..spec()
    };
    let error = mixer_sizing::size(&run_dir("small-load"), &spec)
        .unwrap_err()
        .to_string();
    assert!(
        error.contains("tuned load across the outputs: spiral sizing: no inductor2"),
        "{error}"
    );
}
