mod common;

use common::process;
use kemiq_spiral::geometry::{
    min_diameter_nm, min_width_for_topvia2, Geometry, SpiralKind, MAX_WIDTH_NM,
};
use kemiq_spiral::model::{network, CARRIER_HZ};
use kemiq_spiral::sizing::{least, size, Request};
use kemiq_spiral::SpiralError;

fn sizing_reason(result: Result<kemiq_spiral::model::Spiral, SpiralError>) -> String {
    match result {
        Err(SpiralError::Sizing(reason)) => reason,
        other => panic!("expected a sizing error, got {other:?}"),
    }
}

#[test]
fn sized_spiral_meets_the_request() {
    let process = process();
    for (kind, inductance, min_width) in [
        (SpiralKind::Inductor2, 233.24e-12, None),
        (SpiralKind::Inductor2, 362.0e-12, min_width_for_topvia2(2)),
        (SpiralKind::Inductor3, 700.0e-12, Some(5000)),
    ] {
        let request = Request {
            min_width_nm: min_width,
            ..Request::new(kind, inductance)
        };
        let spiral = size(&request, &process).unwrap();
        let geometry = spiral.geometry;
        let again = Geometry::new(
            kind,
            geometry.width_nm,
            geometry.space_nm,
            geometry.diameter_nm,
            geometry.turns,
        );
        assert_eq!(
            again.unwrap(),
            geometry,
            "the sized geometry is not allowed"
        );
        assert!(geometry.width_nm >= min_width.unwrap_or(0));
        let value = spiral.network.effective_inductance();
        assert!(
            (value / inductance - 1.0).abs() <= request.tolerance,
            "{geometry}: {value:e} H"
        );
    }
}

/// An independent search: every d of every turn count and width, step by step, for the
/// least footprint within tolerance.
#[test]
fn sizing_finds_the_least_footprint() {
    let process = process();
    let request = Request {
        min_width_nm: Some(3900),
        ..Request::new(SpiralKind::Inductor2, 233.24e-12)
    };
    let sized = size(&request, &process).unwrap();
    let mut best: Option<(f64, Geometry)> = None;
    for turns in 1..=4u32 {
        for width in (3900..=4300).step_by(10) {
            let least = min_diameter_nm(width, request.space_nm, turns);
            let mut diameter = least + (10 - least.rem_euclid(10)) % 10;
            while let Ok(geometry) =
                Geometry::new(request.kind, width, request.space_nm, diameter, turns)
            {
                let value = network(&geometry, &process.stack, CARRIER_HZ).effective_inductance();
                if value > request.inductance * (1.0 + request.tolerance) {
                    break;
                }
                if (value / request.inductance - 1.0).abs() <= request.tolerance
                    && best.is_none_or(|(footprint, _)| geometry.footprint_m2() < footprint)
                {
                    best = Some((geometry.footprint_m2(), geometry));
                }
                diameter += 10;
            }
        }
    }
    let (footprint, geometry) = best.expect("the search found a spiral");
    println!("sized {}, search {geometry}", sized.geometry);
    assert!(
        sized.geometry.footprint_m2() <= footprint * (1.0 + 1e-12),
        "{} against {geometry}",
        sized.geometry
    );
}

#[test]
fn quality_floor_is_kept() {
    let process = process();
    let plain = size(&Request::new(SpiralKind::Inductor2, 329.85e-12), &process).unwrap();
    let floor = plain.network.quality() * 2.0;
    let request = Request {
        min_quality: Some(floor),
        ..Request::new(SpiralKind::Inductor2, 329.85e-12)
    };
    let better = size(&request, &process).unwrap();
    assert!(better.network.quality() >= floor);
    assert!(better.geometry.footprint_m2() > plain.geometry.footprint_m2());
    let impossible = Request {
        min_quality: Some(500.0),
        ..request
    };
    assert!(sizing_reason(size(&impossible, &process)).contains("Q of 500 or more"));
}

#[test]
fn refuses_what_no_allowed_spiral_gives() {
    let process = process();
    // the smallest inductor3 gives about 238 pH with its leads
    let reason = sizing_reason(size(
        &Request::new(SpiralKind::Inductor3, 233.24e-12),
        &process,
    ));
    assert!(
        reason.contains("no inductor3") && reason.contains("233.24 pH") && reason.contains("238.2"),
        "{reason}"
    );
    let reason = sizing_reason(size(&Request::new(SpiralKind::Inductor2, 1e-6), &process));
    assert!(reason.contains("1000000.00 pH"), "{reason}");
    let reason = sizing_reason(size(&Request::new(SpiralKind::Inductor2, 10e-12), &process));
    assert!(reason.contains("no inductor2"), "{reason}");
    let wide = Request {
        min_width_nm: Some(MAX_WIDTH_NM + 10),
        ..Request::new(SpiralKind::Inductor2, 300e-12)
    };
    assert!(sizing_reason(size(&wide, &process)).contains("over the model's maximum"));
}

#[test]
fn least_is_the_floor_of_what_sizing_reaches() {
    let process = process();
    let floor = Request {
        min_width_nm: Some(3860),
        min_topvia2_per_side: Some(2),
        ..Request::new(SpiralKind::Inductor3, 1.0)
    };
    let spiral = least(&floor, &process).unwrap();
    let geometry = spiral.geometry;
    assert_eq!(geometry.turns, 2, "{geometry:?}");
    assert!(geometry.topvia2_per_side() >= 2, "{geometry:?}");
    let d = min_diameter_nm(geometry.width_nm, geometry.space_nm, 2);
    assert_eq!(geometry.diameter_nm, d + (10 - d.rem_euclid(10)) % 10);
    let value = spiral.network.effective_inductance();
    eprintln!(
        "least inductor3 with 2 TopVia2 per side: {geometry:?}, {:.2} pH",
        value * 1e12
    );

    // sizing reaches it, and refuses just below it
    let at = |inductance: f64| Request {
        inductance,
        ..floor
    };
    assert!(size(&at(value), &process).is_ok());
    let reason = sizing_reason(size(&at(value * 0.998), &process));
    assert!(reason.contains("no inductor3"), "{reason}");

    // without the via floor the PCell's narrowest spiral is smaller still
    let bare = least(&Request::new(SpiralKind::Inductor3, 1.0), &process).unwrap();
    assert_eq!(bare.geometry.width_nm, 2000);
    assert!(bare.network.effective_inductance() < value);

    let wide = Request {
        min_width_nm: Some(MAX_WIDTH_NM + 10),
        ..floor
    };
    assert!(sizing_reason(least(&wide, &process)).contains("over the model's maximum"));
}
