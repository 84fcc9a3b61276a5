// Spec parsing and bad input

use skold::pdk::Process;
use skold::spec::{gain_bound_db, parse, DEFAULT};
use std::path::PathBuf;
use std::process::Command;

mod common;
use common::{rejects, with};

fn case(name: &str) -> String {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases")
        .join(name);
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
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
            "rbias.w_um = -0.5: must be positive",
        ),
        ("zero_length.toml", "rbias.l_um = 0: must be positive"),
        (
            "unlocked_corner.toml",
            "corner \"ss_cold\" is not in the locked limits",
        ),
        ("nokit.toml", "process = \"nokit\": unknown process"),
        ("garbled.toml", "case line 9"),
        (
            "vcm_outside_supply.toml",
            "ota1.vcm = 9: must lie inside the supply, above 0 and below the 3 V of ss_hot",
        ),
        (
            "gain_out_of_reach.toml",
            "ota1.min_gain_db = 120: above the 83.0 dB",
        ),
        (
            "length_off_grid.toml",
            "ota1.input.l_um = 2.003: not on the 5 nm grid",
        ),
        (
            "length_below_kit.toml",
            "ota1.mirror.l_um = 0.395: outside the kit's 0.4 to 10 um for pmos",
        ),
        (
            "length_beyond_tables.toml",
            "ota2.sink.l_um = 9: outside the gm/ID tables' 0.45 to 8 um for nmos",
        ),
        (
            "tail_units_not_whole.toml",
            "ota1.tail_ua / ota1.ibn_ua = 6.185567: must be a whole number of bias units",
        ),
        (
            "source_units_not_whole.toml",
            "ota2.alpha * ota2.tail_ua / 2 / ota2.ibp_ua = 0.750000: must be a whole number",
        ),
        ("no_tt.toml", "must hold tt"),
        (
            "switch_missing_node.toml",
            "switch s_fb: nodes = [\"OUT1\"]: needs two, not 1",
        ),
    ];
    for (name, expected) in cases {
        println!("case {name}");
        rejects(&case(name), expected);
    }
}

#[test]
fn resistor_at_its_rule_limits_passes_and_5_nm_below_fails() {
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
fn switch_list_faults_fail_with_one_clear_message() {
    let s_fb = "name = \"s_fb\"\nkind = \"tgate\"\ncell = \"s_fb\"\nnodes = [\"OUT1\", \"S\"]\non = \"A\"\nleak = [\"S\"]";
    assert!(DEFAULT.contains(s_fb), "the default spec's s_fb has moved");
    let cases = [
        ("kind = \"tgate\"\ncell = \"s_fb\"", "kind = \"tgates\"\ncell = \"s_fb\"", "switch s_fb: unknown kind \"tgates\""),
        ("on = \"A\"\nleak = [\"S\"]", "on = \"C\"\nleak = [\"S\"]", "switch s_fb: unknown phase \"C\""),
        ("on = \"A\"\nleak = [\"S\"]", "on = \"A\"\nleak = [\"P\"]", "switch s_fb: leak names \"P\", which is not one of its nodes"),
        ("on = \"A\"\nleak = [\"S\"]", "on = \"A\"\nleak = [\"OUT1\"]", "switch s_fb: leak names \"OUT1\", but only DMID, S, P count"),
        ("nodes = [\"OUT1\", \"S\"]", "nodes = [\"S\", \"S\"]", "must be two distinct node names"),
        ("nodes = [\"OUT1\", \"S\"]", "nodes = [\"OUT1\", \"S\", \"P\"]", "needs two, not 3"),
        ("cell = \"s_fb\"", "cell = \"dac2\"", "cell dac2: its switches must be of one kind"),
        ("cell = \"s_fb\"", "cell = \"ota1\"", "cell \"ota1\" is not a free cell name"),
        ("name = \"s_fb\"", "name = \"s_int\"", "switch s_int is listed twice"),
    ];
    for (old, new, expected) in cases {
        println!("switch list with {new:?}");
        rejects(&DEFAULT.replacen(old, new, 1), expected);
    }
    let tail = |old: &str, new: &str| DEFAULT.replacen(old, new, 1);
    rejects(&tail("off = [\"VCMX±V1\", \"VCMX\"]", "off = [\"VCMX+V1\", \"VCMX\"]"), "unknown level \"VCMX+V1\"");
    rejects(&tail("load = \"c_cds\"", "load = \"c_cdss\""), "unknown load \"c_cdss\"");
    rejects(&tail("load = \"c_cds\"\nin_loop = true", "load = \"c_cds\"\nin_loop = true\nseries = 0"), "series = 0");
    rejects(&tail("name = \"s_rst1\"\nkind = \"tgate\"\ncell = \"s_rst1\"\nnodes = [\"P\", \"S\"]\non = \"RST\"", "name = \"s_rst1\"\nkind = \"tgate\"\ncell = \"s_rst1\"\nnodes = [\"P\", \"S\"]\non = \"RST\"\nin_loop = true"), "in_loop needs phase A or B");
    rejects(&tail("vcmr = [1.2, 1.75]", "vcmr = [1.75, 1.2]"), "switching.vcmr = [1.75, 1.2]: must rise");
    rejects(&tail("leakage_share = 0.1", "leakage_share = 0"), "switching.leakage_share = 0");
    rejects(&tail("settle_uv = 1.0", "settle_uv = -1.0"), "switching.settle_uv = -1: must be positive");
    rejects(&tail("nonoverlap_ns = 20.0", "nonoverlap_ns = 20.0\ncolour = 1"), "unknown field `colour`");

    // a driver cell holds one pmos to VDD and one nmos to VSS from one node, and nothing else
    rejects(&tail("nodes = [\"CD2L\", \"VSS\"]", "nodes = [\"CD2R\", \"VSS\"]"), "cell dac2: its switches must be");
    rejects(&tail("nodes = [\"CD2L\", \"VDD\"]", "nodes = [\"CD2L\", \"VSS\"]"), "cell dac2: its switches must be");
}

#[test]
fn dummy_ratio_at_its_limits_passes_and_just_past_fails() {
    let line = "load = \"dmid\"\ndummy_ratio = 0.68";
    assert!(DEFAULT.contains(line), "the default spec's tsw has moved");
    let ratio = |value: &str| with(line, &format!("load = \"dmid\"\ndummy_ratio = {value}"));
    for value in ["0.5", "1.0"] {
        println!("dummy_ratio = {value}");
        let spec = parse(&ratio(value), "case").unwrap();
        let tsw = spec.switches.iter().find(|s| s.name == "tsw").unwrap();
        assert_eq!(tsw.dummy_ratio, Some(value.parse().unwrap()));
    }
    for value in ["0.495", "1.005", "nan", "-0.7"] {
        println!("dummy_ratio = {value}");
        rejects(&ratio(value), &format!("switch tsw: dummy_ratio = {}: must lie from 0.5 to 1", value.parse::<f64>().unwrap()));
    }
    rejects(&with(line, "load = \"dmid\""), "switch tsw: a tswitch needs its dummy_ratio");
    rejects(&ratio("\"0.7\""), "invalid type");

    // a tgate's dummies are half-size
    rejects(
        &DEFAULT.replacen("load = \"c_cds\"", "load = \"c_cds\"\ndummy_ratio = 0.5", 1),
        "switch s_fb: dummy_ratio is a tswitch's; a tgate's dummies are half-size",
    );

    // two tswitches of one cell share their ratio
    let second = DEFAULT.split("[[switch]]").nth(1).unwrap().replace("name = \"tsw\"", "name = \"tsw2\"");
    let twice = format!("{DEFAULT}\n[[switch]]{second}");
    parse(&twice, "case").unwrap();
    rejects(
        &twice.replacen("dummy_ratio = 0.68", "dummy_ratio = 0.7", 1),
        "cell tswitch: its tswitches must share one dummy_ratio",
    );
}

/// The default spec with one value of one OTA section replaced.
fn with_in(section: &str, old: &str, new: &str) -> String {
    let (first, rest) = DEFAULT.split_once(&format!("[{section}]")).unwrap();
    assert!(rest.contains(old), "[{section}] has no {old}");
    format!("{first}[{section}]{}", rest.replacen(old, new, 1))
}

#[test]
fn common_mode_lies_inside_the_least_supply_of_the_corners() {
    println!("vcm against 3.0 V, the supply of ss_hot");
    parse(&with_in("ota1", "vcm = 1.5", "vcm = 2.995"), "case").unwrap();
    rejects(
        &with_in("ota1", "vcm = 1.5", "vcm = 3.0"),
        "ota1.vcm = 3: must lie inside the supply",
    );
    parse(&with_in("ota2", "vcm = 1.5", "vcm = 0.005"), "case").unwrap();
    rejects(
        &with_in("ota2", "vcm = 1.5", "vcm = 0.0"),
        "ota2.vcm = 0: must lie inside the supply",
    );

    // without ss_hot the least supply is 3.3 V
    let corners = "corners = [\"tt\", \"ss_hot\", \"ff_cold\"]";
    let cold =
        |vcm: &str| with_in("ota1", "vcm = 1.5", vcm).replace(corners, "corners = [\"tt\", \"ff_cold\"]");
    println!("vcm against 3.3 V, the supply of tt");
    parse(&cold("vcm = 3.295"), "case").unwrap();
    rejects(&cold("vcm = 3.3"), "below the 3.3 V of tt");
    rejects(&cold("vcm = nan"), "ota1.vcm = NaN");
}

#[test]
fn role_lengths_keep_to_the_grid_the_kit_and_the_tables() {
    let input = "input = { gm_id = 20.0, l_um = 1.2 }";
    let at = |l: &str| with_in("ota1", input, &format!("input = {{ gm_id = 20.0, l_um = {l} }}"));
    println!("input pair lengths");
    parse(&at("2.005"), "case").unwrap();
    rejects(&at("2.003"), "ota1.input.l_um = 2.003: not on the 5 nm grid");
    parse(&at("0.45"), "case").unwrap();
    rejects(
        &at("0.445"),
        "ota1.input.l_um = 0.445: outside the kit's 0.45 to 10 um for nmos",
    );
    parse(&at("8.0"), "case").unwrap();
    rejects(
        &at("8.005"),
        "ota1.input.l_um = 8.005: outside the gm/ID tables' 0.45 to 8 um",
    );
    rejects(&at("10.005"), "ota1.input.l_um = 10.005: outside the kit's");
    rejects(&at("0.0"), "ota1.input.l_um = 0: must be positive");

    println!("PMOS role lengths");
    let mirror = "mirror = { gm_id = 10.0, l_um = 2.0 }";
    let at = |l: &str| {
        with_in(
            "ota1",
            mirror,
            &format!("mirror = {{ gm_id = 10.0, l_um = {l} }}"),
        )
    };
    parse(&at("0.40"), "case").unwrap();
    rejects(
        &at("0.395"),
        "ota1.mirror.l_um = 0.395: outside the kit's 0.4 to 10 um for pmos",
    );
    let source = "source = { gm_id = 8.0, l_um = 6.0 }";
    let at = |l: &str| with_in("ota2", source, &format!("source = {{ gm_id = 8.0, l_um = {l} }}"));
    parse(&at("8.0"), "case").unwrap();
    rejects(
        &at("8.005"),
        "ota2.source.l_um = 8.005: outside the gm/ID tables' 0.4 to 8 um for pmos",
    );

    rejects(
        &with_in("ota2", "tail = { gm_id = 10.0,", "tail = { gm_id = 0.0,"),
        "ota2.tail.gm_id = 0: must be positive",
    );
}

#[test]
fn bias_units_are_whole_and_at_least_one() {
    // ota1: tail_ua = 6.0, ibn_ua = 2.0, alpha = 0.75, ibp_ua = 2.25; the bias cell follows
    let tail = |ibn: &str| {
        with_in("ota1", "ibn_ua = 2.0", &format!("ibn_ua = {ibn}")).replacen("ibn1_ua = 2.0", &format!("ibn1_ua = {ibn}"), 1)
    };
    println!("tail units");
    parse(&tail("1.0000001"), "case").unwrap();
    rejects(
        &tail("1.000001"),
        "ota1.tail_ua / ota1.ibn_ua = 5.999994: must be a whole number",
    );
    rejects(&tail("0.97"), "ota1.tail_ua / ota1.ibn_ua = 6.185567");
    parse(&tail("6.0"), "case").unwrap();
    rejects(&tail("12.0"), "ota1.tail_ua / ota1.ibn_ua = 0.500000");

    println!("I_L source units");
    let source = |ibp: &str| {
        with_in("ota1", "ibp_ua = 2.25", &format!("ibp_ua = {ibp}")).replacen("ibp1_ua = 2.25", &format!("ibp1_ua = {ibp}"), 1)
    };
    parse(&source("0.75"), "case").unwrap();
    rejects(
        &source("2.5"),
        "ota1.alpha * ota1.tail_ua / 2 / ota1.ibp_ua = 0.900000",
    );
    rejects(
        &source("4.5"),
        "ota1.alpha * ota1.tail_ua / 2 / ota1.ibp_ua = 0.500000",
    );
    rejects(&source("0.0"), "ota1.ibp_ua = 0: must be positive");
}

#[test]
fn alpha_lies_above_0_and_below_1() {
    for alpha in ["0.0", "1.0", "-0.2"] {
        println!("alpha = {alpha}");
        rejects(
            &with_in("ota2", "alpha = 0.5", &format!("alpha = {alpha}")),
            "must lie above 0 and below 1",
        );
    }
}

#[test]
fn gain_target_stays_within_reach_of_the_tables() {
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();

    // by hand: 20 / (0.25 * (1.935e-3 + 3.398e-3)) at mirror L 2 um and sink L 3 um
    let bound = gain_bound_db(Process::Sg13g2Hv, &spec.ota1).unwrap();
    let hand = 20.0 * (20.0 / (0.25 * (1.935e-3 + 3.398e-3)) as f64).log10();
    println!("ota1 bound {bound:.3} dB, by hand {hand:.3} dB");
    assert!((bound - hand).abs() < 1e-9);

    for (section, target) in [("ota1", "min_gain_db = 63.0"), ("ota2", "min_gain_db = 50.0")] {
        let ota = if section == "ota1" { &spec.ota1 } else { &spec.ota2 };
        let bound = gain_bound_db(Process::Sg13g2Hv, ota).unwrap();
        println!("{section} bound {bound:.3} dB");
        let at = |db: f64| with_in(section, target, &format!("min_gain_db = {db:.3}"));
        parse(&at(bound - 0.01), "case").unwrap();
        rejects(&at(bound + 0.01), &format!("{section}.min_gain_db = "));
    }
    rejects(
        &with_in("ota1", "min_gain_db = 63.0", "min_gain_db = nan"),
        "ota1.min_gain_db = NaN: above the",
    );
}

#[test]
fn corners_must_hold_tt() {
    let corners = "corners = [\"tt\", \"ss_hot\", \"ff_cold\"]";
    parse(&with(corners, "corners = [\"tt\"]"), "case").unwrap();
    rejects(&with(corners, "corners = [\"ss_hot\"]"), "must hold tt");
    rejects(&with(corners, "corners = []"), "corners is empty");
}

#[test]
fn digest_ignores_comments_layout_and_key_order() {
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();

    // strip comments, move ota2 ahead of ota1 and write whole numbers without a point
    let bare: String = DEFAULT
        .lines()
        .filter(|line| !line.trim_start().starts_with('#'))
        .map(|line| format!("{line}\n"))
        .collect();
    let (head, otas) = bare.split_once("[ota1]").unwrap();
    let (first, second) = otas.split_once("[ota2]").unwrap();
    let moved = format!("{head}[ota2]{second}\n[ota1]{first}").replace("tail_ua = 6.0", "tail_ua = 6");
    assert_ne!(moved, DEFAULT);
    let same = parse(&moved, "moved").unwrap();
    println!("digest {} and {}", spec.digest(), same.digest());
    assert_eq!(spec.digest(), same.digest());

    // one value or one corner changed gives another digest
    for changed in [
        with_in("ota2", "vcm = 1.5", "vcm = 1.55"),
        with("segments = 4", "segments = 5"),
        with(
            "corners = [\"tt\", \"ss_hot\", \"ff_cold\"]",
            "corners = [\"tt\", \"ss_hot\"]",
        ),
    ] {
        assert_ne!(parse(&changed, "changed").unwrap().digest(), spec.digest());
    }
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
        "vcm_outside_supply",
        "gain_out_of_reach",
        "length_off_grid",
        "length_below_kit",
        "length_beyond_tables",
        "tail_units_not_whole",
        "source_units_not_whole",
        "no_tt",
        "switch_missing_node",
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

/// The default spec, reformatted: no comments and whole numbers without a point.
fn reformatted() -> String {
    DEFAULT
        .lines()
        .filter(|line| !line.trim_start().starts_with('#'))
        .map(|line| format!("{line}\n"))
        .collect::<String>()
        .replace("tail_ua = 6.0", "tail_ua = 6")
}

#[test]
fn build_refuses_a_sizing_made_from_another_spec() {
    let root = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("sizing_tie");
    let _ = std::fs::remove_dir_all(&root);
    std::fs::create_dir_all(&root).unwrap();
    let tables = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/tables");
    assert!(tables.is_dir(), "build/tables is missing: run make tables first");
    let path = |name: &str| root.join(name).to_str().unwrap().to_string();

    // size from the default spec
    println!("sizing the default spec");
    let sizing = path("sizing.json");
    let (code, stderr) = skold(&["size", "--tables", tables.to_str().unwrap(), "--out", &sizing]);
    assert_eq!(code, 0, "{stderr}");

    // a changed spec must not be built from it
    let changed = path("changed.toml");
    std::fs::write(&changed, DEFAULT.replace("segments = 4", "segments = 5")).unwrap();
    println!("building {changed} from the default spec's sizing");
    let out = path("changed");
    let (code, stderr) = skold(&["build", "--spec", &changed, "--sizing", &sizing, "--out", &out]);
    println!("{stderr}");
    assert_ne!(code, 0);
    assert_eq!(stderr.lines().count(), 1, "more than one line: {stderr}");
    assert!(stderr.contains("was sized from another spec than"), "{stderr}");
    assert!(
        !root.join("changed").exists(),
        "the refused build left files behind"
    );

    // the same spec, reformatted, builds
    let same = path("same.toml");
    std::fs::write(&same, reformatted()).unwrap();
    println!("building {same} from the same sizing");
    let out = path("same");
    let (code, stderr) = skold(&["build", "--spec", &same, "--sizing", &sizing, "--out", &out]);
    assert_eq!(code, 0, "{stderr}");
    for cell in ["ota1", "ota2"] {
        assert!(root.join("same/gds").join(format!("{cell}.gds")).is_file());
    }

    // a sizing without a spec digest, as older skold wrote it, is refused
    let bare = path("bare.json");
    std::fs::write(&bare, "[]\n").unwrap();
    let (code, stderr) = skold(&["build", "--sizing", &bare, "--out", &path("bare")]);
    assert_ne!(code, 0);
    assert!(stderr.contains("holds no spec digest"), "{stderr}");
    assert!(!root.join("bare").exists());
}

#[test]
fn tables_sweep_the_spec_corners() {
    let root = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("tables_corners");
    let _ = std::fs::remove_dir_all(&root);
    std::fs::create_dir_all(&root).unwrap();
    let spec = root.join("tt_only.toml");
    std::fs::write(
        &spec,
        with(
            "corners = [\"tt\", \"ss_hot\", \"ff_cold\"]",
            "corners = [\"tt\"]",
        ),
    )
    .unwrap();

    // ngspice is out of reach, so every run fails at once and nothing is swept
    println!("skold tables --spec {}", spec.display());
    let output = Command::new(env!("CARGO_BIN_EXE_skold"))
        .args(["tables", "--jobs", "1", "--out", "tables", "--spec"])
        .arg(&spec)
        .env("NGSPICE", root.join("no-ngspice"))
        .current_dir(&root)
        .output()
        .unwrap();
    let stdout = String::from_utf8_lossy(&output.stdout);
    println!("{stdout}");
    assert_ne!(output.status.code(), Some(0));
    assert!(
        stdout.starts_with("tables: corners tt and the leakage corner,"),
        "{stdout}"
    );
    let started: Vec<&str> = stdout.lines().filter(|l| l.contains(" runs (")).collect();
    assert_eq!(
        started.len(),
        10,
        "six sweeps at tt, two leakage runs and two on runs: {stdout}"
    );
    assert!(started.iter().all(|l| l.contains("(tables/tt/")
        || l.contains("(tables/leakage/")
        || l.contains("(tables/on_ss_hot/")));
    assert!(!root.join("tables").exists());
}
