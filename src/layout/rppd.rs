// rppd poly resistors

use super::geom::{Cell, Rect};
use crate::pdk::{Layer, Rules};

/// Space between the bodies of a folded resistor's segments. Their salicide
/// blocks then just meet, so the block is one shape.
pub const SEGMENT_GAP: i64 = 400;

/// Head length beyond the body: SalBlock to contact, the contact, poly around it.
pub fn head(rules: &Rules) -> i64 {
    rules.rppd_c + rules.cnt_a + rules.cnt_d
}

/// One straight segment with its body from (0, 0) to (width, length) and a
/// contacted head at each end. Returns the cell and the Metal1 of both heads.
pub fn segment(rules: &Rules, width: i64, length: i64) -> (Cell, Rect, Rect) {
    let mut cell = Cell::new("rppd");
    let head = head(rules);
    let body = Rect::new(0, 0, width, length);
    cell.add(Layer::GatPoly, Rect::new(0, -head, width, length + head));
    cell.add(Layer::PolyRes, body);
    cell.add(Layer::SalBlock, body.grow(rules.sal_c, 0));
    cell.add(
        Layer::PSD,
        Rect::new(
            -rules.rppd_b,
            -head - rules.rppd_b,
            width + rules.rppd_b,
            length + head + rules.rppd_b,
        ),
    );
    let block = rules.rppd_d.max(rules.sal_c);
    cell.add(
        Layer::ExtBlock,
        Rect::new(
            -block,
            -head - rules.rppd_d,
            width + block,
            length + head + rules.rppd_d,
        ),
    );

    // contact both heads across the width
    let contact = rules.cnt_a;
    let pitch = contact + rules.cnt_b;
    let count = (width - 2 * rules.cnt_d - contact) / pitch + 1;
    let span = (count - 1) * pitch + contact;
    let first = ((width - span) / 2 / rules.grid) * rules.grid;
    let mut heads = Vec::new();
    for y in [-rules.rppd_c - contact, length + rules.rppd_c] {
        for index in 0..count {
            let x = first + index * pitch;
            cell.add(Layer::Cont, Rect::new(x, y, x + contact, y + contact));
        }
        let metal = Rect::new(
            first.min(20),
            y - rules.cnt_d,
            (first + span).max(width - 20),
            y + contact + rules.cnt_d,
        );
        cell.add(Layer::Metal1, metal);
        heads.push(metal);
    }
    (cell, heads[0], heads[1])
}

/// Segments side by side, joined in series by Metal1 at alternate ends. Returns
/// the cell and the free heads at the start and the end of the chain.
pub fn folded(rules: &Rules, width: i64, length: i64, segments: usize) -> (Cell, Rect, Rect) {
    let mut cell = Cell::new("rppd");
    let pitch = width + SEGMENT_GAP;
    let mut heads = Vec::new();
    for index in 0..segments {
        let (piece, bottom, top) = segment(rules, width, length);
        let dx = index as i64 * pitch;
        cell.place(&piece, dx, 0);
        heads.push((bottom.shift(dx, 0), top.shift(dx, 0)));
    }

    // merge the implant and the extension block over the gaps, which pSD.b forbids as notches
    for layer in [Layer::PSD, Layer::ExtBlock] {
        let all = cell.bbox_of(&[layer]).unwrap();
        cell.add(layer, all);
    }

    // join segment i to i + 1 at the top after an even segment, at the bottom after an odd one
    for index in 0..segments.saturating_sub(1) {
        let (left, right) = (heads[index], heads[index + 1]);
        let (a, b) = if index % 2 == 0 {
            (left.1, right.1)
        } else {
            (left.0, right.0)
        };
        cell.add(Layer::Metal1, a.union(&b));
    }
    let start = heads[0].0;
    let last = heads[segments - 1];
    let end = if segments % 2 == 1 { last.1 } else { last.0 };
    (cell, start, end)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn head_is_salblock_space_contact_and_enclosure() {
        let rules = Rules::sg13g2();
        assert_eq!(head(&rules), 200 + 160 + 70);
        let (cell, bottom, top) = segment(&rules, 500, 2000);
        assert_eq!(bottom.y1, -200 + 70);
        assert_eq!(top.y0, 2000 + 200 - 70);
        let body = cell.bbox_of(&[Layer::PolyRes]).unwrap();
        assert_eq!(body.area(), 500 * 2000);
    }

    #[test]
    fn four_segments_end_at_the_bottom() {
        let rules = Rules::sg13g2();
        let (_, start, end) = folded(&rules, 500, 10_000, 4);
        assert!(start.y1 < 0 && end.y1 < 0);
        assert_eq!(end.x0 - start.x0, 3 * (500 + SEGMENT_GAP));
    }
}
