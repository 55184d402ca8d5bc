use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use gds21::GdsStruct;
use kemiq_layout::cell::{self, CellBuilder};
use kemiq_layout::geom::Rect;
use kemiq_layout::layers::METAL2;
use kemiq_layout::primitives::Channel;
use kemiq_layout::route::Router;
use kemiq_layout::rules::Limits;
use kemiq_layout::wrap::{self, Device, Instance};
use kemiq_layout::LayoutError;

const MODELS: [&str; 5] = [
    "sg13_hv_nmos",
    "sg13_hv_pmos",
    "rppd",
    "npn13G2",
    "cap_cmim",
];

const USAGE: &str = "usage: wrap_sample list NETLIST LIST\n       \
                     wrap_sample draw NETLIST DEVICES LIMITS OUT [--highest]";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.iter().map(String::as_str).collect::<Vec<_>>()[..] {
        ["list", netlist, list] => list_devices(Path::new(netlist), Path::new(list)),
        ["draw", netlist, devices, limits, out] => draw(
            Path::new(netlist),
            Path::new(devices),
            Path::new(limits),
            Path::new(out),
            Load::Typical,
        ),
        ["draw", netlist, devices, limits, out, "--highest"] => draw(
            Path::new(netlist),
            Path::new(devices),
            Path::new(limits),
            Path::new(out),
            Load::Highest,
        ),
        _ => {
            eprintln!("{USAGE}");
            return ExitCode::from(2);
        }
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("wrap_sample: {error}");
            ExitCode::FAILURE
        }
    }
}

fn read(path: &Path) -> Result<String, LayoutError> {
    fs::read_to_string(path).map_err(|source| LayoutError::Io {
        path: path.to_path_buf(),
        source,
    })
}

fn write(path: &Path, text: &str) -> Result<(), LayoutError> {
    fs::write(path, text).map_err(|source| LayoutError::Io {
        path: path.to_path_buf(),
        source,
    })
}

/// Instance lines of the bias devices: every line whose model is a kit device.
fn bias_lines(text: &str) -> Vec<&str> {
    text.lines()
        .filter(|line| {
            line.starts_with('x')
                && line
                    .split_whitespace()
                    .take_while(|field| !field.contains('='))
                    .last()
                    .is_some_and(|model| MODELS.contains(&model))
        })
        .collect()
}

fn list_devices(netlist: &Path, list: &Path) -> Result<(), LayoutError> {
    let text = read(netlist)?;
    let lines = bias_lines(&text);
    if lines.is_empty() {
        return Err(LayoutError::Param(format!(
            "{}: no bias device",
            netlist.display()
        )));
    }
    let mut out = String::new();
    for request in wrap::requests(&lines)? {
        out.push_str(&request.line());
        out.push('\n');
    }
    write(list, &out)
}

fn kind(device: &Device) -> usize {
    match device {
        Device::Mos(mos) if mos.channel == Channel::N => 0,
        Device::Mos(_) => 1,
        Device::Npn(_) => 2,
        Device::Rppd(_) => 3,
        Device::Cmim(_) => 4,
    }
}

/// A cyclic sequence of `k` symbols holding every ordered pair once (de Bruijn, order 2),
/// closed by its first symbol so that each pair also stands side by side in a row.
fn every_pair(k: usize) -> Vec<usize> {
    fn extend(t: usize, p: usize, k: usize, a: &mut [usize], out: &mut Vec<usize>) {
        if t > 2 {
            if 2 % p == 0 {
                out.extend_from_slice(&a[1..=p]);
            }
        } else {
            a[t] = a[t - p];
            extend(t + 1, p, k, a, out);
            for symbol in a[t - p] + 1..k {
                a[t] = symbol;
                extend(t + 1, t, k, a, out);
            }
        }
    }
    let mut a = vec![0; 3];
    let mut out = Vec::new();
    extend(1, 1, k, &mut a, &mut out);
    out.push(out[0]);
    out
}

#[derive(Clone, Copy, PartialEq)]
enum Load {
    /// of the order of the bias network's, enough to widen some straps
    Typical,
    /// near the most that each wrapped device takes, up to 5 mA in an rppd
    Highest,
}

impl Load {
    fn cell(self) -> &'static str {
        match self {
            Load::Typical => "kemiq_wrap_sample",
            Load::Highest => "kemiq_wrap_highest",
        }
    }

    fn prefix(self) -> &'static str {
        match self {
            Load::Typical => "w",
            Load::Highest => "h",
        }
    }
}

fn currents(device: &Device, load: Load) -> Vec<(&'static str, f64)> {
    let highest = load == Load::Highest;
    match device {
        Device::Mos(mos) => {
            // the busiest strip carries per_strip
            let per_strip = if highest { 0.32e-3 } else { 0.25e-3 };
            let busiest = (0..=mos.fingers as usize)
                .map(|strip| wrap::strip_current(1.0, mos.fingers, strip))
                .fold(0.0, f64::max);
            let amps = per_strip / busiest;
            vec![("d", amps), ("g", 0.0), ("s", amps), ("b", 1e-6)]
        }
        Device::Npn(npn) => {
            let per_emitter = if highest { 0.4e-3 } else { 0.08e-3 };
            let collector = (per_emitter * f64::from(npn.emitters())).min(0.95e-3);
            let base = collector / 50.0;
            vec![
                ("c", collector),
                ("b", base),
                ("e", collector + base),
                ("vss", 0.0),
            ]
        }
        Device::Rppd(rppd) => {
            let amps = match (rppd.width < 1.0, highest) {
                (true, false) => 0.1e-3,
                (true, true) => 0.16e-3,
                (false, false) => (0.5e-3 * f64::from(rppd.segments)).min(3e-3),
                (false, true) => (0.8e-3 * f64::from(rppd.segments)).min(5e-3),
            };
            vec![("a", amps), ("b", amps), ("vss", 0.0)]
        }
        Device::Cmim(_) => {
            let amps = if highest { 4e-3 } else { 0.0 };
            vec![("plus", amps), ("minus", amps)]
        }
    }
}

/// The device cells that draw `device`, an rppd folded into bars of two lengths naming both.
fn cells(device: &Device) -> Result<String, LayoutError> {
    let names: Vec<String> = device.requests()?.into_iter().map(|r| r.name).collect();
    Ok(names.join(" "))
}

fn substrate(device: &Device, pin: &str) -> bool {
    match device {
        Device::Mos(mos) => mos.channel == Channel::N && pin == "b",
        Device::Npn(_) | Device::Rppd(_) => pin == "vss",
        Device::Cmim(_) => false,
    }
}

/// One row of wrapped devices side by side without gaps: every ordered pair of kinds, then
/// every other distinct device of the netlist.
fn draw(
    netlist: &Path,
    devices: &Path,
    limits: &Path,
    out: &Path,
    load: Load,
) -> Result<(), LayoutError> {
    let top_name = load.cell();
    let text = read(netlist)?;
    let mut distinct: Vec<Instance> = Vec::new();
    let mut names = Vec::new();
    for line in bias_lines(&text) {
        let instance = Instance::parse(line)?;
        let name = cells(&instance.device)?;
        if !names.contains(&name) {
            names.push(name);
            distinct.push(instance);
        }
    }
    let mut by_kind: Vec<Vec<&Instance>> = vec![Vec::new(); 5];
    for instance in &distinct {
        by_kind[kind(&instance.device)].push(instance);
    }
    if let Some(missing) = by_kind.iter().position(Vec::is_empty) {
        return Err(LayoutError::Param(format!(
            "{}: no device of kind {missing}",
            netlist.display()
        )));
    }
    let mut taken = [0; 5];
    let mut row: Vec<&Instance> = Vec::new();
    for k in every_pair(5) {
        row.push(by_kind[k][taken[k] % by_kind[k].len()]);
        taken[k] += 1;
    }
    for (k, group) in by_kind.iter().enumerate() {
        row.extend(group.iter().skip(taken[k]));
    }

    let limits = Limits::load(limits)?;
    let router = Router::new(&limits);
    let mut structs: Vec<GdsStruct> = Vec::new();
    let mut top = CellBuilder::new(top_name);
    let mut ports: Vec<String> = Vec::new();
    let mut body = String::new();
    let mut sizes = BTreeMap::new();
    let mut x = 0;
    for (index, instance) in row.iter().enumerate() {
        let short = instance.name.trim_start_matches('x');
        let name = format!("{}{index}_{short}", load.prefix());
        let amps = currents(&instance.device, load);
        let wrapped = wrap::wrap(devices, &router, &name, instance, &amps)?;
        for cell in wrapped.structs {
            if !structs.iter().any(|held| held.name == cell.name) {
                structs.push(cell);
            }
        }
        top.instance(&name, x, 0);

        let mut nets = Vec::new();
        for pin in instance.device.pins() {
            let net = if substrate(&instance.device, pin) {
                "vss".to_string()
            } else {
                format!("n{index}_{pin}")
            };
            let terminal = wrapped
                .terminals
                .iter()
                .find(|t| t.pin == *pin)
                .ok_or_else(|| LayoutError::Layout(format!("{name}: no terminal {pin}")))?;
            let half = terminal.width / 2;
            let stub = Rect::new(x + terminal.x - half, 0, x + terminal.x + half, 400);
            top.port(METAL2, stub, &net);
            if !ports.contains(&net) {
                ports.push(net.clone());
            }
            nets.push(net);
        }
        let line = line_of(instance, &format!("x{index}_{short}"), &nets);
        body.push_str(&line);
        sizes.insert(cells(&instance.device)?, (wrapped.width, wrapped.height));
        x += wrapped.width;
    }
    structs.push(top.finish());

    fs::create_dir_all(out).map_err(|source| LayoutError::Io {
        path: out.to_path_buf(),
        source,
    })?;
    let gds: PathBuf = out.join(format!("{top_name}.gds"));
    cell::library(structs)
        .save(&gds)
        .map_err(|e| LayoutError::Layout(format!("writing {}: {e}", gds.display())))?;
    let schematic = format!(
        "* {top_name}, written by wrap_sample from {}\n.subckt {top_name} {}\n{body}.ends {top_name}\n",
        netlist.display(),
        ports.join(" ")
    );
    write(&out.join(format!("{top_name}.spice")), &schematic)?;
    write(
        &out.join(format!("{top_name}.ports")),
        &(ports.join(" ") + "\n"),
    )?;
    println!(
        "{top_name}: {} devices in a row {:.2} um long",
        row.len(),
        f64::from(x) / 1000.0
    );
    for (device, (width, height)) in sizes {
        println!(
            "  {device}: {:.2} x {:.2} um",
            f64::from(width) / 1000.0,
            f64::from(height) / 1000.0
        );
    }
    Ok(())
}

/// The netlist line of `instance` with its name and nets replaced.
fn line_of(instance: &Instance, name: &str, nets: &[String]) -> String {
    let device = &instance.device;
    let params = match device {
        Device::Mos(mos) => format!("w={}u l={}u ng={}", mos.width, mos.length, mos.fingers),
        Device::Rppd(rppd) => format!("w={}u l={}u m={}", rppd.width, rppd.length, rppd.segments),
        Device::Npn(npn) => npn.spice_params(),
        Device::Cmim(cap) => format!("w={}u l={}u", cap.side, cap.side),
    };
    format!("{name} {} {} {params}\n", nets.join(" "), device.model())
}
