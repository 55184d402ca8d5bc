use crate::route::CutRule;

/// Axis-aligned box in database units (1 nm).
#[derive(Clone, Copy, Debug, PartialEq, Eq, Default)]
pub struct Rect {
    pub x0: i32,
    pub y0: i32,
    pub x1: i32,
    pub y1: i32,
}

impl Rect {
    pub fn new(x0: i32, y0: i32, x1: i32, y1: i32) -> Self {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    pub fn width(&self) -> i32 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i32 {
        self.y1 - self.y0
    }

    pub fn center(&self) -> (i32, i32) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn shifted(&self, dx: i32, dy: i32) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn shrunk(&self, by: i32) -> Rect {
        Rect::new(self.x0 + by, self.y0 + by, self.x1 - by, self.y1 - by)
    }

    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let x0 = self.x0.max(other.x0);
        let y0 = self.y0.max(other.y0);
        let x1 = self.x1.min(other.x1);
        let y1 = self.y1.min(other.y1);
        (x0 < x1 && y0 < y1).then(|| Rect::new(x0, y0, x1, y1))
    }

    pub fn contains(&self, x: i32, y: i32) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }

    /// Euclidean distance to `other`, 0 where they touch or overlap.
    pub fn distance(&self, other: &Rect) -> f64 {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0) as f64;
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0) as f64;
        dx.hypot(dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn bounding(points: impl IntoIterator<Item = (i32, i32)>) -> Option<Rect> {
        points.into_iter().fold(None, |acc, (x, y)| {
            let point = Rect::new(x, y, x, y);
            Some(acc.map_or(point, |r: Rect| r.union(&point)))
        })
    }

    /// Centres of a square array of `size` cuts at `pitch` that fits inside the box,
    /// snapped to `grid`. Empty where not even one cut fits.
    pub fn cut_array(&self, size: i32, pitch: i32, grid: i32) -> Vec<Rect> {
        let rule = CutRule {
            size,
            pitch,
            enclosure: 0,
        };
        let (nx, ny) = (rule.fit(self.width()), rule.fit(self.height()));
        let snap = |v: i32| v.div_euclid(grid) * grid;
        let x_start = snap(self.x0 + (self.width() - rule.span(nx)) / 2);
        let y_start = snap(self.y0 + (self.height() - rule.span(ny)) / 2);
        let mut cuts = Vec::new();
        for j in 0..ny {
            for i in 0..nx {
                let x = x_start + i * pitch;
                let y = y_start + j * pitch;
                cuts.push(Rect::new(x, y, x + size, y + size));
            }
        }
        cuts
    }
}

#[cfg(test)]
mod tests {
    use super::Rect;

    #[test]
    fn cut_array_fits_and_centres() {
        let cuts = Rect::new(0, 0, 1000, 190).cut_array(190, 480, 5);
        assert_eq!(cuts.len(), 2);
        assert_eq!(cuts[0], Rect::new(165, 0, 355, 190));
        assert_eq!(cuts[1], Rect::new(645, 0, 835, 190));
        assert!(Rect::new(0, 0, 1000, 185).cut_array(190, 480, 5).is_empty());
        assert_eq!(Rect::new(0, 0, 190, 190).cut_array(190, 480, 5).len(), 1);
    }

    #[test]
    fn distance_is_zero_where_boxes_touch() {
        let a = Rect::new(0, 0, 10, 10);
        assert_eq!(a.distance(&Rect::new(10, 0, 20, 10)), 0.0);
        assert_eq!(a.distance(&Rect::new(5, 5, 20, 20)), 0.0);
        assert_eq!(a.distance(&Rect::new(13, 14, 20, 20)), 5.0);
        assert_eq!(Rect::new(13, 14, 20, 20).distance(&a), 5.0);
        assert_eq!(a.distance(&Rect::new(-30, 2, -20, 8)), 20.0);
    }

    #[test]
    fn intersection_of_apart_boxes_is_none() {
        let a = Rect::new(0, 0, 10, 10);
        assert_eq!(a.intersection(&Rect::new(10, 0, 20, 10)), None);
        assert_eq!(
            a.intersection(&Rect::new(5, 5, 20, 20)),
            Some(Rect::new(5, 5, 10, 10))
        );
    }
}
