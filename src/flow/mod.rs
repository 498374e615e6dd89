// ---------------------------------------------------------------------------
// mod.rs  characterisation of a set of cells at one corner
// ---------------------------------------------------------------------------

mod build;
mod jobs;
mod point;
mod prepare;
mod refinement;
mod screening;
mod search;

use crate::arcs::{self, Arc};
use crate::config::{Cell, Config, Grid};
use crate::extract::{self, Extraction};
use crate::index::CornerIndex;
use crate::kit::{self, KitHeader};
use crate::model::{CellModel, PointRecord, PointSpec};
use anyhow::{Context, Result};
use std::path::{Path, PathBuf};
use std::time::Instant;

pub use build::{layout_area, slowest_state};
pub use jobs::{device_count, job_counts, split_by_cost, RunTimes};
pub use point::{disables_high, measure_any, measure_point, point_file, ramp, read_point, recorded_edges, transients, window};
pub use prepare::{deck_context, deck_points, hold_and_step, render_job};
pub use refinement::{on_committed_index, point_between, refine_step, CellRefinement};
pub use screening::{screened_states, screening_entries};
use build::*;
use jobs::*;
use point::*;
use prepare::*;
use screening::*;
use search::*;

// Input ramps start this long after time zero, from the operating point
const T0: f64 = 1e-11;

pub const KIT_LIBRARY: &str = "sky130_fd_sc_hd";

pub struct Settings {
    pub root: PathBuf,
    pub pdk_root: PathBuf,
    pub corner: String,
    pub cells: Vec<String>,
    pub workers: usize,
    pub extraction: Extraction,
}

impl Settings {
    pub fn build(&self) -> PathBuf {
        self.root.join("build")
    }

    pub fn netlist(&self, cell: &str) -> PathBuf {
        match self.extraction {
            Extraction::C => self.build().join("extracted").join(format!("{}.spice", cell)),
            Extraction::Rc => self.build().join("extracted").join("rc").join(format!("{}.spice", cell)),
        }
    }

    fn suffix(&self) -> &'static str {
        self.extraction.suffix()
    }

    pub fn runs(&self) -> PathBuf {
        self.build().join(format!("runs{}", self.suffix())).join(&self.corner)
    }

    pub fn results(&self) -> PathBuf {
        self.build().join(format!("results{}", self.suffix())).join(&self.corner)
    }

    pub fn reports(&self) -> PathBuf {
        self.build().join(format!("reports{}", self.suffix()))
    }
}

pub struct CellSetup {
    pub cell: Cell,
    pub arcs: Vec<Arc>,
    pub netlist: String,
    pub ports: Vec<String>,
    pub dir: PathBuf,
}

#[derive(Debug)]
pub struct CellOutcome {
    pub name: String,
    pub result: std::result::Result<CellModel, String>,
}

// Arcs, netlist and ports of each cell; a cell whose arcs cannot be enumerated keeps its reason
pub fn cell_setups(settings: &Settings, config: &Config) -> Result<(Vec<CellSetup>, Vec<Option<String>>)> {
    let mut setups = Vec::new();
    let mut alive: Vec<Option<String>> = Vec::new();
    for name in &settings.cells {
        let cell = config.cells.cell(name)?.clone();
        let netlist_path = settings.netlist(&cell.name);
        let netlist = std::fs::read_to_string(&netlist_path)
            .with_context(|| format!("no extracted netlist {}; run `egwave extract` first", netlist_path.display()))?;
        let ports = extract::kit_ports(&settings.pdk_root, &cell.name)?;
        let (arcs, failure) = match arcs::enumerate(&cell) {
            Ok(a) => (a, None),
            Err(e) => (Vec::new(), Some(format!("{:#}", e))),
        };
        let dir = settings.runs().join(cell.short_name());
        setups.push(CellSetup { cell, arcs, netlist, ports, dir });
        alive.push(failure);
    }
    Ok((setups, alive))
}

/// Each cell's slew index: its committed one, or the seed index of `grid.toml` for a cell that has none yet
fn cell_slews(setups: &[CellSetup], committed: &CornerIndex, grid: &Grid) -> Result<Vec<Vec<f64>>> {
    let seed = grid.seed_slews()?;
    Ok(setups
        .iter()
        .map(|setup| match committed.cell(&setup.cell.name) {
            Some(entry) => entry.slews(),
            None => {
                eprintln!("{}: no committed index in config/index/, so the seed index of grid.toml is simulated", setup.cell.short_name());
                seed.clone()
            }
        })
        .collect())
}

/// Characterises the cells; a cell whose point fails is returned with its reason, and the others go on
/// The kit's own Liberty header at a corner, which every written view copies
pub fn kit_header(pdk_root: &Path, corner: &str) -> Result<KitHeader> {
    kit::read_header(&kit::kit_liberty_path(pdk_root, KIT_LIBRARY, corner)?)
}

pub fn characterise(settings: &Settings, config: &Config) -> Result<(KitHeader, Vec<CellOutcome>, Option<RunTimes>)> {
    let corner = config.corner(&settings.corner)?;
    let header = kit_header(&settings.pdk_root, &corner.name)?;
    header.check_corner(&corner.name, corner.vdd, corner.temp)?;
    header.check_slew_spans()?;
    let grid = &config.grid;

    let (setups, mut alive) = cell_setups(settings, config)?;

    let start = Instant::now();
    let committed = CornerIndex::read(&settings.root, &corner.name)?;
    let slews = cell_slews(&setups, &committed, grid)?;
    let prepared = prepare_cells(settings, config, corner, &header, &setups, &slews, &committed, &mut alive)?;
    let session_seconds = start.elapsed().as_secs_f64();
    eprintln!("sessions of {} cells (max_capacitance and screening): {:.1} s", prepared.iter().flatten().count(), session_seconds);

    // Grid points of the kept side states that the screening did not run
    let mut to_run: Vec<Vec<PointSpec>> = Vec::new();
    for (c, cell) in prepared.iter().enumerate() {
        match cell.as_ref().filter(|_| alive[c].is_none()) {
            Some(cell) => to_run.push(cell.points.iter().filter(|p| cell.full[p.arc].contains(&p.state) && !cell.screened.contains_key(&p.id)).cloned().collect()),
            None => to_run.push(Vec::new()),
        }
    }
    let (jobs, labels) = sized_jobs(settings, config, corner, &header, &setups, &to_run, "grid")?;
    let (measured, job_times) = run_points(jobs, &setups, &header, corner, grid, settings.workers)?;
    let times = run_times(settings.workers, start.elapsed().as_secs_f64(), session_seconds, &prepared, &job_times);

    let mut outcomes = Vec::new();
    for (c, setup) in setups.iter().enumerate() {
        let name = setup.cell.name.clone();
        if let Some(reason) = &alive[c] {
            outcomes.push(CellOutcome { name, result: Err(reason.clone()) });
            continue;
        }
        let cell = prepared[c].as_ref().context("a live cell has no session result")?;
        let mut records = Vec::new();
        let mut failure = None;
        for p in &cell.points {
            if let Some(m) = cell.screened.get(&p.id) {
                records.push(PointRecord { spec: p.clone(), job: SESSION.to_string(), measure: m.clone() });
                continue;
            }
            let Some(label) = labels[c].get(&p.id) else {
                continue;
            };
            match &measured[c][&p.id] {
                Ok(m) => records.push(PointRecord { spec: p.clone(), job: label.clone(), measure: m.clone() }),
                Err(e) => {
                    let arc = &setup.arcs[p.arc];
                    failure = Some(format!(
                        "arc {} state {} at slew {:.4} ns, load {:.5} pF: {}",
                        arc.key(),
                        arc.states[p.state].label(),
                        p.slew * 1e9,
                        p.load * 1e12,
                        e
                    ));
                    break;
                }
            }
        }
        let result = match failure {
            Some(reason) => Err(reason),
            None => build_model(setup, &settings.pdk_root, corner.vdd, cell, &slews[c], records, grid).map_err(|e| format!("{:#}", e)),
        };
        outcomes.push(CellOutcome { name, result });
    }
    Ok((header, outcomes, times))
}
