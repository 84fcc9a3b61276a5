// Two-row placement and channel routing

use super::geom::{Cell, Rect};
use super::mos::{chain, least_height, Terminal, TerminalKind};
use super::ring::{substrate_ring, well_tie, RING_WIDTH};
use crate::netlist::{Circuit, Mos};
use crate::pdk::{Layer, MosKind, Process, Rules};
use crate::spec::Size;
use std::collections::{BTreeMap, BTreeSet};

/// Routing pitch of Metal2 tracks and Metal3 trunks.
pub const PITCH: i64 = 420;
pub const TRACK: i64 = 200;
pub const VIA: i64 = 190;
/// Metal1 under a Via1, with V1.c1 endcaps all round.
pub const LANDING: i64 = 290;
const VIA_PAD: i64 = 380;
pub const CHAIN_GAP: i64 = 420;
const CHANNEL_CLEAR: i64 = 300;
const TRUNK_CLEAR: i64 = 400;

/// Devices in series that share their diffusions, drawn on one active strip.
#[derive(Clone, Debug)]
pub struct Stack {
    pub devices: Vec<Mos>,
    /// Device index of each finger from left to right, or empty for each device's
    /// fingers in turn. Interleaving lays matched devices out in common centroid.
    pub order: Vec<usize>,
}

impl Stack {
    pub fn series(devices: Vec<Mos>) -> Stack {
        Stack {
            devices,
            order: Vec::new(),
        }
    }

    pub fn interleaved(devices: Vec<Mos>, order: Vec<usize>) -> Stack {
        Stack { devices, order }
    }
}

/// A cell of NMOS stacks in a bottom row and PMOS stacks in an n-well above,
/// inside a substrate ring.
#[derive(Clone, Debug)]
pub struct Plan {
    pub name: String,
    pub ports: Vec<String>,
    pub nmos: Vec<Stack>,
    pub pmos: Vec<Stack>,
    pub ring_net: String,
    pub well_net: String,
}

impl Plan {
    pub fn circuit(&self) -> Circuit {
        Circuit {
            name: self.name.clone(),
            ports: self.ports.clone(),
            devices: self
                .nmos
                .iter()
                .chain(self.pmos.iter())
                .flat_map(|s| s.devices.iter().cloned())
                .collect(),
            ..Default::default()
        }
    }
}

pub fn mos(name: &str, kind: MosKind, size: &Size, nets: [&str; 4]) -> Mos {
    Mos {
        name: name.into(),
        kind,
        w: size.w,
        l: size.l,
        fingers: size.fingers,
        drain: nets[0].into(),
        gate: nets[1].into(),
        source: nets[2].into(),
        bulk: nets[3].into(),
    }
}

/// A device from sizes in um: each finger on the 10 nm grid, the length on the 5 nm grid.
pub fn sized(name: &str, kind: MosKind, w_um: f64, l_um: f64, fingers: u32, nets: [&str; 4]) -> Mos {
    let finger = (w_um / fingers as f64 * 100.0).round() as i64 * 10;
    let size = Size {
        w: finger * fingers as i64,
        l: (l_um * 200.0).round() as i64 * 5,
        fingers,
    };
    mos(name, kind, &size, nets)
}

/// Half-size dummy: same length and fingers, half the finger width, drain and source on one net.
pub fn dummy(name: &str, kind: MosKind, size: &Size, net: &str, gate: &str, bulk: &str) -> Mos {
    let half = size.half();
    mos(name, kind, &half, [net, gate, net, bulk])
}

/// Diffusion and gate nets of a stack, fingers unfolded.
pub fn unfold(stack: &Stack) -> Result<(i64, i64, Vec<String>, Vec<String>), String> {
    let first = stack.devices.first().ok_or("empty stack")?;
    let (width, length) = (first.finger_w(), first.l);
    for mos in &stack.devices {
        if mos.finger_w() != width || mos.l != length {
            return Err(format!("{} differs in size from the rest of its stack", mos.name));
        }
    }
    let order: Vec<usize> = if stack.order.is_empty() {
        (0..stack.devices.len())
            .flat_map(|i| std::iter::repeat(i).take(stack.devices[i].fingers as usize))
            .collect()
    } else {
        stack.order.clone()
    };
    for (index, mos) in stack.devices.iter().enumerate() {
        let count = order.iter().filter(|i| **i == index).count();
        if count != mos.fingers as usize {
            return Err(format!(
                "{} has {} fingers but the order places {count}",
                mos.name, mos.fingers
            ));
        }
    }

    // walk the fingers, each leaving by the terminal it did not enter by
    let walk = |start: &String| -> Option<(Vec<String>, Vec<String>)> {
        let mut diffusions = vec![start.clone()];
        let mut gates = Vec::new();
        for &index in &order {
            let mos = &stack.devices[index];
            let last = diffusions.last().unwrap();
            let next = if *last == mos.drain {
                mos.source.clone()
            } else if *last == mos.source {
                mos.drain.clone()
            } else {
                return None;
            };
            gates.push(mos.gate.clone());
            diffusions.push(next);
        }
        Some((diffusions, gates))
    };
    let opening = &stack.devices[order[0]];
    let (diffusions, gates) = walk(&opening.drain)
        .or_else(|| walk(&opening.source))
        .ok_or(format!(
            "the fingers of the stack with {} do not share diffusions",
            opening.name
        ))?;
    Ok((width, length, diffusions, gates))
}

/// One row of chains, drawn with its gates up, active bottoms on y = 0.
struct Row {
    cell: Cell,
    terminals: Vec<Terminal>,
    actives: Vec<Rect>,
}

fn draw_row(rules: &Rules, kind: MosKind, stacks: &[Stack]) -> Result<Row, String> {
    let mut row = Row {
        cell: Cell::new("row"),
        terminals: Vec::new(),
        actives: Vec::new(),
    };
    let mut x = 0;
    for stack in stacks {
        let (width, length, diffusions, gates) = unfold(stack)?;
        let drawn = chain(rules, kind, width, length, &diffusions, &gates);
        row.cell.place(&drawn.cell, x, 0);
        row.terminals.extend(drawn.terminals.iter().map(|t| Terminal {
            net: t.net.clone(),
            kind: t.kind,
            shape: t.shape.shift(x, 0),
        }));
        row.actives.push(drawn.active.shift(x, 0));
        x += drawn.active.width() + CHAIN_GAP;
    }

    // join the chains' implant, well and oxide, which would leave notches between them
    for layer in [Layer::PSD, Layer::NWell, Layer::ThickGateOx] {
        if let Some(outline) = row.cell.bbox_of(&[layer]) {
            row.cell.add(layer, outline);
        }
    }
    Ok(row)
}

/// A horizontal Metal2 track of one net.
#[derive(Clone, Debug)]
struct Track {
    net: String,
    y: i64,
    x0: i64,
    x1: i64,
}

/// Carry a gate finger from its end cap to a contact Cnt.e above the active
/// area, and return the contact's Metal1 pad.
pub fn gate_contact(cell: &mut Cell, rules: &Rules, finger: Rect) -> Rect {
    let contact = rules.cnt_a;
    let active_top = finger.y1 - rules.gat_c;
    let contact_y = active_top + rules.cnt_e;
    let contact_x = finger.x0 + (finger.width() - contact) / 2 / rules.grid * rules.grid;
    cell.add(
        Layer::GatPoly,
        Rect::new(
            finger.x0,
            active_top,
            finger.x1,
            contact_y + contact + rules.cnt_d,
        ),
    );
    cell.add(
        Layer::Cont,
        Rect::new(contact_x, contact_y, contact_x + contact, contact_y + contact),
    );
    let pad = Rect::new(
        contact_x,
        contact_y - rules.m1_c1,
        contact_x + contact,
        contact_y + contact + rules.m1_c1,
    );
    cell.add(Layer::Metal1, pad);
    pad
}

/// Route a row's two channels: diffusions to tracks below, gates through their
/// contacts to tracks above.
fn route_row(rules: &Rules, row: &mut Row, keep: &BTreeSet<String>, columns: Option<&BTreeMap<String, i64>>) -> Vec<Track> {
    let mut routed: BTreeMap<TerminalKind, Vec<String>> = BTreeMap::new();
    for kind in [TerminalKind::Diffusion, TerminalKind::Gate] {
        let mut order: Vec<String> = Vec::new();
        let mut count: BTreeMap<String, usize> = BTreeMap::new();
        for terminal in row.terminals.iter().filter(|t| t.kind == kind) {
            if !order.contains(&terminal.net) {
                order.push(terminal.net.clone());
            }
            *count.entry(terminal.net.clone()).or_default() += 1;
        }
        order.retain(|net| count[net] > 1 || keep.contains(net));
        routed.insert(kind, order);
    }

    // contact every gate, growing a pad that no track reaches up to M1.d
    let mut metals = Vec::new();
    for terminal in &row.terminals {
        let metal = match terminal.kind {
            TerminalKind::Diffusion => terminal.shape,
            TerminalKind::Gate => {
                let mut pad = gate_contact(&mut row.cell, rules, terminal.shape);
                if !routed[&TerminalKind::Gate].contains(&terminal.net) {
                    pad.y1 = pad.y1.max(pad.y0 + least_height(rules, pad.width()));
                    row.cell.add(Layer::Metal1, pad);
                }
                pad
            }
        };
        metals.push(metal);
    }
    let gate_top = row
        .terminals
        .iter()
        .zip(&metals)
        .filter(|(t, _)| t.kind == TerminalKind::Gate)
        .map(|(_, metal)| metal.y1)
        .max()
        .unwrap_or(0);

    // with the trunk columns known, nets whose tracks and columns lie apart share a track,
    // left edge first; else each net takes its own
    let mut slots: BTreeMap<(TerminalKind, String), usize> = BTreeMap::new();
    for (kind, order) in &routed {
        let mut spans = Vec::new();
        for (index, net) in order.iter().enumerate() {
            let xs: Vec<i64> = row
                .terminals
                .iter()
                .zip(&metals)
                .filter(|(t, _)| t.kind == *kind && &t.net == net)
                .map(|(_, m)| m.center().0)
                .collect();
            let (mut x0, mut x1) = (xs.iter().min().unwrap() - LANDING / 2, xs.iter().max().unwrap() + LANDING / 2);
            if let Some(&x) = columns.and_then(|c| c.get(net)) {
                x0 = x0.min(x - LANDING / 2);
                x1 = x1.max(x + LANDING / 2);
            }
            x1 = x1.max(x0 + rules.mn_d_nm2 / TRACK + 5);
            spans.push((x0, x1, index, net.clone()));
        }
        if columns.is_some() {
            spans.sort();
            let mut ends: Vec<i64> = Vec::new();
            for (x0, x1, _, net) in spans {
                let slot = match ends.iter().position(|end| end + PITCH <= x0) {
                    Some(slot) => slot,
                    None => {
                        ends.push(x1);
                        ends.len() - 1
                    }
                };
                ends[slot] = x1;
                slots.insert((*kind, net), slot);
            }
        } else {
            for (_, _, index, net) in spans {
                slots.insert((*kind, net), index);
            }
        }
    }

    // carry each terminal to its track, with a via landing
    let mut tracks = Vec::new();
    for (kind, order) in &routed {
        for net in order {
            let index = slots[&(*kind, net.clone())];
            let offset = CHANNEL_CLEAR + TRACK / 2 + index as i64 * PITCH;
            let y = match kind {
                TerminalKind::Diffusion => -offset,
                TerminalKind::Gate => gate_top + offset,
            };
            let mut xs = Vec::new();
            for (terminal, metal) in row.terminals.iter().zip(&metals) {
                if terminal.kind != *kind || &terminal.net != net {
                    continue;
                }
                let (x, _) = metal.center();
                let reach = match kind {
                    TerminalKind::Diffusion => Rect::new(metal.x0, y - LANDING / 2, metal.x1, metal.y1),
                    TerminalKind::Gate => Rect::new(metal.x0, metal.y0, metal.x1, y + LANDING / 2),
                };
                row.cell.add(Layer::Metal1, reach);
                row.cell
                    .add(Layer::Metal1, Rect::centered(x, y, LANDING, LANDING));
                row.cell.add(Layer::Via1, Rect::centered(x, y, VIA, VIA));
                xs.push(x);
            }
            tracks.push(Track {
                net: net.clone(),
                y,
                x0: xs.iter().min().unwrap() - LANDING / 2,
                x1: xs.iter().max().unwrap() + LANDING / 2,
            });
        }
    }
    tracks
}

fn nets_of(stacks: &[Stack], kind: TerminalKind) -> BTreeSet<String> {
    stacks
        .iter()
        .flat_map(|s| s.devices.iter())
        .flat_map(|m| match kind {
            TerminalKind::Diffusion => vec![m.drain.clone(), m.source.clone()],
            TerminalKind::Gate => vec![m.gate.clone()],
        })
        .collect()
}

fn mirror(row: &mut Row, tracks: &mut [Track]) {
    for (_, rect) in row.cell.shapes.iter_mut() {
        *rect = rect.mirror_y();
    }
    for terminal in row.terminals.iter_mut() {
        terminal.shape = terminal.shape.mirror_y();
    }
    for active in row.actives.iter_mut() {
        *active = active.mirror_y();
    }
    for track in tracks.iter_mut() {
        track.y = -track.y;
    }
}

fn shift(row: &mut Row, tracks: &mut [Track], dy: i64) {
    for (_, rect) in row.cell.shapes.iter_mut() {
        *rect = rect.shift(0, dy);
    }
    for active in row.actives.iter_mut() {
        *active = active.shift(0, dy);
    }
    for track in tracks.iter_mut() {
        track.y += dy;
    }
}

fn extent(cell: &Cell, layers: &[Layer]) -> Rect {
    cell.bbox_of(layers).unwrap_or(Rect::new(0, 0, 0, 0))
}

/// Via stack from Metal1 up to Metal3 at one point.
fn via_stack(cell: &mut Cell, x: i64, y: i64) {
    cell.add(Layer::Via1, Rect::centered(x, y, VIA, VIA));
    cell.add(Layer::Metal2, Rect::centered(x, y, VIA_PAD, VIA_PAD));
    cell.add(Layer::Via2, Rect::centered(x, y, VIA, VIA));
}

/// Draw a plan: rows, channels, trunks on Metal3, well tie, substrate ring and port labels.
pub fn draw(plan: &Plan, process: Process) -> Result<Cell, String> {
    draw_with(plan, process, false, None).map(|(cell, _)| cell)
}

/// Draw a plan with each net's trunk in a free column near the middle of its tracks, not to
/// the right of the rows, so that a wide cell's tracks stay short. A first drawing places the
/// columns; the second lets nets whose tracks and columns lie apart share a track.
pub fn draw_local(plan: &Plan, process: Process) -> Result<Cell, String> {
    let (_, columns) = draw_with(plan, process, true, None)?;
    draw_with(plan, process, true, Some(&columns)).map(|(cell, _)| cell)
}

fn draw_with(
    plan: &Plan,
    process: Process,
    local: bool,
    fixed: Option<&BTreeMap<String, i64>>,
) -> Result<(Cell, BTreeMap<String, i64>), String> {
    let rules = process.rules();
    let half = TRACK / 2;

    // nets that must reach a track even with a single terminal
    let mut places: BTreeMap<String, usize> = BTreeMap::new();
    for stacks in [&plan.nmos, &plan.pmos] {
        for kind in [TerminalKind::Diffusion, TerminalKind::Gate] {
            for net in nets_of(stacks, kind) {
                *places.entry(net).or_default() += 1;
            }
        }
    }
    *places.entry(plan.ring_net.clone()).or_default() += 1;
    if !plan.pmos.is_empty() {
        *places.entry(plan.well_net.clone()).or_default() += 1;
    }
    let keep: BTreeSet<String> = places
        .iter()
        .filter(|(net, count)| **count > 1 || plan.ports.contains(net))
        .map(|(net, _)| net.clone())
        .collect();

    // draw the NMOS row, gates up
    let mut cell = Cell::new(&plan.name);
    let mut nrow = draw_row(&rules, MosKind::N, &plan.nmos)?;
    let mut tracks = route_row(&rules, &mut nrow, &keep, fixed);
    cell.place(&nrow.cell, 0, 0);
    let nmos_top = nrow.actives.iter().map(|a| a.y1).max().unwrap_or(0);
    let routing = [Layer::Metal1, Layer::Metal2, Layer::GatPoly];

    // draw the PMOS row mirrored, gates down, above the NMOS gate channel
    let mut pmos_actives = Vec::new();
    if !plan.pmos.is_empty() {
        let mut prow = draw_row(&rules, MosKind::P, &plan.pmos)?;
        let mut ptracks = route_row(&rules, &mut prow, &keep, fixed);
        mirror(&mut prow, &mut ptracks);
        let mut below = extent(&cell, &routing);
        for track in &tracks {
            below = below.union(&Rect::new(track.x0, track.y - half, track.x1, track.y + half));
        }
        let mut above = extent(&prow.cell, &routing);
        for track in &ptracks {
            above = above.union(&Rect::new(track.x0, track.y - half, track.x1, track.y + half));
        }
        let pmos_bottom = prow.actives.iter().map(|a| a.y0).min().unwrap_or(0);
        let dy = (below.y1 + rules.m1_b.max(rules.mn_b) + 40 - above.y0)
            .max(nmos_top + rules.nw_d1 + rules.nw_c1 - pmos_bottom);
        shift(&mut prow, &mut ptracks, dy);
        cell.place(&prow.cell, 0, 0);
        pmos_actives = prow.actives.clone();
        tracks.extend(ptracks);
    }

    // assign a Metal3 trunk column to every net with more than one place
    let mut content = extent(&cell, &routing);
    for track in &tracks {
        content = content.union(&Rect::new(track.x0, track.y - half, track.x1, track.y + half));
    }
    let mut columns: BTreeMap<String, i64> = BTreeMap::new();
    let mut next = content.x1 + TRUNK_CLEAR;
    let mut wanted = Vec::new();
    for (net, count) in &places {
        let own: Vec<&Track> = tracks.iter().filter(|t| &t.net == net).collect();
        if *count > 1 && !own.is_empty() {
            let (x0, x1) = (own.iter().map(|t| t.x0).min().unwrap(), own.iter().map(|t| t.x1).max().unwrap());
            wanted.push(((x0 + x1) / 2, net.clone()));
        }
    }
    if let Some(fixed) = fixed {
        columns = fixed.clone();
    } else if local {
        // take the free column nearest the middle of each net's tracks, on the trunk pitch
        wanted.sort();
        let mut taken = BTreeSet::new();
        for (x, net) in wanted {
            let home = (x - content.x0) / PITCH;
            let slot = (0..)
                .flat_map(|k| [home + k, home - k])
                .find(|slot| *slot >= 0 && !taken.contains(slot))
                .unwrap();
            taken.insert(slot);
            columns.insert(net, content.x0 + slot * PITCH + PITCH / 2);
        }
    } else {
        for (_, net) in wanted {
            columns.insert(net, next);
            next += PITCH;
        }
    }

    // tie the n-well above the PMOS row
    let mut well_y = None;
    let mut well_strip = None;
    if !pmos_actives.is_empty() {
        let pmos_top = pmos_actives.iter().map(|a| a.y1).max().unwrap();
        let routed = extent(&cell, &routing).union(&content);
        let y0 = (routed.y1 + CHANNEL_CLEAR).max(pmos_top + rules.psd_i1 + rules.psd_c1 + rules.m1_b);
        let mut x0 = pmos_actives.iter().map(|a| a.x0).min().unwrap();
        let mut x1 = pmos_actives.iter().map(|a| a.x1).max().unwrap();
        if let Some(x) = columns.get(&plan.well_net) {
            x0 = x0.min(x - VIA_PAD / 2);
            x1 = x1.max(x + VIA_PAD / 2);
        }
        let strip = Rect::new(x0, y0, x1, y0 + RING_WIDTH);
        cell.place(&well_tie(&rules, strip), 0, 0);
        well_y = Some(y0 + RING_WIDTH / 2);
        well_strip = Some(strip);

        // widen the PMOS row's well over the tie
        let row_well = cell.bbox_of(&[Layer::NWell]).ok_or("the PMOS row has no well")?;
        cell.add(
            Layer::NWell,
            row_well.union(&strip.grow(rules.nw_e1, rules.nw_e1)),
        );
    }

    // lay the tracks, with each net's track carried to its trunk
    let mut spans: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    for track in &tracks {
        let (mut x0, mut x1) = (track.x0, track.x1);
        if let Some(&x) = columns.get(&track.net) {
            x0 = x0.min(x - LANDING / 2);
            x1 = x1.max(x + LANDING / 2);
            cell.add(Layer::Via2, Rect::centered(x, track.y, VIA, VIA));
            let span = spans.entry(track.net.clone()).or_insert((track.y, track.y));
            *span = (span.0.min(track.y), span.1.max(track.y));
        }
        let min_length = rules.mn_d_nm2 / TRACK + 5;
        if x1 - x0 < min_length {
            x1 = x0 + min_length;
        }
        cell.add(
            Layer::Metal2,
            Rect::new(x0, track.y - half, x1, track.y + half),
        );
    }
    if let (Some(y), Some(&x)) = (well_y, columns.get(&plan.well_net)) {
        via_stack(&mut cell, x, y);
        let span = spans.entry(plan.well_net.clone()).or_insert((y, y));
        *span = (span.0.min(y), span.1.max(y));
    }

    // cover both rows and the well with one thick gate oxide
    let oxide = cell
        .bbox_of(&[Layer::ThickGateOx, Layer::NWell])
        .ok_or("a cell needs at least one device")?;
    cell.add(Layer::ThickGateOx, oxide);

    // close the substrate ring around everything drawn so far
    let mut inner = oxide.grow(rules.tgo_b, rules.tgo_b);
    if let Some(well) = cell.bbox_of(&[Layer::NWell]) {
        inner = inner.union(&well.grow(rules.nw_f, rules.nw_f));
    }
    if let Some(metal) = cell.bbox_of(&[Layer::Metal1]) {
        inner = inner.union(&metal.grow(220, 220));
    }
    for (net, x) in &columns {
        if let Some(&(y0, y1)) = spans.get(net) {
            inner = inner
                .union(&Rect::new(x - VIA_PAD / 2, y0, x + VIA_PAD / 2, y1).grow(rules.mn_b, rules.mn_b));
        }
    }
    let outer = inner.grow(RING_WIDTH, RING_WIDTH);
    cell.place(&substrate_ring(&rules, outer), 0, 0);
    let ring_y = outer.y0 + RING_WIDTH / 2;
    if let Some(&x) = columns.get(&plan.ring_net) {
        via_stack(&mut cell, x, ring_y);
        let span = spans.entry(plan.ring_net.clone()).or_insert((ring_y, ring_y));
        span.0 = span.0.min(ring_y);
    }

    // draw the trunks
    let mut trunks: BTreeMap<String, Rect> = BTreeMap::new();
    for (net, &x) in &columns {
        let (y0, y1) = spans[net];
        let mut trunk = Rect::new(x - half, y0 - LANDING / 2, x + half, y1 + LANDING / 2);
        let min_length = rules.mn_d_nm2 / TRACK + 5;
        if trunk.height() < min_length {
            trunk.y1 = trunk.y0 + min_length;
        }
        cell.add(Layer::Metal3, trunk);
        trunks.insert(net.clone(), trunk);
    }

    // label each port on the metal that carries it
    for port in &plan.ports {
        let shape = if let Some(trunk) = trunks.get(port) {
            (Layer::Metal3, *trunk)
        } else if let Some(track) = tracks.iter().find(|t| &t.net == port) {
            let drawn = cell
                .shapes
                .iter()
                .find(|(l, r)| *l == Layer::Metal2 && r.y0 == track.y - half && r.x0 <= track.x0 && r.x1 >= track.x1)
                .map(|(_, r)| *r)
                .unwrap();
            (Layer::Metal2, drawn)
        } else if port == &plan.ring_net {
            (
                Layer::Metal1,
                Rect::new(outer.x0, outer.y0, outer.x1, outer.y0 + RING_WIDTH),
            )
        } else if let (true, Some(strip)) = (port == &plan.well_net, well_strip) {
            (Layer::Metal1, strip)
        } else {
            return Err(format!("port {port} of {} reaches no metal", plan.name));
        };
        cell.label(port, shape.0, shape.1);
    }

    // move the origin to the lower left corner
    let corner = cell.bbox().unwrap();
    let (dx, dy) = (-corner.x0, -corner.y0);
    for (_, rect) in cell.shapes.iter_mut() {
        *rect = rect.shift(dx, dy);
    }
    for label in cell.labels.iter_mut() {
        label.rect = label.rect.shift(dx, dy);
    }
    Ok((cell, columns))
}

/// Kit device limits met by every device of a plan, dummies included.
pub fn check_sizes(plan: &Plan, process: Process) -> Result<(), String> {
    for mos in plan
        .nmos
        .iter()
        .chain(plan.pmos.iter())
        .flat_map(|s| s.devices.iter())
    {
        let what = format!("{}.{}", plan.name, mos.name);
        process.check_mos(&what, mos.kind, mos.finger_w(), mos.l)?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn nets(names: &[&str]) -> Vec<String> {
        names.iter().map(|s| s.to_string()).collect()
    }

    fn gap(a: &Rect, b: &Rect) -> i64 {
        let dx = (a.x0.max(b.x0) - a.x1.min(b.x1)).max(0);
        let dy = (a.y0.max(b.y0) - a.y1.min(b.y1)).max(0);
        dx.max(dy)
    }

    #[test]
    fn routing_constants_meet_the_drawn_rules() {
        let rules = Rules::sg13g2();
        assert_eq!(VIA, rules.v1_a);
        assert!(LANDING >= rules.v1_a + 2 * rules.v1_c1);
        assert!(TRACK >= rules.mn_a && TRACK >= VIA + 2 * rules.mn_c);
        assert!(PITCH - TRACK >= rules.mn_b && PITCH - VIA >= rules.v1_b);
        assert!(VIA_PAD * VIA_PAD >= rules.mn_d_nm2);
        assert!(CHAIN_GAP >= rules.act_b);
        assert!((LANDING - VIA) / 2 >= rules.mn_c1);
    }

    #[test]
    fn gate_contact_clears_the_diffusion_strips() {
        let rules = Rules::sg13g2();

        // the shortest 3.3 V gate on the narrowest finger brings the pad closest to the strips
        let length = rules.gat_a4;
        assert!(
            length >= rules.cnt_a + 2 * rules.cnt_d,
            "the contact fits the finger"
        );
        let drawn = chain(&rules, MosKind::P, 300, length, &nets(&["D", "S"]), &nets(&["G"]));
        let finger = drawn.terminals[1].shape;
        let mut cell = Cell::new("gate");
        let pad = gate_contact(&mut cell, &rules, finger);

        let contact = cell.shapes.iter().find(|(l, _)| *l == Layer::Cont).unwrap().1;
        assert_eq!(contact.y0 - drawn.active.y1, rules.cnt_e);
        assert_eq!((contact.x0 - finger.x0, finger.x1 - contact.x1), (120, 120));
        let poly = cell.bbox_of(&[Layer::GatPoly]).unwrap();
        assert_eq!(poly.y1 - contact.y1, rules.cnt_d);
        assert_eq!((pad.width(), pad.height()), (160, 160 + 2 * rules.m1_c1));

        // 110 + 120 across and 140 - 50 above the strips' tops
        for strip in drawn
            .terminals
            .iter()
            .filter(|t| t.kind == TerminalKind::Diffusion)
        {
            assert_eq!(gap(&pad, &strip.shape), 230);
            assert!(gap(&pad, &strip.shape) >= rules.m1_b);
        }
    }

    #[test]
    fn unrouted_gate_pad_alone_meets_m1_d() {
        let rules = Rules::sg13g2();
        let stack = Stack::series(vec![mos(
            "M1",
            MosKind::N,
            &Size {
                w: 1000,
                l: 450,
                fingers: 1,
            },
            ["D", "G", "S", "VSS"],
        )]);
        let mut row = draw_row(&rules, MosKind::N, &[stack]).unwrap();
        let tracks = route_row(&rules, &mut row, &BTreeSet::new(), None);
        assert!(tracks.is_empty(), "no net has a second terminal");
        let pads: Vec<Rect> = row
            .cell
            .shapes
            .iter()
            .filter(|(l, r)| *l == Layer::Metal1 && r.y0 > 1000)
            .map(|(_, r)| *r)
            .collect();

        // 90 000 / 160 = 562.5 nm, so 565 nm on the grid
        let pad = pads.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
        assert_eq!((pad.width(), pad.height()), (160, 565));
    }

    #[test]
    fn cells_place_each_device_as_drawn_alone() {
        let rules = Rules::sg13g2();
        let sizes = [
            (
                MosKind::N,
                Size {
                    w: 2000,
                    l: 450,
                    fingers: 2,
                },
            ),
            (
                MosKind::P,
                Size {
                    w: 600,
                    l: 400,
                    fingers: 1,
                },
            ),
        ];
        let device = |kind: MosKind, size: &Size, bulk: &str| {
            Stack::series(vec![mos("M", kind, size, ["A", "G", "B", bulk])])
        };
        let plan = Plan {
            name: "pair".into(),
            ports: nets(&["A", "B", "G", "VDD", "VSS"]),
            nmos: vec![device(sizes[0].0, &sizes[0].1, "VSS")],
            pmos: vec![device(sizes[1].0, &sizes[1].1, "VDD")],
            ring_net: "VSS".into(),
            well_net: "VDD".into(),
        };
        let cell = draw(&plan, Process::Sg13g2Hv).unwrap();

        // find each device by its active area, the PMOS one mirrored with its row
        for (kind, size) in &sizes {
            let mut alone =
                crate::layout::mos::device(&rules, *kind, size.w / size.fingers as i64, size.l, size.fingers);
            if *kind == MosKind::P {
                for (_, rect) in alone.shapes.iter_mut() {
                    *rect = rect.mirror_y();
                }
            }
            let active = alone.bbox_of(&[Layer::Activ]).unwrap();
            let placed: Vec<Rect> = cell
                .shapes
                .iter()
                .filter(|(l, r)| {
                    *l == Layer::Activ && (r.width(), r.height()) == (active.width(), active.height())
                })
                .map(|(_, r)| *r)
                .collect();
            assert_eq!(placed.len(), 1, "{kind:?}");
            let (dx, dy) = (placed[0].x0 - active.x0, placed[0].y0 - active.y0);
            for (layer, rect) in &alone.shapes {
                let moved = rect.shift(dx, dy);
                assert!(
                    cell.shapes.contains(&(*layer, moved)),
                    "{kind:?}: {layer:?} {moved:?} is not in the cell"
                );
            }
        }
    }
}
