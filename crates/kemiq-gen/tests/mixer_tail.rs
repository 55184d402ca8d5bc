use std::fs;
use std::path::{Path, PathBuf};

use gds21::{GdsElement, GdsLibrary, GdsStruct, GdsUnits};
use kemiq_check::current::{check, Report};
use kemiq_eq::electromigration::derating;
use kemiq_gen::gilbert::{self, BranchLoads, GilbertCell};
use kemiq_gen::mixer::{BiasDesign, MixerCore};
use kemiq_gen::mixer_tail::{holds, instances, TailCell, CELL, PORTS};
use kemiq_gen::GenError;
use kemiq_layout::branch::Branch;
use kemiq_layout::geom::Rect;
use kemiq_layout::layers::{self, Layer, METAL1};
use kemiq_layout::primitives::Rppd;
use kemiq_layout::rules::Conductor;

mod common;
use common::{every_section_drawn, limits, loads, rect, run_dir, section, stand_in_npn};

fn core_netlist() -> String {
    MixerCore::new(GilbertCell::default(), BiasDesign::default())
        .unwrap()
        .netlist()
        .unwrap()
}

fn tail() -> TailCell {
    TailCell::new(&core_netlist(), &GilbertCell::default()).unwrap()
}

fn refusal(core: &str) -> String {
    match TailCell::new(core, &GilbertCell::default()) {
        Ok(_) => panic!("a bad core was accepted"),
        Err(error) => {
            assert!(matches!(error, GenError::Param(_)), "{error}");
            error.to_string()
        }
    }
}

/// The core's netlist with the line of `instance` given by `edit`.
fn edited(instance: &str, edit: impl Fn(&str) -> Option<String>) -> String {
    core_netlist()
        .lines()
        .filter_map(|line| {
            if line.split_whitespace().next() == Some(instance) {
                edit(line)
            } else {
                Some(line.to_string())
            }
        })
        .map(|line| format!("{line}\n"))
        .collect()
}

/// Stand-in for the kit's rppd PCell with w = 2 um and a bar `length` nm long: the poly bar,
/// and a contact bar under a Metal1 end at each head, where the PCell draws them.
fn stand_in_rppd(name: &str, length: i32) -> GdsLibrary {
    let poly = Layer {
        number: 5,
        datatype: 0,
    };
    let block = Layer {
        number: 28,
        datatype: 0,
    };
    let mut cell = GdsStruct::new(name);
    cell.elems = vec![
        rect(poly, Rect::new(0, -430, 2000, length + 430)),
        rect(block, Rect::new(-200, 0, 2200, length)),
        rect(METAL1.drawing, Rect::new(20, -430, 1980, -130)),
        rect(
            METAL1.drawing,
            Rect::new(20, length + 130, 1980, length + 430),
        ),
        rect(layers::CONT, Rect::new(70, -360, 1930, -200)),
        rect(
            layers::CONT,
            Rect::new(70, length + 200, 1930, length + 360),
        ),
    ];
    let mut library = GdsLibrary::new("devices");
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(cell);
    library
}

/// The tail cell laid out over stand-in devices in a fresh folder, its branches and the check
/// of them on the written GDS.
fn tail_check(test: &str) -> (TailCell, Vec<Branch>, Report, PathBuf, PathBuf) {
    tail_check_at(test, &loads())
}

/// As `tail_check`, for `loads`.
fn tail_check_at(
    test: &str,
    loads: &BranchLoads,
) -> (TailCell, Vec<Branch>, Report, PathBuf, PathBuf) {
    let dir = run_dir(test);
    let cell = tail();
    stand_in_npn(&["C", "B", "E"])
        .save(dir.join("npn13G2_nx10.gds"))
        .unwrap();
    let name = cell.resistor_name();
    assert_eq!(name, "rppd_w2000_l3435");
    stand_in_rppd(&name, 3435)
        .save(dir.join(format!("{name}.gds")))
        .unwrap();
    let gds = dir.join(format!("{CELL}.gds"));
    cell.layout(&dir, &limits(), loads)
        .unwrap()
        .library
        .save(&gds)
        .unwrap();
    let branches = cell.branches(&dir, &limits(), loads).unwrap();
    let report = check(&gds, CELL, &limits(), &branches).unwrap();
    (cell, branches, report, gds, dir)
}

fn find<'a>(branches: &'a [Branch], name: &str) -> &'a Branch {
    branches
        .iter()
        .find(|b| b.name == name)
        .unwrap_or_else(|| panic!("no branch {name}"))
}

#[test]
fn ports_and_device_lines_follow_the_core() {
    let core = core_netlist();
    let netlist = tail().netlist();
    let lines: Vec<&str> = netlist.lines().collect();
    assert_eq!(
        lines[1],
        format!(".subckt {CELL} tail_0 tail_90 bp bn tail_base vss")
    );
    assert_eq!(PORTS.join(" "), "tail_0 tail_90 bp bn tail_base vss");
    assert_eq!(lines[12], format!(".ends {CELL}"));
    assert_eq!(lines.len(), 13);
    assert_eq!(
        instances(),
        [
            "xqsel0_1",
            "xqsel0_2",
            "xqsel0_3",
            "xqsel90_1",
            "xqsel90_2",
            "xqsel90_3",
            "xqtail_1",
            "xqtail_2",
            "xqtail_3",
            "xrtail",
        ]
    );
    assert!(instances().into_iter().all(holds));
    for other in ["xqsel0_4", "xqtail_", "xrtail_1", "xg0", "qtail_1"] {
        assert!(!holds(other), "{other}");
    }
    for (line, instance) in lines[2..12].iter().zip(instances()) {
        let in_core = core
            .lines()
            .find(|l| l.split_whitespace().next() == Some(instance))
            .unwrap();
        assert_eq!(*line, in_core);
    }
    let nets = |instance: &str| -> String {
        let line = lines
            .iter()
            .find(|l| l.starts_with(&format!("{instance} ")))
            .unwrap();
        line.split_whitespace()
            .skip(1)
            .take(4)
            .collect::<Vec<_>>()
            .join(" ")
    };
    assert_eq!(nets("xqsel0_1"), "tail_0 bp sel vss");
    assert_eq!(nets("xqsel90_3"), "tail_90 bn sel vss");
    assert_eq!(nets("xqtail_2"), "sel tail_base tail_emitter vss");
    assert_eq!(
        lines[11],
        "xrtail tail_emitter vss vss rppd w=2u l=3.435u m=24"
    );
    assert_eq!(tail().resistor_bars(), 24);
}

#[test]
fn core_without_rtail_or_with_another_npn_is_refused() {
    let error = refusal(&edited("xrtail", |_| None));
    assert!(error.contains("the core has no xrtail"), "{error}");
    let error = refusal(&edited("xqtail_2", |_| None));
    assert!(error.contains("the core has no xqtail_2"), "{error}");

    let error = refusal(&edited("xqsel0_2", |l| Some(l.replace("Nx=10", "Nx=8"))));
    assert!(
        error.contains("xqsel0_2") && error.contains("Nx=8"),
        "{error}"
    );
    let error = refusal(&edited("xqtail_1", |l| {
        Some(l.replace("npn13G2", "pnpMPA"))
    }));
    assert!(error.contains("xqtail_1"), "{error}");
    let error = refusal(&edited("xqsel90_1", |l| Some(l.replace(" bn ", " bp "))));
    assert!(
        error.contains("expected xqsel90_1 tail_90 bn sel"),
        "{error}"
    );

    let nx10 = kemiq_layout::npn::Npn13G2::new(10).unwrap();
    let four = GilbertCell::with_devices(15e-3, (nx10, 2), (nx10, 4)).unwrap();
    let error = TailCell::new(&core_netlist(), &four)
        .unwrap_err()
        .to_string();
    assert!(error.contains("4 data devices"), "{error}");
}

#[test]
fn garbled_rppd_line_is_refused() {
    for (from, to, reason) in [
        ("l=3.435u", "l=3.4x5u", "l=3.4x5u is no length"),
        ("l=3.435u", "l=3.435", "l=3.435 is no length"),
        ("w=2u", "w=-2u", "w=-2u is no length"),
        ("m=24", "m=2.5", "m=2.5 is no count"),
        ("m=24", "m=0", "m=0 is no count"),
        ("m=24", "", "expected an rppd"),
        ("m=24", "m=24 $x", "expected an rppd"),
        (" rppd ", " rhigh ", "expected an rppd"),
        (
            "tail_emitter vss",
            "tail_emitter tail_base",
            "expected an rppd",
        ),
        (
            "w=2u l=3.435u",
            "l=3.435u w=2u",
            "no w in place of l=3.435u",
        ),
    ] {
        let core = edited("xrtail", |l| {
            assert!(l.contains(from), "{from} not in {l}");
            Some(l.replace(from, to))
        });
        let error = refusal(&core);
        assert!(
            error.contains("xrtail") && error.contains(reason),
            "{reason}: {error}"
        );
    }
}

#[test]
fn branches_cover_every_device_trunk_pad_and_resistor_row() {
    let (_, branches, report, _, dir) = tail_check("tail-branches");
    // by hand: 15 mA times 1.25 is 18.75 mA, a third in each device and in each resistor row
    // of 8 of the 24 bars, a hundredth in each base
    let (whole, device) = (18.75e-3, 6.25e-3);
    let close = |a: f64, b: f64| (a - b).abs() < 1e-12;
    for instance in &instances()[..9] {
        for (pin, current) in [("c", device), ("e", device), ("b", device / 100.0)] {
            let branch = find(&branches, &format!("{instance}.{pin}"));
            assert!(close(branch.current, current), "{}", branch.name);
        }
        let sections: Vec<&str> = find(&branches, &format!("{instance}.c"))
            .sections
            .iter()
            .map(|s| s.label.as_str())
            .collect();
        assert_eq!(sections[0], "contact bars");
        assert_eq!(sections.last(), Some(&"TopVia2"));
        let base = find(&branches, &format!("{instance}.b"));
        assert_eq!(base.sections.last().unwrap().label, "stub Via1");
    }
    assert_eq!(find(&branches, "xqsel0_1.c").net, "tail_0");
    assert_eq!(find(&branches, "xqsel90_2.e").net, "sel");
    assert_eq!(find(&branches, "xqtail_3.e").net, "tail_emitter");

    // the whole tail on each trunk, the vss column and each collector pad, a row's share on
    // its bars, the base current of three devices on each track
    for name in [
        "tail_0 trunk",
        "tail_90 trunk",
        "sel below",
        "sel gap",
        "tail_emitter trunk",
        "vss column",
        "tail_0 pad",
        "tail_90 pad",
    ] {
        assert!(close(find(&branches, name).current, whole), "{name}");
    }
    for row in 1..=3 {
        for (bar, via) in [("emitter", "pad TopVia2"), ("vss", "vss TopVia2")] {
            let branch = find(&branches, &format!("xrtail row {row} {bar} bar"));
            assert!(close(branch.current, whole / 3.0), "{}", branch.name);
            let labels: Vec<&str> = branch.sections.iter().map(|s| s.label.as_str()).collect();
            assert_eq!(labels, ["bar", via], "{}", branch.name);
        }
    }
    for pad in ["tail_0 pad", "tail_90 pad"] {
        let labels: Vec<&str> = find(&branches, pad)
            .sections
            .iter()
            .map(|s| s.label.as_str())
            .collect();
        assert_eq!(labels, ["pad", "pad TopVia2"], "{pad}");
    }
    for net in ["bp", "bn", "tail_base"] {
        let track = find(&branches, &format!("{net} track"));
        assert!(close(track.current, whole / 100.0), "{net}");
    }
    let heads: Vec<&Branch> = branches
        .iter()
        .filter(|b| b.name.contains(" upper ") || b.name.contains(" lower "))
        .collect();
    assert_eq!(heads.len(), 48);
    for row in 1..=3 {
        let prefix = format!("xrtail row {row} ");
        assert_eq!(
            heads.iter().filter(|h| h.name.starts_with(&prefix)).count(),
            16
        );
    }
    for head in heads {
        assert!(close(head.current, whole / 24.0), "{}", head.name);
        assert_eq!(head.sections[0].label, "contact bar");
    }
    assert_eq!(branches.len(), 27 + 6 + 3 + 2 + 48 + 6);

    every_section_drawn(&report);
    let figure = |branch: &str, name: &str| section(&report, branch, name);
    assert_eq!(figure("xrtail row 1 upper 1", "contact bar").drawn, 5.0);
    assert_eq!(figure("xqtail_1.c", "contact bars").drawn, 50.0);
    assert_eq!(figure("xqtail_1.e", "TopVia2").drawn, 2.0);
    assert_eq!(
        figure("xrtail row 3 lower 8", "contact bar").heated_by,
        "die"
    );
    assert_eq!(figure("tail_0 pad", "pad TopVia2").drawn, 6.0);
    assert!(report.verdict().is_ok(), "{:?}", report.verdict());
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn emitter_trunk_by_hand() {
    let (_, _, report, _, dir) = tail_check("tail-hand");
    // under xqtail_3: 125 °C + 1429.2 K/W x 6.25 mA x 0.7 V = 131.25 °C, derating
    // exp(4641.8 K (1/404.40 K - 1/378.15 K)) = 0.4507
    // TopMetal2: 18.75 mA / (16 mA/um x 0.4507) = 2.600 um
    // drawn for two TopVia2 across a bar (6.25 mA / (10 mA x 0.4507) = 1.39), 0.9 um at
    // 1.96 um pitch with 0.5 um enclosure each side: 3.86 um, so a margin of
    // 3.86 x 16 x 0.4507 / 18.75 - 1 = 48.5 %
    let trunk = report
        .sections()
        .iter()
        .find(|r| r.branch == "tail_emitter trunk")
        .unwrap();
    assert_eq!(trunk.heated_by, "xqtail_3");
    assert!(
        (trunk.temperature - 131.25).abs() < 0.01,
        "{}",
        trunk.temperature
    );
    assert!((trunk.derating - 0.4507).abs() < 2e-4, "{}", trunk.derating);
    assert!((trunk.needed - 2.600).abs() < 0.001, "{}", trunk.needed);
    assert!((trunk.drawn - 3.86).abs() < 1e-9, "{}", trunk.drawn);
    assert!((trunk.margin() - 0.485).abs() < 0.001, "{}", trunk.margin());
    fs::remove_dir_all(dir).unwrap();
}

/// The check of `branches` on `gds` with the branch `name` at `current`.
fn with_current(gds: &Path, branches: &[Branch], name: &str, current: f64) -> Report {
    let mut scaled = branches.to_vec();
    scaled
        .iter_mut()
        .filter(|b| b.name == name)
        .for_each(|b| b.current = current);
    check(gds, CELL, &limits(), &scaled).unwrap()
}

#[test]
fn current_just_past_a_section_fails() {
    let (_, branches, report, gds, dir) = tail_check("tail-past");
    for (name, layer) in [
        ("tail_emitter trunk", "TopMetal2"),
        ("xrtail row 2 upper 7", "Cont"),
        ("xrtail row 1 emitter bar", "TopVia2"),
        ("xqsel0_2.c", "Cont"),
    ] {
        let capacity = report
            .sections()
            .iter()
            .filter(|r| r.branch == name)
            .map(|r| r.capacity)
            .fold(f64::INFINITY, f64::min);
        let at = with_current(&gds, &branches, name, capacity);
        assert!(at.verdict().is_ok(), "{}", at.table());
        let past = with_current(&gds, &branches, name, capacity * 1.001);
        let error = past.verdict().unwrap_err().to_string();
        assert!(error.contains("1 of") && error.contains(name), "{error}");
        assert!(error.contains(&format!("on {layer}")), "{error}");
    }
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn missing_resistor_view_fails() {
    let dir = run_dir("tail-missing");
    stand_in_npn(&["C", "B", "E"])
        .save(dir.join("npn13G2_nx10.gds"))
        .unwrap();
    let cell = tail();
    for error in [
        cell.branches(&dir, &limits(), &loads())
            .unwrap_err()
            .to_string(),
        cell.layout(&dir, &limits(), &loads())
            .err()
            .expect("a layout without the rppd view")
            .to_string(),
    ] {
        assert!(
            error.contains("rppd_w2000_l3435.gds") && error.contains("missing"),
            "{error}"
        );
    }

    // a view with one Metal1 end
    let mut library = stand_in_rppd("rppd_w2000_l3435", 3435);
    library.structs[0]
        .elems
        .retain(|e| !matches!(e, GdsElement::GdsBoundary(b) if b.layer == METAL1.drawing.number && b.xy[0].y > 0));
    library.save(dir.join("rppd_w2000_l3435.gds")).unwrap();
    let error = cell
        .branches(&dir, &limits(), &loads())
        .unwrap_err()
        .to_string();
    assert!(error.contains("1 Metal1 ends"), "{error}");
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn the_tail_resistor_is_sized_at_the_factor_that_judges_it() {
    // kemiq mixer sizes xrtail at gilbert::TAIL_FACTOR, and the tail cell is judged at the
    // factor of its loads, which BranchLoads::new takes from it
    let cell = GilbertCell::default();
    assert_eq!(loads().tail_factor, gilbert::TAIL_FACTOR);
    let whole = cell.tail_current() * loads().tail_factor;
    let sized = Rppd::for_ohms_carrying(BiasDesign::default().tail_emitter, whole).unwrap();
    assert_eq!((tail().resistor_bars(), sized.segments), (24, 24));

    // five contacts of 0.3 mA a head, derated to 125 C, carry 0.8097 mA, so the 24 bars hold
    // 19.43 mA, a factor of 1.2955 over 15 mA; a check at any larger factor fails the heads
    let per_head = 5.0 * limits().rating(Conductor::Cont).value * derating(125.0).unwrap();
    let most = 24.0 * per_head / cell.tail_current();
    assert!((most - 1.2955).abs() < 5e-5, "{most}");
    for (scale, short) in [(1.0 + 1e-6, true), (1.0 - 1e-6, false)] {
        let loads = BranchLoads {
            tail_factor: most * scale,
            ..loads()
        };
        let (_, _, report, _, dir) = tail_check_at(&format!("tail-factor-{short}"), &loads);
        let head = section(&report, "xrtail row 1 upper 1", "contact bar");
        assert_eq!(!head.passes(), short, "{scale}");
        assert_eq!(report.verdict().is_err(), short, "{scale}");
        fs::remove_dir_all(dir).unwrap();
    }
}
