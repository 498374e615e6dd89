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
