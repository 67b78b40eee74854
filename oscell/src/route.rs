// Routing of a fixed placement: one-hot nets on the frame's elements, geometry between every
// pair, and connectivity added as cuts while the solver answers.

use std::collections::{BTreeMap, BTreeSet, VecDeque};
use std::fmt::Write;
use std::path::Path;

use crate::frame::{Element, Frame, Layer};
use crate::geom::{union_area, Rect};
use crate::netlist::Kind;
use crate::place::{self, Placement};
use crate::problem::Problem;
use crate::rules::Rules;
use crate::session::Session;
use crate::smt::{and, at_most_one, or, sum};
use crate::z3::Answer;

#[derive(Clone, Debug)]
pub struct Routing {
    /// Net of every element, plus one; 0 where unused.
    pub nets: Vec<usize>,
    pub cost: i64,
    pub wire_length: i64,
    pub metal2_length: i64,
    pub optimal: bool,
}

#[derive(Clone, Debug)]
pub enum Outcome {
    Routed(Routing),
    /// The solver proved that no routing exists.
    Unroutable,
    Undecided(String),
}

#[derive(Clone, Copy, Debug)]
pub struct Limits {
    pub check: u64,
    pub budget: u64,
    pub rounds: usize,
    pub tighten: usize,
}

pub struct Model {
    pub text: String,
    pub candidates: Vec<Vec<usize>>,
    /// Elements that touch, by layer group: any conducting layer, and Metal1 alone.
    pub adjacent: Vec<Vec<usize>>,
    pub adjacent_metal1: Vec<Vec<usize>>,
    /// Terminal groups of every routed net: one element of each must be used.
    pub groups: BTreeMap<usize, Vec<Vec<usize>>>,
    /// Via room reserved for pins: no shape of its own.
    pub access: Vec<bool>,
}

fn space(rules: &Rules, layer: Layer) -> i64 {
    match layer {
        Layer::Poly => rules.poly_space,
        Layer::Cont => rules.contact_space,
        Layer::Metal1 => rules.metal1_space,
        Layer::Via1 => rules.via1_space,
        Layer::Metal2 => rules.metal2_space,
    }
}

fn u(candidates: &[Vec<usize>], rails: &[bool], element: usize, net: usize) -> String {
    if !candidates[element].contains(&net) {
        "false".into()
    } else if rails[element] {
        "true".into()
    } else {
        format!("u{element}_{net}")
    }
}

fn used(rails: &[bool], element: usize) -> String {
    if rails[element] {
        "true".into()
    } else {
        format!("used{element}")
    }
}

pub fn model(problem: &Problem, frame: &Frame, rules: &Rules, placement: &Placement) -> Result<Model, String> {
    let items = &frame.items;
    let count = items.len();
    let regions = place::regions(problem, frame.columns, placement)?;
    let gates = place::gates(problem, placement)?;
    let supplies = [problem.vss, problem.vdd];
    let region_at = |column: usize, kind: Kind| regions.iter().find(|region| region.column == column && region.kind == kind && region.contacted);

    // TERMINAL GROUPS
    let mut groups: BTreeMap<usize, Vec<Vec<usize>>> = BTreeMap::new();
    for region in regions.iter().filter(|region| region.contacted) {
        let options: Vec<usize> = (0..count)
            .filter(|&element| matches!(items[element].element, Element::Strap { column, kind, .. } if column == region.column && kind == region.kind))
            .collect();
        groups.entry(region.net).or_default().push(options);
    }
    for (&column, &gate) in &gates {
        let options: Vec<usize> =
            (0..count).filter(|&element| matches!(items[element].element, Element::Pad { column: at, .. } if at == column)).collect();
        groups.entry(gate).or_default().push(options);
    }
    let routed: Vec<usize> = (0..problem.nets.len())
        .filter(|net| !supplies.contains(net))
        .filter(|&net| groups.get(&net).map_or(0, Vec::len) > 1 || problem.is_port(net))
        .collect();

    // CANDIDATE NETS
    let candidates: Vec<Vec<usize>> = items
        .iter()
        .map(|item| match item.element {
            Element::Rail(Kind::Nmos) => vec![problem.vss],
            Element::Rail(Kind::Pmos) => vec![problem.vdd],
            Element::Tie { column, kind } => match region_at(column, kind) {
                Some(region) if supplies.contains(&region.net) => vec![region.net],
                _ => vec![],
            },
            Element::Strap { column, kind, .. } => region_at(column, kind).map(|region| vec![region.net]).unwrap_or_default(),
            Element::Pad { column, shift } => {
                // a pad on the diffusion column needs the gate column beyond it empty
                let beyond = match shift {
                    -2 => column.checked_sub(1).map_or(false, |next| gates.contains_key(&next)),
                    2 => gates.contains_key(&(column + 1)),
                    _ => false,
                };
                match gates.get(&column) {
                    Some(&gate) if !beyond => vec![gate],
                    _ => vec![],
                }
            }
            Element::Access { .. } => problem.signal_ports(),
            _ => routed.clone(),
        })
        .collect();
    let rails: Vec<bool> = items.iter().map(|item| matches!(item.element, Element::Rail(_))).collect();
    let access: Vec<bool> = items.iter().map(|item| matches!(item.element, Element::Access { .. })).collect();
    let u = |element: usize, net: usize| u(&candidates, &rails, element, net);
    let used = |element: usize| used(&rails, element);

    let mut out = String::new();
    writeln!(out, "; {} routing at {} sites, placement {:?} {:?}", problem.cell, frame.sites, placement.slot, placement.flip).unwrap();
    writeln!(out, "(set-option :produce-models true)").unwrap();
    writeln!(out, "(set-logic QF_LIA)").unwrap();
    for element in 0..count {
        if rails[element] {
            continue;
        }
        let names: Vec<String> = candidates[element].iter().map(|&net| format!("u{element}_{net}")).collect();
        for name in &names {
            writeln!(out, "(declare-const {name} Bool)").unwrap();
        }
        if names.len() > 1 {
            writeln!(out, "(assert {})", at_most_one(&names)).unwrap();
        }
        writeln!(out, "(define-fun used{element} () Bool {})", or(&names)).unwrap();
        let mut value = "0".to_string();
        for &net in candidates[element].iter().rev() {
            value = format!("(ite u{element}_{net} {} {value})", net + 1);
        }
        writeln!(out, "(define-fun n{element} () Int {value})").unwrap();
    }

    // TERMINALS, one option of each group; supply diffusion is tied to its rail
    for options in groups.values().flatten() {
        let names: Vec<String> = options.iter().map(|&element| used(element)).collect();
        writeln!(out, "(assert {})", or(&names)).unwrap();
        if names.len() > 1 {
            writeln!(out, "(assert {})", at_most_one(&names)).unwrap();
        }
    }
    for (element, item) in items.iter().enumerate() {
        if matches!(item.element, Element::Tie { .. }) && !candidates[element].is_empty() {
            writeln!(out, "(assert {})", used(element)).unwrap();
        }
    }

    // GEOMETRY between every pair of elements
    let mut adjacent: Vec<Vec<usize>> = vec![Vec::new(); count];
    let mut adjacent_metal1: Vec<Vec<usize>> = vec![Vec::new(); count];
    let live = |element: usize| !candidates[element].is_empty();
    for first in 0..count {
        if !live(first) {
            continue;
        }
        for second in first + 1..count {
            if !live(second) || (rails[first] && rails[second]) {
                continue;
            }
            let mut touching = false;
            let mut touching_metal1 = false;
            let mut gaps = Vec::new();
            for layer in [Layer::Poly, Layer::Cont, Layer::Metal1, Layer::Via1, Layer::Metal2] {
                for a in items[first].rects(layer) {
                    for b in items[second].rects(layer) {
                        if a.touches(b) {
                            touching = true;
                            touching_metal1 |= layer == Layer::Metal1;
                        } else if a.distance(b) < space(rules, layer) as f64 {
                            gaps.push((layer, a.gap(b)));
                        }
                    }
                }
            }
            let both = and(&[used(first), used(second)]);
            let shared: Vec<usize> = candidates[first].iter().copied().filter(|net| candidates[second].contains(net)).collect();
            if touching {
                if shared.is_empty() {
                    writeln!(out, "(assert (not {both}))").unwrap();
                } else {
                    for &net in &candidates[first] {
                        writeln!(out, "(assert (=> (and {} {}) {}))", u(first, net), used(second), u(second, net)).unwrap();
                    }
                    for &net in &candidates[second] {
                        if !candidates[first].contains(&net) {
                            writeln!(out, "(assert (=> {} (not {})))", u(second, net), used(first)).unwrap();
                        }
                    }
                    if !access[first] && !access[second] {
                        adjacent[first].push(second);
                        adjacent[second].push(first);
                        if touching_metal1 {
                            adjacent_metal1[first].push(second);
                            adjacent_metal1[second].push(first);
                        }
                    }
                }
            }
            for (layer, gap) in gaps {
                let bridges: Vec<usize> = (0..count)
                    .filter(|&other| other != first && other != second && !access[other] && live(other))
                    .filter(|&other| items[other].rects(layer).any(|rect| rect.contains_rect(&gap)))
                    .collect();
                let joined: Vec<String> = if bridges.is_empty() {
                    Vec::new()
                } else {
                    shared
                        .iter()
                        .map(|&net| {
                            let over: Vec<String> = bridges.iter().map(|&bridge| u(bridge, net)).collect();
                            and(&[u(first, net), u(second, net), or(&over)])
                        })
                        .collect()
                };
                writeln!(out, "(assert (=> {both} {}))", or(&joined)).unwrap();
            }
        }
    }

    // NO LOOSE WIRE: a used wire touches two shapes of its net, or one terminal (a stub that
    // grows a pad or reaches a pin); a via lands on Metal1 of its net
    let terminal: Vec<bool> = items.iter().map(|item| matches!(item.element, Element::Strap { .. } | Element::Pad { .. })).collect();
    for (element, item) in items.iter().enumerate() {
        if !matches!(item.element, Element::Row { .. } | Element::Column { .. } | Element::Via { .. } | Element::Jumper { .. } | Element::Span { .. }) {
            continue;
        }
        for &net in &candidates[element] {
            let near: Vec<usize> = adjacent[element].iter().copied().filter(|&other| candidates[other].contains(&net)).collect();
            let count: Vec<String> = near.iter().map(|&other| format!("(ite {} 1 0)", u(other, net))).collect();
            let mut reasons = vec![format!("(>= {} 2)", sum(&count))];
            reasons.extend(near.iter().filter(|&&other| terminal[other]).map(|&other| u(other, net)));
            writeln!(out, "(assert (=> {} {}))", u(element, net), or(&reasons)).unwrap();
            if matches!(item.element, Element::Via { .. }) {
                let landing: Vec<String> = adjacent_metal1[element].iter().map(|&other| u(other, net)).collect();
                writeln!(out, "(assert (=> {} {}))", u(element, net), or(&landing)).unwrap();
            }
        }
    }

    // TERMINALS of a net with more than one touch another shape of the net
    for options in model_groups_routed(&groups, &routed) {
        for &element in options {
            for &net in &candidates[element] {
                let neighbours: Vec<String> = adjacent[element].iter().map(|&other| u(other, net)).collect();
                writeln!(out, "(assert (=> {} {}))", u(element, net), or(&neighbours)).unwrap();
            }
        }
    }

    // METAL2 runs end on vias or go on, vias carry a run
    let node = |lane: usize, row: usize| -> Vec<usize> {
        let mut found: Vec<usize> = Vec::new();
        found.extend(frame.find(Element::Via { lane, row }));
        found.extend(row.checked_sub(1).and_then(|below| frame.find(Element::Jumper { lane, row: below })));
        found.extend(frame.find(Element::Jumper { lane, row }));
        found.extend(lane.checked_sub(1).and_then(|left| frame.find(Element::Span { lane: left, row })));
        found.extend(frame.find(Element::Span { lane, row }));
        found
    };
    for (element, item) in items.iter().enumerate() {
        let ends: Vec<(usize, usize)> = match item.element {
            Element::Jumper { lane, row } => vec![(lane, row), (lane, row + 1)],
            Element::Span { lane, row } => vec![(lane, row), (lane + 1, row)],
            Element::Via { lane, row } => vec![(lane, row)],
            _ => continue,
        };
        for (lane, row) in ends {
            let is_via = matches!(item.element, Element::Via { .. });
            let list: Vec<usize> = node(lane, row)
                .into_iter()
                .filter(|&other| other != element && !(is_via && matches!(items[other].element, Element::Via { .. })))
                .collect();
            for &net in &candidates[element] {
                let options: Vec<String> = list.iter().map(|&end| u(end, net)).collect();
                writeln!(out, "(assert (=> {} {}))", u(element, net), or(&options)).unwrap();
            }
        }
    }

    // PIN ACCESS: each signal pin keeps room for the block router's via on a track crossing
    for element in 0..count {
        if let Element::Access { track, row, .. } = items[element].element {
            let (x, y) = (frame.tracks[track], frame.rows[row]);
            let holders: Vec<usize> = (0..count)
                .filter(|&other| !access[other] && !rails[other] && live(other))
                .filter(|&other| items[other].rects(Layer::Metal1).any(|rect| rect.contains_point(x, y)))
                .collect();
            for &net in &candidates[element] {
                let options: Vec<String> = holders.iter().map(|&holder| u(holder, net)).collect();
                writeln!(out, "(assert (=> {} {}))", u(element, net), or(&options)).unwrap();
            }
        }
    }
    for net in problem.signal_ports() {
        let claims: Vec<String> = (0..count).filter(|&element| access[element]).map(|element| u(element, net)).collect();
        writeln!(out, "(assert {})  ; pin {}", or(&claims), problem.nets[net]).unwrap();
    }

    // OBJECTIVE: Metal2 length first, then Metal1 length and missing contacts
    let length_of = |filter: &dyn Fn(&Element) -> bool| -> Vec<String> {
        (0..count)
            .filter(|&element| !rails[element] && live(element) && items[element].cost > 0 && filter(&items[element].element))
            .map(|element| format!("(ite used{element} {} 0)", items[element].cost))
            .collect()
    };
    let metal2 = length_of(&|element| matches!(element, Element::Jumper { .. } | Element::Span { .. }));
    let wire = length_of(&|element| !matches!(element, Element::Jumper { .. } | Element::Span { .. }));
    let total_wire: i64 = items.iter().map(|item| item.cost).sum::<i64>() + 1;
    writeln!(out, "(define-fun metal2_length () Int {})", sum(&metal2)).unwrap();
    writeln!(out, "(define-fun wire_length () Int {})", sum(&wire)).unwrap();
    writeln!(out, "(define-fun cost () Int (+ (* {total_wire} metal2_length) wire_length))").unwrap();

    let groups = groups.into_iter().filter(|(net, _)| routed.contains(net)).collect();
    Ok(Model { text: out, candidates, adjacent, adjacent_metal1, groups, access })
}

fn model_groups_routed<'a>(groups: &'a BTreeMap<usize, Vec<Vec<usize>>>, routed: &'a [usize]) -> impl Iterator<Item = &'a Vec<usize>> {
    groups.iter().filter(move |(net, list)| routed.contains(net) && list.len() > 1).flat_map(|(_, list)| list.iter())
}

fn components(model: &Model, nets: &[usize], net: usize, metal1_only: bool) -> Vec<BTreeSet<usize>> {
    let adjacency = if metal1_only { &model.adjacent_metal1 } else { &model.adjacent };
    let mut seen = BTreeSet::new();
    let mut found = Vec::new();
    for start in 0..nets.len() {
        if nets[start] != net + 1 || model.access[start] || seen.contains(&start) {
            continue;
        }
        let mut part = BTreeSet::new();
        let mut queue = VecDeque::from([start]);
        seen.insert(start);
        while let Some(element) = queue.pop_front() {
            part.insert(element);
            for &other in &adjacency[element] {
                if nets[other] == net + 1 && seen.insert(other) {
                    queue.push_back(other);
                }
            }
        }
        found.push(part);
    }
    found
}

/// Clauses that the present answer breaks: a terminal cut off from its net's first terminal,
/// a piece of a net that joins nothing, or a Metal1 island under the M1.d area.
fn cuts(model: &Model, frame: &Frame, rules: &Rules, nets: &[usize]) -> Vec<String> {
    let mut found = Vec::new();
    let boundary = |inside: &BTreeSet<usize>, net: usize, adjacency: &Vec<Vec<usize>>| -> String {
        let outside: BTreeSet<usize> = inside
            .iter()
            .flat_map(|&element| adjacency[element].iter().copied())
            .filter(|other| !inside.contains(other) && model.candidates[*other].contains(&net))
            .collect();
        let terms: Vec<String> = outside.iter().map(|&other| format!("u{other}_{net}")).collect();
        or(&terms)
    };
    for (&net, groups) in &model.groups {
        let parts = components(model, nets, net, false);
        for part in &parts {
            let holds = |options: &Vec<usize>| options.iter().any(|element| part.contains(element));
            if groups.iter().all(holds) {
                continue;
            }
            if groups.iter().any(holds) {
                // leave the part by a neighbour, or choose another option for one of its terminals
                let mut others = Vec::new();
                for options in groups.iter().filter(|options| holds(options)) {
                    others.extend(
                        options
                            .iter()
                            .filter(|&&element| nets[element] != net + 1 && model.candidates[element].contains(&net))
                            .map(|&element| format!("u{element}_{net}")),
                    );
                }
                found.push(format!("(assert (or {} {}))", boundary(part, net, &model.adjacent), or(&others)));
            } else {
                // a piece with no terminal
                let all: Vec<String> = part.iter().map(|&element| format!("u{element}_{net}")).collect();
                found.push(format!("(assert (or (not {}) {}))", and(&all), boundary(part, net, &model.adjacent)));
            }
        }
        {
            for island in components(model, nets, net, true) {
                // Metal2 alone is no Metal1 island
                if island.iter().all(|&element| frame.items[element].rects(Layer::Metal1).next().is_none()) {
                    continue;
                }
                let rects: Vec<Rect> = island.iter().flat_map(|&element| frame.items[element].rects(Layer::Metal1).copied()).collect();
                if union_area(&rects) >= rules.metal1_area {
                    continue;
                }
                let all: Vec<String> = island.iter().map(|&element| format!("u{element}_{net}")).collect();
                found.push(format!("(assert (or (not {}) {}))", and(&all), boundary(&island, net, &model.adjacent_metal1)));
            }
        }
    }
    found
}

fn read_nets(problem: &Problem, frame: &Frame, values: &BTreeMap<String, String>) -> Result<Vec<usize>, String> {
    let mut nets = Vec::with_capacity(frame.items.len());
    for (element, item) in frame.items.iter().enumerate() {
        nets.push(match item.element {
            Element::Rail(Kind::Nmos) => problem.vss + 1,
            Element::Rail(Kind::Pmos) => problem.vdd + 1,
            _ => values
                .get(&format!("n{element}"))
                .and_then(|value| value.parse::<usize>().ok())
                .ok_or_else(|| format!("z3 gave no net for element {element}"))?,
        });
    }
    Ok(nets)
}

/// Routes one placement: connects, then shortens within the limits. A seed, the used elements
/// of an earlier routing as (element, net + 1), is tried first and kept if it still holds.
pub fn route(
    problem: &Problem,
    frame: &Frame,
    rules: &Rules,
    placement: &Placement,
    transcript: &Path,
    limits: Limits,
    seed: Option<&[[usize; 2]]>,
) -> Result<(Outcome, u64), String> {
    let model = model(problem, frame, rules, placement)?;
    let mut session = Session::start(transcript)?;
    session.send(&model.text)?;
    let names: Vec<String> = (0..frame.items.len())
        .filter(|&element| !matches!(frame.items[element].element, Element::Rail(_)))
        .map(|element| format!("n{element}"))
        .chain(["cost", "wire_length", "metal2_length"].map(String::from))
        .collect();
    let mut best: Option<Routing> = None;
    let mut spent = 0u64;
    // a seed from another frame or netlist names elements or nets this model does not have
    let fits = |seed: &&[[usize; 2]]| {
        !seed.is_empty()
            && seed.iter().all(|&[element, net]| element < frame.items.len() && net > 0 && model.candidates[element].contains(&(net - 1)))
    };
    if let Some(seed) = seed.filter(fits) {
        let fixed: Vec<String> = seed
            .iter()
            .filter(|&&[element, _]| !matches!(frame.items[element].element, Element::Rail(_)))
            .map(|&[element, net]| format!("u{element}_{}", net - 1))
            .collect();
        // exactly the seed: every other element stays unused, so the same routing comes back
        let seeded: BTreeSet<usize> = seed.iter().map(|&[element, _]| element).collect();
        let mut others: Vec<String> = (0..frame.items.len())
            .filter(|element| !seeded.contains(element) && !model.candidates[*element].is_empty())
            .filter(|&element| !matches!(frame.items[element].element, Element::Rail(_)))
            .map(|element| format!("(not used{element})"))
            .collect();
        others.extend(fixed);
        session.send(&format!("(push 1)\n(assert {})", and(&others)))?;
        let (answer, count) = session.check(limits.check.min(limits.budget))?;
        spent += count;
        if answer == Answer::Sat {
            let values = session.values(&names)?;
            let nets = read_nets(problem, frame, &values)?;
            if cuts(&model, frame, rules, &nets).is_empty() {
                let number = |name: &str| values.get(name).and_then(|value| value.parse::<i64>().ok()).unwrap_or(0);
                let routing = Routing { nets, cost: number("cost"), wire_length: number("wire_length"), metal2_length: number("metal2_length"), optimal: false };
                return Ok((Outcome::Routed(routing), spent));
            }
        }
        session.send("(pop 1)")?;
    }
    let mut rounds = 0;
    let mut tightened = 0;
    loop {
        if rounds >= limits.rounds || spent >= limits.budget {
            let reason = format!("count limit reached after {rounds} rounds");
            return Ok((best.map(Outcome::Routed).unwrap_or(Outcome::Undecided(reason)), spent));
        }
        rounds += 1;
        let (answer, count) = session.check(limits.check.min(limits.budget - spent))?;
        spent += count;
        match answer {
            Answer::Unsat => {
                return Ok(match best {
                    Some(mut routing) => {
                        routing.optimal = true;
                        (Outcome::Routed(routing), spent)
                    }
                    None => (Outcome::Unroutable, spent),
                })
            }
            Answer::Unknown(reason) => {
                return Ok((best.map(Outcome::Routed).unwrap_or(Outcome::Undecided(reason)), spent));
            }
            Answer::Sat => {}
        }
        let values = session.values(&names)?;
        let number = |name: &str| -> Result<i64, String> {
            values.get(name).and_then(|value| value.parse::<i64>().ok()).ok_or_else(|| format!("z3 gave no number for {name}"))
        };
        let nets = read_nets(problem, frame, &values)?;
        let found = cuts(&model, frame, rules, &nets);
        if !found.is_empty() {
            session.send(&found.join("\n"))?;
            continue;
        }
        let routing = Routing {
            nets,
            cost: number("cost")?,
            wire_length: number("wire_length")?,
            metal2_length: number("metal2_length")?,
            optimal: false,
        };
        session.send(&format!("(assert (< cost {}))", routing.cost))?;
        best = Some(routing);
        tightened += 1;
        if tightened > limits.tighten {
            return Ok((Outcome::Routed(best.unwrap()), spent));
        }
    }
}
