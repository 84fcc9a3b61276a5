// Noise budget referred to x

use super::caps::Caps;
use super::ota::{CornerTables, Sizing};
use crate::spec::{Corner, Size, Spec};
use crate::tables::lookup::Table;
use serde::{Deserialize, Serialize};
use std::ops::{Add, Div, Mul, Sub};

pub use super::caps::BOLTZMANN;
const ELECTRON: f64 = 1.602176634e-19;
const ZERO_CELSIUS: f64 = 273.15;

/// In-band quantisation noise of the ideal 1-bit loop at -60 dBFS, in x^2.
pub const QUANTISATION: f64 = 1.6e-11;
pub const QUANTISATION_SOURCE: &str = "the in-band noise of the behavioural loop (post/skold_post) at \
     -60 dBFS over 2^17 cycles at the worst of 8 tone phases, 1.596e-11, rounded up";

/// Input-referred noise of the comparator in V rms, a target until cmp is sized.
pub const COMPARATOR_NOISE_V: f64 = 1e-3;

/// Each term's largest share of the noise power (the skold architecture, section 4).
pub const RESET_SHARE: f64 = 0.15;
pub const OTA_SHARE: f64 = 0.40;
pub const BACK_END_SHARE: f64 = 0.10;

/// Band of every integral, in Hz, and points a decade. The benches integrate .noise over the
/// same band.
pub const LOWEST_HZ: f64 = 1e3;
pub const HIGHEST_HZ: f64 = 1e10;
const POINTS_A_DECADE: usize = 50;

#[derive(Clone, Copy, Debug, PartialEq)]
struct Complex {
    re: f64,
    im: f64,
}

impl Complex {
    const ZERO: Complex = Complex { re: 0.0, im: 0.0 };

    fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    fn norm(self) -> f64 {
        self.re * self.re + self.im * self.im
    }
}

impl Add for Complex {
    type Output = Complex;
    fn add(self, o: Complex) -> Complex {
        Complex::new(self.re + o.re, self.im + o.im)
    }
}

impl Sub for Complex {
    type Output = Complex;
    fn sub(self, o: Complex) -> Complex {
        Complex::new(self.re - o.re, self.im - o.im)
    }
}

impl Mul for Complex {
    type Output = Complex;
    fn mul(self, o: Complex) -> Complex {
        Complex::new(self.re * o.re - self.im * o.im, self.re * o.im + self.im * o.re)
    }
}

impl Div for Complex {
    type Output = Complex;
    fn div(self, o: Complex) -> Complex {
        let d = o.norm();
        Complex::new(
            (self.re * o.re + self.im * o.im) / d,
            (self.im * o.re - self.re * o.im) / d,
        )
    }
}

/// A node of a network; None is AC ground.
pub type Node = Option<usize>;

/// A linear small-signal network with noise current sources, solved by nodal analysis.
#[derive(Clone, Debug, Default)]
pub struct Network {
    nodes: usize,
    conductances: Vec<(Node, Node, f64)>,
    capacitances: Vec<(Node, Node, f64)>,
    /// (drain, source, gate, gm): gm (v_gate - v_source) flows from drain to source
    transconductances: Vec<(Node, Node, Node, f64)>,
    /// (name, from, to, one-sided current PSD in A^2/Hz)
    sources: Vec<(String, Node, Node, f64)>,
}

impl Network {
    pub fn node(&mut self) -> Node {
        self.nodes += 1;
        Some(self.nodes - 1)
    }

    pub fn conductance(&mut self, a: Node, b: Node, g: f64) {
        self.conductances.push((a, b, g));
    }

    pub fn capacitance(&mut self, a: Node, b: Node, c: f64) {
        self.capacitances.push((a, b, c));
    }

    pub fn transconductance(&mut self, drain: Node, source: Node, gate: Node, gm: f64) {
        self.transconductances.push((drain, source, gate, gm));
    }

    pub fn noise(&mut self, name: &str, from: Node, to: Node, psd: f64) {
        self.sources.push((name.to_string(), from, to, psd));
    }

    /// A resistor with its thermal noise at `kelvin`.
    pub fn resistor(&mut self, name: &str, a: Node, b: Node, ohm: f64, kelvin: f64) {
        self.conductance(a, b, 1.0 / ohm);
        self.noise(name, a, b, 4.0 * BOLTZMANN * kelvin / ohm);
    }

    fn admittance(&self, omega: f64) -> Vec<Vec<Complex>> {
        let mut y = vec![vec![Complex::ZERO; self.nodes]; self.nodes];
        let mut stamp = |row: Node, column: Node, value: Complex| {
            if let (Some(r), Some(c)) = (row, column) {
                y[r][c] = y[r][c] + value;
            }
        };
        let two_terminal = |a: Node, b: Node, value: Complex, stamp: &mut dyn FnMut(Node, Node, Complex)| {
            stamp(a, a, value);
            stamp(b, b, value);
            stamp(a, b, Complex::ZERO - value);
            stamp(b, a, Complex::ZERO - value);
        };
        for &(a, b, g) in &self.conductances {
            two_terminal(a, b, Complex::new(g, 0.0), &mut stamp);
        }
        for &(a, b, c) in &self.capacitances {
            two_terminal(a, b, Complex::new(0.0, omega * c), &mut stamp);
        }
        for &(drain, source, gate, gm) in &self.transconductances {
            let g = Complex::new(gm, 0.0);
            stamp(drain, gate, g);
            stamp(drain, source, Complex::ZERO - g);
            stamp(source, gate, Complex::ZERO - g);
            stamp(source, source, g);
        }
        y
    }

    /// Output noise PSD in V^2/Hz of v(plus) - v(minus) at `hz`, by source name.
    fn spectrum(&self, hz: f64, plus: Node, minus: Node) -> Result<Vec<(String, f64)>, String> {
        let y = self.admittance(2.0 * std::f64::consts::PI * hz);
        let lu = factor(y).ok_or(format!("the network is singular at {hz:.3e} Hz"))?;
        let read = |v: &[Complex], node: Node| node.map_or(Complex::ZERO, |n| v[n]);
        Ok(self
            .sources
            .iter()
            .map(|(name, from, to, psd)| {
                let mut injected = vec![Complex::ZERO; self.nodes];
                if let Some(n) = from {
                    injected[*n] = injected[*n] - Complex::new(1.0, 0.0);
                }
                if let Some(n) = to {
                    injected[*n] = injected[*n] + Complex::new(1.0, 0.0);
                }
                let v = lu.solve(injected);
                (name.clone(), (read(&v, plus) - read(&v, minus)).norm() * psd)
            })
            .collect())
    }

    /// Output noise of v(plus) - v(minus) in V^2, integrated over the band, by source name.
    pub fn integrate(&self, plus: Node, minus: Node) -> Result<Vec<(String, f64)>, String> {
        let decades = (HIGHEST_HZ / LOWEST_HZ).log10();
        let count = (decades * POINTS_A_DECADE as f64).round() as usize;
        let mut totals: Vec<(String, f64)> = self.sources.iter().map(|s| (s.0.clone(), 0.0)).collect();
        let mut previous: Option<(f64, Vec<(String, f64)>)> = None;
        for k in 0..=count {
            let hz = LOWEST_HZ * 10f64.powf(decades * k as f64 / count as f64);
            let here = self.spectrum(hz, plus, minus)?;
            if let Some((last_hz, last)) = &previous {
                for (total, (a, b)) in totals.iter_mut().zip(last.iter().zip(&here)) {
                    total.1 += 0.5 * (a.1 + b.1) * (hz - last_hz);
                }
            }
            previous = Some((hz, here));
        }
        Ok(totals)
    }
}

/// LU factors of a complex matrix with row pivoting.
struct Lu {
    a: Vec<Vec<Complex>>,
    order: Vec<usize>,
}

fn factor(mut a: Vec<Vec<Complex>>) -> Option<Lu> {
    let n = a.len();
    let mut order: Vec<usize> = (0..n).collect();
    let scale = a
        .iter()
        .flat_map(|row| row.iter().map(|v| v.norm()))
        .fold(0.0, f64::max);
    for k in 0..n {
        let pivot = (k..n).max_by(|i, j| a[*i][k].norm().total_cmp(&a[*j][k].norm()))?;
        if !(a[pivot][k].norm() > scale * 1e-60) {
            return None;
        }
        a.swap(k, pivot);
        order.swap(k, pivot);
        for i in k + 1..n {
            let m = a[i][k] / a[k][k];
            a[i][k] = m;
            for j in k + 1..n {
                a[i][j] = a[i][j] - m * a[k][j];
            }
        }
    }
    Some(Lu { a, order })
}

impl Lu {
    fn solve(&self, b: Vec<Complex>) -> Vec<Complex> {
        let n = self.a.len();
        let mut x: Vec<Complex> = self.order.iter().map(|i| b[*i]).collect();
        for i in 0..n {
            for j in 0..i {
                x[i] = x[i] - self.a[i][j] * x[j];
            }
        }
        for i in (0..n).rev() {
            for j in i + 1..n {
                x[i] = x[i] - self.a[i][j] * x[j];
            }
            x[i] = x[i] / self.a[i][i];
        }
        x
    }
}

/// Thermal noise of a saturated MOS as a multiple of 4kT gm: n gamma, with gamma going from
/// 1/2 in weak to 2/3 in strong inversion (EKV). The inversion coefficient follows from gm/ID
/// against the sweep's peak gm/ID = 1/(n UT). The kit's PSP model puts its induced gate and
/// parasitic resistor noise on top of the channel's, which this excess covers within about
/// 10 % for the OTA's devices.
pub fn excess(gm_id: f64, peak_gm_id: f64, kelvin: f64) -> f64 {
    let thermal_voltage = BOLTZMANN * kelvin / ELECTRON;
    let slope = 1.0 / (thermal_voltage * peak_gm_id);
    let level = (gm_id / peak_gm_id).min(1.0);
    let inversion = (1.0 - level) / (level * level);
    slope * (0.5 + 2.0 / 3.0 * inversion) / (1.0 + inversion)
}

/// One OTA device as the noise model sees it.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct NoisyDevice {
    pub name: String,
    pub gm: f64,
    pub gds: f64,
    pub cgg: f64,
    /// thermal noise over 4kT gm
    pub excess: f64,
}

/// Drain, gate and source of each ota1 device on the OTA's own nodes.
#[derive(Clone, Copy)]
enum At {
    Ground,
    Inp,
    Inn,
    Out,
    N3,
    N4,
    N5,
    Tail,
    Ibn,
    Ibp,
}

const TOPOLOGY: [(&str, At, At, At); 13] = [
    ("M1", At::N3, At::Inp, At::Tail),
    ("M2", At::N4, At::Inn, At::Tail),
    ("M3", At::N3, At::N3, At::Ground),
    ("M4", At::N4, At::N4, At::Ground),
    ("M5", At::N5, At::N4, At::Ground),
    ("M6", At::Out, At::N3, At::Ground),
    ("MBP", At::Ibp, At::Ibp, At::Ground),
    ("ML3", At::N3, At::Ibp, At::Ground),
    ("ML4", At::N4, At::Ibp, At::Ground),
    ("M7", At::N5, At::N5, At::Ground),
    ("M8", At::Out, At::N5, At::Ground),
    ("MBN", At::Ibn, At::Ibn, At::Ground),
    ("M0", At::Tail, At::Ibn, At::Ground),
];

/// Place the OTA in `network` with INP on AC ground, INN on `inn` and its output on `out`.
/// Each device is gm, gds, and Cgg from gate to source, with its noise current named after it.
pub fn place_ota(
    network: &mut Network,
    devices: &[NoisyDevice],
    inn: Node,
    out: Node,
    kelvin: f64,
) -> Result<(), String> {
    let own: Vec<Node> = (0..6).map(|_| network.node()).collect();
    let node = |at: At| match at {
        At::Ground | At::Inp => None,
        At::Inn => inn,
        At::Out => out,
        At::N3 => own[0],
        At::N4 => own[1],
        At::N5 => own[2],
        At::Tail => own[3],
        At::Ibn => own[4],
        At::Ibp => own[5],
    };
    for (name, drain, gate, source) in TOPOLOGY {
        let device = devices
            .iter()
            .find(|d| d.name == name)
            .ok_or(format!("ota1 has no {name} in the sizing"))?;
        let (d, g, s) = (node(drain), node(gate), node(source));
        network.transconductance(d, s, g, device.gm);
        network.conductance(d, s, device.gds);
        network.capacitance(g, s, device.cgg);
        network.noise(name, d, s, 4.0 * BOLTZMANN * kelvin * device.excess * device.gm);
    }
    Ok(())
}

/// Capacitors of int1 and int2 and the sensor, in F.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct Capacitors {
    pub sum_c: f64,
    pub cp_mid: f64,
    pub c_cds: f64,
    pub c_int1: f64,
    pub c_s2: f64,
    pub c_dac2: f64,
    pub c_int2: f64,
}

impl Capacitors {
    pub fn from_caps(spec: &Spec, caps: &Caps) -> Result<Capacitors, String> {
        let pf = |name: &str| {
            caps.pf(name)
                .filter(|v| v.is_finite() && *v > 0.0)
                .map(|v| v * 1e-12)
                .ok_or(format!("the sizing holds no positive {name}"))
        };
        Ok(Capacitors {
            sum_c: 2.0 * spec.modulator.sensor_c0_pf * 1e-12,
            cp_mid: spec.modulator.cp_mid_pf * 1e-12,
            c_cds: pf("c_cds")?,
            c_int1: pf("c_int1")?,
            c_s2: pf("c_s2")?,
            c_dac2: pf("c_dac2")?,
            c_int2: pf("c_int2")?,
        })
    }

    /// Capacitance of DMID to AC ground apart from C_cds: the sensor and its parasitic.
    pub fn dmid(&self) -> f64 {
        self.sum_c + self.cp_mid
    }

    /// The share of DMID's charge that reaches the summing node.
    pub fn share(&self) -> f64 {
        self.c_cds / (self.dmid() + self.c_cds)
    }

    /// a1 of the loop, sum C g / C_int1.
    pub fn a1(&self) -> f64 {
        self.sum_c * self.share() / self.c_int1
    }
}

/// What the noise model needs of one corner.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct CornerInputs {
    pub corner: String,
    pub temp_c: f64,
    pub vdd: f64,
    pub devices: Vec<NoisyDevice>,
    /// s_fb on, in ohm
    pub r_tgate: f64,
    /// s_int on, in ohm
    pub r_int: f64,
    /// the tswitch on, in ohm
    pub r_tswitch: f64,
}

impl CornerInputs {
    pub fn kelvin(&self) -> f64 {
        self.temp_c + ZERO_CELSIUS
    }

    /// x per volt at the summing node: (sum C + C_p,mid) / ((VDD/2) sum C).
    pub fn x_per_volt(&self, caps: &Capacitors) -> f64 {
        caps.dmid() / (self.vdd / 2.0 * caps.sum_c)
    }

    /// Input capacitance of ota1 at INN.
    fn c_in(&self) -> f64 {
        self.devices
            .iter()
            .find(|d| d.name == "M2")
            .map_or(0.0, |d| d.cgg)
    }

    /// Feedback factor of phase B.
    pub fn beta(&self, caps: &Capacitors) -> f64 {
        let rest = caps.c_cds * (1.0 - caps.share()) + self.c_in();
        caps.c_int1 / (caps.c_int1 + rest)
    }

    /// Phase A: ota1 in unity gain through s_fb, C_cds to DMID, DMID on the sensor, C_p,mid and
    /// the tswitch to VCMR. Returns the network, the summing node and DMID.
    pub fn phase_a(&self, caps: &Capacitors) -> Result<(Network, Node, Node), String> {
        let mut network = Network::default();
        let (out, s, dmid) = (network.node(), network.node(), network.node());
        place_ota(&mut network, &self.devices, s, out, self.kelvin())?;
        network.resistor("s_fb", out, s, self.r_tgate, self.kelvin());
        network.capacitance(s, dmid, caps.c_cds);
        network.capacitance(dmid, None, caps.dmid());
        network.resistor("tsw", dmid, None, self.r_tswitch, self.kelvin());
        Ok((network, s, dmid))
    }

    /// Phase B: ota1 with C_int1 from S through s_int to its output, S loaded by C_cds in series
    /// with the floating DMID, the output loaded by C_s2. Returns the network and the summing node.
    pub fn phase_b(&self, caps: &Capacitors) -> Result<(Network, Node), String> {
        let mut network = Network::default();
        let (out, s, p, dmid) = (network.node(), network.node(), network.node(), network.node());
        place_ota(&mut network, &self.devices, s, out, self.kelvin())?;
        network.resistor("s_int", out, p, self.r_int, self.kelvin());
        network.capacitance(p, s, caps.c_int1);
        network.capacitance(s, dmid, caps.c_cds);
        network.capacitance(dmid, None, caps.dmid());
        network.capacitance(out, None, caps.c_s2);
        Ok((network, s))
    }

    /// ota1's part of the sampled noise in V^2: across C_cds at the end of phase A, and at the
    /// summing node at the end of phase B.
    pub fn ota_samples(&self, caps: &Capacitors) -> Result<(f64, f64), String> {
        let ota = |parts: Vec<(String, f64)>| -> f64 {
            parts
                .iter()
                .filter(|(name, _)| TOPOLOGY.iter().any(|t| t.0 == name))
                .map(|(_, v)| v)
                .sum()
        };
        let (a, s, dmid) = self.phase_a(caps)?;
        let (b, summing) = self.phase_b(caps)?;
        Ok((ota(a.integrate(s, dmid)?), ota(b.integrate(summing, None)?)))
    }
}

/// One term of the budget.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct Term {
    pub name: String,
    /// in-band noise in x^2
    pub x2: f64,
    pub share: f64,
    /// the largest share allowed, if any
    pub limit: Option<f64>,
    pub reason: String,
}

impl Term {
    pub fn over(&self) -> bool {
        self.limit.is_some_and(|limit| !(self.share <= limit))
    }
}

/// Figures that the benches compare with ngspice .noise at one corner.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct BenchTerms {
    /// kT/C_s2 of the tgate sampling onto C_s2, V^2
    pub ktc_v2: f64,
    /// ota1 across C_cds at the end of phase A, V^2
    pub phase_a_v2: f64,
    /// ota1 in phase B referred to x, per sample, x^2
    pub phase_b_x2: f64,
    /// reset noise of DMID's charge, C^2
    pub reset_c2: f64,
    /// x per volt at the summing node, which turns phase A's figure into x
    pub x_per_volt: f64,
}

#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct CornerNoise {
    pub inputs: CornerInputs,
    /// ota1's input-referred white noise in V^2/Hz
    pub ota_psd: f64,
    /// each group's share of ota_psd
    pub ota_psd_shares: Vec<(String, f64)>,
    pub beta_b: f64,
    pub phase_a_v2: f64,
    pub phase_b_v2: f64,
    pub terms: Vec<Term>,
    pub total_x2: f64,
    pub dr_db: f64,
    pub bench: BenchTerms,
}

/// The budget over the spec's corners.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct Budget {
    pub spec_digest: String,
    pub noise_power: f64,
    pub full_scale: f64,
    pub osr: u32,
    pub band_hz: f64,
    pub dr_row_db: f64,
    pub capacitors: Capacitors,
    pub corners: Vec<CornerNoise>,
    pub worst_corner: String,
    /// the least sum C in pF that meets the DR row at every corner, if any up to 100 pF does
    pub least_sum_c_pf: Option<f64>,
    pub reasons: Vec<String>,
}

/// Input-referred white noise of ota1 in V^2/Hz from the small-signal model at 10 kHz, far
/// below every pole, with its output shorted to AC ground, by device.
pub fn input_noise_parts(inputs: &CornerInputs) -> Result<Vec<(String, f64)>, String> {
    let mut network = Network::default();
    let out = network.node();
    place_ota(&mut network, &inputs.devices, None, out, inputs.kelvin())?;
    network.conductance(out, None, 1.0);
    let gm = inputs
        .devices
        .iter()
        .filter(|d| d.name == "M1" || d.name == "M2")
        .map(|d| d.gm)
        .sum::<f64>()
        / 2.0;
    let mirror = inputs.devices.iter().find(|d| d.name == "M6").map(|d| d.gm);
    let diode = inputs.devices.iter().find(|d| d.name == "M3").map(|d| d.gm);
    let (Some(mirror), Some(diode)) = (mirror, diode) else {
        return Err("ota1 lacks M3 or M6 in the sizing".into());
    };

    // output current per volt at the input: both halves reach the output at B = gm6/gm3
    let transconductance = gm * mirror / diode;
    Ok(network
        .spectrum(1e4, out, None)?
        .into_iter()
        .map(|(name, current)| (name, current / (transconductance * transconductance)))
        .collect())
}

/// Groups of ota1's devices whose noise the page lists apart.
pub const GROUPS: [(&str, &[&str]); 4] = [
    ("input pair", &["M1", "M2"]),
    ("I_L sources", &["ML3", "ML4", "MBP"]),
    ("mirrors", &["M3", "M4", "M5", "M6", "M7", "M8"]),
    ("tail", &["M0", "MBN"]),
];

/// Input-referred white noise of ota1 in V^2/Hz, and each group's share of it.
pub fn input_noise(inputs: &CornerInputs) -> Result<(f64, Vec<(String, f64)>), String> {
    let parts = input_noise_parts(inputs)?;
    let total: f64 = parts.iter().map(|(_, v)| v).sum();
    let shares = GROUPS
        .iter()
        .map(|(group, names)| {
            let part: f64 = parts
                .iter()
                .filter(|(n, _)| names.contains(&n.as_str()))
                .map(|(_, v)| v)
                .sum();
            (group.to_string(), part / total)
        })
        .collect();
    Ok((total, shares))
}

/// In-band part of white noise of variance `per_sample` added once a cycle.
pub fn in_band(per_sample: f64, osr: u32) -> f64 {
    per_sample / osr as f64
}

/// Charge variance that the tswitch leaves on DMID: kT (sum C + C_p,mid + C_cds).
pub fn reset_charge(kelvin: f64, caps: &Capacitors) -> f64 {
    BOLTZMANN * kelvin * (caps.dmid() + caps.c_cds)
}

/// Noise at int2's input and the comparator's, referred to x: first-order shaped for int2,
/// second-order for the comparator, which adds where the quantisation error does.
pub fn back_end(inputs: &CornerInputs, caps: &Capacitors, c2: f64, osr: f64) -> f64 {
    let kt = BOLTZMANN * inputs.kelvin();
    let half = inputs.vdd / 2.0;

    // switches and ota2 alike sample kT/C of C_s2 and C_dac2 in both phases
    let int2_v2 = 2.0 * 2.0 * kt * (caps.c_s2 + caps.c_dac2) / (caps.c_s2 * caps.c_s2);
    let int2 = int2_v2 / (half * half) / caps.a1().powi(2);
    let first_order = std::f64::consts::PI.powi(2) / (3.0 * osr.powi(3));

    let comparator = (COMPARATOR_NOISE_V / half / (caps.a1() * c2)).powi(2);
    let second_order = std::f64::consts::PI.powi(4) / (5.0 * osr.powi(5));
    int2 * first_order + comparator * second_order
}

/// The budget of one corner.
pub fn corner_noise(
    inputs: &CornerInputs,
    caps: &Capacitors,
    c2: f64,
    osr: u32,
    noise_power: f64,
    full_scale: f64,
) -> Result<CornerNoise, String> {
    let osr_f = osr as f64;
    let kt = BOLTZMANN * inputs.kelvin();
    let reset_c2 = reset_charge(inputs.kelvin(), caps);
    let reset = in_band(reset_c2 / (inputs.vdd / 2.0 * caps.sum_c).powi(2), osr);
    let (phase_a_v2, phase_b_v2) = inputs.ota_samples(caps)?;
    let x_per_volt = inputs.x_per_volt(caps);
    let ota = in_band(x_per_volt.powi(2) * (phase_a_v2 + phase_b_v2), osr);
    let back = back_end(inputs, caps, c2, osr_f);

    let term = |name: &str, x2: f64, limit: Option<f64>, reason: &str| Term {
        name: name.into(),
        x2,
        share: x2 / noise_power,
        limit,
        reason: reason.into(),
    };
    let terms = vec![
        term("quantisation", QUANTISATION, None, QUANTISATION_SOURCE),
        term(
            "reset",
            reset,
            Some(RESET_SHARE),
            "kT (sum C + C_p,mid + C_cds) on DMID each cycle",
        ),
        term(
            "ota1",
            ota,
            Some(OTA_SHARE),
            "ota1 sampled across C_cds at the end of phase A and at the summing node at the end of phase B",
        ),
        term(
            "int2 and comparator",
            back,
            Some(BACK_END_SHARE),
            "kT/C of C_s2 and C_dac2 first-order shaped, the comparator second-order",
        ),
    ];
    let total_x2: f64 = terms.iter().map(|t| t.x2).sum();
    let dr_db = 10.0 * (full_scale * full_scale / 2.0 / total_x2).log10();
    if !dr_db.is_finite() {
        return Err(format!("{}: the predicted DR is {dr_db}", inputs.corner));
    }
    let (ota_psd, ota_psd_shares) = input_noise(inputs)?;
    Ok(CornerNoise {
        inputs: inputs.clone(),
        ota_psd,
        ota_psd_shares,
        beta_b: inputs.beta(caps),
        phase_a_v2,
        phase_b_v2,
        terms,
        total_x2,
        dr_db,
        bench: BenchTerms {
            ktc_v2: kt / caps.c_s2,
            phase_a_v2,
            phase_b_x2: x_per_volt.powi(2) * phase_b_v2,
            reset_c2,
            x_per_volt,
        },
    })
}

/// The corner with the most noise. Ties keep the first.
pub fn worst(corners: &[CornerNoise]) -> Option<&CornerNoise> {
    corners.iter().reduce(|worst, next| {
        if next.total_x2 > worst.total_x2 {
            next
        } else {
            worst
        }
    })
}

/// The least sum C that keeps every corner's DR at or above `row_db`, with C_p,mid and the other
/// capacitors kept, by bisection in log C from 0.01 pF to 100 pF.
pub fn least_sum_c(
    corners: &[CornerInputs],
    caps: &Capacitors,
    c2: f64,
    osr: u32,
    noise_power: f64,
    full_scale: f64,
    row_db: f64,
) -> Result<Option<f64>, String> {
    let meets = |sum_c: f64| -> Result<bool, String> {
        let trial = Capacitors {
            sum_c,
            ..caps.clone()
        };
        for inputs in corners {
            if corner_noise(inputs, &trial, c2, osr, noise_power, full_scale)?.dr_db < row_db {
                return Ok(false);
            }
        }
        Ok(true)
    };
    let (mut low, mut high) = (1e-14f64, 1e-10f64);
    if !meets(high)? {
        return Ok(None);
    }
    if meets(low)? {
        return Ok(Some(low));
    }
    for _ in 0..40 {
        let middle = (low * high).sqrt();
        if meets(middle)? {
            high = middle;
        } else {
            low = middle;
        }
    }
    Ok(Some(high))
}

/// On-resistance of a device at VDS near 0, from the table's least VDS: the bias of the
/// strong-inversion branch at `vgs`, found by bisection over gm/ID. Fingers narrower than the
/// table's are read at its narrowest finger, and VSB above the table's is read at its top.
pub fn on_resistance(table: &Table, size: &Size, vgs: f64, vsb: f64) -> Result<f64, String> {
    let (narrowest, widest) = table.finger_edges();
    let finger_nm = (size.w / size.fingers as i64).clamp(narrowest, widest);
    let finger = finger_nm as f64 / 1000.0;
    let l = size.l as f64 / 1000.0;
    let (vsb_low, vsb_high) = table.vsb_range();
    let vsb = vsb.clamp(vsb_low, vsb_high);
    let vds = table.least_vds();
    let at = |gm_id: f64| table.at(gm_id, finger, l, vsb, vds);

    // walk up in gm/ID until VGS falls below the target
    let steps: Vec<f64> = (0..120).map(|k| 0.02 * 1.08f64.powi(k)).collect();
    let mut previous: Option<(f64, f64)> = None;
    let mut bracket = None;
    for gm_id in steps {
        let Ok(point) = at(gm_id) else { continue };
        if let Some((low_gm, low_vgs)) = previous {
            if (low_vgs - vgs) * (point.vgs - vgs) <= 0.0 {
                bracket = Some((low_gm, gm_id));
                break;
            }
        }
        previous = Some((gm_id, point.vgs));
    }
    let (mut low, mut high) = bracket.ok_or(format!(
        "no bias of the table reaches VGS {vgs:.3} V at L {l} um, VSB {vsb:.2} V"
    ))?;
    for _ in 0..50 {
        let middle = 0.5 * (low + high);
        if (at(low)?.vgs - vgs) * (at(middle)?.vgs - vgs) <= 0.0 {
            high = middle;
        } else {
            low = middle;
        }
    }
    let point = at(0.5 * (low + high))?;
    let width = size.w as f64 / 1000.0;
    Ok(vds / (point.id_per_um * width))
}

/// The noise model's view of one corner from the sizing and the tables.
pub fn corner_inputs(
    spec: &Spec,
    ota1: &Sizing,
    switches: &super::switches::Switches,
    corner: &Corner,
    tables: &CornerTables,
) -> Result<CornerInputs, String> {
    let kelvin = corner.temp + ZERO_CELSIUS;
    let predicted = ota1
        .predicted
        .get(&corner.name)
        .ok_or(format!("ota1 has no prediction at {}", corner.name))?;

    // slope factor of each kind from its peak gm/ID at L = 1 um, VSB = 0, VDS = 1.3 V
    let peak = |table: &Table, kind: &str| {
        table.peak_gm_id(2.0, 1.0, 0.0, 1.3).ok_or(format!(
            "the {kind} table at {} has no sweep at W 2 um, L 1 um, VSB 0, VDS 1.3 V",
            corner.name
        ))
    };
    let peaks = (peak(&tables.nmos, "nmos")?, peak(&tables.pmos, "pmos")?);
    let devices = ota1
        .devices
        .iter()
        .map(|device| {
            let small = predicted.get(&device.name).ok_or(format!(
                "ota1 has no prediction of {} at {}",
                device.name, corner.name
            ))?;
            let peak = if device.kind == crate::pdk::MosKind::N {
                peaks.0
            } else {
                peaks.1
            };
            Ok(NoisyDevice {
                name: device.name.clone(),
                gm: small.gm,
                gds: small.gds,
                cgg: small.cgg,
                excess: excess(small.gm / (device.current_ua * 1e-6), peak, kelvin),
            })
        })
        .collect::<Result<Vec<_>, String>>()?;

    // sized switches at ota1's common-mode level
    let level = spec.ota1.vcm;
    let size = |name: &str, kind: crate::pdk::MosKind| {
        switches
            .switches
            .iter()
            .find(|s| s.name == name)
            .and_then(|s| match kind {
                crate::pdk::MosKind::N => s.devices.nmos,
                crate::pdk::MosKind::P => s.devices.pmos,
            })
            .map(|d| d.size())
            .ok_or(format!("the sizing holds no {} of switch {name}", kind.name()))
    };
    let tgate = |name: &str| -> Result<f64, String> {
        let n = on_resistance(&tables.nmos, &size(name, crate::pdk::MosKind::N)?, corner.vdd - level, level)
            .map_err(|e| format!("{name} nmos at {}: {e}", corner.name))?;
        let p = on_resistance(&tables.pmos, &size(name, crate::pdk::MosKind::P)?, level, corner.vdd - level)
            .map_err(|e| format!("{name} pmos at {}: {e}", corner.name))?;
        Ok(n * p / (n + p))
    };
    let series = on_resistance(&tables.nmos, &size("tsw", crate::pdk::MosKind::N)?, corner.vdd - level, level)
        .map_err(|e| format!("tswitch at {}: {e}", corner.name))?;
    Ok(CornerInputs {
        corner: corner.name.clone(),
        temp_c: corner.temp,
        vdd: corner.vdd,
        devices,
        r_tgate: tgate("s_fb")?,
        r_int: tgate("s_int")?,
        r_tswitch: 2.0 * series,
    })
}

/// The least DR of row 1, from the locked limits.
pub fn dr_row_db() -> Result<f64, String> {
    let limits: toml::Value = toml::from_str(crate::spec::LIMITS).map_err(|e| e.to_string())?;
    limits
        .get("spec")
        .and_then(|rows| rows.as_array())
        .and_then(|rows| {
            rows.iter()
                .find(|row| row.get("name").and_then(|n| n.as_str()) == Some("dr"))
        })
        .and_then(|row| row.get("min"))
        .and_then(|min| min.as_float().or(min.as_integer().map(|i| i as f64)))
        .ok_or("the locked limits hold no dr row with a min".into())
}

/// The budget at every corner of the spec.
pub fn budget(spec: &Spec, sizing: &super::SizingFile, tables: &[CornerTables]) -> Result<Budget, String> {
    if sizing.spec_digest != spec.digest() {
        return Err("the sizing was made from another spec: run skold size again".into());
    }
    let ota1 = sizing
        .otas
        .iter()
        .find(|s| s.cell == "ota1")
        .ok_or("the sizing holds no ota1")?;
    let caps = Capacitors::from_caps(spec, &sizing.caps)?;
    let m = &spec.modulator;
    let noise_power = m.noise_power();
    let corners = spec.run_corners();
    if corners.is_empty() {
        return Err("the spec has no corners".into());
    }
    let inputs = corners
        .iter()
        .map(|corner| {
            let table = tables
                .iter()
                .find(|t| t.name == corner.name)
                .ok_or(format!("no tables at {}", corner.name))?;
            corner_inputs(spec, ota1, &sizing.switches, corner, table)
        })
        .collect::<Result<Vec<_>, String>>()?;
    let c2 = sizing.caps.c2;
    let noise = inputs
        .iter()
        .map(|i| corner_noise(i, &caps, c2, m.osr, noise_power, m.full_scale))
        .collect::<Result<Vec<_>, String>>()?;
    let worst_corner = worst(&noise).map(|c| c.inputs.corner.clone()).unwrap_or_default();
    let row = dr_row_db()?;
    let least = least_sum_c(&inputs, &caps, c2, m.osr, noise_power, m.full_scale, row)?;
    Ok(Budget {
        spec_digest: spec.digest(),
        noise_power,
        full_scale: m.full_scale,
        osr: m.osr,
        band_hz: m.fs_ksps * 1e3 / 2.0 / m.osr as f64,
        dr_row_db: row,
        capacitors: caps,
        corners: noise,
        worst_corner,
        least_sum_c_pf: least.map(|c| c * 1e12),
        reasons: vec![
            "ota1's devices are taken from the sizing's prediction at each corner, each with thermal noise \
             4kT n gamma gm, n from the peak gm/ID of its table and gamma from its inversion level"
                .into(),
            "the switches are read from the tables at ota1's common-mode level and VDS near 0".into(),
            format!("quantisation: {QUANTISATION_SOURCE}"),
        ],
    })
}

/// Deck parameters of the noise benches: the capacitors, the common-mode level and each
/// corner's figures, so that the decks read them from the build.
pub fn bench_parameters(budget: &Budget, spec: &Spec) -> String {
    let c = &budget.capacitors;
    let pf = |farad: f64| format!("{:.6}p", farad * 1e12);
    format!(
        "* noise benches: written by skold noise; edit the spec, not this file\n\
         .param c_sum={} c_pmid={} c_cds={} c_int1={} c_s2={} vcm={} ibn={}u ibp={}u\n",
        pf(c.sum_c),
        pf(c.cp_mid),
        pf(c.c_cds),
        pf(c.c_int1),
        pf(c.c_s2),
        spec.ota1.vcm,
        spec.ota1.ibn_ua,
        spec.ota1.ibp_ua
    )
}

fn percent(share: f64) -> String {
    format!("{:.1} %", 100.0 * share)
}

/// The user guide to the budget, with its figures.
pub fn report(budget: &Budget) -> String {
    let corners: Vec<&CornerNoise> = budget.corners.iter().collect();
    let names: Vec<&str> = corners.iter().map(|c| c.inputs.corner.as_str()).collect();
    let mut text = String::new();
    let line = |text: &mut String, cells: Vec<String>| {
        text.push_str(&format!("| {} |\n", cells.join(" | ")));
    };
    let header = |text: &mut String, first: &[&str]| {
        let cells: Vec<String> = first
            .iter()
            .map(|s| s.to_string())
            .chain(names.iter().map(|n| n.to_string()))
            .collect();
        line(text, cells.clone());
        line(
            text,
            cells
                .iter()
                .enumerate()
                .map(|(k, _)| {
                    if k < first.len() {
                        "---".into()
                    } else {
                        "---:".into()
                    }
                })
                .collect(),
        );
    };

    text.push_str("# Noise budget\n\n");
    text.push_str(&format!(
        "The modulator's in-band noise is counted in x, the sensor's normalised input, so that every source can \
         be set against one budget. A dynamic range of {:.0} dB leaves P_n = {:.3e} x² in the {:.0} Hz band. \
         White noise of variance s² added to x once a cycle puts s²/OSR in band (OSR = {}). The reset noise of \
         DMID and ota1's noise enter that way. Noise at int2's input is first-order shaped by the first \
         integrator, and the comparator's noise is shaped like the quantisation error.\n\n",
        10.0 * (budget.full_scale * budget.full_scale / 2.0 / budget.noise_power).log10(),
        budget.noise_power,
        budget.band_hz,
        budget.osr
    ));
    text.push_str(
        "Run `make noise` (`skold noise`) to write this page into build/doc/ from build/sizing.json and the \
         gm/ID tables, and `make reports` to copy it here. Every figure below comes from that run with the \
         default spec. signoff compares the copy with each fresh build.\n\n",
    );

    text.push_str("## Terms at each corner\n\n");
    text.push_str("Each entry is the term's in-band noise in x² with its share of P_n.\n\n");
    header(&mut text, &["Term", "Largest share"]);
    let count = corners.first().map_or(0, |c| c.terms.len());
    for k in 0..count {
        let first = &corners[0].terms[k];
        let mut cells = vec![first.name.clone(), first.limit.map_or("none".into(), percent)];
        for corner in &corners {
            let term = &corner.terms[k];
            let flag = if term.over() { ", over" } else { "" };
            cells.push(format!("{:.2e} ({}{flag})", term.x2, percent(term.share)));
        }
        line(&mut text, cells);
    }
    let mut cells = vec!["total".to_string(), "100 %".into()];
    cells.extend(corners.iter().map(|c| {
        format!(
            "{:.2e} ({})",
            c.total_x2,
            percent(c.total_x2 / budget.noise_power)
        )
    }));
    line(&mut text, cells);
    let mut cells = vec![
        "predicted DR".to_string(),
        format!("{:.0} dB (row 1)", budget.dr_row_db),
    ];
    cells.extend(corners.iter().map(|c| format!("{:.1} dB", c.dr_db)));
    line(&mut text, cells);
    text.push_str(&format!(
        "\nThe quantisation term is {}. The worst corner is {}.\n\n",
        QUANTISATION_SOURCE, budget.worst_corner
    ));

    text.push_str("## How each term is found\n\n");
    let c = &budget.capacitors;
    text.push_str(&format!(
        "The capacitors come from build/sizing.json: ΣC = {:.2} pF, C_p,mid = {:.2} pF, C_cds = {:.2} pF, \
         C_int1 = {:.2} pF, C_s2 = {:.2} pF, C_dac2 = {:.3} pF and C_int2 = {:.2} pF, so that \
         g = C_cds/(ΣC + C_p,mid + C_cds) = {:.3} of DMID's charge reaches the summing node.\n\n",
        c.sum_c * 1e12,
        c.cp_mid * 1e12,
        c.c_cds * 1e12,
        c.c_int1 * 1e12,
        c.c_s2 * 1e12,
        c.c_dac2 * 1e12,
        c.c_int2 * 1e12,
        c.share()
    ));
    text.push_str(
        "The reset noise is the charge kT·(ΣC + C_p,mid + C_cds) that the tswitch leaves on DMID, divided by \
         the charge (VDD/2)·ΣC of one unit of x. An error voltage e at the summing node moves \
         C_cds·(1 − g)·e into C_int1, which is worth (ΣC + C_p,mid)/((VDD/2)·ΣC)·e in x. ota1 is sampled \
         twice a cycle: across C_cds when s_fb opens at the end of phase A, and at the summing node when \
         s_int opens at the end of phase B. Both samples are white and independent, so their variances add. \
         The reset formula takes the summing node as AC ground, which ota1 holds only within its bandwidth, \
         so it is an upper bound.\n\n",
    );
    text.push_str(
        "skold finds each sample by nodal analysis of the phase's small-signal network, integrated from \
         1 kHz to 10 GHz. Every device of ota1 is its predicted gm, gds and Cgg with a thermal noise current \
         of 4kT·n·γ·gm, where n comes from the peak gm/ID of its table and γ goes from 1/2 in weak to 2/3 in \
         strong inversion. The switches are their on-resistance, read from the tables at ota1's common-mode \
         level. In phase A, s_fb connects ota1's output to the summing node, C_cds goes to DMID, and DMID \
         holds the sensor, C_p,mid and the tswitch to VCMR. In phase B, C_int1 closes the loop through \
         s_int, the summing node sees C_cds in series with the floating DMID, and C_s2 loads the output.\n\n",
    );
    header(&mut text, &["ota1 in the networks"]);
    let rows: [(&str, Box<dyn Fn(&CornerNoise) -> String>); 11] = [
        (
            "input-referred white noise (nV/√Hz)",
            Box::new(|c| format!("{:.1}", c.ota_psd.sqrt() * 1e9)),
        ),
        (
            "on-resistance of s_fb (kΩ)",
            Box::new(|c| format!("{:.2}", c.inputs.r_tgate / 1e3)),
        ),
        (
            "on-resistance of s_int (kΩ)",
            Box::new(|c| format!("{:.2}", c.inputs.r_int / 1e3)),
        ),
        (
            "on-resistance of the tswitch (kΩ)",
            Box::new(|c| format!("{:.2}", c.inputs.r_tswitch / 1e3)),
        ),
        (
            "phase-A sample across C_cds (µV rms)",
            Box::new(|c| format!("{:.1}", c.phase_a_v2.sqrt() * 1e6)),
        ),
        (
            "phase-B sample at the summing node (µV rms)",
            Box::new(|c| format!("{:.1}", c.phase_b_v2.sqrt() * 1e6)),
        ),
        (
            "noise bandwidth of phase A (MHz)",
            Box::new(|c| format!("{:.2}", c.phase_a_v2 / c.ota_psd / 1e6)),
        ),
        (
            "noise bandwidth of phase B (MHz)",
            Box::new(|c| format!("{:.2}", c.phase_b_v2 / c.ota_psd / 1e6)),
        ),
        (
            "feedback factor in phase B",
            Box::new(|c| format!("{:.3}", c.beta_b)),
        ),
        (
            "x per volt at the summing node",
            Box::new(|c| format!("{:.3}", c.bench.x_per_volt)),
        ),
        (
            "reset charge (aC rms)",
            Box::new(|c| format!("{:.1}", c.bench.reset_c2.sqrt() * 1e18)),
        ),
    ];
    for (k, (label, value)) in rows.iter().enumerate() {
        if k == 1 {
            for (group, _) in GROUPS {
                let mut cells = vec![format!("share of it from the {group}")];
                cells.extend(corners.iter().map(|c| {
                    let share = c
                        .ota_psd_shares
                        .iter()
                        .find(|(g, _)| g == group)
                        .map_or(f64::NAN, |(_, v)| *v);
                    percent(share)
                }));
                line(&mut text, cells);
            }
        }
        let mut cells = vec![label.to_string()];
        cells.extend(corners.iter().map(|c| value(c)));
        line(&mut text, cells);
    }
    text.push('\n');

    text.push_str("## Least ΣC\n\n");
    match budget.least_sum_c_pf {
        Some(pf) => text.push_str(&format!(
            "With C_p,mid = {:.2} pF and the other capacitors kept, the least ΣC that still gives a DR of \
             {:.0} dB at every corner is {:.2} pF.\n\n",
            c.cp_mid * 1e12,
            budget.dr_row_db,
            pf
        )),
        None => text.push_str(&format!(
            "No ΣC up to 100 pF gives a DR of {:.0} dB at every corner with C_p,mid = {:.2} pF.\n\n",
            budget.dr_row_db,
            c.cp_mid * 1e12
        )),
    }

    text.push_str("## Checks against ngspice\n\n");
    text.push_str(
        "Two signoff benches hold these terms against an integrated ngspice .noise run at every corner, on \
         the extracted cells. `noise_ktc` samples onto C_s2 through the sized tgate, and compares kT/C_s2 \
         with the noise of C_s2. `int1_noise` holds the phase-A and the phase-B networks above, with the \
         extracted ota1, tgate and tswitch. It compares ota1's part of the noise across C_cds in phase A, \
         the tswitch's part of DMID's charge, and ota1's part of phase B referred to x through the sensor's \
         own transfer. Each bench prints skold's figure, the simulated one and their difference in dB, which \
         a goal holds within ±1 dB. The flicker noise of the devices is left out of the integrals, because \
         the correlated double sampling of phase A removes it in band. The decks read the capacitors from \
         build/noise/network.spice and skold's figures from build/noise.json, both written by `make noise`. \
         You can run a bench at one corner with `signoff sim signoff/cdc.toml int1_noise --corner tt`, or on \
         the schematic netlists without signoff with `python3 benches/noise_post.py schematic int1 tt`.\n",
    );
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn capacitors() -> Capacitors {
        Capacitors {
            sum_c: 2e-12,
            cp_mid: 2e-12,
            c_cds: 4.5e-12,
            c_int1: 10e-12,
            c_s2: 1e-12,
            c_dac2: 0.2e-12,
            c_int2: 2e-12,
        }
    }

    fn device(name: &str, gm_us: f64) -> NoisyDevice {
        NoisyDevice {
            name: name.into(),
            gm: gm_us * 1e-6,
            gds: 1e-12,
            cgg: 1e-18,
            excess: 1.0,
        }
    }

    /// An OTA with matched halves: gm1 45, gm3 6, gmL 14.4, mirrors 12 uS, so B = 2.
    fn inputs() -> CornerInputs {
        let gm = [
            ("M1", 45.0),
            ("M2", 45.0),
            ("M3", 6.0),
            ("M4", 6.0),
            ("M5", 12.0),
            ("M6", 12.0),
            ("MBP", 7.2),
            ("ML3", 14.4),
            ("ML4", 14.4),
            ("M7", 12.0),
            ("M8", 12.0),
            ("MBN", 8.0),
            ("M0", 48.0),
        ];
        CornerInputs {
            corner: "tt".into(),
            temp_c: 300.0 - ZERO_CELSIUS,
            vdd: 3.3,
            devices: gm.iter().map(|(name, gm)| device(name, *gm)).collect(),
            r_tgate: 3e3,
            r_int: 3e3,
            r_tswitch: 10e3,
        }
    }

    fn near(value: f64, expected: f64, tolerance: f64) -> bool {
        (value / expected - 1.0).abs() < tolerance
    }

    #[test]
    fn reset_term_matches_the_hand_figure() {
        // kT 8.5 pF / (1.65 V 2 pF)^2 / 256 at 300 K
        let x2 = in_band(
            reset_charge(300.0, &capacitors()) / (1.65 * 2e-12f64).powi(2),
            256,
        );
        assert!(near(x2, 1.2629e-11, 1e-3), "{x2}");
    }

    #[test]
    fn summing_node_is_worth_4_over_3_of_x_a_volt_at_3_0_v() {
        let corner = CornerInputs { vdd: 3.0, ..inputs() };
        assert!(near(corner.x_per_volt(&capacitors()), 4.0 / 3.0, 1e-9));
    }

    #[test]
    fn back_end_matches_the_hand_figure() {
        // 4kT 1.2 pF / 1 pF^2 / 1.65^2 / a1^2 pi^2 / (3 256^3), with a1 = 2 (4.5/8.5) / 10,
        // and the comparator's 1 mV / 1.65 / (a1 0.5) second-order shaped
        let x2 = back_end(&inputs(), &capacitors(), 0.5, 256.0);
        assert!(near(x2, 1.3005e-13, 1e-3), "{x2}");
    }

    #[test]
    fn ota_input_noise_matches_the_hand_figure() {
        // 4kT (2 (gm1 + gm3 + gmL) + (gm5 + gm6 + gm7 + gm8) / B^2) / gm1^2 at 300 K
        let (psd, shares) = input_noise(&inputs()).unwrap();
        assert!(near(psd, 1.1683e-15, 0.01), "{psd}");

        // the pair gives 2 gm1 of the 142.8 uS above
        assert_eq!(shares[0].0, "input pair");
        assert!(near(shares[0].1, 90.0 / 142.8, 0.01), "{:?}", shares);
    }

    #[test]
    fn excess_goes_from_weak_to_strong_inversion() {
        // gm/ID 15 against a peak of 28.5 at 300.15 K: n 1.357, IC 1.71, gamma 0.605
        assert!(near(excess(15.0, 28.5, 300.15), 0.8210, 1e-3));
        let slope = 1.0 / (BOLTZMANN * 300.0 / ELECTRON * 28.5);
        assert!(near(excess(28.5, 28.5, 300.0), slope / 2.0, 1e-9));
        assert!(near(excess(0.01, 28.5, 300.0), slope * 2.0 / 3.0, 1e-3));
    }

    #[test]
    fn unity_gain_transconductor_gives_kt_gamma_over_c() {
        let mut network = Network::default();
        let out = network.node();
        network.transconductance(out, None, out, 45e-6);
        network.capacitance(out, None, 1e-12);
        network.noise("gm", out, None, 4.0 * BOLTZMANN * 300.0 * 2.0 / 3.0 * 45e-6);
        let total: f64 = network.integrate(out, None).unwrap().iter().map(|(_, v)| v).sum();
        assert!(near(total, 2.7613e-9, 0.01), "{total}");
    }

    #[test]
    fn a_floating_node_is_singular() {
        let mut network = Network::default();
        let (a, b) = (network.node(), network.node());
        network.resistor("r", a, None, 1e3, 300.0);
        network.conductance(b, b, 1.0);
        assert!(network.integrate(a, None).is_err());
    }

    #[test]
    fn a_share_just_past_its_limit_is_over() {
        let term = |share: f64| Term {
            name: "ota1".into(),
            x2: share * 1.25e-10,
            share,
            limit: Some(OTA_SHARE),
            reason: String::new(),
        };
        assert!(!term(OTA_SHARE).over());
        assert!(term(OTA_SHARE * (1.0 + 1e-9)).over());
        assert!(term(f64::NAN).over());
        assert!(!Term {
            limit: None,
            ..term(2.0)
        }
        .over());
    }

    #[test]
    fn worst_corner_is_the_noisiest_in_either_order() {
        let caps = capacitors();
        let quiet = corner_noise(&inputs(), &caps, 0.5, 256, 1.25e-10, 0.5).unwrap();
        let hot = CornerInputs {
            corner: "ss_hot".into(),
            temp_c: 85.0,
            ..inputs()
        };
        let noisy = corner_noise(&hot, &caps, 0.5, 256, 1.25e-10, 0.5).unwrap();
        assert!(noisy.total_x2 > quiet.total_x2);
        for corners in [
            vec![quiet.clone(), noisy.clone()],
            vec![noisy.clone(), quiet.clone()],
        ] {
            assert_eq!(worst(&corners).unwrap().inputs.corner, "ss_hot");
        }
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn least_sum_c_meets_the_row_and_two_percent_less_does_not() {
        let caps = capacitors();
        let dr = |sum_c: f64| {
            let trial = Capacitors {
                sum_c,
                ..caps.clone()
            };
            corner_noise(&inputs(), &trial, 0.5, 256, 1.25e-10, 0.5)
                .unwrap()
                .dr_db
        };
        let least = least_sum_c(&[inputs()], &caps, 0.5, 256, 1.25e-10, 0.5, 84.0)
            .unwrap()
            .unwrap();
        assert!(dr(least) >= 84.0 && dr(0.98 * least) < 84.0, "{least}");
        let none = least_sum_c(&[inputs()], &caps, 0.5, 256, 1.25e-10, 0.5, 200.0).unwrap();
        assert!(none.is_none());
    }

    #[test]
    fn an_ota_without_a_device_is_refused() {
        let mut corner = inputs();
        corner.devices.retain(|d| d.name != "M7");
        let error = corner.ota_samples(&capacitors()).unwrap_err();
        assert!(error.contains("M7"), "{error}");
    }

    #[test]
    fn resistor_into_capacitor_integrates_to_kt_over_c() {
        let mut network = Network::default();
        let node = network.node();
        network.resistor("r", node, None, 10e3, 300.0);
        network.capacitance(node, None, 1e-12);
        let total: f64 = network
            .integrate(node, None)
            .unwrap()
            .iter()
            .map(|(_, v)| v)
            .sum();
        let expected = BOLTZMANN * 300.0 / 1e-12;
        // the band stops at 10 GHz, about 14 times the pole, which leaves out 4.5 %
        let kept =
            2.0 / std::f64::consts::PI * (1e10 / (1.0 / (2.0 * std::f64::consts::PI * 1e4 * 1e-12))).atan();
        assert!(
            (total / (expected * kept) - 1.0).abs() < 0.01,
            "{total} against {expected}"
        );
    }
}
