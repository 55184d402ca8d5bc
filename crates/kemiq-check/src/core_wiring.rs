use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::coupling::Couplings;
use crate::error::{CheckError, Result};

/// Nets of kemiq_mixer_core printed side by side, with the net of kemiq_gilbert that each
/// cell holding them brings.
#[derive(Clone, Copy, Debug)]
pub struct Pair {
    pub nets: (&'static str, &'static str),
    pub cell_nets: (&'static str, &'static str),
    /// Gilbert cells that hold each net of the pair.
    pub cells: u32,
    /// The two nets are halves of one differential pair, so the capacitor between them counts
    /// twice, as in coupling.
    pub differential: bool,
}

pub const PAIRS: [Pair; 4] = [
    Pair {
        nets: ("outp", "outn"),
        cell_nets: ("outp", "outn"),
        cells: 2,
        differential: true,
    },
    Pair {
        nets: ("t1_0", "t2_0"),
        cell_nets: ("t1", "t2"),
        cells: 1,
        differential: true,
    },
    Pair {
        nets: ("t1_90", "t2_90"),
        cell_nets: ("t1", "t2"),
        cells: 1,
        differential: true,
    },
    Pair {
        nets: ("tail_0", "tail_90"),
        cell_nets: ("tail", "tail"),
        cells: 1,
        differential: false,
    },
];

/// One net's wiring in fF: the core's, the part that the Gilbert cells bring, and the rest.
#[derive(Clone, Debug, PartialEq)]
pub struct Net {
    pub name: &'static str,
    pub core_ff: f64,
    pub cells_ff: f64,
}

impl Net {
    pub fn own_ff(&self) -> f64 {
        self.core_ff - self.cells_ff
    }
}

#[derive(Clone, Debug)]
pub struct Report {
    core: PathBuf,
    cell: PathBuf,
    /// Wiring of each net of one kemiq_gilbert, in the order of its first use in PAIRS.
    cell_nets: Vec<(&'static str, f64)>,
    rows: Vec<(Net, Net)>,
}

/// Every capacitor on `net`, the one to `partner` counted twice where there is one.
fn wiring_ff(
    couplings: &Couplings,
    net: &str,
    partner: Option<&str>,
) -> std::result::Result<f64, String> {
    let ff = match partner {
        Some(other) => couplings.differential_load_ff(net, other),
        None => couplings.total_ff(net),
    };
    if ff > 0.0 {
        Ok(ff)
    } else {
        Err(format!("no capacitor on {net}"))
    }
}

/// Wiring in fF of both nets of every pair of PAIRS, by the core's names or by the cell's.
pub fn pair_wiring(
    couplings: &Couplings,
    in_cell: bool,
) -> std::result::Result<Vec<(f64, f64)>, String> {
    PAIRS
        .iter()
        .map(|pair| {
            let (left, right) = if in_cell { pair.cell_nets } else { pair.nets };
            let (left_partner, right_partner) = if pair.differential {
                (Some(right), Some(left))
            } else {
                (None, None)
            };
            Ok((
                wiring_ff(couplings, left, left_partner)?,
                wiring_ff(couplings, right, right_partner)?,
            ))
        })
        .collect()
}

/// Reads the extracted kemiq_mixer_core and kemiq_gilbert and lines up their wiring. A net
/// without any capacitor in either netlist is an error.
pub fn check(core: &Path, cell: &Path) -> Result<Report> {
    let wiring = |path: &Path, in_cell: bool| {
        pair_wiring(&Couplings::load(path)?, in_cell)
            .map_err(|reason| CheckError::Param(format!("netlist {}: {reason}", path.display())))
    };
    let core_wiring = wiring(core, false)?;
    let cell_wiring = wiring(cell, true)?;

    let mut cell_nets: Vec<(&'static str, f64)> = Vec::new();
    let mut rows = Vec::new();
    for ((pair, in_core), in_cell) in PAIRS.iter().zip(core_wiring).zip(cell_wiring) {
        for (net, ff) in [(pair.cell_nets.0, in_cell.0), (pair.cell_nets.1, in_cell.1)] {
            if !cell_nets.iter().any(|(known, _)| *known == net) {
                cell_nets.push((net, ff));
            }
        }
        let cells = f64::from(pair.cells);
        rows.push((
            Net {
                name: pair.nets.0,
                core_ff: in_core.0,
                cells_ff: cells * in_cell.0,
            },
            Net {
                name: pair.nets.1,
                core_ff: in_core.1,
                cells_ff: cells * in_cell.1,
            },
        ));
    }
    Ok(Report {
        core: core.to_path_buf(),
        cell: cell.to_path_buf(),
        cell_nets,
        rows,
    })
}

impl Report {
    pub fn rows(&self) -> &[(Net, Net)] {
        &self.rows
    }

    pub fn cell_nets(&self) -> &[(&'static str, f64)] {
        &self.cell_nets
    }

    pub fn table(&self) -> String {
        let mut text = format!(
            "wiring of kemiq_mixer_core in {}, the Gilbert cells' share from {}\n",
            self.core.display(),
            self.cell.display()
        );
        let cell = self
            .cell_nets
            .iter()
            .map(|(net, ff)| format!("{net} {ff:.2} fF"))
            .collect::<Vec<_>>()
            .join(", ");
        let _ = writeln!(text, "one kemiq_gilbert: {cell}");
        let heading = format!(
            "{:<8} {:>9} {:>9} {:>9}",
            "net", "core_fF", "cells_fF", "own_fF"
        );
        let _ = writeln!(text, "{heading}   {heading}");
        for (left, right) in &self.rows {
            let side = |net: &Net| {
                format!(
                    "{:<8} {:>9.2} {:>9.2} {:>9.2}",
                    net.name,
                    net.core_ff,
                    net.cells_ff,
                    net.own_ff()
                )
            };
            let _ = writeln!(text, "{}   {}", side(left), side(right));
        }
        let _ = writeln!(
            text,
            "the capacitor between outp and outn, and between t1 and t2 of one cell, counts twice"
        );
        let _ = writeln!(text, "the share of both cells is on outp and outn");
        text
    }
}
