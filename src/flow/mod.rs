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
use crate::config::{Cell, Config, Corner, Grid};
use crate::extract::{self, Extraction};
use crate::index::CornerIndex;
use crate::kit::{self, KitHeader};
use crate::model::{CellModel, Measure, PointRecord, PointSpec};
use anyhow::{Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::time::Instant;

pub use build::{layout_area, slowest_state, table_entry};
pub use jobs::{cut_points, device_count, job_limit, largest_first, CellTimes, RunTimes};
pub use point::{disables_high, measure_any, measure_point, point_file, ramp, read_point, recorded_edges, transients, window};
pub use prepare::{deck_context, deck_points, hold_and_step, render_job};
pub use refinement::{on_committed_index, point_between, refine_step, CellRefinement};
pub use screening::{arc_figures, confirmation_entries, cover, screened_arc, screening_entries, CoverLimits};
use build::*;
use jobs::*;
use point::*;
use prepare::*;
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

// What the pool has run of one cell
#[derive(Default)]
struct CellRun {
    measured: BTreeMap<usize, Measure>,
    labels: BTreeMap<usize, String>,
    ran: Vec<PointSpec>,
    /// side states on the full grid, for each arc
    full: Vec<Vec<usize>>,
}

// A failed point as the cell's reason
fn point_failure(setup: &CellSetup, p: &PointSpec, reason: &str) -> String {
    let arc = &setup.arcs[p.arc];
    format!("arc {} state {} at slew {:.4} ns, load {:.5} pF: {}", arc.key(), arc.states[p.state].label(), p.slew * 1e9, p.load * 1e12, reason)
}

// One round of pool jobs over the wanted points of every cell; a cell whose point fails keeps the
// first failure in point order as its reason
#[allow(clippy::too_many_arguments)]
fn run_round(
    settings: &Settings,
    config: &Config,
    corner: &Corner,
    header: &KitHeader,
    setups: &[CellSetup],
    wanted: Vec<Vec<PointSpec>>,
    prefix: &str,
    runs: &mut [CellRun],
    alive: &mut [Option<String>],
    times: &mut Vec<JobTime>,
) -> Result<()> {
    let (jobs, labels) = sized_jobs(settings, config, corner, header, setups, &wanted, prefix)?;
    if jobs.is_empty() {
        return Ok(());
    }
    let (count, start) = (jobs.len(), Instant::now());
    let (measured, job_times) = run_points(jobs, setups, header, corner, &config.grid, settings.workers)?;
    eprintln!("{}: {} points in {} jobs, {:.1} s", prefix, wanted.iter().map(Vec::len).sum::<usize>(), count, start.elapsed().as_secs_f64());
    times.extend(job_times);
    for (c, (points, labels)) in wanted.into_iter().zip(labels).enumerate() {
        for p in &points {
            match measured[c].get(&p.id).context("a point of a job was not measured")? {
                Ok(m) => {
                    runs[c].measured.insert(p.id, m.clone());
                }
                Err(e) => {
                    alive[c].get_or_insert_with(|| point_failure(&setups[c], p, e));
                }
            }
        }
        runs[c].labels.extend(labels);
        runs[c].ran.extend(points);
    }
    Ok(())
}

// The wanted points of every live cell: those that `want` picks and the pool has not run
fn wanted_points(prepared: &[Option<Prepared>], alive: &[Option<String>], runs: &[CellRun], want: impl Fn(usize, &PointSpec) -> bool) -> Vec<Vec<PointSpec>> {
    prepared
        .iter()
        .enumerate()
        .map(|(c, cell)| match cell.as_ref().filter(|_| alive[c].is_none()) {
            Some(cell) => cell.points.iter().filter(|p| !runs[c].measured.contains_key(&p.id) && want(c, p)).cloned().collect(),
            None => Vec::new(),
        })
        .collect()
}

// Table size (slews, loads) of an arc
fn table_size(setup: &CellSetup, cell: &Prepared, slews: &[f64], a: usize) -> Result<(usize, usize)> {
    let output = &setup.arcs[a].output;
    Ok((slews.len(), cell.loads.get(output).with_context(|| format!("no load index for {}", output))?.index.len()))
}

// True for a grid point at one of the entries that `entries` gives for its arc's table
fn at_entries(setup: &CellSetup, cell: Option<&Prepared>, slews: &[f64], p: &PointSpec, entries: fn(usize, usize) -> Vec<(usize, usize)>) -> bool {
    match (cell, p.entry) {
        (Some(cell), Some(entry)) => table_size(setup, cell, slews, p.arc).is_ok_and(|(n1, n2)| entries(n1, n2).contains(&entry)),
        _ => false,
    }
}

/// Characterises the cells; a cell whose point fails is returned with its reason, and the others go on.
/// The pool runs three rounds: the screening points of the screened arcs with every point of the other
/// arcs; the full grid of the states that cover the screening with the confirmation points of the
/// dropped states; and the full grid of the states that the confirmation adds.
pub fn characterise(settings: &Settings, config: &Config, states: States) -> Result<(KitHeader, Vec<CellOutcome>, RunTimes)> {
    let corner = config.corner(&settings.corner)?;
    let header = kit_header(&settings.pdk_root, &corner.name)?;
    header.check_corner(&corner.name, corner.vdd, corner.temp)?;
    header.check_slew_spans()?;
    let grid = &config.grid;
    let limits = CoverLimits::from_grid(grid);

    let (setups, mut alive) = cell_setups(settings, config)?;

    let start = Instant::now();
    let committed = CornerIndex::read(&settings.root, &corner.name)?;
    let slews = cell_slews(&setups, &committed, grid)?;
    let prepared = prepare_cells(settings, config, corner, &header, &setups, &slews, &committed, &mut alive)?;
    let session_seconds = start.elapsed().as_secs_f64();
    eprintln!("sessions of {} cells (max_capacitance and load index): {:.1} s", prepared.iter().flatten().count(), session_seconds);
    let mut runs: Vec<CellRun> = setups.iter().map(|_| CellRun::default()).collect();
    let mut job_times = Vec::new();

    // Round one: screening points, and every point of the arcs that are not screened
    let screening_point = |c: usize, p: &PointSpec| at_entries(&setups[c], prepared[c].as_ref(), &slews[c], p, screening_entries);
    let wanted = wanted_points(&prepared, &alive, &runs, |c, p| states == States::Every || !screened_arc(&setups[c].arcs[p.arc]) || screening_point(c, p));
    run_round(settings, config, corner, &header, &setups, wanted, "round1", &mut runs, &mut alive, &mut job_times)?;

    // The cover of each screened arc's screening positions
    for (c, setup) in setups.iter().enumerate() {
        let Some(cell) = prepared[c].as_ref().filter(|_| alive[c].is_none()) else {
            continue;
        };
        let mut full = Vec::new();
        for (a, arc) in setup.arcs.iter().enumerate() {
            let every: Vec<usize> = (0..arc.states.len()).collect();
            if !screened_arc(arc) {
                full.push(every);
                continue;
            }
            let kept = table_size(setup, cell, &slews[c], a).and_then(|(n1, n2)| {
                let figures = arc_figures(&cell.points, a, &every, &screening_entries(n1, n2), &runs[c].measured)?;
                cover(&figures, &[], &limits)
            });
            match kept {
                Ok(kept) if states == States::Every => {
                    eprintln!("{}: {} runs all {} side states; the cover would keep {:?}", setup.cell.short_name(), arc.key(), arc.states.len(), kept);
                    full.push(every);
                }
                Ok(kept) => {
                    eprintln!("{}: {} keeps {} of {} side states after screening: {:?}", setup.cell.short_name(), arc.key(), kept.len(), arc.states.len(), kept);
                    full.push(kept);
                }
                Err(e) => {
                    alive[c] = Some(format!("screening of {}: {:#}", arc.key(), e));
                    break;
                }
            }
        }
        runs[c].full = full;
    }

    // Round two: the kept states' full grids, and the dropped states' confirmation points
    let confirmation_point = |c: usize, p: &PointSpec| at_entries(&setups[c], prepared[c].as_ref(), &slews[c], p, confirmation_entries);
    let wanted = wanted_points(&prepared, &alive, &runs, |c, p| runs[c].full[p.arc].contains(&p.state) || confirmation_point(c, p));
    run_round(settings, config, corner, &header, &setups, wanted, "round2", &mut runs, &mut alive, &mut job_times)?;

    // Confirmation: a dropped state that beats the kept ones at an interior point joins them
    let mut joined_any = false;
    for (c, setup) in setups.iter().enumerate() {
        let Some(cell) = prepared[c].as_ref().filter(|_| alive[c].is_none()) else {
            continue;
        };
        for (a, arc) in setup.arcs.iter().enumerate() {
            if !screened_arc(arc) || runs[c].full[a].len() == arc.states.len() {
                continue;
            }
            let every: Vec<usize> = (0..arc.states.len()).collect();
            let grown = table_size(setup, cell, &slews[c], a).and_then(|(n1, n2)| {
                let entries = confirmation_entries(n1, n2);
                if entries.is_empty() {
                    return Ok(runs[c].full[a].clone());
                }
                cover(&arc_figures(&cell.points, a, &every, &entries, &runs[c].measured)?, &runs[c].full[a], &limits)
            });
            match grown {
                Ok(grown) => {
                    let joined: Vec<usize> = grown.iter().filter(|s| !runs[c].full[a].contains(s)).copied().collect();
                    eprintln!("{}: {} confirmation adds {:?}, so {} of {} side states run the full grid", setup.cell.short_name(), arc.key(), joined, grown.len(), arc.states.len());
                    joined_any |= !joined.is_empty();
                    runs[c].full[a] = grown;
                }
                Err(e) => {
                    alive[c] = Some(format!("confirmation of {}: {:#}", arc.key(), e));
                    break;
                }
            }
        }
    }

    // Round three: the full grids of the states that joined
    if joined_any {
        let wanted = wanted_points(&prepared, &alive, &runs, |c, p| runs[c].full[p.arc].contains(&p.state));
        run_round(settings, config, corner, &header, &setups, wanted, "round3", &mut runs, &mut alive, &mut job_times)?;
    }
    let ran: Vec<Vec<PointSpec>> = runs.iter().map(|r| r.ran.clone()).collect();
    let cells = cell_times(&setups, &header, &prepared, &ran, &job_times);
    let times = run_times(settings.workers, start.elapsed().as_secs_f64(), session_seconds, &prepared, &job_times, cells);

    // Models from every point run, kept or not
    let mut outcomes = Vec::new();
    for (c, setup) in setups.iter().enumerate() {
        let name = setup.cell.name.clone();
        if let Some(reason) = &alive[c] {
            outcomes.push(CellOutcome { name, result: Err(reason.clone()) });
            continue;
        }
        let cell = prepared[c].as_ref().context("a live cell has no session result")?;
        let run = &runs[c];
        let mut records = Vec::new();
        for p in &cell.points {
            if let Some(measure) = run.measured.get(&p.id) {
                let job = run.labels.get(&p.id).context("a measured point has no job")?.clone();
                records.push(PointRecord { spec: p.clone(), job, measure: measure.clone() });
            }
        }
        let result = build_model(setup, &settings.pdk_root, corner.vdd, cell, &run.full, &slews[c], records, grid).map_err(|e| format!("{:#}", e));
        outcomes.push(CellOutcome { name, result });
    }
    Ok((header, outcomes, times))
}
