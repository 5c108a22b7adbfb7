mod common;
use ahvgen::draw::sections;
use ahvgen::geom::Rect;
use ahvgen::layout::{Layer, Layout};
use ahvgen::tech::Tech;
use common::*;

/// An island inverter on VDDL and a VDD PMOS right beside it, in the given column order.
fn island_and_pmos(columns: &str) -> String {
    format!(
        r#"[cell]
name = "ahv_case_2"
[[pin]]
name = "A"
direction = "input"
[[pin]]
name = "Y"
direction = "output"
function = "!A"
supply = "VDDL"
[[pin]]
name = "Z"
direction = "output"
function = "!A"
[[device]]
name = "MN"
type = "sg13_hv_nmos"
w = 1.0
l = 0.60
drain = "Y"
gate = "A"
source = "VSS"
zone = "n"
[[device]]
name = "MPI"
type = "sg13_hv_pmos"
w = 1.0
l = 0.50
drain = "Y"
gate = "A"
source = "VDDL"
zone = "island"
[[device]]
name = "MP"
type = "sg13_hv_pmos"
w = 1.0
l = 0.50
drain = "Z"
gate = "A"
source = "VDD"
zone = "p"
[[device]]
name = "MNZ"
type = "sg13_hv_nmos"
w = 1.0
l = 0.60
drain = "Z"
gate = "A"
source = "VSS"
zone = "n"
[placement]
columns = {columns}
"#
    )
}

fn island_well(layout: &Layout) -> Rect {
    layout.on_layer(Layer::NWell).find(|s| s.on_net("VDDL")).expect("an island").rect
}

/// VDD NWell reaching down beside the island, other than the strips at the side edges.
fn section_wells(layout: &Layout, island: &Rect) -> Vec<Rect> {
    let strip = tech().side_nwell;
    layout
        .on_layer(Layer::NWell)
        .filter(|s| s.on_net("VDD") && s.rect.y0 < island.y1 && s.rect.width() != strip)
        .map(|s| s.rect)
        .collect()
}

fn horizontal_gap(a: &Rect, b: &Rect) -> i64 {
    (b.x0 - a.x1).max(a.x0 - b.x1)
}

/// A VDD PMOS placed straight after the island, or straight before it, lands exactly NW.b1 away.
#[test]
fn a_section_beside_the_island_lies_exactly_nw_b1_away_on_either_side() {
    let tech = tech();
    for columns in [r#"[["MN"], ["MPI"], ["MP"], ["MNZ"]]"#, r#"[["MNZ"], ["MP"], ["MPI"], ["MN"]]"#] {
        let layout = build_text(&tech, &island_and_pmos(columns)).unwrap_or_else(|e| panic!("{columns}: {e}"));
        let island = island_well(&layout);
        let wells = section_wells(&layout, &island);
        let nearest = wells.iter().map(|w| horizontal_gap(w, &island)).filter(|g| *g > 0).min().expect("a section beside the island");
        assert_eq!(nearest, tech.r("NW.b1"), "{columns}");
        let psd: Vec<Rect> = rects(&layout, Layer::PSD);
        let (pplus, _) = split_activ(&rects(&layout, Layer::Activ), &psd);
        for a in pplus.iter().filter(|a| !island.contains_rect(a)) {
            assert!(wells.iter().any(|w| covered(&a.grow(tech.r("NW.c1.dig")), &[*w])), "{columns}: VDD P+ Activ {a:?} is not in a section");
        }
    }
}

#[test]
fn a_section_just_inside_nw_b1_of_the_island_is_refused() {
    let tech = tech();
    let layout = build_text(&tech, &island_and_pmos(r#"[["MN"], ["MPI"], ["MP"], ["MNZ"]]"#)).unwrap();
    let island = island_well(&layout);
    let activ: Vec<Rect> = rects(&layout, Layer::Activ).into_iter().filter(|a| a.x0 > island.x1 && a.y0 > tech.nwell_bottom && a.y1 < 5500).collect();
    assert_eq!(activ.len(), 1, "one VDD PMOS Activ");
    sections(&tech, "case", layout.width, &activ, &[island]).expect("exactly NW.b1 is legal");
    let closer = island.translate(5, 0);
    let e = sections(&tech, "case", layout.width, &activ, &[closer]).unwrap_err();
    assert!(e.item == "VDD NWell section" && e.message.contains("NW.b1"), "{e}");
}

#[test]
fn a_section_narrower_than_nw_a_is_refused() {
    // With NW.c1.dig at 0.30 a section is its Activ plus 0.60, so a 0.01 wide Activ gives 0.61.
    let text = std::fs::read_to_string(root().join("tech/ahv_template.toml")).unwrap();
    let tech = Tech::parse("template", &text.replacen("\"NW.c1.dig\" = 0.31", "\"NW.c1.dig\" = 0.30", 1)).unwrap();
    let island = Rect::new(2480, 400, 3400, 2820);
    let at = |w: i64| vec![Rect::new(8000, 2920, 8000 + w, 3920)];
    let e = sections(&tech, "case", 12480, &at(10), &[island]).unwrap_err();
    assert!(e.message.contains("under NW.a"), "{e}");
    let section = sections(&tech, "case", 12480, &at(20), &[island]).expect("0.62 is NW.a");
    assert_eq!(section[0].width(), tech.r("NW.a"));
}

/// Two VDD PMOS in separate sections less than NW.b apart get one section; NW.b apart or more,
/// two. A section within NW.b of a side strip runs out to the side edge.
#[test]
fn sections_merge_below_nw_b_and_reach_a_near_side_edge() {
    let tech = tech();
    let island = Rect::new(2480, 400, 3400, 2820);
    let c1 = tech.r("NW.c1.dig");
    let first = Rect::new(6000, 2920, 7000, 3920);
    let gap = tech.r("NW.b");
    let second = |space: i64| Rect::new(7000 + 2 * c1 + space, 2920, 8000 + 2 * c1 + space, 3920);
    assert_eq!(sections(&tech, "case", 20000, &[first, second(gap - 5)], &[island]).unwrap().len(), 1);
    assert_eq!(sections(&tech, "case", 20000, &[first, second(gap)], &[island]).unwrap().len(), 2);
    let strip = tech.side_nwell;
    let edge = 20000;
    let right = |space: i64| Rect::new(edge - strip - space - c1 - 1000, 2920, edge - strip - space - c1, 3920);
    let reaching = sections(&tech, "case", edge, &[right(gap - 5)], &[island]).unwrap();
    assert_eq!(reaching[0].x1, edge);
    let apart = sections(&tech, "case", edge, &[right(gap)], &[island]).unwrap();
    assert_eq!(apart[0].x1, edge - strip - gap);
}

/// Every island cell with VDD PMOS ties each section to VDD under the VDD rail, with no pSD on
/// the tie.
#[test]
fn each_section_carries_its_own_well_tie() {
    let tech = tech();
    let layout = build_text(&tech, &island_and_pmos(r#"[["MN"], ["MPI"], ["MP"], ["MNZ"]]"#)).unwrap();
    let island = island_well(&layout);
    let rail = tech.rail("VDD").unwrap();
    let psd = rects(&layout, Layer::PSD);
    for section in section_wells(&layout, &island) {
        let ties: Vec<Rect> = rects(&layout, Layer::Activ).into_iter().filter(|a| section.contains_rect(a) && a.y0 < rail.y && a.y1 > rail.y).collect();
        assert_eq!(ties.len(), 1, "section {section:?}");
        assert!(psd.iter().all(|p| p.spaced(&ties[0], tech.r("pSD.d"))), "pSD within pSD.d of the tie");
    }
}
