// ---------------------------------------------------------------------------
// mapping.rs  Yosys mapping of a test design onto a written library
// ---------------------------------------------------------------------------

use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

/// A mapped design: its netlist, the Yosys log, the library cells used and their area
#[derive(Clone, Debug)]
pub struct Mapping {
    pub netlist: PathBuf,
    pub log: PathBuf,
    pub cells: BTreeMap<String, usize>,
    pub area: f64,
}

/// Cell counts and chip area of the last `stat -liberty` section of a Yosys log
pub fn last_statistics(log: &str) -> Result<(BTreeMap<String, usize>, f64)> {
    let section = log.rsplit("Printing statistics.").next().filter(|_| log.contains("Printing statistics.")).context("the Yosys log has no statistics")?;
    let area_line = section.lines().find(|line| line.contains("Chip area for module")).context("the statistics give no chip area, so stat did not read the Liberty")?;
    let area: f64 = area_line.rsplit(':').next().unwrap_or_default().trim().parse().with_context(|| format!("unparsed chip area in `{}`", area_line.trim()))?;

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

/// Maps `design` (top module `top`) with abc onto the Liberty and checks that Yosys ends with no
/// error or warning of its own and that every cell of the result is a cell of the library
pub fn map(design: &Path, top: &str, liberty: &Path, library_cells: &[String], out: &Path) -> Result<Mapping> {
    std::fs::create_dir_all(out)?;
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
        bail!("yosys failed to map {} onto {} ({}):\n{}", top, lib, shown, error);
    }

    // abc's own notes (multi-output cells it sets aside) are not Yosys warnings
    if let Some(line) = text.lines().find(|l| l.starts_with("Warning:") || l.starts_with("ERROR:")) {
        bail!("yosys reported `{}` while mapping {} ({})", line.trim(), top, shown);
    }
    let (cells, area) = last_statistics(&text).with_context(|| format!("mapping of {} ({})", top, shown))?;
    let foreign: Vec<&String> = cells.keys().filter(|cell| !library_cells.contains(cell)).collect();
    if !foreign.is_empty() {
        bail!("the mapping of {} holds cells that are not in the library: {:?} ({})", top, foreign, shown);
    }
    if area <= 0.0 {
        bail!("the mapping of {} has a chip area of {} ({})", top, area, shown);
    }
    Ok(Mapping { netlist, log, cells, area })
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
        assert!((area - 307.7952).abs() < 1e-9);
    }

    #[test]
    fn statistics_without_area_or_cells_fail() {
        assert!(last_statistics(&LOG.replace("Chip area", "Chip size")).is_err());
        assert!(last_statistics(&LOG.replace("307.795200", "n/a")).is_err());
        assert!(last_statistics("no statistics here").is_err());
        let no_cells = "5. Printing statistics.\n\n=== addsel ===\n\n       41        - wires\n\n   Chip area for module '\\addsel': 1.0\n";
        assert!(last_statistics(no_cells).is_err());
    }

    #[test]
    fn internal_cells_left_by_the_mapper_are_foreign() {
        let (cells, _) = last_statistics(&LOG.replace("sky130_fd_sc_hd__nand3_1", "$_NAND_")).unwrap();
        assert!(cells.contains_key("$_NAND_"));
    }
}
