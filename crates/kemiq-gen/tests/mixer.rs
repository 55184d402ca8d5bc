use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

use kemiq_gen::gilbert::{GilbertCell, PORTS as GILBERT_PORTS};
use kemiq_gen::mixer::{BiasDesign, Mixer, MixerCore, PORTS, QUAD_DIVIDER_CURRENT, SPIRAL_PORTS};
use kemiq_layout::primitives::Rppd;
use kemiq_spiral::deck;

mod common;
use common::run_dir;

fn core() -> MixerCore {
    MixerCore::new(GilbertCell::default(), BiasDesign::default()).expect("the design values")
}

fn subckt_ports(netlist: &str) -> Vec<String> {
    netlist
        .lines()
        .find(|l| l.starts_with(".subckt"))
        .expect("a .subckt line")
        .split_whitespace()
        .skip(2)
        .map(str::to_string)
        .collect()
}

/// Instances of npn13G2 as (name, collector, base, emitter, Nx).
fn npns(netlist: &str) -> Vec<(String, String, String, String, String)> {
    netlist
        .lines()
        .filter(|l| l.contains(" npn13G2 "))
        .map(|l| {
            let w: Vec<&str> = l.split_whitespace().collect();
            (
                w[0].to_string(),
                w[1].to_string(),
                w[2].to_string(),
                w[3].to_string(),
                w[6].to_string(),
            )
        })
        .collect()
}

#[test]
fn port_order_of_the_core_and_the_block() {
    let core = core();
    let text = core.netlist().unwrap();
    let mut expected: Vec<&str> = PORTS.to_vec();
    expected.extend(SPIRAL_PORTS);
    assert_eq!(subckt_ports(&text), expected);
    assert_eq!(
        PORTS,
        [
            "vcc", "vss", "en", "lo0", "lo180", "lo90", "lo270", "a0p", "a0n", "a90p", "a90n",
            "bp", "bn", "outp", "outn"
        ]
    );
    assert!(text.trim_end().ends_with(".ends kemiq_mixer_core"));

    // each Gilbert cell on its own LO pair, data pair and tails, in the cell's port order
    assert_eq!(
        GILBERT_PORTS,
        ["outp", "outn", "lop", "lon", "ap", "an", "t1", "t2", "tail", "vss"]
    );
    for (cell, lop, a) in [("0", "lop_0", "a0p"), ("90", "lop_90", "a90p")] {
        let line = text
            .lines()
            .find(|l| l.starts_with(&format!("xg{cell} ")))
            .unwrap_or_else(|| panic!("no xg{cell}"));
        let words: Vec<&str> = line.split_whitespace().collect();
        assert_eq!(words[1..3], ["outp", "outn"]);
        assert_eq!(words[3], lop);
        assert_eq!(words[5], a);
        assert_eq!(words[7], format!("t1_{cell}"));
        assert_eq!(words[9], format!("tail_{cell}"));
        assert_eq!(words[11], "kemiq_gilbert");
    }
    // lo0 and lo90 reach their quad bases through the coupling capacitors
    assert!(text.contains("xcc_lo0 lo0 lop_0 cap_cmim"));
    assert!(text.contains("xcc_lo270 lo270 lon_90 cap_cmim"));
}

#[test]
fn device_sizes_follow_the_gilbert_cell() {
    let core = core();
    let text = core.netlist().unwrap();
    let devices = npns(&text);
    let count = |prefix: &str| devices.iter().filter(|d| d.0.starts_with(prefix)).count();
    let data = core.gilbert().data_devices() as usize;
    assert_eq!(data, 3);
    assert_eq!(count("xqtail_"), data);
    assert_eq!(count("xqsel0_"), data);
    assert_eq!(count("xqsel90_"), data);
    for d in &devices {
        let expected = if d.0.starts_with("xqtail_") || d.0.starts_with("xqsel") {
            "Nx=10"
        } else if d.0.starts_with("xqwide") {
            "Nx=8"
        } else {
            "Nx=1"
        };
        assert_eq!(d.4, expected, "{}", d.0);
    }
    // the cell-select devices steer the tail into one cell each
    assert!(devices
        .iter()
        .filter(|d| d.0.starts_with("xqsel0_"))
        .all(|d| (d.1.as_str(), d.2.as_str(), d.3.as_str()) == ("tail_0", "bp", "sel")));
    assert!(devices
        .iter()
        .filter(|d| d.0.starts_with("xqsel90_"))
        .all(|d| (d.1.as_str(), d.2.as_str(), d.3.as_str()) == ("tail_90", "bn", "sel")));
    // every thick-oxide NMOS has its body on vss, every PMOS on its source
    for line in text.lines().filter(|l| l.contains("sg13_hv_")) {
        let w: Vec<&str> = line.split_whitespace().collect();
        if line.contains("sg13_hv_nmos") {
            assert_eq!(w[4], "vss", "{line}");
        } else {
            assert_eq!(w[3], w[4], "{line}");
        }
    }
}

#[test]
fn the_quad_divider_is_shaped_for_its_current() {
    let text = core().netlist().unwrap();
    let line = |name: &str| {
        text.lines()
            .find(|l| l.starts_with(&format!("{name} ")))
            .unwrap_or_else(|| panic!("no {name}"))
            .to_string()
    };
    assert!(line("xmquad").ends_with("sg13_hv_nmos w=20u l=0.45u ng=8"));

    // two bars in parallel at the divider's value, each within its rating at 1.3 mA
    let bottom = line("xrquad_bottom");
    assert!(bottom.ends_with("rppd w=2u l=48.335u m=2"), "{bottom}");
    let rppd = Rppd {
        width: 2.0,
        length: 48.335,
        segments: 2,
    };
    let quad_bottom = BiasDesign::default().quad_bottom;
    assert!(
        (rppd.ohms() / quad_bottom - 1.0).abs() < 1e-3,
        "{}",
        rppd.ohms()
    );
    assert_eq!(
        Rppd::for_ohms_carrying(quad_bottom, QUAD_DIVIDER_CURRENT).unwrap(),
        rppd
    );
}

#[test]
fn bias_value_just_past_a_kit_limit_is_refused() {
    let cell = GilbertCell::default();
    let refused = |change: fn(&mut BiasDesign)| {
        let mut bias = BiasDesign::default();
        change(&mut bias);
        MixerCore::new(cell, bias).unwrap_err().to_string()
    };
    // a 200 um cap_cmim holds 60.6 pF; the fault's 60 pF still fits
    let bias = BiasDesign {
        decoupling: 60e-12,
        ..BiasDesign::default()
    };
    assert!(MixerCore::new(cell, bias).is_ok());
    let error = refused(|b| b.decoupling = 61e-12);
    assert!(
        error.contains("xcdecouple") && error.contains("cap_cmim"),
        "{error}"
    );
    // a 0.5 um rppd is at most 400 um long, about 205.6 kohm
    let bias = BiasDesign {
        start: 205e3,
        ..BiasDesign::default()
    };
    assert!(MixerCore::new(cell, bias).is_ok());
    let error = refused(|b| b.start = 206e3);
    assert!(error.contains("xrstart"), "{error}");
    for error in [
        refused(|b| b.ptat = 0.0),
        refused(|b| b.filter = -500.0),
        refused(|b| b.lo_coupling = f64::NAN),
    ] {
        assert!(error.contains("refused"), "{error}");
    }
}

fn sized_block(test: &str) -> (Mixer, PathBuf) {
    let run = run_dir(test);
    (common::sized_block(&run, core()), run)
}

#[test]
fn spirals_carry_the_deck_diameter_and_no_dc_joins_the_tails() {
    let (block, run) = sized_block("mixer-spirals");
    let text = block.netlist();
    assert_eq!(subckt_ports(&text), PORTS);
    let core_line = text.lines().find(|l| l.starts_with("xcore ")).unwrap();
    let words: Vec<&str> = core_line.split_whitespace().collect();
    assert_eq!(words[1..words.len() - 1], MixerCore::ports()[..]);

    assert_eq!(block.inductors().len(), 6);
    for inductor in block.inductors() {
        let measured = deck::measured_diameter_nm(&inductor.geometry).unwrap();
        assert_eq!(inductor.measured_diameter_nm, measured, "{}", inductor.name);
        let d = format!(
            "d={}u",
            kemiq_gen::spiral::microns(measured).trim_end_matches('u')
        );
        let line = text
            .lines()
            .find(|l| l.starts_with(&format!("x{} ", inductor.name)))
            .unwrap();
        assert!(line.contains(&d), "{line} lacks {d}");
        let device = if inductor.name == "lload" {
            " inductor3 "
        } else {
            " inductor "
        };
        assert!(inductor.plate > 0.0, "{}", inductor.name);
        assert!(line.contains(device), "{line}");
        assert!(line.ends_with(" lscale={lscale}"), "{line}");
    }
    let ends = |name: &str| {
        let line = text
            .lines()
            .find(|l| l.starts_with(&format!("x{name} ")))
            .unwrap();
        let w: Vec<&str> = line.split_whitespace().collect();
        (w[1].to_string(), w[2].to_string())
    };
    // the tuned load's terminals LA LC LB on outp, vcc and outn
    let tuned = text.lines().find(|l| l.starts_with("xlload ")).unwrap();
    let words: Vec<&str> = tuned.split_whitespace().collect();
    assert_eq!(words[1..5], ["outp", "vcc", "outn", "vss"], "{tuned}");
    // the inductor2 across the outputs carries no DC
    let across = text.lines().find(|l| l.starts_with("xlacross ")).unwrap();
    let words: Vec<&str> = across.split_whitespace().collect();
    assert_eq!(words[1..5], ["outp", "outn", "vss", "inductor"], "{across}");

    // the study's netlist adds each spiral's plate at its terminals and nothing else
    let plated = block.netlist_with_plates();
    let mut plates = 0.0;
    for inductor in block.inductors() {
        let shares: &[f64] = if inductor.nodes.len() == 3 {
            &[0.25, 0.5, 0.25]
        } else {
            &[0.5, 0.5]
        };
        for (node, share) in inductor.nodes.iter().zip(shares) {
            let name = format!("cplate_{}_{node} {node} vss ", inductor.name);
            let line = plated.lines().find(|l| l.starts_with(&name)).unwrap();
            let value: f64 = line.split_whitespace().last().unwrap().parse().unwrap();
            assert!(
                (value / (share * inductor.plate) - 1.0).abs() < 1e-12,
                "{line}"
            );
            plates += value;
        }
    }
    let total: f64 = block.inductors().iter().map(|i| i.plate).sum();
    assert!((plates / total - 1.0).abs() < 1e-12);
    let bare: Vec<&str> = plated
        .lines()
        .filter(|l| !l.starts_with("cplate_"))
        .skip(1)
        .collect();
    assert_eq!(bare, text.lines().skip(1).collect::<Vec<_>>());
    // each even-mode inductor ends on a node of its own, so no DC path joins t1 and t2
    let far: Vec<String> = ["leven1_0", "leven2_0", "leven1_90", "leven2_90"]
        .iter()
        .map(|n| ends(n).1)
        .collect();
    let unique: BTreeSet<&String> = far.iter().collect();
    assert_eq!(unique.len(), 4, "{far:?}");
    for node in &far {
        assert_eq!(text.matches(&format!(" {node} ")).count(), 2, "{node}");
    }
    std::fs::remove_dir_all(run).unwrap();
}

type Pairs = BTreeSet<(String, String)>;

/// (emitter, base) and (collector, emitter) of every npn13G2 in the block, named as the
/// supply bench probes them.
fn junctions(core: &MixerCore) -> (Pairs, Pairs) {
    let text = core.netlist().unwrap();
    let name = |net: &str| -> String {
        if net == "vss" {
            "0".into()
        } else if PORTS.contains(&net) {
            net.into()
        } else if SPIRAL_PORTS.contains(&net) {
            format!("xdut.{net}")
        } else {
            format!("xdut.xcore.{net}")
        }
    };
    let mut pairs = BTreeSet::new();
    let mut across = BTreeSet::new();
    for (_, collector, base, emitter, _) in npns(&text) {
        pairs.insert((name(&emitter), name(&base)));
        across.insert((name(&collector), name(&emitter)));
    }
    // the Gilbert cells, through their port maps
    let cell = GilbertCell::default().netlist();
    for line in text.lines().filter(|l| l.ends_with(" kemiq_gilbert")) {
        let actual: Vec<&str> = line.split_whitespace().skip(1).collect();
        let map = |port: &str| {
            let index = GILBERT_PORTS.iter().position(|p| *p == port).unwrap();
            name(actual[index])
        };
        for (_, collector, base, emitter, _) in npns(&cell) {
            pairs.insert((map(&emitter), map(&base)));
            across.insert((map(&collector), map(&emitter)));
        }
    }
    (pairs, across)
}

/// The (plus, minus) nets of each `let NAME[k] = ...` line of the bench.
fn bench_pairs(path: &Path, vector: &str) -> Pairs {
    let text = std::fs::read_to_string(path).unwrap();
    let mut pairs = BTreeSet::new();
    for line in text
        .lines()
        .filter(|l| l.starts_with(&format!("let {vector}[")))
    {
        let expression = line
            .split_once(" = ")
            .unwrap_or_else(|| panic!("garbled: {line}"))
            .1;
        let expression = match expression.strip_prefix("vecmax(") {
            Some(inner) => inner
                .strip_suffix(')')
                .unwrap_or_else(|| panic!("garbled: {line}")),
            None => expression,
        };
        let probe = |term: &str| {
            term.trim()
                .trim_start_matches('-')
                .trim_start_matches("v(")
                .trim_end_matches(')')
                .to_string()
        };
        let pair = match expression.split_once(" - ") {
            Some((plus, minus)) => (probe(plus), probe(minus)),
            None if expression.starts_with('-') => ("0".to_string(), probe(expression)),
            None => (probe(expression), "0".to_string()),
        };
        pairs.insert(pair);
    }
    pairs
}

#[test]
fn supply_bench_probes_every_base_emitter_junction() {
    let bench = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../benches/supply.sp");
    let (junctions, across) = junctions(&core());
    for (vector, drawn) in [("veb", junctions), ("vce", across)] {
        let probed = bench_pairs(&bench, vector);
        let missing: Vec<_> = drawn.difference(&probed).collect();
        let extra: Vec<_> = probed.difference(&drawn).collect();
        assert!(missing.is_empty(), "{vector} not probed: {missing:?}");
        assert!(extra.is_empty(), "{vector} probed but not drawn: {extra:?}");
        assert_eq!(probed.len(), 24, "{vector}");
    }
}

#[test]
fn supply_bench_counts_every_dc_input() {
    let text = std::fs::read_to_string(
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../../benches/supply.sp"),
    )
    .unwrap();
    let sum = text
        .lines()
        .find(|l| l.starts_with("let ion = "))
        .expect("the enabled current");
    // every source that holds a block port at a DC level, the LO sources aside, which reach
    // the block through its coupling capacitors and have no DC component
    let sources: Vec<&str> = text
        .lines()
        .filter(|l| l.starts_with('v') && !l.starts_with("vlo"))
        .filter_map(|l| l.split_whitespace().next())
        .collect();
    assert_eq!(sources.len(), 8, "{sources:?}");
    for source in sources {
        assert!(
            sum.contains(&format!("i({source})")),
            "{source} is not counted"
        );
    }
    let off = text.lines().find(|l| l.starts_with("let ioff = ")).unwrap();
    assert_eq!(
        off.trim_start_matches("let ioff = 1e6*"),
        sum.trim_start_matches("let ion = 1000*")
    );
}

#[test]
fn state_benches_probe_the_conducting_pair_of_each_state() {
    let cell = GilbertCell::default();
    let devices = npns(&cell.netlist());
    // the data device that a positive or negative A turns on, and every device of the quad
    // transistors on its collector
    let conducting = |sign: char| {
        let base = if sign == '+' { "ap" } else { "an" };
        let data = devices.iter().find(|d| d.2 == base).unwrap();
        let tail = data.1.clone();
        let quad = |output: &str| -> Vec<String> {
            let first = devices
                .iter()
                .find(|d| d.1 == output && d.3 == tail)
                .unwrap();
            let transistor = format!("{}_", first.0.split('_').next().unwrap());
            devices
                .iter()
                .filter(|d| d.0.starts_with(&transistor))
                .map(|d| d.0.clone())
                .collect()
        };
        let (plus, minus) = (quad("outp"), quad("outn"));
        (tail, plus, minus)
    };
    let sum = |cell_name: &str, names: &[String]| -> String {
        names
            .iter()
            .map(|name| format!("@q.xdut.xcore.xg{cell_name}.{name}.qnpn13g2[ic]"))
            .collect::<Vec<_>>()
            .join(" + ")
    };
    for bench in ["states.sp", "leak.sp"] {
        let text = std::fs::read_to_string(
            Path::new(env!("CARGO_MANIFEST_DIR"))
                .join("../../benches")
                .join(bench),
        )
        .unwrap();
        let lines = |prefix: &str| -> Vec<String> {
            text.lines()
                .filter(|l| l.starts_with(prefix))
                .map(str::to_string)
                .collect()
        };
        let (vce, ic_a, ic_b) = (
            lines("let vce_a = "),
            lines("let ic_a = "),
            lines("let ic_b = "),
        );
        assert_eq!((vce.len(), ic_a.len(), ic_b.len()), (4, 4, 4), "{bench}");
        for (k, (cell_name, sign)) in [("0", '+'), ("90", '+'), ("0", '-'), ("90", '-')]
            .into_iter()
            .enumerate()
        {
            let (tail, plus, minus) = conducting(sign);
            assert_eq!(plus.len(), cell.quad_devices() as usize);
            assert_eq!(minus.len(), cell.quad_devices() as usize);
            assert_eq!(
                vce[k],
                format!("let vce_a = v(outp) - v(xdut.{tail}_{cell_name})"),
                "{bench}"
            );
            assert_eq!(
                ic_a[k],
                format!("let ic_a = {}", sum(cell_name, &plus)),
                "{bench}"
            );
            assert_eq!(
                ic_b[k],
                format!("let ic_b = {}", sum(cell_name, &minus)),
                "{bench}"
            );
            // every summed device is saved
            for name in plus.iter().chain(&minus) {
                let probe = format!("@q.xdut.xcore.xg{cell_name}.{name}.qnpn13g2[ic]");
                assert!(
                    text.lines()
                        .any(|l| l.starts_with("save ") && l.contains(&probe)),
                    "{bench} does not save {probe}"
                );
            }
        }
    }
}
