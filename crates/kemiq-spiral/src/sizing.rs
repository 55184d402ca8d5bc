use crate::error::{Result, SpiralError};
use crate::geometry::{
    min_diameter_nm, Geometry, SpiralKind, MAX_DIAMETER_NM, MAX_WIDTH_NM, MIN_SPACE_NM,
    MIN_WIDTH_NM,
};
use crate::model::{check_frequency, evaluate, network, Spiral, CARRIER_HZ};
use crate::stack::{Process, Stack};

/// What a spiral must give.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Request {
    pub kind: SpiralKind,
    /// Inductance at the frequency, the imaginary part of the network's impedance over ω, H.
    pub inductance: f64,
    pub frequency_hz: f64,
    /// Largest relative difference from the asked inductance.
    pub tolerance: f64,
    pub space_nm: i64,
    /// A wider spiral than the PCell's minimum, for the current-density rule of the metal.
    pub min_width_nm: Option<i64>,
    /// TopVia2 cuts per side of each via array, for the current-density rule of the vias;
    /// a one-turn inductor2 has no via and meets any count.
    pub min_topvia2_per_side: Option<u32>,
    /// A floor on Q at the frequency.
    pub min_quality: Option<f64>,
}

impl Request {
    /// At the carrier, within 0.1 percent, at the PCell's smallest space.
    pub fn new(kind: SpiralKind, inductance: f64) -> Request {
        Request {
            kind,
            inductance,
            frequency_hz: CARRIER_HZ,
            tolerance: 1e-3,
            space_nm: MIN_SPACE_NM,
            min_width_nm: None,
            min_topvia2_per_side: None,
            min_quality: None,
        }
    }

    fn check(&self) -> Result<()> {
        check_frequency(self.frequency_hz)?;
        if !(self.inductance.is_finite() && self.inductance > 0.0) {
            return Err(SpiralError::Input(format!(
                "inductance {} H must be positive and finite",
                self.inductance
            )));
        }
        if !(self.tolerance > 0.0 && self.tolerance < 0.5) {
            return Err(SpiralError::Input(format!(
                "tolerance {} must lie between 0 and 0.5",
                self.tolerance
            )));
        }
        if let Some(quality) = self.min_quality {
            if !(quality.is_finite() && quality > 0.0) {
                return Err(SpiralError::Input(format!(
                    "minimum Q {quality} must be positive and finite"
                )));
            }
        }
        if let Some(width) = self.min_width_nm {
            if width > MAX_WIDTH_NM {
                return Err(SpiralError::Sizing(format!(
                    "the minimum width {width} nm is over the model's maximum of {MAX_WIDTH_NM} nm"
                )));
            }
        }
        Ok(())
    }
}

/// One geometry that meets the inductance, with the figures that rank it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Candidate {
    pub geometry: Geometry,
    pub footprint: f64,
    pub inductance: f64,
    pub quality: f64,
}

/// The candidate of least footprint; of equal footprints the higher Q, then the narrower.
pub fn smallest(candidates: impl IntoIterator<Item = Candidate>) -> Option<Candidate> {
    candidates.into_iter().reduce(|best, next| {
        let better = next.footprint < best.footprint
            || (next.footprint == best.footprint
                && (next.quality > best.quality
                    || (next.quality == best.quality
                        && next.geometry.width_nm < best.geometry.width_nm)));
        if better {
            next
        } else {
            best
        }
    })
}

/// The smallest-footprint geometry of the kind that gives the inductance at the frequency,
/// and the floor on Q if one is asked.
///
/// Every turn count of the kind and every width from the minimum up in 10 nm steps is tried
/// at the asked space; for each, d is found on its 10 nm grid by bisection, because the
/// inductance grows with d.
pub fn size(request: &Request, process: &Process) -> Result<Spiral> {
    request.check()?;
    let stack = &process.stack;
    let first_width = request
        .min_width_nm
        .unwrap_or(MIN_WIDTH_NM)
        .max(MIN_WIDTH_NM);
    let first_width = first_width + (10 - first_width.rem_euclid(10)) % 10;
    let mut best: Option<Candidate> = None;
    let mut reach: Option<(f64, f64)> = None;

    for turns in request.kind.turn_counts() {
        for width in (first_width..=MAX_WIDTH_NM).step_by(10) {
            let least = min_diameter_nm(width, request.space_nm, turns);
            let least = least + (10 - least.rem_euclid(10)) % 10;
            let Ok(smallest_geometry) =
                Geometry::new(request.kind, width, request.space_nm, least, turns)
            else {
                continue;
            };
            let vias = request.min_topvia2_per_side.unwrap_or(0);
            if smallest_geometry.has_underpass() && smallest_geometry.topvia2_per_side() < vias {
                continue;
            }
            if best.is_some_and(|best| smallest_geometry.footprint_m2() > best.footprint) {
                continue;
            }
            let Some((candidate, low, high)) = fit(request, stack, smallest_geometry) else {
                continue;
            };
            reach = Some(reach.map_or((low, high), |(l, h)| (l.min(low), h.max(high))));
            if let Some(candidate) = candidate {
                best = smallest(best.into_iter().chain([candidate]));
            }
        }
    }

    let Some(best) = best else {
        let range = match reach {
            Some((low, high)) => format!(
                "the allowed geometries give {:.2} to {:.2} pH below 0.7 of their self-resonance",
                low * 1e12,
                high * 1e12
            ),
            None => "no geometry is allowed at this space and width".to_string(),
        };
        let mut floor = request
            .min_quality
            .map(|quality| format!(" with Q of {quality} or more"))
            .unwrap_or_default();
        if let Some(vias) = request.min_topvia2_per_side {
            floor.push_str(&format!(" and {vias} TopVia2 per side"));
        }
        return Err(SpiralError::Sizing(format!(
            "no {} with s = {} nm and w from {first_width} nm gives {:.2} pH within {} percent at {} GHz{floor}: {range}",
            request.kind.pcell(),
            request.space_nm,
            request.inductance * 1e12,
            request.tolerance * 100.0,
            request.frequency_hz / 1e9
        )));
    };
    evaluate(&best.geometry, process, request.frequency_hz)
}

/// The allowed geometry of least inductance at the frequency, for a spiral whose floors on
/// width and TopVia2 are set by its DC; the asked inductance, tolerance and Q are not used.
///
/// For each turn count and width the least d gives the least inductance, and ties go to the
/// smaller footprint.
pub fn least(request: &Request, process: &Process) -> Result<Spiral> {
    request.check()?;
    let stack = &process.stack;
    let omega = 2.0 * std::f64::consts::PI * request.frequency_hz;
    let first_width = request
        .min_width_nm
        .unwrap_or(MIN_WIDTH_NM)
        .max(MIN_WIDTH_NM);
    let first_width = first_width + (10 - first_width.rem_euclid(10)) % 10;
    let vias = request.min_topvia2_per_side.unwrap_or(0);
    let mut best: Option<(Geometry, f64)> = None;
    for turns in request.kind.turn_counts() {
        for width in (first_width..=MAX_WIDTH_NM).step_by(10) {
            let least = min_diameter_nm(width, request.space_nm, turns);
            let least = least + (10 - least.rem_euclid(10)) % 10;
            let Ok(geometry) = Geometry::new(request.kind, width, request.space_nm, least, turns)
            else {
                continue;
            };
            if geometry.has_underpass() && geometry.topvia2_per_side() < vias {
                continue;
            }
            let network = network(&geometry, stack, request.frequency_hz);
            if omega * omega * network.inductance * network.capacitance > 0.5 {
                continue;
            }
            let inductance = network.effective_inductance();
            let better = best.is_none_or(|(held, value)| {
                inductance < value
                    || (inductance == value && geometry.footprint_m2() < held.footprint_m2())
            });
            if better {
                best = Some((geometry, inductance));
            }
        }
    }
    let Some((geometry, _)) = best else {
        return Err(SpiralError::Sizing(format!(
            "no {} with s = {} nm, w from {first_width} nm and {vias} TopVia2 per side is allowed",
            request.kind.pcell(),
            request.space_nm
        )));
    };
    evaluate(&geometry, process, request.frequency_hz)
}

/// The least d on the 10 nm grid that gives the asked inductance within tolerance for one
/// turn count and width, and the inductance range of d.
///
/// d stops where ω²LC of the network reaches 1/2, 0.7 of its self-resonance, below which the
/// inductance at the frequency still grows with d.
fn fit(
    request: &Request,
    stack: &Stack,
    smallest: Geometry,
) -> Option<(Option<Candidate>, f64, f64)> {
    let omega = 2.0 * std::f64::consts::PI * request.frequency_hz;
    let at = |step: i64| {
        let geometry = Geometry {
            diameter_nm: step * 10,
            ..smallest
        };
        (geometry, network(&geometry, stack, request.frequency_hz))
    };
    let resonant = |step: i64| {
        let network = at(step).1;
        omega * omega * network.inductance * network.capacitance > 0.5
    };
    let low = smallest.diameter_nm / 10;
    let high = MAX_DIAMETER_NM / 10;
    if high < low || resonant(low) {
        return None;
    }
    let top = if resonant(high) {
        last_before(low, high, resonant)
    } else {
        high
    };

    let target = request.inductance;
    let inductance = |step: i64| at(step).1.effective_inductance();
    let (least, most) = (inductance(low), inductance(top));
    if target < least * (1.0 - request.tolerance) || target > most * (1.0 + request.tolerance) {
        return Some((None, least, most));
    }
    // the least d whose inductance reaches the tolerance band, since the footprint grows with d
    let floor = target * (1.0 - request.tolerance);
    let first = if least >= floor {
        low
    } else {
        last_before(low, top, |step| inductance(step) >= floor) + 1
    };
    let (geometry, network) = at(first.min(top));
    let value = network.effective_inductance();
    let quality = network.quality();
    let fits = (value - target).abs() <= request.tolerance * target
        && request.min_quality.is_none_or(|floor| quality >= floor);
    let candidate = fits.then(|| Candidate {
        geometry,
        footprint: geometry.footprint_m2(),
        inductance: value,
        quality,
    });
    Some((candidate, least, most))
}

/// The last step in `low..high` where `reached` is still false, given that it is false at
/// `low`, true at `high` and turns true only once.
fn last_before(low: i64, high: i64, reached: impl Fn(i64) -> bool) -> i64 {
    let (mut below, mut above) = (low, high);
    while above - below > 1 {
        let middle = (below + above) / 2;
        if reached(middle) {
            above = middle;
        } else {
            below = middle;
        }
    }
    below
}

#[cfg(test)]
mod tests {
    use super::*;

    fn candidate(width_nm: i64, footprint: f64, quality: f64) -> Candidate {
        let geometry = Geometry::new(SpiralKind::Inductor2, width_nm, 2100, 100_000, 1).unwrap();
        Candidate {
            geometry,
            footprint,
            inductance: 1e-10,
            quality,
        }
    }

    #[test]
    fn smallest_footprint_in_both_orders() {
        let (small, large) = (candidate(3000, 1e-8, 5.0), candidate(2000, 2e-8, 20.0));
        assert_eq!(smallest([small, large]), Some(small));
        assert_eq!(smallest([large, small]), Some(small));
        assert_eq!(smallest([]), None);
    }

    #[test]
    fn ties_go_to_higher_quality_then_narrower_in_both_orders() {
        let (good, poor) = (candidate(3000, 1e-8, 20.0), candidate(2000, 1e-8, 10.0));
        assert_eq!(smallest([good, poor]), Some(good));
        assert_eq!(smallest([poor, good]), Some(good));
        let (narrow, wide) = (candidate(2000, 1e-8, 10.0), candidate(2010, 1e-8, 10.0));
        assert_eq!(smallest([narrow, wide]), Some(narrow));
        assert_eq!(smallest([wide, narrow]), Some(narrow));
    }

    #[test]
    fn last_before_finds_the_edge() {
        for edge in [10, 11, 57, 99] {
            assert_eq!(last_before(10, 100, |step| step > edge), edge.min(99));
        }
    }

    #[test]
    fn refuses_bad_requests() {
        let good = Request::new(SpiralKind::Inductor2, 300e-12);
        assert!(good.check().is_ok());
        for request in [
            Request {
                inductance: 0.0,
                ..good
            },
            Request {
                inductance: f64::NAN,
                ..good
            },
            Request {
                frequency_hz: -1.0,
                ..good
            },
            Request {
                tolerance: 0.0,
                ..good
            },
            Request {
                tolerance: 0.5,
                ..good
            },
            Request {
                min_quality: Some(0.0),
                ..good
            },
            Request {
                min_quality: Some(f64::INFINITY),
                ..good
            },
        ] {
            assert!(
                matches!(request.check(), Err(SpiralError::Input(_))),
                "{request:?}"
            );
        }
        let wide = Request {
            min_width_nm: Some(MAX_WIDTH_NM + 10),
            ..good
        };
        assert!(matches!(wide.check(), Err(SpiralError::Sizing(_))));
        assert!(Request {
            min_width_nm: Some(MAX_WIDTH_NM),
            ..good
        }
        .check()
        .is_ok());
    }
}
