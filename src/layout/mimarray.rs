// Common-centroid MIM array

use super::geom::{Cell, Rect};
use super::mim::capacitor;
use super::rbias::normalise;
use crate::netlist::{Capacitor, Circuit};
use crate::pdk::{Layer, Rules};

/// Metal5 gap between neighbouring bottom plates. It leaves room for the B
/// plates' Metal5 crossing at the centre with Mn.b on both sides.
pub const PLATE_GAP: i64 = 1200;

const VIA: i64 = 190;

/// Two matched capacitors A and B of two units each, placed A B over B A, under
/// one TopMetal1 plate (TOP). A ring of dummy units with their own bottom plate
/// (DUM) surrounds them. The B plates meet in Metal5 across the centre and the
/// A plates in Metal4 below it.
pub fn draw(rules: &Rules, width: i64, length: i64) -> (Circuit, Cell) {
    let mut cell = Cell::new("mimarray");
    let unit = capacitor(rules, width, length);
    let margin = rules.mim_c;
    let (plate_w, plate_l) = (width + 2 * margin, length + 2 * margin);
    let (pitch_x, pitch_y) = (plate_w + PLATE_GAP, plate_l + PLATE_GAP);

    // place a 4 by 4 grid, the inner 2 by 2 being the matched units
    let mut plates = Vec::new();
    for row in 0..4 {
        for column in 0..4 {
            let (x, y) = (column * pitch_x, row * pitch_y);
            for (layer, rect) in &unit.shapes {
                if *layer != Layer::Metal5 {
                    cell.add(*layer, rect.shift(x + margin, y + margin));
                }
            }
            let inner = (1..3).contains(&row) && (1..3).contains(&column);
            plates.push((row, column, inner, Rect::new(x, y, x + plate_w, y + plate_l)));
        }
    }
    let core = |row: i64, column: i64| plates.iter().find(|p| p.0 == row && p.1 == column).unwrap().3;
    let (bottom_left, bottom_right, top_right) = (core(1, 1), core(1, 2), core(2, 2));
    for (_, _, inner, plate) in &plates {
        if *inner {
            cell.add(Layer::Metal5, *plate);
        }
    }

    // join the dummy plates into one frame
    let all = plates.iter().map(|p| p.3).reduce(|a, b| a.union(&b)).unwrap();
    let hole = bottom_left.union(&top_right).grow(PLATE_GAP, PLATE_GAP);
    for side in [
        Rect::new(all.x0, all.y0, all.x1, hole.y0),
        Rect::new(all.x0, hole.y1, all.x1, all.y1),
        Rect::new(all.x0, hole.y0, hole.x0, hole.y1),
        Rect::new(hole.x1, hole.y0, all.x1, hole.y1),
    ] {
        cell.add(Layer::Metal5, side);
    }

    // cross B at the centre in Metal5, kept Mn.b clear of the A plates
    let (cx0, cy0) = (bottom_left.x1, bottom_left.y1);
    let (cx1, cy1) = (top_right.x0, top_right.y0);
    let space = rules.mn_b;
    let reach = 500;
    cell.add(
        Layer::Metal5,
        Rect::new(cx0 + space, cy0 - reach, cx1 + reach, cy1 - space),
    );
    cell.add(
        Layer::Metal5,
        Rect::new(cx0 - reach, cy0 + space, cx1 - space, cy1 + reach),
    );

    // join A under the centre in Metal4, with a via into each A plate's corner
    let inset = 300;
    let a_start = (cx0 - inset, cy0 - inset);
    let a_end = (cx1 + inset, cy1 + inset);
    let pad = VIA / 2 + rules.mn_c1;
    cell.add(
        Layer::Metal4,
        Rect::new(a_start.0 - pad, a_start.1 - pad, a_end.0 + pad, a_end.1 + pad),
    );
    for (x, y) in [a_start, a_end] {
        cell.add(Layer::Via4, Rect::centered(x, y, VIA, VIA));
    }

    // join the units' top plates into one
    let tops = cell.bbox_of(&[Layer::TopMetal1]).unwrap();
    cell.add(Layer::TopMetal1, tops);

    cell.label("TOP", Layer::TopMetal1, tops);
    cell.label("BA", Layer::Metal5, bottom_left);
    cell.label("BB", Layer::Metal5, bottom_right);
    cell.label("DUM", Layer::Metal5, Rect::new(all.x0, all.y0, all.x1, hole.y0));
    normalise(&mut cell);

    let mut capacitors = Vec::new();
    let mut dummies = 0;
    for (row, column, inner, _) in &plates {
        let (name, bottom) = match (inner, row, column) {
            (true, 1, 1) => ("CA1".to_string(), "BA"),
            (true, 2, 2) => ("CA2".to_string(), "BA"),
            (true, 1, 2) => ("CB1".to_string(), "BB"),
            (true, 2, 1) => ("CB2".to_string(), "BB"),
            _ => {
                dummies += 1;
                (format!("CD{dummies}"), "DUM")
            }
        };
        capacitors.push(Capacitor {
            name,
            w: width,
            l: length,
            top: "TOP".into(),
            bottom: bottom.into(),
        });
    }
    capacitors.sort_by_key(|c| (c.name.starts_with("CD"), c.name.len(), c.name.clone()));
    let circuit = Circuit {
        name: "mimarray".into(),
        ports: ["TOP", "BA", "BB", "DUM"].map(String::from).to_vec(),
        capacitors,
        ..Default::default()
    };
    (circuit, cell)
}
