use std::path::Path;

use gds21::GdsLibrary;

use crate::error::{GenError, Result};
use crate::gilbert::{BranchLoads, GilbertCell, DATA_VCE};
use kemiq_layout::branch::{Branch, Probe};
use kemiq_layout::cell::CellBuilder;
use kemiq_layout::device::{DeviceRequest, DeviceView, PinLayers};
use kemiq_layout::geom::Rect;
use kemiq_layout::layers::{self, Layer, Metal, METAL1, METAL2, METAL3, METAL4, METAL5};
use kemiq_layout::layers::{TOPMETAL1, TOPMETAL2};
use kemiq_layout::npn::Npn13G2;
use kemiq_layout::primitives::Rppd;
use kemiq_layout::route::{self, snap, Crossing, DeviceStack, Load, Router, ENDCAP};
use kemiq_layout::rows::{Rows, Side};
use kemiq_layout::rules::{Conductor, Heating, Limits};

pub const CELL: &str = "kemiq_mixer_tail";

/// Ports of the tail cell, in the order of its subcircuit.
pub const PORTS: [&str; 6] = ["tail_0", "tail_90", "bp", "bn", "tail_base", "vss"];

/// Devices of the core that the tail cell holds, as the core's netlist names them.
pub const INSTANCES: [&str; 10] = [
    "xqsel0_1",
    "xqsel0_2",
    "xqsel0_3",
    "xqsel90_1",
    "xqsel90_2",
    "xqsel90_3",
    "xqtail_1",
    "xqtail_2",
    "xqtail_3",
    "xrtail",
];

/// Rows of the column from the bottom: the select devices of the second cell under the tail
/// devices, the select devices of the first cell over them.
const ROWS: [(&str, &str, &str, &str); 9] = [
    ("qsel90_3", "tail_90", "bn", "sel"),
    ("qsel90_2", "tail_90", "bn", "sel"),
    ("qsel90_1", "tail_90", "bn", "sel"),
    ("qtail_3", "sel", "tail_base", "tail_emitter"),
    ("qtail_2", "sel", "tail_base", "tail_emitter"),
    ("qtail_1", "sel", "tail_base", "tail_emitter"),
    ("qsel0_1", "tail_0", "bp", "sel"),
    ("qsel0_2", "tail_0", "bp", "sel"),
    ("qsel0_3", "tail_0", "bp", "sel"),
];

const TRACK_WIDTH: i32 = 300;
const TRACK_GAP: i32 = 300;
const PORT_LENGTH: i32 = 2000;
/// room above and below the column for the ports
const MARGIN: i32 = 3000;
/// height of the via stack at each resistor head
const HEAD_STACK: i32 = 3000;
const RESISTOR_GAP: i32 = 600;
const TOP_SPACE: i32 = 2000;

const NO_PINS: PinLayers = PinLayers {
    shapes: &[],
    text: layers::TEXT,
    text_name: "TEXT",
};

/// The select pairs, the tail devices and the tail resistor of the mixer core.
#[derive(Clone, Debug)]
pub struct TailCell {
    device: Npn13G2,
    resistor: Rppd,
    lines: Vec<String>,
    tail_current: f64,
}

impl TailCell {
    /// The cell from the core's netlist `core`, with the devices of the Gilbert cell. Each line
    /// must join the nets that the column is drawn for.
    pub fn new(core: &str, gilbert: &GilbertCell) -> Result<TailCell> {
        if gilbert.data_devices() != 3 {
            return Err(GenError::Param(format!(
                "{} data devices a position: the tail cell draws three",
                gilbert.data_devices()
            )));
        }
        let mut lines = Vec::new();
        for name in INSTANCES {
            let line = core
                .lines()
                .find(|l| l.split_whitespace().next() == Some(name))
                .ok_or_else(|| GenError::Param(format!("the core has no {name}")))?;
            lines.push(line.to_string());
        }
        let device = gilbert.data();
        for (name, c, b, e) in ROWS {
            let expected = format!("x{name} {c} {b} {e} vss npn13G2 {}", device.spice_params());
            let line = lines
                .iter()
                .find(|l| l.split_whitespace().next() == Some(&format!("x{name}")))
                .ok_or_else(|| GenError::Param(format!("the core has no x{name}")))?;
            if line.split_whitespace().collect::<Vec<_>>().join(" ") != expected {
                return Err(GenError::Param(format!("{line}: expected {expected}")));
            }
        }
        let resistor = parse_rppd(&lines[9])?;
        Ok(TailCell {
            device,
            resistor,
            lines,
            tail_current: gilbert.tail_current(),
        })
    }

    pub fn netlist(&self) -> String {
        format!(
            "* {CELL}, written by kemiq build from the core's lines\n.subckt {CELL} {}\n{}\n.ends {CELL}\n",
            PORTS.join(" "),
            self.lines.join("\n")
        )
    }

    pub fn resistor_bars(&self) -> u32 {
        self.resistor.segments
    }

    pub fn resistor_name(&self) -> String {
        format!(
            "rppd_w{}_l{}",
            (self.resistor.width * 1000.0).round() as i64,
            (self.resistor.length * 1000.0).round() as i64
        )
    }

    pub fn devices(&self) -> Vec<DeviceRequest> {
        let microns = |um: f64| format!("{}u", snap((um * 1000.0).round() as i32) as f64 / 1000.0);
        vec![
            DeviceRequest {
                name: self.device.cell_name(),
                pcell: "npn13G2".into(),
                params: self.device.pcell_params(),
            },
            DeviceRequest {
                name: self.resistor_name(),
                pcell: "rppd".into(),
                params: vec![
                    ("w".into(), microns(self.resistor.width)),
                    ("l".into(), microns(self.resistor.length)),
                ],
            },
        ]
    }

    /// DC of one device at the largest tail.
    fn device_current(&self, loads: &BranchLoads) -> f64 {
        self.tail_current * loads.tail_factor / 3.0
    }

    fn views(&self, device_dir: &Path) -> Result<(DeviceView, DeviceView)> {
        let view = DeviceView::load(device_dir, &self.device.cell_name(), &["C", "B", "E"])?;
        let bar_view = DeviceView::load_pins(device_dir, &self.resistor_name(), &[], &NO_PINS)?;
        Ok((view, bar_view))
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
        let (view, bar_view) = self.views(device_dir)?;
        let router = Router::new(limits);
        let plan = Plan::new(self, &view, &bar_view, &router, loads)?;
        body(&plan, &router)
    }

    pub fn layout(
        &self,
        device_dir: &Path,
        limits: &Limits,
        loads: &BranchLoads,
    ) -> Result<GdsLibrary> {
        self.with_plan(device_dir, limits, loads, |plan, router| {
            let mut cell = CellBuilder::new(CELL);

            // devices
            for device in &plan.devices {
                cell.instance(&plan.view.name, device.dx, device.dy);
                device
                    .stack
                    .draw(&mut cell, router, &device.load, device.name)?;
                route::substrate_tie(&mut cell, &device.stack.ring);
            }
            let rings: Vec<_> = plan.devices.iter().map(|d| d.stack.ring).collect();
            cell.rects(METAL1.drawing, &route::ring_bridges(&rings));

            // trunks, and each pin bar onto its trunk
            for trunk in &plan.trunks {
                cell.rect(TOPMETAL2.drawing, trunk.rect);
            }
            for device in &plan.devices {
                if device.extended {
                    cell.rect(TOPMETAL1.drawing, device.e_bar);
                }
                for (pin, crossing) in &device.crossings {
                    crossing.draw(&mut cell, router, &device.load, &format!("{pin} TopVia2"))?;
                }
            }

            // base tracks and stubs
            for track in &plan.tracks {
                cell.rect(METAL2.drawing, track.rect);
                cell.port(METAL2, track.port, track.net);
            }
            for device in &plan.devices {
                cell.rect(METAL1.drawing, device.stub.metal);
                cell.rect(layers::VIA1, device.stub.via);
            }
            for (metal, rect, name) in &plan.ports {
                cell.port(*metal, *rect, name);
            }

            // tail resistor
            let resistor = &plan.resistor;
            for (x, y) in &resistor.origins {
                cell.instance(&plan.bar_view.name, *x, *y);
            }
            for head in &resistor.heads {
                for (layer, rect) in &head.shapes {
                    cell.rect(*layer, *rect);
                }
            }
            cell.rect(TOPMETAL1.drawing, resistor.emitter_bar);
            cell.rect(TOPMETAL1.drawing, resistor.crossing.bar);
            cell.rect(TOPMETAL2.drawing, resistor.trunk);
            let whole = Load::new(plan.whole, plan.wire_heating.clone());
            resistor
                .crossing
                .draw(&mut cell, router, &whole, "tail resistor TopVia2")?;
            cell.rect(TOPMETAL1.drawing, resistor.vss_bar);
            cell.port(TOPMETAL1, resistor.vss_port, "vss");
            cell.rect(METAL1.drawing, plan.ring_strap);

            let mut structs = plan.view.structs.clone();
            structs.extend(plan.bar_view.structs.iter().cloned());
            structs.push(cell.finish());
            Ok(kemiq_layout::cell::library(structs))
        })
    }

    /// Every DC path of the cell as `layout` draws it, for the current-density check: each
    /// device's collector and emitter from the PCell up to the TopVia2 on its trunk and its base
    /// from the PCell's contacts to the Via1 of its stub, each trunk and base track where it
    /// carries the most, each resistor head at its bar's share, and the resistor's TopMetal1
    /// bars and pad at the whole tail.
    pub fn branches(
        &self,
        device_dir: &Path,
        limits: &Limits,
        loads: &BranchLoads,
    ) -> Result<Vec<Branch>> {
        self.with_plan(device_dir, limits, loads, |plan, _| {
            let mut branches = Vec::new();
            for device in &plan.devices {
                branches.extend(plan.pin_branches(device));
                branches.push(plan.base_branch(device));
            }
            branches.extend(plan.trunk_branches());
            branches.extend(plan.track_branches());
            branches.extend(plan.resistor_branches());
            Ok(branches)
        })
    }
}

/// One npn13G2 of the column, with its shapes in the cell's coordinates.
struct Placed {
    name: &'static str,
    collector: &'static str,
    base: &'static str,
    emitter: &'static str,
    dx: i32,
    dy: i32,
    stack: DeviceStack,
    load: Load,
    /// the TopMetal1 emitter bar, run left onto the emitter trunk for a tail device
    e_bar: Rect,
    extended: bool,
    crossings: [(&'static str, Crossing); 2],
    stub: Stub,
}

impl Placed {
    fn net(&self, pin: &str) -> &'static str {
        if pin == "C" {
            self.collector
        } else {
            self.emitter
        }
    }
}

/// Metal1 from the base bar to the base track, and the Via1 onto the track.
struct Stub {
    metal: Rect,
    via: Rect,
}

struct Trunk {
    net: &'static str,
    rect: Rect,
    /// heights where the trunk carries the whole tail
    probes: Vec<(&'static str, i32)>,
}

struct Track {
    net: &'static str,
    rect: Rect,
    port: Rect,
    /// a height between the port and the nearest stub
    probe_y: i32,
}

/// One end of an rppd bar: the PCell's Metal1 over its contact bar, and the stack to TopMetal1.
struct Head {
    label: String,
    net: &'static str,
    contacts: Rect,
    plate: Rect,
    shapes: Vec<(Layer, Rect)>,
}

/// The rppd bars in one row left of the column, their heads and the TopMetal1 bars that join
/// them: the upper heads to the emitter trunk through a TopVia2 pad, the lower heads to vss.
struct Resistor {
    origins: Vec<(i32, i32)>,
    /// the upper heads, then the lower heads
    heads: Vec<Head>,
    emitter_bar: Rect,
    /// the pad under the emitter trunk's extension
    crossing: Crossing,
    trunk: Rect,
    vss_bar: Rect,
    vss_port: Rect,
    /// where the emitter bar and the vss bar carry the whole tail
    emitter_x: i32,
    vss_x: i32,
}

/// The placement and every wire of the cell, shared by the layout and the branch list.
struct Plan<'a> {
    view: &'a DeviceView,
    bar_view: &'a DeviceView,
    devices: Vec<Placed>,
    /// tail_0, tail_90, sel and the emitter trunk over the tail devices
    trunks: Vec<Trunk>,
    tracks: Vec<Track>,
    /// the collector ports
    ports: Vec<(Metal, Rect, &'static str)>,
    resistor: Resistor,
    /// Metal1 from the rings to the last lower head, which carries only their leakage
    ring_strap: Rect,
    /// DC of the whole tail, and the heating that the wires are sized for
    whole: f64,
    current_gain: f64,
    wire_heating: Heating,
}

impl<'a> Plan<'a> {
    fn new(
        cell: &TailCell,
        view: &'a DeviceView,
        bar_view: &'a DeviceView,
        router: &Router,
        loads: &BranchLoads,
    ) -> Result<Plan<'a>> {
        let stack = DeviceStack::of(view)?;
        let rows = Rows::new(&[view.bbox])?;
        let current = cell.device_current(loads);
        let whole = current * 3.0;

        // devices
        let mut stacks = Vec::new();
        for (row, (name, ..)) in ROWS.iter().enumerate() {
            let (dx, dy) = rows.offsets(view.bbox, Side::Centre, row as i32, 1)?[0];
            let heating = Heating::Device {
                name: format!("x{name}"),
                current,
                vce: DATA_VCE,
                thermal_resistance: loads.data_thermal_resistance,
            };
            let load = Load::new(current, heating);
            let s = stack.shifted(dx, dy);
            s.check_pcell(router, &load, name)?;
            stacks.push((dx, dy, s, load));
        }
        let wire_heating = stacks[4].3.heating.clone();
        let wire = |amperes: f64| Load::new(amperes, wire_heating.clone());
        let row = |index: usize| &stacks[index].2;

        // trunk columns over the bars
        let first = row(0);
        let bx0 = first.tm1_c.x0.max(first.tm1_e.x0);
        let bx1 = first.tm1_c.x1.min(first.tm1_e.x1);
        let width = route::trunk_width(router, &stacks[0].3, &wire(whole), "tail trunk")?;
        let column_a = (bx0, bx0 + width);
        let column_b = (bx1 - width, bx1);
        let column_c = (
            column_a.0 - layers::TOPMETAL2_SPACE - width,
            column_a.0 - layers::TOPMETAL2_SPACE,
        );
        if column_b.0 - column_a.1 < layers::TOPMETAL2_SPACE {
            return Err(GenError::Layout(
                "the bars are too short for two trunks".into(),
            ));
        }
        let bottom = -MARGIN;
        let top = rows.bottom(ROWS.len() as i32) + MARGIN;
        let between = |lower: Rect, upper: Rect| (lower.y1 + upper.y0) / 2;
        let emitter = Rect::new(column_c.0, row(3).tm1_e.y0, column_c.1, row(5).tm1_e.y1);

        // tail resistor left of the emitter trunk
        let resistor = cell.resistor(
            router,
            bar_view,
            &wire(whole),
            column_c,
            row(3).tm1_e.y0,
            first.ring.outer.x0,
        )?;

        let tail_0 = Rect::new(column_a.0, row(6).tm1_c.y0, column_a.1, top);
        let tail_90 = Rect::new(column_a.0, bottom, column_a.1, row(2).tm1_c.y1);
        let sel = Rect::new(column_b.0, row(0).tm1_e.y0, column_b.1, row(8).tm1_e.y1);
        let tail_0_port = Rect::new(column_a.0, top - PORT_LENGTH, column_a.1, top);
        let tail_90_port = Rect::new(column_a.0, bottom, column_a.1, bottom + PORT_LENGTH);

        // the tail devices feed sel between the select pairs, which take all of it above or below
        let trunks = vec![
            Trunk {
                net: "tail_0",
                rect: tail_0,
                probes: vec![("trunk", between(row(8).tm1_c, tail_0_port))],
            },
            Trunk {
                net: "tail_90",
                rect: tail_90,
                probes: vec![("trunk", between(tail_90_port, row(0).tm1_c))],
            },
            Trunk {
                net: "sel",
                rect: sel,
                probes: vec![
                    ("below", between(row(2).tm1_c, row(3).tm1_e)),
                    ("above", between(row(5).tm1_c, row(6).tm1_e)),
                ],
            },
            Trunk {
                net: "tail_emitter",
                rect: emitter,
                probes: vec![("trunk", between(resistor.crossing.bar, emitter))],
            },
        ];

        // base tracks beside the collector plates, inside the rings
        let right = first.c_bar.x1 + TRACK_GAP;
        let left = first.c_bar.x0 - TRACK_GAP - TRACK_WIDTH;
        if right + TRACK_WIDTH + ENDCAP + layers::WIDE_METAL_SPACE > first.ring.inner.x1
            || left - ENDCAP - layers::WIDE_METAL_SPACE < first.ring.inner.x0
        {
            return Err(GenError::Layout(
                "no room for a base track inside the ring".into(),
            ));
        }
        let stubs: Vec<Stub> = ROWS
            .iter()
            .zip(&stacks)
            .map(|((_, _, b, _), (_, _, s, _))| {
                let x0 = if *b == "tail_base" { left } else { right };
                stub(s, x0)
            })
            .collect();
        let mut tracks = Vec::new();
        for (net, x0, y0, y1) in [
            ("bp", right, row(6).b_bar.y0 - ENDCAP, top),
            ("bn", right, bottom, row(2).b_bar.y1 + ENDCAP),
            ("tail_base", left, bottom, row(5).b_bar.y1 + ENDCAP),
        ] {
            let rect = Rect::new(x0, y0, x0 + TRACK_WIDTH, y1);
            router.strap_width(
                Conductor::Metal2,
                &wire(whole / loads.current_gain),
                TRACK_WIDTH,
                TRACK_WIDTH,
                net,
            )?;
            let (port, probe_y) = if y1 == top {
                let port = Rect::new(rect.x0, top - PORT_LENGTH, rect.x1, top);
                (port, between(stubs[8].via, port))
            } else {
                let port = Rect::new(rect.x0, bottom, rect.x1, bottom + PORT_LENGTH);
                let lowest = if net == "bn" { 0 } else { 3 };
                (port, between(port, stubs[lowest].via))
            };
            tracks.push(Track {
                net,
                rect,
                port,
                probe_y,
            });
        }

        // each pin bar onto its trunk
        let mut devices = Vec::new();
        for (((name, c, b, e), (dx, dy, s, load)), stub) in ROWS.iter().zip(stacks).zip(stubs) {
            let trunk_of = |net: &str| {
                trunks
                    .iter()
                    .find(|t| t.net == net)
                    .map(|t| t.rect)
                    .expect("a trunk of each pin net")
            };
            let extended = *e == "tail_emitter";
            let e_bar = if extended {
                Rect::new(column_c.0, s.tm1_e.y0, s.tm1_e.x0 + ENDCAP, s.tm1_e.y1)
            } else {
                s.tm1_e
            };
            let crossing = |pin: &str, bar: Rect, net: &str| {
                Crossing::of(bar, trunk_of(net)).ok_or_else(|| {
                    GenError::Layout(format!("a {pin} bar misses its trunk at {bar:?}"))
                })
            };
            let crossings = [
                ("C", crossing("C", s.tm1_c, c)?),
                ("E", crossing("E", e_bar, e)?),
            ];
            devices.push(Placed {
                name,
                collector: c,
                base: b,
                emitter: e,
                dx,
                dy,
                stack: s,
                load,
                e_bar,
                extended,
                crossings,
                stub,
            });
        }

        let ring = devices[3].stack.ring;
        let head = resistor.heads.last().expect("a head").plate;
        let y = (head.y0 + head.y1) / 2;
        let ring_strap = Rect::new(head.x1 - ENDCAP, y - 500, ring.inner.x0, y + 500);
        Ok(Plan {
            view,
            bar_view,
            devices,
            trunks,
            tracks,
            ports: vec![
                (TOPMETAL2, tail_0_port, "tail_0"),
                (TOPMETAL2, tail_90_port, "tail_90"),
            ],
            resistor,
            ring_strap,
            whole,
            current_gain: loads.current_gain,
            wire_heating,
        })
    }

    /// The hottest device under `rect`, or the die where none is.
    fn hottest_under(&self, rect: &Rect) -> Heating {
        let rise = |d: &Placed| d.load.heating.temperature().unwrap_or(f64::INFINITY);
        self.devices
            .iter()
            .filter(|d| d.stack.bbox.intersection(rect).is_some())
            .fold(None, |best: Option<&Placed>, d| match best {
                Some(b) if rise(b) >= rise(d) => Some(b),
                _ => Some(d),
            })
            .map_or(Heating::Die, |d| d.load.heating.clone())
    }

    /// The collector and the emitter of `device` from the PCell up to the TopVia2 on their
    /// trunks.
    fn pin_branches(&self, device: &Placed) -> Vec<Branch> {
        let own = &device.load.heating;
        let s = &device.stack;
        device
            .crossings
            .iter()
            .map(|(pin, crossing)| {
                let mut sections = if *pin == "C" {
                    s.collector_sections(own)
                } else {
                    s.emitter_sections(own)
                };
                sections.extend(crossing.sections(own));
                Branch {
                    name: format!("x{}.{}", device.name, pin.to_lowercase()),
                    net: device.net(pin).to_string(),
                    current: device.load.current,
                    sections,
                }
            })
            .collect()
    }

    /// The base of `device` from the PCell's contacts along its bar and stub to the Via1 on
    /// its track.
    fn base_branch(&self, device: &Placed) -> Branch {
        let own = &device.load.heating;
        let s = &device.stack;
        let stub = &device.stub;
        // across the base bar just inside the stub that feeds it, and across the stub halfway to
        // its Via1
        let (beside, along) = if stub.via.x0 < s.b_bar.x0 {
            (s.b_bar.x0 + 4 * ENDCAP, (stub.via.x1 + s.b_bar.x0) / 2)
        } else {
            (s.b_bar.x1 - 4 * ENDCAP, (s.b_bar.x1 + stub.via.x0) / 2)
        };
        let across = |x: i32, bar: Rect| Probe::Line {
            layer: Conductor::Metal1,
            from: (x, bar.y0 - route::GRID),
            to: (x, bar.y1 + route::GRID),
        };
        Branch {
            name: format!("x{}.b", device.name),
            net: device.base.to_string(),
            current: device.load.current / self.current_gain,
            sections: vec![
                route::section(
                    "contact bars",
                    route::cuts_probe(Conductor::Cont, s.b_bar),
                    own,
                ),
                route::section("pin bar", across(beside, s.b_bar), own),
                route::section("stub", across(along, stub.metal), own),
                route::section(
                    "stub Via1",
                    route::cuts_probe(Conductor::Via1, stub.via),
                    own,
                ),
            ],
        }
    }

    /// Each trunk at each height where it carries the whole tail.
    fn trunk_branches(&self) -> Vec<Branch> {
        let mut branches = Vec::new();
        for trunk in &self.trunks {
            let heating = self.hottest_under(&trunk.rect);
            for (label, y) in &trunk.probes {
                branches.push(Branch {
                    name: format!("{} {label}", trunk.net),
                    net: trunk.net.to_string(),
                    current: self.whole,
                    sections: vec![route::section(
                        label,
                        route::across_vertical(Conductor::TopMetal2, trunk.rect, *y),
                        &heating,
                    )],
                });
            }
        }
        branches
    }

    /// Each base track between its port and the nearest stub, at the base current of all three
    /// devices on it.
    fn track_branches(&self) -> Vec<Branch> {
        self.tracks
            .iter()
            .map(|track| Branch {
                name: format!("{} track", track.net),
                net: track.net.to_string(),
                current: self.whole / self.current_gain,
                sections: vec![route::section(
                    "track",
                    route::across_vertical(Conductor::Metal2, track.rect, track.probe_y),
                    &self.hottest_under(&track.rect),
                )],
            })
            .collect()
    }

    /// Each head at its bar's share of the tail, then the emitter bar with the pad's TopVia2
    /// and the vss bar at the whole tail.
    fn resistor_branches(&self) -> Vec<Branch> {
        let resistor = &self.resistor;
        let per_bar = self.whole / resistor.origins.len() as f64;
        let mut branches = Vec::new();
        for head in &resistor.heads {
            let heating = self.hottest_under(&head.plate);
            let mut sections = vec![route::section(
                "contact bar",
                route::cuts_probe(Conductor::Cont, head.contacts),
                &heating,
            )];
            for layer in [
                Conductor::Via1,
                Conductor::Via2,
                Conductor::Via3,
                Conductor::Via4,
                Conductor::TopVia1,
            ] {
                sections.push(route::section(
                    &format!("{} stack", layer.name()),
                    route::cuts_probe(layer, head.plate),
                    &heating,
                ));
            }
            branches.push(Branch {
                name: format!("xrtail {}", head.label),
                net: head.net.to_string(),
                current: per_bar,
                sections,
            });
        }
        let emitter_heating = self.hottest_under(&resistor.emitter_bar);
        branches.push(Branch {
            name: "xrtail emitter bar".into(),
            net: "tail_emitter".into(),
            current: self.whole,
            sections: vec![
                route::section(
                    "bar",
                    route::across_horizontal(
                        Conductor::TopMetal1,
                        resistor.emitter_bar,
                        resistor.emitter_x,
                    ),
                    &emitter_heating,
                ),
                route::section(
                    "pad TopVia2",
                    route::cuts_probe(Conductor::TopVia2, resistor.crossing.region),
                    &self.hottest_under(&resistor.crossing.region),
                ),
            ],
        });
        branches.push(Branch {
            name: "xrtail vss bar".into(),
            net: "vss".into(),
            current: self.whole,
            sections: vec![route::section(
                "bar",
                route::across_horizontal(Conductor::TopMetal1, resistor.vss_bar, resistor.vss_x),
                &self.hottest_under(&resistor.vss_bar),
            )],
        });
        branches
    }
}

/// The stub from the base bar of `s` to a track at `x0`.
fn stub(s: &DeviceStack, x0: i32) -> Stub {
    let y = (s.b_bar.y0 + s.b_bar.y1) / 2;
    let x = x0 + TRACK_WIDTH / 2;
    let metal = if x0 < s.b_bar.x0 {
        Rect::new(x0 - ENDCAP, s.b_bar.y0, s.b_bar.x0 + 2 * ENDCAP, s.b_bar.y1)
    } else {
        Rect::new(
            s.b_bar.x1 - 2 * ENDCAP,
            s.b_bar.y0,
            x0 + TRACK_WIDTH + ENDCAP,
            s.b_bar.y1,
        )
    };
    let half = layers::VIA_SIZE / 2;
    Stub {
        metal,
        via: Rect::new(x - half, y - half, x + half, y + half),
    }
}

impl TailCell {
    /// The bars of the tail resistor in one row, each head on a stack to a TopMetal1 bar: the
    /// upper heads to a bar that meets the emitter trunk, extended down past the lowest
    /// emitter bar at `lowest`, the lower heads to the vss bar.
    fn resistor(
        &self,
        router: &Router,
        view: &DeviceView,
        whole: &Load,
        column_c: (i32, i32),
        lowest: i32,
        ring_left: i32,
    ) -> Result<Resistor> {
        let mut ends: Vec<Rect> = view
            .polygons(METAL1.drawing)
            .iter()
            .filter_map(|points| Rect::bounding(points.iter().copied()))
            .collect();
        if ends.len() != 2 {
            return Err(GenError::Layout(format!(
                "device {}: {} Metal1 ends, expected two",
                view.name,
                ends.len()
            )));
        }
        ends.sort_by_key(|end| end.y0);
        let (low, high) = (ends[0], ends[1]);
        let bars = self.resistor.segments as i32;
        let per_bar = Load::new(
            whole.current / f64::from(bars as u32),
            whole.heating.clone(),
        );
        let bar_height = router.strap_width(
            Conductor::TopMetal1,
            whole,
            HEAD_STACK,
            HEAD_STACK,
            "tail resistor bar",
        )?;
        let pitch = view.bbox.width() + RESISTOR_GAP;
        let row_right = column_c.0.min(ring_left) - layers::TOPMETAL1_SPACE - TOP_SPACE;
        let row_left = row_right - bars * pitch;

        // upper stacks under the lowest emitter bar
        let pad_height = bar_height.max(3 * layers::TOPVIA2_PITCH + 200);
        let pad_y0 = lowest - layers::TOPMETAL1_SPACE - pad_height;
        let y = pad_y0 - high.y0;
        let mut origins = Vec::new();
        let mut upper = Vec::new();
        let mut lower = Vec::new();
        for index in 0..bars {
            let x = row_left + index * pitch - view.bbox.x0;
            origins.push((x, y));
            let h = high.shifted(x, y);
            let l = low.shifted(x, y);
            upper.push((h, Rect::new(h.x0, h.y0, h.x1, h.y0 + HEAD_STACK)));
            lower.push((l, Rect::new(l.x0, l.y1 - HEAD_STACK, l.x1, l.y1)));
        }
        let mut heads = Vec::new();
        let ends = upper.iter().map(|end| ("upper", "tail_emitter", end));
        let ends = ends.chain(lower.iter().map(|end| ("lower", "vss", end)));
        for (index, (side, net, (contacts, plate))) in ends.enumerate() {
            let what = format!("tail resistor head {}", index + 1);
            heads.push(Head {
                label: format!("{side} {}", index % bars as usize + 1),
                net,
                contacts: *contacts,
                plate: *plate,
                shapes: stack_shapes(*plate, router, &per_bar, 0, 5, &what)?,
            });
        }
        let span = |plates: &[(Rect, Rect)]| {
            plates
                .iter()
                .map(|(_, plate)| *plate)
                .reduce(|a, b| a.union(&b))
                .expect("a bar")
        };
        let (up, down) = (span(&upper), span(&lower));
        let emitter_bar = Rect::new(up.x0, up.y0, column_c.1, up.y0 + bar_height);
        let pad = Rect::new(column_c.0, pad_y0, column_c.1, pad_y0 + pad_height);
        let trunk = Rect::new(column_c.0, pad.y0, column_c.1, lowest);
        let crossing = Crossing::of(pad, trunk)
            .ok_or_else(|| GenError::Layout("the resistor bar misses the emitter trunk".into()))?;
        let vss_bar = Rect::new(
            down.x0 - PORT_LENGTH,
            down.y1 - bar_height,
            down.x1,
            down.y1,
        );
        let vss_port = Rect::new(vss_bar.x0, vss_bar.y0, vss_bar.x0 + PORT_LENGTH, vss_bar.y1);
        Ok(Resistor {
            origins,
            heads,
            emitter_bar,
            crossing,
            trunk,
            vss_bar,
            vss_port,
            emitter_x: (up.x1 + column_c.0) / 2,
            vss_x: (vss_port.x0 + vss_port.x1) / 2,
        })
    }
}

const METALS: [Metal; 6] = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1];
const CUTS: [(Layer, Conductor, i32); 5] = [
    (layers::VIA1, Conductor::Via1, layers::VIA_ENCLOSURE),
    (layers::VIA2, Conductor::Via2, layers::VIA_ENCLOSURE),
    (layers::VIA3, Conductor::Via3, layers::VIA_ENCLOSURE),
    (layers::VIA4, Conductor::Via4, layers::VIA_ENCLOSURE),
    (
        layers::TOPVIA1,
        Conductor::TopVia1,
        layers::TOPVIA1_ENCLOSURE,
    ),
];

/// Metal from level `low` to `high` over `region` (0 is Metal1, 5 TopMetal1) and the cuts
/// between them that `load` needs.
fn stack_shapes(
    region: Rect,
    router: &Router,
    load: &Load,
    low: usize,
    high: usize,
    what: &str,
) -> Result<Vec<(Layer, Rect)>> {
    let mut shapes: Vec<(Layer, Rect)> = METALS[low..=high]
        .iter()
        .map(|metal| (metal.drawing, region))
        .collect();
    for (layer, conductor, enclosure) in &CUTS[low..high] {
        let cuts = router.cuts(*conductor, region.shrunk(*enclosure), load, what)?;
        shapes.extend(cuts.into_iter().map(|cut| (*layer, cut)));
    }
    Ok(shapes)
}

/// The width, length and bar count of the line `xrtail tail_emitter vss vss rppd w= l= m=`.
fn parse_rppd(line: &str) -> Result<Rppd> {
    let refuse = |what: String| GenError::Param(format!("{line}: {what}"));
    let words: Vec<&str> = line.split_whitespace().collect();
    if words.len() != 8 || words[1..5] != ["tail_emitter", "vss", "vss", "rppd"] {
        return Err(refuse(
            "expected an rppd from tail_emitter to vss with w, l and m".into(),
        ));
    }
    let value = |index: usize, key: &str| {
        words[index]
            .strip_prefix(&format!("{key}="))
            .ok_or_else(|| refuse(format!("no {key} in place of {}", words[index])))
    };
    let microns = |index: usize, key: &str| -> Result<f64> {
        let text = value(index, key)?;
        text.strip_suffix('u')
            .and_then(|number| number.parse::<f64>().ok())
            .filter(|um| um.is_finite() && *um > 0.0)
            .ok_or_else(|| refuse(format!("{key}={text} is no length in um")))
    };
    let width = microns(5, "w")?;
    let length = microns(6, "l")?;
    let text = value(7, "m")?;
    let segments = text
        .parse::<u32>()
        .ok()
        .filter(|m| *m > 0)
        .ok_or_else(|| refuse(format!("m={text} is no count of bars")))?;
    Ok(Rppd {
        width,
        length,
        segments,
    })
}
