// ---------------------------------------------------------------------------
// point.rs  measurement of one point's waveform
// ---------------------------------------------------------------------------

use crate::arcs::{Arc, Sense, TimingType};
use crate::config::Grid;
use crate::kit::KitHeader;
use crate::measure::{self, Edge, Waveform};
use crate::model::{DisableRecord, EdgeMeasure, Measure, PointKind, PointMeasure, PointSpec};
use anyhow::{bail, Context, Result};
use std::path::Path;
use super::*;

pub(super) fn full_swing(header: &KitHeader, slew: f64) -> f64 {
    header.ramp_full_swing(slew / header.time_unit_seconds) * header.time_unit_seconds
}

pub(super) fn stop_time(header: &KitHeader, point: &PointSpec) -> f64 {
    T0 + 2.0 * (full_swing(header, point.slew) + point.hold)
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

// One output edge in a window, with its shape and the charges of the window
#[allow(clippy::too_many_arguments)]
pub(super) fn edge_in_window(
    columns: &Columns,
    header: &KitHeader,
    vdd: f64,
    input_edge: Edge,
    output_edge: Edge,
    from: f64,
    to: f64,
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
    })
}

/// A point's two windows, one for each edge of the related pin: the first from the start of the first
/// ramp, the second from the start of the second ramp, each to the start of the next
pub fn windows(header: &KitHeader, point: &PointSpec) -> [(f64, f64); 2] {
    let middle = T0 + full_swing(header, point.slew) + point.hold;
    [(T0, middle), (middle, stop_time(header, point))]
}

/// Start of the first ramp, and the time that each ramp takes from one rail to the other, at a slew
pub fn ramp(header: &KitHeader, slew: f64) -> (f64, f64) {
    (T0, full_swing(header, slew))
}

/// The waveform and its two windows
pub fn read_point(path: &Path, header: &KitHeader, point: &PointSpec) -> Result<(Waveform, [(f64, f64); 2])> {
    let wave = Waveform::read(path)?;
    let stop = stop_time(header, point);
    let end = *wave.time.last().context("empty waveform")?;
    if end < stop * (1.0 - 1e-6) {
        bail!("transient ended at {:.4e} s, before its stop time {:.4e} s", end, stop);
    }
    Ok((wave, windows(header, point)))
}

/// Measures one point's waveform file: both input edges, each with its output edge
pub fn measure_point(path: &Path, header: &KitHeader, vdd: f64, arc: &Arc, point: &PointSpec, settle_tolerance: f64) -> Result<PointMeasure> {
    let (wave, windows) = read_point(path, header, point)?;
    let columns = Columns {
        time: &wave.time,
        input: wave.column(&format!("v({})", arc.related_pin.to_ascii_lowercase()))?,
        output: wave.column(&format!("v({})", arc.output.to_ascii_lowercase()))?,
        input_current: wave.column(&format!("i(vpin_{})", arc.related_pin.to_ascii_lowercase()))?,
        supply_current: wave.column("i(vsup_vpwr)")?,
    };
    let mut edges = Vec::new();
    for (output_edge, window, input_edge) in recorded_edges(arc.timing_type, arc.sense, PointKind::Edges, None)? {
        let (from, to) = windows[window];
        edges.push(edge_in_window(&columns, header, vdd, input_edge, output_edge, from, to, settle_tolerance)?);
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
/// edges of a point of both edges, one in each window, and for an enable point the edge to the level
/// that its side state drives (`driven`), in the first window. Other points record no output edge.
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

/// Measures a point of any kind; enable, disable and capacitance points are read in the first window only
pub fn measure_any(path: &Path, header: &KitHeader, vdd: f64, arc: &Arc, point: &PointSpec, grid: &Grid) -> Result<Measure> {
    if point.kind == PointKind::Edges {
        return Ok(Measure::Edges(measure_point(path, header, vdd, arc, point, grid.settle_tolerance)?));
    }
    let (wave, windows) = read_point(path, header, point)?;
    let output = arc.output.to_ascii_lowercase();
    let related = arc.related_pin.to_ascii_lowercase();
    let input_current = wave.column(&format!("i(vpin_{})", related))?;
    let (from, to) = windows[0];
    match point.kind {
        PointKind::Enable => {
            let columns = Columns {
                time: &wave.time,
                input: wave.column(&format!("v({})", related))?,
                output: wave.column(&format!("v({})", output))?,
                input_current,
                supply_current: wave.column("i(vsup_vpwr)")?,
            };
            let recorded = recorded_edges(arc.timing_type, arc.sense, PointKind::Enable, arc.states[point.state].driven).with_context(|| format!("arc {}", arc.key()))?;
            let (output_edge, _, input_edge) = recorded[0];
            Ok(Measure::Enable(edge_in_window(&columns, header, vdd, input_edge, output_edge, from, to, grid.settle_tolerance)?))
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
            let rise = -measure::integrate(&wave.time, current, windows[0].0, windows[0].1)? / vdd;
            let fall = -measure::integrate(&wave.time, current, windows[1].0, windows[1].1)? / -vdd;
            if !(rise > 0.0 && fall > 0.0) {
                bail!("three-state output capacitance by charge is not positive: rise {:.4e} F, fall {:.4e} F", rise, fall);
            }
            Ok(Measure::Capacitance { rise, fall })
        }
        PointKind::Edges => unreachable!(),
    }
}
