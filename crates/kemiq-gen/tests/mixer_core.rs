use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

use gds21::{GdsElement, GdsLibrary};
use kemiq_gen::gilbert::GilbertCell;
use kemiq_gen::mixer::{self, BiasDesign, MixerCore};
use kemiq_gen::mixer_bias::Currents;
use kemiq_gen::mixer_layout;
use kemiq_gen::mixer_tail;

mod common;
use common::{built_core, limits, loads, stand_in_bias};

/// Instances of each cell in `cell` of `library`, one level down.
fn instances(library: &GdsLibrary, cell: &str) -> BTreeMap<String, usize> {
    let top = library.structs.iter().find(|s| s.name == cell).unwrap();
    let mut counts = BTreeMap::new();
    for element in &top.elems {
        if let GdsElement::GdsStructRef(r) = element {
            *counts.entry(r.name.clone()).or_insert(0) += 1;
        }
    }
    counts
}

/// The value of `key` in a netlist line, as the kit's PCell names its cell: microns to nm.
fn nm(line: &str, key: &str) -> i64 {
    line.split_whitespace()
        .find_map(|field| field.strip_prefix(&format!("{key}=")))
        .and_then(|text| text.strip_suffix('u'))
        .and_then(|text| text.parse::<f64>().ok())
        .map(|um| (um * 1000.0).round() as i64)
        .unwrap_or_else(|| panic!("no {key} in {line}"))
}

#[test]
fn core_ports_are_those_of_the_signoff_configuration() {
    let config =
        fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("../../signoff/kemiq.toml"))
            .unwrap();
    let block = config
        .split("[[cell]]")
        .find(|b| b.contains(&format!("name = \"{}\"", mixer::CORE)))
        .expect("the core in the configuration");
    let ports = block
        .lines()
        .find_map(|l| l.strip_prefix("ports = \""))
        .and_then(|l| l.strip_suffix('"'))
        .expect("its ports");
    assert_eq!(ports, MixerCore::ports().join(" "));
    let core = MixerCore::new(GilbertCell::default(), BiasDesign::default()).unwrap();
    let netlist = core.netlist().unwrap();
    let subckt = netlist.lines().find(|l| l.starts_with(".subckt")).unwrap();
    assert_eq!(subckt, format!(".subckt {} {ports}", mixer::CORE));
}

#[test]
fn every_port_is_labelled_on_metal_in_the_core() {
    let (_, _, layout, _) = built_core("core-ports");
    let top = layout
        .library
        .structs
        .iter()
        .find(|s| s.name == mixer::CORE)
        .unwrap();
    let labels: Vec<&str> = top
        .elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsTextElem(t) if t.texttype == 25 => Some(t.string.as_str()),
            _ => None,
        })
        .collect();
    let ports = MixerCore::ports();
    for port in &ports {
        assert!(labels.contains(port), "no label {port} in the core");
    }
    for label in &labels {
        assert!(
            ports.contains(label),
            "label {label} names no port of the core"
        );
    }
}

#[test]
fn core_draws_each_device_at_its_netlist_size() {
    let (_, _, layout, _) = built_core("core-sizes");
    let core = MixerCore::new(GilbertCell::default(), BiasDesign::default()).unwrap();
    let netlist = core.netlist().unwrap();
    let line = |name: &str| {
        netlist
            .lines()
            .find(|l| l.split_whitespace().next() == Some(name))
            .unwrap_or_else(|| panic!("no {name}"))
            .to_string()
    };
    let placed = instances(&layout.library, mixer::CORE);
    let mut expected: BTreeMap<String, usize> = BTreeMap::new();
    for lo in ["lo0", "lo180", "lo90", "lo270"] {
        let cap = line(&format!("xcc_{lo}"));
        assert_eq!(nm(&cap, "w"), nm(&cap, "l"));
        *expected
            .entry(format!("cmim_{}", nm(&cap, "w")))
            .or_default() += 1;
        let r = line(&format!("xrb_{lo}"));
        *expected
            .entry(format!("rppd_w{}_l{}", nm(&r, "w"), nm(&r, "l")))
            .or_default() += 1;
    }
    for cap in ["xcev1_0", "xcev2_0", "xcev1_90", "xcev2_90"] {
        *expected
            .entry(format!("cmim_{}", nm(&line(cap), "w")))
            .or_default() += 1;
    }
    for (cell, count) in &expected {
        assert_eq!(placed.get(cell), Some(count), "{cell} in the core");
    }
    assert_eq!(placed.get(kemiq_gen::gilbert::CELL), Some(&2));
    assert_eq!(placed.get(mixer_tail::CELL), Some(&1));

    // the tail cell's devices: nine Nx = 10 devices and the tail resistor's bars
    let tail = instances(&layout.library, mixer_tail::CELL);
    assert_eq!(tail.get("npn13G2_nx10"), Some(&9));
    let rtail = line("xrtail");
    let bars = rtail
        .split_whitespace()
        .find_map(|f| f.strip_prefix("m="))
        .and_then(|m| m.parse::<usize>().ok())
        .unwrap();
    assert_eq!(
        tail.get(&format!("rppd_w{}_l{}", nm(&rtail, "w"), nm(&rtail, "l"))),
        Some(&bars)
    );
}

#[test]
fn a_missing_device_view_is_refused() {
    let (dir, _, _, _) = built_core("core-missing");
    let core = MixerCore::new(GilbertCell::default(), BiasDesign::default()).unwrap();
    let request = mixer_layout::core_devices(&core)
        .unwrap()
        .into_iter()
        .find(|r| r.pcell == "cmim")
        .unwrap();
    fs::remove_file(dir.join(format!("{}.gds", request.name))).unwrap();
    let cell = GilbertCell::default();
    let gilbert = cell.layout(&dir, &limits(), &loads()).unwrap();
    let tail = mixer_tail::TailCell::new(&core.netlist().unwrap(), &cell)
        .unwrap()
        .layout(&dir, &limits(), &loads())
        .unwrap();
    let (bias_library, routed) = stand_in_bias();
    let bias = mixer_layout::BiasCell {
        library: &bias_library,
        routed: &routed,
    };
    let block = common::sized_block(&dir, core);
    let error = mixer_layout::layout(&block, &dir, &gilbert, &tail, &bias, &limits(), &loads())
        .err()
        .expect("a missing capacitor view must fail");
    assert!(error.to_string().contains(&request.name), "{error}");
}

/// Whether the largest current of either end of xrquad_bottom in `table` stays within what the
/// resistor is sized for.
fn divider_within(table: &Currents) -> bool {
    ["a", "b"].iter().all(|pin| {
        table
            .largest("xrquad_bottom", pin)
            .is_some_and(|current| current <= mixer::QUAD_DIVIDER_CURRENT)
    })
}

#[test]
fn the_quad_divider_stays_within_the_current_it_is_sized_for() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../data/bias_currents.txt");
    let table = Currents::load(&path).unwrap();
    let largest = table.largest("xrquad_bottom", "a").unwrap();
    assert!((largest - 1.2035e-3).abs() < 1e-9, "{largest}");
    assert!(divider_within(&table));

    // a table just past the figure, or without the resistor, is caught
    let head = "# written by data/bias_currents.py for the test\n# instance pin largest a\n";
    let past = mixer::QUAD_DIVIDER_CURRENT * (1.0 + 1e-6);
    let under = mixer::QUAD_DIVIDER_CURRENT * (1.0 - 1e-6);
    for (a, b, within) in [
        (under, under, true),
        (past, under, false),
        (under, past, false),
    ] {
        let text = format!("{head}xrquad_bottom a {a:e} {a:e}\nxrquad_bottom b {b:e} {b:e}\n");
        assert_eq!(divider_within(&Currents::parse(&text).unwrap()), within);
    }
    let other = format!("{head}xrquad_top a {under:e} {under:e}\n");
    assert!(!divider_within(&Currents::parse(&other).unwrap()));
}
