// T-switch for the middle electrode

use super::place::{mos, Plan, Stack};
use crate::pdk::MosKind;
use crate::spec::Size;

/// DMID to VCMR through MN1 and MN2 in series while A is high. With A low, MP3
/// holds the T node at VDD, so MN1 sees a negative gate-source voltage and its
/// leakage into DMID stays far below that of a single switch.
///
/// The dummy stands left of the series stack, whose DMID end faces it, so that DMID's
/// wiring ends before T's strip and T's track leaves to the right. MP3 lifts T by
/// VDD - VCMR at every turn-off, and a capacitance from T to DMID would add its own
/// charge to the dummy's cancellation. MN1 takes one finger, because fingers would
/// interleave DMID with T.
pub fn plan(name: &str, series: &Size, pullup: &Size, dummy: &Size) -> Result<Plan, String> {
    if series.fingers != 1 {
        return Err(format!(
            "{name}: MN1 and MN2 of {} fingers would interleave DMID with T; the tswitch draws one finger",
            series.fingers
        ));
    }
    Ok(Plan {
        name: name.into(),
        ports: ["DMID", "VCMR", "A", "AB", "VDD", "VSS"]
            .map(String::from)
            .to_vec(),
        nmos: vec![
            Stack::series(vec![mos("MND", MosKind::N, dummy, ["DMID", "AB", "DMID", "VSS"])]),
            Stack::series(vec![
                mos("MN1", MosKind::N, series, ["DMID", "A", "T", "VSS"]),
                mos("MN2", MosKind::N, series, ["T", "A", "VCMR", "VSS"]),
            ]),
        ],
        pmos: vec![Stack::series(vec![mos(
            "MP3",
            MosKind::P,
            pullup,
            ["T", "A", "VDD", "VDD"],
        )])],
        ring_net: "VSS".into(),
        well_net: "VDD".into(),
    })
}
