// Table predictions against ngspice .op

use super::lookup::Table;
use super::{on_grid, split};
use crate::netlist::microns;
use crate::pdk::{MosKind, Process};
use crate::sim::{self, models, read_data, whole_cgg, Job, Runner, CONTROL, OP_PARAMETERS};
use crate::spec::Corner;
use serde::Deserialize;
use std::fmt::Write;
use std::path::Path;

/// Largest relative error of gm, gds or Cgg that passes.
pub const LIMIT: f64 = 0.10;

/// A bias point to predict, as listed in the points file.
#[derive(Deserialize, Clone, Debug)]
#[serde(deny_unknown_fields)]
pub struct OpPoint {
    pub device: String,
    pub gm_id: f64,
    pub id_ua: f64,
    pub l_um: f64,
    pub vds: f64,
    pub vsb: f64,
    pub finger_um: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Points {
    point: Vec<OpPoint>,
}

impl OpPoint {
    pub fn kind(&self) -> Result<MosKind, String> {
        MosKind::from_name(&self.device).ok_or(format!("unknown device {} (nmos or pmos)", self.device))
    }
}

pub fn read_points(path: &Path) -> Result<Vec<OpPoint>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
    let points: Points = toml::from_str(&text).map_err(|e| format!("{}: {}", path.display(), e.message()))?;
    if points.point.is_empty() {
        return Err(format!("{}: no [[point]] to check", path.display()));
    }
    for (index, point) in points.point.iter().enumerate() {
        let fail = |e: String| format!("{} point {}: {e}", path.display(), index + 1);
        point.kind().map_err(fail)?;

        // TOML can spell nan and inf, which must not reach the lookup
        let positive = [
            ("gm_id", point.gm_id),
            ("id_ua", point.id_ua),
            ("l_um", point.l_um),
            ("vds", point.vds),
            ("finger_um", point.finger_um),
        ];
        for (name, value) in positive {
            if !(value.is_finite() && value > 0.0) {
                return Err(fail(format!("{name} = {value} must be a positive number")));
            }
        }
        if !(point.vsb.is_finite() && point.vsb >= 0.0) {
            return Err(fail(format!("vsb = {} must be zero or more", point.vsb)));
        }
    }
    Ok(points.point)
}

/// What the table predicts for a point, on the device that will be simulated.
#[derive(Clone, Debug)]
pub struct Prediction {
    pub w_nm: i64,
    pub fingers: u32,
    pub vgs: f64,
    pub id: f64,
    pub gm: f64,
    pub gds: f64,
    pub cgg: f64,
}

/// Size the device for the point's current and gm/ID, then predict it at the drawn width.
pub fn predict(table: &Table, point: &OpPoint) -> Result<Prediction, String> {
    if !(point.id_ua.is_finite() && point.id_ua > 0.0) {
        return Err(format!("a current of {} uA cannot be sized", point.id_ua));
    }
    let first = table.at(point.gm_id, point.finger_um, point.l_um, point.vsb, point.vds)?;
    let width_um = point.id_ua * 1e-6 / first.id_per_um;
    if !width_um.is_finite() || width_um > 1e4 {
        return Err(format!(
            "the table gives {:.3e} A/um, so no width carries {} uA",
            first.id_per_um, point.id_ua
        ));
    }

    // keep the drawn finger inside the table's finger widths
    let (finger_nm, fingers) = split(on_grid(width_um), on_grid(point.finger_um), table.finger_edges())?;

    // the drawn finger is rounded to the grid, so look up again at that width
    let at = table.at(
        point.gm_id,
        finger_nm as f64 / 1000.0,
        point.l_um,
        point.vsb,
        point.vds,
    )?;
    let w_um = (finger_nm * fingers as i64) as f64 / 1000.0;
    let id = at.id_per_um * w_um;
    Ok(Prediction {
        w_nm: finger_nm * fingers as i64,
        fingers,
        vgs: at.vgs,
        id,
        gm: at.gm_id * id,
        gds: at.gds_id * id,
        cgg: at.cgg_per_um * w_um + at.cgg_fixed,
    })
}

/// What ngspice gives at the predicted bias.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Measured {
    pub id: f64,
    pub gm: f64,
    pub gds: f64,
    pub cgg: f64,
    pub cgg_ac: f64,
}

fn probe(index: usize, kind: MosKind, parameter: &str) -> String {
    sim::probe(&format!("xp{index}"), kind, parameter)
}

/// One deck with every point of a device as its own circuit: .op, then a 1 MHz AC run
/// whose gate current gives each gate's whole capacitance.
pub fn op_job(corner: &Corner, kind: MosKind, predictions: &[Prediction], points: &[OpPoint]) -> Job {
    let sign = if kind == MosKind::N { 1.0 } else { -1.0 };
    let model = Process::Sg13g2Hv.device(kind).model;
    let mut deck = String::new();
    writeln!(deck, "* {model} at the predicted biases, corner {}", corner.name).unwrap();
    deck.push_str(&models(corner));
    let mut probes = Vec::new();
    let mut gates = Vec::new();
    for (index, (prediction, point)) in predictions.iter().zip(points).enumerate() {
        writeln!(deck, "VG{index} g{index} 0 dc {:.6} ac 1", sign * prediction.vgs).unwrap();
        writeln!(deck, "VD{index} d{index} 0 {}", sign * point.vds).unwrap();
        writeln!(deck, "VB{index} b{index} 0 {}", -sign * point.vsb).unwrap();
        writeln!(
            deck,
            "Xp{index} d{index} g{index} 0 b{index} {model} w={} l={} ng={}",
            microns(prediction.w_nm),
            microns((point.l_um * 1000.0).round() as i64),
            prediction.fingers
        )
        .unwrap();
        probes.extend(OP_PARAMETERS.iter().map(|p| probe(index, kind, p)));
        gates.push(format!("cac{index}"));
    }
    deck.push_str(CONTROL);
    writeln!(deck, "save all {}", probes.join(" ")).unwrap();
    writeln!(deck, "op\nwrdata op.txt {}", probes.join(" ")).unwrap();
    writeln!(deck, "ac lin 1 1e6 1e6").unwrap();
    for index in 0..predictions.len() {
        writeln!(deck, "let cac{index} = -imag(i(VG{index}))/(2*pi*1e6)").unwrap();
    }
    writeln!(deck, "wrdata ac.txt {}", gates.join(" ")).unwrap();
    writeln!(deck, ".endc\n.end").unwrap();
    Job {
        name: format!("check-op/{}/{model}", corner.name),
        deck,
        outputs: vec!["op.txt".into(), "ac.txt".into()],
    }
}

pub fn read_measured(folder: &Path, kind: MosKind, count: usize) -> Result<Vec<Measured>, String> {
    let op = read_data(&folder.join("op.txt"))?;
    let ac = read_data(&folder.join("ac.txt"))?;
    (0..count)
        .map(|index| {
            let value = |p: &str| -> Result<f64, String> { Ok(op.column(&probe(index, kind, p))?[0]) };
            Ok(Measured {
                id: value("ids")?.abs(),
                gm: value("gm")?.abs(),
                gds: value("gds")?.abs(),
                cgg: whole_cgg(value("cgg")?, value("cgsol")?, value("cgdol")?),
                cgg_ac: ac.column(&format!("cac{index}"))?[0],
            })
        })
        .collect()
}

/// Relative error of one predicted figure.
#[derive(Clone, Debug, PartialEq)]
pub struct Error {
    pub corner: String,
    pub point: usize,
    pub parameter: &'static str,
    pub predicted: f64,
    pub measured: f64,
}

impl Error {
    pub fn relative(&self) -> f64 {
        (self.predicted / self.measured - 1.0).abs()
    }

    /// Both figures are finite and positive, so the error means something.
    pub fn is_sound(&self) -> bool {
        [self.predicted, self.measured]
            .iter()
            .all(|v| v.is_finite() && *v > 0.0)
    }

    /// The relative error, or infinity for a figure that is missing or not a number.
    pub fn severity(&self) -> f64 {
        if self.is_sound() {
            self.relative()
        } else {
            f64::INFINITY
        }
    }

    pub fn passes(&self) -> bool {
        self.is_sound() && self.relative() <= LIMIT
    }
}

pub fn errors(corner: &str, point: usize, prediction: &Prediction, measured: &Measured) -> Vec<Error> {
    [
        ("gm", prediction.gm, measured.gm),
        ("gds", prediction.gds, measured.gds),
        ("cgg", prediction.cgg, measured.cgg),
    ]
    .into_iter()
    .map(|(parameter, predicted, measured)| Error {
        corner: corner.to_string(),
        point,
        parameter,
        predicted,
        measured,
    })
    .collect()
}

/// The largest error of each parameter at each corner, in the order first seen. A figure
/// that is not a number ranks above every error, so that it is never hidden.
pub fn worst(errors: &[Error]) -> Vec<Error> {
    let mut worst: Vec<Error> = Vec::new();
    for error in errors {
        match worst
            .iter_mut()
            .find(|w| w.corner == error.corner && w.parameter == error.parameter)
        {
            Some(current) if error.severity() > current.severity() => *current = error.clone(),
            Some(_) => {}
            None => worst.push(error.clone()),
        }
    }
    worst
}

/// Predict every point at every corner, simulate them and return all errors with the AC gate capacitances.
pub fn run(
    runner: &Runner,
    corners: &[Corner],
    tables: &Path,
    points: &[OpPoint],
) -> Result<(Vec<Error>, Vec<(String, usize, f64, f64)>), String> {
    let mut jobs = Vec::new();
    let mut plans = Vec::new();
    for corner in corners {
        for kind in [MosKind::N, MosKind::P] {
            let model = Process::Sg13g2Hv.device(kind).model;
            let table = Table::load(&tables.join(&corner.name).join(format!("{model}.csv")))?;
            let chosen: Vec<(usize, OpPoint)> = points
                .iter()
                .cloned()
                .enumerate()
                .filter(|(_, p)| p.kind() == Ok(kind))
                .collect();
            let predictions = chosen
                .iter()
                .map(|(index, p)| predict(&table, p).map_err(|e| format!("point {}: {e}", index + 1)))
                .collect::<Result<Vec<_>, _>>()?;
            let listed: Vec<OpPoint> = chosen.iter().map(|(_, p)| p.clone()).collect();
            jobs.push(op_job(corner, kind, &predictions, &listed));
            plans.push((corner.name.clone(), kind, chosen, predictions));
        }
    }
    let folders = runner.run_all(jobs, "check-op")?;

    let mut all = Vec::new();
    let mut gates = Vec::new();
    for ((corner, kind, chosen, predictions), folder) in plans.into_iter().zip(folders) {
        let measured = read_measured(&folder, kind, chosen.len())?;
        for (((index, _), prediction), measured) in chosen.iter().zip(&predictions).zip(&measured) {
            all.extend(errors(&corner, index + 1, prediction, measured));
            gates.push((corner.clone(), index + 1, measured.cgg, measured.cgg_ac));
        }
    }
    Ok((all, gates))
}

/// Key prefix of the pending rows that list the misses of the table check.
pub const PENDING_PREFIX: &str = "skold:miss:gmid_op_point";

/// What check-op concludes: lines to print, and the reasons it fails.
#[derive(Debug, Default)]
pub struct Verdict {
    pub lines: Vec<String>,
    pub failures: Vec<String>,
}

/// A miss fails unless its point is listed in the pending text, and a listed point that
/// misses nowhere fails too, so that the list stays true.
pub fn judge(errors: &[Error], pending: &str) -> Verdict {
    judge_listed(errors, pending, PENDING_PREFIX)
}

/// `judge` with rows named `prefix` and the point number.
pub fn judge_listed(errors: &[Error], pending: &str, prefix: &str) -> Verdict {
    let listed: Vec<&str> = pending
        .lines()
        .filter_map(|line| line.split_whitespace().next())
        .collect();
    let mut verdict = Verdict::default();
    if errors.is_empty() {
        verdict.failures.push("no figures to judge".into());
    }

    // refuse a figure that is not a number, listed or not
    for error in errors.iter().filter(|e| !e.is_sound()) {
        verdict.failures.push(format!(
            "point {} {} at {} has no sound figure (predicted {:e}, ngspice {:e})",
            error.point, error.parameter, error.corner, error.predicted, error.measured
        ));
    }

    // every point needs each figure at each corner that any point has
    let mut figures: Vec<(&str, &str)> = errors.iter().map(|e| (e.corner.as_str(), e.parameter)).collect();
    figures.sort_unstable();
    figures.dedup();
    let mut points: Vec<usize> = errors.iter().map(|e| e.point).collect();
    points.sort_unstable();
    points.dedup();
    for &point in &points {
        for &(corner, parameter) in &figures {
            if !errors
                .iter()
                .any(|e| e.point == point && e.corner == corner && e.parameter == parameter)
            {
                verdict
                    .failures
                    .push(format!("point {point} has no {parameter} at {corner}"));
            }
        }
    }

    for point in points {
        let key = format!("{prefix}{point}");
        let misses: Vec<&Error> = errors
            .iter()
            .filter(|e| e.point == point && !e.passes())
            .collect();
        let is_listed = listed.contains(&key.as_str());
        for miss in &misses {
            verdict.lines.push(format!(
                "{} point {point} {} off by {:.1} %{}",
                miss.corner,
                miss.parameter,
                100.0 * miss.relative(),
                if is_listed { " (listed)" } else { "" }
            ));
        }
        match (misses.is_empty(), is_listed) {
            (false, false) => verdict.failures.push(format!(
                "point {point} misses {:.0} % and is not listed as {key}",
                100.0 * LIMIT
            )),
            (true, true) => verdict.failures.push(format!(
                "{key} is listed but the point no longer misses: remove the row"
            )),
            _ => {}
        }
    }

    // a listed point that is no longer in the run is a stale row too
    for key in listed.iter().filter(|k| k.starts_with(prefix)) {
        let number = key.trim_start_matches(prefix).parse::<usize>().ok();
        if !number.is_some_and(|n| errors.iter().any(|e| e.point == n)) {
            verdict
                .failures
                .push(format!("{key} names no point of this run: remove the row"));
        }
    }
    verdict
}
