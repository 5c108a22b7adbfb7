#![allow(dead_code)]
use ahvgen::geom::{union_area, Nm, Rect};
use ahvgen::layout::{Layer, Layout};
use ahvgen::symbolic::CellSpec;
use ahvgen::tech::Tech;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).parent().unwrap().to_path_buf()
}

pub fn tech() -> Tech {
    Tech::load(&root().join("tech/ahv_template.toml")).expect("the row template loads")
}

pub fn inverter_text() -> String {
    std::fs::read_to_string(root().join("cells/ahv_inv_1/ahv_inv_1.toml")).unwrap()
}

pub fn build_text(tech: &Tech, text: &str) -> Result<Layout, ahvgen::error::GenError> {
    let spec = CellSpec::parse("case", text, tech)?;
    ahvgen::build(tech, &spec)
}

/// Every library cell and the symbolic test cells of the island and the transmission gate, built.
pub fn all_cells(tech: &Tech) -> Vec<Layout> {
    let (mut files, _) = ahvgen::symbolic_files(&root().join("cells")).expect("the cells folder lists");
    files.push(root().join("tests/cases/ahv_test_island/ahv_test_island.toml"));
    files.push(root().join("tests/cases/ahv_test_tg/ahv_test_tg.toml"));
    files.sort();
    files
        .iter()
        .map(|f| {
            let spec = CellSpec::load(f, tech).unwrap_or_else(|e| panic!("{e}"));
            ahvgen::build(tech, &spec).unwrap_or_else(|e| panic!("{e}"))
        })
        .collect()
}

pub fn rects(layout: &Layout, layer: Layer) -> Vec<Rect> {
    layout.on_layer(layer).map(|s| s.rect).collect()
}

/// Rectangles of a layout placed at x offset `dx`, mirrored about its own vertical axis if `flip`.
pub fn placed(layout: &Layout, layer: Layer, dx: Nm, flip: bool) -> Vec<Rect> {
    rects(layout, layer)
        .into_iter()
        .map(|r| {
            let r = if flip { Rect::new(layout.width - r.x1, r.y0, layout.width - r.x0, r.y1) } else { r };
            r.translate(dx, 0)
        })
        .collect()
}

/// True when `rect` lies wholly inside the union of `cover`.
pub fn covered(rect: &Rect, cover: &[Rect]) -> bool {
    let clipped: Vec<Rect> = cover
        .iter()
        .filter(|c| c.overlaps(rect))
        .map(|c| Rect::new(c.x0.max(rect.x0), c.y0.max(rect.y0), c.x1.min(rect.x1), c.y1.min(rect.y1)))
        .collect();
    union_area(&clipped) == rect.area()
}

/// P+ Activ: Activ inside pSD. N+ Activ: Activ outside every pSD.
pub fn split_activ(activ: &[Rect], psd: &[Rect]) -> (Vec<Rect>, Vec<Rect>) {
    let mut p = Vec::new();
    let mut n = Vec::new();
    for a in activ {
        if covered(a, psd) {
            p.push(*a);
        } else if !psd.iter().any(|s| s.overlaps(a)) {
            n.push(*a);
        } else {
            panic!("Activ {a:?} is partly under pSD");
        }
    }
    (p, n)
}

/// A fresh folder under the system's temporary one, with each cell's symbolic file under cells/.
pub fn work_folder(name: &str, cells: &[(&str, String)]) -> PathBuf {
    let work = std::env::temp_dir().join(format!("ahvgen_{name}_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&work);
    for (cell, text) in cells {
        std::fs::create_dir_all(work.join("cells").join(cell)).unwrap();
        std::fs::write(work.join("cells").join(cell).join(format!("{cell}.toml")), text).unwrap();
    }
    work
}

/// ahvgen on a work folder's cells with the given template, into its out/ folder.
pub fn run_ahvgen(work: &Path, tech: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_ahvgen"))
        .args(["--tech", tech.to_str().unwrap()])
        .args(["--cells", work.join("cells").to_str().unwrap()])
        .args(["--out", work.join("out").to_str().unwrap()])
        .output()
        .unwrap()
}
