use crate::error::{GenError, Result};
use crate::gilbert::{self, GilbertCell};
use crate::mixer_sizing::MixerSizing;
use kemiq_layout::npn::Npn13G2;
use kemiq_layout::primitives::{CapCmim, Channel, HvMos, Rppd};

pub const CORE: &str = "kemiq_mixer_core";
pub const BLOCK: &str = "kemiq_mixer";

/// Ports of the mixer block, in the order of its subcircuit.
pub const PORTS: [&str; 15] = [
    "vcc", "vss", "en", "lo0", "lo180", "lo90", "lo270", "a0p", "a0n", "a90p", "a90n", "bp", "bn",
    "outp", "outn",
];

/// The core's ports beyond the block's: both terminals of each even-mode inductor.
pub const SPIRAL_PORTS: [&str; 8] = [
    "t1_0", "t2_0", "t1_90", "t2_90", "ev1_0", "ev2_0", "ev1_90", "ev2_90",
];

/// Capacitor that decouples the tail reference; with the filter resistor it sets the block's
/// dominant wake time constant (design review M2).
pub const DECOUPLING_CAP: f64 = 6e-12;

/// Values of the bias network, at the typical corner.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct BiasDesign {
    /// PTAT core: the resistor under its Nx = 8 device and the start-up resistor
    pub ptat: f64,
    pub start: f64,
    /// start-up kicks from the switched rail into the core and from en_b onto the mirror gate
    pub kick_core: f64,
    pub kick_gate: f64,
    /// PTAT drop and the VBE multiplier that set the reference's temperature behaviour
    pub ptat_drop: f64,
    pub multiplier_top: f64,
    pub multiplier_bottom: f64,
    /// the resistor that turns the reference voltage into the reference current
    pub reference: f64,
    /// tail degeneration, and the filter between the beta helper and the tail bases
    pub tail_emitter: f64,
    pub filter: f64,
    pub decoupling: f64,
    pub helper_load: f64,
    /// quad base divider and its decoupling
    pub quad_top: f64,
    pub quad_bottom: f64,
    pub quad_decoupling: f64,
    /// feed of the two-diode bias of the cascodes, and the drop above the reference cascode
    /// and above the V-to-I device, which keep them within 1.6 V
    pub cascode_feed: f64,
    pub reference_drop: f64,
    /// LO coupling and the base bias resistor of each quad base
    pub lo_coupling: f64,
    pub lo_base: f64,
    /// decoupling at the far end of each even-mode inductor
    pub even_decoupling: f64,
    /// keepers on the quad tails and the cell tails, which hold the nodes of the idle devices
    /// near their conducting level so that no npn13G2 exceeds 1.6 V when the data change
    pub quad_keeper: f64,
    pub cell_keeper: f64,
}

impl Default for BiasDesign {
    fn default() -> Self {
        BiasDesign {
            ptat: 269.0,
            start: 100e3,
            kick_core: 0.3e-12,
            kick_gate: 0.2e-12,
            ptat_drop: 560.0,
            multiplier_top: 6.6e3,
            multiplier_bottom: 10e3,
            reference: 1.76e3,
            tail_emitter: 20.0,
            filter: 250.0,
            decoupling: DECOUPLING_CAP,
            helper_load: 2.2e3,
            quad_top: 150.0,
            quad_bottom: 3.15e3,
            quad_decoupling: 2e-12,
            cascode_feed: 20e3,
            reference_drop: 1e3,
            lo_coupling: 1e-12,
            lo_base: 500.0,
            even_decoupling: 2e-12,
            quad_keeper: 50e3,
            cell_keeper: 30e3,
        }
    }
}

/// DC through the quad base divider that its bottom resistor is sized for: the largest of
/// xrquad_bottom in data/bias_currents.txt, 1.204 mA at fast_cold and 3.6 V, rounded up.
pub const QUAD_DIVIDER_CURRENT: f64 = 1.3e-3;

/// Emitters of the reference device that the tail mirrors, Nx = 1.
const REFERENCE_EMITTERS: u32 = 1;

/// Emitters of the PTAT core's larger device against its unit device.
const PTAT_RATIO: u32 = 8;

/// The mixer block without its spirals: two Gilbert cells, the cell-select pair, the tail
/// and its reference, the quad base bias and the power-down path.
#[derive(Clone, Debug, PartialEq)]
pub struct MixerCore {
    gilbert: GilbertCell,
    bias: BiasDesign,
    devices: Vec<String>,
}

struct Netlist {
    lines: String,
}

impl Netlist {
    fn push(&mut self, line: String) {
        self.lines.push_str(&line);
    }

    fn npn(&mut self, name: &str, c: &str, b: &str, e: &str, device: Npn13G2) {
        self.lines.push_str(&format!(
            "x{name} {c} {b} {e} vss npn13G2 {}\n",
            device.spice_params()
        ));
    }

    fn rppd(&mut self, name: &str, a: &str, b: &str, ohms: f64) -> Result<()> {
        let r = Rppd::for_ohms(ohms).map_err(|e| named(name, e))?;
        self.lines.push_str(&r.line(name, a, b));
        Ok(())
    }

    fn cmim(&mut self, name: &str, plus: &str, minus: &str, farads: f64) -> Result<()> {
        let c = CapCmim::for_farads(farads).map_err(|e| named(name, e))?;
        self.lines.push_str(&c.line(name, plus, minus));
        Ok(())
    }

    #[allow(clippy::too_many_arguments)]
    fn mos(
        &mut self,
        name: &str,
        channel: Channel,
        (width, length, fingers): (f64, f64, u32),
        d: &str,
        g: &str,
        s: &str,
        b: &str,
    ) -> Result<()> {
        let m = HvMos::new(channel, width, length, fingers).map_err(|e| named(name, e))?;
        self.lines.push_str(&m.line(name, d, g, s, b));
        Ok(())
    }
}

fn named(name: &str, error: impl Into<GenError>) -> GenError {
    match error.into() {
        GenError::Param(reason) => GenError::Param(format!("x{name}: {reason}")),
        other => other,
    }
}

impl MixerCore {
    pub fn new(gilbert: GilbertCell, bias: BiasDesign) -> Result<MixerCore> {
        let mut core = MixerCore {
            gilbert,
            bias,
            devices: Vec::new(),
        };
        // building the netlist once refuses every value the kit cannot draw
        let text = core.body()?;
        core.devices = text
            .lines()
            .filter_map(|l| l.split_whitespace().next())
            .map(str::to_string)
            .collect();
        Ok(core)
    }

    pub fn gilbert(&self) -> &GilbertCell {
        &self.gilbert
    }

    pub fn bias(&self) -> &BiasDesign {
        &self.bias
    }

    /// Instance names of the core's own devices and cells, in netlist order.
    pub fn devices(&self) -> &[String] {
        &self.devices
    }

    pub fn ports() -> Vec<&'static str> {
        PORTS.iter().chain(SPIRAL_PORTS.iter()).copied().collect()
    }

    fn body(&self) -> Result<String> {
        let unit = Npn13G2::new(REFERENCE_EMITTERS)?;
        let mut n = Netlist {
            lines: String::new(),
        };
        self.enable(&mut n)?;
        self.ptat_core(&mut n, unit)?;
        self.reference(&mut n, unit)?;
        self.tail(&mut n, unit)?;
        self.sleep(&mut n)?;
        self.cell_select(&mut n)?;
        self.quad_bases(&mut n)?;
        self.keepers(&mut n)?;
        self.cells(&mut n)?;
        Ok(n.lines)
    }

    /// en_b and the switched rail of the reference, which sleep pulls to ground.
    fn enable(&self, n: &mut Netlist) -> Result<()> {
        n.mos(
            "men_p",
            Channel::P,
            (20.0, 0.45, 2),
            "en_b",
            "en",
            "vcc",
            "vcc",
        )?;
        n.mos(
            "men_n",
            Channel::N,
            (10.0, 0.45, 1),
            "en_b",
            "en",
            "vss",
            "vss",
        )?;
        n.mos(
            "mrail",
            Channel::P,
            (200.0, 0.45, 20),
            "rail",
            "en_b",
            "vcc",
            "vcc",
        )?;
        n.mos(
            "mrail_off",
            Channel::N,
            (1.0, 0.45, 1),
            "rail",
            "en_b",
            "vss",
            "vss",
        )?;
        Ok(())
    }

    /// The PTAT core, VT ln 8 across its resistor, with its start-up, and the two diodes that
    /// bias the cascodes.
    fn ptat_core(&self, n: &mut Netlist, unit: Npn13G2) -> Result<()> {
        let b = &self.bias;
        n.mos(
            "mcore_a",
            Channel::P,
            (20.0, 0.5, 2),
            "gate",
            "gate",
            "rail",
            "rail",
        )?;
        n.mos(
            "mcore_b",
            Channel::P,
            (20.0, 0.5, 2),
            "unit",
            "gate",
            "rail",
            "rail",
        )?;
        n.npn("qunit", "unit", "unit", "vss", unit);
        // two diodes bias the cascodes that keep every npn13G2 of the reference within 1.6 V
        n.rppd("rcascode", "rail", "cascode", b.cascode_feed)?;
        n.npn("qcascode_a", "cascode", "cascode", "cascode_mid", unit);
        n.npn("qcascode_b", "cascode_mid", "cascode_mid", "vss", unit);
        n.rppd("rgate_drop", "gate", "gate_cascode", b.reference_drop)?;
        n.npn(
            "qwide_cascode",
            "gate_cascode",
            "cascode",
            "wide_collector",
            Npn13G2::new(PTAT_RATIO)?,
        );
        n.npn(
            "qwide",
            "wide_collector",
            "unit",
            "wide",
            Npn13G2::new(PTAT_RATIO)?,
        );
        n.rppd("rptat", "wide", "vss", b.ptat)?;
        n.rppd("rstart", "rail", "unit", b.start)?;
        n.cmim("ckick_core", "rail", "unit", b.kick_core)?;
        n.cmim("ckick_gate", "en_b", "gate", b.kick_gate)?;
        Ok(())
    }

    /// The reference voltage, a VBE multiplier under a PTAT drop, turned into a current.
    fn reference(&self, n: &mut Netlist, unit: Npn13G2) -> Result<()> {
        let b = &self.bias;
        n.mos(
            "mptat_out",
            Channel::P,
            (50.0, 0.5, 5),
            "sum",
            "gate",
            "rail",
            "rail",
        )?;
        n.rppd("rptat_drop", "sum", "mult", b.ptat_drop)?;
        n.npn("qmult", "mult", "mult_base", "vss", unit);
        n.rppd("rmult_top", "mult", "mult_base", b.multiplier_top)?;
        n.rppd("rmult_bottom", "mult_base", "vss", b.multiplier_bottom)?;
        n.rppd("rvi_drop", "vi", "vi_collector", b.reference_drop)?;
        n.npn("qvi", "vi_collector", "sum", "vi_emitter", unit);
        n.rppd("rvi", "vi_emitter", "vss", b.reference)?;
        n.mos(
            "mvi_a",
            Channel::P,
            (50.0, 0.5, 5),
            "vi",
            "vi",
            "rail",
            "rail",
        )?;
        n.mos(
            "mvi_b",
            Channel::P,
            (50.0, 0.5, 5),
            "ref",
            "vi",
            "rail",
            "rail",
        )?;
        Ok(())
    }

    /// The tail reference with a beta helper, the filter that sets the wake time, and the tail.
    fn tail(&self, n: &mut Netlist, unit: Npn13G2) -> Result<()> {
        let b = &self.bias;
        let tail = self.gilbert.data();
        let tail_devices = self.gilbert.data_devices();
        let ratio = f64::from(tail.emitters() * tail_devices) / f64::from(REFERENCE_EMITTERS);
        // the helper's gate sits a VGS above the tail bases; the drop keeps the cascode within 1.6 V
        n.rppd("rref_drop", "ref", "ref_top", b.reference_drop)?;
        n.npn("qref_cascode", "ref_top", "cascode", "ref_collector", unit);
        n.npn("qref", "ref_collector", "ref_base", "ref_emitter", unit);
        n.rppd("rref", "ref_emitter", "vss", b.tail_emitter * ratio)?;
        n.mos(
            "mhelp",
            Channel::N,
            (40.0, 0.45, 4),
            "rail",
            "ref",
            "helper",
            "vss",
        )?;
        n.rppd("rhelp", "helper", "vss", b.helper_load)?;
        n.rppd("rfilter_ref", "helper", "ref_base", b.filter * ratio)?;
        n.rppd("rfilter", "helper", "tail_base", b.filter)?;
        n.cmim("cdecouple", "tail_base", "vss", b.decoupling)?;
        for index in 1..=tail_devices {
            n.npn(
                &format!("qtail_{index}"),
                "sel",
                "tail_base",
                "tail_emitter",
                tail,
            );
        }
        let tail_current = self.gilbert.tail_current() * gilbert::TAIL_FACTOR;
        let r =
            Rppd::for_ohms_carrying(b.tail_emitter, tail_current).map_err(|e| named("rtail", e))?;
        n.push(r.line("rtail", "tail_emitter", "vss"));
        Ok(())
    }

    /// In sleep, the tail bases and every floating node of the reference go to ground.
    fn sleep(&self, n: &mut Netlist) -> Result<()> {
        for (name, node) in [
            ("mtail_off", "tail_base"),
            ("munit_off", "unit"),
            ("mgate_off", "gate"),
            ("mvi_off", "vi"),
            ("mref_off", "ref"),
        ] {
            n.mos(name, Channel::N, (2.0, 0.45, 1), node, "en_b", "vss", "vss")?;
        }
        Ok(())
    }

    /// The cell-select pair: bp steers the tail into the lo0/lo180 cell, bn into the lo90/lo270
    /// cell.
    fn cell_select(&self, n: &mut Netlist) -> Result<()> {
        let (tail, tail_devices) = (self.gilbert.data(), self.gilbert.data_devices());
        for (cell, base) in [("0", "bp"), ("90", "bn")] {
            for index in 1..=tail_devices {
                n.npn(
                    &format!("qsel{cell}_{index}"),
                    &format!("tail_{cell}"),
                    base,
                    "sel",
                    tail,
                );
            }
        }
        Ok(())
    }

    /// The quad bases: a divider switched in its ground leg, so that sleep holds them at vcc, and
    /// the LO coupling of each.
    fn quad_bases(&self, n: &mut Netlist) -> Result<()> {
        let b = &self.bias;
        n.rppd("rquad_top", "vcc", "quad_bias", b.quad_top)?;
        let bottom = Rppd::for_ohms_carrying(b.quad_bottom, QUAD_DIVIDER_CURRENT)
            .map_err(|e| named("rquad_bottom", e))?;
        n.push(bottom.line("rquad_bottom", "quad_bias", "quad_leg"));
        // eight fingers keep the divider current within 0.33 mA per source and drain strip
        n.mos(
            "mquad",
            Channel::N,
            (20.0, 0.45, 8),
            "quad_leg",
            "en",
            "vss",
            "vss",
        )?;
        n.cmim("cquad", "quad_bias", "vss", b.quad_decoupling)?;
        for (lo, base) in [
            ("lo0", "lop_0"),
            ("lo180", "lon_0"),
            ("lo90", "lop_90"),
            ("lo270", "lon_90"),
        ] {
            n.rppd(&format!("rb_{lo}"), "quad_bias", base, b.lo_base)?;
            n.cmim(&format!("cc_{lo}"), lo, base, b.lo_coupling)?;
        }
        Ok(())
    }

    /// Keepers to two nodes that en switches to ground, one for the quad tails and one for the
    /// cell tails, so that sleep cuts them without joining a quad tail to a cell tail.
    fn keepers(&self, n: &mut Netlist) -> Result<()> {
        let b = &self.bias;
        for (switch, node) in [("mkeep_quad", "keep_quad"), ("mkeep_cell", "keep_cell")] {
            n.mos(
                switch,
                Channel::N,
                (10.0, 0.45, 1),
                node,
                "en",
                "vss",
                "vss",
            )?;
        }
        for cell in ["0", "90"] {
            for tail in ["1", "2"] {
                n.rppd(
                    &format!("rkeep{tail}_{cell}"),
                    &format!("t{tail}_{cell}"),
                    "keep_quad",
                    b.quad_keeper,
                )?;
            }
            n.rppd(
                &format!("rkeep_{cell}"),
                &format!("tail_{cell}"),
                "keep_cell",
                b.cell_keeper,
            )?;
        }
        Ok(())
    }

    /// Both Gilbert cells and the capacitors that decouple the even-mode inductors.
    fn cells(&self, n: &mut Netlist) -> Result<()> {
        let b = &self.bias;
        for cell in ["0", "90"] {
            n.push(format!(
                "xg{cell} outp outn lop_{cell} lon_{cell} a{cell}p a{cell}n t1_{cell} t2_{cell} \
                 tail_{cell} vss {}\n",
                gilbert::CELL
            ));
            for tail in ["1", "2"] {
                n.cmim(
                    &format!("cev{tail}_{cell}"),
                    &format!("ev{tail}_{cell}"),
                    "vss",
                    b.even_decoupling,
                )?;
            }
        }
        Ok(())
    }

    pub fn netlist(&self) -> Result<String> {
        Ok(format!(
            "* {CORE}, written by kemiq mixer\n.subckt {CORE} {}\n{}.ends {CORE}\n",
            MixerCore::ports().join(" "),
            self.body()?
        ))
    }
}

/// One spiral of the block, drawn by the kit's inductor2 or inductor3 PCell.
#[derive(Clone, Debug, PartialEq)]
pub struct Inductor {
    pub name: &'static str,
    /// the terminals in the kit symbol's order less the substrate: p m, or LA LC LB
    pub nodes: Vec<&'static str>,
    pub geometry: kemiq_spiral::geometry::Geometry,
    /// the d that the kit's LVS deck measures, which the schematic carries
    pub measured_diameter_nm: i64,
    /// plate capacitance of the spiral model to the shield, F
    pub plate: f64,
}

impl Inductor {
    /// The instance line, its inductance scaled by the deck's parameter lscale, which every
    /// bench of the block sets to 1 and the rows tank_lscale and pout_lscale sweep.
    fn line(&self) -> String {
        let g = &self.geometry;
        format!(
            "x{} {} vss {} w={} s={} d={} nr_r={} lscale={{lscale}}\n",
            self.name,
            self.nodes.join(" "),
            g.kind.device(),
            crate::spiral::microns(g.width_nm),
            crate::spiral::microns(g.space_nm),
            crate::spiral::microns(self.measured_diameter_nm),
            g.turns
        )
    }
}

/// The mixer block: its core with the tuned loads and the even-mode inductors.
#[derive(Clone, Debug, PartialEq)]
pub struct Mixer {
    core: MixerCore,
    inductors: Vec<Inductor>,
}

impl Mixer {
    /// The block with the spirals of `sizing`: a centre-tapped tuned load across outp and
    /// outn with vcc at its tap, each half carrying its side's DC (design review W4), the
    /// inductor2 that may run in parallel from outp to outn with no DC, and an
    /// even-mode inductor from each quad tail to its own decoupled node, which carries none
    /// (design review M1).
    pub fn new(core: MixerCore, sizing: &MixerSizing) -> Result<Mixer> {
        let tuned = &sizing.tuned_load;
        let even = &sizing.even_mode;
        if even.dc_current != 0.0 {
            return Err(GenError::Param(
                "the even-mode inductors must carry no DC".into(),
            ));
        }
        let centre = &tuned.centre_tapped;
        if centre.spiral.geometry.kind != kemiq_spiral::geometry::SpiralKind::Inductor3 {
            return Err(GenError::Param(
                "the tuned load must be a centre-tapped inductor3".into(),
            ));
        }
        let mut inductors = vec![Inductor {
            name: "lload",
            nodes: vec!["outp", "vcc", "outn"],
            geometry: centre.spiral.geometry,
            measured_diameter_nm: centre.measured_diameter_nm,
            plate: centre.spiral.plate.total(),
        }];
        if let Some(across) = &tuned.across {
            if across.spiral.geometry.kind != kemiq_spiral::geometry::SpiralKind::Inductor2 {
                return Err(GenError::Param(
                    "the spiral across the outputs must be an inductor2".into(),
                ));
            }
            inductors.push(Inductor {
                name: "lacross",
                nodes: vec!["outp", "outn"],
                geometry: across.spiral.geometry,
                measured_diameter_nm: across.measured_diameter_nm,
                plate: across.spiral.plate.total(),
            });
        }
        for (name, plus, minus) in [
            ("leven1_0", "t1_0", "ev1_0"),
            ("leven2_0", "t2_0", "ev2_0"),
            ("leven1_90", "t1_90", "ev1_90"),
            ("leven2_90", "t2_90", "ev2_90"),
        ] {
            inductors.push(Inductor {
                name,
                nodes: vec![plus, minus],
                geometry: even.spiral.geometry,
                measured_diameter_nm: even.measured_diameter_nm,
                plate: even.spiral.plate.total(),
            });
        }
        Ok(Mixer { core, inductors })
    }

    pub fn core(&self) -> &MixerCore {
        &self.core
    }

    pub fn inductors(&self) -> &[Inductor] {
        &self.inductors
    }

    pub fn netlist(&self) -> String {
        self.text("written by kemiq mixer", false)
    }

    /// The block with each spiral's plate capacitance at its terminals, a half at each end of
    /// an inductor2 and a quarter, a half and a quarter on an inductor3, as the assembled
    /// extracted netlist will carry it. For the studies on the extracted Gilbert cells.
    pub fn netlist_with_plates(&self) -> String {
        self.text(
            "written by kemiq mixer with the plate capacitance of the spiral model, for the studies",
            true,
        )
    }

    fn text(&self, origin: &str, plates: bool) -> String {
        let mut text = format!(
            "* {BLOCK}, {origin}: {CORE} with its spirals, d as the kit's LVS deck measures it\n\
             .subckt {BLOCK} {}\nxcore {} {CORE}\n",
            PORTS.join(" "),
            MixerCore::ports().join(" ")
        );
        for inductor in &self.inductors {
            text.push_str(&inductor.line());
        }
        if plates {
            for inductor in &self.inductors {
                let shares: &[f64] = if inductor.nodes.len() == 3 {
                    &[0.25, 0.5, 0.25]
                } else {
                    &[0.5, 0.5]
                };
                for (node, share) in inductor.nodes.iter().zip(shares) {
                    text.push_str(&format!(
                        "cplate_{}_{node} {node} vss {:e}\n",
                        inductor.name,
                        share * inductor.plate
                    ));
                }
            }
        }
        text.push_str(&format!(".ends {BLOCK}\n"));
        text
    }
}
