// Thick-oxide MOS devices

use super::geom::{Cell, Rect};
use crate::pdk::{Layer, MosKind, Rules};

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum TerminalKind {
    Diffusion,
    Gate,
}

/// A source or drain by its Metal1 strip, or a gate by its GatPoly finger.
#[derive(Clone, Debug)]
pub struct Terminal {
    pub net: String,
    pub kind: TerminalKind,
    pub shape: Rect,
}

/// Gates in series on one active strip, with contacted diffusions between them.
/// The active area runs from y = 0 to y = width. Gates end at their end caps, and
/// their contacts are left to the routing.
#[derive(Clone, Debug)]
pub struct Chain {
    pub cell: Cell,
    pub terminals: Vec<Terminal>,
    pub active: Rect,
}

/// Draw a chain with its oxide and, for PMOS, its implant and well:
/// `diffusions` has one more net than `gates`.
pub fn chain(
    rules: &Rules,
    kind: MosKind,
    width: i64,
    length: i64,
    diffusions: &[String],
    gates: &[String],
) -> Chain {
    assert_eq!(
        diffusions.len(),
        gates.len() + 1,
        "a chain has one more diffusion than gates"
    );
    let mut cell = Cell::new("chain");
    let mut terminals = Vec::new();
    let mut fingers = Vec::new();
    let contact = rules.cnt_a;
    let edge = rules.cnt_c + contact / 2;
    let to_gate = contact / 2 + rules.cnt_f;

    // place contact columns and gates from the left
    let mut x = edge;
    for (index, net) in diffusions.iter().enumerate() {
        let strip = diffusion_column(&mut cell, rules, x, width);
        terminals.push(Terminal {
            net: net.clone(),
            kind: TerminalKind::Diffusion,
            shape: strip,
        });
        if let Some(gate_net) = gates.get(index) {
            let gate_x0 = x + to_gate;
            let finger = Rect::new(gate_x0, -rules.gat_c, gate_x0 + length, width + rules.gat_c);
            cell.add(Layer::GatPoly, finger);
            fingers.push(finger);
            terminals.push(Terminal {
                net: gate_net.clone(),
                kind: TerminalKind::Gate,
                shape: finger,
            });
            x = gate_x0 + length + to_gate;
        }
    }
    let active = Rect::new(0, 0, x + edge, width);
    cell.add(Layer::Activ, active);

    // cover the chain with oxide, and a PMOS chain with implant and well
    // The oxide reaches TGO.c beyond each whole finger, end caps included, and takes in a PMOS
    // chain's whole well. The implant needs pSD.i1 only beyond the gates, so pSD.c is enough at
    // the diffusion ends, where the gates lie Cnt.c + Cnt.a + Cnt.f inside the Activ.
    let well = active.grow(rules.nw_c1, rules.nw_c1);
    let mut oxide = fingers
        .iter()
        .fold(active.grow(rules.tgo_a, rules.tgo_a), |outline, finger| {
            outline.union(&finger.grow(rules.tgo_c, rules.tgo_c))
        });
    if kind == MosKind::P {
        oxide = oxide.union(&well);
        let implant = fingers
            .iter()
            .map(|finger| Rect::new(finger.x0, active.y0, finger.x1, active.y1))
            .fold(active.grow(rules.psd_c, rules.psd_c), |outline, channel| {
                outline.union(&channel.grow(rules.psd_i1, rules.psd_i1))
            });
        cell.add(Layer::PSD, implant);
        cell.add(Layer::NWell, well);
    }
    cell.add(Layer::ThickGateOx, oxide);
    Chain {
        cell,
        terminals,
        active,
    }
}

/// Contacts spread evenly along one diffusion, Cnt.c from either end, and the Metal1 strip over them.
fn diffusion_column(cell: &mut Cell, rules: &Rules, x: i64, width: i64) -> Rect {
    let contact = rules.cnt_a;
    let grid = rules.grid;
    let room = width - 2 * rules.cnt_c - contact;
    let count = (room + contact + rules.cnt_b) / (contact + rules.cnt_b);
    let places: Vec<i64> = if count <= 1 {
        vec![(width - contact) / 2 / grid * grid]
    } else {
        (0..count)
            .map(|index| (rules.cnt_c + index * room / (count - 1)) / grid * grid)
            .collect()
    };
    for y in &places {
        cell.add(
            Layer::Cont,
            Rect::new(x - contact / 2, *y, x + contact / 2, y + contact),
        );
    }

    // run the strip over the diffusion, a short one grown downwards to M1.d, away from the gate contacts
    let top = width.max(places[places.len() - 1] + contact + rules.m1_c1);
    let mut bottom = 0.min(places[0] - rules.m1_c1);
    bottom = bottom.min(top - least_height(rules, contact));
    let strip = Rect::new(x - contact / 2, bottom, x + contact / 2, top);
    cell.add(Layer::Metal1, strip);
    strip
}

/// Height of a Metal1 strip of the given width that alone meets M1.d, on the grid.
pub fn least_height(rules: &Rules, width: i64) -> i64 {
    let least = (rules.m1_d_nm2 + width - 1) / width;
    (least + rules.grid - 1) / rules.grid * rules.grid
}

/// One device on its own, as every cell places it: fingers alternate drain and
/// source, with oxide, implant and well but no gate contact, tie or ring.
pub fn device(rules: &Rules, kind: MosKind, finger_width: i64, length: i64, fingers: u32) -> Cell {
    let diffusions: Vec<String> = (0..=fingers)
        .map(|i| if i % 2 == 0 { "D" } else { "S" }.to_string())
        .collect();
    let gates = vec!["G".to_string(); fingers as usize];
    let mut cell = chain(rules, kind, finger_width, length, &diffusions, &gates).cell;
    cell.name = "device".into();
    cell
}

#[cfg(test)]
mod tests {
    use super::*;

    fn nets(names: &[&str]) -> Vec<String> {
        names.iter().map(|s| s.to_string()).collect()
    }

    fn area(cell: &Cell, layer: Layer) -> i64 {
        cell.layer_areas().get(&layer).copied().unwrap_or(0)
    }

    #[test]
    fn single_gate_matches_hand_layout() {
        let rules = Rules::sg13g2();
        let chain = chain(&rules, MosKind::N, 1000, 450, &nets(&["D", "S"]), &nets(&["G"]));

        // 70 + 160 + 110 on each side of a 450 nm gate
        assert_eq!(chain.active, Rect::new(0, 0, 1130, 1000));

        // the finger ends at both 180 nm end caps
        assert_eq!(area(&chain.cell, Layer::GatPoly), 450 * (180 + 1000 + 180));
        assert_eq!(chain.terminals.len(), 3);
    }

    #[test]
    fn short_strips_alone_meet_m1_d() {
        let rules = Rules::sg13g2();
        let chain = chain(&rules, MosKind::N, 300, 450, &nets(&["D", "S"]), &nets(&["G"]));
        for strip in chain
            .terminals
            .iter()
            .filter(|t| t.kind == TerminalKind::Diffusion)
        {
            // 90 000 / 160 = 562.5 nm, so 565 nm on the grid, kept at the top of the active area
            assert!(strip.shape.area() >= rules.m1_d_nm2, "{} nm2", strip.shape.area());
            assert_eq!(
                strip.shape,
                Rect::new(strip.shape.x0, 300 - 565, strip.shape.x0 + 160, 300)
            );
        }
    }

    #[test]
    fn two_gates_share_a_diffusion() {
        let rules = Rules::sg13g2();
        let chain = chain(
            &rules,
            MosKind::N,
            600,
            450,
            &nets(&["A", "T", "B"]),
            &nets(&["G", "G"]),
        );
        assert_eq!(chain.active.width(), 340 + 450 + 380 + 450 + 340);
        let contacts = chain
            .cell
            .shapes
            .iter()
            .filter(|(l, _)| *l == Layer::Cont)
            .count();
        // one contact fits a 600 nm diffusion, and the gates have none
        assert_eq!(contacts, 3);
    }

    #[test]
    fn contacts_spread_evenly_between_the_ends() {
        let rules = Rules::sg13g2();
        let chain = chain(&rules, MosKind::N, 1230, 450, &nets(&["D", "S"]), &nets(&["G"]));
        let mut bottoms: Vec<i64> = chain
            .cell
            .shapes
            .iter()
            .filter(|(l, r)| *l == Layer::Cont && r.x0 < 500)
            .map(|(_, r)| r.y0)
            .collect();
        bottoms.sort_unstable();

        // three contacts in 1230 nm: 70 from each end, gaps of (1230 - 140 - 480) / 2 = 305
        assert_eq!(bottoms, vec![70, 70 + 160 + 305, 1230 - 70 - 160]);
    }

    #[test]
    fn nmos_layers_match_the_hand_figures_of_the_pcell() {
        let rules = Rules::sg13g2();
        let cell = device(&rules, MosKind::N, 2000, 600, 3);

        // Activ: 4 columns of 160 and 6 gaps of 110 around 3 gates of 600, 2 ends of 70
        let across = 2 * 70 + 4 * 160 + 6 * 110 + 3 * 600;
        assert_eq!(across, 3240);
        assert_eq!(area(&cell, Layer::Activ), 3240 * 2000);
        // GatPoly: 3 fingers of 600 by 180 + 2000 + 180
        assert_eq!(area(&cell, Layer::GatPoly), 3 * 600 * 2360);
        // ThickGateOx: 270 beyond the Activ at the ends, 340 beyond the end caps
        assert_eq!(area(&cell, Layer::ThickGateOx), (3240 + 540) * (2360 + 680));
        // Cont: (2000 - 140 + 180) / 340 = 6 contacts in each of 4 columns
        assert_eq!(area(&cell, Layer::Cont), 4 * 6 * 160 * 160);
        // Metal1: 4 strips of 160 over the full 2000
        assert_eq!(area(&cell, Layer::Metal1), 4 * 160 * 2000);
        for layer in [Layer::PSD, Layer::NSD, Layer::NWell] {
            assert_eq!(area(&cell, layer), 0, "{layer:?}");
        }
    }

    #[test]
    fn pmos_layers_match_the_hand_figures_of_the_pcell() {
        let rules = Rules::sg13g2();
        let cell = device(&rules, MosKind::P, 1000, 400, 2);

        // Activ: 70 + 160 + 110 + 400 + 110 + 160 + 110 + 400 + 110 + 160 + 70
        assert_eq!(area(&cell, Layer::Activ), 1860 * 1000);
        assert_eq!(area(&cell, Layer::GatPoly), 2 * 400 * 1360);
        // NWell and the oxide over it: 620 beyond the Activ all round
        assert_eq!(area(&cell, Layer::NWell), 3100 * 2240);
        assert_eq!(area(&cell, Layer::ThickGateOx), 3100 * 2240);
        // pSD: 180 beyond the Activ at the ends (pSD.c), 400 beyond the gates (pSD.i1)
        assert_eq!(area(&cell, Layer::PSD), 2220 * 1800);
        // Cont: (1000 - 140 + 180) / 340 = 3 contacts in each of 3 columns
        assert_eq!(area(&cell, Layer::Cont), 3 * 3 * 160 * 160);
        assert_eq!(area(&cell, Layer::Metal1), 3 * 160 * 1000);
        assert_eq!(area(&cell, Layer::NSD), 0);
    }
}
