use std::ops::RangeInclusive;

use crate::error::Result;
use kemiq_layout::geom::Rect;
use kemiq_layout::layers::{self, Layer};
use kemiq_layout::layers::{METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2};
use kemiq_layout::route::{Load, Router, ENDCAP};
use kemiq_layout::rules::Conductor;

/// Metal levels of a via stack, from Metal1 (0) to TopMetal2 (6).
const METALS: [Layer; 7] = [
    METAL1.drawing,
    METAL2.drawing,
    METAL3.drawing,
    METAL4.drawing,
    METAL5.drawing,
    TOPMETAL1.drawing,
    TOPMETAL2.drawing,
];

/// The cut above each metal level, and its enclosure by the metals on both sides.
const CUTS: [(Layer, Conductor, i32); 6] = [
    (layers::VIA1, Conductor::Via1, layers::VIA_ENCLOSURE),
    (layers::VIA2, Conductor::Via2, layers::VIA_ENCLOSURE),
    (layers::VIA3, Conductor::Via3, layers::VIA_ENCLOSURE),
    (layers::VIA4, Conductor::Via4, layers::VIA_ENCLOSURE),
    (
        layers::TOPVIA1,
        Conductor::TopVia1,
        layers::TOPVIA1_ENCLOSURE,
    ),
    (
        layers::TOPVIA2,
        Conductor::TopVia2,
        layers::TOPVIA2_ENCLOSURE,
    ),
];

/// The cuts between the lowest and the highest of `levels`.
fn cuts_between(levels: &RangeInclusive<usize>) -> &'static [(Layer, Conductor, i32)] {
    &CUTS[*levels.start()..*levels.end()]
}

/// Metal on each of `levels` over `region` and every cut between them that fits, refused
/// where fewer fit than `load` needs.
pub fn via_stack(
    router: &Router,
    region: Rect,
    levels: RangeInclusive<usize>,
    load: &Load,
    what: &str,
) -> Result<Vec<(Layer, Rect)>> {
    let cuts = cuts_between(&levels);
    let mut shapes: Vec<(Layer, Rect)> = METALS[levels].iter().map(|m| (*m, region)).collect();
    for (layer, conductor, enclosure) in cuts {
        let placed = router.cuts(*conductor, region.shrunk(*enclosure), load, what)?;
        shapes.extend(placed.into_iter().map(|cut| (*layer, cut)));
    }
    Ok(shapes)
}

/// Each cut layer of a via stack on `levels` over `region`, for the current-density check.
pub fn via_stack_cuts(region: Rect, levels: RangeInclusive<usize>) -> Vec<(Conductor, Rect)> {
    cuts_between(&levels)
        .iter()
        .map(|(_, conductor, _)| (*conductor, region))
        .collect()
}

/// A square of `side` about (`x`, `y`).
pub fn square_at(x: i32, y: i32, side: i32) -> Rect {
    Rect::new(x - side / 2, y - side / 2, x + side / 2, y + side / 2)
}

/// Metal1 from a device's base bar to its base track, and the Via1 onto the track.
pub struct Stub {
    pub metal: Rect,
    pub via: Rect,
}

/// The stub from `base_bar` to the track that spans `track` in x, on the side where the
/// track lies.
pub fn base_stub(base_bar: Rect, track: (i32, i32)) -> Stub {
    let x = (track.0 + track.1) / 2;
    let y = (base_bar.y0 + base_bar.y1) / 2;
    let metal = if x < base_bar.x0 {
        Rect::new(
            track.0 - ENDCAP,
            base_bar.y0,
            base_bar.x0 + 2 * ENDCAP,
            base_bar.y1,
        )
    } else {
        Rect::new(
            base_bar.x1 - 2 * ENDCAP,
            base_bar.y0,
            track.1 + ENDCAP,
            base_bar.y1,
        )
    };
    Stub {
        metal,
        via: square_at(x, y, layers::VIA_SIZE),
    }
}

#[cfg(test)]
mod tests {
    use std::path::Path;

    use super::*;
    use kemiq_eq::electromigration::derating;
    use kemiq_layout::rules::{Heating, Limits};

    fn limits() -> Limits {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../data/current_limits.txt");
        Limits::load(&path).unwrap()
    }

    #[test]
    fn a_stack_fills_its_region_and_refuses_a_load_past_its_cuts() {
        let limits = limits();
        let router = Router::new(&limits);
        let load = |current: f64| Load::new(current, Heating::Die);

        // 4 um less the enclosure on both sides holds two TopVia2 each way
        let region = Rect::new(0, 0, 4_000, 4_000);
        let per_cut = limits.rating(Conductor::TopVia2).value * derating(125.0).unwrap();
        let shapes = via_stack(
            &router,
            region,
            5..=6,
            &load(4.0 * per_cut * 0.999_999),
            "test",
        )
        .unwrap();
        let count = |layer: Layer| shapes.iter().filter(|(l, _)| *l == layer).count();
        assert_eq!(count(layers::TOPVIA2), 4);
        assert_eq!(count(METAL5.drawing), 0);
        for metal in [TOPMETAL1, TOPMETAL2] {
            assert_eq!(count(metal.drawing), 1);
        }
        let error = via_stack(
            &router,
            region,
            5..=6,
            &load(4.0 * per_cut * 1.000_001),
            "test",
        )
        .unwrap_err()
        .to_string();
        assert!(
            error.contains("test") && error.contains("TopVia2"),
            "{error}"
        );

        let cuts: Vec<Conductor> = via_stack_cuts(region, 0..=5)
            .into_iter()
            .map(|(conductor, _)| conductor)
            .collect();
        assert_eq!(
            cuts,
            [
                Conductor::Via1,
                Conductor::Via2,
                Conductor::Via3,
                Conductor::Via4,
                Conductor::TopVia1
            ]
        );
        assert!(via_stack_cuts(region, 3..=3).is_empty());
    }

    #[test]
    fn a_base_stub_reaches_its_track_on_either_side() {
        let bar = Rect::new(1_000, 0, 5_000, 240);
        let left = base_stub(bar, (200, 500));
        assert_eq!(left.metal, Rect::new(150, 0, 1_100, 240));
        assert_eq!(left.via, Rect::new(255, 25, 445, 215));
        let right = base_stub(bar, (5_500, 5_800));
        assert_eq!(right.metal, Rect::new(4_900, 0, 5_850, 240));
        assert_eq!(right.via, Rect::new(5_555, 25, 5_745, 215));
    }
}
