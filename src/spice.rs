// ---------------------------------------------------------------------------
// spice.rs  ngspice jobs, run folders and the worker pool
// ---------------------------------------------------------------------------

use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, HashMap};
use std::path::{Component, Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Arc, Mutex, OnceLock};
use std::time::Instant;

// Kit's combined spinit, with one thread a process
pub const SPINIT: &str = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";

// Netlist file in a job folder
pub const NETLIST_FILE: &str = "cell.spice";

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

/// Lines of an ngspice log that mean a failed simulation. A measure that ngspice could not take
/// ("Error: measure ...") is not one: the code that reads the measures judges a missing value.
pub fn is_error_line(line: &str) -> bool {
    let lower = line.to_ascii_lowercase();
    if lower.trim_start().starts_with("error: measure") {
        return false;
    }
    lower.contains("error")
        || lower.contains("timestep too small")
        || lower.contains("aborted")
        || lower.contains("singular matrix")
        || lower.contains("could not find")
        || lower.contains("unknown subckt")
        || lower.contains("fatal")
}

/// Splits the log at the deck's "egwave point N" markers and blames each error on its point. A point
/// can mark each of its transients, and an error under any of them stands.
pub fn judge_log(log: &str, points: &[usize]) -> Result<BTreeMap<usize, std::result::Result<(), String>>> {
    let mut verdict: BTreeMap<usize, std::result::Result<(), String>> = BTreeMap::new();
    let mut current: Option<usize> = None;
    let mut preamble_errors = Vec::new();
    let mut done = false;
    for line in log.lines() {
        let trimmed = line.trim();
        if let Some(rest) = trimmed.strip_prefix("egwave point ") {
            let id: usize = rest.trim().parse().with_context(|| format!("unparsed marker {:?}", trimmed))?;
            verdict.entry(id).or_insert(Ok(()));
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


// ---------------------------------------------------------------------------
// Cache key
// ---------------------------------------------------------------------------

const FNV_OFFSET: u128 = 0x6c62272e07bb014262b821756295c58d;
const FNV_PRIME: u128  = 0x0000000001000000000000000000013b;

/// FNV-1a over 128 bits, fixed constants so a key is the same in every process
struct Digest(u128);

impl Digest {
    fn new() -> Digest {
        Digest(FNV_OFFSET)
    }

    fn bytes(&mut self, data: &[u8]) {
        for &byte in data {
            self.0 ^= byte as u128;
            self.0 = self.0.wrapping_mul(FNV_PRIME);
        }
    }

    /// Length first, so neighbouring fields can't run into each other
    fn field(&mut self, data: &[u8]) {
        self.bytes(&(data.len() as u64).to_le_bytes());
        self.bytes(data);
    }

    fn hex(&self) -> String {
        format!("{:032x}", self.0)
    }
}

struct ModelFile {
    digest: String,
    /// canonical path of each file it names, or why that file can't be found
    references: Vec<std::result::Result<PathBuf, String>>,
}

// Filled once by whichever worker reaches the file first
type ModelSlot = Arc<OnceLock<std::result::Result<Arc<ModelFile>, String>>>;

/// What every job of a run depends on besides its own text
///
/// Model files are read once and remembered by path, so a toolchain must not outlive the run that
/// built it: a file changed on disk afterwards would keep its old digest.
pub struct Toolchain {
    pub version: String,
    pub spinit: String,
    models: Mutex<HashMap<PathBuf, ModelSlot>>,
}

impl Toolchain {
    pub fn new(version: &str, spinit: &str) -> Toolchain {
        Toolchain { version: version.to_string(), spinit: spinit.to_string(), models: Mutex::new(HashMap::new()) }
    }

    /// The ngspice on PATH and the kit's spinit
    pub fn detect() -> Result<Toolchain> {
        let output = Command::new("ngspice")
            .arg("--version")
            .env("OMP_NUM_THREADS", "1")
            .output()
            .context("cannot start ngspice --version; is it on PATH?")?;
        if !output.status.success() {
            bail!("ngspice --version exited with {}", output.status);
        }
        let mut text = String::from_utf8_lossy(&output.stdout).into_owned();
        text.push_str(&String::from_utf8_lossy(&output.stderr));
        Ok(Toolchain::new(&version_line(&text)?, SPINIT))
    }

    /// Waits while another worker reads the same file, so each file is read once a run
    fn model_file(&self, path: &Path) -> Result<Arc<ModelFile>> {
        let slot = self
            .models
            .lock()
            .map_err(|_| anyhow!("model file memo poisoned by a failed worker"))?
            .entry(path.to_path_buf())
            .or_default()
            .clone();
        slot.get_or_init(|| read_model_file(path).map(Arc::new).map_err(|e| format!("{:#}", e)))
            .clone()
            .map_err(|reason| anyhow!(reason))
    }
}

/// First non-empty line of `ngspice --version` that names ngspice, without the banner's asterisks
pub fn version_line(text: &str) -> Result<String> {
    text.lines()
        .map(|line| line.trim().trim_matches('*').trim())
        .find(|line| line.to_ascii_lowercase().contains("ngspice"))
        .map(str::to_string)
        .with_context(|| format!("ngspice --version printed no version line: {:?}", text))
}

/// Paths named by the .lib and .include lines of a SPICE text, as written
pub fn referenced_paths(text: &str) -> Result<Vec<String>> {
    let mut paths = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let line = line.trim_start();
        let keyword = line.split_whitespace().next().unwrap_or("").to_ascii_lowercase();
        let include = keyword.starts_with(".inc");
        let library = keyword == ".lib";
        if !include && !library {
            continue;
        }

        let operands = line[keyword.len()..].trim_start();
        let (path, rest) = split_operand(operands).with_context(|| format!("line {}: no file in {:?}", index + 1, line))?;

        // A .lib with one operand opens a section of a library rather than naming a file
        if library && rest.trim().is_empty() {
            continue;
        }
        paths.push(path.to_string());
    }
    Ok(paths)
}

/// First operand, quoted or bare, and the text after it
fn split_operand(text: &str) -> Option<(&str, &str)> {
    let quote = text.chars().next().filter(|c| *c == '"' || *c == '\'');
    let (operand, rest) = match quote {
        Some(quote) => {
            let end = text[1..].find(quote)? + 1;
            (&text[1..end], &text[end + 1..])
        }
        None => {
            let end = text.find(char::is_whitespace).unwrap_or(text.len());
            (&text[..end], &text[end..])
        }
    };
    if operand.is_empty() {
        return None;
    }
    Some((operand, rest))
}

fn read_model_file(path: &Path) -> Result<ModelFile> {
    let bytes = std::fs::read(path).with_context(|| format!("cannot read model file {}", path.display()))?;
    let folder = path.parent().with_context(|| format!("model file {} has no folder", path.display()))?;
    let mut digest = Digest::new();
    digest.bytes(&bytes);

    let names = referenced_paths(&String::from_utf8_lossy(&bytes)).with_context(|| format!("in {}", path.display()))?;
    let references = names
        .iter()
        .map(|name| {
            let resolved = folder.join(name);
            resolved
                .canonicalize()
                .map_err(|e| format!("model file {} named in {} is missing: {}", resolved.display(), path.display(), e))
        })
        .collect();
    Ok(ModelFile { digest: digest.hex(), references })
}

/// Drops "." parts, so "./cell.spice" and "cell.spice" name the same file
fn plain_path(path: &Path) -> PathBuf {
    path.components().filter(|part| *part != Component::CurDir).collect()
}

/// Every model file that the deck and netlist reach, as canonical path and content digest
///
/// Relative names in the deck and netlist are taken from the job folder, those in a model file
/// from that file's folder. Every .lib reference is followed, not only the selected section. The
/// netlist text stands for the job's own netlist file, which need not exist yet.
pub fn model_files(deck: &str, netlist: &str, job_dir: &Path, toolchain: &Toolchain) -> Result<BTreeMap<PathBuf, String>> {
    let netlist_path = plain_path(&job_dir.join(NETLIST_FILE));
    let mut pending = Vec::new();
    for (text, name) in [(deck, "deck"), (netlist, "netlist")] {
        for path in referenced_paths(text).with_context(|| format!("{} of {}", name, job_dir.display()))? {
            let resolved = job_dir.join(&path);
            if plain_path(&resolved) == netlist_path {
                continue;
            }
            let canonical = resolved
                .canonicalize()
                .with_context(|| format!("model file {} named in the {} is missing", resolved.display(), name))?;
            pending.push(canonical);
        }
    }

    // Walk the include graph
    let mut reached = BTreeMap::new();
    while let Some(path) = pending.pop() {
        if reached.contains_key(&path) {
            continue;
        }
        let file = toolchain.model_file(&path)?;
        for reference in &file.references {
            pending.push(reference.clone().map_err(|reason| anyhow!(reason))?);
        }
        reached.insert(path, file.digest.clone());
    }
    Ok(reached)
}

/// Key of one job's results: deck, netlist, spinit, ngspice version and every model file reached
pub fn job_key(deck: &str, netlist: &str, job_dir: &Path, toolchain: &Toolchain) -> Result<String> {
    let models = model_files(deck, netlist, job_dir, toolchain)?;
    let mut digest = Digest::new();
    digest.field(deck.as_bytes());
    digest.field(netlist.as_bytes());
    digest.field(toolchain.spinit.as_bytes());
    digest.field(toolchain.version.as_bytes());
    digest.field(&(models.len() as u64).to_le_bytes());
    for (path, file_digest) in &models {
        digest.field(path.as_os_str().as_encoded_bytes());
        digest.field(file_digest.as_bytes());
    }
    Ok(digest.hex())
}

// ---------------------------------------------------------------------------
// Jobs and the worker pool
// ---------------------------------------------------------------------------

/// Runs one job with a toolchain of its own; a batch should use `run_all`
pub fn run_job(job: &Job) -> Result<JobResult> {
    run_job_with(job, &Toolchain::detect()?)
}

/// Runs one job unless its folder's `done` marker holds exactly the job's key
pub fn run_job_with(job: &Job, toolchain: &Toolchain) -> Result<JobResult> {
    std::fs::create_dir_all(&job.dir).with_context(|| format!("cannot make {}", job.dir.display()))?;
    let deck_path = job.dir.join("deck.sp");
    let netlist_path = job.dir.join(NETLIST_FILE);
    let log_path = job.dir.join("ngspice.log");
    let done_path = job.dir.join("done");
    let start = Instant::now();
    let key = job_key(&job.deck, &job.netlist, &job.dir, toolchain).with_context(|| format!("job {}", job.dir.display()))?;
    let cached = std::fs::read_to_string(&done_path).map(|text| text == key).unwrap_or(false);
    if !cached {
        let _ = std::fs::remove_file(&done_path);
        std::fs::write(job.dir.join(".spiceinit"), &toolchain.spinit)?;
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
        std::fs::write(&done_path, &key)?;
    }
    let log = std::fs::read_to_string(&log_path).with_context(|| format!("no log in {}", job.dir.display()))?;
    let points = judge_log(&log, &job.points).with_context(|| format!("job {}", job.dir.display()))?;
    Ok(JobResult { dir: job.dir.clone(), label: job.label.clone(), points, seconds: start.elapsed().as_secs_f64(), cached })
}

/// Runs every job on `workers` threads, starting them in the order given; a job's failure is returned
/// in its slot, never dropped
///
/// The ngspice version is read and each model file digested once for the whole batch.
pub fn run_all(jobs: &[Job], workers: usize) -> Result<Vec<Result<JobResult>>> {
    let toolchain = Toolchain::detect()?;
    let finished = AtomicUsize::new(0);
    let total = jobs.len();
    in_order(jobs, workers, |job| {
        let result = run_job_with(job, &toolchain);
        let n = finished.fetch_add(1, Ordering::SeqCst) + 1;
        eprintln!("{}", progress_line(&format!("{}/{}", n, total), job, &result));
        result
    })
}

/// A finished job's line on the console, after its count in brackets
pub fn progress_line(count: &str, job: &Job, result: &Result<JobResult>) -> String {
    match result {
        Ok(r) => format!("[{}] {} {} points {:.1} s{}", count, r.label, job.points.len(), r.seconds, if r.cached { " (unchanged, not run)" } else { "" }),
        Err(e) => format!("[{}] {} failed: {:#}", count, job.label, e),
    }
}

/// Calls `work` on every item from `workers` threads that take the items from one shared queue in
/// their order; the results come back in that order too
pub fn in_order<T: Sync, R: Send>(items: &[T], workers: usize, work: impl Fn(&T) -> R + Sync) -> Result<Vec<R>> {
    let next = AtomicUsize::new(0);
    let slots: Vec<Mutex<Option<R>>> = items.iter().map(|_| Mutex::new(None)).collect();
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1).min(items.len()) {
            scope.spawn(|| loop {
                let k = next.fetch_add(1, Ordering::SeqCst);
                let Some(item) = items.get(k) else { break };
                let result = work(item);
                if let Ok(mut slot) = slots[k].lock() {
                    *slot = Some(result);
                }
            });
        }
    });
    slots
        .into_iter()
        .enumerate()
        .map(|(k, slot)| slot.into_inner().ok().flatten().with_context(|| format!("item {} of the queue gave no result", k)))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn progress_lines_name_the_job_its_points_and_a_reuse_or_failure() {
        let job = Job { dir: PathBuf::from("j"), label: "nand3_1 round1_000".into(), deck: String::new(), netlist: String::new(), points: vec![4, 5, 6] };
        let done = |cached| Ok(JobResult { dir: job.dir.clone(), label: job.label.clone(), points: BTreeMap::new(), seconds: 12.34, cached });
        assert_eq!(progress_line("2/7", &job, &done(false)), "[2/7] nand3_1 round1_000 3 points 12.3 s");
        assert_eq!(progress_line("3", &job, &done(true)), "[3] nand3_1 round1_000 3 points 12.3 s (unchanged, not run)");
        assert_eq!(progress_line("4", &job, &Err(anyhow!("no deck"))), "[4] nand3_1 round1_000 failed: no deck");
    }

    #[test]
    fn the_queue_starts_items_in_their_order() {
        let started = Mutex::new(Vec::new());
        let items: Vec<usize> = (0..20).collect();
        let results = in_order(&items, 1, |k| {
            started.lock().unwrap().push(*k);
            k * 10
        })
        .unwrap();
        assert_eq!(*started.lock().unwrap(), items);
        assert_eq!(results, items.iter().map(|k| k * 10).collect::<Vec<_>>());

        // on several threads every item runs once, and the results keep the items' order
        let started = Mutex::new(Vec::new());
        let results = in_order(&items, 3, |k| {
            started.lock().unwrap().push(*k);
            std::thread::sleep(std::time::Duration::from_millis((20 - *k as u64) % 3));
            k * 10
        })
        .unwrap();
        let mut seen = started.into_inner().unwrap();
        seen.sort_unstable();
        assert_eq!(seen, items);
        assert_eq!(results, items.iter().map(|k| k * 10).collect::<Vec<_>>());
        assert!(in_order(&[] as &[usize], 3, |k| *k).unwrap().is_empty());
    }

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
    fn a_measure_that_failed_is_left_to_its_reader() {
        let log = "egwave point 0\n meas tran d when v(y)=0.5 rise=1 failed!\negwave done\nError: measure  d  when(WHEN) : out of interval\n";
        assert!(judge_log(log, &[0]).unwrap()[&0].is_ok());
        assert!(is_error_line("Error: doAnalyses: TRAN:  Timestep too small"));
    }

    #[test]
    fn an_error_stands_when_its_point_marks_a_later_transient() {
        let log = "egwave point 0\nError: doAnalyses: TRAN:  Timestep too small\negwave point 10000\negwave point 0\nNo. of Data Rows : 10\negwave done\n";
        let v = judge_log(log, &[0, 10000]).unwrap();
        assert!(v[&0].as_ref().unwrap_err().contains("Timestep too small"));
        assert!(v[&10000].is_ok());

        // the error in the later transient is blamed on the point too
        let log = "egwave point 0\negwave point 10000\negwave point 0\nError: doAnalyses: TRAN:  Timestep too small\negwave done\n";
        let v = judge_log(log, &[0, 10000]).unwrap();
        assert!(v[&0].is_err());
        assert!(v[&10000].is_ok());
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

    // ---------------------------------------------------------------------------
    // Cache key
    // ---------------------------------------------------------------------------

    const VERSION: &str = "ngspice-45 : Circuit level simulation program";

    const RC_DECK: &str = "* egwave cache test
.lib \"KIT/models.lib\" tt
.include \"cell.spice\"
vin in 0 pwl(0 0 1n 1)
xrc in out rc
cout out 0 1p
.control
echo \"egwave point 0\"
tran 0.1n 2n
echo \"egwave done\"
quit
.endc
.end
";

    const RC_NETLIST: &str = ".subckt rc a b\nr1 a b {rval}\n.ends\n";

    /// A kit folder whose models.lib includes second.spice, and the deck that names it
    fn rc_kit(root: &Path, value: &str) -> String {
        let kit = root.join("kit");
        std::fs::create_dir_all(&kit).unwrap();
        std::fs::write(kit.join("models.lib"), "* models\n.lib tt\n.include \"second.spice\"\n.endl tt\n").unwrap();
        std::fs::write(kit.join("second.spice"), format!(".param rval={}\n", value)).unwrap();
        RC_DECK.replace("KIT", &kit.to_string_lossy())
    }

    fn rc_job(root: &Path, deck: &str, netlist: &str) -> Job {
        Job { dir: root.join("job"), label: "rc".into(), deck: deck.into(), netlist: netlist.into(), points: vec![0] }
    }

    /// One run as the flow makes it: a fresh toolchain, one worker
    fn run_once(job: &Job) -> JobResult {
        let mut results = run_all(std::slice::from_ref(job), 1).unwrap();
        let result = results.remove(0).unwrap_or_else(|e| panic!("{:#}", e));
        assert!(result.points[&0].is_ok(), "{:?}", result.points);
        result
    }

    #[test]
    fn digest_matches_published_fnv_values() {
        assert_eq!(Digest::new().hex(), "6c62272e07bb014262b821756295c58d");
        let mut digest = Digest::new();
        digest.bytes(b"a");
        assert_eq!(digest.hex(), "d228cb696f1a8caf78912b704e4a8964");
    }

    #[test]
    fn references_are_read_in_every_spelling() {
        let text = "* .include \"comment.spice\"\n.LIB \"a b.lib\" tt\n.lib c.lib ss\n.lib tt\n  .Include 'd.spice'\n.inc e.spice $ note\n.endl tt\n";
        assert_eq!(referenced_paths(text).unwrap(), ["a b.lib", "c.lib", "d.spice", "e.spice"]);
    }

    #[test]
    fn garbled_reference_fails() {
        assert!(referenced_paths(".include\n").is_err());
        assert!(referenced_paths(".include \"open.spice\n").is_err());
        assert!(referenced_paths(".lib \"\" tt\n").is_err());
    }

    #[test]
    fn version_line_is_read_from_the_banner() {
        let banner = "******\n** ngspice-45 : Circuit level simulation program\n** Compiled with KLU Direct Linear Solver\n******\n";
        assert_eq!(version_line(banner).unwrap(), VERSION);
        assert!(version_line("").is_err());
        assert!(version_line("******\n** Circuit level simulation program\n").is_err());
    }

    #[test]
    fn detected_version_names_ngspice() {
        let toolchain = Toolchain::detect().unwrap();
        assert!(toolchain.version.to_ascii_lowercase().contains("ngspice"));
        assert_eq!(toolchain.spinit, SPINIT);
    }

    #[test]
    fn changed_model_file_or_netlist_forces_a_rerun() {
        let root = tempfile::tempdir().unwrap();
        let deck = rc_kit(root.path(), "1k");
        let job = rc_job(root.path(), &deck, RC_NETLIST);
        assert!(!run_once(&job).cached);
        assert!(run_once(&job).cached);

        std::fs::write(root.path().join("kit/second.spice"), ".param rval=2k\n").unwrap();
        assert!(!run_once(&job).cached);
        assert!(run_once(&job).cached);

        let changed = rc_job(root.path(), &deck, &RC_NETLIST.replace("{rval}", "{2*rval}"));
        assert!(!run_once(&changed).cached);
        assert!(run_once(&changed).cached);
        assert!(!run_once(&job).cached);
    }

    #[test]
    fn old_empty_marker_forces_a_rerun() {
        let root = tempfile::tempdir().unwrap();
        let deck = rc_kit(root.path(), "1k");
        let job = rc_job(root.path(), &deck, RC_NETLIST);
        assert!(!run_once(&job).cached);
        std::fs::write(job.dir.join("done"), "").unwrap();
        assert!(!run_once(&job).cached);
    }

    #[test]
    fn missing_included_file_fails_the_key() {
        let root = tempfile::tempdir().unwrap();
        let deck = rc_kit(root.path(), "1k");
        std::fs::remove_file(root.path().join("kit/second.spice")).unwrap();
        let toolchain = Toolchain::new(VERSION, SPINIT);
        let error = job_key(&deck, RC_NETLIST, &root.path().join("job"), &toolchain).unwrap_err();
        assert!(format!("{:#}", error).contains("second.spice"), "{:#}", error);

        let job = rc_job(root.path(), &deck, RC_NETLIST);
        assert!(run_all(&[job], 1).unwrap()[0].is_err());
    }

    #[test]
    fn missing_library_fails_the_key() {
        let root = tempfile::tempdir().unwrap();
        let deck = RC_DECK.replace("KIT", &root.path().join("nokit").to_string_lossy());
        assert!(job_key(&deck, RC_NETLIST, root.path(), &Toolchain::new(VERSION, SPINIT)).is_err());
    }

    #[test]
    fn include_cycle_terminates() {
        let root = tempfile::tempdir().unwrap();
        let kit = root.path().join("kit");
        std::fs::create_dir_all(kit.join("inner")).unwrap();
        std::fs::write(kit.join("models.lib"), ".lib tt\n.include inner/loop.spice\n.endl tt\n").unwrap();
        std::fs::write(kit.join("inner/loop.spice"), ".include ../models.lib\n.include ./loop.spice\n").unwrap();
        let deck = RC_DECK.replace("KIT", &kit.to_string_lossy());
        let files = model_files(&deck, RC_NETLIST, root.path(), &Toolchain::new(VERSION, SPINIT)).unwrap();
        assert_eq!(files.len(), 2);
    }

    #[test]
    fn netlist_text_stands_for_the_netlist_file() {
        let root = tempfile::tempdir().unwrap();
        let deck = rc_kit(root.path(), "1k");
        let toolchain = Toolchain::new(VERSION, SPINIT);
        let job_dir = root.path().join("job");
        let files = model_files(&deck.replace("\"cell.spice\"", "./cell.spice"), RC_NETLIST, &job_dir, &toolchain).unwrap();
        assert_eq!(files.len(), 2);

        let netlist = format!(".include \"../kit/gone.spice\"\n{}", RC_NETLIST);
        std::fs::create_dir_all(&job_dir).unwrap();
        assert!(model_files(&deck, &netlist, &job_dir, &toolchain).is_err());
    }

    #[test]
    fn key_follows_spinit_and_version() {
        let root = tempfile::tempdir().unwrap();
        let deck = rc_kit(root.path(), "1k");
        let job_dir = root.path().join("job");
        let key = |toolchain: &Toolchain| job_key(&deck, RC_NETLIST, &job_dir, toolchain).unwrap();
        let base = key(&Toolchain::new(VERSION, SPINIT));
        assert_eq!(base, key(&Toolchain::new(VERSION, SPINIT)));
        assert_ne!(base, key(&Toolchain::new("ngspice-46 : Circuit level simulation program", SPINIT)));
        assert_ne!(base, key(&Toolchain::new(VERSION, "set ngbehavior=hsa\nset num_threads=1\n")));
    }

    #[test]
    fn kit_library_reaches_every_corner() {
        let pdk_root = PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must be set for the kit tests"));
        let library = pdk_root.join("sky130A/libs.tech/combined/sky130.lib.spice").canonicalize().unwrap();
        let deck = format!(".lib \"{}\" tt\n", library.display());
        let toolchain = Toolchain::new(VERSION, SPINIT);
        let root = tempfile::tempdir().unwrap();
        let files = model_files(&deck, "", root.path(), &toolchain).unwrap();

        let combined = library.parent().unwrap();
        assert!(files.contains_key(&library));
        assert!(files.contains_key(&combined.join("corners/tt.spice")));
        assert!(files.contains_key(&combined.join("corners/ss.spice")));
        assert!(files.keys().any(|path| !path.starts_with(combined)), "the kit's corners include files outside its folder");
        assert_eq!(files, model_files(&deck, "", root.path(), &toolchain).unwrap());
    }
}
