use chrono::NaiveDate;
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct,
    GdsStructRef, GdsTextElem, GdsUnits,
};

use crate::geom::Rect;
use crate::layers::{Layer, Metal};

/// Shapes, labels and device instances of one generated cell.
pub struct CellBuilder {
    name: String,
    elements: Vec<GdsElement>,
}

impl CellBuilder {
    pub fn new(name: &str) -> Self {
        CellBuilder {
            name: name.to_string(),
            elements: Vec::new(),
        }
    }

    pub fn rect(&mut self, layer: Layer, rect: Rect) {
        let xy = GdsPoint::vec(&[
            (rect.x0, rect.y0),
            (rect.x0, rect.y1),
            (rect.x1, rect.y1),
            (rect.x1, rect.y0),
            (rect.x0, rect.y0),
        ]);
        self.elements.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: layer.number,
            datatype: layer.datatype,
            xy,
            ..Default::default()
        }));
    }

    pub fn rects(&mut self, layer: Layer, rects: &[Rect]) {
        for rect in rects {
            self.rect(layer, *rect);
        }
    }

    /// A port: metal, its pin shape and the label at the shape's centre.
    pub fn port(&mut self, metal: Metal, rect: Rect, name: &str) {
        self.rect(metal.drawing, rect);
        self.rect(metal.pin, rect);
        let (x, y) = rect.center();
        self.elements.push(GdsElement::GdsTextElem(GdsTextElem {
            string: name.to_string(),
            layer: metal.label.number,
            texttype: metal.label.datatype,
            xy: GdsPoint::new(x, y),
            ..Default::default()
        }));
    }

    /// A label alone, for a pin whose shapes a placed device already draws.
    pub fn label(&mut self, layer: Layer, x: i32, y: i32, name: &str) {
        self.elements.push(GdsElement::GdsTextElem(GdsTextElem {
            string: name.to_string(),
            layer: layer.number,
            texttype: layer.datatype,
            xy: GdsPoint::new(x, y),
            ..Default::default()
        }));
    }

    pub fn instance(&mut self, cell: &str, x: i32, y: i32) {
        self.instance_placed(cell, x, y, false, 0);
    }

    /// An instance mirrored about the x axis through its origin when `reflected`, then turned
    /// by `degrees` counter-clockwise about it, a multiple of 90.
    pub fn instance_placed(&mut self, cell: &str, x: i32, y: i32, reflected: bool, degrees: i32) {
        let angle = degrees.rem_euclid(360);
        let strans = (reflected || angle != 0).then(|| GdsStrans {
            reflected,
            abs_mag: false,
            abs_angle: false,
            mag: None,
            angle: (angle != 0).then(|| f64::from(angle)),
        });
        self.elements.push(GdsElement::GdsStructRef(GdsStructRef {
            name: cell.to_string(),
            xy: GdsPoint::new(x, y),
            strans,
            ..Default::default()
        }));
    }

    /// An instance turned by `degrees` counter-clockwise about its origin, a multiple of 90.
    pub fn instance_turned(&mut self, cell: &str, x: i32, y: i32, degrees: i32) {
        self.instance_placed(cell, x, y, false, degrees);
    }

    /// An instance mirrored about the x axis through its origin.
    pub fn instance_reflected(&mut self, cell: &str, x: i32, y: i32) {
        self.instance_placed(cell, x, y, true, 0);
    }

    /// An instance mirrored about the y axis through its origin.
    pub fn instance_mirrored_x(&mut self, cell: &str, x: i32, y: i32) {
        self.instance_placed(cell, x, y, true, 180);
    }

    pub fn finish(self) -> GdsStruct {
        let mut cell = GdsStruct::new(self.name);
        cell.elems = self.elements;
        cell
    }
}

/// A library in nm with every date fixed, so that two builds from the same source write the same
/// bytes. gds21 stamps the time of the build by default, and KLayout stamps the device views.
pub fn library(structs: Vec<GdsStruct>) -> GdsLibrary {
    let epoch = NaiveDate::from_ymd_opt(2000, 1, 1)
        .and_then(|day| day.and_hms_opt(0, 0, 0))
        .expect("a valid date");
    let dates = GdsDateTimes {
        modified: epoch,
        accessed: epoch,
    };
    let mut library = GdsLibrary::new("kemiq");
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.dates = dates.clone();
    library.structs = structs;
    for cell in &mut library.structs {
        cell.dates = dates.clone();
    }
    library
}

#[cfg(test)]
mod tests {
    use super::*;

    fn placed(place: impl Fn(&mut CellBuilder)) -> (GdsPoint, Option<(bool, Option<f64>)>) {
        let mut cell = CellBuilder::new("top");
        place(&mut cell);
        match &cell.finish().elems[..] {
            [GdsElement::GdsStructRef(r)] => {
                assert_eq!(r.name, "device");
                let strans = r.strans.as_ref().map(|s| {
                    assert!(!s.abs_mag && !s.abs_angle && s.mag.is_none());
                    (s.reflected, s.angle)
                });
                (r.xy.clone(), strans)
            }
            other => panic!("{other:?}"),
        }
    }

    #[test]
    fn each_placement_is_one_reference() {
        let at = GdsPoint::new(5, -10);
        assert_eq!(placed(|c| c.instance("device", 5, -10)), (at.clone(), None));
        assert_eq!(
            placed(|c| c.instance_turned("device", 5, -10, 0)),
            (at.clone(), None)
        );
        assert_eq!(
            placed(|c| c.instance_turned("device", 5, -10, -90)),
            (at.clone(), Some((false, Some(270.0))))
        );
        assert_eq!(
            placed(|c| c.instance_turned("device", 5, -10, 360)),
            (at.clone(), None)
        );
        assert_eq!(
            placed(|c| c.instance_reflected("device", 5, -10)),
            (at.clone(), Some((true, None)))
        );
        assert_eq!(
            placed(|c| c.instance_mirrored_x("device", 5, -10)),
            (at.clone(), Some((true, Some(180.0))))
        );
        assert_eq!(
            placed(|c| c.instance_placed("device", 5, -10, true, 450)),
            (at, Some((true, Some(90.0))))
        );
    }
}
