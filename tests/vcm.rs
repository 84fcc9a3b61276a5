// vcm sizing and cell

use skold::layout;
use skold::size;
use skold::size::vcm::{self, Level};
use skold::spec::{parse, Vcm, DEFAULT};
use std::path::PathBuf;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn edited(old: &str, new: &str) -> String {
    assert!(DEFAULT.contains(old), "the default spec has no {old}");
    DEFAULT.replace(old, new)
}

fn tables() -> Vec<size::ota::CornerTables> {
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    size::load_tables(&root().join("build/tables"), &spec.run_corners())
        .expect("build/tables is missing: run make tables first")
}

fn level(corner: &str, v: f64, low: f64, high: f64) -> Level {
    Level {
        corner: corner.into(),
        temp: 27.0,
        v,
        low,
        high,
    }
}

#[test]
fn spec_refuses_each_vcm_value_just_past_its_limit() {
    println!("vcm: values just past each limit of the [vcm] section");
    let cases = [
        ("w_um = 1.0\nl_um = 8.0", "w_um = 0.295\nl_um = 8.0", "outside the kit's"),
        ("w_um = 1.0\nl_um = 8.0", "w_um = 1.0\nl_um = 0.445", "outside the kit's"),
        ("w_um = 1.0\nl_um = 8.0", "w_um = 1.0\nl_um = 8.002", "not on the 5 nm grid"),
        (
            "reset_limit = [[-40.0, 1.68], [85.0, 1.49]]",
            "reset_limit = [[85.0, 1.68], [85.0, 1.49]]",
            "needs two rising temperatures",
        ),
        (
            "kick_limit = [[-40.0, 1.796], [85.0, 1.721]]",
            "kick_limit = [[-40.0, 1.796], [85.0, 1.489]]",
            "no lower than it",
        ),
        ("vcmx_noise_share = 0.25", "vcmx_noise_share = 1.01", "must lie above 0 and at most 1"),
        ("vcmx_noise_share = 0.25", "vcmx_noise_share = 0.0", "must lie above 0 and at most 1"),
        ("vcmx_noise_share = 0.25", "vcmx_noise_share = \"a quarter\"", "invalid type"),
    ];
    for (old, new, message) in cases {
        let error = parse(&edited(old, new), "case").unwrap_err();
        println!("  {new}: {error}");
        assert!(error.contains(message), "{new}: {error}");
    }

    // the limits themselves pass
    let edge = edited("vcmx_noise_share = 0.25", "vcmx_noise_share = 1.0");
    assert!(parse(&edge, "edge").is_ok());
    let equal = edited(
        "kick_limit = [[-40.0, 1.796], [85.0, 1.721]]",
        "kick_limit = [[-40.0, 1.68], [85.0, 1.49]]",
    );
    assert!(parse(&equal, "equal").is_ok());
}

#[test]
fn spec_without_a_vcm_section_takes_the_default() {
    let start = DEFAULT.find("[vcm]").unwrap();
    let spec = parse(&DEFAULT[..start], "no vcm").unwrap();
    assert_eq!(spec.vcm, Vcm::default());
    assert_eq!(parse(DEFAULT, "default").unwrap().vcm, Vcm::default());
}

#[test]
fn limit_is_read_straight_between_its_temperatures_and_held_beyond() {
    let table = [[-40.0, 1.68], [85.0, 1.49]];
    assert_eq!(Vcm::limit_at(&table, -40.0), 1.68);
    assert_eq!(Vcm::limit_at(&table, 85.0), 1.49);
    assert!((Vcm::limit_at(&table, 27.0) - (1.68 - 0.19 * 67.0 / 125.0)).abs() < 1e-12);
    assert_eq!(Vcm::limit_at(&table, -55.0), 1.68);
    assert_eq!(Vcm::limit_at(&table, 125.0), 1.49);
}

#[test]
fn margin_takes_the_nearer_edge_in_both_orders() {
    assert!((level("a", 1.25, 1.2, 1.49).margin() - 0.05).abs() < 1e-12);
    assert!((level("a", 1.45, 1.2, 1.49).margin() - 0.04).abs() < 1e-12);
    assert!(level("a", 1.50, 1.2, 1.49).margin() < 0.0);
    assert!(level("a", 1.19, 1.2, 1.49).margin() < 0.0);
}

#[test]
fn kick_and_bypass_against_the_hand_calculation() {
    // VDD C0 (1 + FS) at 3.6 V, 1 pF and x = 0.5 is the 5.4 pC of the architecture
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    assert!((vcm::kick_pc(&spec, 3.6) - 5.4).abs() < 1e-12);

    // 4.5 pC over 0.3 V is 15 pF, of which DMID holds 8.74 pF
    let pf = vcm::vcmr_bypass_pf(4.5, 1.421, 1.721, 8.74).unwrap();
    assert!((pf - 6.26).abs() < 1e-9, "{pf}");

    // a level at the limit, or past it, leaves no room
    assert!(vcm::vcmr_bypass_pf(4.5, 1.721, 1.721, 8.74).unwrap_err().contains("no room"));
    assert!(vcm::vcmr_bypass_pf(4.5, 1.8, 1.721, 8.74).is_err());
    assert!(vcm::vcmr_bypass_pf(4.5, f64::NAN, 1.721, 8.74).is_err());

    // a small kick that DMID alone absorbs needs no bypass
    assert_eq!(vcm::vcmr_bypass_pf(0.1, 1.421, 1.721, 8.74).unwrap(), 0.0);

    // C_eff = 4.74 * 4 / 8.74 = 2.169 pF, so 2 * 4.706 / (0.25 * 8.74) = 4.307 pF
    let vcmx = vcm::vcmx_bypass_pf(4.74, 8.74, 0.25);
    assert!((vcmx - 2.0 * (4.74f64 * 4.0 / 8.74).powi(2) / (0.25 * 8.74)).abs() < 1e-12);
    assert!((vcmx - 4.307).abs() < 0.001, "{vcmx}");
}

#[test]
fn vcmr_stack_takes_the_count_of_greatest_least_margin() {
    println!("vcm: VCMR stack from the tables");
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    let tables = tables();
    let stack = vcm::size_vcmr(&spec, &tables).unwrap();
    println!("  {}", stack.reason);
    assert_eq!(stack.levels.len(), spec.corners.len());
    let least = |levels: &[Level]| levels.iter().map(Level::margin).fold(f64::INFINITY, f64::min);
    let margin = least(&stack.levels);
    assert!(margin > 0.0);

    // each neighbouring count keeps less
    for devices in [stack.devices - 1, stack.devices + 1] {
        let levels: Vec<f64> = tables
            .iter()
            .map(|t| vcm::level(&t.nmos, spec.bias.ivr_ua * 1e-6, 1.0, 8.0, devices).unwrap())
            .collect();
        let theirs: Vec<Level> = stack
            .levels
            .iter()
            .zip(levels)
            .map(|(l, v)| level(&l.corner, v, l.low, l.high))
            .collect();
        println!("  {devices} fingers keep {:.1} mV", 1000.0 * least(&theirs));
        assert!(least(&theirs) <= margin);
    }

    // a level rises with the count and falls with the current
    let tt = &tables.iter().find(|t| t.name == "tt").unwrap().nmos;
    let base = vcm::level(tt, 0.25e-6, 1.0, 8.0, 12).unwrap();
    assert!(vcm::level(tt, 0.25e-6, 1.0, 8.0, 13).unwrap() > base);
    assert!(vcm::level(tt, 0.2e-6, 1.0, 8.0, 12).unwrap() < base);
}

#[test]
fn vcmr_window_that_no_count_meets_is_refused() {
    let narrow = edited("vcmr = [1.2, 1.75]", "vcmr = [1.45, 1.75]");
    let spec = parse(&narrow, "narrow").unwrap();
    let error = vcm::size_vcmr(&spec, &tables()).unwrap_err();
    println!("vcm: {error}");
    assert!(error.contains("keeps the window at every corner"));
}

#[test]
fn vcmx_stack_lies_nearest_the_ota_common_mode_at_tt() {
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    let tables = tables();
    let stack = vcm::size_vcmx(&spec, &tables).unwrap();
    let tt = stack.levels.iter().find(|l| l.corner == "tt").unwrap();
    let table = &tables.iter().find(|t| t.name == "tt").unwrap().nmos;
    let error = (tt.v - spec.ota1.vcm).abs();
    for devices in [stack.devices - 1, stack.devices + 1] {
        let other = vcm::level(table, spec.bias.ivx_ua * 1e-6, 1.0, 8.0, devices).unwrap();
        assert!((other - spec.ota1.vcm).abs() >= error);
    }
}

#[test]
fn cell_draws_each_stack_as_one_diode_down_to_vss() {
    let text = std::fs::read_to_string(root().join("build/sizing.json")).expect("run make size first");
    let sizing = size::parse(&text, "build/sizing.json").unwrap();
    let plan = layout::vcm::plan(&sizing.vcm).unwrap();
    let circuit = plan.circuit();
    for (stack, prefix) in [(&sizing.vcm.vcmr, "MR"), (&sizing.vcm.vcmx, "MX")] {
        let devices: Vec<_> = circuit.devices.iter().filter(|m| m.name.starts_with(prefix)).collect();
        assert_eq!(devices.len() as u32, stack.devices);
        assert!(devices.iter().all(|m| m.gate == stack.port && m.bulk == "VSS"));
        assert_eq!(devices[0].drain, stack.port);
        assert_eq!(devices.last().unwrap().source, "VSS");
        for pair in devices.windows(2) {
            assert_eq!(pair[0].source, pair[1].drain);
        }
    }

    // a stack without a device is refused
    let mut empty = sizing.vcm.clone();
    empty.vcmr.devices = 0;
    assert!(layout::vcm::plan(&empty).unwrap_err().contains("no device"));
}

#[test]
fn sizing_without_its_vcm_part_is_refused() {
    let text = std::fs::read_to_string(root().join("build/sizing.json")).expect("run make size first");
    let mut value: serde_json::Value = serde_json::from_str(&text).unwrap();
    value.as_object_mut().unwrap().remove("vcm");
    let error = size::parse(&value.to_string(), "no vcm").unwrap_err();
    assert!(error.contains("missing field `vcm`"), "{error}");
}
