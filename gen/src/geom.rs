/// Lengths are whole nanometres, the GDS database unit.
pub type Nm = i64;

pub fn um(value: f64) -> Nm {
    (value * 1000.0).round() as Nm
}

pub fn to_um(value: Nm) -> f64 {
    value as f64 / 1000.0
}

/// Formats a length in um with three decimals, as LEF and messages show it.
pub fn fmt_um(value: Nm) -> String {
    let sign = if value < 0 { "-" } else { "" };
    let v = value.abs();
    format!("{}{}.{:03}", sign, v / 1000, v % 1000)
}

pub fn snap_down(value: Nm, grid: Nm) -> Nm {
    value.div_euclid(grid) * grid
}

pub fn snap_up(value: Nm, grid: Nm) -> Nm {
    -((-value).div_euclid(grid) * grid)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn centred(x: Nm, y: Nm, width: Nm, height: Nm) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }

    pub fn grow(&self, d: Nm) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }

    pub fn grow_xy(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn bbox(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    /// Overlap with positive area.
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    /// Overlapping, or sharing a piece of edge of positive length. Corner contact does not count.
    pub fn joins(&self, other: &Rect) -> bool {
        let ox = self.x1.min(other.x1) - self.x0.max(other.x0);
        let oy = self.y1.min(other.y1) - self.y0.max(other.y0);
        (ox >= 0 && oy >= 0) && (ox > 0 || oy > 0) && !(ox == 0 && oy == 0)
    }

    pub fn contains(&self, x: Nm, y: Nm) -> bool {
        x >= self.x0 && x <= self.x1 && y >= self.y0 && y <= self.y1
    }

    pub fn contains_rect(&self, other: &Rect) -> bool {
        other.x0 >= self.x0 && other.x1 <= self.x1 && other.y0 >= self.y0 && other.y1 <= self.y1
    }

    /// Squared Euclidean gap between the two rectangles, zero when they touch or overlap.
    pub fn gap2(&self, other: &Rect) -> i128 {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0) as i128;
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0) as i128;
        dx * dx + dy * dy
    }

    /// True when the gap is at least `space`, measured as the kit's decks do (Euclidean).
    pub fn spaced(&self, other: &Rect, space: Nm) -> bool {
        self.gap2(other) >= (space as i128) * (space as i128)
    }

    pub fn translate(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn on_grid(&self, grid: Nm) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v.rem_euclid(grid) == 0)
    }
}

/// Area of the union of rectangles, by coordinate compression.
pub fn union_area(rects: &[Rect]) -> i128 {
    if rects.is_empty() {
        return 0;
    }
    let mut xs: Vec<Nm> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<Nm> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    let mut area: i128 = 0;
    for i in 0..xs.len() - 1 {
        for j in 0..ys.len() - 1 {
            let cell = Rect::new(xs[i], ys[j], xs[i + 1], ys[j + 1]);
            if rects.iter().any(|r| r.contains_rect(&cell)) {
                area += cell.area();
            }
        }
    }
    area
}

/// Groups rectangles into pieces that join (overlap or share an edge).
pub fn pieces(rects: &[Rect]) -> Vec<Vec<usize>> {
    let mut parent: Vec<usize> = (0..rects.len()).collect();
    fn find(parent: &mut Vec<usize>, i: usize) -> usize {
        let mut root = i;
        while parent[root] != root {
            root = parent[root];
        }
        let mut node = i;
        while parent[node] != root {
            let next = parent[node];
            parent[node] = root;
            node = next;
        }
        root
    }
    for i in 0..rects.len() {
        for j in (i + 1)..rects.len() {
            if rects[i].joins(&rects[j]) {
                let a = find(&mut parent, i);
                let b = find(&mut parent, j);
                if a != b {
                    parent[a.max(b)] = a.min(b);
                }
            }
        }
    }
    let mut groups: Vec<Vec<usize>> = Vec::new();
    let mut index = std::collections::BTreeMap::new();
    for i in 0..rects.len() {
        let root = find(&mut parent, i);
        let slot = *index.entry(root).or_insert_with(|| {
            groups.push(Vec::new());
            groups.len() - 1
        });
        groups[slot].push(i);
    }
    groups
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn gap_is_euclidean() {
        let a = Rect::new(0, 0, 100, 100);
        let b = Rect::new(130, 140, 200, 200);
        assert_eq!(a.gap2(&b), 30 * 30 + 40 * 40);
        assert!(a.spaced(&b, 50));
        assert!(!a.spaced(&b, 51));
    }

    #[test]
    fn corner_contact_does_not_join() {
        let a = Rect::new(0, 0, 100, 100);
        assert!(!a.joins(&Rect::new(100, 100, 200, 200)));
        assert!(a.joins(&Rect::new(100, 50, 200, 200)));
        assert!(a.joins(&Rect::new(50, 50, 200, 200)));
    }

    #[test]
    fn union_area_counts_overlap_once() {
        let rects = [Rect::new(0, 0, 100, 100), Rect::new(50, 0, 150, 100)];
        assert_eq!(union_area(&rects), 150 * 100);
    }

    #[test]
    fn snapping_rounds_away_from_the_interior() {
        assert_eq!(snap_up(1001, 5), 1005);
        assert_eq!(snap_down(1004, 5), 1000);
        assert_eq!(snap_up(-1001, 5), -1000);
        assert_eq!(fmt_um(-220), "-0.220");
    }
}
