use crate::error::{LayoutError, Result};
use crate::geom::Rect;

/// Where a device sits across the vertical axis x = 0.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    /// right edge on the axis
    Left,
    /// left edge on the axis
    Right,
    /// middle on the axis
    Centre,
}

/// Rows of devices of one height, stacked upward from y = 0.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rows {
    pitch: i32,
}

impl Rows {
    /// Rows as tall as the devices with bounding boxes `boxes`, refused when there are none
    /// or when they differ in height.
    pub fn new(boxes: &[Rect]) -> Result<Rows> {
        let Some(first) = boxes.first() else {
            return Err(LayoutError::Param("rows of no devices".into()));
        };
        let pitch = first.height();
        if pitch <= 0 {
            return Err(LayoutError::Param(format!(
                "a device {pitch} nm high makes no row"
            )));
        }
        if let Some(other) = boxes.iter().find(|b| b.height() != pitch) {
            return Err(LayoutError::Layout(format!(
                "devices differ in height: {pitch} nm and {} nm",
                other.height()
            )));
        }
        Ok(Rows { pitch })
    }

    pub fn pitch(&self) -> i32 {
        self.pitch
    }

    /// The bottom edge of row `row`, counted from 0.
    pub fn bottom(&self, row: i32) -> i32 {
        row * self.pitch
    }

    /// The offsets that put `count` devices with bounding box `bbox` in the rows from `first`
    /// upward, on `side` of the axis; refused for a device of another height than the rows.
    pub fn offsets(
        &self,
        bbox: Rect,
        side: Side,
        first: i32,
        count: u32,
    ) -> Result<Vec<(i32, i32)>> {
        if bbox.height() != self.pitch {
            return Err(LayoutError::Layout(format!(
                "a device {} nm high in rows {} nm high",
                bbox.height(),
                self.pitch
            )));
        }
        let dx = match side {
            Side::Left => -bbox.x1,
            Side::Right => -bbox.x0,
            Side::Centre => -(bbox.x0 + bbox.x1) / 2,
        };
        Ok((first..)
            .take(count as usize)
            .map(|row| (dx, self.bottom(row) - bbox.y0))
            .collect())
    }
}
