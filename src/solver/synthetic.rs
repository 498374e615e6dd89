// ---------------------------------------------------------------------------
// synthetic.rs  solver tests on a linear driver of known answer
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use super::*;
use crate::rcnet::{self, RcNet};
use crate::sidecar::WavePoints;

const PS: f64 = 1e-12;
const FF: f64 = 1e-15;
const VDD: f64 = 1.8;

// A ramp source behind a resistor, with an own capacitance at its output
const RESISTANCE: f64 = 2000.0;
const OWN: f64 = 3.0 * FF;
const BAND: f64 = 0.018;

fn header() -> KitHeader {
    crate::kit::read_header(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit/header.lib")).unwrap()
}

fn full(header: &KitHeader, slew: f64) -> f64 {
    header.ramp_full_swing(slew / header.time_unit_seconds) * header.time_unit_seconds
}

// Output of the driver into `load` (F beside its own), rising, with the ramp from 0 to `length`
fn output(t: f64, length: f64, load: f64) -> f64 {
    let tau = RESISTANCE * (load + OWN);
    let ramp = |t: f64| VDD / length * (t - tau * (1.0 - (-t / tau).exp()));
    if t <= 0.0 {
        0.0
    } else if t <= length {
        ramp(t)
    } else {
        VDD - (VDD - ramp(length)) * (-(t - length) / tau).exp()
    }
}

// First time at which the output reaches `level`, by bisection
fn time_at(level: f64, length: f64, load: f64) -> f64 {
    let (mut low, mut high) = (0.0, length + 50.0 * RESISTANCE * (load + OWN));
    for _ in 0..200 {
        let middle = 0.5 * (low + high);
        if output(middle, length, load) < level {
            low = middle;
        } else {
            high = middle;
        }
    }
    0.5 * (low + high)
}

/// The analytic delay from the input's 50% and the 20-80% slew of the driver into a lumped load
fn analytic(header: &KitHeader, slew: f64, load: f64) -> (f64, f64) {
    let length = full(header, slew);
    (time_at(0.5 * VDD, length, load) - 0.5 * length, time_at(0.8 * VDD, length, load) - time_at(0.2 * VDD, length, load))
}

fn waves(header: &KitHeader, slew: f64, load: f64) -> WavePoints {
    let length = full(header, slew);
    let stop = length + 20.0 * RESISTANCE * (load + OWN);
    let n = 20_000;
    let time: Vec<f64> = (0..=n).map(|k| stop * k as f64 / n as f64).collect();
    let v: Vec<f64> = time.iter().map(|&t| output(t, length, load)).collect();
    WavePoints::from_samples(&time, &v, 0.0, stop, 0.5 * length, Edge::Rise, VDD, BAND).unwrap()
}

// Index `pin` (F) holds the driver's own pin capacitance, as a three-state output's does
fn set_with(header: &KitHeader, pin: f64) -> WaveSet {
    let slews: Vec<f64> = (0..6).map(|k| 10.0 * PS * 1.87f64.powi(k)).collect();
    let loads: Vec<f64> = (0..6).map(|k| FF * 2.2f64.powi(k) + pin).collect();
    let waves = slews.iter().map(|&s| loads.iter().map(|&c| waves(header, s, c - pin)).collect()).collect();
    let mut set = WaveSet { edge: Edge::Rise, slews, loads, waves, own_capacitance: None };
    set.own_capacitance = Some(fit_own_capacitance(&set, header).unwrap());
    set
}

fn lumped(farads: f64) -> (RcNet, BTreeMap<String, f64>) {
    let net = rcnet::parse("net l\npin d\npin f\nres d f 0.001\nend\n").unwrap().remove(0);
    (net, [("f".to_string(), farads)].into_iter().collect())
}

fn close(value: f64, reference: f64, share: f64) -> bool {
    (value - reference).abs() <= share * reference.abs()
}

// The fit finds the driver's own capacitance, since after its ramp every load follows (VDD - V) / R
#[test]
fn the_fit_finds_the_own_capacitance() {
    let header = header();
    let own = set_with(&header, 0.0).own_capacitance.unwrap();
    assert!(close(own, OWN, 0.01), "fitted {:.3} fF against {:.3} fF", own / FF, OWN / FF);
}

// On a table slew and load the solver gives the analytic RC answer
#[test]
fn a_table_point_gives_the_analytic_answer() {
    let header = header();
    let set = set_with(&header, 0.0);
    let source = Source::new(&set, 0.0).unwrap();
    let (slew, load) = (set.slews[2], set.loads[2]);
    let (net, receivers) = lumped(load);
    let found = &solve(&source, slew, &net, &receivers, &header, VDD).unwrap()[0];
    let (delay, slew) = analytic(&header, slew, load);
    assert!(close(found.delay, delay, 0.01), "delay {:.3} ps against {:.3} ps", found.delay / PS, delay / PS);
    assert!(close(found.slew, slew, 0.01), "slew {:.3} ps against {:.3} ps", found.slew / PS, slew / PS);
}

// Off the grid in slew and load, in the last interval of each, in the middle and in the first, within
// the specification's bound of the analytic answer; the grid steps by 1.87 in slew and 2.2 in load, as
// the coarsest of the committed index does
#[test]
fn off_the_grid_in_both_axes_and_in_the_last_intervals() {
    let header = header();
    let set = set_with(&header, 0.0);
    let source = Source::new(&set, 0.0).unwrap();
    for (slew, load) in [(200.0 * PS, 40.0 * FF), (50.0 * PS, 7.0 * FF), (13.0 * PS, 1.6 * FF)] {
        let (net, receivers) = lumped(load);
        let found = &solve(&source, slew, &net, &receivers, &header, VDD).unwrap()[0];
        let (delay, transition) = analytic(&header, slew, load);
        assert!(check::within(found.delay, delay), "at {:.1} ps, {:.1} fF: delay {:.3} ps against {:.3} ps", slew / PS, load / FF, found.delay / PS, delay / PS);
        assert!(check::within(found.slew, transition), "at {:.1} ps, {:.1} fF: slew {:.3} ps against {:.3} ps", slew / PS, load / FF, found.slew / PS, transition / PS);
    }
}

// Just inside the table's first and last slew the answer is that of the table slew; just past, it fails
#[test]
fn slews_just_inside_and_just_past_the_table() {
    let header = header();
    let set = set_with(&header, 0.0);
    let source = Source::new(&set, 0.0).unwrap();
    let (net, receivers) = lumped(4.0 * FF);
    for (inside, past) in [(10.001 * PS, 9.999 * PS), (228.66 * PS, 228.68 * PS)] {
        let found = &solve(&source, inside, &net, &receivers, &header, VDD).unwrap()[0];
        let (delay, _) = analytic(&header, inside, 4.0 * FF);
        assert!(close(found.delay, delay, 0.01), "at {:.3} ps: {:.3} ps against {:.3} ps", inside / PS, found.delay / PS, delay / PS);
        let message = solve(&source, past, &net, &receivers, &header, VDD).unwrap_err().to_string();
        assert!(message.contains("outside the table's slews"), "{message}");
    }
}

// A three-state output's index holds its own pin capacitance: with it on the driven node the solver gives
// the cell's answer, without it the fitted capacitance alone is negative and the solve fails
#[test]
fn a_three_state_output_needs_its_pin_capacitance_on_the_driven_node() {
    let header = header();
    let pin = 6.0 * FF;
    let set = set_with(&header, pin);
    let fitted = set.own_capacitance.unwrap();
    assert!(close(fitted, OWN - pin, 0.03), "fitted {:.3} fF against {:.3} fF", fitted / FF, (OWN - pin) / FF);
    let (net, receivers) = lumped(4.0 * FF);
    let (delay, _) = analytic(&header, 30.0 * PS, 4.0 * FF);
    let with = &solve(&Source::new(&set, pin).unwrap(), 30.0 * PS, &net, &receivers, &header, VDD).unwrap()[0];
    assert!(close(with.delay, delay, 0.01), "{:.3} ps against {:.3} ps", with.delay / PS, delay / PS);
    let message = format!("{:#}", solve(&Source::new(&set, 0.0).unwrap(), 30.0 * PS, &net, &receivers, &header, VDD).unwrap_err());
    assert!(message.contains("negative capacitance"), "{message}");
}

// A shielding resistance: the driver into a pi net against the same linear driver integrated directly
#[test]
fn a_pi_net_behind_a_resistance_matches_the_driver_integrated_directly() {
    let header = header();
    let set = set_with(&header, 0.0);
    let source = Source::new(&set, 0.0).unwrap();
    let net = rcnet::parse("net p\npin d\npin f\ncap d 5\nres d f 1000\nend\n").unwrap().remove(0);
    let receivers: BTreeMap<String, f64> = [("f".to_string(), 40.0 * FF)].into_iter().collect();
    let slew = 30.0 * PS;
    let found = &solve(&source, slew, &net, &receivers, &header, VDD).unwrap()[0];

    // the same circuit with the resistor and the ramp of the driver in place of its tables
    let length = full(&header, slew);
    let circuit = net::Circuit::new(&net, &receivers, OWN).unwrap();
    let ramp = move |t: f64| VDD * (t / length).clamp(0.0, 1.0);
    let current = |t: f64| -> Current { Box::new(move |v| (ramp(t) - v) / RESISTANCE) };
    let run = circuit.simulate(&Drive::Current(&current), 0.0, 0.0, Stepping { step: 0.01 * PS, max_steps: 1_000_000 }, &|t, v| t > length && v[1] > 0.95 * VDD).unwrap();
    let (t50, transition) = Thresholds::output(&header, Edge::Rise, VDD).measure(&run.time, &run.node(1), Edge::Rise, -1.0).unwrap();
    let delay = t50 - 0.5 * length;
    assert!(close(found.delay, delay, 0.02), "delay {:.3} ps against {:.3} ps", found.delay / PS, delay / PS);
    assert!(close(found.slew, transition, 0.02), "slew {:.3} ps against {:.3} ps", found.slew / PS, transition / PS);
}
