// Typed specification

use crate::pdk::{MosKind, Process, GRID};
use serde::Deserialize;

/// The default spec, compiled in.
pub const DEFAULT: &str = include_str!("../specs/cdc.toml");

/// The locked limits, compiled in for their corner names.
pub const LIMITS: &str = include_str!("../signoff/cdc.limits.toml");

#[derive(Deserialize, Debug)]
#[serde(deny_unknown_fields)]
struct RawSpec {
    process: String,
    corners: Vec<String>,
    tgate: RawTgate,
    tswitch: RawTswitch,
    rbias: RawRbias,
    ota1: Ota,
    ota2: Ota,
    #[serde(default)]
    modulator: Modulator,
}

/// The loop, the sensor and the budgets that the capacitors and switches are sized for
/// (skold architecture, sections 1, 2 and 4). Absent from a spec, it takes these values.
#[derive(Deserialize, Debug, Clone, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Modulator {
    /// sampling rate in kS/s
    pub fs_ksps: f64,
    /// oversampling ratio
    pub osr: u32,
    /// full-scale magnitude of x
    pub full_scale: f64,
    /// sensor: each outer capacitor at x = 0, in pF, so that the sum is twice this
    pub sensor_c0_pf: f64,
    /// sensor: parasitic capacitance of the middle electrode DMID, in pF
    pub cp_mid_pf: f64,
    /// sensor: parasitic capacitance of each outer electrode, in pF
    pub cp_outer_pf: f64,
    /// the largest share of an OTA's linear output range that its integrator may use
    pub swing_fraction: f64,
    /// the noise target in dB of dynamic range, from which the noise power in x^2 follows
    pub dr_target_db: f64,
    /// the open-loop gain that bounds each OTA's linear output range
    pub ota1_linear_gain_db: f64,
    pub ota2_linear_gain_db: f64,
}

impl Default for Modulator {
    fn default() -> Modulator {
        Modulator {
            fs_ksps: 128.0,
            osr: 256,
            full_scale: 0.5,
            sensor_c0_pf: 1.0,
            cp_mid_pf: 2.0,
            cp_outer_pf: 0.5,
            swing_fraction: 0.6,
            dr_target_db: 90.0,
            ota1_linear_gain_db: 60.0,
            ota2_linear_gain_db: 40.0,
        }
    }
}

impl Modulator {
    /// The noise power in x^2, in band, that meets the target DR: (FS^2/2) 10^(-DR/10).
    pub fn noise_power(&self) -> f64 {
        self.full_scale * self.full_scale / 2.0 * 10f64.powf(-self.dr_target_db / 10.0)
    }

    /// Length of a cycle in s.
    pub fn period_s(&self) -> f64 {
        1.0 / (self.fs_ksps * 1e3)
    }
}

/// One device role of an OTA: the gm/ID and length the sizing aims at.
#[derive(Deserialize, Debug, Clone, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Role {
    pub gm_id: f64,
    pub l_um: f64,
}

/// Targets and choices of a current-mirror OTA with I_L sources at its mirror inputs.
#[derive(Deserialize, Debug, Clone, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Ota {
    pub tail_ua: f64,
    pub alpha: f64,
    pub mirror_ratio: u32,
    pub ibn_ua: f64,
    pub ibp_ua: f64,
    pub vcm: f64,
    pub min_gain_db: f64,
    pub input: Role,
    pub mirror: Role,
    pub source: Role,
    pub sink: Role,
    pub tail: Role,
}

impl Ota {
    /// Each device role with the kind of its devices.
    pub fn roles(&self) -> [(&'static str, MosKind, &Role); 5] {
        [
            ("input", MosKind::N, &self.input),
            ("mirror", MosKind::P, &self.mirror),
            ("source", MosKind::P, &self.source),
            ("sink", MosKind::N, &self.sink),
            ("tail", MosKind::N, &self.tail),
        ]
    }

    /// Bias units of the tail (tail_ua / ibn_ua) and of each I_L source
    /// (alpha * tail_ua / 2 / ibp_ua). `name` is the OTA's section.
    pub fn bias_units(&self, name: &str) -> Result<(u32, u32), String> {
        let whole = |keys: String, ratio: f64| {
            let units = ratio.round();
            if ratio.is_finite() && (ratio - units).abs() <= 1e-6 && units >= 1.0 {
                Ok(units as u32)
            } else {
                Err(format!(
                    "{keys} = {ratio:.6}: must be a whole number of bias units, at least 1"
                ))
            }
        };
        let tail = whole(
            format!("{name}.tail_ua / {name}.ibn_ua"),
            self.tail_ua / self.ibn_ua,
        )?;
        let source = whole(
            format!("{name}.alpha * {name}.tail_ua / 2 / {name}.ibp_ua"),
            self.alpha * self.tail_ua / 2.0 / self.ibp_ua,
        )?;
        Ok((tail, source))
    }
}

/// Highest gain in dB that the tables can give an OTA, from its spec alone.
///
/// The widths are set at tt, so the worst corner gains no more than tt. There the first
/// stage gains less than gm1/gm3 = (gm/ID)1 / ((1 - alpha) (gm/ID)3), and the second
/// gm6 / (gds6 + gds8) = (gm/ID)6 / ((gds/ID)6 + (gds/ID)8), since M6 and M8 carry one
/// current. M6 mirrors M3 at the same VGS, length and current density, so their gm/ID
/// cancel, and the gain lies below (gm/ID)1 / ((1 - alpha) ((gds/ID)6 + (gds/ID)8)) with
/// the input's gm/ID from the spec and the least gds/ID of the tables at the mirror and
/// sink lengths. None when a length lies outside the tables.
pub fn gain_bound_db(process: Process, ota: &Ota) -> Option<f64> {
    let nm = |um: f64| (um * 1000.0).round() as i64;
    let mirror = process.least_gds_id_at(MosKind::P, nm(ota.mirror.l_um))?;
    let sink = process.least_gds_id_at(MosKind::N, nm(ota.sink.l_um))?;
    Some(20.0 * (ota.input.gm_id / ((1.0 - ota.alpha) * (mirror + sink))).log10())
}

/// Refuse OTA targets that the generator or the tables cannot meet.
fn check_ota(name: &str, ota: &Ota, process: Process, corners: &[Corner]) -> Result<(), String> {
    for (key, value) in [
        ("tail_ua", ota.tail_ua),
        ("ibn_ua", ota.ibn_ua),
        ("ibp_ua", ota.ibp_ua),
    ] {
        if !(value.is_finite() && value > 0.0) {
            return Err(format!("{name}.{key} = {value}: must be positive"));
        }
    }
    if !(ota.alpha > 0.0 && ota.alpha < 1.0) {
        return Err(format!(
            "{name}.alpha = {}: must lie above 0 and below 1",
            ota.alpha
        ));
    }
    if ota.mirror_ratio == 0 {
        return Err(format!("{name}.mirror_ratio = 0: must be at least 1"));
    }

    // common mode inside the lowest supply of the spec's corners
    let lowest = corners
        .iter()
        .min_by(|a, b| a.vdd.total_cmp(&b.vdd))
        .ok_or("the spec has no corners")?;
    if !(ota.vcm > 0.0 && ota.vcm < lowest.vdd) {
        return Err(format!(
            "{name}.vcm = {}: must lie inside the supply, above 0 and below the {} V of {}",
            ota.vcm, lowest.vdd, lowest.name
        ));
    }

    // role lengths on the grid, in the kit and in the tables
    for (role, kind, values) in ota.roles() {
        if !(values.gm_id.is_finite() && values.gm_id > 0.0) {
            return Err(format!(
                "{name}.{role}.gm_id = {}: must be positive",
                values.gm_id
            ));
        }
        let key = format!("{name}.{role}.l_um");
        let l = length(&key, values.l_um)?;
        let limits = process.device(kind);
        let (shortest, longest) = process.table_lengths(kind);
        let um = |nm: i64| nm as f64 / 1000.0;
        if l < limits.min_l || l > limits.max_l {
            return Err(format!(
                "{key} = {}: outside the kit's {} to {} um for {}",
                values.l_um,
                um(limits.min_l),
                um(limits.max_l),
                kind.name()
            ));
        }
        if l < shortest || l > longest {
            return Err(format!(
                "{key} = {}: outside the gm/ID tables' {} to {} um for {}",
                values.l_um,
                um(shortest),
                um(longest),
                kind.name()
            ));
        }
    }

    ota.bias_units(name)?;

    // gain within reach of the tables
    let bound = gain_bound_db(process, ota).ok_or(format!("{name}: a length lies outside the tables"))?;
    if !(ota.min_gain_db <= bound) {
        return Err(format!(
            "{name}.min_gain_db = {}: above the {bound:.1} dB that the tables can give at \
             input gm/ID {}, alpha {}, mirror L {} um and sink L {} um",
            ota.min_gain_db, ota.input.gm_id, ota.alpha, ota.mirror.l_um, ota.sink.l_um
        ));
    }
    Ok(())
}

#[derive(Deserialize, Debug)]
#[serde(deny_unknown_fields)]
struct RawRbias {
    w_um: f64,
    l_um: f64,
    segments: u32,
}

#[derive(Deserialize, Debug)]
#[serde(deny_unknown_fields)]
struct RawSize {
    w_um: f64,
    l_um: f64,
    #[serde(default = "one")]
    fingers: u32,
}

fn one() -> u32 {
    1
}

#[derive(Deserialize, Debug)]
#[serde(deny_unknown_fields)]
struct RawTgate {
    nmos: RawSize,
    pmos: RawSize,
}

#[derive(Deserialize, Debug)]
#[serde(deny_unknown_fields)]
struct RawTswitch {
    series: RawSize,
    pullup: RawSize,
}

/// Transistor size in nm, W over all fingers.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Size {
    pub w: i64,
    pub l: i64,
    pub fingers: u32,
}

impl Size {
    /// The half-size dummy of this device, its finger width floored to the grid.
    pub fn half(&self) -> Size {
        let finger = self.w / self.fingers as i64 / 2 / GRID * GRID;
        Size {
            w: finger * self.fingers as i64,
            l: self.l,
            fingers: self.fingers,
        }
    }
}

#[derive(Clone, Debug)]
pub struct Tgate {
    pub nmos: Size,
    pub pmos: Size,
}

#[derive(Clone, Debug)]
pub struct Tswitch {
    pub series: Size,
    pub pullup: Size,
}

/// Folded bias resistor: `segments` rppd pieces of w by l in nm.
#[derive(Clone, Debug)]
pub struct Rbias {
    pub w: i64,
    pub l: i64,
    pub segments: usize,
}

/// A checked spec.
#[derive(Clone, Debug)]
pub struct Spec {
    pub process: Process,
    pub corners: Vec<String>,
    pub tgate: Tgate,
    pub tswitch: Tswitch,
    pub rbias: Rbias,
    pub ota1: Ota,
    pub ota2: Ota,
    pub modulator: Modulator,
}

/// A corner of the locked limits.
#[derive(Deserialize, Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

/// The corners of the locked limits, in their order.
pub fn corners() -> Vec<Corner> {
    #[derive(Deserialize)]
    struct Limits {
        corner: Vec<Corner>,
    }
    let limits: Limits = toml::from_str(LIMITS).expect("the locked limits parse");
    limits.corner
}

/// Corner names of the locked limits.
pub fn locked_corners() -> Vec<String> {
    corners().into_iter().map(|c| c.name).collect()
}

impl Spec {
    /// The spec's corners with their conditions, in the spec's order.
    pub fn run_corners(&self) -> Vec<Corner> {
        let locked = corners();
        self.corners
            .iter()
            .filter_map(|name| locked.iter().find(|c| &c.name == name).cloned())
            .collect()
    }

    /// Digest of the parsed spec, blind to comments, layout and key order of the file.
    /// FNV-1a over the spec's debug text, because a sizing only needs to tell specs apart.
    pub fn digest(&self) -> String {
        let mut hash: u64 = 0xcbf2_9ce4_8422_2325;
        for byte in format!("{self:?}").bytes() {
            hash ^= byte as u64;
            hash = hash.wrapping_mul(0x0100_0000_01b3);
        }
        format!("{hash:016x}")
    }
}

pub fn length(name: &str, um: f64) -> Result<i64, String> {
    if !um.is_finite() || um <= 0.0 {
        return Err(format!("{name} = {um}: must be positive"));
    }
    let nm = (um * 1000.0).round();
    if (um * 1000.0 - nm).abs() > 1e-6 || nm as i64 % GRID != 0 {
        return Err(format!("{name} = {um}: not on the {GRID} nm grid"));
    }
    Ok(nm as i64)
}

fn size(name: &str, raw: &RawSize) -> Result<Size, String> {
    let w = length(&format!("{name}.w_um"), raw.w_um)?;
    let l = length(&format!("{name}.l_um"), raw.l_um)?;
    if raw.fingers == 0 {
        return Err(format!("{name}.fingers = 0: must be at least 1"));
    }
    if w % (raw.fingers as i64 * GRID) != 0 {
        return Err(format!(
            "{name}.w_um = {}: does not split into {} fingers on the {GRID} nm grid",
            raw.w_um, raw.fingers
        ));
    }
    Ok(Size {
        w,
        l,
        fingers: raw.fingers,
    })
}

/// Parse and check a spec. `origin` names it in messages.
pub fn parse(text: &str, origin: &str) -> Result<Spec, String> {
    let raw: RawSpec = toml::from_str(text).map_err(|e| {
        let line = e.span().map(|span| text[..span.start].lines().count().max(1));
        let at = line.map(|n| format!(" line {n}")).unwrap_or_default();
        format!("{origin}{at}: {}", e.message().replace('\n', " "))
    })?;
    let fail = |message: String| format!("{origin}: {message}");

    let process = Process::from_name(&raw.process).ok_or_else(|| {
        fail(format!(
            "process = \"{}\": unknown process (known: {})",
            raw.process,
            Process::NAMES.join(", ")
        ))
    })?;

    let locked = locked_corners();
    if raw.corners.is_empty() {
        return Err(fail("corners is empty".into()));
    }
    for (index, corner) in raw.corners.iter().enumerate() {
        if !locked.contains(corner) {
            return Err(fail(format!(
                "corner \"{corner}\" is not in the locked limits (locked: {})",
                locked.join(", ")
            )));
        }
        if raw.corners[..index].contains(corner) {
            return Err(fail(format!("corner \"{corner}\" is listed twice")));
        }
    }
    if !raw.corners.iter().any(|corner| corner == "tt") {
        return Err(fail(format!(
            "corners = {:?}: must hold tt, because the OTAs are sized from the tt tables",
            raw.corners
        )));
    }

    let spec = Spec {
        process,
        corners: raw.corners,
        tgate: Tgate {
            nmos: size("tgate.nmos", &raw.tgate.nmos).map_err(fail)?,
            pmos: size("tgate.pmos", &raw.tgate.pmos).map_err(fail)?,
        },
        tswitch: Tswitch {
            series: size("tswitch.series", &raw.tswitch.series).map_err(fail)?,
            pullup: size("tswitch.pullup", &raw.tswitch.pullup).map_err(fail)?,
        },
        rbias: Rbias {
            w: length("rbias.w_um", raw.rbias.w_um).map_err(fail)?,
            l: length("rbias.l_um", raw.rbias.l_um).map_err(fail)?,
            segments: raw.rbias.segments as usize,
        },
        ota1: raw.ota1,
        ota2: raw.ota2,
        modulator: raw.modulator,
    };

    // the modulator section
    let m = &spec.modulator;
    for (key, value) in [
        ("fs_ksps", m.fs_ksps),
        ("full_scale", m.full_scale),
        ("sensor_c0_pf", m.sensor_c0_pf),
        ("dr_target_db", m.dr_target_db),
        ("ota1_linear_gain_db", m.ota1_linear_gain_db),
        ("ota2_linear_gain_db", m.ota2_linear_gain_db),
    ] {
        if !(value.is_finite() && value > 0.0) {
            return Err(fail(format!("modulator.{key} = {value}: must be positive")));
        }
    }
    for (key, value) in [("cp_mid_pf", m.cp_mid_pf), ("cp_outer_pf", m.cp_outer_pf)] {
        if !(value.is_finite() && value >= 0.0) {
            return Err(fail(format!("modulator.{key} = {value}: must not be negative")));
        }
    }
    if m.osr < 2 {
        return Err(fail(format!("modulator.osr = {}: must be at least 2", m.osr)));
    }
    if !(m.full_scale < 1.0) {
        return Err(fail(format!(
            "modulator.full_scale = {}: must lie below 1, where the 1-bit loop overloads",
            m.full_scale
        )));
    }
    if !(m.swing_fraction > 0.0 && m.swing_fraction <= 1.0) {
        return Err(fail(format!(
            "modulator.swing_fraction = {}: must lie above 0 and at most 1",
            m.swing_fraction
        )));
    }

    // OTA sections
    let conditions = spec.run_corners();
    for (name, ota) in [("ota1", &spec.ota1), ("ota2", &spec.ota2)] {
        check_ota(name, ota, spec.process, &conditions).map_err(fail)?;
    }

    // passive limits of the kit's layout rules
    let rules = spec.process.rules();
    if spec.rbias.w < rules.rppd_a || spec.rbias.l < rules.rppd_e {
        return Err(fail(format!(
            "rbias of {} by {} um is below Rppd.a ({} um wide) or Rppd.e ({} um long)",
            spec.rbias.w as f64 / 1000.0,
            spec.rbias.l as f64 / 1000.0,
            rules.rppd_a as f64 / 1000.0,
            rules.rppd_e as f64 / 1000.0
        )));
    }
    if spec.rbias.segments == 0 {
        return Err(fail("rbias.segments = 0: must be at least 1".into()));
    }
    // kit limits, half-size dummies included
    let switches = [
        ("tgate.nmos", MosKind::N, &spec.tgate.nmos, true),
        ("tgate.pmos", MosKind::P, &spec.tgate.pmos, true),
        ("tswitch.series", MosKind::N, &spec.tswitch.series, true),
        ("tswitch.pullup", MosKind::P, &spec.tswitch.pullup, false),
    ];
    for (key, kind, size, has_dummy) in switches {
        let finger = size.w / size.fingers as i64;
        spec.process.check_mos(key, kind, finger, size.l).map_err(fail)?;
        if has_dummy {
            let half = size.half();
            let what = format!("{key} (its half-size dummy)");
            spec.process
                .check_mos(&what, kind, half.w / half.fingers as i64, half.l)
                .map_err(fail)?;
        }
    }
    Ok(spec)
}
