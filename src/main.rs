// ---------------------------------------------------------------------------
// main.rs  egwave command line
// ---------------------------------------------------------------------------

use anyhow::{bail, ensure, Context, Result};
use clap::{Parser, Subcommand};
use egwave::config::Config;
use egwave::extract::{self, Extraction};
use egwave::flow::{self, Settings, States};
use egwave::index::CornerIndex;
use egwave::refine::Axis;
use egwave::kit::KitHeader;
use egwave::model::CellModel;
use egwave::run::RunRecord;
use egwave::datasheet::{self, Signoff};
use egwave::{compare, designs, histograms, liberty, playback, report, sidecar, verilog};
use rayon::prelude::*;
use std::path::{Path, PathBuf};
use std::time::Instant;

#[derive(Parser)]
#[command(name = "egwave", about = "Characterises sky130_fd_sc_hd cells from ngspice runs of their extracted layouts")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Extract cells from the kit's layouts with Magic
    Extract {
        #[arg(long, value_enum, default_value = "c")]
        mode: Mode,
        #[arg(long)]
        jobs: Option<usize>,
        /// cells by full or short name; default every cell of config/cells.toml
        cells: Vec<String>,
    },
    /// Characterise cells at one corner and write the Liberty
    Characterise {
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
        #[arg(long, value_enum, default_value = "c")]
        extraction: Mode,
        #[arg(long)]
        jobs: Option<usize>,
        /// the ci_sample list of config/cells.toml instead of the characterise list
        #[arg(long, conflicts_with = "cells")]
        sample: bool,
        /// every side state on the full grid instead of the screening cover
        #[arg(long)]
        every_state: bool,
        /// name of the run, which every report and datasheet names; default the corner and the start time
        #[arg(long)]
        run: Option<String>,
        /// cells by full or short name; default the characterise list of config/cells.toml
        cells: Vec<String>,
    },
    /// Compare every table of every arc of the results in build/results/CORNER/ with those in DIR, for
    /// the cells that both hold, and print the worst difference of each cell
    CompareTables {
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
        /// a folder of CELL.json results, such as a copy of build/results/CORNER/ from another run
        dir: PathBuf,
        /// cells by full or short name, which both must hold; default every cell that both hold
        cells: Vec<String>,
    },
    /// Write the Liberty, Verilog and sidecar views again from the results and waveforms of an earlier
    /// characterisation
    Write {
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
        #[arg(long, value_enum, default_value = "c")]
        extraction: Mode,
        /// the ci_sample list of config/cells.toml instead of the characterise list
        #[arg(long, conflicts_with = "cells")]
        sample: bool,
        /// also cut the header and these cells' groups out of the written Liberty and sidecar into
        /// doc/samples/; without a list nand3_1 and ebufn_4
        #[arg(long, value_name = "CELL", num_args = 0.., value_delimiter = ',', require_equals = true, default_missing_values = ["nand3_1", "ebufn_4"], conflicts_with = "extraction")]
        sample_cells: Option<Vec<String>>,
        /// cells by full or short name; default the characterise list of config/cells.toml
        cells: Vec<String>,
    },
    /// Map, annotate and read the test designs of tests/cases/designs with the written views
    Designs {
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
        /// the ci_sample list of config/cells.toml instead of the characterise list
        #[arg(long)]
        sample: bool,
        /// design names, each a NAME.v (and NAME.rc) of tests/cases/designs
        #[arg(required = true)]
        designs: Vec<String>,
    },
    /// One refinement step: simulate the midpoint of every table interval of the characterised results,
    /// report the misses, and write the index they ask for to config/index/CORNER.toml
    Refine {
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
        #[arg(long)]
        jobs: Option<usize>,
        /// name of this run, kept in the committed index and named in doc/results.md
        #[arg(long)]
        run: String,
        /// cells by full or short name; default the characterise list of config/cells.toml
        cells: Vec<String>,
    },
    /// Play the sidecar's waveforms back in ngspice beside the extracted cells at three points of every
    /// table that the grid never ran, and write the sidecar again without the arcs that miss
    Playback {
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
        #[arg(long)]
        jobs: Option<usize>,
        /// cells by full or short name; default every cell of the sidecar
        cells: Vec<String>,
    },
    /// Play the sidecar's waveforms into the RC nets of a case file and print the far-end delay and slew
    /// at every receiver; with --check also run each case in ngspice, write build/reports/solver.csv and
    /// solver.txt, and write the sidecar again without the arcs whose cases miss
    Solve {
        /// the case file (TOML); its net files stand beside it
        cases: PathBuf,
        #[arg(long)]
        check: bool,
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Time every case of a case file in OpenSTA on the written Liberty and in ngspice on the extracted
    /// cells and nets, write build/reports/paths.csv and paths.txt, and fail when a valid whole path misses
    /// 10% or a case that is not valid is not listed in signoff/pending
    Paths {
        /// the case file (TOML)
        cases: PathBuf,
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
        #[arg(long)]
        jobs: Option<usize>,
        /// fail when fewer cases than this are valid
        #[arg(long, default_value_t = 0)]
        least: usize,
    },
    /// Run the table corners of every arc of each two-output cell again with the output that a point does
    /// not measure at the first grid load, at its last grid load and at the measured output's load, and
    /// write build/reports/other_load.txt; fails where a table is faster than another load gives by more
    /// than refinement's limit
    OtherLoad {
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
        #[arg(long)]
        jobs: Option<usize>,
        /// a grid entry to run beside the corners, as ARC,SLEW_PS,LOAD_FF; may be given more than once
        #[arg(long = "point")]
        points: Vec<String>,
        /// cells by full or short name; default every characterised cell with two outputs
        cells: Vec<String>,
    },
    /// Write a datasheet of each cell, with its plots, into build/datasheets/ from the results, the written
    /// Liberty and sidecar, and the reports of the same run
    Datasheet {
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
        /// signoff's report of this run's Liberty; models/reference.CORNER.csv must lie beside it
        #[arg(long, default_value = "build/signoff/egwave/report.json")]
        signoff: PathBuf,
        /// write before sign-off has judged the library; section 4 says so and holds the own checks only
        #[arg(long, conflicts_with = "signoff")]
        no_signoff: bool,
        /// cells by full or short name; default every cell of the characterise list that has results
        cells: Vec<String>,
    },
    /// Bin the library's errors against ngspice and the kit into build/reports/histograms/, a CSV and
    /// an SVG for each source and grouping, with summary.txt
    Histograms {
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
        /// signoff's report of this run's Liberty; models/reference.CORNER.csv must lie beside it
        #[arg(long, default_value = "build/signoff/egwave/report.json")]
        signoff: PathBuf,
    },
    /// Compare the written Liberty with the kit's shipped Liberty, run the kit's netlist of each cell that
    /// misses it most through the same decks, and write build/reports/kit.md and kit.csv
    Kit {
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
        #[arg(long)]
        jobs: Option<usize>,
        /// cells by full or short name; default every cell of the characterise list that has results
        cells: Vec<String>,
    },
    /// Fail when an accuracy gate stands on signoff/pending
    Pending,
    /// Extract every cell, then characterise the listed ones, write the Liberty and its views, and play
    /// the sidecar back
    Run {
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
        #[arg(long)]
        jobs: Option<usize>,
        /// name of the run; default the corner and the start time
        #[arg(long)]
        run: Option<String>,
    },
}

#[derive(Clone, Copy, clap::ValueEnum)]
enum Mode {
    C,
    Rc,
}

impl From<Mode> for Extraction {
    fn from(m: Mode) -> Self {
        match m {
            Mode::C => Extraction::C,
            Mode::Rc => Extraction::Rc,
        }
    }
}

fn root() -> Result<PathBuf> {
    let dir = std::env::current_dir()?;
    if !dir.join("config/cells.toml").exists() {
        bail!("run egwave from the project's root, where config/cells.toml lies");
    }
    Ok(dir)
}

fn pdk_root() -> Result<PathBuf> {
    let pdk = std::env::var("PDK_ROOT").context("PDK_ROOT is not set")?;
    Ok(PathBuf::from(pdk))
}

fn workers(jobs: Option<usize>) -> usize {
    jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1))
}

fn full_names(config: &Config, names: &[String], default: &[String]) -> Result<Vec<String>> {
    let names = if names.is_empty() { default } else { names };
    names.iter().map(|n| config.cells.cell(n).map(|c| c.name.clone())).collect()
}

fn extract_cells(root: &Path, config: &Config, cells: &[String], mode: Extraction, workers: usize) -> Result<()> {
    let pdk = pdk_root()?;
    let out = match mode {
        Extraction::C => root.join("build/extracted"),
        Extraction::Rc => root.join("build/extracted/rc"),
    };
    let _ = config;
    let pool = rayon::ThreadPoolBuilder::new().num_threads(workers.max(1)).build()?;
    let results: Vec<(String, Result<PathBuf>)> = pool.install(|| {
        cells
            .par_iter()
            .map(|cell| (cell.clone(), extract::extract_cell(cell, mode, &pdk, root, &out)))
            .collect()
    });
    let mut failed = Vec::new();
    for (cell, result) in results {
        match result {
            Ok(path) => eprintln!("extracted {}", path.display()),
            Err(e) => {
                eprintln!("extraction of {} failed: {:#}", cell, e);
                failed.push(cell);
            }
        }
    }
    if !failed.is_empty() {
        bail!("extraction failed for {}", failed.join(", "));
    }
    Ok(())
}

#[allow(clippy::too_many_arguments)]
fn characterise(root: &Path, config: &Config, corner: &str, cells: Vec<String>, extraction: Extraction, workers: usize, states: States, run: Option<&str>) -> Result<()> {
    let start = Instant::now();
    let record = RunRecord::start(root, corner, run)?;
    record.write(&root.join("build").join(format!("reports{}", extraction.suffix())))?;
    eprintln!("run {}", record.label());
    let cell_list = cells.iter().map(|c| c.rsplit("__").next().unwrap_or(c)).collect::<Vec<_>>().join(" ");
    let settings = Settings { root: root.to_path_buf(), pdk_root: pdk_root()?, corner: corner.to_string(), cells, workers, extraction };
    let (header, outcomes, times) = flow::characterise(&settings, config, states)?;
    let build = settings.build();
    let suffix = extraction.suffix();
    let results_dir = build.join(format!("results{}", suffix)).join(corner);
    std::fs::create_dir_all(&results_dir)?;

    let mut models = Vec::new();
    let mut left_out = Vec::new();
    for outcome in outcomes {
        match outcome.result {
            Ok(model) => {
                let path = results_dir.join(format!("{}.json", outcome.name));
                std::fs::write(&path, serde_json::to_string(&model)?)?;
                models.push(model);
            }
            Err(reason) => {
                eprintln!("left out {}: {}", outcome.name, reason);
                left_out.push((outcome.name, reason));
            }
        }
    }

    let reports = build.join(format!("reports{}", suffix));
    std::fs::create_dir_all(&reports)?;
    let timing = times.report();
    eprint!("{}", timing);
    let states_note = if states == States::Every { " (every side state)" } else { "" };
    std::fs::write(reports.join("run_time.txt"), format!("{}{} {}{}: {}", record.report_line(), corner, cell_list, states_note, timing))?;
    write_views(root, config, corner, extraction, &header, models, &left_out)?;
    eprintln!("characterised {} in {:.0} s", corner, start.elapsed().as_secs_f64());
    Ok(())
}

/// The written views of the characterised cells: the Liberty, one Verilog model a cell and the waveform
/// sidecar, with the arcs whose tables still miss a midpoint left out of all three, and an edge whose
/// voltage table misses left out of the sidecar
fn write_views(root: &Path, config: &Config, corner: &str, extraction: Extraction, header: &KitHeader, mut models: Vec<CellModel>, left_out: &[(String, String)]) -> Result<()> {
    let build = root.join("build");
    let suffix = extraction.suffix();

    let vdd = config.corner(corner)?.vdd;
    let full = models.clone();

    // Arcs whose delay or slew table still missed a midpoint when the committed index settled stay out of the
    // Liberty; every left-out table, voltage tables for the sidecar too, must be listed by name
    let committed = CornerIndex::read(root, corner)?;
    for model in &models {
        match committed.cell(&model.name) {
            None => eprintln!("{}: no committed index, so no midpoint check stands behind its tables", model.name),
            Some(entry) if !entry.settled => eprintln!("{}: the committed index was refined in run {} and its new midpoints are not checked yet", model.name, entry.run),
            Some(_) => {}
        }
    }
    let left_tables: Vec<(String, String)> = egwave::index::leave_out(&mut models, &committed)?
        .into_iter()
        .map(|(cell, miss)| (report::table_key(&cell, corner, &miss.table), miss.describe()))
        .collect();
    for (key, _) in &left_tables {
        eprintln!("left out {} after a midpoint miss", key);
    }
    let (waves, left_edges) = sidecar_waves(root, config, corner, extraction, header, &full, &models, &committed)?;

    // Liberty
    let name = format!("egwave_{}", corner);
    let lib_dir = build.join(format!("lib{}", suffix)).join(corner);
    std::fs::create_dir_all(&lib_dir)?;
    let lib_path = lib_dir.join(format!("{}.lib", name));
    let liberty_text = liberty::write_library(&name, header, &models)?;
    std::fs::write(&lib_path, &liberty_text)?;
    eprintln!("wrote {} with {} cells", lib_path.display(), models.len());

    // Sidecar, read back at once. An arc whose waveforms do not read is named here; `egwave playback`
    // fails it, writes the sidecar again without it, and fails the run unless signoff/pending lists it.
    // A receiver table that does not read is named too, and fails this write once the reports stand,
    // because no later step takes it out.
    let sidecar_name = format!("{}_ecsm", name);
    let sidecar_path = lib_dir.join(format!("{}.ecsm.lib", name));
    let sidecar_text = sidecar::write(&sidecar_name, header, &models, &waves)?;
    let read_back = sidecar::read(&sidecar_text)?;
    let mut unread: Vec<String> = read_back.arcs.iter().filter_map(|arc| arc.sets.as_ref().err().map(|e| format!("{} {}: {}", arc.cell, arc.key(), e))).collect();
    let mut unread_receivers: Vec<String> = read_back
        .arcs
        .iter()
        .filter_map(|arc| arc.receiver.as_ref().err().map(|e| format!("{} {} receiver capacitance: {}", arc.cell, arc.key(), e)))
        .collect();
    unread_receivers.extend(read_back.pins.iter().filter_map(|pin| pin.receiver.as_ref().err().map(|e| format!("{} pin {} receiver capacitance: {}", pin.cell, pin.pin, e))));
    unread.extend(unread_receivers.iter().cloned());
    for line in &unread {
        eprintln!("the written sidecar does not read back at {}", line);
    }
    std::fs::write(&sidecar_path, &sidecar_text)?;
    eprintln!("wrote {} ({:.2} times the Liberty's size)", sidecar_path.display(), sidecar_text.len() as f64 / liberty_text.len() as f64);

    // Verilog
    let verilog_dir = build.join(format!("verilog{}", suffix));
    std::fs::create_dir_all(&verilog_dir)?;
    for model in &models {
        let text = verilog::write_cell(model, corner, header).with_context(|| format!("cannot write the Verilog model of {}", model.name))?;
        std::fs::write(verilog_dir.join(format!("{}.v", model.name)), text)?;
    }
    eprintln!("wrote {} Verilog models in {}", models.len(), verilog_dir.display());

    // Left-out parts must be listed
    let reports = build.join(format!("reports{}", suffix));
    let record = RunRecord::read(&reports)?;
    let run_line = record.report_line();
    let pending_text = std::fs::read_to_string(root.join("signoff/pending")).context("cannot read signoff/pending")?;
    let pending = report::parse_pending(&pending_text)?;
    let mut unlisted = report::write_left_out(&reports.join("left_out.txt"), &run_line, corner, left_out, &pending)?;
    let keys: Vec<String> = left_tables.iter().map(|(key, _)| key.clone()).collect();
    unlisted.extend(report::unlisted_by_name(&pending, &keys));
    let mut sidecar_report = run_line.clone() + &sidecar::report(corner, sidecar_text.len(), liberty_text.len(), &waves, vdd, &left_edges);
    for line in &unread {
        sidecar_report += &format!("does not read back: {}\n", line);
    }
    std::fs::write(reports.join("sidecar.txt"), sidecar_report)?;
    let receiver_text = egwave::receiver::report(corner, &models, header).context("receiver capacitance report")?;
    std::fs::write(reports.join("receiver.txt"), run_line.clone() + &receiver_text)?;

    // Every characterised cell's pin capacitance against the kit's, under both charge windows
    let kit_path = egwave::kit::kit_liberty_path(&pdk_root()?, flow::KIT_LIBRARY, corner)?;
    let kit_text = std::fs::read_to_string(&kit_path).with_context(|| format!("cannot read {}", kit_path.display()))?;
    let pin_rows = egwave::pincap::compare(&full, &kit_text, header.capacitive_load_unit_farads, &config.grid, vdd).context("pin capacitance against the kit")?;
    std::fs::write(reports.join("pin_capacitance.txt"), run_line.clone() + &egwave::pincap::report(corner, &pin_rows)?)?;
    let tables_text: String = left_tables.iter().map(|(key, reason)| format!("{}  {}\n", key, reason)).collect();
    std::fs::write(reports.join("left_out_tables.txt"), format!("{}# tables left out at {} after a midpoint miss (config/index/)\n{}", run_line, corner, tables_text))?;
    if !unlisted.is_empty() {
        bail!("left out but not listed in signoff/pending: {}", unlisted.join(", "));
    }
    let cells: Vec<String> = full.iter().map(|m| m.name.clone()).collect();
    report::no_stale_table_rows(&pending, corner, &cells, &keys)?;
    if !unread_receivers.is_empty() {
        bail!("the written sidecar's receiver capacitance does not read back at {}", unread_receivers.join("; "));
    }
    Ok(())
}

/// The sidecar's waveforms of the library's arcs, with the edges that a committed voltage miss takes out,
/// and those edges. They are read from the grid points' files of every characterised arc (`full`, whose
/// point records name arcs by their place) and kept for the arcs that `library` holds.
#[allow(clippy::too_many_arguments)]
fn sidecar_waves(
    root: &Path,
    config: &Config,
    corner: &str,
    extraction: Extraction,
    header: &KitHeader,
    full: &[CellModel],
    library: &[CellModel],
    committed: &CornerIndex,
) -> Result<(Vec<sidecar::CellWaves>, Vec<sidecar::LeftEdge>)> {
    let vdd = config.corner(corner)?.vdd;
    let band = config.grid.settle_tolerance * vdd;
    let runs = root.join("build").join(format!("runs{}", extraction.suffix())).join(corner);
    let mut waves = full
        .iter()
        .map(|model| {
            let arcs = sidecar::cell_waves(model, &runs.join(model.short_name()), header, vdd, band).with_context(|| format!("waveforms of {}", model.name))?;
            Ok(sidecar::CellWaves { cell: model.name.clone(), arcs })
        })
        .collect::<Result<Vec<_>>>()?;
    for cell in waves.iter_mut() {
        let kept: Vec<String> = library.iter().filter(|m| m.name == cell.cell).flat_map(|m| m.arcs.iter().map(|a| a.key())).collect();
        cell.arcs.retain(|arc| kept.contains(&arc.arc));
    }
    let left_edges = sidecar::leave_out_edges(&mut waves, &committed.voltage_misses())?;
    Ok((waves, left_edges))
}

/// The other-load check of the cells that have two outputs among `cells`; when the cells were named
/// (`named_cells`), one without two outputs fails
#[allow(clippy::too_many_arguments)]
fn other_load(root: &Path, config: &Config, corner: &str, cells: &[String], named_cells: bool, named: &[flow::other_load::Named], workers: usize) -> Result<()> {
    let reports = root.join("build/reports");
    let run_line = RunRecord::read(&reports)?.report_line();
    let header = flow::kit_header(&pdk_root()?, corner)?;
    let models = read_results(root, corner, Extraction::C, cells)?;
    if named_cells {
        if let Some(m) = models.iter().find(|m| m.outputs.len() != 2) {
            bail!("{} has {} outputs; the other-load check takes cells of two", m.name, m.outputs.len());
        }
    }
    let two: Vec<&CellModel> = models.iter().filter(|m| m.outputs.len() == 2).collect();
    ensure!(!two.is_empty(), "none of {} has two outputs", cells.join(", "));
    let names: Vec<String> = two.iter().map(|m| m.name.clone()).collect();
    for point in named {
        ensure!(two.iter().any(|m| m.arcs.iter().any(|a| a.key() == point.arc)), "no two-output cell of {} has an arc {}", cells.join(", "), point.arc);
    }
    let settings = Settings { root: root.to_path_buf(), pdk_root: pdk_root()?, corner: corner.to_string(), cells: names, workers, extraction: Extraction::C };
    let (setups, failures) = flow::cell_setups(&settings, config)?;
    let first = config.grid.load_first_pf * 1e-12;
    let mut rows = Vec::new();
    for ((setup, failure), model) in setups.iter().zip(&failures).zip(&two) {
        if let Some(reason) = failure {
            bail!("{}: its arcs cannot be enumerated: {}", setup.cell.name, reason);
        }
        let named: Vec<flow::other_load::Named> = named.iter().filter(|p| model.arcs.iter().any(|a| a.key() == p.arc)).cloned().collect();
        let cases = flow::other_load::cases(model, first, &named)?;
        eprintln!("{}: {} points of {} arcs, each at three loads on the other output", model.name, cases.len(), model.arcs.len());
        rows.extend(flow::other_load::run(&settings, config, &header, setup, model, &cases, 4)?);
    }
    std::fs::write(reports.join("other_load.txt"), run_line + &flow::other_load::report(corner, &rows))?;
    let wrong: Vec<String> = rows.iter().filter(|r| !r.reproduces_table()).map(|r| format!("{} {} {}", r.cell, r.arc, r.edge.name())).collect();
    ensure!(wrong.is_empty(), "the rerun at the first load does not give the table at {}", wrong.join(", "));
    let misses: Vec<String> = rows
        .iter()
        .filter(|r| !r.misses().is_empty())
        .map(|r| format!("{} {} {} at {:.2} ps, {:.3} fF", r.cell, r.arc, r.edge.name(), r.slew * 1e12, r.load * 1e15))
        .collect();
    ensure!(misses.is_empty(), "tables faster than another load on the other output gives: {}", misses.join("; "));
    eprintln!("wrote {}", reports.join("other_load.txt").display());
    Ok(())
}

fn read_results(root: &Path, corner: &str, extraction: Extraction, cells: &[String]) -> Result<Vec<CellModel>> {
    let results_dir = root.join("build").join(format!("results{}", extraction.suffix())).join(corner);
    cells
        .iter()
        .map(|cell| CellModel::read(&results_dir.join(format!("{}.json", cell))).with_context(|| format!("no results of {}; characterise it first", cell)))
        .collect()
}

/// Results of the named cells with the arcs left out that the Liberty leaves out, and those arcs
fn library_models(root: &Path, corner: &str, extraction: Extraction, cells: &[String]) -> Result<(Vec<CellModel>, Vec<(String, String)>)> {
    let mut models = read_results(root, corner, extraction, cells)?;
    let committed = CornerIndex::read(root, corner)?;
    egwave::index::leave_out(&mut models, &committed)?;
    let removed = models.iter().filter_map(|m| committed.cell(&m.name)).flat_map(|entry| entry.left_out_arcs().into_iter().map(move |arc| (entry.name.clone(), arc))).collect();
    Ok((models, removed))
}

fn designs(root: &Path, corner: &str, cells: &[String], names: &[String]) -> Result<()> {
    let header = flow::kit_header(&pdk_root()?, corner)?;
    let (models, left_out) = library_models(root, corner, Extraction::C, cells)?;
    let liberty = root.join("build/lib").join(corner).join(format!("egwave_{}.lib", corner));
    if !liberty.exists() {
        bail!("no Liberty at {}; characterise or write first", liberty.display());
    }
    let outcomes: Vec<Result<designs::Outcome>> = names
        .iter()
        .map(|name| designs::Case::find(root, name).and_then(|case| designs::run(root, &case, corner, &liberty, &models, &left_out, &header)))
        .collect();
    let reports = root.join("build/reports");
    let text = RunRecord::read(&reports)?.report_line() + &designs::report(corner, &outcomes, names);
    std::fs::write(reports.join("designs.txt"), &text)?;
    print!("{}", text);
    let failed: Vec<&String> = names.iter().zip(&outcomes).filter(|(_, o)| o.is_err()).map(|(n, _)| n).collect();
    if !failed.is_empty() {
        bail!("test designs failed: {:?}", failed);
    }
    Ok(())
}

/// The sidecar played back against the extracted cells. The arcs that fail must be listed in
/// signoff/pending; then the sidecar is written again without them.
fn playback(root: &Path, config: &Config, corner: &str, cells: &[String], workers: usize) -> Result<()> {
    let start = Instant::now();
    let reports = root.join("build/reports");
    let run_line = RunRecord::read(&reports)?.report_line();
    for old in ["playback.csv", "playback.txt"] {
        let _ = std::fs::remove_file(reports.join(old));
    }
    let pdk_root = pdk_root()?;
    let header = flow::kit_header(&pdk_root, corner)?;
    let vdd = config.corner(corner)?.vdd;
    let name = format!("egwave_{}", corner);
    let path = root.join("build/lib").join(corner).join(format!("{}.ecsm.lib", name));
    let text = std::fs::read_to_string(&path).with_context(|| format!("no sidecar at {}; characterise or write first", path.display()))?;
    let read = sidecar::read(&text).with_context(|| format!("sidecar {}", path.display()))?;

    // Cells of the sidecar, or the named ones, which must stand in it
    let all_cells = read.cells.clone();
    for cell in cells {
        ensure!(all_cells.contains(cell), "{} is not a cell of the sidecar {}", cell, path.display());
    }
    let played: Vec<String> = if cells.is_empty() { all_cells.clone() } else { cells.to_vec() };
    let arcs: Vec<sidecar::ReadArc> = read.arcs.iter().filter(|a| played.contains(&a.cell)).cloned().collect();

    // Plans, runs and outcomes; an arc of any cell that does not read fails, since the sidecar is
    // written again as a whole
    let settings = Settings { root: root.to_path_buf(), pdk_root, corner: corner.to_string(), cells: played.clone(), workers, extraction: Extraction::C };
    let (setups, failures) = flow::cell_setups(&settings, config)?;
    if let Some((setup, reason)) = setups.iter().zip(&failures).find_map(|(s, f)| f.as_ref().map(|r| (s, r))) {
        bail!("{}: its arcs cannot be enumerated: {}", setup.cell.name, reason);
    }
    let models = read_results(root, corner, Extraction::C, &played)?;
    let committed = CornerIndex::read(root, corner)?;
    let plans = playback::plan_all(&settings, config, &header, &setups, &models, &arcs, &committed.voltage_misses())?;
    let mut outcomes = playback::unread(&read.arcs);
    outcomes.extend(playback::run_plans(plans, workers, &header, vdd)?);
    outcomes.sort_by(|a, b| (&a.cell, &a.arc).cmp(&(&b.cell, &b.arc)));

    // Reports
    std::fs::write(reports.join("playback.csv"), run_line.clone() + &playback::csv(&outcomes))?;
    let summary = playback::summary(&outcomes);
    std::fs::write(reports.join("playback.txt"), format!("{}# sidecar playback at {} against the extracted cells\n{}", run_line, corner, summary))?;
    print!("{}", summary);
    let failed: Vec<&playback::ArcOutcome> = outcomes.iter().filter(|o| !o.passes()).collect();
    for o in &failed {
        eprintln!("playback fails {} {}: {}", o.cell, o.arc, o.failures.join("; "));
    }
    eprintln!("played back {} arcs of {} cells in {:.0} s", outcomes.len(), played.len(), start.elapsed().as_secs_f64());

    // Each failed arc must be listed by name before the sidecar loses it, so that a second run, which
    // finds the arc without waveforms, fails it again
    let pending = report::parse_pending(&std::fs::read_to_string(root.join("signoff/pending")).context("cannot read signoff/pending")?)?;
    let keys: Vec<String> = failed.iter().map(|o| playback::pending_key(&o.cell, corner, &o.arc)).collect();
    let unlisted = report::unlisted_by_name(&pending, &keys);
    if !unlisted.is_empty() {
        bail!("playback failed arcs that signoff/pending does not list: {}", unlisted.join(", "));
    }

    // The sidecar again from the results and waveforms, as `egwave write` makes it, less the failed arcs
    if !failed.is_empty() {
        let left: Vec<(String, String, Option<String>)> = failed.iter().map(|o| (o.cell.clone(), o.arc.clone(), o.when.clone())).collect();
        write_sidecar_without(root, config, corner, &header, &all_cells, &left)?;
    }
    Ok(())
}

/// Whole timed paths of a case file, OpenSTA against ngspice
fn timed_paths(root: &Path, config: &Config, corner: &str, cases_path: &Path, workers: usize, least: usize) -> Result<()> {
    use egwave::paths;
    let header = flow::kit_header(&pdk_root()?, corner)?;
    let reports = root.join("build/reports");
    let run_line = RunRecord::read(&reports)?.report_line();
    for old in ["paths.csv", "paths.txt"] {
        let _ = std::fs::remove_file(reports.join(old));
    }
    let liberty = root.join("build/lib").join(corner).join(format!("egwave_{}.lib", corner));
    ensure!(liberty.exists(), "no Liberty at {}; characterise or write first", liberty.display());
    let cells = characterised(root, config, corner)?;
    let (models, _) = library_models(root, corner, Extraction::C, &cells)?;
    let settings = Settings { root: root.to_path_buf(), pdk_root: pdk_root()?, corner: corner.to_string(), cells: cells.clone(), workers, extraction: Extraction::C };
    let (setups, failures) = flow::cell_setups(&settings, config)?;
    if let Some((setup, reason)) = setups.iter().zip(&failures).find_map(|(s, f)| f.as_ref().map(|r| (s, r))) {
        bail!("{}: its arcs cannot be enumerated: {}", setup.cell.name, reason);
    }
    let cases = paths::cases::read(cases_path)?;
    let outcomes = paths::run(&settings, config, &header, &setups, &models, &liberty, &cases, workers)?;

    std::fs::write(reports.join("paths.csv"), run_line.clone() + &paths::csv(&outcomes))?;
    let text = paths::text(&outcomes);
    std::fs::write(reports.join("paths.txt"), format!("{}# whole timed paths at {} on {}: OpenSTA on the written Liberty against ngspice on the extracted cells and nets\n{}", run_line, corner, cases_path.display(), text))?;
    print!("{}", text);

    // A case that is not valid must stand in signoff/pending; a valid path that misses fails
    let pending = report::parse_pending(&std::fs::read_to_string(root.join("signoff/pending")).context("cannot read signoff/pending")?)?;
    let invalid: Vec<String> = outcomes.iter().filter(|o| o.rows.is_err()).map(|o| paths::pending_key(&o.case.name)).collect();
    let unlisted = report::unlisted_by_name(&pending, &invalid);
    ensure!(unlisted.is_empty(), "timed-path cases that are not valid and that signoff/pending does not list: {}", unlisted.join(", "));
    let missed: Vec<String> = outcomes.iter().filter(|o| o.rows.is_ok() && !o.passes()).map(|o| o.case.name.clone()).collect();
    ensure!(missed.is_empty(), "whole timed paths that miss {:.0}% of ngspice: {}", paths::BOUND * 100.0, missed.join(", "));
    let valid = outcomes.len() - invalid.len();
    ensure!(valid >= least, "{valid} cases of {} are valid, fewer than {least}", cases_path.display());
    Ok(())
}

/// The solver's unseen cases, which `egwave run` checks after the playback
const UNSEEN_CASES: &str = "tests/cases/solver/unseen.toml";

/// The solver on every case of a case file, and with `check` each case in ngspice beside it
fn solve(root: &Path, config: &Config, corner: &str, cases_path: &Path, check: bool, workers: usize) -> Result<()> {
    use egwave::solver::{self, check as checking};
    let header = flow::kit_header(&pdk_root()?, corner)?;
    let vdd = config.corner(corner)?.vdd;
    let path = root.join("build/lib").join(corner).join(format!("egwave_{}.ecsm.lib", corner));
    let text = std::fs::read_to_string(&path).with_context(|| format!("no sidecar at {}; characterise or write first", path.display()))?;
    let read = sidecar::read(&text).with_context(|| format!("sidecar {}", path.display()))?;
    let cases = solver::cases::read(cases_path)?;

    // The solver, case by case; a case whose arc or edge the sidecar lacks fails with its reason
    let mut solved = Vec::new();
    for case in &cases {
        let start = Instant::now();
        let result = (|| -> Result<Vec<solver::Arrival>> {
            let arc = read.arcs.iter().find(|a| a.cell == case.cell && a.key() == case.arc).with_context(|| format!("the sidecar has no arc {} of {}", case.arc, case.cell))?;
            let sets = arc.sets.as_ref().map_err(|e| anyhow::anyhow!("the sidecar's waveforms of {} do not read: {e}", case.arc))?;
            let set = sets.iter().find(|s| s.edge == case.edge).with_context(|| format!("the sidecar holds no {} waveforms of {} {}", case.edge.name(), case.cell, case.arc))?;
            let pin = arc.three_state_capacitance.clone().map_err(|e| anyhow::anyhow!(e))?.unwrap_or(0.0);
            solver::solve(&solver::Source::new(set, pin)?, case.slew, &case.net, &case.receivers, &header, vdd)
        })();
        solved.push((result.map_err(|e| format!("{:#}", e)), start.elapsed().as_secs_f64()));
    }
    if !check {
        println!("# case receiver delay_ps slew_ps");
        for (case, (result, _)) in cases.iter().zip(&solved) {
            match result {
                Ok(arrivals) => arrivals.iter().for_each(|a| println!("{} {} {:.3} {:.3}", case.name, a.pin, a.delay * 1e12, a.slew * 1e12)),
                Err(reason) => println!("{} failed: {}", case.name, reason),
            }
        }
        let failed = solved.iter().filter(|(r, _)| r.is_err()).count();
        ensure!(failed == 0, "{failed} of {} cases could not be solved", cases.len());
        return Ok(());
    }

    // ngspice, one job a case
    let reports = root.join("build/reports");
    let run_line = RunRecord::read(&reports)?.report_line();
    let mut cells: Vec<String> = cases.iter().map(|c| c.cell.clone()).collect();
    cells.sort();
    cells.dedup();
    let settings = Settings { root: root.to_path_buf(), pdk_root: pdk_root()?, corner: corner.to_string(), cells: cells.clone(), workers, extraction: Extraction::C };
    let (setups, failures) = flow::cell_setups(&settings, config)?;
    if let Some((setup, reason)) = setups.iter().zip(&failures).find_map(|(s, f)| f.as_ref().map(|r| (s, r))) {
        bail!("{}: its arcs cannot be enumerated: {}", setup.cell.name, reason);
    }
    let models = read_results(root, corner, Extraction::C, &cells)?;
    let mut plans = Vec::new();
    for case in &cases {
        let k = cells.iter().position(|c| *c == case.cell).unwrap();
        let arc = &models[k].arcs[checking::arc_of(&models[k], case)?];
        let own = playback::own_capacitance(&models[k], &arc.output)?;
        plans.push((checking::plan(&settings, config, &header, &setups[k], &models[k], case, own).with_context(|| format!("case {}", case.name))?, own, k));
    }
    let jobs: Vec<egwave::spice::Job> = plans.iter().map(|(p, _, _)| p.job.clone()).collect();
    let results = egwave::spice::run_all(&jobs, workers)?;

    // Rows, timings and the arcs whose cases miss
    let (mut rows, mut failed, mut timings) = (Vec::new(), Vec::new(), Vec::new());
    for (((case, (solved, seconds)), (plan, own, k)), result) in cases.iter().zip(&solved).zip(&plans).zip(results) {
        let outcome = (|| -> Result<Vec<checking::Row>> {
            let result = result.with_context(|| format!("job {}", plan.job.dir.display()))?;
            if let Some(Err(reason)) = result.points.values().next() {
                bail!("ngspice failed: {reason}");
            }
            timings.push(checking::Timing { solver: *seconds, spice: (!result.cached).then_some(result.seconds) });
            let spice = checking::measure_plan(plan, &header, vdd)?;
            let nldm = checking::nldm(&models[*k], case, *own)?;
            let arrivals = solved.as_ref().map_err(|e| anyhow::anyhow!("the solver failed: {e}"))?;
            checking::rows(case, &spice, arrivals, &nldm)
        })();
        match outcome {
            Ok(found) => rows.extend(found),
            Err(e) => failed.push((case.name.clone(), format!("{:#}", e))),
        }
    }
    std::fs::create_dir_all(&reports)?;
    std::fs::write(reports.join("solver.csv"), run_line.clone() + &checking::csv(&rows, &failed, &cases))?;
    let summary = checking::summary(&rows, &failed, &timings);
    std::fs::write(reports.join("solver.txt"), format!("{}# solver at {} on {} against the extracted cells in ngspice\n{}", run_line, corner, cases_path.display(), summary))?;
    print!("{}", summary);

    // Every arc with a case that misses or fails leaves the sidecar, and signoff/pending must list it
    let missed = checking::missed_arcs(&rows, &failed, &cases)?;
    let pending = report::parse_pending(&std::fs::read_to_string(root.join("signoff/pending")).context("cannot read signoff/pending")?)?;
    let keys: Vec<String> = missed.iter().map(|(cell, arc)| solver::pending_key(cell, corner, arc)).collect();
    let unlisted = report::unlisted_by_name(&pending, &keys);
    if !unlisted.is_empty() {
        bail!("the solver check misses arcs that signoff/pending does not list: {}", unlisted.join(", "));
    }
    let present: Vec<(String, String, Option<String>)> = missed
        .iter()
        .filter_map(|(cell, arc)| read.arcs.iter().find(|a| &a.cell == cell && &a.key() == arc && matches!(&a.sets, Ok(s) if !s.is_empty())))
        .map(|a| (a.cell.clone(), a.key(), a.when.clone()))
        .collect();
    if !present.is_empty() {
        write_sidecar_without(root, config, corner, &header, &read.cells, &present)?;
    }
    Ok(())
}

/// The sidecar again from the results and waveforms, as `egwave write` makes it, less the waveforms of
/// the given arcs (cell, arc, when), which signoff/pending must list, and of every arc that the sidecar
/// as it stands holds without waveforms, so that one check does not bring back what another took out
fn write_sidecar_without(root: &Path, config: &Config, corner: &str, header: &KitHeader, all_cells: &[String], left: &[(String, String, Option<String>)]) -> Result<()> {
    let name = format!("egwave_{}", corner);
    let path = root.join("build/lib").join(corner).join(format!("{}.ecsm.lib", name));
    let mut left = left.to_vec();
    let current = sidecar::read(&std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?)?;
    for arc in &current.arcs {
        if matches!(&arc.sets, Ok(sets) if sets.is_empty()) {
            left.push((arc.cell.clone(), arc.key(), arc.when.clone()));
        }
    }
    let committed = CornerIndex::read(root, corner)?;
    let full = read_results(root, corner, Extraction::C, all_cells)?;
    let mut library = full.clone();
    egwave::index::leave_out(&mut library, &committed)?;
    let (mut waves, _) = sidecar_waves(root, config, corner, Extraction::C, header, &full, &library, &committed)?;
    for (cell, arc_key, when) in &left {
        for arc in waves.iter_mut().filter(|c| &c.cell == cell).flat_map(|c| c.arcs.iter_mut()).filter(|a| &a.arc == arc_key && &a.when == when) {
            arc.sets.clear();
        }
    }
    let again = sidecar::write(&format!("{}_ecsm", name), header, &library, &waves)?;
    let read = sidecar::read(&again)?;
    if let Some(arc) = read.arcs.iter().find(|a| a.sets.is_err()) {
        bail!("the sidecar written without the failed arcs does not read at {} {}: {}", arc.cell, arc.key(), arc.sets.as_ref().err().cloned().unwrap_or_default());
    }
    if let Some(arc) = read.arcs.iter().find(|a| a.receiver.is_err()) {
        bail!("the sidecar written without the failed arcs does not read the receiver tables of {} {}: {}", arc.cell, arc.key(), arc.receiver.as_ref().err().cloned().unwrap_or_default());
    }
    if let Some(pin) = read.pins.iter().find(|p| p.receiver.is_err()) {
        bail!("the sidecar written without the failed arcs does not read the receiver tables of {} pin {}: {}", pin.cell, pin.pin, pin.receiver.as_ref().err().cloned().unwrap_or_default());
    }
    std::fs::write(&path, again)?;
    eprintln!("wrote {} again without the {} failed arcs, which signoff/pending lists", path.display(), left.len());
    Ok(())
}

// Cell names of the results in a folder
fn result_cells(dir: &Path) -> Result<Vec<String>> {
    let mut names = Vec::new();
    for entry in std::fs::read_dir(dir).with_context(|| format!("cannot read {}", dir.display()))? {
        let path = entry?.path();
        if path.extension().is_some_and(|e| e == "json") {
            if let Some(stem) = path.file_stem() {
                names.push(stem.to_string_lossy().into_owned());
            }
        }
    }
    names.sort();
    Ok(names)
}

/// The worst table difference of each cell between build/results/CORNER/ and another folder of results
fn compare_tables(root: &Path, corner: &str, dir: &Path, cells: &[String]) -> Result<()> {
    let ours_dir = root.join("build/results").join(corner);
    let (ours, theirs) = (result_cells(&ours_dir)?, result_cells(dir)?);
    let names: Vec<String> = if cells.is_empty() { ours.iter().filter(|c| theirs.contains(c)).cloned().collect() } else { cells.to_vec() };
    ensure!(!names.is_empty(), "no cell has results both in {} and in {}", ours_dir.display(), dir.display());
    let mut text = format!("tables of {} against {}\n", ours_dir.display(), dir.display());
    let mut failed = Vec::new();
    for name in &names {
        let outcome = CellModel::read(&ours_dir.join(format!("{}.json", name)))
            .and_then(|mine| Ok((mine, CellModel::read(&dir.join(format!("{}.json", name)))?)))
            .and_then(|(mine, other)| compare::compare_cells(&mine, &other));
        match outcome {
            Ok(found) => text += &format!("{}\n", found.line()),
            Err(e) => {
                text += &format!("{}: {:#}\n", name, e);
                failed.push(name.clone());
            }
        }
    }
    let one_side: std::collections::BTreeSet<&String> = ours.iter().chain(&theirs).filter(|c| !(ours.contains(c) && theirs.contains(c))).collect();
    for name in one_side.into_iter().filter(|c| cells.is_empty() || cells.contains(c)) {
        text += &format!("{}: results on one side only, not compared\n", name);
    }
    print!("{}", text);
    if !failed.is_empty() {
        bail!("the tables of {} could not be compared", failed.join(", "));
    }
    Ok(())
}

/// Cells of the characterise list that have results at the corner, in the list's order
fn characterised(root: &Path, config: &Config, corner: &str) -> Result<Vec<String>> {
    let dir = root.join("build/results").join(corner);
    let held = result_cells(&dir)?;
    let cells: Vec<String> = config.cells.characterise.iter().filter(|c| held.contains(c)).cloned().collect();
    ensure!(!cells.is_empty(), "no characterised cell has results in {}", dir.display());
    Ok(cells)
}

/// Liberty and Verilog again from build/results, with no simulation
fn write_again(root: &Path, config: &Config, corner: &str, extraction: Extraction, cells: &[String]) -> Result<()> {
    let header = flow::kit_header(&pdk_root()?, corner)?;
    write_views(root, config, corner, extraction, &header, read_results(root, corner, extraction, cells)?, &[])
}

/// The header and the named cells of the written Liberty and sidecar, cut into doc/samples/ with a note
/// that names the command, the run of the results and the commit of the writer
fn write_samples(root: &Path, corner: &str, cells: &[String]) -> Result<()> {
    let record = RunRecord::read(&root.join("build/reports"))?;
    let command = std::iter::once("egwave".to_string()).chain(std::env::args().skip(1)).collect::<Vec<_>>().join(" ");
    let commit = egwave::run::commit(root);
    let short: Vec<&str> = cells.iter().map(|c| c.rsplit("__").next().unwrap_or(c)).collect();
    let lib_dir = root.join("build/lib").join(corner);
    let samples = root.join("doc/samples");
    std::fs::create_dir_all(&samples)?;
    for kind in ["lib", "ecsm.lib"] {
        let source = lib_dir.join(format!("egwave_{}.{}", corner, kind));
        let text = std::fs::read_to_string(&source).with_context(|| format!("cannot read {}", source.display()))?;
        let cut = liberty::cut_cells(&text, cells).with_context(|| format!("cannot cut {}", source.display()))?;
        let note = format!(
            "/* Generated file, written by `{}` at commit {}; do not edit.\n   \
             The header of egwave_{}.{} and the cell groups of {}, cut unchanged from the file written\n   \
             from the results and waveforms of {}. */\n",
            command,
            commit,
            corner,
            kind,
            short.join(" and "),
            record.label()
        );
        let sample = note + &cut;

        // The sample must read as the whole does
        let read = sidecar::read(&sample).with_context(|| format!("the sample of {} does not read", source.display()))?;
        ensure!(read.cells == cells, "the sample of {} holds {:?}", source.display(), read.cells);
        if let Some(arc) = read.arcs.iter().find(|a| a.sets.is_err() || a.receiver.is_err()) {
            bail!("the sample of {} does not read at {} {}", source.display(), arc.cell, arc.key());
        }
        if let Some(pin) = read.pins.iter().find(|p| p.receiver.is_err()) {
            bail!("the sample of {} does not read the receiver tables of {} pin {}", source.display(), pin.cell, pin.pin);
        }
        let path = samples.join(format!("egwave_{}_sample.{}", corner, kind));
        std::fs::write(&path, &sample)?;
        eprintln!("wrote {} ({} bytes)", path.display(), sample.len());
    }
    Ok(())
}

fn list(values: &[f64], scale: f64) -> String {
    values.iter().map(|v| format!("{:.7}", v / scale)).collect::<Vec<_>>().join(", ")
}

fn refine(root: &Path, config: &Config, corner: &str, cells: Vec<String>, workers: usize, run: &str) -> Result<()> {
    let settings = Settings { root: root.to_path_buf(), pdk_root: pdk_root()?, corner: corner.to_string(), cells, workers, extraction: Extraction::C };
    let steps = flow::refine_step(&settings, config, run)?;
    let limits = config.grid.refine_limits();
    let mut text = format!(
        "egwave refine {} (run {}): one step over the midpoints of every table interval, the slew intervals of three_state_disable tables included\n\
         limits: delay and slew {}% or {} ps, voltages {} mV or {}% of the excursion beyond the rail; {} points an axis, {} a cell\n",
        corner,
        run,
        100.0 * limits.relative,
        limits.time_floor * 1e12,
        limits.voltage_floor * 1e3,
        100.0 * limits.excursion_share,
        limits.axis_points,
        limits.cell_points
    );
    let mut committed = CornerIndex::read(root, corner)?;
    let order: Vec<String> = config.cells.characterise.clone();
    let mut failed = Vec::new();
    for (name, step) in settings.cells.iter().zip(steps) {
        let step = match step {
            Ok(step) => step,
            Err(reason) => {
                text += &format!("\ncell {}: not refined: {}\n", name, reason);
                failed.push(name.clone());
                continue;
            }
        };
        let missing: usize = step.misses.values().map(|m| m.len()).sum();
        text += &format!("\ncell {}: {} midpoints, {} tables, {} with misses, {} misses in all\n", step.cell, step.midpoints, step.tables, step.misses.len(), missing);
        for (table, misses) in &step.misses {
            let worst = misses.iter().max_by(|a, b| a.excess().total_cmp(&b.excess())).context("a table with misses has none")?;
            let (scale, unit) = if table.contains("voltage") { (1e-3, "mV") } else { (1e-12, "ps") };
            text += &format!(
                "  {:<48} {:>3} misses, worst at {:.5} ns, {:.5} pF: table {:.2} {u}, ngspice {:.2} {u}, error {:.2} {u} against {:.2} {u}\n",
                table,
                misses.len(),
                worst.slew * 1e9,
                worst.load * 1e12,
                worst.interpolated / scale,
                worst.simulated / scale,
                worst.error / scale,
                worst.limit / scale,
                u = unit
            );
        }
        for (output, insertion) in &step.inserted {
            let (value, unit) = match insertion.axis {
                Axis::Slew => (insertion.value * 1e9, "ns"),
                Axis::Load => (insertion.value * 1e12, "pF"),
            };
            text += &format!("  adds {:?} point {:.7} {} {}\n", insertion.axis, value, unit, output.as_deref().map(|o| format!("of {}", o)).unwrap_or_default());
        }
        for (output, own, shift) in &step.rebased {
            text += &format!("  moves the load index of {} by {:+.3} fF onto its own capacitance of {:.3} fF, every external load kept\n", output, shift * 1e15, own * 1e15);
        }
        text += &format!("  slew index (ns): {}\n", list(&step.entry.slew_ns, 1.0));
        for output in &step.entry.outputs {
            text += &format!("  load index of {} (pF): {}\n", output.name, list(&output.index_pf, 1.0));
        }
        text += &format!("  points of the grids: {} (cap {} a cell)\n", step.planned_points, limits.cell_points);
        for unresolved in &step.unresolved {
            text += &format!("  still missing at a cap: {}, worst error {:.3e} against {:.3e}\n", unresolved.table, unresolved.worst.error, unresolved.worst.limit);
        }
        if step.entry.settled {
            text += &format!("  settled after {} steps; {} tables left out\n", step.entry.steps, step.entry.left_out.len());
        } else {
            text += &format!("  refined (step {}); characterise and refine again to check the new midpoints\n", step.entry.steps);
        }
        committed.replace(step.entry, &order)?;
    }
    let index_path = committed.write(root)?;
    let reports = settings.reports();
    std::fs::create_dir_all(&reports)?;
    let path = reports.join("refine.txt");
    std::fs::write(&path, &text)?;
    print!("{}", text);
    eprintln!("wrote {} and {}", path.display(), index_path.display());
    if !failed.is_empty() {
        bail!("refinement failed for {}", failed.join(", "));
    }
    Ok(())
}

fn main() -> Result<()> {
    let cli = Cli::parse();
    let root = root()?;
    let config = Config::load(&root)?;
    match cli.command {
        Command::Extract { mode, jobs, cells } => {
            let all: Vec<String> = config.cells.cells.iter().map(|c| c.name.clone()).collect();
            let cells = full_names(&config, &cells, &all)?;
            extract_cells(&root, &config, &cells, mode.into(), workers(jobs))
        }
        Command::Characterise { corner, extraction, jobs, sample, every_state, run, cells } => {
            let default = if sample { &config.cells.ci_sample } else { &config.cells.characterise };
            let cells = full_names(&config, &cells, default)?;
            let states = if every_state { States::Every } else { States::Cover };
            characterise(&root, &config, &corner, cells, extraction.into(), workers(jobs), states, run.as_deref())
        }
        Command::CompareTables { corner, dir, cells } => {
            let cells = full_names(&config, &cells, &[])?;
            compare_tables(&root, &corner, &dir, &cells)
        }
        Command::Write { corner, extraction, sample, sample_cells, cells } => {
            let default = if sample { &config.cells.ci_sample } else { &config.cells.characterise };
            let cells = full_names(&config, &cells, default)?;
            write_again(&root, &config, &corner, extraction.into(), &cells)?;
            match sample_cells {
                Some(names) => write_samples(&root, corner.as_str(), &full_names(&config, &names, &[])?),
                None => Ok(()),
            }
        }
        Command::Designs { corner, sample, designs: names } => {
            let cells = if sample { &config.cells.ci_sample } else { &config.cells.characterise };
            let cells = full_names(&config, &[], cells)?;
            designs(&root, &corner, &cells, &names)
        }
        Command::Refine { corner, jobs, run, cells } => {
            let cells = full_names(&config, &cells, &config.cells.characterise)?;
            refine(&root, &config, &corner, cells, workers(jobs), &run)
        }
        Command::Playback { corner, jobs, cells } => {
            let cells = full_names(&config, &cells, &[])?;
            playback(&root, &config, &corner, &cells, workers(jobs))
        }
        Command::Paths { cases, corner, jobs, least } => timed_paths(&root, &config, &corner, &cases, workers(jobs), least),
        Command::Solve { cases, check, corner, jobs } => solve(&root, &config, &corner, &cases, check, workers(jobs)),
        Command::OtherLoad { corner, jobs, points, cells } => {
            let named_cells = !cells.is_empty();
            let cells = if named_cells { full_names(&config, &cells, &[])? } else { characterised(&root, &config, &corner)? };
            let named = points.iter().map(|p| flow::other_load::Named::parse(p)).collect::<Result<Vec<_>>>()?;
            other_load(&root, &config, &corner, &cells, named_cells, &named, workers(jobs))
        }
        Command::Datasheet { corner, signoff, no_signoff, cells } => {
            let signoff = if no_signoff { Signoff::NotRun } else { Signoff::Report(root.join(signoff)) };
            let cells = if cells.is_empty() { characterised(&root, &config, &corner)? } else { full_names(&config, &cells, &[])? };
            datasheet::write_all(&root, &config, &corner, &cells, &signoff).map(|_| ())
        }
        Command::Histograms { corner, signoff } => {
            let summary = histograms::write(&root, &corner, &signoff)?;
            for line in &summary.lines {
                println!("{line}");
            }
            eprintln!("wrote {} files to {}", summary.files, summary.folder.display());
            Ok(())
        }
        Command::Kit { corner, jobs, cells } => {
            let cells = if cells.is_empty() { characterised(&root, &config, &corner)? } else { full_names(&config, &cells, &[])? };
            let (md, csv) = egwave::kitreport::run(&root, &pdk_root()?, &config, &corner, &cells, workers(jobs))?;
            eprintln!("wrote {} and {}", md.display(), csv.display());
            Ok(())
        }
        Command::Pending => {
            let text = std::fs::read_to_string(root.join("signoff/pending")).context("cannot read signoff/pending")?;
            let rows = report::parse_pending(&text)?;
            let gates = report::accuracy_gates(&rows);
            if !gates.is_empty() {
                bail!("accuracy gates may not stand on signoff/pending: {}", gates.join(", "));
            }
            println!("signoff/pending: {} rows, no accuracy gate", rows.len());
            Ok(())
        }
        Command::Run { corner, jobs, run } => {
            let all: Vec<String> = config.cells.cells.iter().map(|c| c.name.clone()).collect();
            extract_cells(&root, &config, &all, Extraction::C, workers(jobs))?;
            let cells = config.cells.characterise.clone();
            characterise(&root, &config, &corner, cells, Extraction::C, workers(jobs), States::Cover, run.as_deref())?;
            playback(&root, &config, &corner, &[], workers(jobs))?;
            solve(&root, &config, &corner, &root.join(UNSEEN_CASES), true, workers(jobs))?;

            // Sign-off runs after this command, so the datasheets hold the own checks and say so
            let cells = characterised(&root, &config, &corner)?;
            datasheet::write_all(&root, &config, &corner, &cells, &Signoff::NotRun).map(|_| ())
        }
    }
}
