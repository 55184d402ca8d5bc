use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

use kemiq_eq::electromigration::{HOTTEST_DIE_C, RATED_TEMPERATURE_C};

use crate::error::{LayoutError, Result};
use crate::layers::{self, Layer};

/// Relative slack on a comparison of current against capacity, because a width or cut count
/// sized to exactly the limit and the limit itself are computed along different routes.
pub const TOLERANCE: f64 = 1e-9;

/// A layer that carries current: a metal rated per um of width or a cut rated per cut.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Conductor {
    Cont,
    Metal1,
    Via1,
    Metal2,
    Via2,
    Metal3,
    Via3,
    Metal4,
    Via4,
    Metal5,
    TopVia1,
    TopMetal1,
    TopVia2,
    TopMetal2,
}

impl Conductor {
    pub const ALL: [Conductor; 14] = [
        Conductor::Cont,
        Conductor::Metal1,
        Conductor::Via1,
        Conductor::Metal2,
        Conductor::Via2,
        Conductor::Metal3,
        Conductor::Via3,
        Conductor::Metal4,
        Conductor::Via4,
        Conductor::Metal5,
        Conductor::TopVia1,
        Conductor::TopMetal1,
        Conductor::TopVia2,
        Conductor::TopMetal2,
    ];

    pub fn name(self) -> &'static str {
        match self {
            Conductor::Cont => "Cont",
            Conductor::Metal1 => "Metal1",
            Conductor::Via1 => "Via1",
            Conductor::Metal2 => "Metal2",
            Conductor::Via2 => "Via2",
            Conductor::Metal3 => "Metal3",
            Conductor::Via3 => "Via3",
            Conductor::Metal4 => "Metal4",
            Conductor::Via4 => "Via4",
            Conductor::Metal5 => "Metal5",
            Conductor::TopVia1 => "TopVia1",
            Conductor::TopMetal1 => "TopMetal1",
            Conductor::TopVia2 => "TopVia2",
            Conductor::TopMetal2 => "TopMetal2",
        }
    }

    /// Drawing layer in the kit's layer table.
    pub fn layer(self) -> Layer {
        let (number, datatype) = match self {
            Conductor::Cont => return layers::CONT,
            Conductor::Metal1 => return layers::METAL1.drawing,
            Conductor::Via1 => return layers::VIA1,
            Conductor::Metal2 => return layers::METAL2.drawing,
            Conductor::Via2 => return layers::VIA2,
            Conductor::Metal3 => return layers::METAL3.drawing,
            Conductor::Via3 => (49, 0),
            Conductor::Metal4 => (50, 0),
            Conductor::Via4 => (66, 0),
            Conductor::Metal5 => (67, 0),
            Conductor::TopVia1 => (125, 0),
            Conductor::TopMetal1 => return layers::TOPMETAL1.drawing,
            Conductor::TopVia2 => (133, 0),
            Conductor::TopMetal2 => return layers::TOPMETAL2.drawing,
        };
        Layer { number, datatype }
    }

    pub fn is_cut(self) -> bool {
        matches!(
            self,
            Conductor::Cont
                | Conductor::Via1
                | Conductor::Via2
                | Conductor::Via3
                | Conductor::Via4
                | Conductor::TopVia1
                | Conductor::TopVia2
        )
    }

    /// Row of the limits table that rates the layer, per um of width or per cut.
    pub fn rating_row(self) -> &'static str {
        match self {
            Conductor::Cont => "JMAXCNT",
            Conductor::Metal1 => "JMAXM1",
            Conductor::Via1 => "JMAXVIA1",
            Conductor::Metal2 => "JMAXM2",
            Conductor::Via2 => "JMAXVIA2",
            Conductor::Metal3 => "JMAXM3",
            Conductor::Via3 => "JMAXVIA3",
            Conductor::Metal4 => "JMAXM4",
            Conductor::Via4 => "JMAXVIA4",
            Conductor::Metal5 => "JMAXM5",
            Conductor::TopVia1 => "JMAXTVIA1",
            Conductor::TopMetal1 => "JMAXM6",
            Conductor::TopVia2 => "JMAXTVIA2",
            Conductor::TopMetal2 => "JMAXM7",
        }
    }

    /// Row that rates a narrow line as a whole, for Metal1 to Metal5.
    pub fn narrow_row(self) -> Option<&'static str> {
        match self {
            Conductor::Metal1 => Some("IMAXM1"),
            Conductor::Metal2 => Some("IMAXM2"),
            Conductor::Metal3 => Some("IMAXM3"),
            Conductor::Metal4 => Some("IMAXM4"),
            Conductor::Metal5 => Some("IMAXM5"),
            _ => None,
        }
    }

    pub(crate) fn of_layer(layer: Layer) -> Option<Conductor> {
        Conductor::ALL.into_iter().find(|c| c.layer() == layer)
    }
}

/// One row of the limits table: amperes, or amperes per um of width, per contact or per via.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Limit {
    pub value: f64,
    pub widths_um: Option<(f64, f64)>,
}

/// The kit's current-density limits at their rated lifetime and temperature.
#[derive(Clone, Debug)]
pub struct Limits {
    rows: BTreeMap<String, Limit>,
}

fn expected_unit(name: &str) -> Option<&'static str> {
    if name.starts_with("IMAXM") {
        Some("mA")
    } else if name.starts_with("JMAXM") {
        Some("mA/um")
    } else if name == "JMAXCNT" {
        Some("mA/Cnt")
    } else if name.starts_with("JMAXVIA") || name.starts_with("JMAXTVIA") {
        Some("mA/Via")
    } else {
        None
    }
}

fn positive(text: &str) -> Option<f64> {
    text.parse::<f64>()
        .ok()
        .filter(|v| v.is_finite() && *v > 0.0)
}

impl Limits {
    pub fn load(path: &Path) -> Result<Limits> {
        let text = fs::read_to_string(path).map_err(|source| LayoutError::Io {
            path: path.to_path_buf(),
            source,
        })?;
        Limits::parse(&text).map_err(|reason| {
            LayoutError::Param(format!("current limits {}: {reason}", path.display()))
        })
    }

    /// Reads the table that data/current_limits.sh writes: `NAME VALUE UNIT [WIDTHS]`.
    pub fn parse(text: &str) -> std::result::Result<Limits, String> {
        let mut rows = BTreeMap::new();
        let mut rating = None;
        for (index, line) in text.lines().enumerate() {
            let number = index + 1;
            if let Some(comment) = line.strip_prefix('#') {
                if let Some(stated) = comment.trim().strip_prefix("rating:") {
                    rating = Some(rated_temperature(stated).ok_or_else(|| {
                        format!(
                            "line {number}: no temperature in rating '{}'",
                            stated.trim()
                        )
                    })?);
                }
                continue;
            }
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.is_empty() {
                continue;
            }
            let garbled = |what: &str| format!("line {number}: {what} in '{line}'");
            if fields.len() < 3 || fields.len() > 4 {
                return Err(garbled("expected name, value, unit and widths"));
            }
            let (name, value, unit) = (fields[0], fields[1], fields[2]);
            let expected = expected_unit(name).ok_or_else(|| garbled("unknown row"))?;
            if unit != expected {
                return Err(garbled(&format!("unit {unit}, expected {expected}")));
            }
            let value = positive(value).ok_or_else(|| garbled("value is no positive number"))?;
            let widths = fields.get(3).copied();
            let widths_um = if name.starts_with("IMAX") {
                let (from, to) = widths
                    .and_then(|w| w.split_once('-'))
                    .and_then(|(a, b)| Some((positive(a)?, positive(b)?)))
                    .filter(|(a, b)| a < b)
                    .ok_or_else(|| garbled("no width range FROM-TO"))?;
                Some((from, to))
            } else {
                if let Some(w) = widths {
                    w.strip_prefix('>')
                        .and_then(positive)
                        .ok_or_else(|| garbled("width is not of the form >W"))?;
                }
                None
            };
            let limit = Limit {
                value: value * 1e-3,
                widths_um,
            };
            if rows.insert(name.to_string(), limit).is_some() {
                return Err(garbled("repeated row"));
            }
        }

        let rating = rating.ok_or("no '# rating:' line")?;
        if (rating - RATED_TEMPERATURE_C).abs() > 1e-9 {
            return Err(format!(
                "rated at {rating} °C, while the derating starts from {RATED_TEMPERATURE_C} °C"
            ));
        }
        for conductor in Conductor::ALL {
            for name in [Some(conductor.rating_row()), conductor.narrow_row()]
                .into_iter()
                .flatten()
            {
                if !rows.contains_key(name) {
                    return Err(format!("no row {name} for {}", conductor.name()));
                }
            }
        }
        Ok(Limits { rows })
    }

    pub fn rating(&self, conductor: Conductor) -> Limit {
        self.rows[conductor.rating_row()]
    }

    fn narrow(&self, conductor: Conductor) -> Option<Limit> {
        conductor.narrow_row().map(|name| self.rows[name])
    }

    /// Largest current in a line of `width_um` at `factor` times the rated density. Within the
    /// narrow-line range the line is rated as a whole, below it by width like a wide line.
    pub fn line_capacity(&self, conductor: Conductor, width_um: f64, factor: f64) -> f64 {
        if let Some(Limit {
            value,
            widths_um: Some((from, to)),
        }) = self.narrow(conductor)
        {
            if width_um >= from * (1.0 - TOLERANCE) && width_um <= to * (1.0 + TOLERANCE) {
                return value * factor;
            }
        }
        self.rating(conductor).value * width_um * factor
    }

    /// Smallest line width that carries `current` at `factor` times the rated density.
    pub fn line_width_needed(&self, conductor: Conductor, current: f64, factor: f64) -> f64 {
        let wide = current / (self.rating(conductor).value * factor);
        match self.narrow(conductor) {
            Some(Limit {
                value,
                widths_um: Some((from, to)),
            }) => {
                if current <= value * factor * (1.0 + TOLERANCE) {
                    wide.min(from)
                } else {
                    wide.max(to)
                }
            }
            _ => wide,
        }
    }

    /// Number of cuts that carry `current` at `factor` times the rated current per cut.
    pub fn cuts_needed(&self, conductor: Conductor, current: f64, factor: f64) -> u64 {
        let per_cut = self.rating(conductor).value * factor;
        (current / per_cut * (1.0 - TOLERANCE)).ceil().max(0.0) as u64
    }
}

fn rated_temperature(stated: &str) -> Option<f64> {
    let after = stated.split_once('@')?.1;
    let number = after.split("°C").next()?.trim();
    number.parse::<f64>().ok().filter(|t| t.is_finite())
}

/// Where a section's temperature comes from: the die alone, or the die plus the self-heating
/// of the device under the section. `current` is the device's collector current, which heats
/// it whatever the section's own branch carries.
#[derive(Clone, Debug, PartialEq)]
pub enum Heating {
    Die,
    Device {
        name: String,
        current: f64,
        vce: f64,
        thermal_resistance: f64,
    },
}

impl Heating {
    /// The die at its hottest, plus thermal resistance times collector current times VCE.
    pub fn temperature(&self) -> Result<f64> {
        match self {
            Heating::Die => Ok(HOTTEST_DIE_C),
            Heating::Device {
                name,
                current,
                vce,
                thermal_resistance,
            } => {
                let values = [*current, *vce, *thermal_resistance];
                if values.iter().any(|v| !v.is_finite() || *v < 0.0) {
                    return Err(LayoutError::Param(format!(
                        "self-heating of {name}: current {current} A, VCE {vce} V and thermal \
                         resistance {thermal_resistance} K/W must be finite and not negative"
                    )));
                }
                Ok(HOTTEST_DIE_C + thermal_resistance * current * vce)
            }
        }
    }

    pub fn label(&self) -> &str {
        match self {
            Heating::Die => "die",
            Heating::Device { name, .. } => name,
        }
    }
}
