use std::fs;
use std::path::{Path, PathBuf};

use gds21::{GdsElement, GdsLibrary, GdsPath, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use kemiq_check::current::{self, CapacityReport};
use kemiq_eq::electromigration::derating;
use kemiq_gen::spiral::{self, SpiralCell};
use kemiq_gen::Result;
use kemiq_layout::branch::{Branch, Probe, Section};
use kemiq_layout::geom::Rect;
use kemiq_layout::layers::{self, Layer, TOPMETAL1, TOPMETAL2};
use kemiq_layout::rules::{Conductor, Heating, Limits};
use kemiq_spiral::geometry::{Geometry, SpiralKind};

mod common;
use common::{boundary, rect, run_dir, CENTRE_TAP_MARKER, DEFAULT_MARKER};

const TOP: &str = "top";

// the IND marker of the two-turn spiral cell as the kit's PCell draws it
const TWO_TURN_MARKER: [(i32, i32); 8] = [
    (-26970, 0),
    (-65120, 38150),
    (-65120, 92090),
    (-26970, 130240),
    (26970, 130240),
    (65120, 92090),
    (65120, 38150),
    (26970, 0),
];

// lower left corners of the two-turn spiral's TopVia2 arrays
const LEAD_LA_VIAS: (i32, i32) = (-4480, 36670);
const LEAD_LB_VIAS: (i32, i32) = (1620, 36670);
const UNDERPASS_RIGHT_VIAS: (i32, i32) = (5335, 90670);
const UNDERPASS_LEFT_VIAS: (i32, i32) = (-8195, 96770);

fn limits() -> Limits {
    Limits::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../../data/current_limits.txt"))
        .expect("the committed limits table")
}

fn cells() -> (SpiralCell, SpiralCell) {
    let mut cells = spiral::first_cells().unwrap().into_iter();
    (cells.next().unwrap(), cells.next().unwrap())
}

fn polygon(layer: Layer, points: &[(i32, i32)]) -> GdsElement {
    let mut closed = points.to_vec();
    closed.push(points[0]);
    boundary(layer, &closed)
}

fn lead(layer: Layer, x: i32, top: i32, width: i32) -> GdsElement {
    GdsElement::GdsPath(GdsPath {
        layer: layer.number,
        datatype: layer.datatype,
        xy: GdsPoint::vec(&[(x, -1000), (x, top)]),
        width: Some(width),
        path_type: Some(0),
        ..Default::default()
    })
}

fn pins(cell: &mut GdsStruct, pin_layer: Layer, x: i32, width: i32) {
    for (name, centre) in [("LB", x), ("LA", -x)] {
        let shape = Rect::new(centre - width / 2, -1000, centre + width / 2, 1000);
        cell.elems.push(rect(pin_layer, shape));
        cell.elems.push(rect(layers::IND_PIN, shape));
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: name.into(),
            layer: layers::IND_TEXT.number,
            texttype: layers::IND_TEXT.datatype,
            xy: GdsPoint::new(centre, 0),
            ..Default::default()
        }));
    }
}

fn device_library(cell: GdsStruct) -> GdsLibrary {
    let mut library = GdsLibrary::new("devices");
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(cell);
    library
}

/// Stand-in for inductor2 with w = 2 um, s = 2.1 um, d = 14.76 um and one turn, every
/// TopMetal2 shape where the kit's PCell draws it, the outer edge of the right side at
/// `right_edge` (9380 nm as drawn).
fn one_turn_view(name: &str, right_edge: i32) -> GdsLibrary {
    let metal = TOPMETAL2.drawing;
    let mut cell = GdsStruct::new(name);
    cell.elems = vec![
        polygon(layers::IND, &DEFAULT_MARKER),
        polygon(
            metal,
            &[
                (1050, 30000),
                (1050, 32000),
                (3055, 32000),
                (7380, 36325),
                (7380, 42435),
                (3055, 46760),
                (3350, 46760),
                (3350, 48760),
                (3890, 48760),
                (right_edge, 43270),
                (right_edge, 35490),
                (3890, 30000),
            ],
        ),
        polygon(
            metal,
            &[
                (-3890, 30000),
                (-9380, 35490),
                (-9380, 43270),
                (-3890, 48760),
                (-3350, 48760),
                (-3350, 46760),
                (-3055, 46760),
                (-7380, 42435),
                (-7380, 36325),
                (-3055, 32000),
                (-1050, 32000),
                (-1050, 30000),
            ],
        ),
        rect(metal, Rect::new(-3350, 46760, 3350, 48760)),
        lead(metal, 2050, 32000, 2000),
        lead(metal, -2050, 32000, 2000),
    ];
    pins(&mut cell, TOPMETAL2.pin, 2050, 2000);
    device_library(cell)
}

/// Stand-in for inductor2 with w = 4 um, s = 2.1 um, d = 50 um and two turns as the kit's
/// PCell draws it, without the TopVia2 cuts whose lower left corners are in `missing`.
fn two_turn_view(name: &str, missing: &[(i32, i32)]) -> GdsLibrary {
    let (upper, lower) = (TOPMETAL2.drawing, TOPMETAL1.drawing);
    let mut cell = GdsStruct::new(name);
    cell.elems = vec![
        polygon(layers::IND, &TWO_TURN_MARKER),
        polygon(
            upper,
            &[
                (1050, 36100),
                (1050, 40100),
                (10355, 40100),
                (25000, 54745),
                (25000, 75455),
                (10355, 90100),
                (4765, 90100),
                (4765, 94100),
                (12020, 94100),
                (29000, 77120),
                (29000, 53080),
                (12020, 36100),
            ],
        ),
        polygon(
            upper,
            &[
                (-12020, 36100),
                (-29000, 53080),
                (-29000, 77120),
                (-12020, 94100),
                (-4765, 94100),
                (-4765, 90100),
                (-10355, 90100),
                (-25000, 75455),
                (-25000, 54745),
                (-10355, 40100),
                (-1050, 40100),
                (-1050, 36100),
            ],
        ),
        polygon(
            upper,
            &[
                (-4765, 90100),
                (-4765, 94100),
                (-3875, 94100),
                (2245, 100220),
                (4765, 100220),
                (4765, 96220),
                (3905, 96220),
                (-2215, 90100),
            ],
        ),
        polygon(
            upper,
            &[
                (4765, 30000),
                (4765, 34000),
                (12885, 34000),
                (31110, 52225),
                (31110, 77995),
                (12885, 96220),
                (4765, 96220),
                (4765, 100220),
                (14550, 100220),
                (35110, 79660),
                (35110, 50560),
                (14550, 30000),
            ],
        ),
        polygon(
            upper,
            &[
                (-14550, 30000),
                (-35110, 50560),
                (-35110, 79660),
                (-14550, 100220),
                (-4765, 100220),
                (-4765, 96220),
                (-12885, 96220),
                (-31110, 77995),
                (-31110, 52225),
                (-12885, 34000),
                (-4765, 34000),
                (-4765, 30000),
            ],
        ),
        rect(upper, Rect::new(-4765, 30000, 4765, 34000)),
        polygon(
            lower,
            &[
                (2245, 90100),
                (-3875, 96220),
                (-8765, 96220),
                (-8765, 100220),
                (-2245, 100220),
                (3875, 94100),
                (8765, 94100),
                (8765, 90100),
            ],
        ),
        lead(lower, 3050, 40100, 4000),
        lead(lower, -3050, 40100, 4000),
    ];
    for corner in [
        LEAD_LA_VIAS,
        LEAD_LB_VIAS,
        UNDERPASS_RIGHT_VIAS,
        UNDERPASS_LEFT_VIAS,
    ] {
        for (column, row) in [(0, 0), (1, 0), (0, 1), (1, 1)] {
            let (x, y) = (corner.0 + column * 1960, corner.1 + row * 1960);
            if !missing.contains(&(x, y)) {
                cell.elems
                    .push(rect(layers::TOPVIA2, Rect::new(x, y, x + 900, y + 900)));
            }
        }
    }
    pins(&mut cell, TOPMETAL1.pin, 3050, 4000);
    device_library(cell)
}

/// Stand-in for the kit's default inductor3, w = 2 um, s = 2.1 um, d = 25.84 um and two
/// turns, as its PCell draws it: LA and LB on TopMetal1, LC on TopMetal2 into the bar under
/// the outer turn, one TopVia2 at each end of either lead and of the underpass.
fn centre_tap_view(name: &str) -> GdsLibrary {
    let (upper, lower) = (TOPMETAL2.drawing, TOPMETAL1.drawing);
    let mut cell = GdsStruct::new(name);
    cell.elems = vec![
        polygon(layers::IND, &CENTRE_TAP_MARKER),
        polygon(
            upper,
            &[
                (3100, 34100),
                (3100, 36100),
                (5350, 36100),
                (12920, 43670),
                (12920, 54370),
                (5350, 61940),
                (3350, 61940),
                (3350, 63940),
                (6185, 63940),
                (14920, 55205),
                (14920, 42835),
                (6185, 34100),
            ],
        ),
        polygon(
            upper,
            &[
                (-6185, 34100),
                (-14920, 42835),
                (-14920, 55205),
                (-6185, 63940),
                (-3350, 63940),
                (-3350, 61940),
                (-5350, 61940),
                (-12920, 54370),
                (-12920, 43670),
                (-5350, 36100),
                (-3100, 36100),
                (-3100, 34100),
            ],
        ),
        polygon(
            upper,
            &[
                (-3350, 61940),
                (-3350, 63940),
                (-2460, 63940),
                (1660, 68060),
                (3350, 68060),
                (3350, 66060),
                (2490, 66060),
                (-1630, 61940),
            ],
        ),
        polygon(
            upper,
            &[
                (3350, 30000),
                (3350, 32000),
                (7050, 32000),
                (17030, 41980),
                (17030, 56080),
                (7050, 66060),
                (3350, 66060),
                (3350, 68060),
                (7885, 68060),
                (19030, 56915),
                (19030, 41145),
                (7885, 30000),
            ],
        ),
        polygon(
            upper,
            &[
                (-7885, 30000),
                (-19030, 41145),
                (-19030, 56915),
                (-7885, 68060),
                (-3350, 68060),
                (-3350, 66060),
                (-7050, 66060),
                (-17030, 56080),
                (-17030, 41980),
                (-7050, 32000),
                (-3350, 32000),
                (-3350, 30000),
            ],
        ),
        rect(upper, Rect::new(-3350, 30000, 3350, 32000)),
        lead(upper, 0, 30000, 2000),
        polygon(
            lower,
            &[
                (1660, 61940),
                (-2460, 66060),
                (-5350, 66060),
                (-5350, 68060),
                (-1660, 68060),
                (2460, 63940),
                (5350, 63940),
                (5350, 61940),
            ],
        ),
        lead(lower, 4100, 36100, 2000),
        lead(lower, -4100, 36100, 2000),
    ];
    for (x, y) in [(3650, 34650), (-4550, 34650), (3900, 62490), (-4800, 66590)] {
        cell.elems
            .push(rect(layers::TOPVIA2, Rect::new(x, y, x + 900, y + 900)));
    }
    pins(&mut cell, TOPMETAL1.pin, 4100, 2000);
    let tap = Rect::new(-1000, -1000, 1000, 1000);
    cell.elems.push(rect(TOPMETAL2.pin, tap));
    cell.elems.push(rect(layers::IND_PIN, tap));
    cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
        string: "LC".into(),
        layer: layers::IND_TEXT.number,
        texttype: layers::IND_TEXT.datatype,
        xy: GdsPoint::new(0, 0),
        ..Default::default()
    }));
    device_library(cell)
}

/// Writes `view` for `cell`, builds the cell's GDS from it and measures the cell's branches.
fn measure(test: &str, cell: &SpiralCell, view: &GdsLibrary) -> (PathBuf, Result<CapacityReport>) {
    let dir = run_dir(&format!("spiral-current-{test}"));
    view.save(dir.join(format!("{}.gds", cell.device_name())))
        .unwrap();
    let gds = dir.join(format!("{}.gds", cell.cell_name()));
    cell.layout(&dir).unwrap().library.save(&gds).unwrap();
    let report = cell.branches(&dir).and_then(|branches| {
        Ok(current::capacity(
            &gds,
            &cell.cell_name(),
            &limits(),
            &branches,
        )?)
    });
    (dir, report)
}

fn section<'a>(report: &'a CapacityReport, label: &str) -> &'a current::SectionResult {
    report
        .sections()
        .iter()
        .find(|r| r.section == label)
        .unwrap_or_else(|| panic!("no section {label}"))
}

#[test]
fn one_turn_spiral_capacity_by_hand() {
    // 125 °C: derating exp(0.8 eV / 2k (1/398.15 K - 1/378.15 K)) = 0.5398
    // TopMetal2: 16 mA/um x 2.000 um x 0.5398 = 17.27 mA, leads and winding alike
    let (default, _) = cells();
    assert_eq!(default.dc_current(), 0.0);
    let view = one_turn_view(&default.device_name(), 9380);
    let (dir, report) = measure("hand", &default, &view);
    let report = report.expect("the check runs");

    let labels: Vec<&str> = report
        .sections()
        .iter()
        .map(|r| r.section.as_str())
        .collect();
    assert_eq!(
        labels,
        ["lead la", "turn 1 left", "turn 1 right", "lead lb"]
    );
    let winding = section(&report, "turn 1 right");
    assert_eq!(winding.layer, Conductor::TopMetal2);
    assert!((winding.drawn - 2.0).abs() < 1e-9, "{}", winding.drawn);
    assert!((winding.derating - 0.5398).abs() < 1e-4);
    assert!(
        (winding.capacity - 17.27e-3).abs() < 0.01e-3,
        "{}",
        winding.capacity
    );
    assert!((report.capacity() - 17.27e-3).abs() < 0.01e-3);

    // no current: a verdict, no margin and no division by zero
    assert!(report.verdict().is_ok());
    let table = report.table();
    assert!(
        table.contains("kemiq_spiral_default carries no DC in any built block"),
        "{table}"
    );
    assert!(table.contains("limited by lead la on TopMetal2"), "{table}");
    for word in ["NaN", "inf"] {
        assert!(!table.contains(word), "{table}");
    }
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn two_turn_spiral_is_limited_by_its_topvia2_arrays() {
    // TopVia2: 4 cuts x 10 mA x 0.5398 = 21.59 mA; TopMetal1 lead 15 mA/um x 4 um x 0.5398
    // = 32.39 mA; TopMetal2 16 mA/um x 4 um x 0.5398 = 34.55 mA
    let (_, two_turn) = cells();
    let view = two_turn_view(&two_turn.device_name(), &[]);
    let (dir, report) = measure("two-turn", &two_turn, &view);
    let report = report.expect("the check runs");

    let labels: Vec<&str> = report
        .sections()
        .iter()
        .map(|r| r.section.as_str())
        .collect();
    assert_eq!(
        labels,
        [
            "lead la",
            "lead la vias",
            "turn 1 left",
            "turn 2 left",
            "turn 1 right",
            "turn 2 right",
            "underpass 1 left vias",
            "underpass 1 left end",
            "underpass 1 right vias",
            "underpass 1 right end",
            "lead lb vias",
            "lead lb",
        ]
    );
    // 4 um of metal or four cuts in every section
    for r in report.sections() {
        assert!((r.drawn - 4.0).abs() < 1e-9, "{} {}", r.section, r.drawn);
    }
    assert!((report.capacity() - 21.59e-3).abs() < 0.01e-3);
    assert_eq!(report.limiting().section, "lead la vias");
    assert!((section(&report, "lead lb").capacity - 32.39e-3).abs() < 0.01e-3);
    assert!((section(&report, "turn 2 right").capacity - 34.55e-3).abs() < 0.01e-3);
    assert!(report.verdict().is_ok());
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn centre_tap_capacity_from_lc_to_either_end() {
    // TopVia2: 1 cut x 10 mA x 0.5398 = 5.398 mA; TopMetal1 15 mA/um x 2 um x 0.5398
    // = 16.19 mA; TopMetal2 16 mA/um x 2 um x 0.5398 = 17.27 mA
    let cell = SpiralCell::new("centre", Geometry::kit_default(SpiralKind::Inductor3)).unwrap();
    let view = centre_tap_view(&cell.device_name());
    let (dir, report) = measure("centre-tap", &cell, &view);
    let report = report.expect("the check runs");

    let labels: Vec<(&str, &str)> = report
        .sections()
        .iter()
        .map(|r| (r.net.as_str(), r.section.as_str()))
        .collect();
    assert_eq!(
        labels,
        [
            ("lc-la", "lead lc"),
            ("lc-la", "tap right"),
            ("lc-la", "turn 2 right"),
            ("lc-la", "turn 1 left"),
            ("lc-la", "lead la vias"),
            ("lc-la", "lead la"),
            ("lc-lb", "lead lc"),
            ("lc-lb", "tap left"),
            ("lc-lb", "turn 2 left"),
            ("lc-lb", "underpass 1 left vias"),
            ("lc-lb", "underpass 1 left end"),
            ("lc-lb", "underpass 1 right vias"),
            ("lc-lb", "underpass 1 right end"),
            ("lc-lb", "turn 1 right"),
            ("lc-lb", "lead lb vias"),
            ("lc-lb", "lead lb"),
        ]
    );
    for r in report.sections() {
        let drawn = if r.layer == Conductor::TopVia2 {
            1.0
        } else {
            2.0
        };
        assert!((r.drawn - drawn).abs() < 1e-9, "{} {}", r.section, r.drawn);
    }
    assert!((report.capacity() - 5.398e-3).abs() < 0.01e-3);
    assert_eq!(report.limiting().section, "lead la vias");
    assert!((section(&report, "lead la").capacity - 16.19e-3).abs() < 0.01e-3);
    assert!((section(&report, "tap left").capacity - 17.27e-3).abs() < 0.01e-3);
    assert!(report.verdict().is_ok());
    fs::remove_dir_all(dir).unwrap();

    // no bar from the lc lead to the outer turn
    let mut view = centre_tap_view(&cell.device_name());
    view.structs[0].elems.remove(6);
    let (dir, report) = measure("centre-tap-no-bar", &cell, &view);
    let error = report.unwrap_err().to_string();
    assert!(
        error.contains("the cut line of tap left") && error.contains("crosses 0 pieces"),
        "{error}"
    );
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn winding_five_nm_narrower_than_needed_fails() {
    // a current that needs exactly 2.000 um of TopMetal2 at 125 °C
    let current = 16e-3 * derating(125.0).unwrap() * 2.0;
    let (default, _) = cells();
    let default = default.with_dc_current(current).unwrap();

    let view = one_turn_view(&default.device_name(), 9380);
    let (dir, report) = measure("limit", &default, &view);
    let report = report.unwrap();
    assert!(report.verdict().is_ok(), "{}", report.table());
    assert!(report.table().contains("judged at its design DC current"));
    fs::remove_dir_all(dir).unwrap();

    let view = one_turn_view(&default.device_name(), 9375);
    let (dir, report) = measure("narrow", &default, &view);
    let report = report.unwrap();
    assert_eq!(report.limiting().section, "turn 1 right");
    let error = report.verdict().unwrap_err().to_string();
    for part in [
        "turn 1 right",
        "TopMetal2",
        "drawn 1.995 um",
        "needed 2.000 um",
    ] {
        assert!(error.contains(part), "{part}: {error}");
    }
    assert_eq!(report.shortfalls().len(), 1);
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn topvia2_array_one_cut_short_fails() {
    // a current that needs exactly 4 TopVia2 cuts at 125 °C
    let current = 4.0 * 10e-3 * derating(125.0).unwrap();
    let (_, two_turn) = cells();
    let two_turn = two_turn.with_dc_current(current).unwrap();

    let view = two_turn_view(&two_turn.device_name(), &[]);
    let (dir, report) = measure("cuts", &two_turn, &view);
    let report = report.unwrap();
    assert!(report.verdict().is_ok(), "{}", report.table());
    fs::remove_dir_all(dir).unwrap();

    let view = two_turn_view(&two_turn.device_name(), &[UNDERPASS_RIGHT_VIAS]);
    let (dir, report) = measure("short", &two_turn, &view);
    let report = report.unwrap();
    assert_eq!(report.limiting().section, "underpass 1 right vias");
    let error = report.verdict().unwrap_err().to_string();
    for part in [
        "underpass 1 right vias",
        "TopVia2",
        "drawn 3 cuts",
        "needed 4 cuts",
    ] {
        assert!(error.contains(part), "{part}: {error}");
    }
    assert_eq!(report.shortfalls().len(), 1);
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn view_drawn_otherwise_is_refused() {
    let (default, two_turn) = cells();

    // an underpass array left out: the path from la to lb is broken
    let missing: Vec<(i32, i32)> = [(0, 0), (1960, 0), (0, 1960), (1960, 1960)]
        .iter()
        .map(|(dx, dy)| (UNDERPASS_LEFT_VIAS.0 + dx, UNDERPASS_LEFT_VIAS.1 + dy))
        .collect();
    let view = two_turn_view(&two_turn.device_name(), &missing);
    let (dir, report) = measure("otherwise-vias", &two_turn, &view);
    let error = report.unwrap_err().to_string();
    assert!(
        error.contains("underpass 1 holds 1 TopVia2 arrays"),
        "{error}"
    );
    fs::remove_dir_all(dir).unwrap();

    // a one-turn drawing under the name of a two-turn spiral
    let view = one_turn_view(&two_turn.device_name(), 9380);
    let dir = run_dir("spiral-current-otherwise-turns");
    view.save(dir.join(format!("{}.gds", two_turn.device_name())))
        .unwrap();
    let error = two_turn.branches(&dir).unwrap_err().to_string();
    assert!(error.contains("expected 2 straight sides"), "{error}");
    fs::remove_dir_all(dir).unwrap();

    // the right side slanted across the centre line, which would read wider than it is
    let mut view = one_turn_view(&default.device_name(), 9380);
    for element in &mut view.structs[0].elems {
        if let GdsElement::GdsBoundary(shape) = element {
            for point in &mut shape.xy {
                match (point.x, point.y) {
                    (7380, 36325) => point.y = 39500,
                    (9380, 35490) => point.y = 40300,
                    _ => {}
                }
            }
        }
    }
    let (dir, report) = measure("otherwise-slanted", &default, &view);
    let error = report.unwrap_err().to_string();
    assert!(
        error.contains("on the right, expected 1 straight sides"),
        "{error}"
    );
    fs::remove_dir_all(dir).unwrap();

    // a round-ended lead
    let mut view = one_turn_view(&default.device_name(), 9380);
    for element in &mut view.structs[0].elems {
        if let GdsElement::GdsPath(path) = element {
            path.path_type = Some(1);
        }
    }
    let (dir, report) = measure("otherwise-round", &default, &view);
    let error = report.unwrap_err().to_string();
    assert!(error.contains("path type 1"), "{error}");
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn missing_or_garbled_view_or_layout_fails() {
    let (default, _) = cells();
    let dir = run_dir("spiral-current-missing");
    let error = default.branches(&dir).unwrap_err().to_string();
    assert!(
        error.contains(&default.device_name()) && error.contains("missing"),
        "{error}"
    );
    fs::write(
        dir.join(format!("{}.gds", default.device_name())),
        b"no GDS",
    )
    .unwrap();
    let error = default.branches(&dir).unwrap_err().to_string();
    assert!(error.contains("not readable GDS"), "{error}");

    // the view is there and the cell's layout is not
    one_turn_view(&default.device_name(), 9380)
        .save(dir.join(format!("{}.gds", default.device_name())))
        .unwrap();
    let branches = default.branches(&dir).unwrap();
    let gds = dir.join("kemiq_spiral_default.gds");
    let error = current::capacity(&gds, "kemiq_spiral_default", &limits(), &branches)
        .unwrap_err()
        .to_string();
    assert!(error.contains("no such GDS file"), "{error}");
    fs::write(&gds, b"no GDS").unwrap();
    assert!(current::capacity(&gds, "kemiq_spiral_default", &limits(), &branches).is_err());
    fs::remove_dir_all(dir).unwrap();
}

/// A TopMetal2 strap `width` nm tall at y = 0 and `cuts` TopVia2 cuts in a row at y = 20 um.
fn strap_and_cuts(dir: &Path, width: i32, cuts: i32) -> PathBuf {
    let mut cell = GdsStruct::new(TOP);
    cell.elems
        .push(rect(TOPMETAL2.drawing, Rect::new(0, 0, 40_000, width)));
    for i in 0..cuts {
        let x = i * 1960;
        cell.elems
            .push(rect(layers::TOPVIA2, Rect::new(x, 20_000, x + 900, 20_900)));
    }
    let path = dir.join(format!("w{width}_c{cuts}.gds"));
    device_library(cell).save(&path).unwrap();
    path
}

fn die(label: &str, probe: Probe) -> Section {
    Section {
        label: label.to_string(),
        probe,
        heating: Heating::Die,
    }
}

fn branch(current: f64, sections: Vec<Section>) -> Branch {
    Branch {
        name: "xl".into(),
        net: "la-lb".into(),
        current,
        sections,
    }
}

fn across_strap() -> Probe {
    Probe::Line {
        layer: Conductor::TopMetal2,
        from: (20_000, -1_000),
        to: (20_000, 10_000),
    }
}

fn around_cuts() -> Probe {
    Probe::Cuts {
        layer: Conductor::TopVia2,
        region: Rect::new(-100, 19_900, 40_000, 21_000),
    }
}

#[test]
fn least_capacity_limits_in_either_order() {
    let dir = run_dir("spiral-current-order");
    // strap 1 um: 16 x 1 x 0.5398 = 8.64 mA against one cut: 10 x 0.5398 = 5.40 mA,
    // then strap 0.5 um: 4.32 mA against the same cut
    for (width, least) in [(1000, "cuts"), (500, "strap")] {
        let gds = strap_and_cuts(&dir, width, 1);
        let strap = die("strap", across_strap());
        let cuts = die("cuts", around_cuts());
        for sections in [
            vec![strap.clone(), cuts.clone()],
            vec![cuts.clone(), strap.clone()],
        ] {
            for current in [0.0, 1e-3] {
                let report =
                    current::capacity(&gds, TOP, &limits(), &[branch(current, sections.clone())])
                        .unwrap();
                assert_eq!(report.limiting().section, least, "{}", report.table());
                assert!(
                    report.table().contains(&format!("limited by {least} on")),
                    "{}",
                    report.table()
                );
                assert!(!report.table().contains("equally"), "{}", report.table());
            }
        }
    }
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn section_that_finds_nothing_fails_without_current() {
    let dir = run_dir("spiral-current-nothing");
    let gds = strap_and_cuts(&dir, 2000, 0);
    let missed = Probe::Line {
        layer: Conductor::TopMetal2,
        from: (50_000, -1_000),
        to: (50_000, 3_000),
    };
    let report = current::capacity(
        &gds,
        TOP,
        &limits(),
        &[branch(
            0.0,
            vec![
                die("strap", across_strap()),
                die("missed", missed),
                die("cuts", around_cuts()),
            ],
        )],
    )
    .unwrap();
    assert_eq!(report.capacity(), 0.0);
    let error = report.verdict().unwrap_err().to_string();
    assert!(error.contains("2 of 3 sections short"), "{error}");
    assert!(
        error.contains("missed on TopMetal2: no metal on its cut line"),
        "{error}"
    );
    assert!(
        error.contains("cuts on TopVia2: no cut in its region"),
        "{error}"
    );
    for word in ["NaN", "inf"] {
        assert!(!report.table().contains(word), "{}", report.table());
    }
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn negative_or_undefined_current_is_refused() {
    let (default, _) = cells();
    for current in [-1e-3, f64::NAN, f64::INFINITY] {
        assert!(
            default.clone().with_dc_current(current).is_err(),
            "{current}"
        );
    }
    let dir = run_dir("spiral-current-refused");
    let gds = strap_and_cuts(&dir, 2000, 1);
    for current in [-1e-3, f64::NAN] {
        let refused = current::capacity(
            &gds,
            TOP,
            &limits(),
            &[branch(current, vec![die("strap", across_strap())])],
        );
        assert!(refused.is_err(), "{current}");
    }
    assert!(current::capacity(&gds, TOP, &limits(), &[]).is_err());
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn worst_margin_is_the_same_in_either_order() {
    let dir = run_dir("spiral-current-margin");
    // strap 1 um: 8.64 mA at 8 mA is +8 %, one cut: 5.40 mA at 1 mA is +440 %, so the
    // least capacity and the worst margin fall on different sections
    let gds = strap_and_cuts(&dir, 1000, 1);
    let mut strap = branch(8e-3, vec![die("strap", across_strap())]);
    strap.name = "a".into();
    let mut cuts = branch(1e-3, vec![die("cuts", around_cuts())]);
    cuts.name = "b".into();
    for branches in [[strap.clone(), cuts.clone()], [cuts.clone(), strap.clone()]] {
        let report = current::capacity(&gds, TOP, &limits(), &branches).unwrap();
        let table = report.table();
        assert_eq!(report.limiting().section, "cuts", "{table}");
        assert!(
            table.contains("worst margin 8.0 % on strap on TopMetal2 of a"),
            "{table}"
        );
        assert!(table.contains("judged at its design DC current"), "{table}");
        assert!(report.verdict().is_ok());
    }
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn paths_are_read_as_their_outlines() {
    let dir = run_dir("spiral-current-paths");
    let path = |points: &[(i32, i32)], width: i32, path_type: i16| {
        GdsElement::GdsPath(GdsPath {
            layer: TOPMETAL2.drawing.number,
            datatype: TOPMETAL2.drawing.datatype,
            xy: GdsPoint::vec(points),
            width: Some(width),
            path_type: Some(path_type),
            ..Default::default()
        })
    };
    let write = |name: &str, element: GdsElement| {
        let mut cell = GdsStruct::new(TOP);
        cell.elems.push(element);
        let gds = dir.join(format!("{name}.gds"));
        device_library(cell).save(&gds).unwrap();
        gds
    };

    // an L of 2 um with half-width ends: 0 to 10 um along x, then up to 10 um
    let gds = write(
        "bend",
        path(&[(0, 0), (10_000, 0), (10_000, 10_000)], 2000, 2),
    );
    let layout = kemiq_layout::flat::FlatLayout::load_outlined(&gds, TOP).unwrap();
    let width = |from, to| layout.width_along(Conductor::TopMetal2, from, to);
    assert_eq!(width((5_000, -5_000), (5_000, 5_000)), 2000.0);
    assert_eq!(width((5_000, 5_000), (15_000, 5_000)), 2000.0);
    assert_eq!(width((-5_000, 0), (20_000, 0)), 12_000.0);
    assert_eq!(width((10_000, -5_000), (10_000, 20_000)), 12_000.0);
    assert!(kemiq_layout::flat::FlatLayout::load(&gds, TOP).is_err());

    for (name, element, word) in [
        ("odd", path(&[(0, 0), (10_000, 0)], 2001, 0), "2001 nm wide"),
        (
            "slanted",
            path(&[(0, 0), (10_000, 10_000)], 2000, 0),
            "not horizontal",
        ),
        ("point", path(&[(0, 0)], 2000, 0), "of 1 points"),
    ] {
        let gds = write(name, element);
        let error = kemiq_layout::flat::FlatLayout::load_outlined(&gds, TOP)
            .unwrap_err()
            .to_string();
        assert!(error.contains(word), "{name}: {error}");
    }
    fs::remove_dir_all(dir).unwrap();
}
