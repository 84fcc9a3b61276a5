// Command line

use crate::layout::{self, geom::GRID};
use crate::{netlist, spec, views};
use std::fs;
use std::path::{Path, PathBuf};

const USAGE: &str = "usage:
  skold build [--spec FILE] [--out DIR] [--sizing FILE]
                                          netlists, GDS and LEF of every cell into DIR (default build),
                                          the OTAs from FILE (default build/sizing.json)
  skold check [--spec FILE]               read and check a spec, write nothing
  skold tables [--out DIR] [--jobs N]    gm/ID and leakage tables of the locked corners into DIR (default build/tables)
  skold size [--spec FILE] [--tables DIR] [--out FILE]
                                          size the OTAs from the tables into FILE (default build/sizing.json)
  skold check-ota [--spec FILE] [--sizing FILE] [--netlists DIR] [--report FILE] [--pending FILE]
                                          the sized OTAs' device predictions against ngspice .op
  skold check-op [--points FILE] [--tables DIR] [--report FILE] [--pending FILE] [--jobs N]
                                          table predictions against ngspice .op at the locked corners;
                                          a point that misses fails unless FILE lists skold:miss:gmid_op_pointN
  skold device KIND --w UM --l UM [--fingers N] --out FILE.gds
                                          one bare device as skold draws it (nmos, pmos or cmim)
  skold help

Without --spec, the default spec compiled into skold is used.";

struct Options {
    spec: Option<PathBuf>,
    out: PathBuf,
    sizing: PathBuf,
}

fn options(args: &[String]) -> Result<Options, String> {
    let mut options = Options {
        spec: None,
        out: PathBuf::from("build"),
        sizing: PathBuf::from("build/sizing.json"),
    };
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        let mut value = || rest.next().cloned().ok_or(format!("{arg} needs a value"));
        match arg.as_str() {
            "--spec" => options.spec = Some(PathBuf::from(value()?)),
            "--out" => options.out = PathBuf::from(value()?),
            "--sizing" => options.sizing = PathBuf::from(value()?),
            other => return Err(format!("unknown argument {other}\n{USAGE}")),
        }
    }
    Ok(options)
}

fn load(path: &Option<PathBuf>) -> Result<(spec::Spec, String), String> {
    match path {
        Some(path) => {
            let origin = path.display().to_string();
            let text = fs::read_to_string(path).map_err(|e| format!("cannot read spec {origin}: {e}"))?;
            Ok((spec::parse(&text, &origin)?, origin))
        }
        None => Ok((
            spec::parse(spec::DEFAULT, "specs/cdc.toml")?,
            "specs/cdc.toml".to_string(),
        )),
    }
}

/// Generated files of every cell, by path, made in memory before any is written.
fn generate(
    spec: &spec::Spec,
    origin: &str,
    sizings: &[crate::size::ota::Sizing],
    out: &Path,
) -> Result<Vec<(PathBuf, Vec<u8>)>, String> {
    let mut files = Vec::new();
    for drawn in layout::cells(spec, sizings)? {
        let name = drawn.circuit.name.clone();
        let netlist = netlist::spice(&drawn.circuit, spec.process, origin);
        files.push((
            out.join("netlists").join(format!("{name}.spice")),
            netlist.into_bytes(),
        ));

        let off = drawn.cell.off_grid(GRID);
        if let Some((layer, rect)) = off.first() {
            return Err(format!(
                "{name}: {layer:?} box {rect:?} is off the {GRID} nm grid"
            ));
        }
        let mut gds = Vec::new();
        views::gds::library(&drawn.cell)
            .write(&mut gds)
            .map_err(|e| format!("cannot write the GDS of {name}: {e:?}"))?;
        files.push((out.join("gds").join(format!("{name}.gds")), gds));

        let lef = views::lef::abstract_of(&drawn.cell, drawn.power.as_deref(), drawn.ground.as_deref())?;
        files.push((out.join("lef").join(format!("{name}.lef")), lef.into_bytes()));
    }
    Ok(files)
}

/// The OTA sizes that `skold size` wrote.
pub fn read_sizing(path: &Path) -> Result<Vec<crate::size::ota::Sizing>, String> {
    let text = fs::read_to_string(path)
        .map_err(|e| format!("cannot read {}: {e} (run skold size first)", path.display()))?;
    serde_json::from_str(&text).map_err(|e| format!("{}: {e}", path.display()))
}

fn build(args: &[String]) -> Result<(), String> {
    let options = options(args)?;
    let (spec, origin) = load(&options.spec)?;
    let sizings = read_sizing(&options.sizing)?;
    let files = generate(&spec, &origin, &sizings, &options.out)?;
    for (path, bytes) in files {
        if let Some(folder) = path.parent() {
            fs::create_dir_all(folder).map_err(|e| format!("cannot make {}: {e}", folder.display()))?;
        }
        fs::write(&path, bytes).map_err(|e| format!("cannot write {}: {e}", path.display()))?;
        println!("skold: wrote {}", path.display());
    }
    Ok(())
}

fn check(args: &[String]) -> Result<(), String> {
    let options = options(args)?;
    let (spec, origin) = load(&options.spec)?;
    println!(
        "skold: {origin} is good: process {}, corners {}",
        spec.process,
        spec.corners.join(", ")
    );
    Ok(())
}

fn number(name: &str, text: Option<&String>) -> Result<f64, String> {
    let text = text.ok_or(format!("{name} needs a value"))?;
    text.parse().map_err(|_| format!("{name} {text}: not a number"))
}

fn device(args: &[String]) -> Result<(), String> {
    let kind = args.first().ok_or(format!("device needs a kind\n{USAGE}"))?;
    let (mut w, mut l, mut fingers, mut out) = (None, None, 1u32, None);
    let mut rest = args[1..].iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--w" => w = Some(number("--w", rest.next())?),
            "--l" => l = Some(number("--l", rest.next())?),
            "--fingers" => fingers = number("--fingers", rest.next())? as u32,
            "--out" => out = rest.next().map(PathBuf::from),
            other => return Err(format!("unknown argument {other}\n{USAGE}")),
        }
    }
    let process = crate::pdk::Process::Sg13g2Hv;
    let rules = process.rules();
    let w = spec::length("--w", w.ok_or("--w is needed")?)?;
    let l = spec::length("--l", l.ok_or("--l is needed")?)?;
    let out = out.ok_or("--out is needed")?;
    let mut cell = match kind.as_str() {
        "nmos" | "pmos" => {
            let mos = if kind == "nmos" {
                crate::pdk::MosKind::N
            } else {
                crate::pdk::MosKind::P
            };
            let limits = process.device(mos);
            if fingers == 0 || w % (fingers as i64 * GRID) != 0 {
                return Err(format!(
                    "--w does not split into {fingers} fingers on the {GRID} nm grid"
                ));
            }
            let finger = w / fingers as i64;
            if finger < limits.min_w || finger > limits.max_w || l < limits.min_l || l > limits.max_l {
                return Err(format!("{kind} of {w} nm by {l} nm is outside the kit's limits"));
            }
            layout::mos::device(&rules, mos, finger, l, fingers)
        }
        "cmim" => {
            if w < rules.mim_a.max(rules.tm1_a) || l < rules.mim_a.max(rules.tm1_a) {
                return Err(format!("cmim of {w} nm by {l} nm is below MIM.a or TM1.a"));
            }
            layout::mim::capacitor(&rules, w, l)
        }
        other => return Err(format!("unknown device kind {other} (nmos, pmos or cmim)")),
    };
    cell.name = "device".into();
    views::gds::write(&cell, &out)?;
    println!("skold: wrote {}", out.display());
    Ok(())
}

fn tables(args: &[String]) -> Result<(), String> {
    let (mut out, mut jobs) = (PathBuf::from("build/tables"), None);
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--out" => out = rest.next().map(PathBuf::from).ok_or("--out needs a value")?,
            "--jobs" => jobs = Some(number("--jobs", rest.next())? as usize),
            other => return Err(format!("unknown argument {other}\n{USAGE}")),
        }
    }
    let runner = crate::sim::Runner::new(Path::new("build/runs"), jobs);
    let corners = spec::corners();
    println!(
        "tables: {} corners, {} workers, runs in {}",
        corners.len(),
        runner.workers,
        runner.root.display()
    );
    for path in crate::tables::build(&runner, &corners, &out)? {
        println!("skold: wrote {path}");
    }
    Ok(())
}

fn check_op(args: &[String]) -> Result<(), String> {
    let mut points = PathBuf::from("tests/cases/op_points.toml");
    let mut tables = PathBuf::from("build/tables");
    let mut report = PathBuf::from("doc/gmid-tables.md");
    let mut pending = PathBuf::from("signoff/pending");
    let mut jobs = None;
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        let mut value = || {
            rest.next()
                .map(PathBuf::from)
                .ok_or(format!("{arg} needs a value"))
        };
        match arg.as_str() {
            "--points" => points = value()?,
            "--tables" => tables = value()?,
            "--report" => report = value()?,
            "--pending" => pending = value()?,
            "--jobs" => jobs = Some(number("--jobs", rest.next())? as usize),
            other => return Err(format!("unknown argument {other}\n{USAGE}")),
        }
    }
    let listed = crate::tables::op::read_points(&points)?;
    let runner = crate::sim::Runner::new(Path::new("build/runs"), jobs);
    let corners = spec::corners();
    let (errors, gates) = crate::tables::op::run(&runner, &corners, &tables, &listed)?;
    let text = crate::tables::report::write(&listed, &errors, &gates, &tables, &points)?;
    fs::write(&report, text).map_err(|e| format!("cannot write {}: {e}", report.display()))?;
    println!("skold: wrote {}", report.display());

    let worst = crate::tables::op::worst(&errors);
    for error in &worst {
        println!(
            "check-op: {} {} worst {:.1} % at point {}",
            error.corner,
            error.parameter,
            100.0 * error.relative(),
            error.point
        );
    }
    let listed =
        fs::read_to_string(&pending).map_err(|e| format!("cannot read {}: {e}", pending.display()))?;
    let verdict = crate::tables::op::judge(&errors, &listed);
    for line in &verdict.lines {
        println!("check-op: {line}");
    }
    if !verdict.failures.is_empty() {
        return Err(verdict.failures.join("; "));
    }
    println!(
        "check-op: {} figures, every miss listed in {}",
        errors.len(),
        pending.display()
    );
    Ok(())
}

fn size(args: &[String]) -> Result<(), String> {
    let (mut spec_path, mut tables, mut out) = (
        None,
        PathBuf::from("build/tables"),
        PathBuf::from("build/sizing.json"),
    );
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        let mut value = || {
            rest.next()
                .map(PathBuf::from)
                .ok_or(format!("{arg} needs a value"))
        };
        match arg.as_str() {
            "--spec" => spec_path = Some(value()?),
            "--tables" => tables = value()?,
            "--out" => out = value()?,
            other => return Err(format!("unknown argument {other}\n{USAGE}")),
        }
    }
    let (spec, _) = load(&spec_path)?;
    let loaded = crate::size::load_tables(&tables)?;
    let sizings = crate::size::size(&spec, &loaded)?;
    for sizing in &sizings {
        let gains: Vec<String> = sizing
            .predicted_gain_db
            .iter()
            .map(|(c, g)| format!("{c} {g:.1} dB"))
            .collect();
        println!(
            "size: {} gain {}, supply {:.1} uA",
            sizing.cell,
            gains.join(", "),
            sizing.supply_ua
        );
    }
    let text = serde_json::to_string_pretty(&sizings).map_err(|e| e.to_string())?;
    if let Some(folder) = out.parent() {
        fs::create_dir_all(folder).map_err(|e| format!("cannot make {}: {e}", folder.display()))?;
    }
    fs::write(&out, text + "\n").map_err(|e| format!("cannot write {}: {e}", out.display()))?;
    println!("skold: wrote {}", out.display());
    Ok(())
}

fn check_ota(args: &[String]) -> Result<(), String> {
    let mut spec_path = None;
    let mut sizing = PathBuf::from("build/sizing.json");
    let mut netlists = PathBuf::from("netlists");
    let mut report = PathBuf::from("doc/ota-op.md");
    let mut pending = PathBuf::from("signoff/pending");
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        let mut value = || {
            rest.next()
                .map(PathBuf::from)
                .ok_or(format!("{arg} needs a value"))
        };
        match arg.as_str() {
            "--spec" => spec_path = Some(value()?),
            "--sizing" => sizing = value()?,
            "--netlists" => netlists = value()?,
            "--report" => report = value()?,
            "--pending" => pending = value()?,
            other => return Err(format!("unknown argument {other}\n{USAGE}")),
        }
    }
    let (spec, _) = load(&spec_path)?;
    let sizings = read_sizing(&sizing)?;
    let specs: Vec<&spec::Ota> = sizings
        .iter()
        .map(|s| match s.cell.as_str() {
            "ota1" => Ok(&spec.ota1),
            "ota2" => Ok(&spec.ota2),
            other => Err(format!("{}: unknown cell {other}", sizing.display())),
        })
        .collect::<Result<_, _>>()?;
    let texts: Vec<String> = sizings
        .iter()
        .map(|s| {
            let path = netlists.join(format!("{}.spice", s.cell));
            fs::read_to_string(&path).map_err(|e| format!("cannot read {}: {e}", path.display()))
        })
        .collect::<Result<_, _>>()?;
    let runner = crate::sim::Runner::new(Path::new("build/runs"), None);
    let results = crate::size::check::run(&runner, &spec::corners(), &sizings, &specs, &texts)?;

    let listed =
        fs::read_to_string(&pending).map_err(|e| format!("cannot read {}: {e}", pending.display()))?;
    let mut text = String::from(
        "# OTA devices against ngspice\n\nThis page is written by `make check-ota` (`skold check-ota`). It holds \
         each OTA in unity feedback at its common-mode level with its two bias currents, runs an ngspice .op \
         at every locked corner, and compares gm, gds and Cgg of every device with what `skold size` \
         predicted from the tables at the same width and current. A figure passes within 10 %. A device \
         is named in signoff/pending as skold:miss:CELL_op_deviceN when it misses, N being its place in \
         build/sizing.json.\n\n",
    );
    let mut failures = Vec::new();
    for (sizing, (errors, levels)) in sizings.iter().zip(&results) {
        text.push_str(&crate::size::check::report(sizing, errors, levels));
        text.push('\n');
        let verdict = crate::tables::op::judge_listed(
            errors,
            &listed,
            &format!("skold:miss:{}_op_device", sizing.cell),
        );
        for line in &verdict.lines {
            println!("check-ota: {} {line}", sizing.cell);
        }
        failures.extend(verdict.failures);
    }
    fs::write(&report, text).map_err(|e| format!("cannot write {}: {e}", report.display()))?;
    println!("skold: wrote {}", report.display());
    if !failures.is_empty() {
        return Err(failures.join("; "));
    }
    println!("check-ota: every miss is listed in {}", pending.display());
    Ok(())
}

/// Run one command and return the exit code.
pub fn run(args: &[String]) -> i32 {
    let result = match args.first().map(String::as_str) {
        Some("build") => build(&args[1..]),
        Some("check") => check(&args[1..]),
        Some("device") => device(&args[1..]),
        Some("tables") => tables(&args[1..]),
        Some("size") => size(&args[1..]),
        Some("check-ota") => check_ota(&args[1..]),
        Some("check-op") => check_op(&args[1..]),
        Some("help") | Some("--help") | Some("-h") => {
            println!("{USAGE}");
            Ok(())
        }
        Some(other) => Err(format!("unknown command {other}\n{USAGE}")),
        None => Err(USAGE.to_string()),
    };
    match result {
        Ok(()) => 0,
        Err(message) => {
            eprintln!("skold: error: {message}");
            2
        }
    }
}
