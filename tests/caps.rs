// Capacitor sizing from the loop's swing

use skold::size::caps::{self, linear_range, run_loop, swing, Range};
use skold::spec::{parse, DEFAULT};

fn range(cell: &str, corner: &str, vdd: f64, low: f64, high: f64) -> Range {
    Range {
        cell: cell.into(),
        corner: corner.into(),
        vdd,
        temp: 27.0,
        vcm: 1.5,
        gain_db: 60.0,
        low,
        high,
    }
}

/// Ranges of both OTAs at the default spec's corners, ota1 tightest at ss_hot and ota2 at
/// ff_cold, against the supply.
fn ranges() -> Vec<Range> {
    vec![
        range("ota1", "tt", 3.3, 0.5, 3.0),
        range("ota1", "ss_hot", 3.0, 0.7, 2.7),
        range("ota1", "ff_cold", 3.6, 0.5, 3.3),
        range("ota2", "tt", 3.3, 0.2, 3.1),
        range("ota2", "ss_hot", 3.0, 0.2, 2.8),
        range("ota2", "ff_cold", 3.6, 0.2, 3.4),
    ]
}

/// A transfer of gain `inner` between outputs 0.5 and 3.0 V and `outer` beyond, through
/// 1.5 V at the middle input.
fn transfer(inner: f64, outer: f64) -> (Vec<f64>, Vec<f64>) {
    let input: Vec<f64> = (0..=4000).map(|k| 1.5 + (k as f64 - 2000.0) * 1e-6).collect();
    let output = input
        .iter()
        .map(|x| {
            let ideal = 1.5 + inner * (x - 1.5);
            if ideal > 3.0 {
                3.0 + outer * (x - 1.5 - 1.5 / inner)
            } else if ideal < 0.5 {
                0.5 + outer * (x - 1.5 + 1.0 / inner)
            } else {
                ideal
            }
        })
        .collect();
    (input, output)
}

#[test]
fn linear_range_ends_where_the_gain_falls_below_the_bar() {
    println!("range of a 2000-gain transfer at a 60 dB bar");
    let (input, output) = transfer(2000.0, 100.0);
    let (low, high) = linear_range(&input, &output, 1.5, 60.0).unwrap();
    assert!((low - 0.5).abs() < 0.002, "{low}");
    assert!((high - 3.0).abs() < 0.002, "{high}");

    println!("a gain just above the bar holds, just below it fails");
    let (input, output) = transfer(1000.0 * 1.0005, 10.0);
    assert!(linear_range(&input, &output, 1.5, 60.0).is_ok());
    let (input, output) = transfer(1000.0 * 0.9995, 10.0);
    let message = linear_range(&input, &output, 1.5, 60.0).unwrap_err();
    assert!(message.contains("below 60 dB"), "{message}");
}

#[test]
fn linear_range_refuses_an_open_or_garbled_transfer() {
    println!("a range that runs to the end of the sweep");
    let (input, output) = transfer(2000.0, 2000.0);
    let message = linear_range(&input, &output, 1.5, 60.0).unwrap_err();
    assert!(message.contains("not closed"), "{message}");

    println!("unequal lengths, too few points, a repeated input");
    assert!(linear_range(&[1.0, 2.0, 3.0], &[1.0, 2.0], 1.5, 60.0).is_err());
    assert!(linear_range(&[1.0, 2.0], &[1.0, 2.0], 1.5, 60.0).is_err());
    let message = linear_range(&[1.0, 1.0, 2.0], &[1.0, 2.0, 3.0], 1.5, 60.0).unwrap_err();
    assert!(message.contains("zero width"), "{message}");
}

#[test]
fn a_range_file_that_is_missing_or_short_fails() {
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    let folder = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("range_file");
    std::fs::create_dir_all(&folder).unwrap();
    let _ = std::fs::remove_file(folder.join("transfer.txt"));
    let corner = &spec.run_corners()[0];
    let sizing: skold::size::ota::Sizing = serde_json::from_str(
        r#"{"cell":"ota1","devices":[],"supply_ua":1.0,"predicted_gain_db":{},"predicted":{},"reasons":[]}"#,
    )
    .unwrap();
    println!("no transfer file");
    assert!(caps::read_range(&folder, corner, &sizing, &spec.ota1, 60.0).is_err());
    println!("a transfer file with one row");
    std::fs::write(folder.join("transfer.txt"), "v-sweep v(out)\n1.5 1.5\n").unwrap();
    let message = caps::read_range(&folder, corner, &sizing, &spec.ota1, 60.0).unwrap_err();
    assert!(message.contains("rows where the sweep gives"), "{message}");
}

#[test]
fn swing_scales_with_the_coefficients_and_matches_the_review() {
    let (w1, w2) = swing(1.0, 1.0, 1.0, 0.5, 256);
    println!("unit loop: |u1| up to {w1:.4}, |u2| up to {w2:.4}");
    // the design review's loop runs gave |u1| up to about 2.24 a1
    assert!((w1 - 2.24).abs() < 0.02, "{w1}");
    // rounding moves a few comparator decisions at u2 = 0, so the scaled loop differs slightly
    let (s1, s2) = swing(0.1, 0.5, 0.05, 0.5, 256);
    println!("scaled loop: |u1| {:.5} a1, |u2| {:.5} a1 c2", s1 / 0.1, s2 / 0.05);
    assert!((s1 - 0.1 * w1).abs() < 0.01 * 0.1 * w1, "{s1}");
    assert!((s2 - 0.05 * w2).abs() < 0.01 * 0.05 * w2, "{s2}");
}

#[test]
fn loop_clips_at_its_limits_and_balances_the_input() {
    println!("x = 0.3 with u1 clipped at 0.2");
    let (top1, _) = run_loop(1.0, 1.0, 1.0, (0.2, f64::INFINITY), |_| 0.3, 1000);
    assert_eq!(top1, 0.2);

    println!("mean of the bits against x = 0.3 by hand: u1 stays bounded, so the mean follows x");
    let mut sum = 0.0;
    let (mut u1, mut u2, mut y) = (0.0f64, 0.0f64, 1.0f64);
    let cycles = 100_000;
    for _ in 0..cycles {
        u1 += 0.3 - y;
        u2 += u1 - y;
        y = if u2 >= 0.0 { 1.0 } else { -1.0 };
        sum += y;
    }
    assert!((sum / cycles as f64 - 0.3).abs() < 1e-4);
    assert!(u1.abs() < 3.0);
}

#[test]
fn capacitors_match_a_hand_calculation() {
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    let sized = caps::size(&spec, &ranges()).unwrap();
    let (w1, w2) = (sized.swing1, sized.swing2);
    for capacitor in &sized.capacitors {
        println!("{} = {:.4} pF: {}", capacitor.name, capacitor.pf, capacitor.reason);
    }

    // reset noise at ss_hot: 0.15 P_n OSR (1.5 V x 2 pF)^2 / (k 358.15 K)
    let total = 0.15 * 1.25e-10 * 256.0 * (1.5f64 * 2e-12).powi(2) / (1.380649e-23 * 358.15);
    let c_cds = total * 1e12 - 4.0;
    assert!((sized.pf("c_cds").unwrap() - c_cds).abs() < 1e-9, "{c_cds}");

    // ota1's least room over VDD is at ss_hot: 0.8 V of 3.0 V (1.0 of 3.6 V at ff_cold)
    let a1 = 0.6 * 0.8 / (w1 * 1.5);
    assert!((sized.a1 - a1).abs() < 1e-12);
    let g = c_cds / total / 1e12;
    assert!((sized.pf("c_int1").unwrap() - 2.0 * g / a1).abs() < 1e-9);

    // ota2: 1.3 V of 3.0 V at ss_hot, 1.3 of 3.3 V at tt, 1.3 of 3.6 at ff_cold
    let c2 = 0.6 * 1.3 / (a1 * w2 * 1.8);
    assert!((sized.c2 - c2).abs() < 1e-12, "{} {c2}", sized.c2);
    assert!((sized.d2 - a1 * c2).abs() < 1e-12);
    let c_int2 = 0.5 / c2;
    assert!((sized.pf("c_int2").unwrap() - c_int2).abs() < 1e-9);
    assert!((sized.pf("c_dac2").unwrap() - 2.0 * a1 * c2 * c_int2).abs() < 1e-9);
    assert_eq!(sized.pf("c_s2"), Some(0.5));
}

#[test]
fn tightest_corner_is_picked_in_either_order() {
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    let forward = caps::size(&spec, &ranges()).unwrap();
    let mut reversed = ranges();
    reversed.reverse();
    let backward = caps::size(&spec, &reversed).unwrap();
    println!("a1 {} and {}", forward.a1, backward.a1);
    assert_eq!(forward.a1, backward.a1);
    assert_eq!(forward.c2, backward.c2);
}

#[test]
fn sizing_refuses_a_missing_corner_or_a_sensor_too_noisy() {
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    let mut short = ranges();
    short.retain(|r| !(r.cell == "ota2" && r.corner == "ff_cold"));
    let message = caps::size(&spec, &short).unwrap_err();
    println!("{message}");
    assert!(message.contains("no output range of ota2 at ff_cold"));

    println!("C_p,mid of 6.8 pF leaves no room for C_cds, 6.6 pF leaves 0.14 pF");
    let text = DEFAULT.replace("cp_mid_pf = 2.0", "cp_mid_pf = 6.8");
    let noisy = parse(&text, "case").unwrap();
    let message = caps::size(&noisy, &ranges()).unwrap_err();
    println!("{message}");
    assert!(message.contains("exceeds its 15 % share"));
    let text = DEFAULT.replace("cp_mid_pf = 2.0", "cp_mid_pf = 6.6");
    assert!(caps::size(&parse(&text, "case").unwrap(), &ranges()).is_ok());
}

#[test]
fn range_edges_hold_the_bar_in_an_ac_run() {
    use skold::sim::{models, read_data, Job, Runner, CONTROL};
    let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    let sizing = skold::cli::read_sizing_for(&root.join("build/sizing.json"), &spec, "specs/cdc.toml")
        .expect("build/sizing.json is missing: run make size first");
    let text = std::fs::read_to_string(root.join("build/sizing.json")).unwrap();
    let file = skold::size::parse(&text, "build/sizing.json").unwrap();
    let corner = spec.run_corners().into_iter().find(|c| c.name == "tt").unwrap();
    let ota1 = sizing.iter().find(|s| s.cell == "ota1").unwrap();
    let edge = file.caps.ranges.iter().find(|r| r.cell == "ota1" && r.corner == "tt").unwrap();

    // find each edge's input on the size run's sweep, then take the small-signal gain there
    let runner = Runner::new(&std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("range_ac"), Some(2));
    let netlist = skold::netlist::spice(
        &skold::layout::ota::plan(ota1).unwrap().circuit(),
        spec.process,
        "test",
    );
    let sweep = runner.run(&caps::range_job(&corner, ota1, &spec.ota1, &netlist)).unwrap();
    let data = read_data(&sweep.join("transfer.txt")).unwrap();
    let input = data.column(&data.names[0]).unwrap();
    let output = data.column("v(out)").unwrap();
    let at = |level: f64| {
        let k = output.windows(2).position(|w| (w[0] - level) * (w[1] - level) <= 0.0).unwrap();
        input[k] + (level - output[k]) / (output[k + 1] - output[k]) * (input[k + 1] - input[k])
    };
    for (side, level) in [("low", edge.low), ("high", edge.high)] {
        let mut deck = format!("* ota1 gain at its {side} range edge\n");
        deck.push_str(&models(&corner));
        deck.push_str(&netlist);
        deck.push_str(&format!(
            "VDD vdd 0 {}\nVIN inp 0 dc {} ac 1\nVREF inn 0 {}\nIBN vdd ibn {}u\nIBP ibp 0 {}u\n\
             Xdut inp inn out ibn ibp vdd 0 ota1\n",
            corner.vdd,
            at(level),
            spec.ota1.vcm,
            spec.ota1.ibn_ua,
            spec.ota1.ibp_ua
        ));
        deck.push_str(CONTROL);
        deck.push_str("ac lin 1 1 1\nlet gain = db(v(out))\nwrdata gain.txt gain\n.endc\n.end\n");
        let job = Job {
            name: format!("edge_{side}"),
            deck,
            outputs: vec!["gain.txt".into()],
        };
        let folder = runner.run(&job).unwrap();
        let gain = read_data(&folder.join("gain.txt")).unwrap().column("gain").unwrap()[0];
        println!("{side} edge {level:.3} V: AC gain {gain:.2} dB against the {} dB bar", edge.gain_db);
        assert!((gain - edge.gain_db).abs() < 1.0, "{gain}");
    }
}
