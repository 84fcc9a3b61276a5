// MIM capacitors

use super::geom::{Cell, Rect};
use crate::pdk::{Layer, Rules};

/// Vmim squares sit this far inside the MIM edge, 40 nm more than MIM.d, so that
/// TopMetal1 reaches TV1.d beyond them with only 20 nm of overhang.
pub const VIA_MARGIN: i64 = 400;

/// Pitch of the Vmim squares, as the kit's own cmim draws them.
pub const VIA_PITCH: i64 = 1260;

/// One cap_cmim: MIM over a Metal5 bottom plate, TopMetal1 top plate joined by Vmim.
/// The MIM area runs from (0, 0) to (width, length).
pub fn capacitor(rules: &Rules, width: i64, length: i64) -> Cell {
    let mut cell = Cell::new("cmim");
    let mim = Rect::new(0, 0, width, length);
    cell.add(Layer::Mim, mim);
    cell.add(Layer::Metal5, mim.grow(rules.mim_c, rules.mim_c));
    let overhang = rules.tv1_d - VIA_MARGIN;
    cell.add(Layer::TopMetal1, mim.grow(overhang, overhang));

    // centre the via array on the plate
    let along = |size: i64| {
        let count = (size - 2 * VIA_MARGIN - rules.tv1_a) / VIA_PITCH + 1;
        let span = (count - 1) * VIA_PITCH + rules.tv1_a;
        let first = ((size - span) / 2 / rules.grid) * rules.grid;
        (0..count).map(move |i| first + i * VIA_PITCH)
    };
    for x in along(width) {
        for y in along(length) {
            cell.add(Layer::Vmim, Rect::new(x, y, x + rules.tv1_a, y + rules.tv1_a));
        }
    }
    cell
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn five_micron_plate_matches_hand_count() {
        let rules = Rules::sg13g2();
        let cell = capacitor(&rules, 5000, 5000);
        let vias: Vec<Rect> = cell
            .shapes
            .iter()
            .filter(|(l, _)| *l == Layer::Vmim)
            .map(|(_, r)| *r)
            .collect();

        // (5.0 - 0.8 - 0.42) / 1.26 + 1 = 4 a side
        assert_eq!(vias.len(), 16);
        for via in &vias {
            assert!(via.x0 >= rules.mim_d && via.y0 >= rules.mim_d);
            assert!(via.x1 <= 5000 - rules.mim_d && via.y1 <= 5000 - rules.mim_d);
        }
        let mim = cell.bbox_of(&[Layer::Mim]).unwrap();
        assert_eq!(mim.area(), 25_000_000);
    }
}
