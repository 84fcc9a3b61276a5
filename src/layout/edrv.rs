// Electrode drivers and bit logic

use super::logic::Gates;
use super::place::Plan;
use crate::size::edrv::Edrv;

pub const PORTS: [&str; 9] = ["Y", "AD", "BD", "DP", "DN", "UPB", "DOWN", "VDD", "VSS"];

/// A NOR latch holds P from B_d's rise to A_d's rise, so the electrode chosen by Y steps at
/// B_d and returns at A_d. DP's gate takes P and DN's takes its complement, so each edge of
/// the two electrodes passes through the same number of gates.
pub fn plan(sized: &Edrv) -> Plan {
    let logic = &sized.logic;
    let mut g = Gates::new();

    // inputs
    g.inverter("YI", "Y", "y_n", logic);
    g.inverter("BI", "BD", "bd_n", logic);

    // step latch
    g.nor("LP", ["AD", "p_n"], "p", logic);
    g.nor("LN", ["BD", "p"], "p_n", logic);

    // electrodes
    g.nand("GP", ["p", "y_n"], "dp_g", logic);
    g.inverter("DP", "dp_g", "DP", &sized.electrode);
    g.nor("GN", ["p_n", "y_n"], "dn_g", logic);
    g.inverter("DN", "dn_g", "DN", &sized.electrode);

    // dac2 gates
    g.nand("GU", ["BD", "Y"], "UPB", &sized.upb.devices);
    g.nor("GD", ["bd_n", "Y"], "DOWN", &sized.down.devices);
    g.plan("edrv", &PORTS)
}
