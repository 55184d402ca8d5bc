use std::fmt;
use std::path::PathBuf;

#[derive(Debug)]
pub enum EqError {
    Param(String),
    Solver(String),
    Spice {
        run: PathBuf,
        reason: String,
    },
    Io {
        path: PathBuf,
        source: std::io::Error,
    },
}

impl fmt::Display for EqError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            EqError::Param(msg) => write!(f, "value refused: {msg}"),
            EqError::Solver(msg) => write!(f, "combiner synthesis: {msg}"),
            EqError::Spice { run, reason } => {
                write!(f, "ngspice run in {}: {reason}", run.display())
            }
            EqError::Io { path, source } => write!(f, "{}: {source}", path.display()),
        }
    }
}

impl std::error::Error for EqError {}

pub type Result<T> = std::result::Result<T, EqError>;
