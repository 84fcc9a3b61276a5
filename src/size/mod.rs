// Sizing

pub mod caps;
pub mod cmp;
pub mod noise;
pub mod check;
pub mod ota;
pub mod units;
pub mod switch_check;
pub mod switches;
pub mod vcm;
pub mod bias;
pub mod clkgen;
pub mod edrv;

use crate::netlist;
use crate::pdk::{MosKind, Process};
use crate::sim::Runner;
use crate::spec::{Corner, Spec};
use crate::tables::lookup::Table;
use ota::{CornerTables, Sizing};
use serde::{Deserialize, Serialize};
use std::path::Path;

/// What `skold size` writes: the OTAs and the digest of the spec they were sized from.
#[derive(Serialize, Deserialize, Clone, Debug)]
#[serde(deny_unknown_fields)]
pub struct SizingFile {
    pub spec_digest: String,
    pub otas: Vec<Sizing>,
    pub caps: caps::Caps,
    pub switches: switches::Switches,
    pub mim: units::Arrays,
    pub vcm: vcm::Vcm,
    pub bias: bias::Sizing,
    pub clkgen: clkgen::Clkgen,
    pub edrv: edrv::Edrv,
    pub cmp: cmp::Sizing,
}

/// Load the tables of the given corners.
pub fn load_tables(folder: &Path, corners: &[Corner]) -> Result<Vec<CornerTables>, String> {
    corners
        .iter()
        .map(|corner| {
            let load = |kind: MosKind| {
                Table::load(
                    &folder
                        .join(&corner.name)
                        .join(format!("{}.csv", Process::Sg13g2Hv.device(kind).model)),
                )
            };
            Ok(CornerTables {
                name: corner.name.clone(),
                vdd: corner.vdd,
                nmos: load(MosKind::N)?,
                pmos: load(MosKind::P)?,
            })
        })
        .collect()
}

/// The OTA sections of a spec, by cell name.
pub fn otas(spec: &Spec) -> [(&'static str, &crate::spec::Ota); 2] {
    [("ota1", &spec.ota1), ("ota2", &spec.ota2)]
}

/// Size every OTA of the spec.
pub fn size_otas(spec: &Spec, tables: &[CornerTables]) -> Result<Vec<Sizing>, String> {
    otas(spec)
        .into_iter()
        .map(|(cell, ota)| ota::size(cell, ota, tables))
        .collect()
}

/// Output ranges of the sized OTAs at the spec's corners, from open-loop DC sweeps.
pub fn ranges(runner: &Runner, spec: &Spec, sized: &[Sizing]) -> Result<Vec<caps::Range>, String> {
    let corners = spec.run_corners();
    let mut jobs = Vec::new();
    let mut order = Vec::new();
    for ((cell, ota), sizing) in otas(spec).into_iter().zip(sized) {
        let netlist = netlist::spice(&crate::layout::ota::plan(sizing)?.circuit(), spec.process, "skold size");
        let gain_db = match cell {
            "ota1" => spec.modulator.ota1_linear_gain_db,
            _ => spec.modulator.ota2_linear_gain_db,
        };
        for corner in &corners {
            jobs.push(caps::range_job(corner, sizing, ota, &netlist));
            order.push((corner, sizing, ota, gain_db));
        }
    }
    let folders = runner.run_all(jobs, "size")?;
    order
        .into_iter()
        .zip(folders)
        .map(|((corner, sizing, ota, gain_db), folder)| caps::read_range(&folder, corner, sizing, ota, gain_db))
        .collect()
}

/// Size every OTA, capacitor and switch of the spec.
pub fn size(
    spec: &Spec,
    tables: &[CornerTables],
    switch_tables: &switches::Tables,
    runner: &Runner,
) -> Result<SizingFile, String> {
    let otas = size_otas(spec, tables)?;
    let ranges = ranges(runner, spec, &otas)?;
    let caps = caps::size(spec, &ranges)?;
    let model = units::read_model(&units::kit_folder(spec.process))?;
    let mim = units::size(&spec.process.rules(), &model, &caps)?;
    let switches = switches::size(spec, &caps, &otas, switch_tables)?;
    let vcm = vcm::size(spec, tables, &caps, &spec.process.rules(), &model)?;
    let bias = bias::size(spec, tables, &bias::read_rppd(&units::kit_folder(spec.process))?)?;
    let clkgen = clkgen::size(spec, tables, &switches)?;
    let edrv = edrv::size(spec, tables, &switches, &clkgen)?;
    let mismatch = cmp::read_mismatch(&units::kit_folder(spec.process))?;
    let cmp = cmp::size(spec, &caps, tables, &mismatch)?;
    Ok(SizingFile {
        spec_digest: spec.digest(),
        otas,
        caps,
        switches,
        mim,
        vcm,
        bias,
        clkgen,
        edrv,
        cmp,
    })
}

/// Read a sizing file. `origin` names it in messages.
pub fn parse(text: &str, origin: &str) -> Result<SizingFile, String> {
    if text.trim_start().starts_with('[') {
        return Err(format!(
            "{origin} holds no spec digest, so it cannot be tied to a spec: run skold size again"
        ));
    }
    serde_json::from_str(text).map_err(|e| format!("{origin}: {e}"))
}

impl SizingFile {
    /// The switch cells to draw, refused unless the file was sized from `spec` and sizes each
    /// of its switches once, in the cells the spec names.
    pub fn switch_cells(&self, spec: &Spec, origin: &str, spec_origin: &str) -> Result<Vec<switches::Cell>, String> {
        if self.spec_digest != spec.digest() {
            return Err(format!(
                "{origin} was sized from another spec than {spec_origin}: run skold size --spec {spec_origin}"
            ));
        }
        let sized = &self.switches.switches;
        for switch in &spec.switches {
            let found: Vec<_> = sized.iter().filter(|s| s.name == switch.name).collect();
            let drawn = self.switches.cells.iter().any(|c| c.name == switch.cell);
            if found.len() != 1 || found[0].cell != switch.cell || !drawn {
                return Err(format!("{origin}: switch {} is not sized once in cell {}", switch.name, switch.cell));
            }
        }
        for cell in &self.switches.cells {
            let mut members: Vec<&str> = spec
                .switches
                .iter()
                .filter(|s| s.cell == cell.name)
                .map(|s| s.name.as_str())
                .collect();
            let mut listed: Vec<&str> = cell.switches.iter().map(String::as_str).collect();
            members.sort_unstable();
            listed.sort_unstable();
            if members.is_empty() || members != listed {
                return Err(format!("{origin}: cell {} does not hold the spec's switches", cell.name));
            }
        }
        if sized.len() != spec.switches.len() {
            return Err(format!("{origin}: sizes switches that the spec does not list"));
        }
        for cell in &self.switches.cells {
            let devices = [
                (MosKind::N.name(), cell.devices.nmos),
                (MosKind::P.name(), cell.devices.pmos),
                ("dummy", cell.devices.dummy),
            ];
            for (role, device) in devices {
                let Some(device) = device else { continue };
                let what = format!("{origin}: cell {} {role}", cell.name);
                let w = crate::spec::length(&format!("{what} w_um"), device.w_um)?;
                crate::spec::length(&format!("{what} l_um"), device.l_um)?;
                if device.fingers == 0 || w % (device.fingers as i64 * crate::pdk::GRID) != 0 {
                    return Err(format!(
                        "{what}: {} um does not split into {} fingers on the grid",
                        device.w_um, device.fingers
                    ));
                }
            }
        }
        Ok(self.switches.cells.clone())
    }

    /// The OTAs of `spec`, in the spec's order, refused unless the file was sized from that
    /// spec and holds every OTA once with every device predicted at every corner of the spec.
    pub fn for_spec(self, spec: &Spec, origin: &str, spec_origin: &str) -> Result<Vec<Sizing>, String> {
        if self.spec_digest != spec.digest() {
            return Err(format!(
                "{origin} was sized from another spec than {spec_origin}: run skold size --spec {spec_origin}"
            ));
        }
        let names: Vec<&str> = otas(spec).iter().map(|(cell, _)| *cell).collect();
        for (index, sizing) in self.otas.iter().enumerate() {
            if !names.contains(&sizing.cell.as_str()) {
                return Err(format!("{origin}: {} is not an OTA of the spec", sizing.cell));
            }
            if self.otas[..index].iter().any(|s| s.cell == sizing.cell) {
                return Err(format!("{origin}: {} is sized twice", sizing.cell));
            }
        }
        let mut sized = Vec::new();
        for cell in names {
            let sizing = self
                .otas
                .iter()
                .find(|s| s.cell == cell)
                .ok_or(format!("{origin}: {cell} is missing"))?;
            sizing
                .complete(&spec.corners)
                .map_err(|e| format!("{origin}: {e}"))?;
            sized.push(sizing.clone());
        }
        for name in caps::NAMES {
            let pf = self
                .caps
                .pf(name)
                .ok_or(format!("{origin}: capacitor {name} is missing"))?;
            if !(pf.is_finite() && pf > 0.0) {
                return Err(format!("{origin}: capacitor {name} = {pf} pF, not a positive value"));
            }
        }
        Ok(sized)
    }
}
