use std::collections::BTreeSet;
use std::f64::consts::{FRAC_1_SQRT_2, FRAC_PI_4, PI};
use std::fmt::Write as _;

use crate::error::{Result, SpiralError};
use crate::geometry::Geometry;
use crate::model::{OCTAGON_SIDE, TURN_EXTRA};
use crate::stack::VACUUM_PERMEABILITY;

const MU0_OVER_4PI: f64 = VACUUM_PERMEABILITY / (4.0 * PI);

/// Largest departure, in radians, of a filament from a multiple of 45 degrees.
const HEADING_TOLERANCE: f64 = 1e-9;

/// Unit vectors of the eight headings, counter-clockwise from +x.
const HEADINGS: [(f64, f64); 8] = [
    (1.0, 0.0),
    (FRAC_1_SQRT_2, FRAC_1_SQRT_2),
    (0.0, 1.0),
    (-FRAC_1_SQRT_2, FRAC_1_SQRT_2),
    (-1.0, 0.0),
    (-FRAC_1_SQRT_2, -FRAC_1_SQRT_2),
    (0.0, -1.0),
    (FRAC_1_SQRT_2, -FRAC_1_SQRT_2),
];

/// A spiral whose octagon is centred at `centre_nm` in the layout.
///
/// Only the turns count: the leads, and the crossings and underpasses of a spiral of more
/// than one turn, are left out, and each turn is a closed octagon along its centre line.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct PlacedSpiral {
    pub geometry: Geometry,
    pub centre_nm: (i64, i64),
}

impl PlacedSpiral {
    pub fn new(geometry: Geometry, centre_nm: (i64, i64)) -> PlacedSpiral {
        PlacedSpiral {
            geometry,
            centre_nm,
        }
    }

    /// Flat-to-flat size of each turn's centre line, innermost first, in metres.
    ///
    /// Turn k measures d + w + 2k(w + s + 10 nm), the octagon whose perimeter the model
    /// sums for the length of the turns.
    pub fn turn_sizes(&self) -> Vec<f64> {
        let w = self.geometry.width_m();
        let pitch = w + self.geometry.space_m() + TURN_EXTRA;
        (0..self.geometry.turns)
            .map(|turn| self.geometry.diameter_m() + w + 2.0 * f64::from(turn) * pitch)
            .collect()
    }

    /// The centre lines of the turns as straight filaments, eight to a turn, each turn
    /// counter-clockwise so that all carry the same current in the same sense.
    ///
    /// The octagons have their flats on the x and y axes through the centre.
    pub fn filaments(&self) -> Vec<Filament> {
        let (x, y) = self.centre_m();
        let mut filaments = Vec::with_capacity(8 * self.geometry.turns as usize);
        for size in self.turn_sizes() {
            let apothem = size / 2.0;
            let corners = octagon(apothem);
            for side in 0..8 {
                let (start, end) = (corners[side], corners[(side + 1) % 8]);
                filaments.push(Filament {
                    start: (x + start.0, y + start.1),
                    end: (x + end.0, y + end.1),
                });
            }
        }
        filaments
    }

    pub fn centre_distance_m(&self, other: &PlacedSpiral) -> f64 {
        let (dx, dy) = self.offset_nm(other);
        dx.hypot(dy) * 1e-9
    }

    /// Edge-to-edge distance of the outer octagons, negative by the overlap where they
    /// overlap, in metres.
    pub fn gap_m(&self, other: &PlacedSpiral) -> f64 {
        // in nm, so that octagons that touch flat to flat on the grid give exactly zero
        let offset = self.offset_nm(other);
        // the set of offsets at which the outer octagons touch is itself a regular octagon
        let apothem =
            (self.geometry.outer_diameter_nm() + other.geometry.outer_diameter_nm()) as f64 / 2.0;
        let reach = HEADINGS
            .iter()
            .map(|normal| dot(offset, *normal))
            .fold(f64::NEG_INFINITY, f64::max);
        if reach < apothem {
            return (reach - apothem) * 1e-9;
        }
        let corners = octagon(apothem);
        (0..8)
            .map(|side| point_to_segment(offset, corners[side], corners[(side + 1) % 8]))
            .fold(f64::INFINITY, f64::min)
            * 1e-9
    }

    fn centre_m(&self) -> (f64, f64) {
        (
            self.centre_nm.0 as f64 * 1e-9,
            self.centre_nm.1 as f64 * 1e-9,
        )
    }

    fn offset_nm(&self, other: &PlacedSpiral) -> (f64, f64) {
        (
            other.centre_nm.0 as f64 - self.centre_nm.0 as f64,
            other.centre_nm.1 as f64 - self.centre_nm.1 as f64,
        )
    }
}

/// Corners of a regular octagon of the given apothem about the origin, flats on the axes,
/// counter-clockwise from the lower corner of the flat on +x.
fn octagon(apothem: f64) -> [(f64, f64); 8] {
    let (a, t) = (apothem, apothem * OCTAGON_SIDE);
    [
        (a, -t),
        (a, t),
        (t, a),
        (-t, a),
        (-a, t),
        (-a, -t),
        (-t, -a),
        (t, -a),
    ]
}

/// A straight current filament in the layout plane, ends in metres, the current from
/// start to end.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Filament {
    pub start: (f64, f64),
    pub end: (f64, f64),
}

impl Filament {
    pub fn length(&self) -> f64 {
        (self.end.0 - self.start.0).hypot(self.end.1 - self.start.1)
    }

    /// Heading in steps of 45 degrees counter-clockwise from +x, and the length.
    fn heading(&self) -> Result<(usize, f64)> {
        let ends = [self.start.0, self.start.1, self.end.0, self.end.1];
        if ends.iter().any(|value| !value.is_finite()) {
            return Err(SpiralError::Input(format!(
                "filament {self:?}: ends must be finite"
            )));
        }
        let length = self.length();
        if length <= 0.0 || !length.is_finite() {
            return Err(SpiralError::Input(format!(
                "filament {self:?}: length {length} m must be positive and finite"
            )));
        }
        let angle = (self.end.1 - self.start.1).atan2(self.end.0 - self.start.0);
        let steps = (angle / FRAC_PI_4).round();
        if (angle - steps * FRAC_PI_4).abs() > HEADING_TOLERANCE {
            return Err(SpiralError::Input(format!(
                "filament {self:?}: heading {} degrees is not a multiple of 45",
                angle.to_degrees()
            )));
        }
        Ok(((steps as i64).rem_euclid(8) as usize, length))
    }
}

/// Mutual inductance of two straight filaments in one plane, in H, from the Neumann
/// formula in closed form.
///
/// The layout draws edges at multiples of 45 degrees only, so each filament must head
/// along one within 1e-9 rad, and is taken as heading exactly along it. Filaments at right
/// angles do not couple.
///
/// Parallel and antiparallel filaments follow Grover's expression for parallel filaments
/// of any lengths, axial offset and separation d: (μ0/4π) Σ ±(x asinh(x/d) − √(x² + d²))
/// over the four distances x between their ends along the axis.
///
/// Filaments at 45 or 135 degrees follow Grover's expression for filaments inclined in one
/// plane, in closed form rather than by quadrature: M = (μ0/4π) cos ε ΔΦ, with ΔΦ the signed
/// sum over the four pairs of ends of Φ(s, t) = s ln(t − s cos ε + r) + t ln(s − t cos ε + r),
/// where s and t run along each filament from the point where their lines cross, r is the
/// distance between the two points and ε the angle between the currents.
///
/// Collinear filaments that overlap are refused.
pub fn filament_mutual(a: &Filament, b: &Filament) -> Result<f64> {
    let (heading_a, length_a) = a.heading()?;
    let (heading_b, length_b) = b.heading()?;
    let (u, v) = (HEADINGS[heading_a], HEADINGS[heading_b]);
    let offset = (b.start.0 - a.start.0, b.start.1 - a.start.1);
    let integral = match (heading_b + 8 - heading_a) % 4 {
        0 => {
            let start = dot(offset, u);
            let end = start + length_b * dot(u, v).signum();
            parallel(length_a, (start, end), cross(u, offset).abs())
                .ok_or_else(|| SpiralError::Input(format!("filaments {a:?} and {b:?} overlap")))?
        }
        2 => 0.0,
        _ => {
            let sine = cross(u, v);
            let along_a = cross(offset, v) / sine;
            let along_b = cross(offset, u) / sine;
            let cosine = dot(u, v);
            cosine
                * inclined(
                    (-along_a, length_a - along_a),
                    (-along_b, length_b - along_b),
                    cosine,
                )
        }
    };
    let mutual = MU0_OVER_4PI * integral;
    if mutual.is_finite() {
        Ok(mutual)
    } else {
        Err(SpiralError::Input(format!(
            "filaments {a:?} and {b:?}: mutual inductance {mutual} H"
        )))
    }
}

/// ∫∫ dx dy / r for a filament from 0 to `length` along the axis and one from `other.0`
/// to `other.1`, oriented, at `distance` from the axis; None for collinear ones that overlap.
fn parallel(length: f64, other: (f64, f64), distance: f64) -> Option<f64> {
    let ends = [
        (length - other.0, 1.0),
        (-other.1, 1.0),
        (-other.0, -1.0),
        (length - other.1, -1.0),
    ];
    // x asinh(x/d) - √(x² + d²) split so that d may be zero
    let mut sum = 0.0;
    let mut log_weight = 0.0;
    for (x, sign) in ends {
        let x = x.abs();
        let reach = x.hypot(distance);
        sum += sign * (if x == 0.0 { 0.0 } else { x * (x + reach).ln() } - reach);
        log_weight += sign * x;
    }
    if distance > 0.0 {
        return Some(sum - log_weight * distance.ln());
    }
    // collinear and apart, where the weight of ln d is zero
    let (low, high) = (other.0.min(other.1), other.0.max(other.1));
    (high <= 0.0 || low >= length).then_some(sum)
}

/// ∫∫ ds dt / r for filaments spanning `s` and `t` along two lines that cross at the origin
/// at an angle of the given cosine.
fn inclined(s: (f64, f64), t: (f64, f64), cosine: f64) -> f64 {
    let sine_squared = 1.0 - cosine * cosine;
    // x ln(y - x cos ε + r), rationalised where y - x cos ε is negative
    let term = |x: f64, y: f64, r: f64| {
        if x == 0.0 {
            return 0.0;
        }
        let lead = y - x * cosine;
        let argument = if lead >= 0.0 {
            lead + r
        } else {
            x * x * sine_squared / (r - lead)
        };
        x * argument.ln()
    };
    let primitive = |s: f64, t: f64| {
        let r = (s * s + t * t - 2.0 * s * t * cosine).max(0.0).sqrt();
        term(s, t, r) + term(t, s, r)
    };
    primitive(s.1, t.1) - primitive(s.0, t.1) - primitive(s.1, t.0) + primitive(s.0, t.0)
}

/// Mutual inductance of two placed spirals, in H, summed over every pair of straight
/// filaments of their turns with `filament_mutual`.
///
/// Both spirals carry their current counter-clockwise, so that side by side in one plane
/// the mutual inductance is negative. Spirals whose outer octagons overlap are refused, and
/// so is a geometry that `Geometry::new` refuses.
pub fn mutual_inductance(a: &PlacedSpiral, b: &PlacedSpiral) -> Result<f64> {
    mutual_of(a, b, "the two spirals")
}

fn mutual_of(a: &PlacedSpiral, b: &PlacedSpiral, label: &str) -> Result<f64> {
    for spiral in [a, b] {
        let geometry = spiral.geometry;
        Geometry::new(
            geometry.kind,
            geometry.width_nm,
            geometry.space_nm,
            geometry.diameter_nm,
            geometry.turns,
        )?;
    }
    let gap = a.gap_m(b);
    if gap < 0.0 {
        return Err(SpiralError::Geometry(format!(
            "{label} at {:?} nm and {:?} nm overlap by {:.3} um",
            a.centre_nm,
            b.centre_nm,
            -gap * 1e6
        )));
    }
    let others = b.filaments();
    let mut mutual = 0.0;
    for filament in a.filaments() {
        for other in &others {
            mutual += filament_mutual(&filament, other)?;
        }
    }
    Ok(mutual)
}

/// The coupling of one pair of placed spirals.
#[derive(Clone, Debug, PartialEq)]
pub struct Coupling {
    pub names: (String, String),
    /// Mutual inductance in H.
    pub mutual: f64,
    /// The smaller of the two spirals' own inductances, in H.
    pub smaller_inductance: f64,
    pub centre_distance: f64,
    /// Edge to edge of the outer octagons.
    pub gap: f64,
}

impl Coupling {
    /// |M| over the smaller own inductance.
    pub fn fraction(&self) -> f64 {
        self.mutual.abs() / self.smaller_inductance
    }

    pub fn summary(&self) -> String {
        format!(
            "{} and {}: centres {:.3} um apart, gap {:.3} um, M = {:.3} pH, {:.3} % of {:.2} pH",
            self.names.0,
            self.names.1,
            self.centre_distance * 1e6,
            self.gap * 1e6,
            self.mutual * 1e12,
            self.fraction() * 100.0,
            self.smaller_inductance * 1e12
        )
    }
}

/// Every pair of a set of placed spirals, worst coupling first.
#[derive(Clone, Debug)]
pub struct Report {
    couplings: Vec<Coupling>,
    limit_fraction: f64,
}

/// Couples every pair of `spirals`, each a name, a placement and its own inductance in H,
/// and holds them against the largest allowed |M| over the smaller own inductance.
///
/// Fewer than two spirals, a name given twice, an inductance or limit that is not positive
/// and finite, and spirals that overlap are refused.
pub fn check(spirals: &[(String, PlacedSpiral, f64)], limit_fraction: f64) -> Result<Report> {
    if spirals.len() < 2 {
        return Err(SpiralError::Input(format!(
            "coupling check of {} spirals: at least two are needed",
            spirals.len()
        )));
    }
    if !limit_fraction.is_finite() || limit_fraction <= 0.0 {
        return Err(SpiralError::Input(format!(
            "coupling limit {limit_fraction} must be positive and finite"
        )));
    }
    let mut names = BTreeSet::new();
    for (name, _, inductance) in spirals {
        if !names.insert(name.as_str()) {
            return Err(SpiralError::Input(format!(
                "spiral {name} is named twice in the coupling check"
            )));
        }
        if !inductance.is_finite() || *inductance <= 0.0 {
            return Err(SpiralError::Input(format!(
                "spiral {name}: inductance {inductance} H must be positive and finite"
            )));
        }
    }

    let mut couplings = Vec::new();
    for (index, (name_a, a, inductance_a)) in spirals.iter().enumerate() {
        for (name_b, b, inductance_b) in &spirals[index + 1..] {
            let mutual = mutual_of(a, b, &format!("spirals {name_a} and {name_b}"))?;
            couplings.push(Coupling {
                names: (name_a.clone(), name_b.clone()),
                mutual,
                smaller_inductance: inductance_a.min(*inductance_b),
                centre_distance: a.centre_distance_m(b),
                gap: a.gap_m(b),
            });
        }
    }
    couplings.sort_by(|a, b| {
        b.fraction()
            .total_cmp(&a.fraction())
            .then_with(|| a.names.cmp(&b.names))
    });
    Ok(Report {
        couplings,
        limit_fraction,
    })
}

impl Report {
    pub fn couplings(&self) -> &[Coupling] {
        &self.couplings
    }

    pub fn limit_fraction(&self) -> f64 {
        self.limit_fraction
    }

    /// The pair of largest fraction; of equal fractions, the first by name.
    pub fn worst(&self) -> &Coupling {
        &self.couplings[0]
    }

    /// The pairs at or over the limit, worst first.
    pub fn over_limit(&self) -> Vec<&Coupling> {
        self.couplings
            .iter()
            .filter(|coupling| coupling.fraction() >= self.limit_fraction)
            .collect()
    }

    pub fn table(&self) -> String {
        let width = self
            .couplings
            .iter()
            .flat_map(|coupling| [coupling.names.0.len(), coupling.names.1.len()])
            .max()
            .unwrap_or(0)
            .max(6);
        let mut text = format!(
            "{:<width$} {:<width$} {:>10} {:>9} {:>9} {:>7}\n",
            "spiral", "spiral", "centres_um", "gap_um", "M_pH", "M/L_%"
        );
        for coupling in &self.couplings {
            let _ = writeln!(
                text,
                "{:<width$} {:<width$} {:>10.3} {:>9.3} {:>9.3} {:>7.3}{}",
                coupling.names.0,
                coupling.names.1,
                coupling.centre_distance * 1e6,
                coupling.gap * 1e6,
                coupling.mutual * 1e12,
                coupling.fraction() * 100.0,
                if coupling.fraction() >= self.limit_fraction {
                    " over"
                } else {
                    ""
                }
            );
        }
        let _ = writeln!(
            text,
            "{} of {} pairs at or over {:.3} % of the smaller inductance",
            self.over_limit().len(),
            self.couplings.len(),
            self.limit_fraction * 100.0
        );
        text
    }

    /// An error naming every pair at or over the limit.
    pub fn verdict(&self) -> Result<()> {
        let over = self.over_limit();
        if over.is_empty() {
            return Ok(());
        }
        let mut message = format!(
            "{} of {} pairs of spirals couple at or over {:.3} % of the smaller inductance",
            over.len(),
            self.couplings.len(),
            self.limit_fraction * 100.0
        );
        for coupling in over {
            message.push_str("\n  ");
            message.push_str(&coupling.summary());
        }
        Err(SpiralError::Geometry(message))
    }
}

fn dot(a: (f64, f64), b: (f64, f64)) -> f64 {
    a.0 * b.0 + a.1 * b.1
}

fn cross(a: (f64, f64), b: (f64, f64)) -> f64 {
    a.0 * b.1 - a.1 * b.0
}

fn point_to_segment(point: (f64, f64), start: (f64, f64), end: (f64, f64)) -> f64 {
    let along = (end.0 - start.0, end.1 - start.1);
    let from = (point.0 - start.0, point.1 - start.1);
    let share = (dot(from, along) / dot(along, along)).clamp(0.0, 1.0);
    (from.0 - share * along.0).hypot(from.1 - share * along.1)
}
