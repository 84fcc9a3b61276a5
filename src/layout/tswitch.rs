// T-switch for the middle electrode

use super::place::{dummy, mos, Plan, Stack};
use crate::pdk::MosKind;
use crate::spec::Size;

/// DMID to VCMR through MN1 and MN2 in series while A is high. With A low, MP3
/// holds the T node at VDD, so MN1 sees a negative gate-source voltage and its
/// leakage into DMID stays far below that of a single switch.
pub fn plan(name: &str, series: &Size, pullup: &Size) -> Plan {
    Plan {
        name: name.into(),
        ports: ["DMID", "VCMR", "A", "AB", "VDD", "VSS"]
            .map(String::from)
            .to_vec(),
        nmos: vec![
            Stack::series(vec![
                mos("MN1", MosKind::N, series, ["DMID", "A", "T", "VSS"]),
                mos("MN2", MosKind::N, series, ["T", "A", "VCMR", "VSS"]),
            ]),
            Stack::series(vec![dummy("MND", MosKind::N, series, "DMID", "AB", "VSS")]),
        ],
        pmos: vec![Stack::series(vec![mos(
            "MP3",
            MosKind::P,
            pullup,
            ["T", "A", "VDD", "VDD"],
        )])],
        ring_net: "VSS".into(),
        well_net: "VDD".into(),
    }
}
