use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

use gds21::{GdsElement, GdsStruct};
use kemiq_layout::geom::Rect;
use kemiq_layout::layers::{self, Layer, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2};
use kemiq_layout::route::{Load, Router};
use kemiq_layout::rules::{Conductor, Heating, Limits};
use kemiq_layout::terminal::Wrapped;
use kemiq_layout::wrap::{self, Device, Instance, LONGEST_BAR, MARGIN, STUB_SPACE, STUB_WIDTH};

// lines of build/kemiq_mixer_core.spice, one or two of each kind and the folded keepers,
// and last a folded rppd with bars in parallel, which the core has not
const LINES: [&str; 15] = [
    "xmen_p en_b en vcc vcc sg13_hv_pmos w=20u l=0.45u ng=2",
    "xmen_n en_b en vss vss sg13_hv_nmos w=10u l=0.45u ng=1",
    "xmhelp rail ref helper vss sg13_hv_nmos w=40u l=0.45u ng=4",
    "xmptat_out sum gate rail rail sg13_hv_pmos w=50u l=0.5u ng=5",
    "xqunit unit unit vss vss npn13G2 Nx=1",
    "xqwide wide_collector unit wide vss npn13G2 Nx=8",
    "xrgate_drop gate gate_cascode vss rppd w=2u l=7.445u m=1",
    "xrstart rail unit vss rppd w=0.5u l=194.345u m=1",
    "xrquad_top vcc quad_bias vss rppd w=2u l=2.045u m=2",
    "xrkeep1_0 t1_0 keep_quad vss rppd w=2u l=385.5u m=1",
    "xrkeep_0 tail_0 keep_cell vss rppd w=2u l=231.19u m=1",
    "xrmult_bottom mult_base vss vss rppd w=2u l=76.885u m=1",
    "xrwide a b vss rppd w=2u l=130u m=2",
    "xckick_gate en_b gate cap_cmim w=11.485u l=11.485u",
    "xcdecouple tail_base vss cap_cmim w=62.91u l=62.91u",
];

fn workspace() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn folder(name: &str) -> PathBuf {
    let folder = std::env::temp_dir()
        .join(format!("kemiq-wrap-tests-{}", std::process::id()))
        .join(name);
    if folder.exists() {
        fs::remove_dir_all(&folder).expect("old test folder removed");
    }
    fs::create_dir_all(&folder).expect("test folder created");
    folder
}

/// The device cells of LINES, drawn once by the kit's PCells through layout/devices.py.
fn device_dir() -> &'static Path {
    static DIR: OnceLock<PathBuf> = OnceLock::new();
    DIR.get_or_init(|| {
        let dir = folder("devices");
        let scratch = folder("klayout-tmp");
        let mut list = String::new();
        for request in wrap::requests(&LINES).expect("the lines read") {
            list.push_str(&request.line());
            list.push('\n');
        }
        fs::write(dir.join("list"), list).unwrap();
        let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the kit's folder");
        let klayout_path = Path::new(&root).join("ihp-sg13g2/libs.tech/klayout");
        let output = Command::new("klayout")
            .arg("-zz")
            .arg("-r")
            .arg(workspace().join("layout/devices.py"))
            .arg("-rd")
            .arg(format!("list={}", dir.join("list").display()))
            .arg("-rd")
            .arg(format!("out={}", dir.display()))
            .env("KLAYOUT_PATH", klayout_path)
            .env("TMPDIR", &scratch)
            .output()
            .expect("klayout runs");
        assert!(
            output.status.success(),
            "devices.py failed:\n{}",
            String::from_utf8_lossy(&output.stderr)
        );
        dir
    })
}

fn limits() -> &'static Limits {
    static LIMITS: OnceLock<Limits> = OnceLock::new();
    LIMITS.get_or_init(|| {
        Limits::load(&workspace().join("data/current_limits.txt")).expect("the kit's limits")
    })
}

fn instance(name: &str) -> Instance {
    let line = LINES
        .iter()
        .find(|line| line.starts_with(&format!("{name} ")))
        .unwrap_or_else(|| panic!("no line {name}"));
    Instance::parse(line).unwrap()
}

fn wrapped(name: &str, currents: &[(&str, f64)]) -> kemiq_layout::Result<Wrapped> {
    let router = Router::new(limits());
    wrap::wrap(
        device_dir(),
        &router,
        &format!("w_{name}"),
        &instance(name),
        currents,
    )
}

fn rect_of(element: &GdsElement) -> Option<(Layer, Rect)> {
    match element {
        GdsElement::GdsBoundary(b) => Some((
            Layer {
                number: b.layer,
                datatype: b.datatype,
            },
            Rect::bounding(b.xy.iter().map(|p| (p.x, p.y)))?,
        )),
        _ => None,
    }
}

fn bbox(cell: &GdsStruct) -> Rect {
    cell.elems
        .iter()
        .filter_map(rect_of)
        .map(|(_, r)| r)
        .reduce(|a, b| a.union(&b))
        .expect("a device cell with shapes")
}

const UPPER: [Layer; 10] = [
    METAL3.drawing,
    METAL4.drawing,
    METAL5.drawing,
    TOPMETAL1.drawing,
    TOPMETAL2.drawing,
    layers::VIA2,
    layers::VIA3,
    layers::VIA4,
    layers::TOPVIA1,
    layers::TOPVIA2,
];

/// The contract of a wrapped cell: a stub per pin on Metal2 from y = 0, at distinct x
/// STUB_SPACE apart, the only Metal2 of the wrapper; everything else MARGIN inside the box;
/// Metal3 and up only on a cap_cmim, above 1 um and off the other stubs.
fn check(wrapped: &Wrapped, pins: &[&str], upper_allowed: bool) {
    let name = &wrapped.name;
    let mut found: Vec<&str> = wrapped.terminals.iter().map(|t| t.pin.as_str()).collect();
    found.sort();
    let mut expected = pins.to_vec();
    expected.sort();
    assert_eq!(found, expected, "{name}: terminals");

    let stubs: Vec<(&str, Rect)> = wrapped
        .terminals
        .iter()
        .map(|t| {
            assert!(
                t.width >= STUB_WIDTH,
                "{name} {}: {} nm wide",
                t.pin,
                t.width
            );
            assert_eq!(t.x % 5, 0, "{name} {}: centre off the grid", t.pin);
            assert_eq!(t.width % 10, 0, "{name} {}: edges off the grid", t.pin);
            let (x0, x1) = (t.x - t.width / 2, t.x + t.width / 2);
            assert!(x0 >= 0 && x1 <= wrapped.width, "{name} {}: outside", t.pin);
            (t.pin.as_str(), Rect::new(x0, 0, x1, 0))
        })
        .collect();
    let mut columns: Vec<Rect> = stubs.iter().map(|s| s.1).collect();
    columns.sort_by_key(|r| r.x0);
    for pair in columns.windows(2) {
        assert!(
            pair[1].x0 - pair[0].x1 >= STUB_SPACE,
            "{name}: stubs {:?} and {:?} too close",
            pair[0],
            pair[1]
        );
    }

    let top = wrapped.structs.last().expect("the wrapper cell");
    assert_eq!(&top.name, name);
    let inside = Rect::new(
        MARGIN,
        MARGIN,
        wrapped.width - MARGIN,
        wrapped.height - MARGIN,
    );
    let within =
        |r: &Rect| r.x0 >= inside.x0 && r.y0 >= inside.y0 && r.x1 <= inside.x1 && r.y1 <= inside.y1;
    let mut metal2 = Vec::new();
    for element in &top.elems {
        match element {
            GdsElement::GdsStructRef(instance) => {
                let device = wrapped
                    .structs
                    .iter()
                    .find(|s| s.name == instance.name)
                    .expect("the placed device cell");
                assert!(instance.strans.is_none(), "{name}: turned device");
                let placed = bbox(device).shifted(instance.xy.x, instance.xy.y);
                assert!(within(&placed), "{name}: device {placed:?} in the margin");
                assert_eq!((instance.xy.x % 5, instance.xy.y % 5), (0, 0));
            }
            GdsElement::GdsBoundary(_) => {
                let (layer, rect) = rect_of(element).unwrap();
                for v in [rect.x0, rect.y0, rect.x1, rect.y1] {
                    assert_eq!(v % 5, 0, "{name}: {rect:?} off the grid");
                }
                if layer == METAL2.drawing {
                    metal2.push(rect);
                    continue;
                }
                assert!(within(&rect), "{name}: {layer:?} {rect:?} in the margin");
                if UPPER.contains(&layer) {
                    assert!(upper_allowed, "{name}: {layer:?} in a wrapped cell");
                    assert!(rect.y0 >= 1000, "{name}: {layer:?} below 1 um");
                    let touched: Vec<&str> = stubs
                        .iter()
                        .filter(|(_, s)| rect.x0 < s.x1 && s.x0 < rect.x1)
                        .map(|(pin, _)| *pin)
                        .collect();
                    assert!(
                        touched.len() <= 1,
                        "{name}: {layer:?} over stubs {touched:?}"
                    );
                }
            }
            _ => {}
        }
    }
    assert_eq!(metal2.len(), stubs.len(), "{name}: Metal2 beside the stubs");
    for (pin, column) in &stubs {
        let stub = metal2
            .iter()
            .find(|r| r.x0 == column.x0 && r.x1 == column.x1)
            .unwrap_or_else(|| panic!("{name}: no stub for {pin}"));
        assert_eq!(stub.y0, 0, "{name} {pin}: stub short of y = 0");
        assert!(stub.y1 > MARGIN && stub.y1 < wrapped.height, "{name} {pin}");
    }
}

#[test]
fn mos_pins_come_down_apart() {
    for (name, pins) in [
        (
            "xmen_n",
            [("d", 0.2e-3), ("g", 0.0), ("s", 0.2e-3), ("b", 1e-6)],
        ),
        (
            "xmhelp",
            [("d", 0.6e-3), ("g", 0.0), ("s", 0.6e-3), ("b", 1e-6)],
        ),
        (
            "xmen_p",
            [("d", 0.1e-3), ("g", 0.0), ("s", 0.2e-3), ("b", 0.0)],
        ),
        (
            "xmptat_out",
            [("d", 0.8e-3), ("g", 0.0), ("s", 0.8e-3), ("b", 0.0)],
        ),
    ] {
        let wrapped = wrapped(name, &pins).unwrap();
        check(&wrapped, &["d", "g", "s", "b"], false);
    }
}

#[test]
fn mos_strips_carry_one_finger_at_the_ends_and_two_inside() {
    let close = |a: f64, b: f64| (a - b).abs() < 1e-12;
    for (fingers, expected) in [
        (1, vec![1.0, 1.0]),
        (2, vec![0.5, 1.0, 0.5]),
        (3, vec![1.0 / 3.0, 2.0 / 3.0, 2.0 / 3.0, 1.0 / 3.0]),
        (4, vec![0.25, 0.5, 0.5, 0.5, 0.25]),
        (5, vec![0.2, 0.4, 0.4, 0.4, 0.4, 0.2]),
    ] {
        let shares: Vec<f64> = (0..=fingers as usize)
            .map(|strip| wrap::strip_current(1e-3, fingers, strip))
            .collect();
        assert_eq!(shares.len(), expected.len());
        for (share, hand) in shares.iter().zip(&expected) {
            assert!(close(*share, hand * 1e-3), "ng {fingers}: {shares:?}");
        }
        // source on the even strips, drain on the odd, each the whole pin current
        let source: f64 = shares.iter().step_by(2).sum();
        let drain: f64 = shares.iter().skip(1).step_by(2).sum();
        assert!(close(source, 1e-3) && close(drain, 1e-3), "ng {fingers}");
        assert_eq!(
            wrap::strip_current(1e-3, fingers, fingers as usize + 1),
            0.0
        );
    }
}

/// Widths of the Metal1 drawn over each strip of the PCell, left to right.
fn strip_widths(wrapped: &Wrapped) -> Vec<i32> {
    let top = wrapped.structs.last().unwrap();
    let (device, origin) = top
        .elems
        .iter()
        .find_map(|e| match e {
            GdsElement::GdsStructRef(r) => Some((r.name.clone(), (r.xy.x, r.xy.y))),
            _ => None,
        })
        .unwrap();
    let device = wrapped.structs.iter().find(|s| s.name == device).unwrap();
    let mut strips: Vec<Rect> = device
        .elems
        .iter()
        .filter_map(rect_of)
        .filter(|(layer, _)| *layer == layers::METAL1.drawing)
        .map(|(_, r)| r.shifted(origin.0, origin.1))
        .collect();
    strips.sort_by_key(|r| r.x0);
    strips
        .iter()
        .map(|strip| {
            top.elems
                .iter()
                .filter_map(rect_of)
                .filter(|(layer, r)| {
                    *layer == layers::METAL1.drawing
                        && (r.y0, r.y1) == (strip.y0, strip.y1)
                        && r.center().0 == strip.center().0
                })
                .map(|(_, r)| r.width())
                .max()
                .expect("the strip redrawn")
        })
        .collect()
}

#[test]
fn inner_mos_strips_widen_for_two_fingers() {
    // five fingers at 0.8 mA: 0.16 mA in an end strip, 0.32 mA in an inner one
    let router = Router::new(limits());
    let width = |amps: f64| {
        let load = Load::new(amps, Heating::Die);
        let width = router
            .strap_width(Conductor::Metal1, &load, 160, 10_000, "strip")
            .unwrap();
        (width + 9) / 10 * 10
    };
    let pins = [("d", 0.8e-3), ("g", 0.0), ("s", 0.8e-3), ("b", 0.0)];
    let widths = strip_widths(&wrapped("xmptat_out", &pins).unwrap());
    let (end, inner) = (width(0.16e-3), width(0.32e-3));
    assert!(inner > end, "{widths:?}");
    assert_eq!(widths, [end, inner, inner, inner, inner, end]);

    // four fingers: the middle source strip carries half the source current, as the drains
    let pins = [("d", 0.2e-3), ("g", 0.0), ("s", 0.6e-3), ("b", 1e-6)];
    let widths = strip_widths(&wrapped("xmhelp", &pins).unwrap());
    let (end, inner, drain) = (width(0.15e-3), width(0.3e-3), width(0.1e-3));
    assert!(inner > end, "{widths:?}");
    assert_eq!(widths, [end, drain, inner, drain, end]);
}

#[test]
fn npn_pins_come_down_apart() {
    for (name, collector) in [("xqunit", 0.1e-3), ("xqwide", 0.64e-3)] {
        let base = collector / 50.0;
        let pins = [
            ("c", collector),
            ("b", base),
            ("e", collector + base),
            ("vss", 0.0),
        ];
        let wrapped = wrapped(name, &pins).unwrap();
        check(&wrapped, &["c", "b", "e", "vss"], false);

        // the emitter's Metal2 is the device's own, which only the emitter stub meets
        let top = wrapped.structs.last().unwrap();
        let (device, origin) = top
            .elems
            .iter()
            .find_map(|e| match e {
                GdsElement::GdsStructRef(r) => Some((r.name.clone(), (r.xy.x, r.xy.y))),
                _ => None,
            })
            .unwrap();
        let device = wrapped.structs.iter().find(|s| s.name == device).unwrap();
        let emitter = device
            .elems
            .iter()
            .filter_map(rect_of)
            .filter(|(layer, _)| *layer == METAL2.drawing)
            .map(|(_, r)| r.shifted(origin.0, origin.1))
            .reduce(|a, b| a.union(&b))
            .expect("the emitter's Metal2");
        for terminal in &wrapped.terminals {
            let (x0, x1) = (
                terminal.x - terminal.width / 2,
                terminal.x + terminal.width / 2,
            );
            let apart = x1 + STUB_SPACE <= emitter.x0 || emitter.x1 + STUB_SPACE <= x0;
            match terminal.pin.as_str() {
                "e" => assert!(x0 >= emitter.x0 && x1 <= emitter.x1, "{name}: emitter stub"),
                "c" | "b" => assert!(apart, "{name}: {} stub under the emitter", terminal.pin),
                _ => {}
            }
        }
    }
}

#[test]
fn rppd_pins_come_down_apart() {
    for (name, amps) in [
        ("xrgate_drop", 0.3e-3),
        ("xrstart", 0.1e-3),
        ("xrquad_top", 1.5e-3),
    ] {
        let pins = [("a", amps), ("b", amps), ("vss", 0.0)];
        let wrapped = wrapped(name, &pins).unwrap();
        check(&wrapped, &["a", "b", "vss"], false);
    }
}

#[test]
fn folded_bars_sum_to_the_drawn_length() {
    for length in [
        1_660, 48_335, 60_000, 60_005, 119_995, 194_345, 231_190, 385_500,
    ] {
        let bars = wrap::bar_lengths(length);
        assert_eq!(bars.iter().sum::<i64>(), length, "{length}: {bars:?}");
        assert_eq!(bars.len() as i64, (length + LONGEST_BAR - 1) / LONGEST_BAR);
        let (shortest, longest) = (bars.iter().min().unwrap(), bars.iter().max().unwrap());
        assert!(
            *longest <= LONGEST_BAR && longest - shortest <= 5,
            "{bars:?}"
        );
        assert!(bars.iter().all(|bar| bar % 5 == 0), "{bars:?}");
    }
    assert_eq!(
        wrap::bar_lengths(385_500),
        vec![55_075, 55_075, 55_070, 55_070, 55_070, 55_070, 55_070]
    );
}

/// PolyRes, the body of an rppd bar
const POLY_RES: Layer = Layer {
    number: 128,
    datatype: 0,
};

#[test]
fn long_rppds_fold_into_bars_in_series() {
    let cap = wrapped("xcdecouple", &[("plus", 0.0), ("minus", 0.0)]).unwrap();
    for (name, length, bars) in [
        ("xrkeep1_0", 385_500, 7),
        ("xrkeep_0", 231_190, 4),
        ("xrmult_bottom", 76_885, 2),
        ("xrstart", 194_345, 4),
        ("xrwide", 130_000, 6),
    ] {
        let amps = 0.1e-3;
        let wrapped = wrapped(name, &[("a", amps), ("b", amps), ("vss", 0.0)]).unwrap();
        check(&wrapped, &["a", "b", "vss"], false);
        assert!(
            wrapped.height <= cap.height,
            "{name}: {} nm tall",
            wrapped.height
        );

        // the placed bodies together are the line's length, once for each bar in parallel
        let top = wrapped.structs.last().unwrap();
        let bodies: Vec<i32> = top
            .elems
            .iter()
            .filter_map(|e| match e {
                GdsElement::GdsStructRef(r) => Some(r.name.clone()),
                _ => None,
            })
            .map(|placed| {
                let device = wrapped.structs.iter().find(|s| s.name == placed).unwrap();
                device
                    .elems
                    .iter()
                    .filter_map(rect_of)
                    .filter(|(layer, _)| *layer == POLY_RES)
                    .map(|(_, r)| r.height())
                    .sum::<i32>()
            })
            .collect();
        assert_eq!(bodies.len(), bars, "{name}: {bodies:?}");
        let parallel = if name == "xrwide" { 2 } else { 1 };
        assert_eq!(
            bodies.iter().sum::<i32>(),
            length * parallel,
            "{name}: {bodies:?}"
        );
    }
}

#[test]
fn cmim_pins_come_down_beside_the_plates() {
    for name in ["xckick_gate", "xcdecouple"] {
        let wrapped = wrapped(name, &[("plus", 1e-3), ("minus", 1e-3)]).unwrap();
        check(&wrapped, &["plus", "minus"], true);
    }
}

#[test]
fn stubs_widen_with_their_current() {
    // 0.64 mA at 2 mA/um derated by 0.5398 to 125 °C needs 0.593 um of Metal2
    let collector = 0.64e-3;
    let pins = [("c", collector), ("b", 0.0), ("e", collector), ("vss", 0.0)];
    let wrapped = wrapped("xqwide", &pins).unwrap();
    let stub = wrapped.terminals.iter().find(|t| t.pin == "c").unwrap();
    assert_eq!(stub.width, 600);
    let tie = wrapped.terminals.iter().find(|t| t.pin == "vss").unwrap();
    assert_eq!(tie.width, STUB_WIDTH);
}

#[test]
fn currents_a_device_cannot_carry_are_refused() {
    let mos = |d: f64| [("d", d), ("g", 0.0), ("s", 0.1e-3), ("b", 0.0)];
    // one drain strip of 0.61 um at most carries 0.329 mA
    assert!(wrapped("xmen_n", &mos(0.32e-3)).is_ok());
    let error = wrapped("xmen_n", &mos(0.34e-3)).unwrap_err().to_string();
    assert!(error.contains("drain strip"), "{error}");

    // an inner strip carries two fingers' share: 2/4 of the source of four fingers within
    // 0.329 mA, 2/5 of five fingers within the 0.356 mA of a 0.66 um strip at l = 0.5 um
    let source = |s: f64| [("d", 0.1e-3), ("g", 0.0), ("s", s), ("b", 0.0)];
    assert!(wrapped("xmhelp", &source(0.65e-3)).is_ok());
    let error = wrapped("xmhelp", &source(0.67e-3)).unwrap_err().to_string();
    assert!(error.contains("source strip"), "{error}");
    assert!(wrapped("xmptat_out", &source(0.88e-3)).is_ok());
    let error = wrapped("xmptat_out", &source(0.90e-3))
        .unwrap_err()
        .to_string();
    assert!(error.contains("source strip"), "{error}");
    let drain = |d: f64| [("d", d), ("g", 0.0), ("s", 0.1e-3), ("b", 0.0)];
    assert!(wrapped("xmptat_out", &drain(0.88e-3)).is_ok());
    let error = wrapped("xmptat_out", &drain(0.90e-3))
        .unwrap_err()
        .to_string();
    assert!(error.contains("drain strip"), "{error}");
    for bad in [-0.1e-3, f64::NAN] {
        assert!(wrapped("xmptat_out", &source(bad)).is_err());
    }

    // the model card's 3 mA per emitter
    let npn = |c: f64| [("c", c), ("b", 0.0), ("e", c), ("vss", 0.0)];
    let error = wrapped("xqunit", &npn(3.1e-3)).unwrap_err().to_string();
    assert!(error.contains("per emitter"), "{error}");

    // the single contact in each head of a 0.5 um rppd, 0.3 mA derated to 0.162 mA
    let rppd = |amps: f64| [("a", amps), ("b", amps), ("vss", 0.0)];
    assert!(wrapped("xrstart", &rppd(0.16e-3)).is_ok());
    let error = wrapped("xrstart", &rppd(0.17e-3)).unwrap_err().to_string();
    assert!(error.contains("end contacts"), "{error}");

    // a stack and its stub stay narrower than 4.99 um, 5.39 mA of Metal2
    let cmim = |plus: f64| [("plus", plus), ("minus", 0.0)];
    assert!(wrapped("xckick_gate", &cmim(5.3e-3)).is_ok());
    let error = wrapped("xckick_gate", &cmim(5.5e-3))
        .unwrap_err()
        .to_string();
    assert!(error.contains("plus stack"), "{error}");

    for bad in [-1e-3, f64::NAN] {
        assert!(wrapped("xrgate_drop", &rppd(bad)).is_err());
    }
}

#[test]
fn a_pin_without_its_current_is_refused() {
    let error = wrapped("xqunit", &[("c", 1e-4), ("b", 0.0), ("e", 1e-4)])
        .unwrap_err()
        .to_string();
    assert!(error.contains("no current for pin vss"), "{error}");
    let error = wrapped(
        "xqunit",
        &[
            ("c", 1e-4),
            ("b", 0.0),
            ("e", 1e-4),
            ("vss", 0.0),
            ("s", 0.0),
        ],
    )
    .unwrap_err()
    .to_string();
    assert!(error.contains("no pin s"), "{error}");
}

#[test]
fn a_missing_device_view_is_refused() {
    let empty = folder("empty");
    let router = Router::new(limits());
    for name in ["xmen_n", "xqunit", "xrgate_drop", "xckick_gate"] {
        let instance = instance(name);
        let pins: Vec<(&str, f64)> = instance.device.pins().iter().map(|p| (*p, 0.0)).collect();
        let error = wrap::wrap(&empty, &router, "w", &instance, &pins)
            .unwrap_err()
            .to_string();
        assert!(error.contains("missing"), "{name}: {error}");
    }
}

#[test]
fn requests_name_each_device_once() {
    let mut lines = LINES.to_vec();
    lines.push("xmore_n a b c vss sg13_hv_nmos w=10u l=0.45u ng=1");
    lines.push("* a comment");
    lines.push("xrquad_bottom quad_bias quad_leg vss rppd w=2u l=2.045u m=1");
    let requests = wrap::requests(&lines).unwrap();
    let names: Vec<String> = requests.iter().map(|r| r.line()).collect();
    assert_eq!(
        names,
        vec![
            "pmosHV_w20000_l450_ng2 pmosHV w=20u l=0.45u ng=2",
            "nmosHV_w10000_l450_ng1 nmosHV w=10u l=0.45u ng=1",
            "nmosHV_w40000_l450_ng4 nmosHV w=40u l=0.45u ng=4",
            "pmosHV_w50000_l500_ng5 pmosHV w=50u l=0.5u ng=5",
            "npn13G2_nx1 npn13G2 Nx=1",
            "npn13G2_nx8 npn13G2 Nx=8",
            "rppd_w2000_l7445 rppd w=2u l=7.445u",
            "rppd_w500_l48590 rppd w=0.5u l=48.59u",
            "rppd_w500_l48585 rppd w=0.5u l=48.585u",
            "rppd_w2000_l2045 rppd w=2u l=2.045u",
            "rppd_w2000_l55075 rppd w=2u l=55.075u",
            "rppd_w2000_l55070 rppd w=2u l=55.07u",
            "rppd_w2000_l57800 rppd w=2u l=57.8u",
            "rppd_w2000_l57795 rppd w=2u l=57.795u",
            "rppd_w2000_l38445 rppd w=2u l=38.445u",
            "rppd_w2000_l38440 rppd w=2u l=38.44u",
            "rppd_w2000_l43335 rppd w=2u l=43.335u",
            "rppd_w2000_l43330 rppd w=2u l=43.33u",
            "cmim_11485 cmim w=11.485u l=11.485u",
            "cmim_62910 cmim w=62.91u l=62.91u",
        ]
    );
}

#[test]
fn lines_the_wrapper_cannot_read_are_refused() {
    for line in [
        "xq a b c vss npn13G3 Nx=1",
        "xq a b c npn13G2 Nx=1",
        "xq a b c vss npn13G2 Nx=11",
        "xm a b c vss sg13_hv_nmos w=10u l=0.45u ng=1 wf=2u",
        "xm a b c vss sg13_hv_nmos w=10u ng=1",
        "xm a b c vss sg13_hv_nmos w=10.0025u l=0.45u ng=1",
        "xr a b vss rppd w=2u l=abc",
        "xc a b cap_cmim w=10u l=12u",
        "m1 a b c vss sg13_hv_nmos w=10u l=0.45u ng=1",
    ] {
        assert!(wrap::requests(&[line]).is_err(), "{line}");
    }
    let rppd = Instance::parse("xr a b vss rppd w=2u l=3.435u m=24").unwrap();
    assert!(matches!(rppd.device, Device::Rppd(r) if r.segments == 24));
    assert_eq!(rppd.nets, vec!["a", "b", "vss"]);
}
