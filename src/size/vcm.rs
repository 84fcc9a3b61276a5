// Reset and reference levels

use super::caps::Caps;
use super::ota::CornerTables;
use super::units::{self, Array, MimModel};
use crate::pdk::Rules;
use crate::spec::{Corner, Spec, Vcm as VcmSpec};
use crate::tables::lookup::Table;
use serde::{Deserialize, Serialize};

/// Most series devices a stack may take.
pub const MOST_DEVICES: u32 = 64;

/// A stack's level at one corner, against the window it must keep there.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Level {
    pub corner: String,
    pub temp: f64,
    pub v: f64,
    pub low: f64,
    pub high: f64,
}

impl Level {
    pub fn margin(&self) -> f64 {
        (self.v - self.low).min(self.high - self.v)
    }
}

/// One long diode: `devices` series fingers of w by l on one gate, from the port to VSS.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq, Default)]
#[serde(deny_unknown_fields)]
pub struct Stack {
    pub port: String,
    pub current_ua: f64,
    pub w_um: f64,
    pub l_um: f64,
    pub devices: u32,
    pub levels: Vec<Level>,
    pub reason: String,
}

/// A bypass capacitor, its least value by corner and the array that draws it.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Bypass {
    pub port: String,
    pub least_pf: f64,
    pub reason: String,
}

/// What `skold size` writes for the vcm cell.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq, Default)]
#[serde(deny_unknown_fields)]
pub struct Vcm {
    pub vcmr: Stack,
    pub vcmx: Stack,
    pub c_dmid_pf: f64,
    pub bypasses: Vec<Bypass>,
    pub arrays: Vec<Array>,
}

/// Level of a long diode of `devices` fingers of w by l (um) carrying `current` (A). Series
/// fingers on one gate act as one device of the summed length, which carries the current of
/// `devices` times that of one finger's length at the same VGS, so the table is read at that
/// density. Drain and gate are one node, so VDS follows VGS.
pub fn level(table: &Table, current: f64, w_um: f64, l_um: f64, devices: u32) -> Result<f64, String> {
    let density = current * devices as f64 / w_um;
    let mut vds = 1.3;
    for _ in 0..4 {
        vds = table.at_current(density, w_um, l_um, 0.0, vds)?.vgs;
    }
    Ok(vds)
}

/// Levels of a stack of `devices` at every corner, with the window of each.
fn levels(
    tables: &[CornerTables],
    corners: &[Corner],
    current: f64,
    spec: &VcmSpec,
    devices: u32,
    window: &dyn Fn(&Corner) -> (f64, f64),
) -> Result<Vec<Level>, String> {
    corners
        .iter()
        .map(|corner| {
            let table = tables
                .iter()
                .find(|t| t.name == corner.name)
                .ok_or(format!("no tables for corner {}", corner.name))?;
            let (low, high) = window(corner);
            Ok(Level {
                corner: corner.name.clone(),
                temp: corner.temp,
                v: level(&table.nmos, current, spec.w_um, spec.l_um, devices)?,
                low,
                high,
            })
        })
        .collect()
}

fn least_margin(levels: &[Level]) -> f64 {
    levels.iter().map(Level::margin).fold(f64::INFINITY, f64::min)
}

/// The VCMR stack: the count whose least margin to the window is greatest. The window runs
/// from the switches' lowest VCMR to the lower of their highest and the tswitch's reset limit
/// at the corner's temperature.
pub fn size_vcmr(spec: &Spec, tables: &[CornerTables]) -> Result<Stack, String> {
    let corners = spec.run_corners();
    let [low, high] = spec.switching.vcmr;
    let window = |corner: &Corner| (low, high.min(VcmSpec::limit_at(&spec.vcm.reset_limit, corner.temp)));
    let current = spec.bias.ivr_ua * 1e-6;
    let mut best: Option<(f64, u32, Vec<Level>)> = None;
    for devices in 1..=MOST_DEVICES {
        let Ok(found) = levels(tables, &corners, current, &spec.vcm, devices, &window) else {
            continue;
        };
        let margin = least_margin(&found);
        if best.as_ref().map_or(true, |(m, _, _)| margin > *m) {
            best = Some((margin, devices, found));
        }
    }
    let (margin, devices, found) = best.ok_or("vcm: the tables give no level for any VCMR stack")?;
    if margin <= 0.0 {
        return Err(format!(
            "vcm: no VCMR stack of 1 to {MOST_DEVICES} fingers of {} by {} um on {} uA keeps the window at every corner (best {devices} fingers, {:.0} mV outside)",
            spec.vcm.w_um, spec.vcm.l_um, spec.bias.ivr_ua, -1000.0 * margin
        ));
    }
    let (v_low, v_high) = spread(&found);
    Ok(Stack {
        port: "VCMR".into(),
        current_ua: spec.bias.ivr_ua,
        w_um: spec.vcm.w_um,
        l_um: spec.vcm.l_um,
        devices,
        reason: format!(
            "{devices} series fingers of {} by {} um on one gate carry IVR = {} uA at {v_low:.3} to {v_high:.3} V over the corners, \
             the count with the greatest least margin ({:.0} mV) to the window from {low} V to the lower of {high} V and the \
             tswitch's reset limit at each corner's temperature; a long diode in strong inversion rises with temperature, so its \
             highest level falls at ss_hot and its lowest at ff_cold, both corners of the tables",
            spec.vcm.w_um,
            spec.vcm.l_um,
            spec.bias.ivr_ua,
            1000.0 * margin
        ),
        levels: found,
    })
}

/// The VCMX stack: the count whose level at tt lies nearest ota1's common mode.
pub fn size_vcmx(spec: &Spec, tables: &[CornerTables]) -> Result<Stack, String> {
    let corners = spec.run_corners();
    let target = spec.ota1.vcm;
    let window = |_: &Corner| (target, target);
    let current = spec.bias.ivx_ua * 1e-6;
    let mut best: Option<(f64, u32, Vec<Level>)> = None;
    for devices in 1..=MOST_DEVICES {
        let Ok(found) = levels(tables, &corners, current, &spec.vcm, devices, &window) else {
            continue;
        };
        let tt = found
            .iter()
            .find(|l| l.corner == "tt")
            .ok_or("vcm: the spec's corners hold no tt")?;
        let error = (tt.v - target).abs();
        if best.as_ref().map_or(true, |(e, _, _)| error < *e) {
            best = Some((error, devices, found));
        }
    }
    let (error, devices, found) = best.ok_or("vcm: the tables give no level for any VCMX stack")?;
    let (v_low, v_high) = spread(&found);
    Ok(Stack {
        port: "VCMX".into(),
        current_ua: spec.bias.ivx_ua,
        w_um: spec.vcm.w_um,
        l_um: spec.vcm.l_um,
        devices,
        reason: format!(
            "{devices} series fingers of {} by {} um on one gate carry IVX = {} uA within {:.0} mV of ota1's vcm of {target} V at tt, \
             the nearest count, and at {v_low:.3} to {v_high:.3} V over the corners",
            spec.vcm.w_um,
            spec.vcm.l_um,
            spec.bias.ivx_ua,
            1000.0 * error
        ),
        levels: found,
    })
}

fn spread(levels: &[Level]) -> (f64, f64) {
    let low = levels.iter().map(|l| l.v).fold(f64::INFINITY, f64::min);
    let high = levels.iter().map(|l| l.v).fold(f64::NEG_INFINITY, f64::max);
    (low, high)
}

/// Capacitance on DMID in phase A, in pF: the sensor, its parasitic and C_cds.
pub fn c_dmid_pf(spec: &Spec, caps: &Caps) -> Result<f64, String> {
    let c_cds = caps.pf("c_cds").ok_or("vcm: the sizing has no c_cds")?;
    Ok(2.0 * spec.modulator.sensor_c0_pf + spec.modulator.cp_mid_pf + c_cds)
}

/// Charge in pC that the returning electrode moves at the supply `vdd`: VDD C0 (1 + FS).
pub fn kick_pc(spec: &Spec, vdd: f64) -> f64 {
    vdd * spec.modulator.sensor_c0_pf * (1.0 + spec.modulator.full_scale)
}

/// Least VCMR bypass in pF at one corner: the kick, shared by DMID and the bypass, lifts VCMR
/// from the stack's level at most to the kick limit.
pub fn vcmr_bypass_pf(kick_pc: f64, level: f64, limit: f64, c_dmid_pf: f64) -> Result<f64, String> {
    let room = limit - level;
    if !(room > 0.0) {
        return Err(format!(
            "vcm: VCMR of {level:.3} V leaves no room below the kick limit of {limit:.3} V"
        ));
    }
    Ok((kick_pc / room - c_dmid_pf).max(0.0))
}

/// Least VCMX bypass in pF. A step of VCMX between the ends of phase A and B moves the charge
/// of C_cds in series with the rest of DMID, C_eff = C_cds (C_DMID - C_cds) / C_DMID, into
/// C_int1. The diode and its bias source each leave about kT/C on the bypass, and both samples
/// count, so the term is 2 C_eff^2 kT / C_vcmx against the reset noise kT C_DMID.
pub fn vcmx_bypass_pf(c_cds_pf: f64, c_dmid_pf: f64, share: f64) -> f64 {
    let effective = c_cds_pf * (c_dmid_pf - c_cds_pf) / c_dmid_pf;
    2.0 * effective * effective / (share * c_dmid_pf)
}

/// One bypass drawn as a MIM array of the least area that holds at least its value.
pub fn array(rules: &Rules, model: &MimModel, cell: &str, port: &str, pf: f64) -> Result<Array, String> {
    let choice = units::choose(rules, model, &[pf], &units::sides(rules), units::COUNT_TOLERANCE)
        .map_err(|e| format!("{cell}: {e}"))?;
    let fit = choice.fits[0];
    let mut array = units::drawn(rules, model, choice.side, &fit, cell, cell, "vcm", pf);
    array.reason = format!(
        "the bypass of {port}: {} units of {} um ({:.2} fF) on a {} by {} grid, the least area within {:.1} % of {pf:.3} pF",
        fit.count,
        choice.side as f64 / 1000.0,
        array.unit_ff,
        fit.rows,
        fit.columns,
        100.0 * units::COUNT_TOLERANCE
    );
    Ok(array)
}

/// Size both stacks and both bypasses.
pub fn size(
    spec: &Spec,
    tables: &[CornerTables],
    caps: &Caps,
    rules: &Rules,
    model: &MimModel,
) -> Result<Vcm, String> {
    let vcmr = size_vcmr(spec, tables)?;
    let vcmx = size_vcmx(spec, tables)?;
    let c_dmid = c_dmid_pf(spec, caps)?;
    let c_cds = caps.pf("c_cds").ok_or("vcm: the sizing has no c_cds")?;

    // the VCMR bypass at the corner that needs most
    let mut least = 0.0;
    let mut worst = String::new();
    for (level, corner) in vcmr.levels.iter().zip(spec.run_corners()) {
        let kick = kick_pc(spec, corner.vdd);
        let limit = VcmSpec::limit_at(&spec.vcm.kick_limit, corner.temp);
        let pf = vcmr_bypass_pf(kick, level.v, limit, c_dmid)?;
        if pf >= least {
            least = pf;
            worst = format!(
                "{}: a kick of {kick:.2} pC from {:.3} V to the kick limit of {limit:.3} V",
                corner.name, level.v
            );
        }
    }
    let vcmr_pf = least.max(1.0);
    let vcmx_pf = vcmx_bypass_pf(c_cds, c_dmid, spec.vcm.vcmx_noise_share);
    let bypasses = vec![
        Bypass {
            port: "VCMR".into(),
            least_pf: vcmr_pf,
            reason: format!(
                "the electrode's kick VDD C0 (1 + FS), shared by the {c_dmid:.2} pF on DMID and the bypass, may lift VCMR at most to the \
                 level at which the tswitch still resets within phase A; {worst} needs {least:.3} pF, and the bypass takes at least 1 pF"
            ),
        },
        Bypass {
            port: "VCMX".into(),
            least_pf: vcmx_pf,
            reason: format!(
                "VCMX's sampled noise, 2 C_eff^2 kT / C with C_eff = {:.3} pF, within {} of DMID's reset noise kT {c_dmid:.2} pF",
                c_cds * (c_dmid - c_cds) / c_dmid,
                spec.vcm.vcmx_noise_share
            ),
        },
    ];
    let arrays = vec![
        array(rules, model, "cvcmr", "VCMR", vcmr_pf)?,
        array(rules, model, "cvcmx", "VCMX", vcmx_pf)?,
    ];
    Ok(Vcm {
        vcmr,
        vcmx,
        c_dmid_pf: c_dmid,
        bypasses,
        arrays,
    })
}
