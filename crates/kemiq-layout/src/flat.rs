use std::collections::BTreeMap;
use std::path::Path;

use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct};

use crate::error::{LayoutError, Result};
use crate::geom::Rect;
use crate::layers::Layer;
use crate::rules::Conductor;

const MAX_DEPTH: usize = 32;

/// Shapes of the conductor layers of one cell, flattened through every reference.
#[derive(Clone, Debug, Default)]
pub struct FlatLayout {
    polygons: BTreeMap<Conductor, Vec<Vec<(i32, i32)>>>,
}

/// An orthogonal placement: integer matrix and offset.
#[derive(Clone, Copy, Debug)]
struct Placement {
    matrix: [[i32; 2]; 2],
    offset: (i32, i32),
}

impl Placement {
    const IDENTITY: Placement = Placement {
        matrix: [[1, 0], [0, 1]],
        offset: (0, 0),
    };

    fn apply(&self, (x, y): (i32, i32)) -> (i32, i32) {
        let m = self.matrix;
        (
            m[0][0] * x + m[0][1] * y + self.offset.0,
            m[1][0] * x + m[1][1] * y + self.offset.1,
        )
    }

    /// `self` after `inner`.
    fn then(&self, inner: &Placement) -> Placement {
        let (a, b) = (self.matrix, inner.matrix);
        let mut matrix = [[0; 2]; 2];
        for (i, row) in matrix.iter_mut().enumerate() {
            for (j, cell) in row.iter_mut().enumerate() {
                *cell = a[i][0] * b[0][j] + a[i][1] * b[1][j];
            }
        }
        Placement {
            matrix,
            offset: self.apply(inner.offset),
        }
    }

    fn of_reference(strans: &Option<GdsStrans>, at: &GdsPoint, name: &str) -> Result<Placement> {
        let mut placement = Placement {
            matrix: [[1, 0], [0, 1]],
            offset: (at.x, at.y),
        };
        if let Some(s) = strans {
            let refuse = |what: &str| {
                Err(LayoutError::Layout(format!(
                    "reference to {name}: {what}, which the current-density check does not read"
                )))
            };
            if s.abs_mag || s.abs_angle {
                return refuse("absolute magnification or angle");
            }
            if s.mag.is_some_and(|m| (m - 1.0).abs() > 1e-12) {
                return refuse("magnification");
            }
            let angle = s.angle.unwrap_or(0.0);
            let quarter = angle / 90.0;
            if (quarter - quarter.round()).abs() > 1e-9 {
                return refuse("rotation other than a multiple of 90 degrees");
            }
            let rotation = match (quarter.round() as i64).rem_euclid(4) {
                0 => [[1, 0], [0, 1]],
                1 => [[0, -1], [1, 0]],
                2 => [[-1, 0], [0, -1]],
                _ => [[0, 1], [-1, 0]],
            };
            let reflection = if s.reflected {
                [[1, 0], [0, -1]]
            } else {
                [[1, 0], [0, 1]]
            };
            placement.matrix = Placement {
                matrix: rotation,
                offset: (0, 0),
            }
            .then(&Placement {
                matrix: reflection,
                offset: (0, 0),
            })
            .matrix;
        }
        Ok(placement)
    }
}

impl FlatLayout {
    /// Reads `path` and flattens `cell`.
    pub fn load(path: &Path, cell: &str) -> Result<FlatLayout> {
        let fail = |reason: String| LayoutError::Layout(format!("{}: {reason}", path.display()));
        if !path.is_file() {
            return Err(LayoutError::Io {
                path: path.to_path_buf(),
                source: std::io::Error::new(std::io::ErrorKind::NotFound, "no such GDS file"),
            });
        }
        let library =
            GdsLibrary::load(path).map_err(|e| fail(format!("not readable GDS ({e})")))?;
        FlatLayout::from_library(&library, cell).map_err(|e| match e {
            LayoutError::Layout(reason) => fail(reason),
            other => other,
        })
    }

    /// The box of every conductor shape, none for an empty cell.
    pub fn bbox(&self) -> Option<Rect> {
        Rect::bounding(self.polygons.values().flatten().flatten().copied())
    }

    pub fn from_library(library: &GdsLibrary, cell: &str) -> Result<FlatLayout> {
        if (library.units.db_unit() - 1e-9).abs() > 1e-15 {
            return Err(LayoutError::Layout(format!(
                "database unit {} m, expected 1 nm",
                library.units.db_unit()
            )));
        }
        let structs: BTreeMap<&str, &GdsStruct> = library
            .structs
            .iter()
            .map(|s| (s.name.as_str(), s))
            .collect();
        let top = structs
            .get(cell)
            .ok_or_else(|| LayoutError::Layout(format!("no cell named {cell}")))?;
        let mut flat = FlatLayout::default();
        flat.add(&structs, top, &Placement::IDENTITY, 0)?;
        Ok(flat)
    }

    fn add(
        &mut self,
        structs: &BTreeMap<&str, &GdsStruct>,
        cell: &GdsStruct,
        placement: &Placement,
        depth: usize,
    ) -> Result<()> {
        if depth > MAX_DEPTH {
            return Err(LayoutError::Layout(format!(
                "references nested deeper than {MAX_DEPTH} below {}",
                cell.name
            )));
        }
        let child = |name: &str| {
            structs.get(name).copied().ok_or_else(|| {
                LayoutError::Layout(format!("{} references a missing cell {name}", cell.name))
            })
        };
        let conductor =
            |number: i16, datatype: i16| Conductor::of_layer(Layer { number, datatype });
        for element in &cell.elems {
            match element {
                GdsElement::GdsBoundary(b) => {
                    if let Some(c) = conductor(b.layer, b.datatype) {
                        if b.xy.len() < 3 {
                            return Err(LayoutError::Layout(format!(
                                "{} holds a {} boundary of {} points",
                                cell.name,
                                c.name(),
                                b.xy.len()
                            )));
                        }
                        let points = b.xy.iter().map(|p| placement.apply((p.x, p.y))).collect();
                        self.polygons.entry(c).or_default().push(points);
                    }
                }
                GdsElement::GdsPath(p) => {
                    if let Some(c) = conductor(p.layer, p.datatype) {
                        return Err(LayoutError::Layout(format!(
                            "{} holds a path on {}; the check reads boundaries only",
                            cell.name,
                            c.name()
                        )));
                    }
                }
                GdsElement::GdsBox(b) => {
                    if let Some(c) = conductor(b.layer, b.boxtype) {
                        return Err(LayoutError::Layout(format!(
                            "{} holds a box on {}; the check reads boundaries only",
                            cell.name,
                            c.name()
                        )));
                    }
                }
                GdsElement::GdsStructRef(r) => {
                    let inner = Placement::of_reference(&r.strans, &r.xy, &r.name)?;
                    self.add(structs, child(&r.name)?, &placement.then(&inner), depth + 1)?;
                }
                GdsElement::GdsArrayRef(a) => {
                    let (cols, rows) = (i32::from(a.cols), i32::from(a.rows));
                    if cols < 1 || rows < 1 {
                        return Err(LayoutError::Layout(format!(
                            "array of {} with {cols} by {rows} instances",
                            a.name
                        )));
                    }
                    let [origin, col_end, row_end] = &a.xy;
                    let step = |end: &GdsPoint, count: i32| {
                        let (dx, dy) = (end.x - origin.x, end.y - origin.y);
                        if dx % count != 0 || dy % count != 0 {
                            return Err(LayoutError::Layout(format!(
                                "array of {} off the database grid",
                                a.name
                            )));
                        }
                        Ok((dx / count, dy / count))
                    };
                    let (col_step, row_step) = (step(col_end, cols)?, step(row_end, rows)?);
                    let target = child(&a.name)?;
                    for j in 0..rows {
                        for i in 0..cols {
                            let at = GdsPoint::new(
                                origin.x + i * col_step.0 + j * row_step.0,
                                origin.y + i * col_step.1 + j * row_step.1,
                            );
                            let inner = Placement::of_reference(&a.strans, &at, &a.name)?;
                            self.add(structs, target, &placement.then(&inner), depth + 1)?;
                        }
                    }
                }
                GdsElement::GdsTextElem(_) | GdsElement::GdsNode(_) => {}
            }
        }
        Ok(())
    }

    fn polygons(&self, conductor: Conductor) -> &[Vec<(i32, i32)>] {
        self.polygons.get(&conductor).map_or(&[], Vec::as_slice)
    }

    /// Spans of every polygon of `conductor` on a horizontal line at `level`, or on a
    /// vertical one with x and y exchanged, unmerged.
    fn spans_on_line(&self, conductor: Conductor, horizontal: bool, level: i32) -> Vec<(f64, f64)> {
        let swap = |(x, y): (i32, i32)| if horizontal { (x, y) } else { (y, x) };
        let level = level as f64;
        let mut spans = Vec::new();
        for polygon in self.polygons(conductor) {
            let mut crossings = Vec::new();
            let closing = (polygon[polygon.len() - 1], polygon[0]);
            for (p, q) in polygon
                .windows(2)
                .map(|pair| (pair[0], pair[1]))
                .chain([closing])
            {
                let (p, q) = (swap(p), swap(q));
                let (py, qy) = (p.1 as f64, q.1 as f64);
                if (py > level) != (qy > level) {
                    let t = (level - py) / (qy - py);
                    crossings.push(p.0 as f64 + t * (q.0 as f64 - p.0 as f64));
                }
            }
            crossings.sort_by(f64::total_cmp);
            spans.extend(crossings.chunks_exact(2).map(|span| (span[0], span[1])));
        }
        spans
    }

    /// The merged metal of `conductor` that holds `point` on the horizontal or vertical line
    /// through it, as its two ends in nm along the line. Touching shapes merge, and shapes
    /// elsewhere on the line are left out.
    pub fn span_at(
        &self,
        conductor: Conductor,
        point: (i32, i32),
        horizontal: bool,
    ) -> Option<(f64, f64)> {
        let (along, level) = if horizontal {
            point
        } else {
            (point.1, point.0)
        };
        let along = along as f64;
        merged(self.spans_on_line(conductor, horizontal, level))
            .into_iter()
            .find(|(x0, x1)| *x0 <= along && along <= *x1)
    }

    /// Length in nm of the merged metal of `conductor` along an axis-parallel segment.
    pub fn width_along(&self, conductor: Conductor, from: (i32, i32), to: (i32, i32)) -> f64 {
        let horizontal = from.1 == to.1;
        // a vertical line is measured as a horizontal one with x and y exchanged
        let swap = |(x, y): (i32, i32)| if horizontal { (x, y) } else { (y, x) };
        let (a, b) = (swap(from), swap(to));
        let (start, end) = (a.0.min(b.0) as f64, a.0.max(b.0) as f64);

        let clipped = self
            .spans_on_line(conductor, horizontal, a.1)
            .into_iter()
            .map(|(x0, x1)| (x0.max(start), x1.min(end)))
            .collect();
        merged(clipped).iter().map(|(x0, x1)| x1 - x0).sum()
    }

    /// Cuts of `conductor` whose centres lie in `region`. A contact bar counts as the number
    /// of square contacts at the pitch of a contact array that fit in it.
    pub fn cuts_in(&self, conductor: Conductor, region: &Rect) -> Result<u64> {
        let mut found: Vec<Rect> = Vec::new();
        for polygon in self.polygons(conductor) {
            let bbox = Rect::bounding(polygon.iter().copied())
                .ok_or_else(|| LayoutError::Layout(format!("empty {} shape", conductor.name())))?;
            let (x2, y2) = (bbox.x0 + bbox.x1, bbox.y0 + bbox.y1);
            let inside = 2 * region.x0 <= x2
                && x2 <= 2 * region.x1
                && 2 * region.y0 <= y2
                && y2 <= 2 * region.y1;
            if !inside || found.contains(&bbox) {
                continue;
            }
            if !is_rectangle(polygon, &bbox) {
                return Err(LayoutError::Layout(format!(
                    "a {} shape at {bbox:?} is not a rectangle",
                    conductor.name()
                )));
            }
            found.push(bbox);
        }
        let count = |rect: &Rect| {
            if conductor == Conductor::Cont {
                crate::route::contacts_in_bar(rect)
            } else {
                1
            }
        };
        Ok(found.iter().map(count).sum())
    }
}

/// Spans along one line, sorted, with empty ones dropped and touching or overlapping ones
/// joined.
fn merged(mut spans: Vec<(f64, f64)>) -> Vec<(f64, f64)> {
    spans.retain(|(x0, x1)| x1 > x0);
    spans.sort_by(|a, b| a.0.total_cmp(&b.0));
    let mut joined: Vec<(f64, f64)> = Vec::new();
    for (x0, x1) in spans {
        match joined.last_mut() {
            Some(last) if x0 <= last.1 => last.1 = last.1.max(x1),
            _ => joined.push((x0, x1)),
        }
    }
    joined
}

fn is_rectangle(polygon: &[(i32, i32)], bbox: &Rect) -> bool {
    polygon
        .iter()
        .all(|&(x, y)| (x == bbox.x0 || x == bbox.x1) && (y == bbox.y0 || y == bbox.y1))
}

/// A copy of `cell` with every path on a conductor layer drawn as one rectangle per segment,
/// each lengthened by half the width at a joint. Segments must be horizontal or vertical, the
/// width even and the ends flush, half-width or of given length, and a round end is refused.
pub fn outline_paths(cell: &GdsStruct) -> Result<GdsStruct> {
    let mut outlined = cell.clone();
    outlined.elems.clear();
    for element in &cell.elems {
        let GdsElement::GdsPath(path) = element else {
            outlined.elems.push(element.clone());
            continue;
        };
        let Some(conductor) = Conductor::of_layer(Layer {
            number: path.layer,
            datatype: path.datatype,
        }) else {
            outlined.elems.push(element.clone());
            continue;
        };
        let refuse = |what: String| {
            Err(LayoutError::Layout(format!(
                "{} holds a path on {} {what}",
                cell.name,
                conductor.name()
            )))
        };
        let width = path.width.unwrap_or(0);
        if width <= 0 || width % 2 != 0 {
            return refuse(format!("{width} nm wide, which is no positive even width"));
        }
        let half = width / 2;
        let (begin, end) = match path.path_type.unwrap_or(0) {
            0 => (0, 0),
            2 => (half, half),
            4 => (path.begin_extn.unwrap_or(0), path.end_extn.unwrap_or(0)),
            other => return refuse(format!("of path type {other}, whose ends are not read")),
        };
        let points: Vec<(i32, i32)> = path.xy.iter().map(|p| (p.x, p.y)).collect();
        if points.len() < 2 {
            return refuse(format!("of {} points", points.len()));
        }
        let last = points.len() - 2;
        for (index, pair) in points.windows(2).enumerate() {
            let (p, q) = (pair[0], pair[1]);
            if p == q || (p.0 != q.0 && p.1 != q.1) {
                return refuse(format!(
                    "with a segment from {p:?} to {q:?}, which is not horizontal or vertical"
                ));
            }
            let before = if index == 0 { begin } else { half };
            let after = if index == last { end } else { half };
            let horizontal = p.1 == q.1;
            let along = |point: (i32, i32)| if horizontal { point.0 } else { point.1 };
            let (low, high) = if along(p) < along(q) {
                (along(p) - before, along(q) + after)
            } else {
                (along(q) - after, along(p) + before)
            };
            if high <= low {
                return refuse(format!(
                    "whose extensions swallow the segment from {p:?} to {q:?}"
                ));
            }
            let rect = if horizontal {
                Rect::new(low, p.1 - half, high, p.1 + half)
            } else {
                Rect::new(p.0 - half, low, p.0 + half, high)
            };
            outlined
                .elems
                .push(GdsElement::GdsBoundary(gds21::GdsBoundary {
                    layer: path.layer,
                    datatype: path.datatype,
                    xy: GdsPoint::vec(&[
                        (rect.x0, rect.y0),
                        (rect.x0, rect.y1),
                        (rect.x1, rect.y1),
                        (rect.x1, rect.y0),
                        (rect.x0, rect.y0),
                    ]),
                    ..Default::default()
                }));
        }
    }
    Ok(outlined)
}

impl FlatLayout {
    /// As `load`, with every path on a conductor layer read through `outline_paths`, as the
    /// kit's inductor PCells draw their leads.
    pub fn load_outlined(path: &Path, cell: &str) -> Result<FlatLayout> {
        let fail = |reason: String| LayoutError::Layout(format!("{}: {reason}", path.display()));
        if !path.is_file() {
            return Err(LayoutError::Io {
                path: path.to_path_buf(),
                source: std::io::Error::new(std::io::ErrorKind::NotFound, "no such GDS file"),
            });
        }
        let library =
            GdsLibrary::load(path).map_err(|e| fail(format!("not readable GDS ({e})")))?;
        FlatLayout::from_library_outlined(&library, cell).map_err(|e| match e {
            LayoutError::Layout(reason) => fail(reason),
            other => other,
        })
    }

    /// As `from_library`, with every path on a conductor layer read through `outline_paths`.
    pub fn from_library_outlined(library: &GdsLibrary, cell: &str) -> Result<FlatLayout> {
        let structs = library
            .structs
            .iter()
            .map(outline_paths)
            .collect::<Result<Vec<_>>>()?;
        let outlined = GdsLibrary {
            structs,
            ..library.clone()
        };
        FlatLayout::from_library(&outlined, cell)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn placements_compose() {
        let turn = Placement::of_reference(
            &Some(GdsStrans {
                reflected: true,
                abs_mag: false,
                abs_angle: false,
                mag: None,
                angle: Some(90.0),
            }),
            &GdsPoint::new(100, 0),
            "cell",
        )
        .unwrap();
        // reflect about x, then a quarter turn, then the offset
        assert_eq!(turn.apply((10, 20)), (120, 10));
        let twice = turn.then(&turn);
        assert_eq!(twice.apply((10, 20)), turn.apply(turn.apply((10, 20))));
    }
}
