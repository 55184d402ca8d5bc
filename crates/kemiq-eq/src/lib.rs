pub mod combiner;
pub mod electromigration;
mod error;
pub mod hybrid;
pub mod npn;
pub mod spice;
pub mod tuned_load;
pub mod units;

pub use error::{EqError, Result};

/// Carrier of the specification.
pub const CARRIER_HZ: f64 = 24.125e9;
