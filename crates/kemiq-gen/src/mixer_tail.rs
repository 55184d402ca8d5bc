use std::path::Path;

use gds21::GdsLibrary;

use crate::error::{GenError, Result};
use crate::gilbert::{BranchLoads, GilbertCell, DATA_VCE};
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
    "xqsel0_1", "xqsel0_2", "xqsel0_3", "xqsel90_1", "xqsel90_2", "xqsel90_3", "xqtail_1",
    "xqtail_2", "xqtail_3", "xrtail",
];

/// Rows of the column from the bottom: the tail devices, the select devices of the second
/// cell, then over a gap that holds both collector ports the select devices of the first.
const ROWS: [(&str, &str, &str, &str); 9] = [
    ("qtail_3", "sel", "tail_base", "tail_emitter"),
    ("qtail_2", "sel", "tail_base", "tail_emitter"),
    ("qtail_1", "sel", "tail_base", "tail_emitter"),
    ("qsel90_3", "tail_90", "bn", "sel"),
    ("qsel90_2", "tail_90", "bn", "sel"),
    ("qsel90_1", "tail_90", "bn", "sel"),
    ("qsel0_1", "tail_0", "bp", "sel"),
    ("qsel0_2", "tail_0", "bp", "sel"),
    ("qsel0_3", "tail_0", "bp", "sel"),
];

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

const NO_PINS: PinLayers = PinLayers {
    shapes: &[],
    text: layers::TEXT,
    text_name: "TEXT",
};

/// The drawn tail cell and its collector port pads, in the cell's coordinates.
pub struct TailLayout {
    pub library: GdsLibrary,
    pub tail_0: Rect,
    pub tail_90: Rect,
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
    /// The cell from the core's netlist `core`, with the devices of the Gilbert cell.
    pub fn new(core: &str, gilbert: &GilbertCell) -> Result<TailCell> {
        let mut lines = Vec::new();
        for name in INSTANCES {
            let line = core
                .lines()
                .find(|l| l.split_whitespace().next() == Some(name))
                .ok_or_else(|| GenError::Param(format!("the core has no {name}")))?;
            lines.push(line.to_string());
        }
        let device = gilbert.data();
        for line in &lines[..9] {
            if !line.ends_with(&format!("npn13G2 {}", device.spice_params())) {
                return Err(GenError::Param(format!(
                    "{line}: expected an npn13G2 with {}",
                    device.spice_params()
                )));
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

    pub fn layout(
        &self,
        device_dir: &Path,
        limits: &Limits,
        loads: &BranchLoads,
    ) -> Result<TailLayout> {
        let router = Router::new(limits);
        let view = DeviceView::load(device_dir, &self.device.cell_name(), &["C", "B", "E"])?;
        let bar_view = DeviceView::load_pins(device_dir, &self.resistor_name(), &[], &NO_PINS)?;
        let stack = DeviceStack::of(&view)?;
        let rows = Rows::new(&[view.bbox])?;
        let mut cell = CellBuilder::new(CELL);
        let current = self.device_current(loads);
        let whole = current * 3.0;

        // devices, and the gap for the collector ports
        let tm1_c_above = stack.tm1_c.y1 - stack.bbox.y1;
        let tm1_e_above = stack.tm1_e.y0 - stack.bbox.y0;
        let gap_below = tm1_c_above + layers::TOPMETAL1_SPACE;
        let gap = snap(
            gap_below + 2 * PAD_HEIGHT + layers::TOPMETAL2_SPACE + layers::TOPMETAL1_SPACE
                - tm1_e_above
                + route::GRID
                - 1,
        );
        let mut placed = Vec::new();
        for (row, (name, c, b, e)) in ROWS.iter().enumerate() {
            let (dx, mut dy) = rows.offsets(view.bbox, Side::Centre, row as i32, 1)?[0];
            if row >= ABOVE_GAP {
                dy += gap;
            }
            let heating = Heating::Device {
                name: format!("x{name}"),
                current,
                vce: DATA_VCE,
                thermal_resistance: loads.data_thermal_resistance,
            };
            let load = Load::new(current, heating);
            let s = stack.shifted(dx, dy);
            s.check_pcell(&router, &load, name)?;
            cell.instance(&view.name, dx, dy);
            s.draw(&mut cell, &router, &load, name)?;
            route::substrate_tie(&mut cell, &s.ring);
            placed.push((s, load, *c, *b, *e));
        }
        let gap_bottom = rows.bottom(ABOVE_GAP as i32);
        let tail_90_pad_y = gap_bottom + gap_below;
        let tail_0_pad_y = tail_90_pad_y + PAD_HEIGHT + layers::TOPMETAL2_SPACE;
        let (below, above) = (placed[ABOVE_GAP - 1].0.ring, placed[ABOVE_GAP].0.ring);
        cell.rect(
            METAL1.drawing,
            Rect::new(below.outer.x0, below.inner.y1, below.inner.x0, above.inner.y0),
        );
        let rings: Vec<_> = placed.iter().map(|p| p.0.ring).collect();
        cell.rects(METAL1.drawing, &route::ring_bridges(&rings));
        let heat = placed[1].1.heating.clone();
        let wire = |amperes: f64| Load::new(amperes, heat.clone());

        // trunk columns over the bars
        let first = &placed[0].0;
        let bx0 = first.tm1_c.x0.max(first.tm1_e.x0);
        let bx1 = first.tm1_c.x1.min(first.tm1_e.x1);
        let width = route::trunk_width(&router, &placed[0].1, &wire(whole), "tail trunk")?;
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
        let pad_left = column_c.0;
        let tail_90_pad = Rect::new(pad_left, tail_90_pad_y, column_a.1, tail_90_pad_y + PAD_HEIGHT);
        let tail_0_pad = Rect::new(pad_left, tail_0_pad_y, column_a.1, tail_0_pad_y + PAD_HEIGHT);
        let tail_0 = Rect::new(column_a.0, tail_0_pad.y0, column_a.1, top);
        let tail_90 = Rect::new(column_a.0, placed[3].0.tm1_c.y0, column_a.1, tail_90_pad.y1);
        let sel = Rect::new(column_b.0, placed[0].0.tm1_c.y0, column_b.1, placed[8].0.tm1_e.y1);
        let emitter = Rect::new(column_c.0, placed[0].0.tm1_e.y0, column_c.1, placed[2].0.tm1_e.y1);
        for trunk in [tail_0, tail_90, sel, emitter] {
            cell.rect(TOPMETAL2.drawing, trunk);
        }

        // each pin bar onto its trunk
        for (s, load, c, _, e) in &placed {
            let c_trunk = if *c == "sel" { sel } else if *c == "tail_0" { tail_0 } else { tail_90 };
            let e_bar = if *e == "tail_emitter" {
                let extended = Rect::new(column_c.0, s.tm1_e.y0, s.tm1_e.x0 + ENDCAP, s.tm1_e.y1);
                cell.rect(TOPMETAL1.drawing, extended);
                extended
            } else {
                s.tm1_e
            };
            let e_trunk = if *e == "sel" { sel } else { emitter };
            for (bar, trunk, pin) in [(s.tm1_c, c_trunk, "C"), (e_bar, e_trunk, "E")] {
                let crossing = Crossing::of(bar, trunk).ok_or_else(|| {
                    GenError::Layout(format!("a {pin} bar misses its trunk at {bar:?}"))
                })?;
                crossing.draw(&mut cell, &router, load, &format!("{pin} TopVia2"))?;
            }
        }

        // base tracks beside the collector plates, inside the rings
        let base_load = wire(current / loads.current_gain);
        let right = first.c_bar.x1 + TRACK_GAP;
        let left = first.c_bar.x0 - TRACK_GAP - TRACK_WIDTH;
        if right + TRACK_WIDTH + ENDCAP + layers::WIDE_METAL_SPACE > first.ring.inner.x1
            || left - ENDCAP - layers::WIDE_METAL_SPACE < first.ring.inner.x0
        {
            return Err(GenError::Layout("no room for a base track inside the ring".into()));
        }
        let tracks = [
            ("bp", right, placed[6].0.b_bar.y0 - ENDCAP, top),
            ("bn", right, bottom, placed[5].0.b_bar.y1 + ENDCAP),
            ("tail_base", left, bottom, placed[2].0.b_bar.y1 + ENDCAP),
        ];
        for (net, x0, y0, y1) in tracks {
            let track = Rect::new(x0, y0, x0 + TRACK_WIDTH, y1);
            router.strap_width(Conductor::Metal2, &base_load, TRACK_WIDTH, TRACK_WIDTH, net)?;
            cell.rect(METAL2.drawing, track);
            let port = if y1 == top {
                Rect::new(track.x0, top - PORT_LENGTH, track.x1, top)
            } else {
                Rect::new(track.x0, bottom, track.x1, bottom + PORT_LENGTH)
            };
            cell.port(METAL2, port, net);
        }
        for (s, _, _, b, _) in &placed {
            let x0 = if *b == "tail_base" { left } else { right };
            let y = (s.b_bar.y0 + s.b_bar.y1) / 2;
            let x = x0 + TRACK_WIDTH / 2;
            let metal = if x0 < s.b_bar.x0 {
                Rect::new(x0 - ENDCAP, s.b_bar.y0, s.b_bar.x0 + 2 * ENDCAP, s.b_bar.y1)
            } else {
                Rect::new(s.b_bar.x1 - 2 * ENDCAP, s.b_bar.y0, x0 + TRACK_WIDTH + ENDCAP, s.b_bar.y1)
            };
            cell.rect(METAL1.drawing, metal);
            let half = layers::VIA_SIZE / 2;
            cell.rect(layers::VIA1, Rect::new(x - half, y - half, x + half, y + half));
        }

        // collector ports
        for (pad, net) in [(tail_0_pad, "tail_0"), (tail_90_pad, "tail_90")] {
            cell.rect(TOPMETAL1.drawing, pad);
            let crossing = Crossing::of(pad, Rect::new(column_a.0, pad.y0, column_a.1, pad.y1))
                .ok_or_else(|| GenError::Layout(format!("the {net} pad misses its trunk")))?;
            crossing.draw(&mut cell, &router, &wire(whole), &format!("{net} pad TopVia2"))?;
            cell.port(
                TOPMETAL1,
                Rect::new(pad.x0, pad.y0, pad.x0 + PORT_LENGTH, pad.y1),
                net,
            );
        }

        // tail resistor left of the emitter trunk
        let (vss_column, head) = self.resistor(
            &mut cell,
            &router,
            &bar_view,
            &wire(whole),
            column_c,
            placed[0].0.tm1_e.y0,
            first.ring.outer.x0,
        )?;
        cell.port(
            TOPMETAL2,
            Rect::new(vss_column.x0, vss_column.y0, vss_column.x1, vss_column.y0 + PORT_LENGTH),
            "vss",
        );

        // the rings to the last lower head, which carry only their leakage
        let ring = placed[0].0.ring;
        let y = (head.y0 + head.y1) / 2;
        cell.rect(
            METAL1.drawing,
            Rect::new(head.x1 - ENDCAP, y - 500, ring.inner.x0, y + 500),
        );
        cell.rect(
            METAL1.drawing,
            Rect::new(ring.outer.x0, y - 500, ring.inner.x0, ring.inner.y0),
        );

        let mut structs = view.structs.clone();
        structs.extend(bar_view.structs.iter().cloned());
        structs.push(cell.finish());
        Ok(TailLayout {
            library: kemiq_layout::cell::library(structs),
            tail_0: tail_0_pad,
            tail_90: tail_90_pad,
        })
    }

    /// The bars of the tail resistor in rows left of the emitter trunk, the top row's upper
    /// heads under the lowest emitter bar at `lowest`. In each row the upper heads sit on
    /// stacks to a TopMetal1 bar that reaches the emitter trunk, extended down over every
    /// row, and the lower heads on stacks to a vss bar that reaches a vss column at the left.
    /// The vss column and the rightmost lower head of the top row.
    #[allow(clippy::too_many_arguments)]
    fn resistor(
        &self,
        cell: &mut CellBuilder,
        router: &Router,
        view: &DeviceView,
        whole: &Load,
        column_c: (i32, i32),
        lowest: i32,
        ring_left: i32,
    ) -> Result<(Rect, Rect)> {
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
        let per_row = (bars + RESISTOR_ROWS - 1) / RESISTOR_ROWS;
        let per_bar = Load::new(whole.current / f64::from(bars as u32), whole.heating.clone());
        let row_current = whole.current * f64::from(per_row as u32) / f64::from(bars as u32);
        let row_load = Load::new(row_current, whole.heating.clone());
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

        let mut first_head = None;
        let mut last_pad = 0;
        let mut vss_y = (i32::MAX, i32::MIN);
        for row in 0..RESISTOR_ROWS {
            let in_row = per_row.min(bars - row * per_row);
            if in_row <= 0 {
                break;
            }
            let top = lowest - layers::TOPMETAL1_SPACE - row * row_pitch;
            let y = top - HEAD_STACK - high.y0;
            let mut upper = Vec::new();
            let mut lower = Vec::new();
            for index in 0..in_row {
                let x = row_right - (index + 1) * pitch + RESISTOR_GAP - view.bbox.x0;
                cell.instance(&view.name, x, y);
                let h = high.shifted(x, y);
                let l = low.shifted(x, y);
                upper.push(Rect::new(h.x0, h.y0, h.x1, h.y0 + HEAD_STACK));
                lower.push(Rect::new(l.x0, l.y1 - HEAD_STACK, l.x1, l.y1));
            }
            for (index, plate) in upper.iter().chain(lower.iter()).enumerate() {
                let what = format!("tail resistor row {} head {}", row + 1, index + 1);
                for (layer, rect) in stack_shapes(*plate, router, &per_bar, 0, 5, &what)? {
                    cell.rect(layer, rect);
                }
            }
            let span = |plates: &[Rect]| {
                plates
                    .iter()
                    .copied()
                    .reduce(|a, b| a.union(&b))
                    .expect("a bar")
            };
            let (up, down) = (span(&upper), span(&lower));
            if first_head.is_none() {
                first_head = lower.first().copied();
            }

            // emitter bar onto the emitter trunk
            let pad = Rect::new(column_c.0, up.y1 - HEAD_STACK.max(bar_height), column_c.1, up.y1);
            let emitter_bar = Rect::new(up.x0, up.y1 - bar_height, column_c.1, up.y1);
            cell.rect(TOPMETAL1.drawing, emitter_bar);
            cell.rect(TOPMETAL1.drawing, pad);
            let crossing = Crossing::of(pad, Rect::new(column_c.0, pad.y0, column_c.1, pad.y1))
                .ok_or_else(|| GenError::Layout("a resistor row misses the emitter trunk".into()))?;
            crossing.draw(cell, router, &row_load, "tail resistor TopVia2")?;
            last_pad = pad.y0;

            // vss bar onto the vss column
            let vss_bar = Rect::new(vss_column.0, down.y0, down.x1, down.y0 + bar_height.max(HEAD_STACK));
            cell.rect(TOPMETAL1.drawing, vss_bar);
            let crossing = Crossing::of(vss_bar, Rect::new(vss_column.0, vss_bar.y0, vss_column.1, vss_bar.y1))
                .ok_or_else(|| GenError::Layout("a resistor row misses the vss column".into()))?;
            crossing.draw(cell, router, &row_load, "tail resistor vss TopVia2")?;
            vss_y = (vss_y.0.min(vss_bar.y0), vss_y.1.max(vss_bar.y1));
        }
        cell.rect(TOPMETAL2.drawing, Rect::new(column_c.0, last_pad, column_c.1, lowest));
        let column = Rect::new(vss_column.0, vss_y.0, vss_column.1, vss_y.1);
        cell.rect(TOPMETAL2.drawing, column);
        let head = first_head.ok_or_else(|| GenError::Layout("the tail resistor has no bar".into()))?;
        Ok((column, head))
    }
}

const METALS: [Metal; 6] = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1];
const CUTS: [(Layer, Conductor, i32); 5] = [
    (layers::VIA1, Conductor::Via1, layers::VIA_ENCLOSURE),
    (layers::VIA2, Conductor::Via2, layers::VIA_ENCLOSURE),
    (layers::VIA3, Conductor::Via3, layers::VIA_ENCLOSURE),
    (layers::VIA4, Conductor::Via4, layers::VIA_ENCLOSURE),
    (layers::TOPVIA1, Conductor::TopVia1, layers::TOPVIA1_ENCLOSURE),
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

/// The width, length and bar count of an rppd line `x<name> a b vss rppd w= l= m=`.
fn parse_rppd(line: &str) -> Result<Rppd> {
    let value = |key: &str| -> Result<f64> {
        line.split_whitespace()
            .find_map(|field| field.strip_prefix(&format!("{key}=")))
            .and_then(|text| text.strip_suffix('u').unwrap_or(text).parse::<f64>().ok())
            .ok_or_else(|| GenError::Param(format!("{line}: no {key}")))
    };
    if !line.contains(" rppd ") {
        return Err(GenError::Param(format!("{line}: expected an rppd")));
    }
    Ok(Rppd {
        width: value("w")?,
        length: value("l")?,
        segments: value("m")? as u32,
    })
}
