mod common;

use common::{figure, probe, test_folder, Asked};
use kemiq_spiral::geometry::{min_diameter_nm, Geometry, SpiralKind};
use kemiq_spiral::model::Drawn;

fn allowed() -> Vec<Geometry> {
    use SpiralKind::*;
    let mut geometries = vec![
        Geometry::kit_default(Inductor2),
        Geometry::kit_default(Inductor3),
    ];
    for (kind, w, s, turns) in [
        (Inductor2, 2000, 2100, 1),
        (Inductor2, 2000, 2100, 2),
        (Inductor2, 2000, 2105, 3),
        (Inductor2, 3900, 2100, 2),
        (Inductor2, 3900, 2500, 3),
        (Inductor2, 5000, 2100, 2),
        (Inductor2, 5860, 3000, 4),
        (Inductor2, 2010, 2110, 5),
        (Inductor2, 12_000, 4000, 1),
        (Inductor3, 2000, 2100, 2),
        (Inductor3, 3900, 2105, 4),
        (Inductor3, 2500, 2200, 6),
    ] {
        // the smallest d rounded up to 10 nm, and a larger one
        let least = min_diameter_nm(w, s, turns);
        let least = least + least.rem_euclid(10);
        for diameter in [least, least + 23_450] {
            geometries.push(Geometry::new(kind, w, s, diameter, turns).unwrap());
        }
    }
    geometries
}

fn marker_width_nm(width: i64, space: i64, diameter: i64, turns: i64) -> f64 {
    (diameter + 2 * turns * (space + width + 10) - 2 * space + 60_000) as f64 / 1000.0
}

fn within(value: f64, expected: f64, tolerance: f64) -> bool {
    (value - expected).abs() <= tolerance * expected.abs().max(1e-12)
}

#[test]
fn allowed_geometries_are_drawn_on_grid_and_as_modelled() {
    let folder = test_folder("pcell-allowed");
    let geometries = allowed();
    let asked: Vec<Asked> = geometries
        .iter()
        .enumerate()
        .map(|(index, geometry)| Asked::of(&format!("allowed{index}"), geometry))
        .collect();
    let figures = probe(&folder, &asked);
    let mut worst = [0.0f64; 6];
    for (index, geometry) in geometries.iter().enumerate() {
        let drawn = &figures[&format!("allowed{index}")];
        let model = Drawn::of(geometry);
        let w = geometry.width_m();
        assert_eq!(
            figure(drawn, "off_grid"),
            0.0,
            "{geometry}: vertices off the 5 nm grid"
        );
        assert_eq!(
            figure(drawn, "angle"),
            0.0,
            "{geometry}: edges not at 0, 45 or 90 degrees"
        );

        // drawn as asked
        let expected_overlapping = if geometry.has_underpass() {
            0.0
        } else {
            2.0 * w * w * 1e12
        };
        assert!(
            (figure(drawn, "topmetal2_overlapping") - expected_overlapping).abs() < 1e-6,
            "{geometry}"
        );
        let width = marker_width_nm(
            geometry.width_nm,
            geometry.space_nm,
            geometry.diameter_nm,
            i64::from(geometry.turns),
        );
        assert!(
            (figure(drawn, "marker_width") - width).abs() < 1e-9,
            "{geometry}: marker {}",
            figure(drawn, "marker_width")
        );
        assert!(
            within(
                figure(drawn, "marker_area"),
                geometry.footprint_m2() * 1e12,
                1e-9
            ),
            "{geometry}"
        );
        let vias = f64::from(model.topvia2_sites * model.topvia2_per_site);
        assert_eq!(figure(drawn, "topvia2"), vias, "{geometry}: TopVia2 count");

        // the closed forms against the drawing
        let pairs = [
            (
                model.topmetal2_area * 1e12,
                figure(drawn, "topmetal2_area"),
                0.005,
            ),
            (
                model.topmetal2_perimeter * 1e6,
                figure(drawn, "topmetal2_perimeter"),
                0.01,
            ),
            (
                model.topmetal1_area * 1e12,
                figure(drawn, "topmetal1_area"),
                0.005,
            ),
            (
                model.topmetal1_perimeter * 1e6,
                figure(drawn, "topmetal1_perimeter"),
                0.01,
            ),
            (
                model.overlap_area * 1e12,
                figure(drawn, "overlap_area"),
                0.01,
            ),
            (
                model.crossing_area * 1e12,
                figure(drawn, "crossing_area"),
                0.01,
            ),
        ];
        for (slot, (modelled, measured, tolerance)) in pairs.into_iter().enumerate() {
            if measured == 0.0 {
                assert_eq!(modelled, 0.0, "{geometry}: figure {slot}");
                continue;
            }
            let error = modelled / measured - 1.0;
            worst[slot] = worst[slot].max(error.abs());
            assert!(
                error.abs() <= tolerance,
                "{geometry}: figure {slot} modelled {modelled} drawn {measured}"
            );
        }
    }
    println!(
        "largest differences from the drawing: TopMetal2 area {:.3} %, perimeter {:.3} %, TopMetal1 area {:.3} %, perimeter {:.3} %, overlap {:.3} %, crossings {:.3} %",
        worst[0] * 100.0,
        worst[1] * 100.0,
        worst[2] * 100.0,
        worst[3] * 100.0,
        worst[4] * 100.0,
        worst[5] * 100.0
    );
}

#[test]
fn refused_geometries_are_drawn_off_grid_or_otherwise() {
    let folder = test_folder("pcell-refused");
    let cases = [
        // the probe of the kit notes
        ("inductor2", 5000, 2100, 40_000, 2),
        ("inductor2", 2000, 2100, 14_750, 1),
        ("inductor2", 3860, 2100, 40_000, 3),
        ("inductor2", 2000, 2105, 30_000, 1),
        ("inductor2", 2000, 2105, 40_000, 2),
        ("inductor2", 2005, 2100, 30_000, 1),
        ("inductor2", 2000, 2100, 30_005, 1),
        ("inductor2", 2000, 2102, 60_000, 3),
        ("inductor3", 2000, 2100, 60_000, 3),
    ];
    let mut asked = Vec::new();
    for (index, (pcell, w, s, d, turns)) in cases.iter().enumerate() {
        let kind = if *pcell == "inductor2" {
            SpiralKind::Inductor2
        } else {
            SpiralKind::Inductor3
        };
        assert!(
            Geometry::new(kind, *w, *s, *d, *turns).is_err(),
            "{pcell} {w} {s} {d} {turns} allowed"
        );
        asked.push(Asked::raw(
            &format!("refused{index}"),
            pcell,
            *w,
            *s,
            *d,
            *turns,
        ));
    }
    let figures = probe(&folder, &asked);
    for (index, (pcell, w, s, d, turns)) in cases.iter().enumerate() {
        let drawn = &figures[&format!("refused{index}")];
        let off = figure(drawn, "off_grid") + figure(drawn, "angle");
        let other =
            (figure(drawn, "marker_width") - marker_width_nm(*w, *s, *d, i64::from(*turns))).abs()
                > 1e-9;
        let w_um = *w as f64 / 1000.0;
        let expected_overlapping = if *pcell == "inductor2" && *turns == 1 {
            2.0 * w_um * w_um
        } else {
            0.0
        };
        let shorted = (figure(drawn, "topmetal2_overlapping") - expected_overlapping).abs() > 1e-3;
        println!("{pcell} w {w} s {s} d {d} nr_r {turns}: {off} faults, drawn otherwise {other}, overlapping TopMetal2 {shorted}");
        assert!(
            off > 0.0 || other || shorted,
            "{pcell} {w} {s} {d} {turns} is drawn clean and as asked"
        );
    }
    // the kit-notes case draws off-grid vertices, not only another size
    assert!(
        figure(&figures["refused0"], "off_grid") > 0.0
            && figure(&figures["refused0"], "angle") > 0.0
    );
}
