use std::collections::BTreeMap;

use gds21::{GdsElement, GdsLibrary, GdsStruct};

use crate::error::{GenError, Result};
use crate::gilbert;
use crate::mixer::{Mixer, CORE};
use crate::mixer_tail::{self, TailLayout};
use kemiq_layout::cell::CellBuilder;
use kemiq_layout::geom::Rect;
use kemiq_layout::layers::{self, METAL4, TOPMETAL1, TOPMETAL2};
use kemiq_layout::route::{Crossing, Load, Router};
use kemiq_layout::rules::{Heating, Limits};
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

/// Width of the leads to the even-mode spirals.
const EVEN_LEAD: i32 = 3_000;

/// Room between the tail cell and the even-mode spirals' terminals.
const EVEN_CLEARANCE: i32 = 10_000;

/// TopMetal1 of the tail leads, which carry the whole tail.
const TAIL_LEAD: i32 = 4_000;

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

pub fn layout(
    mixer: &Mixer,
    gilbert_library: &GdsLibrary,
    tail: &TailLayout,
    limits: &Limits,
) -> Result<CoreLayout> {
    let router = Router::new(limits);
    let die = |amperes: f64| Load::new(amperes, Heating::Die);
    let tail_current = mixer.core().gilbert().tail_current() * gilbert::TAIL_FACTOR;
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
        ..Default::default()
    };

    // cells
    core.instance(gilbert::CELL, 0, offset);
    core.instance_reflected(gilbert::CELL, 0, -offset);

    // output trunks, taps and leads
    let outer = top + offset;
    let y_top = outer + RUN_CLEARANCE + LEAD_WIDTH;
    let lead_x0 = left - TRUNK_WIDTH - layers::TOPMETAL2_SPACE - LEAD_WIDTH;
    let inductors = mixer.inductors();
    let lload = inductors
        .iter()
        .find(|i| i.name == "lload")
        .ok_or_else(|| GenError::Layout("the block has no tuned load".into()))?;
    let across = inductors.iter().find(|i| i.name == "lacross");
    let even = inductors
        .iter()
        .find(|i| i.name == "leven1_0")
        .ok_or_else(|| GenError::Layout("the block has no even-mode inductor".into()))?;
    let load_pin = pin_offset(&lload.geometry, true);
    let across_pin = across.map(|a| pin_offset(&a.geometry, false));
    plan.trunk = Rect::new(left - TRUNK_WIDTH, -(outp.y1 + offset), left, outp.y1 + offset);
    plan.tap = Rect::new(lead_x0, -LEAD_WIDTH / 2, left - TRUNK_WIDTH, LEAD_WIDTH / 2);
    let lead_top = if across.is_some() { y_top } else { LEAD_WIDTH / 2 };
    plan.lead = Rect::new(lead_x0, -y_top, lead_x0 + LEAD_WIDTH, lead_top);
    plan.bottom_run = Rect::new(lead_x0, -y_top, -load_pin + PIN / 2, -y_top + LEAD_WIDTH);
    if let Some(pin) = across_pin {
        plan.top_run = Rect::new(lead_x0, y_top - LEAD_WIDTH, -pin + PIN / 2, y_top);
    }
    let mut runs = vec![plan.trunk, plan.tap, plan.lead, plan.bottom_run];
    if across.is_some() {
        runs.push(plan.top_run);
    }
    for rect in runs {
        core.rect(TOPMETAL2.drawing, rect);
        core.rect(TOPMETAL2.drawing, mirror_x(rect));
    }
    for upper in [true, false] {
        let pin = placed(outp, offset, upper);
        let patch = Rect::new(left, pin.y0, left + 500, pin.y1);
        core.rect(TOPMETAL2.drawing, patch);
        core.rect(TOPMETAL2.drawing, mirror_x(patch));
    }

    // tuned-load terminals: the inductor3 below, its tap at vcc, the inductor2 above
    let pin_at = |x: i32, y: i32| Rect::new(x - PIN / 2, y - PIN / 2, x + PIN / 2, y + PIN / 2);
    let low_y = -y_top + PIN / 2;
    core.port(TOPMETAL2, pin_at(-load_pin, low_y), "outp");
    core.port(TOPMETAL2, pin_at(load_pin, low_y), "outn");
    plan.sites.push(SpiralSite {
        name: "lload",
        pins: [Some((-load_pin, -y_top)), Some((0, -y_top)), Some((load_pin, -y_top))],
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
    let feed_height = 2 * layers::TOPVIA2_PITCH;
    plan.vcc_feed = Rect::new(-1930, -y_top, 1930, -y_top + feed_height);
    core.rect(TOPMETAL2.drawing, plan.vcc_feed);
    core.port(TOPMETAL2, pin_at(0, low_y), "vcc");
    let feed_bar = Rect::new(lead_x0 - 10_000, -y_top, 1930, -y_top + feed_height);
    core.rect(TOPMETAL1.drawing, feed_bar);
    Crossing::of(feed_bar, plan.vcc_feed)
        .ok_or_else(|| GenError::Layout("the vcc feed misses its bar".into()))?
        .draw(&mut core, &router, &die(tail_current), "vcc feed TopVia2")?;

    // tail leads to the tail cell right of the outn lead
    let tail_cell = &tail.library;
    let tail_x = -lead_x0 + layers::TOPMETAL2_SPACE + 2_000 - tail_extent(tail_cell)?.x0;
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
        core.rect(TOPMETAL2.drawing, drop);
        core.rect(TOPMETAL1.drawing, bar);
        Crossing::of(bar, drop)
            .ok_or_else(|| GenError::Layout("a tail lead misses its drop".into()))?
            .draw(&mut core, &router, &die(tail_current), "tail lead TopVia2")?;
    }

    // even-mode leads: t1 of each cell to a spiral on the right, t2 to one on the left
    let even_half = marker_half(&even.geometry);
    let even_pin = pin_offset(&even.geometry, false);
    let even_span = even.geometry.outer_diameter_nm() as i32;
    let t1_lead_y = outer - (t1.y1 - t1.y0) + EVEN_LEAD / 2;
    let tail_box = tail_extent(tail_cell)?.shifted(tail_x, tail_y);
    let tail_reach = tail_box.y1.max(-tail_box.y0);
    let clear_y = snap_up(
        (tail_reach + layers::TOPMETAL1_SPACE + EVEN_LEAD / 2)
            .max(plan.vcc_feed.y1.abs() - layers::TOPMETAL1_SPACE - EVEN_LEAD / 2)
            .max(t1_lead_y),
    );
    let site_y = snap_up((clear_y + even_pin).max(even_span));
    let tail_right = tail_box.x1;
    let site_x = even_site_x(&plan.sites, even_span, even_half, site_y, tail_right + EVEN_CLEARANCE);
    for (upper, cell) in [(true, "0"), (false, "90")] {
        let sign = if upper { 1 } else { -1 };
        let t1_pin = placed(t1, offset, upper);
        let t2_pin = placed(t2, offset, upper);

        // t1 along the outer edge, past the vcc feed, then out beyond the tail cell
        let y = sign * t1_lead_y;
        let la_y = sign * (site_y - even_pin);
        let step = plan.vcc_feed.x1 + layers::TOPMETAL1_SPACE;
        let along = Rect::new(t1_pin.x0, y - EVEN_LEAD / 2, step + EVEN_LEAD, y + EVEN_LEAD / 2);
        let down = Rect::new(step, y.min(la_y) - EVEN_LEAD / 2, step + EVEN_LEAD, y.max(la_y) + EVEN_LEAD / 2);
        let out = Rect::new(step, la_y - EVEN_LEAD / 2, site_x, la_y + EVEN_LEAD / 2);
        for rect in [along, down, out] {
            core.rect(TOPMETAL1.drawing, rect);
        }
        core.port(TOPMETAL1, pin_at(site_x - PIN / 2, la_y), &format!("t1_{cell}"));
        let centre = (site_x + even_half, sign * site_y);
        plan.sites.push(SpiralSite {
            name: if upper { "leven1_0" } else { "leven1_90" },
            pins: [Some((site_x, la_y)), Some((site_x, sign * (site_y + even_pin))), None],
            turns: Rect::new(
                centre.0 - even_span / 2,
                centre.1 - even_span / 2,
                centre.0 + even_span / 2,
                centre.1 + even_span / 2,
            ),
        });

        // t2 through the gap to the left
        let (y0, y1) = if upper {
            (GAP / 2 - EVEN_LEAD, t2_pin.y0 + 500)
        } else {
            (t2_pin.y1 - 500, -GAP / 2 + EVEN_LEAD)
        };
        let left_x = -site_x;
        let vertical_x = lead_x0 - layers::TOPMETAL1_SPACE - EVEN_LEAD - 10_000;
        let t2_lead = Rect::new(vertical_x, y0, -3_800, y1);
        core.rect(TOPMETAL1.drawing, t2_lead);
        let la_y = sign * (site_y - even_pin);
        let vertical = Rect::new(vertical_x, y0.min(la_y - EVEN_LEAD / 2), vertical_x + EVEN_LEAD, y1.max(la_y + EVEN_LEAD / 2));
        core.rect(TOPMETAL1.drawing, vertical);
        let to_pin = Rect::new(left_x, la_y - EVEN_LEAD / 2, vertical_x + EVEN_LEAD, la_y + EVEN_LEAD / 2);
        core.rect(TOPMETAL1.drawing, to_pin);
        core.port(TOPMETAL1, pin_at(left_x + PIN / 2, la_y), &format!("t2_{cell}"));
        let centre = (left_x - even_half, sign * site_y);
        plan.sites.push(SpiralSite {
            name: if upper { "leven2_0" } else { "leven2_90" },
            pins: [Some((left_x, la_y)), Some((left_x, sign * (site_y + even_pin))), None],
            turns: Rect::new(
                centre.0 - even_span / 2,
                centre.1 - even_span / 2,
                centre.0 + even_span / 2,
                centre.1 + even_span / 2,
            ),
        });
    }

    // data and select ports
    for (upper, cell) in [(true, "0"), (false, "90")] {
        let ap = placed(g("ap")?, offset, upper);
        let an = placed(g("an")?, offset, upper);
        let line = |rect: Rect, to: i32| Rect::new(to.min(rect.x0), rect.y0, to.max(rect.x1), rect.y1);
        let reach = lead_x0 - 4_000;
        let ap_line = line(ap, reach);
        let an_line = line(an, -reach);
        core.rect(METAL4.drawing, ap_line);
        core.rect(METAL4.drawing, an_line);
        core.port(METAL4, Rect::new(reach, ap.y0, reach + PIN, ap.y1), &format!("a{cell}p"));
        core.port(METAL4, Rect::new(-reach - PIN, an.y0, -reach, an.y1), &format!("a{cell}n"));
    }

    let mut structs: Vec<GdsStruct> = Vec::new();
    for library in [gilbert_library, tail_cell] {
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

/// The box of a spiral's turns whose terminal edge's middle is at `edge`, standing away from
/// the core in `direction`.
fn turns_box(geometry: &Geometry, edge: (i32, i32), direction: (i32, i32)) -> Rect {
    let half = marker_half(geometry);
    let span = geometry.outer_diameter_nm() as i32 / 2;
    let centre = (edge.0 + direction.0 * half, edge.1 + direction.1 * half);
    Rect::new(centre.0 - span, centre.1 - span, centre.0 + span, centre.1 + span)
}

/// The leftmost x of any shape of the tail cell's top struct or its device instances, taken
/// from the tail cell's port pads and the resistor block.
fn tail_extent(library: &GdsLibrary) -> Result<Rect> {
    let flat = kemiq_layout::flat::FlatLayout::from_library(library, mixer_tail::CELL)?;
    flat.bbox()
        .ok_or_else(|| GenError::Layout("the tail cell is empty".into()))
}

fn snap_up(value: i32) -> i32 {
    -(-value).div_euclid(layers::GRID) * layers::GRID
}

/// The nearest terminal edge, right of the core, for even-mode spirals whose turns stand
/// `half` beyond it at heights plus and minus `y`, one outer diameter clear of the spirals in
/// `sites`, and no nearer than `least`.
fn even_site_x(sites: &[SpiralSite], span: i32, half: i32, y: i32, least: i32) -> i32 {
    let mut x = snap_up(least);
    loop {
        let centre = x + half;
        let turns = |sign: i32| {
            Rect::new(centre - span / 2, sign * y - span / 2, centre + span / 2, sign * y + span / 2)
        };
        let clear = sites.iter().all(|site| {
            [turns(1), turns(-1)].iter().all(|t| gap(t, &site.turns) >= span.max(site.turns.width()))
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

