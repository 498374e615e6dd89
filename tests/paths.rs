// ---------------------------------------------------------------------------
// paths.rs  timed paths on the written library: a race, a stage and a wire
// ---------------------------------------------------------------------------

mod common;

use common::{pdk_root, root};
use egwave::config::Config;
use egwave::extract::Extraction;
use egwave::flow::{self, Settings};
use egwave::model::{CellModel, TableGroup};
use egwave::paths;

const CORNER: &str = "tt_025C_1v80";
const PS: f64 = 1e-12;
const FF: f64 = 1e-15;
const CELLS: [&str; 6] = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__ebufn_4", "sky130_fd_sc_hd__clkinv_8"];

fn models() -> Vec<CellModel> {
    CELLS.iter().map(|c| CellModel::read(&root().join("build/results").join(CORNER).join(format!("{c}.json"))).unwrap_or_else(|e| panic!("{e:#}; characterise first"))).collect()
}

fn liberty() -> std::path::PathBuf {
    root().join("build/lib").join(CORNER).join(format!("egwave_{CORNER}.lib"))
}

// in_b reaches ebufn_4 as data and as enable; falling, it turns the driver off while the data path
// moves A, so the case that OpenSTA times through A is found not valid (review case P1)
#[test]
fn a_case_built_to_race_is_not_valid() {
    let config = Config::load(&root()).unwrap();
    let settings = Settings { root: root(), pdk_root: pdk_root(), corner: CORNER.into(), cells: CELLS.iter().map(|c| c.to_string()).collect(), workers: 1, extraction: Extraction::C };
    let header = flow::kit_header(&pdk_root(), CORNER).unwrap();
    let (setups, _) = flow::cell_setups(&settings, &config).unwrap();
    let cases = paths::cases::read(&root().join("tests/cases/paths/race.toml")).unwrap();
    let outcomes = paths::run(&settings, &config, &header, &setups, &models(), &liberty(), &cases, 1).unwrap_or_else(|e| panic!("{e:#}"));
    let reason = outcomes[0].rows.as_ref().expect_err("the racing case was found valid");
    assert!(reason.contains("does not switch") || reason.contains("a glitch or a race"), "{reason}");
}

// Arrival of a named pin in a report_checks path with input pins, and the slew and capacitance on its line
fn row(report: &str, pin: &str) -> (f64, f64, f64) {
    let line = report.lines().find(|l| l.split_whitespace().any(|w| w == pin)).unwrap_or_else(|| panic!("no {pin} in\n{report}"));
    let words: Vec<&str> = line.split_whitespace().collect();
    let k = words.iter().position(|w| *w == "^" || *w == "v").unwrap();
    let numbers: Vec<f64> = words[..k].iter().map(|w| w.parse().unwrap()).collect();
    let time = numbers[numbers.len() - 1];
    let slew = numbers[numbers.len() - 3];
    let cap = if numbers.len() == 4 { numbers[0] } else { f64::NAN };
    (time * PS, slew * PS, cap * FF)
}

// One stage's OpenSTA delay against the bilinear value of its table, and one wire's delay against its
// Elmore delay, each written out here from the written Liberty and path_sample.rc
#[test]
fn a_stage_against_its_table_and_a_wire_against_its_elmore_delay() {
    let cases = paths::cases::read(&root().join("tests/cases/paths/ci.toml")).unwrap();
    let case = cases.iter().find(|c| c.name == "path_sample_in_a_rise_out_y_fast").unwrap();
    let dir = common::fresh_folder("paths", "one_point");
    let design = root().join("tests/cases/designs/path_sample.v");
    let spef = root().join("build/spef/path_sample.spef");
    let report = paths::report_command(case).replace("-fields {slew}", "-fields {slew cap input_pins}");
    let script = format!("read_liberty {{{}}}\nread_verilog {{{}}}\nlink_design path_sample\nread_spef {{{}}}\n{}{}", liberty().display(), design.display(), spef.display(), paths::constraints(case), report);
    let text = egwave::sta::run_script(&dir, &script).unwrap_or_else(|e| panic!("{e:#}; run `egwave designs` first"));
    let models = models();
    let model = |name: &str| models.iter().find(|m| m.name == name).unwrap();

    // u7, clkinv_8, drives out_y with no RC net, so its delay is its table's at its slew and load
    let (at_input, slew, _) = row(&text, "u7/A");
    let (at_output, _, load) = row(&text, "u7/Y");
    let table = &model("sky130_fd_sc_hd__clkinv_8").arcs[0].table(TableGroup::CellRise).unwrap().table;
    let i = table.index_1.iter().rposition(|&s| s <= slew).unwrap();
    let j = table.index_2.iter().rposition(|&c| c <= load).unwrap();
    let t = (slew - table.index_1[i]) / (table.index_1[i + 1] - table.index_1[i]);
    let u = (load - table.index_2[j]) / (table.index_2[j + 1] - table.index_2[j]);
    let v = &table.values;
    let written = (1.0 - t) * ((1.0 - u) * v[i][j] + u * v[i][j + 1]) + t * ((1.0 - u) * v[i + 1][j] + u * v[i + 1][j + 1]);
    let stage = at_output - at_input;
    eprintln!("u7 delay {:.4} ps, its table {:.4} ps at {:.3} ps and {:.4} fF", stage / PS, written / PS, slew / PS, load / FF);
    assert!((stage - written).abs() <= 0.005 * written, "u7 delay {:.3} ps against {:.3} ps from its table at {:.2} ps and {:.3} fF", stage / PS, written / PS, slew / PS, load / FF);

    // the wire from u5/Z to u7/A falls: 80 ohm to n5:1, which carries the whole net, then 400 ohm to u7/A
    let fall = |cell: &str| model(cell).inputs.iter().find(|p| p.name == "A").unwrap().fall_capacitance;
    let (u6, u7) = (fall("sky130_fd_sc_hd__buf_1"), fall("sky130_fd_sc_hd__clkinv_8"));
    let elmore = 80.0 * (6.0 * FF + 4.0 * FF + 1.0 * FF + u6 + 5.0 * FF + u7) + 400.0 * (5.0 * FF + u7);
    let (driven, _, _) = row(&text, "u5/Z");
    let wire = at_input - driven;
    eprintln!("wire u5/Z to u7/A {:.4} ps, Elmore {:.4} ps", wire / PS, elmore / PS);
    assert!((wire - elmore).abs() <= 0.01 * elmore, "wire {:.4} ps against the Elmore delay {:.4} ps", wire / PS, elmore / PS);
}
