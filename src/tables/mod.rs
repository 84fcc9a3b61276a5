// gm/ID tables

use crate::netlist::microns;
use crate::pdk::{MosKind, Process, GRID};
use crate::sim::{models, probe, read_rows, whole_cgg, Job, Runner, CONTROL, OP_PARAMETERS};
use crate::spec::Corner;
use std::collections::BTreeMap;
use std::fmt::Write;
use std::fs;
use std::path::Path;

pub mod leakage;
pub mod lookup;
pub mod op;
pub mod report;

/// Channel lengths of the tables in nm. The first is the kit's least length.
pub fn lengths(kind: MosKind) -> [i64; 9] {
    let first = Process::Sg13g2Hv.device(kind).min_l;
    [first, 600, 800, 1000, 1500, 2000, 3000, 5000, 8000]
}

pub const FINGER_WIDTHS: [i64; 3] = [1000, 2000, 5000];

/// Drain voltages, dense below 1 V where the devices leave the triode region.
pub const VDS: [f64; 13] = [0.05, 0.1, 0.2, 0.3, 0.45, 0.65, 0.9, 1.3, 1.7, 2.1, 2.5, 2.9, 3.3];
pub const VSB: [f64; 4] = [0.0, 0.6, 1.2, 1.8];
/// Body biases in one sweep deck, 650 saved vectors. Past about 1000 vectors ngspice drops
/// the `save` without a word and writes the last operating point on every row.
pub const VSB_PER_DECK: usize = 4;
pub const VGS_STEP: f64 = 0.01;
pub const VGS_POINTS: usize = 331;

/// Capacitances are per µm of finger plus a fixed part per device, because the model's
/// overlap capacitance of an ng-finger device is a + b·ng, not ng times one finger's.
pub const HEADER: &str =
    "w_finger_um,l_um,vsb,vds,vgs,id_per_um,gm_id,gds_id,cgg_per_um,cgs_per_um,cgd_per_um,vt,ft,cgg_fixed,cgs_fixed,cgd_fixed";

pub(crate) fn device_name(kind: MosKind) -> &'static str {
    Process::Sg13g2Hv.device(kind).model
}

/// A width in µm on the kit's grid, in nm. Widths meet the finger edges in whole nm, because
/// a current that should give exactly 1 µm often gives 0.9999999 µm in floating point.
pub fn on_grid(um: f64) -> i64 {
    (um * 1000.0 / GRID as f64).round() as i64 * GRID
}

/// `total` nm divided into `fingers`, to the nearest grid point and down on a tie.
fn finger_of(total: i64, fingers: i64) -> i64 {
    let step = fingers * GRID;
    let (whole, rest) = (total / step, total % step);
    (whole + i64::from(2 * rest > step)) * GRID
}

/// The finger count nearest to fingers of `wanted` nm that keeps each finger of `total` nm
/// between the edges, and the finger on the grid.
pub fn split(total: i64, wanted: i64, (narrowest, widest): (i64, i64)) -> Result<(i64, u32), String> {
    if total < narrowest {
        return Err(format!(
            "{:.3} um is narrower than one finger of the tables ({:.3} um)",
            total as f64 / 1000.0,
            narrowest as f64 / 1000.0
        ));
    }
    let mut fingers = ((total as f64 / wanted.max(1) as f64).round() as i64).max(1);
    while finger_of(total, fingers) > widest {
        fingers += 1;
    }
    while fingers > 1 && finger_of(total, fingers) < narrowest {
        fingers -= 1;
    }
    Ok((finger_of(total, fingers), fingers as u32))
}

/// The fewest fingers of at most the widest edge for `total` nm, an even count if asked,
/// and the finger on the grid, refused below the narrowest edge.
pub fn fewest_fingers(total: i64, even: bool, (narrowest, widest): (i64, i64)) -> Result<(i64, u32), String> {
    let mut fingers = ((total + widest - 1) / widest).max(1);
    if even && fingers % 2 == 1 {
        fingers += 1;
    }
    let finger = finger_of(total, fingers);
    if finger < narrowest {
        return Err(format!(
            "{fingers} fingers of {:.3} um are narrower than one finger of the tables ({:.3} um)",
            finger as f64 / 1000.0,
            narrowest as f64 / 1000.0
        ));
    }
    Ok((finger, fingers as u32))
}

/// One sweep deck: every length and each of `biases` as its own instance, once with
/// one finger and once with two, VGS swept at each VDS.
pub fn sweep_job(corner: &Corner, kind: MosKind, finger: i64, biases: &[f64]) -> Job {
    let sign = if kind == MosKind::N { 1.0 } else { -1.0 };
    let mut deck = String::new();
    let name = device_name(kind);
    writeln!(
        deck,
        "* gm/ID sweep of {name}, finger {}, corner {}",
        microns(finger),
        corner.name
    )
    .unwrap();
    deck.push_str(&models(corner));
    writeln!(deck, "VG g 0 0\nVD d 0 0").unwrap();
    for (b, vsb) in biases.iter().enumerate() {
        writeln!(deck, "VB{b} b{b} 0 {}", -sign * vsb).unwrap();
    }
    let mut probes = vec!["v(g)".to_string(), "v(d)".to_string()];
    for (index, length) in lengths(kind).iter().enumerate() {
        for b in 0..biases.len() {
            for fingers in [1, 2] {
                let instance = format!("m{index}_{b}_{fingers}");
                writeln!(
                    deck,
                    "X{instance} d g 0 b{b} {name} w={} l={} ng={fingers}",
                    microns(finger * fingers),
                    microns(*length)
                )
                .unwrap();
                probes.extend(
                    OP_PARAMETERS
                        .iter()
                        .map(|p| probe(&format!("x{instance}"), kind, p)),
                );
            }
        }
    }
    let vgs_end = VGS_STEP * (VGS_POINTS - 1) as f64;
    let drains: Vec<String> = VDS.iter().map(|v| format!("{}", sign * v)).collect();
    deck.push_str(CONTROL);
    writeln!(deck, "save {}", probes.join(" ")).unwrap();
    writeln!(deck, "let k = 0\nforeach vds {}", drains.join(" ")).unwrap();
    writeln!(deck, "alter VD dc = $vds").unwrap();
    writeln!(deck, "dc VG 0 {} {}", sign * vgs_end, sign * VGS_STEP).unwrap();
    writeln!(deck, "wrdata sweep_{{$&k}}.txt {}", probes.join(" ")).unwrap();
    writeln!(deck, "let k = k + 1\nend").unwrap();
    writeln!(deck, ".endc\n.end").unwrap();
    let first = (biases[0] * 1000.0).round() as i64;
    Job {
        name: format!("tables/{}/{name}_w{finger}_vsb{first}", corner.name),
        deck,
        outputs: (0..VDS.len()).map(|k| format!("sweep_{k}.txt")).collect(),
    }
}

/// Turn one sweep's output into table lines.
pub fn sweep_rows(folder: &Path, kind: MosKind, finger: i64, biases: &[f64]) -> Result<Vec<String>, String> {
    let width_um = finger as f64 / 1000.0;
    let mut rows = Vec::new();
    for (k, vds) in VDS.iter().enumerate() {
        let file = folder.join(format!("sweep_{k}.txt"));
        let data = read_rows(&file, VGS_POINTS)?;
        let vg = data.column("v(g)")?;
        let vd = data.column("v(d)")?;
        if vd.iter().any(|v| (v.abs() - vds).abs() > 1e-6) {
            return Err(format!("{}: sweep_{k}.txt is not at VDS {vds}", folder.display()));
        }
        for (index, length) in lengths(kind).iter().enumerate() {
            for (b, vsb) in biases.iter().enumerate() {
                let one = |p: &str| data.column(&probe(&format!("xm{index}_{b}_1"), kind, p));
                let two = |p: &str| data.column(&probe(&format!("xm{index}_{b}_2"), kind, p));
                let (ids, gm, gds, vth) = (one("ids")?, one("gm")?, one("gds")?, one("vth")?);

                // a device that ngspice did not save along the sweep keeps one value on every row
                let (off, on) = (ids[0].abs(), ids[VGS_POINTS - 1].abs());
                if !(on > 10.0 * off) {
                    return Err(format!(
                        "{}: xm{index}_{b}_1 carries {off:.3e} A at VGS 0 and {on:.3e} A at the top, \
                         so its sweep was not saved",
                        file.display()
                    ));
                }
                let total =
                    |column: &dyn Fn(&str) -> Result<Vec<f64>, String>| -> Result<[Vec<f64>; 3], String> {
                        let (cgg, cgs, cgd) = (column("cgg")?, column("cgs")?, column("cgd")?);
                        let (cgsol, cgdol) = (column("cgsol")?, column("cgdol")?);
                        let n = cgg.len();
                        Ok([
                            (0..n).map(|r| whole_cgg(cgg[r], cgsol[r], cgdol[r])).collect(),
                            (0..n).map(|r| cgs[r] + cgsol[r]).collect(),
                            (0..n).map(|r| cgd[r] + cgdol[r]).collect(),
                        ])
                    };
                let (single, double) = (total(&one)?, total(&two)?);
                for row in 0..VGS_POINTS {
                    let id = ids[row].abs();

                    // C(ng) = fixed + slope * ng from the one- and two-finger devices
                    let slope = |c: usize| double[c][row] - single[c][row];
                    let fixed = |c: usize| 2.0 * single[c][row] - double[c][row];
                    let values = [
                        id / width_um,
                        gm[row].abs() / id,
                        gds[row].abs() / id,
                        slope(0) / width_um,
                        slope(1) / width_um,
                        slope(2) / width_um,
                        vth[row].abs(),
                        gm[row].abs() / (2.0 * std::f64::consts::PI * single[0][row]),
                        fixed(0),
                        fixed(1),
                        fixed(2),
                    ];
                    if values.iter().any(|v| !v.is_finite()) {
                        return Err(format!(
                            "{}: xm{index}_{b} gives a figure that is not a number at VGS {}",
                            file.display(),
                            vg[row].abs()
                        ));
                    }
                    let mut line = format!(
                        "{},{},{},{},{:.3}",
                        width_um,
                        *length as f64 / 1000.0,
                        vsb,
                        vds,
                        vg[row].abs()
                    );
                    for value in values {
                        write!(line, ",{value:.6e}").unwrap();
                    }
                    rows.push(line);
                }
            }
        }
    }
    Ok(rows)
}

/// What one sweep run becomes: a gm/ID sweep of a corner, a leakage sweep or an on sweep.
enum Sweep<'a> {
    Gmid(String, i64, &'a [f64]),
    Leakage,
    On(Corner),
}

/// Sweep every corner and both devices, and write build/tables/CORNER/DEVICE.csv, the leakage
/// tables build/tables/leakage/DEVICE.csv and the on tables at ss_hot, build/tables/on_ss_hot/.
pub fn build(runner: &Runner, corners: &[Corner], out: &Path) -> Result<Vec<String>, String> {
    let kinds = [MosKind::N, MosKind::P];
    let settling = crate::spec::corners()
        .into_iter()
        .find(|c| c.name == "ss_hot")
        .ok_or("the locked limits have no ss_hot corner, at which switches settle")?;
    let mut jobs = Vec::new();
    let mut keys = Vec::new();
    for corner in corners {
        for kind in kinds {
            for finger in FINGER_WIDTHS {
                for biases in VSB.chunks(VSB_PER_DECK) {
                    jobs.push(sweep_job(corner, kind, finger, biases));
                    keys.push((kind, Sweep::Gmid(corner.name.clone(), finger, biases)));
                }
            }
        }
    }
    for kind in kinds {
        jobs.push(leakage::leakage_job(kind));
        keys.push((kind, Sweep::Leakage));
        jobs.push(leakage::on_job(&settling, kind));
        keys.push((kind, Sweep::On(settling.clone())));
    }
    let folders = runner.run_all(jobs, "tables")?;

    // gather the rows of each file before writing any
    let mut files: BTreeMap<(String, &'static str), Vec<String>> = BTreeMap::new();
    for ((kind, sweep), folder) in keys.into_iter().zip(folders) {
        let (folder_name, header, rows) = match sweep {
            Sweep::Gmid(name, finger, biases) => (name, HEADER, sweep_rows(&folder, kind, finger, biases)?),
            Sweep::Leakage => (
                "leakage".to_string(),
                leakage::LEAKAGE_HEADER,
                leakage::leakage_rows(&folder, kind)?,
            ),
            Sweep::On(corner) => (
                format!("on_{}", corner.name),
                leakage::ON_HEADER,
                leakage::on_rows(&folder, &corner, kind)?,
            ),
        };
        let entry = files
            .entry((folder_name, device_name(kind)))
            .or_insert_with(|| vec![header.to_string()]);
        entry.extend(rows);
    }
    let mut written = Vec::new();
    for ((folder, device), lines) in files {
        let path = out.join(&folder).join(format!("{device}.csv"));
        fs::create_dir_all(path.parent().unwrap()).map_err(|e| format!("cannot make {}: {e}", folder))?;
        fs::write(&path, lines.join("\n") + "\n")
            .map_err(|e| format!("cannot write {}: {e}", path.display()))?;
        written.push(path.display().to_string());
    }
    Ok(written)
}
