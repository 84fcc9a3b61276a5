// Layout geometry in integer nm

use crate::pdk::Layer;
use std::collections::BTreeMap;

/// Axis-aligned box, in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    /// Box of the given size centred on (x, y).
    pub fn centered(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(
            x - width / 2,
            y - height / 2,
            x - width / 2 + width,
            y - height / 2 + height,
        )
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    pub fn center(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grow(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    /// Mirror about the x axis (y becomes -y).
    pub fn mirror_y(&self) -> Rect {
        Rect::new(self.x0, -self.y1, self.x1, -self.y0)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn on_grid(&self, grid: i64) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v % grid == 0)
    }
}

/// A port label on a metal layer.
#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// A flat cell: boxes on drawn layers and port labels.
#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    pub labels: Vec<Label>,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell {
            name: name.to_string(),
            ..Default::default()
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push((layer, rect));
    }

    pub fn label(&mut self, net: &str, layer: Layer, rect: Rect) {
        self.labels.push(Label {
            net: net.to_string(),
            layer,
            rect,
        });
    }

    /// Copy every shape of another cell, shifted by (dx, dy).
    pub fn place(&mut self, other: &Cell, dx: i64, dy: i64) {
        for (layer, rect) in &other.shapes {
            self.shapes.push((*layer, rect.shift(dx, dy)));
        }
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|(_, r)| *r).reduce(|a, b| a.union(&b))
    }

    pub fn bbox_of(&self, layers: &[Layer]) -> Option<Rect> {
        self.shapes
            .iter()
            .filter(|(l, _)| layers.contains(l))
            .map(|(_, r)| *r)
            .reduce(|a, b| a.union(&b))
    }

    pub fn off_grid(&self, grid: i64) -> Vec<(Layer, Rect)> {
        self.shapes
            .iter()
            .chain(
                self.labels
                    .iter()
                    .map(|l| (l.layer, l.rect))
                    .collect::<Vec<_>>()
                    .iter(),
            )
            .filter(|(_, r)| !r.on_grid(grid))
            .copied()
            .collect()
    }

    /// Merged area of each layer, in nm².
    pub fn layer_areas(&self) -> BTreeMap<Layer, i64> {
        let mut by_layer: BTreeMap<Layer, Vec<Rect>> = BTreeMap::new();
        for (layer, rect) in &self.shapes {
            by_layer.entry(*layer).or_default().push(*rect);
        }
        by_layer
            .into_iter()
            .map(|(layer, rects)| (layer, union_area(&rects)))
            .collect()
    }
}

/// Area covered by a set of boxes, overlaps counted once.
pub fn union_area(rects: &[Rect]) -> i64 {
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    xs.sort_unstable();
    xs.dedup();
    let mut area = 0;
    for pair in xs.windows(2) {
        let (left, right) = (pair[0], pair[1]);
        let mut spans: Vec<(i64, i64)> = rects
            .iter()
            .filter(|r| r.x0 <= left && r.x1 >= right)
            .map(|r| (r.y0, r.y1))
            .collect();
        spans.sort_unstable();
        let mut covered = 0;
        let mut current: Option<(i64, i64)> = None;
        for (y0, y1) in spans {
            match current {
                Some((c0, c1)) if y0 <= c1 => current = Some((c0, c1.max(y1))),
                Some((c0, c1)) => {
                    covered += c1 - c0;
                    current = Some((y0, y1));
                }
                None => current = Some((y0, y1)),
            }
        }
        if let Some((c0, c1)) = current {
            covered += c1 - c0;
        }
        area += covered * (right - left);
    }
    area
}

/// Round a length in µm to the nearest nm.
pub fn nm(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn union_area_counts_overlap_once() {
        let a = Rect::new(0, 0, 100, 100);
        let b = Rect::new(50, 50, 150, 150);
        assert_eq!(union_area(&[a, b]), 10_000 + 10_000 - 2_500);
        assert_eq!(union_area(&[a, a]), 10_000);
        assert_eq!(union_area(&[]), 0);
    }

    #[test]
    fn centered_box_keeps_its_size() {
        let r = Rect::centered(0, 0, 290, 190);
        assert_eq!((r.width(), r.height()), (290, 190));
    }
}
