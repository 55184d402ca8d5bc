use std::fmt;
use std::path::PathBuf;

#[derive(Debug)]
pub enum SpiralError {
    Geometry(String),
    Input(String),
    Stack {
        path: PathBuf,
        reason: String,
    },
    Sizing(String),
    Io {
        path: PathBuf,
        source: std::io::Error,
    },
}

impl fmt::Display for SpiralError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            SpiralError::Geometry(msg) => write!(f, "spiral geometry refused: {msg}"),
            SpiralError::Input(msg) => write!(f, "spiral model input refused: {msg}"),
            SpiralError::Stack { path, reason } => write!(f, "{}: {reason}", path.display()),
            SpiralError::Sizing(msg) => write!(f, "spiral sizing: {msg}"),
            SpiralError::Io { path, source } => write!(f, "{}: {source}", path.display()),
        }
    }
}

impl std::error::Error for SpiralError {}

pub type Result<T> = std::result::Result<T, SpiralError>;
