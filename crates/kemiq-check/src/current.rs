use std::fmt::Write as _;
use std::path::Path;

use kemiq_eq::electromigration::derating;

use kemiq_layout::branch::{Branch, Probe};
use kemiq_layout::flat::FlatLayout;
use kemiq_layout::rules::{Conductor, Limits, TOLERANCE};

use crate::error::{CheckError, Result};

const NM_PER_UM: f64 = 1000.0;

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
        Err(CheckError::Layout(message))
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

fn validate(branches: &[Branch]) -> Result<()> {
    if branches.is_empty() {
        return Err(CheckError::Param(
            "current density: no branch to check".into(),
        ));
    }
    for branch in branches {
        if branch.name.trim().is_empty() {
            return Err(CheckError::Param(
                "current density: a branch without a name".into(),
            ));
        }
        if !branch.current.is_finite() || branch.current <= 0.0 {
            return Err(CheckError::Param(format!(
                "current density: branch {} carries {} A, which must be positive and finite",
                branch.name, branch.current
            )));
        }
        if branch.sections.is_empty() {
            return Err(CheckError::Param(format!(
                "current density: branch {} has no sections",
                branch.name
            )));
        }
        for section in &branch.sections {
            let refuse = |what: &str| {
                Err(CheckError::Param(format!(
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
            let factor = derating(temperature).map_err(|e| CheckError::Param(e.to_string()))?;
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
        Err(CheckError::Layout(message))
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
            return Err(CheckError::Param(format!(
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
