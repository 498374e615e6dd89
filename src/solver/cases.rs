// ---------------------------------------------------------------------------
// cases.rs  solver case files
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{bail, ensure, Context, Result};
use serde::Deserialize;

use crate::measure::Edge;
use crate::rcnet::{self, RcNet};

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    case: Vec<RawCase>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct NetName {
    file: String,
    name: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawCase {
    name: String,
    cell: String,
    arc: String,
    edge: String,
    slew: f64,
    net: NetName,
    receivers: BTreeMap<String, f64>,
}

/// One case: an arc's output edge at an input slew, driving a net whose first pin is the driver and
/// whose other pins are receivers, each with a capacitance
#[derive(Clone, Debug)]
pub struct Case {
    pub name: String,
    pub cell: String,
    /// the arc key, RELATED-OUTPUT-SENSE as the results and the pending list write it
    pub arc: String,
    pub edge: Edge,
    /// input slew (s)
    pub slew: f64,
    pub net_file: PathBuf,
    pub net: RcNet,
    /// capacitance (F) at each receiving pin
    pub receivers: BTreeMap<String, f64>,
}

impl Case {
    pub fn driver(&self) -> &str {
        &self.net.pins[0]
    }

    pub fn wire_capacitance(&self) -> f64 {
        self.net.wire_capacitance()
    }

    /// Wire and receivers, the load that an NLDM table is looked up at
    pub fn total_capacitance(&self) -> f64 {
        self.net.wire_capacitance() + self.receivers.values().sum::<f64>()
    }
}

// Nets of a file by name: SPEF by its extension, else the project's .rc format
fn nets_of(path: &Path) -> Result<Vec<RcNet>> {
    let spef = path.extension().is_some_and(|e| e.eq_ignore_ascii_case("spef"));
    if spef {
        crate::spef::read(path)
    } else {
        rcnet::read(path)
    }
}

/// The cases of a TOML case file; net files are found beside it. A case that names an unknown edge, a
/// slew that is not positive, a net that its file lacks, or receivers that are not exactly the net's
/// receiving pins fails the file, as does a name given twice.
pub fn read(path: &Path) -> Result<Vec<Case>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read case file {}", path.display()))?;
    parse(&text, path.parent().unwrap_or(Path::new("."))).with_context(|| format!("case file {}", path.display()))
}

pub fn parse(text: &str, folder: &Path) -> Result<Vec<Case>> {
    let file: File = toml::from_str(text).context("not a case file")?;
    ensure!(!file.case.is_empty(), "no [[case]]");
    let mut files: BTreeMap<PathBuf, Vec<RcNet>> = BTreeMap::new();
    let mut cases: Vec<Case> = Vec::new();
    for raw in file.case {
        let name = raw.name.clone();
        let case = (|| -> Result<Case> {
            ensure!(!cases.iter().any(|c| c.name == raw.name), "the name is given twice");
            let edge = match raw.edge.as_str() {
                "rise" => Edge::Rise,
                "fall" => Edge::Fall,
                other => bail!("edge {other:?} is neither rise nor fall"),
            };
            ensure!(raw.slew.is_finite() && raw.slew > 0.0, "slew {} ns is not positive", raw.slew);
            let net_file = folder.join(&raw.net.file);
            if !files.contains_key(&net_file) {
                files.insert(net_file.clone(), nets_of(&net_file)?);
            }
            let net = files[&net_file].iter().find(|n| n.name == raw.net.name).cloned().with_context(|| format!("{} holds no net {}", net_file.display(), raw.net.name))?;
            let receiving: Vec<&String> = net.pins.iter().skip(1).collect();
            for pin in &receiving {
                ensure!(raw.receivers.contains_key(pin.as_str()), "receiving pin {pin} of net {} has no capacitance", net.name);
            }
            for (pin, femtofarads) in &raw.receivers {
                ensure!(receiving.contains(&pin), "receiver {pin} is not a receiving pin of net {}", net.name);
                ensure!(femtofarads.is_finite(), "receiver {pin} has no finite capacitance");
            }
            let receivers = raw.receivers.iter().map(|(p, c)| (p.clone(), c * 1e-15)).collect();
            Ok(Case { name: raw.name.clone(), cell: raw.cell.clone(), arc: raw.arc.clone(), edge, slew: raw.slew * 1e-9, net_file, net, receivers })
        })()
        .with_context(|| format!("case {name}"))?;
        cases.push(case);
    }
    Ok(cases)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn folder() -> tempfile::TempDir {
        let dir = tempfile::tempdir().unwrap();
        std::fs::write(dir.path().join("nets.rc"), "net pi\npin drv\npin far\ncap drv 2\nres drv far 300\ncap far 3\nend\n").unwrap();
        dir
    }

    const CASE: &str = r#"
[[case]]
name      = "one"
cell      = "sky130_fd_sc_hd__nand2_1"
arc       = "A-Y-negative_unate"
edge      = "fall"
slew      = 0.0419
net       = { file = "nets.rc", name = "pi" }
receivers = { far = 2.5 }
"#;

    #[test]
    fn a_case_reads_in_si_units() {
        let dir = folder();
        let cases = parse(CASE, dir.path()).unwrap();
        let case = &cases[0];
        assert_eq!(case.edge, Edge::Fall);
        assert!((case.slew - 41.9e-12).abs() < 1e-18);
        assert!((case.receivers["far"] - 2.5e-15).abs() < 1e-24);
        assert!((case.total_capacitance() - 7.5e-15).abs() < 1e-24);
        assert_eq!(case.driver(), "drv");
    }

    #[test]
    fn garbled_or_inconsistent_cases_fail_by_name() {
        let dir = folder();
        let cases = [
            (CASE.replace("edge      = \"fall\"", "edge      = \"down\""), "neither rise nor fall"),
            (CASE.replace("0.0419", "-0.0419"), "not positive"),
            (CASE.replace("name = \"pi\"", "name = \"ladder\""), "holds no net ladder"),
            (CASE.replace("{ far = 2.5 }", "{}"), "far of net pi has no capacitance"),
            (CASE.replace("{ far = 2.5 }", "{ far = 2.5, near = 1.0 }"), "near is not a receiving pin"),
            (CASE.replace("nets.rc", "none.rc"), "cannot read"),
            (format!("{CASE}{CASE}"), "given twice"),
            (CASE.replace("slew ", "speed "), "not a case file"),
            ("[[case]]\nname = 3\n".to_string(), "not a case file"),
        ];
        for (text, expected) in cases {
            let message = format!("{:#}", parse(&text, dir.path()).unwrap_err());
            assert!(message.contains(expected), "{expected:?} not in {message:?}");
        }
    }
}
