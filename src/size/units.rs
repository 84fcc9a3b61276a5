// MIM units and arrays of the integrators

use super::caps::Caps;
use crate::layout::mimarray;
use crate::pdk::Rules;
use serde::{Deserialize, Serialize};
use std::collections::HashMap;
use std::path::Path;

/// The kit's cap_cmim at the typical corner.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct MimModel {
    /// capacitance per area in fF/um2 (cap_carea of the corner cap_typ)
    pub area_ff_um2: f64,
    /// capacitance per um of the MIM's perimeter in fF/um (CJSW of cmim_core)
    pub edge_ff_um: f64,
    /// one device's relative mismatch (1 sigma) times the square root of its area, in % um
    pub mismatch_pct_um: f64,
    /// TopMetal1 over Metal5 outside a MIM in fF/um2, from Magic's nominal extraction rules
    pub overlap_ff_um2: f64,
}

impl MimModel {
    /// Capacitance in fF of one MIM of w by l nm, as ngspice's capacitor model takes it:
    /// CJ W L + 2 CJSW (W + L).
    pub fn unit_ff(&self, w: i64, l: i64) -> f64 {
        let (w, l) = (w as f64 / 1000.0, l as f64 / 1000.0);
        self.area_ff_um2 * w * l + 2.0 * self.edge_ff_um * (w + l)
    }

    /// Capacitance in pF between the plates of a fit of units of `unit_pf`: the units and the
    /// overlap of the plates outside the MIM. The fringe at the plates' edges is left out.
    pub fn between_pf(&self, unit_pf: f64, fit: &Fit) -> f64 {
        fit.count as f64 * unit_pf + self.wiring_pf(fit)
    }

    /// Capacitance in pF of the overlap of a fit's plates outside the MIM.
    pub fn wiring_pf(&self, fit: &Fit) -> f64 {
        self.overlap_ff_um2 * fit.overlap_nm2 as f64 / 1e9
    }

    /// Relative mismatch (1 sigma, in %) of a capacitor of the given MIM area in um2.
    pub fn mismatch_pct(&self, area_um2: f64) -> f64 {
        self.mismatch_pct_um / area_um2.sqrt()
    }
}

/// A number from a SPICE line, such as 1.5E-15.
fn number(text: &str, what: &str) -> Result<f64, String> {
    let value: f64 = text
        .trim()
        .parse()
        .map_err(|_| format!("{what}: {text:?} is not a number"))?;
    if !value.is_finite() || value <= 0.0 {
        return Err(format!("{what}: {text:?} is not a positive number"));
    }
    Ok(value)
}

/// Lines between a line whose first words are those of `start` and one that starts with `end`,
/// case blind.
fn section<'a>(text: &'a str, start: &str, end: &str) -> Option<Vec<&'a str>> {
    let opens = |line: &str| {
        let words: Vec<String> = line.split_whitespace().map(str::to_lowercase).collect();
        let wanted: Vec<&str> = start.split_whitespace().collect();
        words.len() >= wanted.len() && words.iter().zip(&wanted).all(|(word, want)| word == want)
    };
    let mut lines = text.lines().skip_while(|line| !opens(line));
    lines.next()?;
    let body: Vec<&str> = lines
        .take_while(|line| !line.trim().to_lowercase().starts_with(end))
        .collect();
    Some(body)
}

/// Read the cap_cmim figures from the texts of the kit's capacitor corner library, its
/// capacitor models, its mismatch models and Magic's extraction rules for the kit. `origin`
/// names them in messages.
pub fn parse_model(
    corners: &str,
    models: &str,
    mismatch: &str,
    extraction: &str,
    origin: &str,
) -> Result<MimModel, String> {
    let fail = |message: String| format!("{origin}: {message}");

    // area capacitance of the typical corner, in F/um2
    let typical = section(corners, ".lib cap_typ", ".endl")
        .ok_or_else(|| fail("the corner library has no section cap_typ".into()))?;
    let carea = typical
        .iter()
        .filter_map(|line| line.trim().strip_prefix(".param"))
        .filter_map(|rest| rest.split_once('='))
        .find(|(name, _)| name.trim() == "cap_carea")
        .ok_or_else(|| fail("section cap_typ sets no cap_carea".into()))?
        .1;
    let area = number(carea, "cap_carea").map_err(fail)? * 1e15;

    // edge capacitance of cmim_core, in F/um
    let model = models
        .lines()
        .find(|line| line.trim().to_lowercase().starts_with(".model cmim_core"))
        .ok_or_else(|| fail("the capacitor models have no cmim_core".into()))?;
    let parameter = |name: &str| {
        model
            .split(|c: char| c.is_whitespace() || c == '(' || c == ')')
            .filter_map(|token| token.split_once('='))
            .find(|(key, _)| key.eq_ignore_ascii_case(name))
            .map(|(_, value)| value)
    };
    if parameter("CJ").map(|value| value.eq_ignore_ascii_case("cap_carea")) != Some(true) {
        return Err(fail("CJ of cmim_core is not cap_carea".into()));
    }
    let cjsw = parameter("CJSW").ok_or_else(|| fail("cmim_core has no CJSW".into()))?;
    let edge = number(cjsw, "CJSW of cmim_core").map_err(fail)? * 1e15;

    // mismatch of one cap_cmim, agauss(1, sigma, 1) scaled by 1/sqrt(area in um2)
    let subcircuit = section(mismatch, ".subckt cap_cmim", ".ends")
        .ok_or_else(|| fail("the mismatch models have no cap_cmim".into()))?
        .join("\n")
        .replace(' ', "");
    if !subcircuit.contains("scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'") {
        return Err(fail(
            "cap_cmim of the mismatch models does not scale its mismatch by 1/sqrt(area)".into(),
        ));
    }
    let (sigma, count) = subcircuit
        .split("cap_carea_mm='agauss(1,")
        .nth(1)
        .and_then(|rest| rest.split_once(','))
        .ok_or_else(|| fail("cap_cmim of the mismatch models has no agauss(1, sigma, ...)".into()))?;
    if !(count.starts_with("(mm_ok!=1?0:1))'") || count.starts_with("1)'")) {
        return Err(fail(
            "the agauss of cap_cmim's mismatch does not give its variation as one sigma".into(),
        ));
    }
    let mismatch = number(sigma, "mismatch sigma of cap_cmim").map_err(fail)? * 100.0;

    // TopMetal1 (metal6) over Metal5 in the nominal variant of Magic's rules, in aF/um2
    let nominal = section(extraction, "variants ()", "variants")
        .ok_or_else(|| fail("the extraction rules have no nominal variant ()".into()))?;
    let overlap = nominal
        .iter()
        .map(|line| line.split_whitespace().collect::<Vec<_>>())
        .find(|words| {
            words.len() == 6 && words[..5] == ["defaultoverlap", "allm6", "metal6", "allm5", "metal5"]
        })
        .ok_or_else(|| fail("the nominal extraction rules give no overlap of metal6 over metal5".into()))?[5];
    let overlap = number(overlap, "overlap of metal6 over metal5").map_err(fail)? / 1000.0;

    Ok(MimModel {
        area_ff_um2: area,
        edge_ff_um: edge,
        mismatch_pct_um: mismatch,
        overlap_ff_um2: overlap,
    })
}

/// The kit's tool folder under $PDK_ROOT (default /opt/pdk).
pub fn kit_folder(process: crate::pdk::Process) -> std::path::PathBuf {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    Path::new(&root).join(process.kit()).join("libs.tech")
}

/// Read the cap_cmim figures from the kit's ngspice models and Magic's extraction rules.
pub fn read_model(kit: &Path) -> Result<MimModel, String> {
    let read = |name: &str| {
        let path = kit.join(name);
        std::fs::read_to_string(&path).map_err(|e| format!("cannot read {}: {e}", path.display()))
    };
    parse_model(
        &read("ngspice/models/cornerCAP.lib")?,
        &read("ngspice/models/capacitors_mod.lib")?,
        &read("ngspice/models/capacitors_mod_mismatch.lib")?,
        &read("magic/ihp-sg13g2-extract.tech")?,
        &kit.display().to_string(),
    )
}

/// Largest error of a capacitor's whole count of units and its plates' overlap outside the MIM
/// against its sizing. The rest of the 2 % that the extracted array may differ by is left to the
/// fringe at the plates' edges, which the sizing does not count.
pub const COUNT_TOLERANCE: f64 = 0.005;

/// Capacitors that share one unit, so that their ratios hold whatever the MIM's edge does.
pub const GROUPS: [(&str, &[&str]); 2] = [
    ("int1", &["c_cds", "c_int1"]),
    ("int2", &["c_s2", "c_dac2", "c_int2"]),
];

/// The array cell of a capacitor: c_int1 is drawn as cint1.
pub fn cell_name(capacitor: &str) -> String {
    capacitor.replace('_', "")
}

/// One capacitor drawn as an array of units, with the reason for its unit and count.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Array {
    pub cell: String,
    pub capacitor: String,
    pub group: String,
    pub unit_w_nm: i64,
    pub unit_l_nm: i64,
    pub rows: u32,
    pub columns: u32,
    pub count: u32,
    pub unit_ff: f64,
    pub sized_pf: f64,
    pub drawn_pf: f64,
    pub wiring_pf: f64,
    pub error_pct: f64,
    pub width_um: f64,
    pub height_um: f64,
    pub area_um2: f64,
    pub mismatch_pct: f64,
    pub reason: String,
}

impl Array {
    pub fn plan(&self) -> mimarray::Plan {
        mimarray::Plan {
            cell: self.cell.clone(),
            w: self.unit_w_nm,
            l: self.unit_l_nm,
            rows: self.rows,
            columns: self.columns,
            count: self.count,
        }
    }
}

/// The arrays of both integrators and the kit figures they were sized from.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Arrays {
    pub model: MimModel,
    pub count_tolerance: f64,
    pub arrays: Vec<Array>,
    pub reasons: Vec<String>,
}

impl Arrays {
    /// Refuse arrays that do not draw each capacitor of `caps` once at its sized value.
    pub fn check(&self, caps: &Caps) -> Result<(), String> {
        for capacitor in &caps.capacitors {
            let drawn: Vec<&Array> = self
                .arrays
                .iter()
                .filter(|a| a.capacitor == capacitor.name)
                .collect();
            match drawn.as_slice() {
                [array] if array.sized_pf == capacitor.pf => {}
                [array] => {
                    return Err(format!(
                        "the array of {} was sized for {} pF, not {} pF: run skold size again",
                        capacitor.name, array.sized_pf, capacitor.pf
                    ))
                }
                _ => {
                    return Err(format!(
                        "{} has {} arrays, not one: run skold size again",
                        capacitor.name,
                        drawn.len()
                    ))
                }
            }
        }
        if let Some(stray) = self.arrays.iter().find(|a| caps.pf(&a.capacitor).is_none()) {
            return Err(format!(
                "the array {} draws no capacitor of the sizing",
                stray.cell
            ));
        }
        Ok(())
    }
}

/// A count of units, the grid that holds it, and the overlap of its plates outside the MIM.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Fit {
    pub count: u32,
    pub rows: u32,
    pub columns: u32,
    pub area_nm2: i64,
    pub overlap_nm2: i64,
}

/// The unit side that one group takes, with each capacitor's fit, in the group's order, and the
/// largest relative error of the drawn values.
#[derive(Clone, Debug, PartialEq)]
pub struct Choice {
    pub side: i64,
    pub area_nm2: i64,
    pub fits: Vec<Fit>,
    pub worst_error: f64,
}

impl Choice {
    fn layout(&self) -> Vec<(u32, u32, u32)> {
        self.fits
            .iter()
            .map(|fit| (fit.count, fit.rows, fit.columns))
            .collect()
    }
}

/// Grids that whole counts fit, kept between unit sides, since the fit does not depend on them.
#[derive(Default)]
pub struct Grids(HashMap<(u32, u32, u32), bool>);

impl Grids {
    fn fits(&mut self, rows: u32, columns: u32, count: u32) -> bool {
        *self
            .0
            .entry((rows, columns, count))
            .or_insert_with(|| mimarray::places(rows, columns, count).is_ok())
    }

    /// The grid of least area that holds `count` square units of `side` nm in common centroid,
    /// with at most the four corners and the centre left free.
    pub fn least(&mut self, rules: &Rules, side: i64, count: u32) -> Option<Fit> {
        let mut grids = Vec::new();
        for rows in 1..=count {
            if rows * rows > count + 5 {
                break;
            }
            let first = count.div_ceil(rows).max(rows);
            for columns in first..=(count + 5) / rows {
                let (width, height) = mimarray::footprint(rules, side, side, rows, columns);
                grids.push((width * height, rows, columns));
            }
        }
        grids.sort();
        let (area_nm2, rows, columns) = grids
            .into_iter()
            .find(|&(_, rows, columns)| self.fits(rows, columns, count))?;
        Some(Fit {
            count,
            rows,
            columns,
            area_nm2,
            overlap_nm2: mimarray::overlap(rules, side, side, rows, columns, count).ok()?,
        })
    }
}

/// The unit side for capacitors of the given pF, each drawn within `tolerance` of its value by a
/// whole count of square units. The counts and grids come from the side among `sides` (nm) that
/// gives the least total area. Every side that draws those same counts and grids costs nearly
/// the same, so of these the one with the least error is taken. Ties go to the larger unit, so
/// the order of `sides` does not matter.
pub fn choose(
    rules: &Rules,
    model: &MimModel,
    capacitors: &[f64],
    sides: &[i64],
    tolerance: f64,
) -> Result<Choice, String> {
    let mut grids = Grids::default();
    let mut choices = Vec::new();
    for &side in sides {
        mimarray::check_unit(rules, side, side)?;
        let unit = model.unit_ff(side, side) / 1000.0;
        let error = |fit: &Fit, pf: f64| (model.between_pf(unit, fit) / pf - 1.0).abs();
        let mut fits = Vec::new();
        for &pf in capacitors {
            let whole = (pf / unit).floor();
            let fit = [whole - 1.0, whole, whole + 1.0]
                .into_iter()
                .filter(|&count| count >= 1.0)
                .filter_map(|count| grids.least(rules, side, count as u32))
                .filter(|fit| error(fit, pf) <= tolerance)
                .min_by_key(|fit| fit.area_nm2);
            match fit {
                Some(fit) => fits.push(fit),
                None => break,
            }
        }
        if fits.len() < capacitors.len() {
            continue;
        }
        choices.push(Choice {
            side,
            area_nm2: fits.iter().map(|fit| fit.area_nm2).sum(),
            worst_error: fits
                .iter()
                .zip(capacitors)
                .map(|(fit, &pf)| error(fit, pf))
                .fold(0.0, f64::max),
            fits,
        });
    }

    // least area first, then the least error among the sides of that layout
    let least = choices
        .iter()
        .min_by_key(|choice| (choice.area_nm2, -choice.side))
        .ok_or(format!(
            "no unit from {} to {} um draws {capacitors:?} pF within {:.1} %",
            sides.iter().min().copied().unwrap_or(0) as f64 / 1000.0,
            sides.iter().max().copied().unwrap_or(0) as f64 / 1000.0,
            100.0 * tolerance
        ))?;
    let layout = least.layout();
    let best = choices
        .iter()
        .filter(|choice| choice.layout() == layout)
        .min_by(|a, b| a.worst_error.total_cmp(&b.worst_error).then(b.side.cmp(&a.side)))
        .unwrap();
    Ok(best.clone())
}

/// Every unit side on the grid from the least plate up to the largest MIM device (MIM.g).
pub fn sides(rules: &Rules) -> Vec<i64> {
    let largest = ((rules.mim_g_nm2 as f64).sqrt() as i64) / rules.grid * rules.grid;
    (mimarray::least_plate(rules)..=largest)
        .step_by(rules.grid as usize)
        .collect()
}

/// The array of one capacitor drawn as `fit` units of `side`, with its reason left to the caller.
pub fn drawn(rules: &Rules, model: &MimModel, side: i64, fit: &Fit, cell: &str, capacitor: &str, group: &str, pf: f64) -> Array {
    let unit_ff = model.unit_ff(side, side);
    let drawn_pf = fit.count as f64 * unit_ff / 1000.0;
    let wiring_pf = model.wiring_pf(fit);
    let (width, height) = mimarray::footprint(rules, side, side, fit.rows, fit.columns);
    let side_um = side as f64 / 1000.0;
    let mim_um2 = fit.count as f64 * side_um * side_um;
    Array {
        cell: cell.into(),
        capacitor: capacitor.into(),
        group: group.into(),
        unit_w_nm: side,
        unit_l_nm: side,
        rows: fit.rows,
        columns: fit.columns,
        count: fit.count,
        unit_ff,
        sized_pf: pf,
        drawn_pf,
        wiring_pf,
        error_pct: 100.0 * ((drawn_pf + wiring_pf) / pf - 1.0),
        width_um: width as f64 / 1000.0,
        height_um: height as f64 / 1000.0,
        area_um2: (width * height) as f64 / 1e6,
        mismatch_pct: model.mismatch_pct(mim_um2),
        reason: String::new(),
    }
}

/// Draw each capacitor of `caps` as an array, one unit for each group.
pub fn size(rules: &Rules, model: &MimModel, caps: &Caps) -> Result<Arrays, String> {
    for capacitor in &caps.capacitors {
        if !GROUPS
            .iter()
            .any(|(_, names)| names.contains(&capacitor.name.as_str()))
        {
            return Err(format!("capacitor {} belongs to no MIM group", capacitor.name));
        }
    }
    let candidates = sides(rules);
    let mut arrays = Vec::new();
    for (group, names) in GROUPS {
        let values: Vec<f64> = names
            .iter()
            .map(|name| caps.pf(name).ok_or(format!("the sizing has no capacitor {name}")))
            .collect::<Result<_, _>>()?;
        let choice = choose(rules, model, &values, &candidates, COUNT_TOLERANCE)
            .map_err(|e| format!("group {group}: {e}"))?;
        let side_um = choice.side as f64 / 1000.0;
        for ((name, pf), fit) in names.iter().zip(&values).zip(&choice.fits) {
            let mut array = drawn(rules, model, choice.side, fit, &cell_name(name), name, group, *pf);
            let mim_um2 = fit.count as f64 * side_um * side_um;
            let holes = fit.rows * fit.columns - fit.count;
            array.reason = format!(
                "{} units of {side_um} um ({:.2} fF) on a {} by {} grid{} in a ring of dummy strips, \
                 with {:.2} fF of plate over plate outside the MIM, within {:.1} % of {pf:.4} pF; random \
                 mismatch {:.3} % (1 sigma) from its {mim_um2:.0} um2 of MIM",
                fit.count,
                array.unit_ff,
                fit.rows,
                fit.columns,
                match (holes - holes % 2, holes % 2) {
                    (0, 0) => String::new(),
                    (0, _) => ", its centre left free".to_string(),
                    (corners, 0) => format!(", {corners} corners left free"),
                    (corners, _) => format!(", {corners} corners and the centre left free"),
                },
                1000.0 * array.wiring_pf,
                100.0 * COUNT_TOLERANCE,
                array.mismatch_pct
            );
            arrays.push(array);
        }
    }

    // keep the order of the sizing
    arrays.sort_by_key(|array| caps.capacitors.iter().position(|c| c.name == array.capacitor));
    let mut reasons = vec![
        format!(
            "cap_cmim gives {} fF/um2 and {} fF/um of edge at the typical corner and a mismatch of {} % um \
             over the square root of a device's area, read from the kit's capacitor and mismatch models; \
             TopMetal1 over Metal5 adds {} fF/um2 outside the MIM, from Magic's nominal extraction rules",
            model.area_ff_um2, model.edge_ff_um, model.mismatch_pct_um, model.overlap_ff_um2
        ),
        "random mismatch follows a capacitor's whole area and not its unit, so each unit is chosen for the \
         least area of its arrays, and the capacitors whose ratio matters share it"
            .to_string(),
    ];
    for (group, names) in GROUPS {
        let members: Vec<&Array> = arrays.iter().filter(|a| a.group == group).collect();
        let area: f64 = members.iter().map(|a| a.area_um2).sum();
        reasons.push(format!(
            "{group}: a {} um unit for {}, whose counts and grids take the least total area ({area:.0} um2) of the \
             units from the least plate to the largest MIM device that draw each within {:.1} % of its sizing \
             with the plates' overlap outside the MIM, and whose side puts the largest error least among the \
             units of those counts",
            members[0].unit_w_nm as f64 / 1000.0,
            names.join(", "),
            100.0 * COUNT_TOLERANCE
        ));
    }
    Ok(Arrays {
        model: model.clone(),
        count_tolerance: COUNT_TOLERANCE,
        arrays,
        reasons,
    })
}

/// The sized and drawn value of each array in pF, as ngspice vectors for the mim_cap bench.
pub fn bench_values(arrays: &[Array]) -> String {
    let mut text =
        String::from("* MIM arrays as sized and as drawn, written by skold build from the sizing\n");
    for array in arrays {
        text.push_str(&format!(
            ".csparam {cell}_sized_pf={sized:e} {cell}_drawn_pf={drawn:e}\n",
            cell = array.cell,
            sized = array.sized_pf,
            drawn = array.drawn_pf
        ));
    }
    text
}
