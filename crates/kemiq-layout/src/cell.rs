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
        self.elements.push(GdsElement::GdsStructRef(GdsStructRef {
            name: cell.to_string(),
            xy: GdsPoint::new(x, y),
            ..Default::default()
        }));
    }

    /// An instance turned by `degrees` counter-clockwise about its origin, a multiple of 90.
    pub fn instance_turned(&mut self, cell: &str, x: i32, y: i32, degrees: i32) {
        let angle = degrees.rem_euclid(360);
        let strans = (angle != 0).then(|| GdsStrans {
            reflected: false,
            abs_mag: false,
            abs_angle: false,
            mag: None,
            angle: Some(f64::from(angle)),
        });
        self.elements.push(GdsElement::GdsStructRef(GdsStructRef {
            name: cell.to_string(),
            xy: GdsPoint::new(x, y),
            strans,
            ..Default::default()
        }));
    }

    /// An instance mirrored about the x axis through its origin.
    pub fn instance_reflected(&mut self, cell: &str, x: i32, y: i32) {
        self.elements.push(GdsElement::GdsStructRef(GdsStructRef {
            name: cell.to_string(),
            xy: GdsPoint::new(x, y),
            strans: Some(GdsStrans {
                reflected: true,
                abs_mag: false,
                abs_angle: false,
                mag: None,
                angle: None,
            }),
            ..Default::default()
        }));
    }

    /// An instance mirrored about the y axis through its origin.
    pub fn instance_mirrored_x(&mut self, cell: &str, x: i32, y: i32) {
        self.elements.push(GdsElement::GdsStructRef(GdsStructRef {
            name: cell.to_string(),
            xy: GdsPoint::new(x, y),
            strans: Some(GdsStrans {
                reflected: true,
                abs_mag: false,
                abs_angle: false,
                mag: None,
                angle: Some(180.0),
            }),
            ..Default::default()
        }));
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
