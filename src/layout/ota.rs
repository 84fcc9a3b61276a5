// Current-mirror OTA

use super::place::{self, unfold, Plan, Stack};
use crate::netlist::Mos;
use crate::size::ota::{Device, Sizing};

fn device(sizing: &Sizing, name: &str, nets: [&str; 4]) -> Result<Mos, String> {
    let sized: &Device = sizing
        .devices
        .iter()
        .find(|d| d.name == name)
        .ok_or(format!("{}: no size for {name}", sizing.cell))?;
    Ok(place::sized(name, sized.kind, sized.w_um, sized.l_um, sized.fingers, nets))
}

/// Two devices of one size in common centroid where their diffusions allow it,
/// else side by side.
fn matched(a: Mos, b: Mos) -> Vec<Stack> {
    let (na, nb) = (a.fingers as usize, b.fingers as usize);
    let mut orders = Vec::new();
    if na == nb && na % 2 == 0 {
        orders.push((0..na / 2).flat_map(|_| [0, 1, 1, 0]).collect::<Vec<usize>>());
    }
    if nb % 2 == 0 {
        orders.push([vec![1; nb / 2], vec![0; na], vec![1; nb / 2]].concat());
    }
    if na % 2 == 0 {
        orders.push([vec![0; na / 2], vec![1; nb], vec![0; na / 2]].concat());
    }
    if a.finger_w() == b.finger_w() && a.l == b.l {
        for order in orders {
            let stack = Stack::interleaved(vec![a.clone(), b.clone()], order);
            if unfold(&stack).is_ok() {
                return vec![stack];
            }
        }
    }
    vec![Stack::series(vec![a]), Stack::series(vec![b])]
}

/// An OTA cell from its sizing. The input pair sits in common centroid between
/// two dummies that are held off, so both halves see the same edges. Their outer
/// diffusion goes to VSS rather than N3, to keep N3's capacitance down.
pub fn plan(sizing: &Sizing) -> Result<Plan, String> {
    let d = |name: &str, nets: [&str; 4]| device(sizing, name, nets);
    let (m1, m2) = (
        d("M1", ["N3", "INP", "TAIL", "VSS"])?,
        d("M2", ["N4", "INN", "TAIL", "VSS"])?,
    );
    let mut dummy = m1.clone();
    dummy.fingers = 1;
    dummy.w = m1.finger_w();
    dummy.gate = "VSS".into();
    dummy.source = "VSS".into();
    let (first, last) = (
        Mos {
            name: "MDA".into(),
            ..dummy.clone()
        },
        Mos {
            name: "MDB".into(),
            ..dummy
        },
    );
    let pair = m1.fingers as usize;
    let mut order = vec![2];
    order.extend((0..pair / 2).flat_map(|_| [0, 1, 1, 0]));
    order.push(3);
    let input = Stack::interleaved(vec![m1, m2, first, last], order);
    unfold(&input).map_err(|e| format!("{}: input pair: {e}", sizing.cell))?;

    let mut nmos = vec![input];
    nmos.extend(matched(
        d("M7", ["N5", "N5", "VSS", "VSS"])?,
        d("M8", ["OUT", "N5", "VSS", "VSS"])?,
    ));
    nmos.push(Stack::series(vec![d("M0", ["TAIL", "IBN", "VSS", "VSS"])?]));
    nmos.push(Stack::series(vec![d("MBN", ["IBN", "IBN", "VSS", "VSS"])?]));

    let mut pmos = matched(
        d("M3", ["N3", "N3", "VDD", "VDD"])?,
        d("M6", ["OUT", "N3", "VDD", "VDD"])?,
    );
    pmos.extend(matched(
        d("M4", ["N4", "N4", "VDD", "VDD"])?,
        d("M5", ["N5", "N4", "VDD", "VDD"])?,
    ));
    pmos.extend(matched(
        d("ML3", ["N3", "IBP", "VDD", "VDD"])?,
        d("ML4", ["N4", "IBP", "VDD", "VDD"])?,
    ));
    pmos.push(Stack::series(vec![d("MBP", ["IBP", "IBP", "VDD", "VDD"])?]));

    Ok(Plan {
        name: sizing.cell.clone(),
        ports: ["INP", "INN", "OUT", "IBN", "IBP", "VDD", "VSS"]
            .map(String::from)
            .to_vec(),
        nmos,
        pmos,
        ring_net: "VSS".into(),
        well_net: "VDD".into(),
    })
}
