use std::fs;
use std::path::{Path, PathBuf};

use gds21::GdsElement;
use kemiq_check::wires::{
    check, check_layout, judge, parse_tuned_load, pending_row, read_tuned_load, tuned_load_text,
    Comparison, Outcome, Piece, Report, WirePath, LIMIT_FRACTION,
};
use kemiq_check::CheckError;
use kemiq_gen::gilbert::GilbertCell;
use kemiq_layout::flat::FlatLayout;
use kemiq_layout::geom::Rect;
use kemiq_layout::layers::{TOPMETAL1, TOPMETAL2};
use kemiq_layout::rules::Conductor;
use kemiq_spiral::stack::Process;

mod common;
use common::{built_gilbert, flat, library, limits, loads, rect, run_dir, stack, TOP};

const TM2: Conductor = Conductor::TopMetal2;

fn write_gds(dir: &Path, name: &str, elements: Vec<GdsElement>) -> PathBuf {
    let path = dir.join(format!("{name}.gds"));
    library(elements).save(&path).unwrap();
    path
}

fn tm2(x0: i32, y0: i32, x1: i32, y1: i32) -> GdsElement {
    rect(TOPMETAL2.drawing, Rect::new(x0, y0, x1, y1))
}

/// A horizontal TopMetal2 bar `length` nm long and 4 um wide on y = `y`, and its centre line.
fn bar(length: i32, y: i32) -> (GdsElement, WirePath) {
    (
        tm2(0, y - 2_000, length, y + 2_000),
        path(&format!("bar {length}"), &[(0, y), (length, y)]),
    )
}

fn path(label: &str, points: &[(i32, i32)]) -> WirePath {
    let pieces = points
        .windows(2)
        .map(|pair| Piece::new(TM2, pair[0], pair[1]))
        .collect();
    WirePath::new(label, pieces)
}

fn compare(label: &str, first: &WirePath, second: &WirePath) -> Comparison {
    Comparison {
        label: label.into(),
        first: first.clone(),
        second: second.clone(),
    }
}

/// Bars of 100 um and 90 um.
fn unequal() -> (FlatLayout, WirePath, WirePath) {
    let (long_bar, long) = bar(100_000, 0);
    let (short_bar, short) = bar(90_000, 20_000);
    (flat(vec![long_bar, short_bar]), long, short)
}

fn run(layout: &FlatLayout, comparisons: &[Comparison], tuned_load: f64) -> Report {
    check_layout(layout, &stack(), comparisons, tuned_load).expect("the check runs")
}

fn error(result: kemiq_check::Result<Report>) -> String {
    result.expect_err("the check fails").to_string()
}

#[test]
fn straight_bar_by_hand() {
    // 2e-11 H x [ln(200/7) + 0.50049 + 7/300] = 77.52 pH, as in kemiq-spiral's bar test
    let (metal, long) = bar(100_000, 0);
    let report = run(&flat(vec![metal]), &[compare("one", &long, &long)], 100e-12);
    let piece = &report.comparisons()[0].first.pieces[0];
    assert_eq!(
        (piece.length, piece.width, piece.thickness),
        (100e-6, 4e-6, 3e-6)
    );
    assert!(
        (piece.inductance / 77.52e-12 - 1.0).abs() < 0.005,
        "{}",
        piece.inductance
    );
}

#[test]
fn bent_path_is_the_sum_of_its_pieces() {
    // 4 um wide along x to (60, 0) um, then 6 um wide up to (60, 40) um
    let layout = flat(vec![
        tm2(0, -2_000, 63_000, 2_000),
        tm2(57_000, -2_000, 63_000, 40_000),
    ]);
    let bent = path("bent", &[(0, 0), (60_000, 0), (60_000, 40_000)]);
    let along = path("along", &[(0, 0), (60_000, 0)]);
    let up = path("up", &[(60_000, 0), (60_000, 40_000)]);
    let report = run(
        &layout,
        &[compare("bent", &bent, &bent), compare("parts", &along, &up)],
        100e-12,
    );
    let [bent, parts] = report.comparisons() else {
        panic!("two comparisons");
    };
    let widths: Vec<f64> = bent.first.pieces.iter().map(|p| p.width).collect();
    assert_eq!(widths, [4e-6, 6e-6]);
    let sum = parts.first.inductance() + parts.second.inductance();
    assert!((bent.first.inductance() / sum - 1.0).abs() < 1e-12);
}

#[test]
fn comparison_just_past_the_limit_fails() {
    let (layout, long, short) = unequal();
    let comparisons = [compare("bars", &long, &short)];
    let difference = run(&layout, &comparisons, 100e-12).comparisons()[0].difference();

    let inside = run(&layout, &comparisons, difference / (LIMIT_FRACTION * 0.995));
    assert!(inside.verdict().is_ok(), "{}", inside.table());

    let past = run(&layout, &comparisons, difference / (LIMIT_FRACTION * 1.005));
    let message = past.verdict().unwrap_err().to_string();
    for part in [
        "bars:",
        "bar 100000",
        "bar 90000",
        "difference",
        "2.01 % of the",
        "limit 2 %",
    ] {
        assert!(message.contains(part), "{part}: {message}");
    }
    assert!(past.table().contains(" over"), "{}", past.table());
}

#[test]
fn order_changes_neither_difference_nor_worst() {
    let (layout, long, short) = unequal();
    let tuned_load = 100e-12;
    let one = run(&layout, &[compare("bars", &long, &short)], tuned_load);
    let other = run(&layout, &[compare("bars", &short, &long)], tuned_load);
    let (a, b) = (&one.comparisons()[0], &other.comparisons()[0]);
    assert!(a.first.inductance() > a.second.inductance());
    assert_eq!(a.difference(), b.difference());
    assert_eq!(one.verdict().is_ok(), other.verdict().is_ok());

    // the 100 um against the 90 um bar differs more than either against itself
    let big = compare("big", &long, &short);
    let none = compare("none", &short, &short);
    for comparisons in [[big.clone(), none.clone()], [none.clone(), big.clone()]] {
        let report = run(&layout, &comparisons, tuned_load);
        assert_eq!(report.worst().label, "big");
        assert!(report.table().contains("worst: big:"), "{}", report.table());
    }
    let same = compare("same", &long, &long);
    for comparisons in [[same.clone(), none.clone()], [none.clone(), same.clone()]] {
        assert_eq!(run(&layout, &comparisons, tuned_load).worst().label, "none");
    }
}

#[test]
fn missing_or_garbled_input_fails() {
    let dir = run_dir("wires-gds");
    let (metal, long) = bar(100_000, 0);
    let comparisons = [compare("one", &long, &long)];
    let checked = |gds: &Path, cell: &str| check(gds, cell, &stack(), &comparisons, 100e-12);

    let missing = checked(&dir.join("none.gds"), TOP).unwrap_err();
    assert!(matches!(missing, CheckError::Io { .. }), "{missing}");
    fs::write(dir.join("text.gds"), b"this is no GDS at all").unwrap();
    assert!(error(checked(&dir.join("text.gds"), TOP)).contains("not readable GDS"));
    let gds = write_gds(&dir, "bar", vec![metal]);
    assert!(error(checked(&gds, "kemiq_gilbert")).contains("no cell named kemiq_gilbert"));
    assert!(checked(&gds, TOP).is_ok());

    // off the bar, past its end, and across a gap in it
    let layout = flat(vec![
        tm2(0, -2_000, 40_000, 2_000),
        tm2(41_000, -2_000, 100_000, 2_000),
    ]);
    let measured = |path: &WirePath| {
        error(check_layout(
            &layout,
            &stack(),
            &[compare("one", path, path)],
            100e-12,
        ))
    };
    let message = measured(&path("off", &[(0, 10_000), (100_000, 10_000)]));
    assert!(
        message.contains("path off piece 1") && message.contains("no TopMetal2 under its start"),
        "{message}"
    );
    let message = measured(&path("long", &[(0, 0), (120_000, 0)]));
    assert!(message.contains("no TopMetal2 under its end"), "{message}");
    let message = measured(&path("half", &[(0, 0), (81_000, 0)]));
    assert!(
        message.contains("no TopMetal2 under its middle"),
        "{message}"
    );
    let message = measured(&path("gap", &[(0, 0), (100_000, 0)]));
    assert!(
        message.contains("leaves the TopMetal2 between its ends"),
        "{message}"
    );
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn path_shapes_are_refused() {
    let (layout, long, _) = unequal();
    let refused = |pieces: Vec<Piece>| {
        let odd = WirePath::new("odd", pieces);
        let message = error(check_layout(
            &layout,
            &stack(),
            &[compare("c", &long, &odd)],
            1e-10,
        ));
        assert!(message.contains("path odd"), "{message}");
        message
    };
    let piece = |from, to| Piece::new(TM2, from, to);
    let apart = refused(vec![
        piece((0, 0), (50_000, 0)),
        piece((50_000, 5), (50_000, 900)),
    ]);
    assert!(apart.contains("not where piece 1 ends"), "{apart}");
    let on = refused(vec![
        piece((0, 0), (50_000, 0)),
        piece((50_000, 0), (90_000, 0)),
    ]);
    assert!(on.contains("run on in one line"), "{on}");
    let back = refused(vec![
        piece((0, 0), (50_000, 0)),
        piece((50_000, 0), (10_000, 0)),
    ]);
    assert!(back.contains("double back"), "{back}");
    assert!(refused(vec![piece((0, 0), (50_000, 900))]).contains("not horizontal or vertical"));
    assert!(refused(vec![piece((0, 0), (0, 0))]).contains("no length"));
    let u = refused(vec![
        piece((0, 0), (50_000, 0)),
        piece((50_000, 0), (50_000, 9_000)),
        piece((50_000, 9_000), (0, 9_000)),
    ]);
    assert!(u.contains("pieces 1 and 3 are parallel (a U)"), "{u}");
    let metal3 = refused(vec![Piece::new(Conductor::Metal3, (0, 0), (50_000, 0))]);
    assert!(metal3.contains("on Metal3") && metal3.contains("TopMetal1 and TopMetal2 only"));

    assert!(error(check_layout(&layout, &stack(), &[], 1e-10)).contains("no comparison"));
    for tuned_load in [0.0, -1e-10, f64::NAN] {
        let message = error(check_layout(
            &layout,
            &stack(),
            &[compare("c", &long, &long)],
            tuned_load,
        ));
        assert!(message.contains("tuned load"), "{message}");
    }
}

#[test]
fn width_is_the_span_under_the_centre_line() {
    // a trunk of two abutting halves, 4 um in all, and another trunk 1 um beside it
    let layout = flat(vec![
        tm2(-2_000, 0, 0, 50_000),
        tm2(0, 0, 2_000, 50_000),
        tm2(3_000, 0, 9_000, 50_000),
        rect(
            TOPMETAL1.drawing,
            Rect::new(-20_000, 20_000, 20_000, 22_000),
        ),
    ]);
    assert_eq!(
        layout.width_along(TM2, (-5_000, 25_000), (10_000, 25_000)),
        10_000.0
    );
    assert_eq!(
        layout.span_at(TM2, (0, 25_000), true),
        Some((-2_000.0, 2_000.0))
    );
    assert_eq!(layout.span_at(TM2, (2_500, 25_000), true), None);

    let trunk = path("trunk", &[(0, 0), (0, 50_000)]);
    let report = run(&layout, &[compare("c", &trunk, &trunk)], 100e-12);
    assert_eq!(report.comparisons()[0].first.pieces[0].width, 4e-6);
}

#[test]
fn piece_from_a_wide_trunk_is_measured_on_its_own_bar() {
    // a 4 um feed leaves a 30 um tall trunk at its middle, as an output port leaves its trunk
    let layout = flat(vec![
        tm2(0, 0, 4_000, 30_000),
        tm2(-3_000, 13_000, 0, 17_000),
    ]);
    let feed = path("feed", &[(2_000, 15_000), (-1_500, 15_000)]);
    let down = path("down", &[(2_000, 2_000), (2_000, 15_000)]);
    let report = run(
        &layout,
        &[compare("c", &feed, &feed), compare("d", &down, &down)],
        100e-12,
    );
    assert_eq!(report.comparisons()[0].first.pieces[0].width, 4e-6);
    assert_eq!(report.comparisons()[1].first.pieces[0].width, 4e-6);
}

#[test]
fn tuned_load_file() {
    let value = parse_tuned_load(&tuned_load_text(212.97e-12)).unwrap();
    assert_eq!(value, 212.97e-12);
    assert_eq!(
        parse_tuned_load("tuned_load_h = 1.19e-10").unwrap(),
        1.19e-10
    );

    let dir = run_dir("wires-load");
    let missing = read_tuned_load(&dir.join("tuned_load.txt")).unwrap_err();
    assert!(matches!(missing, CheckError::Io { .. }), "{missing}");
    fs::write(dir.join("garbled.txt"), "tuned_load_h = 1.2e-1O\n").unwrap();
    let garbled = read_tuned_load(&dir.join("garbled.txt"))
        .unwrap_err()
        .to_string();
    assert!(
        garbled.contains("garbled.txt") && garbled.contains("not a number"),
        "{garbled}"
    );
    fs::remove_dir_all(dir).unwrap();

    for (text, reason) in [
        ("", "no line"),
        ("tuned_load = 1.2e-10\n", "is not tuned_load_h"),
        ("1.2e-10\n", "is not tuned_load_h"),
        (
            "tuned_load_h = 1.2e-10\ntuned_load_h = 1.2e-10\n",
            "2 lines",
        ),
        ("tuned_load_h = 1.2e-10\n\n", "2 lines"),
        ("tuned_load_h = 0\n", "positive"),
        ("tuned_load_h = -1.2e-10\n", "positive"),
        ("tuned_load_h = NaN\n", "positive"),
        ("tuned_load_h = 212.97\n", "henries"),
    ] {
        let message = parse_tuned_load(text).unwrap_err();
        assert!(message.contains(reason), "{text:?}: {message}");
    }
}

#[test]
fn only_an_exact_pending_row_holds_a_miss() {
    let dir = run_dir("wires-pending");
    let (layout, long, short) = unequal();
    let report = || Ok(run(&layout, &[compare("bars", &long, &short)], 100e-12));
    assert!(report().unwrap().verdict().is_err());
    let pending = |text: &str| {
        let file = dir.join("pending");
        fs::write(&file, text).unwrap();
        file
    };

    let exact = pending("kemiq:spec:pout   not drawn\nown:wire_inductance:top   redraw\n");
    match judge(report(), TOP, Some(&exact)).unwrap() {
        Outcome::Held { miss, row } => {
            assert!(miss.contains("bars:"), "{miss}");
            assert_eq!(row, "own:wire_inductance:top   redraw");
        }
        other => panic!("{other:?}"),
    }
    for text in [
        "own:wire_inductance:kemiq_gilbert   redraw\n",
        "own:wire_inductance:   redraw\n",
        "own:wire_inductance:to   redraw\n",
        "own:*   any own check\n",
        "# own:wire_inductance:top\n",
    ] {
        let file = pending(text);
        let message = judge(report(), TOP, Some(&file)).unwrap_err().to_string();
        assert!(message.contains("bars:"), "{text}: {message}");
    }
    assert!(judge(report(), TOP, None).is_err());
    let absent = judge(report(), TOP, Some(&dir.join("none"))).unwrap_err();
    assert!(matches!(absent, CheckError::Io { .. }), "{absent}");

    // an error is never held
    let failed = Err(CheckError::Layout("not readable GDS".into()));
    assert!(judge(failed, TOP, Some(&exact)).is_err());

    let met = Ok(run(&layout, &[compare("bars", &long, &long)], 100e-12));
    assert_eq!(judge(met, TOP, Some(&exact)).unwrap(), Outcome::Met);
    assert_eq!(
        pending_row("own:wire_inductance:top\n", TOP),
        Some("own:wire_inductance:top")
    );
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn gilbert_wire_paths_are_equal_for_both_quad_pairs() {
    let (dir, gds) = built_gilbert("wires-gilbert");
    let cell = GilbertCell::default();
    let process = Process::from_env().expect("the kit's stack");
    let comparisons = cell.wire_paths(&dir, &limits(), &loads()).unwrap();
    let labels: Vec<&str> = comparisons.iter().map(|c| c.label.as_str()).collect();
    assert_eq!(labels, ["outp", "outn", "outp and outn", "t1 and t2"]);
    let report = check(&gds, "kemiq_gilbert", &process.stack, &comparisons, 200e-12).unwrap();
    for c in report.comparisons() {
        // every TopMetal2 piece lies on a trunk or a feed as wide as two TopVia2 across a
        // bar, and every TopMetal1 piece on a t1 or t2 bar as tall as a device's bar
        for piece in c.first.pieces.iter().chain(&c.second.pieces) {
            let (width, metal) = match piece.piece.layer {
                Conductor::TopMetal2 => (3.86e-6, &process.stack.topmetal2),
                _ => (1.9e-6, &process.stack.topmetal1),
            };
            assert!(
                (piece.width - width).abs() < 1e-12,
                "{} {:?}",
                c.label,
                piece.piece
            );
            assert_eq!(piece.thickness, metal.thickness_m);
        }
        assert!(c.fraction() < 1e-3, "{}", c.summary());
    }
    assert!(report.verdict().is_ok());
    fs::remove_dir_all(dir).unwrap();
}
