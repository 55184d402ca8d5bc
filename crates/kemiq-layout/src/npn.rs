use crate::error::{LayoutError, Result};

/// Largest emitter count that the npn13G2 PCell draws and its model card accepts.
pub const MAX_EMITTERS: u32 = 10;

/// Upper end of the model card's collector current range, per emitter.
pub const MAX_CURRENT_PER_EMITTER: f64 = 3e-3;

/// npn13G2 with its fixed 0.07 um by 0.9 um emitter, `emitters` of them side by side (Nx).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Npn13G2 {
    emitters: u32,
}

impl Npn13G2 {
    pub fn new(emitters: u32) -> Result<Self> {
        if emitters == 0 || emitters > MAX_EMITTERS {
            return Err(LayoutError::Param(format!(
                "npn13G2 with Nx = {emitters}: the kit accepts 1 to {MAX_EMITTERS} emitters"
            )));
        }
        Ok(Npn13G2 { emitters })
    }

    pub fn emitters(&self) -> u32 {
        self.emitters
    }

    /// Name of the drawn device cell, one per emitter count.
    pub fn cell_name(&self) -> String {
        format!("npn13G2_nx{}", self.emitters)
    }

    pub fn spice_params(&self) -> String {
        format!("Nx={}", self.emitters)
    }

    pub fn pcell_params(&self) -> Vec<(String, String)> {
        vec![("Nx".to_string(), self.emitters.to_string())]
    }

    /// Refuses a collector current outside the model card's range for this size.
    pub fn check_current(&self, collector_current: f64, role: &str) -> Result<()> {
        let limit = MAX_CURRENT_PER_EMITTER * self.emitters as f64;
        if !collector_current.is_finite() || collector_current <= 0.0 {
            return Err(LayoutError::Param(format!(
                "{role}: collector current {collector_current} A must be positive and finite"
            )));
        }
        if collector_current > limit {
            return Err(LayoutError::Param(format!(
                "{role}: {:.3} mA in npn13G2 with Nx = {} exceeds the kit's {:.1} mA per emitter",
                collector_current * 1e3,
                self.emitters,
                MAX_CURRENT_PER_EMITTER * 1e3
            )));
        }
        Ok(())
    }
}
