// Comparator sizing

use super::caps::Caps;
use super::ota::CornerTables;
use crate::pdk::{MosKind, Process};
use crate::spec::{Cmp, Spec};
use crate::tables::lookup::{Point, Table};
use crate::tables::on_grid;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

/// Narrowest and widest finger of the gm/ID tables, in um.
const NARROWEST: f64 = 1.0;
const WIDEST: f64 = 5.0;

/// Every device of the comparator, in the order of the sizing.
pub const DEVICES: [&str; 23] = [
    "M1", "M2", "MT", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10", "MNI1", "MNI2", "MPI1", "MPI2", "MNA",
    "MNB", "MNC", "MND", "MPA", "MPB", "MPC", "MPD",
];

/// One sized device with the reason for its size.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Device {
    pub name: String,
    pub kind: MosKind,
    pub w_um: f64,
    pub l_um: f64,
    pub fingers: u32,
    pub reason: String,
}

/// The comparator's sizes, the bars they were sized for and what the sizing predicts.
#[derive(Serialize, Deserialize, Clone, Debug, Default, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Sizing {
    /// largest |mean| + 3 sigma of the input-referred offset, in mV
    pub offset_bar_mv: f64,
    /// predicted sigma of the input-referred offset at tt, in mV
    pub sigma_mv: f64,
    /// predicted decision time for the spec's input at each corner, in ns
    pub decision_ns: BTreeMap<String, f64>,
    pub reasons: Vec<String>,
    pub devices: Vec<Device>,
}

impl Sizing {
    /// A device of the sizing by name.
    pub fn device(&self, name: &str) -> Result<&Device, String> {
        self.devices
            .iter()
            .find(|d| d.name == name)
            .ok_or(format!("cmp: no size for {name} (run skold size)"))
    }
}

/// Threshold and current-factor mismatch of the kit's 3.3 V devices: one sigma of a device of
/// 1 um2, in V and as a fraction.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Mismatch {
    pub vt_n: f64,
    pub vt_p: f64,
    pub beta_n: f64,
    pub beta_p: f64,
}

impl Mismatch {
    pub fn vt(&self, kind: MosKind) -> f64 {
        match kind {
            MosKind::N => self.vt_n,
            MosKind::P => self.vt_p,
        }
    }
}

/// Read the mismatch parameters of sg13_hv_nmos and sg13_hv_pmos from the kit's ngspice
/// mismatch library. `origin` names the text in messages.
pub fn parse_mismatch(text: &str, origin: &str) -> Result<Mismatch, String> {
    let value = |name: &str| -> Result<f64, String> {
        let mut found = None;
        for line in text.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            if let [".param", key, "=", number] = words.as_slice() {
                if *key == name {
                    let parsed: f64 = number
                        .parse()
                        .map_err(|_| format!("{origin}: {name} = {number} is not a number"))?;
                    if found.is_some() {
                        return Err(format!("{origin}: {name} is set twice"));
                    }
                    found = Some(parsed);
                }
            }
        }
        match found {
            Some(v) if v.is_finite() && v > 0.0 => Ok(v),
            Some(v) => Err(format!("{origin}: {name} = {v} is not positive")),
            None => Err(format!("{origin}: no .param {name}")),
        }
    };
    Ok(Mismatch {
        vt_n: value("sg13g2_hv_nmos_delvto_mm")?,
        vt_p: value("sg13g2_hv_pmos_delvto_mm")?,
        beta_n: value("sg13g2_hv_nmos_factuo_mm")?,
        beta_p: value("sg13g2_hv_pmos_factuo_mm")?,
    })
}

/// The mismatch library of the kit under `kit` (its libs.tech folder).
pub fn read_mismatch(kit: &Path) -> Result<Mismatch, String> {
    let path = kit.join("ngspice/models/sg13g2_moshv_mismatch.lib");
    let text = std::fs::read_to_string(&path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
    parse_mismatch(&text, &path.display().to_string())
}

/// The offset bar in V: the share of ota2's room that v2's swing leaves, at the corner where
/// the least is left. The loop moves v2's mean to the comparator's threshold, so the offset
/// comes out of that room.
pub fn offset_bar(cmp: &Cmp, caps: &Caps) -> Result<(f64, String), String> {
    let corner = caps
        .ranges
        .iter()
        .filter(|r| r.cell == "ota2")
        .map(|r| (r, r.half() - caps.a1 * caps.c2 * caps.swing2 * r.vdd / 2.0))
        .min_by(|a, b| a.1.total_cmp(&b.1))
        .ok_or("cmp: no output range of ota2")?;
    let (range, left) = corner;
    if !(left > 0.0) {
        return Err(format!(
            "cmp: v2's swing leaves no room in ota2's range at {} ({:.3} V)",
            range.corner, left
        ));
    }
    let bar = cmp.headroom_share * left;
    Ok((
        bar,
        format!(
            "{:.0} % of the {:.1} mV that v2's swing ({:.3} a1 c2 VDD/2) leaves of ota2's room {:.3} V at {}, \
             because the loop carries v2's mean to the comparator's threshold",
            cmp.headroom_share * 100.0,
            left * 1e3,
            caps.swing2,
            range.half(),
            range.corner
        ),
    ))
}

/// The bias at which a device sits at `vgs`, found by bisection over gm/ID.
pub fn at_vgs(
    table: &Table,
    vgs: f64,
    finger_um: f64,
    l_um: f64,
    vsb: f64,
    vds: f64,
) -> Result<Point, String> {
    let point = |gm_id: f64| table.at(gm_id, finger_um, l_um, vsb, vds);
    // gm/ID on a geometric grid, since a device in triode at a high VGS sits near 0.2
    let steps: Vec<f64> = (0..=260).map(|k| 0.02 * 1.03f64.powi(k)).collect();
    let mut bracket = None;
    let mut previous: Option<(f64, f64)> = None;
    for &gm_id in &steps {
        let Ok(found) = point(gm_id) else { continue };
        if let Some((low, low_vgs)) = previous {
            if (low_vgs - vgs) * (found.vgs - vgs) <= 0.0 {
                bracket = Some((low, gm_id));
                break;
            }
        }
        previous = Some((gm_id, found.vgs));
    }
    let (mut low, mut high) = bracket.ok_or(format!(
        "no bias of the tables sits at VGS {vgs:.3} V at L {l_um} um"
    ))?;
    for _ in 0..40 {
        let middle = 0.5 * (low + high);
        if (point(low)?.vgs - vgs) * (point(middle)?.vgs - vgs) <= 0.0 {
            high = middle;
        } else {
            low = middle;
        }
    }
    point(0.5 * (low + high))
}

/// Sizes in um of the device groups that the decision time depends on.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Widths {
    pub pair: f64,
    pub pair_l: f64,
    pub tail: f64,
    pub tail_l: f64,
    pub latch_n: f64,
    pub latch_p: f64,
    pub gate_n: f64,
    pub gate_p: f64,
}

/// Highest VGS at which the tail is read. Its gate sits at VDD, but the tables blend sweeps of
/// neighbouring VDS whose least gm/ID differ, so a device in triode cannot be read much above
/// 3 V. At tt and ff_cold the tail's current reads low, and their decision times high.
const TOP_VGS: f64 = 3.0;

/// The decision time of the hand model at one corner, in ns, by its three parts.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Decision {
    /// both latch nodes fall by |VTP| on the pair's current before the PMOS conduct
    pub integrate: f64,
    /// the latch regenerates from the difference built so far to VDD/2
    pub regenerate: f64,
    /// the inverter and the SR latch's NOR gates carry the decision to Y at VDD/2
    pub latch: f64,
    /// gain from the input to the latch nodes' difference at the end of the integration
    pub gain: f64,
    /// the pair's gm/ID and current per side in uA, and the tail node in V
    pub gm_id: f64,
    pub current_ua: f64,
    pub tail_v: f64,
    /// capacitance of one latch node, in fF
    pub node_ff: f64,
}

impl Decision {
    pub fn total(&self) -> f64 {
        self.integrate + self.regenerate + self.latch
    }
}

fn finger(w: f64) -> f64 {
    w.min(WIDEST)
}

/// The hand model of the decision time at one corner for an input of `vin` V.
pub fn decision(
    corner: &CornerTables,
    cmp: &Cmp,
    vcm: f64,
    widths: &Widths,
    vin: f64,
) -> Result<Decision, String> {
    let half = corner.vdd / 2.0;
    let (ln, lp) = (
        Process::Sg13g2Hv.device(MosKind::N).min_l as f64 / 1000.0,
        Process::Sg13g2Hv.device(MosKind::P).min_l as f64 / 1000.0,
    );
    let at = |e: String| format!("cmp at {}: {e}", corner.name);

    // find the tail node, where the pair's current meets what the tail carries in triode
    let pair_at = |node: f64| {
        at_vgs(
            &corner.nmos,
            vcm - node,
            finger(widths.pair),
            widths.pair_l,
            node,
            half - node,
        )
    };
    let tail_at = |node: f64| {
        at_vgs(
            &corner.nmos,
            corner.vdd.min(TOP_VGS),
            finger(widths.tail),
            widths.tail_l,
            0.0,
            node,
        )
    };
    let excess = |node: f64| -> Result<f64, String> {
        Ok(2.0 * pair_at(node)?.id_per_um * widths.pair - tail_at(node)?.id_per_um * widths.tail)
    };
    // start from the highest node at which the tables still hold the pair, short of its
    // weak-inversion peak
    let mut high = vcm - 0.3;
    while pair_at(high).is_err() && high > 0.1 {
        high -= 0.01;
    }
    let mut low = 0.05;
    if !(excess(low).map_err(at)? > 0.0 && excess(high).map_err(at)? < 0.0) {
        return Err(at(format!(
            "no tail node between {low} and {high} V balances the pair and the tail"
        )));
    }
    for _ in 0..40 {
        let middle = 0.5 * (low + high);
        if excess(middle).map_err(at)? > 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    let tail_v = 0.5 * (low + high);
    let pair = pair_at(tail_v).map_err(at)?;
    let current = pair.id_per_um * widths.pair;
    let gm_id = pair.gm_id;

    // read the latch devices and the inverters' inputs at mid-rail
    let latch_n = at_vgs(&corner.nmos, half, finger(widths.latch_n), ln, 0.0, half).map_err(at)?;
    let latch_p = at_vgs(&corner.pmos, half, finger(widths.latch_p), lp, 0.0, half).map_err(at)?;
    let gate_n = at_vgs(&corner.nmos, half, finger(widths.gate_n), ln, 0.0, half).map_err(at)?;
    let gate_p = at_vgs(&corner.pmos, half, finger(widths.gate_p), lp, 0.0, half).map_err(at)?;
    let wiring = cmp.wiring_ff * 1e-15;
    let node = latch_n.cgg_per_um * widths.latch_n
        + latch_p.cgg_per_um * widths.latch_p
        + gate_n.cgg_per_um * widths.gate_n
        + gate_p.cgg_per_um * widths.gate_p
        + wiring;
    let gm = latch_n.gm_id * latch_n.id_per_um * widths.latch_n
        + latch_p.gm_id * latch_p.id_per_um * widths.latch_p;

    // integrate, then regenerate from the difference built so far
    // The pair's drain node starts precharged to VDD and must fall by VTN before the latch
    // nmos conducts, and then falls with the latch node, so the pair's current discharges
    // both. Half the wiring allowance is taken for the drain node.
    let vtp = latch_p.vt.abs();
    let vtn = latch_n.vt.abs();
    let drain = latch_n.cgg_per_um * widths.latch_n + pair.cgg_per_um * widths.pair / 2.0 + wiring / 2.0;
    let integrate = (drain * vtn + (node + drain) * vtp) / current;
    let gain = gm_id * vtp;
    let start = gain * vin;
    let regenerate = if start >= half {
        0.0
    } else {
        node / gm * (half / start).ln()
    };

    // carry the decision to Y: the inverter lifts SN while LN passes mid-rail, then the NOR
    // pulls YN down and Y rises through two pmos in series, each gate driven rail to rail
    let rail = corner.vdd.min(TOP_VGS);
    let driven_n = at_vgs(&corner.nmos, rail, finger(widths.gate_n), ln, 0.0, half).map_err(at)?;
    let driven_p = at_vgs(&corner.pmos, rail, finger(widths.gate_p), lp, 0.0, half).map_err(at)?;
    let gates = gate_n.cgg_per_um * widths.gate_n + gate_p.cgg_per_um * widths.gate_p;
    let inverter = (wiring + 2.0 * gates) * half / (gate_p.id_per_um * widths.gate_p);
    let output = cmp.load_ff * 1e-15 + wiring + 2.0 * gates;
    let fall = output * half / (driven_n.id_per_um * widths.gate_n);
    let rise = output * half / (driven_p.id_per_um * widths.gate_p / 2.0);
    let latch = inverter + fall + rise;

    let decision = Decision {
        integrate: integrate * 1e9,
        regenerate: regenerate * 1e9,
        latch: latch * 1e9,
        gain,
        gm_id,
        current_ua: current * 1e6,
        tail_v,
        node_ff: node * 1e15,
    };
    if !decision.total().is_finite() || decision.total() <= 0.0 {
        return Err(at(format!(
            "the hand model gives a decision time of {} ns",
            decision.total()
        )));
    }
    Ok(decision)
}

/// One sigma of the input-referred offset in V: the pair's threshold and current factor, and
/// the latch's thresholds divided by the gain that the pair builds before the latch regenerates.
pub fn offset_sigma(
    mismatch: &Mismatch,
    widths: &Widths,
    latch_l: (f64, f64),
    pair_gm_id: f64,
    gain: f64,
) -> f64 {
    let pair_area = widths.pair * widths.pair_l;
    let pair_vt = 2.0 * mismatch.vt_n.powi(2) / pair_area;
    let pair_beta = 2.0 * (mismatch.beta_n / pair_gm_id).powi(2) / pair_area;
    let latch = 2.0 * mismatch.vt_n.powi(2) / (widths.latch_n * latch_l.0)
        + 2.0 * mismatch.vt_p.powi(2) / (widths.latch_p * latch_l.1);
    (pair_vt + pair_beta + latch / (gain * gain)).sqrt()
}

/// Size the comparator from its offset bar, the kit's mismatch and the decision time at the
/// spec's corners.
pub fn size(
    spec: &Spec,
    caps: &Caps,
    tables: &[CornerTables],
    mismatch: &Mismatch,
) -> Result<Sizing, String> {
    let cmp = &spec.cmp;
    let vcm = spec.ota2.vcm;
    let process = spec.process;
    let (ln, lp) = (
        process.device(MosKind::N).min_l as f64 / 1000.0,
        process.device(MosKind::P).min_l as f64 / 1000.0,
    );
    let um = |nm: i64| nm as f64 / 1000.0;
    let mut reasons = Vec::new();

    // take the offset bar and size the pair from it
    let (bar, bar_reason) = offset_bar(cmp, caps)?;
    reasons.push(format!(
        "offset bar {:.1} mV (|mean| + 3 sigma): {bar_reason}",
        bar * 1e3
    ));
    let sigma_pair = bar / 3.0 * cmp.pair_share.sqrt();
    let area = 2.0 * mismatch.vt_n.powi(2) / sigma_pair.powi(2);
    let wanted = area / ln;
    let pair_w = um(on_grid(wanted)).max(NARROWEST);
    let pair_reason = format!(
        "{:.0} % of the offset variance, sigma {:.1} mV, needs W L >= 2 ({:.1} mV um)^2 / sigma^2 = {area:.3} um2 at \
         the least L; {}",
        cmp.pair_share * 100.0,
        sigma_pair * 1e3,
        mismatch.vt_n * 1e3,
        if wanted > NARROWEST {
            format!("{wanted:.3} um")
        } else {
            format!("{wanted:.3} um is below the tables' least finger, so {NARROWEST} um")
        }
    );

    // find the longest tail that keeps the slowest corner's decision under the bar over the margin
    // The tail sits in triode with its gate at VDD and sets the pair's current. The less
    // current, the higher the pair's gm/ID and its gain gm/ID |VTP| ahead of the latch, which
    // divides the latch's mismatch and the imbalance of the drawn latch nodes alike.
    let target = cmp.decision_ns / cmp.decision_margin;
    let vin = cmp.decision_mv * 1e-3;
    let longest = process.table_lengths(MosKind::N).1 as f64 / 1000.0;
    let sized = |tail_l: f64| Widths {
        pair: pair_w,
        pair_l: ln,
        tail: NARROWEST,
        tail_l,
        latch_n: NARROWEST,
        latch_p: NARROWEST,
        gate_n: NARROWEST,
        gate_p: NARROWEST,
    };
    let predict = |tail_l: f64| -> Result<(BTreeMap<String, Decision>, String, Decision), String> {
        let mut out = BTreeMap::new();
        for corner in tables {
            out.insert(
                corner.name.clone(),
                decision(corner, cmp, vcm, &sized(tail_l), vin)?,
            );
        }
        let (name, worst) = out
            .iter()
            .max_by(|a, b| a.1.total().total_cmp(&b.1.total()))
            .map(|(n, d)| (n.clone(), *d))
            .ok_or("cmp: the spec has no corners")?;
        Ok((out, name, worst))
    };
    let meets = |tail_l: f64| -> Result<bool, String> { Ok(predict(tail_l)?.2.total() <= target) };
    let tail_l = if meets(longest)? {
        longest
    } else if !meets(ln)? {
        return Err(format!(
            "cmp: even a tail of the least length decides {} mV in more than {target:.2} ns at some corner",
            cmp.decision_mv
        ));
    } else {
        let (mut short, mut long) = (on_grid(ln), on_grid(longest));
        while long - short > crate::pdk::GRID {
            let middle = (short + long) / 2 / crate::pdk::GRID * crate::pdk::GRID;
            if meets(um(middle))? {
                short = middle;
            } else {
                long = middle;
            }
        }
        um(short)
    };
    let widths = sized(tail_l);
    let (predicted, corner, worst) = predict(tail_l)?;
    let timing = format!(
        "{:.2} ns to integrate |VTP| on {:.1} fF at {:.2} uA a side (gm/ID {:.1}), {:.2} ns to regenerate from a gain \
         of {:.2}, {:.2} ns through the inverter and the SR latch",
        worst.integrate,
        worst.node_ff,
        worst.current_ua,
        worst.gm_id,
        worst.regenerate,
        worst.gain,
        worst.latch
    );
    let tail_reason = format!(
        "{} tail that decides {} mV within {} ns / {} = {target:.2} ns at the slowest corner, {corner}: {timing}",
        if tail_l == longest { "the tables' longest" } else { "longest" },
        cmp.decision_mv,
        cmp.decision_ns,
        cmp.decision_margin,
    );
    reasons.push(format!("decision: {tail_reason}"));
    let latch_reason = format!(
        "the tables' least finger at the least L: regeneration takes {:.2} ns of the decision at {corner}, and a \
         wider latch loads LN and LP by as much as it adds gm",
        worst.regenerate
    );

    // predict the offset at tt
    let tt = tables
        .iter()
        .find(|c| c.name == "tt")
        .ok_or("cmp: the offset is predicted at tt, and there are no tt tables")?;
    let at_tt = predicted.get(&tt.name).ok_or("cmp: no prediction at tt")?;
    let tt_gain = at_tt.gain;
    let sigma = offset_sigma(mismatch, &widths, (ln, lp), at_tt.gm_id, tt_gain);
    reasons.push(format!(
        "offset: sigma {:.1} mV predicted at tt (pair gm/ID {:.2}, gain {:.2} ahead of the latch), 3 sigma {:.1} mV \
         against the bar's {:.1} mV",
        sigma * 1e3,
        at_tt.gm_id,
        tt_gain,
        3.0 * sigma * 1e3,
        bar * 1e3
    ));
    if 3.0 * sigma > bar {
        return Err(format!(
            "cmp: the predicted offset 3 sigma {:.1} mV exceeds the bar of {:.1} mV",
            3.0 * sigma * 1e3,
            bar * 1e3
        ));
    }

    // estimate the precharge time at the slowest corner
    let slow = tables
        .iter()
        .find(|c| c.name == corner)
        .ok_or("cmp: slowest corner lost")?;
    let precharge = at_vgs(&slow.pmos, slow.vdd, NARROWEST, lp, 0.0, slow.vdd / 2.0)?;
    let recharge_ns = worst.node_ff * 1e-15 * slow.vdd / (precharge.id_per_um * NARROWEST) * 1e9;

    let device = |name: &str, kind: MosKind, w: f64, l: f64, fingers: u32, reason: &str| Device {
        name: name.into(),
        kind,
        w_um: w,
        l_um: l,
        fingers,
        reason: reason.into(),
    };
    let precharge_reason = format!(
        "the tables' least finger at the least L: recharges a latch node in about {recharge_ns:.2} ns at {corner}, \
         far inside the low half of STB"
    );
    let gate_reason = "the tables' least finger at the least L: the inverters' and the SR latch's part of the decision time \
                       is counted above";
    let mut devices = vec![
        device("M1", MosKind::N, pair_w, ln, 1, &pair_reason),
        device("M2", MosKind::N, pair_w, ln, 1, &pair_reason),
        device("MT", MosKind::N, widths.tail, widths.tail_l, 1, &tail_reason),
    ];
    for (name, kind, w, l) in [
        ("M3", MosKind::N, widths.latch_n, ln),
        ("M4", MosKind::N, widths.latch_n, ln),
        ("M5", MosKind::P, widths.latch_p, lp),
        ("M6", MosKind::P, widths.latch_p, lp),
    ] {
        devices.push(device(name, kind, w, l, 1, &latch_reason));
    }
    for name in ["M7", "M8", "M9", "M10"] {
        devices.push(device(name, MosKind::P, NARROWEST, lp, 1, &precharge_reason));
    }
    for name in ["MNI1", "MNI2"] {
        devices.push(device(name, MosKind::N, NARROWEST, ln, 1, gate_reason));
    }
    for name in ["MPI1", "MPI2"] {
        devices.push(device(name, MosKind::P, NARROWEST, lp, 1, gate_reason));
    }
    for name in ["MNA", "MNB", "MNC", "MND"] {
        devices.push(device(name, MosKind::N, NARROWEST, ln, 1, gate_reason));
    }
    for name in ["MPA", "MPB", "MPC", "MPD"] {
        devices.push(device(name, MosKind::P, NARROWEST, lp, 1, gate_reason));
    }
    Ok(Sizing {
        offset_bar_mv: bar * 1e3,
        sigma_mv: sigma * 1e3,
        decision_ns: predicted.iter().map(|(k, d)| (k.clone(), d.total())).collect(),
        reasons,
        devices,
    })
}
