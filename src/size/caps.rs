// Capacitors of int1 and int2 from the loop's swing

use super::ota::Sizing;
use crate::sim::{models, read_rows, Job, CONTROL};
use crate::spec::{Corner, Ota, Spec};
use serde::{Deserialize, Serialize};
use std::fmt::Write;

/// Boltzmann's constant in J/K.
pub const BOLTZMANN: f64 = 1.380_649e-23;

/// Shares of the noise power P_n that the capacitors are sized for (skold architecture,
/// section 4): the reset noise of DMID, and int2 with the comparator.
pub const RESET_SHARE: f64 = 0.15;
pub const INT2_SHARE: f64 = 0.10;

/// Least C_s2 in pF. int2's kT/C asks for far less, so this floor keeps C_dac2 = 2 a1 C_s2
/// well above the overlap capacitance of its switches.
pub const C_S2_FLOOR_PF: f64 = 0.5;

/// DC inputs of the swing histogram: x from -FS to +FS in steps of FS/500. The worst swing
/// sits near |x| = 0.49 and moves with x, so a coarse grid reads it 6 to 16 % low.
pub const SWING_STEPS: i32 = 500;

/// Cycles of each DC input of the swing histogram, from zero states.
pub const SWING_CYCLES: usize = 1 << 12;

/// Cycles of each full-scale sine of the swing histogram.
pub const SINE_CYCLES: usize = 1 << 15;

/// Half-width of the open-loop input sweep around the common mode, in V, and its step.
const SWEEP_HALF: f64 = 10e-3;
const SWEEP_STEP: f64 = 2e-6;

/// One capacitor of the integrators, with the reason for its value.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Capacitor {
    /// c_cds, c_int1, c_s2, c_dac2 or c_int2
    pub name: String,
    pub pf: f64,
    pub reason: String,
}

/// Output range of an OTA at one corner over which its open-loop gain holds a bar.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Range {
    pub cell: String,
    pub corner: String,
    pub vdd: f64,
    pub temp: f64,
    pub vcm: f64,
    pub gain_db: f64,
    pub low: f64,
    pub high: f64,
}

impl Range {
    /// Room on the tighter side of the common mode, in V.
    pub fn half(&self) -> f64 {
        (self.high - self.vcm).min(self.vcm - self.low)
    }
}

/// The loop coefficients in normalised states (skold architecture, section 1), the swing that
/// set them and the capacitors that realise them.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Caps {
    pub a1: f64,
    pub c2: f64,
    pub d2: f64,
    /// largest |u1|/a1 and |u2|/(a1 c2) of the ideal loop over the DC inputs
    pub swing1: f64,
    pub swing2: f64,
    pub ranges: Vec<Range>,
    pub capacitors: Vec<Capacitor>,
}

/// The capacitor names, in the order of the signal path.
pub const NAMES: [&str; 5] = ["c_cds", "c_int1", "c_s2", "c_dac2", "c_int2"];

impl Caps {
    /// A capacitor's value in pF.
    pub fn pf(&self, name: &str) -> Option<f64> {
        self.capacitors.iter().find(|c| c.name == name).map(|c| c.pf)
    }
}

/// Sum of the sensor's capacitors in pF.
pub fn sensor_sum_pf(spec: &Spec) -> f64 {
    2.0 * spec.modulator.sensor_c0_pf
}

/// The charge of the DMID node that reaches the summing node through C_cds, as a share:
/// C_cds / (sum C + C_p,mid + C_cds), since DMID floats in phase B.
pub fn cds_share(spec: &Spec, c_cds_pf: f64) -> f64 {
    let m = &spec.modulator;
    c_cds_pf / (sensor_sum_pf(spec) + m.cp_mid_pf + c_cds_pf)
}

/// Thermal energy kT in J at a temperature in degrees C.
pub fn kt(temp: f64) -> f64 {
    BOLTZMANN * (temp + 273.15)
}

/// The second-order loop in normalised states, clipped at +-limit1 and +-limit2, with the
/// input of each cycle from `input`. Returns the largest |u1| and |u2| over the run.
pub fn run_loop(
    a1: f64,
    c2: f64,
    d2: f64,
    limits: (f64, f64),
    input: impl Fn(usize) -> f64,
    cycles: usize,
) -> (f64, f64) {
    let (mut u1, mut u2, mut y) = (0.0f64, 0.0f64, 1.0f64);
    let (mut top1, mut top2) = (0.0f64, 0.0f64);
    for n in 0..cycles {
        u1 = (u1 + a1 * (input(n) - y)).clamp(-limits.0, limits.0);
        u2 = (u2 + c2 * u1 - d2 * y).clamp(-limits.1, limits.1);
        y = if u2 >= 0.0 { 1.0 } else { -1.0 };
        top1 = top1.max(u1.abs());
        top2 = top2.max(u2.abs());
    }
    (top1, top2)
}

/// The DC inputs of the swing histogram, x_k = FS (k - 500) / 500.
pub fn swing_inputs(full_scale: f64) -> Vec<f64> {
    (0..=2 * SWING_STEPS)
        .map(|k| full_scale * (k - SWING_STEPS) as f64 / SWING_STEPS as f64)
        .collect()
}

/// Largest |u1| and |u2| of the unclipped loop over the DC inputs, each run from zero states.
pub fn swing_dc(a1: f64, c2: f64, d2: f64, full_scale: f64) -> (f64, f64) {
    let open = (f64::INFINITY, f64::INFINITY);
    swing_inputs(full_scale)
        .into_iter()
        .map(|x| run_loop(a1, c2, d2, open, |_| x, SWING_CYCLES))
        .fold((0.0f64, 0.0f64), |(p, q), (u1, u2)| (p.max(u1), q.max(u2)))
}

/// Largest |u1| and |u2| of the unclipped loop at full-scale sines at the band edge and at a
/// quarter of it, from zero states.
pub fn swing_sine(a1: f64, c2: f64, d2: f64, full_scale: f64, osr: u32) -> (f64, f64) {
    let open = (f64::INFINITY, f64::INFINITY);
    let mut top = (0.0f64, 0.0f64);
    for divider in [1.0, 4.0] {
        // band edge at fs / (2 OSR)
        let cycles_per_period = 2.0 * osr as f64 * divider;
        let tone = |n: usize| full_scale * (2.0 * std::f64::consts::PI * n as f64 / cycles_per_period).sin();
        let (u1, u2) = run_loop(a1, c2, d2, open, tone, SINE_CYCLES);
        top = (top.0.max(u1), top.1.max(u2));
    }
    top
}

/// The swing histogram's largest |u1| and |u2|, over the DC inputs and the sines.
pub fn swing(a1: f64, c2: f64, d2: f64, full_scale: f64, osr: u32) -> (f64, f64) {
    let dc = swing_dc(a1, c2, d2, full_scale);
    let sine = swing_sine(a1, c2, d2, full_scale, osr);
    (dc.0.max(sine.0), dc.1.max(sine.1))
}

/// Open-loop DC sweep of an OTA's positive input around its common mode, the other input at
/// the common mode. The sweep ends half a step late, because ngspice's sum of steps can fall
/// short of the last point.
pub fn range_job(corner: &Corner, sizing: &Sizing, ota: &Ota, netlist: &str) -> Job {
    let mut deck = String::new();
    writeln!(deck, "* {} open-loop transfer, corner {}", sizing.cell, corner.name).unwrap();
    deck.push_str(&models(corner));
    deck.push_str(netlist);
    writeln!(deck, "VDD vdd 0 {}", corner.vdd).unwrap();
    writeln!(deck, "VIN inp 0 {}", ota.vcm).unwrap();
    writeln!(deck, "VREF inn 0 {}", ota.vcm).unwrap();
    writeln!(deck, "IBN vdd ibn {}u", ota.ibn_ua).unwrap();
    writeln!(deck, "IBP ibp 0 {}u", ota.ibp_ua).unwrap();
    writeln!(deck, "Xdut inp inn out ibn ibp vdd 0 {}", sizing.cell).unwrap();
    deck.push_str(CONTROL);
    writeln!(
        deck,
        "dc VIN {} {} {}\nwrdata transfer.txt v(out)\n.endc\n.end",
        ota.vcm - SWEEP_HALF,
        ota.vcm + SWEEP_HALF + SWEEP_STEP / 2.0,
        SWEEP_STEP
    )
    .unwrap();
    Job {
        name: format!("size/range/{}/{}", sizing.cell, corner.name),
        deck,
        outputs: vec!["transfer.txt".into()],
    }
}

/// Points of the sweep of `range_job`.
pub fn sweep_points() -> usize {
    (2.0 * SWEEP_HALF / SWEEP_STEP).round() as usize + 1
}

/// Output range over which the incremental gain of a swept transfer (input, output) stays at
/// or above `gain_db`: the run of steps around the step whose output lies nearest `vcm`.
/// The range ends at the midpoints of its outermost steps.
pub fn linear_range(input: &[f64], output: &[f64], vcm: f64, gain_db: f64) -> Result<(f64, f64), String> {
    if input.len() != output.len() || input.len() < 3 {
        return Err(format!(
            "the transfer holds {} inputs and {} outputs, at least 3 of each needed",
            input.len(),
            output.len()
        ));
    }
    let bar = 10f64.powf(gain_db / 20.0);
    let steps: Vec<(f64, f64)> = input
        .windows(2)
        .zip(output.windows(2))
        .map(|(x, y)| {
            let dx = x[1] - x[0];
            ((y[1] - y[0]) / dx, (y[0] + y[1]) / 2.0)
        })
        .collect();
    if steps.iter().any(|(gain, level)| !gain.is_finite() || !level.is_finite()) {
        return Err("the transfer has a step of zero width or a value that is not a number".into());
    }
    let centre = steps
        .iter()
        .enumerate()
        .min_by(|a, b| (a.1 .1 - vcm).abs().total_cmp(&(b.1 .1 - vcm).abs()))
        .map(|(index, _)| index)
        .unwrap();
    if steps[centre].0 < bar {
        return Err(format!(
            "the gain at the output nearest {vcm} V is {:.1} dB, below {gain_db} dB",
            20.0 * steps[centre].0.abs().log10()
        ));
    }
    let mut first = centre;
    while first > 0 && steps[first - 1].0 >= bar {
        first -= 1;
    }
    let mut last = centre;
    while last + 1 < steps.len() && steps[last + 1].0 >= bar {
        last += 1;
    }
    if first == 0 || last + 1 == steps.len() {
        return Err(format!(
            "the gain stays above {gain_db} dB to the end of the sweep, so the range is not closed"
        ));
    }
    let (a, b) = (steps[first].1, steps[last].1);
    if !(a < vcm && vcm < b) {
        return Err(format!("the range {a:.3} to {b:.3} V does not hold {vcm} V"));
    }
    Ok((a, b))
}

/// Read a range run's transfer.
pub fn read_range(folder: &std::path::Path, corner: &Corner, sizing: &Sizing, ota: &Ota, gain_db: f64) -> Result<Range, String> {
    let data = read_rows(&folder.join("transfer.txt"), sweep_points())?;
    let input = data.column(&data.names[0])?;
    let output = data.column("v(out)")?;
    let (low, high) = linear_range(&input, &output, ota.vcm, gain_db)
        .map_err(|e| format!("{} at {}: {e}", sizing.cell, corner.name))?;
    Ok(Range {
        cell: sizing.cell.clone(),
        corner: corner.name.clone(),
        vdd: corner.vdd,
        temp: corner.temp,
        vcm: ota.vcm,
        gain_db,
        low,
        high,
    })
}

/// The tightest corner of one OTA: the least room over the supply's half-step.
fn tightest<'a>(ranges: &'a [Range], cell: &str) -> Result<&'a Range, String> {
    ranges
        .iter()
        .filter(|r| r.cell == cell)
        .min_by(|a, b| (a.half() / a.vdd).total_cmp(&(b.half() / b.vdd)))
        .ok_or(format!("no output range of {cell}"))
}

/// Size the capacitors from the OTAs' output ranges at the spec's corners.
pub fn size(spec: &Spec, ranges: &[Range]) -> Result<Caps, String> {
    let m = &spec.modulator;
    let frac = m.swing_fraction;
    let sum = sensor_sum_pf(spec);
    let p_n = m.noise_power();
    let osr = m.osr as f64;
    for corner in &spec.corners {
        for cell in ["ota1", "ota2"] {
            if !ranges.iter().any(|r| &r.corner == corner && r.cell == cell) {
                return Err(format!("no output range of {cell} at {corner}"));
            }
        }
    }
    // a1 and c2 from the unit loop, then again with the larger swing of the scaled loop, since
    // rounding moves a few comparator decisions at u2 = 0
    let r1 = tightest(ranges, "ota1")?;
    let r2 = tightest(ranges, "ota2")?;
    let coefficients = |(swing1, swing2): (f64, f64)| {
        let a1 = frac * r1.half() / (swing1 * r1.vdd / 2.0);
        (a1, frac * r2.half() / (a1 * swing2 * r2.vdd / 2.0))
    };
    let unit = swing(1.0, 1.0, 1.0, m.full_scale, m.osr);
    let (a1, c2) = coefficients(unit);
    let scaled = swing(a1, c2, a1 * c2, m.full_scale, m.osr);
    let (swing1, swing2) = (unit.0.max(scaled.0 / a1), unit.1.max(scaled.1 / (a1 * c2)));
    let (a1, c2) = coefficients((swing1, swing2));

    // C_cds: the largest that keeps the reset noise in its share at the worst corner
    let noisiest = spec
        .run_corners()
        .into_iter()
        .min_by(|a, b| {
            let room = |c: &Corner| (c.vdd / 2.0).powi(2) / kt(c.temp);
            room(a).total_cmp(&room(b))
        })
        .ok_or("the spec has no corners")?;
    let signal = noisiest.vdd / 2.0 * sum * 1e-12;
    let total_pf = RESET_SHARE * p_n * osr * signal * signal / kt(noisiest.temp) * 1e12;
    let c_cds = total_pf - sum - m.cp_mid_pf;
    if c_cds <= 0.0 {
        return Err(format!(
            "the reset noise kT (sum C + C_p,mid) alone exceeds its {:.0} % share at {}: \
             sum C + C_p,mid = {:.2} pF where {:.2} pF is the most",
            RESET_SHARE * 100.0,
            noisiest.name,
            sum + m.cp_mid_pf,
            total_pf
        ));
    }
    let g = cds_share(spec, c_cds);
    let c_int1 = sum * g / a1;

    let d2 = a1 * c2;

    // C_s2: two kT/C samples, referred to x through a1 and shaped once by the loop
    let shaping = std::f64::consts::PI.powi(2) / (3.0 * osr.powi(3));
    let need = |c: &Corner| 2.0 * kt(c.temp) * shaping / (a1 * c.vdd / 2.0).powi(2) / (INT2_SHARE * p_n);
    let c_s2_noise = spec
        .run_corners()
        .iter()
        .map(need)
        .fold(0.0f64, f64::max)
        * 1e12;
    let c_s2 = c_s2_noise.max(C_S2_FLOOR_PF);
    let c_int2 = c_s2 / c2;
    let c_dac2 = 2.0 * d2 * c_int2;

    let capacitors = vec![
        Capacitor {
            name: "c_cds".into(),
            pf: c_cds,
            reason: format!(
                "largest that keeps the reset noise kT (sum C + C_p,mid + C_cds) = kT {total_pf:.3} pF within {:.0} % of \
                 P_n = {p_n:.3e} at {} ({} V, {} C); passes g = {g:.4} of DMID's charge",
                RESET_SHARE * 100.0,
                noisiest.name,
                noisiest.vdd,
                noisiest.temp
            ),
        },
        Capacitor {
            name: "c_int1".into(),
            pf: c_int1,
            reason: format!(
                "sum C g / a1 with a1 = {a1:.5}: v1 reaches {swing1:.3} a1 VDD/2, which is {:.0} % of ota1's room \
                 {:.3} V (gain >= {} dB from {:.3} to {:.3} V) at {}",
                frac * 100.0,
                r1.half(),
                r1.gain_db,
                r1.low,
                r1.high,
                r1.corner
            ),
        },
        Capacitor {
            name: "c_s2".into(),
            pf: c_s2,
            reason: if c_s2_noise >= C_S2_FLOOR_PF {
                format!("two kT/C samples of int2 within {:.0} % of P_n after first-order shaping", INT2_SHARE * 100.0)
            } else {
                format!(
                    "floor of {C_S2_FLOOR_PF} pF; int2's kT/C within {:.0} % of P_n needs only {c_s2_noise:.4} pF",
                    INT2_SHARE * 100.0
                )
            },
        },
        Capacitor {
            name: "c_dac2".into(),
            pf: c_dac2,
            reason: format!("2 d2 C_int2, so that d2 = a1 c2 = {d2:.5}"),
        },
        Capacitor {
            name: "c_int2".into(),
            pf: c_int2,
            reason: format!(
                "C_s2 / c2 with c2 = {c2:.5}: v2 reaches {swing2:.3} a1 c2 VDD/2, which is {:.0} % of ota2's room \
                 {:.3} V (gain >= {} dB from {:.3} to {:.3} V) at {}",
                frac * 100.0,
                r2.half(),
                r2.gain_db,
                r2.low,
                r2.high,
                r2.corner
            ),
        },
    ];
    Ok(Caps {
        a1,
        c2,
        d2,
        swing1,
        swing2,
        ranges: ranges.to_vec(),
        capacitors,
    })
}
