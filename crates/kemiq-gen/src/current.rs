use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::Path;

use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct};
use kemiq_eq::electromigration::{derating, HOTTEST_DIE_C, RATED_TEMPERATURE_C};

use crate::error::{GenError, Result};
use crate::geom::Rect;
use crate::layers::{self, Layer};

/// Relative slack on a comparison of current against capacity, because a width or cut count
/// sized to exactly the limit and the limit itself are computed along different routes.
const TOLERANCE: f64 = 1e-9;

const NM_PER_UM: f64 = 1000.0;
const MAX_DEPTH: usize = 32;

/// A layer that carries current: a metal rated per um of width or a cut rated per cut.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Conductor {
    Cont,
    Metal1,
    Via1,
    Metal2,
    Via2,
    Metal3,
    Via3,
    Metal4,
    Via4,
    Metal5,
    TopVia1,
    TopMetal1,
    TopVia2,
    TopMetal2,
}

impl Conductor {
    pub const ALL: [Conductor; 14] = [
        Conductor::Cont,
        Conductor::Metal1,
        Conductor::Via1,
        Conductor::Metal2,
        Conductor::Via2,
        Conductor::Metal3,
        Conductor::Via3,
        Conductor::Metal4,
        Conductor::Via4,
        Conductor::Metal5,
        Conductor::TopVia1,
        Conductor::TopMetal1,
        Conductor::TopVia2,
        Conductor::TopMetal2,
    ];

    pub fn name(self) -> &'static str {
        match self {
            Conductor::Cont => "Cont",
            Conductor::Metal1 => "Metal1",
            Conductor::Via1 => "Via1",
            Conductor::Metal2 => "Metal2",
            Conductor::Via2 => "Via2",
            Conductor::Metal3 => "Metal3",
            Conductor::Via3 => "Via3",
            Conductor::Metal4 => "Metal4",
            Conductor::Via4 => "Via4",
            Conductor::Metal5 => "Metal5",
            Conductor::TopVia1 => "TopVia1",
            Conductor::TopMetal1 => "TopMetal1",
            Conductor::TopVia2 => "TopVia2",
            Conductor::TopMetal2 => "TopMetal2",
        }
    }

    /// Drawing layer in the kit's layer table.
    pub fn layer(self) -> Layer {
        let (number, datatype) = match self {
            Conductor::Cont => return layers::CONT,
            Conductor::Metal1 => return layers::METAL1.drawing,
            Conductor::Via1 => return layers::VIA1,
            Conductor::Metal2 => return layers::METAL2.drawing,
            Conductor::Via2 => return layers::VIA2,
            Conductor::Metal3 => return layers::METAL3.drawing,
            Conductor::Via3 => (49, 0),
            Conductor::Metal4 => (50, 0),
            Conductor::Via4 => (66, 0),
            Conductor::Metal5 => (67, 0),
            Conductor::TopVia1 => (125, 0),
            Conductor::TopMetal1 => return layers::TOPMETAL1.drawing,
            Conductor::TopVia2 => (133, 0),
            Conductor::TopMetal2 => return layers::TOPMETAL2.drawing,
        };
        Layer { number, datatype }
    }

    pub fn is_cut(self) -> bool {
        matches!(
            self,
            Conductor::Cont
                | Conductor::Via1
                | Conductor::Via2
                | Conductor::Via3
                | Conductor::Via4
                | Conductor::TopVia1
                | Conductor::TopVia2
        )
    }

    /// Row of the limits table that rates the layer, per um of width or per cut.
    pub fn rating_row(self) -> &'static str {
        match self {
            Conductor::Cont => "JMAXCNT",
            Conductor::Metal1 => "JMAXM1",
            Conductor::Via1 => "JMAXVIA1",
            Conductor::Metal2 => "JMAXM2",
            Conductor::Via2 => "JMAXVIA2",
            Conductor::Metal3 => "JMAXM3",
            Conductor::Via3 => "JMAXVIA3",
            Conductor::Metal4 => "JMAXM4",
            Conductor::Via4 => "JMAXVIA4",
            Conductor::Metal5 => "JMAXM5",
            Conductor::TopVia1 => "JMAXTVIA1",
            Conductor::TopMetal1 => "JMAXM6",
            Conductor::TopVia2 => "JMAXTVIA2",
            Conductor::TopMetal2 => "JMAXM7",
        }
    }

    /// Row that rates a narrow line as a whole, for Metal1 to Metal5.
    pub fn narrow_row(self) -> Option<&'static str> {
        match self {
            Conductor::Metal1 => Some("IMAXM1"),
            Conductor::Metal2 => Some("IMAXM2"),
            Conductor::Metal3 => Some("IMAXM3"),
            Conductor::Metal4 => Some("IMAXM4"),
            Conductor::Metal5 => Some("IMAXM5"),
            _ => None,
        }
    }

    fn of_layer(layer: Layer) -> Option<Conductor> {
        Conductor::ALL.into_iter().find(|c| c.layer() == layer)
    }
}

/// One row of the limits table: amperes, or amperes per um of width, per contact or per via.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Limit {
    pub value: f64,
    pub widths_um: Option<(f64, f64)>,
}

/// The kit's current-density limits at their rated lifetime and temperature.
#[derive(Clone, Debug)]
pub struct Limits {
    rows: BTreeMap<String, Limit>,
}

fn expected_unit(name: &str) -> Option<&'static str> {
    if name.starts_with("IMAXM") {
        Some("mA")
    } else if name.starts_with("JMAXM") {
        Some("mA/um")
    } else if name == "JMAXCNT" {
        Some("mA/Cnt")
    } else if name.starts_with("JMAXVIA") || name.starts_with("JMAXTVIA") {
        Some("mA/Via")
    } else {
        None
    }
}

fn positive(text: &str) -> Option<f64> {
    text.parse::<f64>()
        .ok()
        .filter(|v| v.is_finite() && *v > 0.0)
}

impl Limits {
    pub fn load(path: &Path) -> Result<Limits> {
        let text = fs::read_to_string(path).map_err(|source| GenError::Io {
            path: path.to_path_buf(),
            source,
        })?;
        Limits::parse(&text).map_err(|reason| {
            GenError::Param(format!("current limits {}: {reason}", path.display()))
        })
    }

    /// Reads the table that data/current_limits.sh writes: `NAME VALUE UNIT [WIDTHS]`.
    pub fn parse(text: &str) -> std::result::Result<Limits, String> {
        let mut rows = BTreeMap::new();
        let mut rating = None;
        for (index, line) in text.lines().enumerate() {
            let number = index + 1;
            if let Some(comment) = line.strip_prefix('#') {
                if let Some(stated) = comment.trim().strip_prefix("rating:") {
                    rating = Some(rated_temperature(stated).ok_or_else(|| {
                        format!(
                            "line {number}: no temperature in rating '{}'",
                            stated.trim()
                        )
                    })?);
                }
                continue;
            }
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.is_empty() {
                continue;
            }
            let garbled = |what: &str| format!("line {number}: {what} in '{line}'");
            if fields.len() < 3 || fields.len() > 4 {
                return Err(garbled("expected name, value, unit and widths"));
            }
            let (name, value, unit) = (fields[0], fields[1], fields[2]);
            let expected = expected_unit(name).ok_or_else(|| garbled("unknown row"))?;
            if unit != expected {
                return Err(garbled(&format!("unit {unit}, expected {expected}")));
            }
            let value = positive(value).ok_or_else(|| garbled("value is no positive number"))?;
            let widths = fields.get(3).copied();
            let widths_um = if name.starts_with("IMAX") {
                let (from, to) = widths
                    .and_then(|w| w.split_once('-'))
                    .and_then(|(a, b)| Some((positive(a)?, positive(b)?)))
                    .filter(|(a, b)| a < b)
                    .ok_or_else(|| garbled("no width range FROM-TO"))?;
                Some((from, to))
            } else {
                if let Some(w) = widths {
                    w.strip_prefix('>')
                        .and_then(positive)
                        .ok_or_else(|| garbled("width is not of the form >W"))?;
                }
                None
            };
            let limit = Limit {
                value: value * 1e-3,
                widths_um,
            };
            if rows.insert(name.to_string(), limit).is_some() {
                return Err(garbled("repeated row"));
            }
        }

        let rating = rating.ok_or("no '# rating:' line")?;
        if (rating - RATED_TEMPERATURE_C).abs() > 1e-9 {
            return Err(format!(
                "rated at {rating} °C, while the derating starts from {RATED_TEMPERATURE_C} °C"
            ));
        }
        for conductor in Conductor::ALL {
            for name in [Some(conductor.rating_row()), conductor.narrow_row()]
                .into_iter()
                .flatten()
            {
                if !rows.contains_key(name) {
                    return Err(format!("no row {name} for {}", conductor.name()));
                }
            }
        }
        Ok(Limits { rows })
    }

    fn rating(&self, conductor: Conductor) -> Limit {
        self.rows[conductor.rating_row()]
    }

    fn narrow(&self, conductor: Conductor) -> Option<Limit> {
        conductor.narrow_row().map(|name| self.rows[name])
    }

    /// Largest current in a line of `width_um` at `factor` times the rated density. Within the
    /// narrow-line range the line is rated as a whole, below it by width like a wide line.
    pub fn line_capacity(&self, conductor: Conductor, width_um: f64, factor: f64) -> f64 {
        if let Some(Limit {
            value,
            widths_um: Some((from, to)),
        }) = self.narrow(conductor)
        {
            if width_um >= from * (1.0 - TOLERANCE) && width_um <= to * (1.0 + TOLERANCE) {
                return value * factor;
            }
        }
        self.rating(conductor).value * width_um * factor
    }

    /// Smallest line width that carries `current` at `factor` times the rated density.
    pub fn line_width_needed(&self, conductor: Conductor, current: f64, factor: f64) -> f64 {
        let wide = current / (self.rating(conductor).value * factor);
        match self.narrow(conductor) {
            Some(Limit {
                value,
                widths_um: Some((from, to)),
            }) => {
                if current <= value * factor * (1.0 + TOLERANCE) {
                    wide.min(from)
                } else {
                    wide.max(to)
                }
            }
            _ => wide,
        }
    }

    /// Number of cuts that carry `current` at `factor` times the rated current per cut.
    pub fn cuts_needed(&self, conductor: Conductor, current: f64, factor: f64) -> u64 {
        let per_cut = self.rating(conductor).value * factor;
        (current / per_cut * (1.0 - TOLERANCE)).ceil().max(0.0) as u64
    }
}

fn rated_temperature(stated: &str) -> Option<f64> {
    let after = stated.split_once('@')?.1;
    let number = after.split("°C").next()?.trim();
    number.parse::<f64>().ok().filter(|t| t.is_finite())
}

/// Where a section's temperature comes from: the die alone, or the die plus the self-heating
/// of the device under the section. `current` is the device's collector current, which heats
/// it whatever the section's own branch carries.
#[derive(Clone, Debug, PartialEq)]
pub enum Heating {
    Die,
    Device {
        name: String,
        current: f64,
        vce: f64,
        thermal_resistance: f64,
    },
}

impl Heating {
    /// The die at its hottest, plus thermal resistance times collector current times VCE.
    pub fn temperature(&self) -> Result<f64> {
        match self {
            Heating::Die => Ok(HOTTEST_DIE_C),
            Heating::Device {
                name,
                current,
                vce,
                thermal_resistance,
            } => {
                let values = [*current, *vce, *thermal_resistance];
                if values.iter().any(|v| !v.is_finite() || *v < 0.0) {
                    return Err(GenError::Param(format!(
                        "self-heating of {name}: current {current} A, VCE {vce} V and thermal \
                         resistance {thermal_resistance} K/W must be finite and not negative"
                    )));
                }
                Ok(HOTTEST_DIE_C + thermal_resistance * current * vce)
            }
        }
    }

    fn label(&self) -> &str {
        match self {
            Heating::Die => "die",
            Heating::Device { name, .. } => name,
        }
    }
}

/// What a section measures in the written layout.
#[derive(Clone, Debug, PartialEq)]
pub enum Probe {
    /// Merged metal of `layer` along a horizontal or vertical segment across the conductor.
    Line {
        layer: Conductor,
        from: (i32, i32),
        to: (i32, i32),
    },
    /// Cuts of `layer` whose centres lie in `region`.
    Cuts { layer: Conductor, region: Rect },
}

impl Probe {
    pub fn layer(&self) -> Conductor {
        match self {
            Probe::Line { layer, .. } | Probe::Cuts { layer, .. } => *layer,
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Section {
    pub label: String,
    pub probe: Probe,
    pub heating: Heating,
}

/// A path of one net that carries `current` (A) as DC through every section.
#[derive(Clone, Debug, PartialEq)]
pub struct Branch {
    pub name: String,
    pub net: String,
    pub current: f64,
    pub sections: Vec<Section>,
}

/// The outcome for one section: width in um or cuts, drawn and needed.
#[derive(Clone, Debug, PartialEq)]
pub struct SectionResult {
    pub branch: String,
    pub net: String,
    pub section: String,
    pub layer: Conductor,
    pub heated_by: String,
    pub temperature: f64,
    pub derating: f64,
    pub current: f64,
    pub drawn: f64,
    pub needed: f64,
    pub capacity: f64,
}

impl SectionResult {
    /// Capacity over current, less one.
    pub fn margin(&self) -> f64 {
        self.capacity / self.current - 1.0
    }

    pub fn passes(&self) -> bool {
        self.drawn > 0.0 && self.capacity >= self.current * (1.0 - TOLERANCE)
    }

    pub fn unit(&self) -> &'static str {
        if self.layer.is_cut() {
            "cuts"
        } else {
            "um"
        }
    }

    fn figure(&self, value: f64) -> String {
        if self.layer.is_cut() {
            format!("{value:.0}")
        } else {
            format!("{value:.3}")
        }
    }

    pub fn shortfall(&self) -> String {
        let drawn = if self.drawn > 0.0 {
            format!("drawn {} {}", self.figure(self.drawn), self.unit())
        } else if self.layer.is_cut() {
            "no cut in its region".to_string()
        } else {
            "no metal on its cut line".to_string()
        };
        format!(
            "{} ({}) {} on {}: {drawn}, needed {} {} at {:.1} °C",
            self.branch,
            self.net,
            self.section,
            self.layer.name(),
            self.figure(self.needed),
            self.unit(),
            self.temperature
        )
    }
}

#[derive(Clone, Debug)]
pub struct Report {
    sections: Vec<SectionResult>,
}

impl Report {
    pub fn sections(&self) -> &[SectionResult] {
        &self.sections
    }

    /// The section with the smallest margin; of equal margins, the first by branch and section.
    pub fn worst(&self) -> &SectionResult {
        worst_of(self.sections.iter()).expect("a report holds at least one section")
    }

    /// The worst section of each branch, in branch order.
    pub fn worst_per_branch(&self) -> Vec<&SectionResult> {
        let mut names: Vec<&str> = Vec::new();
        for result in &self.sections {
            if !names.contains(&result.branch.as_str()) {
                names.push(&result.branch);
            }
        }
        names
            .iter()
            .filter_map(|name| worst_of(self.sections.iter().filter(|r| r.branch == *name)))
            .collect()
    }

    pub fn shortfalls(&self) -> Vec<&SectionResult> {
        self.sections.iter().filter(|r| !r.passes()).collect()
    }

    pub fn table(&self) -> String {
        let mut text = format!(
            "{:<8} {:<6} {:<16} {:<9} {:>9} {:>9} {:<4} {:<6} {:>7} {:>8} {:>9}\n",
            "branch",
            "net",
            "section",
            "layer",
            "drawn",
            "needed",
            "unit",
            "heat",
            "temp_c",
            "derating",
            "margin_%"
        );
        for r in &self.sections {
            let _ = writeln!(
                text,
                "{:<8} {:<6} {:<16} {:<9} {:>9} {:>9} {:<4} {:<6} {:>7.1} {:>8.4} {:>9.1}{}",
                r.branch,
                r.net,
                r.section,
                r.layer.name(),
                r.figure(r.drawn),
                r.figure(r.needed),
                r.unit(),
                r.heated_by,
                r.temperature,
                r.derating,
                r.margin() * 100.0,
                if r.passes() { "" } else { " short" }
            );
        }
        let worst = self.worst();
        let _ = writeln!(
            text,
            "worst: {} ({}) {} on {}, margin {:.1} %",
            worst.branch,
            worst.net,
            worst.section,
            worst.layer.name(),
            worst.margin() * 100.0
        );
        text
    }

    /// An error naming every section short of width or cuts.
    pub fn verdict(&self) -> Result<()> {
        let short = self.shortfalls();
        if short.is_empty() {
            return Ok(());
        }
        let mut message = format!(
            "current density: {} of {} sections short",
            short.len(),
            self.sections.len()
        );
        for result in short {
            message.push_str("\n  ");
            message.push_str(&result.shortfall());
        }
        Err(GenError::Layout(message))
    }
}

fn worst_of<'a>(results: impl Iterator<Item = &'a SectionResult>) -> Option<&'a SectionResult> {
    results.min_by(|a, b| {
        a.margin()
            .total_cmp(&b.margin())
            .then_with(|| a.branch.cmp(&b.branch))
            .then_with(|| a.section.cmp(&b.section))
    })
}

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
                Err(GenError::Layout(format!(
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
        let fail = |reason: String| GenError::Layout(format!("{}: {reason}", path.display()));
        if !path.is_file() {
            return Err(GenError::Io {
                path: path.to_path_buf(),
                source: std::io::Error::new(std::io::ErrorKind::NotFound, "no such GDS file"),
            });
        }
        let library =
            GdsLibrary::load(path).map_err(|e| fail(format!("not readable GDS ({e})")))?;
        FlatLayout::from_library(&library, cell).map_err(|e| match e {
            GenError::Layout(reason) => fail(reason),
            other => other,
        })
    }

    pub fn from_library(library: &GdsLibrary, cell: &str) -> Result<FlatLayout> {
        if (library.units.db_unit() - 1e-9).abs() > 1e-15 {
            return Err(GenError::Layout(format!(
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
            .ok_or_else(|| GenError::Layout(format!("no cell named {cell}")))?;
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
            return Err(GenError::Layout(format!(
                "references nested deeper than {MAX_DEPTH} below {}",
                cell.name
            )));
        }
        let child = |name: &str| {
            structs.get(name).copied().ok_or_else(|| {
                GenError::Layout(format!("{} references a missing cell {name}", cell.name))
            })
        };
        let conductor =
            |number: i16, datatype: i16| Conductor::of_layer(Layer { number, datatype });
        for element in &cell.elems {
            match element {
                GdsElement::GdsBoundary(b) => {
                    if let Some(c) = conductor(b.layer, b.datatype) {
                        if b.xy.len() < 3 {
                            return Err(GenError::Layout(format!(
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
                        return Err(GenError::Layout(format!(
                            "{} holds a path on {}; the check reads boundaries only",
                            cell.name,
                            c.name()
                        )));
                    }
                }
                GdsElement::GdsBox(b) => {
                    if let Some(c) = conductor(b.layer, b.boxtype) {
                        return Err(GenError::Layout(format!(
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
                        return Err(GenError::Layout(format!(
                            "array of {} with {cols} by {rows} instances",
                            a.name
                        )));
                    }
                    let [origin, col_end, row_end] = &a.xy;
                    let step = |end: &GdsPoint, count: i32| {
                        let (dx, dy) = (end.x - origin.x, end.y - origin.y);
                        if dx % count != 0 || dy % count != 0 {
                            return Err(GenError::Layout(format!(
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
                .ok_or_else(|| GenError::Layout(format!("empty {} shape", conductor.name())))?;
            let (x2, y2) = (bbox.x0 + bbox.x1, bbox.y0 + bbox.y1);
            let inside = 2 * region.x0 <= x2
                && x2 <= 2 * region.x1
                && 2 * region.y0 <= y2
                && y2 <= 2 * region.y1;
            if !inside || found.contains(&bbox) {
                continue;
            }
            if !is_rectangle(polygon, &bbox) {
                return Err(GenError::Layout(format!(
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

fn validate(branches: &[Branch]) -> Result<()> {
    if branches.is_empty() {
        return Err(GenError::Param(
            "current density: no branch to check".into(),
        ));
    }
    for branch in branches {
        if branch.name.trim().is_empty() {
            return Err(GenError::Param(
                "current density: a branch without a name".into(),
            ));
        }
        if !branch.current.is_finite() || branch.current <= 0.0 {
            return Err(GenError::Param(format!(
                "current density: branch {} carries {} A, which must be positive and finite",
                branch.name, branch.current
            )));
        }
        if branch.sections.is_empty() {
            return Err(GenError::Param(format!(
                "current density: branch {} has no sections",
                branch.name
            )));
        }
        for section in &branch.sections {
            let refuse = |what: &str| {
                Err(GenError::Param(format!(
                    "current density: {} {}: {what}",
                    branch.name, section.label
                )))
            };
            match &section.probe {
                Probe::Line { layer, from, to } => {
                    if layer.is_cut() {
                        return refuse(&format!("{} is a cut layer, not a metal", layer.name()));
                    }
                    if from == to || (from.0 != to.0 && from.1 != to.1) {
                        return refuse("a cut line must be horizontal or vertical and not a point");
                    }
                }
                Probe::Cuts { layer, region } => {
                    if !layer.is_cut() {
                        return refuse(&format!("{} is a metal, not a cut layer", layer.name()));
                    }
                    if region.width() <= 0 || region.height() <= 0 {
                        return refuse("an empty region");
                    }
                }
            }
        }
    }
    Ok(())
}

/// Measures every section of `branches` in `cell` of the GDS at `gds` against `limits`.
/// Shortfalls are in the report; an input that cannot be read is an error.
pub fn check(gds: &Path, cell: &str, limits: &Limits, branches: &[Branch]) -> Result<Report> {
    validate(branches)?;
    let layout = FlatLayout::load(gds, cell)?;
    check_layout(&layout, limits, branches)
}

/// Measures every section of every branch in the layout at its branch's current.
fn measure(
    layout: &FlatLayout,
    limits: &Limits,
    branches: &[Branch],
) -> Result<Vec<SectionResult>> {
    let mut sections = Vec::new();
    for branch in branches {
        for section in &branch.sections {
            let temperature = section.heating.temperature()?;
            let factor = derating(temperature).map_err(|e| GenError::Param(e.to_string()))?;
            let current = branch.current;
            let (drawn, needed, capacity) = match &section.probe {
                Probe::Line { layer, from, to } => {
                    let drawn = layout.width_along(*layer, *from, *to) / NM_PER_UM;
                    (
                        drawn,
                        limits.line_width_needed(*layer, current, factor),
                        limits.line_capacity(*layer, drawn, factor),
                    )
                }
                Probe::Cuts { layer, region } => {
                    let drawn = layout.cuts_in(*layer, region)? as f64;
                    (
                        drawn,
                        limits.cuts_needed(*layer, current, factor) as f64,
                        drawn * limits.rating(*layer).value * factor,
                    )
                }
            };
            sections.push(SectionResult {
                branch: branch.name.clone(),
                net: branch.net.clone(),
                section: section.label.clone(),
                layer: section.probe.layer(),
                heated_by: section.heating.label().to_string(),
                temperature,
                derating: factor,
                current,
                drawn,
                needed,
                capacity,
            });
        }
    }
    Ok(sections)
}

pub fn check_layout(layout: &FlatLayout, limits: &Limits, branches: &[Branch]) -> Result<Report> {
    validate(branches)?;
    let sections = measure(layout, limits, branches)?;
    Ok(Report { sections })
}

/// Thermal resistance in K/W of npn13G2 with `emitters` emitters, evaluated from rth of the
/// VBIC model inside the subcircuit npn13G2 of the kit's model library, with the
/// subcircuit's own parameters (selft among them) and Nx set.
pub fn npn13g2_thermal_resistance(model_library: &Path, emitters: u32) -> Result<f64> {
    let bytes = fs::read(model_library).map_err(|source| GenError::Io {
        path: model_library.to_path_buf(),
        source,
    })?;
    // the library holds a few Latin-1 bytes in its comments
    let text = String::from_utf8_lossy(&bytes);
    thermal_resistance_of(&text, "npn13G2", emitters).map_err(|reason| {
        GenError::Param(format!(
            "thermal resistance from {}: {reason}",
            model_library.display()
        ))
    })
}

fn thermal_resistance_of(
    library: &str,
    subcircuit: &str,
    emitters: u32,
) -> std::result::Result<f64, String> {
    let lines: Vec<&str> = library.lines().collect();
    let start = lines
        .iter()
        .position(|l| {
            let mut words = l.split_whitespace();
            words
                .next()
                .is_some_and(|w| w.eq_ignore_ascii_case(".subckt"))
                && words.next() == Some(subcircuit)
        })
        .ok_or_else(|| format!("no subcircuit {subcircuit}"))?;
    let body: Vec<&str> = lines[start + 1..]
        .iter()
        .take_while(|l| {
            !l.split_whitespace()
                .next()
                .is_some_and(|w| w.eq_ignore_ascii_case(".ends"))
        })
        .copied()
        .collect();

    // subcircuit parameters: the .param line and its continuation lines
    let mut values: BTreeMap<String, f64> = BTreeMap::new();
    let params = body
        .iter()
        .position(|l| l.trim_start().to_ascii_lowercase().starts_with(".param"))
        .ok_or("no .param line")?;
    let mut declarations = vec![body[params].trim_start()[".param".len()..].to_string()];
    for line in &body[params + 1..] {
        match line.trim_start().strip_prefix('+') {
            Some(rest) => declarations.push(rest.to_string()),
            None => break,
        }
    }
    for declaration in &declarations {
        for (name, expression) in assignments(declaration) {
            let value = evaluate(&expression, &values)
                .map_err(|e| format!("parameter {name} = {expression}: {e}"))?;
            values.insert(name.to_ascii_lowercase(), value);
        }
    }
    values.insert("nx".into(), f64::from(emitters));

    let model = body
        .iter()
        .position(|l| l.trim_start().to_ascii_lowercase().starts_with(".model"))
        .ok_or("no .model line")?;
    let mut found = None;
    for line in &body[model + 1..] {
        let Some(rest) = line.trim_start().strip_prefix('+') else {
            break;
        };
        for (name, expression) in assignments(rest) {
            if name.eq_ignore_ascii_case("rth") {
                found = Some(expression);
            }
        }
    }
    let expression = found.ok_or("no rth in the model")?;
    let value = evaluate(&expression, &values).map_err(|e| format!("rth = {expression}: {e}"))?;
    if !value.is_finite() || value <= 0.0 {
        return Err(format!("rth = {expression} gives {value} K/W"));
    }
    Ok(value)
}

/// `name = value` pairs of a parameter line; quoted values may hold spaces.
fn assignments(text: &str) -> Vec<(String, String)> {
    let mut pairs = Vec::new();
    let mut rest = text.trim();
    while let Some(equals) = rest.find('=') {
        let name = rest[..equals].trim().to_string();
        let value_text = rest[equals + 1..].trim_start();
        let (value, after) = if let Some(quoted) = value_text.strip_prefix('\'') {
            match quoted.find('\'') {
                Some(end) => (quoted[..end].to_string(), &quoted[end + 1..]),
                None => (quoted.to_string(), ""),
            }
        } else {
            let end = value_text
                .find(char::is_whitespace)
                .unwrap_or(value_text.len());
            (value_text[..end].to_string(), &value_text[end..])
        };
        pairs.push((name, value));
        rest = after.trim_start();
    }
    pairs
}

/// Value of a SPICE parameter expression of numbers, names, + - * / ** and parentheses.
fn evaluate(expression: &str, values: &BTreeMap<String, f64>) -> std::result::Result<f64, String> {
    let mut parser = Parser {
        text: expression.as_bytes(),
        at: 0,
        values,
    };
    let value = parser.sum()?;
    parser.skip_space();
    if parser.at != parser.text.len() {
        return Err(format!("unparsed text at position {}", parser.at));
    }
    Ok(value)
}

struct Parser<'a> {
    text: &'a [u8],
    at: usize,
    values: &'a BTreeMap<String, f64>,
}

impl Parser<'_> {
    fn skip_space(&mut self) {
        while self.text.get(self.at).is_some_and(u8::is_ascii_whitespace) {
            self.at += 1;
        }
    }

    fn eat(&mut self, token: &str) -> bool {
        self.skip_space();
        if self.text[self.at..].starts_with(token.as_bytes()) {
            self.at += token.len();
            true
        } else {
            false
        }
    }

    fn sum(&mut self) -> std::result::Result<f64, String> {
        let mut value = self.product()?;
        loop {
            if self.eat("+") {
                value += self.product()?;
            } else if self.eat("-") {
                value -= self.product()?;
            } else {
                return Ok(value);
            }
        }
    }

    fn product(&mut self) -> std::result::Result<f64, String> {
        let mut value = self.power()?;
        loop {
            self.skip_space();
            if self.text[self.at..].starts_with(b"**") {
                return Err("misplaced **".into());
            }
            if self.eat("*") {
                value *= self.power()?;
            } else if self.eat("/") {
                value /= self.power()?;
            } else {
                return Ok(value);
            }
        }
    }

    fn power(&mut self) -> std::result::Result<f64, String> {
        let base = self.unary()?;
        if self.eat("**") {
            Ok(base.powf(self.power()?))
        } else {
            Ok(base)
        }
    }

    fn unary(&mut self) -> std::result::Result<f64, String> {
        if self.eat("-") {
            Ok(-self.unary()?)
        } else if self.eat("+") {
            self.unary()
        } else {
            self.primary()
        }
    }

    fn primary(&mut self) -> std::result::Result<f64, String> {
        self.skip_space();
        if self.eat("(") {
            let value = self.sum()?;
            if !self.eat(")") {
                return Err("missing )".into());
            }
            return Ok(value);
        }
        let start = self.at;
        let byte = |at: usize| self.text.get(at).copied().unwrap_or(0);
        if byte(start).is_ascii_digit() || byte(start) == b'.' {
            let mut end = start;
            while byte(end).is_ascii_digit() || byte(end) == b'.' {
                end += 1;
            }
            if matches!(byte(end), b'e' | b'E') {
                let mut exponent = end + 1;
                if matches!(byte(exponent), b'+' | b'-') {
                    exponent += 1;
                }
                if byte(exponent).is_ascii_digit() {
                    end = exponent;
                    while byte(end).is_ascii_digit() {
                        end += 1;
                    }
                }
            }
            if byte(end).is_ascii_alphabetic() {
                return Err(format!("number with a unit suffix at position {start}"));
            }
            let number = std::str::from_utf8(&self.text[start..end]).map_err(|e| e.to_string())?;
            self.at = end;
            return number
                .parse::<f64>()
                .map_err(|_| format!("bad number {number}"));
        }
        if byte(start).is_ascii_alphabetic() || byte(start) == b'_' {
            let mut end = start;
            while byte(end).is_ascii_alphanumeric() || byte(end) == b'_' {
                end += 1;
            }
            let name = std::str::from_utf8(&self.text[start..end])
                .map_err(|e| e.to_string())?
                .to_ascii_lowercase();
            self.at = end;
            return self
                .values
                .get(&name)
                .copied()
                .ok_or_else(|| format!("unknown parameter {name}"));
        }
        Err(format!("unexpected text at position {start}"))
    }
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
            Err(GenError::Layout(format!(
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
        let fail = |reason: String| GenError::Layout(format!("{}: {reason}", path.display()));
        if !path.is_file() {
            return Err(GenError::Io {
                path: path.to_path_buf(),
                source: std::io::Error::new(std::io::ErrorKind::NotFound, "no such GDS file"),
            });
        }
        let library =
            GdsLibrary::load(path).map_err(|e| fail(format!("not readable GDS ({e})")))?;
        FlatLayout::from_library_outlined(&library, cell).map_err(|e| match e {
            GenError::Layout(reason) => fail(reason),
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

/// The largest DC current of every section within its derated limit, for a cell that may
/// carry no DC in any built block, with each section judged at the current of its branch.
#[derive(Clone, Debug)]
pub struct CapacityReport {
    cell: String,
    sections: Vec<SectionResult>,
}

impl CapacityReport {
    pub fn cell(&self) -> &str {
        &self.cell
    }

    pub fn sections(&self) -> &[SectionResult] {
        &self.sections
    }

    /// The section of least capacity; of equal capacities, the first in branch order.
    pub fn limiting(&self) -> &SectionResult {
        self.sections
            .iter()
            .min_by(|a, b| a.capacity.total_cmp(&b.capacity))
            .expect("a report holds at least one section")
    }

    /// The cell's capacity in A, the least of its sections.
    pub fn capacity(&self) -> f64 {
        self.limiting().capacity
    }

    /// Whether any branch carries DC.
    pub fn carries_current(&self) -> bool {
        self.sections.iter().any(|r| r.current > 0.0)
    }

    pub fn shortfalls(&self) -> Vec<&SectionResult> {
        self.sections.iter().filter(|r| !r.passes()).collect()
    }

    pub fn table(&self) -> String {
        let mut text = format!(
            "{:<8} {:<6} {:<22} {:<9} {:>9} {:<4} {:<6} {:>7} {:>8} {:>11} {:>9}\n",
            "branch",
            "net",
            "section",
            "layer",
            "drawn",
            "unit",
            "heat",
            "temp_c",
            "derating",
            "capacity_ma",
            "margin_%"
        );
        for r in &self.sections {
            // a section without current has no margin
            let margin = if r.current > 0.0 {
                format!("{:.1}", r.margin() * 100.0)
            } else {
                "-".to_string()
            };
            let _ = writeln!(
                text,
                "{:<8} {:<6} {:<22} {:<9} {:>9} {:<4} {:<6} {:>7.1} {:>8.4} {:>11.3} {:>9}{}",
                r.branch,
                r.net,
                r.section,
                r.layer.name(),
                r.figure(r.drawn),
                r.unit(),
                r.heated_by,
                r.temperature,
                r.derating,
                r.capacity * 1e3,
                margin,
                if r.passes() { "" } else { " short" }
            );
        }

        if self.carries_current() {
            let currents: Vec<String> = self
                .branches()
                .iter()
                .map(|(name, current)| format!("{name} {:.3} mA", current * 1e3))
                .collect();
            let _ = writeln!(
                text,
                "{} is judged at its design DC current: {}.",
                self.cell,
                currents.join(", ")
            );
        } else {
            let _ = writeln!(
                text,
                "{} carries no DC in any built block, so it is judged at 0 mA.",
                self.cell
            );
        }

        let limiting = self.limiting();
        let named = |r: &SectionResult| format!("{} on {}", r.section, r.layer.name());
        let _ = write!(
            text,
            "capacity {:.3} mA, limited by {} ({} {})",
            limiting.capacity * 1e3,
            named(limiting),
            limiting.figure(limiting.drawn),
            limiting.unit()
        );
        let tied: Vec<String> = self
            .sections
            .iter()
            .filter(|r| {
                !std::ptr::eq(*r, limiting) && r.capacity <= limiting.capacity * (1.0 + TOLERANCE)
            })
            .map(named)
            .collect();
        if !tied.is_empty() {
            let _ = write!(text, ", and equally by {}", tied.join(", "));
        }
        text.push('\n');

        if let Some(worst) = self
            .sections
            .iter()
            .filter(|r| r.current > 0.0)
            .min_by(|a, b| a.margin().total_cmp(&b.margin()))
        {
            let _ = writeln!(
                text,
                "worst margin {:.1} % on {} of {}",
                worst.margin() * 100.0,
                named(worst),
                worst.branch
            );
        }
        text
    }

    fn branches(&self) -> Vec<(&str, f64)> {
        let mut branches: Vec<(&str, f64)> = Vec::new();
        for r in &self.sections {
            if !branches.iter().any(|(name, _)| *name == r.branch) {
                branches.push((&r.branch, r.current));
            }
        }
        branches
    }

    /// An error naming every section that finds nothing or carries less than its branch.
    pub fn verdict(&self) -> Result<()> {
        let short = self.shortfalls();
        if short.is_empty() {
            return Ok(());
        }
        let mut message = format!(
            "current density of {}: {} of {} sections short",
            self.cell,
            short.len(),
            self.sections.len()
        );
        for r in short {
            message.push_str("\n  ");
            if r.current > 0.0 {
                message.push_str(&r.shortfall());
            } else {
                let _ = write!(
                    message,
                    "{} ({}) {} on {}: {}",
                    r.branch,
                    r.net,
                    r.section,
                    r.layer.name(),
                    if r.layer.is_cut() {
                        "no cut in its region"
                    } else {
                        "no metal on its cut line"
                    }
                );
            }
        }
        Err(GenError::Layout(message))
    }
}

/// Measures every section of `branches` in `cell` of the GDS at `gds`, paths read as their
/// outlines, and finds the capacity of each. A branch may carry no current.
pub fn capacity(
    gds: &Path,
    cell: &str,
    limits: &Limits,
    branches: &[Branch],
) -> Result<CapacityReport> {
    validate_capacity(branches)?;
    let layout = FlatLayout::load_outlined(gds, cell)?;
    capacity_layout(cell, &layout, limits, branches)
}

pub fn capacity_layout(
    cell: &str,
    layout: &FlatLayout,
    limits: &Limits,
    branches: &[Branch],
) -> Result<CapacityReport> {
    validate_capacity(branches)?;
    let sections = measure(layout, limits, branches)?;
    Ok(CapacityReport {
        cell: cell.to_string(),
        sections,
    })
}

fn validate_capacity(branches: &[Branch]) -> Result<()> {
    for branch in branches {
        if !branch.current.is_finite() || branch.current < 0.0 {
            return Err(GenError::Param(format!(
                "current density: branch {} carries {} A, which must be finite and not negative",
                branch.name, branch.current
            )));
        }
    }
    // the shape checks of validate, which also asks for a positive current
    let probed: Vec<Branch> = branches
        .iter()
        .map(|b| Branch {
            current: 1.0,
            ..b.clone()
        })
        .collect();
    validate(&probed)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn expressions() {
        let values = BTreeMap::from([("nx".to_string(), 10.0), ("selft".to_string(), 1.0)]);
        let rth = evaluate("1*selft*3.26E+03*(4/Nx)**0.9", &values).unwrap();
        assert!((rth - 3260.0 * 0.4f64.powf(0.9)).abs() < 1e-9);
        assert_eq!(evaluate("2**3**2", &values).unwrap(), 512.0);
        assert_eq!(evaluate("-2+3*4", &values).unwrap(), 10.0);
        assert!(evaluate("3.26E+03*(4/Nx", &values).is_err());
        assert!(evaluate("3u*Nx", &values).is_err());
        assert!(evaluate("3*dtemp", &values).is_err());
        assert!(evaluate("3 4", &values).is_err());
    }

    #[test]
    fn quoted_assignments() {
        let pairs = assignments(" rth = '1*selft*3.26E+03*(4/Nx)**0.9'");
        assert_eq!(
            pairs,
            [(
                "rth".to_string(),
                "1*selft*3.26E+03*(4/Nx)**0.9".to_string()
            )]
        );
        let pairs = assignments("Nx=1 dtemp=0");
        assert_eq!(pairs.len(), 2);
    }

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
