use std::fmt::Display;
use std::fs;
use std::path::Path;

use kemiq_eq::electromigration::{
    derating, HOTTEST_DIE_C, TOPMETAL2_MA_PER_UM, TOPVIA2_MA_PER_CUT,
};
use kemiq_eq::npn::{self, Bias, OutputCapacitance};
use kemiq_eq::tuned_load::tuned_load;
use kemiq_eq::units::{Capacitance, Frequency, Inductance};
use kemiq_spiral::deck;
use kemiq_spiral::geometry::SpiralKind;
use kemiq_spiral::model::Spiral;
use kemiq_spiral::sizing::{self, Request};
use kemiq_spiral::stack::Process;

use crate::error::{GenError, Result};
use crate::gilbert::{MAX_DEVICES, TAIL_FACTOR};
use crate::npn::Npn13G2;

/// Folder of the output-capacitance run under the run folder, emptied before each run.
pub const CAPACITANCE_RUN: &str = "cout";

/// Rounds of sizing before a spiral and its own plate capacitance must have settled.
const ROUNDS: usize = 10;

/// What the tuned loads and the even-mode inductors of one mixer block are sized from.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct MixerSpec {
    pub frequency: f64,
    pub tail_current: f64,
    /// npn13G2 in parallel in each quad transistor.
    pub quad_devices: u32,
    /// Nx of each of those devices.
    pub emitters: u32,
    pub vce: f64,
    /// Wiring and anything else on one output node besides the four quad transistors and
    /// the tuned load's own spiral, F.
    pub node_capacitance: f64,
    /// Ratio of the tuned load's inductance to the formula's, set by simulation of the block.
    pub load_trim: f64,
}

impl MixerSpec {
    /// Refuses what the kit or the Gilbert cell cannot draw, before any simulation.
    pub fn check(&self) -> Result<()> {
        let refuse = |reason: String| Err(GenError::Param(reason));
        if !(self.frequency.is_finite() && self.frequency > 0.0) {
            return refuse(format!(
                "carrier of {} Hz: it must be positive and finite",
                self.frequency
            ));
        }
        if !(1..=MAX_DEVICES).contains(&self.quad_devices) {
            return refuse(format!(
                "{} npn13G2 per quad transistor: the Gilbert cell takes 1 to {MAX_DEVICES}",
                self.quad_devices
            ));
        }
        let device = Npn13G2::new(self.emitters)?;
        device.check_current(self.device_current(), "quad device")?;
        if !(self.vce.is_finite() && self.vce > 0.0) {
            return refuse(format!(
                "quad VCE of {} V: it must be positive and finite",
                self.vce
            ));
        }
        if !(self.load_trim.is_finite() && (0.5..=2.5).contains(&self.load_trim)) {
            return refuse(format!(
                "tuned-load trim of {}: it must lie between 0.5 and 2.5",
                self.load_trim
            ));
        }
        if !(self.node_capacitance.is_finite() && self.node_capacitance >= 0.0) {
            return refuse(format!(
                "other capacitance on the output node of {} F: it must be zero or positive",
                self.node_capacitance
            ));
        }
        Ok(())
    }

    /// Collector current of one quad device, half the tail shared by its devices. This is its
    /// DC whether the LO runs or stops (design review W6).
    pub fn device_current(&self) -> f64 {
        self.tail_current / 2.0 / f64::from(self.quad_devices)
    }

    /// DC through each half of the tuned load, the current of its side of the conducting quad
    /// pair with the tail's margin for the current-density rule.
    pub fn load_current(&self) -> f64 {
        TAIL_FACTOR * self.tail_current / 2.0
    }
}

/// A shunt inductor, its spiral and what it resonates at the carrier.
#[derive(Clone, Debug)]
pub struct Resonator {
    /// Inductance of the formula from one node to AC ground before the spiral's own plate
    /// capacitance is added.
    pub without_plate: Inductance,
    /// Inductance of the formula with the plate capacitance of the chosen spiral. An inductor2
    /// gives it within the sizing tolerance, and a centre-tapped inductor3 gives twice it from
    /// LA to LB, half from each end to its tap.
    pub inductance: Inductance,
    /// Everything that the inductor resonates, the spiral's plate capacitance at its node
    /// terminal included.
    pub capacitance: Capacitance,
    pub spiral: Spiral,
    /// The d that the kit's LVS deck measures on the PCell drawn for the spiral, for the
    /// schematic.
    pub measured_diameter_nm: i64,
    /// DC through the winding, A.
    pub dc_current: f64,
}

/// The floors on the tuned load's spiral from its DC current, derated to the hottest die.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CurrentFloor {
    pub derating: f64,
    pub current: f64,
    pub min_width_nm: i64,
    pub min_topvia2_per_side: u32,
}

#[derive(Clone, Debug)]
pub struct MixerSizing {
    /// One npn13G2 at the quad device's average current.
    pub device: OutputCapacitance,
    /// One quad transistor: its devices in parallel.
    pub transistor: Capacitance,
    /// One per output node, from vcc to outp or outn.
    pub tuned_load: Resonator,
    /// One per quad tail, to a node decoupled by a cap_cmim.
    pub even_mode: Resonator,
    pub floor: CurrentFloor,
}

fn refused<E: Display>(what: &'static str) -> impl Fn(E) -> GenError {
    move |error| GenError::Param(format!("{what}: {error}"))
}

/// Sizes the tuned loads and the even-mode inductors of one mixer block, with the output
/// capacitance from an ngspice run in `run`/cout.
///
/// Four quad transistors share each output node, so the tuned load is
/// L = 1/(16 (pi f)^2 (C + C_other/4)) from each output to AC ground, with C the output
/// capacitance of one quad transistor and C_other the given node capacitance plus the
/// spiral's plate capacitance at the node. The tuned load is one centre-tapped inductor3 of
/// 2 L across outp and outn, with a quarter of its plate at each output. The even-mode
/// inductor resonates half the output capacitance of one quad transistor (thesis, section
/// 3.3.5) plus half of its own plate capacitance. Each spiral is sized again with the plate
/// capacitance of the last until the geometry repeats.
pub fn size(run: &Path, spec: &MixerSpec) -> Result<MixerSizing> {
    spec.check()?;
    let frequency = Frequency::new(spec.frequency).map_err(refused("carrier"))?;
    let bias = Bias::new(spec.device_current(), spec.vce, spec.emitters)
        .map_err(refused("quad device"))?;
    let process = Process::from_env().map_err(refused("spiral stack"))?;

    let folder = run.join(CAPACITANCE_RUN);
    if folder.exists() {
        fs::remove_dir_all(&folder).map_err(|source| GenError::Io {
            path: folder.clone(),
            source,
        })?;
    }
    let device = npn::output_capacitance(&folder, &bias, frequency)
        .map_err(refused("output capacitance"))?;
    let transistor = Capacitance::new(f64::from(spec.quad_devices) * device.capacitance.value())
        .map_err(refused("quad transistor"))?;

    // tuned load, drawn for its side's DC
    let factor = derating(HOTTEST_DIE_C).map_err(refused("derating"))?;
    let current = spec.load_current();
    let current_ma = current * 1e3;
    let floor = CurrentFloor {
        derating: factor,
        current,
        min_width_nm: (current_ma / (TOPMETAL2_MA_PER_UM * factor) * 100.0).ceil() as i64 * 10,
        min_topvia2_per_side: (current_ma / (TOPVIA2_MA_PER_CUT * factor)).ceil() as u32,
    };
    // one centre-tapped spiral across outp and outn, vcc at its tap, so that no vcc strap lies
    // in the differential loop (design review W4)
    let load_request = Request {
        frequency_hz: spec.frequency,
        min_width_nm: Some(floor.min_width_nm),
        min_topvia2_per_side: Some(floor.min_topvia2_per_side),
        ..Request::new(SpiralKind::Inductor3, 1.0)
    };
    let load = |plate: f64| {
        let (inductance, capacitance) =
            tuned_load(frequency, transistor, spec.node_capacitance + plate)
                .map(|load| (load.inductance, load.node_capacitance))
                .map_err(refused("tuned load"))?;
        let trimmed =
            Inductance::new(inductance.value() * spec.load_trim).map_err(refused("tuned load"))?;
        Ok((trimmed, capacitance))
    };
    let tuned_load = resonator(load_request, &process, current, load, "tuned load")?;

    // even-mode inductor, no DC
    let even_request = Request {
        frequency_hz: spec.frequency,
        ..Request::new(SpiralKind::Inductor2, 1.0)
    };
    let omega = frequency.omega();
    let even = |plate: f64| {
        let capacitance = Capacitance::new(transistor.value() / 2.0 + plate)
            .map_err(refused("even-mode inductor"))?;
        let inductance = Inductance::new(1.0 / (omega * omega * capacitance.value()))
            .map_err(refused("even-mode inductor"))?;
        Ok((inductance, capacitance))
    };
    let even_mode = resonator(even_request, &process, 0.0, even, "even-mode inductor")?;

    Ok(MixerSizing {
        device,
        transistor,
        tuned_load,
        even_mode,
        floor,
    })
}

/// How a spiral of `kind` spans its node: the inductance that it is sized for, per unit of the
/// formula's, and the share of its plate capacitance at the node. An inductor2 runs from the
/// node to AC ground with half its plate at either end. A centre-tapped inductor3 runs from
/// one node of a differential pair to the other, twice the formula's, and each half-winding
/// puts half its own plate at either end, a quarter of the whole at each node.
pub fn node_share(kind: SpiralKind) -> (f64, f64) {
    match kind {
        SpiralKind::Inductor2 => (1.0, 0.5),
        SpiralKind::Inductor3 => (2.0, 0.25),
    }
}

/// `formula` gives the inductance and the capacitance that it resonates for a plate
/// capacitance at the inductor's node terminal.
fn resonator(
    request: Request,
    process: &Process,
    dc_current: f64,
    formula: impl Fn(f64) -> Result<(Inductance, Capacitance)>,
    what: &'static str,
) -> Result<Resonator> {
    let (span, plate_share) = node_share(request.kind);
    let (without_plate, _) = formula(0.0)?;
    let mut target = without_plate;
    let mut previous = None;
    for _ in 0..ROUNDS {
        let spiral = sizing::size(
            &Request {
                inductance: span * target.value(),
                ..request
            },
            process,
        )
        .map_err(refused(what))?;
        let (inductance, capacitance) = formula(plate_share * spiral.plate.total())?;
        if previous == Some(spiral.geometry) {
            let measured_diameter_nm =
                deck::measured_diameter_nm(&spiral.geometry).map_err(refused(what))?;
            return Ok(Resonator {
                without_plate,
                inductance,
                capacitance,
                spiral,
                measured_diameter_nm,
                dc_current,
            });
        }
        previous = Some(spiral.geometry);
        target = inductance;
    }
    Err(GenError::Param(format!(
        "{what}: the spiral did not settle in {ROUNDS} rounds"
    )))
}
