// ---------------------------------------------------------------------------
// mod.rs  characterisation of a set of cells at one corner
// ---------------------------------------------------------------------------

mod build;
mod jobs;
pub mod other_load;
mod point;
mod prepare;
mod refinement;
mod schedule;
mod screening;
mod search;
mod steps;

use crate::arcs::{self, Arc};
use crate::config::{Cell, Config, Grid};
use crate::extract::{self, Extraction};
use crate::index::CornerIndex;
use crate::kit::{self, KitHeader};
use crate::model::{CellModel, PointSpec};
use crate::spice::Toolchain;
use anyhow::{Context, Result};
use std::path::{Path, PathBuf};
use std::sync::atomic::AtomicUsize;
use std::time::Instant;

pub use build::{capacitance_entry, layout_area, pin_capacitance, slowest_state, table_entry, ChargeTo, PinArc};
pub use jobs::{cut_points, device_count, job_limit, largest_first, CellTimes, RunTimes};
pub use point::{disables_high, measure_any, measure_point, point_file, ramp, read_point, receiver, recorded_edges, transients, window};
pub use prepare::{capacitance_point, deck_context, deck_points, hold_and_step, render_job};
pub use refinement::{on_committed_index, point_between, refine_step, CellRefinement};
pub use screening::{arc_figures, confirmation_entries, cover, screened_arc, screening_entries, CoverLimits};
use build::*;
use jobs::*;
use point::*;
use prepare::*;
use search::*;
use steps::{CellSteps, Inputs};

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

/// The kit's own Liberty header at a corner, which every written view copies
pub fn kit_header(pdk_root: &Path, corner: &str) -> Result<KitHeader> {
    kit::read_header(&kit::kit_liberty_path(pdk_root, KIT_LIBRARY, corner)?)
}

/// Which side states of a screened arc run the full grid
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum States {
    /// the cover of the screening positions, with the states that the confirmation pass adds
    Cover,
    /// every state, the screening points still recorded
    Every,
}

/// Characterises the cells; a cell whose point fails is returned with its reason, and the others go on.
/// Each cell runs its session, then three rounds of pool jobs: the screening points of the screened arcs
/// with every point of the other arcs; the full grid of the states that cover the screening with the
/// confirmation points of the dropped states; and the full grid of the states that the confirmation adds.
/// Its model is built when its last round ends. Every cell's sessions and jobs share one pool, and a cell
/// takes its next step as soon as its own previous step ends.
pub fn characterise(settings: &Settings, config: &Config, states: States) -> Result<(KitHeader, Vec<CellOutcome>, RunTimes)> {
    let corner = config.corner(&settings.corner)?;
    let header = kit_header(&settings.pdk_root, &corner.name)?;
    header.check_corner(&corner.name, corner.vdd, corner.temp)?;
    header.check_slew_spans()?;

    let (setups, failures) = cell_setups(settings, config)?;

    let start = Instant::now();
    let committed = CornerIndex::read(&settings.root, &corner.name)?;
    let slews = cell_slews(&setups, &committed, &config.grid)?;
    let toolchain = Toolchain::detect()?;
    let inputs = Inputs { settings, config, corner, header: &header, setups: &setups, slews: &slews, committed: &committed };
    let mut steps = CellSteps::new(inputs, states, failures);
    if let Ok(limit) = steps.job_limit() {
        eprintln!("jobs of at most {} points on {} workers", limit, settings.workers);
    }
    let finished = AtomicUsize::new(0);
    schedule::pipeline(settings.workers, setups.len(), &mut steps, |c, work| inputs.task(c, work, &toolchain, &finished, start))?;
    let wall = start.elapsed().as_secs_f64();

    // Run time
    let cells = &steps.cells;
    let sessions: Vec<Option<SessionTimes>> = cells.iter().map(|cell| cell.prepared.as_ref().map(|p| p.times)).collect();
    let ends: Vec<f64> = cells.iter().filter_map(|cell| cell.session_end).collect();
    let first_last = ends.iter().copied().reduce(f64::min).zip(ends.iter().copied().reduce(f64::max));
    let ran: Vec<Vec<PointSpec>> = cells.iter().map(|cell| cell.run.ran.clone()).collect();
    let cell_lines = cell_times(&setups, &header, &sessions, &ran, &steps.job_times);
    let times = run_times(settings.workers, wall, first_last, &sessions, &steps.job_times, cell_lines);

    let mut outcomes = Vec::new();
    for (setup, cell) in setups.iter().zip(steps.cells) {
        let result = match (cell.failure, cell.model) {
            (Some(reason), _) => Err(reason),
            (None, Some(model)) => Ok(model),
            (None, None) => Err("the cell ended without a model".to_string()),
        };
        outcomes.push(CellOutcome { name: setup.cell.name.clone(), result });
    }
    Ok((header, outcomes, times))
}
