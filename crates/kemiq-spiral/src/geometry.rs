use crate::error::{Result, SpiralError};

/// The kit's two octagonal spiral PCells.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum SpiralKind {
    /// inductor2: two terminals LA and LB, device name `inductor`
    Inductor2,
    /// inductor3: centre-tapped, terminals LA, LB and LC, device name `inductor3`
    Inductor3,
}

impl SpiralKind {
    pub fn pcell(self) -> &'static str {
        match self {
            SpiralKind::Inductor2 => "inductor2",
            SpiralKind::Inductor3 => "inductor3",
        }
    }

    /// Device name in netlists, as the kit's LVS deck extracts it.
    pub fn device(self) -> &'static str {
        match self {
            SpiralKind::Inductor2 => "inductor",
            SpiralKind::Inductor3 => "inductor3",
        }
    }
}

/// PCell parameters of one spiral, lengths in nm so that the 5 nm grid is exact.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Geometry {
    pub kind: SpiralKind,
    pub width_nm: i64,
    pub space_nm: i64,
    /// The PCell's d, the inner diameter as drawn.
    pub diameter_nm: i64,
    pub turns: u32,
}

impl Geometry {
    pub fn new(kind: SpiralKind, width_nm: i64, space_nm: i64, diameter_nm: i64, turns: u32) -> Result<Geometry> {
        if width_nm <= 0 || space_nm <= 0 || diameter_nm <= 0 || turns == 0 {
            return Err(SpiralError::Geometry(format!(
                "{} with w = {width_nm} nm, s = {space_nm} nm, d = {diameter_nm} nm, nr_r = {turns}: every value must be positive",
                kind.pcell()
            )));
        }
        Ok(Geometry { kind, width_nm, space_nm, diameter_nm, turns })
    }
}
