use std::collections::BTreeMap;
use std::ffi::OsStr;
use std::fs;
use std::io::ErrorKind;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use crate::error::{EqError, Result};

/// The kit every run uses, whatever the machine's default PDK is.
pub const KIT: &str = "ihp-sg13g2";

const NGSPICE: &str = "ngspice";
const DECK_FILE: &str = "deck.cir";
const LOG_FILE: &str = "ngspice.log";
const SPICEINIT: &str = ".spiceinit";

/// The IHP SG13G2 kit under a PDK_ROOT.
#[derive(Clone, Debug)]
pub struct Kit {
    pdk_root: PathBuf,
}

impl Kit {
    /// Finds the kit under PDK_ROOT of this process.
    pub fn from_env() -> Result<Kit> {
        Kit::locate(std::env::var_os("PDK_ROOT").as_deref())
    }

    /// Finds the kit under the given PDK_ROOT; `None` stands for an unset variable.
    pub fn locate(pdk_root: Option<&OsStr>) -> Result<Kit> {
        let pdk_root = match pdk_root {
            Some(root) if !root.is_empty() => PathBuf::from(root),
            _ => {
                return Err(EqError::Param(format!(
                    "PDK_ROOT is not set: it must name the folder that holds {KIT}"
                )))
            }
        };
        let kit = Kit { pdk_root };
        for path in [kit.root(), kit.models(), kit.spiceinit()] {
            if !path.exists() {
                return Err(EqError::Io {
                    source: std::io::Error::new(
                        ErrorKind::NotFound,
                        format!("not found under PDK_ROOT {}", kit.pdk_root.display()),
                    ),
                    path,
                });
            }
        }
        Ok(kit)
    }

    pub fn pdk_root(&self) -> &Path {
        &self.pdk_root
    }

    pub fn root(&self) -> PathBuf {
        self.pdk_root.join(KIT)
    }

    pub fn models(&self) -> PathBuf {
        self.root().join("libs.tech/ngspice/models")
    }

    pub fn spiceinit(&self) -> PathBuf {
        self.root().join("libs.tech/ngspice").join(SPICEINIT)
    }

    /// A `.lib` line for a section of one of the kit's model libraries.
    pub fn library(&self, file: &str, section: &str) -> String {
        format!(".lib \"{}\" {section}", self.models().join(file).display())
    }
}

/// A deck: title, circuit lines and the control script that prints the figures.
#[derive(Clone, Debug)]
pub struct Deck {
    pub title: String,
    pub circuit: Vec<String>,
    pub control: Vec<String>,
}

impl Deck {
    /// The deck as ngspice reads it, with a single thread set at the top of the control block.
    pub fn text(&self) -> String {
        let mut text = format!("* {}\n", self.title);
        for line in &self.circuit {
            text.push_str(line);
            text.push('\n');
        }
        text.push_str(".control\nset num_threads=1\n");
        for line in &self.control {
            text.push_str(line);
            text.push('\n');
        }
        text.push_str(".endc\n.end\n");
        text
    }
}

/// Figures parsed from one run.
#[derive(Clone, Debug)]
pub struct Figures {
    run: PathBuf,
    values: BTreeMap<String, f64>,
}

impl Figures {
    pub fn value(&self, name: &str) -> Result<f64> {
        self.values
            .get(name)
            .copied()
            .ok_or_else(|| EqError::Spice {
                run: self.run.clone(),
                reason: format!("figure {name} was not asked of the run"),
            })
    }

    pub fn iter(&self) -> impl Iterator<Item = (&str, f64)> {
        self.values
            .iter()
            .map(|(name, value)| (name.as_str(), *value))
    }
}

/// One finished ngspice run.
#[derive(Clone, Debug)]
pub struct Run {
    pub folder: PathBuf,
    pub figures: Figures,
    pub log: String,
}

impl Run {
    /// The version line printed by `version -s` in the control script, if the deck has it.
    pub fn version(&self) -> Option<&str> {
        self.log.lines().map(str::trim).find_map(|line| {
            line.strip_prefix("** ")
                .filter(|rest| rest.starts_with("ngspice-"))
        })
    }
}

/// Runs the deck with ngspice in a folder of its own and returns the named figures.
///
/// The folder is created, or must be empty if it exists, so that no figure of an earlier run
/// can be read back.
pub fn run(kit: &Kit, folder: &Path, deck: &Deck, figures: &[&str]) -> Result<Run> {
    run_program(OsStr::new(NGSPICE), kit, folder, deck, figures)
}

fn run_program(
    program: &OsStr,
    kit: &Kit,
    folder: &Path,
    deck: &Deck,
    figures: &[&str],
) -> Result<Run> {
    let spice_error = |reason: String| EqError::Spice {
        run: folder.to_path_buf(),
        reason,
    };
    let io_error = |path: &Path| {
        let path = path.to_path_buf();
        move |source| EqError::Io { path, source }
    };

    // fresh folder
    if folder.exists() {
        let mut entries = fs::read_dir(folder).map_err(io_error(folder))?;
        if entries.next().is_some() {
            return Err(spice_error("the run folder is not empty".into()));
        }
    } else {
        fs::create_dir_all(folder).map_err(io_error(folder))?;
    }

    // deck and kit start-up file
    let deck_path = folder.join(DECK_FILE);
    fs::write(&deck_path, deck.text()).map_err(io_error(&deck_path))?;
    let spiceinit = folder.join(SPICEINIT);
    fs::copy(kit.spiceinit(), &spiceinit).map_err(io_error(&kit.spiceinit()))?;

    // ngspice
    let output = Command::new(program)
        .arg("-b")
        .arg("-o")
        .arg(LOG_FILE)
        .arg(DECK_FILE)
        .current_dir(folder)
        .env("PDK", KIT)
        .env("PDK_ROOT", kit.pdk_root())
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .output()
        .map_err(|source| match source.kind() {
            ErrorKind::NotFound => spice_error(format!(
                "{} was not found: ngspice must be on PATH",
                program.to_string_lossy()
            )),
            _ => spice_error(format!(
                "{} did not start: {source}",
                program.to_string_lossy()
            )),
        })?;
    let log_path = folder.join(LOG_FILE);
    let log = fs::read_to_string(&log_path).map_err(io_error(&log_path))?;
    let console = format!(
        "{}\n{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );

    // verdict
    if let Some(line) = error_line(&log).or_else(|| error_line(&console)) {
        return Err(spice_error(format!(
            "ngspice reported \"{line}\"; see {LOG_FILE}"
        )));
    }
    if !output.status.success() {
        return Err(spice_error(format!(
            "ngspice ended with {}; see {LOG_FILE}",
            output.status
        )));
    }
    let figures = parse_figures(folder, &log, figures)?;
    Ok(Run {
        folder: folder.to_path_buf(),
        figures,
        log,
    })
}

/// The first line in which ngspice reports an error.
pub fn error_line(output: &str) -> Option<&str> {
    output
        .lines()
        .map(str::trim)
        .find(|line| line.starts_with("Error") || line.to_ascii_lowercase().contains("error:"))
}

/// Reads figures printed as `name = value` lines.
///
/// Each named figure must be printed exactly once with a finite number; lines of other names
/// are left alone.
pub fn parse_figures(run: &Path, output: &str, names: &[&str]) -> Result<Figures> {
    let spice_error = |reason: String| EqError::Spice {
        run: run.to_path_buf(),
        reason,
    };
    let mut values = BTreeMap::new();
    for name in names {
        let mut printed = output.lines().filter_map(|line| {
            let (left, right) = line.split_once('=')?;
            (left.trim() == *name).then(|| right.trim())
        });
        let text = printed
            .next()
            .ok_or_else(|| spice_error(format!("figure {name} was not printed")))?;
        let repeats = printed.count();
        if repeats > 0 {
            return Err(spice_error(format!(
                "figure {name} was printed {} times",
                repeats + 1
            )));
        }
        let value: f64 = text
            .parse()
            .map_err(|_| spice_error(format!("figure {name} is not a number: \"{text}\"")))?;
        if !value.is_finite() {
            return Err(spice_error(format!("figure {name} is {value}")));
        }
        if values.insert(name.to_string(), value).is_some() {
            return Err(spice_error(format!("figure {name} was asked for twice")));
        }
    }
    Ok(Figures {
        run: run.to_path_buf(),
        values,
    })
}

#[cfg(test)]
pub(crate) fn test_folder(name: &str) -> PathBuf {
    let folder = std::env::temp_dir()
        .join(format!("kemiq-eq-tests-{}", std::process::id()))
        .join(name);
    if folder.exists() {
        fs::remove_dir_all(&folder).expect("old test folder removed");
    }
    folder
}

#[cfg(test)]
mod tests {
    use super::*;

    const OUTPUT: &str = "\
Circuit: * trial
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
collector_current = 0.00750416
r11 = 1.813231e+01
x11 = -2.17983E+02
";

    fn parse(output: &str, names: &[&str]) -> Result<Figures> {
        parse_figures(Path::new("run"), output, names)
    }

    fn reason(result: Result<Figures>) -> String {
        match result {
            Err(EqError::Spice { run, reason }) => {
                assert_eq!(run, Path::new("run"));
                reason
            }
            other => panic!("expected a spice error, got {other:?}"),
        }
    }

    #[test]
    fn reads_good_output() {
        let figures = parse(OUTPUT, &["collector_current", "r11", "x11"]).unwrap();
        assert_eq!(figures.value("collector_current").unwrap(), 0.00750416);
        assert_eq!(figures.value("r11").unwrap(), 18.13231);
        assert_eq!(figures.value("x11").unwrap(), -217.983);
        assert!(figures.value("vce").is_err());
    }

    #[test]
    fn refuses_missing_figure() {
        let reason = reason(parse(OUTPUT, &["r11", "vce"]));
        assert!(reason.contains("vce was not printed"), "{reason}");
    }

    #[test]
    fn refuses_garbled_value() {
        let output = OUTPUT.replace("1.813231e+01", "1.81e+0l");
        assert!(reason(parse(&output, &["r11"])).contains("not a number"));
        let empty = "r11 = \n";
        assert!(reason(parse(empty, &["r11"])).contains("not a number"));
        let two = "r11 = 1.0 2.0\n";
        assert!(reason(parse(two, &["r11"])).contains("not a number"));
    }

    #[test]
    fn refuses_duplicated_figure() {
        let output = format!("{OUTPUT}r11 = 1.813231e+01\n");
        assert!(reason(parse(&output, &["r11"])).contains("printed 2 times"));
    }

    #[test]
    fn refuses_nan_and_infinity() {
        for value in ["nan", "-nan", "NaN", "inf", "-inf"] {
            let output = format!("r11 = {value}\n");
            assert!(parse(&output, &["r11"]).is_err(), "{value} accepted");
        }
    }

    #[test]
    fn finds_error_lines() {
        assert_eq!(
            error_line("x = 1\nError: &x: no such variable.\n"),
            Some("Error: &x: no such variable.")
        );
        assert!(error_line("Error opening osdi lib \"a\"\n").is_some());
        assert!(error_line("  warning, fatal error: singular matrix\n").is_some());
        assert!(error_line(OUTPUT).is_none());
    }

    #[test]
    fn refuses_missing_kit() {
        assert!(matches!(Kit::locate(None), Err(EqError::Param(_))));
        assert!(matches!(
            Kit::locate(Some(OsStr::new(""))),
            Err(EqError::Param(_))
        ));
        let root = test_folder("nokit-root");
        fs::create_dir_all(root.join("nokit")).unwrap();
        assert!(matches!(
            Kit::locate(Some(root.as_os_str())),
            Err(EqError::Io { .. })
        ));
    }

    fn trial_deck(control: &[&str]) -> Deck {
        Deck {
            title: "resistor trial".into(),
            circuit: vec!["vsupply a 0 dc 1".into(), "rload a 0 2".into()],
            control: control.iter().map(|line| line.to_string()).collect(),
        }
    }

    #[test]
    fn runs_ngspice() {
        let kit = Kit::from_env().unwrap();
        let folder = test_folder("spice-run");
        let deck = trial_deck(&[
            "op",
            "let current = -i(vsupply)",
            "echo \"current = $&current\"",
            "version -s",
        ]);
        let run = run(&kit, &folder, &deck, &["current"]).unwrap();
        assert_eq!(run.figures.value("current").unwrap(), 0.5);
        assert!(run.version().unwrap().starts_with("ngspice-"));
        assert!(folder.join(LOG_FILE).is_file());
        assert!(folder.join(SPICEINIT).is_file());

        // the same folder again
        assert!(matches!(
            super::run(&kit, &folder, &deck, &["current"]),
            Err(EqError::Spice { .. })
        ));
    }

    #[test]
    fn refuses_run_without_figure() {
        let kit = Kit::from_env().unwrap();
        let folder = test_folder("spice-missing");
        let deck = trial_deck(&["op", "let current = -i(vsupply)", "print current"]);
        let error = run(&kit, &folder, &deck, &["voltage"]).unwrap_err();
        assert!(
            error.to_string().contains("voltage was not printed"),
            "{error}"
        );
    }

    #[test]
    fn refuses_run_with_error() {
        let kit = Kit::from_env().unwrap();
        let folder = test_folder("spice-error");
        let deck = trial_deck(&["op", "echo \"current = $&nothing\""]);
        let error = run(&kit, &folder, &deck, &["current"]).unwrap_err();
        assert!(error.to_string().contains("no such variable"), "{error}");
    }

    #[test]
    fn refuses_missing_ngspice() {
        let kit = Kit::from_env().unwrap();
        let folder = test_folder("spice-program");
        let program = folder.join("bin/ngspice");
        let deck = trial_deck(&["op"]);
        let error = run_program(program.as_os_str(), &kit, &folder, &deck, &[]).unwrap_err();
        assert!(error.to_string().contains("was not found"), "{error}");
    }
}
