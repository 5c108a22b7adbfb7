use crate::geom::{Nm, Rect};
use crate::layout::{Layer, Role, Shape};
use crate::tech::Tech;

/// Island extents of a cell, if it has one, and what it needs of VDD NWell and pSD.
pub struct WellPlan {
    pub islands: Vec<Rect>,
    pub psd_band: bool,
    pub sections: Vec<Rect>,
    pub section_psd_top: Nm,
}

/// Rails, VDD NWell, pSD band and the markers every cell of the template carries.
pub fn frame(tech: &Tech, width: Nm, wells: &WellPlan) -> Vec<Shape> {
    let height = tech.height;
    let mut shapes = Vec::new();

    // RAILS
    for rail in &tech.rails {
        let rect = Rect::new(0, rail.y - rail.width / 2, width, rail.y + rail.width / 2);
        let mut shape = Shape::new(Layer::Metal1, rect, Some(&rail.net));
        shape.role = Role::Rail;
        shapes.push(shape);
    }

    // VDD NWELL
    if wells.islands.is_empty() {
        shapes.push(Shape::new(Layer::NWell, Rect::new(0, tech.nwell_bottom, width, height), Some("VDD")));
    } else {
        let side = tech.side_nwell;
        shapes.push(Shape::new(Layer::NWell, Rect::new(0, tech.nwell_bottom, side, height), Some("VDD")));
        shapes.push(Shape::new(Layer::NWell, Rect::new(width - side, tech.nwell_bottom, width, height), Some("VDD")));
        shapes.push(Shape::new(Layer::NWell, Rect::new(0, tech.island_band_bottom, width, height), Some("VDD")));
        for section in &wells.sections {
            shapes.push(Shape::new(Layer::NWell, *section, Some("VDD")));
            shapes.push(Shape::new(Layer::PSD, Rect::new(section.x0, tech.psd_bottom, section.x1, wells.section_psd_top), None));
        }
    }
    if wells.psd_band && wells.islands.is_empty() {
        shapes.push(Shape::new(Layer::PSD, Rect::new(0, tech.psd_bottom, width, tech.psd_top), None));
    }

    // MARKERS
    let outline = Rect::new(0, 0, width, height);
    shapes.push(Shape::new(Layer::ThickGateOx, outline.grow(tech.thick_gate_grow), None));
    shapes.push(Shape::new(Layer::DigiBnd, outline, None));
    shapes.push(Shape::new(Layer::PrBoundary, outline, None));
    shapes
}
