// ---------------------------------------------------------------------------
// jobs.rs  job sizing, the pool and run time
// ---------------------------------------------------------------------------

use crate::config::{Config, Corner, Grid};
use crate::deck::{self, PointCommands};
use crate::kit::KitHeader;
use crate::session::Session;
use crate::spice::{self, Job};
use crate::model::{Measure, PointSpec};
use anyhow::{bail, Context, Result};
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

/// Runs the jobs and measures every point; a failed point keeps its reason
#[allow(clippy::type_complexity)]
pub(super) fn run_points(
    jobs: Vec<(usize, Job, Vec<PointSpec>)>,
    setups: &[CellSetup],
    header: &KitHeader,
    corner: &Corner,
    grid: &Grid,
    workers: usize,
) -> Result<(Vec<BTreeMap<usize, std::result::Result<Measure, String>>>, Vec<(usize, Option<f64>)>)> {
    let plain: Vec<Job> = jobs.iter().map(|(_, j, _)| j.clone()).collect();
    let results = spice::run_all(&plain, workers)?;
    let mut out: Vec<BTreeMap<usize, std::result::Result<Measure, String>>> = setups.iter().map(|_| BTreeMap::new()).collect();
    let mut times = Vec::new();
    for ((cell_index, job, points), result) in jobs.into_iter().zip(results) {
        let setup = &setups[cell_index];
        times.push((cell_index, result.as_ref().ok().filter(|r| !r.cached).map(|r| r.seconds)));
        match result {
            Err(e) => {
                for p in &points {
                    out[cell_index].insert(p.id, Err(format!("{}: {:#}", job.label, e)));
                }
            }
            Ok(r) => {
                for p in &points {
                    let measured = match &r.points[&p.id] {
                        Err(reason) => Err(reason.clone()),
                        Ok(()) => measure_any(&job.dir, header, corner.vdd, &setup.arcs[p.arc], p, grid).map_err(|e| format!("{:#}", e)),
                    };
                    out[cell_index].insert(p.id, measured);
                }
            }
        }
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

/// Jobs a cell: the workers shared out by each cell's cost, at least one for a cell with points
pub fn job_counts(totals: &[f64], workers: usize) -> Result<Vec<usize>> {
    if workers == 0 {
        bail!("no worker to run jobs on");
    }
    if totals.iter().any(|t| !(t.is_finite() && *t >= 0.0)) {
        bail!("point costs must be finite and not negative, got {:?}", totals);
    }
    let sum: f64 = totals.iter().sum();
    Ok(totals
        .iter()
        .map(|t| if *t > 0.0 { ((workers as f64 * t / sum).round() as usize).max(1) } else { 0 })
        .collect())
}

/// Cuts a run of points into `parts` consecutive pieces of near-equal cost, none empty
pub fn split_by_cost(costs: &[f64], parts: usize) -> Result<Vec<Range<usize>>> {
    if parts == 0 || costs.is_empty() {
        bail!("cannot cut {} points into {} jobs", costs.len(), parts);
    }
    let parts = parts.min(costs.len());
    let total: f64 = costs.iter().sum();
    let mut pieces = Vec::new();
    let mut begin = 0;
    let mut sum = 0.0;
    for (k, cost) in costs.iter().enumerate() {
        sum += cost;
        let left = costs.len() - k - 1;
        let pieces_left = parts - pieces.len() - 1;
        let boundary = total * (pieces.len() + 1) as f64 / parts as f64;
        if pieces_left > 0 && (sum >= boundary || left == pieces_left) {
            pieces.push(begin..k + 1);
            begin = k + 1;
        }
    }
    pieces.push(begin..costs.len());
    Ok(pieces)
}

/// Where a run's time went, from its sessions and jobs
#[derive(Clone, Debug)]
pub struct RunTimes {
    pub workers: usize,
    pub wall: f64,
    pub search_wall: f64,
    pub processes: usize,
    pub process_seconds: f64,
    pub load_seconds: f64,
    pub point_seconds: f64,
    pub largest_load: f64,
}

impl RunTimes {
    /// Points' own time shared by the workers, plus one model load
    pub fn floor(&self) -> f64 {
        self.point_seconds / self.workers as f64 + self.largest_load
    }

    pub fn summary(&self) -> String {
        format!(
            "wall {:.1} s (sessions {:.1} s) on {} workers; {} ngspice processes took {:.1} s, of which model loads {:.1} s ({:.0}%); floor {:.1} s, wall/floor {:.2}",
            self.wall,
            self.search_wall,
            self.workers,
            self.processes,
            self.process_seconds,
            self.load_seconds,
            100.0 * self.load_seconds / self.process_seconds,
            self.floor(),
            self.wall / self.floor()
        )
    }
}

// A job's model load is taken as its cell's session load; a reused job leaves the run untimed
pub(super) fn run_times(workers: usize, wall: f64, search_wall: f64, prepared: &[Option<Prepared>], jobs: &[(usize, Option<f64>)]) -> Option<RunTimes> {
    let mut times = RunTimes { workers, wall, search_wall, processes: 0, process_seconds: 0.0, load_seconds: 0.0, point_seconds: 0.0, largest_load: 0.0 };
    for session in prepared.iter().flatten().map(|p| &p.times) {
        times.processes += 1;
        times.process_seconds += session.load + session.points;
        times.load_seconds += session.load;
        times.largest_load = times.largest_load.max(session.load);
    }
    for (cell, seconds) in jobs {
        let load = prepared[*cell].as_ref()?.times.load;
        times.processes += 1;
        times.process_seconds += (*seconds)?;
        times.load_seconds += load;
    }
    times.point_seconds = times.process_seconds - times.load_seconds;
    (times.processes > 0).then_some(times)
}

// Jobs for each cell's points, sized by the pool and each cell's share of the cost, labelled from `prefix`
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
    let light = config.grid.load_first_pf * 1e-12;
    let mut costs: Vec<Vec<f64>> = Vec::new();
    for (setup, cell_points) in setups.iter().zip(points) {
        if cell_points.is_empty() {
            costs.push(Vec::new());
            continue;
        }
        let devices = device_count(&setup.netlist).with_context(|| format!("netlist of {}", setup.cell.name))? as f64;
        costs.push(cell_points.iter().map(|p| devices * simulated_time(header, p) / p.step).collect());
    }
    let totals: Vec<f64> = costs.iter().map(|c| c.iter().sum()).collect();
    let counts = job_counts(&totals, settings.workers)?;
    let mut jobs = Vec::new();
    let mut labels: Vec<BTreeMap<usize, String>> = setups.iter().map(|_| BTreeMap::new()).collect();
    for (c, setup) in setups.iter().enumerate() {
        if counts[c] == 0 {
            continue;
        }
        for (k, range) in split_by_cost(&costs[c], counts[c])?.into_iter().enumerate() {
            let label = format!("{}_{:03}", prefix, k);
            let chunk = &points[c][range];
            labels[c].extend(chunk.iter().map(|p| (p.id, label.clone())));
            jobs.push((c, render_job(settings, corner, config, setup, header, &label, chunk, light)?, chunk.to_vec()));
        }
    }
    Ok((jobs, labels))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn jobs_follow_each_cells_share_of_the_cost() {
        assert_eq!(job_counts(&[30.0, 10.0], 8).unwrap(), vec![6, 2]);
        assert_eq!(job_counts(&[10.0, 30.0], 8).unwrap(), vec![2, 6]);
        // a cheap cell still gets a job, and a cell without points none
        assert_eq!(job_counts(&[1000.0, 1.0, 0.0], 2).unwrap(), vec![2, 1, 0]);
        assert!(job_counts(&[1.0], 0).is_err());
        assert!(job_counts(&[1.0, f64::NAN], 2).is_err());
        assert!(job_counts(&[1.0, -1.0], 2).is_err());
    }

    #[test]
    fn points_are_cut_into_pieces_of_near_equal_cost() {
        let costs = [1.0, 1.0, 1.0, 1.0, 4.0, 4.0];
        assert_eq!(split_by_cost(&costs, 3).unwrap(), vec![0..4, 4..5, 5..6]);
        let reversed: Vec<f64> = costs.iter().rev().cloned().collect();
        assert_eq!(split_by_cost(&reversed, 3).unwrap(), vec![0..1, 1..2, 2..6]);
        // more pieces than points gives one point a piece, and one piece keeps them all
        assert_eq!(split_by_cost(&[5.0, 1.0], 4).unwrap(), vec![0..1, 1..2]);
        assert_eq!(split_by_cost(&costs, 1).unwrap(), vec![0..6]);
        // a heavy first point leaves a point for every later piece
        assert_eq!(split_by_cost(&[100.0, 1.0, 1.0], 3).unwrap(), vec![0..1, 1..2, 2..3]);
        assert!(split_by_cost(&costs, 0).is_err());
        assert!(split_by_cost(&[], 2).is_err());
    }

    #[test]
    fn devices_are_counted_from_instance_lines() {
        let netlist = ".subckt inv A Y VPWR VGND\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nx1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\nC0 Y VGND 1f\n.ends\n";
        assert_eq!(device_count(netlist).unwrap(), 2);
        assert!(device_count(".subckt empty A\nC0 A 0 1f\n.ends\n").is_err());
    }
}
