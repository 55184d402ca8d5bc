use std::error::Error;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::error::ErrorKind;
use clap::{Args, CommandFactory, Parser, Subcommand};
use kemiq_check::current;
use kemiq_check::resistance;
use kemiq_check::resistivity::Resistivity;
use kemiq_check::wires::{self, Outcome};
use kemiq_eq::spice::Kit;
use kemiq_gen::gilbert::{self, BranchLoads, GilbertCell, PortPath};
use kemiq_gen::hybrid::{self, HybridDesign, NodeWiring};
use kemiq_gen::mixer::{self, BiasDesign, Mixer, MixerCore};
use kemiq_gen::mixer_bias;
use kemiq_gen::mixer_layout::{self, CoreLayout};
use kemiq_gen::mixer_sizing::{self, MixerSizing, MixerSpec};
use kemiq_gen::mixer_tail::{self, TailCell};
use kemiq_gen::mixer_wires;
use kemiq_gen::spiral;
use kemiq_gen::GenError;
use kemiq_layout::device::DeviceRequest;
use kemiq_layout::rules::Limits;
use kemiq_layout::thermal;
use kemiq_layout::wrap;
use kemiq_spiral::model::{evaluate, CARRIER_HZ};
use kemiq_spiral::stack::Process;
use kemiq_spiral::subckt;

mod size;

/// Sizes and draws the blocks of the KEMIQ transmitter.
#[derive(Parser)]
#[command(version, about)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Lists the device cells for the PCell script in FILE.
    Devices {
        /// File to write the list to.
        file: PathBuf,
    },
    /// Writes every view of every cell, its wires sized from their currents.
    Build {
        #[command(flatten)]
        devices: DeviceOptions,
        /// Folder to write the views to.
        #[arg(long, value_name = "DIR", default_value = "build")]
        out: PathBuf,
    },
    /// Writes the mixer block's schematics, the tuned load sized on the output wiring of the
    /// extracted kemiq_gilbert.
    Mixer {
        /// Extracted netlist of kemiq_gilbert.
        #[arg(
            long,
            value_name = "NETLIST",
            default_value = "build/extracted/kemiq_gilbert.spice"
        )]
        wiring: PathBuf,
        #[command(flatten)]
        devices: DeviceOptions,
        /// Largest DC current of each bias device pin.
        #[arg(long, value_name = "FILE", default_value = BIAS_CURRENTS)]
        bias_currents: PathBuf,
        /// Folder to write the schematics and the core's layout to.
        #[arg(long, value_name = "DIR", default_value = "build")]
        out: PathBuf,
    },
    /// Writes kemiq_mixer_bias, the bias devices of the mixer core in one row over a routing
    /// channel, and its schematic, every wire sized from the currents in the table.
    MixerBias {
        #[command(flatten)]
        devices: DeviceOptions,
        /// DC current of each device pin, from data/bias_currents.py.
        #[arg(long, value_name = "FILE", default_value = BIAS_CURRENTS)]
        currents: PathBuf,
        /// Folder to write the schematic and layout to.
        #[arg(long, value_name = "DIR", default_value = "build")]
        out: PathBuf,
    },
    /// Writes the quadrature hybrid's schematics and layouts and checks the mutual inductance
    /// of its spirals.
    Hybrid {
        /// Folder of the drawn devices.
        #[arg(long, value_name = "DIR", default_value = "build/devices")]
        devices: PathBuf,
        /// Node wiring of the extracted hybrid core.
        #[arg(long, value_name = "FILE", default_value = HYBRID_WIRING)]
        wiring: PathBuf,
        /// Pending list whose row own:mutual:kemiq_hybrid holds a miss.
        #[arg(long, value_name = "FILE", default_value = "signoff/pending")]
        pending: PathBuf,
        /// Folder to write the schematics and layouts to.
        #[arg(long, value_name = "DIR", default_value = "build")]
        out: PathBuf,
    },
    /// Writes each node's wiring capacitance in the extracted hybrid core NETLIST to FILE.
    HybridWiring {
        /// Extracted netlist of the hybrid core.
        netlist: PathBuf,
        /// File to write the node wiring to.
        file: PathBuf,
    },
    /// Fails where the node wiring in FRESH differs from the one the sizing took in TAKEN by
    /// 1 fF or more.
    HybridWiringCheck {
        /// Node wiring that the sizing took.
        taken: PathBuf,
        /// Node wiring of a fresh extraction.
        fresh: PathBuf,
    },
    /// Writes the hybrid block's netlist for sign-off from the extracted core NETLIST to FILE.
    HybridAssemble {
        /// Extracted netlist of the hybrid core.
        netlist: PathBuf,
        /// File to write the block's netlist to.
        file: PathBuf,
    },
    /// Tabulates the coupling of each net to both halves of every differential pair in an
    /// extracted NETLIST.
    Coupling {
        /// Extracted netlist.
        netlist: PathBuf,
    },
    /// Prints the wiring capacitance of the outputs, quad tails and cell tails of the
    /// extracted kemiq_mixer_core in NETLIST side by side, with the Gilbert cells' share from
    /// the extracted kemiq_gilbert.
    CoreWiring {
        /// Extracted netlist of kemiq_mixer_core.
        #[arg(default_value = "build/extracted/kemiq_mixer_core.spice")]
        netlist: PathBuf,
        /// Extracted netlist of kemiq_gilbert that kemiq mixer sized the core on.
        #[arg(
            long,
            value_name = "NETLIST",
            default_value = "build/extracted/kemiq_gilbert.spice"
        )]
        wiring: PathBuf,
    },
    /// Checks the current density of the built cell NAME in GDS.
    ///
    /// For kemiq_mixer_core only the core's own wires are checked, on the plan that kemiq
    /// mixer draws from the same inputs; its cells have checks of their own.
    Currents {
        #[command(flatten)]
        cell: CellOptions,
        /// DC current of each device pin, for kemiq_mixer_bias alone or in kemiq_mixer_core.
        #[arg(long, value_name = "FILE", default_value = BIAS_CURRENTS)]
        currents: PathBuf,
        /// Extracted netlist of kemiq_gilbert that kemiq mixer sized kemiq_mixer_core on.
        #[arg(
            long,
            value_name = "NETLIST",
            default_value = "build/extracted/kemiq_gilbert.spice"
        )]
        wiring: PathBuf,
        /// Layout that holds the built cell.
        gds: PathBuf,
    },
    /// Compares the inductance of the wires from each device group to its port in the built
    /// cell NAME in GDS against the tuned load.
    ///
    /// For kemiq_mixer_core each path runs on from the Gilbert cell's port to its spiral
    /// terminal and is judged on its whole as well, and the figures are written to the
    /// figures file. A miss held by a row own:wire_inductance:NAME of the pending list exits 0.
    Wires {
        #[command(flatten)]
        cell: CellOptions,
        /// Tuned load that kemiq mixer wrote.
        #[arg(long, value_name = "FILE")]
        tuned_load: PathBuf,
        /// Pending list whose row own:wire_inductance:NAME holds a miss.
        #[arg(long, value_name = "FILE")]
        pending: Option<PathBuf>,
        /// Extracted netlist of kemiq_gilbert that kemiq mixer sized the core on.
        #[arg(
            long,
            value_name = "NETLIST",
            default_value = "build/extracted/kemiq_gilbert.spice"
        )]
        wiring: PathBuf,
        /// File to write each path's inductance of kemiq_mixer_core to.
        #[arg(long, value_name = "FILE", default_value = "build/wire_inductance.txt")]
        figures: PathBuf,
        /// Largest DC current of each bias device pin, which the core's bias cell is drawn for.
        #[arg(long, value_name = "FILE", default_value = BIAS_CURRENTS)]
        bias_currents: PathBuf,
        /// Layout that holds the built cell.
        gds: PathBuf,
    },
    /// Estimates the resistance of the wires from each device pin to its port in the built
    /// cell NAME in GDS.
    Resistance {
        #[command(flatten)]
        cell: CellOptions,
        /// The kit's sheet and via resistances.
        #[arg(long, value_name = "FILE", default_value = "data/wire_resistance.txt")]
        table: PathBuf,
        /// Layout that holds the built cell.
        gds: PathBuf,
    },
    /// Sizes every element for a design load.
    Size(size::SizeOptions),
    /// Measures a bench's waveforms.
    Measure {
        #[command(subcommand)]
        measurement: Measurement,
    },
}

/// The drawn devices and the current limits that a cell's wires are sized from.
#[derive(Args)]
struct DeviceOptions {
    /// Folder of the drawn devices.
    #[arg(long, value_name = "DIR", default_value = "build/devices")]
    devices: PathBuf,
    /// Current limits of the kit's layers.
    #[arg(long, value_name = "FILE", default_value = "data/current_limits.txt")]
    limits: PathBuf,
}

/// A built cell to check, with the devices and limits that it was drawn from.
#[derive(Args)]
struct CellOptions {
    /// Built cell to check.
    #[arg(long, value_name = "NAME", default_value = gilbert::CELL)]
    cell: String,
    #[command(flatten)]
    devices: DeviceOptions,
}

#[derive(Subcommand)]
enum Measurement {
    /// Measures the wake time from a wrdata FILE of en and the differential output.
    Wake(WakeOptions),
    /// Measures power, gain, VCE headroom, EVM and carrier leakage from DIR/state0.txt ..
    /// state3.txt over the last N whole periods after S.
    States(StatesOptions),
}

/// Options of `kemiq measure wake`, read by kemiq-measure's own parser.
#[derive(Args)]
struct WakeOptions {
    /// wrdata file of en and the differential output.
    file: String,
    /// Carrier in Hz [default: 24.125e9]
    #[arg(long, value_name = "HZ", allow_hyphen_values = true)]
    carrier: Option<String>,
    /// Last whole periods that set the settled amplitude [default: 40]
    #[arg(long, value_name = "N", allow_hyphen_values = true)]
    settled_periods: Option<String>,
}

/// Options of `kemiq measure states`, read by kemiq-measure's own parser.
#[derive(Args)]
struct StatesOptions {
    /// Folder of state0.txt .. state3.txt.
    dir: String,
    /// Carrier in Hz [default: 24.125e9]
    #[arg(long, value_name = "HZ", allow_hyphen_values = true)]
    carrier: Option<String>,
    /// Last whole periods to measure over [default: 20]
    #[arg(long, value_name = "N", allow_hyphen_values = true)]
    periods: Option<String>,
    /// Time in s before which no period counts [default: 0]
    #[arg(long, value_name = "S", allow_hyphen_values = true)]
    settle: Option<String>,
    /// Differential load in ohm [default: 100]
    #[arg(long, value_name = "OHM", allow_hyphen_values = true)]
    load: Option<String>,
    /// LO power in dBm [default: -6]
    #[arg(long, value_name = "DBM", allow_hyphen_values = true)]
    lo_dbm: Option<String>,
    /// The one figure to print alone: leak
    #[arg(long, value_name = "FIGURE")]
    only: Option<String>,
}

/// The words of a measurement as kemiq-measure's parser reads them, the flags given only.
fn measure_words(name: &str, path: &str, flags: &[(&str, &Option<String>)]) -> Vec<String> {
    let mut words = vec![name.to_string(), path.to_string()];
    for (flag, value) in flags {
        if let Some(value) = value {
            words.push(flag.to_string());
            words.push(value.clone());
        }
    }
    words
}

impl WakeOptions {
    fn words(&self) -> Vec<String> {
        measure_words(
            "wake",
            &self.file,
            &[
                ("--carrier", &self.carrier),
                ("--settled-periods", &self.settled_periods),
            ],
        )
    }
}

impl StatesOptions {
    fn words(&self) -> Vec<String> {
        measure_words(
            "states",
            &self.dir,
            &[
                ("--carrier", &self.carrier),
                ("--periods", &self.periods),
                ("--settle", &self.settle),
                ("--load", &self.load),
                ("--lo-dbm", &self.lo_dbm),
                ("--only", &self.only),
            ],
        )
    }
}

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

fn save_gds(library: &gds21::GdsLibrary, gds: &Path) -> Result<(), GenError> {
    library
        .save(gds)
        .map_err(|e| GenError::Layout(format!("writing {}: {e}", gds.display())))
}

fn write_include(path: &Path, process: &Process) -> Result<(), GenError> {
    let text =
        subckt::include_text(process, CARRIER_HZ).map_err(|e| GenError::Param(e.to_string()))?;
    write(path, text.as_bytes())
}

fn devices(file: &Path) -> Result<(), GenError> {
    let cell = GilbertCell::default();
    let core = MixerCore::new(cell, BiasDesign::default())?;
    let mut requests = cell.devices();
    for spiral in spiral::first_cells()? {
        requests.extend(spiral.devices());
    }
    add_new(&mut requests, mixer_layout::core_devices(&core)?);
    add_new(&mut requests, tail_cell(&cell)?.devices());
    add_new(
        &mut requests,
        hybrid_design(Path::new(HYBRID_WIRING))?.devices()?,
    );

    // the bias network: every device line of the mixer core but its Gilbert cells
    let netlist = core.netlist()?;
    let bias: Vec<&str> = netlist
        .lines()
        .filter(|line| line.starts_with('x') && !line.ends_with(gilbert::CELL))
        .collect();
    add_new(&mut requests, wrap::requests(&bias)?);

    let mut text = String::new();
    for request in requests {
        text.push_str(&request.line());
        text.push('\n');
    }
    write(file, text.as_bytes())
}

fn add_new(requests: &mut Vec<DeviceRequest>, more: impl IntoIterator<Item = DeviceRequest>) {
    for request in more {
        if !requests.contains(&request) {
            requests.push(request);
        }
    }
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

/// The select pairs, the tail and its resistor, from the core's netlist.
fn tail_cell(cell: &GilbertCell) -> Result<TailCell, GenError> {
    let core = MixerCore::new(*cell, BiasDesign::default())?;
    TailCell::new(&core.netlist()?, cell)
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
    save_gds(&library, &gds)?;
    println!(
        "{}: tail {:.1} mA, quad Nx = {}, data Nx = {}",
        gilbert::CELL,
        cell.tail_current() * 1e3,
        cell.quad().emitters(),
        cell.data().emitters()
    );

    let tail = tail_cell(&cell)?;
    write(
        &out.join(format!("{}.spice", mixer_tail::CELL)),
        tail.netlist().as_bytes(),
    )?;
    let gds = out.join(format!("{}.gds", mixer_tail::CELL));
    save_gds(&tail.layout(device_dir, &limits, &loads)?.library, &gds)?;
    println!(
        "{}: {} tail resistor bars",
        mixer_tail::CELL,
        tail.resistor_bars()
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
        save_gds(&layout.library, &gds)?;
        println!(
            "{name}: {}, d = {} nm as the kit's LVS deck measures it, shield over {:.1} % of the IND marker",
            spiral.device_name(),
            spiral.measured_diameter_nm(),
            layout.shield_coverage * 100.0
        );
    }
    Ok(())
}

/// The mixer block sized on the output wiring of the extracted kemiq_gilbert, both cells of
/// the block alike.
struct SizedMixer {
    cell: GilbertCell,
    per_cell: f64,
    spec: MixerSpec,
    sizing: MixerSizing,
    block: Mixer,
}

/// The block sized on the extracted kemiq_gilbert in `wiring`, its sizing runs in `run`.
fn sized_mixer(wiring: &Path, run: &Path) -> Result<SizedMixer, GenError> {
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
    let sizing = mixer_sizing::size(run, &spec)?;
    let block = Mixer::new(MixerCore::new(cell, BiasDesign::default())?, &sizing)?;
    Ok(SizedMixer {
        cell,
        per_cell,
        spec,
        sizing,
        block,
    })
}

/// The core's layout as `kemiq mixer` draws it, and the paths of its Gilbert cell from each
/// device group to the cell's ports.
fn core_layout(
    sized: &SizedMixer,
    devices: &DeviceOptions,
    bias_currents: &Path,
) -> Result<(CoreLayout, Vec<PortPath>), GenError> {
    let cell = &sized.cell;
    let limits = Limits::load(&devices.limits)?;
    let loads = gilbert_loads(cell)?;
    let gilbert_library = cell.layout(&devices.devices, &limits, &loads)?;
    let tail = tail_cell(cell)?.layout(&devices.devices, &limits, &loads)?;
    let bias_currents = mixer_bias::Currents::load(bias_currents)?;
    let (bias_library, routed) = mixer_bias::drawn(
        sized.block.core(),
        &devices.devices,
        &bias_currents,
        &limits,
    )?;
    let bias = mixer_layout::BiasCell {
        library: &bias_library,
        routed: &routed,
    };
    let core = mixer_layout::layout(
        &sized.block,
        &devices.devices,
        &gilbert_library,
        &tail,
        &bias,
        &limits,
        &loads,
    )?;
    let paths = cell.port_paths(&devices.devices, &limits, &loads)?;
    Ok((core, paths))
}

/// The core's layout on the plan that `kemiq mixer` draws from the same inputs, checked to be
/// the one drawn in `gds`.
fn drawn_core(
    devices: &DeviceOptions,
    wiring: &Path,
    bias_currents: &Path,
    gds: &Path,
) -> Result<(CoreLayout, Vec<PortPath>), GenError> {
    // the sizing runs go to a scratch folder, so that the views stay as kemiq mixer left them
    let run = std::env::temp_dir().join(format!("kemiq-core-{}", std::process::id()));
    let sized = sized_mixer(wiring, &run);
    let _ = fs::remove_dir_all(&run);
    let (core, paths) = core_layout(&sized?, devices, bias_currents)?;
    core.drawn_in(gds)?;
    Ok((core, paths))
}

/// The mixer block's schematics, the tuned load sized on the output wiring of the extracted
/// kemiq_gilbert in `wiring`, both cells of the block alike.
fn mixer_views(
    wiring: &Path,
    devices: &DeviceOptions,
    bias_currents: &Path,
    out: &Path,
) -> Result<(), GenError> {
    let sized = sized_mixer(wiring, &out.join("size/mixer"))?;
    let SizedMixer {
        per_cell,
        spec,
        sizing,
        block,
        ..
    } = &sized;
    write(
        &out.join(format!("{}.spice", mixer::CORE)),
        block.core().netlist()?.as_bytes(),
    )?;
    write(
        &out.join(format!("{}.spice", mixer::BLOCK)),
        block.netlist().as_bytes(),
    )?;
    write(
        &out.join(format!("{}_plates.spice", mixer::BLOCK)),
        block.netlist_with_plates().as_bytes(),
    )?;

    let (core, _) = core_layout(&sized, devices, bias_currents)?;
    let gds = out.join(format!("{}.gds", mixer::CORE));
    save_gds(&core.library, &gds)?;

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
const BIAS_CURRENTS: &str = "data/bias_currents.txt";

fn mixer_bias_views(
    device_dir: &Path,
    limits: &Path,
    currents: &Path,
    out: &Path,
) -> Result<(), GenError> {
    let core = MixerCore::new(GilbertCell::default(), BiasDesign::default())?;
    let devices = mixer_bias::devices(&core)?;
    let currents = mixer_bias::Currents::load(currents)?;
    let limits = Limits::load(limits)?;
    let (library, routed) = mixer_bias::drawn(&core, device_dir, &currents, &limits)?;
    write(
        &out.join(format!("{}.spice", mixer_bias::CELL)),
        mixer_bias::schematic(&devices).as_bytes(),
    )?;
    let gds = out.join(format!("{}.gds", mixer_bias::CELL));
    save_gds(&library, &gds)?;
    println!(
        "{}: {} devices, {:.2} x {:.2} um, {} tracks",
        mixer_bias::CELL,
        devices.len(),
        f64::from(routed.width()) / 1000.0,
        f64::from(routed.height()) / 1000.0,
        routed.tracks.len()
    );
    for (net, pin) in &routed.pins {
        println!(
            "  {net}: Metal3 ({:.3}, {:.3}) to ({:.3}, {:.3}) um",
            f64::from(pin.x0) / 1000.0,
            f64::from(pin.y0) / 1000.0,
            f64::from(pin.x1) / 1000.0,
            f64::from(pin.y1) / 1000.0
        );
    }
    Ok(())
}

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
        save_gds(&kemiq_layout::cell::library(structs), &gds)?;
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

/// The channel of kemiq_mixer_bias: each stub below the row with its Via2, and each track.
fn mixer_bias_currents(
    device_dir: &Path,
    limits: &Path,
    table: &Path,
    gds: &Path,
) -> Result<(), GenError> {
    let started = std::time::Instant::now();
    let core = MixerCore::new(GilbertCell::default(), BiasDesign::default())?;
    let table = mixer_bias::Currents::load(table)?;
    let limits = Limits::load(limits)?;
    let (_, routed) = mixer_bias::drawn(&core, device_dir, &table, &limits)?;
    let idle = routed.stubs.iter().filter(|s| s.current == 0.0).count()
        + routed.tracks.iter().filter(|t| t.current == 0.0).count();
    println!(
        "{}: {} stubs and {} tracks at the largest DC of each pin, {idle} of them with no DC \
         and not judged",
        mixer_bias::CELL,
        routed.stubs.len(),
        routed.tracks.len()
    );
    let branches = mixer_bias::branches(&routed);
    let report = current::check(gds, mixer_bias::CELL, &limits, &branches)?;
    print!("{}", report.table());
    print_checked(report.sections().len(), started);
    Ok(report.verdict()?)
}

fn print_checked(sections: usize, started: std::time::Instant) {
    println!(
        "checked {sections} sections in {:.1} ms",
        started.elapsed().as_secs_f64() * 1e3
    );
}

fn currents(cell_name: &str, device_dir: &Path, limits: &Path, gds: &Path) -> Result<(), GenError> {
    let started = std::time::Instant::now();
    let limits = Limits::load(limits)?;

    // a spiral cell carries no DC in any built block, so its capacity is reported
    if cell_name != gilbert::CELL && cell_name != mixer_tail::CELL {
        let spirals = spiral::first_cells()?;
        let Some(spiral) = spirals.iter().find(|s| s.cell_name() == cell_name) else {
            let known: Vec<String> = spirals.iter().map(|s| s.cell_name()).collect();
            return Err(GenError::Param(format!(
                "no built cell named {cell_name}; the check knows {}, {}, {}, {} and {}",
                gilbert::CELL,
                mixer_tail::CELL,
                mixer_bias::CELL,
                mixer::CORE,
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
        print_checked(report.sections().len(), started);
        return Ok(report.verdict()?);
    }

    let cell = GilbertCell::default();
    let loads = gilbert_loads(&cell)?;
    let branches = if cell_name == mixer_tail::CELL {
        let tail = tail_cell(&cell)?;
        println!(
            "{}: tail {:.2} mA x {}, a third in each device, base at gain {}, VCE {} V, \
             thermal resistance {:.0} K/W, {} resistor bars",
            mixer_tail::CELL,
            cell.tail_current() * 1e3,
            loads.tail_factor,
            loads.current_gain,
            loads.data_vce,
            loads.data_thermal_resistance,
            tail.resistor_bars()
        );
        tail.branches(device_dir, &limits, &loads)?
    } else {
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
        cell.branches(device_dir, &limits, &loads)?
    };
    let report = current::check(gds, cell_name, &limits, &branches)?;
    print!("{}", report.table());
    print_checked(report.sections().len(), started);
    Ok(report.verdict()?)
}

/// The current density of the core's own wires of kemiq_mixer_core, on the plan that
/// `kemiq mixer` draws from the same inputs, with the worst margin of each kind of wire.
fn core_currents(
    devices: &DeviceOptions,
    wiring: &Path,
    bias_currents: &Path,
    gds: &Path,
) -> Result<(), GenError> {
    let started = std::time::Instant::now();
    let limits = Limits::load(&devices.limits)?;

    let (core, _) = drawn_core(devices, wiring, bias_currents, gds)?;
    let currents = &core.plan.currents;
    println!(
        "{}: tail {:.3} mA, {:.3} mA per output, {:.3} mA on the vcc feed with the bias cell's \
         supply, {:.4} mA per quad base node, bias nets at their channel tracks",
        mixer::CORE,
        currents.whole_tail * 1e3,
        currents.half_tail * 1e3,
        currents.supply * 1e3,
        currents.quad_base * 1e3
    );
    let branches = mixer_layout::core_branches(&core.plan)?;
    let report = current::check(gds, mixer::CORE, &limits, &branches)?;
    print!("{}", report.table());
    println!("worst margin of each kind:");
    for kind in mixer_layout::KINDS {
        let worst = report
            .sections()
            .iter()
            .filter(|r| mixer_layout::kind_of(&r.branch) == Some(kind))
            .min_by(|a, b| a.margin().total_cmp(&b.margin()));
        match worst {
            Some(r) => println!(
                "  {kind:<11} {:>7.1} %  {} {} on {}, {:.3} mA",
                r.margin() * 100.0,
                r.branch,
                r.section,
                r.layer.name(),
                r.current * 1e3
            ),
            None => {
                return Err(GenError::Layout(format!(
                    "{}: no branch of kind {kind}",
                    mixer::CORE
                )))
            }
        }
    }
    println!(
        "checked {} sections of {} branches in {:.1} ms",
        report.sections().len(),
        branches.len(),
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

/// The wire inductance of the mixer core from each device group to its spiral terminal, on
/// the plan that `kemiq mixer` draws from the same inputs.
fn core_wires(
    devices: &DeviceOptions,
    wiring: &Path,
    tuned_load: &Path,
    pending: Option<&Path>,
    gds: &Path,
    figures: &Path,
    bias_currents: &Path,
) -> Result<(), GenError> {
    // a figure of an earlier run goes first, so that no later check reads a stale one
    if figures.exists() {
        fs::remove_file(figures).map_err(|source| GenError::Io {
            path: figures.to_path_buf(),
            source,
        })?;
    }
    let tuned_load = wires::read_tuned_load(tuned_load)?;
    let process = Process::from_env().map_err(|e| GenError::Param(e.to_string()))?;

    let (core, cell_paths) = drawn_core(devices, wiring, bias_currents, gds)?;
    let paths = mixer_wires::wiring(&core.plan, &cell_paths)?;

    let result = wires::check_wiring(gds, mixer::CORE, &process.stack, &paths, tuned_load);
    if let Ok(report) = &result {
        print!("{}", report.table());
        let command = format!("kemiq wires --cell {} {}", mixer::CORE, gds.display());
        write(figures, report.figures(&command).as_bytes())?;
        println!("wrote {}", figures.display());
    }
    match wires::judge_wiring(result, mixer::CORE, pending)? {
        Outcome::Met => println!(
            "{}: every path and comparison within its limit",
            mixer::CORE
        ),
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

/// Fails where the node wiring in `fresh` differs from the one the sizing took in `taken`.
fn hybrid_wiring_check(taken: &Path, fresh: &Path) -> Result<(), GenError> {
    let taken = NodeWiring::load(taken)?;
    let fresh = NodeWiring::load(fresh)?;
    match taken.compare(&fresh) {
        Ok(line) => {
            println!("hybrid node wiring: {line}");
            Ok(())
        }
        Err(line) => Err(GenError::Param(format!(
            "hybrid node wiring: {line}; run make hybrid-wiring-data twice"
        ))),
    }
}

/// Exits with the usage error of `kemiq measure NAME` where kemiq-measure refuses its words.
fn measure_usage(name: &str, error: impl std::fmt::Display) -> ! {
    let mut command = Cli::command();
    command.build();
    let measurement = command
        .find_subcommand_mut("measure")
        .and_then(|measure| measure.find_subcommand_mut(name))
        .expect("every measurement is a subcommand of measure");
    measurement.error(ErrorKind::ValueValidation, error).exit()
}

/// The report of one measurement, its words read by kemiq-measure's own parser.
fn measure(measurement: &Measurement) -> Result<String, kemiq_measure::MeasureError> {
    match measurement {
        Measurement::Wake(options) => kemiq_measure::wake::Command::parse(&options.words())
            .unwrap_or_else(|error| measure_usage("wake", error))
            .run(),
        Measurement::States(options) => kemiq_measure::states::Command::parse(&options.words())
            .unwrap_or_else(|error| measure_usage("states", error))
            .run(),
    }
}

impl Command {
    /// What an error of this command is printed after.
    fn context(&self) -> &'static str {
        match self {
            Command::Size(_) => "kemiq size",
            Command::Measure {
                measurement: Measurement::Wake(_),
            } => "kemiq measure wake",
            Command::Measure {
                measurement: Measurement::States(_),
            } => "kemiq measure states",
            _ => "kemiq",
        }
    }

    fn run(&self) -> Result<(), Box<dyn Error>> {
        match self {
            Command::Devices { file } => devices(file)?,
            Command::Build { devices, out } => build(&devices.devices, &devices.limits, out)?,
            Command::Mixer {
                wiring,
                devices,
                bias_currents,
                out,
            } => mixer_views(wiring, devices, bias_currents, out)?,
            Command::MixerBias {
                devices,
                currents,
                out,
            } => mixer_bias_views(&devices.devices, &devices.limits, currents, out)?,
            Command::Hybrid {
                devices,
                wiring,
                pending,
                out,
            } => hybrid_views(devices, wiring, pending, out)?,
            Command::HybridWiring { netlist, file } => hybrid_wiring(netlist, file)?,
            Command::HybridWiringCheck { taken, fresh } => hybrid_wiring_check(taken, fresh)?,
            Command::HybridAssemble { netlist, file } => hybrid_assembled(netlist, file)?,
            Command::Coupling { netlist } => {
                let report = kemiq_check::coupling::check(netlist).map_err(GenError::from)?;
                print!("{}", report.table());
            }
            Command::CoreWiring { netlist, wiring } => {
                let report =
                    kemiq_check::core_wiring::check(netlist, wiring).map_err(GenError::from)?;
                print!("{}", report.table());
            }
            Command::Currents {
                cell,
                currents: table,
                wiring,
                gds,
            } => {
                if cell.cell == mixer_bias::CELL {
                    mixer_bias_currents(&cell.devices.devices, &cell.devices.limits, table, gds)?
                } else if cell.cell == mixer::CORE {
                    core_currents(&cell.devices, wiring, table, gds)?
                } else {
                    currents(&cell.cell, &cell.devices.devices, &cell.devices.limits, gds)?
                }
            }
            Command::Wires {
                cell,
                tuned_load,
                pending,
                gds,
                ..
            } if cell.cell != mixer::CORE => wires(
                &cell.cell,
                &cell.devices.devices,
                &cell.devices.limits,
                tuned_load,
                pending.as_deref(),
                gds,
            )?,
            Command::Wires {
                cell,
                tuned_load,
                pending,
                wiring,
                figures,
                bias_currents,
                gds,
            } => core_wires(
                &cell.devices,
                wiring,
                tuned_load,
                pending.as_deref(),
                gds,
                figures,
                bias_currents,
            )?,
            Command::Resistance { cell, table, gds } => wire_resistance(
                &cell.cell,
                &cell.devices.devices,
                &cell.devices.limits,
                table,
                gds,
            )?,
            Command::Size(options) => size::size(options)?,
            Command::Measure { measurement } => print!("{}", measure(measurement)?),
        }
        Ok(())
    }
}

fn main() -> ExitCode {
    let command = Cli::parse().command;
    match command.run() {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("{}: {error}", command.context());
            ExitCode::FAILURE
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn parse(words: &str) -> Result<Command, clap::Error> {
        let words = std::iter::once("kemiq").chain(words.split_whitespace());
        Ok(Cli::try_parse_from(words)?.command)
    }

    #[test]
    fn command_is_sound() {
        Cli::command().debug_assert();
    }

    #[test]
    fn build_options() {
        let Command::Build { devices, out } = parse("build").unwrap() else {
            panic!("not build");
        };
        assert_eq!(devices.devices, PathBuf::from("build/devices"));
        assert_eq!(devices.limits, PathBuf::from("data/current_limits.txt"));
        assert_eq!(out, PathBuf::from("build"));
        assert!(parse("build --out x --devices y").is_ok());
        assert!(parse("build --out").is_err());
        assert!(parse("build --out a --out b").is_err());
        assert!(parse("build --devices a --devices b").is_err());
        assert!(parse("build --outdir a").is_err());
    }

    #[test]
    fn mixer_bias_options() {
        let Command::MixerBias {
            devices,
            currents,
            out,
        } = parse("mixer-bias").unwrap()
        else {
            panic!("not mixer-bias");
        };
        assert_eq!(devices.devices, PathBuf::from("build/devices"));
        assert_eq!(currents, PathBuf::from("data/bias_currents.txt"));
        assert_eq!(out, PathBuf::from("build"));
        assert!(parse("mixer-bias --currents a --limits b --devices c --out d").is_ok());
        assert!(parse("mixer-bias --currents").is_err());
    }

    #[test]
    fn currents_options() {
        let Command::Currents {
            cell,
            currents,
            wiring,
            gds,
        } = parse("currents x.gds").unwrap()
        else {
            panic!("not currents");
        };
        assert_eq!(cell.cell, gilbert::CELL);
        assert_eq!(currents, PathBuf::from("data/bias_currents.txt"));
        assert_eq!(wiring, PathBuf::from("build/extracted/kemiq_gilbert.spice"));
        assert_eq!(gds, PathBuf::from("x.gds"));
        assert!(parse("currents --limits a --devices b x.gds").is_ok());
        assert!(parse("currents --limits x.gds").is_err());
        assert!(parse("currents --out a x.gds").is_err());
        assert!(parse("currents --limits a --limits b x.gds").is_err());
        assert!(parse("wires x.gds").is_err());
        assert!(parse("wires --tuned-load t x.gds").is_ok());
        let Command::Resistance { table, .. } = parse("resistance x.gds").unwrap() else {
            panic!("not resistance");
        };
        assert_eq!(table, PathBuf::from("data/wire_resistance.txt"));
    }

    #[test]
    fn wires_options() {
        let Command::Wires {
            cell,
            wiring,
            figures,
            pending,
            ..
        } = parse("wires --cell kemiq_mixer_core --tuned-load t x.gds").unwrap()
        else {
            panic!("not wires");
        };
        assert_eq!(cell.cell, mixer::CORE);
        assert_eq!(wiring, PathBuf::from("build/extracted/kemiq_gilbert.spice"));
        assert_eq!(figures, PathBuf::from("build/wire_inductance.txt"));
        assert_eq!(pending, None);
        assert!(
            parse("wires --cell kemiq_mixer_core --tuned-load t --figures f --wiring w x.gds")
                .is_ok()
        );
        assert!(parse("wires --cell kemiq_mixer_core --tuned-load t --figures x.gds").is_err());
    }

    #[test]
    fn core_wiring_options() {
        let Command::CoreWiring { netlist, wiring } = parse("core-wiring").unwrap() else {
            panic!("not core-wiring");
        };
        assert_eq!(
            netlist,
            PathBuf::from("build/extracted/kemiq_mixer_core.spice")
        );
        assert_eq!(wiring, PathBuf::from("build/extracted/kemiq_gilbert.spice"));
        assert!(parse("core-wiring a.spice --wiring b.spice").is_ok());
        assert!(parse("core-wiring a.spice b.spice").is_err());
    }

    #[test]
    fn measure_words_pass_the_given_flags() {
        let Command::Measure {
            measurement: Measurement::States(options),
        } = parse("measure states run --settle 0.79e-9 --periods 5 --only leak --lo-dbm -6")
            .unwrap()
        else {
            panic!("not measure states");
        };
        assert_eq!(
            options.words().join(" "),
            "states run --periods 5 --settle 0.79e-9 --lo-dbm -6 --only leak"
        );
        let Command::Measure {
            measurement: Measurement::Wake(options),
        } = parse("measure wake wake.txt").unwrap()
        else {
            panic!("not measure wake");
        };
        assert_eq!(options.words().join(" "), "wake wake.txt");
    }

    /// The default that the help of `kemiq measure NAME` gives for `flag`.
    fn help_default(name: &str, flag: &str) -> f64 {
        let command = Cli::command();
        let argument = command
            .find_subcommand("measure")
            .and_then(|measure| measure.find_subcommand(name))
            .and_then(|measurement| {
                measurement
                    .get_arguments()
                    .find(|argument| argument.get_long() == Some(flag))
            })
            .unwrap_or_else(|| panic!("no --{flag} in measure {name}"));
        let help = argument
            .get_help()
            .expect("every flag has help")
            .to_string();
        let (_, default) = help
            .split_once("[default: ")
            .expect("a default in the help");
        default.trim_end_matches(']').parse().expect("a number")
    }

    #[test]
    fn measure_help_gives_the_defaults_of_kemiq_measure() {
        let wake = kemiq_measure::wake::Options::default();
        assert_eq!(help_default("wake", "carrier"), wake.carrier_hz);
        assert_eq!(
            help_default("wake", "settled-periods"),
            wake.settled_periods as f64
        );
        let states = kemiq_measure::states::Options::default();
        assert_eq!(help_default("states", "carrier"), states.carrier_hz);
        assert_eq!(help_default("states", "periods"), states.periods as f64);
        assert_eq!(help_default("states", "settle"), states.settle_time);
        assert_eq!(help_default("states", "load"), states.load_ohm);
        assert_eq!(help_default("states", "lo-dbm"), states.lo_dbm);
    }
}
