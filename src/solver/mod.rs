// ---------------------------------------------------------------------------
// solver  sidecar waveforms played into RC nets
// ---------------------------------------------------------------------------

pub mod cases;
pub mod check;
pub mod driver;
pub mod monotone;
pub mod net;

use std::collections::BTreeMap;

use anyhow::{bail, ensure, Context, Result};

use crate::kit::KitHeader;
use crate::measure::{self, Edge};
use crate::rcnet::RcNet;
use crate::sidecar::WaveSet;
pub use driver::{fit_own_capacitance, Driver};
use net::{Circuit, Current, Drive, Samples, Stepping};

/// Steps over the fastest table waveform's 10% to 90% time or the input ramp, whichever is shorter
pub const STEPS_PER_EDGE: f64 = 40.0;

/// Steps that a solve may take before it fails
pub const MAX_STEPS: usize = 2_000_000;

/// Share of the swing that every receiver must pass before the integration stops
pub const DONE_PROGRESS: f64 = 0.95;

/// The output thresholds of one edge, as fractions of the supply
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Thresholds {
    pub vdd: f64,
    pub middle: f64,
    pub lower: f64,
    pub upper: f64,
    pub derate: f64,
}

impl Thresholds {
    pub fn output(header: &KitHeader, edge: Edge, vdd: f64) -> Thresholds {
        let h = header;
        let (middle, lower, upper) = match edge {
            Edge::Rise => (h.output_threshold_pct_rise, h.slew_lower_threshold_pct_rise, h.slew_upper_threshold_pct_rise),
            Edge::Fall => (h.output_threshold_pct_fall, h.slew_lower_threshold_pct_fall, h.slew_upper_threshold_pct_fall),
        };
        Thresholds { vdd, middle: middle / 100.0, lower: lower / 100.0, upper: upper / 100.0, derate: h.slew_derate_from_library }
    }

    /// Delay from the input's threshold crossing at time zero, and slew, of one node's edge
    pub fn measure(&self, time: &[f64], v: &[f64], edge: Edge, after: f64) -> Result<(f64, f64)> {
        let found = measure::transition(time, v, edge, 0.0, self.vdd, self.middle, self.lower, self.upper, self.derate, after)?;
        Ok((found.t50, found.slew))
    }
}

/// Far-end delay (from the input's threshold crossing) and slew at one receiving pin
#[derive(Clone, Debug, PartialEq)]
pub struct Arrival {
    pub pin: String,
    pub delay: f64,
    pub slew: f64,
}

/// What the solver needs of one arc's output edge: its waveforms, its fitted own capacitance and, for
/// a three-state output, whose index holds it, its own pin capacitance
#[derive(Clone, Debug)]
pub struct Source<'a> {
    pub set: &'a WaveSet,
    pub own: f64,
    pub pin: f64,
}

impl<'a> Source<'a> {
    pub fn new(set: &'a WaveSet, pin: f64) -> Result<Source<'a>> {
        let own = set.own_capacitance.with_context(|| format!("the {} waveform set holds no own_capacitance", set.edge))?;
        Ok(Source { set, own, pin })
    }
}

/// The net driven by the table waveforms at slew `i` of the set, with every node's voltage
pub fn play(source: &Source, i: usize, net: &RcNet, receivers: &BTreeMap<String, f64>, header: &KitHeader) -> Result<(Circuit, Driver, Samples)> {
    let driver = Driver::new(source.set, i, source.own, header)?;
    let circuit = Circuit::new(net, receivers, source.own + source.pin)?;
    let full = header.ramp_full_swing(driver.slew / header.time_unit_seconds) * header.time_unit_seconds;
    let step = driver.fastest.min(full) / STEPS_PER_EDGE;
    let (start, end, ramp_end) = (driver.start, driver.end, driver.ramp_end);
    let receivers = circuit.receivers.clone();
    let done = move |t: f64, v: &[f64]| t >= ramp_end && receivers.iter().all(|&k| (v[k] - start) / (end - start) >= DONE_PROGRESS);
    let current = |t: f64| -> Current {
        let slice = driver.slice(t);
        Box::new(move |v| slice.current(v))
    };
    let samples = circuit.simulate(&Drive::Current(&current), driver.begin, driver.start, Stepping { step, max_steps: MAX_STEPS }, &done)?;
    Ok((circuit, driver, samples))
}

/// Far-end delay and slew at every receiving pin with the table waveforms at slew `i`
pub fn at_table_slew(source: &Source, i: usize, net: &RcNet, receivers: &BTreeMap<String, f64>, header: &KitHeader, vdd: f64) -> Result<Vec<Arrival>> {
    let (circuit, driver, samples) = play(source, i, net, receivers, header)?;
    let thresholds = Thresholds::output(header, source.set.edge, vdd);
    circuit
        .receivers
        .iter()
        .map(|&k| {
            let (delay, slew) = thresholds.measure(&samples.time, &samples.node(k), source.set.edge, driver.begin).with_context(|| format!("receiver {}", circuit.names[k]))?;
            Ok(Arrival { pin: circuit.names[k].clone(), delay, slew })
        })
        .collect()
}

/// The pending key of an arc whose solver cases miss, which signoff/pending must name exactly
pub fn pending_key(cell: &str, corner: &str, arc: &str) -> String {
    format!("arc:{cell}/{corner}/{arc}/solver")
}

/// The three table slews nearest `slew` in its logarithm, in index order; a slew outside the table fails
pub fn nearest_slews(slews: &[f64], slew: f64) -> Result<Vec<usize>> {
    ensure!(slews.len() >= 2, "a table of {} slews cannot be interpolated", slews.len());
    let (first, last) = (slews[0], slews[slews.len() - 1]);
    ensure!(
        slew.is_finite() && slew >= first && slew <= last,
        "slew {:.4} ps lies outside the table's slews, {:.4} ps to {:.4} ps",
        slew * 1e12,
        first * 1e12,
        last * 1e12
    );
    if slews.len() == 2 {
        return Ok(vec![0, 1]);
    }
    let k = crate::table::interval(slews, slew);
    let third = if k == 0 {
        2
    } else if k + 2 >= slews.len() {
        k - 1
    } else if slew.ln() - slews[k - 1].ln() <= slews[k + 2].ln() - slew.ln() {
        k - 1
    } else {
        k + 2
    };
    let mut picked = vec![k, k + 1, third];
    picked.sort();
    Ok(picked)
}

/// Lagrange interpolation through (x, y) pairs at x
pub fn lagrange(points: &[(f64, f64)], x: f64) -> f64 {
    points
        .iter()
        .enumerate()
        .map(|(i, &(xi, yi))| yi * points.iter().enumerate().filter(|(j, _)| *j != i).map(|(_, &(xj, _))| (x - xj) / (xi - xj)).product::<f64>())
        .sum()
}

/// Far-end delay and slew at every receiving pin for an input slew (s) that the table may not hold: the
/// net played at the three nearest table slews, interpolated quadratically in the logarithm of slew
pub fn solve(source: &Source, slew: f64, net: &RcNet, receivers: &BTreeMap<String, f64>, header: &KitHeader, vdd: f64) -> Result<Vec<Arrival>> {
    let picked = nearest_slews(&source.set.slews, slew)?;
    let mut runs = Vec::new();
    for &i in &picked {
        let arrivals = at_table_slew(source, i, net, receivers, header, vdd).with_context(|| format!("at table slew {:.4} ps", source.set.slews[i] * 1e12))?;
        runs.push((source.set.slews[i].ln(), arrivals));
    }
    let x = slew.ln();
    let mut out = Vec::new();
    for (r, arrival) in runs[0].1.iter().enumerate() {
        let pick = |f: fn(&Arrival) -> f64| lagrange(&runs.iter().map(|(x, a)| (*x, f(&a[r]))).collect::<Vec<_>>(), x);
        let found = Arrival { pin: arrival.pin.clone(), delay: pick(|a| a.delay), slew: pick(|a| a.slew) };
        if !(found.delay.is_finite() && found.slew.is_finite()) {
            bail!("receiver {}: the interpolated delay or slew is not finite", found.pin);
        }
        out.push(found);
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_three_nearest_slews_in_log() {
        let slews = [10e-12, 20e-12, 40e-12, 80e-12, 160e-12];
        assert_eq!(nearest_slews(&slews, 10e-12).unwrap(), vec![0, 1, 2]);
        assert_eq!(nearest_slews(&slews, 10.5e-12).unwrap(), vec![0, 1, 2]);
        assert_eq!(nearest_slews(&slews, 25e-12).unwrap(), vec![0, 1, 2]);
        assert_eq!(nearest_slews(&slews, 35e-12).unwrap(), vec![1, 2, 3]);
        assert_eq!(nearest_slews(&slews, 159e-12).unwrap(), vec![2, 3, 4]);
        assert_eq!(nearest_slews(&slews, 160e-12).unwrap(), vec![2, 3, 4]);
    }

    #[test]
    fn a_slew_just_past_either_end_of_the_table_fails() {
        let slews = [10e-12, 20e-12, 40e-12];
        let message = nearest_slews(&slews, 9.99e-12).unwrap_err().to_string();
        assert!(message.contains("outside the table's slews"), "{message}");
        assert!(nearest_slews(&slews, 40.01e-12).is_err());
        assert!(nearest_slews(&slews, f64::NAN).is_err());
        assert!(nearest_slews(&[10e-12], 10e-12).is_err());
    }

    // A quadratic in log slew comes back exactly, and a table point gives its own value
    #[test]
    fn lagrange_through_three_points_is_exact_on_a_quadratic() {
        let f = |x: f64| 3.0 + 2.0 * x - 0.5 * x * x;
        let points: Vec<(f64, f64)> = [1.0, 2.0, 4.0].iter().map(|&x: &f64| (x.ln(), f(x.ln()))).collect();
        let x = 3.1f64.ln();
        assert!((lagrange(&points, x) - f(x)).abs() < 1e-12);
        assert_eq!(lagrange(&points, points[1].0), points[1].1);
    }
}

#[cfg(test)]
mod synthetic;
