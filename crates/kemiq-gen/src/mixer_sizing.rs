use std::fmt::Display;
use std::fs;
use std::path::Path;

use kemiq_eq::electromigration::{
    derating, HOTTEST_DIE_C, TOPMETAL2_MA_PER_UM, TOPVIA2_MA_PER_CUT,
};
use kemiq_eq::npn::{self, Bias, OutputCapacitance};
use kemiq_eq::tuned_load::{tuned_load, TunedLoad as TunedLoad0};
use kemiq_eq::units::{Capacitance, Frequency, Inductance};
use kemiq_spiral::deck;
use kemiq_spiral::geometry::SpiralKind;
use kemiq_spiral::model::Spiral;
use kemiq_spiral::sizing::{self, Request};
use kemiq_spiral::stack::Process;

use crate::error::{GenError, Result};
use crate::gilbert::{MAX_DEVICES, TAIL_FACTOR};
use kemiq_layout::npn::Npn13G2;

/// Folders of the output-capacitance runs under the run folder, emptied before each run.
pub const CAPACITANCE_RUN: &str = "cout";
pub const IDLE_CAPACITANCE_RUN: &str = "cout_idle";

/// Rounds of sizing before a spiral and its own plate capacitance must have settled.
const ROUNDS: usize = 10;

/// Collector current of an idle quad device. The keepers draw about 40 uA from each quad tail
/// in sleep and in the held states alike, about 10 uA per device. The output capacitance
/// moves by 0.2 fF between 30 and 100 uA, and the bias servo of the output-capacitance run
/// misses its current by more than 1 percent below 30 uA.
pub const IDLE_DEVICE_CURRENT: f64 = 30e-6;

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
    /// the tuned load's own spirals, F: the wiring of both extracted Gilbert cells on the
    /// output, each counting its coupling to the other output twice.
    pub node_capacitance: f64,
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
    /// Inductance of the formula with the plate capacitance of the chosen spiral, which an
    /// inductor2 gives within the sizing tolerance.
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

/// One spiral as drawn, with the d that the kit's LVS deck measures on it.
#[derive(Clone, Debug)]
pub struct DrawnSpiral {
    pub spiral: Spiral,
    pub measured_diameter_nm: i64,
}

impl DrawnSpiral {
    fn of(spiral: Spiral, what: &'static str) -> Result<DrawnSpiral> {
        let measured_diameter_nm =
            deck::measured_diameter_nm(&spiral.geometry).map_err(refused(what))?;
        Ok(DrawnSpiral {
            spiral,
            measured_diameter_nm,
        })
    }

    fn inductance(&self) -> f64 {
        self.spiral.network.effective_inductance()
    }
}

/// The tuned load across outp and outn: a centre-tapped inductor3 with vcc at its tap, and,
/// where the least inductor3 that carries the DC is still too large, an inductor2 from outp to
/// outn in parallel, which carries no DC.
#[derive(Clone, Debug)]
pub struct TunedLoad {
    /// Inductance of the formula from one output to AC ground before the plates are added.
    pub without_plate: Inductance,
    /// The same with the plates of the chosen spirals.
    pub inductance: Inductance,
    /// Everything on one output node, the plates included.
    pub capacitance: Capacitance,
    pub centre_tapped: DrawnSpiral,
    pub across: Option<DrawnSpiral>,
    /// DC through each half of the centre-tapped spiral, A.
    pub dc_current: f64,
}

impl TunedLoad {
    /// Inductance of the drawn spirals from outp to outn at the carrier, from the model.
    pub fn differential_inductance(&self) -> f64 {
        let centre = self.centre_tapped.inductance();
        match &self.across {
            Some(across) => 1.0 / (1.0 / centre + 1.0 / across.inductance()),
            None => centre,
        }
    }

    /// Where half the drawn differential inductance resonates one output node.
    pub fn tank_hz(&self) -> f64 {
        let per_side = self.differential_inductance() / 2.0;
        1.0 / (2.0 * std::f64::consts::PI * (per_side * self.capacitance.value()).sqrt())
    }
}

/// The floors on the tuned load's spiral from its DC current, derated to the hottest die.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CurrentFloor {
    pub derating: f64,
    pub current: f64,
    pub min_width_nm: i64,
    pub min_topvia2_per_side: u32,
}

/// The output capacitance of the quad devices, and the current floor of the tuned load.
#[derive(Clone, Debug)]
pub struct QuadCapacitance {
    pub device: OutputCapacitance,
    pub idle_device: OutputCapacitance,
    pub transistor: Capacitance,
    pub idle_transistor: Capacitance,
    pub floor: CurrentFloor,
}

/// The quad's capacitance and each spiral of one mixer block, each spiral sized on its own so
/// that one refused leaves the other.
#[derive(Debug)]
pub struct MixerParts {
    pub quad: QuadCapacitance,
    pub tuned_load: Result<TunedLoad>,
    pub even_mode: Result<Resonator>,
}

#[derive(Clone, Debug)]
pub struct MixerSizing {
    /// One npn13G2 at the average current of a conducting quad device.
    pub device: OutputCapacitance,
    /// One npn13G2 of an idle quad transistor.
    pub idle_device: OutputCapacitance,
    /// One quad transistor: its devices in parallel, conducting and idle.
    pub transistor: Capacitance,
    pub idle_transistor: Capacitance,
    pub tuned_load: TunedLoad,
    /// One per quad tail, to a node decoupled by a cap_cmim.
    pub even_mode: Resonator,
    pub floor: CurrentFloor,
}

fn refused<E: Display>(what: &'static str) -> impl Fn(E) -> GenError {
    move |error| GenError::Param(format!("{what}: {error}"))
}

/// Sizes the tuned load and the even-mode inductors of one mixer block, with the output
/// capacitance from ngspice runs in `run`/cout and `run`/cout_idle.
///
/// Four quad transistors share each output node, and in a held state one of them conducts
/// while three are idle. The tuned load is L = 1/(16 (pi f)^2 (C + C_other/4)) from each output
/// to AC ground, with C the output capacitance of an idle quad transistor and C_other the rest
/// of the node: the conducting transistor's excess over an idle one, the given wiring and the
/// spirals' plates. Across outp and outn it is 2 L. The even-mode inductor resonates half the
/// output capacitance of one conducting quad transistor (thesis, section 3.3.5) plus half of
/// its own plate capacitance. Each spiral is sized again with the plates of the last until the
/// geometries repeat.
pub fn size(run: &Path, spec: &MixerSpec) -> Result<MixerSizing> {
    let MixerParts {
        quad,
        tuned_load,
        even_mode,
    } = size_parts(run, spec)?;
    Ok(MixerSizing {
        device: quad.device,
        idle_device: quad.idle_device,
        transistor: quad.transistor,
        idle_transistor: quad.idle_transistor,
        tuned_load: tuned_load?,
        even_mode: even_mode?,
        floor: quad.floor,
    })
}

/// As `size`, with the tuned load and the even-mode inductor each refused on its own.
pub fn size_parts(run: &Path, spec: &MixerSpec) -> Result<MixerParts> {
    spec.check()?;
    let frequency = Frequency::new(spec.frequency).map_err(refused("carrier"))?;
    let bias = Bias::new(spec.device_current(), spec.vce, spec.emitters)
        .map_err(refused("quad device"))?;
    let idle_bias = Bias::new(IDLE_DEVICE_CURRENT, spec.vce, spec.emitters)
        .map_err(refused("idle quad device"))?;
    let process = Process::from_env().map_err(refused("spiral stack"))?;

    let device = output_capacitance(&run.join(CAPACITANCE_RUN), &bias, frequency)?;
    let idle_device = output_capacitance(&run.join(IDLE_CAPACITANCE_RUN), &idle_bias, frequency)?;
    let devices = f64::from(spec.quad_devices);
    let transistor = Capacitance::new(devices * device.capacitance.value())
        .map_err(refused("quad transistor"))?;
    let idle_transistor = Capacitance::new(devices * idle_device.capacitance.value())
        .map_err(refused("idle quad transistor"))?;

    // the tuned load, drawn for its side's DC
    let factor = derating(HOTTEST_DIE_C).map_err(refused("derating"))?;
    let current = spec.load_current();
    let current_ma = current * 1e3;
    let floor = CurrentFloor {
        derating: factor,
        current,
        min_width_nm: (current_ma / (TOPMETAL2_MA_PER_UM * factor) * 100.0).ceil() as i64 * 10,
        min_topvia2_per_side: (current_ma / (TOPVIA2_MA_PER_CUT * factor)).ceil() as u32,
    };
    let excess = transistor.value() - idle_transistor.value();
    let formula = |plate: f64| {
        tuned_load(
            frequency,
            idle_transistor,
            excess.max(0.0) + spec.node_capacitance + plate,
        )
        .map_err(refused("tuned load"))
    };
    let tuned_load = size_tuned_load(spec, &process, &floor, formula);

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
    let even_mode = resonator(even_request, &process, 0.0, even, "even-mode inductor");

    Ok(MixerParts {
        quad: QuadCapacitance {
            device,
            idle_device,
            transistor,
            idle_transistor,
            floor,
        },
        tuned_load,
        even_mode,
    })
}

fn output_capacitance(
    folder: &Path,
    bias: &Bias,
    frequency: Frequency,
) -> Result<OutputCapacitance> {
    if folder.exists() {
        fs::remove_dir_all(folder).map_err(|source| GenError::Io {
            path: folder.to_path_buf(),
            source,
        })?;
    }
    npn::output_capacitance(folder, bias, frequency).map_err(refused("output capacitance"))
}

/// The centre-tapped inductor3 of 2 L, or the least one that carries the DC with an inductor2
/// across the outputs that brings the pair down to 2 L. The inductor2 must reach the inductor3's
/// Q, so that the pair keeps it.
fn size_tuned_load(
    spec: &MixerSpec,
    process: &Process,
    floor: &CurrentFloor,
    formula: impl Fn(f64) -> Result<TunedLoad0>,
) -> Result<TunedLoad> {
    let centre_request = Request {
        frequency_hz: spec.frequency,
        min_width_nm: Some(floor.min_width_nm),
        min_topvia2_per_side: Some(floor.min_topvia2_per_side),
        ..Request::new(SpiralKind::Inductor3, 1.0)
    };
    let least = sizing::least(&centre_request, process).map_err(refused("tuned load"))?;
    let least_inductance = least.network.effective_inductance();

    let without_plate = formula(0.0)?.inductance;
    let mut target = without_plate;
    let mut previous = None;
    for _ in 0..ROUNDS {
        let differential = 2.0 * target.value();
        let (centre, across) =
            if differential >= least_inductance * (1.0 - centre_request.tolerance) {
                let centre = sizing::size(
                    &Request {
                        inductance: differential,
                        ..centre_request
                    },
                    process,
                )
                .map_err(refused("tuned load"))?;
                (centre, None)
            } else {
                let rest = 1.0 / (1.0 / differential - 1.0 / least_inductance);
                let across = sizing::size(
                    &Request {
                        frequency_hz: spec.frequency,
                        min_quality: Some(least.network.quality()),
                        ..Request::new(SpiralKind::Inductor2, rest)
                    },
                    process,
                )
                .map_err(refused("tuned load across the outputs"))?;
                (least, Some(across))
            };
        let (_, centre_share) = node_share(SpiralKind::Inductor3);
        let (_, across_share) = node_share(SpiralKind::Inductor2);
        let plate = centre_share * centre.plate.total()
            + across.map_or(0.0, |spiral| across_share * spiral.plate.total());
        let node = formula(plate)?;
        let geometries = (centre.geometry, across.map(|spiral| spiral.geometry));
        if previous == Some(geometries) {
            return Ok(TunedLoad {
                without_plate,
                inductance: node.inductance,
                capacitance: node.node_capacitance,
                centre_tapped: DrawnSpiral::of(centre, "tuned load")?,
                across: across
                    .map(|spiral| DrawnSpiral::of(spiral, "tuned load across the outputs"))
                    .transpose()?,
                dc_current: floor.current,
            });
        }
        previous = Some(geometries);
        target = node.inductance;
    }
    Err(GenError::Param(format!(
        "tuned load: the spirals did not settle in {ROUNDS} rounds"
    )))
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
