// Plate drivers and single switches

use super::place::{mos, Plan, Stack};
use crate::pdk::MosKind;
use crate::spec::Size;

/// The two reference switches of a DAC plate: MP ties OUT to VDD while UPB is low, and MN
/// ties it to VSS while DOWN is high.
pub fn pair(name: &str, nmos: &Size, pmos: &Size) -> Plan {
    Plan {
        name: name.into(),
        ports: ["OUT", "UPB", "DOWN", "VDD", "VSS"].map(String::from).to_vec(),
        nmos: vec![Stack::series(vec![mos("MN", MosKind::N, nmos, ["OUT", "DOWN", "VSS", "VSS"])])],
        pmos: vec![Stack::series(vec![mos("MP", MosKind::P, pmos, ["OUT", "UPB", "VDD", "VDD"])])],
        ring_net: "VSS".into(),
        well_net: "VDD".into(),
    }
}

/// One switch between A and B: an nmos on while EN is high, or a pmos on while ENB is low.
pub fn single(name: &str, kind: MosKind, size: &Size) -> Plan {
    let (ports, nmos, pmos) = match kind {
        MosKind::N => (
            vec!["A", "B", "EN", "VSS"],
            vec![Stack::series(vec![mos("MN", kind, size, ["A", "EN", "B", "VSS"])])],
            vec![],
        ),
        MosKind::P => (
            vec!["A", "B", "ENB", "VDD", "VSS"],
            vec![],
            vec![Stack::series(vec![mos("MP", kind, size, ["A", "ENB", "B", "VDD"])])],
        ),
    };
    Plan {
        name: name.into(),
        ports: ports.into_iter().map(String::from).collect(),
        nmos,
        pmos,
        ring_net: "VSS".into(),
        well_net: "VDD".into(),
    }
}
