// Beta-multiplier bias sizing

use super::ota::{CornerTables, Device};
use crate::pdk::MosKind;
use crate::spec::{whole_units, Bias, Spec};
use crate::tables::lookup::Table;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

/// The finger range of the tables, within which a lookup blends.
const NARROWEST: f64 = 1.0;
const WIDEST: f64 = 5.0;

/// Temperature at which the kit's rppd model takes its sheet resistance, in degrees C.
const RPPD_TNOM: f64 = 27.0;

/// The start-up capacitor's gate area over the area of what loads its node.
pub const STARTUP_AREA_RATIO: f64 = 10.0;

/// Width and length in um of the two start-up switches.
pub const STARTUP_SWITCH_UM: (f64, f64) = (1.0, 1.0);

/// The rppd figures that the resistor is sized from, read from the kit's ngspice models.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Rppd {
    /// sheet resistance in ohm per square at the typical, best and worst case
    pub rsh_typ: f64,
    pub rsh_bcs: f64,
    pub rsh_wcs: f64,
    /// head resistance times width, in ohm m, at each end
    pub rz_ohm_m: f64,
    /// width added to the drawn width, in m, by the subcircuit and by the model together
    pub widening_m: f64,
    /// first-order temperature coefficients of the body and of the heads, 1/K
    pub tc1: f64,
    pub tc1_heads: f64,
}

impl Rppd {
    /// Resistance of one segment of w by l (m) with its two heads, for the corner's `res`
    /// case ("typ", "bcs" or "wcs") at `temp` degrees C.
    pub fn segment_ohms(&self, res: &str, w: f64, l: f64, temp: f64) -> Result<f64, String> {
        let rsh = match res {
            "typ" => self.rsh_typ,
            "bcs" => self.rsh_bcs,
            "wcs" => self.rsh_wcs,
            other => {
                return Err(format!(
                    "no rppd sheet resistance for the resistor case '{other}'"
                ))
            }
        };
        let rise = temp - RPPD_TNOM;
        let body = rsh * l / (w + self.widening_m) * (1.0 + self.tc1 * rise);
        let heads = 2.0 * self.rz_ohm_m / w * (1.0 + self.tc1_heads * rise);
        Ok(body + heads)
    }
}

/// A number after `key=` or `key =` in a model text, with an optional SPICE suffix e only.
fn parameter(text: &str, key: &str, origin: &str) -> Result<f64, String> {
    for line in text.lines() {
        let line = line.trim_start_matches(['+', ' ', '\t']).trim();
        let Some(rest) = line.strip_prefix(key) else {
            continue;
        };
        let rest = rest.trim_start();
        let Some(value) = rest.strip_prefix('=') else {
            continue;
        };
        let word = value.split_whitespace().next().unwrap_or("");
        return word
            .parse::<f64>()
            .map_err(|_| format!("{origin}: {key} = '{word}' is not a number"));
    }
    Err(format!("{origin}: no {key}"))
}

/// The rppd figures from cornerRES.lib and resistors_mod.lib.
pub fn parse_rppd(corners: &str, model: &str, origin: &str) -> Result<Rppd, String> {
    let section = |name: &str| -> Result<f64, String> {
        let start = corners
            .lines()
            .position(|l| l.trim().eq_ignore_ascii_case(&format!(".lib {name}")))
            .ok_or(format!("{origin}: cornerRES.lib has no section {name}"))?;
        let body: Vec<&str> = corners
            .lines()
            .skip(start + 1)
            .take_while(|l| !l.trim().to_ascii_lowercase().starts_with(".endl"))
            .collect();
        parameter(
            &body.join("\n"),
            ".param rsh_rppd",
            &format!("{origin} section {name}"),
        )
    };

    // the rppd subcircuit and its model only
    let start = model
        .find(".subckt rppd")
        .ok_or(format!("{origin}: resistors_mod.lib has no rppd subcircuit"))?;
    let end = model[start..]
        .find(".ends rppd")
        .ok_or(format!("{origin}: the rppd subcircuit does not end"))?;
    let rppd = &model[start..start + end];
    let widening = rppd
        .lines()
        .find_map(|l| l.trim_start_matches(['+', ' ']).strip_prefix("weff=w+"))
        .ok_or(format!("{origin}: rppd has no weff = w + x"))?
        .trim()
        .parse::<f64>()
        .map_err(|_| format!("{origin}: rppd's weff is not w plus a number"))?;
    let figures = Rppd {
        rsh_typ: section("res_typ")?,
        rsh_bcs: section("res_bcs")?,
        rsh_wcs: section("res_wcs")?,
        rz_ohm_m: parameter(rppd, "rzspec", origin)?,
        widening_m: widening + parameter(rppd, "xw", origin)? * 1e-6,
        tc1: parameter(rppd, "tc1", origin)?,
        tc1_heads: parameter(rppd, "tc1rc", origin)?,
    };
    for (name, value) in [
        ("rsh_rppd typ", figures.rsh_typ),
        ("rsh_rppd bcs", figures.rsh_bcs),
        ("rsh_rppd wcs", figures.rsh_wcs),
        ("rzspec", figures.rz_ohm_m),
    ] {
        if !(value.is_finite() && value > 0.0) {
            return Err(format!("{origin}: {name} = {value}, not a positive value"));
        }
    }
    Ok(figures)
}

/// Read the rppd figures of the kit under `kit` (its libs.tech folder).
pub fn read_rppd(kit: &Path) -> Result<Rppd, String> {
    let read = |name: &str| {
        let path = kit.join("ngspice/models").join(name);
        std::fs::read_to_string(&path).map_err(|e| format!("cannot read {}: {e}", path.display()))
    };
    parse_rppd(
        &read("cornerRES.lib")?,
        &read("resistors_mod.lib")?,
        &kit.display().to_string(),
    )
}

/// The folded rppd of the multiplier.
#[derive(Serialize, Deserialize, Clone, Debug, Default, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Resistor {
    pub ohms: f64,
    pub w_um: f64,
    pub segment_l_um: f64,
    pub segments: u32,
    pub reason: String,
}

/// The reference predicted at one corner from the tables and the kit's resistor.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Reference {
    pub iref_ua: f64,
    pub ohms: f64,
    pub vgs_diode: f64,
    pub vgs_degenerated: f64,
}

#[derive(Serialize, Deserialize, Clone, Debug, Default)]
#[serde(deny_unknown_fields)]
pub struct Sizing {
    pub iref_ua: f64,
    pub unit_ua: f64,
    pub ratio: u32,
    pub devices: Vec<Device>,
    pub resistor: Resistor,
    pub predicted: BTreeMap<String, Reference>,
    pub supply_ua: f64,
    pub reasons: Vec<String>,
}

impl Sizing {
    pub fn device(&self, name: &str) -> Result<&Device, String> {
        self.devices
            .iter()
            .find(|d| d.name == name)
            .ok_or(format!("the bias sizing has no {name}"))
    }
}

/// Device names of the outputs, by port.
pub fn output_device(port: &str) -> String {
    format!("M{port}")
}

/// Device names of the cascodes of the sinking outputs, by port.
pub fn cascode_device(port: &str) -> String {
    format!("MK{port}")
}

fn table(corner: &CornerTables, kind: MosKind) -> &Table {
    match kind {
        MosKind::N => &corner.nmos,
        MosKind::P => &corner.pmos,
    }
}

/// Finger width in um on the 10 nm grid that carries `current` at the role's gm/ID,
/// settled over the width blend of the tables.
fn unit_finger(
    tables: &CornerTables,
    kind: MosKind,
    gm_id: f64,
    l_um: f64,
    current: f64,
    vds: f64,
) -> Result<f64, String> {
    let mut finger: f64 = 2.0;
    for _ in 0..6 {
        let point = table(tables, kind).at(gm_id, finger.clamp(NARROWEST, WIDEST), l_um, 0.0, vds)?;
        let next = (current / point.id_per_um * 100.0).round() / 100.0;
        if !(next.is_finite() && next > 0.0) {
            return Err(format!(
                "{} at gm/ID {gm_id}: the table gives {:.3e} A/um",
                kind.name(),
                point.id_per_um
            ));
        }
        if (next - finger).abs() < 0.005 {
            return Ok(next);
        }
        finger = next;
    }
    Ok(finger)
}

/// VGS magnitude of a device of `finger` um fingers carrying `density` A/um.
fn vgs(
    tables: &CornerTables,
    kind: MosKind,
    finger: f64,
    l_um: f64,
    density: f64,
    vsb: f64,
    vds: f64,
) -> Result<f64, String> {
    Ok(table(tables, kind)
        .at_current(density, finger.clamp(NARROWEST, WIDEST), l_um, vsb, vds.max(0.05))?
        .vgs)
}

/// VGS of the diode and of the degenerated device at reference current `iref` (A) across
/// `ohms`, each at its own VDS and the degenerated one at VSB = I R.
fn branch_vgs(
    tables: &CornerTables,
    bias: &Bias,
    n_finger: f64,
    p_finger: f64,
    iref: f64,
    ohms: f64,
) -> Result<(f64, f64), String> {
    let unit = bias.unit_ua * 1e-6 * iref / (bias.iref_ua * 1e-6);
    let (nl, pl) = (bias.nmos.l_um, bias.pmos.l_um);
    let mut diode = 0.7;
    for _ in 0..3 {
        diode = vgs(tables, MosKind::N, n_finger, nl, unit / n_finger, 0.0, diode)?;
    }
    let mut pmos = 0.8;
    for _ in 0..3 {
        pmos = vgs(tables, MosKind::P, p_finger, pl, unit / p_finger, 0.0, pmos)?;
    }
    let drop = iref * ohms;
    let degenerated = vgs(
        tables,
        MosKind::N,
        n_finger,
        nl,
        unit / bias.ratio as f64 / n_finger,
        drop,
        tables.vdd - pmos - drop,
    )?;
    Ok((diode, degenerated))
}

/// Corner conditions of the locked limits with their resistor case.
#[derive(Deserialize)]
struct LockedCorner {
    name: String,
    temp: f64,
    #[serde(default)]
    res: Option<String>,
}

fn resistor_cases() -> Result<BTreeMap<String, (String, f64)>, String> {
    #[derive(Deserialize)]
    struct Limits {
        corner: Vec<LockedCorner>,
    }
    let limits: Limits =
        toml::from_str(crate::spec::LIMITS).map_err(|e| format!("the locked limits: {e}"))?;
    Ok(limits
        .corner
        .into_iter()
        .map(|c| (c.name, (c.res.unwrap_or_else(|| "typ".into()), c.temp)))
        .collect())
}

/// The reference current at a corner: the I at which VGS(diode) - VGS(degenerated) = I R,
/// found by bisection about the design current.
pub fn solve(
    tables: &CornerTables,
    bias: &Bias,
    n_finger: f64,
    p_finger: f64,
    ohms: f64,
) -> Result<Reference, String> {
    let iref = bias.iref_ua * 1e-6;
    let excess = |current: f64| -> Result<f64, String> {
        let (diode, degenerated) = branch_vgs(tables, bias, n_finger, p_finger, current, ohms)?;
        Ok(diode - degenerated - current * ohms)
    };
    // widen the bracket step by step, since the tables end in weak and in strong inversion
    let (mut low, mut high) = (0.5 * iref, 2.0 * iref);
    let (mut at_low, mut at_high) = (excess(low), excess(high));
    for _ in 0..6 {
        if !matches!(at_low, Ok(value) if value <= 0.0) {
            break;
        }
        low *= 0.8;
        at_low = excess(low);
    }
    for _ in 0..6 {
        if !matches!(at_high, Ok(value) if value >= 0.0) {
            break;
        }
        high *= 1.25;
        at_high = excess(high);
    }
    if !(matches!(at_low, Ok(value) if value > 0.0) && matches!(at_high, Ok(value) if value < 0.0)) {
        let table = [at_low, at_high]
            .into_iter()
            .find_map(|result| result.err())
            .map(|e| format!(" ({e})"))
            .unwrap_or_default();
        return Err(format!(
            "{}: the multiplier has no operating point between {:.3} and {:.3} uA across {:.0} ohm{table}",
            tables.name,
            low * 1e6,
            high * 1e6,
            ohms
        ));
    }
    for _ in 0..40 {
        let middle = 0.5 * (low + high);
        if excess(middle)? > 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    let current = 0.5 * (low + high);
    let (diode, degenerated) = branch_vgs(tables, bias, n_finger, p_finger, current, ohms)?;
    Ok(Reference {
        iref_ua: current * 1e6,
        ohms,
        vgs_diode: diode,
        vgs_degenerated: degenerated,
    })
}

/// A device of `fingers` fingers of `finger` um.
fn device(
    name: &str,
    kind: MosKind,
    finger: f64,
    fingers: u32,
    l_um: f64,
    current_ua: f64,
    gm_id: f64,
    reason: String,
) -> Device {
    Device {
        name: name.into(),
        kind,
        w_um: (finger * fingers as f64 * 100.0).round() / 100.0,
        l_um,
        fingers,
        current_ua,
        gm_id,
        reason,
    }
}

/// Size the bias cell from the tt tables and predict its reference at every corner.
pub fn size(spec: &Spec, tables: &[CornerTables], rppd: &Rppd) -> Result<Sizing, String> {
    let bias = &spec.bias;
    let fail = |e: String| format!("bias: {e}");
    let tt = tables.iter().find(|c| c.name == "tt").ok_or(fail(
        "the widths are set at tt, and there are no tt tables".into(),
    ))?;
    let units = |value: f64, what: &str| {
        whole_units(value, bias.unit_ua).ok_or(fail(format!("{what} is not a whole number of units")))
    };
    let diode_fingers = units(bias.iref_ua, "iref_ua")?;
    let unit = bias.unit_ua * 1e-6;
    let (n, p) = (MosKind::N, MosKind::P);
    let (nl, pl) = (bias.nmos.l_um, bias.pmos.l_um);

    // unit fingers of both kinds at their gm/ID, each at a diode's VDS
    let n_finger = unit_finger(tt, n, bias.nmos.gm_id, nl, unit, 0.7).map_err(fail)?;
    let p_finger = unit_finger(tt, p, bias.pmos.gm_id, pl, unit, 0.8).map_err(fail)?;
    let mut devices = vec![
        device(
            "MN1",
            n,
            n_finger,
            diode_fingers,
            nl,
            bias.iref_ua,
            bias.nmos.gm_id,
            format!("reference diode: iref_ua / unit_ua = {diode_fingers} unit fingers, each at nmos gm/ID {} from the tt table", bias.nmos.gm_id),
        ),
        device(
            "MN2",
            n,
            n_finger,
            diode_fingers * bias.ratio,
            nl,
            bias.iref_ua,
            0.0,
            format!("degenerated device: ratio K = {} times the diode's fingers, on the resistor", bias.ratio),
        ),
        device(
            "MP1",
            p,
            p_finger,
            diode_fingers,
            pl,
            bias.iref_ua,
            bias.pmos.gm_id,
            format!("pmos diode: {diode_fingers} unit fingers, each at pmos gm/ID {} from the tt table", bias.pmos.gm_id),
        ),
        device(
            "MP2",
            p,
            p_finger,
            diode_fingers,
            pl,
            bias.iref_ua,
            bias.pmos.gm_id,
            "pmos mirror: equal to MP1, so both branches carry iref".into(),
        ),
    ];

    // outputs: whole unit fingers where the current allows, else the fewest fingers widened
    for (port, current, kind) in bias.outputs() {
        let (finger, l, role) = match kind {
            MosKind::N => (n_finger, nl, &bias.nmos),
            MosKind::P => (p_finger, pl, &bias.pmos),
        };
        let mirrored = if kind == n { "MN1" } else { "MP1" };
        let (width, fingers, reason) = match whole_units(current, bias.unit_ua) {
            Some(count) => (
                finger,
                count,
                format!("{port}: {count} unit fingers of {mirrored}, so its ratio to the reference is drawn"),
            ),
            None => {
                let count = (current / bias.unit_ua).ceil().max(1.0) as u32;
                let scaled = (finger * current / bias.unit_ua / count as f64 * 100.0).round() / 100.0;
                (
                    scaled,
                    count,
                    format!(
                        "{port}: {:.3} units, so {count} fingers of {scaled} um, the unit finger scaled in width",
                        current / bias.unit_ua
                    ),
                )
            }
        };
        devices.push(device(
            &output_device(port),
            kind,
            width,
            fingers,
            l,
            current,
            role.gm_id,
            reason,
        ));
    }

    // cascodes on the sinking outputs, biased by two stacked diodes on one unit, so that each
    // output's lower device sits at the diode's VDS
    let sinking: Vec<Device> = devices
        .iter()
        .filter(|d| d.kind == n && d.name.starts_with("MI"))
        .cloned()
        .collect();
    for output in sinking {
        devices.push(Device {
            name: cascode_device(&output.name[1..]),
            reason: format!("cascode of {}: the same fingers, gate on VC", output.name),
            gm_id: 0.0,
            ..output
        });
    }
    devices.push(device(
        "MCP",
        p,
        p_finger,
        1,
        pl,
        bias.unit_ua,
        bias.pmos.gm_id,
        "cascode bias source: one pmos unit finger into the stacked diodes".into(),
    ));
    for (name, position) in [("MCA", "upper"), ("MCB", "lower")] {
        devices.push(device(
            name,
            n,
            n_finger,
            1,
            nl,
            bias.unit_ua,
            bias.nmos.gm_id,
            format!("cascode bias, {position} diode: one nmos unit finger, so VC is a diode's VGS above the cascode's source"),
        ));
    }

    // start-up: a kick device, its release and a gate capacitor to VDD
    let (switch_w, switch_l) = STARTUP_SWITCH_UM;
    devices.push(device(
        "MS1",
        n,
        switch_w,
        1,
        switch_l,
        0.0,
        0.0,
        "start-up: pulls PB into NB while X is high; short, so that it starts the loop at the least supply"
            .into(),
    ));
    devices.push(device(
        "MS3",
        n,
        switch_w,
        1,
        switch_l,
        0.0,
        0.0,
        "start-up release: pulls X low once NB is up, after which MS1 is held off".into(),
    ));
    let loaded = 2.0 * switch_w * switch_l;
    let cap_fingers = (STARTUP_AREA_RATIO * loaded / (p_finger * pl)).ceil() as u32;
    devices.push(device(
        "MC",
        p,
        p_finger,
        cap_fingers,
        pl,
        0.0,
        0.0,
        format!(
            "start-up capacitor from X to VDD: at least {STARTUP_AREA_RATIO} times the gate area of MS1 and MS3 \
             ({loaded:.1} um2), so that X follows the supply ramp"
        ),
    ));

    // resistor from the tables' VGS at the chosen densities, at tt
    let iref = bias.iref_ua * 1e-6;
    let mut ohms = 0.0;
    let mut vgs_pair = (0.0, 0.0);
    for _ in 0..5 {
        vgs_pair = branch_vgs(tt, bias, n_finger, p_finger, iref, ohms).map_err(fail)?;
        ohms = (vgs_pair.0 - vgs_pair.1) / iref;
    }
    if !(ohms.is_finite() && ohms > 0.0) {
        return Err(fail(format!(
            "VGS of the diode {:.3} V is not above that of the degenerated device {:.3} V",
            vgs_pair.0, vgs_pair.1
        )));
    }

    // split the resistor into equal segments no longer than the spec's
    let w = bias.resistor_w_um * 1e-6;
    let longest = rppd.segment_ohms("typ", w, bias.segment_l_um * 1e-6, RPPD_TNOM)?;
    let segments = (ohms / longest).ceil().max(1.0) as u32;
    let heads = 2.0 * rppd.rz_ohm_m / w;
    let length_m = (ohms / segments as f64 - heads) * (w + rppd.widening_m) / rppd.rsh_typ;
    let segment_l_um = (length_m * 1e6 * 200.0).round() / 200.0;
    let drawn = segments as f64 * rppd.segment_ohms("typ", w, segment_l_um * 1e-6, RPPD_TNOM)?;
    let resistor = Resistor {
        ohms: drawn,
        w_um: bias.resistor_w_um,
        segment_l_um,
        segments,
        reason: format!(
            "R = (VGS(MN1) {:.4} V - VGS(MN2) {:.4} V) / iref = {:.0} ohm at tt, in {segments} equal segments of \
             {segment_l_um} um at {} um, each within segment_l_um = {}",
            vgs_pair.0, vgs_pair.1, ohms, bias.resistor_w_um, bias.segment_l_um
        ),
    };

    // the reference at every corner with its resistor case and temperature
    let cases = resistor_cases().map_err(fail)?;
    let mut predicted = BTreeMap::new();
    for corner in tables {
        let (res, temp) = cases.get(&corner.name).ok_or(fail(format!(
            "corner {} is not in the locked limits",
            corner.name
        )))?;
        let at_corner = segments as f64 * rppd.segment_ohms(res, w, segment_l_um * 1e-6, *temp)?;
        predicted.insert(
            corner.name.clone(),
            solve(corner, bias, n_finger, p_finger, at_corner).map_err(fail)?,
        );
    }

    let sourced: f64 = bias
        .outputs()
        .iter()
        .filter(|(_, _, kind)| *kind == MosKind::P)
        .map(|(_, current, _)| current)
        .sum();
    let supply_ua = 2.0 * bias.iref_ua + bias.unit_ua + sourced;
    Ok(Sizing {
        iref_ua: bias.iref_ua,
        unit_ua: bias.unit_ua,
        ratio: bias.ratio,
        devices,
        resistor,
        predicted,
        supply_ua,
        reasons: vec![
            format!(
                "iref = {} uA a branch keeps the core at {:.2} uA, and the cascode bias takes one unit; unit_ua = {} divides iref and ota1's IBN1 and IBP1, \
                 so tail and I_L sources come from one reference through whole fingers",
                bias.iref_ua,
                2.0 * bias.iref_ua,
                bias.unit_ua
            ),
            format!(
                "the supply pin carries both branches, the cascode bias and the sourced outputs (IBN1, IBN2, IVR, IVX): {supply_ua:.2} uA; \
                 IBP1 and IBP2 flow in from the OTAs' supply"
            ),
        ],
    })
}
