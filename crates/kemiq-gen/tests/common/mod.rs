#![allow(dead_code)]

use std::fs;
use std::path::PathBuf;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use kemiq_check::current::{Report, SectionResult};
use kemiq_check::wires::Wiring;
use kemiq_gen::gilbert::{self, GilbertCell};
use kemiq_gen::mixer::{BiasDesign, Mixer, MixerCore};
use kemiq_gen::mixer_layout::{self, CoreLayout};
use kemiq_gen::mixer_sizing::{self, MixerSpec};
use kemiq_gen::mixer_tail::{TailCell, TailLayout};
use kemiq_gen::mixer_wires;
use kemiq_gen::GenError;
use kemiq_layout::channel::Routed;
use kemiq_layout::flat::FlatLayout;
use kemiq_layout::geom::Rect;
use kemiq_layout::layers::{self, Layer, METAL1, METAL2, METAL5, TOPMETAL1};
use kemiq_spiral::stack::{Conductor as Metal, Gap, Stack};

/// The one cell of a hand-drawn layout.
pub const TOP: &str = "top";

/// A fresh folder for one test of one process.
pub fn run_dir(test: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("kemiq-{test}-{}", std::process::id()));
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

/// TopMetal2 3 um, TopMetal1 2 um and Metal5 0.49 um thick, as the kit's typical stack.
pub fn stack() -> Stack {
    let metal = |name: &str, thickness_m: f64| Metal {
        name: name.into(),
        thickness_m,
        sheet_resistance: 0.01,
    };
    let gap = Gap {
        distance_m: 3e-6,
        permittivity: 4.1,
    };
    Stack {
        path: PathBuf::from("hand"),
        topmetal2: metal("TopMetal2", 3e-6),
        topmetal1: metal("TopMetal1", 2e-6),
        metal5: metal("Metal5", 0.49e-6),
        underpass: gap,
        topmetal2_over_metal1: gap,
        topmetal1_over_metal1: gap,
        topvia2_resistance: 1.1,
    }
}

/// A library of `elements` in the cell TOP, in nm.
pub fn library(elements: Vec<GdsElement>) -> GdsLibrary {
    let mut library = GdsLibrary::new("test");
    library.units = GdsUnits::new(1e-3, 1e-9);
    let mut cell = GdsStruct::new(TOP);
    cell.elems = elements;
    library.structs.push(cell);
    library
}

pub fn flat(elements: Vec<GdsElement>) -> FlatLayout {
    FlatLayout::from_library(&library(elements), TOP).unwrap()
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

/// Stand-in for the bias cell: an empty row cell with the real cell's external Metal3 pins at
/// its channel's left end, each track at a current of the real cell's order.
pub fn stand_in_bias() -> (gds21::GdsLibrary, Routed) {
    use kemiq_layout::channel::Track;
    let pins: [(&str, i32, i32, f64); 11] = [
        ("vcc", -3105, -300, 3e-3),
        ("vss", -7245, -3345, 4.2e-3),
        ("en", -7685, -7485, 1e-5),
        ("tail_base", -8095, -7895, 1e-4),
        ("quad_bias", -10295, -8335, 2e-3),
        ("t1_0", -10735, -10535, 1e-5),
        ("t2_0", -11145, -10945, 1e-5),
        ("t1_90", -11555, -11355, 1e-5),
        ("t2_90", -11965, -11765, 1e-5),
        ("tail_0", -12375, -12175, 1e-5),
        ("tail_90", -12785, -12585, 1e-5),
    ];
    let mut cell = gds21::GdsStruct::new("kemiq_mixer_bias");
    let mut routed_pins = Vec::new();
    let mut tracks = Vec::new();
    for (net, y0, y1, current) in pins {
        let pin = Rect::new(0, y0, 2000, y1);
        cell.elems
            .push(rect(kemiq_layout::layers::METAL3.drawing, pin));
        routed_pins.push((net.to_string(), pin));
        tracks.push(Track {
            net: net.to_string(),
            current,
            rect: Rect::new(0, y0, 400_000, y1),
            probe_x: 1000,
        });
    }
    let mut library = gds21::GdsLibrary::new("bias");
    library.units = gds21::GdsUnits::new(1e-3, 1e-9);
    library.structs.push(cell.clone());
    let routed = Routed {
        name: "kemiq_mixer_bias".into(),
        structs: vec![cell],
        bbox: Rect::new(0, -13_000, 400_000, 80_000),
        offsets: Vec::new(),
        stubs: Vec::new(),
        bridges: Vec::new(),
        tracks,
        pins: routed_pins,
        heating: kemiq_layout::rules::Heating::Die,
    };
    (library, routed)
}

/// The number after `prefix` in a device name, in nm.
pub fn number(name: &str, prefix: &str) -> i32 {
    name.split('_')
        .find_map(|part| part.strip_prefix(prefix))
        .and_then(|digits| digits.parse().ok())
        .unwrap_or_else(|| panic!("no {prefix} in {name}"))
}

/// Stand-in for a PCell the core draws beside its cells: a cap_cmim's MIM between its Metal5
/// and TopMetal1 plates, or an rppd's body with a Metal1 head at each end.
pub fn stand_in(name: &str) -> GdsLibrary {
    let mut cell = GdsStruct::new(name);
    if let Some(side) = name.strip_prefix("cmim_") {
        let side: i32 = side.parse().unwrap();
        cell.elems = vec![
            rect(
                Layer {
                    number: 36,
                    datatype: 0,
                },
                Rect::new(0, 0, side, side),
            ),
            rect(
                METAL5.drawing,
                Rect::new(-600, -600, side + 600, side + 600),
            ),
            rect(
                TOPMETAL1.drawing,
                Rect::new(520, 520, side - 520, side - 520),
            ),
        ];
    } else {
        let (width, length) = (number(name, "w"), number(name, "l"));
        cell.elems = vec![
            rect(
                Layer {
                    number: 5,
                    datatype: 0,
                },
                Rect::new(0, -430, width, length + 430),
            ),
            rect(METAL1.drawing, Rect::new(20, -430, width - 20, -130)),
            rect(
                METAL1.drawing,
                Rect::new(20, length + 130, width - 20, length + 430),
            ),
        ];
    }
    let mut library = GdsLibrary::new("devices");
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(cell);
    library
}

/// The mixer core laid out over stand-in devices, as `kemiq mixer` draws it, with the
/// Gilbert cell's paths to its ports and the written GDS.
pub fn built_core(test: &str) -> (PathBuf, PathBuf, CoreLayout, Wiring) {
    let (dir, gds, layout) = core_over_stand_ins(test, |_| {}, |_| {});
    let layout = layout.unwrap();
    let cell = GilbertCell::default();
    let cell_paths = cell.port_paths(&dir, &limits(), &loads()).unwrap();
    let wiring = mixer_wires::wiring(&layout.plan, &cell_paths).unwrap();
    (dir, gds, layout, wiring)
}

/// The core over stand-in devices with the tail cell and the bias cell's routing changed by
/// the two closures; the GDS is written when the layout is made.
pub fn core_over_stand_ins(
    test: &str,
    change_tail: impl FnOnce(&mut TailLayout),
    change_bias: impl FnOnce(&mut Routed),
) -> (PathBuf, PathBuf, Result<CoreLayout, GenError>) {
    let dir = run_dir(test);
    let cell = GilbertCell::default();
    let core = MixerCore::new(cell, BiasDesign::default()).unwrap();
    let tail = TailCell::new(&core.netlist().unwrap(), &cell).unwrap();
    stand_in_npn(&["C", "B", "E"])
        .save(dir.join("npn13G2_nx10.gds"))
        .unwrap();
    let requests = mixer_layout::core_devices(&core).unwrap();
    for request in requests.iter().chain(&tail.devices()) {
        if request.pcell != "npn13G2" {
            stand_in(&request.name)
                .save(dir.join(format!("{}.gds", request.name)))
                .unwrap();
        }
    }

    let block = sized_block(&dir, core);
    let gilbert_library = cell.layout(&dir, &limits(), &loads()).unwrap();
    let mut tail_layout = tail.layout(&dir, &limits(), &loads()).unwrap();
    change_tail(&mut tail_layout);
    let (bias_library, mut routed) = stand_in_bias();
    change_bias(&mut routed);
    let bias = mixer_layout::BiasCell {
        library: &bias_library,
        routed: &routed,
    };
    let layout = mixer_layout::layout(
        &block,
        &dir,
        &gilbert_library,
        &tail_layout,
        &bias,
        &limits(),
        &loads(),
    );
    let gds = dir.join("kemiq_mixer_core.gds");
    if let Ok(layout) = &layout {
        layout.library.save(&gds).unwrap();
    }
    (dir, gds, layout)
}

// the block sized on both extracted Gilbert cells at commit 0528f10, 69.10 fF each
pub fn sized_block(dir: &std::path::Path, core: MixerCore) -> Mixer {
    let cell = GilbertCell::default();
    let spec = MixerSpec {
        frequency: kemiq_eq::CARRIER_HZ,
        tail_current: cell.tail_current(),
        quad_devices: cell.quad_devices(),
        emitters: cell.quad().emitters(),
        vce: gilbert::QUAD_VCE,
        node_capacitance: 138.2e-15,
    };
    let sizing = mixer_sizing::size(&dir.join("size"), &spec).expect("sizing");
    Mixer::new(core, &sizing).unwrap()
}

// every section of the report finds drawn metal
pub fn every_section_drawn(report: &Report) {
    for r in report.sections() {
        assert!(r.drawn > 0.0, "{} {} finds nothing", r.branch, r.section);
    }
}

pub fn section<'a>(report: &'a Report, branch: &str, section: &str) -> &'a SectionResult {
    report
        .sections()
        .iter()
        .find(|r| r.branch == branch && r.section == section)
        .unwrap_or_else(|| panic!("no {branch} {section}"))
}
