use crate::geom::Rect;
use crate::rules::{Conductor, Heating};

/// What a section measures in the written layout.
#[derive(Clone, Debug, PartialEq)]
pub enum Probe {
    /// Merged metal of `layer` along a horizontal or vertical segment across the conductor.
    Line {
        layer: Conductor,
        from: (i32, i32),
        to: (i32, i32),
    },
    /// Cuts of `layer` whose centres lie in `region`.
    Cuts { layer: Conductor, region: Rect },
}

impl Probe {
    pub fn layer(&self) -> Conductor {
        match self {
            Probe::Line { layer, .. } | Probe::Cuts { layer, .. } => *layer,
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Section {
    pub label: String,
    pub probe: Probe,
    pub heating: Heating,
}

/// A path of one net that carries `current` (A) as DC through every section.
#[derive(Clone, Debug, PartialEq)]
pub struct Branch {
    pub name: String,
    pub net: String,
    pub current: f64,
    pub sections: Vec<Section>,
}
