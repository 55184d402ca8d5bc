#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Layer {
    pub number: i16,
    pub datatype: i16,
}

const fn layer(number: i16, datatype: i16) -> Layer {
    Layer { number, datatype }
}

pub const ACTIV: Layer = layer(1, 0);
pub const GATPOLY: Layer = layer(5, 0);
pub const CONT: Layer = layer(6, 0);
pub const PSD: Layer = layer(14, 0);
/// npn13G2 device region, which takes no shape but metal for connections.
pub const TRANS: Layer = layer(26, 0);
pub const NWELL: Layer = layer(31, 0);
pub const THICK_GATE_OX: Layer = layer(44, 0);
pub const TEXT: Layer = layer(63, 0);
pub const VIA1: Layer = layer(19, 0);
pub const VIA2: Layer = layer(29, 0);
pub const VIA3: Layer = layer(49, 0);
pub const VIA4: Layer = layer(66, 0);
pub const TOPVIA1: Layer = layer(125, 0);
pub const TOPVIA2: Layer = layer(133, 0);
/// The dielectric of a cap_cmim, which its PCell draws.
pub const MIM: Layer = layer(36, 0);

// inductor marker and the PCell's pin shapes and pin names on it
pub const IND: Layer = layer(27, 0);
pub const IND_PIN: Layer = layer(27, 2);
pub const IND_TEXT: Layer = layer(27, 25);

/// A routing metal with its pin and label purposes.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Metal {
    pub name: &'static str,
    pub drawing: Layer,
    pub pin: Layer,
    pub label: Layer,
}

pub const METAL1: Metal = Metal {
    name: "Metal1",
    drawing: layer(8, 0),
    pin: layer(8, 2),
    label: layer(8, 25),
};
pub const METAL2: Metal = Metal {
    name: "Metal2",
    drawing: layer(10, 0),
    pin: layer(10, 2),
    label: layer(10, 25),
};
pub const METAL3: Metal = Metal {
    name: "Metal3",
    drawing: layer(30, 0),
    pin: layer(30, 2),
    label: layer(30, 25),
};
pub const METAL4: Metal = Metal {
    name: "Metal4",
    drawing: layer(50, 0),
    pin: layer(50, 2),
    label: layer(50, 25),
};
pub const METAL5: Metal = Metal {
    name: "Metal5",
    drawing: layer(67, 0),
    pin: layer(67, 2),
    label: layer(67, 25),
};

pub const TOPMETAL1: Metal = Metal {
    name: "TopMetal1",
    drawing: layer(126, 0),
    pin: layer(126, 2),
    label: layer(126, 25),
};
pub const TOPMETAL2: Metal = Metal {
    name: "TopMetal2",
    drawing: layer(134, 0),
    pin: layer(134, 2),
    label: layer(134, 25),
};

pub const GRID: i32 = 5;

// cuts
pub const VIA_SIZE: i32 = 190;
pub const VIA_PITCH: i32 = 480;
pub const VIA_ENCLOSURE: i32 = 50;
pub const CONT_SIZE: i32 = 160;
pub const CONT_PITCH: i32 = 360;
pub const TOPVIA1_SIZE: i32 = 420;
pub const TOPVIA1_PITCH: i32 = 840;
/// TopMetal1 enclosure of TopVia1 (TV1.d)
pub const TOPVIA1_ENCLOSURE: i32 = 420;
/// Metal5 enclosure of TopVia1 (TV1.c)
pub const TOPVIA1_BELOW: i32 = 100;
pub const TOPVIA2_SIZE: i32 = 900;
pub const TOPVIA2_PITCH: i32 = 1960;
/// TopMetal1 and TopMetal2 enclosure of TopVia2 (TV2.c, TV2.d)
pub const TOPVIA2_ENCLOSURE: i32 = 500;
/// TopMetal1 space (TM1.b)
pub const TOPMETAL1_SPACE: i32 = 1640;
/// TopMetal2 space (TM2.b)
pub const TOPMETAL2_SPACE: i32 = 2000;

// metal widths and spaces
/// Least width of Metal2 to Metal5 (Mn.a)
pub const METAL_WIDTH: i32 = 200;
/// Least area of Metal2 to Metal5 (Mn.d), nm²
pub const METAL_AREA: i64 = 144_000;
/// Metal1 beside a line wider than 0.3 um (M1.e)
pub const METAL1_WIDE_SPACE: i32 = 220;
/// Metal2 to Metal5 (Mn.b)
pub const METAL_SPACE: i32 = 210;
/// Metal2 to Metal5 beside a line wider than WIDE_LINE (Mn.e)
pub const WIDE_SPACE: i32 = 240;
pub const WIDE_LINE: i32 = 390;
/// Metal2 to Metal5 beside a line wider than VERY_WIDE_LINE (Mn.f)
pub const VERY_WIDE_SPACE: i32 = 600;
pub const VERY_WIDE_LINE: i32 = 10_000;
/// Metal2 kept beside a wide line, Mn.e with 10 nm to spare
pub const WIDE_METAL_SPACE: i32 = WIDE_SPACE + 10;
/// TopMetal1 to MIM (MIM.e)
pub const MIM_SPACE: i32 = 600;
