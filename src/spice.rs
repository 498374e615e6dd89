// ---------------------------------------------------------------------------
// spice.rs  ngspice jobs, run folders and the worker pool
// ---------------------------------------------------------------------------

use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

// Kit's combined spinit, with one thread a process
pub const SPINIT: &str = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";

#[derive(Clone, Debug)]
pub struct Job {
    pub dir: PathBuf,
    pub label: String,
    pub deck: String,
    pub netlist: String,
    pub points: Vec<usize>,
}

#[derive(Clone, Debug)]
pub struct JobResult {
    pub dir: PathBuf,
    pub label: String,
    /// per point id: Ok(()) or the reason it failed
    pub points: BTreeMap<usize, std::result::Result<(), String>>,
    pub seconds: f64,
    pub cached: bool,
}

fn same_file(path: &Path, text: &str) -> bool {
    std::fs::read_to_string(path).map(|t| t == text).unwrap_or(false)
}

/// Lines of an ngspice log that mean a failed simulation
pub fn is_error_line(line: &str) -> bool {
    let lower = line.to_ascii_lowercase();
    lower.contains("error")
        || lower.contains("timestep too small")
        || lower.contains("aborted")
        || lower.contains("singular matrix")
        || lower.contains("could not find")
        || lower.contains("unknown subckt")
        || lower.contains("fatal")
}

/// Splits the log at the deck's "egwave point N" markers and blames each error on its point
pub fn judge_log(log: &str, points: &[usize]) -> Result<BTreeMap<usize, std::result::Result<(), String>>> {
    let mut verdict: BTreeMap<usize, std::result::Result<(), String>> = BTreeMap::new();
    let mut current: Option<usize> = None;
    let mut preamble_errors = Vec::new();
    let mut done = false;
    for line in log.lines() {
        let trimmed = line.trim();
        if let Some(rest) = trimmed.strip_prefix("egwave point ") {
            let id: usize = rest.trim().parse().with_context(|| format!("unparsed marker {:?}", trimmed))?;
            verdict.insert(id, Ok(()));
            current = Some(id);
            continue;
        }
        if trimmed == "egwave done" {
            done = true;
            current = None;
            continue;
        }
        if is_error_line(trimmed) {
            match current {
                Some(id) => {
                    if let Some(Ok(())) = verdict.get(&id) {
                        verdict.insert(id, Err(format!("ngspice: {}", trimmed)));
                    }
                }
                None => preamble_errors.push(trimmed.to_string()),
            }
        }
    }
    if !preamble_errors.is_empty() {
        bail!("ngspice error outside any point: {}", preamble_errors.join(" | "));
    }
    if !done {
        bail!("ngspice stopped before the end of the deck");
    }
    for id in points {
        verdict.entry(*id).or_insert_with(|| Err("ngspice never reached this point".into()));
    }
    Ok(verdict)
}

pub fn run_job(job: &Job) -> Result<JobResult> {
    std::fs::create_dir_all(&job.dir).with_context(|| format!("cannot make {}", job.dir.display()))?;
    let deck_path = job.dir.join("deck.sp");
    let netlist_path = job.dir.join("cell.spice");
    let log_path = job.dir.join("ngspice.log");
    let done_path = job.dir.join("done");
    let start = Instant::now();
    let cached = done_path.exists() && same_file(&deck_path, &job.deck) && same_file(&netlist_path, &job.netlist);
    if !cached {
        let _ = std::fs::remove_file(&done_path);
        std::fs::write(job.dir.join(".spiceinit"), SPINIT)?;
        std::fs::write(&deck_path, &job.deck)?;
        std::fs::write(&netlist_path, &job.netlist)?;
        let output = Command::new("ngspice")
            .arg("-b")
            .arg("deck.sp")
            .current_dir(&job.dir)
            .env("OMP_NUM_THREADS", "1")
            .output()
            .context("cannot start ngspice; is it on PATH?")?;
        let mut log = String::from_utf8_lossy(&output.stdout).into_owned();
        log.push_str(&String::from_utf8_lossy(&output.stderr));
        std::fs::write(&log_path, &log)?;
        if !output.status.success() {
            bail!("ngspice exited with {} in {}", output.status, job.dir.display());
        }
        std::fs::write(&done_path, "")?;
    }
    let log = std::fs::read_to_string(&log_path).with_context(|| format!("no log in {}", job.dir.display()))?;
    let points = judge_log(&log, &job.points).with_context(|| format!("job {}", job.dir.display()))?;
    Ok(JobResult { dir: job.dir.clone(), label: job.label.clone(), points, seconds: start.elapsed().as_secs_f64(), cached })
}

/// Runs every job on a pool of `workers` threads; a job's failure is returned in its slot, never dropped
pub fn run_all(jobs: &[Job], workers: usize) -> Result<Vec<Result<JobResult>>> {
    let pool = rayon::ThreadPoolBuilder::new().num_threads(workers.max(1)).build()?;
    let finished = AtomicUsize::new(0);
    let total = jobs.len();
    let results = pool.install(|| {
        jobs.par_iter()
            .map(|job| {
                let result = run_job(job);
                let n = finished.fetch_add(1, Ordering::SeqCst) + 1;
                match &result {
                    Ok(r) => eprintln!(
                        "[{}/{}] {} {} points {:.1} s{}",
                        n,
                        total,
                        r.label,
                        job.points.len(),
                        r.seconds,
                        if r.cached { " (unchanged, not run)" } else { "" }
                    ),
                    Err(e) => eprintln!("[{}/{}] {} failed: {:#}", n, total, job.label, e),
                }
                result
            })
            .collect::<Vec<_>>()
    });
    Ok(results)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn clean_log_passes_every_point() {
        let log = "Circuit: x\negwave point 0\nNo. of Data Rows : 10\negwave point 1\negwave done\n";
        let v = judge_log(log, &[0, 1]).unwrap();
        assert!(v.values().all(|r| r.is_ok()));
    }

    #[test]
    fn error_is_blamed_on_its_point() {
        let log = "egwave point 0\negwave point 1\nError: doAnalyses: TRAN:  Timestep too small\negwave point 2\negwave done\n";
        let v = judge_log(log, &[0, 1, 2]).unwrap();
        assert!(v[&0].is_ok());
        assert!(v[&1].as_ref().unwrap_err().contains("Timestep too small"));
        assert!(v[&2].is_ok());
    }

    #[test]
    fn truncated_log_fails() {
        assert!(judge_log("egwave point 0\n", &[0]).is_err());
    }

    #[test]
    fn error_before_points_fails_job() {
        assert!(judge_log("Error: unknown subckt: x1\negwave point 0\negwave done\n", &[0]).is_err());
    }

    #[test]
    fn missing_point_fails_that_point() {
        let v = judge_log("egwave point 0\negwave done\n", &[0, 1]).unwrap();
        assert!(v[&1].is_err());
    }

    #[test]
    fn garbled_marker_fails() {
        assert!(judge_log("egwave point seven\negwave done\n", &[0]).is_err());
    }
}
