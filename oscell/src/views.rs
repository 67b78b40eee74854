// GDS and LEF of a solved cell.

use std::path::Path;

use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use lef21::{
    LefAntennaModel, LefDecimal, LefForeign, LefPinAntennaAttr, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinShape, LefPinUse, LefPoint, LefPort, LefShape, LefSymmetry,
};

use crate::frame::Layer;
use crate::geom::Rect;
use crate::layout::{Cell, LABEL};
use crate::netlist::Direction;
use crate::problem::Problem;

fn fixed_dates() -> GdsDateTimes {
    let epoch = chrono::NaiveDate::from_ymd_opt(2000, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
    GdsDateTimes { modified: epoch, accessed: epoch }
}

/// One top cell named after the cell, 1 nm database unit, fixed dates so that equal input gives equal bytes.
pub fn write_gds(cell: &Cell, path: &Path) -> Result<(), String> {
    let mut structure = GdsStruct::new(&cell.name);
    structure.dates = fixed_dates();
    for (mask, rects) in &cell.shapes {
        let (layer, datatype) = mask.gds();
        for rect in rects {
            let points = [(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1), (rect.x0, rect.y0)];
            let xy = points.iter().map(|&(x, y)| GdsPoint::new(x as i32, y as i32)).collect();
            structure.elems.push(GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy, ..Default::default() }));
        }
    }
    for label in &cell.labels {
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: LABEL.0,
            texttype: LABEL.1,
            xy: GdsPoint::new(label.x as i32, label.y as i32),
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new("osprey_carry");
    library.dates = fixed_dates();
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(structure);
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|error| error.to_string())?;
    }
    library.save(path).map_err(|error| format!("{}: {error:?}", path.display()))
}

fn um(value: i64) -> LefDecimal {
    LefDecimal::new(value, 3).normalize()
}

fn rect_shape(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(rect.x0), um(rect.y0)), LefPoint::new(um(rect.x1), um(rect.y1))))
}

fn layer_geometries(name: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: name.into(),
        geometries: rects.iter().map(rect_shape).collect(),
        vias: Vec::new(),
        except_pg_net: None,
        spacing: None,
        width: None,
    }
}

fn metal_name(layer: Layer) -> &'static str {
    match layer {
        Layer::Metal1 => "Metal1",
        Layer::Via1 => "Via1",
        Layer::Poly => "GatPoly",
        Layer::Cont => "Cont",
        Layer::Metal2 => "Metal2",
    }
}

/// CLASS CORE on the site; every pin carries all Metal1 of its net, the rest is obstruction.
pub fn lef_text(cell: &Cell, problem: &Problem, site: &str) -> Result<String, String> {
    let mut pins = Vec::new();
    let mut pin_nets = Vec::new();
    for port in &problem.ports {
        let net = problem.nets.iter().position(|name| name == port).unwrap();
        pin_nets.push(net);
        let rects = cell.metal1_of(net);
        let (direction, use_, shape) = if net == problem.vdd {
            (LefPinDirection::Inout, LefPinUse::Power, Some(LefPinShape::Abutment))
        } else if net == problem.vss {
            (LefPinDirection::Inout, LefPinUse::Ground, Some(LefPinShape::Abutment))
        } else {
            match problem.directions.get(port) {
                Some(Direction::Input) => (LefPinDirection::Input, LefPinUse::Signal, None),
                Some(Direction::Output) => (LefPinDirection::Output { tristate: false }, LefPinUse::Signal, None),
                _ => return Err(format!("port {port} has no signal direction")),
            }
        };
        // antenna data as the kit's LEF gives it: gate area on inputs, diffusion area on outputs
        let mut antenna_attrs = Vec::new();
        let mut antenna_model = None;
        let um2 = |area: i64| LefDecimal::new(area, 6).normalize();
        let attribute = |key: &str, area: i64| -> Result<LefPinAntennaAttr, String> {
            serde_json::from_value(serde_json::json!({"key": key, "val": um2(area).to_string(), "layer": "Metal1"}))
                .map_err(|error| format!("LEF antenna attribute: {error}"))
        };
        if net != problem.vdd && net != problem.vss {
            if let Some(&area) = cell.gate_area.get(&net) {
                antenna_model = Some(LefAntennaModel::Oxide1);
                antenna_attrs.push(attribute("ANTENNAGATEAREA", area)?);
            }
            if let Some(&area) = cell.diffusion_area.get(&net) {
                antenna_attrs.push(attribute("ANTENNADIFFAREA", area)?);
            }
        }
        pins.push(LefPin {
            name: port.clone(),
            antenna_model,
            antenna_attrs,
            ports: vec![LefPort { class: None, layers: vec![layer_geometries("Metal1", &rects)] }],
            direction: Some(direction),
            use_: Some(use_),
            shape,
            ..Default::default()
        });
    }
    let mut obstructions = Vec::new();
    for layer in [Layer::Metal1, Layer::Metal2] {
        let rects: Vec<Rect> = cell
            .metal
            .iter()
            .filter(|(owner, shape_layer, _)| *shape_layer == layer && (layer == Layer::Metal2 || !pin_nets.contains(owner)))
            .map(|(_, _, rect)| *rect)
            .collect();
        if !rects.is_empty() {
            obstructions.push(layer_geometries(metal_name(layer), &rects));
        }
    }
    let mut cell_macro = LefMacro::new(&cell.name);
    cell_macro.class = Some(LefMacroClass::Core { tp: None });
    cell_macro.foreign = Some(LefForeign { cell_name: cell.name.clone(), pt: Some(LefPoint::new(um(0), um(0))), orient: Default::default() });
    cell_macro.origin = Some(LefPoint::new(um(0), um(0)));
    cell_macro.size = Some((um(cell.width), um(cell.height)));
    cell_macro.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    cell_macro.site = Some(site.to_string());
    cell_macro.pins = pins;
    cell_macro.obs = obstructions;
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.bus_bit_chars = Some(('[', ']'));
    library.divider_char = Some('/');
    library.macros.push(cell_macro);
    library.to_string().map_err(|error| format!("LEF: {error:?}"))
}

pub fn write_lef(cell: &Cell, problem: &Problem, site: &str, path: &Path, command: &str) -> Result<(), String> {
    let body = lef_text(cell, problem, site)?;
    let text = format!("# Generated by `{command}`; do not edit.\n{body}");
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|error| error.to_string())?;
    }
    std::fs::write(path, text).map_err(|error| format!("{}: {error}", path.display()))
}
