// ---------------------------------------------------------------------------
// solver.rs  solver numerics against ngspice and the written tables
// ---------------------------------------------------------------------------

mod common;

use std::collections::BTreeMap;

use egwave::kit;
use egwave::measure::{Edge, Waveform};
use egwave::model::{CellModel, TableGroup};
use egwave::rcnet::{self, RcNet};
use egwave::sidecar;
use egwave::solver::{self, net, Source, Thresholds};

const CORNER: &str = "tt_025C_1v80";
const PS: f64 = 1e-12;
const FF: f64 = 1e-15;
const VDD: f64 = 1.8;

fn header() -> kit::KitHeader {
    egwave::flow::kit_header(&common::pdk_root(), CORNER).unwrap()
}

// Ten sections of 200 ohm and 15 fF, and 5 fF at the far end
fn ladder() -> RcNet {
    let mut text = String::from("net ladder\npin drv\npin far\n");
    for k in 1..=10 {
        let from = if k == 1 { "drv".to_string() } else { format!("ladder:{}", k - 1) };
        let to = if k == 10 { "far".to_string() } else { format!("ladder:{k}") };
        text += &format!("res {from} {to} 200\ncap {to} 15\n");
    }
    text += "end\n";
    rcnet::parse(&text).unwrap().remove(0)
}

// An ideal ramp of 50 ps into the ladder: the solver's integration and ngspice's, measured by the same
// code, within 1% in delay and slew
#[test]
fn an_ideal_ramp_into_a_ladder_matches_ngspice() {
    let net = ladder();
    let receivers: BTreeMap<String, f64> = [("far".to_string(), 5.0 * FF)].into_iter().collect();
    let length = 50.0 * PS;
    let ramp = move |t: f64| VDD * (t / length).clamp(0.0, 1.0);
    let circuit = net::Circuit::new(&net, &receivers, 0.0).unwrap();
    let run = circuit.simulate(&net::Drive::Voltage(&ramp), 0.0, 0.0, net::Stepping { step: 0.1 * PS, max_steps: 100_000 }, &|t, _| t >= 3000.0 * PS).unwrap();
    let thresholds = Thresholds::output(&header(), Edge::Rise, VDD);
    let far = circuit.receivers[0];
    let (t50, slew) = thresholds.measure(&run.time, &run.node(far), Edge::Rise, -1.0).unwrap();

    let mut deck = String::from("* ideal ramp into a ten-section ladder\nvin drv 0 pwl(0 0 50p 1.8)\n");
    for (k, (a, b, ohms)) in net.resistors.iter().enumerate() {
        deck += &format!("r{k} {} {} {ohms}\n", a.replace(':', "_"), b.replace(':', "_"));
    }
    for (k, (node, farads)) in net.capacitors.iter().enumerate() {
        deck += &format!("c{k} {} 0 {farads:e}\n", node.replace(':', "_"));
    }
    deck += "cfar far 0 5f\n.control\nset wr_singlescale\nset wr_vecnames\ntran 0.1p 3n 0 0.1p\nwrdata far.txt v(far)\nquit\n.endc\n.end\n";
    let dir = common::fresh_folder("solver", "ladder");
    common::run_ngspice(&dir, "ladder.sp", &deck);
    let wave = Waveform::read(&dir.join("far.txt")).unwrap();
    let (spice_t50, spice_slew) = thresholds.measure(&wave.time, wave.column("v(far)").unwrap(), Edge::Rise, -1.0).unwrap();
    assert!((t50 / spice_t50 - 1.0).abs() < 0.01, "50% at {:.3} ps against ngspice's {:.3} ps", t50 / PS, spice_t50 / PS);
    assert!((slew / spice_slew - 1.0).abs() < 0.01, "slew {:.3} ps against ngspice's {:.3} ps", slew / PS, spice_slew / PS);
}

// clkinv_8 at the fastest slew, where the lightest and the heaviest trajectories meet in the undershoot:
// into its lightest table load the solver gives the table's own delay and slew, and into 1.38 pF the
// bilinear table within the bound
#[test]
fn clkinv_8_at_the_fastest_slew_into_the_lightest_and_a_heavy_load() {
    let header = header();
    let cell = "sky130_fd_sc_hd__clkinv_8";
    let root = common::root();
    let text = common::read(&root.join("build/lib").join(CORNER).join(format!("egwave_{CORNER}.ecsm.lib")));
    let read = sidecar::read(&text).unwrap();
    let arc = read.arcs.iter().find(|a| a.cell == cell && a.key() == "A-Y-negative_unate").expect("clkinv_8 A to Y in the sidecar");
    let model = CellModel::read(&root.join("build/results").join(CORNER).join(format!("{cell}.json"))).unwrap();
    let tables = &model.arcs.iter().find(|a| a.key() == "A-Y-negative_unate").unwrap();
    for set in arc.sets.as_ref().unwrap() {
        let (delay, transition) = match set.edge {
            Edge::Rise => (TableGroup::CellRise, TableGroup::RiseTransition),
            Edge::Fall => (TableGroup::CellFall, TableGroup::FallTransition),
        };
        let source = Source::new(set, 0.0).unwrap();
        let slew = set.slews[0];
        for (load, share) in [(set.loads[0], 0.005), (1380.0 * FF, 0.05)] {
            let net = rcnet::parse("net l\npin d\npin f\nres d f 0.001\nend\n").unwrap().remove(0);
            let receivers: BTreeMap<String, f64> = [("f".to_string(), load)].into_iter().collect();
            let found = &solver::solve(&source, slew, &net, &receivers, &header, VDD).unwrap()[0];
            let table_delay = tables.table(delay).unwrap().table.lookup(slew, load);
            let table_slew = tables.table(transition).unwrap().table.lookup(slew, load);
            let bound = |table: f64| (share * table.abs()).max(if share > 0.01 { 2.0 * PS } else { 0.0 });
            assert!((found.delay - table_delay).abs() <= bound(table_delay), "{} at {:.1} fF: delay {:.3} ps against the table's {:.3} ps", set.edge, load / FF, found.delay / PS, table_delay / PS);
            assert!((found.slew - table_slew).abs() <= bound(table_slew), "{} at {:.1} fF: slew {:.3} ps against the table's {:.3} ps", set.edge, load / FF, found.slew / PS, table_slew / PS);
        }
    }
}
