use std::collections::BTreeMap;

use crate::lattice::Lattice;
use crate::netlist::{Direction, Kind, Subckt};

#[derive(Clone, Debug)]
pub struct Fet {
    pub name: String,
    pub kind: Kind,
    pub drain: usize,
    pub gate: usize,
    pub source: usize,
    pub width: i64,
}

#[derive(Clone, Debug)]
pub struct Problem {
    pub cell: String,
    pub nets: Vec<String>,
    pub ports: Vec<String>,
    pub directions: BTreeMap<String, Direction>,
    pub fets: Vec<Fet>,
    pub length: i64,
    pub vss: usize,
    pub vdd: usize,
    /// Stages from cell.toml: every device in one, the devices of a stage in neighbouring
    /// columns; empty when the solver is free.
    pub stages: Vec<Vec<usize>>,
}

impl Problem {
    /// Devices wider than their strip are split into equal fingers on the 5 nm grid.
    pub fn new(subckt: &Subckt, max_width: impl Fn(Kind) -> i64, grid: i64) -> Result<Problem, String> {
        let nets = subckt.nets();
        let index = |name: &str| nets.iter().position(|net| net == name).unwrap();
        let vss = subckt.supply(Kind::Nmos).ok_or("cell has no VSS port")?;
        let vdd = subckt.supply(Kind::Pmos).ok_or("cell has no VDD port")?;
        let mut fets = Vec::new();
        let mut length = None;
        for device in &subckt.devices {
            let expected_bulk = match device.kind {
                Kind::Nmos => vss,
                Kind::Pmos => vdd,
            };
            if device.bulk != expected_bulk {
                return Err(format!("{}: bulk must be {expected_bulk}, not {}", device.name, device.bulk));
            }
            if *length.get_or_insert(device.length_nm) != device.length_nm {
                return Err(format!("{}: every device must have the same length", device.name));
            }
            let limit = max_width(device.kind);
            for copy in 0..device.multiplier {
                let fingers = (device.width_nm + limit - 1) / limit;
                let steps = device.width_nm / grid;
                if steps * grid != device.width_nm {
                    return Err(format!("{}: width {} nm is off the {grid} nm grid", device.name, device.width_nm));
                }
                for finger in 0..fingers {
                    // spread the remainder over the first fingers
                    let base = steps / fingers;
                    let extra = if finger < steps % fingers { 1 } else { 0 };
                    let mut name = device.name.clone();
                    if device.multiplier > 1 {
                        name = format!("{name}.m{copy}");
                    }
                    if fingers > 1 {
                        name = format!("{name}.f{finger}");
                    }
                    fets.push(Fet {
                        name,
                        kind: device.kind,
                        drain: index(&device.drain),
                        gate: index(&device.gate),
                        source: index(&device.source),
                        width: (base + extra) * grid,
                    });
                }
            }
        }
        if fets.is_empty() {
            return Err(format!("{} has no devices", subckt.name));
        }
        Ok(Problem {
            cell: subckt.name.clone(),
            ports: subckt.ports.clone(),
            directions: subckt.directions.clone(),
            vss: index(vss),
            vdd: index(vdd),
            nets,
            fets,
            length: length.unwrap(),
            stages: Vec::new(),
        })
    }

    /// Stages by the device names of the CDL, each device in exactly one; fingers and copies
    /// of a device follow its name.
    pub fn set_stages(&mut self, groups: &[Vec<String>]) -> Result<(), String> {
        let mut stages = Vec::new();
        let mut named: Vec<&str> = Vec::new();
        for group in groups {
            let mut members = Vec::new();
            for name in group {
                if named.contains(&name.as_str()) {
                    return Err(format!("solve.stages names {name} twice"));
                }
                named.push(name);
                let found: Vec<usize> = (0..self.fets.len())
                    .filter(|&device| self.fets[device].name.split('.').next() == Some(name.as_str()))
                    .collect();
                if found.is_empty() {
                    return Err(format!("solve.stages names {name}, which is not a device of {}", self.cell));
                }
                members.extend(found);
            }
            stages.push(members);
        }
        let staged: Vec<usize> = stages.iter().flatten().copied().collect();
        if let Some(left) = (0..self.fets.len()).find(|device| !staged.contains(device)) {
            return Err(format!("solve.stages leaves out {}", self.fets[left].name.split('.').next().unwrap()));
        }
        self.stages = stages;
        Ok(())
    }

    pub fn strip(&self, kind: Kind) -> Vec<usize> {
        (0..self.fets.len()).filter(|&index| self.fets[index].kind == kind).collect()
    }

    pub fn is_port(&self, net: usize) -> bool {
        self.ports.contains(&self.nets[net])
    }

    pub fn signal_ports(&self) -> Vec<usize> {
        (0..self.nets.len())
            .filter(|&net| self.is_port(net) && net != self.vss && net != self.vdd)
            .collect()
    }

    /// Diffusion terminals of a net: (device, is_drain).
    pub fn terminals(&self, net: usize) -> Vec<(usize, bool)> {
        let mut found = Vec::new();
        for (index, fet) in self.fets.iter().enumerate() {
            if fet.source == net {
                found.push((index, false));
            }
            if fet.drain == net {
                found.push((index, true));
            }
        }
        found
    }

    pub fn drives_gate(&self, net: usize) -> bool {
        self.fets.iter().any(|fet| fet.gate == net)
    }

    /// An inner net with two diffusion terminals in one strip and no gate can stay uncontacted.
    pub fn mergeable(&self, net: usize) -> Option<((usize, bool), (usize, bool))> {
        if self.is_port(net) || self.drives_gate(net) {
            return None;
        }
        let terminals = self.terminals(net);
        if terminals.len() != 2 || terminals[0].0 == terminals[1].0 {
            return None;
        }
        if self.fets[terminals[0].0].kind != self.fets[terminals[1].0].kind {
            return None;
        }
        Some((terminals[0], terminals[1]))
    }

    /// Series nodes of a strip that join two devices and nothing else.
    pub fn merges(&self, kind: Kind) -> usize {
        (0..self.nets.len()).filter(|&net| self.mergeable(net).map_or(false, |((device, _), _)| self.fets[device].kind == kind)).count()
    }

    /// Series nodes of a strip that can be narrow together. Nodes that share a device lie on
    /// both sides of its gate, and no gate sits between two narrow gaps, so a stack whose k
    /// series nodes run in a chain narrows at most every other one: (k + 1) / 2 of them.
    pub fn narrowable(&self, kind: Kind) -> usize {
        let nodes: Vec<(usize, usize)> = (0..self.nets.len())
            .filter_map(|net| self.mergeable(net))
            .filter(|((device, _), _)| self.fets[*device].kind == kind)
            .map(|((first, _), (second, _))| (first, second))
            .collect();
        let mut seen = vec![false; nodes.len()];
        let mut total = 0;
        for start in 0..nodes.len() {
            if seen[start] {
                continue;
            }
            seen[start] = true;
            let mut chain = vec![start];
            let mut index = 0;
            while index < chain.len() {
                let (first, second) = nodes[chain[index]];
                for other in 0..nodes.len() {
                    let (a, b) = nodes[other];
                    if !seen[other] && [a, b].iter().any(|device| *device == first || *device == second) {
                        seen[other] = true;
                        chain.push(other);
                    }
                }
                index += 1;
            }
            total += (chain.len() + 1) / 2;
        }
        total
    }

    /// Columns of a strip's devices and its fewest breaks.
    pub fn strip_columns(&self, kind: Kind, break_columns: usize) -> usize {
        let count = self.strip(kind).len();
        if count == 0 {
            0
        } else {
            count + (self.trails(kind) - 1) * break_columns
        }
    }

    /// Least width in nm of one strip: its devices and fewest breaks at the contacted pitch, less
    /// a narrow gap for each series node that joins two devices and nothing else (R20), as many
    /// as can be narrow together.
    pub fn strip_width(&self, kind: Kind, lattice: &Lattice) -> i64 {
        lattice.width_for(self.strip_columns(kind, lattice.break_columns), self.narrowable(kind))
    }

    /// Least width in nm of the cell: the greater strip, and both strips together.
    pub fn least_width(&self, lattice: &Lattice) -> i64 {
        self.strip_width(Kind::Nmos, lattice).max(self.strip_width(Kind::Pmos, lattice)).max(self.joint_bound(lattice))
    }

    /// Least width in nm of both strips together. Over the used columns, each strip's empty
    /// columns number at least its breaks (times the break's columns) and one more for each
    /// narrow gap that the other strip's series node makes over them; a narrow gap may serve a
    /// series node of each strip, whatever their gates, because split columns join devices of
    /// two gate nets. The least over every split of the narrow gaps between these three kinds.
    pub fn joint_bound(&self, lattice: &Lattice) -> i64 {
        let (edge, pitch, saving) = (lattice.margin, 2 * lattice.half_pitch, lattice.saving);
        let strip = |kind: Kind| (self.strip_columns(kind, lattice.break_columns), self.narrowable(kind));
        let ((nmos, nmos_merges), (pmos, pmos_merges)) = (strip(Kind::Nmos), strip(Kind::Pmos));
        let matched = nmos_merges.min(pmos_merges);
        let mut least = i64::MAX;
        for both in 0..=matched {
            for over_nmos in 0..=pmos_merges - both {
                for over_pmos in 0..=nmos_merges - both {
                    let columns = (nmos + over_nmos).max(pmos + over_pmos) as i64;
                    let narrow = (both + over_nmos + over_pmos) as i64;
                    least = least.min(2 * edge + pitch * columns - saving * narrow);
                }
            }
        }
        least
    }

    pub fn merge_count(&self) -> usize {
        self.merges(Kind::Nmos) + self.merges(Kind::Pmos)
    }

    /// Fewest diffusion trails in a strip: one per connected part, more for odd nets.
    pub fn trails(&self, kind: Kind) -> usize {
        let devices = self.strip(kind);
        if devices.is_empty() {
            return 0;
        }
        let count = self.nets.len();
        let mut parent: Vec<usize> = (0..count).collect();
        fn find(parent: &mut Vec<usize>, node: usize) -> usize {
            let mut root = node;
            while parent[root] != root {
                root = parent[root];
            }
            parent[node] = root;
            root
        }
        let mut degree = vec![0usize; count];
        let mut used = vec![false; count];
        for &device in &devices {
            let fet = &self.fets[device];
            degree[fet.source] += 1;
            degree[fet.drain] += 1;
            used[fet.source] = true;
            used[fet.drain] = true;
            let (a, b) = (find(&mut parent, fet.source), find(&mut parent, fet.drain));
            parent[a] = b;
        }
        let mut odd: BTreeMap<usize, usize> = BTreeMap::new();
        let mut parts: BTreeMap<usize, ()> = BTreeMap::new();
        for net in 0..count {
            if used[net] {
                let root = find(&mut parent, net);
                parts.insert(root, ());
                if degree[net] % 2 == 1 {
                    *odd.entry(root).or_default() += 1;
                }
            }
        }
        parts.keys().map(|root| (odd.get(root).copied().unwrap_or(0) / 2).max(1)).sum()
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::parse;

    const NAND_AND: &str = "\
.SUBCKT t A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 n A i VSS sg13_lv_nmos w=640n l=130n
MN1 i B VSS VSS sg13_lv_nmos w=640n l=130n
MN2 Y n VSS VSS sg13_lv_nmos w=2000n l=130n
MP0 n A VDD VDD sg13_lv_pmos w=840n l=130n
MP1 n B VDD VDD sg13_lv_pmos w=840n l=130n
MP2 Y n VDD VDD sg13_lv_pmos w=1120n l=130n m=2
.ENDS
";

    #[test]
    fn folds_and_counts_trails() {
        let subckt = &parse(NAND_AND, "t.cdl").unwrap()[0];
        let problem = Problem::new(subckt, |kind| if kind == Kind::Nmos { 960 } else { 1240 }, 5).unwrap();
        let widths: Vec<i64> = problem.fets.iter().map(|fet| fet.width).collect();
        assert_eq!(widths, [640, 640, 670, 665, 665, 840, 840, 1120, 1120]);
        assert_eq!(widths[2..5].iter().sum::<i64>(), 2000);
        let inner = problem.nets.iter().position(|net| net == "i").unwrap();
        assert!(problem.mergeable(inner).is_some());
        assert!(problem.mergeable(problem.vss).is_none());
        // NMOS: n-i-VSS chain plus three Y-VSS fingers: odd nets n and Y, one trail
        assert_eq!(problem.trails(Kind::Nmos), 1);
        assert_eq!(problem.trails(Kind::Pmos), 1);
    }
}
