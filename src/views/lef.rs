// LEF abstract

use crate::layout::geom::{Cell, Rect};
use crate::pdk::Layer;
use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

fn microns(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn rect(layer: Layer, r: &Rect) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.lef_name().expect("a metal layer").to_string(),
        geometries: vec![LefGeometry::Shape(LefShape::Rect(
            LefPoint::new(microns(r.x0), microns(r.y0)),
            LefPoint::new(microns(r.x1), microns(r.y1)),
        ))],
        ..Default::default()
    }
}

/// Block abstract of a cell: its size, a pin on each port label and one
/// obstruction over the whole cell on every metal that it draws.
pub fn abstract_of(cell: &Cell, power: Option<&str>, ground: Option<&str>) -> Result<String, String> {
    let bbox = cell.bbox().ok_or(format!("{} is empty", cell.name))?;
    let mut block = LefMacro::new(&cell.name);
    block.class = Some(LefMacroClass::Block { tp: None });
    block.foreign = Some(LefForeign {
        cell_name: cell.name.clone(),
        pt: Some(LefPoint::new(microns(0), microns(0))),
        orient: Default::default(),
    });
    block.origin = Some(LefPoint::new(microns(0), microns(0)));
    block.size = Some((microns(bbox.x1), microns(bbox.y1)));

    for label in &cell.labels {
        let use_ = if Some(label.net.as_str()) == power {
            LefPinUse::Power
        } else if Some(label.net.as_str()) == ground {
            LefPinUse::Ground
        } else {
            LefPinUse::Signal
        };
        block.pins.push(LefPin {
            name: label.net.clone(),
            direction: Some(LefPinDirection::Inout),
            use_: Some(use_),
            ports: vec![LefPort {
                class: None,
                layers: vec![rect(label.layer, &label.rect)],
            }],
            ..Default::default()
        });
    }

    for layer in [
        Layer::Metal1,
        Layer::Metal2,
        Layer::Metal3,
        Layer::Metal4,
        Layer::Metal5,
        Layer::TopMetal1,
    ] {
        if cell.shapes.iter().any(|(l, _)| *l == layer) {
            block.obs.push(rect(layer, &bbox));
        }
    }

    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(block);
    let text = library
        .to_string()
        .map_err(|e| format!("cannot write the LEF of {}: {e:?}", cell.name))?;

    // drop the semicolon that lef21 0.2 writes after the macro name, which LEF readers refuse
    Ok(text.replacen(
        &format!("MACRO {} ; ", cell.name),
        &format!("MACRO {}", cell.name),
        1,
    ))
}
