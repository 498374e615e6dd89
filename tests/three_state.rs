// ---------------------------------------------------------------------------
// three_state.rs  ebufn_4's net-capacitance index against ngspice and OpenSTA
// ---------------------------------------------------------------------------

use egwave::arcs::{self, TimingType};
use egwave::config::Config;
use egwave::extract::{self, Extraction};
use egwave::flow::{self, CellSetup, Settings};
use egwave::model::{CellModel, Measure, PointKind, PointSpec, TableGroup};
use egwave::index::CornerIndex;
use egwave::run::RunRecord;
use egwave::{kit, report, sta};
use std::path::{Path, PathBuf};

const CELL: &str = "sky130_fd_sc_hd__ebufn_4";
const CORNER: &str = "tt_025C_1v80";
const PS: f64 = 1e-12;

mod common;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder that holds sky130A"))
}

fn model() -> CellModel {
    let path = root().join("build/results").join(CORNER).join(format!("{}.json", CELL));
    CellModel::read(&path).unwrap_or_else(|e| panic!("{:#}; run `egwave characterise` first", e))
}

/// Z's own capacitance with the driver off, as the index adds it
fn own_capacitance(model: &CellModel) -> f64 {
    let (rise, fall) = model.outputs[0].capacitance.expect("Z has no capacitance in the results");
    0.5 * (rise + fall)
}

/// Runs points of ebufn_4's arcs in one job of the flow and measures each
fn run(folder: &str, points: &[PointSpec]) -> Vec<Measure> {
    let pdk_root = pdk_root();
    let config = Config::load(&root()).unwrap();
    let corner = config.corner(CORNER).unwrap();
    let header = kit::read_header(&kit::kit_liberty_path(&pdk_root, flow::KIT_LIBRARY, CORNER).unwrap()).unwrap();
    let settings = Settings { root: root(), pdk_root: pdk_root.clone(), corner: CORNER.into(), cells: vec![CELL.into()], workers: 1, extraction: Extraction::C };
    let cell = config.cells.cell(CELL).unwrap().clone();
    let arcs = arcs::enumerate(&cell).unwrap();
    let netlist = std::fs::read_to_string(root().join("build/extracted").join(format!("{}.spice", CELL))).expect("run `egwave extract` first");
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("three_state").join(folder);
    let _ = std::fs::remove_dir_all(&dir);
    let setup = CellSetup { cell, arcs, netlist, ports: extract::kit_ports(&pdk_root, CELL).unwrap(), dir };

    let dir = common::run_flow_job(&settings, &config, &setup, &header, "points", points);
    points
        .iter()
        .map(|p| flow::measure_any(&dir, &header, corner.vdd, &setup.arcs[p.arc], p, &config.grid).unwrap_or_else(|e| panic!("{:#}", e)))
        .collect()
}

/// A point of the flow off the grid, at a table index and the deck's external load
fn point_at(model: &CellModel, arc: usize, state: usize, kind: PointKind, id: usize, slew: f64, index: f64, external: f64) -> PointSpec {
    flow::point_between(model, arc, state, kind, id, slew, index, external).unwrap_or_else(|e| panic!("{:#}", e))
}

fn within(table: f64, ngspice: f64) -> bool {
    (table - ngspice).abs() <= (0.05 * ngspice.abs()).max(2.0 * PS)
}

// ---------------------------------------------------------------------------
// Tables at (index less pin capacitance)
// ---------------------------------------------------------------------------

#[test]
fn tables_at_index_less_pin_capacitance_match_ngspice() {
    let model = model();
    let own = own_capacitance(&model);
    println!("Z capacitance with the driver off: {:.3} fF", own * 1e15);

    // One grid entry and one point between entries in both axes, for each arc that drives Z
    let mut points = Vec::new();
    let mut expected = Vec::new();
    for (a, arc) in model.arcs.iter().enumerate() {
        let kind = match arc.timing_type {
            TimingType::Combinational => PointKind::Edges,
            TimingType::ThreeStateEnable => PointKind::Enable,
            TimingType::ThreeStateDisable => continue,
        };
        let table = &arc.table(TableGroup::CellRise).unwrap().table;
        let (slews, index) = (&table.index_1, &table.index_2);
        let positions = [(slews[0], index[2]), (0.5 * (slews[3] + slews[4]), 0.5 * (index[3] + index[4]))];
        for (slew, total) in positions {
            for state in 0..arc.states.len() {
                let id = points.len();
                points.push(point_at(&model, a, state, kind, id, slew, total, total - own));
                expected.push((a, state, slew, total));
            }
        }
    }
    let measured = run("index_less_pin", &points);

    // The figures stand in for signoff's arcs items of ebufn_4 under its tool: row, in the datasheet
    let reports = root().join("build/reports");
    let run = RunRecord::read(&reports).unwrap_or_else(|e| panic!("{:#}", e));
    let mut csv = format!("{}cell,arc,state,edge,slew_ps,index_ff,external_ff,figure,table_ps,ngspice_ps\n", run.report_line());

    let mut failures = Vec::new();
    for (m, (a, state, slew, total)) in measured.iter().zip(expected) {
        let arc = &model.arcs[a];
        let edges = match m {
            Measure::Edges(both) => {
                let (rise, fall) = both.by_output();
                vec![("rise", rise), ("fall", fall)]
            }
            Measure::Enable(edge) => vec![(if edge.output_edge == "rise" { "rise" } else { "fall" }, edge)],
            other => panic!("unexpected measure {:?}", other),
        };
        for (edge, e) in edges {
            let (delay_group, slew_group) = if edge == "rise" {
                (TableGroup::CellRise, TableGroup::RiseTransition)
            } else {
                (TableGroup::CellFall, TableGroup::FallTransition)
            };
            let table_delay = arc.table(delay_group).unwrap().table.lookup(slew, total);
            let table_slew = arc.table(slew_group).unwrap().table.lookup(slew, total);
            println!(
                "{}-Z {} {} state {}: slew {:.2} ps, index {:.3} fF (external {:.3} fF): delay {:.2} ps against ngspice {:.2} ps, slew {:.2} ps against {:.2} ps",
                arc.related_pin,
                arc.timing_type.liberty(),
                edge,
                state,
                slew / PS,
                total * 1e15,
                (total - own) * 1e15,
                table_delay / PS,
                e.delay / PS,
                table_slew / PS,
                e.slew / PS
            );
            for (figure, table, ngspice) in [("delay", table_delay, e.delay), ("slew", table_slew, e.slew)] {
                csv += &format!("{},{},{},{},{:.4},{:.4},{:.4},{},{:.4},{:.4}\n", CELL, arc.key(), state, edge, slew / PS, total * 1e15, (total - own) * 1e15, figure, table / PS, ngspice / PS);
            }
            if !within(table_delay, e.delay) || !within(table_slew, e.slew) {
                failures.push(format!("{} {} {} at {:.2} ps, {:.3} fF", arc.related_pin, arc.timing_type.liberty(), edge, slew / PS, total * 1e15));
            }
        }
    }
    std::fs::write(reports.join("three_state.csv"), csv).unwrap();
    assert!(failures.is_empty(), "outside 5% or 2 ps: {:?}", failures);
}

// ---------------------------------------------------------------------------
// OpenSTA at 3 fF against ngspice
// ---------------------------------------------------------------------------

#[test]
fn opensta_at_three_femtofarads_matches_ngspice() {
    let model = model();
    let external = 3e-15;
    let slew = 10.0 * PS;
    let library = root().join("build/lib").join(CORNER).join(format!("egwave_{}.lib", CORNER));
    assert!(library.exists(), "no {}; run `egwave characterise` first", library.display());

    // OpenSTA adds Z's own capacitance to the 3 fF port load before it looks the tables up
    let directory = tempfile::tempdir().unwrap();
    let netlist = format!("module top (a, te_b, z);\n  input a, te_b;\n  output z;\n  {} u1 (.A(a), .TE_B(te_b), .Z(z));\nendmodule\n", CELL);
    std::fs::write(directory.path().join("top.v"), netlist).unwrap();
    let script = format!(
        "read_liberty {}\nread_verilog top.v\nlink_design top\nset_input_transition {} [get_ports a]\nset_load {} [get_ports z]\nreport_dcalc -from u1/A -to u1/Z -digits 6\n",
        library.display(),
        slew / 1e-9,
        external / 1e-12
    );
    let report = sta::run_script(directory.path(), &script).unwrap_or_else(|e| panic!("{:#}", e));
    let sta_rise = sta::dcalc_delay(&report, "A ^ -> Z ^").unwrap() * 1e-9;
    let sta_fall = sta::dcalc_delay(&report, "A v -> Z v").unwrap() * 1e-9;

    // ngspice at the same external load
    let a = model.arcs.iter().position(|arc| arc.timing_type == TimingType::Combinational).unwrap();
    let point = point_at(&model, a, 0, PointKind::Edges, 0, slew, external + own_capacitance(&model), external);
    let measured = run("opensta_three_ff", std::slice::from_ref(&point));
    let (rise, fall) = match &measured[0] {
        Measure::Edges(both) => both.by_output(),
        other => panic!("unexpected measure {:?}", other),
    };
    println!(
        "A to Z at {:.0} ps into {:.0} fF: OpenSTA rise {:.2} ps, fall {:.2} ps; ngspice rise {:.2} ps, fall {:.2} ps",
        slew / PS,
        external * 1e15,
        sta_rise / PS,
        sta_fall / PS,
        rise.delay / PS,
        fall.delay / PS
    );
    assert!(within(sta_rise, rise.delay), "OpenSTA rise {:e} s against ngspice {:e} s", sta_rise, rise.delay);
    assert!(within(sta_fall, fall.delay), "OpenSTA fall {:e} s against ngspice {:e} s", sta_fall, fall.delay);
}

// ---------------------------------------------------------------------------
// Disable delay against a second deck
// ---------------------------------------------------------------------------

#[test]
fn disable_points_match_the_recorded_deck() {
    let model = model();
    let slew = 100.0 * PS;

    // The recorded deck holds Z with a bare 0.9 V source and ramps TE_B from 50 ps
    let recorded = egwave::measure::Waveform::read(&root().join("tests/cases/disable/ebufn_4_te_b_rise.txt")).unwrap();
    let input = recorded.column("v(te_b)").unwrap();
    let last = *recorded.time.last().unwrap();
    let second = |column: &str| {
        let current = recorded.column(column).unwrap();
        egwave::measure::disable_delay(&recorded.time, input, current, egwave::measure::Edge::Rise, 1.8, 0.5, 0.1, 0.0, last).unwrap().delay
    };

    // The flow's deck holds Z through its 1 mOhm resistor, one point for each level of A
    let a = model.arcs.iter().position(|arc| arc.timing_type == TimingType::ThreeStateDisable).unwrap();
    let states = &model.arcs[a].states;
    let light = Config::load(&root()).unwrap().grid.load_first_pf * 1e-12;
    let points: Vec<PointSpec> = (0..states.len()).map(|s| point_at(&model, a, s, PointKind::Disable, s, slew, light, light)).collect();
    let measured = run("disable_second_deck", &points);
    for (s, m) in measured.iter().enumerate() {
        let Measure::Disable(flow) = m else { panic!("unexpected measure {:?}", m) };
        let column = if states[s] == "A=1" { "i(vz_high)" } else { "i(vz_low)" };
        let other = second(column);
        println!("disable with {} at {:.0} ps: flow {:.3} ps, recorded deck {:.3} ps", states[s], slew / PS, flow.delay / PS, other / PS);
        assert!((flow.delay - other).abs() <= 1.0 * PS, "{}: flow {:e} s against {:e} s", states[s], flow.delay, other);
    }
}

/// The committed index less Z's own capacitance is the deck's external load, which starts at the grid's
/// first load (architecture, section 3.5). An index built on an older capacitance can ask for less; the
/// case then passes only while signoff/pending lists it with the load it asks for.
#[test]
fn the_first_external_load_is_the_first_grid_load() {
    let model = model();
    let own = own_capacitance(&model);
    let config = Config::load(&root()).unwrap();
    let first = config.grid.load_first_pf * 1e-12;
    let committed = CornerIndex::read(&root(), CORNER).unwrap();
    let index = committed.cell(CELL).expect("ebufn_4 has no committed index").loads("Z").unwrap();
    let external = index[0] - own;
    println!("first index point {:.3} fF, Z's own {:.3} fF, first external load {:.3} fF, first grid load {:.3} fF", index[0] * 1e15, own * 1e15, external * 1e15, first * 1e15);

    let misses = if external < first * (1.0 - 1e-9) { vec![format!("first external load {:.3} fF", external * 1e15)] } else { Vec::new() };
    let pending = report::parse_pending(&common::read(&root().join("signoff/pending"))).unwrap();
    match common::pending_verdict("three_state/ebufn_4_first_external_load", &misses, &pending) {
        Ok(verdict) => println!("{verdict}"),
        Err(reason) => panic!("{reason}"),
    }
}

// ---------------------------------------------------------------------------
// Z's own capacitance: the charge after the holding source's ramp
// ---------------------------------------------------------------------------

#[test]
fn z_charge_after_the_holding_ramp() {
    // Z's capacitance with the driver off is the charge of the holding source to the end of the window
    // over the swing. This reads the session's two windows and splits that charge at the ramp's end.
    let config = Config::load(&root()).unwrap();
    let vdd = config.corner(CORNER).unwrap().vdd;
    let header = kit::read_header(&kit::kit_liberty_path(&pdk_root(), flow::KIT_LIBRARY, CORNER).unwrap()).unwrap();
    let model = model();
    let arcs = arcs::enumerate(config.cells.cell(CELL).unwrap()).unwrap();
    let point = flow::capacitance_point(&arcs, "Z", &header, &config.grid).unwrap();
    let dir = root().join("build/runs").join(CORNER).join("ebufn_4").join("session");
    let (rise, fall) = model.outputs[0].capacitance.expect("Z has no capacitance in the results");
    for (window, edge, recorded, sign) in [(0, "rise", rise, 1.0), (1, "fall", fall, -1.0)] {
        let (wave, (from, to)) = flow::read_point(&dir, &header, &point, window).unwrap_or_else(|e| panic!("{:#}; run `egwave characterise` first", e));
        let (_, full) = flow::ramp(&header, point.slew);
        let current = wave.column("i(vhold_z)").unwrap();
        let charge = |a: f64, b: f64| -egwave::measure::integrate(&wave.time, current, a, b).unwrap() / (sign * vdd);
        let (ramp, after) = (charge(from, from + full), charge(from + full, to));
        println!(
            "ebufn_4 Z {} with the driver off at {:.1} ps: {:.4} fF over the holding ramp + {:.4} fF after it = {:.4} fF ({:.2}% after the ramp), recorded {:.4} fF",
            edge,
            point.slew / PS,
            ramp * 1e15,
            after * 1e15,
            (ramp + after) * 1e15,
            100.0 * after / (ramp + after),
            recorded * 1e15
        );
        // the window's charge is the recorded capacitance, and the split sums to it
        assert!((ramp + after - recorded).abs() <= 1e-6 * recorded, "{} window charge {:.6e} F against the recorded {:.6e} F", edge, ramp + after, recorded);
        assert!(ramp > 0.0, "no charge over the holding ramp");
    }
}
