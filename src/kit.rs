// ---------------------------------------------------------------------------
// kit.rs  kit Liberty header reader
// ---------------------------------------------------------------------------

use std::io::BufRead;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use liberty_db::ast::{AttriValues, Attributes, GroupWrapper, SimpleDefined};
use liberty_db::{DefaultCtx, Library};

pub const KIT_NAME: &str = "sky130_fd_sc_hd";

// ---------------------------------------------------------------------------
// Header values
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct OperatingConditions {
    pub name: String,
    pub process: f64,
    pub voltage: f64,
    pub temperature: f64,
    pub tree_type: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct DriverWaveform {
    pub name: String,
    pub waveform_name: Option<String>,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct KitHeader {
    pub library_name: String,
    pub delay_model: String,
    pub time_unit: String,
    pub time_unit_seconds: f64,
    pub voltage_unit: String,
    pub voltage_unit_volts: f64,
    pub current_unit: String,
    pub current_unit_amperes: f64,
    pub leakage_power_unit: String,
    pub leakage_power_unit_watts: f64,
    pub pulling_resistance_unit: String,
    pub pulling_resistance_unit_ohms: f64,
    pub capacitive_load_unit: (f64, String),
    pub capacitive_load_unit_farads: f64,
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub default_max_transition: f64,
    pub nom_process: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub default_operating_conditions: String,
    pub operating_conditions: OperatingConditions,
    pub voltage_map: Vec<(String, f64)>,
    pub driver_model: String,
    pub driver_waveform: Option<DriverWaveform>,
}

/// Process, temperature (C) and supply (V) spelled in a corner name such as tt_025C_1v80.
#[derive(Debug, Clone, PartialEq)]
pub struct CornerName {
    pub process: String,
    pub temperature: f64,
    pub voltage: f64,
}

const CORNER_TOLERANCE: f64 = 1e-6;

// The kit prints its slews to seven digits but its waveform times from the
// unrounded slews, so a point may sit about 1e-6 of the swing off the ramp.
const RAMP_TOLERANCE: f64 = 1e-5;

impl KitHeader {
    /// full 0..100% duration of the driver ramp for a table slew, in library time units
    pub fn ramp_full_swing(&self, slew: f64) -> f64 {
        let span = (self.slew_upper_threshold_pct_rise - self.slew_lower_threshold_pct_rise) / 100.0;
        slew * self.slew_derate_from_library / span
    }

    /// The decks drive both input edges with one ramp length, taken from the rise thresholds
    pub fn check_slew_spans(&self) -> Result<()> {
        let rise = self.slew_upper_threshold_pct_rise - self.slew_lower_threshold_pct_rise;
        let fall = self.slew_upper_threshold_pct_fall - self.slew_lower_threshold_pct_fall;
        if (rise - fall).abs() > 1e-9 {
            bail!("rise slew thresholds span {}% and fall {}%; the input ramps need one span for both edges", rise, fall);
        }
        Ok(())
    }

    pub fn supply(&self, name: &str) -> Option<f64> {
        self.voltage_map.iter().find(|(supply, _)| supply == name).map(|(_, volts)| *volts)
    }

    pub fn check_corner(&self, name: &str, vdd: f64, temp: f64) -> Result<()> {
        let corner = parse_corner_name(name)?;
        let conditions = &self.operating_conditions;

        // corner name against the requested conditions
        if (corner.voltage - vdd).abs() > CORNER_TOLERANCE {
            bail!("corner {name} names {} V but {vdd} V was requested", corner.voltage);
        }
        if (corner.temperature - temp).abs() > CORNER_TOLERANCE {
            bail!("corner {name} names {} C but {temp} C was requested", corner.temperature);
        }

        // header names
        if self.default_operating_conditions != name {
            bail!(
                "kit header default_operating_conditions is {} but the corner is {name}",
                self.default_operating_conditions
            );
        }
        if !self.library_name.ends_with(&format!("__{name}")) {
            bail!("kit header library {} does not belong to corner {name}", self.library_name);
        }

        // header values
        let checks = [
            ("operating_conditions voltage", conditions.voltage, vdd, "V"),
            ("nom_voltage", self.nom_voltage, vdd, "V"),
            ("operating_conditions temperature", conditions.temperature, temp, "C"),
            ("nom_temperature", self.nom_temperature, temp, "C"),
        ];
        for (attribute, header, wanted, unit) in checks {
            if (header - wanted).abs() > CORNER_TOLERANCE {
                bail!("kit header {attribute} is {header} {unit} but corner {name} is at {wanted} {unit}");
            }
        }
        Ok(())
    }
}

// ---------------------------------------------------------------------------
// Corner names and paths
// ---------------------------------------------------------------------------

pub fn parse_corner_name(name: &str) -> Result<CornerName> {
    let invalid = || format!("corner name `{name}` is not of the form tt_025C_1v80");
    let fields: Vec<&str> = name.split('_').collect();
    let [process, temperature, voltage] = fields.as_slice() else {
        bail!(invalid());
    };
    let digits = |text: &str| !text.is_empty() && text.bytes().all(|byte| byte.is_ascii_digit());

    if process.is_empty() || !process.bytes().all(|byte| byte.is_ascii_lowercase()) {
        bail!(invalid());
    }

    let Some(degrees) = temperature.strip_suffix('C') else {
        bail!(invalid());
    };
    let (sign, magnitude) = match degrees.strip_prefix('n') {
        Some(magnitude) => (-1.0, magnitude),
        None => (1.0, degrees),
    };
    if !digits(magnitude) {
        bail!(invalid());
    }

    let Some((volts, hundredths)) = voltage.split_once('v') else {
        bail!(invalid());
    };
    if !digits(volts) || !digits(hundredths) {
        bail!(invalid());
    }

    Ok(CornerName {
        process: process.to_string(),
        temperature: sign * magnitude.parse::<f64>().with_context(invalid)?,
        voltage: format!("{volts}.{hundredths}").parse::<f64>().with_context(invalid)?,
    })
}

/// path of the kit Liberty for a kit and corner
pub fn kit_liberty_path(pdk_root: &Path, kit: &str, corner: &str) -> Result<PathBuf> {
    if kit != KIT_NAME {
        bail!("kit `{kit}` is not supported, only {KIT_NAME} is");
    }
    parse_corner_name(corner)?;
    let path = pdk_root.join("sky130A/libs.ref").join(kit).join("lib").join(format!("{kit}__{corner}.lib"));
    if !path.is_file() {
        bail!("kit Liberty {} does not exist", path.display());
    }
    Ok(path)
}

// ---------------------------------------------------------------------------
// Reading
// ---------------------------------------------------------------------------

/// Reads the file only up to its first cell group.
pub fn read_header(path: &Path) -> Result<KitHeader> {
    let file = std::fs::File::open(path).with_context(|| format!("cannot open kit Liberty {}", path.display()))?;
    let mut reader = std::io::BufReader::new(file);
    let mut header = String::new();
    let mut line = String::new();
    let mut found_cell = false;
    loop {
        line.clear();
        let count =
            reader.read_line(&mut line).with_context(|| format!("cannot read kit Liberty {}", path.display()))?;
        if count == 0 {
            break;
        }
        if is_cell_line(&line) {
            found_cell = true;
            break;
        }
        header.push_str(&line);
    }
    parse_cut_header(&header, found_cell).with_context(|| format!("kit Liberty {}", path.display()))
}

/// Accepts the whole file or only its header.
pub fn parse_header(text: &str) -> Result<KitHeader> {
    let mut offset = 0;
    for line in text.split_inclusive('\n') {
        if is_cell_line(line) {
            return parse_cut_header(&text[..offset], true);
        }
        offset += line.len();
    }
    parse_cut_header(text, false)
}

fn is_cell_line(line: &str) -> bool {
    line.trim_start().strip_prefix("cell").is_some_and(|rest| rest.trim_start().starts_with('('))
}

// ---------------------------------------------------------------------------
// Header layout check
// ---------------------------------------------------------------------------

// liberty-db accepts a statement ended by a newline instead of `;` and ignores
// text after the library group, so a cut-off value such as `nom_voltage : 1.`
// would read as 1.0. Every line is therefore checked to end a statement and
// the braces are counted before liberty-db sees the text.
fn check_layout(text: &str, found_cell: bool) -> Result<()> {
    let mut depth: i64 = 0;
    let mut closed_at: Option<usize> = None;
    let mut in_comment = false;

    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let mut content = String::new();
        let mut in_quote = false;
        let mut chars = line.chars().peekable();
        while let Some(ch) = chars.next() {
            if in_comment {
                if ch == '*' && chars.peek() == Some(&'/') {
                    chars.next();
                    in_comment = false;
                }
                continue;
            }
            if in_quote {
                if ch == '"' {
                    in_quote = false;
                }
                content.push(ch);
                continue;
            }
            if let Some(closed) = closed_at {
                if !(ch.is_whitespace() || ch == '/' && chars.peek() == Some(&'*')) {
                    bail!("kit header line {number} follows the end of the library group at line {closed}");
                }
            }
            match ch {
                '/' if chars.peek() == Some(&'*') => {
                    chars.next();
                    in_comment = true;
                }
                '"' => {
                    in_quote = true;
                    content.push(ch);
                }
                '{' | '}' => {
                    depth += if ch == '{' { 1 } else { -1 };
                    if depth < 0 {
                        bail!("kit header line {number} closes a group that was never opened");
                    }
                    if depth == 0 {
                        closed_at = Some(number);
                    }
                    content.push(ch);
                }
                _ => content.push(ch),
            }
        }
        if in_quote {
            bail!("kit header line {number} has an unclosed quote: `{}`", line.trim());
        }

        let content = content.trim();
        if content.is_empty() {
            continue;
        }
        if !content.ends_with([';', '{', '}', '\\']) {
            bail!("kit header line {number} is cut off or not terminated: `{content}`");
        }
    }

    if in_comment {
        bail!("kit header ends inside a comment");
    }
    if found_cell {
        if depth != 1 {
            bail!("kit header has {} groups still open at the first cell group, expected only the library", depth);
        }
    } else if depth != 0 || closed_at.is_none() {
        bail!("kit header has no cell group and its library group is not closed, the file is truncated");
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Parsing
// ---------------------------------------------------------------------------

fn parse_cut_header(header: &str, found_cell: bool) -> Result<KitHeader> {
    check_layout(header, found_cell)?;
    let text = if found_cell { format!("{header}\n}}\n") } else { header.to_string() };

    let library = Library::<DefaultCtx>::parse_lib(&text, None)
        .map_err(|error| anyhow::anyhow!("liberty-db cannot parse the kit header: {error}"))?;

    // Typed fields of liberty-db fall back to defaults when an attribute is
    // missing, so the header is parsed again as one undefined group to learn
    // which attributes were written and how often.
    let written = written_attributes(&text)?;

    build_header(&library, &written)
}

fn written_attributes(text: &str) -> Result<GroupWrapper> {
    let wrapped = format!("library (egwave_written) {{\n{text}\n}}\n");
    let outer = Library::<DefaultCtx>::parse_lib(&wrapped, None)
        .map_err(|error| anyhow::anyhow!("liberty-db cannot parse the kit header as a generic group: {error}"))?;
    match outer.attributes.get("library") {
        Some(AttriValues::Group(groups)) if groups.len() == 1 => Ok(groups[0].clone()),
        _ => bail!("kit header does not hold exactly one library group"),
    }
}

fn count(values: &AttriValues) -> usize {
    match values {
        AttriValues::Simple(SimpleDefined::String(list)) => list.len(),
        AttriValues::Simple(SimpleDefined::Boolean(list)) => list.len(),
        AttriValues::Simple(SimpleDefined::Integer(list)) => list.len(),
        AttriValues::Simple(SimpleDefined::Float(list)) => list.len(),
        AttriValues::Complex(list) => list.len(),
        AttriValues::Group(list) => list.len(),
    }
}

fn written_text(values: &AttriValues) -> String {
    match values {
        AttriValues::Simple(SimpleDefined::String(list)) => list.join(", "),
        other => serde_json::to_string(other).unwrap_or_else(|_| String::from("?")),
    }
}

/// attribute written exactly once
fn require(map: &Attributes, scope: &str, key: &str) -> Result<()> {
    match map.get(key).map(count) {
        None | Some(0) => bail!("kit header {scope}: attribute {key} is missing"),
        Some(1) => Ok(()),
        Some(times) => bail!("kit header {scope}: attribute {key} is given {times} times"),
    }
}

/// liberty-db keeps a value it could not read among the undefined attributes
fn readable(unread: &Attributes, scope: &str, key: &str) -> Result<()> {
    match unread.get(key) {
        None => Ok(()),
        Some(values) => bail!("kit header {scope}: attribute {key} has an unreadable value `{}`", written_text(values)),
    }
}

fn finite(scope: &str, key: &str, value: f64) -> Result<f64> {
    if !value.is_finite() {
        bail!("kit header {scope}: attribute {key} is not a finite number ({value})");
    }
    Ok(value)
}

fn positive(scope: &str, key: &str, value: f64) -> Result<f64> {
    if finite(scope, key, value)? <= 0.0 {
        bail!("kit header {scope}: attribute {key} must be positive, found {value}");
    }
    Ok(value)
}

fn build_header(library: &Library<DefaultCtx>, written: &GroupWrapper) -> Result<KitHeader> {
    let scope = "library";
    let map = &written.attri_map;
    let unread = &library.attributes;
    let simple = |key: &str| -> Result<()> {
        require(map, scope, key)?;
        readable(unread, scope, key)
    };

    // name
    let library_name = match library.name.as_slice() {
        [name] if !name.is_empty() => name.clone(),
        _ => bail!("kit header library group must have exactly one name, found {:?}", library.name),
    };

    // delay model
    simple("delay_model")?;
    let delay_model = library.delay_model.to_string();
    if delay_model != "table_lookup" {
        bail!("kit header: delay_model is {delay_model}, only table_lookup is supported");
    }

    // units
    for key in [
        "time_unit",
        "voltage_unit",
        "current_unit",
        "leakage_power_unit",
        "pulling_resistance_unit",
        "capacitive_load_unit",
    ] {
        simple(key)?;
    }
    let missing = |key: &str| anyhow::anyhow!("kit header library: attribute {key} is missing");
    let current = library.current_unit.ok_or_else(|| missing("current_unit"))?;
    let leakage = library.leakage_power_unit.ok_or_else(|| missing("leakage_power_unit"))?;
    let pulling = library.pulling_resistance_unit.ok_or_else(|| missing("pulling_resistance_unit"))?;
    let capacitive = library.capacitive_load_unit.ok_or_else(|| missing("capacitive_load_unit"))?;
    let capacitive_load_unit = match capacitive {
        liberty_db::units::CapacitiveLoadUnit::PF(scale) => (scale, String::from("pf")),
        liberty_db::units::CapacitiveLoadUnit::FF(scale) => (scale, String::from("ff")),
    };
    positive(scope, "capacitive_load_unit", capacitive_load_unit.0)?;

    // thresholds
    let percentages = [
        ("input_threshold_pct_rise", library.input_threshold_pct_rise),
        ("input_threshold_pct_fall", library.input_threshold_pct_fall),
        ("output_threshold_pct_rise", library.output_threshold_pct_rise),
        ("output_threshold_pct_fall", library.output_threshold_pct_fall),
        ("slew_lower_threshold_pct_rise", library.slew_lower_threshold_pct_rise),
        ("slew_lower_threshold_pct_fall", library.slew_lower_threshold_pct_fall),
        ("slew_upper_threshold_pct_rise", library.slew_upper_threshold_pct_rise),
        ("slew_upper_threshold_pct_fall", library.slew_upper_threshold_pct_fall),
    ];
    for (key, value) in percentages {
        simple(key)?;
        if !(0.0..=100.0).contains(&finite(scope, key, value)?) {
            bail!("kit header: {key} is {value}, outside 0..100");
        }
    }
    for edge in ["rise", "fall"] {
        let (lower, upper) = if edge == "rise" {
            (library.slew_lower_threshold_pct_rise, library.slew_upper_threshold_pct_rise)
        } else {
            (library.slew_lower_threshold_pct_fall, library.slew_upper_threshold_pct_fall)
        };
        if lower >= upper {
            bail!("kit header: slew_lower_threshold_pct_{edge} ({lower}) must be below slew_upper_threshold_pct_{edge} ({upper})");
        }
    }

    // One driver ramp serves both input edges, so the rise and fall slew
    // thresholds must agree.
    if library.slew_lower_threshold_pct_rise != library.slew_lower_threshold_pct_fall
        || library.slew_upper_threshold_pct_rise != library.slew_upper_threshold_pct_fall
    {
        bail!(
            "kit header: slew thresholds differ between rise ({}/{}) and fall ({}/{}), which one driver ramp cannot serve",
            library.slew_lower_threshold_pct_rise,
            library.slew_upper_threshold_pct_rise,
            library.slew_lower_threshold_pct_fall,
            library.slew_upper_threshold_pct_fall
        );
    }

    simple("slew_derate_from_library")?;
    let slew_derate_from_library = positive(scope, "slew_derate_from_library", library.slew_derate_from_library)?;
    if slew_derate_from_library > 1.0 {
        bail!("kit header: slew_derate_from_library is {slew_derate_from_library}, above 1");
    }

    // nominal conditions
    let optional = |key: &str, value: Option<f64>| -> Result<f64> {
        simple(key)?;
        finite(scope, key, value.ok_or_else(|| missing(key))?)
    };
    let default_max_transition =
        positive(scope, "default_max_transition", optional("default_max_transition", library.default_max_transition)?)?;
    let nom_process = positive(scope, "nom_process", optional("nom_process", library.nom_process)?)?;
    let nom_voltage = positive(scope, "nom_voltage", optional("nom_voltage", library.nom_voltage)?)?;
    let nom_temperature = optional("nom_temperature", library.nom_temperature)?;

    // operating conditions
    simple("default_operating_conditions")?;
    let default_operating_conditions =
        library.default_operating_conditions.clone().ok_or_else(|| missing("default_operating_conditions"))?;
    let operating_conditions = operating_conditions(library, map, &default_operating_conditions)?;
    let agreement = [
        ("process", operating_conditions.process, "nom_process", nom_process),
        ("voltage", operating_conditions.voltage, "nom_voltage", nom_voltage),
        ("temperature", operating_conditions.temperature, "nom_temperature", nom_temperature),
    ];
    for (key, value, nominal_key, nominal) in agreement {
        if (value - nominal).abs() > CORNER_TOLERANCE {
            bail!("kit header: operating_conditions {default_operating_conditions} {key} {value} differs from {nominal_key} {nominal}");
        }
    }

    // supplies
    let written_maps = map.get("voltage_map").map(count).unwrap_or(0);
    readable(unread, scope, "voltage_map")?;
    if written_maps == 0 {
        bail!("kit header library: attribute voltage_map is missing");
    }
    if library.voltage_map.len() != written_maps {
        bail!("kit header: voltage_map names a supply more than once");
    }
    let mut voltage_map = Vec::new();
    for entry in library.voltage_map.iter() {
        finite(scope, "voltage_map", entry.voltage)?;
        voltage_map.push((entry.name.clone(), entry.voltage));
    }

    // driver model, which liberty-db 0.17 keeps only among undefined attributes
    require(map, scope, "driver_model")?;
    let driver_model = match unread.get("driver_model") {
        Some(AttriValues::Simple(SimpleDefined::String(list))) if list.len() == 1 => list[0].clone(),
        _ => bail!("kit header library: attribute driver_model is not a single string"),
    };
    if driver_model != "ramp" {
        bail!("kit header: driver_model is {driver_model}, only ramp is supported");
    }

    let mut header = KitHeader {
        library_name,
        delay_model,
        time_unit: library.time_unit.to_string(),
        time_unit_seconds: library.time_unit.value(),
        voltage_unit: library.voltage_unit.to_string(),
        voltage_unit_volts: library.voltage_unit.value(),
        current_unit: current.to_string(),
        current_unit_amperes: current.value(),
        leakage_power_unit: leakage.to_string(),
        leakage_power_unit_watts: leakage.value(),
        pulling_resistance_unit: pulling.to_string(),
        pulling_resistance_unit_ohms: pulling.value(),
        capacitive_load_unit,
        capacitive_load_unit_farads: capacitive.value(),
        input_threshold_pct_rise: library.input_threshold_pct_rise,
        input_threshold_pct_fall: library.input_threshold_pct_fall,
        output_threshold_pct_rise: library.output_threshold_pct_rise,
        output_threshold_pct_fall: library.output_threshold_pct_fall,
        slew_lower_threshold_pct_rise: library.slew_lower_threshold_pct_rise,
        slew_lower_threshold_pct_fall: library.slew_lower_threshold_pct_fall,
        slew_upper_threshold_pct_rise: library.slew_upper_threshold_pct_rise,
        slew_upper_threshold_pct_fall: library.slew_upper_threshold_pct_fall,
        slew_derate_from_library,
        default_max_transition,
        nom_process,
        nom_voltage,
        nom_temperature,
        default_operating_conditions,
        operating_conditions,
        voltage_map,
        driver_model,
        driver_waveform: None,
    };

    // driver waveform
    header.driver_waveform = driver_waveform(library, map)?;
    if let Some(waveform) = &header.driver_waveform {
        check_ramp(&header, waveform)?;
    }
    Ok(header)
}

fn operating_conditions(library: &Library<DefaultCtx>, map: &Attributes, name: &str) -> Result<OperatingConditions> {
    let scope = format!("operating_conditions ({name})");
    let groups: Vec<&GroupWrapper> = match map.get("operating_conditions") {
        Some(AttriValues::Group(groups)) => groups.iter().filter(|group| group.title == [name]).collect(),
        _ => Vec::new(),
    };
    match groups.len() {
        0 => bail!(
            "kit header: default_operating_conditions names {name} but no operating_conditions group has that name"
        ),
        1 => {}
        times => bail!("kit header: operating_conditions {name} is given {times} times"),
    }
    let typed = library
        .operating_conditions
        .iter()
        .find(|conditions| conditions.name == name)
        .with_context(|| format!("liberty-db lost operating_conditions {name}"))?;
    for key in ["process", "voltage", "temperature", "tree_type"] {
        require(&groups[0].attri_map, &scope, key)?;
        readable(&typed.attributes, &scope, key)?;
    }
    let tree_type = typed
        .tree_type
        .map(|tree| tree.to_string())
        .with_context(|| format!("kit header {scope}: attribute tree_type is missing"))?;
    Ok(OperatingConditions {
        name: name.to_string(),
        process: positive(&scope, "process", typed.process)?,
        voltage: positive(&scope, "voltage", typed.voltage)?,
        temperature: finite(&scope, "temperature", typed.temperature)?,
        tree_type,
    })
}

fn driver_waveform(library: &Library<DefaultCtx>, map: &Attributes) -> Result<Option<DriverWaveform>> {
    let written = match map.get("normalized_driver_waveform") {
        None => return Ok(None),
        Some(AttriValues::Group(groups)) => groups,
        Some(_) => bail!("kit header: normalized_driver_waveform is not a group"),
    };
    if written.len() != 1 || library.normalized_driver_waveform.len() != 1 {
        bail!("kit header: {} normalized_driver_waveform groups, only one is supported", written.len());
    }
    let typed =
        library.normalized_driver_waveform.iter().next().context("liberty-db lost normalized_driver_waveform")?;
    let scope = format!("normalized_driver_waveform ({})", typed.name);
    for key in ["index_1", "index_2", "values"] {
        require(&written[0].attri_map, &scope, key)?;
        readable(&typed.attributes, &scope, key)?;
    }

    // template variables
    let template = library
        .lu_table_template
        .iter()
        .find(|template| template.name == typed.name)
        .with_context(|| format!("kit header {scope}: no lu_table_template {} for it", typed.name))?;
    let variable_1 = template.variable_1.as_ref().map(ToString::to_string).unwrap_or_default();
    let variable_2 = template.variable_2.as_ref().map(ToString::to_string).unwrap_or_default();
    if variable_1 != "input_net_transition" || variable_2 != "normalized_voltage" {
        bail!("kit header {scope}: template variables are `{variable_1}`, `{variable_2}`, expected input_net_transition, normalized_voltage");
    }

    // table shape
    let rows = typed.index_1.len();
    let columns = typed.index_2.len();
    if rows == 0 || columns < 2 {
        bail!("kit header {scope}: index_1 has {rows} slews and index_2 {columns} voltages");
    }
    if typed.values.inner.len() != rows * columns || (rows > 1 && typed.values.chunk_size != columns) {
        bail!("kit header {scope}: values do not form {rows} rows of {columns}");
    }
    Ok(Some(DriverWaveform {
        name: typed.name.clone(),
        waveform_name: typed.driver_waveform_name.clone(),
        index_1: typed.index_1.clone(),
        index_2: typed.index_2.clone(),
        values: typed.values.inner.chunks(columns).map(<[f64]>::to_vec).collect(),
    }))
}

fn check_ramp(header: &KitHeader, waveform: &DriverWaveform) -> Result<()> {
    let scope = format!("normalized_driver_waveform ({})", waveform.name);
    let ascending =
        |list: &[f64]| list.iter().all(|value| value.is_finite()) && list.windows(2).all(|pair| pair[0] < pair[1]);

    // axes
    if !ascending(&waveform.index_1) || waveform.index_1[0] <= 0.0 {
        bail!("kit header {scope}: index_1 slews must be positive and ascending");
    }
    let voltages = &waveform.index_2;
    if !ascending(voltages) || voltages[0].abs() > 1e-9 || (voltages[voltages.len() - 1] - 1.0).abs() > 1e-9 {
        bail!("kit header {scope}: index_2 must ascend from 0 to 1");
    }

    // straight ramp of the expected length
    for (slew, row) in waveform.index_1.iter().zip(&waveform.values) {
        let full_swing = header.ramp_full_swing(*slew);
        for (voltage, time) in voltages.iter().zip(row) {
            let expected = full_swing * voltage;
            if !time.is_finite() || (time - expected).abs() > RAMP_TOLERANCE * full_swing {
                bail!(
                    "kit header {scope}: at slew {slew} the ramp reaches {voltage} of the swing at {time}, \
                     a straight ramp of {full_swing} reaches it at {expected}"
                );
            }
        }
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit").join(name);
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
    }

    fn edited(from: &str, to: &str) -> String {
        let text = case("header.lib");
        assert!(text.contains(from), "header.lib has no `{from}`");
        text.replacen(from, to, 1)
    }

    fn fails(text: &str, expected: &str) {
        let message = format!("{:#}", parse_header(text).expect_err("header must be refused"));
        assert!(message.contains(expected), "`{message}` does not name `{expected}`");
    }

    fn kit_file() -> PathBuf {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the kit");
        kit_liberty_path(Path::new(&root), KIT_NAME, "tt_025C_1v80").unwrap()
    }

    // shipped kit header
    #[test]
    fn kit_header_at_typical_corner() {
        let header = read_header(&kit_file()).unwrap();
        assert_eq!(header.library_name, "sky130_fd_sc_hd__tt_025C_1v80");
        assert_eq!(header.delay_model, "table_lookup");
        assert_eq!((header.time_unit.as_str(), header.time_unit_seconds), ("1ns", 1e-9));
        assert_eq!(header.voltage_unit, "1V");
        assert_eq!(header.capacitive_load_unit, (1.0, String::from("pf")));
        assert_eq!(header.capacitive_load_unit_farads, 1e-12);
        assert_eq!((header.current_unit.as_str(), header.leakage_power_unit.as_str()), ("1mA", "1nW"));
        assert_eq!(header.pulling_resistance_unit, "1kohm");
        for threshold in [
            header.input_threshold_pct_rise,
            header.input_threshold_pct_fall,
            header.output_threshold_pct_rise,
            header.output_threshold_pct_fall,
        ] {
            assert_eq!(threshold, 50.0);
        }
        assert_eq!((header.slew_lower_threshold_pct_rise, header.slew_lower_threshold_pct_fall), (20.0, 20.0));
        assert_eq!((header.slew_upper_threshold_pct_rise, header.slew_upper_threshold_pct_fall), (80.0, 80.0));
        assert_eq!(header.slew_derate_from_library, 1.0);
        assert_eq!(header.driver_model, "ramp");
        assert_eq!(header.default_max_transition, 1.5);
        assert_eq!((header.nom_voltage, header.nom_temperature, header.nom_process), (1.8, 25.0, 1.0));
        assert_eq!(header.operating_conditions.tree_type, "balanced_tree");
        assert_eq!(header.supply("VPWR"), Some(1.8));
        assert_eq!(header.supply("VGND"), Some(0.0));
        header.check_corner("tt_025C_1v80", 1.8, 25.0).unwrap();

        let waveform = header.driver_waveform.as_ref().expect("kit has a normalized_driver_waveform");
        assert_eq!((waveform.index_1[0], waveform.index_2[2]), (0.01, 1.0));
        assert!((waveform.values[0][2] - header.ramp_full_swing(0.01)).abs() < 1e-8);
    }

    #[test]
    fn whole_kit_text_gives_same_header() {
        let text = std::fs::read_to_string(kit_file()).unwrap();
        assert_eq!(parse_header(&text).unwrap(), read_header(&kit_file()).unwrap());
    }

    // ramp length
    #[test]
    fn ramp_full_swing_for_twenty_eighty() {
        let header = parse_header(&case("header.lib")).unwrap();
        assert!((header.ramp_full_swing(0.01) - 0.016_666_666_667).abs() < 1e-9);
        fails(&edited("slew_derate_from_library : 1.0;", "slew_derate_from_library : 0.5;"), "straight ramp");
    }

    #[test]
    fn unequal_slew_spans_are_refused() {
        let mut header = parse_header(&case("header.lib")).unwrap();
        header.check_slew_spans().unwrap();
        header.slew_lower_threshold_pct_fall = 25.0;
        header.slew_upper_threshold_pct_fall = 85.0;
        header.check_slew_spans().unwrap();
        header.slew_upper_threshold_pct_fall = 75.0;
        assert!(header.check_slew_spans().is_err());
    }

    // refused headers
    #[test]
    fn garbled_and_missing_attributes_fail() {
        fails(&case("garbled_header.lib"), "line 46");
        fails(&case("bad_number.lib"), "slew_lower_threshold_pct_rise");
        fails(&case("missing_threshold.lib"), "slew_upper_threshold_pct_fall");
        fails(&case("truncated_header.lib"), "truncated");
        fails(&edited("time_unit : \"1ns\";", "time_unit : \"1us\";"), "time_unit");
        fails(&edited("    nom_process : 1.0;\n", ""), "nom_process");
        fails(
            &edited(
                "slew_derate_from_library : 1.0;",
                "slew_derate_from_library : 1.0; slew_derate_from_library : 0.9;",
            ),
            "2 times",
        );
        fails(&edited("        tree_type : \"balanced_tree\";\n", ""), "tree_type");
        fails(&format!("{}\njunk;\n", case("header.lib")), "follows the end");
    }

    #[test]
    fn thresholds_out_of_range_or_order_fail() {
        parse_header(&edited("input_threshold_pct_rise : 50.0;", "input_threshold_pct_rise : 100.0;")).unwrap();
        parse_header(&edited("output_threshold_pct_fall : 50.0;", "output_threshold_pct_fall : 0.0;")).unwrap();
        fails(
            &edited("input_threshold_pct_rise : 50.0;", "input_threshold_pct_rise : 100.01;"),
            "input_threshold_pct_rise",
        );
        fails(
            &edited("output_threshold_pct_fall : 50.0;", "output_threshold_pct_fall : -0.01;"),
            "output_threshold_pct_fall",
        );
        fails(
            &edited("slew_lower_threshold_pct_rise : 20.0;", "slew_lower_threshold_pct_rise : 80.0;"),
            "slew_lower_threshold_pct_rise",
        );
        fails(
            &edited("slew_upper_threshold_pct_fall : 80.0;", "slew_upper_threshold_pct_fall : 10.0;"),
            "slew_lower_threshold_pct_fall",
        );
        fails(
            &edited("slew_upper_threshold_pct_rise : 80.0;", "slew_upper_threshold_pct_rise : 70.0;"),
            "differ between rise",
        );
        fails(
            &edited("slew_upper_threshold_pct_fall : 80.0;", "slew_upper_threshold_pct_fall : 70.0;"),
            "differ between rise",
        );
    }

    #[test]
    fn supplies_and_waveform() {
        fails(&edited("voltage_map (\"VGND\", 0.0);", "voltage_map (\"VPWR\", 1.7);"), "voltage_map");
        let text = case("header.lib");
        let start = text.find("    normalized_driver_waveform").unwrap();
        let end = start + text[start..].find("    }\n").unwrap() + 6;
        let header = parse_header(&format!("{}{}", &text[..start], &text[end..])).unwrap();
        assert_eq!(header.driver_waveform, None);
        assert_eq!(header.supply("VPWR"), Some(1.8));
    }

    #[test]
    fn driver_other_than_straight_ramp_fails() {
        fails(&edited("driver_model : \"ramp\";", "driver_model : \"table\";"), "driver_model");
        fails(&edited("\"0.0, 1.25, 2.5\"", "\"0.0, 1.30, 2.5\""), "straight ramp");
        fails(&edited("\"0.0, 1.25, 2.5\"", "\"0.0, 1.5, 3.0\""), "straight ramp");
        fails(
            &edited("variable_1 : \"input_net_transition\";", "variable_1 : \"total_output_net_capacitance\";"),
            "template variables",
        );
    }

    #[test]
    fn header_before_first_cell_is_read() {
        let header = case("header.lib");
        let end = header.rfind('}').unwrap();
        let text = format!("{}    cell (\"test_cell\") {{\n        area : 1.0;\n    }}\n}}\n", &header[..end]);
        assert_eq!(parse_header(&text).unwrap(), parse_header(&header).unwrap());
        let open_group = text.replacen(
            "        tree_type : \"balanced_tree\";\n    }\n",
            "        tree_type : \"balanced_tree\";\n",
            1,
        );
        fails(&open_group, "still open");
    }

    // corners and paths
    #[test]
    fn corner_must_match_header() {
        let header = parse_header(&case("header.lib")).unwrap();
        header.check_corner("tt_025C_1v80", 1.8, 25.0).unwrap();
        assert!(header.check_corner("tt_025C_1v80", 1.8 + 1e-5, 25.0).is_err());
        assert!(header.check_corner("tt_025C_1v80", 1.8, 25.0 + 1e-5).is_err());
        assert!(header.check_corner("tt_025C_1v80", 1.6, 25.0).is_err());
        assert!(header.check_corner("tt_100C_1v80", 1.8, 100.0).is_err());
        assert!(header.check_corner("ss_025C_1v80", 1.8, 25.0).is_err());
    }

    #[test]
    fn corner_names_parse() {
        let cold = parse_corner_name("ff_n40C_1v95").unwrap();
        assert_eq!((cold.process.as_str(), cold.temperature, cold.voltage), ("ff", -40.0, 1.95));
        assert_eq!(parse_corner_name("tt_025C_1v80").unwrap().temperature, 25.0);
        for name in ["tt_025_1v80", "tt_025C_180", "tt_025C_1v80_ccsnoise", "", "tt_x25C_1v80"] {
            assert!(parse_corner_name(name).is_err(), "{name}");
        }
    }

    #[test]
    fn unknown_kit_or_missing_file_fails() {
        let root = tempfile::tempdir().unwrap();
        let message = kit_liberty_path(root.path(), "nokit", "tt_025C_1v80").unwrap_err().to_string();
        assert!(message.contains("nokit"), "{message}");
        let message = kit_liberty_path(root.path(), KIT_NAME, "tt_025C_1v80").unwrap_err().to_string();
        assert!(message.contains("sky130_fd_sc_hd__tt_025C_1v80.lib"), "{message}");
    }
}
