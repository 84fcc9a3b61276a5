// Agreement report

use super::op::{worst, Error, OpPoint, LIMIT, PENDING_PREFIX};
use std::fmt::Write;
use std::path::Path;

/// The report of `skold check-op`, as Markdown.
pub fn write(
    points: &[OpPoint],
    errors: &[Error],
    gates: &[(String, usize, f64, f64)],
    tables: &Path,
    listed: &Path,
) -> Result<String, String> {
    let mut out = String::new();
    let w = &mut out;
    writeln!(w, "# gm/ID tables and their agreement with ngspice\n").unwrap();
    writeln!(
        w,
        "`make check-op` (`skold check-op`) writes this page into build/doc/ from the tables that `make` \
         builds in {} and the bias points of {}, and `make reports` copies it here. signoff compares the \
         copy with each fresh build, so edit the points, not this page.\n",
        tables.display(),
        listed.display()
    )
    .unwrap();
    writeln!(
        w,
        "skold sweeps sg13_hv_nmos and sg13_hv_pmos once at each locked corner and sizes from the \
         sweeps. For each bias point below it finds the width and VGS that give the point's gm/ID and \
         current, predicts gm, gds and Cgg from the table, and runs an ngspice .op of that device at \
         that bias. Cgg is the model's cgg plus its source and drain overlap capacitances. A figure \
         passes when the prediction is within {:.0} % of ngspice.\n",
        100.0 * LIMIT
    )
    .unwrap();
    writeln!(
        w,
        "Between the sweeps the lookup blends in 1/W, because current and capacitance per um go as \
         a + b/W, and takes a cubic in log L through the four nearest lengths, because VT rises and \
         falls again below 1 um. Across VSB it takes a cubic in sqrt(p + VSB) through the four body \
         biases, with p fitted to the vt column of each width, length and VDS, so that VGS follows \
         the body effect. A point that misses must be listed in signoff/pending as \
         {PENDING_PREFIX}N with its cause, N being its place in the points file.\n"
    )
    .unwrap();

    // table files
    writeln!(w, "## Tables\n\n| File | Rows | Size |\n|---|---:|---:|").unwrap();
    let mut files: Vec<_> = walk(tables)?;
    if files.is_empty() {
        return Err(format!("no tables in {}", tables.display()));
    }
    files.sort();
    for path in files {
        let text =
            std::fs::read_to_string(&path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
        let rows = text.lines().count().saturating_sub(1);
        writeln!(
            w,
            "| {} | {rows} | {:.1} MB |",
            path.display(),
            text.len() as f64 / 1e6
        )
        .unwrap();
    }

    // worst error of each figure
    writeln!(
        w,
        "\n## Worst error at each corner\n\n| Corner | Figure | Worst error | Point | Predicted | ngspice |"
    )
    .unwrap();
    writeln!(w, "|---|---|---:|---:|---:|---:|").unwrap();
    for e in worst(errors) {
        if !e.is_sound() {
            return Err(format!(
                "point {} {} at {}: no sound figure (predicted {:e}, ngspice {:e})",
                e.point, e.parameter, e.corner, e.predicted, e.measured
            ));
        }
        writeln!(
            w,
            "| {} | {} | {:.2} % | {} | {:.4e} | {:.4e} |",
            e.corner,
            e.parameter,
            100.0 * e.relative(),
            e.point,
            e.predicted,
            e.measured
        )
        .unwrap();
    }

    // the points
    writeln!(w, "\n## Bias points\n\n| Point | Device | gm/ID (1/V) | ID (uA) | L (um) | VDS (V) | VSB (V) | Finger (um) | Worst error |").unwrap();
    writeln!(w, "|---:|---|---:|---:|---:|---:|---:|---:|---:|").unwrap();
    for (index, p) in points.iter().enumerate() {
        let largest = largest(errors, index + 1)?;
        writeln!(
            w,
            "| {} | {} | {} | {} | {} | {} | {} | {} | {:.2} % |",
            index + 1,
            p.device,
            p.gm_id,
            p.id_ua,
            p.l_um,
            p.vds,
            p.vsb,
            p.finger_um,
            100.0 * largest
        )
        .unwrap();
    }

    // misses
    let misses: Vec<&Error> = errors.iter().filter(|e| !e.passes()).collect();
    writeln!(w, "\n## Misses\n").unwrap();
    if misses.is_empty() {
        writeln!(w, "Every figure is within {:.0} %.", 100.0 * LIMIT).unwrap();
    } else {
        writeln!(w, "| Corner | Point | Figure | Error |\n|---|---:|---|---:|").unwrap();
        for e in misses {
            writeln!(
                w,
                "| {} | {} | {} | {:.2} % |",
                e.corner,
                e.point,
                e.parameter,
                100.0 * e.relative()
            )
            .unwrap();
        }
    }

    // gate capacitance from a second analysis
    let (low, high) = gate_spread(gates)?;
    writeln!(
        w,
        "\n## Gate capacitance from an AC run\n\nThe same deck drives every gate with 1 V of AC at 1 MHz, and the \
         gate current gives the whole gate capacitance. The ratio of the .op Cgg to it lies between \
         {low:.3} and {high:.3} over every point and corner. The .op figure leaves out the gate-to-body \
         overlap, which the AC run includes."
    )
    .unwrap();
    Ok(out)
}

/// The largest error of one point over every figure and corner.
pub fn largest(errors: &[Error], point: usize) -> Result<f64, String> {
    let mut largest: Option<f64> = None;
    for e in errors.iter().filter(|e| e.point == point) {
        if !e.is_sound() {
            return Err(format!(
                "point {point} {} at {}: no sound figure (predicted {:e}, ngspice {:e})",
                e.parameter, e.corner, e.predicted, e.measured
            ));
        }
        largest = Some(largest.map_or(e.relative(), |l| l.max(e.relative())));
    }
    largest.ok_or(format!("point {point} has no figures"))
}

/// Least and greatest ratio of the .op Cgg to the AC gate capacitance.
pub fn gate_spread(gates: &[(String, usize, f64, f64)]) -> Result<(f64, f64), String> {
    let mut spread: Option<(f64, f64)> = None;
    for (corner, point, op, ac) in gates {
        let ratio = op / ac;
        if !(ratio.is_finite() && ratio > 0.0) {
            return Err(format!(
                "point {point} at {corner}: gate capacitance {op:e} F from .op against {ac:e} F from AC"
            ));
        }
        spread = Some(spread.map_or((ratio, ratio), |(low, high)| (low.min(ratio), high.max(ratio))));
    }
    spread.ok_or("no AC gate capacitance to compare".into())
}

fn walk(folder: &Path) -> Result<Vec<std::path::PathBuf>, String> {
    let mut found = Vec::new();
    let entries = std::fs::read_dir(folder).map_err(|e| format!("cannot read {}: {e}", folder.display()))?;
    for entry in entries {
        let path = entry.map_err(|e| e.to_string())?.path();
        if path.is_dir() {
            found.extend(walk(&path)?);
        } else if path.extension().is_some_and(|x| x == "csv") {
            found.push(path);
        }
    }
    Ok(found)
}
