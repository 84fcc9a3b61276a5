// MIM units, arrays and the kit's capacitor figures

use skold::layout::geom::Rect;
use skold::layout::mimarray::{self, Plan};
use skold::pdk::{Layer, Process, Rules};
use skold::size::caps::Capacitor;
use skold::size::units::{self, Choice, MimModel};
use skold::spec::{parse, DEFAULT};
use std::path::Path;

fn model() -> MimModel {
    units::read_model(&units::kit_folder(Process::Sg13g2Hv))
        .expect("the kit's capacitor models under $PDK_ROOT")
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * b.abs().max(1.0)
}

#[test]
fn kit_figures_are_read_from_the_model_files() {
    let model = model();
    println!("cap_cmim: {model:?}");
    assert!(close(model.area_ff_um2, 1.5));
    assert!(close(model.edge_ff_um, 0.04));
    assert!(close(model.mismatch_pct_um, 1.0));
    assert!(close(model.overlap_ff_um2, 0.042708));

    // ngspice gives 151.6 fF for 10 by 10 um and 152.0 fF for 5 by 20 um
    assert!(close(model.unit_ff(10_000, 10_000), 151.6));
    assert!(close(model.unit_ff(5_000, 20_000), 152.0));
    assert!(close(model.mismatch_pct(100.0), 0.1));
}

#[test]
fn a_missing_or_garbled_model_file_fails() {
    let missing = units::read_model(Path::new("/nonexistent/libs.tech")).unwrap_err();
    assert!(missing.contains("cannot read"), "{missing}");

    let kit = units::kit_folder(Process::Sg13g2Hv);
    let read = |name: &str| std::fs::read_to_string(kit.join(name)).unwrap();
    let texts = [
        read("ngspice/models/cornerCAP.lib"),
        read("ngspice/models/capacitors_mod.lib"),
        read("ngspice/models/capacitors_mod_mismatch.lib"),
        read("magic/ihp-sg13g2-extract.tech"),
    ];
    let parse = |texts: &[String; 4], origin: &str| {
        units::parse_model(&texts[0], &texts[1], &texts[2], &texts[3], origin)
    };
    parse(&texts, "kit").unwrap();

    // spoil one text at a time
    let cases: [(&str, usize, &str, &str, &str); 13] = [
        (
            "no typical corner",
            0,
            ".LIB cap_typ\n",
            ".LIB cap_other\n",
            "no section cap_typ",
        ),
        (
            "garbled area",
            0,
            "cap_carea = 1.5E-15",
            "cap_carea = 1.5X-15",
            "not a number",
        ),
        (
            "no area",
            0,
            "cap_carea = 1.5E-15",
            "cap_area = 1.5E-15",
            "sets no cap_carea",
        ),
        ("no edge", 1, " CJSW=40E-18", "", "no CJSW"),
        (
            "negative edge",
            1,
            "CJSW=40E-18",
            "CJSW=-40E-18",
            "not a positive number",
        ),
        ("foreign area", 1, "CJ=cap_carea", "CJ=1.5E-15", "CJ of cmim_core"),
        ("no model", 1, "cmim_core", "other_core", "no cmim_core"),
        ("other scale", 2, "sqrt(l*w*1e12)", "(l*w*1e12)", "1/sqrt(area)"),
        (
            "three sigmas",
            2,
            "(mm_ok != 1 ? 0 : 1)",
            "(mm_ok != 1 ? 0 : 3)",
            "as one sigma",
        ),
        ("no agauss", 2, "agauss(1, 0.01,", "gauss(1, 0.01,", "agauss"),
        (
            "no nominal variant",
            3,
            "variants ()\n",
            "variants (x)\n",
            "no nominal variant",
        ),
        (
            "no overlap",
            3,
            "allm6 metal6 allm5 metal5 42.708",
            "allm6 metal6 allm4 metal4 42.708",
            "no overlap",
        ),
        (
            "garbled overlap",
            3,
            "allm6 metal6 allm5 metal5 42.708",
            "allm6 metal6 allm5 metal5 4x.708",
            "not a number",
        ),
    ];
    for (name, index, from, to, expected) in cases {
        let mut spoilt = texts.clone();
        assert!(spoilt[index].contains(from), "{name}: nothing to spoil");
        spoilt[index] = spoilt[index].replace(from, to);
        let error = parse(&spoilt, name).unwrap_err();
        println!("{name}: {error}");
        assert!(error.contains(expected), "{name}: {error}");
    }
}

fn layout(choice: &Choice) -> Vec<(u32, u32, u32)> {
    choice.fits.iter().map(|f| (f.count, f.rows, f.columns)).collect()
}

#[test]
fn unit_choice_takes_the_least_area_in_either_order() {
    let (rules, model) = (Rules::sg13g2(), model());
    let capacitors = [1.0, 0.2, 2.0];
    let sides: Vec<i64> = (5000..=8000).step_by(5).collect();
    let up = units::choose(&rules, &model, &capacitors, &sides, 0.005).unwrap();
    let down: Vec<i64> = sides.iter().rev().copied().collect();
    let back = units::choose(&rules, &model, &capacitors, &down, 0.005).unwrap();
    println!(
        "chosen: side {} nm, area {} nm2, {:?}",
        up.side,
        up.area_nm2,
        layout(&up)
    );
    assert_eq!(up, back);

    // check the layout against every side alone
    let alone: Vec<Choice> = sides
        .iter()
        .filter_map(|&side| units::choose(&rules, &model, &capacitors, &[side], 0.005).ok())
        .collect();
    assert!(alone.len() > 1);
    let least = alone.iter().map(|c| c.area_nm2).min().unwrap();
    let of_least: Vec<&Choice> = alone.iter().filter(|c| c.area_nm2 == least).collect();
    assert!(of_least.iter().any(|c| layout(c) == layout(&up)));
    for choice in alone.iter().filter(|c| layout(c) == layout(&up)) {
        assert!(up.worst_error <= choice.worst_error);
    }

    // take unequal capacitors in the other order
    let swapped = units::choose(&rules, &model, &[2.0, 0.2, 1.0], &sides, 0.005).unwrap();
    assert_eq!(swapped.side, up.side);
    let mut reversed = up.fits.clone();
    reversed.reverse();
    assert_eq!(swapped.fits, reversed);
}

#[test]
fn a_count_just_past_the_tolerance_fails() {
    let (rules, model) = (Rules::sg13g2(), model());
    let unit = model.unit_ff(10_000, 10_000) / 1000.0;
    let fit = units::Grids::default().least(&rules, 10_000, 4).unwrap();
    let between = model.between_pf(unit, &fit);
    println!(
        "4 units of 10 um: {between} pF with {} fF of overlap",
        1000.0 * model.wiring_pf(&fit)
    );
    assert!(between > 4.0 * unit);
    for (scale, passes) in [(1.0049, true), (1.0051, false), (0.9951, true), (0.9949, false)] {
        let result = units::choose(&rules, &model, &[between * scale], &[10_000], 0.005);
        println!("asked {scale} times as much: {result:?}");
        assert_eq!(result.is_ok(), passes, "scale {scale}");
        if let Ok(choice) = result {
            assert_eq!(choice.fits[0], fit);
        }
    }
}

#[test]
fn a_unit_below_the_least_plate_fails() {
    let (rules, model) = (Rules::sg13g2(), model());
    let error = units::choose(&rules, &model, &[0.1], &[1640, 1635], 0.5).unwrap_err();
    assert!(error.contains("least plate"), "{error}");
    units::choose(&rules, &model, &[0.1], &[1640, 1645], 0.5).unwrap();
    assert_eq!(units::sides(&rules)[0], 1640);
    assert_eq!(*units::sides(&rules).last().unwrap(), 75_000);

    let plan = |w: i64, l: i64| Plan {
        cell: "small".into(),
        w,
        l,
        rows: 2,
        columns: 2,
        count: 4,
    };
    mimarray::draw(&rules, &plan(1640, 1640)).unwrap();
    for (w, l) in [(1635, 1640), (1640, 1635)] {
        let error = mimarray::draw(&rules, &plan(w, l)).unwrap_err();
        assert!(error.contains("least plate"), "{error}");
    }
}

#[test]
fn a_count_that_breaks_the_centroid_is_refused() {
    let rules = Rules::sg13g2();
    for (rows, columns, count, expected) in [
        (2, 2, 3, "common centroid"),
        (2, 4, 7, "common centroid"),
        (3, 3, 10, "common centroid"),
        (2, 2, 2, "fall apart"),
        (3, 3, 4, "fall apart"),
        (2, 2, 0, "nothing to draw"),
    ] {
        let plan = Plan {
            cell: "odd".into(),
            w: 6000,
            l: 6000,
            rows,
            columns,
            count,
        };
        let error = mimarray::draw(&rules, &plan).unwrap_err();
        println!("{count} units on {rows} by {columns}: {error}");
        assert!(error.contains(expected), "{error}");
    }
}

fn shapes(cell: &skold::layout::geom::Cell, layer: Layer) -> Vec<Rect> {
    cell.shapes
        .iter()
        .filter(|(l, _)| *l == layer)
        .map(|(_, r)| *r)
        .collect()
}

#[test]
fn array_units_sit_on_a_grid_centred_in_their_ring() {
    let rules = Rules::sg13g2();
    for (w, l, rows, columns, count) in [
        (6000, 6000, 2, 2, 4),
        (5880, 5880, 3, 7, 19),
        (5880, 5880, 5, 8, 38),
        (18_205, 18_205, 4, 5, 20),
        (6000, 9000, 3, 3, 7),
        (6000, 6000, 3, 3, 8),
        (7000, 7000, 1, 3, 1),
    ] {
        let plan = Plan {
            cell: "grid".into(),
            w,
            l,
            rows,
            columns,
            count,
        };
        println!("{count} units of {w} by {l} nm on {rows} by {columns}");
        let border = mimarray::ring_gap(&rules, w, l) + mimarray::least_plate(&rules) + rules.mim_c;
        let (circuit, cell) = mimarray::draw(&rules, &plan).unwrap();
        let bbox = cell.bbox().unwrap();
        assert_eq!(
            (bbox.width(), bbox.height()),
            mimarray::footprint(&rules, w, l, rows, columns)
        );

        // check each unit's place against the grid
        let mims = shapes(&cell, Layer::Mim);
        let mut units: Vec<(i64, i64)> = mims
            .iter()
            .filter(|r| r.width() == w && r.height() == l)
            .map(|r| (r.x0, r.y0))
            .collect();
        units.sort_by_key(|&(x, y)| (y, x));
        let expected: Vec<(i64, i64)> = mimarray::places(rows, columns, count)
            .unwrap()
            .into_iter()
            .map(|(row, column)| {
                (
                    border + column as i64 * (w + rules.mim_b),
                    border + row as i64 * (l + rules.mim_b),
                )
            })
            .collect();
        assert_eq!(units, expected);

        // the top plate's overlap outside the MIM is its TopMetal1 inside the ring less the MIM under it
        let (last_x, last_y) = (
            border + columns as i64 * (w + rules.mim_b),
            border + rows as i64 * (l + rules.mim_b),
        );
        let outside: i64 = shapes(&cell, Layer::TopMetal1)
            .iter()
            .filter(|r| r.x0 > border - 1000 && r.y0 > border - 1000 && r.x1 < last_x && r.y1 < last_y)
            .map(|r| {
                let under: i64 = mims
                    .iter()
                    .map(|m| {
                        (r.x1.min(m.x1) - r.x0.max(m.x0)).max(0) * (r.y1.min(m.y1) - r.y0.max(m.y0)).max(0)
                    })
                    .sum();
                r.area() - under
            })
            .sum();
        let overlap = mimarray::overlap(&rules, w, l, rows, columns, count).unwrap();
        println!("  overlap outside the MIM {:.2} um2", overlap as f64 / 1e6);
        assert_eq!(overlap, outside);

        // the units' centroid is the array's centre
        let sum_x: i64 = units.iter().map(|(x, _)| 2 * x + w).sum();
        let sum_y: i64 = units.iter().map(|(_, y)| 2 * y + l).sum();
        assert_eq!(sum_x, count as i64 * (bbox.x0 + bbox.x1));
        assert_eq!(sum_y, count as i64 * (bbox.y0 + bbox.y1));

        // check the dummy ring and the schematic
        let dummies = mims.len() - units.len();
        assert_eq!(dummies as u32, 2 * (rows + columns));
        assert_eq!(shapes(&cell, Layer::TopVia1).len(), 4);
        let top = circuit
            .capacitors
            .iter()
            .filter(|c| c.top == "TOP" && c.bottom == "BOT")
            .count();
        let shorted = circuit
            .capacitors
            .iter()
            .filter(|c| c.top == "DUM" && c.bottom == "DUM")
            .count();
        assert_eq!((top, shorted), (count as usize, dummies));
        assert_eq!(circuit.ports, ["TOP", "BOT", "DUM"]);
        let labels: Vec<(&str, Layer)> = cell.labels.iter().map(|l| (l.net.as_str(), l.layer)).collect();
        assert_eq!(
            labels,
            [
                ("TOP", Layer::TopMetal1),
                ("BOT", Layer::Metal5),
                ("DUM", Layer::Metal5)
            ]
        );
    }
}

#[test]
fn sized_capacitors_are_drawn_within_the_tolerance_with_one_unit_a_group() {
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    let (rules, model) = (spec.process.rules(), model());
    let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let text = std::fs::read_to_string(root.join("build/sizing.json")).expect("run make size first");
    let caps = skold::size::parse(&text, "build/sizing.json").unwrap().caps;
    let sized = units::size(&rules, &model, &caps).unwrap();
    let cells: Vec<&str> = sized.arrays.iter().map(|a| a.cell.as_str()).collect();
    assert_eq!(cells, ["ccds", "cint1", "cs2", "cdac2", "cint2"]);
    for array in &sized.arrays {
        println!(
            "{}: {} units of {} nm, {:.4} pF against {:.4} pF",
            array.cell, array.count, array.unit_w_nm, array.drawn_pf, array.sized_pf
        );
        assert_eq!(Some(array.sized_pf), caps.pf(&array.capacitor));
        assert!(array.error_pct.abs() <= 100.0 * units::COUNT_TOLERANCE);
        assert!(close(
            array.drawn_pf,
            array.count as f64 * model.unit_ff(array.unit_w_nm, array.unit_l_nm) / 1000.0
        ));
        mimarray::draw(&rules, &array.plan()).unwrap();
    }
    for (group, _) in units::GROUPS {
        let mut sides: Vec<i64> = sized
            .arrays
            .iter()
            .filter(|a| a.group == group)
            .map(|a| a.unit_w_nm)
            .collect();
        sides.dedup();
        assert_eq!(sides.len(), 1, "{group} shares one unit");
    }
    let text = units::bench_values(&sized.arrays);
    for cell in cells {
        assert!(text.contains(&format!(".csparam {cell}_sized_pf=")), "{text}");
    }

    // check the arrays against the capacitors they were sized for
    sized.check(&caps).unwrap();
    let mut moved = caps.clone();
    moved.capacitors[1].pf *= 1.01;
    assert!(sized.check(&moved).unwrap_err().contains("run skold size again"));
    let mut doubled = sized.clone();
    doubled.arrays.push(doubled.arrays[0].clone());
    assert!(doubled.check(&caps).unwrap_err().contains("has 2 arrays"));
    let mut lost = sized.clone();
    lost.arrays.remove(3);
    assert!(lost.check(&caps).unwrap_err().contains("c_dac2 has 0 arrays"));
    let mut stray = sized.clone();
    let mut extra = stray.arrays[2].clone();
    extra.capacitor = "c_ref".into();
    stray.arrays.push(extra);
    let error = stray.check(&caps).unwrap_err();
    assert!(error.contains("draws no capacitor"), "{error}");

    // refuse a capacitor of no group and a missing one
    let mut extra = caps.clone();
    extra.capacitors.push(Capacitor {
        name: "c_ref".into(),
        pf: 1.0,
        reason: "a stray".into(),
    });
    let error = units::size(&rules, &model, &extra).unwrap_err();
    assert!(error.contains("c_ref belongs to no MIM group"), "{error}");
    let mut short = caps.clone();
    short.capacitors.retain(|c| c.name != "c_dac2");
    let error = units::size(&rules, &model, &short).unwrap_err();
    assert!(error.contains("no capacitor c_dac2"), "{error}");
}

#[test]
fn least_grid_holds_the_count_in_the_least_footprint() {
    let rules = Rules::sg13g2();
    for count in [1, 4, 6, 7, 19, 38, 41] {
        let fit = units::Grids::default().least(&rules, 6000, count).unwrap();

        // try every grid with at most five places left free, both ways round
        let mut areas = Vec::new();
        for rows in 1..=count + 5 {
            for columns in 1..=count + 5 {
                let free = (rows * columns).checked_sub(count);
                if free.is_some_and(|free| free <= 5) && mimarray::places(rows, columns, count).is_ok() {
                    let (width, height) = mimarray::footprint(&rules, 6000, 6000, rows, columns);
                    areas.push(width * height);
                }
            }
        }
        println!(
            "{count} units: {} by {}, least of {} grids",
            fit.rows,
            fit.columns,
            areas.len()
        );
        assert_eq!(Some(fit.area_nm2), areas.iter().min().copied());
        assert!(fit.rows <= fit.columns);
    }
}

/// The mim_cap bench on the committed schematics at tt, with `include` in place of the values
/// that skold build wrote, and the figures it printed by name.
fn bench_on_schematics(name: &str, include: &str) -> Result<Vec<(String, f64)>, String> {
    let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let bench = std::fs::read_to_string(root.join("benches/mim_cap.sp")).unwrap();
    let (title, body) = bench.split_once('\n').unwrap();
    let mut deck = format!("{title}\n.lib cornerCAP.lib cap_typ\n");
    for cell in ["ccds", "cint1", "cs2", "cdac2", "cint2"] {
        deck.push_str(&std::fs::read_to_string(root.join(format!("netlists/{cell}.spice"))).unwrap());
    }
    deck.push_str(&body.replace(".include $ROOT/build/benches/mim_arrays.inc", include));
    let runner = skold::sim::Runner::new(
        &std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("mim_cap"),
        Some(2),
    );
    let folder = runner.run(&skold::sim::Job {
        name: name.into(),
        deck,
        outputs: vec![],
    })?;
    let log = std::fs::read_to_string(folder.join("run.log")).unwrap();
    Ok(log
        .lines()
        .filter_map(|line| line.split_once(" = "))
        .filter_map(|(key, value)| Some((key.trim().to_string(), value.trim().parse().ok()?)))
        .collect())
}

#[test]
fn bench_measures_each_schematic_array_at_its_drawn_value() {
    let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let text = std::fs::read_to_string(root.join("build/sizing.json")).expect("run make size first");
    let sizing = skold::size::parse(&text, "build/sizing.json").unwrap();
    let include = units::bench_values(&sizing.mim.arrays);
    println!("running mim_cap on the schematics at tt");
    let figures = bench_on_schematics("schematics", &include).unwrap();
    let figure = |name: &str| {
        figures
            .iter()
            .find(|(key, _)| key == name)
            .unwrap_or_else(|| panic!("the bench printed no {name}"))
            .1
    };
    assert_eq!(figures.len(), 25, "{figures:?}");
    for array in &sizing.mim.arrays {
        let cell = &array.cell;
        println!(
            "{cell}: {} pF against {:.6} pF drawn",
            figure(&format!("{cell}_pf")),
            array.drawn_pf
        );

        // the schematic has no wiring, so the bench gives the drawn value
        assert!((figure(&format!("{cell}_pf")) / array.drawn_pf - 1.0).abs() < 1e-5);
        let error_pct = 100.0 * (array.drawn_pf / array.sized_pf - 1.0);
        assert!((figure(&format!("{cell}_err_pct")) - error_pct).abs() < 1e-3);
        assert!(figure(&format!("{cell}_wiring_ff")).abs() < 0.05);
        assert!(figure(&format!("{cell}_top_ff")).abs() < 0.05);
        assert!(figure(&format!("{cell}_bot_ff")).abs() < 0.05);
    }

    // a missing include and one without cdac2's values fail
    let error = bench_on_schematics("missing", ".include /nonexistent/mim_arrays.inc").unwrap_err();
    println!("missing: {error}");
    let garbled: String = include
        .lines()
        .filter(|line| !line.contains("cdac2"))
        .collect::<Vec<_>>()
        .join("\n");
    let error = bench_on_schematics("garbled", &garbled).unwrap_err();
    println!("garbled: {error}");
}
