// ---------------------------------------------------------------------------
// kitreport  written Liberty against the kit's shipped Liberty
// ---------------------------------------------------------------------------

pub mod causes;
pub mod compare;
pub mod reader;
pub mod report;

use crate::config::Config;
use crate::datasheet::accuracy::{self, ReferenceRow};
use crate::extract;
use crate::kit;
use crate::model::CellModel;
use crate::pincap::{self, PinEdge};
use crate::run::RunRecord;
use anyhow::{ensure, Context, Result};
use compare::{Basis, CellComparison, CellFigures, ReferenceAgreement};
use reader::Library;
use std::path::{Path, PathBuf};

// Written Liberty pin capacitances are rounded to 1e-10 pF
const PIN_TOLERANCE: f64 = 1e-21;

/// Everything a cell's part of the report rests on
pub struct CellReport {
    pub comparison: CellComparison,
    pub index: CellFigures,
    pub external: Option<CellFigures>,
    pub grid: Vec<compare::GridEntry>,
    pub reference: Option<std::result::Result<ReferenceAgreement, String>>,
    pub cause: Option<Cause>,
}

/// The measured cause of a cell's error, or why it could not be measured
pub struct Cause {
    pub netlists: std::result::Result<causes::NetlistCheck, String>,
    pub rows: std::result::Result<Vec<causes::CauseRow>, String>,
}

/// The whole report, before it is written
pub struct KitReport {
    pub corner: String,
    pub run: RunRecord,
    pub ours_path: PathBuf,
    pub kit_path: PathBuf,
    pub reference_path: PathBuf,
    pub reference_found: bool,
    pub cells: Vec<CellReport>,
    pub pins: Vec<PinEdge>,
}

/// The written Liberty of a corner
pub fn liberty_path(root: &Path, corner: &str) -> PathBuf {
    root.join("build/lib").join(corner).join(format!("egwave_{}.lib", corner))
}

/// Signoff's reference entries of a corner, beside its report
pub fn reference_path(root: &Path, corner: &str) -> PathBuf {
    root.join("build/signoff/egwave/models").join(format!("reference.{}.csv", corner))
}

/// Our input pin capacitances in the written Liberty must be those of the results
fn check_pins(ours: &reader::Cell, model: &CellModel) -> Result<()> {
    for input in &model.inputs {
        let pin = ours.pin(&input.name)?;
        for (edge, written, result) in [("rise", pin.rise_capacitance, input.rise_capacitance), ("fall", pin.fall_capacitance, input.fall_capacitance)] {
            let written = written.with_context(|| format!("{} pin {} has no {}_capacitance in the written Liberty", model.name, input.name, edge))?;
            ensure!(
                (written - result).abs() <= PIN_TOLERANCE,
                "{} pin {} {}: the written Liberty holds {:.6} fF and the results {:.6} fF, so they are not of one run",
                model.name,
                input.name,
                edge,
                written * 1e15,
                result * 1e15
            );
        }
    }
    Ok(())
}

/// Compares the cells, runs the kit's netlists of the cells that need a cause, and writes
/// build/reports/kit.md and kit.csv
pub fn run(root: &Path, pdk_root: &Path, config: &Config, corner_name: &str, cells: &[String], workers: usize) -> Result<(PathBuf, PathBuf)> {
    let corner = config.corner(corner_name)?;
    let run = RunRecord::read(&root.join("build/reports"))?;
    ensure!(run.corner == corner.name, "the run record names corner {}, not {}", run.corner, corner.name);
    let header = crate::flow::kit_header(pdk_root, &corner.name)?;

    // Both Liberty files
    let kit_path = kit::kit_liberty_path(pdk_root, kit::KIT_NAME, &corner.name)?;
    let kit_text = std::fs::read_to_string(&kit_path).with_context(|| format!("cannot read {}", kit_path.display()))?;
    let kit_library = Library::read(kit_text, &format!("the kit's Liberty {}", kit_path.display()))?;
    ensure!(
        kit_library.time_unit == header.time_unit_seconds && kit_library.capacitance_unit == header.capacitive_load_unit_farads,
        "the kit's units read {} s and {} F here but {} s and {} F by its header reader",
        kit_library.time_unit,
        kit_library.capacitance_unit,
        header.time_unit_seconds,
        header.capacitive_load_unit_farads
    );
    let ours_path = liberty_path(root, &corner.name);
    let ours_text = std::fs::read_to_string(&ours_path).with_context(|| format!("cannot read {}; write the Liberty first", ours_path.display()))?;
    let ours_library = Library::read(ours_text, &format!("the written Liberty {}", ours_path.display()))?;

    // Signoff's reference entries, when signoff has run
    let reference_path = reference_path(root, &corner.name);
    let reference: Option<Vec<ReferenceRow>> = if reference_path.is_file() {
        let text = std::fs::read_to_string(&reference_path).with_context(|| format!("cannot read {}", reference_path.display()))?;
        Some(accuracy::parse_reference(&text, &reference_path.display().to_string())?)
    } else {
        None
    };

    // Tables
    let results = root.join("build/results").join(&corner.name);
    let mut models = Vec::new();
    let mut reports = Vec::new();
    let mut kit_cells = Vec::new();
    for name in cells {
        let model = CellModel::read(&results.join(format!("{}.json", name)))?;
        let ours = ours_library.cell(name)?;
        let theirs = kit_library.cell(name)?;
        check_pins(&ours, &model)?;
        let comparison = compare::compare_cell(&ours, &theirs)?;
        let index = compare::cell_figures(&comparison, Basis::Index)?.with_context(|| format!("{name}: no delay or slew table compared"))?;
        let external = compare::cell_figures(&comparison, Basis::External)?;
        let grid = compare::at_our_grid(&ours, &theirs);
        let agreement = reference.as_ref().map(|rows| compare::check_reference(name, rows, &grid).map_err(|e| format!("{:#}", e)));
        reports.push(CellReport { comparison, index, external, grid, reference: agreement, cause: None });
        models.push(model);
        kit_cells.push(theirs);
    }

    // Input pins
    let pins = pincap::compare(&models, kit_library.text(), kit_library.capacitance_unit, &config.grid, corner.vdd)?;

    // Causes
    let settings = causes::settings(root, pdk_root, &corner.name, workers);
    let mut runs = Vec::new();
    let mut owners = Vec::new();
    for (k, report) in reports.iter_mut().enumerate() {
        if !compare::needs_cause(&report.index) {
            continue;
        }
        let name = &report.comparison.cell;
        let netlists = extract::kit_subcircuit(pdk_root, name).and_then(|kit_netlist| {
            let extracted = std::fs::read_to_string(settings.netlist(name)).with_context(|| format!("cannot read {}", settings.netlist(name).display()))?;
            Ok((causes::check_netlists(&kit_netlist, &extracted)?, kit_netlist))
        });
        let (check, kit_netlist) = match netlists {
            Ok(found) => found,
            Err(e) => {
                report.cause = Some(Cause { netlists: Err(format!("{:#}", e)), rows: Err("the netlists were not compared".into()) });
                continue;
            }
        };
        if !check.usable() {
            report.cause = Some(Cause { netlists: Ok(check), rows: Err("the kit's netlist does not match the extracted one, so it was not run".into()) });
            continue;
        }
        let own = report.comparison.own.first().map(|(_, own)| *own);
        match causes::cell_runs(&settings, config, &header, &models[k], &kit_cells[k], &report.comparison.entries, own, &kit_netlist) {
            Ok(cell_runs) => {
                report.cause = Some(Cause { netlists: Ok(check), rows: Ok(Vec::new()) });
                runs.push(cell_runs);
                owners.push(k);
            }
            Err(e) => report.cause = Some(Cause { netlists: Ok(check), rows: Err(format!("{:#}", e)) }),
        }
    }
    if !runs.is_empty() {
        let points: usize = runs.iter().map(|r| 2 * r.points.len()).sum();
        eprintln!("kit: {} points of {} cells on {} workers", points, runs.len(), workers);
    }
    let measured = causes::run(&runs, &header, config, corner.vdd, workers)?;
    for (k, rows) in owners.into_iter().zip(measured) {
        if let Some(cause) = reports[k].cause.as_mut() {
            cause.rows = Ok(rows);
        }
    }

    // Report
    let report = KitReport {
        corner: corner.name.clone(),
        run,
        ours_path,
        kit_path,
        reference_found: reference.is_some(),
        reference_path,
        cells: reports,
        pins,
    };
    let dir = root.join("build/reports");
    std::fs::create_dir_all(&dir)?;
    let (md, csv) = (dir.join("kit.md"), dir.join("kit.csv"));
    std::fs::write(&md, report::markdown(&report)?).with_context(|| format!("cannot write {}", md.display()))?;
    std::fs::write(&csv, report::csv(&report)).with_context(|| format!("cannot write {}", csv.display()))?;

    // A run that failed is in the report, and fails the command
    let failed = report::failed_runs(&report);
    ensure!(failed.is_empty(), "the kit's netlist could not be run for {}; see {}", failed.join(", "), md.display());
    Ok((md, csv))
}

// ---------------------------------------------------------------------------
// Test fixtures
// ---------------------------------------------------------------------------

#[cfg(test)]
pub(crate) mod fixtures {
    /// A table group of `template` with its own index and rows of values in ns
    pub fn table(group: &str, template: &str, index_1: &str, index_2: Option<&str>, rows: &[&str]) -> String {
        let mut text = format!("                {group} (\"{template}\") {{\n                    index_1 (\"{index_1}\");\n");
        if let Some(index_2) = index_2 {
            text += &format!("                    index_2 (\"{index_2}\");\n");
        }
        let rows: Vec<String> = rows.iter().map(|r| format!("\"{r}\"")).collect();
        text += &format!("                    values ({});\n                }}\n", rows.join(", \\\n                        "));
        text
    }

    /// A Liberty text in ns and pF, with the two-variable template `grid` and the slew template `slews`
    pub fn library(name: &str, cells: &str) -> String {
        format!(
            "/* {name}: a test library */\nlibrary (\"{name}\") {{\n    time_unit : \"1ns\";\n    capacitive_load_unit (1.0, \"pf\");\n    \
             lu_table_template (\"grid\") {{\n        variable_1 : \"input_net_transition\";\n        variable_2 : \"total_output_net_capacitance\";\n        index_1 (\"1, 2\");\n        index_2 (\"1, 2\");\n    }}\n    \
             lu_table_template (\"slews\") {{\n        variable_1 : \"input_net_transition\";\n        index_1 (\"1, 2\");\n    }}\n{cells}}}\n"
        )
    }

    /// Cell nokit__inv with input A and output Y, whose A to Y arc holds `tables`
    pub fn inverter(tables: &str) -> String {
        format!(
            "    cell (\"nokit__inv\") {{\n        area : 3.75;\n        pin (\"A\") {{\n            direction : \"input\";\n            capacitance : 0.0023;\n            \
             rise_capacitance : 0.0024;\n            fall_capacitance : 0.0022;\n        }}\n        pin (\"Y\") {{\n            direction : \"output\";\n            function : \"!A\";\n            \
             timing () {{\n                related_pin : \"A\";\n                timing_sense : \"negative_unate\";\n                timing_type : \"combinational\";\n{tables}            }}\n        }}\n    }}\n"
        )
    }
}

#[cfg(test)]
mod tests {
    use super::fixtures::{inverter, library, table};
    use super::*;
    use crate::model::InputModel;

    fn model(rise: f64, fall: f64) -> CellModel {
        let input = InputModel { name: "A".into(), rise_capacitance: rise, fall_capacitance: fall, receiver: Vec::new() };
        CellModel { name: "nokit__inv".into(), area: 3.75, inputs: vec![input], outputs: Vec::new(), arcs: Vec::new(), points: Vec::new() }
    }

    fn rows(rows: &[&str]) -> String {
        table("cell_rise", "grid", "0.1, 1.0", Some("0.001, 0.009"), rows)
    }

    fn cell(tables: &str) -> reader::Cell {
        Library::read(library("nokit", &inverter(tables)), "test").unwrap().cell("nokit__inv").unwrap()
    }

    #[test]
    fn the_written_pins_must_be_the_results_pins() {
        let ours = cell(&rows(&["0.01, 0.02", "0.03, 0.05"]));
        check_pins(&ours, &model(2.4e-15, 2.2e-15)).unwrap();
        check_pins(&ours, &model(2.4e-15, 2.2e-15 + 0.9e-21)).unwrap();
        assert!(check_pins(&ours, &model(2.4e-15, 2.2e-15 + 1.1e-21)).is_err());
        assert!(check_pins(&ours, &model(2.4e-15, 2.2e-15 + 2e-21)).is_err());
        assert!(check_pins(&ours, &model(2.4e-15 - 2e-21, 2.2e-15)).is_err());
    }

    fn report(cause_rows: std::result::Result<Vec<causes::CauseRow>, String>) -> KitReport {
        let ours = cell(&rows(&["0.110, 0.220", "0.330, 0.500"]));
        let kit = cell(&rows(&["0.100, 0.200", "0.300, 0.500"]));
        let comparison = compare::compare_cell(&ours, &kit).unwrap();
        let index = compare::cell_figures(&comparison, Basis::Index).unwrap().unwrap();
        let check = causes::check_netlists(".subckt x A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n", ".subckt x A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n").unwrap();
        let grid = compare::at_our_grid(&ours, &kit);
        KitReport {
            corner: "tt_025C_1v80".into(),
            run: RunRecord { run: "T1".into(), corner: "tt_025C_1v80".into(), commit: "0000000".into(), started: "2026-01-01T00:00:00Z".into() },
            ours_path: PathBuf::from("ours.lib"),
            kit_path: PathBuf::from("nokit.lib"),
            reference_path: PathBuf::from("reference.csv"),
            reference_found: false,
            cells: vec![CellReport { comparison, index, external: None, grid, reference: None, cause: Some(Cause { netlists: Ok(check), rows: cause_rows }) }],
            pins: vec![PinEdge { cell: "nokit__inv".into(), pin: "A".into(), edge: "rise", threshold: 2.4e-15, ramp: 2.45e-15, window: 2.5e-15, kit: 2.0e-15 }, PinEdge { cell: "nokit__inv".into(), pin: "A".into(), edge: "fall", threshold: 2.2e-15, ramp: 2.25e-15, window: 2.3e-15, kit: 2.0e-15 }],
        }
    }

    fn cause_row(kit_netlist: std::result::Result<f64, String>) -> causes::CauseRow {
        let place = causes::Place { entry: (0, 0), slew: 1e-10, external: 1e-15, index: 1e-15, rise_state: 0, fall_state: 0 };
        causes::CauseRow { cell: "nokit__inv".into(), arc: "A-Y-negative_unate".into(), table: "cell_rise".into(), place, state: "none".into(), extracted: Ok(11e-12), kit_netlist, kit_table: 10e-12, our_table: 11e-12 }
    }

    #[test]
    fn the_report_gives_each_figure_and_a_failed_run_fails() {
        // every entry of ours is 10%, 10%, 10% and 0% above the kit's: median 10%, mean 7.5%
        let good = report(Ok(vec![cause_row(Ok(10.4e-12))]));
        let text = report::markdown(&good).unwrap();
        assert!(text.contains("| inv | 4 | 10.00% | +7.50% | +10.00% |"), "{text}");
        assert!(text.contains("| inv | A | rise | 2.4000 | 2.0000 | +20.00% |"), "{text}");
        assert!(text.contains("Summed over the delays, the parasitics make 60% of the gap"), "{text}");
        assert!(text.contains("not compared, no file"), "{text}");
        assert!(report::failed_runs(&good).is_empty());
        let csv = report::csv(&good);
        assert_eq!(csv.lines().count(), 5);

        let failed = report(Ok(vec![cause_row(Err("ngspice: timestep too small".into()))]));
        assert_eq!(report::failed_runs(&failed), vec!["inv".to_string()]);
        assert!(report::markdown(&failed).unwrap().contains("was not measured, because 1 runs failed"));
        assert_eq!(report::failed_runs(&report(Err("no arc".into()))), vec!["inv".to_string()]);
    }
}
