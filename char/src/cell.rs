use crate::error::{CharError, Result};
use crate::function::Expr;
use serde::Deserialize;
use std::path::Path;

#[derive(Deserialize)]
struct CellFile {
    cell: HeadFile,
    #[serde(default)]
    pin: Vec<PinFile>,
}

#[derive(Deserialize)]
struct HeadFile {
    name: String,
}

#[derive(Deserialize)]
struct PinFile {
    name: String,
    direction: String,
    function: Option<String>,
    supply: Option<String>,
}

#[derive(Clone, Debug)]
pub struct Pin {
    pub name: String,
    pub output: bool,
    pub function: Option<Expr>,
    pub function_text: Option<String>,
    pub supply: String,
}

/// What the characteriser takes from a symbolic file: pins, functions and related supplies.
#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub pins: Vec<Pin>,
}

impl Cell {
    pub fn load(path: &Path) -> Result<Cell> {
        let stem = path.file_stem().map(|s| s.to_string_lossy().to_string()).unwrap_or_default();
        let text = std::fs::read_to_string(path)
            .map_err(|e| CharError::new(&stem, "symbolic file", "", format!("cannot read {}: {e}", path.display())))?;
        Cell::parse(&stem, &text)
    }

    pub fn parse(label: &str, text: &str) -> Result<Cell> {
        let file: CellFile =
            toml::from_str(text).map_err(|e| CharError::new(label, "symbolic file", "", format!("garbled: {}", e.message().trim())))?;
        let name = file.cell.name;
        let mut pins = Vec::new();
        for p in file.pin {
            let output = match p.direction.as_str() {
                "input" => false,
                "output" => true,
                other => return Err(CharError::new(&name, &format!("pin {}", p.name), "", format!("direction {other} is not input or output"))),
            };
            let item = format!("pin {}", p.name);
            let supply = p.supply.unwrap_or_else(|| "VDD".into());
            if supply != "VDD" && supply != "VDDL" {
                return Err(CharError::new(&name, &item, "", format!("supply {supply} is neither VDD nor VDDL")));
            }
            if output != p.function.is_some() {
                return Err(CharError::new(&name, &item, "", "an output needs a function and an input has none"));
            }
            let function = match &p.function {
                Some(text) => Some(Expr::parse(text).map_err(|m| CharError::new(&name, &format!("pin {}", p.name), "", m))?),
                None => None,
            };
            pins.push(Pin { name: p.name, output, function, function_text: p.function, supply });
        }
        let cell = Cell { name, pins };
        let supplies = |pins: Vec<&Pin>| -> std::collections::BTreeSet<String> { pins.iter().map(|p| p.supply.clone()).collect() };
        let (ins, outs) = (supplies(cell.inputs()), supplies(cell.outputs()));
        if ins != outs && (ins.len() > 1 || outs.len() > 1) {
            return Err(CharError::new(&cell.name, "pins", "", "a level shifter must have its inputs on one supply and its outputs on one other"));
        }
        for pin in cell.outputs() {
            for var in pin.function.as_ref().map(|f| f.vars()).unwrap_or_default() {
                if !cell.inputs().iter().any(|i| i.name == var) {
                    return Err(CharError::new(&cell.name, &format!("pin {}", pin.name), "", format!("function names {var}, which is no input")));
                }
            }
        }
        Ok(cell)
    }

    pub fn inputs(&self) -> Vec<&Pin> {
        self.pins.iter().filter(|p| !p.output).collect()
    }

    pub fn outputs(&self) -> Vec<&Pin> {
        self.pins.iter().filter(|p| p.output).collect()
    }

    pub fn pin(&self, name: &str) -> &Pin {
        self.pins.iter().find(|p| p.name == name).unwrap()
    }

    /// The input and the output supply of a level shifter, whose inputs and outputs sit on
    /// different supplies; None for any other cell.
    pub fn level_shift(&self) -> Option<(String, String)> {
        let input = self.inputs().first()?.supply.clone();
        let output = self.outputs().first()?.supply.clone();
        (input != output).then_some((input, output))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const INVERTER: &str = "[cell]\nname = \"c\"\n[[pin]]\nname = \"A\"\ndirection = \"input\"\n[[pin]]\nname = \"Y\"\ndirection = \"output\"\nfunction = \"!A\"\n";

    #[test]
    fn reads_pins_and_supplies() {
        let cell = Cell::parse("c", INVERTER).unwrap();
        assert_eq!(cell.inputs().len(), 1);
        assert_eq!(cell.pin("Y").supply, "VDD");
    }

    #[test]
    fn an_unknown_supply_fails() {
        let e = Cell::parse("c", &INVERTER.replace("direction = \"input\"", "direction = \"input\"\nsupply = \"VDDX\"")).unwrap_err();
        assert_eq!(e.item, "pin A");
        assert!(e.message.contains("VDDX"), "{e}");
    }

    #[test]
    fn an_output_without_a_function_fails() {
        let e = Cell::parse("c", &INVERTER.replace("function = \"!A\"\n", "")).unwrap_err();
        assert_eq!(e.item, "pin Y");
    }

    #[test]
    fn a_level_shifter_is_told_by_its_pin_supplies_in_either_direction() {
        let up = Cell::parse("c", &INVERTER.replace("direction = \"input\"", "direction = \"input\"\nsupply = \"VDDL\"")).unwrap();
        assert_eq!(up.level_shift(), Some(("VDDL".to_string(), "VDD".to_string())));
        let down = Cell::parse("c", &INVERTER.replace("function = \"!A\"", "function = \"!A\"\nsupply = \"VDDL\"")).unwrap();
        assert_eq!(down.level_shift(), Some(("VDD".to_string(), "VDDL".to_string())));
        assert_eq!(Cell::parse("c", INVERTER).unwrap().level_shift(), None);
    }

    #[test]
    fn inputs_on_two_supplies_in_a_level_shifter_fail() {
        let text = format!("{INVERTER}[[pin]]\nname = \"B\"\ndirection = \"input\"\nsupply = \"VDDL\"\n").replace("function = \"!A\"", "function = \"!(A & B)\"");
        let e = Cell::parse("c", &text).unwrap_err();
        assert!(e.message.contains("level shifter"), "{e}");
    }

    #[test]
    fn garbled_and_missing_files_fail() {
        assert!(Cell::parse("c", "[cell\nname = ").unwrap_err().message.starts_with("garbled"));
        assert!(Cell::load(std::path::Path::new("cells/ahv_nocell_1/ahv_nocell_1.toml")).is_err());
    }
}
