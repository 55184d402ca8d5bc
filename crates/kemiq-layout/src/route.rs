use kemiq_eq::electromigration::derating;

use crate::branch::{Probe, Section};
use crate::cell::CellBuilder;
use crate::device::{DeviceView, Ring};
use crate::error::{LayoutError, Result};
use crate::geom::Rect;
use crate::layers::{self, Layer, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1};
use crate::rules::{Conductor, Heating, Limits};

pub const GRID: i32 = layers::GRID;

/// Metal beyond the last cut of an array and at the ends of a plate
pub const ENDCAP: i32 = 50;

/// TopMetal1 bar over each collector and emitter, tall enough for one row of TopVia2
pub const BAR_HEIGHT: i32 = 1900;

/// DC of a branch and what sets the temperature of its metal.
#[derive(Clone, Debug, PartialEq)]
pub struct Load {
    pub current: f64,
    pub heating: Heating,
}

impl Load {
    pub fn new(current: f64, heating: Heating) -> Self {
        Load { current, heating }
    }
}

/// Size, pitch and the enclosure by the metal above and below of one kind of cut.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct CutRule {
    pub size: i32,
    pub pitch: i32,
    pub enclosure: i32,
}

impl CutRule {
    /// Cuts in a row across `span`, none where it is narrower than one cut.
    pub fn fit(&self, span: i32) -> i32 {
        if span < self.size {
            0
        } else {
            (span - self.size) / self.pitch + 1
        }
    }

    /// Length of a row of `count` cuts, one or more.
    pub fn span(&self, count: i32) -> i32 {
        self.size + (count - 1) * self.pitch
    }
}

pub const CONT_RULE: CutRule = CutRule {
    size: layers::CONT_SIZE,
    pitch: layers::CONT_PITCH,
    enclosure: 0,
};

/// Via1 to Via4
pub const VIA_RULE: CutRule = CutRule {
    size: layers::VIA_SIZE,
    pitch: layers::VIA_PITCH,
    enclosure: layers::VIA_ENCLOSURE,
};

pub fn cut_rule(conductor: Conductor) -> Result<CutRule> {
    match conductor {
        Conductor::Cont => Ok(CONT_RULE),
        Conductor::Via1 | Conductor::Via2 | Conductor::Via3 | Conductor::Via4 => Ok(VIA_RULE),
        Conductor::TopVia1 => Ok(CutRule {
            size: layers::TOPVIA1_SIZE,
            pitch: layers::TOPVIA1_PITCH,
            enclosure: layers::TOPVIA1_ENCLOSURE,
        }),
        Conductor::TopVia2 => Ok(CutRule {
            size: layers::TOPVIA2_SIZE,
            pitch: layers::TOPVIA2_PITCH,
            enclosure: layers::TOPVIA2_ENCLOSURE,
        }),
        other => Err(LayoutError::Param(format!(
            "{} is no cut layer",
            other.name()
        ))),
    }
}

/// Sizes straps and cut arrays from the DC that they carry, with the kit's limits derated to
/// the temperature of each section, and refuses what falls short.
pub struct Router<'a> {
    limits: &'a Limits,
}

impl<'a> Router<'a> {
    pub fn new(limits: &'a Limits) -> Self {
        Router { limits }
    }

    pub fn limits(&self) -> &Limits {
        self.limits
    }

    fn factor(&self, load: &Load, what: &str) -> Result<f64> {
        if !load.current.is_finite() || load.current < 0.0 {
            return Err(LayoutError::Param(format!(
                "{what}: current {} A must be finite and not negative",
                load.current
            )));
        }
        let temperature = load.heating.temperature()?;
        derating(temperature).map_err(|e| LayoutError::Param(format!("{what}: {e}")))
    }

    /// Cuts needed for `load`.
    pub fn cuts_needed(&self, conductor: Conductor, load: &Load, what: &str) -> Result<u64> {
        let factor = self.factor(load, what)?;
        Ok(self.limits.cuts_needed(conductor, load.current, factor))
    }

    /// Strap width in nm that carries `load`, snapped up to the grid and no narrower than
    /// `minimum`, refused when it needs more than `room`.
    pub fn strap_width(
        &self,
        conductor: Conductor,
        load: &Load,
        minimum: i32,
        room: i32,
        what: &str,
    ) -> Result<i32> {
        let factor = self.factor(load, what)?;
        let needed_um = self
            .limits
            .line_width_needed(conductor, load.current, factor);
        let needed = ((needed_um * 1000.0 / GRID as f64) * (1.0 - 1e-9)).ceil() as i32 * GRID;
        let width = needed.max(minimum);
        if width > room {
            return Err(LayoutError::Layout(format!(
                "{what}: {} at {:.3} mA needs {:.3} um, {:.3} um of room",
                conductor.name(),
                load.current * 1e3,
                width as f64 / 1000.0,
                room as f64 / 1000.0
            )));
        }
        Ok(width)
    }

    /// Every cut of `conductor` that fits in `region`, refused when they are fewer than
    /// `load` needs.
    pub fn cuts(
        &self,
        conductor: Conductor,
        region: Rect,
        load: &Load,
        what: &str,
    ) -> Result<Vec<Rect>> {
        let rule = cut_rule(conductor)?;
        let cuts = region.cut_array(rule.size, rule.pitch, GRID);
        let needed = self.cuts_needed(conductor, load, what)?;
        if (cuts.len() as u64) < needed.max(1) {
            return Err(LayoutError::Layout(format!(
                "{what}: {} {} fit where {:.3} mA needs {}",
                cuts.len(),
                conductor.name(),
                load.current * 1e3,
                needed.max(1)
            )));
        }
        Ok(cuts)
    }

    /// Refuses `drawn` cuts of a PCell, which no routing mends, where `load` needs more.
    pub fn check_drawn_cuts(
        &self,
        conductor: Conductor,
        drawn: u64,
        load: &Load,
        what: &str,
    ) -> Result<()> {
        let needed = self.cuts_needed(conductor, load, what)?.max(1);
        if drawn < needed {
            return Err(LayoutError::Layout(format!(
                "{what}: {drawn} {} in the PCell where {:.3} mA needs {needed}",
                conductor.name(),
                load.current * 1e3
            )));
        }
        Ok(())
    }
}

/// A labelled section of a branch for the current-density check.
pub fn section(label: &str, probe: Probe, heating: &Heating) -> Section {
    Section {
        label: label.to_string(),
        probe,
        heating: heating.clone(),
    }
}

pub fn cuts_probe(layer: Conductor, region: Rect) -> Probe {
    Probe::Cuts { layer, region }
}

/// A probe across a vertical conductor at height `y`, reaching just past both edges.
pub fn across_vertical(layer: Conductor, rect: Rect, y: i32) -> Probe {
    Probe::Line {
        layer,
        from: (rect.x0 - GRID, y),
        to: (rect.x1 + GRID, y),
    }
}

/// A probe across a horizontal conductor at `x`, reaching just past both edges.
pub fn across_horizontal(layer: Conductor, rect: Rect, x: i32) -> Probe {
    Probe::Line {
        layer,
        from: (x, rect.y0 - GRID),
        to: (x, rect.y1 + GRID),
    }
}

pub fn snap(value: i32) -> i32 {
    value.div_euclid(GRID) * GRID
}

pub fn snap_up(value: i32) -> i32 {
    -(-value).div_euclid(GRID) * GRID
}

pub fn mirror(rect: Rect) -> Rect {
    Rect::new(-rect.x1, rect.y0, -rect.x0, rect.y1)
}

/// The via stack that the router draws on one npn13G2: a Via1 row from the collector bar
/// onto a Metal2 plate, two rows each of Via2 to Via4 up to Metal5 under a TopVia1 row on
/// the collector and on the emitter, and a TopMetal1 bar over each TopVia1 row.
#[derive(Clone, Copy, Debug)]
pub struct DeviceStack {
    pub bbox: Rect,
    pub ring: Ring,
    pub c_bar: Rect,
    pub b_bar: Rect,
    pub e_bar: Rect,
    /// Metal2 plate from the collector bar up to the stack under the TopVia1 row
    pub c_plate: Rect,
    /// Metal3 to Metal5 plates, kept under the TopVia1 rows and apart from each other to
    /// hold the collector-emitter coupling down
    pub c_stack: Rect,
    pub e_stack: Rect,
    pub via1_region: Rect,
    /// the PCell's own collector contacts, counted as squares at array pitch along each bar,
    /// and its emitter Via1
    pub c_contacts: u64,
    pub e_vias: u64,
    pub tv1_c: Rect,
    pub tv1_e: Rect,
    pub tm1_c: Rect,
    pub tm1_e: Rect,
}

impl DeviceStack {
    /// The stack on a device view with C, B and E pins from the PCell, in the view's own
    /// coordinates.
    pub fn of(view: &DeviceView) -> Result<DeviceStack> {
        let fail = |reason: &str| LayoutError::Layout(format!("device {}: {reason}", view.name));
        let ring = view.ring.ok_or_else(|| fail("no substrate ring"))?;
        let (_, c_bar) = view.pin("C")?;
        let (_, b_bar) = view.pin("B")?;
        let (_, e_bar) = view.pin("E")?;
        if !(b_bar.y1 < e_bar.y0 && e_bar.y1 < c_bar.y0) {
            return Err(fail("pins are not B, E and C from the bottom"));
        }
        let axis = view.bbox.x0 + view.bbox.x1;
        let symmetric = [c_bar, b_bar, e_bar, ring.outer, ring.inner]
            .iter()
            .all(|r| r.x0 + r.x1 == axis);
        if !symmetric {
            return Err(fail(
                "pins and ring are not symmetric about the device's centre",
            ));
        }

        let e_middle = snap((e_bar.y0 + e_bar.y1) / 2);
        let half = layers::TOPVIA1_SIZE / 2;
        let tv1_e = Rect::new(
            e_bar.x0 + layers::TOPVIA1_ENCLOSURE,
            e_middle - half,
            e_bar.x1 - layers::TOPVIA1_ENCLOSURE,
            e_middle + half,
        );
        if tv1_e.y0 - e_bar.y0 < layers::TOPVIA1_BELOW
            || e_bar.y1 - tv1_e.y1 < layers::TOPVIA1_BELOW
        {
            return Err(fail("emitter bar too narrow for a TopVia1 row"));
        }
        let tm1_e = Rect::new(
            e_bar.x0,
            e_middle - BAR_HEIGHT / 2,
            e_bar.x1,
            e_middle + BAR_HEIGHT / 2,
        );
        let tm1_c_y0 = tm1_e.y1 + layers::TOPMETAL1_SPACE;
        let tm1_c = Rect::new(c_bar.x0, tm1_c_y0, c_bar.x1, tm1_c_y0 + BAR_HEIGHT);
        let tv1_c = Rect::new(
            c_bar.x0 + layers::TOPVIA1_ENCLOSURE,
            tm1_c_y0 + layers::TOPVIA1_ENCLOSURE,
            c_bar.x1 - layers::TOPVIA1_ENCLOSURE,
            tm1_c_y0 + layers::TOPVIA1_ENCLOSURE + layers::TOPVIA1_SIZE,
        );
        let c_plate = Rect::new(
            c_bar.x0,
            c_bar.y0.max(e_bar.y1 + layers::WIDE_METAL_SPACE),
            c_bar.x1,
            tv1_c.y1 + layers::TOPVIA1_BELOW,
        );
        if c_plate.y0 + layers::VIA_SIZE + 20 > c_bar.y1 {
            return Err(fail("collector bar leaves no room for Via1"));
        }
        let via1_region = Rect::new(
            c_bar.x0 + ENDCAP,
            c_plate.y0 + 10,
            c_bar.x1 - ENDCAP,
            c_bar.y1 - 10,
        );
        let two_rows = VIA_RULE.span(2) + 2 * ENDCAP;
        let c_stack = Rect::new(c_plate.x0, c_plate.y1 - two_rows, c_plate.x1, c_plate.y1);
        let e_stack = Rect::new(
            e_bar.x0,
            e_bar.y0,
            e_bar.x1,
            (tv1_e.y1 + layers::TOPVIA1_BELOW).max(e_bar.y0 + two_rows),
        );
        if c_stack.y0 < c_plate.y0 || e_stack.y1 > e_bar.y1 {
            return Err(fail("no room for two rows of vias under a TopVia1 row"));
        }

        // the next row's emitter bar must clear this row's collector bar on TopMetal1
        let pitch = view.bbox.height();
        if tm1_c.y1 + layers::TOPMETAL1_SPACE > tm1_e.y0 + pitch {
            return Err(fail("rows too close for the TopMetal1 bars"));
        }
        Ok(DeviceStack {
            bbox: view.bbox,
            ring,
            c_bar,
            b_bar,
            e_bar,
            c_plate,
            c_stack,
            e_stack,
            via1_region,
            c_contacts: view.cuts_in(layers::CONT, c_bar),
            e_vias: view.cuts_in(layers::VIA1, e_bar),
            tv1_c,
            tv1_e,
            tm1_c,
            tm1_e,
        })
    }

    pub fn shifted(&self, dx: i32, dy: i32) -> DeviceStack {
        let s = |r: Rect| r.shifted(dx, dy);
        DeviceStack {
            bbox: s(self.bbox),
            ring: Ring {
                outer: s(self.ring.outer),
                inner: s(self.ring.inner),
            },
            c_bar: s(self.c_bar),
            b_bar: s(self.b_bar),
            e_bar: s(self.e_bar),
            c_plate: s(self.c_plate),
            c_stack: s(self.c_stack),
            e_stack: s(self.e_stack),
            via1_region: s(self.via1_region),
            c_contacts: self.c_contacts,
            e_vias: self.e_vias,
            tv1_c: s(self.tv1_c),
            tv1_e: s(self.tv1_e),
            tm1_c: s(self.tm1_c),
            tm1_e: s(self.tm1_e),
        }
    }

    fn stacked_regions(&self) -> [(Rect, Rect, Rect); 2] {
        let shrunk = |r: Rect| r.shrunk(ENDCAP);
        [
            (shrunk(self.c_stack), self.tv1_c, self.tm1_c),
            (shrunk(self.e_stack), self.tv1_e, self.tm1_e),
        ]
    }

    /// Refuses a device whose PCell's own collector contacts or emitter Via1 fall short of
    /// `load`. They set how many devices a transistor needs, and no routing mends them.
    pub fn check_pcell(&self, router: &Router, load: &Load, name: &str) -> Result<()> {
        for (conductor, drawn, part) in [
            (Conductor::Cont, self.c_contacts, "collector contact bars"),
            (Conductor::Via1, self.e_vias, "emitter Via1"),
        ] {
            router.check_drawn_cuts(conductor, drawn, load, &format!("{name} {part}"))?;
        }
        Ok(())
    }

    /// Draws the stack for a device that carries `load` on its collector and its emitter,
    /// refusing any array that falls short.
    pub fn draw(
        &self,
        cell: &mut CellBuilder,
        router: &Router,
        load: &Load,
        name: &str,
    ) -> Result<()> {
        let what = |part: &str| format!("{name} {part}");
        cell.rects(
            layers::VIA1,
            &router.cuts(Conductor::Via1, self.via1_region, load, &what("strap Via1"))?,
        );
        cell.rect(METAL2.drawing, self.c_plate);
        for (metal, via, conductor) in [
            (METAL3, layers::VIA2, Conductor::Via2),
            (METAL4, layers::VIA3, Conductor::Via3),
            (METAL5, layers::VIA4, Conductor::Via4),
        ] {
            for (plate, pin) in [(self.c_stack, "collector"), (self.e_stack, "emitter")] {
                cell.rect(metal.drawing, plate);
                let label = what(&format!("{pin} {} stack", conductor.name()));
                cell.rects(
                    via,
                    &router.cuts(conductor, plate.shrunk(ENDCAP), load, &label)?,
                );
            }
        }
        for ((_, row, bar), pin) in self.stacked_regions().into_iter().zip(["C", "E"]) {
            cell.rect(TOPMETAL1.drawing, bar);
            let label = what(&format!("{pin} TopVia1 row"));
            cell.rects(
                layers::TOPVIA1,
                &router.cuts(Conductor::TopVia1, row, load, &label)?,
            );
        }
        Ok(())
    }

    /// Sections from the PCell's collector contacts up to the TopMetal1 bar.
    pub fn collector_sections(&self, heating: &Heating) -> Vec<Section> {
        let middle = (self.c_bar.y0 + self.c_bar.y1) / 2;
        let mut sections = vec![
            section(
                "contact bars",
                cuts_probe(Conductor::Cont, self.c_bar),
                heating,
            ),
            section(
                "pin bar",
                Probe::Line {
                    layer: Conductor::Metal1,
                    from: (self.c_bar.x0, middle),
                    to: (self.c_bar.x1, middle),
                },
                heating,
            ),
            section(
                "strap Via1",
                cuts_probe(Conductor::Via1, self.via1_region),
                heating,
            ),
        ];
        sections.extend(self.stacked_sections(self.c_stack, self.tm1_c, heating));
        sections
    }

    /// Sections from the PCell's emitter Via1 up to the TopMetal1 bar.
    pub fn emitter_sections(&self, heating: &Heating) -> Vec<Section> {
        let mut sections = vec![section(
            "emitter Via1",
            cuts_probe(Conductor::Via1, self.e_bar),
            heating,
        )];
        sections.extend(self.stacked_sections(self.e_stack, self.tm1_e, heating));
        sections
    }

    fn stacked_sections(&self, plate: Rect, bar: Rect, heating: &Heating) -> Vec<Section> {
        let mut sections: Vec<Section> = [Conductor::Via2, Conductor::Via3, Conductor::Via4]
            .into_iter()
            .map(|layer| {
                section(
                    &format!("{} stack", layer.name()),
                    cuts_probe(layer, plate),
                    heating,
                )
            })
            .collect();
        sections.push(section(
            "TopVia1 row",
            cuts_probe(Conductor::TopVia1, bar),
            heating,
        ));
        sections
    }
}

/// Square contacts at the pitch of a contact array that fit in a contact bar, as the
/// current-density check counts them.
pub fn contacts_in_bar(bar: &Rect) -> u64 {
    let fit = |span: i32| CONT_RULE.fit(span) as u64;
    fit(bar.width()) * fit(bar.height())
}

/// Where a TopMetal1 bar meets a TopMetal2 trunk of its net.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Crossing {
    pub bar: Rect,
    pub region: Rect,
}

impl Crossing {
    /// The crossing of `bar` with `trunk`, when the trunk covers the bar's whole height.
    pub fn of(bar: Rect, trunk: Rect) -> Option<Crossing> {
        trunk
            .intersection(&bar)
            .filter(|r| r.height() == bar.height())
            .map(|region| Crossing { bar, region })
    }

    pub fn cut_region(&self) -> Rect {
        self.region.shrunk(layers::TOPVIA2_ENCLOSURE)
    }

    pub fn draw(
        &self,
        cell: &mut CellBuilder,
        router: &Router,
        load: &Load,
        what: &str,
    ) -> Result<()> {
        let cuts = router.cuts(Conductor::TopVia2, self.cut_region(), load, what)?;
        cell.rects(layers::TOPVIA2, &cuts);
        Ok(())
    }

    /// The bar beside the trunk and the TopVia2 array. The bar's current reaches the trunk
    /// from both ends, and the longer end is held to the whole current.
    pub fn sections(&self, heating: &Heating) -> Vec<Section> {
        let (bar, region) = (self.bar, self.region);
        let x = if bar.x1 - region.x1 >= region.x0 - bar.x0 {
            region.x1 + GRID
        } else {
            region.x0 - GRID
        };
        vec![
            section(
                "TopMetal1 bar",
                Probe::Line {
                    layer: Conductor::TopMetal1,
                    from: (x, bar.y0 - GRID),
                    to: (x, bar.y1 + GRID),
                },
                heating,
            ),
            section("TopVia2", cuts_probe(Conductor::TopVia2, region), heating),
        ]
    }
}

/// Width of a TopMetal2 trunk that holds the TopVia2 of `load` in one row across a bar and
/// carries `trunk_load` along itself.
pub fn trunk_width(
    router: &Router,
    crossing_load: &Load,
    trunk_load: &Load,
    what: &str,
) -> Result<i32> {
    let rule = cut_rule(Conductor::TopVia2)?;
    let cuts = router
        .cuts_needed(Conductor::TopVia2, crossing_load, what)?
        .max(1) as i32;
    let for_cuts = rule.span(cuts) + 2 * rule.enclosure;
    router.strap_width(Conductor::TopMetal2, trunk_load, for_cuts, i32::MAX, what)
}

/// The Metal2 pad and cuts where a base track meets a Metal3 or Metal4 line: two cuts on a
/// pad that reaches away from the other track.
pub fn joint(
    router: &Router,
    track: (i32, i32),
    line: (i32, i32),
    leftward: bool,
    through_metal3: bool,
    load: &Load,
    what: &str,
) -> Result<Vec<(Layer, Rect)>> {
    let reach = VIA_RULE.span(2) + 2 * ENDCAP - (track.1 - track.0);
    let pad = if leftward {
        Rect::new(track.0 - reach, line.0, track.1, line.1)
    } else {
        Rect::new(track.0, line.0, track.1 + reach, line.1)
    };
    let region = Rect::new(pad.x0 + ENDCAP, pad.y0, pad.x1 - ENDCAP, pad.y1);
    let mut shapes = vec![(METAL2.drawing, pad)];
    let cuts = router.cuts(Conductor::Via2, region, load, what)?;
    shapes.extend(cuts.iter().map(|c| (layers::VIA2, *c)));
    if through_metal3 {
        shapes.push((METAL3.drawing, pad));
        let cuts = router.cuts(Conductor::Via3, region, load, what)?;
        shapes.extend(cuts.iter().map(|c| (layers::VIA3, *c)));
    }
    Ok(shapes)
}

/// Sections of a joint: each cut layer over the union of its cuts.
pub fn joint_sections(label: &str, joint: &[(Layer, Rect)], heating: &Heating) -> Vec<Section> {
    let mut sections = Vec::new();
    for (layer, conductor) in [
        (layers::VIA2, Conductor::Via2),
        (layers::VIA3, Conductor::Via3),
    ] {
        let region = joint
            .iter()
            .filter(|(l, _)| *l == layer)
            .map(|(_, r)| *r)
            .reduce(|a, b| a.union(&b));
        if let Some(region) = region {
            sections.push(section(
                &format!("{label} {}", conductor.name()),
                cuts_probe(conductor, region),
                heating,
            ));
        }
    }
    sections
}

/// The four sides of a ring, left, right, top and bottom, each with the region of its
/// contacts, kept off the corners that the left and right sides hold.
fn ring_sides(ring: &Ring) -> [(Rect, Rect); 4] {
    let (o, i) = (ring.outer, ring.inner);
    let keep_off = 80;
    let corner_gap = 200;
    let upright = |side: Rect| (side, side.shrunk(keep_off));
    let level = |side: Rect| {
        let region = Rect::new(side.x0 + corner_gap, side.y0, side.x1 - corner_gap, side.y1);
        (side, region.shrunk(keep_off))
    };
    [
        upright(Rect::new(o.x0, o.y0, i.x0, o.y1)),
        upright(Rect::new(i.x1, o.y0, o.x1, o.y1)),
        level(Rect::new(i.x0, i.y1, i.x1, o.y1)),
        level(Rect::new(i.x0, o.y0, i.x1, i.y0)),
    ]
}

/// Contacts and Metal1 on the PCell's Activ ring, which lies in its pSD.
pub fn substrate_tie(cell: &mut CellBuilder, ring: &Ring) {
    for (side, region) in ring_sides(ring) {
        cell.rect(METAL1.drawing, side);
        cell.rects(layers::CONT, &tie_contacts(&region));
    }
}

/// The contacts that `substrate_tie` draws on a ring.
pub fn ring_contacts(ring: &Ring) -> Vec<Rect> {
    ring_sides(ring)
        .iter()
        .flat_map(|(_, region)| tie_contacts(region))
        .collect()
}

/// Contacts of a substrate tie at array pitch, centred in `region`.
pub fn tie_contacts(region: &Rect) -> Vec<Rect> {
    region.cut_array(layers::CONT_SIZE, layers::CONT_PITCH, GRID)
}

/// Metal1 between the substrate ties of neighbouring rings.
pub fn ring_bridges(rings: &[Ring]) -> Vec<Rect> {
    let mut bridges = Vec::new();
    for (i, a) in rings.iter().enumerate() {
        for b in &rings[i + 1..] {
            let (ra, rb) = (a.outer, b.outer);
            let x0 = ra.x0.max(rb.x0);
            let x1 = ra.x1.min(rb.x1);
            let y0 = ra.y0.max(rb.y0);
            let y1 = ra.y1.min(rb.y1);
            let gap =
                |low: i32, high: i32| high > low && high - low <= 2 * layers::WIDE_METAL_SPACE;
            if x1 - x0 > 0 && gap(ra.y1.min(rb.y1), ra.y0.max(rb.y0)) {
                bridges.push(Rect::new(x0, ra.y1.min(rb.y1), x1, ra.y0.max(rb.y0)));
            } else if y1 - y0 > 0 && gap(ra.x1.min(rb.x1), ra.x0.max(rb.x0)) {
                bridges.push(Rect::new(ra.x1.min(rb.x1), y0, ra.x0.max(rb.x0), y1));
            }
        }
    }
    bridges
}

#[cfg(test)]
mod tests {
    use gds21::GdsElement;

    use super::*;

    #[test]
    fn cuts_fit_across_a_span() {
        let via = cut_rule(Conductor::Via2).unwrap();
        assert_eq!(via, VIA_RULE);
        assert_eq!(via.fit(189), 0);
        assert_eq!(via.fit(190), 1);
        assert_eq!(via.fit(669), 1);
        assert_eq!(via.fit(670), 2);
        assert_eq!(via.fit(-10), 0);
        assert_eq!(via.span(1), 190);
        assert_eq!(via.span(3), 1150);
        for count in 1..20 {
            assert_eq!(via.fit(via.span(count)), count);
            assert_eq!(via.fit(via.span(count) - 1), count - 1);
        }
        assert_eq!(cut_rule(Conductor::Cont).unwrap(), CONT_RULE);
        assert_eq!(contacts_in_bar(&Rect::new(0, 0, 160, 880)), 3);
        assert_eq!(contacts_in_bar(&Rect::new(0, 0, 155, 880)), 0);
        assert!(cut_rule(Conductor::Metal2).is_err());
    }

    #[test]
    fn snapping_goes_down_or_up_to_the_grid() {
        for (value, down, up) in [(0, 0, 0), (7, 5, 10), (10, 10, 10), (-7, -10, -5)] {
            assert_eq!((snap(value), snap_up(value)), (down, up), "{value}");
        }
    }

    #[test]
    fn ring_contacts_are_those_that_the_tie_draws() {
        let ring = Ring {
            outer: Rect::new(0, 0, 6000, 9000),
            inner: Rect::new(600, 600, 5400, 8400),
        };
        let mut cell = CellBuilder::new("ring");
        substrate_tie(&mut cell, &ring);
        let drawn: Vec<Rect> = cell
            .finish()
            .elems
            .iter()
            .filter_map(|e| match e {
                GdsElement::GdsBoundary(b) if b.layer == layers::CONT.number => {
                    Rect::bounding(b.xy.iter().map(|p| (p.x, p.y)))
                }
                _ => None,
            })
            .collect();
        let contacts = ring_contacts(&ring);
        assert!(contacts.len() > 20, "{}", contacts.len());
        assert_eq!(contacts, drawn);
        let thin = Ring {
            outer: ring.outer,
            inner: ring.outer.shrunk(100),
        };
        assert!(ring_contacts(&thin).is_empty());
    }
}
