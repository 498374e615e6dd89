// ---------------------------------------------------------------------------
// accuracy.rs  datasheet section 4: errors against ngspice and the kit
// ---------------------------------------------------------------------------

use super::tables::markdown;
use super::{Sheet, Signoff};
use crate::arcs::TimingType;
use crate::histogram::{self, percent, Sample};
use crate::model::CellModel;
use crate::report::{self, PendingRow};
use crate::run::RunRecord;
use anyhow::{anyhow, bail, ensure, Context, Result};
use serde_json::Value;
use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

// ---------------------------------------------------------------------------
// signoff's report.json
// ---------------------------------------------------------------------------

/// A delay or slew item of signoff's arcs check: CELL/CORNER/FIGURE/ARC/EDGE[/between]
#[derive(Clone, Debug, PartialEq)]
pub struct SignoffItem {
    pub name: String,
    pub cell: String,
    pub figure: String,
    pub arc: String,
    pub edge: String,
    pub between: bool,
    pub status: String,
    pub table_ps: f64,
    pub ngspice_ps: Vec<f64>,
    /// the pending row's reason that signoff printed for a failed item
    pub pending: Option<String>,
}

impl SignoffItem {
    /// The ngspice value nearest the table's, as signoff quotes it for a failed item
    pub fn reference_ps(&self) -> f64 {
        self.ngspice_ps.iter().copied().min_by(|a, b| (a - self.table_ps).abs().total_cmp(&(b - self.table_ps).abs())).unwrap_or(f64::NAN)
    }

    /// The item's name within its cell
    pub fn short(&self) -> String {
        self.name.splitn(3, '/').nth(2).unwrap_or(&self.name).to_string()
    }
}

/// Any other item of the arcs check (pin capacitance, leakage, energy), with its text
#[derive(Clone, Debug, PartialEq)]
pub struct OtherItem {
    pub name: String,
    pub status: String,
    pub text: String,
    /// the pending row's reason that signoff printed for a failed item
    pub pending: Option<String>,
}

#[derive(Clone, Debug)]
pub struct SignoffReport {
    pub path: PathBuf,
    pub version: String,
    pub verdict: String,
    /// sha256 of every input that signoff read, by path from the project's root
    pub inputs: BTreeMap<String, String>,
    pub items: Vec<SignoffItem>,
    pub others: Vec<OtherItem>,
    pub notes: Vec<String>,
}

fn text_field<'a>(value: &'a Value, key: &str, what: &str) -> Result<&'a str> {
    value.get(key).and_then(Value::as_str).ok_or_else(|| anyhow!("{what} has no text field {key:?}"))
}

/// The arcs check of a report.json; a report that is not JSON, has no arcs check, or holds an item
/// that does not parse fails
pub fn parse_signoff(text: &str, path: &Path) -> Result<SignoffReport> {
    let json: Value = serde_json::from_str(text).with_context(|| format!("{} is not JSON", path.display()))?;
    let what = path.display().to_string();
    let verdict = text_field(&json, "verdict", &what)?.to_string();
    let version = text_field(&json, "version", &what)?.to_string();
    let inputs = json
        .get("inputs")
        .and_then(Value::as_object)
        .ok_or_else(|| anyhow!("{what} lists no inputs"))?
        .iter()
        .map(|(k, v)| v.as_str().map(|h| (k.clone(), h.to_string())).ok_or_else(|| anyhow!("{what}: input {k} has no hash")))
        .collect::<Result<_>>()?;
    let arcs = json.get("checks").and_then(|c| c.get("arcs")).ok_or_else(|| anyhow!("{what} has no arcs check"))?;
    let list = arcs.get("items").and_then(Value::as_array).ok_or_else(|| anyhow!("{what}: the arcs check has no item list"))?;
    let notes = arcs.get("notes").and_then(Value::as_array).map(|n| n.iter().filter_map(Value::as_str).map(String::from).collect()).unwrap_or_default();

    let mut items = Vec::new();
    let mut others = Vec::new();
    for (k, item) in list.iter().enumerate() {
        let where_ = format!("{what}: arcs item {k}");
        let name = text_field(item, "name", &where_)?.to_string();
        let status = text_field(item, "status", &where_)?.to_string();
        let parts: Vec<&str> = name.split('/').collect();
        let figure = parts.get(2).copied().unwrap_or("");
        if figure != "delay" && figure != "slew" {
            let pending = item.get("pending").and_then(Value::as_str).map(String::from);
            others.push(OtherItem { name: name.clone(), status, text: text_field(item, "text", &where_)?.to_string(), pending });
            continue;
        }
        ensure!(matches!(parts.len(), 5 | 6) && (parts.len() == 5 || parts[5] == "between"), "{where_}: the name {name:?} is not CELL/CORNER/FIGURE/ARC/EDGE[/between]");
        let table_ps = item.get("table_ps").and_then(Value::as_f64).ok_or_else(|| anyhow!("{where_} ({name}) has no number table_ps"))?;
        let ngspice_ps: Vec<f64> = item
            .get("ngspice_ps")
            .and_then(Value::as_array)
            .ok_or_else(|| anyhow!("{where_} ({name}) has no list ngspice_ps"))?
            .iter()
            .map(|v| v.as_f64().ok_or_else(|| anyhow!("{where_} ({name}): ngspice_ps holds {v}, not a number")))
            .collect::<Result<_>>()?;
        ensure!(!ngspice_ps.is_empty(), "{where_} ({name}): ngspice_ps is empty");
        ensure!(table_ps.is_finite() && ngspice_ps.iter().all(|v| v.is_finite()), "{where_} ({name}): a value is not finite");
        items.push(SignoffItem {
            name: name.clone(),
            cell: parts[0].to_string(),
            figure: figure.to_string(),
            arc: parts[3].to_string(),
            edge: parts[4].to_string(),
            between: parts.len() == 6,
            status,
            table_ps,
            ngspice_ps,
            pending: item.get("pending").and_then(Value::as_str).map(String::from),
        });
    }
    Ok(SignoffReport { path: path.to_path_buf(), version, verdict, inputs, items, others, notes })
}

fn sha256(path: &Path) -> Result<String> {
    let bytes = std::fs::read(path).with_context(|| format!("cannot read {}", path.display()))?;
    Ok(Sha256::digest(&bytes).iter().map(|b| format!("{b:02x}")).collect())
}

/// The report, which must have judged this very Liberty: signoff's hash of it equals the file's
pub fn read_signoff(root: &Path, path: &Path, liberty: &Path) -> Result<SignoffReport> {
    let text = std::fs::read_to_string(path).with_context(|| format!("no sign-off report at {}; run `signoff run` first", path.display()))?;
    let report = parse_signoff(&text, path)?;
    let key = liberty.strip_prefix(root).unwrap_or(liberty).to_string_lossy().into_owned();
    let judged = report.inputs.get(&key).ok_or_else(|| anyhow!("{} does not list {key} among its inputs, so it judged another library", path.display()))?;
    ensure!(*judged == sha256(liberty)?, "{} judged another {key} than the one in build/ (its sha256 differs); run signoff again", path.display());
    Ok(report)
}

// ---------------------------------------------------------------------------
// CSV reports
// ---------------------------------------------------------------------------

/// Rows of a CSV by its header's names; every row must have the header's count of fields
pub(crate) fn csv_rows(text: &str, what: &str, columns: &[&str]) -> Result<Vec<BTreeMap<String, String>>> {
    let mut lines = text.lines().filter(|l| !l.starts_with('#') && !l.trim().is_empty());
    let header: Vec<&str> = lines.next().ok_or_else(|| anyhow!("{what} is empty"))?.split(',').collect();
    for column in columns {
        ensure!(header.contains(column), "{what} has no column {column}");
    }
    let mut rows = Vec::new();
    for (k, line) in lines.enumerate() {
        let fields: Vec<&str> = line.split(',').collect();
        ensure!(fields.len() == header.len(), "{what} line {} has {} fields, not {}: {line:?}", k + 2, fields.len(), header.len());
        rows.push(header.iter().zip(fields).map(|(h, f)| (h.to_string(), f.to_string())).collect());
    }
    Ok(rows)
}

pub(crate) fn number(row: &BTreeMap<String, String>, column: &str, what: &str) -> Result<f64> {
    let text = &row[column];
    let value: f64 = text.parse().map_err(|_| anyhow!("{what}: {column} {text:?} is not a number"))?;
    ensure!(value.is_finite(), "{what}: {column} is not finite");
    Ok(value)
}

/// One entry of signoff's models/reference.CORNER.csv: our table and the kit's at one of our grid points
#[derive(Clone, Debug, PartialEq)]
pub struct ReferenceRow {
    pub cell: String,
    pub arc: String,
    pub timing_type: String,
    pub table: String,
    pub index: String,
    pub own_ps: f64,
    pub kit_ps: f64,
}

pub fn parse_reference(text: &str, what: &str) -> Result<Vec<ReferenceRow>> {
    csv_rows(text, what, &["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"])?
        .into_iter()
        .enumerate()
        .map(|(k, row)| {
            let line = format!("{what} row {}", k + 1);
            Ok(ReferenceRow {
                own_ps: number(&row, "own_ps", &line)?,
                kit_ps: number(&row, "kit_ps", &line)?,
                cell: row["cell"].clone(),
                arc: row["arc"].clone(),
                timing_type: row["timing_type"].clone(),
                table: row["table"].clone(),
                index: row["index"].clone(),
            })
        })
        .collect()
}

/// One compared figure of a played point, in ps or mV as build/reports/playback.csv gives it
#[derive(Clone, Debug, PartialEq)]
pub struct PlaybackRow {
    pub cell: String,
    pub arc: String,
    pub edge: String,
    pub place: String,
    pub figure: String,
    pub unit: String,
    pub model: f64,
    pub transistor: f64,
    pub verdict: String,
}

/// The first line of a report must name `run`, as `RunRecord::report_line` writes it
pub(crate) fn check_run(text: &str, what: &str, run: &RunRecord) -> Result<()> {
    match RunRecord::named_in(text) {
        Some(name) if name == run.run => Ok(()),
        Some(name) => bail!("{what} is of run {name}, not of run {}", run.run),
        None => bail!("{what} names no run on its first line"),
    }
}

pub fn parse_playback(text: &str, what: &str, run: &RunRecord) -> Result<Vec<PlaybackRow>> {
    check_run(text, what, run)?;
    let mut rows = Vec::new();
    for (k, row) in csv_rows(text, what, &["cell", "arc", "edge", "place", "figure", "unit", "model", "transistor", "verdict"])?.into_iter().enumerate() {
        let line = format!("{what} row {}", k + 1);
        if row["verdict"].starts_with("fail:") {
            rows.push(PlaybackRow { cell: row["cell"].clone(), arc: row["arc"].clone(), edge: String::new(), place: String::new(), figure: String::new(), unit: String::new(), model: f64::NAN, transistor: f64::NAN, verdict: row["verdict"].clone() });
            continue;
        }
        rows.push(PlaybackRow {
            model: number(&row, "model", &line)?,
            transistor: number(&row, "transistor", &line)?,
            cell: row["cell"].clone(),
            arc: row["arc"].clone(),
            edge: row["edge"].clone(),
            place: row["place"].clone(),
            figure: row["figure"].clone(),
            unit: row["unit"].clone(),
            verdict: row["verdict"].clone(),
        });
    }
    Ok(rows)
}

/// One figure of the own check that stands in for a `tool:` row of signoff's arcs check, as
/// build/reports/three_state.csv gives it
#[derive(Clone, Debug, PartialEq)]
pub struct StandInRow {
    pub cell: String,
    pub arc: String,
    pub edge: String,
    pub figure: String,
    pub table_ps: f64,
    pub ngspice_ps: f64,
}

pub fn parse_stand_in(text: &str, what: &str, run: &RunRecord) -> Result<Vec<StandInRow>> {
    check_run(text, what, run)?;
    csv_rows(text, what, &["cell", "arc", "edge", "figure", "table_ps", "ngspice_ps"])?
        .into_iter()
        .enumerate()
        .map(|(k, row)| {
            let line = format!("{what} row {}", k + 1);
            Ok(StandInRow {
                table_ps: number(&row, "table_ps", &line)?,
                ngspice_ps: number(&row, "ngspice_ps", &line)?,
                cell: row["cell"].clone(),
                arc: row["arc"].clone(),
                edge: row["edge"].clone(),
                figure: row["figure"].clone(),
            })
        })
        .collect()
}

/// One receiver of a solver case, as build/reports/solver.csv gives it; a case that could not run
/// has no figures and a verdict "failed: REASON"
#[derive(Clone, Debug, PartialEq)]
pub struct SolverRow {
    pub case: String,
    pub cell: String,
    pub arc: String,
    pub edge: String,
    pub receiver: String,
    pub slew_ps: f64,
    pub load_ff: f64,
    pub spice_delay_ps: f64,
    pub solver_delay_ps: f64,
    pub spice_slew_ps: f64,
    pub solver_slew_ps: f64,
    pub nldm_delay_ps: f64,
    pub nldm_slew_ps: f64,
    pub verdict: String,
}

impl SolverRow {
    pub fn failed(&self) -> bool {
        self.verdict.starts_with("failed:")
    }
}

pub fn parse_solver(text: &str, what: &str, run: &RunRecord) -> Result<Vec<SolverRow>> {
    check_run(text, what, run)?;
    let columns = ["case", "cell", "arc", "edge", "slew_ps", "receiver", "load_fF", "spice_delay_ps", "solver_delay_ps", "spice_slew_ps", "solver_slew_ps", "nldm_delay_ps", "nldm_slew_ps", "verdict"];
    let mut rows = Vec::new();
    for (k, row) in csv_rows(text, what, &columns)?.into_iter().enumerate() {
        let line = format!("{what} row {}", k + 1);
        let verdict = row["verdict"].clone();
        ensure!(!row["case"].is_empty(), "{line} names no case");

        ensure!(matches!(row["edge"].as_str(), "rise" | "fall"), "{line}: the edge {:?} is neither rise nor fall", row["edge"]);
        ensure!(!row["cell"].is_empty() && !row["arc"].is_empty(), "{line} lacks its cell or arc");
        if verdict.starts_with("failed:") {
            rows.push(SolverRow {
                case: row["case"].clone(),
                cell: row["cell"].clone(),
                arc: row["arc"].clone(),
                edge: row["edge"].clone(),
                receiver: String::new(),
                slew_ps: number(&row, "slew_ps", &line)?,
                load_ff: f64::NAN,
                spice_delay_ps: f64::NAN,
                solver_delay_ps: f64::NAN,
                spice_slew_ps: f64::NAN,
                solver_slew_ps: f64::NAN,
                nldm_delay_ps: f64::NAN,
                nldm_slew_ps: f64::NAN,
                verdict,
            });
            continue;
        }
        ensure!(verdict == "pass" || verdict == "miss", "{line}: the verdict {verdict:?} is neither pass, miss nor failed");
        ensure!(!row["receiver"].is_empty(), "{line} lacks its receiver");
        rows.push(SolverRow {
            slew_ps: number(&row, "slew_ps", &line)?,
            load_ff: number(&row, "load_fF", &line)?,
            spice_delay_ps: number(&row, "spice_delay_ps", &line)?,
            solver_delay_ps: number(&row, "solver_delay_ps", &line)?,
            spice_slew_ps: number(&row, "spice_slew_ps", &line)?,
            solver_slew_ps: number(&row, "solver_slew_ps", &line)?,
            nldm_delay_ps: number(&row, "nldm_delay_ps", &line)?,
            nldm_slew_ps: number(&row, "nldm_slew_ps", &line)?,
            case: row["case"].clone(),
            cell: row["cell"].clone(),
            arc: row["arc"].clone(),
            edge: row["edge"].clone(),
            receiver: row["receiver"].clone(),
            verdict,
        });
    }
    ensure!(!rows.is_empty(), "{what} holds no case");
    Ok(rows)
}

/// The case file that the solver check ran on, as the second line of build/reports/solver.txt names it
pub fn parse_case_file(text: &str, what: &str, run: &RunRecord) -> Result<PathBuf> {
    check_run(text, what, run)?;
    let head = format!("# solver at {} on ", run.corner);
    let line = text.lines().find(|l| l.starts_with(&head)).ok_or_else(|| anyhow!("{what} names no case file of a check at {}", run.corner))?;
    let path = line[head.len()..].strip_suffix(" against the extracted cells in ngspice").ok_or_else(|| anyhow!("{what}: the line {line:?} does not end as the solver check writes it"))?;
    ensure!(!path.trim().is_empty(), "{what} names an empty case file");
    Ok(PathBuf::from(path))
}

// ---------------------------------------------------------------------------
// Sources of one run
// ---------------------------------------------------------------------------

/// The stand-in check's report, written by the integration test that stands in for the tool row
pub const STAND_IN: &str = "build/reports/three_state.csv";

pub struct Sources {
    pub signoff: Option<SignoffReport>,
    pub reference: Option<(PathBuf, Vec<ReferenceRow>)>,
    pub playback: Vec<PlaybackRow>,
    pub solver: Vec<SolverRow>,
    /// the solver check's case file, from the project's root where it lies below it
    pub solver_cases: PathBuf,
    /// rows of signoff/pending whose reason starts with "tool:", on the arcs check
    pub tool_rows: Vec<PendingRow>,
    pub root: PathBuf,
    pub run: RunRecord,
}

impl Sources {
    pub fn read(root: &Path, corner: &str, run: &RunRecord, liberty: &Path, signoff: &Signoff) -> Result<Self> {
        let playback = read_playback(root, run)?;

        // Solver check, and the case file that it ran on, which its summary names
        let solver = read_solver(root, run)?;
        let summary_path = root.join("build/reports/solver.txt");
        let text = std::fs::read_to_string(&summary_path).with_context(|| format!("no solver summary at {}; run `{SOLVER_COMMAND}` first", summary_path.display()))?;
        let case_file = root.join(parse_case_file(&text, &summary_path.display().to_string(), run)?);
        let solver_cases = case_file.strip_prefix(root).unwrap_or(&case_file).to_path_buf();

        let tool_rows = read_tool_rows(root)?;
        let (signoff, reference) = match signoff {
            Signoff::NotRun => (None, None),
            Signoff::Report(path) => {
                let (report, reference_path, rows) = read_signoff_and_reference(root, path, liberty, corner)?;
                (Some(report), Some((reference_path, rows)))
            }
        };
        Ok(Sources { signoff, reference, playback, solver, solver_cases, tool_rows, root: root.to_path_buf(), run: run.clone() })
    }

    /// The arcs of a cell whose playback failed, which the sidecar then leaves out
    pub fn playback_failed(&self, cell: &str) -> Vec<String> {
        let mut arcs: Vec<String> = self.playback.iter().filter(|r| r.cell == cell && r.verdict != "pass").map(|r| r.arc.clone()).collect();
        arcs.sort();
        arcs.dedup();
        arcs
    }

    /// The arcs of a cell with a solver case that missed or could not run, which the sidecar then
    /// leaves out
    pub fn solver_failed(&self, cell: &str) -> Vec<String> {
        let mut arcs: Vec<String> = self.solver.iter().filter(|r| r.cell == cell && r.verdict != "pass").map(|r| r.arc.clone()).collect();
        arcs.sort();
        arcs.dedup();
        arcs
    }

    /// The sentence of the datasheet's head on the sign-off report that it used
    pub fn signoff_sentence(&self) -> String {
        match &self.signoff {
            None => "No sign-off report stands behind it, because it was written before `signoff run` judged this run's library, so section 4 holds only the project's own checks.".to_string(),
            Some(report) => format!(
                "Section 4 uses the sign-off report {} (signoff {}, verdict {}), which judged this run's Liberty by its sha256.",
                report.path.strip_prefix(&self.root).unwrap_or(&report.path).display(),
                report.version,
                report.verdict
            ),
        }
    }

    fn tool_row(&self, item: &SignoffItem) -> Option<&PendingRow> {
        tool_row(&self.tool_rows, item)
    }
}

// ---------------------------------------------------------------------------
// Readers shared with the histograms report
// ---------------------------------------------------------------------------

const SOLVER_COMMAND: &str = "egwave solve --check tests/cases/solver/unseen.toml";

/// build/reports/playback.csv of this run
pub fn read_playback(root: &Path, run: &RunRecord) -> Result<Vec<PlaybackRow>> {
    let path = root.join("build/reports/playback.csv");
    let text = std::fs::read_to_string(&path).with_context(|| format!("no playback report at {}; run `egwave playback` first", path.display()))?;
    parse_playback(&text, &path.display().to_string(), run)
}

/// build/reports/solver.csv of this run
pub fn read_solver(root: &Path, run: &RunRecord) -> Result<Vec<SolverRow>> {
    let path = root.join("build/reports/solver.csv");
    let text = std::fs::read_to_string(&path).with_context(|| format!("no solver report at {}; run `{SOLVER_COMMAND}` first", path.display()))?;
    parse_solver(&text, &path.display().to_string(), run)
}

/// The stand-in check's figures of this run, read for the items under the tool row `key`
pub fn read_stand_in(root: &Path, run: &RunRecord, key: &str) -> Result<Vec<StandInRow>> {
    let path = root.join(STAND_IN);
    let text = std::fs::read_to_string(&path).with_context(|| format!("no stand-in figures at {} for the items under {key}; run `cargo test --release --test three_state`", path.display()))?;
    parse_stand_in(&text, &path.display().to_string(), run)
}

/// Rows of signoff/pending whose reason starts with "tool:", on the arcs check
pub fn read_tool_rows(root: &Path) -> Result<Vec<PendingRow>> {
    let pending = report::parse_pending(&std::fs::read_to_string(root.join("signoff/pending")).context("cannot read signoff/pending")?)?;
    Ok(pending.into_iter().filter(|r| r.reason.starts_with("tool:") && r.key.split(':').nth(1) == Some("arcs")).collect())
}

/// The tool row whose item pattern covers a signoff item, by key
pub fn tool_row<'a>(rows: &'a [PendingRow], item: &SignoffItem) -> Option<&'a PendingRow> {
    rows.iter().find(|row| {
        let pattern = row.key.splitn(3, ':').nth(2).unwrap_or("");
        report::key_matches(pattern, &item.name)
    })
}

/// signoff's report of this run's Liberty and the kit comparison models/reference.CORNER.csv beside it
pub fn read_signoff_and_reference(root: &Path, path: &Path, liberty: &Path, corner: &str) -> Result<(SignoffReport, PathBuf, Vec<ReferenceRow>)> {
    let report = read_signoff(root, path, liberty)?;
    let folder = path.parent().context("the report has no folder")?;
    let reference_path = folder.join("models").join(format!("reference.{corner}.csv"));
    let text = std::fs::read_to_string(&reference_path).with_context(|| format!("no kit comparison at {} beside the sign-off report", reference_path.display()))?;
    let rows = parse_reference(&text, &reference_path.display().to_string())?;
    Ok((report, reference_path, rows))
}

// ---------------------------------------------------------------------------
// Histograms
// ---------------------------------------------------------------------------

/// A histogram as the next figure with a row of figures for the summary table, under its short name
#[allow(clippy::too_many_arguments)]
fn draw(sheet: &mut Sheet, text: &mut String, rows: &mut Vec<Vec<String>>, name: &str, short: &str, what: &str, unit: &str, samples: &[Sample]) -> Result<()> {
    let h = histogram::bin(&histogram::edges(), samples).with_context(|| format!("the histogram of {what}"))?;
    let bars = histogram::bars(&h, short, &sheet.run.label(), unit);
    let mut caption = format!("Histogram of {what}. Each bar's height is its count per {} {unit}, so the wider bins beyond 10 {unit} stand lower than their counts", histogram::FINE);
    if h.below + h.beyond > 0 {
        let _ = write!(caption, ". The first and last bars also hold {} values past the outer edges of -100 and 100 {unit}", h.below + h.beyond);
    }
    *text += &sheet.bars(name, &caption, &bars)?;
    let amount = |v: f64| format!("{v:.2}");
    rows.push(vec![short.to_string(), unit.to_string(), h.count.to_string(), amount(h.median), amount(h.mean), amount(h.p90), format!("{} ({})", amount(h.worst.value), h.worst.item)]);
    Ok(())
}

// ---------------------------------------------------------------------------
// Section 4
// ---------------------------------------------------------------------------

pub fn section(sheet: &mut Sheet, sources: &Sources, library: &CellModel) -> Result<String> {
    let cell = library.name.as_str();
    let mut text = String::new();
    let mut rows = Vec::new();
    let _ = writeln!(text, "{}, because some delays lie near or below zero. Each histogram bins on fixed edges, 0.5 wide from -10 to 10 and wider beyond.\n", histogram::FLOOR_RULE);
    let disable: Vec<String> = library.arcs.iter().filter(|a| a.timing_type == TimingType::ThreeStateDisable).map(|a| a.key()).collect();

    // Sign-off against ngspice
    let _ = writeln!(text, "### 4.1 Tables against ngspice in sign-off\n");
    match &sources.signoff {
        None => {
            let _ = writeln!(text, "Sign-off has not judged this run's library yet, so this section has no sign-off figures. Run `signoff run signoff/egwave.toml`, then `egwave datasheet`.\n");
        }
        Some(report) => {
            let mine: Vec<&SignoffItem> = report.items.iter().filter(|i| i.cell == cell).collect();
            ensure!(!mine.is_empty(), "{} holds no delay or slew item of {cell}", report.path.display());
            // only the items that fail under a tool row are set apart; those that pass under it stay
            let (tool, plain): (Vec<&SignoffItem>, Vec<&SignoffItem>) = mine.into_iter().partition(|i| i.status != "pass" && (sources.tool_row(i).is_some() || i.pending.as_deref().is_some_and(|p| p.starts_with("tool:"))));
            let samples = |items: &[&SignoffItem]| -> Result<Vec<Sample>> {
                items.iter().map(|i| Ok(Sample { value: percent(i.table_ps, i.reference_ps())?, item: i.short() })).collect()
            };
            let _ = writeln!(text, "signoff's arcs check simulates the extracted netlist at grid points and between them and compares each with the Liberty's table. Each item is taken against the nearer of the two ngspice values that signoff gives for it.\n");
            if !plain.is_empty() {
                draw(sheet, &mut text, &mut rows, "hist_signoff", "sign-off against ngspice", "the Liberty's delay and slew against signoff's ngspice runs", "%", &samples(&plain)?)?;
            }
            let mut keys: Vec<String> = tool.iter().filter_map(|i| sources.tool_row(i).map(|r| r.key.clone())).collect();
            keys.sort();
            keys.dedup();
            if tool.iter().any(|i| sources.tool_row(i).is_none()) {
                bail!("an item of {cell} carries a tool: reason that no row of signoff/pending covers");
            }
            for key in keys {
                let under: Vec<&SignoffItem> = tool.iter().copied().filter(|i| sources.tool_row(i).is_some_and(|r| r.key == key)).collect();
                let _ = writeln!(
                    text,
                    "The {} items of {cell} that fail under the pending row `{key}` fail through a known fault of the sign-off command, not of the model. They are binned apart, and the figures of the project's own check that stands in for them are given in their place.\n",
                    under.len()
                );
                draw(sheet, &mut text, &mut rows, "hist_signoff_tool", "sign-off items under the tool row", &format!("signoff's items under {key}, a fault of the command"), "%", &samples(&under)?)?;
                let stand_in: Vec<StandInRow> = read_stand_in(&sources.root, &sources.run, &key)?.into_iter().filter(|r| r.cell == cell).collect();
                ensure!(!stand_in.is_empty(), "{STAND_IN} holds no figure of {cell}");
                let samples: Vec<Sample> = stand_in
                    .iter()
                    .map(|r| Ok(Sample { value: percent(r.table_ps, r.ngspice_ps)?, item: format!("{}/{}/{}", r.figure, r.arc, r.edge) }))
                    .collect::<Result<_>>()?;
                draw(sheet, &mut text, &mut rows, "hist_stand_in", "own check in place of the tool row", "the Liberty's delay and slew against ngspice at the index less the pin's own capacitance (the own check in place of the tool row)", "%", &samples)?;
            }
            if !disable.is_empty() {
                let note = report.notes.iter().find(|n| n.contains("three_state_disable")).cloned().unwrap_or_else(|| "no note".into());
                let _ = writeln!(text, "signoff does not simulate the three_state_disable arcs ({}), and says so in its notes: \"{note}\".\n", disable.join(", "));
            }
            // a failed item open in signoff/pending carries the row's reason beside its status
            let status = |o: &OtherItem| match &o.pending {
                Some(reason) => format!("{}, open in signoff/pending: {}", o.status, reason),
                None => o.status.clone(),
            };
            let others: Vec<Vec<String>> = report.others.iter().filter(|o| o.name.starts_with(&format!("{cell}/"))).map(|o| vec![o.name.splitn(3, '/').nth(2).unwrap_or(&o.name).to_string(), status(o), o.text.clone()]).collect();
            if !others.is_empty() {
                let intro = sheet.table("gives signoff's other items of the cell, which it compares within a factor of 1.35");
                let _ = writeln!(text, "{}\n{}", intro, markdown(&["Item", "Status", "signoff's text"], &others));
            }
        }
    }

    // Playback
    let _ = writeln!(text, "### 4.2 Sidecar waveforms played back\n");
    let played: Vec<&PlaybackRow> = sources.playback.iter().filter(|r| r.cell == cell && !r.verdict.starts_with("fail:")).collect();
    ensure!(!played.is_empty(), "build/reports/playback.csv holds no played figure of {cell}");
    let _ = writeln!(text, "`egwave playback` plays the sidecar's interpolated waveforms as ideal sources beside the extracted cell in ngspice, at three points of every table that the grid never ran. Delay and slew are compared in percent, and the start, lowest and highest voltage in mV.\n");
    let item = |r: &PlaybackRow| format!("{} {} {} {}", r.arc, r.edge, r.place, r.figure);
    let timing: Vec<Sample> = played.iter().filter(|r| r.unit == "ps").map(|r| Ok(Sample { value: percent(r.model, r.transistor)?, item: item(r) })).collect::<Result<_>>()?;
    let volts: Vec<Sample> = played.iter().filter(|r| r.unit == "mV").map(|r| Sample { value: r.model - r.transistor, item: item(r) }).collect();
    draw(sheet, &mut text, &mut rows, "hist_playback", "playback, delay and slew", "the sidecar's delay and slew against ngspice in playback", "%", &timing)?;
    draw(sheet, &mut text, &mut rows, "hist_playback_voltage", "playback, voltages", "the sidecar's start, lowest and highest voltage against ngspice in playback", "mV", &volts)?;

    // Solver
    let _ = writeln!(text, "### 4.3 Transient solver\n");
    text += &solver(sheet, sources, cell, &mut rows)?;

    // Kit
    let _ = writeln!(text, "### 4.4 Tables against the kit's\n");
    match &sources.reference {
        None => {
            let _ = writeln!(text, "The kit comparison comes from sign-off, which has not run on this library yet.\n");
        }
        Some((path, all)) => {
            let mine: Vec<&ReferenceRow> = all.iter().filter(|r| r.cell == cell).collect();
            ensure!(!mine.is_empty(), "{} holds no entry of {cell}", path.display());
            let samples: Vec<Sample> = mine.iter().map(|r| Ok(Sample { value: percent(r.own_ps, r.kit_ps)?, item: format!("{} {} {} [{}]", r.arc, r.timing_type, r.table, r.index) })).collect::<Result<_>>()?;
            let _ = writeln!(text, "signoff's reference check reads the kit's shipped tables at every point of ours (models/reference.{}.csv). The kit's netlists have no layout parasitics of this extraction, so this compares two characterisations rather than measuring an error.\n", sheet.corner.name);
            draw(sheet, &mut text, &mut rows, "hist_kit", "kit tables", "the Liberty's delay and slew against the kit's tables", "%", &samples)?;
            if !disable.is_empty() {
                let _ = writeln!(text, "The three_state_disable arcs ({}) have no entry in signoff's kit comparison and are not compared.\n", disable.join(", "));
            }
        }
    }

    let intro = sheet.table("gives the figures of every histogram of this section: the count, the median and the 90th percentile of the magnitudes, the mean with its sign, and the worst entry with its item");
    let _ = writeln!(text, "{}\n{}", intro, markdown(&["Histogram", "Unit", "Count", "Median", "Mean", "90th percentile", "Worst"], &rows));
    Ok(text)
}

/// Section 4.3: the cell's solver cases against ngspice, with the NLDM lookup beside them
fn solver(sheet: &mut Sheet, sources: &Sources, cell: &str, rows: &mut Vec<Vec<String>>) -> Result<String> {
    let mut text = String::new();
    let cases = sources.solver_cases.display();
    let mine: Vec<&SolverRow> = sources.solver.iter().filter(|r| r.cell == cell).collect();
    if mine.is_empty() {
        let _ = writeln!(text, "The solver's case file {cases} holds no case of {cell}, so there are no solver figures of it.\n");
        return Ok(text);
    }
    let _ = writeln!(text, "`egwave solve --check {cases}` plays the sidecar's waveforms through the project's transient solver into RC nets and at input slews that no table holds, and compares the delay and slew at every receiver with those of the extracted cell in ngspice driving the same net, giving beside them the NLDM lookup at the net's total capacitance plus the wire's Elmore delay.\n");

    // Histogram of the cases that ran
    let ran: Vec<&SolverRow> = mine.iter().copied().filter(|r| !r.failed()).collect();
    let mut samples = Vec::new();
    for r in &ran {
        samples.push(Sample { value: percent(r.solver_delay_ps, r.spice_delay_ps)?, item: format!("{} {} delay", r.case, r.receiver) });
        samples.push(Sample { value: percent(r.solver_slew_ps, r.spice_slew_ps)?, item: format!("{} {} slew", r.case, r.receiver) });
    }
    if samples.is_empty() {
        let _ = writeln!(text, "No solver case of the cell could run, so there is no histogram.\n");
    } else {
        draw(sheet, &mut text, rows, "hist_solver", "solver, delay and slew", "the transient solver's delay and slew against ngspice at the receivers of the cell's cases", "%", &samples)?;
    }

    // One row a receiver, and a failed case with its reason
    let amount = |v: f64| format!("{v:.2}");
    let mut table = Vec::new();
    for r in &mine {
        if r.failed() {
            let dash = || "-".to_string();
            table.push(vec![r.case.clone(), dash(), r.arc.clone(), r.edge.clone(), dash(), dash(), dash(), dash(), dash(), dash(), dash(), r.verdict.replace('|', "\\|")]);
            continue;
        }
        table.push(vec![
            r.case.clone(),
            r.receiver.clone(),
            r.arc.clone(),
            r.edge.clone(),
            amount(r.slew_ps),
            amount(r.load_ff),
            amount(r.spice_delay_ps),
            amount(percent(r.solver_delay_ps, r.spice_delay_ps)?),
            amount(percent(r.nldm_delay_ps, r.spice_delay_ps)?),
            amount(percent(r.solver_slew_ps, r.spice_slew_ps)?),
            amount(percent(r.nldm_slew_ps, r.spice_slew_ps)?),
            r.verdict.clone(),
        ]);
    }
    let intro = sheet.table(&format!(
        "gives every receiver of the cell's cases in {cases}, with the errors of the solver and of the NLDM lookup against ngspice in percent as this section takes them. A receiver passes when the solver's delay and slew both lie within 5% of ngspice or 2 ps, the larger, which is 5% in these terms. A case that could not run is listed with its reason"
    ));
    let header = [
        "Case", "Receiver", "Arc", "Edge", "Slew (ps)", "Load (fF)", "ngspice delay (ps)", "Solver delay error (%)", "NLDM delay error (%)", "Solver slew error (%)", "NLDM slew error (%)", "Verdict",
    ];
    let _ = writeln!(text, "{}\n{}", intro, markdown(&header, &table));
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn run() -> RunRecord {
        RunRecord { run: "tt-1".into(), corner: "tt_025C_1v80".into(), commit: "abc1234".into(), started: "2026-12-21T21:30:00Z".into() }
    }

    const REPORT: &str = r#"{"version": "1.6c", "verdict": "OPEN", "inputs": {"build/lib/tt/egwave_tt.lib": "00"},
      "checks": {"arcs": {"status": "open", "notes": ["entry types that are not simulated: three_state_disable"], "items": [
        {"name": "sky130_fd_sc_hd__nand2_1/tt/capacitance/A", "status": "pass", "text": "capacitance is 2.5 fF"},
        {"name": "sky130_fd_sc_hd__nand2_1/tt/capacitance/B", "status": "fail", "text": "fall_capacitance is 1.5 fF", "pending": "tool: y"},
        {"name": "sky130_fd_sc_hd__nand2_1/tt/delay/A-Y/fall", "status": "pass", "text": "t", "gate": true, "table_ps": 100.0, "ngspice_ps": [101.0, 99.5]},
        {"name": "sky130_fd_sc_hd__nand2_1/tt/slew/A-Y/rise/between", "status": "fail", "text": "t", "gate": true, "table_ps": 50.0, "ngspice_ps": [60.0, 58.0], "pending": "tool: x"}
      ]}}}"#;

    #[test]
    fn a_report_reads_its_items_and_the_nearer_ngspice_value() {
        let report = parse_signoff(REPORT, Path::new("report.json")).unwrap();
        assert_eq!(report.verdict, "OPEN");
        assert_eq!(report.items.len(), 2);
        assert_eq!(report.others.len(), 2);
        assert_eq!(report.others[0].pending, None);
        assert_eq!(report.others[1].pending.as_deref(), Some("tool: y"));
        let fall = &report.items[0];
        assert_eq!((fall.figure.as_str(), fall.arc.as_str(), fall.edge.as_str(), fall.between), ("delay", "A-Y", "fall", false));
        assert_eq!(fall.reference_ps(), 99.5);
        assert_eq!(fall.short(), "delay/A-Y/fall");
        let rise = &report.items[1];
        assert!(rise.between);
        assert_eq!(rise.reference_ps(), 58.0);
        assert_eq!(rise.pending.as_deref(), Some("tool: x"));
    }

    #[test]
    fn a_garbled_report_fails_with_its_reason() {
        let path = Path::new("report.json");
        assert!(parse_signoff("{\"version\": ", path).unwrap_err().to_string().contains("not JSON"));
        let no_arcs = r#"{"version": "1", "verdict": "PASS", "inputs": {}, "checks": {}}"#;
        assert!(parse_signoff(no_arcs, path).unwrap_err().to_string().contains("no arcs check"));
        let no_table = REPORT.replace("\"table_ps\": 100.0, ", "");
        assert!(parse_signoff(&no_table, path).unwrap_err().to_string().contains("no number table_ps"));
        let bad_value = REPORT.replace("[101.0, 99.5]", "[101.0, \"x\"]");
        assert!(parse_signoff(&bad_value, path).unwrap_err().to_string().contains("not a number"));
        let bad_name = REPORT.replace("delay/A-Y/fall", "delay/A-Y");
        assert!(parse_signoff(&bad_name, path).unwrap_err().to_string().contains("is not CELL/CORNER"));
    }

    #[test]
    fn a_report_of_another_liberty_fails() {
        let dir = tempfile::tempdir().unwrap();
        let lib = dir.path().join("build/lib/tt/egwave_tt.lib");
        std::fs::create_dir_all(lib.parent().unwrap()).unwrap();
        std::fs::write(&lib, "library (x) { }\n").unwrap();
        let report_path = dir.path().join("report.json");
        std::fs::write(&report_path, REPORT).unwrap();
        assert!(read_signoff(dir.path(), &report_path, &lib).unwrap_err().to_string().contains("judged another"));
        let hash = sha256(&lib).unwrap();
        std::fs::write(&report_path, REPORT.replace("\"00\"", &format!("\"{hash}\""))).unwrap();
        assert_eq!(read_signoff(dir.path(), &report_path, &lib).unwrap().items.len(), 2);
        let missing = dir.path().join("none.json");
        assert!(read_signoff(dir.path(), &missing, &lib).unwrap_err().to_string().contains("no sign-off report"));
    }

    #[test]
    fn sha256_of_a_known_text() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("abc");
        std::fs::write(&path, "abc").unwrap();
        assert_eq!(sha256(&path).unwrap(), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
    }

    #[test]
    fn playback_rows_of_another_run_or_garbled_fail() {
        let header = "cell,arc,edge,place,slew_ns,load_pf,state,figure,unit,model,transistor,error,limit,verdict\n";
        let good = format!("{}{}c,A-Y-negative_unate,rise,first,0.01,0.001,0,delay,ps,10.5,10.0,0.5,2.0,pass\nc,A-Y-negative_unate,,,,,,,,,,,,fail: the model side\n", run().report_line(), header);
        let rows = parse_playback(&good, "playback.csv", &run()).unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!((rows[0].model, rows[0].transistor), (10.5, 10.0));
        let mut other = run();
        other.run = "tt-2".into();
        assert!(parse_playback(&good, "playback.csv", &other).unwrap_err().to_string().contains("not of run tt-2"));
        assert!(parse_playback(header, "playback.csv", &run()).unwrap_err().to_string().contains("names no run"));
        let short = good.replace(",pass\n", "\n");
        assert!(parse_playback(&short, "playback.csv", &run()).unwrap_err().to_string().contains("fields"));
        let word = good.replace("10.5", "ten");
        assert!(parse_playback(&word, "playback.csv", &run()).unwrap_err().to_string().contains("not a number"));
    }

    // Three lines of a solver check: a pass, a miss and a case that could not run
    const SOLVER_HEADER: &str = "case,cell,arc,edge,slew_ps,net,receiver,load_fF,spice_delay_ps,solver_delay_ps,delay_error_ps,delay_error_pct,delay_bound_ps,spice_slew_ps,solver_slew_ps,slew_error_ps,slew_error_pct,slew_bound_ps,nldm_delay_ps,nldm_delay_error_pct,nldm_slew_ps,nldm_slew_error_pct,verdict\n";
    const SOLVER_BODY: &str = "\
clkinv_8_A_rise_tree_240r_140f,sky130_fd_sc_hd__clkinv_8,A-Y-negative_unate,rise,119.050,tree_240r_140f,far,143.300,162.284,162.515,0.231,0.14,8.114,142.125,142.446,0.321,0.23,7.106,171.364,5.59,134.571,-5.31,pass
ebufn_4_TE_B_enable_fall_pi_800r_60f,sky130_fd_sc_hd__ebufn_4,TE_B-Z-negative_unate-three_state_enable,fall,88.271,pi_800r_60f,far,69.500,248.823,234.364,-14.459,-5.81,12.441,155.620,141.305,-14.315,-9.20,7.781,263.144,5.76,143.048,-8.08,miss
ebufn_4_A_rise_pi_50r_2f,sky130_fd_sc_hd__ebufn_4,A-Z-positive_unate,rise,13.483,pi_50r_2f,,,,,,,,,,,,,,,,,failed: the solver failed: net pi_50r_2f: node drv holds -1.8e-15 F in all; a negative capacitance
";

    fn solver_text() -> String {
        format!("{}{SOLVER_HEADER}{SOLVER_BODY}", run().report_line())
    }

    fn solver_rows() -> Vec<SolverRow> {
        parse_solver(&solver_text(), "solver.csv", &run()).unwrap()
    }

    #[test]
    fn solver_rows_read_their_figures_and_a_failed_case_its_reason() {
        let rows = parse_solver(&solver_text(), "solver.csv", &run()).unwrap();
        assert_eq!(rows.len(), 3);
        let pass = &rows[0];
        assert_eq!((pass.cell.as_str(), pass.arc.as_str(), pass.edge.as_str(), pass.receiver.as_str()), ("sky130_fd_sc_hd__clkinv_8", "A-Y-negative_unate", "rise", "far"));
        assert_eq!((pass.slew_ps, pass.load_ff, pass.spice_delay_ps, pass.solver_delay_ps), (119.05, 143.3, 162.284, 162.515));
        assert_eq!((pass.spice_slew_ps, pass.solver_slew_ps, pass.nldm_delay_ps, pass.nldm_slew_ps), (142.125, 142.446, 171.364, 134.571));
        assert_eq!(rows[1].verdict, "miss");
        let failed = &rows[2];
        assert!(failed.failed());
        assert_eq!(failed.case, "ebufn_4_A_rise_pi_50r_2f");
        assert_eq!(failed.verdict, "failed: the solver failed: net pi_50r_2f: node drv holds -1.8e-15 F in all; a negative capacitance");
        assert_eq!((failed.cell.as_str(), failed.arc.as_str(), failed.edge.as_str(), failed.slew_ps), ("sky130_fd_sc_hd__ebufn_4", "A-Z-positive_unate", "rise", 13.483));
        assert!(failed.solver_delay_ps.is_nan());
        let nameless = solver_text().replace("ebufn_4_A_rise_pi_50r_2f,sky130_fd_sc_hd__ebufn_4,A-Z-positive_unate,", "ebufn_4_A_rise_pi_50r_2f,,,");
        assert!(parse_solver(&nameless, "solver.csv", &run()).is_err());
    }

    #[test]
    fn a_solver_report_of_another_run_or_garbled_fails() {
        let mut other = run();
        other.run = "tt-2".into();
        assert!(parse_solver(&solver_text(), "solver.csv", &other).unwrap_err().to_string().contains("not of run tt-2"));
        assert!(parse_solver(&format!("{SOLVER_HEADER}{SOLVER_BODY}"), "solver.csv", &run()).unwrap_err().to_string().contains("names no run"));
        let word = solver_text().replace("162.515", "16x.515");
        assert!(parse_solver(&word, "solver.csv", &run()).unwrap_err().to_string().contains("solver_delay_ps \"16x.515\" is not a number"));
        let short = solver_text().replace(",pass\n", "\n");
        assert!(parse_solver(&short, "solver.csv", &run()).unwrap_err().to_string().contains("has 22 fields, not 23"));
        let renamed = solver_text().replace(",nldm_slew_ps,", ",nldm_transition_ps,");
        assert!(parse_solver(&renamed, "solver.csv", &run()).unwrap_err().to_string().contains("no column nldm_slew_ps"));
        let verdict = solver_text().replace(",miss\n", ",late\n");
        assert!(parse_solver(&verdict, "solver.csv", &run()).unwrap_err().to_string().contains("neither pass, miss nor failed"));
        let empty = format!("{}{SOLVER_HEADER}", run().report_line());
        assert!(parse_solver(&empty, "solver.csv", &run()).unwrap_err().to_string().contains("holds no case"));
    }

    #[test]
    fn the_case_file_is_read_from_the_solver_summary_of_this_run() {
        let summary = format!("{}# solver at tt_025C_1v80 on tests/cases/solver/unseen.toml against the extracted cells in ngspice\n40 cases\n", run().report_line());
        assert_eq!(parse_case_file(&summary, "solver.txt", &run()).unwrap(), PathBuf::from("tests/cases/solver/unseen.toml"));
        let mut other = run();
        other.run = "tt-2".into();
        assert!(parse_case_file(&summary, "solver.txt", &other).unwrap_err().to_string().contains("not of run tt-2"));
        let corner = summary.replace("solver at tt_025C_1v80", "solver at ss_100C_1v60");
        assert!(parse_case_file(&corner, "solver.txt", &run()).unwrap_err().to_string().contains("names no case file"));
        let cut = summary.replace(" against the extracted cells in ngspice", "");
        assert!(parse_case_file(&cut, "solver.txt", &run()).unwrap_err().to_string().contains("does not end"));
    }

    #[test]
    fn the_arcs_of_missed_and_failed_solver_cases_are_named() {
        let sources = Sources { signoff: None, reference: None, playback: Vec::new(), solver: solver_rows(), solver_cases: PathBuf::new(), tool_rows: Vec::new(), root: PathBuf::new(), run: run() };
        assert_eq!(sources.solver_failed("sky130_fd_sc_hd__ebufn_4"), ["A-Z-positive_unate", "TE_B-Z-negative_unate-three_state_enable"]);
        assert!(sources.solver_failed("sky130_fd_sc_hd__clkinv_8").is_empty());
    }

    #[test]
    fn the_solver_section_holds_the_cells_table_or_says_it_has_no_case() {
        let corner = crate::config::Corner { name: "tt_025C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 25.0 };
        let sources = Sources { signoff: None, reference: None, playback: Vec::new(), solver: solver_rows(), solver_cases: PathBuf::from("tests/cases/solver/unseen.toml"), tool_rows: Vec::new(), root: PathBuf::new(), run: run() };

        // clkinv_8: 0.231 ps over 162.284 ps is 0.14%, and 134.571 ps against 142.125 ps is -5.315%, where
        // the report, from unrounded figures, gives -5.31
        let mut sheet = Sheet::new("sky130_fd_sc_hd__clkinv_8", corner.clone(), run());
        let mut rows = Vec::new();
        let text = solver(&mut sheet, &sources, "sky130_fd_sc_hd__clkinv_8", &mut rows).unwrap();
        assert!(text.starts_with("`egwave solve --check tests/cases/solver/unseen.toml` plays the sidecar's waveforms"));
        assert!(text.contains("Figure 1. Histogram of the transient solver's delay and slew"));
        assert!(text.contains("Table 1 gives every receiver of the cell's cases in tests/cases/solver/unseen.toml"));
        assert!(text.contains("| clkinv_8_A_rise_tree_240r_140f | far | A-Y-negative_unate | rise | 119.05 | 143.30 | 162.28 | 0.14 | 5.60 | 0.23 | -5.32 | pass |"), "{text}");
        assert_eq!(rows[0][2], "2");

        // ebufn_4: the failed case stands with its reason
        let mut sheet = Sheet::new("sky130_fd_sc_hd__ebufn_4", corner.clone(), run());
        let text = solver(&mut sheet, &sources, "sky130_fd_sc_hd__ebufn_4", &mut Vec::new()).unwrap();
        assert!(text.contains("| ebufn_4_A_rise_pi_50r_2f | - | A-Z-positive_unate | rise | - | - | - | - | - | - | - | failed: the solver failed: net pi_50r_2f"), "{text}");
        assert!(text.contains("| miss |"));

        // fa_2 has no case
        let mut sheet = Sheet::new("sky130_fd_sc_hd__fa_2", corner, run());
        let mut rows = Vec::new();
        let text = solver(&mut sheet, &sources, "sky130_fd_sc_hd__fa_2", &mut rows).unwrap();
        assert_eq!(text, "The solver's case file tests/cases/solver/unseen.toml holds no case of sky130_fd_sc_hd__fa_2, so there are no solver figures of it.\n\n");
        assert!(rows.is_empty() && sheet.figures.is_empty());
    }

    #[test]
    fn an_item_under_a_tool_row_is_found_by_its_key_and_others_are_not() {
        let rows = report::parse_pending("egwave:arcs:sky130_fd_sc_hd__ebufn_4/tt/*    tool: the index holds Z's own capacitance\nmiss:x    a miss\n").unwrap();
        let sources = Sources { signoff: None, reference: None, playback: Vec::new(), solver: Vec::new(), solver_cases: PathBuf::new(), tool_rows: rows.into_iter().filter(|r| r.reason.starts_with("tool:")).collect(), root: PathBuf::new(), run: run() };
        let mut item = parse_signoff(REPORT, Path::new("report.json")).unwrap().items.remove(0);
        assert!(sources.tool_row(&item).is_none());
        item.name = "sky130_fd_sc_hd__ebufn_4/tt/delay/A-Z/fall".into();
        assert_eq!(sources.tool_row(&item).map(|r| r.key.as_str()), Some("egwave:arcs:sky130_fd_sc_hd__ebufn_4/tt/*"));
        item.name = "sky130_fd_sc_hd__ebufn_4/ss/delay/A-Z/fall".into();
        assert!(sources.tool_row(&item).is_none());
    }

    #[test]
    fn stand_in_rows_of_this_run_read_and_others_fail() {
        let body = "cell,arc,state,edge,slew_ps,index_ff,external_ff,figure,table_ps,ngspice_ps\nc,A-Z-positive_unate,0,fall,10.0,10.9,2.4,delay,132.08,131.5\n";
        let good = format!("{}{body}", run().report_line());
        let rows = parse_stand_in(&good, "three_state.csv", &run()).unwrap();
        assert_eq!((rows[0].figure.as_str(), rows[0].edge.as_str(), rows[0].table_ps, rows[0].ngspice_ps), ("delay", "fall", 132.08, 131.5));
        assert!(parse_stand_in(body, "three_state.csv", &run()).unwrap_err().to_string().contains("names no run"));
        assert!(parse_stand_in(&good.replace("131.5", "nan"), "three_state.csv", &run()).unwrap_err().to_string().contains("not"));
        assert!(parse_stand_in(&good.replace(",figure,", ",kind,"), "three_state.csv", &run()).unwrap_err().to_string().contains("no column figure"));
    }

    #[test]
    fn reference_rows_and_a_missing_column() {
        let text = "cell,arc,timing_type,table,index,own_ps,kit_ps\nc,A1-Y,combinational,cell_fall,0 1,30.0,28.0\n";
        let rows = parse_reference(text, "reference.csv").unwrap();
        assert_eq!(rows[0].index, "0 1");
        assert_eq!((rows[0].own_ps, rows[0].kit_ps), (30.0, 28.0));
        assert!(parse_reference(&text.replace("kit_ps", "kit"), "reference.csv").unwrap_err().to_string().contains("no column kit_ps"));
        assert!(parse_reference("", "reference.csv").unwrap_err().to_string().contains("empty"));
    }

    #[test]
    fn percent_takes_the_floor_and_the_sign() {
        // 10 ps over the 40 ps floor, and 10 ps over 200 ps
        assert!((percent(-3.3, -13.3).unwrap() - 25.0).abs() < 1e-9);
        assert!((percent(210.0, 200.0).unwrap() - 5.0).abs() < 1e-9);
        assert!((percent(190.0, 200.0).unwrap() + 5.0).abs() < 1e-9);
    }

    #[test]
    fn a_histogram_row_and_its_bars_against_a_hand_count() {
        let corner = crate::config::Corner { name: "tt_025C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 25.0 };
        let mut sheet = Sheet::new("sky130_fd_sc_hd__test", corner, run());

        // Hand count: magnitudes 0.2, 0.7, 1.4, 3.0 and 12.0 give median 1.4 and p90 12.0; the signed
        // values sum to -9.5, a mean of -1.9; the worst is -12.0. They fill the bins [0, 0.5), [0.5, 1),
        // [-1.5, -1), [3, 3.5) and [-15, -10), five bars.
        let values = [0.2, 0.7, -1.4, 3.0, -12.0];
        let samples: Vec<Sample> = values.iter().enumerate().map(|(k, v)| Sample { value: *v, item: format!("item {k}") }).collect();
        let (mut text, mut rows) = (String::new(), Vec::new());
        draw(&mut sheet, &mut text, &mut rows, "hist", "short", "five values", "%", &samples).unwrap();
        assert_eq!(rows[0], ["short", "%", "5", "1.40", "-1.90", "12.00", "-12.00 (item 4)"]);
        let figure = &sheet.figures[0];
        assert_eq!(figure.series[0].points, 5);
        let counted = crate::plot::marks(&figure.svg).unwrap();
        assert_eq!(counted.get(&figure.series[0].key), Some(&5));
        assert!(text.contains("Figure 1. Histogram of five values."));

        // In the other order the same figures come out
        let reversed: Vec<Sample> = samples.iter().rev().cloned().collect();
        draw(&mut sheet, &mut text, &mut rows, "hist_2", "short", "five values", "%", &reversed).unwrap();
        assert_eq!(rows[1], rows[0]);
    }
}
