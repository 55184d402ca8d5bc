use std::fmt;

use nalgebra::{Complex, DMatrix, DVector, Matrix3, SMatrix, SVector};

use crate::error::{EqError, Result};
use crate::units::{Capacitance, Frequency, Impedance, Inductance};

type C64 = Complex<f64>;

/// Smallest cap_cmim that the kit's PCell draws: 1.14 um square, 1.5 fF/um^2 and 0.04 fF/um.
pub const KIT_MIN_CAPACITANCE: f64 = 1.14 * 1.14 * 1.5e-15 + 4.0 * 1.14 * 0.04e-15;

/// Smallest inductor2 that the kit's PCell draws: its default geometry, by the PCell's own estimate.
pub const KIT_MIN_INDUCTANCE: f64 = 33.303e-12;

/// r1 and r_delta as multiples of the largest port impedance.
const R1_SCALE: f64 = 1e8;
const R_DELTA_SCALE: f64 = 1e-9;

/// An element whose reactance lies beyond these multiples of the port scale is taken as an open
/// or a short circuit. The r1 term leaves elements near R1_SCALE, far beyond the open bound.
const OPEN_SCALE: f64 = 1e3;
const SHORT_SCALE: f64 = 1e-4;

/// Largest resistive part of a kept element, relative to its reactance.
const LOSS_TOLERANCE: f64 = 1e-3;

const J: C64 = C64 { re: 0.0, im: 1.0 };

/// Index of x_ij in x = [x11, x12, x13, x22, x23, x33].
fn symmetric_index(row: usize, column: usize) -> usize {
    match (row.min(column), row.max(column)) {
        (0, 0) => 0,
        (0, 1) => 1,
        (0, 2) => 2,
        (1, 1) => 3,
        (1, 2) => 4,
        _ => 5,
    }
}

fn symmetric(x: &SVector<f64, 6>) -> Matrix3<f64> {
    Matrix3::from_fn(|row, column| x[symmetric_index(row, column)])
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Element {
    Short,
    Open,
    Inductor(Inductance),
    Capacitor(Capacitance),
}

impl Element {
    fn from_reactance(reactance: f64, frequency: Frequency) -> Result<Element> {
        let omega = frequency.omega();
        if reactance > 0.0 {
            Ok(Element::Inductor(Inductance::new(reactance / omega)?))
        } else {
            Ok(Element::Capacitor(Capacitance::new(
                -1.0 / (omega * reactance),
            )?))
        }
    }

    fn classify(impedance: C64, scale: f64, frequency: Frequency, role: &str) -> Result<Element> {
        let magnitude = impedance.norm();
        if magnitude > OPEN_SCALE * scale {
            return Ok(Element::Open);
        }
        if magnitude < SHORT_SCALE * scale {
            return Ok(Element::Short);
        }
        if impedance.re.abs() > LOSS_TOLERANCE * impedance.im.abs() {
            return Err(EqError::Solver(format!(
                "{role} came out lossy, {:.6} + j{:.6} ohm",
                impedance.re, impedance.im
            )));
        }
        Element::from_reactance(impedance.im, frequency)
    }

    /// Impedance at `frequency`, with None for an open circuit.
    pub fn impedance(&self, frequency: Frequency) -> Option<C64> {
        let omega = frequency.omega();
        match self {
            Element::Short => Some(C64::new(0.0, 0.0)),
            Element::Open => None,
            Element::Inductor(l) => Some(C64::new(0.0, omega * l.value())),
            Element::Capacitor(c) => Some(C64::new(0.0, -1.0 / (omega * c.value()))),
        }
    }

    /// The element with twice the impedance, for a shunt arm mirrored into a differential one.
    fn doubled(&self) -> Result<Element> {
        Ok(match self {
            Element::Inductor(l) => Element::Inductor(Inductance::new(2.0 * l.value())?),
            Element::Capacitor(c) => Element::Capacitor(Capacitance::new(c.value() / 2.0)?),
            other => *other,
        })
    }

    /// True for an inductor or capacitor smaller than the kit's PCells draw.
    pub fn below_kit(&self) -> bool {
        match self {
            Element::Inductor(l) => l.value() < KIT_MIN_INDUCTANCE,
            Element::Capacitor(c) => c.value() < KIT_MIN_CAPACITANCE,
            _ => false,
        }
    }
}

impl fmt::Display for Element {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Element::Short => f.write_str("short"),
            Element::Open => f.write_str("open"),
            Element::Inductor(l) => write!(f, "inductor {l}"),
            Element::Capacitor(c) => write!(f, "capacitor {c}"),
        }
    }
}

/// One leg of the single-ended combiner, from an input port to the load node.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct TNetwork {
    pub input_series: Element,
    pub shunt: Element,
    pub load_series: Element,
}

/// Port conditions of the single-ended half circuit.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CombinerSpec {
    pub frequency: Frequency,
    /// Impedance that each input must present to its mixer under Q-leading drive.
    pub source: Impedance,
    pub load: Impedance,
}

impl CombinerSpec {
    /// The half circuit of a differential design: both impedances per side.
    pub fn differential(frequency: Frequency, design_load: Impedance, output: Impedance) -> Self {
        CombinerSpec {
            frequency,
            source: design_load.half(),
            load: output.half(),
        }
    }

    fn scale(&self) -> f64 {
        self.source.complex().norm().max(self.load.complex().norm())
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Combiner {
    pub spec: CombinerSpec,
    /// Reactances x11, x12, x13, x22, x23, x33 of the lossless Z-matrix, in ohm.
    pub reactances: [f64; 6],
    pub r1: f64,
    pub r_delta: f64,
    pub i_leg: TNetwork,
    pub q_leg: TNetwork,
}

/// Port currents of the design drive: I into port 1, Q into port 2 leading it by 90 degrees, and
/// the load current of the same power taken out of port 3 in phase with the sum of the inputs.
fn design_currents(spec: &CombinerSpec) -> [C64; 3] {
    let ratio = (spec.source.resistance() / spec.load.resistance()).sqrt();
    [C64::new(1.0, 0.0), J, -C64::new(1.0, 1.0) * ratio]
}

/// The six real equations Mx = b of the port conditions, x = [x11, x12, x13, x22, x23, x33].
fn port_equations(spec: &CombinerSpec) -> (SMatrix<f64, 6, 6>, SVector<f64, 6>) {
    let currents = design_currents(spec);
    let voltages = [
        spec.source.complex() * currents[0],
        spec.source.complex() * currents[1],
        -spec.load.complex() * currents[2],
    ];
    let mut m = SMatrix::<f64, 6, 6>::zeros();
    let mut b = SVector::<f64, 6>::zeros();
    for port in 0..3 {
        for (other, current) in currents.iter().enumerate() {
            let coefficient = J * current;
            let column = symmetric_index(port, other);
            m[(2 * port, column)] += coefficient.re;
            m[(2 * port + 1, column)] += coefficient.im;
        }
        b[2 * port] = voltages[port].re;
        b[2 * port + 1] = voltages[port].im;
    }
    (m, b)
}

/// Least-squares solution of Mx = b, and the direction that M cannot see.
fn solve_reactances(spec: &CombinerSpec) -> Result<(SVector<f64, 6>, SVector<f64, 6>)> {
    let (m, b) = port_equations(spec);
    let svd = m.svd(true, true);
    let largest = svd.singular_values.max();
    let (null_index, smallest) = svd.singular_values.argmin();
    if smallest > 1e-9 * largest {
        return Err(EqError::Solver(format!(
            "M is not singular (smallest singular value {smallest:e} of {largest:e})"
        )));
    }
    let x = svd
        .solve(&b, 1e-9 * largest)
        .map_err(|e| EqError::Solver(format!("least squares: {e}")))?;
    let residual = (m * x - b).norm();
    if residual > 1e-9 * b.norm() {
        return Err(EqError::Solver(format!(
            "the port conditions cannot be met (residual {residual:e} ohm)"
        )));
    }
    let v_t = svd
        .v_t
        .ok_or_else(|| EqError::Solver("no right singular vectors".into()))?;
    let null = v_t.row(null_index).transpose();
    Ok((x, null))
}

/// Admittance of one element of the admittance matrix's pi realisation: zero where it is an open
/// circuit, its reactive part where it is an element.
fn pi_element(admittance: C64, spec: &CombinerSpec, role: &str) -> Result<C64> {
    let impedance = admittance.inv();
    let scale = spec.scale();
    if !impedance.is_finite() || impedance.norm() > OPEN_SCALE * scale {
        return Ok(C64::new(0.0, 0.0));
    }
    if impedance.norm() < SHORT_SCALE * scale {
        return Err(EqError::Solver(format!("{role} is a short circuit")));
    }
    if impedance.re.abs() > LOSS_TOLERANCE * impedance.im.abs() {
        return Err(EqError::Solver(format!(
            "{role} came out lossy, {:.6} + j{:.6} ohm",
            impedance.re, impedance.im
        )));
    }
    Ok(C64::new(0.0, impedance.im).inv())
}

/// The leg from input `port` to the load node, first as a pi (shunt at the input, series arm,
/// half of the load node's shunt) and then turned into a T by the delta-star transform.
fn leg(y: &Matrix3<C64>, port: usize, spec: &CombinerSpec, name: &str) -> Result<TNetwork> {
    let input_shunt = pi_element(
        y[(port, 0)] + y[(port, 1)] + y[(port, 2)],
        spec,
        &format!("{name} leg input shunt"),
    )?;
    let series = pi_element(-y[(port, 2)], spec, &format!("{name} leg series arm"))?;
    let load_shunt = pi_element(
        (y[(2, 0)] + y[(2, 1)] + y[(2, 2)]) / 2.0,
        spec,
        &format!("{name} leg share of the load shunt"),
    )?;
    if series == C64::new(0.0, 0.0) {
        return Err(EqError::Solver(format!(
            "the {name} leg does not reach the load"
        )));
    }
    let f = spec.frequency;
    let scale = spec.scale();
    let sum = input_shunt * series + series * load_shunt + load_shunt * input_shunt;
    if sum == C64::new(0.0, 0.0) {
        return Ok(TNetwork {
            input_series: Element::Short,
            shunt: Element::Open,
            load_series: Element::classify(series.inv(), scale, f, &format!("{name} leg series"))?,
        });
    }
    Ok(TNetwork {
        input_series: Element::classify(
            load_shunt / sum,
            scale,
            f,
            &format!("{name} leg input arm"),
        )?,
        shunt: Element::classify(series / sum, scale, f, &format!("{name} leg shunt"))?,
        load_series: Element::classify(
            input_shunt / sum,
            scale,
            f,
            &format!("{name} leg load arm"),
        )?,
    })
}

/// Synthesises the I/Q combiner of Design of an E-band QPSK Modulator Employing a Novel Power
/// Combining Strategy, sections 2.1 and 2.2, for the single-ended half circuit.
///
/// The lossless Z-matrix comes from the least-squares solution of the port conditions. M has
/// rank 5, and r1 is added along its null direction, which is the all-ones matrix of the thesis
/// when source and load resistances are equal, so the port conditions and the losslessness are
/// kept while the Z-matrix becomes invertible. r_delta is added on the diagonal as in the thesis.
/// The admittance matrix is then split at the load node into one T-network per input.
pub fn synthesise(spec: CombinerSpec) -> Result<Combiner> {
    synthesise_with(spec, R1_SCALE, R_DELTA_SCALE)
}

fn synthesise_with(spec: CombinerSpec, r1_scale: f64, r_delta_scale: f64) -> Result<Combiner> {
    let scale = spec.scale();
    let (x, null) = solve_reactances(&spec)?;
    let reactance = symmetric(&x);
    let mut direction = symmetric(&null);
    let (peak, _) = direction
        .diagonal()
        .iter()
        .enumerate()
        .map(|(i, v)| (i, *v))
        .fold((0, 0.0_f64), |best, (i, v)| {
            if v.abs() > best.1.abs() {
                (i, v)
            } else {
                best
            }
        });
    let peak_value = direction[(peak, peak)];
    if peak_value == 0.0 {
        return Err(EqError::Solver(
            "the null direction of M has no diagonal part".into(),
        ));
    }
    direction /= peak_value;

    let r1 = r1_scale * scale;
    let r_delta = r_delta_scale * scale;
    let z = Matrix3::from_fn(|row, column| {
        C64::new(
            r1 * direction[(row, column)] + if row == column { r_delta } else { 0.0 },
            reactance[(row, column)],
        )
    });
    // LU rather than the closed-form 3x3 inverse, which loses every digit to the r1 term
    let y = z
        .lu()
        .try_inverse()
        .ok_or_else(|| EqError::Solver("the Z-matrix with r1 and r_delta is singular".into()))?;
    let bridge = y[(0, 1)].norm() * scale;
    if bridge > 1.0 / OPEN_SCALE {
        return Err(EqError::Solver(format!(
            "the solution needs an element between the two inputs (|Y12| = {:e} S), which two T-networks joined at the load cannot draw",
            y[(0, 1)].norm()
        )));
    }
    let mut reactances = [0.0; 6];
    reactances.copy_from_slice(x.as_slice());
    Ok(Combiner {
        spec,
        reactances,
        r1,
        r_delta,
        i_leg: leg(&y, 0, &spec, "I")?,
        q_leg: leg(&y, 1, &spec, "Q")?,
    })
}

/// One element of the differential combiner, the single-ended one mirrored about ground.
#[derive(Clone, Debug, PartialEq)]
pub struct Component {
    pub name: String,
    pub element: Element,
    pub nodes: (String, String),
}

impl Combiner {
    /// Series arms appear once in each line, and a shunt arm becomes one element across the
    /// pair with twice its impedance, because the pair's midpoint is at ground for the
    /// differential signal.
    pub fn differential(&self) -> Result<Vec<Component>> {
        let mut components = Vec::new();
        for (leg, network) in [("i", &self.i_leg), ("q", &self.q_leg)] {
            if network.input_series == Element::Open || network.load_series == Element::Open {
                return Err(EqError::Solver(format!("the {leg} leg is open in series")));
            }
            let middle = |side: &str| {
                if network.input_series == Element::Short {
                    format!("in{side}_{leg}")
                } else if network.load_series == Element::Short {
                    format!("out{side}")
                } else {
                    format!("mid{side}_{leg}")
                }
            };
            for side in ["p", "n"] {
                if network.input_series != Element::Short {
                    components.push(Component {
                        name: format!("{leg}_input_{side}"),
                        element: network.input_series,
                        nodes: (format!("in{side}_{leg}"), middle(side)),
                    });
                }
                if network.load_series != Element::Short {
                    components.push(Component {
                        name: format!("{leg}_load_{side}"),
                        element: network.load_series,
                        nodes: (middle(side), format!("out{side}")),
                    });
                }
            }
            match network.shunt {
                Element::Open => {}
                Element::Short => {
                    return Err(EqError::Solver(format!(
                        "the {leg} leg is shorted to ground"
                    )))
                }
                shunt => components.push(Component {
                    name: format!("{leg}_shunt"),
                    element: shunt.doubled()?,
                    nodes: (middle("p"), middle("n")),
                }),
            }
        }
        Ok(components)
    }

    /// Every inductor and capacitor of the single-ended network smaller than the kit draws.
    pub fn below_kit(&self) -> Vec<(String, Element)> {
        let mut small = Vec::new();
        for (leg, network) in [("I", &self.i_leg), ("Q", &self.q_leg)] {
            for (arm, element) in [
                ("input arm", network.input_series),
                ("shunt", network.shunt),
                ("load arm", network.load_series),
            ] {
                if element.below_kit() {
                    small.push((format!("{leg} leg {arm}"), element));
                }
            }
        }
        small
    }
}

impl Combiner {
    /// The realised single-ended network as SPICE element lines between the nodes in_i, in_q and
    /// out, the load left to the caller.
    pub fn spice_lines(&self) -> Vec<String> {
        let mut lines = Vec::new();
        for (leg, network) in [("i", &self.i_leg), ("q", &self.q_leg)] {
            let input = format!("in_{leg}");
            let middle = match (network.input_series, network.load_series) {
                (Element::Short, _) => input.clone(),
                (_, Element::Short) => "out".to_string(),
                _ => format!("mid_{leg}"),
            };
            for (arm, element, from, to) in [
                (
                    "input",
                    network.input_series,
                    input.as_str(),
                    middle.as_str(),
                ),
                ("shunt", network.shunt, middle.as_str(), "0"),
                ("load", network.load_series, middle.as_str(), "out"),
            ] {
                match element {
                    Element::Inductor(l) => {
                        lines.push(format!("l{leg}_{arm} {from} {to} {:e}", l.value()))
                    }
                    Element::Capacitor(c) => {
                        lines.push(format!("c{leg}_{arm} {from} {to} {:e}", c.value()))
                    }
                    Element::Short | Element::Open => {}
                }
            }
        }
        lines
    }
}

/// What the realised single-ended network does under a given drive.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PortReport {
    /// Active impedance of the I and Q inputs, port voltage over port current.
    pub input: [C64; 2],
    /// Power delivered into the load over the power into both inputs.
    pub efficiency: f64,
}

/// Nodal analysis of the realised network with current `drive[k]` into input k, the load at the
/// load node. It reads only the elements, never the Z-matrix of the solver.
pub fn analyse(
    i_leg: &TNetwork,
    q_leg: &TNetwork,
    load: Impedance,
    frequency: Frequency,
    drive: [C64; 2],
) -> Result<PortReport> {
    // nodes: 0 I input, 1 I middle, 2 Q input, 3 Q middle, 4 load
    const LOAD: usize = 4;
    let scale = load.complex().norm();
    let mut y = DMatrix::<C64>::zeros(5, 5);
    let mut stamp = |a: Option<usize>, b: Option<usize>, element: &Element| {
        let admittance = match element.impedance(frequency) {
            None => return,
            Some(z) if z.norm() == 0.0 => C64::new(1e9 / scale, 0.0),
            Some(z) => z.inv(),
        };
        for (node, sign) in [(a, 1.0), (b, 1.0)] {
            if let Some(n) = node {
                y[(n, n)] += admittance * sign;
            }
        }
        if let (Some(a), Some(b)) = (a, b) {
            y[(a, b)] -= admittance;
            y[(b, a)] -= admittance;
        }
    };
    for (input, middle, network) in [(0, 1, i_leg), (2, 3, q_leg)] {
        stamp(Some(input), Some(middle), &network.input_series);
        stamp(Some(middle), None, &network.shunt);
        stamp(Some(middle), Some(LOAD), &network.load_series);
    }
    y[(LOAD, LOAD)] += load.complex().inv();
    // a middle node left floating by an open shunt and an open arm is held by a tiny leak
    for node in 0..5 {
        y[(node, node)] += C64::new(1e-15 / scale, 0.0);
    }
    let mut current = DVector::<C64>::zeros(5);
    current[0] = drive[0];
    current[2] = drive[1];
    let voltage = y
        .lu()
        .solve(&current)
        .ok_or_else(|| EqError::Solver("the realised network's nodal matrix is singular".into()))?;
    let input = [voltage[0] / drive[0], voltage[2] / drive[1]];
    let power_in = (voltage[0] * drive[0].conj()).re + (voltage[2] * drive[1].conj()).re;
    let power_load = voltage[LOAD].norm_sqr() * load.complex().inv().re;
    if power_in <= 0.0 {
        return Err(EqError::Solver(format!(
            "the inputs take no power ({power_in:e} W) under this drive"
        )));
    }
    Ok(PortReport {
        input,
        efficiency: power_load / power_in,
    })
}

impl Combiner {
    /// The realised network under the design drive, Q leading I by 90 degrees.
    pub fn design_report(&self) -> Result<PortReport> {
        analyse(
            &self.i_leg,
            &self.q_leg,
            self.spec.load,
            self.spec.frequency,
            [C64::new(1.0, 0.0), J],
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn value(element: Element) -> f64 {
        match element {
            Element::Inductor(l) => l.value(),
            Element::Capacitor(c) => -c.value(),
            Element::Short => 0.0,
            Element::Open => f64::INFINITY,
        }
    }

    #[test]
    fn elements_do_not_follow_r1_or_r_delta() {
        let spec = CombinerSpec {
            frequency: Frequency::new(24.125e9).unwrap(),
            source: Impedance::resistive(26.25).unwrap(),
            load: Impedance::resistive(25.0).unwrap(),
        };
        let reference = synthesise(spec).unwrap();
        for (r1, r_delta) in [(1e7, 1e-9), (1e9, 1e-9), (1e8, 1e-7), (1e8, 0.0)] {
            let other = synthesise_with(spec, r1, r_delta).unwrap();
            for (a, b) in [
                (reference.i_leg.shunt, other.i_leg.shunt),
                (reference.i_leg.load_series, other.i_leg.load_series),
                (reference.q_leg.shunt, other.q_leg.shunt),
                (reference.q_leg.load_series, other.q_leg.load_series),
            ] {
                let (a, b) = (value(a), value(b));
                assert!(
                    (a - b).abs() <= 1e-4 * a.abs(),
                    "r1 {r1}, r_delta {r_delta}: {a} against {b}"
                );
            }
        }
    }

    #[test]
    fn equations_are_singular() {
        let spec = CombinerSpec {
            frequency: Frequency::new(24.125e9).unwrap(),
            source: Impedance::resistive(50.0).unwrap(),
            load: Impedance::resistive(50.0).unwrap(),
        };
        let (m, _) = port_equations(&spec);
        let singular = m.singular_values();
        assert!(singular.min() < 1e-12 * singular.max());
        assert_eq!(
            singular
                .iter()
                .filter(|v| **v > 1e-9 * singular.max())
                .count(),
            5
        );
    }
}
