// ---------------------------------------------------------------------------
// pincap.rs  input pin capacitance against the kit's, under three charge windows
// ---------------------------------------------------------------------------

use crate::config::Grid;
use crate::flow::{self, ChargeTo, PinArc};
use crate::histogram::{self, Sample};
use crate::model::CellModel;
use anyhow::{bail, ensure, Context, Result};
use std::fmt::Write as _;

/// An input pin's capacitance in the kit's Liberty, in farads
#[derive(Clone, Debug, PartialEq)]
pub struct KitPin {
    pub name: String,
    pub rise: f64,
    pub fall: f64,
}

/// The body of a group that opens at `open` (the place of its `{`), up to its matching `}`
fn group_body(text: &str, open: usize) -> Result<&str> {
    let mut depth = 0usize;
    for (k, c) in text[open..].char_indices() {
        match c {
            '{' => depth += 1,
            '}' => {
                depth -= 1;
                if depth == 0 {
                    return Ok(&text[open + 1..open + k]);
                }
            }
            _ => {}
        }
    }
    bail!("a group that opens at byte {} never closes", open)
}

/// The text of `body` outside its nested groups, so that a pin's own attributes are read and not those of
/// its timing or power groups; each nested group leaves a `;`, which ends its head as a statement
fn top_level(body: &str) -> String {
    let mut depth = 0usize;
    let mut out = String::new();
    for c in body.chars() {
        match c {
            '{' => {
                if depth == 0 {
                    out.push(';');
                }
                depth += 1;
            }
            '}' => depth = depth.saturating_sub(1),
            _ if depth == 0 => out.push(c),
            _ => {}
        }
    }
    out
}

/// A simple attribute `name : value;` of a group's own text
fn attribute<'a>(own: &'a str, name: &str) -> Option<&'a str> {
    own.split(';').find_map(|statement| {
        let (key, value) = statement.split_once(':')?;
        (key.trim() == name).then(|| value.trim().trim_matches('"'))
    })
}

/// Every input pin of `cell` in a Liberty's text with its rise and fall capacitance, in farads by the
/// library's capacitance unit `unit`. A missing cell, pin attribute or a value that is not a number fails.
pub fn kit_pins(text: &str, cell: &str, unit: f64) -> Result<Vec<KitPin>> {
    let head = format!("cell (\"{}\")", cell);
    let at = text.find(&head).with_context(|| format!("the kit's Liberty has no cell {}", cell))?;
    let open = at + text[at..].find('{').with_context(|| format!("cell {} has no body", cell))?;
    let body = group_body(text, open)?;
    let mut pins = Vec::new();
    let mut rest = 0;
    while let Some(found) = body[rest..].find("pin (\"") {
        let start = rest + found;
        // a pg_pin group is not a signal pin
        if body[..start].ends_with("pg_") {
            rest = start + 6;
            continue;
        }
        let name_end = body[start + 6..].find('"').with_context(|| format!("{}: a pin name is not closed", cell))? + start + 6;
        let name = body[start + 6..name_end].to_string();
        let open = start + body[start..].find('{').with_context(|| format!("{} pin {} has no body", cell, name))?;
        let pin_body = group_body(body, open)?;
        rest = open + pin_body.len() + 2;
        let own = top_level(pin_body);
        if attribute(&own, "direction") != Some("input") {
            continue;
        }
        let value = |key: &str| -> Result<f64> {
            let text = attribute(&own, key).with_context(|| format!("{} pin {} has no {}", cell, name, key))?;
            let value: f64 = text.parse().with_context(|| format!("{} pin {} {} is not a number: {:?}", cell, name, key, text))?;
            ensure!(value.is_finite() && value > 0.0, "{} pin {} {} is not a positive number: {}", cell, name, key, value);
            Ok(value * unit)
        };
        pins.push(KitPin { rise: value("rise_capacitance")?, fall: value("fall_capacitance")?, name });
    }
    ensure!(!pins.is_empty(), "the kit's cell {} has no input pin", cell);
    Ok(pins)
}

/// One pin edge of the comparison, in farads
#[derive(Clone, Debug, PartialEq)]
pub struct PinEdge {
    pub cell: String,
    pub pin: String,
    pub edge: &'static str,
    /// the Liberty's value: the charge to the input's threshold crossing
    pub threshold: f64,
    /// the charge over the whole input ramp
    pub ramp: f64,
    /// the charge to the end of the measurement window
    pub window: f64,
    pub kit: f64,
}

impl PinEdge {
    pub fn item(&self) -> String {
        format!("{} {} {}", self.cell, self.pin, self.edge)
    }
}

/// The error of `value` against `reference` in percent
fn percent(value: f64, reference: f64) -> f64 {
    100.0 * (value - reference) / reference
}

/// Every input pin edge of the models against the kit's Liberty text (capacitance unit `unit`), the three
/// definitions taken from each model's records at the pin-capacitance conditions of `grid`. The Liberty's
/// own value must be the charge to the threshold crossing, or the records are not those it came from.
pub fn compare(models: &[CellModel], kit_text: &str, unit: f64, grid: &Grid, vdd: f64) -> Result<Vec<PinEdge>> {
    let mut out = Vec::new();
    for model in models {
        let first = model.arcs.first().with_context(|| format!("{} has no arc", model.name))?;
        let slews = &first.tables.first().with_context(|| format!("{} {} has no table", model.name, first.key()))?.1.table.index_1;
        let entry = flow::capacitance_entry(grid, slews).with_context(|| format!("{}", model.name))?;
        let arcs = PinArc::of_model(model);
        let kit = kit_pins(kit_text, &model.name, unit)?;
        for input in &model.inputs {
            let theirs = kit.iter().find(|p| p.name == input.name).with_context(|| format!("the kit's {} has no input pin {}", model.name, input.name))?;
            let threshold = flow::pin_capacitance(&arcs, &model.points, &input.name, entry, ChargeTo::Threshold, vdd).with_context(|| format!("{} {}", model.name, input.name))?;
            let ramp = flow::pin_capacitance(&arcs, &model.points, &input.name, entry, ChargeTo::RampEnd, vdd).with_context(|| format!("{} {}", model.name, input.name))?;
            let window = flow::pin_capacitance(&arcs, &model.points, &input.name, entry, ChargeTo::WindowEnd, vdd).with_context(|| format!("{} {}", model.name, input.name))?;
            for (edge, written, ours, over_ramp, to_end, kit) in [
                ("rise", input.rise_capacitance, threshold.0, ramp.0, window.0, theirs.rise),
                ("fall", input.fall_capacitance, threshold.1, ramp.1, window.1, theirs.fall),
            ] {
                ensure!(
                    (written - ours).abs() <= 1e-9 * ours.abs(),
                    "{} {} {}: the results hold {:.6e} F, the records' charge to the threshold crossing {:.6e} F",
                    model.name,
                    input.name,
                    edge,
                    written,
                    ours
                );
                out.push(PinEdge { cell: model.name.clone(), pin: input.name.clone(), edge, threshold: ours, ramp: over_ramp, window: to_end, kit });
            }
        }
    }
    ensure!(!out.is_empty(), "no pin edge to compare");
    Ok(out)
}

/// The comparison as text: a line a pin edge, then for each definition and edge the count, the median of
/// the magnitudes, the mean and the worst with its item
pub fn report(corner: &str, rows: &[PinEdge]) -> Result<String> {
    let mut out = format!(
        "# input pin capacitance at {} against the kit's, at the pin-capacitance conditions; \"threshold\" is the Liberty's: the charge from the pin's source from the start of the input ramp to the input's threshold crossing over the voltage moved; \"ramp\" the charge to the end of the input ramp over the voltage moved, and \"window\" the charge to the end of the measurement window over the supply, two other definitions\n",
        corner
    );
    out += "# cell pin edge  threshold_fF ramp_fF window_fF kit_fF  threshold_error_pct ramp_error_pct window_error_pct\n";
    for row in rows {
        let _ = writeln!(
            out,
            "{} {} {}  {:.4} {:.4} {:.4} {:.4}  {:+.2} {:+.2} {:+.2}",
            row.cell,
            row.pin,
            row.edge,
            row.threshold * 1e15,
            row.ramp * 1e15,
            row.window * 1e15,
            row.kit * 1e15,
            percent(row.threshold, row.kit),
            percent(row.ramp, row.kit),
            percent(row.window, row.kit)
        );
    }
    let picks: [(&str, fn(&PinEdge) -> f64); 3] = [("threshold", |r| r.threshold), ("ramp", |r| r.ramp), ("window", |r| r.window)];
    for (name, pick) in picks {
        for edge in ["rise", "fall"] {
            let samples: Vec<Sample> = rows.iter().filter(|r| r.edge == edge).map(|r| Sample { value: percent(pick(r), r.kit), item: r.item() }).collect();
            let found = histogram::bin(&histogram::edges(), &samples).with_context(|| format!("{} {} pin capacitance errors", name, edge))?;
            let _ = writeln!(out, "summary {} {}: {}", name, edge, found.line("%"));
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    const KIT: &str = r#"library ("nokit") {
    capacitive_load_unit(1.0, "pf");
    cell ("nokit__a") {
        pg_pin ("VPWR") {
            direction : "inout";
        }
        pin ("A") {
            capacitance : 0.0023;
            direction : "input";
            fall_capacitance : 0.0022;
            internal_power () {
                rise_capacitance : 9.0;
            }
            rise_capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
            }
        }
        pin ("B") {
            direction : "input";
            fall_capacitance : 0.0031;
            rise_capacitance : 0.0035;
        }
    }
    cell ("nokit__b") {
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.001;
        }
    }
}
"#;

    #[test]
    fn kit_pins_reads_each_inputs_own_attributes() {
        let pins = kit_pins(KIT, "nokit__a", 1e-12).unwrap();
        assert_eq!(pins.len(), 2);
        assert_eq!(pins[0].name, "A");
        assert!((pins[0].rise - 2.4e-15).abs() < 1e-24 && (pins[0].fall - 2.2e-15).abs() < 1e-24, "{:?}", pins[0]);
        assert_eq!(pins[1].name, "B");
        assert!((pins[1].rise - 3.5e-15).abs() < 1e-24 && (pins[1].fall - 3.1e-15).abs() < 1e-24, "{:?}", pins[1]);
    }

    #[test]
    fn a_missing_cell_or_attribute_or_a_garbled_value_fails() {
        let error = format!("{:#}", kit_pins(KIT, "nokit__c", 1e-12).unwrap_err());
        assert!(error.contains("nokit__c"), "{error}");
        let error = format!("{:#}", kit_pins(KIT, "nokit__b", 1e-12).unwrap_err());
        assert!(error.contains("fall_capacitance"), "{error}");
        let garbled = KIT.replace("0.0031", "O.0031");
        let error = format!("{:#}", kit_pins(&garbled, "nokit__a", 1e-12).unwrap_err());
        assert!(error.contains("not a number"), "{error}");
        let open = KIT.replace("    }\n    cell (\"nokit__b\")", "    cell (\"nokit__b\")");
        let cut = &open[..open.rfind("}\n").unwrap() - 4];
        assert!(kit_pins(cut, "nokit__b", 1e-12).is_err());
    }

    fn edge(pin: &str, edge: &'static str, threshold: f64, ramp: f64, window: f64, kit: f64) -> PinEdge {
        PinEdge { cell: "nokit__a".into(), pin: pin.into(), edge, threshold: threshold * 1e-15, ramp: ramp * 1e-15, window: window * 1e-15, kit: kit * 1e-15 }
    }

    #[test]
    fn the_report_gives_each_definitions_errors_against_a_hand_count() {
        // rise: threshold -15% and -10%, ramp +10% and -5%, window +20% and +30%; fall: threshold -20%,
        // ramp -2%, window +50%
        let rows = vec![edge("A", "rise", 1.7, 2.2, 2.4, 2.0), edge("B", "rise", 3.6, 3.8, 5.2, 4.0), edge("A", "fall", 1.6, 1.96, 3.0, 2.0)];
        let text = report("tt", &rows).unwrap();
        assert!(text.contains("nokit__a A rise  1.7000 2.2000 2.4000 2.0000  -15.00 +10.00 +20.00"), "{text}");
        let line = |key: &str| text.lines().find(|l| l.starts_with(key)).unwrap_or_else(|| panic!("no {key} in {text}")).to_string();
        let threshold_rise = line("summary threshold rise");
        assert!(threshold_rise.contains("count 2") && threshold_rise.contains("median 12.50%") && threshold_rise.contains("worst -15.00% (nokit__a A rise)"), "{threshold_rise}");
        let ramp_rise = line("summary ramp rise");
        assert!(ramp_rise.contains("count 2") && ramp_rise.contains("median 7.50%") && ramp_rise.contains("worst 10.00% (nokit__a A rise)"), "{ramp_rise}");
        let window_rise = line("summary window rise");
        assert!(window_rise.contains("median 25.00%") && window_rise.contains("worst 30.00% (nokit__a B rise)"), "{window_rise}");
        // the worst of each order
        let swapped = vec![rows[1].clone(), rows[0].clone(), rows[2].clone()];
        assert!(line_of(&report("tt", &swapped).unwrap(), "summary ramp rise").contains("worst 10.00% (nokit__a A rise)"));
        assert!(line_of(&report("tt", &swapped).unwrap(), "summary threshold rise").contains("worst -15.00% (nokit__a A rise)"));
        let fall = line("summary window fall");
        assert!(fall.contains("count 1") && fall.contains("worst 50.00%"), "{fall}");
        // a value that is not finite fails
        let bad = vec![edge("A", "rise", f64::NAN, 2.2, 2.4, 2.0), edge("A", "fall", 1.6, 1.9, 2.0, 2.0)];
        assert!(report("tt", &bad).is_err());
    }

    fn line_of(text: &str, key: &str) -> String {
        text.lines().find(|l| l.starts_with(key)).unwrap().to_string()
    }
}
