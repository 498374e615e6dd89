// ---------------------------------------------------------------------------
// mapping.rs  Yosys mapping of a test design onto a written library
// ---------------------------------------------------------------------------

use anyhow::{bail, Context, Result};
use liberty_db::{DefaultCtx, Library};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Mapped design
#[derive(Clone, Debug)]
pub struct Mapping {
    pub netlist: PathBuf,
    pub log: PathBuf,
    pub cells: BTreeMap<String, usize>,
    pub area: f64,
}

/// Cells and area of the last statistics; no area when a cell is missing from the Liberty
pub fn last_statistics(log: &str) -> Result<(BTreeMap<String, usize>, Option<f64>)> {
    let section = log.rsplit("Printing statistics.").next().filter(|_| log.contains("Printing statistics.")).context("the Yosys log has no statistics")?;
    let area = match section.lines().find(|line| line.contains("Chip area for module")) {
        Some(line) => Some(line.rsplit(':').next().unwrap_or_default().trim().parse::<f64>().with_context(|| format!("unparsed chip area in `{}`", line.trim()))?),
        None => None,
    };

    // Cell lines follow the cell total: a count, the area, then the cell type
    let mut cells = BTreeMap::new();
    let mut in_cells = false;
    for line in section.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let counted = words.first().and_then(|w| w.parse::<usize>().ok());
        match (counted, words.last()) {
            (Some(_), Some(&"cells")) => in_cells = true,
            (Some(count), Some(name)) if in_cells && words.len() >= 2 => {
                cells.insert(name.to_string(), count);
            }
            _ if in_cells => break,
            _ => {}
        }
    }
    if cells.is_empty() {
        bail!("the statistics list no cells");
    }
    Ok((cells, area))
}

/// Liberty cell as abc sees it
#[derive(Clone, Debug, PartialEq)]
pub struct LibraryCell {
    pub name: String,
    pub inputs: usize,
    pub gate: bool,
}

pub fn library_cells(liberty: &Path) -> Result<Vec<LibraryCell>> {
    let text = std::fs::read_to_string(liberty).with_context(|| format!("cannot read {}", liberty.display()))?;
    let library = Library::<DefaultCtx>::parse_lib(&text, None).map_err(|e| anyhow::anyhow!("cannot parse {}: {:?}", liberty.display(), e))?;
    let cells: Vec<LibraryCell> = library
        .cell
        .iter()
        .map(|cell| {
            let inputs = cell.pin.iter().filter(|p| matches!(p.direction, Some(liberty_db::pin::Direction::Input))).count();
            let gate = cell.pin.iter().any(|p| matches!(p.direction, Some(liberty_db::pin::Direction::Output)) && p.function.is_some() && p.three_state.is_none());
            LibraryCell { name: cell.name.to_string(), inputs, gate }
        })
        .collect();
    if cells.is_empty() {
        bail!("{} holds no cell", liberty.display());
    }
    Ok(cells)
}

// What abc cannot map without, named when a mapping fails
fn shortfalls(cells: &[LibraryCell]) -> Vec<&'static str> {
    let mut out = Vec::new();
    if !cells.iter().any(|c| c.gate && c.inputs == 1) {
        out.push("the library has no single-input gate");
    }
    if !cells.iter().any(|c| c.gate && c.inputs == 2) {
        out.push("the library has no two-input gate");
    }
    out
}

/// Yosys reads a Liberty as a cell library; an exit other than success, or any line with a warning or an
/// error, fails. Returns Yosys's log.
pub fn yosys_reads(liberty: &Path) -> Result<String> {
    let output = Command::new("yosys").args(["-p", &format!("read_liberty -lib {}", liberty.display())]).output().context("cannot start yosys; is it on PATH?")?;
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    if !output.status.success() {
        bail!("yosys exited with {} reading {}:\n{log}", output.status, liberty.display());
    }
    if let Some(line) = log.lines().find(|l| l.to_ascii_lowercase().contains("warning") || l.to_ascii_lowercase().contains("error")) {
        bail!("yosys reported `{}` reading {}", line.trim(), liberty.display());
    }
    Ok(log)
}

/// Yosys mapping onto the Liberty, library cells only
pub fn map(design: &Path, top: &str, liberty: &Path, out: &Path) -> Result<Mapping> {
    std::fs::create_dir_all(out)?;
    let cells = library_cells(liberty)?;
    let netlist = out.join(format!("{}_mapped.v", top));
    let log = out.join(format!("yosys_{}.log", top));
    let lib = liberty.display();
    let script = format!(
        "read_verilog {design}; synth -flatten -top {top}; abc -liberty {lib}; opt_clean; stat -liberty {lib}; write_verilog -noattr -noexpr {netlist}",
        design = design.display(),
        netlist = netlist.display()
    );
    let output = Command::new("yosys").args(["-p", &script]).output().context("cannot start yosys; is it on PATH?")?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(&log, &text)?;
    let shown = log.display();
    if !output.status.success() {
        let error = text.lines().filter(|l| l.contains("ERROR") || l.contains("Assertion")).collect::<Vec<_>>().join("\n");
        let reasons = shortfalls(&cells).join(", ");
        bail!("yosys failed to map {} onto {} ({}):\n{}\n{}", top, lib, shown, error, if reasons.is_empty() { "the library holds an inverter and a two-input gate".into() } else { reasons });
    }

    // abc's own notes (multi-output cells it sets aside) are not Yosys warnings
    if let Some(line) = text.lines().find(|l| l.starts_with("Warning:") || l.starts_with("ERROR:")) {
        bail!("yosys reported `{}` while mapping {} ({})", line.trim(), top, shown);
    }
    let (used, area) = last_statistics(&text).with_context(|| format!("mapping of {} ({})", top, shown))?;
    let foreign: Vec<&String> = used.keys().filter(|name| !cells.iter().any(|c| &c.name == *name)).collect();
    if !foreign.is_empty() {
        bail!("the mapping of {} holds cells that are not in the library: {:?} ({})", top, foreign, shown);
    }
    let area = area.with_context(|| format!("the statistics of {} give no chip area ({})", top, shown))?;
    if area <= 0.0 {
        bail!("the mapping of {} has a chip area of {} ({})", top, area, shown);
    }
    Ok(Mapping { netlist, log, cells: used, area })
}

#[cfg(test)]
mod tests {
    use super::*;

    // the two statistics sections of a Yosys 0.69 log, cut short
    const LOG: &str = "2.27. Printing statistics.\n\n=== addsel ===\n\n       24 cells\n        1   $_ANDNOT_\n        5   $_AND_\n\n\
5. Printing statistics.\n\n=== addsel ===\n\n        +----------Local Count, excluding submodules.\n        |        +-Local Area, excluding submodules.\n\
        |        | \n       41        - wires\n        4        - ports\n       42  307.795 cells\n       11  178.922   sky130_fd_sc_hd__clkinv_8\n\
       21   78.826   sky130_fd_sc_hd__nand2_1\n       10   50.048   sky130_fd_sc_hd__nand3_1\n\n   Chip area for module '\\addsel': 307.795200\n";

    #[test]
    fn the_last_statistics_are_read() {
        let (cells, area) = last_statistics(LOG).unwrap();
        assert_eq!(cells.len(), 3);
        assert_eq!(cells["sky130_fd_sc_hd__nand2_1"], 21);
        assert_eq!(cells["sky130_fd_sc_hd__nand3_1"], 10);
        assert!((area.unwrap() - 307.7952).abs() < 1e-9);
    }

    #[test]
    fn statistics_without_area_or_cells_fail() {
        assert_eq!(last_statistics(&LOG.replace("Chip area", "Chip size")).unwrap().1, None);
        assert!(last_statistics(&LOG.replace("307.795200", "n/a")).is_err());
        assert!(last_statistics("no statistics here").is_err());
        let no_cells = "5. Printing statistics.\n\n=== addsel ===\n\n       41        - wires\n\n   Chip area for module '\\addsel': 1.0\n";
        assert!(last_statistics(no_cells).is_err());
    }

    #[test]
    fn a_library_without_a_two_input_gate_is_named() {
        let cell = |name: &str, inputs, gate| LibraryCell { name: name.into(), inputs, gate };
        let full = [cell("inv", 1, true), cell("nand2", 2, true), cell("ebufn", 2, false)];
        assert!(shortfalls(&full).is_empty());
        assert_eq!(shortfalls(&full[..1]), vec!["the library has no two-input gate"]);
        assert_eq!(shortfalls(&[full[0].clone(), full[2].clone()]), vec!["the library has no two-input gate"]);
        assert_eq!(shortfalls(&full[1..]), vec!["the library has no single-input gate"]);
    }

    #[test]
    fn library_cells_are_read_from_the_liberty() {
        let dir = tempfile::tempdir().unwrap();
        let text = "library (x) {\n  cell (nand2) {\n    pin (A) { direction : input; }\n    pin (B) { direction : input; }\n\
                    pin (Y) { direction : output; function : \"!(A&B)\"; }\n  }\n  cell (ebufn) {\n    pin (A) { direction : input; }\n\
                    pin (TE_B) { direction : input; }\n    pin (Z) { direction : output; function : \"A\"; three_state : \"TE_B\"; }\n  }\n}\n";
        std::fs::write(dir.path().join("x.lib"), text).unwrap();
        let cells = library_cells(&dir.path().join("x.lib")).unwrap();
        assert_eq!(cells.len(), 2);
        assert!(cells.contains(&LibraryCell { name: "nand2".into(), inputs: 2, gate: true }));
        assert!(cells.contains(&LibraryCell { name: "ebufn".into(), inputs: 2, gate: false }));
        assert!(library_cells(&dir.path().join("none.lib")).is_err());
        std::fs::write(dir.path().join("empty.lib"), "library (x) {\n}\n").unwrap();
        assert!(library_cells(&dir.path().join("empty.lib")).is_err());
    }

    #[test]
    fn internal_cells_left_by_the_mapper_are_foreign() {
        let (cells, _) = last_statistics(&LOG.replace("sky130_fd_sc_hd__nand3_1", "$_NAND_")).unwrap();
        assert!(cells.contains_key("$_NAND_"));
    }

    #[test]
    fn yosys_reads_a_library_and_fails_a_missing_or_garbled_one() {
        let dir = tempfile::tempdir().unwrap();
        let good = dir.path().join("good.lib");
        std::fs::write(&good, "library (\"nokit\") {\n  cell (\"inv\") {\n    area : 1.0;\n    pin (\"A\") { direction : input; }\n    pin (\"Y\") { direction : output; function : \"!A\"; }\n  }\n}\n").unwrap();
        let log = yosys_reads(&good).unwrap_or_else(|e| panic!("{:#}", e));
        assert!(log.contains("Imported 1 cell types"), "{log}");
        assert!(yosys_reads(&dir.path().join("missing.lib")).is_err());
        let garbled = dir.path().join("garbled.lib");
        std::fs::write(&garbled, "library (\"nokit\") {\n  cell (\"inv\") {\n").unwrap();
        assert!(yosys_reads(&garbled).is_err());
    }
}
