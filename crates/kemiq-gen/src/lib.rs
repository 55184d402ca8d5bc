pub mod cell;
pub mod coupling;
pub mod current;
pub mod device;
mod error;
pub mod geom;
pub mod gilbert;
pub mod layers;
pub mod mixer;
pub mod mixer_sizing;
pub mod npn;
pub mod primitives;
pub mod resistance;
pub mod resistivity;
pub mod route;
pub mod spiral;
pub mod wires;

pub use error::{GenError, Result};
