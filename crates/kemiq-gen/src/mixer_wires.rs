use crate::error::{GenError, Result};
use crate::gilbert::PortPath;
use crate::mixer_layout::CorePlan;
use kemiq_check::wires::{NetPath, Pairing, Piece, Wiring};

/// The Gilbert cells as the core places them, g0 above the middle and g90 below.
pub const CELLS: [(&str, bool); 2] = [("g0", true), ("g90", false)];

/// Quad groups that drive one side each, outp against outn, as mirror images.
const MIRRORS: [(&str, &str); 2] = [("xq1", "xq2"), ("xq3", "xq4")];

/// The ports of the two tails of one cell.
const TAILS: [&str; 2] = ["t1", "t2"];

pub const DEVICE_GROUPS: &str = "device groups";
pub const BOTH_CELLS: &str = "the two cells";
pub const BOTH_OUTPUTS: &str = "outp and outn";

/// A piece of a Gilbert cell in the core's coordinates: g0 shifted up by `offset`, g90
/// shifted and mirrored about the x axis.
fn place(piece: &Piece, offset: i32, upper: bool) -> Piece {
    let point = |(x, y): (i32, i32)| {
        if upper {
            (x, y + offset)
        } else {
            (x, -(y + offset))
        }
    };
    Piece::new(piece.layer, point(piece.from), point(piece.to))
}

fn collinear(a: &Piece, b: &Piece) -> bool {
    a.layer == b.layer
        && ((a.from.1 == a.to.1 && b.from.1 == b.to.1 && a.from.1 == b.from.1)
            || (a.from.0 == a.to.0 && b.from.0 == b.to.0 && a.from.0 == b.from.0))
}

/// `first` and then `second`, which must start where `first` ends. Neighbours on one line of
/// one metal become one piece, and a piece that comes to nothing is dropped, so that a cell's
/// bar that the core's lead runs on along, or back over, is counted once.
pub fn join(first: &[Piece], second: &[Piece]) -> Result<Vec<Piece>> {
    if let (Some(end), Some(start)) = (first.last(), second.first()) {
        if end.to != start.from {
            return Err(GenError::Layout(format!(
                "a path ends at {:?} and the next starts at {:?}",
                end.to, start.from
            )));
        }
    }
    let mut pieces: Vec<Piece> = first.iter().chain(second).copied().collect();
    while let Some(index) = pieces
        .windows(2)
        .position(|pair| collinear(&pair[0], &pair[1]))
    {
        let (a, b) = (pieces[index], pieces[index + 1]);
        pieces.splice(index..index + 2, [Piece::new(a.layer, a.from, b.to)]);
        if a.from == b.to {
            pieces.remove(index);
        }
    }
    Ok(pieces)
}

/// A plan's name as one word: its first word, then the rest joined by underscores
/// (lload LA to lload.LA).
fn word(name: &str) -> String {
    let mut words = name.split_whitespace();
    let first = words.next().unwrap_or_default().to_string();
    let rest: Vec<&str> = words.collect();
    if rest.is_empty() {
        first
    } else {
        format!("{first}.{}", rest.join("_"))
    }
}

/// A device group as one word (xq1 and xq2 to xq1+xq2).
fn group_word(group: &str) -> String {
    group.split(" and ").collect::<Vec<_>>().join("+")
}

/// A path of the core from a device group of one cell to a spiral terminal.
struct Joined {
    cell: &'static str,
    group: String,
    port: String,
    /// the place of the core's path among those that leave this port
    index: usize,
    spiral: String,
    path: NetPath,
}

/// The core's wiring for the wire-inductance check: every path from a device group of a
/// Gilbert cell to a spiral terminal, the cell's own path from `cell_paths` placed as the
/// core places the cell and joined to the core's path from the cell's port, then the core's
/// paths that leave no cell as they are. Paths from device groups are compared within a
/// cell, between the cells, and outp against outn.
pub fn wiring(plan: &CorePlan, cell_paths: &[PortPath]) -> Result<Wiring> {
    let mut joined: Vec<Joined> = Vec::new();
    let mut wiring = Wiring::default();
    for core_path in &plan.paths {
        let words: Vec<&str> = core_path.from.split_whitespace().collect();
        let cell = words
            .first()
            .and_then(|w| CELLS.iter().find(|(c, _)| c == w));
        let Some(&(cell, upper)) = cell else {
            wiring.paths.push(NetPath {
                net: core_path.net.clone(),
                from: word(&core_path.from),
                to: word(&core_path.to),
                pieces: core_path.pieces.clone(),
            });
            continue;
        };
        let [_, port] = words[..] else {
            return Err(GenError::Layout(format!(
                "the core's path from {} to {} starts on {cell} but names other than one port",
                core_path.from, core_path.to
            )));
        };
        let groups: Vec<&PortPath> = cell_paths.iter().filter(|p| p.port == port).collect();
        if groups.is_empty() {
            return Err(GenError::Layout(format!(
                "the core's path from {} to {} leaves a port that no path of the cell reaches",
                core_path.from, core_path.to
            )));
        }
        let index = joined
            .iter()
            .filter(|j| j.cell == cell && j.port == port && j.group == groups[0].group)
            .count();
        for group in groups {
            let placed: Vec<Piece> = group
                .path
                .pieces
                .iter()
                .map(|piece| place(piece, plan.gilbert_offset, upper))
                .collect();
            let pieces = join(&placed, &core_path.pieces).map_err(|error| {
                GenError::Layout(format!(
                    "{cell} {} to {}: {error}",
                    group.path.label, core_path.to
                ))
            })?;
            let path = NetPath {
                net: core_path.net.clone(),
                from: format!("{cell}.{}", group_word(&group.group)),
                to: word(&core_path.to),
                pieces,
            };
            joined.push(Joined {
                cell,
                group: group.group.clone(),
                port: port.to_string(),
                index,
                spiral: core_path
                    .to
                    .split_whitespace()
                    .next()
                    .unwrap_or_default()
                    .into(),
                path,
            });
        }
    }
    for (cell, _) in CELLS {
        for path in cell_paths {
            if !joined
                .iter()
                .any(|j| j.cell == cell && j.group == path.group && j.port == path.port)
            {
                return Err(GenError::Layout(format!(
                    "no path of the core leaves {cell} {}, which {} reaches",
                    path.port, path.path.label
                )));
            }
        }
    }

    let mut pair = |kind: &str, label: String, first: &Joined, second: &Joined| {
        wiring.pairings.push(Pairing {
            kind: kind.into(),
            label,
            first: first.path.label(),
            second: second.path.label(),
        });
    };

    // device groups of one cell to one terminal, and the two tails of one cell
    for (index, a) in joined.iter().enumerate() {
        for b in &joined[index + 1..] {
            if a.cell != b.cell || a.index != b.index {
                continue;
            }
            if a.port == b.port {
                pair(
                    DEVICE_GROUPS,
                    format!("{} {} to {}", a.cell, a.port, a.spiral),
                    a,
                    b,
                );
            } else if TAILS.contains(&a.port.as_str()) && TAILS.contains(&b.port.as_str()) {
                pair(
                    DEVICE_GROUPS,
                    format!("{} {} and {}", a.cell, a.port, b.port),
                    a,
                    b,
                );
            }
        }
    }

    // one device group in each cell
    for a in joined.iter().filter(|j| j.cell == CELLS[0].0) {
        for b in joined.iter().filter(|j| j.cell == CELLS[1].0) {
            if (&a.group, &a.port, a.index) == (&b.group, &b.port, b.index) {
                let spiral = if a.spiral == b.spiral {
                    format!(" to {}", a.spiral)
                } else {
                    String::new()
                };
                let label = format!(
                    "{} {}{spiral} in {} and {}",
                    group_word(&a.group),
                    a.port,
                    a.cell,
                    b.cell
                );
                pair(BOTH_CELLS, label, a, b);
            }
        }
    }

    // mirror images, outp against outn
    for a in joined.iter().filter(|j| j.port == "outp") {
        for b in joined.iter().filter(|j| j.port == "outn") {
            let mirrored = MIRRORS.contains(&(a.group.as_str(), b.group.as_str()));
            if mirrored && a.cell == b.cell && a.index == b.index {
                let label = format!(
                    "{} {} outp and {} outn to {}",
                    a.cell, a.group, b.group, a.spiral
                );
                pair(BOTH_OUTPUTS, label, a, b);
            }
        }
    }

    let mut paths: Vec<NetPath> = joined.into_iter().map(|j| j.path).collect();
    paths.append(&mut wiring.paths);
    wiring.paths = paths;
    Ok(wiring)
}
