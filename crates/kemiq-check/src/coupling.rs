use std::cmp::Ordering;
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use crate::error::{CheckError, Result};

/// Differential pairs of kemiq_gilbert, positive half first.
pub const PAIRS: [(&str, &str); 4] = [("outp", "outn"), ("lop", "lon"), ("ap", "an"), ("t1", "t2")];

/// Largest mismatch, in percent, between the couplings of one net to the two halves of a pair.
pub const LIMIT_PERCENT: f64 = 10.0;

const FF_PER_FARAD: f64 = 1e15;

/// Coupling capacitors of an extracted netlist, summed per pair of nets, in fF.
#[derive(Clone, Debug, Default)]
pub struct Couplings {
    between: BTreeMap<(String, String), f64>,
}

fn key(a: &str, b: &str) -> (String, String) {
    let (a, b) = (a.to_lowercase(), b.to_lowercase());
    if a <= b {
        (a, b)
    } else {
        (b, a)
    }
}

/// A SPICE number: a float, an optional scale (t, g, meg, k, mil, m, u, n, p, f, a) and an
/// optional unit F. As in SPICE, an F straight after the float is the femto scale, so
/// 1e-15F reads as 1e-30.
pub fn spice_number(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let bytes = lower.as_bytes();
    let digits_from = |mut at: usize| {
        while at < bytes.len() && bytes[at].is_ascii_digit() {
            at += 1;
        }
        at
    };

    // mantissa
    let sign = usize::from(matches!(bytes.first(), Some(b'+' | b'-')));
    let whole = digits_from(sign);
    let fraction = if bytes.get(whole) == Some(&b'.') {
        digits_from(whole + 1)
    } else {
        whole
    };
    if whole == sign && fraction <= whole + 1 {
        return None;
    }
    let mut end = fraction;

    // exponent
    if bytes.get(end) == Some(&b'e') {
        let digits = end + 1 + usize::from(matches!(bytes.get(end + 1), Some(b'+' | b'-')));
        let exponent = digits_from(digits);
        if exponent > digits {
            end = exponent;
        }
    }
    let number: f64 = lower[..end].parse().ok()?;

    let rest = &lower[end..];
    let (scale, unit) = [
        ("meg", 1e6),
        ("mil", 25.4e-6),
        ("t", 1e12),
        ("g", 1e9),
        ("k", 1e3),
        ("m", 1e-3),
        ("u", 1e-6),
        ("n", 1e-9),
        ("p", 1e-12),
        ("f", 1e-15),
        ("a", 1e-18),
    ]
    .into_iter()
    .find_map(|(prefix, scale)| rest.strip_prefix(prefix).map(|unit| (scale, unit)))
    .unwrap_or((1.0, rest));
    matches!(unit, "" | "f").then_some(number * scale)
}

fn net_of(node: &str) -> &str {
    node.split_once("__").map_or(node, |(net, _)| net)
}

impl Couplings {
    pub fn load(path: &Path) -> Result<Couplings> {
        let text = fs::read_to_string(path).map_err(|source| CheckError::Io {
            path: path.to_path_buf(),
            source,
        })?;
        Couplings::parse(&text)
            .map_err(|reason| CheckError::Param(format!("netlist {}: {reason}", path.display())))
    }

    /// Reads every `Cname net net value` line. Devices, comments, continuations and dot
    /// lines are not capacitors and are passed over. In an RC extraction a net's other pieces
    /// are NET__SUFFIX, which count as NET, and a capacitor between two pieces of one net
    /// couples nothing.
    pub fn parse(text: &str) -> std::result::Result<Couplings, String> {
        let mut couplings = Couplings::default();
        let mut names = BTreeSet::new();
        for (index, line) in text.lines().enumerate() {
            let number = index + 1;
            let trimmed = line.trim_start();
            if !trimmed.starts_with(['C', 'c']) {
                continue;
            }
            let garbled = |what: &str| format!("line {number}: {what} in '{}'", line.trim());
            let fields: Vec<&str> = trimmed.split_whitespace().collect();
            let [name, first, second, value] = fields[..] else {
                return Err(garbled("expected name, two nets and a value"));
            };
            if first.eq_ignore_ascii_case(second) {
                return Err(garbled("both ends on one net"));
            }
            let (first, second) = (net_of(first), net_of(second));
            if first.is_empty() || second.is_empty() {
                return Err(garbled("a net piece without its net's name"));
            }
            let farads = spice_number(value)
                .ok_or_else(|| garbled(&format!("value {value} is no number")))?;
            if !(farads.is_finite() && farads > 0.0) {
                return Err(garbled(&format!(
                    "value {value} is not a finite positive number"
                )));
            }
            if !names.insert(name.to_lowercase()) {
                return Err(garbled(&format!("repeated capacitor {name}")));
            }
            if first.eq_ignore_ascii_case(second) {
                continue;
            }
            *couplings.between.entry(key(first, second)).or_default() += farads * FF_PER_FARAD;
        }
        if couplings.between.is_empty() {
            return Err("no coupling capacitor".to_string());
        }
        Ok(couplings)
    }

    /// Sum of the capacitors between two nets in fF, zero where there is none.
    pub fn between_ff(&self, a: &str, b: &str) -> f64 {
        self.between.get(&key(a, b)).copied().unwrap_or(0.0)
    }

    /// Every capacitor of the netlist between two different nets, in fF.
    pub fn total_pairs_ff(&self) -> f64 {
        self.between.values().sum()
    }

    /// Every capacitor on one net in fF, whatever its other end.
    pub fn total_ff(&self, net: &str) -> f64 {
        let net = net.to_lowercase();
        self.between
            .iter()
            .filter(|((a, b), _)| *a == net || *b == net)
            .map(|(_, value)| value)
            .sum()
    }

    /// Capacitance on one half of a differential pair in fF: every capacitor on the net, the
    /// one to the other half counted twice, because that half moves the opposite way.
    pub fn differential_load_ff(&self, net: &str, other: &str) -> f64 {
        let net = net.to_lowercase();
        self.between
            .iter()
            .filter(|((a, b), _)| *a == net || *b == net)
            .map(|((a, b), value)| {
                let far = if *a == net { b } else { a };
                if far.eq_ignore_ascii_case(other) {
                    2.0 * value
                } else {
                    *value
                }
            })
            .sum()
    }

    /// The larger differential load of outp and outn in F, which the mixer block's tuned load
    /// is sized for.
    pub fn output_wiring(&self) -> std::result::Result<f64, String> {
        let (p, n) = PAIRS[0];
        let loads = [
            self.differential_load_ff(p, n),
            self.differential_load_ff(n, p),
        ];
        for (net, load) in [p, n].iter().zip(loads) {
            if load <= 0.0 {
                return Err(format!("no capacitor on {net}"));
            }
        }
        Ok(loads[0].max(loads[1]) / FF_PER_FARAD)
    }

    pub fn nets(&self) -> BTreeSet<&str> {
        self.between
            .keys()
            .flat_map(|(a, b)| [a.as_str(), b.as_str()])
            .collect()
    }

    /// One row for every net and every pair it is not part of and couples to, worst first.
    pub fn rows(&self) -> Vec<Row> {
        let mut rows = Vec::new();
        for net in self.nets() {
            for (positive, negative) in PAIRS {
                if net == positive || net == negative {
                    continue;
                }
                let row = Row {
                    net: net.to_string(),
                    positive,
                    negative,
                    positive_ff: self.between_ff(net, positive),
                    negative_ff: self.between_ff(net, negative),
                };
                if row.positive_ff > 0.0 || row.negative_ff > 0.0 {
                    rows.push(row);
                }
            }
        }
        rows.sort_by(worst_first);
        rows
    }
}

/// Coupling of one net to both halves of one pair.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub net: String,
    pub positive: &'static str,
    pub negative: &'static str,
    pub positive_ff: f64,
    pub negative_ff: f64,
}

impl Row {
    pub fn pair(&self) -> String {
        format!("{}/{}", self.positive, self.negative)
    }

    pub fn difference_ff(&self) -> f64 {
        self.positive_ff - self.negative_ff
    }

    /// |P - N| / max(P, N) in percent.
    pub fn mismatch_percent(&self) -> f64 {
        (self.positive_ff - self.negative_ff).abs() / self.positive_ff.max(self.negative_ff) * 100.0
    }

    pub fn over_limit(&self) -> bool {
        self.mismatch_percent() > LIMIT_PERCENT
    }

    /// The half of the pair that the net has no capacitor to.
    pub fn missing(&self) -> Option<&'static str> {
        if self.positive_ff == 0.0 {
            Some(self.positive)
        } else if self.negative_ff == 0.0 {
            Some(self.negative)
        } else {
            None
        }
    }

    fn pair_index(&self) -> usize {
        PAIRS
            .iter()
            .position(|&(p, _)| p == self.positive)
            .unwrap_or(PAIRS.len())
    }
}

/// Larger mismatch first, then the larger difference, then net and pair order, so that the
/// order does not depend on which half of a pair is the larger.
fn worst_first(a: &Row, b: &Row) -> Ordering {
    b.mismatch_percent()
        .total_cmp(&a.mismatch_percent())
        .then(b.difference_ff().abs().total_cmp(&a.difference_ff().abs()))
        .then_with(|| a.net.cmp(&b.net))
        .then(a.pair_index().cmp(&b.pair_index()))
}

#[derive(Clone, Debug)]
pub struct Report {
    netlist: PathBuf,
    rows: Vec<Row>,
}

/// Reads the netlist and lines up every net against every pair. A netlist in which no net
/// couples to any pair cannot be judged and is an error.
pub fn check(netlist: &Path) -> Result<Report> {
    let rows = Couplings::load(netlist)?.rows();
    if rows.is_empty() {
        return Err(CheckError::Param(format!(
            "netlist {}: no net couples to a half of any differential pair",
            netlist.display()
        )));
    }
    Ok(Report {
        netlist: netlist.to_path_buf(),
        rows,
    })
}

impl Report {
    pub fn rows(&self) -> &[Row] {
        &self.rows
    }

    pub fn worst(&self) -> &Row {
        &self.rows[0]
    }

    pub fn over_limit(&self) -> Vec<&Row> {
        self.rows.iter().filter(|r| r.over_limit()).collect()
    }

    pub fn table(&self) -> String {
        let net_width = self
            .rows
            .iter()
            .map(|r| r.net.len())
            .max()
            .unwrap_or(0)
            .max(3);
        let pair_width = self.rows.iter().map(|r| r.pair().len()).max().unwrap_or(0);
        let mut text = format!(
            "coupling of each net to the halves of the differential pairs in {}\n",
            self.netlist.display()
        );
        let _ = writeln!(
            text,
            "{:<net_width$} {:<pair_width$} {:>9} {:>9} {:>9} {:>10}",
            "net", "pair", "to_p_fF", "to_n_fF", "p-n_fF", "mismatch_%"
        );
        for r in &self.rows {
            let mut notes = Vec::new();
            if r.over_limit() {
                notes.push(format!("over {LIMIT_PERCENT} %"));
            }
            if let Some(half) = r.missing() {
                notes.push(format!("no capacitor to {half}, counted as 0"));
            }
            let line = format!(
                "{:<net_width$} {:<pair_width$} {:>9.4} {:>9.4} {:>9.4} {:>10.1}  {}",
                r.net,
                r.pair(),
                r.positive_ff,
                r.negative_ff,
                r.difference_ff(),
                r.mismatch_percent(),
                notes.join(", ")
            );
            let _ = writeln!(text, "{}", line.trim_end());
        }
        let worst = self.worst();
        let _ = writeln!(
            text,
            "{} of {} rows over {LIMIT_PERCENT} %",
            self.over_limit().len(),
            self.rows.len()
        );
        let _ = writeln!(
            text,
            "worst: {} to {}, {:.4} fF against {:.4} fF, mismatch {:.1} %",
            worst.net,
            worst.pair(),
            worst.positive_ff,
            worst.negative_ff,
            worst.mismatch_percent()
        );
        text
    }
}

/// The output wiring of an extracted kemiq_gilbert in F, from its netlist.
pub fn output_wiring(netlist: &Path) -> Result<f64> {
    Couplings::load(netlist)?
        .output_wiring()
        .map_err(|reason| CheckError::Param(format!("netlist {}: {reason}", netlist.display())))
}
