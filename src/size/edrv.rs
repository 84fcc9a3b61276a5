// Electrode driver sizing

use super::clkgen::{device, logic_pair, size_driver, travel, Clkgen, Corner, Driver, Pair};
use super::ota::CornerTables;
use super::switches::{Device, Switches};
use crate::pdk::{MosKind, GRID};
use crate::spec::Spec;
use serde::{Deserialize, Serialize};

/// Settling of one corner, in ns: the rail step through each device of the driver.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Settling {
    pub corner: String,
    pub nmos_ns: f64,
    pub pmos_ns: f64,
}

/// What `skold size` writes for the electrode drivers and the dac2 gate signals.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq, Default)]
#[serde(deny_unknown_fields)]
pub struct Edrv {
    pub logic: Pair,
    pub electrode: Pair,
    pub load_pf: f64,
    pub window_ns: f64,
    pub settling: Vec<Settling>,
    pub upb: Driver,
    pub down: Driver,
    pub reason: String,
}

/// Time in s for a node of `cap` F to come within `settle` V of the rail it is pulled to, from
/// the other rail, through `device` with its gate at the full rail. Below the tables' least
/// VDS the device is taken as a resistor.
pub fn settle_time(
    corner: &Corner,
    kind: MosKind,
    device: &Device,
    cap: f64,
    settle: f64,
) -> Result<f64, String> {
    let vdd = corner.vdd;
    let model = corner.model(kind);
    let (_, _, grid) = model.table.grid();
    let knee = grid[0];
    if !(settle > 0.0 && settle < knee) {
        return Err(format!(
            "a settling level of {settle} V must lie between 0 and {knee} V"
        ));
    }
    let slewing = travel(vdd, knee, |_| Ok(cap), |v| model.current(device, vdd, v))?;
    let conductance = model.current(device, vdd, knee)? / knee;
    Ok(slewing + cap / conductance * (knee / settle).ln())
}

/// Settling of `cap` and the device's own drain, taken as equal to its gate capacitance.
fn settle_loaded(
    corner: &Corner,
    kind: MosKind,
    device: &Device,
    cap: f64,
    settle: f64,
) -> Result<f64, String> {
    let own = corner.model(kind).gate_most(device)?;
    settle_time(corner, kind, device, cap + own, settle)
}

/// The least width of one kind that settles `cap` to `settle` within `limit` s at every corner.
fn least_width(
    corners: &[Corner],
    kind: MosKind,
    l: i64,
    cap: f64,
    settle: f64,
    limit: f64,
) -> Result<i64, String> {
    let mut width = device(kind, 0, l).size().w;
    for _ in 0..100 {
        let d = device(kind, width, l);
        let mut slowest: f64 = 0.0;
        for corner in corners {
            slowest = slowest.max(settle_loaded(corner, kind, &d, cap, settle)?);
        }
        if slowest <= limit {
            return Ok(width);
        }
        width = (width as f64 * 1.1 / (2 * GRID) as f64).ceil() as i64 * 2 * GRID;
    }
    Err(format!(
        "no {} electrode driver settles {:.2} pF within {:.0} ns",
        kind.name(),
        cap * 1e12,
        limit * 1e9
    ))
}

/// Gate load of the dac2 devices that a switch phase names, by the switch sizing.
fn dac2_gate(corners: &[Corner], switches: &Switches, on: &str, kind: MosKind) -> Result<f64, String> {
    let mut most: f64 = 0.0;
    for corner in corners {
        let mut sum = 0.0;
        for switch in switches.switches.iter().filter(|s| s.on == on) {
            let device = match kind {
                MosKind::N => switch.devices.nmos,
                MosKind::P => switch.devices.pmos,
            }
            .ok_or(format!(
                "switch {} on {on} lacks its {} device",
                switch.name,
                kind.name()
            ))?;
            sum += corner.model(kind).gate_most(&device)?;
        }
        most = most.max(sum);
    }
    if most == 0.0 {
        return Err(format!("no switch of the sizing turns on at {on}"));
    }
    Ok(most)
}

/// A two-input gate as a driver: the series pair twice as wide as the inverter's device.
fn gate_driver(
    output: &str,
    inverter: Pair,
    series: MosKind,
    load: f64,
    fall: f64,
    rise: f64,
    reason: String,
) -> Driver {
    let widen = |d: Device| device(series, 2 * d.size().w, d.size().l);
    let devices = match series {
        MosKind::N => Pair {
            nmos: widen(inverter.nmos),
            pmos: inverter.pmos,
        },
        MosKind::P => Pair {
            nmos: inverter.nmos,
            pmos: widen(inverter.pmos),
        },
    };
    Driver {
        output: output.into(),
        load_ff: load * 1e15,
        devices,
        predriver: None,
        fall_ns: fall * 1e9,
        rise_ns: rise * 1e9,
        reason,
    }
}

/// Size the electrode drivers for settling and matched edges, and the dac2 gate signals for
/// the clock's edge target.
pub fn size(
    spec: &Spec,
    tables: &[CornerTables],
    switches: &Switches,
    clkgen: &Clkgen,
) -> Result<Edrv, String> {
    let corners: Vec<Corner> = tables.iter().map(Corner::of).collect();
    let typical = corners
        .iter()
        .find(|corner| corner.name == "tt")
        .ok_or("edrv: the tables lack tt")?;
    let logic = logic_pair();
    let e = &spec.edrv;
    let cap = (e.electrode_pf + e.parasitic_pf) * 1e-12;
    let settle = spec.switching.settle_uv * 1e-6;

    // the step starts at B_d and must settle before B ends
    let half_ns = spec.modulator.period_s() / 2.0 * 1e9;
    let window_ns = half_ns - spec.switching.nonoverlap_ns - clkgen.longest_delay_ns();
    let limit = window_ns * 1e-9 / e.margin;
    let (ln, lp) = (logic.nmos.size().l, logic.pmos.size().l);
    let mut wn = least_width(&corners, MosKind::N, ln, cap, settle, limit)?;
    let mut wp = least_width(&corners, MosKind::P, lp, cap, settle, limit)?;
    let least = (wn as f64 / 1000.0, wp as f64 / 1000.0);

    // widen the weaker device until the two match at tt, so that DP and DN move alike
    let vdd = typical.vdd;
    let strength =
        |kind: MosKind, w: i64, l: i64| typical.model(kind).current(&device(kind, w, l), vdd, vdd / 2.0);
    let (sn, sp) = (strength(MosKind::N, wn, ln)?, strength(MosKind::P, wp, lp)?);
    if sp < sn {
        wp = (wp as f64 * sn / sp / (2 * GRID) as f64).ceil() as i64 * 2 * GRID;
    } else {
        wn = (wn as f64 * sp / sn / (2 * GRID) as f64).ceil() as i64 * 2 * GRID;
    }
    let electrode = Pair {
        nmos: device(MosKind::N, wn, ln),
        pmos: device(MosKind::P, wp, lp),
    };
    let mut settling = Vec::new();
    for corner in &corners {
        settling.push(Settling {
            corner: corner.name.clone(),
            nmos_ns: settle_loaded(corner, MosKind::N, &electrode.nmos, cap, settle)? * 1e9,
            pmos_ns: settle_loaded(corner, MosKind::P, &electrode.pmos, cap, settle)? * 1e9,
        });
    }
    let slowest = settling
        .iter()
        .map(|s| s.nmos_ns.max(s.pmos_ns))
        .fold(0.0, f64::max);

    // UPB from a NAND and DOWN from a NOR, each sized as an inverter with its series pair doubled
    let target = spec.clkgen.edge_ns * 1e-9 / spec.clkgen.margin;
    let wiring = spec.clkgen.wiring_ff * 1e-15;
    let signal = |output: &str, on: &str, kind: MosKind, series: MosKind| -> Result<Driver, String> {
        let gates = dac2_gate(&corners, switches, on, kind)?;
        let inside = spec.clkgen.pin_wiring_ff * 1e-15;
        let (inverter, fall, rise) = size_driver(&corners, gates + wiring + inside, target)?;
        let reason = format!(
            "{:.1} fF (the dac2 {} gate {:.1} fF and {} fF of wiring): the least inverter with both edges within {:.2} ns at every corner, its series pair doubled",
            (gates + wiring) * 1e15,
            kind.name(),
            gates * 1e15,
            spec.clkgen.wiring_ff,
            target * 1e9
        );
        Ok(gate_driver(
            output,
            inverter,
            series,
            gates + wiring,
            fall,
            rise,
            reason,
        ))
    };
    let upb = signal("UPB", "B_d&y", MosKind::P, MosKind::N)?;
    let down = signal("DOWN", "B_d&yb", MosKind::N, MosKind::P)?;

    let reason = format!(
        "{:.2} pF on each electrode ({} pF of sensor and {} pF of line) with each device's own drain settles to {} uV of the rail within {:.0} ns, the {:.0} ns left of a phase after the longest B to B_d delay over {}; the least widths that do give N {:.2} um and P {:.2} um, and the weaker is widened to the stronger's current at tt, so the slowest rail step takes {:.0} ns",
        cap * 1e12,
        e.electrode_pf,
        e.parasitic_pf,
        spec.switching.settle_uv,
        limit * 1e9,
        window_ns,
        e.margin,
        least.0,
        least.1,
        slowest
    );
    Ok(Edrv {
        logic,
        electrode,
        load_pf: cap * 1e12,
        window_ns,
        settling,
        upb,
        down,
        reason,
    })
}

/// The loads of the logic benches as SPICE parameters, in F.
pub fn bench_values(clkgen: &Clkgen, edrv: &Edrv) -> String {
    let mut text =
        String::from("* loads of the clkgen and edrv benches, written by skold build from the sizing\n");
    for driver in clkgen.drivers.iter().chain([&edrv.upb, &edrv.down]) {
        text.push_str(&format!(
            ".param c_{} = {:.4e}\n",
            driver.output.to_lowercase(),
            driver.load_ff * 1e-15
        ));
    }
    text.push_str(&format!(".param c_electrode = {:.4e}\n", edrv.load_pf * 1e-12));
    text
}
