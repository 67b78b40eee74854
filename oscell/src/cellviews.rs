use std::collections::BTreeMap;
use std::path::Path;

use crate::cellspec::{CellSpec, PinKind};
use crate::liberty::{Leakage, LibCell, Liberty, Table, Units};
use crate::logic::{self, Expr};

pub const TYPICAL: &str = "typ_1p20V_25C";
pub const SLOW: &str = "slow_1p08V_125C";
pub const FAST: &str = "fast_1p32V_m40C";
pub const KIT_LIBERTY: &str = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";

const AREA_TOLERANCE: f64 = 0.001; // um2, between the LEF size and the Liberty area

// SIDE STATES

type State = Vec<(String, bool)>;

/// The side state of a Liberty `when`, which must be a product of single pins such as "A&!C".
fn side_state(when: &str) -> Result<State, String> {
    fn collect(expr: &Expr, state: &mut State) -> bool {
        match expr {
            Expr::Pin(pin) => state.push((pin.clone(), true)),
            Expr::Not(inner) => match inner.as_ref() {
                Expr::Pin(pin) => state.push((pin.clone(), false)),
                _ => return false,
            },
            Expr::And(left, right) => return collect(left, state) && collect(right, state),
            _ => return false,
        }
        true
    }
    let expr = Expr::parse(when)?;
    let mut state = Vec::new();
    if !collect(&expr, &mut state) {
        return Err(format!("when \"{when}\" is not a product of single pins"));
    }
    Ok(state)
}

fn state_words(state: &[(String, bool)]) -> String {
    state.iter().map(|(pin, value)| format!("{pin} = {}", *value as u8)).collect::<Vec<_>>().join(", ")
}

/// The sense of an arc over every completion of its side state.
fn sense_of(function: &Expr, input: &str, state: &[(String, bool)], inputs: &[String]) -> Option<&'static str> {
    let free: Vec<&String> = inputs.iter().filter(|pin| *pin != input && !state.iter().any(|(side, _)| side == *pin)).collect();
    let (mut rising, mut falling) = (false, false);
    for bits in 0..1u32 << free.len() {
        let mut values: BTreeMap<String, bool> = state.iter().cloned().collect();
        for (number, pin) in free.iter().enumerate() {
            values.insert(pin.to_string(), bits >> number & 1 == 1);
        }
        values.insert(input.to_string(), false);
        let low = function.eval(&values).ok()?;
        values.insert(input.to_string(), true);
        let high = function.eval(&values).ok()?;
        rising |= !low && high;
        falling |= low && !high;
    }
    match (rising, falling) {
        (true, false) => Some("positive_unate"),
        (false, true) => Some("negative_unate"),
        (true, true) => Some("non_unate"),
        (false, false) => None,
    }
}

fn same_function(left: &Expr, right: &Expr, inputs: &[String]) -> Result<bool, String> {
    for bits in 0..1u32 << inputs.len() {
        let values: BTreeMap<String, bool> = inputs.iter().enumerate().map(|(number, pin)| (pin.clone(), bits >> number & 1 == 1)).collect();
        if left.eval(&values)? != right.eval(&values)? {
            return Ok(false);
        }
    }
    Ok(true)
}

// CELL AGAINST CELL.TOML

/// The Liberty cell must have the pins, directions and functions of cell.toml.
fn checked_cell<'a>(spec: &CellSpec, lib: &'a Liberty) -> Result<LibCell<'a>, String> {
    let cell = lib.cell(&spec.name)?;
    let inputs = spec.inputs();
    for (pin, kind) in &spec.pins {
        let wanted = match kind {
            PinKind::Input => "input",
            PinKind::Output => "output",
            PinKind::Power | PinKind::Ground => continue,
        };
        let found = cell.pin(pin)?;
        let direction = found.direction()?;
        if direction != wanted {
            return Err(format!("{}: pin {pin} of {} is {direction} where cell.toml has {wanted}", lib.file, spec.name));
        }
        if let Some(function) = spec.function(pin) {
            let text = found.function()?;
            let liberty = Expr::parse(&text).map_err(|error| format!("{}: {error}", lib.file))?;
            if !same_function(function, &liberty, &inputs).map_err(|error| format!("{}: function of {pin}: {error}", lib.file))? {
                return Err(format!("{}: function of {pin} is \"{text}\" where cell.toml has {}", lib.file, function.verilog()));
            }
        }
    }
    if let Some(extra) = cell.pins().iter().find(|pin| !spec.pins.iter().any(|(name, _)| name == pin.name())) {
        return Err(format!("{}: pin {} of {} is not in cell.toml", lib.file, extra.name(), spec.name));
    }
    Ok(cell)
}

// ARCS

struct Arc {
    input: String,
    output: String,
    state: Option<State>,
    sense: String,
    rise: Table,
    fall: Table,
}

impl Arc {
    fn name(&self) -> String {
        format!("{} to {}", self.input, self.output)
    }

    fn side(&self, spec: &CellSpec) -> String {
        match &self.state {
            Some(state) => state_words(state),
            None if spec.function(&self.output).map(|function| function.pins().len() > 1).unwrap_or(false) => "any".into(),
            None => "none".into(),
        }
    }

    fn key(&self) -> (String, String, Option<State>) {
        (self.input.clone(), self.output.clone(), self.state.clone())
    }
}

/// Every timing group of the cell, output by output in port order.
fn arcs(spec: &CellSpec, lib: &Liberty) -> Result<Vec<Arc>, String> {
    let cell = checked_cell(spec, lib)?;
    let inputs = spec.inputs();
    let mut found: Vec<Arc> = Vec::new();
    for output in spec.outputs() {
        let function = spec.function(&output).ok_or_else(|| format!("cell.toml gives no function of {output}"))?;
        for timing in cell.pin(&output)?.timing() {
            let at = format!("{}:{}", lib.file, timing.line());
            let input = timing.related_pin()?;
            if !inputs.contains(&input) {
                return Err(format!("{at}: related pin {input} of {output} is not an input"));
            }
            let kind = timing.timing_type()?;
            if kind != "combinational" {
                return Err(format!("{at}: {input} to {output} is {kind}, and the views take combinational arcs only"));
            }
            let state = match timing.when()? {
                Some(when) => {
                    let state = side_state(&when).map_err(|error| format!("{at}: {error}"))?;
                    if let Some((pin, _)) = state.iter().find(|(pin, _)| *pin == input || !inputs.contains(pin)) {
                        return Err(format!("{at}: when \"{when}\" of {input} to {output} holds {pin}, which is not a side input"));
                    }
                    Some(state)
                }
                None => None,
            };
            let sense = timing.timing_sense()?;
            let expected = sense_of(function, &input, state.as_deref().unwrap_or(&[]), &inputs);
            let words = state.as_deref().map(state_words).unwrap_or_else(|| "any side state".into());
            match expected {
                None => return Err(format!("{at}: {input} does not switch {output} at {words}")),
                Some(expected) if expected != sense => return Err(format!("{at}: {input} to {output} at {words} is {sense}, but the function makes it {expected}")),
                Some(_) => {}
            }
            let arc = Arc { input, output: output.clone(), state, sense, rise: timing.cell_rise()?, fall: timing.cell_fall()? };
            if found.iter().any(|other| other.key() == arc.key()) {
                return Err(format!("{at}: a second timing group for {} at {words}", arc.name()));
            }
            found.push(arc);
        }
    }
    if found.is_empty() {
        return Err(format!("{}: {} has no timing groups", lib.file, spec.name));
    }
    Ok(found)
}

// GRID POINT

/// The table point of the views: the second input slew and the second load, and the largest load.
#[derive(Clone, Copy, Debug, PartialEq)]
struct Grid {
    slew: f64,
    load: f64,
    largest_load: f64,
}

fn close(left: f64, right: f64) -> bool {
    (left - right).abs() <= 1e-9 * left.abs().max(right.abs())
}

fn position(index: &[f64], value: f64) -> Option<usize> {
    index.iter().position(|entry| close(*entry, value))
}

fn largest(index: &[f64]) -> Option<usize> {
    (0..index.len()).reduce(|best, number| if index[number] > index[best] { number } else { best })
}

impl Grid {
    fn of(table: &Table, file: &str) -> Result<Grid, String> {
        if table.index_1.len() < 2 || table.index_2.len() < 2 {
            return Err(format!("{file}:{}: {} needs two entries in index_1 and in index_2", table.line, table.kind));
        }
        Ok(Grid { slew: table.index_1[1], load: table.index_2[1], largest_load: table.index_2[largest(&table.index_2).unwrap_or(0)] })
    }

    fn row(&self, table: &Table, file: &str) -> Result<usize, String> {
        position(&table.index_1, self.slew).ok_or_else(|| format!("{file}:{}: {} has no input slew {}, the grid point of the views", table.line, table.kind, self.slew))
    }

    /// The table's value at the grid point, which must be a point of the table.
    fn at(&self, table: &Table, file: &str) -> Result<f64, String> {
        let column = position(&table.index_2, self.load).ok_or_else(|| format!("{file}:{}: {} has no load {}, the grid point of the views", table.line, table.kind, self.load))?;
        table.at(self.row(table, file)?, column)
    }

    /// The table's value at the grid point's input slew and the largest load.
    fn at_largest_load(&self, table: &Table, file: &str) -> Result<f64, String> {
        let column = largest(&table.index_2).filter(|column| close(table.index_2[*column], self.largest_load)).ok_or_else(|| {
            format!("{file}:{}: {} does not end at load {}, as the first delay table does", table.line, table.kind, self.largest_load)
        })?;
        table.at(self.row(table, file)?, column)
    }
}

// NUMBERS

fn trimmed(value: f64) -> String {
    let text = format!("{value:.6}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

fn sentence(about: &str) -> String {
    let about = about.trim();
    let mut chars = about.chars();
    let first = chars.next().map(|first| first.to_uppercase().collect::<String>()).unwrap_or_default();
    let text = format!("{first}{}", chars.as_str());
    if text.ends_with('.') { text } else { format!("{text}.") }
}

// VERILOG

/// The Verilog model with the typical Liberty's delays at the second slew and the second load.
pub fn verilog(spec: &CellSpec, typ: &Liberty) -> Result<String, String> {
    let units = typ.units()?;
    let arcs = arcs(spec, typ)?;
    let grid = Grid::of(&arcs[0].rise, &typ.file)?;
    let nanoseconds = units.time / 1e-9;
    let signals: Vec<&(String, PinKind)> = spec.pins.iter().filter(|(_, kind)| matches!(kind, PinKind::Input | PinKind::Output)).collect();

    let mut text = String::new();
    text += &format!("// {}\n", sentence(&spec.about));
    text += &format!(
        "// Written by `oscell views {name}` from cells/{name}/cell.toml and lib/{lib}.lib, with delays at an input slew of {slew} ns and a load of {load} pF.\n",
        name = spec.name,
        lib = typ.name(),
        slew = trimmed(grid.slew * nanoseconds),
        load = trimmed(grid.load * units.capacitance / 1e-12),
    );
    text += "`timescale 1ns/1ps\n`celldefine\n";
    text += &format!("module {} ({});\n", spec.name, signals.iter().map(|(pin, _)| pin.as_str()).collect::<Vec<_>>().join(", "));
    for (pin, kind) in &signals {
        text += &format!("  {} {pin};\n", if *kind == PinKind::Input { "input" } else { "output" });
    }
    text += "\n";
    for (output, function) in &spec.functions {
        text += &format!("  assign {output} = {};\n", function.verilog());
    }

    text += "\n  specify\n";
    for arc in &arcs {
        let rise = grid.at(&arc.rise, &typ.file)?;
        let fall = grid.at(&arc.fall, &typ.file)?;
        let polarity = match arc.sense.as_str() {
            "positive_unate" => "+",
            "negative_unate" => "-",
            _ => "",
        };
        let condition = arc.state.as_ref().map(|state| format!("if ({}) ", logic::verilog_cond(state))).unwrap_or_default();
        text += &format!("    {condition}({} {polarity}=> {}) = ({:.4}, {:.4});\n", arc.input, arc.output, rise * nanoseconds, fall * nanoseconds);
    }
    text += "  endspecify\nendmodule\n`endcelldefine\n";
    Ok(text)
}

// FO4 FIGURES

/// Delays in ps from the FO4 bench, by row and corner, as `signoff sim` leaves them in its values.csv.
#[derive(Clone, Debug)]
pub struct Fo4Values {
    pub file: String,
    values: BTreeMap<(String, String), f64>,
}

fn csv_fields(line: &str) -> Option<Vec<String>> {
    let mut fields = vec![String::new()];
    let mut quoted = false;
    let mut chars = line.chars().peekable();
    while let Some(character) = chars.next() {
        match character {
            '"' if quoted && chars.peek() == Some(&'"') => {
                chars.next();
                fields.last_mut()?.push('"');
            }
            '"' => quoted = !quoted,
            ',' if !quoted => fields.push(String::new()),
            other => fields.last_mut()?.push(other),
        }
    }
    if quoted { None } else { Some(fields) }
}

impl Fo4Values {
    pub fn read(path: &Path) -> Result<Fo4Values, String> {
        let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
        Fo4Values::parse(&text, &path.display().to_string())
    }

    /// Columns are found by header name; unknown columns are ignored.
    pub fn parse(text: &str, file: &str) -> Result<Fo4Values, String> {
        let mut lines = text.lines().enumerate();
        let (_, header) = lines.next().ok_or_else(|| format!("{file}: empty"))?;
        let header = csv_fields(header.trim_end_matches('\r')).ok_or_else(|| format!("{file}:1: header has an open quote"))?;
        let column = |name: &str| header.iter().position(|field| field.trim() == name).ok_or_else(|| format!("{file}:1: no column '{name}' in the header"));
        let (row_column, where_column, value_column) = (column("row")?, column("where")?, column("value")?);
        let unit_column = header.iter().position(|field| field.trim() == "unit");

        let mut values: BTreeMap<(String, String), f64> = BTreeMap::new();
        for (number, line) in lines {
            let line = line.trim_end_matches('\r');
            if line.trim().is_empty() {
                continue;
            }
            let at = format!("{file}:{}", number + 1);
            let fields = csv_fields(line).ok_or_else(|| format!("{at}: a quote is not closed"))?;
            if fields.len() != header.len() {
                return Err(format!("{at}: {} fields where the header has {}", fields.len(), header.len()));
            }
            let row = fields[row_column].trim().to_string();
            let corner = fields[where_column].split(|character: char| character.is_whitespace() || character == ',').next().unwrap_or("").to_string();
            if row.is_empty() || corner.is_empty() {
                return Err(format!("{at}: no row name or no corner"));
            }
            let text = fields[value_column].trim();
            let value = text.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| format!("{at}: value '{text}' of {row} is not a number"))?;
            if let Some(unit) = unit_column.map(|unit| fields[unit].trim()) {
                if unit != "ps" {
                    return Err(format!("{at}: {row} is in '{unit}', where the datasheet takes ps"));
                }
            }
            if values.insert((row.clone(), corner.clone()), value).is_some() {
                return Err(format!("{at}: {row} at {corner} is given twice"));
            }
        }
        Ok(Fo4Values { file: file.to_string(), values })
    }

    /// A delay, which must be positive.
    pub fn delay(&self, row: &str, corner: &str) -> Result<f64, String> {
        let value = self.value(row, corner)?;
        if value > 0.0 { Ok(value) } else { Err(format!("{}: {row} at {corner} is {value} ps, not a delay", self.file)) }
    }

    pub fn value(&self, row: &str, corner: &str) -> Result<f64, String> {
        if let Some(value) = self.values.get(&(row.to_string(), corner.to_string())) {
            return Ok(*value);
        }
        let corners: Vec<&str> = self.values.keys().filter(|(name, _)| name == row).map(|(_, corner)| corner.as_str()).collect();
        if corners.is_empty() {
            Err(format!("{}: no row {row}", self.file))
        } else {
            Err(format!("{}: row {row} has no value at corner {corner} (only at {})", self.file, corners.join(", ")))
        }
    }
}

// DATASHEET

fn table_lines(header: &[&str], rows: &[Vec<String>]) -> String {
    let mut text = format!("| {} |\n|{}\n", header.join(" | "), "---|".repeat(header.len()));
    for row in rows {
        text += &format!("| {} |\n", row.join(" | "));
    }
    text
}

struct Corner<'a> {
    name: &'a str,
    lib: &'a Liberty,
    units: Units,
}

fn corner<'a>(libs: &'a [(String, Liberty)], prefix: &str, words: &str) -> Result<Corner<'a>, String> {
    let (name, lib) = libs
        .iter()
        .find(|(name, _)| name.starts_with(prefix))
        .ok_or_else(|| format!("no {words} corner ({prefix}*) among the Liberty files given: {}", libs.iter().map(|(name, _)| name.as_str()).collect::<Vec<_>>().join(", ")))?;
    Ok(Corner { name, lib, units: lib.units()? })
}

/// The datasheet page in Markdown: pins, area, delay, energy, leakage and the FO4 comparison.
pub fn datasheet(spec: &CellSpec, libs: &[(String, Liberty)], kit: &Liberty, fo4: &Fo4Values, lef_size: (f64, f64)) -> Result<String, String> {
    for (name, lib) in libs {
        if lib.name() != format!("osc_{name}") {
            return Err(format!("{}: library {} is given as corner {name}", lib.file, lib.name()));
        }
    }
    let typical = corner(libs, "typ", "typical")?;
    let slow = corner(libs, "slow", "slow")?;
    let cells = [checked_cell(spec, typical.lib)?, checked_cell(spec, slow.lib)?];
    let mut text = format!("# {}\n\n", spec.name);
    text += &purpose(spec)?;
    text += &pins(spec, &typical, &slow, &cells)?;
    text += &area(spec, libs, kit, &typical, &cells[0], lef_size)?;

    // one grid point for delay and energy
    let corner_arcs = [arcs(spec, typical.lib)?, arcs(spec, slow.lib)?];
    let grid = Grid::of(&corner_arcs[0][0].rise, &typical.lib.file)?;
    text += &delay(spec, &typical, &slow, &corner_arcs, grid)?;
    text += &energy(spec, &typical, &slow, &cells, grid)?;

    text += &leakage(spec, &typical, &slow, &cells)?;
    text += &fo4_comparison(spec, libs, fo4)?;
    text += &sources(spec, &typical, &slow, kit);
    Ok(text)
}

fn purpose(spec: &CellSpec) -> Result<String, String> {
    let functions: Vec<String> = spec.functions.iter().map(|(output, function)| format!("{output} = {}", function.verilog())).collect();
    let listed = match functions.as_slice() {
        [one] => one.clone(),
        [first @ .., last] => format!("{} and {last}", first.join(", ")),
        [] => return Err(format!("cell.toml of {} has no outputs", spec.name)),
    };
    Ok(format!("{} The cell computes {listed}.\n\n", sentence(&spec.about)))
}

fn pins(spec: &CellSpec, typical: &Corner, slow: &Corner, cells: &[LibCell; 2]) -> Result<String, String> {
    let both = [typical, slow];
    let mut text = "## Pins\n\n".to_string();
    let femtofarads = |value: f64, corner: &Corner| format!("{:.2}", value * corner.units.capacitance / 1e-15);
    let mut rows = Vec::new();
    for input in spec.inputs() {
        let mut row = vec![input.clone(), "input".to_string()];
        for (corner, cell) in both.iter().zip(cells) {
            row.push(femtofarads(cell.pin(&input)?.capacitance()?, corner));
        }
        rows.push(row);
    }
    text += &table_lines(&["Pin", "Direction", &format!("Capacitance at {} (fF)", typical.name), &format!("Capacitance at {} (fF)", slow.name)], &rows);
    let mut rows = Vec::new();
    for (output, function) in &spec.functions {
        let mut row = vec![output.clone(), "output".to_string(), function.verilog()];
        for (corner, cell) in both.iter().zip(cells) {
            row.push(format!("{:.1}", cell.pin(output)?.max_capacitance()? * corner.units.capacitance / 1e-15));
        }
        rows.push(row);
    }
    text += "\n";
    text += &table_lines(&["Pin", "Direction", "Function", &format!("Largest load at {} (fF)", typical.name), &format!("Largest load at {} (fF)", slow.name)], &rows);
    text += "\n";
    Ok(text)
}

fn area(spec: &CellSpec, libs: &[(String, Liberty)], kit: &Liberty, typical: &Corner, cell: &LibCell, lef_size: (f64, f64)) -> Result<String, String> {
    let (width, height) = lef_size;
    let drawn = width * height;
    for (name, lib) in libs {
        let area = checked_cell(spec, lib)?.area()?;
        if (area - drawn).abs() > AREA_TOLERANCE {
            return Err(format!("{}: area {area} um2 of {} at {name} differs from the LEF size {width} x {height} = {drawn:.4} um2", lib.file, spec.name));
        }
    }
    let mut text = "## Area\n\n".to_string();
    text += &format!(
        "The cell is {} um wide and {} um high, {drawn:.4} um2, and lib/{}.lib gives {:.4} um2.",
        trimmed(width),
        trimmed(height),
        typical.lib.name(),
        cell.area()?
    );
    if spec.area_against.is_empty() {
        text += "\n\n";
    } else {
        text += &format!(" The kit cells that it is compared with take the areas below, from {}.\n\n", kit.name());
        let mut rows = Vec::new();
        let mut total = 0.0;
        for name in &spec.area_against {
            let area = kit.cell(name)?.area()?;
            total += area;
            rows.push(vec![name.clone(), format!("{area:.4}")]);
        }
        if spec.area_against.len() > 1 {
            rows.push(vec!["Kit cells together".into(), format!("{total:.4}")]);
        }
        rows.push(vec![spec.name.clone(), format!("{drawn:.4}")]);
        text += &table_lines(&["Cell", "Area (um2)"], &rows);
        text += &format!("\n{} takes {:.2} times the area of the kit cells.\n\n", spec.name, drawn / total);
    }
    Ok(text)
}

fn delay(spec: &CellSpec, typical: &Corner, slow: &Corner, corner_arcs: &[Vec<Arc>; 2], grid: Grid) -> Result<String, String> {
    let both = [typical, slow];
    let picoseconds = |value: f64, corner: &Corner| format!("{:.1}", value * corner.units.time / 1e-12);
    let slew = trimmed(grid.slew * typical.units.time / 1e-12);
    let load = trimmed(grid.load * typical.units.capacitance / 1e-15);
    let largest_load = trimmed(grid.largest_load * typical.units.capacitance / 1e-15);
    for arc in &corner_arcs[1] {
        if !corner_arcs[0].iter().any(|other| other.key() == arc.key()) {
            return Err(format!("{}: {} at {} has no timing group at {}", slow.lib.file, arc.name(), arc.side(spec), typical.name));
        }
    }
    let mut text = "## Delay\n\n".to_string();
    text += &format!(
        "Delays are read from the Liberty tables at an input slew of {slew} ps, with a load of {load} fF and with the largest load of the tables, {largest_load} fF. The Verilog model takes the figures at {load} fF of the typical corner.\n\n"
    );
    for (corner, found) in both.iter().zip(corner_arcs) {
        text += &format!("### {} ({} V, {} C)\n\n", corner.name, trimmed(corner.lib.voltage()?), trimmed(corner.lib.temperature()?));
        let mut rows = Vec::new();
        for arc in &corner_arcs[0] {
            let arc = found.iter().find(|other| other.key() == arc.key()).ok_or_else(|| format!("{}: no timing group for {} at {}", corner.lib.file, arc.name(), arc.side(spec)))?;
            let file = &corner.lib.file;
            rows.push(vec![
                arc.name(),
                arc.side(spec),
                arc.sense.replace('_', " "),
                picoseconds(grid.at(&arc.rise, file)?, corner),
                picoseconds(grid.at(&arc.fall, file)?, corner),
                picoseconds(grid.at_largest_load(&arc.rise, file)?, corner),
                picoseconds(grid.at_largest_load(&arc.fall, file)?, corner),
            ]);
        }
        let headers = [format!("Rise at {load} fF (ps)"), format!("Fall at {load} fF (ps)"), format!("Rise at {largest_load} fF (ps)"), format!("Fall at {largest_load} fF (ps)")];
        text += &table_lines(&["Arc", "Side inputs", "Sense", &headers[0], &headers[1], &headers[2], &headers[3]], &rows);
        text += "\n";
    }
    Ok(text)
}

fn energy(spec: &CellSpec, typical: &Corner, slow: &Corner, cells: &[LibCell; 2], grid: Grid) -> Result<String, String> {
    let both = [typical, slow];
    let slew = trimmed(grid.slew * typical.units.time / 1e-12);
    let load = trimmed(grid.load * typical.units.capacitance / 1e-15);
    let mut text = "## Energy\n\n".to_string();
    text += &format!(
        "Internal energy of each output transition, at an input slew of {slew} ps and a load of {load} fF. It is the supply energy of the edge less leakage and the energy that charges the load, and an edge that switches two outputs shares it equally between them.\n\n"
    );
    let mut rows: Vec<Vec<String>> = Vec::new();
    let mut keys: Vec<(String, String, Option<State>)> = Vec::new();
    for (corner, cell) in both.iter().zip(cells) {
        let femtojoules = |value: f64| format!("{:.2}", value * corner.units.energy() / 1e-15);
        let mut seen = 0;
        for output in spec.outputs() {
            for power in cell.pin(&output)?.internal_power() {
                let at = format!("{}:{}", corner.lib.file, power.line());
                let input = power.related_pin()?;
                let state = power.when()?.map(|when| side_state(&when).map_err(|error| format!("{at}: {error}"))).transpose()?;
                let rise = grid.at(&power.rise_power()?, &corner.lib.file)?;
                let fall = grid.at(&power.fall_power()?, &corner.lib.file)?;
                let key = (input.clone(), output.clone(), state.clone());
                let words = state.as_deref().map(state_words).unwrap_or_else(|| "none".into());
                if corner.name == typical.name {
                    if keys.contains(&key) {
                        return Err(format!("{at}: a second internal_power group for {input} to {output} at {words}"));
                    }
                    keys.push(key);
                    rows.push(vec![format!("{input} to {output}"), words, femtojoules(rise), femtojoules(fall)]);
                } else {
                    let number = keys.iter().position(|other| *other == key).ok_or_else(|| format!("{at}: {input} to {output} at {words} has no internal_power group at {}", typical.name))?;
                    rows[number].extend([femtojoules(rise), femtojoules(fall)]);
                    seen += 1;
                }
            }
        }
        if corner.name == slow.name && seen != keys.len() {
            let missing = rows.iter().find(|row| row.len() < 6).map(|row| format!("{} at {}", row[0], row[1])).unwrap_or_default();
            return Err(format!("{}: no internal_power group for {missing}", slow.lib.file));
        }
    }
    if rows.is_empty() {
        return Err(format!("{}: {} has no internal_power groups", typical.lib.file, spec.name));
    }
    let headers = [
        format!("Rise at {} (fJ)", typical.name),
        format!("Fall at {} (fJ)", typical.name),
        format!("Rise at {} (fJ)", slow.name),
        format!("Fall at {} (fJ)", slow.name),
    ];
    text += &table_lines(&["Arc", "Side inputs", &headers[0], &headers[1], &headers[2], &headers[3]], &rows);
    text += "\n";
    Ok(text)
}

fn leakage(spec: &CellSpec, typical: &Corner, slow: &Corner, cells: &[LibCell; 2]) -> Result<String, String> {
    let mut text = "## Leakage\n\n".to_string();
    let picowatts = |value: f64, corner: &Corner| format!("{:.1}", value * corner.units.leakage_power / 1e-12);
    let leakage = [cells[0].leakage_power()?, cells[1].leakage_power()?];
    let mut rows = Vec::new();
    let states = |corner: &Corner, groups: &[Leakage]| -> Result<Vec<(State, f64)>, String> {
        groups
            .iter()
            .enumerate()
            .map(|(number, group)| {
                let when = group.when.as_ref().ok_or_else(|| format!("{}: leakage_power group {} of {} has no when", corner.lib.file, number + 1, spec.name))?;
                let mut state = side_state(when).map_err(|error| format!("{}: {error}", corner.lib.file))?;
                state.sort();
                Ok((state, group.value))
            })
            .collect()
    };
    let (typical_states, slow_states) = (states(typical, &leakage[0])?, states(slow, &leakage[1])?);
    for (state, value) in &typical_states {
        let other = slow_states
            .iter()
            .find(|(other, _)| other == state)
            .ok_or_else(|| format!("{}: no leakage_power group at {} of {}", slow.lib.file, state_words(state), spec.name))?;
        rows.push(vec![state_words(state), picowatts(*value, typical), picowatts(other.1, slow)]);
    }
    if rows.is_empty() || leakage[1].len() != leakage[0].len() {
        return Err(format!("{} and {}: leakage states of {} differ or are missing", typical.lib.file, slow.lib.file, spec.name));
    }
    rows.push(vec!["Mean".into(), picowatts(cells[0].cell_leakage_power()?, typical), picowatts(cells[1].cell_leakage_power()?, slow)]);
    text += &table_lines(&["Inputs", &format!("{} (pW)", typical.name), &format!("{} (pW)", slow.name)], &rows);
    text += "\n";
    Ok(text)
}

fn fo4_comparison(spec: &CellSpec, libs: &[(String, Liberty)], fo4: &Fo4Values) -> Result<String, String> {
    let mut text = "## FO4 comparison\n\n".to_string();
    if spec.fo4.is_empty() {
        return Err(format!("cell.toml of {} has no [fo4] entries", spec.name));
    }
    text += &format!("Each arc is simulated in the FO4 bench beside the kit cell in the same arc. A ratio below 1 means that {} is faster.\n\n", spec.name);
    let mut rows = Vec::new();
    for arc in &spec.fo4 {
        let stem = format!("{}_{}", spec.name, arc.output.to_lowercase());
        for (corner, _) in libs {
            let ours = [fo4.delay(&format!("{stem}_rise"), corner)?, fo4.delay(&format!("{stem}_fall"), corner)?];
            let theirs = [fo4.delay(&format!("{stem}_kit_rise"), corner)?, fo4.delay(&format!("{stem}_kit_fall"), corner)?];
            let side = if arc.side.is_empty() { String::new() } else { format!(", {}", state_words(&arc.side)) };
            rows.push(vec![
                format!("{} to {}{side}", arc.input, arc.output),
                arc.against.clone(),
                corner.clone(),
                format!("{:.1}", ours[0]),
                format!("{:.1}", theirs[0]),
                format!("{:.2}", ours[0] / theirs[0]),
                format!("{:.1}", ours[1]),
                format!("{:.1}", theirs[1]),
                format!("{:.2}", ours[1] / theirs[1]),
            ]);
        }
    }
    text += &table_lines(&["Arc", "Kit cell", "Corner", "Rise (ps)", "Kit rise (ps)", "Rise ratio", "Fall (ps)", "Kit fall (ps)", "Fall ratio"], &rows);
    text += "\nThe plain FO4 inverter of the same bench gives the scale.\n\n";
    let mut rows = Vec::new();
    for (corner, _) in libs {
        rows.push(vec![corner.clone(), format!("{:.1}", fo4.delay("fo4_inv_rise", corner)?), format!("{:.1}", fo4.delay("fo4_inv_fall", corner)?)]);
    }
    text += &table_lines(&["Corner", "Inverter rise (ps)", "Inverter fall (ps)"], &rows);
    text += "\n";
    Ok(text)
}

fn sources(spec: &CellSpec, typical: &Corner, slow: &Corner, kit: &Liberty) -> String {
    let mut text = "## Figures\n\n".to_string();
    text += &format!(
        "The pin, delay, energy and leakage figures come from `oscell char {name} --corner {typical}` and `oscell char {name} --corner {slow}`, run on build/extracted/{name}.spice as `signoff extract` writes it, and stand in lib/osc_{typical}.lib and lib/osc_{slow}.lib. \
         The FO4 figures come from `signoff sim signoff/osc_cells.toml fo4` for the cell and `signoff sim signoff/osc_cells.toml fo4_kit` for the kit cells, the cell size from build/lef/{name}.lef as `oscell write {name}` leaves it, and the kit areas from {kit}. This page was written by `oscell views {name}`.\n",
        name = spec.name,
        typical = typical.name,
        slow = slow.name,
        kit = kit.name(),
    );
    text
}

// FILES

/// SIZE of the cell's MACRO in a LEF file, in um.
pub fn lef_size(path: &Path, cell: &str) -> Result<(f64, f64), String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let mut inside = false;
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name, ..] => inside = *name == cell,
            ["END", name, ..] if *name == cell => break,
            ["SIZE", width, "BY", height, ..] if inside => {
                let number_of = |word: &str| word.parse::<f64>().ok().filter(|value| *value > 0.0);
                return match (number_of(width), number_of(height)) {
                    (Some(width), Some(height)) => Ok((width, height)),
                    _ => Err(format!("{}:{}: SIZE {width} BY {height} is not two positive numbers", path.display(), number + 1)),
                };
            }
            _ => {}
        }
    }
    Err(format!("{}: no SIZE in MACRO {cell}", path.display()))
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    }
    std::fs::write(path, text).map_err(|error| format!("{}: {error}", path.display()))
}

/// Writes build/verilog/NAME.v and build/doc/datasheets/NAME.md, or neither.
pub fn write_views(root: &Path, cell: &str) -> Result<(), String> {
    let spec = CellSpec::load(root, cell)?;
    let build = root.join("build");
    let liberty = |corner: &str| build.join("lib").join(format!("osc_{corner}.lib"));
    let libs = [TYPICAL, SLOW, FAST].iter().map(|corner| Ok((corner.to_string(), Liberty::read(&liberty(corner))?))).collect::<Result<Vec<_>, String>>()?;
    let size = lef_size(&build.join("lef").join(format!("{cell}.lef")), cell)?;
    let fo4 = Fo4Values::read(&build.join("bench").join("fo4.csv"))?;
    let pdk = std::env::var("PDK_ROOT").ok().filter(|root| !root.is_empty()).unwrap_or_else(|| "/opt/pdk".into());
    let kit = Liberty::read(&Path::new(&pdk).join(KIT_LIBERTY))?;

    let model = verilog(&spec, &libs[0].1)?;
    let page = datasheet(&spec, &libs, &kit, &fo4, size)?;
    write(&build.join("verilog").join(format!("{cell}.v")), &model)?;
    write(&build.join("doc").join("datasheets").join(format!("{cell}.md")), &page)
}
