// clkgen and edrv: sizing, gates and drawn cells

use skold::layout::{self, logic::Gates, place};
use skold::pdk::{Layer, MosKind, Process};
use skold::size::clkgen::{self, element_delay, load_device, logic_pair, travel, Corner, Element};
use skold::size::edrv;
use skold::size::switches::{Device, Devices, Sized as Switch, Switches};
use skold::size::{self, SizingFile};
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

fn tables() -> Vec<size::ota::CornerTables> {
    size::load_tables(&root().join("build/tables"), &spec().run_corners())
        .expect("build/tables is missing: run make tables first")
}

fn sizing() -> SizingFile {
    skold::cli::read_sizing_file(&root().join("build/sizing.json"))
        .expect("build/sizing.json is missing: run make size first")
}

/// A sizing as it reads back from build/sizing.json, whose float parsing is not exact.
fn as_written<T: serde::Serialize + serde::de::DeserializeOwned>(value: &T) -> T {
    serde_json::from_str(&serde_json::to_string(value).unwrap()).unwrap()
}

fn device(w_um: f64, l_um: f64) -> Device {
    Device {
        w_um,
        l_um,
        fingers: 1,
    }
}

#[test]
fn logic_sections_are_checked() {
    println!("checking the clkgen and edrv sections");
    parse(
        &with(
            "[clkgen]\ndelay_ns = 30.0\nmin_phase_ns = 3500.0\n",
            "[clkgen]\ndelay_ns = 30.0\nmin_phase_ns = 3500.0\ncolour = 1\n",
        ),
        "case",
    )
    .map(|_| panic!("an unknown key passed"))
    .unwrap_err();
    rejects(
        &with("margin = 1.5", "margin = 0.99"),
        "clkgen.margin = 0.99: must be at least 1",
    );
    parse(&with("margin = 1.5", "margin = 1.0"), "case").unwrap();
    rejects(
        &with("margin = 2.0", "margin = 0.5"),
        "edrv.margin = 0.5: must be at least 1",
    );
    rejects(
        &with("delay_l_um = 8.0", "delay_l_um = 7.0"),
        "not a length of the gm/ID tables",
    );
    rejects(
        &with("delay_l_um = 8.0", "delay_l_um = 8.003"),
        "not on the 5 nm grid",
    );
    rejects(
        &with("wiring_ff = 50.0", "wiring_ff = -1.0"),
        "clkgen.wiring_ff = -1: must not be negative",
    );
    rejects(
        &with("electrode_pf = 1.5", "electrode_pf = 0.0"),
        "edrv.electrode_pf = 0: must be positive",
    );

    // half a cycle is 3906.25 ns: 3856.25 + 30 + 20 fills it, 0.25 ns less fits
    rejects(
        &with("min_phase_ns = 3500.0", "min_phase_ns = 3856.25"),
        "does not fit half a cycle",
    );
    parse(&with("min_phase_ns = 3500.0", "min_phase_ns = 3856.0"), "case").unwrap();

    // a spec without the sections takes the defaults, which are the default spec's values
    let start = DEFAULT
        .find("\n# clock generator")
        .expect("the default spec has its clkgen section");
    let bare = parse(&DEFAULT[..start], "case").unwrap();
    assert_eq!(bare.clkgen, spec().clkgen);
    assert_eq!(bare.edrv, spec().edrv);
}

#[test]
fn travel_matches_a_constant_current_by_hand() {
    // 100 fF from 3 V to 1 V at 10 uA takes 20 ns
    let time = travel(3.0, 1.0, |_| Ok(100e-15), |_| Ok(10e-6)).unwrap();
    println!("travel {:.4} ns", time * 1e9);
    assert!((time - 20e-9).abs() < 1e-15);
    let stalled = travel(
        3.0,
        1.0,
        |_| Ok(100e-15),
        |v| Ok(if v < 2.0 { 0.0 } else { 1e-6 }),
    );
    assert!(stalled.unwrap_err().contains("no current"));
}

#[test]
fn currents_and_gates_follow_the_tables() {
    let tables = tables();
    let corners: Vec<Corner> = tables.iter().map(Corner::of).collect();
    let tt = corners.iter().find(|c| c.name == "tt").unwrap();
    let ff = corners.iter().find(|c| c.name == "ff_cold").unwrap();
    let short = device(1.0, 0.45);

    // more VGS, more VDS, more width and less length all give more current
    let base = tt.nmos.current(&short, 2.0, 1.0).unwrap();
    println!("nmos 1/0.45 at 2 V, 1 V: {:.3} uA", base * 1e6);
    assert!(tt.nmos.current(&short, 2.5, 1.0).unwrap() > base);
    assert!(tt.nmos.current(&short, 2.0, 2.0).unwrap() > base);
    assert!(tt.nmos.current(&device(2.0, 0.45), 2.0, 1.0).unwrap() > 1.9 * base);
    assert!(tt.nmos.current(&device(1.0, 8.0), 2.0, 1.0).unwrap() < base / 5.0);

    // the ff_cold rail lies past the sweeps' 3.3 V and is carried on; 0.35 V past is refused
    let rail = ff.nmos.current(&short, 3.6, 3.6).unwrap();
    assert!(rail > ff.nmos.current(&short, 3.3, 3.3).unwrap());
    assert!(ff
        .nmos
        .current(&short, 3.66, 1.0)
        .unwrap_err()
        .contains("VGS 3.66"));
    assert!(ff
        .nmos
        .current(&device(1.0, 9.0), 3.0, 1.0)
        .unwrap_err()
        .contains("L 9"));
    assert_eq!(tt.nmos.current(&short, 0.0, 1.0).unwrap(), 0.0);

    // a gate of 1 by 8 um holds about 33 fF in strong inversion at tt
    let gate = tt.nmos.gate(&device(1.0, 8.0), 3.0).unwrap();
    println!("nmos 1/8 gate {:.2} fF", gate * 1e15);
    assert!((25e-15..45e-15).contains(&gate));
    assert!(tt.nmos.gate_most(&device(1.0, 8.0)).unwrap() >= gate);
}

#[test]
fn clkgen_sizing_meets_its_targets_and_no_less() {
    let spec = spec();
    let tables = tables();
    let corners: Vec<Corner> = tables.iter().map(Corner::of).collect();
    let file = sizing();
    let sized = clkgen::size(&spec, &tables, &file.switches).unwrap();
    assert_eq!(
        as_written(&sized),
        file.clkgen,
        "build/sizing.json is not the sizing of the default spec"
    );
    let c = &spec.clkgen;
    let logic = logic_pair();
    let l = (c.delay_l_um * 1000.0).round() as i64;

    // every corner reaches margin times each target, and a load 20 nm narrower misses one
    let element = |load: Device| Element {
        stage: sized.stage,
        load,
        restore: sized.stage,
        sharpen: sized.sharpen,
    };
    let least = |load: Device, both: bool| -> f64 {
        corners
            .iter()
            .map(|corner| {
                let times = element_delay(corner, &element(load), &logic).unwrap();
                if both {
                    times.fall.min(times.rise)
                } else {
                    times.fall
                }
            })
            .fold(f64::INFINITY, f64::min)
    };
    let narrower = |load: Device| load_device((load.w_um * 1000.0).round() as i64 - 20, l);
    let delay = c.margin * c.delay_ns * 1e-9;
    let gap = c.margin * spec.switching.nonoverlap_ns * 1e-9;
    println!(
        "delay {:.2} ns, one step less {:.2} ns; gap {:.2} ns, one step less {:.2} ns",
        least(sized.delay_load, true) * 1e9,
        least(narrower(sized.delay_load), true) * 1e9,
        least(sized.gap_load, false) * 1e9,
        least(narrower(sized.gap_load), false) * 1e9
    );
    assert!(least(sized.delay_load, true) >= delay);
    assert!(least(narrower(sized.delay_load), true) < delay);
    assert!(least(sized.gap_load, false) >= gap);
    assert!(least(narrower(sized.gap_load), false) < gap);

    // the shortest corner is ff_cold and the longest ss_hot
    let timing = |name: &str| sized.timing.iter().find(|t| t.corner == name).unwrap();
    assert!(timing("ff_cold").delay_rise_ns < timing("tt").delay_rise_ns);
    assert!(timing("ss_hot").delay_fall_ns > timing("tt").delay_fall_ns);
    assert!(sized.timing.iter().all(|t| t.phase_ns >= c.min_phase_ns));

    // every output has a driver that meets the edge into its load
    for output in ["A", "AN", "AD", "ADN", "B", "BN", "BD", "BDN", "STB"] {
        let driver = sized.driver(output).unwrap();
        println!(
            "{output}: {:.1} fF, fall {:.2} ns, rise {:.2} ns",
            driver.load_ff, driver.fall_ns, driver.rise_ns
        );
        assert!(driver.fall_ns <= c.edge_ns / c.margin && driver.rise_ns <= c.edge_ns / c.margin);
        assert!(driver.load_ff >= c.wiring_ff);
        let pre = driver.predriver.unwrap();
        let (_, fall, rise) = clkgen::size_driver(
            &corners,
            clkgen::input_cap(&corners, &driver.devices).unwrap() + c.pin_wiring_ff * 1e-15,
            c.edge_ns * 1e-9 / c.margin,
        )
        .unwrap();
        assert!(fall <= c.edge_ns * 1e-9 / c.margin && rise <= c.edge_ns * 1e-9 / c.margin);
        assert!(pre.nmos.w_um >= 0.3);
    }
    assert!(sized.driver("Q").unwrap_err().contains("no driver"));
}

#[test]
fn the_sizing_takes_the_worst_corner_in_either_order() {
    let spec = spec();
    let mut tables = tables();
    let file = sizing();
    let forward = clkgen::size(&spec, &tables, &file.switches).unwrap();
    tables.reverse();
    let backward = clkgen::size(&spec, &tables, &file.switches).unwrap();
    assert_eq!(forward.delay_load, backward.delay_load);
    assert_eq!(forward.gap_load, backward.gap_load);
    let (a, b) = (forward.driver("AD").unwrap(), backward.driver("AD").unwrap());
    assert_eq!(a.devices, b.devices);
    let forward_edrv = edrv::size(&spec, &tables, &file.switches, &forward).unwrap();
    tables.reverse();
    let backward_edrv = edrv::size(&spec, &tables, &file.switches, &forward).unwrap();
    assert_eq!(forward_edrv.electrode, backward_edrv.electrode);

    // without tt there is no corner to match the stage's devices at
    tables.retain(|t| t.name != "tt");
    assert!(clkgen::size(&spec, &tables, &file.switches)
        .unwrap_err()
        .contains("lack tt"));
}

#[test]
fn a_phase_too_short_for_its_target_is_refused() {
    let file = sizing();
    let shortest = file
        .clkgen
        .timing
        .iter()
        .map(|t| t.phase_ns)
        .fold(f64::INFINITY, f64::min);
    let text = with(
        "min_phase_ns = 3500.0",
        &format!("min_phase_ns = {:.1}", shortest.ceil() + 0.5),
    );
    let spec = parse(&text, "case").unwrap();
    let error = clkgen::size(&spec, &tables(), &file.switches).unwrap_err();
    println!("{error}");
    assert!(error.contains("falls short of"));
}

fn switch(name: &str, kind: &str, on: &str, devices: Devices) -> Switch {
    let mut sized = sizing().switches.switches[0].clone();
    sized.name = name.into();
    sized.kind = kind.into();
    sized.on = on.into();
    sized.devices = devices;
    sized
}

#[test]
fn phase_loads_count_each_gate_on_its_phase() {
    let tables = tables();
    let corners: Vec<Corner> = tables.iter().map(Corner::of).collect();
    let tt = corners.iter().find(|c| c.name == "tt").unwrap();
    let (n, p) = (device(0.6, 0.45), device(0.6, 0.4));
    let half = |d: Device| Device {
        w_um: d.dummy_um(),
        ..d
    };
    let gate_n = |d: Device| tt.nmos.gate_most(&d).unwrap();
    let gate_p = |d: Device| tt.pmos.gate_most(&d).unwrap();
    let mut switches = sizing().switches;
    switches.switches = vec![
        switch(
            "g",
            "tgate",
            "A",
            Devices {
                nmos: Some(n),
                pmos: Some(p),
                dummy: None,
            },
        ),
        switch(
            "t",
            "tswitch",
            "A_d",
            Devices {
                nmos: Some(n),
                pmos: Some(p),
                dummy: Some(half(n)),
            },
        ),
        switch(
            "r",
            "tgate",
            "RST",
            Devices {
                nmos: Some(n),
                pmos: Some(p),
                dummy: None,
            },
        ),
    ];
    let loads = clkgen::phase_loads(&switches, tt).unwrap();
    let load = |name: &str| loads.iter().find(|(output, _)| output == name).unwrap().1;
    assert!((load("A") - (gate_n(n) + gate_p(half(p)))).abs() < 1e-20);
    assert!((load("AN") - (gate_p(p) + gate_n(half(n)))).abs() < 1e-20);
    assert!((load("AD") - (2.0 * gate_n(n) + gate_p(p))).abs() < 1e-20);
    assert!((load("ADN") - gate_n(half(n))).abs() < 1e-20);
    assert_eq!(load("B"), 0.0, "RST is not a phase of the clock");

    switches
        .switches
        .push(switch("x", "resistor", "B", Devices::default()));
    assert!(clkgen::phase_loads(&switches, tt)
        .unwrap_err()
        .contains("no gate load rule"));
}

#[test]
fn electrode_drivers_settle_in_their_window_and_match() {
    let spec = spec();
    let tables = tables();
    let corners: Vec<Corner> = tables.iter().map(Corner::of).collect();
    let file = sizing();
    let sized = edrv::size(&spec, &tables, &file.switches, &file.clkgen).unwrap();
    assert_eq!(
        as_written(&sized),
        file.edrv,
        "build/sizing.json is not the sizing of the default spec"
    );
    let limit = sized.window_ns / spec.edrv.margin;
    for settling in &sized.settling {
        println!(
            "{}: N {:.1} ns, P {:.1} ns against {limit:.0} ns",
            settling.corner, settling.nmos_ns, settling.pmos_ns
        );
        assert!(settling.nmos_ns <= limit && settling.pmos_ns <= limit);
    }

    // by hand: 2 pF through the NMOS at tt, slewing to 0.05 V and then as a resistor
    let tt = corners.iter().find(|c| c.name == "tt").unwrap();
    let nmos = sized.electrode.nmos;
    let time = edrv::settle_time(tt, MosKind::N, &nmos, 2e-12, 1e-6).unwrap();
    let slewing = travel(3.3, 0.05, |_| Ok(2e-12), |v| tt.nmos.current(&nmos, 3.3, v)).unwrap();
    let resistor = 0.05 / tt.nmos.current(&nmos, 3.3, 0.05).unwrap();
    let by_hand = slewing + resistor * 2e-12 * (0.05f64 / 1e-6).ln();
    assert!((time - by_hand).abs() < 1e-12 * by_hand);
    assert!(edrv::settle_time(tt, MosKind::N, &nmos, 2e-12, 0.1)
        .unwrap_err()
        .contains("settling level"));
    assert!(edrv::settle_time(tt, MosKind::N, &nmos, 2e-12, 0.0)
        .unwrap_err()
        .contains("settling level"));

    // the PMOS is widened to the NMOS's current at tt, no further
    let strength = |kind: MosKind, d: &Device| tt.model(kind).current(d, 3.3, 1.65).unwrap();
    let (sn, sp) = (
        strength(MosKind::N, &sized.electrode.nmos),
        strength(MosKind::P, &sized.electrode.pmos),
    );
    let narrower = Device {
        w_um: sized.electrode.pmos.w_um - 0.02,
        ..sized.electrode.pmos
    };
    println!(
        "N {:.1} uA, P {:.1} uA, P 20 nm narrower {:.1} uA",
        sn * 1e6,
        sp * 1e6,
        strength(MosKind::P, &narrower) * 1e6
    );
    assert!(sp >= sn && strength(MosKind::P, &narrower) < sn);

    // a window that no width on the search reaches is refused
    let hurried = parse(&with("margin = 2.0", "margin = 1000000.0"), "case").unwrap();
    assert!(edrv::size(&hurried, &tables, &file.switches, &file.clkgen)
        .unwrap_err()
        .contains("settles"));
}

#[test]
fn dac2_gates_need_their_switches() {
    let file = sizing();
    let mut switches: Switches = file.switches.clone();
    switches.switches.retain(|s| s.on != "B_d&y");
    let error = edrv::size(&spec(), &tables(), &switches, &file.clkgen).unwrap_err();
    assert!(error.contains("B_d&y"), "{error}");
}

#[test]
fn gates_share_their_diffusions() {
    let pair = logic_pair();
    let mut g = Gates::new();
    g.nand("G", ["a", "b"], "y", &pair);
    g.nor("H", ["a", "b"], "z", &pair);
    for stack in g.nmos.iter().chain(g.pmos.iter()) {
        let (_, _, diffusions, gates) = place::unfold(stack).unwrap();
        println!("{gates:?} on {diffusions:?}");
        assert_eq!(diffusions.len(), 3, "two fingers on one strip");
    }

    // the NAND's NMOS and the NOR's PMOS are in series through their own middle node
    let (_, _, nand_n, _) = place::unfold(&g.nmos[0]).unwrap();
    let (_, _, nor_p, _) = place::unfold(&g.pmos[1]).unwrap();
    assert_eq!(nand_n[1], "g_x");
    assert_eq!(nor_p[1], "h_x");
    let (_, _, nand_p, _) = place::unfold(&g.pmos[0]).unwrap();
    assert_eq!(nand_p[1], "VDD");
}

fn drawn() -> Vec<layout::Drawn> {
    layout::logic_cells(&spec(), &sizing()).unwrap()
}

#[test]
fn logic_cells_label_every_port_and_match_their_sizing() {
    let file = sizing();
    for cell in drawn() {
        println!("{}: {} devices", cell.circuit.name, cell.circuit.devices.len());
        for port in &cell.circuit.ports {
            assert!(
                cell.cell.labels.iter().any(|l| &l.net == port),
                "{}: {port} is not labelled",
                cell.circuit.name
            );
        }
        let fingers: i64 = cell.circuit.devices.iter().map(|m| m.fingers as i64).sum();
        assert!(fingers > 20);
    }
    let circuits: Vec<_> = drawn().into_iter().map(|d| d.circuit).collect();
    let clkgen = &circuits[0];
    let load = clkgen.devices.iter().find(|m| m.name == "MCAD").unwrap();
    assert_eq!(load.w, (file.clkgen.delay_load.w_um * 1000.0).round() as i64);
    let driver = clkgen.devices.iter().find(|m| m.name == "MNDAD").unwrap();
    assert_eq!(
        driver.w,
        (file.clkgen.driver("AD").unwrap().devices.nmos.w_um * 1000.0).round() as i64
    );
    let edrv = &circuits[1];
    let electrode = edrv.devices.iter().find(|m| m.name == "MPDP").unwrap();
    assert_eq!(
        electrode.w,
        (file.edrv.electrode.pmos.w_um * 1000.0).round() as i64
    );
    assert_eq!(clkgen.ports, layout::clkgen::PORTS);
    assert_eq!(edrv.ports, layout::edrv::PORTS);
}

#[test]
fn local_trunks_and_shared_tracks_shrink_the_cell() {
    let file = sizing();
    let plan = layout::clkgen::plan(&file.clkgen).unwrap();
    let metal = |cell: &layout::geom::Cell, layer: Layer| -> i64 {
        cell.shapes
            .iter()
            .filter(|(l, _)| *l == layer)
            .map(|(_, r)| r.width() * r.height())
            .sum()
    };
    let right = place::draw(&plan, Process::Sg13g2Hv).unwrap();
    let local = place::draw_local(&plan, Process::Sg13g2Hv).unwrap();
    let (before, after) = (metal(&right, Layer::Metal2), metal(&local, Layer::Metal2));
    println!(
        "Metal2 {:.0} um2 with trunks at the right, {:.0} um2 beside their nets",
        before as f64 / 1e6,
        after as f64 / 1e6
    );
    assert!(after * 2 < before);
    assert!(local.bbox().unwrap().width() < right.bbox().unwrap().width());

    // nets whose tracks lie apart share a track, so the channels are shallower
    let (tall, short) = (right.bbox().unwrap().height(), local.bbox().unwrap().height());
    println!(
        "height {:.2} um with a track a net, {:.2} um with shared tracks",
        tall as f64 / 1000.0,
        short as f64 / 1000.0
    );
    assert!(short * 2 < tall);
}

#[test]
fn bench_values_name_every_load() {
    let file = sizing();
    let text = edrv::bench_values(&file.clkgen, &file.edrv);
    for name in [
        "c_a",
        "c_an",
        "c_ad",
        "c_adn",
        "c_b",
        "c_bn",
        "c_bd",
        "c_bdn",
        "c_stb",
        "c_upb",
        "c_down",
        "c_electrode",
    ] {
        assert!(text.contains(&format!(".param {name} = ")), "{name} is missing");
    }
    assert!(text.contains(".param c_electrode = 2.0000e-12"));
}

#[test]
fn pairs_and_loads_stay_on_the_grid() {
    let load = load_device(17_310, 8000);
    assert_eq!((load.fingers, load.w_um), (2, 17.32));
    assert_eq!(load_device(10, 8000).w_um, 0.3);
}
