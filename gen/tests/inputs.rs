mod common;
use common::*;
use std::process::Command;

#[test]
fn garbled_symbolic_file_fails_with_a_message() {
    let tech = tech();
    let e = build_text(&tech, "[cell]\nname = \"ahv_inv_1\"\n[[device]\nname = ").unwrap_err();
    assert_eq!(e.item, "symbolic file");
    assert!(e.message.starts_with("garbled"), "{e}");
}

#[test]
fn an_unknown_key_is_garbled_input() {
    let tech = tech();
    let e = build_text(&tech, &inverter_text().replacen("fingers = 1", "fingrs = 1", 1)).unwrap_err();
    assert!(e.message.contains("garbled") && e.message.contains("fingrs"), "{e}");
}

#[test]
fn missing_symbolic_file_fails_with_a_message() {
    let tech = tech();
    let e = ahvgen::symbolic::CellSpec::load(&root().join("cells/ahv_nocell_1/ahv_nocell_1.toml"), &tech).unwrap_err();
    assert_eq!(e.cell, "ahv_nocell_1");
    assert!(e.message.contains("cannot read the symbolic file"), "{e}");
}

#[test]
fn an_unknown_net_fails() {
    let tech = tech();
    let e = build_text(&tech, &inverter_text().replacen("drain = \"Y\"", "drain = \"YY\"", 1)).unwrap_err();
    assert_eq!((e.cell.as_str(), e.item.as_str()), ("ahv_inv_1", "device MN"));
    assert!(e.message.contains("unknown net YY"), "{e}");
}

#[test]
fn garbled_and_missing_templates_fail() {
    let e = ahvgen::tech::Tech::parse("template", "kit = \"ihp-sg13g2\"\n[layers\n").unwrap_err();
    assert!(e.message.starts_with("garbled row template"), "{e}");
    let text = std::fs::read_to_string(root().join("tech/ahv_template.toml")).unwrap();
    let e = ahvgen::tech::Tech::parse("template", &text.replace("\"M1.b\" = 0.18\n", "")).unwrap_err();
    assert_eq!(e.item, "rule M1.b");
    let e = ahvgen::tech::Tech::load(&root().join("tech/nokit_template.toml")).unwrap_err();
    assert!(e.message.contains("cannot read the row template"), "{e}");
}

#[test]
fn an_edge_rule_naming_an_unknown_rule_or_layer_fails() {
    let text = std::fs::read_to_string(root().join("tech/ahv_template.toml")).unwrap();
    let e = ahvgen::tech::Tech::parse("template", &text.replacen("pSD = \"pSD.b\"", "pSD = \"pSD.q\"", 1)).unwrap_err();
    assert!(e.item == "edges layer pSD" && e.message.contains("names rule pSD.q"), "{e}");
    let e = ahvgen::tech::Tech::parse("template", &text.replacen("\"ThickGateOx\", \"DigiBnd\"", "\"ThickOx\", \"DigiBnd\"", 1)).unwrap_err();
    assert_eq!(e.item, "edges band ThickOx");
    let start = text.find("[edges]").unwrap();
    let end = text.find("[taps]").unwrap();
    let e = ahvgen::tech::Tech::parse("template", &format!("{}{}", &text[..start], &text[end..])).unwrap_err();
    assert!(e.message.contains("garbled") && e.message.contains("edges"), "{e}");
}

#[test]
fn a_device_missing_from_the_columns_fails() {
    let tech = tech();
    let e = build_text(&tech, &inverter_text().replace("columns = [[\"MN\", \"MP\"]]", "columns = [[\"MN\"]]")).unwrap_err();
    assert_eq!(e.item, "device MP");
}

/// A bad cell among good ones stops ahvgen, which then writes no GDS at all and removes the bad
/// cell's earlier output.
#[test]
fn a_bad_cell_writes_no_gds() {
    let bad = inverter_text().replace("ahv_inv_1", "ahv_bad_1").replacen("gate = \"A\"", "gate = \"Q\"", 1);
    let work = work_folder("bad", &[("ahv_inv_1", inverter_text()), ("ahv_bad_1", bad)]);
    std::fs::create_dir_all(work.join("out/gds")).unwrap();
    std::fs::write(work.join("out/gds/ahv_bad_1.gds"), b"stale").unwrap();
    let out = run_ahvgen(&work, &root().join("tech/ahv_template.toml"));
    let stderr = String::from_utf8_lossy(&out.stderr);
    assert!(!out.status.success());
    assert!(stderr.contains("ahv_bad_1: device MN: gate is on unknown net Q"), "{stderr}");
    let left: Vec<_> = std::fs::read_dir(work.join("out/gds")).unwrap().collect();
    assert!(left.is_empty(), "GDS left behind: {left:?}");
    let _ = std::fs::remove_dir_all(&work);
}

/// A run writes under its output folder and nowhere else, the site LEF included.
#[test]
fn views_are_written_only_under_the_output_folder() {
    let work = std::env::temp_dir().join(format!("ahvgen_out_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&work);
    std::fs::create_dir_all(work.join("cells/ahv_inv_1")).unwrap();
    std::fs::write(work.join("cells/ahv_inv_1/ahv_inv_1.toml"), inverter_text()).unwrap();
    let out = Command::new(env!("CARGO_BIN_EXE_ahvgen"))
        .current_dir(&work)
        .args(["--tech", root().join("tech/ahv_template.toml").to_str().unwrap()])
        .output()
        .unwrap();
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    let mut top: Vec<String> = std::fs::read_dir(&work).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().to_string()).collect();
    top.sort();
    assert_eq!(top, ["build", "cells"]);
    assert!(work.join("build/lef/ahv_site.lef").exists() && work.join("build/lef/ahv_inv_1.lef").exists());
    let _ = std::fs::remove_dir_all(&work);
}

/// A cell folder with a schematic and no symbolic file holds a cell not drawn yet and is passed
/// over with a note; a folder with neither stops the run.
#[test]
fn a_schematic_alone_is_not_drawn_and_an_empty_folder_fails() {
    let work = std::env::temp_dir().join(format!("ahvgen_undrawn_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&work);
    std::fs::create_dir_all(work.join("cells/ahv_inv_1")).unwrap();
    std::fs::create_dir_all(work.join("cells/ahv_rx_9")).unwrap();
    std::fs::write(work.join("cells/ahv_inv_1/ahv_inv_1.toml"), inverter_text()).unwrap();
    std::fs::write(work.join("cells/ahv_rx_9/ahv_rx_9.spice"), "* schematic only\n").unwrap();
    let run = || {
        Command::new(env!("CARGO_BIN_EXE_ahvgen"))
            .args(["--tech", root().join("tech/ahv_template.toml").to_str().unwrap()])
            .args(["--cells", work.join("cells").to_str().unwrap()])
            .args(["--out", work.join("out").to_str().unwrap()])
            .output()
            .unwrap()
    };
    let out = run();
    let stdout = String::from_utf8_lossy(&out.stdout);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    assert!(stdout.contains("ahv_rx_9 has a schematic and no symbolic layout yet"), "{stdout}");
    assert!(work.join("out/gds/ahv_inv_1.gds").exists() && !work.join("out/gds/ahv_rx_9.gds").exists());

    std::fs::create_dir_all(work.join("cells/ahv_empty_1")).unwrap();
    let out = run();
    assert!(!out.status.success());
    assert!(String::from_utf8_lossy(&out.stderr).contains("ahv_empty_1"), "{}", String::from_utf8_lossy(&out.stderr));
    let _ = std::fs::remove_dir_all(&work);
}
