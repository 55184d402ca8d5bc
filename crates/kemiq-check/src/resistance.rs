use std::fmt::Write as _;
use std::path::Path;

use kemiq_eq::electromigration::HOTTEST_DIE_C;

use crate::error::{CheckError, Result};
use crate::resistivity::{Resistivity, Spread};
use crate::wires::{measured_width, Piece};
use kemiq_layout::flat::FlatLayout;
use kemiq_layout::geom::Rect;
use kemiq_layout::layers::GRID;
use kemiq_layout::rules::Conductor;

const NM_PER_UM: f64 = 1000.0;

/// One part of a DC path as the layout draws it.
#[derive(Clone, Debug, PartialEq)]
pub enum Element {
    /// Cuts of `layer` whose centres lie in `region`, all in parallel.
    Cuts { layer: Conductor, region: Rect },
    /// Metal that carries the whole current from one end of a straight piece to the other.
    Run(Piece),
    /// A horizontal bar at height `y` that takes its current evenly along the span `feed`
    /// and gives it up through the span `drain`, such as a TopMetal1 bar over its TopVia1
    /// row draining into the TopVia2 of a trunk.
    Collect {
        layer: Conductor,
        y: i32,
        feed: (i32, i32),
        drain: (i32, i32),
    },
}

impl Element {
    pub fn layer(&self) -> Conductor {
        match self {
            Element::Cuts { layer, .. } | Element::Collect { layer, .. } => *layer,
            Element::Run(piece) => piece.layer,
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Step {
    pub label: String,
    pub element: Element,
}

impl Step {
    pub fn new(label: &str, element: Element) -> Step {
        Step {
            label: label.to_string(),
            element,
        }
    }
}

/// The steps in series from one device pin to a port; `group` names the kind of path
/// (output, emitter, tail).
#[derive(Clone, Debug, PartialEq)]
pub struct ResistancePath {
    pub label: String,
    pub group: String,
    pub steps: Vec<Step>,
}

/// One step as drawn: `drawn` is the number of cuts, or the width in um; `squares` is the
/// effective number of squares of a metal (zero for cuts).
#[derive(Clone, Debug, PartialEq)]
pub struct StepResult {
    pub label: String,
    pub layer: Conductor,
    pub drawn: f64,
    pub squares: f64,
    pub typical: f64,
    pub hot: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PathResult {
    pub label: String,
    pub group: String,
    pub steps: Vec<StepResult>,
}

impl PathResult {
    /// Resistance in ohm at the table's target values and their measurement temperature.
    pub fn typical(&self) -> f64 {
        self.steps.iter().map(|s| s.typical).sum()
    }

    /// Resistance in ohm at the table's largest values, metals at the hottest die.
    pub fn hot(&self) -> f64 {
        self.steps.iter().map(|s| s.hot).sum()
    }
}

#[derive(Clone, Debug)]
pub struct Report {
    paths: Vec<PathResult>,
    measured_at: f64,
}

impl Report {
    pub fn paths(&self) -> &[PathResult] {
        &self.paths
    }

    /// The path of `group` with the largest hot resistance; of equal ones, the first by label.
    pub fn worst(&self, group: &str) -> Option<&PathResult> {
        self.paths
            .iter()
            .filter(|p| p.group == group)
            .max_by(|a, b| {
                a.hot()
                    .total_cmp(&b.hot())
                    .then_with(|| b.label.cmp(&a.label))
            })
    }

    /// Groups in the order of their first path.
    pub fn groups(&self) -> Vec<&str> {
        let mut groups: Vec<&str> = Vec::new();
        for path in &self.paths {
            if !groups.contains(&path.group.as_str()) {
                groups.push(&path.group);
            }
        }
        groups
    }

    pub fn table(&self) -> String {
        let width = self
            .paths
            .iter()
            .map(|p| p.label.len())
            .max()
            .unwrap_or(0)
            .max(10);
        let step_width = self
            .paths
            .iter()
            .flat_map(|p| p.steps.iter().map(|s| s.label.len()))
            .max()
            .unwrap_or(0)
            .max(4);
        let mut text = format!(
            "{:<width$} {:<step_width$} {:<9} {:>9} {:>8} {:>9} {:>9}\n",
            "path", "step", "layer", "drawn", "squares", "typ_mohm", "hot_mohm"
        );
        for path in &self.paths {
            for s in &path.steps {
                let drawn = if s.layer.is_cut() {
                    format!("{:.0} cuts", s.drawn)
                } else {
                    format!("{:.3} um", s.drawn)
                };
                let _ = writeln!(
                    text,
                    "{:<width$} {:<step_width$} {:<9} {:>9} {:>8.3} {:>9.2} {:>9.2}",
                    path.label,
                    s.label,
                    s.layer.name(),
                    drawn,
                    s.squares,
                    s.typical * 1e3,
                    s.hot * 1e3
                );
            }
            let _ = writeln!(
                text,
                "{:<width$} {:<step_width$} {:<9} {:>9} {:>8} {:>9.2} {:>9.2}",
                path.label,
                "total",
                "",
                "",
                "",
                path.typical() * 1e3,
                path.hot() * 1e3
            );
        }
        let _ = writeln!(
            text,
            "\ntypical: target values at {:.0} °C; hot: largest values, metals at {:.0} °C",
            self.measured_at, HOTTEST_DIE_C
        );
        for group in self.groups() {
            if let Some(worst) = self.worst(group) {
                let _ = writeln!(
                    text,
                    "largest {group} path: {}, {:.2} mohm typical, {:.2} mohm hot",
                    worst.label,
                    worst.typical() * 1e3,
                    worst.hot() * 1e3
                );
            }
        }
        text
    }
}

/// Estimates every path in `cell` of the GDS at `gds`, paths on a metal read as outlines.
/// A step that finds no cut or no metal, or an input that cannot be read, is an error.
pub fn estimate(
    gds: &Path,
    cell: &str,
    resistivity: &Resistivity,
    paths: &[ResistancePath],
) -> Result<Report> {
    validate(paths)?;
    let layout = FlatLayout::load_outlined(gds, cell)?;
    estimate_layout(&layout, resistivity, paths)
}

pub fn estimate_layout(
    layout: &FlatLayout,
    resistivity: &Resistivity,
    paths: &[ResistancePath],
) -> Result<Report> {
    validate(paths)?;
    let paths = paths
        .iter()
        .map(|path| {
            let steps = path
                .steps
                .iter()
                .map(|step| {
                    measure(layout, resistivity, step).map_err(|reason| {
                        CheckError::Layout(format!(
                            "wire resistance: path {} step {} on {}: {reason}",
                            path.label,
                            step.label,
                            step.element.layer().name()
                        ))
                    })
                })
                .collect::<Result<Vec<_>>>()?;
            Ok(PathResult {
                label: path.label.clone(),
                group: path.group.clone(),
                steps,
            })
        })
        .collect::<Result<Vec<_>>>()?;
    Ok(Report {
        paths,
        measured_at: resistivity.measured_at(),
    })
}

fn validate(paths: &[ResistancePath]) -> Result<()> {
    let refuse = |what: String| Err(CheckError::Param(format!("wire resistance: {what}")));
    if paths.is_empty() {
        return refuse("no path to estimate".into());
    }
    let mut labels: Vec<&str> = Vec::new();
    for path in paths {
        if path.label.trim().is_empty() || path.group.trim().is_empty() {
            return refuse("a path without a label or a group".into());
        }
        if labels.contains(&path.label.as_str()) {
            return refuse(format!("path {} is given twice", path.label));
        }
        labels.push(&path.label);
        if path.steps.is_empty() {
            return refuse(format!("path {} has no steps", path.label));
        }
        for step in &path.steps {
            let what = format!("path {} step {}", path.label, step.label);
            let layer = step.element.layer();
            match &step.element {
                Element::Cuts { region, .. } => {
                    if !layer.is_cut() {
                        return refuse(format!("{what}: {} is no cut layer", layer.name()));
                    }
                    if region.width() <= 0 || region.height() <= 0 {
                        return refuse(format!("{what}: empty region {region:?}"));
                    }
                }
                Element::Run(piece) => {
                    if layer.is_cut() {
                        return refuse(format!("{what}: {} is no metal", layer.name()));
                    }
                    if piece.from == piece.to || !piece.is_straight() {
                        return refuse(format!(
                            "{what}: {} is no straight piece with a length",
                            piece.describe()
                        ));
                    }
                }
                Element::Collect { feed, drain, .. } => {
                    if layer.is_cut() {
                        return refuse(format!("{what}: {} is no metal", layer.name()));
                    }
                    if feed.1 <= feed.0 || drain.1 <= drain.0 {
                        return refuse(format!("{what}: empty feed {feed:?} or drain {drain:?}"));
                    }
                    if drain.0 >= feed.1 || drain.1 <= feed.0 {
                        return refuse(format!(
                            "{what}: drain {drain:?} does not overlap feed {feed:?}"
                        ));
                    }
                }
            }
        }
    }
    Ok(())
}

fn measure(
    layout: &FlatLayout,
    resistivity: &Resistivity,
    step: &Step,
) -> std::result::Result<StepResult, String> {
    let layer = step.element.layer();
    let (drawn, squares) = match &step.element {
        Element::Cuts { region, .. } => {
            let cuts = layout.cuts_in(layer, region).map_err(|e| e.to_string())?;
            if cuts == 0 {
                return Err(format!("no cut in {region:?}"));
            }
            (cuts as f64, 0.0)
        }
        Element::Run(piece) => {
            let width = measured_width(layout, piece)? * 1e9;
            (width / NM_PER_UM, piece.length_nm() as f64 / width)
        }
        Element::Collect { y, feed, drain, .. } => {
            let reach = (feed.0.min(drain.0), feed.1.max(drain.1));
            match layout.span_at(layer, (reach.0, *y), true) {
                Some((low, high)) if low <= f64::from(reach.0) && f64::from(reach.1) <= high => {}
                _ => return Err(format!("no {} along {reach:?} at y = {y}", layer.name())),
            }
            let mut width = f64::INFINITY;
            for x in [reach.0 + GRID, (reach.0 + reach.1) / 2, reach.1 - GRID] {
                let (low, high) = layout
                    .span_at(layer, (x, *y), false)
                    .ok_or_else(|| format!("no {} across ({x}, {y})", layer.name()))?;
                width = width.min(high - low);
            }
            // an even feed of length l drained through the middle part leaves the parts a and
            // b outside the drain, whose dissipation gives (a³ + b³)/(3 l²) squares per width
            let length = f64::from(feed.1 - feed.0);
            let a = f64::from((drain.0 - feed.0).max(0));
            let b = f64::from((feed.1 - drain.1).max(0));
            let squares = (a.powi(3) + b.powi(3)) / (3.0 * length * length * width);
            (width / NM_PER_UM, squares)
        }
    };
    let (typical, hot) = if layer.is_cut() {
        let per_cut = |spread| resistivity.cut(layer, spread).map_err(|e| e.to_string());
        (
            per_cut(Spread::Target)? / drawn,
            per_cut(Spread::Max)? / drawn,
        )
    } else {
        let sheet = |spread, temperature| {
            resistivity
                .sheet(layer, spread, temperature)
                .map_err(|e| e.to_string())
        };
        (
            sheet(Spread::Target, resistivity.measured_at())? * squares,
            sheet(Spread::Max, HOTTEST_DIE_C)? * squares,
        )
    };
    Ok(StepResult {
        label: step.label.clone(),
        layer,
        drawn,
        squares,
        typical,
        hot,
    })
}
