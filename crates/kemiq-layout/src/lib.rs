pub mod branch;
pub mod cell;
pub mod channel;
pub mod device;
mod error;
pub mod flat;
pub mod geom;
pub mod layers;
pub mod npn;
pub mod primitives;
pub mod route;
pub mod rows;
pub mod rules;
pub mod terminal;
pub mod thermal;
pub mod trunk;
pub mod wrap;

pub use error::{LayoutError, Result};
