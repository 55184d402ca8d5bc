use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

use gds21::GdsLibrary;

use crate::error::{GenError, Result};
use crate::mixer::MixerCore;
use crate::mixer_tail;
use kemiq_layout::branch::Branch;
use kemiq_layout::channel::{Channel, Connection, Member, Routed};
use kemiq_layout::route::Router;
use kemiq_layout::rules::{Heating, Limits};
use kemiq_layout::terminal::Wrapped;
use kemiq_layout::wrap;

pub const CELL: &str = "kemiq_mixer_bias";

/// Pins of the cell, in the order of its subcircuit and of its tracks from the top.
pub const PORTS: [&str; 11] = [
    "vcc",
    "vss",
    "en",
    "tail_base",
    "quad_bias",
    "t1_0",
    "t2_0",
    "t1_90",
    "t2_90",
    "tail_0",
    "tail_90",
];

/// Instances of the core that the RF layout draws beside the tail cell's; every other device
/// line is bias.
const RF_PREFIXES: [&str; 4] = ["xg", "xcc_lo", "xrb_lo", "xcev"];

/// Space between neighbouring boxes of the row.
pub const GAP: i32 = 0;

/// The terminal that ties a wrapped device's substrate.
pub const SUBSTRATE: &str = "vss";

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Mos,
    Npn,
    Rppd,
    Cmim,
}

impl Kind {
    fn of_model(model: &str) -> Option<Kind> {
        match model {
            "sg13_hv_nmos" | "sg13_hv_pmos" => Some(Kind::Mos),
            "npn13G2" => Some(Kind::Npn),
            "rppd" => Some(Kind::Rppd),
            "cap_cmim" => Some(Kind::Cmim),
            _ => None,
        }
    }

    /// The pins in the order of the instance line. The last node of an npn13G2 and of an rppd
    /// is the substrate, which the wrapped device ties on its vss stub.
    pub fn pins(self) -> &'static [&'static str] {
        match self {
            Kind::Mos => &["d", "g", "s", "b"],
            Kind::Npn => &["c", "b", "e", SUBSTRATE],
            Kind::Rppd => &["a", "b", SUBSTRATE],
            Kind::Cmim => &["plus", "minus"],
        }
    }
}

/// One bias device as the core's netlist gives it.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    /// the instance name with its leading x, as in the netlist
    pub instance: String,
    pub kind: Kind,
    pub model: String,
    /// each pin with its net
    pub nets: Vec<(String, String)>,
    /// the parameters after the model, key=value
    pub params: Vec<(String, String)>,
    pub line: String,
}

impl Device {
    pub fn parse(line: &str) -> Result<Device> {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let garbled =
            |reason: &str| GenError::Param(format!("bias device line '{line}': {reason}"));
        let instance = fields.first().ok_or_else(|| garbled("empty"))?;
        if !instance.starts_with('x') {
            return Err(garbled("no subcircuit instance"));
        }
        let (position, kind) = fields
            .iter()
            .enumerate()
            .skip(1)
            .find_map(|(i, f)| Kind::of_model(f).map(|k| (i, k)))
            .ok_or_else(|| garbled("no model of the kit's hv MOS, npn13G2, rppd or cap_cmim"))?;
        let pins = kind.pins();
        if position != 1 + pins.len() {
            return Err(garbled(&format!(
                "{} has {} pins, the line gives {} nodes",
                fields[position],
                pins.len(),
                position - 1
            )));
        }
        let nets = pins
            .iter()
            .zip(&fields[1..position])
            .map(|(pin, net)| (pin.to_string(), net.to_string()))
            .collect();
        let params = fields[position + 1..]
            .iter()
            .map(|p| {
                p.split_once('=')
                    .map(|(k, v)| (k.to_string(), v.to_string()))
                    .ok_or_else(|| garbled(&format!("parameter '{p}' is not key=value")))
            })
            .collect::<Result<Vec<_>>>()?;
        Ok(Device {
            instance: instance.to_string(),
            kind,
            model: fields[position].to_string(),
            nets,
            params,
            line: line.trim().to_string(),
        })
    }

    pub fn net(&self, pin: &str) -> Option<&str> {
        self.nets
            .iter()
            .find(|(p, _)| p == pin)
            .map(|(_, n)| n.as_str())
    }

    pub fn param(&self, key: &str) -> Option<&str> {
        self.params
            .iter()
            .find(|(k, _)| k == key)
            .map(|(_, v)| v.as_str())
    }
}

pub fn is_rf(instance: &str) -> bool {
    mixer_tail::holds(instance)
        || RF_PREFIXES
            .iter()
            .any(|prefix| instance.starts_with(prefix))
}

/// The bias devices of the core, in netlist order.
pub fn devices(core: &MixerCore) -> Result<Vec<Device>> {
    let netlist = core.netlist()?;
    let mut devices = Vec::new();
    for line in netlist.lines() {
        let first = line.split_whitespace().next().unwrap_or("");
        if first.is_empty() || first.starts_with('*') || first.starts_with('.') || is_rf(first) {
            continue;
        }
        devices.push(Device::parse(line)?);
    }
    if devices.is_empty() {
        return Err(GenError::Param("the core has no bias device".into()));
    }
    Ok(devices)
}

/// The cell's schematic: the bias devices' own lines between its ports.
pub fn schematic(devices: &[Device]) -> String {
    let mut text = format!(
        "* {CELL}, written by kemiq mixer-bias: the bias devices of {}\n.subckt {CELL} {}\n",
        crate::mixer::CORE,
        PORTS.join(" ")
    );
    for device in devices {
        text.push_str(&device.line);
        text.push('\n');
    }
    text.push_str(&format!(".ends {CELL}\n"));
    text
}

/// The largest DC current of each device pin, A, from the table that data/bias_currents.py
/// writes.
#[derive(Clone, Debug, PartialEq)]
pub struct Currents {
    largest: BTreeMap<(String, String), f64>,
}

impl Currents {
    pub fn load(path: &Path) -> Result<Currents> {
        let text = fs::read_to_string(path).map_err(|source| GenError::Io {
            path: path.to_path_buf(),
            source,
        })?;
        Currents::parse(&text)
            .map_err(|reason| GenError::Param(format!("{}: {reason}", path.display())))
    }

    /// Reads `INSTANCE PIN LARGEST RUN...` under a header of # lines, refusing a largest
    /// value that is not the largest magnitude of its runs.
    pub fn parse(text: &str) -> std::result::Result<Currents, String> {
        if !text.starts_with("# written by data/bias_currents.py") {
            return Err("not written by data/bias_currents.py".into());
        }
        let mut runs = None;
        let mut largest = BTreeMap::new();
        for (index, line) in text.lines().enumerate() {
            let number = index + 1;
            if let Some(header) = line.strip_prefix("# instance pin largest ") {
                runs = Some(header.split_whitespace().count());
                continue;
            }
            if line.starts_with('#') || line.trim().is_empty() {
                continue;
            }
            let garbled = |what: &str| format!("line {number}: {what} in '{line}'");
            let expected = runs.ok_or_else(|| garbled("a row before the column header"))?;
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.len() != 3 + expected {
                return Err(garbled(&format!("expected {} fields", 3 + expected)));
            }
            let values = fields[2..]
                .iter()
                .map(|v| v.parse::<f64>().ok().filter(|v| v.is_finite()))
                .collect::<Option<Vec<f64>>>()
                .ok_or_else(|| garbled("a value is no number"))?;
            let most = values[1..].iter().fold(0.0f64, |m, v| m.max(v.abs()));
            if values[0] < 0.0 || (values[0] - most).abs() > 1e-3 * most.max(1e-15) {
                return Err(garbled("largest is not the largest magnitude of the runs"));
            }
            let key = (fields[0].to_string(), fields[1].to_string());
            if largest.insert(key, values[0]).is_some() {
                return Err(garbled("repeated pin"));
            }
        }
        if runs.is_none() || largest.is_empty() {
            return Err("no rows".into());
        }
        Ok(Currents { largest })
    }

    pub fn largest(&self, instance: &str, pin: &str) -> Option<f64> {
        self.largest
            .get(&(instance.to_string(), pin.to_string()))
            .copied()
    }

    /// The current that `pin` of `device` is sized for, the largest of the table's runs, refused
    /// when the table lacks it.
    pub fn design(&self, device: &Device, pin: &str) -> Result<f64> {
        self.largest(&device.instance, pin).ok_or_else(|| {
            GenError::Param(format!(
                "{}.{pin}: no current in the bias current table; run data/bias_currents.py",
                device.instance
            ))
        })
    }
}

/// The row member of `device` wrapped as `wrapped`: each terminal joined to the net of its
/// pin. A substrate tie that the line does not name goes to vss and carries no DC.
pub fn member(device: &Device, wrapped: Wrapped, currents: &Currents) -> Result<Member> {
    let mut connections = BTreeMap::new();
    for (pin, net) in &device.nets {
        if !wrapped.terminals.iter().any(|t| &t.pin == pin) {
            return Err(GenError::Layout(format!(
                "{}: the wrapped {} has no terminal {pin}",
                device.instance, wrapped.name
            )));
        }
        connections.insert(
            pin.clone(),
            Connection::new(net, currents.design(device, pin)?),
        );
    }
    for terminal in &wrapped.terminals {
        if terminal.pin == SUBSTRATE && !connections.contains_key(SUBSTRATE) {
            connections.insert(SUBSTRATE.to_string(), Connection::new("vss", 0.0));
        }
    }
    Ok(Member {
        instance: device.instance.clone(),
        wrapped,
        connections,
    })
}

/// The row of `devices`, each wrapped by `wrap`, with its channel. Every device that cannot
/// be wrapped is named in the one error.
pub fn channel(
    devices: &[Device],
    currents: &Currents,
    mut wrap: impl FnMut(&Device) -> Result<Wrapped>,
) -> Result<Channel> {
    let mut members = Vec::new();
    let mut refused = Vec::new();
    for device in devices {
        match wrap(device).and_then(|wrapped| member(device, wrapped, currents)) {
            Ok(member) => members.push(member),
            Err(error) => refused.push(format!("  {}: {error}", device.instance)),
        }
    }
    if !refused.is_empty() {
        return Err(GenError::Layout(format!(
            "{CELL}: {} of {} devices refused\n{}",
            refused.len(),
            devices.len(),
            refused.join("\n")
        )));
    }
    Ok(Channel {
        name: CELL.to_string(),
        members,
        gap: GAP,
        external: PORTS.iter().map(|p| p.to_string()).collect(),
        heating: Heating::Die,
    })
}

/// The routed row and its library.
pub fn layout(
    devices: &[Device],
    currents: &Currents,
    limits: &Limits,
    wrap: impl FnMut(&Device) -> Result<Wrapped>,
) -> Result<(GdsLibrary, Routed)> {
    let routed = channel(devices, currents, wrap)?.route(&Router::new(limits))?;
    let library = kemiq_layout::cell::library(routed.structs.clone());
    Ok((library, routed))
}

/// The channel's branches for the current-density check.
pub fn branches(routed: &Routed) -> Vec<Branch> {
    routed.branches()
}

/// Cell of the wrapped `device` in the row.
pub fn wrapped_name(device: &Device) -> String {
    format!("{CELL}_{}", device.instance.trim_start_matches('x'))
}

/// `device` wrapped around its cell from `device_dir`, its straps sized for the currents of
/// its pins.
pub fn wrap_device(
    device_dir: &Path,
    router: &Router,
    device: &Device,
    currents: &Currents,
) -> Result<Wrapped> {
    let instance = wrap::Instance::parse(&device.line)?;
    let pins = device
        .nets
        .iter()
        .map(|(pin, _)| Ok((pin.as_str(), currents.design(device, pin)?)))
        .collect::<Result<Vec<_>>>()?;
    Ok(wrap::wrap(
        device_dir,
        router,
        &wrapped_name(device),
        &instance,
        &pins,
    )?)
}

/// The core's bias row with its devices drawn from `device_dir`.
pub fn drawn(
    core: &MixerCore,
    device_dir: &Path,
    currents: &Currents,
    limits: &Limits,
) -> Result<(GdsLibrary, Routed)> {
    let devices = devices(core)?;
    let router = Router::new(limits);
    layout(&devices, currents, limits, |device| {
        wrap_device(device_dir, &router, device, currents)
    })
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeSet;
    use std::path::PathBuf;

    use super::*;
    use crate::gilbert::GilbertCell;
    use crate::mixer::BiasDesign;
    use kemiq_layout::terminal::Terminal;

    fn core() -> MixerCore {
        MixerCore::new(GilbertCell::default(), BiasDesign::default()).unwrap()
    }

    fn data(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("../../data")
            .join(name)
    }

    /// A box with a 300 nm stub every 5 um for each pin and a substrate tie.
    fn synthetic(device: &Device) -> Result<Wrapped> {
        let mut pins: Vec<&str> = device.kind.pins().to_vec();
        if !pins.contains(&SUBSTRATE) {
            pins.push(SUBSTRATE);
        }
        let name = format!("wrapped_{}", device.instance);
        Ok(Wrapped {
            name: name.clone(),
            structs: vec![gds21::GdsStruct::new(name)],
            width: 5000 * pins.len() as i32,
            height: 8000,
            terminals: pins
                .iter()
                .enumerate()
                .map(|(index, pin)| Terminal {
                    pin: pin.to_string(),
                    x: 2500 + 5000 * index as i32,
                    width: 300,
                })
                .collect(),
        })
    }

    #[test]
    fn the_bias_devices_are_the_core_less_its_rf_part() {
        let devices = devices(&core()).unwrap();
        assert_eq!(devices.len(), 53);
        assert!(devices.iter().all(|d| !is_rf(&d.instance)));
        for name in [
            "xmrail",
            "xqwide",
            "xrstart",
            "xcdecouple",
            "xrkeep1_0",
            "xmkeep_cell",
        ] {
            assert!(devices.iter().any(|d| d.instance == name), "{name}");
        }
        for kind in [Kind::Mos, Kind::Npn, Kind::Rppd, Kind::Cmim] {
            assert!(devices.iter().any(|d| d.kind == kind));
        }
        let wide = devices.iter().find(|d| d.instance == "xqwide").unwrap();
        assert_eq!(wide.param("Nx"), Some("8"));
        assert_eq!(wide.net("c"), Some("wide_collector"));
        assert_eq!(wide.net(SUBSTRATE), Some("vss"));

        // every port reaches a device, and every inner net at least two pins
        let mut pins: BTreeMap<&str, usize> = BTreeMap::new();
        for device in &devices {
            for (_, net) in &device.nets {
                *pins.entry(net.as_str()).or_default() += 1;
            }
        }
        for port in PORTS {
            assert!(pins.contains_key(port), "{port}");
        }
        for (net, count) in &pins {
            assert!(PORTS.contains(net) || *count >= 2, "{net}");
        }
    }

    #[test]
    fn device_lines_are_read_by_their_model() {
        let device = Device::parse("xm1 d g s b sg13_hv_nmos w=2u l=0.45u ng=1").unwrap();
        assert_eq!(device.kind, Kind::Mos);
        assert_eq!(device.net("s"), Some("s"));
        assert!(Device::parse("xm1 d g s sg13_hv_nmos w=2u").is_err());
        assert!(Device::parse("xq1 c b e vss nokit_npn Nx=1").is_err());
        assert!(Device::parse("r1 a b 10k").is_err());
        assert!(Device::parse("xr1 a b vss rppd w").is_err());
    }

    #[test]
    fn the_schematic_holds_every_bias_line_between_the_ports() {
        let devices = devices(&core()).unwrap();
        let text = schematic(&devices);
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(
            lines[1],
            ".subckt kemiq_mixer_bias vcc vss en tail_base quad_bias t1_0 t2_0 t1_90 t2_90 tail_0 tail_90"
        );
        assert_eq!(lines.len(), devices.len() + 3);
        assert_eq!(*lines.last().unwrap(), ".ends kemiq_mixer_bias");
        let core = core().netlist().unwrap();
        for device in &devices {
            assert!(core.lines().any(|l| l == device.line), "{}", device.line);
        }
    }

    #[test]
    fn the_committed_table_covers_every_bias_pin() {
        let currents = Currents::load(&data("bias_currents.txt")).unwrap();
        let devices = devices(&core()).unwrap();
        for device in &devices {
            for (pin, _) in &device.nets {
                let current = currents.design(device, pin).unwrap();
                assert!(current >= 0.0);
            }
        }
        // the rail switch carries the whole reference, about 3 mA at its largest
        let rail = devices.iter().find(|d| d.instance == "xmrail").unwrap();
        let source = currents.design(rail, "s").unwrap();
        assert!(source > 2.5e-3 && source < 4e-3, "{source}");
    }

    #[test]
    fn a_pin_missing_from_the_table_is_refused() {
        let text = "# written by data/bias_currents.py for the test\n\
                    # instance pin largest a b\n\
                    xm1 d 2e-3 1e-3 -2e-3\n";
        let currents = Currents::parse(text).unwrap();
        let device = Device::parse("xm1 d g s b sg13_hv_nmos w=2u l=0.45u ng=1").unwrap();
        assert!((currents.design(&device, "d").unwrap() - 2e-3).abs() < 1e-12);
        let error = currents.design(&device, "g").unwrap_err().to_string();
        assert!(error.contains("xm1.g"), "{error}");
        let error = member(&device, synthetic(&device).unwrap(), &currents)
            .unwrap_err()
            .to_string();
        assert!(error.contains("xm1.g"), "{error}");
    }

    #[test]
    fn garbled_tables_are_refused() {
        let head = "# written by data/bias_currents.py\n# instance pin largest a b\n";
        for body in [
            "xm1 d 2e-3 1e-3\n",
            "xm1 d 1e-3 1e-3 -2e-3\n",
            "xm1 d 2e-3 1e-3 nan\n",
            "xm1 d 2e-3 1e-3 x\n",
            "xm1 d 2e-3 1e-3 2e-3\nxm1 d 2e-3 1e-3 2e-3\n",
            "",
        ] {
            assert!(Currents::parse(&format!("{head}{body}")).is_err(), "{body}");
        }
        assert!(Currents::parse("# instance pin largest a\nxm1 d 1 1\n").is_err());
    }

    #[test]
    fn the_row_routes_with_its_pins_in_port_order() {
        let limits = Limits::load(&data("current_limits.txt")).unwrap();
        let currents = Currents::load(&data("bias_currents.txt")).unwrap();
        let devices = devices(&core()).unwrap();
        let (library, routed) = layout(&devices, &currents, &limits, synthetic).unwrap();
        let order: Vec<&str> = routed.pins.iter().map(|(n, _)| n.as_str()).collect();
        assert_eq!(order, PORTS);
        assert_eq!(library.structs.last().unwrap().name, CELL);
        let nets: BTreeSet<&str> = routed.tracks.iter().map(|t| t.net.as_str()).collect();
        assert!(nets.contains("helper") && nets.contains("keep_quad"));
        assert!(branches(&routed).len() > routed.tracks.len());
    }
}
