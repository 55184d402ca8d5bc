use std::collections::BTreeMap;
use std::ffi::OsStr;
use std::fs;
use std::path::{Path, PathBuf};

use crate::error::{Result, SpiralError};

/// The kit every run uses, whatever the machine's default PDK is.
pub const KIT: &str = "ihp-sg13g2";
/// The kit's typical interconnect stack, relative to the kit's folder.
pub const ITF_FILE: &str = "libs.tech/parasitics/itf/sg13g2_typ.itf";
/// Magic's extraction rules of the kit, relative to the kit's folder.
pub const EXTRACT_TECH_FILE: &str = "libs.tech/magic/ihp-sg13g2-extract.tech";

pub const VACUUM_PERMITTIVITY: f64 = 8.854_187_812_8e-12;
pub const VACUUM_PERMEABILITY: f64 = 1.256_637_062_12e-6;

/// One metal of the stack.
#[derive(Clone, Debug, PartialEq)]
pub struct Conductor {
    pub name: String,
    pub thickness_m: f64,
    /// Ohm per square.
    pub sheet_resistance: f64,
}

impl Conductor {
    pub fn resistivity(&self) -> f64 {
        self.sheet_resistance * self.thickness_m
    }

    pub fn skin_depth(&self, frequency_hz: f64) -> f64 {
        (self.resistivity() / (std::f64::consts::PI * frequency_hz * VACUUM_PERMEABILITY)).sqrt()
    }
}

/// Dielectric between two metals: distance and the relative permittivity of the layers in it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Gap {
    pub distance_m: f64,
    pub permittivity: f64,
}

impl Gap {
    /// Parallel-plate capacitance per area, F/m².
    pub fn capacitance_per_area(&self) -> f64 {
        VACUUM_PERMITTIVITY * self.permittivity / self.distance_m
    }
}

/// The part of the kit's ITF stack that the spiral model uses.
#[derive(Clone, Debug, PartialEq)]
pub struct Stack {
    pub path: PathBuf,
    pub topmetal2: Conductor,
    pub topmetal1: Conductor,
    /// the even-mode capacitors' returns run on it
    pub metal5: Conductor,
    /// From the top of TopMetal1 to the bottom of TopMetal2.
    pub underpass: Gap,
    /// From the top of Metal1 to the bottom of TopMetal2 and of TopMetal1.
    pub topmetal2_over_metal1: Gap,
    pub topmetal1_over_metal1: Gap,
    /// Ohm per TopVia2 cut.
    pub topvia2_resistance: f64,
}

#[derive(Clone, Debug)]
enum Layer {
    Dielectric {
        thickness: f64,
        permittivity: f64,
    },
    Conductor(Conductor),
    Via {
        name: String,
        from: String,
        to: String,
        resistance: f64,
    },
}

impl Stack {
    /// Reads the stack from an ITF file.
    pub fn read(path: &Path) -> Result<Stack> {
        let text = fs::read_to_string(path).map_err(|source| SpiralError::Stack {
            path: path.to_path_buf(),
            reason: format!("cannot be read: {source}"),
        })?;
        Stack::parse(path, &text)
    }

    /// Parses ITF text; `path` names the file in errors.
    pub fn parse(path: &Path, text: &str) -> Result<Stack> {
        let error = |reason: String| SpiralError::Stack {
            path: path.to_path_buf(),
            reason,
        };
        let layers = itf_layers(text).map_err(error)?;

        // heights, bottom up; a conductor sits on the bottom of the dielectric above it
        let mut slices = Vec::new();
        let mut bottoms: BTreeMap<String, (f64, Conductor)> = BTreeMap::new();
        let mut height = 0.0;
        for layer in layers.iter().rev() {
            match layer {
                Layer::Dielectric {
                    thickness,
                    permittivity,
                    ..
                } => {
                    slices.push((height, height + thickness, *permittivity));
                    height += thickness;
                }
                Layer::Conductor(conductor) => {
                    if bottoms
                        .insert(conductor.name.clone(), (height, conductor.clone()))
                        .is_some()
                    {
                        return Err(error(format!(
                            "CONDUCTOR {} is defined twice",
                            conductor.name
                        )));
                    }
                }
                Layer::Via { .. } => {}
            }
        }
        let conductor = |name: &str| {
            bottoms
                .get(name)
                .cloned()
                .ok_or_else(|| error(format!("no CONDUCTOR {name}")))
        };
        let (topmetal2_bottom, topmetal2) = conductor("TopMetal2")?;
        let (topmetal1_bottom, topmetal1) = conductor("TopMetal1")?;
        let (_, metal5) = conductor("Metal5")?;
        let (metal1_bottom, metal1) = conductor("Metal1")?;
        let gap = |lower: f64, upper: f64, what: &str| {
            gap_between(&slices, lower, upper)
                .ok_or_else(|| error(format!("no dielectric fills the gap {what}")))
        };
        let topmetal1_top = topmetal1_bottom + topmetal1.thickness_m;
        let metal1_top = metal1_bottom + metal1.thickness_m;
        let underpass = gap(
            topmetal1_top,
            topmetal2_bottom,
            "between TopMetal1 and TopMetal2",
        )?;
        let topmetal2_over_metal1 =
            gap(metal1_top, topmetal2_bottom, "between Metal1 and TopMetal2")?;
        let topmetal1_over_metal1 =
            gap(metal1_top, topmetal1_bottom, "between Metal1 and TopMetal1")?;

        let mut vias = layers.iter().filter_map(|layer| match layer {
            Layer::Via {
                name,
                from,
                to,
                resistance,
            } if from == "TopMetal1" && to == "TopMetal2" => Some((name.clone(), *resistance)),
            _ => None,
        });
        let (_, topvia2_resistance) = vias
            .next()
            .ok_or_else(|| error("no VIA FROM=TopMetal1 TO=TopMetal2".into()))?;
        if let Some((name, _)) = vias.next() {
            return Err(error(format!(
                "a second VIA from TopMetal1 to TopMetal2, {name}"
            )));
        }

        Ok(Stack {
            path: path.to_path_buf(),
            topmetal2,
            topmetal1,
            metal5,
            underpass,
            topmetal2_over_metal1,
            topmetal1_over_metal1,
            topvia2_resistance,
        })
    }
}

/// Distance and series permittivity of the dielectric slices between two heights.
fn gap_between(slices: &[(f64, f64, f64)], lower: f64, upper: f64) -> Option<Gap> {
    let distance = upper - lower;
    if distance <= 0.0 {
        return None;
    }
    let mut covered = 0.0;
    let mut reciprocal = 0.0;
    for (bottom, top, permittivity) in slices {
        let part = top.min(upper) - bottom.max(lower);
        if part > 0.0 {
            covered += part;
            reciprocal += part / permittivity;
        }
    }
    ((covered - distance).abs() <= 1e-9 * distance).then(|| Gap {
        distance_m: distance,
        permittivity: distance / reciprocal,
    })
}

fn itf_layers(text: &str) -> std::result::Result<Vec<Layer>, String> {
    let text: String = text
        .lines()
        .map(|line| line.split('$').next().unwrap_or(""))
        .collect::<Vec<_>>()
        .join("\n");
    let mut layers = Vec::new();
    let mut rest = text.as_str();
    while let Some(start) = next_keyword(rest) {
        rest = &rest[start..];
        let mut words = rest.split_whitespace();
        let keyword = words.next().unwrap_or_default();
        let name = words.next().unwrap_or_default().trim_end_matches('{');
        if name.is_empty() {
            return Err(format!("{keyword} without a name"));
        }
        let open = rest
            .find('{')
            .ok_or_else(|| format!("{keyword} {name} has no {{...}} block"))?;
        let close =
            matching_brace(rest, open).ok_or_else(|| format!("{keyword} {name}: unclosed {{"))?;
        let values = key_values(&rest[open + 1..close])
            .map_err(|reason| format!("{keyword} {name}: {reason}"))?;
        let number = |key: &str| -> std::result::Result<f64, String> {
            let text = values
                .get(key)
                .ok_or_else(|| format!("{keyword} {name} has no {key}"))?;
            let value: f64 = text
                .parse()
                .map_err(|_| format!("{keyword} {name}: {key}={text} is not a number"))?;
            if value.is_finite() && value > 0.0 {
                Ok(value)
            } else {
                Err(format!("{keyword} {name}: {key}={text} is not positive"))
            }
        };
        let word = |key: &str| -> std::result::Result<String, String> {
            values
                .get(key)
                .cloned()
                .ok_or_else(|| format!("{keyword} {name} has no {key}"))
        };
        let layer = match keyword {
            "DIELECTRIC" => Layer::Dielectric {
                thickness: number("THICKNESS")? * 1e-6,
                permittivity: number("ER")?,
            },
            "CONDUCTOR" => Layer::Conductor(Conductor {
                name: name.to_string(),
                thickness_m: number("THICKNESS")? * 1e-6,
                sheet_resistance: number("RPSQ")?,
            }),
            _ => Layer::Via {
                name: name.to_string(),
                from: word("FROM")?,
                to: word("TO")?,
                resistance: number("RPV")?,
            },
        };
        layers.push(layer);
        rest = &rest[close + 1..];
    }
    if layers.is_empty() {
        return Err("no DIELECTRIC, CONDUCTOR or VIA found".into());
    }
    Ok(layers)
}

fn next_keyword(text: &str) -> Option<usize> {
    let mut offset = 0;
    for line in text.split_inclusive('\n') {
        let trimmed = line.trim_start();
        let first = trimmed.split_whitespace().next().unwrap_or_default();
        if matches!(first, "DIELECTRIC" | "CONDUCTOR" | "VIA") {
            return Some(offset + line.len() - trimmed.len());
        }
        offset += line.len();
    }
    None
}

fn matching_brace(text: &str, open: usize) -> Option<usize> {
    let mut depth = 0;
    for (index, character) in text[open..].char_indices() {
        match character {
            '{' => depth += 1,
            '}' => {
                depth -= 1;
                if depth == 0 {
                    return Some(open + index);
                }
            }
            _ => {}
        }
    }
    None
}

fn key_values(block: &str) -> std::result::Result<BTreeMap<String, String>, String> {
    let normalised = block.replace(" =", "=").replace("= ", "=");
    let mut values = BTreeMap::new();
    let mut depth = 0;
    for token in normalised.split_whitespace() {
        // nested blocks such as ETCH tables are skipped
        depth += token.matches('{').count() as i32 - token.matches('}').count() as i32;
        if depth > 0 || token.contains('}') {
            continue;
        }
        let (key, value) = token
            .split_once('=')
            .ok_or_else(|| format!("\"{token}\" is not KEY=VALUE"))?;
        if values.insert(key.to_string(), value.to_string()).is_some() {
            return Err(format!("{key} is given twice"));
        }
    }
    Ok(values)
}

/// The kit's extraction coefficients for plate capacitance to a Metal1 shield, nominal corner.
#[derive(Clone, Debug, PartialEq)]
pub struct PlateCoefficients {
    pub path: PathBuf,
    /// F/m² of TopMetal2 over Metal1.
    pub topmetal2_area: f64,
    /// F/m of TopMetal2 edge over Metal1.
    pub topmetal2_perimeter: f64,
    pub topmetal1_area: f64,
    pub topmetal1_perimeter: f64,
}

impl PlateCoefficients {
    /// Reads the nominal `defaultoverlap` and `defaultsideoverlap` rules of TopMetal2 (allm7)
    /// and TopMetal1 (allm6) over Metal1 (allm1) from Magic's extraction rules.
    pub fn read(path: &Path) -> Result<PlateCoefficients> {
        let text = fs::read_to_string(path).map_err(|source| SpiralError::Stack {
            path: path.to_path_buf(),
            reason: format!("cannot be read: {source}"),
        })?;
        PlateCoefficients::parse(path, &text)
    }

    pub fn parse(path: &Path, text: &str) -> Result<PlateCoefficients> {
        let error = |reason: String| SpiralError::Stack {
            path: path.to_path_buf(),
            reason,
        };
        let rules = [
            ("defaultoverlap", "allm7", "metal7"),
            ("defaultsideoverlap", "allm7", "metal7"),
            ("defaultoverlap", "allm6", "metal6"),
            ("defaultsideoverlap", "allm6", "metal6"),
        ];
        let mut found: [Vec<f64>; 4] = Default::default();
        let mut in_extract = false;
        let mut nominal = false;
        for line in text.lines() {
            let line = line.split('#').next().unwrap_or("").trim();
            let words: Vec<&str> = line.split_whitespace().collect();
            match words.first().copied() {
                None => continue,
                Some("extract") if words.len() == 1 => {
                    in_extract = true;
                    nominal = true;
                    continue;
                }
                Some("end") if words.len() == 1 => {
                    in_extract = false;
                    continue;
                }
                Some("variants") if in_extract => {
                    let list = words[1..].concat();
                    nominal = list.split(',').any(|variant| variant == "()");
                    continue;
                }
                _ => {}
            }
            if !in_extract || !nominal {
                continue;
            }
            for (index, (keyword, types, plane)) in rules.iter().enumerate() {
                if words.len() >= 5 && words[..5] == [*keyword, *types, *plane, "allm1", "metal1"] {
                    let text = words.get(5).copied().unwrap_or_default();
                    let value: f64 = text.parse().map_err(|_| {
                        error(format!(
                            "{keyword} {types} {plane} allm1 metal1: \"{text}\" is not a number"
                        ))
                    })?;
                    if words.len() != 6 || !value.is_finite() || value <= 0.0 {
                        return Err(error(format!("{keyword} {types} {plane} allm1 metal1: \"{line}\" is not one positive value")));
                    }
                    found[index].push(value);
                }
            }
        }
        let mut values = [0.0; 4];
        for (index, (keyword, types, plane)) in rules.iter().enumerate() {
            values[index] = match found[index].as_slice() {
                [value] => *value,
                [] => {
                    return Err(error(format!(
                        "no nominal \"{keyword} {types} {plane} allm1 metal1\" in the extract section"
                    )))
                }
                _ => {
                    return Err(error(format!(
                        "\"{keyword} {types} {plane} allm1 metal1\" is given {} times for the nominal corner",
                        found[index].len()
                    )))
                }
            };
        }

        // aF/um² and aF/um
        Ok(PlateCoefficients {
            path: path.to_path_buf(),
            topmetal2_area: values[0] * 1e-6,
            topmetal2_perimeter: values[1] * 1e-12,
            topmetal1_area: values[2] * 1e-6,
            topmetal1_perimeter: values[3] * 1e-12,
        })
    }
}

/// Everything the model takes from the kit.
#[derive(Clone, Debug, PartialEq)]
pub struct Process {
    pub stack: Stack,
    pub plate: PlateCoefficients,
}

impl Process {
    /// Reads the kit under PDK_ROOT of this process.
    pub fn from_env() -> Result<Process> {
        Process::locate(std::env::var_os("PDK_ROOT").as_deref())
    }

    /// Reads the kit under the given PDK_ROOT; `None` stands for an unset variable.
    pub fn locate(pdk_root: Option<&OsStr>) -> Result<Process> {
        match pdk_root {
            Some(root) if !root.is_empty() => Process::from_kit(&Path::new(root).join(KIT)),
            _ => Err(SpiralError::Stack {
                path: Path::new("$PDK_ROOT").join(KIT).join(ITF_FILE),
                reason: format!("PDK_ROOT is not set: it must name the folder that holds {KIT}"),
            }),
        }
    }

    /// Reads the ITF stack and Magic's extraction rules of the kit in `kit`.
    pub fn from_kit(kit: &Path) -> Result<Process> {
        Ok(Process {
            stack: Stack::read(&kit.join(ITF_FILE))?,
            plate: PlateCoefficients::read(&kit.join(EXTRACT_TECH_FILE))?,
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const ITF: &str = "\
TECHNOLOGY = trial
DIELECTRIC top      {THICKNESS=1.5 ER=4.1}
CONDUCTOR TopMetal2 {THICKNESS=3.0 RPSQ=0.011}
DIELECTRIC between  {THICKNESS=4.8 ER=4.1}
CONDUCTOR TopMetal1 {THICKNESS=2.0 RPSQ=0.018}
DIELECTRIC lower    { THICKNESS = 1.0 ER = 2.0 } $ comment
CONDUCTOR Metal5    {THICKNESS=0.49 RPSQ=0.088}
DIELECTRIC ox5      {THICKNESS=1.0 ER=2.0}
CONDUCTOR Metal1    {THICKNESS=0.5 RPSQ=0.11}
DIELECTRIC bottom   {THICKNESS=1.0 ER=4.0}
VIA TopVia2 { FROM=TopMetal1 TO=TopMetal2 AREA=0.81 RPV=1.1 }
";

    fn reason(result: Result<Stack>) -> String {
        match result {
            Err(SpiralError::Stack { path, reason }) => {
                assert_eq!(path, Path::new("trial.itf"));
                reason
            }
            other => panic!("expected a stack error, got {other:?}"),
        }
    }

    fn parse(text: &str) -> Result<Stack> {
        Stack::parse(Path::new("trial.itf"), text)
    }

    #[test]
    fn reads_a_small_stack() {
        let stack = parse(ITF).unwrap();
        assert_eq!(stack.topmetal2.thickness_m, 3.0e-6);
        assert_eq!(stack.topmetal1.sheet_resistance, 0.018);
        assert!((stack.underpass.distance_m - 2.8e-6).abs() < 1e-15);
        assert_eq!(stack.underpass.permittivity, 4.1);
        assert_eq!(stack.topvia2_resistance, 1.1);
        assert!((stack.metal5.thickness_m - 0.49e-6).abs() < 1e-18);
        // 2.0 um of ER 2.0 under TopMetal1, then 4.8 um of ER 4.1 up to TopMetal2 less 0.5 um of Metal1
        let over = stack.topmetal2_over_metal1;
        assert!((over.distance_m - 6.3e-6).abs() < 1e-15);
        assert!((over.permittivity - 6.3 / (1.5 / 2.0 + 4.8 / 4.1)).abs() < 1e-12);
    }

    #[test]
    fn refuses_a_missing_item() {
        let text = ITF.replace("CONDUCTOR TopMetal2 {THICKNESS=3.0 RPSQ=0.011}\n", "");
        assert!(reason(parse(&text)).contains("no CONDUCTOR TopMetal2"));
        let text = ITF.replace("CONDUCTOR Metal5    {THICKNESS=0.49 RPSQ=0.088}\n", "");
        assert!(reason(parse(&text)).contains("no CONDUCTOR Metal5"));
        let text = ITF.replace(" RPSQ=0.018", "");
        assert!(reason(parse(&text)).contains("CONDUCTOR TopMetal1 has no RPSQ"));
        let text = ITF
            .replace("VIA TopVia2", "VIA Other")
            .replace("FROM=TopMetal1", "FROM=Metal1");
        assert!(reason(parse(&text)).contains("no VIA FROM=TopMetal1 TO=TopMetal2"));
        assert!(reason(parse("TECHNOLOGY = trial\n")).contains("no DIELECTRIC"));
    }

    #[test]
    fn refuses_a_garbled_item() {
        let text = ITF.replace("THICKNESS=3.0", "THICKNESS=3.O");
        assert!(reason(parse(&text)).contains("TopMetal2: THICKNESS=3.O is not a number"));
        let text = ITF.replace("RPV=1.1 }", "RPV=-1.1 }");
        assert!(reason(parse(&text)).contains("RPV=-1.1 is not positive"));
        let text = ITF.replace("{THICKNESS=4.8 ER=4.1}", "{THICKNESS=4.8 ER=4.1");
        assert!(reason(parse(&text)).contains("unclosed"));
        let text = ITF.replace("ER=4.0}", "ER=4.0 stray}");
        assert!(reason(parse(&text)).contains("\"stray\" is not KEY=VALUE"));
        let text = format!("{ITF}CONDUCTOR TopMetal1 {{THICKNESS=2.0 RPSQ=0.018}}\n");
        assert!(reason(parse(&text)).contains("defined twice"));
    }

    #[test]
    fn refuses_a_missing_file() {
        let path = std::env::temp_dir().join("kemiq-spiral-no-such-dir/nokit.itf");
        match Stack::read(&path) {
            Err(SpiralError::Stack {
                path: named,
                reason,
            }) => {
                assert_eq!(named, path);
                assert!(reason.contains("cannot be read"), "{reason}");
            }
            other => panic!("expected a stack error, got {other:?}"),
        }
    }

    const TECH: &str = "\
extract
 style ngspice variants (),(lvs)
variants (lvs)
 defaultoverlap     allm7 metal7 allm1 metal1 9.999
variants ()
 defaultoverlap     allm6 metal6 allm1 metal1 7.304
 defaultsideoverlap allm6 metal6 allm1 metal1 39.678
 defaultoverlap     allm7 metal7 allm1 metal1 3.716
 defaultsideoverlap allm7 metal7 allm1 metal1 32.318
 defaultsideoverlap allm1 metal1 allm7 metal7 4.344
variants (hrhc),(lrhc)
 defaultoverlap     allm7 metal7 allm1 metal1 4.1
end
";

    fn coefficients(text: &str) -> std::result::Result<PlateCoefficients, String> {
        PlateCoefficients::parse(Path::new("trial.tech"), text).map_err(|error| error.to_string())
    }

    #[test]
    fn reads_nominal_coefficients() {
        let plate = coefficients(TECH).unwrap();
        assert!((plate.topmetal2_area - 3.716e-6).abs() < 1e-18);
        assert!((plate.topmetal2_perimeter - 32.318e-12).abs() < 1e-24);
        assert!((plate.topmetal1_area - 7.304e-6).abs() < 1e-18);
        assert!((plate.topmetal1_perimeter - 39.678e-12).abs() < 1e-24);
    }

    #[test]
    fn refuses_missing_or_garbled_coefficients() {
        let text = TECH.replace(" defaultsideoverlap allm7 metal7 allm1 metal1 32.318\n", "");
        let error = coefficients(&text).unwrap_err();
        assert!(
            error.contains("trial.tech") && error.contains("no nominal \"defaultsideoverlap allm7"),
            "{error}"
        );
        let error = coefficients(&TECH.replace("3.716", "3.7l6")).unwrap_err();
        assert!(error.contains("\"3.7l6\" is not a number"), "{error}");
        let error = coefficients(&TECH.replace("7.304", "7.304 1.0")).unwrap_err();
        assert!(error.contains("not one positive value"), "{error}");
        let error = coefficients(&TECH.replace("variants (hrhc),(lrhc)", "variants (),(lrhc)"))
            .unwrap_err();
        assert!(error.contains("given 2 times"), "{error}");
        let error = coefficients(&TECH.replace("extract\n", "drc\n")).unwrap_err();
        assert!(error.contains("no nominal"), "{error}");
    }

    #[test]
    fn refuses_unset_pdk_root() {
        assert!(matches!(
            Process::locate(None),
            Err(SpiralError::Stack { .. })
        ));
        assert!(matches!(
            Process::locate(Some(OsStr::new(""))),
            Err(SpiralError::Stack { .. })
        ));
        let root = std::env::temp_dir()
            .join(format!("kemiq-spiral-tests-{}", std::process::id()))
            .join("nokit-root");
        let error = Process::locate(Some(root.as_os_str()))
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("sg13g2_typ.itf") && error.contains("cannot be read"),
            "{error}"
        );
    }
}
