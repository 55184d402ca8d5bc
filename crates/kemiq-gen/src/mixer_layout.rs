use std::collections::BTreeMap;
use std::ops::RangeInclusive;
use std::path::Path;

use gds21::{GdsElement, GdsLibrary, GdsStruct};

use crate::error::{GenError, Result};
use crate::gilbert::{self, BranchLoads};
use crate::layout_common::{square_at, via_stack, via_stack_cuts};
use crate::mixer::{Mixer, CORE};
use crate::mixer_bias;
use crate::mixer_tail::{self, TailLayout};
use kemiq_check::wires::Piece;
use kemiq_layout::branch::{Branch, Probe, Section};
use kemiq_layout::cell::CellBuilder;
use kemiq_layout::channel::Routed;
use kemiq_layout::device::{DeviceRequest, DeviceView, NO_PINS};
use kemiq_layout::geom::Rect;
use kemiq_layout::layers::{
    self, Layer, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2,
};
use kemiq_layout::primitives::{CapCmim, Rppd};
use kemiq_layout::route::{self, snap_up, Crossing, Load, Router};
use kemiq_layout::rules::{Conductor, Heating, Limits};
use kemiq_spiral::geometry::{Geometry, LEAD_NM};

/// Rows of the core, from the middle outward: the gap between the two Gilbert cells, which
/// holds the t2 and tail leads of both.
pub const GAP: i32 = 14_000;

/// Output trunks beside the cells and the leads from their middles to the tuned load.
pub const TRUNK_WIDTH: i32 = 5_000;
pub const LEAD_WIDTH: i32 = 5_000;

/// Clearance of the tuned-load runs from the cells' outer edges, for TopMetal2.
const RUN_CLEARANCE: i32 = 2_000;

/// Size of a spiral terminal pin.
const PIN: i32 = 2_000;

/// Half the width of the vcc feed's pad on the centre tap.
const FEED_HALF: i32 = 1_930;

/// Width of the leads to the even-mode spirals.
const EVEN_LEAD: i32 = 2_000;

/// Room between the outn lead and the tail cell for the bias wires that pass between them.
const CORRIDOR: i32 = 16_000;

/// Pitch of the bias wires' lanes in that room.
const LANE: i32 = 1_000;

/// Room between the left even-mode spirals and the bias cell, and the bias cell's height
/// over the middle, which puts its pins in the gap between the Gilbert cells.
const BIAS_CLEARANCE: i32 = 10_000;
const BIAS_Y: i32 = 6_000;

/// Room between the tail cell and the even-mode spirals' terminals.
const EVEN_CLEARANCE: i32 = 10_000;

/// Where the tail keepers meet the tail leads, in the gap under the outn trunk.
const TAIL_KEEPER_X: i32 = 26_000;

/// TopMetal1 of the tail leads, which carry the whole tail.
const TAIL_LEAD: i32 = 4_000;

/// Height of the t2 keepers' landings on the t2 leads.
const T2_KEEPER_Y: i32 = GAP / 2 + 2 * EVEN_LEAD;

/// Right edge of the t2 leads, which reach into the left half of each cell's t2 port.
const T2_LEAD_END: i32 = -3_800;

/// A port of a placed cell: its pin layer number and the shape.
type Ports = BTreeMap<String, (i16, Rect)>;

/// Labelled pin shapes of `cell` in `library`: a label on a pin layer's label purpose that
/// lies on a shape of that layer's pin purpose.
pub fn cell_ports(library: &GdsLibrary, cell: &str) -> Result<Ports> {
    let top = library
        .structs
        .iter()
        .find(|s| s.name == cell)
        .ok_or_else(|| GenError::Layout(format!("no cell {cell} to read ports from")))?;
    let mut shapes = Vec::new();
    let mut labels = Vec::new();
    for element in &top.elems {
        match element {
            GdsElement::GdsBoundary(b) if b.datatype == 2 => {
                if let Some(rect) = Rect::bounding(b.xy.iter().map(|p| (p.x, p.y))) {
                    shapes.push((b.layer, rect));
                }
            }
            GdsElement::GdsTextElem(t) if t.texttype == 25 => {
                labels.push((t.layer, t.string.clone(), t.xy.x, t.xy.y));
            }
            _ => {}
        }
    }
    let mut ports = Ports::new();
    for (layer, name, x, y) in labels {
        let shape = shapes
            .iter()
            .find(|(l, r)| *l == layer && r.contains(x, y))
            .ok_or_else(|| GenError::Layout(format!("{cell}: label {name} lies on no pin")))?;
        ports.entry(name).or_insert(*shape);
    }
    Ok(ports)
}

fn port(ports: &Ports, cell: &str, name: &str) -> Result<Rect> {
    ports
        .get(name)
        .map(|(_, rect)| *rect)
        .ok_or_else(|| GenError::Layout(format!("{cell} has no port {name}")))
}

/// Where a spiral will stand: the middle of its terminal edge, and the side it faces.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct SpiralSite {
    pub name: &'static str,
    /// the terminal pins in the order of the spiral's nodes
    pub pins: [Option<(i32, i32)>; 3],
    /// the octagon's box, turns only, for the spacing rule
    pub turns: Rect,
}

/// The drawn core and the rectangles of its RF nets, in the core's coordinates.
pub struct CoreLayout {
    pub library: GdsLibrary,
    pub plan: CorePlan,
}

impl CoreLayout {
    /// Refuses a GDS at `gds` other than this layout, byte for byte, since the plan's centre
    /// lines hold for this layout only.
    pub fn drawn_in(&self, gds: &Path) -> Result<()> {
        let drawn = std::fs::read(gds).map_err(|source| GenError::Io {
            path: gds.to_path_buf(),
            source,
        })?;
        let mut planned = Vec::new();
        self.library
            .write(&mut planned)
            .map_err(|e| GenError::Layout(format!("writing the planned {CORE}: {e}")))?;
        if drawn == planned {
            return Ok(());
        }
        if let Err(e) = GdsLibrary::from_bytes(drawn) {
            return Err(GenError::Layout(format!(
                "{}: not readable GDS ({e})",
                gds.display()
            )));
        }
        Err(GenError::Layout(format!(
            "{} is not the {CORE} that kemiq mixer draws from the same inputs; run make views",
            gds.display()
        )))
    }
}

/// Rectangles of the core's RF wiring, from which the layout is drawn and the wire
/// inductance is computed.
#[derive(Clone, Debug, Default)]
pub struct CorePlan {
    /// g0 sits above the gap at this offset, g90 below it, mirrored
    pub gilbert_offset: i32,
    pub trunk: Rect,
    pub tap: Rect,
    pub lead: Rect,
    pub top_run: Rect,
    pub bottom_run: Rect,
    pub vcc_feed: Rect,
    pub sites: Vec<SpiralSite>,
    pub tail_offset: (i32, i32),
    /// centre lines of the RF wiring that the core adds, each from a Gilbert cell's port (as
    /// the cell's own wire paths end there) or from a terminal to a spiral terminal or a port
    pub paths: Vec<CorePath>,
    /// every DC wire that the core draws, in the order drawn
    pub wires: Vec<CoreWire>,
    pub currents: CoreCurrents,
}

/// The centre line of one RF connection of the core.
#[derive(Clone, Debug, PartialEq)]
pub struct CorePath {
    /// the net, as the schematic names it
    pub net: String,
    /// where the path starts: the cell and its port (g0 outp), or a terminal
    pub from: String,
    /// where it ends: a spiral's terminal (lload LA) or a port
    pub to: String,
    pub pieces: Vec<Piece>,
}

/// The kinds of DC wire that the core draws, as its branch names begin.
pub const KINDS: [&str; 9] = [
    "trunk",
    "tap",
    "lead",
    "run",
    "vcc feed",
    "tail lead",
    "even lead",
    "LO branch",
    "bias route",
];

/// The kind of the core's branch `name`.
pub fn kind_of(name: &str) -> Option<&'static str> {
    KINDS.iter().copied().find(|kind| {
        name.strip_prefix(kind)
            .is_some_and(|rest| rest.starts_with(' '))
    })
}

/// The DC that a wire of the core carries.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Carries {
    Nothing,
    /// one output, the collector current of one quad transistor
    HalfTail,
    WholeTail,
    /// the whole tail and the bias cell's supply
    Supply,
    /// one quad base node
    QuadBase,
    /// a bias net as its channel track carries it
    Track(String),
    /// a bias net's track and the tail resistor's bottom row, which meet under the tail
    /// cell's vss port
    TrackAndTailRow(String),
}

/// The largest DC current of each kind of core wire over the corners and 3.0 to 3.6 V, A.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct CoreCurrents {
    pub half_tail: f64,
    pub whole_tail: f64,
    pub supply: f64,
    pub quad_base: f64,
    /// the tail resistor's bottom row, whose vss TopVia2 holds the tail cell's vss port
    pub tail_row: f64,
    pub tracks: BTreeMap<String, f64>,
}

impl CoreCurrents {
    pub fn new(
        mixer: &Mixer,
        routed: &Routed,
        loads: &BranchLoads,
        tail: &TailLayout,
    ) -> Result<CoreCurrents> {
        loads.validate()?;
        // the tail factor stands for the largest tail over the corners and the supply
        let whole_tail = mixer.core().gilbert().tail_current() * loads.tail_factor;
        // each output passes one quad transistor, half the tail, in a held state
        let half_tail = whole_tail / 2.0;
        // the quad bases of one LO phase draw the whole tail over the current gain
        let quad_base = whole_tail / loads.current_gain;
        // each bias net at its channel track, which bounds what its pin passes
        let tracks: BTreeMap<String, f64> = routed
            .tracks
            .iter()
            .map(|t| (t.net.clone(), t.current))
            .collect();
        let bias_supply = *tracks
            .get("vcc")
            .ok_or_else(|| GenError::Layout("the bias cell has no track vcc".into()))?;
        Ok(CoreCurrents {
            half_tail,
            whole_tail,
            supply: whole_tail + bias_supply,
            quad_base,
            tail_row: tail.vss_row,
            tracks,
        })
    }

    pub fn of(&self, carries: &Carries) -> Result<f64> {
        Ok(match carries {
            Carries::Nothing => 0.0,
            Carries::HalfTail => self.half_tail,
            Carries::WholeTail => self.whole_tail,
            Carries::Supply => self.supply,
            Carries::QuadBase => self.quad_base,
            Carries::Track(net) => self.track(net)?,
            Carries::TrackAndTailRow(net) => self.track(net)? + self.tail_row,
        })
    }

    fn track(&self, net: &str) -> Result<f64> {
        self.tracks
            .get(net)
            .copied()
            .ok_or_else(|| GenError::Layout(format!("the bias cell has no track {net}")))
    }

    fn load(&self, carries: &Carries) -> Result<Load> {
        Ok(Load::new(self.of(carries)?, Heating::Die))
    }
}

/// One DC wire of the core: the shapes that the layout draws for it and the sections where
/// the current-density check measures it, in the core's coordinates.
#[derive(Clone, Debug, PartialEq)]
pub struct CoreWire {
    /// one of KINDS
    pub kind: &'static str,
    pub name: String,
    pub net: String,
    pub carries: Carries,
    pub shapes: Vec<(Layer, Rect)>,
    pub sections: Vec<Section>,
}

impl CoreWire {
    fn new(kind: &'static str, name: &str, net: &str, carries: Carries) -> CoreWire {
        CoreWire {
            kind,
            name: name.to_string(),
            net: net.to_string(),
            carries,
            shapes: Vec::new(),
            sections: Vec::new(),
        }
    }

    fn shape(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push((layer, rect));
    }

    fn cuts(&mut self, layer: Layer, cuts: Vec<Rect>) {
        self.shapes.extend(cuts.into_iter().map(|cut| (layer, cut)));
    }

    fn section(&mut self, label: &str, probe: Probe) {
        self.sections
            .push(route::section(label, probe, &Heating::Die));
    }

    /// A line across the vertical `rect` at height `y`.
    fn across_vertical(&mut self, label: &str, layer: Conductor, rect: Rect, y: i32) {
        self.section(label, route::across_vertical(layer, rect, y));
    }

    /// A line across the horizontal `rect` at `x`.
    fn across_horizontal(&mut self, label: &str, layer: Conductor, rect: Rect, x: i32) {
        self.section(label, route::across_horizontal(layer, rect, x));
    }

    fn cut_section(&mut self, layer: Conductor, region: Rect) {
        self.section(layer.name(), route::cuts_probe(layer, region));
    }

    fn draw(&self, core: &mut CellBuilder) {
        for (layer, rect) in &self.shapes {
            core.rect(*layer, *rect);
        }
    }

    fn turned(&self, turn: Turn, name: &str, net: &str) -> CoreWire {
        CoreWire {
            name: name.to_string(),
            net: net.to_string(),
            shapes: self
                .shapes
                .iter()
                .map(|(l, r)| (*l, turn.rect(*r)))
                .collect(),
            sections: self.sections.iter().map(|s| turn.section(s)).collect(),
            ..self.clone()
        }
    }
}

/// A reflection of a drawing about the y axis, the x axis or both.
#[derive(Clone, Copy, Debug)]
struct Turn {
    x: bool,
    y: bool,
}

impl Turn {
    fn rect(self, rect: Rect) -> Rect {
        let rect = if self.x { mirror_x(rect) } else { rect };
        if self.y {
            mirror_y(rect)
        } else {
            rect
        }
    }

    fn point(self, (x, y): (i32, i32)) -> (i32, i32) {
        (if self.x { -x } else { x }, if self.y { -y } else { y })
    }

    fn section(self, section: &Section) -> Section {
        let probe = match &section.probe {
            Probe::Line { layer, from, to } => Probe::Line {
                layer: *layer,
                from: self.point(*from),
                to: self.point(*to),
            },
            Probe::Cuts { layer, region } => Probe::Cuts {
                layer: *layer,
                region: self.rect(*region),
            },
        };
        Section {
            probe,
            ..section.clone()
        }
    }
}

/// Every DC wire of the core's own, each at the largest DC current of its branch and
/// measured where it carries the most on its narrowest metal, with every cut array on the
/// way. A wire that carries no DC has no branch.
pub fn core_branches(plan: &CorePlan) -> Result<Vec<Branch>> {
    let mut branches = Vec::new();
    for wire in &plan.wires {
        let current = plan.currents.of(&wire.carries)?;
        if current <= 0.0 {
            continue;
        }
        branches.push(Branch {
            name: format!("{} {}", wire.kind, wire.name),
            net: wire.net.clone(),
            current,
            sections: wire.sections.clone(),
        });
    }
    Ok(branches)
}

/// A piece as drawn for the left side (sign 1) or mirrored to the right (sign -1).
fn mirror_piece(piece: &Piece, sign: i32) -> Piece {
    Piece::new(
        piece.layer,
        (sign * piece.from.0, piece.from.1),
        (sign * piece.to.0, piece.to.1),
    )
}

fn mirror_x(rect: Rect) -> Rect {
    Rect::new(-rect.x1, rect.y0, -rect.x0, rect.y1)
}

fn mirror_y(rect: Rect) -> Rect {
    Rect::new(rect.x0, -rect.y1, rect.x1, -rect.y0)
}

/// Half the distance of the PCell's terminals: w + s for an inductor2's LA and LB, twice that
/// for an inductor3's LA and LB about its LC.
fn pin_offset(geometry: &Geometry, centre_tapped: bool) -> i32 {
    let half = (geometry.width_nm + geometry.space_nm) as i32;
    if centre_tapped {
        half
    } else {
        half / 2
    }
}

fn marker_half(geometry: &Geometry) -> i32 {
    (geometry.outer_diameter_nm() / 2 + LEAD_NM) as i32
}

/// The placed Gilbert cells' port in core coordinates: g0 shifted up, g90 mirrored below.
fn placed(rect: Rect, offset: i32, upper: bool) -> Rect {
    let shifted = rect.shifted(0, offset);
    if upper {
        shifted
    } else {
        mirror_y(shifted)
    }
}

/// The drawn bias cell: its library and its routed row, whose pins and track currents the
/// core's wires take.
pub struct BiasCell<'a> {
    pub library: &'a GdsLibrary,
    pub routed: &'a Routed,
}

pub fn layout(
    mixer: &Mixer,
    device_dir: &Path,
    gilbert_library: &GdsLibrary,
    tail: &TailLayout,
    bias: &BiasCell,
    limits: &Limits,
    loads: &BranchLoads,
) -> Result<CoreLayout> {
    let router = Router::new(limits);
    let currents = CoreCurrents::new(mixer, bias.routed, loads, tail)?;
    let ports = cell_ports(gilbert_library, gilbert::CELL)?;
    let g = |name: &str| port(&ports, gilbert::CELL, name);
    let (outp, tail_pin, t1, t2) = (g("outp")?, g("tail")?, g("t1")?, g("t2")?);
    let left = outp.x0;
    let bottom = tail_pin.y0;
    let top = t1.y1;
    let offset = GAP / 2 - bottom;
    let mut core = CellBuilder::new(CORE);
    let mut plan = CorePlan {
        gilbert_offset: offset,
        currents: currents.clone(),
        ..Default::default()
    };

    // cells
    core.instance(gilbert::CELL, 0, offset);
    core.instance_reflected(gilbert::CELL, 0, -offset);

    // output trunks, taps and leads
    let outer = top + offset;
    // the vcc feed takes as many rows of TopVia2 across its pad as the supply needs, at least
    // the two that hold the vcc pin, and the runs move out where the rows would not clear the
    // t1 lead along the cell's outer edge
    let cut_span = 2 * (FEED_HALF - layers::TOPVIA2_ENCLOSURE);
    let columns = ((cut_span - layers::TOPVIA2_SIZE) / layers::TOPVIA2_PITCH + 1) as u64;
    let feed_cuts = router.cuts_needed(
        Conductor::TopVia2,
        &currents.load(&Carries::Supply)?,
        "vcc feed",
    )?;
    let feed_height = feed_cuts.div_ceil(columns).max(2) as i32 * layers::TOPVIA2_PITCH;
    let t1_lead_y = outer - (t1.y1 - t1.y0) + EVEN_LEAD / 2;
    let y_top = (outer + RUN_CLEARANCE + LEAD_WIDTH)
        .max(t1_lead_y + EVEN_LEAD / 2 + layers::TOPMETAL1_SPACE + feed_height);
    let lead_x0 = left - TRUNK_WIDTH - layers::TOPMETAL2_SPACE - LEAD_WIDTH;
    let inductors = mixer.inductors();
    let lload = inductors
        .iter()
        .find(|i| i.name == "lload")
        .ok_or_else(|| GenError::Layout("the block has no tuned load".into()))?;
    let across = inductors.iter().find(|i| i.name == "lacross");
    let even_inductor = inductors
        .iter()
        .find(|i| i.name == "leven1_0")
        .ok_or_else(|| GenError::Layout("the block has no even-mode inductor".into()))?;
    let load_pin = pin_offset(&lload.geometry, true);
    let across_pin = across.map(|a| pin_offset(&a.geometry, false));
    plan.trunk = Rect::new(
        left - TRUNK_WIDTH,
        -(outp.y1 + offset),
        left,
        outp.y1 + offset,
    );
    plan.tap = Rect::new(lead_x0, -LEAD_WIDTH / 2, left - TRUNK_WIDTH, LEAD_WIDTH / 2);
    let lead_top = if across.is_some() {
        y_top
    } else {
        LEAD_WIDTH / 2
    };
    plan.lead = Rect::new(lead_x0, -y_top, lead_x0 + LEAD_WIDTH, lead_top);
    plan.bottom_run = Rect::new(lead_x0, -y_top, -load_pin + PIN / 2, -y_top + LEAD_WIDTH);
    if let Some(pin) = across_pin {
        plan.top_run = Rect::new(lead_x0, y_top - LEAD_WIDTH, -pin + PIN / 2, y_top);
    }
    let metal = Conductor::TopMetal2;
    let mut trunk = CoreWire::new("trunk", "outp", "outp", Carries::HalfTail);
    trunk.shape(TOPMETAL2.drawing, plan.trunk);
    for (upper, cell) in [(true, "g0"), (false, "g90")] {
        let pin = placed(outp, offset, upper);
        let patch = Rect::new(left, pin.y0, left + 500, pin.y1);
        trunk.shape(TOPMETAL2.drawing, patch);
        trunk.across_horizontal(&format!("{cell} joint"), metal, patch, left + 250);
        let (near, far) = if upper {
            (LEAD_WIDTH / 2, pin.y0)
        } else {
            (pin.y1, -LEAD_WIDTH / 2)
        };
        trunk.across_vertical(
            &format!("{cell} half"),
            metal,
            plan.trunk,
            snap_up((near + far) / 2),
        );
    }
    let mut tap = CoreWire::new("tap", "outp", "outp", Carries::HalfTail);
    tap.shape(TOPMETAL2.drawing, plan.tap);
    tap.across_horizontal(
        "tap",
        metal,
        plan.tap,
        snap_up((plan.lead.x1 + plan.trunk.x0) / 2),
    );

    // the lead carries DC from the tap down to the inductor3 only
    let mut lead = CoreWire::new("lead", "outp", "outp", Carries::HalfTail);
    lead.shape(TOPMETAL2.drawing, plan.lead);
    let below_tap = snap_up((-LEAD_WIDTH / 2 + plan.bottom_run.y1) / 2);
    lead.across_vertical("below tap", metal, plan.lead, below_tap);
    let mut load_run = CoreWire::new("run", "outp lload", "outp", Carries::HalfTail);
    load_run.shape(TOPMETAL2.drawing, plan.bottom_run);
    let clear = snap_up((plan.lead.x1 + plan.bottom_run.x1 - PIN) / 2);
    load_run.across_horizontal("run", metal, plan.bottom_run, clear);
    let mut wires = vec![trunk, tap, lead, load_run];
    if across.is_some() {
        let mut across_run = CoreWire::new("run", "outp lacross", "outp", Carries::Nothing);
        across_run.shape(TOPMETAL2.drawing, plan.top_run);
        wires.push(across_run);
    }
    let right = Turn { x: true, y: false };
    for wire in wires {
        let mirrored = wire.turned(right, &wire.name.replace("outp", "outn"), "outn");
        for wire in [wire, mirrored] {
            wire.draw(&mut core);
            plan.wires.push(wire);
        }
    }

    // centre lines from each cell's output port to each tuned-load terminal
    let metal = Conductor::TopMetal2;
    let trunk_x = left - TRUNK_WIDTH / 2;
    let lead_x = lead_x0 + LEAD_WIDTH / 2;
    let run_y = y_top - LEAD_WIDTH / 2;
    let port_middle = outp.center();
    for (upper, cell) in [(true, "g0"), (false, "g90")] {
        let y = placed(Rect::new(0, port_middle.1, 0, port_middle.1), offset, upper).y0;
        let to_trunk = [
            Piece::new(metal, (port_middle.0, y), (trunk_x, y)),
            Piece::new(metal, (trunk_x, y), (trunk_x, 0)),
            Piece::new(metal, (trunk_x, 0), (lead_x, 0)),
        ];
        let mut ends = vec![("lload LA", -run_y, -load_pin)];
        if let Some(pin) = across_pin {
            ends.push(("lacross LA", run_y, -pin));
        }
        for (to, run, pin_x) in ends {
            let mut pieces = to_trunk.to_vec();
            pieces.push(Piece::new(metal, (lead_x, 0), (lead_x, run)));
            pieces.push(Piece::new(metal, (lead_x, run), (pin_x, run)));
            for (net, sign, end) in [
                ("outp", 1, to.to_string()),
                ("outn", -1, to.replace("LA", "LB")),
            ] {
                plan.paths.push(CorePath {
                    net: net.into(),
                    from: format!("{cell} {net}"),
                    to: end,
                    pieces: pieces.iter().map(|p| mirror_piece(p, sign)).collect(),
                });
            }
        }
    }

    // tuned-load terminals: the inductor3 below, its tap at vcc, the inductor2 above
    let low_y = -y_top + PIN / 2;
    core.port(TOPMETAL2, square_at(-load_pin, low_y, PIN), "outp");
    core.port(TOPMETAL2, square_at(load_pin, low_y, PIN), "outn");
    plan.sites.push(SpiralSite {
        name: "lload",
        pins: [
            Some((-load_pin, -y_top)),
            Some((0, -y_top)),
            Some((load_pin, -y_top)),
        ],
        turns: turns_box(&lload.geometry, (0, -y_top), (0, -1)),
    });
    if let (Some(a), Some(pin)) = (across, across_pin) {
        plan.sites.push(SpiralSite {
            name: "lacross",
            pins: [Some((-pin, y_top)), Some((pin, y_top)), None],
            turns: turns_box(&a.geometry, (0, y_top), (0, 1)),
        });
    }

    // vcc feed from the tap down to TopMetal1 under the runs
    plan.vcc_feed = Rect::new(-FEED_HALF, -y_top, FEED_HALF, -y_top + feed_height);
    let feed_bar = Rect::new(lead_x0 - 10_000, -y_top, FEED_HALF, -y_top + feed_height);
    let crossing = Crossing::of(feed_bar, plan.vcc_feed)
        .ok_or_else(|| GenError::Layout("the vcc feed misses its bar".into()))?;
    let mut feed = CoreWire::new("vcc feed", "centre tap", "vcc", Carries::Supply);
    feed.shape(TOPMETAL2.drawing, plan.vcc_feed);
    feed.shape(TOPMETAL1.drawing, feed_bar);
    let load = currents.load(&feed.carries)?;
    feed.cuts(
        layers::TOPVIA2,
        router.cuts(
            Conductor::TopVia2,
            crossing.cut_region(),
            &load,
            "vcc feed TopVia2",
        )?,
    );

    // the whole current passes the pad between the terminal and the lowest cuts
    let under_cuts = plan.vcc_feed.y0 + layers::TOPVIA2_ENCLOSURE / 2;
    feed.across_vertical("pad", Conductor::TopMetal2, plan.vcc_feed, under_cuts);
    feed.sections.extend(crossing.sections(&Heating::Die));
    feed.draw(&mut core);
    core.port(TOPMETAL2, square_at(0, low_y, PIN), "vcc");
    plan.wires.push(feed);
    let feed_y = (feed_bar.y0 + feed_bar.y1) / 2;
    plan.paths.push(CorePath {
        net: "vcc".into(),
        from: "lload LC".into(),
        to: "vcc port".into(),
        pieces: vec![
            Piece::new(Conductor::TopMetal2, (0, -y_top + PIN / 2), (0, feed_y)),
            Piece::new(
                Conductor::TopMetal1,
                (0, feed_y),
                (feed_bar.x0 + PIN / 2, feed_y),
            ),
        ],
    });

    // tail leads to the tail cell right of the outn lead
    let tail_cell = &tail.library;
    let extent = tail_extent(tail_cell)?;
    let tail_x = -lead_x0 + CORRIDOR - extent.x0;
    let tail_y = -(tail.tail_0.y0 + tail.tail_90.y1) / 2;
    plan.tail_offset = (tail_x, tail_y);
    core.instance(mixer_tail::CELL, tail_x, tail_y);
    for (upper, pad) in [(true, tail.tail_0), (false, tail.tail_90)] {
        let pad = pad.shifted(tail_x, tail_y);
        let pin = placed(tail_pin, offset, upper);
        let (drop, bar) = if upper {
            (
                Rect::new(pin.x0, pad.y0, pin.x1, pin.y0 + 500),
                Rect::new(pin.x0, pad.y0, pad.x0 + 500, pad.y0 + TAIL_LEAD),
            )
        } else {
            (
                Rect::new(pin.x0, pin.y1 - 500, pin.x1, pad.y1),
                Rect::new(pin.x0, pad.y1 - TAIL_LEAD, pad.x0 + 500, pad.y1),
            )
        };
        let crossing = Crossing::of(bar, drop)
            .ok_or_else(|| GenError::Layout("a tail lead misses its drop".into()))?;
        let net = if upper { "tail_0" } else { "tail_90" };
        let mut wire = CoreWire::new("tail lead", net, net, Carries::WholeTail);
        wire.shape(TOPMETAL2.drawing, drop);
        wire.shape(TOPMETAL1.drawing, bar);
        let load = currents.load(&wire.carries)?;
        wire.cuts(
            layers::TOPVIA2,
            router.cuts(
                Conductor::TopVia2,
                crossing.cut_region(),
                &load,
                "tail lead TopVia2",
            )?,
        );

        // the drop between the cell's port and the cuts
        let (near, far) = if upper {
            (crossing.region.y1, pin.y0)
        } else {
            (pin.y1, crossing.region.y0)
        };
        if near >= far {
            return Err(GenError::Layout(
                "a tail lead's cuts reach its cell's port".into(),
            ));
        }
        wire.across_vertical(
            "drop",
            Conductor::TopMetal2,
            drop,
            snap_up((near + far) / 2),
        );
        wire.sections.extend(crossing.sections(&Heating::Die));
        wire.draw(&mut core);
        plan.wires.push(wire);
    }

    // even-mode leads: t1 of each cell to a spiral on the right, t2 to one on the left
    let even = EvenSpiral::new(&even_inductor.geometry);
    let tail_box = extent.shifted(tail_x, tail_y);
    let t2_vertical = lead_x0 - layers::TOPMETAL1_SPACE - EVEN_LEAD - 10_000;
    let tail_reach = tail_box.y1.max(-tail_box.y0);
    let clear_y = snap_up(
        (tail_reach + layers::TOPMETAL1_SPACE + EVEN_LEAD / 2)
            .max(plan.vcc_feed.y1.abs() - layers::TOPMETAL1_SPACE - EVEN_LEAD / 2)
            .max(t1_lead_y),
    );
    let site_y = snap_up((clear_y + even.pin).max(even.span));
    let tail_right = tail_box.x1;
    let parts = CoreParts::load(mixer, device_dir)?;
    let site_x = even_site_x(
        &plan.sites,
        even,
        site_y,
        tail_right + CAP_GAP + parts.lo_side + 600 + EVEN_CLEARANCE,
    );
    for (upper, cell) in [(true, "0"), (false, "90")] {
        let sign = if upper { 1 } else { -1 };
        let t1_pin = placed(t1, offset, upper);
        let t2_pin = placed(t2, offset, upper);

        // t1 along the outer edge, past the vcc feed, then out beyond the tail cell
        let y = sign * t1_lead_y;
        let la_y = sign * (site_y - even.pin);
        let step = plan.vcc_feed.x1 + layers::TOPMETAL1_SPACE;
        let along = Rect::new(
            t1_pin.x0,
            y - EVEN_LEAD / 2,
            step + EVEN_LEAD,
            y + EVEN_LEAD / 2,
        );
        let down = Rect::new(
            step,
            y.min(la_y) - EVEN_LEAD / 2,
            step + EVEN_LEAD,
            y.max(la_y) + EVEN_LEAD / 2,
        );
        let out = Rect::new(step, la_y - EVEN_LEAD / 2, site_x, la_y + EVEN_LEAD / 2);

        // the t1 keeper's current, from its landing near the spiral to the cell
        let net = format!("t1_{cell}");
        let mut lead = CoreWire::new("even lead", &net, &net, Carries::Track(net.clone()));
        for rect in [along, down, out] {
            lead.shape(TOPMETAL1.drawing, rect);
        }
        lead.across_vertical("down", Conductor::TopMetal1, down, snap_up((y + la_y) / 2));
        lead.draw(&mut core);
        plan.wires.push(lead);
        let t1_y = (t1_pin.y0 + t1_pin.y1) / 2;
        let step_x = step + EVEN_LEAD / 2;
        let metal = Conductor::TopMetal1;
        plan.paths.push(CorePath {
            net: format!("t1_{cell}"),
            from: format!("g{cell} t1"),
            to: format!("leven1_{cell} LA"),
            pieces: vec![
                Piece::new(metal, (0, t1_y), (step_x, t1_y)),
                Piece::new(metal, (step_x, t1_y), (step_x, la_y)),
                Piece::new(metal, (step_x, la_y), (site_x, la_y)),
            ],
        });
        core.port(
            TOPMETAL1,
            square_at(site_x - PIN / 2, la_y, PIN),
            &format!("t1_{cell}"),
        );
        let name = if upper { "leven1_0" } else { "leven1_90" };
        plan.sites.push(even.site(name, site_x, sign * site_y, 1));

        // t2 through the gap to the left
        let (y0, y1) = if upper {
            (GAP / 2 - EVEN_LEAD, t2_pin.y0 + 500)
        } else {
            (t2_pin.y1 - 500, -GAP / 2 + EVEN_LEAD)
        };
        let left_x = -site_x;
        let vertical_x = t2_vertical;
        let t2_lead = Rect::new(vertical_x, y0, T2_LEAD_END, y1);
        let la_y = sign * (site_y - even.pin);
        let vertical = Rect::new(
            vertical_x,
            y0.min(la_y - EVEN_LEAD / 2),
            vertical_x + EVEN_LEAD,
            y1.max(la_y + EVEN_LEAD / 2),
        );
        let to_pin = Rect::new(
            left_x,
            la_y - EVEN_LEAD / 2,
            vertical_x + EVEN_LEAD,
            la_y + EVEN_LEAD / 2,
        );

        // the t2 keeper's current, from its landing on the vertical along the lead to the cell
        let net = format!("t2_{cell}");
        let mut lead = CoreWire::new("even lead", &net, &net, Carries::Track(net.clone()));
        for rect in [t2_lead, vertical, to_pin] {
            lead.shape(TOPMETAL1.drawing, rect);
        }
        lead.across_horizontal(
            "lead",
            Conductor::TopMetal1,
            t2_lead,
            vertical_x + 2 * EVEN_LEAD,
        );
        let (near, far) = if upper {
            (t2_lead.y1, T2_KEEPER_Y - EVEN_LEAD / 2)
        } else {
            (-T2_KEEPER_Y + EVEN_LEAD / 2, t2_lead.y0)
        };
        if near >= far {
            return Err(GenError::Layout(format!(
                "the {net} keeper lands on the lead"
            )));
        }
        lead.across_vertical(
            "vertical",
            Conductor::TopMetal1,
            vertical,
            snap_up((near + far) / 2),
        );
        lead.draw(&mut core);
        plan.wires.push(lead);
        core.port(
            TOPMETAL1,
            square_at(left_x + PIN / 2, la_y, PIN),
            &format!("t2_{cell}"),
        );
        let t2_y = (t2_pin.y0 + t2_pin.y1) / 2;
        let lead_y = (y0 + y1) / 2;
        let turn_x = T2_LEAD_END - EVEN_LEAD / 2;
        let vertical_cx = vertical_x + EVEN_LEAD / 2;
        let metal = Conductor::TopMetal1;
        plan.paths.push(CorePath {
            net: format!("t2_{cell}"),
            from: format!("g{cell} t2"),
            to: format!("leven2_{cell} LA"),
            pieces: vec![
                Piece::new(metal, (0, t2_y), (turn_x, t2_y)),
                Piece::new(metal, (turn_x, t2_y), (turn_x, lead_y)),
                Piece::new(metal, (turn_x, lead_y), (vertical_cx, lead_y)),
                Piece::new(metal, (vertical_cx, lead_y), (vertical_cx, la_y)),
                Piece::new(metal, (vertical_cx, la_y), (left_x, la_y)),
            ],
        });
        let name = if upper { "leven2_0" } else { "leven2_90" };
        plan.sites.push(even.site(name, left_x, sign * site_y, -1));
    }

    // LO coupling capacitors and base resistors beside the outer corners of each cell
    let lo_near = tail_right + CAP_GAP;
    let mut quad_pads = Vec::new();
    for upper in [true, false] {
        let (lo_p, lo_n) = if upper {
            ("lo0", "lo180")
        } else {
            ("lo90", "lo270")
        };
        for (side, lo) in [(-1, lo_p), (1, lo_n)] {
            let base = placed(g(if side < 0 { "lop" } else { "lon" })?, offset, upper);
            let net = format!(
                "{}_{}",
                if side < 0 { "lop" } else { "lon" },
                if upper { "0" } else { "90" }
            );
            let (pad, wire) = parts.lo_branch(
                &mut core,
                &router,
                &currents,
                LoBranch {
                    upper,
                    side,
                    lo,
                    net: &net,
                    base,
                    outer,
                    near_x: lo_near,
                    ceiling: site_y - even.pin - EVEN_LEAD / 2 - layers::TOPMETAL1_SPACE,
                },
            )?;
            quad_pads.push((pad, lo));
            plan.wires.push(wire);
        }
    }

    // even-mode capacitors at each spiral's far terminal
    for site in plan.sites.clone() {
        if !site.name.starts_with("leven") {
            continue;
        }
        let (x, y) = site.pins[1].expect("an even-mode spiral has two terminals");
        let node = site.name.replace("leven", "ev");
        let pieces = parts.even_cap(&mut core, &router, &node, (x, y), x > 0)?;
        plan.paths.push(CorePath {
            net: "vss".into(),
            from: format!("c{node} bottom plate"),
            to: format!("c{node} substrate frame"),
            pieces,
        });
    }

    // bias cell left of the left even-mode spirals, mirrored so that its pins face the core
    let bias_right = -site_x - 2 * even.half - BIAS_CLEARANCE;
    core.instance_mirrored_x(mixer_bias::CELL, bias_right, BIAS_Y);
    let bias_pin = |net: &str| -> Result<Rect> {
        let rect = bias
            .routed
            .pins
            .iter()
            .find(|(n, _)| n == net)
            .map(|(_, r)| *r)
            .ok_or_else(|| GenError::Layout(format!("the bias cell has no pin {net}")))?;
        Ok(Rect::new(
            bias_right - rect.x1,
            BIAS_Y + rect.y0,
            bias_right - rect.x0,
            BIAS_Y + rect.y1,
        ))
    };
    let tail_ports = cell_ports(tail_cell, mixer_tail::CELL)?;
    let tail_port = |name: &str| -> Result<Rect> {
        Ok(port(&tail_ports, mixer_tail::CELL, name)?.shifted(tail_x, tail_y))
    };
    // lanes in the room right of the outn lead, each as wide as its net's pin
    let lane_widths: Vec<i32> = ["quad_bias", "vss", "tail_base", "t1_0", "t1_90"]
        .iter()
        .map(|net| bias_pin(net).map(|pin| snap_up(pin.height().max(300))))
        .collect::<Result<_>>()?;
    let mut lane_x = Vec::new();
    let mut edge = -lead_x0 + layers::TOPMETAL2_SPACE;
    for width in &lane_widths {
        lane_x.push(snap_up(edge + width / 2));
        edge += width + LANE;
    }
    if edge > tail_box.x0 {
        return Err(GenError::Layout(
            "the bias lanes do not fit beside the tail cell".into(),
        ));
    }
    let lane = |k: i32| lane_x[k as usize];
    let route = |net: &str| {
        BiasRoute::new(
            &router,
            &currents,
            net,
            net,
            Carries::Track(net.to_string()),
        )
    };
    let mut routes = Vec::new();

    // en is a port on its pin
    core.port(METAL3, bias_pin("en")?, "en");

    // vcc down to the feed bar
    let pin = bias_pin("vcc")?;
    let mut vcc = route("vcc")?;
    let x = snap_up(feed_bar.x0 + pin.height() / 2 + 500);
    vcc.run_up(pin, x)?;
    vcc.leg(
        M4,
        (x, pin.center().1),
        (x, feed_bar.center().1),
        pin.height(),
    )?;
    vcc.stack(
        "landing",
        Rect::new(
            x - pin.height() / 2,
            feed_bar.y0,
            x + pin.height() / 2,
            feed_bar.y1,
        ),
        3..=5,
    )?;
    routes.push(vcc);

    // t2 keepers onto the t2 leads' verticals
    for (net, sign) in [("t2_0", 1), ("t2_90", -1)] {
        let pin = bias_pin(net)?;
        let mut keeper = route(net)?;
        let x = t2_vertical + EVEN_LEAD / 2;
        let y = sign * T2_KEEPER_Y;
        keeper.run_up(pin, x)?;
        keeper.leg(M4, (x, pin.center().1), (x, y), 300)?;
        keeper.stack("landing", square_at(x, y, EVEN_LEAD), 3..=5)?;
        routes.push(keeper);
    }

    // tail keepers onto the tail leads
    for (net, sign, x) in [
        ("tail_0", 1, TAIL_KEEPER_X),
        ("tail_90", -1, TAIL_KEEPER_X - 3_000),
    ] {
        let pin = bias_pin(net)?;
        let mut keeper = route(net)?;
        let y = sign * (tail.tail_0.height().min(TAIL_LEAD) / 2 + 1_000);
        keeper.run_up(pin, x)?;
        keeper.leg(M4, (x, pin.center().1), (x, y), 300)?;
        keeper.stack("landing", square_at(x, y, 2_000), 3..=5)?;
        routes.push(keeper);
    }

    // quad bias: the left pads from one vertical, the right pads past the tail cell
    let pin = bias_pin("quad_bias")?;
    let mut quad = route("quad_bias")?;
    let width = pin.height();
    let left_pads: Vec<(Rect, &str)> = quad_pads
        .iter()
        .copied()
        .filter(|(p, _)| p.x0 < 0)
        .collect();
    let right_pads: Vec<(Rect, &str)> = quad_pads
        .iter()
        .copied()
        .filter(|(p, _)| p.x0 > 0)
        .collect();
    let x_left = left_pads
        .first()
        .map(|(p, _)| p.center().0)
        .ok_or_else(|| GenError::Layout("no left quad bias pad".into()))?;
    let x_right = right_pads
        .first()
        .map(|(p, _)| p.center().0)
        .ok_or_else(|| GenError::Layout("no right quad bias pad".into()))?;
    // up to the pads' inner edges
    let reach = |pads: &[(Rect, &str)]| {
        pads.iter()
            .map(|(p, _)| p.y0.abs().min(p.y1.abs()))
            .min()
            .unwrap_or(0)
    };
    let x_lane = lane(0);
    quad.run_up(pin, x_lane)?;
    for pads in [&left_pads, &right_pads] {
        let x = pads[0].0.center().0;
        let y = reach(pads);
        quad.leg(M4, (x, -y), (x, y), width)?;

        // each pad feeds one quad base node only
        for (pad, lo) in pads.iter() {
            let inner = if pad.y0 > 0 { pad.y0 } else { pad.y1 };
            let region = Rect::new(
                pad.x0,
                inner.min(inner + if pad.y0 > 0 { 1_000 } else { -1_000 }),
                pad.x1,
                inner.max(inner + if pad.y0 > 0 { 1_000 } else { -1_000 }),
            );
            let name = format!("quad_bias pad {lo}");
            let mut stack =
                BiasRoute::new(&router, &currents, &name, "quad_bias", Carries::QuadBase)?;
            stack.stack("pad", region, 0..=3)?;
            routes.push(stack);
        }
    }
    quad.plate(
        "left crossing",
        square_at(x_left, snap_up(pin.center().1), width),
    )?;
    let over_tail = tail_box.y1 + LANE;
    quad.leg(M4, (x_lane, pin.center().1), (x_lane, over_tail), width)?;
    quad.leg(M5, (x_lane, over_tail), (x_right, over_tail), width)?;
    quad.stack("lane corner", square_at(x_lane, over_tail, width), 3..=4)?;
    quad.stack("right corner", square_at(x_right, over_tail, width), 3..=4)?;
    routes.push(quad);

    // vss to the tail cell's vss column
    let pin = bias_pin("vss")?;
    let mut vss = route("vss")?;
    let vss_port = tail_port("vss")?;
    let x = lane(1);
    let y = vss_port.y0 + PIN;
    vss.run_up(pin, x)?;
    vss.leg(M4, (x, pin.center().1), (x, y), pin.height())?;
    let landing = Rect::new(vss_port.x0, vss_port.y0, vss_port.x1, vss_port.y0 + 2 * PIN);
    let y = landing.center().1;
    vss.leg(M5, (x, y), (landing.center().0, y), pin.height())?;
    vss.stack("corner", square_at(x, y, pin.height()), 3..=4)?;
    vss.stack("landing", landing, 4..=5)?;
    routes.push(vss);

    // tail base under the tail cell to its port
    let pin = bias_pin("tail_base")?;
    let mut base = route("tail_base")?;
    let base_port = tail_port("tail_base")?;
    let x = lane(2);
    let y = tail_box.y0 - LANE;
    let (bx, by) = base_port.center();
    base.run_up(pin, x)?;
    base.leg(M4, (x, pin.center().1), (x, y), 300)?;
    base.leg(M5, (x, y), (bx, y), 300)?;
    base.leg(M4, (bx, y), (bx, by), 300)?;
    for (place, corner) in [("lane corner", (x, y)), ("port corner", (bx, y))] {
        base.stack(place, square_at(corner.0, corner.1, 600), 3..=4)?;
    }
    base.stack(
        "landing",
        Rect::new(base_port.x0, by - 300, base_port.x1, by + 300),
        1..=3,
    )?;
    routes.push(base);

    // t1 keepers out to the t1 leads near the spirals
    for (k, (net, sign)) in [("t1_0", 1), ("t1_90", -1)].into_iter().enumerate() {
        let pin = bias_pin(net)?;
        let mut keeper = route(net)?;
        let x = lane(3 + k as i32);
        let y = sign * (site_y - even.pin + EVEN_LEAD / 2 + LANE);
        let target_x = site_x - 2 * PIN;
        let target_y = sign * (site_y - even.pin);
        keeper.run_up(pin, x)?;
        keeper.leg(M4, (x, pin.center().1), (x, y), 300)?;
        keeper.leg(M5, (x, y), (target_x, y), 300)?;
        keeper.leg(M4, (target_x, y), (target_x, target_y), 300)?;
        for (place, corner) in [("lane corner", (x, y)), ("lead corner", (target_x, y))] {
            keeper.stack(place, square_at(corner.0, corner.1, 600), 3..=4)?;
        }
        keeper.stack("landing", square_at(target_x, target_y, EVEN_LEAD), 3..=5)?;
        routes.push(keeper);
    }
    for route in routes {
        let wire = route.finish()?;
        wire.draw(&mut core);
        plan.wires.push(wire);
    }

    // the vss landing and the bottom resistor row meet on TopMetal1 over the tail cell's port
    let crossing = tail_crossing(
        &router,
        &currents,
        tail.vss_crossing.shifted(tail_x, tail_y),
    )?;
    crossing.draw(&mut core);
    plan.wires.push(crossing);

    // select ports and vss on the tail cell's pins
    for (name, metal) in [("bp", METAL2), ("bn", METAL2), ("vss", TOPMETAL2)] {
        let rect = port(&tail_ports, mixer_tail::CELL, name)?.shifted(tail_x, tail_y);
        core.port(metal, rect, name);
    }

    // data and select ports
    for (upper, cell) in [(true, "0"), (false, "90")] {
        let ap = placed(g("ap")?, offset, upper);
        let an = placed(g("an")?, offset, upper);
        let line =
            |rect: Rect, to: i32| Rect::new(to.min(rect.x0), rect.y0, to.max(rect.x1), rect.y1);
        let reach = left - TRUNK_WIDTH - PIN;
        let ap_line = line(ap, reach);
        let an_line = line(an, -reach);
        core.rect(METAL4.drawing, ap_line);
        core.rect(METAL4.drawing, an_line);
        core.port(
            METAL4,
            Rect::new(reach, ap.y0, reach + PIN, ap.y1),
            &format!("a{cell}p"),
        );
        core.port(
            METAL4,
            Rect::new(-reach - PIN, an.y0, -reach, an.y1),
            &format!("a{cell}n"),
        );
    }

    let mut structs: Vec<GdsStruct> = parts.structs();
    for library in [gilbert_library, tail_cell, bias.library] {
        for cell in &library.structs {
            if !structs.iter().any(|held| held.name == cell.name) {
                structs.push(cell.clone());
            }
        }
    }
    structs.push(core.finish());
    Ok(CoreLayout {
        library: kemiq_layout::cell::library(structs),
        plan,
    })
}

/// Where the vss route's landing joins the bottom resistor row's vss bar over the tail cell's
/// vss column, `region` being the bar's crossing with the column. Both currents reach
/// TopMetal2 through the tail cell's TopVia2 there, so the core adds rows of its own above
/// them, at their pitch, until the array holds the sum.
fn tail_crossing(router: &Router, currents: &CoreCurrents, region: Rect) -> Result<CoreWire> {
    let name = "vss tail crossing";
    let mut wire = CoreWire::new(
        "bias route",
        name,
        "vss",
        Carries::TrackAndTailRow("vss".into()),
    );
    let load = currents.load(&wire.carries)?;
    let needed = router.cuts_needed(Conductor::TopVia2, &load, name)?;
    let (size, pitch, enclosure) = (
        layers::TOPVIA2_SIZE,
        layers::TOPVIA2_PITCH,
        layers::TOPVIA2_ENCLOSURE,
    );
    let own = region
        .shrunk(enclosure)
        .cut_array(size, pitch, layers::GRID);
    let top = own
        .iter()
        .map(|cut| cut.y1)
        .max()
        .ok_or_else(|| GenError::Layout(format!("{name}: the tail cell draws no TopVia2")))?;
    let columns = own.iter().filter(|cut| cut.y1 == top).count() as u64;
    let rows = needed.saturating_sub(own.len() as u64).div_ceil(columns) as i32;
    let mut reach = region.y1;
    if rows > 0 {
        let first = top + pitch - size;
        let added = Rect::new(
            region.x0 + enclosure,
            first,
            region.x1 - enclosure,
            first + size + (rows - 1) * pitch,
        );
        reach = added.y1 + enclosure;
        wire.shape(
            TOPMETAL1.drawing,
            Rect::new(region.x0, region.y0, region.x1, reach),
        );
        wire.cuts(layers::TOPVIA2, added.cut_array(size, pitch, layers::GRID));
    }
    wire.cut_section(
        Conductor::TopVia2,
        Rect::new(region.x0, region.y0, region.x1, reach),
    );
    Ok(wire)
}

/// The box of a spiral's turns whose terminal edge's middle is at `edge`, standing away from
/// the core in `direction`.
fn turns_box(geometry: &Geometry, edge: (i32, i32), direction: (i32, i32)) -> Rect {
    let half = marker_half(geometry);
    let span = geometry.outer_diameter_nm() as i32 / 2;
    let centre = (edge.0 + direction.0 * half, edge.1 + direction.1 * half);
    Rect::new(
        centre.0 - span,
        centre.1 - span,
        centre.0 + span,
        centre.1 + span,
    )
}

/// The box of every shape of the tail cell, its device instances included.
fn tail_extent(library: &GdsLibrary) -> Result<Rect> {
    let flat = kemiq_layout::flat::FlatLayout::from_library(library, mixer_tail::CELL)?;
    flat.bbox()
        .ok_or_else(|| GenError::Layout("the tail cell is empty".into()))
}

/// The drawn size of an even-mode spiral: half its marker, the span of its turns and the
/// offset of its terminals from the middle of its terminal edge.
#[derive(Clone, Copy)]
struct EvenSpiral {
    half: i32,
    span: i32,
    pin: i32,
}

impl EvenSpiral {
    fn new(geometry: &Geometry) -> EvenSpiral {
        EvenSpiral {
            half: marker_half(geometry),
            span: geometry.outer_diameter_nm() as i32,
            pin: pin_offset(geometry, false),
        }
    }

    /// The spiral `name` with its terminal edge at `x` about the height `y`, LA toward the
    /// core's middle, its turns right of the edge for a positive `side` and left otherwise.
    fn site(self, name: &'static str, x: i32, y: i32, side: i32) -> SpiralSite {
        let inward = -y.signum() * self.pin;
        SpiralSite {
            name,
            pins: [Some((x, y + inward)), Some((x, y - inward)), None],
            turns: square_at(x + side * self.half, y, self.span),
        }
    }
}

/// The nearest terminal edge, right of the core, for even-mode spirals at heights plus and
/// minus `y`, one outer diameter clear of the spirals in `sites`, and no nearer than `least`.
fn even_site_x(sites: &[SpiralSite], even: EvenSpiral, y: i32, least: i32) -> i32 {
    let mut x = snap_up(least);
    loop {
        let clear = sites.iter().all(|site| {
            [y, -y].iter().all(|&height| {
                let turns = even.site("", x, height, 1).turns;
                gap(&turns, &site.turns) >= even.span.max(site.turns.width())
            })
        });
        if clear {
            return x;
        }
        x += 1_000;
    }
}

/// The distance between two boxes, zero where they overlap.
fn gap(a: &Rect, b: &Rect) -> i32 {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0) as f64;
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0) as f64;
    (dx * dx + dy * dy).sqrt() as i32
}

/// Gap between a capacitor and the wires beside it.
const CAP_GAP: i32 = 2_000;

/// Side of the Metal3 to Metal5 stack onto a bottom plate.
const PLATE_STACK: i32 = 3_000;

/// The least current that the router sizes, for a wire that carries no DC.
const LEAST_CURRENT: f64 = 1e-6;

fn cap_name(cap: &CapCmim) -> String {
    format!("cmim_{}", (cap.side * 1000.0).round() as i64)
}

fn rppd_name(r: &Rppd) -> String {
    format!(
        "rppd_w{}_l{}",
        (r.width * 1000.0).round() as i64,
        (r.length * 1000.0).round() as i64
    )
}

fn microns(um: f64) -> String {
    crate::spiral::microns((um * 1000.0).round() as i64)
}

/// The device cells that the core draws beside its cells.
pub fn core_devices(mixer: &crate::mixer::MixerCore) -> Result<Vec<DeviceRequest>> {
    let b = mixer.bias();
    let mut requests = Vec::new();
    for farads in [b.lo_coupling, b.even_decoupling] {
        let cap = CapCmim::for_farads(farads)?;
        let side = microns(cap.side);
        requests.push(DeviceRequest {
            name: cap_name(&cap),
            pcell: "cmim".into(),
            params: vec![("w".into(), side.clone()), ("l".into(), side)],
        });
    }
    let r = Rppd::for_ohms(b.lo_base)?;
    requests.push(DeviceRequest {
        name: rppd_name(&r),
        pcell: "rppd".into(),
        params: vec![
            ("w".into(), microns(r.width)),
            ("l".into(), microns(r.length)),
        ],
    });
    Ok(requests)
}

/// One LO branch: the coupling capacitor, whose bottom plate is the quad base, and the base
/// resistor from that plate toward the quad bias.
struct LoBranch<'a> {
    upper: bool,
    /// -1 for the cell's left base, 1 for its right
    side: i32,
    lo: &'a str,
    /// the quad base node between the capacitor and the resistor
    net: &'a str,
    base: Rect,
    outer: i32,
    /// the capacitor's edge toward the cell, from the axis
    near_x: i32,
    /// the capacitor's top stays under this
    ceiling: i32,
}

/// The drawn device cells of the LO branches and the even-mode capacitors.
struct CoreParts {
    lo_cap: DeviceView,
    lo_side: i32,
    even_cap: DeviceView,
    even_side: i32,
    base: DeviceView,
}

impl CoreParts {
    fn load(mixer: &Mixer, device_dir: &Path) -> Result<CoreParts> {
        let b = mixer.core().bias();
        let lo = CapCmim::for_farads(b.lo_coupling)?;
        let even = CapCmim::for_farads(b.even_decoupling)?;
        let base = Rppd::for_ohms(b.lo_base)?;
        let view = |name: String| DeviceView::load_pins(device_dir, &name, &[], &NO_PINS);
        Ok(CoreParts {
            lo_cap: view(cap_name(&lo))?,
            lo_side: (lo.side * 1000.0).round() as i32,
            even_cap: view(cap_name(&even))?,
            even_side: (even.side * 1000.0).round() as i32,
            base: view(rppd_name(&base))?,
        })
    }

    fn structs(&self) -> Vec<GdsStruct> {
        let mut structs = Vec::new();
        for view in [&self.lo_cap, &self.even_cap, &self.base] {
            structs.extend(view.structs.iter().cloned());
        }
        structs
    }

    /// The capacitor below the outer edge and beside the cell, its bottom plate reached from
    /// the cell's base pin over Metal3 and a stack, the resistor under the capacitor. Gives the
    /// Metal1 pad at the resistor's far head for the quad bias, and the branch's wire.
    fn lo_branch(
        &self,
        core: &mut CellBuilder,
        router: &Router,
        currents: &CoreCurrents,
        branch: LoBranch,
    ) -> Result<(Rect, CoreWire)> {
        let LoBranch {
            upper,
            side,
            lo,
            net,
            base,
            outer,
            near_x,
            ceiling,
        } = branch;
        let s = self.lo_side;
        let turn = Turn {
            x: side > 0,
            y: !upper,
        };

        // drawn for the upper left, then turned into place
        let mim = Rect::new(-near_x - s, ceiling - s, -near_x, ceiling);
        let placed_mim = turn.rect(mim);
        place_cap(core, &self.lo_cap.name, placed_mim);

        // base pin up over the outer edge, along Metal3 to a stack on a tab of the plate
        let base = turn.rect(base);
        let base_x = (base.x0 + base.x1) / 2;
        let pad = Rect::new(base_x - 400, outer + 500, base_x + 400, outer + 1_700);
        let stub = Rect::new(base_x - 150, outer - 1_500, base_x + 150, outer + 1_700);
        let tab = Rect::new(mim.x1 - PLATE_STACK, mim.y1, mim.x1, outer + 1_700);
        let line = Rect::new(tab.x0, outer + 500, base_x + 400, outer + 1_700);
        let stack = Rect::new(tab.x0, outer + 500, tab.x1, outer + 1_700);
        let mut wire = CoreWire::new("LO branch", lo, net, Carries::QuadBase);
        let load = currents.load(&wire.carries)?;
        wire.shape(METAL2.drawing, stub);
        wire.shape(METAL2.drawing, pad);
        wire.shape(METAL3.drawing, line);
        wire.shape(METAL4.drawing, stack);
        wire.shape(METAL5.drawing, tab);
        let via = Rect::new(base_x - 95, outer + 1_005, base_x + 95, outer + 1_195);
        wire.shape(layers::VIA2, via);
        for (layer, conductor) in [
            (layers::VIA3, Conductor::Via3),
            (layers::VIA4, Conductor::Via4),
        ] {
            wire.cuts(
                layer,
                router.cuts(
                    conductor,
                    stack.shrunk(layers::VIA_ENCLOSURE),
                    &load,
                    "LO stack",
                )?,
            );
        }
        if base.y1 >= pad.y0 || tab.x1 >= via.x0 {
            return Err(GenError::Layout(format!(
                "the {lo} branch's stub or line has no length"
            )));
        }
        wire.across_vertical("stub", Conductor::Metal2, stub, (base.y1 + pad.y0) / 2);
        wire.cut_section(Conductor::Via2, via);
        wire.across_horizontal(
            "line",
            Conductor::Metal3,
            line,
            snap_up((tab.x1 + via.x0) / 2),
        );
        wire.cut_section(Conductor::Via3, stack);
        wire.cut_section(Conductor::Via4, stack);

        // base resistor under the capacitor: its upper head on a stack to the plate's tab
        let ends = self.base.rppd_ends()?;
        let bar_x = mim.x1 - PLATE_STACK;
        let bar_y = mim.y0 - CAP_GAP - 600 - (ends.1.y1 - self.base.bbox.y0);
        let high = ends.1.shifted(bar_x - self.base.bbox.x0, bar_y);
        let low = ends.0.shifted(bar_x - self.base.bbox.x0, bar_y);
        let head = Rect::new(high.x0, high.y0, high.x1, mim.y0);
        wire.shape(METAL1.drawing, head);
        let plate_tab = Rect::new(high.x0, high.y1 + 400, high.x1, mim.y0 + 600);
        wire.shapes
            .extend(via_stack(router, plate_tab, 0..=4, &load, "LO base stack")?);
        wire.across_vertical("head", Conductor::Metal1, head, high.y1 + 200);
        for (conductor, region) in via_stack_cuts(plate_tab, 0..=4) {
            wire.section(
                &format!("head {}", conductor.name()),
                route::cuts_probe(conductor, region),
            );
        }

        // quad bias at the lower head
        let bias_pad = Rect::new(low.x0, low.y0 - 1_000, low.x1, low.y1);
        wire.shape(METAL1.drawing, bias_pad);
        wire.across_vertical(
            "bias pad",
            Conductor::Metal1,
            bias_pad,
            low.y0 + layers::GRID,
        );
        let wire = wire.turned(turn, lo, net);
        wire.draw(core);
        let origin = turn.rect(Rect::new(
            bar_x - self.base.bbox.x0,
            bar_y,
            bar_x - self.base.bbox.x0,
            bar_y,
        ));
        place_bar(
            core,
            &self.base.name,
            (origin.x0, origin.y0),
            side > 0,
            upper,
        );

        // LO at the plate
        let plate = turn.rect(Rect::new(
            mim.x0 + 600,
            mim.y0 + 600,
            mim.x0 + 600 + PIN,
            mim.y0 + 600 + PIN,
        ));
        core.port(TOPMETAL1, plate, lo);
        Ok((turn.rect(bias_pad), wire))
    }

    /// The even-mode capacitor beside the spiral's far terminal, toward the core and away
    /// from the middle, its top plate on the terminal and its bottom plate on a Metal1 frame
    /// with a substrate tie.
    fn even_cap(
        &self,
        core: &mut CellBuilder,
        router: &Router,
        node: &str,
        (x, y): (i32, i32),
        right: bool,
    ) -> Result<Vec<Piece>> {
        let s = self.even_side;
        let sign = if y > 0 { 1 } else { -1 };
        let (x0, x1) = if right {
            (x - CAP_GAP - 2 * PIN - s, x - CAP_GAP - 2 * PIN)
        } else {
            (x + CAP_GAP + 2 * PIN, x + CAP_GAP + 2 * PIN + s)
        };
        let near = y + sign * (PIN / 2 + CAP_GAP);
        let far = near + sign * s;
        let mim = Rect::new(x0, near.min(far), x1, near.max(far));
        place_cap(core, &self.even_cap.name, mim);

        // top plate: along from the terminal, then up into the plate
        let riser_x = if right {
            mim.x1 - PIN - 500
        } else {
            mim.x0 + 500
        };
        let strap = Rect::new(
            x.min(riser_x),
            y - PIN / 2,
            x.max(riser_x + PIN),
            y + PIN / 2,
        );
        let into = y + sign * (PIN / 2 + CAP_GAP + PIN);
        let riser = Rect::new(riser_x, y.min(into), riser_x + PIN, y.max(into));
        core.rect(TOPMETAL1.drawing, strap);
        core.rect(TOPMETAL1.drawing, riser);
        let pin = square_at(x, y, PIN);
        core.port(TOPMETAL1, pin, node);

        // bottom plate: a tab on the far side down a stack to the frame
        let frame = mim.shrunk(-(600 + CAP_GAP + 1_000));
        let inner = mim.shrunk(-(600 + CAP_GAP));
        let sides = [
            Rect::new(frame.x0, frame.y0, frame.x1, inner.y0),
            Rect::new(frame.x0, inner.y1, frame.x1, frame.y1),
            Rect::new(frame.x0, frame.y0, inner.x0, frame.y1),
            Rect::new(inner.x1, frame.y0, frame.x1, frame.y1),
        ];
        let tap_ring = frame.shrunk(250);
        let tap_inner = inner.shrunk(-250);
        for (index, side) in sides.iter().enumerate() {
            core.rect(METAL1.drawing, *side);
            let tap = Rect::new(
                side.x0.max(tap_ring.x0),
                side.y0.max(tap_ring.y0),
                side.x1.min(tap_ring.x1),
                side.y1.min(tap_ring.y1),
            );
            let tap = match index {
                0 => Rect::new(tap.x0, tap.y0, tap.x1, tap_inner.y0),
                1 => Rect::new(tap.x0, tap_inner.y1, tap.x1, tap.y1),
                2 => Rect::new(tap.x0, tap.y0, tap_inner.x0, tap.y1),
                _ => Rect::new(tap_inner.x1, tap.y0, tap.x1, tap.y1),
            };
            core.rect(layers::ACTIV, tap);
            core.rect(layers::PSD, tap.shrunk(-100));
            let contacts = if index < 2 {
                tap.shrunk(70)
            } else {
                Rect::new(tap.x0, tap_inner.y0 + 400, tap.x1, tap_inner.y1 - 400).shrunk(70)
            };
            core.rects(layers::CONT, &kemiq_layout::route::tie_contacts(&contacts));
        }
        // the return carries no DC
        let load = Load::new(LEAST_CURRENT, Heating::Die);
        let far_side = if sign > 0 {
            Rect::new(mim.x0, mim.y1, mim.x0 + PLATE_STACK, frame.y1)
        } else {
            Rect::new(mim.x0, frame.y0, mim.x0 + PLATE_STACK, mim.y0)
        };
        core.rect(METAL5.drawing, far_side);
        let stack = if sign > 0 {
            Rect::new(far_side.x0, inner.y1, far_side.x1, frame.y1)
        } else {
            Rect::new(far_side.x0, frame.y0, far_side.x1, inner.y0)
        };
        for (layer, rect) in via_stack(router, stack, 0..=4, &load, "even-mode return")? {
            core.rect(layer, rect);
        }
        core.label(METAL1.label, stack.center().0, stack.center().1, "vss");
        let x = (far_side.x0 + far_side.x1) / 2;
        let from = if sign > 0 { mim.y1 } else { mim.y0 };
        Ok(vec![Piece::new(
            Conductor::Metal5,
            (x, from),
            (x, stack.center().1),
        )])
    }
}

/// A cap_cmim whose MIM is `mim`, the PCell's MIM being a square at its origin.
fn place_cap(core: &mut CellBuilder, name: &str, mim: Rect) {
    core.instance(name, mim.x0, mim.y0);
}

/// An rppd bar placed at `origin`, mirrored as the branch it serves.
fn place_bar(core: &mut CellBuilder, name: &str, origin: (i32, i32), right: bool, upper: bool) {
    match (right, upper) {
        (false, true) => core.instance(name, origin.0, origin.1),
        (false, false) => core.instance_reflected(name, origin.0, origin.1),
        (true, true) => core.instance_mirrored_x(name, origin.0, origin.1),
        (true, false) => core.instance_turned(name, origin.0, origin.1, 180),
    }
}

/// The rectangle of a wire leg of `width` from `from` to `to`, horizontal or vertical, its
/// ends squared off by half the width.
fn leg(from: (i32, i32), to: (i32, i32), width: i32) -> Result<Rect> {
    let half = snap_up(width / 2);
    let (x0, y0, x1, y1) = (
        snap_up(from.0),
        snap_up(from.1),
        snap_up(to.0),
        snap_up(to.1),
    );
    if x0 != x1 && y0 != y1 {
        return Err(GenError::Layout(format!(
            "a wire leg from {from:?} to {to:?} is neither horizontal nor vertical"
        )));
    }
    Ok(Rect::new(
        x0.min(x1) - half,
        y0.min(y1) - half,
        x0.max(x1) + half,
        y0.max(y1) + half,
    ))
}

/// The legs of the bias routes.
const M4: (Layer, Conductor) = (METAL4.drawing, Conductor::Metal4);
const M5: (Layer, Conductor) = (METAL5.drawing, Conductor::Metal5);

/// The wire of one bias net from its pin on the bias cell: a Metal3 run through the gap,
/// Metal4 up and down, Metal5 across, and a via stack where it meets its target.
struct BiasRoute<'a> {
    router: &'a Router<'a>,
    load: Load,
    wire: CoreWire,
    legs: Vec<(Layer, Conductor, Rect, bool)>,
}

impl<'a> BiasRoute<'a> {
    fn new(
        router: &'a Router<'a>,
        currents: &CoreCurrents,
        name: &str,
        net: &str,
        carries: Carries,
    ) -> Result<Self> {
        let load = Load::new(currents.of(&carries)?.max(LEAST_CURRENT), Heating::Die);
        Ok(BiasRoute {
            router,
            load,
            wire: CoreWire::new("bias route", name, net, carries),
            legs: Vec::new(),
        })
    }

    /// A Metal3 run from the pin's inner end to `x`, as wide as the pin, and the Via3 onto
    /// the Metal4 that leaves its end.
    fn run_up(&mut self, pin: Rect, x: i32) -> Result<()> {
        let half = snap_up(pin.height() / 2);
        if x - half < pin.x1 {
            return Err(GenError::Layout(format!(
                "a bias run ends before it leaves its pin at {pin:?}"
            )));
        }
        let run = Rect::new(pin.x0, pin.y0, x + half.max(150), pin.y1);
        self.wire.shape(METAL3.drawing, run);
        // just outside the bias cell, where the whole net leaves its pin
        let outside = pin.x1 + ((x - half - pin.x1) / 2).min(500);
        self.wire
            .across_horizontal("run", Conductor::Metal3, run, outside);
        self.plate(
            "run",
            square_at(x, snap_up(pin.center().1), pin.height().max(600)),
        )
    }

    /// A Metal4 plate over a Metal3 run of the route and the Via3 between them.
    fn plate(&mut self, place: &str, region: Rect) -> Result<()> {
        self.wire.shape(METAL4.drawing, region);
        let what = format!("{} {place}", self.wire.name);
        let cuts = self.router.cuts(
            Conductor::Via3,
            region.shrunk(layers::VIA_ENCLOSURE),
            &self.load,
            &what,
        )?;
        self.wire.cuts(layers::VIA3, cuts);
        self.wire.section(
            &format!("{place} Via3"),
            route::cuts_probe(Conductor::Via3, region),
        );
        Ok(())
    }

    fn leg(
        &mut self,
        (layer, metal): (Layer, Conductor),
        from: (i32, i32),
        to: (i32, i32),
        width: i32,
    ) -> Result<()> {
        let rect = leg(from, to, width.max(300))?;
        self.wire.shape(layer, rect);
        self.legs.push((layer, metal, rect, from.0 == to.0));
        Ok(())
    }

    /// The route's wire, each leg measured in the middle of its longest part that no other
    /// shape of its metal in the route widens.
    fn finish(mut self) -> Result<CoreWire> {
        for (layer, metal, rect, vertical) in &self.legs {
            let along = |r: &Rect| {
                if *vertical {
                    (r.y0, r.y1)
                } else {
                    (r.x0, r.x1)
                }
            };
            let mut covered: Vec<(i32, i32)> = self
                .wire
                .shapes
                .iter()
                .filter(|(l, r)| l == layer && r != rect && r.intersection(rect).is_some())
                .map(|(_, r)| along(r))
                .collect();
            covered.sort();
            let (start, end) = along(rect);
            let mut free = (0, 0);
            let mut from = start;
            for (low, high) in covered.iter().copied().chain([(end, end)]) {
                if low.min(end) - from > free.1 - free.0 {
                    free = (from, low.min(end));
                }
                from = from.max(high);
            }
            if free.1 <= free.0 {
                return Err(GenError::Layout(format!(
                    "a leg of {} is covered end to end",
                    self.wire.name
                )));
            }
            let middle = snap_up((free.0 + free.1) / 2);
            let count = self
                .wire
                .sections
                .iter()
                .filter(|s| s.probe.layer() == *metal)
                .count();
            let label = format!("{} leg {}", metal.name(), count + 1);
            if *vertical {
                self.wire.across_vertical(&label, *metal, *rect, middle);
            } else {
                self.wire.across_horizontal(&label, *metal, *rect, middle);
            }
        }
        Ok(self.wire)
    }

    /// Metal on each of `levels` over `region` (0 Metal1 to 6 TopMetal2) and the cuts that
    /// the route's load needs.
    fn stack(&mut self, place: &str, region: Rect, levels: RangeInclusive<usize>) -> Result<()> {
        let region = Rect::new(
            snap_up(region.x0),
            snap_up(region.y0),
            snap_up(region.x1),
            snap_up(region.y1),
        );
        let what = format!("{} {place}", self.wire.name);
        self.wire.shapes.extend(via_stack(
            self.router,
            region,
            levels.clone(),
            &self.load,
            &what,
        )?);
        for (conductor, cuts) in via_stack_cuts(region, levels) {
            self.wire.section(
                &format!("{place} {}", conductor.name()),
                route::cuts_probe(conductor, cuts),
            );
        }
        Ok(())
    }
}
