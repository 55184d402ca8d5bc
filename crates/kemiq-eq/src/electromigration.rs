use crate::error::{EqError, Result};

/// Temperature at which the SG13G2 Process Specification, section 2.15, rates its current
/// densities, for 11 years.
pub const RATED_TEMPERATURE_C: f64 = 105.0;

/// Highest die temperature of the specification's operating range.
pub const HOTTEST_DIE_C: f64 = 125.0;

/// Black's equation, MTTF proportional to J^-n exp(Ea/kT), with the activation energy and
/// current exponent that design review M4 takes for the kit's aluminium metals.
pub const ACTIVATION_ENERGY_EV: f64 = 0.8;
pub const CURRENT_EXPONENT: f64 = 2.0;

const BOLTZMANN_EV_PER_K: f64 = 8.617_333e-5;
const KELVIN: f64 = 273.15;

/// Largest TopMetal2 current per um of width and TopVia2 current per cut at the rating.
pub const TOPMETAL2_MA_PER_UM: f64 = 16.0;
pub const TOPVIA2_MA_PER_CUT: f64 = 10.0;

/// Factor on the rated current density that keeps the rated lifetime at `temperature_c`.
pub fn derating(temperature_c: f64) -> Result<f64> {
    if !temperature_c.is_finite() || temperature_c + KELVIN <= 0.0 {
        return Err(EqError::Param(format!(
            "temperature of {temperature_c} C is not a temperature"
        )));
    }
    let rated = RATED_TEMPERATURE_C + KELVIN;
    let hot = temperature_c + KELVIN;
    let exponent =
        ACTIVATION_ENERGY_EV / (CURRENT_EXPONENT * BOLTZMANN_EV_PER_K) * (1.0 / hot - 1.0 / rated);
    Ok(exponent.exp())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn derating_against_hand_calculation() {
        // exp(0.8 / (2 k) (1/398.15 K - 1/378.15 K)) = exp(-0.6166) = 0.5398
        assert!((derating(125.0).unwrap() - 0.5398).abs() < 1e-4);
        // 15 K of self-heating above 125 C: exp(-1.0400) = 0.3535
        assert!((derating(140.0).unwrap() - 0.3535).abs() < 1e-4);
        assert!((derating(RATED_TEMPERATURE_C).unwrap() - 1.0).abs() < 1e-12);
        assert!(derating(27.0).unwrap() > 1.0);
    }

    #[test]
    fn refuses_no_temperature() {
        assert!(derating(f64::NAN).is_err());
        assert!(derating(-273.15).is_err());
        assert!(derating(-273.14).is_ok());
    }
}
