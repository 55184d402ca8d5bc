use std::f64::consts::{PI, SQRT_2};

use crate::error::Result;
use crate::units::{Capacitance, Frequency, Inductance, Resistance};

/// Element values of the lumped branch-line quadrature hybrid.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Hybrid {
    /// Series inductor of the two arms of impedance Z0.
    pub l1: Inductance,
    /// Series inductor of the two arms of impedance Z0/sqrt(2).
    pub l2: Inductance,
    /// Shunt capacitor at each of the four nodes.
    pub c: Capacitance,
}

/// Design of an E-band QPSK Modulator Employing a Novel Power Combining Strategy, section 3.6.2,
/// equations 3.10 to 3.12.
pub fn hybrid(frequency: Frequency, z0: Resistance) -> Result<Hybrid> {
    let f = frequency.value();
    let z0 = z0.value();
    Ok(Hybrid {
        l1: Inductance::new(z0 / (2.0 * PI * f))?,
        l2: Inductance::new(z0 / (2.0 * SQRT_2 * PI * f))?,
        c: Capacitance::new((1.0 + SQRT_2) / (2.0 * PI * f * z0))?,
    })
}
