// SG13G2 process data

use serde::{Deserialize, Serialize};
use std::fmt;

/// Layout grid of the kit, in nm.
pub const GRID: i64 = 5;

/// Drawn layers, with the layer and datatype of the kit's layer table.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    NSD,
    PSD,
    NWell,
    ThickGateOx,
    Metal1,
    Via1,
    Metal2,
    Via2,
    Metal3,
    Via3,
    Metal4,
    Via4,
    Metal5,
    Mim,
    Vmim,
    TopVia1,
    TopMetal1,
    SalBlock,
    ExtBlock,
    PolyRes,
    Metal1Pin,
    Metal2Pin,
    Metal3Pin,
    Metal1Text,
    Metal2Text,
    Metal3Text,
    Metal4Pin,
    Metal4Text,
    Metal5Pin,
    Metal5Text,
    TopMetal1Pin,
    TopMetal1Text,
}

impl Layer {
    pub const ALL: [Layer; 35] = [
        Layer::Activ,
        Layer::GatPoly,
        Layer::Cont,
        Layer::NSD,
        Layer::PSD,
        Layer::NWell,
        Layer::ThickGateOx,
        Layer::Metal1,
        Layer::Via1,
        Layer::Metal2,
        Layer::Via2,
        Layer::Metal3,
        Layer::Via3,
        Layer::Metal4,
        Layer::Via4,
        Layer::Metal5,
        Layer::Mim,
        Layer::Vmim,
        Layer::TopVia1,
        Layer::TopMetal1,
        Layer::SalBlock,
        Layer::ExtBlock,
        Layer::PolyRes,
        Layer::Metal1Pin,
        Layer::Metal2Pin,
        Layer::Metal3Pin,
        Layer::Metal1Text,
        Layer::Metal2Text,
        Layer::Metal3Text,
        Layer::Metal4Pin,
        Layer::Metal4Text,
        Layer::Metal5Pin,
        Layer::Metal5Text,
        Layer::TopMetal1Pin,
        Layer::TopMetal1Text,
    ];

    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Activ => (1, 0),
            Layer::GatPoly => (5, 0),
            Layer::Cont => (6, 0),
            Layer::NSD => (7, 0),
            Layer::Metal1 => (8, 0),
            Layer::Metal1Pin => (8, 2),
            Layer::Metal1Text => (8, 25),
            Layer::Metal2 => (10, 0),
            Layer::Metal2Pin => (10, 2),
            Layer::Metal2Text => (10, 25),
            Layer::PSD => (14, 0),
            Layer::Via1 => (19, 0),
            Layer::Via2 => (29, 0),
            Layer::Metal3 => (30, 0),
            Layer::Metal3Pin => (30, 2),
            Layer::Metal3Text => (30, 25),
            Layer::NWell => (31, 0),
            Layer::ThickGateOx => (44, 0),
            Layer::SalBlock => (28, 0),
            Layer::Mim => (36, 0),
            Layer::Via3 => (49, 0),
            Layer::Metal4 => (50, 0),
            Layer::Metal4Pin => (50, 2),
            Layer::Metal4Text => (50, 25),
            Layer::Via4 => (66, 0),
            Layer::Metal5 => (67, 0),
            Layer::Metal5Pin => (67, 2),
            Layer::Metal5Text => (67, 25),
            Layer::ExtBlock => (111, 0),
            Layer::TopVia1 => (125, 0),
            Layer::TopMetal1 => (126, 0),
            Layer::TopMetal1Pin => (126, 2),
            Layer::TopMetal1Text => (126, 25),
            Layer::PolyRes => (128, 0),
            Layer::Vmim => (129, 0),
        }
    }

    pub fn from_gds(layer: i16, datatype: i16) -> Option<Layer> {
        Layer::ALL.iter().copied().find(|l| l.gds() == (layer, datatype))
    }

    /// LEF routing layer name, for the metals only.
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Metal1 => Some("Metal1"),
            Layer::Metal2 => Some("Metal2"),
            Layer::Metal3 => Some("Metal3"),
            Layer::Metal4 => Some("Metal4"),
            Layer::Metal5 => Some("Metal5"),
            Layer::TopMetal1 => Some("TopMetal1"),
            _ => None,
        }
    }

    pub fn pin(self) -> Option<(Layer, Layer)> {
        match self {
            Layer::Metal1 => Some((Layer::Metal1Pin, Layer::Metal1Text)),
            Layer::Metal2 => Some((Layer::Metal2Pin, Layer::Metal2Text)),
            Layer::Metal3 => Some((Layer::Metal3Pin, Layer::Metal3Text)),
            Layer::Metal4 => Some((Layer::Metal4Pin, Layer::Metal4Text)),
            Layer::Metal5 => Some((Layer::Metal5Pin, Layer::Metal5Text)),
            Layer::TopMetal1 => Some((Layer::TopMetal1Pin, Layer::TopMetal1Text)),
            _ => None,
        }
    }
}

/// Drawn rules in nm, named as in the SG13G2 layout rules.
#[derive(Clone, Debug)]
pub struct Rules {
    pub grid: i64,
    pub act_b: i64,
    pub gat_a3: i64,
    pub gat_a4: i64,
    pub gat_c: i64,
    pub cnt_a: i64,
    pub cnt_b: i64,
    pub cnt_c: i64,
    pub cnt_d: i64,
    pub cnt_e: i64,
    pub cnt_f: i64,
    pub m1_a: i64,
    pub m1_b: i64,
    pub m1_c1: i64,
    pub m1_d_nm2: i64,
    pub v1_a: i64,
    pub v1_b: i64,
    pub v1_c1: i64,
    pub mn_a: i64,
    pub mn_b: i64,
    pub mn_c: i64,
    pub mn_c1: i64,
    pub mn_d_nm2: i64,
    pub mn_f: i64,
    pub tgo_a: i64,
    pub tgo_b: i64,
    pub tgo_c: i64,
    pub nw_c1: i64,
    pub nw_d1: i64,
    pub nw_e1: i64,
    pub nw_f: i64,
    pub psd_c1: i64,
    pub psd_i1: i64,
    pub psd_c: i64,
    pub mim_a: i64,
    pub mim_b: i64,
    pub mim_c: i64,
    pub mim_d: i64,
    pub mim_e: i64,
    pub mim_g_nm2: i64,
    pub tv1_a: i64,
    pub tv1_b: i64,
    pub tv1_c: i64,
    pub tv1_d: i64,
    pub tm1_a: i64,
    pub tm1_b: i64,
    pub rppd_a: i64,
    pub rppd_b: i64,
    pub rppd_c: i64,
    pub rppd_d: i64,
    pub rppd_e: i64,
    pub sal_c: i64,
}

impl Rules {
    pub fn sg13g2() -> Rules {
        Rules {
            grid: GRID,
            act_b: 210,
            gat_a3: 450,
            gat_a4: 400,
            gat_c: 180,
            cnt_a: 160,
            cnt_b: 180,
            cnt_c: 70,
            cnt_d: 70,
            cnt_e: 140,
            cnt_f: 110,
            m1_a: 160,
            m1_b: 180,
            m1_c1: 50,
            m1_d_nm2: 90_000,
            v1_a: 190,
            v1_b: 220,
            v1_c1: 50,
            mn_a: 200,
            mn_b: 210,
            mn_c: 5,
            mn_c1: 50,
            mn_d_nm2: 144_000,
            mn_f: 600,
            tgo_a: 270,
            tgo_b: 270,
            tgo_c: 340,
            nw_c1: 620,
            nw_d1: 620,
            nw_e1: 620,
            nw_f: 240,
            psd_c1: 30,
            psd_i1: 400,
            psd_c: 180,
            mim_a: 1140,
            mim_b: 600,
            mim_c: 600,
            mim_d: 360,
            mim_e: 600,
            mim_g_nm2: 5_625_000_000,
            tv1_a: 420,
            tv1_b: 420,
            tv1_c: 100,
            tv1_d: 420,
            tm1_a: 1640,
            tm1_b: 1640,
            rppd_a: 500,
            rppd_b: 180,
            rppd_c: 200,
            rppd_d: 180,
            rppd_e: 500,
            sal_c: 200,
        }
    }
}

impl Rules {
    /// Every rule under the kit's name, with its value and unit.
    pub fn named(&self) -> Vec<(&'static str, i64, &'static str)> {
        let nm = "nm";
        let area = "nm2";
        vec![
            ("grid", self.grid, nm),
            ("Act.b", self.act_b, nm),
            ("Gat.a3", self.gat_a3, nm),
            ("Gat.a4", self.gat_a4, nm),
            ("Gat.c", self.gat_c, nm),
            ("Cnt.a", self.cnt_a, nm),
            ("Cnt.b", self.cnt_b, nm),
            ("Cnt.c", self.cnt_c, nm),
            ("Cnt.d", self.cnt_d, nm),
            ("Cnt.e", self.cnt_e, nm),
            ("Cnt.f", self.cnt_f, nm),
            ("M1.a", self.m1_a, nm),
            ("M1.b", self.m1_b, nm),
            ("M1.c1", self.m1_c1, nm),
            ("M1.d", self.m1_d_nm2, area),
            ("V1.a", self.v1_a, nm),
            ("V1.b", self.v1_b, nm),
            ("V1.c1", self.v1_c1, nm),
            ("Mn.a", self.mn_a, nm),
            ("Mn.b", self.mn_b, nm),
            ("Mn.c", self.mn_c, nm),
            ("Mn.c1", self.mn_c1, nm),
            ("Mn.d", self.mn_d_nm2, area),
            ("Mn.f", self.mn_f, nm),
            ("TGO.a", self.tgo_a, nm),
            ("TGO.b", self.tgo_b, nm),
            ("TGO.c", self.tgo_c, nm),
            ("NW.c1", self.nw_c1, nm),
            ("NW.d1", self.nw_d1, nm),
            ("NW.e1", self.nw_e1, nm),
            ("NW.f", self.nw_f, nm),
            ("pSD.c1", self.psd_c1, nm),
            ("pSD.i1", self.psd_i1, nm),
            ("pSD.c", self.psd_c, nm),
            ("MIM.a", self.mim_a, nm),
            ("MIM.b", self.mim_b, nm),
            ("MIM.c", self.mim_c, nm),
            ("MIM.d", self.mim_d, nm),
            ("MIM.e", self.mim_e, nm),
            ("MIM.g", self.mim_g_nm2, area),
            ("TV1.a", self.tv1_a, nm),
            ("TV1.b", self.tv1_b, nm),
            ("TV1.c", self.tv1_c, nm),
            ("TV1.d", self.tv1_d, nm),
            ("TM1.a", self.tm1_a, nm),
            ("TM1.b", self.tm1_b, nm),
            ("Rppd.a", self.rppd_a, nm),
            ("Rppd.b", self.rppd_b, nm),
            ("Rppd.c", self.rppd_c, nm),
            ("Rppd.d", self.rppd_d, nm),
            ("Rppd.e", self.rppd_e, nm),
            ("Sal.c", self.sal_c, nm),
        ]
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
pub enum MosKind {
    #[serde(rename = "nmos")]
    N,
    #[serde(rename = "pmos")]
    P,
}

impl MosKind {
    pub fn name(self) -> &'static str {
        match self {
            MosKind::N => "nmos",
            MosKind::P => "pmos",
        }
    }

    pub fn from_name(name: &str) -> Option<MosKind> {
        match name {
            "nmos" => Some(MosKind::N),
            "pmos" => Some(MosKind::P),
            _ => None,
        }
    }

    /// +1 for NMOS, -1 for PMOS, to turn voltage magnitudes into node voltages.
    pub fn sign(self) -> f64 {
        match self {
            MosKind::N => 1.0,
            MosKind::P => -1.0,
        }
    }
}

/// Size limits of one kit device, in nm.
#[derive(Clone, Copy, Debug)]
pub struct DeviceLimits {
    pub model: &'static str,
    pub min_w: i64,
    pub max_w: i64,
    pub min_l: i64,
    pub max_l: i64,
}

/// A process that skold can size and draw for.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Process {
    Sg13g2Hv,
}

impl Process {
    pub const NAMES: [&'static str; 1] = ["sg13g2_hv"];

    pub fn from_name(name: &str) -> Option<Process> {
        match name {
            "sg13g2_hv" => Some(Process::Sg13g2Hv),
            _ => None,
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Process::Sg13g2Hv => "sg13g2_hv",
        }
    }

    pub fn kit(self) -> &'static str {
        match self {
            Process::Sg13g2Hv => "ihp-sg13g2",
        }
    }

    pub fn vdd(self) -> f64 {
        match self {
            Process::Sg13g2Hv => 3.3,
        }
    }

    pub fn rules(self) -> Rules {
        match self {
            Process::Sg13g2Hv => Rules::sg13g2(),
        }
    }

    /// Device limits as the kit's PCells state them (nmosHV, pmosHV), with W per finger.
    pub fn device(self, kind: MosKind) -> DeviceLimits {
        match (self, kind) {
            (Process::Sg13g2Hv, MosKind::N) => DeviceLimits {
                model: "sg13_hv_nmos",
                min_w: 300,
                max_w: 10_000,
                min_l: Rules::sg13g2().gat_a3,
                max_l: 10_000,
            },
            (Process::Sg13g2Hv, MosKind::P) => DeviceLimits {
                model: "sg13_hv_pmos",
                min_w: 300,
                max_w: 10_000,
                min_l: Rules::sg13g2().gat_a4,
                max_l: 10_000,
            },
        }
    }
}

impl Process {
    /// Refuse a finger width or a length outside the kit's limits; `what` names the device.
    pub fn check_mos(self, what: &str, kind: MosKind, finger_w: i64, l: i64) -> Result<(), String> {
        let limits = self.device(kind);
        let um = |nm: i64| nm as f64 / 1000.0;
        if finger_w < limits.min_w || finger_w > limits.max_w {
            return Err(format!(
                "{what}: finger width {} um is outside the kit's {} to {} um for {}",
                um(finger_w),
                um(limits.min_w),
                um(limits.max_w),
                kind.name()
            ));
        }
        if l < limits.min_l || l > limits.max_l {
            return Err(format!(
                "{what}: length {} um is outside the kit's {} to {} um for {}",
                um(l),
                um(limits.min_l),
                um(limits.max_l),
                kind.name()
            ));
        }
        Ok(())
    }
}

/// Least gds/ID (1/V) that any row of the gm/ID tables reaches at each table length (nm),
/// over the sizing corners tt, ss_hot and ff_cold, rounded down. It bounds the gain that a
/// spec may ask of an OTA, since the spec is read before any table.
const LEAST_GDS_ID_NMOS: [(i64, f64); 9] = [
    (450, 2.085e-2),
    (600, 1.946e-2),
    (800, 1.767e-2),
    (1000, 1.310e-2),
    (1500, 7.766e-3),
    (2000, 5.454e-3),
    (3000, 3.398e-3),
    (5000, 1.947e-3),
    (8000, 1.208e-3),
];
const LEAST_GDS_ID_PMOS: [(i64, f64); 9] = [
    (400, 1.699e-2),
    (600, 8.211e-3),
    (800, 5.022e-3),
    (1000, 3.692e-3),
    (1500, 2.442e-3),
    (2000, 1.935e-3),
    (3000, 1.490e-3),
    (5000, 1.123e-3),
    (8000, 8.670e-4),
];

impl Process {
    /// Table lengths in nm with the least gds/ID of each.
    pub fn least_gds_id(self, kind: MosKind) -> &'static [(i64, f64)] {
        match (self, kind) {
            (Process::Sg13g2Hv, MosKind::N) => &LEAST_GDS_ID_NMOS,
            (Process::Sg13g2Hv, MosKind::P) => &LEAST_GDS_ID_PMOS,
        }
    }

    /// Shortest and longest length of the gm/ID tables, in nm.
    pub fn table_lengths(self, kind: MosKind) -> (i64, i64) {
        let figures = self.least_gds_id(kind);
        (figures[0].0, figures[figures.len() - 1].0)
    }

    /// Least gds/ID at a length inside the tables. Between two table lengths the lookup
    /// blends their rows, so the lesser of their two figures holds.
    pub fn least_gds_id_at(self, kind: MosKind, l: i64) -> Option<f64> {
        let figures = self.least_gds_id(kind);
        if let Some((_, figure)) = figures.iter().find(|(length, _)| *length == l) {
            return Some(*figure);
        }
        figures
            .windows(2)
            .find(|pair| pair[0].0 < l && l < pair[1].0)
            .map(|pair| pair[0].1.min(pair[1].1))
    }
}

impl fmt::Display for Process {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(self.name())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_rule_is_named_once() {
        let named = Rules::sg13g2().named();
        assert_eq!(named.len(), 52);
        let mut names: Vec<&str> = named.iter().map(|(name, _, _)| *name).collect();
        names.sort_unstable();
        names.dedup();
        assert_eq!(names.len(), named.len());
        assert!(named.contains(&("TGO.a", 270, "nm")));
        assert!(named.contains(&("M1.a", 160, "nm")));
        assert!(named.contains(&("M1.d", 90_000, "nm2")));
    }

    #[test]
    fn least_gds_id_holds_on_and_between_table_lengths() {
        let process = Process::Sg13g2Hv;
        assert_eq!(process.table_lengths(MosKind::N), (450, 8000));
        assert_eq!(process.table_lengths(MosKind::P), (400, 8000));
        assert_eq!(process.least_gds_id_at(MosKind::P, 2000), Some(1.935e-3));
        assert_eq!(process.least_gds_id_at(MosKind::N, 4000), Some(1.947e-3));
        assert_eq!(process.least_gds_id_at(MosKind::N, 445), None);
        assert_eq!(process.least_gds_id_at(MosKind::P, 8005), None);
        for kind in [MosKind::N, MosKind::P] {
            let figures = process.least_gds_id(kind);
            assert_eq!(figures[0].0, process.device(kind).min_l);
            assert!(figures.windows(2).all(|pair| pair[0].0 < pair[1].0));
            assert!(figures.iter().all(|(_, figure)| *figure > 0.0));
        }
    }

    #[test]
    fn kit_limits_hold_at_the_edges() {
        let process = Process::Sg13g2Hv;
        assert!(process.check_mos("M", MosKind::N, 300, 450).is_ok());
        assert!(process.check_mos("M", MosKind::N, 295, 450).is_err());
        assert!(process.check_mos("M", MosKind::N, 300, 445).is_err());
        assert!(process.check_mos("M", MosKind::P, 300, 400).is_ok());
        assert!(process.check_mos("M", MosKind::P, 10_005, 400).is_err());
        assert!(process.check_mos("M", MosKind::P, 300, 10_005).is_err());
    }
}
