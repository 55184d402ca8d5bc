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

impl From<kemiq_layout::LayoutError> for GenError {
    fn from(error: kemiq_layout::LayoutError) -> Self {
        use kemiq_layout::LayoutError as L;
        match error {
            L::Param(msg) => GenError::Param(msg),
            L::Device { path, reason } => GenError::Device { path, reason },
            L::Layout(msg) => GenError::Layout(msg),
            L::Io { path, source } => GenError::Io { path, source },
        }
    }
}

impl From<kemiq_check::CheckError> for GenError {
    fn from(error: kemiq_check::CheckError) -> Self {
        use kemiq_check::CheckError as C;
        match error {
            C::Param(msg) => GenError::Param(msg),
            C::Device { path, reason } => GenError::Device { path, reason },
            C::Layout(msg) => GenError::Layout(msg),
            C::Io { path, source } => GenError::Io { path, source },
        }
    }
}
