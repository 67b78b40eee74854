use std::collections::VecDeque;
use std::path::{Path, PathBuf};
use std::time::Instant;

use serde::{Deserialize, Serialize};

use crate::frame::{self, Frame};
use crate::lattice;
use crate::learn::{self, Cut};
use crate::negotiate;
use crate::netlist;
use crate::place::{self, Placement};
use crate::place_ilp;
use crate::problem::Problem;
use crate::route::{self, Outcome, Replay};
use crate::rules::{self, Rules};
use crate::session::Session;
use crate::template::{self, Template};
use crate::trail;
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
        if let Some(stages) = table.get("solve").and_then(|solve| solve.get("stages")) {
            let groups: Vec<Vec<String>> = stages.clone().try_into().map_err(|error| format!("{}: solve.stages: {error}", settings.display()))?;
            problem.set_stages(&groups).map_err(|error| format!("{}: {error}", settings.display()))?;
        }
    }
    Ok(Setup { root: root.to_path_buf(), cell: cell.to_string(), problem, rules, template })
}

pub fn build_dir(root: &Path, cell: &str) -> PathBuf {
    root.join("build/cells").join(cell)
}

/// Width in sites that the diffusion columns alone need: for each strip, its devices and
/// fewest breaks at the contacted pitch, less a narrow gap for each series node (R20), and
/// both strips together (`Problem::joint_bound`).
pub fn lower_bound(setup: &Setup) -> i64 {
    let width = setup.problem.least_width(&lattice::lattice(&setup.rules, setup.problem.length));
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

    pub fn other(self) -> Backend {
        match self {
            Backend::Smt => Backend::Ilp,
            Backend::Ilp => Backend::Smt,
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

/// z3 rlimit counts that the search books as one CP-SAT unit (a thousandth of deterministic
/// time): the ratio of the two back ends' counts a second over the searches of make compare at
/// 292b18c that ran longer than a second (doc/studies/backends.rst).
pub const Z3_PER_UNIT: u64 = 6_700;

/// Limits of one search. The search's count is in the first back end's unit; each routing
/// limit is in its own back end's unit.
#[derive(Clone, Copy, Debug)]
pub struct Limits {
    /// The whole search, both back ends together.
    pub search: u64,
    /// Routing of one placement by the first back end.
    pub route: u64,
    /// Routing of one placement by the other back end, where the first was undecided.
    pub fallback: u64,
    /// One placement query.
    pub place: u64,
    /// The z3 proof query at one site less.
    pub proof: u64,
}

impl Limits {
    pub fn for_backend(backend: Backend) -> Limits {
        // 300,000 CP-SAT units took 1,909 to 2,177 s of one core in doc/studies/backends.rst
        const SEARCH: u64 = 300_000;
        const ROUTE_ILP: u64 = 60_000;
        const ROUTE_SMT: u64 = 60_000_000;
        match backend {
            Backend::Smt => Limits { search: SEARCH * Z3_PER_UNIT, route: ROUTE_SMT, fallback: ROUTE_ILP, place: 40_000_000, proof: 40_000_000 },
            Backend::Ilp => Limits { search: SEARCH, route: ROUTE_ILP, fallback: ROUTE_SMT, place: 30_000, proof: 40_000_000 },
        }
    }
}

/// Placements drawn in one round; the cuts that a round learns apply from the next one on.
pub const ROUND: usize = 4;
/// A pass draws placements on at most this part of its count (one in DRAW_PARTS), and the
/// Metal1 pass takes one in METAL1_PARTS of a visit: at 24 devices and more a Metal1 placement
/// of the tighter widths is rarely found in a visit.
const DRAW_PARTS: u64 = 2;
const METAL1_PARTS: u64 = 4;
const SEARCH_SPAN: i64 = 12;
const SPAN_LIMIT: u64 = 2_000_000;
const ROUTING_ROUNDS: usize = 6000;
const TIGHTEN_STEPS: usize = 30;
const ISLAND_ROUNDS: usize = 20;
/// The check of the proof's routing conditions on a routed layout, whose placement is fixed.
const CONDITION_LIMIT: u64 = 20_000_000;

/// Least replay and proof limit, so that a small recorded count still leaves room.
pub const MIN_LIMIT: u64 = 1_000_000;

#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
pub struct WidthOutcome {
    pub sites: i64,
    /// unplaceable, unroutable, undecided or routed
    pub outcome: String,
    pub placements: usize,
    /// Over every visit, in the search's unit.
    pub count: u64,
    #[serde(default)]
    pub visits: usize,
}

#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
pub struct SearchRecord {
    /// The back end tried first on every placement.
    pub backend: String,
    pub count_unit: String,
    /// z3 rlimit counts booked as one CP-SAT unit.
    #[serde(default)]
    pub z3_per_unit: u64,
    /// The back end that routed the recorded layout.
    #[serde(default)]
    pub routed_by: String,
    pub lower_bound: i64,
    /// Placements routed at the width found, the last one routing.
    pub placements: usize,
    /// Both back ends, in count_unit.
    pub count: u64,
    #[serde(default)]
    pub ilp_count: u64,
    #[serde(default)]
    pub smt_count: u64,
    pub optimal: bool,
    /// CP-SAT started the recorded routing from a negotiated one.
    #[serde(default)]
    pub hinted: bool,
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
         # search's counts in the unit of the back end it tried first and the replay's z3 rlimit counts. Do not edit.\n{body}"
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
    /// The next placement within `limit` counts, and the count it took. An undecided query
    /// leaves the enumeration where it was, so it can be asked again with a larger limit.
    fn next(&mut self, limit: u64) -> Result<(Next, u64), String>;
    /// Excludes every placement that holds a learned cut's facts.
    fn cut(&mut self, cut: &Cut) -> Result<(), String>;
    /// Excludes one placement.
    fn exclude(&mut self, placement: &Placement) -> Result<(), String>;
}

struct SmtPlacements {
    problem: Problem,
    session: Session,
    values: Vec<String>,
    span: Option<i64>,
    caps: std::collections::BTreeSet<i64>,
}

impl SmtPlacements {
    fn new(setup: &Setup, frame: &Frame, metal1: bool, path: &Path) -> Result<SmtPlacements, String> {
        let written = place::write(&setup.problem, frame, setup.template.site_width, false, true, metal1, false);
        let mut session = Session::start(path)?;
        session.send(&written.text)?;
        Ok(SmtPlacements { problem: setup.problem.clone(), session, values: written.values, span: None, caps: Default::default() })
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
    fn cut(&mut self, cut: &Cut) -> Result<(), String> {
        if !cut.from_left() {
            return Ok(());
        }
        self.session.send(&cut.smt(&self.problem))
    }

    fn exclude(&mut self, placement: &Placement) -> Result<(), String> {
        self.session.send(&place::block(placement))
    }

    fn next(&mut self, limit: u64) -> Result<(Next, u64), String> {
        let mut spent = 0;
        let mut span = match self.span {
            Some(span) => span,
            None => {
                let (answer, count) = self.session.check(limit)?;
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
            let (answer, count) = self.session.check_assuming(limit, &cap)?;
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
                    let (answer, count) = self.session.check(limit)?;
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
    problem: Problem,
    frame: Frame,
    rows: place_ilp::Rows,
    path: PathBuf,
    span: Option<i64>,
    calls: usize,
    /// Placements are drawn from the trail search first, until it has none left.
    trails: bool,
    drawn: Vec<Placement>,
    /// Trail placements that the placement model refused.
    refused: Vec<Placement>,
    cuts: Vec<Cut>,
}

/// Counts a draw from the trail search may take, and trail placements that the placement
/// model may refuse in one draw; past either, the trail search has done its part.
const TRAIL_COUNT: u64 = 1_000;
const TRAIL_TRIES: usize = 8;

impl IlpPlacements {
    fn new(problem: &Problem, frame: Frame, rows: place_ilp::Rows, path: PathBuf) -> IlpPlacements {
        IlpPlacements {
            problem: problem.clone(),
            frame,
            rows,
            path,
            span: None,
            calls: 0,
            trails: true,
            drawn: Vec::new(),
            refused: Vec::new(),
            cuts: Vec::new(),
        }
    }

    fn run(&mut self, limit: u64) -> Result<crate::ilp::Answer, String> {
        self.calls += 1;
        let path = self.path.with_file_name(format!("{}_{}.mps", self.path.file_stem().unwrap().to_string_lossy(), self.calls));
        crate::ilp::solve(&self.rows.model, &path, limit)
    }

    /// The next trail placement that the placement model confirms with every column fixed, or
    /// none where the trail search has none left within its count.
    fn trail(&mut self, limit: u64) -> Result<(Option<Placement>, u64), String> {
        use crate::ilp::Status;
        let nodes = limit.min(TRAIL_COUNT) * trail::NODES_PER_COUNT;
        let mut spent = 0;
        let mut tries = 0;
        let mut confirmed: Option<Placement> = None;
        let mut failure: Option<String> = None;
        let found = {
            let (problem, drawn, refused, cuts) = (&self.problem, &self.drawn, &mut self.refused, &self.cuts);
            let (rows, path, calls) = (&mut self.rows, &self.path, &mut self.calls);
            let mut accept = |placement: &Placement| {
                if drawn.contains(placement) || refused.contains(placement) || cuts.iter().any(|cut| cut.holds(problem, placement)) {
                    return false;
                }
                if tries == TRAIL_TRIES || failure.is_some() {
                    return true;
                }
                tries += 1;
                let (count, objective) = (rows.model.rows.len(), std::mem::take(&mut rows.model.objective));
                place_ilp::pin(rows, placement);
                *calls += 1;
                let file = path.with_file_name(format!("{}_{}.mps", path.file_stem().unwrap().to_string_lossy(), calls));
                let answer = crate::ilp::solve(&rows.model, &file, limit.saturating_sub(spent).max(1));
                rows.model.rows.truncate(count);
                rows.model.objective = objective;
                match answer {
                    Ok(answer) => {
                        spent += answer.count;
                        match answer.status {
                            Status::Optimal | Status::Feasible => {
                                confirmed = Some(placement.clone());
                                true
                            }
                            _ => {
                                refused.push(placement.clone());
                                false
                            }
                        }
                    }
                    Err(error) => {
                        failure = Some(error);
                        true
                    }
                }
            };
            trail::placement_where(problem, &self.frame, nodes, cuts, &mut accept)
        };
        if let Some(error) = failure {
            return Err(error);
        }
        spent += found.nodes.div_ceil(trail::NODES_PER_COUNT);
        if confirmed.is_none() {
            self.trails = false;
        }
        Ok((confirmed, spent))
    }
}

impl Enumerator for IlpPlacements {
    fn cut(&mut self, cut: &Cut) -> Result<(), String> {
        if cut.from_left() {
            cut.add_rows(&self.problem, &mut self.rows);
        }
        self.cuts.push(cut.clone());
        Ok(())
    }

    fn exclude(&mut self, placement: &Placement) -> Result<(), String> {
        place_ilp::exclude(&mut self.rows, placement);
        self.drawn.push(placement.clone());
        Ok(())
    }

    fn next(&mut self, limit: u64) -> Result<(Next, u64), String> {
        use crate::ilp::Status;
        let mut spent = 0;
        if self.trails {
            let (found, count) = self.trail(limit)?;
            spent += count;
            if let Some(placement) = found {
                place_ilp::exclude(&mut self.rows, &placement);
                self.drawn.push(placement.clone());
                return Ok((Next::Placement(placement), spent));
            }
        }
        let limit = limit.saturating_sub(spent);
        // any placement within the present span first, then the least span of those left
        if let Some(span) = self.span {
            self.rows.model.objective.clear();
            let rows = self.rows.model.rows.len();
            place_ilp::cap_span(&mut self.rows, span);
            let answer = self.run(limit);
            self.rows.model.rows.truncate(rows);
            let answer = answer?;
            spent += answer.count;
            match answer.status {
                Status::Optimal | Status::Feasible => {
                    let placement = place_ilp::read(&self.rows, &answer.values)?;
                    place_ilp::exclude(&mut self.rows, &placement);
                    self.drawn.push(placement.clone());
                    return Ok((Next::Placement(placement), spent));
                }
                Status::Unknown(reason) => return Ok((Next::Undecided(format!("placement: {reason}")), spent)),
                Status::Infeasible => {}
            }
        }
        self.rows.model.objective = self.rows.span.terms.clone();
        let answer = self.run(limit)?;
        spent += answer.count;
        match answer.status {
            Status::Optimal | Status::Feasible => {
                let placement = place_ilp::read(&self.rows, &answer.values)?;
                self.span = Some(place_ilp::span_of(&self.rows, &answer.values));
                place_ilp::exclude(&mut self.rows, &placement);
                self.drawn.push(placement.clone());
                Ok((Next::Placement(placement), spent))
            }
            Status::Infeasible if self.drawn.is_empty() => Ok((Next::Unplaceable, spent)),
            Status::Infeasible => Ok((Next::Exhausted, spent)),
            Status::Unknown(reason) => Ok((Next::Undecided(format!("placement: {reason}")), spent)),
        }
    }
}

// SEARCH

pub struct Options {
    /// The back end that routes each placement first and enumerates the placements.
    pub backend: Backend,
    pub jobs: usize,
    pub limits: Limits,
}

/// Counts spent by each back end, and the whole in the first back end's unit.
#[derive(Clone, Copy, Debug, Default)]
struct Spent {
    ilp: u64,
    smt: u64,
    /// Placements refused while their routing model was built, their count (CP-SAT unit) and
    /// the wall time of their frames.
    refusals: usize,
    refused: u64,
    refusal_seconds: f64,
    /// Wall time of each back end's queries, to check the rate.
    ilp_seconds: f64,
    smt_seconds: f64,
}

impl Spent {
    fn add(&mut self, backend: Backend, count: u64, seconds: f64) {
        match backend {
            Backend::Ilp => {
                self.ilp += count;
                self.ilp_seconds += seconds;
            }
            Backend::Smt => {
                self.smt += count;
                self.smt_seconds += seconds;
            }
        }
    }

    fn refuse(&mut self) {
        self.refusals += 1;
        self.refused += REFUSAL_COUNT;
    }

    fn total(&self, first: Backend) -> u64 {
        match first {
            Backend::Ilp => self.ilp + self.refused + self.smt.div_ceil(Z3_PER_UNIT),
            Backend::Smt => self.smt + (self.ilp + self.refused).saturating_mul(Z3_PER_UNIT),
        }
    }
}

/// An amount in the first back end's unit, in `backend`'s own unit.
fn native(first: Backend, backend: Backend, amount: u64) -> u64 {
    match (first, backend) {
        (Backend::Ilp, Backend::Smt) => amount.saturating_mul(Z3_PER_UNIT),
        (Backend::Smt, Backend::Ilp) => amount / Z3_PER_UNIT,
        _ => amount,
    }
}

/// An amount in `backend`'s own unit, in the first back end's unit.
fn in_first(first: Backend, backend: Backend, amount: u64) -> u64 {
    match (first, backend) {
        (Backend::Ilp, Backend::Smt) => amount.div_ceil(Z3_PER_UNIT),
        (Backend::Smt, Backend::Ilp) => amount.saturating_mul(Z3_PER_UNIT),
        _ => amount,
    }
}

/// One placement's routing: the first back end, then the other where the first was undecided
/// at its whole limit.
struct Routed {
    outcome: Outcome,
    /// The back end that gave the outcome.
    backend: Backend,
    counts: Vec<(Backend, u64, f64)>,
    /// A limit was cut to the count left in the search.
    cut: bool,
    text: String,
}

/// A placement refused while its routing model is built is booked at this count, in
/// thousandths of a CP-SAT unit (doc/studies/backends.rst).
pub const REFUSAL_COUNT: u64 = 200;

pub struct Found {
    pub solution: Solution,
    pub placements: usize,
    pub backend: Backend,
    pub hinted: bool,
}

pub struct SearchReport {
    pub found: Option<Found>,
    pub widths: Vec<WidthOutcome>,
    pub lower_bound: i64,
    /// The whole search in the first back end's unit.
    pub count: u64,
    pub ilp_count: u64,
    pub smt_count: u64,
    /// Placements refused while their model was built, and their count in CP-SAT's unit.
    pub refusals: usize,
    pub refused_count: u64,
    /// Cuts learned from refusals.
    pub cuts: usize,
    /// Wall time of building and refusing the refused placements' frames.
    pub refusal_seconds: f64,
    pub ilp_seconds: f64,
    pub smt_seconds: f64,
    pub log: Vec<String>,
    pub seconds: f64,
}

#[derive(Clone, Debug, PartialEq)]
enum PassEnd {
    /// More placements may follow.
    Open,
    /// Every placement was enumerated.
    Exhausted,
    Unplaceable,
    /// A placement query was undecided at its whole limit.
    Stuck(String),
}

struct Pass {
    metal2: bool,
    enumerator: Option<Box<dyn Enumerator>>,
    end: PassEnd,
    /// Placements settled: refused, routed or left without a routing.
    tried: usize,
    /// A placement was left undecided.
    undecided: bool,
    /// Placements drawn and not refused, waiting to be routed: those negotiated first, in the
    /// order drawn, then the others by the rules their negotiation left broken.
    pool: VecDeque<Waiting>,
    /// Cuts learned in the round being drawn, and those applied.
    pending: Vec<Cut>,
    cuts: Vec<Cut>,
    /// Every placement drawn, excluded again when the enumeration starts over without cuts.
    seen: Vec<Placement>,
    /// The enumeration ran dry under its cuts and started over without them.
    dry: bool,
}

impl Pass {
    fn new(metal2: bool) -> Pass {
        Pass {
            metal2,
            enumerator: None,
            end: PassEnd::Open,
            tried: 0,
            undecided: false,
            pool: VecDeque::new(),
            pending: Vec::new(),
            cuts: Vec::new(),
            seen: Vec::new(),
            dry: false,
        }
    }

    fn layer(&self) -> &'static str {
        if self.metal2 { "metal2" } else { "metal1" }
    }

    fn resumable(&self) -> bool {
        self.end == PassEnd::Open || !self.pool.is_empty()
    }
}

struct WidthState {
    sites: i64,
    passes: [Pass; 2],
    outcome: WidthOutcome,
}

impl WidthState {
    fn resumable(&self) -> bool {
        self.outcome.outcome == "undecided" && self.passes.iter().any(Pass::resumable)
    }
}

/// A placement in a pass's pool, with its frame and its negotiation.
struct Waiting {
    placement: Placement,
    frame: Frame,
    negotiated: negotiate::Negotiated,
}

impl Waiting {
    fn rank(&self) -> usize {
        if self.negotiated.routed() {
            0
        } else {
            1 + self.negotiated.broken.len() + self.negotiated.unreached.len()
        }
    }
}

struct Searcher<'a> {
    setup: &'a Setup,
    folder: PathBuf,
    options: &'a Options,
    log: Vec<String>,
    spent: Spent,
    /// Counts of placement queries and refusals, the drawing part of each visit.
    drawing: u64,
    cuts: usize,
}

impl<'a> Searcher<'a> {
    fn note(&mut self, line: String) {
        eprintln!("{}: {line}", self.setup.cell);
        self.log.push(line);
    }

    fn first(&self) -> Backend {
        self.options.backend
    }

    fn used(&self) -> u64 {
        self.spent.total(self.first())
    }

    fn left(&self) -> u64 {
        self.options.limits.search.saturating_sub(self.used())
    }

    fn tally(&self) -> String {
        format!("used {}, left {} of {} ({})", self.used(), self.left(), self.options.limits.search, self.first().unit())
    }

    fn frame(&self, sites: i64, metal2: bool) -> Result<Frame, String> {
        Frame::new(&self.setup.rules, &self.setup.template, self.setup.problem.length, sites, metal2)
    }

    fn route_with(&self, backend: Backend, waiting: &Waiting, name: &str, limit: u64) -> Result<(Outcome, u64), String> {
        let (setup, frame, placement, negotiated) = (self.setup, &waiting.frame, &waiting.placement, Some(&waiting.negotiated));
        let file = format!("{}_{}", name.replace([' ', '(', ')', ','], "_"), backend.name());
        match backend {
            Backend::Smt => {
                let limits = route::Limits { check: limit.min(CHECK_LIMIT), budget: limit, rounds: ROUTING_ROUNDS, tighten: TIGHTEN_STEPS };
                route::route_from(&setup.problem, frame, &setup.rules, placement, &self.folder.join(format!("{file}.smt2")), limits, negotiated)
            }
            Backend::Ilp => route::route_ilp_from(&setup.problem, frame, &setup.rules, placement, &self.folder.join(format!("{file}.mps")), limit, ISLAND_ROUNDS, negotiated),
        }
    }

    /// Routes one placement within `room` (first back end's unit): the first back end up to its
    /// limit, then the other back end if the first was undecided at its whole limit.
    fn route_one(&self, waiting: &Waiting, name: &str, room: u64) -> Result<Routed, String> {
        let first = self.first();
        let limits = self.options.limits;
        let mut routed = Routed { outcome: Outcome::Undecided(String::new()), backend: first, counts: Vec::new(), cut: false, text: String::new() };
        let mut room = room;
        for (backend, whole) in [(first, limits.route), (first.other(), limits.fallback)] {
            let limit = whole.min(native(first, backend, room));
            if limit == 0 {
                routed.cut = true;
                break;
            }
            let started = Instant::now();
            let (outcome, count) = self.route_with(backend, waiting, name, limit)?;
            if let Outcome::Refused(reason) = &outcome {
                // a refusal is booked whole, so a search with less left stops undecided
                if native(first, Backend::Ilp, room) < REFUSAL_COUNT {
                    routed.text = "undecided (the count left is less than a refusal)".into();
                    routed.cut = true;
                    break;
                }
                routed.text = format!("refused while its model was built: {reason}");
                routed.backend = backend;
                routed.outcome = outcome;
                break;
            }
            room = room.saturating_sub(in_first(first, backend, count));
            routed.counts.push((backend, count, started.elapsed().as_secs_f64()));
            routed.backend = backend;
            let text = match &outcome {
                Outcome::Routed(routing) => format!("routed{}, cost {}{}", if routing.hinted { " from a negotiated hint" } else { "" }, routing.cost, if routing.optimal { " (optimal)" } else { "" }),
                Outcome::Unroutable => "no routing".into(),
                Outcome::Refused(_) => unreachable!(),
                Outcome::Undecided(reason) => format!("undecided ({reason})"),
            };
            if !routed.text.is_empty() {
                routed.text.push_str("; ");
            }
            routed.text.push_str(&format!("{} {text}, count {count}", backend.name()));
            let undecided = matches!(outcome, Outcome::Undecided(_));
            routed.outcome = outcome;
            if !undecided {
                break;
            }
            if limit < whole {
                routed.cut = true;
                break;
            }
        }
        Ok(routed)
    }

    fn enumerator(&self, sites: i64, metal2: bool) -> Result<Box<dyn Enumerator>, String> {
        let setup = self.setup;
        let frame = self.frame(sites, false)?;
        let layer = if metal2 { "metal2" } else { "metal1" };
        let path = self.folder.join(format!("place_{sites}_{layer}.smt2"));
        Ok(match self.first() {
            Backend::Smt => Box::new(SmtPlacements::new(setup, &frame, !metal2, &path)?),
            Backend::Ilp => {
                let rows = place_ilp::rows(&setup.problem, &frame, setup.template.site_width, !metal2);
                Box::new(IlpPlacements::new(&setup.problem, frame, rows, path.with_extension("mps")))
            }
        })
    }

    /// Works on one pass until a placement routes, the pass can go no further, or the count
    /// reaches `end` (first back end's unit). Placements are drawn in rounds of `ROUND` while
    /// the pass's drawing part lasts (`draw_end`, on `self.drawing`), each checked for a
    /// refusal as its frame is built; the cuts learned from a round apply from the next one
    /// on, so the placements drawn do not depend on the number of jobs. The pool of drawn
    /// placements is routed in the order drawn, and what is left carries into the next visit.
    fn pass(&mut self, sites: i64, pass: &mut Pass, end: u64, draw_end: u64) -> Result<Option<Found>, String> {
        loop {
            if self.used() >= end || self.left() == 0 {
                return Ok(None);
            }
            if !pass.pool.is_empty() {
                if let Some(found) = self.route_pool(sites, pass, end)? {
                    return Ok(Some(found));
                }
                continue;
            }
            if pass.end != PassEnd::Open || self.drawing >= draw_end {
                return Ok(None);
            }
            if !self.draw_round(sites, pass, draw_end)? {
                return Ok(None);
            }
        }
    }

    /// Draws one round; false where nothing could be drawn.
    fn draw_round(&mut self, sites: i64, pass: &mut Pass, draw_end: u64) -> Result<bool, String> {
        let first = self.first();
        let limits = self.options.limits;
        let layer = pass.layer();
        if pass.enumerator.is_none() {
            let mut enumerator = self.enumerator(sites, pass.metal2)?;
            for placement in &pass.seen {
                enumerator.exclude(placement)?;
            }
            pass.enumerator = Some(enumerator);
        }
        let mut progress = false;
        for _ in 0..ROUND {
            if self.drawing >= draw_end || self.left() == 0 {
                break;
            }
            // a query takes no more than what is left of the drawing part
            let limit = limits.place.min(self.left()).min(draw_end - self.drawing);
            let started = Instant::now();
            let (next, count) = pass.enumerator.as_mut().unwrap().next(limit)?;
            self.spent.add(first, count, started.elapsed().as_secs_f64());
            self.drawing += count;
            let placement = match next {
                Next::Placement(placement) => placement,
                Next::Exhausted => {
                    pass.end = PassEnd::Exhausted;
                    break;
                }
                Next::Unplaceable => {
                    pass.end = PassEnd::Unplaceable;
                    break;
                }
                Next::Undecided(reason) if limit == limits.place => {
                    self.note(format!("{sites} sites, {layer}: {reason}, {}", self.tally()));
                    pass.end = PassEnd::Stuck(reason);
                    break;
                }
                // the drawing part or the search's count is spent: a later visit asks again
                Next::Undecided(_) => break,
            };
            progress = true;
            // a cut that the placement models do not hold; drawn again if the pass runs dry
            if pass.cuts.iter().any(|cut| cut.holds(&self.setup.problem, &placement)) {
                continue;
            }
            pass.seen.push(placement.clone());
            let started = Instant::now();
            let framed = framed(self.setup, sites, pass.metal2, &placement)?;
            let Some(refusals) = framed.refused else {
                // negotiated now, so that the pool routes the negotiated placements first
                let started = Instant::now();
                let model = framed.model.ok_or("an accepted frame has no routing model")?;
                // within the count left, and booked up to it
                let left = native(first, Backend::Ilp, self.left());
                let negotiated = negotiate::negotiate_within(&model, negotiate::ROUNDS, left.saturating_mul(negotiate::STEPS_PER_COUNT));
                // on the drawing part, so that the routing part is left to route the pool
                let booked = negotiated.count().min(left);
                self.spent.add(Backend::Ilp, booked, started.elapsed().as_secs_f64());
                self.drawing += in_first(first, Backend::Ilp, booked);
                let waiting = Waiting { placement, frame: framed.frame, negotiated };
                let at = pass.pool.iter().position(|other| other.rank() > waiting.rank()).unwrap_or(pass.pool.len());
                pass.pool.insert(at, waiting);
                continue;
            };
            self.spent.refusal_seconds += started.elapsed().as_secs_f64();
            // a refusal is booked whole, so a search with less left stops undecided
            let refusal = in_first(first, Backend::Ilp, REFUSAL_COUNT);
            if self.left() < refusal {
                self.note(format!("{sites} sites, {layer}: undecided (the count left is less than a refusal), {}", self.tally()));
                pass.undecided = true;
                return Ok(false);
            }
            self.spent.refuse();
            self.drawing += refusal;
            pass.tried += 1;
            let learned = if pass.dry || !framed.whole { None } else { learn::cut(&self.setup.problem, &placement, &framed.windows) };
            self.note(format!(
                "{sites} sites, {layer}, placement {} {:?} {:?}: refused while its model was built: {}{}; {}",
                pass.tried,
                placement.slot,
                placement.flip,
                refusals[0].reason,
                learned.as_ref().map_or(String::new(), |cut| format!("; cut on columns {} to {}", cut.from, cut.from + cut.facts.len() / 2 - 1)),
                self.tally()
            ));
            pass.pending.extend(learned);
        }
        // the round's cuts, from the next round on
        for cut in std::mem::take(&mut pass.pending) {
            pass.enumerator.as_mut().unwrap().cut(&cut)?;
            pass.cuts.push(cut);
            self.cuts += 1;
        }
        if matches!(pass.end, PassEnd::Exhausted | PassEnd::Unplaceable) && !pass.cuts.is_empty() && !pass.dry {
            self.note(format!("{sites} sites, {layer}: no placement left under {} cuts, drawn again without them", pass.cuts.len()));
            pass.dry = true;
            pass.end = PassEnd::Open;
            pass.enumerator = None;
            pass.cuts.clear();
            progress = true;
        }
        Ok(progress)
    }

    /// Routes the pool in order while the visit has room. A placement once taken is routed at
    /// the whole limits, cut only by the count left in the search, because CP-SAT and z3 keep
    /// nothing of a stopped query. Placements are routed `jobs` at a time only where the
    /// visit holds every query of the batch at its whole limit; counts are then taken in the
    /// order drawn, as one job would spend them.
    fn route_pool(&mut self, sites: i64, pass: &mut Pass, end: u64) -> Result<Option<Found>, String> {
        let first = self.first();
        let limits = self.options.limits;
        let layer = pass.layer();
        let worst = limits.route + in_first(first, first.other(), limits.fallback);
        while !pass.pool.is_empty() {
            let room = end.saturating_sub(self.used());
            if room == 0 || self.left() == 0 {
                return Ok(None);
            }
            let jobs = self.options.jobs.max(1);
            let jobs = if room >= worst.saturating_mul(jobs as u64 + 1) { jobs } else { 1 };
            let batch: Vec<Waiting> = (0..jobs.min(pass.pool.len())).filter_map(|_| pass.pool.pop_front()).collect();
            let names: Vec<String> = (0..batch.len()).map(|index| format!("route {sites} {layer} {}", pass.tried + index + 1)).collect();
            if batch.len() > 1 {
                self.note(format!("{sites} sites, {layer}: {} placements routed side by side", batch.len()));
            }
            let mut results: Vec<Option<Result<Routed, String>>> = if batch.len() > 1 {
                std::thread::scope(|scope| {
                    let handles: Vec<_> = batch
                        .iter()
                        .zip(&names)
                        .map(|(waiting, name)| {
                            let searcher = &*self;
                            scope.spawn(move || searcher.route_one(waiting, name, worst))
                        })
                        .collect();
                    handles.into_iter().map(|handle| Some(handle.join().unwrap_or_else(|_| Err("a routing job panicked".into())))).collect()
                })
            } else {
                batch.iter().map(|_| None).collect()
            };
            for (index, waiting) in batch.into_iter().enumerate() {
                let routed = match results[index].take() {
                    Some(routed) => routed?,
                    None => self.route_one(&waiting, &names[index], self.left())?,
                };
                if let Some(found) = self.settle(sites, pass, waiting.placement, &waiting.frame, routed)? {
                    return Ok(Some(found));
                }
            }
        }
        Ok(None)
    }

    /// Books one routing and reports it; a routed placement ends the pass.
    fn settle(&mut self, sites: i64, pass: &mut Pass, placement: Placement, frame: &Frame, routed: Routed) -> Result<Option<Found>, String> {
        for &(backend, count, seconds) in &routed.counts {
            self.spent.add(backend, count, seconds);
        }
        if matches!(routed.outcome, Outcome::Refused(_)) {
            self.spent.refuse();
        }
        pass.tried += 1;
        self.note(format!(
            "{sites} sites, {}, placement {} {:?} {:?}: {}{}; {}",
            pass.layer(),
            pass.tried,
            placement.slot,
            placement.flip,
            if routed.text.is_empty() { "not routed".to_string() } else { routed.text.clone() },
            if routed.cut { " (cut to the count left)" } else { "" },
            self.tally()
        ));
        match routed.outcome {
            Outcome::Routed(routing) => {
                let hinted = routing.hinted;
                let solution = Solution {
                    cell: self.setup.cell.clone(),
                    sites,
                    columns: frame.columns,
                    metal2: pass.metal2,
                    placement,
                    nets: routing.nets,
                    cost: routing.cost,
                    metal2_length: routing.metal2_length,
                    wire_length: routing.wire_length,
                    optimal: routing.optimal,
                };
                Ok(Some(Found { solution, placements: pass.tried, backend: routed.backend, hinted }))
            }
            Outcome::Unroutable | Outcome::Refused(_) => Ok(None),
            Outcome::Undecided(_) => {
                pass.undecided = true;
                Ok(None)
            }
        }
    }

    /// One visit of a width with `share` of the count: the Metal1 pass up to a quarter of it,
    /// then the Metal2 pass on what is left. Each pass draws placements on at most half of its part.
    fn visit(&mut self, state: &mut WidthState, share: u64) -> Result<Option<Found>, String> {
        let sites = state.sites;
        let start = self.used();
        let end = start.saturating_add(share).min(self.options.limits.search);
        state.outcome.visits += 1;
        let before = state.passes.iter().map(|pass| pass.tried).sum::<usize>();
        let mut found = None;
        for index in 0..2 {
            let pass_end = if index == 0 { start.saturating_add(share / METAL1_PARTS).min(end) } else { end };
            let part = pass_end.saturating_sub(self.used());
            let draw_end = self.drawing.saturating_add(part.div_ceil(DRAW_PARTS));
            let mut pass = std::mem::replace(&mut state.passes[index], Pass::new(false));
            let result = self.pass(sites, &mut pass, pass_end, draw_end);
            state.passes[index] = pass;
            found = result?;
            if found.is_some() {
                break;
            }
        }
        state.outcome.placements += state.passes.iter().map(|pass| pass.tried).sum::<usize>() - before;
        state.outcome.count += self.used() - start;
        let metal2 = &state.passes[1];
        // Only the Metal2 pass sees every placement: the Metal1 pass keeps the channel density.
        // With solve.stages it too saw only the placements that keep each stage together.
        let all = self.setup.problem.stages.is_empty();
        let settled = metal2.pool.is_empty() && !metal2.undecided;
        state.outcome.outcome = if found.is_some() {
            "routed".into()
        } else if all && metal2.end == PassEnd::Unplaceable {
            "unplaceable".into()
        } else if all && metal2.end == PassEnd::Exhausted && settled {
            "unroutable".into()
        } else {
            "undecided".into()
        };
        self.note(format!(
            "{sites} sites, visit {}: {}, {} placements, {} cuts, count {}; {}",
            state.outcome.visits,
            state.outcome.outcome,
            state.outcome.placements,
            state.passes.iter().map(|pass| pass.cuts.len()).sum::<usize>(),
            state.outcome.count,
            self.tally()
        ));
        Ok(found)
    }
}

const CHECK_LIMIT: u64 = 40_000_000;
/// The first visit of a width starts placements until this part of the search's count is spent.
const WIDTH_SHARES: u64 = 8;

/// Widths upwards from the placement lower bound, each visited with a share of the count until
/// one routes; then the undecided widths under it, widest first, with what is left.
pub fn search(setup: &Setup, options: &Options) -> Result<SearchReport, String> {
    let started = Instant::now();
    let folder = build_dir(&setup.root, &setup.cell).join(format!("search_{}", options.backend.name()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    let lower = lower_bound(setup);
    let mut searcher = Searcher { setup, folder, options, log: Vec::new(), spent: Spent::default(), drawing: 0, cuts: 0 };
    searcher.note(format!(
        "{} back end first, {} after, {} jobs, lower bound {lower} sites, count {} ({}), {Z3_PER_UNIT} z3 rlimit counts a CP-SAT unit",
        options.backend.name(),
        options.backend.other().name(),
        options.jobs,
        options.limits.search,
        options.backend.unit()
    ));
    let mut states: Vec<WidthState> = Vec::new();
    let mut found: Option<Found> = None;

    // FIRST SWEEP
    for sites in lower..=lower + SEARCH_SPAN {
        if searcher.left() == 0 {
            break;
        }
        let mut state = WidthState {
            sites,
            passes: [Pass::new(false), Pass::new(true)],
            outcome: WidthOutcome { sites, ..Default::default() },
        };
        let share = (options.limits.search / WIDTH_SHARES).max(1).min(searcher.left());
        let result = searcher.visit(&mut state, share)?;
        states.push(state);
        if result.is_some() {
            found = result;
            break;
        }
    }

    // UNDECIDED WIDTHS AGAIN, with what is left
    loop {
        let best = found.as_ref().map_or(i64::MAX, |found| found.solution.sites);
        let mut waiting: Vec<usize> = (0..states.len()).filter(|&index| states[index].sites < best && states[index].resumable()).collect();
        waiting.reverse();
        if waiting.is_empty() || searcher.left() == 0 {
            break;
        }
        let before = searcher.used();
        for (position, &index) in waiting.iter().enumerate() {
            let best = found.as_ref().map_or(i64::MAX, |found| found.solution.sites);
            if states[index].sites >= best || searcher.left() == 0 {
                continue;
            }
            let share = (searcher.left() / (waiting.len() - position) as u64).max(1);
            if let Some(result) = searcher.visit(&mut states[index], share)? {
                found = Some(result);
            }
        }
        if searcher.used() == before {
            break;
        }
    }

    let widths: Vec<WidthOutcome> = states.into_iter().map(|state| state.outcome).collect();
    match &found {
        Some(found) => searcher.note(format!("routed at {} sites by {}; {} refused while built, {} cuts; {}", found.solution.sites, found.backend.name(), searcher.spent.refusals, searcher.cuts, searcher.tally())),
        None => searcher.note(format!("no layout; {} refused while built, {} cuts; {}", searcher.spent.refusals, searcher.cuts, searcher.tally())),
    }
    Ok(SearchReport {
        found,
        widths,
        lower_bound: lower,
        count: searcher.used(),
        ilp_count: searcher.spent.ilp,
        smt_count: searcher.spent.smt,
        refusals: searcher.spent.refusals,
        refused_count: searcher.spent.refused,
        cuts: searcher.cuts,
        refusal_seconds: searcher.spent.refusal_seconds,
        ilp_seconds: searcher.spent.ilp_seconds,
        smt_seconds: searcher.spent.smt_seconds,
        log: searcher.log,
        seconds: started.elapsed().as_secs_f64(),
    })
}

/// A placement's frame, and the refusals of every frame tried where each was refused, with
/// the last gate column that each rests on (`learn::window`).
pub struct Framed {
    pub frame: Frame,
    /// The routing model of `frame`, where it is not refused.
    pub model: Option<route::Model>,
    pub refused: Option<Vec<crate::refusal::Refusal>>,
    pub windows: Vec<Option<(usize, usize)>>,
    /// Every frame with one narrow gap fewer held the placement and was tried.
    pub whole: bool,
}

/// The frame of one placement, as every search, replay and view builds it: its uncontacted
/// gaps narrowed left to right (`place::frame_of`), unless that routing model is refused while
/// it is built and one narrow gap fewer, dropped from the right, gives a frame that still holds
/// the placement and a model that is not refused (design review X11). A placement that routes
/// in the first frame keeps it, since a refusal is never wrong. A gap right of the window of
/// the first refusal leaves that refusal standing, so its frame is not tried.
pub fn framed(setup: &Setup, sites: i64, metal2: bool, placement: &Placement) -> Result<Framed, String> {
    let (rules, template, problem) = (&setup.rules, &setup.template, &setup.problem);
    let frame = place::frame_of(rules, template, problem, sites, metal2, placement)?;
    let (model, first) = refusal_in(setup, &frame, placement)?;
    let Some(first) = first else {
        return Ok(Framed { frame, model: Some(model), refused: None, windows: Vec::new(), whole: true });
    };
    let used = placement.slot.iter().max().map_or(0, |&column| column + 1);
    let window = window_of(setup, &frame, placement, &first)?;
    let mut refusals = vec![first];
    let mut windows = vec![window];
    let mut whole = true;
    for skip in (0..frame.narrow.len()).rev() {
        if window.is_some_and(|(_, last)| frame.narrow[skip] > last + 1) {
            continue;
        }
        let fewer: Vec<usize> = frame.narrow.iter().enumerate().filter(|&(index, _)| index != skip).map(|(_, &gap)| gap).collect();
        let other = match Frame::with_gaps(rules, template, problem.length, sites, metal2, &fewer) {
            Ok(other) if other.columns >= used => other,
            _ => {
                whole = false;
                continue;
            }
        };
        match refusal_in(setup, &other, placement)? {
            (model, None) => return Ok(Framed { frame: other, model: Some(model), refused: None, windows: Vec::new(), whole: true }),
            (_, Some(refusal)) => {
                windows.push(window_of(setup, &other, placement, &refusal)?);
                refusals.push(refusal);
            }
        }
    }
    Ok(Framed { frame, model: None, refused: Some(refusals), windows, whole })
}

fn window_of(setup: &Setup, frame: &Frame, placement: &Placement, refusal: &crate::refusal::Refusal) -> Result<Option<(usize, usize)>, String> {
    let grown = route::grows_with_splits(&setup.problem, frame, &setup.rules, placement, &refusal.elements)?;
    Ok(learn::window(frame, refusal, grown))
}

pub fn frame_of(setup: &Setup, sites: i64, metal2: bool, placement: &Placement) -> Result<Frame, String> {
    Ok(framed(setup, sites, metal2, placement)?.frame)
}

fn refusal_in(setup: &Setup, frame: &Frame, placement: &Placement) -> Result<(route::Model, Option<crate::refusal::Refusal>), String> {
    let model = route::model(&setup.problem, frame, &setup.rules, placement)?;
    let refusal = crate::refusal::find(&model, &setup.problem, frame);
    Ok((model, refusal))
}

/// The cuts that the search's drawing learns at one width and route mode in its first `draws`
/// placements, drawn and refused as a visit draws them, with no routing between; each with the
/// placement it was learned from.
pub fn learned_cuts(setup: &Setup, sites: i64, metal2: bool, draws: usize, limit: u64) -> Result<Vec<(Placement, Cut)>, String> {
    let options = Options { backend: Backend::Ilp, jobs: 1, limits: Limits::for_backend(Backend::Ilp) };
    let folder = build_dir(&setup.root, &setup.cell).join("cuts");
    std::fs::create_dir_all(&folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    let searcher = Searcher { setup, folder, options: &options, log: Vec::new(), spent: Spent::default(), drawing: 0, cuts: 0 };
    let mut enumerator = searcher.enumerator(sites, metal2)?;
    let (mut cuts, mut pending): (Vec<(Placement, Cut)>, Vec<(Placement, Cut)>) = (Vec::new(), Vec::new());
    for draw in 0..draws {
        if draw % ROUND == 0 {
            for (placement, cut) in pending.drain(..) {
                enumerator.cut(&cut)?;
                cuts.push((placement, cut));
            }
        }
        let Next::Placement(placement) = enumerator.next(limit)?.0 else { break };
        if cuts.iter().any(|(_, cut)| cut.holds(&setup.problem, &placement)) {
            continue;
        }
        let framed = framed(setup, sites, metal2, &placement)?;
        if framed.refused.is_some() && framed.whole {
            if let Some(cut) = learn::cut(&setup.problem, &placement, &framed.windows) {
                pending.push((placement, cut));
            }
        }
    }
    cuts.extend(pending);
    Ok(cuts)
}

/// Placement alone at this width in a fresh z3 process, mirror images excluded.
pub fn placeable(setup: &Setup, sites: i64, limit: u64) -> Result<(Answer, u64), String> {
    let folder = build_dir(&setup.root, &setup.cell);
    std::fs::create_dir_all(&folder).map_err(|error| error.to_string())?;
    let frame = Frame::new(&setup.rules, &setup.template, setup.problem.length, sites, false)?;
    let written = place::write(&setup.problem, &frame, setup.template.site_width, true, false, false, true);
    let mut session = Session::start(&folder.join(format!("prove_{sites}.smt2")))?;
    session.send(&written.text)?;
    session.check(limit)
}

pub struct Alone {
    pub answer: Answer,
    /// On the search's count, the trail's nodes included.
    pub count: u64,
    /// Nodes of the trail search, and whether its placement is the answer.
    pub nodes: u64,
    pub by_trail: bool,
}

/// Placement alone at this width with one back end, in its own unit: a placement, none, or
/// undecided. The SMT form is the proof's query; the ILP form is the search's without its span,
/// tried first on the placement by trails and then free, on the one count.
pub fn place_alone(setup: &Setup, sites: i64, backend: Backend, limit: u64) -> Result<Alone, String> {
    match backend {
        Backend::Smt => {
            let (answer, count) = placeable(setup, sites, limit)?;
            Ok(Alone { answer, count, nodes: 0, by_trail: false })
        }
        Backend::Ilp => {
            let folder = build_dir(&setup.root, &setup.cell);
            std::fs::create_dir_all(&folder).map_err(|error| error.to_string())?;
            let frame = Frame::new(&setup.rules, &setup.template, setup.problem.length, sites, false)?;
            // stages guide the search only, as in the SMT form
            let mut free = setup.problem.clone();
            free.stages.clear();
            let rows = place_ilp::alone(&free, &frame, setup.template.site_width);
            // a share of the count for a first placement by trails, which the model confirms
            let found = trail::first_placement(&free, &frame, limit / trail::SHARE * trail::NODES_PER_COUNT);
            let spent = found.nodes.div_ceil(trail::NODES_PER_COUNT);
            if let Some(placement) = &found.placement {
                let mut pinned = place_ilp::alone(&free, &frame, setup.template.site_width);
                place_ilp::pin(&mut pinned, placement);
                let path = folder.join(format!("place_trail_{sites}.mps"));
                let answer = crate::ilp::solve(&pinned.model, &path, limit.saturating_sub(spent))?;
                match answer.status {
                    crate::ilp::Status::Optimal | crate::ilp::Status::Feasible => {
                        return Ok(Alone { answer: Answer::Sat, count: spent + answer.count, nodes: found.nodes, by_trail: true })
                    }
                    crate::ilp::Status::Infeasible => {
                        return Err(format!("the placement model refuses the first placement by trails at {sites} sites ({})", path.display()))
                    }
                    crate::ilp::Status::Unknown(_) => {}
                }
            }
            let answer = crate::ilp::solve(&rows.model, &folder.join(format!("place_alone_{sites}.mps")), limit.saturating_sub(spent))?;
            let verdict = match answer.status {
                crate::ilp::Status::Optimal | crate::ilp::Status::Feasible => Answer::Sat,
                crate::ilp::Status::Infeasible => Answer::Unsat,
                crate::ilp::Status::Unknown(reason) => Answer::Unknown(reason),
            };
            Ok(Alone { answer: verdict, count: spent + answer.count, nodes: found.nodes, by_trail: false })
        }
    }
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
    let frame = frame_of(setup, sites, record.metal2, placement).map_err(|reason| stale(&reason))?;
    let routing = recorded_routing(&setup.problem, &frame, record).map_err(|reason| stale(&reason))?;
    let (outcome, count) = route::replay(&setup.problem, &frame, &setup.rules, placement, &routing, &folder.join("replay.smt2"), limit)?;
    let routing = match outcome {
        Replay::Accepted(routing) => routing,
        Replay::Refused(reason) => return Err(stale(&format!("at {sites} sites {reason}"))),
        Replay::Undecided(reason) => return Err(stale(&format!("the replay at {sites} sites was undecided within {limit} counts ({reason})"))),
    };
    conditions_hold(setup, sites, placement, &folder.join("conditions.smt2"))?;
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

/// The routing conditions of the width proof on a routed layout: its placement, fixed in the
/// proof's model at its own width, must meet them, or they are not necessary and a proof could
/// be false (R18). An undecided check fails too.
pub fn conditions_hold(setup: &Setup, sites: i64, placement: &Placement, transcript: &Path) -> Result<(), String> {
    let frame = Frame::new(&setup.rules, &setup.template, setup.problem.length, sites, false)?;
    let written = place::write(&setup.problem, &frame, setup.template.site_width, false, false, false, true);
    let mut session = Session::start(transcript)?;
    session.send(&written.text)?;
    let mut fixed = Vec::new();
    for (device, (&slot, &flip)) in placement.slot.iter().zip(&placement.flip).enumerate() {
        fixed.push(format!("(= s{device} {slot})"));
        fixed.push(if flip { format!("f{device}") } else { format!("(not f{device})") });
    }
    session.send(&format!("(assert {})", crate::smt::and(&fixed)))?;
    let (answer, count) = session.check(CONDITION_LIMIT)?;
    let cell = &setup.cell;
    match answer {
        Answer::Sat => Ok(()),
        Answer::Unsat => Err(format!(
            "{cell}: the routing conditions of the width proof refuse the routed layout at {sites} sites, so they are not necessary (crossings by cut {:?}, {} tracks)",
            place::crossings(&setup.problem, placement),
            place::crossing_tracks(&frame)
        )),
        Answer::Unknown(reason) => Err(format!("{cell}: the routing conditions on the routed layout at {sites} sites were undecided within {CONDITION_LIMIT} counts ({reason}, count {count})")),
    }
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
        "ilp_count": report.ilp_count,
        "smt_count": report.smt_count,
        "refusals": report.refusals,
        "refused_count": report.refused_count,
        "cuts": report.cuts,
        "refusal_count": REFUSAL_COUNT,
        "refusal_seconds": report.refusal_seconds,
        "ilp_seconds": report.ilp_seconds,
        "smt_seconds": report.smt_seconds,
        "z3_per_unit": Z3_PER_UNIT,
        "routed_by": report.found.as_ref().map(|found| found.backend.name()),
        "hinted": report.found.as_ref().map(|found| found.hinted),
        "seconds": report.seconds,
        "widths": report.widths,
    });
    std::fs::write(folder.join("search.json"), serde_json::to_string_pretty(&summary).unwrap() + "\n").map_err(|error| error.to_string())?;
    std::fs::write(folder.join("search.log"), report.log.join("\n") + "\n").map_err(|error| error.to_string())?;
    let Some(found) = &report.found else {
        return Ok((report, None));
    };
    let solution = &found.solution;
    let frame = frame_of(setup, solution.sites, solution.metal2, &solution.placement)?;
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
            z3_per_unit: Z3_PER_UNIT,
            routed_by: found.backend.name().into(),
            lower_bound: report.lower_bound,
            placements: found.placements,
            count: report.count,
            ilp_count: report.ilp_count,
            smt_count: report.smt_count,
            optimal: solution.optimal,
            hinted: found.hinted,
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
    let frame = frame_of(setup, record.width_sites, record.metal2, &record.placement)?;
    let (problem, rules, placement) = (&setup.problem, &setup.rules, &record.placement);
    match backend {
        Backend::Smt => {
            let limits = route::Limits { check: limit.min(CHECK_LIMIT), budget: limit, rounds: ROUTING_ROUNDS, tighten: TIGHTEN_STEPS };
            route::route(problem, &frame, rules, placement, &folder.join("recorded_smt.smt2"), limits)
        }
        Backend::Ilp => route::route_ilp(problem, &frame, rules, placement, &folder.join("recorded_ilp.mps"), limit, ISLAND_ROUNDS),
    }
}
