// Spec parsing and bad input

use skold::spec::{parse, DEFAULT};
use std::path::PathBuf;
use std::process::Command;

fn case(name: &str) -> String {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases")
        .join(name);
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

fn with(old: &str, new: &str) -> String {
    assert!(DEFAULT.contains(old), "the default spec has no {old}");
    DEFAULT.replace(old, new)
}

fn rejects(text: &str, expected: &str) {
    match parse(text, "case") {
        Ok(_) => panic!("accepted a spec that should fail with '{expected}'"),
        Err(message) => assert!(
            message.contains(expected),
            "'{message}' does not say '{expected}'"
        ),
    }
}

#[test]
fn default_spec_is_good() {
    println!("checking the default spec");
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    assert_eq!(spec.corners, ["tt", "ss_hot", "ff_cold"]);
}

#[test]
fn bad_specs_fail_with_one_clear_message() {
    let cases = [
        ("unknown_key.toml", "unknown field `colour`"),
        (
            "negative_width.toml",
            "tswitch.series.w_um = -0.6: must be positive",
        ),
        ("zero_length.toml", "tswitch.pullup.l_um = 0: must be positive"),
        (
            "unlocked_corner.toml",
            "corner \"ss_cold\" is not in the locked limits",
        ),
        ("nokit.toml", "process = \"nokit\": unknown process"),
        ("garbled.toml", "case line 8"),
    ];
    for (name, expected) in cases {
        println!("case {name}");
        rejects(&case(name), expected);
    }
}

#[test]
fn widths_at_the_kit_minimum_pass_and_5_nm_below_fail() {
    // the pull-up has no dummy, so its own width meets the kit's 0.30 um
    parse(&with("pullup = { w_um = 0.3,", "pullup = { w_um = 0.30,"), "case").unwrap();
    rejects(
        &with("pullup = { w_um = 0.3,", "pullup = { w_um = 0.295,"),
        "finger width 0.295 um",
    );

    // a switch with a half-size dummy needs twice the minimum
    parse(&with("series = { w_um = 0.6,", "series = { w_um = 0.60,"), "case").unwrap();
    rejects(
        &with("series = { w_um = 0.6,", "series = { w_um = 0.59,"),
        "tswitch.series (its half-size dummy): finger width 0.295 um",
    );

    // the kit's largest finger
    parse(&with("pullup = { w_um = 0.3,", "pullup = { w_um = 10.0,"), "case").unwrap();
    rejects(
        &with("pullup = { w_um = 0.3,", "pullup = { w_um = 10.005,"),
        "finger width 10.005 um",
    );
    parse(
        &with("pullup = { w_um = 0.3,", "pullup = { w_um = 30.0, fingers = 3,"),
        "case",
    )
    .unwrap();
    rejects(
        &with("pullup = { w_um = 0.3,", "pullup = { w_um = 30.015, fingers = 3,"),
        "finger width 10.005 um",
    );
}

#[test]
fn lengths_at_the_kit_minimum_pass_and_5_nm_below_fail() {
    parse(
        &with(
            "series = { w_um = 0.6, l_um = 0.45 }",
            "series = { w_um = 0.6, l_um = 0.450 }",
        ),
        "case",
    )
    .unwrap();
    rejects(
        &with(
            "series = { w_um = 0.6, l_um = 0.45 }",
            "series = { w_um = 0.6, l_um = 0.445 }",
        ),
        "tswitch.series: length 0.445 um",
    );
    parse(
        &with(
            "pmos = { w_um = 2.0, l_um = 0.40, fingers = 2 }",
            "pmos = { w_um = 2.0, l_um = 0.4, fingers = 2 }",
        ),
        "case",
    )
    .unwrap();
    rejects(
        &with(
            "pmos = { w_um = 2.0, l_um = 0.40, fingers = 2 }",
            "pmos = { w_um = 2.0, l_um = 0.395, fingers = 2 }",
        ),
        "tgate.pmos: length 0.395 um",
    );
}

#[test]
fn passives_at_their_rule_limits_pass_and_5_nm_below_fail() {
    let unit = "unit = { w_um = 5.0, l_um = 5.0 }";
    parse(&with(unit, "unit = { w_um = 1.64, l_um = 5.0 }"), "case").unwrap();
    rejects(
        &with(unit, "unit = { w_um = 1.635, l_um = 5.0 }"),
        "below the least plate",
    );
    parse(&with(unit, "unit = { w_um = 5.0, l_um = 1.64 }"), "case").unwrap();
    rejects(
        &with(unit, "unit = { w_um = 5.0, l_um = 1.635 }"),
        "below the least plate",
    );

    parse(
        &with("w_um = 0.5\nl_um = 20.0", "w_um = 0.50\nl_um = 0.5"),
        "case",
    )
    .unwrap();
    rejects(
        &with("w_um = 0.5\nl_um = 20.0", "w_um = 0.495\nl_um = 20.0"),
        "below Rppd.a",
    );
    rejects(
        &with("w_um = 0.5\nl_um = 20.0", "w_um = 0.5\nl_um = 0.495"),
        "below Rppd.a",
    );
    rejects(&with("segments = 4", "segments = 0"), "rbias.segments = 0");
}

#[test]
fn sizes_off_the_grid_fail() {
    rejects(
        &with("nmos = { w_um = 1.0,", "nmos = { w_um = 1.002,"),
        "not on the 5 nm grid",
    );
    rejects(
        &with("nmos = { w_um = 1.0,", "nmos = { w_um = 1.0, fingers = 3,"),
        "does not split into 3 fingers",
    );
}

fn skold(args: &[&str]) -> (i32, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_skold"))
        .args(args)
        .output()
        .unwrap();
    (
        output.status.code().unwrap_or(-1),
        String::from_utf8_lossy(&output.stderr).to_string(),
    )
}

#[test]
fn bad_input_exits_non_zero_and_writes_nothing() {
    let root = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("bad_input");
    let _ = std::fs::remove_dir_all(&root);
    let cases = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases");
    let missing = cases.join("no_such_spec.toml");
    let mut specs: Vec<PathBuf> = [
        "unknown_key",
        "negative_width",
        "zero_length",
        "unlocked_corner",
        "nokit",
        "garbled",
    ]
    .iter()
    .map(|name| cases.join(format!("{name}.toml")))
    .collect();
    specs.push(missing.clone());

    for spec in &specs {
        println!("building from {}", spec.display());
        let out = root.join(spec.file_stem().unwrap());
        let (code, stderr) = skold(&[
            "build",
            "--spec",
            spec.to_str().unwrap(),
            "--out",
            out.to_str().unwrap(),
        ]);
        assert_ne!(code, 0, "{} was accepted", spec.display());
        assert_eq!(stderr.lines().count(), 1, "more than one line: {stderr}");
        assert!(stderr.starts_with("skold: error: "), "{stderr}");
        assert!(!out.exists(), "{} left files behind", spec.display());
    }
    let (_, stderr) = skold(&["build", "--spec", missing.to_str().unwrap()]);
    assert!(stderr.contains("cannot read spec"), "{stderr}");
}
