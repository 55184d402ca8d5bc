use std::sync::OnceLock;

use kemiq_gen::hybrid::{
    turn, turn_rect, Floorplan, HybridDesign, NodeWiring, CENTRE_ABOVE_CARRIER, CORE_PORTS,
    MIN_QUALITY, NODES, PORTS, WIRING_TOLERANCE,
};
use kemiq_layout::geom::Rect;
use kemiq_spiral::deck;
use kemiq_spiral::geometry::{Geometry, SpiralKind};
use kemiq_spiral::stack::Process;

const CARRIER: f64 = 24.125e9;

/// The wiring that data/hybrid_wiring.txt held when these tests were written, rounded.
fn wiring() -> NodeWiring {
    NodeWiring([10.8e-15, 10.8e-15, 10.8e-15, 15.7e-15])
}

fn design() -> &'static HybridDesign {
    static DESIGN: OnceLock<HybridDesign> = OnceLock::new();
    DESIGN.get_or_init(|| {
        let process = Process::from_env().expect("the kit's stack");
        HybridDesign::size(CARRIER, &process, &wiring()).expect("the hybrid sizes")
    })
}

fn relative(value: f64, reference: f64) -> f64 {
    (value / reference - 1.0).abs()
}

fn subckt_ports(text: &str, name: &str) -> Vec<String> {
    let line = text
        .lines()
        .find(|l| l.starts_with(&format!(".subckt {name} ")))
        .unwrap_or_else(|| panic!("no .subckt {name} in\n{text}"));
    line.split_whitespace().skip(2).map(String::from).collect()
}

#[test]
fn hand_values_at_the_carrier_and_the_centre() {
    let design = design();
    // 50/(2 pi f), 50/(2 sqrt2 pi f) and (1 + sqrt2)/(2 pi f 50) at 24.125 GHz
    assert!(relative(design.values.l1.value(), 329.85e-12) < 1e-4);
    assert!(relative(design.values.l2.value(), 233.24e-12) < 1e-4);
    assert!(relative(design.values.c.value(), 318.54e-15) < 1e-4);
    for (carrier, centred) in [
        (design.values.l1.value(), design.centred.l1.value()),
        (design.values.l2.value(), design.centred.l2.value()),
        (design.values.c.value(), design.centred.c.value()),
    ] {
        assert!(relative(carrier / centred, CENTRE_ABOVE_CARRIER) < 1e-12);
    }
}

#[test]
fn each_arm_is_its_spiral_and_its_lead() {
    let design = design();
    assert_eq!(design.arms.len(), 4);
    for (k, arm) in design.arms.iter().enumerate() {
        assert_eq!(arm.nodes, (NODES[k], NODES[(k + 1) % 4]), "{}", arm.name);
        let spiral = arm.spiral.network.effective_inductance();
        assert!(
            relative(spiral + arm.lead, arm.target) < 2e-3,
            "{}: {spiral:e} + {:e} H against {:e} H",
            arm.name,
            arm.lead,
            arm.target
        );
        assert!(arm.spiral.network.quality() >= MIN_QUALITY, "{}", arm.name);
        assert_eq!(
            arm.measured_diameter_nm,
            deck::measured_diameter_nm(&arm.spiral.geometry).unwrap()
        );
        // the Z0/sqrt2 arms alternate with the Z0 arms around the ring
        let hand = if k % 2 == 0 {
            design.centred.l2.value()
        } else {
            design.centred.l1.value()
        };
        assert_eq!(arm.target, hand, "{}", arm.name);
    }
    let width = design.arms[0].spiral.geometry.width_nm;
    assert!(design
        .arms
        .iter()
        .all(|a| a.spiral.geometry.width_nm == width));
    // the lead is the drawn node wire, by the bar formula
    let plan = &design.floorplan;
    let by_hand = plan.lead_inductance(3e-6).unwrap();
    assert!(relative(design.arms[0].lead, by_hand) < 1e-12);
    assert!(design.arms[0].lead > 30e-12 && design.arms[0].lead < 90e-12);
}

#[test]
fn each_node_takes_off_its_plates_and_its_wiring() {
    let design = design();
    let plates = (design.arms[0].spiral.plate.total() + design.arms[1].spiral.plate.total()) / 2.0;
    for (j, node) in design.nodes.iter().enumerate() {
        assert_eq!(node.name, NODES[j]);
        assert!(relative(node.plate, plates) < 1e-12);
        assert_eq!(node.wiring, wiring().0[j]);
        let rest = node.target - node.plate - node.wiring;
        // the MIM side is snapped to the grid
        assert!(relative(node.cap.farads(), rest) < 2e-3, "{}", node.name);
    }
    assert!(relative(design.termination.ohms(), 50.0) < 0.01);
}

#[test]
fn netlists_name_their_ports_and_every_element() {
    let design = design();
    let core = design.core_netlist();
    assert_eq!(subckt_ports(&core, "kemiq_hybrid_core"), CORE_PORTS);
    for node in NODES {
        assert!(
            core.lines()
                .any(|l| l.starts_with(&format!("xc_{node} {node} vss cap_cmim "))),
            "{core}"
        );
    }
    assert!(core.contains("xr_iso iso vss vss rppd "), "{core}");

    let block = design.block_netlist();
    assert_eq!(subckt_ports(&block, "kemiq_hybrid"), PORTS);
    assert!(block.contains("\nxcore in through coupled iso vss kemiq_hybrid_core\n"));
    for arm in &design.arms {
        let line = block
            .lines()
            .find(|l| l.starts_with(&format!("x{} ", arm.name)))
            .unwrap();
        let words: Vec<&str> = line.split_whitespace().collect();
        assert_eq!(words[1..5], [arm.nodes.0, arm.nodes.1, "vss", "inductor"]);
        let d = format!("d={}", kemiq_gen::spiral::microns(arm.measured_diameter_nm));
        assert!(line.contains(&d), "{line} lacks {d}");
        assert!(line.contains(" lscale={lscale} "), "{line}");
        assert!(line.ends_with(&format!(" lead={:e}", arm.lead)), "{line}");
    }
}

#[test]
fn frames_keep_apart_and_wires_stay_off_the_markers() {
    let design = design();
    let plan = &design.floorplan;
    // each spiral cell's frame, from its marker: the turns plus 30 um, and 2.5 um of frame
    let frame = |k: usize| {
        let g = &design.arms[k].spiral.geometry;
        let half = (g.outer_diameter_nm() / 2 + 30_000) as i32 + 2500;
        let (x, y) = plan.spiral_origin(k);
        let local = Rect::new(-half, -2500, half, 2 * half - 2500);
        turn_rect(k, local).shifted(x, y)
    };
    for a in 0..4 {
        for b in a + 1..4 {
            let (fa, fb) = (frame(a), frame(b));
            let apart = fa.x1 <= fb.x0 || fb.x1 <= fa.x0 || fa.y1 <= fb.y0 || fb.y1 <= fa.y0;
            assert!(apart, "frames of arms {a} and {b} overlap: {fa:?} {fb:?}");
        }
    }
    for j in 0..4 {
        for wire in [plan.run(j), plan.stub(j)] {
            for k in 0..4 {
                let marker = frame(k).shrunk(2500);
                let inside = marker
                    .intersection(&wire)
                    .map_or(0, |r| r.width().min(r.height()));
                assert_eq!(inside, 0, "wire {wire:?} enters the marker of arm {k}");
            }
        }
    }
}

#[test]
fn turns_compose_and_keep_rectangles() {
    for point in [(3, 7), (-2, 5), (0, -9)] {
        assert_eq!(turn(4, point), point);
        assert_eq!(turn(1, turn(3, point)), point);
        assert_eq!(turn(2, point), (-point.0, -point.1));
    }
    assert_eq!(turn(1, (0, 10)), (10, 0));
    let rect = Rect::new(1, 2, 4, 8);
    assert_eq!(turn_rect(1, rect), Rect::new(2, -4, 8, -1));
    assert_eq!(turn_rect(2, rect), Rect::new(-4, -8, -1, -2));
}

#[test]
fn floorplan_refuses_spirals_of_different_widths() {
    let a = Geometry::new(SpiralKind::Inductor2, 2000, 2100, 60_000, 1).unwrap();
    let b = Geometry::new(SpiralKind::Inductor2, 2620, 2100, 60_000, 1).unwrap();
    assert!(Floorplan::for_spirals(&[a, a]).is_ok());
    assert!(Floorplan::for_spirals(&[a, b]).is_err());
    assert!(Floorplan::for_spirals(&[]).is_err());
}

#[test]
fn refuses_a_node_whose_wiring_leaves_no_capacitor() {
    let process = Process::from_env().unwrap();
    // the plates take about 22 fF of the 315 fF, so 300 fF of wiring leaves none
    let heavy = NodeWiring([10e-15, 10e-15, 300e-15, 10e-15]);
    let error = HybridDesign::size(CARRIER, &process, &heavy)
        .unwrap_err()
        .to_string();
    assert!(error.contains("coupled"), "{error}");
    assert!(HybridDesign::size(0.0, &process, &wiring()).is_err());
}

#[test]
fn wiring_file_reads_every_node_once() {
    let text = wiring().text();
    assert!(text.starts_with("# written by kemiq hybrid-wiring"));
    assert_eq!(NodeWiring::parse(&text).unwrap(), wiring());
    for (broken, reason) in [
        (
            "in = 1e-14\nthrough = 1e-14\ncoupled = 1e-14\n",
            "no line for iso",
        ),
        (
            "in = 1e-14\nin = 1e-14\nthrough = 1e-14\ncoupled = 1e-14\niso = 1e-14\n",
            "twice",
        ),
        ("in 1e-14\n", "is not NODE = FARADS"),
        ("out = 1e-14\n", "is not NODE = FARADS"),
        ("in = ten\n", "is not NODE = FARADS"),
        (
            "in = -1e-15\nthrough = 1e-14\ncoupled = 1e-14\niso = 1e-14\n",
            "not a wiring",
        ),
        (
            "in = 10\nthrough = 1e-14\ncoupled = 1e-14\niso = 1e-14\n",
            "not a wiring",
        ),
        ("", "no line for in"),
    ] {
        let error = NodeWiring::parse(broken).unwrap_err();
        assert!(error.contains(reason), "{broken:?}: {error}");
    }
    let missing = std::env::temp_dir().join("kemiq-no-such-wiring.txt");
    assert!(NodeWiring::load(&missing).is_err());
}

#[test]
fn wiring_drift_fails_at_the_tolerance_and_names_the_worst_node() {
    let taken = wiring();
    let just_inside = NodeWiring([
        taken.0[0] + 0.99 * WIRING_TOLERANCE,
        taken.0[1],
        taken.0[2] - 0.5 * WIRING_TOLERANCE,
        taken.0[3],
    ]);
    let line = taken.compare(&just_inside).unwrap();
    assert!(line.contains("on in"), "{line}");
    // the larger difference named, in either order of the nodes
    for (low, high) in [(0, 3), (3, 0)] {
        let mut drifted = taken;
        drifted.0[low] += 0.2 * WIRING_TOLERANCE;
        drifted.0[high] -= 1.01 * WIRING_TOLERANCE;
        let error = taken.compare(&drifted).unwrap_err();
        assert!(error.contains(&format!("on {}", NODES[high])), "{error}");
    }
}
