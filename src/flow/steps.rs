// ---------------------------------------------------------------------------
// steps.rs  each cell's way from session to model
// ---------------------------------------------------------------------------

use crate::config::{Config, Corner};
use crate::index::CornerIndex;
use crate::kit::KitHeader;
use crate::model::{CellModel, Measure, PointRecord, PointSpec};
use crate::spice::{self, Toolchain};
use anyhow::{ensure, Context, Result};
use std::collections::BTreeMap;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;
use super::schedule::{Rank, Steps, Tasks};
use super::*;

/// What every task and step of a run reads
#[derive(Clone, Copy)]
pub(super) struct Inputs<'a> {
    pub(super) settings: &'a Settings,
    pub(super) config: &'a Config,
    pub(super) corner: &'a Corner,
    pub(super) header: &'a KitHeader,
    pub(super) setups: &'a [CellSetup],
    pub(super) slews: &'a [Vec<f64>],
    pub(super) committed: &'a CornerIndex,
}

/// A task of the shared pool
pub(super) enum Work {
    Session,
    Job(CellJob),
}

/// What a task gives back
pub(super) enum Done {
    /// the session's outcome, and when it ended in seconds from the start
    Session(Result<Prepared>, f64),
    /// each point's measure or reason, and the job's seconds unless it was reused
    Job(Vec<(usize, std::result::Result<Measure, String>)>, Option<f64>),
}

impl Inputs<'_> {
    /// Runs one task on a worker
    pub(super) fn task(&self, c: usize, work: Work, toolchain: &Toolchain, finished: &AtomicUsize, start: Instant) -> Done {
        let setup = &self.setups[c];
        match work {
            Work::Session => {
                let committed = self.committed.cell(&setup.cell.name);
                let prepared = prepare_cell(self.settings, self.config, self.corner, self.header, setup, &self.slews[c], committed);
                let end = start.elapsed().as_secs_f64();
                eprintln!("{}: session ended at {:.1} s", setup.cell.short_name(), end);
                Done::Session(prepared, end)
            }
            Work::Job(cut) => {
                let result = spice::run_job_with(&cut.job, toolchain);
                let n = finished.fetch_add(1, Ordering::SeqCst) + 1;
                eprintln!("{}", spice::progress_line(&n.to_string(), &cut.job, &result));
                let seconds = result.as_ref().ok().filter(|r| !r.cached).map(|r| r.seconds);
                Done::Job(measure_job(&cut.job, result, &cut.points, setup, self.header, self.corner, &self.config.grid), seconds)
            }
        }
    }
}

// What the pool has run of one cell
#[derive(Default)]
pub(super) struct CellRun {
    pub(super) measured: BTreeMap<usize, Measure>,
    pub(super) labels: BTreeMap<usize, String>,
    pub(super) ran: Vec<PointSpec>,
    /// side states on the full grid, for each arc
    pub(super) full: Vec<Vec<usize>>,
}

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
enum Stage {
    #[default]
    Start,
    Session,
    Round(usize),
    Through,
}

/// One cell on its way through its steps
#[derive(Default)]
pub(super) struct CellFlow {
    stage: Stage,
    pub(super) failure: Option<String>,
    pub(super) prepared: Option<Prepared>,
    pub(super) run: CellRun,
    pub(super) session_end: Option<f64>,
    pub(super) model: Option<CellModel>,
    /// grid points with every side state on the full grid
    full_points: usize,
    /// the running round's points, and their measures as its jobs end
    round: Vec<PointSpec>,
    measured: BTreeMap<usize, std::result::Result<Measure, String>>,
}

/// Every cell's steps: its session, three rounds of jobs with the cover after the first and the
/// confirmation after the second, then its model
pub(super) struct CellSteps<'a> {
    inputs: Inputs<'a>,
    states: States,
    limits: CoverLimits,
    /// grid points of every live cell with every side state on the full grid
    full_points: usize,
    pub(super) cells: Vec<CellFlow>,
    pub(super) job_times: Vec<JobTime>,
}

impl<'a> CellSteps<'a> {
    /// Cells that already failed keep their reason and take no step
    pub(super) fn new(inputs: Inputs<'a>, states: States, failures: Vec<Option<String>>) -> CellSteps<'a> {
        let mut cells = Vec::new();
        for (c, failure) in failures.into_iter().enumerate() {
            let setup = &inputs.setups[c];
            let committed = inputs.committed.cell(&setup.cell.name);
            let mut cell = CellFlow { failure, ..CellFlow::default() };
            if cell.failure.is_none() {
                match full_grid_points(setup, inputs.slews[c].len(), committed, &inputs.config.grid) {
                    Ok(points) => cell.full_points = points,
                    Err(e) => cell.failure = Some(format!("{:#}", e)),
                }
            }
            cells.push(cell);
        }
        let full_points = cells.iter().map(|cell| cell.full_points).sum();
        CellSteps { inputs, states, limits: CoverLimits::from_grid(&inputs.config.grid), full_points, cells, job_times: Vec::new() }
    }

    /// Most points a job may hold: a third of each worker's share of the grid points that every live cell
    /// would run with every side state on the full grid. That count is known before any session ends,
    /// so every cell's jobs are cut alike whenever its rounds start.
    pub(super) fn job_limit(&self) -> Result<usize> {
        job_limit(self.full_points, self.inputs.settings.workers)
    }

    // A long session goes first: the cell with the most side states, then the most devices
    fn session_rank(&self, c: usize) -> Rank {
        let setup = &self.inputs.setups[c];
        let states = setup.arcs.iter().map(|arc| arc.states.len()).sum();
        Rank::Session(states, device_count(&setup.netlist).unwrap_or(0))
    }

    // Table size (slews, loads) of an arc
    fn table_size(&self, c: usize, prepared: &Prepared, a: usize) -> Result<(usize, usize)> {
        let output = &self.inputs.setups[c].arcs[a].output;
        Ok((self.inputs.slews[c].len(), prepared.loads.get(output).with_context(|| format!("no load index for {}", output))?.index.len()))
    }

    // True for a grid point at one of the entries that `entries` gives for its arc's table
    fn at_entries(&self, c: usize, prepared: &Prepared, p: &PointSpec, entries: fn(usize, usize) -> Vec<(usize, usize)>) -> bool {
        match p.entry {
            Some(entry) => self.table_size(c, prepared, p.arc).is_ok_and(|(n1, n2)| entries(n1, n2).contains(&entry)),
            None => false,
        }
    }

    // Whether round k runs a point that the pool has not run yet
    fn wanted(&self, c: usize, prepared: &Prepared, k: usize, p: &PointSpec) -> bool {
        let cell = &self.cells[c];
        if cell.run.measured.contains_key(&p.id) {
            return false;
        }
        let arc = &self.inputs.setups[c].arcs[p.arc];
        match k {
            1 => self.states == States::Every || !screened_arc(arc) || self.at_entries(c, prepared, p, screening_entries),
            2 => cell.run.full[p.arc].contains(&p.state) || self.at_entries(c, prepared, p, confirmation_entries),
            _ => cell.run.full[p.arc].contains(&p.state),
        }
    }

    // Cuts round k's points of the cell into jobs, largest cost first within the round
    fn round(&mut self, c: usize, k: usize) -> Result<Tasks<Work>> {
        let inputs = self.inputs;
        let setup = &inputs.setups[c];
        let prepared = self.cells[c].prepared.as_ref().context("a live cell has no session result")?;
        let wanted: Vec<PointSpec> = prepared.points.iter().filter(|p| self.wanted(c, prepared, k, p)).cloned().collect();
        if wanted.is_empty() {
            return Ok(Vec::new());
        }
        let prefix = format!("round{}", k);
        let jobs = cell_jobs(inputs.settings, inputs.config, inputs.corner, inputs.header, setup, &wanted, &prefix, self.job_limit()?)?;
        eprintln!("{}: {} of {} points in {} jobs", setup.cell.short_name(), prefix, wanted.len(), jobs.len());
        let cell = &mut self.cells[c];
        for job in &jobs {
            cell.run.labels.extend(job.points.iter().map(|p| (p.id, job.label.clone())));
        }
        cell.round = wanted;
        let costs: Vec<f64> = jobs.iter().map(|job| job.cost).collect();
        let mut jobs: Vec<Option<CellJob>> = jobs.into_iter().map(Some).collect();
        largest_first(&costs)?
            .into_iter()
            .map(|j| jobs[j].take().map(|job| (Rank::Job(job.cost), Work::Job(job))).context("a job was sorted twice"))
            .collect()
    }

    // Takes the ended round's measures; the first failed point in point order is the cell's reason
    fn close_round(&mut self, c: usize) -> Result<()> {
        let setup = &self.inputs.setups[c];
        let cell = &mut self.cells[c];
        let mut measured = std::mem::take(&mut cell.measured);
        for p in std::mem::take(&mut cell.round) {
            match measured.remove(&p.id).context("a point of a job was not measured")? {
                Ok(m) => {
                    cell.run.measured.insert(p.id, m);
                }
                Err(e) => {
                    cell.failure.get_or_insert_with(|| point_failure(setup, &p, &e));
                }
            }
            cell.run.ran.push(p);
        }
        Ok(())
    }

    // The cover of each screened arc's screening positions
    fn screen(&mut self, c: usize) -> Result<()> {
        let setup = &self.inputs.setups[c];
        let prepared = self.cells[c].prepared.as_ref().context("a live cell has no session result")?;
        let mut full = Vec::new();
        let mut failure = None;
        for (a, arc) in setup.arcs.iter().enumerate() {
            let every: Vec<usize> = (0..arc.states.len()).collect();
            if !screened_arc(arc) {
                full.push(every);
                continue;
            }
            let kept = self.table_size(c, prepared, a).and_then(|(n1, n2)| {
                let figures = arc_figures(&prepared.points, a, &every, &screening_entries(n1, n2), &self.cells[c].run.measured)?;
                cover(&figures, &[], &self.limits)
            });
            match kept {
                Ok(kept) if self.states == States::Every => {
                    eprintln!("{}: {} runs all {} side states; the cover would keep {:?}", setup.cell.short_name(), arc.key(), arc.states.len(), kept);
                    full.push(every);
                }
                Ok(kept) => {
                    eprintln!("{}: {} keeps {} of {} side states after screening: {:?}", setup.cell.short_name(), arc.key(), kept.len(), arc.states.len(), kept);
                    full.push(kept);
                }
                Err(e) => {
                    failure = Some(format!("screening of {}: {:#}", arc.key(), e));
                    break;
                }
            }
        }
        let cell = &mut self.cells[c];
        cell.run.full = full;
        cell.failure = failure;
        Ok(())
    }

    // Confirmation: a dropped state that beats the kept ones at an interior point joins them
    fn confirm(&mut self, c: usize) -> Result<()> {
        let setup = &self.inputs.setups[c];
        let prepared = self.cells[c].prepared.as_ref().context("a live cell has no session result")?;
        let run = &self.cells[c].run;
        let mut full = run.full.clone();
        let mut failure = None;
        for (a, arc) in setup.arcs.iter().enumerate() {
            if !screened_arc(arc) || full[a].len() == arc.states.len() {
                continue;
            }
            let every: Vec<usize> = (0..arc.states.len()).collect();
            let grown = self.table_size(c, prepared, a).and_then(|(n1, n2)| {
                let entries = confirmation_entries(n1, n2);
                if entries.is_empty() {
                    return Ok(full[a].clone());
                }
                cover(&arc_figures(&prepared.points, a, &every, &entries, &run.measured)?, &full[a], &self.limits)
            });
            match grown {
                Ok(grown) => {
                    let joined: Vec<usize> = grown.iter().filter(|s| !full[a].contains(s)).copied().collect();
                    eprintln!("{}: {} confirmation adds {:?}, so {} of {} side states run the full grid", setup.cell.short_name(), arc.key(), joined, grown.len(), arc.states.len());
                    full[a] = grown;
                }
                Err(e) => {
                    failure = Some(format!("confirmation of {}: {:#}", arc.key(), e));
                    break;
                }
            }
        }
        let cell = &mut self.cells[c];
        cell.run.full = full;
        cell.failure = failure;
        Ok(())
    }

    // The model from every point run, kept or not
    fn model(&mut self, c: usize) -> Result<()> {
        let inputs = self.inputs;
        let setup = &inputs.setups[c];
        let cell = &mut self.cells[c];
        let prepared = cell.prepared.as_ref().context("a live cell has no session result")?;
        let mut records = Vec::new();
        for p in &prepared.points {
            if let Some(measure) = cell.run.measured.get(&p.id) {
                let job = cell.run.labels.get(&p.id).context("a measured point has no job")?.clone();
                records.push(PointRecord { spec: p.clone(), job, measure: measure.clone() });
            }
        }
        let grid = &inputs.config.grid;
        match build_model(setup, &inputs.settings.pdk_root, inputs.corner.vdd, inputs.header, prepared, &cell.run.full, &inputs.slews[c], records, grid) {
            Ok(model) => cell.model = Some(model),
            Err(e) => cell.failure = Some(format!("{:#}", e)),
        }
        Ok(())
    }
}

impl Steps for CellSteps<'_> {
    type Work = Work;
    type Done = Done;

    fn finished(&mut self, c: usize, done: Done) -> Result<()> {
        let cell = &mut self.cells[c];
        match done {
            Done::Session(prepared, end) => {
                cell.session_end = Some(end);
                let full_points = cell.full_points;
                let checked = prepared.and_then(|prepared| {
                    ensure!(
                        prepared.points.len() == full_points,
                        "the session lists {} grid points, but the index and arcs give {}",
                        prepared.points.len(),
                        full_points
                    );
                    Ok(prepared)
                });
                match checked {
                    Ok(prepared) => cell.prepared = Some(prepared),
                    Err(e) => cell.failure = Some(format!("{:#}", e)),
                }
            }
            Done::Job(measured, seconds) => {
                self.job_times.push(JobTime { cell: c, seconds });
                cell.measured.extend(measured);
            }
        }
        Ok(())
    }

    fn next(&mut self, c: usize) -> Result<Option<Tasks<Work>>> {
        let stage = self.cells[c].stage;
        if let Stage::Round(k) = stage {
            self.close_round(c)?;
            if self.cells[c].failure.is_none() {
                match k {
                    1 => self.screen(c)?,
                    2 => self.confirm(c)?,
                    _ => self.model(c)?,
                }
            }
        }
        if self.cells[c].failure.is_some() {
            self.cells[c].stage = Stage::Through;
            return Ok(None);
        }
        let (next, tasks) = match stage {
            Stage::Start => (Stage::Session, vec![(self.session_rank(c), Work::Session)]),
            Stage::Session => (Stage::Round(1), self.round(c, 1)?),
            Stage::Round(k) if k < 3 => (Stage::Round(k + 1), self.round(c, k + 1)?),
            _ => {
                self.cells[c].stage = Stage::Through;
                return Ok(None);
            }
        };
        self.cells[c].stage = next;
        Ok(Some(tasks))
    }
}

// A failed point as the cell's reason
fn point_failure(setup: &CellSetup, p: &PointSpec, reason: &str) -> String {
    let arc = &setup.arcs[p.arc];
    format!("arc {} state {} at slew {:.4} ns, load {:.5} pF: {}", arc.key(), arc.states[p.state].label(), p.slew * 1e9, p.load * 1e12, reason)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::extract::Extraction;
    use crate::model::PointKind;

    const CORNER: &str = "tt_025C_1v80";

    // nand2_1 on four committed loads, and buf_1 with an index for an output that it lacks
    const COMMITTED: &str = r#"
corner = "tt_025C_1v80"

[[cell]]
name = "sky130_fd_sc_hd__nand2_1"
steps = 1
settled = false
run = "T1"
slew_ns = [0.01, 0.1, 1.0]

[[cell.output]]
name = "Y"
index_pf = [0.001, 0.01, 0.1, 0.5]

[[cell]]
name = "sky130_fd_sc_hd__buf_1"
steps = 1
settled = false
run = "T1"
slew_ns = [0.01, 0.1, 1.0]

[[cell.output]]
name = "Z"
index_pf = [0.001, 0.01, 0.1, 0.5]
"#;

    struct Fixture {
        settings: Settings,
        config: Config,
        header: KitHeader,
        setups: Vec<CellSetup>,
        slews: Vec<Vec<f64>>,
        committed: CornerIndex,
    }

    impl Fixture {
        // Cells with their device counts, on three slews and two workers
        fn new(cells: &[(&str, usize)], committed: &str) -> Fixture {
            let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
            let config = Config::load(&root).unwrap();
            let header = crate::kit::read_header(&root.join("tests/cases/kit/header.lib")).unwrap();
            let setups = cells
                .iter()
                .map(|(name, devices)| {
                    let cell = config.cells.cell(name).unwrap().clone();
                    let arcs = crate::arcs::enumerate(&cell).unwrap();
                    let netlist = "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n".repeat(*devices);
                    CellSetup { cell, arcs, netlist, ports: Vec::new(), dir: PathBuf::from("runs").join(name) }
                })
                .collect();
            let settings = Settings { root, pdk_root: PathBuf::from("pdk"), corner: CORNER.into(), cells: Vec::new(), workers: 2, extraction: Extraction::C };
            let committed = CornerIndex::parse(committed, CORNER).unwrap();
            Fixture { settings, config, header, setups, slews: vec![vec![1e-11, 1e-10, 1e-9]; cells.len()], committed }
        }

        fn inputs(&self) -> Inputs<'_> {
            let corner = self.config.corner(CORNER).unwrap();
            Inputs { settings: &self.settings, config: &self.config, corner, header: &self.header, setups: &self.setups, slews: &self.slews, committed: &self.committed }
        }
    }

    // Every grid point of a cell's states, numbered in grid order, as its session would list them
    fn session(setup: &CellSetup, slews: &[f64], loads: &[f64]) -> Prepared {
        let mut points = Vec::new();
        for (a, arc) in setup.arcs.iter().enumerate() {
            for state in 0..arc.states.len() {
                for (i, &slew) in slews.iter().enumerate() {
                    for (j, &load) in loads.iter().enumerate() {
                        points.push(PointSpec { kind: PointKind::Edges, id: points.len(), arc: a, state, slew, load, hold: 1e-9, step: 1e-12, entry: Some((i, j)) });
                    }
                }
            }
        }
        let search = LoadSearch { outputs: Vec::new(), fast_probe: Vec::new(), slow_probe: Vec::new(), fast_delay: Vec::new(), slow_delay: Vec::new() };
        let net = NetLoads { external: loads.to_vec(), index: loads.to_vec() };
        let loads = setup.cell.outputs.iter().map(|o| (o.name.clone(), NetLoads { external: net.external.clone(), index: net.index.clone() })).collect();
        Prepared { search, loads, own: BTreeMap::new(), points, times: SessionTimes { load: 7.0, points: 1.0 } }
    }

    fn jobs(tasks: Tasks<Work>) -> Vec<(Rank, CellJob)> {
        tasks
            .into_iter()
            .map(|(rank, work)| match work {
                Work::Job(job) => (rank, job),
                Work::Session => panic!("a session among a round's jobs"),
            })
            .collect()
    }

    #[test]
    fn the_job_limit_counts_every_state_of_the_live_cells() {
        let fixture = Fixture::new(&[("nand2_1", 4), ("buf_1", 2), ("clkinv_8", 16), ("a221oi_2", 20)], COMMITTED);
        let failures = vec![None, None, None, Some("no arcs".to_string())];
        let steps = CellSteps::new(fixture.inputs(), States::Cover, failures);

        // nand2_1: 2 states, 3 slews, 4 committed loads; clkinv_8: 1 state on the seed's 9 loads
        assert_eq!(steps.cells[0].full_points, 24);
        assert_eq!(steps.cells[2].full_points, 27);
        assert!(steps.cells[1].failure.as_ref().unwrap().contains("no committed index for output X"), "{:?}", steps.cells[1].failure);
        assert_eq!(steps.cells[3].failure.as_deref(), Some("no arcs"));
        assert_eq!(steps.full_points, 51);
        assert_eq!(steps.job_limit().unwrap(), 9);

        // one point more takes the limit up by one
        let fixture = Fixture::new(&[("nand2_1", 4), ("clkinv_8", 16), ("ebufn_4", 12)], COMMITTED);
        let steps = CellSteps::new(fixture.inputs(), States::Cover, vec![None, None, None]);
        // ebufn_4: A to Z in one state, enable in two on 9 loads, disable in two at one load, and the
        // disable's release points in two on 9 loads
        assert_eq!(steps.cells[2].full_points, 27 + 54 + 6 + 54);
        assert_eq!(steps.full_points, 24 + 27 + 141);
        assert_eq!(steps.job_limit().unwrap(), 32);
        assert_eq!(job_limit(24 + 27 + 141 + 1, 2).unwrap(), 33);

        // no live cell has no jobs to cut
        let steps = CellSteps::new(fixture.inputs(), States::Cover, vec![Some("a".into()), Some("b".into()), Some("c".into())]);
        assert!(steps.job_limit().is_err());
    }

    #[test]
    fn sessions_come_first_by_states_then_devices() {
        let fixture = Fixture::new(&[("nand2_1", 4), ("a221oi_2", 20), ("nand3_1", 6), ("buf_1", 2)], "corner = \"tt_025C_1v80\"\n");
        let mut steps = CellSteps::new(fixture.inputs(), States::Cover, vec![None, None, None, Some("no netlist".into())]);
        let mut ranks = Vec::new();
        for c in 0..3 {
            let tasks = steps.next(c).unwrap().unwrap();
            assert_eq!(tasks.len(), 1);
            assert!(matches!(tasks[0].1, Work::Session));
            ranks.push(tasks[0].0);
        }
        let states = |c: usize| fixture.setups[c].arcs.iter().map(|arc| arc.states.len()).sum::<usize>();
        assert_eq!(ranks, vec![Rank::Session(2, 4), Rank::Session(states(1), 20), Rank::Session(3, 6)]);
        assert!(states(1) > 3);

        // a cell that failed before its session takes no step
        assert!(steps.next(3).unwrap().is_none());
        assert_eq!(steps.cells[3].failure.as_deref(), Some("no netlist"));

        // a failed session ends the cell with its reason
        steps.finished(0, Done::Session(Err(anyhow::anyhow!("ngspice stopped")), 4.5)).unwrap();
        assert!(steps.next(0).unwrap().is_none());
        assert_eq!(steps.cells[0].failure.as_deref(), Some("ngspice stopped"));
        assert_eq!(steps.cells[0].session_end, Some(4.5));

        // a session whose points disagree with the count fails its cell
        let points = steps.cells[2].full_points;
        let mut short = session(&fixture.setups[2], &fixture.slews[2], &[1e-15; 9]);
        assert_eq!(short.points.len(), points);
        short.points.pop();
        steps.finished(2, Done::Session(Ok(short), 6.0)).unwrap();
        assert!(steps.next(2).unwrap().is_none());
        assert!(steps.cells[2].failure.as_ref().unwrap().contains(&format!("lists {} grid points, but the index and arcs give {}", points - 1, points)));
    }

    #[test]
    fn a_round_without_points_goes_straight_on_to_the_model() {
        let fixture = Fixture::new(&[("nand2_1", 4)], COMMITTED);
        let mut steps = CellSteps::new(fixture.inputs(), States::Cover, vec![None]);
        steps.next(0).unwrap().unwrap();
        let prepared = session(&fixture.setups[0], &fixture.slews[0], &[1e-15, 1e-14, 1e-13, 5e-13]);
        let points = prepared.points.clone();
        steps.finished(0, Done::Session(Ok(prepared), 1.0)).unwrap();

        // round one holds every point of nand2_1's single-state arcs, in jobs of at most 24 / 6 points
        let round = jobs(steps.next(0).unwrap().unwrap());
        assert_eq!(round.len(), 6);
        assert!(round.iter().all(|(_, job)| job.points.len() == 4 && job.job.dir.starts_with("runs/nand2_1")));
        let mut labels: Vec<&str> = round.iter().map(|(_, job)| job.label.as_str()).collect();
        labels.sort_unstable();
        assert_eq!(labels, ["round1_000", "round1_001", "round1_002", "round1_003", "round1_004", "round1_005"]);
        let costs: Vec<f64> = round.iter().map(|(rank, _)| if let Rank::Job(cost) = rank { *cost } else { f64::NAN }).collect();
        assert!(costs.windows(2).all(|w| w[0] >= w[1]), "largest job first: {costs:?}");

        for (_, job) in round {
            let measured = job.points.iter().map(|p| (p.id, Ok(Measure::Capacitance { rise: 1e-15, fall: 1e-15 }))).collect();
            steps.finished(0, Done::Job(measured, Some(2.0))).unwrap();
        }

        // rounds two and three find every point run, and the model then rejects the stand-in measures
        assert!(steps.next(0).unwrap().unwrap().is_empty());
        assert!(steps.next(0).unwrap().unwrap().is_empty());
        assert!(steps.next(0).unwrap().is_none());
        assert!(steps.cells[0].failure.as_ref().unwrap().contains("capacitance point stands among the grid points"), "{:?}", steps.cells[0].failure);
        assert_eq!(steps.cells[0].run.ran.len(), points.len());
        assert_eq!(steps.cells[0].run.labels.len(), points.len());
        assert_eq!(steps.job_times.len(), 6);
    }

    #[test]
    fn the_first_failed_point_in_point_order_is_the_reason() {
        let fixture = Fixture::new(&[("nand2_1", 4)], COMMITTED);
        for reverse in [false, true] {
            let mut steps = CellSteps::new(fixture.inputs(), States::Cover, vec![None]);
            steps.next(0).unwrap().unwrap();
            steps.finished(0, Done::Session(Ok(session(&fixture.setups[0], &fixture.slews[0], &[1e-15, 1e-14, 1e-13, 5e-13])), 1.0)).unwrap();
            let mut round = jobs(steps.next(0).unwrap().unwrap());
            round.sort_by_key(|(_, job)| job.points[0].id);
            if reverse {
                round.reverse();
            }
            for (_, job) in round {
                let measured = job
                    .points
                    .iter()
                    .map(|p| match p.id {
                        6 => (p.id, Err("no crossing at point 6".to_string())),
                        17 => (p.id, Err("not settled at point 17".to_string())),
                        _ => (p.id, Ok(Measure::Capacitance { rise: 1e-15, fall: 1e-15 })),
                    })
                    .collect();
                steps.finished(0, Done::Job(measured, None)).unwrap();
            }
            assert!(steps.next(0).unwrap().is_none());
            let reason = steps.cells[0].failure.clone().unwrap();
            assert!(reason.ends_with("no crossing at point 6") && reason.contains("at slew 0.1000 ns, load 0.10000 pF"), "{reason}");
        }

        // a point of the round that no job measured stops the run
        let mut steps = CellSteps::new(fixture.inputs(), States::Cover, vec![None]);
        steps.next(0).unwrap().unwrap();
        steps.finished(0, Done::Session(Ok(session(&fixture.setups[0], &fixture.slews[0], &[1e-15, 1e-14, 1e-13, 5e-13])), 1.0)).unwrap();
        let round = jobs(steps.next(0).unwrap().unwrap());
        let (_, first) = &round[0];
        steps.finished(0, Done::Job(first.points.iter().map(|p| (p.id, Ok(Measure::Capacitance { rise: 1e-15, fall: 1e-15 }))).collect(), None)).unwrap();
        let error = steps.next(0).err().expect("a point that no job measured must fail");
        assert!(format!("{error:#}").contains("not measured"), "{error:#}");
    }
}
