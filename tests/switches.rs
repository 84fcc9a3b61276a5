// Switch sizing, its tables and its check

use skold::layout::{self, place};
use skold::pdk::{MosKind, Process};
use skold::size::switch_check::{self, Measured};
use skold::size::switches::{
    self, cells, leak, on_resistance, settling, size_one, supplies, widths, Cell, Circuit, Device, Devices, Leak,
    Sized, Switches, Tables, R_MARGIN,
};
use skold::size::SizingFile;
use skold::spec::{parse, Spec, Switch, DEFAULT};
use skold::tables::leakage::{Leakage, OnTable, LEAKAGE_HEADER, ON_HEADER};
use std::path::PathBuf;
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn tables() -> Tables {
    Tables::load(&root().join("build/tables")).expect("build/tables is missing: run make tables first")
}

fn sizing() -> SizingFile {
    skold::cli::read_sizing_file(&root().join("build/sizing.json"))
        .expect("build/sizing.json is missing: run make size first")
}

/// A switch from S to VSS, off at VGS = 0, whose leakage falls with length.
const TO_GROUND: &str = "
[[switch]]
name = \"s_gnd\"
kind = \"nmos\"
cell = \"gnd\"
nodes = [\"VSS\", \"S\"]
on = \"RST\"
leak = [\"S\"]
off = [\"VSS\", \"VCMX\"]
step = [\"VCMX\", \"VSS\"]
load = \"c_cds\"
";

fn spec_with(extra: &str) -> Spec {
    parse(&format!("{DEFAULT}{extra}"), "case").unwrap()
}

fn switch<'a>(spec: &'a Spec, name: &str) -> &'a Switch {
    spec.switches.iter().find(|s| s.name == name).unwrap()
}

/// The circuits at the least and greatest supply and at the settling corner, and gm1.
fn circuits(spec: &Spec, file: &SizingFile) -> (Vec<Circuit>, Circuit, f64) {
    let at = |vdd: f64| Circuit::new(spec, &file.caps, vdd).unwrap();
    let both = supplies().iter().map(|v| at(*v)).collect();
    (both, at(3.0), switches::gm1(&file.otas).unwrap())
}

/// The worse error in x of a switch at a table length, widths sized as the sizing does.
fn error_at(spec: &Spec, name: &str, index: usize, tables: &Tables) -> f64 {
    let file = sizing();
    let (both, settle, gm1) = circuits(spec, &file);
    let one = switch(spec, name);
    let limit = R_MARGIN * settling(one, spec, &settle, gm1).r_max();
    let lengths = (
        skold::tables::leakage::lengths(MosKind::N)[index],
        skold::tables::leakage::lengths(MosKind::P)[index],
    );
    let devices = widths(one, lengths, limit, tables, &settle, spec.process).unwrap();
    both.iter().map(|c| leak(one, &devices, tables, c).unwrap().x).fold(0.0, f64::max)
}

#[test]
fn leakage_lookup_matches_a_hand_reading_of_the_table() {
    let folder = root().join("build/tables/leakage");
    let nmos = std::fs::read_to_string(folder.join("sg13_hv_nmos.csv")).unwrap();
    let pmos = std::fs::read_to_string(folder.join("sg13_hv_pmos.csv")).unwrap();
    let tables = tables();

    // rows read by hand: nmos L 0.45 um, VSB 0, VDS 1.6 V at VGS 0 and -0.1 V, and pmos L 0.4 um,
    // VSB 1.8 V, VDS 0.5 V, VGS -1.8 V, where gate-induced drain leakage shows
    for row in ["0.45,0,1.6,0.0,1.296501e-11", "0.45,0,1.6,-0.1,1.894894e-12"] {
        assert!(nmos.lines().any(|line| line == row), "the nmos table has no row {row}");
    }
    assert!(pmos.lines().any(|line| line == "0.4,1.8,0.5,-1.8,1.073087e-12"));
    let close = |a: f64, b: f64| (a / b - 1.0).abs() < 1e-6;
    let on_grid = tables.nmos.at(0.45, 0.0, 1.6, 0.0).unwrap();
    println!("nmos at VGS 0: {on_grid:.6e} A/um");
    assert!(close(on_grid, 1.296501e-11));
    assert!(close(tables.pmos.at(0.4, -1.8, 0.5, 1.8).unwrap(), 1.073087e-12));

    // halfway in VGS the lookup takes the geometric mean of the two rows
    let between = tables.nmos.at(0.45, -0.05, 1.6, 0.0).unwrap();
    println!("nmos at VGS -0.05 V: {between:.6e} A/um");
    assert!(close(between, (1.296501e-11f64 * 1.894894e-12).sqrt()));

    // finding 5 of the first design review: at VGS 0 and a 1.65 V drop, 13 and 21.5 pA/um at the
    // least lengths and 1.8 and 2.9 pA/um at 1 um, for nmos and pmos
    for (table, l, review) in [
        (&tables.nmos, 0.45, 13e-12),
        (&tables.pmos, 0.4, 21.5e-12),
        (&tables.nmos, 1.0, 1.8e-12),
        (&tables.pmos, 1.0, 2.9e-12),
    ] {
        let got = table.at(l, 0.0, 1.65, 0.0).unwrap();
        println!("L {l} um at a 1.65 V drop: {:.2} pA/um against the review's {:.1}", got * 1e12, review * 1e12);
        assert!((got / review - 1.0).abs() < 0.05);
    }

    // nothing is extrapolated, and a length must be one of the table's
    assert!(tables.nmos.at(0.45, -2.6, 1.6, 0.0).is_err());
    assert!(tables.nmos.at(0.45, 0.0, 3.7, 0.0).is_err());
    assert!(tables.nmos.at(0.45, 0.0, 1.6, -0.1).is_err());
    assert!(tables.nmos.at(0.5, 0.0, 1.6, 0.0).is_err());
}

#[test]
fn a_switch_one_length_short_of_its_part_fails() {
    let spec = spec_with(TO_GROUND);
    let tables = tables();
    let file = sizing();
    let (both, settle, gm1) = circuits(&spec, &file);
    let one = switch(&spec, "s_gnd");
    let shortest = error_at(&spec, "s_gnd", 0, &tables);
    let next = error_at(&spec, "s_gnd", 1, &tables);
    println!("s_gnd leaves {shortest:.3e} in x at 0.45 um and {next:.3e} at 0.6 um");
    assert!(next < shortest);

    // a part just below the shortest length's error takes the next length, and one at it keeps
    // the shortest
    let chosen = |part: f64| {
        let sized = size_one(one, &spec, &tables, &both, &settle, gm1, part).unwrap();
        sized.devices.nmos.unwrap().l_um
    };
    assert_eq!(chosen(shortest * (1.0 - 1e-9)), 0.6);
    assert_eq!(chosen(shortest), 0.45);

    // between the two, 0.45 um fails and 0.6 um passes
    let part = (shortest * next).sqrt();
    let sized = size_one(one, &spec, &tables, &both, &settle, gm1, part).unwrap();
    assert_eq!(sized.devices.nmos.unwrap().l_um, 0.6);
    assert!(sized.leakage.iter().all(|l| l.x <= part));
    println!("{}", sized.reason);
    assert!(sized.reason.contains("L 0.45 um leaks"), "{}", sized.reason);

    // a part that no length meets fails with the lengths it tried
    let message = size_one(one, &spec, &tables, &both, &settle, gm1, 1e-12).unwrap_err();
    assert!(message.contains("no length of the tables keeps its leakage within"), "{message}");
}

#[test]
fn the_worse_supply_decides_in_either_order() {
    let spec = spec_with(TO_GROUND);
    let tables = tables();
    let file = sizing();
    let (both, settle, gm1) = circuits(&spec, &file);

    // s_gnd leaks alike at both supplies, so 3.0 V is worse; s_int leaks more at 3.6 V
    for (name, worse) in [("s_gnd", 3.0), ("s_int", 3.6)] {
        let one = switch(&spec, name);
        let sized = size_one(one, &spec, &tables, &both, &settle, gm1, 1.0).unwrap();
        let (low, high) = (sized.leakage[0].x, sized.leakage[1].x);
        println!("{name}: {low:.3e} at 3.0 V, {high:.3e} at 3.6 V");
        let (best, worst) = if worse == 3.0 { (high, low) } else { (low, high) };
        assert!(worst > best);

        // a part between the two refuses the least length whichever supply comes first
        let part = (best * worst).sqrt();
        for order in [both.clone(), both.iter().rev().cloned().collect()] {
            let result = size_one(one, &spec, &tables, &order, &settle, gm1, part);
            let length = result.map(|s| s.devices.nmos.unwrap().l_um).unwrap_or(f64::NAN);
            assert!(length != 0.45, "{name} kept 0.45 um with its worse supply over its part");
        }
    }
}

/// A leakage table of 2 lengths, VSB 0 and 3, VDS 0 and 3.6 and VGS -2.5 and 3.6, whose current
/// rises or falls with VDS.
fn tiny_leakage(rising: bool) -> String {
    let mut text = format!("{LEAKAGE_HEADER}\n");
    for l in [0.45, 0.6] {
        for vsb in [0.0, 3.0] {
            for vds in [0.0, 3.6] {
                for vgs in [-2.5, 3.6] {
                    let high = if rising { vds > 0.0 } else { vds == 0.0 };
                    let current = if high { 1e-12 } else { 1e-15 };
                    text.push_str(&format!("{l},{vsb},{vds},{vgs},{current:e}\n"));
                }
            }
        }
    }
    text
}

fn tiny_on(rising: bool) -> String {
    let mut text = format!("{ON_HEADER}\n");
    for l in [0.4, 0.45] {
        for (k, level) in [0.0, 1.8, 3.6].iter().enumerate() {
            let g = if rising { 1e-5 * (k + 1) as f64 } else { 1e-5 * (3 - k) as f64 };
            text.push_str(&format!("{l},{level},{g:e}\n"));
        }
    }
    text
}

fn tiny_tables(rising: bool) -> Tables {
    let leakage = Leakage::parse(&tiny_leakage(rising), "tiny").unwrap();
    let on = OnTable::parse(&tiny_on(rising), "tiny").unwrap();
    Tables { nmos: leakage.clone(), pmos: leakage, nmos_on: on.clone(), pmos_on: on }
}

/// An nmos from OUT1 to S, off over v1's swing.
const ACROSS: &str = "
[[switch]]
name = \"s_n\"
kind = \"nmos\"
cell = \"n_only\"
nodes = [\"OUT1\", \"S\"]
on = \"A\"
leak = [\"S\"]
off = [\"VCMX±V1\", \"VCMX\"]
step = [\"VCMX±V1\", \"VCMX\"]
load = \"c_cds\"
";

#[test]
fn the_worst_level_is_picked_in_either_order() {
    let spec = spec_with(ACROSS);
    let file = sizing();
    let circuit = Circuit::new(&spec, &file.caps, 3.6).unwrap();
    let one = switch(&spec, "s_n").clone();
    let devices = Devices { nmos: Some(Device { w_um: 1.0, l_um: 0.45, fingers: 1 }), pmos: None, dummy: None };

    // leakage that rises with VDS is worst at the widest drop, and leakage that falls with it at
    // the narrowest that the samples of v1's range reach; the order of the nodes does not matter
    let mut turned = one.clone();
    turned.nodes.reverse();
    turned.off.reverse();
    let drops: Vec<f64> = switches::samples(circuit.level(skold::spec::Level::Swing1))
        .iter()
        .map(|v| (v - circuit.vcmx).abs())
        .collect();
    let narrowest = drops.iter().cloned().fold(f64::INFINITY, f64::min);
    assert!((drops.iter().cloned().fold(0.0, f64::max) - circuit.swing1).abs() < 1e-12);
    for (rising, drop) in [(true, circuit.swing1), (false, narrowest)] {
        let tables = tiny_tables(rising);
        for switch in [&one, &turned] {
            let worst = leak(switch, &devices, &tables, &circuit).unwrap();
            println!("rising {rising}, nodes {:?}: worst at {:?}", switch.nodes, worst.levels);
            assert!(((worst.levels[0] - worst.levels[1]).abs() - drop).abs() < 1e-9);
        }
    }

    // the on-resistance is the largest over the levels settled to, at either end
    let mut settles = one.clone();
    settles.step = [skold::spec::Level::Vcmx, skold::spec::Level::Rails];
    for rising in [true, false] {
        let r = on_resistance(&settles, &devices, &tiny_tables(rising), &circuit).unwrap();
        println!("rising {rising}: largest R_on {r:.0} ohm");
        assert!((r - 1e5).abs() < 1e-6 * r);
    }
}

fn sized(name: &str, cell: &str, n: (f64, f64), p: (f64, f64)) -> Sized {
    let device = |(w, l): (f64, f64)| Some(Device { w_um: w, l_um: l, fingers: 1 });
    Sized {
        name: name.into(),
        kind: "tgate".into(),
        cell: cell.into(),
        nodes: ["A".into(), "B".into()],
        on: "A".into(),
        devices: Devices { nmos: device(n), pmos: device(p), dummy: None },
        r_on: 1000.0,
        tau_ns: 1.0,
        settling: switches::Settling {
            load_pf: 1.0,
            step_v: 1.0,
            window_ns: 3886.25,
            time_constants: 13.8,
            r_settle: 2000.0,
            ugf_mhz: None,
            r_pole: None,
        },
        leakage: vec![],
        reason: String::new(),
        dummy: None,
    }
}

#[test]
fn a_shared_cell_takes_the_widest_and_longest_in_either_order() {
    let first = sized("one", "tgate", (1.0, 0.45), (2.0, 0.4));
    let second = sized("two", "tgate", (2.0, 0.6), (1.0, 0.4));
    for pair in [[first.clone(), second.clone()], [second, first]] {
        let drawn: Vec<Cell> = cells(&pair);
        assert_eq!(drawn.len(), 1);
        let devices = &drawn[0].devices;
        assert_eq!((devices.nmos.unwrap().w_um, devices.nmos.unwrap().l_um), (2.0, 0.6));
        assert_eq!((devices.pmos.unwrap().w_um, devices.pmos.unwrap().l_um), (2.0, 0.4));
        assert_eq!(drawn[0].switches.len(), 2);
    }
}

#[test]
fn widths_are_the_narrowest_that_settle() {
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    let tables = tables();
    let file = sizing();
    let (_, settle, gm1) = circuits(&spec, &file);
    let process = Process::Sg13g2Hv;

    // a tgate: no pair of smaller sum on the search's grid stays within the limit
    let one = switch(&spec, "s_fb");
    let limit = R_MARGIN * settling(one, &spec, &settle, gm1).r_max();
    let chosen = widths(one, (450, 400), limit, &tables, &settle, process).unwrap();
    let nm = |d: Option<Device>| (d.unwrap().w_um * 1000.0).round() as i64;
    let sum = nm(chosen.nmos) + nm(chosen.pmos);
    println!("s_fb: {} + {} nm within {limit:.0} ohm", nm(chosen.nmos), nm(chosen.pmos));
    assert!(on_resistance(one, &chosen, &tables, &settle).unwrap() <= limit);
    for wn in (600..sum).step_by(50) {
        for wp in (600..sum - wn).step_by(50) {
            let devices = Devices {
                nmos: Some(Device::of(wn, 450)),
                pmos: Some(Device::of(wp, 400)),
                dummy: None,
            };
            assert!(on_resistance(one, &devices, &tables, &settle).unwrap() > limit, "{wn} + {wp} nm fits");
        }
    }

    // the tswitch: 50 nm narrower misses
    let tsw = switch(&spec, "tsw");
    let limit = R_MARGIN * settling(tsw, &spec, &settle, gm1).r_max();
    let chosen = widths(tsw, (450, 400), limit, &tables, &settle, process).unwrap();
    let narrower = Devices { nmos: Some(Device::of(nm(chosen.nmos) - 50, 450)), ..chosen.clone() };
    assert!(on_resistance(tsw, &narrower, &tables, &settle).unwrap() > limit);

    // with no limit to speak of, every kind takes the kit's least width, twice it under a tgate's
    // dummies, and under a tswitch's the least whose dummy keeps it, on the 10 nm grid
    let ratio = tsw.dummy_ratio.unwrap();
    let least_tsw = ((300.0 / ratio / 10.0).ceil() * 10.0) as i64;
    println!("tsw at dummy ratio {ratio}: least {least_tsw} nm");
    for (name, n, p) in [("s_fb", 600, 600), ("tsw", least_tsw, 300), ("d2_lo", 300, 0), ("d2_hi", 0, 300)] {
        let got = widths(switch(&spec, name), (450, 400), 1e12, &tables, &settle, process).unwrap();
        let w = |d: Option<Device>| d.map_or(0, |d| (d.w_um * 1000.0).round() as i64);
        assert_eq!((w(got.nmos), w(got.pmos)), (n, p), "{name}");
    }

    // fingers stay on the 10 nm grid, so a half-size dummy stays on the 5 nm grid
    let wide = Device::of(4995, 450);
    assert_eq!((wide.w_um, wide.fingers), (5.01, 3));
    assert_eq!(wide.size().half().w, 2505);
}

#[test]
fn leakage_worth_and_loads_match_a_hand_calculation() {
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    let capacitor = |name: &str, pf: f64| skold::size::caps::Capacitor { name: name.into(), pf, reason: String::new() };
    let caps = skold::size::caps::Caps {
        a1: 0.1,
        c2: 0.5,
        d2: 0.05,
        swing1: 2.2,
        swing2: 4.2,
        ranges: vec![],
        capacitors: vec![
            capacitor("c_cds", 4.5),
            capacitor("c_int1", 10.0),
            capacitor("c_s2", 1.0),
            capacitor("c_dac2", 0.1),
            capacitor("c_int2", 2.0),
        ],
    };
    let circuit = Circuit::new(&spec, &caps, 3.0).unwrap();

    // v1 swings by 2.2 a1 VDD/2 and v2 by 4.2 a1 c2 VDD/2
    assert!((circuit.swing1 - 2.2 * 0.1 * 1.5).abs() < 1e-12);
    assert!((circuit.swing2 - 4.2 * 0.1 * 0.5 * 1.5).abs() < 1e-12);

    // about 40 pA out of DMID over phase B at 3.0 V is the whole leakage share of 5e-5
    let x = 38.4e-12 * 3.906_25e-6 * circuit.worth("DMID");
    println!("38.4 pA on DMID for 3.906 us: {x:.4e} in x");
    assert!((x - 2.0 * 38.4e-12 * 3.906_25e-6 / (3.0 * 2e-12)).abs() < 1e-12);
    assert!((x / 5e-5 - 1.0).abs() < 0.01);
    assert!((switches::offset_limit(&spec).unwrap() - 5e-4).abs() < 1e-15);

    // a charge on S reaches C_int1 whole, so it is worth 1/g more than one on DMID
    let g = 4.5 / (2.0 + 2.0 + 4.5);
    assert!((circuit.g() - g).abs() < 1e-12);
    assert!((circuit.worth("S") * g / circuit.worth("DMID") - 1.0).abs() < 1e-12);

    // DMID's step at x = 0.5 and y = -1, and the loads
    let step = 1.5 * 2.0 * 1.5 / 8.5;
    assert!((circuit.dmid_step - step).abs() < 1e-12);
    let rest = 4.5e-12 * (1.0 - g);
    let series = 10e-12 * rest / (10e-12 + rest);
    assert!((circuit.load(skold::spec::Load::Cint1Series) - series).abs() < 1e-24);
    assert!((circuit.load(skold::spec::Load::Dmid) - 8.5e-12).abs() < 1e-24);

    // phase A's unity-gain frequency is gm1/(2 pi C_cds), phase B's beta gm1/(2 pi C_L)
    let gm1 = 40e-6;
    let pi2 = 2.0 * std::f64::consts::PI;
    assert!((circuit.ugf(skold::spec::Phase::A, gm1) - gm1 / (pi2 * 4.5e-12)).abs() < 1.0);
    let beta = 10e-12 / (10e-12 + rest);
    let expected = beta * gm1 / (pi2 * (1e-12 + 10e-12 * (1.0 - beta)));
    assert!((circuit.ugf(skold::spec::Phase::B, gm1) - expected).abs() < 1.0);
}

#[test]
fn garbled_tables_fail() {
    let good = tiny_leakage(true);
    assert!(Leakage::parse(&good, "tiny").is_ok());
    let cases = [
        ("header", good.replacen("l_um,vsb", "l_um,vbs", 1), "the first line is not the header"),
        ("number", good.replacen("1e-12", "1e-1x", 1), "cannot parse"),
        ("not a number", good.replacen("1e-12", "NaN", 1), "expected 5 numbers"),
        ("negative", good.replacen("1e-12", "-1e-12", 1), "a negative magnitude"),
        ("short", good.replacen(",1e-12\n", "\n", 1), "expected 5 numbers"),
        ("missing row", good.lines().take(10).collect::<Vec<_>>().join("\n"), "rows where the grid needs"),
        ("twice", good.replacen("0.6,0,0,-2.5", "0.6,0,0,3.6", 1), "is given twice"),
        ("empty", format!("{LEAKAGE_HEADER}\n"), "holds no rows"),
        ("one value", format!("{LEAKAGE_HEADER}\n0.45,0,0,0,1e-15\n"), "fewer than two values"),
    ];
    for (name, text, expected) in cases {
        println!("leakage table with a {name} fault");
        let message = Leakage::parse(&text, "tiny").unwrap_err();
        assert!(message.contains(expected), "{name}: {message}");
    }
    let on = tiny_on(true);
    assert!(OnTable::parse(&on, "tiny").is_ok());
    for (text, expected) in [
        (on.replacen("level", "lvl", 1), "the first line is not the header"),
        (on.replacen("0.4,1.8,", "0.4,3.6,", 1), "is given twice"),
        (
            on.lines().enumerate().filter(|(i, _)| *i != 2).map(|(_, l)| l).collect::<Vec<_>>().join("\n"),
            "rows where the grid needs",
        ),
    ] {
        assert!(OnTable::parse(&text, "tiny").unwrap_err().contains(expected));
    }
    let missing = root().join("build/tables/no_such_folder");
    assert!(Tables::load(&missing).unwrap_err().contains("cannot read leakage table"));
}

fn measured(name: &str, r_on: f64, x: f64, ratio: f64) -> Measured {
    Measured {
        name: name.into(),
        r_on,
        leakage: vec![Leak { vdd: 3.6, pa: 1.0, x, levels: [1.5, 1.5] }],
        bound_ratio: vec![ratio],
    }
}

#[test]
fn the_check_judges_each_limit_just_past_it() {
    let switches = |r_on: f64| {
        let mut one = sized("s_x", "s_x", (1.0, 0.45), (1.0, 0.4));
        one.r_on = r_on;
        one.leakage = vec![Leak { vdd: 3.6, pa: 1.0, x: 1e-6, levels: [1.5, 1.5] }];
        Switches {
            share_x: 5e-5,
            part_x: 1.25e-5,
            counting: vec!["s_x".into()],
            switches: vec![one],
            cells: vec![],
        }
    };
    let (limit, part) = (2000.0, 1.25e-5);
    let cases = [
        ("as sized", 1000.0, measured("s_x", 1000.0, 1e-6, 1.0), true),
        ("R_on at its limit", limit, measured("s_x", limit, 1e-6, 1.0), true),
        ("R_on past its limit", limit * 1.001, measured("s_x", limit * 1.001, 1e-6, 1.0), false),
        ("tables 10 % under", 1000.0, measured("s_x", 1000.0 / 0.9, 1e-6, 1.0), true),
        ("tables past 10 % under", 1000.0, measured("s_x", 1000.0 / 0.899, 1e-6, 1.0), false),
        ("tables 25 % over", 1000.0, measured("s_x", 1000.0 / 1.25, 1e-6, 1.0), true),
        ("tables past 25 % over", 1000.0, measured("s_x", 1000.0 / 1.251, 1e-6, 1.0), false),
        ("leakage at its part", 1000.0, measured("s_x", 1000.0, part, 1.0), true),
        ("leakage past its part", 1000.0, measured("s_x", 1000.0, part * 1.001, 1.0), false),
        ("bound at 0.9", 1000.0, measured("s_x", 1000.0, 1e-6, 0.9), true),
        ("bound under 0.9", 1000.0, measured("s_x", 1000.0, 1e-6, 0.899), false),
    ];
    for (name, r_on, got, passes) in cases {
        let sized = switches(r_on);
        let verdict = switch_check::judge(&sized, &[got.clone()], "");
        println!("{name}: {:?}", verdict.failures);
        assert_eq!(verdict.failures.is_empty(), passes, "{name}");

        // a listed miss passes, and a listed switch that misses nothing fails
        let listed = switch_check::judge(&sized, &[got], "skold:miss:switch_s_x   listed\n");
        assert_eq!(listed.failures.is_empty(), !passes, "{name}, listed");
    }

    // a figure that is not a number fails, listed or not
    for pending in ["", "skold:miss:switch_s_x   listed\n"] {
        let nan = measured("s_x", f64::NAN, 1e-6, 1.0);
        assert!(!switch_check::judge(&switches(1000.0), &[nan], pending).failures.is_empty());
        let nan = measured("s_x", 1000.0, f64::NAN, 1.0);
        assert!(!switch_check::judge(&switches(1000.0), &[nan], pending).failures.is_empty());
    }

    // a row that names no sized switch fails, and so does a switch that was not simulated
    let sized = switches(1000.0);
    let ok = measured("s_x", 1000.0, 1e-6, 1.0);
    let stray = switch_check::judge(&sized, &[ok], "skold:miss:switch_s_y   gone\n");
    assert!(stray.failures.iter().any(|f| f.contains("names no sized switch")));
    let none = switch_check::judge(&sized, &[], "");
    assert!(none.failures.iter().any(|f| f.contains("s_x was not simulated")));
    let empty = switch_check::judge(&Switches::default(), &[], "");
    assert!(!empty.failures.is_empty());
}

#[test]
fn the_sizing_file_must_hold_every_switch_of_the_spec() {
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    let file = sizing();
    assert!(file.switch_cells(&spec, "sizing", "spec").is_ok());
    let refused = |file: &SizingFile, expected: &str| {
        let message = file.switch_cells(&spec, "sizing", "spec").unwrap_err();
        println!("{message}");
        assert!(message.contains(expected), "{message}");
    };
    let mut missing = file.clone();
    missing.switches.switches.retain(|s| s.name != "s_int");
    refused(&missing, "switch s_int is not sized once in cell s_int");
    let mut moved = file.clone();
    moved.switches.cells.retain(|c| c.name != "dac2");
    refused(&moved, "switch d2_hi is not sized once in cell dac2");
    let mut off_grid = file.clone();
    off_grid.switches.cells[0].devices.nmos.as_mut().unwrap().w_um = 1.002;
    refused(&off_grid, "not on the 5 nm grid");
    let mut split = file.clone();
    split.switches.cells[0].devices.nmos.as_mut().unwrap().fingers = 7;
    refused(&split, "does not split into 7 fingers");
    let mut foreign = file.clone();
    foreign.spec_digest = "0123456789abcdef".into();
    refused(&foreign, "was sized from another spec");
}

#[test]
fn cells_refuse_devices_outside_the_kit_and_draw_wide_switches() {
    let process = Process::Sg13g2Hv;
    let cell = |n: Device, p: Device| Cell {
        name: "s_wide".into(),
        kind: "tgate".into(),
        devices: Devices { nmos: Some(n), pmos: Some(p), dummy: None },
        switches: vec!["s_wide".into()],
    };
    let device = |w: f64, l: f64, fingers: u32| Device { w_um: w, l_um: l, fingers };

    // a dummy of half of 0.59 um falls under the kit's 0.3 um, and 0.445 um under its least length
    let plans = layout::plans(&[cell(device(0.59, 0.45, 1), device(0.6, 0.4, 1))]).unwrap();
    let message = place::check_sizes(&plans[0], process).unwrap_err();
    assert!(message.contains("s_wide.MND: finger width 0.295 um"), "{message}");
    let plans = layout::plans(&[cell(device(0.6, 0.445, 1), device(0.6, 0.4, 1))]).unwrap();
    assert!(place::check_sizes(&plans[0], process).unwrap_err().contains("length 0.445 um"));

    // a wide switch of several fingers draws on the grid
    let wide = cell(Device::of(4995, 450), Device::of(9000, 400));
    let plans = layout::plans(&[wide]).unwrap();
    place::check_sizes(&plans[0], process).unwrap();
    let drawn = place::draw(&plans[0], process).unwrap();
    assert!(drawn.off_grid(skold::pdk::GRID).is_empty());

    // a cell whose kind lacks a device is refused
    let mut half = cell(device(0.6, 0.45, 1), device(0.6, 0.4, 1));
    half.devices.pmos = None;
    assert!(layout::plans(&[half]).unwrap_err().contains("lacks a device"));
}

#[test]
fn check_switches_refuses_a_foreign_or_bare_sizing_before_any_run() {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("check_switches");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let file = sizing();
    let mut foreign = file.clone();
    foreign.spec_digest = "0123456789abcdef".into();
    let whole: serde_json::Value = serde_json::to_value(&file).unwrap();
    let mut bare = whole.clone();
    bare.as_object_mut().unwrap().remove("switches");
    let cases = [
        ("foreign", serde_json::to_string(&foreign).unwrap(), "was sized from another spec"),
        ("bare", bare.to_string(), "missing field `switches`"),
    ];
    for (name, text, expected) in cases {
        println!("check-switches on the {name} sizing");
        let path = folder.join(format!("{name}.json"));
        std::fs::write(&path, text).unwrap();
        let report = folder.join(format!("{name}.md"));
        let output = Command::new(env!("CARGO_BIN_EXE_skold"))
            .args(["check-switches", "--jobs", "1", "--netlists"])
            .arg(root().join("netlists"))
            .arg("--tables")
            .arg(root().join("build/tables"))
            .arg("--sizing")
            .arg(&path)
            .arg("--pending")
            .arg(root().join("signoff/pending"))
            .arg("--report")
            .arg(&report)
            .env("NGSPICE", folder.join("no-ngspice"))
            .current_dir(&folder)
            .output()
            .unwrap();
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert_ne!(output.status.code(), Some(0), "{name} passed");
        assert_eq!(stderr.lines().count(), 1, "{name}: {stderr}");
        assert!(stderr.contains(expected), "{name}: {stderr}");
        assert!(!report.exists(), "{name}: a report was written");
    }
}

/// A wrdata file of the leakage sweep with every current at 1 fA, its rows in the deck's order
/// unless `shuffled`.
fn fake_leakage(folder: &std::path::Path, kind: MosKind, rows: usize, shuffled: bool) {
    use skold::tables::leakage::{lengths, vds_grid, vgs_grid, VGS_POINTS, VSB};
    std::fs::create_dir_all(folder).unwrap();
    let mut names = vec!["v-sweep".to_string(), "v(g)".into(), "v(d)".into()];
    for b in 0..VSB.len() {
        for index in 0..lengths(kind).len() {
            names.push(format!("i(vm{index}_{b})"));
        }
    }
    let mut text = names.join(" ") + "\n";
    let (gates, drains) = (vgs_grid(), vds_grid());
    for row in 0..rows {
        let (mut g, d) = (gates[row % VGS_POINTS], drains[row / VGS_POINTS % drains.len()]);
        if shuffled && row == 5 {
            g += 0.1;
        }
        let sign = kind.sign();
        let mut line = format!("{} {} {}", sign * g, sign * g, sign * d);
        for _ in 3..names.len() {
            line.push_str(" 1e-15");
        }
        text.push_str(&line);
        text.push('\n');
    }
    std::fs::write(folder.join("leakage.txt"), text).unwrap();
}

#[test]
fn leakage_sweeps_read_back_and_refuse_a_short_or_shuffled_output() {
    use skold::tables::leakage::{leakage_job, leakage_rows, VDS_POINTS, VGS_POINTS};
    let base = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("leakage_rows");
    let full = VGS_POINTS * VDS_POINTS;
    for kind in [MosKind::N, MosKind::P] {
        // the deck saves far fewer vectors than ngspice keeps
        let job = leakage_job(kind);
        let save = job.deck.lines().find(|l| l.starts_with("save ")).unwrap();
        assert!(save.split_whitespace().count() - 1 < 1000, "{}", job.name);

        let good = base.join(format!("{}_good", kind.name()));
        fake_leakage(&good, kind, full, false);
        let rows = leakage_rows(&good, kind).unwrap();
        assert_eq!(rows.len(), full * 8 * 6);
        let table = Leakage::parse(&format!("{LEAKAGE_HEADER}\n{}\n", rows.join("\n")), "fake").unwrap();
        assert!((table.at(0.6, -1.05, 2.35, 1.5).unwrap() / 1e-15 - 1.0).abs() < 1e-9);

        let short = base.join(format!("{}_short", kind.name()));
        fake_leakage(&short, kind, full - 1, false);
        assert!(leakage_rows(&short, kind).unwrap_err().contains("rows where the sweep gives"));
        let shuffled = base.join(format!("{}_shuffled", kind.name()));
        fake_leakage(&shuffled, kind, full, true);
        assert!(leakage_rows(&shuffled, kind).unwrap_err().contains("where the sweep puts"));
    }
}
