use std::fmt;
use std::path::PathBuf;

#[derive(Debug)]
pub enum GenError {
    Param(String),
    Device {
        path: PathBuf,
        reason: String,
    },
    Layout(String),
    Io {
        path: PathBuf,
        source: std::io::Error,
    },
}

impl fmt::Display for GenError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            GenError::Param(msg) => write!(f, "parameter refused: {msg}"),
            GenError::Device { path, reason } => {
                write!(f, "device view {}: {reason}", path.display())
            }
            GenError::Layout(msg) => write!(f, "layout: {msg}"),
            GenError::Io { path, source } => write!(f, "{}: {source}", path.display()),
        }
    }
}

impl std::error::Error for GenError {}

pub type Result<T> = std::result::Result<T, GenError>;
