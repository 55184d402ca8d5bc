use std::collections::BTreeMap;
use std::path::Path;

use gds21::GdsStruct;
use kemiq_eq::electromigration::derating;

use crate::cell::CellBuilder;
use crate::device::{DeviceRequest, DeviceView, Ring, NO_PINS};
use crate::error::{LayoutError, Result};
use crate::geom::Rect;
use crate::layers::{
    self, Layer, METAL1, METAL1_WIDE_SPACE, METAL2, METAL3, METAL4, METAL5, MIM_SPACE, TOPMETAL1,
    TOPMETAL2, VERY_WIDE_SPACE,
};
use crate::npn::Npn13G2;
use crate::primitives::{CapCmim, Channel, HvMos, Rppd, RPPD_MA_PER_UM};
use crate::route::{self, Load, Router, ENDCAP, GRID, VIA_RULE};
use crate::rules::{Conductor, Heating, TOLERANCE};
use crate::terminal::{Terminal, Wrapped};

/// Every shape but the stubs keeps this far inside its box, half of the widest space that a
/// layer asks of a neighbour's: TopMetal2 2 um (TM2.b), then NWell of another net 1.8 um
/// (NW.b1).
pub const MARGIN: i32 = 1000;
pub const STUB_WIDTH: i32 = 500;
pub const STUB_SPACE: i32 = 500;

/// Metal1 strips that the MOS PCells draw over each source and drain
const STRIP_WIDTH: i32 = 160;
const STRAP_MINIMUM: i32 = 300;
/// tallest strap drawn for one pin
const STRAP_ROOM: i32 = 10_000;

// gate contact row over the joined fingers
const GATE_BAND: i32 = 260;
const CONT_OVERLAP: i32 = 50;
const POLY_OVER_CONT: i32 = 70;

// substrate and NWell ties: Activ under Metal1, one row of contacts
const TIE_HEIGHT: i32 = 360;
const TIE_INSET: i32 = 100;
const PSD_OVER_TIE: i32 = 100;
const NWELL_OVER_TIE: i32 = 400;
/// Activ outside thick oxide to ThickGateOx (TGO.b)
const THICK_OX_SPACE: i32 = 270;
/// pSD to the gate of a thick-oxide nFET (pSD.j1)
const PSD_TO_GATE: i32 = 400;
/// pSD to N+ Activ in NWell (pSD.d1)
const PSD_TO_NTAP: i32 = 30;
/// a tie's pSD to an rppd's pSD and EXTBlock (pSD.b, EXTB.c)
const RPPD_TIE_SPACE: i32 = 320;
const RPPD_GAP: i32 = 600;

/// Longest rppd bar drawn, nm. A longer rppd is folded into bars in series, which keeps the
/// 50 kohm keepers within the height of the 6 pF cap_cmim box.
pub const LONGEST_BAR: i64 = 60_000;

// cap_cmim via stacks
const STACK_MINIMUM: i32 = 2000;
/// TopMetal2 stays narrower than 5 um, beyond which TM2.bR asks 5 um of space
const TOPMETAL2_WIDEST: i32 = 4990;
const STACK_SPACE: i32 = 1000;

/// One device of the bias network as its netlist line gives it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Device {
    Mos(HvMos),
    Rppd(Rppd),
    Npn(Npn13G2),
    Cmim(CapCmim),
}

/// The largest DC of each pin of a MOS device, A.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct MosCurrents {
    pub d: f64,
    pub g: f64,
    pub s: f64,
    pub b: f64,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct RppdCurrents {
    pub a: f64,
    pub b: f64,
    pub vss: f64,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct NpnCurrents {
    pub c: f64,
    pub b: f64,
    pub e: f64,
    pub vss: f64,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CmimCurrents {
    pub plus: f64,
    pub minus: f64,
}

/// An instance line of the netlist: `x<name> <nets> <model> key=value ...`.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub nets: Vec<String>,
    pub device: Device,
}

impl Device {
    /// Pins in the order of the netlist line.
    pub fn pins(&self) -> &'static [&'static str] {
        match self {
            Device::Mos(_) => &["d", "g", "s", "b"],
            Device::Rppd(_) => &["a", "b", "vss"],
            Device::Npn(_) => &["c", "b", "e", "vss"],
            Device::Cmim(_) => &["plus", "minus"],
        }
    }

    pub fn model(&self) -> &'static str {
        match self {
            Device::Mos(mos) if mos.channel == Channel::N => "sg13_hv_nmos",
            Device::Mos(_) => "sg13_hv_pmos",
            Device::Rppd(_) => "rppd",
            Device::Npn(_) => "npn13G2",
            Device::Cmim(_) => "cap_cmim",
        }
    }

    /// The device cells for the PCell script, one for every kind but an rppd longer than
    /// LONGEST_BAR, which takes a cell for each length of its bars. Bars in parallel are one
    /// cell placed again, so a request leaves m out.
    pub fn requests(&self) -> Result<Vec<DeviceRequest>> {
        let request = |name: String, pcell: &str, params: Vec<(&str, String)>| DeviceRequest {
            name,
            pcell: pcell.to_string(),
            params: params
                .into_iter()
                .map(|(key, value)| (key.to_string(), value))
                .collect(),
        };
        Ok(match self {
            Device::Mos(mos) => {
                let pcell = match mos.channel {
                    Channel::N => "nmosHV",
                    Channel::P => "pmosHV",
                };
                let (width, length) = (nanometres(mos.width)?, nanometres(mos.length)?);
                let fingers = i64::from(mos.fingers);
                if width % fingers != 0 || (width / fingers) % i64::from(GRID) != 0 {
                    return Err(LayoutError::Param(format!(
                        "{pcell} w = {} with ng = {fingers}: the finger width is off the 5 nm grid",
                        microns(width)
                    )));
                }
                vec![request(
                    format!("{pcell}_w{width}_l{length}_ng{fingers}"),
                    pcell,
                    vec![
                        ("w", microns(width)),
                        ("l", microns(length)),
                        ("ng", fingers.to_string()),
                    ],
                )]
            }
            Device::Rppd(rppd) => {
                let width = nanometres(rppd.width)?;
                let mut lengths = bar_lengths(nanometres(rppd.length)?);
                lengths.dedup();
                lengths
                    .into_iter()
                    .map(|length| {
                        request(
                            rppd_cell(width, length),
                            "rppd",
                            vec![("w", microns(width)), ("l", microns(length))],
                        )
                    })
                    .collect()
            }
            Device::Npn(npn) => vec![DeviceRequest {
                name: npn.cell_name(),
                pcell: "npn13G2".to_string(),
                params: npn.pcell_params(),
            }],
            Device::Cmim(cap) => {
                let side = nanometres(cap.side)?;
                vec![request(
                    format!("cmim_{side}"),
                    "cmim",
                    vec![("w", microns(side)), ("l", microns(side))],
                )]
            }
        })
    }
}

fn rppd_cell(width: i64, length: i64) -> String {
    format!("rppd_w{width}_l{length}")
}

/// Lengths of the bars in series that draw an rppd `length` nm long: as few as keep each
/// within LONGEST_BAR, the longer ones first, none more than one grid step longer than another,
/// and together exactly `length`.
pub fn bar_lengths(length: i64) -> Vec<i64> {
    let grid = i64::from(GRID);
    let steps = length / grid;
    let count = ((length + LONGEST_BAR - 1) / LONGEST_BAR).max(1);
    let (base, longer) = (steps / count, steps % count);
    (0..count)
        .map(|bar| (base + i64::from(bar < longer)) * grid)
        .collect()
}

/// Whole nm of a length in um, refused off the 5 nm grid.
fn nanometres(um: f64) -> Result<i64> {
    let nm = (um * 1000.0).round();
    let off_grid = nm as i64 % i64::from(GRID) != 0;
    if !um.is_finite() || um <= 0.0 || (um * 1000.0 - nm).abs() > 1e-6 || off_grid {
        return Err(LayoutError::Param(format!(
            "{um} um is no positive length on the {GRID} nm grid"
        )));
    }
    Ok(nm as i64)
}

fn microns(nm: i64) -> String {
    let (whole, part) = (nm / 1000, nm % 1000);
    if part == 0 {
        format!("{whole}u")
    } else {
        let digits = format!("{part:03}");
        format!("{whole}.{}u", digits.trim_end_matches('0'))
    }
}

/// A length as SPICE writes it: `2u`, `0.45u` or metres.
fn length_um(text: &str) -> Option<f64> {
    let value = match text.strip_suffix('u') {
        Some(um) => um.parse::<f64>().ok()?,
        None => text.parse::<f64>().ok()? * 1e6,
    };
    (value.is_finite() && value > 0.0).then_some(value)
}

impl Instance {
    pub fn parse(line: &str) -> Result<Instance> {
        let refuse = |reason: String| {
            LayoutError::Param(format!("netlist line '{}': {reason}", line.trim()))
        };
        let fields: Vec<&str> = line.split_whitespace().collect();
        let name = fields
            .first()
            .filter(|f| f.starts_with(['x', 'X']) && f.len() > 1)
            .ok_or_else(|| refuse("no instance name x<name>".into()))?;
        let split = fields
            .iter()
            .position(|f| f.contains('='))
            .unwrap_or(fields.len());
        if split < 3 {
            return Err(refuse("no nets and model".into()));
        }
        let model = fields[split - 1];
        let nets: Vec<String> = fields[1..split - 1].iter().map(|s| s.to_string()).collect();
        let mut params = BTreeMap::new();
        for field in &fields[split..] {
            let (key, value) = field
                .split_once('=')
                .ok_or_else(|| refuse(format!("'{field}' is no key=value")))?;
            if params.insert(key, value).is_some() {
                return Err(refuse(format!("{key} given twice")));
            }
        }

        let allowed: &[&str] = match model {
            "sg13_hv_nmos" | "sg13_hv_pmos" => &["w", "l", "ng"],
            "rppd" => &["w", "l", "m"],
            "npn13G2" => &["Nx"],
            "cap_cmim" => &["w", "l"],
            other => return Err(refuse(format!("no bias device of model {other}"))),
        };
        if let Some(key) = params.keys().find(|key| !allowed.contains(key)) {
            return Err(refuse(format!("{model} takes no {key}")));
        }
        let length = |key: &str| -> Result<f64> {
            let text = params.get(key).ok_or_else(|| refuse(format!("no {key}")))?;
            length_um(text).ok_or_else(|| refuse(format!("{key}={text} is no length")))
        };
        let count = |key: &str, default: Option<u32>| -> Result<u32> {
            match (params.get(key), default) {
                (Some(text), _) => text
                    .parse::<u32>()
                    .ok()
                    .filter(|n| *n > 0)
                    .ok_or_else(|| refuse(format!("{key}={text} is no positive count"))),
                (None, Some(value)) => Ok(value),
                (None, None) => Err(refuse(format!("no {key}"))),
            }
        };

        let device = match model {
            "sg13_hv_nmos" | "sg13_hv_pmos" => {
                let channel = if model == "sg13_hv_nmos" {
                    Channel::N
                } else {
                    Channel::P
                };
                Device::Mos(HvMos::new(
                    channel,
                    length("w")?,
                    length("l")?,
                    count("ng", Some(1))?,
                )?)
            }
            "rppd" => {
                let rppd = Rppd {
                    width: length("w")?,
                    length: length("l")?,
                    segments: count("m", Some(1))?,
                };
                if rppd.width < 0.5 {
                    return Err(refuse("rppd takes w from 0.5 um".into()));
                }
                Device::Rppd(rppd)
            }
            "npn13G2" => Device::Npn(Npn13G2::new(count("Nx", None)?)?),
            _ => {
                let (width, length) = (length("w")?, length("l")?);
                if (width - length).abs() > 1e-9 {
                    return Err(refuse("only a square cap_cmim is wrapped".into()));
                }
                Device::Cmim(CapCmim { side: width })
            }
        };
        if nets.len() != device.pins().len() {
            return Err(refuse(format!(
                "{model} has {} pins, the line gives {} nets",
                device.pins().len(),
                nets.len()
            )));
        }
        Ok(Instance {
            name: name.to_string(),
            nets,
            device,
        })
    }
}

/// The device cells for the PCell script that the netlist `lines` need, each once, in the
/// order of their first use. Blank lines and comments are passed over.
pub fn requests(lines: &[&str]) -> Result<Vec<DeviceRequest>> {
    let mut requests: Vec<DeviceRequest> = Vec::new();
    for line in lines {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        for request in Instance::parse(trimmed)?.device.requests()? {
            if !requests.contains(&request) {
                requests.push(request);
            }
        }
    }
    Ok(requests)
}

/// Wraps the device of `instance` as cell `name`, with the largest DC of each pin in
/// `currents` by pin name.
pub fn wrap(
    device_dir: &Path,
    router: &Router,
    name: &str,
    instance: &Instance,
    currents: &[(&str, f64)],
) -> Result<Wrapped> {
    let pins = instance.device.pins();
    if let Some((pin, _)) = currents.iter().find(|(pin, _)| !pins.contains(pin)) {
        return Err(LayoutError::Param(format!(
            "{}: {} has no pin {pin}",
            instance.name,
            instance.device.model()
        )));
    }
    let current = |pin: &str| -> Result<f64> {
        let mut given = currents.iter().filter(|(p, _)| *p == pin);
        match (given.next(), given.next()) {
            (Some((_, amps)), None) => Ok(*amps),
            (None, _) => Err(LayoutError::Param(format!(
                "{}: no current for pin {pin}",
                instance.name
            ))),
            _ => Err(LayoutError::Param(format!(
                "{}: pin {pin} given twice",
                instance.name
            ))),
        }
    };
    match &instance.device {
        Device::Mos(mos) => {
            let currents = MosCurrents {
                d: current("d")?,
                g: current("g")?,
                s: current("s")?,
                b: current("b")?,
            };
            wrap_mos(device_dir, router, name, mos, &currents)
        }
        Device::Rppd(rppd) => {
            let currents = RppdCurrents {
                a: current("a")?,
                b: current("b")?,
                vss: current("vss")?,
            };
            wrap_rppd(device_dir, router, name, rppd, &currents)
        }
        Device::Npn(npn) => {
            let currents = NpnCurrents {
                c: current("c")?,
                b: current("b")?,
                e: current("e")?,
                vss: current("vss")?,
            };
            wrap_npn(device_dir, router, name, *npn, &currents)
        }
        Device::Cmim(cap) => {
            let currents = CmimCurrents {
                plus: current("plus")?,
                minus: current("minus")?,
            };
            wrap_cmim(device_dir, router, name, cap, &currents)
        }
    }
}

fn die(amps: f64) -> Load {
    Load::new(amps, Heating::Die)
}

fn even(width: i32) -> i32 {
    (width + 9).div_euclid(10) * 10
}

fn extent_of(view: &DeviceView, layer: Layer, what: &str) -> Result<Rect> {
    view.rects(layer)
        .into_iter()
        .reduce(|a, b| a.union(&b))
        .ok_or_else(|| LayoutError::Layout(format!("device {}: no {what}", view.name)))
}

/// Refuses a PCell whose own cuts in `region` fall short of `amps`.
fn check_view_cuts(
    router: &Router,
    view: &DeviceView,
    conductor: Conductor,
    region: Rect,
    amps: f64,
    what: &str,
) -> Result<()> {
    let drawn = view.cuts_in(conductor.layer(), region);
    router.check_drawn_cuts(conductor, drawn, &die(amps), what)
}

/// Width of a MOS strip that carries `amps`, on a 10 nm step so that it stays centred on the
/// grid, and M1.e apart from its neighbours `pitch` away.
fn strip_width(router: &Router, amps: f64, pitch: i32, what: &str) -> Result<i32> {
    let room = (pitch - METAL1_WIDE_SPACE).div_euclid(2 * GRID) * 2 * GRID;
    let width = router.strap_width(Conductor::Metal1, &die(amps), STRIP_WIDTH, room, what)?;
    Ok(even(width))
}

fn stub_width(router: &Router, amps: f64, what: &str) -> Result<i32> {
    let width = router.strap_width(Conductor::Metal2, &die(amps), STUB_WIDTH, STRAP_ROOM, what)?;
    Ok(even(width))
}

fn strap_height(router: &Router, amps: f64, minimum: i32, room: i32, what: &str) -> Result<i32> {
    router.strap_width(Conductor::Metal1, &die(amps), minimum, room, what)
}

/// Columns of `widths` from `start` rightward, STUB_SPACE apart.
fn columns<const N: usize>(start: i32, widths: [i32; N]) -> [(i32, i32); N] {
    let mut x = start;
    widths.map(|width| {
        let column = (x, x + width);
        x += width + STUB_SPACE;
        column
    })
}

/// The Metal1 pad and Via1 array across `span`, the part of a stub's column where the pad
/// may lie, from `edge` upward or downward as far as the cuts for `amps` need.
fn landing(
    router: &Router,
    span: (i32, i32),
    edge: i32,
    upward: bool,
    amps: f64,
    what: &str,
) -> Result<(Rect, Vec<Rect>)> {
    let needed = router
        .cuts_needed(Conductor::Via1, &die(amps), what)?
        .max(1) as i32;
    let across = VIA_RULE.fit(span.1 - span.0 - 2 * ENDCAP);
    if across == 0 {
        return Err(LayoutError::Layout(format!("{what}: too narrow for Via1")));
    }
    let rows = (needed + across - 1) / across;
    let height = VIA_RULE.span(rows) + 2 * ENDCAP;
    let pad = if upward {
        Rect::new(span.0, edge, span.1, edge + height)
    } else {
        Rect::new(span.0, edge - height, span.1, edge)
    };
    let cuts = router.cuts(Conductor::Via1, pad.shrunk(ENDCAP), &die(amps), what)?;
    Ok((pad, cuts))
}

struct Stub {
    pin: &'static str,
    column: (i32, i32),
    top: i32,
}

/// A wrapped cell in the device's own coordinates, moved into its box by `finish`.
#[derive(Default)]
struct Sketch {
    shapes: Vec<(Layer, Rect)>,
    devices: Vec<(String, i32, i32, Rect)>,
    rings: Vec<Ring>,
    stubs: Vec<Stub>,
}

impl Sketch {
    fn rect(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push((layer, rect));
    }

    fn rects(&mut self, layer: Layer, rects: &[Rect]) {
        for rect in rects {
            self.rect(layer, *rect);
        }
    }

    fn device(&mut self, view: &DeviceView, x: i32, y: i32) {
        self.devices
            .push((view.name.clone(), x, y, view.bbox.shifted(x, y)));
    }

    fn stub(&mut self, pin: &'static str, column: (i32, i32), top: i32) {
        self.stubs.push(Stub { pin, column, top });
    }

    fn finish(self, name: &str, structs: Vec<GdsStruct>) -> Result<Wrapped> {
        let fail = |reason: String| LayoutError::Layout(format!("wrapped {name}: {reason}"));
        let extent = self
            .shapes
            .iter()
            .map(|(_, rect)| *rect)
            .chain(self.devices.iter().map(|device| device.3))
            .chain(self.rings.iter().map(|ring| ring.outer))
            .chain(
                self.stubs
                    .iter()
                    .map(|s| Rect::new(s.column.0, s.top, s.column.1, s.top)),
            )
            .reduce(|a, b| a.union(&b))
            .ok_or_else(|| fail("nothing drawn".into()))?;
        let (dx, dy) = (MARGIN - extent.x0, MARGIN - extent.y0);
        let (width, height) = (extent.width() + 2 * MARGIN, extent.height() + 2 * MARGIN);

        let mut order: Vec<&Stub> = self.stubs.iter().collect();
        order.sort_by_key(|stub| stub.column.0);
        for pair in order.windows(2) {
            if pair[1].column.0 - pair[0].column.1 < STUB_SPACE {
                return Err(fail(format!(
                    "stubs {} and {} closer than {STUB_SPACE} nm",
                    pair[0].pin, pair[1].pin
                )));
            }
        }
        for stub in &self.stubs {
            let (x0, x1) = stub.column;
            if x1 - x0 < STUB_WIDTH || (x0 + x1 + 2 * dx) % (2 * GRID) != 0 {
                return Err(fail(format!(
                    "stub {} from {x0} to {x1} nm is narrow or off the grid at its centre",
                    stub.pin
                )));
            }
            if stub.top + dy <= 0 {
                return Err(fail(format!("stub {} has no length", stub.pin)));
            }
        }
        let on_grid = |rect: &Rect| {
            [rect.x0, rect.y0, rect.x1, rect.y1]
                .iter()
                .all(|v| v % GRID == 0)
        };
        let placed = self
            .devices
            .iter()
            .map(|device| Rect::new(device.1, device.2, device.1, device.2));
        if let Some(rect) = self
            .shapes
            .iter()
            .map(|s| s.1)
            .chain(placed)
            .find(|r| !on_grid(r))
        {
            return Err(fail(format!("{rect:?} is off the {GRID} nm grid")));
        }

        let mut cell = CellBuilder::new(name);
        for (device, x, y, _) in &self.devices {
            cell.instance(device, x + dx, y + dy);
        }
        for ring in &self.rings {
            let shifted = Ring {
                outer: ring.outer.shifted(dx, dy),
                inner: ring.inner.shifted(dx, dy),
            };
            route::substrate_tie(&mut cell, &shifted);
        }
        for (layer, rect) in &self.shapes {
            cell.rect(*layer, rect.shifted(dx, dy));
        }
        let mut terminals = Vec::new();
        for stub in &self.stubs {
            let (x0, x1) = (stub.column.0 + dx, stub.column.1 + dx);
            cell.rect(METAL2.drawing, Rect::new(x0, 0, x1, stub.top + dy));
            terminals.push(Terminal {
                pin: stub.pin.to_string(),
                x: (x0 + x1) / 2,
                width: x1 - x0,
            });
        }
        let mut structs = structs;
        structs.push(cell.finish());
        Ok(Wrapped {
            name: name.to_string(),
            structs,
            width,
            height,
            terminals,
        })
    }
}

/// The current of strip `strip` of the `fingers` + 1 Metal1 strips of a MOS, counted from
/// the left, when its pin carries `amps`. The strips take source and drain in turn, and each
/// finger passes amps / fingers from the strip on one side to the strip on the other, so an
/// end strip carries one finger's current and an inner strip two.
pub fn strip_current(amps: f64, fingers: u32, strip: usize) -> f64 {
    let fingers = fingers as usize;
    let sides = usize::from(strip > 0 && strip <= fingers) + usize::from(strip < fingers);
    amps * sides as f64 / fingers.max(1) as f64
}

/// An sg13_hv_nmos or sg13_hv_pmos with its fingers' gates joined over a contact row on top,
/// the drain strap under it, the source strap below the device and the body tie below that.
pub fn wrap_mos(
    device_dir: &Path,
    router: &Router,
    name: &str,
    mos: &HvMos,
    currents: &MosCurrents,
) -> Result<Wrapped> {
    let request = Device::Mos(*mos).requests()?.remove(0);
    let view = DeviceView::load_pins(device_dir, &request.name, &[], &NO_PINS)?;
    let what = |part: &str| format!("{name} {part}");
    let fail = |reason: String| LayoutError::Layout(format!("device {}: {reason}", view.name));

    let mut strips = view.rects(METAL1.drawing);
    strips.sort_by_key(|r| r.x0);
    let mut fingers = view.rects(layers::GATPOLY);
    fingers.sort_by_key(|r| r.x0);
    let count = mos.fingers as usize;
    if strips.len() != count + 1 || fingers.len() != count {
        return Err(fail(format!(
            "{} Metal1 strips and {} gates, expected {} and {count}",
            strips.len(),
            fingers.len(),
            count + 1
        )));
    }
    let activ = extent_of(&view, layers::ACTIV, "Activ")?;
    let thick = extent_of(&view, layers::THICK_GATE_OX, "ThickGateOx")?;
    let bottom = strips.iter().map(|r| r.y0).min().unwrap_or(0);
    let top = strips.iter().map(|r| r.y1).max().unwrap_or(0);
    let pitch = strips[1].center().0 - strips[0].center().0;

    // strips, widened where their share of the current needs it
    let mut widened = Vec::new();
    for (pin, first, amps) in [("source", 0, currents.s), ("drain", 1, currents.d)] {
        let label = what(&format!("{pin} strip"));
        for (index, strip) in strips.iter().enumerate().skip(first).step_by(2) {
            let share = strip_current(amps, mos.fingers, index);
            check_view_cuts(router, &view, Conductor::Cont, *strip, share, &label)?;
            let width = strip_width(router, share, pitch, &label)?;
            let middle = strip.center().0;
            widened.push((
                pin,
                Rect::new(middle - width / 2, strip.y0, middle + width / 2, strip.y1),
            ));
        }
    }

    let widths = [
        stub_width(router, currents.g, &what("gate stub"))?,
        stub_width(router, currents.s, &what("source stub"))?,
        stub_width(router, currents.d, &what("drain stub"))?,
        stub_width(router, currents.b, &what("body stub"))?,
    ];
    let total: i32 = widths.iter().sum::<i32>() + 3 * STUB_SPACE;
    let start = route::snap(activ.center().0 - total / 2);
    let [gate_column, source_column, drain_column, body_column] = columns(start, widths);
    let span = |pin: &str, column: (i32, i32)| -> (i32, i32) {
        widened
            .iter()
            .filter(|(p, _)| *p == pin)
            .fold(column, |(x0, x1), (_, r)| (x0.min(r.x0), x1.max(r.x1)))
    };
    let mut sketch = Sketch::default();
    sketch.device(&view, 0, 0);
    for (_, strip) in &widened {
        sketch.rect(METAL1.drawing, *strip);
    }

    // straps beyond the strips, the source's below the device and the drain's above it
    let mut strap = |pin, column, edge, upward, amps| -> Result<(Rect, Rect)> {
        let label = |part: &str| what(&format!("{pin} {part}"));
        let (pad, cuts) = landing(router, column, edge, upward, amps, &label("Via1"))?;
        let height = strap_height(router, amps, STRAP_MINIMUM, STRAP_ROOM, &label("strap"))?
            .max(pad.height());
        let (x0, x1) = span(pin, column);
        let strap = if upward {
            Rect::new(x0, edge, x1, edge + height)
        } else {
            Rect::new(x0, edge - height, x1, edge)
        };
        sketch.rect(METAL1.drawing, strap);
        sketch.rect(METAL1.drawing, pad);
        sketch.rects(layers::VIA1, &cuts);
        for (_, strip) in widened.iter().filter(|(p, _)| *p == pin) {
            let end = if upward { strip.y1 } else { strip.y0 };
            sketch.rect(METAL1.drawing, Rect::new(strip.x0, edge, strip.x1, end));
        }
        Ok((strap, pad))
    };
    let source_top = bottom - METAL1_WIDE_SPACE;
    let (source_strap, source_pad) = strap("source", source_column, source_top, false, currents.s)?;
    let drain_bottom = top + METAL1_WIDE_SPACE;
    let (drain_strap, drain_pad) = strap("drain", drain_column, drain_bottom, true, currents.d)?;

    // gates joined over the drain strap, one contact on each
    let gate_bottom = drain_strap.y1 + METAL1_WIDE_SPACE;
    let needed = router
        .cuts_needed(Conductor::Cont, &die(currents.g), &what("gate contacts"))?
        .max(1);
    if (count as u64) < needed {
        return Err(LayoutError::Layout(format!(
            "{}: {count} contacts where {:.3} mA needs {needed}",
            what("gate contacts"),
            currents.g * 1e3
        )));
    }
    strap_height(
        router,
        currents.g,
        GATE_BAND,
        GATE_BAND,
        &what("gate strap"),
    )?;
    let contact_y0 = gate_bottom + CONT_OVERLAP;
    let contact_y1 = contact_y0 + layers::CONT_SIZE;
    let bar = Rect::new(
        fingers[0].x0,
        contact_y0 - POLY_OVER_CONT,
        fingers[count - 1].x1,
        contact_y1 + POLY_OVER_CONT,
    );
    sketch.rect(layers::GATPOLY, bar);
    for finger in &fingers {
        sketch.rect(
            layers::GATPOLY,
            Rect::new(finger.x0, finger.y1, finger.x1, bar.y0),
        );
        let middle = route::snap(finger.center().0);
        sketch.rect(
            layers::CONT,
            Rect::new(
                middle - layers::CONT_SIZE / 2,
                contact_y0,
                middle + layers::CONT_SIZE / 2,
                contact_y1,
            ),
        );
    }
    let (gate_pad, gate_cuts) = landing(
        router,
        gate_column,
        gate_bottom,
        true,
        currents.g,
        &what("gate Via1"),
    )?;
    sketch.rect(
        METAL1.drawing,
        Rect::new(
            bar.x0.min(gate_column.0),
            gate_bottom,
            bar.x1.max(gate_column.1),
            gate_bottom + GATE_BAND,
        ),
    );
    sketch.rect(METAL1.drawing, gate_pad);
    sketch.rects(layers::VIA1, &gate_cuts);

    // body tie below the source strap, out of the thick oxide
    let mut tie_top = source_strap.y0.min(source_pad.y0) - METAL1_WIDE_SPACE;
    tie_top = tie_top.min(thick.y0 - THICK_OX_SPACE);
    tie_top = match mos.channel {
        Channel::N => tie_top.min(bottom - PSD_TO_GATE - PSD_OVER_TIE),
        Channel::P => tie_top.min(extent_of(&view, layers::PSD, "pSD")?.y0 - PSD_TO_NTAP),
    };
    let tie = Rect::new(
        gate_column.0.min(activ.x0),
        tie_top - TIE_HEIGHT,
        body_column.1.max(activ.x1),
        tie_top,
    );
    let contacts = router.cuts(
        Conductor::Cont,
        tie.shrunk(TIE_INSET),
        &die(currents.b),
        &what("body contacts"),
    )?;
    let (body_pad, body_cuts) = landing(
        router,
        body_column,
        tie_top,
        false,
        currents.b,
        &what("body Via1"),
    )?;
    sketch.rect(layers::ACTIV, tie);
    sketch.rects(layers::CONT, &contacts);
    sketch.rect(METAL1.drawing, tie);
    sketch.rect(METAL1.drawing, body_pad);
    sketch.rects(layers::VIA1, &body_cuts);
    match mos.channel {
        Channel::N => sketch.rect(layers::PSD, tie.shrunk(-PSD_OVER_TIE)),
        Channel::P => {
            let well = extent_of(&view, layers::NWELL, "NWell")?;
            sketch.rect(layers::NWELL, well.union(&tie.shrunk(-NWELL_OVER_TIE)));
        }
    }

    sketch.stub("d", drain_column, drain_pad.y1);
    sketch.stub("g", gate_column, gate_pad.y1);
    sketch.stub("s", source_column, source_top);
    sketch.stub("b", body_column, tie_top);
    sketch.finish(name, view.structs.clone())
}

/// An npn13G2 with its ring tied to the substrate: the base taken out on Metal1 left of the
/// emitter's Metal2, the collector right of it, the emitter straight down from its Metal2.
pub fn wrap_npn(
    device_dir: &Path,
    router: &Router,
    name: &str,
    npn: Npn13G2,
    currents: &NpnCurrents,
) -> Result<Wrapped> {
    let view = DeviceView::load(device_dir, &npn.cell_name(), &["C", "B", "E"])?;
    let what = |part: &str| format!("{name} {part}");
    let fail = |reason: &str| LayoutError::Layout(format!("{}: {reason}", what("npn13G2")));
    let ring = view
        .ring
        .ok_or_else(|| LayoutError::Layout(format!("device {}: no substrate ring", view.name)))?;
    let (_, c_bar) = view.pin("C")?;
    let (_, b_bar) = view.pin("B")?;
    let emitter = extent_of(&view, METAL2.drawing, "emitter Metal2")?;

    // what the PCell itself carries
    if currents.c > 0.0 {
        npn.check_current(currents.c, name)?;
    }
    check_view_cuts(
        router,
        &view,
        Conductor::Cont,
        c_bar,
        currents.c,
        &what("collector contacts"),
    )?;
    check_view_cuts(
        router,
        &view,
        Conductor::Cont,
        b_bar,
        currents.b,
        &what("base contacts"),
    )?;
    check_view_cuts(
        router,
        &view,
        Conductor::Via1,
        emitter,
        currents.e,
        &what("emitter Via1"),
    )?;
    // the stub meets the emitter bar in its middle, so each half carries half the current
    router.strap_width(
        Conductor::Metal2,
        &die(currents.e / 2.0),
        0,
        emitter.height(),
        &what("emitter Metal2"),
    )?;

    // columns: base left of the emitter bar, emitter under it, collector right of it; their
    // Metal1 pads keep inside the ring while a wide stub may reach over it
    let inner = ring.inner;
    let base_width = stub_width(router, currents.b, &what("base stub"))?;
    let emitter_width = stub_width(router, currents.e, &what("emitter stub"))?;
    let collector_width = stub_width(router, currents.c, &what("collector stub"))?;
    let tie_width = stub_width(router, currents.vss, &what("substrate stub"))?;
    let base_column = (
        emitter.x0 - STUB_SPACE - base_width,
        emitter.x0 - STUB_SPACE,
    );
    let middle = route::snap(emitter.center().0);
    let emitter_column = (middle - emitter_width / 2, middle + emitter_width / 2);
    if emitter_width > emitter.width() {
        return Err(fail("emitter stub wider than the emitter bar"));
    }
    let collector_column = (
        emitter.x1 + STUB_SPACE,
        emitter.x1 + STUB_SPACE + collector_width,
    );
    let base_span = (
        base_column.0.max(inner.x0 + METAL1_WIDE_SPACE),
        base_column.1,
    );
    let collector_span = (
        collector_column.0,
        collector_column.1.min(inner.x1 - METAL1_WIDE_SPACE),
    );
    let least = layers::VIA_SIZE + 2 * ENDCAP;
    if base_span.1 - base_span.0 < least || collector_span.1 - collector_span.0 < least {
        return Err(fail(
            "no room inside the ring for the base or collector Via1",
        ));
    }

    // the substrate stub starts at the ring's bottom side, anywhere clear of the others
    let taken = [base_column, emitter_column, collector_column];
    let clear = |column: (i32, i32)| {
        column.0 >= ring.outer.x0
            && column.1 <= ring.outer.x1
            && taken
                .iter()
                .all(|t| column.0 >= t.1 + STUB_SPACE || column.1 + STUB_SPACE <= t.0)
    };
    let tie_column = [
        emitter_column.1 + STUB_SPACE,
        collector_column.1 + STUB_SPACE,
        base_column.0 - STUB_SPACE - tie_width,
        emitter_column.0 - STUB_SPACE - tie_width,
    ]
    .into_iter()
    .map(|x0| (x0, x0 + tie_width))
    .find(|column| clear(*column))
    .ok_or_else(|| fail("no room on the ring for the substrate stub"))?;

    let mut sketch = Sketch::default();
    sketch.device(&view, 0, 0);
    sketch.rings.push(ring);

    // collector strap from the pin bar rightward, widened upward
    let height = strap_height(
        router,
        currents.c,
        c_bar.height(),
        inner.y1 - METAL1_WIDE_SPACE - c_bar.y0,
        &what("collector strap"),
    )?;
    let c_strap = Rect::new(c_bar.x0, c_bar.y0, collector_span.1, c_bar.y0 + height);
    let (c_pad, c_cuts) = landing(
        router,
        collector_span,
        c_strap.y1,
        false,
        currents.c,
        &what("collector Via1"),
    )?;

    // base strap from the pin bar leftward, widened downward
    let height = strap_height(
        router,
        currents.b,
        b_bar.height(),
        b_bar.y1 - (inner.y0 + METAL1_WIDE_SPACE),
        &what("base strap"),
    )?;
    let b_strap = Rect::new(base_span.0, b_bar.y1 - height, b_bar.x1, b_bar.y1);
    let (b_pad, b_cuts) = landing(
        router,
        base_span,
        b_strap.y0,
        true,
        currents.b,
        &what("base Via1"),
    )?;
    let apart = |a: Rect, b: Rect| {
        a.x1 + METAL1_WIDE_SPACE <= b.x0
            || b.x1 + METAL1_WIDE_SPACE <= a.x0
            || a.y1 + METAL1_WIDE_SPACE <= b.y0
            || b.y1 + METAL1_WIDE_SPACE <= a.y0
    };
    let inside =
        |r: Rect| r.y0 >= inner.y0 + METAL1_WIDE_SPACE && r.y1 <= inner.y1 - METAL1_WIDE_SPACE;
    let c_metal = [c_strap, c_pad];
    let b_metal = [b_strap, b_pad];
    if !c_metal
        .iter()
        .all(|c| b_metal.iter().all(|b| apart(*c, *b)) && inside(*c))
        || !b_metal.iter().all(|b| inside(*b))
    {
        return Err(fail("collector and base straps do not fit inside the ring"));
    }
    for rect in c_metal.iter().chain(b_metal.iter()) {
        sketch.rect(METAL1.drawing, *rect);
    }
    sketch.rects(layers::VIA1, &c_cuts);
    sketch.rects(layers::VIA1, &b_cuts);

    // substrate stub from the ring's bottom side
    let (tie_pad, tie_cuts) = landing(
        router,
        tie_column,
        inner.y0,
        false,
        currents.vss,
        &what("substrate Via1"),
    )?;
    let contacts = route::ring_contacts(&ring).len() as u64;
    let needed = router.cuts_needed(Conductor::Cont, &die(currents.vss), &what("ring contacts"))?;
    if contacts < needed.max(1) {
        return Err(fail(
            "the ring's contacts fall short of the substrate current",
        ));
    }
    sketch.rect(METAL1.drawing, tie_pad);
    sketch.rects(layers::VIA1, &tie_cuts);

    sketch.stub("c", collector_column, c_strap.y1);
    sketch.stub("b", base_column, b_pad.y1);
    sketch.stub("e", emitter_column, emitter.y1);
    sketch.stub("vss", tie_column, inner.y0);
    sketch.finish(name, view.structs.clone())
}

/// An rppd in stages of m bars side by side, as many stages in series as `bar_lengths` gives.
/// The low ends of the first stage are strapped to pin a, each stage is joined to the next
/// head to head, at the high ends after the first stage and then alternately low and high,
/// and the free ends of the last stage are strapped to pin b. A substrate tie runs below.
pub fn wrap_rppd(
    device_dir: &Path,
    router: &Router,
    name: &str,
    rppd: &Rppd,
    currents: &RppdCurrents,
) -> Result<Wrapped> {
    let what = |part: &str| format!("{name} {part}");
    let bars = rppd.segments as i32;
    if bars < 1 {
        return Err(LayoutError::Param(format!("{}: no bar", what("rppd"))));
    }
    let width = nanometres(rppd.width)?;
    let lengths = bar_lengths(nanometres(rppd.length)?);

    // a device cell for each length of bar, with its Metal1 ends low and high
    let mut views: Vec<(i64, DeviceView, Rect, Rect)> = Vec::new();
    for length in &lengths {
        if views.iter().any(|(drawn, ..)| drawn == length) {
            continue;
        }
        let view = DeviceView::load_pins(device_dir, &rppd_cell(width, *length), &[], &NO_PINS)?;
        let (low, high) = view.rppd_ends()?;
        views.push((*length, view, low, high));
    }
    let stages: Vec<&(i64, DeviceView, Rect, Rect)> = lengths
        .iter()
        .map(|length| views.iter().find(|(drawn, ..)| drawn == length))
        .collect::<Option<_>>()
        .ok_or_else(|| LayoutError::Layout(format!("{}: a bar without its cell", what("rppd"))))?;

    // the bar's own rating and the PCell's contacts, every head carrying a bar's share
    let through = currents.a.max(currents.b);
    let share = through / f64::from(bars);
    let factor = derating(Heating::Die.temperature()?)
        .map_err(|e| LayoutError::Param(format!("{}: {e}", what("rppd"))))?;
    let capacity = RPPD_MA_PER_UM * 1e-3 * rppd.width * factor;
    for (_, view, low, high) in &views {
        for end in [low, high] {
            check_view_cuts(
                router,
                view,
                Conductor::Cont,
                *end,
                share,
                &what("end contacts"),
            )?;
        }
    }
    if share > capacity * (1.0 + TOLERANCE) {
        return Err(LayoutError::Layout(format!(
            "{}: {:.3} mA in each of {bars} bars {} um wide, where rppd carries {:.3} mA",
            what("rppd"),
            share * 1e3,
            rppd.width,
            capacity * 1e3
        )));
    }

    let widest = views
        .iter()
        .map(|(_, view, ..)| view.bbox.width())
        .max()
        .unwrap_or(0);
    let pitch = route::snap(widest + RPPD_GAP);
    let offset = |stage: usize, bar: i32| (stage as i32 * bars + bar) * pitch;
    let (_, first, low, _) = stages[0];
    let last_stage = stages.len() - 1;
    let (_, last, last_low, last_high) = stages[last_stage];

    let a_width = stub_width(router, currents.a, &what("a stub"))?;
    let tie_width = stub_width(router, currents.vss, &what("substrate stub"))?;
    let b_width = stub_width(router, currents.b, &what("b stub"))?;
    let middle = route::snap(low.center().0);
    let a_column = (middle - a_width / 2, middle + a_width / 2);
    let tie_column = (a_column.1 + STUB_SPACE, a_column.1 + STUB_SPACE + tie_width);
    let rightmost = last.bbox.x1 + offset(last_stage, bars - 1);
    let b_start = (tie_column.1 + STUB_SPACE).max(rightmost + STUB_SPACE);
    let b_column = (b_start, b_start + b_width);

    let mut sketch = Sketch::default();
    for (stage, (_, view, ..)) in stages.iter().enumerate() {
        for bar in 0..bars {
            sketch.device(view, offset(stage, bar), 0);
        }
    }

    // strap across the first stage's low ends
    let (a_pad, a_cuts) = landing(router, a_column, low.y1, false, currents.a, &what("a Via1"))?;
    let height = strap_height(
        router,
        currents.a,
        low.height(),
        STRAP_ROOM,
        &what("a strap"),
    )?;
    let a_strap = Rect::new(
        low.x0.min(a_column.0),
        low.y1 - height,
        (low.x1 + offset(0, bars - 1)).max(a_column.1),
        low.y1,
    );
    let mut metal = vec![a_strap, a_pad];
    let mut lowest = a_strap.y0.min(a_pad.y0);

    // joins between neighbouring stages
    for stage in 0..last_stage {
        let (_, _, this_low, this_high) = stages[stage];
        let (_, _, next_low, next_high) = stages[stage + 1];
        let (left, right, high) = if stage.is_multiple_of(2) {
            (this_high, next_high, true)
        } else {
            (this_low, next_low, false)
        };
        let height = strap_height(
            router,
            through,
            left.height().max(right.height()),
            STRAP_ROOM,
            &what("join strap"),
        )?;
        let (y0, y1) = if high {
            let y0 = left.y0.min(right.y0);
            (y0, (y0 + height).max(left.y1).max(right.y1))
        } else {
            let y1 = left.y1.max(right.y1);
            ((y1 - height).min(left.y0).min(right.y0), y1)
        };
        let join = Rect::new(
            left.x0 + offset(stage, 0),
            y0,
            right.x1 + offset(stage + 1, bars - 1),
            y1,
        );
        lowest = lowest.min(join.y0);
        metal.push(join);
    }

    // strap from the last stage's free ends, high after an odd count of stages
    let (end, upward) = if last_stage.is_multiple_of(2) {
        (last_high, true)
    } else {
        (last_low, false)
    };
    let height = strap_height(
        router,
        currents.b,
        end.height(),
        STRAP_ROOM,
        &what("b strap"),
    )?;
    let (y0, y1) = if upward {
        (end.y0, end.y0 + height)
    } else {
        (end.y1 - height, end.y1)
    };
    let b_strap = Rect::new(end.x0 + offset(last_stage, 0), y0, b_column.1, y1);
    let (b_pad, b_cuts) = landing(
        router,
        b_column,
        b_strap.y1,
        false,
        currents.b,
        &what("b Via1"),
    )?;
    lowest = lowest.min(b_strap.y0).min(b_pad.y0);
    metal.extend([b_strap, b_pad]);
    for rect in &metal {
        sketch.rect(METAL1.drawing, *rect);
    }
    sketch.rects(layers::VIA1, &a_cuts);
    sketch.rects(layers::VIA1, &b_cuts);

    // substrate tie under all of it
    let bottom = views
        .iter()
        .map(|(_, view, ..)| view.bbox.y0)
        .min()
        .unwrap_or(0);
    let tie_top = (lowest - METAL1_WIDE_SPACE).min(bottom - RPPD_TIE_SPACE - PSD_OVER_TIE);
    let tie = Rect::new(
        a_column.0.min(first.bbox.x0),
        tie_top - TIE_HEIGHT,
        b_column.1,
        tie_top,
    );
    let contacts = router.cuts(
        Conductor::Cont,
        tie.shrunk(TIE_INSET),
        &die(currents.vss),
        &what("substrate contacts"),
    )?;
    let (tie_pad, tie_cuts) = landing(
        router,
        tie_column,
        tie_top,
        false,
        currents.vss,
        &what("substrate Via1"),
    )?;
    sketch.rect(layers::ACTIV, tie);
    sketch.rect(layers::PSD, tie.shrunk(-PSD_OVER_TIE));
    sketch.rects(layers::CONT, &contacts);
    sketch.rect(METAL1.drawing, tie);
    sketch.rect(METAL1.drawing, tie_pad);
    sketch.rects(layers::VIA1, &tie_cuts);

    sketch.stub("a", a_column, low.y1);
    sketch.stub("b", b_column, b_strap.y1);
    sketch.stub("vss", tie_column, tie_top);
    let mut structs: Vec<GdsStruct> = Vec::new();
    for (_, view, ..) in &views {
        for cell in &view.structs {
            if !structs.iter().any(|held| held.name == cell.name) {
                structs.push(cell.clone());
            }
        }
    }
    sketch.finish(name, structs)
}

/// Cuts between the metals of a via stack: layer, conductor and the inset of the array from
/// the stack's edge, the larger enclosure of the metals above and below.
const STACK_CUTS: [(Layer, Conductor, i32); 5] = [
    (layers::VIA2, Conductor::Via2, ENDCAP),
    (layers::VIA3, Conductor::Via3, ENDCAP),
    (layers::VIA4, Conductor::Via4, ENDCAP),
    (
        layers::TOPVIA1,
        Conductor::TopVia1,
        layers::TOPVIA1_ENCLOSURE,
    ),
    (
        layers::TOPVIA2,
        Conductor::TopVia2,
        layers::TOPVIA2_ENCLOSURE,
    ),
];

/// Side of the least square stack whose cut arrays carry `amps`, through TopVia2 when `top`,
/// on a stub as wide as itself that carries `amps` too.
fn stack_side(router: &Router, amps: f64, top: bool, what: &str) -> Result<i32> {
    let kinds = if top {
        &STACK_CUTS[..]
    } else {
        &STACK_CUTS[..3]
    };
    let mut needed = Vec::new();
    for (_, conductor, inset) in kinds {
        let count = router.cuts_needed(*conductor, &die(amps), what)?.max(1);
        needed.push((route::cut_rule(*conductor)?, *inset, count));
    }
    let stub = router.strap_width(
        Conductor::Metal2,
        &die(amps),
        STUB_WIDTH,
        TOPMETAL2_WIDEST,
        what,
    )?;
    let mut side = STACK_MINIMUM.max(even(stub));
    while side <= TOPMETAL2_WIDEST {
        let square = Rect::new(0, 0, side, side);
        let fits = needed.iter().all(|(rule, inset, count)| {
            square
                .shrunk(*inset)
                .cut_array(rule.size, rule.pitch, GRID)
                .len() as u64
                >= *count
        });
        if fits {
            return Ok(side);
        }
        side += layers::VIA_PITCH;
    }
    Err(LayoutError::Layout(format!(
        "{what}: {:.3} mA needs a via stack wider than {:.2} um",
        amps * 1e3,
        f64::from(TOPMETAL2_WIDEST) / 1000.0
    )))
}

fn draw_stack(
    sketch: &mut Sketch,
    router: &Router,
    region: Rect,
    top: bool,
    amps: f64,
    what: &str,
) -> Result<()> {
    // the stub under the stack is its Metal2
    let metals = [METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2];
    let levels = if top { 5 } else { 3 };
    for (index, (layer, conductor, inset)) in STACK_CUTS[..levels].iter().enumerate() {
        let label = format!("{what} {}", conductor.name());
        let cuts = router.cuts(*conductor, region.shrunk(*inset), &die(amps), &label)?;
        sketch.rects(*layer, &cuts);
        sketch.rect(metals[index].drawing, region);
    }
    Ok(())
}

/// A cap_cmim over two via stacks: the bottom plate's own Metal5 down to the minus stack at
/// its lower left corner, and a TopMetal2 strap from TopVia2 on the top plate down to the plus
/// stack at its lower right, each stack standing on its stub.
pub fn wrap_cmim(
    device_dir: &Path,
    router: &Router,
    name: &str,
    cap: &CapCmim,
    currents: &CmimCurrents,
) -> Result<Wrapped> {
    let request = Device::Cmim(*cap).requests()?.remove(0);
    let view = DeviceView::load_pins(device_dir, &request.name, &[], &NO_PINS)?;
    let what = |part: &str| format!("{name} {part}");
    let side = nanometres(cap.side)? as i32;
    let mim = extent_of(&view, layers::MIM, "MIM")?;
    if mim != Rect::new(0, 0, side, side) {
        return Err(LayoutError::Layout(format!(
            "device {}: MIM {mim:?}, expected a {side} nm square at the origin",
            view.name
        )));
    }
    let bottom = extent_of(&view, METAL5.drawing, "bottom plate")?;
    let plate = extent_of(&view, TOPMETAL1.drawing, "top plate")?;

    let minus_side = stack_side(router, currents.minus, false, &what("minus stack"))?;
    let plus_side = stack_side(router, currents.plus, true, &what("plus stack"))?;
    let minus = Rect::new(
        bottom.x0,
        bottom.y0 - minus_side,
        bottom.x0 + minus_side,
        bottom.y0,
    );
    let plus_top = (bottom.y0 - VERY_WIDE_SPACE)
        .min(plate.y0 - layers::TOPMETAL1_SPACE)
        .min(mim.y0 - MIM_SPACE);
    let plus = Rect::new(
        plate.x1 - plus_side,
        plus_top - plus_side,
        plate.x1,
        plus_top,
    );
    if plus.x0 - minus.x1 < STACK_SPACE || plus.x0 < plate.x0 {
        return Err(LayoutError::Layout(format!(
            "{}: a {:.3} um cap_cmim leaves no room for both stacks below it",
            what("cmim"),
            cap.side
        )));
    }

    let mut sketch = Sketch::default();
    sketch.device(&view, 0, 0);
    draw_stack(
        &mut sketch,
        router,
        minus,
        false,
        currents.minus,
        &what("minus stack"),
    )?;
    draw_stack(
        &mut sketch,
        router,
        plus,
        true,
        currents.plus,
        &what("plus stack"),
    )?;

    // TopVia2 rows on the top plate and the strap down to the plus stack
    let rule = route::cut_rule(Conductor::TopVia2)?;
    let load = die(currents.plus);
    let needed = router
        .cuts_needed(Conductor::TopVia2, &load, &what("plate TopVia2"))?
        .max(1) as i32;
    let across = rule.fit(plus.width() - 2 * rule.enclosure);
    if across == 0 {
        return Err(LayoutError::Layout(format!(
            "{}: the plus stack is too narrow for TopVia2",
            what("cmim")
        )));
    }
    let rows = (needed + across - 1) / across;
    let region = Rect::new(
        plus.x0 + rule.enclosure,
        plate.y0 + rule.enclosure,
        plus.x1 - rule.enclosure,
        plate.y0 + rule.enclosure + rule.span(rows),
    );
    if region.y1 + rule.enclosure > plate.y1 {
        return Err(LayoutError::Layout(format!(
            "{}: no room on the top plate for TopVia2",
            what("cmim")
        )));
    }
    let cuts = router.cuts(Conductor::TopVia2, region, &load, &what("plate TopVia2"))?;
    sketch.rects(layers::TOPVIA2, &cuts);
    sketch.rect(
        TOPMETAL2.drawing,
        Rect::new(plus.x0, plus.y0, plus.x1, region.y1 + rule.enclosure),
    );

    sketch.stub("plus", (plus.x0, plus.x1), plus.y1);
    sketch.stub("minus", (minus.x0, minus.x1), minus.y1);
    sketch.finish(name, view.structs.clone())
}

#[cfg(test)]
mod tests {
    use std::path::Path;

    use super::*;
    use crate::rules::Limits;

    fn limits() -> Limits {
        Limits::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../../data/current_limits.txt"))
            .expect("the committed limits table")
    }

    /// The current that a Metal1 line `width` nm wide carries at the die's temperature.
    fn carried(limits: &Limits, width: i32) -> f64 {
        let factor = derating(Heating::Die.temperature().unwrap()).unwrap();
        limits.line_capacity(Conductor::Metal1, f64::from(width) / 1000.0, factor)
    }

    #[test]
    fn lengths_are_whole_grid_steps() {
        assert_eq!(nanometres(0.455).unwrap(), 455);
        assert_eq!(nanometres(194.345).unwrap(), 194_345);
        for bad in [0.452, 0.4525, 0.0, -0.5, f64::NAN, f64::INFINITY] {
            assert!(nanometres(bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn strips_keep_their_space_on_an_odd_room() {
        let limits = limits();
        let router = Router::new(&limits);
        // 835 nm of pitch leaves 615 nm, of which a strip centred on the grid takes 610
        for pitch in [830, 835] {
            assert_eq!(
                strip_width(&router, carried(&limits, 610), pitch, "s").unwrap(),
                610
            );
            assert!(strip_width(&router, carried(&limits, 615), pitch, "s").is_err());
        }
        assert_eq!(
            strip_width(&router, carried(&limits, 615), 840, "s").unwrap(),
            620
        );
        assert_eq!(strip_width(&router, 0.0, 835, "s").unwrap(), STRIP_WIDTH);
        for pitch in [830, 835, 840, 845] {
            for width in (STRIP_WIDTH..=pitch).step_by(5) {
                let amps = carried(&limits, width);
                if let Ok(drawn) = strip_width(&router, amps, pitch, "s") {
                    assert!(carried(&limits, drawn) >= amps * (1.0 - TOLERANCE));
                    assert!(drawn % 10 == 0, "{pitch}: {width} as {drawn}");
                    assert!(
                        drawn + METAL1_WIDE_SPACE <= pitch,
                        "{pitch}: {width} as {drawn}"
                    );
                }
            }
        }
        assert!(strip_width(&router, f64::NAN, 835, "s").is_err());
    }
}
