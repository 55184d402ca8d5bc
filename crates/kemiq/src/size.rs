use std::path::{Path, PathBuf};

use kemiq_eq::combiner::{synthesise, CombinerSpec, Element};
use kemiq_eq::electromigration::{
    derating, HOTTEST_DIE_C, TOPMETAL2_MA_PER_UM, TOPVIA2_MA_PER_CUT,
};
use kemiq_eq::hybrid::hybrid;
use kemiq_eq::npn::{self, Bias, QUAD_FRACTION_OF_PEAK};
use kemiq_eq::tuned_load::tuned_load;
use kemiq_eq::units::{engineering, Frequency, Impedance, Resistance};
use kemiq_eq::{EqError, CARRIER_HZ};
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
    /// Quad device's bias for its output capacitance.
    pub collector_current: f64,
    pub vce: f64,
    pub emitters: u32,
    /// Tail current that one quad device carries whole when the LO stops.
    pub tail: f64,
    /// Spiral plate capacitance and wiring on one output node, F.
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
            collector_current: 7.5e-3,
            vce: 1.2,
            emitters: 10,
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
            "--ic" => options.collector_current = number(flag, value)?,
            "--vce" => options.vce = number(flag, value)?,
            "--nx" => {
                options.emitters = value
                    .parse()
                    .map_err(|_| format!("--nx takes a whole number, not \"{value}\""))?
            }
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

/// Largest DC current in each half of the tuned load, as a multiple of the tail, until the
/// mixer block's supply bench gives the largest tail over corners and supply.
const TAIL_MARGIN: f64 = 1.25;

/// Q that design review R8 assumes for the hybrid's spirals.
const HYBRID_MIN_QUALITY: f64 = 15.0;

/// Rounds from the sizing loop of the tuned load before it must have settled.
const TUNED_LOAD_ROUNDS: usize = 10;

fn spiral_line(label: &str, spiral: &Spiral) {
    let g = spiral.geometry;
    println!("{label:<32}{g}");
    println!(
        "{:<32}footprint {:.0} um^2, L {}, R {:.3} ohm, Q {:.2}, plate {} ({} per terminal)",
        "",
        g.footprint_m2() * 1e12,
        engineering(spiral.network.effective_inductance(), "H"),
        spiral.network.resistance,
        spiral.network.quality(),
        engineering(spiral.plate.total(), "F"),
        engineering(spiral.plate.per_terminal(), "F")
    );
}

/// The tuned load's spiral, sized with half of its own plate capacitance on the output node.
fn tuned_load_spiral(
    frequency: Frequency,
    collector: f64,
    other: f64,
    request: Request,
    process: &Process,
) -> Result<Spiral, Box<dyn std::error::Error>> {
    let collector = kemiq_eq::units::Capacitance::new(collector)?;
    let mut target = tuned_load(frequency, collector, other)?.inductance.value();
    let mut previous = None;
    for _ in 0..TUNED_LOAD_ROUNDS {
        let spiral = size_spiral(
            &Request {
                inductance: target,
                ..request
            },
            process,
        )?;
        if previous == Some(spiral.geometry) {
            return Ok(spiral);
        }
        previous = Some(spiral.geometry);
        target = tuned_load(frequency, collector, other + spiral.plate.per_terminal())?
            .inductance
            .value();
    }
    Err(format!("the tuned load's spiral did not settle in {TUNED_LOAD_ROUNDS} rounds").into())
}

/// Sizes every element and prints it with its unit.
pub fn size(options: &SizeOptions) -> Result<(), Box<dyn std::error::Error>> {
    let frequency = Frequency::new(options.frequency)?;
    let load = Impedance::new(options.load.0, options.load.1)?;
    let output = Impedance::new(options.output.0, options.output.1)?;
    let z0 = Resistance::new(options.z0)?;
    let bias = Bias::new(options.collector_current, options.vce, options.emitters)?;
    if !(options.tail.is_finite() && options.tail > 0.0) {
        return Err(EqError::Param(format!(
            "tail current of {} A: it must be positive and finite",
            options.tail
        ))
        .into());
    }

    if !(options.node_capacitance.is_finite() && options.node_capacitance >= 0.0) {
        return Err(EqError::Param(format!(
            "other capacitance on the output node of {} F: it must be zero or positive",
            options.node_capacitance
        ))
        .into());
    }

    // combiner first: it needs no simulation
    let combiner = synthesise(CombinerSpec::differential(frequency, load, output))?;
    let report = combiner.design_report()?;

    // npn13G2 figures from ngspice, each in a fresh folder
    for folder in ["cout", "ft"] {
        let path = options.run.join(folder);
        if path.exists() {
            std::fs::remove_dir_all(&path).map_err(|source| EqError::Io { path, source })?;
        }
    }
    let cout = npn::output_capacitance(&options.run.join("cout"), &bias, frequency)?;
    let sweep = npn::ft_sweep(&options.run.join("ft"), options.vce, &FT_CURRENTS)?;
    let per_emitter = sweep.current_per_emitter(QUAD_FRACTION_OF_PEAK)?;
    let emitters = npn::emitter_count(options.tail, per_emitter)?;
    if let Some(path) = &options.ft_record {
        write_record(path, &sweep.record())?;
    }

    let tuned = tuned_load(frequency, cout.capacitance, options.node_capacitance)?;
    let hybrid = hybrid(frequency, z0)?;

    println!("carrier                         {frequency}");
    println!("mixer design load               {load} differential");
    println!("combiner output                 {output} differential");
    println!();
    println!(
        "npn13G2 Nx = {} at {} and {}",
        bias.emitters(),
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
        "tuned load, four collectors     {} (node {}, of which {} besides the collectors)",
        tuned.inductance,
        tuned.node_capacitance,
        engineering(options.node_capacitance, "F")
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
    let process = Process::from_env()?;
    let factor = derating(HOTTEST_DIE_C)?;
    let load_current_ma = TAIL_MARGIN * options.tail * 1e3;
    let min_width_nm =
        (load_current_ma / (TOPMETAL2_MA_PER_UM * factor) * 100.0).ceil() as i64 * 10;
    let min_cuts = (load_current_ma / (TOPVIA2_MA_PER_CUT * factor)).ceil() as u32;
    println!(
        "current density at {HOTTEST_DIE_C} C        derating {factor:.3}: {load_current_ma:.2} mA per tuned-load half needs w >= {:.2} um and {min_cuts} TopVia2 per side",
        min_width_nm as f64 / 1000.0
    );
    let request = Request {
        min_width_nm: Some(min_width_nm),
        min_topvia2_per_side: Some(min_cuts),
        ..Request::new(SpiralKind::Inductor2, tuned.inductance.value())
    };
    let load_spiral = tuned_load_spiral(
        frequency,
        cout.capacitance.value(),
        options.node_capacitance,
        request,
        &process,
    )?;
    spiral_line("tuned load spiral, per side", &load_spiral);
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
        let options = parse(&words("--load 80-j20 --output 100 --nx 8")).unwrap();
        assert_eq!(options.load, (80.0, -20.0));
        assert_eq!(options.output, (100.0, 0.0));
        assert_eq!(options.emitters, 8);
        assert_eq!(parse(&words("--load 1e2+j3")).unwrap().load, (100.0, 3.0));
        assert!(parse(&words("--load")).is_err());
        assert!(parse(&words("--load 100 --load 50")).is_err());
        assert!(parse(&words("--load 100+30")).is_err());
        assert!(parse(&words("--load fifty")).is_err());
        assert!(parse(&words("--frequency 24GHz")).is_err());
        assert!(parse(&words("--nx 9.5")).is_err());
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
            "--ic 0",
            "--vce -1",
            "--nx 0",
            "--nx 11",
            "--tail 0",
            "--node-capacitance -1e-18",
        ] {
            let options = parse(&words(text)).unwrap();
            let error = size(&options).expect_err(text).to_string();
            assert!(error.contains("refused"), "{text}: {error}");
        }
    }
}
