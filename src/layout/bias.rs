// Beta-multiplier bias cell

use super::geom::{Cell, Rect};
use super::place::{self, unfold, Plan, Stack, LANDING, TRACK, VIA};
use super::rbias::normalise;
use super::ring::{substrate_ring, RING_WIDTH};
use super::rppd::folded;
use super::Drawn;
use crate::netlist::{self as netlist, Circuit, Mos, Resistor};
use crate::pdk::{Layer, Process, Rules};
use crate::size::bias::{cascode_device, output_device, Sizing};
use crate::spec::Spec;

/// Ports of the cell, outputs first.
pub const PORTS: [&str; 8] = ["IBN1", "IBP1", "IBN2", "IBP2", "IVR", "IVX", "VDD", "VSS"];

/// The multiplier's node on the resistor, brought to a track of its own.
const RESISTOR_NODE: &str = "NR";

/// Room between the resistor's implant and its substrate ring, above pSD.b and Sal.d.
const RING_CLEAR: i64 = 600;

/// Space between the transistors' ring and the resistor's ring beside it.
const RING_GAP: i64 = 1000;

/// Metal2 pad under a Via2 on a Via1.
const VIA_PAD: i64 = 380;

fn device(sizing: &Sizing, name: &str, nets: [&str; 4]) -> Result<Mos, String> {
    let sized = sizing.device(name)?;
    Ok(place::sized(name, sized.kind, sized.w_um, sized.l_um, sized.fingers, nets))
}

/// A diode and its output in one strip, the output's fingers split on both sides of the
/// diode's, where their diffusions allow it; else side by side.
fn centred(diode: Mos, output: Mos) -> Vec<Stack> {
    let (d, o) = (diode.fingers as usize, output.fingers as usize);
    if diode.finger_w() == output.finger_w() && diode.l == output.l {
        for left in [o / 2, o.div_ceil(2)] {
            let order = [vec![1; left], vec![0; d], vec![1; o - left]].concat();
            let stack = Stack::interleaved(vec![diode.clone(), output.clone()], order);
            if unfold(&stack).is_ok() {
                return vec![stack];
            }
        }
    }
    vec![Stack::series(vec![diode]), Stack::series(vec![output])]
}

/// The transistors of the cell. The resistor node NR is a port of the plan only, so that it
/// gets a track that the resistor can be wired to.
pub fn plan(sizing: &Sizing) -> Result<Plan, String> {
    let d = |name: &str, nets: [&str; 4]| device(sizing, name, nets);
    let out =
        |port: &str, gate: &str, rail: &str| device(sizing, &output_device(port), [port, gate, rail, rail]);
    let sink = |port: &str| {
        let inner = format!("K{port}");
        Ok::<_, String>((
            device(sizing, &output_device(port), [&inner, "NB", "VSS", "VSS"])?,
            device(sizing, &cascode_device(port), [port, "VC", &inner, "VSS"])?,
        ))
    };

    let (ibp1, cascode1) = sink("IBP1")?;
    let (ibp2, cascode2) = sink("IBP2")?;
    let mut nmos = centred(d("MN1", ["NB", "NB", "VSS", "VSS"])?, ibp1);
    nmos.push(Stack::series(vec![d("MN2", ["PB", "NB", RESISTOR_NODE, "VSS"])?]));
    nmos.push(Stack::series(vec![cascode1]));
    nmos.push(Stack::series(vec![ibp2]));
    nmos.push(Stack::series(vec![cascode2]));
    nmos.push(Stack::series(vec![
        d("MCA", ["VC", "VC", "VM", "VSS"])?,
        d("MCB", ["VM", "VM", "VSS", "VSS"])?,
    ]));
    nmos.push(Stack::series(vec![d("MS1", ["PB", "X", "NB", "VSS"])?]));
    nmos.push(Stack::series(vec![d("MS3", ["X", "NB", "VSS", "VSS"])?]));

    let mut pmos = centred(d("MP1", ["PB", "PB", "VDD", "VDD"])?, out("IBN1", "PB", "VDD")?);
    pmos.push(Stack::series(vec![d("MP2", ["NB", "PB", "VDD", "VDD"])?]));
    pmos.push(Stack::series(vec![d("MCP", ["VC", "PB", "VDD", "VDD"])?]));
    for port in ["IBN2", "IVR", "IVX"] {
        pmos.push(Stack::series(vec![out(port, "PB", "VDD")?]));
    }
    pmos.push(Stack::series(vec![d("MC", ["VDD", "X", "VDD", "VDD"])?]));

    let mut ports: Vec<String> = PORTS.map(String::from).to_vec();
    ports.push(RESISTOR_NODE.into());
    Ok(Plan {
        name: "bias".into(),
        ports,
        nmos,
        pmos,
        ring_net: "VSS".into(),
        well_net: "VDD".into(),
    })
}

/// Via stack from Metal1 to Metal3 at one point, with its Metal3 landing.
fn via_stack(cell: &mut Cell, rules: &Rules, x: i64, y: i64) {
    cell.add(Layer::Metal1, Rect::centered(x, y, LANDING, LANDING));
    cell.add(Layer::Via1, Rect::centered(x, y, VIA, VIA));
    cell.add(Layer::Metal2, Rect::centered(x, y, VIA_PAD, VIA_PAD));
    cell.add(Layer::Via2, Rect::centered(x, y, VIA, VIA));
    let side = (rules.mn_d_nm2 as f64).sqrt().ceil() as i64 / 10 * 10 + 10;
    cell.add(
        Layer::Metal3,
        Rect::centered(x, y, side.max(LANDING), side.max(LANDING)),
    );
}

/// Join a net's Metal2 track at `from` (the track's own via landing) to a Metal1 pad at `to`
/// with a Metal3 wire, first along x, then along y. The wire must come near no other Metal3.
pub fn route_to_metal1(
    cell: &mut Cell,
    rules: &Rules,
    from: (i64, i64),
    to: (i64, i64),
) -> Result<(), String> {
    let half = TRACK / 2;
    let reach = LANDING / 2;
    let across = Rect::new(
        from.0.min(to.0) - reach,
        from.1 - half,
        from.0.max(to.0) + reach,
        from.1 + half,
    );
    let along = Rect::new(
        to.0 - half,
        from.1.min(to.1) - reach,
        to.0 + half,
        from.1.max(to.1) + reach,
    );
    for wire in [across, along] {
        let near = cell
            .shapes
            .iter()
            .any(|(layer, rect)| *layer == Layer::Metal3 && gap(rect, &wire) < rules.mn_b);
        if near {
            return Err(format!(
                "the Metal3 wire from {from:?} to {to:?} comes within {} nm of other Metal3",
                rules.mn_b
            ));
        }
    }
    cell.add(Layer::Via2, Rect::centered(from.0, from.1, VIA, VIA));
    cell.add(Layer::Metal3, across);
    cell.add(Layer::Metal3, along);
    via_stack(cell, rules, to.0, to.1);
    Ok(())
}

fn gap(a: &Rect, b: &Rect) -> i64 {
    let dx = (a.x0.max(b.x0) - a.x1.min(b.x1)).max(0);
    let dy = (a.y0.max(b.y0) - a.y1.min(b.y1)).max(0);
    dx.max(dy)
}

/// The resistor in a ring of its own, mirrored so that its first head is on top. Returns the
/// block, the first head and the last head, whose end is joined to the ring.
fn resistor_block(rules: &Rules, width: i64, length: i64, segments: usize) -> (Cell, Rect) {
    let mut block = Cell::new("resistor");
    let (resistor, start, end) = folded(rules, width, length, segments);
    block.place(&resistor, 0, 0);
    for (_, rect) in block.shapes.iter_mut() {
        *rect = rect.mirror_y();
    }
    let (start, end) = (start.mirror_y(), end.mirror_y());
    let body = block.bbox().unwrap();
    let outer = body.grow(RING_CLEAR + RING_WIDTH, RING_CLEAR + RING_WIDTH);
    block.place(&substrate_ring(rules, outer), 0, 0);

    // tie the last head to the nearer side of the ring
    let (_, centre) = body.center();
    let strap = if end.center().1 > centre {
        Rect::new(end.x0, end.y0, end.x1, outer.y1)
    } else {
        Rect::new(end.x0, outer.y0, end.x1, end.y1)
    };
    block.add(Layer::Metal1, strap);
    (block, start)
}

/// Schematic and layout of the bias cell.
pub fn draw(sizing: &Sizing, process: Process) -> Result<Drawn, String> {
    let rules = process.rules();
    let plan = plan(sizing)?;
    place::check_sizes(&plan, process)?;
    let mut cell = place::draw(&plan, process)?;
    let ring = cell
        .bbox_of(&[Layer::Metal1])
        .ok_or("bias: the transistors have no Metal1")?;

    // find NR's track by its label, then drop the label, which is no port of the cell
    let index = cell
        .labels
        .iter()
        .position(|l| l.net == RESISTOR_NODE)
        .ok_or("bias: the resistor node has no track")?;
    let track = cell.labels.remove(index).rect;
    let landing = (track.x0 + LANDING / 2, track.center().1);

    // the resistor left of the transistors' ring, bottoms level, wired to NR's landing
    let resistor = &sizing.resistor;
    let width = (resistor.w_um * 1000.0).round() as i64;
    let length = (resistor.segment_l_um * 1000.0).round() as i64;
    let segments = resistor.segments as usize;
    let (block, start) = resistor_block(&rules, width, length, segments);
    let block_ring = block.bbox_of(&[Layer::Metal1]).unwrap();
    let dx = ring.x0 - RING_GAP - block_ring.x1;
    let dy = ring.y0 - block_ring.y0;
    cell.place(&block, dx, dy);
    let head = start.center();
    route_to_metal1(&mut cell, &rules, landing, (head.0 + dx, head.1 + dy))?;

    // join the two rings in Metal1 at both ends of their common height
    let placed = block_ring.shift(dx, dy);
    let (y0, y1) = (placed.y0.max(ring.y0), placed.y1.min(ring.y1));
    for y in [y0, y1 - RING_WIDTH] {
        cell.add(
            Layer::Metal1,
            Rect::new(placed.x1 - RING_WIDTH, y, ring.x0 + RING_WIDTH, y + RING_WIDTH),
        );
    }
    normalise(&mut cell);

    let mut circuit = plan.circuit();
    circuit.ports = PORTS.map(String::from).to_vec();
    let node = |index: usize| match index {
        0 => RESISTOR_NODE.to_string(),
        i if i == segments => "VSS".to_string(),
        i => format!("R{i}"),
    };
    circuit.resistors = (0..segments)
        .map(|i| Resistor {
            name: format!("R{}", i + 1),
            w: width,
            l: length,
            plus: node(i),
            minus: node(i + 1),
            bulk: "VSS".into(),
        })
        .collect();
    Ok(Drawn {
        circuit,
        cell,
        power: Some("VDD".into()),
        ground: Some("VSS".into()),
    })
}

/// What the bias benches read from the sizing: ota1's tail and I_L mirrors and the two start-up
/// switches as subcircuits of their own, and the design value of every output.
pub fn bench_values(
    spec: &Spec,
    otas: &[crate::size::ota::Sizing],
    sizing: &Sizing,
) -> Result<String, String> {
    let ota1 = otas
        .iter()
        .find(|s| s.cell == "ota1")
        .ok_or("bias: the sizing holds no ota1 to take the mirrors from")?;
    let drawn = super::ota::plan(ota1)?.circuit();
    let mirrors = ["MBN", "M0", "MBP", "ML3"]
        .iter()
        .map(|name| {
            drawn
                .devices
                .iter()
                .find(|d| d.name == *name)
                .cloned()
                .ok_or(format!("bias: ota1 has no {name}"))
        })
        .collect::<Result<Vec<_>, _>>()?;
    let copies = Circuit {
        name: "ota1_mirrors".into(),
        ports: ["IBN", "IBP", "TAIL", "N3", "VDD", "VSS"]
            .map(String::from)
            .to_vec(),
        devices: mirrors,
        ..Default::default()
    };

    let mut text = String::from(
        "* bias outputs as designed, ota1's mirrors and the start-up switches, written by skold build\n",
    );
    let bias = &spec.bias;
    text.push_str(&format!(
        ".csparam alpha_design={:e} ratio_design={:e}\n",
        spec.ota1.alpha,
        bias.ibp1_ua / bias.ibn1_ua
    ));
    for (port, current, _) in bias.outputs() {
        text.push_str(&format!(
            ".csparam {}_design_ua={current:e}\n",
            port.to_lowercase()
        ));
    }
    text.push_str(&netlist::spice(&copies, spec.process, "the ota1 sizing"));
    for name in ["MS1", "MS3"] {
        let switch = device(sizing, name, ["D", "G", "S", "B"])?;
        let replica = Circuit {
            name: format!("bias_{}", name.to_lowercase()),
            ports: ["D", "G", "S", "B"].map(String::from).to_vec(),
            devices: vec![switch],
            ..Default::default()
        };
        text.push_str(&netlist::spice(&replica, spec.process, "the bias sizing"));
    }
    Ok(text)
}
