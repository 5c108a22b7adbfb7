mod common;
use ahvgen::draw::islands_apart;
use ahvgen::edge;
use ahvgen::geom::{fmt_um, Nm, Rect};
use ahvgen::layout::{Layer, Layout, Shape};
use common::*;

fn device(name: &str, kind: &str, w: f64, l: f64, fingers: u32, nets: [&str; 3], zone: &str, extra: &str) -> String {
    let kind = if kind == "n" { "sg13_hv_nmos" } else { "sg13_hv_pmos" };
    format!(
        "[[device]]\nname = \"{name}\"\ntype = \"{kind}\"\nw = {w}\nl = {l}\nfingers = {fingers}\ndrain = \"{}\"\ngate = \"{}\"\nsource = \"{}\"\nzone = \"{zone}\"\n{extra}\n",
        nets[0], nets[1], nets[2]
    )
}

fn cell(nets: &str, devices: &[String], columns: &str, share: &str) -> String {
    format!(
        "[cell]\nname = \"ahv_case_3\"\nnets = {nets}\n[[pin]]\nname = \"A\"\ndirection = \"input\"\n[[pin]]\nname = \"Y\"\ndirection = \"output\"\nfunction = \"A\"\n{}[placement]\ncolumns = {columns}\nshare = {share}\n",
        devices.concat()
    )
}

fn with_net<'a>(layout: &'a Layout, layer: Layer, net: &'a str) -> impl Iterator<Item = &'a Shape> {
    layout.on_layer(layer).filter(move |s| s.on_net(net))
}

// GATES AND DIFFUSIONS ON SUPPLIES

/// A pass device with its gate on VDD, a pull-up with its gate on VSS and an NMOS drain on VDDL:
/// each reaches its rail through a Via1 landing, the VSS and VDDL ones exactly half of V1.b
/// inside the row edge.
fn supplies_cell() -> String {
    cell(
        r#"["n1", "n2"]"#,
        &[
            device("MNP", "n", 1.0, 0.60, 1, ["n1", "VDD", "A"], "n", ""),
            device("MNL", "n", 1.0, 0.60, 1, ["VDDL", "n1", "n2"], "n", ""),
            device("MN", "n", 1.0, 0.60, 1, ["Y", "n2", "VSS"], "n", ""),
            device("MP", "p", 1.0, 0.50, 1, ["Y", "n2", "VDD"], "p", ""),
            device("MPK", "p", 0.3, 0.50, 1, ["n1", "VSS", "VDD"], "p", ""),
        ],
        r#"[["MNP"], ["MNL"], ["MN", "MP"], ["MPK"]]"#,
        "[]",
    )
}

#[test]
fn gates_and_diffusions_on_supplies_reach_their_rails() {
    let tech = tech();
    let layout = build_text(&tech, &supplies_cell()).unwrap_or_else(|e| panic!("{e}"));
    let vdd = tech.rail("VDD").unwrap().y;
    assert!(with_net(&layout, Layer::Via1, "VDD").any(|s| (s.rect.y0 + s.rect.y1) / 2 == vdd), "no Via1 on the VDD rail");
    let vss_via = with_net(&layout, Layer::Via1, "VSS").map(|s| s.rect.y0).min().expect("a Via1 on VSS");
    assert_eq!(vss_via, 110, "the VSS landing sits half of V1.b above the bottom edge");
    let vddl_via = with_net(&layout, Layer::Via1, "VDDL").map(|s| s.rect.y1).max().expect("a Via1 on VDDL");
    assert_eq!(vddl_via, tech.height - 110);
    edge::check(&tech, &layout).expect("the landings exactly at the limit are legal");

    let mut lower = layout.clone();
    for s in lower.shapes.iter_mut().filter(|s| s.layer == Layer::Via1 && s.on_net("VSS")) {
        s.rect = s.rect.translate(0, -5);
    }
    let e = edge::check(&tech, &lower).unwrap_err();
    assert!(e.item == "layer Via1" && e.message.contains("bottom edge"), "{e}");
}

// TWO OWN-SOURCE ISLANDS

fn two_islands(columns: &str) -> String {
    cell(
        r#"["s1", "s2", "o1"]"#,
        &[
            device("N1", "n", 1.0, 0.60, 1, ["VDDL", "VDD", "s1"], "n", ""),
            device("P1", "p", 1.0, 0.50, 1, ["o1", "A", "s1"], "island", "body = \"s1\""),
            device("P3", "p", 1.0, 0.50, 1, ["Y", "o1", "s2"], "island", "body = \"s2\""),
            device("N4", "n", 1.0, 0.60, 1, ["VDDL", "VDD", "s2"], "n", ""),
            device("N2", "n", 1.0, 0.60, 1, ["o1", "A", "VSS"], "n", ""),
            device("N3", "n", 1.0, 0.60, 1, ["Y", "o1", "VSS"], "n", ""),
        ],
        columns,
        "[]",
    )
}

#[test]
fn two_islands_side_by_side_lie_exactly_nw_b1_apart_with_their_own_ties() {
    let tech = tech();
    let layout = build_text(&tech, &two_islands(r#"[["N2"], ["N1"], ["P1"], ["P3"], ["N4"], ["N3"]]"#)).unwrap_or_else(|e| panic!("{e}"));
    let well = |net: &str| with_net(&layout, Layer::NWell, net).next().unwrap_or_else(|| panic!("no island on {net}")).rect;
    let (a, b) = (well("s1"), well("s2"));
    assert_eq!(b.x0 - a.x1, tech.r("NW.b1"), "island gap");
    for (net, island) in [("s1", a), ("s2", b)] {
        let ties: Vec<Rect> = with_net(&layout, Layer::Metal1, net).map(|s| s.rect).filter(|r| island.contains_rect(r)).collect();
        assert!(!ties.is_empty(), "the island on {net} has no strap of its own net");
    }
    islands_apart(&tech, "case", &[a, b]).expect("exactly NW.b1");
    let closer = Rect::new(b.x0 - 5, b.y0, b.x1, b.y1);
    let e = islands_apart(&tech, "case", &[a, closer]).unwrap_err();
    assert!(e.message.contains("NW.b1"), "{e}");
}

/// With N4 last, s2's first route passes its own strap at a near miss that the bridge repair
/// cannot close, so s2 is ripped up and routed again without near misses of its own metal.
#[test]
fn two_islands_with_the_second_clamp_last() {
    let tech = tech();
    build_text(&tech, &two_islands(r#"[["N1"], ["N2"], ["P1"], ["P3"], ["N3"], ["N4"]]"#)).unwrap_or_else(|e| panic!("{e}"));
}

#[test]
fn an_island_split_by_another_device_is_refused() {
    let tech = tech();
    let text = two_islands(r#"[["N1"], ["N2"], ["P1"], ["P3"], ["N3"], ["N4"]]"#).replace("body = \"s2\"", "body = \"s1\"");
    let e = build_text(&tech, &text.replace(r#"[["N1"], ["N2"], ["P1"], ["P3"], ["N3"], ["N4"]]"#, r#"[["N1"], ["P1"], ["N2"], ["P3"], ["N3"], ["N4"]]"#)).unwrap_err();
    assert!(e.message.contains("island on s1 must sit in consecutive columns"), "{e}");
}

#[test]
fn an_island_body_on_a_pin_or_a_rail_is_refused() {
    let tech = tech();
    let columns = r#"[["N1"], ["N2"], ["P1"], ["P3"], ["N3"], ["N4"]]"#;
    for body in ["VDD", "A"] {
        let e = build_text(&tech, &two_islands(columns).replace("body = \"s2\"", &format!("body = \"{body}\""))).unwrap_err();
        assert!(e.item == "device P3" && e.message.contains("VDDL or an internal net"), "{body}: {e}");
    }
}

// DRAINS OF THEIR OWN

fn own_drain_cell(share: &str, own: bool) -> String {
    let own = if own { "own_drains = true" } else { "" };
    cell(
        r#"["s2", "x"]"#,
        &[
            device("N1", "n", 2.0, 0.60, 2, ["Y", "A", "x"], "n", ""),
            device("NH", "n", 2.0, 0.60, 2, ["s2", "Y", "x"], "n", own),
            device("N4", "n", 1.0, 0.60, 1, ["VDDL", "VDD", "s2"], "n", ""),
            device("N0", "n", 1.0, 0.60, 1, ["x", "A", "VSS"], "n", ""),
            device("P1", "p", 1.0, 0.50, 1, ["Y", "A", "VDD"], "p", ""),
        ],
        r#"[["N0"], ["N1", "P1"], ["N1"], ["NH"], ["NH"], ["N4"]]"#,
        share,
    )
}

fn activ_count(layout: &Layout) -> usize {
    layout.on_layer(Layer::Activ).count()
}

#[test]
fn a_drain_of_its_own_is_shared_only_when_not_marked() {
    let tech = tech();
    let plain = build_text(&tech, &own_drain_cell(r#"[["NH", "N4"]]"#, false)).unwrap_or_else(|e| panic!("{e}"));
    let apart = build_text(&tech, &own_drain_cell("[]", false)).unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(activ_count(&plain) + 1, activ_count(&apart), "NH and N4 share s2 when NH's drains are not its own");
    let e = build_text(&tech, &own_drain_cell(r#"[["NH", "N4"]]"#, true)).unwrap_err();
    assert!(e.item == "placement share" && e.message.contains("meet only on a drain of NH"), "{e}");
}

#[test]
fn a_device_with_drains_of_its_own_shares_its_source() {
    let tech = tech();
    let shared = build_text(&tech, &own_drain_cell(r#"[["N1", "NH"]]"#, true)).unwrap_or_else(|e| panic!("{e}"));
    let apart = build_text(&tech, &own_drain_cell("[]", true)).unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(activ_count(&shared) + 1, activ_count(&apart), "N1 and NH share x");
}

// GATE LENGTHS SIDE BY SIDE

fn mixed_lengths(long: f64) -> String {
    cell(
        r#"["m"]"#,
        &[
            device("NS", "n", 1.0, 0.60, 1, ["m", "A", "VSS"], "n", ""),
            device("NL", "n", 1.0, long, 1, ["Y", "A", "m"], "n", ""),
            device("P1", "p", 1.0, 0.50, 1, ["Y", "A", "VDD"], "p", ""),
        ],
        r#"[["NS"], ["NL"], ["P1"]]"#,
        r#"[["NS", "NL"]]"#,
    )
}

#[test]
fn gates_of_0p60_and_1p20_share_a_diffusion_with_the_contact_exactly_cnt_f_from_both() {
    let tech = tech();
    let layout = build_text(&tech, &mixed_lengths(1.20)).unwrap_or_else(|e| panic!("{e}"));
    let nmos_top = tech.nmos_gate_top();
    let mut gates: Vec<Rect> = layout.on_layer(Layer::GatPoly).map(|s| s.rect).filter(|r| r.y0 < nmos_top && r.y1 > nmos_top - 100).collect();
    gates.sort_by_key(|r| r.x0);
    assert_eq!(gates.iter().map(|r| r.width()).collect::<Vec<_>>()[..2], [600, 1200]);
    let between = layout
        .on_layer(Layer::Cont)
        .map(|s| s.rect)
        .find(|c| c.x0 > gates[0].x1 && c.x1 < gates[1].x0)
        .expect("a contact in the shared diffusion");
    assert_eq!(between.x0 - gates[0].x1, tech.r("Cnt.f"));
    assert_eq!(gates[1].x0 - between.x1, tech.r("Cnt.f"));
    assert_eq!(layout.on_layer(Layer::Activ).filter(|s| s.rect.y1 <= nmos_top).count(), 1, "one NMOS diffusion");

    let e = build_text(&tech, &mixed_lengths(1.205)).unwrap_err();
    assert!(e.item == "device NL" && e.message.contains("L on twice that grid"), "{e}");
}


// SPLIT GATE COLUMNS

fn tg_case() -> String {
    std::fs::read_to_string(root().join("tests/cases/ahv_test_tg/ahv_test_tg.toml")).unwrap()
}

/// The pass pair of the transmission gate: its NMOS contact on the track below the gate track and
/// its PMOS contact on the track above, each exactly Cnt.e from its own Activ.
#[test]
fn a_split_column_gives_each_gate_its_own_contact_exactly_cnt_e_from_its_activ() {
    let tech = tech();
    let layout = build_text(&tech, &tg_case()).unwrap_or_else(|e| panic!("{e}"));
    let (below, above) = (tech.track_y(tech.gate_track - 1), tech.track_y(tech.gate_track + 1));
    let pad_at = |net: &str, y: Nm| with_net(&layout, Layer::Metal1, net).any(|s| (s.rect.y0 + s.rect.y1) / 2 == y && s.rect.height() == tech.m1_wire);
    assert!(pad_at("CK", below), "no CK gate pad on the track below the gate track");
    assert!(pad_at("CKB", above), "no CKB gate pad on the track above the gate track");
    let half = tech.r("Cnt.a") / 2;
    let activ: Vec<Rect> = layout.on_layer(Layer::Activ).map(|s| s.rect).collect();
    assert!(activ.iter().any(|a| below - half - a.y1 == tech.r("Cnt.e")), "no NMOS Activ exactly Cnt.e below its contact");
    assert!(activ.iter().any(|a| a.y0 - (above + half) == tech.r("Cnt.e")), "no PMOS Activ exactly Cnt.e above its contact");
}

#[test]
fn a_split_column_nmos_just_past_its_narrower_zone_is_refused() {
    let tech = tech();
    let most = tech.track_y(tech.gate_track - 1) - tech.r("Cnt.a") / 2 - tech.r("Cnt.e") - tech.nmos_zone.0;
    let at = |w: Nm| tg_case().replacen("w = 1.0\nl = 0.60\ndrain = \"M\"", &format!("w = {}\nl = 0.60\ndrain = \"M\"", fmt_um(w)), 1);
    assert_ne!(at(most), tg_case());
    build_text(&tech, &at(most)).unwrap_or_else(|e| panic!("{e}"));
    let e = build_text(&tech, &at(most + 5)).unwrap_err();
    assert!(e.item == "device MNT" && e.message.contains("does not fit zone n"), "{e}");
}

#[test]
fn an_island_device_on_another_gate_than_its_column_is_refused() {
    let tech = tech();
    let text = cell(
        r#"["s1"]"#,
        &[
            device("N1", "n", 1.0, 0.60, 1, ["VDDL", "VDD", "s1"], "n", ""),
            device("N2", "n", 1.0, 0.60, 1, ["Y", "A", "VSS"], "n", ""),
            device("P1", "p", 1.0, 0.50, 1, ["Y", "A", "s1"], "island", "body = \"s1\""),
            device("P2", "p", 1.0, 0.50, 1, ["Y", "s1", "VDD"], "p", ""),
        ],
        r#"[["N1"], ["N2"], ["P1", "P2"]]"#,
        "[]",
    );
    let e = build_text(&tech, &text).unwrap_err();
    assert!(e.item == "placement column 2" && e.message.contains("an island device cannot share a column"), "{e}");
}
