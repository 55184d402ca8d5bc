use std::f64::consts::PI;
use std::fs;
use std::io::{BufWriter, Write};
use std::path::{Path, PathBuf};
use std::process::Command;

use kemiq_measure::wake::{self, Options, CARRIER_HZ};
use kemiq_measure::MeasureError;

const PERIOD: f64 = 1.0 / CARRIER_HZ;
const STEP: f64 = 0.5e-12;
const EN_HIGH: f64 = 3.3;

fn run_dir(test: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("kemiq-measure-{test}-{}", std::process::id()));
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

// wrdata's % .8e
fn spice_number(value: f64) -> String {
    let text = format!("{value:.8e}");
    let (mantissa, exponent) = text.split_once('e').unwrap();
    let exponent: i32 = exponent.parse().unwrap();
    let sign = if exponent < 0 { '-' } else { '+' };
    let space = if value < 0.0 { "" } else { " " };
    format!("{space}{mantissa}e{sign}{:02}", exponent.abs())
}

fn line(time: f64, en: f64, out: f64) -> String {
    let time = spice_number(time);
    format!(
        "{time}  {}  {time}  {} \n",
        spice_number(en),
        spice_number(out)
    )
}

// en ramps over 100 ps about the crossing; out is envelope(t)·sin(2π f t + phase)
struct Case {
    crossing: f64,
    end: f64,
    step: f64,
    phase: f64,
    en_high: f64,
}

impl Default for Case {
    fn default() -> Self {
        Case {
            crossing: 2e-9,
            end: 400.5 * PERIOD,
            step: STEP,
            phase: 0.3,
            en_high: EN_HIGH,
        }
    }
}

impl Case {
    fn en(&self, time: f64) -> f64 {
        let rise = 100e-12;
        let fraction = ((time - self.crossing) / rise + 0.5).clamp(0.0, 1.0);
        self.en_high * fraction
    }

    fn write(&self, dir: &Path, name: &str, envelope: impl Fn(f64) -> f64) -> PathBuf {
        self.write_with_en(dir, name, |time| self.en(time), envelope)
    }

    fn write_with_en(
        &self,
        dir: &Path,
        name: &str,
        en: impl Fn(f64) -> f64,
        envelope: impl Fn(f64) -> f64,
    ) -> PathBuf {
        let path = dir.join(name);
        let mut file = BufWriter::new(fs::File::create(&path).unwrap());
        let count = (self.end / self.step).round() as usize;
        for index in 0..=count {
            let time = index as f64 * self.step;
            let out = envelope(time) * (2.0 * PI * CARRIER_HZ * time + self.phase).sin();
            file.write_all(line(time, en(time), out).as_bytes())
                .unwrap();
        }
        file.flush().unwrap();
        path
    }
}

fn measure(path: &Path) -> kemiq_measure::Result<wake::Wake> {
    wake::measure_file(path, &Options::default())
}

fn levels(steps: &[(f64, f64)]) -> impl Fn(f64) -> f64 + '_ {
    move |time| {
        steps
            .iter()
            .rev()
            .find(|(from, _)| time >= *from)
            .map_or(0.0, |(_, level)| *level)
    }
}

fn assert_wake(path: &Path, expected_ns: f64, tolerance_ns: f64) -> wake::Wake {
    let wake = measure(path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    assert!(
        (wake.t_wake_ns - expected_ns).abs() <= tolerance_ns,
        "{}: t_wake {} ns, expected {expected_ns} ± {tolerance_ns} ns\n{}",
        path.display(),
        wake.t_wake_ns,
        wake.report()
    );
    wake
}

fn exponential(crossing: f64, tau: f64) -> impl Fn(f64) -> f64 {
    move |time| {
        if time > crossing {
            0.4 * (1.0 - (-(time - crossing) / tau).exp())
        } else {
            0.0
        }
    }
}

#[test]
fn exponential_start_by_hand() {
    let dir = run_dir("exponential");
    let tau = 3e-9;
    let case = Case {
        crossing: 5e-9,
        end: 45e-9,
        ..Case::default()
    };
    let path = case.write(&dir, "tau3.txt", exponential(case.crossing, tau));
    // 10^(-1/20) = 0.891251, ln(1/(1 - 0.891251)) = 2.21873, times 3 ns is 6.656 ns;
    // a period's amplitude is the envelope near its middle, so the last period outside
    // ends within half a period either side of that; a 41.45 ps tolerance keeps out a
    // 10·log band (4.744 ns) and a factor of two (3.33 or 13.3 ns)
    let expected_ns = tau * (1.0 / (1.0 - 10f64.powf(-1.0 / 20.0))).ln() * 1e9;
    assert!((expected_ns - 6.656).abs() < 1e-3);
    let wake = assert_wake(&path, expected_ns, PERIOD * 1e9);

    let last = wake.last_outside.unwrap();
    let band = 10f64.powf(-1.0 / 20.0) * wake.settled_amplitude;
    assert!(last.amplitude < band);
    let periods = wake::envelope(&wake::read(&path).unwrap(), CARRIER_HZ).unwrap();
    let next = periods.iter().find(|p| p.end > last.end).unwrap();
    assert!(next.amplitude >= band);
    assert!((wake.settled_amplitude - 0.4).abs() < 0.4 * 1e-3);
    assert!((wake.en.time - case.crossing).abs() < 1e-15);
}

#[test]
fn carrier_phase_leaves_the_figure() {
    let dir = run_dir("phase");
    let tau = 1.5e-9;
    let figures: Vec<f64> = [0.0, 0.5 * PI, 1.9]
        .iter()
        .map(|&phase| {
            let case = Case {
                phase,
                end: 30e-9,
                ..Case::default()
            };
            let path = case.write(&dir, &format!("phase{phase}.txt"), exponential(2e-9, tau));
            measure(&path).unwrap().t_wake_ns
        })
        .collect();
    // a period's amplitude moves with the phase by a few 1e-4 where the envelope slopes,
    // which can move the last period outside by one
    for figure in &figures {
        assert!(
            (figure - figures[0]).abs() <= PERIOD * 1e9 * (1.0 + 1e-9),
            "{figures:?}"
        );
    }
}

// the band is 0.8913 to 1.1220 of the settled amplitude; the levels step on period
// ends, so the last period outside is known exactly
const T1: f64 = 60.0 * PERIOD;
const T2: f64 = 120.0 * PERIOD;
const T3: f64 = 180.0 * PERIOD;

fn step_case(name: &str, steps: &[(f64, f64)], expected: f64) {
    let dir = run_dir(name);
    let case = Case::default();
    let path = case.write(&dir, "out.txt", levels(steps));
    assert_wake(&path, (expected - case.crossing) * 1e9, 1e-3);
}

#[test]
fn level_just_below_the_band() {
    step_case("below-outside", &[(T1, 0.88), (T2, 1.0)], T2);
    step_case("below-inside", &[(T1, 0.90), (T2, 1.0)], T1);
}

#[test]
fn overshoot_just_above_the_band() {
    step_case("above-far", &[(T1, 1.20), (T2, 1.0)], T2);
    step_case("above-outside", &[(T1, 1.135), (T2, 1.0)], T2);
    step_case("above-inside", &[(T1, 1.11), (T2, 1.0)], T1);
}

#[test]
fn last_excursion_in_both_orders() {
    step_case("low-high", &[(T1, 0.80), (T2, 1.20), (T3, 1.0)], T3);
    step_case("high-low", &[(T1, 1.20), (T2, 0.80), (T3, 1.0)], T3);
    step_case("dip-after-entry", &[(T1, 1.0), (T2, 0.85), (T3, 1.0)], T3);
    step_case("peak-after-entry", &[(T1, 1.0), (T2, 1.15), (T3, 1.0)], T3);
}

#[test]
fn carrier_already_settled_at_en() {
    let dir = run_dir("already");
    let case = Case::default();
    let path = case.write(&dir, "out.txt", |_| 1.0);
    let first_end = (case.crossing / PERIOD).ceil() * PERIOD;
    let wake = assert_wake(&path, (first_end - case.crossing) * 1e9, 1e-3);
    assert!(wake.last_outside.is_none());
}

fn alternating(spread_db: f64) -> impl Fn(f64) -> f64 {
    move |time| {
        if time < T1 {
            return 0.0;
        }
        let sign = if (time / PERIOD).floor() as i64 % 2 == 0 {
            1.0
        } else {
            -1.0
        };
        10f64.powf(sign * spread_db / 20.0)
    }
}

#[test]
fn settled_spread_limit() {
    let dir = run_dir("spread");
    let case = Case::default();
    let inside = case.write(&dir, "inside.txt", alternating(0.08));
    let wake = assert_wake(&inside, (T1 - case.crossing) * 1e9, 1e-3);
    assert!((wake.settled_spread_db - 0.08).abs() < 0.005);

    let outside = case.write(&dir, "outside.txt", alternating(0.12));
    assert!(matches!(
        measure(&outside),
        Err(MeasureError::NeverSettled(_))
    ));
}

fn assert_never_settles(name: &str, case: &Case, envelope: impl Fn(f64) -> f64) {
    let dir = run_dir(name);
    let path = case.write(&dir, "out.txt", envelope);
    match measure(&path) {
        Err(MeasureError::NeverSettled(_)) => {}
        other => panic!("{name}: {other:?}"),
    }
}

#[test]
fn never_settles() {
    let case = Case {
        end: 20e-9,
        ..Case::default()
    };
    assert_never_settles("linear", &case, |time| (time - 2e-9).max(0.0) / 10e-9);
    assert_never_settles("beat", &case, |time| {
        10f64.powf(0.1 * (2.0 * PI * time / 2e-9).sin())
    });
    // the last settling periods sit on a crest of the beat
    assert_never_settles("beat-crest", &case, |time| {
        10f64.powf(0.1 * (2.0 * PI * (time - 20e-9) / 5e-9).cos())
    });
    assert_never_settles("silent", &case, |_| 0.0);
}

fn assert_waveform_error(path: &Path) {
    match measure(path) {
        Err(MeasureError::Waveform(_)) => {}
        other => panic!("{}: {other:?}", path.display()),
    }
}

fn assert_format_error(path: &Path, line: usize) {
    match measure(path) {
        Err(MeasureError::Format { line: found, .. }) if found == line => {}
        other => panic!(
            "{}: {other:?}, expected a format error on line {line}",
            path.display()
        ),
    }
}

#[test]
fn en_must_rise() {
    let dir = run_dir("en");
    let flat = Case {
        en_high: 0.0,
        ..Case::default()
    };
    assert_waveform_error(&flat.write(&dir, "flat.txt", |_| 1.0));
    let falling = Case {
        en_high: -3.3,
        ..Case::default()
    };
    assert_waveform_error(&falling.write(&dir, "falling.txt", |_| 1.0));
    let small = Case {
        en_high: 0.09,
        ..Case::default()
    };
    assert_waveform_error(&small.write(&dir, "small.txt", |_| 1.0));
    let enough = Case {
        en_high: 0.11,
        ..Case::default()
    };
    measure(&enough.write(&dir, "enough.txt", |_| 1.0)).unwrap();
}

#[test]
fn en_crossing_at_half_swing() {
    let dir = run_dir("en-shape");
    let case = Case::default();
    // an RC edge from 1.5 ns with 200 ps reaches half its swing 200 ps·ln 2 later
    let rc = |time: f64| {
        if time > 1.5e-9 {
            0.2 + 3.1 * (1.0 - (-(time - 1.5e-9) / 200e-12).exp())
        } else {
            0.2
        }
    };
    let path = case.write_with_en(&dir, "rc.txt", rc, |_| 1.0);
    let en = measure(&path).unwrap().en;
    assert!((en.low - 0.2).abs() < 1e-12 && (en.high - 3.3).abs() < 1e-9);
    assert!(
        (en.time - (1.5e-9 + 200e-12 * 2f64.ln())).abs() < 1e-14,
        "{en:?}"
    );

    // a first pulse from 1.0 to 1.2 ns, then the lasting edge at 2 ns
    let twice = |time: f64| {
        if (1.0e-9..1.2e-9).contains(&time) || time >= 2.0e-9 {
            3.3
        } else {
            0.0
        }
    };
    let path = case.write_with_en(&dir, "twice.txt", twice, |_| 1.0);
    let en = measure(&path).unwrap().en;
    assert!((en.time - 1.0e-9).abs() <= STEP, "{en:?}");
}

#[test]
fn settled_periods_must_follow_en() {
    let dir = run_dir("after-en");
    let crossing = 1.95e-9;
    // with 88 whole periods the last 40 begin at 48 T = 1.990 ns, after en; with 87 at
    // 47 T = 1.948 ns, before it
    let long = Case {
        crossing,
        end: 88.3 * PERIOD,
        ..Case::default()
    };
    let wake = measure(&long.write(&dir, "88.txt", |_| 1.0)).unwrap();
    assert_eq!(wake.periods, 88);
    let short = Case {
        crossing,
        end: 87.3 * PERIOD,
        ..Case::default()
    };
    assert_waveform_error(&short.write(&dir, "87.txt", |_| 1.0));
    let shorter = Case {
        crossing: 0.5e-9,
        end: 30.5 * PERIOD,
        ..Case::default()
    };
    assert_waveform_error(&shorter.write(&dir, "30.txt", |_| 1.0));
}

#[test]
fn step_must_resolve_the_carrier() {
    let dir = run_dir("coarse");
    let fine = Case {
        step: PERIOD / 20.5,
        ..Case::default()
    };
    measure(&fine.write(&dir, "fine.txt", |_| 1.0)).unwrap();
    let coarse = Case {
        step: PERIOD / 19.5,
        ..Case::default()
    };
    assert_waveform_error(&coarse.write(&dir, "coarse.txt", |_| 1.0));
}

#[test]
fn demodulation_holds_a_steady_carrier() {
    let dir = run_dir("steady");
    for (samples, tolerance) in [(20.1, 2e-3), (82.9, 1e-4)] {
        let case = Case {
            step: PERIOD / samples,
            ..Case::default()
        };
        let path = case.write(&dir, &format!("{samples}.txt"), |_| 0.25);
        let periods = wake::envelope(&wake::read(&path).unwrap(), CARRIER_HZ).unwrap();
        assert_eq!(periods.len(), 400);
        for period in periods {
            assert!(
                (period.amplitude / 0.25 - 1.0).abs() < tolerance,
                "{samples} samples: {period:?}"
            );
        }
    }
}

fn good_lines(dir: &Path) -> Vec<String> {
    let path = Case::default().write(dir, "good.txt", |_| 1.0);
    fs::read_to_string(path)
        .unwrap()
        .lines()
        .map(str::to_string)
        .collect()
}

fn write_lines(dir: &Path, name: &str, lines: &[String]) -> PathBuf {
    let path = dir.join(name);
    fs::write(&path, lines.join("\n") + "\n").unwrap();
    path
}

#[test]
fn garbled_files_fail() {
    let dir = run_dir("garbled");
    let lines = good_lines(&dir);
    let count = lines.len();

    match measure(&dir.join("absent.txt")) {
        Err(MeasureError::Io { .. }) => {}
        other => panic!("missing file: {other:?}"),
    }
    fs::write(dir.join("empty.txt"), "").unwrap();
    match measure(&dir.join("empty.txt")) {
        Err(MeasureError::Waveform(_)) => {}
        other => panic!("empty file: {other:?}"),
    }

    let whole = lines.join("\n") + "\n";
    let cut = dir.join("cut.txt");
    fs::write(&cut, &whole[..whole.len() - 20]).unwrap();
    assert_format_error(&cut, count);

    let mut truncated = lines.clone();
    let fields: Vec<&str> = truncated[300].split_whitespace().collect();
    truncated[300] = format!("{} {} {}", fields[0], fields[1], fields[2]);
    assert_format_error(&write_lines(&dir, "truncated.txt", &truncated), 301);

    for (name, garbage) in [("letters", "0.12ab"), ("nan", "nan"), ("inf", "inf")] {
        let mut garbled = lines.clone();
        let fields: Vec<&str> = garbled[1000].split_whitespace().collect();
        garbled[1000] = format!("{} {} {} {}", fields[0], fields[1], fields[2], garbage);
        assert_format_error(&write_lines(&dir, &format!("{name}.txt"), &garbled), 1001);
    }

    let mut header = lines.clone();
    header.insert(0, " time v(en) time vout".to_string());
    assert_format_error(&write_lines(&dir, "vecnames.txt", &header), 1);

    let single: Vec<String> = lines
        .iter()
        .map(|l| {
            let fields: Vec<&str> = l.split_whitespace().collect();
            format!("{} {} {}", fields[0], fields[1], fields[3])
        })
        .collect();
    assert_format_error(&write_lines(&dir, "singlescale.txt", &single), 1);

    let mut columns = lines.clone();
    let fields: Vec<String> = columns[500]
        .split_whitespace()
        .map(str::to_string)
        .collect();
    columns[500] = format!(
        "{} {} {} {}",
        fields[0],
        fields[1],
        spice_number(1e-9),
        fields[3]
    );
    assert_format_error(&write_lines(&dir, "columns.txt", &columns), 501);

    let mut reversed = lines.clone();
    reversed.swap(700, 701);
    assert_format_error(&write_lines(&dir, "reversed.txt", &reversed), 702);

    let mut skipped = lines.clone();
    skipped.remove(count / 2);
    assert!(matches!(
        measure(&write_lines(&dir, "skipped.txt", &skipped)),
        Err(MeasureError::Format { .. })
    ));

    let mut blank = lines.clone();
    blank.insert(900, String::new());
    assert_format_error(&write_lines(&dir, "blank.txt", &blank), 901);
}

fn words(text: &str) -> Vec<String> {
    text.split_whitespace().map(str::to_string).collect()
}

#[test]
fn command_line() {
    let command =
        wake::Command::parse(&words("wake out.txt --settled-periods 20 --carrier 24e9")).unwrap();
    assert_eq!(command.file, PathBuf::from("out.txt"));
    assert_eq!(command.options.settled_periods, 20);
    assert_eq!(command.options.carrier_hz, 24e9);
    assert_eq!(
        wake::Command::parse(&words("wake --carrier 24.125e9 out.txt"))
            .unwrap()
            .options,
        Options::default()
    );
    for wrong in [
        "",
        "wake",
        "sleep out.txt",
        "wake a.txt b.txt",
        "wake out.txt --carrier",
        "wake out.txt --carrier 0",
        "wake out.txt --carrier fast",
        "wake out.txt --settled-periods 0",
        "wake out.txt --settled-periods 2.5",
        "wake out.txt --settled-periods 5 --settled-periods 6",
        "wake out.txt --period 5",
    ] {
        assert!(
            matches!(
                wake::Command::parse(&words(wrong)),
                Err(MeasureError::Usage(_))
            ),
            "{wrong:?}"
        );
    }
}

#[test]
fn report_holds_one_figure() {
    let dir = run_dir("report");
    let case = Case::default();
    let path = case.write(&dir, "out.txt", levels(&[(T1, 0.88), (T2, 1.0)]));
    let command = wake::Command {
        file: path,
        options: Options::default(),
    };
    let report = command.run().unwrap();
    let mut lines = report.lines();
    let figure = lines.next().unwrap();
    let value: f64 = figure
        .strip_prefix("t_wake_ns = ")
        .unwrap()
        .parse()
        .unwrap();
    assert!((value - (T2 - case.crossing) * 1e9).abs() < 1e-3);
    for line in lines {
        assert!(!line.contains('='), "{line}");
    }
}

#[test]
fn ngspice_wrdata() {
    let dir = run_dir("ngspice");
    let deck = "wake measurement on ngspice's own wrdata
ven en 0 pulse(0 3.3 4.95n 100p 100p 1u 2u)
bp outp 0 v = 0.2*u(time-5n)*(1-exp(-(time-5n)/3n))*sin(2*pi*24.125e9*time+0.7)
bn outn 0 v = -0.2*u(time-5n)*(1-exp(-(time-5n)/3n))*sin(2*pi*24.125e9*time+0.7)
ren en 0 1k
rp outp 0 1k
rn outn 0 1k
.control
set num_threads=1
tran 0.5p 45n 0 0.5p
linearize
let vout = v(outp) - v(outn)
wrdata wake.txt v(en) vout
quit
.endc
.end
";
    fs::write(dir.join("wake.cir"), deck).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "wake.cir"])
        .current_dir(&dir)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice must be on PATH");
    assert!(
        output.status.success(),
        "ngspice: {}",
        String::from_utf8_lossy(&output.stderr)
    );
    let expected_ns = 3.0 * (1.0 / (1.0 - 10f64.powf(-1.0 / 20.0))).ln();
    let wake = assert_wake(&dir.join("wake.txt"), expected_ns, PERIOD * 1e9);
    assert!((wake.step - 0.5e-12).abs() < 1e-18);
    assert!((wake.settled_amplitude - 0.4).abs() < 0.4 * 1e-3);
    assert!((wake.en.time - 5e-9).abs() < 1e-13);
}
