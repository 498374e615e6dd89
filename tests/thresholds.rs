// ---------------------------------------------------------------------------
// thresholds.rs  measure_point picks thresholds by edge and sense
// ---------------------------------------------------------------------------

use egwave::arcs::{self, Arc, Sense};
use egwave::config::{Cell, OutputPin};
use egwave::flow;
use egwave::kit::{self, KitHeader};
use egwave::model::{PointKind, PointSpec};
use std::path::{Path, PathBuf};

const PS: f64 = 1e-12;
const VDD: f64 = 1.8;
const SETTLE_TOLERANCE: f64 = 0.01;

// Every corner of the straight edges is a sample, so only rounding is left. A
// threshold taken for the wrong edge or pin moves a result by tens of ps.
const TOLERANCE: f64 = 0.01 * PS;

// ---------------------------------------------------------------------------
// Kit header, arcs and point
// ---------------------------------------------------------------------------

/// The kit header with every delay threshold and every slew threshold different
fn header() -> KitHeader {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit/header.lib");
    let mut header = kit::read_header(&path).unwrap_or_else(|e| panic!("{:#}", e));
    header.input_threshold_pct_rise      = 40.0;
    header.input_threshold_pct_fall      = 60.0;
    header.output_threshold_pct_rise     = 55.0;
    header.output_threshold_pct_fall     = 45.0;
    header.slew_lower_threshold_pct_rise = 10.0;
    header.slew_upper_threshold_pct_rise = 90.0;
    header.slew_lower_threshold_pct_fall = 25.0;
    header.slew_upper_threshold_pct_fall = 75.0;
    header.slew_derate_from_library      = 1.0;
    header
}

fn single_arc(output: &str, function: &str, sense: Sense) -> Arc {
    let cell = Cell {
        name: "sky130_fd_sc_hd__test".into(),
        inputs: vec!["A".into()],
        outputs: vec![OutputPin { name: output.into(), function: function.into(), three_state: None }],
    };
    let mut arcs = arcs::enumerate(&cell).unwrap();
    assert_eq!(arcs.len(), 1, "{} = {} has one arc", output, function);
    assert_eq!(arcs[0].sense, sense);
    arcs.remove(0)
}

fn point() -> PointSpec {
    PointSpec { kind: PointKind::Edges, id: 0, arc: 0, state: 0, slew: 100.0 * PS, load: 1e-15, hold: 500.0 * PS, step: PS, entry: None }
}

// ---------------------------------------------------------------------------
// Waveform
// ---------------------------------------------------------------------------

// ramp_full_swing takes its span from the rise slew thresholds only, so the
// 100 ps table slew gives a 125 ps ramp on both input edges. Each window is a
// transient of its own: A starts at one rail, ramps from 10 ps to 135 ps and
// holds to 635 ps, the stop time. Window 0 has A rising, window 1 falling.
const RISING: [(f64, f64); 2] = [(10.0, 0.0), (135.0, VDD)];
const FALLING: [(f64, f64); 2] = [(10.0, VDD), (135.0, 0.0)];
const STOP_PS: f64 = 635.0;

/// Straight lines between (ps, V) corners, flat before the first and after the last
fn level(corners: &[(f64, f64)], t: f64) -> f64 {
    let (first, last) = (corners[0], corners[corners.len() - 1]);
    if t <= first.0 {
        return first.1;
    }
    if t >= last.0 {
        return last.1;
    }
    let k = corners.iter().position(|(corner, _)| *corner > t).unwrap();
    let ((t0, v0), (t1, v1)) = (corners[k - 1], corners[k]);
    v0 + (v1 - v0) * (t - t0) / (t1 - t0)
}

/// wrdata files of the arc's vectors in both windows, sampled every picosecond, with no current, in a
/// folder of the test's own
fn write_waves(name: &str, arc: &Arc, outputs: [&[(f64, f64)]; 2]) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("thresholds").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    let pin = arc.related_pin.to_ascii_lowercase();
    for (window, (input, output)) in [(&RISING, outputs[0]), (&FALLING, outputs[1])].into_iter().enumerate() {
        let mut text = format!("time v({}) v({}) i(vsup_vpwr) i(vpin_{})\n", pin, arc.output.to_ascii_lowercase(), pin);
        for k in 0..=STOP_PS as usize {
            let t = k as f64;
            text.push_str(&format!("{:e} {:e} {:e} 0 0\n", t * PS, level(input, t), level(output, t)));
        }
        std::fs::write(dir.join(flow::point_file(point().id, window)), text).unwrap();
    }
    dir
}

fn check(what: &str, measured: f64, expected: f64) {
    assert!(
        (measured - expected).abs() <= TOLERANCE,
        "{}: measured {:.4} ps, expected {:.4} ps",
        what,
        measured / PS,
        expected / PS
    );
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[test]
fn thresholds_all_differ() {
    let header = header();
    let delay = [
        header.input_threshold_pct_rise,
        header.input_threshold_pct_fall,
        header.output_threshold_pct_rise,
        header.output_threshold_pct_fall,
    ];
    let slew = [
        header.slew_lower_threshold_pct_rise,
        header.slew_lower_threshold_pct_fall,
        header.slew_upper_threshold_pct_rise,
        header.slew_upper_threshold_pct_fall,
    ];
    for set in [delay, slew] {
        for i in 0..set.len() {
            for j in 0..i {
                assert_ne!(set[i], set[j]);
            }
        }
    }

    // rise and fall slew spans differ too, so a swap changes a slew
    assert_ne!(slew[2] - slew[0], slew[3] - slew[1]);
    let full = header.ramp_full_swing(point().slew / header.time_unit_seconds) * header.time_unit_seconds;
    check("full swing of the input ramp", full, 125.0 * PS);
}

#[test]
fn positive_unate_thresholds() {
    let arc = single_arc("X", "A", Sense::PositiveUnate);

    // X rises from 200 to 400 ps in window 0 and falls from 75 to 375 ps in window 1
    let dir = write_waves("buffer", &arc, [&[(200.0, 0.0), (400.0, VDD)], &[(75.0, VDD), (375.0, 0.0)]]);
    let measured = flow::measure_point(&dir, &header(), VDD, &arc, &point(), SETTLE_TOLERANCE)
        .unwrap_or_else(|e| panic!("{:#}", e));

    // A rise at 40%: 10 + 0.40 * 125 = 60 ps
    // X rise at 55%: 200 + 0.55 * 200 = 310 ps, delay 310 - 60 = 250 ps
    // X rise 10% to 90%: 0.80 * 200 = 160 ps
    assert_eq!(measured.input_rise.output_edge, "rise");
    check("input rise delay", measured.input_rise.delay, 250.0 * PS);
    check("input rise slew", measured.input_rise.slew, 160.0 * PS);

    // A fall at 60%: 10 + 0.40 * 125 = 60 ps
    // X fall at 45%: 75 + 0.55 * 300 = 240 ps, delay 240 - 60 = 180 ps
    // X fall 75% to 25%: 0.50 * 300 = 150 ps
    assert_eq!(measured.input_fall.output_edge, "fall");
    check("input fall delay", measured.input_fall.delay, 180.0 * PS);
    check("input fall slew", measured.input_fall.slew, 150.0 * PS);
}

#[test]
fn negative_unate_thresholds() {
    let arc = single_arc("Y", "!A", Sense::NegativeUnate);

    // Y falls from 180 to 420 ps in window 0 and rises from 95 to 275 ps in window 1
    let dir = write_waves("inverter", &arc, [&[(180.0, VDD), (420.0, 0.0)], &[(95.0, 0.0), (275.0, VDD)]]);
    let measured = flow::measure_point(&dir, &header(), VDD, &arc, &point(), SETTLE_TOLERANCE)
        .unwrap_or_else(|e| panic!("{:#}", e));

    // A rise at 40%: 10 + 0.40 * 125 = 60 ps
    // Y fall at 45%: 180 + 0.55 * 240 = 312 ps, delay 312 - 60 = 252 ps
    // Y fall 75% to 25%: 0.50 * 240 = 120 ps
    assert_eq!(measured.input_rise.output_edge, "fall");
    check("input rise delay", measured.input_rise.delay, 252.0 * PS);
    check("input rise slew", measured.input_rise.slew, 120.0 * PS);

    // A fall at 60%: 10 + 0.40 * 125 = 60 ps
    // Y rise at 55%: 95 + 0.55 * 180 = 194 ps, delay 194 - 60 = 134 ps
    // Y rise 10% to 90%: 0.80 * 180 = 144 ps
    assert_eq!(measured.input_fall.output_edge, "rise");
    check("input fall delay", measured.input_fall.delay, 134.0 * PS);
    check("input fall slew", measured.input_fall.slew, 144.0 * PS);
}
