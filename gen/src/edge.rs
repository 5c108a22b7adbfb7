use crate::error::{GenError, Result};
use crate::geom::{fmt_um, union_area, Nm, Rect};
use crate::layout::Layout;
use crate::tech::Tech;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Edge {
    Bottom,
    Top,
}

impl Edge {
    pub fn name(&self) -> &'static str {
        match self {
            Edge::Bottom => "bottom",
            Edge::Top => "top",
        }
    }
}

/// How much of a strip along an edge one layer covers.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Cover {
    Empty,
    Part,
    Full,
}

/// The strips of the given depth inside and outside the cell along an edge.
pub fn strips(layout: &Layout, edge: Edge, depth: Nm) -> (Rect, Rect) {
    let (w, h) = (layout.width, layout.height);
    match edge {
        Edge::Bottom => (Rect::new(0, 0, w, depth), Rect::new(0, -depth, w, 0)),
        Edge::Top => (Rect::new(0, h - depth, w, h), Rect::new(0, h, w, h + depth)),
    }
}

pub fn cover(layout: &Layout, layer: &str, strip: &Rect) -> Cover {
    let clipped: Vec<Rect> = layout
        .shapes
        .iter()
        .filter(|s| s.layer.key() == layer && s.rect.overlaps(strip))
        .map(|s| Rect::new(s.rect.x0.max(strip.x0), s.rect.y0.max(strip.y0), s.rect.x1.min(strip.x1), s.rect.y1.min(strip.y1)))
        .collect();
    match union_area(&clipped) {
        0 => Cover::Empty,
        a if a == strip.area() => Cover::Full,
        _ => Cover::Part,
    }
}

/// The depth of the strip a layer is judged on: half its space rule, or one grid step for a
/// band without a space rule (a marker).
pub fn depth(tech: &Tech, layer: &str) -> Nm {
    tech.edge_clearance(layer).unwrap_or(tech.grid())
}

/// Every layer of the edge rule, with whether it is a band at this edge.
pub fn layers(tech: &Tech, edge: Edge) -> Vec<(String, bool)> {
    let bands = match edge {
        Edge::Bottom => &tech.edges.bottom_bands,
        Edge::Top => &tech.edges.top_bands,
    };
    let mut out: Vec<(String, bool)> = tech.edges.space.keys().map(|l| (l.clone(), bands.contains(l))).collect();
    for band in bands {
        if !out.iter().any(|(l, _)| l == band) {
            out.push((band.clone(), true));
        }
    }
    out
}

/// A band covers the inside strip of its edge over the full width, and the outside strip fully
/// or not at all. Any other layer keeps half its space rule from the edge on both sides.
pub fn check(tech: &Tech, layout: &Layout) -> Result<()> {
    for edge in [Edge::Bottom, Edge::Top] {
        for (layer, band) in layers(tech, edge) {
            let d = depth(tech, &layer);
            let (inside, outside) = strips(layout, edge, d);
            let (within, beyond) = (cover(layout, &layer, &inside), cover(layout, &layer, &outside));
            let fault = if band {
                if within != Cover::Full {
                    Some(format!("is a band of the {} edge but does not cover the full width within {} of it", edge.name(), fmt_um(d)))
                } else if beyond == Cover::Part {
                    Some(format!("reaches past the {} edge over part of the width", edge.name()))
                } else {
                    None
                }
            } else if within != Cover::Empty || beyond != Cover::Empty {
                let rule = tech.edges.space.get(&layer).map(|(r, _)| r.as_str()).unwrap_or("");
                Some(format!("comes within {} of the {} edge (half of {rule})", fmt_um(d), edge.name()))
            } else {
                None
            };
            if let Some(message) = fault {
                return Err(GenError::new(&layout.name, format!("layer {layer}"), message));
            }
        }
    }
    Ok(())
}
