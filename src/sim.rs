// ngspice runner

use crate::pdk::{MosKind, Process};
use std::collections::VecDeque;
use std::fs;
use std::os::unix::process::CommandExt;
use std::path::{Path, PathBuf};
use std::process::{Child, Command, ExitStatus, Stdio};
use std::sync::{Arc, Mutex};
use std::thread;
use std::time::{Duration, Instant};

/// Opening of a .control block: one thread, a fixed seed, and wrdata files with one
/// scale column and a header of vector names.
pub const CONTROL: &str = ".control\nset num_threads=1\nset rndseed=1\nset wr_singlescale\nset wr_vecnames\n";

/// Newton iterations of an operating point, of a DC sweep point and of a time point, at
/// ngspice's own defaults. Note that ngspice raises any of them below 100 to 100.
pub const ITERATIONS: &str = "option itl1=100 itl2=50 itl4=10";

/// Most points of one analysis, so that a transient or a sweep ends by count.
pub const POINTS: usize = 1_000_000;

/// Time after which a run that has not ended is stopped and fails. The counts end every
/// analysis, so this only catches a process that neither ends nor writes. 600 s is about 80
/// times the slowest deck of today (a table sweep, 7.1 s in `skold tables --jobs 2`) and fails
/// a hung run well inside CI's hour.
pub const WATCHDOG: Duration = Duration::from_secs(600);

/// Operating-point parameters saved for every probed device.
pub const OP_PARAMETERS: [&str; 9] = ["ids", "gm", "gds", "cgg", "cgs", "cgd", "cgsol", "cgdol", "vth"];

/// Vector name of a parameter of the kit MOS inside instance `path` (xp3, or xdut.xm1 in a subcircuit).
pub fn probe(path: &str, kind: MosKind, parameter: &str) -> String {
    format!("@n.{path}.n{}[{parameter}]", Process::Sg13g2Hv.device(kind).model)
}

/// Whole gate capacitance: the model's cgg with its source and drain overlaps, which cgg leaves out.
pub fn whole_cgg(cgg: f64, cgsol: f64, cgdol: f64) -> f64 {
    cgg + cgsol + cgdol
}

/// The kit's MOS models at a corner's process, and its temperature.
pub fn models(corner: &crate::spec::Corner) -> String {
    format!(
        ".lib cornerMOShv.lib mos_{}\n.temp {}\n",
        corner.process, corner.temp
    )
}

/// One ngspice deck to run in a folder of its own.
#[derive(Clone, Debug)]
pub struct Job {
    pub name: String,
    pub deck: String,
    pub outputs: Vec<String>,
}

/// Where the kit is, how many decks run at once and how long a run may hang.
#[derive(Clone, Debug)]
pub struct Runner {
    pub root: PathBuf,
    pub pdk_root: PathBuf,
    pub workers: usize,
    pub ngspice: String,
    pub watchdog: Duration,
}

impl Runner {
    /// Runs under `root`, the kit from $PDK_ROOT (default /opt/pdk), one worker a core.
    pub fn new(root: &Path, workers: Option<usize>) -> Runner {
        let cores = thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
        Runner {
            root: root.to_path_buf(),
            pdk_root: PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into())),
            workers: workers.unwrap_or(cores).max(1),
            ngspice: std::env::var("NGSPICE").unwrap_or_else(|_| "ngspice".into()),
            watchdog: WATCHDOG,
        }
    }

    fn spiceinit(&self) -> PathBuf {
        self.pdk_root.join("ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    }

    /// Run one job and return its folder.
    pub fn run(&self, job: &Job) -> Result<PathBuf, String> {
        let threads: Vec<&str> = job
            .deck
            .lines()
            .map(str::trim)
            .filter(|line| line.contains("num_threads"))
            .collect();
        if threads.is_empty() || threads.iter().any(|line| *line != "set num_threads=1") {
            return Err(format!("{}: the deck does not set num_threads=1", job.name));
        }
        let text = limited(&job.deck).map_err(|e| format!("{}: {e}", job.name))?;
        let folder = self.root.join(&job.name);
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).map_err(|e| format!("cannot make {}: {e}", folder.display()))?;
        let deck = folder.join("deck.sp");
        fs::write(&deck, text).map_err(|e| format!("cannot write {}: {e}", deck.display()))?;
        fs::copy(self.spiceinit(), folder.join(".spiceinit"))
            .map_err(|e| format!("cannot copy {}: {e}", self.spiceinit().display()))?;

        let log = folder.join("run.log");
        let failed = |why: &str| {
            format!(
                "{}: {why} (deck {}, log {})",
                job.name,
                deck.display(),
                log.display()
            )
        };

        // start ngspice in a process group of its own, both streams into the log
        let stdout = fs::File::create(&log).map_err(|e| format!("cannot write {}: {e}", log.display()))?;
        let stderr = stdout
            .try_clone()
            .map_err(|e| format!("cannot write {}: {e}", log.display()))?;
        let mut child = Command::new(&self.ngspice)
            .args(["-b", "deck.sp"])
            .current_dir(&folder)
            .env("PDK_ROOT", &self.pdk_root)
            .env("PDK", "ihp-sg13g2")
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::null())
            .stdout(stdout)
            .stderr(stderr)
            .process_group(0)
            .spawn()
            .map_err(|e| failed(&format!("cannot start {}: {e}", self.ngspice)))?;
        let status = watch(&mut child, self.watchdog).map_err(|e| failed(&e))?;

        let Some(status) = status else {
            let seconds = self.watchdog.as_secs_f64();
            let note = format!("\nskold: no end after {seconds} s, process group killed by the watchdog\n");
            let _ = fs::OpenOptions::new()
                .append(true)
                .open(&log)
                .and_then(|mut file| std::io::Write::write_all(&mut file, note.as_bytes()));
            return Err(failed(&format!(
                "ngspice did not end within {seconds} s and was stopped by the watchdog"
            )));
        };
        let bytes = fs::read(&log).map_err(|e| format!("cannot read {}: {e}", log.display()))?;
        let text = String::from_utf8_lossy(&bytes);

        // Split on carriage returns too, because ngspice ends its progress lines with a bare one.
        let lines: Vec<&str> = text.split(['\n', '\r']).collect();
        if lines.iter().any(|line| is_stop(line)) {
            return Err(failed(&format!(
                "an analysis went past {POINTS} points and was stopped"
            )));
        }
        if let Some(line) = lines.iter().find(|line| is_error(line)) {
            return Err(failed(&format!("ngspice reported '{}'", line.trim())));
        }
        if !status.success() {
            return Err(failed(&format!("ngspice exited with {status}")));
        }
        for name in &job.outputs {
            if !folder.join(name).is_file() {
                return Err(failed(&format!("no {name} was written")));
            }
        }
        Ok(folder)
    }

    /// Run every job on the worker pool, printing progress, and return the folders in job order.
    pub fn run_all(&self, jobs: Vec<Job>, label: &str) -> Result<Vec<PathBuf>, String> {
        let total = jobs.len();
        let queue: Arc<Mutex<VecDeque<(usize, Job)>>> =
            Arc::new(Mutex::new(jobs.into_iter().enumerate().collect()));
        let results: Arc<Mutex<Vec<Option<Result<PathBuf, String>>>>> =
            Arc::new(Mutex::new(vec![None; total]));
        let done = Arc::new(Mutex::new(0usize));

        let workers: Vec<_> = (0..self.workers.min(total.max(1)))
            .map(|_| {
                let (queue, results, done, runner) =
                    (queue.clone(), results.clone(), done.clone(), self.clone());
                let label = label.to_string();
                thread::spawn(move || loop {
                    let next = queue.lock().unwrap().pop_front();
                    let Some((index, job)) = next else { break };
                    let start = Instant::now();
                    let result = runner.run(&job);
                    let mut count = done.lock().unwrap();
                    *count += 1;
                    crate::say!(
                        "{label}: {} of {total} runs ({}, {:.1} s)",
                        *count,
                        job.name,
                        start.elapsed().as_secs_f64()
                    );
                    results.lock().unwrap()[index] = Some(result);
                })
            })
            .collect();
        for worker in workers {
            worker.join().map_err(|_| format!("{label}: a worker panicked"))?;
        }

        let results = Arc::try_unwrap(results).unwrap().into_inner().unwrap();
        results
            .into_iter()
            .map(|r| r.unwrap_or_else(|| Err(format!("{label}: a run was never started"))))
            .collect()
    }
}

/// The deck with the limits at the head of its .control block. A deck that sets limits of
/// its own or resumes a stopped analysis is refused.
fn limited(deck: &str) -> Result<String, String> {
    let mut text = String::new();
    let mut placed = false;
    for line in deck.lines() {
        let lower = line.trim().to_lowercase();
        let first = lower.split_whitespace().next().unwrap_or("");
        let option = matches!(first, "option" | "options" | ".option" | ".options" | "set");
        if matches!(first, "stop" | "delete" | "resume" | "step") || (option && lower.contains("itl")) {
            return Err(format!("the deck sets a limit of its own: '{}'", line.trim()));
        }
        text.push_str(line);
        text.push('\n');
        // ngspice stops an analysis on the point that stop names, so name the first one too many.
        if first == ".control" && !placed {
            text.push_str(&format!("{ITERATIONS}\nstop after {}\n", POINTS + 1));
            placed = true;
        }
    }
    if !placed {
        return Err("the deck has no .control block to hold the limits".into());
    }
    Ok(text)
}

/// Wait for a run. When the watchdog fires, kill the run's whole process group and return None.
fn watch(child: &mut Child, watchdog: Duration) -> Result<Option<ExitStatus>, String> {
    let start = Instant::now();
    let mut pause = Duration::from_millis(1);
    loop {
        match child.try_wait() {
            Ok(Some(status)) => return Ok(Some(status)),
            Ok(None) if start.elapsed() < watchdog => {
                thread::sleep(pause.min(watchdog.saturating_sub(start.elapsed())));
                pause = (pause * 2).min(Duration::from_millis(50));
            }
            // The child is not reaped yet, so its pid still names its group.
            Ok(None) => {
                kill_group(child);
                child.wait().map_err(|e| format!("cannot reap ngspice: {e}"))?;
                return Ok(None);
            }
            Err(e) => {
                kill_group(child);
                let _ = child.wait();
                return Err(format!("cannot wait for ngspice: {e}"));
            }
        }
    }
}

extern "C" {
    fn kill(pid: i32, signal: i32) -> i32;
}

/// SIGKILL to the child's process group, which the child leads.
fn kill_group(child: &Child) {
    const SIGKILL: i32 = 9;
    let group = child.id() as i32;
    unsafe {
        kill(-group, SIGKILL);
    }
}

/// An ngspice line that says an analysis was stopped at the point limit.
pub fn is_stop(line: &str) -> bool {
    line.to_lowercase().contains("condition met: stop")
}

/// An ngspice line that voids a run.
pub fn is_error(line: &str) -> bool {
    let lower = line.trim_start().to_lowercase();
    lower.starts_with("error")
        || lower.contains("simulation(s) aborted")
        || lower.contains("timestep too small")
        || lower.contains("could not find a valid modelname")
        || lower.starts_with("fatal")
        || lower.contains("simulation interrupted")
        || is_stop(&lower)
}

/// Columns of a file written by wrdata with wr_singlescale and wr_vecnames set.
#[derive(Clone, Debug)]
pub struct Data {
    pub names: Vec<String>,
    pub rows: Vec<Vec<f64>>,
}

impl Data {
    pub fn column(&self, name: &str) -> Result<Vec<f64>, String> {
        let index = self
            .names
            .iter()
            .position(|n| n == name)
            .ok_or(format!("no column {name}"))?;
        Ok(self.rows.iter().map(|row| row[index]).collect())
    }
}

/// Read a wrdata file. Every line after the header must hold one number a column.
pub fn read_data(path: &Path) -> Result<Data, String> {
    let text = fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
    let mut lines = text.lines();
    let names: Vec<String> = lines
        .next()
        .ok_or(format!("{} is empty", path.display()))?
        .split_whitespace()
        .map(String::from)
        .collect();
    let mut rows = Vec::new();
    for (number, line) in lines.enumerate() {
        let values: Result<Vec<f64>, _> = line.split_whitespace().map(str::parse::<f64>).collect();
        match values {
            Ok(values) if values.len() == names.len() && values.iter().all(|v| v.is_finite()) => {
                rows.push(values)
            }
            _ => {
                return Err(format!(
                    "{} line {}: cannot parse '{}'",
                    path.display(),
                    number + 2,
                    line.trim()
                ))
            }
        }
    }
    if rows.is_empty() {
        return Err(format!("{} holds no data", path.display()));
    }
    Ok(Data { names, rows })
}

/// Read a wrdata file that must hold exactly `expected` rows.
pub fn read_rows(path: &Path, expected: usize) -> Result<Data, String> {
    let data = read_data(path)?;
    if data.rows.len() != expected {
        return Err(format!(
            "{}: {} rows where the sweep gives {expected}",
            path.display(),
            data.rows.len()
        ));
    }
    Ok(data)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn error_lines_are_recognised() {
        assert!(is_error("Error: no such vector gm"));
        assert!(is_error("  error on line 3"));
        assert!(is_error("doAnalyses: TRAN:  Timestep too small; time = 1e-9"));
        assert!(!is_error("No. of Data Rows : 1655"));
        assert!(!is_error("Reference value :  9.90000e-01"));
    }
}
