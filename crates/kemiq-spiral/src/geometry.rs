use std::fmt;

use crate::error::{Result, SpiralError};

/// The kit's two octagonal spiral PCells.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum SpiralKind {
    /// inductor2: two terminals LA and LB, device name `inductor`
    Inductor2,
    /// inductor3: centre-tapped, terminals LA, LB and LC, device name `inductor3`
    Inductor3,
}

impl SpiralKind {
    pub fn pcell(self) -> &'static str {
        match self {
            SpiralKind::Inductor2 => "inductor2",
            SpiralKind::Inductor3 => "inductor3",
        }
    }

    /// Device name in netlists, as the kit's LVS deck extracts it.
    pub fn device(self) -> &'static str {
        match self {
            SpiralKind::Inductor2 => "inductor",
            SpiralKind::Inductor3 => "inductor3",
        }
    }

    /// The PCell's own smallest number of turns.
    pub fn min_turns(self) -> u32 {
        match self {
            SpiralKind::Inductor2 => 1,
            SpiralKind::Inductor3 => 2,
        }
    }

    /// Turn counts that the PCell draws as a working spiral, smallest first.
    ///
    /// inductor3 with an odd count draws its last crossing into empty space and lays its
    /// bottom crossing over the centre-tap bar, so only even counts are allowed.
    pub fn turn_counts(self) -> impl Iterator<Item = u32> {
        (self.min_turns()..=MAX_TURNS)
            .filter(move |turns| self == SpiralKind::Inductor2 || turns % 2 == 0)
    }
}

/// The layout grid of the kit.
pub const GRID_NM: i64 = 5;
/// The PCell's own minimum width (its Wmin).
pub const MIN_WIDTH_NM: i64 = 2000;
/// The PCell's own minimum space (its Smin).
pub const MIN_SPACE_NM: i64 = 2100;
/// The kit's DRC asks for slits (Slt.c) in a one-turn spiral of w = 30 um.
pub const MAX_WIDTH_NM: i64 = 20_000;
pub const MAX_SPACE_NM: i64 = 30_000;
pub const MAX_DIAMETER_NM: i64 = 400_000;
pub const MAX_TURNS: u32 = 8;

/// Length of each terminal lead that the PCell draws, from the pin centre to the spiral's
/// outer edge.
pub const LEAD_NM: i64 = 30_000;

/// The PCell's extra 10 nm between turns (its local `grid`).
const TURN_EXTRA_NM: i64 = 10;

/// PCell parameters of one spiral, lengths in nm so that the 5 nm grid is exact.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Geometry {
    pub kind: SpiralKind,
    pub width_nm: i64,
    pub space_nm: i64,
    /// The PCell's d, the inner diameter as drawn.
    pub diameter_nm: i64,
    pub turns: u32,
}

impl Geometry {
    /// A geometry that the kit's PCell draws as asked, on the 5 nm grid, with 0, 45 and
    /// 90 degree edges only.
    ///
    /// The PCell rounds w and d down to 10 nm and s down to 5 nm, draws s/2 where
    /// inductor2 has one or two turns, and raises d below its minimum to a value that may
    /// be an odd multiple of 5 nm, whose half is off the grid.
    pub fn new(
        kind: SpiralKind,
        width_nm: i64,
        space_nm: i64,
        diameter_nm: i64,
        turns: u32,
    ) -> Result<Geometry> {
        let refuse = |reason: String| {
            Err(SpiralError::Geometry(format!(
                "{} with w = {width_nm} nm, s = {space_nm} nm, d = {diameter_nm} nm, nr_r = {turns}: {reason}",
                kind.pcell()
            )))
        };

        // turns
        if turns < kind.min_turns() {
            return refuse(format!(
                "nr_r is under the PCell's minimum of {}",
                kind.min_turns()
            ));
        }
        if turns > MAX_TURNS {
            return refuse(format!("nr_r is over the model's maximum of {MAX_TURNS}"));
        }
        if kind == SpiralKind::Inductor3 && turns % 2 == 1 {
            return refuse("inductor3 needs an even nr_r, because with an odd one the PCell shorts its centre-tap bar to a crossing".into());
        }

        // width
        if width_nm < MIN_WIDTH_NM {
            return refuse(format!(
                "w is under the PCell's minimum of {MIN_WIDTH_NM} nm"
            ));
        }
        if width_nm > MAX_WIDTH_NM {
            return refuse(format!(
                "w is over the maximum of {MAX_WIDTH_NM} nm, kept short of the 30 um at which the kit's DRC asks for slits"
            ));
        }
        if width_nm % 10 != 0 {
            return refuse(format!(
                "w is not a multiple of 10 nm, and the PCell would draw w = {} nm",
                width_nm - width_nm.rem_euclid(10)
            ));
        }
        let underpass = !(kind == SpiralKind::Inductor2 && turns == 1);
        if underpass && topvia2_margin_nm(width_nm) < MIN_TOPVIA2_MARGIN_NM {
            return refuse(format!(
                "the PCell's {0} x {0} TopVia2 arrays leave {1} nm of the strip on each side, under the {MIN_TOPVIA2_MARGIN_NM} nm that its upper crossing landings need for the 0.5 um enclosure (TV2.c, TV2.d)",
                topvia2_per_side(width_nm),
                topvia2_margin_nm(width_nm)
            ));
        }

        // space
        if space_nm < MIN_SPACE_NM {
            return refuse(format!(
                "s is under the PCell's minimum of {MIN_SPACE_NM} nm"
            ));
        }
        if space_nm > MAX_SPACE_NM {
            return refuse(format!(
                "s is over the model's maximum of {MAX_SPACE_NM} nm"
            ));
        }
        if space_nm % GRID_NM != 0 {
            return refuse(format!(
                "s is off the {GRID_NM} nm grid, and the PCell would draw s = {} nm",
                space_nm - space_nm.rem_euclid(GRID_NM)
            ));
        }
        if kind == SpiralKind::Inductor2 && turns <= 2 && space_nm % 10 != 0 {
            return refuse(
                "s is not a multiple of 10 nm, and the PCell draws s/2 off the 5 nm grid".into(),
            );
        }

        // diameter
        if diameter_nm % 10 != 0 {
            return refuse(format!(
                "d is not a multiple of 10 nm, and the PCell would draw d = {} nm",
                diameter_nm - diameter_nm.rem_euclid(10)
            ));
        }
        let min_diameter = min_diameter_nm(width_nm, space_nm, turns);
        if diameter_nm < min_diameter {
            return refuse(format!(
                "d is under the PCell's minimum of {min_diameter} nm for this w, s and nr_r, which the PCell would draw instead"
            ));
        }
        if diameter_nm > MAX_DIAMETER_NM {
            return refuse(format!(
                "d is over the model's maximum of {MAX_DIAMETER_NM} nm"
            ));
        }

        Ok(Geometry {
            kind,
            width_nm,
            space_nm,
            diameter_nm,
            turns,
        })
    }

    /// The PCell's default geometry: w = 2 um, s = 2.1 um, the smallest d and turns.
    pub fn kit_default(kind: SpiralKind) -> Geometry {
        let turns = kind.min_turns();
        let diameter_nm = match kind {
            SpiralKind::Inductor2 => 15_480,
            SpiralKind::Inductor3 => 25_840,
        };
        Geometry::new(kind, MIN_WIDTH_NM, MIN_SPACE_NM, diameter_nm, turns)
            .expect("the kit's default geometry is allowed")
    }

    pub fn width_m(&self) -> f64 {
        self.width_nm as f64 * 1e-9
    }

    pub fn space_m(&self) -> f64 {
        self.space_nm as f64 * 1e-9
    }

    pub fn diameter_m(&self) -> f64 {
        self.diameter_nm as f64 * 1e-9
    }

    /// Outer diameter of the last turn, flat to flat, as drawn.
    pub fn outer_diameter_nm(&self) -> i64 {
        let turns = i64::from(self.turns);
        self.diameter_nm
            + 2 * turns * self.width_nm
            + 2 * (turns - 1) * (self.space_nm + TURN_EXTRA_NM)
    }

    /// Area of the IND marker octagon, which the PCell draws 30 um clear of the turns.
    pub fn footprint_m2(&self) -> f64 {
        let turns = i64::from(self.turns);
        let across_nm = self.diameter_nm
            + 2 * turns * (self.space_nm + self.width_nm + TURN_EXTRA_NM)
            - 2 * self.space_nm
            + 2 * LEAD_NM;
        let across = across_nm as f64 * 1e-3;
        let side = grid_fix(across / (2.0 * (1.0 + std::f64::consts::SQRT_2))) * 2.0;
        let corner = (across - side) / 2.0;
        (across * across - 2.0 * corner * corner) * 1e-12
    }

    /// Whether the PCell draws TopMetal1 and TopVia2 for this spiral.
    pub fn has_underpass(&self) -> bool {
        !(self.kind == SpiralKind::Inductor2 && self.turns == 1)
    }

    /// TopVia2 cuts per side of each via array that the PCell draws.
    pub fn topvia2_per_side(&self) -> u32 {
        topvia2_per_side(self.width_nm)
    }

    /// Via arrays on the path from LA to LB: one at each lead and two at each crossing.
    pub fn topvia2_sites(&self) -> u32 {
        if self.has_underpass() {
            2 * self.turns
        } else {
            0
        }
    }

    /// The PCell parameters as KLayout takes them.
    pub fn pcell_parameters(&self) -> [(&'static str, String); 4] {
        [
            ("w", micrometres(self.width_nm)),
            ("s", micrometres(self.space_nm)),
            ("d", micrometres(self.diameter_nm)),
            ("nr_r", self.turns.to_string()),
        ]
    }

    /// The instance parameters of a netlist line, lengths in metres.
    pub fn spice_parameters(&self) -> String {
        format!(
            "w={} s={} d={} nr_r={}",
            metres(self.width_nm),
            metres(self.space_nm),
            metres(self.diameter_nm),
            self.turns
        )
    }
}

impl fmt::Display for Geometry {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            f,
            "{} w = {} um, s = {} um, d = {} um, nr_r = {}",
            self.kind.pcell(),
            self.width_nm as f64 / 1000.0,
            self.space_nm as f64 / 1000.0,
            self.diameter_nm as f64 / 1000.0,
            self.turns
        )
    }
}

/// The PCell's smallest d for a width, space and turn count (its `inductor_minD`), in nm.
///
/// The arithmetic is the PCell's own, in micrometres and in the same order, so that its
/// rounding to the 5 nm grid gives the same result.
pub fn min_diameter_nm(width_nm: i64, space_nm: i64, turns: u32) -> i64 {
    let min = min_diameter_um(pcell_width(width_nm), pcell_space(space_nm), turns);
    (min * 1000.0).round() as i64
}

/// The PCell's inductor_minD in um, from w and s as the PCell holds them.
pub(crate) fn min_diameter_um(w: f64, s: f64, turns: u32) -> f64 {
    let sqrt2 = std::f64::consts::SQRT_2;
    let grid = 0.01;
    match turns {
        0 => 0.0,
        1 => grid_fix((s + w + w) * (1.0 + sqrt2) / 2.0 + grid * 2.0) * 2.0,
        2 => grid_fix(
            (grid_fix(w / sqrt2 + s / 2.0) + grid_fix(s * 0.4143) + 0.02 + w) * 2.0 * (1.0 + sqrt2)
                + 0.01,
        ),
        _ => grid_fix(
            ((grid_fix(w / sqrt2 + s / 2.0) + grid_fix(s * 0.4143)) * 2.0 + 2.0 * s + 4.0 * w)
                * (1.0 + sqrt2),
        ),
    }
}

/// TopVia2 cuts per side of each via array: the PCell's round((w + 0.06)/1.96 - 0.5).
///
/// Python rounds halves to even, and several on-grid widths (3.86, 5.82, 7.78 um and on)
/// land on a half within the last bit, so the arithmetic follows the PCell's exactly.
pub fn topvia2_per_side(width_nm: i64) -> u32 {
    let w = pcell_width(width_nm);
    ((w + 0.06) / 1.96 - 0.5).round_ties_even().max(0.0) as u32
}

/// Strip left beside a via array, beyond the PCell's 0.5 um, on each side:
/// (w - 0.9 n - 1.06 (n - 1) - 1)/2 for n cuts per side.
pub fn topvia2_margin_nm(width_nm: i64) -> i64 {
    let per_side = i64::from(topvia2_per_side(width_nm));
    (width_nm - 900 * per_side - 1060 * (per_side - 1) - 1000) / 2
}

/// The PCell places the via arrays of each crossing's upper landing 20 nm low, so the
/// enclosure there is 0.5 um less 20 nm plus the margin.
pub const MIN_TOPVIA2_MARGIN_NM: i64 = 20;

/// The smallest allowed width at which the PCell puts at least `per_side` TopVia2 per side.
pub fn min_width_for_topvia2(per_side: u32) -> Option<i64> {
    (MIN_WIDTH_NM..=MAX_WIDTH_NM).step_by(10).find(|width| {
        topvia2_per_side(*width) >= per_side && topvia2_margin_nm(*width) >= MIN_TOPVIA2_MARGIN_NM
    })
}

pub(crate) fn grid_fix(x: f64) -> f64 {
    (x * 200.0 + 0.001).floor() * 0.005
}

/// w or d as the PCell holds it, GridFix(w/2)*2 in micrometres.
fn pcell_width(nm: i64) -> f64 {
    (nm.div_euclid(10) as f64 * 0.005) * 2.0
}

fn pcell_space(nm: i64) -> f64 {
    nm.div_euclid(GRID_NM) as f64 * 0.005
}

fn micrometres(nm: i64) -> String {
    format!("{}.{:03}u", nm / 1000, nm % 1000)
}

/// A positive length in nm written in metres without rounding, 3860 as 3.86e-6.
fn metres(nm: i64) -> String {
    let digits = nm.to_string();
    let exponent = digits.len() as i64 - 10;
    let (lead, rest) = digits.split_at(1);
    let rest = rest.trim_end_matches('0');
    if rest.is_empty() {
        format!("{lead}e{exponent}")
    } else {
        format!("{lead}.{rest}e{exponent}")
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn reason(result: Result<Geometry>) -> String {
        match result {
            Err(SpiralError::Geometry(reason)) => reason,
            other => panic!("expected a geometry error, got {other:?}"),
        }
    }

    #[test]
    fn kit_defaults_are_allowed() {
        let two = Geometry::kit_default(SpiralKind::Inductor2);
        assert_eq!(
            (two.width_nm, two.space_nm, two.diameter_nm, two.turns),
            (2000, 2100, 15_480, 1)
        );
        let three = Geometry::kit_default(SpiralKind::Inductor3);
        assert_eq!((three.diameter_nm, three.turns), (25_840, 2));
    }

    #[test]
    fn minimum_diameter_follows_the_pcell() {
        // inductor_minD(2, 2.1, nr) by hand: 14.76, 25.84 and 45.53 um
        assert_eq!(min_diameter_nm(2000, 2100, 1), 14_760);
        assert_eq!(min_diameter_nm(2000, 2100, 2), 25_840);
        assert_eq!(min_diameter_nm(2000, 2100, 3), 45_530);
        // the probe's case, which the PCell raised to an odd multiple of 5 nm
        assert_eq!(min_diameter_nm(5000, 2100, 2), 50_585);
    }

    #[test]
    fn refuses_just_past_each_limit() {
        use SpiralKind::*;
        let cases = [
            (Inductor2, 1990, 2100, 30_000, 1, "w is under"),
            (Inductor2, 1995, 2100, 30_000, 1, "w is under"),
            (Inductor2, 20_010, 2100, 300_000, 1, "w is over"),
            (Inductor2, 3890, 2100, 60_000, 2, "leave 15 nm"),
            (Inductor3, 3860, 2100, 80_000, 2, "leave 0 nm"),
            (Inductor2, 5830, 2100, 80_000, 3, "leave 5 nm"),
            (Inductor2, 2005, 2100, 30_000, 1, "would draw w = 2000 nm"),
            (Inductor2, 2000, 2095, 30_000, 1, "s is under"),
            (Inductor2, 2000, 30_005, 90_000, 1, "s is over"),
            (Inductor2, 2000, 2102, 30_000, 3, "off the 5 nm grid"),
            (Inductor2, 2000, 2105, 30_000, 1, "draws s/2"),
            (Inductor2, 2000, 2105, 30_000, 2, "draws s/2"),
            (Inductor2, 2000, 2100, 30_005, 1, "would draw d = 30000 nm"),
            (
                Inductor2,
                2000,
                2100,
                14_750,
                1,
                "under the PCell's minimum of 14760",
            ),
            (Inductor2, 5000, 2100, 40_000, 2, "minimum of 50585"),
            (Inductor2, 2000, 2100, 400_010, 1, "d is over"),
            (Inductor2, 2000, 2100, 30_000, 0, "nr_r is under"),
            (Inductor2, 2000, 2100, 300_000, 9, "nr_r is over"),
            (Inductor3, 2000, 2100, 30_000, 1, "nr_r is under"),
            (Inductor3, 2000, 2100, 60_000, 3, "even nr_r"),
        ];
        for (kind, w, s, d, turns, expected) in cases {
            let text = reason(Geometry::new(kind, w, s, d, turns));
            assert!(
                text.contains(expected),
                "{kind:?} {w} {s} {d} {turns}: {text}"
            );
            assert!(
                text.contains(&format!("w = {w} nm")) && text.contains(&format!("nr_r = {turns}")),
                "{text}"
            );
        }
    }

    #[test]
    fn allows_each_limit_itself() {
        use SpiralKind::*;
        for (kind, w, s, d, turns) in [
            (Inductor2, 2000, 2100, 14_760, 1),
            (Inductor2, 20_000, 30_000, 400_000, 1),
            (Inductor2, 3860, 2100, 30_000, 1),
            (Inductor2, 3900, 2100, 60_000, 2),
            (Inductor3, 5860, 2100, 80_000, 2),
            (Inductor2, 2000, 2105, 46_000, 3),
            (Inductor2, 5000, 2100, 50_590, 2),
            (Inductor2, 2000, 2100, 200_000, MAX_TURNS),
            (Inductor3, 2000, 2105, 100_000, 4),
            (Inductor3, 2000, 2100, 200_000, MAX_TURNS),
        ] {
            assert!(
                Geometry::new(kind, w, s, d, turns).is_ok(),
                "{kind:?} {w} {s} {d} {turns}"
            );
        }
    }

    #[test]
    fn topvia2_count_follows_the_pcell_at_halves() {
        // Python's round() of the PCell's float: 1.5 -> 2, 2.5 -> 2, 4.500000000000001 -> 5
        for (width, expected) in [
            (2000, 1),
            (3850, 1),
            (3860, 2),
            (5820, 2),
            (5830, 3),
            (9740, 5),
            (19_540, 9),
        ] {
            assert_eq!(topvia2_per_side(width), expected, "w = {width} nm");
        }
        assert_eq!(min_width_for_topvia2(1), Some(2000));
        assert_eq!(min_width_for_topvia2(2), Some(3900));
        assert_eq!(min_width_for_topvia2(3), Some(5860));
        assert_eq!(
            (
                topvia2_margin_nm(2000),
                topvia2_margin_nm(3860),
                topvia2_margin_nm(3900)
            ),
            (50, 0, 20)
        );
        assert_eq!(min_width_for_topvia2(100), None);
    }

    #[test]
    fn footprint_is_the_marker_octagon() {
        // by hand: 79.5 um across, sides of 32.92 um and corners of 23.29 um
        let default = Geometry::kit_default(SpiralKind::Inductor2);
        let expected = 79.5f64.powi(2) - 2.0 * 23.29f64.powi(2);
        assert!(
            (default.footprint_m2() * 1e12 - expected).abs() < 1e-6,
            "{}",
            default.footprint_m2()
        );
        assert_eq!(default.outer_diameter_nm(), 19_480);
    }

    #[test]
    fn parameters_in_both_forms() {
        let geometry = Geometry::new(SpiralKind::Inductor3, 3900, 2100, 80_000, 4).unwrap();
        let pcell = geometry.pcell_parameters();
        assert_eq!(pcell[0], ("w", "3.900u".to_string()));
        assert_eq!(pcell[2], ("d", "80.000u".to_string()));
        assert_eq!(
            geometry.spice_parameters(),
            "w=3.9e-6 s=2.1e-6 d=8e-5 nr_r=4"
        );
        assert_eq!(geometry.topvia2_sites(), 8);
        assert!(!Geometry::kit_default(SpiralKind::Inductor2).has_underpass());
    }
}
