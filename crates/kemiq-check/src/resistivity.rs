use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

use crate::error::{CheckError, Result};
use kemiq_layout::rules::Conductor;

/// Rows that rate Cont on nSD, pSD, n+ GatPoly and p+ GatPoly apart.
const CONTACT_ROWS: [&str; 4] = ["RCM1NSD", "RCM1PSD", "RCM1NPLY", "RCM1PPLY"];

/// Which value of a row to take: the target, or the maximum for a worst case.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Spread {
    Target,
    Max,
}

/// Target and maximum of a row, in ohm per square or ohm per cut.
#[derive(Clone, Copy, Debug, PartialEq)]
struct Range {
    target: f64,
    max: f64,
}

impl Range {
    fn at(self, spread: Spread) -> f64 {
        match spread {
            Spread::Target => self.target,
            Spread::Max => self.max,
        }
    }
}

/// The kit's sheet resistances of the metals and resistances of the cuts.
#[derive(Clone, Debug)]
pub struct Resistivity {
    measured_at: f64,
    ranges: BTreeMap<String, Range>,
    coefficients: BTreeMap<String, f64>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Kind {
    Sheet,
    Cut,
    Coefficient,
}

impl Kind {
    fn unit(self) -> &'static str {
        match self {
            Kind::Sheet => "mohm/sq",
            Kind::Cut => "ohm/cut",
            Kind::Coefficient => "ppm/K",
        }
    }
}

/// Sheet resistance row and its temperature coefficient row, for a metal.
fn sheet_rows(conductor: Conductor) -> Option<(&'static str, &'static str)> {
    match conductor {
        Conductor::Metal1 => Some(("RSMET1", "TC1RSMET1")),
        Conductor::Metal2 => Some(("RSMET2", "TC1RSMET2")),
        Conductor::Metal3 => Some(("RSMET3", "TC1RSMET3")),
        Conductor::Metal4 => Some(("RSMET4", "TC1RSMET4")),
        Conductor::Metal5 => Some(("RSMET5", "TC1RSMET5")),
        Conductor::TopMetal1 => Some(("RSTM1", "TC1RSTM1")),
        Conductor::TopMetal2 => Some(("RSTM2", "TC1RSTM2")),
        _ => None,
    }
}

fn cut_row(conductor: Conductor) -> Option<&'static str> {
    match conductor {
        Conductor::Via1 => Some("RVIA1"),
        Conductor::Via2 => Some("RVIA2"),
        Conductor::Via3 => Some("RVIA3"),
        Conductor::Via4 => Some("RVIA4"),
        Conductor::TopVia1 => Some("RTV1"),
        Conductor::TopVia2 => Some("RTV2"),
        _ => None,
    }
}

fn kind(name: &str) -> Option<Kind> {
    for conductor in Conductor::ALL {
        if let Some((sheet, coefficient)) = sheet_rows(conductor) {
            if name == sheet {
                return Some(Kind::Sheet);
            }
            if name == coefficient {
                return Some(Kind::Coefficient);
            }
        }
        if cut_row(conductor) == Some(name) {
            return Some(Kind::Cut);
        }
    }
    CONTACT_ROWS.contains(&name).then_some(Kind::Cut)
}

fn positive(text: &str) -> Option<f64> {
    text.parse::<f64>()
        .ok()
        .filter(|v| v.is_finite() && *v > 0.0)
}

impl Resistivity {
    pub fn load(path: &Path) -> Result<Resistivity> {
        let text = fs::read_to_string(path).map_err(|source| CheckError::Io {
            path: path.to_path_buf(),
            source,
        })?;
        Resistivity::parse(&text).map_err(|reason| {
            CheckError::Param(format!("wire resistance {}: {reason}", path.display()))
        })
    }

    /// Reads the table that data/wire_resistance.sh writes: `NAME UNIT MIN TARGET MAX`.
    pub fn parse(text: &str) -> std::result::Result<Resistivity, String> {
        let mut measured_at = None;
        let mut ranges = BTreeMap::new();
        let mut coefficients = BTreeMap::new();
        for (index, line) in text.lines().enumerate() {
            let number = index + 1;
            if let Some(comment) = line.strip_prefix('#') {
                if let Some(stated) = comment.trim().strip_prefix("measured at:") {
                    let stated = stated.trim();
                    measured_at = Some(
                        stated
                            .strip_suffix("°C")
                            .and_then(|t| t.trim().parse::<f64>().ok())
                            .filter(|t| t.is_finite())
                            .ok_or_else(|| {
                                format!("line {number}: no temperature in '{stated}'")
                            })?,
                    );
                }
                continue;
            }
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.is_empty() {
                continue;
            }
            let garbled = |what: &str| format!("line {number}: {what} in '{line}'");
            let [name, unit, min, target, max] = fields[..] else {
                return Err(garbled("expected name, unit, min, target and max"));
            };
            let kind = kind(name).ok_or_else(|| garbled("unknown row"))?;
            if unit != kind.unit() {
                return Err(garbled(&format!("unit {unit}, expected {}", kind.unit())));
            }
            let value =
                |text: &str| positive(text).ok_or_else(|| garbled("value is no positive number"));

            let repeated = if kind == Kind::Coefficient {
                if min != "-" || max != "-" {
                    return Err(garbled("a coefficient has a target only"));
                }
                let per_kelvin = value(target)? * 1e-6;
                coefficients.insert(name.to_string(), per_kelvin).is_some()
            } else {
                let (min, target, max) = (value(min)?, value(target)?, value(max)?);
                if min > target || target > max {
                    return Err(garbled("min, target and max out of order"));
                }
                let ohm = if kind == Kind::Sheet { 1e-3 } else { 1.0 };
                let range = Range {
                    target: target * ohm,
                    max: max * ohm,
                };
                ranges.insert(name.to_string(), range).is_some()
            };
            if repeated {
                return Err(garbled("repeated row"));
            }
        }

        let measured_at = measured_at.ok_or("no '# measured at:' line")?;
        for conductor in Conductor::ALL {
            let (needed, found) = match (sheet_rows(conductor), cut_row(conductor)) {
                (Some((sheet, coefficient)), _) => (
                    vec![sheet, coefficient],
                    ranges.contains_key(sheet) && coefficients.contains_key(coefficient),
                ),
                (None, Some(cut)) => (vec![cut], ranges.contains_key(cut)),
                (None, None) => continue,
            };
            if !found {
                return Err(format!(
                    "no row {} for {}",
                    needed.join(" or "),
                    conductor.name()
                ));
            }
        }
        Ok(Resistivity {
            measured_at,
            ranges,
            coefficients,
        })
    }

    /// Temperature in °C at which the table's values hold.
    pub fn measured_at(&self) -> f64 {
        self.measured_at
    }

    /// Sheet resistance in ohm per square of a metal (Metal1..Metal5, TopMetal1, TopMetal2) at
    /// `temperature_c`, the table's target or max at the measurement temperature scaled by
    /// 1 + TC1 (T - T0).
    pub fn sheet(&self, conductor: Conductor, spread: Spread, temperature_c: f64) -> Result<f64> {
        let (sheet, coefficient) = sheet_rows(conductor).ok_or_else(|| {
            CheckError::Param(format!(
                "{} is a cut, which has no sheet resistance",
                conductor.name()
            ))
        })?;
        let scale = 1.0 + self.coefficients[coefficient] * (temperature_c - self.measured_at);
        if !scale.is_finite() || scale <= 0.0 {
            return Err(CheckError::Param(format!(
                "sheet resistance of {} at {temperature_c} °C, beyond its linear coefficient",
                conductor.name()
            )));
        }
        Ok(self.ranges[sheet].at(spread) * scale)
    }

    /// Resistance in ohm of one cut of Via1..Via4, TopVia1, TopVia2; the table gives no
    /// temperature coefficient for cuts.
    pub fn cut(&self, conductor: Conductor, spread: Spread) -> Result<f64> {
        if conductor == Conductor::Cont {
            return Err(CheckError::Param(format!(
                "Cont has no single cut resistance: the table rates contacts on nSD, pSD, \
                 n+ GatPoly and p+ GatPoly apart ({})",
                CONTACT_ROWS.join(", ")
            )));
        }
        let row = cut_row(conductor).ok_or_else(|| {
            CheckError::Param(format!(
                "{} is a metal, which has no cut resistance",
                conductor.name()
            ))
        })?;
        Ok(self.ranges[row].at(spread))
    }
}
