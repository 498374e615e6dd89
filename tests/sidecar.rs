// ---------------------------------------------------------------------------
// sidecar.rs  waveform sidecar against ngspice, OpenSTA, Yosys and the Liberty
// ---------------------------------------------------------------------------

use egwave::config::Config;
use egwave::index::CornerIndex;
use egwave::kit::KitHeader;
use egwave::measure::Edge;
use egwave::model::{CellModel, PointKind, PointRecord, PointSpec};
use egwave::sidecar::{self, WavePoints, FRACTIONS};
use egwave::{flow, spice};
use std::path::{Path, PathBuf};

const CELL: &str = "sky130_fd_sc_hd__clkinv_8";
const CORNER: &str = "tt_025C_1v80";

// ---------------------------------------------------------------------------
// Shared helpers
// ---------------------------------------------------------------------------

mod common;
use common::{meas_value, pdk_root, read, root};

fn lib_dir() -> PathBuf {
    root().join("build/lib").join(CORNER)
}

fn liberty_text() -> String {
    read(&lib_dir().join(format!("egwave_{}.lib", CORNER)))
}

fn sidecar_path() -> PathBuf {
    lib_dir().join(format!("egwave_{}.ecsm.lib", CORNER))
}

fn sidecar_text() -> String {
    let path = sidecar_path();
    assert!(path.is_file(), "no sidecar at {}; it is written by `egwave write`", path.display());
    read(&path)
}

/// Names of the `cell ("...")` groups, in file order
fn cell_names(text: &str) -> Vec<String> {
    text.lines()
        .filter_map(|line| line.trim_start().strip_prefix("cell (\""))
        .map(|rest| rest.split('"').next().unwrap().to_string())
        .collect()
}

/// Runs levels.sp on the point's own netlist and the stimulus of one window, the input ramping from `lo`
/// to `hi`, with the given .meas lines, and returns ngspice's output
fn levels_run(job: &Path, spec: &PointSpec, vdd: f64, (lo, hi): (f64, f64), folder: &str, measures: &str) -> String {
    let deck = read(&root().join("tests/cases/sidecar/levels.sp"))
        .replace("{{ pdk_root }}", &pdk_root().to_string_lossy())
        .replace("{{ netlist }}", &job.join(spice::NETLIST_FILE).to_string_lossy())
        .replace("{{ cell }}", CELL)
        .replace("{{ vdd }}", &format!("{:e}", vdd))
        .replace("{{ slew }}", &format!("{:e}", spec.slew))
        .replace("{{ hold }}", &format!("{:e}", spec.hold))
        .replace("{{ lo }}", &format!("{:e}", lo))
        .replace("{{ hi }}", &format!("{:e}", hi))
        .replace("{{ load }}", &format!("{:e}", spec.load))
        .replace("{{ step }}", &format!("{:e}", spec.step))
        .replace("{{ measures }}", measures);
    assert!(!deck.contains("{{"), "levels.sp holds a placeholder the test does not fill");
    common::run_ngspice(&common::fresh_folder("sidecar", folder), "levels.sp", &deck)
}

/// Allowed difference of a crossing time: 0.1 ps or 0.1% of its time from the input's crossing
fn bound(span: f64) -> f64 {
    (1e-3 * span.abs()).max(0.1e-12)
}

/// Value at t, linear between the samples on either side
fn value_at(time: &[f64], v: &[f64], t: f64) -> f64 {
    let k = time.partition_point(|&sample| sample <= t).clamp(1, time.len() - 1);
    v[k - 1] + (t - time[k - 1]) / (time[k] - time[k - 1]) * (v[k] - v[k - 1])
}

/// Lowest and highest value over [from, to] as (time, voltage), the earlier one on a tie. The window
/// ends are taken as values interpolated at the ends, because a window end need not stand on a sample.
fn window_extremes(time: &[f64], v: &[f64], from: f64, to: f64) -> ((f64, f64), (f64, f64)) {
    let mut values = vec![(from, value_at(time, v, from))];
    values.extend(time.iter().zip(v).filter(|(&t, _)| t > from && t < to).map(|(&t, &value)| (t, value)));
    values.push((to, value_at(time, v, to)));
    let (mut lowest, mut highest) = (values[0], values[0]);
    for &(t, value) in &values {
        if value < lowest.1 {
            lowest = (t, value);
        }
        if value > highest.1 {
            highest = (t, value);
        }
    }
    (lowest, highest)
}

/// Lowest and highest sample value in [from, to]
fn sample_range(time: &[f64], v: &[f64], from: f64, to: f64) -> (f64, f64) {
    let inside = time.iter().zip(v).filter(|(&t, _)| t >= from && t <= to).map(|(_, &value)| value);
    inside.fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), value| (low.min(value), high.max(value)))
}

// ---------------------------------------------------------------------------
// One grid point of clkinv_8 against its waveform and .meas
// ---------------------------------------------------------------------------

/// The grid point at the first slew and load, and the rise and fall points that cell_waves gives for it
fn first_grid_point(header: &KitHeader, vdd: f64, band: f64) -> (PointRecord, WavePoints, WavePoints) {
    let results = root().join("build/results").join(CORNER).join(format!("{}.json", CELL));
    let model = CellModel::read(&results).unwrap_or_else(|e| panic!("{:#}; run `egwave characterise` first", e));
    let found: Vec<&PointRecord> = model.points.iter().filter(|r| r.spec.entry == Some((0, 0)) && r.spec.kind == PointKind::Edges).collect();
    assert_eq!(found.len(), 1, "{} grid points of {} at entry (0, 0), one expected", found.len(), CELL);

    let runs = root().join("build/runs").join(CORNER).join(model.short_name());
    let arcs = sidecar::cell_waves(&model, &runs, header, vdd, band).unwrap_or_else(|e| panic!("{:#}", e));
    assert_eq!(arcs.len(), 1, "an inverter has one arc");
    let first = |edge: Edge| {
        let set = arcs[0].sets.iter().find(|s| s.edge == edge).unwrap_or_else(|| panic!("no {} set", edge.name()));
        assert_eq!(set.slews[0], found[0].spec.slew, "the {} set's first slew is not the point's", edge.name());
        set.waves[0][0].clone()
    };
    (found[0].clone(), first(Edge::Rise), first(Edge::Fall))
}

#[test]
fn clkinv_8_points_match_its_waveform_and_ngspice_meas() {
    let config = Config::load(&root()).unwrap();
    let vdd = config.corner(CORNER).unwrap().vdd;
    let band = config.grid.settle_tolerance * vdd;
    let header = flow::kit_header(&pdk_root(), CORNER).unwrap_or_else(|e| panic!("{:#}", e));
    let (record, rise, fall) = first_grid_point(&header, vdd, band);
    let spec = &record.spec;

    // Raw waveforms: window 0 has the output falling, window 1 rising, each in a transient of its own
    let job = root().join("build/runs").join(CORNER).join("clkinv_8").join(&record.job);
    let window = |w: usize| flow::read_point(&job, &header, spec, w).unwrap_or_else(|e| panic!("{:#}", e));
    let edges = [(Edge::Fall, Edge::Rise, &fall, window(0)), (Edge::Rise, Edge::Fall, &rise, window(1))];

    // Start voltage, extremes and point order against the samples
    for (edge, _, points, (wave, (from, to))) in &edges {
        let (edge, points, from, to) = (*edge, *points, *from, *to);
        let output = wave.column("v(y)").unwrap();
        let name = edge.name();
        assert_eq!(points.edge, edge, "the {name} set holds a {} edge", points.edge.name());

        // The start point stands at the window start, so it gives the reference the points use
        let reference = from - points.start.time;

        // wrdata prints nine digits, so the breakpoint sample at a window start can print just before it
        let k = wave.time.partition_point(|&t| t < from * (1.0 - 1e-8));
        assert!((points.start.voltage - output[k]).abs() <= 1e-3, "{name}: start {:.6} V, sample at the window start {:.6} V", points.start.voltage, output[k]);

        // A settled output can have its extreme at the interpolated window end, off the samples by
        // a few nV, so the sample range is printed beside the values checked; an extreme after the
        // settle time within CREEP of the final voltage is the final point
        let (lowest, highest) = window_extremes(&wave.time, output, from, to);
        let (low_sample, high_sample) = sample_range(&wave.time, output, from, to);
        for (what, ours, expected, sample) in [("lowest", points.lowest, lowest, low_sample), ("highest", points.highest, highest, high_sample)] {
            println!("{name} {what}: {:.9} V at {:.4} ps, window {:.9} V, samples {:.9} V", ours.voltage, ours.time * 1e12, expected.1, sample);
            if ours == points.settled {
                // creep after the settle time within CREEP of the final voltage is the final point, at
                // the window's final voltage; the creep can pass below or above it by a few nV
                let final_value = value_at(&wave.time, output, to);
                assert!((ours.voltage - final_value).abs() <= 1e-9, "{name}: {what} taken as the final point at {:.9} V, the window's final voltage {:.9} V", ours.voltage, final_value);
                let settled_at = points.settled.time + reference;
                assert!(expected.0 > settled_at, "{name}: {what} stands at the settle time, but the window's is at {:e} s, before it", expected.0);
                assert!((expected.1 - points.settled.voltage).abs() <= sidecar::CREEP, "{name}: {what} stands at the settle time, but the window's {:.6} V lies further than CREEP from the final voltage", expected.1);
            } else {
                assert!((ours.voltage - expected.1).abs() <= 1e-9, "{name}: {what} {:.9} V, the window's {:.9} V", ours.voltage, expected.1);
                assert!((ours.time + reference - expected.0).abs() <= 1e-15, "{name}: {what} at {:e} s, the window's at {:e} s", ours.time + reference, expected.0);
            }
        }

        let ordered = points.points().unwrap_or_else(|e| panic!("{name}: {:#}", e));
        assert!(ordered.windows(2).all(|pair| pair[1].time > pair[0].time), "{name}: points are not in strictly increasing time order");
    }

    // Overshoot of the falling output and undershoot of the rising one, each before the middle crossing
    let middle = FRACTIONS.iter().position(|&f| f == 0.5).unwrap();
    println!("falling output: highest {:.4} V at {:.3} ps (VDD {:.2} V)", fall.highest.voltage, fall.highest.time * 1e12, vdd);
    println!("rising output:  lowest {:.4} V at {:.3} ps", rise.lowest.voltage, rise.lowest.time * 1e12);
    assert!(fall.highest.voltage > vdd && fall.highest.time < fall.fractions[middle].time, "the falling output does not rise above VDD before it falls");
    assert!(rise.lowest.voltage < 0.0 && rise.lowest.time < rise.fractions[middle].time, "the rising output does not dip below ground before it rises");

    // Second run of the same stimulus with one .meas line a level
    let threshold = |edge: Edge| {
        let pct = match edge {
            Edge::Rise => header.input_threshold_pct_rise,
            Edge::Fall => header.input_threshold_pct_fall,
        };
        pct / 100.0 * vdd
    };
    let mut log = String::new();
    for (edge, input, points, _) in &edges {
        let mut measures = format!(".meas tran input_{} when v(a)={:e} {}=1\n", input.name(), threshold(*input), input.name());
        for (f, p) in FRACTIONS.iter().zip(&points.fractions) {
            let name = format!("{}_{:02.0}", edge.name(), f * 100.0);
            measures += &format!(".meas tran {name} when v(y)={:e} {}=1\n", p.voltage, edge.name());
        }
        let levels = if *input == Edge::Rise { (0.0, vdd) } else { (vdd, 0.0) };
        log += &levels_run(&job, spec, vdd, levels, &format!("clkinv_8_levels_{}", edge.name()), &measures);
    }

    // Comparison, absolute times
    println!("slew {:.2} ps, load {:.4} fF, step {:.4} ps", spec.slew * 1e12, spec.load * 1e15, spec.step * 1e12);
    println!("{:<10} {:>10} {:>12} {:>12} {:>10} {:>9}", "point", "level V", "ours ps", ".meas ps", "diff fs", "bound fs");
    for (edge, input, points, (_, (from, _))) in &edges {
        let (edge, input, points, from) = (*edge, *input, *points, *from);
        let name = format!("input_{}", input.name());
        let (ours, meas) = (from - points.start.time, meas_value(&log, &name));
        println!("{:<10} {:>10.6} {:>12.5} {:>12.5} {:>10.3} {:>9.1}", name, threshold(input), ours * 1e12, meas * 1e12, (ours - meas) * 1e15, bound(0.0) * 1e15);
        assert!((ours - meas).abs() <= bound(0.0), "{name}: the points' reference {ours:e} s, .meas {meas:e} s");

        for (f, p) in FRACTIONS.iter().zip(&points.fractions) {
            let name = format!("{}_{:02.0}", edge.name(), f * 100.0);
            let (ours, meas) = (p.time + from - points.start.time, meas_value(&log, &name));
            println!("{:<10} {:>10.6} {:>12.5} {:>12.5} {:>10.3} {:>9.1}", name, p.voltage, ours * 1e12, meas * 1e12, (ours - meas) * 1e15, bound(p.time) * 1e15);
            assert!((ours - meas).abs() <= bound(p.time), "{name}: ours {ours:e} s, .meas {meas:e} s");
        }
    }

    // A swapped edge must fall outside the bound at this point
    let since_input = |edge: &str, input: &str| meas_value(&log, &format!("{edge}_50")) - meas_value(&log, input);
    let (meas_fall, meas_rise) = (since_input("fall", "input_rise"), since_input("rise", "input_fall"));
    let (ours_fall, ours_rise) = (fall.fractions[middle].time, rise.fractions[middle].time);
    println!("50% points from the input: fall {:.4} ps, rise {:.4} ps", ours_fall * 1e12, ours_rise * 1e12);
    assert!(
        (ours_fall - meas_rise).abs() > bound(ours_fall) && (ours_rise - meas_fall).abs() > bound(ours_rise),
        "the 50% points of both edges ({:.4} ps, {:.4} ps) are too close to catch a swap",
        ours_fall * 1e12,
        ours_rise * 1e12
    );
}

// ---------------------------------------------------------------------------
// The written sidecar in OpenSTA, Yosys and its own reader
// ---------------------------------------------------------------------------

#[test]
fn opensta_and_yosys_read_the_sidecar_with_no_warning() {
    let path = sidecar_path();
    let text = sidecar_text();

    // OpenSTA
    let dir = tempfile::tempdir().unwrap();
    let report = egwave::sta::run_script(dir.path(), &format!("read_liberty {{{}}}", path.display())).unwrap_or_else(|e| panic!("{:#}", e));
    let lower = report.to_ascii_lowercase();
    assert!(!lower.contains("warning") && !lower.contains("error"), "sta reported a warning or an error:\n{report}");

    // Yosys
    egwave::mapping::yosys_reads(&path).unwrap_or_else(|e| panic!("{:#}", e));

    // Same cells as the Liberty
    let (liberty_cells, sidecar_cells) = (cell_names(&liberty_text()), cell_names(&text));
    assert!(!liberty_cells.is_empty(), "the Liberty holds no cell");
    for cell in &liberty_cells {
        assert!(sidecar_cells.contains(cell), "{cell} is in the Liberty but not in the sidecar");
    }

    // Edges that the committed index leaves out after a voltage miss
    let committed = CornerIndex::read(&root(), CORNER).unwrap_or_else(|e| panic!("{:#}", e));
    let misses: Vec<(String, String, Edge)> = committed
        .cells
        .iter()
        .flat_map(|cell| cell.left_out.iter().filter(|m| !m.in_liberty()).map(move |m| (cell.name.clone(), m)))
        .map(|(cell, m)| {
            let edge = if m.table.ends_with("_rise") { Edge::Rise } else if m.table.ends_with("_fall") { Edge::Fall } else { panic!("{} names no edge", m.table) };
            (cell, m.arc().to_string(), edge)
        })
        .collect();

    let pending = egwave::report::parse_pending(&read(&root().join("signoff/pending"))).unwrap_or_else(|e| panic!("{:#}", e));

    // Every timing group reads, with its receiver tables and a set for each edge not left out
    let read = sidecar::read(&text).unwrap_or_else(|e| panic!("{:#}", e));
    assert!(!read.arcs.is_empty(), "the sidecar holds no timing group");
    let mut sets = 0;
    for arc in &read.arcs {
        let label = format!("{} {}", arc.cell, arc.key());
        let receiver = arc.receiver.as_ref().unwrap_or_else(|e| panic!("{label} receiver capacitance: {e}"));
        assert!(!receiver.is_empty(), "{label}: no ecsm_capacitance");
        let found = arc.sets.as_ref().unwrap_or_else(|e| panic!("{label}: {e}"));
        let edges: Vec<Edge> = found.iter().map(|s| s.edge).collect();
        if arc.timing_type == "three_state_disable" {
            assert!(edges.is_empty(), "{label}: a three_state_disable group holds waveforms");
            continue;
        }
        // an arc that failed playback leaves the sidecar, and signoff/pending names it
        if pending.iter().any(|row| row.key == egwave::playback::pending_key(&arc.cell, CORNER, &arc.key())) {
            assert!(edges.is_empty(), "{label}: listed as failing playback, but the sidecar holds its waveforms");
            println!("{label}: left out after playback, as signoff/pending lists");
            continue;
        }
        let left_out: Vec<Edge> = misses.iter().filter(|m| m.0 == arc.cell && m.1 == arc.key()).map(|m| m.2).collect();
        let expected: Vec<Edge> = [Edge::Rise, Edge::Fall].into_iter().filter(|e| !left_out.contains(e)).collect();
        assert_eq!(edges, expected, "{label}: sets of edges {:?}, expected {:?} (left out {:?})", edges, expected, left_out);
        for edge in &left_out {
            println!("{label}: {} set left out after a voltage miss, and absent", edge.name());
        }
        sets += found.len();
    }
    assert!(!read.pins.is_empty(), "the sidecar holds no input pin");
    for pin in &read.pins {
        let receiver = pin.receiver.as_ref().unwrap_or_else(|e| panic!("{} pin {} receiver capacitance: {e}", pin.cell, pin.pin));
        assert!(!receiver.is_empty(), "{} pin {}: no ecsm_capacitance", pin.cell, pin.pin);
    }
    println!("{} timing groups in {} cells read, {} waveform sets, {} input pins", read.arcs.len(), sidecar_cells.len(), sets, read.pins.len());
}

// ---------------------------------------------------------------------------
// NLDM tables of the sidecar against the Liberty
// ---------------------------------------------------------------------------

/// Lines after the leading comment and the library name line
fn after_name(text: &str, what: &str) -> Vec<String> {
    assert!(text.starts_with("/*"), "the {what} does not begin with a comment");
    let end = text.find("*/").unwrap_or_else(|| panic!("the {what}'s leading comment is not closed")) + 2;
    let mut lines = text[end..].lines().skip_while(|line| line.trim().is_empty());
    let name = lines.next().unwrap_or_default();
    assert!(name.starts_with("library (\""), "the {what}'s comment is followed by {name:?}, not its library line");
    lines.map(str::to_string).collect()
}

#[test]
fn every_sidecar_table_is_the_liberty_table() {
    let liberty = after_name(&liberty_text(), "Liberty");

    // Sidecar without its defines, waveform sets and receiver tables
    let mut sidecar = Vec::new();
    let (mut depth, mut blocks, mut receivers) = (0i64, 0, 0);
    for line in after_name(&sidecar_text(), "sidecar") {
        let trimmed = line.trim_start();
        if depth > 0 || trimmed.starts_with("ecsm_waveform_set (") || trimmed.starts_with("ecsm_capacitance (") {
            if depth == 0 && trimmed.starts_with("ecsm_waveform_set (") {
                blocks += 1;
            }
            if depth == 0 && trimmed.starts_with("ecsm_capacitance (") {
                receivers += 1;
            }
            depth += line.matches('{').count() as i64 - line.matches('}').count() as i64;
            assert!(depth >= 0, "unbalanced braces in an ecsm_waveform_set or ecsm_capacitance block");
            continue;
        }
        if trimmed.starts_with("define (") || trimmed.starts_with("define_group (") {
            continue;
        }
        sidecar.push(line);
    }
    assert_eq!(depth, 0, "the last ecsm_waveform_set or ecsm_capacitance block is not closed");
    assert!(blocks > 0, "the sidecar holds no ecsm_waveform_set");
    assert!(receivers > 0, "the sidecar holds no ecsm_capacitance");

    // Line by line
    if let Some(k) = (0..liberty.len().min(sidecar.len())).find(|&k| liberty[k] != sidecar[k]) {
        panic!("line {} after the library line differs:\n  Liberty {:?}\n  sidecar {:?}", k + 1, liberty[k], sidecar[k]);
    }
    assert_eq!(liberty.len(), sidecar.len(), "the Liberty holds {} lines after its name and the stripped sidecar {}", liberty.len(), sidecar.len());
    println!("{} lines equal after {} ecsm_waveform_set and {} ecsm_capacitance blocks were taken out", liberty.len(), blocks, receivers);
}
