use crate::error::{GenError, Result};
use crate::geom::{snap_down, snap_up, um, Nm};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

/// Rule names the generator draws from. A template without one of them is refused.
pub const RULES_USED: &[&str] = &[
    "Act.a", "Act.b", "Act.d", "Gat.a3", "Gat.a4", "Gat.b", "Gat.b1", "Gat.c", "Gat.d", "Cnt.a", "Cnt.b",
    "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "Cnt.g1", "M1.a", "M1.b", "M1.c1", "M1.d", "M1.e", "M2.a", "M2.b",
    "M2.c", "M2.c1", "M2.d", "V1.a", "V1.b", "V1.c", "V1.c1", "NW.a", "NW.b", "NW.b1", "NW.c1.dig", "NW.d1.dig",
    "NW.e1.dig", "NW.f1.dig", "pSD.a", "pSD.b", "pSD.c", "pSD.c1", "pSD.d", "pSD.i1", "pSD.j1", "pSD.k",
    "TGO.a", "TGO.e", "LU.a", "LU.b", "grid",
];

pub const LAYERS_USED: &[&str] = &[
    "Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal1.text", "Metal2", "Metal2.pin", "Metal2.text",
    "pSD", "DigiBnd", "Via1", "NWell", "ThickGateOx", "prBoundary",
];

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct TechFile {
    kit: String,
    layers: BTreeMap<String, [i16; 2]>,
    rules: BTreeMap<String, f64>,
    lengths: BTreeMap<String, f64>,
    site: SiteFile,
    metal1: Metal1File,
    metal2: Metal2File,
    rail: Vec<RailFile>,
    wells: WellsFile,
    zones: ZonesFile,
    island: IslandFile,
    edges: EdgesFile,
    taps: TapsFile,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct SiteFile {
    name: String,
    width: f64,
    height: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Metal1File {
    pitch: f64,
    signal_first: i64,
    signal_last: i64,
    wire: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Metal2File {
    pitch: f64,
    offset: f64,
    wire: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RailFile {
    net: String,
    y: f64,
    width: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct WellsFile {
    nwell_bottom: f64,
    side_nwell: f64,
    psd_bottom: f64,
    psd_top: f64,
    side_margin: f64,
    thick_gate_grow: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ZonesFile {
    nmos: [f64; 2],
    pmos: [f64; 2],
    gate_track: i64,
    island_gate_track: i64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct IslandFile {
    vdd_band_bottom: f64,
    side_clearance: f64,
    top_max: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct EdgesFile {
    space: BTreeMap<String, String>,
    top_bands: Vec<String>,
    bottom_bands: Vec<String>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct TapsFile {
    tie: [f64; 2],
}

/// The rule for shapes near the shared top and bottom edges: a layer's space rule, and the
/// layers drawn as full-width bands at each edge.
#[derive(Clone, Debug)]
pub struct EdgeRule {
    /// Layer key to the name and value of its space rule.
    pub space: BTreeMap<String, (String, Nm)>,
    pub top_bands: Vec<String>,
    pub bottom_bands: Vec<String>,
}

#[derive(Clone, Debug)]
pub struct Rail {
    pub net: String,
    pub y: Nm,
    pub width: Nm,
}

/// The row template and rule values, in nanometres.
#[derive(Clone, Debug)]
pub struct Tech {
    pub kit: String,
    pub layers: BTreeMap<String, (i16, i16)>,
    rules: BTreeMap<String, Nm>,
    pub site_name: String,
    pub site_width: Nm,
    pub height: Nm,
    pub m1_pitch: Nm,
    pub signal_first: i64,
    pub signal_last: i64,
    pub m1_wire: Nm,
    pub m2_pitch: Nm,
    pub m2_offset: Nm,
    pub m2_wire: Nm,
    pub rails: Vec<Rail>,
    pub nwell_bottom: Nm,
    pub side_nwell: Nm,
    pub psd_bottom: Nm,
    pub psd_top: Nm,
    pub side_margin: Nm,
    pub thick_gate_grow: Nm,
    pub nmos_zone: (Nm, Nm),
    pub pmos_zone: (Nm, Nm),
    pub gate_track: i64,
    pub island_gate_track: i64,
    pub island_band_bottom: Nm,
    pub island_side_clearance: Nm,
    pub island_top_max: Nm,
    pub edges: EdgeRule,
    /// Least gate length of each device model, the length its rating holds from.
    pub rated_length: BTreeMap<String, Nm>,
    /// x range of the tie Activ in the tap cell.
    pub tap_tie: (Nm, Nm),
}

/// Device models with the layout rule of their shortest drawable gate.
pub const MODELS: [(&str, &str); 2] = [("sg13_hv_nmos", "Gat.a3"), ("sg13_hv_pmos", "Gat.a4")];

impl Tech {
    pub fn load(path: &Path) -> Result<Tech> {
        let name = path.display().to_string();
        let text = std::fs::read_to_string(path)
            .map_err(|e| GenError::new(&name, "", format!("cannot read the row template: {e}")))?;
        Tech::parse(&name, &text)
    }

    pub fn parse(name: &str, text: &str) -> Result<Tech> {
        let file: TechFile =
            toml::from_str(text).map_err(|e| GenError::new(name, "", format!("garbled row template: {}", e.message())))?;
        for layer in LAYERS_USED {
            if !file.layers.contains_key(*layer) {
                return Err(GenError::new(name, format!("layer {layer}"), "missing from [layers]"));
            }
        }
        for rule in RULES_USED {
            if !file.rules.contains_key(*rule) {
                return Err(GenError::new(name, format!("rule {rule}"), "missing from [rules]"));
            }
        }
        let rules: BTreeMap<String, Nm> = file.rules.iter().map(|(k, v)| (k.clone(), um(*v))).collect();
        let grid = rules["grid"];
        let mut rails = Vec::new();
        for rail in &file.rail {
            rails.push(Rail { net: rail.net.clone(), y: um(rail.y), width: um(rail.width) });
        }
        for supply in ["VSS", "VDD", "VDDL"] {
            if !rails.iter().any(|r| r.net == supply) {
                return Err(GenError::new(name, format!("rail {supply}"), "missing from the [[rail]] list"));
            }
        }
        let mut space = BTreeMap::new();
        for (layer, rule) in &file.edges.space {
            if !LAYERS_USED.contains(&layer.as_str()) {
                return Err(GenError::new(name, format!("edges layer {layer}"), "is not a layer of [layers]"));
            }
            let Some(value) = rules.get(rule) else {
                return Err(GenError::new(name, format!("edges layer {layer}"), format!("names rule {rule}, which [rules] lacks")));
            };
            space.insert(layer.clone(), (rule.clone(), *value));
        }
        for layer in file.edges.top_bands.iter().chain(&file.edges.bottom_bands) {
            if !LAYERS_USED.contains(&layer.as_str()) {
                return Err(GenError::new(name, format!("edges band {layer}"), "is not a layer of [layers]"));
            }
        }
        let edges = EdgeRule { space, top_bands: file.edges.top_bands, bottom_bands: file.edges.bottom_bands };
        let tech = Tech {
            kit: file.kit,
            layers: file.layers.iter().map(|(k, v)| (k.clone(), (v[0], v[1]))).collect(),
            rules,
            site_name: file.site.name,
            site_width: um(file.site.width),
            height: um(file.site.height),
            m1_pitch: um(file.metal1.pitch),
            signal_first: file.metal1.signal_first,
            signal_last: file.metal1.signal_last,
            m1_wire: um(file.metal1.wire),
            m2_pitch: um(file.metal2.pitch),
            m2_offset: um(file.metal2.offset),
            m2_wire: um(file.metal2.wire),
            rails,
            nwell_bottom: um(file.wells.nwell_bottom),
            side_nwell: um(file.wells.side_nwell),
            psd_bottom: um(file.wells.psd_bottom),
            psd_top: um(file.wells.psd_top),
            side_margin: um(file.wells.side_margin),
            thick_gate_grow: um(file.wells.thick_gate_grow),
            nmos_zone: (um(file.zones.nmos[0]), um(file.zones.nmos[1])),
            pmos_zone: (um(file.zones.pmos[0]), um(file.zones.pmos[1])),
            gate_track: file.zones.gate_track,
            island_gate_track: file.zones.island_gate_track,
            island_band_bottom: um(file.island.vdd_band_bottom),
            island_side_clearance: um(file.island.side_clearance),
            island_top_max: um(file.island.top_max),
            edges,
            rated_length: file.lengths.iter().map(|(k, v)| (k.clone(), um(*v))).collect(),
            tap_tie: (um(file.taps.tie[0]), um(file.taps.tie[1])),
        };
        for model in tech.rated_length.keys() {
            if !MODELS.iter().any(|(m, _)| m == model) {
                return Err(GenError::new(name, format!("lengths {model}"), "is not a device model the generator draws"));
            }
        }
        for (model, rule) in MODELS {
            let Some(&length) = tech.rated_length.get(model) else {
                return Err(GenError::new(name, format!("lengths {model}"), "missing from [lengths]"));
            };
            if length < tech.r(rule) {
                return Err(GenError::new(name, format!("lengths {model}"), format!("is shorter than the layout rule {rule}")));
            }
            if length % (2 * grid) != 0 {
                return Err(GenError::new(name, format!("lengths {model}"), "is not on twice the manufacturing grid"));
            }
        }
        let tie_width = tech.r("Cnt.a") + 2 * tech.r("Cnt.c");
        if tech.tap_tie.1 - tech.tap_tie.0 != tie_width || tech.tap_tie.0 < tech.side_margin {
            return Err(GenError::new(
                name,
                "taps tie",
                format!("must be {} um wide (Cnt.a and Cnt.c) and keep the side margin", crate::geom::fmt_um(tie_width)),
            ));
        }
        let lengths = [
            tech.site_width, tech.height, tech.m1_pitch, tech.m1_wire, tech.m2_pitch, tech.m2_offset, tech.m2_wire,
            tech.nwell_bottom, tech.side_nwell, tech.psd_bottom, tech.psd_top, tech.side_margin, tech.thick_gate_grow,
            tech.tap_tie.0, tech.tap_tie.1,
        ];
        if grid <= 0 || lengths.iter().any(|v| v.rem_euclid(grid) != 0) {
            return Err(GenError::new(name, "template", "a length is off the manufacturing grid"));
        }
        if tech.height % tech.m1_pitch != 0 {
            return Err(GenError::new(name, "site", "height is not a whole number of Metal1 tracks"));
        }
        if tech.signal_first < 1 || tech.signal_last <= tech.signal_first {
            return Err(GenError::new(name, "metal1", "the signal track range is empty"));
        }
        Ok(tech)
    }

    /// A rule value in nm; the name must be one of RULES_USED.
    pub fn r(&self, name: &str) -> Nm {
        match self.rules.get(name) {
            Some(v) => *v,
            None => panic!("rule {name} is not in RULES_USED"),
        }
    }

    /// Area rules are given in um2; this returns nm2.
    pub fn area_rule(&self, name: &str) -> i128 {
        let value = self.r(name) as i128;
        value * 1000
    }

    /// The longest tap column pitch, in whole sites, at which the point midway between two columns lies
    /// within LU.a and LU.b of both ties.
    pub fn max_tap_pitch(&self) -> Nm {
        let reach = self.r("LU.a").min(self.r("LU.b"));
        let tie = self.tap_tie.1 - self.tap_tie.0;
        snap_down(2 * reach + tie, self.site_width)
    }

    pub fn grid(&self) -> Nm {
        self.r("grid")
    }

    /// How far a layer that is no band keeps from the top and bottom edges: half its space rule,
    /// on the grid.
    pub fn edge_clearance(&self, layer: &str) -> Option<Nm> {
        self.edges.space.get(layer).map(|(_, space)| snap_up(space / 2, self.grid()))
    }

    pub fn layer(&self, name: &str) -> (i16, i16) {
        self.layers[name]
    }

    pub fn rail(&self, net: &str) -> Option<&Rail> {
        self.rails.iter().find(|r| r.net == net)
    }

    pub fn track_y(&self, track: i64) -> Nm {
        track * self.m1_pitch
    }

    pub fn signal_tracks(&self) -> Vec<i64> {
        (self.signal_first..=self.signal_last).collect()
    }

    /// Metal2 track x positions inside a cell of the given width.
    pub fn m2_columns(&self, width: Nm) -> Vec<Nm> {
        let mut columns = Vec::new();
        let mut x = self.m2_offset;
        while x < width {
            columns.push(x);
            x += self.m2_pitch;
        }
        columns
    }

    /// Highest NMOS gate top: pSD keeps pSD.j1 from it and the NWell keeps NW.d1.dig.
    pub fn nmos_gate_top(&self) -> Nm {
        (self.psd_bottom - self.r("pSD.j1")).min(self.nwell_bottom - self.r("NW.d1.dig")).min(self.nmos_zone.1)
    }

    /// Lowest PMOS gate bottom: pSD encloses it by pSD.i1 and the NWell by NW.c1.dig.
    pub fn pmos_gate_bottom(&self) -> Nm {
        (self.psd_bottom + self.r("pSD.i1")).max(self.nwell_bottom + self.r("NW.c1.dig")).max(self.pmos_zone.0)
    }
}
