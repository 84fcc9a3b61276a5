// Capacitors of int1 and int2 from the loop coefficients

use crate::spec::Spec;
use serde::{Deserialize, Serialize};

/// One capacitor of the integrators, with the reason for its value.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Capacitor {
    /// c_int1, c_cds, c_s2, c_dac2 or c_int2
    pub name: String,
    pub pf: f64,
    pub reason: String,
}

/// The loop coefficients in normalised states (skold architecture, section 1) and the
/// capacitors that set them.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Caps {
    pub a1: f64,
    pub c2: f64,
    pub d2: f64,
    pub capacitors: Vec<Capacitor>,
    pub reasons: Vec<String>,
}

/// The capacitor names, in the order of the signal path.
pub const NAMES: [&str; 5] = ["c_cds", "c_int1", "c_s2", "c_dac2", "c_int2"];

impl Caps {
    /// A capacitor's value in pF.
    pub fn pf(&self, name: &str) -> Option<f64> {
        self.capacitors.iter().find(|c| c.name == name).map(|c| c.pf)
    }
}

/// The charge of the DMID node that reaches the summing node through C_cds, as a share:
/// C_cds / (sum C + C_p,mid + C_cds), since DMID floats in phase B.
pub fn cds_share(spec: &Spec, c_cds_pf: f64) -> f64 {
    let m = &spec.modulator;
    c_cds_pf / (2.0 * m.sensor_c0_pf + m.cp_mid_pf + c_cds_pf)
}

/// Capacitors from the rules of section 1 with the swing taken as the review's 2.24 a1 and
/// fixed C_cds, C_s2 and c2. These stand until the swing histogram sets them.
pub fn provisional(spec: &Spec) -> Caps {
    let sum = 2.0 * spec.modulator.sensor_c0_pf;
    let c_cds = 4.5;
    let c_int1 = 10.0;
    let a1 = sum * cds_share(spec, c_cds) / c_int1;
    let c2 = 0.5;
    let d2 = a1 * c2;
    let c_s2 = 1.0;
    let c_int2 = c_s2 / c2;
    let c_dac2 = 2.0 * d2 * c_int2;
    let reason = "provisional, until the swing histogram sets it".to_string();
    let capacitors = [("c_cds", c_cds), ("c_int1", c_int1), ("c_s2", c_s2), ("c_dac2", c_dac2), ("c_int2", c_int2)]
        .into_iter()
        .map(|(name, pf)| Capacitor {
            name: name.into(),
            pf,
            reason: reason.clone(),
        })
        .collect();
    Caps {
        a1,
        c2,
        d2,
        capacitors,
        reasons: vec![reason],
    }
}
