use std::f64::consts::{FRAC_PI_2, PI};
use std::fmt::Write as _;
use std::ops::{Add, Mul, Sub};
use std::path::{Path, PathBuf};

use crate::wake::{CARRIER_HZ, SAMPLES_PER_PERIOD_MIN};
use crate::{wrdata, MeasureError, Result};

pub const STATES: usize = 4;
pub const PERIODS: usize = 20;
pub const LOAD_OHM: f64 = 100.0;
pub const LO_DBM: f64 = -6.0;

pub const VECTORS: [&str; 7] = ["vout", "vce_a", "vce_b", "ic_a", "ic_b", "vce_c", "vce_d"];

// of the step, as in the wake measurement
const STEP_TOLERANCE: f64 = 0.01;

const FIT_FLOOR: f64 = 1e-9;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Options {
    pub carrier_hz: f64,
    pub periods: usize,
    pub settle_time: f64,
    pub load_ohm: f64,
    pub lo_dbm: f64,
}

impl Default for Options {
    fn default() -> Self {
        Options {
            carrier_hz: CARRIER_HZ,
            periods: PERIODS,
            settle_time: 0.0,
            load_ohm: LOAD_OHM,
            lo_dbm: LO_DBM,
        }
    }
}

impl Options {
    pub fn check(&self) -> Result<()> {
        let usage = |msg: String| Err(MeasureError::Usage(msg));
        if !(self.carrier_hz.is_finite() && self.carrier_hz > 0.0) {
            return usage(format!(
                "carrier frequency {} Hz is not a positive number",
                self.carrier_hz
            ));
        }
        if self.periods == 0 {
            return usage("the phasor needs at least one carrier period".to_string());
        }
        if !(self.settle_time.is_finite() && self.settle_time >= 0.0) {
            return usage(format!(
                "settling time {} s is not a time from 0",
                self.settle_time
            ));
        }
        if !(self.load_ohm.is_finite() && self.load_ohm > 0.0) {
            return usage(format!("load {} ohm is not a resistance", self.load_ohm));
        }
        if !self.lo_dbm.is_finite() {
            return usage(format!("LO power {} dBm is not a number", self.lo_dbm));
        }
        Ok(())
    }
}

#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Phasor {
    pub real: f64,
    pub imaginary: f64,
}

impl Phasor {
    pub fn new(real: f64, imaginary: f64) -> Phasor {
        Phasor { real, imaginary }
    }

    pub fn polar(magnitude: f64, radians: f64) -> Phasor {
        Phasor::new(magnitude * radians.cos(), magnitude * radians.sin())
    }

    pub fn magnitude(self) -> f64 {
        self.real.hypot(self.imaginary)
    }

    pub fn squared_magnitude(self) -> f64 {
        self.real * self.real + self.imaginary * self.imaginary
    }

    pub fn degrees(self) -> f64 {
        self.imaginary.atan2(self.real).to_degrees()
    }

    pub fn conjugate(self) -> Phasor {
        Phasor::new(self.real, -self.imaginary)
    }
}

impl Add for Phasor {
    type Output = Phasor;
    fn add(self, other: Phasor) -> Phasor {
        Phasor::new(self.real + other.real, self.imaginary + other.imaginary)
    }
}

impl Sub for Phasor {
    type Output = Phasor;
    fn sub(self, other: Phasor) -> Phasor {
        Phasor::new(self.real - other.real, self.imaginary - other.imaginary)
    }
}

impl Mul for Phasor {
    type Output = Phasor;
    fn mul(self, other: Phasor) -> Phasor {
        Phasor::new(
            self.real * other.real - self.imaginary * other.imaginary,
            self.real * other.imaginary + self.imaginary * other.real,
        )
    }
}

impl Mul<f64> for Phasor {
    type Output = Phasor;
    fn mul(self, scale: f64) -> Phasor {
        Phasor::new(self.real * scale, self.imaginary * scale)
    }
}

// the seven vectors of one held state on the step of linearize
#[derive(Clone, Debug)]
pub struct Record {
    start: f64,
    step: f64,
    vout: Vec<f64>,
    vce_a: Vec<f64>,
    vce_b: Vec<f64>,
    ic_a: Vec<f64>,
    ic_b: Vec<f64>,
    vce_c: Vec<f64>,
    vce_d: Vec<f64>,
}

impl Record {
    fn len(&self) -> usize {
        self.vout.len()
    }

    fn time(&self, index: usize) -> f64 {
        self.start + index as f64 * self.step
    }

    fn end(&self) -> f64 {
        self.time(self.len() - 1)
    }

    fn vout_at(&self, time: f64) -> f64 {
        wrdata::interpolate(self.start, self.step, &self.vout, time)
    }
}

// t vout t vce_a t vce_b t ic_a t ic_b t vce_c t vce_d, from wrdata with wr_singlescale
// and wr_vecnames unset
pub fn read(path: &Path) -> Result<Record> {
    let table = wrdata::read(path, &VECTORS)?;
    let [vout, vce_a, vce_b, ic_a, ic_b, vce_c, vce_d]: [Vec<f64>; 7] = table
        .vectors
        .try_into()
        .expect("the reader returns one vector per name");
    Ok(Record {
        start: table.start,
        step: table.step,
        vout,
        vce_a,
        vce_b,
        ic_a,
        ic_b,
        vce_c,
        vce_d,
    })
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct State {
    pub phasor: Phasor,
    pub pout_dbm: f64,
    pub gain_db: f64,
    pub vce_min_v: f64,
    pub vce_max_v: f64,
    pub begin: f64,
    pub end: f64,
    pub step: f64,
}

fn finite(name: &str, value: f64) -> Result<f64> {
    if value.is_finite() {
        Ok(value)
    } else {
        Err(MeasureError::Waveform(format!(
            "{name} comes out as {value}"
        )))
    }
}

// the last whole periods up to the final sample; the phase is that of the carrier from t = 0
pub fn measure_state(record: &Record, options: &Options) -> Result<State> {
    options.check()?;
    let period = 1.0 / options.carrier_hz;
    let samples = period / record.step;
    if samples < SAMPLES_PER_PERIOD_MIN {
        return Err(MeasureError::Waveform(format!(
            "a carrier period of {:.3} ps holds {samples:.1} samples of {:.4} ps, \
             fewer than {SAMPLES_PER_PERIOD_MIN}",
            period * 1e12,
            record.step * 1e12
        )));
    }
    let end = record.end();
    let begin = end - options.periods as f64 * period;
    let from = options.settle_time.max(record.start);
    if begin < from - STEP_TOLERANCE * record.step {
        return Err(MeasureError::Waveform(format!(
            "the record holds {} whole carrier periods from {:.4} ns, the later of the \
             settling time and its first sample, to its end at {:.4} ns, fewer than the {} \
             that set the phasor",
            ((end - from) / period).floor().max(0.0),
            from * 1e9,
            end * 1e9,
            options.periods
        )));
    }
    let first = ((begin - record.start) / record.step).ceil().max(0.0) as usize;

    let omega = 2.0 * PI * options.carrier_hz;
    let point = |time: f64, value: f64| Phasor::polar(value, -omega * time);
    let mut sum = Phasor::default();
    let (mut previous_time, mut previous) = (begin, point(begin, record.vout_at(begin)));
    for index in first..record.len() {
        let time = record.time(index);
        let next = point(time, record.vout[index]);
        sum = sum + (previous + next) * (0.5 * (time - previous_time));
        (previous_time, previous) = (time, next);
    }
    let phasor = sum * (2.0 / (end - begin));
    if phasor.magnitude() == 0.0 {
        return Err(MeasureError::Waveform(
            "the output phasor at the carrier is zero".to_string(),
        ));
    }
    let pout_dbm = finite(
        "pout_dbm",
        10.0 * (phasor.squared_magnitude() / (2.0 * options.load_ohm) / 1e-3).log10(),
    )?;

    // a tie in current takes the lower VCE
    let vce_min_v = (first..record.len())
        .map(|i| {
            let (a, b) = (record.vce_a[i], record.vce_b[i]);
            if record.ic_a[i] > record.ic_b[i] {
                a
            } else if record.ic_b[i] > record.ic_a[i] {
                b
            } else {
                a.min(b)
            }
        })
        .fold(f64::INFINITY, f64::min);
    let vce_max_v = (first..record.len())
        .flat_map(|i| {
            [
                record.vce_a[i],
                record.vce_b[i],
                record.vce_c[i],
                record.vce_d[i],
            ]
        })
        .fold(f64::NEG_INFINITY, f64::max);
    Ok(State {
        phasor,
        pout_dbm,
        gain_db: pout_dbm - options.lo_dbm,
        vce_min_v,
        vce_max_v,
        begin,
        end,
        step: record.step,
    })
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Constellation {
    pub fit: Phasor,
    pub evm_pct: f64,
    pub leak_dbc: f64,
}

pub fn ideal(state: usize) -> Phasor {
    Phasor::polar(1.0, state as f64 * FRAC_PI_2)
}

// least squares in gain and phase against exp(j k 90 deg)
pub fn constellation(phasors: &[Phasor; STATES]) -> Result<Constellation> {
    let count = STATES as f64;
    let fit = (0..STATES).fold(Phasor::default(), |sum, k| {
        sum + phasors[k] * ideal(k).conjugate()
    }) * (1.0 / count);
    let mean = phasors.iter().fold(Phasor::default(), |sum, p| sum + *p) * (1.0 / count);
    let rms = (phasors.iter().map(|p| p.squared_magnitude()).sum::<f64>() / count).sqrt();
    // rounding leaves about 1e-16 of a constellation that fits nothing
    if fit.magnitude() <= FIT_FLOOR * rms {
        return Err(MeasureError::Waveform(format!(
            "the fitted constellation is {:.3e} of the rms phasor; the states do not step \
             by +90 degrees",
            fit.magnitude() / rms
        )));
    }
    let error: f64 = (0..STATES)
        .map(|k| (phasors[k] - fit * ideal(k)).squared_magnitude())
        .sum();
    let evm_pct = 100.0 * (error / (count * fit.squared_magnitude())).sqrt();

    let leak_dbc = 20.0 * (mean.magnitude() / rms).log10();
    Ok(Constellation {
        fit,
        evm_pct: finite("evm_pct", evm_pct)?,
        leak_dbc: finite("leak_dbc", leak_dbc)?,
    })
}

#[derive(Clone, Debug, PartialEq)]
pub struct States {
    pub options: Options,
    pub per_state: Vec<State>,
    pub vce_min_v: f64,
    pub vce_min_state: usize,
    pub vce_max_v: f64,
    pub vce_max_state: usize,
    pub constellation: Constellation,
}

pub fn measure_dir(dir: &Path, options: &Options) -> Result<States> {
    options.check()?;
    let per_state = (0..STATES)
        .map(|k| {
            let path = state_file(dir, k);
            measure_state(&read(&path)?, options).map_err(|e| match e {
                MeasureError::Waveform(msg) => {
                    MeasureError::Waveform(format!("{}: {msg}", path.display()))
                }
                other => other,
            })
        })
        .collect::<Result<Vec<State>>>()?;
    summarize(per_state, options)
}

pub fn state_file(dir: &Path, state: usize) -> PathBuf {
    dir.join(format!("state{state}.txt"))
}

fn summarize(per_state: Vec<State>, options: &Options) -> Result<States> {
    let mut vce_min_state = 0;
    let mut vce_max_state = 0;
    for (k, state) in per_state.iter().enumerate() {
        if state.vce_min_v < per_state[vce_min_state].vce_min_v {
            vce_min_state = k;
        }
        if state.vce_max_v > per_state[vce_max_state].vce_max_v {
            vce_max_state = k;
        }
    }
    let phasors: [Phasor; STATES] = std::array::from_fn(|k| per_state[k].phasor);
    Ok(States {
        options: *options,
        vce_min_v: per_state[vce_min_state].vce_min_v,
        vce_min_state,
        vce_max_v: per_state[vce_max_state].vce_max_v,
        vce_max_state,
        constellation: constellation(&phasors)?,
        per_state,
    })
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Figures {
    All,
    Leak,
}

impl States {
    // the sign-off judges every line of the form name = number, pout_dbm and gain_db once
    // for each state
    pub fn report(&self, figures: Figures) -> String {
        let mut text = String::new();
        let fit = self.constellation.fit;
        if figures == Figures::All {
            for state in &self.per_state {
                let _ = writeln!(text, "pout_dbm = {:.4}", state.pout_dbm);
            }
            for state in &self.per_state {
                let _ = writeln!(text, "gain_db = {:.4}", state.gain_db);
            }
            let _ = writeln!(text, "vce_min_v = {:.4}", self.vce_min_v);
            let _ = writeln!(text, "vce_max_v = {:.4}", self.vce_max_v);
            let _ = writeln!(text, "evm_pct = {:.4}", self.constellation.evm_pct);
        }
        let _ = writeln!(text, "leak_dbc = {:.4}", self.constellation.leak_dbc);
        for (k, state) in self.per_state.iter().enumerate() {
            let _ = writeln!(
                text,
                "state {k}: {:.4} mV at {:.3} deg, {:.4} dBm, gain {:.4} dB, conducting VCE \
                 down to {:.4} V, VCE up to {:.4} V",
                state.phasor.magnitude() * 1e3,
                state.phasor.degrees(),
                state.pout_dbm,
                state.gain_db,
                state.vce_min_v,
                state.vce_max_v
            );
        }
        let first = &self.per_state[0];
        let _ = writeln!(
            text,
            "carrier: {:.4} GHz, the last {} periods of each record, in state 0 from {:.4} ns \
             to {:.4} ns at a step of {:.4} ps; settling time {:.4} ns",
            self.options.carrier_hz * 1e-9,
            self.options.periods,
            first.begin * 1e9,
            first.end * 1e9,
            first.step * 1e12,
            self.options.settle_time * 1e9
        );
        let _ = writeln!(
            text,
            "fitted constellation: {:.4} mV at {:.3} deg; load {} ohm, LO {} dBm; least VCE \
             in state {}, largest in state {}",
            fit.magnitude() * 1e3,
            fit.degrees(),
            self.options.load_ohm,
            self.options.lo_dbm,
            self.vce_min_state,
            self.vce_max_state
        );
        text
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Command {
    pub dir: PathBuf,
    pub options: Options,
    pub figures: Figures,
}

impl Command {
    pub fn parse(args: &[String]) -> Result<Command> {
        let usage = MeasureError::Usage;
        let Some((first, rest)) = args.split_first() else {
            return Err(usage("a measurement is missing".to_string()));
        };
        if *first != "states" {
            return Err(usage(format!("no measurement named {first:?}")));
        }
        let mut dir = None;
        let mut carrier = None;
        let mut periods = None;
        let mut settle = None;
        let mut load = None;
        let mut lo = None;
        let mut only = None;
        let mut words = rest.iter();
        while let Some(word) = words.next() {
            let slot = match word.as_str() {
                "--carrier" => &mut carrier,
                "--periods" => &mut periods,
                "--settle" => &mut settle,
                "--load" => &mut load,
                "--lo-dbm" => &mut lo,
                "--only" => &mut only,
                flag if flag.starts_with("--") => {
                    return Err(usage(format!("unknown option {flag}")))
                }
                _ => {
                    if dir.replace(PathBuf::from(word)).is_some() {
                        return Err(usage("more than one DIR".to_string()));
                    }
                    continue;
                }
            };
            let value = words
                .next()
                .ok_or_else(|| usage(format!("{word} needs a value")))?;
            if slot.replace(value.as_str()).is_some() {
                return Err(usage(format!("{word} given twice")));
            }
        }

        let number = |flag: &str, value: &str, what: &str| {
            value
                .parse::<f64>()
                .ok()
                .filter(|v| v.is_finite())
                .ok_or_else(|| usage(format!("{flag} {value:?} is not {what}")))
        };
        let mut options = Options::default();
        if let Some(value) = carrier {
            options.carrier_hz = number("--carrier", value, "a frequency in Hz")?;
        }
        if let Some(value) = periods {
            options.periods = value
                .parse::<usize>()
                .ok()
                .filter(|&n| n > 0)
                .ok_or_else(|| {
                    usage(format!("--periods {value:?} is not a whole number above 0"))
                })?;
        }
        if let Some(value) = settle {
            options.settle_time = number("--settle", value, "a time in s")?;
        }
        if let Some(value) = load {
            options.load_ohm = number("--load", value, "a resistance in ohm")?;
        }
        if let Some(value) = lo {
            options.lo_dbm = number("--lo-dbm", value, "a power in dBm")?;
        }
        options.check()?;
        let figures = match only {
            None => Figures::All,
            Some("leak") => Figures::Leak,
            Some(other) => {
                return Err(usage(format!(
                    "--only {other:?}: the one figure printed alone is leak"
                )))
            }
        };
        let dir = dir.ok_or_else(|| usage("DIR is missing".to_string()))?;
        Ok(Command {
            dir,
            options,
            figures,
        })
    }

    pub fn run(&self) -> Result<String> {
        measure_dir(&self.dir, &self.options).map(|states| states.report(self.figures))
    }
}
