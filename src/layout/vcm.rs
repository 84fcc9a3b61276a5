// Reset and reference levels

use super::place::{mos, Plan, Stack};
use crate::pdk::MosKind;
use crate::size::vcm::{self, Vcm};
use crate::spec::{length, Size};

/// One long diode from `port` to VSS: series fingers that share their diffusions, every gate
/// on the port.
fn diode(stack: &vcm::Stack, prefix: &str) -> Result<Stack, String> {
    if stack.devices == 0 {
        return Err(format!("vcm: the {} stack has no device", stack.port));
    }
    let size = Size {
        w: length(&format!("vcm {} w_um", stack.port), stack.w_um)?,
        l: length(&format!("vcm {} l_um", stack.port), stack.l_um)?,
        fingers: 1,
    };
    let port = stack.port.as_str();
    let node = |index: u32| match index {
        0 => port.to_string(),
        i if i == stack.devices => "VSS".to_string(),
        i => format!("{prefix}{i}"),
    };
    let devices = (0..stack.devices)
        .map(|index| {
            let (drain, source) = (node(index), node(index + 1));
            mos(
                &format!("M{prefix}{}", index + 1),
                MosKind::N,
                &size,
                [&drain, port, &source, "VSS"],
            )
        })
        .collect();
    Ok(Stack::series(devices))
}

/// The vcm cell: the VCMR and VCMX diodes side by side in one substrate ring. IVR and IVX
/// enter at VCMR and VCMX, so the cell has no supply but VSS.
pub fn plan(sizing: &Vcm) -> Result<Plan, String> {
    Ok(Plan {
        name: "vcm".into(),
        ports: ["VCMR", "VCMX", "VSS"].map(String::from).to_vec(),
        nmos: vec![diode(&sizing.vcmr, "R")?, diode(&sizing.vcmx, "X")?],
        pmos: vec![],
        ring_net: "VSS".into(),
        well_net: "VDD".into(),
    })
}
