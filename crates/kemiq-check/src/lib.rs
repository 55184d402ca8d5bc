pub mod core_wiring;
pub mod coupling;
pub mod current;
mod error;
pub mod resistance;
pub mod resistivity;
pub mod wires;

pub use error::{CheckError, Result};
