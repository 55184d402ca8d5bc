use std::fmt::Write as _;
use std::fs;
use std::path::Path;

use kemiq_spiral::model::bar_inductance;
use kemiq_spiral::mutual::{filament_mutual, Filament};
use kemiq_spiral::stack::Stack;

use crate::error::{CheckError, Result};
use kemiq_layout::flat::FlatLayout;
use kemiq_layout::layers::GRID;
use kemiq_layout::rules::Conductor;

/// Largest difference between the two paths of a comparison, per unit of the tuned load.
pub const LIMIT_FRACTION: f64 = 0.02;

/// Largest inductance of a whole path from a device group to its spiral terminal, per unit
/// of the tuned load. The wiring in series with each side must stay within a few percent of
/// the load, so 5 % is taken.
pub const WHOLE_FRACTION: f64 = 0.05;

const NM_PER_M: f64 = 1e9;

/// Key of the one line of the tuned-load file that `kemiq build` writes.
pub const TUNED_LOAD_KEY: &str = "tuned_load_h";

/// First word of the pending row that holds a miss of this check for a cell, less the cell.
pub const PENDING_PREFIX: &str = "own:wire_inductance:";

/// A straight, horizontal or vertical piece of a wire's centre line, in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Piece {
    pub layer: Conductor,
    pub from: (i32, i32),
    pub to: (i32, i32),
}

impl Piece {
    pub fn new(layer: Conductor, from: (i32, i32), to: (i32, i32)) -> Piece {
        Piece { layer, from, to }
    }

    pub fn length_nm(&self) -> i64 {
        let (dx, dy) = self.delta();
        dx.abs() + dy.abs()
    }

    fn delta(&self) -> (i64, i64) {
        (
            i64::from(self.to.0) - i64::from(self.from.0),
            i64::from(self.to.1) - i64::from(self.from.1),
        )
    }

    /// Unit step along the piece.
    fn direction(&self) -> (i32, i32) {
        let (dx, dy) = self.delta();
        (dx.signum() as i32, dy.signum() as i32)
    }

    pub fn is_straight(&self) -> bool {
        let (dx, dy) = self.delta();
        (dx == 0) != (dy == 0)
    }

    pub fn horizontal(&self) -> bool {
        self.from.1 == self.to.1
    }

    pub fn describe(&self) -> String {
        format!(
            "{} from ({}, {}) to ({}, {})",
            self.layer.name(),
            self.from.0,
            self.from.1,
            self.to.0,
            self.to.1
        )
    }
}

/// What a path may hold of parallel pieces that are not neighbours.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Parallel {
    Refused,
    /// taken, their mutual inductance added to the path's
    Mutual,
}

/// Pieces joined end to end, each turning by 90 degrees from the one before.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct WirePath {
    pub label: String,
    pub pieces: Vec<Piece>,
}

impl WirePath {
    pub fn new(label: &str, pieces: Vec<Piece>) -> WirePath {
        WirePath {
            label: label.to_string(),
            pieces,
        }
    }

    /// Refuses a path whose inductance is not the sum of its pieces' own: pieces that do not
    /// join, a diagonal or empty piece, neighbours in one line, and parallel pieces that are
    /// not neighbours, whose mutual inductance the sum would leave out.
    pub fn validate(&self) -> Result<()> {
        self.validate_shape(Parallel::Refused)
    }

    fn validate_shape(&self, parallel: Parallel) -> Result<()> {
        if self.label.trim().is_empty() {
            return Err(CheckError::Param(
                "wire inductance: a path without a label".into(),
            ));
        }
        let refuse = |what: String| {
            Err(CheckError::Param(format!(
                "wire inductance: path {}: {what}",
                self.label
            )))
        };
        if self.pieces.is_empty() {
            return refuse("no pieces".into());
        }
        for (index, piece) in self.pieces.iter().enumerate() {
            let number = index + 1;
            if !matches!(
                piece.layer,
                Conductor::Metal5 | Conductor::TopMetal1 | Conductor::TopMetal2
            ) {
                return refuse(format!(
                    "piece {number} is on {}, while the kit's stack gives the thickness of \
                     Metal5, TopMetal1 and TopMetal2 only",
                    piece.layer.name()
                ));
            }
            if piece.from == piece.to {
                return refuse(format!(
                    "piece {number} ({}) has no length",
                    piece.describe()
                ));
            }
            if !piece.is_straight() {
                return refuse(format!(
                    "piece {number} ({}) is not horizontal or vertical",
                    piece.describe()
                ));
            }
        }
        for (index, pair) in self.pieces.windows(2).enumerate() {
            let (before, after) = (&pair[0], &pair[1]);
            let (first, second) = (index + 1, index + 2);
            if before.to != after.from {
                return refuse(format!(
                    "piece {second} starts at {:?}, not where piece {first} ends at {:?}",
                    after.from, before.to
                ));
            }
            if before.horizontal() == after.horizontal() {
                let how = if before.direction() == after.direction() {
                    "run on in one line, which must be one piece"
                } else {
                    "double back along one line"
                };
                return refuse(format!("pieces {first} and {second} {how}"));
            }
        }
        for (i, a) in self.pieces.iter().enumerate() {
            for (j, b) in self.pieces.iter().enumerate().skip(i + 2) {
                if parallel == Parallel::Mutual || a.horizontal() != b.horizontal() {
                    continue;
                }
                let shape = if a.direction() == b.direction() {
                    "a step"
                } else {
                    "a U"
                };
                return refuse(format!(
                    "pieces {} and {} are parallel ({shape}), and the sum of the pieces \
                     would leave out their mutual inductance",
                    i + 1,
                    j + 1
                ));
            }
        }
        Ok(())
    }
}

/// Two paths to the same kind of port whose inductances must agree.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Comparison {
    pub label: String,
    pub first: WirePath,
    pub second: WirePath,
}

fn thickness(stack: &Stack, layer: Conductor) -> Option<f64> {
    match layer {
        Conductor::Metal5 => Some(stack.metal5.thickness_m),
        Conductor::TopMetal1 => Some(stack.topmetal1.thickness_m),
        Conductor::TopMetal2 => Some(stack.topmetal2.thickness_m),
        _ => None,
    }
}

/// One piece as drawn, SI units.
#[derive(Clone, Debug, PartialEq)]
pub struct PieceResult {
    pub piece: Piece,
    pub length: f64,
    pub width: f64,
    pub thickness: f64,
    pub inductance: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PathResult {
    pub label: String,
    pub pieces: Vec<PieceResult>,
    /// Partial mutual inductance between the path's parallel pieces, both ways, in H; zero
    /// where no two pieces are parallel.
    pub mutual: f64,
}

impl PathResult {
    /// Sum of the pieces' partial self-inductances and their mutual inductance.
    pub fn inductance(&self) -> f64 {
        self.pieces.iter().map(|p| p.inductance).sum::<f64>() + self.mutual
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct ComparisonResult {
    pub label: String,
    pub first: PathResult,
    pub second: PathResult,
    pub tuned_load: f64,
}

impl ComparisonResult {
    pub fn difference(&self) -> f64 {
        (self.first.inductance() - self.second.inductance()).abs()
    }

    /// The difference per unit of the tuned load.
    pub fn fraction(&self) -> f64 {
        self.difference() / self.tuned_load
    }

    pub fn limit(&self) -> f64 {
        LIMIT_FRACTION * self.tuned_load
    }

    /// Limit less difference, in H; negative over the limit.
    pub fn margin(&self) -> f64 {
        self.limit() - self.difference()
    }

    pub fn passes(&self) -> bool {
        self.difference() < self.limit()
    }

    /// The part that both paths hold, the smaller path.
    pub fn common(&self) -> f64 {
        self.first.inductance().min(self.second.inductance())
    }

    /// The larger path.
    pub fn whole(&self) -> f64 {
        self.first.inductance().max(self.second.inductance())
    }

    pub fn whole_fraction(&self) -> f64 {
        self.whole() / self.tuned_load
    }

    /// Whole limit less the larger path, in H; negative over the limit.
    pub fn whole_margin(&self) -> f64 {
        WHOLE_FRACTION * self.tuned_load - self.whole()
    }

    /// Both paths, the difference and the limit in one line.
    pub fn summary(&self) -> String {
        format!(
            "{}: {} {:.2} pH, {} {:.2} pH, difference {:.2} pH, {:.2} % of the {:.2} pH \
             tuned load, limit {} %",
            self.label,
            self.first.label,
            self.first.inductance() * 1e12,
            self.second.label,
            self.second.inductance() * 1e12,
            self.difference() * 1e12,
            self.fraction() * 100.0,
            self.tuned_load * 1e12,
            LIMIT_FRACTION * 100.0
        )
    }
}

#[derive(Clone, Debug)]
pub struct Report {
    tuned_load: f64,
    comparisons: Vec<ComparisonResult>,
}

impl Report {
    pub fn tuned_load(&self) -> f64 {
        self.tuned_load
    }

    pub fn comparisons(&self) -> &[ComparisonResult] {
        &self.comparisons
    }

    /// The comparison of largest difference; of equal differences, the first by label.
    pub fn worst(&self) -> &ComparisonResult {
        self.comparisons
            .iter()
            .max_by(|a, b| {
                a.difference()
                    .total_cmp(&b.difference())
                    .then_with(|| b.label.cmp(&a.label))
            })
            .expect("a report holds at least one comparison")
    }

    pub fn misses(&self) -> Vec<&ComparisonResult> {
        self.comparisons.iter().filter(|c| !c.passes()).collect()
    }

    pub fn table(&self) -> String {
        let paths = self.comparisons.iter().flat_map(|c| [&c.first, &c.second]);
        let width = paths
            .clone()
            .map(|p| p.label.len())
            .chain(self.comparisons.iter().map(|c| c.label.len()))
            .max()
            .unwrap_or(0)
            .max(10);
        let mut text = format!(
            "{:<width$} {:>5} {:<9} {:>10} {:>9} {:>8}\n",
            "path", "piece", "layer", "length_um", "width_um", "L_pH"
        );
        for path in paths {
            piece_rows(&mut text, path, width, 5);
        }

        let _ = writeln!(
            text,
            "\ntuned load {:.2} pH, limit {} % ({:.2} pH)",
            self.tuned_load * 1e12,
            LIMIT_FRACTION * 100.0,
            LIMIT_FRACTION * self.tuned_load * 1e12
        );
        let _ = writeln!(
            text,
            "{:<width$} {:>9} {:>9} {:>8} {:>7} {:>9}",
            "comparison", "first_pH", "second_pH", "diff_pH", "diff_%", "margin_pH"
        );
        for c in &self.comparisons {
            let _ = writeln!(
                text,
                "{:<width$} {:>9.2} {:>9.2} {:>8.2} {:>7.2} {:>9.2}{}",
                c.label,
                c.first.inductance() * 1e12,
                c.second.inductance() * 1e12,
                c.difference() * 1e12,
                c.fraction() * 100.0,
                c.margin() * 1e12,
                if c.passes() { "" } else { " over" }
            );
        }
        let _ = writeln!(text, "worst: {}", self.worst().summary());
        text
    }

    /// An error naming every comparison at or over the limit.
    pub fn verdict(&self) -> Result<()> {
        let misses = self.misses();
        if misses.is_empty() {
            return Ok(());
        }
        let mut message = format!(
            "wire inductance: {} of {} comparisons over the limit",
            misses.len(),
            self.comparisons.len()
        );
        for c in misses {
            message.push_str("\n  ");
            message.push_str(&c.summary());
        }
        Err(CheckError::Layout(message))
    }
}

/// A row for each piece of `path`, one for its mutual inductance where it has any, and its
/// total, the label `width` and the piece number `column` wide.
fn piece_rows(text: &mut String, path: &PathResult, width: usize, column: usize) {
    let label = &path.label;
    for (index, r) in path.pieces.iter().enumerate() {
        let _ = writeln!(
            text,
            "{label:<width$} {:>column$} {:<9} {:>10.3} {:>9.3} {:>8.2}",
            index + 1,
            r.piece.layer.name(),
            r.length * 1e6,
            r.width * 1e6,
            r.inductance * 1e12
        );
    }
    if path.mutual != 0.0 {
        let _ = writeln!(
            text,
            "{label:<width$} {:>column$} {:<9} {:>10} {:>9} {:>8.2}",
            "mutual",
            "",
            "",
            "",
            path.mutual * 1e12
        );
    }
    let _ = writeln!(
        text,
        "{label:<width$} {:>column$} {:<9} {:>10.3} {:>9} {:>8.2}",
        "total",
        "",
        path.pieces.iter().map(|r| r.length).sum::<f64>() * 1e6,
        "",
        path.inductance() * 1e12
    );
}

fn validate(comparisons: &[Comparison], tuned_load: f64) -> Result<()> {
    if !tuned_load.is_finite() || tuned_load <= 0.0 {
        return Err(CheckError::Param(format!(
            "wire inductance: tuned load {tuned_load} H must be positive and finite"
        )));
    }
    if comparisons.is_empty() {
        return Err(CheckError::Param(
            "wire inductance: no comparison to check".into(),
        ));
    }
    let mut labels: Vec<&str> = Vec::new();
    for c in comparisons {
        if c.label.trim().is_empty() {
            return Err(CheckError::Param(
                "wire inductance: a comparison without a label".into(),
            ));
        }
        if labels.contains(&c.label.as_str()) {
            return Err(CheckError::Param(format!(
                "wire inductance: comparison {} is given twice",
                c.label
            )));
        }
        labels.push(&c.label);
        c.first.validate()?;
        c.second.validate()?;
    }
    Ok(())
}

/// Measures every path of `comparisons` in `cell` of the GDS at `gds`, paths on a metal read
/// as their outlines. Comparisons over the limit are in the report; a path that finds no
/// metal, or an input that cannot be read, is an error.
pub fn check(
    gds: &Path,
    cell: &str,
    stack: &Stack,
    comparisons: &[Comparison],
    tuned_load: f64,
) -> Result<Report> {
    validate(comparisons, tuned_load)?;
    let layout = FlatLayout::load_outlined(gds, cell)?;
    check_layout(&layout, stack, comparisons, tuned_load)
}

pub fn check_layout(
    layout: &FlatLayout,
    stack: &Stack,
    comparisons: &[Comparison],
    tuned_load: f64,
) -> Result<Report> {
    validate(comparisons, tuned_load)?;
    let measure_path = |path: &WirePath| -> Result<PathResult> {
        let pieces = path
            .pieces
            .iter()
            .enumerate()
            .map(|(index, piece)| measure(layout, stack, &path.label, index + 1, piece))
            .collect::<Result<Vec<_>>>()?;
        Ok(PathResult {
            label: path.label.clone(),
            pieces,
            mutual: 0.0,
        })
    };
    let comparisons = comparisons
        .iter()
        .map(|c| {
            Ok(ComparisonResult {
                label: c.label.clone(),
                first: measure_path(&c.first)?,
                second: measure_path(&c.second)?,
                tuned_load,
            })
        })
        .collect::<Result<Vec<_>>>()?;
    Ok(Report {
        tuned_load,
        comparisons,
    })
}

/// One piece of a wire-inductance path, its width measured in the layout.
fn measure(
    layout: &FlatLayout,
    stack: &Stack,
    path: &str,
    number: usize,
    piece: &Piece,
) -> Result<PieceResult> {
    let fail = |what: String| {
        CheckError::Layout(format!(
            "wire inductance: path {path} piece {number} ({}): {what}",
            piece.describe()
        ))
    };
    let thickness = thickness(stack, piece.layer).ok_or_else(|| {
        fail("the kit's stack gives the thickness of Metal5, TopMetal1 and TopMetal2 only".into())
    })?;
    let width = measured_width(layout, piece).map_err(fail)?;
    let length = piece.length_nm() as f64 / NM_PER_M;
    let inductance = bar_inductance(length, width, thickness).map_err(|e| fail(e.to_string()))?;
    Ok(PieceResult {
        piece: *piece,
        length,
        width,
        thickness,
        inductance,
    })
}

/// Width in m across a straight piece, the least of the merged spans that hold the centre
/// line one grid step inside each end and at the middle. A piece that starts inside a wider
/// trunk, or ends where it meets one, is then measured on its own bar. The centre line must
/// lie on metal all the way between its ends.
pub fn measured_width(layout: &FlatLayout, piece: &Piece) -> std::result::Result<f64, String> {
    let (dx, dy) = piece.direction();
    let (from, to) = (piece.from, piece.to);
    let start = (from.0 + dx * GRID, from.1 + dy * GRID);
    let end = (to.0 - dx * GRID, to.1 - dy * GRID);
    let middle = (
        ((i64::from(from.0) + i64::from(to.0)) / 2) as i32,
        ((i64::from(from.1) + i64::from(to.1)) / 2) as i32,
    );
    let across = !piece.horizontal();
    let mut width = f64::INFINITY;
    for (name, point) in [("start", start), ("middle", middle), ("end", end)] {
        let (low, high) = layout
            .span_at(piece.layer, point, across)
            .ok_or_else(|| format!("no {} under its {name} at {point:?}", piece.layer.name()))?;
        width = width.min((high - low) / NM_PER_M);
    }
    let along = |point: (i32, i32)| f64::from(if piece.horizontal() { point.0 } else { point.1 });
    let (first, last) = (along(start).min(along(end)), along(start).max(along(end)));
    match layout.span_at(piece.layer, start, piece.horizontal()) {
        Some((low, high)) if low <= first && last <= high => Ok(width),
        _ => Err(format!(
            "its centre line leaves the {} between its ends",
            piece.layer.name()
        )),
    }
}

/// The line that `kemiq build` writes for the tuned load in H.
pub fn tuned_load_text(inductance: f64) -> String {
    format!("{TUNED_LOAD_KEY} = {inductance:e}\n")
}

/// Reads exactly one line `tuned_load_h = VALUE`, VALUE a positive inductance in H.
pub fn parse_tuned_load(text: &str) -> std::result::Result<f64, String> {
    let lines: Vec<&str> = text.lines().collect();
    let line = match lines.as_slice() {
        [] => return Err(format!("no line {TUNED_LOAD_KEY} = VALUE")),
        [line] => *line,
        _ => {
            return Err(format!(
                "{} lines, expected one line {TUNED_LOAD_KEY} = VALUE",
                lines.len()
            ))
        }
    };
    let (key, value) = line
        .split_once('=')
        .ok_or_else(|| format!("'{line}' is not {TUNED_LOAD_KEY} = VALUE"))?;
    if key.trim() != TUNED_LOAD_KEY {
        return Err(format!("'{line}' is not {TUNED_LOAD_KEY} = VALUE"));
    }
    let value: f64 = value
        .trim()
        .parse()
        .map_err(|_| format!("'{}' is not a number", value.trim()))?;
    if !value.is_finite() || value <= 0.0 {
        return Err(format!("tuned load {value} H must be positive and finite"));
    }
    // a figure in pH or nH written without its scale would pass as henries
    if value >= 1e-6 {
        return Err(format!(
            "tuned load {value} H is no on-chip inductance; the file holds henries"
        ));
    }
    Ok(value)
}

pub fn read_tuned_load(path: &Path) -> Result<f64> {
    let text = fs::read_to_string(path).map_err(|source| CheckError::Io {
        path: path.to_path_buf(),
        source,
    })?;
    parse_tuned_load(&text)
        .map_err(|reason| CheckError::Param(format!("tuned load {}: {reason}", path.display())))
}

/// The row of a pending list whose first word is exactly `own:wire_inductance:CELL`.
pub fn pending_row<'a>(pending: &'a str, cell: &str) -> Option<&'a str> {
    let item = format!("{PENDING_PREFIX}{cell}");
    pending
        .lines()
        .find(|line| line.split_whitespace().next() == Some(item.as_str()))
        .map(str::trim)
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Outcome {
    Met,
    /// A miss held by a row of the pending list.
    Held {
        miss: String,
        row: String,
    },
}

/// The verdict of a check, with a miss held where the pending list at `pending` holds a row
/// for `cell`. An error is never held, and a missing pending list is an error.
pub fn judge(result: Result<Report>, cell: &str, pending: Option<&Path>) -> Result<Outcome> {
    let report = result?;
    hold(report.verdict(), cell, pending)
}

/// As `judge`, for the wiring of a block.
pub fn judge_wiring(
    result: Result<WiringReport>,
    cell: &str,
    pending: Option<&Path>,
) -> Result<Outcome> {
    let report = result?;
    hold(report.verdict(), cell, pending)
}

fn hold(verdict: Result<()>, cell: &str, pending: Option<&Path>) -> Result<Outcome> {
    let pending = match pending {
        Some(path) => Some(fs::read_to_string(path).map_err(|source| CheckError::Io {
            path: path.to_path_buf(),
            source,
        })?),
        None => None,
    };
    let Err(miss) = verdict else {
        return Ok(Outcome::Met);
    };
    match pending.as_deref().and_then(|text| pending_row(text, cell)) {
        Some(row) => Ok(Outcome::Held {
            miss: miss.to_string(),
            row: row.to_string(),
        }),
        None => Err(miss),
    }
}

/// Partial mutual inductance of the parallel pieces of `path`, both ways, their centre lines
/// taken as filaments, in H. Collinear pieces that overlap are refused.
fn path_mutual(path: &WirePath) -> Result<f64> {
    let filament = |piece: &Piece| {
        let metres = |(x, y): (i32, i32)| (f64::from(x) / NM_PER_M, f64::from(y) / NM_PER_M);
        Filament {
            start: metres(piece.from),
            end: metres(piece.to),
        }
    };
    let mut mutual = 0.0;
    for (i, a) in path.pieces.iter().enumerate() {
        for (j, b) in path.pieces.iter().enumerate().skip(i + 2) {
            if a.horizontal() != b.horizontal() {
                continue;
            }
            let pair = filament_mutual(&filament(a), &filament(b)).map_err(|error| {
                CheckError::Param(format!(
                    "wire inductance: path {}: pieces {} and {}: {error}",
                    path.label,
                    i + 1,
                    j + 1
                ))
            })?;
            mutual += 2.0 * pair;
        }
    }
    Ok(mutual)
}

/// One path of a block's wiring, from a device group or a terminal to a spiral's terminal or
/// a port. The net and both ends are one word each.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct NetPath {
    pub net: String,
    pub from: String,
    pub to: String,
    pub pieces: Vec<Piece>,
}

impl NetPath {
    pub fn label(&self) -> String {
        format!("{} {} {}", self.net, self.from, self.to)
    }

    fn wire_path(&self) -> WirePath {
        WirePath::new(&self.label(), self.pieces.clone())
    }
}

/// Two paths of a block's wiring, named by their labels, whose difference is judged.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pairing {
    /// what the two paths differ in, such as the device groups or the cells
    pub kind: String,
    pub label: String,
    pub first: String,
    pub second: String,
}

/// The wiring of a block: every path is judged on its whole, and every pairing on the
/// difference of its two paths.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Wiring {
    pub paths: Vec<NetPath>,
    pub pairings: Vec<Pairing>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct NetResult {
    pub net: String,
    pub from: String,
    pub to: String,
    pub path: PathResult,
}

impl NetResult {
    pub fn inductance(&self) -> f64 {
        self.path.inductance()
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct PairResult {
    pub kind: String,
    pub comparison: ComparisonResult,
}

#[derive(Clone, Debug)]
pub struct WiringReport {
    tuned_load: f64,
    paths: Vec<NetResult>,
    pairings: Vec<PairResult>,
}

impl WiringReport {
    pub fn tuned_load(&self) -> f64 {
        self.tuned_load
    }

    pub fn paths(&self) -> &[NetResult] {
        &self.paths
    }

    pub fn pairings(&self) -> &[PairResult] {
        &self.pairings
    }

    pub fn whole_limit(&self) -> f64 {
        WHOLE_FRACTION * self.tuned_load
    }

    pub fn passes_whole(&self, path: &NetResult) -> bool {
        path.inductance() < self.whole_limit()
    }

    /// The kinds of pairing, in the order of their first pairing.
    pub fn kinds(&self) -> Vec<&str> {
        let mut kinds: Vec<&str> = Vec::new();
        for pairing in &self.pairings {
            if !kinds.contains(&pairing.kind.as_str()) {
                kinds.push(&pairing.kind);
            }
        }
        kinds
    }

    /// The path of largest inductance; of equal ones, the first by label.
    pub fn worst_whole(&self) -> &NetResult {
        self.paths
            .iter()
            .max_by(|a, b| {
                a.inductance()
                    .total_cmp(&b.inductance())
                    .then_with(|| b.path.label.cmp(&a.path.label))
            })
            .expect("a wiring report holds at least one path")
    }

    /// The pairing of `kind` of largest difference; of equal ones, the first by label.
    pub fn worst(&self, kind: &str) -> Option<&PairResult> {
        self.pairings
            .iter()
            .filter(|p| p.kind == kind)
            .max_by(|a, b| {
                a.comparison
                    .difference()
                    .total_cmp(&b.comparison.difference())
                    .then_with(|| b.comparison.label.cmp(&a.comparison.label))
            })
    }

    pub fn whole_misses(&self) -> Vec<&NetResult> {
        self.paths
            .iter()
            .filter(|p| !self.passes_whole(p))
            .collect()
    }

    pub fn difference_misses(&self) -> Vec<&PairResult> {
        self.pairings
            .iter()
            .filter(|p| !p.comparison.passes())
            .collect()
    }

    fn whole_line(&self, path: &NetResult) -> String {
        format!(
            "{}: {:.2} pH, {:.2} % of the {:.2} pH tuned load, limit {} %",
            path.path.label,
            path.inductance() * 1e12,
            path.inductance() / self.tuned_load * 100.0,
            self.tuned_load * 1e12,
            WHOLE_FRACTION * 100.0
        )
    }

    fn pairing_line(pairing: &PairResult) -> String {
        let c = &pairing.comparison;
        format!(
            "{}, common {:.2} pH, whole {:.2} % of the tuned load",
            c.summary(),
            c.common() * 1e12,
            c.whole_fraction() * 100.0
        )
    }

    /// The worst difference of every kind and the worst whole, a line each.
    pub fn summary(&self) -> String {
        let mut text = String::new();
        for kind in self.kinds() {
            if let Some(worst) = self.worst(kind) {
                let _ = writeln!(
                    text,
                    "worst between {kind}: {}",
                    WiringReport::pairing_line(worst)
                );
            }
        }
        let _ = writeln!(text, "worst whole: {}", self.whole_line(self.worst_whole()));
        text
    }

    pub fn table(&self) -> String {
        let width = self
            .paths
            .iter()
            .map(|p| p.path.label.len())
            .chain(self.pairings.iter().map(|p| p.comparison.label.len()))
            .max()
            .unwrap_or(0)
            .max(10);
        let mut text = format!(
            "{:<width$} {:>6} {:<9} {:>10} {:>9} {:>8}\n",
            "path", "piece", "layer", "length_um", "width_um", "L_pH"
        );
        for path in &self.paths {
            piece_rows(&mut text, &path.path, width, 6);
        }

        let _ = writeln!(
            text,
            "\ntuned load {:.2} pH, difference limit {} % ({:.2} pH), whole limit {} % ({:.2} pH)",
            self.tuned_load * 1e12,
            LIMIT_FRACTION * 100.0,
            LIMIT_FRACTION * self.tuned_load * 1e12,
            WHOLE_FRACTION * 100.0,
            self.whole_limit() * 1e12
        );
        let _ = writeln!(
            text,
            "{:<width$} {:>8} {:>7} {:>9}",
            "path", "L_pH", "whole_%", "margin_pH"
        );
        for path in &self.paths {
            let _ = writeln!(
                text,
                "{:<width$} {:>8.2} {:>7.2} {:>9.2}{}",
                path.path.label,
                path.inductance() * 1e12,
                path.inductance() / self.tuned_load * 100.0,
                (self.whole_limit() - path.inductance()) * 1e12,
                if self.passes_whole(path) { "" } else { " over" }
            );
        }

        let kind_width = self
            .kinds()
            .iter()
            .map(|k| k.len())
            .max()
            .unwrap_or(0)
            .max(4);
        let _ = writeln!(
            text,
            "\n{:<kind_width$} {:<width$} {:>9} {:>8} {:>7} {:>7} {:>11} {:>12}",
            "kind",
            "comparison",
            "common_pH",
            "diff_pH",
            "diff_%",
            "whole_%",
            "diff_margin",
            "whole_margin"
        );
        for pairing in &self.pairings {
            let c = &pairing.comparison;
            let _ = writeln!(
                text,
                "{:<kind_width$} {:<width$} {:>9.2} {:>8.2} {:>7.2} {:>7.2} {:>11.2} {:>12.2}{}",
                pairing.kind,
                c.label,
                c.common() * 1e12,
                c.difference() * 1e12,
                c.fraction() * 100.0,
                c.whole_fraction() * 100.0,
                c.margin() * 1e12,
                c.whole_margin() * 1e12,
                if c.passes() { "" } else { " over" }
            );
        }
        text.push('\n');
        text.push_str(&self.summary());
        text
    }

    /// An error naming every path over the whole limit and every pairing over the difference
    /// limit.
    pub fn verdict(&self) -> Result<()> {
        let wholes = self.whole_misses();
        let differences = self.difference_misses();
        if wholes.is_empty() && differences.is_empty() {
            return Ok(());
        }
        let mut message = format!(
            "wire inductance: {} of {} paths over the whole limit, {} of {} comparisons over \
             the difference limit",
            wholes.len(),
            self.paths.len(),
            differences.len(),
            self.pairings.len()
        );
        for path in wholes {
            message.push_str("\n  ");
            message.push_str(&self.whole_line(path));
        }
        for pairing in differences {
            message.push_str("\n  ");
            message.push_str(&WiringReport::pairing_line(pairing));
        }
        Err(CheckError::Layout(message))
    }

    /// One line a path, `net from to L_pH`, after a first line that names `command`.
    pub fn figures(&self, command: &str) -> String {
        let mut text = format!("# written by {command}: net from to L_pH\n");
        for path in &self.paths {
            let _ = writeln!(
                text,
                "{} {} {} {:.3}",
                path.net,
                path.from,
                path.to,
                path.inductance() * 1e12
            );
        }
        text
    }
}

fn validate_wiring(wiring: &Wiring, tuned_load: f64) -> Result<()> {
    if !tuned_load.is_finite() || tuned_load <= 0.0 {
        return Err(CheckError::Param(format!(
            "wire inductance: tuned load {tuned_load} H must be positive and finite"
        )));
    }
    if wiring.paths.is_empty() {
        return Err(CheckError::Param(
            "wire inductance: no path to check".into(),
        ));
    }
    let refuse = |what: String| Err(CheckError::Param(format!("wire inductance: {what}")));
    let mut labels: Vec<String> = Vec::new();
    for path in &wiring.paths {
        for (what, word) in [("net", &path.net), ("start", &path.from), ("end", &path.to)] {
            if word.is_empty() || word.contains(char::is_whitespace) {
                return refuse(format!(
                    "path {}: its {what} \"{word}\" must be one word",
                    path.label()
                ));
            }
        }
        let label = path.label();
        if labels.contains(&label) {
            return refuse(format!("path {label} is given twice"));
        }
        let shape = path.wire_path();
        shape.validate_shape(Parallel::Mutual)?;
        path_mutual(&shape)?;
        labels.push(label);
    }
    let mut names: Vec<&str> = Vec::new();
    for pairing in &wiring.pairings {
        if pairing.label.trim().is_empty() || pairing.kind.trim().is_empty() {
            return refuse("a comparison without a label or a kind".into());
        }
        if names.contains(&pairing.label.as_str()) {
            return refuse(format!("comparison {} is given twice", pairing.label));
        }
        names.push(&pairing.label);
        for end in [&pairing.first, &pairing.second] {
            if !labels.contains(end) {
                return refuse(format!("comparison {} names no path {end}", pairing.label));
            }
        }
        if pairing.first == pairing.second {
            return refuse(format!(
                "comparison {} compares {} with itself",
                pairing.label, pairing.first
            ));
        }
    }
    Ok(())
}

/// Measures every path of `wiring` in `cell` of the GDS at `gds`, as `check` does, with the
/// mutual inductance of parallel pieces in each path. Paths and comparisons over their limits
/// are in the report; a path that finds no metal, or an input that cannot be read, is an
/// error.
pub fn check_wiring(
    gds: &Path,
    cell: &str,
    stack: &Stack,
    wiring: &Wiring,
    tuned_load: f64,
) -> Result<WiringReport> {
    validate_wiring(wiring, tuned_load)?;
    let layout = FlatLayout::load_outlined(gds, cell)?;
    check_wiring_layout(&layout, stack, wiring, tuned_load)
}

pub fn check_wiring_layout(
    layout: &FlatLayout,
    stack: &Stack,
    wiring: &Wiring,
    tuned_load: f64,
) -> Result<WiringReport> {
    validate_wiring(wiring, tuned_load)?;
    let mut paths = Vec::new();
    for path in &wiring.paths {
        let label = path.label();
        let pieces = path
            .pieces
            .iter()
            .enumerate()
            .map(|(index, piece)| measure(layout, stack, &label, index + 1, piece))
            .collect::<Result<Vec<_>>>()?;
        let mutual = path_mutual(&path.wire_path())?;
        paths.push(NetResult {
            net: path.net.clone(),
            from: path.from.clone(),
            to: path.to.clone(),
            path: PathResult {
                label,
                pieces,
                mutual,
            },
        });
    }
    let find = |label: &str| {
        paths
            .iter()
            .find(|p| p.path.label == label)
            .map(|p| p.path.clone())
            .expect("validated: every comparison names a path")
    };
    let pairings = wiring
        .pairings
        .iter()
        .map(|pairing| PairResult {
            kind: pairing.kind.clone(),
            comparison: ComparisonResult {
                label: pairing.label.clone(),
                first: find(&pairing.first),
                second: find(&pairing.second),
                tuned_load,
            },
        })
        .collect();
    Ok(WiringReport {
        tuned_load,
        paths,
        pairings,
    })
}
