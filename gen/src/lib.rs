pub mod draw;
pub mod error;
pub mod frame;
pub mod gds;
pub mod geom;
pub mod layout;
pub mod lef;
pub mod place;
pub mod route;
pub mod symbolic;
pub mod tech;

use error::{GenError, Result};
use geom::{pieces, union_area, Rect};
use layout::{CellClass, Label, Layer, Layout, PinView, Role, Shape};
use std::collections::BTreeSet;
use symbolic::CellSpec;
use tech::Tech;

/// Symbolic cell to finished layout: place, draw, frame, route, then the generator's own area check.
pub fn build(tech: &Tech, spec: &CellSpec) -> Result<Layout> {
    for net in &spec.internal_nets {
        if !spec.devices.iter().any(|d| [&d.drain, &d.gate, &d.source].contains(&net)) {
            return Err(GenError::new(&spec.name, format!("net {net}"), "is connected to no device"));
        }
    }
    let (width, drawn) = if spec.devices.is_empty() {
        let Some(sites) = spec.sites else {
            return Err(GenError::new(&spec.name, "cell", "a cell without devices must give its width in sites"));
        };
        let width = sites as geom::Nm * tech.site_width;
        (width, draw::draw_ties(tech, spec, width)?)
    } else {
        if !spec.ties.is_empty() {
            return Err(GenError::new(&spec.name, "tie", "ties beside devices are not supported yet"));
        }
        let placement = place::place(tech, spec)?;
        (placement.width, draw::draw_devices(tech, spec, &placement)?)
    };

    let wells = frame::WellPlan { island: drawn.island, psd_band: drawn.psd_band };
    let mut shapes = frame::frame(tech, width, &wells);
    shapes.extend(drawn.shapes);
    let pins: Vec<String> = spec.pins.iter().map(|p| p.name.clone()).collect();
    let rail_net = if spec.has_island() { Some("VDDL") } else { None };
    let request = route::Request { tech, cell: &spec.name, width, fixed: &shapes, terminals: &drawn.terminals, pins: &pins, rail_net };
    let routed = route::route(&request)?;
    shapes.extend(routed.shapes);

    check_areas(tech, &spec.name, &shapes)?;

    let mut labels = Vec::new();
    for rail in &tech.rails {
        labels.push(Label { text: rail.net.clone(), x: geom::snap_down(width / 2, tech.grid()), y: rail.y });
    }
    for pin in &spec.pins {
        let (x, y) = routed.access[&pin.name];
        labels.push(Label { text: pin.name.clone(), x, y });
    }
    let class = if !spec.ties.is_empty() {
        CellClass::WellTap
    } else if spec.devices.is_empty() {
        CellClass::Spacer
    } else {
        CellClass::Core
    };
    Ok(Layout {
        name: spec.name.clone(),
        width,
        height: tech.height,
        class,
        shapes,
        labels,
        pins: spec.pins.iter().map(|p| PinView { name: p.name.clone(), direction: p.direction }).collect(),
        supplies: tech.rails.iter().map(|r| r.net.clone()).collect(),
    })
}

/// Every joined piece of a net's Metal1 or Metal2 must meet the kit's minimum area.
fn check_areas(tech: &Tech, cell: &str, shapes: &[Shape]) -> Result<()> {
    let nets: BTreeSet<&str> = shapes.iter().filter_map(|s| s.net.as_deref()).collect();
    for (layer, rule) in [(Layer::Metal1, "M1.d"), (Layer::Metal2, "M2.d")] {
        for net in &nets {
            let rects: Vec<Rect> =
                shapes.iter().filter(|s| s.layer == layer && s.on_net(net) && s.role != Role::Rail).map(|s| s.rect).collect();
            let rails: Vec<Rect> =
                shapes.iter().filter(|s| s.layer == layer && s.on_net(net) && s.role == Role::Rail).map(|s| s.rect).collect();
            for group in pieces(&rects) {
                let piece: Vec<Rect> = group.iter().map(|&i| rects[i]).collect();
                if piece.iter().any(|r| rails.iter().any(|rail| rail.joins(r))) {
                    continue;
                }
                if union_area(&piece) < tech.area_rule(rule) {
                    return Err(GenError::new(cell, format!("net {net}"), format!("a {} piece is under {rule}", layer.key())));
                }
            }
        }
    }
    Ok(())
}
