use std::path::Path;

use gds21::GdsLibrary;

use crate::cell::CellBuilder;
use crate::device::{DeviceRequest, DeviceView};
use crate::error::{GenError, Result};
use crate::geom::Rect;
use crate::layers::{self, METAL1, METAL2, METAL3};
use crate::npn::Npn13G2;

pub const CELL: &str = "kemiq_gilbert";

/// Port order of the subcircuit.
pub const PORTS: [&str; 10] = [
    "outp", "outn", "lop", "lon", "ap", "an", "t1", "t2", "tail", "vss",
];

/// Quad current density at the LO crest, below the 2.5 mA per emitter of peak fT.
pub const QUAD_CURRENT_PER_EMITTER: f64 = 1.5e-3;

/// The data pair carries the whole tail at the same density.
pub const DATA_CURRENT_PER_EMITTER: f64 = 1.5e-3;

pub const DEFAULT_TAIL_CURRENT: f64 = 15e-3;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Role {
    Quad,
    Data,
}

struct Transistor {
    name: &'static str,
    role: Role,
    collector: &'static str,
    base: &'static str,
    emitter: &'static str,
}

// The quad is stacked lop, lon, lon, lop from the top, so both LO phases share one
// centroid and a linear VBE gradient along the stack moves both halves of the quad alike.
const TRANSISTORS: [Transistor; 6] = [
    Transistor {
        name: "xq1",
        role: Role::Quad,
        collector: "outp",
        base: "lop",
        emitter: "t1",
    },
    Transistor {
        name: "xq2",
        role: Role::Quad,
        collector: "outn",
        base: "lon",
        emitter: "t1",
    },
    Transistor {
        name: "xq3",
        role: Role::Quad,
        collector: "outp",
        base: "lon",
        emitter: "t2",
    },
    Transistor {
        name: "xq4",
        role: Role::Quad,
        collector: "outn",
        base: "lop",
        emitter: "t2",
    },
    Transistor {
        name: "xq5",
        role: Role::Data,
        collector: "t1",
        base: "ap",
        emitter: "tail",
    },
    Transistor {
        name: "xq6",
        role: Role::Data,
        collector: "t2",
        base: "an",
        emitter: "tail",
    },
];

#[derive(Clone, Copy, PartialEq, Eq)]
enum End {
    Top,
    Bottom,
}

// vertical Metal3 trunks, left to right, mirrored about the tail
const TRUNKS: [(&str, i32, End); 9] = [
    ("outp", 1600, End::Top),
    ("t1", 1600, End::Top),
    ("lop", 1000, End::Top),
    ("ap", 1000, End::Bottom),
    ("tail", 1600, End::Bottom),
    ("an", 1000, End::Bottom),
    ("lon", 1000, End::Top),
    ("t2", 1600, End::Top),
    ("outn", 1600, End::Top),
];

const TRUNK_MARGIN: i32 = 100;
const MIN_TRUNK_GAP: i32 = 300;
const PORT_LENGTH: i32 = 1000;
const TRUNK_OVERHANG: i32 = 100;

/// One Gilbert cell: the LO quad and the data sign pair below it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct GilbertCell {
    tail_current: f64,
    quad: Npn13G2,
    data: Npn13G2,
}

impl Default for GilbertCell {
    fn default() -> Self {
        GilbertCell::new(DEFAULT_TAIL_CURRENT).expect("default sizing is within the kit's limits")
    }
}

impl GilbertCell {
    /// Sizes both pairs from the tail current at their design current density.
    pub fn new(tail_current: f64) -> Result<Self> {
        if !tail_current.is_finite() || tail_current <= 0.0 {
            return Err(GenError::Param(format!(
                "tail current {tail_current} A must be positive and finite"
            )));
        }
        let count = |density: f64| ((tail_current / density) - 1e-9).ceil().max(1.0) as u32;
        GilbertCell::with_sizes(
            tail_current,
            count(QUAD_CURRENT_PER_EMITTER),
            count(DATA_CURRENT_PER_EMITTER),
        )
    }

    /// Explicit emitter counts. The conducting quad device and data device each carry the
    /// whole tail in a held state.
    pub fn with_sizes(tail_current: f64, quad_emitters: u32, data_emitters: u32) -> Result<Self> {
        let quad = Npn13G2::new(quad_emitters)?;
        let data = Npn13G2::new(data_emitters)?;
        quad.check_current(tail_current, "quad device")?;
        data.check_current(tail_current, "data device")?;
        Ok(GilbertCell {
            tail_current,
            quad,
            data,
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
            "* {CELL}, written by kemiq build: tail {:.2} mA\n.subckt {CELL} {}\n",
            self.tail_current * 1e3,
            PORTS.join(" ")
        );
        for q in &TRANSISTORS {
            let npn = self.device(q.role);
            text.push_str(&format!(
                "{} {} {} {} vss npn13G2 {}\n",
                q.name,
                q.collector,
                q.base,
                q.emitter,
                npn.spice_params()
            ));
        }
        text.push_str(&format!(".ends {CELL}\n"));
        text
    }

    /// Places the drawn devices from `device_dir` and draws every wire, tie and port.
    pub fn layout(&self, device_dir: &Path) -> Result<GdsLibrary> {
        let quad = DeviceView::load(device_dir, &self.quad.cell_name(), &["C", "B", "E"])?;
        let data = DeviceView::load(device_dir, &self.data.cell_name(), &["C", "B", "E"])?;
        let view = |role: Role| match role {
            Role::Quad => &quad,
            Role::Data => &data,
        };
        for v in [&quad, &data] {
            if v.ring.is_none() {
                return Err(GenError::Layout(format!(
                    "device {} has no substrate ring",
                    v.name
                )));
            }
        }

        let left = TRANSISTORS
            .iter()
            .map(|q| view(q.role).bbox.x0)
            .min()
            .unwrap_or(0);
        let height: i32 = TRANSISTORS.iter().map(|q| view(q.role).bbox.height()).sum();

        // rows from the top, bboxes abutting so that the pSD rings merge
        let mut origins = Vec::new();
        let mut top = height;
        for q in &TRANSISTORS {
            let bbox = view(q.role).bbox;
            origins.push((-left, top - bbox.y1));
            top -= bbox.height();
        }

        // trunks must cross every pin of every row, so they stay within the common x range
        let (mut span_x0, mut span_x1) = (i32::MIN, i32::MAX);
        for (q, (dx, _)) in TRANSISTORS.iter().zip(&origins) {
            for pin in ["C", "B", "E"] {
                let (_, rect) = view(q.role).pin(pin)?;
                span_x0 = span_x0.max(rect.x0 + dx);
                span_x1 = span_x1.min(rect.x1 + dx);
            }
        }
        if span_x0 >= span_x1 {
            return Err(GenError::Layout("the device pins share no x range".into()));
        }
        let trunks = place_trunks(span_x0 + TRUNK_MARGIN, span_x1 - TRUNK_MARGIN, height)?;
        let trunk = |net: &str| {
            trunks
                .iter()
                .find(|(name, _, _)| *name == net)
                .map(|(_, rect, _)| *rect)
                .ok_or_else(|| GenError::Layout(format!("no trunk for net {net}")))
        };

        let mut cell = CellBuilder::new(CELL);
        let mut rings = Vec::new();
        let mut reach: Vec<(&str, i32, i32)> = Vec::new();
        for (q, &(dx, dy)) in TRANSISTORS.iter().zip(&origins) {
            let device = view(q.role);
            cell.instance(&device.name, dx, dy);

            let (_, emitter) = device.pin("E")?;
            let emitter = emitter.shifted(dx, dy);
            for (pin, net) in [("C", q.collector), ("B", q.base), ("E", q.emitter)] {
                let (layer, rect) = device.pin(pin)?;
                let rect = rect.shifted(dx, dy);
                let landing = if layer == METAL1.pin {
                    let strap = strap_clear_of(rect, emitter)?;
                    cell.rect(METAL2.drawing, strap);
                    let cuts = strap_cuts(&strap);
                    if cuts.is_empty() {
                        return Err(GenError::Layout(format!(
                            "{}.{pin}: no room for Via1",
                            q.name
                        )));
                    }
                    cell.rects(layers::VIA1, &cuts);
                    strap
                } else {
                    rect
                };
                let region = landing.intersection(&trunk(net)?).ok_or_else(|| {
                    GenError::Layout(format!("{}.{pin} misses trunk {net}", q.name))
                })?;
                let region = Rect::new(
                    region.x0 + layers::VIA_ENCLOSURE,
                    region.y0
                        + if layer == METAL1.pin {
                            10
                        } else {
                            layers::VIA_ENCLOSURE
                        },
                    region.x1 - layers::VIA_ENCLOSURE,
                    region.y1
                        - if layer == METAL1.pin {
                            10
                        } else {
                            layers::VIA_ENCLOSURE
                        },
                );
                let cuts = region.cut_array(layers::VIA_SIZE, layers::VIA_PITCH, layers::GRID);
                if cuts.is_empty() {
                    return Err(GenError::Layout(format!(
                        "{}.{pin}: no room for Via2",
                        q.name
                    )));
                }
                cell.rects(layers::VIA2, &cuts);
                reach.push((net, landing.y0, landing.y1));
            }

            let ring = device.ring.expect("checked above");
            let ring = crate::device::Ring {
                outer: ring.outer.shifted(dx, dy),
                inner: ring.inner.shifted(dx, dy),
            };
            substrate_tie(&mut cell, &ring);
            rings.push(ring);
        }

        // vss between the rings of neighbouring rows
        for pair in rings.windows(2) {
            let (upper, lower) = (pair[0], pair[1]);
            let x0 = upper.outer.x0.max(lower.outer.x0);
            let x1 = upper.outer.x1.min(lower.outer.x1);
            cell.rect(
                METAL1.drawing,
                Rect::new(x0, lower.outer.y1, x1, upper.outer.y0),
            );
        }
        let first = rings[0];
        cell.port(
            METAL1,
            Rect::new(
                first.outer.x0,
                first.inner.y0,
                first.inner.x0,
                first.inner.y1,
            ),
            "vss",
        );

        // each trunk runs from its port to the farthest pin of its net
        for (net, full, end) in &trunks {
            let landings = reach.iter().filter(|(n, _, _)| n == net);
            let (low, high) = landings.fold((full.y1, full.y0), |(low, high), (_, y0, y1)| {
                (low.min(*y0), high.max(*y1))
            });
            if low >= high {
                return Err(GenError::Layout(format!("net {net} reaches no device pin")));
            }
            let rect = match end {
                End::Top => Rect::new(
                    full.x0,
                    (low - TRUNK_OVERHANG).max(full.y0),
                    full.x1,
                    full.y1,
                ),
                End::Bottom => Rect::new(
                    full.x0,
                    full.y0,
                    full.x1,
                    (high + TRUNK_OVERHANG).min(full.y1),
                ),
            };
            cell.rect(METAL3.drawing, rect);
            let pin = match end {
                End::Top => Rect::new(rect.x0, rect.y1 - PORT_LENGTH, rect.x1, rect.y1),
                End::Bottom => Rect::new(rect.x0, rect.y0, rect.x1, rect.y0 + PORT_LENGTH),
            };
            cell.port(METAL3, pin, net);
        }

        let mut names = Vec::new();
        let mut structs = Vec::new();
        for device in [&quad, &data] {
            if !names.contains(&device.name) {
                names.push(device.name.clone());
                structs.extend(device.structs.iter().cloned());
            }
        }
        structs.push(cell.finish());
        Ok(crate::cell::library(structs))
    }
}

fn place_trunks(x0: i32, x1: i32, height: i32) -> Result<Vec<(&'static str, Rect, End)>> {
    let widths: i32 = TRUNKS.iter().map(|(_, w, _)| w).sum();
    let gaps = TRUNKS.len() as i32 - 1;
    let gap = ((x1 - x0 - widths) / gaps).div_euclid(layers::GRID) * layers::GRID;
    if gap < MIN_TRUNK_GAP {
        return Err(GenError::Layout(format!(
            "the devices are {} nm wide, too narrow for {} trunks",
            x1 - x0,
            TRUNKS.len()
        )));
    }
    let mut x = x0;
    Ok(TRUNKS
        .iter()
        .map(|&(net, width, end)| {
            let rect = Rect::new(x, 0, x + width, height);
            x += width + gap;
            (net, rect, end)
        })
        .collect())
}

/// Metal2 strap over a Metal1 pin bar, kept a wide-metal space from the emitter's Metal2.
fn strap_clear_of(bar: Rect, emitter: Rect) -> Result<Rect> {
    let mut strap = bar;
    if bar.y0 >= emitter.y1 {
        strap.y0 = strap.y0.max(emitter.y1 + layers::WIDE_METAL_SPACE);
    } else if bar.y1 <= emitter.y0 {
        strap.y1 = strap.y1.min(emitter.y0 - layers::WIDE_METAL_SPACE);
    } else {
        return Err(GenError::Layout(
            "a Metal1 pin overlaps the emitter's Metal2".into(),
        ));
    }
    if strap.height() < layers::VIA_SIZE + 20 {
        return Err(GenError::Layout(format!(
            "Metal1 pin bar {bar:?} leaves no room for a Metal2 strap"
        )));
    }
    Ok(strap)
}

fn strap_cuts(strap: &Rect) -> Vec<Rect> {
    let region = Rect::new(
        strap.x0 + layers::VIA_ENCLOSURE,
        strap.y0 + 10,
        strap.x1 - layers::VIA_ENCLOSURE,
        strap.y1 - 10,
    );
    region.cut_array(layers::VIA_SIZE, layers::VIA_PITCH, layers::GRID)
}

/// Contacts and Metal1 on the PCell's Activ ring, which lies in its pSD.
fn substrate_tie(cell: &mut CellBuilder, ring: &crate::device::Ring) {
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
