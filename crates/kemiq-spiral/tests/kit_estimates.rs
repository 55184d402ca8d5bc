mod common;

use common::{figure, probe, process, test_folder, Asked};
use kemiq_spiral::geometry::{Geometry, SpiralKind};
use kemiq_spiral::model::{evaluate, InductanceForm, CARRIER_HZ};

/// The model's L and R at the PCell defaults against the PCell's own estimates, which KLayout
/// reads from the kit (lEstim and rEstim).
///
/// The estimates match the octagon alone and the metal alone: the model adds the loop of the
/// 30 um leads that the PCell draws and the TopVia2 cuts at each landing, so those are held to
/// the estimates separately and only reported.
#[test]
fn model_against_the_kit_estimates() {
    let folder = test_folder("kit-estimates");
    let process = process();
    let defaults = [
        Geometry::kit_default(SpiralKind::Inductor2),
        Geometry::kit_default(SpiralKind::Inductor3),
    ];
    let asked: Vec<Asked> = defaults
        .iter()
        .map(|geometry| Asked::of(geometry.kind.pcell(), geometry))
        .collect();
    let figures = probe(&folder, &asked);
    for geometry in &defaults {
        let drawn = &figures[geometry.kind.pcell()];
        let (estimated_l, estimated_r) = (
            figure(drawn, "estimated_inductance"),
            figure(drawn, "estimated_resistance"),
        );
        let spiral = evaluate(geometry, &process, CARRIER_HZ).unwrap();
        let body = spiral.body_inductance;
        let metal = spiral.resistance_dc.topmetal2 + spiral.resistance_dc.topmetal1;
        println!(
            "{geometry}: kit {:.3} pH, {:.4} ohm; model octagon {:.3} pH ({:+.1} %), modified Wheeler {:.3} pH, monomial {:.3} pH, leads {:.3} pH, at the carrier {:.3} pH ({:+.1} %); DC metal {:.4} ohm ({:+.1} %), TopVia2 {:.4} ohm, at the carrier {:.4} ohm, Q {:.2}",
            estimated_l * 1e12,
            estimated_r,
            body * 1e12,
            (body / estimated_l - 1.0) * 100.0,
            kemiq_spiral::model::body_inductance(geometry, InductanceForm::ModifiedWheeler) * 1e12,
            kemiq_spiral::model::body_inductance(geometry, InductanceForm::Monomial) * 1e12,
            spiral.lead_inductance * 1e12,
            spiral.network.effective_inductance() * 1e12,
            (spiral.network.effective_inductance() / estimated_l - 1.0) * 100.0,
            metal,
            (metal / estimated_r - 1.0) * 100.0,
            spiral.resistance_dc.topvia2,
            spiral.network.resistance,
            spiral.network.quality()
        );
        // the kit's defaults are 33.303 pH and 577.7 mohm, and 221.5 pH and 1.386 ohm
        let (kit_l, kit_r) = match geometry.kind {
            SpiralKind::Inductor2 => (33.303e-12, 0.5777),
            SpiralKind::Inductor3 => (221.5e-12, 1.386),
        };
        assert!(
            (estimated_l / kit_l - 1.0).abs() < 1e-9 && (estimated_r / kit_r - 1.0).abs() < 1e-9,
            "{geometry}: the PCell's estimates changed"
        );
        assert!(
            (body / estimated_l - 1.0).abs() < 0.1,
            "{geometry}: octagon {body:e} H against the kit's {estimated_l:e} H"
        );
        assert!(
            metal / estimated_r > 0.67 && metal / estimated_r < 1.5,
            "{geometry}: metal {metal} ohm against the kit's {estimated_r} ohm"
        );
        let total = spiral.network.effective_inductance();
        assert!(
            total / estimated_l > 0.5 && total / estimated_l < 2.0,
            "{geometry}: {total:e} H against {estimated_l:e} H"
        );
    }
}
