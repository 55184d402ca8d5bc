use std::fs;

use gds21::GdsElement;
use kemiq_check::wires::{
    check_wiring, check_wiring_layout, judge_wiring, NetPath, Outcome, Pairing, Piece, Wiring,
    WiringReport, LIMIT_FRACTION, WHOLE_FRACTION,
};
use kemiq_gen::gilbert::GilbertCell;
use kemiq_gen::mixer;
use kemiq_gen::mixer_layout::{LEAD_WIDTH, TRUNK_WIDTH};
use kemiq_gen::mixer_wires::{self, BOTH_CELLS, BOTH_OUTPUTS, DEVICE_GROUPS};
use kemiq_layout::flat::FlatLayout;
use kemiq_layout::geom::Rect;
use kemiq_layout::layers::{self, METAL5, TOPMETAL1, TOPMETAL2};
use kemiq_layout::rules::Conductor;
use kemiq_spiral::mutual::{filament_mutual, Filament};
use kemiq_spiral::stack::Process;

mod common;
use common::{built_core, flat, limits, loads, rect, run_dir, stack};

const TUNED_LOAD: f64 = 120e-12;

fn path<'a>(wiring: &'a Wiring, label: &str) -> &'a NetPath {
    wiring
        .paths
        .iter()
        .find(|p| p.label() == label)
        .unwrap_or_else(|| panic!("no path {label}"))
}

#[test]
fn core_paths_run_from_every_device_group_to_its_terminal() {
    let (dir, gds, layout, wiring) = built_core("core-wires");
    let stack = Process::from_env().expect("the kit's stack").stack;

    // 16 output paths, 4 tails, the vcc feed and 4 capacitor returns
    assert_eq!(wiring.paths.len(), 25);
    let count = |kind: &str| wiring.pairings.iter().filter(|p| p.kind == kind).count();
    assert_eq!(
        (count(DEVICE_GROUPS), count(BOTH_CELLS), count(BOTH_OUTPUTS)),
        (10, 10, 8)
    );
    let ends: Vec<String> = wiring
        .paths
        .iter()
        .map(|p| format!("{} {}", p.from, p.to))
        .collect();
    for end in [
        "g0.xq1 lload.LA",
        "g90.xq4 lacross.LB",
        "g0.xq1+xq2 leven1_0.LA",
        "g90.xq3+xq4 leven2_90.LA",
        "lload.LC vcc.port",
        "cev2_90.bottom_plate cev2_90.substrate_frame",
    ] {
        assert!(ends.iter().any(|e| e == end), "{end}: {ends:?}");
    }

    // an output path starts on the cell's trunk and ends on the run over the terminal
    let outp = path(&wiring, "outp g0.xq1 lload.LA");
    let first = outp.pieces.first().unwrap();
    assert!(first.from.1 > layout.plan.gilbert_offset, "{first:?}");
    let site = layout
        .plan
        .sites
        .iter()
        .find(|s| s.name == "lload")
        .unwrap();
    let (end, pin) = (outp.pieces.last().unwrap().to, site.pins[0].unwrap());
    assert!(
        end.0 == pin.0 && (end.1 - pin.1).abs() <= LEAD_WIDTH / 2,
        "{end:?} {pin:?}"
    );
    let ret = path(&wiring, "vss cev1_0.bottom_plate cev1_0.substrate_frame");
    assert_eq!(ret.pieces[0].layer, Conductor::Metal5);

    let report = check_wiring(&gds, mixer::CORE, &stack, &wiring, TUNED_LOAD).unwrap();
    for pairing in report.pairings() {
        if pairing.kind == BOTH_OUTPUTS {
            // outn is drawn as the mirror image of outp
            assert!(
                pairing.comparison.difference() < 1e-18,
                "{}",
                pairing.comparison.summary()
            );
        }
    }
    let metal5 = &report
        .paths()
        .iter()
        .find(|p| p.path.label == ret.label())
        .unwrap()
        .path
        .pieces[0];
    assert_eq!(metal5.thickness, stack.metal5.thickness_m);

    // the tap, 7 um from the middle of the 5 um trunk to the middle of the 5 um lead, 5 um
    // wide and 3 um thick: 2e-7 H/m x 7e-6 m x [ln(2 x 7 / (5 + 3)) + 0.50049 + (5 + 3) / (3 x 7)]
    // = 1.4e-12 H x (0.55962 + 0.50049 + 0.38095) = 2.0175 pH
    let tap_length = TRUNK_WIDTH / 2 + layers::TOPMETAL2_SPACE + LEAD_WIDTH / 2;
    assert_eq!((tap_length, LEAD_WIDTH), (7_000, 5_000));
    let tap = report
        .paths()
        .iter()
        .find(|p| p.path.label == outp.label())
        .unwrap()
        .path
        .pieces
        .iter()
        .find(|r| r.piece.from.1 == 0 && r.piece.to.1 == 0)
        .expect("the tap on the middle line");
    assert_eq!((tap.length, tap.width, tap.thickness), (7e-6, 5e-6, 3e-6));
    assert!(
        (tap.inductance / 2.0175e-12 - 1.0).abs() < 0.01,
        "{}",
        tap.inductance
    );

    // a centre line moved off its lead
    let mut moved = wiring.clone();
    let lead = moved
        .paths
        .iter_mut()
        .find(|p| p.label() == outp.label())
        .unwrap();
    let last = lead.pieces.last_mut().unwrap();
    let shift = 2 * LEAD_WIDTH;
    *last = Piece::new(
        last.layer,
        (last.from.0, last.from.1 - shift),
        (last.to.0, last.to.1 - shift),
    );
    let previous = lead.pieces.len() - 2;
    let turn = lead.pieces[previous];
    lead.pieces[previous] = Piece::new(turn.layer, turn.from, (turn.to.0, turn.to.1 - shift));
    let flat = FlatLayout::load_outlined(&gds, mixer::CORE).unwrap();
    let message = check_wiring_layout(&flat, &stack, &moved, TUNED_LOAD)
        .unwrap_err()
        .to_string();
    assert!(
        message.contains(&outp.label()) && message.contains("no TopMetal2 under"),
        "{message}"
    );

    // the GDS missing, garbled, or without the core
    let missing = check_wiring(
        &dir.join("none.gds"),
        mixer::CORE,
        &stack,
        &wiring,
        TUNED_LOAD,
    );
    assert!(missing.unwrap_err().to_string().contains("none.gds"));
    let garbled = dir.join("garbled.gds");
    let mut bytes = fs::read(&gds).unwrap();
    bytes.truncate(bytes.len() / 2);
    fs::write(&garbled, bytes).unwrap();
    let message = check_wiring(&garbled, mixer::CORE, &stack, &wiring, TUNED_LOAD)
        .unwrap_err()
        .to_string();
    assert!(message.contains("not readable GDS"), "{message}");
    let other = check_wiring(&gds, "kemiq_gilbert_x", &stack, &wiring, TUNED_LOAD);
    assert!(other.unwrap_err().to_string().contains("no cell named"));

    // the plan holds for the GDS that it was drawn with only
    layout.drawn_in(&gds).unwrap();
    let message = layout.drawn_in(&garbled).unwrap_err().to_string();
    assert!(message.contains("not readable GDS"), "{message}");
    let message = layout
        .drawn_in(&dir.join("npn13G2_nx10.gds"))
        .unwrap_err()
        .to_string();
    assert!(message.contains("is not the kemiq_mixer_core"), "{message}");
    assert!(layout.drawn_in(&dir.join("none.gds")).is_err());
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn a_cell_path_missing_its_port_is_refused() {
    let (dir, _, layout, _) = built_core("core-wires-port");
    let cell = GilbertCell::default();
    let mut cell_paths = cell.port_paths(&dir, &limits(), &loads()).unwrap();
    cell_paths.retain(|p| p.port != "t2");
    let message = mixer_wires::wiring(&layout.plan, &cell_paths)
        .unwrap_err()
        .to_string();
    assert!(
        message.contains("t2") && message.contains("no path of the cell"),
        "{message}"
    );

    let mut cell_paths = cell.port_paths(&dir, &limits(), &loads()).unwrap();
    for path in &mut cell_paths {
        let last = path.path.pieces.last_mut().unwrap();
        last.to.0 += 1_000;
    }
    let message = mixer_wires::wiring(&layout.plan, &cell_paths)
        .unwrap_err()
        .to_string();
    assert!(message.contains("the next starts at"), "{message}");
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn a_core_path_from_a_cell_names_one_port() {
    let (dir, _, layout, wiring) = built_core("core-wires-start");
    let cell_paths = GilbertCell::default()
        .port_paths(&dir, &limits(), &loads())
        .unwrap();
    let tails = |wiring: &Wiring| -> Vec<String> {
        wiring
            .pairings
            .iter()
            .filter(|p| p.kind == DEVICE_GROUPS && p.label.contains(" and "))
            .map(|p| p.label.clone())
            .collect()
    };
    assert_eq!(tails(&wiring), ["g0 t1 and t2", "g90 t1 and t2"]);

    // the tails met in either order
    let mut reversed = layout.plan.clone();
    reversed.paths.reverse();
    let wiring = mixer_wires::wiring(&reversed, &cell_paths).unwrap();
    assert_eq!(tails(&wiring), ["g90 t2 and t1", "g0 t2 and t1"]);

    // a port that begins like a tail is no tail
    let mut renamed = layout.plan.clone();
    for path in &mut renamed.paths {
        path.from = path.from.replace(" outp", " tap");
    }
    let mut tap_paths = cell_paths.clone();
    for path in &mut tap_paths {
        if path.port == "outp" {
            path.port = "tap".into();
        }
    }
    let wiring = mixer_wires::wiring(&renamed, &tap_paths).unwrap();
    assert_eq!(tails(&wiring), ["g0 t1 and t2", "g90 t1 and t2"]);
    let count = wiring
        .pairings
        .iter()
        .filter(|p| p.kind == DEVICE_GROUPS)
        .count();
    assert_eq!(count, 10);

    // a cell without its port, or with a word after it
    let first = layout
        .plan
        .paths
        .iter()
        .position(|p| p.from == "g0 outp")
        .expect("a path from g0 outp");
    for start in ["g0", "g0 outp x"] {
        let mut plan = layout.plan.clone();
        plan.paths[first].from = start.into();
        let message = mixer_wires::wiring(&plan, &cell_paths)
            .unwrap_err()
            .to_string();
        assert!(
            message.contains(&format!("from {start} to"))
                && message.contains("names other than one port"),
            "{message}"
        );
    }
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn joined_pieces_on_one_line_become_one() {
    let tm1 = |from, to| Piece::new(Conductor::TopMetal1, from, to);
    let tm2 = |from, to| Piece::new(Conductor::TopMetal2, from, to);
    let cell = [
        tm2((5_000, 0), (5_000, 9_000)),
        tm1((5_000, 9_000), (0, 9_000)),
    ];

    // on along the bar, and back over it
    let on = mixer_wires::join(&cell, &[tm1((0, 9_000), (-4_000, 9_000))]).unwrap();
    assert_eq!(on, [cell[0], tm1((5_000, 9_000), (-4_000, 9_000))]);
    let back = mixer_wires::join(&cell, &[tm1((0, 9_000), (12_000, 9_000))]).unwrap();
    assert_eq!(back, [cell[0], tm1((5_000, 9_000), (12_000, 9_000))]);

    // back to where the bar starts, then on up the trunk's line
    let undone = mixer_wires::join(
        &cell,
        &[
            tm1((0, 9_000), (5_000, 9_000)),
            tm1((5_000, 9_000), (5_000, 20_000)),
        ],
    )
    .unwrap();
    assert_eq!(undone, [cell[0], tm1((5_000, 9_000), (5_000, 20_000))]);

    // another metal on the same line stays apart
    let other = mixer_wires::join(&cell, &[tm2((0, 9_000), (-4_000, 9_000))]).unwrap();
    assert_eq!(other.len(), 3);
    assert!(mixer_wires::join(&cell, &[tm1((0, 9_001), (-4_000, 9_001))]).is_err());
}

fn on(metal: Conductor, x0: i32, y0: i32, x1: i32, y1: i32) -> GdsElement {
    let layer = match metal {
        Conductor::Metal5 => METAL5.drawing,
        Conductor::TopMetal1 => TOPMETAL1.drawing,
        _ => TOPMETAL2.drawing,
    };
    rect(layer, Rect::new(x0, y0, x1, y1))
}

/// A path of `net` from `from` through `points` on `metal`.
fn net_path(net: &str, from: &str, metal: Conductor, points: &[(i32, i32)]) -> NetPath {
    NetPath {
        net: net.into(),
        from: from.into(),
        to: "lload.LA".into(),
        pieces: points
            .windows(2)
            .map(|pair| Piece::new(metal, pair[0], pair[1]))
            .collect(),
    }
}

/// A 4 um wide TopMetal2 bar `length` nm long on y = `y`, and its path from `from`.
fn bar(from: &str, length: i32, y: i32) -> (GdsElement, NetPath) {
    (
        on(Conductor::TopMetal2, 0, y - 2_000, length, y + 2_000),
        net_path("outp", from, Conductor::TopMetal2, &[(0, y), (length, y)]),
    )
}

fn pairing(kind: &str, label: &str, first: &NetPath, second: &NetPath) -> Pairing {
    Pairing {
        kind: kind.into(),
        label: label.into(),
        first: first.label(),
        second: second.label(),
    }
}

/// Bars of 100 um, 40 um and again 40 um, from g0.xq1, g0.xq3 and g90.xq3.
fn three_bars() -> (FlatLayout, NetPath, NetPath, NetPath) {
    let (long_bar, long) = bar("g0.xq1", 100_000, 0);
    let (short_bar, short) = bar("g0.xq3", 40_000, 20_000);
    let (other_bar, other) = bar("g90.xq3", 40_000, 40_000);
    (
        flat(vec![long_bar, short_bar, other_bar]),
        long,
        short,
        other,
    )
}

fn measured(layout: &FlatLayout, wiring: &Wiring, tuned_load: f64) -> WiringReport {
    check_wiring_layout(layout, &stack(), wiring, tuned_load).expect("the check runs")
}

fn refused(layout: &FlatLayout, wiring: &Wiring) -> String {
    check_wiring_layout(layout, &stack(), wiring, 100e-12)
        .expect_err("the check fails")
        .to_string()
}

#[test]
fn whole_just_past_its_limit_fails() {
    let (layout, long, _, _) = three_bars();
    let wiring = Wiring {
        paths: vec![long],
        pairings: vec![],
    };
    let whole = measured(&layout, &wiring, 100e-12).paths()[0].inductance();

    let inside = measured(&layout, &wiring, whole / (WHOLE_FRACTION * 0.995));
    assert!(inside.verdict().is_ok(), "{}", inside.table());

    let past = measured(&layout, &wiring, whole / (WHOLE_FRACTION * 1.005));
    let message = past.verdict().unwrap_err().to_string();
    for part in [
        "1 of 1 paths over the whole limit",
        "outp g0.xq1 lload.LA",
        "limit 5 %",
    ] {
        assert!(message.contains(part), "{part}: {message}");
    }
    assert!(past.table().contains(" over"), "{}", past.table());
}

#[test]
fn difference_just_past_its_limit_fails() {
    // 77.5 pH against 24.0 pH: at 2 % of the tuned load for the difference the longer bar
    // is near 2.9 %, inside the whole limit
    let (layout, long, short, _) = three_bars();
    let wiring = Wiring {
        pairings: vec![pairing(DEVICE_GROUPS, "g0 outp to lload", &long, &short)],
        paths: vec![long, short],
    };
    let report = measured(&layout, &wiring, 100e-12);
    let difference = report.pairings()[0].comparison.difference();

    let inside = measured(&layout, &wiring, difference / (LIMIT_FRACTION * 0.995));
    assert!(inside.verdict().is_ok(), "{}", inside.table());
    assert!(inside.pairings()[0].comparison.whole_fraction() < WHOLE_FRACTION);

    let past = measured(&layout, &wiring, difference / (LIMIT_FRACTION * 1.005));
    let message = past.verdict().unwrap_err().to_string();
    for part in [
        "0 of 2 paths over the whole limit, 1 of 1 comparisons over the difference limit",
        "g0 outp to lload:",
        "limit 2 %",
        "common",
    ] {
        assert!(message.contains(part), "{part}: {message}");
    }
    let c = &past.pairings()[0].comparison;
    assert_eq!(c.common(), c.second.inductance());
    assert_eq!(c.whole(), c.first.inductance());
}

#[test]
fn worst_is_found_in_either_order() {
    let (layout, long, short, other) = three_bars();
    let big = pairing(BOTH_CELLS, "big", &long, &short);
    let swapped = pairing(BOTH_CELLS, "big", &short, &long);
    let none = pairing(BOTH_CELLS, "none", &short, &other);
    let paths = vec![long.clone(), short.clone(), other.clone()];
    for pairings in [
        vec![big.clone(), none.clone()],
        vec![none.clone(), big.clone()],
        vec![none.clone(), swapped.clone()],
    ] {
        let report = measured(
            &layout,
            &Wiring {
                paths: paths.clone(),
                pairings,
            },
            100e-12,
        );
        let worst = report.worst(BOTH_CELLS).unwrap();
        assert_eq!(worst.comparison.label, "big");
        assert!(report
            .summary()
            .contains("worst between the two cells: big:"));
        assert!(report.worst(DEVICE_GROUPS).is_none());
    }
    for paths in [
        vec![long.clone(), short.clone(), other.clone()],
        vec![other.clone(), short.clone(), long.clone()],
    ] {
        let report = measured(
            &layout,
            &Wiring {
                paths,
                pairings: vec![none.clone()],
            },
            100e-12,
        );
        assert_eq!(report.worst_whole().path.label, long.label());
        assert!(report
            .summary()
            .contains("worst whole: outp g0.xq1 lload.LA:"));
    }
}

#[test]
fn metal5_takes_the_thickness_of_the_stack() {
    // a 3 um wide Metal5 return 20 um long, 0.49 um thick
    let layout = flat(vec![on(Conductor::Metal5, -1_500, 0, 1_500, 20_000)]);
    let mut ret = net_path(
        "vss",
        "cev1_0.bottom_plate",
        Conductor::Metal5,
        &[(0, 0), (0, 20_000)],
    );
    ret.to = "cev1_0.substrate_frame".into();
    let report = measured(
        &layout,
        &Wiring {
            paths: vec![ret],
            pairings: vec![],
        },
        100e-12,
    );
    let piece = &report.paths()[0].path.pieces[0];
    assert_eq!((piece.width, piece.thickness), (3e-6, 0.49e-6));
    let expected = kemiq_spiral::model::bar_inductance(20e-6, 3e-6, 0.49e-6).unwrap();
    assert_eq!(piece.inductance, expected);

    let metal3 = Wiring {
        paths: vec![net_path(
            "vss",
            "a",
            Conductor::Metal3,
            &[(0, 0), (0, 20_000)],
        )],
        pairings: vec![],
    };
    let message = refused(&layout, &metal3);
    assert!(
        message.contains("on Metal3") && message.contains("Metal5, TopMetal1 and TopMetal2 only")
    );
}

/// The centre line of a piece, in m.
fn filament(piece: &Piece) -> Filament {
    let metres = |(x, y): (i32, i32)| (f64::from(x) / 1e9, f64::from(y) / 1e9);
    Filament {
        start: metres(piece.from),
        end: metres(piece.to),
    }
}

#[test]
fn parallel_pieces_add_their_mutual_inductance() {
    // a U of 4 um bars, whose long sides 100 um long and 20 um apart carry opposite currents:
    // 2e-7 H/m x [100 um x asinh(5) - sqrt(100² + 20²) um + 20 um]
    // = 2e-7 x (231.244 - 101.980 + 20) um = 29.853 pH, taken both ways
    let layout = flat(vec![
        on(Conductor::TopMetal2, -2_000, -2_000, 102_000, 2_000),
        on(Conductor::TopMetal2, 98_000, -2_000, 102_000, 22_000),
        on(Conductor::TopMetal2, -2_000, 18_000, 102_000, 22_000),
    ]);
    let mut points = [(0, 0), (100_000, 0), (100_000, 20_000), (0, 20_000)];
    let u = net_path("outp", "g0.xq1", Conductor::TopMetal2, &points);
    points.reverse();
    let back = net_path("outp", "g0.xq3", Conductor::TopMetal2, &points);
    let report = measured(
        &layout,
        &Wiring {
            paths: vec![u, back],
            pairings: vec![],
        },
        100e-12,
    );
    let path = &report.paths()[0].path;
    assert!(
        (path.mutual / (-2.0 * 29.853e-12) - 1.0).abs() < 1e-4,
        "{}",
        path.mutual
    );
    let reversed = report.paths()[1].path.mutual;
    assert!((reversed / path.mutual - 1.0).abs() < 1e-12, "{reversed}");
    let own: f64 = path.pieces.iter().map(|p| p.inductance).sum();
    assert!((path.inductance() - (own + path.mutual)).abs() < 1e-24);
    assert!(report.table().contains(" mutual "), "{}", report.table());

    // a step whose first and last pieces lie on one line, each 10 um long with 10 um between
    // them, as Grover's collinear filaments: 1e-7 H/m x [(l + m + s) ln(l + m + s)
    // - (l + s) ln(l + s) - (m + s) ln(m + s) + s ln s] = 1e-7 x (30 ln 30 - 2 x 20 ln 20
    // + 10 ln 10) um = 1e-7 x (102.035921 - 119.829291 + 23.025851) um = 0.5232481 pH
    let collinear = 0.5232481e-12;
    let layout = flat(vec![
        on(Conductor::TopMetal2, -1_000, -1_000, 11_000, 1_000),
        on(Conductor::TopMetal2, 9_000, -1_000, 11_000, 6_000),
        on(Conductor::TopMetal2, 9_000, 4_000, 21_000, 6_000),
        on(Conductor::TopMetal2, 19_000, -1_000, 21_000, 6_000),
        on(Conductor::TopMetal2, 19_000, -1_000, 31_000, 1_000),
    ]);
    let step = net_path(
        "outp",
        "g0.xq1",
        Conductor::TopMetal2,
        &[
            (0, 0),
            (10_000, 0),
            (10_000, 5_000),
            (20_000, 5_000),
            (20_000, 0),
            (30_000, 0),
        ],
    );
    let report = measured(
        &layout,
        &Wiring {
            paths: vec![step.clone()],
            pairings: vec![],
        },
        100e-12,
    );
    let pieces: Vec<Filament> = step.pieces.iter().map(filament).collect();
    let ends = filament_mutual(&pieces[0], &pieces[4]).unwrap();
    assert!((ends / collinear - 1.0).abs() < 1e-6, "{ends:e}");
    let others: f64 = [(0, 2), (2, 4), (1, 3)]
        .iter()
        .map(|&(i, j)| filament_mutual(&pieces[i], &pieces[j]).unwrap())
        .sum();
    let mutual = report.paths()[0].path.mutual;
    let expected = 2.0 * (collinear + others);
    assert!(
        (mutual / expected - 1.0).abs() < 1e-6,
        "{mutual:e} {expected:e}"
    );

    // the last piece back to where the first ends, one grid step short of overlapping it
    let layout = flat(vec![
        on(Conductor::TopMetal2, -1_000, -1_000, 26_000, 1_000),
        on(Conductor::TopMetal2, 9_000, -1_000, 11_000, 6_000),
        on(Conductor::TopMetal2, 9_000, 4_000, 26_000, 6_000),
        on(Conductor::TopMetal2, 24_000, -1_000, 26_000, 6_000),
    ]);
    let around = net_path(
        "outp",
        "g0.xq1",
        Conductor::TopMetal2,
        &[
            (0, 0),
            (10_000, 0),
            (10_000, 5_000),
            (25_000, 5_000),
            (25_000, 0),
            (10_000, 0),
        ],
    );
    let report = measured(
        &layout,
        &Wiring {
            paths: vec![around],
            pairings: vec![],
        },
        100e-12,
    );
    let mutual = report.paths()[0].path.mutual;
    assert!(mutual.is_finite() && mutual != 0.0, "{mutual}");
}

#[test]
fn wiring_shapes_and_names_are_refused() {
    let (layout, long, short, _) = three_bars();
    let wiring = |paths: Vec<NetPath>, pairings: Vec<Pairing>| Wiring { paths, pairings };

    let mut spaced = long.clone();
    spaced.from = "g0 xq1".into();
    assert!(refused(&layout, &wiring(vec![spaced], vec![])).contains("must be one word"));
    assert!(
        refused(&layout, &wiring(vec![long.clone(), long.clone()], vec![])).contains("given twice")
    );
    let stray = pairing(DEVICE_GROUPS, "stray", &long, &short);
    assert!(refused(&layout, &wiring(vec![long.clone()], vec![stray])).contains("names no path"));
    let itself = pairing(DEVICE_GROUPS, "itself", &long, &long);
    assert!(refused(&layout, &wiring(vec![long.clone()], vec![itself])).contains("with itself"));
    assert!(refused(&layout, &wiring(vec![], vec![])).contains("no path"));

    // the last piece one grid step over the end of the first
    let over = net_path(
        "outp",
        "g0.xq1",
        Conductor::TopMetal2,
        &[
            (0, 0),
            (10_000, 0),
            (10_000, 5_000),
            (25_000, 5_000),
            (25_000, 0),
            (9_995, 0),
        ],
    );
    let message = refused(&layout, &wiring(vec![over], vec![]));
    assert!(
        message.contains("pieces 1 and 5") && message.contains("overlap"),
        "{message}"
    );

    // a centre line across a gap in its bar
    let gapped = flat(vec![
        on(Conductor::TopMetal2, 0, -2_000, 40_000, 2_000),
        on(Conductor::TopMetal2, 41_000, -2_000, 100_000, 2_000),
    ]);
    let message = refused(&gapped, &wiring(vec![long.clone()], vec![]));
    assert!(
        message.contains("leaves the TopMetal2 between its ends"),
        "{message}"
    );
    assert!(check_wiring_layout(&layout, &stack(), &wiring(vec![long], vec![]), f64::NAN).is_err());
}

#[test]
fn only_the_core_row_holds_a_miss_of_the_core() {
    let dir = run_dir("core-wires-pending");
    let (layout, long, _, _) = three_bars();
    let report = || {
        Ok(measured(
            &layout,
            &Wiring {
                paths: vec![long.clone()],
                pairings: vec![],
            },
            100e-12,
        ))
    };
    assert!(report().unwrap().verdict().is_err());
    let pending = |text: &str| {
        let file = dir.join("pending");
        fs::write(&file, text).unwrap();
        file
    };
    let row =
        pending("own:wire_inductance:kemiq_mixer_core   162 % of the tuned load, long leads\n");
    match judge_wiring(report(), mixer::CORE, Some(&row)).unwrap() {
        Outcome::Held { miss, row } => {
            assert!(miss.contains("outp g0.xq1 lload.LA"), "{miss}");
            assert!(row.starts_with("own:wire_inductance:kemiq_mixer_core"));
        }
        other => panic!("{other:?}"),
    }
    let gilbert_row = pending("own:wire_inductance:kemiq_gilbert   redraw\n");
    assert!(judge_wiring(report(), mixer::CORE, Some(&gilbert_row)).is_err());
    assert!(judge_wiring(report(), mixer::CORE, None).is_err());
    assert!(judge_wiring(report(), mixer::CORE, Some(&dir.join("none"))).is_err());
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn figures_are_one_line_a_path() {
    let (layout, long, short, _) = three_bars();
    let report = measured(
        &layout,
        &Wiring {
            paths: vec![long, short],
            pairings: vec![],
        },
        100e-12,
    );
    let text = report.figures("kemiq wires --cell kemiq_mixer_core build/kemiq_mixer_core.gds");
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(
        lines[0],
        "# written by kemiq wires --cell kemiq_mixer_core build/kemiq_mixer_core.gds: net from to L_pH"
    );
    assert_eq!(lines.len(), 3);
    for (line, path) in lines[1..].iter().zip(report.paths()) {
        let words: Vec<&str> = line.split_whitespace().collect();
        assert_eq!(
            words[..3],
            [path.net.as_str(), path.from.as_str(), path.to.as_str()]
        );
        let value: f64 = words[3].parse().unwrap();
        assert!((value - path.inductance() * 1e12).abs() < 1e-3, "{line}");
    }
}
