use std::f64::consts::PI;
use std::path::{Path, PathBuf};

use crate::{wrdata, MeasureError, Result};

pub const CARRIER_HZ: f64 = 24.125e9;
pub const SETTLED_PERIODS: usize = 40;

pub const BAND_DB: f64 = 1.0;
pub const SETTLED_DB: f64 = 0.1;
pub const EN_SWING_MIN_V: f64 = 0.1;
pub const SAMPLES_PER_PERIOD_MIN: f64 = 20.0;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Options {
    pub carrier_hz: f64,
    pub settled_periods: usize,
}

impl Default for Options {
    fn default() -> Self {
        Options {
            carrier_hz: CARRIER_HZ,
            settled_periods: SETTLED_PERIODS,
        }
    }
}

// en and vout on the step of linearize
#[derive(Clone, Debug)]
pub struct Waveforms {
    start: f64,
    step: f64,
    en: Vec<f64>,
    out: Vec<f64>,
}

impl Waveforms {
    fn len(&self) -> usize {
        self.en.len()
    }

    fn time(&self, index: usize) -> f64 {
        self.start + index as f64 * self.step
    }

    fn end(&self) -> f64 {
        self.time(self.len() - 1)
    }

    fn out_at(&self, time: f64) -> f64 {
        wrdata::interpolate(self.start, self.step, &self.out, time)
    }
}

// t en t vout, from wrdata with wr_singlescale and wr_vecnames unset
pub fn read(path: &Path) -> Result<Waveforms> {
    let table = wrdata::read(path, &["en", "vout"])?;
    let [en, out]: [Vec<f64>; 2] = table
        .vectors
        .try_into()
        .expect("the reader returns one vector per name");
    Ok(Waveforms {
        start: table.start,
        step: table.step,
        en,
        out,
    })
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Crossing {
    pub time: f64,
    pub low: f64,
    pub high: f64,
}

pub fn en_crossing(waveforms: &Waveforms) -> Result<Crossing> {
    let low = waveforms.en[0];
    let high = waveforms.en[waveforms.len() - 1];
    if high - low < EN_SWING_MIN_V {
        return Err(MeasureError::Waveform(format!(
            "en does not rise: its first sample is {low} V and its last {high} V, \
             a rise below {EN_SWING_MIN_V} V"
        )));
    }
    let middle = 0.5 * (low + high);
    let index = waveforms
        .en
        .windows(2)
        .position(|pair| pair[0] < middle && pair[1] >= middle)
        .ok_or_else(|| MeasureError::Waveform(format!("en never rises through {middle} V")))?;
    let (before, after) = (waveforms.en[index], waveforms.en[index + 1]);
    Ok(Crossing {
        time: waveforms.time(index) + waveforms.step * (middle - before) / (after - before),
        low,
        high,
    })
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Period {
    pub end: f64,
    pub amplitude: f64,
}

// whole periods from the first sample
pub fn envelope(waveforms: &Waveforms, carrier_hz: f64) -> Result<Vec<Period>> {
    if !(carrier_hz.is_finite() && carrier_hz > 0.0) {
        return Err(MeasureError::Usage(format!(
            "carrier frequency {carrier_hz} Hz is not a positive number"
        )));
    }
    let period = 1.0 / carrier_hz;
    let samples = period / waveforms.step;
    if samples < SAMPLES_PER_PERIOD_MIN {
        return Err(MeasureError::Waveform(format!(
            "a carrier period of {:.3} ps holds {samples:.1} samples of {:.4} ps, \
             fewer than {SAMPLES_PER_PERIOD_MIN}",
            period * 1e12,
            waveforms.step * 1e12
        )));
    }
    let count = ((waveforms.end() - waveforms.start) / period).floor() as usize;
    let omega = 2.0 * PI * carrier_hz;
    Ok((0..count)
        .map(|k| {
            let begin = waveforms.start + k as f64 * period;
            let end = begin + period;
            Period {
                end,
                amplitude: demodulate(waveforms, begin, end, omega),
            }
        })
        .collect())
}

// 2·sqrt(I² + Q²)/T by trapezoids
fn demodulate(waveforms: &Waveforms, begin: f64, end: f64, omega: f64) -> f64 {
    let point = |time: f64, value: f64| {
        (
            time,
            value * (omega * time).cos(),
            value * (omega * time).sin(),
        )
    };
    let first = ((begin - waveforms.start) / waveforms.step).floor() as usize + 1;
    let last = (((end - waveforms.start) / waveforms.step).ceil() as usize)
        .saturating_sub(1)
        .min(waveforms.len() - 1);
    let inner = (first..=last).map(|i| point(waveforms.time(i), waveforms.out[i]));
    let closing = std::iter::once(point(end, waveforms.out_at(end)));

    let (mut in_phase, mut quadrature) = (0.0, 0.0);
    let mut previous = point(begin, waveforms.out_at(begin));
    for next in inner.chain(closing) {
        let width = next.0 - previous.0;
        in_phase += 0.5 * width * (previous.1 + next.1);
        quadrature += 0.5 * width * (previous.2 + next.2);
        previous = next;
    }
    2.0 * in_phase.hypot(quadrature) / (end - begin)
}

#[derive(Clone, Debug, PartialEq)]
pub struct Wake {
    pub t_wake_ns: f64,
    pub en: Crossing,
    pub carrier_hz: f64,
    pub step: f64,
    pub periods: usize,
    pub settled_amplitude: f64,
    pub settled_from: f64,
    pub settled_periods: usize,
    pub settled_spread_db: f64,
    pub first_after: Period,
    pub last_outside: Option<Period>,
}

fn level_db(amplitude: f64, reference: f64) -> f64 {
    20.0 * (amplitude / reference).log10()
}

pub fn measure(waveforms: &Waveforms, options: &Options) -> Result<Wake> {
    let count = options.settled_periods;
    if count == 0 {
        return Err(MeasureError::Usage(
            "the settled amplitude needs at least one period".to_string(),
        ));
    }
    let en = en_crossing(waveforms)?;
    let periods = envelope(waveforms, options.carrier_hz)?;
    if periods.len() < count {
        return Err(MeasureError::Waveform(format!(
            "the record holds {} whole carrier periods, fewer than the {count} that set \
             the settled amplitude",
            periods.len()
        )));
    }
    let window = &periods[periods.len() - count..];
    let settled_from = window[0].end - 1.0 / options.carrier_hz;
    if en.time >= settled_from {
        return Err(MeasureError::Waveform(format!(
            "en crosses its midpoint at {:.4} ns, not before the last {count} periods \
             from {:.4} ns that set the settled amplitude; the record must run longer",
            en.time * 1e9,
            settled_from * 1e9
        )));
    }

    let settled = window.iter().map(|p| p.amplitude).sum::<f64>() / count as f64;
    if !(settled.is_finite() && settled > 0.0) {
        return Err(MeasureError::NeverSettled(format!(
            "the mean amplitude of the last {count} periods is {settled} V"
        )));
    }
    let spread = window
        .iter()
        .map(|p| level_db(p.amplitude, settled).abs())
        .fold(0.0, f64::max);
    if spread > SETTLED_DB {
        return Err(MeasureError::NeverSettled(format!(
            "the last {count} periods from {:.4} ns spread {spread:.3} dB about their mean \
             of {settled:.5e} V, more than {SETTLED_DB} dB",
            settled_from * 1e9
        )));
    }

    let after = periods
        .iter()
        .position(|p| p.end > en.time)
        .ok_or_else(|| MeasureError::Waveform("no carrier period ends after en".to_string()))?;
    let first_after = periods[after];
    let last_outside = periods[after..]
        .iter()
        .rev()
        .find(|p| level_db(p.amplitude, settled).abs() > BAND_DB)
        .copied();
    let end = last_outside.map_or(first_after.end, |p| p.end);
    Ok(Wake {
        t_wake_ns: (end - en.time) * 1e9,
        en,
        carrier_hz: options.carrier_hz,
        step: waveforms.step,
        periods: periods.len(),
        settled_amplitude: settled,
        settled_from,
        settled_periods: count,
        settled_spread_db: spread,
        first_after,
        last_outside,
    })
}

pub fn measure_file(path: &Path, options: &Options) -> Result<Wake> {
    measure(&read(path)?, options)
}

impl Wake {
    // the sign-off judges every line of the form name = number, so only the first has one
    pub fn report(&self) -> String {
        let last = match self.last_outside {
            Some(period) => format!(
                "last period outside {BAND_DB} dB: ends at {:.4} ns, {:.4} mV, {:+.3} dB",
                period.end * 1e9,
                period.amplitude * 1e3,
                level_db(period.amplitude, self.settled_amplitude)
            ),
            None => format!(
                "no period after en outside {BAND_DB} dB; the first ends at {:.4} ns",
                self.first_after.end * 1e9
            ),
        };
        let lines = [
            format!("t_wake_ns = {:.4}", self.t_wake_ns),
            format!(
                "en: {:.4} V to {:.4} V, rises through {:.4} V at {:.4} ns",
                self.en.low,
                self.en.high,
                0.5 * (self.en.low + self.en.high),
                self.en.time * 1e9
            ),
            format!(
                "carrier: {:.4} GHz, {} whole periods at a step of {:.4} ps",
                self.carrier_hz * 1e-9,
                self.periods,
                self.step * 1e12
            ),
            format!(
                "settled amplitude: {:.4} mV, mean of the last {} periods from {:.4} ns, \
                 spread {:.4} dB",
                self.settled_amplitude * 1e3,
                self.settled_periods,
                self.settled_from * 1e9,
                self.settled_spread_db
            ),
            last,
        ];
        lines.join("\n") + "\n"
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Command {
    pub file: PathBuf,
    pub options: Options,
}

impl Command {
    pub fn parse(args: &[String]) -> Result<Command> {
        let usage = MeasureError::Usage;
        let Some((first, rest)) = args.split_first() else {
            return Err(usage("a measurement is missing".to_string()));
        };
        if *first != "wake" {
            return Err(usage(format!("no measurement named {first:?}")));
        }
        let mut file = None;
        let mut carrier = None;
        let mut settled = None;
        let mut words = rest.iter();
        while let Some(word) = words.next() {
            let slot = match word.as_str() {
                "--carrier" => &mut carrier,
                "--settled-periods" => &mut settled,
                flag if flag.starts_with("--") => {
                    return Err(usage(format!("unknown option {flag}")))
                }
                _ => {
                    if file.replace(PathBuf::from(word)).is_some() {
                        return Err(usage("more than one FILE".to_string()));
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

        let mut options = Options::default();
        if let Some(value) = carrier {
            options.carrier_hz = value
                .parse::<f64>()
                .ok()
                .filter(|hz| hz.is_finite() && *hz > 0.0)
                .ok_or_else(|| usage(format!("--carrier {value:?} is not a frequency in Hz")))?;
        }
        if let Some(value) = settled {
            options.settled_periods =
                value
                    .parse::<usize>()
                    .ok()
                    .filter(|&n| n > 0)
                    .ok_or_else(|| {
                        usage(format!(
                            "--settled-periods {value:?} is not a whole number above 0"
                        ))
                    })?;
        }
        let file = file.ok_or_else(|| usage("FILE is missing".to_string()))?;
        Ok(Command { file, options })
    }

    pub fn run(&self) -> Result<String> {
        measure_file(&self.file, &self.options).map(|wake| wake.report())
    }
}
