// Thick-oxide MOS chains

use super::geom::{Cell, Rect};
use crate::pdk::{Layer, MosKind, Rules};

/// Gate contact distance above the active edge. Cnt.e allows 140 nm, but the
/// gate pad's Metal1 then comes within M1.b of the source and drain strips.
pub const GATE_CONTACT_GAP: i64 = 200;

/// Width of the Metal1 strips on source, drain and gate, wide enough for a Via1 with endcaps.
pub const STRIP: i64 = 290;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TerminalKind {
    Diffusion,
    Gate,
}

/// Metal1 end of a source, drain or gate, ready to be carried to a routing track.
#[derive(Clone, Debug)]
pub struct Terminal {
    pub net: String,
    pub kind: TerminalKind,
    pub metal: Rect,
}

/// Gates in series on one active strip, with contacted diffusions between them.
/// The active area runs from y = 0 to y = width and gate contacts sit above it.
#[derive(Clone, Debug)]
pub struct Chain {
    pub cell: Cell,
    pub terminals: Vec<Terminal>,
    pub active: Rect,
}

/// Draw a chain: `diffusions` has one more net than `gates`.
pub fn chain(rules: &Rules, width: i64, length: i64, diffusions: &[String], gates: &[String]) -> Chain {
    assert_eq!(
        diffusions.len(),
        gates.len() + 1,
        "a chain has one more diffusion than gates"
    );
    let mut cell = Cell::new("chain");
    let mut terminals = Vec::new();
    let contact = rules.cnt_a;
    let edge = rules.cnt_c + contact / 2;
    let to_gate = contact / 2 + rules.cnt_f;

    // place contact columns and gates from the left
    let mut x = edge;
    for (index, net) in diffusions.iter().enumerate() {
        let metal = diffusion_column(&mut cell, rules, x, width);
        terminals.push(Terminal {
            net: net.clone(),
            kind: TerminalKind::Diffusion,
            metal,
        });
        if let Some(gate_net) = gates.get(index) {
            let gate_x0 = x + to_gate;
            let metal = gate(&mut cell, rules, gate_x0, length, width);
            terminals.push(Terminal {
                net: gate_net.clone(),
                kind: TerminalKind::Gate,
                metal,
            });
            x = gate_x0 + length + to_gate;
        }
    }

    let active = Rect::new(0, 0, x + edge, width);
    cell.add(Layer::Activ, active);
    Chain {
        cell,
        terminals,
        active,
    }
}

/// Contacts along one diffusion and the Metal1 strip over them.
fn diffusion_column(cell: &mut Cell, rules: &Rules, x: i64, width: i64) -> Rect {
    let contact = rules.cnt_a;
    let pitch = contact + rules.cnt_b;
    let room = width - 2 * rules.cnt_c - contact;
    let count = (room / pitch).max(0) + 1;
    let span = (count - 1) * pitch + contact;
    let first = ((width - span) / 2 / rules.grid) * rules.grid;
    for index in 0..count {
        let y = first + index * pitch;
        cell.add(
            Layer::Cont,
            Rect::new(x - contact / 2, y, x + contact / 2, y + contact),
        );
    }

    // stretch short strips downwards, away from the gate pads, to M1.d
    let top = first + span + rules.m1_c1;
    let height = (span + 2 * rules.m1_c1).max(least_height(rules));
    let metal = Rect::new(x - STRIP / 2, top - height, x + STRIP / 2, top);
    cell.add(Layer::Metal1, metal);
    metal
}

/// Height of a strip that alone meets M1.d, on the grid.
fn least_height(rules: &Rules) -> i64 {
    let least = (rules.m1_d_nm2 + STRIP - 1) / STRIP;
    (least + rules.grid - 1) / rules.grid * rules.grid
}

/// Gate finger with its poly end cap below and a contacted pad above the active area.
fn gate(cell: &mut Cell, rules: &Rules, x0: i64, length: i64, width: i64) -> Rect {
    let contact = rules.cnt_a;
    let contact_y = width + GATE_CONTACT_GAP;
    let pad_top = contact_y + contact + rules.cnt_d;
    cell.add(Layer::GatPoly, Rect::new(x0, -rules.gat_c, x0 + length, pad_top));

    let offset = ((length - contact) / 2 / rules.grid) * rules.grid;
    let contact_x = x0 + offset;
    cell.add(
        Layer::Cont,
        Rect::new(contact_x, contact_y, contact_x + contact, contact_y + contact),
    );
    // stretch the pad upwards to M1.d, in case the gate is never routed
    let center = contact_x + contact / 2;
    let height = (contact + 2 * rules.m1_c1).max(least_height(rules));
    let metal = Rect::new(
        center - STRIP / 2,
        contact_y - rules.m1_c1,
        center + STRIP / 2,
        contact_y - rules.m1_c1 + height,
    );
    cell.add(Layer::Metal1, metal);
    metal
}

/// Thick gate oxide over a set of active areas, wide enough for the gates' ends too.
pub fn oxide(rules: &Rules, actives: Rect) -> Rect {
    let margin = rules.tgo_c.max(rules.tgo_a);
    actives.grow(margin, margin)
}

/// p+ implant over a PMOS active area, with room around its gates.
pub fn pmos_implant(rules: &Rules, active: Rect) -> Rect {
    active.grow(rules.psd_i1, rules.psd_i1)
}

/// n-well around PMOS active areas and their well tie.
pub fn well(rules: &Rules, actives: Rect) -> Rect {
    let margin = rules.nw_c1.max(rules.nw_e1);
    actives.grow(margin, margin)
}

/// One device on its own, as skold draws it inside a cell: fingers alternate
/// drain and source, with oxide, implant and well but no tie or ring.
pub fn device(rules: &Rules, kind: MosKind, finger_width: i64, length: i64, fingers: u32) -> Cell {
    let diffusions: Vec<String> = (0..=fingers)
        .map(|i| if i % 2 == 0 { "D" } else { "S" }.to_string())
        .collect();
    let gates = vec!["G".to_string(); fingers as usize];
    let drawn = chain(rules, finger_width, length, &diffusions, &gates);
    let mut cell = drawn.cell;
    cell.name = "device".into();
    cell.add(Layer::ThickGateOx, oxide(rules, drawn.active));
    if kind == MosKind::P {
        cell.add(Layer::PSD, pmos_implant(rules, drawn.active));
        cell.add(Layer::NWell, well(rules, drawn.active));
    }
    cell
}

#[cfg(test)]
mod tests {
    use super::*;

    fn nets(names: &[&str]) -> Vec<String> {
        names.iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn single_gate_matches_hand_layout() {
        let rules = Rules::sg13g2();
        let chain = chain(&rules, 1000, 450, &nets(&["D", "S"]), &nets(&["G"]));

        // 70 + 160 + 110 on each side of a 450 nm gate
        assert_eq!(chain.active, Rect::new(0, 0, 1130, 1000));
        let gate_area: i64 = chain
            .cell
            .shapes
            .iter()
            .filter(|(l, _)| *l == Layer::GatPoly)
            .map(|(_, r)| r.area())
            .sum();
        assert_eq!(gate_area, 450 * (180 + 1000 + 200 + 160 + 70));
        assert_eq!(chain.terminals.len(), 3);
    }

    #[test]
    fn gate_pad_alone_meets_m1_d() {
        let rules = Rules::sg13g2();
        let chain = chain(&rules, 300, 450, &nets(&["D", "S"]), &nets(&["G"]));
        let pad = chain
            .terminals
            .iter()
            .find(|t| t.kind == TerminalKind::Gate)
            .unwrap()
            .metal;
        assert!(pad.area() >= rules.m1_d_nm2, "{} nm2", pad.area());
        assert_eq!(pad.height(), 315);
        for strip in chain
            .terminals
            .iter()
            .filter(|t| t.kind == TerminalKind::Diffusion)
        {
            assert!(strip.metal.area() >= rules.m1_d_nm2);
        }
    }

    #[test]
    fn two_gates_share_a_diffusion() {
        let rules = Rules::sg13g2();
        let chain = chain(&rules, 600, 450, &nets(&["A", "T", "B"]), &nets(&["G", "G"]));
        assert_eq!(chain.active.width(), 340 + 450 + 380 + 450 + 340);
        let contacts = chain
            .cell
            .shapes
            .iter()
            .filter(|(l, _)| *l == Layer::Cont)
            .count();
        // one contact fits a 600 nm diffusion
        assert_eq!(contacts, 3 + 2);
    }
}
