// Static CMOS gates

use super::place::{mos, Plan, Stack};
use crate::pdk::MosKind;
use crate::size::clkgen::Pair;

/// The transistors of a cell's gates, NMOS and PMOS stacks in the order they are placed.
#[derive(Clone, Debug, Default)]
pub struct Gates {
    pub nmos: Vec<Stack>,
    pub pmos: Vec<Stack>,
}

impl Gates {
    pub fn new() -> Gates {
        Gates::default()
    }

    /// An inverter from `input` to `output`.
    pub fn inverter(&mut self, name: &str, input: &str, output: &str, pair: &Pair) {
        let (n, p) = (pair.nmos.size(), pair.pmos.size());
        self.nmos.push(Stack::series(vec![mos(
            &format!("MN{name}"),
            MosKind::N,
            &n,
            [output, input, "VSS", "VSS"],
        )]));
        self.pmos.push(Stack::series(vec![mos(
            &format!("MP{name}"),
            MosKind::P,
            &p,
            [output, input, "VDD", "VDD"],
        )]));
    }

    /// NOT(a AND b): the NMOS in series on one strip, the PMOS side by side on VDD.
    pub fn nand(&mut self, name: &str, [a, b]: [&str; 2], output: &str, pair: &Pair) {
        let (n, p) = (pair.nmos.size(), pair.pmos.size());
        let middle = format!("{}_x", name.to_lowercase());
        self.nmos.push(Stack::series(vec![
            mos(&format!("MN{name}A"), MosKind::N, &n, [output, a, &middle, "VSS"]),
            mos(&format!("MN{name}B"), MosKind::N, &n, [&middle, b, "VSS", "VSS"]),
        ]));
        self.pmos.push(Stack::series(vec![
            mos(&format!("MP{name}A"), MosKind::P, &p, [output, a, "VDD", "VDD"]),
            mos(&format!("MP{name}B"), MosKind::P, &p, ["VDD", b, output, "VDD"]),
        ]));
    }

    /// NOT(a OR b): the NMOS side by side on VSS, the PMOS in series on one strip.
    pub fn nor(&mut self, name: &str, [a, b]: [&str; 2], output: &str, pair: &Pair) {
        let (n, p) = (pair.nmos.size(), pair.pmos.size());
        let middle = format!("{}_x", name.to_lowercase());
        self.nmos.push(Stack::series(vec![
            mos(&format!("MN{name}A"), MosKind::N, &n, [output, a, "VSS", "VSS"]),
            mos(&format!("MN{name}B"), MosKind::N, &n, ["VSS", b, output, "VSS"]),
        ]));
        self.pmos.push(Stack::series(vec![
            mos(&format!("MP{name}A"), MosKind::P, &p, [output, a, &middle, "VDD"]),
            mos(&format!("MP{name}B"), MosKind::P, &p, [&middle, b, "VDD", "VDD"]),
        ]));
    }

    /// A MOS capacitor from `node` to VSS: an NMOS with its gate on the node.
    pub fn load(&mut self, name: &str, node: &str, device: &crate::size::switches::Device) {
        self.nmos.push(Stack::series(vec![mos(
            &format!("MC{name}"),
            MosKind::N,
            &device.size(),
            ["VSS", node, "VSS", "VSS"],
        )]));
    }

    /// The cell, in a substrate ring on VSS with its well tied to VDD.
    pub fn plan(self, name: &str, ports: &[&str]) -> Plan {
        Plan {
            name: name.into(),
            ports: ports.iter().map(|p| p.to_string()).collect(),
            nmos: self.nmos,
            pmos: self.pmos,
            ring_net: "VSS".into(),
            well_net: "VDD".into(),
        }
    }
}
