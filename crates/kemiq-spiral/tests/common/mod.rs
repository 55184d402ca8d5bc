#![allow(dead_code)]

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use kemiq_spiral::geometry::Geometry;
use kemiq_spiral::stack::{Process, KIT};

/// A fresh folder of this test run, std::env::temp_dir()/kemiq-spiral-tests-<pid>/<name>.
pub fn test_folder(name: &str) -> PathBuf {
    let folder = std::env::temp_dir()
        .join(format!("kemiq-spiral-tests-{}", std::process::id()))
        .join(name);
    if folder.exists() {
        fs::remove_dir_all(&folder).expect("old test folder removed");
    }
    fs::create_dir_all(&folder).expect("test folder created");
    folder
}

pub fn kit() -> PathBuf {
    let root =
        std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the folder that holds the kit");
    Path::new(&root).join(KIT)
}

pub fn process() -> Process {
    Process::from_env().expect("the kit's stack and extraction rules")
}

pub fn fixture(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/fixtures")
        .join(name)
}

/// One line of the probe's list: name, PCell and parameters as KLayout takes them.
pub struct Asked {
    pub name: String,
    pub pcell: &'static str,
    pub width: String,
    pub space: String,
    pub diameter: String,
    pub turns: u32,
}

impl Asked {
    pub fn of(name: &str, geometry: &Geometry) -> Asked {
        let parameters = geometry.pcell_parameters();
        Asked {
            name: name.to_string(),
            pcell: geometry.kind.pcell(),
            width: parameters[0].1.clone(),
            space: parameters[1].1.clone(),
            diameter: parameters[2].1.clone(),
            turns: geometry.turns,
        }
    }

    pub fn raw(
        name: &str,
        pcell: &'static str,
        width_nm: i64,
        space_nm: i64,
        diameter_nm: i64,
        turns: u32,
    ) -> Asked {
        let micrometres = |nm: i64| format!("{}.{:03}u", nm / 1000, nm % 1000);
        Asked {
            name: name.to_string(),
            pcell,
            width: micrometres(width_nm),
            space: micrometres(space_nm),
            diameter: micrometres(diameter_nm),
            turns,
        }
    }
}

/// Draws each geometry with the kit's PCell in KLayout and returns the probe's figures by name.
pub fn probe(folder: &Path, asked: &[Asked]) -> BTreeMap<String, BTreeMap<String, f64>> {
    probe_into(folder, asked, None)
}

/// As `probe`, and writes the spirals into `gds`, the n-th of the list at x = n mm.
pub fn probe_into(
    folder: &Path,
    asked: &[Asked],
    gds: Option<&Path>,
) -> BTreeMap<String, BTreeMap<String, f64>> {
    let listing = folder.join("geometries.txt");
    let text: String = asked
        .iter()
        .map(|a| {
            format!(
                "{} {} {} {} {} {}\n",
                a.name, a.pcell, a.width, a.space, a.diameter, a.turns
            )
        })
        .collect();
    fs::write(&listing, text).expect("geometry list written");
    let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/pcell_probe.py");
    let mut command = Command::new("klayout");
    command
        .arg("-zz")
        .arg("-rd")
        .arg(format!("geometries={}", listing.display()));
    if let Some(gds) = gds {
        command.arg("-rd").arg(format!("gds={}", gds.display()));
    }
    let output = command
        .arg("-r")
        .arg(&script)
        .env("KLAYOUT_PATH", kit().join("libs.tech/klayout"))
        .env("TMPDIR", private_tmp(folder))
        .env("PDK", KIT)
        .current_dir(folder)
        .stdin(Stdio::null())
        .output()
        .unwrap_or_else(|error| panic!("klayout did not start (it must be on PATH): {error}"));
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    fs::write(folder.join("probe.log"), format!("{stdout}\n{stderr}")).expect("probe log written");
    assert!(output.status.success(), "the PCell probe failed: {stderr}");

    let mut figures = BTreeMap::new();
    for line in stdout.lines() {
        let mut words = line.split_whitespace();
        let Some(name) = words.next() else { continue };
        if !asked.iter().any(|a| a.name == name) {
            continue;
        }
        let values: BTreeMap<String, f64> = words
            .map(|word| {
                let (key, value) = word
                    .split_once('=')
                    .unwrap_or_else(|| panic!("unparsed probe word {word:?}"));
                let value: f64 = value
                    .parse()
                    .unwrap_or_else(|_| panic!("unparsed probe value {word:?}"));
                (key.to_string(), value)
            })
            .collect();
        assert!(
            figures.insert(name.to_string(), values).is_none(),
            "{name} printed twice"
        );
    }
    for a in asked {
        assert!(
            figures.contains_key(&a.name),
            "the probe printed nothing for {}",
            a.name
        );
    }
    figures
}

pub fn figure(figures: &BTreeMap<String, f64>, key: &str) -> f64 {
    *figures
        .get(key)
        .unwrap_or_else(|| panic!("the probe printed no {key}"))
}

/// Runs ngspice in batch mode on `deck` in `folder` and returns the figures printed as
/// `name = value`, each exactly once.
pub fn ngspice(folder: &Path, deck: &str, names: &[String]) -> BTreeMap<String, f64> {
    let deck_path = folder.join("deck.cir");
    fs::write(&deck_path, deck).expect("deck written");
    let output = Command::new("ngspice")
        .arg("-b")
        .arg("-o")
        .arg("ngspice.log")
        .arg("deck.cir")
        .current_dir(folder)
        .env("PDK", KIT)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .output()
        .unwrap_or_else(|error| panic!("ngspice did not start (it must be on PATH): {error}"));
    let log = fs::read_to_string(folder.join("ngspice.log")).expect("ngspice log read");
    let console = format!(
        "{}\n{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    for text in [&log, &console] {
        if let Some(line) = text.lines().map(str::trim).find(|line| {
            line.starts_with("Error")
                || line.to_ascii_lowercase().contains("error:")
                || line.contains("singular matrix")
        }) {
            panic!(
                "ngspice reported {line:?}; see {}",
                folder.join("ngspice.log").display()
            );
        }
    }
    assert!(
        output.status.success(),
        "ngspice ended with {}",
        output.status
    );
    let mut figures = BTreeMap::new();
    for name in names {
        let printed: Vec<&str> = log
            .lines()
            .filter_map(|line| {
                let (left, right) = line.split_once('=')?;
                (left.trim() == name).then(|| right.trim())
            })
            .collect();
        assert_eq!(
            printed.len(),
            1,
            "figure {name} printed {} times",
            printed.len()
        );
        let value: f64 = printed[0]
            .parse()
            .unwrap_or_else(|_| panic!("figure {name} is not a number: {:?}", printed[0]));
        assert!(value.is_finite(), "figure {name} is {value}");
        figures.insert(name.clone(), value);
    }
    figures
}

/// A temporary folder of the run's own. The kit's PCell library writes each preprocessed
/// module to the same name in the temporary folder and deletes it after loading, so two
/// KLayout processes that start together with a shared one can lose each other's files.
pub fn private_tmp(folder: &Path) -> PathBuf {
    let tmp = folder.join("tmp");
    fs::create_dir_all(&tmp).expect("temporary folder made");
    tmp
}
