use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use kemiq_check::current;
use kemiq_check::resistance;
use kemiq_check::resistivity::Resistivity;
use kemiq_check::wires::{self, Outcome};
use kemiq_eq::spice::Kit;
use kemiq_gen::gilbert::{self, BranchLoads, GilbertCell};
use kemiq_gen::hybrid::{self, HybridDesign, NodeWiring};
use kemiq_gen::mixer::{self, BiasDesign, Mixer, MixerCore};
use kemiq_gen::mixer_sizing::{self, MixerSpec};
use kemiq_gen::spiral;
use kemiq_gen::GenError;
use kemiq_layout::rules::Limits;
use kemiq_layout::thermal;
use kemiq_spiral::model::{evaluate, CARRIER_HZ};
use kemiq_spiral::stack::Process;
use kemiq_spiral::subckt;

mod size;

const USAGE: &str = "usage:
  kemiq devices FILE                 list the device cells for the PCell script
  kemiq build [--devices DIR] [--limits FILE] [--out DIR]
                                     write every view of every cell, its wires sized from
                                     their currents (build/devices, data/current_limits.txt,
                                     build)
  kemiq mixer [--wiring NETLIST] [--out DIR]
                                     write the mixer block's schematics, the tuned load sized
                                     on the output wiring of the extracted kemiq_gilbert in
                                     NETLIST (build/extracted/kemiq_gilbert.spice, build)
  kemiq hybrid [--devices DIR] [--wiring FILE] [--pending FILE] [--out DIR]
                                     write the quadrature hybrid's schematics and layouts and
                                     check the mutual inductance of its spirals (build/devices,
                                     data/hybrid_wiring.txt, signoff/pending, build)
  kemiq hybrid-wiring NETLIST FILE   write each node's wiring capacitance in the extracted
                                     hybrid core NETLIST to FILE
  kemiq hybrid-wiring-check TAKEN FRESH
                                     fail where the node wiring in FRESH differs from the
                                     one the sizing took in TAKEN by 1 fF or more
  kemiq hybrid-assemble NETLIST FILE write the hybrid block's netlist for sign-off from the
                                     extracted core NETLIST
  kemiq coupling NETLIST             tabulate the coupling of each net to both halves of
                                     every differential pair in an extracted netlist
  kemiq currents [--cell NAME] [--devices DIR] [--limits FILE] GDS
                                     check the current density of the built cell NAME in GDS
                                     (kemiq_gilbert, build/devices, data/current_limits.txt)
  kemiq wires [--cell NAME] [--devices DIR] [--limits FILE] --tuned-load FILE
              [--pending FILE] GDS
                                     compare the inductance of the wires from each device
                                     group to its port in the built cell NAME in GDS against
                                     the tuned load in FILE (kemiq_gilbert, build/devices,
                                     data/current_limits.txt); a
                                     miss held by a row own:wire_inductance:NAME of the
                                     pending list exits 0
  kemiq resistance [--cell NAME] [--devices DIR] [--limits FILE] [--table FILE] GDS
                                     estimate the resistance of the wires from each device pin
                                     to its port in the built cell NAME in GDS, with the kit's
                                     sheet and via resistances from FILE (kemiq_gilbert,
                                     build/devices, data/current_limits.txt,
                                     data/wire_resistance.txt)
  kemiq size [--load OHM] [--output OHM] [--frequency HZ] [--z0 OHM]
             [--devices N] [--vce V] [--nx N] [--tail A] [--node-capacitance F]
             [--run DIR] [--ft-record FILE]
                                     size every element for a design load (100, 100, 24.125e9,
                                     50, 2, 1.2, 10, 15e-3, 0, build/size); OHM is R, R+jX
                                     or R-jX, differential
  kemiq measure wake FILE [--carrier HZ] [--settled-periods N]
                                     wake time from a wrdata file of en and the differential
                                     output (24.125e9, 40)
  kemiq measure states DIR [--carrier HZ] [--periods N] [--settle S] [--load OHM]
             [--lo-dbm DBM] [--only leak]
                                     power, gain, VCE headroom, EVM and carrier leakage from
                                     DIR/state0.txt .. state3.txt over the last N whole periods
                                     after S (24.125e9, 20, 0, 100, -6)";

fn write(path: &Path, bytes: &[u8]) -> Result<(), GenError> {
    if let Some(parent) = path.parent() {
        fs::create_dir_all(parent).map_err(|source| GenError::Io {
            path: parent.to_path_buf(),
            source,
        })?;
    }
    fs::write(path, bytes).map_err(|source| GenError::Io {
        path: path.to_path_buf(),
        source,
    })
}

fn write_include(path: &Path, process: &Process) -> Result<(), GenError> {
    let text =
        subckt::include_text(process, CARRIER_HZ).map_err(|e| GenError::Param(e.to_string()))?;
    write(path, text.as_bytes())
}

fn devices(file: &Path) -> Result<(), GenError> {
    let cell = GilbertCell::default();
    let mut text = String::new();
    let mut requests = cell.devices();
    for spiral in spiral::first_cells()? {
        requests.extend(spiral.devices());
    }
    for request in hybrid_design(Path::new(HYBRID_WIRING))?.devices()? {
        if !requests.contains(&request) {
            requests.push(request);
        }
    }
    for request in requests {
        text.push_str(&request.line());
        text.push('\n');
    }
    write(file, text.as_bytes())
}

/// The branch loads of the Gilbert cell, with the self-heating of npn13G2 from the kit's
/// model card.
fn gilbert_loads(cell: &GilbertCell) -> Result<BranchLoads, GenError> {
    let kit = Kit::from_env().map_err(|e| GenError::Param(e.to_string()))?;
    let models = kit.models().join("sg13g2_hbt_mod.lib");
    Ok(BranchLoads::new(
        thermal::npn13g2_thermal_resistance(&models, cell.quad().emitters())?,
        thermal::npn13g2_thermal_resistance(&models, cell.data().emitters())?,
    ))
}

/// The Gilbert cell, the current limits and its branch loads, for a command that knows only
/// that cell.
fn gilbert_plan_inputs(
    cell_name: &str,
    what: &str,
    limits: &Path,
) -> Result<(GilbertCell, Limits, BranchLoads), GenError> {
    if cell_name != gilbert::CELL {
        return Err(GenError::Param(format!(
            "no {what} for a cell named {cell_name}; only {} has them",
            gilbert::CELL
        )));
    }
    let cell = GilbertCell::default();
    let loads = gilbert_loads(&cell)?;
    Ok((cell, Limits::load(limits)?, loads))
}

fn build(device_dir: &Path, limits: &Path, out: &Path) -> Result<(), GenError> {
    let cell = GilbertCell::default();
    write(
        &out.join(format!("{}.spice", gilbert::CELL)),
        cell.netlist().as_bytes(),
    )?;
    let limits = Limits::load(limits)?;
    let loads = gilbert_loads(&cell)?;
    let library = cell.layout(device_dir, &limits, &loads)?;
    let gds = out.join(format!("{}.gds", gilbert::CELL));
    library
        .save(&gds)
        .map_err(|e| GenError::Layout(format!("writing {}: {e}", gds.display())))?;
    println!(
        "{}: tail {:.1} mA, quad Nx = {}, data Nx = {}",
        gilbert::CELL,
        cell.tail_current() * 1e3,
        cell.quad().emitters(),
        cell.data().emitters()
    );

    let process = Process::from_env().map_err(|e| GenError::Param(e.to_string()))?;
    write_include(&out.join("spice/spirals.lib"), &process)?;
    for spiral in spiral::first_cells()? {
        let name = spiral.cell_name();
        write(
            &out.join(format!("{name}.spice")),
            spiral.netlist().as_bytes(),
        )?;
        let model = evaluate(&spiral.geometry(), &process, CARRIER_HZ)
            .map_err(|e| GenError::Param(format!("{name}: {e}")))?;
        write(
            &out.join(format!("{name}.extracted.spice")),
            spiral.extracted_netlist(&model.plate)?.as_bytes(),
        )?;
        let layout = spiral.layout(device_dir)?;
        let gds = out.join(format!("{name}.gds"));
        layout
            .library
            .save(&gds)
            .map_err(|e| GenError::Layout(format!("writing {}: {e}", gds.display())))?;
        println!(
            "{name}: {}, d = {} nm as the kit's LVS deck measures it, shield over {:.1} % of the IND marker",
            spiral.device_name(),
            spiral.measured_diameter_nm(),
            layout.shield_coverage * 100.0
        );
    }
    Ok(())
}

/// The mixer block's schematics, the tuned load sized on the output wiring of the extracted
/// kemiq_gilbert in `wiring`, both cells of the block alike.
fn mixer_views(wiring: &Path, out: &Path) -> Result<(), GenError> {
    let cell = GilbertCell::default();
    let per_cell = kemiq_check::coupling::output_wiring(wiring)?;
    let spec = MixerSpec {
        frequency: CARRIER_HZ,
        tail_current: cell.tail_current(),
        quad_devices: cell.quad_devices(),
        emitters: cell.quad().emitters(),
        vce: gilbert::QUAD_VCE,
        node_capacitance: 2.0 * per_cell,
    };
    let sizing = mixer_sizing::size(&out.join("size/mixer"), &spec)?;
    let core = MixerCore::new(cell, BiasDesign::default())?;
    write(
        &out.join(format!("{}.spice", mixer::CORE)),
        core.netlist()?.as_bytes(),
    )?;
    let block = Mixer::new(core, &sizing)?;
    write(
        &out.join(format!("{}.spice", mixer::BLOCK)),
        block.netlist().as_bytes(),
    )?;
    write(
        &out.join(format!("{}_plates.spice", mixer::BLOCK)),
        block.netlist_with_plates().as_bytes(),
    )?;

    let tuned = &sizing.tuned_load;
    let across = tuned.across.as_ref().map_or("none".to_string(), |spiral| {
        format!(
            "{} ({:.2} pH)",
            spiral.spiral.geometry,
            spiral.spiral.network.effective_inductance() * 1e12
        )
    });
    println!(
        "{}: output wiring {:.2} fF per cell from {}, node {}, tuned load {} per side",
        mixer::BLOCK,
        per_cell * 1e15,
        wiring.display(),
        tuned.capacitance,
        tuned.inductance
    );
    println!(
        "  centre-tapped {} ({:.2} pH), across the outputs {across}, {:.2} pH outp to outn",
        tuned.centre_tapped.spiral.geometry,
        tuned.centre_tapped.spiral.network.effective_inductance() * 1e12,
        tuned.differential_inductance() * 1e12
    );
    println!(
        "  even-mode inductor {} ({})",
        sizing.even_mode.inductance, sizing.even_mode.spiral.geometry
    );
    let per_side = tuned.differential_inductance() / 2.0;
    write(
        &out.join("tuned_load.txt"),
        wires::tuned_load_text(per_side).as_bytes(),
    )?;
    let hand = format!(
        "# written by kemiq mixer: the tank by hand from the drawn spirals and the node\n\
         differential_inductance_h = {:e}\n\
         node_capacitance_f = {:e}\n\
         conducting_transistor_f = {:e}\n\
         idle_transistor_f = {:e}\n\
         wiring_f = {:e}\n\
         tank_hz = {:e}\n",
        tuned.differential_inductance(),
        tuned.capacitance.value(),
        sizing.transistor.value(),
        sizing.idle_transistor.value(),
        spec.node_capacitance,
        tuned.tank_hz()
    );
    write(&out.join("tank_hand.txt"), hand.as_bytes())
}

/// Node wiring of the extracted hybrid core that the sizing takes off each cap_cmim.
const HYBRID_WIRING: &str = "data/hybrid_wiring.txt";

fn hybrid_design(wiring: &Path) -> Result<HybridDesign, GenError> {
    let process = Process::from_env().map_err(|e| GenError::Param(e.to_string()))?;
    HybridDesign::size(CARRIER_HZ, &process, &NodeWiring::load(wiring)?)
}

/// The hybrid's schematics and layouts, and the mutual-inductance check of its spirals.
fn hybrid_views(
    device_dir: &Path,
    wiring: &Path,
    pending: &Path,
    out: &Path,
) -> Result<(), GenError> {
    let design = hybrid_design(wiring)?;
    write(
        &out.join(format!("{}.spice", hybrid::CORE)),
        design.core_netlist().as_bytes(),
    )?;
    write(
        &out.join(format!("{}.spice", hybrid::BLOCK)),
        design.block_netlist().as_bytes(),
    )?;
    let drawn = design.layout(device_dir)?;
    for (name, structs) in [(hybrid::CORE, drawn.core), (hybrid::BLOCK, drawn.block)] {
        let gds = out.join(format!("{name}.gds"));
        kemiq_layout::cell::library(structs)
            .save(&gds)
            .map_err(|e| GenError::Layout(format!("writing {}: {e}", gds.display())))?;
    }

    let values = &design.values;
    println!(
        "{}: L1 {:.2} pH, L2 {:.2} pH, C {:.2} fF by hand at the carrier, {:.2} pH, {:.2} pH and {:.2} fF at the centre {:.3} GHz; core half-side {:.3} um, {:.2} pH of node wire in series with each spiral",
        hybrid::BLOCK,
        values.l1.value() * 1e12,
        values.l2.value() * 1e12,
        values.c.value() * 1e15,
        design.centred.l1.value() * 1e12,
        design.centred.l2.value() * 1e12,
        design.centred.c.value() * 1e15,
        CARRIER_HZ * hybrid::CENTRE_ABOVE_CARRIER / 1e9,
        f64::from(design.floorplan.half) / 1000.0,
        design.arms[0].lead * 1e12
    );
    for arm in &design.arms {
        println!(
            "  {} {}-{}: {} ({:.2} pH, Q {:.2}), target {:.2} pH less the lead",
            arm.name,
            arm.nodes.0,
            arm.nodes.1,
            arm.spiral.geometry,
            arm.spiral.network.effective_inductance() * 1e12,
            arm.spiral.network.quality(),
            arm.target * 1e12
        );
    }
    for node in &design.nodes {
        println!(
            "  {}: cap_cmim {:.2} um square, {:.2} fF = {:.2} fF less {:.2} fF of plates and {:.2} fF of wiring",
            node.name,
            node.cap.side,
            node.cap.farads() * 1e15,
            node.target * 1e15,
            node.plate * 1e15,
            node.wiring * 1e15
        );
    }
    println!(
        "  termination: {:.2} ohm, {} rppd bars of {:.3} um by {:.3} um",
        design.termination.ohms(),
        design.termination.segments,
        design.termination.width,
        design.termination.length
    );

    // the model has no mutual inductance, so the spirals must stand far enough apart
    let report = kemiq_spiral::mutual::check(&design.placed_spirals(), hybrid::MUTUAL_LIMIT)
        .map_err(|e| GenError::Param(format!("mutual inductance: {e}")))?;
    print!("{}", report.table());
    if let Err(error) = report.verdict() {
        let key = format!("own:mutual:{}", hybrid::BLOCK);
        let text = fs::read_to_string(pending).map_err(|source| GenError::Io {
            path: pending.to_path_buf(),
            source,
        })?;
        match text
            .lines()
            .find(|line| line.split_whitespace().next() == Some(key.as_str()))
        {
            Some(row) => println!("held by the pending row: {row}"),
            None => return Err(GenError::Param(format!("mutual inductance: {error}"))),
        }
    }
    Ok(())
}

/// Each node's capacitance besides its cap_cmim in the extracted core, for the sizing.
fn hybrid_wiring(netlist: &Path, out: &Path) -> Result<(), GenError> {
    let couplings = kemiq_check::coupling::Couplings::load(netlist)?;
    let mut values = [0.0; 4];
    for (slot, node) in hybrid::NODES.iter().enumerate() {
        values[slot] = couplings.total_ff(node) * 1e-15;
    }
    let wiring = NodeWiring(values);
    print!("{}", wiring.text());
    write(out, wiring.text().as_bytes())
}

/// The block's netlist for sign-off: the extracted core, one inductor2 per spiral between its
/// terminals, and each spiral's plate capacitance at those terminals.
fn hybrid_assembled(core: &Path, out: &Path) -> Result<(), GenError> {
    let design = hybrid_design(Path::new(HYBRID_WIRING))?;
    let text = fs::read_to_string(core).map_err(|source| GenError::Io {
        path: core.to_path_buf(),
        source,
    })?;
    let header = format!(".subckt {} {}", hybrid::CORE, hybrid::CORE_PORTS.join(" "));
    let mut lines = text.lines();
    lines
        .find(|line| line.trim() == header)
        .ok_or_else(|| GenError::Param(format!("{}: no line '{header}'", core.display())))?;
    let mut body = Vec::new();
    let mut ended = false;
    for line in lines {
        if line.trim() == format!(".ends {}", hybrid::CORE) {
            ended = true;
            break;
        }
        body.push(line);
    }
    if !ended || body.is_empty() {
        return Err(GenError::Param(format!(
            "{}: no body ending in .ends {}",
            core.display(),
            hybrid::CORE
        )));
    }
    let mut netlist = format!(
        "* {}, assembled by kemiq hybrid-assemble: the core as extracted, its spirals and their plate capacitance\n\
         .subckt {} {}\n",
        hybrid::BLOCK,
        hybrid::BLOCK,
        hybrid::PORTS.join(" ")
    );
    for line in body {
        netlist.push_str(line);
        netlist.push('\n');
    }
    let block = design.block_netlist();
    for line in block.lines().filter(|line| line.starts_with("xl")) {
        netlist.push_str(line);
        netlist.push('\n');
    }
    for arm in &design.arms {
        let half = arm.spiral.plate.total() / 2.0;
        for node in [arm.nodes.0, arm.nodes.1] {
            netlist.push_str(&format!("cplate_{}_{node} {node} vss {half:e}\n", arm.name));
        }
    }
    netlist.push_str(&format!(".ends {}\n", hybrid::BLOCK));
    write(out, netlist.as_bytes())?;

    let core_capacitance: f64 = kemiq_check::coupling::Couplings::load(core)?.total_pairs_ff();
    let plates: f64 = design
        .arms
        .iter()
        .map(|arm| arm.spiral.plate.total())
        .sum::<f64>()
        * 1e15;
    println!(
        "{}: {} inductor2 with the deck's d, {:.2} fF of the core's extracted wiring and {:.2} fF of plates",
        out.display(),
        design.arms.len(),
        core_capacitance,
        plates
    );
    Ok(())
}

fn currents(cell_name: &str, device_dir: &Path, limits: &Path, gds: &Path) -> Result<(), GenError> {
    let started = std::time::Instant::now();
    let limits = Limits::load(limits)?;

    // a spiral cell carries no DC in any built block, so its capacity is reported
    if cell_name != gilbert::CELL {
        let spirals = spiral::first_cells()?;
        let Some(spiral) = spirals.iter().find(|s| s.cell_name() == cell_name) else {
            let known: Vec<String> = spirals.iter().map(|s| s.cell_name()).collect();
            return Err(GenError::Param(format!(
                "no built cell named {cell_name}; the check knows {} and {}",
                gilbert::CELL,
                known.join(", ")
            )));
        };
        println!(
            "{cell_name}: {}, design DC current {:.3} mA",
            spiral.device_name(),
            spiral.dc_current() * 1e3
        );
        let branches = spiral.branches(device_dir)?;
        let report = current::capacity(gds, cell_name, &limits, &branches)?;
        print!("{}", report.table());
        println!(
            "checked {} sections in {:.1} ms",
            report.sections().len(),
            started.elapsed().as_secs_f64() * 1e3
        );
        return Ok(report.verdict()?);
    }

    let cell = GilbertCell::default();
    let loads = gilbert_loads(&cell)?;
    println!(
        "{}: tail {:.2} mA x {}, base at gain {}, VCE {} V quad and {} V data, \
         thermal resistance {:.0} K/W quad and {:.0} K/W data",
        gilbert::CELL,
        cell.tail_current() * 1e3,
        loads.tail_factor,
        loads.current_gain,
        loads.quad_vce,
        loads.data_vce,
        loads.quad_thermal_resistance,
        loads.data_thermal_resistance
    );
    let branches = cell.branches(device_dir, &limits, &loads)?;
    let report = current::check(gds, gilbert::CELL, &limits, &branches)?;
    print!("{}", report.table());
    println!(
        "checked {} sections in {:.1} ms",
        report.sections().len(),
        started.elapsed().as_secs_f64() * 1e3
    );
    Ok(report.verdict()?)
}

fn wires(
    cell_name: &str,
    device_dir: &Path,
    limits: &Path,
    tuned_load: &Path,
    pending: Option<&Path>,
    gds: &Path,
) -> Result<(), GenError> {
    let (cell, limits, loads) = gilbert_plan_inputs(cell_name, "wire paths", limits)?;
    let tuned_load = wires::read_tuned_load(tuned_load)?;
    let process = Process::from_env().map_err(|e| GenError::Param(e.to_string()))?;
    let comparisons = cell.wire_paths(device_dir, &limits, &loads)?;
    let result = wires::check(gds, cell_name, &process.stack, &comparisons, tuned_load);
    if let Ok(report) = &result {
        print!("{}", report.table());
    }
    match wires::judge(result, cell_name, pending)? {
        Outcome::Met => println!("{cell_name}: every comparison within the limit"),
        Outcome::Held { miss, row } => {
            println!("{miss}\nheld by the pending row: {row}");
        }
    }
    Ok(())
}

fn wire_resistance(
    cell_name: &str,
    device_dir: &Path,
    limits: &Path,
    table: &Path,
    gds: &Path,
) -> Result<(), GenError> {
    let (cell, limits, loads) = gilbert_plan_inputs(cell_name, "resistance paths", limits)?;
    let resistivity = Resistivity::load(table)?;
    let paths = cell.resistance_paths(device_dir, &limits, &loads)?;
    let report = resistance::estimate(gds, cell_name, &resistivity, &paths)?;
    print!("{}", report.table());
    Ok(())
}

fn option(args: &[String], name: &str) -> Option<PathBuf> {
    args.iter()
        .position(|a| a == name)
        .and_then(|i| args.get(i + 1))
        .map(PathBuf::from)
}

/// The cell, device folder and limits of a check's options, with their defaults.
fn cell_options(options: &[String]) -> (String, PathBuf, PathBuf) {
    let cell = option(options, "--cell")
        .map(|name| name.display().to_string())
        .unwrap_or_else(|| gilbert::CELL.to_string());
    let devices = option(options, "--devices").unwrap_or_else(|| PathBuf::from("build/devices"));
    let limits =
        option(options, "--limits").unwrap_or_else(|| PathBuf::from("data/current_limits.txt"));
    (cell, devices, limits)
}

/// Pairs of `--devices DIR`, `--limits FILE` and `--out DIR`, each given once at most.
fn build_options_valid(options: &[String]) -> bool {
    options_valid(options, &["--devices", "--limits", "--out"])
}

/// Pairs of a flag among `known` and its value, each flag given once at most.
fn options_valid(options: &[String], known: &[&str]) -> bool {
    let flags: Vec<&str> = options.iter().step_by(2).map(String::as_str).collect();
    options.len().is_multiple_of(2)
        && flags.iter().all(|f| known.contains(f))
        && known
            .iter()
            .all(|k| flags.iter().filter(|f| *f == k).count() <= 1)
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.first().map(String::as_str) {
        Some("devices") if args.len() == 2 => devices(Path::new(&args[1])),
        Some("build") if build_options_valid(&args[1..]) => {
            let devices =
                option(&args, "--devices").unwrap_or_else(|| PathBuf::from("build/devices"));
            let out = option(&args, "--out").unwrap_or_else(|| PathBuf::from("build"));
            let limits = option(&args, "--limits")
                .unwrap_or_else(|| PathBuf::from("data/current_limits.txt"));
            build(&devices, &limits, &out)
        }
        Some("mixer") if options_valid(&args[1..], &["--wiring", "--out"]) => {
            let wiring = option(&args, "--wiring")
                .unwrap_or_else(|| PathBuf::from("build/extracted/kemiq_gilbert.spice"));
            let out = option(&args, "--out").unwrap_or_else(|| PathBuf::from("build"));
            mixer_views(&wiring, &out)
        }
        Some("hybrid")
            if options_valid(&args[1..], &["--devices", "--wiring", "--pending", "--out"]) =>
        {
            let devices =
                option(&args, "--devices").unwrap_or_else(|| PathBuf::from("build/devices"));
            let wiring = option(&args, "--wiring").unwrap_or_else(|| PathBuf::from(HYBRID_WIRING));
            let pending =
                option(&args, "--pending").unwrap_or_else(|| PathBuf::from("signoff/pending"));
            let out = option(&args, "--out").unwrap_or_else(|| PathBuf::from("build"));
            hybrid_views(&devices, &wiring, &pending, &out)
        }
        Some("hybrid-wiring") if args.len() == 3 => {
            hybrid_wiring(Path::new(&args[1]), Path::new(&args[2]))
        }
        Some("hybrid-wiring-check") if args.len() == 3 => NodeWiring::load(Path::new(&args[1]))
            .and_then(|taken| {
                let fresh = NodeWiring::load(Path::new(&args[2]))?;
                match taken.compare(&fresh) {
                    Ok(line) => {
                        println!("hybrid node wiring: {line}");
                        Ok(())
                    }
                    Err(line) => Err(GenError::Param(format!(
                        "hybrid node wiring: {line}; run make hybrid-wiring-data twice"
                    ))),
                }
            }),
        Some("hybrid-assemble") if args.len() == 3 => {
            hybrid_assembled(Path::new(&args[1]), Path::new(&args[2]))
        }
        Some("coupling") if args.len() == 2 => kemiq_check::coupling::check(Path::new(&args[1]))
            .map(|report| print!("{}", report.table()))
            .map_err(GenError::from),
        Some("currents")
            if args.len() >= 2
                && options_valid(
                    &args[1..args.len() - 1],
                    &["--cell", "--devices", "--limits"],
                ) =>
        {
            let (cell, devices, limits) = cell_options(&args[..args.len() - 1]);
            currents(&cell, &devices, &limits, Path::new(&args[args.len() - 1]))
        }
        Some("wires")
            if args.len() >= 2
                && options_valid(
                    &args[1..args.len() - 1],
                    &[
                        "--cell",
                        "--devices",
                        "--limits",
                        "--tuned-load",
                        "--pending",
                    ],
                )
                && option(&args[..args.len() - 1], "--tuned-load").is_some() =>
        {
            let options = &args[..args.len() - 1];
            let (cell, devices, limits) = cell_options(options);
            let tuned_load = option(options, "--tuned-load").expect("checked above");
            let pending = option(options, "--pending");
            wires(
                &cell,
                &devices,
                &limits,
                &tuned_load,
                pending.as_deref(),
                Path::new(&args[args.len() - 1]),
            )
        }
        Some("resistance")
            if args.len() >= 2
                && options_valid(
                    &args[1..args.len() - 1],
                    &["--cell", "--devices", "--limits", "--table"],
                ) =>
        {
            let options = &args[..args.len() - 1];
            let (cell, devices, limits) = cell_options(options);
            let table = option(options, "--table")
                .unwrap_or_else(|| PathBuf::from("data/wire_resistance.txt"));
            wire_resistance(
                &cell,
                &devices,
                &limits,
                &table,
                Path::new(&args[args.len() - 1]),
            )
        }
        Some("size") => {
            return match size::parse(&args[1..]).map(|options| size::size(&options)) {
                Ok(Ok(())) => ExitCode::SUCCESS,
                Ok(Err(e)) => {
                    eprintln!("kemiq size: {e}");
                    ExitCode::FAILURE
                }
                Err(e) => {
                    eprintln!("kemiq size: {e}\n{USAGE}");
                    ExitCode::from(2)
                }
            }
        }
        Some("measure") if args.get(1).is_some_and(|a| a == "states") => {
            return match kemiq_measure::states::Command::parse(&args[1..]).map(|c| c.run()) {
                Ok(Ok(report)) => {
                    print!("{report}");
                    ExitCode::SUCCESS
                }
                Ok(Err(e)) => {
                    eprintln!("kemiq measure states: {e}");
                    ExitCode::FAILURE
                }
                Err(e) => {
                    eprintln!("kemiq measure: {e}\n{USAGE}");
                    ExitCode::from(2)
                }
            }
        }
        Some("measure") => {
            return match kemiq_measure::wake::Command::parse(&args[1..]).map(|c| c.run()) {
                Ok(Ok(report)) => {
                    print!("{report}");
                    ExitCode::SUCCESS
                }
                Ok(Err(e)) => {
                    eprintln!("kemiq measure wake: {e}");
                    ExitCode::FAILURE
                }
                Err(e) => {
                    eprintln!("kemiq measure: {e}\n{USAGE}");
                    ExitCode::from(2)
                }
            }
        }
        _ => {
            eprintln!("{USAGE}");
            return ExitCode::from(2);
        }
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("kemiq: {e}");
            ExitCode::FAILURE
        }
    }
}

#[cfg(test)]
mod tests {
    use super::{build_options_valid, options_valid};

    fn options(words: &[&str]) -> Vec<String> {
        words.iter().map(|w| w.to_string()).collect()
    }

    #[test]
    fn build_options() {
        assert!(build_options_valid(&options(&[])));
        assert!(build_options_valid(&options(&[
            "--out",
            "x",
            "--devices",
            "y"
        ])));
        assert!(!build_options_valid(&options(&["--out"])));
        assert!(!build_options_valid(&options(&[
            "--out", "a", "--out", "b"
        ])));
        assert!(!build_options_valid(&options(&[
            "--devices",
            "a",
            "--devices",
            "b"
        ])));
        assert!(!build_options_valid(&options(&["--outdir", "a"])));
    }

    #[test]
    fn currents_options() {
        let known = ["--devices", "--limits"];
        assert!(options_valid(&options(&[]), &known));
        assert!(options_valid(
            &options(&["--limits", "a", "--devices", "b"]),
            &known
        ));
        assert!(!options_valid(&options(&["--limits"]), &known));
        assert!(!options_valid(&options(&["--out", "a"]), &known));
        assert!(!options_valid(
            &options(&["--limits", "a", "--limits", "b"]),
            &known
        ));
    }
}
