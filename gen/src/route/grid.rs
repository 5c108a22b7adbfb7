use crate::geom::{Nm, Rect};
use crate::layout::Layer;
use crate::tech::Tech;

pub const M1: usize = 0;
pub const M2: usize = 1;

pub type Piece = (Layer, Rect);

/// A row of the routing grid: a Metal1 signal track, or the Metal2 row where a rail net's Via1
/// lands, with the rail it widens.
#[derive(Clone, Debug)]
pub struct Row {
    pub y: Nm,
    pub access: Option<Access>,
}

#[derive(Clone, Debug)]
pub struct Access {
    pub net: String,
    pub rail_y: Nm,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Node {
    pub layer: usize,
    pub yi: usize,
    pub xi: usize,
}

/// x positions are the Metal2 tracks plus every terminal's centre line; rows run bottom to top.
pub struct Grid {
    pub xs: Vec<Nm>,
    pub m2: Vec<bool>,
    pub rows: Vec<Row>,
}

impl Grid {
    /// The grid of a cell: its Metal2 tracks and terminal centres, its signal tracks, and one
    /// access row for each rail net, kept half of V1.b inside the row edge.
    pub fn new(tech: &Tech, sizes: &Sizes, width: Nm, centres: &[Nm], rail_nets: &[String]) -> Grid {
        let m2_columns = tech.m2_columns(width);
        let mut xs: Vec<Nm> = m2_columns.clone();
        xs.extend_from_slice(centres);
        xs.sort_unstable();
        xs.dedup();
        let m2 = xs.iter().map(|x| m2_columns.contains(x)).collect();
        let mut rows: Vec<Row> = tech.signal_tracks().iter().map(|&t| Row { y: tech.track_y(t), access: None }).collect();
        let (low, high) = (sizes.edge_via + sizes.via_half, tech.height - sizes.edge_via - sizes.via_half);
        for net in rail_nets {
            let rail_y = tech.rail(net).map(|r| r.y).unwrap_or_default();
            rows.push(Row { y: rail_y.clamp(low, high), access: Some(Access { net: net.clone(), rail_y }) });
        }
        rows.sort_by_key(|r| r.y);
        Grid { xs, m2, rows }
    }

    pub fn y(&self, yi: usize) -> Nm {
        self.rows[yi].y
    }

    pub fn is_access(&self, node: Node) -> bool {
        self.rows[node.yi].access.is_some()
    }

    /// The access nodes of a rail net, one on each Metal2 track.
    pub fn access_nodes(&self, net: &str) -> Vec<Node> {
        let Some(yi) = self.rows.iter().position(|r| r.access.as_ref().map_or(false, |a| a.net == net)) else {
            return Vec::new();
        };
        (0..self.xs.len()).filter(|&xi| self.m2[xi]).map(|xi| Node { layer: M2, yi, xi }).collect()
    }

    /// Metal1 nodes of the signal tracks, bottom to top.
    pub fn track_rows(&self) -> impl Iterator<Item = (usize, Nm)> + '_ {
        self.rows.iter().enumerate().filter(|(_, r)| r.access.is_none()).map(|(i, r)| (i, r.y))
    }

    pub fn size(&self) -> usize {
        2 * self.rows.len() * self.xs.len()
    }

    pub fn id(&self, node: Node) -> usize {
        (node.layer * self.rows.len() + node.yi) * self.xs.len() + node.xi
    }

    pub fn exists(&self, node: Node) -> bool {
        match node.layer {
            M1 => !self.is_access(node),
            _ => self.m2[node.xi],
        }
    }

    pub fn neighbours(&self, node: Node) -> Vec<Node> {
        let mut out = Vec::new();
        match node.layer {
            M1 => {
                if node.xi > 0 {
                    out.push(Node { xi: node.xi - 1, ..node });
                }
                if node.xi + 1 < self.xs.len() {
                    out.push(Node { xi: node.xi + 1, ..node });
                }
                if let Some(yi) = (0..node.yi).rev().find(|&i| self.rows[i].access.is_none()) {
                    out.push(Node { yi, ..node });
                }
                if let Some(yi) = (node.yi + 1..self.rows.len()).find(|&i| self.rows[i].access.is_none()) {
                    out.push(Node { yi, ..node });
                }
                if self.m2[node.xi] {
                    out.push(Node { layer: M2, ..node });
                }
            }
            _ => {
                if node.yi > 0 {
                    out.push(Node { yi: node.yi - 1, ..node });
                }
                if node.yi + 1 < self.rows.len() {
                    out.push(Node { yi: node.yi + 1, ..node });
                }
                if !self.is_access(node) {
                    out.push(Node { layer: M1, ..node });
                    if let Some(xi) = (0..node.xi).rev().find(|&i| self.m2[i]) {
                        out.push(Node { xi, ..node });
                    }
                    if let Some(xi) = (node.xi + 1..self.xs.len()).find(|&i| self.m2[i]) {
                        out.push(Node { xi, ..node });
                    }
                }
            }
        }
        out
    }

    pub fn cost(&self, a: Node, b: Node) -> i64 {
        let dx = (self.xs[a.xi] - self.xs[b.xi]).abs();
        let dy = (self.y(a.yi) - self.y(b.yi)).abs();
        match (a.layer, b.layer) {
            (M1, M1) => dx + 2 * dy,
            (M2, M2) => 2 * dy + 3 * dx,
            _ => 400,
        }
    }
}

/// Sizes of the wires, pads and vias the router draws, and the spaces it keeps.
pub struct Sizes {
    pub m1_half: Nm,
    pub m1_vertical_half: Nm,
    pub m2_half: Nm,
    pub via_half: Nm,
    pub m1_pad: (Nm, Nm),
    pub m2_pad: (Nm, Nm),
    pub access_pad: (Nm, Nm),
    pub access_m1: (Nm, Nm),
    pub m1_space: Nm,
    pub m1_wide_space: Nm,
    pub m2_space: Nm,
    pub via_space: Nm,
    pub edge_m1: Nm,
    pub edge_m2: Nm,
    pub edge_via: Nm,
}

impl Sizes {
    pub fn new(tech: &Tech) -> Sizes {
        let via = tech.r("V1.a");
        Sizes {
            m1_half: tech.m1_wire / 2,
            m1_vertical_half: tech.r("Cnt.a") / 2,
            m2_half: tech.m2_wire / 2,
            via_half: via / 2,
            m1_pad: (via / 2 + tech.r("V1.c1"), tech.m1_wire / 2),
            m2_pad: (tech.m2_wire / 2, via / 2 + tech.r("M2.c1") + tech.r("M2.c")),
            // A landing at the row edge keeps its Metal2 and Via1 half their space rules inside,
            // so its ends take the narrow enclosures and its sides the endcap ones.
            access_pad: (via / 2 + tech.r("M2.c1"), via / 2 + tech.r("M2.c")),
            access_m1: (via / 2 + tech.r("V1.c1"), tech.r("V1.c")),
            m1_space: tech.r("M1.b"),
            m1_wide_space: tech.r("M1.e"),
            m2_space: tech.r("M2.b"),
            via_space: tech.r("V1.b"),
            edge_m1: tech.r("M1.b") / 2,
            edge_m2: tech.r("M2.b") / 2,
            edge_via: tech.edge_clearance("Via1").unwrap_or(tech.r("V1.b") / 2),
        }
    }
}

/// A Via1 with its pads, or at an access row the Via1, its Metal2 landing and the Metal1 that
/// joins it to the rail.
pub fn via_pieces(grid: &Grid, sizes: &Sizes, node: Node) -> Vec<Piece> {
    let (x, y) = (grid.xs[node.xi], grid.y(node.yi));
    let h = sizes.via_half;
    if let Some(access) = &grid.rows[node.yi].access {
        let (m1_half, m1_beyond) = sizes.access_m1;
        let (bottom, top) = ((y - h - m1_beyond).min(access.rail_y), (y + h + m1_beyond).max(access.rail_y));
        return vec![
            (Layer::Via1, Rect::new(x - h, y - h, x + h, y + h)),
            (Layer::Metal2, Rect::new(x - sizes.access_pad.0, y - sizes.access_pad.1, x + sizes.access_pad.0, y + sizes.access_pad.1)),
            (Layer::Metal1, Rect::new(x - m1_half, bottom, x + m1_half, top)),
        ];
    }
    vec![
        (Layer::Via1, Rect::new(x - h, y - h, x + h, y + h)),
        (Layer::Metal1, Rect::new(x - sizes.m1_pad.0, y - sizes.m1_pad.1, x + sizes.m1_pad.0, y + sizes.m1_pad.1)),
        (Layer::Metal2, Rect::new(x - sizes.m2_pad.0, y - sizes.m2_pad.1, x + sizes.m2_pad.0, y + sizes.m2_pad.1)),
    ]
}

/// The shapes an edge between two neighbouring nodes adds.
pub fn edge_pieces(grid: &Grid, sizes: &Sizes, a: Node, b: Node) -> Vec<Piece> {
    if a.layer != b.layer {
        let m2 = if a.layer == M2 { a } else { b };
        return via_pieces(grid, sizes, m2);
    }
    let (xa, ya) = (grid.xs[a.xi], grid.y(a.yi));
    let (xb, yb) = (grid.xs[b.xi], grid.y(b.yi));
    let (x0, x1, y0, y1) = (xa.min(xb), xa.max(xb), ya.min(yb), ya.max(yb));
    match a.layer {
        M1 if ya == yb => vec![(Layer::Metal1, Rect::new(x0 - sizes.m1_half, y0 - sizes.m1_half, x1 + sizes.m1_half, y1 + sizes.m1_half))],
        M1 => {
            let h = sizes.m1_vertical_half;
            vec![(Layer::Metal1, Rect::new(x0 - h, y0 - h, x1 + h, y1 + h))]
        }
        _ if ya == yb => {
            let h = sizes.m2_half;
            vec![(Layer::Metal2, Rect::new(x0 - h, y0 - h, x1 + h, y1 + h))]
        }
        _ => {
            // A wire ends flush at an access row, whose landing carries the endcap.
            let h = sizes.m2_half;
            let (low, high) = if ya < yb { (a, b) } else { (b, a) };
            let bottom = if grid.is_access(low) { y0 } else { y0 - h };
            let top = if grid.is_access(high) { y1 } else { y1 + h };
            vec![(Layer::Metal2, Rect::new(x0 - h, bottom, x1 + h, top))]
        }
    }
}
