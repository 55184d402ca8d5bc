use std::fs;
use std::path::{Path, PathBuf};

use gds21::GdsElement;
use kemiq_gen::gilbert::{GilbertCell, PORTS};
use kemiq_gen::GenError;
use kemiq_layout::geom::Rect;
use kemiq_layout::layers::{self, Layer, METAL1, METAL2, METAL3, METAL4, TOPMETAL1, TOPMETAL2};
use kemiq_layout::npn::Npn13G2;

mod common;
use common::{limits, loads, run_dir, stand_in_npn};

fn device_dir(test: &str, labels: &[&str]) -> PathBuf {
    let dir = run_dir(test);
    stand_in_npn(labels)
        .save(dir.join("npn13G2_nx10.gds"))
        .unwrap();
    dir
}

fn layout_error(dir: &Path) -> String {
    match GilbertCell::default().layout(dir, &limits(), &loads()) {
        Err(e) => e.to_string(),
        Ok(_) => panic!("layout accepted a bad device view in {}", dir.display()),
    }
}

#[test]
fn netlist_has_port_order_and_sizes() {
    let netlist = GilbertCell::default().netlist();
    let subckt = netlist
        .lines()
        .find(|l| l.starts_with(".subckt"))
        .expect("a .subckt line");
    let ports: Vec<&str> = subckt.split_whitespace().skip(2).collect();
    assert_eq!(ports, PORTS);
    assert_eq!(
        ports,
        ["outp", "outn", "lop", "lon", "ap", "an", "t1", "t2", "tail", "vss"]
    );

    let devices: Vec<Vec<&str>> = netlist
        .lines()
        .filter(|l| l.starts_with('x'))
        .map(|l| l.split_whitespace().collect())
        .collect();
    let positions = [
        ("xq1", ["outp", "lop", "t1"], 2),
        ("xq2", ["outn", "lon", "t1"], 2),
        ("xq3", ["outp", "lon", "t2"], 2),
        ("xq4", ["outn", "lop", "t2"], 2),
        ("xq5", ["t1", "ap", "tail"], 3),
        ("xq6", ["t2", "an", "tail"], 3),
    ];
    let mut expected = Vec::new();
    for (name, [c, b, e], count) in positions {
        for index in 1..=count {
            expected.push(vec![
                format!("{name}_{index}"),
                c.to_string(),
                b.to_string(),
                e.to_string(),
                "vss".to_string(),
                "npn13G2".to_string(),
                "Nx=10".to_string(),
            ]);
        }
    }
    assert_eq!(devices, expected);
    assert!(netlist.trim_end().ends_with(".ends kemiq_gilbert"));
}

#[test]
fn default_sizing_follows_the_current_table() {
    let cell = GilbertCell::default();
    assert_eq!(cell.tail_current(), 15e-3);
    assert_eq!(cell.quad().emitters(), 10);
    assert_eq!(cell.data().emitters(), 10);
    // half the tail times 1.25 over 6.0 mA per quad device, the whole tail over 6.6 mA
    assert_eq!((cell.quad_devices(), cell.data_devices()), (2, 3));
    // 12 mA and 24.75 mA at the boundaries of one more device
    let at = |tail: f64| {
        let cell = GilbertCell::new(tail).unwrap();
        (cell.quad_devices(), cell.data_devices())
    };
    assert_eq!(at(19.2e-3).0, 2);
    assert_eq!(at(19.21e-3).0, 3);
    assert_eq!(at(15.84e-3).1, 3);
    assert_eq!(at(15.85e-3).1, 4);
    assert_eq!(at(1e-3), (1, 1));
}

fn nx(emitters: u32) -> Npn13G2 {
    Npn13G2::new(emitters).unwrap()
}

#[test]
fn device_count_just_past_the_cell_range_is_refused() {
    assert!(GilbertCell::with_devices(1e-3, (nx(10), 1), (nx(10), 1)).is_ok());
    assert!(GilbertCell::with_devices(15e-3, (nx(10), 8), (nx(10), 8)).is_ok());
    for (quad, data) in [(0, 3), (4, 0), (9, 3), (4, 9)] {
        let error = GilbertCell::with_devices(15e-3, (nx(10), quad), (nx(10), data))
            .unwrap_err()
            .to_string();
        assert!(error.contains("the cell takes 1 to 8"), "{error}");
    }
    for emitters in [0, 11] {
        let error = Npn13G2::new(emitters).unwrap_err().to_string();
        assert!(error.contains("1 to 10 emitters"), "{error}");
    }
}

#[test]
fn current_just_past_the_model_range_is_refused() {
    // 3 mA per emitter of the model card, per device; a quad transistor carries half the tail
    assert!(GilbertCell::with_devices(60e-3, (nx(10), 1), (nx(10), 2)).is_ok());
    let error = GilbertCell::with_devices(60.01e-3, (nx(10), 1), (nx(10), 3))
        .unwrap_err()
        .to_string();
    assert!(
        error.contains("3.0 mA per emitter") && error.contains("quad device"),
        "{error}"
    );
    assert!(GilbertCell::with_devices(60e-3, (nx(10), 2), (nx(10), 2)).is_ok());
    let error = GilbertCell::with_devices(60.01e-3, (nx(10), 3), (nx(10), 2))
        .unwrap_err()
        .to_string();
    assert!(error.contains("data device"), "{error}");

    for bad in [0.0, -15e-3, f64::NAN, f64::INFINITY] {
        assert!(
            matches!(GilbertCell::new(bad), Err(GenError::Param(_))),
            "{bad}"
        );
    }
}

#[test]
fn every_port_is_labelled_on_its_pin() {
    let dir = device_dir("labels", &["C", "B", "E"]);
    let library = GilbertCell::default()
        .layout(&dir, &limits(), &loads())
        .expect("layout");
    let top = library
        .structs
        .iter()
        .find(|s| s.name == "kemiq_gilbert")
        .expect("top cell");

    let metals = [METAL1, METAL2, METAL3, METAL4, TOPMETAL1, TOPMETAL2];
    let mut pins = Vec::new();
    let mut labels = Vec::new();
    for element in &top.elems {
        match element {
            GdsElement::GdsBoundary(b) => {
                if let Some(m) = metals
                    .iter()
                    .find(|m| m.pin.number == b.layer && m.pin.datatype == b.datatype)
                {
                    let r = Rect::bounding(b.xy.iter().map(|p| (p.x, p.y))).unwrap();
                    pins.push((m.name, r));
                }
            }
            GdsElement::GdsTextElem(t) => {
                let m = metals
                    .iter()
                    .find(|m| m.label.number == t.layer && m.label.datatype == t.texttype)
                    .unwrap_or_else(|| panic!("label {} on a layer that is no metal", t.string));
                labels.push((t.string.clone(), m.name, t.xy.x, t.xy.y));
            }
            _ => {}
        }
    }
    let mut names: Vec<&str> = labels.iter().map(|(n, ..)| n.as_str()).collect();
    names.sort();
    let mut expected = PORTS.to_vec();
    expected.sort();
    assert_eq!(names, expected, "each port labelled exactly once");
    for (name, metal, x, y) in &labels {
        assert!(
            pins.iter().any(|(m, r)| m == metal && r.contains(*x, *y)),
            "label {name} lies on no {metal} pin shape"
        );
    }
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn missing_device_view_is_refused() {
    let dir = run_dir("missing");
    let error = layout_error(&dir);
    assert!(
        error.contains("npn13G2_nx10.gds") && error.contains("missing"),
        "{error}"
    );
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn garbled_device_view_is_refused() {
    let dir = run_dir("garbled");
    fs::write(
        dir.join("npn13G2_nx10.gds"),
        b"\x00\x06\x00\x02\x02\x58 this is no GDS",
    )
    .unwrap();
    let error = layout_error(&dir);
    assert!(error.contains("not readable GDS"), "{error}");

    let mut truncated = Vec::new();
    stand_in_npn(&["C", "B", "E"])
        .write(&mut truncated)
        .unwrap();
    truncated.truncate(truncated.len() / 2);
    fs::write(dir.join("npn13G2_nx10.gds"), truncated).unwrap();
    let error = layout_error(&dir);
    assert!(error.contains("not readable GDS"), "{error}");
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn device_view_without_its_cell_or_pin_is_refused() {
    let dir = device_dir("nopin", &["C", "E"]);
    let error = layout_error(&dir);
    assert!(error.contains("no label B"), "{error}");

    let mut library = stand_in_npn(&["C", "B", "E"]);
    library.structs[0].name = "npn13G2".into();
    library.save(dir.join("npn13G2_nx10.gds")).unwrap();
    let error = layout_error(&dir);
    assert!(error.contains("no cell named npn13G2_nx10"), "{error}");
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn device_requests_name_one_cell_per_size() {
    let lines: Vec<String> = GilbertCell::default()
        .devices()
        .iter()
        .map(|d| d.line())
        .collect();
    assert_eq!(lines, ["npn13G2_nx10 npn13G2 Nx=10"]);
    let lines: Vec<String> = GilbertCell::with_devices(15e-3, (nx(10), 4), (nx(6), 3))
        .unwrap()
        .devices()
        .iter()
        .map(|d| d.line())
        .collect();
    assert_eq!(
        lines,
        ["npn13G2_nx10 npn13G2 Nx=10", "npn13G2_nx6 npn13G2 Nx=6"]
    );
}

#[test]
fn two_builds_write_the_same_bytes() {
    // device views written a second apart carry different dates, which must not reach the cell
    let mut written = Vec::new();
    for build in ["first", "second"] {
        let dir = device_dir(&format!("reproducible-{build}"), &["C", "B", "E"]);
        let gds = dir.join("kemiq_gilbert.gds");
        GilbertCell::default()
            .layout(&dir, &limits(), &loads())
            .unwrap()
            .save(&gds)
            .unwrap();
        written.push(std::fs::read(&gds).unwrap());
        std::thread::sleep(std::time::Duration::from_millis(1100));
    }
    assert!(!written[0].is_empty());
    assert!(
        written[0] == written[1],
        "two builds of kemiq_gilbert differ"
    );
}

/// Rectangles of `layer` in the top cell, less those that lie inside another.
fn rects_on(library: &gds21::GdsLibrary, layer: Layer) -> Vec<Rect> {
    let top = library
        .structs
        .iter()
        .find(|s| s.name == "kemiq_gilbert")
        .expect("top cell");
    let rects: Vec<Rect> = top
        .elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsBoundary(b)
                if b.layer == layer.number && b.datatype == layer.datatype =>
            {
                Rect::bounding(b.xy.iter().map(|p| (p.x, p.y)))
            }
            _ => None,
        })
        .collect();
    let inside =
        |r: &Rect, o: &Rect| r != o && o.x0 <= r.x0 && o.y0 <= r.y0 && r.x1 <= o.x1 && r.y1 <= o.y1;
    let mut kept: Vec<Rect> = rects
        .iter()
        .filter(|r| !rects.iter().any(|o| inside(r, o)))
        .copied()
        .collect();
    kept.sort_by_key(|r| (r.x0, r.y0, r.x1, r.y1));
    kept.dedup();
    kept
}

#[test]
fn wiring_is_mirrored_about_the_vertical_axis() {
    let dir = device_dir("mirror", &["C", "B", "E"]);
    let library = GilbertCell::default()
        .layout(&dir, &limits(), &loads())
        .expect("layout");
    let cuts = [
        layers::VIA1,
        layers::VIA3,
        layers::VIA4,
        layers::TOPVIA1,
        layers::TOPVIA2,
    ];
    let metals = [
        METAL1.drawing,
        METAL4.drawing,
        TOPMETAL1.drawing,
        TOPMETAL2.drawing,
    ];
    for layer in cuts.iter().chain(metals.iter()) {
        let rects = rects_on(&library, *layer);
        assert!(!rects.is_empty(), "nothing on {layer:?}");
        let mut mirrored: Vec<Rect> = rects
            .iter()
            .map(|r| Rect::new(-r.x1, r.y0, -r.x0, r.y1))
            .collect();
        mirrored.sort_by_key(|r| (r.x0, r.y0, r.x1, r.y1));
        assert_eq!(rects, mirrored, "{layer:?} is not mirrored");
    }

    // lop and lon run at two heights, so the ends of the quad base tracks and the joints
    // onto the LO lines are mirrored only to within the lines' spacing
    for (layer, asymmetric) in [(METAL2.drawing, 8), (layers::VIA2, 8), (METAL3.drawing, 0)] {
        let rects = rects_on(&library, layer);
        let unmatched: Vec<&Rect> = rects
            .iter()
            .filter(|r| !rects.contains(&Rect::new(-r.x1, r.y0, -r.x0, r.y1)))
            .collect();
        assert_eq!(unmatched.len(), asymmetric, "{layer:?}: {unmatched:?}");
    }
    fs::remove_dir_all(dir).unwrap();
}
