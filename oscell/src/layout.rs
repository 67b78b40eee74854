// Shapes of a solved cell.

use std::collections::BTreeMap;

use crate::frame::{Element, Frame, Layer};
use crate::geom::Rect;
use crate::netlist::Kind;
use crate::place::{self, Placement};
use crate::problem::Problem;
use crate::rules::Rules;
use crate::solve::Solution;
use crate::template::Template;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Mask {
    Activ,
    GatPoly,
    Cont,
    Metal1,
    Metal1Pin,
    Via1,
    Metal2,
    PSD,
    NWell,
    Boundary,
}

impl Mask {
    pub fn gds(self) -> (i16, i16) {
        match self {
            Mask::Activ => (1, 0),
            Mask::GatPoly => (5, 0),
            Mask::Cont => (6, 0),
            Mask::Metal1 => (8, 0),
            Mask::Metal1Pin => (8, 2),
            Mask::Via1 => (19, 0),
            Mask::Metal2 => (10, 0),
            Mask::PSD => (14, 0),
            Mask::NWell => (31, 0),
            Mask::Boundary => (189, 4),
        }
    }
}

pub const LABEL: (i16, i16) = (8, 25);

#[derive(Clone, Debug)]
pub struct Label {
    pub text: String,
    pub x: i64,
    pub y: i64,
}

#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub width: i64,
    pub height: i64,
    pub shapes: BTreeMap<Mask, Vec<Rect>>,
    /// Metal1 and Metal2 shapes by net.
    pub metal: Vec<(usize, Layer, Rect)>,
    /// Gate area and diffusion area by net, from the drawn channels and diffusion regions (nm2).
    pub gate_area: BTreeMap<usize, i64>,
    pub diffusion_area: BTreeMap<usize, i64>,
    pub labels: Vec<Label>,
}

impl Cell {
    fn add(&mut self, mask: Mask, rect: Rect) {
        self.shapes.entry(mask).or_default().push(rect);
    }

    pub fn metal1_of(&self, net: usize) -> Vec<Rect> {
        self.metal.iter().filter(|(owner, layer, _)| *owner == net && *layer == Layer::Metal1).map(|(_, _, rect)| *rect).collect()
    }
}

/// Activ of every placed device, by device: the channel with the diffusion on both sides, which
/// stops short of a narrower neighbour's gate by Gat.d.
pub fn device_activ(problem: &Problem, rules: &Rules, frame: &Frame, placement: &Placement) -> BTreeMap<usize, Rect> {
    let mut at: BTreeMap<(Kind, usize), usize> = BTreeMap::new();
    for (device, fet) in problem.fets.iter().enumerate() {
        at.insert((fet.kind, placement.slot[device]), device);
    }
    let reach = frame.half_pitch + rules.contact_size / 2 + rules.activ_over_contact;
    let short_reach = 2 * frame.half_pitch - problem.length / 2 - rules.poly_to_activ;
    let mut found = BTreeMap::new();
    for (&(kind, column), &device) in &at {
        let fet = &problem.fets[device];
        let gate_x = frame.gate_x(column);
        let (bottom, top) = match kind {
            Kind::Nmos => (frame.nmos_bottom, frame.nmos_bottom + fet.width),
            Kind::Pmos => (frame.pmos_top - fet.width, frame.pmos_top),
        };
        let narrower = |other: Option<&usize>| other.map_or(false, |&other| problem.fets[other].width < fet.width);
        let left = if column > 0 && narrower(at.get(&(kind, column - 1))) { short_reach } else { reach };
        let right = if narrower(at.get(&(kind, column + 1))) { short_reach } else { reach };
        found.insert(device, Rect::new(gate_x - left, bottom, gate_x + right, top));
    }
    found
}

pub fn build(problem: &Problem, rules: &Rules, template: &Template, frame: &Frame, solution: &Solution) -> Result<Cell, String> {
    if solution.nets.len() != frame.items.len() || solution.placement.slot.len() != problem.fets.len() {
        return Err("the solution does not belong to this netlist and frame".into());
    }
    let width = frame.width;
    let height = frame.height;
    let mut cell = Cell {
        name: problem.cell.clone(),
        width,
        height,
        shapes: BTreeMap::new(),
        metal: Vec::new(),
        labels: Vec::new(),
        gate_area: BTreeMap::new(),
        diffusion_area: BTreeMap::new(),
    };
    let contact = rules.contact_size;
    let half_length = problem.length / 2;
    let gate_y = frame.rows[frame.gate_row];

    // WELLS, IMPLANT AND TAPS
    cell.add(Mask::Boundary, Rect::new(0, 0, width, height));
    cell.add(
        Mask::NWell,
        Rect::new(-template.nwell_overhang, template.nwell_bottom, width + template.nwell_overhang, template.nwell_top),
    );
    cell.add(
        Mask::PSD,
        Rect::new(-template.psd_overhang, template.psd_pmos_bottom, width + template.psd_overhang, template.psd_pmos_top),
    );
    cell.add(
        Mask::PSD,
        Rect::new(-template.psd_overhang, template.psd_tap_bottom, width + template.psd_overhang, template.psd_tap_top),
    );
    for (bottom, top) in [template.tap_vss, template.tap_vdd] {
        cell.add(Mask::Activ, Rect::new(template.tap_inset, bottom, width - template.tap_inset, top));
    }
    let mut x = template.tap_first;
    while x + template.tap_contact / 2 + rules.activ_over_contact <= width - template.tap_inset {
        for y in [0, height] {
            cell.add(Mask::Cont, Rect::centred(x, y, template.tap_contact, template.tap_contact));
        }
        x += template.tap_pitch;
    }

    // DEVICES BY COLUMN
    let placement = &solution.placement;
    let regions = place::regions(problem, frame.columns, placement)?;
    let strip_y = |kind: Kind, width: i64| match kind {
        Kind::Nmos => (frame.nmos_bottom, frame.nmos_bottom + width),
        Kind::Pmos => (frame.pmos_top - width, frame.pmos_top),
    };
    let contact_offset = crate::frame::contact_offset(rules, problem.length);
    let activ = device_activ(problem, rules, frame, placement);

    // diffusion beside the channels, by strip and diffusion column
    let mut pieces: Vec<(Kind, usize, Rect)> = Vec::new();
    for (&device, &rect) in &activ {
        let fet = &problem.fets[device];
        let (kind, column) = (fet.kind, placement.slot[device]);
        let gate_x = frame.gate_x(column);
        let (bottom, top) = strip_y(kind, fet.width);
        cell.add(Mask::Activ, rect);
        *cell.gate_area.entry(fet.gate).or_default() += Rect::new(gate_x - half_length, bottom, gate_x + half_length, top).area();
        pieces.push((kind, column, Rect::new(rect.x0, bottom, gate_x - half_length, top)));
        pieces.push((kind, column + 1, Rect::new(gate_x + half_length, bottom, rect.x1, top)));
        let (poly_bottom, poly_top) = match kind {
            Kind::Nmos => (bottom - rules.poly_endcap, gate_y),
            Kind::Pmos => (gate_y, top + rules.poly_endcap),
        };
        cell.add(Mask::GatPoly, Rect::new(gate_x - half_length, poly_bottom, gate_x + half_length, poly_top));
    }

    for region in &regions {
        let rects: Vec<Rect> = pieces.iter().filter(|(kind, column, _)| *kind == region.kind && *column == region.column).map(|(_, _, rect)| *rect).collect();
        *cell.diffusion_area.entry(region.net).or_default() += crate::geom::union_area(&rects);
    }

    // GATE CONTACTS
    for (&column, &gate) in &place::gates(problem, placement)? {
        let pad = frame.items.iter().enumerate().find(|(element, item)| {
            matches!(item.element, Element::Pad { column: at, .. } if at == column) && solution.nets[*element] == gate + 1
        });
        let (_, pad) = pad.ok_or_else(|| format!("gate pad of column {column} is not on {}", problem.nets[gate]))?;
        for rect in pad.rects(Layer::Poly) {
            cell.add(Mask::GatPoly, *rect);
        }
        for rect in pad.rects(Layer::Cont) {
            cell.add(Mask::Cont, *rect);
        }
    }

    // DIFFUSION CONTACTS, within the strap that was chosen
    for region in regions.iter().filter(|region| region.contacted) {
        let (kind, column) = (region.kind, region.column);
        let reach = frame.items.iter().enumerate().find_map(|(element, item)| match item.element {
            Element::Strap { column: at, kind: strip, reach } if at == column && strip == kind && solution.nets[element] == region.net + 1 => Some(reach),
            _ => None,
        });
        let reach = reach.ok_or_else(|| format!("diffusion column {column} of the {kind:?} strip has no strap on {}", problem.nets[region.net]))?;
        let narrow = region.devices.iter().map(|&device| problem.fets[device].width).min().unwrap();
        let (bottom, top) = strip_y(kind, narrow);
        let strap_span = frame.strap_span(kind, reach);
        let low = (bottom + rules.activ_over_contact).max(strap_span.0 + rules.metal1_endcap);
        let high = (top - rules.activ_over_contact).min(strap_span.1 - rules.metal1_endcap);
        let pitch = contact + rules.contact_space;
        let count = (high - low + rules.contact_space) / pitch;
        if count < 1 {
            return Err(format!("no room for a contact in diffusion column {column} of the {kind:?} strip"));
        }
        let stack = count * contact + (count - 1) * rules.contact_space;
        let start = low + ((high - low - stack) / 2).div_euclid(rules.grid) * rules.grid;
        // the contacts keep Cnt.f from the gate of the first device of the region
        let first = region.devices[0];
        let gate_x = frame.gate_x(placement.slot[first]);
        let x = if placement.slot[first] < column { gate_x + contact_offset } else { gate_x - contact_offset };
        for index in 0..count {
            let y0 = start + index * pitch;
            cell.add(Mask::Cont, Rect::new(x - contact / 2, y0, x + contact / 2, y0 + contact));
        }
    }

    // METAL
    for (element, item) in frame.items.iter().enumerate() {
        let net = solution.nets[element];
        if net == 0 || matches!(item.element, Element::Access { .. }) {
            continue;
        }
        for (layer, rect) in &item.shapes {
            let mask = match layer {
                Layer::Poly | Layer::Cont => continue,
                Layer::Metal1 => Mask::Metal1,
                Layer::Via1 => Mask::Via1,
                Layer::Metal2 => Mask::Metal2,
            };
            cell.add(mask, *rect);
            if *layer == Layer::Metal1 || *layer == Layer::Metal2 {
                cell.metal.push((net - 1, *layer, *rect));
            }
        }
    }

    // PINS AND LABELS
    for port in &problem.ports {
        let net = problem.nets.iter().position(|name| name == port).unwrap();
        let rects = cell.metal1_of(net);
        if rects.is_empty() {
            return Err(format!("port {port} has no Metal1"));
        }
        for rect in &rects {
            cell.add(Mask::Metal1Pin, *rect);
        }
        let (x, y) = if net == problem.vss {
            (width / 2, 0)
        } else if net == problem.vdd {
            (width / 2, height)
        } else {
            let access = frame.items.iter().enumerate().find_map(|(element, item)| match item.element {
                Element::Access { track, row, .. } if solution.nets[element] == net + 1 => Some((frame.tracks[track], frame.rows[row])),
                _ => None,
            });
            access.ok_or_else(|| format!("port {port} has no access point"))?
        };
        cell.labels.push(Label { text: port.clone(), x, y });
    }
    for shapes in cell.shapes.values_mut() {
        shapes.sort();
        shapes.dedup();
    }
    Ok(cell)
}
