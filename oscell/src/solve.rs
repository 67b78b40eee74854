// Width search, minimality proof and the search over placements.

use std::path::{Path, PathBuf};

use serde::{Deserialize, Serialize};

use crate::frame::{self, Frame};
use crate::netlist::{self, Kind};
use crate::place::{self, Placement};
use crate::problem::Problem;
use crate::route::{self, Outcome};
use crate::rules::{self, Rules};
use crate::session::Session;
use crate::template::{self, Template};
use crate::z3::Answer;

/// Count budget of a width search with no recorded count.
pub const DEFAULT_BUDGET: u64 = 400_000_000;
/// Least budget, so that a small recorded count still leaves room.
pub const MIN_BUDGET: u64 = 1_000_000;
/// Limit of a single check.
pub const CHECK_LIMIT: u64 = 40_000_000;
pub const PLACEMENTS: usize = 30;
const SPAN_LIMIT: u64 = 2_000_000;
pub const PLACEMENTS_METAL2: usize = 6;
const SEARCH_SPAN: i64 = 12;
const ROUTING_ROUNDS: usize = 6000;
const TIGHTEN_STEPS: usize = 30;

pub struct Setup {
    pub root: PathBuf,
    pub cell: String,
    pub problem: Problem,
    pub rules: Rules,
    pub template: Template,
}

#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
pub struct Record {
    pub width_sites: i64,
    pub metal2: bool,
    pub placement: Option<Placement>,
    /// Used elements of the routing, as (element, net + 1).
    pub routing: Vec<[usize; 2]>,
    pub placements: usize,
    pub sat_count: u64,
    pub optimal: bool,
    pub proof: String,
    pub proof_count: u64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Solution {
    pub cell: String,
    pub sites: i64,
    pub columns: usize,
    pub metal2: bool,
    pub placement: Placement,
    pub nets: Vec<usize>,
    pub cost: i64,
    pub metal2_length: i64,
    pub wire_length: i64,
    pub optimal: bool,
}

#[derive(Clone, Copy, Debug, Default)]
pub struct Limits {
    /// Overrides every budget and check limit.
    pub all: Option<u64>,
    /// Overrides the limit of the proof.
    pub proof: Option<u64>,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Proof {
    /// No placement fits one site less.
    Placement,
    /// Every placement at one site less was tried and none routes.
    Full,
    Undecided(String),
}

pub fn load(root: &Path, cell: &str, kit: &str) -> Result<Setup, String> {
    let kit_root = rules::kit_root(kit).map_err(|error| error.to_string())?;
    let rules = rules::load(&root.join("tech/rule_terms.toml"), &kit_root).map_err(|error| error.to_string())?;
    let template = template::load(&root.join("tech/sg13g2_template.toml"))?;
    if template.kit != kit {
        return Err(format!("the template was measured on {}, not {kit}", template.kit));
    }
    let cdl = root.join(format!("cells/{cell}/{cell}.cdl"));
    let subckts = netlist::read(&cdl).map_err(|error| error.to_string())?;
    let subckt = subckts
        .iter()
        .find(|subckt| subckt.name == cell)
        .ok_or_else(|| format!("{} has no .SUBCKT {cell}", cdl.display()))?;
    let length = subckt.devices.first().map(|device| device.length_nm).unwrap_or(0);
    if length < rules.gate_length_min {
        return Err(format!("{cell}: gate length {length} nm is under Gat.a"));
    }
    let probe = Frame::new(&rules, &template, length, 1, false)?;
    let mut problem = Problem::new(subckt, |kind| probe.max_width(kind), rules.grid)?;
    let settings = root.join(format!("cells/{cell}/cell.toml"));
    if let Ok(text) = std::fs::read_to_string(&settings) {
        let table: toml::Table = toml::from_str(&text).map_err(|error| format!("{}: {error}", settings.display()))?;
        if let Some(order) = table.get("solve").and_then(|solve| solve.get("order")) {
            let groups: Vec<Vec<String>> = order.clone().try_into().map_err(|error| format!("{}: solve.order: {error}", settings.display()))?;
            problem.set_order(&groups)?;
        }
    }
    Ok(Setup { root: root.to_path_buf(), cell: cell.to_string(), problem, rules, template })
}

pub fn build_dir(root: &Path, cell: &str) -> PathBuf {
    root.join("build/cells").join(cell)
}

/// Width in sites that the diffusion columns alone need.
pub fn lower_bound(setup: &Setup) -> i64 {
    let lattice = frame::lattice(&setup.rules, setup.problem.length);
    let mut columns = 0;
    for kind in [Kind::Nmos, Kind::Pmos] {
        let count = setup.problem.strip(kind).len();
        if count > 0 {
            columns = columns.max(count + (setup.problem.trails(kind) - 1) * lattice.break_columns);
        }
    }
    let width = lattice.width_for(columns);
    (width + setup.template.site_width - 1) / setup.template.site_width
}

/// Width of the committed LEF, if there is one.
pub fn committed_width(root: &Path, cell: &str, site: i64) -> Result<Option<i64>, String> {
    let path = root.join(format!("lef/{cell}.lef"));
    let Ok(text) = std::fs::read_to_string(&path) else {
        return Ok(None);
    };
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() == Some(&"SIZE") && words.len() >= 4 {
            let width: f64 = words[1].parse().map_err(|_| format!("{}: bad SIZE line", path.display()))?;
            let nm = crate::geom::nm(width);
            if nm % site != 0 {
                return Err(format!("{}: width {width} is not a whole number of sites", path.display()));
            }
            return Ok(Some(nm / site));
        }
    }
    Err(format!("{}: no SIZE line", path.display()))
}

pub fn read_record(root: &Path, cell: &str) -> Result<Option<Record>, String> {
    let path = root.join(format!("cells/{cell}/solve.txt"));
    match std::fs::read_to_string(&path) {
        Ok(text) => toml::from_str(&text).map(Some).map_err(|error| format!("{}: {error}", path.display())),
        Err(_) => Ok(None),
    }
}

fn write_record(root: &Path, cell: &str, record: &Record) -> Result<(), String> {
    let path = root.join(format!("cells/{cell}/solve.txt"));
    let body = toml::to_string(record).map_err(|error| error.to_string())?;
    let text = format!("# Generated by `oscell solve {cell}`: z3 rlimit counts of the last solve; do not edit.\n{body}");
    std::fs::write(&path, text).map_err(|error| format!("{}: {error}", path.display()))
}

fn recorded_budget(count: Option<u64>) -> u64 {
    match count {
        Some(count) => (4 * count).max(MIN_BUDGET),
        None => DEFAULT_BUDGET,
    }
}

enum Search {
    Found(Solution, usize),
    /// No placement fits at all.
    Unplaceable,
    /// Every placement was tried and none routes.
    Exhausted,
    Undecided(String, usize),
}

struct Searcher<'a> {
    setup: &'a Setup,
    folder: PathBuf,
    log: Vec<String>,
    hint: Option<Record>,
}

impl<'a> Searcher<'a> {
    fn note(&mut self, line: String) {
        eprintln!("{}: {line}", self.setup.cell);
        self.log.push(line);
    }

    fn frame(&self, sites: i64, metal2: bool) -> Result<Frame, String> {
        Frame::new(&self.setup.rules, &self.setup.template, self.setup.problem.length, sites, metal2)
    }

    /// Placement alone at this width, mirror images excluded: a fresh z3 process.
    fn placeable(&mut self, sites: i64, limit: u64) -> Result<(Answer, u64), String> {
        let frame = self.frame(sites, false)?;
        let written = place::write(&self.setup.problem, &frame, self.setup.template.site_width, true, false, false);
        let mut session = Session::start(&self.folder.join(format!("prove_{sites}.smt2")))?;
        session.send(&written.text)?;
        let (answer, count) = session.check(limit)?;
        self.note(format!("placement alone at {sites} sites: {answer:?}, count {count}"));
        Ok((answer, count))
    }

    /// Placements in order of net span, each routed with Metal1 alone and then with Metal2.
    fn search(&mut self, sites: i64, budget: u64) -> Result<(Search, u64), String> {
        let mut spent = 0u64;
        let outcome = self.search_within(sites, budget, &mut spent)?;
        Ok((outcome, spent))
    }

    /// Routes one placement; returns the layout, or whether the routing was left undecided.
    fn try_route(
        &mut self,
        sites: i64,
        placement: &Placement,
        metal2: bool,
        budget: u64,
        spent: &mut u64,
        name: &str,
        seed: Option<&[[usize; 2]]>,
    ) -> Result<(Option<Solution>, bool), String> {
        let frame = self.frame(sites, metal2)?;
        let limits = route::Limits { check: CHECK_LIMIT, budget: budget.saturating_sub(*spent).max(1), rounds: ROUTING_ROUNDS, tighten: TIGHTEN_STEPS };
        let layer = if metal2 { "metal2" } else { "metal1" };
        let file = name.replace([' ', '(', ')', ','], "_");
        let transcript = self.folder.join(format!("route_{file}_{layer}.smt2"));
        let (outcome, count) = route::route(&self.setup.problem, &frame, &self.setup.rules, placement, &transcript, limits, seed)?;
        *spent += count;
        self.note(format!(
            "{name}, {layer}: {}, count {count}",
            match &outcome {
                Outcome::Routed(routing) => format!("routed, cost {}{}", routing.cost, if routing.optimal { " (optimal)" } else { "" }),
                Outcome::Unroutable => "no routing".into(),
                Outcome::Undecided(reason) => format!("undecided ({reason})"),
            }
        ));
        Ok(match outcome {
            Outcome::Routed(routing) => (
                Some(Solution {
                    cell: self.setup.cell.clone(),
                    sites,
                    columns: frame.columns,
                    metal2,
                    placement: placement.clone(),
                    nets: routing.nets,
                    cost: routing.cost,
                    metal2_length: routing.metal2_length,
                    wire_length: routing.wire_length,
                    optimal: routing.optimal,
                }),
                false,
            ),
            Outcome::Unroutable => (None, false),
            Outcome::Undecided(_) => (None, true),
        })
    }

    /// The placement of the last solve first, then Metal1 alone over many placements, then
    /// Metal2 over a few.
    fn search_within(&mut self, sites: i64, budget: u64, spent: &mut u64) -> Result<Search, String> {
        if let Some(record) = self.hint.clone().filter(|record| record.width_sites == sites) {
            if let Some(placement) = record.placement.filter(|placement| placement.slot.len() == self.setup.problem.fets.len()) {
                if place::regions(&self.setup.problem, self.frame(sites, false)?.columns, &placement).is_ok() {
                    let seed = Some(record.routing.as_slice());
                    if let (Some(solution), _) = self.try_route(sites, &placement, record.metal2, budget, spent, &format!("{sites} sites, last placement"), seed)? {
                        return Ok(Search::Found(solution, 1));
                    }
                }
            }
        }
        let mut tried = 0;
        let mut undecided = None;
        for (metal2, cap) in [(false, PLACEMENTS), (true, PLACEMENTS_METAL2)] {
            match self.search_layer(sites, budget, spent, metal2, cap)? {
                Search::Found(solution, count) => return Ok(Search::Found(solution, tried + count)),
                // the Metal1 pass asks for empty columns, so only the last pass can say no placement fits
                Search::Unplaceable if metal2 => return Ok(Search::Unplaceable),
                Search::Unplaceable => {}
                Search::Exhausted if metal2 => return Ok(Search::Exhausted),
                Search::Exhausted => {}
                Search::Undecided(reason, count) => {
                    tried += count;
                    undecided = Some(reason);
                }
            }
        }
        Ok(Search::Undecided(undecided.unwrap_or_default(), tried))
    }

    fn search_layer(&mut self, sites: i64, budget: u64, spent: &mut u64, metal2: bool, cap: usize) -> Result<Search, String> {
        let problem = &self.setup.problem;
        let frame = self.frame(sites, false)?;
        let written = place::write(problem, &frame, self.setup.template.site_width, false, true, !metal2);
        let layer = if metal2 { "metal2" } else { "metal1" };
        let mut session = Session::start(&self.folder.join(format!("place_{sites}_{layer}.smt2")))?;
        session.send(&written.text)?;
        let check = |session: &mut Session, spent: &mut u64| -> Result<Answer, String> {
            let (answer, count) = session.check(CHECK_LIMIT.min(budget.saturating_sub(*spent)).max(1))?;
            *spent += count;
            Ok(answer)
        };
        match check(&mut session, spent)? {
            Answer::Sat => {}
            Answer::Unsat => return Ok(Search::Unplaceable),
            Answer::Unknown(reason) => return Ok(Search::Undecided(format!("placement: {reason}"), 0)),
        }

        // smaller span, as far as a short count allows
        let mut span = session.values(&["span".to_string()])?["span"].parse::<i64>().map_err(|_| "bad span".to_string())?;
        loop {
            session.send(&format!("(push 1)\n(assert (< span {span}))"))?;
            let (answer, count) = session.check(SPAN_LIMIT)?;
            *spent += count;
            if answer == Answer::Sat {
                span = session.values(&["span".to_string()])?["span"].parse::<i64>().map_err(|_| "bad span".to_string())?;
            }
            session.send("(pop 1)")?;
            if answer != Answer::Sat {
                break;
            }
        }

        let mut tried = 0;
        let mut undecided = false;
        loop {
            if tried >= cap || *spent >= budget {
                return Ok(Search::Undecided(format!("{tried} placements tried within the count limit"), tried));
            }
            session.send(&format!("(push 1)\n(assert (<= span {span}))"))?;
            let answer = check(&mut session, spent)?;
            let values = if answer == Answer::Sat { Some(session.values(&written.values)?) } else { None };
            session.send("(pop 1)")?;
            match answer {
                Answer::Unknown(reason) => return Ok(Search::Undecided(format!("placement: {reason}"), tried)),
                Answer::Unsat => {
                    // nothing left at this span: widen it, or stop once none is left at all
                    let answer = check(&mut session, spent)?;
                    match answer {
                        Answer::Unsat if undecided => {
                            return Ok(Search::Undecided("a routing query was undecided".into(), tried))
                        }
                        Answer::Unsat => return Ok(Search::Exhausted),
                        Answer::Unknown(reason) => return Ok(Search::Undecided(format!("placement: {reason}"), tried)),
                        Answer::Sat => {
                            span += 1;
                            continue;
                        }
                    }
                }
                Answer::Sat => {}
            }
            let placement = place::read(problem, &values.unwrap())?;
            tried += 1;
            let name = format!("{sites} sites, placement {tried} (span {span})");
            match self.try_route(sites, &placement, metal2, budget, spent, &name, None)? {
                (Some(solution), _) => return Ok(Search::Found(solution, tried)),
                (None, true) => undecided = true,
                (None, false) => {}
            }
            session.send(&place::block(&placement))?;
        }
    }
}

pub struct Report {
    pub solution: Solution,
    pub record: Record,
    pub proof: Proof,
    pub log: Vec<String>,
}

pub fn solve(setup: &Setup, limits: Limits) -> Result<Report, String> {
    let folder = build_dir(&setup.root, &setup.cell);
    std::fs::create_dir_all(&folder).map_err(|error| error.to_string())?;
    let previous = read_record(&setup.root, &setup.cell)?;
    let site = setup.template.site_width;
    let lower = lower_bound(setup);
    let committed = committed_width(&setup.root, &setup.cell, site)?;
    let start = committed.unwrap_or(lower).max(lower);
    let mut searcher = Searcher { setup, folder: folder.clone(), log: Vec::new(), hint: previous.clone() };
    searcher.log.push(format!("lower bound {lower} sites, committed {committed:?}, start {start}"));
    let budget_for = |sites: i64, pick: fn(&Record) -> u64| -> u64 {
        limits.all.unwrap_or_else(|| recorded_budget(previous.as_ref().filter(|record| record.width_sites == sites).map(pick)))
    };

    // FIRST LAYOUT, upwards from the start width
    let mut sites = start;
    let mut below: Option<(Search, u64)> = None;
    let (mut solution, mut placements, mut sat_count) = loop {
        let budget = budget_for(sites, |record| record.sat_count);
        let (outcome, count) = searcher.search(sites, budget)?;
        match outcome {
            Search::Found(solution, tried) => break (solution, tried, count),
            Search::Undecided(reason, _) if limits.all.is_some() => {
                return Err(format!("{}: undecided at {sites} sites within the given limit: {reason}", setup.cell));
            }
            other => {
                below = Some((other, count));
                sites += 1;
                if sites > lower + SEARCH_SPAN {
                    return Err(format!("{}: no routed layout up to {} sites", setup.cell, sites - 1));
                }
            }
        }
    };

    // MINIMALITY, one site less; a routed layout there steps down
    let proof_limit = limits.proof.or(limits.all).unwrap_or(CHECK_LIMIT);
    let (proof, proof_count) = loop {
        let less = sites - 1;
        if less < 1 {
            break (Proof::Placement, 0);
        }
        let (answer, count) = searcher.placeable(less, proof_limit)?;
        match answer {
            Answer::Unsat => break (Proof::Placement, count),
            Answer::Unknown(reason) => break (Proof::Undecided(format!("placement alone at {less} sites: {reason}")), count),
            Answer::Sat => {}
        }
        let (outcome, search_count) = match below.take() {
            Some(outcome) if sites != start => outcome,
            _ => {
                // an undecided proof gets the count it had last time, and reaches the same end
                let last = previous.as_ref().filter(|record| record.width_sites == sites);
                let budget = match last {
                    Some(record) if record.proof == "undecided" => record.proof_count.max(MIN_BUDGET),
                    Some(record) => recorded_budget(Some(record.proof_count)),
                    None => DEFAULT_BUDGET,
                };
                searcher.search(less, limits.proof.or(limits.all).unwrap_or(budget))?
            }
        };
        let count = count + search_count;
        match outcome {
            Search::Unplaceable => break (Proof::Placement, count),
            Search::Exhausted => break (Proof::Full, count),
            Search::Undecided(reason, tried) => {
                break (Proof::Undecided(format!("{less} sites: {reason} ({tried} placements routed without success)")), count)
            }
            Search::Found(found, tried) => {
                searcher.log.push(format!("{less} sites routes too: the committed width is stale"));
                sites = less;
                solution = found;
                placements = tried;
                sat_count = search_count;
            }
        }
    };

    let record = Record {
        width_sites: sites,
        metal2: solution.metal2,
        placement: Some(solution.placement.clone()),
        routing: solution.nets.iter().enumerate().filter(|(_, &net)| net > 0).map(|(element, &net)| [element, net]).collect(),
        placements,
        sat_count,
        optimal: solution.optimal,
        proof: match &proof {
            Proof::Placement => "placement".into(),
            Proof::Full => "full".into(),
            Proof::Undecided(_) => "undecided".into(),
        },
        proof_count,
    };
    write_record(&setup.root, &setup.cell, &record)?;
    let json = serde_json::to_string_pretty(&solution).map_err(|error| error.to_string())?;
    std::fs::write(folder.join("solution.json"), json + "\n").map_err(|error| error.to_string())?;
    let proof_text = match &proof {
        Proof::Placement => format!("proved: no placement fits {} sites\n", sites - 1),
        Proof::Full => format!("proved: no placement routes at {} sites\n", sites - 1),
        Proof::Undecided(reason) => format!("undecided: {reason}\n"),
    };
    std::fs::write(folder.join("proof.txt"), proof_text).map_err(|error| error.to_string())?;
    std::fs::write(folder.join("solve.log"), searcher.log.join("\n") + "\n").map_err(|error| error.to_string())?;
    Ok(Report { solution, record, proof, log: searcher.log })
}

/// Placement alone at this width in a fresh z3 process, mirror images excluded.
pub fn placeable(setup: &Setup, sites: i64, limit: u64) -> Result<(Answer, u64), String> {
    let folder = build_dir(&setup.root, &setup.cell);
    std::fs::create_dir_all(&folder).map_err(|error| error.to_string())?;
    let mut searcher = Searcher { setup, folder, log: Vec::new(), hint: None };
    searcher.placeable(sites, limit)
}

pub fn read_solution_file(root: &Path, cell: &str) -> Result<Solution, String> {
    let path = build_dir(root, cell).join("solution.json");
    let text = std::fs::read_to_string(&path).map_err(|error| format!("{}: {error}", path.display()))?;
    serde_json::from_str(&text).map_err(|error| format!("{}: {error}", path.display()))
}
