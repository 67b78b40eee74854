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
    /// Widest NMOS and PMOS device under a pad on the row beside the gate row, whose contact
    /// keeps Cnt.e and whose poly keeps Gat.d from the device's own diffusion.
    pub beside_room: (i64, i64),
    /// Whether a jog from a gate to the next diffusion slot, at the contacted pitch, comes
    /// nearer than Gat.b to a gate in the next column: one of the same strip, which crosses
    /// the jog track, and one of the other strip that ends on the gate row.
    pub jog_blocked: (bool, bool),
    /// Whether a jog pad on the gate row, or a step, on the diffusion slot between a split
    /// column and the cell side keeps Gat.b from the other gate of that column, so that a jog
    /// can leave the column at the cell side.
    pub edge_exit: bool,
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
        let lattice = lattice(rules, length);
        let width = sites * template.site_width;
        if !narrow.is_empty() && lattice.saving == 0 {
            return Err("the rules leave no uncontacted gap narrower than a contacted one".into());
        }
        let columns = lattice.columns(width, narrow.len());
        if let Some(&outside) = narrow.iter().find(|&&column| column == 0 || column >= columns) {
            return Err(format!("narrow gap at diffusion column {outside} is not between two of the {columns} gate columns"));
        }
        let geometry = Geometry::new(rules, template, length, width, &lattice, columns, narrow)?;

        // ELEMENTS
        // Element numbers name the elements in the models and in the recorded routings, so
        // every kind keeps its place in this order and a new kind goes last.
        let mut items = Vec::new();
        geometry.rails(&mut items);
        if columns > 0 {
            geometry.rows_and_columns(&mut items);
            geometry.straps(&mut items);
            geometry.gate_pads(&mut items);
        }
        geometry.access_points(&mut items);
        let lanes = geometry.lanes(metal2);
        geometry.metal2(&lanes, &mut items);
        geometry.side_pads(&mut items);
        if columns > 0 {
            geometry.jogs(&mut items);
            geometry.rises(&mut items);
            geometry.jog_pads(&mut items);
        }

        let Geometry { half_pitch, margin, slots, rows, strips, pad, nmos_strap, pmos_strap, tracks, jog_y, split_room, exits, .. } = geometry;
        Ok(Frame {
            sites,
            width,
            height: template.height,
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
            beside_room: exits.beside_room,
            jog_blocked: exits.jog_blocked,
            edge_exit: exits.edge_exit,
            rows,
            gate_row: strips.gate_row,
            nmos_bottom: strips.nmos_bottom,
            nmos_top_max: strips.nmos_top_max,
            pmos_top: strips.pmos_top,
            pmos_bottom_min: strips.pmos_bottom_min,
            nmos_strap,
            pmos_strap,
            wire: rules.metal1_width,
            metal2,
            pad_poly: pad.poly,
            pad_shift: pad.shift,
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

    /// Whether a device of this kind and width leaves room for a pad of its gate on the row
    /// beside the gate row.
    pub fn beside_fits(&self, kind: Kind, width: i64) -> bool {
        match kind {
            Kind::Nmos => width <= self.beside_room.0,
            Kind::Pmos => width <= self.beside_room.1,
        }
    }

    pub fn find(&self, element: Element) -> Option<usize> {
        self.items.iter().position(|item| item.element == element)
    }
}

// FRAME GEOMETRY

/// Vertical extent of the two strips about the gate contact row.
struct Strips {
    gate_row: usize,
    nmos_bottom: i64,
    nmos_top_max: i64,
    pmos_top: i64,
    pmos_bottom_min: i64,
}

/// Gate contact sizes and the shift of a pad off its gate.
struct Pad {
    poly: i64,
    x: i64,
    y: i64,
    shift: i64,
    shifted_ok: bool,
}

/// Half sizes of a Via1 with its Metal1 landing and its Metal2.
struct Landing {
    via: i64,
    x: i64,
    y: i64,
    metal2_half: i64,
    metal2_end: i64,
}

/// Geometry shared by every element kind of one frame.
struct Geometry<'a> {
    rules: &'a Rules,
    template: &'a Template,
    length: i64,
    width: i64,
    columns: usize,
    half_pitch: i64,
    margin: i64,
    slots: Vec<i64>,
    rows: Vec<i64>,
    strips: Strips,
    pad: Pad,
    strap_width: i64,
    nmos_strap: (i64, i64),
    pmos_strap: (i64, i64),
    landing: Landing,
    tracks: Vec<i64>,
    jog_y: (i64, i64),
    split_room: (i64, i64),
    exits: SplitExits,
}

/// Where the gate of a split column can leave it: see the fields of the same names on Frame.
struct SplitExits {
    beside_room: (i64, i64),
    jog_blocked: (bool, bool),
    edge_exit: bool,
}

impl SplitExits {
    fn new(rules: &Rules, length: i64, half_pitch: i64, rows: &[i64], strips: &Strips, pad_poly: i64, jog_offset: i64) -> SplitExits {
        let gate_row = strips.gate_row;
        let clear = (rules.contact_size / 2 + rules.gate_contact_to_activ).max(pad_poly / 2 + rules.poly_to_activ);
        let beside_room = (rows[gate_row - 1] - clear - strips.nmos_bottom, strips.pmos_top - (rows[gate_row + 1] + clear));
        let half_length = length / 2;
        let jog_gap = (half_pitch - length) as f64;
        let across = (jog_offset - half_length).max(0) as f64;
        let space = rules.poly_space as f64;
        SplitExits {
            beside_room,
            jog_blocked: (jog_gap < space, jog_gap.hypot(across) < space),
            edge_exit: half_pitch - pad_poly / 2 - half_length >= rules.poly_space || half_pitch - length >= rules.poly_space,
        }
    }
}

fn push(items: &mut Vec<Item>, element: Element, shapes: Vec<(Layer, Rect)>, cost: i64, big: bool) {
    items.push(Item { element, shapes, cost, big });
}

/// Left end of the lattice, centred in the cell, and the x of every slot.
fn slot_positions(grid: i64, lattice: &Lattice, width: i64, columns: usize, narrow: &[usize]) -> (i64, Vec<i64>) {
    let half_pitch = lattice.half_pitch;
    let narrow_half = half_pitch - lattice.saving / 2;
    let margin = lattice.margin + ((width - lattice.width_for(columns, narrow.len())) / 2).div_euclid(grid) * grid;
    let mut slots = vec![margin];
    for column in 0..columns {
        for gap in [column, column + 1] {
            let step = if narrow.contains(&gap) { narrow_half } else { half_pitch };
            slots.push(slots.last().unwrap() + step);
        }
    }
    (margin, slots)
}

/// Metal1 rows on the template pitch that keep M1.b from both rails.
fn metal1_rows(rules: &Rules, template: &Template) -> Result<Vec<i64>, String> {
    let wire = rules.metal1_width;
    let rail_edge = template.rail_width / 2;
    let height = template.height;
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
    Ok(rows)
}

/// The gate contact row that leaves the most room to both strips, and the strips about it.
fn strips(rules: &Rules, template: &Template, rows: &[i64]) -> Result<Strips, String> {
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
    let clear = (contact / 2 + rules.gate_contact_to_activ).max(pad_poly / 2 + rules.poly_to_activ);
    let mut best: Option<(i64, usize)> = None;
    for (index, &row) in rows.iter().enumerate() {
        let nmos_top = nmos_limit.min(row - clear);
        let pmos_bottom = pmos_limit.max(row + clear);
        let room = (nmos_top - nmos_bottom).min(pmos_top - pmos_bottom);
        if best.map_or(true, |(value, _)| room > value) {
            best = Some((room, index));
        }
    }
    let gate_row = best.unwrap().1;
    let gate_y = rows[gate_row];
    let nmos_top_max = nmos_limit.min(gate_y - clear);
    let pmos_bottom_min = pmos_limit.max(gate_y + clear);
    if nmos_top_max - nmos_bottom < 2 * rules.activ_over_contact + contact || pmos_top - pmos_bottom_min < 2 * rules.activ_over_contact + contact {
        return Err("no room for a contacted device in one of the strips".into());
    }
    Ok(Strips { gate_row, nmos_bottom, nmos_top_max, pmos_top, pmos_bottom_min })
}

impl Pad {
    fn new(rules: &Rules, template: &Template, length: i64, half_pitch: i64) -> Pad {
        let grid = rules.grid;
        let contact = rules.contact_size;
        let wire = rules.metal1_width;
        let poly = contact + 2 * rules.poly_over_contact;

        // The contact with its endcap on every side, grown until it meets M1.d alone as far
        // as the wires of the rows beside it and the pads of the next gates allow.
        let room = (2 * (template.metal1_pitch - wire / 2 - rules.metal1_space)).min(2 * half_pitch - rules.metal1_space);
        let mut x = contact + 2 * rules.metal1_endcap;
        while x * x < rules.metal1_area && x + grid <= room {
            x += grid;
        }

        // A shifted pad leaves the far diffusion column free for a vertical wire.
        // Its poly keeps clear of the next gate, its Metal1 ends flush with the contact.
        let shift = (2 * half_pitch - length / 2 - rules.poly_space - poly / 2).div_euclid(grid) * grid;
        let far_wire = half_pitch - wire / 2;
        let shifted_ok = shift > 0 && far_wire - (contact / 2 - shift) >= rules.metal1_space;
        Pad { poly, x, y: x, shift, shifted_ok }
    }
}

/// Metal1 extent of the NMOS and the PMOS straps, long enough to reach the rows of their strip.
fn strap_extents(rules: &Rules, rows: &[i64], strips: &Strips, pad: &Pad) -> Result<((i64, i64), (i64, i64)), String> {
    let wire = rules.metal1_width;
    let gate_y = rows[strips.gate_row];
    let nmos_rows = &rows[..strips.gate_row];
    let pmos_rows = &rows[strips.gate_row + 1..];
    if nmos_rows.is_empty() || pmos_rows.is_empty() {
        return Err("the gate row leaves no row over a strip".into());
    }
    let nmos_strap = (
        (strips.nmos_bottom + rules.activ_over_contact - rules.metal1_endcap).min(nmos_rows[0] - wire / 2),
        nmos_rows[nmos_rows.len() - 1] + wire / 2,
    );
    let pmos_strap = (
        pmos_rows[0] - wire / 2,
        (strips.pmos_top - rules.activ_over_contact + rules.metal1_endcap).max(pmos_rows[pmos_rows.len() - 1] + wire / 2),
    );
    if gate_y - pad.y / 2 - nmos_strap.1 < rules.metal1_space || pmos_strap.0 - (gate_y + pad.y / 2) < rules.metal1_space {
        return Err("straps come too close to the gate pads".into());
    }
    Ok((nmos_strap, pmos_strap))
}

impl Landing {
    fn new(rules: &Rules, template: &Template) -> Landing {
        let via = rules.via1_size;
        let metal2_half = (via / 2 + rules.metal2_over_via1).max(rules.metal2_width / 2);
        // grow the Metal2 ends so a jumper between neighbouring rows meets its area
        let mut metal2_end = via / 2 + rules.metal2_endcap;
        while 2 * metal2_half * (template.metal1_pitch + 2 * metal2_end) < rules.metal2_area {
            metal2_end += rules.grid;
        }
        Landing { via, x: via / 2 + rules.metal1_endcap_via1, y: via / 2 + rules.metal1_over_via1, metal2_half, metal2_end }
    }

    /// Whether a via at x keeps its Metal1 and its Metal2 half a spacing inside the cell.
    fn clear(&self, rules: &Rules, x: i64, width: i64) -> bool {
        x - self.x >= (rules.metal1_space + 1) / 2
            && x + self.x <= width - (rules.metal1_space + 1) / 2
            && x - self.metal2_half >= (rules.metal2_space + 1) / 2
            && x + self.metal2_half <= width - (rules.metal2_space + 1) / 2
    }

    /// Metal1 landing of these half sizes, the via and its Metal2, at (x, y).
    fn shapes(&self, x: i64, y: i64, half_x: i64, half_y: i64) -> Vec<(Layer, Rect)> {
        vec![
            (Layer::Metal1, Rect::new(x - half_x, y - half_y, x + half_x, y + half_y)),
            (Layer::Via1, Rect::centred(x, y, self.via, self.via)),
            (Layer::Metal2, Rect::new(x - self.metal2_half, y - self.metal2_end, x + self.metal2_half, y + self.metal2_end)),
        ]
    }
}

/// Metal2 tracks of the block inside the cell, clear of its sides.
fn metal2_tracks(rules: &Rules, template: &Template, landing: &Landing, width: i64) -> Vec<i64> {
    let mut tracks = Vec::new();
    let mut x = template.metal2_offset;
    while x < width {
        if landing.clear(rules, x, width) {
            tracks.push(x);
        }
        x += template.metal2_pitch;
    }
    tracks
}

impl<'a> Geometry<'a> {
    fn new(rules: &'a Rules, template: &'a Template, length: i64, width: i64, lattice: &Lattice, columns: usize, narrow: &[usize]) -> Result<Geometry<'a>, String> {
        let (margin, slots) = slot_positions(rules.grid, lattice, width, columns, narrow);
        let rows = metal1_rows(rules, template)?;
        let strips = strips(rules, template, &rows)?;
        let pad = Pad::new(rules, template, length, lattice.half_pitch);
        let (nmos_strap, pmos_strap) = strap_extents(rules, &rows, &strips, &pad)?;
        let landing = Landing::new(rules, template);
        let tracks = metal2_tracks(rules, template, &landing, width);

        // JOG TRACKS, Gat.b apart about the gate row
        let half_length = length / 2;
        let gate_y = rows[strips.gate_row];
        let jog_offset = up((length + rules.poly_space + 1) / 2, rules.grid);
        let jog_y = (gate_y - jog_offset, gate_y + jog_offset);
        let split_room = (
            jog_y.0 + half_length - rules.poly_endcap - strips.nmos_bottom,
            strips.pmos_top - (jog_y.1 - half_length + rules.poly_endcap),
        );
        let exits = SplitExits::new(rules, length, lattice.half_pitch, &rows, &strips, pad.poly, jog_offset);

        Ok(Geometry {
            rules,
            template,
            length,
            width,
            columns,
            half_pitch: lattice.half_pitch,
            margin,
            slots,
            rows,
            strips,
            pad,
            strap_width: rules.contact_size + 2 * rules.metal1_endcap,
            nmos_strap,
            pmos_strap,
            landing,
            tracks,
            jog_y,
            split_room,
            exits,
        })
    }

    fn slot_x(&self, slot: usize) -> i64 {
        self.slots[slot]
    }

    fn slot_count(&self) -> usize {
        2 * self.columns + 1
    }

    fn gate_y(&self) -> i64 {
        self.rows[self.strips.gate_row]
    }

    /// Rows beside the gate row at these levels, as (level, y), where the cell has them.
    fn levels(&self, levels: &[i8]) -> Vec<(i8, i64)> {
        levels
            .iter()
            .filter_map(|&level| {
                let row = self.strips.gate_row as i64 + level as i64;
                (row >= 0 && (row as usize) < self.rows.len()).then(|| (level, self.rows[row as usize]))
            })
            .collect()
    }

    /// Shapes of a gate pad on this column, shift and row, and whether it meets M1.d alone.
    fn pad_shapes(&self, column: usize, shift: i8, y: i64) -> (Vec<(Layer, Rect)>, bool) {
        let (rules, pad, length) = (self.rules, &self.pad, self.length);
        let contact = rules.contact_size;
        let gate_x = self.slot_x(2 * column + 1);
        let centre = gate_x + pad_offset(shift, pad.shift, self.half_pitch);
        let metal = match shift {
            0 => Rect::centred(centre, y, pad.x, pad.y),
            _ if shift < 0 => Rect::new(centre + contact / 2 - pad.x, y - pad.y / 2, centre + contact / 2, y + pad.y / 2),
            _ => Rect::new(centre - contact / 2, y - pad.y / 2, centre - contact / 2 + pad.x, y + pad.y / 2),
        };
        // a pad on the diffusion column reaches back to its gate line
        let mut poly = Rect::centred(centre, y, pad.poly, pad.poly);
        poly = poly.union(&Rect::new(gate_x - length / 2, poly.y0, gate_x + length / 2, poly.y1));
        let cut = Rect::centred(centre, y, contact, contact);
        let big = metal.area() >= rules.metal1_area;
        (vec![(Layer::Metal1, metal), (Layer::Poly, poly), (Layer::Cont, cut)], big)
    }

    /// Whether poly and Metal1 keep half their spacing inside the cell sides.
    fn inside(&self, shapes: &[(Layer, Rect)]) -> bool {
        let poly_edge = (self.rules.poly_space + 1) / 2;
        let metal_edge = (self.rules.metal1_space + 1) / 2;
        shapes.iter().all(|(layer, rect)| {
            let edge = if *layer == Layer::Metal1 { metal_edge } else { poly_edge };
            rect.x0 >= edge && rect.x1 <= self.width - edge
        })
    }

    // ELEMENT KINDS

    fn rails(&self, items: &mut Vec<Item>) {
        let (width, height, rail) = (self.width, self.template.height, self.template.rail_width);
        push(items, Element::Rail(Kind::Nmos), vec![(Layer::Metal1, Rect::new(0, -rail / 2, width, rail / 2))], 0, true);
        push(items, Element::Rail(Kind::Pmos), vec![(Layer::Metal1, Rect::new(0, height - rail / 2, width, height + rail / 2))], 0, true);
    }

    fn rows_and_columns(&self, items: &mut Vec<Item>) {
        let (wire, rows) = (self.rules.metal1_width, &self.rows);
        for (row, &y) in rows.iter().enumerate() {
            for slot in 0..self.slot_count() - 1 {
                let (left, right) = (self.slot_x(slot), self.slot_x(slot + 1));
                let rect = Rect::new(left - wire / 2, y - wire / 2, right + wire / 2, y + wire / 2);
                push(items, Element::Row { row, slot }, vec![(Layer::Metal1, rect)], right - left, false);
            }
        }
        for slot in 0..self.slot_count() {
            let x = self.slot_x(slot);
            for row in 0..rows.len() - 1 {
                let rect = Rect::new(x - wire / 2, rows[row] - wire / 2, x + wire / 2, rows[row + 1] + wire / 2);
                push(items, Element::Column { slot, row }, vec![(Layer::Metal1, rect)], rows[row + 1] - rows[row], false);
            }
        }
    }

    /// Straps over every run of rows of a strip, each strip's tie after its straps.
    fn straps(&self, items: &mut Vec<Item>) {
        let (rules, rows, half_width) = (self.rules, &self.rows, self.strap_width / 2);
        let gate_row = self.strips.gate_row;
        for column in 0..=self.columns {
            let x = self.slot_x(2 * column);
            for (kind, strap, strip) in [(Kind::Nmos, self.nmos_strap, 0..gate_row), (Kind::Pmos, self.pmos_strap, gate_row + 1..rows.len())] {
                for low in strip.clone() {
                    for high in low..strip.end {
                        let (bottom, top) = run_extent(rows, rules.metal1_width, strap, kind, low, high);
                        let rect = Rect::new(x - half_width, bottom, x + half_width, top);
                        let big = rect.area() >= rules.metal1_area;
                        // a short run holds fewer contacts; each row it leaves out costs as much wire as two rows
                        let cost = (strip.len() - (high + 1 - low)) as i64 * 2 * self.template.metal1_pitch;
                        push(items, Element::Strap { column, kind, low, high }, vec![(Layer::Metal1, rect)], cost, big);
                    }
                }
                let tie = match kind {
                    Kind::Nmos => Rect::new(x - half_width, 0, x + half_width, strap.0),
                    Kind::Pmos => Rect::new(x - half_width, strap.1, x + half_width, self.template.height),
                };
                push(items, Element::Tie { column, kind }, vec![(Layer::Metal1, tie)], tie.height(), false);
            }
        }
    }

    /// Gate pads on the gate row, in every shift.
    fn gate_pads(&self, items: &mut Vec<Item>) {
        for column in 0..self.columns {
            for shift in [-2i8, -1, 0, 1, 2] {
                if shift != 0 && !self.pad.shifted_ok {
                    continue;
                }
                let (shapes, big) = self.pad_shapes(column, shift, self.gate_y());
                push(items, Element::Pad { column, shift, level: 0 }, shapes, 0, big);
            }
        }
    }

    /// Access points on every track and row, flat and upright. The router's via and the foot
    /// of its Metal2 are kept clear too.
    fn access_points(&self, items: &mut Vec<Item>) {
        let landing = &self.landing;
        for (track, &x) in self.tracks.iter().enumerate() {
            for (row, &y) in self.rows.iter().enumerate() {
                for upright in [false, true] {
                    let (half_x, half_y) = if upright { (landing.y, landing.x) } else { (landing.x, landing.y) };
                    push(items, Element::Access { track, row, upright }, landing.shapes(x, y, half_x, half_y), 0, false);
                }
            }
        }
    }

    /// Inner Metal2 lanes on the diffusion slots clear of the cell sides.
    fn lanes(&self, metal2: bool) -> Vec<i64> {
        if !metal2 || self.columns == 0 {
            return Vec::new();
        }
        (0..self.slot_count()).step_by(2).map(|slot| self.slot_x(slot)).filter(|&x| self.landing.clear(self.rules, x, self.width)).collect()
    }

    /// Vias, jumpers and spans of every lane.
    fn metal2(&self, lanes: &[i64], items: &mut Vec<Item>) {
        let (rows, landing) = (&self.rows, &self.landing);
        let half = landing.metal2_half;
        for (lane, &x) in lanes.iter().enumerate() {
            for (row, &y) in rows.iter().enumerate() {
                push(items, Element::Via { lane, row }, landing.shapes(x, y, landing.x, landing.y), 0, false);
            }
            for row in 0..rows.len() - 1 {
                let rect = Rect::new(x - half, rows[row], x + half, rows[row + 1]);
                push(items, Element::Jumper { lane, row }, vec![(Layer::Metal2, rect)], rows[row + 1] - rows[row], false);
            }
            if lane + 1 < lanes.len() {
                let next = lanes[lane + 1];
                for (row, &y) in rows.iter().enumerate() {
                    let rect = Rect::new(x - half, y - half, next + half, y + half);
                    push(items, Element::Span { lane, row }, vec![(Layer::Metal2, rect)], next - x, false);
                }
            }
        }
    }

    /// Gate pads on the row beside the gate row. The route model keeps those that clear the
    /// placed diffusion, so that the gate row itself is free there for a Metal1 run.
    fn side_pads(&self, items: &mut Vec<Item>) {
        for column in 0..self.columns {
            for (level, y) in self.levels(&[-1, 1]) {
                for shift in [-1i8, 0, 1] {
                    if shift != 0 && !self.pad.shifted_ok {
                        continue;
                    }
                    let (shapes, big) = self.pad_shapes(column, shift, y);
                    push(items, Element::Pad { column, shift, level }, shapes, 0, big);
                }
            }
        }
    }

    /// Poly along the jog tracks of both strips, for the gates of split columns, and the
    /// steps from one track to the other.
    fn jogs(&self, items: &mut Vec<Item>) {
        let half_length = self.length / 2;
        let jog_y = self.jog_y;
        for (kind, y) in [(Kind::Nmos, jog_y.0), (Kind::Pmos, jog_y.1)] {
            for slot in 0..self.slot_count() - 1 {
                let (left, right) = (self.slot_x(slot), self.slot_x(slot + 1));
                let shapes = vec![(Layer::Poly, Rect::new(left - half_length, y - half_length, right + half_length, y + half_length))];
                if self.inside(&shapes) {
                    push(items, Element::Jog { kind, slot }, shapes, right - left, false);
                }
            }
        }
        for slot in 0..self.slot_count() {
            let x = self.slot_x(slot);
            let shapes = vec![(Layer::Poly, Rect::new(x - half_length, jog_y.0 - half_length, x + half_length, jog_y.1 + half_length))];
            if self.inside(&shapes) {
                push(items, Element::Step { slot }, shapes, jog_y.1 - jog_y.0, false);
            }
        }
    }

    fn rises(&self, items: &mut Vec<Item>) {
        let half_length = self.length / 2;
        for column in 0..self.columns {
            let x = self.slot_x(2 * column + 1);
            for (kind, y) in [(Kind::Nmos, self.jog_y.0), (Kind::Pmos, self.jog_y.1)] {
                let shapes = vec![(Layer::Poly, Rect::new(x - half_length, y - half_length, x + half_length, y + half_length))];
                push(items, Element::Rise { column, kind }, shapes, self.length, false);
            }
        }
    }

    /// Gate contacts on the lattice slots that land on the jog tracks.
    fn jog_pads(&self, items: &mut Vec<Item>) {
        let (rules, pad, half_length, jog_y) = (self.rules, &self.pad, self.length / 2, self.jog_y);
        for slot in 0..self.slot_count() {
            let x = self.slot_x(slot);
            for (level, y) in self.levels(&[-1, 0, 1]) {
                let reach = match level {
                    -1 => Rect::new(x - half_length, y, x + half_length, jog_y.0 + half_length),
                    1 => Rect::new(x - half_length, jog_y.1 - half_length, x + half_length, y),
                    _ => Rect::new(x - half_length, jog_y.0 - half_length, x + half_length, jog_y.1 + half_length),
                };
                let metal = Rect::centred(x, y, pad.x, pad.y);
                let shapes = vec![
                    (Layer::Metal1, metal),
                    (Layer::Poly, Rect::centred(x, y, pad.poly, pad.poly).union(&reach)),
                    (Layer::Cont, Rect::centred(x, y, rules.contact_size, rules.contact_size)),
                ];
                if self.inside(&shapes) {
                    // a contact to poly costs as much wire as its pad is wide
                    push(items, Element::JogPad { slot, level }, shapes, pad.x, metal.area() >= rules.metal1_area);
                }
            }
        }
    }
}
