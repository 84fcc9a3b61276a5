// OTA sizing against its bench and its checks

use skold::sim::{read_data, Job, Runner};
use skold::size::{self, check};
use skold::spec::{corners, parse, DEFAULT};
use skold::tables::op::judge_listed;
use std::path::PathBuf;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn tables() -> Vec<size::ota::CornerTables> {
    size::load_tables(&root().join("build/tables")).expect("build/tables is missing: run make tables first")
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
    println!("sizing ota2 for 120 dB");
    let (first, rest) = DEFAULT.split_once("[ota2]").unwrap();
    let text = format!(
        "{first}[ota2]{}",
        rest.replacen("min_gain_db = 50.0", "min_gain_db = 120.0", 1)
    );
    let spec = parse(&text, "case").unwrap();
    let message = size::ota::size("ota2", &spec.ota2, &tables()).unwrap_err();
    println!("{message}");
    assert!(message.contains("below the 120.0 dB asked for"), "{message}");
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
