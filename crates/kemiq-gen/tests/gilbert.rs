use std::fs;
use std::path::{Path, PathBuf};

use gds21::GdsElement;
use kemiq_gen::geom::Rect;
use kemiq_gen::gilbert::{GilbertCell, PORTS};
use kemiq_gen::layers::{METAL1, METAL2, METAL3};
use kemiq_gen::GenError;

mod common;
use common::{run_dir, stand_in_npn};

fn device_dir(test: &str, labels: &[&str]) -> PathBuf {
    let dir = run_dir(test);
    stand_in_npn(labels)
        .save(dir.join("npn13G2_nx10.gds"))
        .unwrap();
    dir
}

fn layout_error(dir: &Path) -> String {
    match GilbertCell::default().layout(dir) {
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
    let expected = [
        ["xq1", "outp", "lop", "t1", "vss", "npn13G2", "Nx=10"],
        ["xq2", "outn", "lon", "t1", "vss", "npn13G2", "Nx=10"],
        ["xq3", "outp", "lon", "t2", "vss", "npn13G2", "Nx=10"],
        ["xq4", "outn", "lop", "t2", "vss", "npn13G2", "Nx=10"],
        ["xq5", "t1", "ap", "tail", "vss", "npn13G2", "Nx=10"],
        ["xq6", "t2", "an", "tail", "vss", "npn13G2", "Nx=10"],
    ];
    assert_eq!(devices, expected);
    assert!(netlist.trim_end().ends_with(".ends kemiq_gilbert"));
}

#[test]
fn default_sizing_follows_the_current_table() {
    let cell = GilbertCell::default();
    assert_eq!(cell.tail_current(), 15e-3);
    assert_eq!(cell.quad().emitters(), 10);
    assert_eq!(cell.data().emitters(), 10);
    assert_eq!(GilbertCell::new(7.5e-3).unwrap().quad().emitters(), 5);
    assert_eq!(GilbertCell::new(7.6e-3).unwrap().quad().emitters(), 6);
}

#[test]
fn emitter_count_just_past_the_kit_range_is_refused() {
    assert!(GilbertCell::with_sizes(1e-3, 1, 1).is_ok());
    assert!(GilbertCell::with_sizes(15e-3, 10, 10).is_ok());
    for (quad, data) in [(0, 10), (10, 0), (11, 10), (10, 11)] {
        let error = GilbertCell::with_sizes(1e-3, quad, data)
            .unwrap_err()
            .to_string();
        assert!(error.contains("1 to 10 emitters"), "{error}");
    }
}

#[test]
fn current_just_past_the_model_range_is_refused() {
    assert!(GilbertCell::with_sizes(30e-3, 10, 10).is_ok());
    let error = GilbertCell::with_sizes(30.01e-3, 10, 10)
        .unwrap_err()
        .to_string();
    assert!(error.contains("3.0 mA per emitter"), "{error}");
    assert!(GilbertCell::with_sizes(15e-3, 10, 5).is_ok());
    let error = GilbertCell::with_sizes(15.01e-3, 10, 5)
        .unwrap_err()
        .to_string();
    assert!(error.contains("data device"), "{error}");
    let error = GilbertCell::with_sizes(15.01e-3, 5, 10)
        .unwrap_err()
        .to_string();
    assert!(error.contains("quad device"), "{error}");

    // 15 emitters would be needed at 1.5 mA each
    assert!(GilbertCell::new(15e-3).is_ok());
    assert!(matches!(
        GilbertCell::new(15.01e-3),
        Err(GenError::Param(_))
    ));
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
    let library = GilbertCell::default().layout(&dir).expect("layout");
    let top = library
        .structs
        .iter()
        .find(|s| s.name == "kemiq_gilbert")
        .expect("top cell");

    let metals = [METAL1, METAL2, METAL3];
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
    let lines: Vec<String> = GilbertCell::with_sizes(15e-3, 10, 6)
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
            .layout(&dir)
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
