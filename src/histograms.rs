// ---------------------------------------------------------------------------
// histograms.rs  the library's error histograms of one run
// ---------------------------------------------------------------------------

use crate::datasheet::accuracy::{self, check_run, csv_rows, number, PlaybackRow, ReferenceRow, SignoffItem, SolverRow, StandInRow, STAND_IN};
use crate::histogram::{self, percent, Histogram, Sample, FLOOR_RULE};
use crate::kit;
use crate::kitreport::reader::{Library, Shape};
use crate::plot;
use crate::report::PendingRow;
use crate::run::RunRecord;
use crate::table::{Table1, Table2};
use anyhow::{anyhow, bail, ensure, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// Where the report is written, from the project's root
pub const FOLDER: &str = "build/reports/histograms";

/// The timed paths' report of the run
pub const PATHS: &str = "build/reports/paths.csv";

const DISABLE: &str = "three_state_disable";

// ---------------------------------------------------------------------------
// Liberty timing tables
// ---------------------------------------------------------------------------

/// A table's values: a scalar, a row over input slew, or slew by load (s and F)
#[derive(Clone, Debug, PartialEq)]
pub enum Values {
    Scalar(f64),
    Slew(Table1),
    SlewLoad(Table2),
}

impl Values {
    /// The value at a point; None when the table has an axis that the point lacks
    pub fn at(&self, slew: Option<f64>, load: Option<f64>) -> Option<f64> {
        match self {
            Values::Scalar(value) => Some(*value),
            Values::Slew(table) => slew.map(|s| table.lookup(s)),
            Values::SlewLoad(table) => Some(table.lookup(slew?, load?)),
        }
    }

    /// Every grid point as its index label, slew and load
    pub fn points(&self) -> Vec<(String, Option<f64>, Option<f64>, f64)> {
        match self {
            Values::Scalar(value) => vec![("scalar".to_string(), None, None, *value)],
            Values::Slew(table) => table.index_1.iter().zip(&table.values).enumerate().map(|(i, (s, v))| (i.to_string(), Some(*s), None, *v)).collect(),
            Values::SlewLoad(table) => {
                let mut points = Vec::new();
                for (i, s) in table.index_1.iter().enumerate() {
                    for (j, c) in table.index_2.iter().enumerate() {
                        points.push((format!("{i} {j}"), Some(*s), Some(*c), table.values[i][j]));
                    }
                }
                points
            }
        }
    }
}

/// One delay or slew table of a Liberty, its values in ps
#[derive(Clone, Debug, PartialEq)]
pub struct TimingTable {
    pub cell: String,
    pub related_pin: String,
    pub output: String,
    pub sense: String,
    pub timing_type: String,
    pub table: String,
    pub values: Values,
}

impl TimingTable {
    pub fn arc(&self) -> String {
        format!("{}-{}", self.related_pin, self.output)
    }

    fn name(&self) -> String {
        format!("{} {} {} {} {}", self.cell, self.arc(), self.sense, self.timing_type, self.table)
    }

    fn same_table(&self, other: &TimingTable) -> bool {
        self.cell == other.cell && self.related_pin == other.related_pin && self.output == other.output && self.timing_type == other.timing_type && self.table == other.table
    }
}

/// The names of the cells of a Liberty, in their order
pub fn cell_names(text: &str) -> Vec<String> {
    text.lines().filter_map(|l| l.strip_prefix("    cell (\"")).filter_map(|rest| rest.split('"').next()).map(String::from).collect()
}

/// Every delay and slew table of the named cells in a Liberty's text, read by the kit report's reader
pub fn timing_tables(text: &str, cells: &[String], what: &str) -> Result<Vec<TimingTable>> {
    let library = Library::read(text.to_string(), what)?;
    let ps = |v: f64| v / 1e-12;
    let mut tables = Vec::new();
    for name in cells {
        let cell = library.cell(name)?;
        for timing in cell.timing() {
            for table in &timing.tables {
                let place = format!("{what}: {} {} from {} {}", cell.name, timing.output, timing.related_pin, table.group);
                let values = match &table.shape {
                    Shape::Scalar(value) => Values::Scalar(ps(*value)),
                    Shape::Grid { table: grid, one_variable: true } => Values::Slew(Table1::new(grid.index_1.clone(), grid.values.iter().map(|row| ps(row[0])).collect()).with_context(|| place.clone())?),
                    Shape::Grid { table: grid, one_variable: false } => {
                        let values = grid.values.iter().map(|row| row.iter().map(|v| ps(*v)).collect()).collect();
                        Values::SlewLoad(Table2::new(grid.index_1.clone(), grid.index_2.clone(), values).with_context(|| place.clone())?)
                    }
                };
                tables.push(TimingTable {
                    cell: cell.name.clone(),
                    related_pin: timing.related_pin.clone(),
                    output: timing.output.clone(),
                    sense: timing.sense.clone(),
                    timing_type: timing.timing_type.clone(),
                    table: table.group.clone(),
                    values,
                });
            }
        }
    }
    Ok(tables)
}

/// The arcs of this run's library, which place an item in its timing type's groups
pub struct Arcs {
    tables: Vec<TimingTable>,
}

impl Arcs {
    pub fn new(tables: Vec<TimingTable>) -> Self {
        Arcs { tables }
    }

    /// The groups of an arc: its timing type, both_senses when a combinational arc of either sense
    /// joins the two pins, multi_output when the cell has more than one output with arcs. Without
    /// a timing type, the arc is the one that is not a three_state_disable arc.
    pub fn groups(&self, cell: &str, related_pin: &str, output: &str, sense: Option<&str>, timing_type: Option<&str>) -> Result<Vec<String>> {
        let mine: Vec<&TimingTable> = self.tables.iter().filter(|t| t.cell == cell).collect();
        let between: Vec<&TimingTable> = mine.iter().copied().filter(|t| t.related_pin == related_pin && t.output == output).collect();
        let types: BTreeSet<&str> = between
            .iter()
            .filter(|t| sense.is_none_or(|s| t.sense == s))
            .filter(|t| match timing_type {
                Some(wanted) => t.timing_type == wanted,
                None => t.timing_type != DISABLE,
            })
            .map(|t| t.timing_type.as_str())
            .collect();
        let arc = format!("{cell} {related_pin}-{output}{}", sense.map(|s| format!(" {s}")).unwrap_or_default());
        let timing_type = match types.len() {
            0 => bail!("{arc} is no arc of this run's library"),
            1 => types.into_iter().next().unwrap_or_default(),
            _ => bail!("{arc} may be any of {}", types.into_iter().collect::<Vec<_>>().join(", ")),
        };

        let mut groups = vec![timing_type.to_string()];
        let senses: BTreeSet<&str> = between.iter().filter(|t| t.timing_type == "combinational").map(|t| t.sense.as_str()).collect();
        if timing_type == "combinational" && senses.contains("positive_unate") && senses.contains("negative_unate") {
            groups.push("both_senses".to_string());
        }
        let outputs: BTreeSet<&str> = mine.iter().map(|t| t.output.as_str()).collect();
        if outputs.len() > 1 {
            groups.push("multi_output".to_string());
        }
        Ok(groups)
    }

    /// The groups of an arc named by its key, FROM-TO-SENSE[-TYPE], as the own reports name it
    pub fn groups_of_key(&self, cell: &str, key: &str) -> Result<Vec<String>> {
        let parts: Vec<&str> = key.split('-').collect();
        ensure!(matches!(parts.len(), 3 | 4), "{cell}: the arc {key:?} is not FROM-TO-SENSE[-TYPE]");
        let timing_type = parts.get(3).copied().unwrap_or("combinational");
        self.groups(cell, parts[0], parts[1], Some(parts[2]), Some(timing_type))
    }
}

// ---------------------------------------------------------------------------
// Sources and their entries
// ---------------------------------------------------------------------------

/// One binned value with the cell or design it belongs to, its timing groups and table kind
#[derive(Clone, Debug, PartialEq)]
pub struct Entry {
    pub sample: Sample,
    pub place: String,
    pub groups: Vec<String>,
    pub table: Option<String>,
}

/// The entries of one source, binned whole and by each grouping
#[derive(Clone, Debug, Default)]
pub struct Source {
    /// the start of its files' names
    pub name: String,
    pub what: String,
    pub unit: String,
    /// "cell" or "design"
    pub by: String,
    pub entries: Vec<Entry>,
    /// bin the entries whole only
    pub whole_only: bool,
    /// lines of the report's head
    pub notes: Vec<String>,
    /// items listed but not binned, as a kind and a text
    pub listed: Vec<(String, String)>,
}

impl Source {
    fn new(name: &str, what: &str, unit: &str, by: &str) -> Self {
        Source { name: name.into(), what: what.into(), unit: unit.into(), by: by.into(), ..Default::default() }
    }

    /// Every grouping with its label, file name and samples: whole, then by place, timing group and table
    pub fn groupings(&self) -> Vec<(String, String, Vec<Sample>)> {
        let all: Vec<Sample> = self.entries.iter().map(|e| e.sample.clone()).collect();
        let mut groupings = vec![("all".to_string(), self.name.clone() + "_all", all)];
        if self.whole_only {
            return groupings;
        }
        let pick = |keep: &dyn Fn(&Entry) -> bool| -> Vec<Sample> { self.entries.iter().filter(|e| keep(e)).map(|e| e.sample.clone()).collect() };

        let places: BTreeSet<&String> = self.entries.iter().map(|e| &e.place).collect();
        for place in places {
            let short = place.rsplit("__").next().unwrap_or(place);
            groupings.push((format!("{} {place}", self.by), format!("{}_{}_{}", self.name, self.by, slug(short)), pick(&|e| &e.place == place)));
        }
        let groups: BTreeSet<&String> = self.entries.iter().flat_map(|e| &e.groups).collect();
        for group in groups {
            groupings.push((format!("type {group}"), format!("{}_type_{}", self.name, slug(group)), pick(&|e| e.groups.contains(group))));
        }
        let tables: BTreeSet<&String> = self.entries.iter().filter_map(|e| e.table.as_ref()).collect();
        for table in tables {
            groupings.push((format!("table {table}"), format!("{}_table_{}", self.name, slug(table)), pick(&|e| e.table.as_ref() == Some(table))));
        }
        groupings
    }
}

/// A name made of letters, digits and single underscores
fn slug(text: &str) -> String {
    let mapped: String = text.chars().map(|c| if c.is_ascii_alphanumeric() { c } else { '_' }).collect();
    mapped.split('_').filter(|part| !part.is_empty()).collect::<Vec<_>>().join("_")
}

fn table_kind(table: &str) -> Result<String> {
    match table {
        "cell_rise" | "cell_fall" => Ok("delay".into()),
        "rise_transition" | "fall_transition" => Ok("slew".into()),
        other => bail!("the table {other:?} is neither a delay nor a slew table"),
    }
}

// ---- signoff's arcs items -----------------------------------------------------

/// The pins and sense of a signoff arc, FROM-TO[~pos|~neg]
fn signoff_arc(item: &SignoffItem) -> Result<(&str, &str, Option<&str>)> {
    let (pins, sense) = match item.arc.split_once('~') {
        None => (item.arc.as_str(), None),
        Some((pins, "pos")) => (pins, Some("positive_unate")),
        Some((pins, "neg")) => (pins, Some("negative_unate")),
        Some(_) => bail!("{}: the arc {:?} has a sense other than ~pos or ~neg", item.name, item.arc),
    };
    let (from, to) = pins.split_once('-').ok_or_else(|| anyhow!("{}: the arc {:?} is not FROM-TO", item.name, item.arc))?;
    Ok((from, to, sense))
}

fn signoff_entry(item: &SignoffItem, arcs: &Arcs) -> Result<Entry> {
    let (from, to, sense) = signoff_arc(item)?;
    Ok(Entry {
        sample: Sample { value: percent(item.table_ps, item.reference_ps())?, item: item.name.clone() },
        place: item.cell.clone(),
        groups: arcs.groups(&item.cell, from, to, sense, None).with_context(|| item.name.clone())?,
        table: Some(item.figure.clone()),
    })
}

/// signoff's items against the nearer ngspice value. An item that fails under a `tool:` row is
/// binned apart under the row's name, and the stand-in check's figures of its cell take its place.
pub fn signoff_sources(items: &[SignoffItem], notes: &[String], tool_rows: &[PendingRow], stand_in: &dyn Fn(&str) -> Result<Vec<StandInRow>>, arcs: &Arcs) -> Result<Vec<Source>> {
    ensure!(!items.is_empty(), "signoff's report holds no delay or slew item");
    let mut main = Source::new("signoff", "the Liberty's delay and slew against signoff's ngspice runs, each item against the nearer of its two ngspice values", "%", "cell");
    let mut apart: BTreeMap<String, Vec<&SignoffItem>> = BTreeMap::new();
    for item in items {
        let row = accuracy::tool_row(tool_rows, item);
        let tool = item.pending.as_deref().is_some_and(|p| p.starts_with("tool:"));
        if item.status != "pass" && (row.is_some() || tool) {
            let row = row.ok_or_else(|| anyhow!("{} carries a tool: reason that no row of signoff/pending covers", item.name))?;
            apart.entry(row.key.clone()).or_default().push(item);
        } else {
            main.entries.push(signoff_entry(item, arcs)?);
        }
    }

    let mut sources = Vec::new();
    for (key, under) in &apart {
        let name = format!("signoff_tool_{}", slug(key.splitn(3, ':').nth(2).unwrap_or(key)));
        let mut source = Source::new(&name, &format!("signoff's items that fail under the tool row {key}, a fault of the sign-off command"), "%", "cell");
        source.whole_only = true;
        source.entries = under.iter().map(|i| signoff_entry(i, arcs)).collect::<Result<_>>()?;

        // Stand-in figures in their place
        let cells: BTreeSet<&str> = under.iter().map(|i| i.cell.as_str()).collect();
        let passing = items.iter().filter(|i| i.status == "pass" && cells.contains(i.cell.as_str()) && accuracy::tool_row(tool_rows, i).is_some_and(|r| &r.key == key)).count();
        let rows = stand_in(key)?;
        let mut count = 0;
        for cell in &cells {
            let mine: Vec<&StandInRow> = rows.iter().filter(|r| r.cell == *cell).collect();
            ensure!(!mine.is_empty(), "{STAND_IN} holds no figure of {cell}, whose items fail under {key}");
            for row in mine {
                main.entries.push(Entry {
                    sample: Sample { value: percent(row.table_ps, row.ngspice_ps)?, item: format!("{cell} stand-in {}/{}/{}", row.figure, row.arc, row.edge) },
                    place: cell.to_string(),
                    groups: arcs.groups_of_key(cell, &row.arc).with_context(|| format!("{STAND_IN}: {cell}"))?,
                    table: Some(row.figure.clone()),
                });
                count += 1;
            }
        }
        let cells = cells.into_iter().collect::<Vec<_>>().join(", ");
        main.notes.push(format!(
            "{} items of {cells} that fail under the tool row {key} are binned apart in {name}, and the {count} figures of {STAND_IN} for the same cells are binned here in their place; {passing} items under the row pass and stay binned here",
            under.len()
        ));
        source.notes.push(format!("These {} items of {cells} fail under the tool row {key}, so the {count} figures of {STAND_IN} are binned in their place in signoff", under.len()));
        sources.push(source);
    }

    let disable = notes.iter().find(|n| n.contains(DISABLE)).map(|n| format!(" (its note: \"{n}\")")).unwrap_or_default();
    main.notes.push(format!("signoff does not simulate {DISABLE} arcs{disable}, so they have no figure here"));
    sources.insert(0, main);
    Ok(sources)
}

// ---- Kit comparison ---------------------------------------------------------

/// The kit comparison in percent, and the three_state_disable tables in ps: signoff's rows where it
/// holds them, else at every point of the kit's table with ours looked up at the same slew and load.
/// A table of either library that is compared nowhere is listed.
pub fn kit_sources(rows: &[ReferenceRow], ours: &[TimingTable], theirs: &[TimingTable], arcs: &Arcs) -> Result<Vec<Source>> {
    ensure!(!rows.is_empty(), "the kit comparison holds no entry");
    let mut kit = Source::new("kit", "the Liberty's delay and slew against the kit's tables at every point of ours, from signoff's models/reference.CORNER.csv", "%", "cell");
    let mut disable = Source::new("kit_disable", "the Liberty's three_state_disable tables less the kit's", "ps", "cell");

    for row in rows {
        let item = format!("{} {} {} {} [{}]", row.cell, row.arc, row.timing_type, row.table, row.index);
        let (from, to) = row.arc.split_once('-').ok_or_else(|| anyhow!("the kit comparison's arc {:?} is not FROM-TO", row.arc))?;
        let groups = arcs.groups(&row.cell, from, to, None, Some(&row.timing_type)).with_context(|| item.clone())?;
        let table = Some(table_kind(&row.table).with_context(|| item.clone())?);
        if row.timing_type == DISABLE {
            disable.entries.push(Entry { sample: Sample { value: row.own_ps - row.kit_ps, item }, place: row.cell.clone(), groups, table });
        } else {
            kit.entries.push(Entry { sample: Sample { value: percent(row.own_ps, row.kit_ps)?, item }, place: row.cell.clone(), groups, table });
        }
    }

    // Tables that signoff's rows do not hold
    let in_rows = |t: &TimingTable| rows.iter().any(|r| r.cell == t.cell && r.arc == t.arc() && r.timing_type == t.timing_type && r.table == t.table);
    for table in theirs.iter().filter(|t| !in_rows(t)) {
        let counterparts: Vec<&TimingTable> = ours.iter().filter(|o| o.same_table(table) && (o.sense == table.sense || o.sense.is_empty() || table.sense.is_empty())).collect();
        let name = table.name();
        match counterparts.as_slice() {
            [] => kit.listed.push(("not compared".into(), format!("the kit's {name}: no counterpart here"))),
            [own] if table.timing_type == DISABLE => {
                let groups = arcs.groups(&table.cell, &table.related_pin, &table.output, Some(&own.sense), Some(DISABLE))?;
                let mut points = Vec::new();
                for (index, slew, load, value) in table.values.points() {
                    match own.values.at(slew, load) {
                        Some(mine) => points.push(Entry { sample: Sample { value: mine - value, item: format!("{name} [{index}]") }, place: table.cell.clone(), groups: groups.clone(), table: Some(table_kind(&table.table)?) }),
                        None => {
                            points.clear();
                            kit.listed.push(("not compared".into(), format!("the kit's {name}: ours has an axis that the kit's table lacks")));
                            break;
                        }
                    }
                }
                disable.entries.extend(points);
            }
            [_] => kit.listed.push(("not compared".into(), format!("the kit's {name}: signoff's comparison holds no entry of it"))),
            _ => kit.listed.push(("not compared".into(), format!("the kit's {name}: {} tables here match it", counterparts.len()))),
        }
    }
    for own in ours.iter().filter(|o| !theirs.iter().any(|t| t.same_table(o))) {
        kit.listed.push(("not compared".into(), format!("this library's {}: no table of the kit", own.name())));
    }
    if kit.listed.is_empty() {
        kit.notes.push("Every table of the kit's for these cells has a counterpart here and is compared".into());
    }

    let mut sources = vec![kit];
    if disable.entries.is_empty() {
        sources[0].notes.push(format!("No {DISABLE} table is compared, so none is binned"));
    } else {
        sources[0].notes.push(format!("{DISABLE} tables are compared in ps only, outside the relative figures, in kit_disable"));
        disable.notes.push(format!("{DISABLE} tables are compared in ps only, outside the relative figures, because their delays lie near or below zero; at each point of the kit's table, ours is looked up at the same slew, and at the same load where it has a load axis"));
        sources.push(disable);
    }
    Ok(sources)
}

// ---- Playback and solver -------------------------------------------------------

/// The played delays and slews in percent and the voltages in mV; a failed arc is listed
pub fn playback_sources(rows: &[PlaybackRow], arcs: &Arcs) -> Result<Vec<Source>> {
    let mut timing = Source::new("playback", "the sidecar's delay and slew against ngspice in playback", "%", "cell");
    let mut volts = Source::new("playback_voltage", "the sidecar's start, lowest and highest voltage less ngspice's in playback", "mV", "cell");
    for row in rows {
        if row.verdict.starts_with("fail:") {
            timing.listed.push(("failed".into(), format!("{} {}: {}", row.cell, row.arc, row.verdict)));
            continue;
        }
        let item = format!("{} {} {} {} {}", row.cell, row.arc, row.edge, row.place, row.figure);
        let groups = arcs.groups_of_key(&row.cell, &row.arc).with_context(|| format!("playback: {item}"))?;
        match row.unit.as_str() {
            "ps" => timing.entries.push(Entry { sample: Sample { value: percent(row.model, row.transistor)?, item }, place: row.cell.clone(), groups, table: Some(row.figure.clone()) }),
            "mV" => volts.entries.push(Entry { sample: Sample { value: row.model - row.transistor, item }, place: row.cell.clone(), groups, table: None }),
            unit => bail!("playback: {item} is in {unit:?}, neither ps nor mV"),
        }
    }
    Ok(vec![timing, volts])
}

/// The solver's delay and slew at every receiver in percent; a case that could not run is listed
pub fn solver_source(rows: &[SolverRow], arcs: &Arcs) -> Result<Source> {
    let mut source = Source::new("solver", "the transient solver's delay and slew against ngspice at every receiver of its cases", "%", "cell");
    for row in rows {
        if row.failed() {
            source.listed.push(("failed".into(), format!("{}: {}", row.case, row.verdict)));
            continue;
        }
        let groups = arcs.groups_of_key(&row.cell, &row.arc).with_context(|| format!("solver: {}", row.case))?;
        for (table, value, reference) in [("delay", row.solver_delay_ps, row.spice_delay_ps), ("slew", row.solver_slew_ps, row.spice_slew_ps)] {
            let sample = Sample { value: percent(value, reference)?, item: format!("{} {} {table}", row.case, row.receiver) };
            source.entries.push(Entry { sample, place: row.cell.clone(), groups: groups.clone(), table: Some(table.into()) });
        }
    }
    Ok(source)
}

// ---- Timed paths ----------------------------------------------------------------

/// One listed pin of a timed path: its arrival in OpenSTA and in ngspice
#[derive(Clone, Debug, PartialEq)]
pub struct PathStage {
    pub stage: usize,
    pub pin: String,
    pub edge: String,
    pub sta_ps: f64,
    pub spice_ps: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub enum PathCase {
    Valid { case: String, design: String, stages: Vec<PathStage>, verdict: String },
    Invalid { case: String, design: String, reason: String },
}

/// The cases of build/reports/paths.csv, each with its stages in order and its endpoint last
pub fn parse_paths(text: &str, what: &str, run: &RunRecord) -> Result<Vec<PathCase>> {
    check_run(text, what, run)?;
    let columns = ["case", "design", "stage", "pin", "edge", "sta_ps", "spice_ps", "error_ps", "error_pct", "arnoldi_ps", "sdf_ps", "verdict"];
    let mut cases: Vec<PathCase> = Vec::new();
    let mut open: Option<(String, String, Vec<PathStage>)> = None;
    for (k, row) in csv_rows(text, what, &columns)?.into_iter().enumerate() {
        let line = format!("{what} row {}", k + 1);
        let (case, design, verdict) = (row["case"].clone(), row["design"].clone(), row["verdict"].clone());
        ensure!(!case.is_empty() && !design.is_empty(), "{line} lacks its case or design");
        let seen = cases.iter().any(|c| match c {
            PathCase::Valid { case: name, .. } | PathCase::Invalid { case: name, .. } => *name == case,
        });
        ensure!(!seen, "{line}: the case {case} is listed twice");

        if let Some(reason) = verdict.strip_prefix("invalid:") {
            ensure!(open.is_none(), "{line}: the case before {case} has no endpoint row");
            ensure!(row["stage"].is_empty() && row["sta_ps"].is_empty(), "{line}: the invalid case {case} carries figures");
            cases.push(PathCase::Invalid { case, design, reason: reason.trim().to_string() });
            continue;
        }

        let stage: usize = row["stage"].parse().map_err(|_| anyhow!("{line}: the stage {:?} is not a count", row["stage"]))?;
        ensure!(matches!(row["edge"].as_str(), "rise" | "fall"), "{line}: the edge {:?} is neither rise nor fall", row["edge"]);
        ensure!(!row["pin"].is_empty(), "{line} names no pin");
        let point = PathStage { stage, pin: row["pin"].clone(), edge: row["edge"].clone(), sta_ps: number(&row, "sta_ps", &line)?, spice_ps: number(&row, "spice_ps", &line)? };
        let mut stages = match open.take() {
            None => {
                ensure!(stage == 0, "{line}: the case {case} starts at stage {stage}, not at its startpoint");
                ensure!(point.sta_ps == 0.0 && point.spice_ps == 0.0, "{line}: the startpoint of {case} arrives at {} and {} ps, not at 0", point.sta_ps, point.spice_ps);
                Vec::new()
            }
            Some((name, open_design, stages)) => {
                ensure!(name == case, "{line}: the case {name} has no endpoint row before {case}");
                ensure!(open_design == design, "{line}: the case {case} changes its design from {open_design} to {design}");
                ensure!(stage == stages.len(), "{line}: stage {stage} of {case} follows stage {}", stages.len() - 1);
                stages
            }
        };
        stages.push(point);
        match verdict.as_str() {
            "stage" => open = Some((case, design, stages)),
            "pass" | "miss" => {
                ensure!(stages.len() >= 2, "{line}: the case {case} ends at its startpoint");
                cases.push(PathCase::Valid { case, design, stages, verdict });
            }
            other => bail!("{line}: the verdict {other:?} is none of stage, pass, miss or invalid"),
        }
    }
    if let Some((case, _, _)) = open {
        bail!("{what}: the case {case} has no endpoint row");
    }
    ensure!(!cases.is_empty(), "{what} holds no case");
    Ok(cases)
}

/// build/reports/paths.csv of this run
pub fn read_paths(root: &Path, run: &RunRecord) -> Result<Vec<PathCase>> {
    let path = root.join(PATHS);
    let text = std::fs::read_to_string(&path).with_context(|| format!("no timed paths' report at {}; run `egwave paths` first", path.display()))?;
    parse_paths(&text, &path.display().to_string(), run)
}

/// Whole paths' delays and each stage's delay (its pin's arrival less the previous pin's) in
/// percent, by design; an invalid case is listed
pub fn path_sources(cases: &[PathCase]) -> Result<Vec<Source>> {
    let mut whole = Source::new("paths_whole", "OpenSTA's whole-path delay against ngspice, from the startpoint to the endpoint", "%", "design");
    let mut stages = Source::new("paths_stage", "OpenSTA's stage delays against ngspice, each the arrival at its pin less that at the previous listed pin", "%", "design");
    for case in cases {
        match case {
            PathCase::Invalid { case, design, reason } => {
                whole.listed.push(("invalid".into(), format!("{case} ({design}): {reason}")));
                stages.listed.push(("invalid".into(), format!("{case} ({design}): {reason}")));
            }
            PathCase::Valid { case, design, stages: points, verdict } => {
                let end = &points[points.len() - 1];
                let sample = Sample { value: percent(end.sta_ps, end.spice_ps)?, item: format!("{case} ({design}) {verdict}") };
                whole.entries.push(Entry { sample, place: design.clone(), groups: Vec::new(), table: None });
                for pair in points.windows(2) {
                    let (before, after) = (&pair[0], &pair[1]);
                    let value = percent(after.sta_ps - before.sta_ps, after.spice_ps - before.spice_ps)?;
                    let sample = Sample { value, item: format!("{case} stage {} {} {}", after.stage, after.pin, after.edge) };
                    stages.entries.push(Entry { sample, place: design.clone(), groups: Vec::new(), table: None });
                }
            }
        }
    }
    if whole.entries.is_empty() {
        let reasons: Vec<&str> = whole.listed.iter().map(|(_, text)| text.as_str()).collect();
        bail!("{PATHS} holds no valid case to bin, only {} invalid: {}", reasons.len(), reasons.join("; "));
    }
    Ok(vec![whole, stages])
}

// ---------------------------------------------------------------------------
// Writing
// ---------------------------------------------------------------------------

/// A CSV field, quoted when it holds a comma or a quote
fn field(text: &str) -> String {
    if text.contains([',', '"']) {
        format!("\"{}\"", text.replace('"', "\"\""))
    } else {
        text.to_string()
    }
}

/// The rule of the relative figures, and for a histogram in ps or mV that its values stand outside them
fn rule(unit: &str) -> String {
    if unit == "%" {
        format!("{FLOOR_RULE}.")
    } else {
        format!("{FLOOR_RULE}. The values here are differences in {unit}, outside the relative figures.")
    }
}

/// One histogram as CSV: the head, the bins, then the figures and the listed items
pub fn csv(run: &RunRecord, source: &Source, label: &str, histogram: &Histogram, listed: bool) -> String {
    let mut out = run.report_line();
    let _ = writeln!(out, "# {} {label}: {} ({})", source.name, source.what, source.unit);
    let _ = writeln!(out, "# {}", rule(&source.unit));
    for note in &source.notes {
        let _ = writeln!(out, "# {note}.");
    }

    // Bins
    let _ = writeln!(out, "from,to,count");
    for (k, count) in histogram.counts.iter().enumerate() {
        let _ = writeln!(out, "{},{},{count}", histogram.edges[k], histogram.edges[k + 1]);
    }
    let _ = writeln!(out, "# the first and last bins also hold {} values below and {} at or past the outer edges", histogram.below, histogram.beyond);

    // Figures
    let figure = |value: f64| format!("{value:.4}");
    let _ = writeln!(out, "figure,value,item");
    let _ = writeln!(out, "count,{},", histogram.count);
    for (name, value) in [("median", histogram.median), ("mean", histogram.mean), ("p90", histogram.p90)] {
        let _ = writeln!(out, "{name},{},", figure(value));
    }
    for (name, sample) in [("least", &histogram.least), ("greatest", &histogram.greatest), ("worst", &histogram.worst)] {
        let _ = writeln!(out, "{name},{},{}", figure(sample.value), field(&sample.item));
    }
    if listed {
        for (kind, text) in &source.listed {
            let _ = writeln!(out, "{kind},,{}", field(text));
        }
    }
    out
}

/// Lines of at most `width` characters, broken at spaces
fn wrap(text: &str, width: usize) -> Vec<String> {
    let mut lines: Vec<String> = Vec::new();
    for word in text.split_whitespace() {
        match lines.last_mut() {
            Some(line) if line.len() + 1 + word.len() <= width => {
                line.push(' ');
                line.push_str(word);
            }
            _ => lines.push(word.to_string()),
        }
    }
    lines
}

/// One histogram as an SVG bar chart whose caption states the rule of its values
pub fn svg(run: &RunRecord, source: &Source, label: &str, histogram: &Histogram) -> Result<String> {
    let unit = &source.unit;
    let title = format!("{} {label}", source.name);
    let mut bars = histogram::bars(histogram, &title, &run.label(), unit);
    bars.summary = format!("count {}, median {:.2} {unit}, mean {:.2} {unit}, p90 {:.2} {unit}, worst {:.2} {unit}", histogram.count, histogram.median, histogram.mean, histogram.p90, histogram.worst.value);
    bars.notes = wrap(&format!("worst: {}", histogram.worst.item), 85);
    bars.notes.extend(wrap(&rule(unit), 85));
    let chart = plot::histogram_chart(&bars).with_context(|| format!("the chart of {title}"))?;
    Ok(plot::with_comment(&chart, &format!("generated by egwave histograms from run {} ({}); do not edit", run.run, run.label())))
}

/// What the command wrote, with one line for each source and grouping
#[derive(Clone, Debug)]
pub struct Summary {
    pub folder: PathBuf,
    pub files: usize,
    pub lines: Vec<String>,
}

/// Bins every grouping of every source, then writes the folder afresh: a CSV and an SVG each, and
/// summary.txt. Nothing is written when a grouping fails.
pub fn write_sources(folder: &Path, run: &RunRecord, sources: &[Source]) -> Result<Summary> {
    let mut files: Vec<(String, String)> = Vec::new();
    let mut lines = Vec::new();
    let mut notes = Vec::new();
    for source in sources {
        for (label, name, samples) in source.groupings() {
            let histogram = histogram::bin(&histogram::edges(), &samples).with_context(|| format!("the histogram {} {label}", source.name))?;
            files.push((format!("{name}.csv"), csv(run, source, &label, &histogram, label == "all")));
            files.push((format!("{name}.svg"), svg(run, source, &label, &histogram)?));
            lines.push(format!("{} {label} ({}): {}", source.name, source.unit, histogram.line(&source.unit)));
        }
        notes.extend(source.notes.iter().map(|n| format!("{}: {n}", source.name)));
        notes.extend(source.listed.iter().map(|(kind, text)| format!("{}: {kind}: {text}", source.name)));
    }

    let mut text = run.report_line();
    let _ = writeln!(text, "# {FLOOR_RULE}. Histograms in ps or mV hold differences, outside the relative figures. Bins are 0.5 wide from -10 to 10 and wider beyond, the same edges everywhere.");
    for note in &notes {
        let _ = writeln!(text, "# {note}");
    }
    for line in &lines {
        let _ = writeln!(text, "{line}");
    }
    files.push(("summary.txt".into(), text));

    if folder.exists() {
        std::fs::remove_dir_all(folder).with_context(|| format!("cannot empty {}", folder.display()))?;
    }
    std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    for (name, text) in &files {
        let path = folder.join(name);
        std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
    }
    let mut all = lines;
    all.extend(notes);
    Ok(Summary { folder: folder.to_path_buf(), files: files.len(), lines: all })
}

/// The histograms of one run at `corner` from signoff's report at `signoff` and the own reports
pub fn write(root: &Path, corner: &str, signoff: &Path) -> Result<Summary> {
    let run = RunRecord::read(&root.join("build/reports"))?;
    ensure!(run.corner == corner, "the run record names corner {}, not {corner}", run.corner);
    let liberty = root.join("build/lib").join(corner).join(format!("egwave_{corner}.lib"));
    ensure!(liberty.exists(), "no Liberty at {}; characterise or write first", liberty.display());

    // Sources
    let (report, _, reference) = accuracy::read_signoff_and_reference(root, &root.join(signoff), &liberty, corner)?;
    let playback = accuracy::read_playback(root, &run)?;
    let solver = accuracy::read_solver(root, &run)?;
    let paths = read_paths(root, &run)?;
    let tool_rows = accuracy::read_tool_rows(root)?;

    // This library's tables and the kit's
    let text = std::fs::read_to_string(&liberty).with_context(|| format!("cannot read {}", liberty.display()))?;
    let cells = cell_names(&text);
    let ours = timing_tables(&text, &cells, &liberty.display().to_string())?;
    let pdk = std::env::var("PDK_ROOT").context("PDK_ROOT is not set, so the kit's Liberty cannot be found")?;
    let kit_path = kit::kit_liberty_path(Path::new(&pdk), kit::KIT_NAME, corner)?;
    let kit_text = std::fs::read_to_string(&kit_path).with_context(|| format!("cannot read {}", kit_path.display()))?;
    let theirs = timing_tables(&kit_text, &cells, &kit_path.display().to_string())?;
    let arcs = Arcs::new(ours.clone());

    let stand_in = |key: &str| accuracy::read_stand_in(root, &run, key);
    let mut sources = signoff_sources(&report.items, &report.notes, &tool_rows, &stand_in, &arcs)?;
    sources.extend(kit_sources(&reference, &ours, &theirs, &arcs)?);
    sources.extend(playback_sources(&playback, &arcs)?);
    sources.push(solver_source(&solver, &arcs)?);
    sources.extend(path_sources(&paths)?);
    write_sources(&root.join(FOLDER), &run, &sources)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn run() -> RunRecord {
        RunRecord { run: "tt-1".into(), corner: "tt_025C_1v80".into(), commit: "abc1234".into(), started: "2026-12-21T21:30:00Z".into() }
    }

    fn fixture() -> String {
        std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/histograms/paths.csv")).unwrap()
    }

    fn close(actual: f64, expected: f64) {
        assert!((actual - expected).abs() < 1e-9, "got {actual}, expected {expected}");
    }

    fn table(cell: &str, related_pin: &str, output: &str, sense: &str, timing_type: &str, name: &str, values: Values) -> TimingTable {
        TimingTable { cell: cell.into(), related_pin: related_pin.into(), output: output.into(), sense: sense.into(), timing_type: timing_type.into(), table: name.into(), values }
    }

    // ebufn_4 with its three arcs, mux2i_1 with S to Y of both senses, fa_2 with two outputs
    fn arcs() -> Arcs {
        let scalar = || Values::Scalar(1.0);
        Arcs::new(vec![
            table("sky130_fd_sc_hd__ebufn_4", "A", "Z", "positive_unate", "combinational", "cell_rise", scalar()),
            table("sky130_fd_sc_hd__ebufn_4", "TE_B", "Z", "negative_unate", "three_state_enable", "cell_rise", scalar()),
            table("sky130_fd_sc_hd__ebufn_4", "TE_B", "Z", "positive_unate", DISABLE, "cell_rise", scalar()),
            table("sky130_fd_sc_hd__mux2i_1", "S", "Y", "positive_unate", "combinational", "cell_rise", scalar()),
            table("sky130_fd_sc_hd__mux2i_1", "S", "Y", "negative_unate", "combinational", "cell_rise", scalar()),
            table("sky130_fd_sc_hd__mux2i_1", "A0", "Y", "negative_unate", "combinational", "cell_rise", scalar()),
            table("sky130_fd_sc_hd__fa_2", "A", "SUM", "positive_unate", "combinational", "cell_rise", scalar()),
            table("sky130_fd_sc_hd__fa_2", "A", "SUM", "negative_unate", "combinational", "cell_rise", scalar()),
            table("sky130_fd_sc_hd__fa_2", "A", "COUT", "positive_unate", "combinational", "cell_rise", scalar()),
            table("sky130_fd_sc_hd__a221oi_2", "C1", "Y", "negative_unate", "combinational", "cell_fall", scalar()),
        ])
    }

    fn samples(values: &[f64]) -> Vec<Sample> {
        values.iter().enumerate().map(|(k, &value)| Sample { value, item: format!("entry {k}") }).collect()
    }

    fn source(values: &[f64]) -> Source {
        let mut source = Source::new("test", "values", "%", "cell");
        source.entries = samples(values).into_iter().map(|sample| Entry { sample, place: "c".into(), groups: Vec::new(), table: None }).collect();
        source
    }

    // Rows of a CSV's figure block by name
    fn figures(text: &str) -> BTreeMap<String, Vec<String>> {
        let start = text.find("figure,value,item\n").unwrap();
        text[start..].lines().skip(1).map(|l| {
            let fields: Vec<String> = l.splitn(3, ',').map(String::from).collect();
            (fields[0].clone(), fields[1..].to_vec())
        }).collect()
    }

    fn bin_counts(text: &str) -> Vec<(f64, f64, usize)> {
        let start = text.find("from,to,count\n").unwrap() + "from,to,count\n".len();
        text[start..].lines().take_while(|l| !l.starts_with('#')).map(|l| {
            let f: Vec<&str> = l.split(',').collect();
            (f[0].parse().unwrap(), f[1].parse().unwrap(), f[2].parse().unwrap())
        }).collect()
    }

    // ---- Kit entries near zero ----

    // The kit's a221oi_2 C1 to Y cell_fall at 1.5 ns and 0.5 fF is -13.3392 ps and ours -8.42534 ps.
    // Against the 40 ps floor the error is (-8.42534 + 13.3392) / 40 = 4.91386 / 40 = 12.28465%,
    // where a plain percentage of the kit's value would read 36.8%.
    #[test]
    fn the_kit_entry_below_zero_is_taken_against_the_floor() {
        let row = ReferenceRow { cell: "sky130_fd_sc_hd__a221oi_2".into(), arc: "C1-Y".into(), timing_type: "combinational".into(), table: "cell_fall".into(), index: "12 0".into(), own_ps: -8.42534, kit_ps: -13.3392 };
        let sources = kit_sources(&[row], &[], &[], &arcs()).unwrap();
        let entry = &sources[0].entries[0];
        close(entry.sample.value, 12.28465);
        assert_eq!(entry.sample.item, "sky130_fd_sc_hd__a221oi_2 C1-Y combinational cell_fall [12 0]");
        assert_eq!(entry.table.as_deref(), Some("delay"));
    }

    #[test]
    fn a_kit_table_with_no_counterpart_is_listed_and_disable_tables_compare_in_ps() {
        let cell = "sky130_fd_sc_hd__ebufn_4";
        let row = ReferenceRow { cell: cell.into(), arc: "A-Z".into(), timing_type: "combinational".into(), table: "cell_rise".into(), index: "0 0".into(), own_ps: 100.0, kit_ps: 80.0 };
        let kit_rows = Table2::new(vec![1e-11, 1e-9], vec![1e-15, 1e-13], vec![vec![40.0, 41.0], vec![-94.4, -70.0]]).unwrap();
        let ours_row = Table1::new(vec![1e-11, 1e-9], vec![35.0, -100.0]).unwrap();
        let theirs = vec![
            table(cell, "A", "Z", "positive_unate", "combinational", "cell_rise", Values::Scalar(0.0)),
            table(cell, "TE_B", "Z", "positive_unate", DISABLE, "cell_fall", Values::SlewLoad(kit_rows)),
            table(cell, "TE_B", "Z", "positive_unate", DISABLE, "rise_transition", Values::Scalar(0.0)),
        ];
        let ours = vec![table(cell, "A", "Z", "positive_unate", "combinational", "cell_rise", Values::Scalar(0.0)), table(cell, "TE_B", "Z", "positive_unate", DISABLE, "cell_fall", Values::Slew(ours_row))];
        let sources = kit_sources(&[row], &ours, &theirs, &arcs()).unwrap();

        // 100 ps against 80 ps is 20 ps over 80 ps, 25%
        close(sources[0].entries[0].sample.value, 25.0);
        assert_eq!(sources[0].listed, [("not compared".to_string(), format!("the kit's {cell} TE_B-Z positive_unate {DISABLE} rise_transition: no counterpart here"))]);
        assert!(sources[0].notes.iter().any(|n| n.contains("compared in ps only")));

        // Ours has no load axis: 35 - 40, 35 - 41, -100 + 94.4, -100 + 70
        let disable = &sources[1];
        assert_eq!((disable.name.as_str(), disable.unit.as_str()), ("kit_disable", "ps"));
        let values: Vec<f64> = disable.entries.iter().map(|e| e.sample.value).collect();
        for (value, expected) in values.iter().zip([-5.0, -6.0, -5.6, -30.0]) {
            close(*value, expected);
        }
        assert_eq!(values.len(), 4);
        assert_eq!(disable.entries[2].sample.item, format!("{cell} TE_B-Z positive_unate {DISABLE} cell_fall [1 0]"));
        assert_eq!(disable.entries[0].groups, [DISABLE]);
    }

    // ---- Groupings ----

    #[test]
    fn arcs_fall_in_their_timing_groups() {
        let arcs = arcs();
        assert_eq!(arcs.groups("sky130_fd_sc_hd__ebufn_4", "TE_B", "Z", Some("negative_unate"), None).unwrap(), ["three_state_enable"]);
        assert_eq!(arcs.groups("sky130_fd_sc_hd__ebufn_4", "A", "Z", None, None).unwrap(), ["combinational"]);
        assert_eq!(arcs.groups_of_key("sky130_fd_sc_hd__mux2i_1", "S-Y-positive_unate").unwrap(), ["combinational", "both_senses"]);
        assert_eq!(arcs.groups_of_key("sky130_fd_sc_hd__mux2i_1", "A0-Y-negative_unate").unwrap(), ["combinational"]);
        assert_eq!(arcs.groups("sky130_fd_sc_hd__fa_2", "A", "SUM", Some("negative_unate"), None).unwrap(), ["combinational", "both_senses", "multi_output"]);
        assert_eq!(arcs.groups("sky130_fd_sc_hd__fa_2", "A", "COUT", None, None).unwrap(), ["combinational", "multi_output"]);
        let text = arcs.groups("sky130_fd_sc_hd__ebufn_4", "TE_B", "Z", None, Some("combinational")).unwrap_err().to_string();
        assert!(text.contains("is no arc of this run's library"), "{text}");
        assert!(arcs.groups_of_key("sky130_fd_sc_hd__mux2i_1", "S-Y").is_err());
    }

    #[test]
    fn groupings_cover_place_type_and_table() {
        let arcs = arcs();
        let items = vec![
            item("sky130_fd_sc_hd__mux2i_1/tt/delay/S-Y~pos/rise", "pass", 100.0, &[98.0], None),
            item("sky130_fd_sc_hd__ebufn_4/tt/slew/TE_B-Z~neg/fall", "pass", 50.0, &[50.0], None),
        ];
        let sources = signoff_sources(&items, &[], &[], &|_: &str| Ok(Vec::new()), &arcs).unwrap();
        let names: Vec<String> = sources[0].groupings().into_iter().map(|(_, name, _)| name).collect();
        assert_eq!(
            names,
            ["signoff_all", "signoff_cell_ebufn_4", "signoff_cell_mux2i_1", "signoff_type_both_senses", "signoff_type_combinational", "signoff_type_three_state_enable", "signoff_table_delay", "signoff_table_slew"]
        );
        assert!(sources[0].notes[0].contains("does not simulate three_state_disable"));
    }

    // ---- signoff's tool rows ----

    fn item(name: &str, status: &str, table_ps: f64, ngspice_ps: &[f64], pending: Option<&str>) -> SignoffItem {
        let parts: Vec<&str> = name.split('/').collect();
        SignoffItem {
            name: name.into(),
            cell: parts[0].into(),
            figure: parts[2].into(),
            arc: parts[3].into(),
            edge: parts[4].into(),
            between: parts.len() == 6,
            status: status.into(),
            table_ps,
            ngspice_ps: ngspice_ps.to_vec(),
            pending: pending.map(String::from),
        }
    }

    // ebufn_4's A to Z falling at 10 ps and 10.94 fF: 132.1 ps in the table and 153.6 ps in signoff's
    // run fails under the tool row and is binned apart; the passing item under the same row stays;
    // the stand-in's two figures take the failed item's place.
    #[test]
    fn items_failing_under_a_tool_row_are_binned_apart_with_the_stand_in_in_their_place() {
        let key = "egwave:arcs:sky130_fd_sc_hd__ebufn_4/tt/*";
        let rows = crate::report::parse_pending(&format!("{key}    tool: the index holds Z's own capacitance\n")).unwrap();
        let tool = Some("tool: the index holds Z's own capacitance");
        let items = vec![
            item("sky130_fd_sc_hd__ebufn_4/tt/delay/A-Z/fall", "fail", 132.1, &[153.6, 153.5], tool),
            item("sky130_fd_sc_hd__ebufn_4/tt/delay/TE_B-Z~neg/fall", "pass", 497.2, &[506.0], None),
            item("sky130_fd_sc_hd__mux2i_1/tt/delay/S-Y~neg/rise", "pass", 100.0, &[104.0, 96.0], None),
        ];
        let stand_in = |wanted: &str| -> Result<Vec<StandInRow>> {
            assert_eq!(wanted, key);
            let row = |figure: &str, table_ps: f64, ngspice_ps: f64| StandInRow { cell: "sky130_fd_sc_hd__ebufn_4".into(), arc: "A-Z-positive_unate".into(), edge: "fall".into(), figure: figure.into(), table_ps, ngspice_ps };
            Ok(vec![row("delay", 132.08, 131.5), row("slew", 31.96, 32.0)])
        };
        let sources = signoff_sources(&items, &[], &rows, &stand_in, &arcs()).unwrap();
        assert_eq!(sources.len(), 2);

        let apart = &sources[1];
        assert_eq!(apart.name, "signoff_tool_sky130_fd_sc_hd_ebufn_4_tt");
        assert!(apart.whole_only);
        assert_eq!(apart.entries.len(), 1);
        // (132.1 - 153.5) / 153.5, the nearer ngspice value
        close(apart.entries[0].sample.value, -21.4 / 153.5 * 100.0);

        let main = &sources[0];
        let names: Vec<&str> = main.entries.iter().map(|e| e.sample.item.as_str()).collect();
        assert_eq!(
            names,
            [
                "sky130_fd_sc_hd__ebufn_4/tt/delay/TE_B-Z~neg/fall",
                "sky130_fd_sc_hd__mux2i_1/tt/delay/S-Y~neg/rise",
                "sky130_fd_sc_hd__ebufn_4 stand-in delay/A-Z-positive_unate/fall",
                "sky130_fd_sc_hd__ebufn_4 stand-in slew/A-Z-positive_unate/fall"
            ]
        );
        // 100 ps against the nearer 104 ps and 96 ps is a tie, which keeps the first: -4 / 104
        close(main.entries[1].sample.value, -4.0 / 104.0 * 100.0);
        assert!(main.notes[0].starts_with("1 items of sky130_fd_sc_hd__ebufn_4 that fail under the tool row"), "{}", main.notes[0]);
        assert!(main.notes[0].ends_with("1 items under the row pass and stay binned here"), "{}", main.notes[0]);

        // A tool reason that no row covers fails, and so does a cell that the stand-in lacks
        assert!(signoff_sources(&items, &[], &[], &stand_in, &arcs()).unwrap_err().to_string().contains("no row of signoff/pending covers"));
        let text = signoff_sources(&items, &[], &rows, &|_: &str| Ok(Vec::new()), &arcs()).unwrap_err().to_string();
        assert!(text.contains("holds no figure of sky130_fd_sc_hd__ebufn_4"), "{text}");
    }

    // ---- Timed paths ----

    #[test]
    fn paths_read_their_cases_and_an_invalid_one() {
        let cases = parse_paths(&fixture(), "paths.csv", &run()).unwrap();
        assert_eq!(cases.len(), 4);
        let PathCase::Valid { stages, verdict, design, .. } = &cases[0] else { panic!("{:?}", cases[0]) };
        assert_eq!((stages.len(), verdict.as_str(), design.as_str()), (3, "pass", "path_sample"));
        assert_eq!(stages[2].pin, "out_y");
        assert_eq!(cases[3], PathCase::Invalid { case: "adder_a_fall".into(), design: "adder".into(), reason: "out_sum crosses twice".into() });
    }

    #[test]
    fn garbled_paths_fail() {
        let good = fixture();
        let fail = |text: &str| parse_paths(text, "paths.csv", &run()).unwrap_err().to_string();
        assert!(fail(&good.replace(",pass\n", ",stage\n")).contains("has no endpoint row"));
        assert!(fail(&good.replace(",1,u1/Y,", ",2,u1/Y,")).contains("follows stage"));
        assert!(fail(&good.replace("126.000", "12x.000")).contains("is not a number"));
        assert!(fail(&good.replace(",miss\n", ",late\n")).contains("none of stage, pass, miss or invalid"));
        assert!(fail(&good.replace("path_sample,0,in_a,rise,0.000", "path_sample,0,in_a,rise,3.000")).contains("not at 0"));
        let short = good.replace(",pass\n", "\n");
        assert!(fail(&short).contains("fields"));
        let head: String = good.lines().take(2).map(|l| format!("{l}\n")).collect();
        assert!(fail(&head).contains("holds no case"));
    }

    #[test]
    fn a_paths_report_of_another_run_fails() {
        let mut other = run();
        other.run = "tt-2".into();
        let text = parse_paths(&fixture(), "paths.csv", &other).unwrap_err().to_string();
        assert!(text.contains("is of run tt-1, not of run tt-2"), "{text}");
        let unnamed: String = fixture().lines().skip(1).map(|l| format!("{l}\n")).collect();
        assert!(parse_paths(&unnamed, "paths.csv", &run()).unwrap_err().to_string().contains("names no run"));
    }

    #[test]
    fn a_missing_paths_report_fails_naming_its_command() {
        let dir = tempfile::tempdir().unwrap();
        let text = format!("{:#}", read_paths(dir.path(), &run()).unwrap_err());
        assert!(text.contains("run `egwave paths` first"), "{text}");
        assert!(text.contains("build/reports/paths.csv"), "{text}");
    }

    #[test]
    fn a_missing_source_fails_the_command() {
        let dir = tempfile::tempdir().unwrap();
        let text = format!("{:#}", write(dir.path(), "tt_025C_1v80", Path::new("build/signoff/egwave/report.json")).unwrap_err());
        assert!(text.contains("no run record"), "{text}");

        // With the run and its Liberty, the missing sign-off report is named
        run().write(&dir.path().join("build/reports")).unwrap();
        let lib = dir.path().join("build/lib/tt_025C_1v80/egwave_tt_025C_1v80.lib");
        std::fs::create_dir_all(lib.parent().unwrap()).unwrap();
        std::fs::write(&lib, "library (x) { }\n").unwrap();
        let text = format!("{:#}", write(dir.path(), "tt_025C_1v80", Path::new("build/signoff/egwave/report.json")).unwrap_err());
        assert!(text.contains("no sign-off report"), "{text}");
        assert!(!dir.path().join(FOLDER).exists());
    }

    // Whole paths: 126 against 120 ps is +5%, 297 against 300 ps is -1%, 450 against 400 ps is
    // +12.5%. Magnitudes 1, 5 and 12.5 give count 3 and median 5, the mean is 16.5 / 3 = 5.5, and
    // the bins [5, 5.5), [-1, -0.5) and [10, 15) hold one each.
    //
    // Stages: 21 against 20 ps is 1 ps over the 40 ps floor, +2.5%; 105 against 100 ps +5%; 150
    // against 160 ps -6.25%; 147 against 140 ps +5%; 450 against 400 ps +12.5%. Magnitudes 2.5, 5, 5,
    // 6.25 and 12.5 give count 5 and median 5.
    #[test]
    fn path_histograms_against_a_hand_count() {
        let cases = parse_paths(&fixture(), "paths.csv", &run()).unwrap();
        let sources = path_sources(&cases).unwrap();
        let whole = histogram::bin(&histogram::edges(), &sources[0].entries.iter().map(|e| e.sample.clone()).collect::<Vec<_>>()).unwrap();
        assert_eq!(whole.count, 3);
        close(whole.median, 5.0);
        close(whole.mean, 5.5);
        let text = csv(&run(), &sources[0], "all", &whole, true);
        let filled: Vec<(f64, f64, usize)> = bin_counts(&text).into_iter().filter(|b| b.2 > 0).collect();
        assert_eq!(filled, [(-1.0, -0.5, 1), (5.0, 5.5, 1), (10.0, 15.0, 1)]);
        let figures = figures(&text);
        assert_eq!(figures["count"], ["3", ""]);
        assert_eq!(figures["median"], ["5.0000", ""]);
        assert_eq!(figures["worst"], ["12.5000", "adder_cin_rise (adder) miss"]);
        assert_eq!(figures["invalid"], ["", "adder_a_fall (adder): out_sum crosses twice"]);

        let stages: Vec<f64> = sources[1].entries.iter().map(|e| e.sample.value).collect();
        for (value, expected) in stages.iter().zip([2.5, 5.0, -6.25, 5.0, 12.5]) {
            close(*value, expected);
        }
        let stage = histogram::bin(&histogram::edges(), &sources[1].entries.iter().map(|e| e.sample.clone()).collect::<Vec<_>>()).unwrap();
        assert_eq!(stage.count, 5);
        close(stage.median, 5.0);

        let names: Vec<String> = sources[0].groupings().into_iter().map(|(_, name, _)| name).collect();
        assert_eq!(names, ["paths_whole_all", "paths_whole_design_adder", "paths_whole_design_path_sample"]);

        // Only invalid cases leave nothing to bin
        let text = path_sources(&cases[3..]).unwrap_err().to_string();
        assert_eq!(text, "build/reports/paths.csv holds no valid case to bin, only 1 invalid: adder_a_fall (adder): out_sum crosses twice");
    }

    // ---- The CSV and its figures ----

    #[test]
    fn a_value_just_past_the_last_edge_lands_in_the_last_bin() {
        let source = source(&[100.001, 0.2]);
        let histogram = histogram::bin(&histogram::edges(), &source.entries.iter().map(|e| e.sample.clone()).collect::<Vec<_>>()).unwrap();
        let bins = bin_counts(&csv(&run(), &source, "all", &histogram, true));
        assert_eq!(bins.last(), Some(&(50.0, 100.0, 1)));
        assert_eq!(bins.iter().map(|b| b.2).sum::<usize>(), 2);
        let text = csv(&run(), &source, "all", &histogram, true);
        assert!(text.contains("# the first and last bins also hold 0 values below and 1 at or past the outer edges"));
    }

    #[test]
    fn least_greatest_and_worst_in_both_orders() {
        for values in [[3.0, -7.5, 1.0], [1.0, -7.5, 3.0]] {
            let source = source(&values);
            let histogram = histogram::bin(&histogram::edges(), &source.entries.iter().map(|e| e.sample.clone()).collect::<Vec<_>>()).unwrap();
            let figures = figures(&csv(&run(), &source, "all", &histogram, true));
            assert_eq!(figures["least"], ["-7.5000", "entry 1"]);
            assert_eq!(figures["worst"], ["-7.5000", "entry 1"]);
            let greatest = if values[0] == 3.0 { "entry 0" } else { "entry 2" };
            assert_eq!(figures["greatest"], ["3.0000", greatest]);
        }
    }

    #[test]
    fn a_nan_or_infinite_value_fails_the_report() {
        let dir = tempfile::tempdir().unwrap();
        let folder = dir.path().join("histograms");
        for bad in [f64::NAN, f64::INFINITY] {
            let text = format!("{:#}", write_sources(&folder, &run(), &[source(&[1.0, bad])]).unwrap_err());
            assert!(text.contains("the histogram test all") && text.contains("is not finite"), "{text}");
            assert!(!folder.exists());
        }
        assert!(percent(f64::NAN, 100.0).is_err());
    }

    #[test]
    fn the_folder_holds_a_csv_and_svg_for_each_grouping_and_a_summary() {
        let dir = tempfile::tempdir().unwrap();
        let folder = dir.path().join("histograms");
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("stale.csv"), "old").unwrap();
        let cases = parse_paths(&fixture(), "paths.csv", &run()).unwrap();
        let summary = write_sources(&folder, &run(), &path_sources(&cases).unwrap()).unwrap();
        assert_eq!(summary.files, 2 * 6 + 1);
        assert!(!folder.join("stale.csv").exists());

        let csv = std::fs::read_to_string(folder.join("paths_whole_all.csv")).unwrap();
        assert!(csv.starts_with(&run().report_line()));
        assert!(csv.contains(&format!("# {FLOOR_RULE}.")));
        let svg = std::fs::read_to_string(folder.join("paths_whole_all.svg")).unwrap();
        let plain = svg.replace("&apos;", "'");
        assert!(plain.contains("\nA relative error is taken against the larger of the reference's magnitude and 40 ps,\n"), "{svg}");
        assert!(plain.contains("\nwhere the specification's 2 ps floor equals its 5%.\n"), "{svg}");
        assert!(svg.contains("generated by egwave histograms from run tt-1"));
        let bars = plot::marks(&svg).unwrap()[&format!("rect {}", plot::colour(0))];
        assert_eq!(bars, 3);

        let text = std::fs::read_to_string(folder.join("summary.txt")).unwrap();
        assert!(text.starts_with(&run().report_line()));
        assert!(text.contains("paths_whole all (%): count 3, median 5.00%, mean 5.50%, p90 12.50%, worst 12.50% (adder_cin_rise (adder) miss)"), "{text}");
        assert!(text.contains("# paths_whole: invalid: adder_a_fall (adder): out_sum crosses twice"));
        assert_eq!(text.lines().filter(|l| !l.starts_with('#')).count(), 6);
    }

    #[test]
    fn the_playback_keeps_voltages_out_of_the_relative_figures() {
        let row = |figure: &str, unit: &str, model: f64, transistor: f64| PlaybackRow {
            cell: "sky130_fd_sc_hd__mux2i_1".into(),
            arc: "S-Y-negative_unate".into(),
            edge: "rise".into(),
            place: "first".into(),
            figure: figure.into(),
            unit: unit.into(),
            model,
            transistor,
            verdict: "pass".into(),
        };
        let rows = vec![row("delay", "ps", 105.0, 100.0), row("lowest", "mV", -12.0, -20.0)];
        let sources = playback_sources(&rows, &arcs()).unwrap();
        close(sources[0].entries[0].sample.value, 5.0);
        assert_eq!(sources[0].entries[0].groups, ["combinational", "both_senses"]);
        assert_eq!((sources[1].unit.as_str(), sources[1].entries.len()), ("mV", 1));
        close(sources[1].entries[0].sample.value, 8.0);
        let mut wrong = rows.clone();
        wrong[0].unit = "ns".into();
        assert!(playback_sources(&wrong, &arcs()).unwrap_err().to_string().contains("neither ps nor mV"));
    }

    #[test]
    fn slugs_and_wrapping() {
        assert_eq!(slug("sky130_fd_sc_hd__ebufn_4/tt_025C_1v80/*"), "sky130_fd_sc_hd_ebufn_4_tt_025C_1v80");
        assert_eq!(wrap("one two three", 7), ["one two", "three"]);
        assert_eq!(field("a, b"), "\"a, b\"");
    }
}
