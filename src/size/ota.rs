// Current-mirror OTA sizing

use crate::pdk::MosKind;
use crate::spec::{Ota, Role};
use crate::tables::lookup::Table;
use crate::tables::{fewest_fingers, on_grid};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// Tables of both devices at one corner.
pub struct CornerTables {
    pub name: String,
    pub vdd: f64,
    pub nmos: Table,
    pub pmos: Table,
}

/// One sized device with the reason for each choice.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Device {
    pub name: String,
    pub kind: MosKind,
    pub w_um: f64,
    pub l_um: f64,
    pub fingers: u32,
    pub current_ua: f64,
    pub gm_id: f64,
    pub reason: String,
}

/// Small-signal values of one device at a corner.
#[derive(Serialize, Deserialize, Clone, Debug, Default)]
pub struct Small {
    pub gm: f64,
    pub gds: f64,
    pub cgg: f64,
}

#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Sizing {
    pub cell: String,
    pub devices: Vec<Device>,
    pub supply_ua: f64,
    pub predicted_gain_db: BTreeMap<String, f64>,
    pub predicted: BTreeMap<String, BTreeMap<String, Small>>,
    pub reasons: Vec<String>,
}

/// Every device of the OTA, in the order of the sizing.
pub const DEVICES: [&str; 13] = [
    "M1", "M2", "M3", "M4", "M5", "M6", "MBP", "ML3", "ML4", "M7", "M8", "MBN", "M0",
];

impl Sizing {
    /// Refuse a sizing that lacks a device, or a prediction of a device or of the gain at
    /// one of `corners`.
    pub fn complete(&self, corners: &[String]) -> Result<(), String> {
        let names: Vec<&str> = self.devices.iter().map(|d| d.name.as_str()).collect();
        if names != DEVICES {
            return Err(format!(
                "{} holds devices {} where the generator draws {}",
                self.cell,
                names.join(" "),
                DEVICES.join(" ")
            ));
        }
        for corner in corners {
            let predicted = self
                .predicted
                .get(corner)
                .ok_or(format!("{}: no prediction at {corner}", self.cell))?;
            if let Some(device) = DEVICES.iter().find(|d| !predicted.contains_key(**d)) {
                return Err(format!("{}: no prediction of {device} at {corner}", self.cell));
            }
            if !self.predicted_gain_db.contains_key(corner) {
                return Err(format!("{}: no predicted gain at {corner}", self.cell));
            }
        }
        Ok(())
    }
}

/// Widest finger of the tables, and the narrowest.
const WIDEST: f64 = 5.0;
const NARROWEST: f64 = 1.0;

/// Node voltages of the OTA at its quiescent point, the output at the common-mode level.
struct Nodes {
    n3: f64,
    n5: f64,
    tail: f64,
    ibn: f64,
    ibp: f64,
}

impl Nodes {
    /// A first guess, before any VGS is known.
    fn initial(vdd: f64, vcm: f64) -> Nodes {
        Nodes {
            n3: vdd - 1.0,
            n5: 0.8,
            tail: (vcm - 0.9).max(0.2),
            ibn: 0.8,
            ibp: vdd - 1.0,
        }
    }

    /// VDS and VSB magnitudes of a device.
    fn bias(&self, name: &str, vdd: f64, vcm: f64) -> (f64, f64) {
        match name {
            "M1" | "M2" => (self.n3 - self.tail, self.tail),
            "M3" | "M4" | "ML3" | "ML4" => (vdd - self.n3, 0.0),
            "M5" => (vdd - self.n5, 0.0),
            "M6" => (vdd - vcm, 0.0),
            "MBP" => (vdd - self.ibp, 0.0),
            "M7" => (self.n5, 0.0),
            "M8" => (vcm, 0.0),
            "MBN" => (self.ibn, 0.0),
            _ => (self.tail, 0.0),
        }
    }
}

fn table<'a>(corner: &'a CornerTables, kind: MosKind) -> &'a Table {
    if kind == MosKind::N {
        &corner.nmos
    } else {
        &corner.pmos
    }
}

/// Finger width on the 10 nm grid and finger count of a device from its current
/// and its role's gm/ID at tt, biased as `device` at the first-guess node voltages.
fn unit(
    tt: &CornerTables,
    vcm: f64,
    kind: MosKind,
    device: &str,
    spec: &Role,
    current: f64,
    even: bool,
) -> Result<(f64, u32), String> {
    let (vds, vsb) = Nodes::initial(tt.vdd, vcm).bias(device, tt.vdd, vcm);
    let table = table(tt, kind);

    // settle the finger width, since the current density depends on it a little
    let mut finger = 2000;
    let mut sized = (0.0, 1);
    for _ in 0..5 {
        let point = table.at(spec.gm_id, finger as f64 / 1000.0, spec.l_um, vsb, vds)?;
        let total = current / point.id_per_um;
        if !total.is_finite() {
            return Err(format!("{device}: the table gives {:.3e} A/um", point.id_per_um));
        }
        let (next, fingers) = fewest_fingers(on_grid(total), even, table.finger_edges())
            .map_err(|e| format!("{device}: {e}; raise its current, its gm/ID or its length"))?;
        let settled = next == finger;
        sized = (total, fingers);
        finger = next;
        if settled {
            break;
        }
    }
    let (total, fingers) = sized;
    Ok(((total / fingers as f64 * 100.0).round() / 100.0, fingers))
}

/// Size the OTA from the tables and predict its gain at every corner.
pub fn size(cell: &str, ota: &Ota, corners: &[CornerTables]) -> Result<Sizing, String> {
    // bias units set the mirror ratios of the tail and of the I_L sources
    let (tail_units, source_units) = ota.bias_units(cell)?;

    let fail = |e: String| format!("{cell}: {e}");
    let tt = corners.iter().find(|c| c.name == "tt").ok_or(fail(
        "the widths are set at tt, and there are no tt tables".into(),
    ))?;
    let at_tt = |device: &'static str, role: &'static str| {
        move |e: String| {
            let e = e.strip_prefix(&format!("{device}: ")).unwrap_or(&e).to_string();
            format!("{cell}: {device} at tt, sized from {cell}.{role}: {e}")
        }
    };
    let i1 = ota.tail_ua * 1e-6 / 2.0;
    let diode_current = (1.0 - ota.alpha) * i1;
    let load_current = ota.alpha * i1;
    let branch = ota.mirror_ratio as f64 * diode_current;

    let mut devices = Vec::new();
    let mut add = |names: &[&str],
                   kind: MosKind,
                   role: &Role,
                   current: f64,
                   (finger, fingers): (f64, u32),
                   reason: &str| {
        for name in names {
            devices.push(Device {
                name: name.to_string(),
                kind,
                w_um: finger * fingers as f64,
                l_um: role.l_um,
                fingers,
                current_ua: current * 1e6,
                gm_id: role.gm_id,
                reason: reason.into(),
            });
        }
    };
    let times = |(finger, fingers): (f64, u32), k: u32| (finger, fingers * k);
    let (n, p, vcm) = (MosKind::N, MosKind::P, ota.vcm);

    // input pair, matched in common centroid
    let input = unit(tt, vcm, n, "M1", &ota.input, i1, true).map_err(at_tt("M1", "input"))?;
    add(
        &["M1", "M2"],
        n,
        &ota.input,
        i1,
        input,
        "input pair: gm/ID and L from the spec, W from the tt table at half the tail current",
    );

    // diodes, and output devices at the mirror ratio
    let diode = unit(tt, vcm, p, "M3", &ota.mirror, diode_current, true).map_err(at_tt("M3", "mirror"))?;
    add(
        &["M3", "M4"],
        p,
        &ota.mirror,
        diode_current,
        diode,
        "mirror diode: carries (1 - alpha) of the input current",
    );
    let b = ota.mirror_ratio;
    add(
        &["M5", "M6"],
        p,
        &ota.mirror,
        branch,
        times(diode, b),
        "mirror output: the diode's finger repeated mirror_ratio times",
    );

    // I_L sources from the PMOS bias unit
    let source =
        unit(tt, vcm, p, "MBP", &ota.source, ota.ibp_ua * 1e-6, false).map_err(at_tt("MBP", "source"))?;
    add(
        &["MBP"],
        p,
        &ota.source,
        ota.ibp_ua * 1e-6,
        source,
        "I_L bias diode: one unit at ibp_ua",
    );
    let k = source_units;
    add(
        &["ML3", "ML4"],
        p,
        &ota.source,
        load_current,
        times(source, k),
        "I_L source: alpha of the input current, long for a high output resistance",
    );

    // NMOS mirror to the output
    let sink = unit(tt, vcm, n, "M7", &ota.sink, branch, true).map_err(at_tt("M7", "sink"))?;
    add(
        &["M7", "M8"],
        n,
        &ota.sink,
        branch,
        sink,
        "output sink mirror: long for a high output resistance",
    );

    // tail from the NMOS bias unit
    let tail = unit(tt, vcm, n, "MBN", &ota.tail, ota.ibn_ua * 1e-6, false).map_err(at_tt("MBN", "tail"))?;
    add(
        &["MBN"],
        n,
        &ota.tail,
        ota.ibn_ua * 1e-6,
        tail,
        "tail bias diode: one unit at ibn_ua",
    );
    let k = tail_units;
    add(
        &["M0"],
        n,
        &ota.tail,
        ota.tail_ua * 1e-6,
        times(tail, k),
        "tail: tail_ua / ibn_ua bias units",
    );

    // predict each device at every corner, node voltages refined from the devices' own VGS
    let mut predicted = BTreeMap::new();
    let mut gains = BTreeMap::new();
    for corner in corners {
        let vdd = corner.vdd;
        let mut nodes = Nodes::initial(vdd, ota.vcm);
        let mut small = BTreeMap::new();
        for _ in 0..3 {
            let mut vgs = BTreeMap::new();
            for device in &devices {
                let kind = device.kind;
                let (vds, vsb) = nodes.bias(&device.name, vdd, ota.vcm);
                let current = device.current_ua * 1e-6;
                let finger = device.w_um / device.fingers as f64;
                let point = table(corner, kind)
                    .at_current(
                        current / device.w_um,
                        finger.clamp(NARROWEST, WIDEST),
                        device.l_um,
                        vsb,
                        vds.max(0.05),
                    )
                    .map_err(|e| fail(format!("{} at {}: {e}", device.name, corner.name)))?;
                vgs.insert(device.name.clone(), point.vgs);
                small.insert(
                    device.name.clone(),
                    Small {
                        gm: point.gm_id * current,
                        gds: point.gds_id * current,
                        cgg: point.cgg_per_um * device.w_um + point.cgg_fixed,
                    },
                );
            }
            nodes = Nodes {
                n3: vdd - vgs["M3"],
                n5: vgs["M7"],
                tail: ota.vcm - vgs["M1"],
                ibn: vgs["MBN"],
                ibp: vdd - vgs["MBP"],
            };
        }
        let s = |name: &str| small[name].clone();
        let first = s("M1").gm / (s("M3").gm + s("M1").gds + s("M3").gds + s("ML3").gds);
        let gain = first * s("M6").gm / (s("M6").gds + s("M8").gds);
        gains.insert(corner.name.clone(), 20.0 * gain.log10());
        predicted.insert(corner.name.clone(), small);
    }

    if let Some((corner, gain)) = gains.iter().find(|(_, gain)| !gain.is_finite()) {
        return Err(fail(format!("the predicted gain at {corner} is {gain}")));
    }
    let (worst_corner, worst) = gains
        .iter()
        .min_by(|a, b| a.1.total_cmp(b.1))
        .map(|(corner, gain)| (corner.clone(), *gain))
        .ok_or(fail("no corner to predict the gain at".into()))?;
    if !(worst >= ota.min_gain_db) {
        return Err(fail(format!(
            "the predicted gain is {worst:.2} dB at {worst_corner}, its worst corner, below the {:.2} dB \
             asked for; raise alpha or the output lengths",
            ota.min_gain_db
        )));
    }

    let supply_ua = ota.tail_ua + 2.0 * branch * 1e6 + ota.ibn_ua + ota.ibp_ua;
    Ok(Sizing {
        cell: cell.into(),
        devices,
        supply_ua,
        predicted_gain_db: gains,
        predicted,
        reasons: vec![
            format!("alpha = {} puts {:.0} % of the input current in the I_L sources, so the diodes carry less and the first stage gains gm1/gm3", ota.alpha, 100.0 * ota.alpha),
            format!("mirror_ratio = {} sets the output current to {:.2} uA a branch", b, branch * 1e6),
            format!("the worst predicted gain, {worst:.1} dB at {worst_corner}, meets min_gain_db = {}", ota.min_gain_db),
        ],
    })
}
