// ---------------------------------------------------------------------------
// extract.rs  Magic extraction of kit cells
// ---------------------------------------------------------------------------

use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::thread;
use std::time::{Duration, Instant};

const SCRIPT: &str = "tcl/extract.tcl";
const MAGICRC: &str = "sky130A/libs.tech/magic/sky130A.magicrc";
const KIT_LAYOUTS: &str = "sky130A/libs.ref/sky130_fd_sc_hd/mag";
const KIT_NETLIST: &str = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
const MAGIC: &str = "magic";
const MAGIC_TIMEOUT: Duration = Duration::from_secs(300);
const POLL: Duration = Duration::from_millis(50);
const LOG_TAIL: usize = 20;

#[derive(Clone, Copy, Debug, PartialEq, Eq, serde::Deserialize, serde::Serialize)]
#[serde(rename_all = "lowercase")]
pub enum Extraction {
    C,
    Rc,
}

impl Extraction {
    /// Suffix of the build folders of a run on these netlists
    pub fn suffix(self) -> &'static str {
        match self {
            Extraction::C => "",
            Extraction::Rc => "_rc",
        }
    }

    pub fn as_str(self) -> &'static str {
        match self {
            Extraction::C => "c",
            Extraction::Rc => "rc",
        }
    }
}

/// Element counts and total capacitance of one extracted subcircuit.
#[derive(Clone, Debug, PartialEq)]
pub struct Summary {
    pub devices: BTreeMap<String, usize>,
    pub resistors: usize,
    pub capacitors: usize,
    pub capacitance_ff: f64,
}

impl Summary {
    pub fn transistors(&self) -> usize {
        self.devices
            .iter()
            .filter(|(model, _)| model.contains("fet"))
            .map(|(_, count)| count)
            .sum()
    }
}

// ---------------------------------------------------------------------------
// Extraction run
// ---------------------------------------------------------------------------

/// Runs Magic for one cell. Work files go to the folder `work/CELL` inside
/// `out_dir`, and the result is `out_dir/CELL.spice` with the kit's port order.
pub fn extract_cell(
    cell: &str,
    mode: Extraction,
    pdk_root: &Path,
    repo_root: &Path,
    out_dir: &Path,
) -> Result<PathBuf> {
    check_cell_name(cell)?;
    let kit_text = read_kit_netlist(pdk_root)?;
    let kit = kit_cell(&kit_text, cell)?;

    let script = repo_root.join(SCRIPT);
    let magicrc = pdk_root.join(MAGICRC);
    let layout = pdk_root.join(KIT_LAYOUTS).join(format!("{cell}.mag"));
    for needed in [&script, &magicrc, &layout] {
        if !needed.is_file() {
            bail!("extract {cell}: {} is missing", needed.display());
        }
    }

    // Magic runs in the work folder, so every path it is given must be absolute.
    let pdk_root = pdk_root.canonicalize()?;
    let script = script.canonicalize()?;
    let magicrc = magicrc.canonicalize()?;

    // folders
    fs::create_dir_all(out_dir).with_context(|| format!("creating {}", out_dir.display()))?;
    let out_dir = out_dir.canonicalize()?;
    let work = out_dir.join("work").join(cell);
    if work.exists() {
        fs::remove_dir_all(&work).with_context(|| format!("clearing {}", work.display()))?;
    }
    fs::create_dir_all(&work).with_context(|| format!("creating {}", work.display()))?;
    let result = out_dir.join(format!("{cell}.spice"));
    if result.exists() {
        fs::remove_file(&result).with_context(|| format!("removing old {}", result.display()))?;
    }

    // magic
    run_magic(cell, mode, &pdk_root, &script, &magicrc, &work)?;
    let raw_path = work.join(format!("{cell}.spice"));
    let mut raw = fs::read_to_string(&raw_path)
        .with_context(|| format!("extract {cell}: Magic wrote no {}", raw_path.display()))?;
    if mode == Extraction::Rc {
        let capacitance_path = work.join(format!("{cell}.c.spice"));
        let capacitance = fs::read_to_string(&capacitance_path).with_context(|| {
            format!(
                "extract {cell}: Magic wrote no {}",
                capacitance_path.display()
            )
        })?;
        raw = rebuild_capacitance(&raw, &capacitance)
            .with_context(|| format!("extract {cell}: {}", raw_path.display()))?;
    }

    // ports and checks
    let netlist = reorder_ports(&raw, cell, &kit.ports)
        .with_context(|| format!("extract {cell}: {}", raw_path.display()))?;
    check_netlist(&netlist, cell, mode, &kit)
        .with_context(|| format!("extract {cell}: {}", raw_path.display()))?;
    let netlist = sort_capacitors(&netlist);

    // Written under a temporary name and renamed, so a reader never sees half a file.
    let partial = out_dir.join(format!("{cell}.spice.partial"));
    fs::write(&partial, &netlist).with_context(|| format!("writing {}", partial.display()))?;
    fs::rename(&partial, &result).with_context(|| format!("writing {}", result.display()))?;
    Ok(result)
}

/// Magic writes capacitors in a new order each run, which would defeat the job cache:
/// sort them by their nodes and value and number them afresh.
pub fn sort_capacitors(netlist: &str) -> String {
    let lines: Vec<&str> = netlist.lines().collect();
    let is_capacitor = |k: usize| {
        let line = lines[k];
        line.starts_with(['C', 'c']) && !lines.get(k + 1).is_some_and(|next| next.starts_with('+'))
    };
    let mut bodies: Vec<String> = (0..lines.len())
        .filter(|&k| is_capacitor(k))
        .map(|k| lines[k].split_once(char::is_whitespace).map(|(_, rest)| rest.trim().to_string()).unwrap_or_default())
        .collect();
    bodies.sort();
    let mut sorted = bodies.into_iter().enumerate();
    let mut out = String::new();
    for k in 0..lines.len() {
        if is_capacitor(k) {
            let (n, body) = sorted.next().unwrap();
            out.push_str(&format!("C{n} {body}\n"));
        } else {
            out.push_str(lines[k]);
            out.push('\n');
        }
    }
    out
}

fn run_magic(
    cell: &str,
    mode: Extraction,
    pdk_root: &Path,
    script: &Path,
    magicrc: &Path,
    work: &Path,
) -> Result<()> {
    let log_path = work.join("magic.log");
    let log =
        fs::File::create(&log_path).with_context(|| format!("creating {}", log_path.display()))?;
    let mut child = Command::new(MAGIC)
        .args(["-dnull", "-noconsole", "-rcfile"])
        .arg(magicrc)
        .arg(script)
        .current_dir(work)
        .env("PDK_ROOT", pdk_root)
        .env("EGWAVE_CELL", cell)
        .env("EGWAVE_MODE", mode.as_str())
        .env("EGWAVE_OUT", work)
        .stdin(Stdio::null())
        .stdout(log.try_clone()?)
        .stderr(log)
        .spawn()
        .with_context(|| format!("extract {cell}: starting {MAGIC}"))?;

    let start = Instant::now();
    let status = loop {
        if let Some(status) = child.try_wait()? {
            break status;
        }
        if start.elapsed() > MAGIC_TIMEOUT {
            child.kill().ok();
            child.wait().ok();
            bail!(
                "extract {cell}: Magic timed out after {} s\n{}",
                MAGIC_TIMEOUT.as_secs(),
                log_tail(&log_path)
            );
        }
        thread::sleep(POLL);
    };
    if !status.success() {
        bail!(
            "extract {cell}: Magic failed ({status})\n{}",
            log_tail(&log_path)
        );
    }
    Ok(())
}

fn log_tail(path: &Path) -> String {
    match fs::read_to_string(path) {
        Ok(text) => {
            let lines: Vec<&str> = text.lines().collect();
            let first = lines.len().saturating_sub(LOG_TAIL);
            format!("{}:\n{}", path.display(), lines[first..].join("\n"))
        }
        Err(error) => format!("{}: {error}", path.display()),
    }
}

fn check_cell_name(cell: &str) -> Result<()> {
    let plain = cell.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
    if cell.is_empty() || !plain {
        bail!("'{cell}' is not a kit cell name");
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Kit netlist
// ---------------------------------------------------------------------------

struct KitCell {
    ports: Vec<String>,
    models: BTreeMap<String, usize>,
}

fn read_kit_netlist(pdk_root: &Path) -> Result<String> {
    let path = pdk_root.join(KIT_NETLIST);
    fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))
}

/// Port order of CELL in the kit's netlist.
pub fn kit_ports(pdk_root: &Path, cell: &str) -> Result<Vec<String>> {
    let text = read_kit_netlist(pdk_root)?;
    Ok(kit_cell(&text, cell)?.ports)
}

/// The kit's own subcircuit of CELL, from its .subckt line to its .ends, as the kit writes it
pub fn kit_subcircuit(pdk_root: &Path, cell: &str) -> Result<String> {
    let text = read_kit_netlist(pdk_root)?;
    kit_cell(&text, cell)?;
    let lines: Vec<&str> = text.lines().collect();
    let statements = statements(&text);
    let head = statements.iter().position(|line| subckt_name(&line.text) == Some(cell)).with_context(|| format!("{cell} is not in the kit netlist"))?;
    let end = statements[head..].iter().find(|line| is_directive(&line.text, ".ends")).with_context(|| format!("{cell} has no .ends in the kit netlist"))?;
    Ok(lines[statements[head].first..=end.last].join("\n") + "\n")
}

/// A subcircuit's ports in order and its transistors, with what its layout parasitics leave behind
#[derive(Clone, Debug, PartialEq)]
pub struct Devices {
    pub ports: Vec<String>,
    /// model, W and L as the netlist gives them in the models' length unit, sorted
    pub transistors: Vec<(String, f64, f64)>,
    /// transistors that give their source and drain areas (ad, as)
    pub with_areas: usize,
    pub capacitors: usize,
    pub capacitance_ff: f64,
}

/// Ports and transistors of the one subcircuit of a netlist; a second subcircuit, a transistor without
/// W or L, or a size that does not read fails
pub fn devices(netlist: &str) -> Result<Devices> {
    let lines = statements(netlist);
    let heads: Vec<&Statement> = lines.iter().filter(|line| is_directive(&line.text, ".subckt")).collect();
    let [head] = heads.as_slice() else {
        bail!("{} .subckt lines, expected one", heads.len());
    };
    let summary = summarize(netlist)?;
    let mut transistors = Vec::new();
    let mut with_areas = 0;
    for line in &lines {
        let Some(model) = device_model(&line.text) else { continue };
        if !model.contains("fet") {
            continue;
        }
        let size = |key: &str| -> Result<f64> {
            let words: Vec<&str> = line.text.split_whitespace().filter_map(|word| word.strip_prefix(key)).collect();
            match words.as_slice() {
                [value] => spice_number(value).with_context(|| format!("line {}: {key}{value} does not read", line.first + 1)),
                _ => bail!("line {}: {} values of {key} in {}", line.first + 1, words.len(), line.text),
            }
        };
        transistors.push((model, size("w=")?, size("l=")?));
        if line.text.split_whitespace().any(|word| word.starts_with("ad=")) && line.text.split_whitespace().any(|word| word.starts_with("as=")) {
            with_areas += 1;
        }
    }
    if transistors.is_empty() {
        bail!("no transistor");
    }
    transistors.sort_by(|a, b| a.0.cmp(&b.0).then(a.1.total_cmp(&b.1)).then(a.2.total_cmp(&b.2)));
    Ok(Devices { ports: nodes_of_subckt(&head.text), transistors, with_areas, capacitors: summary.capacitors, capacitance_ff: summary.capacitance_ff })
}

fn kit_cell(text: &str, cell: &str) -> Result<KitCell> {
    let lines = statements(text);
    let heads: Vec<usize> = lines
        .iter()
        .enumerate()
        .filter(|(_, line)| subckt_name(&line.text) == Some(cell))
        .map(|(index, _)| index)
        .collect();
    let head = match heads.as_slice() {
        [] => bail!("{cell} is not in the kit netlist"),
        [one] => *one,
        _ => bail!("{cell} is defined {} times in the kit netlist", heads.len()),
    };

    let ports = nodes_of_subckt(&lines[head].text);
    if ports.is_empty() {
        bail!("{cell} has no ports in the kit netlist");
    }

    let mut models = BTreeMap::new();
    let mut ended = false;
    for line in &lines[head + 1..] {
        if is_directive(&line.text, ".ends") {
            ended = true;
            break;
        }
        if is_directive(&line.text, ".subckt") {
            break;
        }
        if let Some(model) = device_model(&line.text) {
            *models.entry(model).or_insert(0) += 1;
        }
    }
    if !ended {
        bail!("{cell} has no .ends in the kit netlist");
    }
    Ok(KitCell { ports, models })
}

// ---------------------------------------------------------------------------
// Port order
// ---------------------------------------------------------------------------

/// Rewrites the .subckt line of Magic's netlist to the kit's port order.
/// Magic's own node names (holding '#') are dropped from the port list and
/// stay internal. A missing, repeated or other extra port fails.
pub fn reorder_ports(netlist: &str, cell: &str, ports: &[String]) -> Result<String> {
    let lines = statements(netlist);
    let heads: Vec<&Statement> = lines
        .iter()
        .filter(|line| is_directive(&line.text, ".subckt"))
        .collect();
    let head = match heads.as_slice() {
        [] => bail!("no .subckt line"),
        [one] => *one,
        _ => bail!("{} .subckt lines, expected one", heads.len()),
    };
    let ends = lines
        .iter()
        .filter(|line| is_directive(&line.text, ".ends"))
        .count();
    if ends != 1 {
        bail!("{ends} .ends lines, expected one");
    }
    match subckt_name(&head.text) {
        Some(name) if name == cell => {}
        Some(name) => bail!("subcircuit is {name}, expected {cell}"),
        None => bail!("the .subckt line has no name"),
    }

    // compare with the kit
    let nodes = nodes_of_subckt(&head.text);
    let mut seen = BTreeSet::new();
    for node in &nodes {
        if !seen.insert(node.as_str()) {
            bail!("port {node} is listed twice");
        }
    }
    let missing: Vec<&str> = ports
        .iter()
        .filter(|port| !seen.contains(port.as_str()))
        .map(String::as_str)
        .collect();
    if !missing.is_empty() {
        bail!("missing port {}", missing.join(" "));
    }
    let extra: Vec<&str> = nodes
        .iter()
        .filter(|node| !ports.contains(node) && !node.contains('#'))
        .map(String::as_str)
        .collect();
    if !extra.is_empty() {
        bail!("extra port {}", extra.join(" "));
    }

    // rewrite
    let parameters: Vec<&str> = head
        .text
        .split_whitespace()
        .skip(2)
        .filter(|token| token.contains('='))
        .collect();
    let mut subckt = format!(".subckt {cell} {}", ports.join(" "));
    for parameter in parameters {
        subckt.push(' ');
        subckt.push_str(parameter);
    }
    let mut out = String::with_capacity(netlist.len());
    for (index, line) in netlist.lines().enumerate() {
        if index == head.first {
            out.push_str(&subckt);
            out.push('\n');
        } else if index > head.first && index <= head.last {
            continue;
        } else {
            out.push_str(line);
            out.push('\n');
        }
    }
    Ok(out)
}

// ---------------------------------------------------------------------------
// Netlist checks
// ---------------------------------------------------------------------------

/// Counts the devices, resistors and capacitors of a netlist and sums its capacitance.
pub fn summarize(netlist: &str) -> Result<Summary> {
    let mut summary = Summary {
        devices: BTreeMap::new(),
        resistors: 0,
        capacitors: 0,
        capacitance_ff: 0.0,
    };
    for line in statements(netlist) {
        let tokens: Vec<&str> = line.text.split_whitespace().collect();
        let Some(first) = tokens.first() else {
            continue;
        };
        match first.chars().next().map(|c| c.to_ascii_uppercase()) {
            Some('*') | Some('.') => {}
            Some('R') => summary.resistors += 1,
            Some('C') => {
                let value = tokens.get(3).ok_or_else(|| {
                    anyhow!(
                        "line {}: capacitor without a value: {}",
                        line.first + 1,
                        line.text
                    )
                })?;
                let farads = spice_number(value).ok_or_else(|| {
                    anyhow!(
                        "line {}: capacitor value '{value}' unreadable",
                        line.first + 1
                    )
                })?;
                summary.capacitors += 1;
                summary.capacitance_ff += farads * 1e15;
            }
            _ => {
                let model = device_model(&line.text).ok_or_else(|| {
                    anyhow!("line {}: unreadable element: {}", line.first + 1, line.text)
                })?;
                *summary.devices.entry(model).or_insert(0) += 1;
            }
        }
    }
    Ok(summary)
}

fn check_netlist(netlist: &str, cell: &str, mode: Extraction, kit: &KitCell) -> Result<()> {
    let summary = summarize(netlist)?;
    if summary.transistors() == 0 {
        bail!("no transistor");
    }
    if summary.devices != kit.models {
        bail!(
            "devices {:?} differ from the kit's {cell}, which has {:?}",
            summary.devices,
            kit.models
        );
    }
    if mode == Extraction::Rc && summary.resistors == 0 {
        bail!("resistance extraction wrote no resistor");
    }

    // A port listed on the .subckt line but tied to nothing is a broken extraction.
    let mut used = BTreeSet::new();
    for line in statements(netlist) {
        let first = line.text.trim_start().chars().next().unwrap_or('*');
        if first == '*' || first == '.' {
            continue;
        }
        used.extend(line.text.split_whitespace().skip(1).map(str::to_string));
    }
    for port in &kit.ports {
        if !used.contains(port) {
            bail!("port {port} connects to nothing");
        }
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Capacitance of the resistor network
// ---------------------------------------------------------------------------

/// Rebuilds the capacitors of Magic's resistor network from its
/// capacitance-only netlist of the same run. extresist adds every coupling
/// capacitor to the ground capacitance of both nets and still writes it
/// (Magic issue 550), so its own capacitors are replaced. Each capacitor of a
/// net is cut into SLICES equal parts, spread over the net's pieces in
/// proportion to the ground capacitance that Magic gave each piece.
pub fn rebuild_capacitance(network: &str, capacitance: &str) -> Result<String> {
    let network_lines = statements(network);
    let capacitance_lines = statements(capacitance);

    // nets and capacitors of the capacitance-only netlist
    let mut nets = BTreeSet::new();
    let mut capacitors = Vec::new();
    for line in &capacitance_lines {
        let Some((kind, nodes)) = element_nodes(&line.text) else {
            continue;
        };
        nets.extend(nodes.iter().map(|node| node.to_string()));
        if kind == 'C' {
            let farads = capacitor_value(line)?;
            if farads != 0.0 {
                capacitors.push((nodes[0].to_string(), nodes[1].to_string(), farads));
            }
        }
    }
    if capacitors.is_empty() {
        bail!("the capacitance-only netlist holds no capacitor");
    }

    // Magic ties the capacitance of every piece to the substrate.
    let mut far_ends = BTreeSet::new();
    for line in &network_lines {
        if let Some(('C', nodes)) = element_nodes(&line.text) {
            match (is_piece(nodes[0]), is_piece(nodes[1])) {
                (true, false) => far_ends.insert(nodes[1].to_string()),
                (false, true) => far_ends.insert(nodes[0].to_string()),
                _ => false,
            };
        }
    }
    let substrate = match far_ends.len() {
        1 => far_ends.pop_first().unwrap_or_default(),
        0 => bail!("the resistor network has no capacitance on its pieces"),
        _ => bail!("pieces are tied to several nets: {far_ends:?}"),
    };
    let substrate_net = net_of(&substrate, &nets).ok_or_else(|| {
        anyhow!("substrate {substrate} is no net of the capacitance-only netlist")
    })?;

    // weight of each piece
    let mut weights: BTreeMap<String, BTreeMap<String, f64>> = BTreeMap::new();
    for line in &network_lines {
        let Some((kind, nodes)) = element_nodes(&line.text) else {
            continue;
        };
        let ground = if kind == 'C' && nodes.contains(&substrate.as_str()) {
            capacitor_value(line)?
        } else {
            0.0
        };
        for node in nodes {
            let net = net_of(node, &nets)
                .ok_or_else(|| anyhow!("line {}: node {node} belongs to no net", line.first + 1))?;
            if net == substrate_net {
                continue;
            }
            // Every piece keeps a small weight, so a net without ground capacitance is still spread.
            let weight = weights
                .entry(net)
                .or_default()
                .entry(node.to_string())
                .or_insert(0.0);
            *weight += ground.abs() + 1e-21;
        }
    }

    // slices of each net
    let mut slices: BTreeMap<String, Vec<String>> = BTreeMap::new();
    slices.insert(substrate_net.clone(), vec![substrate.clone(); SLICES]);
    for (net, pieces) in &weights {
        let total: f64 = pieces.values().sum();
        let mut cumulative = 0.0;
        let mut chosen = Vec::with_capacity(SLICES);
        for (piece, weight) in pieces {
            cumulative += weight;
            while chosen.len() < SLICES
                && cumulative >= total * (chosen.len() as f64 + 0.5) / SLICES as f64
            {
                chosen.push(piece.clone());
            }
        }
        while chosen.len() < SLICES {
            chosen.push(pieces.keys().next_back().cloned().unwrap_or_default());
        }
        slices.insert(net.clone(), chosen);
    }

    // capacitors on the pieces
    let mut spread: BTreeMap<(String, String), f64> = BTreeMap::new();
    for (a, b, farads) in &capacitors {
        let (Some(first), Some(second)) = (slices.get(a), slices.get(b)) else {
            bail!("net {a} or {b} is missing from the resistor network");
        };
        for (x, y) in first.iter().zip(second) {
            *spread.entry((x.clone(), y.clone())).or_insert(0.0) += farads / SLICES as f64;
        }
    }

    // netlist without Magic's capacitors
    let dropped: BTreeSet<usize> = network_lines
        .iter()
        .filter(|line| matches!(element_nodes(&line.text), Some(('C', _))))
        .flat_map(|line| line.first..=line.last)
        .collect();
    let ends = network_lines
        .iter()
        .find(|line| is_directive(&line.text, ".ends"))
        .map(|line| line.first)
        .ok_or_else(|| anyhow!("the resistor network has no .ends"))?;
    let mut out = String::with_capacity(network.len());
    for (index, line) in network.lines().enumerate() {
        if index == ends {
            for (number, ((x, y), farads)) in spread.iter().enumerate() {
                out.push_str(&format!("C{number} {x} {y} {}\n", femtofarads(*farads)));
            }
        }
        if !dropped.contains(&index) {
            out.push_str(line);
            out.push('\n');
        }
    }

    // totals
    let wanted = summarize(capacitance)?.capacitance_ff;
    let written = summarize(&out)?.capacitance_ff;
    if (written - wanted).abs() > 1e-6 * wanted.abs().max(1.0) {
        bail!("rebuilt capacitance {written} fF differs from {wanted} fF");
    }
    Ok(out)
}

const SLICES: usize = 8;

/// Capacitance in fF as Magic writes it, to 1e-9 fF.
fn femtofarads(farads: f64) -> String {
    let text = format!("{:.9}", farads * 1e15);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    format!("{text}f")
}

fn capacitor_value(line: &Statement) -> Result<f64> {
    let value = line.text.split_whitespace().nth(3).ok_or_else(|| {
        anyhow!(
            "line {}: capacitor without a value: {}",
            line.first + 1,
            line.text
        )
    })?;
    spice_number(value).ok_or_else(|| {
        anyhow!(
            "line {}: capacitor value '{value}' unreadable",
            line.first + 1
        )
    })
}

/// A piece of a net in Magic's resistor network: NET.tN or NET.nN.
fn is_piece(node: &str) -> bool {
    piece_base(node).is_some()
}

fn piece_base(node: &str) -> Option<&str> {
    let (base, suffix) = node.rsplit_once('.')?;
    let mut chars = suffix.chars();
    let kind = chars.next()?;
    let number = chars.as_str();
    let numbered = !number.is_empty() && number.chars().all(|c| c.is_ascii_digit());
    ((kind == 't' || kind == 'n') && numbered && !base.is_empty()).then_some(base)
}

/// Net of a node of the resistor network. Magic drops the '#' of an
/// unlabelled net when it names the pieces (a_109_47# becomes a_109_47.t0).
fn net_of(node: &str, nets: &BTreeSet<String>) -> Option<String> {
    if nets.contains(node) {
        return Some(node.to_string());
    }
    let base = piece_base(node)?;
    if nets.contains(base) {
        return Some(base.to_string());
    }
    let unlabelled = format!("{base}#");
    nets.contains(&unlabelled).then_some(unlabelled)
}

/// Kind letter and nodes of an element line.
fn element_nodes(text: &str) -> Option<(char, Vec<&str>)> {
    let tokens: Vec<&str> = text.split_whitespace().collect();
    let kind = tokens.first()?.chars().next()?.to_ascii_uppercase();
    match kind {
        'R' | 'C' if tokens.len() >= 4 => Some((kind, tokens[1..3].to_vec())),
        'X' | 'M' | 'D' => {
            let end = tokens
                .iter()
                .position(|token| token.contains('='))
                .unwrap_or(tokens.len());
            (end >= 3).then(|| (kind, tokens[1..end - 1].to_vec()))
        }
        _ => None,
    }
}

// ---------------------------------------------------------------------------
// SPICE text
// ---------------------------------------------------------------------------

/// One statement with its '+' continuation lines joined, and the physical
/// line range (zero-based) that it spans.
struct Statement {
    text: String,
    first: usize,
    last: usize,
}

fn statements(text: &str) -> Vec<Statement> {
    let mut out: Vec<Statement> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let trimmed = without_inline_comment(line).trim();
        if let Some(rest) = trimmed.strip_prefix('+') {
            if let Some(previous) = out.last_mut() {
                previous.text.push(' ');
                previous.text.push_str(rest);
                previous.last = index;
                continue;
            }
        }
        if trimmed.is_empty() {
            continue;
        }
        out.push(Statement {
            text: trimmed.to_string(),
            first: index,
            last: index,
        });
    }
    out
}

/// Cuts an ngspice end-of-line comment (" $ ", as in Magic's "$ **FLOATING").
fn without_inline_comment(line: &str) -> &str {
    let mut previous = ' ';
    for (at, c) in line.char_indices() {
        if c == '$' && previous.is_whitespace() {
            return &line[..at];
        }
        previous = c;
    }
    line
}

fn is_directive(text: &str, directive: &str) -> bool {
    text.split_whitespace()
        .next()
        .is_some_and(|first| first.eq_ignore_ascii_case(directive))
}

fn subckt_name(text: &str) -> Option<&str> {
    if !is_directive(text, ".subckt") {
        return None;
    }
    text.split_whitespace().nth(1)
}

fn nodes_of_subckt(text: &str) -> Vec<String> {
    text.split_whitespace()
        .skip(2)
        .take_while(|token| !token.contains('=') && !token.eq_ignore_ascii_case("params:"))
        .map(str::to_string)
        .collect()
}

/// Model of an X, M or D element: the last word before the first parameter.
fn device_model(text: &str) -> Option<String> {
    let tokens: Vec<&str> = text.split_whitespace().collect();
    let kind = tokens.first()?.chars().next()?.to_ascii_uppercase();
    if !matches!(kind, 'X' | 'M' | 'D') {
        return None;
    }
    let end = tokens
        .iter()
        .position(|token| token.contains('='))
        .unwrap_or(tokens.len());
    let least = if kind == 'D' { 4 } else { 3 };
    if end < least {
        return None;
    }
    Some(tokens[end - 1].to_string())
}

/// Reads a SPICE number with an optional scale suffix and unit letters. The
/// suffix is folded into the exponent, so 3f reads as exactly 3e-15.
fn spice_number(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let bytes = lower.as_bytes();
    let mut end = 0;
    if end < bytes.len() && (bytes[end] == b'+' || bytes[end] == b'-') {
        end += 1;
    }
    let digits = end;
    while end < bytes.len() && (bytes[end].is_ascii_digit() || bytes[end] == b'.') {
        end += 1;
    }
    if !bytes[digits..end].iter().any(u8::is_ascii_digit) {
        return None;
    }
    let mantissa = &lower[..end];

    let mut exponent: i32 = 0;
    if end < bytes.len() && bytes[end] == b'e' {
        let mut last = end + 1;
        if last < bytes.len() && (bytes[last] == b'+' || bytes[last] == b'-') {
            last += 1;
        }
        let first_digit = last;
        while last < bytes.len() && bytes[last].is_ascii_digit() {
            last += 1;
        }
        if last > first_digit {
            exponent = lower[end + 1..last].parse().ok()?;
            end = last;
        }
    }

    let suffix = &lower[end..];
    if !suffix.chars().all(|c| c.is_ascii_alphabetic()) {
        return None;
    }
    let scale = if suffix.starts_with("meg") {
        6
    } else {
        match suffix.chars().next() {
            None => 0,
            Some('t') => 12,
            Some('g') => 9,
            Some('k') => 3,
            Some('m') => -3,
            Some('u') => -6,
            Some('n') => -9,
            Some('p') => -12,
            Some('f') => -15,
            Some('a') => -18,
            Some(_) => return None,
        }
    };
    format!("{mantissa}e{}", exponent + scale).parse().ok()
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const CELL: &str = "sky130_fd_sc_hd__clkinv_8";

    fn case(name: &str) -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/extract")
            .join(name);
        fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
    }

    fn pdk_root() -> PathBuf {
        PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must be set for the kit tests"))
    }

    fn words(text: &str) -> Vec<String> {
        text.split_whitespace().map(str::to_string).collect()
    }

    fn inverter(subckt: &str) -> String {
        format!(
            "* inverter\n{subckt}\n\
             X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n\
             X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n\
             C0 Y VGND 0.5f\n\
             .ends\n"
        )
    }

    fn kit_inverter() -> KitCell {
        let models = [
            ("sky130_fd_pr__nfet_01v8", 1),
            ("sky130_fd_pr__pfet_01v8_hvt", 1),
        ];
        KitCell {
            ports: words("A VGND VNB VPB VPWR Y"),
            models: models
                .iter()
                .map(|(model, count)| (model.to_string(), *count))
                .collect(),
        }
    }

    // port order

    #[test]
    fn reorders_to_kit_order() {
        let netlist = inverter(&format!(".subckt {CELL} Y VPWR A VPB VNB VGND"));
        let reordered = reorder_ports(&netlist, CELL, &words("A VGND VNB VPB VPWR Y")).unwrap();
        let expected = inverter(&format!(".subckt {CELL} A VGND VNB VPB VPWR Y"));
        assert_eq!(reordered, expected);
    }

    #[test]
    fn reorders_file_with_continuation_and_internal_node() {
        let netlist = case("nand2_shuffled.spice");
        let cell = "sky130_fd_sc_hd__nand2_1";
        let reordered = reorder_ports(&netlist, cell, &words("A B VGND VNB VPB VPWR Y")).unwrap();
        let heads: Vec<&str> = reordered
            .lines()
            .filter(|line| line.starts_with(".subckt"))
            .collect();
        assert_eq!(heads, [format!(".subckt {cell} A B VGND VNB VPB VPWR Y")]);
        assert!(!reordered.lines().any(|line| line.starts_with('+')));
        assert!(reordered.contains("X3 a_113_47# A VGND VNB"));
        assert_eq!(reordered.lines().count(), netlist.lines().count() - 1);
    }

    #[test]
    fn missing_port_fails() {
        let netlist = inverter(&format!(".subckt {CELL} A VGND VNB VPWR Y"));
        let error = reorder_ports(&netlist, CELL, &words("A VGND VNB VPB VPWR Y")).unwrap_err();
        assert!(error.to_string().contains("missing port VPB"), "{error}");
    }

    #[test]
    fn extra_named_port_fails() {
        let netlist = inverter(&format!(".subckt {CELL} A VGND VNB VPB VPWR Y VSUBS"));
        let error = reorder_ports(&netlist, CELL, &words("A VGND VNB VPB VPWR Y")).unwrap_err();
        assert!(error.to_string().contains("extra port VSUBS"), "{error}");
    }

    #[test]
    fn repeated_port_fails() {
        let netlist = inverter(&format!(".subckt {CELL} A VGND VNB VPB VPWR Y A"));
        assert!(reorder_ports(&netlist, CELL, &words("A VGND VNB VPB VPWR Y")).is_err());
    }

    #[test]
    fn no_subckt_fails() {
        let netlist = "* no subcircuit\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n";
        let error = reorder_ports(netlist, CELL, &words("A VGND VNB VPB VPWR Y")).unwrap_err();
        assert!(error.to_string().contains("no .subckt"), "{error}");
    }

    #[test]
    fn second_subckt_fails() {
        let one = inverter(&format!(".subckt {CELL} A VGND VNB VPB VPWR Y"));
        let two = format!("{one}{one}");
        assert!(reorder_ports(&two, CELL, &words("A VGND VNB VPB VPWR Y")).is_err());
    }

    #[test]
    fn other_cell_or_no_name_fails() {
        let ports = words("A VGND VNB VPB VPWR Y");
        let other = inverter(".subckt sky130_fd_sc_hd__clkinv_4 A VGND VNB VPB VPWR Y");
        assert!(reorder_ports(&other, CELL, &ports).is_err());
        assert!(reorder_ports(&inverter(".subckt"), CELL, &ports).is_err());
    }

    #[test]
    fn missing_ends_fails() {
        let netlist =
            inverter(&format!(".subckt {CELL} A VGND VNB VPB VPWR Y")).replace(".ends\n", "");
        assert!(reorder_ports(&netlist, CELL, &words("A VGND VNB VPB VPWR Y")).is_err());
    }

    // kit netlist

    #[test]
    fn kit_ports_of_clkinv_8() {
        let ports = kit_ports(&pdk_root(), CELL).unwrap();
        assert_eq!(ports, words("A VGND VNB VPB VPWR Y"));
    }

    #[test]
    fn kit_subcircuit_of_buf_1_with_its_devices() {
        let text = kit_subcircuit(&pdk_root(), "sky130_fd_sc_hd__buf_1").unwrap();
        assert!(text.starts_with(".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\n"), "{text}");
        assert!(text.trim_end().ends_with(".ends"), "{text}");
        let found = devices(&text).unwrap();
        assert_eq!(found.ports, words("A VGND VNB VPB VPWR X"));
        // the kit writes W and L in micrometres with a u suffix, 520000u = 0.52
        let sizes: Vec<(String, f64, f64)> = found.transistors.iter().map(|(m, w, l)| (m.clone(), (w * 1e6).round() / 1e6, (l * 1e6).round() / 1e6)).collect();
        assert_eq!(sizes[0], ("sky130_fd_pr__nfet_01v8".to_string(), 0.52, 0.15));
        assert_eq!(sizes[3], ("sky130_fd_pr__pfet_01v8_hvt".to_string(), 0.79, 0.15));
        assert_eq!((found.capacitors, found.with_areas), (0, 0));
        assert!(kit_subcircuit(&pdk_root(), "sky130_fd_sc_hd__nothing_1").is_err());
    }

    #[test]
    fn devices_need_one_subcircuit_and_sizes_that_read() {
        let one = inverter(&format!(".subckt {CELL} A VGND VNB VPB VPWR Y"));
        let found = devices(&one).unwrap();
        assert_eq!((found.transistors.len(), found.capacitors, found.with_areas), (2, 1, 0));
        assert!((found.capacitance_ff - 0.5).abs() < 1e-12);
        assert!(devices(&format!("{one}{one}")).is_err());
        assert!(devices(&one.replace("w=0.42 ", "")).is_err());
        assert!(devices(&one.replace("w=0.42", "w=0.4.2")).is_err());
        assert!(devices(&one.replace("w=0.42", "w=0.42 w=0.5")).is_err());
    }

    #[test]
    fn kit_ports_of_unknown_cell_fails() {
        assert!(kit_ports(&pdk_root(), "sky130_fd_sc_hd__nothing_1").is_err());
    }

    #[test]
    fn kit_cell_reads_continuation_and_models() {
        let kit = kit_cell(&case("nand2_shuffled.spice"), "sky130_fd_sc_hd__nand2_1").unwrap();
        assert_eq!(kit.ports, words("Y VPWR B A VGND VNB a_113_47# VPB"));
        assert_eq!(kit.models.get("sky130_fd_pr__nfet_01v8"), Some(&2));
        assert_eq!(kit.models.get("sky130_fd_pr__pfet_01v8_hvt"), Some(&2));
    }

    // netlist checks

    #[test]
    fn summary_sums_capacitance() {
        let summary = summarize(&case("nand2_shuffled.spice")).unwrap();
        assert_eq!(summary.transistors(), 4);
        assert_eq!(summary.resistors, 1);
        assert_eq!(summary.capacitors, 3);
        assert!(
            (summary.capacitance_ff - 1.75).abs() < 1e-9,
            "{}",
            summary.capacitance_ff
        );
    }

    #[test]
    fn garbled_capacitor_fails() {
        let netlist =
            inverter(&format!(".subckt {CELL} A VGND VNB VPB VPWR Y")).replace("0.5f", "half");
        assert!(summarize(&netlist).is_err());
        let netlist =
            inverter(&format!(".subckt {CELL} A VGND VNB VPB VPWR Y")).replace(" 0.5f", "");
        assert!(summarize(&netlist).is_err());
    }

    #[test]
    fn spice_numbers() {
        assert_eq!(spice_number("0.5f"), Some(0.5e-15));
        assert_eq!(spice_number("1e+06u"), Some(1.0));
        assert_eq!(spice_number("2meg"), Some(2e6));
        assert_eq!(spice_number("3fF"), Some(3e-15));
        assert_eq!(spice_number("-1.5e-3"), Some(-1.5e-3));
        assert_eq!(spice_number("f"), None);
        assert_eq!(spice_number("1.0f2"), None);
        assert_eq!(spice_number("1x"), None);
    }

    #[test]
    fn checks_accept_inverter() {
        let netlist = inverter(&format!(".subckt {CELL} A VGND VNB VPB VPWR Y"));
        check_netlist(&netlist, CELL, Extraction::C, &kit_inverter()).unwrap();
    }

    #[test]
    fn no_transistor_fails() {
        let netlist = format!(".subckt {CELL} A VGND VNB VPB VPWR Y\nC0 Y VGND 0.5f\n.ends\n");
        let error = check_netlist(&netlist, CELL, Extraction::C, &kit_inverter()).unwrap_err();
        assert!(error.to_string().contains("no transistor"), "{error}");
    }

    #[test]
    fn magic_model_name_fails() {
        let netlist = inverter(&format!(".subckt {CELL} A VGND VNB VPB VPWR Y"))
            .replace("pfet_01v8_hvt", "phighvt");
        assert!(check_netlist(&netlist, CELL, Extraction::C, &kit_inverter()).is_err());
    }

    #[test]
    fn device_count_off_by_one_fails() {
        let base = inverter(&format!(".subckt {CELL} A VGND VNB VPB VPWR Y"));
        let more = base.replace(
            ".ends",
            "X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends",
        );
        assert!(check_netlist(&more, CELL, Extraction::C, &kit_inverter()).is_err());
        let fewer: String = base
            .lines()
            .filter(|line| !line.starts_with("X1"))
            .map(|line| format!("{line}\n"))
            .collect();
        assert!(check_netlist(&fewer, CELL, Extraction::C, &kit_inverter()).is_err());
    }

    #[test]
    fn rc_without_resistor_fails() {
        let netlist = inverter(&format!(".subckt {CELL} A VGND VNB VPB VPWR Y"));
        let error = check_netlist(&netlist, CELL, Extraction::Rc, &kit_inverter()).unwrap_err();
        assert!(error.to_string().contains("no resistor"), "{error}");
        let wired = netlist.replace(".ends", "R0 Y Y.n1 12.5\n.ends");
        check_netlist(&wired, CELL, Extraction::Rc, &kit_inverter()).unwrap();
    }

    #[test]
    fn unconnected_port_fails() {
        let netlist =
            inverter(&format!(".subckt {CELL} A VGND VNB VPB VPWR Y")).replace(" VPB ", " VNB ");
        let error = check_netlist(&netlist, CELL, Extraction::C, &kit_inverter()).unwrap_err();
        assert!(error.to_string().contains("port VPB"), "{error}");
    }

    #[test]
    fn mode_names() {
        assert_eq!(serde_json::to_string(&Extraction::Rc).unwrap(), "\"rc\"");
        assert_eq!(
            serde_json::from_str::<Extraction>("\"c\"").unwrap(),
            Extraction::C
        );
        assert!(serde_json::from_str::<Extraction>("\"r\"").is_err());
    }

    // capacitance of the resistor network

    const NETWORK: &str = "\
.subckt cell A Y VGND VNB
X0 Y.t0 A.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y.t1 A.t1 a_10_20.t0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 A A.t0 10
R1 A A.t1 10
R2 Y Y.t0 20
R3 Y Y.t1 20
R4 a_10_20.t0 a_10_20.t1 5
C0 A Y 2f
C1 A.t0 VNB 1f
C2 A.t1 VNB 3f
C3 Y.t0 VNB 2f
C4 a_10_20.t0 VNB 0.5f
.ends
";

    const CAPACITANCE: &str = "\
.subckt cell A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A a_10_20# VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 A Y 2f
C1 A VNB 0.8f
C2 Y VNB 0.4f
C3 a_10_20# Y 0.2f $ **FLOATING
C4 VGND A 0
.ends
";

    fn capacitors(netlist: &str) -> Vec<(String, String, f64)> {
        statements(netlist)
            .iter()
            .filter(|line| line.text.starts_with('C'))
            .map(|line| {
                let tokens: Vec<&str> = line.text.split_whitespace().collect();
                let farads = spice_number(tokens[3]).unwrap();
                (tokens[1].to_string(), tokens[2].to_string(), farads)
            })
            .collect()
    }

    #[test]
    fn rebuild_keeps_network_and_capacitance_once() {
        let rebuilt = rebuild_capacitance(NETWORK, CAPACITANCE).unwrap();
        let summary = summarize(&rebuilt).unwrap();
        assert!(
            (summary.capacitance_ff - 3.4).abs() < 1e-9,
            "{}",
            summary.capacitance_ff
        );
        assert_eq!(summary.resistors, 5);
        assert_eq!(summary.transistors(), 2);

        // Ground capacitance follows Magic's weights: A.t1 holds three quarters of A's.
        let caps = capacitors(&rebuilt);
        let ground = |node: &str| -> f64 {
            caps.iter()
                .filter(|(a, b, _)| a == node && b == "VNB")
                .map(|(_, _, farads)| farads * 1e15)
                .sum()
        };
        assert!((ground("A.t1") - 0.6).abs() < 1e-9, "{}", ground("A.t1"));
        assert!((ground("A.t0") - 0.2).abs() < 1e-9, "{}", ground("A.t0"));
        assert!(caps
            .iter()
            .all(|(a, b, _)| a != "a_10_20#" && b != "a_10_20#"));
        let coupled: f64 = caps
            .iter()
            .filter(|(a, b, _)| a.starts_with('A') && b.starts_with('Y'))
            .map(|(_, _, farads)| farads * 1e15)
            .sum();
        assert!((coupled - 2.0).abs() < 1e-9, "{coupled}");
    }

    #[test]
    fn rebuild_of_unknown_node_fails() {
        let network = NETWORK.replace("R4 a_10_20.t0 a_10_20.t1 5", "R4 a_10_20.t0 b_30_40.t1 5");
        assert!(rebuild_capacitance(&network, CAPACITANCE).is_err());
    }

    #[test]
    fn rebuild_with_two_grounds_fails() {
        let network = NETWORK.replace("C4 a_10_20.t0 VNB 0.5f", "C4 a_10_20.t0 VGND 0.5f");
        assert!(rebuild_capacitance(&network, CAPACITANCE).is_err());
    }

    #[test]
    fn rebuild_without_capacitors_fails() {
        let bare: String = CAPACITANCE
            .lines()
            .filter(|line| !line.starts_with('C'))
            .map(|line| format!("{line}\n"))
            .collect();
        assert!(rebuild_capacitance(NETWORK, &bare).is_err());
        let flat: String = NETWORK
            .lines()
            .filter(|line| !line.starts_with('C'))
            .map(|line| format!("{line}\n"))
            .collect();
        assert!(rebuild_capacitance(&flat, CAPACITANCE).is_err());
    }

    #[test]
    fn pieces_and_nets() {
        let nets: BTreeSet<String> = words("A a_10_20# VNB").into_iter().collect();
        assert_eq!(net_of("A.t12", &nets).as_deref(), Some("A"));
        assert_eq!(net_of("A.n0", &nets).as_deref(), Some("A"));
        assert_eq!(net_of("a_10_20.t1", &nets).as_deref(), Some("a_10_20#"));
        assert_eq!(net_of("A.x1", &nets), None);
        assert_eq!(net_of("A.t", &nets), None);
        assert_eq!(net_of("B.t1", &nets), None);
        assert_eq!(femtofarads(3.585e-18), "0.003585f");
        assert_eq!(femtofarads(2e-15), "2f");
    }

    #[test]
    fn inline_comment_is_cut() {
        assert_eq!(
            without_inline_comment("C3 a b 0.2f $ **FLOATING"),
            "C3 a b 0.2f "
        );
        assert_eq!(without_inline_comment("C3 a$b c 1f"), "C3 a$b c 1f");
    }

    // Magic run

    #[test]
    fn extracts_clkinv_8() {
        let out = tempfile::tempdir().unwrap();
        let repo = Path::new(env!("CARGO_MANIFEST_DIR"));
        let path = extract_cell(CELL, Extraction::C, &pdk_root(), repo, out.path()).unwrap();
        let netlist = fs::read_to_string(&path).unwrap();
        let heads: Vec<&str> = netlist
            .lines()
            .filter(|line| line.starts_with(".subckt"))
            .collect();
        assert_eq!(heads, [format!(".subckt {CELL} A VGND VNB VPB VPWR Y")]);
        assert_eq!(summarize(&netlist).unwrap().transistors(), 20);
    }

    #[test]
    fn extracts_nand3_1_with_resistance() {
        let out = tempfile::tempdir().unwrap();
        let repo = Path::new(env!("CARGO_MANIFEST_DIR"));
        let cell = "sky130_fd_sc_hd__nand3_1";
        let path = extract_cell(cell, Extraction::Rc, &pdk_root(), repo, out.path()).unwrap();
        let summary = summarize(&fs::read_to_string(&path).unwrap()).unwrap();
        let magic = fs::read_to_string(
            out.path()
                .join("work")
                .join(cell)
                .join(format!("{cell}.c.spice")),
        )
        .unwrap();
        let wanted = summarize(&magic).unwrap().capacitance_ff;
        assert!(summary.resistors > 0);
        assert_eq!(summary.transistors(), 6);
        assert!(
            (summary.capacitance_ff - wanted).abs() < 1e-6,
            "{} {wanted}",
            summary.capacitance_ff
        );
    }

    #[test]
    fn extract_of_unknown_cell_fails() {
        let out = tempfile::tempdir().unwrap();
        let repo = Path::new(env!("CARGO_MANIFEST_DIR"));
        assert!(extract_cell(
            "sky130_fd_sc_hd__nothing_1",
            Extraction::C,
            &pdk_root(),
            repo,
            out.path()
        )
        .is_err());
        assert!(extract_cell("../clkinv_8", Extraction::C, &pdk_root(), repo, out.path()).is_err());
    }

    #[test]
    fn capacitors_sort_the_same_whatever_the_order() {
        let a = ".subckt x A Y\nX0 Y A VGND VNB nfet w=1 l=1\nC0 Y A 0.2f\nC1 A VGND 0.1f\n.ends\n";
        let b = ".subckt x A Y\nX0 Y A VGND VNB nfet w=1 l=1\nC7 A VGND 0.1f\nC3 Y A 0.2f\n.ends\n";
        assert_eq!(sort_capacitors(a), sort_capacitors(b));
        assert!(sort_capacitors(a).contains("C0 A VGND 0.1f\nC1 Y A 0.2f\n"));
    }

}
