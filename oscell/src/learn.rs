use crate::frame::Frame;
use crate::ilp::Linear;
use crate::netlist::Kind;
use crate::place::{self, Placement};
use crate::place_ilp::Rows;
use crate::problem::Problem;
use crate::refusal::Refusal;

/// Gate columns beyond the refused elements on either side that a cut names: the pads of a gate
/// column depend on the next one, and the gap after it on the one after that.
pub const MARGIN: usize = 2;

/// What a refusal rests on: which device, with which flip, holds each gate column of each
/// strip from `from` to `MARGIN` columns past the refused elements, or that none does. Where
/// `from` is past the left side of the cell, the x of every column named follows from these
/// facts and from the narrow gaps at and left of `from` (`narrow`: how many, and whether the
/// gap at `from` is one), which the placements left of it may reach in any way.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Cut {
    pub from: usize,
    pub narrow: Option<(usize, bool)>,
    pub facts: Vec<Fact>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Fact {
    pub kind: Kind,
    pub column: usize,
    pub device: Option<(usize, bool)>,
}

/// The gate columns that a refusal rests on, `MARGIN` included on both sides. Elements on a jog
/// track take the nets of split columns anywhere in the cell, so `grown` must tell whether more
/// split columns elsewhere could give them another net; then there is none.
pub fn window(frame: &Frame, refusal: &Refusal, grown: bool) -> Option<(usize, usize)> {
    if grown || refusal.elements.is_empty() {
        return None;
    }
    let (mut first, mut last) = (usize::MAX, 0);
    for &element in &refusal.elements {
        let item = &frame.items[element];
        let left = item.shapes.iter().map(|(_, rect)| rect.x0).min()?;
        let right = item.shapes.iter().map(|(_, rect)| rect.x1).max()?;
        // lattice slots as gate columns, outward from the element's sides
        let low = frame.slots.iter().position(|&x| x + frame.half_pitch >= left).unwrap_or(0);
        let high = frame.slots.iter().rposition(|&x| x - frame.half_pitch <= right).unwrap_or(0);
        first = first.min(low / 2);
        last = last.max(high / 2);
    }
    Some((first.saturating_sub(MARGIN), last + MARGIN))
}

/// The cut that the refusals of every frame tried for a placement rest on, given the window of
/// each, or none where a window is missing or the facts would name the whole placement, which
/// the enumeration excludes already.
pub fn cut(problem: &Problem, placement: &Placement, windows: &[Option<(usize, usize)>]) -> Option<Cut> {
    let used = placement.slot.iter().max().map_or(0, |&column| column + 1);
    let (mut from, mut last) = (usize::MAX, 0);
    for window in windows {
        let (low, high) = (*window)?;
        from = from.min(low);
        last = last.max(high);
    }
    if windows.is_empty() || (from == 0 && last + 1 >= used) {
        return None;
    }
    let last = last.min(used - 1);
    let narrow = (from > 0).then(|| narrow_at(problem, placement, from)).flatten();
    if from > 0 && narrow.is_none() {
        return None;
    }
    let mut facts = Vec::new();
    for kind in [Kind::Nmos, Kind::Pmos] {
        for column in from..=last {
            facts.push(Fact { kind, column, device: device_at(problem, placement, kind, column).map(|device| (device, placement.flip[device])) });
        }
    }
    Some(Cut { from, narrow, facts })
}

/// Narrow gaps at and left of diffusion column `from`, and whether `from` is one.
fn narrow_at(problem: &Problem, placement: &Placement, from: usize) -> Option<(usize, bool)> {
    let gaps = place::narrow_gaps(problem, placement).ok()?;
    Some((gaps.iter().filter(|&&gap| gap <= from).count(), gaps.contains(&from)))
}

fn device_at(problem: &Problem, placement: &Placement, kind: Kind, column: usize) -> Option<usize> {
    (0..problem.fets.len()).find(|&device| problem.fets[device].kind == kind && placement.slot[device] == column)
}

impl Cut {
    /// Whether a placement holds every fact.
    pub fn holds(&self, problem: &Problem, placement: &Placement) -> bool {
        self.facts.iter().all(|fact| device_at(problem, placement, fact.kind, fact.column).map(|device| (device, placement.flip[device])) == fact.device)
            && (self.from == 0 || narrow_at(problem, placement, self.from) == self.narrow)
    }

    /// Whether the cut names the left side of the cell, and so goes into the placement models:
    /// a count of narrow gaps has no row there.
    pub fn from_left(&self) -> bool {
        self.from == 0
    }

    /// The cut in the ILP placement model: fewer than all facts hold.
    pub fn add_rows(&self, problem: &Problem, rows: &mut Rows) {
        let mut value = Linear::default();
        let mut count = 0;
        for fact in &self.facts {
            match fact.device {
                Some((device, flip)) => {
                    value.add(&Linear::var(rows.at[device][fact.column]), 1);
                    let variable = Linear::var(rows.flip[device]);
                    value.add(&if flip { variable } else { Linear::constant(1).plus(&variable, -1) }, 1);
                    count += 2;
                }
                None => {
                    // empty: one less the devices of the strip there
                    let mut empty = Linear::constant(1);
                    for device in (0..problem.fets.len()).filter(|&device| problem.fets[device].kind == fact.kind) {
                        if let Some(&variable) = rows.at[device].get(fact.column) {
                            empty = empty.plus(&Linear::var(variable), -1);
                        }
                    }
                    value.add(&empty, 1);
                    count += 1;
                }
            }
        }
        rows.model.at_most(value, count - 1);
    }

    /// The cut in the SMT placement model.
    pub fn smt(&self, problem: &Problem) -> String {
        let mut terms = Vec::new();
        for fact in &self.facts {
            match fact.device {
                Some((device, flip)) => {
                    terms.push(format!("(= s{device} {})", fact.column));
                    terms.push(if flip { format!("f{device}") } else { format!("(not f{device})") });
                }
                None => {
                    for device in (0..problem.fets.len()).filter(|&device| problem.fets[device].kind == fact.kind) {
                        terms.push(format!("(not (= s{device} {}))", fact.column));
                    }
                }
            }
        }
        format!("(assert (not (and {})))", terms.join(" "))
    }
}
