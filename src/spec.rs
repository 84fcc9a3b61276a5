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
    switching: Switching,
    #[serde(rename = "switch")]
    switches: Vec<RawSwitch>,
    rbias: RawRbias,
    ota1: Ota,
    ota2: Ota,
    #[serde(default)]
    modulator: Modulator,
    #[serde(default)]
    bias: Bias,
    #[serde(default)]
    clkgen: Clkgen,
    #[serde(default)]
    edrv: Edrv,
    #[serde(default)]
    cmp: Cmp,
    #[serde(default)]
    vcm: Vcm,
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

fn one() -> u32 {
    1
}

/// Levels and rules of the switch sizing.
#[derive(Deserialize, Debug, Clone, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Switching {
    /// lowest and highest reset level VCMR in V over the vcm cell's corners
    pub vcmr: [f64; 2],
    /// least non-overlap of the two phases, in ns
    pub nonoverlap_ns: f64,
    /// error in uV to which every switch's RC settles within its phase
    pub settle_uv: f64,
    /// share of the offset row that the leakage of all counting switches together may take
    pub leakage_share: f64,
    /// least ratio of a switch's pole to the unity-gain frequency of ota1's loop around it
    pub loop_pole_ratio: f64,
}

/// What a switch is drawn as.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum SwitchKind {
    /// nmos and pmos in parallel, half-size dummies in antiphase on the second node
    Tgate,
    /// two nmos in series with a pmos pulling their middle node to VDD, a half-size dummy in
    /// antiphase on the second node
    Tswitch,
    Nmos,
    Pmos,
}

impl SwitchKind {
    pub const NAMES: [&'static str; 4] = ["tgate", "tswitch", "nmos", "pmos"];

    pub fn name(self) -> &'static str {
        Self::NAMES[self as usize]
    }

    fn from_name(name: &str) -> Option<SwitchKind> {
        [SwitchKind::Tgate, SwitchKind::Tswitch, SwitchKind::Nmos, SwitchKind::Pmos]
            .into_iter()
            .find(|kind| kind.name() == name)
    }

    /// Whether the second node carries dummies.
    pub fn has_dummy(self) -> bool {
        matches!(self, SwitchKind::Tgate | SwitchKind::Tswitch)
    }
}

/// Least and greatest width of a tswitch's dummy over its series device's. A single switch
/// leaves half its channel on each node, and a tswitch at most the whole channel on DMID.
pub const DUMMY_RATIO: [f64; 2] = [0.5, 1.0];

/// The clock phase that turns a switch on.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Phase {
    A,
    ADelayed,
    B,
    BDelayed,
    Reset,
    /// B_d while the bit y is high, for the DAC's reference switches
    BDelayedY,
    /// B_d while the bit y is low
    BDelayedNotY,
}

impl Phase {
    pub const NAMES: [&'static str; 7] = ["A", "A_d", "B", "B_d", "RST", "B_d&y", "B_d&yb"];

    pub fn name(self) -> &'static str {
        Self::NAMES[self as usize]
    }

    fn from_name(name: &str) -> Option<Phase> {
        use Phase::*;
        [A, ADelayed, B, BDelayed, Reset, BDelayedY, BDelayedNotY]
            .into_iter()
            .find(|phase| phase.name() == name)
    }
}

/// A named level of a node, fixed or a range.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Level {
    Vdd,
    Vss,
    Vcmr,
    Vcmx,
    /// VCMX plus or minus v1's swing
    Swing1,
    /// VCMX plus or minus v2's swing
    Swing2,
    /// VCMR plus or minus DMID's step while it floats in phase B
    Dmid,
    /// anywhere from VSS to VDD, as a plate driven to either rail
    Rails,
}

impl Level {
    pub const NAMES: [&'static str; 8] =
        ["VDD", "VSS", "VCMR", "VCMX", "VCMX±V1", "VCMX±V2", "VCMR±DMID", "VSS..VDD"];

    pub fn name(self) -> &'static str {
        Self::NAMES[self as usize]
    }

    pub fn from_name(name: &str) -> Option<Level> {
        use Level::*;
        [Vdd, Vss, Vcmr, Vcmx, Swing1, Swing2, Dmid, Rails]
            .into_iter()
            .find(|level| level.name() == name)
    }
}

/// The capacitance that a switch charges.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Load {
    /// DMID: the sensor, its parasitic and C_cds
    Dmid,
    Cds,
    /// C_int1 in series with what S sees of C_cds and DMID in phase B
    Cint1Series,
    Cint1,
    Cs2,
    Cdac2,
    Cint2,
}

impl Load {
    pub const NAMES: [&'static str; 7] = ["dmid", "c_cds", "c_int1_series", "c_int1", "c_s2", "c_dac2", "c_int2"];

    pub fn name(self) -> &'static str {
        Self::NAMES[self as usize]
    }

    fn from_name(name: &str) -> Option<Load> {
        use Load::*;
        [Dmid, Cds, Cint1Series, Cint1, Cs2, Cdac2, Cint2]
            .into_iter()
            .find(|load| load.name() == name)
    }
}

/// The nodes whose leakage reaches the first integrator: DMID while it floats in phase B, S in
/// phase B and P in phase A.
pub const COUNTING_NODES: [&str; 3] = ["DMID", "S", "P"];

/// Cells that are not switches or capacitor arrays, whose names a switch cell may not take.
pub const OTHER_CELLS: [&str; 10] = ["rbias", "ota1", "ota2", "bias", "clkgen", "edrv", "cmp", "vcm", "cvcmr", "cvcmx"];

/// Whether a cell name belongs to a cell that is not a switch.
fn taken(cell: &str) -> bool {
    OTHER_CELLS.contains(&cell)
        || crate::size::caps::NAMES
            .iter()
            .any(|name| crate::size::units::cell_name(name) == cell)
}

#[derive(Deserialize, Debug)]
#[serde(deny_unknown_fields)]
struct RawSwitch {
    name: String,
    kind: String,
    cell: String,
    nodes: Vec<String>,
    on: String,
    leak: Vec<String>,
    off: Vec<String>,
    step: Vec<String>,
    load: String,
    #[serde(default = "one")]
    series: u32,
    #[serde(default)]
    in_loop: bool,
    dummy_ratio: Option<f64>,
}

/// One switch of the integrators.
#[derive(Clone, Debug, PartialEq)]
pub struct Switch {
    pub name: String,
    pub kind: SwitchKind,
    /// the drawn cell; switches of one cell share its size
    pub cell: String,
    /// the two nodes; the second carries the dummies
    pub nodes: [String; 2],
    pub on: Phase,
    /// the nodes whose leakage counts, each DMID, S or P
    pub leak: Vec<String>,
    /// levels of the two nodes while the switch is off
    pub off: [Level; 2],
    /// the levels that the load steps from and settles to
    pub step: [Level; 2],
    pub load: Load,
    /// how many switches charge the load in series, sharing its time constant
    pub series: u32,
    /// inside ota1's feedback loop in its phase
    pub in_loop: bool,
    /// width of a tswitch's dummy over its series device's
    pub dummy_ratio: Option<f64>,
}

fn pair(what: &str, values: &[String]) -> Result<[String; 2], String> {
    match values {
        [a, b] => Ok([a.clone(), b.clone()]),
        _ => Err(format!("{what} = {values:?}: needs two, not {}", values.len())),
    }
}

fn levels(what: &str, values: &[String]) -> Result<[Level; 2], String> {
    let [a, b] = pair(what, values)?;
    let level = |name: &String| {
        Level::from_name(name).ok_or(format!(
            "{what}: unknown level \"{name}\" (known: {})",
            Level::NAMES.join(", ")
        ))
    };
    Ok([level(&a)?, level(&b)?])
}

fn switch(raw: &RawSwitch) -> Result<Switch, String> {
    let what = format!("switch {}", raw.name);
    let named = |name: &str| {
        !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
    };
    if !named(&raw.name) {
        return Err(format!("switch name \"{}\": use letters, digits and _", raw.name));
    }
    let kind = SwitchKind::from_name(&raw.kind).ok_or(format!(
        "{what}: unknown kind \"{}\" (known: {})",
        raw.kind,
        SwitchKind::NAMES.join(", ")
    ))?;
    let nodes = pair(&format!("{what}: nodes"), &raw.nodes)?;
    if nodes[0] == nodes[1] || nodes.iter().any(|n| !named(n)) {
        return Err(format!("{what}: nodes = {nodes:?}: must be two distinct node names"));
    }
    let on = Phase::from_name(&raw.on).ok_or(format!(
        "{what}: unknown phase \"{}\" (known: {})",
        raw.on,
        Phase::NAMES.join(", ")
    ))?;
    for node in &raw.leak {
        if !COUNTING_NODES.contains(&node.as_str()) {
            return Err(format!(
                "{what}: leak names \"{node}\", but only {} count",
                COUNTING_NODES.join(", ")
            ));
        }
        if !nodes.contains(node) {
            return Err(format!("{what}: leak names \"{node}\", which is not one of its nodes"));
        }
    }
    let load = Load::from_name(&raw.load).ok_or(format!(
        "{what}: unknown load \"{}\" (known: {})",
        raw.load,
        Load::NAMES.join(", ")
    ))?;
    if raw.series == 0 {
        return Err(format!("{what}: series = 0: must be at least 1"));
    }
    if raw.in_loop && !matches!(on, Phase::A | Phase::B) {
        return Err(format!("{what}: in_loop needs phase A or B, not {}", on.name()));
    }
    if !named(&raw.cell) || taken(&raw.cell) {
        return Err(format!("{what}: cell \"{}\" is not a free cell name", raw.cell));
    }
    let [least, most] = DUMMY_RATIO;
    match (kind, raw.dummy_ratio) {
        (SwitchKind::Tswitch, None) => return Err(format!("{what}: a tswitch needs its dummy_ratio")),
        (SwitchKind::Tswitch, Some(ratio)) if !(least..=most).contains(&ratio) => {
            return Err(format!("{what}: dummy_ratio = {ratio}: must lie from {least} to {most}"));
        }
        (SwitchKind::Tswitch, _) | (_, None) => {}
        (_, Some(_)) => {
            return Err(format!("{what}: dummy_ratio is a tswitch's; a {}'s dummies are half-size", kind.name()));
        }
    }
    Ok(Switch {
        name: raw.name.clone(),
        kind,
        cell: raw.cell.clone(),
        nodes,
        on,
        leak: raw.leak.clone(),
        off: levels(&format!("{what}: off"), &raw.off)?,
        step: levels(&format!("{what}: step"), &raw.step)?,
        load,
        series: raw.series,
        in_loop: raw.in_loop,
        dummy_ratio: raw.dummy_ratio,
    })
}

/// The switch rules, unique names, and cells whose switches can share one drawing: one kind,
/// or one pmos to VDD and one nmos to VSS from the same node.
fn check_switching(rules: &Switching, switches: &[Switch]) -> Result<(), String> {
    let [low, high] = rules.vcmr;
    if !(low.is_finite() && high.is_finite() && 0.0 < low && low <= high) {
        return Err(format!("switching.vcmr = [{low}, {high}]: must rise from above 0"));
    }
    for (key, value) in [
        ("nonoverlap_ns", rules.nonoverlap_ns),
        ("settle_uv", rules.settle_uv),
        ("loop_pole_ratio", rules.loop_pole_ratio),
    ] {
        if !(value.is_finite() && value > 0.0) {
            return Err(format!("switching.{key} = {value}: must be positive"));
        }
    }
    if !(rules.leakage_share > 0.0 && rules.leakage_share <= 1.0) {
        return Err(format!(
            "switching.leakage_share = {}: must lie above 0 and at most 1",
            rules.leakage_share
        ));
    }
    if switches.is_empty() {
        return Err("the spec lists no switch".into());
    }
    for (index, switch) in switches.iter().enumerate() {
        if switches[..index].iter().any(|s| s.name == switch.name) {
            return Err(format!("switch {} is listed twice", switch.name));
        }
        let members: Vec<&Switch> = switches.iter().filter(|s| s.cell == switch.cell).collect();
        if members.iter().any(|s| s.dummy_ratio != switch.dummy_ratio) {
            return Err(format!("cell {}: its tswitches must share one dummy_ratio", switch.cell));
        }
        let one_kind = members.iter().all(|s| s.kind == switch.kind);
        let rails = |kind: SwitchKind, rail: &str| {
            members.iter().filter(|s| s.kind == kind && s.nodes[1] == rail).count() == 1
        };
        let driver = members.len() == 2
            && rails(SwitchKind::Pmos, "VDD")
            && rails(SwitchKind::Nmos, "VSS")
            && members[0].nodes[0] == members[1].nodes[0];
        if !(one_kind || driver) {
            return Err(format!(
                "cell {}: its switches must be of one kind, or one pmos to VDD and one nmos to \
                 VSS from one node",
                switch.cell
            ));
        }
    }
    Ok(())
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
    pub switching: Switching,
    pub switches: Vec<Switch>,
    pub rbias: Rbias,
    pub ota1: Ota,
    pub ota2: Ota,
    pub modulator: Modulator,
    pub bias: Bias,
    pub clkgen: Clkgen,
    pub edrv: Edrv,
    pub cmp: Cmp,
    pub vcm: Vcm,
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
        switching: raw.switching,
        switches: raw
            .switches
            .iter()
            .map(switch)
            .collect::<Result<_, _>>()
            .map_err(fail)?,
        rbias: Rbias {
            w: length("rbias.w_um", raw.rbias.w_um).map_err(fail)?,
            l: length("rbias.l_um", raw.rbias.l_um).map_err(fail)?,
            segments: raw.rbias.segments as usize,
        },
        ota1: raw.ota1,
        ota2: raw.ota2,
        modulator: raw.modulator,
        bias: raw.bias,
        clkgen: raw.clkgen,
        edrv: raw.edrv,
        cmp: raw.cmp,
        vcm: raw.vcm,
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
    check_switching(&spec.switching, &spec.switches).map_err(fail)?;
    check_bias(&spec).map_err(fail)?;
    check_logic(&spec).map_err(fail)?;
    check_cmp(&spec.cmp).map_err(fail)?;
    check_vcm(&spec.vcm, spec.process).map_err(fail)?;
    Ok(spec)
}

/// The bias cell: the currents it delivers, its reference and the choices of its devices.
#[derive(Deserialize, Debug, Clone, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Bias {
    /// into ota1's IBN diode, out of ota1's IBP diode, the same for ota2, into vcm's two stacks
    pub ibn1_ua: f64,
    pub ibp1_ua: f64,
    pub ibn2_ua: f64,
    pub ibp2_ua: f64,
    pub ivr_ua: f64,
    pub ivx_ua: f64,
    /// current of each branch of the beta multiplier
    pub iref_ua: f64,
    /// current of one finger of a mirror
    pub unit_ua: f64,
    /// width ratio K of the degenerated device to the diode
    pub ratio: u32,
    pub nmos: Role,
    pub pmos: Role,
    /// rppd width and the longest segment of the folded resistor
    pub resistor_w_um: f64,
    pub segment_l_um: f64,
}

impl Default for Bias {
    fn default() -> Bias {
        Bias {
            ibn1_ua: 2.0,
            ibp1_ua: 2.25,
            ibn2_ua: 0.6,
            ibp2_ua: 0.3,
            ivr_ua: 0.25,
            ivx_ua: 0.25,
            iref_ua: 0.5,
            unit_ua: 0.25,
            ratio: 4,
            nmos: Role { gm_id: 14.0, l_um: 5.0 },
            pmos: Role { gm_id: 12.0, l_um: 5.0 },
            resistor_w_um: 0.5,
            segment_l_um: 20.0,
        }
    }
}

impl Bias {
    /// Every output by port name, with its current in uA and the kind of device that drives it.
    pub fn outputs(&self) -> [(&'static str, f64, MosKind); 6] {
        [
            ("IBN1", self.ibn1_ua, MosKind::P),
            ("IBP1", self.ibp1_ua, MosKind::N),
            ("IBN2", self.ibn2_ua, MosKind::P),
            ("IBP2", self.ibp2_ua, MosKind::N),
            ("IVR", self.ivr_ua, MosKind::P),
            ("IVX", self.ivx_ua, MosKind::P),
        ]
    }
}

/// A whole number of units within 1e-6, or None.
pub fn whole_units(value: f64, unit: f64) -> Option<u32> {
    let ratio = value / unit;
    let units = ratio.round();
    (ratio.is_finite() && (ratio - units).abs() <= 1e-6 && units >= 1.0).then_some(units as u32)
}

/// Refuse a bias section that the sizing cannot meet or that disagrees with the OTAs.
fn check_bias(spec: &Spec) -> Result<(), String> {
    let bias = &spec.bias;
    for (key, value) in [
        ("ibn1_ua", bias.ibn1_ua),
        ("ibp1_ua", bias.ibp1_ua),
        ("ibn2_ua", bias.ibn2_ua),
        ("ibp2_ua", bias.ibp2_ua),
        ("ivr_ua", bias.ivr_ua),
        ("ivx_ua", bias.ivx_ua),
        ("iref_ua", bias.iref_ua),
        ("unit_ua", bias.unit_ua),
    ] {
        if !(value.is_finite() && value > 0.0) {
            return Err(format!("bias.{key} = {value}: must be positive"));
        }
    }

    // the OTAs take what the bias cell delivers
    for (key, value, ota, wanted) in [
        ("ibn1_ua", bias.ibn1_ua, "ota1.ibn_ua", spec.ota1.ibn_ua),
        ("ibp1_ua", bias.ibp1_ua, "ota1.ibp_ua", spec.ota1.ibp_ua),
        ("ibn2_ua", bias.ibn2_ua, "ota2.ibn_ua", spec.ota2.ibn_ua),
        ("ibp2_ua", bias.ibp2_ua, "ota2.ibp_ua", spec.ota2.ibp_ua),
    ] {
        if (value - wanted).abs() > 1e-9 {
            return Err(format!("bias.{key} = {value}: must equal {ota} = {wanted}"));
        }
    }

    // the reference and ota1's two currents in whole units, so that their ratio is drawn
    for (key, value) in [
        ("iref_ua", bias.iref_ua),
        ("ibn1_ua", bias.ibn1_ua),
        ("ibp1_ua", bias.ibp1_ua),
    ] {
        if whole_units(value, bias.unit_ua).is_none() {
            return Err(format!(
                "bias.{key} / bias.unit_ua = {:.6}: must be a whole number of units, at least 1",
                value / bias.unit_ua
            ));
        }
    }
    if bias.ratio < 2 {
        return Err(format!("bias.ratio = {}: must be at least 2", bias.ratio));
    }

    // device lengths in the kit and in the tables
    for (role, kind, values) in [("nmos", MosKind::N, &bias.nmos), ("pmos", MosKind::P, &bias.pmos)] {
        if !(values.gm_id.is_finite() && values.gm_id > 0.0) {
            return Err(format!("bias.{role}.gm_id = {}: must be positive", values.gm_id));
        }
        let key = format!("bias.{role}.l_um");
        let l = length(&key, values.l_um)?;
        let limits = spec.process.device(kind);
        let (shortest, longest) = spec.process.table_lengths(kind);
        if l < limits.min_l.max(shortest) || l > limits.max_l.min(longest) {
            return Err(format!(
                "{key} = {}: outside the kit or the gm/ID tables for {}",
                values.l_um,
                kind.name()
            ));
        }
    }

    // resistor within the kit's rppd rules
    let rules = spec.process.rules();
    let width = length("bias.resistor_w_um", bias.resistor_w_um)?;
    let segment = length("bias.segment_l_um", bias.segment_l_um)?;
    if width < rules.rppd_a || segment < rules.rppd_e {
        return Err(format!(
            "bias resistor of {} by {} um is below Rppd.a ({} um wide) or Rppd.e ({} um long)",
            bias.resistor_w_um,
            bias.segment_l_um,
            rules.rppd_a as f64 / 1000.0,
            rules.rppd_e as f64 / 1000.0
        ));
    }
    Ok(())
}

/// Targets of the clock generator, in ns, fF and um.
#[derive(Deserialize, Debug, Clone, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Clkgen {
    /// least delay from A to AD and from B to BD, both edges, at every corner
    pub delay_ns: f64,
    /// least time each phase stays high at every corner
    pub min_phase_ns: f64,
    /// 90 % to 10 % edge of every phase at its load
    pub edge_ns: f64,
    /// wiring on every output, from the pin to its switches
    pub wiring_ff: f64,
    /// wiring inside the cell from each output inverter to its pin
    pub pin_wiring_ff: f64,
    /// the comparator's strobe input on STB
    pub strobe_ff: f64,
    /// length of the delay stages' devices, a length of the gm/ID tables
    pub delay_l_um: f64,
    /// factor on every delay and edge target
    pub margin: f64,
}

impl Default for Clkgen {
    fn default() -> Clkgen {
        Clkgen {
            delay_ns: 30.0,
            min_phase_ns: 3500.0,
            edge_ns: 2.0,
            wiring_ff: 50.0,
            pin_wiring_ff: 40.0,
            strobe_ff: 20.0,
            delay_l_um: 8.0,
            margin: 1.5,
        }
    }
}

/// Loads and margin of the electrode drivers.
#[derive(Deserialize, Debug, Clone, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Edrv {
    /// largest sensor capacitance on DP or DN
    pub electrode_pf: f64,
    /// parasitic capacitance of each electrode line
    pub parasitic_pf: f64,
    /// factor between the phase left after B_d rises and the settling time
    pub margin: f64,
}

impl Default for Edrv {
    fn default() -> Edrv {
        Edrv {
            electrode_pf: 1.5,
            parasitic_pf: 0.5,
            margin: 2.0,
        }
    }
}

fn check_logic(spec: &Spec) -> Result<(), String> {
    let c = &spec.clkgen;
    for (key, value) in [
        ("clkgen.delay_ns", c.delay_ns),
        ("clkgen.min_phase_ns", c.min_phase_ns),
        ("clkgen.edge_ns", c.edge_ns),
        ("clkgen.delay_l_um", c.delay_l_um),
        ("edrv.electrode_pf", spec.edrv.electrode_pf),
    ] {
        if !(value.is_finite() && value > 0.0) {
            return Err(format!("{key} = {value}: must be positive"));
        }
    }
    for (key, value) in [
        ("clkgen.wiring_ff", c.wiring_ff),
        ("clkgen.pin_wiring_ff", c.pin_wiring_ff),
        ("clkgen.strobe_ff", c.strobe_ff),
        ("edrv.parasitic_pf", spec.edrv.parasitic_pf),
    ] {
        if !(value.is_finite() && value >= 0.0) {
            return Err(format!("{key} = {value}: must not be negative"));
        }
    }
    for (key, value) in [("clkgen.margin", c.margin), ("edrv.margin", spec.edrv.margin)] {
        if !(value.is_finite() && value >= 1.0) {
            return Err(format!("{key} = {value}: must be at least 1"));
        }
    }
    let l = length("clkgen.delay_l_um", c.delay_l_um)?;
    for kind in [MosKind::N, MosKind::P] {
        if !crate::tables::lengths(kind).contains(&l) {
            return Err(format!(
                "clkgen.delay_l_um = {}: not a length of the gm/ID tables for {}",
                c.delay_l_um,
                kind.name()
            ));
        }
    }
    let half_ns = spec.modulator.period_s() / 2.0 * 1e9;
    if c.min_phase_ns + c.delay_ns + spec.switching.nonoverlap_ns >= half_ns {
        return Err(format!(
            "clkgen.min_phase_ns {} with delay_ns {} and nonoverlap_ns {} does not fit half a cycle of {half_ns} ns",
            c.min_phase_ns, c.delay_ns, spec.switching.nonoverlap_ns
        ));
    }
    Ok(())
}

/// Targets of the comparator (skold architecture, section 3). Absent from a spec, it takes
/// these values.
#[derive(Deserialize, Debug, Clone, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Cmp {
    /// share of ota2's room beyond v2's swing that the comparator's offset, |mean| + 3 sigma,
    /// may take, since the loop carries v2's mean to the comparator's threshold
    pub headroom_share: f64,
    /// share of the offset variance given to the input pair; the latch takes the rest
    pub pair_share: f64,
    /// longest time from STB rising to Y or YN at VDD/2, in ns
    pub decision_ns: f64,
    /// differential input at which the decision time holds, in mV
    pub decision_mv: f64,
    /// factor by which the predicted decision time at the slowest corner stays under the bar
    pub decision_margin: f64,
    /// wiring and junctions on each latch node, in fF
    pub wiring_ff: f64,
    /// load on Y and on YN, in fF
    pub load_ff: f64,
}

impl Default for Cmp {
    fn default() -> Cmp {
        Cmp {
            headroom_share: 0.25,
            pair_share: 0.5,
            decision_ns: 20.0,
            decision_mv: 1.0,
            decision_margin: 4.0,
            wiring_ff: 20.0,
            load_ff: 20.0,
        }
    }
}

fn check_cmp(cmp: &Cmp) -> Result<(), String> {
    for (key, value) in [("headroom_share", cmp.headroom_share), ("pair_share", cmp.pair_share)] {
        if !(value > 0.0 && value <= 1.0) {
            return Err(format!("cmp.{key} = {value}: must lie above 0 and at most 1"));
        }
    }
    for (key, value) in [("decision_ns", cmp.decision_ns), ("decision_mv", cmp.decision_mv)] {
        if !(value.is_finite() && value > 0.0) {
            return Err(format!("cmp.{key} = {value}: must be positive"));
        }
    }
    if !(cmp.decision_margin.is_finite() && cmp.decision_margin >= 1.0) {
        return Err(format!("cmp.decision_margin = {}: must be at least 1", cmp.decision_margin));
    }
    for (key, value) in [("wiring_ff", cmp.wiring_ff), ("load_ff", cmp.load_ff)] {
        if !(value.is_finite() && value >= 0.0) {
            return Err(format!("cmp.{key} = {value}: must not be negative"));
        }
    }
    Ok(())
}

/// The vcm cell: long diode-connected stacks on the bias currents IVR and IVX of [bias], and
/// the levels that bound VCMR. Absent from a spec, it takes these values.
#[derive(Deserialize, Debug, Clone, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Vcm {
    /// finger width and length of every series device of both stacks, in um
    pub w_um: f64,
    pub l_um: f64,
    /// highest VCMR (V) at each temperature (C) up to which the tswitch resets DMID in half of
    /// phase A at the least supply
    pub reset_limit: [[f64; 2]; 2],
    /// highest VCMR (V) at each temperature (C) up to which it still resets within phase A,
    /// which the electrode's kick may reach
    pub kick_limit: [[f64; 2]; 2],
    /// share of DMID's reset noise that VCMX's sampled noise may add
    pub vcmx_noise_share: f64,
}

impl Default for Vcm {
    fn default() -> Vcm {
        Vcm {
            w_um: 1.0,
            l_um: 8.0,
            reset_limit: [[-40.0, 1.68], [85.0, 1.49]],
            kick_limit: [[-40.0, 1.796], [85.0, 1.721]],
            vcmx_noise_share: 0.25,
        }
    }
}

impl Vcm {
    /// A limit table read at `temp`, straight between its two temperatures and held beyond them.
    pub fn limit_at(table: &[[f64; 2]; 2], temp: f64) -> f64 {
        let [[t0, v0], [t1, v1]] = *table;
        let share = ((temp - t0) / (t1 - t0)).clamp(0.0, 1.0);
        v0 + share * (v1 - v0)
    }
}

fn check_vcm(vcm: &Vcm, process: Process) -> Result<(), String> {
    let w = length("vcm.w_um", vcm.w_um)?;
    let l = length("vcm.l_um", vcm.l_um)?;
    process.check_mos("vcm", MosKind::N, w, l)?;
    for (key, table) in [("reset_limit", vcm.reset_limit), ("kick_limit", vcm.kick_limit)] {
        let [[t0, v0], [t1, v1]] = table;
        if !([t0, v0, t1, v1].iter().all(|x| x.is_finite()) && t0 < t1 && v0 > 0.0 && v1 > 0.0) {
            return Err(format!(
                "vcm.{key} = [[{t0}, {v0}], [{t1}, {v1}]]: needs two rising temperatures with positive levels"
            ));
        }
    }
    for index in 0..2 {
        if vcm.kick_limit[index][0] != vcm.reset_limit[index][0]
            || vcm.kick_limit[index][1] < vcm.reset_limit[index][1]
        {
            return Err(
                "vcm.kick_limit must hold the temperatures of vcm.reset_limit at levels no lower than it".into(),
            );
        }
    }
    if !(vcm.vcmx_noise_share > 0.0 && vcm.vcmx_noise_share <= 1.0) {
        return Err(format!(
            "vcm.vcmx_noise_share = {}: must lie above 0 and at most 1",
            vcm.vcmx_noise_share
        ));
    }
    Ok(())
}
