use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;

use serde::{Deserialize, Serialize};

use crate::frame::Frame;
use crate::geom::Rect;
use crate::netlist::Kind;
use crate::problem::Problem;
use crate::rules::Rules;
use crate::smt::{and, or, sum};
use crate::template::Template;

#[derive(Clone, Debug, Default, PartialEq, Eq, Serialize, Deserialize)]
pub struct Placement {
    pub slot: Vec<usize>,
    /// Unflipped: source on the left, drain on the right.
    pub flip: Vec<bool>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Region {
    pub kind: Kind,
    pub column: usize,
    pub net: usize,
    pub devices: Vec<usize>,
    pub contacted: bool,
}

/// Boolean text for "this side of the device carries the net".
pub fn side_is(problem: &Problem, device: usize, right: bool, net: usize) -> String {
    let fet = &problem.fets[device];
    let (plain, flipped) = if right { (fet.drain, fet.source) } else { (fet.source, fet.drain) };
    match (plain == net, flipped == net) {
        (true, true) => "true".into(),
        (true, false) => format!("(not f{device})"),
        (false, true) => format!("f{device}"),
        (false, false) => "false".into(),
    }
}

/// Horizontal Metal1 rows free of straps when these are short: one over the NMOS, two over the PMOS.
const CHANNELS: usize = 3;

pub struct Written {
    pub text: String,
    pub values: Vec<String>,
}

/// Reach of every terminal of every signal net, in half columns (a diffusion column is even, a
/// gate odd): a diffusion terminal is its column, a gate anything from the diffusion column on
/// its left to the one on its right, because its pad may sit on either over its own poly.
fn terminal_reach(problem: &Problem) -> Vec<(usize, Vec<(String, String)>)> {
    let mut found = Vec::new();
    for net in 0..problem.nets.len() {
        if net == problem.vss || net == problem.vdd {
            continue;
        }
        let mut reach = Vec::new();
        for (device, fet) in problem.fets.iter().enumerate() {
            if fet.gate == net {
                reach.push((format!("(* 2 s{device})"), format!("(+ (* 2 s{device}) 2)")));
            }
            for (right, terminal) in [(false, fet.source), (true, fet.drain)] {
                if terminal != net {
                    continue;
                }
                // the side this terminal is on: its own side unflipped, the other one flipped
                let on_right = if right { format!("(not f{device})") } else { format!("f{device}") };
                let position = format!("(ite {on_right} (+ (* 2 s{device}) 2) (* 2 s{device}))");
                reach.push((position.clone(), position));
            }
        }
        if reach.len() > 1 {
            found.push((net, reach));
        }
    }
    found
}

/// Tracks that cross a vertical cut between two lattice slots: one on each Metal1 row and one on
/// each row's Metal2 span, whether or not this frame has lanes, because a layout one site
/// narrower may use them (R18), and the two poly jog tracks, which a split column may use.
pub fn crossing_tracks(frame: &Frame) -> usize {
    2 * frame.rows.len() + 2
}

/// CUT CONDITION: at no cut between two lattice slots do more signal nets have terminals on
/// both sides than tracks cross it.
pub fn cut_condition(problem: &Problem, columns: usize, capacity: usize) -> String {
    let mut out = String::new();
    let reach = terminal_reach(problem);
    for cut in 0..2 * columns as i64 {
        let crossing: Vec<String> = reach
            .iter()
            .map(|(_, terminals)| {
                let left: Vec<String> = terminals.iter().map(|(_, high)| format!("(<= {high} {cut})")).collect();
                let right: Vec<String> = terminals.iter().map(|(low, _)| format!("(>= {low} {})", cut + 1)).collect();
                format!("(ite (and {} {}) 1 0)", or(&left), or(&right))
            })
            .collect();
        writeln!(out, "(assert (<= {} {capacity}))  ; cut after slot {cut}", sum(&crossing)).unwrap();
    }
    out
}

/// Signal nets that must cross each cut of a placement, by the rule of `cut_condition`.
pub fn crossings(problem: &Problem, placement: &Placement) -> Vec<usize> {
    let columns = placement.slot.iter().max().map_or(0, |&column| column + 1);
    let mut count = vec![0; 2 * columns];
    for net in 0..problem.nets.len() {
        if net == problem.vss || net == problem.vdd {
            continue;
        }
        let mut reach = Vec::new();
        for (device, fet) in problem.fets.iter().enumerate() {
            let at = 2 * placement.slot[device];
            if fet.gate == net {
                reach.push((at, at + 2));
            }
            for right in [false, true] {
                if side_net(problem, placement, device, right) == net {
                    let position = if right { at + 2 } else { at };
                    reach.push((position, position));
                }
            }
        }
        if reach.len() < 2 {
            continue;
        }
        let least_high = reach.iter().map(|&(_, high)| high).min().unwrap();
        let most_low = reach.iter().map(|&(low, _)| low).max().unwrap();
        for cut in least_high..most_low.min(2 * columns) {
            count[cut] += 1;
        }
    }
    count
}

/// Placement constraints, the width bound of each strip and, if asked, the span objective and
/// the routing conditions of the width proof.
pub fn write(problem: &Problem, frame: &Frame, site_width: i64, mirror: bool, span: bool, metal1: bool, conditions: bool) -> Written {
    let mut out = String::new();
    let mut values = Vec::new();
    let columns = frame.columns_with(problem.merge_count());
    writeln!(out, "; {} placement at {} sites, up to {} gate columns", problem.cell, frame.sites, columns).unwrap();
    writeln!(out, "(set-option :produce-models true)").unwrap();
    writeln!(out, "(set-logic QF_LIA)").unwrap();
    writeln!(out, "(declare-const width_sites Int)").unwrap();
    writeln!(out, "(assert (= width_sites {}))", frame.sites).unwrap();
    writeln!(out, "(declare-const last Int)").unwrap();
    for device in 0..problem.fets.len() {
        writeln!(out, "(declare-const s{device} Int)").unwrap();
        writeln!(out, "(declare-const f{device} Bool)").unwrap();
        writeln!(out, "(assert (>= s{device} 0))").unwrap();
        writeln!(out, "(assert (<= s{device} {}))", columns as i64 - 1).unwrap();
        writeln!(out, "(assert (>= last (+ s{device} 1)))").unwrap();
        values.push(format!("s{device}"));
        values.push(format!("f{device}"));
    }

    write_gaps(&mut out, problem, frame, site_width, columns);

    // WIDTH BOUND: devices plus the fewest diffusion breaks, less a narrow gap for every series
    // node that joins two devices and nothing else, per strip (R20), and both strips together
    let lattice = frame.lattice();
    for kind in [Kind::Nmos, Kind::Pmos] {
        if !problem.strip(kind).is_empty() {
            writeln!(out, "(assert (>= (* {site_width} width_sites) {}))  ; {kind:?}", problem.strip_width(kind, &lattice)).unwrap();
        }
    }
    writeln!(out, "(assert (>= (* {site_width} width_sites) {}))  ; both strips", problem.joint_bound(&lattice)).unwrap();

    write_abutment(&mut out, problem, frame);
    write_split_columns(&mut out, problem, frame);
    out.push_str(&exit_text(problem, frame, mirror));
    if conditions {
        out.push_str(&cut_condition(problem, columns, crossing_tracks(frame)));
    }
    // stages guide the search only; the width proof must not assume them
    if span {
        write_stages(&mut out, &problem.stages);
    }
    if mirror {
        // placements start at column 0, and mirror images are excluded
        let first: Vec<String> = (0..problem.fets.len()).map(|device| format!("(= s{device} 0)")).collect();
        writeln!(out, "(assert {})", or(&first)).unwrap();
        writeln!(out, "(assert (<= (* 2 s0) (- last 1)))").unwrap();
    }
    if span {
        let spanned = write_span(&mut out, problem, frame);
        if metal1 {
            write_channel_density(&mut out, &spanned, columns);
        }
        values.push("span".into());
    }
    Written { text: out, values }
}

/// GAPS: a gap over a series node is uncontacted where each strip holds such a node there
/// or nothing, and it saves the difference of the pitches. The used columns fit the width.
fn write_gaps(out: &mut String, problem: &Problem, frame: &Frame, site_width: i64, columns: usize) {
    let mut narrow = Vec::new();
    if frame.saving > 0 {
        let mut gaps = BTreeSet::new();
        for gap in 1..columns {
            if write_narrow_gap(out, problem, gap) {
                narrow.push(format!("(ite n{gap} 1 0)"));
                gaps.insert(gap);
            }
        }
        // PAD ROOM: no gate column between two narrow gaps, where no pad clears both neighbours
        for gap in gaps.iter().filter(|&&gap| gaps.contains(&(gap + 1))) {
            writeln!(out, "(assert (not (and n{gap} n{})))", gap + 1).unwrap();
        }
    }
    let pitch = 2 * frame.half_pitch;
    writeln!(out, "(assert (<= (- (+ {} (* {pitch} last)) (* {} {})) (* {site_width} width_sites)))", 2 * frame.edge, frame.saving, sum(&narrow)).unwrap();
}

/// The flag n{gap} of an uncontacted gap at this diffusion column, where a series node may
/// be; false where none can.
fn write_narrow_gap(out: &mut String, problem: &Problem, gap: usize) -> bool {
    let fets = &problem.fets;
    let mut pairs = BTreeMap::new();
    let mut empty = BTreeMap::new();
    for kind in [Kind::Nmos, Kind::Pmos] {
        let mut found = Vec::new();
        for net in 0..problem.nets.len() {
            let Some(((a, _), (b, _))) = problem.mergeable(net) else { continue };
            if fets[a].kind != kind {
                continue;
            }
            for (left, right) in [(a, b), (b, a)] {
                found.push(and(&[
                    format!("(= s{left} {})", gap - 1),
                    format!("(= s{right} {gap})"),
                    side_is(problem, left, true, net),
                    side_is(problem, right, false, net),
                ]));
            }
        }
        let clear: Vec<String> = problem
            .strip(kind)
            .iter()
            .flat_map(|device| [format!("(not (= s{device} {}))", gap - 1), format!("(not (= s{device} {gap}))")])
            .collect();
        pairs.insert(kind, or(&found));
        empty.insert(kind, and(&clear));
    }
    let (n_pair, p_pair) = (&pairs[&Kind::Nmos], &pairs[&Kind::Pmos]);
    if n_pair == "false" && p_pair == "false" {
        return false;
    }
    writeln!(out, "(declare-const n{gap} Bool)").unwrap();
    let allowed = and(&[
        or(&[n_pair.clone(), p_pair.clone()]),
        or(&[n_pair.clone(), empty[&Kind::Nmos].clone()]),
        or(&[p_pair.clone(), empty[&Kind::Pmos].clone()]),
    ]);
    writeln!(out, "(assert (=> n{gap} {allowed}))").unwrap();
    true
}

/// ABUTMENT RULES
fn write_abutment(out: &mut String, problem: &Problem, frame: &Frame) {
    let fets = &problem.fets;
    for kind in [Kind::Nmos, Kind::Pmos] {
        let strip = problem.strip(kind);
        if strip.len() > 1 {
            let names: Vec<String> = strip.iter().map(|device| format!("s{device}")).collect();
            writeln!(out, "(assert (distinct {}))", names.join(" ")).unwrap();
        }
        for &first in &strip {
            for &second in &strip {
                if first == second {
                    continue;
                }
                let (a, b) = (&fets[first], &fets[second]);
                let shared: BTreeSet<usize> = [a.source, a.drain].into_iter().filter(|&net| net == b.source || net == b.drain).collect();
                let facing: Vec<String> = shared
                    .iter()
                    .map(|&net| and(&[side_is(problem, first, true, net), side_is(problem, second, false, net)]))
                    .collect();
                writeln!(out, "(assert (=> (= s{second} (+ s{first} 1)) {}))", or(&facing)).unwrap();
                // a break of fewer empty columns than the break takes
                for gap in 2..=frame.break_columns as i64 {
                    let between: Vec<String> = strip
                        .iter()
                        .filter(|&&other| other != first && other != second)
                        .flat_map(|other| (1..gap).map(move |step| format!("(= s{other} (+ s{first} {step}))")))
                        .collect();
                    writeln!(out, "(assert (=> (= s{second} (+ s{first} {gap})) {}))", or(&between)).unwrap();
                }
            }
        }
    }
}

/// SPLIT COLUMNS: devices of two gate nets share a column where both gates can end on
/// their own jog tracks
fn write_split_columns(out: &mut String, problem: &Problem, frame: &Frame) {
    let fets = &problem.fets;
    for &nmos in &problem.strip(Kind::Nmos) {
        for &pmos in &problem.strip(Kind::Pmos) {
            if fets[nmos].gate != fets[pmos].gate && !splittable(problem, frame, nmos, pmos) {
                writeln!(out, "(assert (not (= s{nmos} s{pmos})))").unwrap();
            }
        }
    }
}

/// STAGES: of every two stages, one lies wholly left of the other.
fn write_stages(out: &mut String, stages: &[Vec<usize>]) {
    for (index, stage) in stages.iter().enumerate() {
        for (later, other) in stages.iter().enumerate().skip(index + 1) {
            writeln!(out, "(declare-const before{index}_{later} Bool)").unwrap();
            for &first in stage {
                for &second in other {
                    writeln!(out, "(assert (ite before{index}_{later} (< s{first} s{second}) (< s{second} s{first})))").unwrap();
                }
            }
        }
    }
}

/// SPAN OBJECTIVE: terminal spread of every net, in half columns. Returns the nets with two
/// terminals or more.
fn write_span(out: &mut String, problem: &Problem, frame: &Frame) -> Vec<usize> {
    let mut spans = Vec::new();
    let mut spanned = Vec::new();
    for net in 0..problem.nets.len() {
        if net == problem.vss || net == problem.vdd {
            continue;
        }
        let mut positions = Vec::new();
        for (device, fet) in problem.fets.iter().enumerate() {
            if fet.gate == net {
                positions.push(format!("(+ (* 2 s{device}) 1)"));
            }
            if fet.source == net || fet.drain == net {
                let left = side_is(problem, device, false, net);
                let right = side_is(problem, device, true, net);
                let position = match (left.as_str(), right.as_str()) {
                    ("true", _) if fet.source == fet.drain => format!("(* 2 s{device})"),
                    _ => format!("(ite {left} (* 2 s{device}) (+ (* 2 s{device}) 2))"),
                };
                positions.push(position);
            }
        }
        if positions.len() < 2 {
            continue;
        }
        writeln!(out, "(declare-const low{net} Int)\n(declare-const high{net} Int)").unwrap();
        for position in &positions {
            writeln!(out, "(assert (<= low{net} {position}))\n(assert (>= high{net} {position}))").unwrap();
        }
        spans.push(format!("(- high{net} low{net})"));
        spanned.push(net);
    }
    for exit in exits(problem, frame) {
        let split: Vec<String> = exit.partners.iter().map(|partner| format!("(= s{} s{partner})", exit.device)).collect();
        spans.push(format!("(ite {} {JOG_SPAN} 0)", or(&split)));
    }
    writeln!(out, "(define-fun span () Int {})", sum(&spans)).unwrap();
    spanned
}

/// CHANNEL DENSITY: Metal1 has one free row over the NMOS and two over the PMOS, so no more
/// nets than that may pass any point between the columns.
fn write_channel_density(out: &mut String, spanned: &[usize], columns: usize) {
    for cut in 0..2 * columns {
        let passing: Vec<String> = spanned.iter().map(|net| format!("(ite (and (<= low{net} {cut}) (>= high{net} {})) 1 0)", cut + 1)).collect();
        writeln!(out, "(assert (<= {} {CHANNELS}))", sum(&passing)).unwrap();
    }
}

pub fn read(problem: &Problem, values: &BTreeMap<String, String>) -> Result<Placement, String> {
    let mut slot = Vec::new();
    let mut flip = Vec::new();
    for device in 0..problem.fets.len() {
        let column = values.get(&format!("s{device}")).ok_or_else(|| format!("z3 gave no column for device {device}"))?;
        slot.push(column.parse::<usize>().map_err(|_| format!("bad column '{column}' for device {device}"))?);
        flip.push(match values.get(&format!("f{device}")).map(String::as_str) {
            Some("true") => true,
            Some("false") => false,
            other => return Err(format!("bad orientation {other:?} for device {device}")),
        });
    }
    Ok(Placement { slot, flip })
}

/// The clause that rules this placement out.
pub fn block(placement: &Placement) -> String {
    let mut terms = Vec::new();
    for (device, (&slot, &flip)) in placement.slot.iter().zip(&placement.flip).enumerate() {
        terms.push(format!("(= s{device} {slot})"));
        terms.push(if flip { format!("f{device}") } else { format!("(not f{device})") });
    }
    format!("(assert (not {}))", and(&terms))
}

fn side_net(problem: &Problem, placement: &Placement, device: usize, right: bool) -> usize {
    let fet = &problem.fets[device];
    if right != placement.flip[device] {
        fet.drain
    } else {
        fet.source
    }
}

/// Diffusion columns whose gap is uncontacted: a series node of two devices and nothing else
/// in one strip, and in the other strip such a node or no diffusion at all; taken from the
/// left, but never on both sides of a gate column, because no pad position of that gate,
/// on the gate row or beside it, clears the poly of both neighbouring gates by Gat.b.
pub fn narrow_gaps(problem: &Problem, placement: &Placement) -> Result<Vec<usize>, String> {
    let columns = placement.slot.iter().max().map_or(0, |&column| column + 1);
    let found = regions(problem, columns, placement)?;
    let pair = |region: &&Region| region.devices.len() == 2 && !region.contacted;
    let mut narrow = Vec::new();
    for column in 1..columns {
        let at = |kind: Kind| found.iter().find(|region| region.kind == kind && region.column == column);
        let (nmos, pmos) = (at(Kind::Nmos), at(Kind::Pmos));
        if (nmos.as_ref().map_or(false, pair) || pmos.as_ref().map_or(false, pair)) && nmos.as_ref().map_or(true, pair) && pmos.as_ref().map_or(true, pair) {
            if narrow.last() != Some(&(column - 1)) {
                narrow.push(column);
            }
        }
    }
    Ok(narrow)
}

/// The frame of one placement: its uncontacted gaps narrowed, and as many columns as fit.
pub fn frame_of(rules: &Rules, template: &Template, problem: &Problem, sites: i64, metal2: bool, placement: &Placement) -> Result<Frame, String> {
    let narrow = narrow_gaps(problem, placement)?;
    Frame::with_gaps(rules, template, problem.length, sites, metal2, &narrow)
}

/// Diffusion regions by strip and diffusion column, checked against the abutment rules.
pub fn regions(problem: &Problem, columns: usize, placement: &Placement) -> Result<Vec<Region>, String> {
    let mut at: BTreeMap<(Kind, usize), usize> = BTreeMap::new();
    for (device, fet) in problem.fets.iter().enumerate() {
        let column = placement.slot[device];
        if column >= columns {
            return Err(format!("{} is placed outside the cell", fet.name));
        }
        if at.insert((fet.kind, column), device).is_some() {
            return Err(format!("two devices share column {column} of one strip"));
        }
    }
    let mut found = Vec::new();
    for kind in [Kind::Nmos, Kind::Pmos] {
        for column in 0..=columns {
            let mut region: Option<Region> = None;
            for (neighbour, right) in [(column.checked_sub(1), true), (Some(column), false)] {
                let Some(&device) = neighbour.and_then(|slot| at.get(&(kind, slot))) else { continue };
                let net = side_net(problem, placement, device, right);
                match region.as_mut() {
                    None => region = Some(Region { kind, column, net, devices: vec![device], contacted: true }),
                    Some(found) if found.net == net => found.devices.push(device),
                    Some(_) => return Err(format!("diffusion column {column} of the {kind:?} strip joins two nets")),
                }
            }
            if let Some(mut region) = region {
                region.contacted = !(region.devices.len() == 2 && problem.mergeable(region.net).is_some());
                found.push(region);
            }
        }
    }
    Ok(found)
}

/// Ways out of a split column for a gate too wide for a pad beside the gate row: a jog along
/// its strip's track to the left or right, past a next column that holds no gate of another net
/// near the jog. Its Step and its jog pad on the gate row would cross the other gate of the column.
pub struct Exit {
    pub device: usize,
    /// Devices of the other strip that may share its column as a split column.
    pub partners: Vec<usize>,
    /// Devices whose gate in the next column blocks the jog: of the same strip, and of the
    /// other strip unless that column holds a gate of this net in the same strip too.
    pub same: Vec<usize>,
    pub other: Vec<usize>,
    pub allies: Vec<usize>,
}

/// Span, in half columns, that the search adds for each gate of a split column that must jog
/// out of it: the jog needs an empty column beside it, so such a placement is drawn after
/// those that take the same room with whole columns.
pub const JOG_SPAN: i64 = 4;

/// Every device that a split column can hold whose gate cannot take a pad beside the gate row.
/// The frame's jog rules are those of the contacted pitch, the widest a gap has, so a placement
/// that these refuse has no routing in any frame (a necessary condition of the width proof).
pub fn exits(problem: &Problem, frame: &Frame) -> Vec<Exit> {
    let fets = &problem.fets;
    let mut found = Vec::new();
    for (device, fet) in fets.iter().enumerate() {
        if frame.beside_fits(fet.kind, fet.width) {
            continue;
        }
        let partners: Vec<usize> = (0..fets.len())
            .filter(|&other| fets[other].kind != fet.kind && fets[other].gate != fet.gate)
            .filter(|&other| match fet.kind {
                Kind::Nmos => splittable(problem, frame, device, other),
                Kind::Pmos => splittable(problem, frame, other, device),
            })
            .collect();
        if partners.is_empty() {
            continue;
        }
        let (same_blocks, other_blocks) = frame.jog_blocked;
        let foreign = |kind: Kind, blocks: bool| -> Vec<usize> {
            (0..fets.len()).filter(|&other| blocks && fets[other].kind == kind && fets[other].gate != fet.gate).collect()
        };
        let other_kind = if fet.kind == Kind::Nmos { Kind::Pmos } else { Kind::Nmos };
        found.push(Exit {
            device,
            partners,
            same: foreign(fet.kind, same_blocks),
            other: foreign(other_kind, other_blocks),
            allies: (0..fets.len()).filter(|&other| other != device && fets[other].kind == fet.kind && fets[other].gate == fet.gate).collect(),
        });
    }
    found
}

/// SPLIT EXITS in the SMT form: a gate of a split column with no pad beside the gate row has a
/// free side.
fn exit_text(problem: &Problem, frame: &Frame, shifted: bool) -> String {
    let mut out = String::new();
    // Where placements start at column 0, an empty column left of them is counted at the right
    // end instead: the placement shifted by one column is the same layout.
    let spare: Vec<String> = (0..problem.fets.len()).map(|device| format!("(>= last (+ s{device} 2))")).collect();
    for exit in exits(problem, frame) {
        let device = exit.device;
        let mut sides = Vec::new();
        // a side needs a column of the cell beside the device, unless the jog can end at the cell side
        let mut left = format!("(>= s{device} 1)");
        if shifted {
            left = or(&[left, and(&spare)]);
        }
        let room = [left, format!("(>= last (+ s{device} 2))")];
        for ((name, next), room) in [("left", format!("(- s{device} 1)")), ("right", format!("(+ s{device} 1)"))].into_iter().zip(room) {
            let free = format!("exit_{name}{device}");
            writeln!(out, "(declare-const {free} Bool)").unwrap();
            let mut clear: Vec<String> = exit.same.iter().map(|other| format!("(not (= s{other} {next}))")).collect();
            if !frame.edge_exit {
                clear.push(room);
            }
            for other in &exit.other {
                let mut either = vec![format!("(not (= s{other} {next}))")];
                either.extend(exit.allies.iter().map(|ally| format!("(= s{ally} {next})")));
                clear.push(or(&either));
            }
            writeln!(out, "(assert (=> {free} {}))", and(&clear)).unwrap();
            sides.push(free);
        }
        let split: Vec<String> = exit.partners.iter().map(|partner| format!("(= s{device} s{partner})")).collect();
        writeln!(out, "(assert (=> {} {}))  ; exit of {}", or(&split), or(&sides), problem.fets[device].name).unwrap();
    }
    out
}

/// Devices of split columns in a placement whose gate has no way out of its column, in the
/// frame of that placement.
pub fn stuck_gates(problem: &Problem, frame: &Frame, placement: &Placement) -> Vec<usize> {
    let slot = &placement.slot;
    let mut stuck = Vec::new();
    for exit in exits(problem, frame) {
        let column = slot[exit.device];
        if !exit.partners.iter().any(|&partner| slot[partner] == column) {
            continue;
        }
        let free = |next: Option<usize>| -> bool {
            let Some(next) = next.filter(|&next| next < frame.columns) else { return frame.edge_exit };
            let ally = exit.allies.iter().any(|&ally| slot[ally] == next);
            exit.same.iter().all(|&other| slot[other] != next) && (ally || exit.other.iter().all(|&other| slot[other] != next))
        };
        if !free(column.checked_sub(1)) && !free(Some(column + 1)) {
            stuck.push(exit.device);
        }
    }
    stuck
}

/// Whether an NMOS and a PMOS device of different gate nets may share a column.
pub fn splittable(problem: &Problem, frame: &Frame, nmos: usize, pmos: usize) -> bool {
    frame.split_fits(Kind::Nmos, problem.fets[nmos].width) && frame.split_fits(Kind::Pmos, problem.fets[pmos].width)
}

/// Gate net of every used gate column whose devices share one.
pub fn gates(problem: &Problem, placement: &Placement) -> Result<BTreeMap<usize, usize>, String> {
    let split = splits(problem, placement);
    let mut found = BTreeMap::new();
    for (device, fet) in problem.fets.iter().enumerate() {
        if !split.contains_key(&placement.slot[device]) {
            found.insert(placement.slot[device], fet.gate);
        }
    }
    Ok(found)
}

/// Gate nets of the NMOS and the PMOS device of every split column.
pub fn splits(problem: &Problem, placement: &Placement) -> BTreeMap<usize, [usize; 2]> {
    let mut at: BTreeMap<usize, [Option<usize>; 2]> = BTreeMap::new();
    for (device, fet) in problem.fets.iter().enumerate() {
        let index = if fet.kind == Kind::Nmos { 0 } else { 1 };
        at.entry(placement.slot[device]).or_default()[index] = Some(fet.gate);
    }
    at.into_iter()
        .filter_map(|(column, gates)| match gates {
            [Some(nmos), Some(pmos)] if nmos != pmos => Some((column, [nmos, pmos])),
            _ => None,
        })
        .collect()
}

/// Activ of every placed device, by device: the channel with the diffusion on both sides, which
/// stops short of a narrower neighbour's gate by Gat.d.
pub fn device_activ(problem: &Problem, rules: &Rules, frame: &Frame, placement: &Placement) -> BTreeMap<usize, Rect> {
    let mut at: BTreeMap<(Kind, usize), usize> = BTreeMap::new();
    for (device, fet) in problem.fets.iter().enumerate() {
        at.insert((fet.kind, placement.slot[device]), device);
    }
    let reach = frame.half_pitch + rules.contact_size / 2 + rules.activ_over_contact;
    let mut found = BTreeMap::new();
    for (&(kind, column), &device) in &at {
        let fet = &problem.fets[device];
        let gate_x = frame.gate_x(column);
        let (bottom, top) = frame.diffusion(kind, fet.width);
        // towards a neighbour across diffusion column `gap`: short of a narrower one's gate by
        // Gat.d, up to the next gate over a narrow gap, else past the contact
        let side = |neighbour: Option<usize>, gap: usize| -> i64 {
            let Some((next, other)) = neighbour.and_then(|next| at.get(&(kind, next)).map(|&other| (next, other))) else { return reach };
            let distance = (frame.gate_x(next) - gate_x).abs();
            if problem.fets[other].width < fet.width {
                distance - problem.length / 2 - rules.poly_to_activ
            } else if frame.narrow.contains(&gap) {
                distance
            } else {
                reach
            }
        };
        let left = side(column.checked_sub(1), column);
        let right = side(Some(column + 1), column + 1);
        found.insert(device, Rect::new(gate_x - left, bottom, gate_x + right, top));
    }
    found
}

/// Gate poly of every placed device, from its end cap past the diffusion to the gate row, or in
/// a split column to the far side of its own strip's jog track.
pub fn gate_poly(problem: &Problem, rules: &Rules, frame: &Frame, placement: &Placement) -> BTreeMap<usize, Rect> {
    let gate_y = frame.rows[frame.gate_row];
    let half_length = problem.length / 2;
    let split = splits(problem, placement);
    let mut found = BTreeMap::new();
    for (device, fet) in problem.fets.iter().enumerate() {
        let x = frame.gate_x(placement.slot[device]);
        let (bottom, top) = frame.diffusion(fet.kind, fet.width);
        let split = split.contains_key(&placement.slot[device]);
        let (bottom, top) = match fet.kind {
            Kind::Nmos => (bottom - rules.poly_endcap, if split { frame.jog_y.0 + half_length } else { gate_y }),
            Kind::Pmos => (if split { frame.jog_y.1 - half_length } else { gate_y }, top + rules.poly_endcap),
        };
        found.insert(device, Rect::new(x - half_length, bottom, x + half_length, top));
    }
    found
}
