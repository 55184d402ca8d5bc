use std::path::Path;

use gds21::GdsLibrary;

use crate::cell::CellBuilder;
use crate::current::{Branch, Conductor, Heating, Probe, Section};
use crate::device::{DeviceRequest, DeviceView, Ring};
use crate::error::{GenError, Result};
use crate::geom::Rect;
use crate::layers::{self, Layer, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2};
use crate::npn::{Npn13G2, MAX_EMITTERS};
use crate::wires::{Comparison, Piece, WirePath};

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

// TopMetal2 trunks and their spacing
const TRUNK_WIDTH: i32 = 4000;
// TopMetal1 bar over each collector and emitter, tall enough for one row of TopVia2
const BAR_HEIGHT: i32 = 1900;
// Metal2 base tracks and the Metal3 and Metal4 lines that join them
const TRACK_WIDTH: i32 = 300;
const TRACK_CLEARANCE: i32 = 425;
const LINE_WIDTH: i32 = 300;
const PORT_LENGTH: i32 = 2000;
const ENDCAP: i32 = 50;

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

    fn validate(&self) -> Result<()> {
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

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Column {
    Left,
    Right,
    Centre,
}

/// One transistor of the Gilbert cell, drawn as several npn13G2 in parallel.
struct Position {
    name: &'static str,
    role: Role,
    column: Column,
    /// on the t1 side of the cell, above its middle
    upper: bool,
    collector: &'static str,
    base: &'static str,
    emitter: &'static str,
}

// The quad sits in four blocks with outp on the left and outn on the right, so the cell is
// mirrored about its vertical axis with outp and outn, lop and lon exchanged. The data pair
// sits on that axis between the quad halves, xq5 next to the t1 half and xq6 next to t2.
const POSITIONS: [Position; 6] = [
    Position {
        name: "xq1",
        role: Role::Quad,
        column: Column::Left,
        upper: true,
        collector: "outp",
        base: "lop",
        emitter: "t1",
    },
    Position {
        name: "xq2",
        role: Role::Quad,
        column: Column::Right,
        upper: true,
        collector: "outn",
        base: "lon",
        emitter: "t1",
    },
    Position {
        name: "xq3",
        role: Role::Quad,
        column: Column::Left,
        upper: false,
        collector: "outp",
        base: "lon",
        emitter: "t2",
    },
    Position {
        name: "xq4",
        role: Role::Quad,
        column: Column::Right,
        upper: false,
        collector: "outn",
        base: "lop",
        emitter: "t2",
    },
    Position {
        name: "xq5",
        role: Role::Data,
        column: Column::Centre,
        upper: true,
        collector: "t1",
        base: "ap",
        emitter: "tail",
    },
    Position {
        name: "xq6",
        role: Role::Data,
        column: Column::Centre,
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

    /// Places the drawn devices from `device_dir` and draws every wire, tie and port.
    pub fn layout(&self, device_dir: &Path) -> Result<GdsLibrary> {
        let (quad, data) = self.views(device_dir)?;
        let plan = Plan::new(self, &quad, &data)?;
        let mut cell = CellBuilder::new(CELL);

        for device in &plan.devices {
            cell.instance(&device.view.name, device.dx, device.dy);
            let s = &device.stack;
            cell.rects(layers::VIA1, &s.via1_region.cut_array(VIA, VIA_PITCH, GRID));
            cell.rect(METAL2.drawing, s.c_plate);
            for (metal, via) in [
                (METAL3, layers::VIA2),
                (METAL4, layers::VIA3),
                (METAL5, layers::VIA4),
            ] {
                cell.rect(metal.drawing, s.c_stack);
                cell.rect(metal.drawing, s.e_stack);
                cell.rects(
                    via,
                    &s.c_stack.shrunk(ENDCAP).cut_array(VIA, VIA_PITCH, GRID),
                );
                cell.rects(
                    via,
                    &s.e_stack.shrunk(ENDCAP).cut_array(VIA, VIA_PITCH, GRID),
                );
            }
            for (bar, row) in [(s.tm1_c, s.tv1_c), (s.tm1_e, s.tv1_e)] {
                cell.rect(TOPMETAL1.drawing, bar);
                cell.rects(
                    layers::TOPVIA1,
                    &row.cut_array(layers::TOPVIA1_SIZE, layers::TOPVIA1_PITCH, GRID),
                );
            }
            for crossing in plan.crossings(device)? {
                cell.rects(layers::TOPVIA2, &topvia2_cuts(&crossing.region));
            }
            for stub in plan.stubs(device) {
                cell.rect(METAL1.drawing, stub.metal);
                cell.rect(layers::VIA1, stub.via);
            }
            substrate_tie(&mut cell, &device.ring());
        }
        for bridge in plan.ring_bridges() {
            cell.rect(METAL1.drawing, bridge);
        }

        for trunk in &plan.trunks {
            cell.rect(TOPMETAL2.drawing, trunk.rect);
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
        for view in [&quad, &data] {
            if !names.contains(&view.name) {
                names.push(view.name.clone());
                structs.extend(view.structs.iter().cloned());
            }
        }
        structs.push(cell.finish());
        Ok(crate::cell::library(structs))
    }

    /// Every DC path of the cell as `layout` draws it, for the current-density check: each
    /// device's collector, emitter and base from the PCell's contacts or vias up to the
    /// TopVia2 on its trunk, then each trunk, track and line at the current of the whole
    /// position.
    pub fn branches(&self, device_dir: &Path, loads: &BranchLoads) -> Result<Vec<Branch>> {
        loads.validate()?;
        let (quad, data) = self.views(device_dir)?;
        let plan = Plan::new(self, &quad, &data)?;
        let position_current = |role: Role| role.share(self.tail_current) * loads.tail_factor;
        let device_current = |role: Role| position_current(role) / self.count(role) as f64;
        // the output trunks and the LO paths serve one quad transistor, the rest the whole tail
        let net_current = |net: &str| match net {
            "outp" | "outn" | "lop" | "lon" => position_current(Role::Quad),
            _ => position_current(Role::Data),
        };
        let heating = |device: &Placed| {
            let (vce, thermal_resistance) = loads.of(device.position.role);
            Heating::Device {
                name: device.name(),
                current: device_current(device.position.role),
                vce,
                thermal_resistance,
            }
        };
        let rise = |device: &Placed| {
            let (vce, thermal_resistance) = loads.of(device.position.role);
            thermal_resistance * device_current(device.position.role) * vce
        };
        let hottest_under = |rect: &Rect| {
            plan.devices
                .iter()
                .filter(|d| d.bbox().intersection(rect).is_some())
                .fold(None, |best: Option<&Placed>, d| match best {
                    Some(b) if rise(b) >= rise(d) => Some(b),
                    _ => Some(d),
                })
                .map_or(Heating::Die, heating)
        };
        let section = |label: &str, probe: Probe, heating: &Heating| Section {
            label: label.to_string(),
            probe,
            heating: heating.clone(),
        };
        let cuts = |layer: Conductor, region: Rect| Probe::Cuts { layer, region };

        let mut branches = Vec::new();
        for device in &plan.devices {
            let own = heating(device);
            let s = &device.stack;
            let current = device_current(device.position.role);
            let crossings = plan.crossings(device)?;
            for pin in ["C", "E"] {
                let crossing = crossings.iter().find(|c| c.pin == pin).ok_or_else(|| {
                    GenError::Layout(format!("{} {pin} has no trunk", device.name()))
                })?;
                let mut sections = Vec::new();
                let (plate, bar) = if pin == "C" {
                    let middle = (s.c_bar.y0 + s.c_bar.y1) / 2;
                    sections.push(section(
                        "contact bars",
                        cuts(Conductor::Cont, s.c_bar),
                        &own,
                    ));
                    sections.push(section(
                        "pin bar",
                        Probe::Line {
                            layer: Conductor::Metal1,
                            from: (s.c_bar.x0, middle),
                            to: (s.c_bar.x1, middle),
                        },
                        &own,
                    ));
                    sections.push(section(
                        "strap Via1",
                        cuts(Conductor::Via1, s.via1_region),
                        &own,
                    ));
                    (s.c_stack, s.tm1_c)
                } else {
                    sections.push(section(
                        "emitter Via1",
                        cuts(Conductor::Via1, s.e_bar),
                        &own,
                    ));
                    (s.e_stack, s.tm1_e)
                };
                for layer in [Conductor::Via2, Conductor::Via3, Conductor::Via4] {
                    sections.push(section(
                        &format!("{} stack", layer.name()),
                        cuts(layer, plate),
                        &own,
                    ));
                }
                sections.push(section("TopVia1 row", cuts(Conductor::TopVia1, bar), &own));
                // the bar's current reaches the trunk from both ends, the longer one taken whole
                let region = crossing.region;
                let x = if bar.x1 - region.x1 >= region.x0 - bar.x0 {
                    region.x1 + GRID
                } else {
                    region.x0 - GRID
                };
                sections.push(section(
                    "TopMetal1 bar",
                    Probe::Line {
                        layer: Conductor::TopMetal1,
                        from: (x, bar.y0 - GRID),
                        to: (x, bar.y1 + GRID),
                    },
                    &own,
                ));
                sections.push(section("TopVia2", cuts(Conductor::TopVia2, region), &own));
                let net = if pin == "C" {
                    device.position.collector
                } else {
                    device.position.emitter
                };
                branches.push(Branch {
                    name: format!("{}.{}", device.name(), pin.to_lowercase()),
                    net: net.to_string(),
                    current,
                    sections,
                });
            }

            let stub =
                plan.stubs(device).into_iter().next().ok_or_else(|| {
                    GenError::Layout(format!("{} has no base stub", device.name()))
                })?;
            // across the base bar just inside the stub that feeds it
            let beside = if stub.via.x0 < s.b_bar.x0 {
                s.b_bar.x0 + 4 * ENDCAP
            } else {
                s.b_bar.x1 - 4 * ENDCAP
            };
            branches.push(Branch {
                name: format!("{}.b", device.name()),
                net: device.position.base.to_string(),
                current: current / loads.current_gain,
                sections: vec![
                    section("contact bars", cuts(Conductor::Cont, s.b_bar), &own),
                    section(
                        "pin bar",
                        Probe::Line {
                            layer: Conductor::Metal1,
                            from: (beside, s.b_bar.y0 - GRID),
                            to: (beside, s.b_bar.y1 + GRID),
                        },
                        &own,
                    ),
                    section("stub Via1", cuts(Conductor::Via1, stub.via), &own),
                ],
            });
        }

        // trunks, tracks and lines carry the whole position
        for trunk in &plan.trunks {
            if let Some(y) = trunk.probe_y {
                branches.push(Branch {
                    name: format!("{} trunk", trunk.label),
                    net: trunk.net.to_string(),
                    current: net_current(trunk.net),
                    sections: vec![section(
                        "trunk",
                        Probe::Line {
                            layer: Conductor::TopMetal2,
                            from: (trunk.rect.x0 - GRID, y),
                            to: (trunk.rect.x1 + GRID, y),
                        },
                        &hottest_under(&trunk.rect),
                    )],
                });
            }
        }
        for track in &plan.tracks {
            let y = track.probe_y;
            branches.push(Branch {
                name: format!("{} track", track.label),
                net: track.net.to_string(),
                current: net_current(track.net) / loads.current_gain,
                sections: vec![section(
                    "track",
                    Probe::Line {
                        layer: Conductor::Metal2,
                        from: (track.rect.x0 - GRID, y),
                        to: (track.rect.x1 + GRID, y),
                    },
                    &hottest_under(&track.rect),
                )],
            });
        }
        for line in &plan.lines {
            let x = line.probe_x;
            let conductor = if line.metal == METAL3 {
                Conductor::Metal3
            } else {
                Conductor::Metal4
            };
            let mut sections = vec![section(
                "line",
                Probe::Line {
                    layer: conductor,
                    from: (x, line.rect.y0 - GRID),
                    to: (x, line.rect.y1 + GRID),
                },
                &hottest_under(&line.rect),
            )];
            for (index, joint) in line.joints.iter().enumerate() {
                for (layer, conductor) in [
                    (layers::VIA2, Conductor::Via2),
                    (layers::VIA3, Conductor::Via3),
                ] {
                    let region = joint
                        .iter()
                        .filter(|(l, _)| *l == layer)
                        .map(|(_, r)| *r)
                        .reduce(|a, b| a.union(&b));
                    if let Some(region) = region {
                        sections.push(section(
                            &format!("joint {} {}", index + 1, conductor.name()),
                            cuts(conductor, region),
                            &hottest_under(&region),
                        ));
                    }
                }
            }
            branches.push(Branch {
                name: format!("{} line", line.label),
                net: line.net.to_string(),
                current: net_current(line.net) / loads.current_gain,
                sections,
            });
        }
        Ok(branches)
    }

    /// Paths on TopMetal2 from the mean height of each quad transistor's TopVia2 crossings
    /// along its trunk to the port, for the wire-inductance check. The t1 path turns at the
    /// t1 bar to reach the bar's centre. The right half mirrors the left, so t1 and t2 are
    /// compared on the left.
    pub fn wire_paths(&self, device_dir: &Path) -> Result<Vec<Comparison>> {
        let (quad, data) = self.views(device_dir)?;
        let plan = Plan::new(self, &quad, &data)?;
        let port = |name: &str| {
            plan.ports
                .iter()
                .find(|(_, _, port)| *port == name)
                .map(|(_, rect, _)| rect.center())
                .ok_or_else(|| GenError::Layout(format!("no port {name}")))
        };
        let crossing = |position: &str, pin: &str| -> Result<(i32, i32)> {
            let mut centres = Vec::new();
            for device in plan.devices.iter().filter(|d| d.position.name == position) {
                let crossings = plan.crossings(device)?;
                centres.extend(
                    crossings
                        .iter()
                        .filter(|c| c.pin == pin)
                        .map(|c| c.region.center()),
                );
            }
            let x = centres
                .first()
                .map(|c| c.0)
                .ok_or_else(|| GenError::Layout(format!("{position} {pin} meets no trunk")))?;
            if centres.iter().any(|c| c.0 != x) {
                return Err(GenError::Layout(format!(
                    "{position} {pin} meets more than one trunk"
                )));
            }
            let sum: i64 = centres.iter().map(|c| i64::from(c.1)).sum();
            Ok((x, (sum / centres.len() as i64) as i32))
        };
        let path = |position: &str, pin: &str, port_name: &str| -> Result<WirePath> {
            let from = crossing(position, pin)?;
            let to = port(port_name)?;
            let corner = (from.0, to.1);
            let mut pieces = vec![Piece::new(Conductor::TopMetal2, from, corner)];
            if corner != to {
                pieces.push(Piece::new(Conductor::TopMetal2, corner, to));
            }
            Ok(WirePath::new(&format!("{position} to {port_name}"), pieces))
        };
        let comparison = |label: &str, first: WirePath, second: WirePath| Comparison {
            label: label.to_string(),
            first,
            second,
        };
        Ok(vec![
            comparison("outp", path("xq1", "C", "outp")?, path("xq3", "C", "outp")?),
            comparison("outn", path("xq2", "C", "outn")?, path("xq4", "C", "outn")?),
            comparison(
                "t1 and t2",
                path("xq1", "E", "t1")?,
                path("xq3", "E", "t2")?,
            ),
        ])
    }
}

/// Most devices per position that the cell draws.
pub const MAX_DEVICES: u32 = 8;

const GRID: i32 = layers::GRID;
const VIA: i32 = layers::VIA_SIZE;
const VIA_PITCH: i32 = layers::VIA_PITCH;

fn mirror(rect: Rect) -> Rect {
    Rect::new(-rect.x1, rect.y0, -rect.x0, rect.y1)
}

fn snap(value: i32) -> i32 {
    value.div_euclid(GRID) * GRID
}

fn topvia2_cuts(region: &Rect) -> Vec<Rect> {
    region.shrunk(layers::TOPVIA2_ENCLOSURE).cut_array(
        layers::TOPVIA2_SIZE,
        layers::TOPVIA2_PITCH,
        GRID,
    )
}

/// What the layout draws on one device, in the device's own coordinates.
#[derive(Clone, Copy, Debug)]
struct Stack {
    bbox: Rect,
    ring: Ring,
    c_bar: Rect,
    b_bar: Rect,
    e_bar: Rect,
    /// Metal2 strap from the collector bar up to the via stack under the TopVia1 row
    c_plate: Rect,
    /// Metal3 to Metal5 plates and the Via2 to Via4 arrays between them, kept under the
    /// TopVia1 rows and away from each other to hold the collector-emitter coupling down
    c_stack: Rect,
    e_stack: Rect,
    via1_region: Rect,
    tv1_c: Rect,
    tv1_e: Rect,
    tm1_c: Rect,
    tm1_e: Rect,
}

impl Stack {
    fn of(view: &DeviceView) -> Result<Stack> {
        let fail = |reason: &str| GenError::Layout(format!("device {}: {reason}", view.name));
        let ring = view.ring.ok_or_else(|| fail("no substrate ring"))?;
        let (_, c_bar) = view.pin("C")?;
        let (_, b_bar) = view.pin("B")?;
        let (_, e_bar) = view.pin("E")?;
        if !(b_bar.y1 < e_bar.y0 && e_bar.y1 < c_bar.y0) {
            return Err(fail("pins are not B, E and C from the bottom"));
        }
        let axis = view.bbox.x0 + view.bbox.x1;
        let symmetric = [c_bar, b_bar, e_bar, ring.outer, ring.inner]
            .iter()
            .all(|r| r.x0 + r.x1 == axis);
        if !symmetric {
            return Err(fail(
                "pins and ring are not symmetric about the device's centre",
            ));
        }

        let e_middle = snap((e_bar.y0 + e_bar.y1) / 2);
        let half = layers::TOPVIA1_SIZE / 2;
        let tv1_e = Rect::new(
            e_bar.x0 + layers::TOPVIA1_ENCLOSURE,
            e_middle - half,
            e_bar.x1 - layers::TOPVIA1_ENCLOSURE,
            e_middle + half,
        );
        if tv1_e.y0 - e_bar.y0 < layers::TOPVIA1_BELOW
            || e_bar.y1 - tv1_e.y1 < layers::TOPVIA1_BELOW
        {
            return Err(fail("emitter bar too narrow for a TopVia1 row"));
        }
        let tm1_e = Rect::new(
            e_bar.x0,
            e_middle - BAR_HEIGHT / 2,
            e_bar.x1,
            e_middle + BAR_HEIGHT / 2,
        );
        let tm1_c_y0 = tm1_e.y1 + layers::TOPMETAL1_SPACE;
        let tm1_c = Rect::new(c_bar.x0, tm1_c_y0, c_bar.x1, tm1_c_y0 + BAR_HEIGHT);
        let tv1_c = Rect::new(
            c_bar.x0 + layers::TOPVIA1_ENCLOSURE,
            tm1_c_y0 + layers::TOPVIA1_ENCLOSURE,
            c_bar.x1 - layers::TOPVIA1_ENCLOSURE,
            tm1_c_y0 + layers::TOPVIA1_ENCLOSURE + layers::TOPVIA1_SIZE,
        );
        let c_plate = Rect::new(
            c_bar.x0,
            c_bar.y0.max(e_bar.y1 + layers::WIDE_METAL_SPACE),
            c_bar.x1,
            tv1_c.y1 + layers::TOPVIA1_BELOW,
        );
        if c_plate.y0 + VIA + 20 > c_bar.y1 {
            return Err(fail("collector bar leaves no room for Via1"));
        }
        let via1_region = Rect::new(
            c_bar.x0 + ENDCAP,
            c_plate.y0 + 10,
            c_bar.x1 - ENDCAP,
            c_bar.y1 - 10,
        );
        let two_rows = VIA + VIA_PITCH + 2 * ENDCAP;
        let c_stack = Rect::new(c_plate.x0, c_plate.y1 - two_rows, c_plate.x1, c_plate.y1);
        let e_stack = Rect::new(
            e_bar.x0,
            e_bar.y0,
            e_bar.x1,
            (tv1_e.y1 + layers::TOPVIA1_BELOW).max(e_bar.y0 + two_rows),
        );
        if c_stack.y0 < c_plate.y0 || e_stack.y1 > e_bar.y1 {
            return Err(fail("no room for two rows of vias under a TopVia1 row"));
        }

        // the next row's emitter bar must clear this row's collector bar on TopMetal1
        let pitch = view.bbox.height();
        if tm1_c.y1 + layers::TOPMETAL1_SPACE > tm1_e.y0 + pitch {
            return Err(fail("rows too close for the TopMetal1 bars"));
        }
        Ok(Stack {
            bbox: view.bbox,
            ring,
            c_bar,
            b_bar,
            e_bar,
            c_plate,
            c_stack,
            e_stack,
            via1_region,
            tv1_c,
            tv1_e,
            tm1_c,
            tm1_e,
        })
    }

    fn shifted(&self, dx: i32, dy: i32) -> Stack {
        let s = |r: Rect| r.shifted(dx, dy);
        Stack {
            bbox: s(self.bbox),
            ring: Ring {
                outer: s(self.ring.outer),
                inner: s(self.ring.inner),
            },
            c_bar: s(self.c_bar),
            b_bar: s(self.b_bar),
            e_bar: s(self.e_bar),
            c_plate: s(self.c_plate),
            c_stack: s(self.c_stack),
            e_stack: s(self.e_stack),
            via1_region: s(self.via1_region),
            tv1_c: s(self.tv1_c),
            tv1_e: s(self.tv1_e),
            tm1_c: s(self.tm1_c),
            tm1_e: s(self.tm1_e),
        }
    }
}

/// One npn13G2 placed, with its shapes in the cell's coordinates.
struct Placed<'a> {
    position: &'static Position,
    index: u32,
    view: &'a DeviceView,
    dx: i32,
    dy: i32,
    stack: Stack,
}

impl Placed<'_> {
    fn name(&self) -> String {
        format!("{}_{}", self.position.name, self.index)
    }

    fn bbox(&self) -> Rect {
        self.stack.bbox
    }

    fn ring(&self) -> Ring {
        self.stack.ring
    }
}

struct Crossing {
    pin: &'static str,
    region: Rect,
}

struct Stub {
    metal: Rect,
    via: Rect,
}

struct Trunk {
    label: String,
    net: &'static str,
    rect: Rect,
    /// where the check measures the trunk at the whole position's current
    probe_y: Option<i32>,
}

struct Track {
    label: String,
    net: &'static str,
    rect: Rect,
    probe_y: i32,
}

/// A horizontal line that joins base tracks, with the cuts at each joint.
struct Line {
    label: String,
    net: &'static str,
    metal: layers::Metal,
    rect: Rect,
    probe_x: i32,
    joints: Vec<Vec<(Layer, Rect)>>,
}

/// The placement and every wire of the cell, shared by the layout and the branch list.
struct Plan<'a> {
    devices: Vec<Placed<'a>>,
    trunks: Vec<Trunk>,
    tracks: Vec<Track>,
    lines: Vec<Line>,
    ports: Vec<(layers::Metal, Rect, &'static str)>,
    quad_tracks: (Rect, Rect),
    data_track: Rect,
}

impl<'a> Plan<'a> {
    fn new(cell: &GilbertCell, quad: &'a DeviceView, data: &'a DeviceView) -> Result<Plan<'a>> {
        let quad_stack = Stack::of(quad)?;
        let data_stack = Stack::of(data)?;
        let pitch = quad.bbox.height();
        if data.bbox.height() != pitch {
            return Err(GenError::Layout(
                "quad and data devices differ in height".into(),
            ));
        }
        let (q, d) = (cell.quad_devices as i32, cell.data_devices as i32);

        // rows from the bottom: lower quad, xq6, xq5, upper quad
        let mut devices = Vec::new();
        for position in &POSITIONS {
            let (view, stack) = match position.role {
                Role::Quad => (quad, quad_stack),
                Role::Data => (data, data_stack),
            };
            let first_row = match (position.role, position.upper) {
                (Role::Quad, false) => 0,
                (Role::Data, false) => q,
                (Role::Data, true) => q + d,
                (Role::Quad, true) => q + 2 * d,
            };
            let dx = match position.column {
                Column::Left => -view.bbox.x1,
                Column::Right => -view.bbox.x0,
                Column::Centre => -(view.bbox.x0 + view.bbox.x1) / 2,
            };
            for index in 0..cell.count(position.role) {
                let dy = (first_row + index as i32) * pitch - view.bbox.y0;
                devices.push(Placed {
                    position,
                    index: index + 1,
                    view,
                    dx,
                    dy,
                    stack: stack.shifted(dx, dy),
                });
            }
        }
        let row_of = |row: i32| {
            devices
                .iter()
                .find(|p| p.stack.bbox.y0 == row * pitch)
                .expect("every row holds a device")
        };
        let left_quad = devices
            .iter()
            .find(|p| p.position.column == Column::Left)
            .expect("a left quad device");
        let centre = devices
            .iter()
            .find(|p| p.position.column == Column::Centre)
            .expect("a data device");

        // TopMetal2 trunk columns of the left half
        let tail = (-TRUNK_WIDTH / 2, TRUNK_WIDTH / 2);
        let t = (
            tail.0 - layers::TOPMETAL2_SPACE - TRUNK_WIDTH,
            tail.0 - layers::TOPMETAL2_SPACE,
        );
        let out_x0 = left_quad.stack.tm1_c.x0 + layers::TOPVIA2_ENCLOSURE;
        let out = (out_x0, out_x0 + TRUNK_WIDTH);
        let inside = |span: (i32, i32), bar: Rect| {
            span.0 >= bar.x0 + layers::TOPVIA2_ENCLOSURE
                && span.1 <= bar.x1 - layers::TOPVIA2_ENCLOSURE
        };
        if out.1 + layers::TOPMETAL2_SPACE > t.0
            || !inside(t, left_quad.stack.tm1_e)
            || !inside(t, centre.stack.tm1_c)
            || !inside(tail, centre.stack.tm1_e)
        {
            return Err(GenError::Layout(
                "the devices are too narrow for five TopMetal2 trunks".into(),
            ));
        }

        // Metal2 base tracks inside each ring beside the ends of the pins, the upper quad's
        // on the outer side and the lower quad's on the inner side, at one distance from the
        // collector straps so that each LO phase sees both outputs alike
        let pins_x0 = |stack: &Stack| stack.c_bar.x0.min(stack.e_bar.x0);
        let pins_x1 = |stack: &Stack| stack.c_bar.x1.max(stack.e_bar.x1);
        let room = ENDCAP + layers::WIDE_METAL_SPACE;
        let quad_ring = left_quad.stack.ring.inner;
        let outer_x1 = pins_x0(&left_quad.stack) - TRACK_CLEARANCE;
        let outer = Rect::new(outer_x1 - TRACK_WIDTH, 0, outer_x1, 0);
        let inner_x0 = pins_x1(&left_quad.stack) + TRACK_CLEARANCE;
        let inner = Rect::new(inner_x0, 0, inner_x0 + TRACK_WIDTH, 0);
        let data_x1 = pins_x0(&centre.stack) - TRACK_CLEARANCE;
        let data_track = Rect::new(data_x1 - TRACK_WIDTH, 0, data_x1, 0);
        if outer.x0 - room < quad_ring.x0
            || inner.x1 + room > quad_ring.x1
            || data_track.x0 - room < centre.stack.ring.inner.x0
        {
            return Err(GenError::Layout(
                "no room for the base tracks inside the rings".into(),
            ));
        }

        let mut trunks = Vec::new();
        let mut tracks = Vec::new();
        let mut lines = Vec::new();
        let mut ports = Vec::new();

        // free channel on Metal3 and Metal4 above row `lower`, between its collector plate
        // and the emitter plate of the row above
        let channel = |lower: i32| {
            let below = row_of(lower).stack.c_stack.y1 + layers::WIDE_METAL_SPACE;
            let above = row_of(lower + 1).stack.e_stack.y0 - layers::WIDE_METAL_SPACE;
            (below, above)
        };
        let top_bar = row_of(2 * q + 2 * d - 1).stack.tm1_c.y1;
        let y_top = top_bar + layers::TOPVIA2_ENCLOSURE + PORT_LENGTH;
        let y_bottom = 0;

        // TopMetal2 trunks
        let lowest = |row: i32| row_of(row).stack.tm1_c.y0;
        let span = |x: (i32, i32), y0: i32, y1: i32| Rect::new(x.0, y0, x.1, y1);
        let out_rect = span(out, lowest(0), y_top);
        let t1_rect = span(t, lowest(q + d), y_top);
        let t2_rect = span(t, y_bottom, row_of(q + d - 1).stack.tm1_c.y1);
        // the tail runs to just below the t1 port, so that it runs beside t1 as far as beside t2
        let tail_rect = span(
            tail,
            y_bottom,
            y_top - PORT_LENGTH - layers::TOPMETAL2_SPACE,
        );
        let above_top_quad = top_bar + GRID;
        let between_t1 =
            (row_of(q + 2 * d - 1).stack.tm1_c.y1 + row_of(q + 2 * d).stack.tm1_e.y0) / 2;
        let between_t2 = (row_of(q - 1).stack.tm1_c.y1 + row_of(q).stack.tm1_e.y0) / 2;
        let between_data = (row_of(q + d - 1).stack.tm1_c.y1 + row_of(q + d).stack.tm1_e.y0) / 2;
        for (label, net, rect, probe_y) in [
            ("outp", "outp", out_rect, Some(above_top_quad)),
            ("t1 left", "t1", t1_rect, Some(between_t1)),
            ("t2 left", "t2", t2_rect, Some(between_t2)),
        ] {
            trunks.push(Trunk {
                label: label.to_string(),
                net,
                rect,
                probe_y,
            });
            trunks.push(Trunk {
                label: label.replace("left", "right").replace("outp", "outn"),
                net: if net == "outp" { "outn" } else { net },
                rect: mirror(rect),
                probe_y,
            });
        }
        trunks.push(Trunk {
            label: "tail".to_string(),
            net: "tail",
            rect: tail_rect,
            probe_y: Some(between_data),
        });
        let u_bar = Rect::new(t.0, y_top - PORT_LENGTH, -t.0, y_top);
        trunks.push(Trunk {
            label: "t1 port".to_string(),
            net: "t1",
            rect: u_bar,
            probe_y: None,
        });

        // LO lines cross above the lower quad: lop from the upper left to the lower right,
        // lon from the upper right to the lower left
        let (low, high) = channel(q - 1);
        let middle = snap((low + high) / 2);
        let lon_y = (middle - 200 - LINE_WIDTH, middle - 200);
        let lop_y = (middle + 200, middle + 200 + LINE_WIDTH);
        if lon_y.0 < low || lop_y.1 > high {
            return Err(GenError::Layout(
                "no room for the LO lines above the lower quad".into(),
            ));
        }
        let stub_rows = |position: &str| {
            devices
                .iter()
                .filter(|p| p.position.name == position)
                .map(|p| (p.stack.b_bar.y0, p.stack.b_bar.y1))
                .fold((i32::MAX, i32::MIN), |(a, b), (y0, y1)| {
                    (a.min(y0), b.max(y1))
                })
        };
        let (xq1_low, _) = stub_rows("xq1");
        let (_, xq3_high) = stub_rows("xq3");
        let (xq3_low, _) = stub_rows("xq3");
        let x_span = |r: Rect| (r.x0, r.x1);
        let tl = Rect::new(outer.x0, lop_y.0, outer.x1, y_top);
        let bl = Rect::new(inner.x0, xq3_low - 2 * ENDCAP, inner.x1, lon_y.1);
        tracks.push(Track {
            label: "xq1 base".into(),
            net: "lop",
            rect: tl,
            probe_y: xq1_low - 4 * ENDCAP,
        });
        tracks.push(Track {
            label: "xq2 base".into(),
            net: "lon",
            rect: Rect::new(-outer.x1, lon_y.0, -outer.x0, y_top),
            probe_y: xq1_low - 4 * ENDCAP,
        });
        tracks.push(Track {
            label: "xq3 base".into(),
            net: "lon",
            rect: bl,
            probe_y: (xq3_high + lon_y.0) / 2,
        });
        tracks.push(Track {
            label: "xq4 base".into(),
            net: "lop",
            rect: Rect::new(-inner.x1, xq3_low - 2 * ENDCAP, -inner.x0, lop_y.1),
            probe_y: (xq3_high + lon_y.0) / 2,
        });
        // two cuts at each joint, on a Metal2 pad that reaches away from the other track
        let joint = |track: (i32, i32), line: (i32, i32), leftward: bool, via3: bool| {
            let reach = VIA + VIA_PITCH + 2 * ENDCAP - (track.1 - track.0);
            let pad = if leftward {
                Rect::new(track.0 - reach, line.0, track.1, line.1)
            } else {
                Rect::new(track.0, line.0, track.1 + reach, line.1)
            };
            let cuts = Rect::new(pad.x0 + ENDCAP, pad.y0, pad.x1 - ENDCAP, pad.y1)
                .cut_array(VIA, VIA_PITCH, GRID);
            let mut shapes = vec![(METAL2.drawing, pad)];
            shapes.extend(cuts.iter().map(|c| (layers::VIA2, *c)));
            if via3 {
                shapes.push((METAL3.drawing, pad));
                shapes.extend(cuts.iter().map(|c| (layers::VIA3, *c)));
            }
            shapes
        };
        // both lines run the full width, so that each passes over outp and outn alike
        let line_edge = outer.x0 - (VIA + VIA_PITCH + 2 * ENDCAP - TRACK_WIDTH);
        lines.push(Line {
            label: "lop".into(),
            net: "lop",
            metal: METAL3,
            rect: Rect::new(line_edge, lop_y.0, -line_edge, lop_y.1),
            probe_x: (outer.x1 - inner.x1) / 2,
            joints: vec![
                joint(x_span(outer), lop_y, true, false),
                joint((-inner.x1, -inner.x0), lop_y, true, false),
            ],
        });
        lines.push(Line {
            label: "lon".into(),
            net: "lon",
            metal: METAL3,
            rect: Rect::new(line_edge, lon_y.0, -line_edge, lon_y.1),
            probe_x: (inner.x1 - outer.x1) / 2,
            joints: vec![
                joint(x_span(inner), lon_y, false, false),
                joint((-outer.x1, -outer.x0), lon_y, false, false),
            ],
        });

        // data base tracks on both sides, joined to a Metal4 line that reaches both edges
        let left_edge = devices.iter().map(|p| p.stack.bbox.x0).min().unwrap_or(0);
        for (position, net, lower) in [
            (
                "xq5",
                "ap",
                if d >= 2 { q + 2 * d - 2 } else { q + 2 * d - 1 },
            ),
            ("xq6", "an", if d >= 2 { q } else { q - 1 }),
        ] {
            let (low_stub, high_stub) = stub_rows(position);
            let (c0, c1) = channel(lower);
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
                    probe_y: (low_stub + high_stub) / 2 + pitch / 2,
                });
            }
            lines.push(Line {
                label: net.into(),
                net,
                metal: METAL4,
                rect: Rect::new(left_edge, line_y.0, -left_edge, line_y.1),
                probe_x: (data_track.x0 + left_edge) / 2,
                joints: vec![
                    joint(x_span(data_track), line_y, true, true),
                    joint((-data_track.x1, -data_track.x0), line_y, false, true),
                ],
            });
            let port = if net == "ap" {
                Rect::new(left_edge, line_y.0, left_edge + PORT_LENGTH, line_y.1)
            } else {
                Rect::new(-left_edge - PORT_LENGTH, line_y.0, -left_edge, line_y.1)
            };
            ports.push((METAL4, port, net));
        }

        // ports
        let top = |x: (i32, i32)| Rect::new(x.0, y_top - PORT_LENGTH, x.1, y_top);
        ports.push((TOPMETAL2, top(out), "outp"));
        ports.push((TOPMETAL2, mirror(top(out)), "outn"));
        ports.push((TOPMETAL2, u_bar, "t1"));
        ports.push((
            TOPMETAL2,
            Rect::new(t.0, y_bottom, t.1, y_bottom + PORT_LENGTH),
            "t2",
        ));
        ports.push((
            TOPMETAL2,
            Rect::new(tail.0, y_bottom, tail.1, y_bottom + PORT_LENGTH),
            "tail",
        ));
        let lop_port = Rect::new(outer.x0, y_top - PORT_LENGTH, outer.x1, y_top);
        ports.push((METAL2, lop_port, "lop"));
        ports.push((METAL2, mirror(lop_port), "lon"));
        let first = devices[0].ring();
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
        // each line runs past its outermost cut by an endcap
        for line in &mut lines {
            for (layer, rect) in line.joints.iter().flatten() {
                if *layer == METAL2.drawing {
                    line.rect.x0 = line.rect.x0.min(rect.x0);
                    line.rect.x1 = line.rect.x1.max(rect.x1);
                }
            }
        }

        Ok(Plan {
            devices,
            trunks,
            tracks,
            lines,
            ports,
            quad_tracks: (inner, outer),
            data_track,
        })
    }

    /// Where the device's TopMetal1 bars meet the trunk of their net.
    fn crossings(&self, device: &Placed) -> Result<Vec<Crossing>> {
        let s = &device.stack;
        let (c_net, e_net) = (device.position.collector, device.position.emitter);
        let mut found = Vec::new();
        for (pin, bar, net) in [("C", s.tm1_c, c_net), ("E", s.tm1_e, e_net)] {
            let mut regions: Vec<Rect> = self
                .trunks
                .iter()
                .filter(|t| t.net == net)
                .filter_map(|t| t.rect.intersection(&bar))
                .filter(|r| r.height() == bar.height())
                .collect();
            regions.sort_by_key(|r| r.x0);
            if regions.is_empty() {
                return Err(GenError::Layout(format!(
                    "{} {pin} bar meets no trunk of {net}",
                    device.name()
                )));
            }
            for region in regions {
                if topvia2_cuts(&region).is_empty() {
                    return Err(GenError::Layout(format!(
                        "{} {pin}: no room for TopVia2",
                        device.name()
                    )));
                }
                found.push(Crossing { pin, region });
            }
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
        let data_mirror = |left: Rect| {
            // the data devices sit on the axis and take a stub on each side
            vec![left, mirror(left)]
        };
        let left_track = match device.position.column {
            Column::Right => Rect::new(-track.x1, 0, -track.x0, 0),
            _ => track,
        };
        let y = (s.b_bar.y0 + s.b_bar.y1) / 2;
        let cut_x = (left_track.x0 + left_track.x1) / 2;
        let make = |track: Rect, x: i32| {
            let (metal, via) = if x < s.b_bar.x0 {
                (
                    Rect::new(
                        track.x0 - ENDCAP,
                        s.b_bar.y0,
                        s.b_bar.x0 + 2 * ENDCAP,
                        s.b_bar.y1,
                    ),
                    Rect::new(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2),
                )
            } else {
                (
                    Rect::new(
                        s.b_bar.x1 - 2 * ENDCAP,
                        s.b_bar.y0,
                        track.x1 + ENDCAP,
                        s.b_bar.y1,
                    ),
                    Rect::new(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2),
                )
            };
            Stub { metal, via }
        };
        match device.position.column {
            Column::Centre => data_mirror(left_track)
                .into_iter()
                .map(|t| make(t, (t.x0 + t.x1) / 2))
                .collect(),
            _ => vec![make(left_track, cut_x)],
        }
    }

    /// Metal1 between the substrate ties of neighbouring devices.
    fn ring_bridges(&self) -> Vec<Rect> {
        let mut bridges = Vec::new();
        for (i, a) in self.devices.iter().enumerate() {
            for b in &self.devices[i + 1..] {
                let (ra, rb) = (a.ring().outer, b.ring().outer);
                let x0 = ra.x0.max(rb.x0);
                let x1 = ra.x1.min(rb.x1);
                let y0 = ra.y0.max(rb.y0);
                let y1 = ra.y1.min(rb.y1);
                let gap =
                    |low: i32, high: i32| high > low && high - low <= 2 * layers::WIDE_METAL_SPACE;
                if x1 - x0 > 0 && gap(ra.y1.min(rb.y1), ra.y0.max(rb.y0)) {
                    bridges.push(Rect::new(x0, ra.y1.min(rb.y1), x1, ra.y0.max(rb.y0)));
                } else if y1 - y0 > 0 && gap(ra.x1.min(rb.x1), ra.x0.max(rb.x0)) {
                    bridges.push(Rect::new(ra.x1.min(rb.x1), y0, ra.x0.max(rb.x0), y1));
                }
            }
        }
        bridges
    }
}

/// Contacts and Metal1 on the PCell's Activ ring, which lies in its pSD.
fn substrate_tie(cell: &mut CellBuilder, ring: &Ring) {
    let (o, i) = (ring.outer, ring.inner);
    let sides = [
        Rect::new(o.x0, o.y0, i.x0, o.y1),
        Rect::new(i.x1, o.y0, o.x1, o.y1),
        Rect::new(i.x0, i.y1, i.x1, o.y1),
        Rect::new(i.x0, o.y0, i.x1, i.y0),
    ];
    let keep_off = 80;
    let corner_gap = 200;
    for (index, side) in sides.iter().enumerate() {
        cell.rect(METAL1.drawing, *side);
        let region = if index < 2 {
            side.shrunk(keep_off)
        } else {
            Rect::new(side.x0 + corner_gap, side.y0, side.x1 - corner_gap, side.y1).shrunk(keep_off)
        };
        cell.rects(
            layers::CONT,
            &region.cut_array(layers::CONT_SIZE, layers::CONT_PITCH, layers::GRID),
        );
    }
}
