// OTA sizing against its bench and its checks

use skold::pdk::{MosKind, Process};
use skold::sim::{probe, read_data, Data, Job, Runner};
use skold::size::ota::{Device, Sizing, Small};
use skold::size::{self, check, SizingFile};
use skold::spec::{corners, gain_bound_db, parse, Ota, Role, DEFAULT};
use skold::tables::op::{judge_listed, Error};
use std::collections::BTreeMap;
use std::io::{BufRead, BufReader};
use std::path::PathBuf;
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn tables() -> Vec<size::ota::CornerTables> {
    size::load_tables(&root().join("build/tables"), &corners())
        .expect("build/tables is missing: run make tables first")
}

/// Loop coefficients of no spec, for tests of the sizing file's OTAs.
fn some_caps() -> size::caps::Caps {
    size::caps::Caps {
        a1: 0.1,
        c2: 0.5,
        d2: 0.05,
        swing1: 2.2,
        swing2: 4.2,
        ranges: vec![],
        capacitors: vec![],
    }
}

/// Capacitor arrays of no capacitor, for tests of the sizing file's OTAs.
fn no_arrays() -> size::units::Arrays {
    size::units::Arrays {
        model: size::units::MimModel {
            area_ff_um2: 1.5,
            edge_ff_um: 0.04,
            mismatch_pct_um: 1.0,
            overlap_ff_um2: 0.04,
        },
        count_tolerance: size::units::COUNT_TOLERANCE,
        arrays: vec![],
        reasons: vec![],
    }
}

fn runner(name: &str) -> Runner {
    Runner::new(&PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name), Some(2))
}

#[test]
fn hand_gain_is_within_3_db_of_the_bench_at_tt() {
    println!("sizing ota1 from the tt tables");
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    let sizing = size::ota::size("ota1", &spec.ota1, &tables()).unwrap();
    let predicted = sizing.predicted_gain_db["tt"];

    // run the signoff bench on the committed schematic at tt
    println!("running the ota_gain bench at tt");
    let bench = std::fs::read_to_string(root().join("benches/ota_gain.sp")).unwrap();
    let netlist = std::fs::read_to_string(root().join("netlists/ota1.spice")).unwrap();
    let (title, body) = bench.split_once('\n').unwrap();
    let deck = format!(
        "{title}\n.lib cornerMOShv.lib mos_tt\n.temp 27\n{netlist}\n{}",
        body.replace("{vdd}", "3.3").replace(
            "meas ac gain_db find gain_mag_db at=1",
            "meas ac gain_db find gain_mag_db at=1\nwrdata gain.txt gain_mag_db"
        )
    );
    let folder = runner("ota_bench")
        .run(&Job {
            name: "tt".into(),
            deck,
            outputs: vec!["gain.txt".into()],
        })
        .unwrap();
    let log = std::fs::read_to_string(folder.join("run.log")).unwrap();
    let line = log
        .lines()
        .find(|l| l.trim_start().starts_with("gain_db"))
        .expect("the bench printed gain_db");
    let simulated: f64 = line
        .split('=')
        .nth(1)
        .unwrap()
        .trim()
        .split_whitespace()
        .next()
        .unwrap()
        .parse()
        .unwrap();
    println!("hand {predicted:.2} dB, bench {simulated:.2} dB");
    assert!(
        (predicted - simulated).abs() <= 3.0,
        "hand {predicted:.2} dB against bench {simulated:.2} dB"
    );
}

#[test]
fn impossible_gain_fails_with_a_clear_message() {
    // ota2 runs on a 1.2 uA tail
    // the spec reader refuses 120 dB already, so the section is changed after it
    println!("sizing ota2 for 120 dB");
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    let ota = Ota {
        min_gain_db: 120.0,
        ..spec.ota2.clone()
    };
    let message = size::ota::size("ota2", &ota, &tables()).unwrap_err();
    println!("{message}");
    assert!(message.contains("below the 120.00 dB asked for"), "{message}");
}

#[test]
fn a_planted_11_percent_error_fails_the_op_agreement() {
    println!("ota1 at its quiescent point at tt");
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    let mut sizing = size::ota::size("ota1", &spec.ota1, &tables()).unwrap();
    let netlist = std::fs::read_to_string(root().join("netlists/ota1.spice")).unwrap();
    let tt = corners().into_iter().find(|c| c.name == "tt").unwrap();
    let folder = runner("ota_op")
        .run(&check::quiescent_job(&tt, &sizing, &spec.ota1, &netlist))
        .unwrap();
    let data = read_data(&folder.join("op.txt")).unwrap();

    // the clean prediction of M1 passes
    let prefix = "skold:miss:ota1_op_device";
    let clean = check::compare("tt", &sizing, &data).unwrap();
    let m1: Vec<_> = clean.iter().filter(|e| e.point == 1).collect();
    assert!(m1.iter().all(|e| e.passes()), "{m1:?}");

    // the same prediction 11 % high must fail
    sizing.predicted.get_mut("tt").unwrap().get_mut("M1").unwrap().gm *= 1.11;
    let planted = check::compare("tt", &sizing, &data).unwrap();
    let verdict = judge_listed(&planted, "", prefix);
    println!("{:?}", verdict.failures);
    assert!(
        verdict.failures.iter().any(|f| f.contains("point 1 misses")),
        "{:?}",
        verdict.failures
    );
}

#[test]
fn min_gain_is_judged_at_the_worst_corner_in_either_table_order() {
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    let mut loaded = tables();
    let gains = size::ota::size("ota1", &spec.ota1, &loaded)
        .unwrap()
        .predicted_gain_db;
    let (worst, gain) = gains
        .iter()
        .min_by(|a, b| a.1.total_cmp(b.1))
        .map(|(corner, gain)| (corner.clone(), *gain))
        .unwrap();
    println!("ota1 gains {gains:?}, worst {worst}");
    assert!(
        gains.values().filter(|g| **g == gain).count() == 1,
        "the worst corner is not unique"
    );

    for place in ["first", "last"] {
        let index = loaded.iter().position(|c| c.name == worst).unwrap();
        let moved = loaded.remove(index);
        if place == "first" {
            loaded.insert(0, moved);
        } else {
            loaded.push(moved);
        }
        println!("{worst} tables {place}");
        let at = |target: f64| Ota {
            min_gain_db: target,
            ..spec.ota1.clone()
        };
        size::ota::size("ota1", &at(gain - 0.1), &loaded).unwrap();
        let message = size::ota::size("ota1", &at(gain + 0.1), &loaded).unwrap_err();
        assert!(
            message.contains(&format!("{gain:.2} dB at {worst}, its worst corner")),
            "{message}"
        );
    }
}

#[test]
fn bias_ratio_that_is_not_whole_fails_before_any_table() {
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    for (ibn, ibp, expected) in [
        (0.97, 1.2, "ota1.tail_ua / ota1.ibn_ua = 6.185567"),
        (
            1.0,
            1.25,
            "ota1.alpha * ota1.tail_ua / 2 / ota1.ibp_ua = 1.800000",
        ),
    ] {
        println!("ibn_ua = {ibn}, ibp_ua = {ibp}");
        let ota = Ota {
            ibn_ua: ibn,
            ibp_ua: ibp,
            ..spec.ota1.clone()
        };
        let message = size::ota::size("ota1", &ota, &[]).unwrap_err();
        assert!(message.contains(expected), "{message}");
    }
}

/// Least gds/ID of every table length over the locked corners, read row by row.
fn least_gds_id_of_the_tables(kind: MosKind) -> BTreeMap<i64, f64> {
    let model = Process::Sg13g2Hv.device(kind).model;
    let mut least: BTreeMap<i64, f64> = BTreeMap::new();
    for corner in corners() {
        let path = root()
            .join("build/tables")
            .join(&corner.name)
            .join(format!("{model}.csv"));
        println!("reading {}", path.display());
        let file = std::fs::File::open(&path).expect("build/tables is missing: run make tables first");
        let mut lines = BufReader::new(file).lines();
        let header = lines.next().unwrap().unwrap();
        let column = |name: &str| header.split(',').position(|c| c == name).unwrap();
        let (l_column, gds_column) = (column("l_um"), column("gds_id"));
        for (number, line) in lines.enumerate() {
            let line = line.unwrap();
            let values: Vec<&str> = line.split(',').collect();
            let value = |index: usize| -> f64 {
                let value: f64 = values[index].parse().unwrap_or(f64::NAN);
                assert!(
                    value.is_finite(),
                    "{} line {}: '{line}'",
                    path.display(),
                    number + 2
                );
                value
            };
            let l = (value(l_column) * 1000.0).round() as i64;
            let gds_id = value(gds_column);
            let entry = least.entry(l).or_insert(f64::INFINITY);
            *entry = entry.min(gds_id);
        }
    }
    least
}

#[test]
fn least_gds_id_of_the_pdk_matches_the_tables() {
    for kind in [MosKind::N, MosKind::P] {
        let stored = Process::Sg13g2Hv.least_gds_id(kind);
        let lengths: Vec<i64> = stored.iter().map(|(l, _)| *l).collect();
        assert_eq!(
            lengths,
            skold::tables::lengths(kind).to_vec(),
            "{} lengths",
            kind.name()
        );

        let found = least_gds_id_of_the_tables(kind);
        assert_eq!(
            found.keys().copied().collect::<Vec<_>>(),
            lengths,
            "lengths of the tables"
        );
        for (l, figure) in stored {
            let least = found[l];
            println!(
                "{} L {l} nm: least gds/ID {least:.6e}, stored {figure:.3e}",
                kind.name()
            );
            assert!(
                least >= *figure,
                "a row at L {l} nm lies below the stored {figure:.3e}: {least:.6e}"
            );
            assert!(
                *figure >= 0.99 * least,
                "the stored {figure:.3e} is not reached within 1 %: {least:.6e}"
            );
        }
    }
}

#[test]
fn gain_bound_lies_above_every_sized_gain() {
    let loaded = tables();

    // a fixed-seed draw of OTA sections over the tables' range; many do not size, and are counted
    let mut seed: u64 = 20261222;
    let mut draw = move || {
        seed = seed
            .wrapping_mul(6364136223846793005)
            .wrapping_add(1442695040888963407);
        (seed >> 11) as f64 / (1u64 << 53) as f64
    };
    let lengths: [f64; 11] = [0.45, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0];
    let (mut sized, mut tried, mut least_margin) = (0, 0, f64::INFINITY);
    while sized < 40 && tried < 4000 {
        tried += 1;
        let mut role = |gm_id: f64, spread: f64, shortest: f64| Role {
            gm_id: gm_id + draw() * spread,
            l_um: lengths[(draw() * lengths.len() as f64) as usize].max(shortest),
        };
        let (input, mirror, source) = (role(10.0, 12.0, 0.45), role(8.0, 10.0, 0.4), role(6.0, 8.0, 0.4));
        let (sink, tail) = (role(8.0, 10.0, 0.45), role(6.0, 6.0, 0.45));
        let alpha = [0.5, 0.6, 0.75, 0.8, 0.9][(draw() * 5.0) as usize];
        let ibp_ua = 0.6 + (draw() * 10.0).floor() * 0.1;
        let tail_ua = (1.0 + (draw() * 3.0).floor()) * ibp_ua * 2.0 / alpha;
        let ota = Ota {
            tail_ua,
            alpha,
            mirror_ratio: 1 + (draw() * 2.0) as u32,
            ibn_ua: tail_ua / (tail_ua / (0.5 + draw() * 2.0)).round().max(1.0),
            ibp_ua,
            vcm: 1.0 + draw(),
            min_gain_db: 0.0,
            input,
            mirror,
            source,
            sink,
            tail,
        };
        let Ok(sizing) = size::ota::size("ota1", &ota, &loaded) else {
            continue;
        };
        sized += 1;
        let bound = gain_bound_db(Process::Sg13g2Hv, &ota).unwrap();
        let tt = sizing.predicted_gain_db["tt"];
        least_margin = least_margin.min(bound - tt);
        assert!(
            tt < bound,
            "tt gain {tt:.2} dB above the bound {bound:.2} dB of {ota:?}"
        );
    }
    println!("{sized} of {tried} drawn OTAs sized, least margin under the bound {least_margin:.1} dB");
    assert_eq!(sized, 40, "too few drawn OTAs sized");
}

fn device(name: &str) -> Device {
    Device {
        name: name.into(),
        kind: MosKind::N,
        w_um: 4.0,
        l_um: 2.0,
        fingers: 2,
        current_ua: 3.0,
        gm_id: 15.0,
        reason: "test".into(),
    }
}

/// A one-device sizing predicted at tt, and a matching .op result.
fn one_device() -> (Sizing, Data) {
    let small = Small {
        gm: 45e-6,
        gds: 0.2e-6,
        cgg: 20e-15,
    };
    let predicted = BTreeMap::from([("tt".to_string(), BTreeMap::from([("M1".to_string(), small)]))]);
    let sizing = Sizing {
        cell: "ota1".into(),
        devices: vec![device("M1")],
        supply_ua: 6.0,
        predicted_gain_db: BTreeMap::from([("tt".to_string(), 60.0)]),
        predicted,
        reasons: vec![],
    };
    let names = ["gm", "gds", "cgg", "cgsol", "cgdol"].map(|p| probe("xdut.xm1", MosKind::N, p));
    let data = Data {
        names: names.to_vec(),
        rows: vec![vec![46e-6, 0.21e-6, 18e-15, 1e-15, 1e-15]],
    };
    (sizing, data)
}

#[test]
fn compare_fails_on_a_missing_corner_device_or_column() {
    let (sizing, data) = one_device();
    println!("every figure present");
    let errors = check::compare("tt", &sizing, &data).unwrap();
    assert_eq!(errors.len(), 3);
    assert!(errors.iter().all(|e| e.passes()), "{errors:?}");

    println!("a corner without a prediction");
    let message = check::compare("ss_hot", &sizing, &data).unwrap_err();
    assert!(message.contains("no prediction at ss_hot"), "{message}");

    println!("a device without a prediction");
    let mut missing = sizing.clone();
    missing.devices.push(device("M2"));
    let message = check::compare("tt", &missing, &data).unwrap_err();
    assert!(message.contains("no prediction of M2"), "{message}");

    println!("an .op result without the gds column");
    let mut short = data.clone();
    let index = short.names.iter().position(|n| n.ends_with("[gds]")).unwrap();
    short.names.remove(index);
    short.rows[0].remove(index);
    let message = check::compare("tt", &sizing, &short).unwrap_err();
    assert!(message.contains("no column"), "{message}");
}

fn error(corner: &str, point: usize, measured: f64) -> Error {
    Error {
        corner: corner.into(),
        point,
        parameter: "gds",
        predicted: 1.0,
        measured,
    }
}

#[test]
fn pending_rows_are_judged_once_over_every_cell() {
    let ota1 = vec![error("tt", 1, 1.0), error("tt", 2, 1.0)];
    let ota2 = vec![error("tt", 1, 1.0), error("tt", 5, 1.2)];
    let listed = "skold:miss:ota2_op_device5   gds 17 % off\n";

    println!("the listed miss of ota2");
    let verdict = check::judge(&[("ota1", &ota1), ("ota2", &ota2)], listed);
    assert!(verdict.failures.is_empty(), "{:?}", verdict.failures);

    println!("a row of a cell that is not in the run");
    let verdict = check::judge(&[("ota1", &ota1)], listed);
    assert_eq!(verdict.failures.len(), 1, "{:?}", verdict.failures);
    assert!(verdict.failures[0].contains("names ota2, which is not in this run"));
    let stale = "skold:miss:ota3_op_device1   left over\n";
    let verdict = check::judge(&[("ota1", &ota1), ("ota2", &ota2)], &format!("{listed}{stale}"));
    assert!(
        verdict.failures.iter().any(|f| f.contains("names ota3")),
        "{:?}",
        verdict.failures
    );

    println!("an unlisted miss, and a listed device that passes");
    let verdict = check::judge(&[("ota1", &ota1), ("ota2", &ota2)], "");
    assert!(verdict
        .failures
        .iter()
        .any(|f| f.starts_with("ota2 point 5 misses")));
    let passing = vec![error("tt", 1, 1.0), error("tt", 5, 1.0)];
    let verdict = check::judge(&[("ota1", &ota1), ("ota2", &passing)], listed);
    assert!(verdict.failures.iter().any(|f| f.contains("no longer misses")));

    println!("nothing compared");
    assert!(!check::judge(&[], "").failures.is_empty());
    assert!(!check::judge(&[("ota1", &ota1), ("ota2", &[])], "")
        .failures
        .is_empty());
}

/// Run check-ota on a sizing file with ngspice out of reach, so that any run would fail
/// with another message; returns the exit code and the error output.
fn check_ota(name: &str, sizing: &str, pending: &str) -> (i32, String, PathBuf) {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
        .join("check_ota")
        .join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let (sizing_path, pending_path, report) = (
        folder.join("sizing.json"),
        folder.join("pending"),
        folder.join("ota-op.md"),
    );
    std::fs::write(&sizing_path, sizing).unwrap();
    std::fs::write(&pending_path, pending).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_skold"))
        .args(["check-ota", "--jobs", "1", "--netlists"])
        .arg(root().join("netlists"))
        .arg("--sizing")
        .arg(&sizing_path)
        .arg("--pending")
        .arg(&pending_path)
        .arg("--report")
        .arg(&report)
        .env("NGSPICE", folder.join("no-ngspice"))
        .current_dir(&folder)
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    (output.status.code().unwrap_or(-1), stderr, report)
}

#[test]
fn check_ota_refuses_an_empty_partial_or_foreign_sizing_before_any_run() {
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    let switch_tables = size::switches::Tables::load(&root().join("build/tables")).unwrap();
    let whole = size::size(&spec, &tables(), &switch_tables, &runner("whole_sizing")).unwrap();
    let text = |file: &SizingFile| serde_json::to_string(file).unwrap();
    let with_otas = |otas: Vec<Sizing>| SizingFile {
        otas,
        ..whole.clone()
    };
    let mut no_corner = whole.clone();
    no_corner.otas[0].predicted.remove("ff_cold");
    let mut no_device = whole.clone();
    no_device.otas[1].devices.retain(|d| d.name != "M8");
    let foreign = SizingFile {
        spec_digest: "0123456789abcdef".into(),
        ..whole.clone()
    };
    let pending = "skold:miss:ota2_op_device5   listed\n";

    let cases: Vec<(&str, String, String, &str)> = vec![
        ("bare", "[]\n".into(), pending.into(), "holds no spec digest"),
        (
            "empty",
            text(&with_otas(vec![])),
            pending.into(),
            "ota1 is missing",
        ),
        (
            "only_ota1",
            text(&with_otas(vec![whole.otas[0].clone()])),
            pending.into(),
            "ota2 is missing",
        ),
        (
            "foreign",
            text(&foreign),
            pending.into(),
            "was sized from another spec",
        ),
        (
            "no_corner",
            text(&no_corner),
            pending.into(),
            "ota1: no prediction at ff_cold",
        ),
        (
            "no_device",
            text(&no_device),
            pending.into(),
            "ota2 holds devices",
        ),
        (
            "stale_row",
            text(&whole),
            format!("{pending}skold:miss:ota3_op_device2   left over\n"),
            "names ota3, which is not in this run",
        ),
    ];
    for (name, sizing, pending, expected) in cases {
        println!("check-ota on the {name} sizing");
        let (code, stderr, report) = check_ota(name, &sizing, &pending);
        assert_ne!(code, 0, "{name} passed");
        assert_eq!(stderr.lines().count(), 1, "{name}: {stderr}");
        assert!(stderr.contains(expected), "{name}: {stderr}");
        assert!(!report.exists(), "{name}: a report was written");
    }
}

#[test]
fn sizing_file_names_every_ota_once() {
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    let (ota1, _) = one_device();
    let twice = SizingFile {
        spec_digest: spec.digest(),
        otas: vec![ota1.clone(), ota1.clone()],
        caps: some_caps(),
        switches: Default::default(),
        mim: no_arrays(),
        bias: Default::default(),
        clkgen: Default::default(),
        edrv: Default::default(),
        cmp: Default::default(),
        vcm: Default::default(),
    };
    let message = twice.for_spec(&spec, "twice.json", "specs/cdc.toml").unwrap_err();
    assert!(message.contains("ota1 is sized twice"), "{message}");
    let mut other = ota1;
    other.cell = "ota3".into();
    let stray = SizingFile {
        spec_digest: spec.digest(),
        otas: vec![other],
        caps: some_caps(),
        switches: Default::default(),
        mim: no_arrays(),
        bias: Default::default(),
        clkgen: Default::default(),
        edrv: Default::default(),
        cmp: Default::default(),
        vcm: Default::default(),
    };
    let message = stray.for_spec(&spec, "stray.json", "specs/cdc.toml").unwrap_err();
    assert!(message.contains("ota3 is not an OTA of the spec"), "{message}");
}

#[test]
fn sizing_predicts_at_the_spec_corners() {
    let text = DEFAULT.replace(
        "corners = [\"tt\", \"ss_hot\", \"ff_cold\"]",
        "corners = [\"ff_cold\", \"tt\"]",
    );
    let spec = parse(&text, "case").unwrap();
    let loaded = size::load_tables(&root().join("build/tables"), &spec.run_corners()).unwrap();
    let names: Vec<&str> = loaded.iter().map(|c| c.name.as_str()).collect();
    assert_eq!(names, ["ff_cold", "tt"]);

    // switches are sized at ss_hot, which this spec leaves out, so the OTAs and capacitors stand alone
    let otas = size::size_otas(&spec, &loaded).unwrap();
    let ranges = size::ranges(&runner("two_corners"), &spec, &otas).unwrap();
    let caps = size::caps::size(&spec, &ranges).unwrap();
    let model = size::units::read_model(&size::units::kit_folder(spec.process)).unwrap();
    let sized = SizingFile {
        spec_digest: spec.digest(),
        mim: size::units::size(&spec.process.rules(), &model, &caps).unwrap(),
        caps,
        otas,
        switches: Default::default(),
        bias: Default::default(),
        clkgen: Default::default(),
        edrv: Default::default(),
        cmp: Default::default(),
        vcm: Default::default(),
    };
    let switch_tables = size::switches::Tables::load(&root().join("build/tables")).unwrap();
    let refused = size::size(&spec, &loaded, &switch_tables, &runner("two_corners")).unwrap_err();
    assert!(refused.contains("the spec's corners must hold ss_hot"), "{refused}");
    for sizing in &sized.otas {
        println!("{}: gains {:?}", sizing.cell, sizing.predicted_gain_db);
        assert_eq!(sizing.predicted.keys().collect::<Vec<_>>(), ["ff_cold", "tt"]);
    }
    sized.clone().for_spec(&spec, "sizing", "case").unwrap();

    // the default spec asks for ss_hot too, and refuses this sizing
    let default = parse(DEFAULT, "specs/cdc.toml").unwrap();
    assert!(sized.for_spec(&default, "sizing", "specs/cdc.toml").is_err());
}
