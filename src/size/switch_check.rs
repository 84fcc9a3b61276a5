// Sized switches against ngspice

use super::switches::{node_leakage, samples, supplies, Circuit, Leak, Sized, Switches, Tables, SETTLING_CORNER};
use crate::sim::{models, read_data, Data, Job, Runner, CONTROL};
use crate::spec::{Corner, Spec, Switch, SwitchKind};
use crate::tables::leakage;
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

/// Drop across a switch while its on-resistance is measured, in V.
pub const DROP: f64 = 0.01;

/// A dc sweep over the samples of a level range: start, stop, step and the point count.
fn sweep([low, high]: [f64; 2]) -> (f64, f64, f64, usize) {
    let points = samples([low, high]);
    let step = if points.len() > 1 { points[1] - points[0] } else { 1.0 };
    (low, high, step, points.len())
}

/// The ports of a switch's cell: nodes a and b, the gate lines with the switch on or off, and
/// the supplies. A rail node of a plate driver is its supply port.
fn instance(switch: &Switch, cell_kind: &str, cell: &str, on: bool) -> String {
    let (high, low) = if on { ("vdd", "0") } else { ("0", "vdd") };
    let ports = match (switch.kind, cell_kind) {
        (SwitchKind::Tgate, _) => format!("a b {high} {low} vdd 0"),
        (SwitchKind::Tswitch, _) => format!("b a {high} {low} vdd 0"),
        (SwitchKind::Pmos, "driver") => format!("a {low} 0 vdd 0"),
        (SwitchKind::Nmos, "driver") => format!("a vdd {high} vdd 0"),
        (SwitchKind::Nmos, _) => format!("a b {high} 0"),
        (SwitchKind::Pmos, _) => format!("a b {low} vdd 0"),
    };
    format!("Xdut {ports} {cell}")
}

/// Whether node b is a supply port of the cell rather than a node of its own.
fn on_rail(cell_kind: &str) -> bool {
    cell_kind == "driver"
}

/// Current out of each node over the off levels, at ff and 85 C.
pub fn leak_job(switch: &Switch, sized: &Sized, cell_kind: &str, circuit: &Circuit, netlist: &str) -> Job {
    let corner = leakage::corner();
    let [a, b] = switch.off.map(|level| sweep(circuit.level(level)));
    let mut deck = String::new();
    writeln!(
        deck,
        "* leakage of {} out of {} at {} V, {} at {} C",
        switch.name,
        switch.leak.join(" and "),
        circuit.vdd,
        corner.process,
        corner.temp
    )
    .unwrap();
    deck.push_str(&models(&corner));
    deck.push_str(netlist);
    writeln!(deck, "VDD vdd 0 {}\nVA a 0 {}\nVB b 0 {}", circuit.vdd, a.0, b.0).unwrap();
    writeln!(deck, "{}", instance(switch, cell_kind, &sized.cell, false)).unwrap();
    deck.push_str(CONTROL);
    writeln!(deck, "dc VA {} {} {} VB {} {} {}", a.0, a.1, a.2, b.0, b.1, b.2).unwrap();
    writeln!(deck, "wrdata leak.txt v(a) v(b) i(va) i(vb)").unwrap();
    writeln!(deck, ".endc\n.end").unwrap();
    Job {
        name: format!("check-switches/{}/leak_{}mv", switch.name, (circuit.vdd * 1000.0).round()),
        deck,
        outputs: vec!["leak.txt".into()],
    }
}

/// The worst leakage of a simulated sweep, weighed as the sizing weighs it, and the least ratio
/// of the sizing's bound to ngspice over every point of the sweep.
pub fn read_leak(
    switch: &Switch,
    sized: &Sized,
    cell_kind: &str,
    tables: &Tables,
    circuit: &Circuit,
    data: &Data,
    expected: usize,
) -> Result<(Leak, f64), String> {
    if data.rows.len() != expected {
        return Err(format!("{}: {} leakage points where the sweep has {expected}", switch.name, data.rows.len()));
    }
    let (va, vb, ia, ib) = (data.column("v(a)")?, data.column("v(b)")?, data.column("i(va)")?, data.column("i(vb)")?);
    let mut worst: Option<Leak> = None;
    let mut least = f64::INFINITY;
    for row in 0..data.rows.len() {
        let (mut pa, mut x, mut bound) = (0.0, 0.0, 0.0);
        for node in &switch.leak {
            if *node == switch.nodes[1] && on_rail(cell_kind) {
                return Err(format!("{}: {node} is a supply of its cell", switch.name));
            }
            let current = if *node == switch.nodes[0] { ia[row] } else { ib[row] };
            pa += current.abs() * 1e12;
            x += current.abs() * circuit.leak_time() * circuit.worth(node);
            let levels = [va[row], vb[row]];
            bound += node_leakage(switch, &sized.devices, tables, node, levels, circuit.vdd)? * 1e12;
        }
        least = least.min(bound / pa);
        if worst.as_ref().map_or(true, |w| x > w.x) {
            worst = Some(Leak { vdd: circuit.vdd, pa, x, levels: [va[row], vb[row]] });
        }
    }
    Ok((worst.ok_or(format!("{}: no leakage point", switch.name))?, least))
}

/// On-resistance over the levels the switch settles to, at the settling corner: node a at the
/// level and node b DROP above it, or a driver's plate DROP inside its rail.
pub fn on_job(switch: &Switch, sized: &Sized, cell_kind: &str, corner: &Corner, circuit: &Circuit, netlist: &str) -> Job {
    let mut deck = String::new();
    writeln!(
        deck,
        "* on-resistance of {}, {} at {} C and {} V",
        switch.name, corner.process, corner.temp, corner.vdd
    )
    .unwrap();
    deck.push_str(&models(corner));
    deck.push_str(netlist);
    writeln!(deck, "VDD vdd 0 {}", corner.vdd).unwrap();
    let (start, stop, step, _) = if on_rail(cell_kind) {
        let level = if switch.kind == SwitchKind::Pmos { corner.vdd - DROP } else { DROP };
        (level, level, 1.0, 1)
    } else {
        sweep(circuit.level(switch.step[1]))
    };
    writeln!(deck, "VA a 0 {start}\nVB b a {DROP}").unwrap();
    writeln!(deck, "{}", instance(switch, cell_kind, &sized.cell, true)).unwrap();
    deck.push_str(CONTROL);
    writeln!(deck, "dc VA {start} {stop} {step}").unwrap();
    writeln!(deck, "wrdata on.txt v(a) i(va) i(vb)").unwrap();
    writeln!(deck, ".endc\n.end").unwrap();
    Job {
        name: format!("check-switches/{}/on", switch.name),
        deck,
        outputs: vec!["on.txt".into()],
    }
}

/// The largest simulated on-resistance, in ohm.
pub fn read_on(switch: &Switch, cell_kind: &str, data: &Data, expected: usize) -> Result<f64, String> {
    if data.rows.len() != expected {
        return Err(format!("{}: {} on points where the sweep has {expected}", switch.name, data.rows.len()));
    }
    let current = data.column(if on_rail(cell_kind) { "i(va)" } else { "i(vb)" })?;
    let worst = current.iter().map(|i| DROP / i.abs()).fold(0.0, f64::max);
    if !(worst.is_finite() && worst > 0.0) {
        return Err(format!("{}: the switch does not conduct in ngspice", switch.name));
    }
    Ok(worst)
}

/// What ngspice gives for one switch: its largest on-resistance and its worst leakage at each
/// supply.
#[derive(Clone, Debug)]
pub struct Measured {
    pub name: String,
    pub r_on: f64,
    pub leakage: Vec<Leak>,
    /// least ratio of the sizing's leakage bound to ngspice over the sweep, at each supply
    pub bound_ratio: Vec<f64>,
}

/// Simulate every sized switch: its on-resistance at the settling corner, and the leakage of
/// each counting switch at the least and the greatest supply.
pub fn run(
    runner: &Runner,
    spec: &Spec,
    caps: &super::caps::Caps,
    sized: &Switches,
    tables: &Tables,
    netlists: &Path,
) -> Result<Vec<Measured>, String> {
    let corner = crate::spec::corners()
        .into_iter()
        .find(|c| c.name == SETTLING_CORNER)
        .ok_or(format!("the locked limits have no {SETTLING_CORNER}"))?;
    let settle = Circuit::new(spec, caps, corner.vdd)?;
    let circuits = supplies()
        .iter()
        .map(|vdd| Circuit::new(spec, caps, *vdd))
        .collect::<Result<Vec<_>, _>>()?;
    let mut texts: BTreeMap<String, String> = BTreeMap::new();
    for cell in &sized.cells {
        let path = netlists.join(format!("{}.spice", cell.name));
        let text = std::fs::read_to_string(&path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
        texts.insert(cell.name.clone(), text);
    }

    let mut jobs = Vec::new();
    let mut keys = Vec::new();
    for switch in &spec.switches {
        let one = sized
            .switches
            .iter()
            .find(|s| s.name == switch.name)
            .ok_or(format!("switch {} is not sized", switch.name))?;
        let kind = &sized
            .cells
            .iter()
            .find(|c| c.name == one.cell)
            .ok_or(format!("cell {} is not sized", one.cell))?
            .kind;
        let netlist = &texts[&one.cell];
        let points = if on_rail(kind) { 1 } else { sweep(settle.level(switch.step[1])).3 };
        jobs.push(on_job(switch, one, kind, &corner, &settle, netlist));
        keys.push((switch, one, kind.clone(), None, points));
        if !switch.leak.is_empty() {
            for circuit in &circuits {
                let [a, b] = switch.off.map(|level| sweep(circuit.level(level)).3);
                jobs.push(leak_job(switch, one, kind, circuit, netlist));
                keys.push((switch, one, kind.clone(), Some(circuit), a * b));
            }
        }
    }
    let folders = runner.run_all(jobs, "check-switches")?;

    let mut results: Vec<Measured> = Vec::new();
    for ((switch, one, kind, circuit, points), folder) in keys.into_iter().zip(folders) {
        if results.last().map_or(true, |r| r.name != switch.name) {
            results.push(Measured {
                name: switch.name.clone(),
                r_on: f64::NAN,
                leakage: Vec::new(),
                bound_ratio: Vec::new(),
            });
        }
        let result = results.last_mut().unwrap();
        match circuit {
            None => result.r_on = read_on(switch, &kind, &read_data(&folder.join("on.txt"))?, points)?,
            Some(circuit) => {
                let data = read_data(&folder.join("leak.txt"))?;
                let (worst, ratio) = read_leak(switch, one, &kind, tables, circuit, &data, points)?;
                result.leakage.push(worst);
                result.bound_ratio.push(ratio);
            }
        }
    }
    Ok(results)
}

/// Agreement that the on tables keep with ngspice's on-resistance of the drawn switch: at most
/// 10 % under it, and at most 25 % over it, because the tables' 1 um devices conduct a little
/// less per um than the kit's narrowest (d2_hi, 0.3 um, is 11 % over).
pub const R_UNDER: f64 = 0.10;
pub const R_OVER: f64 = 0.25;

/// Least ratio of the sizing's leakage bound to ngspice's leakage at any point of the sweep.
pub const BOUND_RATIO: f64 = 0.9;

fn pair(values: [f64; 2], digits: usize) -> String {
    let [a, b] = values.map(|v| {
        let text = format!("{v:.digits$}");
        let text = if text.trim_start_matches('-').chars().all(|c| c == '0' || c == '.') {
            text.trim_start_matches('-').to_string()
        } else {
            text
        };
        text.replace('-', "−")
    });
    if a == b {
        a
    } else {
        format!("{a} to {b}")
    }
}

fn device(d: Option<super::switches::Device>) -> String {
    d.map_or("".to_string(), |d| {
        let fingers = if d.fingers > 1 { format!(" ({} fingers)", d.fingers) } else { String::new() };
        format!("{}/{}{fingers}", d.w_um, d.l_um)
    })
}

fn settling_vdd() -> Result<f64, String> {
    crate::spec::corners()
        .into_iter()
        .find(|c| c.name == SETTLING_CORNER)
        .map(|c| c.vdd)
        .ok_or(format!("the locked limits have no {SETTLING_CORNER}"))
}

/// The user guide of the switches, with the sizing's figures and ngspice's.
pub fn report(spec: &Spec, caps: &super::caps::Caps, sized: &Switches, measured: &[Measured]) -> Result<String, String> {
    let [low, high] = supplies();
    let circuits = [Circuit::new(spec, caps, low)?, Circuit::new(spec, caps, high)?];
    let mut t = String::new();
    let limit = super::switches::offset_limit(spec)?;
    let count = |kind: SwitchKind| spec.switches.iter().filter(|s| s.kind == kind).count();
    writeln!(
        t,
        "# Switches\n\n\
         The integrators hold {} switches: {} tswitch, {} transmission gates and {} single devices. Each is a \
         `[[switch]]` entry of the spec, with its kind, its two nodes, the phase that turns it on, the levels \
         of its nodes while it is off, the step it settles while it is on, its load, and the cell that draws \
         it. `skold size` sizes every switch from the leakage and on tables that `skold tables` sweeps, and \
         `skold build` draws one cell for each cell name, from the widest and longest devices of the switches \
         that share it.\n\n\
         `make check-switches` (`skold check-switches`) simulates the committed netlists of the drawn cells in \
         ngspice and writes this page into build/doc/, and `make reports` copies it here. signoff compares \
         the copy with each fresh build. Every figure in a column marked *size* comes from `skold size`, and \
         every figure marked *ngspice* from `skold check-switches`. The check fails on a switch whose \
         ngspice on-resistance or leakage breaks its limit, whose on-resistance from the tables lies more \
         than {:.0} % under or {:.0} % over ngspice's, or whose leakage bound lies under {:.0} % of ngspice's \
         at any point, unless signoff/pending lists it as `skold:miss:switch_NAME`.\n",
        spec.switches.len(),
        count(SwitchKind::Tswitch),
        count(SwitchKind::Tgate),
        count(SwitchKind::Nmos) + count(SwitchKind::Pmos),
        100.0 * R_UNDER,
        100.0 * R_OVER,
        100.0 * BOUND_RATIO
    )
    .unwrap();

    // levels
    writeln!(
        t,
        "## Levels\n\n\
         The levels of a node are named. A range is tried every {} V or closer, and the sizing takes the \
         worst point. VCMX is ota1's common mode. VCMR spans the two-diode stand-ins of the crossing study. \
         v1 and v2 swing about VCMX by the largest |u1| and |u2| of the ideal loop that the capacitor sizing \
         found, {:.3} a1 VDD/2 and {:.3} a1 c2 VDD/2. DMID moves by (VDD/2) ΣC (FS + 1)/(ΣC + C_p,mid + C_cds) \
         while it floats in phase B.\n\n\
         | Level | {low:.1} V | {high:.1} V |\n|---|---|---|",
        super::switches::LEVEL_STEP,
        caps.swing1,
        caps.swing2
    )
    .unwrap();
    for level in crate::spec::Level::NAMES {
        let named = crate::spec::Level::from_name(level).unwrap();
        let [a, b] = circuits.each_ref().map(|c| pair(c.level(named), 3));
        writeln!(t, "| {level} | {a} V | {b} V |").unwrap();
    }

    // rules
    let counting = &sized.counting;
    writeln!(
        t,
        "\n## Length\n\n\
         The offset row allows {limit:.0e} in x, and leakage may take {:.0} % of it, {:.2e}. The share is divided \
         equally among the {} switches with a counting node ({}), so each may leave {:.3e} in x. A charge q on \
         DMID is worth 2q/(VDD ΣC) in x, and on S or P 2q/(VDD ΣC g), with g = C_cds/(ΣC + C_p,mid + C_cds) = \
         {:.3}. Leakage counts for half a cycle ({:.3} µs), on DMID and S in phase B and on P in phase A.\n\n\
         Each terminal on a counting node is taken at its device's drain current, from the leakage table at \
         ff and 85 °C at the device's own off-state VGS, VDS and VSB, with the gate at its off rail and the \
         half-size dummies on. The drain current bounds either end of an off device, because at the higher \
         end the channel, the junction and gate-induced drain leakage all flow one way, and the lower end's \
         junction sees less reverse bias. The worst point over the off levels is taken at {low:.1} V and at \
         {high:.1} V, and the length is the shortest of the table (the kit's least, 0.6, 0.8, 1, 1.5, 2, 3 or \
         5 µm) whose worse supply keeps the switch within its part. Where gate-induced drain leakage and \
         the junctions outweigh the channel, a longer device leaks no less, so the least length is kept.\n",
        100.0 * spec.switching.leakage_share,
        sized.share_x,
        counting.len(),
        counting.join(", "),
        sized.part_x,
        circuits[0].g(),
        circuits[0].leak_time() * 1e6
    )
    .unwrap();
    writeln!(
        t,
        "## Width\n\n\
         The on-resistance is taken from the on table at {SETTLING_CORNER}, over the levels the switch settles \
         to, with the gates at the corner's {:.1} V. The RC of the switch and its load must settle the largest \
         step to {} µV within its phase less the {} ns non-overlap ({:.3} µs), and switches that charge one \
         capacitor in series share that time constant. A switch inside ota1's loop also keeps the pole of its \
         on-resistance and its load at least {} times above the loop's unity-gain frequency, gm1/(2π C_cds) in \
         phase A and β gm1/(2π (C_s2 + C_int1 (1 − β))) in phase B, with gm1 of ota1's input pair at \
         {SETTLING_CORNER} from its sizing. Widths are sized for {:.0} % of the lower limit, in steps of {} nm, \
         at least twice the kit's least width under a tgate's half-size dummies and at least the width whose \
         dummy keeps the kit's least width under a tswitch's, and a tgate takes the least sum of nmos and pmos \
         width.\n",
        settling_vdd()?,
        spec.switching.settle_uv,
        spec.switching.nonoverlap_ns,
        circuits[0].window() * 1e6,
        spec.switching.loop_pole_ratio,
        100.0 * super::switches::R_MARGIN,
        super::switches::WIDTH_STEP
    )
    .unwrap();

    // switch list
    writeln!(
        t,
        "## Switch list\n\n\
         Sizes are W/L in µm. A tswitch's nmos are its two series devices and its pmos the pull-up of their \
         middle node. VGS and VDS are the off-state ranges at {high:.1} V in the nmos sense, so a negative VGS is \
         off for either kind. For a tswitch they are those of the series device on DMID, whose other end the \
         pull-up holds at VDD.\n\n\
         | Switch | Nodes | On | Cell | nmos | pmos | Off VGS (V) | Off VDS (V) |\n\
         |---|---|---|---|---|---|---|---|"
    )
    .unwrap();
    for switch in &spec.switches {
        let one = sized.switches.iter().find(|s| s.name == switch.name).ok_or(format!("{} is not sized", switch.name))?;
        let ranges = super::switches::off_ranges(switch, &circuits[1]);
        let show = |pick: fn(&(crate::pdk::MosKind, [f64; 2], [f64; 2])) -> [f64; 2]| {
            ranges
                .iter()
                .map(|r| format!("{} {}", &r.0.name()[..1], pair(pick(r), 2)))
                .collect::<Vec<_>>()
                .join(", ")
        };
        writeln!(
            t,
            "| {} | {}, {} | {} | {} | {} | {} | {} | {} |",
            switch.name,
            switch.nodes[0],
            switch.nodes[1],
            switch.on.name(),
            one.cell,
            device(one.devices.nmos),
            device(one.devices.pmos),
            show(|r| r.1),
            show(|r| r.2)
        )
        .unwrap();
    }

    // figures
    writeln!(
        t,
        "\n## Leakage and settling\n\n\
         Leakage is the worst current out of the counting nodes at ff and 85 °C, at {low:.1} V / {high:.1} V, and \
         its error in x is ngspice's at the worse supply. The sizing's figure is a bound, so it lies above \
         ngspice's where a source end of a device faces the node. R_on is the largest over the levels the switch \
         settles to at {SETTLING_CORNER}, and τ is the sizing's R_on times the load.\n\n\
         | Switch | Leakage, size (pA) | Leakage, ngspice (pA) | Error in x, ngspice | R_on, size (Ω) | \
         R_on, ngspice (Ω) | Limit (Ω) | Load (pF) | τ, size (ns) |\n\
         |---|---|---|---|---|---|---|---|---|"
    )
    .unwrap();
    for switch in &spec.switches {
        let one = sized.switches.iter().find(|s| s.name == switch.name).ok_or(format!("{} is not sized", switch.name))?;
        let got = measured.iter().find(|m| m.name == switch.name).ok_or(format!("{} was not simulated", switch.name))?;
        let leak = |leaks: &[Leak]| {
            if leaks.is_empty() {
                "not counted".to_string()
            } else {
                leaks.iter().map(|l| format!("{:.3}", l.pa)).collect::<Vec<_>>().join(" / ")
            }
        };
        let x = got.leakage.iter().map(|l| l.x).fold(f64::NAN, f64::max);
        writeln!(
            t,
            "| {} | {} | {} | {} | {:.0} | {:.0} | {:.0} | {:.3} | {:.1} |",
            switch.name,
            leak(&one.leakage),
            leak(&got.leakage),
            if x.is_nan() { "".to_string() } else { format!("{x:.2e}") },
            one.r_on,
            got.r_on,
            one.settling.r_max(),
            one.settling.load_pf,
            one.tau_ns
        )
        .unwrap();
    }

    // cells
    writeln!(
        t,
        "\n## Cells\n\n\
         A tgate cell has ports A, B, EN, ENB, VDD and VSS, with its dummies on B. The tswitch has DMID, VCMR, \
         A, AB, VDD and VSS, with its dummy on DMID. The plate driver has OUT, UPB (low ties OUT to VDD), DOWN \
         (high ties OUT to VSS), VDD and VSS.\n\n\
         | Cell | Kind | Switches | nmos (µm) | pmos (µm) | Dummy (µm) |\n|---|---|---|---|---|---|"
    )
    .unwrap();
    for cell in &sized.cells {
        let dummy = match cell.kind.as_str() {
            "tgate" => "half of each".to_string(),
            "tswitch" => device(cell.devices.dummy),
            _ => String::new(),
        };
        writeln!(
            t,
            "| {} | {} | {} | {} | {} | {} |",
            cell.name,
            cell.kind,
            cell.switches.join(", "),
            device(cell.devices.nmos),
            device(cell.devices.pmos),
            dummy
        )
        .unwrap();
    }

    // tswitch benches
    writeln!(
        t,
        "\n## Charge injection and reset of the tswitch\n\n\
         When A_d falls, the tswitch leaves charge on the floating DMID, worth 2q/(VDD ΣC) in x. The signoff \
         bench `tswitch_inj` holds it within ±0.04 %FS, 40 % of the offset row, on the extracted cell at every \
         corner and at VCMR of 1.2, 1.5 and 1.75 V, and signoff's spec table gives its figures. The tswitch \
         study of issue 10 runs the same bench at the four crossings, over \
         widths and dummy ratios, and the reset of DMID at ss and 3.0 V, which sets the highest VCMR that \
         the vcm cell may give."
    )
    .unwrap();
    for one in &sized.switches {
        let Some(rule) = &one.dummy else { continue };
        writeln!(
            t,
            "\nA tswitch leaves nearly all of MN1's channel on DMID, because T hands its part back through MN1, so \
             its dummy is wider than half. The dummy of {} is {} of MN1's width ({} µm), the `dummy_ratio` of its \
             switch entry, which the tswitch dummy study takes as the ratio with the least worst charge of the \
             extracted cell over the corners, the crossings and VCMR. The cell keeps DMID's wiring clear of T, \
             whose rise to VDD at the turn-off would otherwise add its own charge.",
            one.name, rule.ratio, rule.w_um
        )
        .unwrap();
    }

    Ok(t)
}

/// What misses in one switch, empty when nothing does.
pub fn misses(one: &Sized, got: &Measured, part: f64) -> Vec<String> {
    let mut found = Vec::new();
    let limit = one.settling.r_max();
    if !(got.r_on.is_finite() && got.r_on <= limit) {
        found.push(format!("R_on {:.0} ohm in ngspice, above its limit {limit:.0} ohm", got.r_on));
    }
    let error = one.r_on / got.r_on - 1.0;
    if !(error >= -R_UNDER && error <= R_OVER) {
        found.push(format!(
            "R_on {:.0} ohm from the on tables, {:+.1} % off ngspice's {:.0} ohm",
            one.r_on,
            100.0 * error,
            got.r_on
        ));
    }
    if got.leakage.len() != one.leakage.len() || got.bound_ratio.len() != one.leakage.len() {
        found.push("leakage not simulated at every supply".into());
    }
    for (leak, ratio) in got.leakage.iter().zip(&got.bound_ratio) {
        if !(leak.x <= part) {
            found.push(format!("{:.2e} in x from ngspice's leakage at {} V, above its part {part:.2e}", leak.x, leak.vdd));
        }
        if !(*ratio >= BOUND_RATIO) {
            found.push(format!("the sizing's leakage bound at {} V lies at {ratio:.3} of ngspice at one point", leak.vdd));
        }
    }
    found
}

/// Row of the pending list that names a switch's miss.
pub fn row(name: &str) -> String {
    format!("skold:miss:switch_{name}")
}

/// Each switch against its limits and the sizing's predictions: an unlisted miss fails, and so
/// does a listed switch that no longer misses or that the sizing does not hold.
pub fn judge(sized: &Switches, measured: &[Measured], pending: &str) -> crate::tables::op::Verdict {
    let mut verdict = crate::tables::op::Verdict::default();
    let listed: Vec<&str> = pending.lines().filter_map(|l| l.split_whitespace().next()).collect();
    if sized.switches.is_empty() {
        verdict.failures.push("no switch was sized".into());
    }
    for one in &sized.switches {
        let Some(got) = measured.iter().find(|m| m.name == one.name) else {
            verdict.failures.push(format!("{} was not simulated", one.name));
            continue;
        };
        let sound = got.r_on.is_finite()
            && got.leakage.iter().all(|l| l.x.is_finite() && l.pa.is_finite())
            && got.bound_ratio.iter().all(|r| r.is_finite());
        if !sound {
            verdict.failures.push(format!("{}: ngspice gave a figure that is not a number", one.name));
            continue;
        }
        let found = misses(one, got, sized.part_x);
        let key = row(&one.name);
        let on_list = listed.contains(&key.as_str());
        match (found.is_empty(), on_list) {
            (true, false) => verdict.lines.push(format!("{} within its limits", one.name)),
            (true, true) => verdict.failures.push(format!("{key} is listed, but {} misses nothing: remove the row", one.name)),
            (false, true) => verdict.lines.push(format!("{} misses, listed: {}", one.name, found.join("; "))),
            (false, false) => verdict.failures.push(format!("{}: {}", one.name, found.join("; "))),
        }
    }
    for key in listed {
        if let Some(name) = key.strip_prefix("skold:miss:switch_") {
            if !sized.switches.iter().any(|s| s.name == name) {
                verdict.failures.push(format!("{key} names no sized switch: remove the row"));
            }
        }
    }
    verdict
}
