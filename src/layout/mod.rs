// Layout generators

pub mod geom;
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

use crate::netlist::Circuit;
use crate::spec::Spec;
use geom::Cell;
use place::Plan;

/// Every cell of the spec, in build order.
pub fn plans(spec: &Spec) -> Vec<Plan> {
    vec![
        tgate::plan(&spec.tgate.nmos, &spec.tgate.pmos),
        tswitch::plan(&spec.tswitch.series, &spec.tswitch.pullup),
    ]
}

/// A generated cell: its schematic, its layout and the nets of its supply pins.
pub struct Drawn {
    pub circuit: Circuit,
    pub cell: Cell,
    pub power: Option<String>,
    pub ground: Option<String>,
}

/// Schematic and layout of every cell of the spec, the OTAs as sized.
pub fn cells(spec: &Spec, sizings: &[crate::size::ota::Sizing]) -> Result<Vec<Drawn>, String> {
    let rules = spec.process.rules();
    let mut drawn = Vec::new();
    let mut all = plans(spec);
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
