use std::collections::{BTreeMap, BTreeSet, VecDeque};
use std::fmt::Write;
use std::path::Path;

use crate::frame::{strap_contacts, Element, Frame, Item, Layer};
use crate::geom::{union_area, Rect};
use crate::ilp::{self, Linear};
use crate::netlist::Kind;
use crate::place::{self, Placement, Region};
use crate::negotiate;
use crate::refusal;
use crate::problem::Problem;
use crate::rules::Rules;
use crate::session::Session;
use crate::clause::{self, Atom, Constraint, Literal};
use crate::smt::{and, or, sum};
use crate::z3::Answer;

#[derive(Clone, Debug)]
pub struct Routing {
    /// Net of every element, plus one; 0 where unused.
    pub nets: Vec<usize>,
    pub cost: i64,
    pub wire_length: i64,
    pub metal2_length: i64,
    pub optimal: bool,
    /// CP-SAT started from a negotiated routing.
    pub hinted: bool,
}

#[derive(Clone, Debug)]
pub enum Outcome {
    Routed(Routing),
    /// The solver proved that no routing exists.
    Unroutable,
    /// No routing, found while the model was built, before any solver ran (`refusal::find`).
    Refused(String),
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
    pub rails: Vec<bool>,
    pub constraints: Vec<Constraint>,
    /// Weighted elements of the objective: (element, length, is Metal2).
    pub costs: Vec<(usize, i64, bool)>,
    /// Weight of Metal2 length against Metal1 length.
    pub total_wire: i64,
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

/// A gate contact keeps Cnt.e from every diffusion, and its poly keeps Gat.d.
fn clears_diffusion(item: &Item, activ: &[Rect], rules: &Rules) -> bool {
    let keeps = |layer: Layer, space: i64| item.rects(layer).all(|rect| activ.iter().all(|other| !rect.touches(other) && rect.distance(other) >= space as f64));
    keeps(Layer::Cont, rules.gate_contact_to_activ) && keeps(Layer::Poly, rules.poly_to_activ)
}

/// Whether any of these elements would take another net if a split column were added beyond
/// them: a jog track element clear of a gate net that no split column holds yet, or a rise
/// whose gate no split column holds. Other elements do not follow the split columns.
pub fn grows_with_splits(problem: &Problem, frame: &Frame, rules: &Rules, placement: &Placement, elements: &[usize]) -> Result<bool, String> {
    let placed = Placed::new(problem, frame, rules, placement)?;
    let gates: BTreeSet<usize> = problem.fets.iter().map(|fet| fet.gate).collect();
    Ok(elements.iter().any(|&element| {
        let item = &frame.items[element];
        match item.element {
            Element::Jog { .. } | Element::Step { .. } | Element::JogPad { .. } => gates.iter().any(|&net| !placed.jog_nets.contains(&net) && placed.jog_clear(item, net)),
            Element::Rise { column, .. } if !placed.splits.contains_key(&column) => placed.gates.get(&column).is_some_and(|gate| !placed.jog_nets.contains(gate)),
            _ => false,
        }
    }))
}

pub fn model(problem: &Problem, frame: &Frame, rules: &Rules, placement: &Placement) -> Result<Model, String> {
    let placed = Placed::new(problem, frame, rules, placement)?;
    let ports = problem.signal_ports();
    let mut candidates = placed.candidate_nets(&ports);
    let groups = placed.terminal_groups(&candidates, &ports);
    let routed: Vec<usize> = (0..problem.nets.len())
        .filter(|net| !placed.supplies.contains(net))
        .filter(|&net| groups.get(&net).map_or(0, Vec::len) > 1)
        .collect();
    open_wires(&frame.items, &mut candidates, &routed);
    let grouped: BTreeSet<usize> = groups.values().flatten().flatten().copied().collect();
    let choices = Choices::new(&frame.items, candidates);

    // The constraints are written in this order, which the model text and so the solver
    // counts of the recorded routings depend on.
    let mut constraints = Vec::new();
    choices.one_net(&mut constraints);
    choices.terminals(&groups, &mut constraints);
    let (mut adjacent, adjacent_metal1) = choices.geometry(rules, &mut constraints);
    choices.join_rises(&mut adjacent);
    choices.notches(&placed, &mut constraints);
    choices.pin_access(frame, &mut adjacent);
    choices.loose_wires(&grouped, &adjacent, &adjacent_metal1, &mut constraints);
    choices.terminal_joins(&groups, &routed, &adjacent, &adjacent_metal1, &mut constraints);
    choices.metal2_ends(frame, &mut constraints);

    // OBJECTIVE: Metal2 length first, then Metal1 length and missing contacts
    let costs = choices.costs();
    let total_wire: i64 = frame.items.iter().map(|item| item.cost).sum::<i64>() + 1;

    let groups = groups.into_iter().filter(|(net, _)| routed.contains(net)).collect();
    let header = format!("; {} routing at {} sites, placement {:?} {:?}", problem.cell, frame.sites, placement.slot, placement.flip);
    let Choices { candidates, rails, access, .. } = choices;
    let mut model = Model { text: String::new(), constraints, candidates, adjacent, adjacent_metal1, groups, access, rails, costs, total_wire };
    model.text = smt_model(&model, &header);
    Ok(model)
}

/// A placement with the shapes and the column facts that the routing model reads.
struct Placed<'a> {
    problem: &'a Problem,
    frame: &'a Frame,
    rules: &'a Rules,
    placement: &'a Placement,
    regions: Vec<Region>,
    gates: BTreeMap<usize, usize>,
    splits: BTreeMap<usize, [usize; 2]>,
    jog_nets: BTreeSet<usize>,
    used_columns: BTreeSet<usize>,
    supplies: [usize; 2],
    gate_poly: BTreeMap<usize, Rect>,
    poly: Vec<Rect>,
    activ: Vec<Rect>,
}

impl<'a> Placed<'a> {
    fn new(problem: &'a Problem, frame: &'a Frame, rules: &'a Rules, placement: &'a Placement) -> Result<Placed<'a>, String> {
        let regions = place::regions(problem, frame.columns, placement)?;
        let gates = place::gates(problem, placement)?;
        let splits = place::splits(problem, placement);
        let jog_nets = splits.values().flatten().copied().collect();
        let used_columns = placement.slot.iter().copied().collect();
        let gate_poly = place::gate_poly(problem, rules, frame, placement);
        let poly = gate_poly.values().copied().collect();
        let activ = place::device_activ(problem, rules, frame, placement).into_values().collect();
        Ok(Placed {
            problem,
            frame,
            rules,
            placement,
            regions,
            gates,
            splits,
            jog_nets,
            used_columns,
            supplies: [problem.vss, problem.vdd],
            gate_poly,
            poly,
            activ,
        })
    }

    fn holds(&self, column: usize, kind: Kind) -> bool {
        self.problem.fets.iter().enumerate().any(|(device, fet)| fet.kind == kind && self.placement.slot[device] == column)
    }

    fn region_at(&self, column: usize, kind: Kind) -> Option<&Region> {
        self.regions.iter().find(|region| region.column == column && region.kind == kind && region.contacted)
    }

    /// Whether the item's poly keeps Gat.b from the gates of the devices picked out.
    fn keeps_gat_b(&self, item: &Item, other: &dyn Fn(usize) -> bool) -> bool {
        item.rects(Layer::Poly).all(|rect| {
            self.gate_poly
                .iter()
                .filter(|(&device, _)| other(device))
                .all(|(_, gate)| !rect.touches(gate) && rect.distance(gate) >= self.rules.poly_space as f64)
        })
    }

    /// A pad's poly keeps Gat.b from the gates of every other column, and in a split column
    /// from the gate of the other net.
    fn clears_gates(&self, item: &Item, column: usize, net: usize) -> bool {
        self.keeps_gat_b(item, &|device| self.placement.slot[device] != column || self.problem.fets[device].gate != net)
    }

    /// A jog keeps Gat.b from the gate poly of every other net, and Gat.d from diffusion. Gat.d
    /// and Cnt.c keep it Cnt.f from the diffusion contacts too.
    fn jog_clear(&self, item: &Item, net: usize) -> bool {
        clears_diffusion(item, &self.activ, self.rules) && self.keeps_gat_b(item, &|device| self.problem.fets[device].gate != net)
    }

    /// A strap holds a contact over the region's narrowest diffusion, kept Cnt.f from every
    /// gate. Supply diffusion takes a run that goes on to its rail.
    fn offered(&self, column: usize, kind: Kind, low: usize, high: usize) -> bool {
        let (problem, frame, rules) = (self.problem, self.frame, self.rules);
        let Some(region) = self.region_at(column, kind) else { return false };
        if self.supplies.contains(&region.net) && !frame.reaches_rail(Element::Strap { column, kind, low, high }) {
            return false;
        }
        let narrow = region.devices.iter().map(|&device| problem.fets[device].width).min().unwrap();
        let contacts = strap_contacts(rules, frame.diffusion_x(column), frame.strap_span(kind, low, high), frame.diffusion(kind, narrow));
        !contacts.is_empty() && contacts.iter().all(|contact| self.poly.iter().all(|gate| !contact.touches(gate) && contact.distance(gate) >= rules.contact_to_gate as f64))
    }

    /// The gate net that a pad may carry, if any.
    fn pad_nets(&self, item: &Item, column: usize, shift: i8, level: i8) -> Vec<usize> {
        // a pad on the diffusion column needs the gate column beyond it empty
        let beyond = match shift {
            -2 => column.checked_sub(1).map_or(false, |next| self.used_columns.contains(&next)),
            2 => self.used_columns.contains(&(column + 1)),
            _ => false,
        };
        // a pad off the gate row sits on the gate line of its own strip, clear of all diffusion
        let strip = match level {
            -1 => Some(Kind::Nmos),
            1 => Some(Kind::Pmos),
            _ => None,
        };
        let on_line = strip.map_or(true, |kind| self.holds(column, kind));
        // a split column takes pads beside the gate row alone, each on its own gate
        let gate = match (self.splits.get(&column), level) {
            (Some(pair), -1) => Some(pair[0]),
            (Some(pair), 1) => Some(pair[1]),
            (Some(_), _) => None,
            (None, _) => self.gates.get(&column).copied(),
        };
        match gate {
            Some(gate) if !beyond && on_line && (level == 0 || clears_diffusion(item, &self.activ, self.rules)) && self.clears_gates(item, column, gate) => vec![gate],
            _ => vec![],
        }
    }

    /// Nets that each element may carry, before the wires are opened to the routed nets.
    fn candidate_nets(&self, ports: &[usize]) -> Vec<Vec<usize>> {
        let problem = self.problem;
        self.frame
            .items
            .iter()
            .map(|item| match item.element {
                Element::Rail(Kind::Nmos) => vec![problem.vss],
                Element::Rail(Kind::Pmos) => vec![problem.vdd],
                Element::Tie { column, kind } => match self.region_at(column, kind) {
                    Some(region) if self.supplies.contains(&region.net) => vec![region.net],
                    _ => vec![],
                },
                Element::Strap { column, kind, low, high } if self.offered(column, kind, low, high) => vec![self.region_at(column, kind).unwrap().net],
                Element::Strap { .. } => vec![],
                Element::Pad { column, shift, level } => self.pad_nets(item, column, shift, level),
                Element::Jog { .. } | Element::Step { .. } | Element::JogPad { .. } => self.jog_nets.iter().copied().filter(|&net| self.jog_clear(item, net)).collect(),
                Element::Rise { column, kind } => match (self.splits.get(&column), self.gates.get(&column)) {
                    (Some(pair), _) => vec![pair[if kind == Kind::Nmos { 0 } else { 1 }]],
                    (None, Some(&gate)) if self.jog_nets.contains(&gate) && self.holds(column, kind) => vec![gate],
                    _ => vec![],
                },
                Element::Access { .. } => ports.to_vec(),
                _ => Vec::new(),
            })
            .collect()
    }

    /// The offered straps of each contacted region, the pads of each gate column, the pad or
    /// rise of each gate of a split column, and the block's access points of each signal pin.
    fn terminal_groups(&self, candidates: &[Vec<usize>], ports: &[usize]) -> BTreeMap<usize, Vec<Vec<usize>>> {
        let items = &self.frame.items;
        let count = items.len();
        let mut groups: BTreeMap<usize, Vec<Vec<usize>>> = BTreeMap::new();
        for region in self.regions.iter().filter(|region| region.contacted) {
            let options: Vec<usize> = (0..count)
                .filter(|&element| matches!(items[element].element, Element::Strap { column, kind, .. } if column == region.column && kind == region.kind))
                .filter(|&element| !candidates[element].is_empty())
                .collect();
            groups.entry(region.net).or_default().push(options);
        }
        for (&column, &gate) in &self.gates {
            let options: Vec<usize> = (0..count)
                .filter(|&element| matches!(items[element].element, Element::Pad { column: at, .. } if at == column))
                .filter(|&element| !candidates[element].is_empty())
                .collect();
            groups.entry(gate).or_default().push(options);
        }
        for (&column, pair) in &self.splits {
            for &gate in pair {
                let options: Vec<usize> = (0..count)
                    .filter(|&element| matches!(items[element].element, Element::Pad { column: at, .. } | Element::Rise { column: at, .. } if at == column))
                    .filter(|&element| candidates[element].contains(&gate))
                    .collect();
                groups.entry(gate).or_default().push(options);
            }
        }
        for &net in ports {
            let options: Vec<usize> = (0..count).filter(|&element| matches!(items[element].element, Element::Access { .. })).collect();
            groups.entry(net).or_default().push(options);
        }
        groups
    }
}

/// Wires may carry every routed net, and jogs keep only the routed ones.
fn open_wires(items: &[Item], candidates: &mut [Vec<usize>], routed: &[usize]) {
    for (element, item) in items.iter().enumerate() {
        if matches!(item.element, Element::Row { .. } | Element::Column { .. } | Element::Via { .. } | Element::Jumper { .. } | Element::Span { .. }) {
            candidates[element] = routed.to_vec();
        }
        if matches!(item.element, Element::Jog { .. } | Element::Step { .. } | Element::JogPad { .. } | Element::Rise { .. }) {
            candidates[element].retain(|net| routed.contains(net));
        }
    }
}

/// Net choices of every element, and the literals that the constraints are written in.
struct Choices<'a> {
    items: &'a [Item],
    candidates: Vec<Vec<usize>>,
    rails: Vec<bool>,
    /// Via room reserved for pins.
    access: Vec<bool>,
}

/// Shapes of two elements that touch or come closer than their spacing.
#[derive(Default)]
struct Contact {
    touching: bool,
    touching_metal1: bool,
    /// Contacts that overlap without matching would merge into a bar.
    bar: bool,
    gaps: Vec<(Layer, Rect)>,
}

impl<'a> Choices<'a> {
    fn new(items: &'a [Item], candidates: Vec<Vec<usize>>) -> Choices<'a> {
        let rails = items.iter().map(|item| matches!(item.element, Element::Rail(_))).collect();
        let access = items.iter().map(|item| matches!(item.element, Element::Access { .. })).collect();
        Choices { items, candidates, rails, access }
    }

    fn count(&self) -> usize {
        self.items.len()
    }

    /// The element carries the net.
    fn carries(&self, element: usize, net: usize) -> Literal {
        if !self.candidates[element].contains(&net) {
            Literal::False
        } else if self.rails[element] {
            Literal::True
        } else {
            Literal::Is(Atom::Carries(element, net), true)
        }
    }

    fn used(&self, element: usize) -> Literal {
        if self.rails[element] {
            Literal::True
        } else {
            Literal::Is(Atom::Used(element), true)
        }
    }

    fn live(&self, element: usize) -> bool {
        !self.candidates[element].is_empty()
    }

    // ONE NET an element
    fn one_net(&self, constraints: &mut Vec<Constraint>) {
        for element in 0..self.count() {
            if !self.rails[element] && self.candidates[element].len() > 1 {
                constraints.push(Constraint::AtMostOne(self.candidates[element].iter().map(|&net| self.carries(element, net)).collect()));
            }
        }
    }

    /// One option of each terminal group; supply diffusion is tied to its rail.
    fn terminals(&self, groups: &BTreeMap<usize, Vec<Vec<usize>>>, constraints: &mut Vec<Constraint>) {
        for (&net, list) in groups {
            for options in list {
                let names: Vec<Literal> = options.iter().map(|&element| self.carries(element, net)).collect();
                constraints.push(Constraint::Clause(names.clone()));
                if names.len() > 1 {
                    constraints.push(Constraint::AtMostOne(names));
                }
            }
        }
        for (element, item) in self.items.iter().enumerate() {
            if matches!(item.element, Element::Tie { .. }) && !self.candidates[element].is_empty() {
                constraints.push(Constraint::Clause(vec![self.used(element)]));
            }
        }
    }

    fn contact(&self, rules: &Rules, first: usize, second: usize) -> Contact {
        let mut found = Contact::default();
        for layer in [Layer::Poly, Layer::Cont, Layer::Metal1, Layer::Via1, Layer::Metal2] {
            for a in self.items[first].rects(layer) {
                for b in self.items[second].rects(layer) {
                    found.bar |= layer == Layer::Cont && a.touches(b) && a != b;
                    if a.touches(b) {
                        found.touching = true;
                        found.touching_metal1 |= layer == Layer::Metal1;
                    } else if a.distance(b) < space(rules, layer) as f64 {
                        found.gaps.push((layer, a.gap(b)));
                    }
                }
            }
        }
        found
    }

    /// Geometry between every pair of elements, and the pairs that touch: by any conducting
    /// layer, and by Metal1 alone.
    fn geometry(&self, rules: &Rules, constraints: &mut Vec<Constraint>) -> (Vec<Vec<usize>>, Vec<Vec<usize>>) {
        let (items, candidates, count) = (self.items, &self.candidates, self.count());
        let mut adjacent: Vec<Vec<usize>> = vec![Vec::new(); count];
        let mut adjacent_metal1: Vec<Vec<usize>> = vec![Vec::new(); count];
        for first in 0..count {
            if !self.live(first) {
                continue;
            }
            for second in first + 1..count {
                if !self.live(second) || (self.rails[first] && self.rails[second]) {
                    continue;
                }
                let Contact { touching, touching_metal1, bar, gaps } = self.contact(rules, first, second);
                let both = [self.used(first), self.used(second)];
                let shared: Vec<usize> = candidates[first].iter().copied().filter(|net| candidates[second].contains(net)).collect();
                // shapes that touch, or come closer than their spacing, carry one net
                if bar || ((touching || !gaps.is_empty()) && shared.is_empty()) {
                    constraints.push(Constraint::Clause(vec![both[0].not(), both[1].not()]));
                } else if touching || !gaps.is_empty() {
                    for &net in &candidates[first] {
                        constraints.push(Constraint::Clause(vec![self.carries(first, net).not(), self.used(second).not(), self.carries(second, net)]));
                    }
                    for &net in &candidates[second] {
                        if !candidates[first].contains(&net) {
                            constraints.push(Constraint::Clause(vec![self.carries(second, net).not(), self.used(first).not()]));
                        }
                    }
                }
                if touching && !shared.is_empty() && !self.access[first] && !self.access[second] {
                    adjacent[first].push(second);
                    adjacent[second].push(first);
                    if touching_metal1 {
                        adjacent_metal1[first].push(second);
                        adjacent_metal1[second].push(first);
                    }
                }
                // a gap under the spacing rule must be filled by a third shape of the same net
                for (layer, gap) in gaps {
                    if shared.is_empty() {
                        break;
                    }
                    let bridges: Vec<usize> = (0..count)
                        .filter(|&other| other != first && other != second && !self.access[other] && self.live(other))
                        .filter(|&other| items[other].rects(layer).any(|rect| rect.contains_rect(&gap)))
                        .collect();
                    for &net in &shared {
                        let mut clause = vec![self.carries(first, net).not(), self.carries(second, net).not()];
                        clause.extend(bridges.iter().map(|&bridge| self.carries(bridge, net)));
                        constraints.push(Constraint::Clause(clause));
                    }
                }
            }
        }
        (adjacent, adjacent_metal1)
    }

    /// Rises join the pads of their column through its gate line.
    fn join_rises(&self, adjacent: &mut [Vec<usize>]) {
        let (items, candidates) = (self.items, &self.candidates);
        for rise in 0..self.count() {
            let Element::Rise { column, .. } = items[rise].element else { continue };
            for pad in 0..self.count() {
                let same_column = matches!(items[pad].element, Element::Pad { column: at, .. } if at == column);
                if same_column && candidates[rise].iter().any(|net| candidates[pad].contains(net)) && !adjacent[rise].contains(&pad) {
                    adjacent[rise].push(pad);
                    adjacent[pad].push(rise);
                }
            }
        }
    }

    /// A jog nearer than Gat.b to a gate of its own net that it does not touch needs a jog of
    /// the net that fills the gap.
    fn notches(&self, placed: &Placed, constraints: &mut Vec<Constraint>) {
        let items = self.items;
        for element in 0..self.count() {
            if !matches!(items[element].element, Element::Jog { .. } | Element::Step { .. } | Element::JogPad { .. }) {
                continue;
            }
            for &net in &self.candidates[element] {
                for rect in items[element].rects(Layer::Poly) {
                    for (_, gate) in placed.gate_poly.iter().filter(|(&device, _)| placed.problem.fets[device].gate == net) {
                        if rect.touches(gate) || rect.distance(gate) >= placed.rules.poly_space as f64 {
                            continue;
                        }
                        let gap = rect.gap(gate);
                        let mut clause = vec![self.carries(element, net).not()];
                        clause.extend(
                            (0..self.count())
                                .filter(|&other| other != element && items[other].rects(Layer::Poly).any(|fill| fill.contains_rect(&gap)))
                                .map(|other| self.carries(other, net)),
                        );
                        constraints.push(Constraint::Clause(clause));
                    }
                }
            }
        }
    }

    /// An access point joins its net through the Metal1 that covers the point, so the flow
    /// and the cuts reach the pin like any other terminal.
    fn pin_access(&self, frame: &Frame, adjacent: &mut [Vec<usize>]) {
        let (items, candidates) = (self.items, &self.candidates);
        for element in 0..self.count() {
            if let Element::Access { track, row, .. } = items[element].element {
                let (x, y) = (frame.tracks[track], frame.rows[row]);
                for holder in 0..self.count() {
                    if self.access[holder] || self.rails[holder] || !self.live(holder) || candidates[holder].iter().all(|net| !candidates[element].contains(net)) {
                        continue;
                    }
                    if items[holder].rects(Layer::Metal1).any(|rect| rect.contains_point(x, y)) {
                        adjacent[element].push(holder);
                        adjacent[holder].push(element);
                    }
                }
            }
        }
    }

    /// No loose wire: a used wire touches two shapes of its net, or one terminal (a stub that
    /// grows a pad or reaches a pin). A via lands on Metal1 of its net.
    fn loose_wires(&self, grouped: &BTreeSet<usize>, adjacent: &[Vec<usize>], adjacent_metal1: &[Vec<usize>], constraints: &mut Vec<Constraint>) {
        let terminal: Vec<bool> = self
            .items
            .iter()
            .enumerate()
            .map(|(element, item)| matches!(item.element, Element::Strap { .. } | Element::Pad { .. } | Element::Access { .. }) || grouped.contains(&element))
            .collect();
        for (element, item) in self.items.iter().enumerate() {
            let wire = matches!(item.element, Element::Row { .. } | Element::Column { .. } | Element::Via { .. } | Element::Jumper { .. } | Element::Span { .. })
                || matches!(item.element, Element::Jog { .. } | Element::Step { .. } | Element::JogPad { .. })
                || (matches!(item.element, Element::Rise { .. }) && !grouped.contains(&element));
            if !wire {
                continue;
            }
            for &net in &self.candidates[element] {
                let near: Vec<(Literal, i64)> = adjacent[element]
                    .iter()
                    .filter(|&&other| self.candidates[other].contains(&net))
                    .map(|&other| (self.carries(other, net), if terminal[other] { 2 } else { 1 }))
                    .collect();
                constraints.push(Constraint::Loose { wire: self.carries(element, net), near });
                if matches!(item.element, Element::Via { .. }) {
                    let mut landing = vec![self.carries(element, net).not()];
                    landing.extend(adjacent_metal1[element].iter().map(|&other| self.carries(other, net)));
                    constraints.push(Constraint::Clause(landing));
                }
            }
        }
    }

    /// Terminals of a net with more than one touch another shape of the net, and a strap or
    /// pad under M1.d alone is joined by Metal1 of its own net.
    fn terminal_joins(
        &self,
        groups: &BTreeMap<usize, Vec<Vec<usize>>>,
        routed: &[usize],
        adjacent: &[Vec<usize>],
        adjacent_metal1: &[Vec<usize>],
        constraints: &mut Vec<Constraint>,
    ) {
        for options in model_groups_routed(groups, routed) {
            for &element in options {
                for &net in &self.candidates[element] {
                    let mut neighbours = vec![self.carries(element, net).not()];
                    neighbours.extend(adjacent[element].iter().map(|&other| self.carries(other, net)));
                    constraints.push(Constraint::Clause(neighbours));
                }
            }
        }
        for options in model_groups_routed(groups, routed) {
            let small = |element: &&usize| !self.items[**element].big && !self.access[**element] && self.items[**element].rects(Layer::Metal1).next().is_some();
            for &element in options.iter().filter(small) {
                for &net in &self.candidates[element] {
                    let mut neighbours = vec![self.carries(element, net).not()];
                    neighbours.extend(adjacent_metal1[element].iter().map(|&other| self.carries(other, net)));
                    constraints.push(Constraint::Clause(neighbours));
                }
            }
        }
    }

    /// Metal2 runs end on vias or go on, and vias carry a run.
    fn metal2_ends(&self, frame: &Frame, constraints: &mut Vec<Constraint>) {
        let node = |lane: usize, row: usize| -> Vec<usize> {
            let mut found: Vec<usize> = Vec::new();
            found.extend(frame.find(Element::Via { lane, row }));
            found.extend(row.checked_sub(1).and_then(|below| frame.find(Element::Jumper { lane, row: below })));
            found.extend(frame.find(Element::Jumper { lane, row }));
            found.extend(lane.checked_sub(1).and_then(|left| frame.find(Element::Span { lane: left, row })));
            found.extend(frame.find(Element::Span { lane, row }));
            found
        };
        for (element, item) in self.items.iter().enumerate() {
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
                    .filter(|&other| other != element && !(is_via && matches!(self.items[other].element, Element::Via { .. })))
                    .collect();
                for &net in &self.candidates[element] {
                    let mut options = vec![self.carries(element, net).not()];
                    options.extend(list.iter().map(|&end| self.carries(end, net)));
                    constraints.push(Constraint::Clause(options));
                }
            }
        }
    }

    /// Weighted elements of the objective: (element, length, is Metal2).
    fn costs(&self) -> Vec<(usize, i64, bool)> {
        let items = self.items;
        (0..self.count())
            .filter(|&element| !self.rails[element] && self.live(element) && items[element].cost > 0)
            .map(|element| (element, items[element].cost, matches!(items[element].element, Element::Jumper { .. } | Element::Span { .. })))
            .collect()
    }
}

/// The SMT-LIB2 text of a routing model.
fn smt_model(model: &Model, header: &str) -> String {
    let mut out = String::new();
    writeln!(out, "{header}").unwrap();
    writeln!(out, "(set-option :produce-models true)").unwrap();
    writeln!(out, "(set-logic QF_LIA)").unwrap();
    for (element, candidates) in model.candidates.iter().enumerate() {
        if model.rails[element] {
            continue;
        }
        let names: Vec<String> = candidates.iter().map(|&net| format!("u{element}_{net}")).collect();
        for name in &names {
            writeln!(out, "(declare-const {name} Bool)").unwrap();
        }
        writeln!(out, "(define-fun used{element} () Bool {})", or(&names)).unwrap();
        let mut value = "0".to_string();
        for &net in candidates.iter().rev() {
            value = format!("(ite u{element}_{net} {} {value})", net + 1);
        }
        writeln!(out, "(define-fun n{element} () Int {value})").unwrap();
    }
    for constraint in &model.constraints {
        writeln!(out, "{}", clause::smt_text(constraint)).unwrap();
    }
    let length_of = |metal2: bool| -> Vec<String> {
        model.costs.iter().filter(|cost| cost.2 == metal2).map(|&(element, cost, _)| format!("(ite used{element} {cost} 0)")).collect()
    };
    writeln!(out, "(define-fun metal2_length () Int {})", sum(&length_of(true))).unwrap();
    writeln!(out, "(define-fun wire_length () Int {})", sum(&length_of(false))).unwrap();
    writeln!(out, "(define-fun cost () Int (+ (* {} metal2_length) wire_length))", model.total_wire).unwrap();
    out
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
fn cuts(model: &Model, frame: &Frame, rules: &Rules, nets: &[usize]) -> Vec<Constraint> {
    let mut found = Vec::new();
    let carries = |element: usize, net: usize| Literal::Is(Atom::Carries(element, net), true);
    let boundary = |inside: &BTreeSet<usize>, net: usize, adjacency: &Vec<Vec<usize>>| -> Vec<Literal> {
        let outside: BTreeSet<usize> = inside
            .iter()
            .flat_map(|&element| adjacency[element].iter().copied())
            .filter(|other| !inside.contains(other) && model.candidates[*other].contains(&net))
            .collect();
        outside.iter().map(|&other| carries(other, net)).collect()
    };
    for (&net, groups) in &model.groups {
        let parts = components(model, nets, net, false);
        for part in &parts {
            let holds = |options: &Vec<usize>| options.iter().any(|element| part.contains(element));
            if groups.iter().all(holds) {
                continue;
            }
            let mut clause = boundary(part, net, &model.adjacent);
            if groups.iter().any(holds) {
                // leave the part by a neighbour, or choose another option for one of its terminals
                for options in groups.iter().filter(|options| holds(options)) {
                    clause.extend(
                        options
                            .iter()
                            .filter(|&&element| nets[element] != net + 1 && model.candidates[element].contains(&net))
                            .map(|&element| carries(element, net)),
                    );
                }
            } else {
                // a piece with no terminal
                clause.extend(part.iter().map(|&element| carries(element, net).not()));
            }
            found.push(Constraint::Clause(clause));
        }
        for island in components(model, nets, net, true) {
            // Metal2 alone is no Metal1 island
            if island.iter().all(|&element| frame.items[element].rects(Layer::Metal1).next().is_none()) {
                continue;
            }
            let rects: Vec<Rect> = island.iter().flat_map(|&element| frame.items[element].rects(Layer::Metal1).copied()).collect();
            if union_area(&rects) >= rules.metal1_area {
                continue;
            }
            let mut clause = boundary(&island, net, &model.adjacent_metal1);
            clause.extend(island.iter().map(|&element| carries(element, net).not()));
            found.push(Constraint::Clause(clause));
        }
    }
    found
}

fn cut_text(found: &[Constraint]) -> String {
    found.iter().map(clause::smt_text).collect::<Vec<_>>().join("\n")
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

/// Outcome of checking a recorded routing.
#[derive(Clone, Debug)]
pub enum Replay {
    Accepted(Routing),
    Refused(String),
    Undecided(String),
}

/// Checks a recorded routing, the used elements as (element, net + 1), in one query that
/// fixes every element: those not recorded stay unused.
pub fn replay(
    problem: &Problem,
    frame: &Frame,
    rules: &Rules,
    placement: &Placement,
    routing: &[[usize; 2]],
    transcript: &Path,
    limit: u64,
) -> Result<(Replay, u64), String> {
    let model = match model(problem, frame, rules, placement) {
        Ok(model) => model,
        Err(reason) => return Ok((Replay::Refused(format!("the recorded placement does not fit: {reason}")), 0)),
    };
    for &[element, net] in routing {
        if element >= frame.items.len() || net == 0 || net > problem.nets.len() {
            return Ok((Replay::Refused(format!("element {element} or net {net} is out of range")), 0));
        }
        if !model.candidates[element].contains(&(net - 1)) {
            let name = &problem.nets[net - 1];
            return Ok((Replay::Refused(format!("{} cannot carry net {name} in this frame and placement", frame.items[element].element)), 0));
        }
    }
    let mut session = Session::start(transcript)?;
    session.send(&model.text)?;
    let recorded: BTreeSet<usize> = routing.iter().map(|&[element, _]| element).collect();
    let mut fixed: Vec<String> = routing
        .iter()
        .filter(|&&[element, _]| !matches!(frame.items[element].element, Element::Rail(_)))
        .map(|&[element, net]| format!("u{element}_{}", net - 1))
        .collect();
    fixed.extend(
        (0..frame.items.len())
            .filter(|element| !recorded.contains(element) && !model.candidates[*element].is_empty())
            .filter(|&element| !matches!(frame.items[element].element, Element::Rail(_)))
            .map(|element| format!("(not used{element})")),
    );
    session.send(&format!("(assert {})", and(&fixed)))?;
    let (answer, count) = session.check(limit)?;
    match answer {
        Answer::Unsat => return Ok((Replay::Refused("the model refuses the recorded routing".into()), count)),
        Answer::Unknown(reason) => return Ok((Replay::Undecided(reason), count)),
        Answer::Sat => {}
    }
    let names: Vec<String> = (0..frame.items.len())
        .filter(|&element| !matches!(frame.items[element].element, Element::Rail(_)))
        .map(|element| format!("n{element}"))
        .collect();
    let values = session.values(&names)?;
    let nets = read_nets(problem, frame, &values)?;
    let found = cuts(&model, frame, rules, &nets);
    if !found.is_empty() {
        return Ok((Replay::Refused(format!("the recorded routing leaves {} net pieces apart or under M1.d", found.len())), count));
    }
    let (wire_length, metal2_length) = lengths(&model, &nets);
    let cost = model.total_wire * metal2_length + wire_length;
    Ok((Replay::Accepted(Routing { nets, cost, wire_length, metal2_length, optimal: false, hinted: false }), count))
}

/// Routes one placement with z3: connects, adding cuts while it answers, then shortens within the limits.
pub fn route(problem: &Problem, frame: &Frame, rules: &Rules, placement: &Placement, transcript: &Path, limits: Limits) -> Result<(Outcome, u64), String> {
    route_from(problem, frame, rules, placement, transcript, limits, None)
}

/// `route` with the negotiation done already, and booked, where one is given.
pub fn route_from(problem: &Problem, frame: &Frame, rules: &Rules, placement: &Placement, transcript: &Path, limits: Limits, given: Option<&negotiate::Negotiated>) -> Result<(Outcome, u64), String> {
    let model = model(problem, frame, rules, placement)?;
    if let Some(refusal) = refusal::find(&model, problem, frame) {
        return Ok((Outcome::Refused(refusal.reason), 0));
    }
    let mut session = Session::start(transcript)?;
    session.send(&model.text)?;
    let names: Vec<String> = (0..frame.items.len())
        .filter(|&element| !matches!(frame.items[element].element, Element::Rail(_)))
        .map(|element| format!("n{element}"))
        .chain(["cost", "wire_length", "metal2_length"].map(String::from))
        .collect();
    // a negotiated routing, where one is found, is the assumption of the first check; the
    // negotiation is booked within the budget at the search's rate
    let negotiated = given.cloned().unwrap_or_else(|| negotiate::negotiate(&model, negotiate::ROUNDS));
    let booked = if given.is_some() { 0 } else { negotiated.count().saturating_mul(crate::solve::Z3_PER_UNIT).min(limits.budget) };
    let mut assume = negotiated.routed();
    if assume {
        session.send(&hint_text(&model, &negotiated))?;
    }
    let mut best: Option<Routing> = None;
    let mut spent = booked;
    let mut rounds = 0;
    let mut tightened = 0;
    loop {
        if rounds >= limits.rounds || spent >= limits.budget {
            let reason = format!("count limit reached after {rounds} rounds");
            return Ok((best.map(Outcome::Routed).unwrap_or(Outcome::Undecided(reason)), spent));
        }
        rounds += 1;
        let check = limits.check.min(limits.budget - spent);
        let hinted = std::mem::take(&mut assume);
        let (answer, count) = if hinted { session.check_assuming(check, "hint")? } else { session.check(check)? };
        // the negotiated routing refused, or not decided: the model without it
        if hinted && answer != Answer::Sat {
            spent += count;
            continue;
        }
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
            session.send(&cut_text(&found))?;
            continue;
        }
        let routing = Routing {
            nets,
            cost: number("cost")?,
            wire_length: number("wire_length")?,
            metal2_length: number("metal2_length")?,
            optimal: false,
            hinted: hinted || best.as_ref().is_some_and(|best| best.hinted),
        };
        session.send(&format!("(assert (< cost {}))", routing.cost))?;
        best = Some(routing);
        tightened += 1;
        if tightened > limits.tighten {
            return Ok((Outcome::Routed(best.unwrap()), spent));
        }
    }
}

/// A literal `hint` that holds every element of the model to its net in a negotiated routing.
fn hint_text(model: &Model, negotiated: &negotiate::Negotiated) -> String {
    let carried = negotiated.carried(model.candidates.len());
    let mut terms = Vec::new();
    for (element, candidates) in model.candidates.iter().enumerate() {
        if model.rails[element] {
            continue;
        }
        for &net in candidates {
            let name = format!("u{element}_{net}");
            terms.push(if carried[element].contains(&net) { name } else { format!("(not {name})") });
        }
    }
    format!("(declare-const hint Bool)\n(assert (=> hint {}))", and(&terms))
}

/// Routing rows for CP-SAT: every constraint, a single-commodity flow over the elements of each
/// net from its first terminal to the others, and the objective. A piece of wire that joins no
/// terminal is not ruled out by the flow; the cuts catch one in an answer.
pub fn ilp_model(model: &Model, extra: &[Constraint]) -> ilp::Model {
    let mut rows = ilp::Model::default();
    let mut index: BTreeMap<(usize, usize), usize> = BTreeMap::new();
    let mut by_element: Vec<Vec<usize>> = vec![Vec::new(); model.candidates.len()];
    for (element, candidates) in model.candidates.iter().enumerate() {
        if model.rails[element] {
            continue;
        }
        for &net in candidates {
            let variable = rows.binary(&format!("u{element}_{net}"));
            index.insert((element, net), variable);
            by_element[element].push(variable);
        }
    }
    let carries = |element: usize, net: usize| index.get(&(element, net)).copied();
    let used = |element: usize| if model.rails[element] { Err(()) } else { Ok(by_element[element].clone()) };
    let encoding = clause::Encoding { carries: &carries, used: &used };
    for constraint in model.constraints.iter().chain(extra) {
        clause::rows(&mut rows, &encoding, constraint);
    }

    // FLOW: one unit from the first terminal group of each net to every other group
    for (&net, groups) in &model.groups {
        if groups.len() < 2 {
            continue;
        }
        let nodes: Vec<usize> = (0..model.candidates.len())
            .filter(|&element| !model.rails[element] && carries(element, net).is_some())
            .collect();
        let capacity = groups.len() as i64 - 1;
        let mut balance: BTreeMap<usize, Linear> = nodes.iter().map(|&element| (element, Linear::default())).collect();
        for &first in &nodes {
            for &second in &model.adjacent[first] {
                if !balance.contains_key(&second) {
                    continue;
                }
                let flow = rows.variable(&format!("f{first}_{second}_{net}"), 0, capacity);
                for end in [first, second] {
                    rows.at_most(Linear::var(flow).plus(&Linear::var(carries(end, net).unwrap()), -capacity), 0);
                }
                balance.get_mut(&first).unwrap().add(&Linear::var(flow), -1);
                balance.get_mut(&second).unwrap().add(&Linear::var(flow), 1);
            }
        }
        for (index, options) in groups.iter().enumerate() {
            for &element in options {
                let Some(entry) = balance.get_mut(&element) else { continue };
                let chosen = Linear::var(carries(element, net).unwrap());
                if index == 0 {
                    entry.add(&chosen, capacity);
                } else {
                    entry.add(&chosen, -1);
                }
            }
        }
        for (_, value) in balance {
            rows.equal(value, 0);
        }
    }

    // OBJECTIVE, Metal2 length first, in units of the costs' common divisor so that CP-SAT
    // keeps it integral
    let gcd = |mut a: i64, mut b: i64| {
        while b != 0 {
            (a, b) = (b, a % b);
        }
        a
    };
    let unit = model.costs.iter().fold(0, |unit, cost| gcd(unit, cost.1)).max(1);
    let weight = model.costs.iter().filter(|cost| !cost.2).map(|cost| cost.1 / unit).sum::<i64>() + 1;
    for &(element, cost, metal2) in &model.costs {
        let value = if metal2 { cost / unit * weight } else { cost / unit };
        for &variable in &by_element[element] {
            rows.objective.push((variable, value));
        }
    }
    rows
}

/// CP-SAT's count with a negotiated routing as its hint, to shorten the wire from it.
pub const HINTED_LIMIT: u64 = 20_000;

/// Every variable of the ILP form from a negotiated routing: each element's net, and on the
/// tree of each routed net, from the element it takes in its first group, the flow to the
/// groups beyond each element. None where the answer breaks a row of the form.
pub fn hint_values(model: &Model, rows: &ilp::Model, negotiated: &negotiate::Negotiated) -> Option<Vec<i64>> {
    let mut values = vec![0i64; rows.variables.len()];
    for (&net, tree) in &negotiated.trees {
        for &element in tree {
            if let Some(variable) = rows.index(&format!("u{element}_{net}")) {
                values[variable] = 1;
            }
        }
    }
    for (&net, groups) in &model.groups {
        if groups.len() < 2 {
            continue;
        }
        let (tree, chosen) = (negotiated.trees.get(&net)?, negotiated.chosen.get(&net)?);
        let on_tree: BTreeSet<usize> = tree.iter().copied().collect();
        // parents from the first group's element, then flows from the leaves in
        let root = chosen[0];
        let mut parent: BTreeMap<usize, usize> = BTreeMap::new();
        let mut order = vec![root];
        let mut seen: BTreeSet<usize> = [root].into_iter().collect();
        let mut next = 0;
        while next < order.len() {
            let element = order[next];
            next += 1;
            for &other in &model.adjacent[element] {
                if on_tree.contains(&other) && seen.insert(other) {
                    parent.insert(other, element);
                    order.push(other);
                }
            }
        }
        let mut below: BTreeMap<usize, i64> = chosen[1..].iter().map(|&element| (element, 1)).collect();
        for &element in order.iter().rev() {
            let Some(&up) = parent.get(&element) else { continue };
            let flow = below.get(&element).copied().unwrap_or(0);
            if flow > 0 {
                values[rows.index(&format!("f{up}_{element}_{net}"))?] = flow;
                *below.entry(up).or_default() += flow;
            }
        }
    }
    ilp::check(rows, &values).ok()?;
    Some(values)
}

fn nets_from(model: &Model, problem: &Problem, frame: &Frame, rows: &ilp::Model, values: &[i64]) -> Vec<usize> {
    (0..frame.items.len())
        .map(|element| match frame.items[element].element {
            Element::Rail(Kind::Nmos) => problem.vss + 1,
            Element::Rail(Kind::Pmos) => problem.vdd + 1,
            _ => model.candidates[element]
                .iter()
                .find(|&&net| rows.index(&format!("u{element}_{net}")).map_or(false, |variable| values[variable] == 1))
                .map_or(0, |&net| net + 1),
        })
        .collect()
}

fn lengths(model: &Model, nets: &[usize]) -> (i64, i64) {
    let mut wire = 0;
    let mut metal2 = 0;
    for &(element, cost, is_metal2) in &model.costs {
        if nets[element] > 0 {
            if is_metal2 {
                metal2 += cost;
            } else {
                wire += cost;
            }
        }
    }
    (wire, metal2)
}

/// Routes one placement with CP-SAT within a deterministic-time limit in thousandths. A Metal1
/// island under M1.d, which can only form across Metal2, or a loop of wire that joins no
/// terminal, is cut where an answer has one, and the model is run again.
pub fn route_ilp(problem: &Problem, frame: &Frame, rules: &Rules, placement: &Placement, path: &Path, limit: u64, rounds: usize) -> Result<(Outcome, u64), String> {
    route_ilp_from(problem, frame, rules, placement, path, limit, rounds, None)
}

/// `route_ilp` with the negotiation done already, and booked, where one is given.
#[allow(clippy::too_many_arguments)]
pub fn route_ilp_from(problem: &Problem, frame: &Frame, rules: &Rules, placement: &Placement, path: &Path, limit: u64, rounds: usize, given: Option<&negotiate::Negotiated>) -> Result<(Outcome, u64), String> {
    let model = model(problem, frame, rules, placement)?;
    if let Some(refusal) = refusal::find(&model, problem, frame) {
        return Ok((Outcome::Refused(refusal.reason), 0));
    }
    // a negotiated routing, where one is found, starts CP-SAT on a short count; the
    // negotiation is booked within the limit
    let negotiated = given.cloned().unwrap_or_else(|| negotiate::negotiate(&model, negotiate::ROUNDS));
    let booked = if given.is_some() { 0 } else { negotiated.count().min(limit) };
    if booked >= limit {
        return Ok((Outcome::Undecided("limit reached".into()), booked));
    }
    let mut hint = if negotiated.routed() { hint_values(&model, &ilp_model(&model, &[]), &negotiated) } else { None };
    let limit = limit - booked;
    let mut spent = 0u64;
    let mut hinted = false;
    let mut extra: Vec<Constraint> = Vec::new();
    for round in 0..rounds {
        if spent >= limit {
            break;
        }
        let rows = ilp_model(&model, &extra);
        let file = if round == 0 { path.to_path_buf() } else { path.with_file_name(format!("{}_{round}.mps", path.file_stem().unwrap().to_string_lossy())) };
        let from_hint = hint.is_some();
        let mut answer = match hint.take() {
            Some(values) => {
                hinted = true;
                ilp::solve_hinted(&rows, &file, (limit - spent).min(HINTED_LIMIT), Some(&values))?
            }
            None => ilp::solve(&rows, &file, limit - spent)?,
        };
        // a hint not taken within its count: the rest of the limit without it
        if from_hint && matches!(answer.status, ilp::Status::Unknown(_)) && spent + answer.count < limit {
            hinted = false;
            spent += answer.count;
            answer = ilp::solve(&rows, &file, limit - spent)?;
        }
        spent += answer.count;
        let optimal = match answer.status {
            ilp::Status::Infeasible => return Ok((Outcome::Unroutable, spent + booked)),
            ilp::Status::Unknown(reason) => return Ok((Outcome::Undecided(reason), spent + booked)),
            ilp::Status::Optimal => true,
            ilp::Status::Feasible => false,
        };
        let nets = nets_from(&model, problem, frame, &rows, &answer.values);
        let found = cuts(&model, frame, rules, &nets);
        if !found.is_empty() {
            extra.extend(found);
            continue;
        }
        let (wire_length, metal2_length) = lengths(&model, &nets);
        let cost = model.total_wire * metal2_length + wire_length;
        return Ok((Outcome::Routed(Routing { nets, cost, wire_length, metal2_length, optimal, hinted }), spent + booked));
    }
    Ok((Outcome::Undecided(format!("count limit reached after {} island cuts", extra.len())), spent + booked))
}
