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
            let function = match &p.function {
                Some(text) => Some(Expr::parse(text).map_err(|m| CharError::new(&name, &format!("pin {}", p.name), "", m))?),
                None => None,
            };
            pins.push(Pin { name: p.name, output, function, function_text: p.function, supply: p.supply.unwrap_or_else(|| "VDD".into()) });
        }
        let cell = Cell { name, pins };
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
}
