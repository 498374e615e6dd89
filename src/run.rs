// ---------------------------------------------------------------------------
// run.rs  the run that made the products in build/
// ---------------------------------------------------------------------------

use anyhow::{ensure, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};
use std::process::Command;

/// Name of the record in a reports folder
pub const FILE: &str = "run.toml";

/// Identity of one characterisation: its name, corner, commit and start. Every report of the run and
/// every datasheet names it.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct RunRecord {
    pub run: String,
    pub corner: String,
    pub commit: String,
    pub started: String,
}

impl RunRecord {
    /// A new run at `corner`, named `name` or, without one, by the corner and the start time in UTC
    pub fn start(root: &Path, corner: &str, name: Option<&str>) -> Result<Self> {
        let seconds = std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH).context("the clock stands before 1970")?.as_secs();
        let started = utc(seconds);
        let run = match name {
            Some(name) => name.to_string(),
            None => format!("{}-{}", corner, started.replace(['-', ':'], "")),
        };
        ensure!(!run.is_empty() && run.chars().all(|c| c.is_ascii_alphanumeric() || "-_.".contains(c)), "run name {run:?} may hold only letters, digits, '-', '_' and '.'");
        Ok(RunRecord { run, corner: corner.to_string(), commit: commit(root), started })
    }

    pub fn path(reports: &Path) -> PathBuf {
        reports.join(FILE)
    }

    pub fn write(&self, reports: &Path) -> Result<()> {
        std::fs::create_dir_all(reports)?;
        let text = format!("# the run that made the products in build/; written by egwave characterise\n{}", toml::to_string(self)?);
        std::fs::write(Self::path(reports), text).with_context(|| format!("cannot write {}", Self::path(reports).display()))
    }

    /// The record of the run in a reports folder; a missing or garbled record fails
    pub fn read(reports: &Path) -> Result<Self> {
        let path = Self::path(reports);
        let text = std::fs::read_to_string(&path).with_context(|| format!("no run record at {}; characterise first", path.display()))?;
        let record: RunRecord = toml::from_str(&text).with_context(|| format!("cannot parse the run record {}", path.display()))?;
        ensure!(!record.run.is_empty() && !record.corner.is_empty() && !record.commit.is_empty(), "the run record {} has an empty field", path.display());
        Ok(record)
    }

    /// Corner, commit and run, as every figure names them
    pub fn label(&self) -> String {
        format!("{}, commit {}, run {}", self.corner, self.commit, self.run)
    }

    /// First line of a text report
    pub fn report_line(&self) -> String {
        format!("# run {} at {}, commit {}, started {}\n", self.run, self.corner, self.commit, self.started)
    }

    /// The run named by the first line of a report, as `report_line` writes it
    pub fn named_in(report: &str) -> Option<&str> {
        report.lines().next()?.strip_prefix("# run ")?.split_whitespace().next()
    }
}

/// Short hash of HEAD, marked when tracked files differ from it; a tree that git cannot read says so
pub fn commit(root: &Path) -> String {
    let git = |args: &[&str]| Command::new("git").args(args).current_dir(root).output().ok().filter(|o| o.status.success()).map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string());
    match git(&["rev-parse", "--short=7", "HEAD"]) {
        None => "none (not a git checkout)".to_string(),
        Some(hash) => match git(&["status", "--porcelain", "--untracked-files=no"]) {
            Some(changes) if changes.is_empty() => hash,
            Some(_) => format!("{hash} with uncommitted changes"),
            None => format!("{hash} (status unread)"),
        },
    }
}

/// Seconds since 1970 as an ISO 8601 time in UTC
fn utc(seconds: u64) -> String {
    let days = (seconds / 86_400) as i64;
    let rest = seconds % 86_400;

    // civil date from days since 1970-01-01
    let z = days + 719_468;
    let era = z.div_euclid(146_097);
    let doe = z.rem_euclid(146_097);
    let yoe = (doe - doe / 1_460 + doe / 36_524 - doe / 146_096) / 365;
    let doy = doe - (365 * yoe + yoe / 4 - yoe / 100);
    let mp = (5 * doy + 2) / 153;
    let day = doy - (153 * mp + 2) / 5 + 1;
    let month = if mp < 10 { mp + 3 } else { mp - 9 };
    let year = yoe + era * 400 + i64::from(month <= 2);
    format!("{year:04}-{month:02}-{day:02}T{:02}:{:02}:{:02}Z", rest / 3_600, rest % 3_600 / 60, rest % 60)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn utc_dates_on_known_days() {
        assert_eq!(utc(0), "1970-01-01T00:00:00Z");
        assert_eq!(utc(951_782_400), "2000-02-29T00:00:00Z");
        assert_eq!(utc(1_797_897_599), "2026-12-21T23:59:59Z");
    }

    #[test]
    fn a_record_reads_back_and_names_itself() {
        let dir = tempfile::tempdir().unwrap();
        let record = RunRecord { run: "tt-1".into(), corner: "tt_025C_1v80".into(), commit: "abc1234".into(), started: "2026-12-21T21:30:00Z".into() };
        record.write(dir.path()).unwrap();
        assert_eq!(RunRecord::read(dir.path()).unwrap(), record);
        assert_eq!(record.label(), "tt_025C_1v80, commit abc1234, run tt-1");
        let report = format!("{}cell line\n", record.report_line());
        assert_eq!(RunRecord::named_in(&report), Some("tt-1"));
        assert_eq!(RunRecord::named_in("cell line\n"), None);
    }

    #[test]
    fn a_missing_or_garbled_record_fails() {
        let dir = tempfile::tempdir().unwrap();
        assert!(RunRecord::read(dir.path()).unwrap_err().to_string().contains("no run record"));
        std::fs::write(dir.path().join(FILE), "run = \"tt-1\"\ncorner = \n").unwrap();
        assert!(RunRecord::read(dir.path()).is_err());
        std::fs::write(dir.path().join(FILE), "run = \"\"\ncorner = \"tt\"\ncommit = \"a\"\nstarted = \"s\"\n").unwrap();
        assert!(RunRecord::read(dir.path()).unwrap_err().to_string().contains("empty field"));
    }

    #[test]
    fn a_run_name_with_spaces_fails() {
        let dir = tempfile::tempdir().unwrap();
        assert!(RunRecord::start(dir.path(), "tt_025C_1v80", Some("my run")).is_err());
        let named = RunRecord::start(dir.path(), "tt_025C_1v80", None).unwrap();
        assert!(named.run.starts_with("tt_025C_1v80-2"), "{}", named.run);
        assert_eq!(named.commit, "none (not a git checkout)");
    }
}
