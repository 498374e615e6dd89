// ---------------------------------------------------------------------------
// point.rs  measurement of one point's waveform
// ---------------------------------------------------------------------------

use crate::arcs::{Arc, Sense, TimingType};
use crate::config::Grid;
use crate::kit::KitHeader;
use crate::measure::{self, Edge, Waveform};
use crate::model::{DisableRecord, EdgeMeasure, Measure, PointKind, PointMeasure, PointSpec, Receiver};
use anyhow::{bail, Context, Result};
use std::path::Path;
use super::*;

pub(super) fn full_swing(header: &KitHeader, slew: f64) -> f64 {
    header.ramp_full_swing(slew / header.time_unit_seconds) * header.time_unit_seconds
}

/// End of every transient of a point: its window ends when the ramp and the hold after it are over
pub(super) fn stop_time(header: &KitHeader, point: &PointSpec) -> f64 {
    T0 + full_swing(header, point.slew) + point.hold
}

/// Transients a point runs, one a window: both edges of the related pin, and both edges of the holding
/// source for a capacitance point; an enable or disable point records its first window only
pub fn transients(kind: PointKind) -> usize {
    match kind {
        PointKind::Edges | PointKind::Capacitance => 2,
        PointKind::Enable | PointKind::Disable | PointKind::Release => 1,
    }
}

/// Time that a point's transients simulate together
pub(super) fn simulated_time(header: &KitHeader, point: &PointSpec) -> f64 {
    transients(point.kind) as f64 * stop_time(header, point)
}

pub(super) fn fraction(pct: f64) -> f64 {
    pct / 100.0
}

pub(super) struct Columns<'a> {
    pub(super) time: &'a [f64],
    pub(super) input: &'a [f64],
    pub(super) output: &'a [f64],
    pub(super) input_current: &'a [f64],
    pub(super) supply_current: &'a [f64],
}

/// The related pin's receiver capacitance on one input edge, from the current of the source that drives
/// it: the ramp starts at `from` and takes `full` to reach the other rail
pub fn receiver(time: &[f64], input: &[f64], source_current: &[f64], header: &KitHeader, vdd: f64, input_edge: Edge, from: f64, full: f64) -> Result<Receiver> {
    let threshold = match input_edge {
        Edge::Rise => header.input_threshold_pct_rise,
        Edge::Fall => header.input_threshold_pct_fall,
    };
    // ngspice's current through a source runs from its positive node into it, so the pin's is its negative
    let into: Vec<f64> = source_current.iter().map(|i| -i).collect();
    let pieces = measure::receiver_pieces(time, input, &into, input_edge, vdd, fraction(threshold), from, from + full).context("receiver capacitance")?;
    Ok(Receiver { first: pieces.first, full_swing: pieces.full_swing })
}

// One output edge in a window, with its shape, the charges of the window and the related pin's receiver
// capacitance on the ramp that takes `full` from `from`
#[allow(clippy::too_many_arguments)]
pub(super) fn edge_in_window(
    columns: &Columns,
    header: &KitHeader,
    vdd: f64,
    input_edge: Edge,
    output_edge: Edge,
    from: f64,
    to: f64,
    full: f64,
    settle_tolerance: f64,
) -> Result<EdgeMeasure> {
    let time = columns.time;
    let (in_mid, in_low, in_high) = match input_edge {
        Edge::Rise => (header.input_threshold_pct_rise, header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise),
        Edge::Fall => (header.input_threshold_pct_fall, header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall),
    };
    let (out_mid, out_low, out_high) = match output_edge {
        Edge::Rise => (header.output_threshold_pct_rise, header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise),
        Edge::Fall => (header.output_threshold_pct_fall, header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall),
    };
    let derate = header.slew_derate_from_library;
    let input = measure::transition(time, columns.input, input_edge, 0.0, vdd, fraction(in_mid), fraction(in_low), fraction(in_high), derate, from)
        .context("input edge")?;
    let output = measure::transition(time, columns.output, output_edge, 0.0, vdd, fraction(out_mid), fraction(out_low), fraction(out_high), derate, from)
        .with_context(|| format!("output {:?} edge after the input {:?} edge", output_edge, input_edge))?;
    if output.t50 > to {
        bail!("output {:?} edge crosses its threshold after the window ends", output_edge);
    }
    let shape = measure::extremes(time, columns.output, from, to)?;
    let target = if output_edge == Edge::Rise { vdd } else { 0.0 };
    if !measure::settled(shape.final_value, target, vdd, settle_tolerance) {
        bail!("output has not settled by {:.4e} s: {:.4} V against {:.4} V", to, shape.final_value, target);
    }
    Ok(EdgeMeasure {
        output_edge: if output_edge == Edge::Rise { "rise".into() } else { "fall".into() },
        delay: output.t50 - input.t50,
        slew: output.slew,
        start_voltage: shape.start,
        final_voltage: shape.final_value,
        min_voltage: shape.lowest,
        min_time: shape.lowest_time,
        max_voltage: shape.highest,
        max_time: shape.highest_time,
        swing: shape.swing,
        input_charge: -measure::integrate(time, columns.input_current, from, to)?,
        supply_charge: -measure::integrate(time, columns.supply_current, from, to)?,
        receiver: receiver(time, columns.input, columns.input_current, header, vdd, input_edge, from, full)?,
    })
}

/// The span of every window of a point, in the transient of its own: from the start of the ramp to the
/// end of the hold after it
pub fn window(header: &KitHeader, point: &PointSpec) -> (f64, f64) {
    (T0, stop_time(header, point))
}

/// Start of the ramp, and the time that it takes from one rail to the other, at a slew
pub fn ramp(header: &KitHeader, slew: f64) -> (f64, f64) {
    (T0, full_swing(header, slew))
}

/// Waveform file of one window of a point, in its job's folder
pub fn point_file(id: usize, window: usize) -> String {
    format!("point_{:04}_w{}.txt", id, window)
}

/// The waveform of one window of a point from its job's folder `dir`, and the window's span
pub fn read_point(dir: &Path, header: &KitHeader, point: &PointSpec, window: usize) -> Result<(Waveform, (f64, f64))> {
    if window >= transients(point.kind) {
        bail!("a {:?} point has no window {}", point.kind, window);
    }
    let path = dir.join(point_file(point.id, window));
    let wave = Waveform::read(&path).with_context(|| format!("window {} of point {}", window, point.id))?;
    let stop = stop_time(header, point);
    let end = *wave.time.last().context("empty waveform")?;
    if end < stop * (1.0 - 1e-6) {
        bail!("{}: transient ended at {:.4e} s, before its stop time {:.4e} s", path.display(), end, stop);
    }
    Ok((wave, self::window(header, point)))
}

// The columns of an arc's waveform, its own holding source's current aside
fn columns<'a>(wave: &'a Waveform, arc: &Arc) -> Result<Columns<'a>> {
    let related = arc.related_pin.to_ascii_lowercase();
    Ok(Columns {
        time: &wave.time,
        input: wave.column(&format!("v({})", related))?,
        output: wave.column(&format!("v({})", arc.output.to_ascii_lowercase()))?,
        input_current: wave.column(&format!("i(vpin_{})", related))?,
        supply_current: wave.column("i(vsup_vpwr)")?,
    })
}

/// Measures both input edges of a point from the waveform files in `dir`, each output edge in the
/// transient of its window
pub fn measure_point(dir: &Path, header: &KitHeader, vdd: f64, arc: &Arc, point: &PointSpec, settle_tolerance: f64) -> Result<PointMeasure> {
    let mut edges = Vec::new();
    for (output_edge, window, input_edge) in recorded_edges(arc.timing_type, arc.sense, PointKind::Edges, None)? {
        let (wave, (from, to)) = read_point(dir, header, point, window)?;
        let measured = edge_in_window(&columns(&wave, arc)?, header, vdd, input_edge, output_edge, from, to, full_swing(header, point.slew), settle_tolerance)
            .with_context(|| format!("window {} of point {}", window, point.id))?;
        edges.push(measured);
    }
    let input_fall = edges.pop().unwrap();
    let input_rise = edges.pop().unwrap();
    Ok(PointMeasure { input_rise, input_fall })
}

// The related pin's first edge turns a three-state driver off when it moves to this level
pub(super) fn disabling_level(arc: &Arc) -> Result<bool> {
    disables_high(arc.timing_type, arc.sense).with_context(|| format!("arc {}", arc.key()))
}

/// The output edges that a point of an arc records, each as (output edge, window, input edge): both
/// edges of a point of both edges, the input rising in window 0 and falling in window 1, and for an
/// enable point the edge to the level that its side state drives (`driven`), in window 0. Each window is
/// a transient of its own. Other points record no output edge.
pub fn recorded_edges(timing_type: TimingType, sense: Sense, kind: PointKind, driven: Option<bool>) -> Result<Vec<(Edge, usize, Edge)>> {
    match kind {
        PointKind::Edges => Ok(vec![(sense.output_edge(Edge::Rise), 0, Edge::Rise), (sense.output_edge(Edge::Fall), 1, Edge::Fall)]),
        PointKind::Enable => {
            let input = if disables_high(timing_type, sense)? { Edge::Fall } else { Edge::Rise };
            let output = if driven.context("an enable point without its driven level")? { Edge::Rise } else { Edge::Fall };
            Ok(vec![(output, 0, input)])
        }
        other => bail!("a {:?} point records no output edge", other),
    }
}

/// True when a three-state arc's related pin turns the driver off at its high level
pub fn disables_high(timing_type: TimingType, sense: Sense) -> Result<bool> {
    match timing_type {
        TimingType::ThreeStateEnable => Ok(sense == Sense::NegativeUnate),
        TimingType::ThreeStateDisable => Ok(sense == Sense::PositiveUnate),
        TimingType::Combinational => bail!("a combinational arc does not switch a three-state driver"),
    }
}

/// Measures a point of any kind from the waveform files in `dir`: an enable or disable point in its one
/// window, a capacitance point's rising charge in window 0 and its falling charge in window 1
pub fn measure_any(dir: &Path, header: &KitHeader, vdd: f64, arc: &Arc, point: &PointSpec, grid: &Grid) -> Result<Measure> {
    if point.kind == PointKind::Edges {
        return Ok(Measure::Edges(measure_point(dir, header, vdd, arc, point, grid.settle_tolerance)?));
    }
    let (wave, (from, to)) = read_point(dir, header, point, 0)?;
    let output = arc.output.to_ascii_lowercase();
    let related = arc.related_pin.to_ascii_lowercase();
    let input_current = wave.column(&format!("i(vpin_{})", related))?;
    match point.kind {
        PointKind::Enable => {
            let recorded = recorded_edges(arc.timing_type, arc.sense, PointKind::Enable, arc.states[point.state].driven).with_context(|| format!("arc {}", arc.key()))?;
            let (output_edge, window, input_edge) = recorded[0];
            if window != 0 {
                bail!("an enable point records its edge in window {}, not in its one transient", window);
            }
            Ok(Measure::Enable(edge_in_window(&columns(&wave, arc)?, header, vdd, input_edge, output_edge, from, to, full_swing(header, point.slew), grid.settle_tolerance)?))
        }
        PointKind::Disable => {
            let input_edge = if disabling_level(arc)? { Edge::Rise } else { Edge::Fall };
            let threshold = match input_edge {
                Edge::Rise => header.input_threshold_pct_rise,
                Edge::Fall => header.input_threshold_pct_fall,
            };
            let input = wave.column(&format!("v({})", related))?;
            let current = wave.column(&format!("i(vhold_{})", output))?;
            let found = measure::disable_delay(&wave.time, input, current, input_edge, vdd, fraction(threshold), grid.disable_share, from, to)?;
            Ok(Measure::Disable(DisableRecord {
                delay: found.delay,
                enabled_current: found.enabled_current,
                input_charge: -measure::integrate(&wave.time, input_current, from, to)?,
            }))
        }
        PointKind::Capacitance => {
            let current = wave.column(&format!("i(vhold_{})", output))?;
            let rise = -measure::integrate(&wave.time, current, from, to)? / vdd;
            let (falling, (from, to)) = read_point(dir, header, point, 1)?;
            let current = falling.column(&format!("i(vhold_{})", output))?;
            let fall = -measure::integrate(&falling.time, current, from, to)? / -vdd;
            if !(rise > 0.0 && fall > 0.0) {
                bail!("three-state output capacitance by charge is not positive: rise {:.4e} F, fall {:.4e} F", rise, fall);
            }
            Ok(Measure::Capacitance { rise, fall })
        }
        PointKind::Release => {
            // The related pin turns the driver off, and the output, driven at a rail until then, is
            // left to its load; only the pin's receiver capacitance is taken
            let input_edge = if disabling_level(arc)? { Edge::Rise } else { Edge::Fall };
            let input = wave.column(&format!("v({})", related))?;
            let driven = arc.states[point.state].driven.with_context(|| format!("a release point of {} without its driven level", arc.key()))?;
            let rail = if driven { vdd } else { 0.0 };
            let start = measure::value_at(&wave.time, wave.column(&format!("v({})", output))?, from)?;
            if !measure::settled(start, rail, vdd, grid.settle_tolerance) {
                bail!("output {} starts a release at {:.4} V, not driven at {:.4} V", arc.output, start, rail);
            }
            Ok(Measure::Release(receiver(&wave.time, input, input_current, header, vdd, input_edge, from, full_swing(header, point.slew))?))
        }
        PointKind::Edges => unreachable!(),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arcs::{self, Arc};
    use crate::config::{Cell, Config, OutputPin};

    const PS: f64 = 1e-12;
    const VDD: f64 = 1.8;

    // 60 ps of slew is a 100 ps ramp from 10 ps; with a 400 ps hold every window ends at 510 ps
    const STOP_PS: usize = 510;

    fn header() -> KitHeader {
        crate::kit::read_header(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit/header.lib")).unwrap()
    }

    fn inverter() -> Arc {
        let cell = Cell { name: "sky130_fd_sc_hd__test".into(), inputs: vec!["A".into()], outputs: vec![OutputPin { name: "Y".into(), function: "!A".into(), three_state: None }] };
        arcs::enumerate(&cell).unwrap().remove(0)
    }

    fn point(kind: PointKind) -> PointSpec {
        PointSpec { kind, id: 3, arc: 0, state: 0, slew: 60.0 * PS, load: 1e-15, hold: 400.0 * PS, step: PS, entry: None }
    }

    /// Straight lines between (ps, V) corners, flat outside them
    fn level(corners: &[(f64, f64)], t: f64) -> f64 {
        let k = corners.partition_point(|c| c.0 <= t);
        if k == 0 {
            return corners[0].1;
        }
        if k == corners.len() {
            return corners[k - 1].1;
        }
        let ((t0, v0), (t1, v1)) = (corners[k - 1], corners[k]);
        v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    }

    /// A wrdata file of one window, sampled every picosecond up to `end` ps
    fn write(dir: &Path, window: usize, names: &str, columns: &[&dyn Fn(f64) -> f64], end: usize) {
        let mut text = format!("time {}\n", names);
        for k in 0..=end {
            let t = k as f64;
            let values: Vec<String> = columns.iter().map(|f| format!("{:e}", f(t))).collect();
            text.push_str(&format!("{:e} {}\n", t * PS, values.join(" ")));
        }
        std::fs::write(dir.join(point_file(3, window)), text).unwrap();
    }

    /// Window 0: A rises and Y falls from 100 to 300 ps; window 1: A falls and Y rises from 80 to 180 ps
    fn inverter_windows(dir: &Path) {
        let names = "v(a) v(y) i(vsup_vpwr) i(vpin_a)";
        let zero = |_: f64| 0.0;
        let a_rise = |t: f64| level(&[(10.0, 0.0), (110.0, VDD)], t);
        let y_fall = |t: f64| level(&[(100.0, VDD), (300.0, 0.0)], t);
        let a_fall = |t: f64| level(&[(10.0, VDD), (110.0, 0.0)], t);
        let y_rise = |t: f64| level(&[(80.0, 0.0), (180.0, VDD)], t);
        write(dir, 0, names, &[&a_rise, &y_fall, &zero, &zero], STOP_PS);
        write(dir, 1, names, &[&a_fall, &y_rise, &zero, &zero], STOP_PS);
    }

    fn near(measured: f64, expected: f64) -> bool {
        (measured - expected).abs() <= 0.01 * PS
    }

    #[test]
    fn every_window_is_one_transient_to_the_end_of_its_hold() {
        let header = header();
        let end = STOP_PS as f64 * PS;
        for (kind, count) in [(PointKind::Edges, 2), (PointKind::Capacitance, 2), (PointKind::Enable, 1), (PointKind::Disable, 1)] {
            let spec = point(kind);
            assert_eq!(transients(kind), count, "{:?}", kind);
            let (from, to) = window(&header, &spec);
            assert!(from == T0 && (to - end).abs() < 1e-21, "{:?}: window {:e} s to {:e} s", kind, from, to);
            assert!((simulated_time(&header, &spec) - count as f64 * end).abs() < 1e-21, "{:?}", kind);
        }
        assert_eq!(point_file(3, 1), "point_0003_w1.txt");
    }

    #[test]
    fn each_edge_is_measured_in_the_file_of_its_window() {
        let dir = tempfile::tempdir().unwrap();
        inverter_windows(dir.path());
        let measured = measure_point(dir.path(), &header(), VDD, &inverter(), &point(PointKind::Edges), 0.01).unwrap();

        // A crosses 50% at 60 ps in both windows; Y falls through 50% at 200 ps and rises through it at 130 ps
        assert_eq!((measured.input_rise.output_edge.as_str(), measured.input_fall.output_edge.as_str()), ("fall", "rise"));
        assert!(near(measured.input_rise.delay, 140.0 * PS) && near(measured.input_rise.slew, 120.0 * PS), "{:?}", measured.input_rise);
        assert!(near(measured.input_fall.delay, 70.0 * PS) && near(measured.input_fall.slew, 60.0 * PS), "{:?}", measured.input_fall);
        assert!(near(measured.input_fall.start_voltage, 0.0) && near(measured.input_rise.start_voltage, VDD));

        // the windows' files swapped: window 0's input never rises
        let (w0, w1) = (dir.path().join(point_file(3, 0)), dir.path().join(point_file(3, 1)));
        let first = std::fs::read(&w0).unwrap();
        std::fs::copy(&w1, &w0).unwrap();
        std::fs::write(&w1, first).unwrap();
        assert!(measure_point(dir.path(), &header(), VDD, &inverter(), &point(PointKind::Edges), 0.01).is_err());
    }

    #[test]
    fn a_missing_garbled_or_truncated_second_window_fails_the_point() {
        let header = header();
        let grid = Config::load(Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap().grid;
        let spec = point(PointKind::Edges);
        let dir = tempfile::tempdir().unwrap();
        let second = dir.path().join(point_file(3, 1));
        let measure = || measure_any(dir.path(), &header, VDD, &inverter(), &spec, &grid);
        inverter_windows(dir.path());
        assert!(measure().is_ok());

        std::fs::remove_file(&second).unwrap();
        let error = format!("{:#}", measure().unwrap_err());
        assert!(error.contains("window 1 of point 3"), "{error}");

        // a number that does not parse
        inverter_windows(dir.path());
        let text = std::fs::read_to_string(&second).unwrap();
        std::fs::write(&second, text.replacen("1.8e0", "1.8e0x", 1)).unwrap();
        let error = format!("{:#}", measure().unwrap_err());
        assert!(error.contains("not a finite number"), "{error}");

        // a file that ends before the stop time, and one cut inside its last row
        inverter_windows(dir.path());
        let text = std::fs::read_to_string(&second).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        std::fs::write(&second, lines[..STOP_PS - 20].join("\n") + "\n").unwrap();
        let error = format!("{:#}", measure().unwrap_err());
        assert!(error.contains("before its stop time"), "{error}");
        std::fs::write(&second, &text[..text.len() - 8]).unwrap();
        let error = format!("{:#}", measure().unwrap_err());
        assert!(error.contains("window 1 of point 3"), "{error}");

        // an empty file
        std::fs::write(&second, "").unwrap();
        let error = format!("{:#}", measure().unwrap_err());
        assert!(error.contains("empty"), "{error}");
    }

    #[test]
    fn a_capacitance_point_takes_each_charge_from_its_own_window() {
        let header = header();
        let grid = Config::load(Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap().grid;
        let cell = Config::load(Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap().cells.cell("ebufn_4").unwrap().clone();
        let arcs = arcs::enumerate(&cell).unwrap();
        let arc = arcs.iter().find(|a| a.timing_type == TimingType::ThreeStateDisable).unwrap();
        let spec = point(PointKind::Capacitance);
        let dir = tempfile::tempdir().unwrap();

        // The holding source pushes 5 fF x VDD into Z over the ramp, and pulls out 7 fF x VDD in window 1
        let names = "v(te_b) v(z) i(vsup_vpwr) i(vpin_te_b) i(vhold_z)";
        let zero = |_: f64| 0.0;
        let high = |_: f64| VDD;
        let into = |t: f64| if (10.0..110.0).contains(&t) { -5e-15 * VDD / (100.0 * PS) } else { 0.0 };
        let out = |t: f64| if (10.0..110.0).contains(&t) { 7e-15 * VDD / (100.0 * PS) } else { 0.0 };
        let rising = |t: f64| level(&[(10.0, 0.0), (110.0, VDD)], t);
        let falling = |t: f64| level(&[(10.0, VDD), (110.0, 0.0)], t);
        write(dir.path(), 0, names, &[&high, &rising, &zero, &zero, &into], STOP_PS);
        write(dir.path(), 1, names, &[&high, &falling, &zero, &zero, &out], STOP_PS);
        match measure_any(dir.path(), &header, VDD, arc, &spec, &grid).unwrap() {
            Measure::Capacitance { rise, fall } => {
                assert!((rise - 5e-15).abs() < 0.05e-15 && (fall - 7e-15).abs() < 0.05e-15, "rise {rise:e} F, fall {fall:e} F");
            }
            other => panic!("{:?}", other),
        }

        std::fs::remove_file(dir.path().join(point_file(3, 1))).unwrap();
        assert!(measure_any(dir.path(), &header, VDD, arc, &spec, &grid).is_err());

        // a disable point runs one transient, so it has no window 1 to read
        assert!(read_point(dir.path(), &header, &point(PointKind::Disable), 1).is_err());
        assert!(read_point(dir.path(), &header, &point(PointKind::Disable), 0).is_ok());
    }

    #[test]
    fn a_release_point_takes_the_pins_receiver_with_its_output_at_the_driven_rail() {
        let header = header();
        let config = Config::load(Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap();
        let cell = config.cells.cell("ebufn_4").unwrap().clone();
        let arcs = arcs::enumerate(&cell).unwrap();
        let arc = arcs.iter().find(|a| a.timing_type == TimingType::ThreeStateDisable).unwrap();
        let state = arc.states.iter().position(|s| s.driven == Some(true)).unwrap();
        let mut spec = point(PointKind::Release);
        spec.state = state;
        let dir = tempfile::tempdir().unwrap();

        // TE_B rises over 100 ps into 7 fF, with Z held high; 3 fF of it is charged by the crossing at 60 ps
        let names = "v(te_b) v(z) i(vsup_vpwr) i(vpin_te_b)";
        let zero = |_: f64| 0.0;
        let rising = |t: f64| level(&[(10.0, 0.0), (110.0, VDD)], t);
        let source = |t: f64| if (10.0..=60.0).contains(&t) { -6e-15 * 0.9 / (50.0 * PS) } else if (60.0..=110.0).contains(&t) { -8e-15 * 0.9 / (50.0 * PS) } else { 0.0 };
        let high = |_: f64| VDD;
        write(dir.path(), 0, names, &[&rising, &high, &zero, &source], STOP_PS);
        match measure_any(dir.path(), &header, VDD, arc, &spec, &config.grid).unwrap() {
            Measure::Release(r) => {
                assert!((r.first - 6e-15).abs() < 0.05e-15, "first {:e} F", r.first);
                assert!((r.full_swing - 7e-15).abs() < 0.05e-15, "full swing {:e} F", r.full_swing);
            }
            other => panic!("{:?}", other),
        }

        // Z 2% of VDD short of its rail when the ramp starts
        let short = |_: f64| 0.98 * VDD;
        write(dir.path(), 0, names, &[&rising, &short, &zero, &source], STOP_PS);
        let error = format!("{:#}", measure_any(dir.path(), &header, VDD, arc, &spec, &config.grid).unwrap_err());
        assert!(error.contains("not driven"), "{error}");

        // without the source's current
        let names = "v(te_b) v(z) i(vsup_vpwr)";
        write(dir.path(), 0, names, &[&rising, &high, &zero], STOP_PS);
        assert!(measure_any(dir.path(), &header, VDD, arc, &spec, &config.grid).is_err());
    }
}
