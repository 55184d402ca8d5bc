use std::path::Path;

use gds21::GdsLibrary;

use crate::cell::CellBuilder;
use crate::current::{Branch, Conductor, Heating, Probe, Section};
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

/// Largest tail current over the corners and the supply range, over the nominal tail, until
/// the mixer block's supply bench prints it.
pub const TAIL_FACTOR: f64 = 1.25;

/// Current gain for the base paths, below the least that the kit's model gives at the tail
/// current over the corners (about 150) and a third of the least that the SG13G2 Process
/// Specification gives at VBE = 0.7 V (300, section 3.1).
pub const BASE_CURRENT_GAIN: f64 = 100.0;

/// VCE of the conducting devices at 3.3 V: collectors at 3.3 V, quad emitters at 2.1 V and
/// data emitters at 1.4 V.
pub const QUAD_VCE: f64 = 1.2;
pub const DATA_VCE: f64 = 0.7;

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

    fn views(&self, device_dir: &Path) -> Result<(DeviceView, DeviceView)> {
        let quad = DeviceView::load(device_dir, &self.quad.cell_name(), &["C", "B", "E"])?;
        let data = DeviceView::load(device_dir, &self.data.cell_name(), &["C", "B", "E"])?;
        Ok((quad, data))
    }

    /// Places the drawn devices from `device_dir` and draws every wire, tie and port.
    pub fn layout(&self, device_dir: &Path) -> Result<GdsLibrary> {
        let (quad, data) = self.views(device_dir)?;
        for v in [&quad, &data] {
            if v.ring.is_none() {
                return Err(GenError::Layout(format!(
                    "device {} has no substrate ring",
                    v.name
                )));
            }
        }
        let plan = floorplan(&quad, &data)?;

        let mut cell = CellBuilder::new(CELL);
        let mut rings = Vec::new();
        let mut reach: Vec<(&str, i32, i32)> = Vec::new();
        for row in &plan.rows {
            cell.instance(&row.view.name, row.dx, row.dy);
            for route in plan.routes(row)? {
                if let Some(strap) = route.strap {
                    cell.rect(METAL2.drawing, strap);
                    cell.rects(layers::VIA1, &route.strap_cuts);
                }
                cell.rects(layers::VIA2, &route.trunk_cuts);
                reach.push((route.net, route.landing.y0, route.landing.y1));
            }

            let ring = row.view.ring.expect("checked above");
            let ring = crate::device::Ring {
                outer: ring.outer.shifted(row.dx, row.dy),
                inner: ring.inner.shifted(row.dx, row.dy),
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
        for (net, full, end) in &plan.trunks {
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

    /// Every DC path of the cell as `layout` draws it, from each device terminal through the
    /// PCell's contacts or vias, the strap and the Via2 array to the trunk of its net, for the
    /// current-density check.
    pub fn branches(&self, device_dir: &Path, loads: &BranchLoads) -> Result<Vec<Branch>> {
        loads.validate()?;
        let (quad, data) = self.views(device_dir)?;
        let plan = floorplan(&quad, &data)?;
        let current = self.tail_current * loads.tail_factor;
        let heating = |row: &Row| {
            let (vce, thermal_resistance) = loads.of(row.transistor.role);
            Heating::Device {
                name: row.transistor.name.to_string(),
                current,
                vce,
                thermal_resistance,
            }
        };
        let rise = |row: &Row| {
            let (vce, thermal_resistance) = loads.of(row.transistor.role);
            thermal_resistance * current * vce
        };

        let mut branches = Vec::new();
        for (index, row) in plan.rows.iter().enumerate() {
            let own = heating(row);
            for route in plan.routes(row)? {
                let end = plan.end(route.net)?;
                let crossed = match end {
                    End::Top => &plan.rows[..=index],
                    End::Bottom => &plan.rows[index..],
                };
                // the trunk runs over every row between its landing and its port
                let hottest = crossed
                    .iter()
                    .fold(row, |best, r| if rise(r) > rise(best) { r } else { best });

                let (bar, landing, trunk) = (route.bar, route.landing, route.trunk);
                let section = |label: &str, probe: Probe, heating: &Heating| Section {
                    label: label.to_string(),
                    probe,
                    heating: heating.clone(),
                };
                let beside_trunk = if landing.x1 - trunk.x1 >= trunk.x0 - landing.x0 {
                    trunk.x1 + layers::GRID
                } else {
                    trunk.x0 - layers::GRID
                };
                let across_landing = |layer: Conductor| Probe::Line {
                    layer,
                    from: (beside_trunk, landing.y0),
                    to: (beside_trunk, landing.y1),
                };
                let mut sections = Vec::new();
                if let Some(strap) = route.strap {
                    // the current crosses the pin bar from its contacts to the strap's Via1,
                    // so the bar's length is its width
                    let middle = (bar.y0 + bar.y1) / 2;
                    sections.push(section(
                        "contact bars",
                        Probe::Cuts {
                            layer: Conductor::Cont,
                            region: bar,
                        },
                        &own,
                    ));
                    sections.push(section(
                        "pin bar",
                        Probe::Line {
                            layer: Conductor::Metal1,
                            from: (bar.x0, middle),
                            to: (bar.x1, middle),
                        },
                        &own,
                    ));
                    sections.push(section(
                        "strap Via1",
                        Probe::Cuts {
                            layer: Conductor::Via1,
                            region: strap,
                        },
                        &own,
                    ));
                    sections.push(section("strap", across_landing(Conductor::Metal2), &own));
                } else {
                    // emitter bar over the PCell's Via1
                    sections.push(section(
                        "emitter Via1",
                        Probe::Cuts {
                            layer: Conductor::Via1,
                            region: bar,
                        },
                        &own,
                    ));
                    sections.push(section(
                        "emitter bar",
                        across_landing(Conductor::Metal2),
                        &own,
                    ));
                }
                sections.push(section(
                    "trunk Via2",
                    Probe::Cuts {
                        layer: Conductor::Via2,
                        region: route.trunk_region,
                    },
                    &own,
                ));
                let level = match end {
                    End::Top => landing.y1 + layers::GRID,
                    End::Bottom => landing.y0 - layers::GRID,
                };
                sections.push(section(
                    "trunk",
                    Probe::Line {
                        layer: Conductor::Metal3,
                        from: (trunk.x0, level),
                        to: (trunk.x1, level),
                    },
                    &heating(hottest),
                ));

                branches.push(Branch {
                    name: format!("{}.{}", row.transistor.name, route.pin.to_lowercase()),
                    net: route.net.to_string(),
                    current: if route.pin == "B" {
                        current / loads.current_gain
                    } else {
                        current
                    },
                    sections,
                });
            }
        }
        Ok(branches)
    }
}

/// One device of the stack, placed.
struct Row<'a> {
    transistor: &'static Transistor,
    view: &'a DeviceView,
    dx: i32,
    dy: i32,
}

/// The rows of devices and the trunks over them, as the layout places them.
struct Floorplan<'a> {
    rows: Vec<Row<'a>>,
    trunks: Vec<(&'static str, Rect, End)>,
}

/// One pin's wiring to the trunk of its net: the PCell's pin shape, the Metal2 strap with its
/// Via1 over a Metal1 pin, and the Via2 array where the landing meets the trunk.
struct Route {
    pin: &'static str,
    net: &'static str,
    bar: Rect,
    strap: Option<Rect>,
    strap_cuts: Vec<Rect>,
    landing: Rect,
    trunk: Rect,
    trunk_region: Rect,
    trunk_cuts: Vec<Rect>,
}

fn floorplan<'a>(quad: &'a DeviceView, data: &'a DeviceView) -> Result<Floorplan<'a>> {
    let view = |role: Role| match role {
        Role::Quad => quad,
        Role::Data => data,
    };
    let left = TRANSISTORS
        .iter()
        .map(|q| view(q.role).bbox.x0)
        .min()
        .unwrap_or(0);
    let height: i32 = TRANSISTORS.iter().map(|q| view(q.role).bbox.height()).sum();

    // rows from the top, bboxes abutting so that the pSD rings merge
    let mut rows = Vec::new();
    let mut top = height;
    for q in &TRANSISTORS {
        let device = view(q.role);
        rows.push(Row {
            transistor: q,
            view: device,
            dx: -left,
            dy: top - device.bbox.y1,
        });
        top -= device.bbox.height();
    }

    // trunks must cross every pin of every row, so they stay within the common x range
    let (mut span_x0, mut span_x1) = (i32::MIN, i32::MAX);
    for row in &rows {
        for pin in ["C", "B", "E"] {
            let (_, rect) = row.view.pin(pin)?;
            span_x0 = span_x0.max(rect.x0 + row.dx);
            span_x1 = span_x1.min(rect.x1 + row.dx);
        }
    }
    if span_x0 >= span_x1 {
        return Err(GenError::Layout("the device pins share no x range".into()));
    }
    let trunks = place_trunks(span_x0 + TRUNK_MARGIN, span_x1 - TRUNK_MARGIN, height)?;
    Ok(Floorplan { rows, trunks })
}

impl Floorplan<'_> {
    fn trunk(&self, net: &str) -> Result<Rect> {
        self.trunks
            .iter()
            .find(|(name, _, _)| *name == net)
            .map(|(_, rect, _)| *rect)
            .ok_or_else(|| GenError::Layout(format!("no trunk for net {net}")))
    }

    fn end(&self, net: &str) -> Result<End> {
        self.trunks
            .iter()
            .find(|(name, _, _)| *name == net)
            .map(|(_, _, end)| *end)
            .ok_or_else(|| GenError::Layout(format!("no trunk for net {net}")))
    }

    fn routes(&self, row: &Row) -> Result<Vec<Route>> {
        let (q, device, dx, dy) = (row.transistor, row.view, row.dx, row.dy);
        let (_, emitter) = device.pin("E")?;
        let emitter = emitter.shifted(dx, dy);
        let mut routes = Vec::new();
        for (pin, net) in [("C", q.collector), ("B", q.base), ("E", q.emitter)] {
            let (layer, bar) = device.pin(pin)?;
            let bar = bar.shifted(dx, dy);
            let (strap, cuts) = if layer == METAL1.pin {
                let strap = strap_clear_of(bar, emitter)?;
                let cuts = strap_cuts(&strap);
                if cuts.is_empty() {
                    return Err(GenError::Layout(format!(
                        "{}.{pin}: no room for Via1",
                        q.name
                    )));
                }
                (Some(strap), cuts)
            } else {
                (None, Vec::new())
            };
            let landing = strap.unwrap_or(bar);
            let trunk = self.trunk(net)?;
            let trunk_region = landing
                .intersection(&trunk)
                .ok_or_else(|| GenError::Layout(format!("{}.{pin} misses trunk {net}", q.name)))?;
            let inset = if layer == METAL1.pin {
                10
            } else {
                layers::VIA_ENCLOSURE
            };
            let region = Rect::new(
                trunk_region.x0 + layers::VIA_ENCLOSURE,
                trunk_region.y0 + inset,
                trunk_region.x1 - layers::VIA_ENCLOSURE,
                trunk_region.y1 - inset,
            );
            let trunk_cuts = region.cut_array(layers::VIA_SIZE, layers::VIA_PITCH, layers::GRID);
            if trunk_cuts.is_empty() {
                return Err(GenError::Layout(format!(
                    "{}.{pin}: no room for Via2",
                    q.name
                )));
            }
            routes.push(Route {
                pin,
                net,
                bar,
                strap,
                strap_cuts: cuts,
                landing,
                trunk,
                trunk_region,
                trunk_cuts,
            });
        }
        Ok(routes)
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
