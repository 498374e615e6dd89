// ---------------------------------------------------------------------------
// playback.rs  sidecar playback against hand figures and the flow
// ---------------------------------------------------------------------------

use egwave::config::Config;
use egwave::extract::Extraction;
use egwave::flow::{self, CellSetup, Settings};
use egwave::kit::KitHeader;
use egwave::measure::Edge;
use egwave::model::{CellModel, PointKind};
use egwave::playback::{self, Place};
use egwave::sidecar::{self, Point, WavePoints, FRACTIONS};
use egwave::spice;
use std::sync::{Mutex, MutexGuard};

const CELL: &str = "sky130_fd_sc_hd__nand3_1";
const CORNER: &str = "tt_025C_1v80";
const ARC: &str = "B-Y-negative_unate";

mod common;
use common::{pdk_root, read, root};

// ---------------------------------------------------------------------------
// Shared helpers
// ---------------------------------------------------------------------------

/// The tests run one at a time through ngspice, so that no more than two workers run at once when
/// the harness runs tests side by side
static NGSPICE: Mutex<()> = Mutex::new(());

fn ngspice_turn() -> MutexGuard<'static, ()> {
    NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

fn settings() -> Settings {
    Settings { root: root(), pdk_root: pdk_root(), corner: CORNER.into(), cells: vec![CELL.into()], workers: 2, extraction: Extraction::C }
}

fn header() -> KitHeader {
    flow::kit_header(&pdk_root(), CORNER).unwrap_or_else(|e| panic!("{:#}", e))
}

fn sidecar_text() -> String {
    let path = root().join("build/lib").join(CORNER).join(format!("egwave_{}.ecsm.lib", CORNER));
    assert!(path.is_file(), "no sidecar at {}; it is written by `egwave write`", path.display());
    read(&path)
}

fn cell_model() -> CellModel {
    let path = root().join("build/results").join(CORNER).join(format!("{}.json", CELL));
    assert!(path.is_file(), "no results at {}; run `egwave characterise` first", path.display());
    CellModel::read(&path).unwrap_or_else(|e| panic!("{:#}", e))
}

/// The cell's setup, with its runs in a fresh folder under the target's temporary folder
fn cell_setup(settings: &Settings, config: &Config, folder: &str) -> CellSetup {
    let (mut setups, failures) = flow::cell_setups(settings, config).unwrap_or_else(|e| panic!("{:#}", e));
    assert_eq!(setups.len(), 1, "one setup expected for {}", CELL);
    if let Some(reason) = &failures[0] {
        panic!("{}: its arcs cannot be enumerated: {}", CELL, reason);
    }
    let mut setup = setups.remove(0);
    setup.dir = common::fresh_folder("playback", folder);
    setup
}

fn pct(value: f64) -> f64 {
    value / 100.0
}

// ---------------------------------------------------------------------------
// A straight ramp against a hand calculation
// ---------------------------------------------------------------------------

// Input ramp and the played ramp, which starts LEAD after the input and falls over FALL
const T0: f64 = 10e-12;
const FULL: f64 = 100e-12;
const HOLD: f64 = 1e-9;
const LEAD: f64 = 30e-12;
const FALL: f64 = 250e-12;
const STEP: f64 = 1e-12;

#[test]
fn a_straight_ramp_plays_its_hand_calculated_delay_and_slew() {
    let header = header();
    let config = Config::load(&root()).unwrap();
    let vdd = config.corner(CORNER).unwrap().vdd;

    // Points on a straight fall from vdd to ground, in time from the input's threshold crossing
    let crossing = playback::ramp_crossing(0.0, FULL, Edge::Rise, &header);
    let on_ramp = |share: f64| Point { time: LEAD + share * FALL - crossing, voltage: vdd * (1.0 - share) };
    let start = Point { time: -crossing, voltage: vdd };
    let settled = on_ramp(1.0);
    let points = WavePoints { edge: Edge::Fall, start, fractions: FRACTIONS.iter().map(|&f| on_ramp(f)).collect(), lowest: settled, highest: start, settled };

    // Deck
    let window = (T0, T0 + FULL + HOLD);
    let pwl = playback::pwl(&points, playback::WINDOW_STARTS[0], crossing, window.1 - window.0).unwrap_or_else(|e| panic!("{:#}", e));
    let measures = playback::meas_lines("ramp", "m", "a", window, Edge::Rise, Edge::Fall, &header, vdd);
    let deck = read(&root().join("tests/cases/playback/ramp.sp"))
        .replace("{{ vdd }}", &format!("{:e}", vdd))
        .replace("{{ t0 }}", &format!("{:e}", T0))
        .replace("{{ full }}", &format!("{:e}", FULL))
        .replace("{{ hold }}", &format!("{:e}", HOLD))
        .replace("{{ pwl }}", &pwl)
        .replace("{{ load }}", "1e-15")
        .replace("{{ step }}", &format!("{:e}", STEP))
        .replace("{{ stop }}", &format!("{:e}", T0 + 2.0 * (FULL + HOLD)))
        .replace("{{ measures }}", &measures.join("\n"));
    assert!(!deck.contains("{{"), "ramp.sp holds a placeholder the test does not fill");
    let log = {
        let _turn = ngspice_turn();
        common::run_ngspice(&common::fresh_folder("playback", "straight_ramp"), "ramp.sp", &deck)
    };
    let values = playback::meas_values(&log).unwrap_or_else(|e| panic!("{:#}", e));
    let measured = playback::figures(&values, "ramp", header.slew_derate_from_library).unwrap_or_else(|e| panic!("{:#}", e));

    // Hand calculation. The input crosses its threshold at FULL x 50% = 50 ps after t0. The played
    // node starts down at 30 ps and crosses 50% of vdd half way along its 250 ps fall, at 155 ps,
    // so the delay is 105 ps. Its 80% and 20% levels stand 60% of the fall apart, 150 ps.
    let input_at = FULL * pct(header.input_threshold_pct_rise);
    let output_at = LEAD + FALL * (1.0 - pct(header.output_threshold_pct_fall));
    let delay = output_at - input_at;
    let slew = FALL * pct(header.slew_upper_threshold_pct_fall - header.slew_lower_threshold_pct_fall) / header.slew_derate_from_library;
    println!("straight ramp: delay {:.3} ps against {:.3} ps by hand", measured.delay * 1e12, delay * 1e12);
    println!("straight ramp: slew  {:.3} ps against {:.3} ps by hand", measured.slew * 1e12, slew * 1e12);
    assert!((measured.delay - delay).abs() <= 0.1e-12, "delay {:e} s, {:e} s by hand", measured.delay, delay);
    assert!((measured.slew - slew).abs() <= 0.1e-12, "slew {:e} s, {:e} s by hand", measured.slew, slew);
}

// ---------------------------------------------------------------------------
// The transistor side at a grid point against the flow's record
// ---------------------------------------------------------------------------

// A grid entry inside nand3_1's table
const ENTRY: (usize, usize) = (4, 5);

#[test]
fn the_transistor_side_at_a_grid_point_is_the_flow_measure() {
    let settings = settings();
    let config = Config::load(&root()).unwrap();
    let vdd = config.corner(CORNER).unwrap().vdd;
    let header = header();
    let model = cell_model();
    let setup = cell_setup(&settings, &config, "nand3_1_grid_point");

    // Arc, its sidecar sets and the grid point
    let a = model.arcs.iter().position(|x| x.key() == ARC).unwrap_or_else(|| panic!("{} has no arc {} in its results", CELL, ARC));
    let arc = &model.arcs[a];
    let sidecar = sidecar::read(&sidecar_text()).unwrap_or_else(|e| panic!("{:#}", e));
    let found = sidecar.arcs.iter().find(|x| x.cell == CELL && x.key() == ARC).unwrap_or_else(|| panic!("the sidecar has no {} {}", CELL, ARC));
    let sets = found.sets.as_ref().unwrap_or_else(|e| panic!("the sidecar's {} {} does not read: {}", CELL, ARC, e));
    let table = &arc.tables.first().expect("an arc without a table").1.table;
    let (i, j) = ENTRY;
    let at = [(Place::Inner, table.index_1[i], table.index_2[j])];
    let own = playback::own_capacitance(&model, &arc.output).unwrap_or_else(|e| panic!("{:#}", e));

    // Run
    let (job, plans) = playback::plan_arc(&settings, &config, &header, &setup, &model, a, sets, own, &at)
        .unwrap_or_else(|e| panic!("{:#}", e))
        .unwrap_or_else(|reason| panic!("{} {} cannot be played: {}", CELL, ARC, reason));
    let result = {
        let _turn = ngspice_turn();
        spice::run_all(std::slice::from_ref(&job), 1).unwrap_or_else(|e| panic!("{:#}", e)).remove(0).unwrap_or_else(|e| panic!("{:#}", e))
    };
    for (id, verdict) in &result.points {
        if let Err(reason) = verdict {
            panic!("point {} failed in {}: {}", id, job.dir.display(), reason);
        }
    }
    let log = read(&job.dir.join("ngspice.log"));
    let outcome = playback::evaluate(CELL, ARC, None, &plans, &log, &header, vdd).unwrap_or_else(|e| panic!("{:#}", e));

    // Each edge's delay and slew against the record of the state that the table holds there
    for (edge, slowest) in [(Edge::Rise, &arc.slowest_rise), (Edge::Fall, &arc.slowest_fall)] {
        let state = slowest[i][j];
        let record = model
            .points
            .iter()
            .find(|r| r.spec.arc == a && r.spec.state == state && r.spec.entry == Some(ENTRY) && r.spec.kind == PointKind::Edges)
            .unwrap_or_else(|| panic!("no grid point of {} state {} at entry {:?}", ARC, state, ENTRY));
        let edges = record.measure.edges().unwrap_or_else(|e| panic!("{:#}", e)).by_output();
        let flow_edge = if edge == Edge::Rise { edges.0 } else { edges.1 };
        for (figure, recorded) in [("delay", flow_edge.delay), ("slew", flow_edge.slew)] {
            let row = outcome
                .rows
                .iter()
                .find(|r| r.edge == edge && r.compared.figure == figure)
                .unwrap_or_else(|| panic!("playback gave no {} {} row", edge.name(), figure));
            assert_eq!(row.state, state, "the playback's slowest {} state is {}, the table's {}", edge.name(), row.state, state);
            let played = row.compared.transistor;
            println!("{} {} {} at {:?}: transistor side {:.3} ps, flow {:.3} ps", ARC, edge.name(), figure, ENTRY, played * 1e12, recorded * 1e12);
            assert!(
                (played - recorded).abs() <= 0.005 * recorded.abs(),
                "{} {}: the transistor side has {:e} s, the flow recorded {:e} s",
                edge.name(),
                figure,
                played,
                recorded
            );
        }
    }
}

// ---------------------------------------------------------------------------
// A garbled sidecar arc
// ---------------------------------------------------------------------------

/// The sidecar without the first start_voltage line of the cell's B-Y timing group
fn garbled_sidecar() -> String {
    let text = sidecar_text();
    let lines: Vec<&str> = text.lines().collect();
    let cell = lines.iter().position(|l| l.trim() == format!("cell (\"{}\") {{", CELL)).unwrap_or_else(|| panic!("the sidecar has no cell {}", CELL));
    let timing = (cell..lines.len()).find(|&k| lines[k].trim() == "related_pin : \"B\";").unwrap_or_else(|| panic!("{} has no timing group of B", CELL));
    let start = (timing..lines.len()).find(|&k| lines[k].trim_start().starts_with("start_voltage :")).unwrap_or_else(|| panic!("the B timing group of {} has no start_voltage", CELL));
    assert!(
        lines[cell + 1..start].iter().all(|l| !l.trim_start().starts_with("cell (")) && lines[timing..start].iter().all(|l| l.trim() != "timing () {"),
        "the first start_voltage after B's related_pin stands outside its timing group"
    );
    let mut kept: Vec<&str> = lines[..start].to_vec();
    kept.extend(&lines[start + 1..]);
    kept.join("\n") + "\n"
}

#[test]
fn a_garbled_sidecar_arc_fails_and_the_others_play() {
    let settings = settings();
    let config = Config::load(&root()).unwrap();
    let vdd = config.corner(CORNER).unwrap().vdd;
    let header = header();
    let models = vec![cell_model()];
    let setups = vec![cell_setup(&settings, &config, "nand3_1_garbled")];

    let file = sidecar::read(&garbled_sidecar()).unwrap_or_else(|e| panic!("{:#}", e));
    let arcs: Vec<sidecar::ReadArc> = file.arcs.into_iter().filter(|a| a.cell == CELL).collect();
    assert_eq!(arcs.len(), models[0].arcs.len(), "the sidecar holds {} arcs of {}, its results {}", arcs.len(), CELL, models[0].arcs.len());

    let plans = playback::plan_all(&settings, &config, &header, &setups, &models, &arcs).unwrap_or_else(|e| panic!("{:#}", e));
    let mut outcomes = playback::unread(&arcs);
    {
        let _turn = ngspice_turn();
        outcomes.extend(playback::run_plans(plans, 2, &header, vdd).unwrap_or_else(|e| panic!("{:#}", e)));
    }
    print!("{}", playback::summary(&outcomes));

    // The garbled arc fails once, by the missing attribute
    let garbled: Vec<_> = outcomes.iter().filter(|o| o.arc == ARC).collect();
    assert_eq!(garbled.len(), 1, "{} outcomes of {}, one expected", garbled.len(), ARC);
    println!("{}: {}", ARC, garbled[0].failures.join("; "));
    assert!(!garbled[0].passes(), "the garbled {} passes", ARC);
    assert!(garbled[0].rows.is_empty(), "the garbled {} has {} rows", ARC, garbled[0].rows.len());
    assert!(garbled[0].failures.iter().any(|f| f.contains("start_voltage")), "the reasons do not name start_voltage: {:?}", garbled[0].failures);

    // Every other arc plays and passes
    let others: Vec<_> = outcomes.iter().filter(|o| o.arc != ARC).collect();
    assert_eq!(others.len(), models[0].arcs.len() - 1, "{} other arcs played", others.len());
    for o in others {
        assert!(!o.rows.is_empty(), "{} has no rows: {:?}", o.arc, o.failures);
        assert!(o.passes(), "{} fails: {}", o.arc, o.failures.join("; "));
    }
}
