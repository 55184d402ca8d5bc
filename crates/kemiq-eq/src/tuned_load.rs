use crate::error::{EqError, Result};
use crate::units::{Capacitance, Frequency, Inductance};

/// Collectors that share each output node of the mixer block.
pub const COLLECTORS_PER_NODE: f64 = 4.0;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct TunedLoad {
    pub inductance: Inductance,
    /// Everything that the inductor resonates on one output node.
    pub node_capacitance: Capacitance,
}

/// Collector inductor that resonates one output node at `frequency`.
///
/// Four collectors share the node, so L = 1/(16 (pi f)^2 (C + C_other/4)), with C the output
/// capacitance of one collector and C_other what else loads the node (the spiral's plate
/// capacitance and the wiring, given by the caller). Design of an E-band QPSK Modulator Employing
/// a Novel Power Combining Strategy, section 3.3.4, equation 3.6.
pub fn tuned_load(
    frequency: Frequency,
    collector: Capacitance,
    other_node_capacitance: f64,
) -> Result<TunedLoad> {
    if !other_node_capacitance.is_finite() || other_node_capacitance < 0.0 {
        return Err(EqError::Param(format!(
            "other capacitance on the output node of {other_node_capacitance} F: it must be zero or positive"
        )));
    }
    let per_collector = collector.value() + other_node_capacitance / COLLECTORS_PER_NODE;
    let pi_f = std::f64::consts::PI * frequency.value();
    let inductance = 1.0 / (16.0 * pi_f * pi_f * per_collector);
    Ok(TunedLoad {
        inductance: Inductance::new(inductance)?,
        node_capacitance: Capacitance::new(COLLECTORS_PER_NODE * per_collector)?,
    })
}
