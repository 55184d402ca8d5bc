mod error;
pub mod gilbert;
pub mod hybrid;
mod layout_common;
pub mod mixer;
pub mod mixer_bias;
pub mod mixer_layout;
pub mod mixer_sizing;
pub mod mixer_tail;
pub mod mixer_wires;
pub mod spiral;

pub use error::{GenError, Result};
