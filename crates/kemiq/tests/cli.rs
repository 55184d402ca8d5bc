use std::path::PathBuf;
use std::process::{Command, Output};

fn kemiq(words: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_kemiq"))
        .args(words)
        .output()
        .expect("kemiq runs")
}

fn text(output: &Output) -> (String, String) {
    (
        String::from_utf8_lossy(&output.stdout).into_owned(),
        String::from_utf8_lossy(&output.stderr).into_owned(),
    )
}

/// A fresh run folder for `kemiq size`, with the kit that its ngspice runs need.
fn size_run(name: &str) -> PathBuf {
    assert!(
        std::env::var_os("PDK_ROOT").is_some(),
        "kemiq size runs ngspice on the kit: set PDK_ROOT"
    );
    let run = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    if run.exists() {
        std::fs::remove_dir_all(&run).expect("old run folder removed");
    }
    run
}

#[test]
fn every_command_helps_with_its_flags() {
    let commands: [(&[&str], &[&str]); 15] = [
        (&["devices"], &["<FILE>"]),
        (&["build"], &["--devices", "--limits", "--out"]),
        (&["mixer"], &["--wiring", "--out"]),
        (
            &["hybrid"],
            &["--devices", "--wiring", "--pending", "--out"],
        ),
        (&["hybrid-wiring"], &["<NETLIST>", "<FILE>"]),
        (&["hybrid-wiring-check"], &["<TAKEN>", "<FRESH>"]),
        (&["hybrid-assemble"], &["<NETLIST>", "<FILE>"]),
        (&["coupling"], &["<NETLIST>"]),
        (&["currents"], &["--cell", "--devices", "--limits", "<GDS>"]),
        (
            &["wires"],
            &[
                "--cell",
                "--devices",
                "--limits",
                "--tuned-load",
                "--pending",
                "--wiring",
                "--figures",
                "<GDS>",
            ],
        ),
        (
            &["resistance"],
            &["--cell", "--devices", "--limits", "--table", "<GDS>"],
        ),
        (
            &["size"],
            &[
                "--load",
                "--output",
                "--frequency",
                "--z0",
                "--devices",
                "--vce",
                "--nx",
                "--tail",
                "--node-capacitance",
                "--run",
                "--ft-record",
            ],
        ),
        (&["measure"], &["wake", "states"]),
        (
            &["measure", "wake"],
            &["<FILE>", "--carrier", "--settled-periods"],
        ),
        (
            &["measure", "states"],
            &[
                "<DIR>",
                "--carrier",
                "--periods",
                "--settle",
                "--load",
                "--lo-dbm",
                "--only",
            ],
        ),
    ];
    for (command, flags) in commands {
        let words = [command, &["--help"]].concat();
        let output = kemiq(&words);
        let (stdout, stderr) = text(&output);
        assert!(output.status.success(), "{words:?}: {stderr}");
        for flag in flags {
            assert!(
                stdout.contains(flag),
                "{words:?} names no {flag}:\n{stdout}"
            );
        }
    }
}

#[test]
fn top_help_names_every_command() {
    let output = kemiq(&["--help"]);
    let (stdout, _) = text(&output);
    assert!(output.status.success());
    for command in [
        "devices",
        "build",
        "mixer",
        "hybrid",
        "hybrid-wiring",
        "hybrid-wiring-check",
        "hybrid-assemble",
        "coupling",
        "currents",
        "wires",
        "resistance",
        "size",
        "measure",
    ] {
        assert!(stdout.contains(&format!("  {command} ")), "no {command}");
    }
}

#[test]
fn version() {
    let output = kemiq(&["--version"]);
    let (stdout, _) = text(&output);
    assert!(output.status.success());
    assert_eq!(
        stdout.trim(),
        format!("kemiq {}", env!("CARGO_PKG_VERSION"))
    );
}

#[test]
fn no_command_is_a_usage_error() {
    let output = kemiq(&[]);
    let (_, stderr) = text(&output);
    assert_eq!(output.status.code(), Some(2));
    assert!(stderr.contains("Usage: kemiq <COMMAND>"), "{stderr}");
}

#[test]
fn unknown_flag_is_a_usage_error() {
    for words in [
        &["build", "--outdir", "x"][..],
        &["size", "--loads", "100"],
        &["measure", "states", "run", "--period", "5"],
    ] {
        let output = kemiq(words);
        let (_, stderr) = text(&output);
        assert_eq!(output.status.code(), Some(2), "{words:?}");
        assert!(
            stderr.contains(&format!("unexpected argument '{}'", words[words.len() - 2])),
            "{words:?}: {stderr}"
        );
    }
}

#[test]
fn bad_value_is_a_usage_error() {
    for (words, message) in [
        (
            &["size", "--nx", "9.5"][..],
            "invalid value '9.5' for '--nx <N>'",
        ),
        (
            &["size", "--load", "100+30"],
            "invalid value '100+30' for '--load <OHM>': expected R, R+jX or R-jX in ohm",
        ),
        (
            &["measure", "states", "run", "--periods", "0"],
            "--periods \"0\" is not a whole number above 0",
        ),
        (
            &["measure", "states", "run", "--only", "gain"],
            "--only \"gain\": the one figure printed alone is leak",
        ),
        (
            &["measure", "wake", "wake.txt", "--carrier", "-1"],
            "--carrier \"-1\" is not a frequency in Hz",
        ),
    ] {
        let output = kemiq(words);
        let (_, stderr) = text(&output);
        assert_eq!(output.status.code(), Some(2), "{words:?}: {stderr}");
        assert!(stderr.contains(message), "{words:?}: {stderr}");
    }
}

#[test]
fn wires_needs_the_tuned_load() {
    let output = kemiq(&["wires", "build/kemiq_gilbert.gds"]);
    let (_, stderr) = text(&output);
    assert_eq!(output.status.code(), Some(2));
    assert!(stderr.contains("--tuned-load <FILE>"), "{stderr}");
}

#[test]
fn size_prints_every_element_at_the_carrier() {
    let run = size_run("size_carrier");
    let output = kemiq(&["size", "--run", run.to_str().expect("utf-8 path")]);
    let (stdout, stderr) = text(&output);
    assert!(output.status.success(), "{stderr}");
    for line in [
        "npn13G2 Nx = 10 at",
        "tuned load, centre-tapped",
        "even-mode spiral, per tail",
        "hybrid L2 spiral",
        "  below what the kit draws      none",
    ] {
        assert!(stdout.contains(line), "no {line}:\n{stdout}");
    }
    assert!(!stdout.contains("refused"), "{stdout}");
}

#[test]
fn size_reports_what_it_sized_and_what_it_refused() {
    let run = size_run("size_60ghz");
    let output = kemiq(&[
        "size",
        "--frequency",
        "60e9",
        "--run",
        run.to_str().expect("utf-8 path"),
    ]);
    let (stdout, stderr) = text(&output);
    assert_eq!(output.status.code(), Some(1), "{stdout}{stderr}");
    for line in [
        "carrier                         60.0000 GHz",
        "fT sweep, Nx = 1 at",
        "hybrid, Z0 = 50.0000 ohm        L1 132.6291 pH",
        "hybrid L1 spiral",
        "hybrid L2 spiral",
        "combiner reactances (ohm)",
        "  nodal check, Q leading",
        "tuned load, centre-tapped       inductor3",
        "tuned load, across the outputs  inductor2",
    ] {
        assert!(stdout.contains(line), "no {line}:\n{stdout}");
    }
    // at 60 GHz the even-mode spiral and its own plate do not settle
    let refused: Vec<&str> = stdout
        .lines()
        .filter(|line| line.starts_with("refused"))
        .collect();
    assert_eq!(refused.len(), 1, "{stdout}");
    assert!(
        refused[0].contains("even-mode inductor")
            && refused[0].contains("did not settle in 10 rounds"),
        "{}",
        refused[0]
    );
    assert!(
        !stdout.contains("even-mode spiral, per tail"),
        "a refused element is printed:\n{stdout}"
    );
    assert_eq!(stderr.trim(), "kemiq size: refused the even-mode inductor");
}
