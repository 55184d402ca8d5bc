use std::path::Path;

use gds21::GdsLibrary;
use kemiq_spiral::deck;
use kemiq_spiral::geometry::{Geometry, SpiralKind};

use crate::cell::CellBuilder;
use crate::device::{DeviceRequest, DeviceView, PinLayers};
use crate::error::{GenError, Result};
use crate::geom::Rect;
use crate::layers::{self, METAL1, TOPMETAL1, TOPMETAL2};

/// Port order of the subcircuit.
pub const PORTS: [&str; 3] = ["la", "lb", "vss"];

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

/// One spiral of the kit's inductor2 PCell with its ground shield and substrate tie.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct SpiralCell {
    name: String,
    geometry: Geometry,
    measured_diameter_nm: i64,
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
        if geometry.kind != SpiralKind::Inductor2 {
            return Err(GenError::Param(format!(
                "spiral cell {name}: only {} is drawn; {} needs a centre-tap port",
                SpiralKind::Inductor2.pcell(),
                geometry.kind.pcell()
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
        })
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
        format!(
            "* {cell}, written by kemiq build: {} drawn with d = {}, d below as the kit's LVS deck measures it\n\
             .subckt {cell} {}\n\
             xl la lb vss {} w={} s={} d={} nr_r={}\n\
             .ends {cell}\n",
            g.kind.pcell(),
            microns(g.diameter_nm),
            PORTS.join(" "),
            g.kind.device(),
            microns(g.width_nm),
            microns(g.space_nm),
            microns(self.measured_diameter_nm),
            g.turns
        )
    }

    /// The schematic with the spiral's plate capacitance to the shield as one plain capacitor at
    /// each terminal, the netlist that sign-off simulates in place of Magic's extraction.
    pub fn extracted_netlist(&self, plate_per_terminal: f64) -> Result<String> {
        if !(plate_per_terminal.is_finite() && plate_per_terminal > 0.0) {
            return Err(GenError::Param(format!(
                "spiral cell {}: plate capacitance of {plate_per_terminal} F per terminal must be positive",
                self.name
            )));
        }
        let schematic = self.netlist();
        let end = format!(".ends {}\n", self.cell_name());
        let body = schematic.strip_suffix(&end).ok_or_else(|| {
            GenError::Param(format!(
                "spiral cell {}: schematic without its .ends",
                self.name
            ))
        })?;
        Ok(format!(
            "{}cla la vss {plate_per_terminal:e}\nclb lb vss {plate_per_terminal:e}\n{end}",
            body.replacen(
                "written by kemiq build:",
                "assembled by kemiq build with the plate capacitance of the spiral model:",
                1
            )
        ))
    }

    /// Places the drawn spiral from `device_dir` and draws its shield, tie and pins.
    pub fn layout(&self, device_dir: &Path) -> Result<SpiralLayout> {
        let device = DeviceView::load_pins(
            device_dir,
            &self.device_name(),
            &["LA", "LB"],
            &INDUCTOR_PINS,
        )?;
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
        for pin in ["LA", "LB"] {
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
            library: crate::cell::library(structs),
            shield_coverage: shield.coverage,
        })
    }
}

pub struct SpiralLayout {
    pub library: GdsLibrary,
    /// Fraction of the IND marker's area that the shield's Metal1 covers.
    pub shield_coverage: f64,
}

/// The spiral cells of this release: the kit's default inductor2 and one two-turn spiral
/// whose drawn octagons lie on the 5 nm grid.
pub fn first_cells() -> Result<Vec<SpiralCell>> {
    let geometry = |w, s, d, turns| {
        Geometry::new(SpiralKind::Inductor2, w, s, d, turns)
            .map_err(|e| GenError::Param(e.to_string()))
    };
    Ok(vec![
        // 14.76 um is the PCell's minimum d for w = 2 um, s = 2.1 um and one turn
        SpiralCell::new("default", geometry(2000, 2100, 14760, 1)?)?,
        SpiralCell::new("two_turn", geometry(4000, 2100, 50000, 2)?)?,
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
            contacts.extend(region.cut_array(layers::CONT_SIZE, layers::CONT_PITCH, layers::GRID));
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
    use crate::geom::Rect;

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
