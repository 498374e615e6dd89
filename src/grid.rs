// ---------------------------------------------------------------------------
// grid.rs  table indices and the max_capacitance search
// ---------------------------------------------------------------------------

use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

/// `points` values from `first` to `last`, equal ratios apart
pub fn geometric(first: f64, last: f64, points: usize) -> Result<Vec<f64>> {
    if !(first > 0.0 && last > first && points >= 2) {
        bail!("geometric index needs 0 < first < last and two points or more, got {} {} {}", first, last, points);
    }
    let ratio = (last / first).powf(1.0 / (points - 1) as f64);
    let mut index: Vec<f64> = (0..points).map(|k| first * ratio.powi(k as i32)).collect();
    index[points - 1] = last;
    Ok(index)
}

/// A three-state output's load index: geometric on the external load, each point raised by the
/// output's own capacitance (driver off), so that the deck's external load never falls below `first`
pub struct NetIndex {
    pub external: Vec<f64>,
    pub index: Vec<f64>,
}

pub fn three_state_index(first: f64, last_external: f64, points: usize, pin_capacitance: f64) -> Result<NetIndex> {
    if !(pin_capacitance.is_finite() && pin_capacitance > 0.0) {
        bail!("three-state output capacitance must be positive, got {:e} F", pin_capacitance);
    }
    let external = geometric(first, last_external, points)?;
    let index = external.iter().map(|load| load + pin_capacitance).collect();
    Ok(NetIndex { external, index })
}

/// Output slew against load at one input slew, as the straight line through two measured points
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct SlewLine {
    pub load_a: f64,
    pub slew_a: f64,
    pub load_b: f64,
    pub slew_b: f64,
}

impl SlewLine {
    pub fn slope(&self) -> f64 {
        (self.slew_b - self.slew_a) / (self.load_b - self.load_a)
    }

    pub fn at(&self, load: f64) -> f64 {
        self.slew_a + self.slope() * (load - self.load_a)
    }

    /// Load at which the line reaches `slew`; fails when the slew does not grow with load
    pub fn load_for(&self, slew: f64) -> Result<f64> {
        let slope = self.slope();
        if !(slope > 0.0) || !slope.is_finite() {
            bail!(
                "output slew does not grow with load ({:.4e} s at {:.4e} F, {:.4e} s at {:.4e} F)",
                self.slew_a,
                self.load_a,
                self.slew_b,
                self.load_b
            );
        }
        let load = self.load_a + (slew - self.slew_a) / slope;
        if !(load > 0.0) {
            bail!("the slew target {:.4e} s lies below the line at zero load", slew);
        }
        Ok(load)
    }

    /// The secant step: keeps the newest point and the one nearer the target
    pub fn update(&self, load: f64, slew: f64, target: f64) -> SlewLine {
        let keep_a = (self.slew_a - target).abs() <= (self.slew_b - target).abs();
        let (load_k, slew_k) = if keep_a { (self.load_a, self.slew_a) } else { (self.load_b, self.slew_b) };
        if load_k < load {
            SlewLine { load_a: load_k, slew_a: slew_k, load_b: load, slew_b: slew }
        } else {
            SlewLine { load_a: load, slew_a: slew, load_b: load_k, slew_b: slew_k }
        }
    }
}

/// Output slew expected at an input slew and load: each probe line gives the slew at its own
/// input slew, and the two are joined linearly in input slew, with a floor
pub fn expected_slew(fast: &SlewLine, slow: &SlewLine, first: f64, last: f64, slew: f64, load: f64, floor: f64) -> f64 {
    let share = (slew - first) / (last - first);
    let at_fast = fast.at(load);
    (at_fast + share * (slow.at(load) - at_fast)).max(floor)
}

/// The least of the loads at which each line reaches the target; the arc-edge that binds comes first
pub fn binding_load(lines: &[(String, SlewLine)], target: f64) -> Result<(f64, String)> {
    if lines.is_empty() {
        bail!("no arc edge to size the load index on");
    }
    let mut best: Option<(f64, String)> = None;
    for (name, line) in lines {
        let load = line.load_for(target).map_err(|e| anyhow::anyhow!("{}: {}", name, e))?;
        if best.as_ref().map_or(true, |(b, _)| load < *b) {
            best = Some((load, name.clone()));
        }
    }
    Ok(best.unwrap())
}

/// True when the slowest output slew at the candidate load lies within `tolerance` of the target
pub fn converged(slews: &[f64], target: f64, tolerance: f64) -> Result<bool> {
    let worst = slews.iter().cloned().fold(f64::NAN, f64::max);
    if !worst.is_finite() {
        bail!("no finite output slew at the candidate load");
    }
    Ok(((worst - target) / target).abs() <= tolerance)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn geometric_slew_index() {
        let index = geometric(0.01, 1.5, 9).unwrap();
        assert_eq!(index.len(), 9);
        assert_eq!(index[0], 0.01);
        assert_eq!(index[8], 1.5);
        let ratio = index[1] / index[0];
        assert!((ratio - 1.8712).abs() < 1e-3);
        assert!(geometric(0.0, 1.5, 9).is_err());
        assert!(geometric(1.5, 0.01, 9).is_err());
        assert!(geometric(0.01, 1.5, 1).is_err());
    }

    #[test]
    fn three_state_index_never_asks_for_a_load_below_the_first() {
        // a 6 fF output on the 0.5 fF to 0.1 pF grid of nine points
        let (first, last, pin) = (0.5e-15, 1e-13, 6e-15);
        let net = three_state_index(first, last, 9, pin).unwrap();
        assert_eq!(net.external.len(), 9);
        assert!(net.external.iter().all(|load| *load >= first));
        assert_eq!(net.external[0], first);
        for (load, index) in net.external.iter().zip(&net.index) {
            assert!((index - load - pin).abs() < 1e-27);
        }
        // building the same grid on the index instead puts its first four points below the pin
        let on_index = geometric(first, last + pin, 9).unwrap();
        assert_eq!(on_index.iter().filter(|total| **total - pin < 0.0).count(), 4);
        assert!(three_state_index(first, last, 9, 0.0).is_err());
        assert!(three_state_index(first, last, 9, f64::NAN).is_err());
        assert!(three_state_index(last, first, 9, pin).is_err());
    }

    #[test]
    fn line_root_and_secant() {
        let line = SlewLine { load_a: 1.0, slew_a: 2.0, load_b: 3.0, slew_b: 6.0 };
        assert_eq!(line.load_for(10.0).unwrap(), 5.0);
        let next = line.update(5.0, 9.0, 10.0);
        assert_eq!((next.load_a, next.load_b), (3.0, 5.0));
        let flat = SlewLine { load_a: 1.0, slew_a: 2.0, load_b: 3.0, slew_b: 2.0 };
        assert!(flat.load_for(10.0).is_err());
        let falling = SlewLine { load_a: 1.0, slew_a: 3.0, load_b: 3.0, slew_b: 2.0 };
        assert!(falling.load_for(10.0).is_err());
    }

    #[test]
    fn expected_slew_between_and_past_the_probes() {
        let fast = SlewLine { load_a: 1.0, slew_a: 2.0, load_b: 3.0, slew_b: 6.0 };
        let slow = SlewLine { load_a: 1.0, slew_a: 10.0, load_b: 3.0, slew_b: 20.0 };
        // off both probes in slew and load: fast line 5.0, slow line 17.5 at load 2.5
        assert!((expected_slew(&fast, &slow, 0.0, 4.0, 1.0, 2.5, 0.0) - 8.125).abs() < 1e-12);
        // at each probe slew, that line alone
        assert_eq!(expected_slew(&fast, &slow, 0.0, 4.0, 0.0, 2.5, 0.0), 5.0);
        assert_eq!(expected_slew(&fast, &slow, 0.0, 4.0, 4.0, 2.5, 0.0), 17.5);
        // past the last probe load the lines extend: 10 and 30 at load 5
        assert!((expected_slew(&fast, &slow, 0.0, 4.0, 3.0, 5.0, 0.0) - 25.0).abs() < 1e-12);
        // the floor holds below a line that reaches zero
        assert_eq!(expected_slew(&fast, &slow, 0.0, 4.0, 0.0, 0.0, 0.5), 0.5);
    }

    #[test]
    fn binding_load_is_least_in_both_orders() {
        let fast = ("fast".to_string(), SlewLine { load_a: 1.0, slew_a: 1.0, load_b: 2.0, slew_b: 2.0 });
        let slow = ("slow".to_string(), SlewLine { load_a: 1.0, slew_a: 1.0, load_b: 2.0, slew_b: 3.0 });
        let a = binding_load(&[fast.clone(), slow.clone()], 5.0).unwrap();
        let b = binding_load(&[slow, fast], 5.0).unwrap();
        assert_eq!(a, (3.0, "slow".to_string()));
        assert_eq!(a, b);
        assert!(binding_load(&[], 5.0).is_err());
    }

    #[test]
    fn convergence_takes_the_slowest_and_its_limit() {
        assert!(converged(&[1.0, 1.5059], 1.5, 0.004).unwrap());
        assert!(!converged(&[1.0, 1.5061], 1.5, 0.004).unwrap());
        assert!(!converged(&[1.5061, 1.0], 1.5, 0.004).unwrap());
        assert!(!converged(&[1.4939, 1.0], 1.5, 0.004).unwrap());
        assert!(converged(&[1.4941, 1.0], 1.5, 0.004).unwrap());
        assert!(converged(&[], 1.5, 0.004).is_err());
    }
}
