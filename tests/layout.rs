// Layout geometry and written views

use skold::layout::{self, geom::Rect};
use skold::pdk::{Layer, GRID};
use skold::spec::{parse, DEFAULT};
use skold::views;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Every cell, the OTAs and the capacitor arrays from the sizing that make writes before the
/// tests run.
fn cells() -> Vec<layout::Drawn> {
    let spec = parse(DEFAULT, "specs/cdc.toml").unwrap();
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/sizing.json");
    let text = std::fs::read_to_string(&path).expect("build/sizing.json is missing: run make size first");
    let sizing = skold::size::parse(&text, "build/sizing.json").unwrap();
    assert_eq!(sizing.otas.len(), 2, "ota1 and ota2 are sized");
    assert_eq!(sizing.mim.arrays.len(), 5, "five capacitor arrays are sized");
    let switch_cells = sizing.switch_cells(&spec, "build/sizing.json", "specs/cdc.toml").unwrap();
    let mut drawn = layout::cells(&spec, &sizing.otas, &switch_cells).unwrap();
    drawn.push(layout::cmp::drawn(&sizing.cmp, spec.process).unwrap());
    drawn.extend(layout::arrays(&spec, &sizing.mim.arrays).unwrap());
    drawn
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

/// Run `skold build` with the default spec and the sizing that make wrote.
fn build_into(out: &Path) {
    let _ = std::fs::remove_dir_all(out);
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let output = Command::new(env!("CARGO_BIN_EXE_skold"))
        .args(["build", "--spec", "specs/cdc.toml", "--sizing"])
        .arg(root.join("build/sizing.json"))
        .arg("--out")
        .arg(out)
        .current_dir(&root)
        .output()
        .unwrap();
    assert!(
        output.status.success(),
        "skold build into {} failed: {}",
        out.display(),
        String::from_utf8_lossy(&output.stderr)
    );
}

/// Bytes of every GDS and LEF of a build, by path below the build folder.
fn views_of(folder: &Path) -> BTreeMap<String, Vec<u8>> {
    let mut files = BTreeMap::new();
    for kind in ["gds", "lef"] {
        let Ok(entries) = std::fs::read_dir(folder.join(kind)) else {
            continue;
        };
        for entry in entries {
            let path = entry.unwrap().path();
            files.insert(
                format!("{kind}/{}", path.file_name().unwrap().to_string_lossy()),
                std::fs::read(&path).unwrap(),
            );
        }
    }
    files
}

/// Views that differ between two builds or that only one of them holds.
fn differences(first: &Path, second: &Path) -> Vec<String> {
    let (one, two) = (views_of(first), views_of(second));
    let mut found = Vec::new();
    for (name, bytes) in &one {
        match two.get(name) {
            None => found.push(format!("{name} is missing from {}", second.display())),
            Some(other) if other != bytes => found.push(format!("{name} differs")),
            Some(_) => {}
        }
    }
    for name in two.keys().filter(|name| !one.contains_key(*name)) {
        found.push(format!("{name} is missing from {}", first.display()));
    }
    found
}

#[test]
fn spec_to_layout_twice_gives_the_same_bytes() {
    let (first, second) = (scratch("build_first"), scratch("build_second"));
    println!("skold build into {}", first.display());
    build_into(&first);

    // GDS headers hold their dates to the second, so a date taken from the clock would differ
    std::thread::sleep(std::time::Duration::from_millis(1100));
    println!("skold build into {}", second.display());
    build_into(&second);

    // check that every cell has its views
    let views = views_of(&first);
    for drawn in cells() {
        let name = &drawn.circuit.name;
        for view in [format!("gds/{name}.gds"), format!("lef/{name}.lef")] {
            assert!(views.contains_key(&view), "{} holds no {view}", first.display());
        }
    }
    let found = differences(&first, &second);
    assert!(found.is_empty(), "{found:?}");
    println!("{} views equal byte for byte", views.len());

    // check that the comparison sees a GDS date one second later and a missing LEF, both ways
    let doctored = scratch("build_doctored");
    build_into(&doctored);
    let gds = doctored.join("gds/tgate.gds");
    let mut bytes = std::fs::read(&gds).unwrap();
    assert_eq!(&bytes[6..8], &[0x00, 0x1c], "BGNLIB is not the second record");
    bytes[21] ^= 1;
    std::fs::write(&gds, bytes).unwrap();
    std::fs::remove_file(doctored.join("lef/ota2.lef")).unwrap();
    for (a, b) in [(&first, &doctored), (&doctored, &first)] {
        let found = differences(a, b);
        println!("doctored build: {found:?}");
        assert_eq!(found.len(), 2, "{found:?}");
        assert!(found.iter().any(|f| f == "gds/tgate.gds differs"), "{found:?}");
        assert!(
            found.iter().any(|f| f.starts_with("lef/ota2.lef is missing")),
            "{found:?}"
        );
    }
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
