use std::collections::BTreeMap;

use crate::frame::{Element, Frame, Item, Layer};
use crate::geom::Rect;
use crate::netlist::Kind;
use crate::place::{self, Placement, Region};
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

pub fn build(problem: &Problem, rules: &Rules, template: &Template, frame: &Frame, solution: &Solution) -> Result<Cell, String> {
    if solution.nets.len() != frame.items.len() || solution.placement.slot.len() != problem.fets.len() {
        return Err("the solution does not belong to this netlist and frame".into());
    }
    let mut cell = Cell {
        name: problem.cell.clone(),
        width: frame.width,
        height: frame.height,
        shapes: BTreeMap::new(),
        metal: Vec::new(),
        labels: Vec::new(),
        gate_area: BTreeMap::new(),
        diffusion_area: BTreeMap::new(),
    };
    cell.wells_and_taps(rules, template);
    let regions = place::regions(problem, frame.columns, &solution.placement)?;
    cell.devices(problem, rules, frame, &solution.placement, &regions);
    cell.gate_contacts(problem, frame, solution)?;
    cell.split_columns(problem, frame, solution)?;
    cell.jogs(frame, solution);
    cell.diffusion_contacts(problem, rules, frame, solution, &regions)?;
    cell.metal(frame, solution);
    cell.pins(problem, frame, solution)?;
    for shapes in cell.shapes.values_mut() {
        shapes.sort();
        shapes.dedup();
    }
    Ok(cell)
}

impl Cell {
    fn add_poly_and_cuts(&mut self, item: &Item) {
        for (layer, rect) in &item.shapes {
            match layer {
                Layer::Poly => self.add(Mask::GatPoly, *rect),
                Layer::Cont => self.add(Mask::Cont, *rect),
                _ => {}
            }
        }
    }

    /// WELLS, IMPLANT AND TAPS
    fn wells_and_taps(&mut self, rules: &Rules, template: &Template) {
        let (width, height) = (self.width, self.height);
        self.add(Mask::Boundary, Rect::new(0, 0, width, height));
        self.add(Mask::NWell, Rect::new(-template.nwell_overhang, template.nwell_bottom, width + template.nwell_overhang, template.nwell_top));
        self.add(Mask::PSD, Rect::new(-template.psd_overhang, template.psd_pmos_bottom, width + template.psd_overhang, template.psd_pmos_top));
        self.add(Mask::PSD, Rect::new(-template.psd_overhang, template.psd_tap_bottom, width + template.psd_overhang, template.psd_tap_top));
        for (bottom, top) in [template.tap_vss, template.tap_vdd] {
            self.add(Mask::Activ, Rect::new(template.tap_inset, bottom, width - template.tap_inset, top));
        }
        let mut x = template.tap_first;
        while x + template.tap_contact / 2 + rules.activ_over_contact <= width - template.tap_inset {
            for y in [0, height] {
                self.add(Mask::Cont, Rect::centred(x, y, template.tap_contact, template.tap_contact));
            }
            x += template.tap_pitch;
        }
    }

    /// DEVICES BY COLUMN, with the gate area and the diffusion area of every net
    fn devices(&mut self, problem: &Problem, rules: &Rules, frame: &Frame, placement: &Placement, regions: &[Region]) {
        let half_length = problem.length / 2;
        let activ = place::device_activ(problem, rules, frame, placement);
        let poly = place::gate_poly(problem, rules, frame, placement);

        // diffusion beside the channels, by strip and diffusion column
        let mut pieces: Vec<(Kind, usize, Rect)> = Vec::new();
        for (&device, &rect) in &activ {
            let fet = &problem.fets[device];
            let (kind, column) = (fet.kind, placement.slot[device]);
            let gate_x = frame.gate_x(column);
            let (bottom, top) = frame.diffusion(kind, fet.width);
            self.add(Mask::Activ, rect);
            *self.gate_area.entry(fet.gate).or_default() += Rect::new(gate_x - half_length, bottom, gate_x + half_length, top).area();
            pieces.push((kind, column, Rect::new(rect.x0, bottom, gate_x - half_length, top)));
            pieces.push((kind, column + 1, Rect::new(gate_x + half_length, bottom, rect.x1, top)));
            self.add(Mask::GatPoly, poly[&device]);
        }

        for region in regions {
            let rects: Vec<Rect> = pieces.iter().filter(|(kind, column, _)| *kind == region.kind && *column == region.column).map(|(_, _, rect)| *rect).collect();
            *self.diffusion_area.entry(region.net).or_default() += crate::geom::union_area(&rects);
        }
    }

    /// GATE CONTACTS
    fn gate_contacts(&mut self, problem: &Problem, frame: &Frame, solution: &Solution) -> Result<(), String> {
        for (&column, &gate) in &place::gates(problem, &solution.placement)? {
            let pad = frame.items.iter().enumerate().find(|(element, item)| {
                matches!(item.element, Element::Pad { column: at, .. } if at == column) && solution.nets[*element] == gate + 1
            });
            let (_, pad) = pad.ok_or_else(|| format!("gate pad of column {column} is not on {}", problem.nets[gate]))?;
            for rect in pad.rects(Layer::Poly) {
                self.add(Mask::GatPoly, *rect);
            }
            for rect in pad.rects(Layer::Cont) {
                self.add(Mask::Cont, *rect);
            }
        }
        Ok(())
    }

    /// SPLIT COLUMNS: each gate on a pad beside the gate row or on its rise to a jog track
    fn split_columns(&mut self, problem: &Problem, frame: &Frame, solution: &Solution) -> Result<(), String> {
        for (&column, pair) in &place::splits(problem, &solution.placement) {
            for &gate in pair {
                let reached = frame.items.iter().enumerate().any(|(element, item)| {
                    matches!(item.element, Element::Pad { column: at, .. } | Element::Rise { column: at, .. } if at == column) && solution.nets[element] == gate + 1
                });
                if !reached {
                    return Err(format!("gate {} of split column {column} has neither pad nor jog", problem.nets[gate]));
                }
            }
            for (element, item) in frame.items.iter().enumerate() {
                if matches!(item.element, Element::Pad { column: at, .. } if at == column) && solution.nets[element] > 0 {
                    self.add_poly_and_cuts(item);
                }
            }
        }
        Ok(())
    }

    /// JOGS
    fn jogs(&mut self, frame: &Frame, solution: &Solution) {
        for (element, item) in frame.items.iter().enumerate() {
            if solution.nets[element] == 0 || !matches!(item.element, Element::Jog { .. } | Element::Step { .. } | Element::Rise { .. } | Element::JogPad { .. }) {
                continue;
            }
            self.add_poly_and_cuts(item);
        }
    }

    /// DIFFUSION CONTACTS, within the strap that was chosen
    fn diffusion_contacts(&mut self, problem: &Problem, rules: &Rules, frame: &Frame, solution: &Solution, regions: &[Region]) -> Result<(), String> {
        let placement = &solution.placement;
        let contact_offset = crate::lattice::contact_offset(rules, problem.length);
        for region in regions.iter().filter(|region| region.contacted) {
            let (kind, column) = (region.kind, region.column);
            let run = frame.items.iter().enumerate().find_map(|(element, item)| match item.element {
                Element::Strap { column: at, kind: strip, low, high } if at == column && strip == kind && solution.nets[element] == region.net + 1 => Some((low, high)),
                _ => None,
            });
            let (low, high) = run.ok_or_else(|| format!("diffusion column {column} of the {kind:?} strip has no strap on {}", problem.nets[region.net]))?;
            let narrow = region.devices.iter().map(|&device| problem.fets[device].width).min().unwrap();
            // the contacts keep Cnt.f from the gate of the first device of the region
            let first = region.devices[0];
            let gate_x = frame.gate_x(placement.slot[first]);
            let x = if placement.slot[first] < column { gate_x + contact_offset } else { gate_x - contact_offset };
            let contacts = crate::frame::strap_contacts(rules, x, frame.strap_span(kind, low, high), frame.diffusion(kind, narrow));
            if contacts.is_empty() {
                return Err(format!("no room for a contact in diffusion column {column} of the {kind:?} strip"));
            }
            for rect in contacts {
                self.add(Mask::Cont, rect);
            }
        }
        Ok(())
    }

    /// METAL
    fn metal(&mut self, frame: &Frame, solution: &Solution) {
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
                self.add(mask, *rect);
                if *layer == Layer::Metal1 || *layer == Layer::Metal2 {
                    self.metal.push((net - 1, *layer, *rect));
                }
            }
        }
    }

    /// PINS AND LABELS
    fn pins(&mut self, problem: &Problem, frame: &Frame, solution: &Solution) -> Result<(), String> {
        for port in &problem.ports {
            let net = problem.nets.iter().position(|name| name == port).unwrap();
            let rects = self.metal1_of(net);
            if rects.is_empty() {
                return Err(format!("port {port} has no Metal1"));
            }
            for rect in &rects {
                self.add(Mask::Metal1Pin, *rect);
            }
            let (x, y) = if net == problem.vss {
                (self.width / 2, 0)
            } else if net == problem.vdd {
                (self.width / 2, self.height)
            } else {
                let access = frame.items.iter().enumerate().find_map(|(element, item)| match item.element {
                    Element::Access { track, row, .. } if solution.nets[element] == net + 1 => Some((frame.tracks[track], frame.rows[row])),
                    _ => None,
                });
                access.ok_or_else(|| format!("port {port} has no access point"))?
            };
            self.labels.push(Label { text: port.clone(), x, y });
        }
        Ok(())
    }
}
