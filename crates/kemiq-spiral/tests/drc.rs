mod common;

use std::collections::BTreeMap;
use std::fs;
use std::process::{Command, Stdio};

use common::{kit, private_tmp, probe_into, test_folder, Asked};
use kemiq_spiral::geometry::{min_diameter_nm, Geometry, SpiralKind};
use kemiq_spiral::stack::KIT;

/// Runs the kit's DRC on the spirals, front-end and density rules left out, and returns the
/// rules that each one breaks.
fn kit_drc(name: &str, asked: &[Asked]) -> Vec<BTreeMap<String, usize>> {
    let folder = test_folder(name);
    let gds = folder.join("spirals.gds");
    probe_into(&folder, asked, Some(&gds));
    let run = folder.join("drc");
    let script = kit().join("libs.tech/klayout/tech/drc/run_drc.py");
    let mut command = Command::new("python3");
    command
        .arg(&script)
        .arg(format!("--path={}", gds.display()))
        .arg("--topcell=spirals")
        .arg(format!("--run_dir={}", run.display()))
        .arg("--no_feol")
        .arg("--no_density");
    let output = command
        .env("KLAYOUT_PATH", kit().join("libs.tech/klayout"))
        .env("TMPDIR", private_tmp(&folder))
        .env("PDK", KIT)
        .stdin(Stdio::null())
        .output()
        .unwrap_or_else(|error| panic!("python3 did not start for the kit's DRC: {error}"));
    let log = format!(
        "{}\n{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    fs::write(folder.join("drc.log"), &log).expect("DRC log written");

    // one report per run; the run ends in failure whenever a rule is broken, so its status says nothing
    let reports: Vec<_> = fs::read_dir(&run)
        .unwrap_or_else(|error| {
            panic!(
                "the kit's DRC wrote no run folder {}: {error}\n{log}",
                run.display()
            )
        })
        .filter_map(|entry| entry.ok().map(|entry| entry.path()))
        .filter(|path| {
            path.extension()
                .is_some_and(|extension| extension == "lyrdb")
        })
        .collect();
    assert_eq!(
        reports.len(),
        1,
        "expected one DRC report in {}:\n{log}",
        run.display()
    );
    let report = fs::read_to_string(&reports[0]).expect("DRC report read");
    assert!(
        report.contains("<items>") || report.contains("<items/>") || report.contains("<items />"),
        "unread DRC report"
    );

    // the deck reports in the cell where a fault lies, each spiral's own cell or the top cell
    let mut broken = vec![BTreeMap::new(); asked.len()];
    for item in report.split("<item>").skip(1) {
        let category = between(item, "<category>", "</category>")
            .trim_matches('\'')
            .to_string();
        let cell = between(item, "<cell>", "</cell>");
        let index = match asked.iter().position(|a| a.name == cell) {
            Some(index) => index,
            None => {
                assert_eq!(cell, "spirals", "DRC item in an unknown cell");
                let value = between(item, "<value>", "</value>");
                let x: f64 = value
                    .split(['(', ',', ';', ' '])
                    .find_map(|word| word.parse().ok())
                    .unwrap_or_else(|| panic!("unparsed DRC value {value:?}"));
                (x / 1000.0).round() as usize
            }
        };
        assert!(
            index < asked.len(),
            "DRC item in {cell} belongs to no spiral"
        );
        *broken[index].entry(category).or_insert(0) += 1;
    }
    broken
}

fn between<'a>(text: &'a str, start: &str, end: &str) -> &'a str {
    let from = text
        .find(start)
        .map(|at| at + start.len())
        .unwrap_or_else(|| panic!("no {start} in DRC item"));
    let to = text[from..]
        .find(end)
        .map(|at| from + at)
        .unwrap_or_else(|| panic!("no {end} in DRC item"));
    &text[from..to]
}

/// Allowed geometries spread over the range by a fixed linear congruential sequence.
fn sample(count: usize) -> Vec<Geometry> {
    let mut state: u64 = 2_412_500;
    let mut next = |range: u64| {
        state = state
            .wrapping_mul(6_364_136_223_846_793_005)
            .wrapping_add(1_442_695_040_888_963_407);
        (state >> 33) % range
    };
    let mut geometries = Vec::new();
    while geometries.len() < count {
        let kind = if next(2) == 0 {
            SpiralKind::Inductor2
        } else {
            SpiralKind::Inductor3
        };
        let turns: Vec<u32> = kind.turn_counts().filter(|turns| *turns <= 5).collect();
        let turns = turns[next(turns.len() as u64) as usize];
        let width = 2000 + 10 * next(1201) as i64;
        let space = 2100 + 5 * next(600) as i64;
        let least = min_diameter_nm(width, space, turns);
        let diameter = least + (10 - least.rem_euclid(10)) % 10 + 10 * next(10_000) as i64;
        if let Ok(geometry) = Geometry::new(kind, width, space, diameter, turns) {
            geometries.push(geometry);
        }
    }
    geometries
}

#[test]
fn kit_drc_passes_allowed_and_flags_refused_geometries() {
    use SpiralKind::*;
    let mut allowed = vec![
        Geometry::kit_default(Inductor2),
        Geometry::kit_default(Inductor3),
        Geometry::new(Inductor2, 3900, 2100, 41_520, 2).unwrap(),
        Geometry::new(Inductor2, 3900, 2100, 71_000, 3).unwrap(),
        Geometry::new(Inductor3, 5860, 2105, 110_000, 4).unwrap(),
        Geometry::new(Inductor3, 7820, 2100, 80_000, 2).unwrap(),
        Geometry::new(Inductor2, 20_000, 2100, 120_000, 1).unwrap(),
        Geometry::new(Inductor2, 2000, 2105, 80_000, 5).unwrap(),
    ];
    allowed.extend(sample(24));
    // refused: the kit-notes probe, TopVia2 arrays short of enclosure, a width that needs slits
    let offgrid: &[&str] = &["topmetal2_drw_Offgrid", "topmetal2_drw_Angle45"];
    let enclosure: &[&str] = &["TV2.c", "TV2.d"];
    let refused = [
        ("inductor2", 5000, 2100, 40_000, 2, offgrid),
        ("inductor2", 3860, 2100, 41_520, 2, enclosure),
        ("inductor2", 3890, 2100, 42_000, 2, enclosure),
        ("inductor2", 5830, 2100, 90_000, 3, enclosure),
        ("inductor3", 7780, 2100, 80_000, 2, enclosure),
        ("inductor3", 7790, 2100, 80_000, 2, enclosure),
        ("inductor2", 30_000, 2100, 149_960, 1, &["Slt.c.TM2"]),
    ];
    let mut asked: Vec<Asked> = allowed
        .iter()
        .enumerate()
        .map(|(index, geometry)| Asked::of(&format!("allowed{index}"), geometry))
        .collect();
    for (index, (pcell, w, s, d, turns, _)) in refused.iter().enumerate() {
        let kind = if *pcell == "inductor2" {
            Inductor2
        } else {
            Inductor3
        };
        assert!(
            Geometry::new(kind, *w, *s, *d, *turns).is_err(),
            "{pcell} {w} {s} {d} {turns} allowed"
        );
        asked.push(Asked::raw(
            &format!("refused{index}"),
            pcell,
            *w,
            *s,
            *d,
            *turns,
        ));
    }

    let broken = kit_drc("kit-drc", &asked);
    for (index, geometry) in allowed.iter().enumerate() {
        assert!(
            broken[index].is_empty(),
            "{geometry} breaks {:?}",
            broken[index]
        );
    }
    for (offset, (pcell, w, s, d, turns, rules)) in refused.iter().enumerate() {
        let found = &broken[allowed.len() + offset];
        println!("{pcell} w {w} s {s} d {d} nr_r {turns} breaks {found:?}");
        for rule in rules.iter() {
            assert!(
                found.contains_key(*rule),
                "{pcell} {w} {s} {d} {turns} does not break {rule}: {found:?}"
            );
        }
    }
}
