// Layout geometry and written views

use skold::layout::{self, geom::Rect};
use skold::pdk::{Layer, GRID};
use skold::spec::{parse, DEFAULT};
use skold::views;
use std::collections::BTreeMap;
use std::path::PathBuf;

/// Every cell, the OTAs from the sizing that make writes before the tests run.
fn cells() -> Vec<layout::Drawn> {
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/sizing.json");
    let sizings = skold::cli::read_sizing(&path).expect("build/sizing.json is missing: run make size first");
    assert_eq!(sizings.len(), 2, "ota1 and ota2 are sized");
    layout::cells(&spec, &sizings).unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("layout");
    std::fs::create_dir_all(&folder).unwrap();
    folder.join(name)
}

#[test]
fn every_shape_is_on_the_grid() {
    for drawn in cells() {
        let cell = drawn.cell;
        println!("grid of {}", cell.name);
        assert!(
            cell.off_grid(GRID).is_empty(),
            "{}: {:?}",
            cell.name,
            cell.off_grid(GRID)
        );
    }

    // one box 5 nm off in each direction is caught
    let mut cell = cells().remove(0).cell;
    cell.add(Layer::Metal1, Rect::new(0, 0, 402, 400));
    cell.add(Layer::Metal1, Rect::new(3, 0, 400, 400));
    assert_eq!(cell.off_grid(GRID).len(), 2);
}

#[test]
fn gds_read_back_has_the_drawn_areas() {
    for drawn in cells() {
        let cell = drawn.cell;
        println!("reading back {}", cell.name);
        let mut expected = cell.layer_areas();
        let mut pins: BTreeMap<Layer, Vec<Rect>> = BTreeMap::new();
        for label in &cell.labels {
            pins.entry(label.layer.pin().unwrap().0)
                .or_default()
                .push(label.rect);
        }
        for (layer, rects) in pins {
            expected.insert(layer, skold::layout::geom::union_area(&rects));
        }

        let path = scratch(&format!("{}.gds", cell.name));
        views::gds::write(&cell, &path).unwrap();
        let read = views::gds::layer_areas(&path).unwrap();
        assert_eq!(read, expected);
        assert!(read.values().all(|area| *area > 0));
    }
}

#[test]
fn missing_or_garbled_gds_fails() {
    assert!(views::gds::layer_areas(&scratch("no_such.gds")).is_err());
    let garbled = scratch("garbled.gds");
    std::fs::write(&garbled, b"this is not a GDS stream").unwrap();
    assert!(views::gds::layer_areas(&garbled).is_err());
}

#[test]
fn same_spec_gives_the_same_gds_bytes() {
    let cell = cells().remove(1).cell;
    let mut first = Vec::new();
    let mut second = Vec::new();
    views::gds::library(&cell).write(&mut first).unwrap();
    views::gds::library(&cell).write(&mut second).unwrap();
    assert_eq!(first, second);
}

#[test]
fn lef_has_a_pin_for_every_port() {
    for drawn in cells() {
        let cell = drawn.cell;
        println!("LEF of {}", cell.name);
        let text = views::lef::abstract_of(&cell, drawn.power.as_deref(), drawn.ground.as_deref()).unwrap();
        let path = scratch(&format!("{}.lef", cell.name));
        std::fs::write(&path, &text).unwrap();
        let library = lef21::LefLibrary::open(&path).unwrap();
        let pins: Vec<String> = library.macros[0].pins.iter().map(|p| p.name.clone()).collect();
        assert_eq!(pins, drawn.circuit.ports);
        let bbox = cell.bbox().unwrap();
        assert_eq!((bbox.x0, bbox.y0), (0, 0), "the origin is the lower left corner");
    }
}
