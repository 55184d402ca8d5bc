use std::f64::consts::{PI, SQRT_2};

use crate::error::{Result, SpiralError};
use crate::geometry::{Geometry, SpiralKind, LEAD_NM};
use crate::stack::{Conductor, Process, Stack, VACUUM_PERMEABILITY};

/// The transmitter's carrier.
pub const CARRIER_HZ: f64 = 24.125e9;

/// tan(22.5°): side of a regular octagon per unit of its flat-to-flat size.
pub(crate) const OCTAGON_SIDE: f64 = SQRT_2 - 1.0;
/// The PCell's extra 10 nm between turns.
pub(crate) const TURN_EXTRA: f64 = 10e-9;
pub(crate) const LEAD: f64 = LEAD_NM as f64 * 1e-9;
/// The lead as drawn, from the pin's lower edge 1 um below its centre.
pub(crate) const LEAD_DRAWN: f64 = LEAD + 1e-6;

/// Closed-form inductance expressions for octagonal spirals of Mohan, del Mar Hershenson,
/// Boyd and Lee, "Simple Accurate Expressions for Planar Spiral Inductances" (1999).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum InductanceForm {
    /// The current-sheet expression, which the model uses.
    CurrentSheet,
    ModifiedWheeler,
    Monomial,
}

/// Metal that the PCell draws, in closed form, SI units.
///
/// Each turn is a strip of width w along the centre line of its octagon, cut at the top
/// and bottom where the crossings, bars and leads join it. The tests hold these figures
/// against the PCell's own drawing.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Drawn {
    pub topmetal2_area: f64,
    pub topmetal2_perimeter: f64,
    pub topmetal1_area: f64,
    pub topmetal1_perimeter: f64,
    /// TopMetal1 under TopMetal2, via landings included.
    pub overlap_area: f64,
    /// TopMetal1 under TopMetal2 of another turn: lead and turn crossings.
    pub crossing_area: f64,
    /// TopMetal2 on the path from LA to LB.
    pub topmetal2_path: f64,
    pub topmetal1_path: f64,
    pub topvia2_sites: u32,
    pub topvia2_per_site: u32,
    /// Centre-to-centre distance of the LA and LB leads.
    pub lead_spacing: f64,
}

impl Drawn {
    pub fn of(geometry: &Geometry) -> Drawn {
        let w = geometry.width_m();
        let s = geometry.space_m();
        let d = geometry.diameter_m();
        let turns = geometry.turns;
        let n = f64::from(turns);
        let via_offset = via_offset(w, s);
        let rise = (w + s + TURN_EXTRA) * OCTAGON_SIDE;
        let bottom_end = match (geometry.kind, turns) {
            (SpiralKind::Inductor2, 1 | 2) => s / 2.0,
            (SpiralKind::Inductor3, 2) => s + w / 2.0,
            _ => via_offset + s + w,
        };

        // TopMetal2: turns, crossings, one closing bar, leads of a one-turn inductor2
        let turn_length = 8.0 * OCTAGON_SIDE * (n * (d + w) + n * (n - 1.0) * (s + w + TURN_EXTRA))
            - 2.0 * (2.0 * n - 1.0) * via_offset
            - 2.0 * bottom_end;
        let crossings = (n - 1.0) * (2.0 * via_offset + rise);
        let bar = 2.0 * via_offset;
        let underpass = geometry.has_underpass();
        let (lead_strips, lead_path) = if underpass {
            (0.0, 0.0)
        } else {
            (2.0 * LEAD_DRAWN, 2.0 * LEAD)
        };
        let strips = turn_length + crossings + bar + lead_strips;
        let free_ends = if underpass { 2.0 * n } else { 2.0 };
        let centre_tap = if geometry.kind == SpiralKind::Inductor3 {
            LEAD_DRAWN
        } else {
            0.0
        };
        let topmetal2_area = w * (strips + centre_tap);
        let topmetal2_perimeter = 2.0 * (strips + centre_tap) + w * free_ends;
        let topmetal2_path = turn_length + crossings + bar + lead_path;

        // TopMetal1: crossings and leads
        let (topmetal1_area, topmetal1_perimeter, topmetal1_path, overlap_area, crossing_area) =
            if underpass {
                let lead_strip = LEAD_DRAWN + (n - 1.0) * (w + s) + w;
                let lead_path = LEAD + (n - 1.0) * (w + s) + w / 2.0;
                let strips = (n - 1.0) * (2.0 * via_offset + 2.0 * w + rise) + 2.0 * lead_strip;
                let path = (n - 1.0) * (2.0 * via_offset + w + rise) + 2.0 * lead_path;
                let ends = 2.0 * (n - 1.0 + 2.0);
                // each lead passes under n - 1 turns, and each crossing is a diamond of about w²
                let crossing = 3.0 * (n - 1.0) * w * w;
                let landings = 2.0 * n * w * w;
                (
                    w * strips,
                    2.0 * strips + w * ends,
                    path,
                    crossing + landings,
                    crossing,
                )
            } else {
                (0.0, 0.0, 0.0, 0.0, 0.0)
            };

        let lead_spacing = match (geometry.kind, turns) {
            (SpiralKind::Inductor2, 1 | 2) => w + s,
            (SpiralKind::Inductor3, 2) => 2.0 * (w + s),
            _ => 2.0 * via_offset + 3.0 * w + 2.0 * s,
        };

        Drawn {
            topmetal2_area,
            topmetal2_perimeter,
            topmetal1_area,
            topmetal1_perimeter,
            overlap_area,
            crossing_area,
            topmetal2_path,
            topmetal1_path,
            topvia2_sites: geometry.topvia2_sites(),
            topvia2_per_site: geometry.topvia2_per_side().pow(2),
            lead_spacing,
        }
    }
}

/// Where the top ends of each turn stop, the PCell's x_via.
fn via_offset(w: f64, s: f64) -> f64 {
    w / SQRT_2 + s / 2.0 + 0.4143 * s + 2.0 * TURN_EXTRA
}

/// Inductance of the octagon alone, without the leads.
pub fn body_inductance(geometry: &Geometry, form: InductanceForm) -> f64 {
    let n = f64::from(geometry.turns);
    let inner = geometry.diameter_m();
    let outer = geometry.outer_diameter_nm() as f64 * 1e-9;
    let average = (inner + outer) / 2.0;
    let fill = (outer - inner) / (outer + inner);
    match form {
        InductanceForm::CurrentSheet => {
            VACUUM_PERMEABILITY * n * n * average * 1.07 / 2.0
                * ((2.29 / fill).ln() + 0.19 * fill * fill)
        }
        InductanceForm::ModifiedWheeler => {
            2.25 * VACUUM_PERMEABILITY * n * n * average / (1.0 + 3.55 * fill)
        }
        InductanceForm::Monomial => {
            // nH from lengths in um
            let space = (geometry.space_m() + TURN_EXTRA) * 1e6;
            1.33e-3
                * (outer * 1e6).powf(-1.21)
                * (geometry.width_m() * 1e6).powf(-0.163)
                * (average * 1e6).powf(2.43)
                * n.powf(1.75)
                * space.powf(-0.049)
                * 1e-9
        }
    }
}

/// Partial self-inductance of a straight bar of rectangular section (Greenhouse, "Design of
/// Planar Rectangular Microelectronic Inductors", 1974), SI units.
pub fn bar_inductance(length_m: f64, width_m: f64, thickness_m: f64) -> Result<f64> {
    for (name, value) in [
        ("length", length_m),
        ("width", width_m),
        ("thickness", thickness_m),
    ] {
        if !value.is_finite() || value <= 0.0 {
            return Err(SpiralError::Input(format!(
                "bar {name} {value} m must be positive and finite"
            )));
        }
    }
    let section = width_m + thickness_m;
    Ok(VACUUM_PERMEABILITY * length_m / (2.0 * PI)
        * ((2.0 * length_m / section).ln() + 0.50049 + section / (3.0 * length_m)))
}

/// Loop inductance of the LA and LB leads from the pins to the spiral, from the partial
/// self and mutual inductances of parallel bars (Greenhouse, "Design of Planar Rectangular
/// Microelectronic Inductors", 1974).
pub fn lead_inductance(geometry: &Geometry, stack: &Stack) -> f64 {
    let w = geometry.width_m();
    let thickness = lead_metal(geometry, stack).thickness_m;
    let spacing = Drawn::of(geometry).lead_spacing;
    // Geometry::new and the ITF reader refuse a width or thickness that is not positive
    let own = bar_inductance(LEAD, w, thickness)
        .expect("a spiral's width and its metal's thickness are positive");
    let scale = VACUUM_PERMEABILITY * LEAD / (2.0 * PI);
    let ratio = LEAD / spacing;
    let mutual = scale
        * ((ratio + (1.0 + ratio * ratio).sqrt()).ln() - (1.0 + 1.0 / (ratio * ratio)).sqrt()
            + 1.0 / ratio);
    2.0 * (own - mutual)
}

fn lead_metal<'a>(geometry: &Geometry, stack: &'a Stack) -> &'a Conductor {
    if geometry.has_underpass() {
        &stack.topmetal1
    } else {
        &stack.topmetal2
    }
}

/// Resistance per unit of its DC value for a strip with the current in a skin on all four
/// faces, each skin 1 - exp(-size/2δ) of δ deep so that the ratio goes to 1 at DC.
pub fn skin_ratio(width: f64, conductor: &Conductor, frequency_hz: f64) -> f64 {
    if frequency_hz == 0.0 {
        return 1.0;
    }
    let thickness = conductor.thickness_m;
    let depth = conductor.skin_depth(frequency_hz);
    let across = depth * (1.0 - (-width / (2.0 * depth)).exp());
    let down = depth * (1.0 - (-thickness / (2.0 * depth)).exp());
    let area = width * thickness;
    area / (area - (width - 2.0 * across) * (thickness - 2.0 * down))
}

/// Series resistance from LA to LB, by part.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Resistance {
    pub topmetal2: f64,
    pub topmetal1: f64,
    pub topvia2: f64,
}

impl Resistance {
    pub fn of(geometry: &Geometry, stack: &Stack, frequency_hz: f64) -> Resistance {
        let drawn = Drawn::of(geometry);
        let w = geometry.width_m();
        let squares = |path: f64, conductor: &Conductor| {
            conductor.sheet_resistance * path / w * skin_ratio(w, conductor, frequency_hz)
        };
        let topvia2 = if drawn.topvia2_sites == 0 {
            0.0
        } else {
            stack.topvia2_resistance * f64::from(drawn.topvia2_sites)
                / f64::from(drawn.topvia2_per_site)
        };
        Resistance {
            topmetal2: squares(drawn.topmetal2_path, &stack.topmetal2),
            topmetal1: squares(drawn.topmetal1_path, &stack.topmetal1),
            topvia2,
        }
    }

    pub fn total(&self) -> f64 {
        self.topmetal2 + self.topmetal1 + self.topvia2
    }
}

/// The subcircuit's network: series L and R, with the inter-turn capacitance across both.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Network {
    pub frequency_hz: f64,
    pub inductance: f64,
    pub resistance: f64,
    pub capacitance: f64,
}

impl Network {
    /// Impedance between the terminals, real and imaginary parts.
    pub fn impedance(&self) -> (f64, f64) {
        let omega = 2.0 * PI * self.frequency_hz;
        let (r, x) = (self.resistance, omega * self.inductance);
        if self.capacitance == 0.0 {
            return (r, x);
        }
        // (r + jx) in parallel with -j/(ωC)
        let xc = -1.0 / (omega * self.capacitance);
        let (num_re, num_im) = (-x * xc, r * xc);
        let (den_re, den_im) = (r, x + xc);
        let den = den_re * den_re + den_im * den_im;
        (
            (num_re * den_re + num_im * den_im) / den,
            (num_im * den_re - num_re * den_im) / den,
        )
    }

    pub fn effective_inductance(&self) -> f64 {
        self.impedance().1 / (2.0 * PI * self.frequency_hz)
    }

    pub fn quality(&self) -> f64 {
        let (re, im) = self.impedance();
        im / re
    }
}

/// Plate capacitance to a Metal1 shield under the whole spiral, by part, in F.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Plate {
    pub topmetal2_area: f64,
    pub topmetal2_perimeter: f64,
    pub topmetal1_area: f64,
    pub topmetal1_perimeter: f64,
}

impl Plate {
    pub fn total(&self) -> f64 {
        self.topmetal2_area
            + self.topmetal2_perimeter
            + self.topmetal1_area
            + self.topmetal1_perimeter
    }

    /// The capacitor at each of LA and LB in the extracted netlist.
    pub fn per_terminal(&self) -> f64 {
        self.total() / 2.0
    }
}

/// The model of one spiral at one frequency.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Spiral {
    pub geometry: Geometry,
    pub network: Network,
    pub body_inductance: f64,
    pub lead_inductance: f64,
    pub resistance: Resistance,
    pub resistance_dc: Resistance,
    pub plate: Plate,
    pub drawn: Drawn,
}

impl Spiral {
    /// Self-resonance with one terminal grounded, the plate capacitance at the other included.
    pub fn self_resonance_hz(&self) -> f64 {
        let capacitance = self.network.capacitance + self.plate.per_terminal();
        1.0 / (2.0 * PI * (self.network.inductance * capacitance).sqrt())
    }
}

/// Refuses a frequency that is zero, negative or not finite.
pub(crate) fn check_frequency(frequency_hz: f64) -> Result<()> {
    if frequency_hz.is_finite() && frequency_hz > 0.0 {
        Ok(())
    } else {
        Err(SpiralError::Input(format!(
            "frequency {frequency_hz} Hz must be positive and finite"
        )))
    }
}

/// The network alone, for sizing loops.
pub fn network(geometry: &Geometry, stack: &Stack, frequency_hz: f64) -> Network {
    let drawn = Drawn::of(geometry);
    Network {
        frequency_hz,
        inductance: body_inductance(geometry, InductanceForm::CurrentSheet)
            + lead_inductance(geometry, stack),
        resistance: Resistance::of(geometry, stack, frequency_hz).total(),
        capacitance: drawn.crossing_area * stack.underpass.capacitance_per_area(),
    }
}

pub fn evaluate(geometry: &Geometry, process: &Process, frequency_hz: f64) -> Result<Spiral> {
    check_frequency(frequency_hz)?;
    let stack = &process.stack;
    let coefficients = &process.plate;
    let drawn = Drawn::of(geometry);

    // TopMetal2 over TopMetal1 sees no Metal1
    let plate = Plate {
        topmetal2_area: coefficients.topmetal2_area * (drawn.topmetal2_area - drawn.overlap_area),
        topmetal2_perimeter: coefficients.topmetal2_perimeter * drawn.topmetal2_perimeter,
        topmetal1_area: coefficients.topmetal1_area * drawn.topmetal1_area,
        topmetal1_perimeter: coefficients.topmetal1_perimeter * drawn.topmetal1_perimeter,
    };
    Ok(Spiral {
        geometry: *geometry,
        network: network(geometry, stack, frequency_hz),
        body_inductance: body_inductance(geometry, InductanceForm::CurrentSheet),
        lead_inductance: lead_inductance(geometry, stack),
        resistance: Resistance::of(geometry, stack, frequency_hz),
        resistance_dc: Resistance::of(geometry, stack, 0.0),
        plate,
        drawn,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::stack::Gap;
    use std::path::PathBuf;

    pub(crate) fn stack() -> Stack {
        Stack {
            path: PathBuf::from("hand"),
            topmetal2: Conductor {
                name: "TopMetal2".into(),
                thickness_m: 3.0e-6,
                sheet_resistance: 0.011,
            },
            topmetal1: Conductor {
                name: "TopMetal1".into(),
                thickness_m: 2.0e-6,
                sheet_resistance: 0.018,
            },
            metal5: Conductor {
                name: "Metal5".into(),
                thickness_m: 0.49e-6,
                sheet_resistance: 0.088,
            },
            underpass: Gap {
                distance_m: 2.8e-6,
                permittivity: 4.1,
            },
            topmetal2_over_metal1: Gap {
                distance_m: 9.73e-6,
                permittivity: 4.1,
            },
            topmetal1_over_metal1: Gap {
                distance_m: 4.93e-6,
                permittivity: 4.1,
            },
            topvia2_resistance: 1.1,
        }
    }

    fn close(value: f64, expected: f64, tolerance: f64) -> bool {
        (value - expected).abs() <= tolerance * expected.abs()
    }

    #[test]
    fn current_sheet_by_hand() {
        // inductor3 default: d_avg = 31.95 um, rho = 0.19124, 213.92 pH by hand
        let geometry = Geometry::kit_default(SpiralKind::Inductor3);
        let value = body_inductance(&geometry, InductanceForm::CurrentSheet);
        assert!(close(value, 213.92e-12, 1e-4), "{value:e}");
    }

    #[test]
    fn skin_depth_and_ratio() {
        let topmetal2 = &stack().topmetal2;
        let depth = topmetal2.skin_depth(CARRIER_HZ);
        assert!(close(depth, 0.5886e-6, 1e-3), "{depth:e}");
        assert_eq!(skin_ratio(2e-6, topmetal2, 0.0), 1.0);
        assert!(close(skin_ratio(2e-6, topmetal2, 1.0), 1.0, 1e-6));
        let ratio = skin_ratio(2e-6, topmetal2, CARRIER_HZ);
        assert!(ratio > 1.2 && ratio < 1.5, "{ratio}");
        assert!(skin_ratio(5e-6, topmetal2, CARRIER_HZ) > ratio);
    }

    #[test]
    fn network_without_capacitance_is_the_series_branch() {
        let network = Network {
            frequency_hz: 1e9,
            inductance: 1e-9,
            resistance: 2.0,
            capacitance: 0.0,
        };
        let (re, im) = network.impedance();
        assert_eq!(re, 2.0);
        assert!(close(im, 2.0 * PI, 1e-12));
        assert!(close(network.quality(), PI, 1e-12));
    }

    #[test]
    fn network_by_hand() {
        // (1 + j10) in parallel with -j100: (1000 - j100)/(1 - j90) = (10000 + j89900)/8101 by hand
        let omega = 2.0 * PI * 1e9;
        let network = Network {
            frequency_hz: 1e9,
            inductance: 10.0 / omega,
            resistance: 1.0,
            capacitance: 1.0 / (100.0 * omega),
        };
        let (re, im) = network.impedance();
        assert!(
            close(re, 10000.0 / 8101.0, 1e-12) && close(im, 89900.0 / 8101.0, 1e-12),
            "{re} {im}"
        );
    }

    #[test]
    fn refuses_bad_frequency() {
        for frequency in [0.0, -1.0, f64::NAN, f64::INFINITY] {
            assert!(
                matches!(check_frequency(frequency), Err(SpiralError::Input(_))),
                "{frequency}"
            );
        }
        assert!(check_frequency(f64::MIN_POSITIVE).is_ok());
    }

    #[test]
    fn one_turn_inductor2_has_no_underpass() {
        let drawn = Drawn::of(&Geometry::kit_default(SpiralKind::Inductor2));
        assert_eq!(
            (
                drawn.topmetal1_area,
                drawn.overlap_area,
                drawn.topvia2_sites
            ),
            (0.0, 0.0, 0)
        );
        let resistance = Resistance::of(
            &Geometry::kit_default(SpiralKind::Inductor2),
            &stack(),
            CARRIER_HZ,
        );
        assert_eq!((resistance.topmetal1, resistance.topvia2), (0.0, 0.0));
    }
}
