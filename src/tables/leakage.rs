// Switch leakage and on-conductance tables

use super::device_name;
use crate::netlist::microns;
use crate::pdk::{MosKind, Process};
use crate::sim::{models, read_rows, Job, CONTROL};
use crate::spec::Corner;
use std::fmt::Write;
use std::path::Path;

/// Lengths of the leakage and on tables in nm: the gm/ID tables' lengths up to 5 um.
pub fn lengths(kind: MosKind) -> [i64; 8] {
    let all = super::lengths(kind);
    [all[0], all[1], all[2], all[3], all[4], all[5], all[6], all[7]]
}

/// VGS from -2.5 V, deep off at any level of a 3.6 V supply, to 3.6 V, so that the on dummies
/// of a switch are in the table too. The step of 0.1 V is about a decade of subthreshold current.
pub const VGS_FIRST: f64 = -2.5;
pub const VGS_POINTS: usize = 62;
/// VDS from 0 V, where only the junctions leak, to 3.6 V.
pub const VDS_POINTS: usize = 37;
pub const STEP: f64 = 0.1;
/// The gm/ID tables' VSB grid carried on to 3.0 V, because a pmos at the low end of VCMX's
/// swing sits up to 2.7 V below its well at 3.6 V.
pub const VSB: [f64; 6] = [0.0, 0.6, 1.2, 1.8, 2.4, 3.0];

pub const LEAKAGE_HEADER: &str = "l_um,vsb,vds,vgs,id_per_um";
pub const ON_HEADER: &str = "l_um,level,g_per_um";

/// Current below this, in A per um, is taken as this in the logarithmic blend. It lies far
/// under any leakage that a sizing can tell apart and keeps the logarithm finite where a
/// junction has no bias.
pub const FLOOR: f64 = 1e-21;

/// Levels of the on table, in 50 mV steps across the supply, and the drop across the device.
pub const LEVEL_STEP: f64 = 0.05;
pub const ON_DROP: f64 = 0.01;

/// The corner of the leakage table: fast devices at 85 C. The model is the same at 3.0 V and
/// 3.6 V, so the supply only moves the terminal levels of each lookup.
pub fn corner() -> Corner {
    Corner {
        name: "ff_85".into(),
        process: "ff".into(),
        vdd: 3.6,
        temp: 85.0,
    }
}

fn grid(first: f64, points: usize) -> Vec<f64> {
    (0..points).map(|k| first + STEP * k as f64).map(|v| (v * 1000.0).round() / 1000.0).collect()
}

pub fn vgs_grid() -> Vec<f64> {
    grid(VGS_FIRST, VGS_POINTS)
}

pub fn vds_grid() -> Vec<f64> {
    grid(0.0, VDS_POINTS)
}

/// Drain current of 1 um wide devices at every length and body bias, over VGS and VDS.
/// Magnitudes are taken in the NMOS sense, so a PMOS sweep is the same deck with every
/// voltage negated and its bulk at the top.
pub fn leakage_job(kind: MosKind) -> Job {
    let corner = corner();
    let sign = kind.sign();
    let name = device_name(kind);
    let mut deck = String::new();
    writeln!(
        deck,
        "* drain current of {name}, 1 um wide, over VGS, VDS and VSB, {} at {} C",
        corner.process, corner.temp
    )
    .unwrap();
    deck.push_str(&models(&corner));
    writeln!(deck, "VG g 0 0\nVD d 0 0").unwrap();

    // gate and drain follow the swept sources above each body bias's source
    let mut probes = vec!["v(g)".to_string(), "v(d)".to_string()];
    for (b, vsb) in VSB.iter().enumerate() {
        writeln!(deck, "VS{b} s{b} 0 {}", sign * vsb).unwrap();
        writeln!(deck, "EG{b} g{b} s{b} g 0 1\nED{b} d{b} s{b} d 0 1").unwrap();
        for (index, length) in lengths(kind).iter().enumerate() {
            writeln!(deck, "VM{index}_{b} d{b} dd{index}_{b} 0").unwrap();
            writeln!(
                deck,
                "X{index}_{b} dd{index}_{b} g{b} s{b} 0 {name} w=1u l={} ng=1",
                microns(*length)
            )
            .unwrap();
            probes.push(format!("i(vm{index}_{b})"));
        }
    }
    deck.push_str(CONTROL);
    writeln!(deck, "save {}", probes.join(" ")).unwrap();
    let vgs_last = VGS_FIRST + STEP * (VGS_POINTS - 1) as f64;
    let vds_last = STEP * (VDS_POINTS - 1) as f64;
    writeln!(
        deck,
        "dc VG {} {} {} VD 0 {} {}",
        sign * VGS_FIRST,
        sign * vgs_last,
        sign * STEP,
        sign * vds_last,
        sign * STEP
    )
    .unwrap();
    writeln!(deck, "wrdata leakage.txt {}", probes.join(" ")).unwrap();
    writeln!(deck, ".endc\n.end").unwrap();
    Job {
        name: format!("tables/leakage/{name}"),
        deck,
        outputs: vec!["leakage.txt".into()],
    }
}

/// Table lines of one leakage sweep, every grid point checked against the deck's sweep.
pub fn leakage_rows(folder: &Path, kind: MosKind) -> Result<Vec<String>, String> {
    let file = folder.join("leakage.txt");
    let data = read_rows(&file, VGS_POINTS * VDS_POINTS)?;
    let vg = data.column("v(g)")?;
    let vd = data.column("v(d)")?;
    let (gates, drains) = (vgs_grid(), vds_grid());
    for (row, (g, d)) in vg.iter().zip(&vd).enumerate() {
        let (want_g, want_d) = (gates[row % VGS_POINTS], drains[row / VGS_POINTS]);
        if (kind.sign() * g - want_g).abs() > 1e-6 || (kind.sign() * d - want_d).abs() > 1e-6 {
            return Err(format!(
                "{}: row {} is at VGS {g}, VDS {d} where the sweep puts {want_g}, {want_d}",
                file.display(),
                row + 1
            ));
        }
    }
    let mut rows = Vec::new();
    for (index, length) in lengths(kind).iter().enumerate() {
        for (b, vsb) in VSB.iter().enumerate() {
            let current = data.column(&format!("i(vm{index}_{b})"))?;
            for (row, id) in current.iter().enumerate() {
                rows.push(format!(
                    "{},{},{:.1},{:.1},{:.6e}",
                    *length as f64 / 1000.0,
                    vsb,
                    drains[row / VGS_POINTS],
                    gates[row % VGS_POINTS],
                    id.abs()
                ));
            }
        }
    }
    Ok(rows)
}

/// Conductance of 1 um wide devices, fully on at the corner's supply, with both channel ends
/// near one level, the level swept across the supply.
pub fn on_job(corner: &Corner, kind: MosKind) -> Job {
    let name = device_name(kind);
    let mut deck = String::new();
    writeln!(
        deck,
        "* on-conductance of {name}, 1 um wide, {} at {} C and {} V",
        corner.process, corner.temp, corner.vdd
    )
    .unwrap();
    deck.push_str(&models(corner));
    let (gate, bulk) = match kind {
        MosKind::N => (corner.vdd, 0.0),
        MosKind::P => (0.0, corner.vdd),
    };
    writeln!(deck, "VL l 0 0\nVGATE g 0 {gate}\nVBULK b 0 {bulk}").unwrap();
    writeln!(deck, "VDROP d l {ON_DROP}").unwrap();
    let mut probes = vec!["v(l)".to_string()];
    for (index, length) in lengths(kind).iter().enumerate() {
        writeln!(deck, "VM{index} d dd{index} 0").unwrap();
        writeln!(
            deck,
            "X{index} dd{index} g l b {name} w=1u l={} ng=1",
            microns(*length)
        )
        .unwrap();
        probes.push(format!("i(vm{index})"));
    }
    deck.push_str(CONTROL);
    writeln!(deck, "save {}", probes.join(" ")).unwrap();
    writeln!(deck, "dc VL 0 {} {LEVEL_STEP}", corner.vdd).unwrap();
    writeln!(deck, "wrdata on.txt {}", probes.join(" ")).unwrap();
    writeln!(deck, ".endc\n.end").unwrap();
    Job {
        name: format!("tables/on_{}/{name}", corner.name),
        deck,
        outputs: vec!["on.txt".into()],
    }
}

/// Points of the on table at a supply.
pub fn level_points(vdd: f64) -> usize {
    (vdd / LEVEL_STEP).round() as usize + 1
}

pub fn on_rows(folder: &Path, corner: &Corner, kind: MosKind) -> Result<Vec<String>, String> {
    let file = folder.join("on.txt");
    let points = level_points(corner.vdd);
    let data = read_rows(&file, points)?;
    let level = data.column("v(l)")?;
    let mut rows = Vec::new();
    for (index, length) in lengths(kind).iter().enumerate() {
        let current = data.column(&format!("i(vm{index})"))?;
        for (row, (v, i)) in level.iter().zip(&current).enumerate() {
            let want = LEVEL_STEP * row as f64;
            if (v - want).abs() > 1e-6 {
                return Err(format!("{}: row {} is at {v} V, not {want} V", file.display(), row + 1));
            }
            rows.push(format!("{},{:.2},{:.6e}", *length as f64 / 1000.0, want, i.abs() / ON_DROP));
        }
    }
    Ok(rows)
}

/// Grid key of a value, in thousandths.
fn key(value: f64) -> i64 {
    (value * 1000.0).round() as i64
}

/// Index of the grid value below x and the weight of the one above it. A value outside the
/// grid is an error.
fn bracket(grid: &[f64], x: f64, what: &str) -> Result<(usize, f64), String> {
    let (first, last) = (grid[0], grid[grid.len() - 1]);
    if !(x >= first - 1e-9 && x <= last + 1e-9) {
        return Err(format!("{what} {x:.3} is outside the table's {first} to {last}"));
    }
    if grid.len() == 1 {
        return Ok((0, 0.0));
    }
    let low = grid.iter().rposition(|g| *g <= x + 1e-9).unwrap_or(0).min(grid.len() - 2);
    let t = ((x - grid[low]) / (grid[low + 1] - grid[low])).clamp(0.0, 1.0);
    Ok((low, t))
}

/// Parse a table's numbers: each line after the header holds `columns` numbers, none
/// negative or not a number.
fn numbers(text: &str, origin: &str, header: &str, columns: usize) -> Result<Vec<Vec<f64>>, String> {
    let mut lines = text.lines();
    if lines.next() != Some(header) {
        return Err(format!("{origin}: the first line is not the header {header}"));
    }
    let mut rows = Vec::new();
    for (number, line) in lines.enumerate() {
        let values: Vec<f64> = line
            .split(',')
            .map(|v| v.trim().parse::<f64>())
            .collect::<Result<_, _>>()
            .map_err(|_| format!("{origin} line {}: cannot parse '{line}'", number + 2))?;
        if values.len() != columns || values.iter().any(|v| !v.is_finite()) {
            return Err(format!("{origin} line {}: expected {columns} numbers", number + 2));
        }
        if values[columns - 1] < 0.0 {
            return Err(format!("{origin} line {}: a negative magnitude", number + 2));
        }
        rows.push(values);
    }
    if rows.is_empty() {
        return Err(format!("{origin}: the table holds no rows"));
    }
    Ok(rows)
}

/// The sorted values of one column.
fn axis(rows: &[Vec<f64>], column: usize) -> Vec<f64> {
    let mut values: Vec<f64> = Vec::new();
    for row in rows {
        if !values.iter().any(|v| key(*v) == key(row[column])) {
            values.push(row[column]);
        }
    }
    values.sort_by(f64::total_cmp);
    values
}

/// Off-state drain current of one device kind at ff and 85 C, 1 um wide.
#[derive(Clone, Debug)]
pub struct Leakage {
    pub lengths: Vec<f64>,
    pub vsb: Vec<f64>,
    pub vds: Vec<f64>,
    pub vgs: Vec<f64>,
    /// ln of the current per um, indexed [length][vsb][vds][vgs]
    log: Vec<f64>,
}

impl Leakage {
    pub fn load(path: &Path) -> Result<Leakage, String> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| format!("cannot read leakage table {}: {e}", path.display()))?;
        Leakage::parse(&text, &path.display().to_string())
    }

    /// Read a table as `skold tables` writes it. Every point of the grid must be there once.
    pub fn parse(text: &str, origin: &str) -> Result<Leakage, String> {
        let rows = numbers(text, origin, LEAKAGE_HEADER, 5)?;
        let [lengths, vsb, vds, vgs] = [0, 1, 2, 3].map(|c| axis(&rows, c));
        let size = [lengths.len(), vsb.len(), vds.len(), vgs.len()];
        if size.iter().any(|n| *n < 2) {
            return Err(format!("{origin}: a grid axis holds fewer than two values"));
        }
        let total: usize = size.iter().product();
        if rows.len() != total {
            return Err(format!("{origin}: {} rows where the grid needs {total}", rows.len()));
        }
        let mut log = vec![f64::NAN; total];
        let find = |grid: &[f64], v: f64| grid.iter().position(|g| key(*g) == key(v)).unwrap();
        for row in &rows {
            let index = ((find(&lengths, row[0]) * size[1] + find(&vsb, row[1])) * size[2]
                + find(&vds, row[2]))
                * size[3]
                + find(&vgs, row[3]);
            if !log[index].is_nan() {
                return Err(format!(
                    "{origin}: L {} VSB {} VDS {} VGS {} is given twice",
                    row[0], row[1], row[2], row[3]
                ));
            }
            log[index] = row[4].max(FLOOR).ln();
        }
        Ok(Leakage { lengths, vsb, vds, vgs, log })
    }

    /// Drain current in A per um of width at a length of the table, blended in its logarithm
    /// between the grid points of VSB, VDS and VGS. Nothing is extrapolated.
    pub fn at(&self, l_um: f64, vgs: f64, vds: f64, vsb: f64) -> Result<f64, String> {
        let l = self
            .lengths
            .iter()
            .position(|g| key(*g) == key(l_um))
            .ok_or(format!("L {l_um} um is not a length of the leakage table"))?;
        let (b, tb) = bracket(&self.vsb, vsb, "VSB (V)")?;
        let (d, td) = bracket(&self.vds, vds, "VDS (V)")?;
        let (g, tg) = bracket(&self.vgs, vgs, "VGS (V)")?;
        let size = [self.vsb.len(), self.vds.len(), self.vgs.len()];
        let mut sum = 0.0;
        for (db, wb) in [(0, 1.0 - tb), (1, tb)] {
            for (dd, wd) in [(0, 1.0 - td), (1, td)] {
                for (dg, wg) in [(0, 1.0 - tg), (1, tg)] {
                    let weight = wb * wd * wg;
                    if weight == 0.0 {
                        continue;
                    }
                    let index = ((l * size[0] + b + db) * size[1] + d + dd) * size[2] + g + dg;
                    sum += weight * self.log[index];
                }
            }
        }
        Ok(sum.exp())
    }
}

/// Conductance of one device kind, fully on at one corner, 1 um wide.
#[derive(Clone, Debug)]
pub struct OnTable {
    pub lengths: Vec<f64>,
    pub levels: Vec<f64>,
    /// conductance per um, indexed [length][level]
    g: Vec<f64>,
}

impl OnTable {
    pub fn load(path: &Path) -> Result<OnTable, String> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| format!("cannot read on table {}: {e}", path.display()))?;
        OnTable::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, origin: &str) -> Result<OnTable, String> {
        let rows = numbers(text, origin, ON_HEADER, 3)?;
        let [lengths, levels] = [0, 1].map(|c| axis(&rows, c));
        if lengths.is_empty() || levels.len() < 2 {
            return Err(format!("{origin}: the table holds fewer than two levels"));
        }
        let total = lengths.len() * levels.len();
        if rows.len() != total {
            return Err(format!("{origin}: {} rows where the grid needs {total}", rows.len()));
        }
        let mut g = vec![f64::NAN; total];
        let find = |grid: &[f64], v: f64| grid.iter().position(|x| key(*x) == key(v)).unwrap();
        for row in &rows {
            let index = find(&lengths, row[0]) * levels.len() + find(&levels, row[1]);
            if !g[index].is_nan() {
                return Err(format!("{origin}: L {} at {} V is given twice", row[0], row[1]));
            }
            g[index] = row[2];
        }
        Ok(OnTable { lengths, levels, g })
    }

    /// Conductance in S per um at a length of the table and a level, linear between levels.
    pub fn at(&self, l_um: f64, level: f64) -> Result<f64, String> {
        let l = self
            .lengths
            .iter()
            .position(|g| key(*g) == key(l_um))
            .ok_or(format!("L {l_um} um is not a length of the on table"))?;
        let (k, t) = bracket(&self.levels, level, "level (V)")?;
        let row = &self.g[l * self.levels.len()..(l + 1) * self.levels.len()];
        Ok(row[k] * (1.0 - t) + row[(k + 1).min(row.len() - 1)] * t)
    }
}

/// The kit's model name of a device kind, for table file names.
pub fn file_name(kind: MosKind) -> String {
    format!("{}.csv", Process::Sg13g2Hv.device(kind).model)
}
