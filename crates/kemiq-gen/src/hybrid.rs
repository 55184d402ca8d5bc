use std::path::Path;

use gds21::GdsStruct;
use kemiq_eq::hybrid::{hybrid, Hybrid};
use kemiq_eq::units::{Frequency, Resistance};
use kemiq_spiral::deck;
use kemiq_spiral::geometry::{Geometry, SpiralKind, LEAD_NM};
use kemiq_spiral::model::{bar_inductance, Spiral};
use kemiq_spiral::mutual::PlacedSpiral;
use kemiq_spiral::sizing::{self, Request};
use kemiq_spiral::stack::Process;

use crate::error::{GenError, Result};
use crate::spiral::{self, SpiralCell, FRAME_OFFSET, FRAME_WIDTH};
use kemiq_layout::cell::CellBuilder;
use kemiq_layout::device::{DeviceRequest, DeviceView, NO_PINS};
use kemiq_layout::geom::Rect;
use kemiq_layout::layers::{
    self, Layer, Metal, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2,
};
use kemiq_layout::primitives::{CapCmim, Rppd};
use kemiq_layout::route::snap;

pub const CORE: &str = "kemiq_hybrid_core";
pub const BLOCK: &str = "kemiq_hybrid";
pub const PORTS: [&str; 4] = ["in", "through", "coupled", "vss"];
pub const CORE_PORTS: [&str; 5] = ["in", "through", "coupled", "iso", "vss"];

/// The four nodes in ring order. Arm k runs from node k to node k + 1, and its spiral sits at
/// corner k of the core, the corners counted clockwise from the top left.
pub const NODES: [&str; 4] = ["in", "through", "coupled", "iso"];
const ARM_NAMES: [&str; 4] = ["l2_through", "l1_coupled", "l2_iso", "l1_in"];

pub const Z0: f64 = 50.0;

/// The hybrid is centred this far above the carrier. Its quadrature error grows faster below
/// its centre than above it, and at the carrier itself the worst corner of the
/// quadrature_lscale row, slow_hot with every inductance 7 percent high, missed by 0.16
/// degrees while the other end had more than a degree to spare (doc/hybrid.rst).
pub const CENTRE_ABOVE_CARRIER: f64 = 1.01;

/// Both spirals of the hybrid are drawn at one width, the least from the PCell's minimum up at
/// which each meets this Q (design review R8), so that all four corners of the core route alike.
pub const MIN_QUALITY: f64 = 15.0;
const WIDEST_NM: i64 = 6000;

/// Node wires on TopMetal2, as wide as the spiral leads that they meet.
const NODE_WIDTH: i32 = 2000;
/// Each spiral's pin pair sits this far into the core from its corner.
const PIN_INSET: i32 = 4050;
/// Between the frames of neighbouring spiral cells.
const FRAME_GAP: i32 = 4000;
/// Metal1 ring of the core inside the frames, with its substrate tie.
const RING_WIDTH: i32 = 5000;
const RING_OVERLAP: i32 = 1000;
const TAP_WIDTH: i32 = 600;
const PSD_ENCLOSURE: i32 = 100;
const CONT_ENCLOSURE: i32 = 70;
/// Between a node wire and the MIM of its capacitor.
const CAP_GAP: i32 = 5000;
/// Side of each via stack.
const STACK: i32 = 3000;
/// Width of the Metal5 cross that joins the bottom plates.
const CROSS: i32 = 8000;
/// MIM inset of the cap_cmim PCell's TopMetal1 plate.
const PLATE_INSET: i32 = 320;
/// Metal5 of the cap_cmim PCell around its MIM.
const BOTTOM_PLATE: i32 = 600;

/// Largest mutual inductance of two spirals of the block, as a fraction of the smaller one.
pub const MUTUAL_LIMIT: f64 = 0.01;

/// One arm of the ring: its spiral, sized for the hand value less the wire in series with it.
#[derive(Clone, Debug)]
pub struct Arm {
    pub name: &'static str,
    pub nodes: (&'static str, &'static str),
    /// Hand value of the arm at the block's centre, H.
    pub target: f64,
    /// The node wires in series with the spiral, H, which the netlist carries as the instance's
    /// lead.
    pub lead: f64,
    pub spiral: Spiral,
    pub measured_diameter_nm: i64,
}

/// One node: its cap_cmim, the hand value less what else the node carries.
#[derive(Clone, Copy, Debug)]
pub struct Node {
    pub name: &'static str,
    /// Hand value at the block's centre, F.
    pub target: f64,
    /// Half the plate capacitance of each of the two spirals on the node, F.
    pub plate: f64,
    /// The node's wiring in the extracted core besides its cap_cmim, F.
    pub wiring: f64,
    pub cap: CapCmim,
}

/// Largest difference between the node wiring that the sizing took and a fresh extraction,
/// a third of a percent of each node's capacitance.
pub const WIRING_TOLERANCE: f64 = 1e-15;

/// Capacitance of each node's wiring in the extracted core besides its cap_cmim, in ring order.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct NodeWiring(pub [f64; 4]);

impl NodeWiring {
    /// Reads lines `NODE = FARADS` for every node, comments starting with #.
    pub fn parse(text: &str) -> std::result::Result<NodeWiring, String> {
        let mut values = [None; 4];
        for (index, line) in text.lines().enumerate() {
            let line = line.trim();
            if line.is_empty() || line.starts_with('#') {
                continue;
            }
            let garbled = || format!("line {}: '{line}' is not NODE = FARADS", index + 1);
            let (key, value) = line.split_once('=').ok_or_else(garbled)?;
            let slot = NODES
                .iter()
                .position(|node| *node == key.trim())
                .ok_or_else(garbled)?;
            let farads: f64 = value.trim().parse().map_err(|_| garbled())?;
            if !(farads.is_finite() && (0.0..1e-12).contains(&farads)) {
                return Err(format!(
                    "line {}: {farads} F on {} is not a wiring capacitance",
                    index + 1,
                    NODES[slot]
                ));
            }
            if values[slot].replace(farads).is_some() {
                return Err(format!("{} is given twice", NODES[slot]));
            }
        }
        let mut wiring = [0.0; 4];
        for (slot, value) in values.iter().enumerate() {
            wiring[slot] = value.ok_or_else(|| format!("no line for {}", NODES[slot]))?;
        }
        Ok(NodeWiring(wiring))
    }

    pub fn load(path: &Path) -> Result<NodeWiring> {
        let text = std::fs::read_to_string(path).map_err(|source| GenError::Io {
            path: path.to_path_buf(),
            source,
        })?;
        NodeWiring::parse(&text)
            .map_err(|reason| GenError::Param(format!("{}: {reason}", path.display())))
    }

    /// Fails where any node of `fresh` differs from the value that the sizing took by
    /// `WIRING_TOLERANCE` or more, and names the worst node.
    pub fn compare(&self, fresh: &NodeWiring) -> std::result::Result<String, String> {
        let worst = (0..4)
            .map(|slot| (slot, (fresh.0[slot] - self.0[slot]).abs()))
            .fold(
                (0, -1.0),
                |held, next| if next.1 > held.1 { next } else { held },
            );
        let line = format!(
            "largest difference {:.3} fF on {} against {:.1} fF",
            worst.1 * 1e15,
            NODES[worst.0],
            WIRING_TOLERANCE * 1e15
        );
        if worst.1 >= WIRING_TOLERANCE {
            Err(line)
        } else {
            Ok(line)
        }
    }

    pub fn text(&self) -> String {
        let mut text = String::from(
            "# written by kemiq hybrid-wiring from the extracted kemiq_hybrid_core: each node's\n\
             # capacitance besides its cap_cmim, F\n",
        );
        for (node, value) in NODES.iter().zip(self.0) {
            text.push_str(&format!("{node} = {value:e}\n"));
        }
        text
    }
}

/// Where everything of the core lies, from the corner-0 pattern turned clockwise by a quarter
/// for each further corner. The core is centred on the origin, and the frames of the spiral
/// cells start at the square of half-side `half`.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Floorplan {
    pub half: i32,
    /// Half the distance of a spiral's two pins, nm.
    pub pin_offset: i32,
    /// From the outer edge of a spiral cell's frame to its pins.
    pub frame_depth: i32,
}

/// Turns a point clockwise by `quarters` quarter turns about the origin.
pub fn turn(quarters: usize, (x, y): (i32, i32)) -> (i32, i32) {
    match quarters % 4 {
        0 => (x, y),
        1 => (y, -x),
        2 => (-x, -y),
        _ => (-y, x),
    }
}

pub fn turn_rect(quarters: usize, rect: Rect) -> Rect {
    let (a, b) = (
        turn(quarters, (rect.x0, rect.y0)),
        turn(quarters, (rect.x1, rect.y1)),
    );
    Rect::new(a.0.min(b.0), a.1.min(b.1), a.0.max(b.0), a.1.max(b.1))
}

impl Floorplan {
    /// The smallest core that keeps the frames of the four spiral cells `FRAME_GAP` apart.
    pub fn for_spirals(geometries: &[Geometry]) -> Result<Floorplan> {
        let first = geometries
            .first()
            .ok_or_else(|| GenError::Param("hybrid floorplan without spirals".into()))?;
        let pin_offset = pin_offset_nm(first);
        if geometries.iter().any(|g| pin_offset_nm(g) != pin_offset) {
            return Err(GenError::Param(
                "hybrid floorplan: every spiral must have the same width and space".into(),
            ));
        }
        let widest = geometries
            .iter()
            .map(marker_half_nm)
            .max()
            .expect("one geometry at least");
        let frame_depth = FRAME_OFFSET + FRAME_WIDTH;
        let reach = PIN_INSET + widest + frame_depth + FRAME_GAP;
        let half = layers::GRID * (((reach + 1) / 2 + layers::GRID - 1) / layers::GRID);
        Ok(Floorplan {
            half,
            pin_offset,
            frame_depth,
        })
    }

    fn pin_line(&self) -> i32 {
        self.half + self.frame_depth
    }

    /// Centre line of the node runs, inside the core's edges.
    fn run_line(&self) -> i32 {
        self.half - PIN_INSET + self.pin_offset
    }

    fn inner_pin(&self) -> i32 {
        -self.half + PIN_INSET + self.pin_offset
    }

    /// Where spiral k's pin pair lies, its rotation in quarter turns clockwise.
    pub fn spiral_origin(&self, k: usize) -> (i32, i32) {
        turn(k, (-self.half + PIN_INSET, self.pin_line()))
    }

    /// The node run of node j along its edge, from corner j - 1 to corner j.
    pub fn run(&self, j: usize) -> Rect {
        let y = self.run_line();
        let top = Rect::new(
            self.inner_pin() - NODE_WIDTH / 2,
            y - NODE_WIDTH / 2,
            self.pin_line(),
            y + NODE_WIDTH / 2,
        );
        turn_rect((j + 3) % 4, top)
    }

    /// The stub from spiral k's second pin down to the run of node k + 1.
    pub fn stub(&self, k: usize) -> Rect {
        let x = self.inner_pin();
        turn_rect(
            k,
            Rect::new(
                x - NODE_WIDTH / 2,
                self.run_line() - NODE_WIDTH / 2,
                x + NODE_WIDTH / 2,
                self.pin_line(),
            ),
        )
    }

    /// Middle of node j's run, where its capacitor hangs.
    pub fn run_middle(&self, j: usize) -> (i32, i32) {
        let x = snap((self.inner_pin() + self.pin_line()) / 2);
        turn((j + 3) % 4, (x, self.run_line()))
    }

    /// Series wire of one arm: from its first node's capacitor along the run to the first pin,
    /// and from the second pin through the stub and along the next run to that capacitor.
    pub fn lead_inductance(&self, thickness_m: f64) -> Result<f64> {
        let nm = 1e-9;
        let middle = snap((self.inner_pin() + self.pin_line()) / 2);
        let width = f64::from(NODE_WIDTH) * nm;
        let bar = |length: i32| {
            bar_inductance(f64::from(length) * nm, width, thickness_m)
                .map_err(|e| GenError::Param(format!("hybrid lead: {e}")))
        };
        let to_first_pin = self.pin_line() - middle;
        let stub = self.pin_line() - self.run_line();
        let to_next_cap = middle - self.inner_pin();
        Ok(bar(to_first_pin)? + bar(stub)? + bar(to_next_cap)?)
    }

    /// The spiral cell's octagon centre for spiral k, for the mutual-inductance check.
    pub fn spiral_centre(&self, k: usize, geometry: &Geometry) -> (i64, i64) {
        let radius = marker_half_nm(geometry);
        let (x, y) = turn(k, (-self.half + PIN_INSET, self.pin_line() + radius));
        (i64::from(x), i64::from(y))
    }
}

/// Half the distance of the PCell's LA and LB pins: the lead spacing w + s for one turn.
fn pin_offset_nm(geometry: &Geometry) -> i32 {
    ((geometry.width_nm + geometry.space_nm) / 2) as i32
}

/// Half the side of the IND marker, the PCell's turns plus its 30 um lead all round.
fn marker_half_nm(geometry: &Geometry) -> i32 {
    (geometry.outer_diameter_nm() / 2 + LEAD_NM) as i32
}

/// The sized hybrid.
#[derive(Clone, Debug)]
pub struct HybridDesign {
    /// L1, L2 and C at the carrier, and at the centre that the block is drawn for.
    pub values: Hybrid,
    pub centred: Hybrid,
    pub arms: Vec<Arm>,
    pub nodes: Vec<Node>,
    pub termination: Rppd,
    pub floorplan: Floorplan,
}

const ROUNDS: usize = 10;

impl HybridDesign {
    /// L1, L2 and C of the lumped branch-line hybrid at `frequency_hz` and Z0, each spiral
    /// sized for its arm less the node wires in series with it, and each cap_cmim for C less
    /// the plates of its two spirals and the node's wiring in `wiring`.
    pub fn size(frequency_hz: f64, process: &Process, wiring: &NodeWiring) -> Result<HybridDesign> {
        fn refuse(what: &'static str) -> impl Fn(kemiq_eq::EqError) -> GenError {
            move |e| GenError::Param(format!("{what}: {e}"))
        }
        let frequency = Frequency::new(frequency_hz).map_err(refuse("carrier"))?;
        let values = hybrid(frequency, Resistance::new(Z0).map_err(refuse("Z0"))?)
            .map_err(refuse("hybrid"))?;
        let centred = hybrid(
            Frequency::new(frequency_hz * CENTRE_ABOVE_CARRIER).map_err(refuse("centre"))?,
            Resistance::new(Z0).map_err(refuse("Z0"))?,
        )
        .map_err(refuse("hybrid"))?;
        let targets = [centred.l2.value(), centred.l1.value()];
        let thickness = process.stack.topmetal2.thickness_m;

        let size_spiral = |inductance: f64, width_nm: i64| {
            let request = Request {
                frequency_hz,
                min_width_nm: Some(width_nm),
                min_quality: Some(MIN_QUALITY),
                ..Request::new(SpiralKind::Inductor2, inductance)
            };
            sizing::size(&request, process)
                .ok()
                .filter(|spiral| spiral.geometry.width_nm == width_nm)
        };
        let size_both = |lead: f64| {
            (kemiq_spiral::geometry::MIN_WIDTH_NM..=WIDEST_NM)
                .step_by(10)
                .find_map(|width| {
                    Some((
                        size_spiral(targets[0] - lead, width)?,
                        size_spiral(targets[1] - lead, width)?,
                    ))
                })
                .ok_or_else(|| {
                    GenError::Param(format!(
                        "hybrid spirals: no one width up to {WIDEST_NM} nm gives {:.2} pH and {:.2} pH with Q of {MIN_QUALITY} or more",
                        (targets[0] - lead) * 1e12,
                        (targets[1] - lead) * 1e12
                    ))
                })
        };

        // The core never shrinks from one round to the next, so the lead only grows, the
        // spirals only shrink, and the rounds settle instead of swapping between two sizes.
        let mut lead = 0.0;
        let mut floor: Option<Floorplan> = None;
        let mut previous = None;
        for _ in 0..ROUNDS {
            let (short, long) = size_both(lead)?;
            let needed = Floorplan::for_spirals(&[short.geometry, long.geometry])?;
            let floorplan = match floor {
                Some(held) if held.half > needed.half => held,
                _ => needed,
            };
            floor = Some(floorplan);
            let next = floorplan.lead_inductance(thickness)?;
            let geometries = (short.geometry, long.geometry, floorplan.half);
            if previous == Some(geometries) {
                return HybridDesign::finish(
                    values,
                    centred,
                    [short, long],
                    lead,
                    floorplan,
                    wiring,
                );
            }
            previous = Some(geometries);
            lead = next;
        }
        Err(GenError::Param(format!(
            "hybrid: the spirals and their leads did not settle in {ROUNDS} rounds"
        )))
    }

    fn finish(
        values: Hybrid,
        centred: Hybrid,
        spirals: [Spiral; 2],
        lead: f64,
        floorplan: Floorplan,
        wiring: &NodeWiring,
    ) -> Result<HybridDesign> {
        let targets = [centred.l2.value(), centred.l1.value()];
        let mut arms = Vec::new();
        for (k, name) in ARM_NAMES.iter().enumerate() {
            let spiral = spirals[k % 2];
            arms.push(Arm {
                name,
                nodes: (NODES[k], NODES[(k + 1) % 4]),
                target: targets[k % 2],
                lead,
                spiral,
                measured_diameter_nm: deck::measured_diameter_nm(&spiral.geometry)
                    .map_err(|e| GenError::Param(format!("hybrid spiral: {e}")))?,
            });
        }
        let mut nodes = Vec::new();
        for (j, name) in NODES.iter().enumerate() {
            // arm j - 1 ends on the node and arm j starts on it
            let plate = (spirals[0].plate.total() + spirals[1].plate.total()) / 2.0;
            let rest = centred.c.value() - plate - wiring.0[j];
            let cap = CapCmim::for_farads(rest)
                .map_err(|e| GenError::Param(format!("hybrid node {name}: {e}")))?;
            nodes.push(Node {
                name,
                target: centred.c.value(),
                plate,
                wiring: wiring.0[j],
                cap,
            });
        }
        let termination = Rppd::for_ohms(Z0)?;
        Ok(HybridDesign {
            values,
            centred,
            arms,
            nodes,
            termination,
            floorplan,
        })
    }

    /// The two spiral cells, the short arms' first.
    pub fn spiral_cells(&self) -> Result<[SpiralCell; 2]> {
        Ok([
            SpiralCell::new("hybrid_l2", self.arms[0].spiral.geometry)?,
            SpiralCell::new("hybrid_l1", self.arms[1].spiral.geometry)?,
        ])
    }

    pub fn cap_name(cap: &CapCmim) -> String {
        format!("cmim_{}", (cap.side * 1000.0).round() as i64)
    }

    pub fn rppd_name(&self) -> String {
        let r = &self.termination;
        format!(
            "rppd_w{}_l{}",
            (r.width * 1000.0).round() as i64,
            (r.length * 1000.0).round() as i64
        )
    }

    /// The device cells for the kit's PCell script: the spirals, one cap_cmim per size and one
    /// rppd bar.
    pub fn devices(&self) -> Result<Vec<DeviceRequest>> {
        let mut requests = Vec::new();
        for cell in self.spiral_cells()? {
            requests.extend(cell.devices());
        }
        for node in &self.nodes {
            let side = microns_of(node.cap.side);
            let request = DeviceRequest {
                name: HybridDesign::cap_name(&node.cap),
                pcell: "cmim".into(),
                params: vec![("w".into(), side.clone()), ("l".into(), side)],
            };
            if !requests.contains(&request) {
                requests.push(request);
            }
        }
        let r = &self.termination;
        requests.push(DeviceRequest {
            name: self.rppd_name(),
            pcell: "rppd".into(),
            params: vec![
                ("w".into(), microns_of(r.width)),
                ("l".into(), microns_of(r.length)),
            ],
        });
        Ok(requests)
    }

    pub fn core_netlist(&self) -> String {
        let mut text = format!(
            "* {CORE}, written by kemiq hybrid: a cap_cmim on each node and the isolated port's termination\n\
             .subckt {CORE} {}\n",
            CORE_PORTS.join(" ")
        );
        for node in &self.nodes {
            text.push_str(&node.cap.line(&format!("c_{}", node.name), node.name, "vss"));
        }
        text.push_str(&self.termination.line("r_iso", "iso", "vss"));
        text.push_str(&format!(".ends {CORE}\n"));
        text
    }

    /// The block's schematic: the core and the four spirals, each carrying its node wires as
    /// its lead.
    pub fn block_netlist(&self) -> String {
        let mut text = format!(
            "* {BLOCK}, written by kemiq hybrid: {CORE} with its spirals, d as the kit's LVS deck measures it\n\
             .subckt {BLOCK} {}\nxcore {} {CORE}\n",
            PORTS.join(" "),
            CORE_PORTS.join(" ")
        );
        for arm in &self.arms {
            text.push_str(&arm_line(arm));
        }
        text.push_str(&format!(".ends {BLOCK}\n"));
        text
    }

    /// The spirals as placed, for the mutual-inductance check.
    pub fn placed_spirals(&self) -> Vec<(String, PlacedSpiral, f64)> {
        self.arms
            .iter()
            .enumerate()
            .map(|(k, arm)| {
                let geometry = arm.spiral.geometry;
                (
                    arm.name.to_string(),
                    PlacedSpiral {
                        geometry,
                        centre_nm: self.floorplan.spiral_centre(k, &geometry),
                    },
                    arm.spiral.network.effective_inductance(),
                )
            })
            .collect()
    }
}

fn microns_of(um: f64) -> String {
    spiral::microns((um * 1000.0).round() as i64)
}

fn arm_line(arm: &Arm) -> String {
    let g = &arm.spiral.geometry;
    format!(
        "x{} {} {} vss inductor w={} s={} d={} nr_r={} lscale={{lscale}} lead={:e}\n",
        arm.name,
        arm.nodes.0,
        arm.nodes.1,
        spiral::microns(g.width_nm),
        spiral::microns(g.space_nm),
        spiral::microns(arm.measured_diameter_nm),
        g.turns,
        arm.lead
    )
}

/// Pins of no kind: the cap_cmim and rppd PCells draw no pin shapes.
/// One cut kind between two metals: size, pitch and the enclosure by the metal below and above.
struct Cut {
    layer: Layer,
    size: i32,
    pitch: i32,
    below: i32,
    above: i32,
}

const METALS: [Metal; 7] = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2];
const CUTS: [Cut; 6] = [
    Cut {
        layer: layers::VIA1,
        size: layers::VIA_SIZE,
        pitch: layers::VIA_PITCH,
        below: layers::VIA_ENCLOSURE,
        above: layers::VIA_ENCLOSURE,
    },
    Cut {
        layer: layers::VIA2,
        size: layers::VIA_SIZE,
        pitch: layers::VIA_PITCH,
        below: layers::VIA_ENCLOSURE,
        above: layers::VIA_ENCLOSURE,
    },
    Cut {
        layer: layers::VIA3,
        size: layers::VIA_SIZE,
        pitch: layers::VIA_PITCH,
        below: layers::VIA_ENCLOSURE,
        above: layers::VIA_ENCLOSURE,
    },
    Cut {
        layer: layers::VIA4,
        size: layers::VIA_SIZE,
        pitch: layers::VIA_PITCH,
        below: layers::VIA_ENCLOSURE,
        above: layers::VIA_ENCLOSURE,
    },
    Cut {
        layer: layers::TOPVIA1,
        size: layers::TOPVIA1_SIZE,
        pitch: layers::TOPVIA1_PITCH,
        below: layers::TOPVIA1_BELOW,
        above: layers::TOPVIA1_ENCLOSURE,
    },
    Cut {
        layer: layers::TOPVIA2,
        size: layers::TOPVIA2_SIZE,
        pitch: layers::TOPVIA2_PITCH,
        below: layers::TOPVIA2_ENCLOSURE,
        above: layers::TOPVIA2_ENCLOSURE,
    },
];

/// Metal on every level from `low` to `high` over `region`, and each cut array between them.
fn via_stack(region: Rect, low: usize, high: usize) -> Result<Vec<(Layer, Rect)>> {
    let mut shapes: Vec<(Layer, Rect)> = METALS[low..=high]
        .iter()
        .map(|metal| (metal.drawing, region))
        .collect();
    for cut in &CUTS[low..high] {
        let inside = region.shrunk(cut.below.max(cut.above));
        let cuts = inside.cut_array(cut.size, cut.pitch, layers::GRID);
        if cuts.is_empty() {
            return Err(GenError::Layout(format!(
                "via stack {region:?}: no {:?} cut fits",
                cut.layer
            )));
        }
        shapes.extend(cuts.into_iter().map(|rect| (cut.layer, rect)));
    }
    Ok(shapes)
}

/// The cells of the hybrid: the core, the block, the spiral cells and every device cell.
pub struct HybridLayout {
    pub core: Vec<GdsStruct>,
    pub block: Vec<GdsStruct>,
}

fn add_structs(into: &mut Vec<GdsStruct>, from: &[GdsStruct]) {
    for cell in from {
        if !into.iter().any(|held| held.name == cell.name) {
            into.push(cell.clone());
        }
    }
}

impl HybridDesign {
    /// Draws kemiq_hybrid_core and kemiq_hybrid with the device cells in `device_dir`.
    pub fn layout(&self, device_dir: &Path) -> Result<HybridLayout> {
        let plan = &self.floorplan;
        let mut core = CellBuilder::new(CORE);
        let mut devices: Vec<GdsStruct> = Vec::new();

        // node runs and stubs
        for j in 0..4 {
            core.rect(TOPMETAL2.drawing, plan.run(j));
            core.rect(TOPMETAL2.drawing, plan.stub(j));
        }
        let inner = self.ring(&mut core);
        let vss_pin = Rect::new(-1000, -1000, 1000, 1000);
        core.port(METAL5, vss_pin, "vss");
        let mims = self.capacitors(&mut core, &mut devices, device_dir, inner)?;
        HybridDesign::vss_cross(&mut core, &mims);
        self.termination(&mut core, &mut devices, device_dir, inner, &mims[3])?;

        let mut core_structs = devices.clone();
        core_structs.push(core.finish());
        let block = self.block(device_dir, &core_structs, vss_pin)?;
        Ok(HybridLayout {
            core: core_structs,
            block,
        })
    }

    /// The Metal1 ring with its substrate tie, reaching under the spiral frames; the ring's
    /// inner edge.
    fn ring(&self, core: &mut CellBuilder) -> Rect {
        let plan = &self.floorplan;
        let outer = Rect::new(-plan.half, -plan.half, plan.half, plan.half).shrunk(-RING_OVERLAP);
        let inner = outer.shrunk(RING_WIDTH);
        let sides = [
            Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
            Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
            Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
            Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
        ];
        core.rects(METAL1.drawing, &sides);
        let tap_outer = inner.shrunk(-(RING_WIDTH - RING_OVERLAP) / 2 - TAP_WIDTH / 2);
        let tap_inner = tap_outer.shrunk(TAP_WIDTH);
        let taps = [
            Rect::new(tap_outer.x0, tap_outer.y0, tap_outer.x1, tap_inner.y0),
            Rect::new(tap_outer.x0, tap_inner.y1, tap_outer.x1, tap_outer.y1),
            Rect::new(tap_outer.x0, tap_inner.y0, tap_inner.x0, tap_inner.y1),
            Rect::new(tap_inner.x1, tap_inner.y0, tap_outer.x1, tap_inner.y1),
        ];
        core.rects(layers::ACTIV, &taps);
        for (index, tap) in taps.iter().enumerate() {
            core.rect(layers::PSD, tap.shrunk(-PSD_ENCLOSURE));
            let mut region = tap.shrunk(CONT_ENCLOSURE);
            if index >= 2 {
                region.y0 += TAP_WIDTH;
                region.y1 -= TAP_WIDTH;
            }
            core.rects(layers::CONT, &kemiq_layout::route::tie_contacts(&region));
        }
        inner
    }

    /// A cap_cmim hangs inside the core from the middle of each run, under a TopMetal2 pad on
    /// its plate, and a Metal5 tab takes its bottom plate to a stack on the ring. Each is drawn
    /// for the top edge and turned to its own. The MIM of each node, in ring order.
    fn capacitors(
        &self,
        core: &mut CellBuilder,
        devices: &mut Vec<GdsStruct>,
        device_dir: &Path,
        inner: Rect,
    ) -> Result<Vec<Rect>> {
        let plan = &self.floorplan;
        let run_bottom = plan.run_line() - NODE_WIDTH / 2;
        let middle = snap((plan.inner_pin() + plan.pin_line()) / 2);
        let mut mims = Vec::new();
        for (j, node) in self.nodes.iter().enumerate() {
            let quarters = (j + 3) % 4;
            let name = HybridDesign::cap_name(&node.cap);
            let view = DeviceView::load_pins(device_dir, &name, &[], &NO_PINS)?;
            add_structs(devices, &view.structs);
            let side = (node.cap.side * 1000.0).round() as i32;
            let x0 = snap(middle - side / 2);
            let mim = Rect::new(
                x0,
                run_bottom - CAP_GAP - side,
                x0 + side,
                run_bottom - CAP_GAP,
            );
            let drawn = view.polygons(layers::MIM);
            let drawn = drawn
                .first()
                .and_then(|p| Rect::bounding(p.iter().copied()));
            if drawn != Some(Rect::new(0, 0, side, side)) {
                return Err(GenError::Layout(format!(
                    "device {name}: MIM {drawn:?}, expected a {side} nm square at the origin"
                )));
            }
            let origin = turn(quarters, (mim.x0, mim.y0));
            core.instance_turned(&name, origin.0, origin.1, -90 * quarters as i32);
            mims.push(turn_rect(quarters, mim));

            let plate = mim.shrunk(PLATE_INSET);
            let pad = Rect::new(
                plate.x0,
                plate.y0,
                plate.x1,
                plan.run_line() + NODE_WIDTH / 2,
            );
            let mut shapes = vec![(TOPMETAL2.drawing, pad)];
            let cuts = plate.shrunk(layers::TOPVIA2_ENCLOSURE).cut_array(
                layers::TOPVIA2_SIZE,
                layers::TOPVIA2_PITCH,
                layers::GRID,
            );
            shapes.extend(cuts.into_iter().map(|cut| (layers::TOPVIA2, cut)));
            let stack = Rect::new(
                middle - STACK / 2,
                inner.y1,
                middle + STACK / 2,
                inner.y1 + STACK,
            );
            let tab = Rect::new(stack.x0, mim.y1 + BOTTOM_PLATE - 100, stack.x1, stack.y1);
            shapes.push((METAL5.drawing, tab));
            shapes.extend(via_stack(stack, 0, 4)?);
            for (layer, rect) in shapes {
                core.rect(layer, turn_rect(quarters, rect));
            }
            let pin = Rect::new(
                middle - 1000,
                plan.run_line() - 1000,
                middle + 1000,
                plan.run_line() + 1000,
            );
            core.port(TOPMETAL2, turn_rect(quarters, pin), node.name);
        }
        Ok(mims)
    }

    /// The bottom plates meet at the port in the centre over a Metal5 cross, so that every
    /// capacitor returns its current over a few squares of metal.
    fn vss_cross(core: &mut CellBuilder, mims: &[Rect]) {
        let reach = BOTTOM_PLATE / 2;
        core.rect(
            METAL5.drawing,
            Rect::new(
                mims[0].x1 + reach,
                -CROSS / 2,
                mims[2].x0 - reach,
                CROSS / 2,
            ),
        );
        core.rect(
            METAL5.drawing,
            Rect::new(
                -CROSS / 2,
                mims[3].y1 + reach,
                CROSS / 2,
                mims[1].y0 - reach,
            ),
        );
    }

    /// The termination beside the iso cap: a stack up to the cap's pad, the bars above it,
    /// their far ends on Metal1 to the ring.
    fn termination(
        &self,
        core: &mut CellBuilder,
        devices: &mut Vec<GdsStruct>,
        device_dir: &Path,
        inner: Rect,
        iso: &Rect,
    ) -> Result<()> {
        let stack_y = snap(iso.center().1);
        let stack = Rect::new(
            iso.x1 + STACK,
            stack_y - STACK / 2,
            iso.x1 + 2 * STACK,
            stack_y + STACK / 2,
        );
        for (layer, rect) in via_stack(stack, 0, 6)? {
            core.rect(layer, rect);
        }
        core.rect(
            TOPMETAL2.drawing,
            Rect::new(iso.x1 - PLATE_INSET - 1000, stack.y0, stack.x1, stack.y1),
        );

        let bar_name = self.rppd_name();
        let bar = DeviceView::load_pins(device_dir, &bar_name, &[], &NO_PINS)?;
        add_structs(devices, &bar.structs);
        let (low_end, high_end) = bar.rppd_ends()?;
        let count = self.termination.segments as i32;
        let pitch = bar.bbox.width() + 1000;
        let row_x0 = stack.x0;
        let y = stack.y1 + 1500 - low_end.y0;
        let (mut low, mut high) = (None::<Rect>, None::<Rect>);
        for i in 0..count {
            let x = row_x0 + i * pitch - bar.bbox.x0;
            core.instance_turned(&bar_name, x, y, 0);
            let (l, h) = (low_end.shifted(x, y), high_end.shifted(x, y));
            low = Some(low.map_or(l, |r| r.union(&l)));
            high = Some(high.map_or(h, |r| r.union(&h)));
        }
        let (low, high) = low
            .zip(high)
            .ok_or_else(|| GenError::Layout("the termination has no bar".into()))?;
        core.rect(METAL1.drawing, low);
        core.rect(
            METAL1.drawing,
            Rect::new(stack.x0, stack.y1 - 500, stack.x1, low.y1),
        );
        core.rect(METAL1.drawing, high);
        core.rect(
            METAL1.drawing,
            Rect::new(high.x0, high.y0, inner.x1 + 1000, high.y1),
        );
        Ok(())
    }

    /// The block: the core and the four spiral cells, turned to face it.
    fn block(
        &self,
        device_dir: &Path,
        core: &[GdsStruct],
        vss_pin: Rect,
    ) -> Result<Vec<GdsStruct>> {
        let plan = &self.floorplan;
        let middle = snap((plan.inner_pin() + plan.pin_line()) / 2);
        let mut block = CellBuilder::new(BLOCK);
        block.instance_turned(CORE, 0, 0, 0);
        let mut block_structs = core.to_vec();
        let cells = self.spiral_cells()?;
        for (k, arm) in self.arms.iter().enumerate() {
            let cell = &cells[k % 2];
            if cell.geometry() != arm.spiral.geometry {
                return Err(GenError::Layout(format!(
                    "arm {} lost its spiral",
                    arm.name
                )));
            }
            let drawn = cell.layout(device_dir)?;
            add_structs(&mut block_structs, &drawn.library.structs);
            let (x, y) = plan.spiral_origin(k);
            block.instance_turned(&cell.cell_name(), x, y, -90 * k as i32);
        }
        for (j, node) in NODES.iter().enumerate().take(3) {
            let quarters = (j + 3) % 4;
            let pin = Rect::new(
                middle - 1000,
                plan.run_line() - 1000,
                middle + 1000,
                plan.run_line() + 1000,
            );
            let pin = turn_rect(quarters, pin);
            block.rect(TOPMETAL2.pin, pin);
            let (x, y) = pin.center();
            block.label(TOPMETAL2.label, x, y, node);
        }
        block.rect(METAL5.pin, vss_pin);
        let (x, y) = vss_pin.center();
        block.label(METAL5.label, x, y, "vss");
        block_structs.push(block.finish());
        Ok(block_structs)
    }
}
