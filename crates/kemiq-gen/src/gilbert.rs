use std::path::Path;

use gds21::GdsLibrary;

use crate::error::{GenError, Result};
use crate::layout_common::{base_stub, Stub};
use kemiq_check::resistance::{Element, ResistancePath, Step};
use kemiq_check::wires::{Comparison, Piece, WirePath};
use kemiq_layout::branch::{Branch, Probe};
use kemiq_layout::cell::CellBuilder;
use kemiq_layout::device::{DeviceRequest, DeviceView, Ring};
use kemiq_layout::geom::Rect;
use kemiq_layout::layers::{self, Layer, METAL1, METAL2, METAL3, METAL4, TOPMETAL1, TOPMETAL2};
use kemiq_layout::npn::{Npn13G2, MAX_EMITTERS};
use kemiq_layout::route::{
    self, mirror, snap, snap_up, Crossing, DeviceStack, Load, Router, BAR_HEIGHT, ENDCAP,
};
use kemiq_layout::rows::{Rows, Side};
use kemiq_layout::rules::{Conductor, Heating, Limits};
use kemiq_layout::trunk::{mean_height, Bar, FedTrunk};

pub const CELL: &str = "kemiq_gilbert";

/// Port order of the subcircuit.
pub const PORTS: [&str; 10] = [
    "outp", "outn", "lop", "lon", "ap", "an", "t1", "t2", "tail", "vss",
];

pub const DEFAULT_TAIL_CURRENT: f64 = 15e-3;

/// Largest tail current over the corners and the supply range, over the nominal tail, until
/// the mixer block's supply bench prints it.
pub const TAIL_FACTOR: f64 = 1.25;

/// Largest DC collector current of one npn13G2 with Nx = 10 whose own 50 collector contacts
/// stay within the kit's 0.3 mA per contact, derated to 125 °C plus the device's own heating
/// at the VCE of its role. Each position of the cell is split into as many devices as this
/// needs at the tail current times the tail factor.
pub const QUAD_DEVICE_CURRENT: f64 = 6.0e-3;
pub const DATA_DEVICE_CURRENT: f64 = 6.6e-3;

/// Current gain for the base paths, below the least that the kit's model gives at the tail
/// current over the corners (about 150) and a third of the least that the SG13G2 Process
/// Specification gives at VBE = 0.7 V (300, section 3.1).
pub const BASE_CURRENT_GAIN: f64 = 100.0;

/// VCE of the conducting devices at 3.3 V: collectors at 3.3 V, quad emitters at 2.1 V and
/// data emitters at 1.4 V.
pub const QUAD_VCE: f64 = 1.2;
pub const DATA_VCE: f64 = 0.7;

// Metal2 base tracks and the Metal3 and Metal4 lines that join them
const TRACK_WIDTH: i32 = 300;
const TRACK_CLEARANCE: i32 = 425;
const LINE_WIDTH: i32 = 300;
const PORT_LENGTH: i32 = 2000;

/// The DC current of every branch and the self-heating of the device under it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct BranchLoads {
    pub tail_factor: f64,
    pub current_gain: f64,
    pub quad_vce: f64,
    pub data_vce: f64,
    /// K/W, from the kit's model card for the emitter count of each device
    pub quad_thermal_resistance: f64,
    pub data_thermal_resistance: f64,
}

impl BranchLoads {
    pub fn new(quad_thermal_resistance: f64, data_thermal_resistance: f64) -> Self {
        BranchLoads {
            tail_factor: TAIL_FACTOR,
            current_gain: BASE_CURRENT_GAIN,
            quad_vce: QUAD_VCE,
            data_vce: DATA_VCE,
            quad_thermal_resistance,
            data_thermal_resistance,
        }
    }

    pub(crate) fn validate(&self) -> Result<()> {
        let values = [
            ("tail factor", self.tail_factor),
            ("current gain", self.current_gain),
            ("quad VCE", self.quad_vce),
            ("data VCE", self.data_vce),
            ("quad thermal resistance", self.quad_thermal_resistance),
            ("data thermal resistance", self.data_thermal_resistance),
        ];
        for (name, value) in values {
            if !value.is_finite() || value <= 0.0 {
                return Err(GenError::Param(format!(
                    "{name} {value} must be positive and finite"
                )));
            }
        }
        if self.tail_factor < 1.0 {
            return Err(GenError::Param(format!(
                "tail factor {} would size the branches below the nominal tail",
                self.tail_factor
            )));
        }
        Ok(())
    }

    fn of(&self, role: Role) -> (f64, f64) {
        match role {
            Role::Quad => (self.quad_vce, self.quad_thermal_resistance),
            Role::Data => (self.data_vce, self.data_thermal_resistance),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Role {
    Quad,
    Data,
}

impl Role {
    /// DC of one transistor of the role in a held state. A quad transistor carries half the
    /// tail, because its pair splits the tail whether the LO runs or stops (design review W6).
    fn share(self, tail_current: f64) -> f64 {
        match self {
            Role::Quad => tail_current / 2.0,
            Role::Data => tail_current,
        }
    }
}

/// One transistor of the Gilbert cell, drawn as several npn13G2 in parallel.
struct Position {
    name: &'static str,
    role: Role,
    side: Side,
    /// on the t1 side of the cell, above its middle
    upper: bool,
    collector: &'static str,
    base: &'static str,
    emitter: &'static str,
}

// The quad sits in four blocks with outp on the left and outn on the right, so the cell is
// mirrored about its vertical axis with outp and outn, lop and lon exchanged. The data pair
// sits on that axis, xq5 above the quad on t1 and xq6 below the quad on t2.
const POSITIONS: [Position; 6] = [
    Position {
        name: "xq1",
        role: Role::Quad,
        side: Side::Left,
        upper: true,
        collector: "outp",
        base: "lop",
        emitter: "t1",
    },
    Position {
        name: "xq2",
        role: Role::Quad,
        side: Side::Right,
        upper: true,
        collector: "outn",
        base: "lon",
        emitter: "t1",
    },
    Position {
        name: "xq3",
        role: Role::Quad,
        side: Side::Left,
        upper: false,
        collector: "outp",
        base: "lon",
        emitter: "t2",
    },
    Position {
        name: "xq4",
        role: Role::Quad,
        side: Side::Right,
        upper: false,
        collector: "outn",
        base: "lop",
        emitter: "t2",
    },
    Position {
        name: "xq5",
        role: Role::Data,
        side: Side::Centre,
        upper: true,
        collector: "t1",
        base: "ap",
        emitter: "tail",
    },
    Position {
        name: "xq6",
        role: Role::Data,
        side: Side::Centre,
        upper: false,
        collector: "t2",
        base: "an",
        emitter: "tail",
    },
];

/// One Gilbert cell: the LO quad and the data sign pair between its halves.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct GilbertCell {
    tail_current: f64,
    quad: Npn13G2,
    quad_devices: u32,
    data: Npn13G2,
    data_devices: u32,
}

impl Default for GilbertCell {
    fn default() -> Self {
        GilbertCell::new(DEFAULT_TAIL_CURRENT).expect("default sizing is within the kit's limits")
    }
}

impl GilbertCell {
    /// npn13G2 with Nx = 10 throughout, as many per position as the collector contacts of
    /// each device need at the tail current times the tail factor.
    pub fn new(tail_current: f64) -> Result<Self> {
        if !tail_current.is_finite() || tail_current <= 0.0 {
            return Err(GenError::Param(format!(
                "tail current {tail_current} A must be positive and finite"
            )));
        }
        let count = |dc: f64, per_device: f64| {
            ((dc * TAIL_FACTOR / per_device) - 1e-9).ceil().max(1.0) as u32
        };
        let device = Npn13G2::new(MAX_EMITTERS)?;
        GilbertCell::with_devices(
            tail_current,
            (
                device,
                count(Role::Quad.share(tail_current), QUAD_DEVICE_CURRENT),
            ),
            (
                device,
                count(Role::Data.share(tail_current), DATA_DEVICE_CURRENT),
            ),
        )
    }

    /// Explicit sizes: a device and the number of them in parallel at each quad position and
    /// each data position. The conducting quad position and data position each carry the
    /// whole tail in a held state.
    pub fn with_devices(
        tail_current: f64,
        (quad, quad_devices): (Npn13G2, u32),
        (data, data_devices): (Npn13G2, u32),
    ) -> Result<Self> {
        for (role, count) in [("quad", quad_devices), ("data", data_devices)] {
            if !(1..=MAX_DEVICES).contains(&count) {
                return Err(GenError::Param(format!(
                    "{count} {role} devices per position: the cell takes 1 to {MAX_DEVICES}"
                )));
            }
        }
        if !tail_current.is_finite() || tail_current <= 0.0 {
            return Err(GenError::Param(format!(
                "tail current {tail_current} A must be positive and finite"
            )));
        }
        quad.check_current(
            Role::Quad.share(tail_current) / quad_devices as f64,
            "quad device",
        )?;
        data.check_current(
            Role::Data.share(tail_current) / data_devices as f64,
            "data device",
        )?;
        Ok(GilbertCell {
            tail_current,
            quad,
            quad_devices,
            data,
            data_devices,
        })
    }

    pub fn tail_current(&self) -> f64 {
        self.tail_current
    }

    pub fn quad(&self) -> Npn13G2 {
        self.quad
    }

    pub fn data(&self) -> Npn13G2 {
        self.data
    }

    pub fn quad_devices(&self) -> u32 {
        self.quad_devices
    }

    pub fn data_devices(&self) -> u32 {
        self.data_devices
    }

    fn count(&self, role: Role) -> u32 {
        match role {
            Role::Quad => self.quad_devices,
            Role::Data => self.data_devices,
        }
    }

    fn device(&self, role: Role) -> Npn13G2 {
        match role {
            Role::Quad => self.quad,
            Role::Data => self.data,
        }
    }

    pub fn devices(&self) -> Vec<DeviceRequest> {
        let mut requests: Vec<DeviceRequest> = [self.quad, self.data]
            .iter()
            .map(|npn| DeviceRequest {
                name: npn.cell_name(),
                pcell: "npn13G2".to_string(),
                params: npn.pcell_params(),
            })
            .collect();
        requests.sort();
        requests.dedup();
        requests
    }

    pub fn netlist(&self) -> String {
        let mut text = format!(
            "* {CELL}, written by kemiq build: tail {:.2} mA, {} quad and {} data devices per position\n\
             .subckt {CELL} {}\n",
            self.tail_current * 1e3,
            self.quad_devices,
            self.data_devices,
            PORTS.join(" ")
        );
        for p in &POSITIONS {
            let npn = self.device(p.role);
            for index in 1..=self.count(p.role) {
                text.push_str(&format!(
                    "{}_{index} {} {} {} vss npn13G2 {}\n",
                    p.name,
                    p.collector,
                    p.base,
                    p.emitter,
                    npn.spice_params()
                ));
            }
        }
        text.push_str(&format!(".ends {CELL}\n"));
        text
    }

    fn views(&self, device_dir: &Path) -> Result<(DeviceView, DeviceView)> {
        let quad = DeviceView::load(device_dir, &self.quad.cell_name(), &["C", "B", "E"])?;
        let data = DeviceView::load(device_dir, &self.data.cell_name(), &["C", "B", "E"])?;
        Ok((quad, data))
    }

    /// Loads the device views from `device_dir`, places the devices and sizes every wire for
    /// `loads`, then hands the plan and its router to `body`.
    fn with_plan<T>(
        &self,
        device_dir: &Path,
        limits: &Limits,
        loads: &BranchLoads,
        body: impl FnOnce(&Plan, &Router) -> Result<T>,
    ) -> Result<T> {
        loads.validate()?;
        let (quad, data) = self.views(device_dir)?;
        let router = Router::new(limits);
        let plan = Plan::new(self, &quad, &data, &router, loads)?;
        body(&plan, &router)
    }

    /// Places the drawn devices from `device_dir` and routes every wire, tie and port, each
    /// sized for the DC of its branch.
    pub fn layout(
        &self,
        device_dir: &Path,
        limits: &Limits,
        loads: &BranchLoads,
    ) -> Result<GdsLibrary> {
        self.with_plan(device_dir, limits, loads, |plan, router| {
            let mut cell = CellBuilder::new(CELL);

            for device in &plan.devices {
                cell.instance(&device.view.name, device.dx, device.dy);
                let load = Load::new(device.current, device.heating());
                device
                    .stack
                    .draw(&mut cell, router, &load, &device.name())?;
                for crossing in plan.crossings(device)? {
                    let what = format!("{} {} TopVia2", device.name(), crossing.pin);
                    crossing.crossing.draw(&mut cell, router, &load, &what)?;
                }
                for stub in plan.stubs(device) {
                    cell.rect(METAL1.drawing, stub.metal);
                    cell.rect(layers::VIA1, stub.via);
                }
                route::substrate_tie(&mut cell, &device.stack.ring);
            }
            let rings: Vec<Ring> = plan.devices.iter().map(|d| d.stack.ring).collect();
            for bridge in route::ring_bridges(&rings) {
                cell.rect(METAL1.drawing, bridge);
            }

            for trunk in &plan.trunks {
                cell.rect(TOPMETAL2.drawing, trunk.rect);
            }
            for net_bar in &plan.bars {
                let load = Load::new(net_bar.current, plan.hottest_under(&net_bar.bar.rect));
                net_bar.bar.draw(&mut cell, router, &load, &net_bar.label)?;
            }
            for track in &plan.tracks {
                cell.rect(METAL2.drawing, track.rect);
            }
            for line in &plan.lines {
                cell.rect(line.metal.drawing, line.rect);
                for joint in &line.joints {
                    for (layer, rect) in joint {
                        cell.rect(*layer, *rect);
                    }
                }
            }
            for (metal, rect, name) in &plan.ports {
                cell.port(*metal, *rect, name);
            }

            let mut names = Vec::new();
            let mut structs = Vec::new();
            for view in plan.devices.iter().map(|device| device.view) {
                if !names.contains(&view.name) {
                    names.push(view.name.clone());
                    structs.extend(view.structs.iter().cloned());
                }
            }
            structs.push(cell.finish());
            Ok(kemiq_layout::cell::library(structs))
        })
    }

    /// Every DC path of the cell as `layout` draws it, for the current-density check: each
    /// device's collector, emitter and base from the PCell's contacts or vias up to the
    /// TopVia2 on its trunk, then each trunk, track and line at the current of the whole
    /// transistor that it serves.
    pub fn branches(
        &self,
        device_dir: &Path,
        limits: &Limits,
        loads: &BranchLoads,
    ) -> Result<Vec<Branch>> {
        self.with_plan(device_dir, limits, loads, |plan, _| {
            let mut branches = Vec::new();
            for device in &plan.devices {
                branches.extend(plan.pin_branches(device)?);
                branches.push(plan.base_branch(device, loads.current_gain)?);
            }
            branches.extend(plan.trunk_branches());
            branches.extend(plan.line_branches());
            Ok(branches)
        })
    }

    /// The paths from each quad pair to the ports that the wire-inductance check compares:
    /// each output from its two quad pairs, outp against outn, and each pair's emitters to
    /// its own tail port. A pair's connection is the mean height of its devices' TopVia2 on
    /// the trunk, which is where the trunk's pieces start.
    pub fn wire_paths(
        &self,
        device_dir: &Path,
        limits: &Limits,
        loads: &BranchLoads,
    ) -> Result<Vec<Comparison>> {
        let paths = self.port_paths(device_dir, limits, loads)?;
        let path = |group: &str, port: &str| {
            paths
                .iter()
                .find(|p| p.group == group && p.port == port)
                .map(|p| p.path.clone())
                .expect("port_paths gives every group's path")
        };
        Ok(vec![
            Comparison {
                label: "outp".into(),
                first: path("xq1", "outp"),
                second: path("xq3", "outp"),
            },
            Comparison {
                label: "outn".into(),
                first: path("xq2", "outn"),
                second: path("xq4", "outn"),
            },
            Comparison {
                label: "outp and outn".into(),
                first: path("xq1", "outp"),
                second: path("xq2", "outn"),
            },
            Comparison {
                label: "t1 and t2".into(),
                first: path("xq1 and xq2", "t1"),
                second: path("xq3 and xq4", "t2"),
            },
        ])
    }

    /// The centre line from each quad device group to its port, in the cell's coordinates,
    /// ending at the middle of the port: xq1 and xq3 to outp, xq2 and xq4 to outn, the
    /// emitters of xq1 and xq2 to t1 and of xq3 and xq4 to t2.
    pub fn port_paths(
        &self,
        device_dir: &Path,
        limits: &Limits,
        loads: &BranchLoads,
    ) -> Result<Vec<PortPath>> {
        self.with_plan(device_dir, limits, loads, |plan, _| {
            let metal = Conductor::TopMetal2;
            let centre = |span: (i32, i32)| (span.0 + span.1) / 2;
            let out_x = centre(plan.out_column);
            let port_x = (plan.out_port.x0 + plan.out_port.x1) / 2;
            let t_x = centre(plan.t_column);

            // up or down the trunk to the feed, then along the feed to the middle of the port
            let to_output = |group: &str, port: &str, y: i32, side: i32| PortPath {
                group: group.into(),
                port: port.into(),
                path: WirePath::new(
                    &format!("{group} to {port}"),
                    vec![
                        Piece::new(metal, (side * out_x, y), (side * out_x, plan.feed_y)),
                        Piece::new(
                            metal,
                            (side * out_x, plan.feed_y),
                            (side * port_x, plan.feed_y),
                        ),
                    ],
                ),
            };
            // along the trunk to its bar, then along the bar to the middle of the port
            let to_tail_port = |group: &str, port: &str, from: i32, to: i32| PortPath {
                group: group.into(),
                port: port.into(),
                path: WirePath::new(
                    &format!("{group} to {port}"),
                    vec![
                        Piece::new(metal, (t_x, from), (t_x, to)),
                        Piece::new(Conductor::TopMetal1, (t_x, to), (0, to)),
                    ],
                ),
            };
            let (c1, c2) = plan.collectors;
            let (e1, e2) = plan.emitters;
            let (p1, p2) = plan.t_ports;
            Ok(vec![
                to_output("xq1", "outp", c1, 1),
                to_output("xq3", "outp", c2, 1),
                to_output("xq2", "outn", c1, -1),
                to_output("xq4", "outn", c2, -1),
                to_tail_port("xq1 and xq2", "t1", e1, p1),
                to_tail_port("xq3 and xq4", "t2", e2, p2),
            ])
        })
    }
}

/// The centre line from a device group of the cell to one of its ports.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct PortPath {
    /// the quad devices whose pins the path starts from, as the netlist names them (xq1)
    pub group: String,
    pub port: String,
    pub path: WirePath,
}

impl GilbertCell {
    /// The DC path of every device pin that the wire-resistance estimate covers: each quad
    /// device's collector to its output port (output), each quad device's emitter to the
    /// middle of its t1 or t2 bar (emitter), and each data device's emitter to the tail port
    /// (tail). A path starts on the PCell's own metal, the collector bar under the strap Via1
    /// and the emitter fingers under the PCell's emitter Via1.
    pub fn resistance_paths(
        &self,
        device_dir: &Path,
        limits: &Limits,
        loads: &BranchLoads,
    ) -> Result<Vec<ResistancePath>> {
        self.with_plan(device_dir, limits, loads, |plan, _| {
            let mut paths = Vec::new();
            for device in &plan.devices {
                let crossings = plan.crossings(device)?;
                let pins: &[(&str, &str)] = match device.position.role {
                    Role::Quad => &[("C", "output"), ("E", "emitter")],
                    Role::Data => &[("E", "tail")],
                };
                for &(pin, group) in pins {
                    let mut found = crossings.iter().filter(|c| c.pin == pin);
                    let (Some(crossing), None) = (found.next(), found.next()) else {
                        return Err(GenError::Layout(format!(
                            "{} {pin} meets other than one trunk",
                            device.name()
                        )));
                    };
                    let region = crossing.crossing.region;
                    let net = device.net(pin);
                    let mut steps = stack_steps(&device.stack, pin, region);
                    steps.extend(plan.port_steps(net, region.center())?);
                    paths.push(ResistancePath {
                        label: format!("{} {} to {net}", device.name(), pin.to_lowercase()),
                        group: group.to_string(),
                        steps,
                    });
                }
            }
            Ok(paths)
        })
    }
}

/// The steps from the PCell's metal of `pin` up the device's stack to its TopMetal1 bar and
/// through the TopVia2 in `region` onto the trunk.
fn stack_steps(s: &DeviceStack, pin: &str, region: Rect) -> Vec<Step> {
    let mut steps = if pin == "C" {
        let (plate_x, low) = s.via1_region.center();
        let (_, high) = s.c_stack.center();
        vec![
            Step::new("strap Via1", cuts(Conductor::Via1, s.via1_region)),
            Step::new(
                "Metal2 plate",
                run(Conductor::Metal2, (plate_x, low), (plate_x, high)),
            ),
        ]
    } else {
        vec![Step::new(
            "PCell emitter Via1",
            cuts(Conductor::Via1, s.e_bar),
        )]
    };
    let (plate, row, bar) = if pin == "C" {
        (s.c_stack, s.tv1_c, s.tm1_c)
    } else {
        (s.e_stack, s.tv1_e, s.tm1_e)
    };
    for layer in [Conductor::Via2, Conductor::Via3, Conductor::Via4] {
        steps.push(Step::new(
            &format!("{} stack", layer.name()),
            cuts(layer, plate),
        ));
    }
    steps.push(Step::new("TopVia1 row", cuts(Conductor::TopVia1, bar)));
    steps.push(Step::new(
        "TopMetal1 bar",
        Element::Collect {
            layer: Conductor::TopMetal1,
            y: bar.center().1,
            feed: (row.x0, row.x1),
            drain: (region.x0, region.x1),
        },
    ));
    steps.push(Step::new("TopVia2", cuts(Conductor::TopVia2, region)));
    steps
}

fn run(layer: Conductor, from: (i32, i32), to: (i32, i32)) -> Element {
    Element::Run(Piece::new(layer, from, to))
}

fn cuts(layer: Conductor, region: Rect) -> Element {
    Element::Cuts { layer, region }
}

/// Most devices per transistor that the cell draws.
pub const MAX_DEVICES: u32 = 8;

const GRID: i32 = route::GRID;
const VIA: i32 = layers::VIA_SIZE;

/// One npn13G2 placed, with its shapes in the cell's coordinates.
struct Placed<'a> {
    position: &'static Position,
    index: u32,
    view: &'a DeviceView,
    dx: i32,
    dy: i32,
    stack: DeviceStack,
    /// DC collector current at the tail current times the tail factor
    current: f64,
    vce: f64,
    thermal_resistance: f64,
}

impl Placed<'_> {
    fn name(&self) -> String {
        format!("{}_{}", self.position.name, self.index)
    }

    /// The net of pin C or E.
    fn net(&self, pin: &str) -> &'static str {
        if pin == "C" {
            self.position.collector
        } else {
            self.position.emitter
        }
    }

    fn rise(&self) -> f64 {
        self.thermal_resistance * self.current * self.vce
    }

    fn heating(&self) -> Heating {
        Heating::Device {
            name: self.name(),
            current: self.current,
            vce: self.vce,
            thermal_resistance: self.thermal_resistance,
        }
    }
}

struct PinCrossing {
    pin: &'static str,
    crossing: Crossing,
}

struct Trunk {
    label: String,
    net: &'static str,
    rect: Rect,
    current: f64,
    /// where the check measures the trunk at its whole current
    probes: Vec<(String, Probe)>,
}

struct Track {
    label: String,
    net: &'static str,
    rect: Rect,
    current: f64,
    probe_y: i32,
}

/// A horizontal line that joins base tracks, with the cuts at each joint.
struct Line {
    label: String,
    net: &'static str,
    metal: layers::Metal,
    rect: Rect,
    current: f64,
    probe_x: i32,
    joints: Vec<Vec<(Layer, Rect)>>,
}

impl Line {
    /// Runs the line past its outermost cut by an endcap, to the ends of its Metal2 pads.
    fn reach_pads(&mut self) {
        for (layer, rect) in self.joints.iter().flatten() {
            if *layer == METAL2.drawing {
                self.rect.x0 = self.rect.x0.min(rect.x0);
                self.rect.x1 = self.rect.x1.max(rect.x1);
            }
        }
    }
}

/// The placement and every wire of the cell, shared by the layout, the branch list and the
/// wire paths.
struct Plan<'a> {
    devices: Vec<Placed<'a>>,
    trunks: Vec<Trunk>,
    tracks: Vec<Track>,
    lines: Vec<Line>,
    ports: Vec<Port>,
    quad_tracks: (Rect, Rect),
    data_track: Rect,
    /// the height where each output trunk meets its port
    feed_y: i32,
    out_column: (i32, i32),
    out_port: Rect,
    t_column: (i32, i32),
    /// mean heights of the TopVia2 of the quad on t1 and of the quad on t2, on the
    /// collector bars and on the emitter bars
    collectors: (i32, i32),
    emitters: (i32, i32),
    /// the middle heights of the t1 and t2 bars
    t_ports: (i32, i32),
    bars: Vec<NetBar>,
}

type Port = (layers::Metal, Rect, &'static str);

/// A TopMetal1 bar that joins the trunks of one net.
struct NetBar {
    label: String,
    net: &'static str,
    bar: Bar,
    current: f64,
    probe_x: i32,
}

impl<'a> Plan<'a> {
    /// Places the devices, then sizes and routes the trunks, bars, base tracks, lines and
    /// ports in turn, each step refusing what does not fit.
    fn new(
        cell: &GilbertCell,
        quad: &'a DeviceView,
        data: &'a DeviceView,
        router: &Router,
        loads: &BranchLoads,
    ) -> Result<Plan<'a>> {
        let placement = Placement::new(cell, quad, data, router, loads)?;
        let columns = Columns::new(&placement, router)?;
        let base_tracks = BaseTracks::new(&placement, router)?;
        let (output, mut trunks) = output_trunks(&placement, &columns)?;
        let tails = TailTrunks::new(&placement, &columns)?;
        let (mut tracks, mut lines) = quad_bases(&placement, &base_tracks, tails.y_top, router)?;
        let (data_tracks, data_lines, mut ports) = data_bases(&placement, &base_tracks, router)?;
        tracks.extend(data_tracks);
        lines.extend(data_lines);
        ports.extend(trunk_ports(
            &placement,
            &columns,
            &output,
            &tails,
            &base_tracks,
        ));
        for line in &mut lines {
            line.reach_pads();
        }
        trunks.extend(tails.trunks);
        Ok(Plan {
            devices: placement.devices,
            trunks,
            tracks,
            lines,
            ports,
            quad_tracks: (base_tracks.inner, base_tracks.outer),
            data_track: base_tracks.data,
            feed_y: output.feed_y,
            out_column: columns.out,
            out_port: output.port,
            t_column: columns.t,
            collectors: (output.heights[0], output.heights[1]),
            emitters: tails.emitters,
            t_ports: (
                tails.y_top - BAR_HEIGHT / 2,
                tails.y_bottom + BAR_HEIGHT / 2,
            ),
            bars: tails.bars,
        })
    }

    /// The hottest device under `rect`, or the die where none is.
    fn hottest_under(&self, rect: &Rect) -> Heating {
        self.devices
            .iter()
            .filter(|d| d.stack.bbox.intersection(rect).is_some())
            .fold(None, |best: Option<&Placed>, d| match best {
                Some(b) if b.rise() >= d.rise() => Some(b),
                _ => Some(d),
            })
            .map_or(Heating::Die, Placed::heating)
    }

    /// Where the device's TopMetal1 bars meet the trunks of their nets.
    fn crossings(&self, device: &Placed) -> Result<Vec<PinCrossing>> {
        let s = &device.stack;
        let (c_net, e_net) = (device.position.collector, device.position.emitter);
        let mut found = Vec::new();
        for (pin, bar, net) in [("C", s.tm1_c, c_net), ("E", s.tm1_e, e_net)] {
            let mut crossings: Vec<Crossing> = self
                .trunks
                .iter()
                .filter(|t| t.net == net)
                .filter_map(|t| Crossing::of(bar, t.rect))
                .collect();
            crossings.sort_by_key(|c| c.region.x0);
            if crossings.is_empty() {
                return Err(GenError::Layout(format!(
                    "{} {pin} bar meets no trunk of {net}",
                    device.name()
                )));
            }
            found.extend(
                crossings
                    .into_iter()
                    .map(|crossing| PinCrossing { pin, crossing }),
            );
        }
        Ok(found)
    }

    /// Metal1 from the base bar to the device's base track, and the Via1 onto the track.
    fn stubs(&self, device: &Placed) -> Vec<Stub> {
        let s = &device.stack;
        let (inner, outer) = self.quad_tracks;
        let track = match (device.position.role, device.position.upper) {
            (Role::Data, _) => self.data_track,
            (Role::Quad, true) => outer,
            (Role::Quad, false) => inner,
        };
        let left_track = match device.position.side {
            Side::Right => Rect::new(-track.x1, 0, -track.x0, 0),
            _ => track,
        };
        let make = |track: Rect| base_stub(s.b_bar, (track.x0, track.x1));
        match device.position.side {
            // the data devices sit on the axis and take a stub on each side
            Side::Centre => [left_track, mirror(left_track)]
                .into_iter()
                .map(make)
                .collect(),
            _ => vec![make(left_track)],
        }
    }

    /// The collector and the emitter of `device` from the PCell up to the TopVia2 on their
    /// trunks.
    fn pin_branches(&self, device: &Placed) -> Result<Vec<Branch>> {
        let own = device.heating();
        let s = &device.stack;
        let crossings = self.crossings(device)?;
        let mut branches = Vec::new();
        for pin in ["C", "E"] {
            let crossing = crossings
                .iter()
                .find(|c| c.pin == pin)
                .ok_or_else(|| GenError::Layout(format!("{} {pin} has no trunk", device.name())))?;
            let mut sections = if pin == "C" {
                s.collector_sections(&own)
            } else {
                s.emitter_sections(&own)
            };
            sections.extend(crossing.crossing.sections(&own));
            branches.push(Branch {
                name: format!("{}.{}", device.name(), pin.to_lowercase()),
                net: device.net(pin).to_string(),
                current: device.current,
                sections,
            });
        }
        Ok(branches)
    }

    /// The base of `device` from the PCell's contacts to the Via1 of its stub, at the
    /// collector current over `current_gain`.
    fn base_branch(&self, device: &Placed, current_gain: f64) -> Result<Branch> {
        let own = device.heating();
        let s = &device.stack;
        let stub = self
            .stubs(device)
            .into_iter()
            .next()
            .ok_or_else(|| GenError::Layout(format!("{} has no base stub", device.name())))?;
        // across the base bar just inside the stub that feeds it
        let beside = if stub.via.x0 < s.b_bar.x0 {
            s.b_bar.x0 + 4 * ENDCAP
        } else {
            s.b_bar.x1 - 4 * ENDCAP
        };
        Ok(Branch {
            name: format!("{}.b", device.name()),
            net: device.position.base.to_string(),
            current: device.current / current_gain,
            sections: vec![
                route::section(
                    "contact bars",
                    route::cuts_probe(Conductor::Cont, s.b_bar),
                    &own,
                ),
                route::section(
                    "pin bar",
                    Probe::Line {
                        layer: Conductor::Metal1,
                        from: (beside, s.b_bar.y0 - GRID),
                        to: (beside, s.b_bar.y1 + GRID),
                    },
                    &own,
                ),
                route::section(
                    "stub Via1",
                    route::cuts_probe(Conductor::Via1, stub.via),
                    &own,
                ),
            ],
        })
    }

    /// Each trunk at each of its probes, then each bar.
    fn trunk_branches(&self) -> Vec<Branch> {
        let mut branches = Vec::new();
        for trunk in &self.trunks {
            for (label, probe) in &trunk.probes {
                branches.push(Branch {
                    name: format!("{} {label}", trunk.label),
                    net: trunk.net.to_string(),
                    current: trunk.current,
                    sections: vec![route::section(
                        label,
                        probe.clone(),
                        &self.hottest_under(&trunk.rect),
                    )],
                });
            }
        }
        for net_bar in &self.bars {
            let heating = self.hottest_under(&net_bar.bar.rect);
            branches.push(Branch {
                name: net_bar.label.clone(),
                net: net_bar.net.to_string(),
                current: net_bar.current,
                sections: net_bar.bar.sections(net_bar.probe_x, &heating),
            });
        }
        branches
    }

    /// Each base track, then each line with the cuts of its joints.
    fn line_branches(&self) -> Vec<Branch> {
        let mut branches = Vec::new();
        for track in &self.tracks {
            branches.push(Branch {
                name: format!("{} track", track.label),
                net: track.net.to_string(),
                current: track.current,
                sections: vec![route::section(
                    "track",
                    route::across_vertical(Conductor::Metal2, track.rect, track.probe_y),
                    &self.hottest_under(&track.rect),
                )],
            });
        }
        for line in &self.lines {
            let conductor = if line.metal == METAL3 {
                Conductor::Metal3
            } else {
                Conductor::Metal4
            };
            let mut sections = vec![route::section(
                "line",
                route::across_horizontal(conductor, line.rect, line.probe_x),
                &self.hottest_under(&line.rect),
            )];
            for (index, joint) in line.joints.iter().enumerate() {
                let region = joint
                    .iter()
                    .map(|(_, r)| *r)
                    .reduce(|a, b| a.union(&b))
                    .unwrap_or(line.rect);
                sections.extend(route::joint_sections(
                    &format!("joint {}", index + 1),
                    joint,
                    &self.hottest_under(&region),
                ));
            }
            branches.push(Branch {
                name: format!("{} line", line.label),
                net: line.net.to_string(),
                current: line.current,
                sections,
            });
        }
        branches
    }

    fn port(&self, name: &str) -> Result<Rect> {
        self.ports
            .iter()
            .find(|(_, _, n)| *n == name)
            .map(|(_, rect, _)| *rect)
            .ok_or_else(|| GenError::Layout(format!("no port {name}")))
    }

    /// The steps of a resistance path from the TopVia2 at (`x`, `y`) along the trunk of `net`
    /// to its port: to the feed and along it for an output, to the bar and along it to the
    /// middle for t1 and t2, and to the middle of the port for the tail.
    fn port_steps(&self, net: &str, (x, y): (i32, i32)) -> Result<Vec<Step>> {
        let end = match net {
            "outp" | "outn" => self.feed_y,
            "t1" => self.t_ports.0,
            "t2" => self.t_ports.1,
            "tail" => self.port("tail")?.center().1,
            other => return Err(GenError::Layout(format!("no port path for {other}"))),
        };
        let mut steps = Vec::new();
        if end != y {
            steps.push(Step::new(
                "trunk",
                run(Conductor::TopMetal2, (x, y), (x, end)),
            ));
        }
        match net {
            "outp" | "outn" => {
                let (port_x, _) = self.port(net)?.center();
                steps.push(Step::new(
                    "feed",
                    run(Conductor::TopMetal2, (x, end), (port_x, end)),
                ));
            }
            "t1" | "t2" => {
                let crossing = self
                    .bars
                    .iter()
                    .filter(|b| b.net == net)
                    .flat_map(|b| &b.bar.crossings)
                    .find(|c| c.region.x0 <= x && x <= c.region.x1)
                    .ok_or_else(|| GenError::Layout(format!("the {net} trunk meets no bar")))?;
                steps.push(Step::new(
                    "bar TopVia2",
                    cuts(Conductor::TopVia2, crossing.region),
                ));
                steps.push(Step::new(
                    "t bar",
                    run(Conductor::TopMetal1, (x, end), (0, end)),
                ));
            }
            _ => {}
        }
        Ok(steps)
    }
}

/// The devices in their rows, with the DC of each transistor and what heats the wires over
/// them.
struct Placement<'a> {
    devices: Vec<Placed<'a>>,
    rows: Rows,
    /// rows of each quad position and of each data position
    quad_rows: i32,
    data_rows: i32,
    cell: GilbertCell,
    loads: BranchLoads,
    /// the hottest device, which every trunk, track and line is sized for
    wire_heating: Heating,
}

impl<'a> Placement<'a> {
    /// Rows from the bottom: xq6, the quad on t2, the quad on t1, xq5, so that both quad
    /// pairs sit about the height where the output trunks meet their ports.
    fn new(
        cell: &GilbertCell,
        quad: &'a DeviceView,
        data: &'a DeviceView,
        router: &Router,
        loads: &BranchLoads,
    ) -> Result<Placement<'a>> {
        let quad_stack = DeviceStack::of(quad)?;
        let data_stack = DeviceStack::of(data)?;
        let rows = Rows::new(&[quad.bbox, data.bbox])?;
        let (q, d) = (cell.quad_devices as i32, cell.data_devices as i32);
        if d < 2 {
            return Err(GenError::Layout(
                "each data line runs between two rows of its data transistor".into(),
            ));
        }
        let mut devices = Vec::new();
        for position in &POSITIONS {
            let (view, stack) = match position.role {
                Role::Quad => (quad, quad_stack),
                Role::Data => (data, data_stack),
            };
            let first_row = match (position.role, position.upper) {
                (Role::Data, false) => 0,
                (Role::Quad, false) => d,
                (Role::Quad, true) => d + q,
                (Role::Data, true) => d + 2 * q,
            };
            let count = cell.count(position.role);
            let (vce, thermal_resistance) = loads.of(position.role);
            let current = position.role.share(cell.tail_current) * loads.tail_factor / count as f64;
            let offsets = rows.offsets(view.bbox, position.side, first_row, count)?;
            for (index, (dx, dy)) in (1..).zip(offsets) {
                devices.push(Placed {
                    position,
                    index,
                    view,
                    dx,
                    dy,
                    stack: stack.shifted(dx, dy),
                    current,
                    vce,
                    thermal_resistance,
                });
            }
        }
        for device in &devices {
            let load = Load::new(device.current, device.heating());
            device.stack.check_pcell(router, &load, &device.name())?;
        }
        let hottest = devices.iter().map(Placed::rise).fold(0.0, f64::max);
        let wire_heating = devices
            .iter()
            .find(|p| p.rise() == hottest)
            .expect("a device")
            .heating();
        Ok(Placement {
            devices,
            rows,
            quad_rows: q,
            data_rows: d,
            cell: *cell,
            loads: *loads,
            wire_heating,
        })
    }

    /// DC of one whole transistor of `role`.
    fn transistor(&self, role: Role) -> f64 {
        role.share(self.cell.tail_current) * self.loads.tail_factor
    }

    fn base_current(&self, role: Role) -> f64 {
        self.transistor(role) / self.loads.current_gain
    }

    /// `current` in metal over the hottest device.
    fn load(&self, current: f64) -> Load {
        Load::new(current, self.wire_heating.clone())
    }

    /// The current of one device of `role` in metal over the hottest device.
    fn device_load(&self, role: Role) -> Load {
        let device = self
            .devices
            .iter()
            .find(|p| p.position.role == role)
            .expect("a device of each role");
        self.load(device.current)
    }

    fn row(&self, row: i32) -> &DeviceStack {
        let bottom = self.rows.bottom(row);
        &self
            .devices
            .iter()
            .find(|p| p.stack.bbox.y0 == bottom)
            .expect("every row holds a device")
            .stack
    }

    fn of(&self, name: &'static str) -> impl Iterator<Item = &Placed<'a>> + '_ {
        self.devices.iter().filter(move |p| p.position.name == name)
    }

    fn first(&self, name: &'static str) -> &DeviceStack {
        &self
            .of(name)
            .next()
            .expect("a device of each position")
            .stack
    }

    /// One TopMetal1 bar of each device of a position.
    fn bars(&self, name: &'static str, bar: fn(&DeviceStack) -> Rect) -> Vec<Rect> {
        self.of(name).map(|p| bar(&p.stack)).collect()
    }

    fn left_edge(&self) -> i32 {
        self.devices
            .iter()
            .map(|p| p.stack.bbox.x0)
            .min()
            .unwrap_or(0)
    }

    /// The lowest and the highest edge of the base bars of a position.
    fn stub_rows(&self, name: &'static str) -> (i32, i32) {
        self.of(name)
            .map(|p| (p.stack.b_bar.y0, p.stack.b_bar.y1))
            .fold((i32::MAX, i32::MIN), |(a, b), (y0, y1)| {
                (a.min(y0), b.max(y1))
            })
    }

    /// Free channel on Metal3 and Metal4 above row `lower`, between its collector plate and
    /// the emitter plate of the row above.
    fn channel(&self, lower: i32) -> (i32, i32) {
        let below = self.row(lower).c_stack.y1 + layers::WIDE_METAL_SPACE;
        let above = self.row(lower + 1).e_stack.y0 - layers::WIDE_METAL_SPACE;
        (below, above)
    }

    /// The pad and cuts where a base track meets a line that carries `current`.
    fn joint(
        &self,
        router: &Router,
        track: (i32, i32),
        line: (i32, i32),
        leftward: bool,
        through_metal3: bool,
        current: f64,
    ) -> Result<Vec<(Layer, Rect)>> {
        Ok(route::joint(
            router,
            track,
            line,
            leftward,
            through_metal3,
            &self.load(current),
            "base joint",
        )?)
    }
}

/// TopMetal2 trunk columns (x0, x1) of the left half.
struct Columns {
    tail: (i32, i32),
    t: (i32, i32),
    out: (i32, i32),
}

impl Columns {
    /// Each column wide enough for its current and for the TopVia2 of its crossings: the
    /// tail's on the axis, t1 and t2 beside it over the data collectors and the quad
    /// emitters, and the output's at the outer end of the quad's collector bars.
    fn new(placement: &Placement, router: &Router) -> Result<Columns> {
        let width = |crossing: Load, current: f64, what: &str| {
            route::trunk_width(router, &crossing, &placement.load(current), what)
        };
        let heavier = |a: Load, b: Load| if a.current >= b.current { a } else { b };
        let tail_width = width(
            placement.device_load(Role::Data),
            placement.transistor(Role::Data),
            "tail trunk",
        )?;
        let t_width = width(
            heavier(
                placement.device_load(Role::Quad),
                placement.device_load(Role::Data),
            ),
            placement.transistor(Role::Data),
            "t1 and t2 trunks",
        )?;
        let out_width = width(
            placement.device_load(Role::Quad),
            placement.transistor(Role::Quad),
            "output trunks",
        )?;
        let tail = (-snap_up(tail_width / 2), snap_up(tail_width / 2));
        let t = (
            tail.0 - layers::TOPMETAL2_SPACE - t_width,
            tail.0 - layers::TOPMETAL2_SPACE,
        );
        let left_quad = placement.first("xq1");
        let centre = placement.first("xq5");
        let out_x0 = left_quad.tm1_c.x0 + layers::TOPVIA2_ENCLOSURE;
        let out = (out_x0, out_x0 + out_width);
        let inside = |span: (i32, i32), bar: Rect| {
            span.0 >= bar.x0 + layers::TOPVIA2_ENCLOSURE
                && span.1 <= bar.x1 - layers::TOPVIA2_ENCLOSURE
        };
        if out.1 + layers::TOPMETAL2_SPACE > t.0
            || !inside(t, left_quad.tm1_e)
            || !inside(t, centre.tm1_c)
            || !inside(tail, centre.tm1_e)
        {
            return Err(GenError::Layout(
                "the devices are too narrow for five TopMetal2 trunks".into(),
            ));
        }
        Ok(Columns { tail, t, out })
    }
}

/// Metal2 base tracks of the left half, by their x spans.
struct BaseTracks {
    outer: Rect,
    inner: Rect,
    data: Rect,
}

impl BaseTracks {
    /// Tracks inside each ring beside the ends of the pins, the upper quad's on the outer
    /// side and the lower quad's on the inner side, at one distance from the collector straps
    /// so that each LO phase sees both outputs alike.
    fn new(placement: &Placement, router: &Router) -> Result<BaseTracks> {
        let pins_x0 = |stack: &DeviceStack| stack.c_bar.x0.min(stack.e_bar.x0);
        let pins_x1 = |stack: &DeviceStack| stack.c_bar.x1.max(stack.e_bar.x1);
        let room = ENDCAP + layers::WIDE_METAL_SPACE;
        let left_quad = placement.first("xq1");
        let centre = placement.first("xq5");
        let quad_ring = left_quad.ring.inner;
        let track_width = |role: Role, what: &str| {
            router.strap_width(
                Conductor::Metal2,
                &placement.load(placement.base_current(role)),
                TRACK_WIDTH,
                TRACK_WIDTH,
                what,
            )
        };
        let quad_track = track_width(Role::Quad, "quad base track")?;
        let data_track = track_width(Role::Data, "data base track")?;
        let outer_x1 = pins_x0(left_quad) - TRACK_CLEARANCE;
        let outer = Rect::new(outer_x1 - quad_track, 0, outer_x1, 0);
        let inner_x0 = pins_x1(left_quad) + TRACK_CLEARANCE;
        let inner = Rect::new(inner_x0, 0, inner_x0 + quad_track, 0);
        let data_x1 = pins_x0(centre) - TRACK_CLEARANCE;
        let data = Rect::new(data_x1 - data_track, 0, data_x1, 0);
        if outer.x0 - room < quad_ring.x0
            || inner.x1 + room > quad_ring.x1
            || data.x0 - room < centre.ring.inner.x0
        {
            return Err(GenError::Layout(
                "no room for the base tracks inside the rings".into(),
            ));
        }
        Ok(BaseTracks { outer, inner, data })
    }
}

fn across_trunk(rect: Rect, y: i32) -> Probe {
    route::across_vertical(Conductor::TopMetal2, rect, y)
}

/// The outp trunk over the collector bars of the left quad, fed from its port halfway
/// between the quad pairs, and the outn trunk mirrored.
fn output_trunks(placement: &Placement, columns: &Columns) -> Result<(FedTrunk, Vec<Trunk>)> {
    let output = FedTrunk::new(
        columns.out,
        [
            &placement.bars("xq1", |s| s.tm1_c),
            &placement.bars("xq3", |s| s.tm1_c),
        ],
        placement.left_edge(),
    )?;
    let (q, d) = (placement.quad_rows, placement.data_rows);
    let feed = output.feed;
    let probe_y = feed.y1 + (placement.row(d + q).tm1_c.y0 - feed.y1) / 2;
    let feed_x = (output.port.x0 + output.port.x1) / 2;
    let current = placement.transistor(Role::Quad);
    let trunk = |net: &'static str, rect: Rect, feed: Rect, x: i32| Trunk {
        label: net.to_string(),
        net,
        rect,
        current,
        probes: vec![
            ("trunk".to_string(), across_trunk(rect, probe_y)),
            (
                "feed".to_string(),
                route::across_horizontal(Conductor::TopMetal2, feed, x),
            ),
        ],
    };
    let trunks = vec![
        trunk("outp", output.trunk, feed, feed_x),
        trunk("outn", mirror(output.trunk), mirror(feed), -feed_x),
    ];
    Ok((output, trunks))
}

/// The t1, t2 and tail trunks, and the TopMetal1 bars that join the t1 trunks and the t2
/// trunks.
struct TailTrunks {
    trunks: Vec<Trunk>,
    bars: Vec<NetBar>,
    /// the top of the t1 bar and the bottom of the t2 bar
    y_top: i32,
    y_bottom: i32,
    /// mean heights of the emitter bars of the quad on t1 and of the quad on t2
    emitters: (i32, i32),
}

impl TailTrunks {
    /// The bars run along the top and bottom edges, each as far from its quad pair as the
    /// other, clear of the devices' TopMetal1 bars.
    fn new(placement: &Placement, columns: &Columns) -> Result<TailTrunks> {
        let (q, d) = (placement.quad_rows, placement.data_rows);
        let row = |row: i32| placement.row(row);
        let emitters_t1 = mean_height(&placement.bars("xq1", |s| s.tm1_e))?;
        let emitters_t2 = mean_height(&placement.bars("xq3", |s| s.tm1_e))?;
        let top_row = 2 * q + 2 * d - 1;
        let lowest_top = row(top_row).tm1_c.y1 + layers::TOPMETAL1_SPACE + BAR_HEIGHT;
        let highest_bottom = row(0).tm1_e.y0 - layers::TOPMETAL1_SPACE - BAR_HEIGHT;
        let y_bottom = snap(emitters_t2 + emitters_t1 - lowest_top).min(highest_bottom);
        let y_top = emitters_t2 + emitters_t1 - y_bottom;

        let (t, tail) = (columns.t, columns.tail);
        let span = |x: (i32, i32), y0: i32, y1: i32| Rect::new(x.0, y0, x.1, y1);
        let t1_rect = span(t, row(d + q).tm1_e.y0, y_top);
        let t2_rect = span(t, y_bottom, row(d + q - 1).tm1_e.y1);
        let tail_rect = span(tail, y_bottom, row(top_row).tm1_e.y1);
        let between = |lower: Rect, upper: Rect| (lower.y1 + upper.y0) / 2;
        let probe_t1 = between(row(d + 2 * q - 1).tm1_e, row(d + 2 * q).tm1_c);
        let probe_t2 = between(row(d - 1).tm1_c, row(d).tm1_e);
        let probe_tail = between(row(d + q - 1).tm1_c, row(d + q).tm1_e);

        let current = placement.transistor(Role::Data);
        let mut trunks = Vec::new();
        for (net, rect, y) in [("t1", t1_rect, probe_t1), ("t2", t2_rect, probe_t2)] {
            for (side, rect) in [("left", rect), ("right", mirror(rect))] {
                trunks.push(Trunk {
                    label: format!("{net} {side}"),
                    net,
                    rect,
                    current,
                    probes: vec![("trunk".to_string(), across_trunk(rect, y))],
                });
            }
        }
        trunks.push(Trunk {
            label: "tail".to_string(),
            net: "tail",
            rect: tail_rect,
            current,
            probes: vec![("trunk".to_string(), across_trunk(tail_rect, probe_tail))],
        });

        // the even-mode inductors carry no DC, but each bar is a path in parallel with the
        // data devices' collector bars, so it is held to the quad transistor of one side
        let t1_bar = Rect::new(t.0, y_top - BAR_HEIGHT, -t.0, y_top);
        let t2_bar = Rect::new(t.0, y_bottom, -t.0, y_bottom + BAR_HEIGHT);
        let mut bars = Vec::new();
        for (label, net, rect) in [("t1 bar", "t1", t1_bar), ("t2 bar", "t2", t2_bar)] {
            let joined: Vec<Rect> = trunks
                .iter()
                .filter(|trunk| trunk.net == net)
                .map(|trunk| trunk.rect)
                .collect();
            bars.push(NetBar {
                label: label.to_string(),
                net,
                bar: Bar::joining(rect, &joined, &format!("the {label}"))?,
                current: placement.transistor(Role::Quad),
                probe_x: (t.1 + tail.0) / 2,
            });
        }
        Ok(TailTrunks {
            trunks,
            bars,
            y_top,
            y_bottom,
            emitters: (emitters_t1, emitters_t2),
        })
    }
}

/// The quad base tracks and the LO lines that cross between the two quads: lop from the
/// upper left to the lower right, lon from the upper right to the lower left.
fn quad_bases(
    placement: &Placement,
    base_tracks: &BaseTracks,
    y_top: i32,
    router: &Router,
) -> Result<(Vec<Track>, Vec<Line>)> {
    let (q, d) = (placement.quad_rows, placement.data_rows);
    let (low, high) = placement.channel(d + q - 1);
    let middle = snap((low + high) / 2);
    let lon_y = (middle - 200 - LINE_WIDTH, middle - 200);
    let lop_y = (middle + 200, middle + 200 + LINE_WIDTH);
    if lon_y.0 < low || lop_y.1 > high {
        return Err(GenError::Layout(
            "no room for the LO lines between the quads".into(),
        ));
    }
    let (_, xq1_high) = placement.stub_rows("xq1");
    let (xq3_low, xq3_high) = placement.stub_rows("xq3");
    let (outer, inner) = (base_tracks.outer, base_tracks.inner);
    let quad_base = placement.base_current(Role::Quad);
    let tl = Rect::new(outer.x0, lop_y.0, outer.x1, y_top);
    let bl = Rect::new(inner.x0, xq3_low - 2 * ENDCAP, inner.x1, lon_y.1);
    let upper_probe = (xq1_high + y_top) / 2;
    let lower_probe = (xq3_low + xq3_high) / 2;
    let mut tracks = Vec::new();
    for (label, net, rect, probe_y) in [
        ("xq1 base", "lop", tl, upper_probe),
        (
            "xq2 base",
            "lon",
            mirror(Rect::new(outer.x0, lon_y.0, outer.x1, y_top)),
            upper_probe,
        ),
        ("xq3 base", "lon", bl, lower_probe),
        (
            "xq4 base",
            "lop",
            mirror(Rect::new(inner.x0, xq3_low - 2 * ENDCAP, inner.x1, lop_y.1)),
            lower_probe,
        ),
    ] {
        tracks.push(Track {
            label: label.into(),
            net,
            rect,
            current: quad_base,
            probe_y,
        });
    }
    let joint = |track: (i32, i32), line: (i32, i32), leftward: bool| {
        placement.joint(router, track, line, leftward, false, quad_base)
    };
    // both lines run the full width, so that each passes under outp and outn alike
    let line_edge = outer.x0 - (VIA + layers::VIA_PITCH + 2 * ENDCAP - outer.width());
    let lop = Line {
        label: "lop".into(),
        net: "lop",
        metal: METAL3,
        rect: Rect::new(line_edge, lop_y.0, -line_edge, lop_y.1),
        current: quad_base,
        probe_x: (outer.x1 - inner.x1) / 2,
        joints: vec![
            joint((outer.x0, outer.x1), lop_y, true)?,
            joint((-inner.x1, -inner.x0), lop_y, true)?,
        ],
    };
    let lon = Line {
        label: "lon".into(),
        net: "lon",
        metal: METAL3,
        rect: Rect::new(line_edge, lon_y.0, -line_edge, lon_y.1),
        current: quad_base,
        probe_x: (inner.x1 - outer.x1) / 2,
        joints: vec![
            joint((inner.x0, inner.x1), lon_y, false)?,
            joint((-outer.x1, -outer.x0), lon_y, false)?,
        ],
    };
    Ok((tracks, vec![lop, lon]))
}

/// The data base tracks on both sides of xq5 and of xq6, each pair joined to a Metal4 line
/// that reaches both edges, with the ap port at the left edge and the an port at the right.
fn data_bases(
    placement: &Placement,
    base_tracks: &BaseTracks,
    router: &Router,
) -> Result<(Vec<Track>, Vec<Line>, Vec<Port>)> {
    let (q, d) = (placement.quad_rows, placement.data_rows);
    let data_track = base_tracks.data;
    let left_edge = placement.left_edge();
    let data_base = placement.base_current(Role::Data);
    let upper_data = d + 2 * q;
    let (mut tracks, mut lines, mut ports) = (Vec::new(), Vec::new(), Vec::new());
    for (position, net, lower) in [("xq5", "ap", upper_data + d - 2), ("xq6", "an", 0)] {
        let (low_stub, high_stub) = placement.stub_rows(position);
        let (c0, c1) = placement.channel(lower);
        let middle = snap((c0 + c1) / 2);
        let line_y = (middle - LINE_WIDTH / 2, middle + LINE_WIDTH / 2);
        if line_y.0 < c0 || line_y.1 > c1 {
            return Err(GenError::Layout(format!("no room for the {net} line")));
        }
        let y0 = (low_stub - 2 * ENDCAP).min(line_y.0 - ENDCAP);
        let y1 = (high_stub + 2 * ENDCAP).max(line_y.1 + ENDCAP);
        let left = Rect::new(data_track.x0, y0, data_track.x1, y1);
        for (side, rect) in [("left", left), ("right", mirror(left))] {
            tracks.push(Track {
                label: format!("{position} base {side}"),
                net,
                rect,
                current: data_base,
                probe_y: (low_stub + high_stub) / 2 + placement.rows.pitch() / 2,
            });
        }
        let joint = |track: (i32, i32), leftward: bool| {
            placement.joint(router, track, line_y, leftward, true, data_base)
        };
        lines.push(Line {
            label: net.into(),
            net,
            metal: METAL4,
            rect: Rect::new(left_edge, line_y.0, -left_edge, line_y.1),
            current: data_base,
            probe_x: (data_track.x0 + left_edge) / 2,
            joints: vec![
                joint((data_track.x0, data_track.x1), true)?,
                joint((-data_track.x1, -data_track.x0), false)?,
            ],
        });
        let port = if net == "ap" {
            Rect::new(left_edge, line_y.0, left_edge + PORT_LENGTH, line_y.1)
        } else {
            Rect::new(-left_edge - PORT_LENGTH, line_y.0, -left_edge, line_y.1)
        };
        ports.push((METAL4, port, net));
    }
    Ok((tracks, lines, ports))
}

/// The ports of the output trunks, the t1 and t2 bars, the tail trunk, the quad base tracks
/// and the substrate ring.
fn trunk_ports(
    placement: &Placement,
    columns: &Columns,
    output: &FedTrunk,
    tails: &TailTrunks,
    base_tracks: &BaseTracks,
) -> Vec<Port> {
    let mut ports = vec![
        (TOPMETAL2, output.port, "outp"),
        (TOPMETAL2, mirror(output.port), "outn"),
    ];
    ports.extend(
        tails
            .bars
            .iter()
            .map(|net_bar| (TOPMETAL1, net_bar.bar.rect, net_bar.net)),
    );
    let (tail, y_bottom, y_top) = (columns.tail, tails.y_bottom, tails.y_top);
    ports.push((
        TOPMETAL2,
        Rect::new(tail.0, y_bottom, tail.1, y_bottom + PORT_LENGTH),
        "tail",
    ));
    let outer = base_tracks.outer;
    let lop_port = Rect::new(outer.x0, y_top - PORT_LENGTH, outer.x1, y_top);
    ports.push((METAL2, lop_port, "lop"));
    ports.push((METAL2, mirror(lop_port), "lon"));
    let first = placement.devices[0].stack.ring;
    ports.push((
        METAL1,
        Rect::new(
            first.outer.x0,
            first.inner.y0,
            first.inner.x0,
            first.inner.y1,
        ),
        "vss",
    ));
    ports
}
