use crate::rules::Rules;

/// Frame geometry that does not depend on the width.
pub struct Lattice {
    pub half_pitch: i64,
    pub margin: i64,
    pub break_columns: usize,
    pub saving: i64,
}

impl Lattice {
    /// Gate columns at this width when `narrow` gaps are uncontacted.
    pub fn columns(&self, width: i64, narrow: usize) -> usize {
        ((width - 2 * self.margin + self.saving * narrow as i64).max(0) / (2 * self.half_pitch)) as usize
    }

    /// Least width in nm that holds this many gate columns with `narrow` uncontacted gaps.
    pub fn width_for(&self, columns: usize, narrow: usize) -> i64 {
        2 * self.margin + 2 * self.half_pitch * columns as i64 - self.saving * narrow as i64
    }
}

/// Value rounded up to a multiple of the grid.
pub(crate) fn up(value: i64, grid: i64) -> i64 {
    (value + grid - 1).div_euclid(grid) * grid
}

/// Distance from a gate's centre to the centre of the diffusion contacts beside it (Cnt.f).
pub fn contact_offset(rules: &Rules, length: i64) -> i64 {
    up(length / 2 + rules.contact_to_gate + rules.contact_size / 2, rules.grid)
}

/// Gate pitch across a contacted gap: the gate, Cnt.f on each side and the contact (Cnt.a).
/// A term of its own, apart from contact_offset, which places the contacts (R19).
pub fn contacted_pitch(rules: &Rules, length: i64) -> i64 {
    up(length + 2 * rules.contact_to_gate + rules.contact_size, 2 * rules.grid)
}

/// Gate pitch across an uncontacted gap over a series node: the gate and Gat.b.
pub fn uncontacted_pitch(rules: &Rules, length: i64) -> i64 {
    up(length + rules.poly_space, 2 * rules.grid)
}

pub fn lattice(rules: &Rules, length: i64) -> Lattice {
    let grid = rules.grid;
    let strap = rules.contact_size + 2 * rules.metal1_endcap;
    let pad_poly = rules.contact_size + 2 * rules.poly_over_contact;
    let contact_reach = rules.contact_size / 2 + rules.activ_over_contact;
    // contacted gap, two contacted diffusions across an empty column, strap to strap, pad to pad
    let half_pitch = (contacted_pitch(rules, length) / 2)
        .max(up((2 * contact_reach + rules.activ_space + 1) / 2, grid))
        .max(up((strap + rules.metal1_space + 1) / 2, grid))
        .max(up((pad_poly + rules.poly_space + 1) / 2, grid));
    let margin = up(contact_reach + (rules.activ_space + 1) / 2, grid).max(up(strap / 2 + (rules.metal1_space + 1) / 2, grid));
    let break_gap = 2 * contact_reach + rules.activ_space;
    let break_columns = ((break_gap + 2 * half_pitch - 1) / (2 * half_pitch)) as usize;
    // With breaks of more than one column, a narrow gap between two empty columns of a break
    // would shorten it, and the strip bound of R20 would no longer hold: no narrow gaps then.
    let saving = if break_columns == 1 { (2 * half_pitch - uncontacted_pitch(rules, length)).max(0) } else { 0 };
    Lattice { half_pitch, margin, break_columns, saving }
}
