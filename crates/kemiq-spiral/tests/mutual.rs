use std::f64::consts::{FRAC_1_SQRT_2, PI, SQRT_2};

use kemiq_spiral::geometry::{Geometry, SpiralKind};
use kemiq_spiral::mutual::{check, filament_mutual, mutual_inductance, Filament, PlacedSpiral};
use kemiq_spiral::stack::VACUUM_PERMEABILITY;
use kemiq_spiral::SpiralError;

const UM: f64 = 1e-6;

/// The hybrid's L1 and L2 with their model inductances.
const HYBRID: [(&str, i64, f64); 2] = [("L1", 96_990, 329.85e-12), ("L2", 72_340, 233.24e-12)];

fn spiral(diameter_nm: i64, turns: u32, centre_nm: (i64, i64)) -> PlacedSpiral {
    let geometry = Geometry::new(SpiralKind::Inductor2, 2000, 2100, diameter_nm, turns).unwrap();
    PlacedSpiral::new(geometry, centre_nm)
}

fn filament(start_um: (f64, f64), end_um: (f64, f64)) -> Filament {
    Filament {
        start: (start_um.0 * UM, start_um.1 * UM),
        end: (end_um.0 * UM, end_um.1 * UM),
    }
}

fn close(value: f64, expected: f64, tolerance: f64) -> bool {
    (value - expected).abs() <= tolerance * expected.abs()
}

/// The Neumann double integral by the midpoint rule, independent of the closed forms.
fn neumann(a: &Filament, b: &Filament, steps: usize) -> f64 {
    let points = |filament: &Filament| {
        let step = (
            (filament.end.0 - filament.start.0) / steps as f64,
            (filament.end.1 - filament.start.1) / steps as f64,
        );
        let points: Vec<(f64, f64)> = (0..steps)
            .map(|i| {
                let share = i as f64 + 0.5;
                (
                    filament.start.0 + share * step.0,
                    filament.start.1 + share * step.1,
                )
            })
            .collect();
        (points, step)
    };
    let ((on_a, step_a), (on_b, step_b)) = (points(a), points(b));
    let product = step_a.0 * step_b.0 + step_a.1 * step_b.1;
    let mut sum = 0.0;
    for here in &on_a {
        for there in &on_b {
            sum += 1.0 / (here.0 - there.0).hypot(here.1 - there.1);
        }
    }
    VACUUM_PERMEABILITY / (4.0 * PI) * product * sum
}

#[test]
fn parallel_filaments_by_hand() {
    // side by side, l = 100 um, d = 10 um: (μ0/2π)(l asinh(l/d) - √(l² + d²) + d)
    // = 2e-7 (100 × 2.998223 - 100.498756 + 10) um = 41.86471 pH
    let a = filament((0.0, 0.0), (100.0, 0.0));
    let side_by_side = filament_mutual(&a, &filament((0.0, 10.0), (100.0, 10.0))).unwrap();
    assert!(close(side_by_side, 41.86471e-12, 1e-6), "{side_by_side:e}");

    // the current reversed
    let against = filament_mutual(&a, &filament((100.0, 10.0), (0.0, 10.0))).unwrap();
    assert!(close(against, -41.86471e-12, 1e-6), "{against:e}");

    // the second shifted 50 um along: 1e-7 (F(150) - F(50)), F(x) = x asinh(x/d) - √(x² + d²),
    // F(150) = 150 × 3.402307 - 150.332964 = 360.013033 um, F(50) = 50 × 2.312438 - 50.990195
    // = 64.631722 um, so 29.53813 pH
    let shifted = filament_mutual(&a, &filament((50.0, -10.0), (150.0, -10.0))).unwrap();
    assert!(close(shifted, 29.53813e-12, 1e-6), "{shifted:e}");

    // collinear with 10 um between the ends: 1e-7 (210 ln 210 - 2 × 110 ln 110 + 10 ln 10) um
    // = 1e-7 (1122.892582 - 1034.105680 + 23.025851) um = 11.18128 pH
    let collinear = filament_mutual(&a, &filament((110.0, 0.0), (210.0, 0.0))).unwrap();
    assert!(close(collinear, 11.18128e-12, 1e-6), "{collinear:e}");

    // turned 45 degrees, the same pair along the diagonal
    let turn = |point: (f64, f64)| {
        (
            (point.0 - point.1) * FRAC_1_SQRT_2,
            (point.0 + point.1) * FRAC_1_SQRT_2,
        )
    };
    let diagonal = filament_mutual(
        &filament(turn((0.0, 0.0)), turn((100.0, 0.0))),
        &filament(turn((50.0, -10.0)), turn((150.0, -10.0))),
    )
    .unwrap();
    assert!(close(diagonal, 29.53813e-12, 1e-6), "{diagonal:e}");
}

#[test]
fn inclined_filaments_by_hand() {
    // Grover's filaments meeting at a point, l = m = 100 um at 45 degrees:
    // R = 2 l sin 22.5° = 76.536686 um, M = 1e-7 × 2 cos ε × 2 l atanh(m/(l + R))
    // = 1e-7 × 1.414214 × 200 × atanh(0.566454) um = 1e-7 × 282.8427 × 0.642303 um = 18.16661 pH
    let a = filament((0.0, 0.0), (100.0, 0.0));
    let b = filament((0.0, 0.0), (100.0 * FRAC_1_SQRT_2, 100.0 * FRAC_1_SQRT_2));
    let meeting = filament_mutual(&a, &b).unwrap();
    assert!(close(meeting, 18.16661e-12, 1e-6), "{meeting:e}");
    assert!(close(filament_mutual(&b, &a).unwrap(), meeting, 1e-12));

    // apart, at 45 and 135 degrees, against the double integral
    for (start, end) in [
        ((130.0, 40.0), (190.0, 100.0)),
        ((-60.0, 25.0), (-20.0, 65.0)),
        ((40.0, 30.0), (10.0, 60.0)),
        ((150.0, -20.0), (110.0, -60.0)),
        ((40.0, -5.0), (80.0, -45.0)),
    ] {
        let b = filament(start, end);
        let closed = filament_mutual(&a, &b).unwrap();
        let integral = neumann(&a, &b, 2000);
        assert!(
            close(closed, integral, 1e-6),
            "{start:?} {end:?}: {closed:e} {integral:e}"
        );
    }

    // at right angles
    let across = filament((50.0, 10.0), (50.0, 90.0));
    assert_eq!(filament_mutual(&a, &across).unwrap(), 0.0);
}

#[test]
fn filaments_refused() {
    let a = filament((0.0, 0.0), (100.0, 0.0));
    for b in [
        filament((50.0, 0.0), (150.0, 0.0)),
        filament((0.0, 10.0), (100.0, 20.0)),
        filament((0.0, 10.0), (0.0, 10.0)),
        filament((f64::NAN, 10.0), (100.0, 10.0)),
        filament((0.0, 10.0), (f64::INFINITY, 10.0)),
    ] {
        assert!(
            matches!(filament_mutual(&a, &b), Err(SpiralError::Input(_))),
            "{b:?}"
        );
    }
}

#[test]
fn far_octagons_couple_as_dipoles() {
    let near = spiral(72_340, 1, (0, 0));
    let size = near.turn_sizes()[0];
    assert!(close(size, 74.34 * UM, 1e-12), "{size:e}");
    let area = 2.0 * (SQRT_2 - 1.0) * size * size;
    for (along, across) in [(10, 0), (0, 10), (6, 8)] {
        let distance = 10.0 * size;
        let far = spiral(72_340, 1, (743_400 * along / 10, 743_400 * across / 10));
        let mutual = mutual_inductance(&near, &far).unwrap();
        let dipole = -VACUUM_PERMEABILITY * area * area / (4.0 * PI * distance.powi(3));
        assert!(mutual < 0.0, "{mutual:e}");
        assert!(
            close(mutual, dipole, 0.02),
            "{along} {across}: {mutual:e} against {dipole:e}"
        );
    }
}

#[test]
fn closed_forms_agree_with_the_double_integral() {
    let a = spiral(HYBRID[0].1, 1, (0, 0));
    let b = spiral(HYBRID[1].1, 1, (120_000, 0));
    let closed = mutual_inductance(&a, &b).unwrap();
    let integral: f64 = a
        .filaments()
        .iter()
        .flat_map(|one| {
            b.filaments()
                .into_iter()
                .map(move |other| neumann(one, &other, 200))
        })
        .sum();
    assert!(close(closed, integral, 1e-5), "{closed:e} {integral:e}");
}

#[test]
fn hybrid_spirals_at_120_um() {
    let a = spiral(HYBRID[0].1, 1, (0, 0));
    let b = spiral(HYBRID[1].1, 1, (120_000, 0));
    let mutual = mutual_inductance(&a, &b).unwrap();
    eprintln!(
        "hybrid L1 and L2 with centres 120 um apart: gap {:.3} um, M = {:.4} pH, {:.3} % of L2",
        a.gap_m(&b) / UM,
        mutual * 1e12,
        mutual.abs() / HYBRID[1].2 * 100.0
    );
    assert!(
        mutual < 0.0 && mutual.abs() < 0.1 * HYBRID[1].2,
        "{mutual:e}"
    );
}

#[test]
fn symmetric_shift_invariant_and_falling() {
    let a = spiral(96_990, 1, (0, 0));
    let b = spiral(72_340, 1, (130_000, 40_000));
    let forward = mutual_inductance(&a, &b).unwrap();
    let backward = mutual_inductance(&b, &a).unwrap();
    assert!(close(forward, backward, 1e-9), "{forward:e} {backward:e}");

    let shift = |placed: &PlacedSpiral| {
        PlacedSpiral::new(
            placed.geometry,
            (placed.centre_nm.0 - 2_345_670, placed.centre_nm.1 + 987_650),
        )
    };
    let shifted = mutual_inductance(&shift(&a), &shift(&b)).unwrap();
    assert!(close(shifted, forward, 1e-9), "{shifted:e} {forward:e}");

    let mut last = f64::INFINITY;
    for x in [
        95_000, 100_000, 120_000, 160_000, 250_000, 500_000, 1_000_000,
    ] {
        let mutual = mutual_inductance(&a, &spiral(72_340, 1, (x, 0))).unwrap();
        assert!(mutual < 0.0 && mutual.abs() < last, "{x} nm: {mutual:e}");
        last = mutual.abs();
    }
}

#[test]
fn turns_add_roughly_as_their_square() {
    let pair = |turns| {
        let a = spiral(72_340, turns, (0, 0));
        let mutual = mutual_inductance(&a, &spiral(72_340, turns, (800_000, 0))).unwrap();
        (mutual, a.turn_sizes())
    };
    let (one, _) = pair(1);
    let (two, sizes) = pair(2);
    // as dipoles (1 + k)² for an outer turn of k times the inner one's area, between 4 and 4k²
    let area_ratio = (sizes[1] / sizes[0]).powi(2);
    let dipoles = (1.0 + area_ratio).powi(2);
    let ratio = two / one;
    assert!(ratio > 4.0 && ratio < 4.0 * area_ratio.powi(2), "{ratio}");
    assert!(close(ratio, dipoles, 0.01), "{ratio} against {dipoles}");
}

fn entry(name: &str, spiral: PlacedSpiral, inductance: f64) -> (String, PlacedSpiral, f64) {
    (name.to_string(), spiral, inductance)
}

#[test]
fn limit_just_past_and_just_inside() {
    let a = spiral(HYBRID[0].1, 1, (0, 0));
    let b = spiral(HYBRID[1].1, 1, (120_000, 0));
    let fraction = mutual_inductance(&a, &b).unwrap().abs() / HYBRID[1].2;
    let spirals = [entry("L1", a, HYBRID[0].2), entry("L2", b, HYBRID[1].2)];

    let inside = check(&spirals, fraction * 1.001).unwrap();
    assert!(inside.over_limit().is_empty());
    assert!(inside.verdict().is_ok());
    assert!(close(inside.worst().fraction(), fraction, 1e-12));
    assert_eq!(inside.worst().smaller_inductance, HYBRID[1].2);

    for limit in [fraction, fraction * 0.999] {
        let past = check(&spirals, limit).unwrap();
        assert_eq!(past.over_limit().len(), 1);
        let reason = match past.verdict() {
            Err(SpiralError::Geometry(reason)) => reason,
            other => panic!("expected a refusal, got {other:?}"),
        };
        assert!(reason.contains("L1 and L2"), "{reason}");
        let table = past.table();
        let line = table.lines().find(|row| row.starts_with("L1")).unwrap();
        assert!(
            line.ends_with(" over") && line.contains("120.000"),
            "{table}"
        );
    }
}

#[test]
fn worst_pair_in_either_order() {
    let near = spiral(72_340, 1, (0, 0));
    let middle = spiral(72_340, 1, (100_000, 0));
    let far = spiral(72_340, 1, (0, 400_000));
    let forward = [
        entry("near", near, 233e-12),
        entry("middle", middle, 233e-12),
        entry("far", far, 233e-12),
    ];
    let mut backward = forward.clone();
    backward.reverse();
    for spirals in [&forward, &backward] {
        let report = check(spirals, 0.5).unwrap();
        let worst = report.worst();
        let mut names = [worst.names.0.as_str(), worst.names.1.as_str()];
        names.sort();
        assert_eq!(names, ["middle", "near"]);
        let fractions: Vec<f64> = report
            .couplings()
            .iter()
            .map(|coupling| coupling.fraction())
            .collect();
        assert_eq!(fractions.len(), 3);
        assert!(
            fractions.windows(2).all(|pair| pair[0] >= pair[1]),
            "{fractions:?}"
        );
        assert_eq!(report.table().lines().count(), 5);
    }
}

#[test]
fn overlap_refused() {
    let a = spiral(72_340, 1, (0, 0));
    // outer octagons 76.34 and 100.99 um across meet flat to flat at 88.665 um
    let touching = spiral(96_990, 1, (88_665, 0));
    assert_eq!(a.gap_m(&touching), 0.0);
    assert!(mutual_inductance(&a, &touching).is_ok());
    let overlapping = spiral(96_990, 1, (88_660, 0));
    assert!(matches!(
        mutual_inductance(&a, &overlapping),
        Err(SpiralError::Geometry(_))
    ));

    // corner to corner, at 22.5 degrees, they meet at 88.665 um / cos 22.5° = 95.970 um
    let at = |distance_nm: f64| {
        let angle = PI / 8.0;
        spiral(
            96_990,
            1,
            (
                (distance_nm * angle.cos()).round() as i64,
                (distance_nm * angle.sin()).round() as i64,
            ),
        )
    };
    let corners_apart = at(97_000.0);
    let gap = a.gap_m(&corners_apart);
    assert!(close(gap, 1.030 * UM, 1e-3), "{gap:e}");
    assert!(mutual_inductance(&a, &corners_apart).is_ok());
    assert!(matches!(
        mutual_inductance(&a, &at(92_000.0)),
        Err(SpiralError::Geometry(_))
    ));

    let reason = match check(
        &[entry("L1", a, 233e-12), entry("L2", overlapping, 330e-12)],
        0.01,
    ) {
        Err(SpiralError::Geometry(reason)) => reason,
        other => panic!("expected a refusal, got {other:?}"),
    };
    assert!(
        reason.contains("L1 and L2") && reason.contains("overlap"),
        "{reason}"
    );
}

#[test]
fn check_inputs_refused() {
    let a = spiral(72_340, 1, (0, 0));
    let b = spiral(96_990, 1, (120_000, 0));
    let cases = [
        (
            vec![entry("L1", a, 233e-12), entry("L1", b, 330e-12)],
            0.01,
            "named twice",
        ),
        (
            vec![entry("L1", a, f64::NAN), entry("L2", b, 330e-12)],
            0.01,
            "inductance NaN",
        ),
        (
            vec![entry("L1", a, 0.0), entry("L2", b, 330e-12)],
            0.01,
            "inductance 0",
        ),
        (
            vec![entry("L1", a, 233e-12), entry("L2", b, -1e-12)],
            0.01,
            "L2: inductance",
        ),
        (vec![entry("L1", a, 233e-12)], 0.01, "at least two"),
        (vec![], 0.01, "at least two"),
        (
            vec![entry("L1", a, 233e-12), entry("L2", b, 330e-12)],
            f64::NAN,
            "limit NaN",
        ),
        (
            vec![entry("L1", a, 233e-12), entry("L2", b, 330e-12)],
            0.0,
            "limit 0",
        ),
        (
            vec![entry("L1", a, 233e-12), entry("L2", b, 330e-12)],
            f64::INFINITY,
            "limit inf",
        ),
    ];
    for (spirals, limit, expected) in cases {
        match check(&spirals, limit) {
            Err(SpiralError::Input(reason)) => assert!(reason.contains(expected), "{reason}"),
            other => panic!("{expected}: expected a refusal, got {other:?}"),
        }
    }
}
