mod error;
pub mod states;
pub mod wake;
mod wrdata;

pub use error::{MeasureError, Result};
