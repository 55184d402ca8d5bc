use crate::error::{Result, SpiralError};
use crate::geometry::{grid_fix, min_diameter_um, Geometry, SpiralKind};

const PCELL_STEP_UM: f64 = 0.01;

fn um(nm: i64) -> f64 {
    nm as f64 / 1000.0
}

/// KLayout rounds PCell coordinates to the 1 nm database unit.
fn to_nm(um: f64) -> i64 {
    (um / 0.001 + 0.5).floor() as i64
}

/// w, s and d as the PCell holds them after snapping, d raised to the PCell's minimum.
struct Drawn {
    width: f64,
    space: f64,
    diameter: f64,
    turns: u32,
}

impl Drawn {
    fn of(geometry: &Geometry) -> Drawn {
        let width = grid_fix(um(geometry.width_nm) * 0.5) * 2.0;
        let space = grid_fix(um(geometry.space_nm));
        let asked = grid_fix(um(geometry.diameter_nm) * 0.5) * 2.0;
        let minimum = min_diameter_um(width, space, geometry.turns);
        Drawn {
            width,
            space,
            diameter: if asked < minimum { minimum } else { asked },
            turns: geometry.turns,
        }
    }
}

/// The d that the PCell draws for `geometry`, after it snaps w, s and d and raises d to its
/// minimum for the given w, s and nr_r.
pub fn drawn_diameter_nm(geometry: &Geometry) -> i64 {
    to_nm(Drawn::of(geometry).diameter)
}

/// The d that the kit's KLayout LVS deck extracts from the PCell drawn for `geometry`.
///
/// The deck takes the width of the spiral's bounding box and subtracts 2 (nr_r - 1) s and
/// 2 nr_r w, where w and s are the smallest width and space that it measures on TopMetal2.
/// The PCell rounds each turn's straight sides to its grid, so the space between the
/// diagonal sides of two turns is often a few nm under the drawn s, and d then grows by
/// 2 (nr_r - 1) times the difference.
///
/// Where the PCell raises d to a minimum that is an odd multiple of 5 nm, its vertices fall
/// on half nanometres and the deck's value may differ from this one by up to about 20 nm,
/// well inside the deck's 5 percent tolerance on d.
pub fn measured_diameter_nm(geometry: &Geometry) -> Result<i64> {
    if geometry.turns == 0 {
        return Err(SpiralError::Geometry("a spiral of no turns".into()));
    }
    if geometry.kind == SpiralKind::Inductor3 && geometry.turns % 2 == 1 {
        return Err(SpiralError::Geometry(format!(
            "inductor3 with nr_r = {}: the PCell draws touching turns for an odd count, and the deck measures s = 0",
            geometry.turns
        )));
    }
    let drawn = Drawn::of(geometry);
    let (width, space) = (drawn.width, drawn.space);
    let corner = grid_fix(width * 0.4143) + PCELL_STEP_UM;
    let octagon_ratio = 2.0 * (1.0 + 2f64.sqrt());

    // half the straight side of each turn's inner octagon, from the innermost out
    let mut diameter = drawn.diameter;
    let mut outer = diameter;
    let mut sides = Vec::new();
    for _ in 0..drawn.turns {
        sides.push(grid_fix(diameter / octagon_ratio));
        outer = diameter;
        diameter += 2.0 * (space + width + PCELL_STEP_UM);
    }
    let extent = 2 * to_nm((outer + 2.0 * width) / 2.0);

    let mut measured_space = to_nm(space);
    for pair in sides.windows(2) {
        let gap = (pair[1] + space - pair[0] - corner) / 2f64.sqrt();
        measured_space = measured_space.min(to_nm(gap));
    }

    let turns = drawn.turns as i64;
    let measured = extent - 2 * (turns - 1) * measured_space - 2 * turns * to_nm(width);
    Ok(measured.max(0))
}

#[cfg(test)]
mod tests {
    use super::*;

    // built field by field, so that the probe's off-grid geometries stay expressible
    fn geometry(kind: SpiralKind, w: i64, s: i64, d: i64, turns: u32) -> Geometry {
        Geometry {
            kind,
            width_nm: w,
            space_nm: s,
            diameter_nm: d,
            turns,
        }
    }

    fn measured(kind: SpiralKind, w: i64, s: i64, d: i64, turns: u32) -> i64 {
        measured_diameter_nm(&geometry(kind, w, s, d, turns)).unwrap()
    }

    #[test]
    fn default_geometry_measures_as_drawn() {
        let default = geometry(SpiralKind::Inductor2, 2000, 2100, 14760, 1);
        assert_eq!(drawn_diameter_nm(&default), 14760);
        assert_eq!(measured_diameter_nm(&default).unwrap(), 14760);
        assert_eq!(measured(SpiralKind::Inductor2, 2000, 2100, 15480, 1), 15480);
    }

    #[test]
    fn d_under_the_minimum_measures_the_minimum() {
        // the probe's PCell: asked for d = 40 um, the deck reported 50.6 um
        let probe = geometry(SpiralKind::Inductor2, 5000, 2100, 40000, 2);
        assert_eq!(drawn_diameter_nm(&probe), 50585);
        assert_eq!(measured_diameter_nm(&probe).unwrap(), 50612);
        assert_eq!(measured(SpiralKind::Inductor2, 2000, 2100, 1000, 1), 14760);
        assert_eq!(measured(SpiralKind::Inductor2, 2000, 2100, 14750, 1), 14760);
    }

    #[test]
    fn values_extracted_by_the_kit_deck() {
        let cases = [
            (SpiralKind::Inductor2, 2000, 2100, 30000, 2, 30020),
            (SpiralKind::Inductor2, 4000, 2100, 50000, 2, 50026),
            (SpiralKind::Inductor2, 3000, 2000, 40000, 3, 57724),
            (SpiralKind::Inductor2, 2000, 2100, 20000, 3, 45582),
            (SpiralKind::Inductor2, 4000, 3000, 60000, 4, 80052),
            (SpiralKind::Inductor3, 2000, 2100, 1000, 2, 25866),
        ];
        for (kind, w, s, d, turns, deck) in cases {
            assert_eq!(
                measured(kind, w, s, d, turns),
                deck,
                "{kind:?} {w} {s} {d} {turns}"
            );
        }
    }

    #[test]
    fn odd_inductor3_is_refused() {
        for turns in [1, 3] {
            let spiral = geometry(SpiralKind::Inductor3, 2000, 2100, 30000, turns);
            let error = measured_diameter_nm(&spiral).unwrap_err().to_string();
            assert!(error.contains("odd count"), "{error}");
        }
    }
}
