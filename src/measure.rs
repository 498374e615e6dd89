// ---------------------------------------------------------------------------
// measure.rs  wrdata waveforms, crossings, extremes and charge
// ---------------------------------------------------------------------------

use std::fmt;
use std::path::Path;

use anyhow::{anyhow, bail, ensure, Context, Result};

// ---- Waveform file ----------------------------------------------------------

/// Transient vectors written by `wrdata` with `wr_singlescale` and
/// `wr_vecnames` set. `names` holds the vectors after time, in column order.
#[derive(Clone, Debug, PartialEq)]
pub struct Waveform {
    pub names: Vec<String>,
    pub time: Vec<f64>,
    pub columns: Vec<Vec<f64>>,
}

impl Waveform {
    /// Equal time points are accepted because ngspice can repeat a
    /// breakpoint. A last line without a line end is taken as a cut file.
    pub fn parse_wrdata(text: &str) -> Result<Self> {
        ensure!(!text.trim().is_empty(), "wrdata output is empty");
        let mut lines = text.lines().enumerate();

        // header
        let (_, header) = lines
            .next()
            .ok_or_else(|| anyhow!("wrdata output is empty"))?;
        let fields: Vec<&str> = header.split_whitespace().collect();
        let Some((&scale, vectors)) = fields.split_first() else {
            bail!("line 1 is blank, expected vector names (set wr_vecnames)");
        };
        if scale.parse::<f64>().is_ok() {
            bail!("line 1 holds numbers, not vector names (set wr_vecnames)");
        }
        ensure!(
            scale.eq_ignore_ascii_case("time"),
            "first column is `{scale}`, expected time from a transient"
        );
        ensure!(!vectors.is_empty(), "header names no vector after time");
        for (k, name) in vectors.iter().enumerate() {
            if name.eq_ignore_ascii_case("time") {
                bail!("header repeats `time`, so the file holds time/value pairs (set wr_singlescale)");
            }
            if vectors[..k]
                .iter()
                .any(|earlier| earlier.eq_ignore_ascii_case(name))
            {
                bail!("header names vector `{name}` twice");
            }
        }
        let names: Vec<String> = vectors.iter().map(|name| name.to_string()).collect();
        let width = names.len() + 1;

        // rows
        let mut time = Vec::new();
        let mut columns = vec![Vec::new(); names.len()];
        let mut blank_line = None;
        for (index, line) in lines {
            let number = index + 1;
            if line.trim().is_empty() {
                blank_line.get_or_insert(number);
                continue;
            }
            if let Some(blank) = blank_line {
                bail!("blank line {blank} inside the data (only one sweep is read)");
            }

            let fields: Vec<&str> = line.split_whitespace().collect();
            ensure!(
                fields.len() == width,
                "line {number} has {} fields, expected {width} (truncated row?)",
                fields.len()
            );
            let mut row = Vec::with_capacity(width);
            for (column, field) in fields.iter().enumerate() {
                let name = if column == 0 {
                    scale
                } else {
                    vectors[column - 1]
                };
                let value: f64 = field
                    .parse()
                    .ok()
                    .filter(|value: &f64| value.is_finite())
                    .ok_or_else(|| {
                        anyhow!("line {number}: {name} is not a finite number: `{field}`")
                    })?;
                row.push(value);
            }

            if let Some(&previous) = time.last() {
                ensure!(
                    row[0] >= previous,
                    "time decreases at line {number} ({previous:e} then {:e})",
                    row[0]
                );
            }
            time.push(row[0]);
            for (column, value) in columns.iter_mut().zip(&row[1..]) {
                column.push(*value);
            }
        }
        ensure!(!time.is_empty(), "no data rows after the header");

        let tail = &text[text.trim_end().len()..];
        ensure!(
            tail.contains('\n'),
            "last line has no line end, so the file is cut short"
        );

        Ok(Self {
            names,
            time,
            columns,
        })
    }

    pub fn read(path: &Path) -> Result<Self> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read waveform {}", path.display()))?;
        Self::parse_wrdata(&text).with_context(|| format!("in waveform {}", path.display()))
    }

    /// Names match without regard to case, as ngspice vector names do.
    pub fn column(&self, name: &str) -> Result<&[f64]> {
        if name.eq_ignore_ascii_case("time") {
            return Ok(&self.time);
        }
        self.names
            .iter()
            .position(|candidate| candidate.eq_ignore_ascii_case(name))
            .map(|k| self.columns[k].as_slice())
            .ok_or_else(|| {
                anyhow!(
                    "vector `{name}` is not in the waveform (it holds time, {})",
                    self.names.join(", ")
                )
            })
    }
}

// ---- Crossings --------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    /// The edge's Liberty word, as in `cell_rise` and `rise_transition`
    pub fn name(&self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

impl fmt::Display for Edge {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        formatter.write_str(match self {
            Edge::Rise => "rising",
            Edge::Fall => "falling",
        })
    }
}

// Every crossing of level in the direction of edge, in time order. A sample
// that lands on the level ends the crossing, so a plateau at the level counts
// once.
fn crossings<'a>(
    time: &'a [f64],
    v: &'a [f64],
    level: f64,
    edge: Edge,
) -> impl Iterator<Item = f64> + 'a {
    assert_eq!(
        time.len(),
        v.len(),
        "time and value vectors differ in length"
    );
    (1..v.len()).filter_map(move |k| {
        let (v0, v1) = (v[k - 1], v[k]);
        let crossed = match edge {
            Edge::Rise => v0 < level && v1 >= level,
            Edge::Fall => v0 > level && v1 <= level,
        };
        crossed.then(|| time[k - 1] + (level - v0) / (v1 - v0) * (time[k] - time[k - 1]))
    })
}

/// First time strictly after `after` where v crosses `level` in the
/// direction `edge`, interpolated between samples. None if the waveform ends
/// first.
pub fn crossing(time: &[f64], v: &[f64], level: f64, edge: Edge, after: f64) -> Option<f64> {
    crossings(time, v, level, edge).find(|&t| t > after)
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Transition {
    pub t50: f64,
    pub slew: f64,
}

/// Middle crossing and slew of one edge, with thresholds given as fractions
/// of the swing from v_low to v_high. The first slew threshold is the last
/// crossing before the middle one, so an earlier glitch is passed over.
#[allow(clippy::too_many_arguments)]
pub fn transition(
    time: &[f64],
    v: &[f64],
    edge: Edge,
    v_low: f64,
    v_high: f64,
    mid: f64,
    lower: f64,
    upper: f64,
    derate: f64,
    after: f64,
) -> Result<Transition> {
    ensure!(
        time.len() == v.len(),
        "time has {} samples, values {}",
        time.len(),
        v.len()
    );
    ensure!(
        v_high > v_low,
        "high level {v_high} V is not above low level {v_low} V"
    );
    ensure!(
        0.0 <= lower && lower <= mid && mid <= upper && upper <= 1.0 && lower < upper,
        "thresholds {lower}, {mid}, {upper} are not ordered within 0 to 1"
    );
    ensure!(
        derate.is_finite() && derate > 0.0,
        "slew derate {derate} is not positive"
    );

    let level = |fraction: f64| v_low + fraction * (v_high - v_low);
    let missing = |fraction: f64, from: &str| {
        anyhow!(
            "no {edge} {}% crossing ({:.4} V) {from}",
            fraction * 100.0,
            level(fraction)
        )
    };
    let (first, second) = match edge {
        Edge::Rise => (lower, upper),
        Edge::Fall => (upper, lower),
    };

    let t50 = crossing(time, v, level(mid), edge, after)
        .ok_or_else(|| missing(mid, &format!("after {after:e} s")))?;
    let t_first = crossings(time, v, level(first), edge)
        .take_while(|&t| t <= t50)
        .filter(|&t| t > after)
        .last()
        .ok_or_else(|| missing(first, &format!("between {after:e} s and {t50:e} s")))?;
    let t_second = crossings(time, v, level(second), edge)
        .find(|&t| t >= t50)
        .ok_or_else(|| missing(second, &format!("after {t50:e} s")))?;

    Ok(Transition {
        t50,
        slew: (t_second - t_first) / derate,
    })
}

// ---- Levels and charge ------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Extremes {
    pub start: f64,
    pub final_value: f64,
    pub lowest: f64,
    pub lowest_time: f64,
    pub highest: f64,
    pub highest_time: f64,
    pub swing: f64,
}

// Window checked against the waveform and clamped to it. wrdata prints nine
// significant digits, so a window end taken from the stop time can sit a
// rounding step past the last sample and is let through.
fn window(time: &[f64], v: &[f64], from: f64, to: f64) -> Result<(f64, f64)> {
    ensure!(
        time.len() == v.len(),
        "time has {} samples, values {}",
        time.len(),
        v.len()
    );
    ensure!(!time.is_empty(), "waveform has no samples");
    ensure!(
        from.is_finite() && to.is_finite() && from <= to,
        "window {from:e} s to {to:e} s is not an interval"
    );
    let (first, last) = (time[0], time[time.len() - 1]);
    let slack = 1e-8 * first.abs().max(last.abs());
    ensure!(
        from >= first - slack && to <= last + slack,
        "window {from:e} s to {to:e} s is outside the waveform ({first:e} s to {last:e} s)"
    );
    Ok((from.max(first).min(last), to.max(first).min(last)))
}

fn interpolate(time: &[f64], v: &[f64], t: f64) -> f64 {
    let above = time.partition_point(|&sample| sample <= t).max(1);
    if above >= time.len() {
        return v[time.len() - 1];
    }
    let below = above - 1;
    let fraction = (t - time[below]) / (time[above] - time[below]);
    (1.0 - fraction) * v[below] + fraction * v[above]
}

/// Value at time t, interpolated linearly between samples.
pub fn value_at(time: &[f64], v: &[f64], t: f64) -> Result<f64> {
    let (t, _) = window(time, v, t, t)?;
    Ok(interpolate(time, v, t))
}

// Samples strictly inside the window
fn inside(time: &[f64], from: f64, to: f64) -> std::ops::Range<usize> {
    let begin = time.partition_point(|&sample| sample <= from);
    let end = time.partition_point(|&sample| sample < to).max(begin);
    begin..end
}

/// Levels over [from, to] in absolute volts, with the end values
/// interpolated. Ties keep the earlier time.
pub fn extremes(time: &[f64], v: &[f64], from: f64, to: f64) -> Result<Extremes> {
    let (from, to) = window(time, v, from, to)?;
    let start = interpolate(time, v, from);
    let final_value = interpolate(time, v, to);

    let mut result = Extremes {
        start,
        final_value,
        lowest: start,
        lowest_time: from,
        highest: start,
        highest_time: from,
        swing: 0.0,
    };
    let samples = inside(time, from, to).map(|k| (time[k], v[k]));
    for (t, value) in samples.chain(std::iter::once((to, final_value))) {
        if value < result.lowest {
            result.lowest = value;
            result.lowest_time = t;
        }
        if value > result.highest {
            result.highest = value;
            result.highest_time = t;
        }
    }
    result.swing = result.highest - result.lowest;
    Ok(result)
}

/// Trapezoidal integral of i over [from, to], with the end samples
/// interpolated.
pub fn integrate(time: &[f64], i: &[f64], from: f64, to: f64) -> Result<f64> {
    let (from, to) = window(time, i, from, to)?;
    let mut previous = (from, interpolate(time, i, from));
    let mut sum = 0.0;
    let samples = inside(time, from, to).map(|k| (time[k], i[k]));
    for (t, value) in samples.chain(std::iter::once((to, interpolate(time, i, to)))) {
        sum += 0.5 * (value + previous.1) * (t - previous.0);
        previous = (t, value);
    }
    Ok(sum)
}

/// True when the end value lies within tol of the swing from the target.
pub fn settled(v_end: f64, target: f64, swing: f64, tol: f64) -> bool {
    (v_end - target).abs() <= tol * swing.abs()
}

// ---- Receiver capacitance ---------------------------------------------------

/// The two pieces of an input edge's receiver capacitance by charge (F), signed
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ReceiverPieces {
    /// charge from the start of the ramp to the threshold crossing, over the voltage moved
    pub first: f64,
    /// charge from the start of the ramp to its end, over the voltage moved
    pub full_swing: f64,
    /// the threshold crossing that ends the first piece
    pub crossing: f64,
}

/// Receiver capacitance of one edge of an input driven by a ramp from `ramp_start` to `ramp_end`: `v` is
/// the input's voltage and `into` the current that flows into the pin. The first piece ends at the
/// first crossing after the ramp's start of `threshold` (a fraction of the supply `vdd`), and the
/// full swing at the end of the ramp. Charge is the trapezoidal integral of `integrate`. A negative
/// value is returned as it is; a crossing that is not found inside the ramp, or an input that does not
/// move in the edge's direction, fails.
#[allow(clippy::too_many_arguments)]
pub fn receiver_pieces(time: &[f64], v: &[f64], into: &[f64], edge: Edge, vdd: f64, threshold: f64, ramp_start: f64, ramp_end: f64) -> Result<ReceiverPieces> {
    ensure!(
        time.len() == v.len() && time.len() == into.len(),
        "time has {} samples, the input's voltage {} and its current {}",
        time.len(),
        v.len(),
        into.len()
    );
    ensure!(vdd.is_finite() && vdd > 0.0, "supply {vdd} V is not positive");
    ensure!(threshold > 0.0 && threshold < 1.0, "threshold {threshold} is not a fraction between 0 and 1");
    ensure!(ramp_start < ramp_end, "the ramp from {ramp_start:e} s to {ramp_end:e} s is not an interval");
    let (ramp_start, ramp_end) = window(time, v, ramp_start, ramp_end)?;
    let level = threshold * vdd;
    let crossing = crossing(time, v, level, edge, ramp_start)
        .filter(|&t| t <= ramp_end)
        .ok_or_else(|| anyhow!("the input makes no {edge} crossing of {level:.4} V between {ramp_start:e} s and the end of its ramp at {ramp_end:e} s"))?;
    let start = interpolate(time, v, ramp_start);
    let sense = if edge == Edge::Rise { 1.0 } else { -1.0 };
    let piece = |to: f64, what: &str| -> Result<f64> {
        let moved = interpolate(time, v, to) - start;
        ensure!(moved * sense > 0.0, "the input moves {moved:.6} V by its {what} on a {edge} edge");
        let value = integrate(time, into, ramp_start, to)? / moved;
        ensure!(value.is_finite(), "the charge by its {what} is not a finite number");
        Ok(value)
    };
    Ok(ReceiverPieces { first: piece(crossing, "threshold crossing")?, full_swing: piece(ramp_end, "ramp's end")?, crossing })
}

// ---- Three-state disable ----------------------------------------------------

/// Smallest enabled current that defines a disable delay. A disabled driver
/// at mid-supply still leaks tens of nA, so the 10% level of a smaller
/// current would sit in its leakage.
pub const ENABLED_CURRENT_FLOOR: f64 = 1e-6;

// Input at rest on its start rail, as a fraction of vdd
const INPUT_AT_REST: f64 = 0.01;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct DisableMeasure {
    pub delay: f64,
    pub enabled_current: f64,
    pub input_crossing: f64,
}

// First fall of |i| to level on the segment, with i itself interpolated, so
// a current that changes sign within one step is timed where it passes
// through the level and not through zero
fn falls_to(t0: f64, i0: f64, t1: f64, i1: f64, level: f64) -> Option<f64> {
    let target = level.copysign(i0);
    let reached = if i0 > level {
        i1 <= target
    } else if i0 < -level {
        i1 >= target
    } else {
        false
    };
    reached.then(|| t0 + (target - i0) / (i1 - i0) * (t1 - t0))
}

/// Delay from the input's threshold crossing until the current that the
/// cell drives into a mid-supply source has fallen to `fraction` of its
/// enabled value, with thresholds as fractions of vdd.
///
/// The enabled value is the current at `from`, where the input must still
/// rest on its start rail. The deck holds the driver at its operating point
/// until the ramp starts, so that single value is the settled one. Only
/// magnitudes are compared, so a driver that sinks current is measured as one
/// that sources it. When the current has already fallen at the crossing, as
/// with a slow input, the end is its last fall before the crossing and the
/// delay is negative.
#[allow(clippy::too_many_arguments)]
pub fn disable_delay(
    time: &[f64],
    input: &[f64],
    current: &[f64],
    input_edge: Edge,
    vdd: f64,
    input_threshold: f64,
    fraction: f64,
    from: f64,
    to: f64,
) -> Result<DisableMeasure> {
    ensure!(
        time.len() == input.len() && time.len() == current.len(),
        "time has {} samples, input {}, current {}",
        time.len(),
        input.len(),
        current.len()
    );
    for (name, values) in [("time", time), ("input", input), ("current", current)] {
        if let Some(k) = values.iter().position(|value| !value.is_finite()) {
            bail!("{name} sample {k} is not a finite number ({})", values[k]);
        }
    }
    ensure!(
        vdd.is_finite() && vdd > 0.0,
        "supply {vdd} V is not positive"
    );
    ensure!(
        0.0 < input_threshold && input_threshold < 1.0,
        "input threshold {input_threshold} is not between 0 and 1"
    );
    ensure!(
        0.0 < fraction && fraction < 1.0,
        "current fraction {fraction} is not between 0 and 1"
    );
    let (from, to) = window(time, input, from, to)?;

    // enabled current
    let rail = match input_edge {
        Edge::Rise => 0.0,
        Edge::Fall => vdd,
    };
    let start = interpolate(time, input, from);
    ensure!(
        (start - rail).abs() <= INPUT_AT_REST * vdd,
        "input is at {start:.4} V at {from:e} s, not at rest on {rail} V before its {input_edge} edge"
    );
    let enabled = interpolate(time, current, from);
    ensure!(
        enabled.abs() >= ENABLED_CURRENT_FLOOR,
        "enabled current {enabled:e} A at {from:e} s is below the {ENABLED_CURRENT_FLOOR:e} A floor"
    );

    // input crossing
    let input_crossing = crossing(time, input, input_threshold * vdd, input_edge, from)
        .filter(|&t| t <= to)
        .ok_or_else(|| {
            anyhow!(
                "no {input_edge} {}% input crossing ({:.4} V) between {from:e} s and {to:e} s",
                input_threshold * 100.0,
                input_threshold * vdd
            )
        })?;

    // end of the fall
    let level = fraction * enabled.abs();
    let points: Vec<(f64, f64)> = std::iter::once((from, enabled))
        .chain(inside(time, from, to).map(|k| (time[k], current[k])))
        .chain(std::iter::once((to, interpolate(time, current, to))))
        .collect();
    let mut falls = points
        .windows(2)
        .filter_map(|pair| falls_to(pair[0].0, pair[0].1, pair[1].0, pair[1].1, level));
    let end = if interpolate(time, current, input_crossing).abs() > level {
        falls.find(|&t| t > input_crossing)
    } else {
        falls.take_while(|&t| t <= input_crossing).last()
    };
    let end = end.ok_or_else(|| {
        let lowest = points
            .iter()
            .filter(|point| point.0 >= input_crossing)
            .map(|point| point.1.abs())
            .fold(f64::INFINITY, f64::min);
        anyhow!(
            "current never falls to {}% of its enabled {enabled:e} A between the input crossing at {input_crossing:e} s and {to:e} s (lowest {:.2}%)",
            fraction * 100.0,
            100.0 * lowest / enabled.abs()
        )
    })?;

    Ok(DisableMeasure {
        delay: end - input_crossing,
        enabled_current: enabled,
        input_crossing,
    })
}

// ---- Tests ------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    const PS: f64 = 1e-12;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/measure")
            .join(name)
    }

    fn error_text(result: Result<impl fmt::Debug>) -> String {
        format!("{:#}", result.expect_err("expected an error"))
    }

    // 0 V until 50 ps, straight to 1.8 V at 150 ps, then flat to 300 ps
    fn ramp(edge: Edge) -> (Vec<f64>, Vec<f64>) {
        let mut time: Vec<f64> = (0..=300).step_by(7).map(|t| t as f64 * PS).collect();
        time.extend([50.0 * PS, 150.0 * PS, 300.0 * PS]);
        time.sort_by(f64::total_cmp);
        time.dedup();
        let rising: Vec<f64> = time
            .iter()
            .map(|&t| (1.8 * (t - 50.0 * PS) / (100.0 * PS)).clamp(0.0, 1.8))
            .collect();
        let v = match edge {
            Edge::Rise => rising,
            Edge::Fall => rising.iter().map(|value| 1.8 - value).collect(),
        };
        (time, v)
    }

    fn near(actual: f64, expected: f64, tolerance: f64) {
        assert!(
            (actual - expected).abs() <= tolerance,
            "got {actual:e}, expected {expected:e}"
        );
    }

    // ---- wrdata parsing ----

    #[test]
    fn reads_ngspice_singlescale_output() {
        let wave = Waveform::read(&case("wrdata_rc.txt")).unwrap();
        assert_eq!(wave.names, ["v(1)", "v(2)", "i(v1)"]);
        assert_eq!(wave.time.len(), 66);
        assert_eq!(wave.time[0], 0.0);
        assert_eq!(wave.time[65], 3e-10);
        assert_eq!(wave.column("v(1)").unwrap()[30], 1.8);
        assert_eq!(wave.column("V(2)").unwrap().len(), 66);
        assert_eq!(wave.column("time").unwrap(), wave.time.as_slice());

        let error = error_text(wave.column("v(9)"));
        assert!(error.contains("`v(9)`"), "{error}");
    }

    #[test]
    fn measures_ngspice_rc_step() {
        let wave = Waveform::read(&case("wrdata_rc.txt")).unwrap();
        let time = &wave.time;

        // source ramp runs 10 ps to 110 ps
        let input = wave.column("v(1)").unwrap();
        let edge = transition(time, input, Edge::Rise, 0.0, 1.8, 0.5, 0.2, 0.8, 1.0, 0.0).unwrap();
        near(edge.t50, 60.0 * PS, 1e-6 * PS);
        near(edge.slew, 60.0 * PS, 1e-6 * PS);

        // capacitor charge 10 fF * 1.8 V leaves through the source
        let output = wave.column("v(2)").unwrap();
        let current = wave.column("i(v1)").unwrap();
        let charge = integrate(time, current, 0.0, 3e-10).unwrap();
        let stored = 10e-15 * output[65];
        assert!(
            (charge + stored).abs() <= 1e-5 * stored,
            "charge {charge:e}, stored {stored:e}"
        );

        let levels = extremes(time, output, 0.0, 3e-10).unwrap();
        assert_eq!(levels.start, 0.0);
        assert_eq!(levels.lowest, 0.0);
        assert_eq!(levels.lowest_time, 0.0);
        assert_eq!(levels.highest, 1.8);
        assert_eq!(levels.highest_time, 2.81e-10);
        assert_eq!(levels.final_value, 1.8);
    }

    #[test]
    fn rejects_garbled_and_cut_files() {
        let error = error_text(Waveform::read(&case("wrdata_garbled.txt")));
        assert!(
            error.contains("line 14") && error.contains("v(2)"),
            "{error}"
        );

        let error = error_text(Waveform::read(&case("wrdata_truncated.txt")));
        assert!(error.contains("line 14 has 3 fields"), "{error}");

        let error = error_text(Waveform::read(&case("wrdata_pairs.txt")));
        assert!(error.contains("wr_singlescale"), "{error}");

        let error = error_text(Waveform::read(&case("wrdata_absent.txt")));
        assert!(error.contains("wrdata_absent.txt"), "{error}");
    }

    #[test]
    fn rejects_malformed_text() {
        let parse = |text: &str| error_text(Waveform::parse_wrdata(text));

        assert!(parse("").contains("empty"));
        assert!(parse(" \n\n").contains("empty"));
        assert!(parse(" time v(y)\n").contains("no data rows"));
        assert!(parse(" 0.0 1.0\n 1.0 1.0\n").contains("wr_vecnames"));
        assert!(parse(" frequency v(y)\n 1.0 2.0\n").contains("frequency"));
        assert!(parse(" time\n 0.0\n").contains("no vector"));
        assert!(parse(" time v(y) V(Y)\n 0 1 1\n").contains("twice"));
        assert!(parse(" time v(y)\n 0 1.0\n 1e-12 nan\n").contains("line 3"));
        assert!(parse(" time v(y)\n 0 1.0\n 1e-12 inf\n").contains("finite"));
        assert!(parse(" time v(y)\n 0 1.0\n 1e-12 1.0 2.0\n").contains("3 fields"));
        assert!(parse(" time v(y)\n 2e-12 1.0\n 1e-12 1.0\n").contains("time decreases"));
        assert!(parse(" time v(y)\n 0 1.0\n\n 1e-12 1.0\n").contains("blank line 3"));

        // right field count but no line end, as when the writer was stopped
        assert!(parse(" time v(y)\n 0 1.0\n 1e-12 1.7").contains("cut short"));
    }

    #[test]
    fn accepts_repeated_time_and_trailing_blank() {
        let wave =
            Waveform::parse_wrdata(" time v(y)\n 0 0\n 1e-12 0.5\n 1e-12 0.7\n 2e-12 1.0\n\n")
                .unwrap();
        assert_eq!(wave.time, [0.0, 1e-12, 1e-12, 2e-12]);
        near(
            crossing(
                &wave.time,
                wave.column("v(y)").unwrap(),
                0.6,
                Edge::Rise,
                0.0,
            )
            .unwrap(),
            1e-12,
            0.0,
        );
        near(
            crossing(
                &wave.time,
                wave.column("v(y)").unwrap(),
                0.85,
                Edge::Rise,
                0.0,
            )
            .unwrap(),
            1.5e-12,
            1e-24,
        );
    }

    // ---- crossings ----

    #[test]
    fn crossing_at_the_end_of_the_waveform() {
        let time = [0.0, 1.0, 2.0, 3.0];
        let v = [0.0, 1.0, 2.0, 3.0];
        near(
            crossing(&time, &v, 2.999, Edge::Rise, 0.0).unwrap(),
            2.999,
            1e-12,
        );
        assert_eq!(crossing(&time, &v, 3.0, Edge::Rise, 0.0), Some(3.0));
        assert_eq!(crossing(&time, &v, 3.001, Edge::Rise, 0.0), None);
        assert_eq!(crossing(&time, &v, 1.5, Edge::Fall, 0.0), None);

        // crossing must lie strictly after the start time
        near(
            crossing(&time, &v, 1.5, Edge::Rise, 1.499).unwrap(),
            1.5,
            1e-12,
        );
        assert_eq!(crossing(&time, &v, 1.5, Edge::Rise, 1.5), None);
    }

    #[test]
    fn crossing_picks_the_first_after_start() {
        let time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0];
        let v = [0.0, 1.0, 0.0, 1.0, 0.5, 0.0];
        assert_eq!(crossing(&time, &v, 0.5, Edge::Rise, -1.0), Some(0.5));
        assert_eq!(crossing(&time, &v, 0.5, Edge::Rise, 0.5), Some(2.5));
        assert_eq!(crossing(&time, &v, 0.5, Edge::Fall, 0.0), Some(1.5));
        assert_eq!(crossing(&time, &v, 0.5, Edge::Fall, 1.5), Some(4.0));
    }

    #[test]
    fn transition_of_linear_ramps() {
        for edge in [Edge::Rise, Edge::Fall] {
            let (time, v) = ramp(edge);
            let measured = transition(&time, &v, edge, 0.0, 1.8, 0.5, 0.2, 0.8, 1.0, 0.0).unwrap();
            near(measured.t50, 100.0 * PS, 1e-6 * PS);
            near(measured.slew, 60.0 * PS, 1e-6 * PS);

            // derate 0.6 gives the full ramp
            let derated = transition(&time, &v, edge, 0.0, 1.8, 0.5, 0.2, 0.8, 0.6, 0.0).unwrap();
            near(derated.slew, 100.0 * PS, 1e-6 * PS);
        }
    }

    #[test]
    fn transition_fails_on_wrong_or_partial_edge() {
        let (time, falling) = ramp(Edge::Fall);
        let error = error_text(transition(
            &time,
            &falling,
            Edge::Rise,
            0.0,
            1.8,
            0.5,
            0.2,
            0.8,
            1.0,
            0.0,
        ));
        assert!(error.contains("rising 50%"), "{error}");

        // stops at 70% of the swing
        let (time, rising) = ramp(Edge::Rise);
        let stalled: Vec<f64> = rising.iter().map(|value| value.min(1.26)).collect();
        let error = error_text(transition(
            &time,
            &stalled,
            Edge::Rise,
            0.0,
            1.8,
            0.5,
            0.2,
            0.8,
            1.0,
            0.0,
        ));
        assert!(error.contains("rising 80%"), "{error}");

        // edge already past its lower threshold at the start time
        let error = error_text(transition(
            &time,
            &rising,
            Edge::Rise,
            0.0,
            1.8,
            0.5,
            0.2,
            0.8,
            1.0,
            70.0 * PS,
        ));
        assert!(error.contains("rising 20%"), "{error}");

        assert!(transition(
            &time,
            &rising,
            Edge::Rise,
            1.8,
            0.0,
            0.5,
            0.2,
            0.8,
            1.0,
            0.0
        )
        .is_err());
        assert!(transition(
            &time,
            &rising,
            Edge::Rise,
            0.0,
            1.8,
            0.5,
            0.8,
            0.2,
            1.0,
            0.0
        )
        .is_err());
        assert!(transition(
            &time,
            &rising,
            Edge::Rise,
            0.0,
            1.8,
            0.5,
            0.2,
            0.8,
            0.0,
            0.0
        )
        .is_err());
    }

    #[test]
    fn transition_passes_over_an_early_glitch() {
        let time: Vec<f64> = [0.0, 10.0, 20.0, 30.0, 50.0, 150.0, 200.0]
            .iter()
            .map(|t| t * PS)
            .collect();
        let v = [0.0, 0.54, 0.0, 0.0, 0.0, 1.8, 1.8];
        let measured =
            transition(&time, &v, Edge::Rise, 0.0, 1.8, 0.5, 0.2, 0.8, 1.0, 0.0).unwrap();
        near(measured.t50, 100.0 * PS, 1e-6 * PS);
        near(measured.slew, 60.0 * PS, 1e-6 * PS);
    }

    // ---- extremes ----

    #[test]
    fn extremes_with_dip_and_bump_in_both_orders() {
        let time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0];

        let dip_first = [1.8, 1.8, -0.12, 0.9, 1.95, 1.8, 1.8];
        let levels = extremes(&time, &dip_first, 0.0, 6.0).unwrap();
        assert_eq!((levels.lowest, levels.lowest_time), (-0.12, 2.0));
        assert_eq!((levels.highest, levels.highest_time), (1.95, 4.0));
        near(levels.swing, 2.07, 1e-12);
        assert_eq!((levels.start, levels.final_value), (1.8, 1.8));

        let bump_first = [0.0, 0.0, 1.95, 0.9, -0.12, 0.0, 0.0];
        let levels = extremes(&time, &bump_first, 0.0, 6.0).unwrap();
        assert_eq!((levels.lowest, levels.lowest_time), (-0.12, 4.0));
        assert_eq!((levels.highest, levels.highest_time), (1.95, 2.0));
        near(levels.swing, 2.07, 1e-12);
        assert_eq!((levels.start, levels.final_value), (0.0, 0.0));
    }

    #[test]
    fn extremes_pick_the_deeper_of_two_in_both_orders() {
        let time = [0.0, 1.0, 2.0, 3.0, 4.0];
        for (v, lowest_time, highest_time) in [
            ([0.0, -0.1, 0.5, -0.2, 0.7], 3.0, 4.0),
            ([0.0, -0.2, 0.7, -0.1, 0.5], 1.0, 2.0),
        ] {
            let levels = extremes(&time, &v, 0.0, 4.0).unwrap();
            assert_eq!((levels.lowest, levels.lowest_time), (-0.2, lowest_time));
            assert_eq!((levels.highest, levels.highest_time), (0.7, highest_time));
        }
    }

    #[test]
    fn extremes_interpolate_window_ends() {
        let time = [0.0, 1.0, 2.0, 3.0, 4.0];
        let v = [0.0, 1.0, 3.0, 2.0, 0.0];
        let levels = extremes(&time, &v, 0.5, 3.5).unwrap();
        assert_eq!((levels.start, levels.final_value), (0.5, 1.0));
        assert_eq!((levels.lowest, levels.lowest_time), (0.5, 0.5));
        assert_eq!((levels.highest, levels.highest_time), (3.0, 2.0));
        assert_eq!(levels.swing, 2.5);

        // window inside one interval
        let levels = extremes(&time, &v, 1.25, 1.75).unwrap();
        assert_eq!((levels.lowest, levels.highest), (1.5, 2.5));
        assert_eq!((levels.lowest_time, levels.highest_time), (1.25, 1.75));

        assert!(extremes(&time, &v, -0.1, 3.0).is_err());
        assert!(extremes(&time, &v, 1.0, 4.1).is_err());
        assert!(extremes(&time, &v, 3.0, 1.0).is_err());
        assert!(extremes(&[], &[], 0.0, 0.0).is_err());
    }

    // ---- charge ----

    #[test]
    fn integrate_constant_current() {
        let time = [
            0.0, 0.13e-9, 0.4e-9, 0.41e-9, 0.77e-9, 0.9e-9, 1.2e-9, 1.3e-9,
        ];
        let current = [1e-3; 8];
        let charge = integrate(&time, &current, 0.05e-9, 1.05e-9).unwrap();
        assert!((charge - 1e-12).abs() <= 1e-12 * 1e-12, "charge {charge:e}");
    }

    #[test]
    fn integrate_piecewise_linear_current() {
        let time = [0.0, 1.0, 2.0, 4.0];
        let current = [0.0, 2.0, -2.0, 0.0];

        // 0.5..1 : 0.75, 1..2 : 0, 2..3 : -1.5
        near(integrate(&time, &current, 0.5, 3.0).unwrap(), -0.75, 1e-12);
        near(integrate(&time, &current, 0.0, 4.0).unwrap(), -1.0, 1e-12);
        assert_eq!(integrate(&time, &current, 1.5, 1.5).unwrap(), 0.0);

        assert!(integrate(&time, &current, -0.5, 1.0).is_err());
        assert!(integrate(&time, &current, 1.0, 4.5).is_err());
        assert!(integrate(&time, &current, 2.0, 1.0).is_err());
        assert!(integrate(&time, &current[..3], 0.0, 1.0).is_err());
    }

    #[test]
    fn window_end_rounded_past_the_last_sample() {
        let time = [0.0, 1e-10, 2.99999999e-10];
        let current = [1e-3; 3];
        near(
            integrate(&time, &current, 0.0, 3e-10).unwrap(),
            2.99999999e-13,
            1e-25,
        );
        near(value_at(&time, &current, 3e-10).unwrap(), 1e-3, 0.0);
        assert!(integrate(&time, &current, 0.0, 3.0001e-10).is_err());
        assert!(value_at(&time, &current, -1e-14).is_err());
    }

    // ---- three-state disable ----

    const TAU: f64 = 40.0 * PS;

    // Input ramp 50 ps to 150 ps (crossing at 100 ps) on a 1 ps grid, with a
    // current held at enabled until start, then decaying towards floor times
    // enabled
    fn decay(edge: Edge, enabled: f64, start: f64, floor: f64) -> (Vec<f64>, Vec<f64>, Vec<f64>) {
        let time: Vec<f64> = (0..=600).map(|t| t as f64 * PS).collect();
        let input = time
            .iter()
            .map(|&t| {
                let rising = (1.8 * (t - 50.0 * PS) / (100.0 * PS)).clamp(0.0, 1.8);
                match edge {
                    Edge::Rise => rising,
                    Edge::Fall => 1.8 - rising,
                }
            })
            .collect();
        let current = time
            .iter()
            .map(|&t| {
                let tail = (-(t - start).max(0.0) / TAU).exp();
                enabled * (floor + (1.0 - floor) * tail)
            })
            .collect();
        (time, input, current)
    }

    fn disable(time: &[f64], input: &[f64], current: &[f64], edge: Edge) -> Result<DisableMeasure> {
        disable_delay(time, input, current, edge, 1.8, 0.5, 0.1, 0.0, 600.0 * PS)
    }

    #[test]
    fn disable_delay_of_recorded_ebufn_4() {
        let path =
            Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/disable/ebufn_4_te_b_rise.txt");
        let wave = Waveform::read(&path).unwrap();
        let time = &wave.time;
        let input = wave.column("v(te_b)").unwrap();
        let last = time[time.len() - 1];

        // A high sources current into the 0.9 V source, A low sinks it
        for (name, sense) in [("i(vz_high)", 1.0), ("i(vz_low)", -1.0)] {
            let current = wave.column(name).unwrap();
            let measured =
                disable_delay(time, input, current, Edge::Rise, 1.8, 0.5, 0.1, 0.0, last).unwrap();
            println!(
                "{name}: enabled {:.2} uA, delay {:.3} ps",
                measured.enabled_current * 1e6,
                measured.delay / PS
            );
            assert_eq!(measured.enabled_current, current[0]);
            assert_eq!(measured.enabled_current.signum(), sense);

            // ramp from 50 ps over 100 ps / 0.6
            near(measured.input_crossing, (50.0 + 50.0 / 0.6) * PS, 1e-3 * PS);

            // raw samples, first at or past each level
            let crossed = time.iter().zip(input).position(|(_, &v)| v >= 0.9).unwrap();
            let fallen = (crossed..time.len())
                .find(|&k| current[k].abs() <= 0.1 * current[0].abs())
                .unwrap();
            let end = measured.input_crossing + measured.delay;
            assert!(measured.delay > 0.0, "delay {:e} s", measured.delay);
            assert!(
                time[fallen - 1] < end && end <= time[fallen],
                "end {end:e} s, samples {:e} s and {:e} s",
                time[fallen - 1],
                time[fallen]
            );
            near(measured.delay, time[fallen] - time[crossed], 3.0 * PS);
        }
    }

    #[test]
    fn disable_delay_of_exponential_decay() {
        let expected = TAU * 10f64.ln();
        for edge in [Edge::Rise, Edge::Fall] {
            for enabled in [213.7e-6, -636.9e-6] {
                let (time, input, current) = decay(edge, enabled, 100.0 * PS, 0.0);
                let measured = disable(&time, &input, &current, edge).unwrap();
                near(measured.input_crossing, 100.0 * PS, 1e-6 * PS);
                near(measured.delay, expected, 0.1 * PS);
                assert_eq!(measured.enabled_current, enabled);
            }
        }
    }

    #[test]
    fn disable_delay_before_the_crossing_is_negative() {
        // decay from 60 ps reaches 10% at 60 ps + tau ln 10, before the crossing
        let (time, input, current) = decay(Edge::Rise, 213.7e-6, 60.0 * PS, 0.0);
        let measured = disable(&time, &input, &current, Edge::Rise).unwrap();
        near(
            measured.delay,
            60.0 * PS + TAU * 10f64.ln() - 100.0 * PS,
            0.1 * PS,
        );
    }

    #[test]
    fn disable_delay_through_zero_in_one_step() {
        let time = [0.0, 1.0, 2.0, 3.0, 4.0];
        let input = [0.0, 0.0, 1.8, 1.8, 1.8];
        let current = [1e-3, 1e-3, 1e-3, -1e-3, -1e-3];
        let measured =
            disable_delay(&time, &input, &current, Edge::Rise, 1.8, 0.5, 0.1, 0.0, 4.0).unwrap();

        // input crosses at 1.5, current passes +10% at 2.45
        near(measured.delay, 2.45 - 1.5, 1e-12);
    }

    #[test]
    fn disable_delay_at_the_fraction_limit() {
        for enabled in [213.7e-6, -636.9e-6] {
            let (time, input, current) = decay(Edge::Rise, enabled, 100.0 * PS, 0.095);
            let measured = disable(&time, &input, &current, Edge::Rise).unwrap();
            near(measured.delay, TAU * (0.905f64 / 0.005).ln(), 0.1 * PS);

            let (time, input, current) = decay(Edge::Rise, enabled, 100.0 * PS, 0.105);
            let error = error_text(disable(&time, &input, &current, Edge::Rise));
            assert!(
                error.contains("never falls to 10%") && error.contains("10.50%"),
                "{error}"
            );
        }

        let (time, input, current) = decay(Edge::Rise, 213.7e-6, 100.0 * PS, 1.0);
        let error = error_text(disable(&time, &input, &current, Edge::Rise));
        assert!(error.contains("never falls"), "{error}");
    }

    #[test]
    fn disable_delay_at_the_current_floor() {
        for enabled in [1.01e-6, -1.01e-6] {
            let (time, input, current) = decay(Edge::Rise, enabled, 100.0 * PS, 0.0);
            assert!(disable(&time, &input, &current, Edge::Rise).is_ok());
        }
        for enabled in [0.99e-6, -0.99e-6, 0.0] {
            let (time, input, current) = decay(Edge::Rise, enabled, 100.0 * PS, 0.0);
            let error = error_text(disable(&time, &input, &current, Edge::Rise));
            assert!(error.contains("floor"), "{error}");
        }
    }

    #[test]
    fn disable_delay_needs_the_input_at_rest_and_crossing() {
        let (time, input, current) = decay(Edge::Rise, 213.7e-6, 100.0 * PS, 0.0);
        let measure = |input: &[f64], edge: Edge, from: f64, to: f64| {
            disable_delay(&time, input, &current, edge, 1.8, 0.5, 0.1, from, to)
        };

        // 1% of vdd is reached 1 ps into the ramp
        assert!(measure(&input, Edge::Rise, 50.9 * PS, 600.0 * PS).is_ok());
        let error = error_text(measure(&input, Edge::Rise, 51.1 * PS, 600.0 * PS));
        assert!(error.contains("not at rest"), "{error}");
        let error = error_text(measure(&input, Edge::Fall, 0.0, 600.0 * PS));
        assert!(error.contains("not at rest"), "{error}");

        // stalls at 49% of vdd, or crosses after the window
        let stalled: Vec<f64> = input.iter().map(|value| value.min(0.882)).collect();
        let error = error_text(measure(&stalled, Edge::Rise, 0.0, 600.0 * PS));
        assert!(error.contains("no rising 50% input crossing"), "{error}");
        let error = error_text(measure(&input, Edge::Rise, 0.0, 99.0 * PS));
        assert!(error.contains("no rising 50% input crossing"), "{error}");
    }

    #[test]
    fn disable_delay_rejects_garbled_input() {
        let (time, input, current) = decay(Edge::Rise, 213.7e-6, 100.0 * PS, 0.0);
        let n = time.len();

        let error = error_text(disable(&[], &[], &[], Edge::Rise));
        assert!(error.contains("no samples"), "{error}");
        for (a, b, c) in [(n - 1, n, n), (n, n - 1, n), (n, n, n - 1)] {
            let error = error_text(disable(&time[..a], &input[..b], &current[..c], Edge::Rise));
            assert!(error.contains("samples"), "{error}");
        }

        for column in 0..3 {
            let mut vectors = [time.clone(), input.clone(), current.clone()];
            vectors[column][120] = f64::NAN;
            let error = error_text(disable(&vectors[0], &vectors[1], &vectors[2], Edge::Rise));
            assert!(
                error.contains("sample 120 is not a finite number"),
                "{error}"
            );
        }

        // (vdd, threshold, fraction, window end) out of range, one at a time
        let call = |vdd: f64, threshold: f64, fraction: f64, to: f64| disable_delay(&time, &input, &current, Edge::Rise, vdd, threshold, fraction, 0.0, to);
        for (vdd, threshold, fraction, to) in [(1.8, 0.5, 1.0, 600.0 * PS), (1.8, 0.0, 0.1, 600.0 * PS), (0.0, 0.5, 0.1, 600.0 * PS), (1.8, 0.5, 0.1, 601.0 * PS)] {
            assert!(call(vdd, threshold, fraction, to).is_err(), "{} {} {} {:e} was accepted", vdd, threshold, fraction, to);
        }
    }

    // ---- receiver capacitance ----

    // A ramp from 10 ps to 110 ps on a 1 ps grid to 200 ps, and the current that `charge` puts into the pin
    fn receiver_case(edge: Edge, current: impl Fn(f64) -> f64) -> (Vec<f64>, Vec<f64>, Vec<f64>) {
        let time: Vec<f64> = (0..=200).map(|k| k as f64 * PS).collect();
        let rising: Vec<f64> = time.iter().map(|&t| (1.8 * (t - 10.0 * PS) / (100.0 * PS)).clamp(0.0, 1.8)).collect();
        let v = match edge {
            Edge::Rise => rising,
            Edge::Fall => rising.iter().map(|value| 1.8 - value).collect(),
        };
        let into = time.iter().map(|&t| current(t / PS)).collect();
        (time, v, into)
    }

    fn pieces(case: &(Vec<f64>, Vec<f64>, Vec<f64>), edge: Edge, end_ps: f64) -> Result<ReceiverPieces> {
        receiver_pieces(&case.0, &case.1, &case.2, edge, 1.8, 0.5, 10.0 * PS, end_ps * PS)
    }

    #[test]
    fn a_linear_capacitor_gives_its_value_for_both_pieces_and_edges() {
        // 10 fF charged by 1.8 V over 100 ps takes 180 uA, and gives it back on the fall
        let amps = 10e-15 * 1.8 / (100.0 * PS);
        for (edge, sign) in [(Edge::Rise, 1.0), (Edge::Fall, -1.0)] {
            let case = receiver_case(edge, |t| if (10.0..=110.0).contains(&t) { sign * amps } else { 0.0 });
            let found = pieces(&case, edge, 110.0).unwrap();
            near(found.first, 10e-15, 1e-20);
            near(found.full_swing, 10e-15, 1e-20);
            near(found.crossing, 60.0 * PS, 1e-6 * PS);
        }
    }

    #[test]
    fn a_current_that_turns_negative_before_the_threshold_gives_a_negative_first_piece() {
        // -300 uA for 20 ps, then +100 uA to the end of the ramp: -6 fC plus 3 fC by the crossing at
        // 60 ps over 0.9 V, and -6 fC plus 8 fC by 110 ps over 1.8 V
        let case = receiver_case(Edge::Rise, |t| if (10.0..30.0).contains(&t) { -300e-6 } else if (30.0..110.0).contains(&t) { 100e-6 } else { 0.0 });
        let found = pieces(&case, Edge::Rise, 110.0).unwrap();
        // each step of the current costs half a sample of charge in the trapezoids
        near(found.first, -3e-15 / 0.9, 0.3e-15 / 0.9);
        near(found.full_swing, 2e-15 / 1.8, 0.3e-15 / 1.8);
        assert!(found.first < 0.0 && found.full_swing > 0.0, "{found:?}");
    }

    #[test]
    fn unequal_rise_and_fall_keep_their_edges() {
        // 10 fF up and 20 fF down: a swapped edge would give 20 and 10
        let amps = 1.8 / (100.0 * PS);
        let rise = receiver_case(Edge::Rise, |t| if (10.0..=110.0).contains(&t) { 10e-15 * amps } else { 0.0 });
        let fall = receiver_case(Edge::Fall, |t| if (10.0..=110.0).contains(&t) { -20e-15 * amps } else { 0.0 });
        near(pieces(&rise, Edge::Rise, 110.0).unwrap().full_swing, 10e-15, 1e-20);
        near(pieces(&fall, Edge::Fall, 110.0).unwrap().full_swing, 20e-15, 1e-20);

        // the other edge's crossing is never made
        assert!(pieces(&rise, Edge::Fall, 110.0).is_err());
        assert!(pieces(&fall, Edge::Rise, 110.0).is_err());
    }

    #[test]
    fn the_first_piece_ends_at_the_given_threshold() {
        // 10 fF charged only until the 40% crossing at 50 ps: 7.2 fC over 0.72 V, then over 1.8 V by
        // the ramp's end, where the trapezoid after the step adds half a sample (0.09 fC)
        let amps = 10e-15 * 1.8 / (100.0 * PS);
        let case = receiver_case(Edge::Rise, |t| if (9.5..50.5).contains(&t) { amps } else { 0.0 });
        let found = receiver_pieces(&case.0, &case.1, &case.2, Edge::Rise, 1.8, 0.4, 10.0 * PS, 110.0 * PS).unwrap();
        near(found.crossing, 50.0 * PS, 1e-6 * PS);
        near(found.first, 10e-15, 1e-20);
        near(found.full_swing, 7.29e-15 / 1.8, 1e-20);
    }

    #[test]
    fn the_crossing_must_lie_within_the_ramp() {
        let case = receiver_case(Edge::Rise, |_| 1e-6);
        // the crossing at 60 ps: a ramp that ends there is taken, one that ends a picosecond short is not
        assert!(pieces(&case, Edge::Rise, 60.0).is_ok());
        let error = error_text(pieces(&case, Edge::Rise, 59.0));
        assert!(error.contains("no rising crossing"), "{error}");

        // a ramp past the waveform's end, or one that ends before it starts
        assert!(pieces(&case, Edge::Rise, 201.0).is_err());
        assert!(receiver_pieces(&case.0, &case.1, &case.2, Edge::Rise, 1.8, 0.5, 110.0 * PS, 10.0 * PS).is_err());
    }

    #[test]
    fn garbled_receiver_input_fails() {
        let case = receiver_case(Edge::Rise, |_| 1e-6);
        let short: Vec<f64> = case.2[..150].to_vec();
        assert!(receiver_pieces(&case.0, &case.1, &short, Edge::Rise, 1.8, 0.5, 10.0 * PS, 110.0 * PS).is_err());
        for (vdd, threshold) in [(0.0, 0.5), (f64::NAN, 0.5), (1.8, 0.0), (1.8, 1.0), (1.8, f64::NAN)] {
            assert!(receiver_pieces(&case.0, &case.1, &case.2, Edge::Rise, vdd, threshold, 10.0 * PS, 110.0 * PS).is_err(), "{vdd} V, {threshold}");
        }
        // a current sample that is not a number
        let mut garbled = case.2.clone();
        garbled[40] = f64::NAN;
        assert!(receiver_pieces(&case.0, &case.1, &garbled, Edge::Rise, 1.8, 0.5, 10.0 * PS, 110.0 * PS).is_err());
        // an input that stands still makes no crossing
        let still = vec![0.0; case.0.len()];
        assert!(receiver_pieces(&case.0, &still, &case.2, Edge::Rise, 1.8, 0.5, 10.0 * PS, 110.0 * PS).is_err());
    }

    // ---- settling ----

    #[test]
    fn settled_limit() {
        assert!(settled(1.781, 1.8, 2.0, 0.01));
        assert!(!settled(1.779, 1.8, 2.0, 0.01));
        assert!(settled(0.019, 0.0, -2.0, 0.01));
        assert!(!settled(-0.021, 0.0, 2.0, 0.01));
        assert!(!settled(f64::NAN, 0.0, 2.0, 0.01));
    }
}
