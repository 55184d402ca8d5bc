use std::collections::BTreeMap;

use gds21::GdsStruct;

use crate::branch::{Branch, Probe};
use crate::cell::CellBuilder;
use crate::error::{LayoutError, Result};
use crate::geom::Rect;
use crate::layers::{
    self, Layer, METAL2, METAL3, METAL_AREA, METAL_SPACE, METAL_WIDTH, VERY_WIDE_LINE,
    VERY_WIDE_SPACE, WIDE_LINE, WIDE_SPACE,
};
use crate::route::{self, cut_rule, snap_up, Load, Router, ENDCAP, GRID};
use crate::rules::{Conductor, Heating};
use crate::terminal::Wrapped;

/// Metal enclosure of a Via2 on the sides that are no endcap (V2.c, M3.c)
pub const SIDE_ENCLOSURE: i32 = 5;

/// Space from the row's bottom edge to the first track.
pub const TOP_CLEARANCE: i32 = 300;
/// Length of an external net's pin at the left end of its track.
pub const PIN_LENGTH: i32 = 2000;

/// One pin of a wrapped device: its net and the largest DC current that its stub carries, A.
#[derive(Clone, Debug, PartialEq)]
pub struct Connection {
    pub net: String,
    pub current: f64,
}

impl Connection {
    pub fn new(net: &str, current: f64) -> Self {
        Connection {
            net: net.to_string(),
            current,
        }
    }
}

/// A wrapped device in the row with the connection of each of its pins.
#[derive(Clone, Debug)]
pub struct Member {
    pub instance: String,
    pub wrapped: Wrapped,
    pub connections: BTreeMap<String, Connection>,
}

/// A row of wrapped devices along y = 0 and its routing channel below.
#[derive(Clone, Debug)]
pub struct Channel {
    pub name: String,
    pub members: Vec<Member>,
    /// space between neighbouring boxes
    pub gap: i32,
    /// nets that leave the cell, in the order of their pins from the top track down
    pub external: Vec<String>,
    pub heating: Heating,
}

/// A Metal2 stub drawn from a terminal down to its net's track, with its Via2.
#[derive(Clone, Debug, PartialEq)]
pub struct Stub {
    pub instance: String,
    pub pin: String,
    pub net: String,
    pub current: f64,
    pub rect: Rect,
    pub cut_region: Rect,
    pub cuts: Vec<Rect>,
}

/// The Metal3 track of one net.
#[derive(Clone, Debug, PartialEq)]
pub struct Track {
    pub net: String,
    /// the largest DC current along the track, A
    pub current: f64,
    pub rect: Rect,
    /// where the current is largest
    pub probe_x: i32,
}

#[derive(Clone, Debug)]
pub struct Routed {
    pub name: String,
    /// the members' cells, each once, then the row cell last
    pub structs: Vec<GdsStruct>,
    /// from the channel's bottom to the tallest box, with the row's bottom edge at y = 0
    pub bbox: Rect,
    /// left edge of each member's box
    pub offsets: Vec<i32>,
    pub stubs: Vec<Stub>,
    /// Metal2 between neighbouring stubs of one net
    pub bridges: Vec<(String, Rect)>,
    pub tracks: Vec<Track>,
    /// the Metal3 pin of each external net, in the order given
    pub pins: Vec<(String, Rect)>,
    pub heating: Heating,
}

/// Space that the kit asks beside a line of one metal `wider` wide, for a parallel run past
/// both thresholds.
pub fn space_beside(wider: i32) -> i32 {
    if wider > VERY_WIDE_LINE {
        VERY_WIDE_SPACE
    } else if wider > WIDE_LINE {
        WIDE_SPACE
    } else {
        METAL_SPACE
    }
}

/// Space between two boxes of one metal, each as wide as its narrower side.
pub fn space_needed(a: &Rect, b: &Rect) -> i32 {
    let width = |r: &Rect| r.width().min(r.height());
    space_beside(width(a).max(width(b)))
}

struct Placed {
    member: usize,
    pin: String,
    net: String,
    current: f64,
    /// the stub's x span below the row
    x0: i32,
    x1: i32,
}

impl Channel {
    pub fn route(&self, router: &Router) -> Result<Routed> {
        if self.members.is_empty() {
            return Err(LayoutError::Param(format!(
                "{}: a row of no devices",
                self.name
            )));
        }
        if self.gap < 0 || self.gap % GRID != 0 {
            return Err(LayoutError::Param(format!(
                "{}: gap {} nm is negative or off the {GRID} nm grid",
                self.name, self.gap
            )));
        }

        // boxes side by side
        let mut offsets = Vec::new();
        let mut x = 0;
        for member in &self.members {
            let w = &member.wrapped;
            if w.width <= 0 || w.height <= 0 || w.width % GRID != 0 {
                return Err(LayoutError::Param(format!(
                    "{}: box {} x {} nm is no box on the grid",
                    member.instance, w.width, w.height
                )));
            }
            offsets.push(x);
            x += w.width + self.gap;
        }
        let row_width = x - self.gap;
        let row_height = self
            .members
            .iter()
            .map(|m| m.wrapped.height)
            .max()
            .unwrap_or(0);

        let placed = self.stubs(router, &offsets)?;

        // nets, their terminals and the current along each track
        let mut nets: BTreeMap<&str, Vec<&Placed>> = BTreeMap::new();
        for stub in &placed {
            nets.entry(stub.net.as_str()).or_default().push(stub);
        }
        for net in &self.external {
            if !nets.contains_key(net.as_str()) {
                return Err(LayoutError::Layout(format!(
                    "{}: external net {net} reaches no terminal",
                    self.name
                )));
            }
        }
        for (net, stubs) in &nets {
            if stubs.len() < 2 && !self.is_external(net) {
                let only = stubs[0];
                return Err(LayoutError::Layout(format!(
                    "{}: net {net} has the one terminal {}.{} and no pin",
                    self.name, self.members[only.member].instance, only.pin
                )));
            }
        }
        let mut order: Vec<&str> = self.external.iter().map(String::as_str).collect();
        let mut internal: Vec<(&str, i32)> = nets
            .iter()
            .filter(|(net, _)| !self.is_external(net))
            .map(|(net, stubs)| (*net, stubs.iter().map(|s| s.x0).min().unwrap_or(0)))
            .collect();
        internal.sort_by_key(|(net, x)| (*x, *net));
        order.extend(internal.iter().map(|(net, _)| *net));

        // tracks from the top down, each wide enough for its current and its Via2 rows
        let via = cut_rule(Conductor::Via2)?;
        let mut tracks: Vec<Track> = Vec::new();
        let mut top = -TOP_CLEARANCE;
        for net in &order {
            let stubs = &nets[net];
            let (current, probe_x) = self.track_current(net, stubs);
            let load = Load::new(current, self.heating.clone());
            let what = format!("{} track {net}", self.name);
            let mut width =
                router.strap_width(Conductor::Metal3, &load, METAL_WIDTH, i32::MAX, &what)?;
            for stub in stubs {
                let stub_load = Load::new(stub.current, self.heating.clone());
                let what = format!("{}.{}", self.members[stub.member].instance, stub.pin);
                let cuts = router
                    .cuts_needed(Conductor::Via2, &stub_load, &what)?
                    .max(1) as i32;
                let columns = via.fit(stub.x1 - stub.x0 - 2 * SIDE_ENCLOSURE);
                if columns == 0 {
                    return Err(LayoutError::Layout(format!(
                        "{what}: a stub {} nm wide holds no Via2",
                        stub.x1 - stub.x0
                    )));
                }
                let rows = (cuts + columns - 1) / columns;
                width = width.max(via.span(rows) + 2 * SIDE_ENCLOSURE);
            }
            let width = snap_up(width);
            if let Some(above) = tracks.last() {
                top = above.rect.y0 - space_beside(above.rect.height().max(width));
            }
            let mut x0 = stubs.iter().map(|s| s.x0).min().unwrap_or(0) - ENDCAP;
            let mut x1 = stubs.iter().map(|s| s.x1).max().unwrap_or(0) + ENDCAP;
            if self.is_external(net) {
                x0 = 0;
                x1 = x1.max(PIN_LENGTH);
            }
            let least = snap_up((METAL_AREA / i64::from(width)) as i32 + 1);
            if x1 - x0 < least {
                x1 = x0 + least;
            }
            tracks.push(Track {
                net: net.to_string(),
                current,
                rect: Rect::new(x0, top - width, x1, top),
                probe_x: probe_x.clamp(x0 + GRID, x1 - GRID),
            });
        }

        // stubs down to their own track with the Via2 between
        let mut stubs = Vec::new();
        for stub in &placed {
            let track = tracks
                .iter()
                .find(|t| t.net == stub.net)
                .ok_or_else(|| LayoutError::Layout(format!("net {} has no track", stub.net)))?;
            let t = track.rect;
            let region = Rect::new(
                stub.x0 + SIDE_ENCLOSURE,
                t.y0 + SIDE_ENCLOSURE,
                stub.x1 - SIDE_ENCLOSURE,
                t.y1 - SIDE_ENCLOSURE,
            );
            let instance = &self.members[stub.member].instance;
            let what = format!("{instance}.{} Via2", stub.pin);
            let load = Load::new(stub.current, self.heating.clone());
            let cuts = router.cuts(Conductor::Via2, region, &load, &what)?;
            let lowest = cuts.iter().map(|c| c.y0).min().unwrap_or(t.y0);
            let bottom = t.y0.min(lowest - ENDCAP);
            stubs.push(Stub {
                instance: instance.clone(),
                pin: stub.pin.clone(),
                net: stub.net.clone(),
                current: stub.current,
                rect: Rect::new(stub.x0, bottom, stub.x1, 0),
                cut_region: region,
                cuts,
            });
        }

        // neighbouring stubs of one net closer than the space are joined below the row
        let mut bridges = Vec::new();
        let mut by_x: Vec<&Stub> = stubs.iter().collect();
        by_x.sort_by_key(|s| s.rect.x0);
        for pair in by_x.windows(2) {
            let (left, right) = (pair[0], pair[1]);
            let gap = right.rect.x0 - left.rect.x1;
            if left.net == right.net && gap > 0 && gap < space_needed(&left.rect, &right.rect) {
                let bottom = left.rect.y0.max(right.rect.y0);
                bridges.push((
                    left.net.clone(),
                    Rect::new(left.rect.x1, bottom, right.rect.x0, 0),
                ));
            }
        }

        let pins: Vec<(String, Rect)> = self
            .external
            .iter()
            .map(|net| {
                let t = tracks
                    .iter()
                    .find(|t| &t.net == net)
                    .expect("every net has a track");
                (net.clone(), Rect::new(0, t.rect.y0, PIN_LENGTH, t.rect.y1))
            })
            .collect();

        let bottom = tracks
            .iter()
            .map(|t| t.rect.y0)
            .chain(stubs.iter().map(|s| s.rect.y0))
            .min()
            .unwrap_or(0);
        let right = tracks
            .iter()
            .map(|t| t.rect.x1)
            .max()
            .unwrap_or(0)
            .max(row_width);
        let routed = Routed {
            name: self.name.clone(),
            structs: Vec::new(),
            bbox: Rect::new(0, bottom, right, row_height),
            offsets,
            stubs,
            bridges,
            tracks,
            pins,
            heating: self.heating.clone(),
        };
        routed.check_spacing()?;
        let structs = self.draw(&routed)?;
        Ok(Routed { structs, ..routed })
    }

    fn is_external(&self, net: &str) -> bool {
        self.external.iter().any(|n| n == net)
    }

    /// Every terminal with its connection, refused where a pin and the connections disagree,
    /// its stub as wide as its current needs on Metal2.
    fn stubs(&self, router: &Router, offsets: &[i32]) -> Result<Vec<Placed>> {
        let mut placed = Vec::new();
        for (index, member) in self.members.iter().enumerate() {
            let instance = &member.instance;
            let terminals = &member.wrapped.terminals;
            for pin in member.connections.keys() {
                if !terminals.iter().any(|t| &t.pin == pin) {
                    let known: Vec<&str> = terminals.iter().map(|t| t.pin.as_str()).collect();
                    return Err(LayoutError::Param(format!(
                        "{instance}: no terminal {pin}; {} has {}",
                        member.wrapped.name,
                        known.join(" ")
                    )));
                }
            }
            for (position, terminal) in terminals.iter().enumerate() {
                if terminals[..position].iter().any(|t| t.pin == terminal.pin) {
                    return Err(LayoutError::Layout(format!(
                        "{instance}: terminal {} appears twice",
                        terminal.pin
                    )));
                }
                let connection = member.connections.get(&terminal.pin).ok_or_else(|| {
                    LayoutError::Param(format!("{instance}: terminal {} has no net", terminal.pin))
                })?;
                if terminal.width < METAL_WIDTH {
                    return Err(LayoutError::Layout(format!(
                        "{instance}.{}: a stub {} nm wide is below the Metal2 width",
                        terminal.pin, terminal.width
                    )));
                }
                let x0 = terminal.x - terminal.width / 2;
                let x1 = x0 + terminal.width;
                if x0 < 0 || x1 > member.wrapped.width || x0 % GRID != 0 || x1 % GRID != 0 {
                    return Err(LayoutError::Layout(format!(
                        "{instance}.{}: stub from {x0} to {x1} nm lies off the grid or out of its box",
                        terminal.pin
                    )));
                }
                let what = format!("{instance}.{}", terminal.pin);
                let load = Load::new(connection.current, self.heating.clone());
                let width = router.strap_width(
                    Conductor::Metal2,
                    &load,
                    terminal.width,
                    i32::MAX,
                    &what,
                )?;
                // widened about its centre, but never past x = 0 where the tracks start
                let start = offsets[index] + x0;
                let extra = width - terminal.width;
                let left = (extra / 2 / GRID * GRID).min(start);
                placed.push(Placed {
                    member: index,
                    pin: terminal.pin.clone(),
                    net: connection.net.clone(),
                    current: connection.current,
                    x0: start - left,
                    x1: offsets[index] + x1 + (extra - left),
                });
            }
        }
        self.widen_for_cuts(router, &mut placed)?;
        Ok(placed)
    }

    /// Widens each stub whose Via2 would need more than one row into the room beside it, so
    /// that its track need not grow for the rows.
    fn widen_for_cuts(&self, router: &Router, placed: &mut [Placed]) -> Result<()> {
        let via = cut_rule(Conductor::Via2)?;
        placed.sort_by_key(|p| p.x0);
        for index in 0..placed.len() {
            let stub = &placed[index];
            let load = Load::new(stub.current, self.heating.clone());
            let what = format!("{}.{}", self.members[stub.member].instance, stub.pin);
            let cuts = router.cuts_needed(Conductor::Via2, &load, &what)?.max(1) as i32;
            let one_row = (via.span(cuts) + 2 * SIDE_ENCLOSURE).min(VERY_WIDE_LINE);
            let grow = one_row - (stub.x1 - stub.x0);
            if grow <= 0 {
                continue;
            }
            let left_edge = if index == 0 {
                0
            } else {
                placed[index - 1].x1 + WIDE_SPACE
            };
            let right_edge = placed
                .get(index + 1)
                .map_or(i32::MAX, |next| next.x0 - WIDE_SPACE);
            let room_left = (stub.x0 - left_edge).max(0);
            let room_right = (right_edge - stub.x1).max(0);
            let mut left = (grow / 2).min(room_left);
            let right = (grow - left).min(room_right);
            left = (grow - right).min(room_left);
            let (left, right) = (left / GRID * GRID, right / GRID * GRID);
            let stub = &mut placed[index];
            stub.x0 -= left;
            stub.x1 += right;
        }
        Ok(())
    }

    /// The largest current along the track of `net`, and where. An external net's pin feeds
    /// every terminal from the left end. An internal net's current at any point is the sum on
    /// either side of it, so the smaller of the two bounds it.
    fn track_current(&self, net: &str, stubs: &[&Placed]) -> (f64, i32) {
        let total: f64 = stubs.iter().map(|s| s.current.abs()).sum();
        let mut sorted: Vec<&&Placed> = stubs.iter().collect();
        sorted.sort_by_key(|s| s.x0);
        if self.is_external(net) {
            return (total, PIN_LENGTH + GRID);
        }
        let mut left = 0.0;
        let mut best = (0.0, sorted[0].x1);
        for pair in sorted.windows(2) {
            left += pair[0].current.abs();
            let bound = left.min(total - left);
            if bound > best.0 {
                best = (bound, (pair[0].x1 + pair[1].x0) / 2);
            }
        }
        best
    }

    fn draw(&self, routed: &Routed) -> Result<Vec<GdsStruct>> {
        let mut structs: Vec<GdsStruct> = Vec::new();
        let mut cell = CellBuilder::new(&self.name);
        for (member, x) in self.members.iter().zip(&routed.offsets) {
            let Some(top) = member.wrapped.structs.last() else {
                return Err(LayoutError::Layout(format!("{}: no cell", member.instance)));
            };
            for device in &member.wrapped.structs {
                match structs.iter().find(|s| s.name == device.name) {
                    Some(known) if known.elems != device.elems => {
                        return Err(LayoutError::Layout(format!(
                            "{}: two different cells named {}",
                            member.instance, device.name
                        )))
                    }
                    Some(_) => {}
                    None => structs.push(device.clone()),
                }
            }
            cell.instance(&top.name, *x, 0);
        }
        if structs.iter().any(|s| s.name == self.name) {
            return Err(LayoutError::Layout(format!(
                "a device cell is named {}",
                self.name
            )));
        }
        for stub in &routed.stubs {
            cell.rect(METAL2.drawing, stub.rect);
            cell.rects(layers::VIA2, &stub.cuts);
        }
        for (_, bridge) in &routed.bridges {
            cell.rect(METAL2.drawing, *bridge);
        }
        for track in &routed.tracks {
            cell.rect(METAL3.drawing, track.rect);
        }
        for (net, rect) in &routed.pins {
            cell.port(METAL3, *rect, net);
        }
        structs.push(cell.finish());
        Ok(structs)
    }
}

impl Routed {
    pub fn width(&self) -> i32 {
        self.bbox.width()
    }

    pub fn height(&self) -> i32 {
        self.bbox.height()
    }

    pub fn pin(&self, net: &str) -> Option<Rect> {
        self.pins.iter().find(|(n, _)| n == net).map(|(_, r)| *r)
    }

    /// Every shape that the channel draws on Metal2, Metal3 and Via2 with its net.
    pub fn shapes(&self) -> Vec<(Layer, Rect, &str)> {
        let mut shapes = Vec::new();
        for stub in &self.stubs {
            shapes.push((METAL2.drawing, stub.rect, stub.net.as_str()));
            for cut in &stub.cuts {
                shapes.push((layers::VIA2, *cut, stub.net.as_str()));
            }
        }
        for (net, bridge) in &self.bridges {
            shapes.push((METAL2.drawing, *bridge, net.as_str()));
        }
        for track in &self.tracks {
            shapes.push((METAL3.drawing, track.rect, track.net.as_str()));
        }
        for (net, rect) in &self.pins {
            shapes.push((METAL3.drawing, *rect, net.as_str()));
        }
        shapes
    }

    /// Refuses two metal shapes of different nets closer than the kit's space. Neighbouring
    /// stubs of one net are bridged.
    fn check_spacing(&self) -> Result<()> {
        let shapes = self.shapes();
        for (index, (layer, a, net_a)) in shapes.iter().enumerate() {
            if *layer == layers::VIA2 {
                continue;
            }
            for (other, b, net_b) in &shapes[index + 1..] {
                if other != layer || net_a == net_b {
                    continue;
                }
                let gap = a.distance(b);
                if gap < f64::from(space_needed(a, b)) {
                    return Err(LayoutError::Layout(format!(
                        "{}: {net_a} and {net_b} on layer {}/{} {gap:.0} nm apart, {} nm needed",
                        self.name,
                        layer.number,
                        layer.datatype,
                        space_needed(a, b)
                    )));
                }
            }
        }
        Ok(())
    }

    /// Each stub and its Via2, then each track, at the current of its terminal or its net.
    /// A stub or track that carries no DC is left out, since it holds no current to judge.
    pub fn branches(&self) -> Vec<Branch> {
        let mut branches = Vec::new();
        for stub in self.stubs.iter().filter(|s| s.current > 0.0) {
            let middle = (stub.rect.y1 + stub.cut_region.y1) / 2;
            branches.push(Branch {
                name: format!("{}.{} stub", stub.instance, stub.pin),
                net: stub.net.clone(),
                current: stub.current,
                sections: vec![
                    route::section(
                        "stub",
                        route::across_vertical(Conductor::Metal2, stub.rect, middle),
                        &self.heating,
                    ),
                    route::section(
                        "Via2",
                        Probe::Cuts {
                            layer: Conductor::Via2,
                            region: stub.cut_region,
                        },
                        &self.heating,
                    ),
                ],
            });
        }
        for track in self.tracks.iter().filter(|t| t.current > 0.0) {
            branches.push(Branch {
                name: format!("{} track", track.net),
                net: track.net.clone(),
                current: track.current,
                sections: vec![route::section(
                    "track",
                    route::across_horizontal(Conductor::Metal3, track.rect, track.probe_x),
                    &self.heating,
                )],
            });
        }
        branches
    }
}

#[cfg(test)]
mod tests {
    use std::path::Path;

    use super::*;
    use crate::rules::Limits;
    use crate::terminal::Terminal;

    fn limits() -> Limits {
        Limits::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../../data/current_limits.txt"))
            .expect("the committed limits table")
    }

    /// A box with stubs at the given centres, each 300 nm wide, and an empty cell of its name.
    /// Stubs of a strong current widen to about 3.7 um below the row.
    fn wrapped(name: &str, width: i32, pins: &[(&str, i32)]) -> Wrapped {
        Wrapped {
            name: name.to_string(),
            structs: vec![GdsStruct::new(name)],
            width,
            height: 5000,
            terminals: pins
                .iter()
                .map(|(pin, x)| Terminal {
                    pin: pin.to_string(),
                    x: *x,
                    width: 300,
                })
                .collect(),
        }
    }

    fn member(instance: &str, wrapped: Wrapped, nets: &[(&str, &str, f64)]) -> Member {
        Member {
            instance: instance.to_string(),
            wrapped,
            connections: nets
                .iter()
                .map(|(pin, net, current)| (pin.to_string(), Connection::new(net, *current)))
                .collect(),
        }
    }

    fn mos(instance: &str, d: &str, g: &str, s: &str, b: &str, current: f64) -> Member {
        member(
            instance,
            wrapped(
                "mos",
                10_000,
                &[("d", 2500), ("g", 5200), ("s", 7500), ("b", 9800)],
            ),
            &[
                ("d", d, current),
                ("g", g, 0.0),
                ("s", s, current),
                ("b", b, 1e-9),
            ],
        )
    }

    fn resistor(instance: &str, a: &str, b: &str, current: f64) -> Member {
        member(
            instance,
            wrapped(
                "resistor",
                10_000,
                &[("a", 2500), ("b", 6800), ("vss", 9200)],
            ),
            &[("a", a, current), ("b", b, current), ("vss", "vss", 0.0)],
        )
    }

    fn channel(members: Vec<Member>, external: &[&str]) -> Channel {
        Channel {
            name: "row".into(),
            members,
            gap: 0,
            external: external.iter().map(|n| n.to_string()).collect(),
            heating: Heating::Die,
        }
    }

    /// A small bias row: a mirror into a resistor, with one strong supply current.
    fn sample() -> Channel {
        channel(
            vec![
                mos("m1", "gate", "gate", "vcc", "vcc", 0.2e-3),
                mos("m2", "out", "gate", "vcc", "vcc", 4e-3),
                resistor("r1", "gate", "vss", 0.2e-3),
                resistor("r2", "out", "vss", 4e-3),
            ],
            &["vcc", "vss", "out"],
        )
    }

    #[test]
    fn shapes_of_different_nets_keep_their_space() {
        let limits = limits();
        let routed = sample().route(&Router::new(&limits)).unwrap();
        let shapes = routed.shapes();
        let mut pairs = 0;
        for (index, (layer, a, net_a)) in shapes.iter().enumerate() {
            for (other, b, net_b) in &shapes[index + 1..] {
                if layer != other || net_a == net_b || *layer == layers::VIA2 {
                    continue;
                }
                pairs += 1;
                let wider = [a, b]
                    .iter()
                    .map(|r| r.width().min(r.height()))
                    .max()
                    .unwrap();
                let rule = if wider > 390 { 240.0 } else { 210.0 };
                assert!(a.distance(b) >= rule, "{net_a} {a:?} and {net_b} {b:?}");
            }
        }
        assert!(pairs > 20, "{pairs} pairs compared");
    }

    #[test]
    fn every_stub_reaches_its_own_track_only() {
        let limits = limits();
        let routed = sample().route(&Router::new(&limits)).unwrap();
        assert_eq!(routed.stubs.len(), 14);
        for stub in &routed.stubs {
            let own = routed.tracks.iter().find(|t| t.net == stub.net).unwrap();
            assert!(
                stub.rect.y0 <= own.rect.y0 + SIDE_ENCLOSURE,
                "{}.{}",
                stub.instance,
                stub.pin
            );
            assert_eq!(stub.rect.y1, 0);
            assert!(!stub.cuts.is_empty());
            for cut in &stub.cuts {
                assert_eq!(
                    (cut.width(), cut.height()),
                    (layers::VIA_SIZE, layers::VIA_SIZE)
                );
                assert!(own.rect.shrunk(SIDE_ENCLOSURE - 1).intersection(cut) == Some(*cut));
                assert!(stub.rect.shrunk(SIDE_ENCLOSURE - 1).intersection(cut) == Some(*cut));
                assert!(cut.y0 - stub.rect.y0 >= ENDCAP);
                for track in routed.tracks.iter().filter(|t| t.net != stub.net) {
                    assert!(track.rect.intersection(cut).is_none());
                }
            }
            // no track lies wholly below the stub's own, so the stub ends at its own track
            for track in routed.tracks.iter().filter(|t| t.net != stub.net) {
                if track.rect.intersection(&stub.rect).is_some() {
                    assert!(track.rect.y0 > own.rect.y1);
                }
            }
        }
        for (net, pin) in &routed.pins {
            let track = routed.tracks.iter().find(|t| &t.net == net).unwrap();
            assert_eq!(pin.x0, 0);
            assert_eq!(track.rect.x0, 0);
            assert_eq!((pin.y0, pin.y1), (track.rect.y0, track.rect.y1));
        }
        let order: Vec<&str> = routed.pins.iter().map(|(n, _)| n.as_str()).collect();
        assert_eq!(order, ["vcc", "vss", "out"]);
        assert_eq!(routed.bbox.x0, 0);
        assert_eq!(routed.bbox.y1, 5000);
        assert_eq!(routed.offsets, [0, 10_000, 20_000, 30_000]);
    }

    #[test]
    fn tracks_are_sized_by_current() {
        let limits = limits();
        let router = Router::new(&limits);
        let routed = sample().route(&router).unwrap();
        let track = |net: &str| routed.tracks.iter().find(|t| t.net == net).unwrap().clone();
        // vcc feeds both sources from its pin, 4.2 mA and 2 nA of body current
        let vcc = track("vcc");
        assert!((vcc.current - (4.2e-3 + 2e-9)).abs() < 1e-12);
        let needed = router
            .strap_width(
                Conductor::Metal3,
                &Load::new(vcc.current, Heating::Die),
                200,
                i32::MAX,
                "vcc",
            )
            .unwrap();
        assert!(needed > 3000, "{needed}");
        assert_eq!(vcc.rect.height(), needed);
        // gate carries 0.2 mA between m1 and r1, within the narrow rating
        let gate = track("gate");
        assert!((gate.current - 0.2e-3).abs() < 1e-12);
        assert_eq!(gate.rect.height(), 200);
        assert!(track("out").rect.height() > 3000);
        // the strong stubs take as many Via2 as their current needs
        let m2s = routed
            .stubs
            .iter()
            .find(|s| s.instance == "m2" && s.pin == "s")
            .unwrap();
        let needed = router
            .cuts_needed(Conductor::Via2, &Load::new(4e-3, Heating::Die), "m2.s")
            .unwrap();
        assert!(m2s.cuts.len() as u64 >= needed && needed > 10, "{needed}");
        assert!(m2s.rect.width() > 3000);
    }

    #[test]
    fn a_stub_with_room_takes_its_cuts_in_one_row() {
        let limits = limits();
        let router = Router::new(&limits);
        let routed = channel(vec![resistor("r1", "x", "vss", 0.6e-3)], &["x", "vss"])
            .route(&router)
            .unwrap();
        let stub = routed.stubs.iter().find(|s| s.pin == "a").unwrap();
        assert_eq!(stub.cuts.len(), 3);
        assert!(stub.cuts.iter().all(|c| c.y0 == stub.cuts[0].y0));
        let track = routed.tracks.iter().find(|t| t.net == "x").unwrap();
        let needed = router
            .strap_width(
                Conductor::Metal3,
                &Load::new(0.6e-3, Heating::Die),
                200,
                i32::MAX,
                "x",
            )
            .unwrap();
        assert_eq!(track.rect.height(), needed);
    }

    #[test]
    fn a_wide_stub_near_the_left_edge_stays_right_of_it() {
        let limits = limits();
        let router = Router::new(&limits);
        let factor =
            kemiq_eq::electromigration::derating(Heating::Die.temperature().unwrap()).unwrap();
        // the stub from 1000 to 1300 nm reaches x = 0 when widened by 2000 nm about its centre
        let row = |width_um: f64| {
            let amps = limits.line_capacity(Conductor::Metal2, width_um, factor);
            let edge = member(
                "r1",
                wrapped(
                    "edge",
                    20_000,
                    &[("a", 1150), ("b", 14_000), ("vss", 18_500)],
                ),
                &[("a", "x", amps), ("b", "y", amps), ("vss", "vss", 0.0)],
            );
            let routed = channel(vec![edge], &["x", "y", "vss"])
                .route(&router)
                .unwrap();
            let stub = routed.stubs.iter().find(|s| s.pin == "a").unwrap().clone();
            (routed, stub)
        };
        let (routed, stub) = row(2.30);
        assert_eq!(stub.rect.x0, 0);
        assert_eq!(routed.bbox.x0, 0);

        let (routed, stub) = row(2.32);
        assert_eq!(stub.rect.x0, 0, "{:?}", stub.rect);
        assert!(stub.rect.width() >= 2320, "{:?}", stub.rect);
        assert_eq!(routed.bbox.x0, 0);
        for stub in &routed.stubs {
            assert!(stub.rect.x0 >= 0, "{}: {:?}", stub.pin, stub.rect);
        }
        for (_, rect, _) in routed.shapes() {
            assert!(rect.x0 >= routed.bbox.x0, "{rect:?} left of the box");
        }
    }

    #[test]
    fn gaps_are_on_the_grid_and_not_negative() {
        let limits = limits();
        let router = Router::new(&limits);
        for gap in [0, 5, 1000] {
            let mut row = sample();
            row.gap = gap;
            let routed = row.route(&router).unwrap();
            assert_eq!(routed.offsets[1], 10_000 + gap);
        }
        for gap in [-5, 3, 1002] {
            let mut row = sample();
            row.gap = gap;
            let error = row.route(&router).unwrap_err().to_string();
            assert!(error.contains("negative or off the 5 nm grid"), "{error}");
        }
    }

    #[test]
    fn a_net_with_one_terminal_and_no_exit_is_refused() {
        let limits = limits();
        let router = Router::new(&limits);
        let mut row = sample();
        row.members[3].connections.get_mut("a").unwrap().net = "lonely".into();
        let error = row.route(&router).unwrap_err().to_string();
        assert!(
            error.contains("lonely") && error.contains("r2.a"),
            "{error}"
        );
        // the same net leaves the cell as a pin
        row.external.push("lonely".into());
        row.route(&router).unwrap();
        row.external.push("nowhere".into());
        assert!(row
            .route(&router)
            .unwrap_err()
            .to_string()
            .contains("nowhere"));
    }

    #[test]
    fn unknown_or_missing_pins_are_refused() {
        let limits = limits();
        let router = Router::new(&limits);
        let mut row = sample();
        row.members[0]
            .connections
            .insert("sub".into(), Connection::new("vss", 0.0));
        let error = row.route(&router).unwrap_err().to_string();
        assert!(error.contains("m1") && error.contains("sub"), "{error}");
        let mut row = sample();
        row.members[2].connections.remove("vss");
        let error = row.route(&router).unwrap_err().to_string();
        assert!(error.contains("r1") && error.contains("vss"), "{error}");
    }

    #[test]
    fn stubs_too_close_are_refused() {
        let limits = limits();
        let router = Router::new(&limits);
        // two 300 nm stubs of different nets 100 nm apart
        let row = channel(
            vec![
                member(
                    "m1",
                    wrapped("tight", 2000, &[("a", 500), ("b", 900)]),
                    &[("a", "x", 0.0), ("b", "y", 0.0)],
                ),
                resistor("r1", "x", "y", 0.0),
            ],
            &["vss"],
        );
        let error = row.route(&router).unwrap_err().to_string();
        assert!(error.contains("apart"), "{error}");
    }

    #[test]
    fn the_cell_places_each_box_once() {
        let limits = limits();
        let routed = sample().route(&Router::new(&limits)).unwrap();
        let names: Vec<&str> = routed.structs.iter().map(|s| s.name.as_str()).collect();
        assert_eq!(names, ["mos", "resistor", "row"]);
        let top = routed.structs.last().unwrap();
        let instances = top
            .elems
            .iter()
            .filter(|e| matches!(e, gds21::GdsElement::GdsStructRef(_)))
            .count();
        assert_eq!(instances, 4);
        let labels: Vec<&str> = top
            .elems
            .iter()
            .filter_map(|e| match e {
                gds21::GdsElement::GdsTextElem(t) => Some(t.string.as_str()),
                _ => None,
            })
            .collect();
        assert_eq!(labels, ["vcc", "vss", "out"]);
        // the gates and the resistors' substrate ties carry no DC
        assert_eq!(routed.branches().len(), 10 + routed.tracks.len());
    }
}
