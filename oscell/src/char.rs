// Characterisation of a cell from its extracted netlist with ngspice.

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

use serde::{Deserialize, Serialize};

use crate::cellspec::{CellSpec, PinKind};
use crate::cellviews;
use crate::logic::{self, Expr};
use crate::raw::{self, Waves};

pub const SLEWS_NS: [f64; 5] = [0.0186, 0.0966, 0.3294, 1.263, 2.5074];
pub const LOADS_PF: [f64; 5] = [0.001, 0.0234, 0.0648, 0.18, 0.3];

// the middle point first, then the four extremes
pub const SEARCH_POINTS: [(usize, usize); 5] = [(2, 2), (0, 0), (0, 4), (4, 0), (4, 4)];

const SLEW_SPAN: f64 = 0.6; // a straight ramp spends 60% of its time between 20% and 80%
const START_NS: f64 = 0.1;
const SETTLE_OHMS: f64 = 40e3; // search windows: eight time constants of a drive-1 output at the slow corner
const WINDOW_BASE_NS: f64 = 0.5;
// The grid's windows and largest steps follow the slowest settling that the search measures at
// the largest load. osc_pg_1 settles within 1% of VDD in 40% to 46% of its search window there.
const SETTLE_MARGIN: f64 = 1.5;
const STEP_SHARE: f64 = 0.01; // of that settling time
// A maximum step of exactly 10 ps lands within 1e-21 s of the picosecond-grid ramp corners,
// and ngspice then stops with "timestep too small"; a step that does not divide the grid avoids it.
const MAX_STEP_NS: f64 = 0.00987654;
// At 1 fF an output edge lasts 12 ps, and 20%-80% read between steps of 10 ps comes out 2 to 3 ps long.
const FINE_STEP_NS: f64 = MAX_STEP_NS / 4.0;
const SETTLED: f64 = 0.01; // of VDD, at the end of every step
const KIT: &str = "ihp-sg13g2";

// CORNERS

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

/// The corners of the specification's limits file.
pub fn corners(root: &Path) -> Result<Vec<Corner>, String> {
    let path = root.join("signoff/osc_cells.limits.toml");
    let text = std::fs::read_to_string(&path).map_err(|error| format!("{}: {error}", path.display()))?;
    let document: toml::Table = text.parse().map_err(|error| format!("{}: {error}", path.display()))?;
    let list = document.get("corner").and_then(|value| value.as_array()).ok_or_else(|| format!("{}: no [[corner]]", path.display()))?;
    list.iter()
        .map(|entry| {
            let table = entry.as_table().ok_or("corner is not a table")?;
            let number = |key: &str| {
                table.get(key).and_then(|value| value.as_float().or_else(|| value.as_integer().map(|whole| whole as f64))).ok_or_else(|| format!("{}: corner without {key}", path.display()))
            };
            let text = |key: &str| table.get(key).and_then(|value| value.as_str()).map(String::from).ok_or_else(|| format!("{}: corner without {key}", path.display()));
            Ok(Corner { name: text("name")?, process: text("process")?, vdd: number("vdd")?, temp: number("temp")? })
        })
        .collect()
}

pub fn corner(root: &Path, name: &str) -> Result<Corner, String> {
    corners(root)?.into_iter().find(|corner| corner.name == name).ok_or_else(|| format!("no corner {name} in signoff/osc_cells.limits.toml"))
}

// LIMITS, all counts

#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Limits {
    pub transients: usize, // a cell at a corner
    pub edges: usize,      // at one grid point
    pub points: usize,     // in one transient
}

impl Default for Limits {
    fn default() -> Self {
        Limits { transients: 4000, edges: 200, points: 100_000 }
    }
}

// ARCS

/// Every side state under which an input switches an output, grouped by input, output and sense.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Group {
    pub input: usize,
    pub output: usize,
    pub positive: bool,
    pub states: Vec<Vec<bool>>, // full input vectors with the switching input low
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Logic {
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub functions: Vec<String>,
}

impl Logic {
    pub fn from_spec(spec: &CellSpec) -> Logic {
        Logic {
            inputs: spec.inputs(),
            outputs: spec.outputs(),
            functions: spec.outputs().iter().map(|output| spec.function(output).map(Expr::liberty).unwrap_or_default()).collect(),
        }
    }

    pub fn evaluate(&self, vector: &[bool]) -> Result<Vec<bool>, String> {
        let values: BTreeMap<String, bool> = self.inputs.iter().cloned().zip(vector.iter().copied()).collect();
        self.functions.iter().map(|text| Expr::parse(text)?.eval(&values)).collect()
    }

    pub fn groups(&self) -> Result<Vec<Group>, String> {
        let count = self.inputs.len();
        let mut groups: Vec<Group> = Vec::new();
        for output in 0..self.outputs.len() {
            for input in 0..count {
                for positive in [true, false] {
                    let mut states = Vec::new();
                    for code in 0..(1u64 << count) {
                        let vector: Vec<bool> = (0..count).map(|bit| code >> (count - 1 - bit) & 1 == 1).collect();
                        if vector[input] {
                            continue;
                        }
                        let mut high = vector.clone();
                        high[input] = true;
                        let (before, after) = (self.evaluate(&vector)?[output], self.evaluate(&high)?[output]);
                        if before != after && after == positive {
                            states.push(vector);
                        }
                    }
                    if !states.is_empty() {
                        groups.push(Group { input, output, positive, states });
                    }
                }
            }
        }
        Ok(groups)
    }

    /// Side state of a vector without the switching input, as (pin, value).
    pub fn side(&self, input: usize, vector: &[bool]) -> Vec<(String, bool)> {
        self.inputs.iter().zip(vector).enumerate().filter(|(index, _)| *index != input).map(|(_, (pin, value))| (pin.clone(), *value)).collect()
    }

    pub fn side_text(&self, input: usize, vector: &[bool]) -> String {
        let side = self.side(input, vector);
        if side.is_empty() {
            return "-".into();
        }
        side.iter().map(|(pin, value)| format!("{pin}={}", *value as u8)).collect::<Vec<_>>().join(",")
    }
}

// WALK

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Toggle {
    pub input: usize,
    pub base: Vec<bool>,
}

/// One input switches from `from` to `to`, with its ramp starting at START_NS.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Transient {
    pub slew: usize,
    pub load: usize,
    pub input: usize,
    pub from: Vec<bool>,
    pub to: Vec<bool>,
    pub ramp_ns: f64,
    pub stop_ns: f64,
    pub max_step_ns: f64,
    pub raw: String,
}

impl Transient {
    pub fn toggle(&self) -> Toggle {
        let mut base = self.from.clone();
        base[self.input] = false;
        Toggle { input: self.input, base }
    }
}

// One transient a measured edge, started from the DC operating point of the state before it.
// A walk through every arc in one transient left the OAI stack node of osc_pg_1 where the walk's
// history put it, 0.2 V under its DC level, and A to P came out 2.8% fast.
pub fn edge_transients(slew: usize, load: usize, toggles: &[Toggle], limits: &Limits, windows: &Windows) -> Result<Vec<Transient>, String> {
    if 2 * toggles.len() > limits.edges {
        return Err(format!("point ({slew},{load}) needs {} edges, over the limit of {}", 2 * toggles.len(), limits.edges));
    }
    let ramp_ns = SLEWS_NS[slew] / SLEW_SPAN;
    // whole picoseconds, so that the stop time the deck prints is the one measured against
    let window_ns = ((ramp_ns + WINDOW_BASE_NS + windows.settle_ohms * LOADS_PF[load] * 1e-3) * 1e3).round() / 1e3;
    let max_step_ns = if load == 0 { FINE_STEP_NS } else { MAX_STEP_NS.max((windows.step_ohms * LOADS_PF[load] * 1e-3 * 1e5).round() / 1e5) };
    let mut transients = Vec::new();
    for toggle in toggles {
        let mut high = toggle.base.clone();
        high[toggle.input] = true;
        for (from, to) in [(toggle.base.clone(), high.clone()), (high, toggle.base.clone())] {
            transients.push(Transient {
                slew,
                load,
                input: toggle.input,
                from,
                to,
                ramp_ns,
                stop_ns: START_NS + window_ns,
                max_step_ns,
                raw: format!("edge_{slew}_{load}_{}.raw", transients.len()),
            });
        }
    }
    Ok(transients)
}

// WINDOWS

/// How long each transient runs past its ramp, and its largest time step, both in proportion to the load.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Windows {
    pub settle_ohms: f64, // window past the ramp and WINDOW_BASE_NS
    pub step_ohms: f64,   // largest step, where it passes MAX_STEP_NS
}

/// The search's windows, which measure the settling that sizes the grid's.
pub const SEARCH_WINDOWS: Windows = Windows { settle_ohms: SETTLE_OHMS, step_ohms: 0.0 };

/// The grid's windows, from the search's edges at the largest load. The window is never longer
/// than the search's, so a cell that settles late fails in the search first.
pub fn grid_windows(points: &[Point]) -> Result<Windows, String> {
    let load = LOADS_PF.len() - 1;
    let mut slowest: Option<f64> = None;
    for point in points.iter().filter(|point| point.load == load) {
        for edge in &point.edges {
            if !edge.settled_ns.is_finite() || edge.settled_ns < 0.0 {
                return Err(format!("point ({},{load}): settling time {} ns", point.slew, edge.settled_ns));
            }
            let ohms = (edge.settled_ns - SLEWS_NS[point.slew] / SLEW_SPAN).max(0.0) / LOADS_PF[load] * 1e3;
            slowest = Some(slowest.map_or(ohms, |found: f64| found.max(ohms)));
        }
    }
    let ohms = slowest.ok_or_else(|| format!("no search edge at the largest load ({} pF) to size the grid's windows", LOADS_PF[load]))?;
    Ok(Windows { settle_ohms: (SETTLE_MARGIN * ohms).min(SETTLE_OHMS).round(), step_ohms: (STEP_SHARE * ohms).round() })
}

// PLAN

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Plan {
    pub cell: String,
    pub corner: Corner,
    pub logic: Logic,
    pub supply: String,
    pub ground: String,
    pub limits: Limits,
    pub windows: Windows,
    pub groups: Vec<Group>,
    pub transients: Vec<Transient>,
}

fn all_toggles(groups: &[Group]) -> Vec<Toggle> {
    let mut toggles: Vec<Toggle> = Vec::new();
    for group in groups {
        for state in &group.states {
            let toggle = Toggle { input: group.input, base: state.clone() };
            if !toggles.contains(&toggle) {
                toggles.push(toggle);
            }
        }
    }
    toggles
}

/// The search transients: every arc in every side state at the middle and extreme points.
pub fn search_plan(spec: &CellSpec, corner: &Corner, limits: Limits) -> Result<Plan, String> {
    let logic = Logic::from_spec(spec);
    let groups = logic.groups()?;
    if groups.is_empty() {
        return Err(format!("{}: no input switches any output", spec.name));
    }
    let toggles = all_toggles(&groups);
    let mut transients = Vec::new();
    for &(slew, load) in &SEARCH_POINTS {
        transients.extend(edge_transients(slew, load, &toggles, &limits, &SEARCH_WINDOWS)?);
    }
    if transients.len() > limits.transients {
        return Err(format!("{}: the search needs {} transients, over the limit of {}", spec.name, transients.len(), limits.transients));
    }
    Ok(Plan {
        cell: spec.name.clone(),
        corner: corner.clone(),
        logic,
        supply: spec.supply(PinKind::Power),
        ground: spec.supply(PinKind::Ground),
        limits,
        windows: SEARCH_WINDOWS,
        groups,
        transients,
    })
}

// DECK

fn seconds(ns: f64) -> String {
    format!("{:.6e}", ns * 1e-9)
}

fn pwl(transient: &Transient, input: usize, vdd: f64) -> String {
    let level = |high: bool| if high { vdd } else { 0.0 };
    let (from, to) = (level(transient.from[input]), level(transient.to[input]));
    let mut points = vec![(0.0, from)];
    if from != to {
        points.push((START_NS, from));
        points.push((START_NS + transient.ramp_ns, to));
    }
    points.iter().map(|(time, value)| format!("{} {value}", seconds(*time))).collect::<Vec<_>>().join(" ")
}

fn source(pin: &str) -> String {
    format!("vpin_{}", pin.to_ascii_lowercase())
}

fn supply_source(pin: &str) -> String {
    format!("vsup_{}", pin.to_ascii_lowercase())
}

/// Control lines of one transient: sources and loads, the run, the raw file.
pub fn transient_commands(plan: &Plan, transient: &Transient) -> String {
    let mut text = String::new();
    for (index, pin) in plan.logic.inputs.iter().enumerate() {
        let _ = writeln!(text, "alter @{}[pwl] = [ {} ]", source(pin), pwl(transient, index, plan.corner.vdd));
    }
    for pin in &plan.logic.outputs {
        let _ = writeln!(text, "alter cload_{} {}", pin.to_ascii_lowercase(), format!("{:e}", LOADS_PF[transient.load] * 1e-12));
    }
    let _ = writeln!(text, "tran {} {} 0 {}", seconds(transient.max_step_ns), seconds(transient.stop_ns), seconds(transient.max_step_ns));
    let mut vectors: Vec<String> = plan.logic.inputs.iter().chain(&plan.logic.outputs).map(|pin| format!("v({})", pin.to_ascii_lowercase())).collect();
    vectors.push(format!("i({})", supply_source(&plan.supply)));
    vectors.extend(plan.logic.inputs.iter().map(|pin| format!("i({})", source(pin))));
    let _ = writeln!(text, "write {} {}", transient.raw, vectors.join(" "));
    text += "destroy all\n";
    text
}

pub fn leakage_raw(code: usize) -> String {
    format!("leak_{code}.raw")
}

pub struct Kit {
    pub models: PathBuf,
    pub osdi: Vec<PathBuf>,
}

impl Kit {
    pub fn find(kit: &str) -> Result<Kit, String> {
        if kit != KIT {
            return Err(format!("kit {kit} is not supported; only {KIT} is installed"));
        }
        let root = PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into())).join(KIT).join("libs.tech/ngspice");
        let models = root.join("models");
        if !models.join("cornerMOSlv.lib").is_file() {
            return Err(format!("{}: no cornerMOSlv.lib", models.display()));
        }
        let mut osdi: Vec<PathBuf> = std::fs::read_dir(root.join("osdi"))
            .map_err(|error| format!("{}: {error}", root.join("osdi").display()))?
            .filter_map(|entry| entry.ok().map(|entry| entry.path()))
            .filter(|path| path.extension().is_some_and(|extension| extension == "osdi"))
            .collect();
        osdi.sort();
        if osdi.is_empty() {
            return Err(format!("{}: no compiled device models", root.join("osdi").display()));
        }
        Ok(Kit { models, osdi })
    }
}

pub fn deck(plan: &Plan, kit: &Kit, extracted: &Path, ports: &[String], pick: &str) -> String {
    let corner = &plan.corner;
    let mut text = format!("* {} at {}, written by oscell char\n", plan.cell, corner.name);
    let _ = writeln!(text, ".lib \"{}\" mos_{}", kit.models.join("cornerMOSlv.lib").display(), corner.process);
    let _ = writeln!(text, ".option seed=1");
    let _ = writeln!(text, ".temp {}", corner.temp);
    let _ = writeln!(text, ".include \"{}\"", extracted.display());
    let _ = writeln!(text, "xdut {} {}", ports.join(" "), plan.cell);
    let _ = writeln!(text, "{} {} 0 {}", supply_source(&plan.supply), plan.supply, corner.vdd);
    let _ = writeln!(text, "{} {} 0 0", supply_source(&plan.ground), plan.ground);
    for pin in &plan.logic.inputs {
        let _ = writeln!(text, "{} {pin} 0 pwl(0 0 1 0)", source(pin));
    }
    for pin in &plan.logic.outputs {
        let _ = writeln!(text, "cload_{} {pin} 0 1f", pin.to_ascii_lowercase());
    }

    text += ".control\nset num_threads=1\nset filetype=binary\n";

    // LEAKAGE, every input state
    let count = plan.logic.inputs.len();
    for code in 0..(1usize << count) {
        for (index, pin) in plan.logic.inputs.iter().enumerate() {
            let level = if code >> (count - 1 - index) & 1 == 1 { corner.vdd } else { 0.0 };
            let _ = writeln!(text, "alter @{}[pwl] = [ 0 {level} 1 {level} ]", source(pin));
        }
        let _ = writeln!(text, "op\nwrite {} i({})\ndestroy all", leakage_raw(code), supply_source(&plan.supply));
    }

    // SEARCH TRANSIENTS
    for transient in &plan.transients {
        text += &transient_commands(plan, transient);
    }

    // the rest of the grid, in the states that the search keeps
    let _ = writeln!(text, "shell {pick}");
    text += "source grid.ngs\nquit\n.endc\n.end\n";
    text
}

// MEASUREMENT

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct OutputEdge {
    pub output: usize,
    pub rising: bool,
    pub delay_ns: f64,
    pub slew_ns: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Edge {
    pub input: usize,
    pub rising: bool,
    pub base: Vec<bool>,
    pub outputs: Vec<OutputEdge>,
    pub energy_pj: f64,
    pub capacitance_pf: f64,
    pub settled_ns: f64, // from the start of the ramp until every output stays within SETTLED of its rail
}

pub struct Point {
    pub slew: usize,
    pub load: usize,
    pub edges: Vec<Edge>,
    pub points: usize,
}

fn code(vector: &[bool]) -> usize {
    vector.iter().fold(0, |code, &bit| code << 1 | bit as usize)
}

/// Leakage power of each input state, in W.
pub fn leakage(plan: &Plan, folder: &Path) -> Result<Vec<f64>, String> {
    (0..1usize << plan.logic.inputs.len())
        .map(|state| {
            let waves = raw::read(&folder.join(leakage_raw(state)), 1)?;
            let current = waves.column(&format!("i({})", supply_source(&plan.supply)))?;
            Ok(-current[0] * plan.corner.vdd)
        })
        .collect()
}

pub fn measure(plan: &Plan, transient: &Transient, waves: &Waves, leakage: &[f64]) -> Result<Edge, String> {
    let vdd = plan.corner.vdd;
    let time = waves.time()?;
    let load = LOADS_PF[transient.load] * 1e-12;
    let supply = waves.column(&format!("i({})", supply_source(&plan.supply)))?;
    let place = || format!("{} at {} point ({},{})", plan.cell, plan.corner.name, transient.slew, transient.load);
    let reached = time.last().copied().unwrap_or(0.0) * 1e9;
    if reached < transient.stop_ns * (1.0 - 1e-9) {
        return Err(format!("{}: the transient stopped at {reached:.3} ns of {:.3} ns; see ngspice.log", place(), transient.stop_ns));
    }
    let (start, end) = (START_NS * 1e-9, transient.stop_ns * 1e-9);
    let (from, to, input) = (&transient.from, &transient.to, transient.input);
    let before = plan.logic.evaluate(from)?;
    let after = plan.logic.evaluate(to)?;
    let rising = to[input];
    let pin = &plan.logic.inputs[input];
    let input_wave = waves.column(&format!("v({})", pin.to_ascii_lowercase()))?;
    let input_half = raw::crossing(time, input_wave, 0.5 * vdd, rising, start, end).ok_or_else(|| format!("{}: input {pin} never crosses 50%", place()))?;

    // OUTPUT EDGES
    let mut outputs = Vec::new();
    let mut charged = 0.0;
    for (index, name) in plan.logic.outputs.iter().enumerate() {
        if before[index] == after[index] {
            continue;
        }
        let out_rising = after[index];
        let wave = waves.column(&format!("v({})", name.to_ascii_lowercase()))?;
        let what = |level: &str| format!("{}: {name} never crosses {level} after {pin} {} with {}", place(), if rising { "rises" } else { "falls" }, plan.logic.side_text(input, from));
        let half = raw::crossing(time, wave, 0.5 * vdd, out_rising, start, end).ok_or_else(|| what("50%"))?;
        let (low, high) = if out_rising { (0.2, 0.8) } else { (0.8, 0.2) };
        let first = raw::crossing(time, wave, low * vdd, out_rising, start, half).ok_or_else(|| what("its first slew threshold"))?;
        let last = raw::crossing(time, wave, high * vdd, out_rising, half, end).ok_or_else(|| what("its second slew threshold"))?;
        outputs.push(OutputEdge { output: index, rising: out_rising, delay_ns: (half - input_half) * 1e9, slew_ns: (last - first) * 1e9 });
        if out_rising {
            charged += load * vdd * vdd;
        }
    }
    if outputs.is_empty() {
        return Err(format!("{}: {pin} switches no output in state {}", place(), plan.logic.side_text(input, from)));
    }

    // settled at the end of the window
    let mut settled = start;
    for (index, name) in plan.logic.outputs.iter().enumerate() {
        let expected = if after[index] { vdd } else { 0.0 };
        let wave = waves.column(&format!("v({})", name.to_ascii_lowercase()))?;
        let found = raw::value_at(time, wave, end);
        if (found - expected).abs() > SETTLED * vdd {
            return Err(format!("{}: {name} is at {found:.3} V, not {expected} V, at {:.3} ns, the end of the window; the window is too short", place(), end * 1e9));
        }
        if let Some(last) = wave.iter().rposition(|value| (value - expected).abs() > SETTLED * vdd) {
            settled = settled.max(time[(last + 1).min(time.len() - 1)]);
        }
    }

    let leak = 0.5 * (leakage[code(from)] + leakage[code(to)]);
    let drawn = -raw::integral(time, supply, start, end) * vdd;
    let charge = raw::integral(time, waves.column(&format!("i({})", source(pin)))?, start, end);
    let mut base = from.clone();
    base[input] = false;
    Ok(Edge {
        input,
        rising,
        base,
        outputs,
        energy_pj: (drawn - leak * (end - start) - charged) * 1e12,
        capacitance_pf: charge.abs() / vdd * 1e12,
        settled_ns: (settled - start) * 1e9,
    })
}

/// The edges of each grid point, from its transients.
pub fn measure_points(plan: &Plan, transients: &[Transient], folder: &Path, leakage: &[f64]) -> Result<Vec<Point>, String> {
    let mut points: Vec<Point> = Vec::new();
    for transient in transients {
        let waves = raw::read(&folder.join(&transient.raw), plan.limits.points)?;
        let edge = measure(plan, transient, &waves, leakage)?;
        match points.iter_mut().find(|point| point.slew == transient.slew && point.load == transient.load) {
            Some(point) => {
                point.edges.push(edge);
                point.points += waves.points();
            }
            None => points.push(Point { slew: transient.slew, load: transient.load, edges: vec![edge], points: waves.points() }),
        }
    }
    Ok(points)
}

// SIDE STATES

/// Delay of a group's output edge in one state at one point.
fn delay(point: &[Edge], group: &Group, state: &[bool], out_rising: bool) -> Option<f64> {
    point
        .iter()
        .filter(|edge| edge.input == group.input && edge.base == state)
        .flat_map(|edge| edge.outputs.iter())
        .find(|output| output.output == group.output && output.rising == out_rising)
        .map(|output| output.delay_ns)
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Chosen {
    pub group: usize,
    pub state: Vec<bool>,
    pub reasons: Vec<String>,
}

/// States of each group that are slowest or fastest for either output edge at some search point.
pub fn choose(groups: &[Group], search: &[(usize, usize, Vec<Edge>)]) -> Result<Vec<Chosen>, String> {
    let mut chosen: Vec<Chosen> = Vec::new();
    for (index, group) in groups.iter().enumerate() {
        for (slew, load, edges) in search {
            for out_rising in [true, false] {
                let mut delays = Vec::new();
                for state in &group.states {
                    let found = delay(edges, group, state, out_rising).ok_or_else(|| format!("point ({slew},{load}) has no measurement of a state of group {index}"))?;
                    delays.push((state, found));
                }
                let edge = if out_rising { "rise" } else { "fall" };
                let slowest = delays.iter().fold(None, |best: Option<&(&Vec<bool>, f64)>, item| match best {
                    Some(best) if best.1 >= item.1 => Some(best),
                    _ => Some(item),
                });
                let fastest = delays.iter().fold(None, |best: Option<&(&Vec<bool>, f64)>, item| match best {
                    Some(best) if best.1 <= item.1 => Some(best),
                    _ => Some(item),
                });
                for (label, pick) in [("slowest", slowest), ("fastest", fastest)] {
                    let Some((state, _)) = pick else { continue };
                    let reason = format!("{label} {edge} at");
                    let at = format!(" ({slew},{load})");
                    let item = match chosen.iter().position(|item| item.group == index && &item.state == *state) {
                        Some(position) => &mut chosen[position],
                        None => {
                            chosen.push(Chosen { group: index, state: (*state).clone(), reasons: Vec::new() });
                            chosen.last_mut().unwrap()
                        }
                    };
                    match item.reasons.iter_mut().find(|text| text.starts_with(&reason)) {
                        Some(text) => *text += &at,
                        None => item.reasons.push(reason + &at),
                    }
                }
            }
        }
    }
    chosen.sort_by(|a, b| (a.group, code(&a.state)).cmp(&(b.group, code(&b.state))));
    Ok(chosen)
}

fn kept_toggles(plan: &Plan, chosen: &[Chosen]) -> Vec<Toggle> {
    let mut toggles: Vec<Toggle> = Vec::new();
    for item in chosen {
        let toggle = Toggle { input: plan.groups[item.group].input, base: item.state.clone() };
        if !toggles.contains(&toggle) {
            toggles.push(toggle);
        }
    }
    toggles
}

/// The toggles that no kept state uses, measured off the search points for the state check only.
pub fn check_toggles(plan: &Plan, chosen: &[Chosen]) -> Vec<Toggle> {
    let kept = kept_toggles(plan, chosen);
    all_toggles(&plan.groups).into_iter().filter(|toggle| !kept.contains(toggle)).collect()
}

/// The rest of the grid: every toggle, the kept ones first, at every point off the search.
pub fn grid_plan(plan: &Plan, chosen: &[Chosen], windows: Windows) -> Result<Plan, String> {
    let mut toggles = kept_toggles(plan, chosen);
    toggles.extend(check_toggles(plan, chosen));
    let mut transients = Vec::new();
    for slew in 0..SLEWS_NS.len() {
        for load in 0..LOADS_PF.len() {
            if !SEARCH_POINTS.contains(&(slew, load)) {
                transients.extend(edge_transients(slew, load, &toggles, &plan.limits, &windows)?);
            }
        }
    }
    Ok(Plan { transients, windows, ..plan.clone() })
}

// STATE CHECK

const STATE_MARGIN: f64 = 0.01; // of the kept delay
const STATE_MARGIN_NS: f64 = 0.001; // least margin

#[derive(Clone, Debug, PartialEq)]
pub struct StateCheck {
    pub points: usize,
    pub states: usize,
    pub added: usize,
}

fn state_margin(kept_ns: f64) -> f64 {
    (STATE_MARGIN * kept_ns.abs()).max(STATE_MARGIN_NS)
}

/// Every sensitising state against the kept ones at every grid point, for both output edges.
/// A state that is slower than the slowest kept state, or faster than the fastest, by more than
/// the margin is kept as well; its grid is already measured for the check.
pub fn check_states(logic: &Logic, groups: &[Group], chosen: &[Chosen], points: &[Point]) -> Result<(Vec<Chosen>, StateCheck), String> {
    for item in chosen {
        if !groups.get(item.group).is_some_and(|group| group.states.contains(&item.state)) {
            return Err(format!("state check: kept state {:?} is not a sensitising state of group {}", item.state, item.group));
        }
    }
    let mut kept = chosen.to_vec();
    let mut added = 0;
    for (index, group) in groups.iter().enumerate() {
        let sense = if group.positive { "positive" } else { "negative" };
        let arc = format!("{}->{} {sense}", logic.inputs[group.input], logic.outputs[group.output]);
        if !kept.iter().any(|item| item.group == index) {
            return Err(format!("state check: {arc} has no kept state"));
        }
        for slew in 0..SLEWS_NS.len() {
            for load in 0..LOADS_PF.len() {
                let edges = point_edges(points, slew, load).map_err(|error| format!("state check: {error}"))?;
                for out_rising in [true, false] {
                    let edge = if out_rising { "rise" } else { "fall" };
                    let mut delays = Vec::new();
                    for state in &group.states {
                        let found = delay(edges, group, state, out_rising)
                            .filter(|value| value.is_finite())
                            .ok_or_else(|| format!("state check: {arc} in {} has no {edge} delay at point ({slew},{load})", logic.side_text(group.input, state)))?;
                        delays.push((state, found));
                    }

                    for slowest in [true, false] {
                        let beyond = |value: f64, bound: f64| if slowest { value > bound } else { value < bound };
                        let is_kept = |state: &Vec<bool>| kept.iter().any(|item| item.group == index && item.state == *state);
                        let bound = delays.iter().filter(|(state, _)| is_kept(state)).map(|(_, value)| *value).reduce(|best, value| if beyond(value, best) { value } else { best }).ok_or("state check: no kept delay")?;
                        let candidate = delays.iter().filter(|(state, _)| !is_kept(state)).fold(None, |best: Option<&(&Vec<bool>, f64)>, item| match best {
                            Some(best) if !beyond(item.1, best.1) => Some(best),
                            _ => Some(item),
                        });
                        let Some(&(state, value)) = candidate else { continue };
                        if (value - bound).abs() > state_margin(bound) && beyond(value, bound) {
                            let label = if slowest { "slowest" } else { "fastest" };
                            kept.push(Chosen { group: index, state: state.clone(), reasons: vec![format!("{label} {edge} at ({slew},{load}) in the state check")] });
                            added += 1;
                        }
                    }
                }
            }
        }
    }
    kept.sort_by(|a, b| (a.group, code(&a.state)).cmp(&(b.group, code(&b.state))));
    let check = StateCheck { points: SLEWS_NS.len() * LOADS_PF.len(), states: groups.iter().map(|group| group.states.len()).sum(), added };
    Ok((kept, check))
}

// TABLES

pub type Table = [[f64; 5]; 5];

pub struct TimingGroup {
    pub chosen: Chosen,
    pub cell_rise: Table,
    pub rise_transition: Table,
    pub cell_fall: Table,
    pub fall_transition: Table,
    pub rise_power: Table,
    pub fall_power: Table,
}

pub struct CellResult {
    pub plan: Plan,
    pub area: f64,
    pub leakage_pw: Vec<f64>,
    pub rise_capacitance_pf: Vec<f64>,
    pub fall_capacitance_pf: Vec<f64>,
    pub groups: Vec<TimingGroup>,
    pub transients: usize,
    pub edges: usize,
    pub points: usize,
}

fn point_edges<'a>(points: &'a [Point], slew: usize, load: usize) -> Result<&'a [Edge], String> {
    points.iter().find(|point| point.slew == slew && point.load == load).map(|point| point.edges.as_slice()).ok_or_else(|| format!("no transient at point ({slew},{load})"))
}

pub fn tables(plan: &Plan, chosen: &[Chosen], points: &[Point]) -> Result<Vec<TimingGroup>, String> {
    let mut result = Vec::new();
    for item in chosen {
        let group = &plan.groups[item.group];
        let zero = [[0.0; 5]; 5];
        let mut timing = TimingGroup { chosen: item.clone(), cell_rise: zero, rise_transition: zero, cell_fall: zero, fall_transition: zero, rise_power: zero, fall_power: zero };
        for slew in 0..5 {
            for load in 0..5 {
                let edges = point_edges(points, slew, load)?;
                for out_rising in [true, false] {
                    let in_rising = out_rising == group.positive;
                    let edge = edges
                        .iter()
                        .find(|edge| edge.input == group.input && edge.base == item.state && edge.rising == in_rising)
                        .ok_or_else(|| format!("point ({slew},{load}) lacks {} {} in {}", plan.logic.inputs[group.input], if in_rising { "rising" } else { "falling" }, plan.logic.side_text(group.input, &item.state)))?;
                    let output = edge.outputs.iter().find(|output| output.output == group.output).ok_or("output edge missing")?;
                    let energy = edge.energy_pj / edge.outputs.len() as f64;
                    if out_rising {
                        timing.cell_rise[slew][load] = output.delay_ns;
                        timing.rise_transition[slew][load] = output.slew_ns;
                        timing.rise_power[slew][load] = energy;
                    } else {
                        timing.cell_fall[slew][load] = output.delay_ns;
                        timing.fall_transition[slew][load] = output.slew_ns;
                        timing.fall_power[slew][load] = energy;
                    }
                }
            }
        }
        result.push(timing);
    }
    Ok(result)
}

/// Mean charge over swing of each input's rising and falling edges at the middle point.
pub fn capacitances(plan: &Plan, points: &[Point]) -> Result<(Vec<f64>, Vec<f64>), String> {
    let edges = point_edges(points, SEARCH_POINTS[0].0, SEARCH_POINTS[0].1)?;
    let mut rise = Vec::new();
    let mut fall = Vec::new();
    for (input, pin) in plan.logic.inputs.iter().enumerate() {
        for (rising, list) in [(true, &mut rise), (false, &mut fall)] {
            let values: Vec<f64> = edges.iter().filter(|edge| edge.input == input && edge.rising == rising).map(|edge| edge.capacitance_pf).collect();
            if values.is_empty() {
                return Err(format!("no edge of {pin} at the middle point"));
            }
            list.push(values.iter().sum::<f64>() / values.len() as f64);
        }
    }
    Ok((rise, fall))
}

// LIBERTY

/// Six significant digits, without trailing zeros.
pub fn number(value: f64) -> String {
    if value == 0.0 || !value.is_finite() {
        return "0".into();
    }
    let digits = (5 - value.abs().log10().floor() as i32).max(0) as usize;
    let text = format!("{value:.digits$}");
    let text = if text.contains('.') { text.trim_end_matches('0').trim_end_matches('.').to_string() } else { text };
    if text == "-0" { "0".into() } else { text }
}

fn index_line(values: &[f64]) -> String {
    values.iter().map(|value| number(*value)).collect::<Vec<_>>().join(", ")
}

fn write_table(text: &mut String, name: &str, template: &str, table: &Table, indent: &str) {
    let _ = writeln!(text, "{indent}{name} ({template}) {{");
    let _ = writeln!(text, "{indent}  index_1 (\"{}\");", index_line(&SLEWS_NS));
    let _ = writeln!(text, "{indent}  index_2 (\"{}\");", index_line(&LOADS_PF));
    let _ = writeln!(text, "{indent}  values ( \\");
    for (row, values) in table.iter().enumerate() {
        let end = if row + 1 == table.len() { " \\" } else { ", \\" };
        let _ = writeln!(text, "{indent}    \"{}\"{end}", index_line(values));
    }
    let _ = writeln!(text, "{indent}  );");
    let _ = writeln!(text, "{indent}}}");
}

pub fn cell_liberty(result: &CellResult) -> String {
    let plan = &result.plan;
    let logic = &plan.logic;
    let mut text = String::new();
    let _ = writeln!(text, "  cell ({}) {{", plan.cell);
    let _ = writeln!(text, "    area : {};", number(result.area));
    let mean = result.leakage_pw.iter().sum::<f64>() / result.leakage_pw.len() as f64;
    let _ = writeln!(text, "    cell_leakage_power : {};", number(mean));
    let count = logic.inputs.len();
    for (state, value) in result.leakage_pw.iter().enumerate() {
        let vector: Vec<(String, bool)> = logic.inputs.iter().enumerate().map(|(index, pin)| (pin.clone(), state >> (count - 1 - index) & 1 == 1)).collect();
        let _ = writeln!(text, "    leakage_power () {{\n      when : \"{}\";\n      value : {};\n    }}", logic::when(&vector), number(*value));
    }

    // INPUT PINS
    for (index, pin) in logic.inputs.iter().enumerate() {
        let (rise, fall) = (result.rise_capacitance_pf[index], result.fall_capacitance_pf[index]);
        let _ = writeln!(text, "    pin ({pin}) {{");
        let _ = writeln!(text, "      direction : input;");
        let _ = writeln!(text, "      capacitance : {};", number(0.5 * (rise + fall)));
        let _ = writeln!(text, "      rise_capacitance : {};", number(rise));
        let _ = writeln!(text, "      fall_capacitance : {};", number(fall));
        let _ = writeln!(text, "      max_transition : {};", number(SLEWS_NS[4]));
        let _ = writeln!(text, "    }}");
    }

    // OUTPUT PINS
    for (output, pin) in logic.outputs.iter().enumerate() {
        let _ = writeln!(text, "    pin ({pin}) {{");
        let _ = writeln!(text, "      direction : output;");
        let _ = writeln!(text, "      function : \"{}\";", logic.functions[output]);
        let _ = writeln!(text, "      max_capacitance : {};", number(LOADS_PF[4]));
        for timing in result.groups.iter().filter(|timing| plan.groups[timing.chosen.group].output == output) {
            let group = &plan.groups[timing.chosen.group];
            let side = logic.side(group.input, &timing.chosen.state);
            let related = &logic.inputs[group.input];
            let _ = writeln!(text, "      timing () {{");
            let _ = writeln!(text, "        related_pin : \"{related}\";");
            let _ = writeln!(text, "        timing_sense : {};", if group.positive { "positive_unate" } else { "negative_unate" });
            let _ = writeln!(text, "        timing_type : combinational;");
            if !side.is_empty() {
                let _ = writeln!(text, "        when : \"{}\";", logic::when(&side));
                let _ = writeln!(text, "        sdf_cond : \"{}\";", logic::sdf_cond(&side));
            }
            write_table(&mut text, "cell_rise", "delay_5x5", &timing.cell_rise, "        ");
            write_table(&mut text, "rise_transition", "delay_5x5", &timing.rise_transition, "        ");
            write_table(&mut text, "cell_fall", "delay_5x5", &timing.cell_fall, "        ");
            write_table(&mut text, "fall_transition", "delay_5x5", &timing.fall_transition, "        ");
            let _ = writeln!(text, "      }}");
        }
        for timing in result.groups.iter().filter(|timing| plan.groups[timing.chosen.group].output == output) {
            let group = &plan.groups[timing.chosen.group];
            let side = logic.side(group.input, &timing.chosen.state);
            let _ = writeln!(text, "      internal_power () {{");
            let _ = writeln!(text, "        related_pin : \"{}\";", logic.inputs[group.input]);
            if !side.is_empty() {
                let _ = writeln!(text, "        when : \"{}\";", logic::when(&side));
            }
            write_table(&mut text, "rise_power", "energy_5x5", &timing.rise_power, "        ");
            write_table(&mut text, "fall_power", "energy_5x5", &timing.fall_power, "        ");
            let _ = writeln!(text, "      }}");
        }
        let _ = writeln!(text, "    }}");
    }
    text += "  }\n";
    text
}

/// Side states beside the Liberty: why each group was kept, and the slowest kept state at every grid point.
pub fn states_text(result: &CellResult) -> String {
    let plan = &result.plan;
    let logic = &plan.logic;
    let mut text = String::new();
    for timing in &result.groups {
        let group = &plan.groups[timing.chosen.group];
        let _ = writeln!(
            text,
            "kept {} {}->{} {} {} : {}",
            plan.cell,
            logic.inputs[group.input],
            logic.outputs[group.output],
            if group.positive { "positive" } else { "negative" },
            logic.side_text(group.input, &timing.chosen.state),
            if group.states.len() == 1 { "the only sensitising state".to_string() } else { timing.chosen.reasons.join(", ") }
        );
    }
    for (input, input_pin) in logic.inputs.iter().enumerate() {
        for (output, output_pin) in logic.outputs.iter().enumerate() {
            let kept: Vec<&TimingGroup> = result.groups.iter().filter(|timing| plan.groups[timing.chosen.group].input == input && plan.groups[timing.chosen.group].output == output).collect();
            if kept.is_empty() {
                continue;
            }
            for (edge, pick) in [("rise", (|timing: &TimingGroup| timing.cell_rise) as fn(&TimingGroup) -> Table), ("fall", |timing: &TimingGroup| timing.cell_fall)] {
                let _ = writeln!(text, "slowest {} {input_pin}->{output_pin} {edge}", plan.cell);
                for slew in 0..5 {
                    let row: Vec<String> = (0..5)
                        .map(|load| {
                            let slowest = kept.iter().fold(kept[0], |best, timing| if pick(timing)[slew][load] > pick(best)[slew][load] { timing } else { best });
                            logic.side_text(input, &slowest.chosen.state)
                        })
                        .collect();
                    let _ = writeln!(text, "  {}", row.join(" "));
                }
            }
        }
    }
    text
}

pub fn library(corner: &Corner, cells: &[String], fragments: &[String]) -> String {
    let mut text = format!(
        "/* Written by `oscell lib {} {}` from the runs of `oscell char CELL --corner {}`\n   on build/extracted/CELL.spice, the netlist of `signoff extract`. Do not edit. */\n",
        corner.name,
        cells.join(" "),
        corner.name
    );
    let _ = writeln!(text, "library (osc_{}) {{", corner.name);
    for line in [
        "delay_model : table_lookup;",
        "time_unit : \"1ns\";",
        "voltage_unit : \"1V\";",
        "current_unit : \"1uA\";",
        "pulling_resistance_unit : \"1kohm\";",
        "leakage_power_unit : \"1pW\";",
        "capacitive_load_unit (1,pf);",
        "nom_process : 1;",
    ] {
        let _ = writeln!(text, "  {line}");
    }
    let _ = writeln!(text, "  nom_temperature : {};\n  nom_voltage : {};", number(corner.temp), number(corner.vdd));
    let _ = writeln!(text, "  operating_conditions ({}) {{\n    process : 1;\n    temperature : {};\n    voltage : {};\n  }}", corner.name, number(corner.temp), number(corner.vdd));
    let _ = writeln!(text, "  default_operating_conditions : {};", corner.name);
    for (kind, value) in [("input_threshold_pct", 50), ("output_threshold_pct", 50), ("slew_lower_threshold_pct", 20), ("slew_upper_threshold_pct", 80)] {
        let _ = writeln!(text, "  {kind}_rise : {value};\n  {kind}_fall : {value};");
    }
    let _ = writeln!(text, "  slew_derate_from_library : 1;");
    let _ = writeln!(text, "  default_max_transition : {};\n  default_max_capacitance : {};", number(SLEWS_NS[4]), number(LOADS_PF[4]));
    for (kind, name, variable) in [("lu_table_template", "delay_5x5", "input_net_transition"), ("power_lut_template", "energy_5x5", "input_transition_time")] {
        let _ = writeln!(
            text,
            "  {kind} ({name}) {{\n    variable_1 : {variable};\n    variable_2 : total_output_net_capacitance;\n    index_1 (\"{}\");\n    index_2 (\"{}\");\n  }}",
            index_line(&SLEWS_NS),
            index_line(&LOADS_PF)
        );
    }
    for fragment in fragments {
        text += fragment;
    }
    text += "}\n";
    text
}

// EXTRACTED NETLIST

/// The ports of the cell's subcircuit in the extracted netlist; any line that is not understood fails.
pub fn extracted_ports(path: &Path, cell: &str) -> Result<Vec<String>, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}; run signoff extract first", path.display()))?;
    let file = path.display().to_string();
    let mut ports = None;
    let mut ended = false;
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let fail = |message: &str| Err(format!("{file}:{}: {message}", index + 1));
        let Some(first) = words.first() else { continue };
        let lower = first.to_ascii_lowercase();
        if lower.starts_with('*') {
            continue;
        }
        match (lower.as_str(), &ports, ended) {
            (".subckt", None, false) if words.len() >= 2 && words[1] == cell => ports = Some(words[2..].iter().map(|word| word.to_string()).collect::<Vec<_>>()),
            (".subckt", _, _) => return fail("unexpected .subckt"),
            (".ends", Some(_), false) => ended = true,
            (_, Some(_), false) if lower.starts_with('x') && words.len() >= 6 => {}
            (_, Some(_), false) if (lower.starts_with('c') || lower.starts_with('r')) && words.len() == 4 => {
                if spice_number(words[3]).is_none() {
                    return fail(&format!("bad value '{}'", words[3]));
                }
            }
            (_, Some(_), false) if lower.starts_with('+') => {}
            _ => return fail(&format!("line not understood: '{}'", line.trim())),
        }
    }
    match (ports, ended) {
        (Some(ports), true) => Ok(ports),
        (Some(_), false) => Err(format!("{file}: no .ends")),
        (None, _) => Err(format!("{file}: no subcircuit {cell}")),
    }
}

fn spice_number(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let split = lower.find(|character: char| character.is_ascii_alphabetic() && character != 'e').unwrap_or(lower.len());
    let (digits, suffix) = lower.split_at(split);
    let scale = match suffix {
        "" => 1.0,
        "f" => 1e-15,
        "p" => 1e-12,
        "n" => 1e-9,
        "u" => 1e-6,
        "m" => 1e-3,
        "k" => 1e3,
        "meg" => 1e6,
        _ => return None,
    };
    digits.parse::<f64>().ok().filter(|value| value.is_finite()).map(|value| value * scale)
}

// RUN

pub fn run_folder(root: &Path, corner: &str, cell: &str) -> PathBuf {
    root.join("build/char").join(corner).join(cell)
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    std::fs::write(path, text).map_err(|error| format!("{}: {error}", path.display()))
}

fn read_plan(path: &Path) -> Result<Plan, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    serde_json::from_str(&text).map_err(|error| format!("{}: {error}", path.display()))
}

/// Called by ngspice between the search and the grid: keeps the states and writes grid.ngs.
pub fn pick(root: &Path, corner: &str, cell: &str) -> Result<(), String> {
    let folder = run_folder(root, corner, cell);
    let result = (|| {
        let plan = read_plan(&folder.join("search.json"))?;
        let leak = leakage(&plan, &folder)?;
        let points = measure_points(&plan, &plan.transients, &folder, &leak)?;
        let windows = grid_windows(&points)?;
        let search: Vec<(usize, usize, Vec<Edge>)> = points.into_iter().map(|point| (point.slew, point.load, point.edges)).collect();
        let chosen = choose(&plan.groups, &search)?;
        let grid = grid_plan(&plan, &chosen, windows)?;
        let searched = plan.transients.len();
        if searched + grid.transients.len() > plan.limits.transients {
            return Err(format!("{} transients, over the limit of {}", searched + grid.transients.len(), plan.limits.transients));
        }
        write(&folder.join("chosen.json"), &serde_json::to_string_pretty(&chosen).unwrap())?;
        write(&folder.join("grid.json"), &serde_json::to_string_pretty(&grid).unwrap())?;
        let mut script = String::from("*ng_script\n");
        for transient in &grid.transients {
            script += &transient_commands(&grid, transient);
        }
        write(&folder.join("grid.ngs"), &script)
    })();
    if let Err(message) = &result {
        let _ = std::fs::write(folder.join("pick.error"), message);
    }
    result
}

const NGSPICE_ERRORS: [&str; 9] = [
    "error",
    "fatal",
    "timestep too small",
    "aborted",
    "no such command",
    "unable to",
    "cannot",
    "could not",
    "singular matrix",
];

fn log_errors(log: &str) -> Vec<String> {
    log.lines()
        .filter(|line| {
            let lower = line.to_ascii_lowercase();
            NGSPICE_ERRORS.iter().any(|word| lower.contains(word))
        })
        .map(|line| line.trim().to_string())
        .collect()
}

pub struct Summary {
    pub transients: usize,
    pub edges: usize,
    pub points: usize,
    pub seconds: f64,
    pub check: StateCheck,
    pub check_transients: usize,
    pub windows: Windows,
}

pub fn characterise(root: &Path, cell: &str, corner_name: &str, kit: &str, limits: Limits) -> Result<Summary, String> {
    let kit = Kit::find(kit)?;
    let spec = CellSpec::load(root, cell)?;
    let corner = corner(root, corner_name)?;
    let extracted = root.join("build/extracted").join(format!("{cell}.spice")).canonicalize().map_err(|error| format!("build/extracted/{cell}.spice: {error}; run signoff extract first"))?;
    let ports = extracted_ports(&extracted, cell)?;
    let expected: Vec<String> = spec.pins.iter().map(|(pin, _)| pin.clone()).collect();
    if ports != expected {
        return Err(format!("{}: ports {} differ from the schematic's {}", extracted.display(), ports.join(" "), expected.join(" ")));
    }
    let (width, height) = cellviews::lef_size(&root.join("build/lef").join(format!("{cell}.lef")), cell)?;
    let area = (width * height * 1e4).round() / 1e4;
    let plan = search_plan(&spec, &corner, limits)?;

    // RUN FOLDER
    let folder = run_folder(root, corner_name, cell);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    }
    std::fs::create_dir_all(&folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    let root = root.canonicalize().map_err(|error| error.to_string())?;
    let exe = std::env::current_exe().map_err(|error| error.to_string())?;
    for path in [&exe, &root] {
        if path.display().to_string().contains(char::is_whitespace) {
            return Err(format!("{}: ngspice's shell command needs a path without spaces", path.display()));
        }
    }
    let pick = format!("{} char-pick {cell} --corner {corner_name} --root {}", exe.display(), root.display());
    let mut init = String::from("set num_threads=1\n");
    for model in &kit.osdi {
        let _ = writeln!(init, "osdi '{}'", model.display());
    }
    write(&folder.join(".spiceinit"), &init)?;
    write(&folder.join("search.json"), &serde_json::to_string_pretty(&plan).unwrap())?;
    write(&folder.join("deck.sp"), &deck(&plan, &kit, &extracted, &ports, &pick))?;

    // NGSPICE, one process for the cell and corner
    let started = std::time::Instant::now();
    let output = Command::new("ngspice")
        .arg("-b")
        .arg("deck.sp")
        .current_dir(&folder)
        .env("SPICE_USERINIT_DIR", &folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|error| format!("ngspice: {error}"))?;
    let seconds = started.elapsed().as_secs_f64();
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    write(&folder.join("ngspice.log"), &log)?;
    if let Ok(message) = std::fs::read_to_string(folder.join("pick.error")) {
        return Err(format!("{cell} at {corner_name}: {message}"));
    }
    let errors = log_errors(&log);
    if !output.status.success() || !errors.is_empty() {
        return Err(format!("{cell} at {corner_name}: ngspice failed ({}); {}; see {}", output.status, errors.first().map_or("", String::as_str), folder.join("ngspice.log").display()));
    }

    // MEASURE
    let grid = read_plan(&folder.join("grid.json"))?;
    let chosen: Vec<Chosen> = serde_json::from_str(&std::fs::read_to_string(folder.join("chosen.json")).map_err(|error| error.to_string())?).map_err(|error| error.to_string())?;
    let leak = leakage(&plan, &folder)?;
    let transients: Vec<Transient> = plan.transients.iter().chain(&grid.transients).cloned().collect();
    let points = measure_points(&plan, &transients, &folder, &leak)?;
    let (rise_capacitance_pf, fall_capacitance_pf) = capacitances(&plan, &points)?;
    let unkept = check_toggles(&plan, &chosen);
    let check_transients = grid.transients.iter().filter(|transient| unkept.contains(&transient.toggle())).count();
    let (chosen, check) = check_states(&plan.logic, &plan.groups, &chosen, &points)?;
    let groups = tables(&plan, &chosen, &points)?;
    let edges = transients.len();
    let result = CellResult {
        area,
        leakage_pw: leak.iter().map(|watts| watts * 1e12).collect(),
        rise_capacitance_pf,
        fall_capacitance_pf,
        groups,
        transients: transients.len(),
        edges,
        points: points.iter().map(|point| point.points).sum(),
        plan,
    };
    let out = root.join("build/char").join(corner_name);
    write(&out.join(format!("{cell}.lib")), &cell_liberty(&result))?;
    write(&out.join(format!("{cell}.states")), &states_text(&result))?;
    let summary = Summary { transients: result.transients, edges: result.edges, points: result.points, seconds, check, check_transients, windows: grid.windows };
    write(
        &out.join(format!("{cell}.counts")),
        &format!(
            "transients {}\nedges {}\npoints {}\nseconds {:.1}\nsettle_ohms {:.0}\nstep_ohms {:.0}\ncheck_points {}\ncheck_states {}\ncheck_transients {}\ncheck_added {}\n",
            summary.transients, summary.edges, summary.points, summary.seconds, summary.windows.settle_ohms, summary.windows.step_ohms, summary.check.points, summary.check.states, summary.check_transients, summary.check.added
        ),
    )?;
    Ok(summary)
}

/// build/lib/osc_CORNER.lib and .states from the cells' characterised fragments.
pub fn write_library(root: &Path, corner_name: &str, cells: &[String]) -> Result<(), String> {
    let corner = corner(root, corner_name)?;
    let folder = root.join("build/char").join(corner_name);
    let read = |name: String| std::fs::read_to_string(folder.join(&name)).map_err(|error| format!("build/char/{corner_name}/{name}: {error}; run oscell char first"));
    let fragments = cells.iter().map(|cell| read(format!("{cell}.lib"))).collect::<Result<Vec<_>, _>>()?;
    let mut states = format!("# Side states of each arc at {corner_name}, written by `oscell lib {corner_name} {}`. Do not edit.\n", cells.join(" "));
    for cell in cells {
        states += &read(format!("{cell}.states"))?;
    }
    let out = root.join("build/lib");
    std::fs::create_dir_all(&out).map_err(|error| error.to_string())?;
    write(&out.join(format!("osc_{corner_name}.lib")), &library(&corner, cells, &fragments))?;
    write(&out.join(format!("osc_{corner_name}.states")), &states)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pg() -> Logic {
        Logic { inputs: vec!["A".into(), "B".into()], outputs: vec!["G".into(), "P".into()], functions: vec!["(A&B)".into(), "(A^B)".into()] }
    }

    #[test]
    fn groups_of_pg() {
        let groups = pg().groups().unwrap();
        let summary: Vec<(usize, usize, bool, usize)> = groups.iter().map(|group| (group.input, group.output, group.positive, group.states.len())).collect();
        assert_eq!(summary, vec![(0, 0, true, 1), (1, 0, true, 1), (0, 1, true, 1), (0, 1, false, 1), (1, 1, true, 1), (1, 1, false, 1)]);
        assert_eq!(groups[0].states[0], vec![false, true]);
    }

    #[test]
    fn every_toggle_rises_and_falls_from_its_own_state() {
        let toggles = all_toggles(&pg().groups().unwrap());
        assert_eq!(toggles.len(), 4);
        let transients = edge_transients(2, 2, &toggles, &Limits::default(), &SEARCH_WINDOWS).unwrap();
        assert_eq!(transients.len(), 8);
        for toggle in &toggles {
            let mut high = toggle.base.clone();
            high[toggle.input] = true;
            for (from, to) in [(&toggle.base, &high), (&high, &toggle.base)] {
                let found: Vec<&Transient> = transients.iter().filter(|transient| transient.from == *from && transient.to == *to).collect();
                assert_eq!(found.len(), 1);
                assert_eq!(found[0].input, toggle.input);
            }
        }
        let mut raws: Vec<&str> = transients.iter().map(|transient| transient.raw.as_str()).collect();
        raws.dedup();
        assert_eq!(raws.len(), 8);
    }

    fn edge(input: usize, base: Vec<bool>, output: usize, rising: bool, delay: f64) -> Edge {
        Edge { input, rising, base, outputs: vec![OutputEdge { output, rising, delay_ns: delay, slew_ns: 0.1 }], energy_pj: 0.0, capacitance_pf: 0.0, settled_ns: 0.0 }
    }

    // two states of one arc, the first slower in one case and the second in the other
    fn two_states(first: f64, second: f64) -> Vec<Chosen> {
        let group = Group { input: 0, output: 0, positive: true, states: vec![vec![false, false, true], vec![false, true, false]] };
        let mut search = Vec::new();
        for &(slew, load) in &SEARCH_POINTS {
            let edges = vec![
                edge(0, vec![false, false, true], 0, true, first),
                edge(0, vec![false, false, true], 0, false, first),
                edge(0, vec![false, true, false], 0, true, second),
                edge(0, vec![false, true, false], 0, false, second),
            ];
            search.push((slew, load, edges));
        }
        choose(&[group], &search).unwrap()
    }

    #[test]
    fn keeps_slowest_and_fastest_in_both_orders() {
        for (first, second) in [(0.30, 0.20), (0.20, 0.30)] {
            let chosen = two_states(first, second);
            assert_eq!(chosen.len(), 2);
            let slow_state = if first > second { vec![false, false, true] } else { vec![false, true, false] };
            let slow = chosen.iter().find(|item| item.state == slow_state).unwrap();
            assert!(slow.reasons.iter().all(|reason| reason.starts_with("slowest")), "{:?}", slow.reasons);
            let fast = chosen.iter().find(|item| item.state != slow_state).unwrap();
            assert!(fast.reasons.iter().all(|reason| reason.starts_with("fastest")), "{:?}", fast.reasons);
        }
    }

    #[test]
    fn missing_state_measurement_fails() {
        let group = Group { input: 0, output: 0, positive: true, states: vec![vec![false, true]] };
        let search = vec![(2, 2, vec![edge(0, vec![false, false], 0, true, 0.1)])];
        assert!(choose(&[group], &search).is_err());
    }

    // Y = A & (B | C | D): A switches Y in seven side states, numbered by their code 1 to 7
    fn wide() -> Logic {
        Logic { inputs: vec!["A".into(), "B".into(), "C".into(), "D".into()], outputs: vec!["Y".into()], functions: vec!["(A&(B|C|D))".into()] }
    }

    fn wide_groups() -> Vec<Group> {
        wide().groups().unwrap().into_iter().filter(|group| group.input == 0).collect()
    }

    // made-up delays of A to Y in every state at every grid point; None leaves the edge out
    fn wide_grid(delays: impl Fn(usize, usize, usize, bool) -> Option<f64>) -> Vec<Point> {
        let group = &wide_groups()[0];
        let mut points = Vec::new();
        for slew in 0..5 {
            for load in 0..5 {
                let mut edges = Vec::new();
                for state in &group.states {
                    for rising in [true, false] {
                        if let Some(value) = delays(code(state), slew, load, rising) {
                            edges.push(edge(0, state.clone(), 0, rising, value));
                        }
                    }
                }
                points.push(Point { slew, load, edges, points: 0 });
            }
        }
        points
    }

    // state 7 is the slowest and state 1 the fastest at every search point
    fn ordered(code: usize) -> f64 {
        0.20 + 0.01 * code as f64
    }

    fn search_and_check(points: &[Point]) -> Result<(Vec<Chosen>, StateCheck), String> {
        let logic = wide();
        let groups = wide_groups();
        let search: Vec<(usize, usize, Vec<Edge>)> = points.iter().filter(|point| SEARCH_POINTS.contains(&(point.slew, point.load))).map(|point| (point.slew, point.load, point.edges.clone())).collect();
        let chosen = choose(&groups, &search)?;
        assert_eq!(chosen.iter().map(|item| code(&item.state)).collect::<Vec<_>>(), vec![1, 7]);
        check_states(&logic, &groups, &chosen, points)
    }

    fn kept_codes(points: &[Point]) -> Vec<usize> {
        search_and_check(points).unwrap().0.iter().map(|item| code(&item.state)).collect()
    }

    #[test]
    fn state_check_finds_states_off_the_search_points() {
        let points = wide_grid(|state, slew, load, rising| {
            Some(match (state, slew, load, rising) {
                (4, 1, 3, true) => 0.40,
                (5, 3, 1, false) => 0.10,
                _ => ordered(state),
            })
        });
        let (kept, check) = search_and_check(&points).unwrap();
        assert_eq!((check.points, check.states, check.added), (25, 7, 2));
        let codes: Vec<usize> = kept.iter().map(|item| code(&item.state)).collect();
        assert_eq!(codes, vec![1, 4, 5, 7]);
        assert_eq!(kept[1].reasons, vec!["slowest rise at (1,3) in the state check"]);
        assert_eq!(kept[2].reasons, vec!["fastest fall at (3,1) in the state check"]);

        let (kept, check) = search_and_check(&wide_grid(|state, _, _, _| Some(ordered(state)))).unwrap();
        assert_eq!((kept.len(), check.added), (2, 0));
    }

    #[test]
    fn state_check_picks_the_worst_in_both_orders() {
        // two unchecked states past the kept ones at one point
        for (three, five, slowest) in [(0.40, 0.45, 5), (0.45, 0.40, 3)] {
            let points = wide_grid(|state, slew, load, rising| Some(if (slew, load, rising) == (1, 3, true) && state == 3 { three } else if (slew, load, rising) == (1, 3, true) && state == 5 { five } else { ordered(state) }));
            assert_eq!(kept_codes(&points), vec![1, slowest, 7]);
        }
        for (three, five, fastest) in [(0.10, 0.05, 5), (0.05, 0.10, 3)] {
            let points = wide_grid(|state, slew, load, rising| Some(if (slew, load, rising) == (2, 1, false) && state == 3 { three } else if (slew, load, rising) == (2, 1, false) && state == 5 { five } else { ordered(state) }));
            assert_eq!(kept_codes(&points), vec![1, fastest, 7]);
        }

        // the kept states swap places at one point, and state 4 stays between them
        for (one, seven) in [(0.50, 0.15), (0.15, 0.50)] {
            let points = wide_grid(|state, slew, load, _| {
                Some(match (state, (slew, load) == (1, 3)) {
                    (1, true) => one,
                    (7, true) => seven,
                    (4, true) => 0.45,
                    _ => ordered(state),
                })
            });
            assert_eq!(kept_codes(&points), vec![1, 7], "{one} {seven}");
        }
    }

    #[test]
    fn state_check_margin() {
        // 1% of a 0.5 ns delay, and 1 ps under a 44 ps one
        for (kept, past, under) in [(0.50, 0.5051, 0.5049), (0.044, 0.0451, 0.0449)] {
            for (value, expected) in [(past, vec![1, 4, 7]), (under, vec![1, 7])] {
                let points = wide_grid(|state, slew, load, rising| {
                    Some(match (state, (slew, load, rising) == (1, 3, true)) {
                        (7, true) => kept,
                        (4, true) => value,
                        (_, true) => kept * 0.5,
                        _ => ordered(state),
                    })
                });
                assert_eq!(kept_codes(&points), expected, "{value} against {kept}");
            }
        }
        for (value, expected) in [(0.2078, vec![1, 4, 7]), (0.2080, vec![1, 7])] {
            let points = wide_grid(|state, slew, load, rising| Some(if state == 4 && (slew, load, rising) == (1, 3, false) { value } else { ordered(state) }));
            assert_eq!(kept_codes(&points), expected, "{value} against 0.21");
        }
    }

    #[test]
    fn state_check_fails_on_a_missing_or_garbled_delay() {
        let points = wide_grid(|state, slew, load, _| if state == 4 && (slew, load) == (3, 1) { None } else { Some(ordered(state)) });
        let error = search_and_check(&points).err().unwrap();
        assert_eq!(error, "state check: A->Y positive in B=1,C=0,D=0 has no rise delay at point (3,1)");

        let points = wide_grid(|state, slew, load, rising| if state == 7 && (slew, load, rising) == (0, 1, false) { None } else { Some(ordered(state)) });
        let error = search_and_check(&points).err().unwrap();
        assert_eq!(error, "state check: A->Y positive in B=1,C=1,D=1 has no fall delay at point (0,1)");

        let points = wide_grid(|state, slew, load, _| Some(if state == 2 && (slew, load) == (1, 1) { f64::NAN } else { ordered(state) }));
        assert!(search_and_check(&points).err().unwrap().contains("B=0,C=1,D=0 has no rise delay at point (1,1)"));

        let points: Vec<Point> = wide_grid(|state, _, _, _| Some(ordered(state))).into_iter().filter(|point| (point.slew, point.load) != (4, 2)).collect();
        assert_eq!(search_and_check(&points).err().unwrap(), "state check: no transient at point (4,2)");

        let logic = wide();
        let groups = wide_groups();
        let points = wide_grid(|state, _, _, _| Some(ordered(state)));
        let stray = Chosen { group: 0, state: vec![false, false, false, false], reasons: Vec::new() };
        assert!(check_states(&logic, &groups, &[stray], &points).unwrap_err().contains("is not a sensitising state"));
        assert!(check_states(&logic, &groups, &[], &points).unwrap_err().contains("A->Y positive has no kept state"));
    }

    #[test]
    fn full_adder_measures_every_state_on_the_grid() {
        let text = "[cell]\nname = \"fa\"\nabout = \"fa\"\n[pins]\nA = \"input\"\nB = \"input\"\nCI = \"input\"\nCO = \"output\"\nS = \"output\"\nVDD = \"power\"\nVSS = \"ground\"\n[function]\nCO = \"A & B | A & CI | B & CI\"\nS = \"A ^ B ^ CI\"\n";
        let ports: Vec<String> = ["A", "B", "CI", "CO", "S", "VDD", "VSS"].iter().map(|port| port.to_string()).collect();
        let spec = CellSpec::parse(text, "cell.toml", &ports).unwrap();
        let corner = Corner { name: "typ".into(), process: "tt".into(), vdd: 1.2, temp: 25.0 };
        let plan = search_plan(&spec, &corner, Limits::default()).unwrap();
        assert_eq!(plan.groups.iter().map(|group| group.states.len()).sum::<usize>(), 18);
        assert_eq!(plan.transients.len(), 120);

        // one state an arc and sense kept, or every state
        let fewest: Vec<Chosen> = plan.groups.iter().enumerate().map(|(group, item)| Chosen { group, state: item.states[0].clone(), reasons: Vec::new() }).collect();
        let every: Vec<Chosen> = plan.groups.iter().enumerate().flat_map(|(group, item)| item.states.iter().map(move |state| Chosen { group, state: state.clone(), reasons: Vec::new() })).collect();
        for (chosen, checked) in [(&fewest, 240), (&every, 0)] {
            let grid = grid_plan(&plan, chosen, SEARCH_WINDOWS).unwrap();
            assert_eq!(grid.transients.len(), 480);
            let unkept = check_toggles(&plan, chosen);
            assert_eq!(grid.transients.iter().filter(|transient| unkept.contains(&transient.toggle())).count(), checked);
        }
    }

    #[test]
    fn edge_and_transient_limits() {
        let toggles = all_toggles(&pg().groups().unwrap());
        let exact = Limits { edges: 8, ..Limits::default() };
        assert!(edge_transients(0, 0, &toggles, &exact, &SEARCH_WINDOWS).is_ok());
        let short = Limits { edges: 7, ..Limits::default() };
        assert!(edge_transients(0, 0, &toggles, &short, &SEARCH_WINDOWS).unwrap_err().contains("8 edges, over the limit of 7"));

        let spec = pg_spec();
        let corner = Corner { name: "typ".into(), process: "tt".into(), vdd: 1.2, temp: 25.0 };
        assert_eq!(search_plan(&spec, &corner, Limits { transients: 40, ..Limits::default() }).unwrap().transients.len(), 40);
        let error = search_plan(&spec, &corner, Limits { transients: 39, ..Limits::default() }).unwrap_err();
        assert!(error.contains("40 transients, over the limit of 39"), "{error}");
    }

    fn pg_spec() -> CellSpec {
        let text = "[cell]\nname = \"pg\"\nabout = \"pg\"\n[pins]\nA = \"input\"\nB = \"input\"\nG = \"output\"\nP = \"output\"\nVDD = \"power\"\nVSS = \"ground\"\n[function]\nG = \"A & B\"\nP = \"A ^ B\"\n";
        let ports: Vec<String> = ["A", "B", "G", "P", "VDD", "VSS"].iter().map(|port| port.to_string()).collect();
        CellSpec::parse(text, "cell.toml", &ports).unwrap()
    }

    // A rises with B = 1 at the middle point: G rises and P falls, each a straight ramp
    fn measured(g_high: f64, stop_ns: f64) -> Result<Edge, String> {
        let corner = Corner { name: "typ".into(), process: "tt".into(), vdd: 1.2, temp: 25.0 };
        let plan = search_plan(&pg_spec(), &corner, Limits::default()).unwrap();
        let transient = plan.transients.iter().find(|transient| transient.from == [false, true] && transient.to == [true, true]).unwrap().clone();
        let ramp = |at: f64, from: f64, to: f64, length: f64| move |time: f64| from + (to - from) * ((time - at) / length).clamp(0.0, 1.0);
        let input = ramp(START_NS, 0.0, 1.2, transient.ramp_ns);
        let g = ramp(START_NS + 0.2, 0.0, g_high, 0.1);
        let p = ramp(START_NS + 0.3, 1.2, 0.0, 0.2);
        let mut rows = Vec::new();
        let mut time = 0.0;
        while time <= stop_ns + 1e-9 {
            rows.push(vec![time * 1e-9, input(time), 1.2, g(time), p(time), -2e-6, -1e-7, 0.0]);
            time += 0.001;
        }
        let bytes = raw::write_raw(&["time", "v(a)", "v(b)", "v(g)", "v(p)", "i(vsup_vdd)", "i(vpin_a)", "i(vpin_b)"], &rows);
        let waves = raw::parse(&bytes, "test.raw", 1_000_000).unwrap();
        measure(&plan, &transient, &waves, &[1e-9; 4])
    }

    #[test]
    fn measures_straight_ramps_by_hand() {
        let transient_stop = START_NS + SLEWS_NS[2] / SLEW_SPAN + 0.5 + SETTLE_OHMS * LOADS_PF[2] * 1e-3;
        let edge = measured(1.2, transient_stop).unwrap();
        let ramp = SLEWS_NS[2] / SLEW_SPAN;
        let (g, p) = (&edge.outputs[0], &edge.outputs[1]);
        assert!(g.rising && !p.rising);
        // G crosses 50% at 0.25 ns after the step starts, A at half its ramp
        assert!((g.delay_ns - (0.25 - ramp / 2.0)).abs() < 1e-6, "{}", g.delay_ns);
        assert!((p.delay_ns - (0.4 - ramp / 2.0)).abs() < 1e-6, "{}", p.delay_ns);
        assert!((g.slew_ns - 0.06).abs() < 1e-6 && (p.slew_ns - 0.12).abs() < 1e-6);
        // 2 uA from VDD over the step, less 1 nW of leakage and the load that G charges
        let window = transient_stop - START_NS;
        let expected = (1.2 * 2e-6 * window * 1e-9 - 1e-9 * window * 1e-9 - LOADS_PF[2] * 1e-12 * 1.44) * 1e12;
        assert!((edge.energy_pj - expected).abs() < 1e-6 * expected.abs(), "{} {expected}", edge.energy_pj);
        // 0.1 uA into A over the step
        assert!((edge.capacitance_pf - 1e-7 * window * 1e-9 / 1.2 * 1e12).abs() < 1e-6);
        // P, the later output, is within 12 mV of ground from 0.498 ns after the start, read at 1 ps steps
        assert!((edge.settled_ns - 0.498).abs() <= 0.0011, "{}", edge.settled_ns);
    }

    fn settled(slew: usize, load: usize, settled_ns: f64) -> Point {
        let mut edge = edge(0, vec![false, true], 0, true, 0.1);
        edge.settled_ns = settled_ns;
        Point { slew, load, edges: vec![edge], points: 0 }
    }

    #[test]
    fn grid_windows_follow_the_slowest_settling_at_the_largest_load() {
        // 5.031 ns at slew 0 is 5 ns past a 31 ps ramp, 16,667 ohm at 300 fF; 4.679 ns at slew 4 is 1,667 ohm
        for (first, second) in [(5.031, 4.679), (4.679, 5.031)] {
            let slews = if first > second { (0, 4) } else { (4, 0) };
            let points = vec![settled(2, 2, 9.0), settled(slews.0, 4, first), settled(slews.1, 4, second), settled(0, 0, 7.0)];
            let windows = grid_windows(&points).unwrap();
            assert_eq!(windows, Windows { settle_ohms: 25000.0, step_ohms: 167.0 }, "{first} {second}");
        }

        // the search's own window is the most a grid window takes
        let windows = grid_windows(&[settled(0, 4, 12.031)]).unwrap();
        assert_eq!(windows.settle_ohms, SETTLE_OHMS);

        // settled within the ramp
        assert_eq!(grid_windows(&[settled(4, 4, 3.0)]).unwrap(), Windows { settle_ohms: 0.0, step_ohms: 0.0 });
    }

    #[test]
    fn grid_windows_fail_without_a_settling_time() {
        let error = grid_windows(&[settled(2, 2, 1.0), settled(0, 0, 1.0)]).unwrap_err();
        assert!(error.contains("no search edge at the largest load"), "{error}");
        for garbled in [f64::NAN, f64::INFINITY, -0.1] {
            let error = grid_windows(&[settled(0, 4, 5.0), settled(4, 4, garbled)]).unwrap_err();
            assert!(error.contains("point (4,4): settling time"), "{error}");
        }
    }

    #[test]
    fn windows_and_steps_by_load() {
        let toggles = all_toggles(&pg().groups().unwrap());
        let windows = Windows { settle_ohms: 25000.0, step_ohms: 167.0 };
        let stops: Vec<(f64, f64)> = (0..5).map(|load| edge_transients(0, load, &toggles, &Limits::default(), &windows).unwrap()).map(|list| (list[0].stop_ns, list[0].max_step_ns)).collect();
        // 0.1 ns start, 31 ps ramp, 0.5 ns, then 25 kOhm times the load, to the picosecond
        let expected_stops = [0.656, 1.216, 2.251, 5.131, 8.131];
        for (load, ((stop, step), expected)) in stops.iter().zip(expected_stops).enumerate() {
            assert!((stop - expected).abs() < 1e-9, "load {load}: stop {stop}");
            let expected_step = match load {
                0 => FINE_STEP_NS,
                1 => MAX_STEP_NS,
                _ => 167.0 * LOADS_PF[load] * 1e-3, // 10.8 ps at 64.8 fF
            };
            assert!((step - expected_step).abs() < 1e-5, "load {load}: step {step}");
        }
        let search = edge_transients(0, 4, &toggles, &Limits::default(), &SEARCH_WINDOWS).unwrap();
        assert!((search[0].stop_ns - 12.631).abs() < 1e-9 && search[0].max_step_ns == MAX_STEP_NS);
    }

    #[test]
    fn an_output_that_never_crosses_fails() {
        let stop = START_NS + SLEWS_NS[2] / SLEW_SPAN + 0.5 + SETTLE_OHMS * LOADS_PF[2] * 1e-3;
        for high in [0.0, 0.55] {
            let error = measured(high, stop).unwrap_err();
            assert!(error.contains("G never crosses 50% after A rises with B=1"), "{error}");
        }
        let error = measured(1.2, stop - 0.1).unwrap_err();
        assert!(error.contains("the transient stopped"), "{error}");
    }

    #[test]
    fn numbers_keep_six_digits() {
        assert_eq!(number(0.0718354), "0.0718354");
        assert_eq!(number(1.23456789), "1.23457");
        assert_eq!(number(-0.00012345678), "-0.000123457");
        assert_eq!(number(25.0), "25");
        assert_eq!(number(0.0), "0");
    }

    #[test]
    fn spice_numbers() {
        assert_eq!(spice_number("3.7829e-16"), Some(3.7829e-16));
        assert_eq!(spice_number("0.2516p"), Some(0.2516e-12));
        assert_eq!(spice_number("2x"), None);
    }
}
