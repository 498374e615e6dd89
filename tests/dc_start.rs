// ---------------------------------------------------------------------------
// dc_start.rs  random-draw edges from a DC start against the tables
// ---------------------------------------------------------------------------

use egwave::arcs;
use egwave::config::Config;
use egwave::extract::{self, Extraction};
use egwave::flow::{self, CellSetup, Settings};
use egwave::kit::KitHeader;
use egwave::measure::Edge;
use egwave::model::{CellModel, PointKind, PointSpec, TableGroup};
use egwave::report;
use serde::Deserialize;
use std::path::PathBuf;

const CORNER: &str = "tt_025C_1v80";
const PS: f64 = 1e-12;

// The specification's bound on delay and slew: 5% or 2 ps, whichever is larger
const RELATIVE: f64 = 0.05;
const FLOOR: f64 = 2.0 * PS;

mod common;
use common::{meas_value, pdk_root, read, root};

// ---------------------------------------------------------------------------
// Case file
// ---------------------------------------------------------------------------

/// One drawn point: a cell's arc and output edge at a slew and load, with the side states to run
#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Case {
    cell: String,
    arc: String,
    edge: String,
    slew_ps: f64,
    load_ff: f64,
    states: Vec<String>,
}

fn case_path(name: &str) -> PathBuf {
    root().join("tests/cases").join(format!("{name}.toml"))
}

fn read_case(name: &str) -> Case {
    let text = read(&case_path(name));
    let case: Case = toml::from_str(&text).unwrap_or_else(|e| panic!("{} does not parse: {}", case_path(name).display(), e));
    assert!(case.slew_ps > 0.0 && case.load_ff > 0.0, "{name}: slew and load must be positive");
    assert!(!case.states.is_empty(), "{name}: no side state to run");
    case
}

fn edge_of(name: &str) -> Result<Edge, String> {
    match name {
        "rise" => Ok(Edge::Rise),
        "fall" => Ok(Edge::Fall),
        other => Err(format!("output edge {other:?} is neither rise nor fall")),
    }
}

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

/// Delay and slew of one side state
#[derive(Clone, Copy, Debug)]
struct Figures {
    delay: f64,
    slew: f64,
}

fn settings(cell: &str) -> Settings {
    Settings { root: root(), pdk_root: pdk_root(), corner: CORNER.into(), cells: vec![cell.into()], workers: 1, extraction: Extraction::C }
}

fn header() -> KitHeader {
    flow::kit_header(&pdk_root(), CORNER).unwrap_or_else(|e| panic!("{:#}", e))
}

fn netlist(cell: &str) -> String {
    let path = root().join("build/extracted").join(format!("{cell}.spice"));
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("no extracted netlist {} ({}); run `egwave extract` first", path.display(), e))
}

/// The case's points through the flow's own deck, one job, each output edge from its own DC start
fn from_dc(name: &str, setup: &CellSetup, points: &[PointSpec], edge: Edge) -> Vec<Figures> {
    let settings = settings(&setup.cell.name);
    let config = Config::load(&root()).unwrap();
    let corner = config.corner(CORNER).unwrap();
    let header = header();
    let dir = common::run_flow_job(&settings, &config, setup, &header, name, points);
    points
        .iter()
        .map(|p| {
            let measured = flow::measure_point(&dir, &header, corner.vdd, &setup.arcs[p.arc], p, config.grid.settle_tolerance).unwrap_or_else(|e| panic!("{:#}", e));
            let (rise, fall) = measured.by_output();
            let chosen = if edge == Edge::Rise { rise } else { fall };
            Figures { delay: chosen.delay, slew: chosen.slew }
        })
        .collect()
}

/// The same points run as the flow ran them before each edge had a transient of its own: the related
/// pin rises, holds and falls in one transient, and the edge is measured in its window
fn one_transient(name: &str, setup: &CellSetup, points: &[PointSpec], edge: Edge, header: &KitHeader, vdd: f64) -> Vec<Figures> {
    let config = Config::load(&root()).unwrap();
    let arc = &setup.arcs[points[0].arc];
    let (window, input) = flow::recorded_edges(arc.timing_type, arc.sense, PointKind::Edges, None)
        .unwrap()
        .into_iter()
        .find(|e| e.0 == edge)
        .map(|e| (e.1, e.2))
        .expect("the arc records no such edge");
    let pct = |value: f64| value / 100.0 * vdd;
    let (input_level, output_level, first, second) = match (input, edge) {
        (Edge::Fall, Edge::Rise) => (header.input_threshold_pct_fall, header.output_threshold_pct_rise, header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise),
        (Edge::Rise, Edge::Fall) => (header.input_threshold_pct_rise, header.output_threshold_pct_fall, header.slew_upper_threshold_pct_fall, header.slew_lower_threshold_pct_fall),
        (Edge::Rise, Edge::Rise) => (header.input_threshold_pct_rise, header.output_threshold_pct_rise, header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise),
        (Edge::Fall, Edge::Fall) => (header.input_threshold_pct_fall, header.output_threshold_pct_fall, header.slew_upper_threshold_pct_fall, header.slew_lower_threshold_pct_fall),
    };
    let td = if window == 0 { "{t0}" } else { "{t0+full+hold}" };
    let (related, output) = (&arc.related_pin, &arc.output);
    let (i, o) = (input.name(), edge.name());
    let measures = format!(
        ".meas tran delay trig v({related}) val={:e} td={td} {i}=1 targ v({output}) val={:e} td={td} {o}=1\n\
         .meas tran slew trig v({output}) val={:e} td={td} {o}=1 targ v({output}) val={:e} td={td} {o}=1",
        pct(input_level),
        pct(output_level),
        pct(first),
        pct(second)
    );
    let (_, full) = flow::ramp(header, points[0].slew);

    points
        .iter()
        .map(|p| {
            let state = &arc.states[p.state];
            let mut levels = Vec::new();
            for (pin, level) in &config.cells.supplies {
                levels.push(format!("vsup_{pin} {pin} 0 {}", if level == "vdd" { "{vdd}" } else { "0" }));
            }
            for (pin, high) in &state.levels {
                levels.push(format!("vside_{pin} {pin} 0 {}", if *high { "{vdd}" } else { "0" }));
            }
            let deck = read(&root().join("tests/cases/dc_start/one_transient.sp"))
                .replace("{{ pdk_root }}", &pdk_root().to_string_lossy())
                .replace("{{ netlist }}", &root().join("build/extracted").join(format!("{}.spice", setup.cell.name)).to_string_lossy())
                .replace("{{ cell }}", &setup.cell.name)
                .replace("{{ vdd }}", &format!("{vdd:e}"))
                .replace("{{ full }}", &format!("{full:e}"))
                .replace("{{ hold }}", &format!("{:e}", p.hold))
                .replace("{{ levels }}", &levels.join("\n"))
                .replace("{{ related }}", related)
                .replace("{{ ports }}", &setup.ports.join(" "))
                .replace("{{ output }}", output)
                .replace("{{ load }}", &format!("{:e}", p.load))
                .replace("{{ step }}", &format!("{:e}", p.step))
                .replace("{{ measures }}", &measures);
            assert!(!deck.contains("{{"), "one_transient.sp holds a placeholder the test does not fill");
            let log = common::run_ngspice(&common::fresh_folder("dc_start", &format!("{name}_one_transient_{}", p.state)), "one_transient.sp", &deck);
            Figures { delay: meas_value(&log, "delay"), slew: meas_value(&log, "slew") / header.slew_derate_from_library }
        })
        .collect()
}

// ---------------------------------------------------------------------------
// Comparison
// ---------------------------------------------------------------------------

fn limit(ngspice: f64) -> f64 {
    (RELATIVE * ngspice.abs()).max(FLOOR)
}

fn percent(table: f64, ngspice: f64) -> f64 {
    100.0 * (table - ngspice) / ngspice
}

/// Runs a case at every listed side state and holds the slowest against the Liberty tables. A case that
/// misses passes only while signoff/pending lists it with the measured error, and one that meets its
/// bound fails while the row still stands.
fn check_case(name: &str) {
    let case = read_case(name);
    let edge = edge_of(&case.edge).unwrap_or_else(|e| panic!("{name}: {e}"));
    let (slew, load) = (case.slew_ps * PS, case.load_ff * 1e-15);
    let config = Config::load(&root()).unwrap();
    let vdd = config.corner(CORNER).unwrap().vdd;
    let header = header();

    // Results, arc and side states
    let results = root().join("build/results").join(CORNER).join(format!("{}.json", case.cell));
    let model = CellModel::read(&results).unwrap_or_else(|e| panic!("{:#}; run `egwave characterise` first", e));
    let a = model.arcs.iter().position(|x| x.key() == case.arc && x.when.is_none()).unwrap_or_else(|| panic!("{} has no arc {} in its results", case.cell, case.arc));
    let arc_model = &model.arcs[a];
    let mut listed = case.states.clone();
    listed.sort();
    let mut all = arc_model.states.clone();
    all.sort();
    assert_eq!(listed, all, "{name}: the case names states {:?}, the arc has {:?}", case.states, arc_model.states);
    let states: Vec<usize> = case.states.iter().map(|label| arc_model.states.iter().position(|s| s == label).unwrap()).collect();

    let cell = config.cells.cell(&case.cell).unwrap().clone();
    let arcs = arcs::enumerate(&cell).unwrap();
    assert_eq!(arcs[a].key(), case.arc, "arc {} of the enumeration is {}", a, arcs[a].key());
    let ports = extract::kit_ports(&pdk_root(), &case.cell).unwrap();
    let folder = name.replace('/', "_");
    let setup = CellSetup { cell, arcs, netlist: netlist(&case.cell), ports, dir: common::fresh_folder("dc_start", &folder) };

    // One hold and step for every state: the longest hold and finest step of the full-grid points around
    let around: Vec<PointSpec> = arc_model
        .full_grid_states
        .iter()
        .map(|&s| flow::point_between(&model, a, s, PointKind::Edges, 0, slew, load, load).unwrap_or_else(|e| panic!("{:#}", e)))
        .collect();
    let hold = around.iter().map(|p| p.hold).fold(0.0, f64::max);
    let step = around.iter().map(|p| p.step).fold(f64::INFINITY, f64::min);
    let points: Vec<PointSpec> = states.iter().enumerate().map(|(k, &s)| PointSpec { kind: PointKind::Edges, id: k, arc: a, state: s, slew, load, hold, step, entry: None }).collect();

    // Table
    let (delay_group, slew_group) = if edge == Edge::Rise { (TableGroup::CellRise, TableGroup::RiseTransition) } else { (TableGroup::CellFall, TableGroup::FallTransition) };
    let lookup = |group: TableGroup| arc_model.table(group).unwrap_or_else(|| panic!("{} has no {:?} table", case.arc, group)).table.lookup(slew, load);
    let table = Figures { delay: lookup(delay_group), slew: lookup(slew_group) };

    // ngspice from DC, and the old single transient for the record
    let dc = from_dc(&folder, &setup, &points, edge);
    let old = one_transient(&folder, &setup, &points, edge, &header, vdd);

    println!("{} {} {} at {:.1} ps, {:.2} fF (hold {:.1} ps, step {:.3} ps)", case.cell, case.arc, case.edge, case.slew_ps, case.load_ff, hold / PS, step / PS);
    println!("table: delay {:.2} ps, slew {:.2} ps", table.delay / PS, table.slew / PS);
    for (k, p) in points.iter().enumerate() {
        println!(
            "state {}: from DC delay {:.2} ps, slew {:.2} ps; one transient delay {:.2} ps, slew {:.2} ps",
            arc_model.states[p.state],
            dc[k].delay / PS,
            dc[k].slew / PS,
            old[k].delay / PS,
            old[k].slew / PS
        );
    }
    let slowest = |figures: &[Figures]| Figures { delay: figures.iter().map(|f| f.delay).fold(f64::NEG_INFINITY, f64::max), slew: figures.iter().map(|f| f.slew).fold(f64::NEG_INFINITY, f64::max) };
    let (dc_worst, old_worst) = (slowest(&dc), slowest(&old));
    let delay_error = percent(table.delay, dc_worst.delay);
    let slew_error = percent(table.slew, dc_worst.slew);
    println!(
        "slowest from DC: delay {:.2} ps ({:+.1}% in the table, {:.2} ps allowed), largest slew {:.2} ps ({:+.1}%, {:.2} ps allowed)",
        dc_worst.delay / PS,
        delay_error,
        limit(dc_worst.delay) / PS,
        dc_worst.slew / PS,
        slew_error,
        limit(dc_worst.slew) / PS
    );
    println!(
        "slowest in one transient: delay {:.2} ps ({:+.1}% against DC), largest slew {:.2} ps ({:+.1}%)",
        old_worst.delay / PS,
        percent(old_worst.delay, dc_worst.delay),
        old_worst.slew / PS,
        percent(old_worst.slew, dc_worst.slew)
    );

    // Bounds, and the pending row of a miss
    let mut misses = Vec::new();
    if (table.delay - dc_worst.delay).abs() > limit(dc_worst.delay) {
        misses.push(format!("delay {:+.1}%", delay_error));
    }
    if (table.slew - dc_worst.slew).abs() > limit(dc_worst.slew) {
        misses.push(format!("slew {:+.1}%", slew_error));
    }
    let pending = report::parse_pending(&read(&root().join("signoff/pending"))).unwrap_or_else(|e| panic!("{:#}", e));
    match common::pending_verdict(name, &misses, &pending) {
        Ok(text) => println!("{text}"),
        Err(reason) => panic!("{reason}"),
    }
}


// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[test]
fn a221oi_2_a2_rise_from_dc_matches_the_table() {
    check_case("dc_start/a221oi_2_a2_rise");
}

#[test]
fn a_garbled_or_incomplete_case_fails() {
    let dir = tempfile::tempdir().unwrap();
    let write = |text: &str| {
        let path = dir.path().join("case.toml");
        std::fs::write(&path, text).unwrap();
        toml::from_str::<Case>(&read(&path))
    };
    let good = read(&case_path("dc_start/a221oi_2_a2_rise"));
    assert!(write(&good).is_ok());
    assert!(write(&good.replace("load_ff = 0.60\n", "")).is_err(), "a case without its load");
    assert!(write(&good.replace("slew_ps = 172.4", "slew_ps = \"fast\"")).is_err());
    assert!(write(&format!("{good}extra = 1\n")).is_err(), "an unknown field");
    assert!(edge_of("both").is_err());
}

#[test]
fn a_miss_needs_its_pending_row_and_a_pass_needs_none() {
    let name = "dc_start/a221oi_2_a2_rise";
    let rows = |text: &str| report::parse_pending(text).unwrap();
    let listed = rows("miss:dc_start/a221oi_2_a2_rise    delay +7.7% and slew +1.2% from a DC start\n");
    let other = rows("miss:dc_start/nand3_1_a_fall    delay +7.7%\nmiss:*    own test cases that fail\n");
    let misses = vec!["delay +7.7%".to_string()];
    assert!(common::pending_verdict(name, &[], &[]).is_ok());
    assert!(common::pending_verdict(name, &[], &listed).is_err(), "a stale row fails");
    assert!(common::pending_verdict(name, &misses, &listed).is_ok());
    assert!(common::pending_verdict(name, &misses, &[]).is_err());
    assert!(common::pending_verdict(name, &misses, &other).is_err(), "another case's row or the glob does not list it");
    assert!(common::pending_verdict(name, &["delay +7.9%".to_string()], &listed).is_err(), "a row that gives another error");
    assert!(common::pending_verdict(name, &["delay +7.7%".to_string(), "slew -6.0%".to_string()], &listed).is_err(), "a row that leaves a miss out");
}
