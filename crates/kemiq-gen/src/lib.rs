mod error;
pub mod gilbert;
pub mod hybrid;
pub mod mixer;
pub mod mixer_sizing;
pub mod mixer_layout;
pub mod mixer_tail;
pub mod spiral;

pub use error::{GenError, Result};
