use std::error::Error;
use std::fmt;
use std::path::{Path, PathBuf};

use clap::Args;
use kemiq_eq::combiner::{synthesise, Combiner, CombinerSpec, Component, Element, PortReport};
use kemiq_eq::electromigration::HOTTEST_DIE_C;
use kemiq_eq::hybrid::{hybrid, Hybrid};
use kemiq_eq::npn::{self, FtSweep, QUAD_FRACTION_OF_PEAK};
use kemiq_eq::tuned_load::COLLECTORS_PER_NODE;
use kemiq_eq::units::{engineering, Frequency, Impedance, Inductance, Resistance};
use kemiq_eq::EqError;
use kemiq_gen::mixer_sizing::{self, MixerParts, MixerSpec, QuadCapacitance, Resonator, TunedLoad};
use kemiq_spiral::geometry::SpiralKind;
use kemiq_spiral::model::Spiral;
use kemiq_spiral::sizing::{size as size_spiral, Request};
use kemiq_spiral::stack::Process;
use kemiq_spiral::SpiralError;
use nalgebra::Complex;

/// Collector currents per emitter of the fT sweep.
const FT_CURRENTS: [f64; 14] = [
    0.25e-3, 0.5e-3, 0.75e-3, 1.0e-3, 1.25e-3, 1.5e-3, 1.75e-3, 2.0e-3, 2.25e-3, 2.5e-3, 2.75e-3,
    3.0e-3, 3.5e-3, 4.0e-3,
];

/// The design that `kemiq size` sizes every element for.
#[derive(Args, Clone, Debug, PartialEq)]
pub struct SizeOptions {
    /// Mixer block's differential design load: R, R+jX or R-jX in ohm.
    #[arg(
        long,
        value_name = "OHM",
        default_value = "100",
        allow_hyphen_values = true,
        value_parser = impedance
    )]
    pub load: (f64, f64),
    /// Combiner's differential output: R, R+jX or R-jX in ohm.
    #[arg(
        long,
        value_name = "OHM",
        default_value = "100",
        allow_hyphen_values = true,
        value_parser = impedance
    )]
    pub output: (f64, f64),
    /// Carrier in Hz.
    #[arg(
        long,
        value_name = "HZ",
        default_value = "24.125e9",
        allow_hyphen_values = true
    )]
    pub frequency: f64,
    /// Port impedance of the hybrid in ohm.
    #[arg(
        long,
        value_name = "OHM",
        default_value = "50",
        allow_hyphen_values = true
    )]
    pub z0: f64,
    /// npn13G2 in parallel in each quad transistor.
    #[arg(
        long,
        value_name = "N",
        default_value = "2",
        allow_hyphen_values = true
    )]
    pub devices: u32,
    /// Quad VCE in V.
    #[arg(
        long,
        value_name = "V",
        default_value = "1.2",
        allow_hyphen_values = true
    )]
    pub vce: f64,
    /// Nx of each npn13G2 of a quad transistor.
    #[arg(
        long = "nx",
        value_name = "N",
        default_value = "10",
        allow_hyphen_values = true
    )]
    pub emitters: u32,
    /// Tail current in A, of which each quad transistor carries half as DC.
    #[arg(
        long,
        value_name = "A",
        default_value = "15e-3",
        allow_hyphen_values = true
    )]
    pub tail: f64,
    /// Wiring on one output node besides the transistors and the tuned load's spirals, in F.
    #[arg(
        long,
        value_name = "F",
        default_value = "0",
        allow_hyphen_values = true
    )]
    pub node_capacitance: f64,
    /// Folder of the ngspice runs.
    #[arg(long, value_name = "DIR", default_value = "build/size")]
    pub run: PathBuf,
    /// File to write the fT sweep to, as a record of its run.
    #[arg(long, value_name = "FILE")]
    pub ft_record: Option<PathBuf>,
}

/// An impedance as R or R+jX or R-jX, in ohm.
fn impedance(text: &str) -> Result<(f64, f64), String> {
    let garbled = || "expected R, R+jX or R-jX in ohm".to_string();
    let number = |text: &str| text.parse::<f64>().map_err(|_| garbled());
    match text.find(['+', '-']).filter(|i| *i > 0) {
        None => Ok((number(text)?, 0.0)),
        Some(split) => {
            let (real, rest) = text.split_at(split);
            let sign = if rest.starts_with('-') { -1.0 } else { 1.0 };
            let imaginary = rest[1..].strip_prefix('j').ok_or_else(garbled)?;
            Ok((number(real)?, sign * number(imaginary)?))
        }
    }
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

/// What one design gives, each element sized on its own.
#[derive(Default)]
struct Sizing {
    combiner: Option<CombinerSizing>,
    quad: Option<QuadCapacitance>,
    tuned: Option<TunedLoad>,
    even: Option<Resonator>,
    ft: Option<FtSizing>,
    hybrid: Option<Hybrid>,
    hybrid_spirals: Vec<(&'static str, Spiral)>,
    refused: Vec<Refusal>,
}

/// The combiner, its nodal check and its differential elements.
struct CombinerSizing {
    combiner: Combiner,
    report: PortReport,
    differential: Vec<Component>,
}

/// The fT sweep and the quad's emitters at its share of the peak.
struct FtSizing {
    sweep: FtSweep,
    per_emitter: f64,
    emitters: u32,
}

/// An element that could not be sized, and why.
#[derive(Debug)]
struct Refusal {
    element: &'static str,
    reason: String,
}

/// The elements that `kemiq size` refused.
#[derive(Debug)]
struct Refused(Vec<Refusal>);

impl fmt::Display for Refused {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let names: Vec<&str> = self.0.iter().map(|refusal| refusal.element).collect();
        write!(f, "refused the {}", names.join(", the "))
    }
}

impl Error for Refused {}

impl Sizing {
    /// The element that `result` holds, or none with its reason kept.
    fn keep<T, E: fmt::Display>(
        &mut self,
        element: &'static str,
        result: Result<T, E>,
    ) -> Option<T> {
        result
            .map_err(|error| {
                self.refused.push(Refusal {
                    element,
                    reason: error.to_string(),
                })
            })
            .ok()
    }
}

fn size_combiner(
    frequency: Frequency,
    load: Impedance,
    output: Impedance,
) -> Result<CombinerSizing, EqError> {
    let combiner = synthesise(CombinerSpec::differential(frequency, load, output))?;
    let report = combiner.design_report()?;
    let differential = combiner.differential()?;
    Ok(CombinerSizing {
        combiner,
        report,
        differential,
    })
}

fn size_ft(options: &SizeOptions) -> Result<FtSizing, EqError> {
    let sweep = npn::ft_sweep(&options.run.join("ft"), options.vce, &FT_CURRENTS)?;
    let per_emitter = sweep.current_per_emitter(QUAD_FRACTION_OF_PEAK)?;
    let emitters = npn::emitter_count(options.tail, per_emitter)?;
    Ok(FtSizing {
        sweep,
        per_emitter,
        emitters,
    })
}

fn size_hybrid_spiral(inductance: Inductance, process: &Process) -> Result<Spiral, SpiralError> {
    let request = Request {
        min_quality: Some(HYBRID_MIN_QUALITY),
        ..Request::new(SpiralKind::Inductor2, inductance.value())
    };
    size_spiral(&request, process)
}

/// Sizes every element and prints each one sized with its unit, then each one refused with
/// its reason.
pub fn size(options: &SizeOptions) -> Result<(), Box<dyn Error>> {
    let frequency = Frequency::new(options.frequency)?;
    let load = Impedance::new(options.load.0, options.load.1)?;
    let output = Impedance::new(options.output.0, options.output.1)?;
    let z0 = Resistance::new(options.z0)?;
    let spec = mixer_spec(options);
    spec.check()?;
    let process = Process::from_env()?;
    let mut sizing = Sizing::default();

    // combiner first: it needs no simulation
    sizing.combiner = sizing.keep("combiner", size_combiner(frequency, load, output));

    // npn13G2 figures from ngspice, each in a fresh folder
    let path = options.run.join("ft");
    if path.exists() {
        std::fs::remove_dir_all(&path).map_err(|source| EqError::Io { path, source })?;
    }
    let parts = sizing.keep(
        "quad output capacitance",
        mixer_sizing::size_parts(&options.run, &spec),
    );
    if let Some(MixerParts {
        quad,
        tuned_load,
        even_mode,
    }) = parts
    {
        sizing.quad = Some(quad);
        sizing.tuned = sizing.keep("tuned load", tuned_load);
        sizing.even = sizing.keep("even-mode inductor", even_mode);
    }
    sizing.ft = sizing.keep("fT sweep", size_ft(options));
    if let (Some(path), Some(ft)) = (&options.ft_record, &sizing.ft) {
        write_record(path, &ft.sweep.record())?;
    }
    sizing.hybrid = sizing.keep("hybrid", hybrid(frequency, z0));
    if let Some(values) = sizing.hybrid {
        for (label, inductance) in [
            ("hybrid L1 spiral", values.l1),
            ("hybrid L2 spiral", values.l2),
        ] {
            if let Some(spiral) = sizing.keep(label, size_hybrid_spiral(inductance, &process)) {
                sizing.hybrid_spirals.push((label, spiral));
            }
        }
    }

    println!("carrier                         {frequency}");
    println!("mixer design load               {load} differential");
    println!("combiner output                 {output} differential");
    println!();
    print_devices(options, &sizing);
    println!();
    print_loads(options, z0, &sizing);
    println!();
    print_spirals(&sizing);
    println!();
    if let Some(combiner) = &sizing.combiner {
        print_combiner(combiner);
    }
    if sizing.refused.is_empty() {
        return Ok(());
    }
    println!();
    for refusal in &sizing.refused {
        println!(
            "refused                         {}: {}",
            refusal.element, refusal.reason
        );
    }
    Err(Box::new(Refused(sizing.refused)))
}

/// The npn13G2 at the quad's current and the fT sweep.
fn print_devices(options: &SizeOptions, sizing: &Sizing) {
    if let Some(mixer) = &sizing.quad {
        let cout = &mixer.device;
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
    }
    if let Some(FtSizing {
        sweep,
        per_emitter,
        emitters,
    }) = &sizing.ft
    {
        println!(
            "fT sweep, Nx = 1 at {}           peak {} at {} per emitter",
            engineering(sweep.vce, "V"),
            engineering(sweep.peak.ft, "Hz"),
            engineering(sweep.peak_current_per_emitter(), "A")
        );
        println!(
            "  quad at {QUAD_FRACTION_OF_PEAK} of the peak      {} per emitter, Nx = {emitters} for {}",
            engineering(*per_emitter, "A"),
            engineering(options.tail, "A")
        );
        println!("  run                           {}", sweep.run.display());
    }
}

/// The tuned load, the even-mode inductor and the hybrid by their formulas.
fn print_loads(options: &SizeOptions, z0: Resistance, sizing: &Sizing) {
    if let (Some(mixer), Some(tuned)) = (&sizing.quad, &sizing.tuned) {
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
    }
    if let (Some(mixer), Some(even)) = (&sizing.quad, &sizing.even) {
        println!(
            "even-mode inductor, per tail    {} for half a quad transistor, {}",
            even.without_plate,
            engineering(mixer.transistor.value() / 2.0, "F")
        );
        println!(
            "  with half its spiral's plate  {}, {}",
            even.inductance, even.capacitance
        );
    }
    if let Some(hybrid) = &sizing.hybrid {
        println!(
            "hybrid, Z0 = {:<19}L1 {}, L2 {}, C {}",
            z0.to_string(),
            hybrid.l1,
            hybrid.l2,
            hybrid.c
        );
    }
}

/// The spirals, the tuned load drawn for its DC current derated to the hottest die.
fn print_spirals(sizing: &Sizing) {
    if let (Some(mixer), Some(tuned)) = (&sizing.quad, &sizing.tuned) {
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
    }
    if let Some(even) = &sizing.even {
        resonator_line("even-mode spiral, per tail", even);
    }
    for (label, spiral) in &sizing.hybrid_spirals {
        spiral_line(label, spiral);
    }
}

fn print_combiner(sized: &CombinerSizing) {
    let combiner = &sized.combiner;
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
    for component in &sized.differential {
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
        ohm(sized.report.input[0]),
        ohm(sized.report.input[1]),
        sized.report.efficiency
    );
    let small = combiner.below_kit();
    if small.is_empty() {
        println!("  below what the kit draws      none");
    }
    for (name, value) in small {
        println!("  below what the kit draws      {name}: {value}");
    }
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
    use crate::{Cli, Command};
    use clap::Parser;
    use kemiq_eq::CARRIER_HZ;
    use kemiq_gen::gilbert::GilbertCell;

    fn parse(text: &str) -> Result<SizeOptions, clap::Error> {
        let words = ["kemiq", "size"].into_iter().chain(text.split_whitespace());
        match Cli::try_parse_from(words)?.command {
            Command::Size(options) => Ok(options),
            _ => panic!("{text}: not the size command"),
        }
    }

    #[test]
    fn defaults() {
        let options = parse("").unwrap();
        assert_eq!(options.frequency, CARRIER_HZ);
        assert_eq!(options.load, (100.0, 0.0));
        assert_eq!(options.output, (100.0, 0.0));
        assert_eq!(options.z0, 50.0);
        assert_eq!(options.devices, GilbertCell::default().quad_devices());
        assert_eq!(options.emitters, 10);
        assert_eq!(options.vce, 1.2);
        assert_eq!(options.tail, 15e-3);
        assert_eq!(options.node_capacitance, 0.0);
        assert_eq!(options.run, PathBuf::from("build/size"));
        assert_eq!(options.ft_record, None);
    }

    #[test]
    fn options() {
        let options = parse("--load 80-j20 --output 100 --nx 8 --devices 3").unwrap();
        assert_eq!(options.load, (80.0, -20.0));
        assert_eq!(options.output, (100.0, 0.0));
        assert_eq!(options.emitters, 8);
        assert_eq!(options.devices, 3);
        assert_eq!(parse("--load 1e2+j3").unwrap().load, (100.0, 3.0));
        assert_eq!(
            parse("--node-capacitance -1e-18").unwrap().node_capacitance,
            -1e-18
        );
        assert!(parse("--load").is_err());
        assert!(parse("--load 100 --load 50").is_err());
        assert!(parse("--load 100+30").is_err());
        assert!(parse("--load fifty").is_err());
        assert!(parse("--frequency 24GHz").is_err());
        assert!(parse("--nx 9.5").is_err());
        assert!(parse("--devices 2.5").is_err());
        assert!(parse("--devices -1").is_err());
        assert!(parse("--devices").is_err());
        assert!(parse("--loads 100").is_err());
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
            let options = parse(text).unwrap();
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
            let options = parse(text).unwrap();
            assert!(mixer_spec(&options).check().is_ok(), "{text}");
        }
    }
}
