use crate::branch::Section;
use crate::cell::CellBuilder;
use crate::error::{LayoutError, Result};
use crate::geom::Rect;
use crate::route::{self, snap, Crossing, Load, Router};
use crate::rules::{Conductor, Heating};

/// The mean of the middle heights of `bars`, snapped to the grid; refused for no bars.
pub fn mean_height(bars: &[Rect]) -> Result<i32> {
    if bars.is_empty() {
        return Err(LayoutError::Param("the mean height of no bars".into()));
    }
    let sum: i32 = bars.iter().map(|r| (r.y0 + r.y1) / 2).sum();
    Ok(snap(sum / bars.len() as i32))
}

/// A vertical trunk over the bars of two groups of pins, fed from a port beside it halfway
/// between the groups' mean heights, so that both groups reach the port along as much of
/// the trunk.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct FedTrunk {
    /// from the lowest bar to the highest
    pub trunk: Rect,
    /// from the port's outer edge across the trunk, as tall as the trunk is wide
    pub feed: Rect,
    /// the feed beside the trunk
    pub port: Rect,
    /// the mean height of each group's bars, as `mean_height` gives it
    pub heights: [i32; 2],
    /// the middle of the feed
    pub feed_y: i32,
}

impl FedTrunk {
    /// The trunk in the column `column` (x0, x1) over every bar of both `groups`, with its
    /// port's outer edge at `edge`, left or right of the column. Refused for an empty group or
    /// column, an edge within the column, or a feed that passes an end of the trunk.
    pub fn new(column: (i32, i32), groups: [&[Rect]; 2], edge: i32) -> Result<FedTrunk> {
        let width = column.1 - column.0;
        if width <= 0 {
            return Err(LayoutError::Param(format!(
                "a trunk from {} to {} nm has no width",
                column.0, column.1
            )));
        }
        let heights = [mean_height(groups[0])?, mean_height(groups[1])?];
        let feed_y = snap((heights[0] + heights[1]) / 2);
        let bars = groups.iter().flat_map(|group| group.iter());
        let y0 = bars.clone().map(|r| r.y0).min().unwrap_or(feed_y);
        let y1 = bars.map(|r| r.y1).max().unwrap_or(feed_y);
        let trunk = Rect::new(column.0, y0, column.1, y1);
        let (feed_y0, feed_y1) = (feed_y - width / 2, feed_y + width / 2);
        let (feed, port) = if edge < column.0 {
            (
                Rect::new(edge, feed_y0, column.1, feed_y1),
                Rect::new(edge, feed_y0, column.0, feed_y1),
            )
        } else if edge > column.1 {
            (
                Rect::new(column.0, feed_y0, edge, feed_y1),
                Rect::new(column.1, feed_y0, edge, feed_y1),
            )
        } else {
            return Err(LayoutError::Layout(format!(
                "the port's edge at {edge} nm lies within the trunk"
            )));
        };
        if feed.y0 < trunk.y0 || feed.y1 > trunk.y1 {
            return Err(LayoutError::Layout("the feed misses its trunk".into()));
        }
        Ok(FedTrunk {
            trunk,
            feed,
            port,
            heights,
            feed_y,
        })
    }
}

/// A TopMetal1 bar that joins TopMetal2 trunks, with the crossing of each in their order.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Bar {
    pub rect: Rect,
    pub crossings: Vec<Crossing>,
}

impl Bar {
    /// The bar `rect` across every one of `trunks`, refused where a trunk leaves it or
    /// covers less than its whole height, or where there is no trunk.
    pub fn joining(rect: Rect, trunks: &[Rect], what: &str) -> Result<Bar> {
        let crossings: Vec<Crossing> = trunks
            .iter()
            .filter_map(|trunk| Crossing::of(rect, *trunk))
            .collect();
        if trunks.is_empty() || crossings.len() != trunks.len() {
            return Err(LayoutError::Layout(format!(
                "{what} meets {} of its {} trunks",
                crossings.len(),
                trunks.len()
            )));
        }
        Ok(Bar { rect, crossings })
    }

    /// The TopVia2 of every crossing, each array refused when it falls short of `load`.
    pub fn draw(
        &self,
        cell: &mut CellBuilder,
        router: &Router,
        load: &Load,
        what: &str,
    ) -> Result<()> {
        for crossing in &self.crossings {
            crossing.draw(cell, router, load, &format!("{what} TopVia2"))?;
        }
        Ok(())
    }

    /// The bar across at `probe_x` and the TopVia2 of each crossing, numbered from 1.
    pub fn sections(&self, probe_x: i32, heating: &Heating) -> Vec<Section> {
        let mut sections = vec![route::section(
            "bar",
            route::across_horizontal(Conductor::TopMetal1, self.rect, probe_x),
            heating,
        )];
        for (index, crossing) in self.crossings.iter().enumerate() {
            sections.push(route::section(
                &format!("TopVia2 {}", index + 1),
                route::cuts_probe(Conductor::TopVia2, crossing.region),
                heating,
            ));
        }
        sections
    }
}
