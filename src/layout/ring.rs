// Substrate rings and well ties

use super::geom::{Cell, Rect};
use crate::pdk::{Layer, Rules};

/// Active width of rings and ties, one contact with Cnt.c on each side.
pub const RING_WIDTH: i64 = 300;
const CONTACT_PITCH: i64 = 360;

/// Contacts in a row along a strip, from one end to the other.
fn contact_row(cell: &mut Cell, rules: &Rules, strip: Rect) {
    let contact = rules.cnt_a;
    let horizontal = strip.width() >= strip.height();
    let (start, end) = if horizontal {
        (strip.x0, strip.x1)
    } else {
        (strip.y0, strip.y1)
    };
    let mut at = start + rules.cnt_c;
    while at + contact + rules.cnt_c <= end {
        let rect = if horizontal {
            let y = strip.y0 + (strip.height() - contact) / 2;
            Rect::new(at, y, at + contact, y + contact)
        } else {
            let x = strip.x0 + (strip.width() - contact) / 2;
            Rect::new(x, at, x + contact, at + contact)
        };
        cell.add(Layer::Cont, rect);
        at += CONTACT_PITCH;
    }
}

/// A closed p+ ring in the substrate, contacted all round. `outer` is its outside edge.
pub fn substrate_ring(rules: &Rules, outer: Rect) -> Cell {
    let mut cell = Cell::new("ring");
    let w = RING_WIDTH;
    let bottom = Rect::new(outer.x0, outer.y0, outer.x1, outer.y0 + w);
    let top = Rect::new(outer.x0, outer.y1 - w, outer.x1, outer.y1);
    let left = Rect::new(outer.x0, outer.y0, outer.x0 + w, outer.y1);
    let right = Rect::new(outer.x1 - w, outer.y0, outer.x1, outer.y1);
    for side in [bottom, top, left, right] {
        cell.add(Layer::Activ, side);
        cell.add(Layer::Metal1, side);
        cell.add(Layer::PSD, side.grow(rules.psd_c1, rules.psd_c1));
    }

    // keep side contacts a full pitch clear of the corner rows
    contact_row(&mut cell, rules, bottom);
    contact_row(&mut cell, rules, top);
    let clear = w + rules.cnt_b - rules.cnt_c;
    for side in [left, right] {
        contact_row(
            &mut cell,
            rules,
            Rect::new(side.x0, side.y0 + clear, side.x1, side.y1 - clear),
        );
    }
    cell
}

/// An n+ well tie strip. The caller draws the n-well around it.
pub fn well_tie(rules: &Rules, strip: Rect) -> Cell {
    let mut cell = Cell::new("tie");
    cell.add(Layer::Activ, strip);
    cell.add(Layer::Metal1, strip);
    contact_row(&mut cell, rules, strip);
    cell
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ring_contacts_stay_apart_at_corners() {
        let rules = Rules::sg13g2();
        let ring = substrate_ring(&rules, Rect::new(0, 0, 5000, 4000));
        let contacts: Vec<Rect> = ring
            .shapes
            .iter()
            .filter(|(l, _)| *l == Layer::Cont)
            .map(|(_, r)| *r)
            .collect();
        for (i, a) in contacts.iter().enumerate() {
            for b in &contacts[i + 1..] {
                let dx = (a.x0.max(b.x0) - a.x1.min(b.x1)).max(0);
                let dy = (a.y0.max(b.y0) - a.y1.min(b.y1)).max(0);
                assert!(dx.max(dy) >= rules.cnt_b, "{a:?} and {b:?} closer than Cnt.b");
            }
        }
    }
}
