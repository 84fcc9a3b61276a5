// Layout generators

pub mod geom;
pub mod mim;
pub mod mos;
pub mod place;
pub mod ring;
pub mod tgate;
pub mod tswitch;

use crate::spec::Spec;
use place::Plan;

/// Every cell of the spec, in build order.
pub fn plans(spec: &Spec) -> Vec<Plan> {
    vec![
        tgate::plan(&spec.tgate.nmos, &spec.tgate.pmos),
        tswitch::plan(&spec.tswitch.series, &spec.tswitch.pullup),
    ]
}
