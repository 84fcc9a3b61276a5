// Transmission gate

use super::place::{dummy, mos, Plan, Stack};
use crate::netlist::Mos;
use crate::pdk::MosKind;
use crate::spec::Size;

/// Switch between A and B, on while EN is high. The half-size dummies on B turn on
/// as the switch turns off and take up the share of its channel charge that goes to B.
pub fn plan(name: &str, nmos: &Size, pmos: &Size) -> Plan {
    let n = |m: Mos| Stack::series(vec![m]);
    Plan {
        name: name.into(),
        ports: ["A", "B", "EN", "ENB", "VDD", "VSS"].map(String::from).to_vec(),
        nmos: vec![
            n(mos("MN", MosKind::N, nmos, ["A", "EN", "B", "VSS"])),
            n(dummy("MND", MosKind::N, nmos, "B", "ENB", "VSS")),
        ],
        pmos: vec![
            n(mos("MP", MosKind::P, pmos, ["A", "ENB", "B", "VDD"])),
            n(dummy("MPD", MosKind::P, pmos, "B", "EN", "VDD")),
        ],
        ring_net: "VSS".into(),
        well_net: "VDD".into(),
    }
}
