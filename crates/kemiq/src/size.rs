use std::path::{Path, PathBuf};

use kemiq_eq::combiner::{synthesise, CombinerSpec, Element};
use kemiq_eq::electromigration::HOTTEST_DIE_C;
use kemiq_eq::hybrid::hybrid;
use kemiq_eq::npn::{self, QUAD_FRACTION_OF_PEAK};
use kemiq_eq::tuned_load::COLLECTORS_PER_NODE;
use kemiq_eq::units::{engineering, Frequency, Impedance, Resistance};
use kemiq_eq::{EqError, CARRIER_HZ};
use kemiq_gen::gilbert::GilbertCell;
use kemiq_gen::mixer_sizing::{self, MixerSpec, Resonator};
use kemiq_spiral::geometry::SpiralKind;
use kemiq_spiral::model::Spiral;
use kemiq_spiral::sizing::{size as size_spiral, Request};
use kemiq_spiral::stack::Process;
use nalgebra::Complex;

/// Collector currents per emitter of the fT sweep.
const FT_CURRENTS: [f64; 14] = [
    0.25e-3, 0.5e-3, 0.75e-3, 1.0e-3, 1.25e-3, 1.5e-3, 1.75e-3, 2.0e-3, 2.25e-3, 2.5e-3, 2.75e-3,
    3.0e-3, 3.5e-3, 4.0e-3,
];

#[derive(Clone, Debug, PartialEq)]
pub struct SizeOptions {
    pub frequency: f64,
    /// Mixer block's differential design load, ohm.
    pub load: (f64, f64),
    /// Combiner's differential output, ohm.
    pub output: (f64, f64),
    pub z0: f64,
    /// npn13G2 per quad transistor, Nx of each and the quad's VCE.
    pub devices: u32,
    pub emitters: u32,
    pub vce: f64,
    /// Tail current, of which each quad transistor carries half as DC.
    pub tail: f64,
    /// Wiring on one output node besides the transistors and the tuned load's spiral, F.
    pub node_capacitance: f64,
    pub run: PathBuf,
    pub ft_record: Option<PathBuf>,
}

impl Default for SizeOptions {
    fn default() -> Self {
        SizeOptions {
            frequency: CARRIER_HZ,
            load: (100.0, 0.0),
            output: (100.0, 0.0),
            z0: 50.0,
            devices: GilbertCell::default().quad_devices(),
            emitters: 10,
            vce: 1.2,
            tail: 15e-3,
            node_capacitance: 0.0,
            run: PathBuf::from("build/size"),
            ft_record: None,
        }
    }
}

fn number(flag: &str, text: &str) -> Result<f64, String> {
    text.parse::<f64>()
        .map_err(|_| format!("{flag} takes a number, not \"{text}\""))
}

fn whole(flag: &str, text: &str) -> Result<u32, String> {
    text.parse::<u32>()
        .map_err(|_| format!("{flag} takes a whole number, not \"{text}\""))
}

/// An impedance as R or R+jX or R-jX, in ohm.
fn impedance(flag: &str, text: &str) -> Result<(f64, f64), String> {
    let garbled = || format!("{flag} takes R, R+jX or R-jX in ohm, not \"{text}\"");
    match text.find(['+', '-']).filter(|i| *i > 0) {
        None => Ok((number(flag, text)?, 0.0)),
        Some(split) => {
            let (real, rest) = text.split_at(split);
            let sign = if rest.starts_with('-') { -1.0 } else { 1.0 };
            let imaginary = rest[1..].strip_prefix('j').ok_or_else(garbled)?;
            let real = real.parse::<f64>().map_err(|_| garbled())?;
            let imaginary = imaginary.parse::<f64>().map_err(|_| garbled())?;
            Ok((real, sign * imaginary))
        }
    }
}

/// Reads `--flag value` pairs, each flag at most once.
pub fn parse(args: &[String]) -> Result<SizeOptions, String> {
    let mut options = SizeOptions::default();
    let mut seen = Vec::new();
    let mut words = args.iter();
    while let Some(flag) = words.next() {
        let value = words
            .next()
            .ok_or_else(|| format!("{flag} needs a value"))?;
        if seen.contains(flag) {
            return Err(format!("{flag} is given twice"));
        }
        seen.push(flag.clone());
        match flag.as_str() {
            "--frequency" => options.frequency = number(flag, value)?,
            "--load" => options.load = impedance(flag, value)?,
            "--output" => options.output = impedance(flag, value)?,
            "--z0" => options.z0 = number(flag, value)?,
            "--devices" => options.devices = whole(flag, value)?,
            "--vce" => options.vce = number(flag, value)?,
            "--nx" => options.emitters = whole(flag, value)?,
            "--tail" => options.tail = number(flag, value)?,
            "--node-capacitance" => options.node_capacitance = number(flag, value)?,
            "--run" => options.run = PathBuf::from(value),
            "--ft-record" => options.ft_record = Some(PathBuf::from(value)),
            other => return Err(format!("unknown option {other}")),
        }
    }
    Ok(options)
}

fn ohm(value: Complex<f64>) -> String {
    let sign = if value.im < 0.0 { '-' } else { '+' };
    format!("({:.4} {sign} j{:.4}) ohm", value.re, value.im.abs())
}

fn element(element: &Element) -> String {
    element.to_string()
}

/// Q that design review R8 assumes for the hybrid's spirals.
const HYBRID_MIN_QUALITY: f64 = 15.0;

fn spiral_line(label: &str, spiral: &Spiral) {
    let g = spiral.geometry;
    println!("{label:<32}{g}");
    println!(
        "{:<32}footprint {:.0} um^2, L {}, R {:.3} ohm, Q {:.2}, plate {} ({} at each end)",
        "",
        g.footprint_m2() * 1e12,
        engineering(spiral.network.effective_inductance(), "H"),
        spiral.network.resistance,
        spiral.network.quality(),
        engineering(spiral.plate.total(), "F"),
        engineering(
            mixer_sizing::node_share(g.kind).1 * spiral.plate.total(),
            "F"
        )
    );
}

fn resonator_line(label: &str, resonator: &Resonator) {
    spiral_line(label, &resonator.spiral);
    let current = if resonator.dc_current > 0.0 {
        engineering(resonator.dc_current, "A")
    } else {
        "none".to_string()
    };
    println!(
        "{:<32}d measured by the kit's LVS deck {:.3} um, DC {current}",
        "",
        resonator.measured_diameter_nm as f64 / 1000.0
    );
}

fn mixer_spec(options: &SizeOptions) -> MixerSpec {
    MixerSpec {
        frequency: options.frequency,
        tail_current: options.tail,
        quad_devices: options.devices,
        emitters: options.emitters,
        vce: options.vce,
        node_capacitance: options.node_capacitance,
    }
}

/// Sizes every element and prints it with its unit.
pub fn size(options: &SizeOptions) -> Result<(), Box<dyn std::error::Error>> {
    let frequency = Frequency::new(options.frequency)?;
    let load = Impedance::new(options.load.0, options.load.1)?;
    let output = Impedance::new(options.output.0, options.output.1)?;
    let z0 = Resistance::new(options.z0)?;
    let spec = mixer_spec(options);
    spec.check()?;

    // combiner first: it needs no simulation
    let combiner = synthesise(CombinerSpec::differential(frequency, load, output))?;
    let report = combiner.design_report()?;

    // npn13G2 figures from ngspice, each in a fresh folder
    let path = options.run.join("ft");
    if path.exists() {
        std::fs::remove_dir_all(&path).map_err(|source| EqError::Io { path, source })?;
    }
    let mixer = mixer_sizing::size(&options.run, &spec)?;
    let sweep = npn::ft_sweep(&options.run.join("ft"), options.vce, &FT_CURRENTS)?;
    let per_emitter = sweep.current_per_emitter(QUAD_FRACTION_OF_PEAK)?;
    let emitters = npn::emitter_count(options.tail, per_emitter)?;
    if let Some(path) = &options.ft_record {
        write_record(path, &sweep.record())?;
    }
    let hybrid = hybrid(frequency, z0)?;

    let cout = &mixer.device;
    let (tuned, even) = (&mixer.tuned_load, &mixer.even_mode);
    println!("carrier                         {frequency}");
    println!("mixer design load               {load} differential");
    println!("combiner output                 {output} differential");
    println!();
    println!(
        "npn13G2 Nx = {} at {} and {}, one quad device at the quad's average current",
        options.emitters,
        engineering(cout.collector_current, "A"),
        engineering(cout.vce, "V")
    );
    println!(
        "  Z11                           {}",
        ohm(Complex::new(cout.r11, cout.x11))
    );
    println!("  output capacitance            {}", cout.capacitance);
    println!("  run                           {}", cout.run.display());
    println!(
        "quad transistor, {} devices      output capacitance {}",
        options.devices, mixer.transistor
    );
    println!(
        "fT sweep, Nx = 1 at {}           peak {} at {} per emitter",
        engineering(sweep.vce, "V"),
        engineering(sweep.peak.ft, "Hz"),
        engineering(sweep.peak_current_per_emitter(), "A")
    );
    println!(
        "  quad at {QUAD_FRACTION_OF_PEAK} of the peak      {} per emitter, Nx = {emitters} for {}",
        engineering(per_emitter, "A"),
        engineering(options.tail, "A")
    );
    println!("  run                           {}", sweep.run.display());
    println!();
    println!(
        "tuned load, per output node     {} for one conducting and three idle quad transistors ({} and {} each), node {} of which {} besides them",
        tuned.without_plate,
        mixer.transistor,
        mixer.idle_transistor,
        engineering(
            mixer.transistor.value()
                + (COLLECTORS_PER_NODE - 1.0) * mixer.idle_transistor.value()
                + options.node_capacitance,
            "F"
        ),
        engineering(options.node_capacitance, "F")
    );
    println!(
        "  with its spirals' plates       {}, node {}",
        tuned.inductance, tuned.capacitance
    );
    println!(
        "even-mode inductor, per tail    {} for half a quad transistor, {}",
        even.without_plate,
        engineering(mixer.transistor.value() / 2.0, "F")
    );
    println!(
        "  with half its spiral's plate  {}, {}",
        even.inductance, even.capacitance
    );
    println!(
        "hybrid, Z0 = {:<19}L1 {}, L2 {}, C {}",
        z0.to_string(),
        hybrid.l1,
        hybrid.l2,
        hybrid.c
    );
    println!();

    // spirals, the tuned load drawn for its DC current derated to the hottest die
    let floor = &mixer.floor;
    println!(
        "current density at {HOTTEST_DIE_C} C        derating {:.3}: {:.2} mA per tuned-load half needs w >= {:.2} um and {} TopVia2 per side",
        floor.derating,
        floor.current * 1e3,
        floor.min_width_nm as f64 / 1000.0,
        floor.min_topvia2_per_side
    );
    spiral_line("tuned load, centre-tapped", &tuned.centre_tapped.spiral);
    println!(
        "{:<32}d measured by the kit's LVS deck {:.3} um, DC {} per side",
        "",
        tuned.centre_tapped.measured_diameter_nm as f64 / 1000.0,
        engineering(tuned.dc_current, "A")
    );
    if let Some(across) = &tuned.across {
        spiral_line("tuned load, across the outputs", &across.spiral);
        println!(
            "{:<32}d measured by the kit's LVS deck {:.3} um, DC none",
            "",
            across.measured_diameter_nm as f64 / 1000.0
        );
    }
    println!(
        "{:<32}{:.2} pH outp to outn, tank {} by hand",
        "",
        tuned.differential_inductance() * 1e12,
        engineering(tuned.tank_hz(), "Hz")
    );
    resonator_line("even-mode spiral, per tail", even);
    let process = Process::from_env()?;
    for (label, inductance) in [
        ("hybrid L1 spiral", hybrid.l1),
        ("hybrid L2 spiral", hybrid.l2),
    ] {
        let request = Request {
            min_quality: Some(HYBRID_MIN_QUALITY),
            ..Request::new(SpiralKind::Inductor2, inductance.value())
        };
        spiral_line(label, &size_spiral(&request, &process)?);
    }
    println!();
    // the solver leaves zeros as about 1e-14 of either sign
    let x = combiner
        .reactances
        .map(|value| if value.abs() < 1e-9 { 0.0 } else { value });
    println!(
        "combiner reactances (ohm)       x11 {:.4}, x12 {:.4}, x13 {:.4}, x22 {:.4}, x23 {:.4}, x33 {:.4}",
        x[0], x[1], x[2], x[3], x[4], x[5]
    );
    println!(
        "  r1 and r_delta                {} and {}",
        engineering(combiner.r1, "ohm"),
        engineering(combiner.r_delta, "ohm")
    );
    for (name, leg) in [("I", &combiner.i_leg), ("Q", &combiner.q_leg)] {
        println!(
            "  {name} leg, single-ended         input arm {}, shunt {}, load arm {}",
            element(&leg.input_series),
            element(&leg.shunt),
            element(&leg.load_series)
        );
    }
    println!("  differential elements");
    for component in combiner.differential()? {
        println!(
            "    {:<12}{:<28}{} to {}",
            component.name,
            element(&component.element),
            component.nodes.0,
            component.nodes.1
        );
    }
    println!(
        "  nodal check, Q leading        I input {}, Q input {}, {:.6} of the input power in the load",
        ohm(report.input[0]),
        ohm(report.input[1]),
        report.efficiency
    );
    let small = combiner.below_kit();
    if small.is_empty() {
        println!("  below what the kit draws      none");
    }
    for (name, value) in small {
        println!("  below what the kit draws      {name}: {value}");
    }
    Ok(())
}

fn write_record(path: &Path, record: &str) -> Result<(), EqError> {
    let text =
        format!("generated by kemiq size --ft-record; rerun it to renew this file\n{record}");
    std::fs::write(path, text).map_err(|source| EqError::Io {
        path: path.to_path_buf(),
        source,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn words(text: &str) -> Vec<String> {
        text.split_whitespace().map(str::to_string).collect()
    }

    #[test]
    fn options() {
        assert_eq!(parse(&[]).unwrap(), SizeOptions::default());
        assert_eq!(SizeOptions::default().devices, 2);
        let options = parse(&words("--load 80-j20 --output 100 --nx 8 --devices 3")).unwrap();
        assert_eq!(options.load, (80.0, -20.0));
        assert_eq!(options.output, (100.0, 0.0));
        assert_eq!(options.emitters, 8);
        assert_eq!(options.devices, 3);
        assert_eq!(parse(&words("--load 1e2+j3")).unwrap().load, (100.0, 3.0));
        assert!(parse(&words("--load")).is_err());
        assert!(parse(&words("--load 100 --load 50")).is_err());
        assert!(parse(&words("--load 100+30")).is_err());
        assert!(parse(&words("--load fifty")).is_err());
        assert!(parse(&words("--frequency 24GHz")).is_err());
        assert!(parse(&words("--nx 9.5")).is_err());
        assert!(parse(&words("--devices 2.5")).is_err());
        assert!(parse(&words("--devices -1")).is_err());
        assert!(parse(&words("--devices")).is_err());
        assert!(parse(&words("--loads 100")).is_err());
    }

    #[test]
    fn refuses_values_past_their_limits() {
        for text in [
            "--frequency 0",
            "--frequency -24.125e9",
            "--load 0",
            "--load -100",
            "--output 0+j50",
            "--z0 0",
            "--z0 -50",
            "--vce -1",
            "--nx 0",
            "--nx 11",
            "--devices 0",
            "--devices 9",
            "--tail 0",
            "--tail 0.1201",
            "--nx 1 --tail 0.0121",
            "--devices 1 --tail 0.0601",
            "--node-capacitance -1e-18",
        ] {
            let options = parse(&words(text)).unwrap();
            let error = size(&options).expect_err(text).to_string();
            assert!(error.contains("refused"), "{text}: {error}");
        }
    }

    #[test]
    fn accepts_values_at_their_limits() {
        for text in [
            "--nx 1 --tail 0.012",
            "--nx 10",
            "--devices 1",
            "--devices 8",
            "--tail 0.12",
            "--devices 1 --tail 0.06",
            "--node-capacitance 0",
        ] {
            let options = parse(&words(text)).unwrap();
            assert!(mixer_spec(&options).check().is_ok(), "{text}");
        }
    }
}
