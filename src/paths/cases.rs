// ---------------------------------------------------------------------------
// cases.rs  timed-path case files
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{bail, ensure, Context, Result};
use serde::Deserialize;

use crate::arcs::TimingType;
use crate::measure::Edge;
use crate::model::CellModel;
use crate::netlist::{Design, Direction};

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    case: Vec<RawCase>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawCase {
    name: String,
    design: String,
    start: String,
    edge: String,
    slew: f64,
    levels: BTreeMap<String, u8>,
    stages: Vec<String>,
    end: String,
    load: f64,
}

/// An instance's output pin on the path, with the edge that it makes
#[derive(Clone, Debug, PartialEq)]
pub struct Stage {
    pub instance: String,
    pub pin: String,
    pub edge: Edge,
}

impl Stage {
    /// The pin as OpenSTA names it
    pub fn name(&self) -> String {
        format!("{}/{}", self.instance, self.pin)
    }
}

/// One timed path: a startpoint port and its edge at an input slew, the levels of every other primary
/// input, the stage pins in order, and an endpoint port with its load
#[derive(Clone, Debug, PartialEq)]
pub struct Case {
    pub name: String,
    /// a netlist of tests/cases/designs/, by its file stem
    pub design: String,
    pub start: String,
    pub edge: Edge,
    /// input slew (s)
    pub slew: f64,
    pub levels: BTreeMap<String, bool>,
    pub stages: Vec<Stage>,
    pub end: String,
    /// endpoint load (F)
    pub load: f64,
}

impl Case {
    /// The endpoint's edge, that of the last stage, whose net it is on
    pub fn end_edge(&self) -> Edge {
        self.stages.last().map_or(self.edge, |s| s.edge)
    }
}

pub fn edge(word: &str) -> Result<Edge> {
    match word {
        "rise" => Ok(Edge::Rise),
        "fall" => Ok(Edge::Fall),
        other => bail!("edge {other:?} is neither rise nor fall"),
    }
}

fn stage(text: &str) -> Result<Stage> {
    let words: Vec<&str> = text.split_whitespace().collect();
    let [pin, word] = words[..] else { bail!("stage {text:?} is not `INSTANCE/PIN EDGE`") };
    let (instance, pin) = pin.split_once('/').with_context(|| format!("stage pin {pin:?} is not INSTANCE/PIN"))?;
    ensure!(!instance.is_empty() && !pin.is_empty(), "stage pin {text:?} is not INSTANCE/PIN");
    Ok(Stage { instance: instance.into(), pin: pin.into(), edge: edge(word)? })
}

/// The cases of a TOML case file. A garbled file, a name given twice, an edge that is neither rise
/// nor fall, a slew or load that is not positive, or a level other than 0 or 1 fails it.
pub fn parse(text: &str) -> Result<Vec<Case>> {
    let file: File = toml::from_str(text).context("not a timed-path case file")?;
    ensure!(!file.case.is_empty(), "no [[case]]");
    let mut cases: Vec<Case> = Vec::new();
    for raw in file.case {
        let name = raw.name.clone();
        let case = (|| -> Result<Case> {
            ensure!(!cases.iter().any(|c| c.name == raw.name), "the name is given twice");
            ensure!(raw.slew.is_finite() && raw.slew > 0.0, "slew {} ns is not positive", raw.slew);
            ensure!(raw.load.is_finite() && raw.load >= 0.0, "load {} fF is negative", raw.load);
            ensure!(!raw.stages.is_empty(), "no stage");
            let mut levels = BTreeMap::new();
            for (port, level) in raw.levels {
                ensure!(level <= 1, "level {level} of {port} is neither 0 nor 1");
                levels.insert(port, level == 1);
            }
            Ok(Case {
                name: raw.name.clone(),
                design: raw.design.clone(),
                start: raw.start.clone(),
                edge: edge(&raw.edge)?,
                slew: raw.slew * 1e-9,
                levels,
                stages: raw.stages.iter().map(|s| stage(s)).collect::<Result<_>>()?,
                end: raw.end.clone(),
                load: raw.load * 1e-15,
            })
        })()
        .with_context(|| format!("case {name}"))?;
        cases.push(case);
    }
    Ok(cases)
}

pub fn read(path: &Path) -> Result<Vec<Case>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read case file {}", path.display()))?;
    parse(&text).with_context(|| format!("case file {}", path.display()))
}

/// A case against its design and the library: the start and the endpoint are ports of the right
/// direction, every other input has a level and no more, each stage pin is an output of its instance,
/// each stage is reached from the net before it through an input of its instance, and an arc of the
/// library gives each stage's edge from that input's edge. A path through a three_state_disable arc is
/// refused, since its output has no edge to time.
pub fn check(case: &Case, design: &Design, models: &[CellModel]) -> Result<()> {
    let port = |name: &str| design.ports.iter().find(|p| p.name == name);
    let start = port(&case.start).with_context(|| format!("{} has no port {}", design.name, case.start))?;
    ensure!(start.direction == Direction::Input, "startpoint {} is not an input port", case.start);
    let end = port(&case.end).with_context(|| format!("{} has no port {}", design.name, case.end))?;
    ensure!(end.direction == Direction::Output, "endpoint {} is not an output port", case.end);
    for p in design.ports.iter().filter(|p| p.direction == Direction::Input && p.name != case.start) {
        ensure!(case.levels.contains_key(&p.name), "input {} has no level", p.name);
    }
    for name in case.levels.keys() {
        ensure!(port(name).is_some_and(|p| p.direction == Direction::Input) && name != &case.start, "a level is given for {name}, which is not another input port of {}", design.name);
    }

    // Stage by stage along the path
    let mut net = design.port_net(&case.start).to_string();
    let mut edge = case.edge;
    for stage in &case.stages {
        let instance = design.instance(&stage.instance).with_context(|| format!("{} has no instance {}", design.name, stage.instance))?;
        let model = models.iter().find(|m| m.name == instance.cell).with_context(|| format!("instance {} is of {}, which the library lacks", instance.name, instance.cell))?;
        ensure!(model.outputs.iter().any(|o| o.name == stage.pin), "{} is not an output of {}", stage.pin, instance.cell);
        let inputs: Vec<&String> = instance.pins.iter().filter(|(p, n)| n == &net && model.inputs.iter().any(|i| &i.name == p)).map(|(p, _)| p).collect();
        ensure!(!inputs.is_empty(), "stage {} has no input on net {net}", stage.name());
        let mut given = false;
        for input in inputs {
            for arc in model.arcs.iter().filter(|a| &a.related_pin == input && a.output == stage.pin) {
                let gives = match arc.timing_type {
                    TimingType::Combinational => arc.sense.output_edge(edge) == stage.edge,
                    TimingType::ThreeStateEnable | TimingType::ThreeStateDisable => {
                        let disabling = if crate::flow::disables_high(arc.timing_type, arc.sense)? { Edge::Rise } else { Edge::Fall };
                        if edge == disabling && arc.timing_type == TimingType::ThreeStateDisable {
                            bail!("stage {} is reached through the three_state_disable arc {} of {}, whose output has no edge to time", stage.name(), arc.key(), instance.cell);
                        }
                        edge != disabling && arc.timing_type == TimingType::ThreeStateEnable
                    }
                };
                given |= gives;
            }
        }
        ensure!(given, "no arc of {} gives a {} edge at {} from a {} edge on net {net}", instance.cell, stage.edge.name(), stage.name(), edge.name());
        net = instance.pins.iter().find(|(p, _)| p == &stage.pin).map(|(_, n)| n.clone()).with_context(|| format!("{} is not connected", stage.name()))?;
        edge = stage.edge;
    }
    ensure!(design.port_net(&case.end) == net, "endpoint {} is not on the net of the last stage, {net}", case.end);
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    pub(crate) const CASE: &str = r#"
[[case]]
name   = "a_rise"
design = "path_sample"
start  = "in_a"
edge   = "rise"
slew   = 0.0437
levels = { in_b = 1, in_c = 1, in_s = 0, in_te = 1 }
stages = ["u1/X rise", "u2/Y fall", "u3/Y rise", "u4/Y fall", "u5/Z fall", "u7/Y rise"]
end    = "out_y"
load   = 5.0
"#;

    #[test]
    fn a_case_reads_in_si_units() {
        let case = &parse(CASE).unwrap()[0];
        assert_eq!((case.edge, case.end_edge()), (Edge::Rise, Edge::Rise));
        assert!((case.slew - 43.7e-12).abs() < 1e-18 && (case.load - 5e-15).abs() < 1e-24);
        assert_eq!(case.stages[4], Stage { instance: "u5".into(), pin: "Z".into(), edge: Edge::Fall });
        assert_eq!(case.levels["in_s"], false);
    }

    #[test]
    fn a_garbled_case_file_fails_by_name() {
        for (text, expected) in [
            (CASE.replace("\"u2/Y fall\"", "\"u2/Y down\""), "neither rise nor fall"),
            (CASE.replace("\"u2/Y fall\"", "\"u2Y fall\""), "not INSTANCE/PIN"),
            (CASE.replace("\"u2/Y fall\"", "\"u2/Y\""), "not `INSTANCE/PIN EDGE`"),
            (CASE.replace("in_s = 0", "in_s = 2"), "neither 0 nor 1"),
            (CASE.replace("0.0437", "0"), "not positive"),
            (format!("{CASE}{CASE}"), "given twice"),
            (CASE.replace("load   =", "weight ="), "not a timed-path case file"),
            ("[[case]]\nname = 1\n".to_string(), "not a timed-path case file"),
        ] {
            let message = format!("{:#}", parse(&text).unwrap_err());
            assert!(message.contains(expected), "{expected:?} not in {message:?}");
        }
    }
}
