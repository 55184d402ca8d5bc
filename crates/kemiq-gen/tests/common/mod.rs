#![allow(dead_code)]

use std::fs;
use std::path::PathBuf;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use kemiq_layout::geom::Rect;
use kemiq_layout::layers::{self, Layer, METAL1, METAL2};

/// A fresh folder for one test of one process.
pub fn run_dir(test: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("kemiq-{test}-{}", std::process::id()));
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

pub fn boundary(layer: Layer, points: &[(i32, i32)]) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.number,
        datatype: layer.datatype,
        xy: GdsPoint::vec(points),
        ..Default::default()
    })
}

pub fn rect(layer: Layer, r: Rect) -> GdsElement {
    boundary(
        layer,
        &[
            (r.x0, r.y0),
            (r.x0, r.y1),
            (r.x1, r.y1),
            (r.x1, r.y0),
            (r.x0, r.y0),
        ],
    )
}

pub fn text(string: &str, x: i32, y: i32) -> GdsElement {
    GdsElement::GdsTextElem(GdsTextElem {
        string: string.into(),
        layer: layers::TEXT.number,
        texttype: layers::TEXT.datatype,
        xy: GdsPoint::new(x, y),
        ..Default::default()
    })
}

/// Stand-in for the PCell's npn13G2 with Nx = 10: ring, pin bars, emitter bar, contact bars
/// and emitter Via1 where the kit's PCell draws them, with the pin labels asked for.
pub fn stand_in_npn(labels: &[&str]) -> GdsLibrary {
    let mut cell = GdsStruct::new("npn13G2_nx10");
    cell.elems = vec![
        rect(
            Layer {
                number: 14,
                datatype: 0,
            },
            Rect::new(-3350, -3330, 20000, 3780),
        ),
        boundary(
            layers::ACTIV,
            &[
                (-3150, -3130),
                (-3150, 3580),
                (19300, 3580),
                (19300, 3080),
                (-2650, 3080),
                (-2650, -2630),
                (19300, -2630),
                (19300, 3580),
                (19800, 3580),
                (19800, -3130),
                (-3150, -3130),
            ],
        ),
        rect(METAL1.drawing, Rect::new(-925, 1020, 17575, 1460)),
        rect(METAL1.pin, Rect::new(-925, 1020, 17575, 1460)),
        rect(METAL1.drawing, Rect::new(-975, -1260, 17625, -1020)),
        rect(METAL1.pin, Rect::new(-975, -1260, 17625, -1020)),
        rect(METAL2.drawing, Rect::new(-925, -785, 17575, 770)),
        rect(METAL2.pin, Rect::new(-745, -785, 17395, 770)),
    ];
    for finger in 0..10 {
        let x = finger * 1850;
        cell.elems
            .push(rect(layers::CONT, Rect::new(x - 825, 1050, x + 825, 1210)));
        cell.elems.push(rect(
            layers::CONT,
            Rect::new(x - 760, -1220, x + 760, -1060),
        ));
        for column in [-300, 110] {
            for row in [510, 100, -310, -720] {
                cell.elems.push(rect(
                    layers::VIA1,
                    Rect::new(x + column, row, x + column + 190, row + 190),
                ));
            }
        }
    }
    for (name, x, y) in [("C", 8325, 1240), ("B", 8325, -1140), ("E", 8325, -7)] {
        if labels.contains(&name) {
            cell.elems.push(text(name, x, y));
        }
    }
    let mut library = GdsLibrary::new("devices");
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(cell);
    library
}

/// The IND marker of the kit's default inductor2, as its PCell draws it.
pub const DEFAULT_MARKER: [(i32, i32); 8] = [
    (-16315, 0),
    (-39390, 23075),
    (-39390, 55705),
    (-16315, 78780),
    (16315, 78780),
    (39390, 55705),
    (39390, 23075),
    (16315, 0),
];

/// The IND marker of the kit's default inductor3, as its PCell draws it.
pub const CENTRE_TAP_MARKER: [(i32, i32); 8] = [
    (-20310, 0),
    (-49040, 28730),
    (-49040, 69350),
    (-20310, 98080),
    (20310, 98080),
    (49040, 69350),
    (49040, 28730),
    (20310, 0),
];

pub fn limits() -> kemiq_layout::rules::Limits {
    let path =
        std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../../data/current_limits.txt");
    kemiq_layout::rules::Limits::load(&path).expect("the committed limits table")
}

/// Branch loads with the thermal resistance that the kit's model card gives for Nx = 10.
pub fn loads() -> kemiq_gen::gilbert::BranchLoads {
    kemiq_gen::gilbert::BranchLoads::new(1429.2, 1429.2)
}

/// kemiq_gilbert laid out over stand-in devices in a fresh folder, with the folder and the
/// written GDS.
pub fn built_gilbert(test: &str) -> (PathBuf, PathBuf) {
    let dir = run_dir(test);
    stand_in_npn(&["C", "B", "E"])
        .save(dir.join("npn13G2_nx10.gds"))
        .unwrap();
    let gds = dir.join("kemiq_gilbert.gds");
    kemiq_gen::gilbert::GilbertCell::default()
        .layout(&dir, &limits(), &loads())
        .unwrap()
        .save(&gds)
        .unwrap();
    (dir, gds)
}
