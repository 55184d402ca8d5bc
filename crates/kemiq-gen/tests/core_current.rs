use std::collections::BTreeSet;

use kemiq_check::current::{check, check_layout};
use kemiq_eq::electromigration::derating;
use kemiq_gen::mixer;
use kemiq_gen::mixer_layout::{core_branches, kind_of, Carries, KINDS};
use kemiq_layout::branch::{Branch, Probe};
use kemiq_layout::flat::FlatLayout;
use kemiq_layout::rules::Conductor;

mod common;
use common::{built_core, limits};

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
    assert_eq!(counts, [2, 2, 2, 2, 1, 2, 4, 4, 14], "{KINDS:?}");
    assert_eq!(branches.len(), 33);
    for branch in &branches {
        let kind = kind_of(&branch.name).unwrap_or_else(|| panic!("{}: no kind", branch.name));
        let expected = match kind {
            "trunk" | "tap" | "lead" | "run" => half,
            "vcc feed" => whole + tracks["vcc"],
            "tail lead" => whole,
            "LO branch" => base,
            _ if branch.name.contains(" pad ") => base,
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
