// Layout generators

pub mod clkgen;
pub mod cmp;
pub mod driver;
pub mod edrv;
pub mod geom;
pub mod logic;
pub mod mim;
pub mod mimarray;
pub mod mos;
pub mod ota;
pub mod place;
pub mod rbias;
pub mod ring;
pub mod rppd;
pub mod tgate;
pub mod tswitch;
pub mod vcm;
pub mod bias;

use crate::netlist::Circuit;
use crate::pdk::MosKind;
use crate::size::switches;
use crate::spec::Spec;
use geom::Cell;
use place::Plan;

/// The plan of each switch cell of the sizing.
pub fn plans(cells: &[switches::Cell]) -> Result<Vec<Plan>, String> {
    cells
        .iter()
        .map(|cell| {
            let size = |device: Option<switches::Device>| device.map(|d| d.size());
            let (nmos, pmos) = (size(cell.devices.nmos), size(cell.devices.pmos));
            let missing = || format!("switch cell {} lacks a device of its kind {}", cell.name, cell.kind);
            Ok(match (cell.kind.as_str(), nmos, pmos) {
                ("tgate", Some(n), Some(p)) => tgate::plan(&cell.name, &n, &p),
                ("tswitch", Some(n), Some(p)) => {
                    let dummy = size(cell.devices.dummy).ok_or(format!("switch cell {} lacks its dummy", cell.name))?;
                    tswitch::plan(&cell.name, &n, &p, &dummy)?
                }
                ("driver", Some(n), Some(p)) => driver::pair(&cell.name, &n, &p),
                ("nmos", Some(n), None) => driver::single(&cell.name, MosKind::N, &n),
                ("pmos", None, Some(p)) => driver::single(&cell.name, MosKind::P, &p),
                _ => return Err(missing()),
            })
        })
        .collect()
}

/// A generated cell: its schematic, its layout and the nets of its supply pins.
pub struct Drawn {
    pub circuit: Circuit,
    pub cell: Cell,
    pub power: Option<String>,
    pub ground: Option<String>,
}

/// Schematic and layout of every cell of the spec, the OTAs and switches as sized.
pub fn cells(
    spec: &Spec,
    sizings: &[crate::size::ota::Sizing],
    switch_cells: &[switches::Cell],
) -> Result<Vec<Drawn>, String> {
    let rules = spec.process.rules();
    let mut drawn = Vec::new();
    let mut all = plans(switch_cells)?;
    for sizing in sizings {
        all.push(ota::plan(sizing)?);
    }
    for plan in all {
        place::check_sizes(&plan, spec.process)?;
        drawn.push(Drawn {
            circuit: plan.circuit(),
            cell: place::draw(&plan, spec.process)?,
            power: Some(plan.well_net.clone()),
            ground: Some(plan.ring_net.clone()),
        });
    }
    let (circuit, cell) = rbias::draw(&rules, spec.rbias.w, spec.rbias.l, spec.rbias.segments);
    drawn.push(Drawn {
        circuit,
        cell,
        power: None,
        ground: Some("VSS".into()),
    });
    Ok(drawn)
}

/// Schematic and layout of each capacitor array of the sizing.
pub fn arrays(spec: &Spec, arrays: &[crate::size::units::Array]) -> Result<Vec<Drawn>, String> {
    let rules = spec.process.rules();
    arrays
        .iter()
        .map(|array| {
            let (circuit, cell) = mimarray::draw(&rules, &array.plan())?;
            Ok(Drawn {
                circuit,
                cell,
                power: None,
                ground: None,
            })
        })
        .collect()
}

/// Schematic and layout of the clock generator and the electrode drivers.
pub fn logic_cells(spec: &Spec, sizing: &crate::size::SizingFile) -> Result<Vec<Drawn>, String> {
    let plans = [clkgen::plan(&sizing.clkgen)?, edrv::plan(&sizing.edrv)];
    plans
        .into_iter()
        .map(|plan| {
            place::check_sizes(&plan, spec.process)?;
            Ok(Drawn {
                circuit: plan.circuit(),
                cell: place::draw_local(&plan, spec.process)?,
                power: Some(plan.well_net.clone()),
                ground: Some(plan.ring_net.clone()),
            })
        })
        .collect()
}

/// Schematic and layout of the vcm cell and of its two bypass arrays.
pub fn vcm_cells(spec: &Spec, sizing: &crate::size::vcm::Vcm) -> Result<Vec<Drawn>, String> {
    let plan = vcm::plan(sizing)?;
    place::check_sizes(&plan, spec.process)?;
    let mut drawn = vec![Drawn {
        circuit: plan.circuit(),
        cell: place::draw(&plan, spec.process)?,
        power: None,
        ground: Some(plan.ring_net.clone()),
    }];
    drawn.extend(arrays(spec, &sizing.arrays)?);
    Ok(drawn)
}
