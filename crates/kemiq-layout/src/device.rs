use std::collections::BTreeMap;
use std::path::Path;

use gds21::{GdsElement, GdsLibrary, GdsStruct};

use crate::error::{LayoutError, Result};
use crate::geom::Rect;
use crate::layers::{self, Layer};
use crate::route::contacts_in_bar;

/// One device cell for the kit's PCell script to draw: `name pcell key=value ...`.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct DeviceRequest {
    pub name: String,
    pub pcell: String,
    pub params: Vec<(String, String)>,
}

impl DeviceRequest {
    pub fn line(&self) -> String {
        let mut line = format!("{} {}", self.name, self.pcell);
        for (key, value) in &self.params {
            line.push_str(&format!(" {key}={value}"));
        }
        line
    }
}

/// Where a PCell draws its pin shapes and the text that names them.
pub struct PinLayers {
    pub shapes: &'static [Layer],
    pub text: Layer,
    pub text_name: &'static str,
}

pub const NPN_PINS: PinLayers = PinLayers {
    shapes: &[layers::METAL1.pin, layers::METAL2.pin],
    text: layers::TEXT,
    text_name: "TEXT",
};

/// The cap_cmim and rppd PCells draw no pin shapes, and the MOS PCells no pin labels.
pub const NO_PINS: PinLayers = PinLayers {
    shapes: &[],
    text: layers::TEXT,
    text_name: "TEXT",
};

/// A device cell as drawn by the kit's PCell, with its labelled pins and its substrate ring.
#[derive(Clone, Debug)]
pub struct DeviceView {
    pub name: String,
    pub structs: Vec<GdsStruct>,
    pub bbox: Rect,
    pub pins: BTreeMap<String, (Layer, Rect)>,
    pub ring: Option<Ring>,
}

/// The Activ ring that the npn13G2 PCell draws around the device, without contacts.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Ring {
    pub outer: Rect,
    pub inner: Rect,
}

impl Ring {
    pub fn width(&self) -> i32 {
        self.inner.x0 - self.outer.x0
    }
}

fn boundary_rect(points: &[gds21::GdsPoint]) -> Option<Rect> {
    Rect::bounding(points.iter().map(|p| (p.x, p.y)))
}

impl DeviceView {
    /// Reads `dir/NAME.gds`, written by the PCell script, and finds the pins `expected`.
    pub fn load(dir: &Path, name: &str, expected: &[&str]) -> Result<DeviceView> {
        DeviceView::load_pins(dir, name, expected, &NPN_PINS)
    }

    /// As `load`, for a PCell whose pins are drawn and labelled as `style` says.
    pub fn load_pins(
        dir: &Path,
        name: &str,
        expected: &[&str],
        style: &PinLayers,
    ) -> Result<DeviceView> {
        let path = dir.join(format!("{name}.gds"));
        let fail = |reason: String| LayoutError::Device {
            path: path.clone(),
            reason,
        };
        if !path.is_file() {
            return Err(fail("missing; run the device script first".into()));
        }
        let library =
            GdsLibrary::load(&path).map_err(|e| fail(format!("not readable GDS ({e})")))?;
        if (library.units.db_unit() - 1e-9).abs() > 1e-15 {
            return Err(fail(format!(
                "database unit {} m, expected 1 nm",
                library.units.db_unit()
            )));
        }
        let top = library
            .structs
            .iter()
            .find(|s| s.name == name)
            .ok_or_else(|| fail(format!("no cell named {name}")))?;
        DeviceView::from_struct(&library, top, expected, style).map_err(fail)
    }

    fn from_struct(
        library: &GdsLibrary,
        top: &GdsStruct,
        expected: &[&str],
        style: &PinLayers,
    ) -> std::result::Result<DeviceView, String> {
        let (pin_layers, text) = (style.shapes, style.text);
        let mut pin_shapes = Vec::new();
        let mut labels = Vec::new();
        let mut activ = Vec::new();
        let mut bbox: Option<Rect> = None;
        for element in &top.elems {
            match element {
                GdsElement::GdsBoundary(b) => {
                    let layer = Layer {
                        number: b.layer,
                        datatype: b.datatype,
                    };
                    let rect = boundary_rect(&b.xy).ok_or("empty boundary")?;
                    bbox = Some(bbox.map_or(rect, |r| r.union(&rect)));
                    if pin_layers.contains(&layer) {
                        pin_shapes.push((layer, rect));
                    }
                    if layer == layers::ACTIV {
                        activ.push(b.xy.iter().map(|p| (p.x, p.y)).collect::<Vec<_>>());
                    }
                }
                GdsElement::GdsTextElem(t)
                    if t.layer == text.number && t.texttype == text.datatype =>
                {
                    labels.push((t.string.clone(), t.xy.x, t.xy.y));
                }
                GdsElement::GdsStructRef(_) | GdsElement::GdsArrayRef(_) => {
                    return Err("holds instances; the PCell script writes flat device cells".into())
                }
                _ => {}
            }
        }
        let bbox = bbox.ok_or("no shapes")?;

        let mut pins = BTreeMap::new();
        for &pin in expected {
            let (x, y) = labels
                .iter()
                .find(|(text, _, _)| text == pin)
                .map(|(_, x, y)| (*x, *y))
                .ok_or_else(|| format!("no label {pin} on the {} layer", style.text_name))?;
            let shape = pin_shapes
                .iter()
                .find(|(_, rect)| rect.contains(x, y))
                .ok_or_else(|| format!("label {pin} lies on no pin shape"))?;
            pins.insert(pin.to_string(), *shape);
        }

        let ring = activ.iter().find_map(|points| ring_of(points));
        let structs = library
            .structs
            .iter()
            .filter(|s| s.name == top.name)
            .cloned()
            .collect();
        Ok(DeviceView {
            name: top.name.clone(),
            structs,
            bbox,
            pins,
            ring,
        })
    }

    /// Vertices of every boundary on `layer` in the device cell.
    pub fn polygons(&self, layer: Layer) -> Vec<Vec<(i32, i32)>> {
        let mut found = Vec::new();
        for cell in &self.structs {
            for element in &cell.elems {
                if let GdsElement::GdsBoundary(b) = element {
                    if b.layer == layer.number && b.datatype == layer.datatype {
                        found.push(b.xy.iter().map(|p| (p.x, p.y)).collect());
                    }
                }
            }
        }
        found
    }

    /// Bounding boxes of every boundary on `layer` in the device cell.
    pub fn rects(&self, layer: Layer) -> Vec<Rect> {
        self.polygons(layer)
            .iter()
            .filter_map(|points| Rect::bounding(points.iter().copied()))
            .collect()
    }

    /// Cuts on `layer` whose centres lie in `region`, a contact bar counted as square
    /// contacts at array pitch.
    pub fn cuts_in(&self, layer: Layer, region: Rect) -> u64 {
        self.rects(layer)
            .iter()
            .filter(|cut| {
                let (x, y) = cut.center();
                region.contains(x, y)
            })
            .map(|cut| {
                if layer == layers::CONT {
                    contacts_in_bar(cut)
                } else {
                    1
                }
            })
            .sum()
    }

    /// The lower and the upper Metal1 end of an rppd bar.
    pub fn rppd_ends(&self) -> Result<(Rect, Rect)> {
        let mut ends = self.rects(layers::METAL1.drawing);
        if ends.len() != 2 {
            return Err(LayoutError::Layout(format!(
                "device {}: {} Metal1 ends, expected two",
                self.name,
                ends.len()
            )));
        }
        ends.sort_by_key(|end| end.y0);
        Ok((ends[0], ends[1]))
    }

    pub fn pin(&self, name: &str) -> Result<(Layer, Rect)> {
        self.pins
            .get(name)
            .copied()
            .ok_or_else(|| LayoutError::Layout(format!("device {} has no pin {name}", self.name)))
    }
}

/// A ring drawn as one polygon with a cut line: the points off the outer box are the inner box.
fn ring_of(points: &[(i32, i32)]) -> Option<Ring> {
    let outer = Rect::bounding(points.iter().copied())?;
    let inside = points
        .iter()
        .filter(|(x, y)| *x != outer.x0 && *x != outer.x1 && *y != outer.y0 && *y != outer.y1);
    let inner = Rect::bounding(inside.copied())?;
    let ring = Ring { outer, inner };
    let widths = [
        inner.x0 - outer.x0,
        outer.x1 - inner.x1,
        inner.y0 - outer.y0,
        outer.y1 - inner.y1,
    ];
    (widths.iter().all(|w| *w == widths[0]) && widths[0] > 0 && points.len() >= 10).then_some(ring)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::CellBuilder;

    fn view(shapes: &[(Layer, Rect)]) -> DeviceView {
        let mut cell = CellBuilder::new("device");
        for (layer, rect) in shapes {
            cell.rect(*layer, *rect);
        }
        DeviceView {
            name: "device".into(),
            structs: vec![cell.finish()],
            bbox: Rect::new(0, 0, 2000, 10_000),
            pins: BTreeMap::new(),
            ring: None,
        }
    }

    #[test]
    fn cuts_are_counted_by_their_centres() {
        let bar = Rect::new(100, 100, 260, 1180);
        let via = |x: i32, y: i32| (layers::VIA1, Rect::new(x, y, x + 190, y + 190));
        let device = view(&[
            (layers::CONT, bar),
            via(0, 0),
            via(480, 0),
            via(990, 0),
            (layers::METAL1.drawing, Rect::new(0, 0, 2000, 300)),
        ]);
        let region = Rect::new(0, 0, 1000, 1000);
        // the bar's centre lies inside, the third via's outside
        assert_eq!(device.cuts_in(layers::CONT, region), 3);
        assert_eq!(device.cuts_in(layers::VIA1, region), 2);
        assert_eq!(device.cuts_in(layers::VIA2, region), 0);
        assert_eq!(device.rects(layers::VIA1).len(), 3);
    }

    #[test]
    fn an_rppd_has_two_ends_low_then_high() {
        let (low, high) = (Rect::new(0, 0, 2000, 400), Rect::new(0, 9000, 2000, 9400));
        let metal = layers::METAL1.drawing;
        assert_eq!(
            view(&[(metal, high), (metal, low)]).rppd_ends().unwrap(),
            (low, high)
        );
        let error = view(&[(metal, high), (metal, low), (metal, low.shifted(0, 500))])
            .rppd_ends()
            .unwrap_err()
            .to_string();
        assert!(error.contains("3 Metal1 ends"), "{error}");
        assert!(view(&[(metal, low)]).rppd_ends().is_err());
    }
}
