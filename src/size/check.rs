// Sizing predictions against the sized OTA

use super::ota::Sizing;
use crate::pdk::MosKind;
use crate::sim::{self, models, read_data, whole_cgg, Job, Runner, CONTROL, OP_PARAMETERS};
use crate::spec::{Corner, Ota};
use crate::tables::op::{judge_listed, worst, Error, Verdict};
use std::fmt::Write;

fn probe(device: &str, kind: MosKind, parameter: &str) -> String {
    sim::probe(&format!("xdut.x{}", device.to_lowercase()), kind, parameter)
}

/// The OTA in unity feedback at its common-mode level, fed by its two bias currents.
pub fn quiescent_job(corner: &Corner, sizing: &Sizing, ota: &Ota, netlist: &str) -> Job {
    let mut deck = String::new();
    writeln!(
        deck,
        "* {} at its quiescent point, corner {}",
        sizing.cell, corner.name
    )
    .unwrap();
    deck.push_str(&models(corner));
    deck.push_str(netlist);
    writeln!(deck, "VDD vdd 0 {}", corner.vdd).unwrap();
    writeln!(deck, "VIN inp 0 {}", ota.vcm).unwrap();
    writeln!(deck, "IBN vdd ibn {}u", ota.ibn_ua).unwrap();
    writeln!(deck, "IBP ibp 0 {}u", ota.ibp_ua).unwrap();
    writeln!(deck, "Xdut inp out out ibn ibp vdd 0 {}", sizing.cell).unwrap();
    let probes: Vec<String> = sizing
        .devices
        .iter()
        .flat_map(|d| OP_PARAMETERS.iter().map(|p| probe(&d.name, d.kind, p)))
        .collect();
    deck.push_str(CONTROL);
    writeln!(deck, "save all {}", probes.join(" ")).unwrap();
    writeln!(deck, "op\nwrdata op.txt v(out) i(VDD) {}", probes.join(" ")).unwrap();
    writeln!(deck, ".endc\n.end").unwrap();
    Job {
        name: format!("check-ota/{}/{}", sizing.cell, corner.name),
        deck,
        outputs: vec!["op.txt".into()],
    }
}

/// Errors of gm, gds and Cgg of every device at one corner; the point number is the
/// device's place in the sizing, from 1.
pub fn compare(corner: &str, sizing: &Sizing, data: &crate::sim::Data) -> Result<Vec<Error>, String> {
    let predicted = sizing
        .predicted
        .get(corner)
        .ok_or(format!("{}: no prediction at {corner}", sizing.cell))?;
    let mut errors = Vec::new();
    for (index, device) in sizing.devices.iter().enumerate() {
        let value =
            |p: &str| -> Result<f64, String> { Ok(data.column(&probe(&device.name, device.kind, p))?[0]) };
        let small = predicted
            .get(&device.name)
            .ok_or(format!("no prediction of {}", device.name))?;
        let measured = [
            ("gm", small.gm, value("gm")?.abs()),
            ("gds", small.gds, value("gds")?.abs()),
            (
                "cgg",
                small.cgg,
                whole_cgg(value("cgg")?, value("cgsol")?, value("cgdol")?),
            ),
        ];
        for (parameter, predicted, measured) in measured {
            errors.push(Error {
                corner: corner.to_string(),
                point: index + 1,
                parameter,
                predicted,
                measured,
            });
        }
    }
    Ok(errors)
}

/// Simulate every sized OTA at every corner and return its errors and measured supply currents.
pub fn run(
    runner: &Runner,
    corners: &[Corner],
    sizings: &[Sizing],
    specs: &[&Ota],
    netlists: &[String],
) -> Result<Vec<(Vec<Error>, Vec<(String, f64, f64)>)>, String> {
    let mut jobs = Vec::new();
    for ((sizing, ota), netlist) in sizings.iter().zip(specs).zip(netlists) {
        for corner in corners {
            jobs.push(quiescent_job(corner, sizing, ota, netlist));
        }
    }
    let folders = runner.run_all(jobs, "check-ota")?;
    let mut folders = folders.into_iter();
    let mut results = Vec::new();
    for sizing in sizings {
        let mut errors = Vec::new();
        let mut levels = Vec::new();
        for corner in corners {
            let folder = folders.next().ok_or("a run is missing")?;
            let data = read_data(&folder.join("op.txt"))?;
            errors.extend(compare(&corner.name, sizing, &data)?);
            levels.push((
                corner.name.clone(),
                data.column("v(out)")?[0],
                -data.column("i(VDD)")?[0] * 1e6,
            ));
        }
        results.push((errors, levels));
    }
    Ok(results)
}

/// Report of the check as Markdown.
pub fn report(sizing: &Sizing, errors: &[Error], levels: &[(String, f64, f64)]) -> String {
    let mut out = String::new();
    let w = &mut out;
    writeln!(w, "## {}\n", sizing.cell).unwrap();
    writeln!(
        w,
        "| Corner | Output (V) | VDD current (uA) | Predicted gain (dB) |\n|---|---:|---:|---:|"
    )
    .unwrap();
    for (corner, out, current) in levels {
        let gain = sizing.predicted_gain_db.get(corner).copied().unwrap_or(f64::NAN);
        writeln!(w, "| {corner} | {out:.3} | {current:.2} | {gain:.1} |").unwrap();
    }
    writeln!(
        w,
        "\n| Device | Corner | Figure | Predicted | ngspice | Error |\n|---|---|---|---:|---:|---:|"
    )
    .unwrap();
    for e in errors {
        let name = &sizing.devices[e.point - 1].name;
        let flag = if e.passes() { "" } else { " **miss**" };
        writeln!(
            w,
            "| {name} | {} | {} | {:.4e} | {:.4e} | {:.1} %{flag} |",
            e.corner,
            e.parameter,
            e.predicted,
            e.measured,
            100.0 * e.relative()
        )
        .unwrap();
    }
    writeln!(w, "\nWorst error of each figure:\n").unwrap();
    for e in worst(errors) {
        let name = &sizing.devices[e.point - 1].name;
        writeln!(
            w,
            "- {} {}: {:.1} % ({name})",
            e.corner,
            e.parameter,
            100.0 * e.relative()
        )
        .unwrap();
    }
    out
}

/// Name of the pending row that lists a device of `cell` as a miss, without its number.
pub fn row_prefix(cell: &str) -> String {
    format!("skold:miss:{cell}_op_device")
}

/// Pending rows of the OTA check that name a cell outside `cells`.
pub fn stale_rows(cells: &[&str], pending: &str) -> Vec<String> {
    pending
        .lines()
        .filter_map(|line| line.split_whitespace().next())
        .filter_map(|key| {
            let cell = key.strip_prefix("skold:miss:")?.split_once("_op_device")?.0;
            (!cells.contains(&cell))
                .then(|| format!("{key} names {cell}, which is not in this run: remove the row"))
        })
        .collect()
}

/// Judge the errors of every OTA of the run against the pending rows, once over all cells:
/// an unlisted miss fails, a listed device that no longer misses fails, and so does a row
/// that names a device or a cell outside the run.
pub fn judge(results: &[(&str, &[Error])], pending: &str) -> Verdict {
    let mut verdict = Verdict::default();
    if results.is_empty() {
        verdict.failures.push("no OTA was compared".into());
    }
    for (cell, errors) in results {
        if errors.is_empty() {
            verdict.failures.push(format!("{cell}: no figure was compared"));
        }
        let own = judge_listed(errors, pending, &row_prefix(cell));
        verdict
            .lines
            .extend(own.lines.iter().map(|line| format!("{cell} {line}")));
        verdict
            .failures
            .extend(own.failures.iter().map(|failure| format!("{cell} {failure}")));
    }
    let cells: Vec<&str> = results.iter().map(|(cell, _)| *cell).collect();
    verdict.failures.extend(stale_rows(&cells, pending));
    verdict
}
