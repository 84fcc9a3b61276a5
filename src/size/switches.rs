// Switch sizing from leakage and settling

use super::caps::Caps;
use super::ota::Sizing;
use crate::pdk::{MosKind, Process, GRID};
use crate::spec::{Level, Load, Phase, Spec, Switch, SwitchKind};
use crate::tables::leakage::{self, Leakage, OnTable};
use serde::{Deserialize, Serialize};
use std::f64::consts::PI;
use std::path::Path;

/// Widest finger that a switch is drawn with, in nm.
pub const WIDEST_FINGER: i64 = 2000;

/// Step of the width search, in nm.
pub const WIDTH_STEP: i64 = 50;

/// Widest switch the search tries, in nm. A switch that needs more cannot settle.
pub const WIDEST_SWITCH: i64 = 200_000;

/// Widths are sized for this share of each on-resistance limit, because the on tables of
/// 1 um devices are held to ngspice's on-resistance of the drawn switches within 10 %.
pub const R_MARGIN: f64 = 0.9;

/// Levels of a range are tried at least this close, in V.
pub const LEVEL_STEP: f64 = 0.05;

/// The corner at which widths are set.
pub const SETTLING_CORNER: &str = "ss_hot";

/// The leakage and on tables of both device kinds.
#[derive(Clone, Debug)]
pub struct Tables {
    pub nmos: Leakage,
    pub pmos: Leakage,
    pub nmos_on: OnTable,
    pub pmos_on: OnTable,
}

impl Tables {
    pub fn load(folder: &Path) -> Result<Tables, String> {
        let leak = |kind| Leakage::load(&folder.join("leakage").join(leakage::file_name(kind)));
        let on = |kind| {
            OnTable::load(&folder.join(format!("on_{SETTLING_CORNER}")).join(leakage::file_name(kind)))
        };
        Ok(Tables {
            nmos: leak(MosKind::N)?,
            pmos: leak(MosKind::P)?,
            nmos_on: on(MosKind::N)?,
            pmos_on: on(MosKind::P)?,
        })
    }

    fn leakage(&self, kind: MosKind) -> &Leakage {
        match kind {
            MosKind::N => &self.nmos,
            MosKind::P => &self.pmos,
        }
    }

    fn on(&self, kind: MosKind) -> &OnTable {
        match kind {
            MosKind::N => &self.nmos_on,
            MosKind::P => &self.pmos_on,
        }
    }
}

/// The circuit around the switches at one supply, in V, F and s.
#[derive(Clone, Debug)]
pub struct Circuit {
    pub vdd: f64,
    pub vcmx: f64,
    pub vcmr: [f64; 2],
    pub swing1: f64,
    pub swing2: f64,
    pub dmid_step: f64,
    pub sensor: f64,
    pub cp_mid: f64,
    pub c_cds: f64,
    pub c_int1: f64,
    pub c_s2: f64,
    pub c_dac2: f64,
    pub c_int2: f64,
    pub period: f64,
    pub nonoverlap: f64,
}

impl Circuit {
    pub fn new(spec: &Spec, caps: &Caps, vdd: f64) -> Result<Circuit, String> {
        let m = &spec.modulator;
        let cap = |name: &str| {
            caps.pf(name)
                .filter(|pf| pf.is_finite() && *pf > 0.0)
                .map(|pf| pf * 1e-12)
                .ok_or(format!("the sizing has no positive {name}"))
        };
        let (sensor, cp_mid, c_cds) = (2.0 * m.sensor_c0_pf * 1e-12, m.cp_mid_pf * 1e-12, cap("c_cds")?);
        let vcmx = spec.ota1.vcm;

        // the loop's largest |u1| and |u2|, in units of VDD/2
        let swings = [caps.swing1 * caps.a1, caps.swing2 * caps.a1 * caps.c2];
        if swings.iter().any(|u| !(u.is_finite() && *u > 0.0)) {
            return Err(format!("the sizing's swings {swings:?} are not positive"));
        }
        Ok(Circuit {
            vdd,
            vcmx,
            vcmr: spec.switching.vcmr,
            swing1: swings[0] * vdd / 2.0,
            swing2: swings[1] * vdd / 2.0,
            dmid_step: vdd / 2.0 * sensor * (m.full_scale + 1.0) / (sensor + cp_mid + c_cds),
            sensor,
            cp_mid,
            c_cds,
            c_int1: cap("c_int1")?,
            c_s2: cap("c_s2")?,
            c_dac2: cap("c_dac2")?,
            c_int2: cap("c_int2")?,
            period: m.period_s(),
            nonoverlap: spec.switching.nonoverlap_ns * 1e-9,
        })
    }

    /// Lowest and highest value of a level.
    pub fn level(&self, level: Level) -> [f64; 2] {
        match level {
            Level::Vdd => [self.vdd; 2],
            Level::Vss => [0.0; 2],
            Level::Vcmr => self.vcmr,
            Level::Vcmx => [self.vcmx; 2],
            Level::Swing1 => [self.vcmx - self.swing1, self.vcmx + self.swing1],
            Level::Swing2 => [self.vcmx - self.swing2, self.vcmx + self.swing2],
            Level::Dmid => [self.vcmr[0] - self.dmid_step, self.vcmr[1] + self.dmid_step],
            Level::Rails => [0.0, self.vdd],
        }
    }

    /// Share of DMID's charge that reaches S through C_cds while DMID floats.
    pub fn g(&self) -> f64 {
        self.c_cds / (self.sensor + self.cp_mid + self.c_cds)
    }

    /// What S sees of C_cds and DMID in phase B, in series.
    fn rest(&self) -> f64 {
        self.c_cds * (1.0 - self.g())
    }

    pub fn load(&self, load: Load) -> f64 {
        match load {
            Load::Dmid => self.sensor + self.cp_mid + self.c_cds,
            Load::Cds => self.c_cds,
            Load::Cint1Series => self.c_int1 * self.rest() / (self.c_int1 + self.rest()),
            Load::Cint1 => self.c_int1,
            Load::Cs2 => self.c_s2,
            Load::Cdac2 => self.c_dac2,
            Load::Cint2 => self.c_int2,
        }
    }

    /// Time a switch has to settle: its phase less the non-overlap.
    pub fn window(&self) -> f64 {
        self.period / 2.0 - self.nonoverlap
    }

    /// Time over which a counting node's leakage is kept: half a cycle.
    pub fn leak_time(&self) -> f64 {
        self.period / 2.0
    }

    /// Worth in x of one coulomb on a counting node: 2/(VDD sum C) on DMID, which passes its
    /// share g on to C_int1, and 2/(VDD sum C g) on S or P.
    pub fn worth(&self, node: &str) -> f64 {
        let dmid = 2.0 / (self.vdd * self.sensor);
        if node == "DMID" {
            dmid
        } else {
            dmid / self.g()
        }
    }

    /// Unity-gain frequency of ota1's loop in phase A (unity feedback into C_cds, DMID held)
    /// or B (feedback factor C_int1/(C_int1 + rest), loaded by C_s2 and C_int1 in series with
    /// the rest). ota1's own capacitances are left out, which raises the frequency, so the
    /// pole rule errs safe.
    pub fn ugf(&self, phase: Phase, gm1: f64) -> f64 {
        match phase {
            Phase::A => gm1 / (2.0 * PI * self.c_cds),
            _ => {
                let beta = self.c_int1 / (self.c_int1 + self.rest());
                beta * gm1 / (2.0 * PI * (self.c_s2 + self.c_int1 * (1.0 - beta)))
            }
        }
    }
}

/// Values of a level range at most LEVEL_STEP apart, both ends included.
pub fn samples([low, high]: [f64; 2]) -> Vec<f64> {
    let steps = ((high - low) / LEVEL_STEP).ceil().max(0.0) as usize;
    (0..=steps)
        .map(|k| if steps == 0 { low } else { low + (high - low) * k as f64 / steps as f64 })
        .collect()
}

/// One drawn device of a switch, W over all fingers.
#[derive(Serialize, Deserialize, Clone, Copy, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Device {
    pub w_um: f64,
    pub l_um: f64,
    pub fingers: u32,
}

impl Device {
    /// A device of `total` nm on fingers of at most WIDEST_FINGER, each on the 10 nm grid so
    /// that a half-size dummy stays on the 5 nm grid.
    pub fn of(total: i64, l: i64) -> Device {
        let fingers = ((total + WIDEST_FINGER - 1) / WIDEST_FINGER).max(1);
        let finger = ((total + fingers - 1) / fingers + 2 * GRID - 1) / (2 * GRID) * (2 * GRID);
        Device {
            w_um: (finger * fingers) as f64 / 1000.0,
            l_um: l as f64 / 1000.0,
            fingers: fingers as u32,
        }
    }

    /// Sizes in nm: W over all fingers, L and the finger count.
    pub fn size(&self) -> crate::spec::Size {
        crate::spec::Size {
            w: (self.w_um * 1000.0).round() as i64,
            l: (self.l_um * 1000.0).round() as i64,
            fingers: self.fingers,
        }
    }

    /// Width of the half-size dummy in um.
    pub fn dummy_um(&self) -> f64 {
        self.size().half().w as f64 / 1000.0
    }

    /// The dummy at `ratio` of this device's finger width, on the 5 nm grid, with its length and
    /// fingers.
    pub fn dummy(&self, ratio: f64) -> Device {
        let size = self.size();
        let finger = size.w / size.fingers as i64;
        let drawn = (ratio * finger as f64 / GRID as f64).round() as i64 * GRID;
        Device {
            w_um: (drawn * size.fingers as i64) as f64 / 1000.0,
            l_um: self.l_um,
            fingers: self.fingers,
        }
    }
}

/// The devices of a switch: a tgate has both, a tswitch its series nmos, its pmos pull-up and
/// the dummy on its second node.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq, Default)]
#[serde(deny_unknown_fields)]
pub struct Devices {
    pub nmos: Option<Device>,
    pub pmos: Option<Device>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub dummy: Option<Device>,
}

/// Terminal biases of one device, NMOS sense for both kinds, in V.
#[derive(Serialize, Deserialize, Clone, Copy, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Bias {
    pub vgs: f64,
    pub vds: f64,
    pub vsb: f64,
}

/// An off device between levels a and b, gate at its off rail.
pub fn off_bias(kind: MosKind, a: f64, b: f64, vdd: f64) -> Bias {
    let (low, high) = (a.min(b), a.max(b));
    match kind {
        MosKind::N => Bias { vgs: -low, vds: high - low, vsb: low },
        MosKind::P => Bias { vgs: high - vdd, vds: high - low, vsb: vdd - high },
    }
}

/// An on dummy with both ends at level v, gate at its on rail.
pub fn dummy_bias(kind: MosKind, v: f64, vdd: f64) -> Bias {
    match kind {
        MosKind::N => Bias { vgs: vdd - v, vds: 0.0, vsb: v },
        MosKind::P => Bias { vgs: v, vds: 0.0, vsb: vdd - v },
    }
}

/// Current of one device terminal, bounded by its drain current: at the higher end the channel,
/// the junction and GIDL all flow one way, and the lower end's junction sees less reverse bias.
fn terminal(tables: &Tables, kind: MosKind, device: &Device, w_um: f64, bias: Bias) -> Result<f64, String> {
    Ok(w_um * tables.leakage(kind).at(device.l_um, bias.vgs, bias.vds, bias.vsb)?)
}

/// Leakage of one counting node at node levels a and b (of nodes 0 and 1), in A.
pub fn node_leakage(
    switch: &Switch,
    devices: &Devices,
    tables: &Tables,
    node: &str,
    [a, b]: [f64; 2],
    vdd: f64,
) -> Result<f64, String> {
    let on_second = switch.nodes[1] == node;
    if !on_second && switch.nodes[0] != node {
        return Err(format!("{}: {node} is not one of its nodes", switch.name));
    }
    let need = |device: Option<Device>, kind: MosKind| {
        device.ok_or(format!("{}: no {} device", switch.name, kind.name()))
    };
    let mut total = 0.0;
    let mut add = |kind, device: &Device, width, bias: Bias, count: f64| -> Result<(), String> {
        total += count * terminal(tables, kind, device, width, bias)?;
        Ok(())
    };
    match switch.kind {
        SwitchKind::Tgate => {
            let (n, p) = (need(devices.nmos, MosKind::N)?, need(devices.pmos, MosKind::P)?);
            add(MosKind::N, &n, n.w_um, off_bias(MosKind::N, a, b, vdd), 1.0)?;
            add(MosKind::P, &p, p.w_um, off_bias(MosKind::P, a, b, vdd), 1.0)?;
            if on_second {
                add(MosKind::N, &n, n.dummy_um(), dummy_bias(MosKind::N, b, vdd), 2.0)?;
                add(MosKind::P, &p, p.dummy_um(), dummy_bias(MosKind::P, b, vdd), 2.0)?;
            }
        }
        SwitchKind::Tswitch => {
            // the pull-up holds the middle node at VDD, so each series device drops to VDD
            let n = need(devices.nmos, MosKind::N)?;
            let level = if on_second { b } else { a };
            add(MosKind::N, &n, n.w_um, off_bias(MosKind::N, level, vdd, vdd), 1.0)?;
            if on_second {
                let d = devices.dummy.ok_or(format!("{}: no dummy", switch.name))?;
                add(MosKind::N, &d, d.w_um, dummy_bias(MosKind::N, b, vdd), 2.0)?;
            }
        }
        SwitchKind::Nmos => {
            let n = need(devices.nmos, MosKind::N)?;
            add(MosKind::N, &n, n.w_um, off_bias(MosKind::N, a, b, vdd), 1.0)?;
        }
        SwitchKind::Pmos => {
            let p = need(devices.pmos, MosKind::P)?;
            add(MosKind::P, &p, p.w_um, off_bias(MosKind::P, a, b, vdd), 1.0)?;
        }
    }
    Ok(total)
}

/// The least and greatest off-state VGS and VDS of each kind of a switch's main devices over
/// its off levels; for a tswitch, of the series device on its second node.
pub fn off_ranges(switch: &Switch, circuit: &Circuit) -> Vec<(MosKind, [f64; 2], [f64; 2])> {
    let kinds: &[MosKind] = match switch.kind {
        SwitchKind::Tgate => &[MosKind::N, MosKind::P],
        SwitchKind::Tswitch | SwitchKind::Nmos => &[MosKind::N],
        SwitchKind::Pmos => &[MosKind::P],
    };
    let [first, second] = switch.off.map(|level| samples(circuit.level(level)));
    kinds
        .iter()
        .map(|kind| {
            let (mut vgs, mut vds) = ([f64::INFINITY, f64::NEG_INFINITY], [f64::INFINITY, f64::NEG_INFINITY]);
            for a in &first {
                for b in &second {
                    let a = if switch.kind == SwitchKind::Tswitch { circuit.vdd } else { *a };
                    let bias = off_bias(*kind, a, *b, circuit.vdd);
                    vgs = [vgs[0].min(bias.vgs), vgs[1].max(bias.vgs)];
                    vds = [vds[0].min(bias.vds), vds[1].max(bias.vds)];
                }
            }
            (*kind, vgs, vds)
        })
        .collect()
}

/// The worst leakage of a switch at one supply: the largest worth in x over the off levels,
/// summed over its counting nodes at each pair of levels.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Leak {
    pub vdd: f64,
    /// current out of each counting node, in pA, at the worst levels
    pub pa: f64,
    /// error in x that a cycle of that leakage leaves
    pub x: f64,
    /// levels of the two nodes at the worst point, in V
    pub levels: [f64; 2],
}

pub fn leak(switch: &Switch, devices: &Devices, tables: &Tables, circuit: &Circuit) -> Result<Leak, String> {
    let [first, second] = switch.off.map(|level| samples(circuit.level(level)));
    let mut worst: Option<Leak> = None;
    for a in &first {
        for b in &second {
            let (mut pa, mut x) = (0.0, 0.0);
            for node in &switch.leak {
                let current = node_leakage(switch, devices, tables, node, [*a, *b], circuit.vdd)?;
                pa += current * 1e12;
                x += current * circuit.leak_time() * circuit.worth(node);
            }
            if !switch.leak.is_empty() && worst.as_ref().map_or(true, |w| x > w.x) {
                worst = Some(Leak { vdd: circuit.vdd, pa, x, levels: [*a, *b] });
            }
        }
    }
    worst.ok_or(format!("{}: no node of it counts", switch.name))
}

/// The largest on-resistance of a switch over the levels it settles to, in ohm.
pub fn on_resistance(switch: &Switch, devices: &Devices, tables: &Tables, circuit: &Circuit) -> Result<f64, String> {
    let mut worst: f64 = 0.0;
    for level in samples(circuit.level(switch.step[1])) {
        let g = |kind: MosKind, device: Option<Device>| -> Result<f64, String> {
            match device {
                Some(d) => Ok(d.w_um * tables.on(kind).at(d.l_um, level)?),
                None => Ok(0.0),
            }
        };
        let conductance = match switch.kind {
            SwitchKind::Tgate => g(MosKind::N, devices.nmos)? + g(MosKind::P, devices.pmos)?,
            SwitchKind::Tswitch => g(MosKind::N, devices.nmos)? / 2.0,
            SwitchKind::Nmos => g(MosKind::N, devices.nmos)?,
            SwitchKind::Pmos => g(MosKind::P, devices.pmos)?,
        };
        worst = worst.max(1.0 / conductance);
    }
    Ok(worst)
}

/// A level as a base and a spread about it, when it has one: VCMR±DMID moves about the same
/// VCMR as the VCMR node, so a step between the two is DMID's step alone.
fn spread(level: Level, circuit: &Circuit) -> Option<(Level, f64)> {
    match level {
        Level::Vcmr => Some((Level::Vcmr, 0.0)),
        Level::Dmid => Some((Level::Vcmr, circuit.dmid_step)),
        Level::Vcmx => Some((Level::Vcmx, 0.0)),
        Level::Swing1 => Some((Level::Vcmx, circuit.swing1)),
        Level::Swing2 => Some((Level::Vcmx, circuit.swing2)),
        _ => None,
    }
}

/// The largest step a switch's load settles from, in V.
pub fn step(switch: &Switch, circuit: &Circuit) -> f64 {
    let [from, to] = switch.step;
    if let (Some((a, ra)), Some((b, rb))) = (spread(from, circuit), spread(to, circuit)) {
        if a == b {
            return ra + rb;
        }
    }
    let [from, to] = [from, to].map(|level| circuit.level(level));
    (from[1] - to[0]).abs().max((to[1] - from[0]).abs())
}

/// Limits on a switch's on-resistance at the settling corner, in ohm: its share of the time
/// constant that settles the step within the window, and the pole rule inside ota1's loop.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Settling {
    pub load_pf: f64,
    pub step_v: f64,
    pub window_ns: f64,
    pub time_constants: f64,
    pub r_settle: f64,
    pub ugf_mhz: Option<f64>,
    pub r_pole: Option<f64>,
}

impl Settling {
    pub fn r_max(&self) -> f64 {
        self.r_pole.map_or(self.r_settle, |pole| pole.min(self.r_settle))
    }
}

pub fn settling(switch: &Switch, spec: &Spec, circuit: &Circuit, gm1: f64) -> Settling {
    let load = circuit.load(switch.load);
    let step = step(switch, circuit);
    let time_constants = (step / (spec.switching.settle_uv * 1e-6)).ln().max(1.0);
    let tau = circuit.window() / time_constants / switch.series as f64;
    let ugf = switch.in_loop.then(|| circuit.ugf(switch.on, gm1));
    Settling {
        load_pf: load * 1e12,
        step_v: step,
        window_ns: circuit.window() * 1e9,
        time_constants,
        r_settle: tau / load,
        ugf_mhz: ugf.map(|f| f * 1e-6),
        r_pole: ugf.map(|f| 1.0 / (2.0 * PI * spec.switching.loop_pole_ratio * f * load)),
    }
}

/// The narrowest devices of a switch at lengths `l` (nmos, pmos, in nm) whose on-resistance
/// stays within `r_max`. Devices with a dummy are at least twice the kit's least width.
pub fn widths(
    switch: &Switch,
    l: (i64, i64),
    r_max: f64,
    tables: &Tables,
    circuit: &Circuit,
    process: Process,
) -> Result<Devices, String> {
    let least = |kind: MosKind| {
        let w = process.device(kind).min_w;
        match (switch.kind, switch.dummy_ratio) {
            (SwitchKind::Tswitch, Some(ratio)) => ((w as f64 / ratio / GRID as f64).ceil() as i64 * GRID).max(w),
            (kind, _) if kind.has_dummy() => 2 * w,
            _ => w,
        }
    };
    let levels = samples(circuit.level(switch.step[1]));
    let per_um = |kind: MosKind, length: i64| -> Result<Vec<f64>, String> {
        levels.iter().map(|v| tables.on(kind).at(length as f64 / 1000.0, *v)).collect()
    };
    let target = 1.0 / r_max;
    let round_up = |um: f64, from: i64| {
        let nm = (um * 1000.0 / WIDTH_STEP as f64).ceil() as i64 * WIDTH_STEP;
        nm.max(from)
    };

    // the least width, in nm, of one device that carries `share` of the target at every level
    let alone = |g: &[f64], share: f64, from: i64| -> Option<i64> {
        let um = g.iter().map(|g| share * target / g).fold(0.0, f64::max);
        let nm = round_up(um, from);
        (um.is_finite() && nm <= WIDEST_SWITCH).then_some(nm)
    };
    let devices = match switch.kind {
        SwitchKind::Tgate => {
            // for each nmos width the narrowest pmos that makes up the rest, the least sum kept
            let (gn, gp) = (per_um(MosKind::N, l.0)?, per_um(MosKind::P, l.1)?);
            let mut best: Option<(i64, i64)> = None;
            for wn in (least(MosKind::N)..=WIDEST_SWITCH).step_by(WIDTH_STEP as usize) {
                if best.is_some_and(|(n, p)| wn >= n + p) {
                    break;
                }
                let mut need: f64 = 0.0;
                for (n, p) in gn.iter().zip(&gp) {
                    let rest = target - wn as f64 / 1000.0 * n;
                    if rest > 0.0 {
                        need = need.max(rest / p);
                    }
                }
                let wp = round_up(need, least(MosKind::P));
                if need.is_finite() && wp <= WIDEST_SWITCH && best.map_or(true, |(n, p)| wn + wp < n + p) {
                    best = Some((wn, wp));
                }
            }
            best.map(|(wn, wp)| Devices {
                nmos: Some(Device::of(wn, l.0)),
                pmos: Some(Device::of(wp, l.1)),
                dummy: None,
            })
        }
        SwitchKind::Tswitch => {
            let pullup = process.device(MosKind::P);
            let ratio = switch.dummy_ratio.ok_or(format!("{}: a tswitch needs its dummy_ratio", switch.name))?;
            match alone(&per_um(MosKind::N, l.0)?, 2.0, least(MosKind::N)) {
                Some(w) => {
                    let series = Device::of(w, l.0);
                    let dummy = series.dummy(ratio);
                    let finger = dummy.size().w / dummy.fingers as i64;
                    if finger < process.device(MosKind::N).min_w {
                        return Err(format!(
                            "{}: its dummy of {ratio} times {} um is {} um a finger, under the kit's least width",
                            switch.name,
                            series.w_um / series.fingers as f64,
                            finger as f64 / 1000.0
                        ));
                    }
                    Some(Devices {
                        nmos: Some(series),
                        pmos: Some(Device::of(pullup.min_w, pullup.min_l)),
                        dummy: Some(dummy),
                    })
                }
                None => None,
            }
        }
        SwitchKind::Nmos => alone(&per_um(MosKind::N, l.0)?, 1.0, least(MosKind::N)).map(|w| Devices {
            nmos: Some(Device::of(w, l.0)),
            pmos: None,
            dummy: None,
        }),
        SwitchKind::Pmos => alone(&per_um(MosKind::P, l.1)?, 1.0, least(MosKind::P)).map(|w| Devices {
            nmos: None,
            pmos: Some(Device::of(w, l.1)),
            dummy: None,
        }),
    };
    let devices = devices.ok_or(format!(
        "{}: no width up to {} um brings the on-resistance within {:.0} ohm",
        switch.name,
        WIDEST_SWITCH / 1000,
        r_max
    ))?;

    // fingers only round widths up, so the drawn devices must still fit
    let r = on_resistance(switch, &devices, tables, circuit)?;
    if !(r <= r_max * (1.0 + 1e-9)) {
        return Err(format!("{}: drawn at {r:.0} ohm, above {r_max:.0} ohm", switch.name));
    }
    Ok(devices)
}

/// One sized switch with the reason for its size.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Sized {
    pub name: String,
    pub kind: String,
    pub cell: String,
    pub nodes: [String; 2],
    pub on: String,
    pub devices: Devices,
    /// largest on-resistance at the settling corner and its time constant with the load
    pub r_on: f64,
    pub tau_ns: f64,
    pub settling: Settling,
    /// worst leakage at the least and the greatest supply, when a node of it counts
    pub leakage: Vec<Leak>,
    pub reason: String,
    /// a tswitch's dummy and the reason for its width
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub dummy: Option<DummyRule>,
}

/// The width of a tswitch's dummy as a share of its series device's.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct DummyRule {
    pub ratio: f64,
    pub w_um: f64,
    pub reason: String,
}

impl DummyRule {
    fn of(ratio: f64, series: &Device, dummy: &Device) -> DummyRule {
        DummyRule {
            ratio,
            w_um: dummy.w_um,
            reason: format!(
                "MND {} um, {ratio} of MN1's {} um on the 5 nm grid: the spec's dummy_ratio, the ratio with the \
                 least worst turn-off charge on DMID of the extracted tswitch over the corners, the crossings and \
                 VCMR (tswitch dummy study). MN1 leaves nearly its whole channel on DMID, because T hands its \
                 part back through MN1 while MN1 still conducts, so a half-size dummy cancels too little.",
                dummy.w_um,
                series.w_um / series.fingers as f64
            ),
        }
    }
}

/// A drawn switch cell: the widest and longest devices of the switches that share it.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Cell {
    pub name: String,
    pub kind: String,
    pub devices: Devices,
    pub switches: Vec<String>,
}

/// Every switch and cell, and how the leakage share was divided.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq, Default)]
#[serde(deny_unknown_fields)]
pub struct Switches {
    /// the leakage share in x, and each counting switch's equal part of it
    pub share_x: f64,
    pub part_x: f64,
    pub counting: Vec<String>,
    pub switches: Vec<Sized>,
    pub cells: Vec<Cell>,
}

/// The offset row's limit in x, from the locked limits: its %FS times the full scale.
pub fn offset_limit(spec: &Spec) -> Result<f64, String> {
    let limits: toml::Value = toml::from_str(crate::spec::LIMITS).map_err(|e| e.to_string())?;
    let row = limits
        .get("spec")
        .and_then(|rows| rows.as_array())
        .and_then(|rows| rows.iter().find(|r| r.get("name").and_then(|n| n.as_str()) == Some("offset")))
        .ok_or("the locked limits have no offset row")?;
    let max = row
        .get("max")
        .and_then(|m| m.as_float().or(m.as_integer().map(|i| i as f64)))
        .ok_or("the offset row has no max")?;
    Ok(max / 100.0 * spec.modulator.full_scale)
}

/// The least and the greatest supply of the locked corners.
pub fn supplies() -> [f64; 2] {
    let corners = crate::spec::corners();
    let vdd = |pick: fn(f64, f64) -> f64| corners.iter().map(|c| c.vdd).reduce(pick).unwrap();
    [vdd(f64::min), vdd(f64::max)]
}

/// Size one switch: the shortest table length whose leakage meets `part` in x at both supplies,
/// with the narrowest widths that settle at that length.
pub fn size_one(
    switch: &Switch,
    spec: &Spec,
    tables: &Tables,
    circuits: &[Circuit],
    settle: &Circuit,
    gm1: f64,
    part: f64,
) -> Result<Sized, String> {
    let limits = settling(switch, spec, settle, gm1);
    let r_max = R_MARGIN * limits.r_max();
    let (n_lengths, p_lengths) = (leakage::lengths(MosKind::N), leakage::lengths(MosKind::P));
    let mut tried = Vec::new();
    for (ln, lp) in n_lengths.iter().zip(&p_lengths) {
        let devices = widths(switch, (*ln, *lp), r_max, tables, settle, spec.process)?;
        let leaks = if switch.leak.is_empty() {
            Vec::new()
        } else {
            circuits
                .iter()
                .map(|c| leak(switch, &devices, tables, c))
                .collect::<Result<Vec<_>, _>>()?
        };
        let worst = leaks.iter().map(|l| l.x).fold(0.0, f64::max);
        if worst <= part {
            let r_on = on_resistance(switch, &devices, tables, settle)?;
            let tau_ns = r_on * limits.load_pf * 1e-3;
            let reason = reason(spec.switching.loop_pole_ratio, switch, &devices, &limits, r_on, &leaks, part, &tried);
            let dummy = match (switch.dummy_ratio, devices.nmos, devices.dummy) {
                (Some(ratio), Some(series), Some(dummy)) => Some(DummyRule::of(ratio, &series, &dummy)),
                _ => None,
            };
            return Ok(Sized {
                name: switch.name.clone(),
                kind: switch.kind.name().into(),
                cell: switch.cell.clone(),
                nodes: switch.nodes.clone(),
                on: switch.on.name().into(),
                devices,
                r_on,
                tau_ns,
                settling: limits,
                leakage: leaks,
                reason,
                dummy,
            });
        }
        tried.push(format!("L {} um leaks {worst:.2e}", *ln as f64 / 1000.0));
    }
    Err(format!(
        "{}: no length of the tables keeps its leakage within {part:.2e} in x ({})",
        switch.name,
        tried.join(", ")
    ))
}

fn reason(
    ratio: f64,
    switch: &Switch,
    devices: &Devices,
    limits: &Settling,
    r_on: f64,
    leaks: &[Leak],
    part: f64,
    tried: &[String],
) -> String {
    let l = devices.nmos.or(devices.pmos).map(|d| d.l_um).unwrap_or(0.0);
    let length = if switch.leak.is_empty() {
        format!("L {l} um, the least, because no node of it counts for leakage")
    } else {
        let worst = leaks.iter().max_by(|a, b| a.x.total_cmp(&b.x)).unwrap();
        let shorter = if tried.is_empty() {
            "the least length".to_string()
        } else {
            format!("the shortest that meets it ({})", tried.join(", "))
        };
        format!(
            "L {l} um, {shorter}: {:.3} pA out of {} at {} V is {:.2e} in x against its part {:.2e}",
            worst.pa,
            switch.leak.join(" and "),
            worst.vdd,
            worst.x,
            part
        )
    };
    let mut width = format!(
        "W for R_on {:.0} ohm at {SETTLING_CORNER} within {:.0} % of {:.0} ohm: the {:.3} V step into {:.3} pF settles to \
         1 uV in {:.1} time constants{} within {:.0} ns",
        r_on,
        100.0 * R_MARGIN,
        limits.r_max(),
        limits.step_v,
        limits.load_pf,
        limits.time_constants,
        if switch.series > 1 { format!(", {} switches in series", switch.series) } else { String::new() },
        limits.window_ns
    );
    if let (Some(ugf), Some(_)) = (limits.ugf_mhz, limits.r_pole) {
        width.push_str(&format!(
            ", and its pole stays above {:.2} MHz, {} times ota1's phase-{} unity-gain frequency",
            ugf * ratio,
            ratio,
            switch.on.name()
        ));
    }
    format!("{length}; {width}")
}

/// The drawn cells: each cell takes the widest device of each kind among its switches and the
/// longest length.
pub fn cells(sized: &[Sized]) -> Vec<Cell> {
    let mut cells: Vec<Cell> = Vec::new();
    for switch in sized {
        let merge = |old: Option<Device>, new: Option<Device>| match (old, new) {
            (Some(a), Some(b)) => Some(Device::of(
                (a.w_um.max(b.w_um) * 1000.0).round() as i64,
                (a.l_um.max(b.l_um) * 1000.0).round() as i64,
            )),
            (a, b) => a.or(b),
        };
        match cells.iter_mut().find(|c| c.name == switch.cell) {
            Some(cell) => {
                // tswitches of one cell share their dummy ratio, which sets the dummy of the merged device
                let nmos = merge(cell.devices.nmos, switch.devices.nmos);
                cell.devices = Devices {
                    nmos,
                    pmos: merge(cell.devices.pmos, switch.devices.pmos),
                    dummy: switch.dummy.as_ref().zip(nmos).map(|(rule, n)| n.dummy(rule.ratio)),
                };
                if cell.kind != switch.kind {
                    cell.kind = "driver".into();
                }
                cell.switches.push(switch.name.clone());
            }
            None => cells.push(Cell {
                name: switch.cell.clone(),
                kind: switch.kind.clone(),
                devices: switch.devices.clone(),
                switches: vec![switch.name.clone()],
            }),
        }
    }
    cells
}

/// ota1's input transconductance at the settling corner, from its sizing.
pub fn gm1(otas: &[Sizing]) -> Result<f64, String> {
    otas.iter()
        .find(|s| s.cell == "ota1")
        .and_then(|s| s.predicted.get(SETTLING_CORNER))
        .and_then(|devices| devices.get("M1"))
        .map(|m1| m1.gm)
        .filter(|gm| gm.is_finite() && *gm > 0.0)
        .ok_or(format!(
            "the sizing has no gm of ota1's M1 at {SETTLING_CORNER}, where switch widths are set: \
             the spec's corners must hold {SETTLING_CORNER}"
        ))
}

/// Size every switch of the spec. The leakage share is divided equally among the switches with
/// a counting node, and each must keep its part at the least and the greatest supply.
pub fn size(spec: &Spec, caps: &Caps, otas: &[Sizing], tables: &Tables) -> Result<Switches, String> {
    let share = spec.switching.leakage_share * offset_limit(spec)?;
    let counting: Vec<String> = spec
        .switches
        .iter()
        .filter(|s| !s.leak.is_empty())
        .map(|s| s.name.clone())
        .collect();
    let part = share / counting.len().max(1) as f64;
    let circuits = supplies()
        .iter()
        .map(|vdd| Circuit::new(spec, caps, *vdd))
        .collect::<Result<Vec<_>, _>>()?;
    let corner = crate::spec::corners()
        .into_iter()
        .find(|c| c.name == SETTLING_CORNER)
        .ok_or(format!("the locked limits have no {SETTLING_CORNER}"))?;
    let settle = Circuit::new(spec, caps, corner.vdd)?;
    let gm1 = gm1(otas)?;
    let sized = spec
        .switches
        .iter()
        .map(|s| size_one(s, spec, tables, &circuits, &settle, gm1, part))
        .collect::<Result<Vec<_>, _>>()?;
    Ok(Switches {
        share_x: share,
        part_x: part,
        counting,
        cells: cells(&sized),
        switches: sized,
    })
}
