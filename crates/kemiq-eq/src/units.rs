use std::fmt;

use nalgebra::Complex;

use crate::error::{EqError, Result};

fn positive(value: f64, what: &str, unit: &str) -> Result<f64> {
    if value.is_finite() && value > 0.0 {
        Ok(value)
    } else {
        Err(EqError::Param(format!(
            "{what} of {value} {unit}: it must be positive and finite"
        )))
    }
}

/// Formats a value with an SI prefix chosen so that the mantissa lies in 1 to 1000.
pub fn engineering(value: f64, unit: &str) -> String {
    const PREFIXES: [(f64, &str); 9] = [
        (1e12, "T"),
        (1e9, "G"),
        (1e6, "M"),
        (1e3, "k"),
        (1.0, ""),
        (1e-3, "m"),
        (1e-6, "u"),
        (1e-9, "n"),
        (1e-12, "p"),
    ];
    let magnitude = value.abs();
    let (scale, prefix) = PREFIXES
        .iter()
        .copied()
        .find(|(scale, _)| magnitude >= *scale * 0.9995)
        .unwrap_or((1e-15, "f"));
    format!("{:.4} {prefix}{unit}", value / scale)
}

macro_rules! quantity {
    ($name:ident, $what:literal, $unit:literal) => {
        #[derive(Clone, Copy, Debug, PartialEq, PartialOrd)]
        pub struct $name(f64);

        impl $name {
            /// Refuses zero, negative, infinite and NaN values.
            pub fn new(value: f64) -> Result<Self> {
                positive(value, $what, $unit).map($name)
            }

            pub fn value(self) -> f64 {
                self.0
            }
        }

        impl fmt::Display for $name {
            fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
                f.write_str(&engineering(self.0, $unit))
            }
        }
    };
}

quantity!(Frequency, "frequency", "Hz");
quantity!(Capacitance, "capacitance", "F");
quantity!(Inductance, "inductance", "H");
quantity!(Resistance, "resistance", "ohm");
quantity!(Current, "current", "A");

impl Frequency {
    pub fn omega(self) -> f64 {
        2.0 * std::f64::consts::PI * self.0
    }
}

/// Port or load impedance with a positive real part.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Impedance(Complex<f64>);

impl Impedance {
    pub fn new(resistance: f64, reactance: f64) -> Result<Self> {
        positive(resistance, "resistive part of an impedance", "ohm")?;
        if !reactance.is_finite() {
            return Err(EqError::Param(format!(
                "reactive part of an impedance of {reactance} ohm: it must be finite"
            )));
        }
        Ok(Impedance(Complex::new(resistance, reactance)))
    }

    pub fn resistive(resistance: f64) -> Result<Self> {
        Impedance::new(resistance, 0.0)
    }

    pub fn complex(self) -> Complex<f64> {
        self.0
    }

    pub fn resistance(self) -> f64 {
        self.0.re
    }

    pub fn reactance(self) -> f64 {
        self.0.im
    }

    /// The same impedance per side of a differential port, which is half of it.
    pub fn half(self) -> Self {
        Impedance(self.0 / 2.0)
    }
}

impl fmt::Display for Impedance {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let sign = if self.0.im < 0.0 { '-' } else { '+' };
        write!(f, "({:.4} {sign} j{:.4}) ohm", self.0.re, self.0.im.abs())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn refuses_zero_negative_and_nan() {
        assert!(Frequency::new(0.0).is_err());
        assert!(Frequency::new(-24.125e9).is_err());
        assert!(Capacitance::new(f64::NAN).is_err());
        assert!(Inductance::new(f64::INFINITY).is_err());
        assert!(Impedance::new(0.0, 10.0).is_err());
        assert!(Impedance::new(50.0, f64::NAN).is_err());
        assert!(Frequency::new(f64::MIN_POSITIVE).is_ok());
    }

    #[test]
    fn prints_with_prefix() {
        assert_eq!(Frequency::new(24.125e9).unwrap().to_string(), "24.1250 GHz");
        assert_eq!(
            Inductance::new(329.86e-12).unwrap().to_string(),
            "329.8600 pH"
        );
        assert_eq!(Capacitance::new(18e-15).unwrap().to_string(), "18.0000 fF");
        assert_eq!(Resistance::new(1.0).unwrap().to_string(), "1.0000 ohm");
        assert_eq!(
            Impedance::new(50.0, -25.0).unwrap().to_string(),
            "(50.0000 - j25.0000) ohm"
        );
    }
}
