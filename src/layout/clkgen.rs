// Two-phase clock generator

use super::logic::Gates;
use super::place::Plan;
use crate::size::clkgen::{Clkgen, Pair};

pub const PORTS: [&str; 13] = [
    "CLK", "RST", "A", "AN", "B", "BN", "AD", "ADN", "BD", "BDN", "STB", "VDD", "VSS",
];

/// Each phase is a NOR of the clock and the other family's release, which falls a gap after
/// that family's delayed phase has fallen. The delay and gap stages are long-channel inverters
/// into MOS loads.
pub fn plan(sized: &Clkgen) -> Result<Plan, String> {
    let logic = &sized.logic;
    let mut g = Gates::new();
    let driver = |g: &mut Gates, input: &str, output: &str| -> Result<(), String> {
        g.inverter(
            &format!("D{output}"),
            input,
            output,
            &sized.driver(output)?.devices,
        );
        Ok(())
    };
    let pre = |output: &str| -> Result<Pair, String> {
        sized
            .driver(output)?
            .predriver
            .ok_or(format!("clkgen: the driver of {output} has no predriver"))
    };

    // clock in
    g.inverter("CK1", "CLK", "ck_n", logic);
    g.inverter("CK2", "ck_n", "ck", logic);

    // each family: phase, delayed phase, release of the other family
    for (family, clock, release, other) in [("a", "ck_n", "rel_b", "rel_a"), ("b", "ck", "rel_a", "rel_b")] {
        let upper = family.to_uppercase();
        let net = |suffix: &str| format!("{family}_{suffix}");
        g.nor(&format!("N{upper}"), [clock, release], &net("0"), logic);
        g.inverter(&format!("{upper}1"), &net("0"), &net("n"), &pre(&upper)?);
        g.inverter(
            &format!("{upper}2"),
            &net("n"),
            &net("p"),
            &pre(&format!("{upper}N"))?,
        );
        driver(&mut g, &net("n"), &upper)?;
        driver(&mut g, &net("p"), &format!("{upper}N"))?;

        // delayed phase from an inverter of its own, which keeps the stage's gates off the
        // phase driver's input; restored by a long-channel inverter that draws little current
        // while the slow node passes mid-rail, then sharpened
        g.inverter(&format!("{upper}3"), &net("p"), &net("m"), logic);
        g.inverter(&format!("S{upper}D"), &net("m"), &net("ds"), &sized.stage);
        g.load(&format!("{upper}D"), &net("ds"), &sized.delay_load);
        g.inverter(&format!("R{upper}D"), &net("ds"), &net("dr"), &sized.stage);
        g.inverter(&format!("{upper}D1"), &net("dr"), &net("dq"), &sized.sharpen);
        g.inverter(
            &format!("{upper}D2"),
            &net("dq"),
            &net("dn"),
            &pre(&format!("{upper}D"))?,
        );
        g.inverter(
            &format!("{upper}D3"),
            &net("dn"),
            &net("dp"),
            &pre(&format!("{upper}DN"))?,
        );
        driver(&mut g, &net("dn"), &format!("{upper}D"))?;
        driver(&mut g, &net("dp"), &format!("{upper}DN"))?;

        // release of the other family, a gap after the delayed phase falls
        g.inverter(&format!("{upper}G0"), &net("dq"), &net("dg"), logic);
        g.inverter(&format!("S{upper}G"), &net("dg"), &net("gs"), &sized.stage);
        g.load(&format!("{upper}G"), &net("gs"), &sized.gap_load);
        g.inverter(&format!("R{upper}G"), &net("gs"), &net("gr"), &sized.stage);
        g.inverter(&format!("{upper}G1"), &net("gr"), other, &sized.sharpen);
    }

    // strobe: B held low while RST is high
    g.nor("NS", ["b_n", "RST"], "s_0", logic);
    g.inverter("S1", "s_0", "s_n", &pre("STB")?);
    driver(&mut g, "s_n", "STB")?;
    Ok(g.plan("clkgen", &PORTS))
}
