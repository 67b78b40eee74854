// cells/NAME/cell.toml with the port order of the CDL.

use std::path::Path;

use crate::logic::Expr;
use crate::netlist;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinKind {
    Input,
    Output,
    Power,
    Ground,
}

/// One arc of the FO4 bench: the kit cell that stands in for an output, in the same arc.
#[derive(Clone, Debug, PartialEq)]
pub struct Fo4Arc {
    pub output: String,
    pub against: String,
    pub input: String,
    pub side: Vec<(String, bool)>,
}

#[derive(Clone, Debug)]
pub struct CellSpec {
    pub name: String,
    pub about: String,
    pub pins: Vec<(String, PinKind)>,
    pub functions: Vec<(String, Expr)>,
    pub area_against: Vec<String>,
    pub fo4: Vec<Fo4Arc>,
}

fn text<'a>(table: &'a toml::Table, key: &str, file: &str) -> Result<&'a str, String> {
    table.get(key).and_then(|value| value.as_str()).ok_or_else(|| format!("{file}: missing text '{key}'"))
}

fn side_state(text: &str, file: &str) -> Result<Vec<(String, bool)>, String> {
    let mut state = Vec::new();
    for term in text.split(',').map(str::trim).filter(|term| !term.is_empty()) {
        let (pin, value) = term.split_once('=').ok_or_else(|| format!("{file}: side state '{text}' is not PIN=0 or PIN=1"))?;
        let value = match value.trim() {
            "0" => false,
            "1" => true,
            other => return Err(format!("{file}: side state '{text}': {other} is not 0 or 1")),
        };
        state.push((pin.trim().to_string(), value));
    }
    Ok(state)
}

impl CellSpec {
    /// Reads cell.toml and takes the pin order from the cell's CDL.
    pub fn load(root: &Path, cell: &str) -> Result<CellSpec, String> {
        let folder = root.join("cells").join(cell);
        let toml_path = folder.join("cell.toml");
        let source = std::fs::read_to_string(&toml_path).map_err(|error| format!("{}: {error}", toml_path.display()))?;
        let cdl = netlist::read(&folder.join(format!("{cell}.cdl"))).map_err(|error| error.to_string())?;
        let subckt = cdl.iter().find(|subckt| subckt.name == cell).ok_or_else(|| format!("{cell}.cdl has no subcircuit {cell}"))?;
        CellSpec::parse(&source, &toml_path.display().to_string(), &subckt.ports)
    }

    pub fn parse(source: &str, file: &str, ports: &[String]) -> Result<CellSpec, String> {
        let document: toml::Table = source.parse().map_err(|error| format!("{file}: {error}"))?;
        let section = |name: &str| document.get(name).and_then(|value| value.as_table()).ok_or_else(|| format!("{file}: missing [{name}]"));
        let cell = section("cell")?;
        let name = text(cell, "name", file)?.to_string();
        let about = text(cell, "about", file)?.to_string();

        // PINS, in port order
        let pin_table = section("pins")?;
        let mut pins = Vec::new();
        for port in ports {
            let kind = match pin_table.get(port).and_then(|value| value.as_str()) {
                Some("input") => PinKind::Input,
                Some("output") => PinKind::Output,
                Some("power") => PinKind::Power,
                Some("ground") => PinKind::Ground,
                Some(other) => return Err(format!("{file}: pin {port} has unknown direction '{other}'")),
                None => return Err(format!("{file}: port {port} of the CDL is not in [pins]")),
            };
            pins.push((port.clone(), kind));
        }
        if let Some(extra) = pin_table.keys().find(|key| !ports.contains(key)) {
            return Err(format!("{file}: pin {extra} is not a port of the CDL"));
        }
        for (kind, label) in [(PinKind::Power, "power"), (PinKind::Ground, "ground")] {
            if pins.iter().filter(|(_, pin_kind)| *pin_kind == kind).count() != 1 {
                return Err(format!("{file}: a cell needs exactly one {label} pin"));
            }
        }

        // FUNCTIONS
        let function_table = section("function")?;
        let inputs: Vec<&String> = pins.iter().filter(|(_, kind)| *kind == PinKind::Input).map(|(pin, _)| pin).collect();
        let mut functions = Vec::new();
        for (pin, kind) in &pins {
            if *kind != PinKind::Output {
                continue;
            }
            let expr = Expr::parse(text(function_table, pin, file)?)?;
            if let Some(stray) = expr.pins().iter().find(|used| !inputs.contains(used)) {
                return Err(format!("{file}: function of {pin} reads {stray}, which is not an input"));
            }
            functions.push((pin.clone(), expr));
        }
        if let Some(extra) = function_table.keys().find(|key| !functions.iter().any(|(pin, _)| pin == *key)) {
            return Err(format!("{file}: [function] names {extra}, which is not an output"));
        }

        let area_against = cell
            .get("area_against")
            .and_then(|value| value.as_array())
            .map(|list| list.iter().filter_map(|item| item.as_str().map(String::from)).collect())
            .unwrap_or_default();

        // FO4 ARCS
        let mut fo4 = Vec::new();
        if let Some(table) = document.get("fo4").and_then(|value| value.as_table()) {
            for (output, entry) in table {
                let entry = entry.as_table().ok_or_else(|| format!("{file}: [fo4] {output} is not a table"))?;
                if !functions.iter().any(|(pin, _)| pin == output) {
                    return Err(format!("{file}: [fo4] names {output}, which is not an output"));
                }
                let input = text(entry, "input", file)?.to_string();
                if !inputs.contains(&&input) {
                    return Err(format!("{file}: [fo4] {output} input {input} is not an input"));
                }
                fo4.push(Fo4Arc {
                    output: output.clone(),
                    against: text(entry, "against", file)?.to_string(),
                    input,
                    side: side_state(text(entry, "side", file)?, file)?,
                });
            }
        }
        Ok(CellSpec { name, about, pins, functions, area_against, fo4 })
    }

    pub fn inputs(&self) -> Vec<String> {
        self.pins.iter().filter(|(_, kind)| *kind == PinKind::Input).map(|(pin, _)| pin.clone()).collect()
    }

    pub fn outputs(&self) -> Vec<String> {
        self.pins.iter().filter(|(_, kind)| *kind == PinKind::Output).map(|(pin, _)| pin.clone()).collect()
    }

    pub fn supply(&self, kind: PinKind) -> String {
        self.pins.iter().find(|(_, pin_kind)| *pin_kind == kind).map(|(pin, _)| pin.clone()).unwrap_or_default()
    }

    pub fn function(&self, output: &str) -> Option<&Expr> {
        self.functions.iter().find(|(pin, _)| pin == output).map(|(_, expr)| expr)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const PG: &str = r#"
[cell]
name = "pg"
about = "generate and propagate"
area_against = ["sg13g2_xor2_1"]
[pins]
A = "input"
B = "input"
G = "output"
P = "output"
VDD = "power"
VSS = "ground"
[function]
G = "A & B"
P = "A ^ B"
[fo4]
P = { against = "sg13g2_xor2_1", input = "A", side = "B=0" }
"#;

    fn ports() -> Vec<String> {
        ["A", "B", "G", "P", "VDD", "VSS"].iter().map(|port| port.to_string()).collect()
    }

    #[test]
    fn reads_pins_in_port_order() {
        let spec = CellSpec::parse(PG, "cell.toml", &ports()).unwrap();
        assert_eq!(spec.inputs(), ["A", "B"]);
        assert_eq!(spec.outputs(), ["G", "P"]);
        assert_eq!(spec.fo4[0].side, vec![("B".to_string(), false)]);
        assert_eq!(spec.supply(PinKind::Ground), "VSS");
    }

    #[test]
    fn refuses_mismatches() {
        let cases = [
            (PG.replace("P = \"output\"", ""), "not in [pins]"),
            (PG.replace("G = \"A & B\"", "G = \"A & C\""), "not an input"),
            (PG.replace("G = \"A & B\"", "G = \"A &\""), "unexpected end"),
            (PG.replace("side = \"B=0\"", "side = \"B=x\""), "not 0 or 1"),
            (PG.replace("[function]", "[functions]"), "missing [function]"),
        ];
        for (text, expected) in cases {
            let error = CellSpec::parse(&text, "cell.toml", &ports()).unwrap_err();
            assert!(error.contains(expected), "{error}");
        }
    }
}
