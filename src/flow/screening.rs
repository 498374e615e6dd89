// ---------------------------------------------------------------------------
// screening.rs  side-state cover of multi-state arcs
// ---------------------------------------------------------------------------

use crate::arcs::{Arc, TimingType};
use crate::config::Grid;
use crate::model::{Measure, PointSpec};
use anyhow::{bail, ensure, Context, Result};
use std::collections::BTreeMap;

/// Grid entries of the screening: the four corners of the table and its centre
pub fn screening_entries(slews: usize, loads: usize) -> Vec<(usize, usize)> {
    vec![(0, 0), (0, loads - 1), (slews - 1, 0), (slews - 1, loads - 1), (slews / 2, loads / 2)]
}

/// Grid entries of the confirmation pass: the centres of the table's four quadrants and the midpoints of
/// its four edges, less those that a small table shares with the screening or repeats
pub fn confirmation_entries(slews: usize, loads: usize) -> Vec<(usize, usize)> {
    let (ci, cj) = (slews / 2, loads / 2);
    let quarters = |centre: usize, n: usize| (centre / 2, (centre + n - 1) / 2);
    let ((i1, i2), (j1, j2)) = (quarters(ci, slews), quarters(cj, loads));
    let screening = screening_entries(slews, loads);
    let mut entries = Vec::new();
    for entry in [(i1, j1), (i1, j2), (i2, j1), (i2, j2), (0, cj), (slews - 1, cj), (ci, 0), (ci, loads - 1)] {
        if !screening.contains(&entry) && !entries.contains(&entry) {
            entries.push(entry);
        }
    }
    entries
}

/// A combinational arc with more than one side state is screened; every other arc runs all its states
pub fn screened_arc(arc: &Arc) -> bool {
    arc.states.len() > 1 && arc.timing_type == TimingType::Combinational
}

// ---------------------------------------------------------------------------
// Cover
// ---------------------------------------------------------------------------

/// How far the kept states' slowest delay and largest slew may lie below those over all states, as a
/// share of the value or a floor in seconds, whichever is larger
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CoverLimits {
    pub delay_share: f64,
    pub delay_floor: f64,
    pub slew_share: f64,
    pub slew_floor: f64,
}

impl CoverLimits {
    pub fn from_grid(grid: &Grid) -> Self {
        CoverLimits {
            delay_share: grid.cover_delay_share,
            delay_floor: grid.cover_delay_floor_ps * 1e-12,
            slew_share: grid.cover_slew_share,
            slew_floor: grid.cover_slew_floor_ps * 1e-12,
        }
    }

    fn delay_met(&self, kept: f64, all: f64) -> bool {
        all - kept <= (self.delay_share * all.abs()).max(self.delay_floor)
    }

    fn slew_met(&self, kept: f64, all: f64) -> bool {
        all - kept <= (self.slew_share * all.abs()).max(self.slew_floor)
    }
}

/// A side state's number and its (delay, slew) at each position
pub type StateFigures = (usize, Vec<(f64, f64)>);

// Slowest delay and largest slew of a set of states at each position
fn worst_of(states: &[StateFigures], set: &[usize], positions: usize) -> Vec<(f64, f64)> {
    let mut worst = vec![(f64::NEG_INFINITY, f64::NEG_INFINITY); positions];
    for &k in set {
        for (w, f) in worst.iter_mut().zip(&states[k].1) {
            *w = (w.0.max(f.0), w.1.max(f.1));
        }
    }
    worst
}

/// The states that cover every position, grown greedily from `kept`. A state's figures are its
/// (delay, slew) at each position, every state at the same positions. A position is closed when the
/// slowest delay and the largest slew of the chosen states both meet the limits against those of all
/// states. Each step adds the state that closes the most open positions, then the one that meets the
/// most open figures, then the lower state number. From no kept state, the first step so takes the
/// state that closes the most positions by itself. The states are returned by number.
pub fn cover(states: &[StateFigures], kept: &[usize], limits: &CoverLimits) -> Result<Vec<usize>> {
    let positions = states.first().map(|(_, f)| f.len()).context("no side state to cover")?;
    ensure!(positions > 0, "no position to cover");
    for (k, (state, figures)) in states.iter().enumerate() {
        ensure!(figures.len() == positions, "state {} has {} positions, the first state {}", state, figures.len(), positions);
        ensure!(figures.iter().all(|(d, s)| d.is_finite() && s.is_finite()), "state {} has a delay or slew that is not finite", state);
        ensure!(!states[..k].iter().any(|(other, _)| other == state), "state {} is given twice", state);
    }
    let mut chosen = Vec::new();
    for state in kept {
        chosen.push(states.iter().position(|(s, _)| s == state).with_context(|| format!("kept state {} has no figures", state))?);
    }

    let all = worst_of(states, &(0..states.len()).collect::<Vec<_>>(), positions);
    let met = |worst: &[(f64, f64)]| -> Vec<(bool, bool)> {
        worst.iter().zip(&all).map(|(w, a)| (limits.delay_met(w.0, a.0), limits.slew_met(w.1, a.1))).collect()
    };
    loop {
        let now = met(&worst_of(states, &chosen, positions));
        if now.iter().all(|(d, s)| *d && *s) {
            break;
        }

        // (positions closed, figures met) among the open ones, for each state not chosen
        let mut best: Option<(usize, usize, usize)> = None;
        for k in (0..states.len()).filter(|k| !chosen.contains(k)) {
            let mut with = chosen.clone();
            with.push(k);
            let after = met(&worst_of(states, &with, positions));
            let closed = now.iter().zip(&after).filter(|(n, a)| !(n.0 && n.1) && a.0 && a.1).count();
            let figures = now.iter().zip(&after).map(|(n, a)| usize::from(!n.0 && a.0) + usize::from(!n.1 && a.1)).sum();
            let better = match best {
                None => true,
                Some((b, c, f)) => (closed, figures) > (c, f) || ((closed, figures) == (c, f) && states[k].0 < states[b].0),
            };
            if better {
                best = Some((k, closed, figures));
            }
        }
        match best {
            Some((k, _, figures)) if figures > 0 => chosen.push(k),
            _ => bail!("no state meets an open position"),
        }
    }
    let mut numbers: Vec<usize> = chosen.iter().map(|&k| states[k].0).collect();
    numbers.sort_unstable();
    Ok(numbers)
}

/// Each state's (delay, slew) at the given entries of an arc, the rising output edge then the falling
/// one at each entry; a point that is missing or was not measured fails
pub fn arc_figures(points: &[PointSpec], arc: usize, states: &[usize], entries: &[(usize, usize)], measured: &BTreeMap<usize, Measure>) -> Result<Vec<StateFigures>> {
    let mut ids = BTreeMap::new();
    for p in points.iter().filter(|p| p.arc == arc) {
        if let Some(entry) = p.entry {
            ids.insert((p.state, entry), p.id);
        }
    }
    let mut out = Vec::new();
    for &state in states {
        let mut figures = Vec::new();
        for &(i, j) in entries {
            let id = ids.get(&(state, (i, j))).with_context(|| format!("state {} has no grid point at entry ({}, {})", state, i, j))?;
            let measure = measured.get(id).with_context(|| format!("state {} was not measured at entry ({}, {})", state, i, j))?;
            let (rise, fall) = measure.edges()?.by_output();
            figures.push((rise.delay, rise.slew));
            figures.push((fall.delay, fall.slew));
        }
        out.push((state, figures));
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::{EdgeMeasure, PointKind, PointMeasure};

    const PS: f64 = 1e-12;

    fn limits() -> CoverLimits {
        CoverLimits { delay_share: 0.005, delay_floor: 0.25 * PS, slew_share: 0.01, slew_floor: 0.5 * PS }
    }

    // One state's figures, each (delay, slew) in ps
    fn state(number: usize, figures: &[(f64, f64)]) -> StateFigures {
        (number, figures.iter().map(|(d, s)| (d * PS, s * PS)).collect())
    }

    #[test]
    fn cover_entries_of_a_nine_point_table() {
        assert_eq!(screening_entries(9, 9), vec![(0, 0), (0, 8), (8, 0), (8, 8), (4, 4)]);
        assert_eq!(screening_entries(9, 5), vec![(0, 0), (0, 4), (8, 0), (8, 4), (4, 2)]);
        assert_eq!(confirmation_entries(9, 9), vec![(2, 2), (2, 6), (6, 2), (6, 6), (0, 4), (8, 4), (4, 0), (4, 8)]);
        assert_eq!(confirmation_entries(13, 9), vec![(3, 2), (3, 6), (9, 2), (9, 6), (0, 4), (12, 4), (6, 0), (6, 8)]);
        // a table of two points an axis has no entry left to confirm on
        assert!(confirmation_entries(2, 2).is_empty());
    }

    #[test]
    fn a_state_needed_at_one_position_only_is_kept() {
        let a = state(0, &[(100.0, 50.0), (200.0, 80.0), (300.0, 90.0)]);
        let b = state(1, &[(110.0, 50.0), (150.0, 60.0), (250.0, 70.0)]);
        let c = state(2, &[(90.0, 40.0), (190.0, 70.0), (280.0, 85.0)]);
        assert_eq!(cover(&[a.clone(), b.clone(), c.clone()], &[], &limits()).unwrap(), vec![0, 1]);
        assert_eq!(cover(&[c, b, a], &[], &limits()).unwrap(), vec![0, 1]);
    }

    #[test]
    fn delay_limit_share_and_floor() {
        // 0.5% of 1000 ps is 5 ps, above the floor
        let slowest = state(0, &[(1000.0, 50.0)]);
        assert_eq!(cover(&[slowest.clone(), state(1, &[(995.1, 50.0)])], &[1], &limits()).unwrap(), vec![1]);
        assert_eq!(cover(&[slowest.clone(), state(1, &[(994.9, 50.0)])], &[1], &limits()).unwrap(), vec![0, 1]);
        // 0.5% of 20 ps is 0.1 ps, so the 0.25 ps floor holds
        let fast = state(0, &[(20.0, 50.0)]);
        assert_eq!(cover(&[fast.clone(), state(1, &[(19.76, 50.0)])], &[1], &limits()).unwrap(), vec![1]);
        assert_eq!(cover(&[fast.clone(), state(1, &[(19.74, 50.0)])], &[1], &limits()).unwrap(), vec![0, 1]);
    }

    #[test]
    fn a_state_exactly_on_the_delay_floor_is_kept_alone() {
        // The floor is set to the difference of the two delays, because 20 ps less 19.75 ps is not
        // exactly 0.25 ps in seconds and the comparison must stand at equality. 0.5% of 20 ps is 0.1 ps,
        // so the floor holds.
        let slowest = state(0, &[(20.0, 50.0)]);
        let short = state(1, &[(19.75, 50.0)]);
        let floor = slowest.1[0].0 - short.1[0].0;
        assert!((floor - 0.25 * PS).abs() < 1e-9 * PS && 0.005 * slowest.1[0].0 < floor);
        let on_floor = CoverLimits { delay_floor: floor, ..limits() };
        assert_eq!(cover(&[slowest, short], &[1], &on_floor).unwrap(), vec![1]);
    }

    #[test]
    fn slew_limit_share_and_floor() {
        // 1% of 400 ps is 4 ps, above the floor
        let largest = state(0, &[(100.0, 400.0)]);
        assert_eq!(cover(&[largest.clone(), state(1, &[(100.0, 396.1)])], &[1], &limits()).unwrap(), vec![1]);
        assert_eq!(cover(&[largest.clone(), state(1, &[(100.0, 395.9)])], &[1], &limits()).unwrap(), vec![0, 1]);
        // 1% of 20 ps is 0.2 ps, so the 0.5 ps floor holds
        let small = state(0, &[(100.0, 20.0)]);
        assert_eq!(cover(&[small.clone(), state(1, &[(100.0, 19.51)])], &[1], &limits()).unwrap(), vec![1]);
        assert_eq!(cover(&[small.clone(), state(1, &[(100.0, 19.49)])], &[1], &limits()).unwrap(), vec![0, 1]);
    }

    #[test]
    fn delay_and_slew_may_come_from_different_kept_states() {
        // state 0 is slowest and state 1 has the larger slew at the one position, so neither closes it
        // alone: the tie in figures met goes to state 0, and state 1 joins. A third state that meets
        // both figures by itself is kept alone.
        let a = state(0, &[(200.0, 50.0)]);
        let b = state(1, &[(150.0, 80.0)]);
        let c = state(2, &[(199.5, 79.8)]);
        assert_eq!(cover(&[a.clone(), b.clone()], &[], &limits()).unwrap(), vec![0, 1]);
        assert_eq!(cover(&[b.clone(), a.clone()], &[], &limits()).unwrap(), vec![0, 1]);
        assert_eq!(cover(&[a, b, c], &[], &limits()).unwrap(), vec![2]);
    }

    #[test]
    fn the_start_state_closes_the_most_positions_by_itself() {
        // state 1 is slowest at the first position, state 2 closes the other two by itself: the cover
        // starts from state 2 and then needs state 1
        let a = state(0, &[(90.0, 50.0), (90.0, 50.0), (90.0, 50.0)]);
        let b = state(1, &[(120.0, 50.0), (80.0, 50.0), (80.0, 50.0)]);
        let c = state(2, &[(100.0, 50.0), (100.0, 50.0), (100.0, 50.0)]);
        assert_eq!(cover(&[a.clone(), b.clone(), c.clone()], &[], &limits()).unwrap(), vec![1, 2]);
        assert_eq!(cover(&[c.clone(), b.clone(), a.clone()], &[], &limits()).unwrap(), vec![1, 2]);
    }

    #[test]
    fn ties_go_to_the_lower_state_number() {
        let a = state(3, &[(100.0, 50.0)]);
        let b = state(5, &[(100.0, 50.0)]);
        assert_eq!(cover(&[a.clone(), b.clone()], &[], &limits()).unwrap(), vec![3]);
        assert_eq!(cover(&[b, a], &[], &limits()).unwrap(), vec![3]);
    }

    #[test]
    fn a_state_slowest_at_an_interior_point_joins_in_the_confirmation() {
        // states 0 and 1 cover the screening positions; at the eight confirmation positions state 2 is
        // 3% slower than both at one of them and joins, and state 3 stays out
        let kept = [0, 1];
        let mut states = Vec::new();
        for (number, slower) in [(0, 0.0), (1, 0.0), (2, 0.03), (3, 0.001)] {
            let mut figures = vec![(300.0, 100.0); 16];
            if number == 1 {
                figures[0] = (310.0, 100.0);
            }
            figures[9] = (300.0 * (1.0 + slower), 100.0);
            states.push(state(number, &figures));
        }
        assert_eq!(cover(&states, &kept, &limits()).unwrap(), vec![0, 1, 2]);
        states.reverse();
        assert_eq!(cover(&states, &kept, &limits()).unwrap(), vec![0, 1, 2]);
    }

    #[test]
    fn garbled_figures_fail() {
        assert!(cover(&[], &[], &limits()).is_err());
        assert!(cover(&[state(0, &[])], &[], &limits()).is_err());
        assert!(cover(&[state(0, &[(1.0, 1.0), (2.0, 2.0)]), state(1, &[(1.0, 1.0)])], &[], &limits()).is_err());
        assert!(cover(&[state(0, &[(1.0, 1.0)]), state(1, &[(f64::NAN, 1.0)])], &[], &limits()).is_err());
        assert!(cover(&[state(0, &[(1.0, 1.0)]), state(1, &[(1.0, f64::INFINITY)])], &[], &limits()).is_err());
        assert!(cover(&[state(0, &[(1.0, 1.0)]), state(0, &[(2.0, 1.0)])], &[], &limits()).is_err());
        assert!(cover(&[state(0, &[(1.0, 1.0)])], &[7], &limits()).is_err());
    }

    #[test]
    fn figures_come_rise_then_fall_and_a_missing_point_fails() {
        let spec = |id: usize, state: usize, entry: (usize, usize)| PointSpec { kind: PointKind::Edges, id, arc: 0, state, slew: 0.0, load: 0.0, hold: 0.0, step: 0.0, entry: Some(entry) };
        let points = vec![spec(0, 0, (0, 0)), spec(1, 1, (0, 0)), spec(2, 1, (1, 1))];
        let negative = |delay: f64| Measure::Edges(PointMeasure { input_rise: EdgeMeasure::timing("fall", delay, 2.0), input_fall: EdgeMeasure::timing("rise", delay + 1.0, 3.0) });
        let mut measured: BTreeMap<usize, Measure> = [(0, negative(10.0)), (1, negative(20.0))].into_iter().collect();
        let figures = arc_figures(&points, 0, &[0, 1], &[(0, 0)], &measured).unwrap();
        assert_eq!(figures, vec![(0, vec![(11.0, 3.0), (10.0, 2.0)]), (1, vec![(21.0, 3.0), (20.0, 2.0)])]);

        // no grid point of state 0 at (1, 1), and state 1's point there not measured
        assert!(arc_figures(&points, 0, &[0], &[(1, 1)], &measured).is_err());
        assert!(arc_figures(&points, 0, &[1], &[(1, 1)], &measured).is_err());
        measured.insert(2, Measure::Capacitance { rise: 1.0, fall: 1.0 });
        assert!(arc_figures(&points, 0, &[1], &[(1, 1)], &measured).is_err());

        // a NaN measure passes through to the cover, which fails
        measured.insert(2, negative(f64::NAN));
        let figures = arc_figures(&points, 0, &[1], &[(1, 1)], &measured).unwrap();
        assert!(cover(&figures, &[], &limits()).is_err());
    }
}
