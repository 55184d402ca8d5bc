use std::fmt;
use std::path::PathBuf;

#[derive(Debug)]
pub enum MeasureError {
    Usage(String),
    Io {
        path: PathBuf,
        source: std::io::Error,
    },
    Format {
        path: PathBuf,
        line: usize,
        reason: String,
    },
    Waveform(String),
    NeverSettled(String),
}

impl fmt::Display for MeasureError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            MeasureError::Usage(msg) => write!(f, "{msg}"),
            MeasureError::Io { path, source } => write!(f, "{}: {source}", path.display()),
            MeasureError::Format { path, line, reason } => {
                write!(f, "{} line {line}: {reason}", path.display())
            }
            MeasureError::Waveform(msg) => write!(f, "{msg}"),
            MeasureError::NeverSettled(msg) => write!(f, "never settled: {msg}"),
        }
    }
}

impl std::error::Error for MeasureError {}

pub type Result<T> = std::result::Result<T, MeasureError>;
