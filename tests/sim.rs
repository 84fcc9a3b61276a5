// ngspice runner

use skold::sim::{is_error, is_stop, read_data, read_rows, Job, Runner, ITERATIONS, POINTS};
use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::PathBuf;
use std::thread;
use std::time::{Duration, Instant};

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("sim");
    fs::create_dir_all(&folder).unwrap();
    folder.join(name)
}

fn runner() -> Runner {
    Runner::new(&scratch("runs"), Some(1))
}

fn job(name: &str, deck: &str, outputs: &[&str]) -> Job {
    Job {
        name: name.into(),
        deck: deck.into(),
        outputs: outputs.iter().map(|o| o.to_string()).collect(),
    }
}

fn fails(result: Result<impl std::fmt::Debug, String>, expected: &str) -> String {
    match result {
        Ok(value) => panic!("expected a failure with '{expected}', got {value:?}"),
        Err(message) => {
            assert!(
                message.contains(expected),
                "'{message}' does not say '{expected}'"
            );
            message
        }
    }
}

/// The message names the run's deck and log.
fn names_deck_and_log(message: &str, name: &str) {
    let folder = scratch("runs").join(name);
    for file in ["deck.sp", "run.log"] {
        let path = folder.join(file).display().to_string();
        assert!(message.contains(&path), "'{message}' does not name {path}");
    }
}

/// A shell script that the runner starts in place of ngspice.
fn stand_in(name: &str, body: &str) -> String {
    let path = scratch(&format!("{name}.sh"));
    fs::write(&path, format!("#!/bin/sh\n{body}\n")).unwrap();
    fs::set_permissions(&path, fs::Permissions::from_mode(0o755)).unwrap();
    path.display().to_string()
}

/// True while the process is alive and not a zombie.
fn running(pid: &str) -> bool {
    match fs::read_to_string(format!("/proc/{pid}/stat")) {
        Ok(stat) => {
            let state = stat.rsplit(')').next().unwrap_or("").split_whitespace().next();
            !matches!(state, Some("Z") | Some("X"))
        }
        Err(_) => false,
    }
}

const GOOD_DECK: &str = "\
* one sg13_hv_nmos at the operating point
.lib cornerMOShv.lib mos_tt
VG g 0 1.2
VD d 0 1.7
X1 d g 0 0 sg13_hv_nmos w=1u l=1u ng=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @n.x1.nsg13_hv_nmos[ids]
op
wrdata op.txt @n.x1.nsg13_hv_nmos[ids]
.endc
.end
";

#[test]
fn ngspice_error_lines() {
    println!("ngspice log lines");

    // lines from ngspice runs with the kit's .spiceinit
    let errors = [
        "Error: unknown subckt: x1 d d 0 0 nokit_nmos w=1u l=1u",
        "Error: no such vector nothere",
        "ERROR, library file cornerMOShv.lib, section definition mos_nokit not found",
        "ERROR: fatal error in ngspice, exit(1)",
        "doAnalyses: OP:  Timestep too small; cause unrecorded.",
        "op simulation(s) aborted",
        "Error: Transient op failed, timestep too small",
        "1 : condition met: stop  after 1000001",
        "tran simulation interrupted",
        "dc simulation interrupted",
        "    Simulation interrupted due to error!",
    ];
    let clean = [
        "Note: No compatibility mode selected!",
        "Circuit: * gm/id sweep of sg13_hv_nmos, finger 1u, corner tt",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "Using SPARSE 1.3 as Direct Linear Solver",
        " Reference value :  9.00000e-02 Reference value :  1.96000e+00",
        "No. of Data Rows : 331",
        "Warning: singular matrix:  check node v1#branch",
        "Note: Simulation executed from .control section ",
        "Note: Starting dynamic gmin stepping",
        "Note: Dynamic gmin stepping completed",
    ];
    for line in errors {
        assert!(is_error(line), "missed '{line}'");
    }
    for line in clean {
        assert!(!is_error(line), "flagged '{line}'");
    }
    assert!(is_stop("1 : condition met: stop  after 1000001"));
    assert!(!is_stop("tran simulation interrupted"));
    assert!(!is_stop("    Simulation interrupted due to error!"));
}

#[test]
fn runner_refuses_bad_decks() {
    println!("ngspice runner on good and bad decks");
    let runner = runner();

    // run a good deck, so the failures below are the decks
    let folder = runner.run(&job("good", GOOD_DECK, &["op.txt"])).unwrap();
    let data = read_data(&folder.join("op.txt")).unwrap();
    let ids = data.column("@n.x1.nsg13_hv_nmos[ids]").unwrap();
    println!("good deck: ids {:.3e} A", ids[0]);
    assert!(ids[0].abs() > 1e-6, "ids {}", ids[0]);

    // check that the run's deck opens its control block with the limits
    let written = fs::read_to_string(folder.join("deck.sp")).unwrap();
    let limits = format!(".control\n{ITERATIONS}\nstop after {}\n", POINTS + 1);
    assert!(written.contains(&limits), "{written}");

    // check a deck without one thread
    let deck = GOOD_DECK.replace("set num_threads=1\n", "");
    fails(runner.run(&job("threads", &deck, &["op.txt"])), "num_threads=1");

    // check an unknown model, which ngspice exits on
    let deck = GOOD_DECK.replace("sg13_hv_nmos w=", "nokit_nmos w=");
    let message = runner.run(&job("model", &deck, &["op.txt"])).unwrap_err();
    println!("unknown model: {message}");
    assert!(message.contains("unknown subckt"), "{message}");
    names_deck_and_log(&message, "model");
    let log = fs::read_to_string(scratch("runs").join("model/run.log")).unwrap();
    assert!(log.contains("unknown subckt"), "{log}");

    // check a missing vector, which ngspice reports but exits 0 on
    let deck = GOOD_DECK.replace("wrdata op.txt @n", "wrdata op.txt v(nothere) @n");
    fails(runner.run(&job("vector", &deck, &["op.txt"])), "no such vector");

    // check a non-zero exit with a clean log, by running false in place of ngspice
    let mut silent = runner.clone();
    silent.ngspice = "false".into();
    let message = fails(silent.run(&job("exit", GOOD_DECK, &[])), "ngspice exited with");
    names_deck_and_log(&message, "exit");

    // check a missing ngspice
    silent.ngspice = scratch("no_ngspice").display().to_string();
    let message = fails(silent.run(&job("missing", GOOD_DECK, &[])), "cannot start");
    names_deck_and_log(&message, "missing");

    // check an output the deck never writes
    fails(
        runner.run(&job("output", GOOD_DECK, &["op.txt", "ac.txt"])),
        "no ac.txt was written",
    );
}

#[test]
fn runner_refuses_more_threads() {
    println!("ngspice runner on decks with more than one thread");

    // Point ngspice nowhere, so that a deck which slips through is never run on 16 threads.
    let mut runner = runner();
    runner.ngspice = scratch("no_ngspice").display().to_string();
    for setting in ["set num_threads=16", "* set num_threads=1"] {
        let deck = GOOD_DECK.replace("set num_threads=1", setting);
        fails(
            runner.run(&job("more_threads", &deck, &["op.txt"])),
            "num_threads=1",
        );
    }
}

#[test]
fn runner_refuses_decks_that_set_their_own_limits() {
    println!("ngspice runner on decks that loosen the limits");

    // point ngspice nowhere, as above
    let mut runner = runner();
    runner.ngspice = scratch("no_ngspice").display().to_string();
    let cases = [
        "stop after 10000000",
        "delete all",
        "resume",
        "step 100",
        "option itl1=1000",
        "options ITL4=500",
    ];
    for line in cases {
        println!("deck with '{line}'");
        let deck = GOOD_DECK.replace("op\n", &format!("{line}\nop\n"));
        fails(
            runner.run(&job("own_limits", &deck, &["op.txt"])),
            &format!("sets a limit of its own: '{line}'"),
        );
    }
    let deck = format!(
        "{}.options itl1=1000\n{}",
        &GOOD_DECK[..GOOD_DECK.find(".control").unwrap()],
        &GOOD_DECK[GOOD_DECK.find(".control").unwrap()..]
    );
    fails(
        runner.run(&job("own_limits", &deck, &["op.txt"])),
        "'.options itl1=1000'",
    );

    // a deck without a control block has nowhere to hold the limits
    let deck = "* no control block\nset num_threads=1\nR1 a 0 1k\n.op\n.end\n";
    fails(runner.run(&job("no_control", deck, &[])), "no .control block");
}

/// A resistor divider swept over `points` points of V1.
fn sweep_deck(points: usize) -> String {
    format!(
        "* divider swept over {points} points\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nset num_threads=1\n\
         set wr_singlescale\nset wr_vecnames\ndc V1 0 {} 1\nwrdata sweep.txt v(b)\n.endc\n.end\n",
        points - 1
    )
}

#[test]
fn a_sweep_of_the_point_limit_passes_and_one_more_point_fails() {
    println!("DC sweeps of {POINTS} and {} points", POINTS + 1);
    let runner = runner();

    // check the largest sweep allowed
    let folder = runner
        .run(&job("points_limit", &sweep_deck(POINTS), &["sweep.txt"]))
        .unwrap();
    read_rows(&folder.join("sweep.txt"), POINTS).unwrap();

    // one point more is stopped, although ngspice exits 0 and writes its file
    let message = fails(
        runner.run(&job("points_past", &sweep_deck(POINTS + 1), &["sweep.txt"])),
        &format!("went past {POINTS} points"),
    );
    println!("{message}");
    names_deck_and_log(&message, "points_past");
    assert!(scratch("runs").join("points_past/sweep.txt").is_file());
}

#[test]
fn a_transient_past_the_point_limit_fails() {
    println!("a transient that asks for ten times the point limit");
    let deck = format!(
        "* RC charged by a pulse train, {} time points asked for\nV1 a 0 pulse(0 1 0 1n 1n 1u 2u)\nR1 a b 1k\n\
         C1 b 0 1p\n.control\nset num_threads=1\ntran 1n 10m 0 1n\nwrdata tran.txt v(b)\n.endc\n.end\n",
        10 * POINTS
    );
    let start = Instant::now();
    let message = fails(
        runner().run(&job("transient_past", &deck, &["tran.txt"])),
        &format!("went past {POINTS} points"),
    );
    println!("{message} after {:.1} s", start.elapsed().as_secs_f64());
    names_deck_and_log(&message, "transient_past");
}

#[test]
fn a_hung_run_fails_and_leaves_no_process() {
    println!("stand-ins that hang, with a 1 s watchdog");
    let mut runner = runner();
    runner.watchdog = Duration::from_secs(1);

    // A hung run fails, and so does one that wrote its output before it hung, because the
    // watchdog must never turn a cut run into a pass.
    let cases = [
        (
            "hang",
            "echo $$ > shell.pid\nsleep 600 &\necho $! > sleeper.pid\nwait",
        ),
        (
            "hang_after_output",
            "echo $$ > shell.pid\necho 'v 1' > op.txt\nsleep 600 &\necho $! > sleeper.pid\nwait",
        ),
    ];
    for (name, body) in cases {
        runner.ngspice = stand_in(name, body);
        let start = Instant::now();
        let message = fails(runner.run(&job(name, GOOD_DECK, &["op.txt"])), "watchdog");
        let elapsed = start.elapsed();
        println!("{name}: {message} after {:.1} s", elapsed.as_secs_f64());
        names_deck_and_log(&message, name);
        assert!(elapsed < Duration::from_secs(10), "{name} took {elapsed:?}");

        // check that the shell and its sleeping child are gone
        let folder = scratch("runs").join(name);
        for file in ["shell.pid", "sleeper.pid"] {
            let pid = fs::read_to_string(folder.join(file)).unwrap().trim().to_string();
            let deadline = Instant::now() + Duration::from_secs(2);
            while running(&pid) && Instant::now() < deadline {
                thread::sleep(Duration::from_millis(20));
            }
            assert!(!running(&pid), "{name}: process {pid} from {file} still runs");
        }
        let log = fs::read_to_string(folder.join("run.log")).unwrap();
        assert!(log.contains("killed by the watchdog"), "{log}");
    }
}

#[test]
fn a_stand_in_without_its_output_fails() {
    println!("a stand-in that exits 0 and writes nothing");
    let mut runner = runner();
    runner.ngspice = stand_in("silent", "exit 0");
    let message = fails(
        runner.run(&job("silent", GOOD_DECK, &["op.txt"])),
        "no op.txt was written",
    );
    names_deck_and_log(&message, "silent");
}

#[test]
fn a_run_just_inside_the_watchdog_passes() {
    println!("a stand-in that takes 1 s, with a 2 s watchdog");
    let mut runner = runner();
    runner.watchdog = Duration::from_secs(2);
    runner.ngspice = stand_in("slow", "sleep 1\nprintf ' v-sweep v(b)\\n 0 1\\n' > op.txt");
    let start = Instant::now();
    let folder = runner.run(&job("slow", GOOD_DECK, &["op.txt"])).unwrap();
    println!(
        "slow stand-in passed after {:.1} s",
        start.elapsed().as_secs_f64()
    );
    let data = read_data(&folder.join("op.txt")).unwrap();
    assert_eq!(data.column("v(b)").unwrap(), [1.0]);
}
