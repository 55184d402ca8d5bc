use std::path::{Path, PathBuf};

use gds21::GdsLibrary;
use kemiq_spiral::deck;
use kemiq_spiral::geometry::{Geometry, SpiralKind};
use kemiq_spiral::model::Plate;

use crate::error::{GenError, Result};
use kemiq_layout::branch::{Branch, Probe, Section};
use kemiq_layout::cell::CellBuilder;
use kemiq_layout::device::{DeviceRequest, DeviceView, PinLayers};
use kemiq_layout::geom::Rect;
use kemiq_layout::layers::{self, METAL1, TOPMETAL1, TOPMETAL2};
use kemiq_layout::rules::{Conductor, Heating};

/// Port order of the subcircuit of an inductor2 cell.
pub const PORTS: [&str; 3] = ["la", "lb", "vss"];

/// Port order of the subcircuit of an inductor3 cell, that of the kit's symbol LA LC LB B.
pub const CENTRE_TAP_PORTS: [&str; 4] = ["la", "lc", "lb", "vss"];

pub const INDUCTOR_PINS: PinLayers = PinLayers {
    shapes: &[TOPMETAL2.pin, TOPMETAL1.pin],
    text: layers::IND_TEXT,
    text_name: "IND text",
};

// shield fingers
pub const FINGER_WIDTH: i32 = 1500;
pub const FINGER_SLOT: i32 = 500;

/// Each quadrant's fingers stop this far from both diagonals of the marker, along either
/// axis, which keeps the corners of neighbouring quadrants 0.35 um apart.
pub const DIAGONAL_CLEARANCE: i32 = 250;

// frame and substrate tie, all outside the marker and its PWell block
pub const FRAME_OFFSET: i32 = 500;
pub const FRAME_WIDTH: i32 = 2000;
pub const FRAME_OPENING: i32 = 2000;
const TAP_WIDTH: i32 = 600;
const PSD_ENCLOSURE: i32 = 100;
const CONT_ENCLOSURE: i32 = 70;
const CONT_CORNER_GAP: i32 = 200;

/// One spiral of the kit's inductor2 or inductor3 PCell with its ground shield and substrate
/// tie.
#[derive(Clone, Debug, PartialEq)]
pub struct SpiralCell {
    name: String,
    geometry: Geometry,
    measured_diameter_nm: i64,
    dc_current: f64,
}

impl SpiralCell {
    /// `name` becomes the cell name kemiq_spiral_NAME.
    pub fn new(name: &str, geometry: Geometry) -> Result<SpiralCell> {
        let word = |c: char| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_';
        if name.is_empty() || !name.chars().all(word) {
            return Err(GenError::Param(format!(
                "spiral cell name {name:?}: use lower-case letters, digits and _"
            )));
        }
        // the fields are public, so a geometry built without Geometry::new is checked again
        let g = &geometry;
        Geometry::new(g.kind, g.width_nm, g.space_nm, g.diameter_nm, g.turns)
            .map_err(|e| GenError::Param(format!("spiral cell {name}: {e}")))?;
        let measured_diameter_nm = deck::measured_diameter_nm(g)
            .map_err(|e| GenError::Param(format!("spiral cell {name}: {e}")))?;
        Ok(SpiralCell {
            name: name.to_string(),
            geometry,
            measured_diameter_nm,
            dc_current: 0.0,
        })
    }

    /// The same cell with `amperes` of DC through its winding in the block that holds it, or
    /// through either half of an inductor3's winding.
    pub fn with_dc_current(mut self, amperes: f64) -> Result<SpiralCell> {
        if !amperes.is_finite() || amperes < 0.0 {
            return Err(GenError::Param(format!(
                "spiral cell {}: a DC current of {amperes} A must be finite and not negative",
                self.name
            )));
        }
        self.dc_current = amperes;
        Ok(self)
    }

    /// The largest DC current through the winding, or through either half of an inductor3's,
    /// in any built block, in A; zero while no built block passes DC through the cell.
    pub fn dc_current(&self) -> f64 {
        self.dc_current
    }

    pub fn cell_name(&self) -> String {
        format!("kemiq_spiral_{}", self.name)
    }

    pub fn geometry(&self) -> Geometry {
        self.geometry
    }

    /// The d that the kit's LVS deck extracts, which the schematic carries.
    pub fn measured_diameter_nm(&self) -> i64 {
        self.measured_diameter_nm
    }

    /// Port order of the subcircuit.
    pub fn ports(&self) -> &'static [&'static str] {
        match self.geometry.kind {
            SpiralKind::Inductor2 => &PORTS,
            SpiralKind::Inductor3 => &CENTRE_TAP_PORTS,
        }
    }

    /// The PCell's terminal names, in port order.
    fn pins(&self) -> &'static [&'static str] {
        match self.geometry.kind {
            SpiralKind::Inductor2 => &["LA", "LB"],
            SpiralKind::Inductor3 => &["LA", "LC", "LB"],
        }
    }

    /// Name of the drawn device cell, one per geometry.
    pub fn device_name(&self) -> String {
        let g = &self.geometry;
        format!(
            "{}_w{}_s{}_d{}_nr{}",
            g.kind.pcell(),
            g.width_nm,
            g.space_nm,
            g.diameter_nm,
            g.turns
        )
    }

    pub fn devices(&self) -> Vec<DeviceRequest> {
        let g = &self.geometry;
        vec![DeviceRequest {
            name: self.device_name(),
            pcell: g.kind.pcell().to_string(),
            params: vec![
                ("w".to_string(), microns(g.width_nm)),
                ("s".to_string(), microns(g.space_nm)),
                ("d".to_string(), microns(g.diameter_nm)),
                ("nr_r".to_string(), g.turns.to_string()),
            ],
        }]
    }

    pub fn netlist(&self) -> String {
        let g = &self.geometry;
        let cell = self.cell_name();
        let ports = self.ports().join(" ");
        format!(
            "* {cell}, written by kemiq build: {} drawn with d = {}, d below as the kit's LVS deck measures it\n\
             .subckt {cell} {ports}\n\
             xl {ports} {} w={} s={} d={} nr_r={}\n\
             .ends {cell}\n",
            g.kind.pcell(),
            microns(g.diameter_nm),
            g.kind.device(),
            microns(g.width_nm),
            microns(g.space_nm),
            microns(self.measured_diameter_nm),
            g.turns
        )
    }

    /// The schematic with the spiral's plate capacitance to the shield as plain capacitors at
    /// its terminals, the netlist that sign-off simulates in place of Magic's extraction.
    ///
    /// inductor2 takes half the plate at la and at lb. Each half-winding of inductor3 takes half
    /// its own plate at either end: a quarter of the whole at la and at lb, and half at lc.
    pub fn extracted_netlist(&self, plate: &Plate) -> Result<String> {
        let total = plate.total();
        if !(total.is_finite() && total > 0.0) {
            return Err(GenError::Param(format!(
                "spiral cell {}: plate capacitance of {total} F must be positive",
                self.name
            )));
        }
        let capacitors: Vec<(&str, f64)> = match self.geometry.kind {
            SpiralKind::Inductor2 => vec![("la", total / 2.0), ("lb", total / 2.0)],
            SpiralKind::Inductor3 => vec![
                ("la", total / 4.0),
                ("lc", total / 2.0),
                ("lb", total / 4.0),
            ],
        };
        let capacitors: String = capacitors
            .iter()
            .map(|(port, farads)| format!("c{port} {port} vss {farads:e}\n"))
            .collect();
        let schematic = self.netlist();
        let end = format!(".ends {}\n", self.cell_name());
        let body = schematic.strip_suffix(&end).ok_or_else(|| {
            GenError::Param(format!(
                "spiral cell {}: schematic without its .ends",
                self.name
            ))
        })?;
        Ok(format!(
            "{}{capacitors}{end}",
            body.replacen(
                "written by kemiq build:",
                "assembled by kemiq build with the plate capacitance of the spiral model:",
                1
            )
        ))
    }

    /// Places the drawn spiral from `device_dir` and draws its shield, tie and pins.
    pub fn layout(&self, device_dir: &Path) -> Result<SpiralLayout> {
        let device =
            DeviceView::load_pins(device_dir, &self.device_name(), self.pins(), &INDUCTOR_PINS)?;
        let markers = device.polygons(layers::IND);
        let marker = match markers.as_slice() {
            [one] => one,
            _ => {
                return Err(GenError::Layout(format!(
                    "device {} holds {} IND markers, expected one",
                    device.name,
                    markers.len()
                )))
            }
        };
        let shield = Shield::under(marker)?;

        let mut cell = CellBuilder::new(&self.cell_name());
        cell.instance(&device.name, 0, 0);
        cell.rects(METAL1.drawing, &shield.frame);
        cell.rects(METAL1.drawing, &shield.fingers);
        cell.rects(layers::ACTIV, &shield.taps);
        cell.rects(layers::PSD, &shield.implant);
        cell.rects(layers::CONT, &shield.contacts);
        let (x0, y0) = (shield.frame[0].x0, shield.frame[0].y0);
        cell.port(
            METAL1,
            Rect::new(x0, y0, x0 + FRAME_WIDTH, y0 + FRAME_WIDTH),
            "vss",
        );

        // Each terminal is labelled below the marker, where the deck takes TopMetal as a net,
        // and with the PCell's own upper-case name: a net named both LA and la is a port
        // mismatch to the kit's deck.
        for pin in self.pins() {
            let (layer, rect) = device.pin(pin)?;
            let label = if layer == TOPMETAL2.pin {
                TOPMETAL2.label
            } else {
                TOPMETAL1.label
            };
            let outside = Rect::new(rect.x0, rect.y0, rect.x1, rect.y1.min(shield.marker.y0));
            let (x, y) = if outside.height() > 0 {
                outside.center()
            } else {
                rect.center()
            };
            cell.label(label, x, y, pin);
        }

        let mut structs = device.structs.clone();
        structs.push(cell.finish());
        Ok(SpiralLayout {
            library: kemiq_layout::cell::library(structs),
            shield_coverage: shield.coverage,
        })
    }
}

impl SpiralCell {
    /// The DC path from la through every turn, underpass and TopVia2 array to lb, at the
    /// cell's DC current, with each cut line and cut region placed on what the PCell drew in
    /// the device view in `device_dir`. An inductor3 has two, from lc through the centre-tap
    /// bar and either half of the winding to la and to lb, each at the cell's DC current.
    pub fn branches(&self, device_dir: &Path) -> Result<Vec<Branch>> {
        let drawn = DrawnSpiral::load(self, device_dir)?;
        let leads = drawn.leads()?;
        let winding = drawn.winding()?;
        let mut arrays = drawn.arrays()?;
        let lead_arrays = drawn.lead_arrays(&leads, &winding, &mut arrays)?;
        let crossings = drawn.crossings(&arrays, &winding)?;

        let vias_of = |port: &str| {
            lead_arrays
                .iter()
                .filter(|(own, _)| *own == port)
                .map(|(_, section)| section.clone())
                .collect::<Vec<_>>()
        };
        let lead_of = |port: &str| {
            leads
                .iter()
                .find(|lead| lead.port == port)
                .map(|lead| lead.section.clone())
                .expect("a lead for every port")
        };
        if !drawn.centre_tap {
            // the la end first and the lb end last
            let mut sections = vec![lead_of("la")];
            sections.extend(vias_of("la"));
            sections.extend(winding.into_iter().map(|side| side.section));
            sections.extend(crossings.into_iter().map(|(_, section)| section));
            sections.extend(vias_of("lb"));
            sections.push(lead_of("lb"));
            return Ok(vec![Branch {
                name: "xl".to_string(),
                net: "la-lb".to_string(),
                current: self.dc_current,
                sections,
            }]);
        }

        // in the order of the path from lc, the outermost turn first
        let bar = drawn.tap_bar(&leads)?;
        Ok(["la", "lb"]
            .into_iter()
            .map(|port| {
                let mut sections = vec![lead_of("lc")];
                sections.extend(
                    bar.iter()
                        .filter(|(own, _)| *own == port)
                        .map(|(_, section)| section.clone()),
                );
                let mut path: Vec<((usize, bool), Section)> = winding
                    .iter()
                    .filter(|side| half(side.side, side.turn) == port)
                    .map(|side| ((side.turn, true), side.section.clone()))
                    .collect();
                path.extend(crossings.iter().filter_map(|(place, section)| match place {
                    Some((own, lower)) if *own == port => {
                        Some(((lower + 1, false), section.clone()))
                    }
                    _ => None,
                }));
                path.sort_by_key(|(key, _)| std::cmp::Reverse(*key));
                sections.extend(path.into_iter().map(|(_, section)| section));
                sections.extend(vias_of(port));
                sections.push(lead_of(port));
                Branch {
                    name: "xl".to_string(),
                    net: format!("lc-{port}"),
                    current: self.dc_current,
                    sections,
                }
            })
            .collect())
    }
}

/// From la, the winding of an inductor3 runs up the left side of turn 1, down the right side
/// of turn 2 and on, to the outermost turn's bottom, where lc taps it.
fn half(side: &str, turn: usize) -> &'static str {
    if (side == "left") == (turn % 2 == 1) {
        "la"
    } else {
        "lb"
    }
}

/// One terminal lead, cut across at its pin.
struct Lead {
    port: &'static str,
    conductor: Conductor,
    pin: Rect,
    section: Section,
}

/// One straight side of one turn on the marker's centre line, with the TopMetal2 polygon that
/// holds it.
struct Side {
    side: &'static str,
    turn: usize,
    polygon: Option<usize>,
    section: Section,
}

/// Which part of a winding an underpass joins: the half and the lower of its two turns.
type Place = Option<(&'static str, usize)>;

/// The PCell's device view with its paths outlined, and what the branches are cut on.
struct DrawnSpiral<'a> {
    cell: &'a SpiralCell,
    view: DeviceView,
    path: PathBuf,
    marker: Rect,
    centre: (i32, i32),
    topmetal1: Vec<Vec<(i32, i32)>>,
    topmetal2: Vec<Vec<(i32, i32)>>,
    width: i32,
    space: i32,
    turns: usize,
    centre_tap: bool,
}

impl<'a> DrawnSpiral<'a> {
    fn load(cell: &'a SpiralCell, device_dir: &Path) -> Result<DrawnSpiral<'a>> {
        let mut view =
            DeviceView::load_pins(device_dir, &cell.device_name(), cell.pins(), &INDUCTOR_PINS)?;
        let path = device_dir.join(format!("{}.gds", view.name));
        view.structs = view
            .structs
            .iter()
            .map(kemiq_layout::flat::outline_paths)
            .collect::<kemiq_layout::Result<_>>()?;
        let markers = view.polygons(layers::IND);
        let marker = match markers.as_slice() {
            [one] => Rect::bounding(one.iter().copied()),
            _ => None,
        }
        .ok_or_else(|| GenError::Device {
            path: path.clone(),
            reason: format!("{} IND markers, expected one", markers.len()),
        })?;
        let geometry = cell.geometry;
        Ok(DrawnSpiral {
            cell,
            topmetal1: view.polygons(TOPMETAL1.drawing),
            topmetal2: view.polygons(TOPMETAL2.drawing),
            view,
            path,
            marker,
            centre: marker.center(),
            width: geometry.width_nm as i32,
            space: geometry.space_nm as i32,
            turns: geometry.turns as usize,
            centre_tap: geometry.kind == SpiralKind::Inductor3,
        })
    }

    fn fail(&self, reason: String) -> GenError {
        GenError::Device {
            path: self.path.clone(),
            reason,
        }
    }

    /// A cut line, which must cross exactly one straight piece of its metal in the view.
    fn line(
        &self,
        label: String,
        layer: Conductor,
        from: (i32, i32),
        to: (i32, i32),
    ) -> Result<Section> {
        let polygons = if layer == Conductor::TopMetal1 {
            &self.topmetal1
        } else {
            &self.topmetal2
        };
        let spans = spans_along(polygons, from, to);
        if spans.len() != 1 || !spans[0].square() {
            return Err(self.fail(format!(
                "the cut line of {label} from {from:?} to {to:?} crosses {} pieces of {}, \
                 expected one straight piece",
                spans.len(),
                layer.name()
            )));
        }
        Ok(Section {
            label,
            probe: Probe::Line { layer, from, to },
            heating: Heating::Die,
        })
    }

    fn cuts(label: String, region: Rect) -> Section {
        Section {
            label,
            probe: Probe::Cuts {
                layer: Conductor::TopVia2,
                region,
            },
            heating: Heating::Die,
        }
    }

    /// Leads, cut across at their pins.
    fn leads(&self) -> Result<Vec<Lead>> {
        let mut leads = Vec::new();
        for (pin, port) in self.cell.pins().iter().zip(self.cell.ports()) {
            let (layer, rect) = self.view.pin(pin)?;
            let conductor = if layer == TOPMETAL2.pin {
                Conductor::TopMetal2
            } else {
                Conductor::TopMetal1
            };
            let y = rect.center().1;
            let section = self.line(
                format!("lead {port}"),
                conductor,
                (rect.x0 - self.space / 2, y),
                (rect.x1 + self.space / 2, y),
            )?;
            leads.push(Lead {
                port,
                conductor,
                pin: rect,
                section,
            });
        }
        Ok(leads)
    }

    /// The winding, cut across the straight sides of every turn on the marker's centre line.
    fn winding(&self) -> Result<Vec<Side>> {
        let (centre_x, centre_y) = self.centre;
        let (space, turns) = (self.space, self.turns);
        let mut winding = Vec::new();
        for (side, from, to) in [
            ("left", self.marker.x0, centre_x),
            ("right", centre_x, self.marker.x1),
        ] {
            let spans = spans_along(&self.topmetal2, (from, centre_y), (to, centre_y));
            if spans.len() != turns || !spans.iter().all(Span::square) {
                return Err(self.fail(format!(
                    "the winding's centre line crosses {} pieces of TopMetal2 on the {side}, \
                     expected {turns} straight sides",
                    spans.len()
                )));
            }
            for (index, span) in spans.iter().enumerate() {
                // from the middle of the space on either side, or half a space beyond
                let start = match index {
                    0 => span.start - f64::from(space) / 2.0,
                    _ => (spans[index - 1].end + span.start) / 2.0,
                };
                let end = match spans.get(index + 1) {
                    Some(next) => (span.end + next.start) / 2.0,
                    None => span.end + f64::from(space) / 2.0,
                };
                let turn = if side == "left" {
                    turns - index
                } else {
                    index + 1
                };
                let section = self.line(
                    format!("turn {turn} {side}"),
                    Conductor::TopMetal2,
                    (start.floor() as i32, centre_y),
                    (end.ceil() as i32, centre_y),
                )?;
                let middle = (((span.start + span.end) / 2.0).round() as i32, centre_y);
                let polygon = self.topmetal2.iter().position(|p| encloses(p, middle));
                winding.push(Side {
                    side,
                    turn,
                    polygon,
                    section,
                });
            }
        }
        winding.sort_by_key(|side| (side.side, side.turn));
        Ok(winding)
    }

    /// TopVia2 arrays, one for each pair of TopMetal1 and TopMetal2 shapes that cuts join.
    fn arrays(&self) -> Result<Vec<((usize, usize), Rect)>> {
        let mut arrays: Vec<((usize, usize), Rect)> = Vec::new();
        for shape in self.view.polygons(layers::TOPVIA2) {
            let cut = Rect::bounding(shape.iter().copied())
                .ok_or_else(|| self.fail("an empty TopVia2 shape".into()))?;
            let centre = cut.center();
            let below = self
                .topmetal1
                .iter()
                .position(|p| encloses(p, centre))
                .ok_or_else(|| {
                    self.fail(format!("the TopVia2 at {cut:?} has no TopMetal1 below"))
                })?;
            let above = self
                .topmetal2
                .iter()
                .position(|p| encloses(p, centre))
                .ok_or_else(|| {
                    self.fail(format!("the TopVia2 at {cut:?} has no TopMetal2 above"))
                })?;
            match arrays.iter_mut().find(|(pair, _)| *pair == (below, above)) {
                Some((_, region)) => *region = region.union(&cut),
                None => arrays.push(((below, above), cut)),
            }
        }
        Ok(arrays)
    }

    /// A lead on TopMetal1 reaches the winding through one array at its far end, which leaves
    /// `arrays` with the underpasses' own.
    fn lead_arrays(
        &self,
        leads: &[Lead],
        winding: &[Side],
        arrays: &mut Vec<((usize, usize), Rect)>,
    ) -> Result<Vec<(&'static str, Section)>> {
        let mut lead_arrays = Vec::new();
        for lead in leads {
            if lead.conductor != Conductor::TopMetal1 {
                continue;
            }
            let port = lead.port;
            let below = self
                .topmetal1
                .iter()
                .position(|p| encloses(p, lead.pin.center()));
            let own: Vec<(usize, Rect)> = arrays
                .iter()
                .filter(|((under, _), _)| Some(*under) == below)
                .map(|((_, above), region)| (*above, *region))
                .collect();
            let [(above, region)] = own.as_slice() else {
                return Err(self.fail(format!(
                    "the lead of {port} joins the winding through {} TopVia2 arrays, expected one",
                    own.len()
                )));
            };
            if self.centre_tap {
                let side = if port == "la" { "left" } else { "right" };
                if turn_under(winding, side, *above) != Some(1) {
                    return Err(
                        self.fail(format!("the lead of {port} joins no {side} side of turn 1"))
                    );
                }
            }
            lead_arrays.push((
                port,
                DrawnSpiral::cuts(format!("lead {port} vias"), *region),
            ));
            arrays.retain(|((under, _), _)| Some(*under) != below);
        }
        Ok(lead_arrays)
    }

    /// Underpasses, each joined to the winding by an array at either end.
    fn crossings(
        &self,
        arrays: &[((usize, usize), Rect)],
        winding: &[Side],
    ) -> Result<Vec<(Place, Section)>> {
        let turns = self.turns;
        let mut underpasses: Vec<(usize, Vec<(usize, Rect)>)> = Vec::new();
        for ((below, above), region) in arrays {
            match underpasses.iter_mut().find(|(index, _)| index == below) {
                Some((_, ends)) => ends.push((*above, *region)),
                None => underpasses.push((*below, vec![(*above, *region)])),
            }
        }
        if underpasses.len() != turns - 1 {
            return Err(self.fail(format!(
                "{} TopMetal1 underpasses joined by TopVia2, expected {} for {turns} turns",
                underpasses.len(),
                turns - 1
            )));
        }
        underpasses.sort_by_key(|(index, _)| {
            Rect::bounding(self.topmetal1[*index].iter().copied())
                .map(|r| (r.center().1, r.center().0))
        });
        let mut crossings = Vec::new();
        for (number, (_, regions)) in underpasses.iter().enumerate() {
            crossings.extend(self.underpass(number + 1, regions, winding)?);
        }
        Ok(crossings)
    }

    fn underpass(
        &self,
        number: usize,
        regions: &[(usize, Rect)],
        winding: &[Side],
    ) -> Result<Vec<(Place, Section)>> {
        let centre_x = self.centre.0;
        let mut ends: Vec<(&'static str, usize, Rect)> = regions
            .iter()
            .map(|(above, r)| {
                let side = if r.center().0 < centre_x {
                    "left"
                } else {
                    "right"
                };
                (side, *above, *r)
            })
            .collect();
        ends.sort_by_key(|(side, _, _)| *side == "right");
        if ends.len() != 2 || ends[0].0 == ends[1].0 {
            return Err(self.fail(format!(
                "underpass {number} holds {} TopVia2 arrays, expected one at either end",
                ends.len()
            )));
        }
        let mut joined = Vec::new();
        let mut sections = Vec::new();
        for (side, above, region) in ends {
            if self.centre_tap {
                let turn = turn_under(winding, side, above).ok_or_else(|| {
                    self.fail(format!(
                        "underpass {number} joins no turn on the {side} of the centre line"
                    ))
                })?;
                joined.push((half(side, turn), turn));
            }
            // the whole current runs between the array's inner edge and the crossing
            let x = if side == "left" { region.x1 } else { region.x0 };
            let y = region.center().1;
            let reach = self.width / 2 + self.space / 2;
            sections.push(DrawnSpiral::cuts(
                format!("underpass {number} {side} vias"),
                region,
            ));
            sections.push(self.line(
                format!("underpass {number} {side} end"),
                Conductor::TopMetal1,
                (x, y - reach),
                (x, y + reach),
            )?);
        }
        // an inductor3 underpass joins turn k and turn k + 1 of one half
        let place = match joined.as_slice() {
            [] => None,
            [(a, k), (b, l)] if a == b && k.abs_diff(*l) == 1 => Some((*a, *k.min(l))),
            _ => {
                let reason = "expected neighbouring turns of one half";
                return Err(self.fail(format!("underpass {number} joins {joined:?}, {reason}")));
            }
        };
        Ok(sections
            .into_iter()
            .map(|section| (place, section))
            .collect())
    }

    /// The centre-tap bar, cut on either side of the lc lead where it rises into the bar.
    fn tap_bar(&self, leads: &[Lead]) -> Result<Vec<(&'static str, Section)>> {
        let tap = leads
            .iter()
            .find(|lead| lead.port == "lc")
            .map(|lead| lead.pin)
            .expect("an lc lead");
        let (tap_x, tap_y) = tap.center();
        let rise = spans_along(&self.topmetal2, (tap_x, tap_y), (tap_x, self.centre.1));
        let top = rise
            .first()
            .map(|span| span.end.round() as i32)
            .ok_or_else(|| self.fail("no TopMetal2 above the pin of lc".into()))?;
        let (width, space) = (self.width, self.space);
        let mut bar = Vec::new();
        for (side, x) in [("left", tap.x0 - space / 2), ("right", tap.x1 + space / 2)] {
            let section = self.line(
                format!("tap {side}"),
                Conductor::TopMetal2,
                (x, top - width - space / 2),
                (x, top + space / 2),
            )?;
            bar.push((half(side, self.turns), section));
        }
        Ok(bar)
    }
}

/// The turn whose straight side on `side` the TopMetal2 polygon `above` holds.
fn turn_under(winding: &[Side], side: &str, above: usize) -> Option<usize> {
    winding
        .iter()
        .find(|own| own.side == side && own.polygon == Some(above))
        .map(|own| own.turn)
}

pub struct SpiralLayout {
    pub library: GdsLibrary,
    /// Fraction of the IND marker's area that the shield's Metal1 covers.
    pub shield_coverage: f64,
}

/// The spiral cells of this release: the kit's default inductor2, one two-turn spiral and one
/// centre-tapped two-turn inductor3, each drawn with its octagons on the 5 nm grid.
pub fn first_cells() -> Result<Vec<SpiralCell>> {
    use SpiralKind::{Inductor2, Inductor3};
    let geometry = |kind, w, s, d, turns| {
        Geometry::new(kind, w, s, d, turns).map_err(|e| GenError::Param(e.to_string()))
    };
    Ok(vec![
        // 14.76 um is the PCell's minimum d for w = 2 um, s = 2.1 um and one turn
        SpiralCell::new("default", geometry(Inductor2, 2000, 2100, 14760, 1)?)?,
        SpiralCell::new("two_turn", geometry(Inductor2, 4000, 2100, 50000, 2)?)?,
        // w = 5 um takes two TopVia2 per side at each crossing
        SpiralCell::new("center_tap", geometry(Inductor3, 5000, 2100, 80000, 2)?)?,
    ])
}

/// Patterned Metal1 shield under one IND marker, tied to the substrate outside it.
///
/// Four quadrants, split along the marker's diagonals, hold fingers at right angles to the
/// straight sides of the turns. Each quadrant's fingers hang from one bar of a frame
/// around the marker, and the frame is open at its top left corner, so that no Metal1 or
/// Activ path encircles the spiral.
#[derive(Clone, Debug, PartialEq)]
pub struct Shield {
    pub marker: Rect,
    /// Bottom, right, top and left bars of the frame.
    pub frame: [Rect; 4],
    pub fingers: Vec<Rect>,
    pub taps: Vec<Rect>,
    pub implant: Vec<Rect>,
    pub contacts: Vec<Rect>,
    pub coverage: f64,
}

impl Shield {
    /// The shield for a marker octagon with a square bounding box, its vertices on the grid.
    pub fn under(marker: &[(i32, i32)]) -> Result<Shield> {
        let mut outline: Vec<(i32, i32)> = marker.to_vec();
        if outline.len() > 1 && outline.first() == outline.last() {
            outline.pop();
        }
        let bounds = Rect::bounding(outline.iter().copied())
            .ok_or_else(|| GenError::Layout("empty IND marker".into()))?;
        if outline.len() < 3 || bounds.width() != bounds.height() || bounds.width() <= 0 {
            return Err(GenError::Layout(format!(
                "IND marker {bounds:?} is no octagon with a square outline"
            )));
        }
        let on_grid = |v: i32| v.rem_euclid(layers::GRID) == 0;
        let (cx, cy) = bounds.center();
        if !outline.iter().all(|&(x, y)| on_grid(x) && on_grid(y)) || !on_grid(cx) || !on_grid(cy) {
            return Err(GenError::Layout(format!(
                "IND marker {bounds:?} is off the {} nm grid",
                layers::GRID
            )));
        }
        let marker_area = polygon_area(
            &outline
                .iter()
                .map(|&(x, y)| (x as f64, y as f64))
                .collect::<Vec<_>>(),
        );

        // frame: a C of four bars open at the top left
        let outer = bounds.shrunk(-(FRAME_OFFSET + FRAME_WIDTH));
        let bottom = Rect::new(outer.x0, outer.y0, outer.x1, outer.y0 + FRAME_WIDTH);
        let right = Rect::new(outer.x1 - FRAME_WIDTH, outer.y0, outer.x1, outer.y1);
        let top = Rect::new(
            outer.x0 + FRAME_WIDTH + FRAME_OPENING,
            outer.y1 - FRAME_WIDTH,
            outer.x1,
            outer.y1,
        );
        let left = Rect::new(outer.x0, outer.y0, outer.x0 + FRAME_WIDTH, outer.y1);
        let frame = [bottom, right, top, left];

        // fingers from each bar towards the centre
        let half = bounds.width() / 2;
        let pitch = FINGER_WIDTH + FINGER_SLOT;
        let mut fingers = Vec::new();
        let mut covered = 0.0;
        let count = half / pitch + 1;
        for i in -count..=count {
            let offset = i * pitch;
            let (low, high) = (offset - FINGER_WIDTH / 2, offset + FINGER_WIDTH / 2);
            let inner = offset.abs() + FINGER_WIDTH / 2 + DIAGONAL_CLEARANCE;
            if inner + FINGER_WIDTH > half {
                continue;
            }
            let candidates = [
                Rect::new(cx + low, bounds.y0 - FRAME_OFFSET, cx + high, cy - inner),
                Rect::new(bounds.x1 + FRAME_OFFSET, cy + low, cx + inner, cy + high),
                Rect::new(cx + low, cy + inner, cx + high, bounds.y1 + FRAME_OFFSET),
                Rect::new(bounds.x0 - FRAME_OFFSET, cy + low, cx - inner, cy + high),
            ];
            for (index, (finger, bar)) in candidates.iter().zip(&frame).enumerate() {
                // a finger whose end misses its bar, by the opening, would float
                let lands = if index % 2 == 0 {
                    finger.x0 >= bar.x0 && finger.x1 <= bar.x1
                } else {
                    finger.y0 >= bar.y0 && finger.y1 <= bar.y1
                };
                if !lands {
                    continue;
                }
                let area = clipped_area(finger, &outline);
                if area > 0.0 {
                    covered += area;
                    fingers.push(*finger);
                }
            }
        }

        // ptap under the frame, its Activ kept off the PWell block of the marker
        let inset = (FRAME_WIDTH - TAP_WIDTH) / 2;
        let taps: Vec<Rect> = frame.iter().map(|bar| bar.shrunk(inset)).collect();
        let implant = taps.iter().map(|tap| tap.shrunk(-PSD_ENCLOSURE)).collect();
        let mut contacts = Vec::new();
        for (index, tap) in taps.iter().enumerate() {
            let mut region = tap.shrunk(CONT_ENCLOSURE);
            // the side bars stop short of the corners that the bottom and top bars contact
            if index == 1 || index == 3 {
                region.y0 = outer.y0 + FRAME_WIDTH + CONT_CORNER_GAP;
                region.y1 = outer.y1 - FRAME_WIDTH - CONT_CORNER_GAP;
            }
            contacts.extend(kemiq_layout::route::tie_contacts(&region));
        }

        Ok(Shield {
            marker: bounds,
            frame,
            fingers,
            taps,
            implant,
            contacts,
            coverage: covered / marker_area,
        })
    }
}

/// Lengths in nm as the kit's PCells take them: 2100 becomes "2.1u".
pub fn microns(nm: i64) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let (whole, part) = (nm.abs() / 1000, nm.abs() % 1000);
    if part == 0 {
        format!("{sign}{whole}u")
    } else {
        let digits = format!("{part:03}");
        format!("{sign}{whole}.{}u", digits.trim_end_matches('0'))
    }
}

/// A stretch of merged metal along a cut line, and whether each of its ends lies on an edge
/// at right angles to the line.
#[derive(Clone, Copy, Debug, PartialEq)]
struct Span {
    start: f64,
    end: f64,
    square_start: bool,
    square_end: bool,
}

impl Span {
    fn square(&self) -> bool {
        self.square_start && self.square_end
    }
}

/// Merged stretches of `polygons` along a horizontal or vertical segment, in order.
fn spans_along(polygons: &[Vec<(i32, i32)>], from: (i32, i32), to: (i32, i32)) -> Vec<Span> {
    let horizontal = from.1 == to.1;
    let swap = |(x, y): (i32, i32)| if horizontal { (x, y) } else { (y, x) };
    let (a, b) = (swap(from), swap(to));
    let (start, end, level) = (
        f64::from(a.0.min(b.0)),
        f64::from(a.0.max(b.0)),
        f64::from(a.1),
    );

    let mut pieces = Vec::new();
    for polygon in polygons {
        let mut crossings = Vec::new();
        for (i, &point) in polygon.iter().enumerate() {
            let (p, q) = (swap(point), swap(polygon[(i + 1) % polygon.len()]));
            let (py, qy) = (f64::from(p.1), f64::from(q.1));
            if (py > level) != (qy > level) {
                let t = (level - py) / (qy - py);
                let at = f64::from(p.0) + t * f64::from(q.0 - p.0);
                crossings.push((at, p.0 == q.0));
            }
        }
        crossings.sort_by(|a, b| a.0.total_cmp(&b.0));
        for pair in crossings.chunks_exact(2) {
            let ((x0, square0), (x1, square1)) = (pair[0], pair[1]);
            if x1.min(end) > x0.max(start) {
                pieces.push(Span {
                    start: x0.max(start),
                    end: x1.min(end),
                    square_start: square0 && x0 >= start,
                    square_end: square1 && x1 <= end,
                });
            }
        }
    }

    pieces.sort_by(|a, b| a.start.total_cmp(&b.start));
    let mut merged: Vec<Span> = Vec::new();
    for piece in pieces {
        match merged.last_mut() {
            Some(last) if piece.start <= last.end => {
                if piece.end > last.end {
                    last.end = piece.end;
                    last.square_end = piece.square_end;
                }
            }
            _ => merged.push(piece),
        }
    }
    merged
}

/// Whether `point` lies inside `polygon`, by the even-odd rule.
fn encloses(polygon: &[(i32, i32)], (x, y): (i32, i32)) -> bool {
    let mut inside = false;
    for (i, &p) in polygon.iter().enumerate() {
        let q = polygon[(i + 1) % polygon.len()];
        if (p.1 > y) != (q.1 > y) {
            let t = f64::from(y - p.1) / f64::from(q.1 - p.1);
            if f64::from(x) < f64::from(p.0) + t * f64::from(q.0 - p.0) {
                inside = !inside;
            }
        }
    }
    inside
}

fn polygon_area(points: &[(f64, f64)]) -> f64 {
    let n = points.len();
    let twice: f64 = (0..n)
        .map(|i| {
            let (a, b) = (points[i], points[(i + 1) % n]);
            a.0 * b.1 - b.0 * a.1
        })
        .sum();
    twice.abs() / 2.0
}

/// Area of a box inside a convex polygon, by clipping the box at each polygon edge.
fn clipped_area(rect: &Rect, convex: &[(i32, i32)]) -> f64 {
    let polygon: Vec<(f64, f64)> = convex.iter().map(|&(x, y)| (x as f64, y as f64)).collect();
    let n = polygon.len();
    let orientation: f64 = (0..n)
        .map(|i| {
            let (a, b) = (polygon[i], polygon[(i + 1) % n]);
            a.0 * b.1 - b.0 * a.1
        })
        .sum::<f64>()
        .signum();
    let mut shape = vec![
        (rect.x0 as f64, rect.y0 as f64),
        (rect.x1 as f64, rect.y0 as f64),
        (rect.x1 as f64, rect.y1 as f64),
        (rect.x0 as f64, rect.y1 as f64),
    ];
    for i in 0..n {
        let (a, b) = (polygon[i], polygon[(i + 1) % n]);
        let side =
            |p: (f64, f64)| orientation * ((b.0 - a.0) * (p.1 - a.1) - (b.1 - a.1) * (p.0 - a.0));
        let mut kept = Vec::new();
        for j in 0..shape.len() {
            let (p, q) = (shape[j], shape[(j + 1) % shape.len()]);
            let (sp, sq) = (side(p), side(q));
            if sp >= 0.0 {
                kept.push(p);
            }
            if (sp >= 0.0) != (sq >= 0.0) {
                let t = sp / (sp - sq);
                kept.push((p.0 + t * (q.0 - p.0), p.1 + t * (q.1 - p.1)));
            }
        }
        shape = kept;
        if shape.is_empty() {
            return 0.0;
        }
    }
    polygon_area(&shape)
}

#[cfg(test)]
mod tests {
    use super::{clipped_area, microns};
    use kemiq_layout::geom::Rect;

    #[test]
    fn lengths_print_as_pcell_strings() {
        assert_eq!(microns(2000), "2u");
        assert_eq!(microns(2100), "2.1u");
        assert_eq!(microns(14760), "14.76u");
        assert_eq!(microns(50026), "50.026u");
        assert_eq!(microns(5), "0.005u");
    }

    #[test]
    fn clipping_against_a_diamond() {
        let diamond = [(0, -10), (10, 0), (0, 10), (-10, 0)];
        assert_eq!(clipped_area(&Rect::new(-10, -10, 10, 10), &diamond), 200.0);
        assert_eq!(clipped_area(&Rect::new(0, 0, 10, 10), &diamond), 50.0);
        assert_eq!(clipped_area(&Rect::new(20, 20, 30, 30), &diamond), 0.0);
        let reversed: Vec<(i32, i32)> = diamond.iter().rev().copied().collect();
        assert_eq!(clipped_area(&Rect::new(0, 0, 10, 10), &reversed), 50.0);
    }
}
