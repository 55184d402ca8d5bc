mod error;
pub mod states;
pub mod wake;

pub use error::{MeasureError, Result};
