// Offline width search, replay of the recorded layout, and the minimality proof.

use std::path::{Path, PathBuf};
use std::time::Instant;

use serde::{Deserialize, Serialize};

use crate::frame::{self, Frame};
use crate::netlist::{self, Kind};
use crate::place::{self, Placement};
use crate::place_ilp;
use crate::problem::Problem;
use crate::route::{self, Outcome, Replay};
use crate::rules::{self, Rules};
use crate::session::Session;
use crate::template::{self, Template};
use crate::z3::Answer;

pub struct Setup {
    pub root: PathBuf,
    pub cell: String,
    pub problem: Problem,
    pub rules: Rules,
    pub template: Template,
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

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Backend {
    Smt,
    Ilp,
}

impl Backend {
    pub fn parse(name: &str) -> Result<Backend, String> {
        match name {
            "smt" => Ok(Backend::Smt),
            "ilp" => Ok(Backend::Ilp),
            other => Err(format!("unknown back end '{other}' (ilp or smt)")),
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Backend::Smt => "smt",
            Backend::Ilp => "ilp",
        }
    }

    pub fn unit(self) -> &'static str {
        match self {
            Backend::Smt => "z3 rlimit",
            Backend::Ilp => "CP-SAT deterministic time, ms",
        }
    }
}

/// The back end that routes faster in doc/studies/backends.rst.
pub const DEFAULT_BACKEND: Backend = Backend::Ilp;

/// Limits of one search, in the back end's counts.
#[derive(Clone, Copy, Debug)]
pub struct Limits {
    /// The whole search.
    pub search: u64,
    /// Routing of one placement.
    pub route: u64,
    /// One placement query.
    pub place: u64,
    /// The z3 proof query at one site less.
    pub proof: u64,
}

impl Limits {
    pub fn for_backend(backend: Backend) -> Limits {
        match backend {
            // about 30 minutes of one core each; CP-SAT's deterministic time ran four to six
            // times slower than seconds on the loaded machine of doc/studies/backends.rst
            Backend::Smt => Limits { search: 1_200_000_000, route: 60_000_000, place: 40_000_000, proof: 40_000_000 },
            Backend::Ilp => Limits { search: 300_000, route: 60_000, place: 30_000, proof: 40_000_000 },
        }
    }
}

pub const PLACEMENTS: usize = 30;
pub const PLACEMENTS_METAL2: usize = 6;
const SEARCH_SPAN: i64 = 12;
const SPAN_LIMIT: u64 = 2_000_000;
const ROUTING_ROUNDS: usize = 6000;
const TIGHTEN_STEPS: usize = 30;
const ISLAND_ROUNDS: usize = 20;
/// Least replay and proof limit, so that a small recorded count still leaves room.
pub const MIN_LIMIT: u64 = 1_000_000;

#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
pub struct WidthOutcome {
    pub sites: i64,
    /// unplaceable, unroutable, undecided or routed
    pub outcome: String,
    pub placements: usize,
    pub count: u64,
}

#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
pub struct SearchRecord {
    pub backend: String,
    pub count_unit: String,
    pub lower_bound: i64,
    /// Placements routed at the width found, the last one routing.
    pub placements: usize,
    pub count: u64,
    pub optimal: bool,
    pub widths: Vec<WidthOutcome>,
}

#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
pub struct ReplayRecord {
    /// z3 rlimit of the replay check.
    pub count: u64,
    /// placement, full or undecided
    pub proof: String,
    pub proof_count: u64,
}

#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
pub struct Record {
    pub width_sites: i64,
    pub metal2: bool,
    /// Used elements of the routing: the element's kind and lattice coordinates, and its net.
    pub routing: Vec<[String; 2]>,
    pub placement: Placement,
    pub search: SearchRecord,
    pub replay: ReplayRecord,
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

#[derive(Clone, Debug, PartialEq)]
pub enum Proof {
    /// No placement fits one site less.
    Placement,
    /// Every placement at one site less was routed by the search and none routes.
    Full,
    Undecided(String),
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
    // one routed element a line, so that a new search shows as a readable diff
    let quote = |text: &String| toml::Value::String(text.clone()).to_string();
    let lines: String = record.routing.iter().map(|[element, net]| format!("    [{}, {}],\n", quote(element), quote(net))).collect();
    let bare = Record { routing: Vec::new(), ..record.clone() };
    let body = toml::to_string(&bare).map_err(|error| error.to_string())?;
    let body = body.replacen("routing = []\n", &format!("routing = [\n{lines}]\n"), 1);
    let text = format!(
        "# Generated by `make resolve CELL={cell}` (oscell resolve): the layout that every build replays, with the\n\
         # search's counts in the back end's unit and the replay's z3 rlimit counts. Do not edit.\n{body}"
    );
    std::fs::write(&path, text).map_err(|error| format!("{}: {error}", path.display()))
}

// PLACEMENT ENUMERATION, in order of net span

enum Next {
    Placement(Placement),
    Unplaceable,
    Exhausted,
    Undecided(String),
}

trait Enumerator {
    /// The next placement and the count it took.
    fn next(&mut self) -> Result<(Next, u64), String>;
}

struct SmtPlacements {
    problem: Problem,
    session: Session,
    values: Vec<String>,
    span: Option<i64>,
    limit: u64,
    caps: std::collections::BTreeSet<i64>,
}

impl SmtPlacements {
    fn new(setup: &Setup, frame: &Frame, metal1: bool, path: &Path, limit: u64) -> Result<SmtPlacements, String> {
        let written = place::write(&setup.problem, frame, setup.template.site_width, false, true, metal1);
        let mut session = Session::start(path)?;
        session.send(&written.text)?;
        Ok(SmtPlacements { problem: setup.problem.clone(), session, values: written.values, span: None, limit, caps: Default::default() })
    }

    fn cap(&mut self, span: i64) -> Result<String, String> {
        if self.caps.insert(span) {
            self.session.send(&format!("(declare-const cap{span} Bool)\n(assert (= cap{span} (<= span {span})))"))?;
        }
        Ok(format!("cap{span}"))
    }

    fn span_value(&mut self) -> Result<i64, String> {
        self.session.values(&["span".to_string()])?["span"].parse::<i64>().map_err(|_| "z3 gave an unreadable span".to_string())
    }
}

impl Enumerator for SmtPlacements {
    fn next(&mut self) -> Result<(Next, u64), String> {
        let mut spent = 0;
        let mut span = match self.span {
            Some(span) => span,
            None => {
                let (answer, count) = self.session.check(self.limit)?;
                spent += count;
                match answer {
                    Answer::Unsat => return Ok((Next::Unplaceable, spent)),
                    Answer::Unknown(reason) => return Ok((Next::Undecided(format!("placement: {reason}")), spent)),
                    Answer::Sat => {}
                }
                // smaller span, as far as a short count allows
                let mut span = self.span_value()?;
                loop {
                    let cap = self.cap(span - 1)?;
                    let (answer, count) = self.session.check_assuming(SPAN_LIMIT, &cap)?;
                    spent += count;
                    if answer != Answer::Sat {
                        break;
                    }
                    span = self.span_value()?;
                }
                span
            }
        };
        loop {
            self.span = Some(span);
            let cap = self.cap(span)?;
            let (answer, count) = self.session.check_assuming(self.limit, &cap)?;
            spent += count;
            match answer {
                Answer::Sat => {
                    let values = self.session.values(&self.values)?;
                    let placement = place::read(&self.problem, &values)?;
                    self.session.send(&place::block(&placement))?;
                    return Ok((Next::Placement(placement), spent));
                }
                Answer::Unknown(reason) => return Ok((Next::Undecided(format!("placement: {reason}")), spent)),
                Answer::Unsat => {
                    // nothing left at this span: widen it, or stop once none is left at all
                    let (answer, count) = self.session.check(self.limit)?;
                    spent += count;
                    match answer {
                        Answer::Unsat => return Ok((Next::Exhausted, spent)),
                        Answer::Unknown(reason) => return Ok((Next::Undecided(format!("placement: {reason}")), spent)),
                        Answer::Sat => span += 1,
                    }
                }
            }
        }
    }
}

struct IlpPlacements {
    rows: place_ilp::Rows,
    path: PathBuf,
    limit: u64,
    span: Option<i64>,
    calls: usize,
}

impl IlpPlacements {
    fn run(&mut self) -> Result<crate::ilp::Answer, String> {
        self.calls += 1;
        let path = self.path.with_file_name(format!("{}_{}.mps", self.path.file_stem().unwrap().to_string_lossy(), self.calls));
        crate::ilp::solve(&self.rows.model, &path, self.limit)
    }
}

impl Enumerator for IlpPlacements {
    fn next(&mut self) -> Result<(Next, u64), String> {
        use crate::ilp::Status;
        let mut spent = 0;
        // any placement within the present span first, then the least span of those left
        if let Some(span) = self.span {
            self.rows.model.objective.clear();
            let rows = self.rows.model.rows.len();
            place_ilp::cap_span(&mut self.rows, span);
            let answer = self.run();
            self.rows.model.rows.truncate(rows);
            let answer = answer?;
            spent += answer.count;
            match answer.status {
                Status::Optimal | Status::Feasible => {
                    let placement = place_ilp::read(&self.rows, &answer.values)?;
                    place_ilp::exclude(&mut self.rows, &placement);
                    return Ok((Next::Placement(placement), spent));
                }
                Status::Unknown(reason) => return Ok((Next::Undecided(format!("placement: {reason}")), spent)),
                Status::Infeasible => {}
            }
        }
        self.rows.model.objective = self.rows.span.terms.clone();
        let answer = self.run()?;
        spent += answer.count;
        match answer.status {
            Status::Optimal | Status::Feasible => {
                let placement = place_ilp::read(&self.rows, &answer.values)?;
                self.span = Some(place_ilp::span_of(&self.rows, &answer.values));
                place_ilp::exclude(&mut self.rows, &placement);
                Ok((Next::Placement(placement), spent))
            }
            Status::Infeasible if self.span.is_none() => Ok((Next::Unplaceable, spent)),
            Status::Infeasible => Ok((Next::Exhausted, spent)),
            Status::Unknown(reason) => Ok((Next::Undecided(format!("placement: {reason}")), spent)),
        }
    }
}

// SEARCH

pub struct Options {
    pub backend: Backend,
    pub jobs: usize,
    pub limits: Limits,
}

struct Routed {
    outcome: Outcome,
    count: u64,
}

pub struct Found {
    pub solution: Solution,
    pub placements: usize,
}

pub struct SearchReport {
    pub found: Option<Found>,
    pub widths: Vec<WidthOutcome>,
    pub lower_bound: i64,
    pub count: u64,
    pub log: Vec<String>,
    pub seconds: f64,
}

struct Searcher<'a> {
    setup: &'a Setup,
    folder: PathBuf,
    options: &'a Options,
    log: Vec<String>,
    spent: u64,
}

impl<'a> Searcher<'a> {
    fn note(&mut self, line: String) {
        eprintln!("{}: {line}", self.setup.cell);
        self.log.push(line);
    }

    fn frame(&self, sites: i64, metal2: bool) -> Result<Frame, String> {
        Frame::new(&self.setup.rules, &self.setup.template, self.setup.problem.length, sites, metal2)
    }

    fn route_one(&self, sites: i64, metal2: bool, placement: &Placement, name: &str, limit: u64) -> Result<Routed, String> {
        let setup = self.setup;
        let frame = self.frame(sites, metal2)?;
        let file = name.replace([' ', '(', ')', ','], "_");
        let (outcome, count) = match self.options.backend {
            Backend::Smt => {
                let limits = route::Limits { check: limit.min(CHECK_LIMIT), budget: limit, rounds: ROUTING_ROUNDS, tighten: TIGHTEN_STEPS };
                route::route(&setup.problem, &frame, &setup.rules, placement, &self.folder.join(format!("{file}.smt2")), limits)?
            }
            Backend::Ilp => route::route_ilp(
                &setup.problem,
                &frame,
                &setup.rules,
                placement,
                &self.folder.join(format!("{file}.mps")),
                limit,
                ISLAND_ROUNDS,
            )?,
        };
        Ok(Routed { outcome, count })
    }

    /// Placements of one pass, routed `jobs` at a time. Counts are taken in span order, as one
    /// job would spend them, so that the answer does not depend on the number of jobs.
    fn pass(&mut self, sites: i64, metal2: bool, cap: usize) -> Result<(Next, Option<Found>, usize, bool), String> {
        let layer = if metal2 { "metal2" } else { "metal1" };
        let setup = self.setup;
        let frame = self.frame(sites, false)?;
        let path = self.folder.join(format!("place_{sites}_{layer}.smt2"));
        let mut enumerator: Box<dyn Enumerator> = match self.options.backend {
            Backend::Smt => Box::new(SmtPlacements::new(setup, &frame, !metal2, &path, self.options.limits.place)?),
            Backend::Ilp => Box::new(IlpPlacements {
                rows: place_ilp::rows(&setup.problem, &frame, setup.template.site_width, !metal2),
                path: path.with_extension("mps"),
                limit: self.options.limits.place,
                span: None,
                calls: 0,
            }),
        };
        let mut tried = 0;
        let mut undecided = false;
        loop {
            // next batch of placements, each with the count of its query
            let mut batch = Vec::new();
            let mut end = None;
            while batch.len() < self.options.jobs.max(1) && tried + batch.len() < cap {
                let (next, count) = enumerator.next()?;
                match next {
                    Next::Placement(placement) => batch.push((placement, count)),
                    other => {
                        end = Some((other, count));
                        break;
                    }
                }
            }
            let names: Vec<String> = (0..batch.len()).map(|index| format!("route {sites} {layer} {}", tried + index + 1)).collect();

            // Near the end of the search budget each routing gets only what is left, which is
            // known only in order, so the batch is then routed one placement at a time.
            let limits = self.options.limits;
            let enumerated: u64 = batch.iter().map(|(_, count)| count).sum();
            let room = limits.search.saturating_sub(self.spent + enumerated);
            let parallel = room >= limits.route.saturating_mul(batch.len() as u64);
            let mut results: Vec<Option<Result<Routed, String>>> = if parallel {
                std::thread::scope(|scope| {
                    let handles: Vec<_> = batch
                        .iter()
                        .zip(&names)
                        .map(|((placement, _), name)| {
                            let searcher = &*self;
                            scope.spawn(move || searcher.route_one(sites, metal2, placement, name, limits.route))
                        })
                        .collect();
                    handles.into_iter().map(|handle| Some(handle.join().unwrap_or_else(|_| Err("a routing job panicked".into())))).collect()
                })
            } else {
                batch.iter().map(|_| None).collect()
            };
            for (index, (placement, place_count)) in batch.into_iter().enumerate() {
                self.spent += place_count;
                if self.spent >= limits.search {
                    return Ok((Next::Undecided("search count limit reached".into()), None, tried, undecided));
                }
                let routed = match results[index].take() {
                    Some(routed) => routed,
                    None => self.route_one(sites, metal2, &placement, &names[index], limits.route.min(limits.search - self.spent)),
                };
                let routed = routed?;
                self.spent += routed.count;
                tried += 1;
                self.note(format!(
                    "{sites} sites, {layer}, placement {tried} {:?} {:?}: {}, count {}",
                    placement.slot,
                    placement.flip,
                    match &routed.outcome {
                        Outcome::Routed(routing) => format!("routed, cost {}{}", routing.cost, if routing.optimal { " (optimal)" } else { "" }),
                        Outcome::Unroutable => "no routing".into(),
                        Outcome::Undecided(reason) => format!("undecided ({reason})"),
                    },
                    routed.count
                ));
                match routed.outcome {
                    Outcome::Routed(routing) => {
                        let solution = Solution {
                            cell: setup.cell.clone(),
                            sites,
                            columns: frame.columns,
                            metal2,
                            placement,
                            nets: routing.nets,
                            cost: routing.cost,
                            metal2_length: routing.metal2_length,
                            wire_length: routing.wire_length,
                            optimal: routing.optimal,
                        };
                        return Ok((Next::Exhausted, Some(Found { solution, placements: tried }), tried, undecided));
                    }
                    Outcome::Unroutable => {}
                    Outcome::Undecided(_) => undecided = true,
                }
            }
            if let Some((next, count)) = end {
                if self.spent < self.options.limits.search {
                    self.spent += count;
                }
                return Ok((next, None, tried, undecided));
            }
            if tried >= cap {
                return Ok((Next::Undecided(format!("{tried} placements routed without success")), None, tried, undecided));
            }
        }
    }

    /// One width: Metal1 alone over many placements, then Metal2 over a few.
    fn width(&mut self, sites: i64) -> Result<(WidthOutcome, Option<Found>), String> {
        let before = self.spent;
        let mut outcome = WidthOutcome { sites, ..Default::default() };
        let mut undecided = false;
        for (metal2, cap) in [(false, PLACEMENTS), (true, PLACEMENTS_METAL2)] {
            let (end, found, tried, pass_undecided) = self.pass(sites, metal2, cap)?;
            outcome.placements += tried;
            undecided |= pass_undecided;
            if let Some(found) = found {
                outcome.outcome = "routed".into();
                outcome.count = self.spent - before;
                return Ok((outcome, Some(found)));
            }
            match end {
                // The Metal1 pass asks for crossings and free channels, so only the last pass can
                // say that no placement fits or routes. With solve.order groups both passes saw
                // only the placements in that order, which proves nothing about the width.
                Next::Unplaceable if metal2 => {
                    let all = self.setup.problem.order.is_empty();
                    outcome.outcome = if all { "unplaceable".into() } else { "undecided".into() };
                }
                Next::Exhausted if metal2 => {
                    let all = !undecided && self.setup.problem.order.is_empty();
                    outcome.outcome = if all { "unroutable".into() } else { "undecided".into() };
                }
                Next::Undecided(reason) => {
                    undecided = true;
                    self.note(format!("{sites} sites, {}: undecided ({reason})", if metal2 { "metal2" } else { "metal1" }));
                    if metal2 || self.spent >= self.options.limits.search {
                        outcome.outcome = "undecided".into();
                    }
                }
                _ => {}
            }
            if !outcome.outcome.is_empty() {
                break;
            }
        }
        outcome.count = self.spent - before;
        Ok((outcome, None))
    }
}

const CHECK_LIMIT: u64 = 40_000_000;

/// Upwards from the placement lower bound until a placement routes.
pub fn search(setup: &Setup, options: &Options) -> Result<SearchReport, String> {
    let started = Instant::now();
    let folder = build_dir(&setup.root, &setup.cell).join(format!("search_{}", options.backend.name()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    let lower = lower_bound(setup);
    let mut searcher = Searcher { setup, folder, options, log: Vec::new(), spent: 0 };
    searcher.note(format!("{} back end, {} jobs, lower bound {lower} sites", options.backend.name(), options.jobs));
    let mut widths = Vec::new();
    let mut found = None;
    for sites in lower..=lower + SEARCH_SPAN {
        let (outcome, result) = searcher.width(sites)?;
        searcher.note(format!("{sites} sites: {}, {} placements, count {}", outcome.outcome, outcome.placements, outcome.count));
        widths.push(outcome);
        if result.is_some() {
            found = result;
            break;
        }
        if searcher.spent >= options.limits.search {
            break;
        }
    }
    Ok(SearchReport { found, widths, lower_bound: lower, count: searcher.spent, log: searcher.log, seconds: started.elapsed().as_secs_f64() })
}

/// Placement alone at this width in a fresh z3 process, mirror images excluded.
pub fn placeable(setup: &Setup, sites: i64, limit: u64) -> Result<(Answer, u64), String> {
    let folder = build_dir(&setup.root, &setup.cell);
    std::fs::create_dir_all(&folder).map_err(|error| error.to_string())?;
    let frame = Frame::new(&setup.rules, &setup.template, setup.problem.length, sites, false)?;
    let written = place::write(&setup.problem, &frame, setup.template.site_width, true, false, false);
    let mut session = Session::start(&folder.join(format!("prove_{sites}.smt2")))?;
    session.send(&written.text)?;
    session.check(limit)
}

// REPLAY

pub struct Replayed {
    pub solution: Solution,
    pub proof: Proof,
    pub count: u64,
    pub proof_count: u64,
}

/// The recorded routing as (element, net + 1) in this frame, found by element and net name.
pub fn recorded_routing(problem: &Problem, frame: &Frame, record: &Record) -> Result<Vec<[usize; 2]>, String> {
    let index: std::collections::BTreeMap<String, usize> = frame.items.iter().enumerate().map(|(element, item)| (item.element.to_string(), element)).collect();
    let mut routing = Vec::with_capacity(record.routing.len());
    for [name, net] in &record.routing {
        name.parse::<frame::Element>()?;
        let element = index.get(name).ok_or_else(|| format!("it uses {name}, which the frame at {} sites does not have", frame.sites))?;
        let net = problem.nets.iter().position(|known| known == net).ok_or_else(|| format!("it routes net {net}, which the netlist does not have"))?;
        routing.push([*element, net + 1]);
    }
    Ok(routing)
}

/// Checks the recorded layout against today's netlist, rules and frame in one query, then
/// asks for a placement at one site less. Nothing is searched.
pub fn replay(setup: &Setup, record: &Record, limit: u64, proof_limit: u64) -> Result<Replayed, String> {
    let cell = &setup.cell;
    let stale = |reason: &str| format!("cells/{cell}/solve.txt is stale: {reason}; run `make resolve CELL={cell}`");
    let folder = build_dir(&setup.root, cell);
    std::fs::create_dir_all(&folder).map_err(|error| error.to_string())?;
    let sites = record.width_sites;
    let placement = &record.placement;
    if placement.slot.len() != setup.problem.fets.len() || placement.flip.len() != setup.problem.fets.len() {
        return Err(stale(&format!("it places {} devices and the netlist has {}", placement.slot.len(), setup.problem.fets.len())));
    }
    let frame = Frame::new(&setup.rules, &setup.template, setup.problem.length, sites, record.metal2)?;
    let routing = recorded_routing(&setup.problem, &frame, record).map_err(|reason| stale(&reason))?;
    let (outcome, count) = route::replay(&setup.problem, &frame, &setup.rules, placement, &routing, &folder.join("replay.smt2"), limit)?;
    let routing = match outcome {
        Replay::Accepted(routing) => routing,
        Replay::Refused(reason) => return Err(stale(&format!("at {sites} sites {reason}"))),
        Replay::Undecided(reason) => return Err(stale(&format!("the replay at {sites} sites was undecided within {limit} counts ({reason})"))),
    };
    let solution = Solution {
        cell: cell.clone(),
        sites,
        columns: frame.columns,
        metal2: record.metal2,
        placement: placement.clone(),
        nets: routing.nets,
        cost: routing.cost,
        metal2_length: routing.metal2_length,
        wire_length: routing.wire_length,
        optimal: record.search.optimal,
    };

    // MINIMALITY: placement alone at one site less
    let less = sites - 1;
    let (proof, proof_count) = if less < 1 {
        (Proof::Placement, 0)
    } else {
        let (answer, count) = placeable(setup, less, proof_limit)?;
        let below = record.search.widths.iter().rev().find(|outcome| outcome.sites == less);
        let proof = match answer {
            Answer::Unsat => Proof::Placement,
            Answer::Unknown(reason) => Proof::Undecided(format!("placement alone at {less} sites: {reason}")),
            Answer::Sat => match below {
                Some(outcome) if outcome.outcome == "unroutable" => Proof::Full,
                Some(outcome) => Proof::Undecided(format!(
                    "placement alone fits {less} sites, and the search left it {} after {} placements (count {} {})",
                    outcome.outcome, outcome.placements, outcome.count, record.search.count_unit
                )),
                None => Proof::Undecided(format!("placement alone fits {less} sites, which the search did not try")),
            },
        };
        (proof, count)
    };
    let json = serde_json::to_string_pretty(&solution).map_err(|error| error.to_string())?;
    std::fs::write(folder.join("solution.json"), json + "\n").map_err(|error| error.to_string())?;
    let proof_text = match &proof {
        Proof::Placement => format!("proved: no placement fits {less} sites\n"),
        Proof::Full => format!("proved: no placement routes at {less} sites (every one was routed by the search, recorded in solve.txt)\n"),
        Proof::Undecided(reason) => format!("undecided: {reason}\n"),
    };
    std::fs::write(folder.join("proof.txt"), proof_text).map_err(|error| error.to_string())?;
    Ok(Replayed { solution, proof, count, proof_count })
}

fn proof_name(proof: &Proof) -> String {
    match proof {
        Proof::Placement => "placement".into(),
        Proof::Full => "full".into(),
        Proof::Undecided(_) => "undecided".into(),
    }
}

/// A build: replays solve.txt within four times its recorded counts.
pub fn build(setup: &Setup, proof_limit: Option<u64>) -> Result<Replayed, String> {
    let cell = &setup.cell;
    let record = read_record(&setup.root, cell)?
        .ok_or_else(|| format!("cells/{cell}/solve.txt is missing; run `make resolve CELL={cell}`"))?;
    let limit = (4 * record.replay.count).max(MIN_LIMIT);
    let proof_limit = proof_limit.unwrap_or((4 * record.replay.proof_count).max(MIN_LIMIT));
    replay(setup, &record, limit, proof_limit)
}

/// The offline search: writes solve.txt and search.json, then replays what it found.
pub fn resolve(setup: &Setup, options: &Options) -> Result<(SearchReport, Option<Replayed>), String> {
    let report = search(setup, options)?;
    let folder = build_dir(&setup.root, &setup.cell);
    let routed = report.found.as_ref().map(|found| &found.solution);
    let summary = serde_json::json!({
        "cell": setup.cell,
        "backend": options.backend.name(),
        "jobs": options.jobs,
        "devices": setup.problem.fets.len(),
        "lower_bound": report.lower_bound,
        "status": if routed.is_some() { "routed" } else { "none" },
        "width_sites": routed.map(|solution| solution.sites),
        "metal2": routed.map(|solution| solution.metal2),
        "wire_length": routed.map(|solution| solution.wire_length),
        "metal2_length": routed.map(|solution| solution.metal2_length),
        "count": report.count,
        "count_unit": options.backend.unit(),
        "seconds": report.seconds,
        "widths": report.widths,
    });
    std::fs::write(folder.join("search.json"), serde_json::to_string_pretty(&summary).unwrap() + "\n").map_err(|error| error.to_string())?;
    std::fs::write(folder.join("search.log"), report.log.join("\n") + "\n").map_err(|error| error.to_string())?;
    let Some(found) = &report.found else {
        return Ok((report, None));
    };
    let solution = &found.solution;
    let frame = Frame::new(&setup.rules, &setup.template, setup.problem.length, solution.sites, solution.metal2)?;
    let mut record = Record {
        width_sites: solution.sites,
        metal2: solution.metal2,
        routing: solution
            .nets
            .iter()
            .enumerate()
            .filter(|(_, &net)| net > 0)
            .map(|(element, &net)| [frame.items[element].element.to_string(), setup.problem.nets[net - 1].clone()])
            .collect(),
        placement: solution.placement.clone(),
        search: SearchRecord {
            backend: options.backend.name().into(),
            count_unit: options.backend.unit().into(),
            lower_bound: report.lower_bound,
            placements: found.placements,
            count: report.count,
            optimal: solution.optimal,
            widths: report.widths.clone(),
        },
        replay: ReplayRecord::default(),
    };
    let replayed = replay(setup, &record, CHECK_LIMIT, options.limits.proof)?;
    record.replay = ReplayRecord { count: replayed.count, proof: proof_name(&replayed.proof), proof_count: replayed.proof_count };
    write_record(&setup.root, &setup.cell, &record)?;
    Ok((report, Some(replayed)))
}

pub fn read_solution_file(root: &Path, cell: &str) -> Result<Solution, String> {
    let path = build_dir(root, cell).join("solution.json");
    let text = std::fs::read_to_string(&path).map_err(|error| format!("{}: {error}", path.display()))?;
    serde_json::from_str(&text).map_err(|error| format!("{}: {error}", path.display()))
}

/// Routes the recorded placement afresh with one back end, ignoring the recorded routing.
pub fn route_recorded(setup: &Setup, backend: Backend, limit: u64) -> Result<(Outcome, u64), String> {
    let cell = &setup.cell;
    let record = read_record(&setup.root, cell)?.ok_or_else(|| format!("cells/{cell}/solve.txt is missing"))?;
    let folder = build_dir(&setup.root, cell);
    std::fs::create_dir_all(&folder).map_err(|error| error.to_string())?;
    let frame = Frame::new(&setup.rules, &setup.template, setup.problem.length, record.width_sites, record.metal2)?;
    let (problem, rules, placement) = (&setup.problem, &setup.rules, &record.placement);
    match backend {
        Backend::Smt => {
            let limits = route::Limits { check: limit.min(CHECK_LIMIT), budget: limit, rounds: ROUTING_ROUNDS, tighten: TIGHTEN_STEPS };
            route::route(problem, &frame, rules, placement, &folder.join("recorded_smt.smt2"), limits)
        }
        Backend::Ilp => route::route_ilp(problem, &frame, rules, placement, &folder.join("recorded_ilp.mps"), limit, ISLAND_ROUNDS),
    }
}
