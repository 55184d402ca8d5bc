use std::path::{Path, PathBuf};

use gds21::{GdsElement, GdsLibrary, GdsStruct, GdsUnits};
use kemiq_check::resistance::{estimate, Element, ResistancePath, Step};
use kemiq_check::resistivity::Resistivity;
use kemiq_check::wires::Piece;
use kemiq_gen::gilbert::GilbertCell;
use kemiq_layout::geom::Rect;
use kemiq_layout::rules::Conductor;

mod common;
use common::{built_gilbert, limits, loads, rect, run_dir};

const TOP: &str = "top";

fn resistivity() -> Resistivity {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../data/wire_resistance.txt");
    Resistivity::load(&path).expect("the committed resistance table")
}

fn write_gds(dir: &Path, elements: Vec<GdsElement>) -> PathBuf {
    let mut library = GdsLibrary::new("test");
    library.units = GdsUnits::new(1e-3, 1e-9);
    let mut cell = GdsStruct::new(TOP);
    cell.elems = elements;
    library.structs.push(cell);
    let path = dir.join("top.gds");
    library.save(&path).unwrap();
    path
}

fn path(label: &str, group: &str, steps: Vec<Step>) -> ResistancePath {
    ResistancePath {
        label: label.into(),
        group: group.into(),
        steps,
    }
}

fn layer(conductor: Conductor) -> kemiq_layout::layers::Layer {
    conductor.layer()
}

/// A TopMetal2 bar 100 um by 4 um, a TopMetal1 bar 10 um by 2 um and ten Via1 cuts.
fn fixture(name: &str) -> PathBuf {
    let dir = run_dir(name);
    let mut elements = vec![
        rect(layer(Conductor::TopMetal2), Rect::new(0, 0, 100_000, 4_000)),
        rect(
            layer(Conductor::TopMetal1),
            Rect::new(0, 10_000, 10_000, 12_000),
        ),
    ];
    for index in 0..10 {
        let x = index * 500;
        elements.push(rect(
            layer(Conductor::Via1),
            Rect::new(x, 20_000, x + 190, 20_190),
        ));
    }
    write_gds(&dir, elements)
}

fn trunk() -> Step {
    Step::new(
        "trunk",
        Element::Run(Piece::new(
            Conductor::TopMetal2,
            (0, 2_000),
            (100_000, 2_000),
        )),
    )
}

fn vias() -> Step {
    Step::new(
        "vias",
        Element::Cuts {
            layer: Conductor::Via1,
            region: Rect::new(-100, 19_900, 5_000, 20_300),
        },
    )
}

/// Fed evenly along the whole bar and drained through its first 2 um.
fn bar() -> Step {
    Step::new(
        "bar",
        Element::Collect {
            layer: Conductor::TopMetal1,
            y: 11_000,
            feed: (0, 10_000),
            drain: (0, 2_000),
        },
    )
}

#[test]
fn every_kind_of_step_against_hand_calculation() {
    let gds = fixture("resistance-hand");
    let report = estimate(
        &gds,
        TOP,
        &resistivity(),
        &[path("hand", "output", vec![trunk(), vias(), bar()])],
    )
    .unwrap();
    let steps = &report.paths()[0].steps;

    // 25 squares of TopMetal2 at 11 mohm
    assert!((steps[0].squares - 25.0).abs() < 1e-9);
    assert!((steps[0].typical - 0.275).abs() < 1e-9);
    // ten Via1 at 9 ohm in parallel
    assert_eq!(steps[1].drawn, 10.0);
    assert!((steps[1].typical - 0.9).abs() < 1e-9);
    // 8 um of a 10 um feed outside the drain: 8³/(3 × 10²) um over 2 um is 0.8533 squares
    // of TopMetal1 at 18 mohm
    assert!((steps[2].squares - 0.853_333).abs() < 1e-5);
    assert!((steps[2].typical - 0.015_36).abs() < 1e-6);
    assert!((report.paths()[0].typical() - 1.190_36).abs() < 1e-6);

    // hot: TopMetal2 at 14.5 mohm and 3800 ppm/K over 98 K, Via1 at 20 ohm
    assert!((steps[0].hot - 25.0 * 0.0145 * (1.0 + 3800e-6 * 98.0)).abs() < 1e-9);
    assert!((steps[1].hot - 2.0).abs() < 1e-9);
}

#[test]
fn a_drain_in_the_middle_halves_each_side() {
    let gds = fixture("resistance-middle");
    let middle = Step::new(
        "bar",
        Element::Collect {
            layer: Conductor::TopMetal1,
            y: 11_000,
            feed: (0, 10_000),
            drain: (4_000, 6_000),
        },
    );
    let report = estimate(
        &gds,
        TOP,
        &resistivity(),
        &[path("middle", "output", vec![middle])],
    )
    .unwrap();
    // two 4 um ends of a 10 um feed over 2 um: (4³ + 4³)/(3 × 10² × 2) squares, a quarter of
    // one 8 um end
    assert!((report.paths()[0].steps[0].squares - 0.213_333).abs() < 1e-5);
}

#[test]
fn worst_path_of_a_group_in_either_order() {
    let gds = fixture("resistance-worst");
    let long = path("long", "output", vec![trunk(), vias()]);
    let short = path("short", "output", vec![vias()]);
    let other = path("other", "tail", vec![trunk(), vias(), bar()]);
    for paths in [
        vec![long.clone(), short.clone(), other.clone()],
        vec![short.clone(), other.clone(), long.clone()],
    ] {
        let report = estimate(&gds, TOP, &resistivity(), &paths).unwrap();
        assert_eq!(report.worst("output").unwrap().label, "long");
        assert_eq!(report.worst("tail").unwrap().label, "other");
        assert!(report.worst("emitter").is_none());
        assert!(report.table().contains("largest output path: long"));
    }
}

#[test]
fn hot_is_above_typical_for_every_step() {
    let gds = fixture("resistance-hot");
    let report = estimate(
        &gds,
        TOP,
        &resistivity(),
        &[path("hand", "output", vec![trunk(), vias(), bar()])],
    )
    .unwrap();
    for step in &report.paths()[0].steps {
        assert!(step.hot > step.typical, "{}", step.label);
    }
}

#[test]
fn a_step_without_metal_or_cuts_fails() {
    let gds = fixture("resistance-missing");
    let cases = [
        Step::new(
            "off the bar",
            Element::Run(Piece::new(
                Conductor::TopMetal2,
                (0, 50_000),
                (10_000, 50_000),
            )),
        ),
        Step::new(
            "past its end",
            Element::Run(Piece::new(
                Conductor::TopMetal2,
                (0, 2_000),
                (100_100, 2_000),
            )),
        ),
        Step::new(
            "no cuts",
            Element::Cuts {
                layer: Conductor::Via1,
                region: Rect::new(0, 40_000, 5_000, 41_000),
            },
        ),
        Step::new(
            "bar past its end",
            Element::Collect {
                layer: Conductor::TopMetal1,
                y: 11_000,
                feed: (0, 10_100),
                drain: (0, 2_000),
            },
        ),
        Step::new(
            "wrong layer",
            Element::Cuts {
                layer: Conductor::Via2,
                region: Rect::new(-100, 19_900, 5_000, 20_300),
            },
        ),
    ];
    for step in cases {
        let label = step.label.clone();
        let result = estimate(
            &gds,
            TOP,
            &resistivity(),
            &[path("missing", "output", vec![step])],
        );
        assert!(result.is_err(), "{label}");
    }
}

#[test]
fn malformed_paths_are_refused() {
    let gds = fixture("resistance-malformed");
    let refused = |paths: Vec<ResistancePath>| estimate(&gds, TOP, &resistivity(), &paths).is_err();
    assert!(refused(vec![]));
    assert!(refused(vec![path("empty", "output", vec![])]));
    assert!(refused(vec![path("", "output", vec![vias()])]));
    assert!(refused(vec![
        path("twice", "output", vec![vias()]),
        path("twice", "tail", vec![vias()])
    ]));
    assert!(refused(vec![path(
        "metal as cuts",
        "output",
        vec![Step::new(
            "cuts",
            Element::Cuts {
                layer: Conductor::Metal2,
                region: Rect::new(0, 0, 10, 10),
            },
        )],
    )]));
    assert!(refused(vec![path(
        "diagonal",
        "output",
        vec![Step::new(
            "run",
            Element::Run(Piece::new(Conductor::TopMetal2, (0, 0), (10, 10))),
        )],
    )]));
    assert!(refused(vec![path(
        "drain outside the feed",
        "output",
        vec![Step::new(
            "bar",
            Element::Collect {
                layer: Conductor::TopMetal1,
                y: 11_000,
                feed: (0, 4_000),
                drain: (6_000, 8_000),
            },
        )],
    )]));
}

#[test]
fn a_missing_or_garbled_gds_fails() {
    let dir = run_dir("resistance-garbled");
    let paths = [path("hand", "output", vec![vias()])];
    assert!(estimate(&dir.join("absent.gds"), TOP, &resistivity(), &paths).is_err());
    let garbled = dir.join("garbled.gds");
    std::fs::write(&garbled, b"not a gds file").unwrap();
    assert!(estimate(&garbled, TOP, &resistivity(), &paths).is_err());
    let gds = fixture("resistance-cell");
    assert!(estimate(&gds, "nocell", &resistivity(), &paths).is_err());
}

#[test]
fn gilbert_paths_find_every_step_in_the_layout() {
    let (dir, gds) = built_gilbert("resistance-gilbert");
    let cell = GilbertCell::default();
    let paths = cell.resistance_paths(&dir, &limits(), &loads()).unwrap();
    let report = estimate(&gds, "kemiq_gilbert", &resistivity(), &paths).unwrap();

    // a collector and an emitter path for each of eight quad devices, an emitter path for
    // each of six data devices
    let count = |group: &str| report.paths().iter().filter(|p| p.group == group).count();
    assert_eq!(
        (count("output"), count("emitter"), count("tail")),
        (8, 8, 6)
    );
    for p in report.paths() {
        assert!(p.typical() > 0.0 && p.hot() > p.typical(), "{}", p.label);
        let last = &p.steps.last().unwrap().label;
        let expected = match p.group.as_str() {
            "output" => "feed",
            "emitter" => "t bar",
            _ => "trunk",
        };
        assert_eq!(last, expected, "{}", p.label);
    }

    // the cell is mirrored, so each output path has its twin on the other side
    let typical = |label: &str| {
        report
            .paths()
            .iter()
            .find(|p| p.label == label)
            .unwrap_or_else(|| panic!("no path {label}"))
            .typical()
    };
    assert!((typical("xq1_1 c to outp") - typical("xq2_1 c to outn")).abs() < 1e-9);
    assert!((typical("xq3_2 e to t2") - typical("xq4_2 e to t2")).abs() < 1e-9);
}
