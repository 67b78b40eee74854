use std::collections::VecDeque;

use crate::clause::{Atom, Constraint, Literal};
use crate::frame::Frame;
use crate::problem::Problem;
use crate::route::Model;

/// A routing model that no routing can meet, found while it was built: the choices that its
/// clauses and at-most-one rules force break one of them, or a net's terminal groups cannot
/// join through the elements left to it. Both are necessary for every routing, so a refusal is
/// a proof that the placement does not route in this frame. Loose-wire rules are not read.
pub fn find(model: &Model, problem: &Problem, frame: &Frame) -> Option<String> {
    let mut state = State::new(model);
    if let Err(index) = state.propagate() {
        return Some(state.explain(index, problem, frame));
    }
    for (&net, groups) in &model.groups {
        if let Some(reason) = state.joins(net, groups) {
            return Some(format!("net {}: {reason}", problem.nets[net]));
        }
    }
    None
}

struct State<'a> {
    model: &'a Model,
    /// Value of element e carrying its k-th candidate net, where known.
    values: Vec<Vec<Option<bool>>>,
}

impl<'a> State<'a> {
    fn new(model: &'a Model) -> State<'a> {
        let values = model.candidates.iter().map(|nets| vec![None; nets.len()]).collect();
        State { model, values }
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
                self.values[element][index] = Some(target);
                Ok(true)
            }
            Atom::Used(element) if !target => {
                for value in &mut self.values[element] {
                    *value = Some(false);
                }
                Ok(true)
            }
            Atom::Used(element) => {
                // used: the one net still open is carried
                let open: Vec<usize> = (0..self.values[element].len()).filter(|&index| self.values[element][index].is_none()).collect();
                if let [index] = open[..] {
                    self.values[element][index] = Some(true);
                    return Ok(true);
                }
                Ok(false)
            }
        }
    }

    /// Unit propagation over the clauses and at-most-one rules until nothing changes; Err with
    /// the index of a broken constraint.
    fn propagate(&mut self) -> Result<(), usize> {
        let mut queue: VecDeque<usize> = (0..self.model.constraints.len()).collect();
        let mut waiting = vec![true; self.model.constraints.len()];
        // constraints of each element, to wake where its values change
        let mut watchers: Vec<Vec<usize>> = vec![Vec::new(); self.model.candidates.len()];
        for (index, constraint) in self.model.constraints.iter().enumerate() {
            for element in elements(constraint) {
                watchers[element].push(index);
            }
        }
        while let Some(index) = queue.pop_front() {
            waiting[index] = false;
            let changed = self.apply(index)?;
            for element in changed {
                for &other in &watchers[element] {
                    if !waiting[other] {
                        waiting[other] = true;
                        queue.push_back(other);
                    }
                }
            }
        }
        Ok(())
    }

    /// One constraint: the elements whose values it set, or Err with its index.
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
            Constraint::Loose { .. } => {}
        }
        Ok(changed)
    }

    /// Whether a net's terminal groups can join through the elements still open to it.
    fn joins(&self, net: usize, groups: &[Vec<usize>]) -> Option<String> {
        let open = |element: usize| self.atom(Atom::Carries(element, net)) != Some(false);
        let mut reached = vec![false; self.model.candidates.len()];
        let mut queue: VecDeque<usize> = VecDeque::new();
        for group in groups {
            if !group.iter().any(|&element| open(element)) {
                return Some("a terminal group has no element left".into());
            }
        }
        for &element in groups.first()? {
            if open(element) && !reached[element] {
                reached[element] = true;
                queue.push_back(element);
            }
        }
        while let Some(element) = queue.pop_front() {
            for &other in &self.model.adjacent[element] {
                if open(other) && !reached[other] {
                    reached[other] = true;
                    queue.push_back(other);
                }
            }
        }
        let apart = groups.iter().filter(|group| !group.iter().any(|&element| reached[element])).count();
        (apart > 0).then(|| format!("{apart} of its {} terminal groups cannot join the first", groups.len()))
    }

    fn explain(&self, index: usize, problem: &Problem, frame: &Frame) -> String {
        let literals = match &self.model.constraints[index] {
            Constraint::Clause(literals) | Constraint::AtMostOne(literals) => literals.clone(),
            Constraint::Loose { .. } => Vec::new(),
        };
        let kind = if matches!(self.model.constraints[index], Constraint::Clause(_)) { "a clause" } else { "an at-most-one rule" };
        let named: Vec<String> = literals
            .iter()
            .filter_map(|&literal| match literal {
                Literal::Is(Atom::Carries(element, net), _) => Some(format!("{} carries {}", frame.items[element].element, problem.nets[net])),
                Literal::Is(Atom::Used(element), _) => Some(format!("{} used", frame.items[element].element)),
                _ => None,
            })
            .collect();
        format!("the forced choices break {kind} over {}", named.join(", "))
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
        Constraint::Loose { .. } => Vec::new(),
    }
}
