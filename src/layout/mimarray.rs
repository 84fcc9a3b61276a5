// Common-centroid MIM arrays

use super::geom::{Cell, Rect};
use super::mim::capacitor;
use super::rbias::normalise;
use crate::netlist::{Capacitor, Circuit};
use crate::pdk::{Layer, Rules};
use std::collections::BTreeSet;

/// One capacitor of `count` units of `w` by `l` nm, placed on a grid of `rows` by `columns`.
/// Places that the units leave free are holes at the grid's corners and centre.
#[derive(Clone, Debug, PartialEq)]
pub struct Plan {
    pub cell: String,
    pub w: i64,
    pub l: i64,
    pub rows: u32,
    pub columns: u32,
    pub count: u32,
}

/// Side of the least MIM plate that holds one Vmim (MIM.a, TM1.a).
pub fn least_plate(rules: &Rules) -> i64 {
    rules.mim_a.max(rules.tm1_a)
}

/// Refuse a unit below the least plate or above the largest MIM device (MIM.g).
pub fn check_unit(rules: &Rules, w: i64, l: i64) -> Result<(), String> {
    let least = least_plate(rules);
    if w < least || l < least {
        return Err(format!(
            "a MIM unit of {} by {} um is below the least plate of {} um (MIM.a, TM1.a)",
            w as f64 / 1000.0,
            l as f64 / 1000.0,
            least as f64 / 1000.0
        ));
    }
    if w * l > rules.mim_g_nm2 {
        return Err(format!(
            "a MIM unit of {} by {} um is above the largest MIM device of {} um2 (MIM.g)",
            w as f64 / 1000.0,
            l as f64 / 1000.0,
            rules.mim_g_nm2 / 1_000_000
        ));
    }
    Ok(())
}

/// How far the TopMetal1 plate of one device reaches past its MIM, across x and across y.
fn overhang(rules: &Rules, w: i64, l: i64) -> (i64, i64) {
    let plate = capacitor(rules, w, l).bbox_of(&[Layer::TopMetal1]).unwrap();
    ((-plate.x0).max(plate.x1 - w), (-plate.y0).max(plate.y1 - l))
}

/// Gap between the outer units and the dummy ring: two MIM.c margins with Mn.f between the
/// bottom plates, TM1.b between the top plates and MIM.e from each top plate to the other MIM.
pub fn ring_gap(rules: &Rules, w: i64, l: i64) -> i64 {
    let dummy = least_plate(rules);
    let (unit_x, unit_y) = overhang(rules, w, l);
    let (_, strip_y) = overhang(rules, w, dummy);
    let (strip_x, _) = overhang(rules, dummy, l);
    let reach = (unit_x + strip_x).max(unit_y + strip_y);
    let gap = [
        2 * rules.mim_c + rules.mn_f,
        rules.tm1_b + reach,
        rules.mim_e + unit_x.max(unit_y).max(strip_x).max(strip_y),
        rules.mim_b,
    ]
    .into_iter()
    .max()
    .unwrap();
    (gap + rules.grid - 1) / rules.grid * rules.grid
}

/// Outer width and height in nm of an array of `rows` by `columns` units with its dummy ring.
pub fn footprint(rules: &Rules, w: i64, l: i64, rows: u32, columns: u32) -> (i64, i64) {
    let border = 2 * (ring_gap(rules, w, l) + least_plate(rules) + rules.mim_c);
    let side = |count: u32, size: i64| count as i64 * size + (count as i64 - 1) * rules.mim_b + border;
    (side(columns, w), side(rows, l))
}

/// The places of a grid that hold units, row by row. The free places are taken in opposite
/// pairs of corners and, for an odd number, at the centre of a grid with odd sides, so that the
/// units' centroid stays at the grid's centre. Units that would fall apart are refused too,
/// because their plates could not be joined.
pub fn places(rows: u32, columns: u32, count: u32) -> Result<Vec<(u32, u32)>, String> {
    if rows == 0 || columns == 0 || count == 0 {
        return Err(format!(
            "{count} units on a {rows} by {columns} grid: nothing to draw"
        ));
    }
    let misfit = || format!("{count} units do not fill a {rows} by {columns} grid in common centroid");
    let total = rows * columns;
    if count > total {
        return Err(misfit());
    }

    // take the holes
    let (last_row, last_column) = (rows - 1, columns - 1);
    let mut holes: Vec<(u32, u32)> = Vec::new();
    let mut left = total - count;
    if left % 2 == 1 {
        if rows % 2 == 0 || columns % 2 == 0 {
            return Err(misfit());
        }
        holes.push((rows / 2, columns / 2));
        left -= 1;
    }
    let pairs = [
        [(0, 0), (last_row, last_column)],
        [(0, last_column), (last_row, 0)],
    ];
    for pair in pairs {
        if left == 0 {
            break;
        }
        if pair[0] == pair[1] || pair.iter().any(|place| holes.contains(place)) {
            continue;
        }
        holes.extend(pair);
        left -= 2;
    }
    if left > 0 {
        return Err(misfit());
    }

    // check that the units hang together
    let present: Vec<(u32, u32)> = (0..rows)
        .flat_map(|row| (0..columns).map(move |column| (row, column)))
        .filter(|place| !holes.contains(place))
        .collect();
    let mut reached = BTreeSet::from([present[0]]);
    let mut front = vec![present[0]];
    while let Some((row, column)) = front.pop() {
        for next in [
            (row.wrapping_sub(1), column),
            (row + 1, column),
            (row, column.wrapping_sub(1)),
            (row, column + 1),
        ] {
            if present.contains(&next) && reached.insert(next) {
                front.push(next);
            }
        }
    }
    if reached.len() != present.len() {
        return Err(format!(
            "{count} units on a {rows} by {columns} grid fall apart around its holes"
        ));
    }
    Ok(present)
}

/// Area in nm2 over which the top plate of an array lies on its bottom plate outside the MIM:
/// the unit plates' overhang and the TopMetal1 that joins them across the gaps.
pub fn overlap(rules: &Rules, w: i64, l: i64, rows: u32, columns: u32, count: u32) -> Result<i64, String> {
    let present = places(rows, columns, count)?;
    let has = |row: u32, column: u32| present.contains(&(row, column));
    let plate = capacitor(rules, w, l).bbox_of(&[Layer::TopMetal1]).unwrap();
    let (pitch_x, pitch_y) = (w + rules.mim_b, l + rules.mim_b);

    // take a piece of top plate less its part over the four MIMs around it
    let outside = |piece: Rect| {
        let mut area = piece.area();
        for (x, y) in [(0, 0), (pitch_x, 0), (0, pitch_y), (pitch_x, pitch_y)] {
            let (x0, x1) = (piece.x0.max(x), piece.x1.min(x + w));
            let (y0, y1) = (piece.y0.max(y), piece.y1.min(y + l));
            area -= (x1 - x0).max(0) * (y1 - y0).max(0);
        }
        area
    };
    let across = Rect::new(plate.x1, plate.y0, pitch_x + plate.x0, plate.y1);
    let along = Rect::new(plate.x0, plate.y1, plate.x1, pitch_y + plate.y0);
    let corner = Rect::new(plate.x1, plate.y1, pitch_x + plate.x0, pitch_y + plate.y0);

    let mut area = 0;
    for &(row, column) in &present {
        let (right, above) = (has(row, column + 1), has(row + 1, column));
        area += outside(plate);
        if right {
            area += outside(across);
        }
        if above {
            area += outside(along);
        }
        if right && above && has(row + 1, column + 1) {
            area += outside(corner);
        }
    }
    Ok(area)
}

/// Draw one capacitor as a common-centroid array. The units share one TopMetal1 plate (TOP)
/// and one Metal5 plate (BOT), MIM.b apart. A ring of dummy strips of the least plate's width
/// surrounds them, their plates tied together by a TopVia1 at each corner (DUM).
pub fn draw(rules: &Rules, plan: &Plan) -> Result<(Circuit, Cell), String> {
    let (w, l) = (plan.w, plan.l);
    check_unit(rules, w, l).map_err(|e| format!("{}: {e}", plan.cell))?;
    let present = places(plan.rows, plan.columns, plan.count).map_err(|e| format!("{}: {e}", plan.cell))?;
    let mut cell = Cell::new(&plan.cell);
    let gap = rules.mim_b;
    let (pitch_x, pitch_y) = (w + gap, l + gap);
    let origin = |row: u32, column: u32| (column as i64 * pitch_x, row as i64 * pitch_y);

    // place the units
    let unit = capacitor(rules, w, l);
    let plate = unit.bbox_of(&[Layer::TopMetal1]).unwrap();
    for &(row, column) in &present {
        let (x, y) = origin(row, column);
        cell.place(&unit, x, y);
    }

    // join the top plates across every gap between two units
    let has = |row: u32, column: u32| present.contains(&(row, column));
    let top_of = |row: u32, column: u32| {
        let (x, y) = origin(row, column);
        plate.shift(x, y)
    };
    for &(row, column) in &present {
        let here = top_of(row, column);
        if has(row, column + 1) {
            let next = top_of(row, column + 1);
            cell.add(Layer::TopMetal1, Rect::new(here.x1, here.y0, next.x0, here.y1));
        }
        if has(row + 1, column) {
            let next = top_of(row + 1, column);
            cell.add(Layer::TopMetal1, Rect::new(here.x0, here.y1, here.x1, next.y0));
        }
        if has(row, column + 1) && has(row + 1, column) && has(row + 1, column + 1) {
            let corner = top_of(row + 1, column + 1);
            cell.add(
                Layer::TopMetal1,
                Rect::new(here.x1, here.y1, corner.x0, corner.y0),
            );
        }
    }

    // place the dummy strips around the grid
    let strip = least_plate(rules);
    let ring = ring_gap(rules, w, l);
    let (inner_x, inner_y) = origin(plan.rows, plan.columns);
    let (left, bottom) = (-ring - strip, -ring - strip);
    let (right, top) = (inner_x - gap + ring, inner_y - gap + ring);
    let across = capacitor(rules, w, strip);
    let upright = capacitor(rules, strip, l);
    let mut dummies = Vec::new();
    for column in 0..plan.columns {
        let (x, _) = origin(0, column);
        for y in [bottom, top] {
            cell.place(&across, x, y);
            dummies.push((w, strip));
        }
    }
    for row in 0..plan.rows {
        let (_, y) = origin(row, 0);
        for x in [left, right] {
            cell.place(&upright, x, y);
            dummies.push((strip, l));
        }
    }

    // join the dummy plates in two rings and tie them at the corners
    let bars = [
        Rect::new(left, bottom, right + strip, bottom + strip),
        Rect::new(left, top, right + strip, top + strip),
        Rect::new(left, bottom, left + strip, top + strip),
        Rect::new(right, bottom, right + strip, top + strip),
    ];
    for bar in bars {
        cell.add(Layer::TopMetal1, bar);
        cell.add(Layer::Metal5, bar.grow(rules.mim_c, rules.mim_c));
    }
    for (x, y) in [(left, bottom), (right, bottom), (left, top), (right, top)] {
        cell.add(
            Layer::TopVia1,
            Rect::centered(x + strip / 2, y + strip / 2, rules.tv1_a, rules.tv1_a),
        );
    }

    // label the plates
    let (row, column) = present[0];
    let (x, y) = origin(row, column);
    cell.label("TOP", Layer::TopMetal1, top_of(row, column));
    cell.label("BOT", Layer::Metal5, Rect::new(x - rules.mim_c, y, x, y + l));
    cell.label("DUM", Layer::Metal5, bars[0].grow(rules.mim_c, rules.mim_c));
    normalise(&mut cell);

    let mut capacitors: Vec<Capacitor> = (1..=present.len())
        .map(|index| Capacitor {
            name: format!("C{index}"),
            w,
            l,
            top: "TOP".into(),
            bottom: "BOT".into(),
        })
        .collect();
    capacitors.extend(dummies.iter().enumerate().map(|(index, &(w, l))| Capacitor {
        name: format!("CD{}", index + 1),
        w,
        l,
        top: "DUM".into(),
        bottom: "DUM".into(),
    }));
    let circuit = Circuit {
        name: plan.cell.clone(),
        ports: ["TOP", "BOT", "DUM"].map(String::from).to_vec(),
        capacitors,
        ..Default::default()
    };
    Ok((circuit, cell))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn holes_go_to_opposite_corners_then_the_centre() {
        assert_eq!(places(2, 3, 6).unwrap().len(), 6);
        assert_eq!(
            places(3, 3, 7).unwrap(),
            vec![(0, 1), (0, 2), (1, 0), (1, 1), (1, 2), (2, 0), (2, 1)]
        );
        assert_eq!(places(3, 3, 8).unwrap().len(), 8);
        assert!(!places(3, 3, 8).unwrap().contains(&(1, 1)));
        assert_eq!(places(1, 3, 1).unwrap(), vec![(0, 1)]);
        assert_eq!(places(1, 1, 1).unwrap(), vec![(0, 0)]);
    }

    #[test]
    fn counts_that_break_the_centroid_or_fall_apart_are_refused() {
        for (rows, columns, count) in [(2, 2, 3), (2, 4, 5), (3, 3, 2), (1, 2, 3), (2, 2, 0), (0, 3, 1)] {
            let error = places(rows, columns, count).unwrap_err();
            println!("{rows} by {columns}, {count} units: {error}");
        }
        assert!(places(2, 2, 2).unwrap_err().contains("fall apart"));
        assert!(places(1, 3, 2).unwrap_err().contains("fall apart"));
        assert!(places(3, 3, 4).unwrap_err().contains("fall apart"));
    }

    #[test]
    fn unit_at_the_least_plate_passes_and_5_nm_below_fails() {
        let rules = Rules::sg13g2();
        assert!(check_unit(&rules, 1640, 1640).is_ok());
        assert!(check_unit(&rules, 1635, 1640)
            .unwrap_err()
            .contains("least plate"));
        assert!(check_unit(&rules, 1640, 1635)
            .unwrap_err()
            .contains("least plate"));
        assert!(check_unit(&rules, 75_000, 75_000).is_ok());
        assert!(check_unit(&rules, 75_005, 75_000).unwrap_err().contains("MIM.g"));
    }

    #[test]
    fn ring_gap_keeps_the_plates_apart() {
        let rules = Rules::sg13g2();
        // two MIM.c margins and Mn.f bind, since the plates overhang the MIM by 40 nm at most
        assert_eq!(ring_gap(&rules, 10_000, 10_000), 1800);
        assert_eq!(ring_gap(&rules, 1640, 1640), 1800);
        let (width, height) = footprint(&rules, 10_000, 12_000, 2, 3);
        let border = 2 * (1800 + 1640 + 600);
        assert_eq!(
            (width, height),
            (3 * 10_000 + 2 * 600 + border, 2 * 12_000 + 600 + border)
        );
    }
}
