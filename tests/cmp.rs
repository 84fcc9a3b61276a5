// Comparator sizing, spec section and plan

use skold::layout;
use skold::pdk::{MosKind, Process};
use skold::size::caps::{Caps, Range};
use skold::size::cmp::{self, Mismatch, Widths, DEVICES};
use skold::size::{self, ota::CornerTables, SizingFile};
use skold::spec::{parse, Spec, DEFAULT};
use std::path::PathBuf;

mod common;
use common::{rejects, with};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn spec() -> Spec {
    parse(DEFAULT, "specs/cdc.toml").unwrap()
}

fn sizing() -> SizingFile {
    skold::cli::read_sizing_file(&root().join("build/sizing.json"))
        .expect("build/sizing.json is missing: run make size first")
}

fn tables(spec: &Spec) -> Vec<CornerTables> {
    size::load_tables(&root().join("build/tables"), &spec.run_corners())
        .expect("build/tables is missing: run make tables first")
}

fn kit_mismatch() -> Mismatch {
    cmp::read_mismatch(&size::units::kit_folder(Process::Sg13g2Hv)).unwrap()
}

// spec section

#[test]
fn cmp_section_takes_its_limits() {
    println!("cmp section of the default spec");
    let spec = spec();
    assert_eq!(spec.cmp.decision_ns, 20.0);
    assert_eq!(spec.cmp.decision_mv, 1.0);

    println!("cmp limits just inside and just past");
    parse(&with("headroom_share = 0.25", "headroom_share = 1.0"), "case").unwrap();
    rejects(
        &with("headroom_share = 0.25", "headroom_share = 1.01"),
        "cmp.headroom_share = 1.01",
    );
    rejects(
        &with("headroom_share = 0.25", "headroom_share = 0.0"),
        "cmp.headroom_share = 0",
    );
    rejects(
        &with("pair_share = 0.5", "pair_share = -0.1"),
        "cmp.pair_share = -0.1",
    );
    parse(&with("decision_margin = 4.0", "decision_margin = 1.0"), "case").unwrap();
    rejects(
        &with("decision_margin = 4.0", "decision_margin = 0.99"),
        "cmp.decision_margin = 0.99",
    );
    rejects(
        &with("decision_ns = 20.0", "decision_ns = 0.0"),
        "cmp.decision_ns = 0",
    );
    rejects(
        &with("wiring_ff = 20.0", "wiring_ff = -0.01"),
        "cmp.wiring_ff = -0.01",
    );
    parse(&with("load_ff = 20.0", "load_ff = 0.0"), "case").unwrap();

    println!("cmp section with an unknown or garbled key");
    rejects(
        &with("load_ff = 20.0", "load_ff = 20.0\nspeed = 3"),
        "unknown field `speed`",
    );
    rejects(&with("decision_mv = 1.0", "decision_mv = \"one\""), "case line");
}

// kit mismatch

const MISMATCH: &str = "
* ngspice mismatch parameters
.param sg13g2_hv_nmos_delvto_mm  = 0.007
.param sg13g2_hv_nmos_factuo_mm  = 0.005
.param sg13g2_hv_pmos_delvto_mm  = 0.0045
.param sg13g2_hv_pmos_factuo_mm  = 0.004
";

#[test]
fn mismatch_is_read_from_the_kit_and_refuses_bad_text() {
    println!("mismatch of the kit under PDK_ROOT");
    let kit = kit_mismatch();
    assert_eq!(kit, cmp::parse_mismatch(MISMATCH, "case").unwrap());
    assert_eq!((kit.vt(MosKind::N), kit.vt(MosKind::P)), (0.007, 0.0045));

    let cases = [
        (
            MISMATCH.replace(".param sg13g2_hv_pmos_factuo_mm  = 0.004\n", ""),
            "no .param sg13g2_hv_pmos_factuo_mm",
        ),
        (
            MISMATCH.replace("= 0.0045", "= 0.0o45"),
            "sg13g2_hv_pmos_delvto_mm = 0.0o45 is not a number",
        ),
        (
            MISMATCH.replace("= 0.007", "= 0"),
            "sg13g2_hv_nmos_delvto_mm = 0 is not positive",
        ),
        (
            format!("{MISMATCH}.param sg13g2_hv_nmos_delvto_mm = 0.008\n"),
            "sg13g2_hv_nmos_delvto_mm is set twice",
        ),
        (String::new(), "no .param sg13g2_hv_nmos_delvto_mm"),
    ];
    for (text, expected) in cases {
        println!("mismatch text that must fail with '{expected}'");
        let message = cmp::parse_mismatch(&text, "case").unwrap_err();
        assert!(
            message.contains(expected),
            "'{message}' does not say '{expected}'"
        );
    }
    let missing = cmp::read_mismatch(&root().join("tests/cases")).unwrap_err();
    assert!(missing.contains("cannot read"), "{missing}");
}

// offset bar

fn range(cell: &str, corner: &str, vdd: f64, low: f64, high: f64) -> Range {
    Range {
        cell: cell.into(),
        corner: corner.into(),
        vdd,
        temp: 27.0,
        vcm: 1.5,
        gain_db: 40.0,
        low,
        high,
    }
}

fn caps_with(ranges: Vec<Range>) -> Caps {
    Caps {
        a1: 0.2,
        c2: 0.5,
        d2: 0.1,
        swing1: 2.0,
        swing2: 4.0,
        ranges,
        capacitors: Vec::new(),
    }
}

#[test]
fn offset_bar_takes_the_least_room_that_the_swing_leaves() {
    // v2 reaches 0.2 0.5 4 VDD/2 = 0.2 VDD: 0.66 V at 3.3 V and 0.72 V at 3.6 V
    let roomy = range("ota2", "tt", 3.3, 0.2, 3.1);
    let tight = range("ota2", "ff_cold", 3.6, 0.3, 2.8);
    let ota1 = range("ota1", "ss_hot", 3.0, 1.4, 1.6);
    let cmp = spec().cmp;
    for order in [
        vec![roomy.clone(), tight.clone(), ota1.clone()],
        vec![ota1.clone(), tight.clone(), roomy.clone()],
    ] {
        println!("offset bar over ota2 ranges in either order");
        let (bar, reason) = cmp::offset_bar(&cmp, &caps_with(order)).unwrap();
        // ff_cold: 1.2 V of room less 0.72 V is 0.48 V; tt: 1.3 V less 0.66 V is 0.64 V
        assert!((bar - 0.25 * 0.48).abs() < 1e-12, "{bar}");
        assert!(reason.contains("ff_cold"), "{reason}");
    }

    println!("a swing that fills the room, and one just inside it");
    let full = range("ota2", "ff_cold", 3.6, 0.78, 2.22);
    let message = cmp::offset_bar(&cmp, &caps_with(vec![full])).unwrap_err();
    assert!(message.contains("leaves no room"), "{message}");
    let inside = range("ota2", "ff_cold", 3.6, 0.779, 2.221);
    let (bar, _) = cmp::offset_bar(&cmp, &caps_with(vec![inside])).unwrap();
    assert!(bar > 0.0 && bar < 1e-3, "{bar}");

    println!("no ota2 range at all");
    let message = cmp::offset_bar(&cmp, &caps_with(vec![ota1])).unwrap_err();
    assert!(message.contains("no output range of ota2"), "{message}");
}

// hand model

#[test]
fn offset_sigma_follows_the_area_law() {
    let mismatch = cmp::parse_mismatch(MISMATCH, "case").unwrap();
    let widths = Widths {
        pair: 1.0,
        pair_l: 0.45,
        tail: 1.0,
        tail_l: 1.0,
        latch_n: 1.0,
        latch_p: 1.0,
        gate_n: 1.0,
        gate_p: 1.0,
    };

    println!("pair alone: sqrt(2 7^2 / 0.45 + 2 (5 / 4)^2 / 0.45) = 14.991 mV");
    let alone = cmp::offset_sigma(&mismatch, &widths, (0.45, 0.4), 4.0, 1e9);
    assert!((alone * 1e3 - 14.991).abs() < 1e-3, "{}", alone * 1e3);

    println!("the latch's part falls with the square of the gain ahead of it");
    let latch = |gain: f64| {
        let sigma = cmp::offset_sigma(&mismatch, &widths, (0.45, 0.4), 4.0, gain);
        sigma * sigma - alone * alone
    };
    assert!((latch(1.0) / latch(2.0) - 4.0).abs() < 1e-9);
    // 2 7^2 / 0.45 + 2 4.5^2 / 0.4 mV^2
    assert!((latch(1.0) * 1e6 - 319.0278).abs() < 1e-3, "{}", latch(1.0) * 1e6);
}

#[test]
fn vgs_lookup_lands_on_its_target_and_refuses_the_unreachable() {
    let spec = spec();
    let tables = tables(&spec);
    let tt = tables.iter().find(|c| c.name == "tt").unwrap();
    for vgs in [0.9, 1.5, 2.5] {
        println!("nmos at VGS {vgs} V");
        let point = cmp::at_vgs(&tt.nmos, vgs, 1.0, 0.45, 0.0, 1.65).unwrap();
        assert!((point.vgs - vgs).abs() < 1e-4, "{} against {vgs}", point.vgs);
    }
    let message = cmp::at_vgs(&tt.nmos, 4.0, 1.0, 0.45, 0.0, 1.65).unwrap_err();
    assert!(
        message.contains("no bias of the tables sits at VGS 4.000"),
        "{message}"
    );
}

// sizing

#[test]
fn sizing_meets_its_own_targets_and_matches_make_size() {
    let spec = spec();
    let file = sizing();
    let tables = tables(&spec);
    println!("sizing the comparator from build/sizing.json's capacitors");
    let sized = cmp::size(&spec, &file.caps, &tables, &kit_mismatch()).unwrap();
    assert_eq!(
        sized.devices, file.cmp.devices,
        "build/sizing.json holds another comparator: run make size"
    );
    assert!((sized.offset_bar_mv - file.cmp.offset_bar_mv).abs() < 1e-9);
    assert!((sized.sigma_mv - file.cmp.sigma_mv).abs() < 1e-9);

    let names: Vec<&str> = sized.devices.iter().map(|d| d.name.as_str()).collect();
    assert_eq!(names, DEVICES);
    for device in &sized.devices {
        assert!(!device.reason.is_empty(), "{} has no reason", device.name);
        let (limits, finger) = (
            spec.process.device(device.kind),
            device.w_um / device.fingers as f64,
        );
        assert!(finger * 1000.0 >= limits.min_w as f64 - 1e-6, "{}", device.name);
    }
    let target = spec.cmp.decision_ns / spec.cmp.decision_margin;
    for corner in &spec.corners {
        let predicted = sized.decision_ns[corner];
        println!("{corner}: {predicted:.2} ns predicted against {target:.2} ns");
        assert!(predicted <= target + 1e-9);
    }
    assert!(3.0 * sized.sigma_mv <= sized.offset_bar_mv);
}

#[test]
fn sizing_refuses_what_it_cannot_meet() {
    let file = sizing();
    let mut spec = spec();
    let tables = tables(&spec);
    let mismatch = kit_mismatch();

    println!("a decision bar that no tail meets");
    spec.cmp.decision_ns = 0.5;
    let message = cmp::size(&spec, &file.caps, &tables, &mismatch).unwrap_err();
    assert!(message.contains("even a tail of the least length"), "{message}");

    println!("a decision bar so loose that the longest tail meets it");
    spec.cmp.decision_ns = 400.0;
    let loose = cmp::size(&spec, &file.caps, &tables, &mismatch).unwrap();
    let tail = loose.devices.iter().find(|d| d.name == "MT").unwrap();
    assert_eq!(tail.l_um, 8.0);
    assert!(tail.reason.contains("the tables' longest"), "{}", tail.reason);

    println!("a tight bar whose whole variance goes to the pair, which leaves the latch's part over it");
    let mut spec = self::spec();
    spec.cmp.headroom_share = 0.05;
    spec.cmp.pair_share = 1.0;
    let message = cmp::size(&spec, &file.caps, &tables, &mismatch).unwrap_err();
    assert!(message.contains("exceeds the bar"), "{message}");

    println!("no tt tables");
    let spec = self::spec();
    let without: Vec<CornerTables> = tables.into_iter().filter(|c| c.name != "tt").collect();
    let message = cmp::size(&spec, &file.caps, &without, &mismatch).unwrap_err();
    assert!(message.contains("no tt tables"), "{message}");
}

// plan

#[test]
fn plan_holds_every_sized_device_and_sets_y_from_inp() {
    let file = sizing();
    let plan = layout::cmp::plan(&file.cmp).unwrap();
    let circuit = plan.circuit();
    let mut names: Vec<&str> = circuit.devices.iter().map(|m| m.name.as_str()).collect();
    let mut expected = DEVICES.to_vec();
    names.sort_unstable();
    expected.sort_unstable();
    assert_eq!(names, expected);
    assert_eq!(circuit.ports, ["INP", "INN", "STB", "Y", "YN", "VDD", "VSS"]);

    // INP's device drains the latch node whose inverter resets YN, which lets Y rise
    println!("following INP to Y");
    let device =
        |test: &dyn Fn(&skold::netlist::Mos) -> bool| circuit.devices.iter().find(|m| test(m)).unwrap();
    let input = device(&|m| m.gate == "INP");
    let latch = device(&|m| m.kind == MosKind::N && m.source == input.drain && m.drain != input.drain);
    let inverter = device(&|m| {
        m.kind == MosKind::N && m.gate == latch.drain && m.drain != "VSS" && m.source == "VSS"
            || m.kind == MosKind::N && m.gate == latch.drain && m.source != "VSS" && m.drain == "VSS"
    });
    let output = if inverter.drain == "VSS" {
        &inverter.source
    } else {
        &inverter.drain
    };
    let reset = device(&|m| m.kind == MosKind::N && &m.gate == output);
    assert_eq!(reset.drain, "YN");
    let pull_up: Vec<_> = circuit
        .devices
        .iter()
        .filter(|m| m.kind == MosKind::P && m.gate == "YN")
        .collect();
    assert!(pull_up.iter().any(|m| m.drain == "Y"), "YN low does not lift Y");

    println!("drawing the plan");
    layout::place::check_sizes(&plan, Process::Sg13g2Hv).unwrap();
    layout::place::draw(&plan, Process::Sg13g2Hv).unwrap();

    println!("a sizing without its tail");
    let mut partial = file.cmp.clone();
    partial.devices.retain(|d| d.name != "MT");
    let message = layout::cmp::plan(&partial).err().unwrap();
    assert!(message.contains("no size for MT"), "{message}");
}
