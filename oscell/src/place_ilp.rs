use std::collections::BTreeSet;

use crate::frame::Frame;
use crate::ilp::{self, Linear};
use crate::netlist::Kind;
use crate::place::{self, Placement};
use crate::problem::Problem;

/// Side of a device that carries a net, in its flip variable: always, never, when flipped, when not.
#[derive(Clone, Copy, PartialEq, Eq)]
enum Side {
    Always,
    Never,
    Flipped,
    Plain,
}

fn side(problem: &Problem, device: usize, right: bool, net: usize) -> Side {
    let fet = &problem.fets[device];
    let (plain, flipped) = if right { (fet.drain, fet.source) } else { (fet.source, fet.drain) };
    match (plain == net, flipped == net) {
        (true, true) => Side::Always,
        (true, false) => Side::Plain,
        (false, true) => Side::Flipped,
        (false, false) => Side::Never,
    }
}

pub struct Rows {
    pub model: ilp::Model,
    /// Variable of device d in column c.
    pub at: Vec<Vec<usize>>,
    pub flip: Vec<usize>,
    pub span: Linear,
    /// One past the last used column.
    pub last: usize,
}

/// Placement at this width: every rule of the SMT form, the span objective and, for a Metal1
/// search, the channel rule.
pub fn rows(problem: &Problem, frame: &Frame, site_width: i64, metal1: bool) -> Rows {
    build(problem, frame, site_width, metal1, false)
}

/// Placement alone: the rows without the channel rule, normalised, and with no objective.
pub fn alone(problem: &Problem, frame: &Frame, site_width: i64) -> Rows {
    let mut rows = build(problem, frame, site_width, false, true);
    normalise(&mut rows);
    rows.model.objective.clear();
    rows
}

/// `shifted`: placements start at column 0 (`normalise`), so an empty column left of them is
/// counted at the right end instead, where the split exits need one.
fn build(problem: &Problem, frame: &Frame, site_width: i64, metal1: bool, shifted: bool) -> Rows {
    let width = site_width * frame.sites;
    let mut builder = Builder::new(problem, frame);
    builder.shifted = shifted;
    let last = builder.gaps(width);

    // WIDTH BOUND: devices plus the fewest diffusion breaks, less a narrow gap for every series
    // node that joins two devices and nothing else, per strip (R20), and both strips together
    builder.model.at_least(Linear::constant(width), problem.least_width(&frame.lattice()));

    builder.abutment();
    builder.split_columns();
    builder.split_exits(last);
    builder.stages();
    let (mut span, spanned) = builder.span();
    if metal1 {
        builder.channel_density(&spanned);
    }
    builder.jogged_gates(&mut span);
    let Builder { mut model, at, flip, .. } = builder;
    model.objective = span.terms.clone();
    Rows { model, at, flip, span, last }
}

/// Placement rows being written, with the column and flip variables of every device.
struct Builder<'a> {
    problem: &'a Problem,
    frame: &'a Frame,
    columns: usize,
    model: ilp::Model,
    at: Vec<Vec<usize>>,
    flip: Vec<usize>,
    shifted: bool,
}

impl<'a> Builder<'a> {
    /// One column of each device, and its flip.
    fn new(problem: &'a Problem, frame: &'a Frame) -> Builder<'a> {
        let mut model = ilp::Model::default();
        let columns = frame.columns_with(problem.merge_count());
        let mut at = Vec::new();
        let mut flip = Vec::new();
        for device in 0..problem.fets.len() {
            let row: Vec<usize> = (0..columns).map(|column| model.binary(&format!("x{device}_{column}"))).collect();
            let mut one = Linear::default();
            for &variable in &row {
                one.add(&Linear::var(variable), 1);
            }
            model.equal(one, 1);
            at.push(row);
            flip.push(model.binary(&format!("f{device}")));
        }
        Builder { problem, frame, columns, model, at, flip, shifted: false }
    }

    fn column_of(&self, device: usize) -> Linear {
        let mut value = Linear::default();
        for (column, &variable) in self.at[device].iter().enumerate() {
            value.add(&Linear::var(variable), column as i64);
        }
        value
    }

    /// Literal of "this side of the device carries the net"; None when it never does.
    fn holds(&self, device: usize, right: bool, net: usize) -> Option<Option<Linear>> {
        match side(self.problem, device, right, net) {
            Side::Always => Some(None),
            Side::Never => None,
            Side::Flipped => Some(Some(Linear::var(self.flip[device]))),
            Side::Plain => Some(Some(Linear::constant(1).plus(&Linear::var(self.flip[device]), -1))),
        }
    }

    /// GAPS: a gap over a series node is uncontacted where each strip holds such a node there
    /// or nothing, and it saves the difference of the pitches; the used columns fit the width.
    /// Returns the variable one past the last used column.
    fn gaps(&mut self, width: i64) -> usize {
        let last = self.model.variable("last", 1, self.columns.max(1) as i64);
        for device in 0..self.problem.fets.len() {
            let mut end = Linear::default();
            for (column, &variable) in self.at[device].iter().enumerate() {
                end.add(&Linear::var(variable), column as i64 + 1);
            }
            self.model.at_least(Linear::var(last).plus(&end, -1), 0);
        }
        let mut narrow = Linear::default();
        if self.frame.saving > 0 {
            let mut gap_vars: Vec<(usize, usize)> = Vec::new();
            for gap in 1..self.columns {
                if let Some(gap_narrow) = self.narrow_gap(gap) {
                    narrow.add(&Linear::var(gap_narrow), 1);
                    gap_vars.push((gap, gap_narrow));
                }
            }
            // PAD ROOM: no gate column between two narrow gaps, where no pad clears both neighbours
            for pair in gap_vars.windows(2) {
                let ((left, left_var), (right, right_var)) = (pair[0], pair[1]);
                if right == left + 1 {
                    self.model.at_most(Linear::var(left_var).plus(&Linear::var(right_var), 1), 1);
                }
            }
        }
        let pitch = 2 * self.frame.half_pitch;
        self.model.at_most(Linear::default().plus(&Linear::var(last), pitch).plus(&narrow, -self.frame.saving), width - 2 * self.frame.edge);
        last
    }

    /// The variable of an uncontacted gap at this diffusion column, where a series node may be.
    fn narrow_gap(&mut self, gap: usize) -> Option<usize> {
        let (problem, fets) = (self.problem, &self.problem.fets);
        let mut pairs: Vec<(Kind, usize)> = Vec::new();
        for net in 0..problem.nets.len() {
            let Some(((a, _), (b, _))) = problem.mergeable(net) else { continue };
            for (left, right) in [(a, b), (b, a)] {
                let (Some(left_side), Some(right_side)) = (self.holds(left, true, net), self.holds(right, false, net)) else { continue };
                let pair = self.model.binary(&format!("u{net}_{left}_{gap}"));
                self.model.at_most(Linear::var(pair).plus(&Linear::var(self.at[left][gap - 1]), -1), 0);
                self.model.at_most(Linear::var(pair).plus(&Linear::var(self.at[right][gap]), -1), 0);
                for literal in [left_side, right_side].into_iter().flatten() {
                    self.model.at_most(Linear::var(pair).plus(&literal, -1), 0);
                }
                pairs.push((fets[left].kind, pair));
            }
        }
        if pairs.is_empty() {
            return None;
        }
        let gap_narrow = self.model.binary(&format!("n{gap}"));
        let mut any = Linear::var(gap_narrow);
        for &(_, pair) in &pairs {
            any.add(&Linear::var(pair), -1);
        }
        self.model.at_most(any, 0);
        for kind in [Kind::Nmos, Kind::Pmos] {
            let strip = problem.strip(kind);
            if strip.is_empty() {
                continue;
            }
            // empty: no device of the strip on either side of the gap
            let empty = self.model.binary(&format!("e{kind:?}_{gap}"));
            let mut taken = Linear::var(empty).plus(&Linear::var(empty), 1);
            for &device in &strip {
                taken.add(&Linear::var(self.at[device][gap - 1]), 1);
                taken.add(&Linear::var(self.at[device][gap]), 1);
            }
            self.model.at_most(taken, 2);
            let mut allowed = Linear::var(gap_narrow).plus(&Linear::var(empty), -1);
            for &(strip_kind, pair) in &pairs {
                if strip_kind == kind {
                    allowed.add(&Linear::var(pair), -1);
                }
            }
            self.model.at_most(allowed, 0);
        }
        Some(gap_narrow)
    }

    /// ABUTMENT RULES: one device a column of each strip, neighbours face a shared net, and no
    /// break narrower than the break columns.
    fn abutment(&mut self) {
        let (problem, columns) = (self.problem, self.columns);
        for kind in [Kind::Nmos, Kind::Pmos] {
            let strip = problem.strip(kind);
            for column in 0..columns {
                let mut taken = Linear::default();
                for &device in &strip {
                    taken.add(&Linear::var(self.at[device][column]), 1);
                }
                self.model.at_most(taken, 1);
            }
            for &first in &strip {
                for &second in &strip {
                    if first != second {
                        self.abut_pair(first, second);
                    }
                }
            }
        }
    }

    /// Rules for the second device in the column right of the first, or a column or more further.
    fn abut_pair(&mut self, first: usize, second: usize) {
        let (problem, columns) = (self.problem, self.columns);
        let (a, b) = (&problem.fets[first], &problem.fets[second]);
        let shared: BTreeSet<usize> = [a.source, a.drain].into_iter().filter(|&net| net == b.source || net == b.drain).collect();
        // orientations of the pair that face a shared net
        let faces = |flip_first: bool, flip_second: bool| {
            shared.iter().any(|&net| {
                let holds = |value: Side, flipped: bool| match value {
                    Side::Always => true,
                    Side::Never => false,
                    Side::Flipped => flipped,
                    Side::Plain => !flipped,
                };
                holds(side(problem, first, true, net), flip_first) && holds(side(problem, second, false, net), flip_second)
            })
        };
        let oriented = |variable: usize, flipped: bool| if flipped { Linear::var(variable) } else { Linear::constant(1).plus(&Linear::var(variable), -1) };
        for column in 0..columns.saturating_sub(1) {
            let pair = Linear::var(self.at[first][column]).plus(&Linear::var(self.at[second][column + 1]), 1);
            for (flip_first, flip_second) in [(false, false), (false, true), (true, false), (true, true)] {
                if faces(flip_first, flip_second) {
                    continue;
                }
                let mut value = pair.clone();
                value.add(&oriented(self.flip[first], flip_first), 1);
                value.add(&oriented(self.flip[second], flip_second), 1);
                self.model.at_most(value, 3);
            }
            // a break of fewer empty columns than the break takes
            for gap in 2..=self.frame.break_columns {
                if column + gap < columns {
                    let mut value = Linear::var(self.at[first][column]).plus(&Linear::var(self.at[second][column + gap]), 1);
                    for between in column + 1..column + gap {
                        for &other in &self.problem.strip(problem.fets[first].kind) {
                            value.add(&Linear::var(self.at[other][between]), -1);
                        }
                    }
                    self.model.at_most(value, 1);
                }
            }
        }
    }

    /// SPLIT COLUMNS where both gates can end on their own jog tracks
    fn split_columns(&mut self) {
        let (problem, fets) = (self.problem, &self.problem.fets);
        for &nmos in &problem.strip(Kind::Nmos) {
            for &pmos in &problem.strip(Kind::Pmos) {
                if fets[nmos].gate != fets[pmos].gate && !place::splittable(problem, self.frame, nmos, pmos) {
                    for column in 0..self.columns {
                        self.model.at_most(Linear::var(self.at[nmos][column]).plus(&Linear::var(self.at[pmos][column]), 1), 1);
                    }
                }
            }
        }
    }

    /// ORDER GROUPS guide the search
    /// SPLIT EXITS: a gate of a split column with no pad beside the gate row has a free side.
    fn split_exits(&mut self, last: usize) {
        let (columns, frame) = (self.columns, self.frame);
        let exits = place::exits(self.problem, frame);
        // an empty column at the right end: last >= column + 2 of every device
        let spare = (self.shifted && !exits.is_empty()).then(|| {
            let spare = self.model.binary("spare");
            let reach = columns as i64 + 2;
            for device in 0..self.problem.fets.len() {
                let value = self.column_of(device).plus(&Linear::var(last), -1).plus(&Linear::var(spare), reach);
                self.model.at_most(value, reach - 2);
            }
            spare
        });
        for exit in exits {
            let device = exit.device;
            let mut sides = Vec::new();
            for (name, offset) in [("left", -1i64), ("right", 1)] {
                let free = self.model.binary(&format!("exit_{name}{device}"));
                for column in 0..columns {
                    let next = column as i64 + offset;
                    // a side needs a column of the cell beside the device, unless the jog can end at the cell side
                    if !frame.edge_exit {
                        if next < 0 {
                            let mut edge = Linear::var(self.at[device][column]).plus(&Linear::var(free), 1);
                            if let Some(spare) = spare {
                                edge.add(&Linear::var(spare), -1);
                            }
                            self.model.at_most(edge, 1);
                        } else if offset > 0 {
                            // last >= column + 2 where the device is here and the side is free
                            let need = next + 1;
                            self.model.at_least(Linear::var(last).plus(&Linear::var(self.at[device][column]), -need).plus(&Linear::var(free), -need), -need);
                        }
                    }
                    if next < 0 || next >= columns as i64 {
                        continue;
                    }
                    let next = next as usize;
                    let start = Linear::var(self.at[device][column]).plus(&Linear::var(free), 1);
                    let mut same = start.clone();
                    for &other in &exit.same {
                        same.add(&Linear::var(self.at[other][next]), 1);
                    }
                    self.model.at_most(same, 2);
                    let mut across = start;
                    for &other in &exit.other {
                        across.add(&Linear::var(self.at[other][next]), 1);
                    }
                    for &ally in &exit.allies {
                        across.add(&Linear::var(self.at[ally][next]), -1);
                    }
                    self.model.at_most(across, 2);
                }
                sides.push(free);
            }
            for &partner in &exit.partners {
                for column in 0..columns {
                    // both in this column: one side is free
                    let mut value = Linear::var(self.at[device][column]).plus(&Linear::var(self.at[partner][column]), 1);
                    for &free in &sides {
                        value.add(&Linear::var(free), -1);
                    }
                    self.model.at_most(value, 1);
                }
            }
        }
    }

    /// JOGGED GATES cost the span of the empty column they need.
    fn jogged_gates(&mut self, span: &mut Linear) {
        for exit in place::exits(self.problem, self.frame) {
            let jogged = self.model.binary(&format!("jogged{}", exit.device));
            for column in 0..self.columns {
                let mut value = Linear::var(self.at[exit.device][column]).plus(&Linear::var(jogged), -1);
                for &partner in &exit.partners {
                    value.add(&Linear::var(self.at[partner][column]), 1);
                }
                self.model.at_most(value, 1);
            }
            span.add(&Linear::var(jogged), place::JOG_SPAN);
        }
    }

    /// STAGES: of every two stages, one lies wholly left of the other, by a binary for each pair.
    fn stages(&mut self) {
        let stages = &self.problem.stages;
        let reach = self.columns as i64;
        for (index, stage) in stages.iter().enumerate() {
            for (later, other) in stages.iter().enumerate().skip(index + 1) {
                let before = self.model.binary(&format!("before{index}_{later}"));
                for &first in stage {
                    for &second in other {
                        // first < second where before, second < first otherwise
                        let ahead = self.column_of(first).plus(&self.column_of(second), -1).plus(&Linear::var(before), reach);
                        self.model.at_most(ahead, reach - 1);
                        let behind = self.column_of(second).plus(&self.column_of(first), -1).plus(&Linear::var(before), -reach);
                        self.model.at_most(behind, -1);
                    }
                }
            }
        }
    }

    /// SPAN: terminal spread of every net, in half columns. Returns the total and the low and
    /// high variables of every net with two terminals or more.
    fn span(&mut self) -> (Linear, Vec<(usize, usize, usize)>) {
        let problem = self.problem;
        let top = 2 * self.columns as i64 + 2;
        let mut span = Linear::default();
        let mut spanned = Vec::new();
        for net in 0..problem.nets.len() {
            if net == problem.vss || net == problem.vdd {
                continue;
            }
            let positions = self.positions(net);
            if positions.len() < 2 {
                continue;
            }
            let low = self.model.variable(&format!("low{net}"), 0, top);
            let high = self.model.variable(&format!("high{net}"), 0, top);
            for position in &positions {
                self.model.at_most(Linear::var(low).plus(position, -1), 0);
                self.model.at_least(Linear::var(high).plus(position, -1), 0);
            }
            span.add(&Linear::var(high), 1);
            span.add(&Linear::var(low), -1);
            spanned.push((net, low, high));
        }
        (span, spanned)
    }

    /// Position of every terminal of a net, in half columns.
    fn positions(&self, net: usize) -> Vec<Linear> {
        let mut positions = Vec::new();
        for (device, fet) in self.problem.fets.iter().enumerate() {
            let twice = Linear::default().plus(&self.column_of(device), 2);
            if fet.gate == net {
                positions.push(twice.clone().plus(&Linear::constant(1), 1));
            }
            if fet.source == net || fet.drain == net {
                let position = match side(self.problem, device, false, net) {
                    Side::Always => twice.clone(),
                    Side::Never => twice.clone().plus(&Linear::constant(2), 1),
                    // left when flipped: 2s + 2 - 2f
                    Side::Flipped => twice.clone().plus(&Linear::constant(2), 1).plus(&Linear::var(self.flip[device]), -2),
                    Side::Plain => twice.clone().plus(&Linear::var(self.flip[device]), 2),
                };
                positions.push(position);
            }
        }
        positions
    }

    /// CHANNEL DENSITY: three free Metal1 rows, so no more nets than that pass a cut
    fn channel_density(&mut self, spanned: &[(usize, usize, usize)]) {
        let top = 2 * self.columns as i64 + 2;
        for cut in 0..2 * self.columns as i64 {
            let mut passing = Linear::default();
            for &(net, low, high) in spanned {
                let starts = self.model.binary(&format!("lo{net}_{cut}"));
                let ends = self.model.binary(&format!("hi{net}_{cut}"));
                let passes = self.model.binary(&format!("pass{net}_{cut}"));
                // low > cut unless starts, high <= cut unless ends
                self.model.at_least(Linear::var(low).plus(&Linear::var(starts), cut + 1), cut + 1);
                self.model.at_most(Linear::var(high).plus(&Linear::var(ends), -top), cut);
                self.model.at_least(Linear::var(passes).plus(&Linear::var(starts), -1).plus(&Linear::var(ends), -1), -1);
                passing.add(&Linear::var(passes), 1);
            }
            self.model.at_most(passing, 3);
        }
    }
}

/// Constraints that keep one placement of each family that a placement alone may stand for:
/// the first column is used, mirror images are excluded, and no two neighbouring columns are
/// both empty in both strips (one of them could go, and the break would stay).
fn normalise(rows: &mut Rows) {
    let columns = rows.at.first().map_or(0, Vec::len);
    let devices = rows.at.len();
    let column_used = |rows: &Rows, column: usize| -> Linear {
        let mut used = Linear::default();
        for device in 0..devices {
            used.add(&Linear::var(rows.at[device][column]), 1);
        }
        used
    };
    if columns == 0 || devices == 0 {
        return;
    }
    let first = column_used(rows, 0);
    rows.model.at_least(first, 1);
    // 2 s0 <= last - 1
    let mut mirror = Linear::default();
    for (column, &variable) in rows.at[0].iter().enumerate() {
        mirror.add(&Linear::var(variable), 2 * column as i64);
    }
    mirror.add(&Linear::var(rows.last), -1);
    rows.model.at_most(mirror, -1);
    // two empty columns only past the last used one: 2 (used(c) + used(c+1)) >= used(c+2)
    for column in 0..columns.saturating_sub(2) {
        let both = Linear::default().plus(&column_used(rows, column), 2).plus(&column_used(rows, column + 1), 2).plus(&column_used(rows, column + 2), -1);
        rows.model.at_least(both, 0);
    }
}

/// The placement in an answer.
pub fn read(rows: &Rows, values: &[i64]) -> Result<Placement, String> {
    let mut slot = Vec::new();
    for (device, row) in rows.at.iter().enumerate() {
        let chosen: Vec<usize> = (0..row.len()).filter(|&column| values[row[column]] == 1).collect();
        match chosen[..] {
            [column] => slot.push(column),
            _ => return Err(format!("device {device} takes {} columns in the answer", chosen.len())),
        }
    }
    let flip = rows.flip.iter().map(|&variable| values[variable] == 1).collect();
    Ok(Placement { slot, flip })
}

/// Rules out one placement.
pub fn exclude(rows: &mut Rows, placement: &Placement) {
    let mut value = Linear::default();
    for device in 0..placement.slot.len() {
        value.add(&Linear::var(rows.at[device][placement.slot[device]]), 1);
        let flip = Linear::var(rows.flip[device]);
        value.add(&if placement.flip[device] { flip } else { Linear::constant(1).plus(&flip, -1) }, 1);
    }
    let count = 2 * placement.slot.len() as i64;
    rows.model.at_most(value, count - 1);
}

/// Holds the model to one placement.
pub fn pin(rows: &mut Rows, placement: &Placement) {
    for device in 0..placement.slot.len() {
        rows.model.equal(Linear::var(rows.at[device][placement.slot[device]]), 1);
        rows.model.equal(Linear::var(rows.flip[device]), placement.flip[device] as i64);
    }
}

/// Keeps the span at or under a value.
pub fn cap_span(rows: &mut Rows, span: i64) {
    rows.model.at_most(rows.span.clone(), span);
}

/// Span of an answer.
pub fn span_of(rows: &Rows, values: &[i64]) -> i64 {
    rows.span.terms.iter().map(|&(variable, coefficient)| coefficient * values[variable]).sum::<i64>() + rows.span.constant
}
