// Dynamic latch comparator

use super::place::{Plan, Stack};
use crate::netlist::Mos;
use crate::size::cmp::Sizing;

fn device(sizing: &Sizing, name: &str, nets: [&str; 4]) -> Result<Mos, String> {
    let sized = sizing.device(name)?;
    Ok(super::place::sized(name, sized.kind, sized.w_um, sized.l_um, sized.fingers, nets))
}

/// The comparator from its sizing: Kobayashi's current-controlled latch, precharged while STB
/// is low, and a NOR SR latch that holds Y while both latch nodes sit high. LN falls when INP
/// lies above INN and sets Y. The inverters keep the SR latch off the latch nodes, because a
/// gate of the latch loads its input by a different channel charge in each state, which read
/// as tens of mV of hysteresis when the latch nodes drove it directly.
pub fn plan(sizing: &Sizing) -> Result<Plan, String> {
    let d = |name: &str, nets: [&str; 4]| device(sizing, name, nets);

    // draw the input pair on one strip, sharing the tail node
    let pair = Stack::series(vec![
        d("M1", ["NP", "INP", "TAIL", "VSS"])?,
        d("M2", ["NN", "INN", "TAIL", "VSS"])?,
    ]);
    // Place each side's latch devices either side of the pair, and the precharge gates right of
    // the SR latch's, so that the STB tracks run beside the inputs and the SR latch's nets
    // rather than beside LN or LP.
    let nmos = vec![
        Stack::series(vec![d("MNI1", ["SN", "LN", "VSS", "VSS"])?]),
        Stack::series(vec![d("M3", ["LN", "LP", "NP", "VSS"])?]),
        pair,
        Stack::series(vec![d("MT", ["TAIL", "STB", "VSS", "VSS"])?]),
        Stack::series(vec![d("M4", ["LP", "LN", "NN", "VSS"])?]),
        Stack::series(vec![d("MNI2", ["SP", "LP", "VSS", "VSS"])?]),
        Stack::series(vec![
            d("MNA", ["Y", "SP", "VSS", "VSS"])?,
            d("MNB", ["Y", "YN", "VSS", "VSS"])?,
        ]),
        Stack::series(vec![
            d("MNC", ["YN", "SN", "VSS", "VSS"])?,
            d("MND", ["YN", "Y", "VSS", "VSS"])?,
        ]),
    ];
    let pmos = vec![
        Stack::series(vec![d("MPI1", ["SN", "LN", "VDD", "VDD"])?]),
        Stack::series(vec![
            d("M5", ["LN", "LP", "VDD", "VDD"])?,
            d("M6", ["LP", "LN", "VDD", "VDD"])?,
        ]),
        Stack::interleaved(
            vec![
                d("MPA", ["XY", "SP", "VDD", "VDD"])?,
                d("MPB", ["Y", "YN", "XY", "VDD"])?,
                d("MPC", ["XN", "SN", "VDD", "VDD"])?,
                d("MPD", ["YN", "Y", "XN", "VDD"])?,
            ],
            vec![1, 0, 2, 3],
        ),
        Stack::series(vec![
            d("M7", ["LN", "STB", "VDD", "VDD"])?,
            d("M8", ["LP", "STB", "VDD", "VDD"])?,
        ]),
        Stack::series(vec![
            d("M9", ["NP", "STB", "VDD", "VDD"])?,
            d("M10", ["NN", "STB", "VDD", "VDD"])?,
        ]),
        Stack::series(vec![d("MPI2", ["SP", "LP", "VDD", "VDD"])?]),
    ];
    Ok(Plan {
        name: "cmp".into(),
        ports: ["INP", "INN", "STB", "Y", "YN", "VDD", "VSS"]
            .map(String::from)
            .to_vec(),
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
