use crate::frame::Frame;
use crate::learn::Cut;
use crate::netlist::Kind;
use crate::place::{self, Exit, Placement};
use crate::problem::Problem;

/// A first placement by diffusion trails: columns filled left to right, each strip continuing
/// its trail through a shared net or breaking, with the rules of placement alone checked as the
/// columns are laid. Depth first in a fixed order, cut off where the columns left cannot hold
/// the devices left, and stopped after `limit` nodes. The placement model confirms what it finds.
pub struct Found {
    pub placement: Option<Placement>,
    pub nodes: u64,
}

/// Nodes of the trail search booked as one count (a thousandth of a CP-SAT unit): the search
/// lays about 300,000 nodes a second, and CP-SAT spends a unit in one to two seconds
/// (doc/studies/backends.rst).
pub const NODES_PER_COUNT: u64 = 100;

/// Placement alone gives the trail search this part of its count: a quarter.
pub const SHARE: u64 = 4;

pub fn first_placement(problem: &Problem, frame: &Frame, limit: u64) -> Found {
    let mut accept = |_: &Placement| true;
    placement_where(problem, frame, limit, &[], &mut accept)
}

/// The first placement in the trail order that `accept` takes; those it refuses are passed by
/// and the search goes on, within the one node limit. Columns laid with the facts of a cut are
/// left at once where the placement cannot come out mirrored.
pub fn placement_where(problem: &Problem, frame: &Frame, limit: u64, cuts: &[Cut], accept: &mut dyn FnMut(&Placement) -> bool) -> Found {
    let mut search = Search::new(problem, frame, limit, cuts, accept);
    let found = search.column(0);
    let placement = found.then(|| search.placement());
    Found { placement, nodes: search.nodes }
}

/// A device with its orientation: the net on its left and on its right.
#[derive(Clone, Copy, PartialEq, Eq)]
struct Laid {
    device: usize,
    flip: bool,
}

struct Search<'a> {
    accept: &'a mut dyn FnMut(&Placement) -> bool,
    cuts: &'a [Cut],
    problem: &'a Problem,
    frame: &'a Frame,
    limit: u64,
    nodes: u64,
    strips: [Vec<usize>; 2],
    exits: Vec<Option<Exit>>,
    /// Column contents, NMOS then PMOS.
    columns: Vec<[Option<Laid>; 2]>,
    placed: Vec<bool>,
    /// Narrow gaps the series nodes of both strips can still make.
    series: usize,
    budget: i64,
}

impl<'a> Search<'a> {
    fn new(problem: &'a Problem, frame: &'a Frame, limit: u64, cuts: &'a [Cut], accept: &'a mut dyn FnMut(&Placement) -> bool) -> Search<'a> {
        let mut exits: Vec<Option<Exit>> = (0..problem.fets.len()).map(|_| None).collect();
        for exit in place::exits(problem, frame) {
            let device = exit.device;
            exits[device] = Some(exit);
        }
        let series = problem.narrowable(Kind::Nmos) + problem.narrowable(Kind::Pmos);
        Search {
            accept,
            cuts,
            problem,
            frame,
            limit,
            nodes: 0,
            strips: [problem.strip(Kind::Nmos), problem.strip(Kind::Pmos)],
            exits,
            columns: Vec::new(),
            placed: vec![false; problem.fets.len()],
            series,
            budget: frame.width - 2 * frame.edge,
        }
    }

    fn left(&self, laid: Laid) -> usize {
        let fet = &self.problem.fets[laid.device];
        if laid.flip {
            fet.drain
        } else {
            fet.source
        }
    }

    fn right(&self, laid: Laid) -> usize {
        let fet = &self.problem.fets[laid.device];
        if laid.flip {
            fet.source
        } else {
            fet.drain
        }
    }

    /// Lays column `column` and every one after it; true once every device is placed.
    fn column(&mut self, column: usize) -> bool {
        if self.placed.iter().all(|&done| done) {
            return self.complete();
        }
        if !self.room(column) {
            return false;
        }
        for choice in self.choices(column) {
            if self.nodes == self.limit {
                return false;
            }
            self.nodes += 1;
            self.lay(&choice);
            let good = self.exits_left_of(column) && !self.cut_off(column) && self.column(column + 1);
            if good {
                return true;
            }
            self.unlay(&choice);
        }
        false
    }

    /// Whether the columns up to this one hold every fact of a cut that ends here. The model
    /// keeps a placement whose device 0 lies in the left half, so with device 0 laid at half
    /// this column or less, the placement comes out as laid.
    fn cut_off(&self, column: usize) -> bool {
        let Some(first) = self.columns.iter().position(|laid| laid.iter().flatten().any(|laid| laid.device == 0)) else { return false };
        if 2 * first > column {
            return false;
        }
        self.cuts.iter().any(|cut| {
            cut.from_left()
                && cut.facts.iter().map(|fact| fact.column).max() == Some(column)
                && cut.facts.iter().all(|fact| {
                    let index = if fact.kind == Kind::Nmos { 0 } else { 1 };
                    self.columns[fact.column][index].map(|laid| (laid.device, laid.flip)) == fact.device
                })
        })
    }

    fn lay(&mut self, choice: &[Option<Laid>; 2]) {
        for laid in choice.iter().flatten() {
            self.placed[laid.device] = true;
        }
        self.columns.push(*choice);
    }

    fn unlay(&mut self, choice: &[Option<Laid>; 2]) {
        for laid in choice.iter().flatten() {
            self.placed[laid.device] = false;
        }
        self.columns.pop();
    }

    /// Whether the columns left can hold the devices left of each strip at this width.
    fn room(&self, column: usize) -> bool {
        let mut least = column;
        for index in 0..2 {
            let open = self.columns.last().and_then(|laid| laid[index]).map(|laid| self.right(laid));
            least = least.max(column + self.columns_needed(index, open));
        }
        // narrow gaps laid, and one more for each series node with a device still to place
        let waiting = (0..self.problem.nets.len())
            .filter_map(|net| self.problem.mergeable(net))
            .filter(|((a, _), (b, _))| !self.placed[*a] || !self.placed[*b])
            .count();
        let narrow = (self.narrow_count() + waiting).min(self.series);
        let pitch = 2 * self.frame.half_pitch;
        pitch * least as i64 - self.frame.saving * narrow as i64 <= self.budget
    }

    /// Fewest columns that the unplaced devices of a strip take: one each, and a break between
    /// trails, where a trail may continue from the open net of the last column.
    fn columns_needed(&self, index: usize, open: Option<usize>) -> usize {
        let devices: Vec<usize> = self.strips[index].iter().copied().filter(|&device| !self.placed[device]).collect();
        if devices.is_empty() {
            return 0;
        }
        let count = self.problem.nets.len();
        let mut parent: Vec<usize> = (0..count).collect();
        fn find(parent: &mut [usize], mut node: usize) -> usize {
            while parent[node] != node {
                parent[node] = parent[parent[node]];
                node = parent[node];
            }
            node
        }
        let mut degree = vec![0usize; count];
        for &device in &devices {
            let fet = &self.problem.fets[device];
            degree[fet.source] += 1;
            degree[fet.drain] += 1;
            let (a, b) = (find(&mut parent, fet.source), find(&mut parent, fet.drain));
            parent[a] = b;
        }
        let mut odd = vec![0usize; count];
        let mut part = vec![false; count];
        for net in 0..count {
            if degree[net] > 0 {
                let root = find(&mut parent, net);
                part[root] = true;
                odd[root] += degree[net] % 2;
            }
        }
        let trails: usize = (0..count).filter(|&root| part[root]).map(|root| (odd[root] / 2).max(1)).sum();
        // a break before the first trail where the open net leads nowhere left
        let stuck = open.map_or(false, |net| degree[net] == 0);
        devices.len() + (trails - 1) * self.frame.break_columns + if stuck { self.frame.break_columns } else { 0 }
    }

    /// GAPS: a narrow gap needs a series node that joins the two devices beside it in one strip,
    /// and in each strip such a node or no device on either side.
    fn narrow_allowed(&self, gap: usize) -> bool {
        if self.frame.saving <= 0 {
            return false;
        }
        let (before, after) = (self.columns[gap - 1], self.columns[gap]);
        let mut any = false;
        for index in 0..2 {
            match (before[index], after[index]) {
                (None, None) => {}
                (Some(left), Some(right)) => {
                    let net = self.right(left);
                    let joins = self.left(right) == net
                        && self.problem.mergeable(net).map_or(false, |((a, _), (b, _))| (a == left.device && b == right.device) || (b == left.device && a == right.device));
                    if !joins {
                        return false;
                    }
                    any = true;
                }
                _ => return false,
            }
        }
        any
    }

    /// Most narrow gaps with no two neighbours, where no pad clears both.
    fn narrow_count(&self) -> usize {
        let allowed: Vec<bool> = (1..self.columns.len()).map(|gap| self.narrow_allowed(gap)).collect();
        most_apart(&allowed)
    }

    /// Every option of the next column, in the order tried: both strips continuing their trails
    /// first, columns of one gate net before split columns.
    fn choices(&self, column: usize) -> Vec<[Option<Laid>; 2]> {
        let options: [Vec<Option<Laid>>; 2] = [self.options(0), self.options(1)];
        let mut found: Vec<(i64, [Option<Laid>; 2])> = Vec::new();
        for &nmos in &options[0] {
            for &pmos in &options[1] {
                // a column empty in both strips breaks both at once, never twice in a row
                let empty_before = self.columns.last().map_or(true, |laid| laid.iter().all(Option::is_none));
                if nmos.is_none() && pmos.is_none() && empty_before {
                    continue;
                }
                if let (Some(n), Some(p)) = (nmos, pmos) {
                    let (a, b) = (&self.problem.fets[n.device], &self.problem.fets[p.device]);
                    if a.gate != b.gate && !place::splittable(self.problem, self.frame, n.device, p.device) {
                        continue;
                    }
                }
                found.push((self.score(column, [nmos, pmos]), [nmos, pmos]));
            }
        }
        found.sort_by_key(|&(score, _)| -score);
        found.into_iter().map(|(_, choice)| choice).collect()
    }

    /// Options of one strip: a device facing the open net, or a break; after a break, any device.
    fn options(&self, index: usize) -> Vec<Option<Laid>> {
        let open = self.columns.last().and_then(|laid| laid[index]).map(|laid| self.right(laid));
        let mut found = vec![None];
        for &device in &self.strips[index] {
            if self.placed[device] {
                continue;
            }
            let fet = &self.problem.fets[device];
            for flip in [false, true] {
                if flip && fet.source == fet.drain {
                    continue;
                }
                let laid = Laid { device, flip };
                if open.map_or(true, |net| self.left(laid) == net) {
                    found.push(Some(laid));
                }
            }
        }
        found
    }

    fn score(&self, column: usize, choice: [Option<Laid>; 2]) -> i64 {
        let mut score = 0;
        for (index, laid) in choice.iter().enumerate() {
            let open = self.columns.last().and_then(|previous| previous[index]).is_some();
            match laid {
                Some(laid) => {
                    score += if open { 40 } else { 10 };
                    // a trail starts at an odd net, and ends where it can go on
                    let next = self.right(*laid);
                    let onward = self.strips[index].iter().any(|&other| other != laid.device && !self.placed[other] && {
                        let fet = &self.problem.fets[other];
                        fet.source == next || fet.drain == next
                    });
                    if onward {
                        score += 5;
                    }
                }
                None if open => score -= 20,
                None => {}
            }
        }
        if let [Some(n), Some(p)] = choice {
            if self.problem.fets[n.device].gate == self.problem.fets[p.device].gate {
                score += 30;
            }
        }
        let _ = column;
        score
    }

    /// SPLIT EXITS: a gate of a split column with no pad beside the gate row has a free side.
    /// Checked for the column before the last laid, whose neighbours are both known.
    fn exits_left_of(&self, column: usize) -> bool {
        column == 0 || self.exits_free(column - 1)
    }

    /// Exits of the devices in this column, with the columns laid so far.
    fn exits_free(&self, column: usize) -> bool {
        let here = self.columns[column];
        let (Some(n), Some(p)) = (here[0], here[1]) else { return true };
        if self.problem.fets[n.device].gate == self.problem.fets[p.device].gate {
            return true;
        }
        for laid in [n, p] {
            let Some(exit) = &self.exits[laid.device] else { continue };
            // a jog may end at the cell side only where the frame lets it
            let left = if column == 0 { self.frame.edge_exit } else { self.side_free(exit, column - 1) };
            let right = if column + 1 < self.columns.len() { self.side_free(exit, column + 1) } else { self.frame.edge_exit };
            if !left && !right {
                return false;
            }
        }
        true
    }

    fn side_free(&self, exit: &Exit, next: usize) -> bool {
        let there = self.columns[next];
        let at = |devices: &[usize]| there.iter().flatten().any(|laid| devices.contains(&laid.device));
        !at(&exit.same) && (!at(&exit.other) || at(&exit.allies))
    }

    fn complete(&mut self) -> bool {
        let last = self.columns.len();
        if last == 0 || !self.exits_free(last - 1) {
            return false;
        }
        let pitch = 2 * self.frame.half_pitch;
        if pitch * last as i64 - self.frame.saving * self.narrow_count() as i64 > self.budget {
            return false;
        }
        let placement = self.placement();
        (self.accept)(&placement)
    }

    /// The placement laid, mirrored where the model keeps the mirror image.
    fn placement(&self) -> Placement {
        let devices = self.problem.fets.len();
        let mut slot = vec![0; devices];
        let mut flip = vec![false; devices];
        for (column, laid) in self.columns.iter().enumerate() {
            for laid in laid.iter().flatten() {
                slot[laid.device] = column;
                flip[laid.device] = laid.flip;
            }
        }
        let last = self.columns.len();
        if devices > 0 && 2 * slot[0] > last - 1 {
            for device in 0..devices {
                slot[device] = last - 1 - slot[device];
                flip[device] = !flip[device];
            }
        }
        Placement { slot, flip }
    }
}

/// Most places taken in a row of allowed ones with no two neighbours taken.
pub fn most_apart(allowed: &[bool]) -> usize {
    // best counts with the last place taken and not
    let (mut taken, mut free): (Option<usize>, usize) = (None, 0);
    for &here in allowed {
        let with = here.then_some(free + 1);
        free = free.max(taken.unwrap_or(0));
        taken = with;
    }
    free.max(taken.unwrap_or(0))
}

#[cfg(test)]
mod tests {
    use super::most_apart;

    #[test]
    fn takes_every_other_place_of_a_run() {
        assert_eq!(most_apart(&[]), 0);
        assert_eq!(most_apart(&[false, false]), 0);
        assert_eq!(most_apart(&[true, true]), 1);
        assert_eq!(most_apart(&[true, true, true]), 2);
        assert_eq!(most_apart(&[true, false, true]), 2);
        assert_eq!(most_apart(&[false, true, true, false, true, true, true]), 3);
        assert_eq!(most_apart(&[true, true, true, true]), 2);
    }
}
