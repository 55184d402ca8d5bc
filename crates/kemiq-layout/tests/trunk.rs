use std::path::Path;

use gds21::GdsElement;
use kemiq_layout::branch::Probe;
use kemiq_layout::cell::CellBuilder;
use kemiq_layout::geom::Rect;
use kemiq_layout::layers;
use kemiq_layout::route::{Load, Router};
use kemiq_layout::rules::{Conductor, Heating, Limits};
use kemiq_layout::trunk::{mean_height, Bar, FedTrunk};

fn limits() -> Limits {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../data/current_limits.txt");
    Limits::load(&path).expect("the committed limits table")
}

/// TopMetal1 bars 1.9 um high, one to a row of 7.11 um from `bottom`.
fn bars(bottom: i32, count: i32) -> Vec<Rect> {
    (0..count)
        .map(|row| Rect::new(0, bottom + row * 7110, 17000, bottom + row * 7110 + 1900))
        .collect()
}

#[test]
fn mean_height_is_the_mean_of_the_middles_on_the_grid() {
    // middles 200 and 1106 nm: 653 nm, down to 650 nm
    let bars = [Rect::new(0, 100, 10, 300), Rect::new(0, 1000, 10, 1212)];
    assert_eq!(mean_height(&bars).unwrap(), 650);
    assert!(mean_height(&[]).is_err());
}

#[test]
fn feed_sits_halfway_between_the_groups() {
    let (upper, lower) = (bars(20000, 2), bars(5000, 2));
    let fed = FedTrunk::new((1000, 4860), [&upper, &lower], -2000).unwrap();
    // middles 20.95 and 28.06 um above, 5.95 and 13.06 um below
    assert_eq!(fed.heights, [24505, 9505]);
    assert_eq!(fed.feed_y, 17005);
    assert_eq!(fed.heights[0] - fed.feed_y, fed.feed_y - fed.heights[1]);
    assert_eq!(fed.trunk, Rect::new(1000, 5000, 4860, 29010));
    // as tall as the trunk is wide, 3.86 um, from the port's edge across the trunk
    assert_eq!(fed.feed, Rect::new(-2000, 15075, 4860, 18935));
    assert_eq!(fed.port, Rect::new(-2000, 15075, 1000, 18935));

    let right = FedTrunk::new((1000, 4860), [&upper, &lower], 8000).unwrap();
    assert_eq!(right.feed, Rect::new(1000, 15075, 8000, 18935));
    assert_eq!(right.port, Rect::new(4860, 15075, 8000, 18935));
}

#[test]
fn a_feed_that_cannot_reach_the_port_is_refused() {
    let (upper, lower) = (bars(20000, 2), bars(5000, 2));
    let error = FedTrunk::new((1000, 4860), [&upper, &lower], 2000)
        .unwrap_err()
        .to_string();
    assert!(error.contains("lies within the trunk"), "{error}");
    assert!(FedTrunk::new((1000, 4860), [&upper, &[]], -2000).is_err());
    assert!(FedTrunk::new((1000, 1000), [&upper, &lower], -2000).is_err());

    // one bar 1.9 um high holds no feed 3.86 um high
    let single = bars(5000, 1);
    let error = FedTrunk::new((1000, 4860), [&single, &single], -2000)
        .unwrap_err()
        .to_string();
    assert!(error.contains("the feed misses its trunk"), "{error}");
}

fn trunks() -> [Rect; 2] {
    [
        Rect::new(-7000, 0, -3140, 30000),
        Rect::new(3140, 0, 7000, 30000),
    ]
}

#[test]
fn bar_crosses_each_trunk_over_its_height() {
    let rect = Rect::new(-7000, 28100, 7000, 30000);
    let bar = Bar::joining(rect, &trunks(), "the t1 bar").unwrap();
    let regions: Vec<Rect> = bar.crossings.iter().map(|c| c.region).collect();
    assert_eq!(
        regions,
        vec![
            Rect::new(-7000, 28100, -3140, 30000),
            Rect::new(3140, 28100, 7000, 30000)
        ]
    );

    let sections = bar.sections(-1500, &Heating::Die);
    let labels: Vec<&str> = sections.iter().map(|s| s.label.as_str()).collect();
    assert_eq!(labels, ["bar", "TopVia2 1", "TopVia2 2"]);
    assert_eq!(
        sections[0].probe,
        Probe::Line {
            layer: Conductor::TopMetal1,
            from: (-1500, 28095),
            to: (-1500, 30005),
        }
    );

    // 2.86 um by 0.9 um inside each crossing: two TopVia2 at 1.96 um pitch
    let limits = limits();
    let router = Router::new(&limits);
    let mut cell = CellBuilder::new("bar");
    bar.draw(&mut cell, &router, &Load::new(1e-3, Heating::Die), "t1 bar")
        .unwrap();
    let cuts: Vec<(i32, i32)> = cell
        .finish()
        .elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsBoundary(b) if b.layer == layers::TOPVIA2.number => {
                Some((b.xy[0].x, b.xy[0].y))
            }
            _ => None,
        })
        .collect();
    assert_eq!(cuts.len(), 4);
    assert!(cuts.iter().all(|&(_, y)| y == 28600), "{cuts:?}");
}

#[test]
fn bar_that_misses_a_trunk_or_its_current_is_refused() {
    let rect = Rect::new(-7000, 28100, 7000, 30000);
    // the right trunk stops 1 um short of the bar's top
    let short = [trunks()[0], Rect::new(3140, 0, 7000, 29000)];
    let error = Bar::joining(rect, &short, "the t1 bar")
        .unwrap_err()
        .to_string();
    assert!(
        error.contains("the t1 bar meets 1 of its 2 trunks"),
        "{error}"
    );
    assert!(Bar::joining(rect, &[], "the t1 bar").is_err());

    let limits = limits();
    let router = Router::new(&limits);
    let bar = Bar::joining(rect, &trunks(), "the t1 bar").unwrap();
    let error = bar
        .draw(
            &mut CellBuilder::new("bar"),
            &router,
            &Load::new(100e-3, Heating::Die),
            "t1 bar",
        )
        .unwrap_err()
        .to_string();
    assert!(error.contains("t1 bar TopVia2: 2 TopVia2 fit"), "{error}");
}
