// ---------------------------------------------------------------------------
// sta.rs  OpenSTA runs and their reports
// ---------------------------------------------------------------------------

use anyhow::{bail, Context, Result};
use std::path::Path;
use std::process::Command;

// Printed by the script after its last command, so a run cut short is told from a clean one
const END: &str = "== end";

/// Runs a Tcl script with `sta` in `dir` and returns its output; a warning, an error, a failed exit
/// or a missing end mark fails the run
pub fn run_script(dir: &Path, script: &str) -> Result<String> {
    std::fs::write(dir.join("script.tcl"), format!("{}\nputs \"{}\"\n", script.trim_end(), END))?;
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit", "script.tcl"])
        .current_dir(dir)
        .output()
        .context("cannot start sta; is OpenSTA on PATH?")?;
    let report = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    if !output.status.success() {
        bail!("sta exited with {}:\n{}", output.status, report);
    }
    if let Some(line) = report.lines().find(|line| line.contains("Warning") || line.contains("Error")) {
        bail!("sta reported `{}`:\n{}", line.trim(), report);
    }
    if !report.trim_end().ends_with(END) {
        bail!("sta stopped before the end of its script:\n{}", report);
    }
    Ok(report)
}

/// Delay of one edge pair (`A ^ -> Y v`) in a report_dcalc text, in the library's time unit
pub fn dcalc_delay(report: &str, edges: &str) -> Result<f64> {
    let sections: Vec<&str> = report.split(&format!("\n{edges}\n")).collect();
    if sections.len() != 2 {
        bail!("no single {} section in the report:\n{}", edges, report);
    }
    let section = sections[1].split("\n....").next().unwrap_or_default();
    let delays: Vec<&str> = section.lines().filter_map(|line| line.strip_prefix("Delay = ")).collect();
    if delays.len() != 1 {
        bail!("no single delay for {} in the report:\n{}", edges, report);
    }
    delays[0].trim().parse().with_context(|| format!("unparsed delay `{}` for {}", delays[0], edges))
}

#[cfg(test)]
mod tests {
    use super::*;

    const REPORT: &str = "Library: x\nA ^ -> Y v\nTable value = 0.1\nDelay = 0.123456\n\n....\n\nA v -> Y ^\nDelay = 0.2\n";

    #[test]
    fn delays_are_read_by_edge_pair() {
        assert_eq!(dcalc_delay(REPORT, "A ^ -> Y v").unwrap(), 0.123456);
        assert_eq!(dcalc_delay(REPORT, "A v -> Y ^").unwrap(), 0.2);
        assert!(dcalc_delay(REPORT, "B ^ -> Y v").is_err());
        assert!(dcalc_delay(&REPORT.replace("0.123456", "x.1"), "A ^ -> Y v").is_err());
        assert!(dcalc_delay(&format!("{}\nA ^ -> Y v\nDelay = 1\n", REPORT), "A ^ -> Y v").is_err());
    }

    #[test]
    fn a_warning_or_a_bad_command_fails_the_run() {
        let dir = tempfile::tempdir().unwrap();
        assert!(run_script(dir.path(), "puts hello").unwrap().contains("hello"));
        assert!(run_script(dir.path(), "read_liberty nokit.lib").is_err());
        assert!(run_script(dir.path(), "puts \"Warning: planted\"").is_err());
    }
}
