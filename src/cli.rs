// Command line

use crate::layout;
use crate::pdk::{MosKind, Process, GRID};
use crate::{netlist, spec, views};
use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

const USAGE: &str = "usage:
  skold build [--spec FILE] [--out DIR] [--sizing FILE]
                                          netlists, GDS and LEF of every cell into DIR (default build),
                                          the OTAs from FILE (default build/sizing.json)
  skold check [--spec FILE]               read and check a spec, write nothing
  skold tables [--spec FILE] [--out DIR] [--jobs N]
                                          gm/ID tables of the spec's corners and the leakage tables
                                          into DIR (default build/tables)
  skold size [--spec FILE] [--tables DIR] [--out FILE] [--jobs N]
                                          size the OTAs at tt and predict them at the spec's corners,
                                          and the capacitors from the OTAs' output ranges and the
                                          loop's swing, into FILE (default build/sizing.json)
  skold swing [--spec FILE]               largest |u1| and |u2| of the ideal loop with unit
                                          coefficients over the swing histogram's DC inputs and
                                          sines, as JSON
  skold noise [--spec FILE] [--sizing FILE] [--tables DIR] [--out FILE] [--report FILE] [--parameters FILE]
                                          the noise budget at the spec's corners into FILE (default
                                          build/noise.json), its page (default build/doc/noise.md) and
                                          the deck parameters of the noise benches (default
                                          build/noise/network.spice)
  skold check-ota [--spec FILE] [--sizing FILE] [--netlists DIR] [--report FILE] [--pending FILE] [--jobs N]
                                          every OTA's device predictions against ngspice .op at the
                                          spec's corners
  skold check-op [--points FILE] [--tables DIR] [--report FILE] [--pending FILE] [--jobs N]
                                          table predictions against ngspice .op at the locked corners;
                                          a point that misses fails unless FILE lists skold:miss:gmid_op_pointN
  skold check-switches [--spec FILE] [--sizing FILE] [--tables DIR] [--netlists DIR] [--report FILE]
                       [--pending FILE] [--jobs N]
                                          every switch's on-resistance at ss_hot and every counting
                                          switch's leakage at ff and 85 C in ngspice, against its
                                          limits and the sizing; writes the switch guide FILE
  skold device KIND --w UM --l UM [--fingers N] --out FILE.gds
                                          one bare device as skold draws it (nmos, pmos or cmim)
  skold rules                             the kit's drawn rules that skold draws to, one a line: NAME VALUE UNIT
  skold help

Without --spec, the default spec compiled into skold is used.";

/// `--name value` pairs of one command, each name allowed once.
struct Flags(BTreeMap<String, String>);

impl Flags {
    fn parse(args: &[String], known: &[&str]) -> Result<Flags, String> {
        let mut values = BTreeMap::new();
        let mut rest = args.iter();
        while let Some(arg) = rest.next() {
            if !known.contains(&arg.as_str()) {
                return Err(format!("unknown argument {arg}\n{USAGE}"));
            }
            let value = rest.next().ok_or(format!("{arg} needs a value"))?;
            if values.insert(arg.clone(), value.clone()).is_some() {
                return Err(format!("{arg} is given twice"));
            }
        }
        Ok(Flags(values))
    }

    fn path(&self, name: &str, default: &str) -> PathBuf {
        PathBuf::from(self.0.get(name).map(String::as_str).unwrap_or(default))
    }

    fn spec(&self) -> Option<PathBuf> {
        self.0.get("--spec").map(PathBuf::from)
    }

    fn number(&self, name: &str) -> Result<Option<f64>, String> {
        self.0
            .get(name)
            .map(|text| text.parse().map_err(|_| format!("{name} {text}: not a number")))
            .transpose()
    }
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
    switch_cells: &[crate::size::switches::Cell],
    arrays: &crate::size::units::Arrays,
    vcm: &crate::size::vcm::Vcm,
    bias: &crate::size::bias::Sizing,
    logic: Vec<layout::Drawn>,
    cmp: &crate::size::cmp::Sizing,
    out: &Path,
) -> Result<Vec<(PathBuf, Vec<u8>)>, String> {
    let mut files = Vec::new();
    let mut drawn = layout::cells(spec, sizings, switch_cells)?;
    drawn.push(layout::bias::draw(bias, spec.process)?);
    drawn.extend(logic);
    drawn.push(layout::cmp::drawn(cmp, spec.process)?);
    files.push((
        out.join("benches").join("bias_loads.inc"),
        layout::bias::bench_values(spec, sizings, bias)?.into_bytes(),
    ));
    drawn.extend(layout::arrays(spec, &arrays.arrays)?);
    drawn.extend(layout::vcm_cells(spec, vcm)?);
    files.push((
        out.join("benches").join("mim_arrays.inc"),
        crate::size::units::bench_values(&arrays.arrays).into_bytes(),
    ));
    for drawn in drawn {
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

pub fn read_sizing_file(path: &Path) -> Result<crate::size::SizingFile, String> {
    let text = fs::read_to_string(path)
        .map_err(|e| format!("cannot read {}: {e} (run skold size first)", path.display()))?;
    crate::size::parse(&text, &path.display().to_string())
}

/// Write a report, making its folder first.
fn write_report(path: &Path, text: &str) -> Result<(), String> {
    if let Some(folder) = path.parent() {
        fs::create_dir_all(folder).map_err(|e| format!("cannot make {}: {e}", folder.display()))?;
    }
    fs::write(path, text).map_err(|e| format!("cannot write {}: {e}", path.display()))
}

/// The OTA sizes of `spec`, refused when they were sized from another spec or lack an OTA,
/// a device or a corner.
pub fn read_sizing_for(
    path: &Path,
    spec: &spec::Spec,
    spec_origin: &str,
) -> Result<Vec<crate::size::ota::Sizing>, String> {
    read_sizing_file(path)?.for_spec(spec, &path.display().to_string(), spec_origin)
}

fn build(args: &[String]) -> Result<(), String> {
    let flags = Flags::parse(args, &["--spec", "--out", "--sizing"])?;
    let (spec, origin) = load(&flags.spec())?;
    let sizing_path = flags.path("--sizing", "build/sizing.json");
    let sizing = read_sizing_file(&sizing_path)?;
    let arrays = sizing.mim.clone();
    let bias = sizing.bias.clone();
    let cmp = sizing.cmp.clone();
    arrays
        .check(&sizing.caps)
        .map_err(|e| format!("{}: {e}", sizing_path.display()))?;
    let switch_cells = sizing.switch_cells(&spec, &sizing_path.display().to_string(), &origin)?;
    let logic = layout::logic_cells(&spec, &sizing)?;
    let loads = crate::size::edrv::bench_values(&sizing.clkgen, &sizing.edrv);
    let vcm = sizing.vcm.clone();
    let sizings = sizing.for_spec(&spec, &sizing_path.display().to_string(), &origin)?;
    let out = flags.path("--out", "build");
    let mut files = generate(
        &spec,
        &origin,
        &sizings,
        &switch_cells,
        &arrays,
        &vcm,
        &bias,
        logic,
        &cmp,
        &out,
    )?;
    files.push((out.join("benches").join("logic_loads.inc"), loads.into_bytes()));
    for (path, bytes) in files {
        if let Some(folder) = path.parent() {
            fs::create_dir_all(folder).map_err(|e| format!("cannot make {}: {e}", folder.display()))?;
        }
        fs::write(&path, bytes).map_err(|e| format!("cannot write {}: {e}", path.display()))?;
        crate::say!("skold: wrote {}", path.display());
    }
    Ok(())
}

fn check(args: &[String]) -> Result<(), String> {
    let flags = Flags::parse(args, &["--spec"])?;
    let (spec, origin) = load(&flags.spec())?;
    crate::say!(
        "skold: {origin} is good: process {}, corners {}",
        spec.process,
        spec.corners.join(", ")
    );
    Ok(())
}

fn device(args: &[String]) -> Result<(), String> {
    let kind = args.first().ok_or(format!("device needs a kind\n{USAGE}"))?;
    let flags = Flags::parse(&args[1..], &["--w", "--l", "--fingers", "--out"])?;
    let w = flags.number("--w")?;
    let l = flags.number("--l")?;
    let fingers = flags.number("--fingers")?.unwrap_or(1.0) as u32;
    let out = flags.0.get("--out").map(PathBuf::from);
    let process = Process::Sg13g2Hv;
    let rules = process.rules();
    let w = spec::length("--w", w.ok_or("--w is needed")?)?;
    let l = spec::length("--l", l.ok_or("--l is needed")?)?;
    let out = out.ok_or("--out is needed")?;
    let mut cell = match kind.as_str() {
        "nmos" | "pmos" => {
            let mos = MosKind::from_name(kind).unwrap();
            if fingers == 0 || w % (fingers as i64 * GRID) != 0 {
                return Err(format!(
                    "--w does not split into {fingers} fingers on the {GRID} nm grid"
                ));
            }
            let finger = w / fingers as i64;
            process.check_mos(kind, mos, finger, l)?;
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
    crate::say!("skold: wrote {}", out.display());
    Ok(())
}

fn rules(args: &[String]) -> Result<(), String> {
    Flags::parse(args, &[])?;
    for (name, value, unit) in Process::Sg13g2Hv.rules().named() {
        crate::say!("{name} {value} {unit}");
    }
    Ok(())
}

fn tables(args: &[String]) -> Result<(), String> {
    let flags = Flags::parse(args, &["--spec", "--out", "--jobs"])?;
    let (spec, _) = load(&flags.spec())?;
    let out = flags.path("--out", "build/tables");
    let jobs = flags.number("--jobs")?.map(|n| n as usize);
    let runner = crate::sim::Runner::new(Path::new("build/runs"), jobs);
    let corners = spec.run_corners();
    crate::say!(
        "tables: corners {} and the leakage corner, {} workers, runs in {}",
        spec.corners.join(", "),
        runner.workers,
        runner.root.display()
    );
    for path in crate::tables::build(&runner, &corners, &out)? {
        crate::say!("skold: wrote {path}");
    }
    Ok(())
}

fn check_op(args: &[String]) -> Result<(), String> {
    let flags = Flags::parse(args, &["--points", "--tables", "--report", "--pending", "--jobs"])?;
    let points = flags.path("--points", "tests/cases/op_points.toml");
    let tables = flags.path("--tables", "build/tables");
    let report = flags.path("--report", "build/doc/gmid-tables.md");
    let pending = flags.path("--pending", "signoff/pending");
    let jobs = flags.number("--jobs")?.map(|n| n as usize);
    let listed = crate::tables::op::read_points(&points)?;
    let runner = crate::sim::Runner::new(Path::new("build/runs"), jobs);
    let corners = spec::corners();
    let (errors, gates) = crate::tables::op::run(&runner, &corners, &tables, &listed)?;
    let text = crate::tables::report::write(&listed, &errors, &gates, &tables, &points)?;
    write_report(&report, &text)?;
    crate::say!("skold: wrote {}", report.display());

    let worst = crate::tables::op::worst(&errors);
    for error in &worst {
        crate::say!(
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
        crate::say!("check-op: {line}");
    }
    if !verdict.failures.is_empty() {
        return Err(verdict.failures.join("; "));
    }
    crate::say!(
        "check-op: {} figures, every miss listed in {}",
        errors.len(),
        pending.display()
    );
    Ok(())
}

fn size(args: &[String]) -> Result<(), String> {
    let flags = Flags::parse(args, &["--spec", "--tables", "--out", "--jobs"])?;
    let spec_path = flags.spec();
    let tables = flags.path("--tables", "build/tables");
    let out = flags.path("--out", "build/sizing.json");
    let jobs = flags.number("--jobs")?.map(|n| n as usize);
    let (spec, _) = load(&spec_path)?;
    let loaded = crate::size::load_tables(&tables, &spec.run_corners())?;
    let switch_tables = crate::size::switches::Tables::load(&tables)?;
    let runner = crate::sim::Runner::new(Path::new("build/runs"), jobs);
    let sized = crate::size::size(&spec, &loaded, &switch_tables, &runner)?;
    for sizing in &sized.otas {
        let gains: Vec<String> = sizing
            .predicted_gain_db
            .iter()
            .map(|(c, g)| format!("{c} {g:.1} dB"))
            .collect();
        crate::say!(
            "size: {} gain {}, supply {:.1} uA",
            sizing.cell,
            gains.join(", "),
            sizing.supply_ua
        );
    }
    crate::say!(
        "size: a1 {:.4}, c2 {:.4}, d2 {:.4}; {}",
        sized.caps.a1,
        sized.caps.c2,
        sized.caps.d2,
        sized
            .caps
            .capacitors
            .iter()
            .map(|c| format!("{} {:.3} pF", c.name, c.pf))
            .collect::<Vec<_>>()
            .join(", ")
    );
    crate::say!(
        "size: cmp offset bar {:.1} mV, sigma {:.1} mV predicted, decision {}",
        sized.cmp.offset_bar_mv,
        sized.cmp.sigma_mv,
        sized
            .cmp
            .decision_ns
            .iter()
            .map(|(c, t)| format!("{c} {t:.2} ns"))
            .collect::<Vec<_>>()
            .join(", ")
    );
    for switch in &sized.switches.switches {
        let size = |device: Option<crate::size::switches::Device>| {
            device.map_or("-".to_string(), |d| format!("{}/{}", d.w_um, d.l_um))
        };
        let leak = switch
            .leakage
            .iter()
            .map(|l| format!("{:.3} pA at {} V", l.pa, l.vdd))
            .collect::<Vec<_>>();
        crate::say!(
            "size: {} n {} p {} um, R_on {:.0} ohm, tau {:.1} ns{}",
            switch.name,
            size(switch.devices.nmos),
            size(switch.devices.pmos),
            switch.r_on,
            switch.tau_ns,
            if leak.is_empty() { String::new() } else { format!(", leaks {}", leak.join(" and ")) }
        );
    }
    let text = serde_json::to_string_pretty(&sized).map_err(|e| e.to_string())?;
    if let Some(folder) = out.parent() {
        fs::create_dir_all(folder).map_err(|e| format!("cannot make {}: {e}", folder.display()))?;
    }
    fs::write(&out, text + "\n").map_err(|e| format!("cannot write {}: {e}", out.display()))?;
    crate::say!("skold: wrote {}", out.display());
    Ok(())
}

fn swing(args: &[String]) -> Result<(), String> {
    use crate::size::caps;
    let flags = Flags::parse(args, &["--spec"])?;
    let (spec, _) = load(&flags.spec())?;
    let m = &spec.modulator;
    let dc = caps::swing_dc(1.0, 1.0, 1.0, m.full_scale);
    let sine = caps::swing_sine(1.0, 1.0, 1.0, m.full_scale, m.osr);
    crate::say!(
        "{{\"dc\": {{\"inputs\": {}, \"cycles\": {}, \"u1_max\": {:?}, \"u2_max\": {:?}}}, \
         \"sine\": {{\"cycles\": {}, \"u1_max\": {:?}, \"u2_max\": {:?}}}}}",
        caps::swing_inputs(m.full_scale).len(),
        caps::SWING_CYCLES,
        dc.0,
        dc.1,
        caps::SINE_CYCLES,
        sine.0,
        sine.1
    );
    Ok(())
}

fn noise(args: &[String]) -> Result<(), String> {
    let flags = Flags::parse(
        args,
        &[
            "--spec",
            "--sizing",
            "--tables",
            "--out",
            "--report",
            "--parameters",
        ],
    )?;
    let (spec, origin) = load(&flags.spec())?;
    let sizing_path = flags.path("--sizing", "build/sizing.json");
    let sizing = read_sizing_file(&sizing_path)?;
    if sizing.spec_digest != spec.digest() {
        return Err(format!(
            "{} was sized from another spec than {origin}: run skold size --spec {origin}",
            sizing_path.display()
        ));
    }
    let tables = crate::size::load_tables(&flags.path("--tables", "build/tables"), &spec.run_corners())?;
    let budget = crate::size::noise::budget(&spec, &sizing, &tables)?;
    for corner in &budget.corners {
        let shares: Vec<String> = corner
            .terms
            .iter()
            .map(|t| {
                format!(
                    "{} {:.1} %{}",
                    t.name,
                    100.0 * t.share,
                    if t.over() { " (over)" } else { "" }
                )
            })
            .collect();
        crate::say!(
            "noise: {} DR {:.1} dB, {}",
            corner.inputs.corner,
            corner.dr_db,
            shares.join(", ")
        );
    }
    match budget.least_sum_c_pf {
        Some(pf) => crate::say!(
            "noise: least sum C for {:.0} dB at every corner {pf:.2} pF",
            budget.dr_row_db
        ),
        None => crate::say!(
            "noise: no sum C up to 100 pF gives {:.0} dB at every corner",
            budget.dr_row_db
        ),
    }

    let out = flags.path("--out", "build/noise.json");
    let text = serde_json::to_string_pretty(&budget).map_err(|e| e.to_string())?;
    write_report(&out, &(text + "\n"))?;
    crate::say!("skold: wrote {}", out.display());
    let parameters = flags.path("--parameters", "build/noise/network.spice");
    write_report(&parameters, &crate::size::noise::bench_parameters(&budget, &spec))?;
    crate::say!("skold: wrote {}", parameters.display());
    let report = flags.path("--report", "build/doc/noise.md");
    write_report(&report, &crate::size::noise::report(&budget))?;
    crate::say!("skold: wrote {}", report.display());
    Ok(())
}

fn check_ota(args: &[String]) -> Result<(), String> {
    let flags = Flags::parse(
        args,
        &[
            "--spec",
            "--sizing",
            "--netlists",
            "--report",
            "--pending",
            "--jobs",
        ],
    )?;
    let sizing = flags.path("--sizing", "build/sizing.json");
    let netlists = flags.path("--netlists", "netlists");
    let report = flags.path("--report", "build/doc/ota-op.md");
    let pending = flags.path("--pending", "signoff/pending");
    let jobs = flags.number("--jobs")?.map(|n| n as usize);
    let (spec, origin) = load(&flags.spec())?;
    let sizings = read_sizing_for(&sizing, &spec, &origin)?;
    let specs: Vec<&spec::Ota> = crate::size::otas(&spec).iter().map(|(_, ota)| *ota).collect();

    // refuse stale rows before any simulation
    let listed =
        fs::read_to_string(&pending).map_err(|e| format!("cannot read {}: {e}", pending.display()))?;
    let cells: Vec<&str> = sizings.iter().map(|s| s.cell.as_str()).collect();
    let stale = crate::size::check::stale_rows(&cells, &listed);
    if !stale.is_empty() {
        return Err(stale.join("; "));
    }

    let texts: Vec<String> = sizings
        .iter()
        .map(|s| {
            let path = netlists.join(format!("{}.spice", s.cell));
            fs::read_to_string(&path).map_err(|e| format!("cannot read {}: {e}", path.display()))
        })
        .collect::<Result<_, _>>()?;
    let runner = crate::sim::Runner::new(Path::new("build/runs"), jobs);
    let corners = spec.run_corners();
    let results = crate::size::check::run(&runner, &corners, &sizings, &specs, &texts)?;

    let mut text = format!(
        "# OTA devices against ngspice\n\n`make check-ota` (`skold check-ota`) writes this page into build/doc/, and \
         `make reports` copies it here. signoff compares the copy with each fresh build. The check holds \
         each OTA in unity feedback at its common-mode level with its two bias currents, runs an ngspice .op \
         at every corner of the spec ({}), and compares gm, gds and Cgg of every device with what `skold size` \
         predicted from the tables at the same width and current. A figure passes within {:.0} %. A device \
         is named in signoff/pending as skold:miss:CELL_op_deviceN when it misses, N being its place in \
         build/sizing.json.\n\n",
        spec.corners.join(", "),
        100.0 * crate::tables::op::LIMIT
    );
    for (sizing, (errors, levels)) in sizings.iter().zip(&results) {
        text.push_str(&crate::size::check::report(sizing, errors, levels));
        text.push('\n');
    }
    let compared: Vec<(&str, &[crate::tables::op::Error])> = sizings
        .iter()
        .zip(&results)
        .map(|(sizing, (errors, _))| (sizing.cell.as_str(), errors.as_slice()))
        .collect();
    let verdict = crate::size::check::judge(&compared, &listed);
    for line in &verdict.lines {
        crate::say!("check-ota: {line}");
    }
    write_report(&report, &text)?;
    crate::say!("skold: wrote {}", report.display());
    if !verdict.failures.is_empty() {
        return Err(verdict.failures.join("; "));
    }
    crate::say!(
        "check-ota: {} figures of {} at {}, every miss listed in {}",
        compared.iter().map(|(_, errors)| errors.len()).sum::<usize>(),
        cells.join(" and "),
        spec.corners.join(", "),
        pending.display()
    );
    Ok(())
}

fn check_switches(args: &[String]) -> Result<(), String> {
    let flags = Flags::parse(
        args,
        &["--spec", "--sizing", "--tables", "--netlists", "--report", "--pending", "--jobs"],
    )?;
    let sizing = flags.path("--sizing", "build/sizing.json");
    let netlists = flags.path("--netlists", "netlists");
    let report = flags.path("--report", "build/doc/switches.md");
    let pending = flags.path("--pending", "signoff/pending");
    let jobs = flags.number("--jobs")?.map(|n| n as usize);
    let (spec, origin) = load(&flags.spec())?;
    let file = read_sizing_file(&sizing)?;
    file.switch_cells(&spec, &sizing.display().to_string(), &origin)?;
    let listed =
        fs::read_to_string(&pending).map_err(|e| format!("cannot read {}: {e}", pending.display()))?;

    let runner = crate::sim::Runner::new(Path::new("build/runs"), jobs);
    let tables = crate::size::switches::Tables::load(&flags.path("--tables", "build/tables"))?;
    let measured =
        crate::size::switch_check::run(&runner, &spec, &file.caps, &file.switches, &tables, &netlists)?;
    let text = crate::size::switch_check::report(&spec, &file.caps, &file.switches, &measured)?;
    write_report(&report, &text)?;
    crate::say!("skold: wrote {}", report.display());
    let verdict = crate::size::switch_check::judge(&file.switches, &measured, &listed);
    for line in &verdict.lines {
        crate::say!("check-switches: {line}");
    }
    if !verdict.failures.is_empty() {
        return Err(verdict.failures.join("; "));
    }
    crate::say!(
        "check-switches: {} switches within their limits in ngspice, every miss listed in {}",
        measured.len(),
        pending.display()
    );
    Ok(())
}

/// Run one command and return the exit code.
pub fn run(args: &[String]) -> i32 {
    let result = match args.first().map(String::as_str) {
        Some("build") => build(&args[1..]),
        Some("check") => check(&args[1..]),
        Some("device") => device(&args[1..]),
        Some("rules") => rules(&args[1..]),
        Some("tables") => tables(&args[1..]),
        Some("size") => size(&args[1..]),
        Some("swing") => swing(&args[1..]),
        Some("check-ota") => check_ota(&args[1..]),
        Some("noise") => noise(&args[1..]),
        Some("check-op") => check_op(&args[1..]),
        Some("check-switches") => check_switches(&args[1..]),
        Some("help") | Some("--help") | Some("-h") => {
            crate::say!("{USAGE}");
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

#[cfg(test)]
mod tests {
    use super::*;

    fn words(text: &str) -> Vec<String> {
        text.split_whitespace().map(String::from).collect()
    }

    #[test]
    fn flags_refuse_unknown_missing_repeated_and_garbled_values() {
        let known = ["--out", "--jobs"];
        assert!(Flags::parse(&words("--bogus x"), &known).is_err());
        assert!(Flags::parse(&words("--out"), &known).is_err());
        assert!(Flags::parse(&words("--out a --out b"), &known).is_err());
        let flags = Flags::parse(&words("--jobs two"), &known).unwrap();
        assert!(flags.number("--jobs").is_err());
        let flags = Flags::parse(&words("--jobs 2"), &known).unwrap();
        assert_eq!(flags.number("--jobs").unwrap(), Some(2.0));
        assert_eq!(flags.path("--out", "build"), PathBuf::from("build"));
    }
}
