use std::path::Path;

use gds21::GdsLibrary;

use crate::error::{GenError, Result};
use crate::gilbert::{BranchLoads, GilbertCell, DATA_VCE};
use crate::layout_common::{base_stub, via_stack, via_stack_cuts, Stub};
use kemiq_layout::branch::{Branch, Probe};
use kemiq_layout::cell::CellBuilder;
use kemiq_layout::device::{DeviceRequest, DeviceView, NO_PINS};
use kemiq_layout::geom::Rect;
use kemiq_layout::layers::{self, Layer, METAL1, METAL2};
use kemiq_layout::layers::{TOPMETAL1, TOPMETAL2};
use kemiq_layout::npn::Npn13G2;
use kemiq_layout::primitives::Rppd;
use kemiq_layout::route::{self, snap, Crossing, DeviceStack, Load, Router, ENDCAP};
use kemiq_layout::rows::{Rows, Side};
use kemiq_layout::rules::{Conductor, Heating, Limits};

pub const CELL: &str = "kemiq_mixer_tail";

/// Ports of the tail cell, in the order of its subcircuit.
pub const PORTS: [&str; 6] = ["tail_0", "tail_90", "bp", "bn", "tail_base", "vss"];

/// Rows of the column from the bottom: the tail devices, the select devices of the second
/// cell, then over a gap that holds both collector ports the select devices of the first.
const ROWS: [(&str, &str, &str, &str); 9] = [
    ("xqtail_3", "sel", "tail_base", "tail_emitter"),
    ("xqtail_2", "sel", "tail_base", "tail_emitter"),
    ("xqtail_1", "sel", "tail_base", "tail_emitter"),
    ("xqsel90_3", "tail_90", "bn", "sel"),
    ("xqsel90_2", "tail_90", "bn", "sel"),
    ("xqsel90_1", "tail_90", "bn", "sel"),
    ("xqsel0_1", "tail_0", "bp", "sel"),
    ("xqsel0_2", "tail_0", "bp", "sel"),
    ("xqsel0_3", "tail_0", "bp", "sel"),
];

/// The tail resistor, under the column.
const RESISTOR: &str = "xrtail";

/// Devices of the core that the tail cell holds, as the core's netlist names them, in name
/// order with the resistor last.
pub fn instances() -> Vec<&'static str> {
    let mut names: Vec<&str> = ROWS.iter().map(|row| row.0).collect();
    names.sort();
    names.push(RESISTOR);
    names
}

/// Whether the core's device `instance` is one of the tail cell's.
pub fn holds(instance: &str) -> bool {
    instance == RESISTOR || ROWS.iter().any(|row| row.0 == instance)
}

/// Devices in parallel in each role of the column.
const PARALLEL: u32 = 3;

/// First row above the gap.
const ABOVE_GAP: usize = 6;

/// Height of each collector port pad, which holds three rows of TopVia2 onto its trunk.
const PAD_HEIGHT: i32 = 6000;

const TRACK_WIDTH: i32 = 300;
const TRACK_GAP: i32 = 300;
const PORT_LENGTH: i32 = 2000;
/// room above and below the column for the ports
const MARGIN: i32 = 3000;
/// height of the via stack at each resistor head
const HEAD_STACK: i32 = 3000;
const RESISTOR_GAP: i32 = 600;
const RESISTOR_ROWS: i32 = 3;
const TOP_SPACE: i32 = 2000;

/// The drawn tail cell and its collector port pads, in the cell's coordinates.
pub struct TailLayout {
    pub library: GdsLibrary,
    pub tail_0: Rect,
    pub tail_90: Rect,
    /// where the bottom resistor row's vss bar crosses the vss column, under the vss port
    pub vss_crossing: Rect,
    /// the bottom row's share of the tail, A
    pub vss_row: f64,
}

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
        if gilbert.data_devices() != PARALLEL {
            return Err(GenError::Param(format!(
                "{} data devices a position: the tail cell draws {PARALLEL}",
                gilbert.data_devices()
            )));
        }
        let line_of = |name: &str| {
            core.lines()
                .find(|l| l.split_whitespace().next() == Some(name))
                .ok_or_else(|| GenError::Param(format!("the core has no {name}")))
        };
        let lines = instances()
            .into_iter()
            .map(|name| line_of(name).map(str::to_string))
            .collect::<Result<Vec<_>>>()?;
        let device = gilbert.data();
        for (name, c, b, e) in ROWS {
            let expected = format!("{name} {c} {b} {e} vss npn13G2 {}", device.spice_params());
            let line = line_of(name)?;
            if line.split_whitespace().collect::<Vec<_>>().join(" ") != expected {
                return Err(GenError::Param(format!("{line}: expected {expected}")));
            }
        }
        let resistor = parse_rppd(line_of(RESISTOR)?)?;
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

    /// The largest tail, which each role's devices share.
    fn whole_tail(&self, loads: &BranchLoads) -> f64 {
        self.tail_current * loads.tail_factor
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
    ) -> Result<TailLayout> {
        self.with_plan(device_dir, limits, loads, |plan, router| {
            let mut cell = CellBuilder::new(CELL);

            // devices, and the rings joined across the gap
            for device in &plan.devices {
                cell.instance(&plan.view.name, device.dx, device.dy);
                device
                    .stack
                    .draw(&mut cell, router, &device.load, device.name)?;
                route::substrate_tie(&mut cell, &device.stack.ring);
            }
            cell.rect(METAL1.drawing, plan.gap_strap);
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

            // collector pads
            let whole = Load::new(plan.whole, plan.wire_heating.clone());
            for pad in &plan.pads {
                cell.rect(TOPMETAL1.drawing, pad.crossing.bar);
                pad.crossing.draw(
                    &mut cell,
                    router,
                    &whole,
                    &format!("{} pad TopVia2", pad.net),
                )?;
                cell.port(TOPMETAL1, pad.port, pad.net);
            }

            // tail resistor
            let resistor = &plan.resistor;
            let load = Load::new(resistor.row_sizing, plan.wire_heating.clone());
            for row in &resistor.rows {
                for (x, y) in &row.origins {
                    cell.instance(&plan.bar_view.name, *x, *y);
                }
                for head in &row.heads {
                    for (layer, rect) in &head.shapes {
                        cell.rect(*layer, *rect);
                    }
                }
                cell.rect(TOPMETAL1.drawing, row.emitter_bar);
                cell.rect(TOPMETAL1.drawing, row.pad.bar);
                row.pad
                    .draw(&mut cell, router, &load, "tail resistor TopVia2")?;
                cell.rect(TOPMETAL1.drawing, row.vss.bar);
                row.vss
                    .draw(&mut cell, router, &load, "tail resistor vss TopVia2")?;
            }
            cell.rect(TOPMETAL2.drawing, resistor.extension.rect);
            cell.rect(TOPMETAL2.drawing, resistor.vss_column.rect);
            cell.port(TOPMETAL2, resistor.vss_port, "vss");
            cell.rects(METAL1.drawing, &plan.ring_strap);

            let mut structs = plan.view.structs.clone();
            structs.extend(plan.bar_view.structs.iter().cloned());
            structs.push(cell.finish());
            let pad = |net: &str| {
                plan.pads
                    .iter()
                    .find(|p| p.net == net)
                    .map(|p| p.crossing.bar)
                    .expect("a pad of each collector port")
            };
            let bottom = resistor.rows.last().expect("the plan holds a resistor row");
            Ok(TailLayout {
                library: kemiq_layout::cell::library(structs),
                tail_0: pad("tail_0"),
                tail_90: pad("tail_90"),
                vss_crossing: bottom.vss.region,
                vss_row: bottom.current,
            })
        })
    }

    /// Every DC path of the cell as `layout` draws it, for the current-density check: each
    /// device's collector and emitter from the PCell up to the TopVia2 on its trunk and its base
    /// from the PCell's contacts to the Via1 of its stub, each trunk, base track and column
    /// where it carries the most, each collector pad and its TopVia2 at the whole tail, each
    /// resistor head at its bar's share, and each resistor row's TopMetal1 bars and TopVia2 at
    /// the row's share.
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
            branches.extend(plan.pad_branches());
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

/// A collector port: the TopMetal1 pad over its trunk in the gap, the port on its left end.
struct Pad {
    net: &'static str,
    crossing: Crossing,
    port: Rect,
    /// between the port and the TopVia2
    probe_x: i32,
}

/// One end of an rppd bar: the PCell's Metal1 over its contact bar, and the stack to TopMetal1.
struct Head {
    label: String,
    net: &'static str,
    contacts: Rect,
    plate: Rect,
    shapes: Vec<(Layer, Rect)>,
}

/// One row of rppd bars left of the emitter trunk, their heads and the TopMetal1 bars that
/// join them: the upper heads through a TopVia2 pad to the emitter trunk's extension, the
/// lower heads through TopVia2 to the vss column.
struct ResistorRow {
    origins: Vec<(i32, i32)>,
    /// the upper heads, then the lower heads
    heads: Vec<Head>,
    emitter_bar: Rect,
    pad: Crossing,
    vss: Crossing,
    /// the row's share of the tail
    current: f64,
    /// where the emitter bar and the vss bar carry the row's share
    emitter_x: i32,
    vss_x: i32,
}

/// The tail resistor in rows under the tail devices.
struct Resistor {
    rows: Vec<ResistorRow>,
    /// DC that every row's bars and TopVia2 are sized for, the share of the fullest row
    row_sizing: f64,
    /// the emitter trunk from the lowest row's pad up to the tail devices
    extension: Trunk,
    vss_column: Trunk,
    vss_port: Rect,
    /// the rightmost lower head of the top row
    first_head: Rect,
}

/// The placement and every wire of the cell, shared by the layout and the branch list.
struct Plan<'a> {
    view: &'a DeviceView,
    bar_view: &'a DeviceView,
    devices: Vec<Placed>,
    /// Metal1 from the ring under the gap to the ring over it
    gap_strap: Rect,
    /// tail_0, tail_90, sel and the emitter trunk over the tail devices
    trunks: Vec<Trunk>,
    tracks: Vec<Track>,
    /// tail_0, then tail_90
    pads: Vec<Pad>,
    resistor: Resistor,
    /// Metal1 from the rings to the top row's first lower head, which carries only their leakage
    ring_strap: [Rect; 2],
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
        let whole = cell.whole_tail(loads);
        let current = whole / f64::from(PARALLEL);

        // devices, and the gap for the collector pads
        let tm1_c_above = stack.tm1_c.y1 - stack.bbox.y1;
        let tm1_e_above = stack.tm1_e.y0 - stack.bbox.y0;
        let gap_below = tm1_c_above + layers::TOPMETAL1_SPACE;
        let gap = snap(
            gap_below + 2 * PAD_HEIGHT + layers::TOPMETAL2_SPACE + layers::TOPMETAL1_SPACE
                - tm1_e_above
                + route::GRID
                - 1,
        );
        let mut stacks = Vec::new();
        for (row, (name, ..)) in ROWS.iter().enumerate() {
            let (dx, mut dy) = rows.offsets(view.bbox, Side::Centre, row as i32, 1)?[0];
            if row >= ABOVE_GAP {
                dy += gap;
            }
            let heating = Heating::Device {
                name: name.to_string(),
                current,
                vce: DATA_VCE,
                thermal_resistance: loads.data_thermal_resistance,
            };
            let load = Load::new(current, heating);
            let s = stack.shifted(dx, dy);
            s.check_pcell(router, &load, name)?;
            stacks.push((dx, dy, s, load));
        }
        let wire_heating = stacks[1].3.heating.clone();
        let wire = |amperes: f64| Load::new(amperes, wire_heating.clone());
        let row = |index: usize| &stacks[index].2;
        let (below, above) = (row(ABOVE_GAP - 1).ring, row(ABOVE_GAP).ring);
        let gap_strap = Rect::new(
            below.outer.x0,
            below.inner.y1,
            below.inner.x0,
            above.inner.y0,
        );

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
        let top = rows.bottom(ROWS.len() as i32) + gap + MARGIN;
        let between = |lower: Rect, upper: Rect| (lower.y1 + upper.y0) / 2;
        let emitter = Rect::new(column_c.0, row(0).tm1_e.y0, column_c.1, row(2).tm1_e.y1);

        // collector pads in the gap, tail_90's under tail_0's
        let tail_90_y = rows.bottom(ABOVE_GAP as i32) + gap_below;
        let tail_0_y = tail_90_y + PAD_HEIGHT + layers::TOPMETAL2_SPACE;
        let pad_at = |y: i32| Rect::new(column_c.0, y, column_a.1, y + PAD_HEIGHT);
        let (tail_0_pad, tail_90_pad) = (pad_at(tail_0_y), pad_at(tail_90_y));
        let mut pads = Vec::new();
        for (net, pad) in [("tail_0", tail_0_pad), ("tail_90", tail_90_pad)] {
            let crossing = Crossing::of(pad, Rect::new(column_a.0, pad.y0, column_a.1, pad.y1))
                .ok_or_else(|| GenError::Layout(format!("the {net} pad misses its trunk")))?;
            let port = Rect::new(pad.x0, pad.y0, pad.x0 + PORT_LENGTH, pad.y1);
            pads.push(Pad {
                net,
                probe_x: (port.x1 + crossing.region.x0) / 2,
                crossing,
                port,
            });
        }

        // tail resistor left of the emitter trunk
        let resistor = cell.resistor(
            router,
            bar_view,
            &wire(whole),
            column_c,
            row(0).tm1_e.y0,
            first.ring.outer.x0,
        )?;

        // sel carries the whole tail above the tail devices, and through the gap when the upper
        // pair conducts
        let tail_0 = Rect::new(column_a.0, tail_0_pad.y0, column_a.1, top);
        let tail_90 = Rect::new(column_a.0, row(3).tm1_c.y0, column_a.1, tail_90_pad.y1);
        let sel = Rect::new(column_b.0, row(0).tm1_c.y0, column_b.1, row(8).tm1_e.y1);
        let trunks = vec![
            Trunk {
                net: "tail_0",
                rect: tail_0,
                probes: vec![("trunk", between(tail_0_pad, row(6).tm1_c))],
            },
            Trunk {
                net: "tail_90",
                rect: tail_90,
                probes: vec![("trunk", between(row(5).tm1_c, tail_90_pad))],
            },
            Trunk {
                net: "sel",
                rect: sel,
                probes: vec![
                    ("below", between(row(2).tm1_c, row(3).tm1_e)),
                    ("gap", between(row(5).tm1_c, row(6).tm1_e)),
                ],
            },
            Trunk {
                net: "tail_emitter",
                rect: emitter,
                probes: Vec::new(),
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
                base_stub(s.b_bar, (x0, x0 + TRACK_WIDTH))
            })
            .collect();
        let mut tracks = Vec::new();
        for (net, x0, y0, y1) in [
            ("bp", right, row(6).b_bar.y0 - ENDCAP, top),
            ("bn", right, bottom, row(5).b_bar.y1 + ENDCAP),
            ("tail_base", left, bottom, row(2).b_bar.y1 + ENDCAP),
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
                let lowest = if net == "bn" { 3 } else { 0 };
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

        let ring = devices[0].stack.ring;
        let head = resistor.first_head;
        let y = (head.y0 + head.y1) / 2;
        let ring_strap = [
            Rect::new(head.x1 - ENDCAP, y - 500, ring.inner.x0, y + 500),
            Rect::new(ring.outer.x0, y - 500, ring.inner.x0, ring.inner.y0),
        ];
        Ok(Plan {
            view,
            bar_view,
            devices,
            gap_strap,
            trunks,
            tracks,
            pads,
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
                    name: format!("{}.{}", device.name, pin.to_lowercase()),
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
            name: format!("{}.b", device.name),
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

    /// Each trunk and column at each height where it carries the whole tail.
    fn trunk_branches(&self) -> Vec<Branch> {
        let resistor = &self.resistor;
        let mut branches = Vec::new();
        for trunk in self
            .trunks
            .iter()
            .chain([&resistor.extension, &resistor.vss_column])
        {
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

    /// Each collector pad between its port and its TopVia2, and the TopVia2, at the whole tail.
    fn pad_branches(&self) -> Vec<Branch> {
        self.pads
            .iter()
            .map(|pad| {
                let (bar, region) = (pad.crossing.bar, pad.crossing.region);
                Branch {
                    name: format!("{} pad", pad.net),
                    net: pad.net.to_string(),
                    current: self.whole,
                    sections: vec![
                        route::section(
                            "pad",
                            route::across_horizontal(Conductor::TopMetal1, bar, pad.probe_x),
                            &self.hottest_under(&bar),
                        ),
                        route::section(
                            "pad TopVia2",
                            route::cuts_probe(Conductor::TopVia2, region),
                            &self.hottest_under(&region),
                        ),
                    ],
                }
            })
            .collect()
    }

    /// Each head at its bar's share of the tail, then in each row the emitter bar with its
    /// pad's TopVia2 and the vss bar with its TopVia2 at the row's share.
    fn resistor_branches(&self) -> Vec<Branch> {
        let rows = &self.resistor.rows;
        let bars: usize = rows.iter().map(|row| row.origins.len()).sum();
        let per_bar = self.whole / bars as f64;
        let mut branches = Vec::new();
        for (index, row) in rows.iter().enumerate() {
            for head in &row.heads {
                let heating = self.hottest_under(&head.plate);
                let mut sections = vec![route::section(
                    "contact bar",
                    route::cuts_probe(Conductor::Cont, head.contacts),
                    &heating,
                )];
                for (layer, region) in via_stack_cuts(head.plate, 0..=5) {
                    sections.push(route::section(
                        &format!("{} stack", layer.name()),
                        route::cuts_probe(layer, region),
                        &heating,
                    ));
                }
                branches.push(Branch {
                    name: format!("{RESISTOR} {}", head.label),
                    net: head.net.to_string(),
                    current: per_bar,
                    sections,
                });
            }

            let joins = [
                (
                    "emitter",
                    "tail_emitter",
                    row.emitter_bar,
                    row.emitter_x,
                    "pad",
                    &row.pad,
                ),
                ("vss", "vss", row.vss.bar, row.vss_x, "vss", &row.vss),
            ];
            for (what, net, bar, x, via, crossing) in joins {
                branches.push(Branch {
                    name: format!("{RESISTOR} row {} {what} bar", index + 1),
                    net: net.into(),
                    current: row.current,
                    sections: vec![
                        route::section(
                            "bar",
                            route::across_horizontal(Conductor::TopMetal1, bar, x),
                            &self.hottest_under(&bar),
                        ),
                        route::section(
                            &format!("{via} TopVia2"),
                            route::cuts_probe(Conductor::TopVia2, crossing.region),
                            &self.hottest_under(&crossing.region),
                        ),
                    ],
                });
            }
        }
        branches
    }
}

impl TailCell {
    /// The bars of the tail resistor in rows left of the emitter trunk, the top row's upper
    /// heads under the lowest emitter bar at `lowest`. In each row the upper heads sit on
    /// stacks to a TopMetal1 bar that reaches the emitter trunk, extended down over every
    /// row, and the lower heads on stacks to a vss bar that reaches a vss column at the left.
    fn resistor(
        &self,
        router: &Router,
        view: &DeviceView,
        whole: &Load,
        column_c: (i32, i32),
        lowest: i32,
        ring_left: i32,
    ) -> Result<Resistor> {
        let (low, high) = view.rppd_ends()?;
        let bars = self.resistor.segments as i32;
        let per_row = (bars + RESISTOR_ROWS - 1) / RESISTOR_ROWS;
        let per_bar = Load::new(
            whole.current / f64::from(bars as u32),
            whole.heating.clone(),
        );
        let share = |count: i32| whole.current * f64::from(count as u32) / f64::from(bars as u32);
        let row_load = Load::new(share(per_row), whole.heating.clone());
        let bar_height = router.strap_width(
            Conductor::TopMetal1,
            &row_load,
            HEAD_STACK,
            HEAD_STACK,
            "tail resistor bar",
        )?;
        let pitch = view.bbox.width() + RESISTOR_GAP;
        let row_right = column_c.0.min(ring_left) - layers::TOPMETAL1_SPACE - TOP_SPACE;
        let row_left = row_right - per_row * pitch;
        let head_span = (high.y0 - low.y1) + 2 * HEAD_STACK;
        let row_pitch = head_span + layers::TOPMETAL1_SPACE;
        let vss_column = (
            row_left - layers::TOPMETAL2_SPACE - PORT_LENGTH - layers::TOPVIA2_PITCH,
            row_left - layers::TOPMETAL2_SPACE,
        );
        let span = |plates: &[(Rect, Rect)]| {
            plates
                .iter()
                .map(|(_, plate)| *plate)
                .reduce(|a, b| a.union(&b))
                .expect("a bar")
        };

        let mut rows = Vec::new();
        let mut first_head = None;
        for row in 0..RESISTOR_ROWS {
            let in_row = per_row.min(bars - row * per_row);
            if in_row <= 0 {
                break;
            }
            let top = lowest - layers::TOPMETAL1_SPACE - row * row_pitch;
            let y = top - HEAD_STACK - high.y0;
            let mut origins = Vec::new();
            let mut upper = Vec::new();
            let mut lower = Vec::new();
            for index in 0..in_row {
                let x = row_right - (index + 1) * pitch + RESISTOR_GAP - view.bbox.x0;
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
                let what = format!("tail resistor row {} head {}", row + 1, index + 1);
                heads.push(Head {
                    label: format!("row {} {side} {}", row + 1, index % in_row as usize + 1),
                    net,
                    contacts: *contacts,
                    plate: *plate,
                    shapes: via_stack(router, *plate, 0..=5, &per_bar, &what)?,
                });
            }
            let (up, down) = (span(&upper), span(&lower));
            if first_head.is_none() {
                first_head = lower.first().map(|(_, plate)| *plate);
            }

            // emitter bar onto the emitter trunk, vss bar onto the vss column
            let emitter_bar = Rect::new(up.x0, up.y1 - bar_height, column_c.1, up.y1);
            let pad = Rect::new(
                column_c.0,
                up.y1 - HEAD_STACK.max(bar_height),
                column_c.1,
                up.y1,
            );
            let pad = Crossing::of(pad, Rect::new(column_c.0, pad.y0, column_c.1, pad.y1))
                .ok_or_else(|| {
                    GenError::Layout("a resistor row misses the emitter trunk".into())
                })?;
            let vss_bar = Rect::new(
                vss_column.0,
                down.y0,
                down.x1,
                down.y0 + bar_height.max(HEAD_STACK),
            );
            let vss = Crossing::of(
                vss_bar,
                Rect::new(vss_column.0, vss_bar.y0, vss_column.1, vss_bar.y1),
            )
            .ok_or_else(|| GenError::Layout("a resistor row misses the vss column".into()))?;
            rows.push(ResistorRow {
                origins,
                heads,
                emitter_bar,
                pad,
                vss,
                current: share(in_row),
                emitter_x: (up.x1 + column_c.0) / 2,
                vss_x: (vss_column.1 + down.x0) / 2,
            });
        }
        let (Some(top_row), Some(bottom_row), Some(first_head)) =
            (rows.first(), rows.last(), first_head)
        else {
            return Err(GenError::Layout("the tail resistor has no bar".into()));
        };

        // the emitter trunk carries the whole tail above the top row, the vss column at its
        // port, which sits on the bottom row's crossing
        let extension = Rect::new(column_c.0, bottom_row.pad.bar.y0, column_c.1, lowest);
        let column = Rect::new(
            vss_column.0,
            bottom_row.vss.bar.y0,
            vss_column.1,
            top_row.vss.bar.y1,
        );
        let vss_port = Rect::new(column.x0, column.y0, column.x1, column.y0 + PORT_LENGTH);
        Ok(Resistor {
            extension: Trunk {
                net: "tail_emitter",
                rect: extension,
                probes: vec![("trunk", (top_row.pad.bar.y1 + lowest) / 2)],
            },
            vss_column: Trunk {
                net: "vss",
                rect: column,
                probes: vec![("column", (vss_port.y0 + vss_port.y1) / 2)],
            },
            vss_port,
            row_sizing: row_load.current,
            first_head,
            rows,
        })
    }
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
