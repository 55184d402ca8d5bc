pub mod deck;
mod error;
pub mod geometry;
pub mod model;
pub mod mutual;
pub mod sizing;
pub mod stack;
pub mod subckt;

pub use error::{Result, SpiralError};
