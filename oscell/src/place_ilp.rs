// Placement rows for CP-SAT: a binary for each device and gate column, the same rules as the
// SMT form, and the total net span as the objective.

use std::collections::BTreeSet;

use crate::frame::Frame;
use crate::ilp::{self, Linear};
use crate::netlist::Kind;
use crate::place::Placement;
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
    let fets = &problem.fets;
    let pitch = 2 * frame.half_pitch;
    let mut model = ilp::Model::default();
    let width = site_width * frame.sites;
    let columns = frame.columns_with(problem.merge_count());
    let mut at = Vec::new();
    let mut flip = Vec::new();
    for device in 0..fets.len() {
        let row: Vec<usize> = (0..columns).map(|column| model.binary(&format!("x{device}_{column}"))).collect();
        let mut one = Linear::default();
        for &variable in &row {
            one.add(&Linear::var(variable), 1);
        }
        model.equal(one, 1);
        at.push(row);
        flip.push(model.binary(&format!("f{device}")));
    }
    let column_of = |device: usize| -> Linear {
        let mut value = Linear::default();
        for (column, &variable) in at[device].iter().enumerate() {
            value.add(&Linear::var(variable), column as i64);
        }
        value
    };

    // GAPS: a gap over a series node is uncontacted where each strip holds such a node there
    // or nothing, and it saves the difference of the pitches; the used columns fit the width
    let last = model.variable("last", 1, columns.max(1) as i64);
    for device in 0..fets.len() {
        let mut end = Linear::default();
        for (column, &variable) in at[device].iter().enumerate() {
            end.add(&Linear::var(variable), column as i64 + 1);
        }
        model.at_least(Linear::var(last).plus(&end, -1), 0);
    }
    let mut narrow = Linear::default();
    let mut gap_vars: Vec<(usize, usize)> = Vec::new();
    if frame.saving > 0 {
        // literal of "this side of the device carries the net"; None when it never does
        let holds = |device: usize, right: bool, net: usize| -> Option<Option<Linear>> {
            match side(problem, device, right, net) {
                Side::Always => Some(None),
                Side::Never => None,
                Side::Flipped => Some(Some(Linear::var(flip[device]))),
                Side::Plain => Some(Some(Linear::constant(1).plus(&Linear::var(flip[device]), -1))),
            }
        };
        for gap in 1..columns {
            let mut pairs: Vec<(Kind, usize)> = Vec::new();
            for net in 0..problem.nets.len() {
                let Some(((a, _), (b, _))) = problem.mergeable(net) else { continue };
                for (left, right) in [(a, b), (b, a)] {
                    let (Some(left_side), Some(right_side)) = (holds(left, true, net), holds(right, false, net)) else { continue };
                    let pair = model.binary(&format!("u{net}_{left}_{gap}"));
                    model.at_most(Linear::var(pair).plus(&Linear::var(at[left][gap - 1]), -1), 0);
                    model.at_most(Linear::var(pair).plus(&Linear::var(at[right][gap]), -1), 0);
                    for literal in [left_side, right_side].into_iter().flatten() {
                        model.at_most(Linear::var(pair).plus(&literal, -1), 0);
                    }
                    pairs.push((fets[left].kind, pair));
                }
            }
            if pairs.is_empty() {
                continue;
            }
            let gap_narrow = model.binary(&format!("n{gap}"));
            let mut any = Linear::var(gap_narrow);
            for &(_, pair) in &pairs {
                any.add(&Linear::var(pair), -1);
            }
            model.at_most(any, 0);
            for kind in [Kind::Nmos, Kind::Pmos] {
                let strip = problem.strip(kind);
                if strip.is_empty() {
                    continue;
                }
                // empty: no device of the strip on either side of the gap
                let empty = model.binary(&format!("e{kind:?}_{gap}"));
                let mut taken = Linear::var(empty).plus(&Linear::var(empty), 1);
                for &device in &strip {
                    taken.add(&Linear::var(at[device][gap - 1]), 1);
                    taken.add(&Linear::var(at[device][gap]), 1);
                }
                model.at_most(taken, 2);
                let mut allowed = Linear::var(gap_narrow).plus(&Linear::var(empty), -1);
                for &(strip_kind, pair) in &pairs {
                    if strip_kind == kind {
                        allowed.add(&Linear::var(pair), -1);
                    }
                }
                model.at_most(allowed, 0);
            }
            narrow.add(&Linear::var(gap_narrow), 1);
            gap_vars.push((gap, gap_narrow));
        }
        // PAD ROOM: no gate column between two narrow gaps, where no pad clears both neighbours
        for pair in gap_vars.windows(2) {
            let ((left, left_var), (right, right_var)) = (pair[0], pair[1]);
            if right == left + 1 {
                model.at_most(Linear::var(left_var).plus(&Linear::var(right_var), 1), 1);
            }
        }
    }
    model.at_most(Linear::default().plus(&Linear::var(last), pitch).plus(&narrow, -frame.saving), width - 2 * frame.edge);

    // WIDTH BOUND: devices plus the fewest diffusion breaks, less a narrow gap for every series
    // node that joins two devices and nothing else, per strip (R20), and both strips together
    model.at_least(Linear::constant(width), problem.least_width(&frame.lattice()));

    // ABUTMENT RULES
    for kind in [Kind::Nmos, Kind::Pmos] {
        let strip = problem.strip(kind);
        for column in 0..columns {
            let mut taken = Linear::default();
            for &device in &strip {
                taken.add(&Linear::var(at[device][column]), 1);
            }
            model.at_most(taken, 1);
        }
        for &first in &strip {
            for &second in &strip {
                if first == second {
                    continue;
                }
                let (a, b) = (&fets[first], &fets[second]);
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
                for column in 0..columns.saturating_sub(1) {
                    let pair = Linear::var(at[first][column]).plus(&Linear::var(at[second][column + 1]), 1);
                    for (flip_first, flip_second) in [(false, false), (false, true), (true, false), (true, true)] {
                        if faces(flip_first, flip_second) {
                            continue;
                        }
                        let mut value = pair.clone();
                        value.add(&if flip_first { Linear::var(flip[first]) } else { Linear::constant(1).plus(&Linear::var(flip[first]), -1) }, 1);
                        value.add(&if flip_second { Linear::var(flip[second]) } else { Linear::constant(1).plus(&Linear::var(flip[second]), -1) }, 1);
                        model.at_most(value, 3);
                    }
                    for gap in 2..=frame.break_columns {
                        if column + gap < columns {
                            model.at_most(Linear::var(at[first][column]).plus(&Linear::var(at[second][column + gap]), 1), 1);
                        }
                    }
                }
            }
        }
    }
    // SPLIT COLUMNS where both gates can end on their own jog tracks
    for &nmos in &problem.strip(Kind::Nmos) {
        for &pmos in &problem.strip(Kind::Pmos) {
            if fets[nmos].gate != fets[pmos].gate && !crate::place::splittable(problem, frame, nmos, pmos) {
                for column in 0..columns {
                    model.at_most(Linear::var(at[nmos][column]).plus(&Linear::var(at[pmos][column]), 1), 1);
                }
            }
        }
    }

    // SPLIT EXITS: a gate of a split column with no pad beside the gate row has a free side
    for exit in crate::place::exits(problem, frame) {
        let device = exit.device;
        let mut sides = Vec::new();
        for (name, offset) in [("left", -1i64), ("right", 1)] {
            let free = model.binary(&format!("exit_{name}{device}"));
            for column in 0..columns {
                let next = column as i64 + offset;
                // a side needs a column of the cell beside the device, unless the jog can end at the cell side
                if !frame.edge_exit {
                    if next < 0 {
                        model.at_most(Linear::var(at[device][column]).plus(&Linear::var(free), 1), 1);
                    } else if offset > 0 {
                        // last >= (column + 2) when the device is here and the side is free
                        let need = next + 1;
                        model.at_least(Linear::var(last).plus(&Linear::var(at[device][column]), -need).plus(&Linear::var(free), -need), -need);
                    }
                }
                if next < 0 || next >= columns as i64 {
                    continue;
                }
                let next = next as usize;
                let start = Linear::var(at[device][column]).plus(&Linear::var(free), 1);
                let mut same = start.clone();
                for &other in &exit.same {
                    same.add(&Linear::var(at[other][next]), 1);
                }
                model.at_most(same, 2);
                let mut across = start;
                for &other in &exit.other {
                    across.add(&Linear::var(at[other][next]), 1);
                }
                for &ally in &exit.allies {
                    across.add(&Linear::var(at[ally][next]), -1);
                }
                model.at_most(across, 2);
            }
            sides.push(free);
        }
        for &partner in &exit.partners {
            for column in 0..columns {
                // both in this column: one side is free
                let mut value = Linear::var(at[device][column]).plus(&Linear::var(at[partner][column]), 1);
                for &free in &sides {
                    value.add(&Linear::var(free), -1);
                }
                model.at_most(value, 1);
            }
        }
    }

    // ORDER GROUPS guide the search
    for (index, group) in problem.order.iter().enumerate() {
        for later in &problem.order[index + 1..] {
            for &first in group {
                for &second in later {
                    model.at_most(column_of(first).plus(&column_of(second), -1), -1);
                }
            }
        }
    }

    // SPAN: terminal spread of every net, in half columns
    let top = 2 * columns as i64 + 2;
    let mut span = Linear::default();
    let mut spanned = Vec::new();
    for net in 0..problem.nets.len() {
        if net == problem.vss || net == problem.vdd {
            continue;
        }
        let mut positions = Vec::new();
        for (device, fet) in fets.iter().enumerate() {
            let twice = Linear::default().plus(&column_of(device), 2);
            if fet.gate == net {
                positions.push(twice.clone().plus(&Linear::constant(1), 1));
            }
            if fet.source == net || fet.drain == net {
                let position = match side(problem, device, false, net) {
                    Side::Always => twice.clone(),
                    Side::Never => twice.clone().plus(&Linear::constant(2), 1),
                    // left when flipped: 2s + 2 - 2f
                    Side::Flipped => twice.clone().plus(&Linear::constant(2), 1).plus(&Linear::var(flip[device]), -2),
                    Side::Plain => twice.clone().plus(&Linear::var(flip[device]), 2),
                };
                positions.push(position);
            }
        }
        if positions.len() < 2 {
            continue;
        }
        let low = model.variable(&format!("low{net}"), 0, top);
        let high = model.variable(&format!("high{net}"), 0, top);
        for position in &positions {
            model.at_most(Linear::var(low).plus(position, -1), 0);
            model.at_least(Linear::var(high).plus(position, -1), 0);
        }
        span.add(&Linear::var(high), 1);
        span.add(&Linear::var(low), -1);
        spanned.push((net, low, high));
    }

    // CHANNEL DENSITY: three free Metal1 rows, so no more nets than that pass a cut
    if metal1 {
        for cut in 0..2 * columns as i64 {
            let mut passing = Linear::default();
            for &(net, low, high) in &spanned {
                let starts = model.binary(&format!("lo{net}_{cut}"));
                let ends = model.binary(&format!("hi{net}_{cut}"));
                let passes = model.binary(&format!("pass{net}_{cut}"));
                // low > cut unless starts, high <= cut unless ends
                model.at_least(Linear::var(low).plus(&Linear::var(starts), cut + 1), cut + 1);
                model.at_most(Linear::var(high).plus(&Linear::var(ends), -top), cut);
                model.at_least(Linear::var(passes).plus(&Linear::var(starts), -1).plus(&Linear::var(ends), -1), -1);
                passing.add(&Linear::var(passes), 1);
            }
            model.at_most(passing, 3);
        }
    }
    // JOGGED GATES cost the span of the empty column they need
    for exit in crate::place::exits(problem, frame) {
        let jogged = model.binary(&format!("jogged{}", exit.device));
        for column in 0..columns {
            let mut value = Linear::var(at[exit.device][column]).plus(&Linear::var(jogged), -1);
            for &partner in &exit.partners {
                value.add(&Linear::var(at[partner][column]), 1);
            }
            model.at_most(value, 1);
        }
        span.add(&Linear::var(jogged), crate::place::JOG_SPAN);
    }
    model.objective = span.terms.clone();
    Rows { model, at, flip, span, last }
}

/// Constraints that keep one placement of each family that a placement alone may stand for:
/// the first column is used, mirror images are excluded, and no two neighbouring columns are
/// both empty in both strips (one of them could go, and the break would stay).
pub fn normalise(rows: &mut Rows) {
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

/// Keeps the span at or under a value.
pub fn cap_span(rows: &mut Rows, span: i64) {
    rows.model.at_most(rows.span.clone(), span);
}

/// Span of an answer.
pub fn span_of(rows: &Rows, values: &[i64]) -> i64 {
    rows.span.terms.iter().map(|&(variable, coefficient)| coefficient * values[variable]).sum::<i64>() + rows.span.constant
}
