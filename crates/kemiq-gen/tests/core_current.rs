use std::collections::BTreeSet;
use std::path::PathBuf;

use kemiq_check::current::{check, check_layout};
use kemiq_eq::electromigration::derating;
use kemiq_gen::mixer;
use kemiq_gen::mixer_layout::{core_branches, kind_of, Carries, CoreLayout, KINDS};
use kemiq_gen::mixer_tail::TailLayout;
use kemiq_gen::GenError;
use kemiq_layout::branch::{Branch, Probe};
use kemiq_layout::flat::FlatLayout;
use kemiq_layout::geom::Rect;
use kemiq_layout::layers::{self, TOPMETAL1};
use kemiq_layout::rules::Conductor;

mod common;
use common::{built_core, core_over_stand_ins, limits, section};

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * b.abs().max(1e-12)
}

#[test]
fn every_kind_of_core_wire_is_a_branch_at_its_current() {
    let (_, gds, layout, _) = built_core("core-current-kinds");
    let plan = &layout.plan;
    let branches = core_branches(plan).unwrap();
    let tracks = &plan.currents.tracks;

    // 15 mA of tail times the tail factor of 1.25, half of it on each output, and over the
    // current gain of 100 at each quad base node
    let (whole, half, base) = (18.75e-3, 9.375e-3, 0.1875e-3);
    assert!(close(plan.currents.whole_tail, whole));
    assert!(close(plan.currents.half_tail, half));
    assert!(close(plan.currents.quad_base, base));
    assert!(close(plan.currents.supply, whole + tracks["vcc"]));

    let count = |kind: &str| {
        branches
            .iter()
            .filter(|b| kind_of(&b.name) == Some(kind))
            .count()
    };
    let counts: Vec<usize> = KINDS.iter().map(|kind| count(kind)).collect();
    assert_eq!(counts, [2, 2, 2, 2, 1, 2, 4, 4, 15], "{KINDS:?}");
    assert_eq!(branches.len(), 34);
    for branch in &branches {
        let kind = kind_of(&branch.name).unwrap_or_else(|| panic!("{}: no kind", branch.name));
        let expected = match kind {
            "trunk" | "tap" | "lead" | "run" => half,
            "vcc feed" => whole + tracks["vcc"],
            "tail lead" => whole,
            "LO branch" => base,
            _ if branch.name.contains(" pad ") => base,
            _ if branch.name.ends_with("tail crossing") => tracks["vss"] + whole / 3.0,
            _ => tracks[&branch.net],
        };
        assert!(
            close(branch.current, expected),
            "{}: {} A",
            branch.name,
            branch.current
        );
        assert!(!branch.sections.is_empty(), "{}", branch.name);
    }

    // the run to lacross is drawn but carries no DC
    let across = plan
        .wires
        .iter()
        .find(|w| w.name == "outp lacross")
        .unwrap();
    assert_eq!(across.carries, Carries::Nothing);
    assert!(!across.shapes.is_empty());
    assert!(!branches.iter().any(|b| b.name.contains("lacross")));

    // every metal and cut layer that the core draws its DC wires on is measured
    let layers: BTreeSet<&str> = branches
        .iter()
        .flat_map(|b| b.sections.iter().map(|s| s.probe.layer().name()))
        .collect();
    for layer in [
        "Metal1",
        "Metal2",
        "Metal3",
        "Metal4",
        "Metal5",
        "TopMetal1",
        "TopMetal2",
        "Via1",
        "Via2",
        "Via3",
        "Via4",
        "TopVia1",
        "TopVia2",
    ] {
        assert!(layers.contains(layer), "{layer}: {layers:?}");
    }

    // each line is measured on its own wire alone, nothing else of its metal touching it
    let report = check(&gds, mixer::CORE, &limits(), &branches).unwrap();
    report.verdict().unwrap();
    for (result, section) in report
        .sections()
        .iter()
        .zip(branches.iter().flat_map(|b| b.sections.iter()))
    {
        if let Probe::Line { from, to, .. } = section.probe {
            let span = (to.0 - from.0 + to.1 - from.1).abs() as f64 / 1000.0;
            assert!(
                result.drawn > 0.0 && result.drawn < span - 0.001,
                "{} {}: {} um on a {span} um line",
                result.branch,
                result.section,
                result.drawn
            );
        }
    }
    let trunk = report
        .sections()
        .iter()
        .find(|r| r.branch == "trunk outp" && r.section == "g0 half")
        .unwrap();
    assert!(close(trunk.drawn, 5.0), "{}", trunk.drawn);
}

#[test]
fn a_current_just_past_a_limit_fails_on_each_layer() {
    let (_, gds, layout, _) = built_core("core-current-limit");
    let branches = core_branches(&layout.plan).unwrap();
    let flat = FlatLayout::load(&gds, mixer::CORE).unwrap();
    let report = check_layout(&flat, &limits(), &branches).unwrap();
    let layers: BTreeSet<Conductor> = report.sections().iter().map(|r| r.layer).collect();
    assert_eq!(layers.len(), 13);
    for layer in layers {
        // the section of least capacity on this layer, and its branch alone
        let limiting = report
            .sections()
            .iter()
            .filter(|r| r.layer == layer)
            .min_by(|a, b| a.capacity.total_cmp(&b.capacity))
            .unwrap();
        let branch = branches.iter().find(|b| b.name == limiting.branch).unwrap();
        for (scale, short) in [(1.0 + 1e-6, true), (1.0 - 1e-6, false)] {
            let probed = Branch {
                current: limiting.capacity * scale,
                ..branch.clone()
            };
            let report = check_layout(&flat, &limits(), &[probed]).unwrap();
            let result = report
                .sections()
                .iter()
                .find(|r| r.section == limiting.section && r.layer == layer)
                .unwrap();
            assert_eq!(
                !result.passes(),
                short,
                "{} {} at {scale}",
                branch.name,
                result.section
            );
            if short {
                let message = report.verdict().unwrap_err().to_string();
                assert!(message.contains(&limiting.section), "{message}");
            }
        }
    }
}

#[test]
fn the_vcc_feed_holds_the_whole_tail_and_the_bias_supply() {
    let (_, gds, layout, _) = built_core("core-current-feed");
    let plan = &layout.plan;
    let branches = core_branches(plan).unwrap();
    let feed = branches
        .iter()
        .find(|b| b.name == "vcc feed centre tap")
        .unwrap();

    // 10 mA per TopVia2 at 105 C, derated to 125 C by 0.5398, carries 5.398 mA a cut, so the
    // whole tail of 18.75 mA needs 18.75 / 5.398 = 3.47, four cuts
    let factor = derating(125.0).unwrap();
    assert!((factor - 0.5398).abs() < 5e-5, "{factor}");
    assert_eq!(
        limits().cuts_needed(Conductor::TopVia2, 18.75e-3, factor),
        4
    );

    // the stand-in bias cell's 3 mA of supply on its vcc track makes 21.75 mA, 4.03 cuts, so
    // five; the 3.86 um pad holds two columns, hence three rows of two
    let supply = 18.75e-3 + plan.currents.tracks["vcc"];
    assert!(close(plan.currents.tracks["vcc"], 3e-3));
    assert!(close(feed.current, supply));
    assert_eq!(limits().cuts_needed(Conductor::TopVia2, supply, factor), 5);
    assert_eq!(
        (plan.vcc_feed.width(), plan.vcc_feed.height()),
        (3_860, 3 * 1_960)
    );
    let report = check(&gds, mixer::CORE, &limits(), &branches).unwrap();
    let cuts = report
        .sections()
        .iter()
        .find(|r| r.branch == feed.name && r.layer == Conductor::TopVia2)
        .unwrap();
    assert_eq!((cuts.drawn, cuts.needed), (6.0, 5.0));
    assert!((cuts.margin() - (6.0 * 10e-3 * factor / supply - 1.0)).abs() < 1e-9);
}

/// The core over the stand-ins of `built_core`, its bias cell's vss track at `vss` A, and the
/// tail cell changed by `tail`.
fn core_with_vss(
    test: &str,
    vss: f64,
    tail: impl FnOnce(&mut TailLayout),
) -> (PathBuf, Result<CoreLayout, GenError>) {
    let (_, gds, layout) = core_over_stand_ins(test, tail, |routed| {
        for track in routed.tracks.iter_mut().filter(|t| t.net == "vss") {
            track.current = vss;
        }
    });
    (gds, layout)
}

#[test]
fn the_tail_crossing_holds_the_bottom_row_and_the_vss_route() {
    let factor = derating(125.0).unwrap();
    let per_cut = 10e-3 * factor;

    // 24 bars in three rows of eight give the bottom row 18.75 / 3 = 6.25 mA, and the stand-in
    // vss track's 4.2 mA makes 10.45 mA, 10.45 / 5.398 = 1.94 cuts, so the tail cell's own two
    // hold it and the core adds none
    let (_, gds, layout, _) = built_core("core-current-crossing");
    let plan = &layout.plan;
    assert!(close(plan.currents.tail_row, 6.25e-3));
    let sum = 6.25e-3 + 4.2e-3;
    assert_eq!(limits().cuts_needed(Conductor::TopVia2, sum, factor), 2);
    let wire = plan
        .wires
        .iter()
        .find(|w| w.name == "vss tail crossing")
        .unwrap();
    assert_eq!(wire.carries, Carries::TrackAndTailRow("vss".into()));
    assert!(wire.shapes.is_empty());
    let branches = core_branches(plan).unwrap();
    let branch = branches
        .iter()
        .find(|b| b.name == "bias route vss tail crossing")
        .unwrap();
    assert!(close(branch.current, sum));
    let report = check(&gds, mixer::CORE, &limits(), &branches).unwrap();
    let cuts = section(&report, &branch.name, "TopVia2");
    assert_eq!((cuts.drawn, cuts.needed), (2.0, 2.0));
    assert!((cuts.margin() - (2.0 * per_cut / sum - 1.0)).abs() < 1e-9);

    // just past the two cuts' 10.796 mA the array is short
    let flat = FlatLayout::load(&gds, mixer::CORE).unwrap();
    for (scale, short) in [(1.0 + 1e-6, true), (1.0 - 1e-6, false)] {
        let probed = Branch {
            current: 2.0 * per_cut * scale,
            ..branch.clone()
        };
        let report = check_layout(&flat, &limits(), &[probed]).unwrap();
        assert_eq!(!section(&report, &branch.name, "TopVia2").passes(), short);
    }

    // a vss of 4.6 mA makes 10.85 mA, three cuts, and the core adds a row of two above the
    // tail cell's, which it reaches on TopMetal1; the stand-in pin stays sized for 4.2 mA, so
    // only the crossing is judged
    let (gds, layout) = core_with_vss("core-current-crossing-row", 4.6e-3, |_| {});
    let layout = layout.unwrap();
    let sum = 6.25e-3 + 4.6e-3;
    assert_eq!(limits().cuts_needed(Conductor::TopVia2, sum, factor), 3);
    let wire = layout
        .plan
        .wires
        .iter()
        .find(|w| w.name == "vss tail crossing")
        .unwrap();
    let count = |layer| wire.shapes.iter().filter(|(l, _)| *l == layer).count();
    assert_eq!((count(layers::TOPVIA2), count(TOPMETAL1.drawing)), (2, 1));
    let branches = core_branches(&layout.plan).unwrap();
    let report = check(&gds, mixer::CORE, &limits(), &branches).unwrap();
    let cuts = section(&report, "bias route vss tail crossing", "TopVia2");
    assert_eq!((cuts.drawn, cuts.needed), (4.0, 3.0));
    assert!(cuts.passes());

    // a tail cell whose crossing holds no TopVia2 is refused
    let (_, layout) = core_with_vss("core-current-crossing-none", 4.2e-3, |tail| {
        let c = tail.vss_crossing.center();
        tail.vss_crossing = Rect::new(c.0 - 500, c.1 - 500, c.0 + 500, c.1 + 500);
    });
    let message = layout.err().unwrap().to_string();
    assert!(message.contains("vss tail crossing"), "{message}");
}
