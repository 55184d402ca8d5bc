use crate::error::{LayoutError, Result};
use crate::route::CONT_RULE;

const GRID_UM: f64 = 0.005;

fn snap(um: f64) -> f64 {
    (um / GRID_UM).round() * GRID_UM
}

fn length(um: f64) -> String {
    let text = format!("{:.3}", snap(um));
    let text = text.trim_end_matches('0').trim_end_matches('.');
    format!("{text}u")
}

/// Sheet resistance of rppd at the typical corner, ohm per square (SG13G2 Process
/// Specification, section 2.8).
pub const RPPD_SHEET: f64 = 260.0;

/// Width that the kit's rppd model adds to the drawn width, um.
pub const RPPD_WIDTH_DELTA: f64 = 0.006;

/// Head resistance of each end of an rppd, ohm um, over the drawn width (the model's rzspec).
pub const RPPD_HEAD: f64 = 35.0;

pub const RPPD_MIN_LENGTH: f64 = 1.0;
pub const RPPD_MAX_LENGTH: f64 = 400.0;
pub const RPPD_WIDTHS: [f64; 2] = [2.0, 0.5];

/// Largest current of rppd per um of width for 11 years at 105 °C (SG13G2 Process
/// Specification, section 2.8), mA per um.
pub const RPPD_MA_PER_UM: f64 = 1.2;

/// Largest current of one contact for 11 years at 105 °C (SG13G2 Process Specification,
/// section 2.15, JMAXCNT), mA.
pub const CONTACT_MA: f64 = 0.3;

/// Most bars of one rppd in parallel.
pub const RPPD_MAX_SEGMENTS: u32 = 32;

/// Contacts at array pitch in the contact bar that the kit's rppd PCell draws across each head,
/// 70 nm in from each side, as the current-density check counts them.
pub fn rppd_head_contacts(width_um: f64) -> u32 {
    let span = (width_um * 1000.0).round() as i32 - 140;
    CONT_RULE.fit(span) as u32
}

/// An unbent rppd of `segments` equal bars in parallel.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Rppd {
    pub width: f64,
    pub length: f64,
    pub segments: u32,
}

impl Rppd {
    /// The typical resistance of one bar of this width and length, ohm.
    pub fn bar(width: f64, length: f64) -> f64 {
        RPPD_SHEET * length / (width + RPPD_WIDTH_DELTA) + 2.0 * RPPD_HEAD / width
    }

    /// The narrowest-first shape that gives `ohms` at the typical corner: 2 um wide, bars in
    /// parallel where one would be shorter than 1 um, 0.5 um wide where one 2 um bar would be
    /// longer than 400 um.
    pub fn for_ohms(ohms: f64) -> Result<Rppd> {
        Rppd::for_ohms_carrying(ohms, 0.0)
    }

    /// As `for_ohms`, with enough bars that `amperes` of DC stays within the rppd rating and
    /// the rating of each bar's head contacts, both derated to 125 °C.
    pub fn for_ohms_carrying(ohms: f64, amperes: f64) -> Result<Rppd> {
        if !(amperes.is_finite() && amperes >= 0.0) {
            return Err(LayoutError::Param(format!(
                "rppd carrying {amperes} A: the current must be finite and not negative"
            )));
        }
        let factor =
            kemiq_eq::electromigration::derating(kemiq_eq::electromigration::HOTTEST_DIE_C)
                .map_err(|e| LayoutError::Param(e.to_string()))?;
        if !(ohms.is_finite() && ohms > 0.0) {
            return Err(LayoutError::Param(format!(
                "rppd of {ohms} ohm: it must be positive and finite"
            )));
        }
        for width in RPPD_WIDTHS {
            let per_bar = (RPPD_MA_PER_UM * width)
                .min(f64::from(rppd_head_contacts(width)) * CONTACT_MA)
                * factor;
            let fewest = ((amperes * 1e3 / per_bar) - 1e-9).ceil().max(1.0) as u32;
            for segments in fewest..=RPPD_MAX_SEGMENTS {
                let bar = ohms * f64::from(segments);
                let length =
                    (bar - 2.0 * RPPD_HEAD / width) * (width + RPPD_WIDTH_DELTA) / RPPD_SHEET;
                if length > RPPD_MAX_LENGTH {
                    break;
                }
                if length >= RPPD_MIN_LENGTH {
                    return Ok(Rppd {
                        width,
                        length: snap(length),
                        segments,
                    });
                }
            }
        }
        Err(LayoutError::Param(format!(
            "rppd of {ohms} ohm carrying {:.3} mA: no bar of 0.5 or 2 um width between \
             {RPPD_MIN_LENGTH} and {RPPD_MAX_LENGTH} um gives it with up to {RPPD_MAX_SEGMENTS} in \
             parallel",
            amperes * 1e3
        )))
    }

    pub fn ohms(&self) -> f64 {
        Rppd::bar(self.width, self.length) / f64::from(self.segments)
    }

    pub fn line(&self, name: &str, a: &str, b: &str) -> String {
        format!(
            "x{name} {a} {b} vss rppd w={} l={} m={}\n",
            length(self.width),
            length(self.length),
            self.segments
        )
    }
}

/// MIM capacitance per area at the typical corner, F per um².
pub const CMIM_DENSITY: f64 = 1.516e-15;
pub const CMIM_MIN_SIDE: f64 = 1.14;
pub const CMIM_MAX_SIDE: f64 = 200.0;

/// A square cap_cmim.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CapCmim {
    pub side: f64,
}

impl CapCmim {
    pub fn for_farads(farads: f64) -> Result<CapCmim> {
        if !(farads.is_finite() && farads > 0.0) {
            return Err(LayoutError::Param(format!(
                "cap_cmim of {farads} F: it must be positive and finite"
            )));
        }
        let side = snap((farads / CMIM_DENSITY).sqrt());
        if !(CMIM_MIN_SIDE..=CMIM_MAX_SIDE).contains(&side) {
            return Err(LayoutError::Param(format!(
                "cap_cmim of {farads} F needs a {side:.2} um square, outside the kit's \
                 {CMIM_MIN_SIDE} to {CMIM_MAX_SIDE} um"
            )));
        }
        Ok(CapCmim { side })
    }

    pub fn farads(&self) -> f64 {
        self.side * self.side * CMIM_DENSITY
    }

    pub fn line(&self, name: &str, plus: &str, minus: &str) -> String {
        let side = length(self.side);
        format!("x{name} {plus} {minus} cap_cmim w={side} l={side}\n")
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Channel {
    N,
    P,
}

pub const HV_MIN_LENGTH: f64 = 0.45;
pub const HV_MIN_WIDTH: f64 = 0.3;
pub const HV_MAX_FINGER_WIDTH: f64 = 10.0;

/// A thick-oxide MOS device, sg13_hv_nmos or sg13_hv_pmos, with its fingers.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct HvMos {
    pub channel: Channel,
    pub width: f64,
    pub length: f64,
    pub fingers: u32,
}

impl HvMos {
    pub fn new(channel: Channel, width: f64, length: f64, fingers: u32) -> Result<HvMos> {
        let finger = width / f64::from(fingers.max(1));
        if fingers == 0
            || !(length.is_finite() && length >= HV_MIN_LENGTH)
            || !(finger.is_finite() && (HV_MIN_WIDTH..=HV_MAX_FINGER_WIDTH).contains(&finger))
        {
            return Err(LayoutError::Param(format!(
                "hv MOS w = {width} um, l = {length} um, ng = {fingers}: the kit takes l from \
                 {HV_MIN_LENGTH} um and {HV_MIN_WIDTH} to {HV_MAX_FINGER_WIDTH} um per finger"
            )));
        }
        Ok(HvMos {
            channel,
            width,
            length,
            fingers,
        })
    }

    pub fn line(&self, name: &str, drain: &str, gate: &str, source: &str, body: &str) -> String {
        let model = match self.channel {
            Channel::N => "sg13_hv_nmos",
            Channel::P => "sg13_hv_pmos",
        };
        format!(
            "x{name} {drain} {gate} {source} {body} {model} w={} l={} ng={}\n",
            length(self.width),
            length(self.length),
            self.fingers
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rppd_against_the_model() {
        // 2 um wide and 10 um long: 260 x 10/2.006 + 2 x 35/2 = 1331.1 ohm; the kit's model
        // gave 1327.3 ohm in an ngspice .op at the typical corner
        assert!((Rppd::bar(2.0, 10.0) - 1331.1).abs() < 0.1);
        let r = Rppd::for_ohms(1000.0).unwrap();
        assert_eq!((r.width, r.segments), (2.0, 1));
        assert!((r.ohms() - 1000.0).abs() < 1.0);
        // a short value takes bars in parallel, a long one the narrow width
        let r = Rppd::for_ohms(20.0).unwrap();
        assert!(r.segments > 1 && r.length >= RPPD_MIN_LENGTH, "{r:?}");
        assert!((r.ohms() - 20.0).abs() < 0.2);
        let r = Rppd::for_ohms(100e3).unwrap();
        assert_eq!(r.width, 0.5);
        assert!((r.ohms() - 100e3).abs() < 100.0);
        assert!(Rppd::for_ohms(300e3).is_err());
        // a 2 um bar takes 2.4 mA in its body but 5 x 0.3 mA in each head's contacts, derated
        // by 0.5398 to about 0.8097 mA, so 18.75 mA needs 24 bars
        assert_eq!(rppd_head_contacts(2.0), 5);
        assert_eq!(rppd_head_contacts(0.5), 1);
        let r = Rppd::for_ohms_carrying(20.0, 18.75e-3).unwrap();
        assert_eq!(r.segments, 24, "{r:?}");
        assert!((r.ohms() - 20.0).abs() < 0.2);
        assert_eq!(Rppd::for_ohms_carrying(20.0, 1.29e-3).unwrap().segments, 9);
        assert_eq!(
            Rppd::for_ohms_carrying(20.0, 0.8095e-3 * 24.0)
                .unwrap()
                .segments,
            24
        );
        assert_eq!(
            Rppd::for_ohms_carrying(20.0, 0.8100e-3 * 24.0)
                .unwrap()
                .segments,
            25
        );
        assert!(Rppd::for_ohms_carrying(20.0, 0.8095e-3 * 32.0).is_ok());
        assert!(Rppd::for_ohms_carrying(20.0, 0.8100e-3 * 32.0).is_err());
        for bad in [0.0, -1.0, f64::NAN] {
            assert!(Rppd::for_ohms(bad).is_err());
        }
        assert_eq!(
            Rppd::for_ohms(1000.0).unwrap().line("r1", "a", "b"),
            "xr1 a b vss rppd w=2u l=7.445u m=1\n"
        );
    }

    #[test]
    fn cmim_against_its_density() {
        let c = CapCmim::for_farads(151.6e-15).unwrap();
        assert_eq!(c.side, 10.0);
        assert!(CapCmim::for_farads(1e-18).is_err());
        assert!(CapCmim::for_farads(100e-12).is_err());
        assert!(CapCmim::for_farads(60e-12).is_ok());
    }

    #[test]
    fn mos_just_past_its_limits() {
        assert!(HvMos::new(Channel::N, 1.0, 0.45, 1).is_ok());
        assert!(HvMos::new(Channel::N, 1.0, 0.445, 1).is_err());
        assert!(HvMos::new(Channel::P, 10.0, 0.5, 1).is_ok());
        assert!(HvMos::new(Channel::P, 10.05, 0.5, 1).is_err());
        assert!(HvMos::new(Channel::P, 0.29, 0.5, 1).is_err());
        assert!(HvMos::new(Channel::P, 20.0, 0.5, 0).is_err());
    }
}
