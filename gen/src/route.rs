use crate::draw::Terminal;
use crate::error::{GenError, Result};
use crate::geom::{pieces, snap_up, union_area, Nm, Rect};
use crate::layout::{Layer, Role, Shape};
use crate::tech::Tech;
use std::cmp::Reverse;
use std::collections::{BTreeMap, BTreeSet, BinaryHeap};

const M1: usize = 0;
const M2: usize = 1;

/// The routing grid: x positions are the Metal2 tracks plus every terminal's centre line,
/// y positions the signal tracks of Metal1; one row more above them reaches the VDDL rail on Metal2.
struct Grid {
    xs: Vec<Nm>,
    m2: Vec<bool>,
    ys: Vec<Nm>,
    access: Option<Access>,
}

/// Where a rail net's Via1 lands, and the rail it widens.
#[derive(Clone, Copy)]
struct Access {
    y: Nm,
    rail_y: Nm,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
struct Node {
    layer: usize,
    yi: usize,
    xi: usize,
}

impl Grid {
    fn rows(&self) -> usize {
        self.ys.len() + self.access.is_some() as usize
    }

    fn y(&self, yi: usize) -> Nm {
        if yi < self.ys.len() {
            self.ys[yi]
        } else {
            self.access.unwrap().y
        }
    }

    fn is_access(&self, node: Node) -> bool {
        node.yi == self.ys.len()
    }

    fn id(&self, node: Node) -> usize {
        (node.layer * self.rows() + node.yi) * self.xs.len() + node.xi
    }

    fn exists(&self, node: Node) -> bool {
        match node.layer {
            M1 => node.yi < self.ys.len(),
            _ => self.m2[node.xi],
        }
    }
}

/// Sizes of the wires, pads and vias the router draws.
struct Sizes {
    m1_half: Nm,
    m1_vertical_half: Nm,
    m2_half: Nm,
    via_half: Nm,
    m1_pad: (Nm, Nm),
    m2_pad: (Nm, Nm),
    access_pad: (Nm, Nm),
    access_m1: (Nm, Nm),
    m1_space: Nm,
    m1_wide_space: Nm,
    m2_space: Nm,
    via_space: Nm,
    edge_m1: Nm,
    edge_m2: Nm,
    edge_via: Nm,
}

impl Sizes {
    fn new(tech: &Tech) -> Sizes {
        let via = tech.r("V1.a");
        Sizes {
            m1_half: tech.m1_wire / 2,
            m1_vertical_half: tech.r("Cnt.a") / 2,
            m2_half: tech.m2_wire / 2,
            via_half: via / 2,
            m1_pad: (via / 2 + tech.r("V1.c1"), tech.m1_wire / 2),
            m2_pad: (tech.m2_wire / 2, via / 2 + tech.r("M2.c1") + tech.r("M2.c")),
            // The rail's landing keeps its Metal2 and Via1 half their space rules below the row
            // edge, so its ends take the narrow enclosures and its sides the endcap ones.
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

type Piece = (Layer, Rect);

pub struct Routed {
    pub shapes: Vec<Shape>,
    /// Where each pin's Via1 landing lies, for its label.
    pub access: BTreeMap<String, (Nm, Nm)>,
}

struct World<'a> {
    shapes: Vec<Shape>,
    width: Nm,
    height: Nm,
    sizes: &'a Sizes,
}

impl World<'_> {
    /// A new piece of `net` is legal when it keeps its space from every other net and either
    /// joins or keeps its space from its own net, so that no notch is left.
    fn legal(&self, net: &str, pieces: &[Piece]) -> bool {
        for (layer, rect) in pieces {
            let edge = match layer {
                Layer::Metal1 => self.sizes.edge_m1,
                Layer::Metal2 => self.sizes.edge_m2,
                Layer::Via1 => self.sizes.edge_via,
                _ => 0,
            };
            if edge > 0 && (rect.x0 < edge || rect.x1 > self.width - edge) {
                return false;
            }
            // Metal1 meets the top and bottom edges only in the rails, which the router never draws.
            if matches!(layer, Layer::Metal2 | Layer::Via1) && (rect.y0 < edge || rect.y1 > self.height - edge) {
                return false;
            }
            for shape in self.shapes.iter().filter(|s| s.layer == *layer) {
                let space = match layer {
                    Layer::Metal1 if shape.role == Role::Rail => self.sizes.m1_wide_space,
                    Layer::Metal1 => self.sizes.m1_space,
                    Layer::Metal2 => self.sizes.m2_space,
                    _ => self.sizes.via_space,
                };
                if shape.on_net(net) && *layer != Layer::Via1 {
                    // A near miss along a shared projection is closed by bridge(); a diagonal one is refused.
                    if !rect.joins(&shape.rect) && !rect.spaced(&shape.rect, space) && !faces(rect, &shape.rect) {
                        return false;
                    }
                } else if shape.on_net(net) && rect == &shape.rect {
                    continue;
                } else if !rect.spaced(&shape.rect, space) {
                    return false;
                }
            }
        }
        true
    }
}

fn via_pieces(grid: &Grid, sizes: &Sizes, node: Node) -> Vec<Piece> {
    let (x, y) = (grid.xs[node.xi], grid.y(node.yi));
    let h = sizes.via_half;
    if grid.is_access(node) {
        let rail_y = grid.access.unwrap().rail_y;
        let (m1_half, m1_below) = sizes.access_m1;
        return vec![
            (Layer::Via1, Rect::new(x - h, y - h, x + h, y + h)),
            (Layer::Metal2, Rect::new(x - sizes.access_pad.0, y - sizes.access_pad.1, x + sizes.access_pad.0, y + sizes.access_pad.1)),
            (Layer::Metal1, Rect::new(x - m1_half, y - h - m1_below, x + m1_half, rail_y)),
        ];
    }
    vec![
        (Layer::Via1, Rect::new(x - h, y - h, x + h, y + h)),
        (Layer::Metal1, Rect::new(x - sizes.m1_pad.0, y - sizes.m1_pad.1, x + sizes.m1_pad.0, y + sizes.m1_pad.1)),
        (Layer::Metal2, Rect::new(x - sizes.m2_pad.0, y - sizes.m2_pad.1, x + sizes.m2_pad.0, y + sizes.m2_pad.1)),
    ]
}

/// The shapes an edge between two neighbouring nodes adds.
fn edge_pieces(grid: &Grid, sizes: &Sizes, a: Node, b: Node) -> Vec<Piece> {
    let (xa, ya) = (grid.xs[a.xi], grid.y(a.yi));
    let (xb, yb) = (grid.xs[b.xi], grid.y(b.yi));
    if a.layer != b.layer {
        let m2 = if a.layer == M2 { a } else { b };
        return via_pieces(grid, sizes, m2);
    }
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
            let h = sizes.m2_half;
            let top = if grid.is_access(a) || grid.is_access(b) { y1 } else { y1 + h };
            vec![(Layer::Metal2, Rect::new(x0 - h, y0 - h, x1 + h, top))]
        }
    }
}

fn neighbours(grid: &Grid, node: Node, reach_rail: bool) -> Vec<Node> {
    let mut out = Vec::new();
    let rows = if reach_rail { grid.rows() } else { grid.ys.len() };
    match node.layer {
        M1 => {
            if node.xi > 0 {
                out.push(Node { xi: node.xi - 1, ..node });
            }
            if node.xi + 1 < grid.xs.len() {
                out.push(Node { xi: node.xi + 1, ..node });
            }
            if node.yi > 0 {
                out.push(Node { yi: node.yi - 1, ..node });
            }
            if node.yi + 1 < grid.ys.len() {
                out.push(Node { yi: node.yi + 1, ..node });
            }
            if grid.m2[node.xi] {
                out.push(Node { layer: M2, ..node });
            }
        }
        _ => {
            if node.yi > 0 {
                out.push(Node { yi: node.yi - 1, ..node });
            }
            if node.yi + 1 < rows {
                out.push(Node { yi: node.yi + 1, ..node });
            }
            if !grid.is_access(node) {
                out.push(Node { layer: M1, ..node });
                let columns: Vec<usize> = (0..grid.xs.len()).filter(|&i| grid.m2[i]).collect();
                let at = columns.iter().position(|&i| i == node.xi).unwrap();
                if at > 0 {
                    out.push(Node { xi: columns[at - 1], ..node });
                }
                if at + 1 < columns.len() {
                    out.push(Node { xi: columns[at + 1], ..node });
                }
            }
        }
    }
    out
}

fn cost(grid: &Grid, a: Node, b: Node) -> i64 {
    let dx = (grid.xs[a.xi] - grid.xs[b.xi]).abs();
    let dy = (grid.y(a.yi) - grid.y(b.yi)).abs();
    match (a.layer, b.layer) {
        (M1, M1) => dx + 2 * dy,
        (M2, M2) => 2 * dy + 3 * dx,
        _ => 400,
    }
}

/// Shortest legal path from any node of `tree` to a node for which `goal` holds.
fn search(
    grid: &Grid,
    sizes: &Sizes,
    world: &World,
    net: &str,
    tree: &BTreeSet<Node>,
    reach_rail: bool,
    goal: &dyn Fn(Node) -> bool,
) -> Option<Vec<Node>> {
    let total = 2 * grid.rows() * grid.xs.len();
    let mut best: Vec<i64> = vec![i64::MAX; total];
    let mut from: Vec<Option<Node>> = vec![None; total];
    let mut heap = BinaryHeap::new();
    for &node in tree {
        best[grid.id(node)] = 0;
        heap.push(Reverse((0i64, node)));
    }
    while let Some(Reverse((d, node))) = heap.pop() {
        if d > best[grid.id(node)] {
            continue;
        }
        if goal(node) {
            let mut path = vec![node];
            let mut at = node;
            while let Some(prev) = from[grid.id(at)] {
                path.push(prev);
                at = prev;
            }
            path.reverse();
            return Some(path);
        }
        for next in neighbours(grid, node, reach_rail) {
            if !grid.exists(next) {
                continue;
            }
            let nd = d + cost(grid, node, next);
            if nd >= best[grid.id(next)] {
                continue;
            }
            if tree.contains(&next) {
                continue;
            }
            if !world.legal(net, &edge_pieces(grid, sizes, node, next)) {
                continue;
            }
            best[grid.id(next)] = nd;
            from[grid.id(next)] = Some(node);
            heap.push(Reverse((nd, next)));
        }
    }
    None
}

fn commit(world: &mut World, net: &str, pieces: Vec<Piece>) {
    for (layer, rect) in pieces {
        let exists = world.shapes.iter().any(|s| s.layer == layer && s.rect == rect && s.on_net(net));
        if !exists {
            world.shapes.push(Shape::new(layer, rect, Some(net)));
        }
    }
}

/// Lengthens every piece of a net's Metal1 or Metal2 that is under the minimum area, along its
/// widest rectangle, to the right, left, top or bottom, whichever is legal first.
fn fix_areas(world: &mut World, m1_area: i128, m2_area: i128, grid: Nm) -> Result<()> {
    let nets: BTreeSet<String> = world.shapes.iter().filter_map(|s| s.net.clone()).collect();
    for net in nets {
        for (layer, least) in [(Layer::Metal1, m1_area), (Layer::Metal2, m2_area)] {
            let mine: Vec<Rect> = world
                .shapes
                .iter()
                .filter(|s| s.layer == layer && s.on_net(&net) && s.role != Role::Rail)
                .map(|s| s.rect)
                .collect();
            let rails: Vec<Rect> =
                world.shapes.iter().filter(|s| s.layer == layer && s.on_net(&net) && s.role == Role::Rail).map(|s| s.rect).collect();
            for group in pieces(&mine) {
                let piece: Vec<Rect> = group.iter().map(|&i| mine[i]).collect();
                if piece.iter().any(|r| rails.iter().any(|rail| rail.joins(r))) {
                    continue;
                }
                let area = union_area(&piece);
                if area >= least {
                    continue;
                }
                // The widest rectangle is lengthened past the piece's own extent, so that every
                // added nanometre is new area.
                let base = *piece.iter().max_by_key(|r| (r.width(), r.height(), r.x0, r.y0)).unwrap();
                let extent = piece.iter().fold(base, |a, r| a.bbox(r));
                let along = |side: Nm| -> Nm { snap_up(((least - area) / side as i128) as Nm + 1, grid) };
                let candidates = [
                    Rect::new(base.x0, base.y0, extent.x1 + along(base.height()), base.y1),
                    Rect::new(extent.x0 - along(base.height()), base.y0, base.x1, base.y1),
                    Rect::new(base.x0, base.y0, base.x1, extent.y1 + along(base.width())),
                    Rect::new(base.x0, extent.y0 - along(base.width()), base.x1, base.y1),
                ];
                let Some(extension) = candidates.into_iter().find(|c| world.legal(&net, &[(layer, *c)])) else {
                    return Err(GenError::new("", format!("net {net}"), format!("a {} piece under its minimum area cannot be lengthened", layer.key())));
                };
                world.shapes.push(Shape::new(layer, extension, Some(&net)));
            }
        }
    }
    Ok(())
}

/// The two rectangles overlap in their x or y projection.
fn faces(a: &Rect, b: &Rect) -> bool {
    a.x0.max(b.x0) < a.x1.min(b.x1) || a.y0.max(b.y0) < a.y1.min(b.y1)
}

/// Fills every gap under the spacing rule between two pieces of one net on one metal.
fn bridge(world: &mut World) -> Result<()> {
    loop {
        let mut added = None;
        'search: for (i, a) in world.shapes.iter().enumerate() {
            let Some(net) = a.net.as_deref() else { continue };
            let space = match a.layer {
                Layer::Metal1 => world.sizes.m1_space,
                Layer::Metal2 => world.sizes.m2_space,
                _ => continue,
            };
            for b in world.shapes[i + 1..].iter() {
                if b.layer != a.layer || !b.on_net(net) || a.rect.joins(&b.rect) || a.rect.spaced(&b.rect, space) {
                    continue;
                }
                let (r, s) = (&a.rect, &b.rect);
                let fill = if r.x0.max(s.x0) < r.x1.min(s.x1) {
                    Rect::new(r.x0.max(s.x0), r.y1.min(s.y1), r.x1.min(s.x1), r.y0.max(s.y0))
                } else {
                    Rect::new(r.x1.min(s.x1), r.y0.max(s.y0), r.x0.max(s.x0), r.y1.min(s.y1))
                };
                let done = world.shapes.iter().any(|o| o.layer == a.layer && o.on_net(net) && o.rect.contains_rect(&fill));
                if fill.width() > 0 && fill.height() > 0 && !done {
                    added = Some((a.layer, fill, net.to_string()));
                    break 'search;
                }
            }
        }
        let Some((layer, fill, net)) = added else { return Ok(()) };
        if !world.legal(&net, &[(layer, fill)]) {
            return Err(GenError::new("", format!("net {net}"), "a gap in its own metal cannot be closed"));
        }
        world.shapes.push(Shape::new(layer, fill, Some(&net)));
    }
}

/// What the router is asked to connect in one cell.
pub struct Request<'a> {
    pub tech: &'a Tech,
    pub cell: &'a str,
    pub width: Nm,
    pub fixed: &'a [Shape],
    pub terminals: &'a [Terminal],
    pub pins: &'a [String],
    /// The supply net that reaches its rail through the router, if any (VDDL in island cells).
    pub rail_net: Option<&'a str>,
}

/// Connects every routable net's terminals on the Metal1/Metal2 grid and gives each pin a Via1
/// landing on a Metal2 track. Nets go in a fixed order; when one fails, the whole cell is routed
/// again with that net moved to the front, once for each net at most.
pub fn route(request: &Request) -> Result<Routed> {
    let nets: BTreeSet<&str> = request.terminals.iter().map(|t| t.net.as_str()).collect();
    let mut first: Vec<String> = Vec::new();
    loop {
        match route_in_order(request, &first) {
            Ok(routed) => return Ok(routed),
            Err((error, net)) => {
                if first.contains(&net) || first.len() >= nets.len() {
                    return Err(error);
                }
                first.insert(0, net);
            }
        }
    }
}

fn route_in_order(request: &Request, first: &[String]) -> std::result::Result<Routed, (GenError, String)> {
    let Request { tech, cell, width, fixed, terminals, pins, rail_net } = *request;
    let sizes = Sizes::new(tech);
    let m2_columns = tech.m2_columns(width);
    let mut xs: Vec<Nm> = m2_columns.clone();
    xs.extend(terminals.iter().map(|t| (t.rect.x0 + t.rect.x1) / 2));
    xs.sort_unstable();
    xs.dedup();
    let m2: Vec<bool> = xs.iter().map(|x| m2_columns.contains(x)).collect();
    let ys: Vec<Nm> = tech.signal_tracks().iter().map(|&t| tech.track_y(t)).collect();
    // A rail on the row edge is reached by a local widening below it, so that the Via1 stays
    // half of V1.b inside the cell whatever the next row holds.
    let access = rail_net.map(|net| {
        let rail_y = tech.rail(net).unwrap().y;
        Access { y: rail_y.min(tech.height - sizes.edge_via - sizes.via_half), rail_y }
    });
    let grid = Grid { xs, m2, ys, access };
    let mut world = World { shapes: fixed.to_vec(), width, height: tech.height, sizes: &sizes };
    let mut access = BTreeMap::new();

    // NET ORDER
    let mut nets: BTreeMap<String, Vec<&Terminal>> = BTreeMap::new();
    for t in terminals {
        nets.entry(t.net.clone()).or_default().push(t);
    }
    let span = |ts: &Vec<&Terminal>| {
        let x0 = ts.iter().map(|t| t.rect.x0).min().unwrap();
        let x1 = ts.iter().map(|t| t.rect.x1).max().unwrap();
        x1 - x0
    };
    let mut order: Vec<(&String, &Vec<&Terminal>)> = nets.iter().collect();
    order.sort_by_key(|(name, ts)| {
        let rank = first.iter().position(|f| f == *name).unwrap_or(first.len());
        (rank, Some(name.as_str()) != rail_net, span(ts), (*name).clone())
    });

    for (net, ts) in order {
        let nodes_of = |t: &Terminal| -> BTreeSet<Node> {
            let mut set = BTreeSet::new();
            for (xi, &x) in grid.xs.iter().enumerate() {
                for (yi, &y) in grid.ys.iter().enumerate() {
                    if t.rect.contains(x, y) && x == (t.rect.x0 + t.rect.x1) / 2 {
                        set.insert(Node { layer: M1, xi, yi });
                    }
                }
            }
            set
        };
        let mut groups: Vec<BTreeSet<Node>> = Vec::new();
        for t in ts {
            let nodes = nodes_of(t);
            if nodes.is_empty() {
                groups.push(stub(&grid, &sizes, &mut world, net, t).ok_or_else(|| {
                    (GenError::new(cell, format!("net {net}"), "a terminal reaches no signal track and cannot be extended to one"), net.clone())
                })?);
            } else {
                groups.push(nodes);
            }
        }
        let to_rail = Some(net.as_str()) == rail_net;
        if to_rail {
            let rail_nodes: BTreeSet<Node> =
                (0..grid.xs.len()).filter(|&xi| grid.m2[xi]).map(|xi| Node { layer: M2, yi: grid.ys.len(), xi }).collect();
            groups.push(rail_nodes);
        }
        let mut tree = groups.remove(0);
        while !groups.is_empty() {
            let targets: BTreeSet<Node> = groups.iter().flatten().copied().collect();
            let path = search(&grid, &sizes, &world, net, &tree, to_rail, &|n| targets.contains(&n)).ok_or_else(|| {
                (GenError::new(cell, format!("net {net}"), "cannot be routed: no legal path joins all its terminals"), net.clone())
            })?;
            for pair in path.windows(2) {
                commit(&mut world, net, edge_pieces(&grid, &sizes, pair[0], pair[1]));
            }
            let reached = *path.last().unwrap();
            let k = groups.iter().position(|g| g.contains(&reached)).unwrap();
            tree.extend(path.iter().copied());
            if to_rail && grid.is_access(reached) {
                commit(&mut world, net, via_pieces(&grid, &sizes, reached));
                tree.insert(reached);
                groups.remove(k);
            } else {
                tree.extend(groups.remove(k));
            }
        }

        // PIN ACCESS
        if pins.contains(net) {
            let landing = |node: Node| -> Vec<Piece> {
                let (x, y) = (grid.xs[node.xi], grid.y(node.yi));
                vec![(Layer::Metal1, Rect::new(x - sizes.m1_pad.0, y - sizes.m1_pad.1, x + sizes.m1_pad.0, y + sizes.m1_pad.1))]
            };
            let fits = |node: Node| node.layer == M1 && grid.m2[node.xi] && world.legal(net, &landing(node));
            let path = search(&grid, &sizes, &world, net, &tree, false, &fits).ok_or_else(|| {
                (GenError::new(cell, format!("pin {net}"), "cannot be routed to a Metal2 track for its pin access"), net.clone())
            })?;
            for pair in path.windows(2) {
                commit(&mut world, net, edge_pieces(&grid, &sizes, pair[0], pair[1]));
            }
            let reached = *path.last().unwrap();
            commit(&mut world, net, landing(reached));
            access.insert(net.clone(), (grid.xs[reached.xi], grid.y(reached.yi)));
        }
    }

    let named = |e: GenError| {
        let net = e.item.trim_start_matches("net ").to_string();
        (GenError::new(cell, e.item, e.message), net)
    };
    bridge(&mut world).map_err(named)?;
    fix_areas(&mut world, tech.area_rule("M1.d"), tech.area_rule("M2.d"), tech.grid()).map_err(named)?;
    let fresh: Vec<Shape> = world.shapes[fixed.len()..].to_vec();
    Ok(Routed { shapes: fresh, access })
}

/// Extends a terminal that covers no signal track to the nearest one, if that is legal.
fn stub(grid: &Grid, sizes: &Sizes, world: &mut World, net: &str, t: &Terminal) -> Option<BTreeSet<Node>> {
    let x = (t.rect.x0 + t.rect.x1) / 2;
    let xi = grid.xs.iter().position(|&v| v == x)?;
    let mut choices: Vec<(Nm, usize)> = grid
        .ys
        .iter()
        .enumerate()
        .map(|(yi, &y)| ((y - (t.rect.y0 + t.rect.y1) / 2).abs(), yi))
        .collect();
    choices.sort_unstable();
    for (_, yi) in choices.into_iter().take(2) {
        let y = grid.ys[yi];
        let h = sizes.m1_vertical_half;
        let rect = Rect::new(t.rect.x0, t.rect.y0.min(y - h), t.rect.x1, t.rect.y1.max(y + h));
        if world.legal(net, &[(Layer::Metal1, rect)]) {
            world.shapes.push(Shape::new(Layer::Metal1, rect, Some(net)));
            return Some([Node { layer: M1, xi, yi }].into_iter().collect());
        }
    }
    None
}

#[cfg(test)]
mod tests {
    use super::*;

    fn world_with<'a>(sizes: &'a Sizes, rects: &[Rect]) -> World<'a> {
        let shapes = rects.iter().map(|r| Shape::new(Layer::Metal1, *r, Some("N"))).collect();
        World { shapes, width: 20000, height: 6720, sizes }
    }

    fn net_area(world: &World) -> i128 {
        let rects: Vec<Rect> = world.shapes.iter().filter(|s| s.layer == Layer::Metal1).map(|s| s.rect).collect();
        union_area(&rects)
    }

    /// A pad whose widest rectangle stops short of the piece's far end, as at the gate of
    /// ahv_lsup_1's output inverter: the repair must add the whole shortfall beyond that end.
    #[test]
    fn area_repair_lengthens_past_the_whole_piece() {
        let tech = Tech::load(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../tech/ahv_template.toml"))).unwrap();
        let sizes = Sizes::new(&tech);
        let mut world = world_with(&sizes, &[Rect::new(8735, 2415, 9025, 2625), Rect::new(8775, 2415, 9105, 2625), Rect::new(8870, 2415, 9130, 2625)]);
        assert!(net_area(&world) < tech.area_rule("M1.d"));
        fix_areas(&mut world, tech.area_rule("M1.d"), tech.area_rule("M2.d"), tech.grid()).unwrap();
        assert!(net_area(&world) >= tech.area_rule("M1.d"), "area {} after the repair", net_area(&world));
    }

    #[test]
    fn a_piece_exactly_at_the_minimum_area_is_left_alone() {
        let tech = Tech::load(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../tech/ahv_template.toml"))).unwrap();
        let sizes = Sizes::new(&tech);
        let mut world = world_with(&sizes, &[Rect::new(1000, 2415, 1000 + 450, 2415 + 200)]);
        assert_eq!(net_area(&world), tech.area_rule("M1.d"));
        fix_areas(&mut world, tech.area_rule("M1.d"), tech.area_rule("M2.d"), tech.grid()).unwrap();
        assert_eq!(world.shapes.len(), 1);
        let mut short = world_with(&sizes, &[Rect::new(1000, 2415, 1000 + 445, 2415 + 200)]);
        fix_areas(&mut short, tech.area_rule("M1.d"), tech.area_rule("M2.d"), tech.grid()).unwrap();
        assert_eq!(short.shapes.len(), 2);
        assert!(net_area(&short) >= tech.area_rule("M1.d"));
    }
}
