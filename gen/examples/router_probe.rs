//! Random cells through the router: a count of each outcome, and the symbolic file of every cell that needs rip-ups or fails.
use ahvgen::symbolic::CellSpec;
use ahvgen::tech::Tech;
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::PathBuf;

const USAGE: &str = "usage: cargo run --release -p ahvgen --example router_probe -- [--seed N] [--count N] [--out DIR]";
const NETS: [&str; 7] = ["A", "B", "Y", "n0", "n1", "n2", "n3"];
const NMOS_W: [&str; 4] = ["0.6", "0.8", "1.0", "1.2"];
const PMOS_W: [&str; 4] = ["0.6", "1.0", "1.5", "2.0"];

/// xorshift64*, so that a seed gives the same cells on every machine.
struct Random(u64);

impl Random {
    fn next(&mut self) -> u64 {
        self.0 ^= self.0 >> 12;
        self.0 ^= self.0 << 25;
        self.0 ^= self.0 >> 27;
        self.0.wrapping_mul(0x2545_f491_4f6c_dd1d)
    }

    fn pick<'a>(&mut self, items: &[&'a str]) -> &'a str {
        items[(self.next() % items.len() as u64) as usize]
    }
}

/// One column per NMOS and PMOS pair on a common gate, nets drawn from the pins and four internal nets.
fn random_cell(random: &mut Random, name: &str) -> String {
    let columns = 3 + (random.next() % 5) as usize;
    let mut devices = String::new();
    let mut used = Vec::new();
    for c in 0..columns {
        let gate = random.pick(&NETS);
        used.push(gate);
        for (prefix, model, zone, widths) in [("MN", "sg13_hv_nmos", "n", &NMOS_W), ("MP", "sg13_hv_pmos", "p", &PMOS_W)] {
            let (drain, source) = (random.pick(&NETS), random.pick(&NETS));
            used.extend([drain, source]);
            let length = if zone == "n" { "0.60" } else { "0.50" };
            let w = random.pick(widths);
            let _ = write!(
                devices,
                "\n[[device]]\nname = \"{prefix}{c}\"\ntype = \"{model}\"\nw = {w}\nl = {length}\ndrain = \"{drain}\"\ngate = \"{gate}\"\nsource = \"{source}\"\nzone = \"{zone}\"\n"
            );
        }
    }
    let nets: Vec<&str> = NETS[3..].iter().copied().filter(|n| used.contains(n)).collect();
    let nets = nets.iter().map(|n| format!("\"{n}\"")).collect::<Vec<_>>().join(", ");
    let order = (0..columns).map(|c| format!("[\"MN{c}\", \"MP{c}\"]")).collect::<Vec<_>>().join(", ");
    format!(
        "[cell]\nname = \"{name}\"\nnets = [{nets}]\n\n[[pin]]\nname = \"A\"\ndirection = \"input\"\n\n[[pin]]\nname = \"B\"\ndirection = \"input\"\n\n[[pin]]\nname = \"Y\"\ndirection = \"output\"\nfunction = \"A\"\n{devices}\n[placement]\ncolumns = [{order}]\n"
    )
}

fn main() {
    let mut seed: u64 = 1;
    let mut count: usize = 144;
    let mut out: Option<PathBuf> = None;
    let mut args = std::env::args().skip(1);
    while let Some(arg) = args.next() {
        let value = args.next().unwrap_or_else(|| panic!("{arg} needs a value\n{USAGE}"));
        match arg.as_str() {
            "--seed" => seed = value.parse().unwrap_or_else(|_| panic!("--seed takes a number\n{USAGE}")),
            "--count" => count = value.parse().unwrap_or_else(|_| panic!("--count takes a number\n{USAGE}")),
            "--out" => out = Some(value.into()),
            _ => panic!("unknown option {arg}\n{USAGE}"),
        }
    }
    let tech = Tech::load(&PathBuf::from("tech/ahv_template.toml")).unwrap_or_else(|e| panic!("{e}"));
    let mut random = Random(seed.max(1));
    let mut outcomes: BTreeMap<String, Vec<String>> = BTreeMap::new();
    let mut drawn = 0;
    while drawn < count {
        let name = format!("ahv_probe_{seed}_{drawn}");
        let text = random_cell(&mut random, &name);
        // A draw that the symbolic reader refuses (a pin on no device) is no router case.
        let Ok(spec) = CellSpec::parse(&name, &text, &tech) else { continue };
        drawn += 1;
        let outcome = match ahvgen::build(&tech, &spec) {
            Ok(layout) if layout.rip_ups == 0 => "routes".to_string(),
            Ok(_) => "routes after rip-ups".to_string(),
            Err(e) if e.message.contains("cannot be closed") => "an own-metal gap that cannot be closed".to_string(),
            Err(e) if e.message.contains("no legal path") => "blocked at the rip-up limit".to_string(),
            Err(e) => format!("other: {}", e.message),
        };
        if outcome != "routes" {
            if let Some(folder) = &out {
                let folder = folder.join(&name);
                std::fs::create_dir_all(&folder).unwrap();
                std::fs::write(folder.join(format!("{name}.toml")), &text).unwrap();
            }
        }
        outcomes.entry(outcome).or_default().push(name);
    }
    println!("router probe: seed {seed}, {count} cells of 3 to 7 columns");
    for (outcome, names) in &outcomes {
        let shown: Vec<&String> = names.iter().take(4).collect();
        println!("{:>4}  {outcome}  (first: {})", names.len(), shown.iter().map(|s| s.as_str()).collect::<Vec<_>>().join(", "));
    }
}
