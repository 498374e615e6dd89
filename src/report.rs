// ---------------------------------------------------------------------------
// report.rs  left-out parts and the pending list
// ---------------------------------------------------------------------------

use anyhow::{bail, Context, Result};
use std::path::Path;

#[derive(Clone, Debug, PartialEq)]
pub struct PendingRow {
    pub key: String,
    pub reason: String,
}

/// Rows of signoff/pending: a key, white space, then the reason; '#' starts a comment line
pub fn parse_pending(text: &str) -> Result<Vec<PendingRow>> {
    let mut rows = Vec::new();
    for (n, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }
        let mut parts = trimmed.splitn(2, char::is_whitespace);
        let key = parts.next().unwrap().to_string();
        let reason = parts.next().unwrap_or("").trim().to_string();
        if reason.is_empty() {
            bail!("pending line {} has no reason: {:?}", n + 1, line);
        }
        if key.split(':').count() < 2 {
            bail!("pending line {} has no NAME:CHECK key: {:?}", n + 1, line);
        }
        rows.push(PendingRow { key, reason });
    }
    Ok(rows)
}

/// Glob match where '*' stands for any run of characters
pub fn key_matches(pattern: &str, key: &str) -> bool {
    let parts: Vec<&str> = pattern.split('*').collect();
    if parts.len() == 1 {
        return pattern == key;
    }
    let mut rest = key;
    for (k, part) in parts.iter().enumerate() {
        if k == 0 {
            match rest.strip_prefix(part) {
                Some(r) => rest = r,
                None => return false,
            }
        } else if k == parts.len() - 1 {
            return rest.ends_with(part);
        } else {
            match rest.find(part) {
                Some(at) => rest = &rest[at + part.len()..],
                None => return false,
            }
        }
    }
    true
}

pub fn cell_key(cell: &str, corner: &str) -> String {
    format!("egwave:liberty:{}/{}/present", cell, corner)
}

pub fn is_listed(rows: &[PendingRow], key: &str) -> bool {
    rows.iter().any(|r| key_matches(&r.key, key))
}

/// Writes build/reports/left_out.txt and returns the left-out cells that the pending list lacks
pub fn write_left_out(path: &Path, run_line: &str, corner: &str, left_out: &[(String, String)], pending: &[PendingRow]) -> Result<Vec<String>> {
    if let Some(dir) = path.parent() {
        std::fs::create_dir_all(dir)?;
    }
    let mut text = format!("{}# cells left out of the library at {}, with the reason\n", run_line, corner);
    let mut unlisted = Vec::new();
    for (cell, reason) in left_out {
        let key = cell_key(cell, corner);
        text.push_str(&format!("{}  {}\n", key, reason.replace('\n', " ")));
        if !is_listed(pending, &key) {
            unlisted.push(key);
        }
    }
    std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))?;
    Ok(unlisted)
}

// Checks whose miss must fail CI: the sign-off's accuracy checks, and the project's own gates
/// Keys that no row of the pending list names exactly; a wildcard row does not list an item by name
pub fn unlisted_by_name(rows: &[PendingRow], keys: &[String]) -> Vec<String> {
    keys.iter().filter(|key| !rows.iter().any(|r| r.key == **key)).cloned().collect()
}

/// Pending key of a table that refinement left out: arc:CELL/CORNER/ARC_KEY/FIGURE_EDGE
pub fn table_key(cell: &str, corner: &str, table: &str) -> String {
    format!("arc:{}/{}/{}", cell, corner, table)
}

/// Rows that name a left-out table (arc:CELL/CORNER/ARC/TABLE, playback rows aside) of a cell of this run
/// at this corner that the committed index no longer leaves out; such a row is stale and fails the run
pub fn stale_table_rows(rows: &[PendingRow], corner: &str, cells: &[String], keys: &[String]) -> Vec<String> {
    rows.iter()
        .filter(|row| {
            let Some(rest) = row.key.strip_prefix("arc:") else { return false };
            let fields: Vec<&str> = rest.split('/').collect();
            fields.len() == 4 && fields[1] == corner && fields[3] != "playback" && cells.iter().any(|c| c == fields[0]) && !keys.contains(&row.key)
        })
        .map(|row| row.key.clone())
        .collect()
}

/// Fails naming every stale table row of the pending list (see `stale_table_rows`)
pub fn no_stale_table_rows(rows: &[PendingRow], corner: &str, cells: &[String], keys: &[String]) -> Result<()> {
    let stale = stale_table_rows(rows, corner, cells, keys);
    if !stale.is_empty() {
        bail!("signoff/pending lists tables that config/index/ no longer leaves out: {}", stale.join(", "));
    }
    Ok(())
}

const ACCURACY_CHECKS: [&str; 3] = ["arcs", "reference", "goals"];
const OWN_GATES: [&str; 3] = ["gate", "solver", "paths"];

/// Rows of the pending list that stand for an accuracy gate, which may never be pending; a row whose
/// reason starts with "tool:" holds an item where the sign-off command itself cannot judge the design
pub fn accuracy_gates(rows: &[PendingRow]) -> Vec<String> {
    rows.iter()
        .filter(|row| {
            let fields: Vec<&str> = row.key.split(':').collect();
            let own = OWN_GATES.contains(&fields[0]);
            let signoff = !own && fields.get(1).is_some_and(|check| ACCURACY_CHECKS.contains(check));
            own || (signoff && !row.reason.starts_with("tool:"))
        })
        .map(|row| row.key.clone())
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_table_row_stands_only_while_its_table_is_left_out() {
        let rows = parse_pending(
            "arc:c/tt/A-Y-negative_unate/delay_fall   3% off\n\
             arc:c/tt/A-Y-negative_unate/slew_rise    2.6% off\n\
             arc:c/tt/A-Y-negative_unate/playback     4 mV\n\
             arc:c/ff/A-Y-negative_unate/slew_rise    at another corner\n\
             arc:d/tt/A-Y-negative_unate/delay_rise   a cell not in this run\n\
             arc:*   any arc\n",
        )
        .unwrap();
        let cells = vec!["c".to_string()];
        let keys = vec![table_key("c", "tt", "A-Y-negative_unate/delay_fall")];
        assert_eq!(stale_table_rows(&rows, "tt", &cells, &keys), ["arc:c/tt/A-Y-negative_unate/slew_rise"]);

        // both left out, none stale; neither left out, both stale
        let both = vec![keys[0].clone(), table_key("c", "tt", "A-Y-negative_unate/slew_rise")];
        assert!(stale_table_rows(&rows, "tt", &cells, &both).is_empty());
        assert_eq!(stale_table_rows(&rows, "tt", &cells, &[]).len(), 2);
        assert!(stale_table_rows(&rows, "tt", &[], &[]).is_empty());
    }

    #[test]
    fn a_stale_table_row_fails_the_run_by_name() {
        let rows = parse_pending("arc:c/tt/A-Y-negative_unate/slew_rise    2.6% off\n").unwrap();
        let cells = vec!["c".to_string()];
        let error = no_stale_table_rows(&rows, "tt", &cells, &[]).unwrap_err().to_string();
        assert!(error.contains("no longer leaves out: arc:c/tt/A-Y-negative_unate/slew_rise"), "{error}");
        let keys = vec![table_key("c", "tt", "A-Y-negative_unate/slew_rise")];
        assert!(no_stale_table_rows(&rows, "tt", &cells, &keys).is_ok());
    }

    #[test]
    fn pending_rows_parse() {
        let rows = parse_pending("# head\n\negwave:liberty:x/tt/present   not yet\narc:*  left out\n").unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[0].reason, "not yet");
    }

    #[test]
    fn garbled_pending_fails() {
        assert!(parse_pending("egwave:liberty:x/tt/present\n").is_err());
        assert!(parse_pending("nocolon   a reason\n").is_err());
    }

    #[test]
    fn left_out_tables_are_listed_by_name_only() {
        let rows = parse_pending("arc:*   any arc\narc:c/tt/A-Y-negative_unate/delay_fall   3% off\n").unwrap();
        let keys = vec![table_key("c", "tt", "A-Y-negative_unate/delay_fall"), table_key("c", "tt", "A-Y-negative_unate/slew_fall")];
        assert_eq!(unlisted_by_name(&rows, &keys), vec!["arc:c/tt/A-Y-negative_unate/slew_fall".to_string()]);
        assert!(is_listed(&rows, &keys[1]), "the wildcard matches, but it does not name the table");
        assert!(unlisted_by_name(&rows, &[]).is_empty());
    }

    #[test]
    fn accuracy_gates_may_not_stand() {
        let rows = parse_pending(
            "egwave:arcs:sky130_fd_sc_hd__nand3_1/tt/delay   missed\n\
             egwave:reference   9% median\n\
             gate:kit_median   missed\n\
             arc:sky130_fd_sc_hd__fa_2/SUM   left out, 7% off\n\
             part:timed_paths   not built yet\n\
             egwave:liberty:sky130_fd_sc_hd__fa_2/tt/present   not yet\n\
             egwave:arcs:sky130_fd_sc_hd__ebufn_4/tt/*   tool: the check reads the index as external load\n\
             egwave:arcs:sky130_fd_sc_hd__buf_1/tt/*   a tool: reason must lead the row\n\
             gate:solver   tool: an own gate never stands\n",
        )
        .unwrap();
        assert_eq!(
            accuracy_gates(&rows),
            vec!["egwave:arcs:sky130_fd_sc_hd__nand3_1/tt/delay", "egwave:reference", "gate:kit_median", "egwave:arcs:sky130_fd_sc_hd__buf_1/tt/*", "gate:solver"]
        );
        let project = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending")).unwrap();
        assert!(accuracy_gates(&parse_pending(&project).unwrap()).is_empty());
    }

    #[test]
    fn glob_keys() {
        assert!(key_matches("arc:*", "arc:clkinv_8/A-Y"));
        assert!(key_matches("egwave:liberty:*/tt/present", "egwave:liberty:buf_1/tt/present"));
        assert!(!key_matches("egwave:liberty:*/tt/present", "egwave:liberty:buf_1/ss/present"));
        assert!(!key_matches("egwave:liberty:a", "egwave:liberty:ab"));
        assert!(key_matches("a*b*c", "aXXbYYc"));
        assert!(!key_matches("a*b*c", "aXXcYYb"));
    }

    #[test]
    fn unlisted_left_out_cell_is_returned() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("left_out.txt");
        let pending = parse_pending("egwave:liberty:sky130_fd_sc_hd__fa_2/tt/present  not yet\n").unwrap();
        let left = vec![
            ("sky130_fd_sc_hd__fa_2".to_string(), "no crossing".to_string()),
            ("sky130_fd_sc_hd__buf_1".to_string(), "ngspice error".to_string()),
        ];
        let unlisted = write_left_out(&path, "# run tt-1 at tt, commit abc1234, started 2026-12-21T21:30:00Z\n", "tt", &left, &pending).unwrap();
        assert_eq!(unlisted, vec!["egwave:liberty:sky130_fd_sc_hd__buf_1/tt/present".to_string()]);
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.contains("sky130_fd_sc_hd__fa_2/tt/present  no crossing"));
    }
}
