// Dynamic latch comparator

use super::place::{Plan, Stack};
use crate::netlist::Mos;
use crate::size::cmp::Sizing;
use crate::spec::Size;

fn device(sizing: &Sizing, name: &str, nets: [&str; 4]) -> Result<Mos, String> {
    let sized = sizing.device(name)?;
    let size = Size {
        w: (sized.w_um * 1000.0 / 5.0).round() as i64 * 5,
        l: (sized.l_um * 1000.0 / 5.0).round() as i64 * 5,
        fingers: sized.fingers,
    };
    Ok(super::place::mos(name, sized.kind, &size, nets))
}

/// The comparator from its sizing: Kobayashi's current-controlled latch, precharged while STB
/// is low, and a NAND SR latch that holds Y while both latch nodes sit high. LN falls when INP
/// lies above INN and sets Y.
pub fn plan(sizing: &Sizing) -> Result<Plan, String> {
    let d = |name: &str, nets: [&str; 4]| device(sizing, name, nets);

    // input pair either side of the clocked tail, on one strip
    let pair = Stack::interleaved(
        vec![
            d("M1", ["NP", "INP", "TAIL", "VSS"])?,
            d("MT", ["TAIL", "STB", "VSS", "VSS"])?,
            d("M2", ["NN", "INN", "TAIL", "VSS"])?,
        ],
        vec![0, 1, 1, 2],
    );
    let nmos = vec![
        pair,
        Stack::series(vec![d("M3", ["LN", "LP", "NP", "VSS"])?]),
        Stack::series(vec![d("M4", ["LP", "LN", "NN", "VSS"])?]),
        Stack::interleaved(
            vec![
                d("MNA", ["Y", "LN", "XY", "VSS"])?,
                d("MNB", ["XY", "YN", "VSS", "VSS"])?,
                d("MNC", ["YN", "LP", "XN", "VSS"])?,
                d("MND", ["XN", "Y", "VSS", "VSS"])?,
            ],
            vec![0, 1, 3, 2],
        ),
    ];
    let pmos = vec![
        Stack::series(vec![d("M5", ["LN", "LP", "VDD", "VDD"])?, d("M6", ["LP", "LN", "VDD", "VDD"])?]),
        Stack::series(vec![d("M7", ["LN", "STB", "VDD", "VDD"])?, d("M8", ["LP", "STB", "VDD", "VDD"])?]),
        Stack::series(vec![d("M9", ["NP", "STB", "VDD", "VDD"])?, d("M10", ["NN", "STB", "VDD", "VDD"])?]),
        Stack::series(vec![d("MPA", ["Y", "LN", "VDD", "VDD"])?, d("MPB", ["Y", "YN", "VDD", "VDD"])?]),
        Stack::series(vec![d("MPC", ["YN", "LP", "VDD", "VDD"])?, d("MPD", ["YN", "Y", "VDD", "VDD"])?]),
    ];
    Ok(Plan {
        name: "cmp".into(),
        ports: ["INP", "INN", "STB", "Y", "YN", "VDD", "VSS"].map(String::from).to_vec(),
        nmos,
        pmos,
        ring_net: "VSS".into(),
        well_net: "VDD".into(),
    })
}

/// The comparator's schematic and layout from its sizing.
pub fn drawn(sizing: &Sizing, process: crate::pdk::Process) -> Result<super::Drawn, String> {
    let plan = plan(sizing)?;
    super::place::check_sizes(&plan, process)?;
    Ok(super::Drawn {
        circuit: plan.circuit(),
        cell: super::place::draw(&plan, process)?,
        power: Some(plan.well_net.clone()),
        ground: Some(plan.ring_net.clone()),
    })
}
