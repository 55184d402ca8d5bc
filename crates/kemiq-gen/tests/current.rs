use std::fs;
use std::path::{Path, PathBuf};

use gds21::{
    GdsArrayRef, GdsElement, GdsLibrary, GdsPath, GdsPoint, GdsStrans, GdsStruct, GdsStructRef,
    GdsUnits,
};
use kemiq_check::current::{check, Report};
use kemiq_eq::electromigration::derating;
use kemiq_eq::spice::Kit;
use kemiq_gen::gilbert::{BranchLoads, GilbertCell};
use kemiq_layout::branch::{Branch, Probe, Section};
use kemiq_layout::geom::Rect;
use kemiq_layout::layers::{self, METAL2};
use kemiq_layout::rules::{Conductor, Heating, Limits};

mod common;
use common::{every_section_drawn, rect, run_dir, section, stand_in_npn};

const TOP: &str = "top";

fn limits_path() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../data/current_limits.txt")
}

fn limits() -> Limits {
    Limits::load(&limits_path()).expect("the committed limits table")
}

fn library(cells: Vec<(&str, Vec<GdsElement>)>) -> GdsLibrary {
    let mut library = GdsLibrary::new("test");
    library.units = GdsUnits::new(1e-3, 1e-9);
    for (name, elements) in cells {
        let mut cell = GdsStruct::new(name);
        cell.elems = elements;
        library.structs.push(cell);
    }
    library
}

fn write_gds(dir: &Path, name: &str, elements: Vec<GdsElement>) -> PathBuf {
    let path = dir.join(format!("{name}.gds"));
    library(vec![(TOP, elements)]).save(&path).unwrap();
    path
}

/// A horizontal Metal2 strap `width` nm tall, and a vertical cut line across it.
fn strap(width: i32) -> (Vec<GdsElement>, Probe) {
    (
        vec![rect(METAL2.drawing, Rect::new(0, 0, 40_000, width))],
        Probe::Line {
            layer: Conductor::Metal2,
            from: (20_000, -1_000),
            to: (20_000, width + 1_000),
        },
    )
}

/// `count` Via1 cuts in one row at the generator's pitch from (0, `y`), and a region around
/// them.
fn via_row(count: i32, y: i32) -> (Vec<GdsElement>, Probe) {
    let cuts = (0..count)
        .map(|i| {
            let x = i * layers::VIA_PITCH;
            rect(
                layers::VIA1,
                Rect::new(x, y, x + layers::VIA_SIZE, y + layers::VIA_SIZE),
            )
        })
        .collect();
    (
        cuts,
        Probe::Cuts {
            layer: Conductor::Via1,
            region: Rect::new(-100, y - 100, count * layers::VIA_PITCH, y + 300),
        },
    )
}

fn branch(name: &str, current: f64, probe: Probe) -> Branch {
    Branch {
        name: name.to_string(),
        net: "n1".to_string(),
        current,
        sections: vec![Section {
            label: "strap".to_string(),
            probe,
            heating: Heating::Die,
        }],
    }
}

fn run(gds: &Path, branches: &[Branch]) -> Report {
    check(gds, TOP, &limits(), branches).expect("the check runs")
}

#[test]
fn hand_calculation_of_one_branch() {
    // 18.75 mA at 125 °C: derating exp(0.8 eV / 2k (1/398.15 K - 1/378.15 K)) = 0.5398
    // Metal2: 18.75 mA / (2 mA/um x 0.5398) = 17.37 um
    // Via1: 18.75 mA / (0.4 mA x 0.5398) = 86.84, so 87 cuts
    let dir = run_dir("hand");
    let (mut elements, line) = strap(17_400);
    let (cuts, region) = via_row(87, 50_000);
    elements.extend(cuts);
    let gds = write_gds(&dir, "hand", elements);
    let mut strap_branch = branch("b1", 18.75e-3, line);
    strap_branch.sections.push(Section {
        label: "Via1".into(),
        probe: region,
        heating: Heating::Die,
    });
    let report = run(&gds, &[strap_branch]);
    let metal = &report.sections()[0];
    assert!((metal.derating - 0.5398).abs() < 1e-4, "{}", metal.derating);
    assert!((metal.needed - 17.37).abs() < 0.005, "{}", metal.needed);
    assert!((metal.drawn - 17.4).abs() < 1e-9);
    let via = &report.sections()[1];
    assert_eq!(via.needed, 87.0);
    assert_eq!(via.drawn, 87.0);
    assert!(report.verdict().is_ok());

    // over a quad device: 125 °C + 1429.2 K/W x 18.75 mA x 1.2 V = 157.16 °C,
    // derating exp(4641.8 K (1/430.31 K - 1/378.15 K)) = 0.2258, Via1 207.5 so 208 cuts
    let heated = Heating::Device {
        name: "xq1".into(),
        current: 18.75e-3,
        vce: 1.2,
        thermal_resistance: 1429.2,
    };
    assert!((heated.temperature().unwrap() - 157.16).abs() < 0.01);
    let factor = derating(heated.temperature().unwrap()).unwrap();
    assert!((factor - 0.2258).abs() < 2e-4, "{factor}");
    assert_eq!(limits().cuts_needed(Conductor::Via1, 18.75e-3, factor), 208);
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn strap_five_nm_narrower_than_needed_fails() {
    let dir = run_dir("strap");
    // a current that needs exactly 17.370 um of Metal2 at 125 °C
    let current = 2e-3 * derating(125.0).unwrap() * 17.370;
    let (elements, line) = strap(17_370);
    let exact = write_gds(&dir, "exact", elements);
    let report = run(&exact, &[branch("b1", current, line.clone())]);
    assert!(report.verdict().is_ok(), "{}", report.table());
    assert!(report.worst().margin().abs() < 1e-6);

    let (elements, _) = strap(17_365);
    let narrow = write_gds(&dir, "narrow", elements);
    let report = run(&narrow, &[branch("b1", current, line)]);
    let error = report.verdict().unwrap_err().to_string();
    for part in ["b1", "Metal2", "drawn 17.365 um", "needed 17.370 um"] {
        assert!(error.contains(part), "{part}: {error}");
    }
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn via_array_one_cut_short_fails() {
    let dir = run_dir("vias");
    let (elements, region) = via_row(87, 0);
    let exact = write_gds(&dir, "exact", elements);
    let report = run(&exact, &[branch("b1", 18.75e-3, region)]);
    assert!(report.verdict().is_ok(), "{}", report.table());

    let (elements, region) = via_row(86, 0);
    let short = write_gds(&dir, "short", elements);
    let report = run(&short, &[branch("b1", 18.75e-3, region)]);
    let error = report.verdict().unwrap_err().to_string();
    for part in ["b1", "Via1", "drawn 86 cuts", "needed 87 cuts"] {
        assert!(error.contains(part), "{part}: {error}");
    }
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn narrow_line_rule_holds_within_its_range_only() {
    let dir = run_dir("narrow");
    let factor = derating(125.0).unwrap();
    let rated = 0.6e-3 * factor;
    for (width, current, passes) in [
        (200, rated, true),
        (300, rated, true),
        (250, rated * (1.0 + 1e-6), false),
        (195, rated, false),
    ] {
        let (elements, line) = strap(width);
        let gds = write_gds(&dir, &format!("w{width}"), elements);
        let report = run(&gds, &[branch("b1", current, line)]);
        assert_eq!(report.verdict().is_ok(), passes, "{}", report.table());
    }
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn contact_bar_counts_as_squares_at_array_pitch() {
    let dir = run_dir("bars");
    let bars: Vec<GdsElement> = (0..10)
        .map(|i| rect(layers::CONT, Rect::new(i * 1850, 0, i * 1850 + 1650, 160)))
        .chain([rect(layers::CONT, Rect::new(0, 1000, 160, 1160))])
        .collect();
    let gds = write_gds(&dir, "bars", bars);
    let probe = |y1| Probe::Cuts {
        layer: Conductor::Cont,
        region: Rect::new(-100, -100, 20_000, y1),
    };
    // (1.65 um - 0.16 um) / 0.36 um = 4.1, so five squares in each bar
    let report = run(&gds, &[branch("bars", 1e-3, probe(300))]);
    assert_eq!(report.sections()[0].drawn, 50.0);
    let report = run(&gds, &[branch("bars", 1e-3, probe(1200))]);
    assert_eq!(report.sections()[0].drawn, 51.0);
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn worst_branch_is_the_same_in_either_order() {
    let dir = run_dir("worst");
    let factor = derating(125.0).unwrap();
    let (mut elements, wide) = strap(12_000);
    elements.push(rect(METAL2.drawing, Rect::new(0, 20_000, 40_000, 30_000)));
    let gds = write_gds(&dir, "two", elements);
    let narrow = Probe::Line {
        layer: Conductor::Metal2,
        from: (20_000, 19_000),
        to: (20_000, 31_000),
    };
    // margins of +20 % on the 12 um strap and +5 % on the 10 um strap
    let first = branch("wide", 2e-3 * factor * 10.0, wide);
    let second = branch("narrow", 2e-3 * factor * 10.0 / 1.05, narrow);
    for branches in [
        [first.clone(), second.clone()],
        [second.clone(), first.clone()],
    ] {
        let report = run(&gds, &branches);
        assert_eq!(report.worst().branch, "narrow");
        assert!((report.worst().margin() - 0.05).abs() < 1e-9);
        assert!(report.table().contains("worst: narrow"));
        let per_branch: Vec<&str> = report
            .worst_per_branch()
            .iter()
            .map(|r| r.branch.as_str())
            .collect();
        assert_eq!(per_branch.len(), 2);
    }

    // and the same with both short
    let first = branch(
        "wide",
        2e-3 * factor * 20.0,
        first.sections[0].probe.clone(),
    );
    let second = branch(
        "narrow",
        2e-3 * factor * 40.0,
        second.sections[0].probe.clone(),
    );
    for branches in [
        [first.clone(), second.clone()],
        [second.clone(), first.clone()],
    ] {
        let report = run(&gds, &branches);
        assert_eq!(report.worst().branch, "narrow");
        assert_eq!(report.shortfalls().len(), 2);
    }
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn section_that_finds_nothing_fails() {
    let dir = run_dir("nothing");
    let (elements, _) = strap(20_000);
    let gds = write_gds(&dir, "strap", elements);
    let missed = Probe::Line {
        layer: Conductor::Metal2,
        from: (50_000, -1_000),
        to: (50_000, 21_000),
    };
    let report = run(&gds, &[branch("b1", 1e-6, missed)]);
    let error = report.verdict().unwrap_err().to_string();
    assert!(error.contains("no metal on its cut line"), "{error}");

    let wrong_layer = Probe::Line {
        layer: Conductor::Metal3,
        from: (20_000, -1_000),
        to: (20_000, 21_000),
    };
    let report = run(&gds, &[branch("b1", 1e-6, wrong_layer)]);
    assert!(report.verdict().is_err());

    let no_cuts = Probe::Cuts {
        layer: Conductor::Via1,
        region: Rect::new(0, 0, 40_000, 20_000),
    };
    let report = run(&gds, &[branch("b1", 1e-6, no_cuts)]);
    let error = report.verdict().unwrap_err().to_string();
    assert!(error.contains("no cut in its region"), "{error}");
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn empty_branch_list_is_refused() {
    let dir = run_dir("empty");
    let (elements, line) = strap(20_000);
    let gds = write_gds(&dir, "strap", elements);
    assert!(matches!(
        check(&gds, TOP, &limits(), &[]),
        Err(kemiq_check::CheckError::Param(_))
    ));
    let mut hollow = branch("b1", 1e-3, line.clone());
    hollow.sections.clear();
    assert!(check(&gds, TOP, &limits(), &[hollow]).is_err());
    for current in [0.0, -1e-3, f64::NAN] {
        assert!(check(&gds, TOP, &limits(), &[branch("b1", current, line.clone())]).is_err());
    }
    let slanted = Probe::Line {
        layer: Conductor::Metal2,
        from: (0, 0),
        to: (100, 100),
    };
    assert!(check(&gds, TOP, &limits(), &[branch("b1", 1e-3, slanted)]).is_err());
    let cut_as_metal = Probe::Line {
        layer: Conductor::Via1,
        from: (0, 0),
        to: (0, 100),
    };
    assert!(check(&gds, TOP, &limits(), &[branch("b1", 1e-3, cut_as_metal)]).is_err());
    fs::remove_dir_all(dir).unwrap();
}

fn limits_error(text: &str) -> String {
    match Limits::parse(text) {
        Ok(_) => panic!("a bad table was accepted:\n{text}"),
        Err(reason) => reason,
    }
}

#[test]
fn missing_or_garbled_limits_table_fails() {
    let dir = run_dir("limits");
    let error = Limits::load(&dir.join("current_limits.txt")).unwrap_err();
    assert!(
        matches!(error, kemiq_layout::LayoutError::Io { .. }),
        "{error}"
    );

    let table = fs::read_to_string(limits_path()).unwrap();
    assert!(table.starts_with("# generated by data/current_limits.sh"));
    assert!(Limits::parse(&table).is_ok());

    let garbled = table.replace("JMAXM2 2 mA/um", "JMAXM2 2x mA/um");
    assert!(limits_error(&garbled).contains("JMAXM2 2x"));
    let garbled = table.replace("JMAXVIA1 0.4 mA/Via", "JMAXVIA1 0.4 mA/um");
    assert!(limits_error(&garbled).contains("unit"));
    let garbled = table.replace("IMAXM2 0.6 mA 0.2-0.3", "IMAXM2 0.6 mA 0.3-0.2");
    assert!(limits_error(&garbled).contains("width range"));
    let garbled = table.replace("JMAXCNT 0.3 mA/Cnt", "JMAXCNT 0 mA/Cnt");
    assert!(limits_error(&garbled).contains("JMAXCNT"));

    let without: String = table
        .lines()
        .filter(|l| !l.starts_with("JMAXVIA1 "))
        .map(|l| format!("{l}\n"))
        .collect();
    assert!(limits_error(&without).contains("no row JMAXVIA1"));
    let repeated = format!("{table}JMAXVIA1 0.4 mA/Via\n");
    assert!(limits_error(&repeated).contains("repeated"));

    let unrated: String = table
        .lines()
        .filter(|l| !l.starts_with("# rating"))
        .map(|l| format!("{l}\n"))
        .collect();
    assert!(limits_error(&unrated).contains("rating"));
    let hotter = table.replace("@105°C", "@125°C");
    assert!(limits_error(&hotter).contains("125"));

    fs::write(dir.join("garbled.txt"), garbled).unwrap();
    let error = Limits::load(&dir.join("garbled.txt"))
        .unwrap_err()
        .to_string();
    assert!(error.contains("garbled.txt"), "{error}");
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn missing_or_garbled_gds_fails() {
    let dir = run_dir("gds");
    let (elements, line) = strap(20_000);
    let branches = [branch("b1", 1e-3, line)];
    let error = check(&dir.join("none.gds"), TOP, &limits(), &branches).unwrap_err();
    assert!(
        matches!(error, kemiq_check::CheckError::Io { .. }),
        "{error}"
    );

    let gds = write_gds(&dir, "strap", elements);
    let mut bytes = fs::read(&gds).unwrap();
    bytes.truncate(bytes.len() / 2);
    fs::write(dir.join("truncated.gds"), &bytes).unwrap();
    let error = check(&dir.join("truncated.gds"), TOP, &limits(), &branches)
        .unwrap_err()
        .to_string();
    assert!(error.contains("not readable GDS"), "{error}");

    fs::write(
        dir.join("text.gds"),
        b"\x00\x06\x00\x02\x02\x58 this is no GDS",
    )
    .unwrap();
    let error = check(&dir.join("text.gds"), TOP, &limits(), &branches)
        .unwrap_err()
        .to_string();
    assert!(error.contains("not readable GDS"), "{error}");

    let error = check(&gds, "kemiq_gilbert", &limits(), &branches)
        .unwrap_err()
        .to_string();
    assert!(error.contains("no cell named kemiq_gilbert"), "{error}");
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn references_are_flattened() {
    let dir = run_dir("flatten");
    let cut = rect(layers::VIA1, Rect::new(0, 0, 190, 190));
    let bar = rect(METAL2.drawing, Rect::new(0, 0, 10_000, 1_000));
    let array = GdsElement::GdsArrayRef(GdsArrayRef {
        name: "cut".into(),
        xy: [
            GdsPoint::new(0, 0),
            GdsPoint::new(10 * 480, 0),
            GdsPoint::new(0, 9 * 480),
        ],
        cols: 10,
        rows: 9,
        ..Default::default()
    });
    // a quarter turn stands the bar upright between x = -1000 and 0 at y = 100_000
    let turned = GdsElement::GdsStructRef(GdsStructRef {
        name: "bar".into(),
        xy: GdsPoint::new(0, 100_000),
        strans: Some(GdsStrans {
            reflected: false,
            abs_mag: false,
            abs_angle: false,
            mag: None,
            angle: Some(90.0),
        }),
        ..Default::default()
    });
    let overlapping = [
        rect(METAL2.drawing, Rect::new(20_000, 0, 30_000, 1_500)),
        rect(METAL2.drawing, Rect::new(20_000, 1_000, 30_000, 2_000)),
    ];
    let mut top = vec![array, turned];
    top.extend(overlapping);
    let path = dir.join("flatten.gds");
    library(vec![("cut", vec![cut]), ("bar", vec![bar]), (TOP, top)])
        .save(&path)
        .unwrap();

    let sections = [
        Probe::Cuts {
            layer: Conductor::Via1,
            region: Rect::new(-100, -100, 10_000, 10_000),
        },
        Probe::Line {
            layer: Conductor::Metal2,
            from: (-2_000, 105_000),
            to: (1_000, 105_000),
        },
        Probe::Line {
            layer: Conductor::Metal2,
            from: (25_000, -500),
            to: (25_000, 2_500),
        },
    ];
    let branches: Vec<Branch> = sections
        .into_iter()
        .enumerate()
        .map(|(i, probe)| branch(&format!("b{i}"), 1e-6, probe))
        .collect();
    let report = run(&path, &branches);
    let drawn: Vec<f64> = report.sections().iter().map(|r| r.drawn).collect();
    assert_eq!(drawn, [90.0, 1.0, 2.0]);

    let missing = library(vec![(TOP, vec![reference("nocell")])]);
    missing.save(&path).unwrap();
    let error = check(&path, TOP, &limits(), &branches)
        .unwrap_err()
        .to_string();
    assert!(error.contains("missing cell nocell"), "{error}");
    fs::remove_dir_all(dir).unwrap();
}

fn reference(name: &str) -> GdsElement {
    GdsElement::GdsStructRef(GdsStructRef {
        name: name.into(),
        xy: GdsPoint::new(0, 0),
        ..Default::default()
    })
}

#[test]
fn path_on_a_metal_is_refused() {
    let dir = run_dir("path");
    let (mut elements, line) = strap(20_000);
    elements.push(GdsElement::GdsPath(GdsPath {
        layer: METAL2.drawing.number,
        datatype: METAL2.drawing.datatype,
        xy: GdsPoint::vec(&[(0, 30_000), (10_000, 30_000)]),
        width: Some(1_000),
        ..Default::default()
    }));
    let gds = write_gds(&dir, "path", elements);
    let error = check(&gds, TOP, &limits(), &[branch("b1", 1e-3, line)])
        .unwrap_err()
        .to_string();
    assert!(error.contains("path on Metal2"), "{error}");
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn thermal_resistance_from_the_kit_model_card() {
    let kit = Kit::from_env().expect("PDK_ROOT names the folder that holds ihp-sg13g2");
    let models = kit.models().join("sg13g2_hbt_mod.lib");
    // rth = selft x 3.26e3 K/W x (4/Nx)^0.9 with selft = 1: 3260 x 0.4^0.9 = 1429.2 K/W
    let ten = kemiq_layout::thermal::npn13g2_thermal_resistance(&models, 10).unwrap();
    assert!((ten - 1429.2).abs() < 0.1, "{ten}");
    let four = kemiq_layout::thermal::npn13g2_thermal_resistance(&models, 4).unwrap();
    assert!((four - 3260.0).abs() < 1e-6, "{four}");

    let dir = run_dir("rth");
    let error =
        kemiq_layout::thermal::npn13g2_thermal_resistance(&dir.join("none.lib"), 10).unwrap_err();
    assert!(
        matches!(error, kemiq_layout::LayoutError::Io { .. }),
        "{error}"
    );
    let card = ".subckt npn13G2 c b e bn\n.param Nx=1\n+selft=1\nQ1 c b e npn13G2_NX_vbic\n\
                .model npn13G2_NX_vbic npn\n+ level = 9\n+ rth = 'RTH'\n.ends npn13G2\n";
    for (rth, reason) in [
        ("1*selft*3.26E+03*(4/Nx", "missing )"),
        ("3.26E+03*(4/Ny)**0.9", "unknown parameter ny"),
        ("-3.26E+03", "K/W"),
    ] {
        let path = dir.join("card.lib");
        fs::write(&path, card.replace("RTH", rth)).unwrap();
        let error = kemiq_layout::thermal::npn13g2_thermal_resistance(&path, 10)
            .unwrap_err()
            .to_string();
        assert!(error.contains(reason), "{reason}: {error}");
    }
    let path = dir.join("card.lib");
    fs::write(&path, card.replace("+ rth = 'RTH'\n", "")).unwrap();
    let error = kemiq_layout::thermal::npn13g2_thermal_resistance(&path, 10)
        .unwrap_err()
        .to_string();
    assert!(error.contains("no rth"), "{error}");
    fs::remove_dir_all(dir).unwrap();
}

fn gilbert_check(name: &str, cell: GilbertCell) -> (Report, Vec<Branch>, PathBuf) {
    let dir = run_dir(name);
    stand_in_npn(&["C", "B", "E"])
        .save(dir.join("npn13G2_nx10.gds"))
        .unwrap();
    let gds = dir.join("kemiq_gilbert.gds");
    let loads = BranchLoads::new(1429.2, 1429.2);
    cell.layout(&dir, &limits(), &loads)
        .unwrap()
        .save(&gds)
        .unwrap();
    let branches = cell.branches(&dir, &limits(), &loads).unwrap();
    let report = check(&gds, "kemiq_gilbert", &limits(), &branches).unwrap();
    (report, branches, dir)
}

#[test]
fn gilbert_branches_find_every_section_in_the_layout() {
    let cell = GilbertCell::default();
    let (report, branches, dir) = gilbert_check("gilbert", cell);

    // three branches a device, then the trunks of outp and outn with their feeds, four t1
    // and t2 trunks and the tail trunk, the t1 and t2 bars, eight base tracks and four lines
    assert_eq!(branches.len(), 3 * 14 + 4 + 4 + 1 + 2 + 8 + 4);
    // by hand: a quad transistor carries half of 15 mA times 1.25, a data transistor all of it
    let (quad, data) = (9.375e-3, 18.75e-3);
    let data_net = |name: &str| {
        ["xq5", "xq6", "t1 ", "t2 ", "tail ", "ap ", "an "]
            .iter()
            .any(|prefix| name.starts_with(prefix))
    };
    for b in &branches {
        let transistor = if data_net(&b.name) { data } else { quad };
        let expected = if b.name.ends_with(".b") {
            if data_net(&b.name) {
                data / 3.0 / 100.0
            } else {
                quad / 2.0 / 100.0
            }
        } else if b.name.contains(" track") || b.name.contains(" line") {
            if b.name.starts_with("xq5") || b.name.starts_with("xq6") {
                data / 100.0
            } else {
                transistor / 100.0
            }
        } else if b.name.contains(" trunk") || b.name.contains(" feed") {
            transistor
        } else if b.name.ends_with(" bar") {
            // a bar between the trunks of one net, held to the quad transistor of one side
            quad
        } else if data_net(&b.name) {
            data / 3.0
        } else {
            quad / 2.0
        };
        assert!((b.current - expected).abs() < 1e-12, "{}", b.name);
    }
    every_section_drawn(&report);
    let figure = |branch: &str, name: &str| section(&report, branch, name);
    assert_eq!(figure("xq1_1.c", "contact bars").drawn, 50.0);
    assert_eq!(figure("xq1_1.e", "emitter Via1").drawn, 80.0);
    assert_eq!(figure("xq1_1.c", "TopVia2").drawn, 2.0);
    assert_eq!(figure("xq5_2.e", "TopVia2").drawn, 2.0);
    assert!((figure("xq1_1.c", "pin bar").drawn - 18.5).abs() < 1e-9);
    assert!((figure("xq4_2.e", "TopMetal1 bar").drawn - 1.9).abs() < 1e-9);
    // two TopVia2 across a bar: 2 x 0.9 um at 1.96 um pitch, 0.5 um enclosure each side
    for trunk in ["outp trunk", "outn feed", "t1 left trunk", "tail trunk"] {
        let drawn = figure(trunk, trunk.split(' ').next_back().unwrap()).drawn;
        assert!((drawn - 3.86).abs() < 1e-9, "{trunk}: {drawn}");
    }

    // a trunk over both roles is heated by the quad, whose 4.69 mA at 1.2 V heats most
    assert_eq!(figure("xq5_1.c", "contact bars").heated_by, "xq5_1");
    assert!(figure("t1 left trunk", "trunk")
        .heated_by
        .starts_with("xq1"));
    assert!(report.verdict().is_ok(), "{:?}", report.verdict());

    let mut weak = BranchLoads::new(1429.2, 1429.2);
    weak.tail_factor = 0.9;
    assert!(cell.branches(&dir, &limits(), &weak).is_err());
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn one_device_fewer_per_transistor_is_refused_at_the_contacts() {
    let nx10 = kemiq_layout::npn::Npn13G2::new(10).unwrap();
    for (quad, data, short) in [(1, 3, "xq1_1 "), (2, 2, "xq5_1 ")] {
        let dir = run_dir(&format!("fewer-{quad}-{data}"));
        stand_in_npn(&["C", "B", "E"])
            .save(dir.join("npn13G2_nx10.gds"))
            .unwrap();
        let cell = GilbertCell::with_devices(15e-3, (nx10, quad), (nx10, data)).unwrap();
        let loads = BranchLoads::new(1429.2, 1429.2);
        for error in [
            cell.layout(&dir, &limits(), &loads)
                .unwrap_err()
                .to_string(),
            cell.branches(&dir, &limits(), &loads)
                .unwrap_err()
                .to_string(),
        ] {
            assert!(
                error.contains(short) && error.contains("collector contact bars"),
                "{error}"
            );
        }
        fs::remove_dir_all(dir).unwrap();
    }
}
