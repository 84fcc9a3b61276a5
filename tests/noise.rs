// Noise budget from the tables and the sizing

use skold::size::noise::{self, on_resistance};
use skold::size::{self, SizingFile};
use skold::spec::{parse, Size, DEFAULT};
use skold::tables::lookup::Table;
use std::path::PathBuf;
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn sized() -> (skold::spec::Spec, SizingFile, Vec<size::ota::CornerTables>) {
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    let tables = size::load_tables(&root().join("build/tables"), &spec.run_corners())
        .expect("build/tables is missing: run make tables first");
    let text = std::fs::read_to_string(root().join("build/sizing.json"))
        .expect("build/sizing.json is missing: run make size first");
    let sizing = size::parse(&text, "build/sizing.json").unwrap();
    assert_eq!(sizing.spec_digest, spec.digest(), "build/sizing.json is stale: run make size");
    (spec, sizing, tables)
}

#[test]
fn on_resistance_matches_a_hand_reading_of_the_table() {
    // the tt row of a 1 um by 0.45 um nmos at VSB 1.2 V, VDS 0.05 V and VGS 2.1 V
    let path = root().join("build/tables/tt/sg13_hv_nmos.csv");
    let text = std::fs::read_to_string(&path).expect("build/tables is missing: run make tables first");
    let current = text
        .lines()
        .find(|line| line.starts_with("1,0.45,1.2,0.05,2.100,"))
        .and_then(|line| line.split(',').nth(5))
        .and_then(|value| value.parse::<f64>().ok())
        .expect("the table has the row");
    let hand = 0.05 / current;
    println!("hand reading {hand:.1} ohm");

    let table = Table::load(&path).unwrap();
    let size = Size { w: 1000, l: 450, fingers: 1 };
    let read = on_resistance(&table, &size, 2.1, 1.2).unwrap();
    assert!((read / hand - 1.0).abs() < 0.002, "{read} against {hand}");

    // twice the width halves it, and a VGS the table cannot reach fails
    let wide = on_resistance(&table, &Size { w: 2000, l: 450, fingers: 2 }, 2.1, 1.2).unwrap();
    assert!((wide / read - 0.5).abs() < 0.01, "{wide} against {read}");
    assert!(on_resistance(&table, &size, 9.0, 1.2).is_err());
}

#[test]
fn budget_of_the_default_spec_covers_every_corner() {
    println!("noise budget of the default spec");
    let (spec, sizing, tables) = sized();
    let budget = noise::budget(&spec, &sizing, &tables).unwrap();
    let names: Vec<&str> = budget.corners.iter().map(|c| c.inputs.corner.as_str()).collect();
    assert_eq!(names, spec.corners.iter().map(String::as_str).collect::<Vec<_>>());
    for corner in &budget.corners {
        let sum: f64 = corner.terms.iter().map(|t| t.x2).sum();
        assert!((sum / corner.total_x2 - 1.0).abs() < 1e-12);
        assert!(corner.terms.iter().all(|t| t.x2 > 0.0 && t.share.is_finite()));
        assert!(corner.dr_db > 80.0 && corner.dr_db < 100.0, "{}", corner.dr_db);

        // the phase-B sample lies within a decade of kT/C of the loop's load
        let kt = noise::BOLTZMANN * (corner.inputs.temp_c + 273.15);
        let pf = |name: &str| sizing.caps.pf(name).unwrap();
        let rest = pf("c_cds") * (1.0 - skold::size::caps::cds_share(&spec, pf("c_cds")));
        let load = pf("c_s2") + pf("c_int1") * rest / (pf("c_int1") + rest);
        let ratio = corner.phase_b_v2 / (kt / (load * 1e-12));
        assert!(ratio > 0.5 && ratio < 20.0, "{ratio}");
    }
    let worst = noise::worst(&budget.corners).unwrap();
    assert_eq!(worst.inputs.corner, budget.worst_corner);

    // a sum C of some tenths of a pF meets the row
    let least = budget.least_sum_c_pf.expect("some sum C meets the row");
    assert!(least > 0.05 && least < 2.0, "{least}");
}

#[test]
fn budget_refuses_another_spec_and_a_missing_capacitor() {
    let (spec, sizing, tables) = sized();
    let mut other = sizing.clone();
    other.spec_digest = "0000000000000000".into();
    assert!(noise::budget(&spec, &other, &tables).unwrap_err().contains("another spec"));

    let mut lacking = sizing.clone();
    lacking.caps.capacitors.retain(|c| c.name != "c_cds");
    assert!(noise::budget(&spec, &lacking, &tables).unwrap_err().contains("c_cds"));

    let mut negative = sizing.clone();
    negative.caps.capacitors.iter_mut().for_each(|c| c.pf = -c.pf);
    assert!(noise::budget(&spec, &negative, &tables).is_err());

    let mut no_ota = sizing;
    no_ota.otas.retain(|o| o.cell != "ota1");
    assert!(noise::budget(&spec, &no_ota, &tables).unwrap_err().contains("ota1"));
    assert!(noise::budget(&spec, &no_ota, &[]).is_err());
}

#[test]
fn noise_command_fails_on_a_missing_or_garbled_sizing_and_writes_nothing() {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("noise_command");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let garbled = folder.join("garbled.json");
    std::fs::write(&garbled, "{\"spec_digest\": ").unwrap();
    for sizing in [folder.join("absent.json"), garbled] {
        let out = folder.join("noise.json");
        let output = Command::new(env!("CARGO_BIN_EXE_skold"))
            .args(["noise", "--sizing"])
            .arg(&sizing)
            .arg("--out")
            .arg(&out)
            .arg("--report")
            .arg(folder.join("noise.md"))
            .arg("--parameters")
            .arg(folder.join("network.spice"))
            .current_dir(root())
            .output()
            .unwrap();
        assert_ne!(output.status.code(), Some(0));
        assert!(String::from_utf8_lossy(&output.stderr).contains("skold: error:"));
        assert!(!out.exists() && !folder.join("noise.md").exists());
    }
}
