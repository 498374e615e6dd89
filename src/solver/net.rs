// ---------------------------------------------------------------------------
// net.rs  RC net integrated by the trapezoidal rule
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use anyhow::{bail, ensure, Context, Result};

use crate::rcnet::RcNet;

/// A net's nodes, their capacitance to ground and the conductances between them, with the driver on
/// node 0 and the receivers in the net's pin order
#[derive(Clone, Debug)]
pub struct Circuit {
    pub names: Vec<String>,
    pub capacitance: Vec<f64>,
    conductance: Vec<Vec<f64>>,
    pub receivers: Vec<usize>,
}

/// A current into a node against its voltage, at one time
pub type Current<'a> = Box<dyn Fn(f64) -> f64 + 'a>;

/// What drives node 0: a current into it that depends on time and its voltage, or its voltage itself
pub enum Drive<'a> {
    Current(&'a dyn Fn(f64) -> Current<'a>),
    Voltage(&'a dyn Fn(f64) -> f64),
}

/// Node voltages at every step
#[derive(Clone, Debug)]
pub struct Samples {
    pub time: Vec<f64>,
    pub voltage: Vec<Vec<f64>>,
}

impl Samples {
    pub fn node(&self, k: usize) -> Vec<f64> {
        self.voltage.iter().map(|v| v[k]).collect()
    }
}

/// Steps and tolerances of the integration
#[derive(Clone, Copy, Debug)]
pub struct Stepping {
    pub step: f64,
    pub max_steps: usize,
}

const NEWTON_STEPS: usize = 40;
const NEWTON_TOLERANCE: f64 = 1e-9;
const BISECTION_STEPS: usize = 200;

impl Circuit {
    /// The circuit of `net` with each receiving pin's capacitance (F) and `driven` (F) more on the
    /// driver's pin. Every pin but the first is a receiver and needs a capacitance. A negative resistor or
    /// wire capacitor, a loop, a node that the resistors leave floating, and a node whose capacitance is
    /// negative once the receiver's is added fail.
    pub fn new(net: &RcNet, receivers: &BTreeMap<String, f64>, driven: f64) -> Result<Circuit> {
        let driver = net.pins.first().with_context(|| format!("net {} has no pins", net.name))?;
        for (a, b, ohms) in &net.resistors {
            ensure!(ohms.is_finite() && *ohms > 0.0, "net {}: resistor {a} {b} of {ohms} ohm is not positive", net.name);
        }
        for (node, farads) in &net.capacitors {
            ensure!(farads.is_finite() && *farads >= 0.0, "net {}: capacitor on {node} of {farads:e} F is negative", net.name);
        }
        for (pin, farads) in receivers {
            ensure!(net.pins[1..].contains(pin), "net {}: a receiver capacitance is given for {pin}, which is not a receiving pin of the net", net.name);
            ensure!(farads.is_finite(), "net {}: receiver {pin} has no finite capacitance", net.name);
        }
        ensure!(driven.is_finite(), "net {}: the driven node's own capacitance is not finite", net.name);
        let names = net.tree_nodes(driver)?;
        let index: BTreeMap<&str, usize> = names.iter().enumerate().map(|(k, n)| (n.as_str(), k)).collect();

        let n = names.len();
        let mut capacitance = vec![0.0; n];
        capacitance[0] += driven;
        for (node, farads) in &net.capacitors {
            capacitance[index[node.as_str()]] += farads;
        }
        let mut receiving = Vec::new();
        for pin in &net.pins[1..] {
            let farads = receivers.get(pin).with_context(|| format!("net {}: receiving pin {pin} has no receiver capacitance", net.name))?;
            let k = index[pin.as_str()];
            capacitance[k] += farads;
            receiving.push(k);
        }
        for (k, farads) in capacitance.iter().enumerate() {
            ensure!(*farads >= 0.0, "net {}: node {} holds {:e} F in all, a negative capacitance that the integration cannot hold", net.name, names[k], farads);
        }

        let mut conductance = vec![vec![0.0; n]; n];
        for (a, b, ohms) in &net.resistors {
            let (i, j) = (index[a.as_str()], index[b.as_str()]);
            let g = 1.0 / ohms;
            conductance[i][i] += g;
            conductance[j][j] += g;
            conductance[i][j] -= g;
            conductance[j][i] -= g;
        }
        Ok(Circuit { names, capacitance, conductance, receivers: receiving })
    }

    pub fn total_capacitance(&self) -> f64 {
        self.capacitance.iter().sum()
    }

    /// Integrates from `begin` with every node at `start` (V) until `done` holds for the time and node
    /// voltages, at a fixed step. The trapezoidal rule takes the current drive at both ends of a step, and
    /// the driven node's voltage at the end of the step is found by a Newton step with bisection to fall
    /// back on.
    pub fn simulate(&self, drive: &Drive, begin: f64, start: f64, stepping: Stepping, done: &dyn Fn(f64, &[f64]) -> bool) -> Result<Samples> {
        let n = self.names.len();
        let h = stepping.step;
        ensure!(h.is_finite() && h > 0.0, "step {h:e} s is not positive");
        let forward: Vec<Vec<f64>> = (0..n).map(|i| (0..n).map(|j| if i == j { 2.0 * self.capacitance[i] / h } else { 0.0 } - self.conductance[i][j]).collect()).collect();
        let backward: Vec<Vec<f64>> = (0..n).map(|i| (0..n).map(|j| if i == j { 2.0 * self.capacitance[i] / h } else { 0.0 } + self.conductance[i][j]).collect()).collect();

        let mut v = vec![start; n];
        let mut samples = Samples { time: vec![begin], voltage: vec![v.clone()] };
        let mut t = begin;
        match drive {
            Drive::Current(current) => {
                let lu = Lu::new(backward)?;
                let mut unit = vec![0.0; n];
                unit[0] = 1.0;
                let z = lu.solve(&unit);
                ensure!(z[0] > 0.0, "the driven node does not respond to its current");
                let mut i_now = current(t)(v[0]);
                for _ in 0..stepping.max_steps {
                    let next = t + h;
                    let mut rhs: Vec<f64> = (0..n).map(|i| (0..n).map(|j| forward[i][j] * v[j]).sum()).collect();
                    rhs[0] += i_now;
                    let u = lu.solve(&rhs);
                    let slice = current(next);
                    let x = driven_voltage(&*slice, u[0], z[0], v[0]).with_context(|| format!("at {next:e} s"))?;
                    i_now = slice(x);
                    v = (0..n).map(|k| u[k] + z[k] * i_now).collect();
                    v[0] = x;
                    t = next;
                    samples.time.push(t);
                    samples.voltage.push(v.clone());
                    if done(t, &v) {
                        return Ok(samples);
                    }
                }
            }
            Drive::Voltage(source) => {
                ensure!(n > 1, "a net of one node has nothing to integrate behind its source");
                let reduced: Vec<Vec<f64>> = (1..n).map(|i| (1..n).map(|j| backward[i][j]).collect()).collect();
                let lu = Lu::new(reduced)?;
                v[0] = source(t);
                ensure!((v[0] - start).abs() < 1e-12, "the source starts at {} V, not at the net's {} V", v[0], start);
                for _ in 0..stepping.max_steps {
                    let next = t + h;
                    let v0 = source(next);
                    let rhs: Vec<f64> = (1..n).map(|i| (1..n).map(|j| forward[i][j] * v[j]).sum::<f64>() - self.conductance[i][0] * (v[0] + v0)).collect();
                    let u = lu.solve(&rhs);
                    v[0] = v0;
                    v[1..].copy_from_slice(&u);
                    t = next;
                    samples.time.push(t);
                    samples.voltage.push(v.clone());
                    if done(t, &v) {
                        return Ok(samples);
                    }
                }
            }
        }
        bail!("the net has not settled after {} steps of {:e} s", stepping.max_steps, h)
    }
}

// x = u + z I(x) for the driven node's voltage, from the voltage of the step before
fn driven_voltage(current: &dyn Fn(f64) -> f64, u: f64, z: f64, guess: f64) -> Result<f64> {
    let residual = |x: f64| x - u - z * current(x);
    let mut x = guess;
    for _ in 0..NEWTON_STEPS {
        let r = residual(x);
        let d = 1e-6;
        let slope = (residual(x + d) - residual(x - d)) / (2.0 * d);
        if !(slope.is_finite() && slope > 0.0) {
            break;
        }
        let next = x - r / slope;
        if (next - x).abs() < NEWTON_TOLERANCE {
            return Ok(next);
        }
        x = next;
    }

    // The residual grows without bound either way because the current is bounded, so a wide bracket holds
    // a root
    let mut reach = 1.0;
    let (mut low, mut high) = (guess - reach, guess + reach);
    while residual(low) > 0.0 || residual(high) < 0.0 {
        reach *= 2.0;
        ensure!(reach < 1e3, "no root of the driven node's equation within {reach} V of {guess} V");
        low = guess - reach;
        high = guess + reach;
    }
    for _ in 0..BISECTION_STEPS {
        let middle = 0.5 * (low + high);
        if residual(middle) > 0.0 {
            high = middle;
        } else {
            low = middle;
        }
        if high - low < NEWTON_TOLERANCE {
            return Ok(0.5 * (low + high));
        }
    }
    bail!("the driven node's voltage did not converge")
}

// Dense LU with partial pivoting
struct Lu {
    matrix: Vec<Vec<f64>>,
    pivot: Vec<usize>,
}

impl Lu {
    fn new(mut matrix: Vec<Vec<f64>>) -> Result<Lu> {
        let n = matrix.len();
        let mut pivot: Vec<usize> = (0..n).collect();
        let scale = matrix.iter().flatten().fold(0.0_f64, |m, v| m.max(v.abs()));
        for k in 0..n {
            let p = (k..n).max_by(|&a, &b| matrix[a][k].abs().total_cmp(&matrix[b][k].abs())).unwrap();
            ensure!(matrix[p][k].abs() > 1e-12 * scale, "the net's matrix is singular: a node holds no capacitance and no resistor path");
            matrix.swap(k, p);
            pivot.swap(k, p);
            for i in k + 1..n {
                let factor = matrix[i][k] / matrix[k][k];
                matrix[i][k] = factor;
                for j in k + 1..n {
                    matrix[i][j] -= factor * matrix[k][j];
                }
            }
        }
        Ok(Lu { matrix, pivot })
    }

    fn solve(&self, rhs: &[f64]) -> Vec<f64> {
        let n = self.matrix.len();
        let mut x: Vec<f64> = self.pivot.iter().map(|&p| rhs[p]).collect();
        for i in 0..n {
            for j in 0..i {
                x[i] -= self.matrix[i][j] * x[j];
            }
        }
        for i in (0..n).rev() {
            for j in i + 1..n {
                x[i] -= self.matrix[i][j] * x[j];
            }
            x[i] /= self.matrix[i][i];
        }
        x
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::rcnet;

    fn net(text: &str) -> RcNet {
        rcnet::parse(text).unwrap().remove(0)
    }

    fn receivers(pairs: &[(&str, f64)]) -> BTreeMap<String, f64> {
        pairs.iter().map(|(p, c)| (p.to_string(), *c)).collect()
    }

    // A 1 kohm, 100 fF step response: v(t) = 1 - exp(-t / RC) at the far end
    #[test]
    fn an_rc_step_matches_its_exponential() {
        let circuit = Circuit::new(&net("net s\npin d\npin f\nres d f 1000\nend\n"), &receivers(&[("f", 100e-15)]), 0.0).unwrap();
        let step = |t: f64| if t > 0.0 { 1.0 } else { 0.0 };
        let run = circuit.simulate(&Drive::Voltage(&step), 0.0, 0.0, Stepping { step: 0.05e-12, max_steps: 100_000 }, &|t, _| t >= 500e-12).unwrap();
        let far = run.node(circuit.receivers[0]);
        let tau = 1000.0 * 100e-15;
        let half = crate::measure::crossing(&run.time, &far, 0.5, crate::measure::Edge::Rise, 0.0).unwrap();
        assert!((half / (tau * 2f64.ln()) - 1.0).abs() < 0.01, "50% at {half:e} s against {:e} s", tau * 2f64.ln());
    }

    // A constant current into a lone capacitor ramps it at I/C
    #[test]
    fn a_constant_current_ramps_the_driven_node() {
        let circuit = Circuit::new(&net("net s\npin d\npin f\nres d f 10\nend\n"), &receivers(&[("f", 0.0)]), 20e-15).unwrap();
        let current = |_t: f64| -> Current { Box::new(|_v| 1e-3) };
        let run = circuit.simulate(&Drive::Current(&current), 0.0, 0.0, Stepping { step: 1e-12, max_steps: 1000 }, &|t, _| t >= 20e-12 - 1e-18).unwrap();
        let last = run.voltage.last().unwrap()[0];
        assert!((last - 1e-3 * 20e-12 / 20e-15).abs() < 1e-6, "{last} V");
    }

    #[test]
    fn a_loop_a_floating_node_a_negative_element_and_a_missing_receiver_fail() {
        let looped = RcNet {
            name: "l".into(),
            pins: vec!["d".into(), "f".into()],
            resistors: vec![("d".into(), "f".into(), 100.0), ("d".into(), "l:1".into(), 100.0), ("l:1".into(), "f".into(), 100.0)],
            capacitors: vec![],
        };
        let message = Circuit::new(&looped, &receivers(&[("f", 1e-15)]), 0.0).unwrap_err().to_string();
        assert!(message.contains("loop"), "{message}");

        let floating = RcNet { name: "g".into(), pins: vec!["d".into(), "f".into()], resistors: vec![("d".into(), "f".into(), 100.0)], capacitors: vec![("g:1".into(), 1e-15)] };
        let message = Circuit::new(&floating, &receivers(&[("f", 1e-15)]), 0.0).unwrap_err().to_string();
        assert!(message.contains("not connected"), "{message}");

        let negative = RcNet { name: "n".into(), pins: vec!["d".into(), "f".into()], resistors: vec![("d".into(), "f".into(), -100.0)], capacitors: vec![] };
        let message = Circuit::new(&negative, &receivers(&[("f", 1e-15)]), 0.0).unwrap_err().to_string();
        assert!(message.contains("not positive"), "{message}");
        let negative = RcNet { name: "n".into(), pins: vec!["d".into(), "f".into()], resistors: vec![("d".into(), "f".into(), 100.0)], capacitors: vec![("f".into(), -1e-15)] };
        assert!(Circuit::new(&negative, &receivers(&[("f", 1e-15)]), 0.0).unwrap_err().to_string().contains("negative"));

        let two = net("net t\npin d\npin a\npin b\nres d a 100\nres d b 100\nend\n");
        let message = Circuit::new(&two, &receivers(&[("a", 1e-15)]), 0.0).unwrap_err().to_string();
        assert!(message.contains("b has no receiver capacitance"), "{message}");
        let message = Circuit::new(&two, &receivers(&[("a", 1e-15), ("b", 1e-15), ("c", 1e-15)]), 0.0).unwrap_err().to_string();
        assert!(message.contains("not a receiving pin"), "{message}");
    }

    // A negative receiver capacitance that the wire outweighs is kept; one that it does not fails
    #[test]
    fn a_node_below_zero_capacitance_fails() {
        let text = "net s\npin d\npin f\nres d f 100\ncap f 2\nend\n";
        assert!(Circuit::new(&net(text), &receivers(&[("f", -1.9e-15)]), 0.0).is_ok());
        let message = Circuit::new(&net(text), &receivers(&[("f", -2.1e-15)]), 0.0).unwrap_err().to_string();
        assert!(message.contains("negative capacitance"), "{message}");
    }

    #[test]
    fn a_run_that_never_ends_fails_by_its_step_count() {
        let circuit = Circuit::new(&net("net s\npin d\npin f\nres d f 100\nend\n"), &receivers(&[("f", 1e-15)]), 1e-15).unwrap();
        let current = |_t: f64| -> Current { Box::new(|_v| 0.0) };
        let message = circuit.simulate(&Drive::Current(&current), 0.0, 0.0, Stepping { step: 1e-12, max_steps: 50 }, &|_, _| false).unwrap_err().to_string();
        assert!(message.contains("after 50 steps"), "{message}");
    }
}
