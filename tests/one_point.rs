// ---------------------------------------------------------------------------
// one_point.rs  one flow point against .meas and a linear capacitor
// ---------------------------------------------------------------------------

use egwave::config::Config;
use egwave::extract::{self, Extraction};
use egwave::flow::{self, CellSetup, Settings};
use egwave::model::{PointKind, PointMeasure, PointSpec};
use egwave::{arcs, grid, kit};
use std::path::{Path, PathBuf};

const CELL: &str = "sky130_fd_sc_hd__clkinv_8";
const CORNER: &str = "tt_025C_1v80";

mod common;
use common::{meas_value, pdk_root, read, root};

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/one_point").join(name)
}

fn fresh_folder(name: &str) -> PathBuf {
    common::fresh_folder("one_point", name)
}

/// Runs one point of the inverter's single arc through render_job, run_job and measure_point
fn flow_point(netlist: String, folder: &str, point: &PointSpec) -> PointMeasure {
    let pdk_root = pdk_root();
    let config = Config::load(&root()).unwrap();
    let corner = config.corner(CORNER).unwrap();
    let header = kit::read_header(&kit::kit_liberty_path(&pdk_root, flow::KIT_LIBRARY, CORNER).unwrap()).unwrap();
    let settings = Settings {
        root: root(),
        pdk_root: pdk_root.clone(),
        corner: CORNER.into(),
        cells: vec![CELL.into()],
        workers: 1,
        extraction: Extraction::C,
    };

    let cell = config.cells.cell(CELL).unwrap().clone();
    let arcs = arcs::enumerate(&cell).unwrap();
    assert_eq!(arcs.len(), 1, "an inverter has one arc");
    assert_eq!(arcs[0].states.len(), 1, "an inverter arc has one side state");
    let ports = extract::kit_ports(&pdk_root, CELL).unwrap();
    let setup = CellSetup { cell, arcs, netlist, ports, dir: fresh_folder(folder) };

    let dir = common::run_flow_job(&settings, &config, &setup, &header, "point", std::slice::from_ref(point));
    flow::measure_point(&dir, &header, corner.vdd, &setup.arcs[0], point, config.grid.settle_tolerance)
        .unwrap_or_else(|e| panic!("{:#}", e))
}

// ---------------------------------------------------------------------------
// Delay and slew against .meas
// ---------------------------------------------------------------------------

fn close(ours: f64, reference: f64) -> bool {
    (ours - reference).abs() <= (0.005 * reference.abs()).max(0.2e-12)
}

// The measures of each input edge, each run from its own operating point as the flow runs it
const INPUT_RISE: &str = "\
.meas tran delay_fall trig v(A) val={0.5*vdd} rise=1 targ v(Y) val={0.5*vdd} fall=1
.meas tran slew_fall  trig v(Y) val={0.8*vdd} fall=1 targ v(Y) val={0.2*vdd} fall=1";
const INPUT_FALL: &str = "\
.meas tran delay_rise trig v(A) val={0.5*vdd} fall=1 targ v(Y) val={0.5*vdd} rise=1
.meas tran slew_rise  trig v(Y) val={0.2*vdd} rise=1 targ v(Y) val={0.8*vdd} rise=1";

/// Runs meas.sp on the inverter at one point, once for each input edge, and returns ngspice's output
fn meas_run(folder: &str, netlist_path: &Path, slew: f64, hold: f64, load: f64, step: f64) -> String {
    let mut log = String::new();
    for (edge, lo, hi, measures) in [("rise", "0", "{vdd}", INPUT_RISE), ("fall", "{vdd}", "0", INPUT_FALL)] {
        let dir = fresh_folder(&format!("{}_{}", folder, edge));
        let deck = read(&case("meas.sp"))
            .replace("{{ pdk_root }}", &pdk_root().to_string_lossy())
            .replace("{{ netlist }}", &netlist_path.to_string_lossy())
            .replace("{{ cell }}", CELL)
            .replace("{{ slew }}", &format!("{:e}", slew))
            .replace("{{ hold }}", &format!("{:e}", hold))
            .replace("{{ lo }}", lo)
            .replace("{{ hi }}", hi)
            .replace("{{ load }}", &format!("{:e}", load))
            .replace("{{ step }}", &format!("{:e}", step))
            .replace("{{ measures }}", measures);
        assert!(!deck.contains("{{"), "meas.sp holds a placeholder the test does not fill");
        log += &common::run_ngspice(&dir, "meas.sp", &deck);
    }
    log
}

#[test]
fn clkinv_8_delay_and_slew_match_ngspice_meas() {
    let netlist_path = root().join("build/extracted").join(format!("{}.spice", CELL));
    let netlist = std::fs::read_to_string(&netlist_path)
        .unwrap_or_else(|e| panic!("no extracted netlist {} ({}); run `egwave extract` first", netlist_path.display(), e));
    let point = PointSpec { kind: PointKind::Edges, id: 0, arc: 0, state: 0, slew: 0.05e-9, load: 20e-15, hold: 1e-9, step: 0.5e-12, entry: None };

    // Flow
    let measured = flow_point(netlist, "clkinv_8_flow", &point);
    let (rise, fall) = measured.by_output();
    let ours = [("delay_fall", fall.delay), ("slew_fall", fall.slew), ("delay_rise", rise.delay), ("slew_rise", rise.slew)];

    // Second run with .meas
    let log = meas_run("clkinv_8_meas", &netlist_path, point.slew, point.hold, point.load, point.step);

    // Comparison
    for (name, value) in ours {
        let reference = meas_value(&log, name);
        println!("{:<10}  ours {:.4} ps  .meas {:.4} ps", name, value * 1e12, reference * 1e12);
        assert!(close(value, reference), "{}: ours {:.4e} s, .meas {:.4e} s", name, value, reference);
    }

    // A swapped edge must fall outside the tolerance at this point
    let (meas_rise, meas_fall) = (meas_value(&log, "delay_rise"), meas_value(&log, "delay_fall"));
    assert!(!close(rise.delay, meas_fall) && !close(fall.delay, meas_rise), "rise and fall delays are too close to catch a swap");
}

// ---------------------------------------------------------------------------
// Pin capacitance of a linear capacitor
// ---------------------------------------------------------------------------

/// Rise and fall capacitance by charge, as build_model takes them
fn linear_pin_capacitance(value: &str) -> (f64, f64) {
    let text = read(&case("linear_cap.spice"));
    let line = "C1 A VGND 10f";
    assert!(text.contains(line), "linear_cap.spice lacks the line {:?}", line);
    let netlist = text.replace(line, &format!("C1 A VGND {}", value));

    let config = Config::load(&root()).unwrap();
    let grid = &config.grid;
    let slews = grid::geometric(grid.slew_first_ns, grid.slew_last_ns, grid.slew_points).unwrap();
    let point = PointSpec {
        kind: PointKind::Edges,
        id: 0,
        arc: 0,
        state: 0,
        slew: slews[grid.capacitance_slew_point] * 1e-9,
        load: grid.load_first_pf * 1e-12,
        hold: 1e-9,
        step: 0.5e-12,
        entry: None,
    };
    let measured = flow_point(netlist, &format!("linear_cap_{}", value), &point);
    let vdd = config.corner(CORNER).unwrap().vdd;
    (measured.input_rise.input_charge / vdd, measured.input_fall.input_charge / -vdd)
}

#[test]
fn linear_capacitor_gives_its_own_value() {
    for (value, farads) in [("10f", 10e-15), ("20f", 20e-15)] {
        let (rise, fall) = linear_pin_capacitance(value);
        println!("C1 {:<4}  C_rise {:.4} fF  C_fall {:.4} fF", value, rise * 1e15, fall * 1e15);
        for (edge, measured) in [("rise", rise), ("fall", fall)] {
            assert!(
                (measured - farads).abs() <= 0.01 * farads,
                "C1 {}: {} capacitance {:.4e} F, expected {:.4e} F",
                value,
                edge,
                measured,
                farads
            );
        }
    }
}

// ---------------------------------------------------------------------------
// max_capacitance against a second simulation
// ---------------------------------------------------------------------------

#[test]
fn clkinv_8_max_capacitance_gives_the_default_max_transition() {
    let results = root().join("build/results").join(CORNER).join(format!("{}.json", CELL));
    let text = std::fs::read_to_string(&results).unwrap_or_else(|e| panic!("cannot read {}: {}; run `egwave characterise` first", results.display(), e));
    let record: serde_json::Value = serde_json::from_str(&text).expect("results do not parse");
    let output = &record["outputs"][0];
    let load = output["max_capacitance"].as_f64().expect("no max_capacitance in the results");
    let binding = output["max_capacitance_arc"].as_str().expect("no binding arc in the results");
    let header = kit::read_header(&kit::kit_liberty_path(&pdk_root(), flow::KIT_LIBRARY, CORNER).unwrap()).unwrap();
    let target = header.default_max_transition * header.time_unit_seconds;

    // Slowest slew of the grid into max_capacitance, long enough for a 1.5 ns edge to settle
    let config = Config::load(&root()).unwrap();
    let slowest = config.grid.slew_last_ns * 1e-9;
    let netlist_path = root().join("build/extracted").join(format!("{}.spice", CELL));
    let log = meas_run("clkinv_8_max_capacitance", &netlist_path, slowest, 12e-9, load, 5e-12);
    let (rise, fall) = (meas_value(&log, "slew_rise"), meas_value(&log, "slew_fall"));
    let (worst, edge) = if rise >= fall { (rise, "rise") } else { (fall, "fall") };
    println!("max_capacitance {:.4} pF: slew_rise {:.1} ps, slew_fall {:.1} ps", load * 1e12, rise * 1e12, fall * 1e12);
    assert!((worst - target).abs() <= 0.01 * target, "worst output slew {:.4e} s at max_capacitance, not {:.4e} s", worst, target);
    assert!(binding.ends_with(edge), "the search named {} but the slower edge is {}", binding, edge);
}
