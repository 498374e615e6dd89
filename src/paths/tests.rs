// ---------------------------------------------------------------------------
// tests.rs  timed-path checks on written-out reports and waveforms
// ---------------------------------------------------------------------------

use super::*;

const PS: f64 = 1e-12;

fn case() -> Case {
    cases::parse(
        r#"
[[case]]
name   = "a_rise"
design = "path_sample"
start  = "in_a"
edge   = "rise"
slew   = 0.05
levels = { in_b = 1, in_c = 1, in_s = 0, in_te = 1 }
stages = ["u1/X rise", "u2/Y fall"]
end    = "out_y"
load   = 5.0
"#,
    )
    .unwrap()
    .remove(0)
}

// A three-state buffer and an inverter, each with its arcs, as the results hold them
fn models() -> Vec<CellModel> {
    use crate::arcs::{Sense, TimingType};
    use crate::model::{ArcModel, InputModel, OutputModel};
    let input = |name: &str| InputModel { name: name.into(), rise_capacitance: 2e-15, fall_capacitance: 2e-15, receiver: Vec::new() };
    let output = |name: &str, function: &str, three_state: Option<&str>| OutputModel { name: name.into(), function: function.into(), three_state: three_state.map(str::to_string), capacitance: None, max_capacitance: 1e-13, max_capacitance_arc: String::new() };
    let arc = |related: &str, out: &str, sense: Sense, timing_type: TimingType| {
        let mut arc = ArcModel::plain(related, Vec::new());
        arc.output = out.into();
        arc.sense = sense;
        arc.timing_type = timing_type;
        arc
    };
    vec![
        CellModel {
            name: "nokit__ebuf".into(),
            area: 1.0,
            inputs: vec![input("A"), input("TE_B")],
            outputs: vec![output("Z", "A", Some("TE_B"))],
            arcs: vec![
                arc("A", "Z", Sense::PositiveUnate, TimingType::Combinational),
                arc("TE_B", "Z", Sense::NegativeUnate, TimingType::ThreeStateEnable),
                arc("TE_B", "Z", Sense::PositiveUnate, TimingType::ThreeStateDisable),
            ],
            points: Vec::new(),
        },
        CellModel { name: "nokit__inv".into(), area: 1.0, inputs: vec![input("A")], outputs: vec![output("Y", "!A", None)], arcs: vec![arc("A", "Y", Sense::NegativeUnate, TimingType::Combinational)], points: Vec::new() },
    ]
}

const DESIGN: &str = "
module tiny (d, te, q);
    input d, te;
    output q;
    wire z;
    nokit__ebuf b1 (.A(d), .TE_B(te), .Z(z));
    nokit__inv  i1 (.A(z), .Y(q));
endmodule
";

fn tiny(start: &str, edge: &str, level: (&str, u8), stages: &str) -> Case {
    cases::parse(&format!("[[case]]\nname = \"t\"\ndesign = \"tiny\"\nstart = \"{start}\"\nedge = \"{edge}\"\nslew = 0.05\nlevels = {{ {} = {} }}\nstages = [{stages}]\nend = \"q\"\nload = 1.0\n", level.0, level.1)).unwrap().remove(0)
}

#[test]
fn a_path_through_a_disable_arc_or_an_unknown_port_is_refused() {
    let design = netlist::parse(DESIGN).unwrap();
    let models = models();
    cases::check(&tiny("d", "rise", ("te", 0), "\"b1/Z rise\", \"i1/Y fall\""), &design, &models).unwrap();
    cases::check(&tiny("te", "fall", ("d", 1), "\"b1/Z rise\", \"i1/Y fall\""), &design, &models).unwrap();
    let message = format!("{:#}", cases::check(&tiny("te", "rise", ("d", 1), "\"b1/Z fall\", \"i1/Y rise\""), &design, &models).unwrap_err());
    assert!(message.contains("three_state_disable"), "{message}");
    let message = format!("{:#}", cases::check(&tiny("x", "rise", ("te", 0), "\"b1/Z rise\""), &design, &models).unwrap_err());
    assert!(message.contains("no port x"), "{message}");
    let message = format!("{:#}", cases::check(&tiny("d", "rise", ("q", 0), "\"b1/Z rise\", \"i1/Y fall\""), &design, &models).unwrap_err());
    assert!(message.contains("input te has no level"), "{message}");
    let message = format!("{:#}", cases::check(&tiny("d", "rise", ("te", 0), "\"b1/Z fall\", \"i1/Y rise\""), &design, &models).unwrap_err());
    assert!(message.contains("no arc of nokit__ebuf gives a fall edge at b1/Z"), "{message}");
}

// A three-state net whose driver is off has no level, nor has what it drives; enabled, it follows A
#[test]
fn levels_follow_the_functions_and_an_off_driver_floats() {
    let loaded = Loaded { stem: "tiny".into(), verilog: PathBuf::new(), design: netlist::parse(DESIGN).unwrap(), wires: Vec::new() };
    let on = loaded.levels(&models(), &[("d".to_string(), true), ("te".to_string(), false)].into_iter().collect()).unwrap();
    assert_eq!((on["z"], on["q"]), (Some(true), Some(false)));
    let off = loaded.levels(&models(), &[("d".to_string(), true), ("te".to_string(), true)].into_iter().collect()).unwrap();
    assert_eq!((off["z"], off["q"]), (None, None));
    assert!(loaded.levels(&models(), &[("d".to_string(), true)].into_iter().collect()).is_err());
}

#[test]
fn a_path_just_past_ten_percent_fails_and_one_just_inside_passes() {
    assert!(path_passes(109.99 * PS, 100.0 * PS) && path_passes(90.01 * PS, 100.0 * PS));
    assert!(!path_passes(110.01 * PS, 100.0 * PS) && !path_passes(89.99 * PS, 100.0 * PS));
}

fn outcome(name: &str, stages: &[(f64, f64)]) -> Outcome {
    let mut case = case();
    case.name = name.into();
    let rows = std::iter::once((0.0, 0.0)).chain(stages.iter().copied()).enumerate().map(|(k, (sta, spice))| StageRow { pin: format!("p{k}"), edge: Edge::Rise, sta: sta * PS, spice: spice * PS, arnoldi: sta * PS, sdf: sta * PS }).collect();
    Outcome { case, rows: Ok(rows) }
}

// The worst path and the worst stage, by the magnitude of their error, in both orders
#[test]
fn the_worst_path_and_stage_in_both_orders() {
    let first = outcome("first", &[(106.0, 100.0), (190.0, 200.0)]);
    let second = outcome("second", &[(93.0, 100.0), (208.0, 200.0)]);
    for list in [vec![first.clone(), second.clone()], vec![second.clone(), first.clone()]] {
        let (path, stage) = worst(&list);
        assert_eq!(path.unwrap().case.name, "first");
        let (o, r) = stage.unwrap();
        assert_eq!((o.case.name.as_str(), r.pin.as_str()), ("second", "p1"));
    }
    let invalid = Outcome { case: case(), rows: Err("u2/Y does not switch".into()) };
    assert!(worst(&[invalid.clone()]).0.is_none());
    let text = csv(&[first, invalid]);
    assert!(text.contains("first,path_sample,2,p2,rise,190.000,200.000,-10.000,-5.00,190.000,190.000,pass"), "{text}");
    assert!(text.contains("a_rise,path_sample,,,,,,,,,,invalid: u2/Y does not switch"), "{text}");
}

const REPORT: &str = "Startpoint: in_a (input port)
Endpoint: out_y (output port)
Path Group: unconstrained
Path Type: max

    Slew    Delay     Time   Description
-------------------------------------------------------------------
            0.000    0.000 ^ input external delay
  50.000    0.000    0.000 ^ in_a (in)
  85.100  114.800  114.800 ^ u1/X (sky130_fd_sc_hd__buf_1)
  56.000   70.500  186.500 v u2/Y (sky130_fd_sc_hd__nand3_1)
  56.000    0.000  186.500 v out_y (out)
                   186.500   data arrival time
-------------------------------------------------------------------
(Path is unconstrained)
";

#[test]
fn arrivals_are_read_from_the_report_with_their_edges() {
    let blocks = path_blocks(REPORT).unwrap();
    let found = arrivals(blocks[0], &case()).unwrap();
    assert_eq!(found.len(), 4);
    assert!((found[1] - 114.8 * PS).abs() < 1e-18 && (found[3] - 186.5 * PS).abs() < 1e-18);

    // a missing section, a missing stage, an edge the case does not name, and no path at all fail
    assert!(path_blocks(&REPORT.replace("data arrival time", "")).is_err());
    assert!(format!("{:#}", arrivals(&REPORT.replace("u2/Y (", "u9/Y ("), &case()).unwrap_err()).contains("does not pass u2/Y"));
    assert!(format!("{:#}", arrivals(&REPORT.replace("186.500 v u2/Y", "186.500 ^ u2/Y"), &case()).unwrap_err()).contains("OpenSTA times u2/Y rising"));
    assert!(format!("{:#}", path_blocks("No paths found.\n").unwrap_err()).contains("found no path"));
}

fn wave(columns: &[&[f64]]) -> Waveform {
    let mut text = String::from("time v(a) v(x) v(y) v(q)\n");
    for k in 0..columns[0].len() {
        let row: Vec<String> = columns.iter().map(|c| format!("{:e}", c[k])).collect();
        text += &format!("{:e} {}\n", k as f64 * 10.0 * PS, row.join(" "));
    }
    Waveform::parse_wrdata(&text).unwrap()
}

fn plan() -> Plan {
    Plan { file: String::new(), stop: 60.0 * PS, step: 1.0 * PS, vectors: ["v(a)", "v(x)", "v(y)", "v(q)"].map(String::from).to_vec() }
}

// Crossings at 50%: the input at 10 ps, X at 20 ps, Y at 30 ps, the endpoint with Y
#[test]
fn arrivals_of_a_clean_case_and_the_reasons_of_faulty_ones() {
    let header = crate::kit::read_header(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit/header.lib")).unwrap();
    let a = [0.0, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8];
    let x = [0.0, 0.0, 1.8, 1.8, 1.8, 1.8, 1.8];
    let y = [1.8, 1.8, 1.8, 0.0, 0.0, 0.0, 0.0];
    let found = arrivals_of(&wave(&[&a[..], &x[..], &y[..], &y[..]]), &plan(), &case(), &header, 1.8).unwrap();
    assert!((found[1] - 10.0 * PS).abs() < 1e-15 && (found[2] - 20.0 * PS).abs() < 1e-15, "{found:?}");

    let flat = [1.8; 7];
    assert!(arrivals_of(&wave(&[&a[..], &x[..], &flat[..], &flat[..]]), &plan(), &case(), &header, 1.8).unwrap_err().contains("u2/Y does not switch"));
    let twice = [1.8, 0.0, 1.8, 0.0, 0.0, 0.0, 0.0];
    assert!(arrivals_of(&wave(&[&a[..], &x[..], &twice[..], &twice[..]]), &plan(), &case(), &header, 1.8).unwrap_err().contains("crosses 2 times falling and 1 times rising"));
    let off_rail = [1.8, 1.8, 1.8, 0.0, 0.0, 0.0, 0.1];
    assert!(arrivals_of(&wave(&[&a[..], &x[..], &off_rail[..], &off_rail[..]]), &plan(), &case(), &header, 1.8).unwrap_err().contains("from its rail"));
    let mut longer = plan();
    longer.stop = 80.0 * PS;
    assert!(arrivals_of(&wave(&[&a[..], &x[..], &y[..], &y[..]]), &longer, &case(), &header, 1.8).unwrap_err().contains("before its stop time"));
    let mut missing = plan();
    missing.vectors[2] = "v(z)".into();
    assert!(arrivals_of(&wave(&[&a[..], &x[..], &y[..], &y[..]]), &missing, &case(), &header, 1.8).is_err());
}

// A shared ngspice process: an error after case 1's endpoint crossed, before the next marker, fails
// case 1 alone (review case P5)
#[test]
fn an_error_between_two_case_markers_fails_that_case_alone() {
    let log = "egwave point 0\nNo. of Data Rows : 400\negwave point 1\nNo. of Data Rows : 380\nError: timestep too small; time = 2.1e-09\negwave point 2\nNo. of Data Rows : 410\negwave done\n";
    let verdict = spice::judge_log(log, &[0, 1, 2]).unwrap();
    assert!(verdict[&0].is_ok() && verdict[&2].is_ok());
    assert!(verdict[&1].as_ref().unwrap_err().contains("timestep too small"));
    assert!(spice::judge_log(&log.replace("egwave done\n", ""), &[0, 1, 2]).is_err());
}
