// MIM capacitors

use super::geom::{Cell, Rect};
use crate::pdk::{Layer, Rules};

/// Pitch of the Vmim squares, as the kit's own cmim draws them.
pub const VIA_PITCH: i64 = 1260;

/// One cap_cmim: MIM over a Metal5 bottom plate, TopMetal1 top plate joined by Vmim.
/// The MIM area runs from (0, 0) to (width, length).
pub fn capacitor(rules: &Rules, width: i64, length: i64) -> Cell {
    let mut cell = Cell::new("cmim");
    let mim = Rect::new(0, 0, width, length);
    cell.add(Layer::Mim, mim);
    cell.add(Layer::Metal5, mim.grow(rules.mim_c, rules.mim_c));

    // centre as many vias as MIM.d allows on each side
    let along = |size: i64| {
        let count = (size - 2 * rules.mim_d - rules.tv1_a) / VIA_PITCH + 1;
        let span = (count - 1) * VIA_PITCH + rules.tv1_a;
        let first = ((size - span) / 2 / rules.grid) * rules.grid;
        (0..count).map(move |i| first + i * VIA_PITCH)
    };
    let mut vias: Option<Rect> = None;
    for x in along(width) {
        for y in along(length) {
            let via = Rect::new(x, y, x + rules.tv1_a, y + rules.tv1_a);
            cell.add(Layer::Vmim, via);
            vias = Some(vias.map_or(via, |all| all.union(&via)));
        }
    }

    // plate TV1.d around the vias, widened about its centre where that is under TM1.a
    let plate = vias
        .expect("a MIM holds one via at least")
        .grow(rules.tv1_d, rules.tv1_d);
    let widen = |low: i64, high: i64| {
        let short = (rules.tm1_a - (high - low)).max(0);
        (low - short / 2, high + short - short / 2)
    };
    let (x0, x1) = widen(plate.x0, plate.x1);
    let (y0, y1) = widen(plate.y0, plate.y1);
    cell.add(Layer::TopMetal1, Rect::new(x0, y0, x1, y1));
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

        // (5.0 - 0.72 - 0.42) / 1.26 + 1 = 4 a side
        assert_eq!(vias.len(), 16);
        for via in &vias {
            assert!(via.x0 >= rules.mim_d && via.y0 >= rules.mim_d);
            assert!(via.x1 <= 5000 - rules.mim_d && via.y1 <= 5000 - rules.mim_d);
        }
        let mim = cell.bbox_of(&[Layer::Mim]).unwrap();
        assert_eq!(mim.area(), 25_000_000);
    }

    fn area(cell: &Cell, layer: Layer) -> i64 {
        cell.layer_areas().get(&layer).copied().unwrap_or(0)
    }

    #[test]
    fn plate_follows_the_vias_as_in_the_pcell() {
        let rules = Rules::sg13g2();
        let cell = capacitor(&rules, 3000, 8000);

        // 2 by 6 vias: (3.0 - 0.72 - 0.42) / 1.26 + 1 = 2 and (8.0 - 0.72 - 0.42) / 1.26 + 1 = 6
        assert_eq!(area(&cell, Layer::Vmim), 12 * 420 * 420);
        // the pair spans 1.68 um from x = 0.66, the six 6.72 um from y = 0.64
        let plate = cell.bbox_of(&[Layer::TopMetal1]).unwrap();
        assert_eq!(
            plate,
            Rect::new(660 - 420, 640 - 420, 660 + 1680 + 420, 640 + 6720 + 420)
        );
        assert_eq!(area(&cell, Layer::TopMetal1), 2520 * 7560);
        assert_eq!(area(&cell, Layer::Metal5), 4200 * 9200);
        assert_eq!(area(&cell, Layer::Mim), 3000 * 8000);
    }

    #[test]
    fn one_via_plate_is_widened_to_tm1_a() {
        let rules = Rules::sg13g2();
        let cell = capacitor(&rules, 1640, 1640);

        // one via at 0.61 um, 1.26 um with TV1.d around it, so 0.19 um more on each side
        let via = cell.bbox_of(&[Layer::Vmim]).unwrap();
        assert_eq!(via, Rect::new(610, 610, 1030, 1030));
        let plate = cell.bbox_of(&[Layer::TopMetal1]).unwrap();
        assert_eq!(plate, Rect::new(0, 0, 1640, 1640));
        assert_eq!(plate.width(), rules.tm1_a);
    }
}
