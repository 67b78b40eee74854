use std::collections::{BTreeSet, VecDeque};

use crate::clause::{Atom, Constraint, Literal};
use crate::frame::Frame;
use crate::problem::Problem;
use crate::route::Model;

/// A routing model that no routing can meet, found while it was built.
#[derive(Clone, Debug, PartialEq)]
pub struct Refusal {
    pub reason: String,
    /// Elements whose candidates and rules the refusal rests on: those of the broken rule and,
    /// through the rules that forced them, of every choice it read. Rails are left out, since
    /// they do not depend on the placement.
    pub elements: Vec<usize>,
}

/// Probing passes over the terminal groups; each pass that fixes nothing ends them.
pub const PROBE_PASSES: usize = 3;
/// Rules that probing may apply, in all: where they are spent, the model is not refused.
pub const PROBE_STEPS: u64 = 2_000_000;

/// A routing model that no routing can meet: the choices that its rules force break one of
/// them, every element of a terminal group leads to such a break when tried (probing, as
/// CP-SAT's presolve does), or a net's terminal groups cannot join through the elements left to
/// it. Each is necessary for every routing, so a refusal proves that the placement does not
/// route in this frame.
pub fn find(model: &Model, problem: &Problem, frame: &Frame) -> Option<Refusal> {
    let mut state = State::new(model);
    let all: VecDeque<usize> = (0..model.constraints.len()).collect();
    if let Err(index) = state.propagate(all) {
        return Some(state.refusal(index, problem, frame));
    }
    if let Err(index) = state.probe() {
        return Some(state.refusal(index, problem, frame));
    }
    for (&net, groups) in &model.groups {
        if let Some((reason, elements)) = state.joins(net, groups) {
            let elements = state.closure(elements);
            return Some(Refusal { reason: format!("net {}: {reason}", problem.nets[net]), elements });
        }
    }
    None
}

#[derive(Clone, Copy, Debug)]
enum Reason {
    Rule(usize),
    /// Set false because trying it broke a rule; the index into `State::probes`.
    Probe(usize),
}

struct State<'a> {
    model: &'a Model,
    /// Value of element e carrying its k-th candidate net, where known, and the reason.
    values: Vec<Vec<Option<bool>>>,
    reasons: Vec<Vec<Option<Reason>>>,
    /// Elements that each probe's break rests on.
    probes: Vec<Vec<usize>>,
    watchers: Vec<Vec<usize>>,
    trail: Vec<(usize, usize)>,
    /// The rule being applied, the reason of what it sets.
    cause: Option<Reason>,
    waiting: Vec<bool>,
    /// Rules applied so far, the count that bounds probing.
    steps: u64,
}

impl<'a> State<'a> {
    fn new(model: &'a Model) -> State<'a> {
        let values = model.candidates.iter().map(|nets| vec![None; nets.len()]).collect();
        let reasons = model.candidates.iter().map(|nets| vec![None; nets.len()]).collect();
        let mut watchers: Vec<Vec<usize>> = vec![Vec::new(); model.candidates.len()];
        for (index, constraint) in model.constraints.iter().enumerate() {
            for element in elements(constraint) {
                watchers[element].push(index);
            }
        }
        let waiting = vec![false; model.constraints.len()];
        State { model, values, reasons, probes: Vec::new(), watchers, trail: Vec::new(), cause: None, waiting, steps: 0 }
    }

    fn slot(&self, element: usize, net: usize) -> Option<usize> {
        self.model.candidates[element].iter().position(|&candidate| candidate == net)
    }

    fn atom(&self, atom: Atom) -> Option<bool> {
        match atom {
            Atom::Carries(element, net) => match self.slot(element, net) {
                None => Some(false),
                Some(_) if self.model.rails[element] => Some(true),
                Some(index) => self.values[element][index],
            },
            Atom::Used(element) => {
                if self.model.rails[element] {
                    return Some(true);
                }
                let values = &self.values[element];
                if values.iter().any(|&value| value == Some(true)) {
                    Some(true)
                } else if values.iter().all(|&value| value == Some(false)) {
                    Some(false)
                } else {
                    None
                }
            }
        }
    }

    fn value(&self, literal: Literal) -> Option<bool> {
        match literal {
            Literal::True => Some(true),
            Literal::False => Some(false),
            Literal::Is(atom, positive) => self.atom(atom).map(|value| value == positive),
        }
    }

    fn set(&mut self, element: usize, index: usize, value: bool) {
        self.values[element][index] = Some(value);
        self.reasons[element][index] = self.cause;
        self.trail.push((element, index));
    }

    fn undo(&mut self, mark: usize) {
        for (element, index) in self.trail.drain(mark..) {
            self.values[element][index] = None;
            self.reasons[element][index] = None;
        }
    }

    /// Makes a literal hold; Err where it cannot, Ok(true) where something changed.
    fn make(&mut self, literal: Literal, holds: bool) -> Result<bool, ()> {
        let (atom, target) = match literal {
            Literal::True | Literal::False => return if (literal == Literal::True) == holds { Ok(false) } else { Err(()) },
            Literal::Is(atom, positive) => (atom, positive == holds),
        };
        match self.atom(atom) {
            Some(value) if value == target => return Ok(false),
            Some(_) => return Err(()),
            None => {}
        }
        match atom {
            Atom::Carries(element, net) => {
                let index = self.slot(element, net).ok_or(())?;
                self.set(element, index, target);
                Ok(true)
            }
            Atom::Used(element) if !target => {
                for index in 0..self.values[element].len() {
                    if self.values[element][index].is_none() {
                        self.set(element, index, false);
                    }
                }
                Ok(true)
            }
            Atom::Used(element) => {
                // used: the one net still open is carried
                let open: Vec<usize> = (0..self.values[element].len()).filter(|&index| self.values[element][index].is_none()).collect();
                if let [index] = open[..] {
                    self.set(element, index, true);
                    return Ok(true);
                }
                Ok(false)
            }
        }
    }

    /// Unit propagation from these rules until nothing changes; Err with the index of a
    /// broken rule.
    fn propagate(&mut self, mut queue: VecDeque<usize>) -> Result<(), usize> {
        for &index in &queue {
            self.waiting[index] = true;
        }
        while let Some(index) = queue.pop_front() {
            self.waiting[index] = false;
            self.steps += 1;
            self.cause = Some(Reason::Rule(index));
            let changed = match self.apply(index) {
                Ok(changed) => changed,
                Err(broken) => {
                    for index in queue {
                        self.waiting[index] = false;
                    }
                    return Err(broken);
                }
            };
            for element in changed {
                for position in 0..self.watchers[element].len() {
                    let other = self.watchers[element][position];
                    if !self.waiting[other] {
                        self.waiting[other] = true;
                        queue.push_back(other);
                    }
                }
            }
        }
        Ok(())
    }

    /// One rule: the elements whose values it set, or Err with its index.
    fn apply(&mut self, index: usize) -> Result<Vec<usize>, usize> {
        let model = self.model;
        let mut changed = Vec::new();
        match &model.constraints[index] {
            Constraint::Clause(literals) => {
                if literals.iter().any(|&literal| self.value(literal) == Some(true)) {
                    return Ok(changed);
                }
                let open: Vec<Literal> = literals.iter().copied().filter(|&literal| self.value(literal).is_none()).collect();
                match open[..] {
                    [] => return Err(index),
                    [literal] => {
                        if self.make(literal, true).map_err(|_| index)? {
                            changed.extend(element_of(literal));
                        }
                    }
                    _ => {}
                }
            }
            Constraint::AtMostOne(literals) => {
                let holding = literals.iter().filter(|&&literal| self.value(literal) == Some(true)).count();
                if holding > 1 {
                    return Err(index);
                }
                if holding == 1 {
                    for &literal in literals {
                        if self.value(literal).is_none() && self.make(literal, false).map_err(|_| index)? {
                            changed.extend(element_of(literal));
                        }
                    }
                }
            }
            Constraint::Loose { wire, near } => {
                // a wire that holds needs a weight of two among its near literals still open
                if self.value(*wire) == Some(false) {
                    return Ok(changed);
                }
                let reach: i64 = near.iter().filter(|&&(literal, _)| self.value(literal) != Some(false)).map(|&(_, weight)| weight).sum();
                if reach < 2 {
                    if self.make(*wire, false).map_err(|_| index)? {
                        changed.extend(element_of(*wire));
                    }
                } else if self.value(*wire) == Some(true) {
                    for &(literal, weight) in near {
                        if self.value(literal).is_none() && reach - weight < 2 && self.make(literal, true).map_err(|_| index)? {
                            changed.extend(element_of(literal));
                        }
                    }
                }
            }
        }
        Ok(changed)
    }

    /// Failed-literal probing over the terminal groups: an element of a group that breaks a
    /// rule when it carries the net is set not to; Err with a rule broken once nothing is left.
    fn probe(&mut self) -> Result<(), usize> {
        let model = self.model;
        let end = self.steps + PROBE_STEPS;
        for _ in 0..PROBE_PASSES {
            let mut fixed = false;
            // groups with the fewest open elements first, where a break is likeliest
            let open = |state: &State, net: usize, group: &[usize]| group.iter().filter(|&&element| state.atom(Atom::Carries(element, net)).is_none()).count();
            let mut order: Vec<(usize, usize, &Vec<usize>)> = Vec::new();
            for (&net, groups) in &model.groups {
                for group in groups {
                    if !group.iter().any(|&element| self.atom(Atom::Carries(element, net)) == Some(true)) {
                        order.push((open(self, net, group), net, group));
                    }
                }
            }
            order.sort_by_key(|&(count, _, _)| count);
            for (_, net, group) in order {
                {
                    for &element in group {
                        if self.steps >= end {
                            return Ok(());
                        }
                        if self.atom(Atom::Carries(element, net)).is_some() {
                            continue;
                        }
                        let mark = self.trail.len();
                        self.cause = None;
                        let _ = self.make(Literal::Is(Atom::Carries(element, net), true), true);
                        let broken = self.propagate(self.watchers[element].iter().copied().collect());
                        let Err(broken) = broken else {
                            self.undo(mark);
                            continue;
                        };
                        let mut rests = self.closure(self.rule_elements(broken));
                        rests.retain(|&other| other != element);
                        self.undo(mark);
                        self.probes.push(rests);
                        self.cause = Some(Reason::Probe(self.probes.len() - 1));
                        let _ = self.make(Literal::Is(Atom::Carries(element, net), true), false);
                        fixed = true;
                        self.propagate(self.watchers[element].iter().copied().collect())?;
                    }
                }
            }
            if !fixed {
                break;
            }
        }
        Ok(())
    }

    /// Whether a net's terminal groups can join through the elements still open to it; if not,
    /// the elements that close the first group's reach and one group outside it.
    fn joins(&self, net: usize, groups: &[Vec<usize>]) -> Option<(String, Vec<usize>)> {
        let open = |element: usize| self.atom(Atom::Carries(element, net)) != Some(false);
        let mut reached = vec![false; self.model.candidates.len()];
        let mut queue: VecDeque<usize> = VecDeque::new();
        for group in groups {
            if !group.iter().any(|&element| open(element)) {
                return Some(("a terminal group has no element left".into(), group.clone()));
            }
        }
        for &element in groups.first()? {
            if open(element) && !reached[element] {
                reached[element] = true;
                queue.push_back(element);
            }
        }
        let mut border = BTreeSet::new();
        while let Some(element) = queue.pop_front() {
            for &other in &self.model.adjacent[element] {
                if !open(other) {
                    border.insert(other);
                } else if !reached[other] {
                    reached[other] = true;
                    queue.push_back(other);
                }
            }
        }
        let apart: Vec<&Vec<usize>> = groups.iter().filter(|group| !group.iter().any(|&element| reached[element])).collect();
        let first = apart.first()?;
        let mut elements: Vec<usize> = border.into_iter().collect();
        elements.extend((0..reached.len()).filter(|&element| reached[element]));
        elements.extend(first.iter().copied());
        Some((format!("{} of its {} terminal groups cannot join the first", apart.len(), groups.len()), elements))
    }

    fn rule_elements(&self, index: usize) -> Vec<usize> {
        elements(&self.model.constraints[index])
    }

    /// These elements and every element that the reasons of their set values rest on.
    fn closure(&self, start: Vec<usize>) -> Vec<usize> {
        let mut seen: BTreeSet<usize> = BTreeSet::new();
        let mut queue: Vec<usize> = start;
        while let Some(element) = queue.pop() {
            if self.model.rails[element] || !seen.insert(element) {
                continue;
            }
            for reason in self.reasons[element].iter().flatten() {
                match *reason {
                    Reason::Rule(index) => queue.extend(self.rule_elements(index)),
                    Reason::Probe(probe) => queue.extend(self.probes[probe].iter().copied()),
                }
            }
        }
        seen.into_iter().collect()
    }

    fn refusal(&self, index: usize, problem: &Problem, frame: &Frame) -> Refusal {
        let (literals, kind) = match &self.model.constraints[index] {
            Constraint::Clause(literals) => (literals.clone(), "a clause"),
            Constraint::AtMostOne(literals) => (literals.clone(), "an at-most-one rule"),
            Constraint::Loose { wire, near } => (std::iter::once(*wire).chain(near.iter().map(|&(literal, _)| literal)).collect(), "a loose-wire rule"),
        };
        let named: Vec<String> = literals
            .iter()
            .filter_map(|&literal| match literal {
                Literal::Is(Atom::Carries(element, net), _) => Some(format!("{} carries {}", frame.items[element].element, problem.nets[net])),
                Literal::Is(Atom::Used(element), _) => Some(format!("{} used", frame.items[element].element)),
                _ => None,
            })
            .collect();
        Refusal { reason: format!("the forced choices break {kind} over {}", named.join(", ")), elements: self.closure(self.rule_elements(index)) }
    }
}

fn element_of(literal: Literal) -> Option<usize> {
    match literal {
        Literal::Is(Atom::Carries(element, _) | Atom::Used(element), _) => Some(element),
        _ => None,
    }
}

fn elements(constraint: &Constraint) -> Vec<usize> {
    match constraint {
        Constraint::Clause(literals) | Constraint::AtMostOne(literals) => literals.iter().filter_map(|&literal| element_of(literal)).collect(),
        Constraint::Loose { wire, near } => std::iter::once(*wire).chain(near.iter().map(|&(literal, _)| literal)).filter_map(element_of).collect(),
    }
}
