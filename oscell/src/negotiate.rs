use std::cmp::Reverse;
use std::collections::{BTreeMap, BinaryHeap};

use crate::clause::{Atom, Constraint, Literal};
use crate::route::Model;

/// Rounds of negotiation before a placement goes to the back end without a routing.
pub const ROUNDS: usize = 100;

/// Steps of negotiation (elements taken off a queue, and elements priced before a net is
/// routed) that the search books as one count, a thousandth of a CP-SAT unit: osc_pg_1's
/// committed placement took 400,967 steps in 0.32 s, and CP-SAT spends a thousandth of a unit
/// in about 6.5 ms (doc/studies/backends.rst).
pub const STEPS_PER_COUNT: u64 = 8_000;

/// Growth limit of the present cost, and the history added to each element of a broken rule
/// each round, in mean element costs.
const PRESENT_CAP: i64 = 64;
const HISTORY_STEP: i64 = 4;

/// Nets of the conflict lists that stand for any net, and for any net but the element's own.
const ANY: usize = usize::MAX;
const OTHER: usize = usize::MAX - 1;

/// A routing by negotiated congestion over the route model: the tree of each routed net, the
/// element it takes in each terminal group, and the model's rules that its last round breaks.
#[derive(Clone, Debug, PartialEq)]
pub struct Negotiated {
    pub trees: BTreeMap<usize, Vec<usize>>,
    pub chosen: BTreeMap<usize, Vec<usize>>,
    pub rounds: usize,
    pub broken: Vec<usize>,
    /// Nets that found no tree at all in the last round.
    pub unreached: Vec<usize>,
    /// Steps taken, on which the count is booked.
    pub steps: u64,
}

impl Negotiated {
    pub fn routed(&self) -> bool {
        self.broken.is_empty() && self.unreached.is_empty()
    }

    /// The search's count for this negotiation.
    pub fn count(&self) -> u64 {
        self.steps.div_ceil(STEPS_PER_COUNT)
    }

    /// Nets carried by each element.
    pub fn carried(&self, elements: usize) -> Vec<Vec<usize>> {
        carried_by(&self.trees, elements)
    }
}

/// Each net takes its cheapest tree in a fixed order; an element that nets share, or that a
/// rule of the model forbids beside another net's element, grows in present cost each round and
/// in history cost where a rule stays broken, until no rule is broken or `rounds` are spent.
pub fn negotiate(model: &Model, rounds: usize) -> Negotiated {
    negotiate_within(model, rounds, u64::MAX)
}

/// `negotiate`, stopped before the next net once `steps` are taken; a stopped negotiation has
/// not routed.
pub fn negotiate_within(model: &Model, rounds: usize, steps: u64) -> Negotiated {
    let elements = model.candidates.len();
    let base = base_costs(model);
    let conflicts = conflicts(model);
    let mut history = vec![0i64; elements];
    let mut present_factor = 1i64;
    let singles = requirements(model);
    // history grows by the mean cost of an element, so that a cheap element that stays in a
    // broken rule soon costs more than its dearer alternatives
    let step = (base.iter().sum::<i64>() / base.len().max(1) as i64).max(1);
    let mut trees: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    let mut result = Negotiated { trees: BTreeMap::new(), chosen: BTreeMap::new(), rounds: 0, broken: Vec::new(), unreached: Vec::new(), steps: 0 };
    for round in 0..rounds {
        result.rounds = round + 1;
        // after the first round only the nets on a broken rule are routed again
        let involved: Option<std::collections::BTreeSet<usize>> = (round > 0).then(|| {
            let carried = carried_by(&trees, elements);
            let mut nets: std::collections::BTreeSet<usize> = result.unreached.iter().copied().collect();
            for &index in &result.broken {
                for element in rule_elements(&model.constraints[index]) {
                    nets.extend(carried[element].iter().copied());
                }
            }
            nets
        });
        let again = |net: usize| involved.as_ref().map_or(true, |nets| nets.contains(&net));
        result.unreached.clear();
        let cost_for = |trees: &BTreeMap<usize, Vec<usize>>, net: usize, history: &[i64]| {
            let carried = carried_by(trees, elements);
            let (base, conflicts, history) = (&base, &conflicts, history.to_vec());
            move |element: usize| -> i64 {
                let others = carried[element].iter().filter(|&&other| other != net).count() as i64;
                let near = conflicts[element]
                    .iter()
                    .filter(|&&(own, other, other_net)| {
                        (own == net || own == ANY) && carried[other].iter().any(|&carrier| carrier == other_net || other_net == ANY || (other_net == OTHER && carrier != net))
                    })
                    .count() as i64;
                base[element] * (1 + (others + near) * present_factor) + history[element]
            }
        };

        // nets that are not routed still take one element of each group they must use
        for (&net, groups) in &singles {
            if !again(net) {
                continue;
            }
            trees.remove(&net);
            result.steps += elements as u64;
            let cost = cost_for(&trees, net, &history);
            let mut taken: Vec<usize> = Vec::new();
            for group in groups {
                let open: Vec<usize> = group.iter().copied().filter(|&element| model.rails[element] || model.candidates[element].contains(&net)).collect();
                if open.iter().any(|&element| model.rails[element] || taken.contains(&element)) {
                    continue;
                }
                match open.iter().copied().min_by_key(|&element| (cost(element), element)) {
                    Some(element) => taken.push(element),
                    None => result.unreached.push(net),
                }
            }
            taken.sort_unstable();
            trees.insert(net, taken);
        }

        for (&net, groups) in &model.groups {
            if !again(net) {
                continue;
            }
            if result.steps >= steps {
                result.unreached.push(net);
                continue;
            }
            trees.remove(&net);
            let cost = cost_for(&trees, net, &history);
            result.steps += elements as u64;
            match route_net(model, net, groups, &cost, &mut result.steps) {
                Some((tree, chosen)) => {
                    trees.insert(net, tree);
                    result.chosen.insert(net, chosen);
                }
                None => result.unreached.push(net),
            }
        }
        let carried = carried_by(&trees, elements);
        result.broken = broken(model, &carried);
        if result.broken.is_empty() && result.unreached.is_empty() {
            break;
        }
        for &index in &result.broken {
            for element in rule_elements(&model.constraints[index]) {
                history[element] += HISTORY_STEP * step;
            }
        }
        present_factor = (present_factor * 3 / 2 + 1).min(PRESENT_CAP);
    }
    result.trees = trees;
    result
}

/// Groups of elements that a net which is not routed must use: clauses of one net alone, such
/// as the straps of a supply region, and elements that must be used and can carry one net only.
fn requirements(model: &Model) -> BTreeMap<usize, Vec<Vec<usize>>> {
    let mut found: BTreeMap<usize, Vec<Vec<usize>>> = BTreeMap::new();
    for constraint in &model.constraints {
        let Constraint::Clause(literals) = constraint else { continue };
        let mut net = None;
        let mut group = Vec::new();
        let mut single = true;
        for &literal in literals {
            let (element, carried) = match literal {
                Literal::Is(Atom::Carries(element, carried), true) => (element, carried),
                Literal::Is(Atom::Used(element), true) if model.candidates[element].len() == 1 => (element, model.candidates[element][0]),
                _ => {
                    single = false;
                    break;
                }
            };
            if net.is_some_and(|net| net != carried) {
                single = false;
                break;
            }
            net = Some(carried);
            group.push(element);
        }
        match net {
            Some(net) if single && !model.groups.contains_key(&net) => found.entry(net).or_default().push(group),
            _ => {}
        }
    }
    found
}

fn carried_by(trees: &BTreeMap<usize, Vec<usize>>, elements: usize) -> Vec<Vec<usize>> {
    let mut carried = vec![Vec::new(); elements];
    for (&net, tree) in trees {
        for &element in tree {
            carried[element].push(net);
        }
    }
    carried
}

/// Wire length in units of the costs' common divisor, Metal2 four times Metal1, and one for
/// every element so that a path keeps short.
fn base_costs(model: &Model) -> Vec<i64> {
    let gcd = |mut a: i64, mut b: i64| {
        while b != 0 {
            (a, b) = (b, a % b);
        }
        a
    };
    let unit = model.costs.iter().fold(0, |unit, cost| gcd(unit, cost.1)).max(1);
    let mut base = vec![1i64; model.candidates.len()];
    for &(element, length, metal2) in &model.costs {
        base[element] += if metal2 { 4 * length / unit } else { length / unit };
    }
    // a strap that leaves contacts out weighs more than any wire in the objective, but here it
    // must stay within reach of the wires it makes room for
    let wires: Vec<i64> = model.costs.iter().filter(|cost| !model.access[cost.0]).map(|cost| base[cost.0]).collect();
    let mut sorted = wires.clone();
    sorted.sort_unstable();
    let cap = 4 * sorted.get(sorted.len() / 2).copied().unwrap_or(1);
    for value in &mut base {
        *value = (*value).min(cap);
    }
    base
}

/// For each element, (its net, another element, that element's net) pairs that a rule forbids
/// together: clauses of two negative literals and the pairs of small at-most-one rules.
fn conflicts(model: &Model) -> Vec<Vec<(usize, usize, usize)>> {
    let mut found: Vec<Vec<(usize, usize, usize)>> = vec![Vec::new(); model.candidates.len()];
    let atom = |literal: Literal| match literal {
        Literal::Is(Atom::Carries(element, net), _) => Some((element, net)),
        Literal::Is(Atom::Used(element), _) => Some((element, ANY)),
        _ => None,
    };
    let pair = |found: &mut Vec<Vec<(usize, usize, usize)>>, first: (usize, usize), second: (usize, usize)| {
        if first.0 != second.0 {
            found[first.0].push((first.1, second.0, second.1));
            found[second.0].push((second.1, first.0, first.1));
        }
    };
    for constraint in &model.constraints {
        // constant literals: a true one settles the clause, a false one drops out
        let constraint = match constraint {
            Constraint::Clause(literals) if literals.contains(&Literal::True) => continue,
            Constraint::Clause(literals) => &Constraint::Clause(literals.iter().copied().filter(|&literal| literal != Literal::False).collect()),
            other => other,
        };
        match constraint {
            Constraint::Clause(literals) if literals.len() == 2 && literals.iter().all(|literal| matches!(literal, Literal::Is(_, false))) => {
                if let (Some(first), Some(second)) = (atom(literals[0]), atom(literals[1])) {
                    pair(&mut found, first, second);
                }
            }
            // an element of one net keeps every other net off another one
            Constraint::Clause(literals) if literals.len() == 3 => {
                if let [Literal::Is(Atom::Carries(element, net), false), Literal::Is(Atom::Used(other), false), Literal::Is(Atom::Carries(same, same_net), true)] = literals[..] {
                    if same == other && same_net == net && element != other {
                        found[element].push((net, other, OTHER));
                        found[other].push((ANY, element, net));
                    }
                }
            }
            Constraint::AtMostOne(literals) if literals.len() <= 16 => {
                let atoms: Vec<(usize, usize)> = literals.iter().filter(|literal| matches!(literal, Literal::Is(_, true))).filter_map(|&literal| atom(literal)).collect();
                for (index, &first) in atoms.iter().enumerate() {
                    for &second in &atoms[index + 1..] {
                        pair(&mut found, first, second);
                    }
                }
            }
            _ => {}
        }
    }
    found
}

/// The cheapest tree of one net: from the first terminal group, the nearest group not yet
/// joined each time, with no element of another group of the net on the way.
fn route_net(model: &Model, net: usize, groups: &[Vec<usize>], cost: &dyn Fn(usize) -> i64, steps: &mut u64) -> Option<(Vec<usize>, Vec<usize>)> {
    let elements = model.candidates.len();
    let open = |element: usize| !model.rails[element] && model.candidates[element].contains(&net);
    let mut group_of: Vec<Option<usize>> = vec![None; elements];
    for (index, group) in groups.iter().enumerate() {
        for &element in group {
            group_of[element] = Some(index);
        }
    }
    let mut chosen: Vec<Option<usize>> = vec![None; groups.len()];
    let mut in_tree = vec![false; elements];
    let mut tree: Vec<usize> = Vec::new();
    let mut distance = vec![i64::MAX; elements];
    let mut parent: Vec<Option<usize>> = vec![None; elements];
    while chosen.iter().any(Option::is_none) {
        let mut touched: Vec<usize> = Vec::new();
        let mut queue = BinaryHeap::new();
        if tree.is_empty() {
            for &element in groups.first()? {
                if open(element) {
                    distance[element] = cost(element);
                    touched.push(element);
                    queue.push(Reverse((distance[element], element)));
                }
            }
        } else {
            for &element in &tree {
                distance[element] = 0;
                touched.push(element);
                queue.push(Reverse((0, element)));
            }
        }
        let mut reached = None;
        while let Some(Reverse((here, element))) = queue.pop() {
            *steps += 1;
            if here > distance[element] {
                continue;
            }
            let group = group_of[element];
            if !in_tree[element] && group.is_some_and(|group| chosen[group].is_none() && (group != 0 || !tree.is_empty())) {
                reached = Some(element);
                break;
            }
            for &next in &model.adjacent[element] {
                if !open(next) || in_tree[next] {
                    continue;
                }
                if group_of[next].is_some_and(|group| chosen[group].is_some() || (group == 0 && tree.is_empty())) {
                    continue;
                }
                let through = here + cost(next);
                if through < distance[next] {
                    if distance[next] == i64::MAX {
                        touched.push(next);
                    }
                    distance[next] = through;
                    parent[next] = Some(element);
                    queue.push(Reverse((through, next)));
                }
            }
        }
        // the path back to the tree, or to the first group's element it started from
        let mut element = reached?;
        while !in_tree[element] {
            in_tree[element] = true;
            tree.push(element);
            if let Some(group) = group_of[element] {
                chosen[group].get_or_insert(element);
            }
            match parent[element] {
                Some(previous) => element = previous,
                None => break,
            }
        }
        for element in touched {
            distance[element] = i64::MAX;
            parent[element] = None;
        }
    }
    let chosen: Vec<usize> = chosen.into_iter().collect::<Option<_>>()?;
    tree.sort_unstable();
    Some((tree, chosen))
}

/// Rules of the model that an assignment breaks, the cuts of the ILP form excepted.
pub fn broken(model: &Model, carried: &[Vec<usize>]) -> Vec<usize> {
    let value = |literal: Literal| -> bool {
        match literal {
            Literal::True => true,
            Literal::False => false,
            Literal::Is(atom, positive) => {
                let holds = match atom {
                    Atom::Carries(element, net) => {
                        if model.rails[element] {
                            model.candidates[element].contains(&net)
                        } else {
                            carried[element].contains(&net)
                        }
                    }
                    Atom::Used(element) => model.rails[element] || !carried[element].is_empty(),
                };
                holds == positive
            }
        }
    };
    let mut found = Vec::new();
    for (index, constraint) in model.constraints.iter().enumerate() {
        let holds = match constraint {
            Constraint::Clause(literals) => literals.iter().any(|&literal| value(literal)),
            Constraint::AtMostOne(literals) => literals.iter().filter(|&&literal| value(literal)).count() <= 1,
            Constraint::Loose { wire, near } => !value(*wire) || near.iter().filter(|&&(literal, _)| value(literal)).map(|&(_, weight)| weight).sum::<i64>() >= 2,
        };
        if !holds {
            found.push(index);
        }
    }
    found
}

fn rule_elements(constraint: &Constraint) -> Vec<usize> {
    let of = |literal: &Literal| match *literal {
        Literal::Is(Atom::Carries(element, _) | Atom::Used(element), _) => Some(element),
        _ => None,
    };
    match constraint {
        Constraint::Clause(literals) | Constraint::AtMostOne(literals) => literals.iter().filter_map(of).collect(),
        Constraint::Loose { wire, near } => std::iter::once(wire).chain(near.iter().map(|(literal, _)| literal)).filter_map(of).collect(),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Two nets, each from one element to another through element 1, and with `detour` a second
    /// way for net 1 through element 5.
    fn crossing(detour: bool) -> Model {
        let elements = 6;
        let mut adjacent = vec![Vec::new(); elements];
        let mut join = |a: usize, b: usize| {
            adjacent[a].push(b);
            adjacent[b].push(a);
        };
        join(0, 1);
        join(1, 2);
        join(3, 1);
        join(1, 4);
        if detour {
            join(3, 5);
            join(5, 4);
        }
        let candidates = vec![vec![0], vec![0, 1], vec![0], vec![1], vec![1], if detour { vec![1] } else { vec![] }];
        let carries = |element: usize, net: usize| Literal::Is(Atom::Carries(element, net), true);
        Model {
            text: String::new(),
            candidates,
            adjacent_metal1: adjacent.clone(),
            adjacent,
            groups: [(0, vec![vec![0], vec![2]]), (1, vec![vec![3], vec![4]])].into_iter().collect(),
            access: vec![false; elements],
            rails: vec![false; elements],
            constraints: vec![Constraint::AtMostOne(vec![carries(1, 0), carries(1, 1)])],
            costs: (0..elements).map(|element| (element, 10, false)).collect(),
            total_wire: 61,
        }
    }

    #[test]
    fn two_nets_on_one_element_are_not_routed() {
        let negotiated = negotiate(&crossing(false), 20);
        assert!(!negotiated.routed());
        assert_eq!(negotiated.broken, vec![0]);
        assert_eq!(negotiated.rounds, 20);
    }

    #[test]
    fn a_net_with_a_second_way_gives_the_element_up() {
        let negotiated = negotiate(&crossing(true), 20);
        assert!(negotiated.routed(), "{negotiated:?}");
        assert_eq!(negotiated.trees[&0], vec![0, 1, 2]);
        assert_eq!(negotiated.trees[&1], vec![3, 4, 5]);
        assert_eq!(negotiated.chosen[&1], vec![3, 4]);
        assert_eq!((negotiated.rounds, negotiated.count()), (1, 1));
        // the same answer every time
        assert_eq!(negotiate(&crossing(true), 20), negotiated);
    }

    #[test]
    fn broken_rules_are_read_from_the_assignment() {
        let model = crossing(false);
        let mut carried = vec![Vec::new(); 6];
        carried[1] = vec![0];
        assert!(broken(&model, &carried).is_empty());
        carried[1] = vec![0, 1];
        assert_eq!(broken(&model, &carried), vec![0]);
    }
}
