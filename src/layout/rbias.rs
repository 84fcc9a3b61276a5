// Bias resistor

use super::geom::{Cell, Rect};
use super::ring::{substrate_ring, RING_WIDTH};
use super::rppd::folded;
use crate::netlist::{Circuit, Resistor};
use crate::pdk::{Layer, Rules};

/// Room between the resistor's implant and the substrate ring, above pSD.b and Sal.d.
const RING_CLEAR: i64 = 600;

/// The folded rppd of the beta multiplier: `segments` pieces of W by L in series
/// from PLUS to MINUS, inside a substrate ring on VSS.
pub fn draw(rules: &Rules, width: i64, length: i64, segments: usize) -> (Circuit, Cell) {
    let mut cell = Cell::new("rbias");
    let (resistor, start, end) = folded(rules, width, length, segments);
    cell.place(&resistor, 0, 0);
    cell.label("PLUS", Layer::Metal1, start);
    cell.label("MINUS", Layer::Metal1, end);

    let body = cell.bbox().unwrap();
    let outer = body.grow(RING_CLEAR + RING_WIDTH, RING_CLEAR + RING_WIDTH);
    cell.place(&substrate_ring(rules, outer), 0, 0);
    cell.label(
        "VSS",
        Layer::Metal1,
        Rect::new(outer.x0, outer.y0, outer.x1, outer.y0 + RING_WIDTH),
    );
    normalise(&mut cell);

    let node = |index: usize| match index {
        0 => "PLUS".to_string(),
        i if i == segments => "MINUS".to_string(),
        i => format!("R{i}"),
    };
    let circuit = Circuit {
        name: "rbias".into(),
        ports: ["PLUS", "MINUS", "VSS"].map(String::from).to_vec(),
        resistors: (0..segments)
            .map(|i| Resistor {
                name: format!("R{}", i + 1),
                w: width,
                l: length,
                plus: node(i),
                minus: node(i + 1),
                bulk: "VSS".into(),
            })
            .collect(),
        ..Default::default()
    };
    (circuit, cell)
}

/// Move the origin to the lower left corner of everything drawn.
pub fn normalise(cell: &mut Cell) {
    let corner = cell.bbox().unwrap();
    for (_, rect) in cell.shapes.iter_mut() {
        *rect = rect.shift(-corner.x0, -corner.y0);
    }
    for label in cell.labels.iter_mut() {
        label.rect = label.rect.shift(-corner.x0, -corner.y0);
    }
}
