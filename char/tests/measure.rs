use ahvchar::cell::Cell;
use ahvchar::characterise::{self, Environment, Grid};
use ahvchar::corner::Corner;
use std::path::PathBuf;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).parent().unwrap().to_path_buf()
}

fn typ() -> Corner {
    Corner { name: "typ".into(), process: "tt".into(), vdd: 3.3, vddl: 1.2, temp: 25.0 }
}

fn env(work: &str, jobs: usize) -> Environment {
    let pdk = PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()));
    let (models, osdi) = Environment::kit_files(&pdk, "ihp-sg13g2");
    let work = std::env::temp_dir().join(format!("ahvchar_{work}_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&work);
    Environment { netlists: root().join("tests/cases"), lef: root().join("tests/cases"), work, models, osdi, jobs }
}

fn rc_cell(input_supply: &str, output_supply: &str) -> Cell {
    let text = std::fs::read_to_string(root().join("tests/cases/rc_stage.toml")).unwrap();
    let text = text
        .replacen("direction = \"input\"", &format!("direction = \"input\"\nsupply = \"{input_supply}\""), 1)
        .replacen("direction = \"output\"", &format!("direction = \"output\"\nsupply = \"{output_supply}\""), 1);
    Cell::parse("rc_stage", &text).unwrap()
}

/// A near step into RC: 50 % delay 0.69 RC and 20 to 80 % slew 1.39 RC, on both edges.
fn check_rc(supply: &str) {
    let grid = Grid { slews: vec![0.001, 2.0], loads: vec![0.001], cap_slew: 0.001, cap_load: 0.001, max_transition: 5.0 };
    let e = env(&format!("rc_{supply}"), 2);
    let (cells, _) = characterise::corner(&e, &typ(), &[rc_cell(supply, supply)], &grid, &Default::default(), &Default::default()).unwrap();
    let arc = &cells[0].arcs[0];
    let rc = 10e3 * (100e-15 + 1e-15) * 1e9;
    let ramp_half = characterise::full_ramp(0.001) / 2.0;
    for (name, delay, slew) in [("rise", &arc.cell_rise, &arc.rise_transition), ("fall", &arc.cell_fall, &arc.fall_transition)] {
        let d = delay.values[0][0];
        let s = slew.values[0][0];
        assert!((d - (0.693 * rc + ramp_half)).abs() < 0.02 * rc, "{supply} {name}: delay {d} ns against {} ns", 0.693 * rc);
        assert!((s - 1.386 * rc).abs() < 0.02 * rc, "{supply} {name}: slew {s} ns against {} ns", 1.386 * rc);
    }
    // The input sees the whole capacitance through R over a slow edge: about 101 fF.
    let cap = &cells[0].caps[0];
    assert!(cap.rise > 0.05 && cap.rise < 0.2, "{supply}: input capacitance {} pF", cap.rise);
}

#[test]
fn rc_stage_against_hand_calculation() {
    check_rc("VDD");
}

/// DR-1: a pin on VDDL is driven to VDDL and measured at thresholds of VDDL.
#[test]
fn rc_stage_on_vddl_is_measured_against_vddl() {
    check_rc("VDDL");
}

/// The level-shifting stage of the given direction, with its pins declared on `input` and `output`.
fn ls_cell(direction: &str, input: &str, output: &str) -> Cell {
    let text = std::fs::read_to_string(root().join("tests/cases/rc_stage.toml")).unwrap();
    let text = text
        .replacen("name = \"rc_stage\"", &format!("name = \"ls_stage_{direction}\""), 1)
        .replacen("direction = \"input\"", &format!("direction = \"input\"\nsupply = \"{input}\""), 1)
        .replacen("direction = \"output\"", &format!("direction = \"output\"\nsupply = \"{output}\""), 1);
    Cell::parse(&format!("ls_stage_{direction}"), &text).unwrap()
}

/// A pin pair on different supplies: the input is driven to and timed at half of its own supply,
/// the output at half of its own, so the stage gives the hand calculation of the RC stage in both
/// directions.
#[test]
fn level_shifting_stage_against_hand_calculation_in_both_directions() {
    let grid = Grid { slews: vec![0.001], loads: vec![0.001], cap_slew: 0.001, cap_load: 0.001, max_transition: 5.0 };
    let rc = 10e3 * (100e-15 + 1e-15) * 1e9;
    let ramp_half = characterise::full_ramp(0.001) / 2.0;
    for (direction, input, output) in [("up", "VDDL", "VDD"), ("down", "VDD", "VDDL")] {
        let e = env(&format!("ls_{direction}"), 2);
        let (cells, _) = characterise::corner(&e, &typ(), &[ls_cell(direction, input, output)], &grid, &Default::default(), &Default::default()).unwrap();
        let arc = &cells[0].arcs[0];
        for (edge, delay, slew) in [("rise", &arc.cell_rise, &arc.rise_transition), ("fall", &arc.cell_fall, &arc.fall_transition)] {
            let (d, s) = (delay.values[0][0], slew.values[0][0]);
            assert!((d - (0.693 * rc + ramp_half)).abs() < 0.02 * rc, "{direction} {edge}: delay {d} ns against {} ns", 0.693 * rc);
            assert!((s - 1.386 * rc).abs() < 0.02 * rc, "{direction} {edge}: slew {s} ns against {} ns", 1.386 * rc);
        }
    }
}

/// The same stages with the supplies of their pins swapped: the output of the up stage, timed at
/// half of VDDL, crosses far too early, and the down stage's output never reaches half of VDD.
#[test]
fn level_shifting_stage_with_swapped_supplies_fails_in_both_directions() {
    let grid = Grid { slews: vec![0.001], loads: vec![0.001], cap_slew: 0.001, cap_load: 0.001, max_transition: 5.0 };
    let rc = 10e3 * (100e-15 + 1e-15) * 1e9;
    let e = env("ls_up_swapped", 1);
    let (cells, _) = characterise::corner(&e, &typ(), &[ls_cell("up", "VDDL", "VDDL")], &grid, &Default::default(), &Default::default()).unwrap();
    let d = cells[0].arcs[0].cell_rise.values[0][0];
    assert!(d < 0.4 * rc, "up, output timed at half of VDDL: delay {d} ns");
    let e = env("ls_down_swapped", 1);
    assert!(characterise::corner(&e, &typ(), &[ls_cell("down", "VDD", "VDD")], &grid, &Default::default(), &Default::default()).is_err(), "down, output timed at half of VDD");
}

/// An output declared on VDD but swinging to VDDL never reaches 80 % of VDD: the run must stop,
/// naming the cell, the arc and the corner.
#[test]
fn a_failed_measure_stops_the_run() {
    let grid = Grid { slews: vec![0.01], loads: vec![0.001], cap_slew: 0.01, cap_load: 0.001, max_transition: 5.0 };
    let e = env("fail", 1);
    let err = characterise::corner(&e, &typ(), &[rc_cell("VDDL", "VDD")], &grid, &Default::default(), &Default::default()).unwrap_err();
    assert_eq!(err.cell, "rc_stage");
    assert_eq!(err.corner, "typ");
    assert!(err.item.starts_with("arc A to Y"), "{err}");
    assert!(err.message.contains("measure") || err.message.contains("ngspice"), "{err}");
}

#[test]
fn a_missing_netlist_fails() {
    let grid = Grid { slews: vec![0.01], loads: vec![0.001], cap_slew: 0.01, cap_load: 0.001, max_transition: 5.0 };
    let mut e = env("missing", 1);
    e.netlists = root().join("tests/nocases");
    let err = characterise::corner(&e, &typ(), &[rc_cell("VDD", "VDD")], &grid, &Default::default(), &Default::default()).unwrap_err();
    assert_eq!((err.cell.as_str(), err.item.as_str()), ("rc_stage", "netlist"));
    assert!(err.message.contains("missing netlist"), "{err}");
}

/// An output slew past the ceiling is a value outside its table: the RC stage's 1.40 ns against 1.40
/// passes only in the hand calculation; here the ceiling is just under it.
#[test]
fn an_output_slew_past_the_table_fails() {
    let grid = Grid { slews: vec![0.01], loads: vec![0.001], cap_slew: 0.01, cap_load: 0.001, max_transition: 1.39 };
    let e = env("past", 1);
    let err = characterise::corner(&e, &typ(), &[rc_cell("VDD", "VDD")], &grid, &Default::default(), &Default::default()).unwrap_err();
    assert!(err.message.contains("lies outside the table's slews"), "{err}");
}

#[test]
fn results_do_not_depend_on_the_job_count() {
    let grid = Grid { slews: vec![0.01, 2.0], loads: vec![0.001, 0.01], cap_slew: 0.01, cap_load: 0.001, max_transition: 5.0 };
    let one = characterise::corner(&env("one", 1), &typ(), &[rc_cell("VDD", "VDD")], &grid, &Default::default(), &Default::default()).unwrap().0;
    let three = characterise::corner(&env("three", 3), &typ(), &[rc_cell("VDD", "VDD")], &grid, &Default::default(), &Default::default()).unwrap().0;
    assert_eq!(one[0].arcs[0].cell_rise, three[0].arcs[0].cell_rise);
    assert_eq!(one[0].arcs[0].fall_energy, three[0].arcs[0].fall_energy);
}

/// The two outputs of the RC pair, declared in the given order.
fn rc_pair(first: &str, second: &str) -> Cell {
    let pin = |name: &str| format!("[[pin]]\nname = \"{name}\"\ndirection = \"output\"\nfunction = \"A\"\n");
    let text = format!("[cell]\nname = \"rc_pair\"\n[[pin]]\nname = \"A\"\ndirection = \"input\"\n{}{}", pin(first), pin(second));
    Cell::parse("rc_pair", &text).unwrap()
}

/// Each output gets the load where its own slew reaches the ceiling, 1.386 R (100 fF + load) =
/// 2 ns: 44.3 fF for Y (10 kohm) and 80.4 fF for Z (8 kohm), whichever pin comes first.
#[test]
fn unequal_load_limits_of_two_outputs_in_either_order() {
    let grid = Grid { slews: vec![0.001], loads: vec![0.001, 0.05, 0.1], cap_slew: 0.001, cap_load: 0.001, max_transition: 2.0 };
    let hand = |r: f64| 2.0e-9 / (1.386 * r) * 1e12 - 0.1;
    for (first, second) in [("Y", "Z"), ("Z", "Y")] {
        let e = env(&format!("limits_{first}"), 2);
        let (limits, windows) = characterise::load_limits(&e, &typ(), &[rc_pair(first, second)], &grid).unwrap();
        let y = limits[&("rc_pair".to_string(), "Y".to_string())];
        let z = limits[&("rc_pair".to_string(), "Z".to_string())];
        assert!((y - hand(10e3)).abs() < 0.02 * hand(10e3), "{first} first: Y limit {y} pF against {} pF", hand(10e3));
        assert!((z - hand(8e3)).abs() < 0.02 * hand(8e3), "{first} first: Z limit {z} pF against {} pF", hand(8e3));

        // Delay plus twice the slew over the usual 3 ns window at 50 fF: 5.2 ns for Y and 4.2 ns for Z.
        let window = |pin: &str| windows[&("rc_pair".to_string(), pin.to_string())];
        assert_eq!((window("Y"), window("Z")), (2.0, 1.5), "{first} first: {windows:?}");
        let loads: characterise::Loads = limits.iter().map(|(k, l)| (k.clone(), characterise::limited_loads(&grid.loads, *l))).collect();
        let (cells, _) = characterise::corner(&e, &typ(), &[rc_pair(first, second)], &grid, &loads, &windows).unwrap();
        let text = ahvchar::liberty::write(&typ(), &grid, &cells, &Default::default(), "a test");
        for (pin, limit) in [("Y", y), ("Z", z)] {
            let block = text.split(&format!("pin ({pin})")).nth(1).unwrap();
            let written: f64 = block.split("max_capacitance : ").nth(1).unwrap().split(';').next().unwrap().trim().parse().unwrap();
            assert!(written <= limit && written > 0.97 * limit, "{first} first: {pin} max_capacitance {written} against its limit {limit}");
            let arc = cells[0].arcs.iter().find(|a| a.output == pin).unwrap();
            assert_eq!(*arc.rise_transition.index_2.last().unwrap(), written, "{pin}: its tables end at its own limit");
            assert!(arc.rise_transition.values.iter().flatten().all(|s| *s <= grid.max_transition), "{pin}: a slew past the ceiling");
        }
    }
}

/// An output whose slew passes the ceiling just past the last grid load gets a limit below it;
/// one that stays within it there keeps the grid's last load.
#[test]
fn a_slew_just_past_the_ceiling_at_the_last_load_lowers_the_limit() {
    // Z through 8 kohm reaches 1.663 ns at 50 fF.
    let e = env("limits_edge", 2);
    let over = Grid { slews: vec![0.001], loads: vec![0.001, 0.05], cap_slew: 0.001, cap_load: 0.001, max_transition: 1.66 };
    let limits = characterise::load_limits(&e, &typ(), &[rc_pair("Y", "Z")], &over).unwrap().0;
    let z = limits[&("rc_pair".to_string(), "Z".to_string())];
    assert!(z < 0.05 && z > 0.049, "Z limit {z} pF");
    let within = Grid { max_transition: 1.67, ..over };
    let limits = characterise::load_limits(&e, &typ(), &[rc_pair("Y", "Z")], &within).unwrap().0;
    assert!(!limits.contains_key(&("rc_pair".to_string(), "Z".to_string())), "{limits:?}");
}

/// After a 10 ps edge at fast the supply current rings from point to point, so a power read at one
/// point could pass for tens of fJ of leakage. Each edge's internal energy must match the energy that
/// one full cycle of A draws in the same half, less the load's C x VDD^2 on the rising output.
#[test]
fn internal_energy_of_a_fast_edge_matches_a_full_cycle() {
    let fast = Corner { name: "fast".into(), process: "ff".into(), vdd: 3.6, vddl: 1.32, temp: -40.0 };
    let grid = Grid { slews: vec![0.01], loads: vec![0.001], cap_slew: 0.01, cap_load: 0.001, max_transition: 5.0 };
    let text = std::fs::read_to_string(root().join("tests/cases/cmos_stage.toml")).unwrap();
    let cell = Cell::parse("cmos_stage", &text).unwrap();
    let e = env("cmos_energy", 1);
    let (cells, _) = characterise::corner(&e, &fast, &[cell], &grid, &Default::default(), &Default::default()).unwrap();
    let arc = &cells[0].arcs[0];
    let (rise, fall) = (arc.rise_energy.values[0][0], arc.fall_energy.values[0][0]);

    let ramp = characterise::full_ramp(0.01);
    let netlist = root().join("tests/cases/cmos_stage.spice");
    let deck = format!(
        "* full cycle of cmos_stage\n.lib '{models}' mos_ff\n.temp -40\n.include '{netlist}'\nxdut A Y VDD VDDL VSS cmos_stage\n\
         vvdd VDD 0 3.6\nvvddl VDDL 0 1.32\nvvss VSS 0 0\ncload Y 0 1f\n\
         va A 0 pwl(0 3.6 0.1n 3.6 {a}n 0 5n 0 {b}n 3.6)\n.control\ntran 1p 10n 0 1p\n\
         let p = -(v(VDD)*i(vvdd) + v(VDDL)*i(vvddl))\nmeas tran erise integ p from=0 to=4.9n\nmeas tran efall integ p from=4.9n to=10n\n\
         echo \"ahvchar erise=$&erise efall=$&efall\"\nquit\n.endc\n.end\n",
        models = e.models.display(),
        netlist = netlist.display(),
        a = 0.1 + ramp,
        b = 5.0 + ramp,
    );
    let rows = ahvchar::ngspice::run(&e.work.join("cycle"), &deck, &e.osdi).unwrap();
    let load = 1e-15 * 3.6 * 3.6;
    let (cycle_rise, cycle_fall) = ((rows[0]["erise"] - load) * 1e12, rows[0]["efall"] * 1e12);
    assert!((rise - cycle_rise).abs() < 0.002, "rise: {rise} pJ in the table against {cycle_rise} pJ over a cycle");
    assert!((fall - cycle_fall).abs() < 0.002, "fall: {fall} pJ in the table against {cycle_fall} pJ over a cycle");
}
