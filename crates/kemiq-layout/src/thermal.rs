use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

use crate::error::{LayoutError, Result};

/// Thermal resistance in K/W of npn13G2 with `emitters` emitters, evaluated from rth of the
/// VBIC model inside the subcircuit npn13G2 of the kit's model library, with the
/// subcircuit's own parameters (selft among them) and Nx set.
pub fn npn13g2_thermal_resistance(model_library: &Path, emitters: u32) -> Result<f64> {
    let bytes = fs::read(model_library).map_err(|source| LayoutError::Io {
        path: model_library.to_path_buf(),
        source,
    })?;
    // the library holds a few Latin-1 bytes in its comments
    let text = String::from_utf8_lossy(&bytes);
    thermal_resistance_of(&text, "npn13G2", emitters).map_err(|reason| {
        LayoutError::Param(format!(
            "thermal resistance from {}: {reason}",
            model_library.display()
        ))
    })
}

fn thermal_resistance_of(
    library: &str,
    subcircuit: &str,
    emitters: u32,
) -> std::result::Result<f64, String> {
    let lines: Vec<&str> = library.lines().collect();
    let start = lines
        .iter()
        .position(|l| {
            let mut words = l.split_whitespace();
            words
                .next()
                .is_some_and(|w| w.eq_ignore_ascii_case(".subckt"))
                && words.next() == Some(subcircuit)
        })
        .ok_or_else(|| format!("no subcircuit {subcircuit}"))?;
    let body: Vec<&str> = lines[start + 1..]
        .iter()
        .take_while(|l| {
            !l.split_whitespace()
                .next()
                .is_some_and(|w| w.eq_ignore_ascii_case(".ends"))
        })
        .copied()
        .collect();

    // subcircuit parameters: the .param line and its continuation lines
    let mut values: BTreeMap<String, f64> = BTreeMap::new();
    let params = body
        .iter()
        .position(|l| l.trim_start().to_ascii_lowercase().starts_with(".param"))
        .ok_or("no .param line")?;
    let mut declarations = vec![body[params].trim_start()[".param".len()..].to_string()];
    for line in &body[params + 1..] {
        match line.trim_start().strip_prefix('+') {
            Some(rest) => declarations.push(rest.to_string()),
            None => break,
        }
    }
    for declaration in &declarations {
        for (name, expression) in assignments(declaration) {
            let value = evaluate(&expression, &values)
                .map_err(|e| format!("parameter {name} = {expression}: {e}"))?;
            values.insert(name.to_ascii_lowercase(), value);
        }
    }
    values.insert("nx".into(), f64::from(emitters));

    let model = body
        .iter()
        .position(|l| l.trim_start().to_ascii_lowercase().starts_with(".model"))
        .ok_or("no .model line")?;
    let mut found = None;
    for line in &body[model + 1..] {
        let Some(rest) = line.trim_start().strip_prefix('+') else {
            break;
        };
        for (name, expression) in assignments(rest) {
            if name.eq_ignore_ascii_case("rth") {
                found = Some(expression);
            }
        }
    }
    let expression = found.ok_or("no rth in the model")?;
    let value = evaluate(&expression, &values).map_err(|e| format!("rth = {expression}: {e}"))?;
    if !value.is_finite() || value <= 0.0 {
        return Err(format!("rth = {expression} gives {value} K/W"));
    }
    Ok(value)
}

/// `name = value` pairs of a parameter line; quoted values may hold spaces.
fn assignments(text: &str) -> Vec<(String, String)> {
    let mut pairs = Vec::new();
    let mut rest = text.trim();
    while let Some(equals) = rest.find('=') {
        let name = rest[..equals].trim().to_string();
        let value_text = rest[equals + 1..].trim_start();
        let (value, after) = if let Some(quoted) = value_text.strip_prefix('\'') {
            match quoted.find('\'') {
                Some(end) => (quoted[..end].to_string(), &quoted[end + 1..]),
                None => (quoted.to_string(), ""),
            }
        } else {
            let end = value_text
                .find(char::is_whitespace)
                .unwrap_or(value_text.len());
            (value_text[..end].to_string(), &value_text[end..])
        };
        pairs.push((name, value));
        rest = after.trim_start();
    }
    pairs
}

/// Value of a SPICE parameter expression of numbers, names, + - * / ** and parentheses.
fn evaluate(expression: &str, values: &BTreeMap<String, f64>) -> std::result::Result<f64, String> {
    let mut parser = Parser {
        text: expression.as_bytes(),
        at: 0,
        values,
    };
    let value = parser.sum()?;
    parser.skip_space();
    if parser.at != parser.text.len() {
        return Err(format!("unparsed text at position {}", parser.at));
    }
    Ok(value)
}

struct Parser<'a> {
    text: &'a [u8],
    at: usize,
    values: &'a BTreeMap<String, f64>,
}

impl Parser<'_> {
    fn skip_space(&mut self) {
        while self.text.get(self.at).is_some_and(u8::is_ascii_whitespace) {
            self.at += 1;
        }
    }

    fn eat(&mut self, token: &str) -> bool {
        self.skip_space();
        if self.text[self.at..].starts_with(token.as_bytes()) {
            self.at += token.len();
            true
        } else {
            false
        }
    }

    fn sum(&mut self) -> std::result::Result<f64, String> {
        let mut value = self.product()?;
        loop {
            if self.eat("+") {
                value += self.product()?;
            } else if self.eat("-") {
                value -= self.product()?;
            } else {
                return Ok(value);
            }
        }
    }

    fn product(&mut self) -> std::result::Result<f64, String> {
        let mut value = self.power()?;
        loop {
            self.skip_space();
            if self.text[self.at..].starts_with(b"**") {
                return Err("misplaced **".into());
            }
            if self.eat("*") {
                value *= self.power()?;
            } else if self.eat("/") {
                value /= self.power()?;
            } else {
                return Ok(value);
            }
        }
    }

    fn power(&mut self) -> std::result::Result<f64, String> {
        let base = self.unary()?;
        if self.eat("**") {
            Ok(base.powf(self.power()?))
        } else {
            Ok(base)
        }
    }

    fn unary(&mut self) -> std::result::Result<f64, String> {
        if self.eat("-") {
            Ok(-self.unary()?)
        } else if self.eat("+") {
            self.unary()
        } else {
            self.primary()
        }
    }

    fn primary(&mut self) -> std::result::Result<f64, String> {
        self.skip_space();
        if self.eat("(") {
            let value = self.sum()?;
            if !self.eat(")") {
                return Err("missing )".into());
            }
            return Ok(value);
        }
        let start = self.at;
        let byte = |at: usize| self.text.get(at).copied().unwrap_or(0);
        if byte(start).is_ascii_digit() || byte(start) == b'.' {
            let mut end = start;
            while byte(end).is_ascii_digit() || byte(end) == b'.' {
                end += 1;
            }
            if matches!(byte(end), b'e' | b'E') {
                let mut exponent = end + 1;
                if matches!(byte(exponent), b'+' | b'-') {
                    exponent += 1;
                }
                if byte(exponent).is_ascii_digit() {
                    end = exponent;
                    while byte(end).is_ascii_digit() {
                        end += 1;
                    }
                }
            }
            if byte(end).is_ascii_alphabetic() {
                return Err(format!("number with a unit suffix at position {start}"));
            }
            let number = std::str::from_utf8(&self.text[start..end]).map_err(|e| e.to_string())?;
            self.at = end;
            return number
                .parse::<f64>()
                .map_err(|_| format!("bad number {number}"));
        }
        if byte(start).is_ascii_alphabetic() || byte(start) == b'_' {
            let mut end = start;
            while byte(end).is_ascii_alphanumeric() || byte(end) == b'_' {
                end += 1;
            }
            let name = std::str::from_utf8(&self.text[start..end])
                .map_err(|e| e.to_string())?
                .to_ascii_lowercase();
            self.at = end;
            return self
                .values
                .get(&name)
                .copied()
                .ok_or_else(|| format!("unknown parameter {name}"));
        }
        Err(format!("unexpected text at position {start}"))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn expressions() {
        let values = BTreeMap::from([("nx".to_string(), 10.0), ("selft".to_string(), 1.0)]);
        let rth = evaluate("1*selft*3.26E+03*(4/Nx)**0.9", &values).unwrap();
        assert!((rth - 3260.0 * 0.4f64.powf(0.9)).abs() < 1e-9);
        assert_eq!(evaluate("2**3**2", &values).unwrap(), 512.0);
        assert_eq!(evaluate("-2+3*4", &values).unwrap(), 10.0);
        assert!(evaluate("3.26E+03*(4/Nx", &values).is_err());
        assert!(evaluate("3u*Nx", &values).is_err());
        assert!(evaluate("3*dtemp", &values).is_err());
        assert!(evaluate("3 4", &values).is_err());
    }

    #[test]
    fn quoted_assignments() {
        let pairs = assignments(" rth = '1*selft*3.26E+03*(4/Nx)**0.9'");
        assert_eq!(
            pairs,
            [(
                "rth".to_string(),
                "1*selft*3.26E+03*(4/Nx)**0.9".to_string()
            )]
        );
        let pairs = assignments("Nx=1 dtemp=0");
        assert_eq!(pairs.len(), 2);
    }
}
