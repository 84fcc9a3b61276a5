// ngspice runner

use crate::pdk::{MosKind, Process};
use std::collections::VecDeque;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::{Arc, Mutex};
use std::thread;

/// Opening of a .control block: one thread, a fixed seed, and wrdata files with one
/// scale column and a header of vector names.
pub const CONTROL: &str = ".control\nset num_threads=1\nset rndseed=1\nset wr_singlescale\nset wr_vecnames\n";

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

/// Where the kit is and how many decks run at once.
#[derive(Clone, Debug)]
pub struct Runner {
    pub root: PathBuf,
    pub pdk_root: PathBuf,
    pub workers: usize,
    pub ngspice: String,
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
        let folder = self.root.join(&job.name);
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).map_err(|e| format!("cannot make {}: {e}", folder.display()))?;
        let deck = folder.join("deck.sp");
        fs::write(&deck, &job.deck).map_err(|e| format!("cannot write {}: {e}", deck.display()))?;
        fs::copy(self.spiceinit(), folder.join(".spiceinit"))
            .map_err(|e| format!("cannot copy {}: {e}", self.spiceinit().display()))?;

        let log = folder.join("run.log");
        let output = Command::new(&self.ngspice)
            .args(["-b", "deck.sp"])
            .current_dir(&folder)
            .env("PDK_ROOT", &self.pdk_root)
            .env("PDK", "ihp-sg13g2")
            .env("OMP_NUM_THREADS", "1")
            .output()
            .map_err(|e| format!("{}: cannot start {}: {e}", job.name, self.ngspice))?;
        let text = format!(
            "{}{}",
            String::from_utf8_lossy(&output.stdout),
            String::from_utf8_lossy(&output.stderr)
        );
        fs::write(&log, &text).map_err(|e| format!("cannot write {}: {e}", log.display()))?;

        let failed = |why: &str| {
            format!(
                "{}: {why} (deck {}, log {})",
                job.name,
                deck.display(),
                log.display()
            )
        };
        if let Some(line) = text.lines().find(|line| is_error(line)) {
            return Err(failed(&format!("ngspice reported '{}'", line.trim())));
        }
        if !output.status.success() {
            return Err(failed(&format!("ngspice exited with {}", output.status)));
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
                    let result = runner.run(&job);
                    let mut count = done.lock().unwrap();
                    *count += 1;
                    crate::say!("{label}: {} of {total} runs ({})", *count, job.name);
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

/// An ngspice line that voids a run.
pub fn is_error(line: &str) -> bool {
    let lower = line.trim_start().to_lowercase();
    lower.starts_with("error")
        || lower.contains("simulation(s) aborted")
        || lower.contains("timestep too small")
        || lower.contains("could not find a valid modelname")
        || lower.starts_with("fatal")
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
