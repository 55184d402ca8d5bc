use std::fs;

use kemiq_layout::device::DeviceView;
use kemiq_layout::geom::Rect;
use kemiq_layout::route::{self, DeviceStack, Load, Router};
use kemiq_layout::rules::{Conductor, Heating};

mod common;
use common::{limits, run_dir, stand_in_npn};

// derated to the hottest die, 125 C: exp(0.8 / (2 k) (1/398.15 K - 1/378.15 K)) = 0.5398
const DIE: f64 = 0.539_8;

fn at_die(current: f64) -> Load {
    Load::new(current, Heating::Die)
}

#[test]
fn via_array_holds_its_current_and_one_step_more_is_refused() {
    let limits = limits();
    let router = Router::new(&limits);
    // four Via1 in a row: 0.19 um cuts at 0.48 um pitch
    let region = Rect::new(0, 0, 190 + 3 * 480, 190);
    let capacity = 4.0 * 0.4e-3 * DIE;
    let cuts = router
        .cuts(Conductor::Via1, region, &at_die(capacity * 0.999), "row")
        .unwrap();
    assert_eq!(cuts.len(), 4);
    let error = router
        .cuts(Conductor::Via1, region, &at_die(capacity * 1.001), "row")
        .unwrap_err()
        .to_string();
    assert!(
        error.contains("row: 4 Via1 fit") && error.contains("needs 5"),
        "{error}"
    );
    assert_eq!(
        router
            .cuts_needed(Conductor::TopVia2, &at_die(18.75e-3), "tail")
            .unwrap(),
        4
    );
}

#[test]
fn strap_is_sized_from_its_current_and_one_step_more_is_refused() {
    let limits = limits();
    let router = Router::new(&limits);
    // Metal2 at 2 mA per um: 2.1592 mA needs 2.000 um at 125 C
    let current = 2.0 * 2e-3 * DIE;
    let width = |current: f64, room: i32| {
        router.strap_width(Conductor::Metal2, &at_die(current), 0, room, "strap")
    };
    assert_eq!(width(current * 0.9999, 2000).unwrap(), 2000);
    let error = width(current * 1.0001, 2000).unwrap_err().to_string();
    assert!(
        error.contains("needs 2.005 um, 2.000 um of room"),
        "{error}"
    );
    // a floor wider than the current needs is kept
    assert_eq!(
        router
            .strap_width(Conductor::Metal2, &at_die(1e-6), 300, 300, "track")
            .unwrap(),
        300
    );

    // over a quad device the metal is hotter: 4.69 mA at 1.2 V through 1429.2 K/W is 8.0 K
    let hot = Load::new(
        2.0 * 2e-3 * DIE,
        Heating::Device {
            name: "xq1_1".into(),
            current: 4.6875e-3,
            vce: 1.2,
            thermal_resistance: 1429.2,
        },
    );
    assert!(router
        .strap_width(Conductor::Metal2, &hot, 0, 2000, "hot strap")
        .is_err());
}

#[test]
fn trunk_is_wide_enough_for_its_crossings_and_its_current() {
    let limits = limits();
    let router = Router::new(&limits);
    // two TopVia2 of 0.9 um at 1.96 um pitch with 0.5 um enclosure: 3.86 um
    let two_cuts = at_die(2.0 * 10e-3 * DIE * 0.999);
    let light = at_die(1e-3);
    assert_eq!(
        route::trunk_width(&router, &two_cuts, &light, "trunk").unwrap(),
        3860
    );
    // 69 mA on TopMetal2 at 16 mA per um needs 7.989 um, drawn 7.990 um
    assert_eq!(
        route::trunk_width(&router, &two_cuts, &at_die(69e-3), "trunk").unwrap(),
        7990
    );
}

#[test]
fn refuses_what_it_cannot_size() {
    let limits = limits();
    let router = Router::new(&limits);
    let region = Rect::new(0, 0, 1000, 1000);
    for current in [f64::NAN, -1e-3, f64::INFINITY] {
        assert!(router
            .cuts(Conductor::Via1, region, &at_die(current), "bad")
            .is_err());
    }
    let error = router
        .cuts(Conductor::Metal2, region, &at_die(1e-3), "plate")
        .unwrap_err()
        .to_string();
    assert!(error.contains("Metal2 is no cut layer"), "{error}");
    // an empty region is refused even for no current
    assert!(router
        .cuts(
            Conductor::Via1,
            Rect::new(0, 0, 100, 100),
            &at_die(0.0),
            "tiny"
        )
        .is_err());
}

#[test]
fn device_contacts_set_the_device_current() {
    let dir = run_dir("route-pcell");
    stand_in_npn(&["C", "B", "E"])
        .save(dir.join("npn13G2_nx10.gds"))
        .unwrap();
    let view = DeviceView::load(&dir, "npn13G2_nx10", &["C", "B", "E"]).unwrap();
    let stack = DeviceStack::of(&view).unwrap();
    // ten collector bars of 1.65 um hold five squares at 0.36 um pitch each
    assert_eq!((stack.c_contacts, stack.e_vias), (50, 80));
    let limits = limits();
    let router = Router::new(&limits);
    // 50 contacts of 0.3 mA at 125 C carry 8.097 mA
    let capacity = 50.0 * 0.3e-3 * DIE;
    assert!(stack
        .check_pcell(&router, &at_die(capacity * 0.999), "device")
        .is_ok());
    let error = stack
        .check_pcell(&router, &at_die(capacity * 1.001), "device")
        .unwrap_err()
        .to_string();
    assert!(
        error.contains("device collector contact bars: 50 Cont"),
        "{error}"
    );
    fs::remove_dir_all(dir).unwrap();
}
