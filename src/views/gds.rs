// GDS writer and reader

use crate::layout::geom::{union_area, Cell, Rect};
use crate::pdk::Layer;
use chrono::NaiveDate;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};
use std::collections::BTreeMap;
use std::path::Path;

/// Fixed time stamps, so that the same spec gives the same bytes.
fn stamp() -> GdsDateTimes {
    let epoch = NaiveDate::from_ymd_opt(2000, 1, 1)
        .unwrap()
        .and_hms_opt(0, 0, 0)
        .unwrap();
    GdsDateTimes {
        modified: epoch,
        accessed: epoch,
    }
}

fn boundary(layer: Layer, rect: &Rect) -> GdsElement {
    let (number, datatype) = layer.gds();
    let (x0, y0, x1, y1) = (rect.x0 as i32, rect.y0 as i32, rect.x1 as i32, rect.y1 as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer: number,
        datatype,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    })
}

/// The cell as a one-cell library, with a pin box and a text on each port.
pub fn library(cell: &Cell) -> GdsLibrary {
    let mut top = GdsStruct::new(&cell.name);
    top.dates = stamp();
    for (layer, rect) in &cell.shapes {
        top.elems.push(boundary(*layer, rect));
    }
    for label in &cell.labels {
        let (pin, text) = label.layer.pin().expect("ports are labelled on metal");
        top.elems.push(boundary(pin, &label.rect));
        let (x, y) = label.rect.center();
        let (x, y) = (x / 5 * 5, y / 5 * 5);
        let (number, texttype) = text.gds();
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.net.clone(),
            layer: number,
            texttype,
            xy: GdsPoint::new(x as i32, y as i32),
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new(&cell.name);
    library.dates = stamp();
    library.structs.push(top);
    library
}

pub fn write(cell: &Cell, path: &Path) -> Result<(), String> {
    library(cell)
        .save(path)
        .map_err(|e| format!("cannot write {}: {e:?}", path.display()))
}

/// Merged area of each drawn layer of a one-cell GDS, in nm². Only boxes are read.
pub fn layer_areas(path: &Path) -> Result<BTreeMap<Layer, i64>, String> {
    let library = GdsLibrary::load(path).map_err(|e| format!("cannot read {}: {e:?}", path.display()))?;
    let mut by_layer: BTreeMap<Layer, Vec<Rect>> = BTreeMap::new();
    for structure in &library.structs {
        for element in &structure.elems {
            if let GdsElement::GdsBoundary(b) = element {
                let layer = Layer::from_gds(b.layer, b.datatype).ok_or(format!(
                    "{}: unknown layer {}/{}",
                    path.display(),
                    b.layer,
                    b.datatype
                ))?;
                let rect = as_box(&b.xy).ok_or(format!(
                    "{}: a boundary on {}/{} is not a box",
                    path.display(),
                    b.layer,
                    b.datatype
                ))?;
                by_layer.entry(layer).or_default().push(rect);
            }
        }
    }
    Ok(by_layer.into_iter().map(|(l, r)| (l, union_area(&r))).collect())
}

/// A closed five-point outline with axis-parallel edges and two distinct x and y values.
fn as_box(points: &[GdsPoint]) -> Option<Rect> {
    if points.len() != 5 || points[0] != points[4] {
        return None;
    }
    let straight = points.windows(2).all(|p| p[0].x == p[1].x || p[0].y == p[1].y);
    let mut xs: Vec<i32> = points.iter().map(|p| p.x).collect();
    let mut ys: Vec<i32> = points.iter().map(|p| p.y).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    if !straight || xs.len() != 2 || ys.len() != 2 {
        return None;
    }
    Some(Rect::new(xs[0] as i64, ys[0] as i64, xs[1] as i64, ys[1] as i64))
}
