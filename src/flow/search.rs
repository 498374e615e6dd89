// ---------------------------------------------------------------------------
// search.rs  max_capacitance search
// ---------------------------------------------------------------------------

use crate::arcs::TimingType;
use crate::config::{Config, Corner};
use crate::grid::{self, SlewLine};
use crate::kit::KitHeader;
use crate::session::Session;
use crate::model::{Measure, PointKind, PointMeasure, PointSpec};
use anyhow::{bail, Context, Result};
use super::*;

/// max_capacitance of one output and the arc, state and edge that set it
pub(super) struct OutputSearch {
    pub(super) name: String,
    pub(super) load: f64,
    pub(super) binding: String,
    pub(super) lines: Vec<(String, SlewLine)>,
    pub(super) done: bool,
}

pub(super) struct LoadSearch {
    pub(super) outputs: Vec<OutputSearch>,
    /// probe lines of output slew and of delay at the first and the last slew, kept to size each
    /// grid point's step and hold
    pub(super) fast_probe: Vec<(String, SlewLine)>,
    pub(super) slow_probe: Vec<(String, SlewLine)>,
    pub(super) fast_delay: Vec<(String, SlewLine)>,
    pub(super) slow_delay: Vec<(String, SlewLine)>,
}

impl LoadSearch {
    pub(super) fn output(&self, name: &str) -> Result<&OutputSearch> {
        self.outputs.iter().find(|o| o.name == name).with_context(|| format!("no max_capacitance for output {}", name))
    }
}

/// Seconds an ngspice session spent loading its deck and running its points

// Both edges of each measure, for the search's points
pub(super) fn both_edges(measures: Vec<Measure>) -> Result<Vec<PointMeasure>> {
    measures
        .into_iter()
        .map(|m| match m {
            Measure::Edges(edges) => Ok(edges),
            other => bail!("a search point gave {:?}", other),
        })
        .collect()
}

/// Probes and secant rounds of one cell's outputs, in its session
pub(super) fn search_loads(session: &mut Session, settings: &Settings, config: &Config, corner: &Corner, header: &KitHeader, setup: &CellSetup) -> Result<LoadSearch> {
    let grid = &config.grid;
    let target = header.default_max_transition * header.time_unit_seconds;
    let slow = grid.slew_last_ns * 1e-9;
    let fast = grid.slew_first_ns * 1e-9;
    let full = full_swing(header, slow);
    let mut next_id = SEARCH_IDS;
    let mut point = |arc: usize, state: usize, slew: f64, load: f64, hold: f64, step: f64| {
        next_id += 1;
        PointSpec { kind: PointKind::Edges, id: next_id - 1, arc, state, slew, load, hold, step, entry: None }
    };

    // Two probe loads at the slowest slew, held long enough for the weakest cell
    let probe_hold = full + grid.probe_hold_slews * target;
    let (l0, l1) = (grid.max_load_probes_pf[0] * 1e-12, grid.max_load_probes_pf[1] * 1e-12);
    // Three-state outputs are searched on their combinational arcs
    let states: Vec<(usize, usize)> = all_states(setup).into_iter().filter(|(a, _)| setup.arcs[*a].timing_type == TimingType::Combinational).collect();
    let mut slow_probes = Vec::new();
    for &(a, s) in &states {
        for load in [l0, l1] {
            slow_probes.push(point(a, s, slow, load, probe_hold, grid.slow_step_ps * 1e-12));
        }
    }
    let measured = session_points(session, settings, corner, setup, header, grid, &slow_probes)?;
    let slow_measured = both_edges(measured_or_fail(&slow_probes, measured, setup, "max_capacitance probe")?)?;

    // The same loads at the fastest slew, held for the slow probe's delay and slower edge at that load
    let full_fast = full_swing(header, fast);
    let mut fast_probes = Vec::new();
    for (k, p) in slow_probes.iter().enumerate() {
        let (rise, fall) = slow_measured[k].by_output();
        let (hold, _) = hold_and_step(full_fast, &[rise.slew, fall.slew], grid)?;
        let delay = rise.delay.max(fall.delay).max(0.0);
        fast_probes.push(point(p.arc, p.state, fast, p.load, hold + delay, grid.fast_step_ps * 1e-12));
    }
    let measured = session_points(session, settings, corner, setup, header, grid, &fast_probes)?;
    let fast_measured = both_edges(measured_or_fail(&fast_probes, measured, setup, "max_capacitance probe")?)?;

    let mut slow_lines = Vec::new();
    let mut fast_lines = Vec::new();
    let mut slow_delay = Vec::new();
    let mut fast_delay = Vec::new();
    for (k, &(a, s)) in states.iter().enumerate() {
        let sets = [
            (&mut slow_lines, &mut slow_delay, &slow_measured[2 * k..2 * k + 2]),
            (&mut fast_lines, &mut fast_delay, &fast_measured[2 * k..2 * k + 2]),
        ];
        for (slews, delays, pair) in sets {
            let (r0, f0) = pair[0].by_output();
            let (r1, f1) = pair[1].by_output();
            for (edge, m0, m1) in [("rise", r0, r1), ("fall", f0, f1)] {
                let key = edge_key(&setup.arcs[a], s, edge);
                slews.push((a, key.clone(), SlewLine { load_a: l0, slew_a: m0.slew, load_b: l1, slew_b: m1.slew }));
                delays.push((a, key, SlewLine { load_a: l0, slew_a: m0.delay, load_b: l1, slew_b: m1.delay }));
            }
        }
    }
    let mut outputs = Vec::new();
    for output in &setup.cell.outputs {
        let lines: Vec<(String, SlewLine)> =
            slow_lines.iter().filter(|(a, _, _)| setup.arcs[*a].output == output.name).map(|(_, k, l)| (k.clone(), *l)).collect();
        let (load, binding) = grid::binding_load(&lines, target).with_context(|| format!("max_capacitance of {}", output.name))?;
        outputs.push(OutputSearch { name: output.name.clone(), load, binding, lines, done: false });
    }
    let strip = |set: Vec<(usize, String, SlewLine)>| set.into_iter().map(|(_, k, l)| (k, l)).collect();
    let mut search = LoadSearch {
        outputs,
        fast_probe: strip(fast_lines),
        slow_probe: strip(slow_lines),
        fast_delay: strip(fast_delay),
        slow_delay: strip(slow_delay),
    };

    // Secant rounds at each output's candidate load, all outputs in one batch
    for round in 1..=grid.max_load_rounds {
        let mut points = Vec::new();
        for &(a, s) in &states {
            let output = search.output(&setup.arcs[a].output)?;
            if !output.done {
                points.push(point(a, s, slow, output.load, full + grid.search_hold_slews * target, grid.slow_step_ps * 1e-12));
            }
        }
        if points.is_empty() {
            break;
        }
        let measured = session_points(session, settings, corner, setup, header, grid, &points)?;
        let measured = both_edges(measured_or_fail(&points, measured, setup, &format!("max_capacitance round {}", round))?)?;
        for output in search.outputs.iter_mut().filter(|o| !o.done) {
            let mut slews = Vec::new();
            let mut lines = Vec::new();
            for (p, m) in points.iter().zip(&measured) {
                let arc = &setup.arcs[p.arc];
                if arc.output != output.name {
                    continue;
                }
                let (r, f) = m.by_output();
                slews.push(r.slew);
                slews.push(f.slew);
                for (edge, value) in [("rise", r.slew), ("fall", f.slew)] {
                    let key = edge_key(arc, p.state, edge);
                    let old = output.lines.iter().find(|(n, _)| *n == key).with_context(|| format!("no slew line for {}", key))?.1;
                    lines.push((key, old.update(output.load, value, target)));
                }
            }
            if grid::converged(&slews, target, grid.max_load_tolerance)? {
                output.done = true;
                eprintln!(
                    "{}: max_capacitance of {} {:.4} pF after {} rounds, set by {}",
                    setup.cell.short_name(),
                    output.name,
                    output.load * 1e12,
                    round,
                    output.binding
                );
                continue;
            }
            output.lines = lines;
            let (load, binding) = grid::binding_load(&output.lines, target).with_context(|| format!("max_capacitance of {}", output.name))?;
            output.load = load;
            output.binding = binding;
        }
    }
    if let Some(output) = search.outputs.iter().find(|o| !o.done) {
        bail!(
            "max_capacitance search of {} output {} did not reach {:.0} ps within {} rounds",
            setup.cell.short_name(),
            output.name,
            target * 1e12,
            grid.max_load_rounds
        );
    }
    Ok(search)
}
