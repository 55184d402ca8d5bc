use std::fmt;
use std::path::PathBuf;

#[derive(Debug)]
pub enum LayoutError {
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

impl fmt::Display for LayoutError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            LayoutError::Param(msg) => write!(f, "parameter refused: {msg}"),
            LayoutError::Device { path, reason } => {
                write!(f, "device view {}: {reason}", path.display())
            }
            LayoutError::Layout(msg) => write!(f, "layout: {msg}"),
            LayoutError::Io { path, source } => write!(f, "{}: {source}", path.display()),
        }
    }
}

impl std::error::Error for LayoutError {}

pub type Result<T> = std::result::Result<T, LayoutError>;
