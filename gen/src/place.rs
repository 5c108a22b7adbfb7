use crate::error::{GenError, Result};
use crate::geom::{snap_down, snap_up, Nm};
use crate::symbolic::{CellSpec, Device, Zone};
use crate::tech::Tech;

#[derive(Clone, Debug)]
pub struct Finger {
    pub device: usize,
    pub index: u32,
    pub left: String,
    pub right: String,
}

/// Device columns placed in x, with the orientation of every finger.
#[derive(Clone, Debug)]
pub struct Placement {
    pub width: Nm,
    /// Gate centre of each column.
    pub gate_x: Vec<Nm>,
    /// Per band (0 lower, 1 upper), the finger in each column.
    pub bands: [Vec<Option<Finger>>; 2],
    /// Per band, whether column c and c + 1 share one diffusion.
    pub shared: [Vec<bool>; 2],
    /// Widest gate of each column, which sets its contact positions in both bands.
    pub column_l: Vec<Nm>,
}

impl Placement {
    pub fn columns(&self) -> usize {
        self.gate_x.len()
    }
}

/// Width of an island tie's Activ, and how far the island NWell reaches right of the last island P+ Activ.
pub fn island_tie_width(tech: &Tech) -> Nm {
    tech.r("Cnt.a") + 2 * tech.r("Cnt.c")
}

pub fn island_right_extension(tech: &Tech) -> Nm {
    tech.r("NW.c1.dig").max(tech.r("Act.b") + island_tie_width(tech) + tech.r("NW.e1.dig"))
}

fn left_margin(tech: &Tech, zone: Zone) -> Nm {
    match zone {
        Zone::N | Zone::P => tech.side_margin,
        Zone::Island => tech.island_side_clearance + tech.r("NW.c1.dig"),
    }
}

fn right_margin(tech: &Tech, zone: Zone) -> Nm {
    match zone {
        Zone::N | Zone::P => tech.side_margin,
        Zone::Island => tech.island_side_clearance + island_right_extension(tech),
    }
}

/// Activ to Activ space, across the well gap, between an island PMOS and a VDD PMOS whose
/// full-height NWell section keeps NW.b1 from the island; left zone first.
fn well_gap(tech: &Tech, left: Zone, right: Zone) -> Option<Nm> {
    let section = tech.r("NW.c1.dig");
    match (left, right) {
        (Zone::Island, Zone::P) => Some(island_right_extension(tech) + tech.r("NW.b1") + section),
        (Zone::P, Zone::Island) => Some(section + tech.r("NW.b1") + tech.r("NW.c1.dig")),
        _ => None,
    }
}

/// Activ to Activ space between two islands on different nets, left then right.
fn island_gap(tech: &Tech) -> Nm {
    island_right_extension(tech) + tech.r("NW.b1") + tech.r("NW.c1.dig")
}

/// Activ to Activ space between the ends of two diffusions, left then right.
fn activ_space(tech: &Tech, left: &Device, right: &Device) -> Nm {
    match (left.zone, right.zone) {
        (Zone::N, Zone::Island) => tech.r("NW.d1.dig") + tech.r("NW.c1.dig"),
        (Zone::Island, Zone::N) => island_right_extension(tech) + tech.r("NW.d1.dig"),
        (Zone::Island, Zone::Island) if left.body != right.body => island_gap(tech),
        _ => tech.r("Act.b"),
    }
}

/// Whether the boundary between two neighbouring fingers of different devices puts a drain of
/// a device that keeps its drains to itself into the shared diffusion.
fn shares_own_drain(spec: &CellSpec, left: (usize, &str), right: (usize, &str)) -> Option<usize> {
    [left, right].into_iter().find(|&(d, net)| spec.devices[d].own_drains && spec.devices[d].drain == net).map(|(d, _)| d)
}

fn nets_of(spec: &CellSpec, device: usize, finger: u32, flipped: bool) -> (String, String) {
    let d = &spec.devices[device];
    if (finger as usize + flipped as usize) % 2 == 0 {
        (d.source.clone(), d.drain.clone())
    } else {
        (d.drain.clone(), d.source.clone())
    }
}

pub fn place(tech: &Tech, spec: &CellSpec) -> Result<Placement> {
    let err = |item: &str, message: String| GenError::new(&spec.name, item, message);
    let columns = spec.columns.len();

    // BANDS
    let mut occupant: [Vec<Option<(usize, u32)>>; 2] = [vec![None; columns], vec![None; columns]];
    let mut count = vec![0u32; spec.devices.len()];
    for (c, column) in spec.columns.iter().enumerate() {
        for &d in column {
            occupant[spec.devices[d].zone.band() as usize][c] = Some((d, count[d]));
            count[d] += 1;
        }
    }
    for body in spec.island_bodies() {
        let island_columns: Vec<usize> = (0..columns)
            .filter(|&c| matches!(occupant[0][c], Some((d, _)) if spec.devices[d].zone == Zone::Island && spec.devices[d].body == body))
            .collect();
        if island_columns.windows(2).any(|w| w[1] != w[0] + 1) {
            return Err(err("placement", format!("the devices of the island on {body} must sit in consecutive columns")));
        }
    }

    // SHARING AND ORIENTATION
    let mut candidates: Vec<(usize, usize)> = Vec::new();
    for band in 0..2 {
        for c in 0..columns.saturating_sub(1) {
            if let (Some((a, _)), Some((b, _))) = (occupant[band][c], occupant[band][c + 1]) {
                let (da, db) = (&spec.devices[a], &spec.devices[b]);
                let alike = da.zone == db.zone && da.body == db.body && da.finger_w() == db.finger_w() && da.split == db.split;
                if a != b && spec.share.contains(&(a.min(b), a.max(b))) && alike {
                    candidates.push((band, c));
                }
            }
        }
    }
    for &(band, c) in &candidates {
        let (a, b) = (occupant[band][c].unwrap().0, occupant[band][c + 1].unwrap().0);
        let (da, db) = (&spec.devices[a], &spec.devices[b]);
        let common: Vec<&String> = [&da.drain, &da.source].into_iter().filter(|n| **n == db.drain || **n == db.source).collect();
        let own = |n: &String| (da.own_drains && *n == da.drain) || (db.own_drains && *n == db.drain);
        if !common.is_empty() && common.iter().all(|n| own(n)) {
            let d = if da.own_drains { da } else { db };
            return Err(err("placement share", format!("{} and {} meet only on a drain of {}, whose drains stay its own", da.name, db.name, d.name)));
        }
    }
    let mut flexible: Vec<usize> = Vec::new();
    for &(band, c) in &candidates {
        for cc in [c, c + 1] {
            let d = occupant[band][cc].unwrap().0;
            if !flexible.contains(&d) {
                flexible.push(d);
            }
        }
    }
    flexible.sort_unstable();
    if flexible.len() > 16 {
        return Err(err("placement share", "more than 16 devices take part in sharing".into()));
    }
    // Orientations that would put an own drain into a shared diffusion are never chosen.
    let mut best: Option<(usize, u32)> = None;
    for mask in 0u32..(1u32 << flexible.len()) {
        let flip = |d: usize| flexible.iter().position(|&f| f == d).map(|i| mask >> i & 1 == 1).unwrap_or(false);
        let mut satisfied = 0;
        let mut own_drain = None;
        for &(band, c) in &candidates {
            let (a, fa) = occupant[band][c].unwrap();
            let (b, fb) = occupant[band][c + 1].unwrap();
            let (left, right) = (nets_of(spec, a, fa, flip(a)).1, nets_of(spec, b, fb, flip(b)).0);
            if left == right {
                satisfied += 1;
                own_drain = own_drain.or(shares_own_drain(spec, (a, &left), (b, &right)));
            }
        }
        if own_drain.is_some() {
            continue;
        }
        if best.map_or(true, |(n, _)| satisfied > n) {
            best = Some((satisfied, mask));
        }
    }
    let mask = best.map_or(0, |(_, m)| m);
    let flipped: Vec<bool> = (0..spec.devices.len())
        .map(|d| flexible.iter().position(|&f| f == d).map(|i| mask >> i & 1 == 1).unwrap_or(false))
        .collect();

    let mut bands: [Vec<Option<Finger>>; 2] = [vec![None; columns], vec![None; columns]];
    for band in 0..2 {
        for c in 0..columns {
            if let Some((d, f)) = occupant[band][c] {
                let (left, right) = nets_of(spec, d, f, flipped[d]);
                bands[band][c] = Some(Finger { device: d, index: f, left, right });
            }
        }
    }
    let mut shared: [Vec<bool>; 2] = [vec![false; columns], vec![false; columns]];
    for band in 0..2 {
        for c in 0..columns.saturating_sub(1) {
            if let (Some(a), Some(b)) = (&bands[band][c], &bands[band][c + 1]) {
                let same = a.device == b.device;
                let allowed = candidates.iter().any(|&(bb, cc)| bb == band && cc == c);
                shared[band][c] = same || (allowed && a.right == b.left);
                if !same && shared[band][c] {
                    if let Some(d) = shares_own_drain(spec, (a.device, &a.right), (b.device, &b.left)) {
                        return Err(err("placement share", format!("would share a drain diffusion of {}, whose drains stay its own", spec.devices[d].name)));
                    }
                }
            }
        }
    }

    // COLUMN POSITIONS
    let end = tech.r("Cnt.c") + tech.r("Cnt.a") + tech.r("Cnt.f");
    let shared_gap = 2 * tech.r("Cnt.f") + tech.r("Cnt.a");
    let pad = tech.r("Cnt.a") + 2 * tech.r("M1.c1");
    let column_l = |c: usize| -> Nm {
        [0, 1].iter().filter_map(|&b| bands[b][c].as_ref().map(|f| spec.devices[f.device].l)).max().unwrap_or(0)
    };
    let mut gate_x: Vec<Nm> = vec![0; columns];
    for c in 0..columns {
        let mut x: Nm = 0;
        if c > 0 {
            let poly = (column_l(c - 1) + column_l(c)) / 2 + tech.r("Gat.b1");
            x = x.max(gate_x[c - 1] + poly.max(pad + tech.r("M1.b")));
        }
        for band in 0..2 {
            let Some(finger) = &bands[band][c] else { continue };
            let device = &spec.devices[finger.device];
            x = x.max(left_margin(tech, device.zone) + end + column_l(c) / 2);
            // Island and VDD PMOS sit in different bands, so their gap is kept across bands.
            for p in 0..c {
                let Some(other) = &bands[1 - band][p] else { continue };
                let before = &spec.devices[other.device];
                if let Some(gap) = well_gap(tech, before.zone, device.zone) {
                    x = x.max(gate_x[p] + column_l(p) / 2 + end + gap + end + column_l(c) / 2);
                }
            }
            if let Some(p) = (0..c).rev().find(|&p| bands[band][p].is_some()) {
                let before = &spec.devices[bands[band][p].as_ref().unwrap().device];
                x = x.max(if p + 1 == c && shared[band][p] {
                    gate_x[p] + column_l(p) / 2 + shared_gap + column_l(c) / 2
                } else {
                    gate_x[p] + column_l(p) / 2 + end + activ_space(tech, before, device) + end + column_l(c) / 2
                });
            }
            // Islands on different nets keep their gap across the devices between them.
            if device.zone == Zone::Island {
                for p in 0..c {
                    let Some(other) = &bands[band][p] else { continue };
                    let before = &spec.devices[other.device];
                    if before.zone == Zone::Island && before.body != device.body {
                        x = x.max(gate_x[p] + column_l(p) / 2 + end + island_gap(tech) + end + column_l(c) / 2);
                    }
                }
            }
        }
        gate_x[c] = x;
    }
    let mut used: Nm = 0;
    for band in 0..2 {
        for c in 0..columns {
            if let Some(finger) = &bands[band][c] {
                let device = &spec.devices[finger.device];
                used = used.max(gate_x[c] + column_l(c) / 2 + end + right_margin(tech, device.zone));
            }
        }
    }

    // WIDTH
    let least = snap_up(used.max(tech.site_width), tech.site_width);
    let width = match spec.sites {
        Some(sites) => {
            let given = sites as Nm * tech.site_width;
            if given < least {
                return Err(err(
                    "cell",
                    format!("needs {} sites, but the symbolic file gives {sites}", least / tech.site_width),
                ));
            }
            given
        }
        None => least,
    };
    let shift = snap_down((width - used) / 2, tech.grid());
    for x in gate_x.iter_mut() {
        *x += shift;
    }
    let column_l = (0..columns).map(column_l).collect();
    Ok(Placement { width, gate_x, bands, shared, column_l })
}
