use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::time::{SystemTime, UNIX_EPOCH};

use crate::error::{EqError, Result};
use crate::spice::{self, Deck, Kit};
use crate::units::{Capacitance, Frequency};

/// The kit's largest emitter count for npn13G2.
pub const MAX_EMITTERS: u32 = 10;

/// Current per emitter of the quad as a fraction of the peak-fT current. fT falls fast with
/// VCE at high current density, so the quad stays well below the peak.
pub const QUAD_FRACTION_OF_PEAK: f64 = 0.6;

/// Corner section of the kit's HBT library used by every run here.
pub const CORNER: &str = "hbt_typ";
const CORNER_LIBRARY: &str = "cornerHBT.lib";

const FT_FREQUENCY_HZ: f64 = 20e9;
const FT_CHECK_FREQUENCY_HZ: f64 = 10e9;
const FT_MARGIN: f64 = 5.0;
const SLOPE_TOLERANCE: f64 = 0.05;
const CURRENT_TOLERANCE: f64 = 0.01;
const VOLTAGE_TOLERANCE: f64 = 1e-3;

/// DC operating point of one npn13G2.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bias {
    collector_current: f64,
    vce: f64,
    emitters: u32,
}

impl Bias {
    /// Collector current in A, collector-emitter voltage in V and emitter count Nx.
    pub fn new(collector_current: f64, vce: f64, emitters: u32) -> Result<Bias> {
        if !(collector_current.is_finite() && collector_current > 0.0) {
            return Err(EqError::Param(format!(
                "collector current of {collector_current} A: it must be positive and finite"
            )));
        }
        if !(vce.is_finite() && vce > 0.0) {
            return Err(EqError::Param(format!(
                "VCE of {vce} V: it must be positive and finite"
            )));
        }
        if !(1..=MAX_EMITTERS).contains(&emitters) {
            return Err(EqError::Param(format!(
                "npn13G2 with {emitters} emitters: the kit allows 1 to {MAX_EMITTERS}"
            )));
        }
        Ok(Bias {
            collector_current,
            vce,
            emitters,
        })
    }

    pub fn collector_current(self) -> f64 {
        self.collector_current
    }

    pub fn vce(self) -> f64 {
        self.vce
    }

    pub fn emitters(self) -> u32 {
        self.emitters
    }
}

/// Capacitance seen at the collector with base and emitter at AC ground.
#[derive(Clone, Debug)]
pub struct OutputCapacitance {
    pub capacitance: Capacitance,
    /// Z11 at the collector, ohm.
    pub r11: f64,
    pub x11: f64,
    /// Operating point read from the run, A and V.
    pub collector_current: f64,
    pub vce: f64,
    pub run: PathBuf,
}

/// fT at one collector current.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct FtPoint {
    pub collector_current: f64,
    pub ft: f64,
}

/// fT of npn13G2 with one emitter against collector current.
#[derive(Clone, Debug)]
pub struct FtSweep {
    pub points: Vec<FtPoint>,
    pub peak: FtPoint,
    pub vce: f64,
    pub run: PathBuf,
    /// UTC date of the run, YYYY-MM-DD.
    pub date: String,
    /// Version line printed by ngspice in the run.
    pub version: String,
    pub corner: &'static str,
}

impl FtSweep {
    pub fn peak_current_per_emitter(&self) -> f64 {
        self.peak.collector_current
    }

    /// Current per emitter at the given fraction of the peak-fT current.
    pub fn current_per_emitter(&self, fraction_of_peak: f64) -> Result<f64> {
        current_per_emitter(self.peak_current_per_emitter(), fraction_of_peak)
    }

    /// Plain-text record of the sweep and of the run that made it.
    pub fn record(&self) -> String {
        let mut text = String::new();
        let _ = writeln!(text, "npn13G2 fT against collector current");
        let _ = writeln!(text, "run: {}", self.run.display());
        let _ = writeln!(text, "date: {} UTC", self.date);
        let _ = writeln!(text, "ngspice: {}", self.version);
        let _ = writeln!(text, "corner: {} of {CORNER_LIBRARY}", self.corner);
        let _ = writeln!(
            text,
            "device: npn13G2, Nx = 1, VCE = {} V, emitter and substrate grounded",
            self.vce
        );
        let _ = writeln!(
            text,
            "method: fT = f |h21(f)| at f = {} GHz with the collector AC-shorted, \
             within {} % of the same product at {} GHz",
            FT_FREQUENCY_HZ / 1e9,
            SLOPE_TOLERANCE * 100.0,
            FT_CHECK_FREQUENCY_HZ / 1e9
        );
        let _ = writeln!(text, "collector current (A)  fT (Hz)");
        for point in &self.points {
            let _ = writeln!(text, "{:.4e}  {:.4e}", point.collector_current, point.ft);
        }
        let _ = writeln!(
            text,
            "peak: {:.4e} A per emitter, fT {:.4e} Hz",
            self.peak.collector_current, self.peak.ft
        );
        text
    }

    pub fn write_record(&self, path: &Path) -> Result<()> {
        fs::write(path, self.record()).map_err(|source| EqError::Io {
            path: path.to_path_buf(),
            source,
        })
    }
}

fn spice_error(run: &Path, reason: String) -> EqError {
    EqError::Spice {
        run: run.to_path_buf(),
        reason,
    }
}

/// Base drive that holds the collector current at the current of `itarget`.
///
/// A behavioural source closes a loop from the collector current to the base voltage with a gain
/// of 1e6 V/A around a 0.9 V start, so the operating point comes out of one DC solve. The 1 kH
/// inductor keeps the loop and its source out of the AC analysis.
fn bias_lines(collector_current: f64) -> Vec<String> {
    vec![
        format!("itarget 0 target dc {collector_current:e}"),
        "rtarget target 0 1".into(),
        "bbias drive 0 v = 0.9 + 1e6*(v(target) + i(vsupply))".into(),
        "lbase drive b 1e3".into(),
    ]
}

fn check_frequency(run: &Path, asked: f64, got: f64) -> Result<()> {
    if (got / asked - 1.0).abs() > 1e-9 {
        return Err(spice_error(
            run,
            format!("AC analysis ran at {got:e} Hz instead of {asked:e} Hz"),
        ));
    }
    Ok(())
}

fn check_bias(run: &Path, what: &str, asked: f64, got: f64, tolerance: f64) -> Result<()> {
    if (got - asked).abs() > tolerance {
        return Err(spice_error(
            run,
            format!("operating point missed: {what} asked {asked:e}, got {got:e}"),
        ));
    }
    Ok(())
}

/// Output capacitance of npn13G2 from Z11 at the collector.
///
/// Method after "Design of an E-band QPSK Modulator Employing a Novel Power Combining Strategy",
/// section 3.3.4 and appendix A: a 1 A AC current into the collector, which is fed
/// through an ideal inductor, makes V(c) equal to Z11, and C = -x11 / (2 pi f (x11^2 + r11^2)).
pub fn output_capacitance(
    run_dir: &Path,
    bias: &Bias,
    frequency: Frequency,
) -> Result<OutputCapacitance> {
    let kit = Kit::from_env()?;
    let mut circuit = vec![
        kit.library(CORNER_LIBRARY, CORNER),
        format!("vsupply supply 0 dc {:e}", bias.vce),
        "lcollector supply c 1e3".into(),
        "cbase b 0 1".into(),
        "iport 0 c dc 0 ac 1".into(),
        format!("xdevice c b 0 0 npn13G2 Nx={}", bias.emitters),
    ];
    circuit.extend(bias_lines(bias.collector_current));
    let deck = Deck {
        title: format!("npn13G2 output capacitance, Nx = {}", bias.emitters),
        circuit,
        control: vec![
            "op".into(),
            "let collector_current = -i(vsupply)".into(),
            "let vce = v(c)".into(),
            "print collector_current vce".into(),
            format!("ac lin 1 {0:e} {0:e}", frequency.value()),
            "let ac_frequency = real(frequency)".into(),
            "let r11 = real(v(c))".into(),
            "let x11 = imag(v(c))".into(),
            "print ac_frequency r11 x11".into(),
        ],
    };
    let run = spice::run(
        &kit,
        run_dir,
        &deck,
        &["collector_current", "vce", "ac_frequency", "r11", "x11"],
    )?;
    let figures = &run.figures;
    check_frequency(run_dir, frequency.value(), figures.value("ac_frequency")?)?;
    let collector_current = figures.value("collector_current")?;
    let vce = figures.value("vce")?;
    let r11 = figures.value("r11")?;
    let x11 = figures.value("x11")?;
    check_bias(
        run_dir,
        "collector current",
        bias.collector_current,
        collector_current,
        CURRENT_TOLERANCE * bias.collector_current,
    )?;
    check_bias(run_dir, "VCE", bias.vce, vce, VOLTAGE_TOLERANCE)?;

    let magnitude_squared = r11 * r11 + x11 * x11;
    if magnitude_squared == 0.0 {
        return Err(spice_error(run_dir, "Z11 is zero".into()));
    }
    let value = -x11 / (frequency.omega() * magnitude_squared);
    let capacitance = Capacitance::new(value).map_err(|_| {
        spice_error(
            run_dir,
            format!("output capacitance of {value:e} F from r11 = {r11:e}, x11 = {x11:e}: it must be positive"),
        )
    })?;
    Ok(OutputCapacitance {
        capacitance,
        r11,
        x11,
        collector_current,
        vce,
        run: run.folder,
    })
}

/// fT of npn13G2 with one emitter at each collector current, from |h21| in its -20 dB/decade
/// region.
///
/// Each point is measured at 20 GHz and must agree within 5 percent with the same product at
/// 10 GHz, and fT must be at least five times the measuring frequency. The peak must lie inside
/// the swept range.
pub fn ft_sweep(run_dir: &Path, vce: f64, currents_per_emitter: &[f64]) -> Result<FtSweep> {
    if !(vce.is_finite() && vce > 0.0) {
        return Err(EqError::Param(format!(
            "VCE of {vce} V: it must be positive and finite"
        )));
    }
    if currents_per_emitter.len() < 3 {
        return Err(EqError::Param(format!(
            "fT sweep of {} currents: a peak inside the range needs at least 3",
            currents_per_emitter.len()
        )));
    }
    if let Some(current) = currents_per_emitter
        .iter()
        .find(|current| !(current.is_finite() && **current > 0.0))
    {
        return Err(EqError::Param(format!(
            "collector current of {current} A in the fT sweep: it must be positive and finite"
        )));
    }
    if currents_per_emitter
        .windows(2)
        .any(|pair| pair[1] <= pair[0])
    {
        return Err(EqError::Param(
            "fT sweep currents must rise strictly from one to the next".into(),
        ));
    }

    let kit = Kit::from_env()?;
    let mut circuit = vec![
        kit.library(CORNER_LIBRARY, CORNER),
        format!("vsupply c 0 dc {vce:e}"),
        "iport 0 b dc 0 ac 1".into(),
        "xdevice c b 0 0 npn13G2 Nx=1".into(),
    ];
    circuit.extend(bias_lines(currents_per_emitter[0]));
    let mut control = vec!["version -s".to_string()];
    let mut names = Vec::new();
    for (index, current) in currents_per_emitter.iter().enumerate() {
        control.extend([
            format!("alter itarget dc = {current:e}"),
            "op".into(),
            format!("let collector_current_{index} = -i(vsupply)"),
            format!("print collector_current_{index}"),
            format!("ac lin 3 {FT_CHECK_FREQUENCY_HZ:e} {FT_FREQUENCY_HZ:e}"),
            "let h21 = mag(i(vsupply))".into(),
            format!("let check_frequency_{index} = real(frequency[0])"),
            format!("let frequency_{index} = real(frequency[2])"),
            format!("let h21_check_{index} = h21[0]"),
            format!("let h21_{index} = h21[2]"),
            format!(
                "print check_frequency_{index} frequency_{index} h21_check_{index} h21_{index}"
            ),
        ]);
        names.extend([
            format!("collector_current_{index}"),
            format!("check_frequency_{index}"),
            format!("frequency_{index}"),
            format!("h21_check_{index}"),
            format!("h21_{index}"),
        ]);
    }
    let deck = Deck {
        title: "npn13G2 fT sweep, Nx = 1".into(),
        circuit,
        control,
    };
    let names: Vec<&str> = names.iter().map(String::as_str).collect();
    let run = spice::run(&kit, run_dir, &deck, &names)?;
    let version = run
        .version()
        .ok_or_else(|| spice_error(run_dir, "no ngspice version line in the log".into()))?
        .to_string();

    let mut points = Vec::with_capacity(currents_per_emitter.len());
    for (index, asked) in currents_per_emitter.iter().enumerate() {
        let collector_current = run.figures.value(&format!("collector_current_{index}"))?;
        check_bias(
            run_dir,
            "collector current",
            *asked,
            collector_current,
            CURRENT_TOLERANCE * asked,
        )?;
        check_frequency(
            run_dir,
            FT_CHECK_FREQUENCY_HZ,
            run.figures.value(&format!("check_frequency_{index}"))?,
        )?;
        check_frequency(
            run_dir,
            FT_FREQUENCY_HZ,
            run.figures.value(&format!("frequency_{index}"))?,
        )?;
        let ft = FT_FREQUENCY_HZ * run.figures.value(&format!("h21_{index}"))?;
        let ft_check = FT_CHECK_FREQUENCY_HZ * run.figures.value(&format!("h21_check_{index}"))?;
        if ft < FT_MARGIN * FT_FREQUENCY_HZ {
            return Err(spice_error(
                run_dir,
                format!(
                    "fT of {ft:e} Hz at {collector_current:e} A is not well above the measuring \
                     frequency of {FT_FREQUENCY_HZ:e} Hz"
                ),
            ));
        }
        if (ft_check / ft - 1.0).abs() > SLOPE_TOLERANCE {
            return Err(spice_error(
                run_dir,
                format!(
                    "|h21| at {collector_current:e} A does not fall at 20 dB/decade between \
                     {FT_CHECK_FREQUENCY_HZ:e} and {FT_FREQUENCY_HZ:e} Hz: f |h21| is {ft_check:e} \
                     and {ft:e} Hz"
                ),
            ));
        }
        points.push(FtPoint {
            collector_current,
            ft,
        });
    }

    // peak inside the range
    let peak_index = points
        .iter()
        .enumerate()
        .max_by(|a, b| a.1.ft.total_cmp(&b.1.ft))
        .map(|(index, _)| index)
        .unwrap_or(0);
    if peak_index == 0 || peak_index == points.len() - 1 {
        return Err(spice_error(
            run_dir,
            format!(
                "fT peaks at the end of the sweep, at {:e} A: widen the current range",
                points[peak_index].collector_current
            ),
        ));
    }
    Ok(FtSweep {
        peak: points[peak_index],
        points,
        vce,
        run: run.folder,
        date: utc_date(SystemTime::now()),
        version,
        corner: CORNER,
    })
}

/// Current per emitter at the given fraction of the peak-fT current.
pub fn current_per_emitter(peak_current_per_emitter: f64, fraction_of_peak: f64) -> Result<f64> {
    if !(peak_current_per_emitter.is_finite() && peak_current_per_emitter > 0.0) {
        return Err(EqError::Param(format!(
            "peak-fT current of {peak_current_per_emitter} A per emitter: it must be positive and finite"
        )));
    }
    if !(fraction_of_peak > 0.0 && fraction_of_peak <= 1.0) {
        return Err(EqError::Param(format!(
            "fraction of the peak-fT current of {fraction_of_peak}: it must lie in (0, 1]"
        )));
    }
    Ok(peak_current_per_emitter * fraction_of_peak)
}

/// Smallest emitter count whose current per emitter does not exceed `current_per_emitter`.
pub fn emitter_count(collector_current: f64, current_per_emitter: f64) -> Result<u32> {
    if !(collector_current.is_finite() && collector_current > 0.0) {
        return Err(EqError::Param(format!(
            "collector current of {collector_current} A: it must be positive and finite"
        )));
    }
    if !(current_per_emitter.is_finite() && current_per_emitter > 0.0) {
        return Err(EqError::Param(format!(
            "current per emitter of {current_per_emitter} A: it must be positive and finite"
        )));
    }
    // A ratio within 1e-9 of a whole number counts as that number, so that 15 mA at 1.5 mA
    // gives 10 despite rounding in the division.
    let ratio = collector_current / current_per_emitter;
    let count = (ratio - 1e-9).ceil().max(1.0);
    if count > f64::from(MAX_EMITTERS) {
        return Err(EqError::Param(format!(
            "{collector_current:e} A at no more than {current_per_emitter:e} A per emitter needs \
             {count} emitters: npn13G2 has at most {MAX_EMITTERS}"
        )));
    }
    Ok(count as u32)
}

fn utc_date(time: SystemTime) -> String {
    let seconds = time
        .duration_since(UNIX_EPOCH)
        .map(|elapsed| elapsed.as_secs())
        .unwrap_or(0);
    // civil date from days since 1970-01-01, proleptic Gregorian calendar
    let days = (seconds / 86_400) as i64 + 719_468;
    let era = days.div_euclid(146_097);
    let day_of_era = days.rem_euclid(146_097);
    let year_of_era =
        (day_of_era - day_of_era / 1460 + day_of_era / 36_524 - day_of_era / 146_096) / 365;
    let day_of_year = day_of_era - (365 * year_of_era + year_of_era / 4 - year_of_era / 100);
    let month_index = (5 * day_of_year + 2) / 153;
    let day = day_of_year - (153 * month_index + 2) / 5 + 1;
    let month = if month_index < 10 {
        month_index + 3
    } else {
        month_index - 9
    };
    let year = year_of_era + era * 400 + i64::from(month <= 2);
    format!("{year:04}-{month:02}-{day:02}")
}

#[cfg(test)]
mod tests {
    use std::time::{Duration, Instant};

    use super::*;
    use crate::spice::test_folder;
    use crate::CARRIER_HZ;

    /// Reverse-biased depletion capacitance, C0 / (1 - V/P)^M for V < 0.
    fn depletion(zero_bias: f64, voltage: f64, potential: f64, grading: f64) -> f64 {
        zero_bias / (1.0 - voltage / potential).powf(grading)
    }

    #[test]
    fn output_capacitance_of_quad_device() {
        let started = Instant::now();
        let bias = Bias::new(7.5e-3, 1.2, 10).unwrap();
        let carrier = Frequency::new(CARRIER_HZ).unwrap();
        let folder = test_folder("npn-cout");
        let result = output_capacitance(&folder, &bias, carrier).unwrap();

        // hand sum from the npn13G2 model card, typical corner (all vbic_* factors 1)
        // sizes scale with a = 0.25 Nx as the subcircuit does: a = 2.5 at Nx = 10
        // cbco = 2.36 fF a                      fixed base-collector overlap
        // cjc  = 1.53 fF a,   pc = 0.558, mc = 0.12   intrinsic base-collector junction
        // cjep = 3.56 fF a,   pc = 0.558, mc = 0.12   extrinsic base-collector junction
        // cjcp = 4.56 fF a^0.8, ps = 0.46, ms = 0.23  collector-substrate junction
        // VBE is about 0.85 V at 7.5 mA, so VBC = 0.85 V - 1.2 V = -0.35 V; VSC = 0 - 1.2 V
        // C = cbco + cjc(VBC) + cjep(VBC) + cjcp(VSC)
        //   = 5.90 + 3.61 + 8.40 + 7.06 fF = 24.97 fF
        // cbeo and cje sit between base and emitter, both AC-grounded, and the reverse transit
        // charge (tr) is negligible with the base-collector junction reversed.
        let scale: f64 = 0.25 * 10.0;
        let base_collector_voltage = 0.85 - 1.2;
        let substrate_collector_voltage = -1.2;
        let overlap = 2.36e-15 * scale;
        let intrinsic = depletion(1.53e-15 * scale, base_collector_voltage, 0.558, 0.12);
        let extrinsic = depletion(3.56e-15 * scale, base_collector_voltage, 0.558, 0.12);
        let substrate = depletion(
            4.56e-15 * scale.powf(0.8),
            substrate_collector_voltage,
            0.46,
            0.23,
        );
        let hand = overlap + intrinsic + extrinsic + substrate;
        assert!((hand - 24.97e-15).abs() < 0.01e-15, "hand sum {hand:e}");

        // The simulation sits above the hand sum: the base resistance lets the current through
        // the base-collector junctions drive the base-emitter junction, which adds gm times it,
        // while the substrate junction is in series with the subcircuit's Rsub and Csub.
        let simulated = result.capacitance.value();
        let ratio = simulated / hand;
        eprintln!(
            "Cout {} (r11 {:.4} ohm, x11 {:.4} ohm) at {:.4e} A, {:.4} V, hand {:.4e} F, ratio {ratio:.3}, run {}, {:?}",
            result.capacitance,
            result.r11,
            result.x11,
            result.collector_current,
            result.vce,
            hand,
            result.run.display(),
            started.elapsed()
        );
        assert!(
            (ratio - 1.0).abs() < 0.35,
            "simulated {simulated:e} F, hand {hand:e} F"
        );
        assert!((result.collector_current / 7.5e-3 - 1.0).abs() < 0.01);
        assert!((result.vce - 1.2).abs() < 1e-3);
        assert!(result.r11 > 0.0 && result.x11 < 0.0);
        assert_eq!(result.run, folder);
        assert!(folder.join("ngspice.log").is_file());
    }

    #[test]
    fn refuses_bad_bias() {
        assert!(Bias::new(7.5e-3, 1.2, 0).is_err());
        assert!(Bias::new(7.5e-3, 1.2, 11).is_err());
        assert!(Bias::new(7.5e-3, 1.2, 1).is_ok());
        assert!(Bias::new(7.5e-3, 1.2, 10).is_ok());
        assert!(Bias::new(0.0, 1.2, 10).is_err());
        assert!(Bias::new(-7.5e-3, 1.2, 10).is_err());
        assert!(Bias::new(f64::NAN, 1.2, 10).is_err());
        assert!(Bias::new(f64::INFINITY, 1.2, 10).is_err());
        assert!(Bias::new(7.5e-3, 0.0, 10).is_err());
        assert!(Bias::new(7.5e-3, -1.2, 10).is_err());
        assert!(Bias::new(7.5e-3, f64::NAN, 10).is_err());
    }

    #[test]
    fn refuses_unreachable_bias() {
        // 1 A through one emitter is far beyond the device: the loop cannot reach it
        let bias = Bias::new(1.0, 1.2, 1).unwrap();
        let carrier = Frequency::new(CARRIER_HZ).unwrap();
        let folder = test_folder("npn-unreachable");
        let error = output_capacitance(&folder, &bias, carrier).unwrap_err();
        assert!(matches!(error, EqError::Spice { .. }), "{error}");
        assert!(
            error.to_string().contains("operating point missed"),
            "{error}"
        );
    }

    #[test]
    fn counts_emitters() {
        assert_eq!(emitter_count(15e-3, 1.5e-3).unwrap(), 10);
        assert!(emitter_count(15.0001e-3, 1.5e-3).is_err());
        assert_eq!(emitter_count(13.5e-3, 1.5e-3).unwrap(), 9);
        assert_eq!(emitter_count(13.5001e-3, 1.5e-3).unwrap(), 10);
        assert_eq!(emitter_count(1.5e-3, 1.5e-3).unwrap(), 1);
        assert_eq!(emitter_count(1.5001e-3, 1.5e-3).unwrap(), 2);
        assert_eq!(emitter_count(0.1e-3, 1.5e-3).unwrap(), 1);
        assert_eq!(emitter_count(7.5e-3, 0.75e-3).unwrap(), 10);
        for bad in [0.0, -15e-3, f64::NAN, f64::INFINITY] {
            assert!(emitter_count(bad, 1.5e-3).is_err(), "{bad}");
            assert!(emitter_count(15e-3, bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn derates_peak_current() {
        let quad = current_per_emitter(2.5e-3, QUAD_FRACTION_OF_PEAK).unwrap();
        assert!((quad - 1.5e-3).abs() < 1e-12);
        assert_eq!(current_per_emitter(2.5e-3, 1.0).unwrap(), 2.5e-3);
        assert!(current_per_emitter(2.5e-3, 1.0001).is_err());
        assert!(current_per_emitter(2.5e-3, 0.0).is_err());
        assert!(current_per_emitter(2.5e-3, f64::NAN).is_err());
        assert!(current_per_emitter(-2.5e-3, 0.6).is_err());
    }

    #[test]
    fn finds_ft_peak() {
        let started = Instant::now();
        let currents: Vec<f64> = (1..=20).map(|step| f64::from(step) * 0.25e-3).collect();
        let folder = test_folder("npn-ft");
        let sweep = ft_sweep(&folder, 1.2, &currents).unwrap();
        let peak = sweep.peak_current_per_emitter();
        eprintln!("{}{:?}", sweep.record(), started.elapsed());
        assert!((1e-3..=5e-3).contains(&peak), "peak at {peak:e} A");
        assert!(sweep.peak.ft > 100e9);
        assert_eq!(sweep.points.len(), currents.len());
        let quad = sweep.current_per_emitter(QUAD_FRACTION_OF_PEAK).unwrap();
        assert_eq!(
            emitter_count(15e-3, quad).unwrap(),
            (15e-3 / quad).ceil() as u32
        );

        // record
        let record = sweep.record();
        for key in [
            "run: ",
            "date: ",
            "ngspice: ngspice-",
            "corner: hbt_typ",
            "peak: ",
        ] {
            assert!(record.contains(key), "no {key} in record");
        }
        let path = folder.join("ft_sweep.txt");
        sweep.write_record(&path).unwrap();
        assert_eq!(fs::read_to_string(&path).unwrap(), record);
    }

    #[test]
    fn refuses_peak_at_end() {
        let currents = [0.25e-3, 0.5e-3, 0.75e-3, 1e-3];
        let folder = test_folder("npn-ft-end");
        let error = ft_sweep(&folder, 1.2, &currents).unwrap_err();
        assert!(error.to_string().contains("end of the sweep"), "{error}");
    }

    #[test]
    fn refuses_bad_sweep() {
        let folder = test_folder("npn-ft-bad");
        assert!(ft_sweep(&folder, 1.2, &[1e-3, 2e-3]).is_err());
        assert!(ft_sweep(&folder, 1.2, &[1e-3, 3e-3, 2e-3]).is_err());
        assert!(ft_sweep(&folder, 1.2, &[1e-3, 2e-3, 2e-3]).is_err());
        assert!(ft_sweep(&folder, 1.2, &[0.0, 2e-3, 3e-3]).is_err());
        assert!(ft_sweep(&folder, 1.2, &[1e-3, f64::NAN, 3e-3]).is_err());
        assert!(ft_sweep(&folder, 0.0, &[1e-3, 2e-3, 3e-3]).is_err());
        assert!(ft_sweep(&folder, f64::NAN, &[1e-3, 2e-3, 3e-3]).is_err());
        assert!(!folder.exists());
    }

    #[test]
    fn writes_utc_date() {
        assert_eq!(utc_date(UNIX_EPOCH), "1970-01-01");
        assert_eq!(
            utc_date(UNIX_EPOCH + Duration::from_secs(951_782_400)),
            "2000-02-29"
        );
        assert_eq!(
            utc_date(UNIX_EPOCH + Duration::from_secs(1_735_689_599)),
            "2024-12-31"
        );
    }
}
