// Bias cell: its spec section, sizing, drawing and bench values

use skold::layout::bias::{self, route_to_metal1, PORTS};
use skold::layout::geom::{Cell, Rect};
use skold::layout::place::LANDING;
use skold::pdk::{Layer, MosKind, Process, Rules};
use skold::sim::{read_data, Job, Runner};
use skold::size::bias::{parse_rppd, read_rppd, size, Sizing};
use skold::size::load_tables;
use skold::size::units::kit_folder;
use skold::size::SizingFile;
use skold::spec::{parse, Bias, DEFAULT};
use std::path::PathBuf;

mod common;
use common::{rejects};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn sizing() -> SizingFile {
    skold::cli::read_sizing_file(&root().join("build/sizing.json"))
        .expect("build/sizing.json is missing: run make size first")
}

fn kit_text(name: &str) -> String {
    let path = kit_folder(Process::Sg13g2Hv).join("ngspice/models").join(name);
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

/// The default spec with one line of its [bias] section replaced.
fn with_bias(old: &str, new: &str) -> String {
    let (first, rest) = DEFAULT.split_once("[bias]").unwrap();
    assert!(rest.contains(old), "[bias] has no {old}");
    format!("{first}[bias]{}", rest.replacen(old, new, 1))
}

#[test]
fn default_section_equals_the_spec_file() {
    println!("a spec without [bias] takes the values of specs/cdc.toml");
    let (head, _) = DEFAULT.split_once("[bias]").unwrap();
    let without = parse(head, "case").unwrap();
    let with = parse(DEFAULT, "specs/cdc.toml").unwrap();
    assert_eq!(without.bias, Bias::default());
    assert_eq!(with.bias, Bias::default());
}

#[test]
fn bias_section_faults_fail_with_one_clear_message() {
    println!("currents the OTAs do not take");
    rejects(
        &with_bias("ibp1_ua = 2.25", "ibp1_ua = 2.2"),
        "bias.ibp1_ua = 2.2: must equal ota1.ibp_ua = 2.25",
    );
    rejects(
        &with_bias("ibn1_ua = 2.0", "ibn1_ua = 2.5"),
        "bias.ibn1_ua = 2.5: must equal ota1.ibn_ua = 2",
    );
    rejects(
        &with_bias("ibn2_ua = 0.6", "ibn2_ua = 0.5"),
        "must equal ota2.ibn_ua = 0.6",
    );
    rejects(
        &with_bias("ibp2_ua = 0.3", "ibp2_ua = 0.35"),
        "must equal ota2.ibp_ua = 0.3",
    );

    println!("whole units, just inside and just past 1e-6 of a unit");
    parse(&with_bias("iref_ua = 0.5", "iref_ua = 0.5000002"), "case").unwrap();
    rejects(
        &with_bias("iref_ua = 0.5", "iref_ua = 0.5000003"),
        "bias.iref_ua / bias.unit_ua = 2.000001: must be a whole number of units",
    );
    rejects(
        &with_bias("unit_ua = 0.25", "unit_ua = 0.3"),
        "bias.iref_ua / bias.unit_ua = 1.666667",
    );
    rejects(
        &with_bias("unit_ua = 0.25", "unit_ua = 0.5"),
        "bias.ibp1_ua / bias.unit_ua = 4.500000",
    );
    rejects(
        &with_bias("iref_ua = 0.5", "iref_ua = 0.125"),
        "bias.iref_ua / bias.unit_ua = 0.500000",
    );

    println!("ratio K at 2 and 1");
    parse(&with_bias("ratio = 4", "ratio = 2"), "case").unwrap();
    rejects(
        &with_bias("ratio = 4", "ratio = 1"),
        "bias.ratio = 1: must be at least 2",
    );

    println!("lengths at and past the kit and the tables");
    let nmos = "nmos = { gm_id = 14.0, l_um = 5.0 }";
    parse(&with_bias(nmos, "nmos = { gm_id = 14.0, l_um = 8.0 }"), "case").unwrap();
    rejects(
        &with_bias(nmos, "nmos = { gm_id = 14.0, l_um = 8.005 }"),
        "bias.nmos.l_um = 8.005: outside the kit",
    );
    parse(&with_bias(nmos, "nmos = { gm_id = 14.0, l_um = 0.45 }"), "case").unwrap();
    rejects(
        &with_bias(nmos, "nmos = { gm_id = 14.0, l_um = 0.445 }"),
        "bias.nmos.l_um = 0.445",
    );
    rejects(
        &with_bias(nmos, "nmos = { gm_id = 14.0, l_um = 5.002 }"),
        "bias.nmos.l_um = 5.002: not on the 5 nm grid",
    );
    rejects(
        &with_bias(nmos, "nmos = { gm_id = -1.0, l_um = 5.0 }"),
        "bias.nmos.gm_id = -1: must be positive",
    );

    println!("resistor at and past Rppd.a and Rppd.e");
    rejects(
        &with_bias("resistor_w_um = 0.5", "resistor_w_um = 0.495"),
        "below Rppd.a",
    );
    rejects(
        &with_bias("segment_l_um = 20.0", "segment_l_um = 0.495"),
        "below Rppd.a (0.5 um wide) or Rppd.e",
    );
    parse(&with_bias("segment_l_um = 20.0", "segment_l_um = 0.5"), "case").unwrap();

    println!("missing, negative and garbled values");
    rejects(
        &with_bias("ivr_ua = 0.25", "ivr_ua = -0.25"),
        "bias.ivr_ua = -0.25: must be positive",
    );
    rejects(
        &with_bias("ivx_ua = 0.25", "ivx_ua = nan"),
        "bias.ivx_ua = NaN: must be positive",
    );
    rejects(
        &with_bias("ivx_ua = 0.25", "colour = 1"),
        "unknown field `colour`",
    );
    rejects(&with_bias("ratio = 4", "ratio = \"four\""), "case line");
}

#[test]
fn rppd_figures_come_from_the_kit() {
    let (corners, model) = (kit_text("cornerRES.lib"), kit_text("resistors_mod.lib"));
    let rppd = parse_rppd(&corners, &model, "kit").unwrap();
    println!("{rppd:?}");
    assert_eq!((rppd.rsh_typ, rppd.rsh_bcs, rppd.rsh_wcs), (260.0, 234.0, 286.0));
    assert_eq!(rppd.rz_ohm_m, 35e-6);
    assert!((rppd.widening_m - 0.012e-6).abs() < 1e-15);
    assert_eq!((rppd.tc1, rppd.tc1_heads), (170e-6, -950e-6));
    assert_eq!(read_rppd(&kit_folder(Process::Sg13g2Hv)).unwrap(), rppd);

    println!("a missing section, a garbled number and a missing width each fail");
    let no_wcs = corners.replace(".LIB res_wcs\n", ".LIB res_other\n");
    assert!(parse_rppd(&no_wcs, &model, "kit")
        .unwrap_err()
        .contains("no section res_wcs"));
    let garbled = corners.replacen("rsh_rppd  = 260.0", "rsh_rppd  = 2x0", 1);
    assert!(parse_rppd(&garbled, &model, "kit")
        .unwrap_err()
        .contains("'2x0' is not a number"));
    let no_width = model.replace("weff=w+", "weff=w*");
    assert!(parse_rppd(&corners, &no_width, "kit")
        .unwrap_err()
        .contains("no weff"));
    let negative = corners.replacen("rsh_rppd  = 234.0", "rsh_rppd  = -234.0", 1);
    assert!(parse_rppd(&negative, &model, "kit")
        .unwrap_err()
        .contains("not a positive value"));
    assert!(rppd.segment_ohms("nokit", 0.5e-6, 20e-6, 27.0).is_err());
}

#[test]
fn segment_resistance_matches_ngspice() {
    let rppd = read_rppd(&kit_folder(Process::Sg13g2Hv)).unwrap();
    let runner = Runner::new(&root().join("build/runs/tests/bias"), Some(2));
    for (res, temp, w, l) in [
        ("typ", 27.0, 0.5, 20.0),
        ("wcs", 85.0, 0.5, 18.91),
        ("bcs", -40.0, 1.0, 5.0),
    ] {
        let deck = format!(
            "rppd segment\n.lib cornerRES.lib res_{res}\n.temp {temp}\nV1 a 0 0.1\nXR a b 0 rppd w={w}u l={l}u b=0\n\
             Vm b 0 0\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nop\nlet r = 0.1/i(vm)\n\
             wrdata r.txt r\n.endc\n.end\n"
        );
        let job = Job {
            name: format!("rppd_{res}"),
            deck,
            outputs: vec!["r.txt".into()],
        };
        let folder = runner.run(&job).unwrap();
        let simulated = read_data(&folder.join("r.txt")).unwrap().column("r").unwrap()[0];
        let predicted = rppd.segment_ohms(res, w * 1e-6, l * 1e-6, temp).unwrap();
        println!("{res} {temp} C, {w} by {l} um: ngspice {simulated:.1} ohm, sizing {predicted:.1} ohm");
        assert!((predicted / simulated - 1.0).abs() < 0.005);
    }
}

/// The sizing of the default spec, from the tables in build/tables.
fn sized() -> Sizing {
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    let tables = load_tables(&root().join("build/tables"), &spec.run_corners()).unwrap();
    size(&spec, &tables, &read_rppd(&kit_folder(spec.process)).unwrap()).unwrap()
}

#[test]
fn sizing_is_the_one_in_the_sizing_file() {
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    let file = sizing();
    assert_eq!(
        file.spec_digest,
        spec.digest(),
        "build/sizing.json is stale: run make size"
    );
    let fresh = sized();
    let devices = |s: &Sizing| serde_json::to_string(&s.devices).unwrap();
    assert_eq!(devices(&fresh), devices(&file.bias));
    assert_eq!(
        (fresh.resistor.segments, fresh.resistor.segment_l_um),
        (file.bias.resistor.segments, file.bias.resistor.segment_l_um)
    );
    assert!((fresh.resistor.ohms / file.bias.resistor.ohms - 1.0).abs() < 1e-12);
    for (corner, reference) in &fresh.predicted {
        assert!(
            (reference.iref_ua / file.bias.predicted[corner].iref_ua - 1.0).abs() < 1e-12,
            "{corner}"
        );
    }
}

#[test]
fn mirrors_are_whole_fingers_of_one_unit() {
    let sizing = sized();
    let unit = |name: &str| {
        let d = sizing.device(name).unwrap();
        (d.w_um / d.fingers as f64, d.fingers)
    };
    let (n_finger, diode) = unit("MN1");
    let (p_finger, p_diode) = unit("MP1");
    println!("unit fingers: nmos {n_finger} um, pmos {p_finger} um, {diode} in each diode");
    assert_eq!((diode, p_diode), (2, 2));
    assert_eq!(unit("MN2"), (n_finger, 4 * diode));

    // ota1's two currents in whole unit fingers, so their ratio is drawn
    assert_eq!(unit("MIBN1"), (p_finger, 8));
    assert_eq!(unit("MIBP1"), (n_finger, 9));
    assert_eq!(unit("MKIBP1"), unit("MIBP1"));

    // IBP2 is 1.2 units: two fingers, each 0.6 of the unit finger
    let (finger, fingers) = unit("MIBP2");
    assert_eq!(fingers, 2);
    assert!(
        (finger - 0.6 * n_finger).abs() <= 0.011,
        "{finger} against {n_finger}"
    );
    assert!(sizing.devices.iter().all(|d| !d.reason.is_empty()));
    assert!((sizing.supply_ua - (2.0 * 0.5 + 0.25 + 2.0 + 0.6 + 0.25 + 0.25)).abs() < 1e-9);
}

#[test]
fn reference_current_meets_the_weak_inversion_equation() {
    // By hand: in weak inversion VGS rises by 1/(gm/ID) a neper of current, so the diode and the
    // K-times-wider device differ by ln K over their mean gm/ID; the degenerated device's source
    // sits at I R, which raises its VGS by (n - 1) I R. So I R n = ln K / mean(gm/ID), with
    // n = 1 / (UT peak gm/ID) of the tables at MN2's length.
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    let tables = load_tables(&root().join("build/tables"), &spec.run_corners()).unwrap();
    let tt = tables.iter().find(|t| t.name == "tt").unwrap();
    let sizing = sized();
    let mn1 = sizing.device("MN1").unwrap();
    let finger = mn1.w_um / mn1.fingers as f64;
    let point = |density: f64| {
        tt.nmos
            .at_current(density, finger.clamp(1.0, 5.0), mn1.l_um, 0.0, 0.65)
            .unwrap()
    };
    let unit = sizing.unit_ua * 1e-6 / finger;
    let (diode, degenerated) = (point(unit).gm_id, point(unit / sizing.ratio as f64).gm_id);
    let peak = tt.nmos.peak_gm_id(1.0, mn1.l_um, 0.0, 0.65).unwrap();
    let thermal = 1.380649e-23 * 300.15 / 1.602176634e-19;
    let slope = 1.0 / (thermal * peak);
    let mean = 2.0 / (1.0 / diode + 1.0 / degenerated);
    let hand = (sizing.ratio as f64).ln() / mean / slope / sizing.resistor.ohms * 1e6;
    let predicted = sizing.predicted["tt"].iref_ua;
    println!(
        "gm/ID {diode:.2} and {degenerated:.2}, n {slope:.3}, R {:.0} ohm: by hand {hand:.4} uA, sizing {predicted:.4} uA",
        sizing.resistor.ohms
    );
    assert!((hand / predicted - 1.0).abs() < 0.10);
    assert!((predicted / sizing.iref_ua - 1.0).abs() < 0.02);
}

#[test]
fn reference_at_every_corner_comes_from_its_resistor_case() {
    let sizing = sized();
    let ohms = |corner: &str| sizing.predicted[corner].ohms;
    println!(
        "R at tt {:.0}, ss_hot {:.0}, ff_cold {:.0} ohm",
        ohms("tt"),
        ohms("ss_hot"),
        ohms("ff_cold")
    );
    assert!((ohms("tt") - sizing.resistor.ohms).abs() < 1e-6);
    assert!((ohms("ss_hot") / ohms("tt") - 286.0 / 260.0 * (1.0 + 170e-6 * 58.0)).abs() < 0.01);
    assert!((ohms("ff_cold") / ohms("tt") - 234.0 / 260.0 * (1.0 - 170e-6 * 67.0)).abs() < 0.01);
    for reference in sizing.predicted.values() {
        let drop = reference.vgs_diode - reference.vgs_degenerated;
        assert!((drop - reference.iref_ua * 1e-6 * reference.ohms).abs() < 1e-5);
    }
}

#[test]
fn sizing_refuses_missing_tables_and_a_resistor_that_cannot_close_the_loop() {
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    let rppd = read_rppd(&kit_folder(spec.process)).unwrap();
    let message = size(&spec, &[], &rppd).unwrap_err();
    assert!(message.contains("there are no tt tables"), "{message}");

    // a sheet a thousand times too high leaves no operating point near iref at the corners
    let tables = load_tables(&root().join("build/tables"), &spec.run_corners()).unwrap();
    let mut wrong = rppd.clone();
    wrong.rsh_wcs *= 1000.0;
    let message = size(&spec, &tables, &wrong).unwrap_err();
    assert!(message.contains("no operating point"), "{message}");
}

#[test]
fn drawn_cell_has_its_ports_and_its_resistor() {
    let drawn = bias::draw(&sized(), Process::Sg13g2Hv).unwrap();
    let mut labels: Vec<&str> = drawn.cell.labels.iter().map(|l| l.net.as_str()).collect();
    labels.sort_unstable();
    let mut ports = PORTS.to_vec();
    ports.sort_unstable();
    assert_eq!(labels, ports, "NR is no port");
    assert_eq!(drawn.circuit.ports, PORTS.map(String::from).to_vec());

    // the resistor runs from NR to VSS in series
    let resistors = &drawn.circuit.resistors;
    assert_eq!(resistors.len(), 13);
    assert_eq!(resistors[0].plus, "NR");
    assert_eq!(resistors.last().unwrap().minus, "VSS");
    for pair in resistors.windows(2) {
        assert_eq!(pair[0].minus, pair[1].plus);
    }
    assert!(drawn
        .circuit
        .devices
        .iter()
        .any(|d| d.name == "MC" && d.kind == MosKind::P));
    assert!(drawn.cell.off_grid(5).is_empty());
    let area = drawn.cell.bbox().unwrap().area() as f64 * 1e-6;
    println!("bias cell {area:.0} um2");
    assert!(area < 6000.0);
}

#[test]
fn metal3_route_keeps_clear_of_other_metal3() {
    let rules = Rules::sg13g2();
    let (from, to) = ((10_000, 5_000), (0, 0));
    let wire_top = from.1 + LANDING / 2;
    let blocked = |gap: i64| {
        let mut cell = Cell::new("route");
        cell.add(
            Layer::Metal3,
            Rect::new(0, wire_top + gap, 20_000, wire_top + gap + 200),
        );
        route_to_metal1(&mut cell, &rules, from, to)
    };
    println!("Metal3 at M3.b and 5 nm nearer");
    blocked(rules.mn_b).unwrap();
    assert!(blocked(rules.mn_b - 5).unwrap_err().contains("within"));

    // the route lands on Metal1 through both vias at its far end
    let mut cell = Cell::new("route");
    route_to_metal1(&mut cell, &rules, from, to).unwrap();
    for layer in [Layer::Via1, Layer::Via2, Layer::Metal2, Layer::Metal1] {
        assert!(
            cell.shapes.iter().any(|(l, r)| *l == layer && r.center() == to),
            "{layer:?}"
        );
    }
    assert!(cell
        .shapes
        .iter()
        .any(|(l, r)| *l == Layer::Via2 && r.center() == from));
    let metal3 = cell.bbox_of(&[Layer::Metal3]).unwrap();
    assert!(metal3.x1 >= from.0 + LANDING / 2 && metal3.y0 <= to.1 - LANDING / 2);
}

#[test]
fn bench_values_hold_ota1s_mirrors_and_the_design_currents() {
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    let file = sizing();
    let text = bias::bench_values(&spec, &file.otas, &file.bias).unwrap();
    assert!(
        text.contains(".csparam alpha_design=7.5e-1 ratio_design=1.125e0\n"),
        "{text}"
    );
    assert!(text.contains(".csparam ibp1_design_ua=2.25e0\n"));
    let ota1 = std::fs::read_to_string(root().join("netlists/ota1.spice")).unwrap();
    for device in ["XMBN ", "XM0 ", "XMBP ", "XML3 "] {
        let line = ota1.lines().find(|l| l.starts_with(device)).unwrap();
        assert!(text.contains(line), "{line} is not copied as drawn");
    }
    assert!(text.contains(".subckt bias_ms1 D G S B\nXMS1 D G S B sg13_hv_nmos w=1u l=1u ng=1\n"));

    println!("no ota1 in the sizing");
    let message = bias::bench_values(&spec, &file.otas[1..], &file.bias).unwrap_err();
    assert!(message.contains("no ota1"), "{message}");
}

#[test]
fn rppd_of_the_sizing_file_parses_back() {
    let text = serde_json::to_string(&sizing().bias).unwrap();
    let back: Sizing = serde_json::from_str(&text).unwrap();
    assert_eq!(back.resistor, sizing().bias.resistor);
    let garbled = text.replacen("\"segments\"", "\"pieces\"", 1);
    assert!(serde_json::from_str::<Sizing>(&garbled).is_err());
}
