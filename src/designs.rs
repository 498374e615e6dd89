// ---------------------------------------------------------------------------
// designs.rs  test designs: mapping, SPEF, SDF and OpenSTA reads
// ---------------------------------------------------------------------------

use crate::kit::KitHeader;
use crate::model::CellModel;
use crate::netlist::{self, Design};
use crate::rcnet::{self, RcNet};
use crate::{mapping, sdf, spef, sta};
use anyhow::{bail, Context, Result};
use std::fmt::Write;
use std::path::{Path, PathBuf};

// Transition at every input port of a test design, in seconds
pub const INPUT_TRANSITION: f64 = 100e-12;

/// Test design of tests/cases/designs
#[derive(Clone, Debug)]
pub struct Case {
    pub name: String,
    pub verilog: PathBuf,
    pub rc: Option<PathBuf>,
    pub mapped: bool,
}

impl Case {
    /// `NAME.rc` beside a structural `NAME.v` holds its RC nets; RTL has none and is mapped
    pub fn find(root: &Path, name: &str) -> Result<Case> {
        let folder = root.join("tests/cases/designs");
        let verilog = folder.join(format!("{}.v", name));
        if !verilog.exists() {
            bail!("no test design {} in {}", name, folder.display());
        }
        let rc = folder.join(format!("{}.rc", name));
        let rc = rc.exists().then_some(rc);
        let mapped = rc.is_none();
        Ok(Case { name: name.to_string(), verilog, rc, mapped })
    }
}

/// Files and counts of one design
#[derive(Clone, Debug)]
pub struct Outcome {
    pub name: String,
    pub netlist: PathBuf,
    pub spef: Option<PathBuf>,
    pub sdf: PathBuf,
    pub cells: usize,
    pub iopaths: usize,
    pub interconnects: usize,
    pub annotation: Vec<Annotated>,
    pub untimed_nets: Vec<String>,
    pub untimed_pins: Vec<String>,
    pub mapped_cells: Option<String>,
}

/// Row of report_annotated_delay
#[derive(Clone, Debug, PartialEq)]
pub struct Annotated {
    pub kind: String,
    pub total: usize,
    pub annotated: usize,
    pub unannotated: usize,
}

/// Rows of report_annotated_delay, total last
pub fn annotated_delays(report: &str) -> Result<Vec<Annotated>> {
    let mut rows = Vec::new();
    let mut inside = false;
    for line in report.lines() {
        let trimmed = line.trim();
        if trimmed.starts_with("Delay type") {
            inside = true;
            continue;
        }
        if !inside || trimmed.is_empty() || trimmed.chars().all(|c| c == '-') {
            continue;
        }
        let words: Vec<&str> = trimmed.split_whitespace().collect();
        let unparsed = || format!("unparsed row `{}` in report_annotated_delay", trimmed);
        if words.len() < 3 {
            bail!(unparsed());
        }
        let numbers: Vec<usize> = words[words.len() - 3..].iter().map(|w| w.parse::<usize>()).collect::<Result<_, _>>().with_context(unparsed)?;
        let kind = words[..words.len() - 3].join(" ");
        let total = kind.is_empty();
        rows.push(Annotated { kind: if total { "total".into() } else { kind }, total: numbers[0], annotated: numbers[1], unannotated: numbers[2] });
        if total {
            break;
        }
    }
    match rows.last() {
        None => bail!("no report_annotated_delay table in the report"),
        Some(last) if last.kind != "total" => bail!("the report_annotated_delay table has no total row"),
        Some(last) if last.total != rows[..rows.len() - 1].iter().map(|r| r.total).sum::<usize>() => bail!("the report_annotated_delay rows do not add up to the total"),
        Some(_) => Ok(rows),
    }
}

/// Unannotated and partial drivers
pub fn parasitic_annotation(report: &str) -> Result<(Vec<String>, Vec<String>)> {
    let mut lists: Vec<Vec<String>> = Vec::new();
    let mut lines = report.lines();
    while let Some(line) = lines.next() {
        let Some(rest) = line.trim().strip_prefix("Found ") else {
            continue;
        };
        let Some((count, kind)) = rest.split_once(' ') else {
            continue;
        };
        if kind != "unannotated drivers." && kind != "partially unannotated drivers." {
            continue;
        }
        let count: usize = count.parse().with_context(|| format!("unparsed line `{}`", line.trim()))?;
        let mut names = Vec::new();
        for _ in 0..count {
            match lines.next() {
                Some(next) if next.starts_with(' ') && !next.trim().is_empty() && !next.trim().starts_with("Found ") => names.push(next.trim().to_string()),
                _ => bail!("report_parasitic_annotation counts {} {} but lists {}", count, kind, names.len()),
            }
        }
        lists.push(names);
    }
    match <[Vec<String>; 2]>::try_from(lists) {
        Ok([unannotated, partial]) => Ok((unannotated, partial)),
        Err(lists) => bail!("report_parasitic_annotation gave {} of its two lists", lists.len()),
    }
}

/// Instance inputs with no arc to an output in the library; each must be explained by an arc that
/// the Liberty leaves out after a midpoint miss (`left_out` holds cell and arc key)
pub fn untimed_pins(design: &Design, cells: &[CellModel], left_out: &[(String, String)]) -> Result<Vec<String>> {
    let mut untimed = Vec::new();
    for instance in &design.instances {
        let cell = cells.iter().find(|c| c.name == instance.cell).with_context(|| format!("instance {} is of cell {}, which is not in the library", instance.name, instance.cell))?;
        for (pin, net) in &instance.pins {
            if !cell.inputs.iter().any(|i| &i.name == pin) || net == "1'b0" || net == "1'b1" {
                continue;
            }
            if cell.arcs.iter().any(|a| &a.related_pin == pin && instance.pins.iter().any(|(p, _)| p == &a.output)) {
                continue;
            }
            let explained = left_out.iter().any(|(name, arc)| name == &cell.name && arc.split('-').next() == Some(pin.as_str()));
            if !explained {
                bail!("{}/{}: {} has no arc from {} in the library, and none was left out", instance.name, pin, cell.name, pin);
            }
            untimed.push(format!("{}/{}", instance.name, pin));
        }
    }
    Ok(untimed)
}

fn tcl_path(path: &Path) -> String {
    format!("{{{}}}", path.display())
}

/// OpenSTA reads of one design
pub fn opensta_reads(root: &Path, dir: &Path, liberty: &Path, netlist: &Path, top: &str, spef: Option<(&Path, &[String])>, sdf: &Path) -> Result<Vec<Annotated>> {
    let script = format!(
        "set liberty {}\nset netlist {}\nset top {}\nset spef {}\nset sdf {}\nsource {}\n",
        tcl_path(liberty),
        tcl_path(netlist),
        top,
        spef.map(|(path, _)| tcl_path(path)).unwrap_or_else(|| "{}".into()),
        tcl_path(sdf),
        tcl_path(&root.join("tcl/reads.tcl"))
    );
    let report = sta::run_script(dir, &script).with_context(|| format!("OpenSTA reads of {}", top))?;
    std::fs::write(dir.join(format!("reads_{}.log", top)), &report)?;
    let rows = annotated_delays(&report).with_context(|| format!("OpenSTA reads of {}", top))?;

    // Every RC net's driver carries its parasitics
    if let Some((_, drivers)) = spef {
        let (unannotated, partial) = parasitic_annotation(&report).with_context(|| format!("OpenSTA reads of {}", top))?;
        let bare: Vec<&String> = drivers.iter().filter(|d| unannotated.contains(d)).collect();
        if !bare.is_empty() || !partial.is_empty() {
            bail!("OpenSTA found no parasitics for {:?} and partial ones for {:?} in {}:\n{}", bare, partial, top, report);
        }
    }
    let missing: Vec<String> = rows.iter().filter(|r| r.unannotated > 0).map(|r| format!("{} {} of {}", r.kind, r.unannotated, r.total)).collect();
    if !missing.is_empty() {
        bail!("OpenSTA left arcs of {} without an SDF delay: {}\n{}", top, missing.join(", "), report);
    }
    if !rows.iter().any(|r| r.kind.starts_with("cell arcs") && r.total > 0) {
        bail!("OpenSTA found no cell arc in {}:\n{}", top, report);
    }
    Ok(rows)
}

/// SPEF direction and cell of a node
fn pin_info(design: &Design, cells: &[CellModel], node: &str) -> Result<spef::PinInfo> {
    match node.split_once(':') {
        Some((instance, pin)) => {
            let cell_name = &design.instance(instance).with_context(|| format!("no instance {} in {}", instance, design.name))?.cell;
            let cell = cells.iter().find(|c| &c.name == cell_name).with_context(|| format!("instance {} is of cell {}, which is not in the library", instance, cell_name))?;
            let direction = if cell.inputs.iter().any(|i| i.name == pin) {
                spef::Direction::Input
            } else if cell.outputs.iter().any(|o| o.name == pin) {
                spef::Direction::Output
            } else {
                bail!("{} has no pin {}", cell.name, pin);
            };
            Ok(spef::PinInfo { direction, cell: Some(cell.name.clone()) })
        }
        None => {
            let port = design.ports.iter().find(|p| p.name == node).with_context(|| format!("{} is neither an instance pin nor a port of {}", node, design.name))?;
            let direction = match port.direction {
                netlist::Direction::Input => spef::Direction::Input,
                netlist::Direction::Output => spef::Direction::Output,
            };
            Ok(spef::PinInfo { direction, cell: None })
        }
    }
}

/// `DESIGN.spef` of a design's RC nets in `dir`, or None for a design without RC nets
pub fn write_spef(design: &Design, cells: &[CellModel], wires: &[RcNet], header: &KitHeader, dir: &Path) -> Result<Option<PathBuf>> {
    if wires.is_empty() {
        return Ok(None);
    }
    let units = spef::Units::from_liberty(&header.time_unit, (header.capacitive_load_unit.0, &header.capacitive_load_unit.1), &header.pulling_resistance_unit)?;
    let text = spef::write(&design.name, wires, &|node| pin_info(design, cells, node), &units)?;
    std::fs::create_dir_all(dir)?;
    let path = dir.join(format!("{}.spef", design.name));
    std::fs::write(&path, text)?;
    Ok(Some(path))
}

/// `DESIGN_CORNER.sdf` of a design's timing in `dir`
pub fn write_sdf(design: &Design, timing: &sdf::DesignTiming, header: &KitHeader, corner: &str, dir: &Path) -> Result<PathBuf> {
    std::fs::create_dir_all(dir)?;
    let path = dir.join(format!("{}_{}.sdf", design.name, corner));
    std::fs::write(&path, sdf::write(timing, header, corner)?)?;
    Ok(path)
}

/// The SPEF, if the design has RC nets, and the SDF of a design, both in `dir`
pub fn write_views(design: &Design, cells: &[CellModel], wires: &[RcNet], header: &KitHeader, corner: &str, dir: &Path) -> Result<(Option<PathBuf>, PathBuf)> {
    let spef = write_spef(design, cells, wires, header, dir)?;
    let timing = sdf::timing(design, cells, wires, INPUT_TRANSITION)?;
    Ok((spef, write_sdf(design, &timing, header, corner, dir)?))
}

/// One design through the written views
pub fn run(root: &Path, case: &Case, corner: &str, liberty: &Path, cells: &[CellModel], left_out: &[(String, String)], header: &KitHeader) -> Result<Outcome> {
    let build = root.join("build");
    let work = build.join("designs").join(corner);
    std::fs::create_dir_all(&work)?;

    // Netlist
    let (netlist_path, mapped_cells) = if case.mapped {
        let mapping = mapping::map(&case.verilog, &case.name, liberty, &work)?;
        let used = mapping.cells.iter().map(|(cell, count)| format!("{} {}", count, cell)).collect::<Vec<_>>().join(", ");
        (mapping.netlist, Some(format!("{} (area {:.2} um2)", used, mapping.area)))
    } else {
        (case.verilog.clone(), None)
    };
    let design = netlist::read(&netlist_path)?;
    if design.name != case.name {
        bail!("{} holds module {}, not {}", netlist_path.display(), design.name, case.name);
    }

    // SPEF and SDF
    let wires: Vec<RcNet> = match &case.rc {
        Some(path) => rcnet::read(path)?,
        None => Vec::new(),
    };
    let spef_path = write_spef(&design, cells, &wires, header, &build.join("spef"))?;
    let timing = sdf::timing(&design, cells, &wires, INPUT_TRANSITION)?;
    let sdf_path = write_sdf(&design, &timing, header, corner, &build.join("sdf"))?;

    let untimed_pins = untimed_pins(&design, cells, left_out)?;
    let drivers: Vec<String> = wires.iter().filter_map(|w| timing.net(&w.name)).flat_map(|n| n.drivers.clone()).collect();
    let annotation = opensta_reads(root, &work, liberty, &netlist_path, &design.name, spef_path.as_deref().map(|p| (p, drivers.as_slice())), &sdf_path)?;
    Ok(Outcome {
        name: case.name.clone(),
        netlist: netlist_path,
        spef: spef_path,
        sdf: sdf_path,
        cells: design.instances.len(),
        iopaths: timing.instances.iter().map(|i| i.paths.len()).sum(),
        interconnects: timing.interconnects.len(),
        annotation,
        untimed_nets: timing.nets.iter().filter(|n| n.untimed).map(|n| n.name.clone()).collect(),
        untimed_pins,
        mapped_cells,
    })
}

/// Text of build/reports/designs.txt
pub fn report(corner: &str, outcomes: &[Result<Outcome>], names: &[String]) -> String {
    let mut text = format!("# test designs at {}: Yosys mapping, SPEF and SDF, read by OpenSTA (tcl/reads.tcl); input ports at {:.0} ps\n", corner, INPUT_TRANSITION * 1e12);
    for (name, outcome) in names.iter().zip(outcomes) {
        match outcome {
            Ok(o) => {
                let _ = writeln!(text, "\ndesign {}: pass", name);
                if let Some(cells) = &o.mapped_cells {
                    let _ = writeln!(text, "  mapped by Yosys: {}", cells);
                }
                let _ = writeln!(text, "  {} instances, {} IOPATH entries, {} INTERCONNECT entries", o.cells, o.iopaths, o.interconnects);
                for row in &o.annotation {
                    let _ = writeln!(text, "  annotated {:<32} {:>4} of {:>4}", row.kind, row.annotated, row.total);
                }
                if !o.untimed_pins.is_empty() {
                    let _ = writeln!(text, "  inputs whose arcs the Liberty leaves out after a midpoint miss: {}", o.untimed_pins.join(" "));
                }
                if !o.untimed_nets.is_empty() {
                    let _ = writeln!(text, "  nets whose driver has no arc, so their slew is zero as in OpenSTA: {}", o.untimed_nets.join(" "));
                }
            }
            Err(e) => {
                let _ = writeln!(text, "\ndesign {}: FAIL\n  {:#}", name, e);
            }
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    // report_annotated_delay of OpenSTA 3.1.0, cut short
    const REPORT: &str = "                                                          Not   \n\
Delay type                        Total    Annotated   Annotated\n\
----------------------------------------------------------------\n\
cell arcs                            25          24           1\n\
internal net arcs                     9           9           0\n\
----------------------------------------------------------------\n\
                                     34          33           1\n\
\n\
Unannotated Arcs\n  cell u2/A -> u2/Y\n";

    fn nand_with_one_arc() -> CellModel {
        use crate::model::{ArcModel, InputModel, OutputModel};
        let input = |name: &str| InputModel { name: name.into(), rise_capacitance: 1e-15, fall_capacitance: 1e-15, receiver: Vec::new() };
        CellModel {
            name: "nand2".into(),
            area: 1.0,
            inputs: vec![input("A"), input("B")],
            outputs: vec![OutputModel { name: "Y".into(), function: "!(A&B)".into(), three_state: None, capacitance: None, max_capacitance: 1e-13, max_capacitance_arc: "B".into() }],
            arcs: vec![ArcModel {
                related_pin: "B".into(),
                output: "Y".into(),
                sense: crate::arcs::Sense::NegativeUnate,
                timing_type: crate::arcs::TimingType::Combinational,
                states: Vec::new(),
                when: None,
                tables: Vec::new(),
                slowest_rise: Vec::new(),
                slowest_fall: Vec::new(),
                full_grid_states: Vec::new(),
                receiver: Vec::new(),
            }],
            points: Vec::new(),
        }
    }

    #[test]
    fn an_input_without_an_arc_needs_a_left_out_arc() {
        let design = netlist::parse("module t (a, b, y);\n  input a, b;\n  output y;\n  nand2 u1 (.A(a), .B(b), .Y(y));\nendmodule\n").unwrap();
        let cells = [nand_with_one_arc()];
        let left = [("nand2".to_string(), "A-Y-negative_unate".to_string())];
        assert_eq!(untimed_pins(&design, &cells, &left).unwrap(), vec!["u1/A"]);
        let error = untimed_pins(&design, &cells, &[]).unwrap_err().to_string();
        assert!(error.contains("no arc from A"), "{error}");
        let other = [("nand2".to_string(), "B-Y-negative_unate".to_string())];
        assert!(untimed_pins(&design, &cells, &other).is_err());

        // a tied input has no transition to time
        let tied = netlist::parse("module t (b, y);\n  input b;\n  output y;\n  nand2 u1 (.A(1'b1), .B(b), .Y(y));\nendmodule\n").unwrap();
        assert!(untimed_pins(&tied, &cells, &[]).unwrap().is_empty());
    }

    #[test]
    fn lists_of_the_parasitic_report() {
        let report = "Found 2 unannotated drivers.\n in_a\n u2/Y\nFound 0 partially unannotated drivers.\n          Not   \nDelay type\n";
        let (bare, partial) = parasitic_annotation(report).unwrap();
        assert_eq!(bare, vec!["in_a", "u2/Y"]);
        assert!(partial.is_empty());
        assert!(parasitic_annotation(&report.replace("Found 2", "Found 3")).is_err());
        assert!(parasitic_annotation("Found 0 unannotated drivers.\n").is_err());
        assert!(parasitic_annotation(&report.replace("Found 2", "Found two")).is_err());
    }

    #[test]
    fn rows_of_the_annotation_report() {
        let rows = annotated_delays(REPORT).unwrap();
        assert_eq!(rows[0], Annotated { kind: "cell arcs".into(), total: 25, annotated: 24, unannotated: 1 });
        assert_eq!(rows[1].kind, "internal net arcs");
        assert_eq!(rows[2], Annotated { kind: "total".into(), total: 34, annotated: 33, unannotated: 1 });
        assert_eq!(rows.len(), 3);
    }

    #[test]
    fn a_garbled_annotation_report_fails() {
        assert!(annotated_delays("no table").is_err());
        assert!(annotated_delays(&REPORT.replace("24", "x4")).is_err());
        assert!(annotated_delays(&REPORT.replace("34          33", "35          33")).is_err());
        let cut: String = REPORT.lines().take(6).map(|l| format!("{l}\n")).collect();
        assert!(annotated_delays(&cut).is_err());
    }
}
