// Clock generator sizing

use super::ota::CornerTables;
use super::switches::{Device, Switches};
use crate::pdk::{MosKind, Process, GRID};
use crate::spec::Spec;
use crate::tables::lookup::{Point, Table};
use serde::{Deserialize, Serialize};

/// Steps of every integral over a node's swing.
const STEPS: usize = 400;

/// How far past the tables' last VGS or VDS a current may be carried, in V. ff_cold runs at
/// 3.6 V against sweeps that end at 3.3 V.
const REACH: f64 = 0.35;

/// Large-signal view of one device kind at one corner, from the gm/ID table's sweeps at VSB 0.
pub struct Model<'a> {
    pub kind: MosKind,
    pub table: &'a Table,
    pub vdd: f64,
}

/// The two kinds of one corner.
pub struct Corner<'a> {
    pub name: String,
    pub vdd: f64,
    pub nmos: Model<'a>,
    pub pmos: Model<'a>,
}

impl<'a> Corner<'a> {
    pub fn of(tables: &'a CornerTables) -> Corner<'a> {
        Corner {
            name: tables.name.clone(),
            vdd: tables.vdd,
            nmos: Model {
                kind: MosKind::N,
                table: &tables.nmos,
                vdd: tables.vdd,
            },
            pmos: Model {
                kind: MosKind::P,
                table: &tables.pmos,
                vdd: tables.vdd,
            },
        }
    }

    pub fn model(&self, kind: MosKind) -> &Model<'a> {
        match kind {
            MosKind::N => &self.nmos,
            MosKind::P => &self.pmos,
        }
    }
}

/// Linear interpolation in a rising grid: the two neighbours and the weight of the upper one,
/// or the last two with a weight past 1 up to `reach` beyond the end.
fn bracket(grid: &[f64], x: f64, reach: f64, what: &str) -> Result<(usize, f64), String> {
    if grid.len() < 2 {
        return Err(format!("{what}: a grid of fewer than two points"));
    }
    let last = grid.len() - 1;
    if !x.is_finite() || x < grid[0] - 1e-9 || x > grid[last] + reach + 1e-9 {
        return Err(format!(
            "{what} {x} lies outside {} to {}",
            grid[0],
            grid[last] + reach
        ));
    }
    let upper = grid
        .iter()
        .position(|g| *g >= x - 1e-12)
        .unwrap_or(last)
        .clamp(1, last);
    let (low, high) = (grid[upper - 1], grid[upper]);
    Ok((upper - 1, (x - low) / (high - low)))
}

impl Model<'_> {
    /// The table's finger width nearest to `finger_um` in 1/W.
    fn finger(&self, finger_um: f64) -> f64 {
        let (widths, _, _) = self.table.grid();
        widths
            .iter()
            .copied()
            .min_by(|a, b| {
                (1.0 / a - 1.0 / finger_um)
                    .abs()
                    .total_cmp(&(1.0 / b - 1.0 / finger_um).abs())
            })
            .unwrap_or(1.0)
    }

    fn sweep(&self, finger_um: f64, l_um: f64, vds: f64) -> Result<&[Point], String> {
        self.table
            .sweep(finger_um, l_um, 0.0, vds)
            .filter(|points| points.len() >= 2)
            .ok_or(format!(
                "no {} sweep at finger {finger_um} um, L {l_um} um, VDS {vds} V",
                self.kind.name()
            ))
    }

    /// Drain current per um at a grid length. Past the last VGS the square law runs on through
    /// the last 0.1 V of the sweep, which overstates the current of a short device, so a least
    /// delay comes out short and a fall time at ff long; neither errs on the unsafe side of a
    /// least bound.
    fn current_at(&self, finger_um: f64, l_um: f64, vgs: f64, vds: f64) -> Result<f64, String> {
        if vds <= 0.0 || vgs <= 0.0 {
            return Ok(0.0);
        }
        let (_, _, grid) = self.table.grid();
        if vds < grid[0] {
            return Ok(self.current_at(finger_um, l_um, vgs, grid[0])? * vds / grid[0]);
        }
        let (index, weight) = bracket(grid, vds, REACH, "VDS")?;
        let along = |vds: f64| -> Result<f64, String> {
            let points = self.sweep(finger_um, l_um, vds)?;
            let vgs_grid: Vec<f64> = points.iter().map(|p| p.vgs).collect();
            let (k, t) = bracket(&vgs_grid, vgs, REACH, "VGS")?;
            let (a, b) = (points[k].id_per_um.max(0.0), points[k + 1].id_per_um.max(0.0));
            Ok(if t <= 1.0 {
                a + t * (b - a)
            } else {
                let root = a.sqrt() + t * (b.sqrt() - a.sqrt());
                root * root
            })
        };
        let (low, high) = (along(grid[index])?, along(grid[index + 1])?);
        Ok((low + weight * (high - low)).max(0.0))
    }

    /// Gate capacitance per um and per finger at a grid length, drain and source at the
    /// source's level.
    fn gate_at(&self, finger_um: f64, l_um: f64, vgs: f64) -> Result<(f64, f64), String> {
        let (_, _, grid) = self.table.grid();
        let points = self.sweep(finger_um, l_um, grid[0])?;
        let vgs_grid: Vec<f64> = points.iter().map(|p| p.vgs).collect();
        let clamped = vgs.clamp(vgs_grid[0], vgs_grid[vgs_grid.len() - 1]);
        let (k, t) = bracket(&vgs_grid, clamped, 0.0, "VGS")?;
        let blend = |a: f64, b: f64| a + t * (b - a);
        Ok((
            blend(points[k].cgg_per_um, points[k + 1].cgg_per_um),
            blend(points[k].cgg_fixed, points[k + 1].cgg_fixed),
        ))
    }

    /// Between the two nearest grid lengths, linear in L.
    fn between<T>(
        &self,
        l_um: f64,
        at: impl Fn(f64) -> Result<T, String>,
        mix: impl Fn(T, T, f64) -> T,
    ) -> Result<T, String> {
        let (_, lengths, _) = self.table.grid();
        let (index, weight) = bracket(lengths, l_um, 0.0, "L")?;
        if weight.abs() < 1e-9 {
            return at(lengths[index]);
        }
        if (weight - 1.0).abs() < 1e-9 {
            return at(lengths[index + 1]);
        }
        Ok(mix(at(lengths[index])?, at(lengths[index + 1])?, weight))
    }

    /// Drain current of a device in A, VGS and VDS in the NMOS sense.
    pub fn current(&self, device: &Device, vgs: f64, vds: f64) -> Result<f64, String> {
        let finger = self.finger(device.w_um / device.fingers as f64);
        let per_um = self.between(
            device.l_um,
            |l| self.current_at(finger, l, vgs, vds),
            |a, b, t| a + t * (b - a),
        )?;
        Ok(per_um * device.w_um)
    }

    /// Gate capacitance of a device in F at one VGS.
    pub fn gate(&self, device: &Device, vgs: f64) -> Result<f64, String> {
        let finger = self.finger(device.w_um / device.fingers as f64);
        let (per_um, fixed) = self.between(
            device.l_um,
            |l| self.gate_at(finger, l, vgs),
            |a, b, t| (a.0 + t * (b.0 - a.0), a.1 + t * (b.1 - a.1)),
        )?;
        Ok(per_um * device.w_um + fixed)
    }

    /// Largest gate capacitance of a device over VGS from 0 to VDD.
    pub fn gate_most(&self, device: &Device) -> Result<f64, String> {
        let mut most: f64 = 0.0;
        for step in 0..=STEPS / 4 {
            most = most.max(self.gate(device, self.vdd * step as f64 / (STEPS / 4) as f64)?);
        }
        Ok(most)
    }
}

/// Time in s for a node to move from `from` to `to` (V), with `cap(v)` on it and `current(v)`
/// pulling it, by the midpoint rule.
pub fn travel(
    from: f64,
    to: f64,
    cap: impl Fn(f64) -> Result<f64, String>,
    current: impl Fn(f64) -> Result<f64, String>,
) -> Result<f64, String> {
    let step = (to - from) / STEPS as f64;
    let mut time = 0.0;
    for k in 0..STEPS {
        let v = from + (k as f64 + 0.5) * step;
        let i = current(v)?;
        if !(i > 0.0) {
            return Err(format!("no current to move the node at {v:.3} V"));
        }
        time += cap(v)? * step.abs() / i;
    }
    Ok(time)
}

/// Fall (NMOS) and rise (PMOS) of a node between `low` and `high` share of VDD, gates at the
/// full rail.
pub fn edges(
    corner: &Corner,
    nmos: &Device,
    pmos: &Device,
    cap: impl Fn(f64) -> Result<f64, String> + Copy,
    low: f64,
    high: f64,
) -> Result<(f64, f64), String> {
    let vdd = corner.vdd;
    let fall = travel(high * vdd, low * vdd, cap, |v| corner.nmos.current(nmos, vdd, v))?;
    let rise = travel(low * vdd, high * vdd, cap, |v| {
        corner.pmos.current(pmos, vdd, vdd - v)
    })?;
    Ok((fall, rise))
}

/// A device of `total` nm at length `l` nm, on the 10 nm grid and at least the kit's width.
pub fn device(kind: MosKind, total: i64, l: i64) -> Device {
    let least = Process::Sg13g2Hv.device(kind).min_w;
    Device::of(total.max(least), l)
}

/// A MOS load of `total` nm at length `l` nm, on fingers as wide as the kit allows, so that
/// the loads take little of the row's length.
pub fn load_device(total: i64, l: i64) -> Device {
    let limits = Process::Sg13g2Hv.device(MosKind::N);
    let total = total.max(limits.min_w);
    let fingers = (total + limits.max_w - 1) / limits.max_w;
    let finger = ((total + fingers - 1) / fingers + 2 * GRID - 1) / (2 * GRID) * (2 * GRID);
    Device {
        w_um: (finger * fingers) as f64 / 1000.0,
        l_um: l as f64 / 1000.0,
        fingers: fingers as u32,
    }
}

fn nm(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}

/// An inverter's two devices.
#[derive(Serialize, Deserialize, Clone, Copy, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Pair {
    pub nmos: Device,
    pub pmos: Device,
}

/// One output inverter and the load it was sized for.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq, Default)]
#[serde(deny_unknown_fields)]
pub struct Driver {
    pub output: String,
    pub load_ff: f64,
    pub devices: Pair,
    /// the inverter that drives it, where the cell draws one
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub predriver: Option<Pair>,
    /// slowest 90 % to 10 % fall and 10 % to 90 % rise over the corners
    pub fall_ns: f64,
    pub rise_ns: f64,
    pub reason: String,
}

/// Predicted timing of one corner, in ns. The delay and gap count only the slow stage.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Timing {
    pub corner: String,
    pub delay_fall_ns: f64,
    pub delay_rise_ns: f64,
    pub gap_ns: f64,
    pub phase_ns: f64,
}

/// What `skold size` writes for the clock generator.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Clkgen {
    pub logic: Pair,
    pub stage: Pair,
    pub delay_load: Device,
    pub gap_load: Device,
    pub sharpen: Pair,
    pub drivers: Vec<Driver>,
    pub timing: Vec<Timing>,
    pub reason: String,
}

impl Default for Pair {
    fn default() -> Pair {
        logic_pair()
    }
}

/// An empty sizing, with no driver and no timing, which no cell can be drawn from.
impl Default for Clkgen {
    fn default() -> Clkgen {
        Clkgen {
            logic: logic_pair(),
            stage: logic_pair(),
            delay_load: logic_pair().nmos,
            gap_load: logic_pair().nmos,
            sharpen: logic_pair(),
            drivers: Vec::new(),
            timing: Vec::new(),
            reason: String::new(),
        }
    }
}

impl Clkgen {
    pub fn driver(&self, output: &str) -> Result<&Driver, String> {
        self.drivers
            .iter()
            .find(|d| d.output == output)
            .ok_or(format!("clkgen: no driver sized for {output}"))
    }

    /// Longest predicted B to BD delay over the corners, in ns.
    pub fn longest_delay_ns(&self) -> f64 {
        self.timing
            .iter()
            .map(|t| t.delay_fall_ns.max(t.delay_rise_ns))
            .fold(0.0, f64::max)
    }
}

/// The least gate of the logic: the kit's least NMOS and a PMOS of twice its width.
pub fn logic_pair() -> Pair {
    let n = Process::Sg13g2Hv.device(MosKind::N);
    let p = Process::Sg13g2Hv.device(MosKind::P);
    Pair {
        nmos: device(MosKind::N, n.min_w, n.min_l),
        pmos: device(MosKind::P, 2 * n.min_w, p.min_l),
    }
}

/// A delay element: a long-channel stage into a MOS load, read by a restoring inverter at
/// mid-rail, which a sharpening inverter follows.
#[derive(Clone, Copy, Debug)]
pub struct Element {
    pub stage: Pair,
    pub load: Device,
    pub restore: Pair,
    pub sharpen: Pair,
}

/// Times of one element in s: the sharpening inverter's output at mid-rail after the slow
/// node's fall and after its rise.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Crossings {
    pub fall: f64,
    pub rise: f64,
}

/// Capacitance of the slow node at `v`: the MOS load and the restoring inverter's gates.
fn slow_node(corner: &Corner, element: &Element, v: f64) -> Result<f64, String> {
    let reader = &element.restore;
    Ok(corner.nmos.gate(&element.load, v)?
        + corner.nmos.gate(&reader.nmos, v)?
        + corner.pmos.gate(&reader.pmos, corner.vdd - v)?)
}

/// Time step and count of a delay element's transient: 4 us in 0.02 ns steps.
const ELEMENT_STEP: f64 = 0.02e-9;
const ELEMENT_STEPS: usize = 200_000;

/// Crossings of a delay element after a step at its input, the sharpening inverter driving
/// `next`. The restoring inverter follows the slow node's ramp and the sharpening inverter
/// follows the restoring one's, so the three nodes are run forward together in time.
pub fn element_delay(corner: &Corner, element: &Element, next: &Pair) -> Result<Crossings, String> {
    let vdd = corner.vdd;
    let gates = |pair: &Pair| -> Result<f64, String> {
        Ok(corner.nmos.gate(&pair.nmos, vdd / 2.0)? + corner.pmos.gate(&pair.pmos, vdd / 2.0)?)
    };
    let loads = [gates(&element.sharpen)?, gates(next)?];
    let step = |pair: &Pair, input: f64, out: f64, cap: f64| -> Result<f64, String> {
        let up = corner.pmos.current(&pair.pmos, vdd - input, vdd - out)?;
        let down = corner.nmos.current(&pair.nmos, input, out)?;
        Ok((out + (up - down) / cap * ELEMENT_STEP).clamp(0.0, vdd))
    };
    let run = |falling: bool| -> Result<f64, String> {
        // restoring and sharpening outputs
        let (mut slow, mut outs) = if falling {
            (vdd, [0.0, vdd])
        } else {
            (0.0, [vdd, 0.0])
        };
        for index in 1..=ELEMENT_STEPS {
            let pull = if falling {
                -corner.nmos.current(&element.stage.nmos, vdd, slow)?
            } else {
                corner.pmos.current(&element.stage.pmos, vdd, vdd - slow)?
            };
            slow = (slow + pull / slow_node(corner, element, slow)? * ELEMENT_STEP).clamp(0.0, vdd);
            outs = [
                step(&element.restore, slow, outs[0], loads[0])?,
                step(&element.sharpen, outs[0], outs[1], loads[1])?,
            ];
            if (falling && outs[1] <= vdd / 2.0) || (!falling && outs[1] >= vdd / 2.0) {
                return Ok(index as f64 * ELEMENT_STEP);
            }
        }
        Err(format!(
            "a delay element at {} does not switch within {:.0} ns",
            corner.name,
            ELEMENT_STEPS as f64 * ELEMENT_STEP * 1e9
        ))
    };
    Ok(Crossings {
        fall: run(true)?,
        rise: run(false)?,
    })
}

/// The least MOS load of length `l` nm whose element reaches `target` s at every corner, on
/// the fall alone or on both edges.
fn size_load(
    corners: &[Corner],
    element: &Element,
    l: i64,
    target: f64,
    both: bool,
) -> Result<Device, String> {
    let least = Process::Sg13g2Hv.device(MosKind::N).min_w;
    let logic = logic_pair();
    let short = |load: Device| -> Result<bool, String> {
        for corner in corners {
            let times = element_delay(corner, &Element { load, ..*element }, &logic)?;
            if times.fall < target || (both && times.rise < target) {
                return Ok(true);
            }
        }
        Ok(false)
    };

    // double up to a load that is long enough, then halve the interval on the 10 nm grid
    let mut low = 0;
    let mut high = least;
    let mut rounds = 0;
    while short(load_device(high, l))? {
        low = high;
        high *= 2;
        rounds += 1;
        if rounds > 12 {
            return Err(format!(
                "no MOS load up to {} um reaches a {:.1} ns delay",
                high as f64 / 1000.0,
                target * 1e9
            ));
        }
    }
    while high - low > 2 * GRID {
        let middle = (low + high) / 2 / (2 * GRID) * (2 * GRID);
        if middle <= low || middle >= high {
            break;
        }
        if short(load_device(middle, l))? {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok(load_device(high, l))
}

/// An inverter at length `l` nm whose PMOS carries the least NMOS's current at tt, VGS = VDD
/// and VDS = VDD/2.
fn balanced(typical: &Corner, l: i64) -> Result<Pair, String> {
    let nmos = device(MosKind::N, 0, l);
    let vdd = typical.vdd;
    let ratio = typical.nmos.current(&nmos, vdd, vdd / 2.0)? / typical.pmos.current(&nmos, vdd, vdd / 2.0)?;
    let pmos = device(MosKind::P, (nm(nmos.w_um) as f64 * ratio).ceil() as i64, l);
    Ok(Pair { nmos, pmos })
}

/// Length of the inverter after the restoring one, which sees its slow edge; the longer
/// channel cuts the current through both devices while it passes mid-rail.
pub const SHARPEN_L: i64 = 2000;

/// Gate capacitance that each phase output drives: the switches that the phase and its
/// complement turn on, by the switch sizing.
pub fn phase_loads(switches: &Switches, corner: &Corner) -> Result<Vec<(String, f64)>, String> {
    let mut loads: Vec<(String, f64)> = ["A", "AN", "AD", "ADN", "B", "BN", "BD", "BDN"]
        .iter()
        .map(|name| (name.to_string(), 0.0))
        .collect();
    for switch in &switches.switches {
        let outputs = match switch.on.as_str() {
            "A" => ("A", "AN"),
            "A_d" => ("AD", "ADN"),
            "B" => ("B", "BN"),
            "B_d" => ("BD", "BDN"),
            _ => continue,
        };
        let devices = &switch.devices;
        let gate = |kind: MosKind, device: Option<Device>| -> Result<f64, String> {
            device.map_or(Ok(0.0), |d| corner.model(kind).gate_most(&d))
        };
        let half = |device: Option<Device>| {
            device.map(|d| Device {
                w_um: d.dummy_um(),
                ..d
            })
        };
        let (on, complement) = match switch.kind.as_str() {
            "tgate" => (
                gate(MosKind::N, devices.nmos)? + gate(MosKind::P, half(devices.pmos))?,
                gate(MosKind::P, devices.pmos)? + gate(MosKind::N, half(devices.nmos))?,
            ),
            "tswitch" => (
                2.0 * gate(MosKind::N, devices.nmos)? + gate(MosKind::P, devices.pmos)?,
                gate(MosKind::N, devices.dummy)?,
            ),
            "nmos" => (gate(MosKind::N, devices.nmos)?, 0.0),
            "pmos" => (0.0, gate(MosKind::P, devices.pmos)?),
            other => {
                return Err(format!(
                    "switch {}: kind {other} has no gate load rule",
                    switch.name
                ))
            }
        };
        for (output, value) in [(outputs.0, on), (outputs.1, complement)] {
            let entry = loads.iter_mut().find(|(name, _)| name == output).unwrap();
            entry.1 += value;
        }
    }
    Ok(loads)
}

/// The least inverter whose 90 % to 10 % fall and 10 % to 90 % rise into `load` (F) and its own
/// drain stay within `target` (s) at every corner. The drain is taken as equal to the
/// inverter's gate capacitance, since the tables hold no junctions.
pub fn size_driver(corners: &[Corner], load: f64, target: f64) -> Result<(Pair, f64, f64), String> {
    let logic = logic_pair();
    let lengths = [logic.nmos.size().l, logic.pmos.size().l];
    let mut widths = [logic.nmos.size().w, logic.pmos.size().w];
    let pair = |widths: [i64; 2]| Pair {
        nmos: device(MosKind::N, widths[0], lengths[0]),
        pmos: device(MosKind::P, widths[1], lengths[1]),
    };
    let times = |pair: &Pair| -> Result<(f64, f64), String> {
        let (mut fall, mut rise): (f64, f64) = (0.0, 0.0);
        for corner in corners {
            let own = corner.nmos.gate_most(&pair.nmos)? + corner.pmos.gate_most(&pair.pmos)?;
            let (f, r) = edges(corner, &pair.nmos, &pair.pmos, |_| Ok(load + own), 0.1, 0.9)?;
            fall = fall.max(f);
            rise = rise.max(r);
        }
        Ok((fall, rise))
    };
    let widen = |w: i64| (w as f64 * 1.1 / (2 * GRID) as f64).ceil() as i64 * 2 * GRID;
    for _ in 0..200 {
        let (fall, rise) = times(&pair(widths))?;
        if fall <= target && rise <= target {
            return Ok((pair(widths), fall, rise));
        }
        if fall > target {
            widths[0] = widen(widths[0]);
        }
        if rise > target {
            widths[1] = widen(widths[1]);
        }
    }
    Err(format!(
        "no driver reaches a {:.2} ns edge into {:.1} fF",
        target * 1e9,
        load * 1e15
    ))
}

/// Largest gate capacitance of an inverter over the corners.
pub fn input_cap(corners: &[Corner], pair: &Pair) -> Result<f64, String> {
    let mut most: f64 = 0.0;
    for corner in corners {
        most = most.max(corner.nmos.gate_most(&pair.nmos)? + corner.pmos.gate_most(&pair.pmos)?);
    }
    Ok(most)
}

/// Size the clock generator from the spec's targets, the tables and the switch sizing.
pub fn size(spec: &Spec, tables: &[CornerTables], switches: &Switches) -> Result<Clkgen, String> {
    let c = &spec.clkgen;
    let corners: Vec<Corner> = tables.iter().map(Corner::of).collect();
    let typical = corners
        .iter()
        .find(|corner| corner.name == "tt")
        .ok_or("clkgen: the tables lack tt")?;
    let logic = logic_pair();

    // delay stage and restoring inverter: the least NMOS at the delay length, the PMOS as
    // strong at tt; the sharpening inverter likewise at its length
    let l = nm(c.delay_l_um);
    let stage = balanced(typical, l)?;
    let sharpen = balanced(typical, SHARPEN_L)?;
    let element = Element {
        stage,
        load: logic.nmos,
        restore: stage,
        sharpen,
    };

    // loads for the delay (both edges) and the gap (the fall that releases the other family)
    let delay_load = size_load(&corners, &element, l, c.margin * c.delay_ns * 1e-9, true)?;
    let gap_load = size_load(
        &corners,
        &element,
        l,
        c.margin * spec.switching.nonoverlap_ns * 1e-9,
        false,
    )?;

    // a phase waits for the other family's delay and gap falls, and ends at the clock edge
    let half_ns = spec.modulator.period_s() / 2.0 * 1e9;
    let mut timing = Vec::new();
    for corner in &corners {
        let delay = element_delay(
            corner,
            &Element {
                load: delay_load,
                ..element
            },
            &logic,
        )?;
        let gap = element_delay(
            corner,
            &Element {
                load: gap_load,
                ..element
            },
            &logic,
        )?;
        let phase_ns = half_ns - (delay.fall + gap.fall) * 1e9;
        if phase_ns < c.min_phase_ns {
            return Err(format!(
                "clkgen: a phase of {phase_ns:.0} ns at {} falls short of {} ns",
                corner.name, c.min_phase_ns
            ));
        }
        timing.push(Timing {
            corner: corner.name.clone(),
            delay_fall_ns: delay.fall * 1e9,
            delay_rise_ns: delay.rise * 1e9,
            gap_ns: gap.fall * 1e9,
            phase_ns,
        });
    }

    // output drivers for their switches' gates and the wiring
    let mut loads: Vec<(String, f64)> = Vec::new();
    for corner in &corners {
        for (output, load) in phase_loads(switches, corner)? {
            match loads.iter_mut().find(|(name, _)| *name == output) {
                Some(entry) => entry.1 = entry.1.max(load),
                None => loads.push((output, load)),
            }
        }
    }
    loads.push(("STB".into(), c.strobe_ff * 1e-15));
    let target = c.edge_ns * 1e-9 / c.margin;
    let mut drivers = Vec::new();
    for (output, gates) in loads {
        let load = gates + c.wiring_ff * 1e-15;
        let inside = c.pin_wiring_ff * 1e-15;
        let (devices, fall, rise) = size_driver(&corners, load + inside, target)?;
        let (predriver, _, _) = size_driver(&corners, input_cap(&corners, &devices)? + inside, target)?;
        let what = if output == "STB" {
            "the comparator's strobe input"
        } else {
            "its switches' gates"
        };
        drivers.push(Driver {
            reason: format!(
                "{:.1} fF ({what} {:.1} fF and {} fF of wiring): the least inverter with both edges, 10 % to 90 %, into it, {} fF inside the cell and its own drain within {:.2} ns ({} ns over {}) at every corner, driven by the least inverter that meets the same edge into its gates and as much wiring",
                load * 1e15,
                gates * 1e15,
                c.wiring_ff,
                c.pin_wiring_ff,
                target * 1e9,
                c.edge_ns,
                c.margin
            ),
            output,
            load_ff: load * 1e15,
            predriver: Some(predriver),
            devices,
            fall_ns: fall * 1e9,
            rise_ns: rise * 1e9,
        });
    }

    let shortest = |pick: fn(&Timing) -> f64| timing.iter().map(pick).fold(f64::INFINITY, f64::min);
    let reason = format!(
        "delay stages and restoring inverters at L {} um, NMOS the least width and PMOS {:.2} um for equal current at tt; each MOS load is the least with which the sharpening inverter after the restoring one switches no sooner than {} times the target at every corner, on both edges for the delay and on the fall for the gap: {:.1} ns delay (shortest {:.1} ns) and {:.1} ns gap (shortest {:.1} ns); the longest delay and gap leave a phase of {:.0} ns against {} ns",
        c.delay_l_um,
        stage.pmos.w_um,
        c.margin,
        c.delay_ns,
        shortest(|t| t.delay_fall_ns.min(t.delay_rise_ns)),
        spec.switching.nonoverlap_ns,
        shortest(|t| t.gap_ns),
        shortest(|t| t.phase_ns),
        c.min_phase_ns
    );
    Ok(Clkgen {
        logic,
        stage,
        delay_load,
        gap_load,
        sharpen,
        drivers,
        timing,
        reason,
    })
}
