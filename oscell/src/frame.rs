use crate::geom::Rect;
use crate::lattice::{lattice, up, Lattice};
use crate::netlist::Kind;
use crate::rules::Rules;
use crate::template::Template;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Poly,
    Cont,
    Metal1,
    Via1,
    Metal2,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Element {
    Rail(Kind),
    /// Metal1 along a row between lattice slots s and s+1.
    Row { row: usize, slot: usize },
    /// Metal1 along a slot between rows r and r+1.
    Column { slot: usize, row: usize },
    /// Metal1 over the contacts of a diffusion slot on rows low to high of its strip. The run
    /// that holds the strip's row nearest the rail goes on to the rail end of the diffusion.
    Strap { column: usize, kind: Kind, low: usize, high: usize },
    /// Metal1 from a strap to its rail.
    Tie { column: usize, kind: Kind },
    /// Gate contact with its Metal1, centred on the gate (0), shifted towards one side as far as
    /// the next gate allows (-1, 1), or onto the diffusion column where the next column is empty (-2, 2);
    /// on the gate row (level 0), or on the row next to it over a strip whose devices leave room (-1, 1).
    Pad { column: usize, shift: i8, level: i8 },
    /// Via1 on an inner Metal2 lane, Metal2 between rows r and r+1, and Metal2 between lanes l and l+1.
    Via { lane: usize, row: usize },
    Jumper { lane: usize, row: usize },
    Span { lane: usize, row: usize },
    /// Room for the block router's via on a pin; never drawn.
    Access { track: usize, row: usize, upright: bool },
    /// Poly along the jog track of a strip between lattice slots s and s+1.
    Jog { kind: Kind, slot: usize },
    /// Poly from the NMOS jog track to the PMOS one on a lattice slot.
    Step { slot: usize },
    /// Where the gate line of a column meets the jog track of a strip.
    Rise { column: usize, kind: Kind },
    /// Gate contact on a lattice slot that lands on the jog tracks: on the row beside the gate
    /// row with poly up to its own strip's track (-1, 1), or on the gate row across both (0).
    JogPad { slot: usize, level: i8 },
}

impl std::fmt::Display for Element {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        let strip = |kind: Kind| match kind {
            Kind::Nmos => "nmos",
            Kind::Pmos => "pmos",
        };
        match *self {
            Element::Rail(kind) => write!(f, "rail {}", strip(kind)),
            Element::Row { row, slot } => write!(f, "row {row} {slot}"),
            Element::Column { slot, row } => write!(f, "column {slot} {row}"),
            Element::Strap { column, kind, low, high } => write!(f, "strap {column} {} {low} {high}", strip(kind)),
            Element::Tie { column, kind } => write!(f, "tie {column} {}", strip(kind)),
            Element::Pad { column, shift, level } => write!(f, "pad {column} {shift} {level}"),
            Element::Via { lane, row } => write!(f, "via {lane} {row}"),
            Element::Jumper { lane, row } => write!(f, "jumper {lane} {row}"),
            Element::Span { lane, row } => write!(f, "span {lane} {row}"),
            Element::Access { track, row, upright } => write!(f, "access {track} {row} {}", if upright { "upright" } else { "flat" }),
            Element::Jog { kind, slot } => write!(f, "jog {} {slot}", strip(kind)),
            Element::Step { slot } => write!(f, "step {slot}"),
            Element::Rise { column, kind } => write!(f, "rise {column} {}", strip(kind)),
            Element::JogPad { slot, level } => write!(f, "jogpad {slot} {level}"),
        }
    }
}

/// An element from its name in solve.txt: kind, then lattice coordinates.
impl std::str::FromStr for Element {
    type Err = String;

    fn from_str(text: &str) -> Result<Element, String> {
        let words: Vec<&str> = text.split_whitespace().collect();
        let bad = || format!("'{text}' names no frame element");
        let index = |at: usize| words.get(at).and_then(|word| word.parse::<usize>().ok()).ok_or_else(bad);
        let offset = |at: usize| words.get(at).and_then(|word| word.parse::<i8>().ok()).ok_or_else(bad);
        let strip = |at: usize| match words.get(at) {
            Some(&"nmos") => Ok(Kind::Nmos),
            Some(&"pmos") => Ok(Kind::Pmos),
            _ => Err(bad()),
        };
        let (element, length) = match words.first().copied() {
            Some("rail") => (Element::Rail(strip(1)?), 2),
            Some("row") => (Element::Row { row: index(1)?, slot: index(2)? }, 3),
            Some("column") => (Element::Column { slot: index(1)?, row: index(2)? }, 3),
            Some("strap") => (Element::Strap { column: index(1)?, kind: strip(2)?, low: index(3)?, high: index(4)? }, 5),
            Some("tie") => (Element::Tie { column: index(1)?, kind: strip(2)? }, 3),
            Some("pad") => (Element::Pad { column: index(1)?, shift: offset(2)?, level: offset(3)? }, 4),
            Some("via") => (Element::Via { lane: index(1)?, row: index(2)? }, 3),
            Some("jumper") => (Element::Jumper { lane: index(1)?, row: index(2)? }, 3),
            Some("span") => (Element::Span { lane: index(1)?, row: index(2)? }, 3),
            Some("access") => {
                let upright = match words.get(3) {
                    Some(&"upright") => true,
                    Some(&"flat") => false,
                    _ => return Err(bad()),
                };
                (Element::Access { track: index(1)?, row: index(2)?, upright }, 4)
            }
            Some("jog") => (Element::Jog { kind: strip(1)?, slot: index(2)? }, 3),
            Some("step") => (Element::Step { slot: index(1)? }, 2),
            Some("rise") => (Element::Rise { column: index(1)?, kind: strip(2)? }, 3),
            Some("jogpad") => (Element::JogPad { slot: index(1)?, level: offset(2)? }, 3),
            _ => return Err(bad()),
        };
        if words.len() != length {
            return Err(bad());
        }
        Ok(element)
    }
}

#[derive(Clone, Debug)]
pub struct Item {
    pub element: Element,
    pub shapes: Vec<(Layer, Rect)>,
    /// Weight in the objective: wire length, or for a strap the contacts it leaves out.
    pub cost: i64,
    /// Large enough alone for the Metal1 minimum area.
    pub big: bool,
}

impl Item {
    pub fn rects(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |(shape_layer, _)| *shape_layer == layer).map(|(_, rect)| rect)
    }
}

#[derive(Clone, Debug)]
pub struct Frame {
    pub sites: i64,
    pub width: i64,
    pub height: i64,
    pub columns: usize,
    /// Half the contacted gate pitch.
    pub half_pitch: i64,
    pub margin: i64,
    /// Least distance from the cell side to the first diffusion column.
    pub edge: i64,
    pub break_columns: usize,
    /// Contacted pitch less uncontacted pitch: what a gap over a series node saves.
    pub saving: i64,
    /// Diffusion columns whose gap is uncontacted, at the uncontacted pitch.
    pub narrow: Vec<usize>,
    /// x of every lattice slot: diffusion columns on even slots, gates on odd ones.
    pub slots: Vec<i64>,
    /// Centre of the NMOS and PMOS jog tracks in the middle band.
    pub jog_y: (i64, i64),
    /// Widest NMOS and PMOS device whose gate may end on its own jog track, end cap included.
    pub split_room: (i64, i64),
    pub rows: Vec<i64>,
    pub gate_row: usize,
    pub nmos_bottom: i64,
    pub nmos_top_max: i64,
    pub pmos_top: i64,
    pub pmos_bottom_min: i64,
    pub nmos_strap: (i64, i64),
    pub pmos_strap: (i64, i64),
    pub wire: i64,
    pub metal2: bool,
    pub pad_poly: i64,
    pub pad_shift: i64,
    /// Metal2 tracks of the block, where pins are reached.
    pub tracks: Vec<i64>,
    /// Inner Metal2 lanes, one on every lattice slot clear of the cell sides.
    pub lanes: Vec<i64>,
    pub items: Vec<Item>,
}

/// Offset of a gate contact from its gate.
pub fn pad_offset(shift: i8, pad_shift: i64, half_pitch: i64) -> i64 {
    match shift {
        -2 => -half_pitch,
        2 => half_pitch,
        _ => shift as i64 * pad_shift,
    }
}

/// Metal1 of a strap over rows low to high: the row wires, and on to the strap's rail end when
/// the run holds the row nearest the rail.
fn run_extent(rows: &[i64], wire: i64, strap: (i64, i64), kind: Kind, low: usize, high: usize) -> (i64, i64) {
    let to_rail = holds_rail_row(rows.len(), kind, low, high);
    match kind {
        Kind::Nmos => (if to_rail { strap.0 } else { rows[low] - wire / 2 }, rows[high] + wire / 2),
        Kind::Pmos => (rows[low] - wire / 2, if to_rail { strap.1 } else { rows[high] + wire / 2 }),
    }
}

fn holds_rail_row(rows: usize, kind: Kind, low: usize, high: usize) -> bool {
    match kind {
        Kind::Nmos => low == 0,
        Kind::Pmos => high + 1 == rows,
    }
}

/// Diffusion contacts at x under a strap of this Metal1 extent, over diffusion of this extent:
/// as many as fit, centred. The strap's width gives each contact its M1.c1 endcap at the sides,
/// so M1.c is enough at its ends.
pub fn strap_contacts(rules: &Rules, x: i64, span: (i64, i64), diffusion: (i64, i64)) -> Vec<Rect> {
    let contact = rules.contact_size;
    let low = (diffusion.0 + rules.activ_over_contact).max(span.0 + rules.metal1_over_contact);
    let high = (diffusion.1 - rules.activ_over_contact).min(span.1 - rules.metal1_over_contact);
    if high - low < contact {
        return Vec::new();
    }
    let pitch = contact + rules.contact_space;
    let count = (high - low + rules.contact_space) / pitch;
    let stack = count * contact + (count - 1) * rules.contact_space;
    let start = low + ((high - low - stack) / 2).div_euclid(rules.grid) * rules.grid;
    (0..count).map(|index| Rect::new(x - contact / 2, start + index * pitch, x + contact / 2, start + index * pitch + contact)).collect()
}

impl Frame {
    /// The frame at a width with every gap contacted, which the placement models start from.
    pub fn new(rules: &Rules, template: &Template, length: i64, sites: i64, metal2: bool) -> Result<Frame, String> {
        Frame::with_gaps(rules, template, length, sites, metal2, &[])
    }

    /// The frame with these diffusion columns at the uncontacted pitch.
    pub fn with_gaps(rules: &Rules, template: &Template, length: i64, sites: i64, metal2: bool, narrow: &[usize]) -> Result<Frame, String> {
        let grid = rules.grid;
        let lattice = lattice(rules, length);
        let width = sites * template.site_width;
        let height = template.height;
        if !narrow.is_empty() && lattice.saving == 0 {
            return Err("the rules leave no uncontacted gap narrower than a contacted one".into());
        }
        let columns = lattice.columns(width, narrow.len());
        if let Some(&outside) = narrow.iter().find(|&&column| column == 0 || column >= columns) {
            return Err(format!("narrow gap at diffusion column {outside} is not between two of the {columns} gate columns"));
        }
        let half_pitch = lattice.half_pitch;
        let narrow_half = half_pitch - lattice.saving / 2;
        // the lattice is centred in the cell
        let margin = lattice.margin + ((width - lattice.width_for(columns, narrow.len())) / 2).div_euclid(grid) * grid;
        let mut slots = vec![margin];
        for column in 0..columns {
            for gap in [column, column + 1] {
                let step = if narrow.contains(&gap) { narrow_half } else { half_pitch };
                slots.push(slots.last().unwrap() + step);
            }
        }
        let wire = rules.metal1_width;
        let rail_edge = template.rail_width / 2;

        // ROWS
        let mut rows = Vec::new();
        let mut y = template.metal1_offset;
        while y < height {
            if y - wire / 2 - rules.metal1_space >= rail_edge && y + wire / 2 + rules.metal1_space <= height - rail_edge {
                rows.push(y);
            }
            y += template.metal1_pitch;
        }
        if rows.len() < 3 {
            return Err("fewer than three Metal1 rows fit between the rails".into());
        }

        // GATE CONTACT ROW AND STRIPS
        let contact = rules.contact_size;
        let pad_poly = contact + 2 * rules.poly_over_contact;
        let nmos_bottom = (template.psd_tap_top + rules.psd_to_ngate)
            .max(template.psd_tap_top + rules.psd_to_nactiv)
            .max(template.tap_vss.1 + rules.poly_to_activ + rules.poly_endcap);
        let pmos_top = (template.psd_pmos_top - rules.psd_over_pgate)
            .min(template.psd_pmos_top - rules.psd_over_pactiv)
            .min(template.tap_vdd.0 - rules.poly_to_activ - rules.poly_endcap);
        let nmos_limit = (template.nwell_bottom - rules.nwell_to_nactiv).min(template.psd_pmos_bottom - rules.psd_to_ngate);
        let pmos_limit = (template.nwell_bottom + rules.nwell_over_pactiv).max(template.psd_pmos_bottom + rules.psd_over_pgate);
        let mut best: Option<(i64, usize)> = None;
        for (index, &row) in rows.iter().enumerate() {
            let clear = (contact / 2 + rules.gate_contact_to_activ).max(pad_poly / 2 + rules.poly_to_activ);
            let nmos_top = nmos_limit.min(row - clear);
            let pmos_bottom = pmos_limit.max(row + clear);
            let room = (nmos_top - nmos_bottom).min(pmos_top - pmos_bottom);
            if best.map_or(true, |(value, _)| room > value) {
                best = Some((room, index));
            }
        }
        let gate_row = best.unwrap().1;
        let gate_y = rows[gate_row];
        let clear = (contact / 2 + rules.gate_contact_to_activ).max(pad_poly / 2 + rules.poly_to_activ);
        let nmos_top_max = nmos_limit.min(gate_y - clear);
        let pmos_bottom_min = pmos_limit.max(gate_y + clear);
        if nmos_top_max - nmos_bottom < 2 * rules.activ_over_contact + contact
            || pmos_top - pmos_bottom_min < 2 * rules.activ_over_contact + contact
        {
            return Err("no room for a contacted device in one of the strips".into());
        }

        let slot_x = |slot: usize| slots[slot];
        // GATE PAD: the contact with its endcap on every side, grown until it meets M1.d alone
        // as far as the wires of the rows beside it and the pads of the next gates allow
        let pad_room = (2 * (template.metal1_pitch - wire / 2 - rules.metal1_space)).min(2 * half_pitch - rules.metal1_space);
        let mut pad_x = contact + 2 * rules.metal1_endcap;
        while pad_x * pad_x < rules.metal1_area && pad_x + grid <= pad_room {
            pad_x += grid;
        }
        let pad_y = pad_x;
        // A shifted pad leaves the far diffusion column free for a vertical wire.
        // Its poly keeps clear of the next gate, its Metal1 ends flush with the contact.
        let pad_shift = (2 * half_pitch - length / 2 - rules.poly_space - pad_poly / 2).div_euclid(grid) * grid;
        let far_wire = half_pitch - wire / 2;
        let shifted_ok = pad_shift > 0 && far_wire - (contact / 2 - pad_shift) >= rules.metal1_space;
        let pad_shapes = |column: usize, shift: i8, y: i64| -> (Vec<(Layer, Rect)>, bool) {
            let gate_x = slot_x(2 * column + 1);
            let centre = gate_x + pad_offset(shift, pad_shift, half_pitch);
            let metal = match shift {
                0 => Rect::centred(centre, y, pad_x, pad_y),
                _ if shift < 0 => Rect::new(centre + contact / 2 - pad_x, y - pad_y / 2, centre + contact / 2, y + pad_y / 2),
                _ => Rect::new(centre - contact / 2, y - pad_y / 2, centre - contact / 2 + pad_x, y + pad_y / 2),
            };
            // a pad on the diffusion column reaches back to its gate line
            let mut poly = Rect::centred(centre, y, pad_poly, pad_poly);
            poly = poly.union(&Rect::new(gate_x - length / 2, poly.y0, gate_x + length / 2, poly.y1));
            let cut = Rect::centred(centre, y, contact, contact);
            let big = metal.area() >= rules.metal1_area;
            (vec![(Layer::Metal1, metal), (Layer::Poly, poly), (Layer::Cont, cut)], big)
        };

        // STRAPS, long enough to reach the rows of their strip
        let strap_width = contact + 2 * rules.metal1_endcap;
        let nmos_rows: Vec<i64> = rows[..gate_row].to_vec();
        let pmos_rows: Vec<i64> = rows[gate_row + 1..].to_vec();
        if nmos_rows.is_empty() || pmos_rows.is_empty() {
            return Err("the gate row leaves no row over a strip".into());
        }
        let nmos_strap = (
            (nmos_bottom + rules.activ_over_contact - rules.metal1_endcap).min(nmos_rows[0] - wire / 2),
            nmos_rows[nmos_rows.len() - 1] + wire / 2,
        );
        let pmos_strap = (
            pmos_rows[0] - wire / 2,
            (pmos_top - rules.activ_over_contact + rules.metal1_endcap).max(pmos_rows[pmos_rows.len() - 1] + wire / 2),
        );
        if gate_y - pad_y / 2 - nmos_strap.1 < rules.metal1_space || pmos_strap.0 - (gate_y + pad_y / 2) < rules.metal1_space {
            return Err("straps come too close to the gate pads".into());
        }

        // METAL2 TRACKS inside the cell, clear of its sides
        let via = rules.via1_size;
        let landing_x = via / 2 + rules.metal1_endcap_via1;
        let landing_y = via / 2 + rules.metal1_over_via1;
        let m2_half = (via / 2 + rules.metal2_over_via1).max(rules.metal2_width / 2);
        // grow the Metal2 ends so a jumper between neighbouring rows meets its area
        let mut m2_end = via / 2 + rules.metal2_endcap;
        let step = template.metal1_pitch;
        while 2 * m2_half * (step + 2 * m2_end) < rules.metal2_area {
            m2_end += grid;
        }
        let mut tracks = Vec::new();
        let mut x = template.metal2_offset;
        while x < width {
            let clear_m1 = x - landing_x >= (rules.metal1_space + 1) / 2 && x + landing_x <= width - (rules.metal1_space + 1) / 2;
            let clear_m2 = x - m2_half >= (rules.metal2_space + 1) / 2 && x + m2_half <= width - (rules.metal2_space + 1) / 2;
            if clear_m1 && clear_m2 {
                tracks.push(x);
            }
            x += template.metal2_pitch;
        }

        // ELEMENTS
        let slot_count = 2 * columns + 1;
        let mut items = Vec::new();
        let push = |items: &mut Vec<Item>, element, shapes: Vec<(Layer, Rect)>, cost, big| {
            items.push(Item { element, shapes, cost, big });
        };
        let rail = template.rail_width;
        push(&mut items, Element::Rail(Kind::Nmos), vec![(Layer::Metal1, Rect::new(0, -rail / 2, width, rail / 2))], 0, true);
        push(&mut items, Element::Rail(Kind::Pmos), vec![(Layer::Metal1, Rect::new(0, height - rail / 2, width, height + rail / 2))], 0, true);
        if columns > 0 {
            for (row, &y) in rows.iter().enumerate() {
                for slot in 0..slot_count - 1 {
                    let rect = Rect::new(slot_x(slot) - wire / 2, y - wire / 2, slot_x(slot + 1) + wire / 2, y + wire / 2);
                    push(&mut items, Element::Row { row, slot }, vec![(Layer::Metal1, rect)], slot_x(slot + 1) - slot_x(slot), false);
                }
            }
            for slot in 0..slot_count {
                for row in 0..rows.len() - 1 {
                    let rect = Rect::new(slot_x(slot) - wire / 2, rows[row] - wire / 2, slot_x(slot) + wire / 2, rows[row + 1] + wire / 2);
                    push(&mut items, Element::Column { slot, row }, vec![(Layer::Metal1, rect)], rows[row + 1] - rows[row], false);
                }
            }
            for column in 0..=columns {
                let x = slot_x(2 * column);
                for (kind, strap, strip) in [(Kind::Nmos, nmos_strap, 0..gate_row), (Kind::Pmos, pmos_strap, gate_row + 1..rows.len())] {
                    for low in strip.clone() {
                        for high in low..strip.end {
                            let (bottom, top) = run_extent(&rows, wire, strap, kind, low, high);
                            let rect = Rect::new(x - strap_width / 2, bottom, x + strap_width / 2, top);
                            let big = rect.area() >= rules.metal1_area;
                            // a short run holds fewer contacts; each row it leaves out costs as much wire as two rows
                            let cost = (strip.len() - (high + 1 - low)) as i64 * 2 * template.metal1_pitch;
                            push(&mut items, Element::Strap { column, kind, low, high }, vec![(Layer::Metal1, rect)], cost, big);
                        }
                    }
                    let tie = match kind {
                        Kind::Nmos => Rect::new(x - strap_width / 2, 0, x + strap_width / 2, strap.0),
                        Kind::Pmos => Rect::new(x - strap_width / 2, strap.1, x + strap_width / 2, height),
                    };
                    push(&mut items, Element::Tie { column, kind }, vec![(Layer::Metal1, tie)], tie.height(), false);
                }
            }
            for column in 0..columns {
                for shift in [-2i8, -1, 0, 1, 2] {
                    if shift != 0 && !shifted_ok {
                        continue;
                    }
                    let (shapes, big) = pad_shapes(column, shift, gate_y);
                    push(&mut items, Element::Pad { column, shift, level: 0 }, shapes, 0, big);
                }
            }
        }
        for (track, &x) in tracks.iter().enumerate() {
            for (row, &y) in rows.iter().enumerate() {
                for upright in [false, true] {
                    let (half_x, half_y) = if upright { (landing_y, landing_x) } else { (landing_x, landing_y) };
                    let rect = Rect::new(x - half_x, y - half_y, x + half_x, y + half_y);
                    // the router's via and the foot of its Metal2 are kept clear too
                    let shapes = vec![
                        (Layer::Metal1, rect),
                        (Layer::Via1, Rect::centred(x, y, via, via)),
                        (Layer::Metal2, Rect::new(x - m2_half, y - m2_end, x + m2_half, y + m2_end)),
                    ];
                    push(&mut items, Element::Access { track, row, upright }, shapes, 0, false);
                }
            }
        }
        let clear = |x: i64| {
            x - landing_x >= (rules.metal1_space + 1) / 2
                && x + landing_x <= width - (rules.metal1_space + 1) / 2
                && x - m2_half >= (rules.metal2_space + 1) / 2
                && x + m2_half <= width - (rules.metal2_space + 1) / 2
        };
        let lanes: Vec<i64> = if metal2 && columns > 0 { (0..slot_count).step_by(2).map(slot_x).filter(|&x| clear(x)).collect() } else { Vec::new() };
        for (lane, &x) in lanes.iter().enumerate() {
            for (row, &y) in rows.iter().enumerate() {
                let shapes = vec![
                    (Layer::Metal1, Rect::new(x - landing_x, y - landing_y, x + landing_x, y + landing_y)),
                    (Layer::Via1, Rect::centred(x, y, via, via)),
                    (Layer::Metal2, Rect::new(x - m2_half, y - m2_end, x + m2_half, y + m2_end)),
                ];
                push(&mut items, Element::Via { lane, row }, shapes, 0, false);
            }
            for row in 0..rows.len() - 1 {
                let rect = Rect::new(x - m2_half, rows[row], x + m2_half, rows[row + 1]);
                push(&mut items, Element::Jumper { lane, row }, vec![(Layer::Metal2, rect)], rows[row + 1] - rows[row], false);
            }
            if lane + 1 < lanes.len() {
                let next = lanes[lane + 1];
                for (row, &y) in rows.iter().enumerate() {
                    let rect = Rect::new(x - m2_half, y - m2_half, next + m2_half, y + m2_half);
                    push(&mut items, Element::Span { lane, row }, vec![(Layer::Metal2, rect)], next - x, false);
                }
            }
        }

        // Gate pads on the row beside the gate row; the route model keeps those that clear the
        // placed diffusion, so that the gate row itself is free there for a Metal1 run. They
        // come last so that the element numbers of recorded routings stay as they are.
        for column in 0..columns {
            for level in [-1i8, 1] {
                let row = gate_row as i64 + level as i64;
                if row < 0 || row as usize >= rows.len() {
                    continue;
                }
                for shift in [-1i8, 0, 1] {
                    if shift != 0 && !shifted_ok {
                        continue;
                    }
                    let (shapes, big) = pad_shapes(column, shift, rows[row as usize]);
                    push(&mut items, Element::Pad { column, shift, level }, shapes, 0, big);
                }
            }
        }

        // JOGS: a poly track over each strip, Gat.b apart about the gate row, for the gates of
        // split columns. They come after every older element for the same reason.
        let half_length = length / 2;
        let jog_offset = up((length + rules.poly_space + 1) / 2, grid);
        let jog_y = (gate_y - jog_offset, gate_y + jog_offset);
        let split_room = (jog_y.0 + half_length - rules.poly_endcap - nmos_bottom, pmos_top - (jog_y.1 - half_length + rules.poly_endcap));
        let poly_edge = (rules.poly_space + 1) / 2;
        let metal_edge = (rules.metal1_space + 1) / 2;
        let inside = |shapes: &[(Layer, Rect)]| {
            shapes.iter().all(|(layer, rect)| {
                let edge = if *layer == Layer::Metal1 { metal_edge } else { poly_edge };
                rect.x0 >= edge && rect.x1 <= width - edge
            })
        };
        if columns > 0 {
            for (kind, y) in [(Kind::Nmos, jog_y.0), (Kind::Pmos, jog_y.1)] {
                for slot in 0..slot_count - 1 {
                    let rect = Rect::new(slot_x(slot) - half_length, y - half_length, slot_x(slot + 1) + half_length, y + half_length);
                    let shapes = vec![(Layer::Poly, rect)];
                    if inside(&shapes) {
                        push(&mut items, Element::Jog { kind, slot }, shapes, slot_x(slot + 1) - slot_x(slot), false);
                    }
                }
            }
            for slot in 0..slot_count {
                let x = slot_x(slot);
                let shapes = vec![(Layer::Poly, Rect::new(x - half_length, jog_y.0 - half_length, x + half_length, jog_y.1 + half_length))];
                if inside(&shapes) {
                    push(&mut items, Element::Step { slot }, shapes, jog_y.1 - jog_y.0, false);
                }
            }
            for column in 0..columns {
                let x = slot_x(2 * column + 1);
                for (kind, y) in [(Kind::Nmos, jog_y.0), (Kind::Pmos, jog_y.1)] {
                    let shapes = vec![(Layer::Poly, Rect::new(x - half_length, y - half_length, x + half_length, y + half_length))];
                    push(&mut items, Element::Rise { column, kind }, shapes, length, false);
                }
            }
            for slot in 0..slot_count {
                let x = slot_x(slot);
                for level in [-1i8, 0, 1] {
                    let row = gate_row as i64 + level as i64;
                    if row < 0 || row as usize >= rows.len() {
                        continue;
                    }
                    let y = rows[row as usize];
                    let reach = match level {
                        -1 => Rect::new(x - half_length, y, x + half_length, jog_y.0 + half_length),
                        1 => Rect::new(x - half_length, jog_y.1 - half_length, x + half_length, y),
                        _ => Rect::new(x - half_length, jog_y.0 - half_length, x + half_length, jog_y.1 + half_length),
                    };
                    let metal = Rect::centred(x, y, pad_x, pad_y);
                    let shapes = vec![
                        (Layer::Metal1, metal),
                        (Layer::Poly, Rect::centred(x, y, pad_poly, pad_poly).union(&reach)),
                        (Layer::Cont, Rect::centred(x, y, contact, contact)),
                    ];
                    if inside(&shapes) {
                        // a contact to poly costs as much wire as its pad is wide
                        push(&mut items, Element::JogPad { slot, level }, shapes, pad_x, metal.area() >= rules.metal1_area);
                    }
                }
            }
        }

        Ok(Frame {
            sites,
            width,
            height,
            columns,
            half_pitch,
            margin,
            edge: lattice.margin,
            break_columns: lattice.break_columns,
            saving: lattice.saving,
            narrow: narrow.to_vec(),
            slots,
            jog_y,
            split_room,
            rows,
            gate_row,
            nmos_bottom,
            nmos_top_max,
            pmos_top,
            pmos_bottom_min,
            nmos_strap,
            pmos_strap,
            wire,
            metal2,
            pad_poly,
            pad_shift,
            tracks,
            lanes,
            items,
        })
    }

    pub fn slot_x(&self, slot: usize) -> i64 {
        self.slots[slot]
    }

    /// The width-free part of this frame.
    pub fn lattice(&self) -> Lattice {
        Lattice { half_pitch: self.half_pitch, margin: self.edge, break_columns: self.break_columns, saving: self.saving }
    }

    /// Gate columns that a placement model may use at this width: as many as fit when every
    /// one of `narrow` possible uncontacted gaps is taken.
    pub fn columns_with(&self, narrow: usize) -> usize {
        self.lattice().columns(self.width, narrow)
    }

    pub fn gate_x(&self, column: usize) -> i64 {
        self.slot_x(2 * column + 1)
    }

    pub fn diffusion_x(&self, column: usize) -> i64 {
        self.slot_x(2 * column)
    }

    /// Vertical extent of a device's diffusion.
    pub fn diffusion(&self, kind: Kind, width: i64) -> (i64, i64) {
        match kind {
            Kind::Nmos => (self.nmos_bottom, self.nmos_bottom + width),
            Kind::Pmos => (self.pmos_top - width, self.pmos_top),
        }
    }

    pub fn max_width(&self, kind: Kind) -> i64 {
        match kind {
            Kind::Nmos => self.nmos_top_max - self.nmos_bottom,
            Kind::Pmos => self.pmos_top - self.pmos_bottom_min,
        }
    }

    /// Whether a strap element runs on to the rail end of its diffusion.
    pub fn reaches_rail(&self, element: Element) -> bool {
        matches!(element, Element::Strap { kind, low, high, .. } if holds_rail_row(self.rows.len(), kind, low, high))
    }

    /// Metal1 extent of a strap over rows low to high.
    pub fn strap_span(&self, kind: Kind, low: usize, high: usize) -> (i64, i64) {
        let strap = match kind {
            Kind::Nmos => self.nmos_strap,
            Kind::Pmos => self.pmos_strap,
        };
        run_extent(&self.rows, self.wire, strap, kind, low, high)
    }

    /// Whether a device of this kind and width may share its column with a device of another
    /// gate net, its gate ending on its own jog track.
    pub fn split_fits(&self, kind: Kind, width: i64) -> bool {
        match kind {
            Kind::Nmos => width <= self.split_room.0,
            Kind::Pmos => width <= self.split_room.1,
        }
    }

    pub fn find(&self, element: Element) -> Option<usize> {
        self.items.iter().position(|item| item.element == element)
    }
}

