// ---------------------------------------------------------------------------
// jobs.rs  job sizing, the pool and run time
// ---------------------------------------------------------------------------

use crate::config::{Config, Corner, Grid};
use crate::deck::{self, PointCommands};
use crate::kit::KitHeader;
use crate::session::Session;
use crate::spice::{self, Job, JobResult};
use crate::model::{Measure, PointSpec};
use anyhow::{bail, ensure, Context, Result};
use std::collections::BTreeMap;
use std::ops::Range;
use super::*;

/// Simulates points in an open session and measures each; a failed point keeps its reason
pub(super) fn session_points(
    session: &mut Session,
    settings: &Settings,
    corner: &Corner,
    setup: &CellSetup,
    header: &KitHeader,
    grid: &Grid,
    points: &[PointSpec],
) -> Result<Vec<std::result::Result<Measure, String>>> {
    let light = grid.load_first_pf * 1e-12;
    let mut commands = String::new();
    for point in deck_points(corner, setup, header, points, light)? {
        commands.push_str(&deck::render(&settings.root.join("decks"), "point.sp", &PointCommands { point: &point })?);
    }
    let ids: Vec<usize> = points.iter().map(|p| p.id).collect();
    let verdict = session.run(&commands, &ids)?;
    Ok(points
        .iter()
        .map(|p| match &verdict[&p.id] {
            Err(reason) => Err(reason.clone()),
            Ok(()) => measure_any(&session.dir, header, corner.vdd, &setup.arcs[p.arc], p, grid).map_err(|e| format!("{:#}", e)),
        })
        .collect())
}

/// One job's cell and seconds, which a reused job lacks
#[derive(Clone, Copy, Debug)]
pub(super) struct JobTime {
    pub(super) cell: usize,
    pub(super) seconds: Option<f64>,
}

/// Measures every point of a job that has run; a failed job or point keeps its reason
pub(super) fn measure_job(
    job: &Job,
    result: Result<JobResult>,
    points: &[PointSpec],
    setup: &CellSetup,
    header: &KitHeader,
    corner: &Corner,
    grid: &Grid,
) -> Vec<(usize, std::result::Result<Measure, String>)> {
    match result {
        Err(e) => points.iter().map(|p| (p.id, Err(format!("{}: {:#}", job.label, e)))).collect(),
        Ok(r) => points
            .iter()
            .map(|p| {
                let measured = match r.points.get(&p.id) {
                    None => Err(format!("{}: the log has no verdict for point {}", job.label, p.id)),
                    Some(Err(reason)) => Err(reason.clone()),
                    Some(Ok(())) => measure_any(&job.dir, header, corner.vdd, &setup.arcs[p.arc], p, grid).map_err(|e| format!("{:#}", e)),
                };
                (p.id, measured)
            })
            .collect(),
    }
}

/// Runs the jobs in their order and measures every point; a failed point keeps its reason
#[allow(clippy::type_complexity)]
pub(super) fn run_points(
    jobs: Vec<(usize, Job, Vec<PointSpec>)>,
    setups: &[CellSetup],
    header: &KitHeader,
    corner: &Corner,
    grid: &Grid,
    workers: usize,
) -> Result<(Vec<BTreeMap<usize, std::result::Result<Measure, String>>>, Vec<JobTime>)> {
    let plain: Vec<Job> = jobs.iter().map(|(_, j, _)| j.clone()).collect();
    let results = spice::run_all(&plain, workers)?;
    let mut out: Vec<BTreeMap<usize, std::result::Result<Measure, String>>> = setups.iter().map(|_| BTreeMap::new()).collect();
    let mut times = Vec::new();
    for ((cell_index, job, points), result) in jobs.into_iter().zip(results) {
        times.push(JobTime { cell: cell_index, seconds: result.as_ref().ok().filter(|r| !r.cached).map(|r| r.seconds) });
        out[cell_index].extend(measure_job(&job, result, &points, &setups[cell_index], header, corner, grid));
    }
    Ok((out, times))
}

#[derive(Clone, Copy, Debug)]
pub(super) struct SessionTimes {
    pub(super) load: f64,
    pub(super) points: f64,
}

pub(super) fn measured_or_fail(points: &[PointSpec], measured: Vec<std::result::Result<Measure, String>>, setup: &CellSetup, what: &str) -> Result<Vec<Measure>> {
    points
        .iter()
        .zip(measured)
        .map(|(p, m)| {
            let arc = &setup.arcs[p.arc];
            m.map_err(|e| anyhow::anyhow!("{} of {} state {}: {}", what, arc.key(), arc.states[p.state].label(), e))
        })
        .collect()
}

/// Transistors and subcircuit instances of a netlist, the weight of a point's time step
pub fn device_count(netlist: &str) -> Result<usize> {
    let count = netlist
        .lines()
        .filter(|line| matches!(line.trim_start().chars().next(), Some('x' | 'X' | 'm' | 'M')))
        .count();
    if count == 0 {
        bail!("netlist holds no transistor or subcircuit instance");
    }
    Ok(count)
}

/// Most points a job may hold: a third of each worker's share of the round's points, rounded up
pub fn job_limit(points: usize, workers: usize) -> Result<usize> {
    ensure!(workers > 0, "no worker to run jobs on");
    ensure!(points > 0, "a round without points has no jobs to cut");
    Ok(points.div_ceil(3 * workers))
}

/// Cuts a run of points into the fewest consecutive jobs of at most `limit` points, whose sizes differ by
/// one at most
pub fn cut_points(points: usize, limit: usize) -> Result<Vec<Range<usize>>> {
    ensure!(points > 0 && limit > 0, "cannot cut {} points into jobs of at most {}", points, limit);
    let jobs = points.div_ceil(limit);
    let (size, longer) = (points / jobs, points % jobs);
    let mut pieces = Vec::new();
    let mut begin = 0;
    for k in 0..jobs {
        let end = begin + size + usize::from(k < longer);
        pieces.push(begin..end);
        begin = end;
    }
    Ok(pieces)
}

/// The order in which jobs start: the largest estimated cost first, equal costs in the order given
pub fn largest_first(costs: &[f64]) -> Result<Vec<usize>> {
    ensure!(costs.iter().all(|c| c.is_finite() && *c >= 0.0), "job costs must be finite and not negative, got {:?}", costs);
    let mut order: Vec<usize> = (0..costs.len()).collect();
    order.sort_by(|&a, &b| costs[b].total_cmp(&costs[a]));
    Ok(order)
}

// Estimated cost of a point: devices times time steps
fn point_cost(devices: f64, header: &KitHeader, point: &PointSpec) -> f64 {
    devices * simulated_time(header, point) / point.step
}

/// One cell's share of a run: its points in pool jobs, their ngspice time and their transients
#[derive(Clone, Debug)]
pub struct CellTimes {
    pub name: String,
    pub points: usize,
    pub jobs: usize,
    /// ngspice seconds a point, less one model load a job, and with the loads; none when a job was reused
    pub seconds: Option<f64>,
    pub with_loads: Option<f64>,
    /// means over the points of the stop time, the maximum step and the steps that these allow
    pub stop: f64,
    pub step: f64,
    pub steps: f64,
    pub devices: usize,
}

impl CellTimes {
    pub fn line(&self) -> String {
        let seconds = match (self.seconds, self.with_loads) {
            (Some(s), Some(w)) => format!("{:.3} s a point ({:.3} s with model loads)", s, w),
            _ => "untimed (a job was reused)".to_string(),
        };
        format!(
            "{:<10} {:>5} points in {:>3} jobs, {}; transient {:.2} ns, maximum step {:.2} ps, {:.0} steps a point; {} devices",
            self.name, self.points, self.jobs, seconds, self.stop * 1e9, self.step * 1e12, self.steps, self.devices
        )
    }
}

/// Where a run's time went, from its sessions and jobs
#[derive(Clone, Debug)]
pub struct RunTimes {
    pub workers: usize,
    pub wall: f64,
    /// seconds from the start to the first and the last session end
    pub sessions: Option<(f64, f64)>,
    /// false when a job was reused, so the run's figures below are incomplete
    pub timed: bool,
    pub processes: usize,
    pub process_seconds: f64,
    pub load_seconds: f64,
    pub point_seconds: f64,
    pub largest_load: f64,
    pub cells: Vec<CellTimes>,
}

impl RunTimes {
    /// Points' own time shared by the workers, plus one model load
    pub fn floor(&self) -> f64 {
        self.point_seconds / self.workers as f64 + self.largest_load
    }

    pub fn summary(&self) -> String {
        if !self.timed {
            return "some jobs were reused from an earlier run, so this run is not timed".to_string();
        }
        let sessions = match self.sessions {
            Some((first, last)) => format!("sessions ended {:.1} s to {:.1} s", first, last),
            None => "no session ended".to_string(),
        };
        format!(
            "wall {:.1} s ({}) on {} workers; {} ngspice processes took {:.1} s, of which model loads {:.1} s ({:.0}%); floor {:.1} s, wall/floor {:.2}",
            self.wall,
            sessions,
            self.workers,
            self.processes,
            self.process_seconds,
            self.load_seconds,
            100.0 * self.load_seconds / self.process_seconds,
            self.floor(),
            self.wall / self.floor()
        )
    }

    /// The summary, then one line a cell
    pub fn report(&self) -> String {
        let mut text = self.summary();
        text.push('\n');
        for cell in &self.cells {
            text.push_str(&cell.line());
            text.push('\n');
        }
        text
    }
}

// A job's model load is taken as its cell's session load
pub(super) fn run_times(
    workers: usize,
    wall: f64,
    ends: Option<(f64, f64)>,
    sessions: &[Option<SessionTimes>],
    jobs: &[JobTime],
    cells: Vec<CellTimes>,
) -> RunTimes {
    let mut times = RunTimes { workers, wall, sessions: ends, timed: true, processes: 0, process_seconds: 0.0, load_seconds: 0.0, point_seconds: 0.0, largest_load: 0.0, cells };
    for session in sessions.iter().flatten() {
        times.processes += 1;
        times.process_seconds += session.load + session.points;
        times.load_seconds += session.load;
        times.largest_load = times.largest_load.max(session.load);
    }
    for job in jobs {
        match (job.seconds, sessions[job.cell]) {
            (Some(seconds), Some(session)) => {
                times.processes += 1;
                times.process_seconds += seconds;
                times.load_seconds += session.load;
            }
            _ => times.timed = false,
        }
    }
    times.point_seconds = times.process_seconds - times.load_seconds;
    times.timed &= times.processes > 0;
    times
}

/// Each cell's points in pool jobs with their times and transients
pub(super) fn cell_times(setups: &[CellSetup], header: &KitHeader, sessions: &[Option<SessionTimes>], ran: &[Vec<PointSpec>], jobs: &[JobTime]) -> Vec<CellTimes> {
    let mut out = Vec::new();
    for (c, setup) in setups.iter().enumerate() {
        let points = &ran[c];
        if points.is_empty() {
            continue;
        }
        let own: Vec<&JobTime> = jobs.iter().filter(|j| j.cell == c).collect();
        let load = sessions[c].map(|s| s.load);
        let total = own.iter().map(|j| j.seconds).sum::<Option<f64>>();
        let seconds = match (total, load) {
            (Some(total), Some(load)) => Some((total - own.len() as f64 * load) / points.len() as f64),
            _ => None,
        };
        let mean = |value: &dyn Fn(&PointSpec) -> f64| points.iter().map(value).sum::<f64>() / points.len() as f64;
        out.push(CellTimes {
            name: setup.cell.short_name().to_string(),
            points: points.len(),
            jobs: own.len(),
            seconds,
            with_loads: total.map(|t| t / points.len() as f64),
            stop: mean(&|p| stop_time(header, p)),
            step: mean(&|p| p.step),
            steps: mean(&|p| simulated_time(header, p) / p.step),
            devices: device_count(&setup.netlist).unwrap_or(0),
        });
    }
    out
}

/// One pool job of one cell: its folder label, its deck and points, and its estimated cost
pub(super) struct CellJob {
    pub(super) label: String,
    pub(super) job: Job,
    pub(super) points: Vec<PointSpec>,
    pub(super) cost: f64,
}

/// A cell's points cut into jobs of at most `limit` points, labelled `PREFIX_NNN` in point order
#[allow(clippy::too_many_arguments)]
pub(super) fn cell_jobs(
    settings: &Settings,
    config: &Config,
    corner: &Corner,
    header: &KitHeader,
    setup: &CellSetup,
    points: &[PointSpec],
    prefix: &str,
    limit: usize,
) -> Result<Vec<CellJob>> {
    if points.is_empty() {
        return Ok(Vec::new());
    }
    let light = config.grid.load_first_pf * 1e-12;
    let devices = device_count(&setup.netlist).with_context(|| format!("netlist of {}", setup.cell.name))? as f64;
    let mut jobs = Vec::new();
    for (k, range) in cut_points(points.len(), limit)?.into_iter().enumerate() {
        let label = format!("{}_{:03}", prefix, k);
        let chunk = &points[range];
        jobs.push(CellJob {
            job: render_job(settings, corner, config, setup, header, &label, chunk, light)?,
            label,
            points: chunk.to_vec(),
            cost: chunk.iter().map(|p| point_cost(devices, header, p)).sum(),
        });
    }
    Ok(jobs)
}

/// Jobs of each cell's points, at most a third of a worker's share of the points each, labelled from
/// `prefix` and sorted to start the largest estimated cost first
#[allow(clippy::type_complexity)]
pub(super) fn sized_jobs(
    settings: &Settings,
    config: &Config,
    corner: &Corner,
    header: &KitHeader,
    setups: &[CellSetup],
    points: &[Vec<PointSpec>],
    prefix: &str,
) -> Result<(Vec<(usize, Job, Vec<PointSpec>)>, Vec<BTreeMap<usize, String>>)> {
    let mut labels: Vec<BTreeMap<usize, String>> = setups.iter().map(|_| BTreeMap::new()).collect();
    let total: usize = points.iter().map(Vec::len).sum();
    if total == 0 {
        return Ok((Vec::new(), labels));
    }
    let limit = job_limit(total, settings.workers)?;
    let mut jobs = Vec::new();
    let mut costs = Vec::new();
    for (c, (setup, cell_points)) in setups.iter().zip(points).enumerate() {
        for cut in cell_jobs(settings, config, corner, header, setup, cell_points, prefix, limit)? {
            labels[c].extend(cut.points.iter().map(|p| (p.id, cut.label.clone())));
            costs.push(cut.cost);
            jobs.push(Some((c, cut.job, cut.points)));
        }
    }
    let sorted = largest_first(&costs)?.into_iter().map(|k| jobs[k].take().context("a job was sorted twice")).collect::<Result<Vec<_>>>()?;
    Ok((sorted, labels))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_job_holds_a_third_of_a_workers_points() {
        assert_eq!(job_limit(1890, 8).unwrap(), 79);
        assert_eq!(job_limit(24, 8).unwrap(), 1);
        assert_eq!(job_limit(25, 8).unwrap(), 2);
        assert_eq!(job_limit(1, 8).unwrap(), 1);
        assert!(job_limit(0, 8).is_err());
        assert!(job_limit(10, 0).is_err());
    }

    #[test]
    fn nand2_1_on_two_workers_runs_six_jobs_of_four_points() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let config = Config::load(&root).unwrap();
        let corner = config.corner("tt_025C_1v80").unwrap();
        let header = crate::kit::read_header(&root.join("tests/cases/kit/header.lib")).unwrap();
        let cell = config.cells.cell("nand2_1").unwrap().clone();
        let arcs = crate::arcs::enumerate(&cell).unwrap();
        let netlist = "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n".repeat(4);
        let setup = CellSetup { cell, arcs, netlist, ports: Vec::new(), dir: PathBuf::from("runs/nand2_1") };
        let settings = Settings { root, pdk_root: PathBuf::from("pdk"), corner: corner.name.clone(), cells: Vec::new(), workers: 2, extraction: Extraction::C };

        // both arcs in their one side state on 3 slews and 4 loads
        let mut points = Vec::new();
        for (a, arc) in setup.arcs.iter().enumerate() {
            for state in 0..arc.states.len() {
                for slew in [1e-11, 1e-10, 1e-9] {
                    for load in [1e-15, 1e-14, 1e-13, 5e-13] {
                        points.push(PointSpec { kind: crate::model::PointKind::Edges, id: points.len(), arc: a, state, slew, load, hold: 1e-9, step: 1e-12, entry: None });
                    }
                }
            }
        }
        assert_eq!(points.len(), 24);

        // a third of each worker's 12 points
        let (jobs, labels) = sized_jobs(&settings, &config, corner, &header, std::slice::from_ref(&setup), &[points], "grid").unwrap();
        assert_eq!(jobs.iter().map(|(_, _, p)| p.len()).collect::<Vec<_>>(), vec![4; 6]);
        assert_eq!(labels[0].len(), 24);
        assert_eq!(labels[0].values().collect::<std::collections::BTreeSet<_>>().len(), 6);
    }

    #[test]
    fn no_job_passes_the_limit() {
        for (points, limit) in [(1060, 79), (79, 79), (80, 79), (1, 5), (17, 4), (12, 4)] {
            let pieces = cut_points(points, limit).unwrap();
            assert_eq!(pieces.len(), points.div_ceil(limit));
            assert!(pieces.iter().all(|r| !r.is_empty() && r.len() <= limit), "{points} points at {limit}: {pieces:?}");
            assert_eq!(pieces.first().unwrap().start, 0);
            assert_eq!(pieces.last().unwrap().end, points);
            assert!(pieces.windows(2).all(|w| w[0].end == w[1].start));
        }
        assert_eq!(cut_points(80, 79).unwrap(), vec![0..40, 40..80]);
        assert_eq!(cut_points(17, 4).unwrap(), vec![0..4, 4..8, 8..11, 11..14, 14..17]);
        assert!(cut_points(0, 4).is_err());
        assert!(cut_points(4, 0).is_err());
    }

    #[test]
    fn the_largest_job_starts_first() {
        assert_eq!(largest_first(&[1.0, 5.0, 3.0]).unwrap(), vec![1, 2, 0]);
        assert_eq!(largest_first(&[3.0, 5.0, 1.0]).unwrap(), vec![1, 0, 2]);
        // equal costs keep their order
        assert_eq!(largest_first(&[2.0, 7.0, 2.0]).unwrap(), vec![1, 0, 2]);
        assert!(largest_first(&[]).unwrap().is_empty());
        assert!(largest_first(&[1.0, f64::NAN]).is_err());
        assert!(largest_first(&[1.0, -1.0]).is_err());
    }

    #[test]
    fn cell_lines_name_an_untimed_cell() {
        let mut cell = CellTimes { name: "fa_2".into(), points: 1881, jobs: 24, seconds: Some(1.15), with_loads: Some(1.25), stop: 12e-9, step: 2e-12, steps: 6000.0, devices: 28 };
        let line = cell.line();
        assert!(line.contains("1881 points") && line.contains("1.150 s a point (1.250 s with") && line.contains("12.00 ns") && line.contains("28 devices"), "{line}");
        cell.with_loads = None;
        assert!(cell.line().contains("untimed"));
    }

    #[test]
    fn the_summary_gives_the_first_and_last_session_end() {
        let sessions = [Some(SessionTimes { load: 7.0, points: 3.0 }), None, Some(SessionTimes { load: 6.0, points: 150.0 })];
        let jobs = [JobTime { cell: 0, seconds: Some(20.0) }, JobTime { cell: 2, seconds: Some(50.0) }];
        let times = run_times(2, 200.0, Some((10.0, 156.0)), &sessions, &jobs, Vec::new());
        assert_eq!((times.processes, times.process_seconds, times.load_seconds, times.largest_load), (4, 236.0, 26.0, 7.0));
        assert!((times.floor() - (210.0 / 2.0 + 7.0)).abs() < 1e-12);
        let summary = times.summary();
        assert!(summary.starts_with("wall 200.0 s (sessions ended 10.0 s to 156.0 s) on 2 workers; 4 ngspice processes"), "{summary}");
        assert!(run_times(2, 200.0, None, &sessions, &jobs, Vec::new()).summary().contains("(no session ended)"));

        // a reused job, or one of a cell without a session, leaves the run untimed
        let reused = [JobTime { cell: 0, seconds: None }];
        assert!(!run_times(2, 200.0, Some((10.0, 156.0)), &sessions, &reused, Vec::new()).timed);
        let orphan = [JobTime { cell: 1, seconds: Some(5.0) }];
        assert!(run_times(2, 200.0, Some((10.0, 156.0)), &sessions, &orphan, Vec::new()).summary().contains("not timed"));
    }

    #[test]
    fn devices_are_counted_from_instance_lines() {
        let netlist = ".subckt inv A Y VPWR VGND\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nx1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\nC0 Y VGND 1f\n.ends\n";
        assert_eq!(device_count(netlist).unwrap(), 2);
        assert!(device_count(".subckt empty A\nC0 A 0 1f\n.ends\n").is_err());
    }
}
