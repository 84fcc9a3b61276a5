// tswitch layout and dummy

use skold::layout::{self, geom::Cell, geom::Rect, place};
use skold::pdk::{Layer, Process};
use skold::size::switches::{self, Device, Devices};
use skold::spec::{parse, DEFAULT};
use std::collections::BTreeMap;
use std::path::PathBuf;

/// DMID's metal keeps this far from T's in plan view, on every layer pair, so that no wire of
/// one runs beside or across the other. MN1's own drain and source strips lie 670 nm apart,
/// and the closest pieces are the via landings of the two nets, 555 nm apart corner to corner.
const CLEARANCE: i64 = 500;

const METALS: [Layer; 3] = [Layer::Metal1, Layer::Metal2, Layer::Metal3];
const VIAS: [(Layer, Layer, Layer); 2] = [
    (Layer::Via1, Layer::Metal1, Layer::Metal2),
    (Layer::Via2, Layer::Metal2, Layer::Metal3),
];

/// Overlap of two boxes in each direction, negative where they stand apart.
fn overlap(a: &Rect, b: &Rect) -> (i64, i64) {
    (a.x1.min(b.x1) - a.x0.max(b.x0), a.y1.min(b.y1) - a.y0.max(b.y0))
}

/// Whether two boxes share area or an edge of some length, which joins them.
fn joined(a: &Rect, b: &Rect) -> bool {
    let (x, y) = overlap(a, b);
    x >= 0 && y >= 0 && x + y > 0
}

/// Least distance between two boxes in plan view, 0 where they overlap.
fn distance(a: &Rect, b: &Rect) -> f64 {
    let (x, y) = overlap(a, b);
    let (dx, dy) = ((-x).max(0) as f64, (-y).max(0) as f64);
    dx.hypot(dy)
}

fn root(parents: &mut Vec<usize>, mut index: usize) -> usize {
    while parents[index] != index {
        parents[index] = parents[parents[index]];
        index = parents[index];
    }
    index
}

/// The metal shapes of a cell by net: each port by its label, and every piece that no label
/// reaches under the name "unlabelled N". Metal joins by touch and through vias.
fn nets(cell: &Cell) -> Result<BTreeMap<String, Vec<(Layer, Rect)>>, String> {
    let metal: Vec<(Layer, Rect)> = cell
        .shapes
        .iter()
        .filter(|(l, _)| METALS.contains(l))
        .copied()
        .collect();
    let mut parents: Vec<usize> = (0..metal.len()).collect();
    let join = |parents: &mut Vec<usize>, a: usize, b: usize| {
        let (ra, rb) = (root(parents, a), root(parents, b));
        parents[ra] = rb;
    };
    for a in 0..metal.len() {
        for b in a + 1..metal.len() {
            if metal[a].0 == metal[b].0 && joined(&metal[a].1, &metal[b].1) {
                join(&mut parents, a, b);
            }
        }
    }
    for (via, below, above) in VIAS {
        for (_, cut) in cell.shapes.iter().filter(|(l, _)| *l == via) {
            let landed = |layer: Layer| {
                metal
                    .iter()
                    .position(|(l, r)| *l == layer && overlap(r, cut).0 > 0 && overlap(r, cut).1 > 0)
            };
            match (landed(below), landed(above)) {
                (Some(a), Some(b)) => join(&mut parents, a, b),
                _ => return Err(format!("{via:?} at {cut:?} lands on no metal")),
            }
        }
    }

    // name each piece by the labels on it
    let mut names: BTreeMap<usize, String> = BTreeMap::new();
    for label in &cell.labels {
        let index = metal
            .iter()
            .position(|(l, r)| *l == label.layer && joined(r, &label.rect))
            .ok_or(format!("label {} sits on no metal", label.net))?;
        let piece = root(&mut parents, index);
        if let Some(other) = names.insert(piece, label.net.clone()) {
            if other != label.net {
                return Err(format!("{other} and {} are shorted", label.net));
            }
        }
    }
    let mut found: BTreeMap<String, Vec<(Layer, Rect)>> = BTreeMap::new();
    let mut unnamed: BTreeMap<usize, String> = BTreeMap::new();
    for (index, shape) in metal.iter().enumerate() {
        let piece = root(&mut parents, index);
        let count = unnamed.len();
        let name = match names.get(&piece) {
            Some(name) => name.clone(),
            None => unnamed
                .entry(piece)
                .or_insert(format!("unlabelled {count}"))
                .clone(),
        };
        found.entry(name).or_default().push(*shape);
    }
    Ok(found)
}

/// The least plan-view distance from any DMID shape to any T shape, T being the cell's one
/// unlabelled net.
fn dmid_to_t(cell: &Cell) -> Result<f64, String> {
    let found = nets(cell)?;
    let inner: Vec<&String> = found.keys().filter(|n| n.starts_with("unlabelled")).collect();
    if inner.len() != 1 {
        return Err(format!(
            "the tswitch has {} unlabelled nets, not T alone",
            inner.len()
        ));
    }
    let (dmid, t) = (found.get("DMID").ok_or("no DMID metal")?, &found[inner[0]]);
    let mut least = f64::INFINITY;
    for (_, a) in dmid {
        for (_, b) in t {
            least = least.min(distance(a, b));
        }
    }
    Ok(least)
}

fn spec() -> skold::spec::Spec {
    parse(DEFAULT, "specs/cdc.toml").unwrap()
}

/// The tswitch cell of the sizing that make wrote.
fn sized_cell() -> switches::Cell {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/sizing.json");
    let text = std::fs::read_to_string(&path).expect("build/sizing.json is missing: run make size first");
    let sizing = skold::size::parse(&text, "build/sizing.json").unwrap();
    let cells = sizing
        .switch_cells(&spec(), "build/sizing.json", "specs/cdc.toml")
        .unwrap();
    cells
        .into_iter()
        .find(|c| c.kind == "tswitch")
        .expect("the sizing has a tswitch")
}

fn draw(cell: &switches::Cell) -> Result<Cell, String> {
    let plans = layout::plans(std::slice::from_ref(cell))?;
    place::check_sizes(&plans[0], Process::Sg13g2Hv)?;
    place::draw(&plans[0], Process::Sg13g2Hv)
}

fn device(w_um: f64, fingers: u32) -> Device {
    Device {
        w_um,
        l_um: 0.45,
        fingers,
    }
}

#[test]
fn dmid_keeps_its_distance_from_t() {
    let sized = sized_cell();
    let cell = draw(&sized).unwrap();
    let gap = dmid_to_t(&cell).unwrap();
    println!("sized tswitch: DMID's metal {gap:.0} nm from T's");
    assert!(gap >= CLEARANCE as f64, "{gap:.0} nm");

    // the same holds from the least dummy to a dummy as wide as MN1
    let series = sized.devices.nmos.unwrap();
    for ratio in [0.5, 1.0] {
        let mut other = sized.clone();
        other.devices.dummy = Some(series.dummy(ratio));
        let gap = dmid_to_t(&draw(&other).unwrap()).unwrap();
        println!("dummy at {ratio} of MN1: {gap:.0} nm");
        assert!(gap >= CLEARANCE as f64, "{gap:.0} nm at ratio {ratio}");
    }
}

#[test]
fn dmid_metal_just_inside_the_clearance_is_found() {
    let cell = draw(&sized_cell()).unwrap();
    let found = nets(&cell).unwrap();
    let t = found.iter().find(|(n, _)| n.starts_with("unlabelled")).unwrap().1;
    let strips = |shapes: &Vec<(Layer, Rect)>| -> Vec<Rect> {
        shapes
            .iter()
            .filter(|(l, r)| *l == Layer::Metal1 && r.height() > 600)
            .map(|(_, r)| *r)
            .collect()
    };

    // MN1's drain and source strips are the closest tall Metal1 of the two nets
    let (dmid, strip) = strips(&found["DMID"])
        .into_iter()
        .flat_map(|a| strips(t).into_iter().map(move |b| (a, b)))
        .min_by(|(a, b), (c, d)| distance(a, b).total_cmp(&distance(c, d)))
        .unwrap();
    let y = (dmid.y0.max(strip.y0) + dmid.y1.min(strip.y1)) / 2;

    assert_eq!(distance(&dmid, &strip), 670.0);

    // a Metal1 spur from DMID's strip that stops 495 or 500 nm short of T's
    for (reach, clear) in [(CLEARANCE - 5, false), (CLEARANCE, true)] {
        let mut doctored = cell.clone();
        doctored.add(
            Layer::Metal1,
            Rect::new(dmid.x1 - 10, y - 100, strip.x0 - reach, y + 100),
        );
        let gap = dmid_to_t(&doctored).unwrap();
        println!("spur {reach} nm short of T: {gap:.0} nm");
        assert_eq!(gap >= CLEARANCE as f64, clear, "{gap:.0} nm");
    }
}

#[test]
fn nets_refuse_shorts_and_stray_vias() {
    let cell = draw(&sized_cell()).unwrap();

    // a Metal1 bridge from DMID's strip to the substrate ring shorts DMID to VSS
    let found = nets(&cell).unwrap();
    let dmid = found["DMID"].iter().find(|(l, _)| *l == Layer::Metal1).unwrap().1;
    let ring = found["VSS"].iter().map(|(_, r)| *r).min_by_key(|r| r.y0).unwrap();
    let mut shorted = cell.clone();
    shorted.add(Layer::Metal1, Rect::new(dmid.x0, ring.y0, dmid.x1, dmid.y1));
    assert!(nets(&shorted).unwrap_err().contains("shorted"));

    // a via outside every metal lands on nothing
    let mut stray = cell.clone();
    let corner = cell.bbox().unwrap();
    stray.add(Layer::Via1, Rect::new(corner.x1 + 1000, 0, corner.x1 + 1190, 190));
    assert!(nets(&stray).unwrap_err().contains("lands on no metal"));

    // a second unlabelled piece is not T alone
    let mut floating = cell.clone();
    floating.add(
        Layer::Metal2,
        Rect::new(corner.x1 + 1000, 0, corner.x1 + 2000, 200),
    );
    assert!(dmid_to_t(&floating).unwrap_err().contains("2 unlabelled nets"));
}

#[test]
fn multi_finger_tswitch_is_refused() {
    let mut cell = sized_cell();
    cell.devices.nmos = Some(device(4.0, 2));
    cell.devices.dummy = Some(device(2.8, 2));
    let message = draw(&cell).unwrap_err();
    assert!(message.contains("interleave DMID with T"), "{message}");

    let mut bare = sized_cell();
    bare.devices.dummy = None;
    assert!(draw(&bare).unwrap_err().contains("lacks its dummy"));
}

#[test]
fn dummy_follows_the_ratio_on_the_grid() {
    // 0.9 um at 0.68 is 612 nm, 610 on the grid; 0.683 gives 614.7, so 615
    assert_eq!(device(0.9, 1).dummy(0.68), device(0.61, 1));
    assert_eq!(device(0.9, 1).dummy(0.683), device(0.615, 1));
    assert_eq!(device(0.9, 1).dummy(0.5), device(0.45, 1));
    assert_eq!(device(0.9, 1).dummy(1.0), device(0.9, 1));

    // the ratio applies to each finger
    assert_eq!(device(4.0, 2).dummy(0.7), device(2.8, 2));
    assert_eq!(device(0.9, 1).dummy(0.68).l_um, 0.45);
}

#[test]
fn dummy_under_the_kit_width_is_refused_when_drawn() {
    // 0.3 um at 0.98 is 295 nm, under the kit's 0.3 um
    let mut cell = sized_cell();
    cell.devices.nmos = Some(device(0.3, 1));
    cell.devices.dummy = Some(device(0.3, 1).dummy(0.98));
    let message = draw(&cell).unwrap_err();
    assert!(
        message.contains("tswitch.MND: finger width 0.295 um"),
        "{message}"
    );
}

#[test]
fn shared_tswitch_cell_takes_its_dummy_from_the_widest_device_in_either_order() {
    let sized = |name: &str, w: f64| {
        let series = device(w, 1);
        let dummy = series.dummy(0.7);
        switches::Sized {
            name: name.into(),
            kind: "tswitch".into(),
            cell: "tswitch".into(),
            nodes: ["VCMR".into(), "DMID".into()],
            on: "A_d".into(),
            devices: Devices {
                nmos: Some(series),
                pmos: Some(Device {
                    w_um: 0.3,
                    l_um: 0.4,
                    fingers: 1,
                }),
                dummy: Some(dummy),
            },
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
            dummy: Some(switches::DummyRule {
                ratio: 0.7,
                w_um: dummy.w_um,
                reason: String::new(),
            }),
        }
    };
    let (narrow, wide) = (sized("one", 0.6), sized("two", 0.9));
    for pair in [[narrow.clone(), wide.clone()], [wide, narrow]] {
        let drawn = switches::cells(&pair);
        assert_eq!(drawn.len(), 1);
        assert_eq!(drawn[0].devices.nmos, Some(device(0.9, 1)));
        assert_eq!(drawn[0].devices.dummy, Some(device(0.63, 1)));
    }
}

#[test]
fn sizing_writes_the_dummy_rule_of_the_spec() {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/sizing.json");
    let sizing = skold::size::parse(&std::fs::read_to_string(&path).unwrap(), "build/sizing.json").unwrap();
    let ratio = spec()
        .switches
        .iter()
        .find(|s| s.name == "tsw")
        .unwrap()
        .dummy_ratio
        .unwrap();
    let tsw = sizing.switches.switches.iter().find(|s| s.name == "tsw").unwrap();
    let rule = tsw.dummy.as_ref().expect("the tswitch has its dummy rule");
    let (series, dummy) = (tsw.devices.nmos.unwrap(), tsw.devices.dummy.unwrap());
    println!("{}", rule.reason);
    assert_eq!(rule.ratio, ratio);
    assert_eq!(dummy, series.dummy(ratio));
    assert_eq!(rule.w_um, dummy.w_um);
    assert!(rule.reason.contains("tswitch dummy study"));

    // a tgate has no dummy rule and draws half-size dummies
    let s_fb = sizing
        .switches
        .switches
        .iter()
        .find(|s| s.name == "s_fb")
        .unwrap();
    assert!(s_fb.dummy.is_none() && s_fb.devices.dummy.is_none());
}

#[test]
fn tswitch_leakage_counts_its_own_dummy() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let tables = switches::Tables::load(&root.join("build/tables")).expect("build/tables is missing");
    let spec = spec();
    let tsw = spec.switches.iter().find(|s| s.name == "tsw").unwrap();
    let with = |dummy: f64| Devices {
        nmos: Some(device(0.9, 1)),
        pmos: Some(Device {
            w_um: 0.3,
            l_um: 0.4,
            fingers: 1,
        }),
        dummy: Some(device(dummy, 1)),
    };

    // each on dummy adds its width times the table's current at both ends
    let at =
        |dummy: f64| switches::node_leakage(tsw, &with(dummy), &tables, "DMID", [1.5, 1.5], 3.6).unwrap();
    let per_um = tables.nmos.at(0.45, 3.6 - 1.5, 0.0, 1.5).unwrap();
    let (narrow, wide) = (at(0.45), at(0.9));
    println!(
        "DMID leakage {:.4} pA with a 0.45 um dummy, {:.4} pA with 0.9 um",
        narrow * 1e12,
        wide * 1e12
    );
    assert!(((wide - narrow) / (2.0 * 0.45 * per_um) - 1.0).abs() < 1e-9);

    // a tswitch without its dummy is refused
    let mut bare = with(0.45);
    bare.dummy = None;
    assert!(
        switches::node_leakage(tsw, &bare, &tables, "DMID", [1.5, 1.5], 3.6)
            .unwrap_err()
            .contains("no dummy")
    );
}
