use crate::error::{GenError, Result};
use crate::geom::{snap_down, snap_up, Nm, Rect};
use crate::layout::{Layer, Shape};
use crate::place::{island_tie_width, Placement};
use crate::symbolic::{CellSpec, Device, TieKind, Zone};
use crate::tech::Tech;

/// A piece of Metal1 that the router may connect to.
#[derive(Clone, Debug, PartialEq)]
pub struct Terminal {
    pub net: String,
    pub rect: Rect,
}

#[derive(Clone, Debug, Default)]
pub struct Drawn {
    pub shapes: Vec<Shape>,
    pub terminals: Vec<Terminal>,
    pub islands: Vec<Rect>,
    pub psd_band: bool,
    /// Full-height VDD NWell sections over the VDD PMOS of an island cell, and where their pSD
    /// ends below the sections' own well ties.
    pub sections: Vec<Rect>,
    pub section_psd_top: Nm,
}


/// Activ range in y of one finger of the given width in its zone.
pub fn activ_y(tech: &Tech, spec: &CellSpec, device: &Device) -> Result<(Nm, Nm)> {
    let w = device.finger_w();
    let item = format!("device {}", device.name);
    // A device of a split column keeps Cnt.e from its gate contact on the track beside the gate track.
    let contact = tech.r("Cnt.a") / 2 + tech.r("Cnt.e");
    let (bottom, top, least, most) = match device.zone {
        Zone::N => {
            let mut top = tech.nmos_gate_top();
            if device.split {
                top = top.min(tech.track_y(tech.gate_track - 1) - contact);
            }
            (top - w, top, tech.nmos_zone.0, top)
        }
        Zone::P => {
            let mut bottom = tech.pmos_gate_bottom();
            if device.split {
                bottom = bottom.max(tech.track_y(tech.gate_track + 1) + contact);
            }
            let vdd = tech.rail("VDD").unwrap();
            let ceiling = tech.pmos_zone.1.min(vdd.y - vdd.width / 2 - tech.r("M1.b") + tech.r("Cnt.c") - tech.r("M1.c1"));
            (bottom, bottom + w, bottom, ceiling)
        }
        Zone::Island => {
            let top = tech.island_top_max - tech.r("NW.c1.dig");
            let floor = snap_up(tech.r("NW.b") / 2, tech.grid()) + tech.r("NW.c1.dig");
            (top - w, top, floor, top)
        }
    };
    if bottom < least || top > most {
        return Err(GenError::new(
            &spec.name,
            item,
            format!(
                "W per finger {} um does not fit zone {} (at most {} um)",
                crate::geom::fmt_um(w),
                device.zone.name(),
                crate::geom::fmt_um(most - least)
            ),
        ));
    }
    Ok((bottom, top))
}

struct Column {
    x0: Nm,
    net: String,
}

/// Contacts, strap and rail connection of one source/drain column.
fn contact_column(
    tech: &Tech,
    spec: &CellSpec,
    drawn: &mut Drawn,
    zone: Zone,
    column: &Column,
    activ: (Nm, Nm),
    owner: &str,
) -> Result<()> {
    let (cnt, space, enclose, endcap) = (tech.r("Cnt.a"), tech.r("Cnt.b"), tech.r("Cnt.c"), tech.r("M1.c1"));
    let mut lo = activ.0 + enclose;
    let mut hi = activ.1 - enclose;
    for rail in &tech.rails {
        if rail.net == column.net {
            continue;
        }
        let (bottom, top) = (rail.y - rail.width / 2, rail.y + rail.width / 2);
        if rail.y < activ.0 {
            lo = lo.max(top + tech.r("M1.b") + endcap);
        } else if rail.y > activ.1 {
            hi = hi.min(bottom - tech.r("M1.b") - endcap);
        }
    }
    let length = hi - lo;
    if length < cnt {
        return Err(GenError::new(&spec.name, owner, "a source/drain column has no room for a contact"));
    }
    let count = (length - cnt) / (cnt + space) + 1;
    let span = cnt + (count - 1) * (cnt + space);
    let start = lo + snap_down((length - span) / 2, tech.grid());
    for i in 0..count {
        let y = start + i * (cnt + space);
        drawn.shapes.push(Shape::new(Layer::Cont, Rect::new(column.x0, y, column.x0 + cnt, y + cnt), None));
    }
    let mut strap = Rect::new(column.x0, start - endcap, column.x0 + cnt, start + span + endcap);
    let rail_net = match zone {
        Zone::N => Some("VSS"),
        Zone::P => Some("VDD"),
        Zone::Island => None,
    };
    // A supply other than the zone's own rail reaches its rail through the router.
    if Some(column.net.as_str()) == rail_net {
        let rail = tech.rail(&column.net).unwrap();
        strap = if rail.y < strap.y0 { Rect::new(strap.x0, rail.y, strap.x1, strap.y1) } else { Rect::new(strap.x0, strap.y0, strap.x1, rail.y) };
        drawn.shapes.push(Shape::new(Layer::Metal1, strap, Some(&column.net)));
    } else {
        drawn.shapes.push(Shape::new(Layer::Metal1, strap, Some(&column.net)));
        drawn.terminals.push(Terminal { net: column.net.clone(), rect: strap });
    }
    Ok(())
}

pub fn draw_devices(tech: &Tech, spec: &CellSpec, placement: &Placement) -> Result<Drawn> {
    let mut drawn = Drawn::default();
    let end = tech.r("Cnt.c") + tech.r("Cnt.a") + tech.r("Cnt.f");
    let (cnt, gat_c) = (tech.r("Cnt.a"), tech.r("Gat.c"));
    let columns = placement.columns();
    let mut island_activ: Vec<(Rect, String)> = Vec::new();
    let mut pmos_activ: Vec<(Rect, String)> = Vec::new();

    // DIFFUSION RUNS
    for band in 0..2 {
        let mut c = 0;
        while c < columns {
            let Some(first) = &placement.bands[band][c] else {
                c += 1;
                continue;
            };
            let start = c;
            while c + 1 < columns && placement.shared[band][c] {
                c += 1;
            }
            let stop = c;
            c += 1;
            let device = &spec.devices[first.device];
            let owner = format!("device {}", device.name);
            let y = activ_y(tech, spec, device)?;
            // Slots follow the widest gate of each column, so that both bands keep their contacts in one line.
            let l_at = |k: usize| placement.column_l[k];
            let gate_left = |k: usize| placement.gate_x[k] - l_at(k) / 2;
            let gate_right = |k: usize| placement.gate_x[k] - l_at(k) / 2 + l_at(k);
            let activ = Rect::new(gate_left(start) - end, y.0, gate_right(stop) + end, y.1);
            drawn.shapes.push(Shape::new(Layer::Activ, activ, None));
            if device.zone == Zone::Island {
                island_activ.push((activ, device.body.clone()));
                let psd = activ.grow_xy(tech.r("pSD.c"), tech.r("pSD.i1"));
                drawn.shapes.push(Shape::new(Layer::PSD, psd, None));
            }
            if device.zone == Zone::P {
                drawn.psd_band = true;
                pmos_activ.push((activ, owner.clone()));
            }

            let mut slots = vec![Column { x0: gate_left(start) - tech.r("Cnt.f") - cnt, net: first.left.clone() }];
            for k in start..stop {
                let gap = gate_left(k + 1) - gate_right(k);
                let net = placement.bands[band][k].as_ref().unwrap().right.clone();
                slots.push(Column { x0: gate_right(k) + snap_down((gap - cnt) / 2, tech.grid()), net });
            }
            let last = placement.bands[band][stop].as_ref().unwrap();
            slots.push(Column { x0: gate_right(stop) + tech.r("Cnt.f"), net: last.right.clone() });
            for slot in &slots {
                contact_column(tech, spec, &mut drawn, device.zone, slot, y, &owner)?;
            }
        }
    }

    // GATES
    let half = cnt / 2 + tech.r("Cnt.d");
    for c in 0..columns {
        let lower = placement.bands[0][c].as_ref().map(|f| &spec.devices[f.device]);
        let upper = placement.bands[1][c].as_ref().map(|f| &spec.devices[f.device]);
        let x = placement.gate_x[c];
        let poly = |l: Nm, y0: Nm, y1: Nm| Shape::new(Layer::GatPoly, Rect::new(x - l / 2, y0, x - l / 2 + l, y1), None);
        // One contact for each gate net of the column, with its track.
        let mut contacts: Vec<(String, i64)> = Vec::new();
        match (lower, upper) {
            (Some(n), Some(p)) if n.gate == p.gate => {
                let (yn, yp) = (activ_y(tech, spec, n)?, activ_y(tech, spec, p)?);
                drawn.shapes.push(poly(n.l, yn.0 - gat_c, yn.1 + gat_c));
                drawn.shapes.push(poly(p.l, yp.0 - gat_c, yp.1 + gat_c));
                drawn.shapes.push(poly(n.l.min(p.l), yn.1 + gat_c, yp.0 - gat_c));
                contacts.push((n.gate.clone(), tech.gate_track));
            }
            (Some(n), Some(p)) => {
                let (yn, yp) = (activ_y(tech, spec, n)?, activ_y(tech, spec, p)?);
                let (tn, tp) = (tech.track_y(tech.gate_track - 1), tech.track_y(tech.gate_track + 1));
                drawn.shapes.push(poly(n.l, yn.0 - gat_c, (tn + half).max(yn.1 + gat_c)));
                drawn.shapes.push(poly(p.l, (tp - half).min(yp.0 - gat_c), yp.1 + gat_c));
                contacts.push((n.gate.clone(), tech.gate_track - 1));
                contacts.push((p.gate.clone(), tech.gate_track + 1));
            }
            (Some(d), None) | (None, Some(d)) => {
                let track = if d.zone == Zone::Island {
                    tech.island_gate_track
                } else if d.split {
                    tech.gate_track + if d.zone == Zone::P { 1 } else { -1 }
                } else {
                    tech.gate_track
                };
                let yt = tech.track_y(track);
                let y = activ_y(tech, spec, d)?;
                let (y0, y1) = if d.zone == Zone::P { ((yt - half).min(y.0 - gat_c), y.1 + gat_c) } else { (y.0 - gat_c, (yt + half).max(y.1 + gat_c)) };
                drawn.shapes.push(poly(d.l, y0, y1));
                contacts.push((d.gate.clone(), track));
            }
            (None, None) => continue,
        }
        for (net, track) in contacts {
            let yt = tech.track_y(track);
            let contact = Rect::centred(x, yt, cnt, cnt);
            for d in [lower, upper].into_iter().flatten() {
                let y = activ_y(tech, spec, d)?;
                let clear = if y.1 <= contact.y0 { contact.y0 - y.1 } else { y.0 - contact.y1 };
                if clear < tech.r("Cnt.e") {
                    return Err(GenError::new(&spec.name, format!("device {}", d.name), "its gate contact comes within Cnt.e of the Activ"));
                }
            }
            drawn.shapes.push(Shape::new(Layer::Cont, contact, None));
            let pad = Rect::centred(x, yt, cnt + 2 * tech.r("M1.c1"), tech.m1_wire);
            drawn.shapes.push(Shape::new(Layer::Metal1, pad, Some(&net)));
            drawn.terminals.push(Terminal { net, rect: pad });
        }
    }

    // ISLAND WELLS AND TIES
    let mut bodies: Vec<&String> = island_activ.iter().map(|(_, b)| b).collect();
    bodies.sort();
    bodies.dedup();
    for body in bodies {
        let mine: Vec<Rect> = island_activ.iter().filter(|(_, b)| b == body).map(|(r, _)| *r).collect();
        let well = island(tech, spec, &mut drawn, &mine, body, placement.width)?;
        drawn.islands.push(well);
    }
    if !drawn.islands.is_empty() {
        let activ: Vec<Rect> = pmos_activ.iter().map(|(r, _)| *r).collect();
        drawn.sections = sections(tech, &spec.name, placement.width, &activ, &drawn.islands)?;
        section_ties(tech, spec, &mut drawn, &pmos_activ)?;
        islands_apart(tech, &spec.name, &drawn.islands)?;
    }
    Ok(drawn)
}

/// Islands on different nets keep NW.b1 from each other.
pub fn islands_apart(tech: &Tech, cell: &str, islands: &[Rect]) -> Result<()> {
    for (i, a) in islands.iter().enumerate() {
        for b in &islands[i + 1..] {
            if !a.spaced(b, tech.r("NW.b1")) {
                return Err(GenError::new(cell, "island", "two islands come within NW.b1 of each other"));
            }
        }
    }
    Ok(())
}

/// The NWell of one island over its P+ Activ, with its N+ tie on the island's own net right of them.
fn island(tech: &Tech, spec: &CellSpec, drawn: &mut Drawn, island_activ: &[Rect], body: &str, width: Nm) -> Result<Rect> {
    let right = island_activ.iter().map(|r| r.x1).max().unwrap();
    let activ = island_activ.iter().fold(island_activ[0], |a, r| a.bbox(r));
    let tie_w = island_tie_width(tech);
    let tie_h = snap_up(tech.area_rule("Act.d") as Nm / tie_w + 1, tech.grid()).max(activ.height());
    let tie = Rect::new(right + tech.r("Act.b"), activ.y1 - tie_h, right + tech.r("Act.b") + tie_w, activ.y1);
    drawn.shapes.push(Shape::new(Layer::Activ, tie, None));
    let column = Column { x0: tie.x0 + tech.r("Cnt.c"), net: body.to_string() };
    contact_column(tech, spec, drawn, Zone::Island, &column, (tie.y0, tie.y1), &format!("island tie on {body}"))?;
    let c1 = tech.r("NW.c1.dig");
    let e1 = tech.r("NW.e1.dig");
    let well = Rect::new(
        (activ.x0 - c1).min(tie.x0 - e1),
        (activ.y0 - c1).min(tie.y0 - e1),
        (activ.x1 + c1).max(tie.x1 + e1),
        (activ.y1 + c1).max(tie.y1 + e1),
    );
    if well.x0 < tech.island_side_clearance
        || well.x1 > width - tech.island_side_clearance
        || well.y1 > tech.island_top_max
        || well.width() < tech.r("NW.a")
    {
        return Err(GenError::new(&spec.name, format!("island on {body}"), "the NWell island breaks the template's island clearances"));
    }
    drawn.shapes.push(Shape::new(Layer::NWell, well, Some(body)));
    Ok(well)
}

/// An N+ tie under the VDD rail in each VDD NWell section of an island cell, so that the cell
/// ties its VDD PMOS bodies itself, as the island ties its own. The section's pSD stops pSD.d
/// below the tie, and every PMOS in it keeps pSD.c and pSD.i1 inside that.
fn section_ties(tech: &Tech, spec: &CellSpec, drawn: &mut Drawn, pmos_activ: &[(Rect, String)]) -> Result<()> {
    let (cnt, enclose) = (tech.r("Cnt.a"), tech.r("Cnt.c"));
    let tie_h = cnt + 2 * enclose;
    let tie_w = snap_up(tech.area_rule("Act.d") as Nm / tie_h + 1, 2 * tech.grid()).max(tie_h);
    let rail = tech.rail("VDD").unwrap();
    let mut psd_top = tech.psd_top;
    for section in drawn.sections.clone() {
        let x = snap_down((section.x0 + section.x1) / 2, tech.grid());
        let tie = Rect::centred(x, rail.y, tie_w, tie_h);
        drawn.shapes.push(Shape::new(Layer::Activ, tie, None));
        drawn.shapes.push(Shape::new(Layer::Cont, Rect::centred(x, rail.y, cnt, cnt), None));
        psd_top = psd_top.min(tie.y0 - tech.r("pSD.d"));
    }
    for (activ, owner) in pmos_activ {
        if activ.y1 + tech.r("pSD.c").max(tech.r("pSD.i1")) > psd_top {
            return Err(GenError::new(&spec.name, owner, "reaches too high for its NWell section's well tie (pSD.d and pSD.i1)"));
        }
    }
    drawn.section_psd_top = psd_top;
    Ok(())
}

/// The VDD NWell sections over the PMOS of an island cell: each Activ enclosed by NW.c1.dig,
/// full height from the NWell bottom, merged where two come within NW.b and run out to a side
/// edge where they come within NW.b of its strip. Each keeps NW.b1 from every island and is at
/// least NW.a wide.
pub fn sections(tech: &Tech, cell: &str, width: Nm, pmos_activ: &[Rect], islands: &[Rect]) -> Result<Vec<Rect>> {
    let c1 = tech.r("NW.c1.dig");
    let space = tech.r("NW.b");
    let mut spans: Vec<(Nm, Nm)> = pmos_activ.iter().map(|a| (a.x0 - c1, a.x1 + c1)).collect();
    spans.sort_unstable();
    let mut merged: Vec<(Nm, Nm)> = Vec::new();
    for (x0, x1) in spans {
        match merged.last_mut() {
            Some(last) if x0 - last.1 < space => last.1 = last.1.max(x1),
            _ => merged.push((x0, x1)),
        }
    }
    let strip = tech.side_nwell;
    let mut out = Vec::new();
    for (x0, x1) in merged {
        let x0 = if x0 - strip < space { 0 } else { x0 };
        let x1 = if width - strip - x1 < space { width } else { x1 };
        let section = Rect::new(x0, tech.nwell_bottom, x1, tech.height);
        if section.width() < tech.r("NW.a") {
            return Err(GenError::new(cell, "VDD NWell section", format!("is {} wide, under NW.a", crate::geom::fmt_um(section.width()))));
        }
        if islands.iter().any(|island| !section.spaced(island, tech.r("NW.b1"))) {
            return Err(GenError::new(cell, "VDD NWell section", "comes within NW.b1 of the island"));
        }
        out.push(section);
    }
    Ok(out)
}

/// The N+ tie under the VDD rail and the P+ tie at the VSS rail of a tap cell.
pub fn draw_ties(tech: &Tech, spec: &CellSpec, width: Nm) -> Result<Drawn> {
    let mut drawn = Drawn::default();
    let grid = tech.grid();
    let (cnt, enclose) = (tech.r("Cnt.a"), tech.r("Cnt.c"));
    let tie_w = cnt + 2 * enclose;
    let tie_h = snap_up(tech.area_rule("Act.d") as Nm / tie_w + 1, grid);
    let x = (tech.tap_tie.0 + tech.tap_tie.1) / 2;
    for tie in &spec.ties {
        let item = match tie.kind {
            TieKind::Ntap => "tie ntap",
            TieKind::Ptap => "tie ptap",
        };
        if x - tie_w / 2 < tech.side_margin || x + tie_w / 2 > width - tech.side_margin {
            return Err(GenError::new(&spec.name, item, "the cell is too narrow for the tie's side margins"));
        }
        match tie.kind {
            TieKind::Ntap => {
                let rail = tech.rail("VDD").unwrap();
                let activ = Rect::centred(x, rail.y, tie_w, tie_h);
                if tech.height - activ.y1 < tech.r("NW.e1.dig") {
                    return Err(GenError::new(&spec.name, item, "the NWell does not enclose the tie by NW.e1.dig"));
                }
                drawn.shapes.push(Shape::new(Layer::Activ, activ, None));
                drawn.shapes.push(Shape::new(Layer::Cont, Rect::centred(x, rail.y, cnt, cnt), None));
            }
            TieKind::Ptap => {
                // Keep the tie's pSD half of pSD.b from the row edge, where the mirrored row's tap meets it,
                // and pSD.j1 from NMOS gates of that row.
                let rail = tech.rail("VSS").unwrap();
                let psd_bottom = snap_up(tech.r("pSD.b") / 2, grid).max(tech.r("pSD.j1") - tech.nmos_zone.0);
                let bottom = psd_bottom + tech.r("pSD.c1");
                let activ = Rect::new(x - tie_w / 2, bottom, x - tie_w / 2 + tie_w, bottom + tie_h);
                if tech.nwell_bottom - activ.y1 < tech.r("NW.f1.dig") {
                    return Err(GenError::new(&spec.name, item, "the tie comes within NW.f1.dig of the NWell"));
                }
                let contact = Rect::new(x - cnt / 2, bottom + enclose, x - cnt / 2 + cnt, bottom + enclose + cnt);
                let psd_h = tie_h + 2 * tech.r("pSD.c1");
                let need = (tech.area_rule("pSD.k") / psd_h as i128) as Nm + 1;
                let psd_w = snap_up(need.max(tech.r("pSD.a")).max(tie_w + 2 * tech.r("pSD.c1")), 2 * grid);
                drawn.shapes.push(Shape::new(Layer::Activ, activ, None));
                drawn.shapes.push(Shape::new(Layer::Cont, contact, None));
                drawn.shapes.push(Shape::new(Layer::PSD, Rect::new(x - psd_w / 2, psd_bottom, x + psd_w / 2, psd_bottom + psd_h), None));
                let tab = Rect::new(contact.x0, rail.y, contact.x1, contact.y1 + tech.r("M1.c1"));
                drawn.shapes.push(Shape::new(Layer::Metal1, tab, Some("VSS")));
            }
        }
    }
    Ok(drawn)
}
