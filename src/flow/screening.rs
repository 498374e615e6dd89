// ---------------------------------------------------------------------------
// screening.rs  screening of side states
// ---------------------------------------------------------------------------

use super::{measured_or_fail, session_points, CellSetup, NetLoads, Settings};
use crate::arcs::TimingType;
use crate::config::{Corner, Grid};
use crate::kit::KitHeader;
use crate::model::{Measure, PointSpec};
use crate::session::Session;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;

/// Grid entries of the screening: the four corners of the table and its centre
pub fn screening_entries(slews: usize, loads: usize) -> Vec<(usize, usize)> {
    vec![(0, 0), (0, loads - 1), (slews - 1, 0), (slews - 1, loads - 1), (slews / 2, loads / 2)]
}

/// States that are slowest, or within `share` of the slowest, at any screening position; a state's
/// delays are given position by position, every state at the same positions
pub fn screened_states(delays: &[(usize, Vec<f64>)], share: f64) -> Result<Vec<usize>> {
    let positions = delays.first().map(|(_, d)| d.len()).context("no side state to screen")?;
    if positions == 0 {
        bail!("no screening position");
    }
    for (state, values) in delays {
        if values.len() != positions {
            bail!("state {} has {} screening delays, the first state {}", state, values.len(), positions);
        }
        if values.iter().any(|d| !d.is_finite()) {
            bail!("state {} has a delay that is not finite", state);
        }
    }
    let mut kept = Vec::new();
    for (state, values) in delays {
        let near = (0..positions).any(|k| {
            let slowest = delays.iter().map(|(_, d)| d[k]).fold(f64::NEG_INFINITY, f64::max);
            slowest - values[k] <= share * slowest.abs()
        });
        if near {
            kept.push(*state);
        }
    }
    Ok(kept)
}

/// Screening of combinational arcs with more than one side state, at the corners and centre of each
/// output's grid, in the cell's session: the screening points by id, and the side states that get the
/// full grid, for each arc
#[allow(clippy::too_many_arguments)]
pub(super) fn screen(
    session: &mut Session,
    settings: &Settings,
    corner: &Corner,
    header: &KitHeader,
    grid: &Grid,
    setup: &CellSetup,
    slews: &[f64],
    loads: &BTreeMap<String, NetLoads>,
    points: &[PointSpec],
) -> Result<(BTreeMap<usize, Measure>, Vec<Vec<usize>>)> {
    let screened_arc = |a: usize| setup.arcs[a].states.len() > 1 && setup.arcs[a].timing_type == TimingType::Combinational;
    let mut screen = Vec::new();
    for p in points.iter().filter(|p| screened_arc(p.arc)) {
        let net = &loads[&setup.arcs[p.arc].output];
        if p.entry.is_some_and(|e| screening_entries(slews.len(), net.index.len()).contains(&e)) {
            screen.push(p.clone());
        }
    }
    let mut screened = BTreeMap::new();
    if !screen.is_empty() {
        let measured = session_points(session, settings, corner, setup, header, grid, &screen)?;
        for (p, m) in screen.iter().zip(measured_or_fail(&screen, measured, setup, "screening")?) {
            screened.insert(p.id, m);
        }
    }
    let mut full = Vec::new();
    for (a, arc) in setup.arcs.iter().enumerate() {
        if !screened_arc(a) {
            full.push((0..arc.states.len()).collect());
            continue;
        }
        let mut delays = Vec::new();
        for s in 0..arc.states.len() {
            let mut values = Vec::new();
            for p in screen.iter().filter(|p| p.arc == a && p.state == s) {
                let (rise, fall) = screened[&p.id].edges()?.by_output();
                values.push(rise.delay);
                values.push(fall.delay);
            }
            delays.push((s, values));
        }
        let kept = screened_states(&delays, grid.screening_share).with_context(|| format!("screening of {}", arc.key()))?;
        eprintln!("{}: {} keeps {} of {} side states after screening", setup.cell.short_name(), arc.key(), kept.len(), arc.states.len());
        full.push(kept);
    }

    Ok((screened, full))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn screening_keeps_states_near_the_slowest_at_any_point() {
        // state 4 is slowest at the first point only, state 2 everywhere else
        let a = (2, vec![100.0, 200.0, 300.0]);
        let b = (4, vec![110.0, 150.0, 250.0]);
        let c = (6, vec![107.7, 195.0, 299.0]);
        assert_eq!(screened_states(&[a.clone(), b.clone(), c.clone()], 0.02).unwrap(), vec![2, 4, 6]);
        assert_eq!(screened_states(&[c.clone(), b.clone(), a.clone()], 0.02).unwrap(), vec![6, 4, 2]);

        // just inside and just past 2% of the slowest
        let slowest = (0, vec![100.0]);
        assert_eq!(screened_states(&[slowest.clone(), (1, vec![98.01])], 0.02).unwrap(), vec![0, 1]);
        assert_eq!(screened_states(&[slowest.clone(), (1, vec![97.99])], 0.02).unwrap(), vec![0]);
        assert_eq!(screened_states(&[(1, vec![97.99]), slowest.clone()], 0.02).unwrap(), vec![0]);

        // a negative slowest delay keeps its distance rule
        assert_eq!(screened_states(&[(0, vec![-10.0]), (1, vec![-10.3])], 0.02).unwrap(), vec![0]);

        assert!(screened_states(&[], 0.02).is_err());
        assert!(screened_states(&[(0, vec![])], 0.02).is_err());
        assert!(screened_states(&[(0, vec![1.0, 2.0]), (1, vec![1.0])], 0.02).is_err());
        assert!(screened_states(&[(0, vec![1.0]), (1, vec![f64::NAN])], 0.02).is_err());
    }

    #[test]
    fn screening_takes_the_corners_and_the_centre() {
        assert_eq!(screening_entries(9, 9), vec![(0, 0), (0, 8), (8, 0), (8, 8), (4, 4)]);
        assert_eq!(screening_entries(9, 5), vec![(0, 0), (0, 4), (8, 0), (8, 4), (4, 2)]);
    }
}
