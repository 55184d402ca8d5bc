mod error;
pub mod wake;

pub use error::{MeasureError, Result};
