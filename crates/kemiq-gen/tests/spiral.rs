use std::fs;
use std::path::{Path, PathBuf};

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use kemiq_gen::spiral::{self, Shield, SpiralCell, CENTRE_TAP_PORTS, FRAME_OPENING, PORTS};
use kemiq_layout::geom::Rect;
use kemiq_layout::layers::{self, Layer, METAL1, TOPMETAL1, TOPMETAL2};
use kemiq_spiral::geometry::{Geometry, SpiralKind};
use kemiq_spiral::model::Plate;

mod common;
use common::{CENTRE_TAP_MARKER, DEFAULT_MARKER};

const DEVICE: &str = "inductor2_w2000_s2100_d14760_nr1";
const CENTRE_TAP_DEVICE: &str = "inductor3_w2000_s2100_d25840_nr2";

fn run_dir(test: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("kemiq-spiral-{test}-{}", std::process::id()));
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

// built field by field, so that refused geometries stay expressible
fn geometry(kind: SpiralKind, w: i64, s: i64, d: i64, turns: u32) -> Geometry {
    Geometry {
        kind,
        width_nm: w,
        space_nm: s,
        diameter_nm: d,
        turns,
    }
}

fn default_cell() -> SpiralCell {
    SpiralCell::new(
        "default",
        geometry(SpiralKind::Inductor2, 2000, 2100, 14760, 1),
    )
    .unwrap()
}

fn centre_tap_cell() -> SpiralCell {
    SpiralCell::new("center_tap", Geometry::kit_default(SpiralKind::Inductor3)).unwrap()
}

fn plate(farads: f64) -> Plate {
    Plate {
        topmetal2_area: farads,
        topmetal2_perimeter: 0.0,
        topmetal1_area: 0.0,
        topmetal1_perimeter: 0.0,
    }
}

fn boundary(layer: Layer, points: &[(i32, i32)]) -> GdsElement {
    let mut closed = points.to_vec();
    closed.push(points[0]);
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.number,
        datatype: layer.datatype,
        xy: GdsPoint::vec(&closed),
        ..Default::default()
    })
}

fn rect(layer: Layer, r: Rect) -> GdsElement {
    boundary(
        layer,
        &[(r.x0, r.y0), (r.x0, r.y1), (r.x1, r.y1), (r.x1, r.y0)],
    )
}

fn text(layer: Layer, string: &str, x: i32, y: i32) -> GdsElement {
    GdsElement::GdsTextElem(GdsTextElem {
        string: string.into(),
        layer: layer.number,
        texttype: layer.datatype,
        xy: GdsPoint::new(x, y),
        ..Default::default()
    })
}

/// Stand-in for the default inductor2 PCell: marker, leads, pins and pin names where the
/// kit's PCell draws them.
fn stand_in_device(labels: &[&str], markers: usize) -> GdsLibrary {
    let mut cell = GdsStruct::new(DEVICE);
    for _ in 0..markers {
        cell.elems.push(boundary(layers::IND, &DEFAULT_MARKER));
    }
    for (name, x) in [("LA", -2050), ("LB", 2050)] {
        let pin = Rect::new(x - 1000, -1000, x + 1000, 1000);
        cell.elems.push(rect(
            TOPMETAL2.drawing,
            Rect::new(pin.x0, -1000, pin.x1, 32000),
        ));
        cell.elems.push(rect(TOPMETAL2.pin, pin));
        cell.elems.push(rect(layers::IND_PIN, pin));
        if labels.contains(&name) {
            cell.elems.push(text(layers::IND_TEXT, name, x, 0));
        }
    }
    let mut library = GdsLibrary::new("devices");
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(cell);
    library
}

/// Stand-in for the default inductor3 PCell: marker, leads, pins and pin names where the
/// kit's PCell draws them, LA and LB on TopMetal1 and LC on TopMetal2.
fn stand_in_centre_tap(labels: &[&str]) -> GdsLibrary {
    let mut cell = GdsStruct::new(CENTRE_TAP_DEVICE);
    cell.elems.push(boundary(layers::IND, &CENTRE_TAP_MARKER));
    for (name, x, metal) in [
        ("LA", -4100, TOPMETAL1),
        ("LC", 0, TOPMETAL2),
        ("LB", 4100, TOPMETAL1),
    ] {
        let pin = Rect::new(x - 1000, -1000, x + 1000, 1000);
        cell.elems
            .push(rect(metal.drawing, Rect::new(pin.x0, -1000, pin.x1, 30000)));
        cell.elems.push(rect(metal.pin, pin));
        cell.elems.push(rect(layers::IND_PIN, pin));
        if labels.contains(&name) {
            cell.elems.push(text(layers::IND_TEXT, name, x, 0));
        }
    }
    let mut library = GdsLibrary::new("devices");
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(cell);
    library
}

fn centre_tap_dir(test: &str, labels: &[&str]) -> PathBuf {
    let dir = run_dir(test);
    stand_in_centre_tap(labels)
        .save(dir.join(format!("{CENTRE_TAP_DEVICE}.gds")))
        .unwrap();
    dir
}

fn device_dir(test: &str, labels: &[&str], markers: usize) -> PathBuf {
    let dir = run_dir(test);
    stand_in_device(labels, markers)
        .save(dir.join(format!("{DEVICE}.gds")))
        .unwrap();
    dir
}

fn layout_error(dir: &Path) -> String {
    match default_cell().layout(dir) {
        Err(e) => e.to_string(),
        Ok(_) => panic!("layout accepted a bad device view in {}", dir.display()),
    }
}

fn touches(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
}

fn distance(a: &Rect, b: &Rect) -> f64 {
    let dx = (a.x0 - b.x1).max(b.x0 - a.x1).max(0) as f64;
    let dy = (a.y0 - b.y1).max(b.y0 - a.y1).max(0) as f64;
    dx.hypot(dy)
}

type Label = (String, i16, i16, i32, i32);

/// The labels (text, layer, texttype, x, y) in order, the placed cells and the Metal1 pin
/// shapes of a layout's top cell.
fn top_cell_parts(top: &GdsStruct) -> (Vec<Label>, Vec<String>, Vec<Rect>) {
    let mut labels = Vec::new();
    let mut placed = Vec::new();
    let mut metal1_pins = Vec::new();
    for element in &top.elems {
        match element {
            GdsElement::GdsTextElem(t) => {
                labels.push((t.string.clone(), t.layer, t.texttype, t.xy.x, t.xy.y))
            }
            GdsElement::GdsStructRef(r) => placed.push(r.name.clone()),
            GdsElement::GdsBoundary(b)
                if b.layer == METAL1.pin.number && b.datatype == METAL1.pin.datatype =>
            {
                metal1_pins.push(Rect::bounding(b.xy.iter().map(|p| (p.x, p.y))).unwrap())
            }
            _ => {}
        }
    }
    labels.sort();
    (labels, placed, metal1_pins)
}

#[test]
fn netlist_carries_the_deck_diameter() {
    let netlist = default_cell().netlist();
    let subckt = netlist
        .lines()
        .find(|l| l.starts_with(".subckt"))
        .expect("a .subckt line");
    let ports: Vec<&str> = subckt.split_whitespace().skip(2).collect();
    assert_eq!(ports, PORTS);
    assert_eq!(ports, ["la", "lb", "vss"]);
    assert!(netlist.contains("\nxl la lb vss inductor w=2u s=2.1u d=14.76u nr_r=1\n"));
    assert!(netlist.trim_end().ends_with(".ends kemiq_spiral_default"));

    // two turns: the deck measures s = 2.097 um on the diagonals and so a larger d
    let two_turn = SpiralCell::new(
        "two_turn",
        geometry(SpiralKind::Inductor2, 4000, 2100, 50000, 2),
    )
    .unwrap();
    assert_eq!(two_turn.measured_diameter_nm(), 50026);
    assert!(two_turn
        .netlist()
        .contains("\nxl la lb vss inductor w=4u s=2.1u d=50.026u nr_r=2\n"));
}

#[test]
fn centre_tap_netlist_follows_the_kit_symbol() {
    let cell = SpiralCell::new(
        "center_tap",
        geometry(SpiralKind::Inductor3, 5000, 2100, 80000, 2),
    )
    .unwrap();
    assert_eq!(cell.ports(), CENTRE_TAP_PORTS);
    assert_eq!(cell.ports(), ["la", "lc", "lb", "vss"]);
    let netlist = cell.netlist();
    assert!(netlist.contains("\n.subckt kemiq_spiral_center_tap la lc lb vss\n"));
    assert!(netlist.contains("\nxl la lc lb vss inductor3 w=5u s=2.1u d=80.026u nr_r=2\n"));
    assert_eq!(default_cell().ports(), PORTS);
}

#[test]
fn plate_is_split_at_the_ends_of_each_half_winding() {
    // 40 fF: inductor2 20 and 20 fF; inductor3 10 fF at la and lb and 20 fF at lc
    let two = default_cell().extracted_netlist(&plate(40e-15)).unwrap();
    assert!(
        two.ends_with("\ncla la vss 2e-14\nclb lb vss 2e-14\n.ends kemiq_spiral_default\n"),
        "{two}"
    );
    let three = centre_tap_cell().extracted_netlist(&plate(40e-15)).unwrap();
    assert!(
        three.ends_with(
            "cla la vss 1e-14\nclc lc vss 2e-14\nclb lb vss 1e-14\n.ends kemiq_spiral_center_tap\n"
        ),
        "{three}"
    );
    assert!(three.contains("assembled by kemiq build"));
    for farads in [0.0, -1e-15, f64::NAN] {
        let error = centre_tap_cell()
            .extracted_netlist(&plate(farads))
            .unwrap_err()
            .to_string();
        assert!(error.contains("must be positive"), "{error}");
    }
}

#[test]
fn device_request_names_the_geometry() {
    let lines: Vec<String> = default_cell().devices().iter().map(|d| d.line()).collect();
    assert_eq!(
        lines,
        ["inductor2_w2000_s2100_d14760_nr1 inductor2 w=2u s=2.1u d=14.76u nr_r=1"]
    );
    assert_eq!(default_cell().cell_name(), "kemiq_spiral_default");
}

#[test]
fn first_cells_are_the_default_a_two_turn_and_a_centre_tapped_spiral() {
    let cells = spiral::first_cells().unwrap();
    let names: Vec<String> = cells.iter().map(|c| c.cell_name()).collect();
    assert_eq!(
        names,
        [
            "kemiq_spiral_default",
            "kemiq_spiral_two_turn",
            "kemiq_spiral_center_tap"
        ]
    );
    assert_eq!(cells[2].geometry().kind, SpiralKind::Inductor3);
    assert_eq!(cells[2].geometry().topvia2_per_side(), 2);
}

#[test]
fn geometry_the_pcell_would_alter_is_refused() {
    let inductor2 = SpiralKind::Inductor2;
    for (w, s, d, word) in [
        (2005, 2100, 14760, "10 nm"),
        (2000, 2102, 14760, "5 nm"),
        (2000, 2100, 14765, "10 nm"),
        (2000, 2100, 14750, "minimum of 14760 nm"),
    ] {
        let error = SpiralCell::new("x", geometry(inductor2, w, s, d, 1))
            .unwrap_err()
            .to_string();
        assert!(error.contains(word), "{w} {s} {d}: {error}");
    }
    assert!(SpiralCell::new("x", geometry(inductor2, 2000, 2100, 14770, 1)).is_ok());

    let inductor3 = SpiralKind::Inductor3;
    for turns in [3, 5] {
        let error = SpiralCell::new("x", geometry(inductor3, 2000, 2100, 60000, turns))
            .unwrap_err()
            .to_string();
        assert!(error.contains("even nr_r"), "{turns}: {error}");
    }
    assert!(SpiralCell::new("x", geometry(inductor3, 2000, 2100, 60000, 4)).is_ok());

    for name in ["", "Default", "two-turn", "a b"] {
        let error = SpiralCell::new(name, geometry(inductor2, 2000, 2100, 14760, 1))
            .unwrap_err()
            .to_string();
        assert!(error.contains("lower-case"), "{name:?}: {error}");
    }
}

#[test]
fn shield_is_a_tree_of_fingers_on_an_open_frame() {
    let shield = Shield::under(&DEFAULT_MARKER).unwrap();
    let [bottom, right, top, left] = shield.frame;
    assert!(touches(&bottom, &right) && touches(&right, &top) && touches(&bottom, &left));
    assert!(!touches(&top, &left));
    assert_eq!(top.x0 - left.x1, FRAME_OPENING);

    assert!(!shield.fingers.is_empty());
    for (index, finger) in shield.fingers.iter().enumerate() {
        let bars = shield
            .frame
            .iter()
            .filter(|bar| touches(finger, bar))
            .count();
        assert_eq!(bars, 1, "finger {finger:?} touches {bars} bars");
        for other in &shield.fingers[index + 1..] {
            let gap = distance(finger, other);
            assert!(gap >= 180.0, "{finger:?} and {other:?} are {gap} nm apart");
        }
    }

    // every shape on the grid, the ptap off the marker's PWell block (PWB.f, 0.24 um)
    let shapes = shield
        .frame
        .iter()
        .chain(&shield.fingers)
        .chain(&shield.taps)
        .chain(&shield.implant)
        .chain(&shield.contacts);
    for shape in shapes {
        for v in [shape.x0, shape.y0, shape.x1, shape.y1] {
            assert_eq!(v % layers::GRID, 0, "{shape:?}");
        }
    }
    for tap in &shield.taps {
        assert!(
            shield.marker.intersection(&tap.shrunk(-240)).is_none(),
            "{tap:?}"
        );
    }
    assert!(shield.contacts.iter().all(|c| shield.taps.iter().any(|t| {
        t.x0 + 70 <= c.x0 && c.x1 + 70 <= t.x1 && t.y0 + 70 <= c.y0 && c.y1 + 70 <= t.y1
    })));
}

#[test]
fn shield_coverage_of_the_default_marker() {
    let shield = Shield::under(&DEFAULT_MARKER).unwrap();
    assert!(
        (0.70..0.75).contains(&shield.coverage),
        "{}",
        shield.coverage
    );
}

#[test]
fn marker_off_grid_or_not_square_is_refused() {
    let mut skewed = DEFAULT_MARKER;
    skewed[4].0 += 3;
    let error = Shield::under(&skewed).unwrap_err().to_string();
    assert!(error.contains("grid"), "{error}");
    let mut wide = DEFAULT_MARKER;
    for point in wide.iter_mut().filter(|p| p.0 > 30000) {
        point.0 += 10;
    }
    let error = Shield::under(&wide).unwrap_err().to_string();
    assert!(error.contains("square"), "{error}");
}

#[test]
fn pins_are_labelled_on_the_leads_below_the_marker() {
    let dir = device_dir("labels", &["LA", "LB"], 1);
    let layout = default_cell().layout(&dir).expect("layout");
    let shield = Shield::under(&DEFAULT_MARKER).unwrap();
    assert_eq!(layout.shield_coverage, shield.coverage);
    let top = layout
        .library
        .structs
        .iter()
        .find(|s| s.name == "kemiq_spiral_default")
        .expect("top cell");

    let (labels, placed, metal1_pins) = top_cell_parts(top);
    assert_eq!(placed, [DEVICE]);
    let (vss, rest) = labels.split_last().expect("labels");
    assert_eq!(
        rest,
        [
            ("LA".to_string(), 134, 25, -2050, -500),
            ("LB".to_string(), 134, 25, 2050, -500),
        ]
    );
    let (name, layer, texttype, x, y) = vss;
    assert_eq!((name.as_str(), *layer, *texttype), ("vss", 8, 25));
    assert!(metal1_pins.iter().any(|r| r.contains(*x, *y)));
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn centre_tap_pins_are_labelled_on_the_leads_below_the_marker() {
    let dir = centre_tap_dir("centre-tap-labels", &["LA", "LC", "LB"]);
    let layout = centre_tap_cell().layout(&dir).expect("layout");
    let shield = Shield::under(&CENTRE_TAP_MARKER).unwrap();
    assert_eq!(layout.shield_coverage, shield.coverage);
    let top = layout
        .library
        .structs
        .iter()
        .find(|s| s.name == "kemiq_spiral_center_tap")
        .expect("top cell");

    let (labels, placed, _) = top_cell_parts(top);
    assert_eq!(placed, [CENTRE_TAP_DEVICE]);
    let (vss, rest) = labels.split_last().expect("labels");
    assert_eq!(
        rest,
        [
            ("LA".to_string(), 126, 25, -4100, -500),
            ("LB".to_string(), 126, 25, 4100, -500),
            ("LC".to_string(), 134, 25, 0, -500),
        ]
    );
    assert_eq!((vss.0.as_str(), vss.1, vss.2), ("vss", 8, 25));
    fs::remove_dir_all(dir).unwrap();

    let dir = centre_tap_dir("centre-tap-nopin", &["LA", "LB"]);
    let error = centre_tap_cell()
        .layout(&dir)
        .err()
        .expect("a view without LC refused")
        .to_string();
    assert!(
        error.contains("no label LC on the IND text layer"),
        "{error}"
    );
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn missing_or_garbled_device_view_is_refused() {
    let dir = run_dir("missing");
    let error = layout_error(&dir);
    assert!(
        error.contains(DEVICE) && error.contains("missing"),
        "{error}"
    );
    fs::write(dir.join(format!("{DEVICE}.gds")), b"no GDS here").unwrap();
    let error = layout_error(&dir);
    assert!(error.contains("not readable GDS"), "{error}");
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn device_view_without_a_pin_name_or_with_two_markers_is_refused() {
    let dir = device_dir("nopin", &["LA"], 1);
    let error = layout_error(&dir);
    assert!(
        error.contains("no label LB on the IND text layer"),
        "{error}"
    );
    fs::remove_dir_all(dir).unwrap();

    let dir = device_dir("twomarkers", &["LA", "LB"], 2);
    let error = layout_error(&dir);
    assert!(error.contains("2 IND markers"), "{error}");
    fs::remove_dir_all(dir).unwrap();

    let dir = device_dir("nomarker", &["LA", "LB"], 0);
    let error = layout_error(&dir);
    assert!(error.contains("0 IND markers"), "{error}");
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn two_builds_write_the_same_bytes() {
    let mut written = Vec::new();
    for build in ["first", "second"] {
        let dir = device_dir(&format!("reproducible-{build}"), &["LA", "LB"], 1);
        let gds = dir.join("kemiq_spiral_default.gds");
        default_cell()
            .layout(&dir)
            .unwrap()
            .library
            .save(&gds)
            .unwrap();
        written.push(fs::read(&gds).unwrap());
        std::thread::sleep(std::time::Duration::from_millis(1100));
    }
    assert!(!written[0].is_empty());
    assert!(
        written[0] == written[1],
        "two builds of kemiq_spiral_default differ"
    );
}
