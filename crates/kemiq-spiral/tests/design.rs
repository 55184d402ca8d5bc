mod common;

use std::f64::consts::PI;

use common::process;
use kemiq_spiral::geometry::{min_diameter_nm, min_width_for_topvia2, Geometry, SpiralKind};
use kemiq_spiral::model::{body_inductance, skin_ratio, InductanceForm, Spiral, CARRIER_HZ};
use kemiq_spiral::sizing::{size, Request};

/// Output capacitance of one collector from the equation engine's sizing run.
const COLLECTOR: f64 = 30.05e-15;

/// The equation engine's tuned load: L = 1/(16 (pi f)^2 (C + C_other/4)).
fn tuned_load(other: f64) -> f64 {
    let pi_f = PI * CARRIER_HZ;
    1.0 / (16.0 * pi_f * pi_f * (COLLECTOR + other / 4.0))
}

fn line(label: &str, spiral: &Spiral) {
    let g = spiral.geometry;
    if g.turns == 1 {
        let circle = loop_inductance(&g);
        println!(
            "{label}: octagon {:.2} pH, circular loop {:.2} pH ({:+.1} %)",
            spiral.body_inductance * 1e12,
            circle * 1e12,
            (circle / spiral.body_inductance - 1.0) * 100.0
        );
    }
    println!(
        "{label}: {g}, footprint {:.0} um², L {:.2} pH, R {:.3} ohm (DC {:.3} ohm, TopVia2 {:.3} ohm), Q {:.2}, plate {:.2} fF ({:.2} fF per terminal), inter-turn {:.3} fF, self-resonance {:.0} GHz",
        g.footprint_m2() * 1e12,
        spiral.network.effective_inductance() * 1e12,
        spiral.network.resistance,
        spiral.resistance_dc.total(),
        spiral.resistance_dc.topvia2,
        spiral.network.quality(),
        spiral.plate.total() * 1e15,
        spiral.plate.per_terminal() * 1e15,
        spiral.network.capacitance * 1e15,
        spiral.self_resonance_hz() / 1e9
    );
}

/// Inductance of a circular loop of the octagon's area with the strip's geometric mean
/// radius, μ0 r (ln(8r/g) - 2) (Grover, "Inductance Calculations", 1946).
fn loop_inductance(geometry: &Geometry) -> f64 {
    let across = geometry.diameter_m() + geometry.width_m();
    let radius = across / 2.0 * (8.0 * (2f64.sqrt() - 1.0) / PI).sqrt();
    let mean_radius = 0.2235 * (geometry.width_m() + 3.0e-6);
    kemiq_spiral::stack::VACUUM_PERMEABILITY * radius * ((8.0 * radius / mean_radius).ln() - 2.0)
}

#[derive(Clone, Copy)]
struct Spread {
    count: usize,
    low: [f64; 3],
    high: [f64; 3],
}

impl Spread {
    fn new() -> Spread {
        Spread {
            count: 0,
            low: [f64::MAX; 3],
            high: [f64::MIN; 3],
        }
    }

    fn add(&mut self, ratios: [f64; 3]) {
        self.count += 1;
        for (slot, ratio) in ratios.into_iter().enumerate() {
            self.low[slot] = self.low[slot].min(ratio);
            self.high[slot] = self.high[slot].max(ratio);
        }
    }
}

#[test]
fn spread_of_the_inductance_expressions() {
    // all, 150 to 500 pH with two turns or more, one turn
    let mut spreads = [Spread::new(); 3];
    for kind in [SpiralKind::Inductor2, SpiralKind::Inductor3] {
        for turns in kind.turn_counts() {
            for width in [2000, 3900, 5860, 10_000, 20_000] {
                for space in [2100, 4000, 8000] {
                    let least = min_diameter_nm(width, space, turns);
                    let least = least + (10 - least.rem_euclid(10)) % 10;
                    for diameter in [least, 50_000, 100_000, 200_000, 400_000] {
                        let Ok(geometry) =
                            Geometry::new(kind, width, space, diameter.max(least), turns)
                        else {
                            continue;
                        };
                        let sheet = body_inductance(&geometry, InductanceForm::CurrentSheet);
                        let loop_ratio = if turns == 1 {
                            loop_inductance(&geometry) / sheet - 1.0
                        } else {
                            0.0
                        };
                        let ratios = [
                            body_inductance(&geometry, InductanceForm::ModifiedWheeler) / sheet
                                - 1.0,
                            body_inductance(&geometry, InductanceForm::Monomial) / sheet - 1.0,
                            loop_ratio,
                        ];
                        spreads[0].add(ratios);
                        if turns >= 2 && (150e-12..=500e-12).contains(&sheet) {
                            spreads[1].add(ratios);
                        }
                        if turns == 1 {
                            spreads[2].add(ratios);
                        }
                    }
                }
            }
        }
    }
    for (label, spread) in ["all", "150 to 500 pH, two turns or more", "one turn"]
        .iter()
        .zip(spreads)
    {
        let circle = if *label == "one turn" {
            format!(
                ", circular loop {:+.1} to {:+.1} %",
                spread.low[2] * 100.0,
                spread.high[2] * 100.0
            )
        } else {
            String::new()
        };
        println!(
            "{label} ({} geometries): modified Wheeler {:+.1} to {:+.1} %, monomial {:+.1} to {:+.1} %{circle} of the current sheet",
            spread.count,
            spread.low[0] * 100.0,
            spread.high[0] * 100.0,
            spread.low[1] * 100.0,
            spread.high[1] * 100.0
        );
    }
    assert!(spreads[1].count > 10 && spreads[2].count > 10);
    // a slip in any expression would show as a spread of tens of percent
    for slot in 0..2 {
        assert!(spreads[1].low[slot] > -0.15 && spreads[1].high[slot] < 0.15);
    }
    for slot in 0..3 {
        assert!(spreads[2].low[slot] > -0.35 && spreads[2].high[slot] < 0.35);
    }
}

#[test]
fn skin_effect_at_the_carrier() {
    let stack = process().stack;
    for conductor in [&stack.topmetal2, &stack.topmetal1] {
        let depth = conductor.skin_depth(CARRIER_HZ);
        let ratios: Vec<String> = [2e-6, 3.9e-6, 10e-6]
            .iter()
            .map(|width| {
                format!(
                    "{:.3} at {} um",
                    skin_ratio(*width, conductor, CARRIER_HZ),
                    width * 1e6
                )
            })
            .collect();
        println!(
            "{}: skin depth {:.3} um, resistance over DC {}",
            conductor.name,
            depth * 1e6,
            ratios.join(", ")
        );
        assert!(depth > 0.5e-6 && depth < 0.7e-6);
    }
}

#[test]
fn tuned_load_and_hybrid_spirals() {
    let process = process();
    assert!(
        (tuned_load(0.0) / 362.0e-12 - 1.0).abs() < 5e-4,
        "the engine's 362.0 pH"
    );

    // 15 mA at most against 5 mA per derated TopVia2: 2 x 2 cuts at each landing, which the
    // PCell draws from this width; the metal itself takes 15 mA at its 2 um minimum
    let width = min_width_for_topvia2(2).unwrap();
    println!("tuned load: 2 x 2 TopVia2 per landing, drawn from w = {width} nm");
    let mut target = tuned_load(0.0);
    let mut previous: Option<Geometry> = None;
    let mut settled = None;
    for step in 1..=10 {
        let request = Request {
            min_topvia2_per_side: Some(2),
            ..Request::new(SpiralKind::Inductor2, target)
        };
        let spiral = size(&request, &process).unwrap();
        // half of the plate capacitance sits at the output node, the other half at vcc
        let next = tuned_load(spiral.plate.per_terminal());
        line(
            &format!("tuned load, step {step}, asked {:.2} pH", target * 1e12),
            &spiral,
        );
        if previous == Some(spiral.geometry) {
            settled = Some(spiral);
            break;
        }
        previous = Some(spiral.geometry);
        target = next;
    }
    let tuned = settled.expect("the tuned load settles within 10 steps");
    assert!(tuned.geometry.topvia2_per_side() >= 2 || !tuned.geometry.has_underpass());
    // the same spiral with vias: n = 2 from the width that gives 2 x 2 cuts
    let request = Request {
        min_width_nm: Some(width),
        ..Request::new(SpiralKind::Inductor2, target)
    };
    if let Ok(wide) = size(&request, &process) {
        line("tuned load, w from the 2 x 2 TopVia2 width", &wide);
    }

    for (label, inductance) in [("hybrid L1", 329.85e-12), ("hybrid L2", 233.24e-12)] {
        let least = size(&Request::new(SpiralKind::Inductor2, inductance), &process).unwrap();
        line(&format!("{label}, least footprint"), &least);
        let request = Request {
            min_quality: Some(15.0),
            ..Request::new(SpiralKind::Inductor2, inductance)
        };
        let better = size(&request, &process).unwrap();
        line(&format!("{label}, Q of 15 or more"), &better);
        assert!(better.network.quality() >= 15.0);
    }
}
