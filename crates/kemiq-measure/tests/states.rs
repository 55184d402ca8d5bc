use std::f64::consts::{FRAC_PI_2, PI};
use std::fs;
use std::io::{BufWriter, Write};
use std::path::{Path, PathBuf};
use std::process::Command;

use kemiq_measure::states::{self, Figures, Options, Phasor, States, STATES};
use kemiq_measure::wake::CARRIER_HZ;
use kemiq_measure::MeasureError;

const PERIOD: f64 = 1.0 / CARRIER_HZ;
const OMEGA: f64 = 2.0 * PI * CARRIER_HZ;
const STEP: f64 = 0.5e-12;

fn run_dir(test: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!(
        "kemiq-measure-states-{test}-{}",
        std::process::id()
    ));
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

// vout vce_a vce_b ic_a ic_b vce_c vce_d
type Vectors = [f64; 7];

fn quiet(vout: f64) -> Vectors {
    [vout, 1.0, 1.1, 2e-3, 1e-3, 1.2, 1.3]
}

fn carrier(amplitude: f64, degrees: f64) -> impl Fn(f64) -> f64 {
    move |time| amplitude * (OMEGA * time + degrees.to_radians()).cos()
}

struct Case {
    end: f64,
    step: f64,
}

impl Default for Case {
    fn default() -> Self {
        Case {
            end: 30.37 * PERIOD,
            step: STEP,
        }
    }
}

impl Case {
    fn write(&self, path: &Path, vectors: impl Fn(f64) -> Vectors) {
        let mut file = BufWriter::new(fs::File::create(path).unwrap());
        let count = (self.end / self.step).round() as usize;
        for index in 0..=count {
            let time = spice_number(index as f64 * self.step);
            let mut line = String::new();
            for value in vectors(index as f64 * self.step) {
                line.push_str(&format!("{time}  {}  ", spice_number(value)));
            }
            line.pop();
            file.write_all(line.as_bytes()).unwrap();
            file.write_all(b"\n").unwrap();
        }
        file.flush().unwrap();
    }

    fn write_states(&self, dir: &Path, vectors: impl Fn(usize, f64) -> Vectors) {
        for k in 0..STATES {
            self.write(&states::state_file(dir, k), |time| vectors(k, time));
        }
    }
}

fn measure(dir: &Path, options: &Options) -> kemiq_measure::Result<States> {
    states::measure_dir(dir, options)
}

fn qpsk(amplitude: f64) -> impl Fn(usize, f64) -> Vectors {
    move |k, time| quiet(carrier(amplitude, 90.0 * k as f64)(time))
}

fn assert_close(name: &str, value: f64, expected: f64, tolerance: f64) {
    assert!(
        (value - expected).abs() <= tolerance,
        "{name}: {value}, expected {expected} ± {tolerance}"
    );
}

fn assert_degrees(phasor: Phasor, expected: f64) {
    let off = (phasor.degrees() - expected + 180.0).rem_euclid(360.0) - 180.0;
    assert!(off.abs() < 0.01, "{phasor:?}, expected {expected} deg");
}

#[test]
fn power_of_a_sine_by_hand() {
    // A = 1 V into 100 ohm: A²/(2R) = 1/200 W = 5 mW, 10·log10(5) = 6.9897 dBm; twice the
    // power is 9.9897, half 3.9794, and 20·log10 of 5 mW is 13.9794
    // A = 0.5 V: 0.25/200 W = 1.25 mW, 10·log10(1.25) = 0.9691 dBm; |V| taken as the power,
    // 0.5/200 W = 2.5 mW, would read 3.9794
    for (amplitude, expected) in [(1.0, 6.9897), (0.5, 0.9691)] {
        let dir = run_dir(&format!("power-{amplitude}"));
        Case::default().write_states(&dir, |k, time| {
            quiet(amplitude * (OMEGA * time + k as f64 * FRAC_PI_2).sin())
        });
        let measured = measure(&dir, &Options::default()).unwrap();
        for (k, state) in measured.per_state.iter().enumerate() {
            assert_close("pout_dbm", state.pout_dbm, expected, 1e-3);
            assert_close("gain_db", state.gain_db, expected + 6.0, 1e-3);
            assert_close("magnitude", state.phasor.magnitude(), amplitude, 1e-4);
            // sin is cos 90 degrees late
            assert_degrees(state.phasor, 90.0 * k as f64 - 90.0);
        }
    }
}

#[test]
fn load_and_lo_power_set_power_and_gain() {
    let dir = run_dir("load");
    Case::default().write_states(&dir, qpsk(1.0));
    let options = Options {
        load_ohm: 50.0,
        lo_dbm: -3.0,
        ..Options::default()
    };
    // 1/100 W = 10 mW
    let state = measure(&dir, &options).unwrap().per_state[0];
    assert_close("pout_dbm", state.pout_dbm, 10.0, 1e-3);
    assert_close("gain_db", state.gain_db, 13.0, 1e-3);
}

#[test]
fn step_must_resolve_the_carrier() {
    let dir = run_dir("fine");
    let fine = Case {
        step: PERIOD / 20.5,
        ..Case::default()
    };
    fine.write_states(&dir, qpsk(1.0));
    let measured = measure(&dir, &Options::default()).unwrap();
    assert_close("pout_dbm", measured.per_state[0].pout_dbm, 6.9897, 0.01);

    let dir = run_dir("coarse");
    let coarse = Case {
        step: PERIOD / 19.5,
        ..Case::default()
    };
    coarse.write_states(&dir, qpsk(1.0));
    assert!(matches!(
        measure(&dir, &Options::default()),
        Err(MeasureError::Waveform(_))
    ));
}

#[test]
fn record_must_hold_the_periods_after_settling() {
    let dir = run_dir("span");
    let case = Case::default();
    case.write_states(&dir, qpsk(1.0));
    let end = (case.end / STEP).round() * STEP;
    let settled = |settle_time: f64| Options {
        settle_time,
        ..Options::default()
    };

    for short in [end - 19.0 * PERIOD, end - 20.0 * PERIOD + STEP] {
        match measure(&dir, &settled(short)) {
            Err(MeasureError::Waveform(_)) => {}
            other => panic!("settling at {short:e} s: {other:?}"),
        }
    }
    for enough in [end - 20.0 * PERIOD, end - 20.0 * PERIOD - STEP] {
        let measured = measure(&dir, &settled(enough)).unwrap();
        assert_close("pout_dbm", measured.per_state[3].pout_dbm, 6.9897, 1e-3);
    }

    // without a settling time the record's first sample bounds it
    let dir = run_dir("span-start");
    let short = Case {
        end: 20.0 * PERIOD - STEP,
        ..Case::default()
    };
    short.write_states(&dir, qpsk(1.0));
    assert!(matches!(
        measure(&dir, &Options::default()),
        Err(MeasureError::Waveform(_))
    ));
    let five = Options {
        periods: 5,
        ..Options::default()
    };
    measure(&dir, &five).unwrap();
}

#[test]
fn harmonic_and_offset_leave_the_fundamental() {
    for samples in [PERIOD / STEP, 20.5] {
        let case = Case {
            step: PERIOD / samples,
            ..Case::default()
        };
        let pout = |name: &str, extra: fn(f64) -> f64| {
            let dir = run_dir(&format!("extra-{name}-{samples:.1}"));
            case.write_states(&dir, |k, time| {
                quiet(carrier(1.0, 90.0 * k as f64 + 17.0)(time) + extra(time))
            });
            let measured = measure(&dir, &Options::default()).unwrap();
            measured
                .per_state
                .iter()
                .map(|s| s.pout_dbm)
                .collect::<Vec<f64>>()
        };
        let clean = pout("clean", |_| 0.0);
        for (name, extra) in [
            (
                "second",
                (|time| 0.5 * (2.0 * OMEGA * time + 1.1).sin()) as fn(f64) -> f64,
            ),
            ("offset", |_| 0.3),
            ("both", |time| 0.3 - 0.8 * (2.0 * OMEGA * time).cos()),
        ] {
            for (with, without) in pout(name, extra).iter().zip(&clean) {
                assert_close(name, *with, *without, 0.01);
                assert_close(name, *with, 6.9897, 0.01);
            }
        }
    }
}

fn ideal_times(scale: Phasor) -> [Phasor; STATES] {
    std::array::from_fn(|k| scale * states::ideal(k))
}

#[test]
fn constellation_with_an_offset() {
    // p_k = s_k + d, d = 0.1: the fit is 1, each residual 0.1, so EVM = sqrt(4·0.01/4) = 10 %;
    // the mean is 0.1 and the mean |p_k|² is 1 + 0.01 + 2·0.1·mean Re(s_k) = 1.01, so
    // leak_dbc = 20·log10(0.1/sqrt(1.01)) = -20 - 10·log10(1.01) = -20.0432
    let offset = Phasor::new(0.1, 0.0);
    let phasors = ideal_times(Phasor::new(1.0, 0.0)).map(|p| p + offset);
    let fitted = states::constellation(&phasors).unwrap();
    assert_close("evm_pct", fitted.evm_pct, 10.0, 1e-9);
    assert_close("leak_dbc", fitted.leak_dbc, -20.0432, 1e-4);

    let dir = run_dir("offset");
    Case::default().write_states(&dir, |k, time| {
        quiet(carrier(0.4, 90.0 * k as f64)(time) + carrier(0.04, 0.0)(time))
    });
    let measured = measure(&dir, &Options::default()).unwrap();
    assert_close("evm_pct", measured.constellation.evm_pct, 10.0, 0.01);
    assert_close("leak_dbc", measured.constellation.leak_dbc, -20.0432, 0.01);
}

#[test]
fn constellation_with_one_point_turned() {
    // point 2 turned by θ = 10 deg: the fit is (3 + e^jθ)/4, the residuals are (e^jθ - 1)/4
    // on three points and 3(e^jθ - 1)/4 on point 2, |e^jθ - 1|² = 4 sin²(θ/2), so
    // EVM² = 12 sin²(θ/2)/(10 + 6 cos θ) = 12·0.0075961/15.908847 = 0.0057297, EVM = 7.5695 %;
    // the fit turns by atan(sin θ/(3 + cos θ)) = atan(0.173648/3.984808) = 2.4953 deg
    let mut phasors = ideal_times(Phasor::new(1.0, 0.0));
    phasors[2] = phasors[2] * Phasor::polar(1.0, 10f64.to_radians());
    let fitted = states::constellation(&phasors).unwrap();
    assert_close("evm_pct", fitted.evm_pct, 7.5695, 1e-4);
    assert_close("fit", fitted.fit.degrees(), 2.4953, 1e-4);
}

#[test]
fn rotation_and_scaling_leave_no_error() {
    for scale in [
        Phasor::polar(1.0, 37f64.to_radians()),
        Phasor::polar(0.03, 0.0),
        Phasor::polar(250.0, -2.0),
    ] {
        let fitted = states::constellation(&ideal_times(scale)).unwrap();
        assert!(fitted.evm_pct < 1e-9, "{scale:?}: {fitted:?}");
        assert!(fitted.leak_dbc < -200.0, "{scale:?}: {fitted:?}");
        assert_close("fit", fitted.fit.magnitude(), scale.magnitude(), 1e-9);
    }
}

#[test]
fn constellation_that_fits_nothing_fails() {
    let same = [Phasor::new(0.3, 0.1); STATES];
    let reversed: [Phasor; STATES] = std::array::from_fn(|k| states::ideal(k).conjugate());
    for phasors in [same, reversed] {
        assert!(
            matches!(
                states::constellation(&phasors),
                Err(MeasureError::Waveform(_))
            ),
            "{phasors:?}"
        );
    }
}

// a conducts while the LO is positive; each pair is (vce_a, vce_b), and before 3 ns the
// values are ones that the window must leave out
fn switching(a_on: [f64; 2], b_on: [f64; 2], other: [f64; 2]) -> impl Fn(usize, f64) -> Vectors {
    move |k, time| {
        let a_conducts = (OMEGA * time + 0.25).sin() > 0.0;
        let (vce, ic) = if a_conducts {
            (a_on, [3e-3, 0.1e-3])
        } else {
            (b_on, [0.1e-3, 3e-3])
        };
        let early = time < 3e-9;
        let (vce, other) = if early {
            ([0.05, 0.05], [2.0, 2.0])
        } else {
            (vce, other)
        };
        [
            carrier(0.5, 90.0 * k as f64)(time),
            vce[0],
            vce[1],
            ic[0],
            ic[1],
            other[0],
            other[1],
        ]
    }
}

fn devices_case(name: &str, vectors: impl Fn(usize, f64) -> Vectors) -> States {
    let dir = run_dir(name);
    let case = Case {
        end: 3e-9 + 20.3 * PERIOD,
        ..Case::default()
    };
    case.write_states(&dir, vectors);
    measure(&dir, &Options::default()).unwrap()
}

#[test]
fn vce_min_follows_the_conducting_device() {
    // the device that does not conduct sits lower each time
    let measured = devices_case("a-lower", switching([0.42, 0.2], [0.1, 0.57], [1.2, 1.3]));
    assert_close("vce_min_v", measured.vce_min_v, 0.42, 1e-9);
    let measured = devices_case("b-lower", switching([0.57, 0.2], [0.1, 0.43], [1.2, 1.3]));
    assert_close("vce_min_v", measured.vce_min_v, 0.43, 1e-9);

    // equal currents take the lower of the two
    let measured = devices_case("tie", |k, time| {
        [qpsk(0.5)(k, time)[0], 0.61, 0.52, 1e-3, 1e-3, 1.2, 1.3]
    });
    assert_close("vce_min_v", measured.vce_min_v, 0.52, 1e-9);
}

#[test]
fn vce_max_over_the_four_devices() {
    for (name, a_on, other, expected) in [
        ("c", [0.5, 0.2], [1.31, 1.2], 1.31),
        ("d", [0.5, 0.2], [1.2, 1.33], 1.33),
        ("a", [0.5, 1.45], [1.2, 1.33], 1.45),
    ] {
        let measured = devices_case(&format!("max-{name}"), switching(a_on, [0.3, 0.5], other));
        assert_close(name, measured.vce_max_v, expected, 1e-9);
    }
    let measured = devices_case("max-b", switching([0.5, 0.2], [1.47, 0.5], [1.2, 1.33]));
    assert_close("b", measured.vce_max_v, 1.47, 1e-9);
}

#[test]
fn worst_state_in_both_orders() {
    let with = |low: [f64; STATES], high: [f64; STATES]| {
        move |k: usize, time: f64| {
            [
                carrier(0.5, 90.0 * k as f64)(time),
                low[k],
                0.2,
                2e-3,
                1e-3,
                high[k],
                1.0,
            ]
        }
    };
    let dir = run_dir("worst-first");
    Case::default().write_states(&dir, with([0.40, 0.5, 0.5, 0.5], [1.5, 1.2, 1.2, 1.2]));
    let measured = measure(&dir, &Options::default()).unwrap();
    assert_close("vce_min_v", measured.vce_min_v, 0.40, 1e-9);
    assert_close("vce_max_v", measured.vce_max_v, 1.5, 1e-9);
    assert_eq!((measured.vce_min_state, measured.vce_max_state), (0, 0));

    let dir = run_dir("worst-last");
    Case::default().write_states(&dir, with([0.5, 0.5, 0.5, 0.38], [1.2, 1.2, 1.2, 1.55]));
    let measured = measure(&dir, &Options::default()).unwrap();
    assert_close("vce_min_v", measured.vce_min_v, 0.38, 1e-9);
    assert_close("vce_max_v", measured.vce_max_v, 1.55, 1e-9);
    assert_eq!((measured.vce_min_state, measured.vce_max_state), (3, 3));

    // the two worsts in different states
    let dir = run_dir("worst-apart");
    Case::default().write_states(&dir, with([0.5, 0.39, 0.5, 0.5], [1.2, 1.2, 1.52, 1.2]));
    let measured = measure(&dir, &Options::default()).unwrap();
    assert_eq!((measured.vce_min_state, measured.vce_max_state), (1, 2));
}

fn good_dir(name: &str) -> (PathBuf, Vec<String>) {
    let dir = run_dir(name);
    Case::default().write_states(&dir, qpsk(0.5));
    let lines = fs::read_to_string(states::state_file(&dir, 2))
        .unwrap()
        .lines()
        .map(str::to_string)
        .collect();
    (dir, lines)
}

fn write_lines(dir: &Path, lines: &[String]) {
    fs::write(states::state_file(dir, 2), lines.join("\n") + "\n").unwrap();
}

fn assert_format_error(dir: &Path, line: usize) {
    match measure(dir, &Options::default()) {
        Err(MeasureError::Format {
            path, line: found, ..
        }) if found == line && path == states::state_file(dir, 2) => {}
        other => panic!(
            "{}: {other:?}, expected a format error on line {line} of state 2",
            dir.display()
        ),
    }
    let command = states::Command {
        dir: dir.to_path_buf(),
        options: Options::default(),
        figures: Figures::Leak,
    };
    assert!(command.run().is_err());
}

#[test]
fn garbled_files_fail() {
    let (dir, lines) = good_dir("good");
    measure(&dir, &Options::default()).unwrap();
    let count = lines.len();

    let (dir, _) = good_dir("missing");
    fs::remove_file(states::state_file(&dir, 2)).unwrap();
    match measure(&dir, &Options::default()) {
        Err(MeasureError::Io { .. }) => {}
        other => panic!("missing file: {other:?}"),
    }

    let (dir, _) = good_dir("empty");
    fs::write(states::state_file(&dir, 2), "").unwrap();
    match measure(&dir, &Options::default()) {
        Err(MeasureError::Waveform(_)) => {}
        other => panic!("empty file: {other:?}"),
    }

    let (dir, _) = good_dir("cut");
    let whole = lines.join("\n") + "\n";
    fs::write(states::state_file(&dir, 2), &whole[..whole.len() - 20]).unwrap();
    assert_format_error(&dir, count);

    let (dir, _) = good_dir("short-line");
    let mut short = lines.clone();
    let fields: Vec<&str> = short[300].split_whitespace().collect();
    short[300] = fields[..13].join(" ");
    write_lines(&dir, &short);
    assert_format_error(&dir, 301);

    for (name, garbage) in [("letters", "0.12ab"), ("nan", "nan"), ("inf", "-inf")] {
        let (dir, _) = good_dir(name);
        let mut garbled = lines.clone();
        let mut fields: Vec<&str> = garbled[1000].split_whitespace().collect();
        fields[7] = garbage;
        garbled[1000] = fields.join(" ");
        write_lines(&dir, &garbled);
        assert_format_error(&dir, 1001);
    }

    let (dir, _) = good_dir("vecnames");
    let mut header = lines.clone();
    header.insert(
        0,
        " time vout time vce_a time vce_b time ic_a time ic_b time vce_c time vce_d".to_string(),
    );
    write_lines(&dir, &header);
    assert_format_error(&dir, 1);

    let (dir, _) = good_dir("singlescale");
    let single: Vec<String> = lines
        .iter()
        .map(|l| {
            let fields: Vec<&str> = l.split_whitespace().collect();
            let mut kept = vec![fields[0]];
            kept.extend(fields.iter().skip(1).step_by(2));
            kept.join(" ")
        })
        .collect();
    write_lines(&dir, &single);
    assert_format_error(&dir, 1);

    let (dir, _) = good_dir("six-vectors");
    let six: Vec<String> = lines
        .iter()
        .map(|l| l.split_whitespace().take(12).collect::<Vec<_>>().join(" "))
        .collect();
    write_lines(&dir, &six);
    assert_format_error(&dir, 1);

    let (dir, _) = good_dir("eight-vectors");
    let eight: Vec<String> = lines
        .iter()
        .map(|l| {
            let fields: Vec<&str> = l.split_whitespace().collect();
            format!("{l} {} {}", fields[0], fields[1])
        })
        .collect();
    write_lines(&dir, &eight);
    assert_format_error(&dir, 1);

    let (dir, _) = good_dir("time-columns");
    let mut columns = lines.clone();
    let mut fields: Vec<String> = columns[500]
        .split_whitespace()
        .map(str::to_string)
        .collect();
    fields[10] = spice_number(1e-9);
    columns[500] = fields.join(" ");
    write_lines(&dir, &columns);
    assert_format_error(&dir, 501);

    let (dir, _) = good_dir("reversed");
    let mut reversed = lines.clone();
    reversed.swap(700, 701);
    write_lines(&dir, &reversed);
    assert_format_error(&dir, 702);

    let (dir, _) = good_dir("skipped");
    let mut skipped = lines.clone();
    skipped.remove(count / 2);
    write_lines(&dir, &skipped);
    assert!(matches!(
        measure(&dir, &Options::default()),
        Err(MeasureError::Format { .. })
    ));
}

#[test]
fn zero_output_fails() {
    let dir = run_dir("zero");
    Case::default().write_states(&dir, |k, time| {
        if k == 1 {
            quiet(0.0)
        } else {
            qpsk(0.5)(k, time)
        }
    });
    match measure(&dir, &Options::default()) {
        Err(MeasureError::Waveform(msg)) if msg.contains("state1.txt") => {}
        other => panic!("zero output: {other:?}"),
    }
    let command = states::Command {
        dir,
        options: Options::default(),
        figures: Figures::Leak,
    };
    assert!(command.run().is_err());
}

fn words(text: &str) -> Vec<String> {
    text.split_whitespace().map(str::to_string).collect()
}

#[test]
fn command_line() {
    let command = states::Command::parse(&words(
        "states run --periods 10 --carrier 24e9 --settle 1e-9 --load 50 --lo-dbm -3 --only leak",
    ))
    .unwrap();
    assert_eq!(command.dir, PathBuf::from("run"));
    assert_eq!(
        command.options,
        Options {
            carrier_hz: 24e9,
            periods: 10,
            settle_time: 1e-9,
            load_ohm: 50.0,
            lo_dbm: -3.0,
        }
    );
    assert_eq!(command.figures, Figures::Leak);
    let plain = states::Command::parse(&words("states --carrier 24.125e9 run")).unwrap();
    assert_eq!(plain.options, Options::default());
    assert_eq!(plain.figures, Figures::All);
    for wrong in [
        "",
        "states",
        "wake run",
        "states a b",
        "states run --carrier",
        "states run --carrier 0",
        "states run --carrier fast",
        "states run --periods 0",
        "states run --periods 2.5",
        "states run --periods 5 --periods 6",
        "states run --settle -1e-9",
        "states run --settle inf",
        "states run --load 0",
        "states run --load -100",
        "states run --lo-dbm nan",
        "states run --only evm",
        "states run --only",
        "states run --only leak --only leak",
        "states run --settled-periods 5",
    ] {
        assert!(
            matches!(
                states::Command::parse(&words(wrong)),
                Err(MeasureError::Usage(_))
            ),
            "{wrong:?}"
        );
    }
}

fn figures(report: &str) -> Vec<(String, f64)> {
    report
        .lines()
        .filter(|line| line.contains('='))
        .map(|line| {
            let (name, value) = line.split_once(" = ").unwrap();
            (name.to_string(), value.parse().unwrap())
        })
        .collect()
}

#[test]
fn report_lines() {
    let dir = run_dir("report");
    Case::default().write_states(&dir, qpsk(1.0));
    let mut command = states::Command {
        dir,
        options: Options::default(),
        figures: Figures::All,
    };
    let all = figures(&command.run().unwrap());
    let names: Vec<&str> = all.iter().map(|(name, _)| name.as_str()).collect();
    assert_eq!(
        names,
        [
            "pout_dbm",
            "pout_dbm",
            "pout_dbm",
            "pout_dbm",
            "gain_db",
            "gain_db",
            "gain_db",
            "gain_db",
            "vce_min_v",
            "vce_max_v",
            "evm_pct",
            "leak_dbc"
        ]
    );
    assert_close("pout_dbm", all[3].1, 6.9897, 1e-3);
    assert_close("vce_min_v", all[8].1, 1.0, 1e-9);
    assert_close("vce_max_v", all[9].1, 1.3, 1e-9);

    command.figures = Figures::Leak;
    let report = command.run().unwrap();
    let leak = figures(&report);
    assert_eq!(leak.len(), 1);
    assert_eq!(leak[0].0, "leak_dbc");
    assert!(report.lines().filter(|l| l.starts_with("state ")).count() == STATES);
}

#[test]
fn ngspice_wrdata() {
    let dir = run_dir("ngspice");
    for k in 0..STATES {
        let deck = format!(
            "one held state on ngspice's own wrdata
bp outp 0 v = 0.25*cos(2*pi*24.125e9*time+{k}*pi/2)
bn outn 0 v = -0.25*cos(2*pi*24.125e9*time+{k}*pi/2)
bc c 0 v = 1.2+0.3*sin(2*pi*24.125e9*time)
bd d 0 v = 1.2-0.3*sin(2*pi*24.125e9*time)
ba ia 0 v = 1m*(1+sin(2*pi*24.125e9*time))
bb ib 0 v = 1m*(1-sin(2*pi*24.125e9*time))
rp outp 0 1k
rn outn 0 1k
rc c 0 1k
rd d 0 1k
ra ia 0 1k
rb ib 0 1k
.control
set num_threads=1
tran 0.5p 2.1n 0 0.5p
linearize
let vout = v(outp) - v(outn)
let vce_a = v(c)
let vce_b = v(d)
let ic_a = v(ia)
let ic_b = v(ib)
let vce_c = v(c) + 0.1
let vce_d = v(d) - 0.1
wrdata state{k}.txt vout vce_a vce_b ic_a ic_b vce_c vce_d
quit
.endc
.end
"
        );
        let name = format!("state{k}.cir");
        fs::write(dir.join(&name), deck).unwrap();
        let output = Command::new("ngspice")
            .args(["-b", &name])
            .current_dir(&dir)
            .env("OMP_NUM_THREADS", "1")
            .output()
            .expect("ngspice must be on PATH");
        assert!(
            output.status.success(),
            "ngspice: {}",
            String::from_utf8_lossy(&output.stderr)
        );
    }
    let options = Options {
        settle_time: 1e-9,
        ..Options::default()
    };
    let measured = measure(&dir, &options).unwrap();
    // 0.5 V differential: 0.25/200 W = 1.25 mW = 0.9691 dBm; the samples ngspice writes
    // run 0.06 % below the sources' amplitude, 0.005 dB
    for (k, state) in measured.per_state.iter().enumerate() {
        assert_close("pout_dbm", state.pout_dbm, 0.9691, 0.01);
        assert_degrees(state.phasor, 90.0 * k as f64);
        assert!((state.step - 0.5e-12).abs() < 1e-18);
    }
    // a conducts on the upper half of the sine, where vce_a runs from 1.2 V up to 1.5 V
    assert_close("vce_min_v", measured.vce_min_v, 1.2, 0.01);
    assert_close("vce_max_v", measured.vce_max_v, 1.6, 1e-3);
    assert!(measured.constellation.evm_pct < 0.01);
    assert!(measured.constellation.leak_dbc < -60.0);
}
