mod common;
use ahvgen::geom::{Nm, Rect};
use ahvgen::layout::{Layer, Role};
use common::*;

/// DR-8: tracks 1, 13 and 15 lie 0.12 from a rail and never carry a wire.
#[test]
fn signal_tracks_skip_rail_neighbours() {
    let tech = tech();
    assert_eq!(tech.signal_tracks(), (2..=12).collect::<Vec<i64>>());
    let blocked: Vec<Nm> = [1, 13, 15].iter().map(|&t| tech.track_y(t)).collect();
    for layout in all_cells(&tech) {
        for shape in layout.on_layer(Layer::Metal1).filter(|s| s.role != Role::Rail) {
            let r = shape.rect;
            if r.width() > r.height() {
                let centre = (r.y0 + r.y1) / 2;
                assert!(!blocked.contains(&centre), "{}: a wire runs on a blocked track: {r:?}", layout.name);
            }
            for rail in layout.on_layer(Layer::Metal1).filter(|s| s.role == Role::Rail) {
                if shape.net != rail.net && r.x0 < rail.rect.x1 && rail.rect.x0 < r.x1 {
                    assert!(r.spaced(&rail.rect, tech.r("M1.e")), "{}: {r:?} comes within M1.e of rail {:?}", layout.name, rail.net);
                }
            }
        }
    }
}

/// DR-9: NWell at both side edges from y = 2.52 up, at least 0.62 wide, and P+ Activ at least
/// 0.31 from both side edges, in every cell and in the island test cell.
#[test]
fn side_edge_profile() {
    let tech = tech();
    let cells = all_cells(&tech);
    assert!(cells.iter().any(|c| c.name == "ahv_test_island"), "the island test cell is missing");
    for layout in &cells {
        let nwell = rects(layout, Layer::NWell);
        // A cell narrower than the strip (ahv_fill_1) carries the NWell over its whole width.
        let strip = tech.side_nwell.min(layout.width);
        for edge in [Rect::new(0, tech.nwell_bottom, strip, tech.height), Rect::new(layout.width - strip, tech.nwell_bottom, layout.width, tech.height)] {
            assert!(covered(&edge, &nwell), "{}: NWell does not cover {edge:?}", layout.name);
        }
        let (pplus, _) = split_activ(&rects(layout, Layer::Activ), &rects(layout, Layer::PSD));
        for a in pplus {
            assert!(a.x0 >= tech.side_margin && layout.width - a.x1 >= tech.side_margin, "{}: P+ Activ {a:?} is too near a side edge", layout.name);
        }
    }
}

/// The island test cell abutted to ahv_inv_1, in both orders and both mirrorings: every P+ Activ
/// stays enclosed by NW.c1.dig, no N+ Activ comes within NW.d1.dig of a foreign NWell, and the
/// island keeps NW.b1 from the VDD NWell.
#[test]
fn island_cell_abuts_the_inverter() {
    let tech = tech();
    let cells = all_cells(&tech);
    let island = cells.iter().find(|c| c.name == "ahv_test_island").unwrap();
    let inverter = cells.iter().find(|c| c.name == "ahv_inv_1").unwrap();
    let c1 = tech.r("NW.c1.dig");
    let d1 = tech.r("NW.d1.dig");
    let mut pairs = 0;
    for (left, right) in [(island, inverter), (inverter, island)] {
        for (flip_left, flip_right) in [(false, false), (true, false), (false, true), (true, true)] {
            let layer = |layer: Layer| -> Vec<Rect> {
                let mut all = placed(left, layer, 0, flip_left);
                all.extend(placed(right, layer, left.width, flip_right));
                all
            };
            let nwell = layer(Layer::NWell);
            let (pplus, nplus) = split_activ(&layer(Layer::Activ), &layer(Layer::PSD));
            for a in &pplus {
                assert!(covered(&a.grow(c1), &nwell), "{} | {}: P+ Activ {a:?} loses its NWell enclosure", left.name, right.name);
            }
            for a in &nplus {
                let tie = covered(a, &nwell);
                if !tie {
                    assert!(nwell.iter().all(|w| a.spaced(w, d1)), "{} | {}: N+ Activ {a:?} within NW.d1.dig of an NWell", left.name, right.name);
                }
            }
            let islands: Vec<Rect> = {
                let mut all: Vec<Rect> = island.on_layer(Layer::NWell).filter(|s| s.on_net("VDDL")).map(|s| s.rect).collect();
                if (left.name == island.name && flip_left) || (right.name == island.name && flip_right) {
                    all = all.iter().map(|r| Rect::new(island.width - r.x1, r.y0, island.width - r.x0, r.y1)).collect();
                }
                let dx = if left.name == island.name { 0 } else { left.width };
                all.iter().map(|r| r.translate(dx, 0)).collect()
            };
            for i in &islands {
                for w in nwell.iter().filter(|w| !islands.contains(w)) {
                    assert!(i.spaced(w, tech.r("NW.b1")), "{} | {}: island {i:?} within NW.b1 of {w:?}", left.name, right.name);
                }
            }
            pairs += 1;
        }
    }
    assert_eq!(pairs, 8);
}

/// The checks above must fail on a layout that breaks them: a P+ Activ moved to the side edge.
#[test]
fn side_edge_check_catches_a_p_activ_at_the_edge() {
    let psd = [Rect::new(0, 2520, 1920, 6720)];
    let (pplus, _) = split_activ(&[Rect::new(0, 2920, 1130, 5120)], &psd);
    let nwell = [Rect::new(0, 2520, 1920, 6720)];
    assert!(!covered(&pplus[0].grow(310), &nwell));
    assert!(covered(&Rect::new(310, 2920, 1440, 5120).grow(310), &nwell));
}

#[test]
fn template_numbers_agree_with_the_rules() {
    let tech = tech();
    assert_eq!(tech.nmos_zone.1, tech.nwell_bottom - tech.r("NW.d1.dig"));
    assert_eq!(tech.pmos_zone.0, tech.nwell_bottom + tech.r("NW.c1.dig"));
    assert_eq!(tech.island_side_clearance, tech.side_nwell + tech.r("NW.b1"));
    assert_eq!(tech.island_top_max, tech.island_band_bottom - tech.r("NW.b1"));
    assert_eq!(tech.side_nwell, tech.r("NW.a"));
    assert_eq!(tech.side_margin, tech.r("NW.c1.dig"));
    assert!(2 * tech.thick_gate_grow >= tech.r("TGO.e"));
    assert_eq!(tech.height, 16 * tech.m1_pitch);
    assert_eq!(tech.psd_top, tech.height - tech.r("pSD.b") / 2);
    for rail in &tech.rails {
        assert_eq!(rail.y % tech.m1_pitch, 0, "rail {} is off the track grid", rail.net);
    }
}

fn template_with(from: &str, to: &str) -> Result<ahvgen::tech::Tech, ahvgen::error::GenError> {
    let text = std::fs::read_to_string(root().join("tech/ahv_template.toml")).unwrap();
    assert!(text.contains(from), "the template no longer holds {from}");
    ahvgen::tech::Tech::parse("case", &text.replacen(from, to, 1))
}

#[test]
fn rated_lengths_below_the_layout_rules_or_missing_are_refused() {
    let e = template_with("sg13_hv_nmos = 0.60", "sg13_hv_nmos = 0.44").unwrap_err();
    assert!(e.item == "lengths sg13_hv_nmos" && e.message.contains("Gat.a3"), "{e}");
    let e = template_with("sg13_hv_pmos = 0.50", "sg13_hv_pmos = 0.39").unwrap_err();
    assert!(e.item == "lengths sg13_hv_pmos" && e.message.contains("Gat.a4"), "{e}");
    let e = template_with("sg13_hv_pmos = 0.50\n", "").unwrap_err();
    assert!(e.item == "lengths sg13_hv_pmos" && e.message.contains("missing"), "{e}");
    let e = template_with("sg13_hv_nmos = 0.60", "sg13_hv_nmos = 0.60\nnokit_nmos = 0.60").unwrap_err();
    assert_eq!(e.item, "lengths nokit_nmos");
    template_with("sg13_hv_nmos = 0.60", "sg13_hv_nmos = 0.45").expect("a rated length at the layout rule loads");
}

/// DR-26: the tap pitch follows from LU.a, LU.b and where the tap draws its ties. Midway between two
/// columns at the pitch, an Activ lies within both rules of a tie, and one site more puts it past them.
#[test]
fn the_tap_pitch_keeps_the_point_midway_between_ties_within_lu() {
    let tech = tech();
    let pitch = tech.max_tap_pitch();
    assert_eq!(pitch % tech.site_width, 0);
    let midway = |p: Nm| (p - (tech.tap_tie.1 - tech.tap_tie.0)) / 2;
    let reach = tech.r("LU.a").min(tech.r("LU.b"));
    assert!(midway(pitch) <= reach && midway(pitch + tech.site_width) > reach, "pitch {pitch}");
    assert_eq!(pitch, 83 * tech.site_width);

    let tap = all_cells(&tech).into_iter().find(|l| l.name == "ahv_tap_1").unwrap();
    let ties: Vec<Rect> = tap.on_layer(Layer::Activ).map(|s| s.rect).collect();
    assert_eq!(ties.len(), 2);
    for tie in ties {
        assert_eq!((tie.x0, tie.x1), tech.tap_tie, "a tie of ahv_tap_1 is not where the template puts it");
    }

    // 83 sites put the midpoint 19.77 um from both ties, so LU.b at 19.77 keeps them and 0.005 less does not.
    let at = template_with("\"LU.b\" = 20.0", "\"LU.b\" = 19.77").unwrap();
    assert_eq!(at.max_tap_pitch(), 83 * tech.site_width);
    let lower = template_with("\"LU.b\" = 20.0", "\"LU.b\" = 19.765").unwrap();
    assert_eq!(lower.max_tap_pitch(), 82 * tech.site_width, "the lesser of LU.a and LU.b sets the pitch");
    let e = template_with("tie = [0.81, 1.11]", "tie = [0.81, 1.12]").unwrap_err();
    assert_eq!(e.item, "taps tie");
}
