use std::fmt;
use std::path::PathBuf;

#[derive(Debug)]
pub enum CheckError {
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

impl fmt::Display for CheckError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            CheckError::Param(msg) => write!(f, "parameter refused: {msg}"),
            CheckError::Device { path, reason } => {
                write!(f, "device view {}: {reason}", path.display())
            }
            CheckError::Layout(msg) => write!(f, "layout: {msg}"),
            CheckError::Io { path, source } => write!(f, "{}: {source}", path.display()),
        }
    }
}

impl std::error::Error for CheckError {}

pub type Result<T> = std::result::Result<T, CheckError>;

impl From<kemiq_layout::LayoutError> for CheckError {
    fn from(error: kemiq_layout::LayoutError) -> Self {
        use kemiq_layout::LayoutError as L;
        match error {
            L::Param(msg) => CheckError::Param(msg),
            L::Device { path, reason } => CheckError::Device { path, reason },
            L::Layout(msg) => CheckError::Layout(msg),
            L::Io { path, source } => CheckError::Io { path, source },
        }
    }
}
