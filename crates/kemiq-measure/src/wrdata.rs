use std::fs;
use std::path::Path;

use crate::{MeasureError, Result};

/// Largest departure of a sample's time from the uniform step, as a share of the step.
const STEP_TOLERANCE: f64 = 0.01;

/// Vectors written by ngspice's wrdata on the uniform step of linearize.
#[derive(Clone, Debug)]
pub struct Table {
    pub start: f64,
    pub step: f64,
    pub vectors: Vec<Vec<f64>>,
}

/// Reads `t v1 t v2 ...`, the vectors `names` in order, as wrdata writes them with
/// wr_singlescale and wr_vecnames unset.
pub fn read(path: &Path, names: &[&str]) -> Result<Table> {
    let columns = 2 * names.len();
    let text = fs::read_to_string(path).map_err(|source| MeasureError::Io {
        path: path.to_path_buf(),
        source,
    })?;
    let format = |line: usize, reason: String| MeasureError::Format {
        path: path.to_path_buf(),
        line,
        reason,
    };

    if !text.is_empty() && !text.ends_with('\n') {
        return Err(format(
            text.lines().count(),
            "the file ends inside this line, which wrdata ends with a newline".to_string(),
        ));
    }

    let mut times = Vec::new();
    let mut vectors = vec![Vec::new(); names.len()];
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() != columns {
            return Err(format(
                number,
                format!(
                    "{} fields where wrdata writes {columns}, a time column before each of {} \
                     (wr_singlescale unset)",
                    fields.len(),
                    names.join(" ")
                ),
            ));
        }
        let mut values = vec![0.0; columns];
        for (value, field) in values.iter_mut().zip(&fields) {
            *value = field
                .parse::<f64>()
                .ok()
                .filter(|v| v.is_finite())
                .ok_or_else(|| format(number, format!("{field:?} is not a finite number")))?;
        }
        if let Some(column) = (2..columns).step_by(2).find(|&c| values[c] != values[0]) {
            return Err(format(
                number,
                format!(
                    "the time columns differ, {} and {} before {}",
                    fields[0],
                    fields[column],
                    names[column / 2]
                ),
            ));
        }
        if times.last().is_some_and(|&last| values[0] <= last) {
            return Err(format(
                number,
                format!("time {} does not increase", fields[0]),
            ));
        }
        times.push(values[0]);
        for (vector, value) in vectors.iter_mut().zip(values.iter().skip(1).step_by(2)) {
            vector.push(*value);
        }
    }
    if times.len() < 2 {
        return Err(MeasureError::Waveform(format!(
            "{}: {} samples, too few to measure",
            path.display(),
            times.len()
        )));
    }

    let start = times[0];
    let step = (times[times.len() - 1] - start) / (times.len() - 1) as f64;
    for (index, &time) in times.iter().enumerate() {
        let grid = start + index as f64 * step;
        if (time - grid).abs() > STEP_TOLERANCE * step {
            return Err(format(
                index + 1,
                format!(
                    "time {time:e} s is off the uniform step of {step:e} s; \
                     the deck must linearize before wrdata"
                ),
            ));
        }
    }
    Ok(Table {
        start,
        step,
        vectors,
    })
}

/// `samples` on the grid start + k step, interpolated linearly at `time`.
pub fn interpolate(start: f64, step: f64, samples: &[f64], time: f64) -> f64 {
    let position = (time - start) / step;
    let index = (position.floor().max(0.0) as usize).min(samples.len() - 2);
    let fraction = position - index as f64;
    samples[index] + fraction * (samples[index + 1] - samples[index])
}
