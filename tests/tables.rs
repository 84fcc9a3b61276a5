// gm/ID tables and the .op check

use skold::sim::read_data;
use skold::tables::lookup::{Point, Table};
use skold::tables::op::{judge, worst, Error, LIMIT};
use skold::tables::HEADER;
use std::fs;
use std::io::{BufRead, BufReader};
use std::path::PathBuf;

// Per sweep the rows run up in VGS with gm/ID 20, 24, 16 and 8, so the peak is at
// the second row. Finger width 2 scales the current by 1.21 and adds 0.04 V to VT,
// L 0.5 um multiplies current and gds/ID by 4 and fT by 16 against L 2 um, which has
// 0.1 V more VGS and VT and four times the capacitance, and VDS 2 V scales the current
// by 1.44 and lowers VT by 0.02 V.
const SMALL: &str = "\
1,0.5,0,1,0.2,4e-08,20,0.04,1e-15,5e-16,2e-16,0.5,1.6e+09,1e-16,5e-17,5e-17
1,0.5,0,1,0.4,4e-07,24,0.08,1e-15,5e-16,2e-16,0.5,1.6e+10,1e-16,5e-17,5e-17
1,0.5,0,1,0.6,1.2e-06,16,0.16,1e-15,5e-16,2e-16,0.5,3.2e+10,1e-16,5e-17,5e-17
1,0.5,0,1,0.8,4e-06,8,0.32,1e-15,5e-16,2e-16,0.5,6.4e+10,1e-16,5e-17,5e-17
1,0.5,0,2,0.2,5.76e-08,20,0.04,1e-15,5e-16,2e-16,0.48,1.6e+09,1e-16,5e-17,5e-17
1,0.5,0,2,0.4,5.76e-07,24,0.08,1e-15,5e-16,2e-16,0.48,1.6e+10,1e-16,5e-17,5e-17
1,0.5,0,2,0.6,1.728e-06,16,0.16,1e-15,5e-16,2e-16,0.48,3.2e+10,1e-16,5e-17,5e-17
1,0.5,0,2,0.8,5.76e-06,8,0.32,1e-15,5e-16,2e-16,0.48,6.4e+10,1e-16,5e-17,5e-17
1,2,0,1,0.3,1e-08,20,0.01,4e-15,2e-15,2e-16,0.6,1e+08,1e-16,5e-17,5e-17
1,2,0,1,0.5,1e-07,24,0.02,4e-15,2e-15,2e-16,0.6,1e+09,1e-16,5e-17,5e-17
1,2,0,1,0.7,3e-07,16,0.04,4e-15,2e-15,2e-16,0.6,2e+09,1e-16,5e-17,5e-17
1,2,0,1,0.9,1e-06,8,0.08,4e-15,2e-15,2e-16,0.6,4e+09,1e-16,5e-17,5e-17
1,2,0,2,0.3,1.44e-08,20,0.01,4e-15,2e-15,2e-16,0.58,1e+08,1e-16,5e-17,5e-17
1,2,0,2,0.5,1.44e-07,24,0.02,4e-15,2e-15,2e-16,0.58,1e+09,1e-16,5e-17,5e-17
1,2,0,2,0.7,4.32e-07,16,0.04,4e-15,2e-15,2e-16,0.58,2e+09,1e-16,5e-17,5e-17
1,2,0,2,0.9,1.44e-06,8,0.08,4e-15,2e-15,2e-16,0.58,4e+09,1e-16,5e-17,5e-17
2,0.5,0,1,0.2,4.84e-08,20,0.04,1e-15,5e-16,2e-16,0.54,1.6e+09,3e-16,5e-17,5e-17
2,0.5,0,1,0.4,4.84e-07,24,0.08,1e-15,5e-16,2e-16,0.54,1.6e+10,3e-16,5e-17,5e-17
2,0.5,0,1,0.6,1.452e-06,16,0.16,1e-15,5e-16,2e-16,0.54,3.2e+10,3e-16,5e-17,5e-17
2,0.5,0,1,0.8,4.84e-06,8,0.32,1e-15,5e-16,2e-16,0.54,6.4e+10,3e-16,5e-17,5e-17
2,0.5,0,2,0.2,6.9696e-08,20,0.04,1e-15,5e-16,2e-16,0.52,1.6e+09,3e-16,5e-17,5e-17
2,0.5,0,2,0.4,6.9696e-07,24,0.08,1e-15,5e-16,2e-16,0.52,1.6e+10,3e-16,5e-17,5e-17
2,0.5,0,2,0.6,2.09088e-06,16,0.16,1e-15,5e-16,2e-16,0.52,3.2e+10,3e-16,5e-17,5e-17
2,0.5,0,2,0.8,6.9696e-06,8,0.32,1e-15,5e-16,2e-16,0.52,6.4e+10,3e-16,5e-17,5e-17
2,2,0,1,0.3,1.21e-08,20,0.01,4e-15,2e-15,2e-16,0.64,1e+08,3e-16,5e-17,5e-17
2,2,0,1,0.5,1.21e-07,24,0.02,4e-15,2e-15,2e-16,0.64,1e+09,3e-16,5e-17,5e-17
2,2,0,1,0.7,3.63e-07,16,0.04,4e-15,2e-15,2e-16,0.64,2e+09,3e-16,5e-17,5e-17
2,2,0,1,0.9,1.21e-06,8,0.08,4e-15,2e-15,2e-16,0.64,4e+09,3e-16,5e-17,5e-17
2,2,0,2,0.3,1.7424e-08,20,0.01,4e-15,2e-15,2e-16,0.62,1e+08,3e-16,5e-17,5e-17
2,2,0,2,0.5,1.7424e-07,24,0.02,4e-15,2e-15,2e-16,0.62,1e+09,3e-16,5e-17,5e-17
2,2,0,2,0.7,5.2272e-07,16,0.04,4e-15,2e-15,2e-16,0.62,2e+09,3e-16,5e-17,5e-17
2,2,0,2,0.9,1.7424e-06,8,0.08,4e-15,2e-15,2e-16,0.62,4e+09,3e-16,5e-17,5e-17
";

fn small_text() -> String {
    format!("{HEADER}\n{SMALL}")
}

fn small() -> Table {
    Table::parse(&small_text(), "small").unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("tables");
    fs::create_dir_all(&folder).unwrap();
    folder.join(name)
}

fn close(name: &str, got: f64, expected: f64) {
    assert!(
        (got / expected - 1.0).abs() < 1e-9,
        "{name} is {got:e}, expected {expected:e}"
    );
}

fn same(got: &Point, expected: &Point) {
    close("vgs", got.vgs, expected.vgs);
    close("id_per_um", got.id_per_um, expected.id_per_um);
    close("gm_id", got.gm_id, expected.gm_id);
    close("gds_id", got.gds_id, expected.gds_id);
    close("cgg_per_um", got.cgg_per_um, expected.cgg_per_um);
    close("cgs_per_um", got.cgs_per_um, expected.cgs_per_um);
    close("cgd_per_um", got.cgd_per_um, expected.cgd_per_um);
    close("vt", got.vt, expected.vt);
    close("ft", got.ft, expected.ft);
    close("cgg_fixed", got.cgg_fixed, expected.cgg_fixed);
    close("cgs_fixed", got.cgs_fixed, expected.cgs_fixed);
    close("cgd_fixed", got.cgd_fixed, expected.cgd_fixed);
}

fn fails(result: Result<impl std::fmt::Debug, String>, expected: &str) {
    match result {
        Ok(value) => panic!("expected a failure with '{expected}', got {value:?}"),
        Err(message) => assert!(
            message.contains(expected),
            "'{message}' does not say '{expected}'"
        ),
    }
}

#[test]
fn lookup_on_the_grid_returns_the_grid_rows() {
    println!("lookup on the grid of the small table");
    let table = small();

    // last sweep, peak row
    let point = table.at(24.0, 2.0, 2.0, 0.0, 2.0).unwrap();
    same(
        &point,
        &Point {
            vgs: 0.5,
            id_per_um: 1.7424e-7,
            gm_id: 24.0,
            gds_id: 0.02,
            cgg_per_um: 4e-15,
            cgs_per_um: 2e-15,
            cgd_per_um: 2e-16,
            vt: 0.62,
            ft: 1e9,
            cgg_fixed: 3e-16,
            cgs_fixed: 5e-17,
            cgd_fixed: 5e-17,
        },
    );

    // first sweep, highest VGS
    let point = table.at(8.0, 1.0, 0.5, 0.0, 1.0).unwrap();
    close("vgs", point.vgs, 0.8);
    close("id_per_um", point.id_per_um, 4e-6);
    close("gds_id", point.gds_id, 0.32);
    close("ft", point.ft, 6.4e10);

    // Target 22 also lies between the 0.2 V and 0.4 V rows, but the walk from the top
    // must stop at 0.45 V, a quarter of the way from the 0.4 V row to the 0.6 V row.
    let point = table.at(22.0, 1.0, 0.5, 0.0, 1.0).unwrap();
    close("vgs", point.vgs, 0.45);
    close("id_per_um", point.id_per_um, 0.75 * 4e-7 + 0.25 * 1.2e-6);
    close("gds_id", point.gds_id, 0.75 * 0.08 + 0.25 * 0.16);
}

#[test]
fn lookup_between_grid_lines_blends_by_hand() {
    println!("lookup between the grid lines of the small table");

    // Query gm/ID 20 at finger 1.5 um, L 1 um, VSB 0 and VDS 1.5 V. Every sweep meets
    // gm/ID 20 halfway between its 0.4 V and 0.6 V rows. VDS sits halfway on its linear
    // axis. Width is blended in 1/W, so 1.5 um sits (1 - 1/1.5)/(1 - 1/2) = 2/3 of the way
    // to 2 um, where a linear blend would give 1/2. With two lengths the cubic in log L is a
    // line, and L 1 um sits halfway, ln(1/0.5)/ln(2/0.5) = 0.5, where a linear blend would
    // give 1/3.
    //   vgs  = 0.5 + 0.1/2 = 0.55 V
    //   vt   = 0.5 + 0.04*2/3 + 0.1/2 - 0.02/2 = 0.56667 V
    //   id   = (1e-7 + 3e-7)/2 * 1.21^(2/3) * sqrt(4) * sqrt(1.44) = 2e-7 * 1.13551 * 2 * 1.2 = 5.4504e-7 A/um
    //   gds/ID = (0.02 + 0.04)/2 * sqrt(4) = 0.06 1/V
    //   cgg  = sqrt(1e-15 * 4e-15) = 2e-15 F/um, cgs = sqrt(5e-16 * 2e-15) = 1e-15 F/um
    //   fT   = (1e9 + 2e9)/2 * sqrt(16) = 6e9 Hz
    //   cgg_fixed = 1e-16/3 + 3e-16*2/3 = 2.3333e-16 F, blended linearly
    // A linear blend in W, L and VDS would give 2e-7 * 1.105 * 2.5 * 1.22 = 6.74e-7 A/um instead.
    let point = small().at(20.0, 1.5, 1.0, 0.0, 1.5).unwrap();
    println!(
        "blend: vgs {:.4} V, id {:.4e} A/um, vt {:.4} V",
        point.vgs, point.id_per_um, point.vt
    );
    same(
        &point,
        &Point {
            vgs: 0.55,
            id_per_um: 2e-7 * 1.21f64.powf(2.0 / 3.0) * 2.0 * 1.2,
            gm_id: 20.0,
            gds_id: 0.06,
            cgg_per_um: 2e-15,
            cgs_per_um: 1e-15,
            cgd_per_um: 2e-16,
            vt: 0.5 + 0.04 * 2.0 / 3.0 + 0.05 - 0.01,
            ft: 6e9,
            cgg_fixed: 1e-16 / 3.0 + 3e-16 * 2.0 / 3.0,
            cgs_fixed: 5e-17,
            cgd_fixed: 5e-17,
        },
    );
}

#[test]
fn lookup_outside_the_grid_fails() {
    println!("lookup just outside every axis of the small table");
    let table = small();

    // check each axis on both sides
    fails(table.at(20.0, 0.999, 1.0, 0.0, 1.5), "finger width");
    fails(table.at(20.0, 2.001, 1.0, 0.0, 1.5), "finger width");
    fails(table.at(20.0, 1.5, 0.499, 0.0, 1.5), "length");
    fails(table.at(20.0, 1.5, 2.001, 0.0, 1.5), "length");
    fails(table.at(20.0, 1.5, 1.0, -0.001, 1.5), "VSB");
    fails(table.at(20.0, 1.5, 1.0, 0.001, 1.5), "VSB");
    fails(table.at(20.0, 1.5, 1.0, 0.0, 0.999), "VDS");
    fails(table.at(20.0, 1.5, 1.0, 0.0, 2.001), "VDS");

    // check gm/ID above the peak and below the least
    fails(table.at(24.001, 1.5, 1.0, 0.0, 1.5), "above the sweep's peak");
    fails(
        table.at(f64::NAN, 1.5, 1.0, 0.0, 1.5),
        "gm/ID NaN is not a positive number",
    );
    fails(table.at(20.0, f64::NAN, 1.0, 0.0, 1.5), "finger width");
    fails(table.at(20.0, 1.5, 1.0, f64::NAN, 1.5), "VSB");
    fails(table.at(7.999, 1.5, 1.0, 0.0, 1.5), "below the sweep's least");
    table.at(24.0, 1.5, 1.0, 0.0, 1.5).unwrap();
    table.at(8.0, 1.5, 1.0, 0.0, 1.5).unwrap();
}

#[test]
fn lookup_never_reaches_past_the_peak() {
    println!("lookup with leakage rows above the peak");

    // Put a row of gm/ID 30 at 0.2 V below the first row of every sweep, as drain
    // leakage can near VGS 0. A walk that went on past the peak of 24 and the dip of 20
    // would find 26 there.
    let mut text = String::new();
    for line in small_text().lines() {
        let mut fields: Vec<String> = line.split(',').map(String::from).collect();
        if fields[6] == "20" {
            let vgs: f64 = fields[4].parse().unwrap();
            fields[4] = format!("{:.1}", vgs - 0.2);
            fields[6] = "30".into();
            text += &fields.join(",");
            text += "\n";
        }
        text += line;
        text += "\n";
    }
    let table = Table::parse(&text, "leaky").unwrap();
    fails(table.at(26.0, 1.5, 1.0, 0.0, 1.5), "above the sweep's peak of 24");
    fails(table.at(26.0, 1.0, 0.5, 0.0, 1.0), "above the sweep's peak of 24");
    close("vgs", table.at(22.0, 1.0, 0.5, 0.0, 1.0).unwrap().vgs, 0.45);
}

/// A table whose every sweep has four rows at gm/ID 20, 24, 16 and 8, VGS 0.2 V apart and
/// running through the sweep's VT at gm/ID 20, with the current density scaled by `density`.
fn synthetic(
    axes: [&[f64]; 4],
    vt: impl Fn(f64, f64, f64) -> f64,
    density: impl Fn(f64, f64) -> f64,
) -> Table {
    let [widths, lengths, biases, drains] = axes;
    let mut text = format!("{HEADER}\n");
    for &w in widths {
        for &l in lengths {
            for &vsb in biases {
                for &vds in drains {
                    let threshold = vt(l, vsb, vds);
                    for (row, (gm_id, scale)) in [(20.0, 0.1), (24.0, 1.0), (16.0, 3.0), (8.0, 10.0)]
                        .iter()
                        .enumerate()
                    {
                        let vgs = threshold - 0.3 + 0.2 * row as f64;
                        text += &format!(
                            "{w},{l},{vsb},{vds},{vgs:.12},{:e},{gm_id},0.05,1e-15,5e-16,2e-16,{threshold:.12},1e9,1e-16,5e-17,5e-17\n",
                            density(w, l) * scale
                        );
                    }
                }
            }
        }
    }
    Table::parse(&text, "synthetic").unwrap()
}

#[test]
fn lookup_follows_the_body_effect_between_vsb_sweeps() {
    println!("VGS between VSB sweeps whose VT follows sqrt(0.8 + VSB)");
    let vt = |vsb: f64| 0.5 + 0.4 * ((0.8 + vsb).sqrt() - 0.8f64.sqrt());
    let table = synthetic(
        [&[1.0], &[1.0], &[0.0, 0.6, 1.2, 1.8], &[1.3]],
        |_, vsb, _| vt(vsb),
        |_, _| 1e-6,
    );

    // at gm/ID 20 every sweep sits at its VT, which a blend linear in VSB puts 4 mV low at 0.3 V
    for vsb in [0.1, 0.3, 0.45, 0.9, 1.5, 1.75] {
        let point = table.at(20.0, 1.0, 1.0, vsb, 1.3).unwrap();
        println!("VSB {vsb}: VGS {:.6} V against {:.6} V", point.vgs, vt(vsb));
        assert!(
            (point.vgs - vt(vsb)).abs() < 1e-6,
            "VGS {} at VSB {vsb}",
            point.vgs
        );
        assert!((point.vt - vt(vsb)).abs() < 1e-6, "VT {} at VSB {vsb}", point.vt);
    }
    let linear = 0.5 * (vt(0.0) + vt(0.6));
    assert!(vt(0.3) - linear > 3.9e-3, "{}", vt(0.3) - linear);
}

#[test]
fn lookup_follows_width_and_length_between_sweeps() {
    println!("current density a + b/W and a VT that is cubic in log L");
    let lengths = [0.45, 0.6, 0.8, 1.0, 1.5, 2.0];
    let vt = |l: f64| {
        let x = l.ln();
        0.6 + 0.05 * x - 0.03 * x * x + 0.01 * x * x * x
    };
    let density = |w: f64| 1e-6 * (1.0 + 0.5 / w);
    let table = synthetic(
        [&[1.0, 2.0, 5.0], &lengths, &[0.0], &[1.3]],
        |l, _, _| vt(l),
        |w, _| density(w),
    );

    // VT between lengths, near either end and in the middle
    for l in [0.5, 0.7, 0.9, 1.2, 1.8] {
        let point = table.at(20.0, 1.0, l, 0.0, 1.3).unwrap();
        println!("L {l}: VGS {:.6} V against {:.6} V", point.vgs, vt(l));
        assert!((point.vgs - vt(l)).abs() < 1e-9, "VGS {} at L {l}", point.vgs);
    }

    // Current density between widths, which gm/ID 20 meets at twice the sweep's density.
    // The blend is in log current, so a + b/W comes out 0.4 % low at 1.5 um, where a blend
    // linear in W would be 2.7 % high.
    for w in [1.25, 1.5, 3.0, 4.0] {
        let got = table.at(20.0, w, 1.0, 0.0, 1.3).unwrap().id_per_um / 2.0;
        println!("W {w}: {got:.4e} A/um against {:.4e} A/um", density(w));
        assert!((got / density(w) - 1.0).abs() < 0.005, "{got:e} at W {w}");
    }
}

#[test]
fn sweep_decks_stay_under_the_save_limit() {
    println!("vectors saved by each sweep deck");
    let corner = &skold::spec::corners()[0];
    let mut covered = Vec::new();
    for kind in [skold::pdk::MosKind::N, skold::pdk::MosKind::P] {
        for finger in skold::tables::FINGER_WIDTHS {
            for biases in skold::tables::VSB.chunks(skold::tables::VSB_PER_DECK) {
                let job = skold::tables::sweep_job(corner, kind, finger, biases);
                let save = job.deck.lines().find(|l| l.starts_with("save ")).unwrap();
                let vectors = save.split_whitespace().count() - 1;
                assert!(vectors < 1000, "{}: {vectors} vectors", job.name);
                if kind == skold::pdk::MosKind::N && finger == 1000 {
                    covered.extend_from_slice(biases);
                }
            }
        }
    }
    assert_eq!(covered, skold::tables::VSB);
}

/// wrdata files of one VSB sweep for every VDS, with `stuck` instances holding one value.
fn fake_sweep(folder: &std::path::Path, stuck: &[&str]) {
    let kind = skold::pdk::MosKind::N;
    let parameters = ["ids", "gm", "gds", "cgg", "cgs", "cgd", "cgsol", "cgdol", "vth"];
    let lengths = skold::tables::lengths(kind);
    fs::create_dir_all(folder).unwrap();
    for (k, vds) in skold::tables::VDS.iter().enumerate() {
        let mut names = vec!["v-sweep".to_string(), "v(g)".into(), "v(d)".into()];
        for index in 0..lengths.len() {
            for fingers in [1, 2] {
                for p in parameters {
                    names.push(skold::sim::probe(&format!("xm{index}_0_{fingers}"), kind, p));
                }
            }
        }
        let mut text = format!(" {}\n", names.join(" "));
        for row in 0..skold::tables::VGS_POINTS {
            let vg = row as f64 * 0.01;
            let mut values = vec![vg, vg, *vds];
            for index in 0..lengths.len() {
                for fingers in [1, 2] {
                    let top = stuck.contains(&format!("xm{index}_0_{fingers}").as_str());
                    let v = if top { 3.3 } else { vg };
                    let f = fingers as f64;
                    values.extend([
                        1e-9 + 1e-5 * v * v,
                        1e-10 + 2e-5 * v,
                        1e-7,
                        1e-15 * f,
                        5e-16 * f,
                        2e-16 * f,
                        1e-16,
                        1e-16,
                        0.6,
                    ]);
                }
            }
            let line: Vec<String> = values.iter().map(|v| format!("{v:e}")).collect();
            text += &format!(" {}\n", line.join(" "));
        }
        fs::write(folder.join(format!("sweep_{k}.txt")), text).unwrap();
    }
}

#[test]
fn a_sweep_that_ngspice_did_not_save_fails() {
    println!("sweep rows from saved and unsaved sweeps");
    let kind = skold::pdk::MosKind::N;
    let good = scratch("sweep_saved");
    fake_sweep(&good, &[]);
    let rows = skold::tables::sweep_rows(&good, kind, 1000, &[0.0]).unwrap();
    assert_eq!(
        rows.len(),
        skold::tables::VDS.len() * 9 * skold::tables::VGS_POINTS
    );
    Table::parse(&format!("{HEADER}\n{}\n", rows.join("\n")), "saved").unwrap();

    let stuck = scratch("sweep_stuck");
    fake_sweep(&stuck, &["xm4_0_1"]);
    fails(
        skold::tables::sweep_rows(&stuck, kind, 1000, &[0.0]),
        "xm4_0_1 carries 1.089e-4 A at VGS 0 and 1.089e-4 A at the top",
    );
}

use skold::tables::op::{predict, read_points, OpPoint};
use skold::tables::report::{gate_spread, largest};
use skold::tables::{fewest_fingers, on_grid, split};

fn point(id_ua: f64, finger_um: f64) -> OpPoint {
    OpPoint {
        device: "nmos".into(),
        gm_id: 24.0,
        id_ua,
        l_um: 0.5,
        vds: 1.0,
        vsb: 0.0,
        finger_um,
    }
}

#[test]
fn widths_meet_the_finger_edges_in_whole_nm() {
    println!("widths against finger edges of 1 and 5 um");
    let edges = (1000, 5000);

    // check floats that fall a hair short of a grid width
    assert_eq!(on_grid(0.4e-6 / 4e-7), 1000);
    assert_eq!(on_grid(0.9999999), 1000);
    assert_eq!(on_grid(3.9999999), 4000);
    assert_eq!(on_grid(1.0024), 1000);
    assert_eq!(on_grid(1.0026), 1005);

    // check the narrow edge, on it, 5 nm inside and 5 nm outside
    assert_eq!(split(1000, 1000, edges).unwrap(), (1000, 1));
    assert_eq!(split(1005, 1000, edges).unwrap(), (1005, 1));
    fails(split(995, 1000, edges), "0.995 um is narrower than one finger");
    assert_eq!(fewest_fingers(1000, false, edges).unwrap(), (1000, 1));
    assert_eq!(fewest_fingers(1005, false, edges).unwrap(), (1005, 1));
    fails(fewest_fingers(995, false, edges), "narrower than one finger");
    fails(fewest_fingers(1995, true, edges), "2 fingers of 0.995 um");
    assert_eq!(fewest_fingers(2000, true, edges).unwrap(), (1000, 2));

    // check the wide edge, where a wider finger splits in two
    assert_eq!(split(5000, 5000, edges).unwrap(), (5000, 1));
    assert_eq!(split(4995, 5000, edges).unwrap(), (4995, 1));
    assert_eq!(split(5005, 5000, edges).unwrap(), (2500, 2));
    assert_eq!(fewest_fingers(5000, false, edges).unwrap(), (5000, 1));
    assert_eq!(fewest_fingers(4995, false, edges).unwrap(), (4995, 1));
    assert_eq!(fewest_fingers(5005, false, edges).unwrap(), (2500, 2));
    assert_eq!(fewest_fingers(5020, false, edges).unwrap(), (2510, 2));

    // check 4 um asked on 1 um fingers
    assert_eq!(split(4000, 1000, edges).unwrap(), (1000, 4));
    assert_eq!(split(on_grid(3.9999999), 1000, edges).unwrap(), (1000, 4));
}

#[test]
fn predict_draws_widths_on_the_table_edges() {
    println!("predict at the finger edges of the small table (1 and 2 um)");
    let table = small();
    assert_eq!(table.finger_edges(), (1000, 2000));

    // At gm/ID 24 the 1 um sweep carries 4e-7 A/um and the 2 um sweep 4.84e-7 A/um,
    // so 0.4 uA on 1 um fingers asks for exactly 1 um.
    let cases = [
        (0.4, 1.0, Some((1000, 1))),
        (0.402, 1.0, Some((1005, 1))),
        (0.398, 1.0, None),
        (1.6, 1.0, Some((4000, 4))),
        (0.968, 2.0, Some((2000, 1))),
        (0.968 * 0.9975, 2.0, Some((1995, 1))),
        (0.968 * 1.0025, 2.0, Some((2000, 2))),
    ];
    for (id_ua, finger_um, expected) in cases {
        println!("predict {id_ua} uA on {finger_um} um fingers");
        let result = predict(&table, &point(id_ua, finger_um));
        match expected {
            Some((w_nm, fingers)) => {
                let prediction = result.unwrap();
                assert_eq!(
                    (prediction.w_nm, prediction.fingers),
                    (w_nm, fingers),
                    "{id_ua} uA"
                );
            }
            None => fails(result, "narrower than one finger of the tables"),
        }
    }
}

#[test]
fn predict_refuses_a_current_that_is_not_positive() {
    println!("predict with bad currents");
    let table = small();
    for id_ua in [f64::NAN, 0.0, -0.4, f64::INFINITY] {
        fails(predict(&table, &point(id_ua, 1.0)), "cannot be sized");
    }
}

#[test]
fn bad_points_files_fail() {
    println!("points files that must not load");
    fails(read_points(&scratch("never_written.toml")), "cannot read");

    let good = "[[point]]\ndevice = \"nmos\"\ngm_id = 12.0\nid_ua = 4.0\nl_um = 1.0\nvds = 1.3\nvsb = 0.3\nfinger_um = 2.0\n";
    let path = scratch("good_points.toml");
    fs::write(&path, good).unwrap();
    assert_eq!(read_points(&path).unwrap().len(), 1);

    let cases = [
        (
            "garbled.toml",
            good.replace("gm_id = 12.0", "gm_id = = 12.0"),
            "garbled.toml",
        ),
        (
            "device.toml",
            good.replace("\"nmos\"", "\"nokit\""),
            "unknown device nokit",
        ),
        (
            "key.toml",
            good.replace("vsb = 0.3", "vsb = 0.3\nvbs = 0.3"),
            "unknown field",
        ),
        ("missing.toml", good.replace("vds = 1.3\n", ""), "missing field"),
        (
            "nan.toml",
            good.replace("id_ua = 4.0", "id_ua = nan"),
            "point 1: id_ua = NaN",
        ),
        (
            "inf.toml",
            good.replace("l_um = 1.0", "l_um = inf"),
            "point 1: l_um = inf",
        ),
        (
            "zero.toml",
            good.replace("gm_id = 12.0", "gm_id = 0.0"),
            "point 1: gm_id = 0",
        ),
        ("body.toml", good.replace("vsb = 0.3", "vsb = -0.3"), "vsb = -0.3"),
        ("empty.toml", String::new(), "empty.toml"),
        ("none.toml", "point = []\n".to_string(), "no [[point]] to check"),
    ];
    for (name, text, expected) in cases {
        println!("points case {name}");
        let path = scratch(name);
        fs::write(&path, text).unwrap();
        fails(read_points(&path), expected);
    }

    // read the project's own points
    let own = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/op_points.toml");
    assert_eq!(read_points(&own).unwrap().len(), 32);
}

#[test]
fn report_picks_the_largest_error_and_gate_spread_in_either_order() {
    println!("report's largest error and gate-ratio spread, both orders");
    let errors = vec![
        error("tt", 1, "gm", 0.02),
        error("tt", 1, "gds", -0.07),
        error("ss_hot", 1, "gm", 0.05),
        error("tt", 2, "gm", 0.01),
    ];
    let mut reversed = errors.clone();
    reversed.reverse();
    for list in [&errors, &reversed] {
        close("point 1", largest(list, 1).unwrap(), 0.07);
        close("point 2", largest(list, 2).unwrap(), 0.01);
        fails(largest(list, 3), "point 3 has no figures");
    }

    let gates = vec![
        ("tt".to_string(), 1, 0.95e-15, 1.0e-15),
        ("tt".to_string(), 2, 0.90e-15, 1.0e-15),
        ("ff_cold".to_string(), 1, 1.01e-15, 1.0e-15),
    ];
    let mut reversed = gates.clone();
    reversed.reverse();
    for list in [&gates, &reversed] {
        let (low, high) = gate_spread(list).unwrap();
        close("least ratio", low, 0.90);
        close("greatest ratio", high, 1.01);
    }
    fails(gate_spread(&[]), "no AC gate capacitance");
}

/// A tables folder with one small table, and the report's other inputs.
fn report_inputs() -> (PathBuf, Vec<OpPoint>, Vec<(String, usize, f64, f64)>) {
    let folder = scratch("report_tables");
    fs::create_dir_all(folder.join("tt")).unwrap();
    fs::write(folder.join("tt/sg13_hv_nmos.csv"), small_text()).unwrap();
    let gates = vec![("tt".to_string(), 1, 0.95e-15, 1.0e-15)];
    (folder, vec![point(0.4, 1.0)], gates)
}

#[test]
fn report_fails_on_nothing_and_on_a_figure_that_is_not_a_number() {
    println!("report on an empty tables folder and on NaN figures");
    let (folder, points, gates) = report_inputs();
    let listed = PathBuf::from("op_points.toml");
    let errors = vec![
        error("tt", 1, "gm", 0.03),
        error("tt", 1, "gds", -0.02),
        error("tt", 1, "cgg", 0.01),
    ];
    let text = skold::tables::report::write(&points, &errors, &gates, &folder, &listed).unwrap();
    assert!(text.contains("| 1 | nmos | 24 | 0.4 |"), "{text}");
    assert!(text.contains("3.00 %"), "{text}");

    // check an empty tables folder and one that is not there
    let empty = scratch("no_tables");
    fs::create_dir_all(&empty).unwrap();
    fails(
        skold::tables::report::write(&points, &errors, &gates, &empty, &listed),
        "no tables in",
    );
    fails(
        skold::tables::report::write(&points, &errors, &gates, &scratch("never_made"), &listed),
        "cannot read",
    );

    // check a NaN figure, a point without figures and a NaN gate capacitance
    for bad in [f64::NAN, f64::INFINITY, 0.0] {
        let mut broken = errors.clone();
        broken[1].predicted = bad;
        fails(
            skold::tables::report::write(&points, &broken, &gates, &folder, &listed),
            "no sound figure",
        );
        fails(largest(&broken, 1), "no sound figure");
    }
    fails(
        skold::tables::report::write(&points, &errors[..0], &gates, &folder, &listed),
        "point 1 has no figures",
    );
    let broken = vec![("tt".to_string(), 1, f64::NAN, 1.0e-15)];
    fails(
        skold::tables::report::write(&points, &errors, &broken, &folder, &listed),
        "gate capacitance",
    );
    fails(
        skold::tables::report::write(&points, &errors, &[], &folder, &listed),
        "no AC gate capacitance",
    );
}

#[test]
fn judge_fails_on_a_figure_that_is_not_a_number_listed_or_not() {
    println!("judge with NaN and missing figures");
    let errors = vec![
        error("tt", 1, "gm", 0.02),
        error("tt", 1, "gds", 0.03),
        error("tt", 2, "gm", 0.01),
        error("tt", 2, "gds", 0.04),
    ];
    assert!(judge(&errors, "").failures.is_empty());

    // a NaN ranks as the worst error in either order, and fails even when listed
    let mut broken = errors.clone();
    broken[3].measured = f64::NAN;
    let mut reversed = broken.clone();
    reversed.reverse();
    for list in [&broken, &reversed] {
        let picked = worst(list);
        let gds = picked.iter().find(|e| e.parameter == "gds").unwrap();
        assert_eq!(gds.point, 2, "{picked:?}");
        let verdict = judge(list, "skold:miss:gmid_op_point2   gds NaN\n");
        assert!(
            verdict
                .failures
                .iter()
                .any(|f| f.contains("point 2 gds at tt has no sound figure")),
            "{:?}",
            verdict.failures
        );
    }

    // check a point that lacks one figure, and a run with no figures
    let verdict = judge(&errors[..3], "");
    assert_eq!(verdict.failures, ["point 2 has no gds at tt"]);
    let verdict = judge(&[], "");
    assert_eq!(verdict.failures, ["no figures to judge"]);
}

fn error(corner: &str, point: usize, parameter: &'static str, off: f64) -> Error {
    let measured = 2.5e-4;
    Error {
        corner: corner.into(),
        point,
        parameter,
        predicted: measured * (1.0 + off),
        measured,
    }
}

#[test]
fn agreement_limit_is_ten_percent_both_ways() {
    println!("agreement limit of {} %", 100.0 * LIMIT);
    assert_eq!(LIMIT, 0.10);
    for off in [0.099, -0.099] {
        let error = error("tt", 1, "gm", off);
        assert!((error.relative() - 0.099).abs() < 1e-9, "{}", error.relative());
        assert!(error.passes(), "{:+.1} % off fails", 100.0 * off);
    }
    for off in [0.101, -0.101] {
        assert!(
            !error("tt", 1, "gm", off).passes(),
            "{:+.1} % off passes",
            100.0 * off
        );
    }
}

#[test]
fn worst_keeps_the_largest_error_of_each_parameter_and_corner() {
    println!("worst errors in both input orders");
    let errors = vec![
        error("tt", 1, "gm", 0.05),
        error("tt", 1, "gds", 0.12),
        error("tt", 2, "gm", -0.08),
        error("tt", 2, "gds", 0.03),
        error("ss_hot", 1, "gm", 0.02),
        error("ss_hot", 1, "gds", -0.01),
        error("ss_hot", 2, "gm", 0.01),
        error("ss_hot", 2, "gds", -0.15),
    ];
    let expected = [
        ("tt", "gm", 2),
        ("tt", "gds", 1),
        ("ss_hot", "gm", 1),
        ("ss_hot", "gds", 2),
    ];

    // run forward and reversed
    let mut reversed = errors.clone();
    reversed.reverse();
    for list in [errors, reversed] {
        let picked = worst(&list);
        assert_eq!(picked.len(), expected.len(), "{picked:?}");
        for (corner, parameter, point) in expected {
            let found = picked
                .iter()
                .find(|e| e.corner == corner && e.parameter == parameter)
                .unwrap_or_else(|| panic!("no worst {parameter} at {corner}"));
            assert_eq!(found.point, point, "worst {parameter} at {corner}");
        }
    }
}

#[test]
fn judge_needs_every_miss_listed_and_every_listed_point_missing() {
    println!("judge against small pending texts");
    let errors = vec![
        error("tt", 1, "gm", 0.02),
        error("tt", 1, "gds", -0.04),
        error("tt", 2, "gm", 0.15),
        error("tt", 2, "gds", 0.03),
        error("ff_cold", 1, "gm", 0.01),
        error("ff_cold", 2, "gm", 0.02),
    ];

    // check an unlisted miss
    let verdict = judge(&errors, "");
    assert_eq!(verdict.failures.len(), 1, "{:?}", verdict.failures);
    assert!(
        verdict.failures[0].contains("skold:miss:gmid_op_point2"),
        "{:?}",
        verdict.failures
    );

    // check a listed miss
    let pending = "# check-op\nskold:miss:gmid_op_point2   nmos gm 15 % off at tt\n";
    let verdict = judge(&errors, pending);
    assert!(verdict.failures.is_empty(), "{:?}", verdict.failures);
    assert!(
        verdict.lines.iter().any(|line| line.contains("(listed)")),
        "{:?}",
        verdict.lines
    );

    // check a listed point that passes at every corner
    let pending = "skold:miss:gmid_op_point1   nmos\nskold:miss:gmid_op_point2   nmos\n";
    let verdict = judge(&errors, pending);
    assert_eq!(verdict.failures.len(), 1, "{:?}", verdict.failures);
    assert!(
        verdict.failures[0].contains("no longer misses"),
        "{:?}",
        verdict.failures
    );
    assert!(
        verdict.failures[0].contains("gmid_op_point1"),
        "{:?}",
        verdict.failures
    );

    // check that a commented row and a longer point number do not list point 2,
    // and that a row naming a point outside the run is stale
    let pending = "# skold:miss:gmid_op_point2\nskold:miss:gmid_op_point21   pmos\n";
    let verdict = judge(&errors, pending);
    assert_eq!(verdict.failures.len(), 2, "{:?}", verdict.failures);
    assert!(
        verdict.failures[0].contains("is not listed"),
        "{:?}",
        verdict.failures
    );
    assert!(
        verdict.failures[1].contains("gmid_op_point21 names no point of this run"),
        "{:?}",
        verdict.failures
    );
}

#[test]
fn garbled_ngspice_output_fails() {
    println!("wrdata files that must not be read");
    let header = " v-sweep         v(g)            v(d)\n";
    let good = " 0.000000000e+00  0.000000000e+00  1.700000000e+00\n 1.000000000e-02  1.000000000e-02  1.700000000e+00\n";

    // read a good file first, so the failures below are the garbling
    let path = scratch("good.txt");
    fs::write(&path, format!("{header}{good}")).unwrap();
    let data = read_data(&path).unwrap();
    assert_eq!(data.names, ["v-sweep", "v(g)", "v(d)"]);
    assert_eq!(data.column("v(g)").unwrap(), [0.0, 0.01]);

    let cases = [
        (
            "word.txt",
            format!("{header}{good} 2.0e-02  volts  1.7e+00\n"),
            "line 4",
        ),
        (
            "short.txt",
            format!("{header}{good} 2.0e-02  2.0e-02\n"),
            "line 4",
        ),
        ("long.txt", format!("{header} 0.0  0.0  1.7  0.0\n"), "line 2"),
        (
            "nan.txt",
            format!("{header}{good} 2.0e-02  nan  1.7e+00\n"),
            "line 4",
        ),
        ("inf.txt", format!("{header} 0.0  inf  1.7\n"), "line 2"),
        ("blank.txt", format!("{header}\n{good}"), "line 2"),
        ("header.txt", header.to_string(), "holds no data"),
        ("empty.txt", String::new(), "is empty"),
    ];
    for (name, text, expected) in cases {
        println!("wrdata case {name}");
        let path = scratch(name);
        fs::write(&path, text).unwrap();
        fails(read_data(&path), expected);
    }
    fails(read_data(&scratch("never_written.txt")), "cannot read");
}

#[test]
fn bad_tables_fail() {
    println!("tables that must not load");
    fails(Table::load(&scratch("never_written.csv")), "cannot read table");

    // check the header
    let text = small_text().replacen("gm_id", "gmid", 1);
    fails(Table::parse(&text, "case"), "not the table header");
    fails(Table::parse(SMALL, "case"), "not the table header");
    fails(Table::parse(HEADER, "case"), "holds no rows");

    // drop the last sweep
    let text = small_text();
    let kept: Vec<&str> = text
        .lines()
        .filter(|line| !line.starts_with("2,2,0,2,"))
        .collect();
    assert_eq!(kept.len(), 1 + 28);
    fails(
        Table::parse(&kept.join("\n"), "case"),
        "7 sweeps where the grid needs 8",
    );

    // drop one column and write nan
    let text = small_text().replacen("1.2e-06,16,0.16,", "1.2e-06,0.16,", 1);
    fails(Table::parse(&text, "case"), "case line 4: expected 16 numbers");
    let text = small_text().replacen("1.2e-06,16,0.16,", "nan,16,0.16,", 1);
    fails(Table::parse(&text, "case"), "case line 4");
    let text = small_text().replacen("1.2e-06,16,0.16,", "1.2e-06,sixteen,0.16,", 1);
    fails(Table::parse(&text, "case"), "case line 4: cannot parse");

    // drop one row of a sweep, then swap two rows of a sweep
    let text = small_text();
    let mut lines: Vec<&str> = text.lines().collect();
    let shortened: Vec<&str> = lines
        .iter()
        .enumerate()
        .filter(|(i, _)| *i != 2)
        .map(|(_, l)| *l)
        .collect();
    fails(
        Table::parse(&shortened.join("\n"), "case"),
        "a sweep is short or does not rise in VGS",
    );
    lines.swap(1, 2);
    fails(
        Table::parse(&lines.join("\n"), "case"),
        "a sweep is short or does not rise in VGS",
    );
}

fn table_path() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/tables/tt/sg13_hv_nmos.csv")
}

/// Rows of one sweep as (vgs, id_per_um, gm_id, vt), read until the sweep ends.
fn real_sweep(finger_um: f64, l_um: f64, vsb: f64, vds: f64) -> Vec<(f64, f64, f64, f64)> {
    let path = table_path();
    let file = fs::File::open(&path)
        .unwrap_or_else(|e| panic!("cannot open {}: {e}; run `make tables` first", path.display()));
    let mut lines = BufReader::new(file).lines();
    let header = lines.next().expect("the table is empty").unwrap();
    assert_eq!(header, HEADER, "{}: wrong header", path.display());

    let wanted = [finger_um, l_um, vsb, vds];
    let mut rows = Vec::new();
    for (number, line) in lines.enumerate() {
        let line = line.unwrap();
        let values: Vec<f64> = line
            .split(',')
            .map(|v| v.parse::<f64>())
            .collect::<Result<_, _>>()
            .unwrap_or_else(|_| panic!("{} line {}: cannot parse '{line}'", path.display(), number + 2));
        assert_eq!(values.len(), 16, "{} line {}", path.display(), number + 2);
        let matches = wanted.iter().zip(&values).all(|(a, b)| (a - b).abs() < 1e-9);
        if matches {
            rows.push((values[4], values[5], values[6], values[11]));
        } else if !rows.is_empty() {
            break;
        }
    }
    assert!(!rows.is_empty(), "{}: no sweep at {wanted:?}", path.display());
    rows
}

#[test]
fn weak_inversion_gm_id_matches_the_subthreshold_slope() {
    println!("weak inversion of sg13_hv_nmos at tt");
    let tt = skold::spec::corners()
        .into_iter()
        .find(|c| c.name == "tt")
        .expect("no tt corner in the locked limits");
    let thermal = 1.380649e-23 * (tt.temp + 273.15) / 1.602176634e-19;

    // take VGS 0.30 V and 0.34 V, well below VT, and gm/ID at 0.32 V
    let rows = real_sweep(1.0, 1.0, 0.0, 1.7);
    let row = |vgs: f64| {
        *rows
            .iter()
            .find(|r| (r.0 - vgs).abs() < 1e-6)
            .unwrap_or_else(|| panic!("no row at VGS {vgs}"))
    };
    let (low, middle, high) = (row(0.30), row(0.32), row(0.34));
    assert!(
        high.0 < high.3 - 0.2,
        "VGS {} is not weak inversion with VT {}",
        high.0,
        high.3
    );

    // n = (1/UT) dVGS/dln(ID)
    let n = (high.0 - low.0) / (thermal * (high.1 / low.1).ln());
    let expected = 1.0 / (n * thermal);
    println!(
        "UT {:.3} mV, n {n:.3}, 1/(n UT) {expected:.2} 1/V, table gm/ID {:.2} 1/V, VT {:.3} V",
        1e3 * thermal,
        middle.2,
        middle.3
    );
    assert!(n > 1.0 && n < 2.0, "slope factor {n}");
    assert!(
        (middle.2 / expected - 1.0).abs() <= 0.20,
        "table gm/ID {} against {expected}",
        middle.2
    );
}
