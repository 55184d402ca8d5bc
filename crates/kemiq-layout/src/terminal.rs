use gds21::GdsStruct;

/// A Metal2 stub that takes one device pin down to the bottom edge (y = 0) of its wrapped cell.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Terminal {
    /// the device pin as the netlist line names it: d g s b, c b e, plus minus, a b, or vss for
    /// a substrate tie
    pub pin: String,
    /// centre of the stub, and its width, in nm
    pub x: i32,
    pub width: i32,
}

/// A device with its straps, ties and wells, inside a box from (0, 0) to (width, height),
/// every pin brought to the bottom edge on Metal2.
#[derive(Clone, Debug)]
pub struct Wrapped {
    pub name: String,
    /// the device cells first, the wrapper cell that places them last
    pub structs: Vec<GdsStruct>,
    pub width: i32,
    pub height: i32,
    pub terminals: Vec<Terminal>,
}
