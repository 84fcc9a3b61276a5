// gm/ID table lookup

use super::HEADER;
use std::collections::BTreeMap;
use std::path::Path;

/// Small-signal values per µm of width at one bias.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Point {
    pub vgs: f64,
    pub id_per_um: f64,
    pub gm_id: f64,
    pub gds_id: f64,
    pub cgg_per_um: f64,
    pub cgs_per_um: f64,
    pub cgd_per_um: f64,
    pub vt: f64,
    pub ft: f64,
    pub cgg_fixed: f64,
    pub cgs_fixed: f64,
    pub cgd_fixed: f64,
}

impl Point {
    fn fields(&self) -> [f64; 12] {
        [
            self.vgs,
            self.id_per_um,
            self.gm_id,
            self.gds_id,
            self.cgg_per_um,
            self.cgs_per_um,
            self.cgd_per_um,
            self.vt,
            self.ft,
            self.cgg_fixed,
            self.cgs_fixed,
            self.cgd_fixed,
        ]
    }

    fn from_fields(f: [f64; 12]) -> Point {
        Point {
            vgs: f[0],
            id_per_um: f[1],
            gm_id: f[2],
            gds_id: f[3],
            cgg_per_um: f[4],
            cgs_per_um: f[5],
            cgd_per_um: f[6],
            vt: f[7],
            ft: f[8],
            cgg_fixed: f[9],
            cgs_fixed: f[10],
            cgd_fixed: f[11],
        }
    }

    /// Weighted mean of points. Current, gds/ID, capacitance per µm and fT scale
    /// roughly as powers of length and drain voltage, so they are blended in logarithm
    /// wherever every value is positive.
    fn blend(points: &[(f64, Point)], logarithmic: bool) -> Point {
        const POWER_LAW: [bool; 12] = [
            false, true, false, true, true, true, true, false, true, false, false, false,
        ];
        let mut out = [0.0; 12];
        for (field, value) in out.iter_mut().enumerate() {
            let values: Vec<(f64, f64)> = points.iter().map(|(w, p)| (*w, p.fields()[field])).collect();
            *value = if logarithmic && POWER_LAW[field] && values.iter().all(|(_, v)| *v > 0.0) {
                values.iter().map(|(w, v)| w * v.ln()).sum::<f64>().exp()
            } else {
                values.iter().map(|(w, v)| w * v).sum()
            };
        }
        Point::from_fields(out)
    }
}

/// One VGS sweep at fixed finger width, length, VSB and VDS.
#[derive(Clone, Debug, Default)]
struct Curve {
    points: Vec<Point>,
}

impl Curve {
    /// The bias where gm/ID equals the target, found by walking down from the highest VGS.
    /// The walk stops at the weak-inversion peak, so leakage at VGS near 0 is never taken.
    fn at_gm_id(&self, target: f64) -> Result<Point, String> {
        let points = &self.points;
        if points.len() < 2 {
            return Err("a sweep of fewer than two points".into());
        }
        let least = points[points.len() - 1].gm_id;
        if target < least {
            return Err(format!(
                "gm/ID {target} is below the sweep's least of {least:.2} at the highest VGS"
            ));
        }
        for k in (0..points.len() - 1).rev() {
            let (low, high) = (points[k + 1], points[k]);
            if high.gm_id >= target {
                let t = if high.gm_id == low.gm_id {
                    0.0
                } else {
                    (high.gm_id - target) / (high.gm_id - low.gm_id)
                };
                return Ok(Point::blend(&[(1.0 - t, high), (t, low)], false));
            }
            if high.gm_id < low.gm_id {
                return Err(format!(
                    "gm/ID {target} is above the sweep's peak of {:.2}",
                    low.gm_id
                ));
            }
        }
        Err(format!(
            "gm/ID {target} is above the sweep's peak of {:.2}",
            points[0].gm_id
        ))
    }
}

/// A gm/ID table of one device at one corner.
#[derive(Clone, Debug)]
pub struct Table {
    widths: Vec<f64>,
    lengths: Vec<f64>,
    vsb: Vec<f64>,
    vds: Vec<f64>,
    curves: BTreeMap<[i64; 4], Curve>,
    body: BTreeMap<[i64; 3], Option<f64>>,
}

/// Grid key of a value, in thousandths.
fn key(value: f64) -> i64 {
    (value * 1000.0).round() as i64
}

/// Lagrange weights of the `points` grid values nearest x, found after `map` has been applied
/// to the grid and to x, so that a quantity linear or cubic in map(x) is followed exactly.
/// A value outside the grid is an error.
fn weights(
    grid: &[f64],
    x: f64,
    what: &str,
    map: impl Fn(f64) -> f64,
    points: usize,
) -> Result<Vec<(usize, f64)>, String> {
    let (first, last) = (grid[0], grid[grid.len() - 1]);
    if !(x >= first - 1e-9 && x <= last + 1e-9) {
        return Err(format!("{what} {x} is outside the table's {first} to {last}"));
    }
    if let Some(index) = grid.iter().position(|g| (g - x).abs() <= 1e-9) {
        return Ok(vec![(index, 1.0)]);
    }
    let mapped: Vec<f64> = grid.iter().map(|g| map(*g)).collect();
    let u = map(x);
    let count = points.min(grid.len());
    let upper = grid.iter().position(|g| *g > x).unwrap_or(grid.len() - 1).max(1);
    let start = (upper as i64 - count as i64 / 2).clamp(0, (grid.len() - count) as i64) as usize;
    let chosen = start..start + count;
    Ok(chosen
        .clone()
        .map(|i| {
            let weight = chosen
                .clone()
                .filter(|j| *j != i)
                .map(|j| (u - mapped[j]) / (mapped[i] - mapped[j]))
                .product();
            (i, weight)
        })
        .collect())
}

/// Sum of squares that a straight line leaves through (sqrt(p + VSB), vt).
fn body_residual(p: f64, vsb: &[f64], vt: &[f64]) -> f64 {
    let s: Vec<f64> = vsb.iter().map(|v| (p + v).sqrt()).collect();
    let n = s.len() as f64;
    let (mean_s, mean_vt) = (s.iter().sum::<f64>() / n, vt.iter().sum::<f64>() / n);
    let sxy: f64 = s.iter().zip(vt).map(|(a, b)| (a - mean_s) * (b - mean_vt)).sum();
    let sxx: f64 = s.iter().map(|a| (a - mean_s).powi(2)).sum();
    s.iter()
        .zip(vt)
        .map(|(a, b)| (b - mean_vt - sxy / sxx * (a - mean_s)).powi(2))
        .sum()
}

/// The p of 0.05 V to 5 V that makes vt straightest against sqrt(p + VSB), as the body
/// effect does with p = 2 phi_F. Fewer than three sweeps leave nothing to fit.
fn fit_body(vsb: &[f64], vt: &[f64]) -> Option<f64> {
    if vsb.len() < 3 {
        return None;
    }

    // golden-section search in log p
    let golden = 0.5 * (5f64.sqrt() - 1.0);
    let (mut low, mut high) = (0.05f64.ln(), 5f64.ln());
    for _ in 0..60 {
        let a = high - golden * (high - low);
        let b = low + golden * (high - low);
        if body_residual(a.exp(), vsb, vt) < body_residual(b.exp(), vsb, vt) {
            high = b;
        } else {
            low = a;
        }
    }
    Some((0.5 * (low + high)).exp())
}

impl Table {
    pub fn load(path: &Path) -> Result<Table, String> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| format!("cannot read table {}: {e}", path.display()))?;
        Table::parse(&text, &path.display().to_string())
    }

    /// Read a table as written by `skold tables`.
    pub fn parse(text: &str, origin: &str) -> Result<Table, String> {
        let mut lines = text.lines();
        if lines.next() != Some(HEADER) {
            return Err(format!("{origin}: the first line is not the table header"));
        }
        let mut curves: BTreeMap<[i64; 4], Curve> = BTreeMap::new();
        let mut axes: [Vec<f64>; 4] = Default::default();
        for (number, line) in lines.enumerate() {
            let values: Vec<f64> = line
                .split(',')
                .map(|v| v.trim().parse::<f64>())
                .collect::<Result<_, _>>()
                .map_err(|_| format!("{origin} line {}: cannot parse '{line}'", number + 2))?;
            if values.len() != 16 || values.iter().any(|v| !v.is_finite()) {
                return Err(format!("{origin} line {}: expected 16 numbers", number + 2));
            }
            let coordinates = [values[0], values[1], values[2], values[3]];
            for (axis, value) in axes.iter_mut().zip(coordinates) {
                if !axis.iter().any(|a| key(*a) == key(value)) {
                    axis.push(value);
                }
            }
            let point = Point {
                vgs: values[4],
                id_per_um: values[5],
                gm_id: values[6],
                gds_id: values[7],
                cgg_per_um: values[8],
                cgs_per_um: values[9],
                cgd_per_um: values[10],
                vt: values[11],
                ft: values[12],
                cgg_fixed: values[13],
                cgs_fixed: values[14],
                cgd_fixed: values[15],
            };
            curves.entry(coordinates.map(key)).or_default().points.push(point);
        }
        for axis in axes.iter_mut() {
            axis.sort_by(f64::total_cmp);
        }
        let [widths, lengths, vsb, vds] = axes;
        if widths.is_empty() {
            return Err(format!("{origin}: the table holds no rows"));
        }
        let mut table = Table {
            widths,
            lengths,
            vsb,
            vds,
            curves,
            body: BTreeMap::new(),
        };
        let expected = table.widths.len() * table.lengths.len() * table.vsb.len() * table.vds.len();
        if table.curves.len() != expected {
            return Err(format!(
                "{origin}: {} sweeps where the grid needs {expected}",
                table.curves.len()
            ));
        }

        // every sweep runs up in VGS over the same number of points
        let length = table.curves.values().next().map(|c| c.points.len()).unwrap_or(0);
        for curve in table.curves.values() {
            let rising = curve.points.windows(2).all(|pair| pair[1].vgs > pair[0].vgs);
            if curve.points.len() != length || !rising {
                return Err(format!("{origin}: a sweep is short or does not rise in VGS"));
            }
        }

        // fit the body effect of each width, length and VDS to vt at VGS 0
        for width in &table.widths {
            for length in &table.lengths {
                for drain in &table.vds {
                    let vt: Vec<f64> = table
                        .vsb
                        .iter()
                        .map(|vsb| {
                            table.curves[&[key(*width), key(*length), key(*vsb), key(*drain)]].points[0].vt
                        })
                        .collect();
                    table.body.insert(
                        [key(*width), key(*length), key(*drain)],
                        fit_body(&table.vsb, &vt),
                    );
                }
            }
        }
        Ok(table)
    }

    /// Narrowest and widest finger of the table, in nm.
    pub fn finger_edges(&self) -> (i64, i64) {
        (key(self.widths[0]), key(self.widths[self.widths.len() - 1]))
    }

    /// Least and greatest VSB of the sweeps.
    pub fn vsb_range(&self) -> (f64, f64) {
        (self.vsb[0], self.vsb[self.vsb.len() - 1])
    }

    /// Least VDS of the sweeps.
    pub fn least_vds(&self) -> f64 {
        self.vds[0]
    }

    /// Finger widths, lengths and VDS of the sweeps, each rising, in um and V.
    pub fn grid(&self) -> (&[f64], &[f64], &[f64]) {
        (&self.widths, &self.lengths, &self.vds)
    }

    /// The sweep in VGS at a grid point, rising in VGS, or None off the grid.
    pub fn sweep(&self, finger_um: f64, l_um: f64, vsb: f64, vds: f64) -> Option<&[Point]> {
        self.curves
            .get(&[key(finger_um), key(l_um), key(vsb), key(vds)])
            .map(|c| c.points.as_slice())
    }

    /// Highest gm/ID of the sweep at a grid point, or None off the grid. It sets the slope
    /// factor n = 1/(UT peak) of the noise model.
    pub fn peak_gm_id(&self, finger_um: f64, l_um: f64, vsb: f64, vds: f64) -> Option<f64> {
        let curve = self
            .curves
            .get(&[key(finger_um), key(l_um), key(vsb), key(vds)])?;
        curve.points.iter().map(|p| p.gm_id).max_by(f64::total_cmp)
    }

    /// The bias at which the device carries `id_per_um`, found by bisection over gm/ID.
    pub fn at_current(
        &self,
        id_per_um: f64,
        finger_um: f64,
        l_um: f64,
        vsb: f64,
        vds: f64,
    ) -> Result<Point, String> {
        let density = |gm_id: f64| self.at(gm_id, finger_um, l_um, vsb, vds).map(|p| p.id_per_um);

        // scan gm/ID for a valid span that holds the target density
        let steps: Vec<f64> = (2..=80).map(|k| k as f64 * 0.5).collect();
        let mut bracket = None;
        let mut previous: Option<(f64, f64)> = None;
        for &gm_id in &steps {
            let Ok(current) = density(gm_id) else { continue };
            if let Some((low_gm, low_current)) = previous {
                if (low_current - id_per_um) * (current - id_per_um) <= 0.0 {
                    bracket = Some((low_gm, gm_id));
                    break;
                }
            }
            previous = Some((gm_id, current));
        }
        let (mut low, mut high) =
            bracket.ok_or(format!("no bias carries {id_per_um:.3e} A/um at L {l_um} um"))?;
        for _ in 0..50 {
            let middle = 0.5 * (low + high);
            let (at_low, at_middle) = (density(low)?, density(middle)?);
            if (at_low - id_per_um) * (at_middle - id_per_um) <= 0.0 {
                high = middle;
            } else {
                low = middle;
            }
        }
        self.at(0.5 * (low + high), finger_um, l_um, vsb, vds)
    }

    /// Interpolate at a gm/ID over finger width, length, VSB and VDS. Nothing is extrapolated.
    /// Current and capacitance per µm follow a + b/W, so width is blended in 1/W. Length takes
    /// a cubic in log L, because VT rises and falls again below 1 µm. VSB takes a cubic in
    /// sqrt(p + VSB) with each sweep family's own fitted p, so that VGS follows the body effect.
    pub fn at(&self, gm_id: f64, finger_um: f64, l_um: f64, vsb: f64, vds: f64) -> Result<Point, String> {
        if !(gm_id.is_finite() && gm_id > 0.0) {
            return Err(format!("gm/ID {gm_id} is not a positive number"));
        }
        let widths = weights(&self.widths, finger_um, "finger width (um)", |w| -1.0 / w, 2)?;
        let lengths = weights(&self.lengths, l_um, "length (um)", f64::ln, 4)?;
        let drains = weights(&self.vds, vds, "VDS (V)", |v| v, 2)?;

        // check VSB once, then weigh it in each family's own body effect
        weights(&self.vsb, vsb, "VSB (V)", |v| v, 2)?;
        let mut blend = Vec::with_capacity(64);
        for &(w, width_weight) in &widths {
            for &(l, length_weight) in &lengths {
                for &(d, drain_weight) in &drains {
                    let family = [key(self.widths[w]), key(self.lengths[l]), key(self.vds[d])];
                    let body = self.body.get(&family).ok_or("a sweep of the grid is missing")?;
                    let biases = weights(
                        &self.vsb,
                        vsb,
                        "VSB (V)",
                        |v| body.map_or(v, |p| (p + v).sqrt()),
                        4,
                    )?;
                    for (b, bias_weight) in biases {
                        let weight = width_weight * length_weight * drain_weight * bias_weight;
                        if weight == 0.0 {
                            continue;
                        }
                        let coordinates = [family[0], family[1], key(self.vsb[b]), family[2]];
                        let curve = self
                            .curves
                            .get(&coordinates)
                            .ok_or("a sweep of the grid is missing")?;
                        blend.push((weight, curve.at_gm_id(gm_id)?));
                    }
                }
            }
        }
        Ok(Point::blend(&blend, true))
    }
}
