// ---------------------------------------------------------------------------
// report.rs  kit.md and kit.csv
// ---------------------------------------------------------------------------

use super::causes::{self, CauseRow};
use super::compare::{self, Basis, Entry, BIAS, BOUND};
use super::{CellReport, KitReport};
use crate::histogram::{self, Histogram, Sample};
use anyhow::Result;
use std::fmt::Write;

fn short(cell: &str) -> &str {
    cell.rsplit("__").next().unwrap_or(cell)
}

fn percent(value: f64) -> String {
    format!("{:+.2}%", value)
}

fn amount(value: f64, unit: &str) -> String {
    match unit {
        "%" => format!("{:.2}%", value),
        _ => format!("{:.2} {}", value, unit),
    }
}

fn signed(value: f64, unit: &str) -> String {
    match unit {
        "%" => format!("{:+.2}%", value),
        _ => format!("{:+.2} {}", value, unit),
    }
}

// The figures of a histogram as table cells: count, median, mean, worst and where
fn figures(h: &Histogram, unit: &str) -> String {
    format!("{} | {} | {} | {} | {}", h.count, amount(h.median, unit), signed(h.mean, unit), signed(h.worst.value, unit), h.worst.item)
}

struct Numbering {
    table: usize,
}

impl Numbering {
    fn next(&mut self, what: &str) -> String {
        self.table += 1;
        format!("Table {} {}\n\n", self.table, what)
    }
}

/// The report as Markdown
pub fn markdown(report: &KitReport) -> Result<String> {
    let mut out = String::new();
    let mut numbering = Numbering { table: 0 };
    let bound = 100.0 * BOUND;

    // Title and design
    let _ = writeln!(out, "# Written Liberty against the kit's Liberty at {}\n", report.corner);
    let _ = writeln!(out, "Written by `egwave kit` from {}.\n", report.run.label());
    let _ = writeln!(out, "## 1 Design\n");
    let _ = writeln!(
        out,
        "The written Liberty `{}` is compared with the kit's shipped Liberty `{}`, the file whose header the flow copies. \
         Every table of every kit arc is compared at the kit's own index points, where our table is read by bilinear interpolation and carried on linearly past its own index, as Liberty readers do. \
         The error of an entry is (ours - kit) / max(|kit|, 40 ps), the rule of the datasheets' histograms, because the kit holds entries near or below zero{}. \
         The plain-percent median |ours - kit| / |kit| is given beside it, because signoff's reference check quotes that figure. \
         The specification's bound for extracted netlists is {:.0}%. Disable tables are compared in ps only. \
         `kit.csv` beside this file holds every compared entry.\n",
        report.ours_path.display(),
        report.kit_path.display(),
        lowest_kit_entry(report),
        bound
    );

    // Cells
    let _ = writeln!(out, "## 2 Cells\n");
    out += &numbering.next(&format!(
        "gives each cell's figures over its delay and slew tables at the kit's index points, disable tables left out. \
         The plain medians are taken at the kit's index points and at ours within the kit's load index, where signoff's reference check reads the kit's table. \
         Signoff's figures come from `{}`, and they agree where every row of the cell matches one of our entries to the file's six digits and the medians agree to 0.005%.",
        report.reference_path.display()
    ));
    out += "| Cell | Entries | Median | Mean | Worst | Worst at | Plain median | Plain median, our grid | Signoff's plain median | Signoff's entries | Median within 10% |\n";
    out += "|---|---:|---:|---:|---:|---|---:|---:|---:|---|---|\n";
    for cell in &report.cells {
        let own_grid = compare::grid_median(&cell.grid).map(|m| amount(m, "%")).unwrap_or_else(|e| format!("{:#}", e));
        let (signoff, agreement) = match &cell.reference {
            None => ("not found".to_string(), "not compared, no file".to_string()),
            Some(Err(e)) => ("not read".to_string(), e.clone()),
            Some(Ok(a)) => (
                amount(a.signoff_median, "%"),
                format!("{} ({} of {} rows matched, {} entries here)", if a.agrees() { "agree" } else { "differ" }, a.matched, a.rows, a.entries),
            ),
        };
        let h = &cell.index.figures;
        let _ = writeln!(
            out,
            "| {} | {} | {} | {} | {} | {} | {} |",
            short(&cell.comparison.cell),
            figures(h, "%"),
            amount(cell.index.plain_median, "%"),
            own_grid,
            signoff,
            agreement,
            if h.median <= bound { "yes" } else { "no" }
        );
    }
    out.push('\n');

    // Tables
    let _ = writeln!(out, "## 3 Tables\n");
    out += &numbering.next(&format!("gives every compared table at the kit's index points, with the bound of {:.0}% beside the delay and slew tables. An entry is extrapolated where the kit's point lies outside our own index.", bound));
    table_rows(&mut out, report, Basis::Index)?;

    // Three-state outputs
    let three_state: Vec<&CellReport> = report.cells.iter().filter(|c| c.external.is_some()).collect();
    if !three_state.is_empty() {
        let _ = writeln!(out, "## 4 Three-state outputs at equal external load\n");
        let _ = writeln!(
            out,
            "A three-state output's index holds its own capacitance with the driver off beside the external load, and each library holds its own. \
             Here both Liberty files are read by this project's bilinear interpolation at the kit's external loads (its index points less its own capacitance), each at that load plus its own capacitance.\n"
        );
        out += &numbering.next("gives each library's own capacitance and each cell's figures on both bases.");
        out += "| Cell | Pin | Ours (fF) | Kit's (fF) | Median, index | Mean, index | Median, external | Mean, external | Plain median, external |\n|---|---|---:|---:|---:|---:|---:|---:|---:|\n";
        for cell in &three_state {
            let external = cell.external.as_ref().expect("filtered on external figures");
            for (pin, own) in &cell.comparison.own {
                let _ = writeln!(
                    out,
                    "| {} | {} | {:.3} | {:.3} | {} | {} | {} | {} | {} |",
                    short(&cell.comparison.cell),
                    pin,
                    own.ours * 1e15,
                    own.kit * 1e15,
                    amount(cell.index.figures.median, "%"),
                    signed(cell.index.figures.mean, "%"),
                    amount(external.figures.median, "%"),
                    signed(external.figures.mean, "%"),
                    amount(external.plain_median, "%")
                );
            }
        }
        out.push('\n');
        out += &numbering.next("gives every table of these outputs at the kit's external loads.");
        table_rows(&mut out, report, Basis::External)?;
    }

    // Input pins
    let _ = writeln!(out, "## 5 Input pin capacitance\n");
    out += &numbering.next("gives every input pin's rise and fall capacitance against the kit's. Ours is the written Liberty's, the charge from the pin's source from the start of the input ramp to the input's threshold crossing over the voltage moved, at the pin-capacitance conditions of `config/grid.toml`.");
    out += "| Cell | Pin | Edge | Ours (fF) | Kit's (fF) | Error |\n|---|---|---|---:|---:|---:|\n";
    let pin_error = |row: &crate::pincap::PinEdge| 100.0 * (row.threshold - row.kit) / row.kit;
    let pin_item = |row: &crate::pincap::PinEdge| format!("{} {} {}", short(&row.cell), row.pin, row.edge);
    for row in &report.pins {
        let _ = writeln!(out, "| {} | {} | {} | {:.4} | {:.4} | {} |", short(&row.cell), row.pin, row.edge, row.threshold * 1e15, row.kit * 1e15, percent(pin_error(row)));
    }
    out.push('\n');
    out += &numbering.next("sums up the pin errors of each edge.");
    out += "| Edge | Count | Median | Mean | Worst | Worst at |\n|---|---:|---:|---:|---:|---|\n";
    for edge in ["rise", "fall"] {
        let samples: Vec<Sample> = report.pins.iter().filter(|r| r.edge == edge).map(|r| Sample { value: pin_error(r), item: pin_item(r) }).collect();
        let h = histogram::bin(&histogram::edges(), &samples)?;
        let _ = writeln!(out, "| {} | {} |", edge, figures(&h, "%"));
    }
    out.push('\n');

    // Causes
    let _ = writeln!(out, "## 6 Measured causes\n");
    let _ = writeln!(
        out,
        "A cell's cause is measured when its median at the kit's index points passes {:.0}%, in either definition, or its mean passes {:.0}% either way. \
         The kit's own SPICE netlist of the cell is run through the flow's decks in place of the extracted netlist, at the four corners and the centre of the kit's delay tables of the arc whose delay tables miss most, each output edge in the slowest side state of our tables at the nearest grid entry. \
         The extracted netlist is run at the same points in the same decks, so the share (extracted - kit netlist) / (extracted - kit table) is the part of the gap that the layout parasitics make, the extraction's capacitors and its transistors' source and drain areas and perimeters, which the kit's netlist lacks. \
         These runs are in `build/runs/{}/kit/`.\n",
        bound,
        100.0 * BIAS,
        report.corner
    );
    let needed: Vec<&CellReport> = report.cells.iter().filter(|c| c.cause.is_some()).collect();
    if needed.is_empty() {
        let _ = writeln!(out, "No cell passes either limit.\n");
    } else {
        out += &numbering.next("sums up the measured causes over each cell's delays, as the sections below give them by load.");
        out += "| Cell | Arc | Delays | Extracted against kit table | Extracted against kit netlist | Kit netlist against kit table | Parasitics' share |\n|---|---|---:|---:|---:|---:|---:|\n";
        for cell in &needed {
            let name = short(&cell.comparison.cell);
            let cause = cell.cause.as_ref().expect("filtered on causes");
            match cause.rows.as_ref().map_err(String::clone).and_then(|rows| causes::breakdown("all", rows).map(|b| (rows[0].arc.clone(), b)).map_err(|e| format!("{:#}", e))) {
                Ok((arc, b)) => {
                    let share = b.share.as_ref().map(|s| format!("{:.0}%", 100.0 * s)).unwrap_or_else(|e| e.clone());
                    let _ = writeln!(out, "| {} | {} | {} | {} | {} | {} | {} |", name, arc, b.delays, signed(b.total, "%"), signed(b.parasitic, "%"), signed(b.rest, "%"), share);
                }
                Err(reason) => {
                    let _ = writeln!(out, "| {} | not measured | 0 | | | | {} |", name, reason);
                }
            }
        }
        out.push('\n');
    }
    for (k, cell) in needed.iter().enumerate() {
        let cause = cell.cause.as_ref().expect("filtered on causes");
        let name = short(&cell.comparison.cell);
        let _ = writeln!(out, "### 6.{} {}\n", k + 1, name);
        let _ = writeln!(
            out,
            "At the kit's index points the median of {} is {}, its plain median {} and its mean {}.",
            name,
            amount(cell.index.figures.median, "%"),
            amount(cell.index.plain_median, "%"),
            signed(cell.index.figures.mean, "%")
        );
        if let Some(external) = &cell.external {
            for (pin, own) in &cell.comparison.own {
                let _ = writeln!(
                    out,
                    "At those points our table is read at the same total capacitance, which holds our own {} capacitance of {:.3} fF where the kit's holds its {:.3} fF. \
                     Read at the kit's external loads instead, the median is {} and the mean {}, so the two libraries' own capacitance makes {:+.2} percentage points of the mean. \
                     The runs below are at the kit's external loads.",
                    pin,
                    own.ours * 1e15,
                    own.kit * 1e15,
                    amount(external.figures.median, "%"),
                    signed(external.figures.mean, "%"),
                    cell.index.figures.mean - external.figures.mean
                );
            }
        }
        match &cause.netlists {
            Ok(check) => {
                let _ = writeln!(out, "{}", check.finding());
            }
            Err(e) => {
                let _ = writeln!(out, "The kit's netlist could not be compared with the extracted one: {}.", e);
            }
        }
        out.push('\n');
        match &cause.rows {
            Err(reason) => {
                let _ = writeln!(out, "The cause of {} was not measured: {}.\n", name, reason);
            }
            Ok(rows) => cause_text(&mut out, &mut numbering, name, rows)?,
        }
    }

    // Not compared
    let _ = writeln!(out, "## 7 Not compared\n");
    let skipped: Vec<&compare::NotCompared> = report.cells.iter().flat_map(|c| c.comparison.not_compared.iter()).collect();
    if skipped.is_empty() {
        let _ = writeln!(out, "Every table of every kit arc of these cells was compared.");
    } else {
        out += &numbering.next("lists every table or arc of either library that has no counterpart in the other, or that is not a table in both.");
        out += "| Cell | Item | Reason |\n|---|---|---|\n";
        for item in skipped {
            let _ = writeln!(out, "| {} | {} | {} |", short(&item.cell), item.item, item.reason);
        }
    }
    Ok(out)
}

// The kit's lowest delay or slew entry among the compared ones, in words
fn lowest_kit_entry(report: &KitReport) -> String {
    let lowest = report.cells.iter().flat_map(|c| c.comparison.entries.iter()).filter(|e| e.basis == Basis::Index && !e.in_time()).min_by(|a, b| a.kit.total_cmp(&b.kit));
    match lowest {
        Some(e) if e.kit.abs() < histogram::RELATIVE_FLOOR => format!(
            " (the lowest of these cells is {} {} {} at {:.4} ns and {:.2} fF, {:.1} ps)",
            short(&e.cell),
            e.arc,
            e.table,
            e.slew * 1e9,
            e.load * 1e15,
            e.kit * 1e12
        ),
        _ => ", though none of these cells has a kit entry below 40 ps".to_string(),
    }
}

fn table_rows(out: &mut String, report: &KitReport, basis: Basis) -> Result<()> {
    *out += "| Cell | Arc | Table | Entries | Median | Mean | Worst | Worst at | Extrapolated | Bound |\n|---|---|---|---:|---:|---:|---:|---|---:|---|\n";
    let entries: Vec<Entry> = report.cells.iter().flat_map(|c| c.comparison.entries.iter().filter(|e| e.basis == basis).cloned()).collect();
    for t in compare::table_figures(&entries)? {
        let bound = if t.unit == "%" { format!("{:.0}%", 100.0 * BOUND) } else { "none in ps".to_string() };
        let _ = writeln!(out, "| {} | {} | {} | {} | {} | {} |", short(&t.cell), t.arc, t.table, figures(&t.figures, t.unit), t.extrapolated, bound);
    }
    out.push('\n');
    Ok(())
}

fn ps(value: &std::result::Result<f64, String>) -> String {
    match value {
        Ok(v) => format!("{:.2}", v * 1e12),
        Err(_) => "failed".to_string(),
    }
}

fn cause_text(out: &mut String, numbering: &mut Numbering, name: &str, rows: &[CauseRow]) -> Result<()> {
    let Some(first) = rows.first() else {
        let _ = writeln!(out, "No point of {} was run.\n", name);
        return Ok(());
    };
    let failed: Vec<String> = rows
        .iter()
        .flat_map(|r| [("extracted", &r.extracted), ("kit netlist", &r.kit_netlist)].into_iter().filter_map(move |(what, m)| m.as_ref().err().map(|e| format!("{} {} at {:.4} ns, {:.5} pF: {}", what, r.table, r.place.slew * 1e9, r.place.external * 1e12, e))))
        .collect();
    if failed.is_empty() {
        let groups = causes::by_load(rows)?;
        let all = groups.last().expect("by_load ends with all rows");
        let share = |b: &causes::Breakdown| b.share.as_ref().map(|s| format!("{:.0}%", 100.0 * s)).unwrap_or_else(|e| format!("no share ({})", e));
        let reading = match &all.share {
            Ok(s) if *s < 0.0 => " The parasitics move these delays toward the kit's table, so the whole gap lies in the other part.",
            Ok(s) if *s > 1.0 => " The parasitics make more than the whole gap, because the kit's netlist in our decks lies on the other side of the kit's table.",
            _ => "",
        };
        let _ = writeln!(
            out,
            "Arc {} was run at {} delays. On average the extracted netlist in our decks lies {} from the kit's table, and our table lies {} from those runs. \
             The extracted netlist lies {} from the kit's own netlist in the same decks, which is the part that the layout parasitics make, and the kit's netlist in our decks lies {} from the kit's table. \
             Summed over the delays, the parasitics make {} of the gap to the kit's table.{} What makes the part between the kit's netlist in our decks and the kit's table was not measured by these runs.\n",
            first.arc,
            all.delays,
            signed(all.total, "%"),
            signed(all.table, "%"),
            signed(all.parasitic, "%"),
            signed(all.rest, "%"),
            share(all),
            reading
        );
        *out += &numbering.next(&format!("sums up the runs of {} by the kit's load: the mean errors of the extracted netlist against the kit's table, against the kit's netlist in our decks, and of the kit's netlist against the kit's table, with the parasitics' summed share of the gap.", name));
        *out += "| Loads | Delays | Extracted against kit table | Extracted against kit netlist | Kit netlist against kit table | Parasitics' share |\n|---|---:|---:|---:|---:|---:|\n";
        for b in &groups {
            let _ = writeln!(out, "| {} | {} | {} | {} | {} | {} |", b.label, b.delays, signed(b.total, "%"), signed(b.parasitic, "%"), signed(b.rest, "%"), share(b));
        }
        out.push('\n');
    } else {
        let _ = writeln!(out, "The cause of {} was not measured, because {} runs failed: {}.\n", name, failed.len(), failed.join("; "));
    }
    *out += &numbering.next(&format!("gives the runs of {} at each place, in ps, with the parasitics' share of the gap to the kit's table where the gap is at least 1 ps.", name));
    *out += "| Entry | Slew (ns) | External load (fF) | Table | Side state | Extracted | Kit netlist | Kit table | Our table | Share |\n|---|---:|---:|---|---|---:|---:|---:|---:|---:|\n";
    for row in rows {
        let share = row.share().map(|s| format!("{:.0}%", 100.0 * s)).unwrap_or_else(|| "none".into());
        let _ = writeln!(
            out,
            "| ({}, {}) | {:.4} | {:.2} | {} | {} | {} | {} | {:.2} | {:.2} | {} |",
            row.place.entry.0,
            row.place.entry.1,
            row.place.slew * 1e9,
            row.place.external * 1e15,
            row.table,
            row.state,
            ps(&row.extracted),
            ps(&row.kit_netlist),
            row.kit_table * 1e12,
            row.our_table * 1e12,
            share
        );
    }
    out.push('\n');
    Ok(())
}

/// Cells whose cause could not be measured because a run or a step before it failed
pub fn failed_runs(report: &KitReport) -> Vec<String> {
    let mut out = Vec::new();
    for cell in &report.cells {
        let Some(cause) = &cell.cause else { continue };
        let usable = cause.netlists.as_ref().is_ok_and(|c| c.usable());
        let failed = match (&cause.netlists, &cause.rows) {
            (Err(_), _) => true,
            (Ok(_), Err(_)) => usable,
            (Ok(_), Ok(rows)) => rows.iter().any(|r| r.extracted.is_err() || r.kit_netlist.is_err()),
        };
        if failed {
            out.push(short(&cell.comparison.cell).to_string());
        }
    }
    out
}

/// Every compared entry, one a line
pub fn csv(report: &KitReport) -> String {
    let mut out = String::from("cell,arc,timing_type,table,basis,i,j,slew_ns,load_pf,external_pf,ours_ps,kit_ps,error,error_unit,extrapolated\n");
    for entry in report.cells.iter().flat_map(|c| c.comparison.entries.iter()) {
        out += &csv_line(entry);
    }
    out
}

pub fn csv_line(e: &Entry) -> String {
    format!(
        "{},{},{},{},{},{},{},{:.7},{:.7},{},{:.4},{:.4},{:.4},{},{}\n",
        e.cell,
        e.arc,
        e.timing_type,
        e.table,
        e.basis.name(),
        e.entry.0,
        e.entry.1,
        e.slew * 1e9,
        e.load * 1e12,
        e.external.map(|x| format!("{:.7}", x * 1e12)).unwrap_or_default(),
        e.ours * 1e12,
        e.kit * 1e12,
        e.shown(),
        if e.in_time() { "ps" } else { "percent" },
        e.extrapolated
    )
}
