// ---------------------------------------------------------------------------
// plot.rs  SVG line charts and histograms for datasheets
// ---------------------------------------------------------------------------

// Marks are counted from the SVG alone. A data mark is a <circle> (filled, or
// hollow with its colour on the stroke) or a <polygon> for a triangle, and no
// other circle or polygon carries a palette colour, so the legend shows a
// short line. Histogram bars are <rect> elements filled with colour(0), and
// no other rect has that fill.

use std::collections::BTreeMap;

use anyhow::{anyhow, bail, ensure, Result};
use plotters::coord::ranged1d::{AsRangedCoord, ValueFormatter};
use plotters::prelude::*;
use plotters::style::text_anchor::{HPos, Pos, VPos};

// ---- Layout ----------------------------------------------------------------

const SIZE: (u32, u32) = (720, 440);
const FOOTER: u32 = 22;
const MARGIN: u32 = 12;
const X_LABEL_AREA: u32 = 50;
const Y_LABEL_AREA: u32 = 68;
const MARK_RADIUS: u32 = 4;
const TRIANGLE_SIZE: u32 = 5;
const LINE_WIDTH: u32 = 2;
const ZERO_LINE: RGBColor = RGBColor(0x60, 0x60, 0x60);
const FONT: &str = "sans-serif";

// ---- Palette ---------------------------------------------------------------

const PALETTE: [(u8, u8, u8); 12] = [
    (0x1F, 0x77, 0xB4),
    (0xFF, 0x7F, 0x0E),
    (0x2C, 0xA0, 0x2C),
    (0xD6, 0x27, 0x28),
    (0x94, 0x67, 0xBD),
    (0x8C, 0x56, 0x4B),
    (0xE3, 0x77, 0xC2),
    (0xBC, 0xBD, 0x22),
    (0x17, 0xBE, 0xCF),
    (0x39, 0x3B, 0x79),
    (0x63, 0x79, 0x39),
    (0x84, 0x3C, 0x39),
];

fn rgb(k: usize) -> RGBColor {
    let (r, g, b) = PALETTE[k % PALETTE.len()];
    RGBColor(r, g, b)
}

/// The colour of series k as "#RRGGBB" (upper-case hex, as plotters writes
/// it). The palette holds 12 colours and wraps around after them, which
/// line_chart refuses.
pub fn colour(k: usize) -> String {
    let RGBColor(r, g, b) = rgb(k);
    format!("#{r:02X}{g:02X}{b:02X}")
}

// ---- Chart descriptions ----------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Mark {
    Filled,
    Hollow,
    Triangle,
}

#[derive(Clone, Debug)]
pub struct Series {
    pub name: String,
    pub points: Vec<(f64, f64)>,
    pub line: bool,
    pub mark: Mark,
}

#[derive(Clone, Debug)]
pub struct Note {
    pub x: f64,
    pub y: f64,
    pub text: String,
}

#[derive(Clone, Debug)]
pub struct Chart {
    pub title: String,
    pub run: String,
    pub x_label: String,
    pub y_label: String,
    pub x_log: bool,
    pub y_log: bool,
    pub zero_line: bool,
    pub notes: Vec<Note>,
    pub series: Vec<Series>,
}

#[derive(Clone, Debug)]
pub struct Bars {
    pub title: String,
    pub run: String,
    pub x_label: String,
    pub y_label: String,
    pub edges: Vec<f64>,
    pub counts: Vec<usize>,
    /// each bar's height is its count per this width of the x axis, so wide bins do not stand tall
    pub per: f64,
    pub summary: String,
    /// lines drawn under the summary, such as the rule that the errors follow
    pub notes: Vec<String>,
}

// ---- Axis ranges -----------------------------------------------------------

// Range of an axis from its values, with 5 % of the span on each side or a
// factor of 1.25 on a log axis. Plotters places log ticks only from the
// first power of ten upwards, so a log range that starts more than a factor
// of 2 below it is moved down to just under the power of ten below.
fn span(values: &[f64], log: bool, zero: bool) -> (f64, f64) {
    let mut low = values.iter().copied().fold(f64::INFINITY, f64::min);
    let mut high = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);

    if log {
        low /= 1.25;
        high *= 1.25;
        let decade = 10f64.powf(low.log10().ceil());
        if decade > 2.0 * low || decade > high {
            low = 0.99 * 10f64.powf(low.log10().floor());
        }
        return (low, high);
    }

    if zero {
        low = low.min(0.0);
        high = high.max(0.0);
    }
    if high - low <= f64::EPSILON * high.abs().max(low.abs()) {
        let widen = if low == 0.0 { 1.0 } else { 0.1 * low.abs() };
        low -= widen;
        high += widen;
    }
    let pad = 0.05 * (high - low);
    (low - pad, high + pad)
}

// Tick label with up to four significant figures. Linear ticks within
// `floor` of zero print as 0 because plotters can place them at -1e-17.
fn tick(value: f64, floor: f64) -> String {
    if value.abs() <= floor {
        return "0".to_string();
    }
    let text = format!("{value:.3e}");
    let Some((mantissa, exponent)) = text.split_once('e') else {
        return text;
    };
    let exponent: i32 = exponent.parse().unwrap_or(0);
    let mantissa = mantissa.trim_end_matches('0').trim_end_matches('.');
    if (-3..=4).contains(&exponent) {
        let digits = mantissa
            .split_once('.')
            .map_or(0, |(_, fraction)| fraction.len()) as i32;
        format!("{:.*}", (digits - exponent).max(0) as usize, value)
    } else {
        format!("{mantissa}e{exponent}")
    }
}

fn tick_floor(range: (f64, f64), log: bool) -> f64 {
    if log {
        0.0
    } else {
        1e-9 * (range.1 - range.0)
    }
}

// ---- Legend placement ------------------------------------------------------

// Corner of the plot with the fewest marks and line samples, so the legend
// covers as little data as possible
fn legend_corner(chart: &Chart, x: (f64, f64), y: (f64, f64)) -> SeriesLabelPosition {
    let unit = |value: f64, range: (f64, f64), log: bool| {
        if log {
            (value.ln() - range.0.ln()) / (range.1.ln() - range.0.ln())
        } else {
            (value - range.0) / (range.1 - range.0)
        }
    };

    let mut samples = Vec::new();
    for series in &chart.series {
        let points: Vec<(f64, f64)> = series
            .points
            .iter()
            .map(|&(px, py)| (unit(px, x, chart.x_log), unit(py, y, chart.y_log)))
            .collect();
        samples.extend(&points);
        if series.line {
            for pair in points.windows(2) {
                for step in 1..8 {
                    let t = f64::from(step) / 8.0;
                    samples.push((
                        pair[0].0 + t * (pair[1].0 - pair[0].0),
                        pair[0].1 + t * (pair[1].1 - pair[0].1),
                    ));
                }
            }
        }
    }

    let corners = [
        (SeriesLabelPosition::UpperRight, true, true),
        (SeriesLabelPosition::UpperLeft, false, true),
        (SeriesLabelPosition::LowerRight, true, false),
        (SeriesLabelPosition::LowerLeft, false, false),
    ];
    let inside = |&(u, v): &(f64, f64), right: bool, upper: bool| {
        let across = if right { u >= 0.6 } else { u <= 0.4 };
        let up = if upper { v >= 0.6 } else { v <= 0.4 };
        across && up
    };
    corners
        .into_iter()
        .min_by_key(|&(_, right, upper)| samples.iter().filter(|s| inside(s, right, upper)).count())
        .map(|(corner, _, _)| corner)
        .unwrap_or(SeriesLabelPosition::UpperRight)
}

// ---- Line chart ------------------------------------------------------------

fn check_chart(chart: &Chart) -> Result<()> {
    let title = &chart.title;
    ensure!(!chart.series.is_empty(), "chart \"{title}\" has no series");
    ensure!(
        chart.series.len() <= PALETTE.len(),
        "chart \"{title}\" has {} series, more than the {} colours",
        chart.series.len(),
        PALETTE.len()
    );
    ensure!(
        !(chart.zero_line && chart.y_log),
        "chart \"{title}\" asks for a zero line on a log y axis"
    );

    let check = |x: f64, y: f64, what: &str| -> Result<()> {
        ensure!(
            x.is_finite() && y.is_finite(),
            "chart \"{title}\": {what} has a non-finite point ({x}, {y})"
        );
        ensure!(
            !(chart.x_log && x <= 0.0),
            "chart \"{title}\": {what} has x = {x} on a log axis"
        );
        ensure!(
            !(chart.y_log && y <= 0.0),
            "chart \"{title}\": {what} has y = {y} on a log axis"
        );
        Ok(())
    };
    for series in &chart.series {
        let what = format!("series \"{}\"", series.name);
        ensure!(
            !series.points.is_empty(),
            "chart \"{title}\": {what} has no points"
        );
        for &(x, y) in &series.points {
            check(x, y, &what)?;
        }
    }
    for note in &chart.notes {
        check(note.x, note.y, &format!("note \"{}\"", note.text))?;
    }
    Ok(())
}

/// SVG text of a chart of points; fails (with the chart's title in the
/// message) on no series, a series with no points, a non-finite coordinate,
/// a value <= 0 on a log axis, or more series than colours
pub fn line_chart(chart: &Chart) -> Result<String> {
    check_chart(chart)?;

    let points = chart.series.iter().flat_map(|series| series.points.iter());
    let notes = chart.notes.iter().map(|note| (note.x, note.y));
    let (xs, ys): (Vec<f64>, Vec<f64>) = points.copied().chain(notes).unzip();
    let x = span(&xs, chart.x_log, false);
    let y = span(&ys, chart.y_log, chart.zero_line);

    let drawn = match (chart.x_log, chart.y_log) {
        (false, false) => draw_lines(chart, x.0..x.1, y.0..y.1, x, y),
        (true, false) => draw_lines(chart, (x.0..x.1).log_scale(), y.0..y.1, x, y),
        (false, true) => draw_lines(chart, x.0..x.1, (y.0..y.1).log_scale(), x, y),
        (true, true) => draw_lines(chart, (x.0..x.1).log_scale(), (y.0..y.1).log_scale(), x, y),
    };
    drawn.map_err(|error| anyhow!("chart \"{}\": drawing failed: {error}", chart.title))
}

fn draw_lines<X, Y>(
    chart: &Chart,
    x_spec: X,
    y_spec: Y,
    x: (f64, f64),
    y: (f64, f64),
) -> Result<String, DrawingAreaErrorKind<std::io::Error>>
where
    X: AsRangedCoord<Value = f64>,
    Y: AsRangedCoord<Value = f64>,
    X::CoordDescType: ValueFormatter<f64>,
    Y::CoordDescType: ValueFormatter<f64>,
{
    let mut svg = String::new();
    {
        let root = SVGBackend::with_string(&mut svg, SIZE).into_drawing_area();
        root.fill(&WHITE)?;
        let (upper, lower) = root.split_vertically(SIZE.1 - FOOTER);

        let mut context = ChartBuilder::on(&upper)
            .caption(&chart.title, (FONT, 22))
            .margin(MARGIN)
            .x_label_area_size(X_LABEL_AREA)
            .y_label_area_size(Y_LABEL_AREA)
            .build_cartesian_2d(x_spec, y_spec)?;

        // Axes and grid
        let x_floor = tick_floor(x, chart.x_log);
        let y_floor = tick_floor(y, chart.y_log);
        let x_format = move |value: &f64| tick(*value, x_floor);
        let y_format = move |value: &f64| tick(*value, y_floor);
        context
            .configure_mesh()
            .x_desc(chart.x_label.as_str())
            .y_desc(chart.y_label.as_str())
            .x_label_formatter(&x_format)
            .y_label_formatter(&y_format)
            .label_style((FONT, 15))
            .axis_desc_style((FONT, 16))
            .draw()?;

        if chart.zero_line {
            let line = PathElement::new(vec![(x.0, 0.0), (x.1, 0.0)], ZERO_LINE.stroke_width(1));
            context.draw_series(std::iter::once(line))?;
        }

        // Series, lines under their marks
        for (k, series) in chart.series.iter().enumerate() {
            let colour = rgb(k);
            if series.line && series.points.len() > 1 {
                let line = PathElement::new(series.points.clone(), colour.stroke_width(LINE_WIDTH));
                context.draw_series(std::iter::once(line))?;
            }

            let annotation = match series.mark {
                Mark::Filled => context.draw_series(
                    series
                        .points
                        .iter()
                        .map(|&p| Circle::new(p, MARK_RADIUS, colour.filled())),
                )?,
                Mark::Hollow => context.draw_series(
                    series
                        .points
                        .iter()
                        .map(|&p| Circle::new(p, MARK_RADIUS, colour.stroke_width(LINE_WIDTH))),
                )?,
                Mark::Triangle => context.draw_series(
                    series
                        .points
                        .iter()
                        .map(|&p| TriangleMarker::new(p, TRIANGLE_SIZE, colour.filled())),
                )?,
            };
            if !series.name.is_empty() {
                annotation
                    .label(series.name.as_str())
                    .legend(move |(px, py)| {
                        PathElement::new(
                            vec![(px, py), (px + 20, py)],
                            colour.stroke_width(LINE_WIDTH),
                        )
                    });
            }
        }

        // Notes
        let note_style = TextStyle::from((FONT, 15).into_font())
            .color(&BLACK)
            .pos(Pos::new(HPos::Left, VPos::Bottom));
        for note in &chart.notes {
            let text = Text::new(note.text.clone(), (note.x, note.y), note_style.clone());
            context.draw_series(std::iter::once(text))?;
        }

        // Legend
        if chart.series.iter().any(|series| !series.name.is_empty()) {
            context
                .configure_series_labels()
                .position(legend_corner(chart, x, y))
                .background_style(WHITE.mix(0.85))
                .border_style(BLACK)
                .label_font((FONT, 15))
                .draw()?;
        }

        draw_run(&lower, &chart.run)?;
        root.present()?;
    }
    Ok(svg)
}

fn draw_run<DB: DrawingBackend>(
    area: &DrawingArea<DB, plotters::coord::Shift>,
    run: &str,
) -> Result<(), DrawingAreaErrorKind<DB::ErrorType>> {
    let style = TextStyle::from((FONT, 14).into_font())
        .color(&BLACK)
        .pos(Pos::new(HPos::Left, VPos::Center));
    area.draw_text(run, &style, (MARGIN as i32, (FOOTER / 2) as i32))
}

// ---- Histogram -------------------------------------------------------------

/// SVG text of a histogram: one filled bar (a <rect> in colour(0)) for each
/// bin with a non-zero count, none for empty bins; fails on edges that do
/// not increase, a length mismatch, or a total count of zero
pub fn histogram_chart(bars: &Bars) -> Result<String> {
    let title = &bars.title;
    ensure!(
        !bars.counts.is_empty() && bars.edges.len() == bars.counts.len() + 1,
        "histogram \"{title}\" has {} edges for {} counts",
        bars.edges.len(),
        bars.counts.len()
    );
    ensure!(
        bars.edges.iter().all(|edge| edge.is_finite()),
        "histogram \"{title}\" has a non-finite edge"
    );
    if let Some(pair) = bars.edges.windows(2).find(|pair| pair[1] <= pair[0]) {
        bail!(
            "histogram \"{title}\": edge {} does not increase on {}",
            pair[1],
            pair[0]
        );
    }
    let total: usize = bars.counts.iter().sum();
    ensure!(total > 0, "histogram \"{title}\" holds no counts");
    ensure!(
        bars.per.is_finite() && bars.per > 0.0,
        "histogram \"{title}\" has a bar width of {}, not a positive number",
        bars.per
    );

    draw_bars(bars).map_err(|error| anyhow!("histogram \"{title}\": drawing failed: {error}"))
}

fn draw_bars(bars: &Bars) -> Result<String, DrawingAreaErrorKind<std::io::Error>> {
    let first = bars.edges[0];
    let last = bars.edges[bars.edges.len() - 1];
    let pad = 0.03 * (last - first);
    let x = (first - pad, last + pad);
    let height = |k: usize| bars.counts[k] as f64 * bars.per / (bars.edges[k + 1] - bars.edges[k]);
    let tallest = (0..bars.counts.len()).map(height).fold(0.0, f64::max);
    let top = (1.25 + 0.1 * bars.notes.len() as f64) * tallest;
    let fill = rgb(0);

    let mut svg = String::new();
    {
        let root = SVGBackend::with_string(&mut svg, SIZE).into_drawing_area();
        root.fill(&WHITE)?;
        let (upper, lower) = root.split_vertically(SIZE.1 - FOOTER);

        let mut context = ChartBuilder::on(&upper)
            .caption(&bars.title, (FONT, 22))
            .margin(MARGIN)
            .x_label_area_size(X_LABEL_AREA)
            .y_label_area_size(Y_LABEL_AREA)
            .build_cartesian_2d(x.0..x.1, 0.0..top)?;

        // Axes and grid
        let x_floor = tick_floor(x, false);
        let x_format = move |value: &f64| tick(*value, x_floor);
        context
            .configure_mesh()
            .x_desc(bars.x_label.as_str())
            .y_desc(bars.y_label.as_str())
            .x_label_formatter(&x_format)
            .label_style((FONT, 15))
            .axis_desc_style((FONT, 16))
            .draw()?;

        // Bars, one pixel apart
        let filled = bars
            .counts
            .iter()
            .enumerate()
            .filter(|(_, &count)| count > 0);
        context.draw_series(filled.map(|(k, _)| {
            let mut bar = Rectangle::new(
                [(bars.edges[k], 0.0), (bars.edges[k + 1], height(k))],
                fill.filled(),
            );
            bar.set_margin(0, 0, 1, 0);
            bar
        }))?;

        // Summary
        let style = TextStyle::from((FONT, 15).into_font())
            .color(&BLACK)
            .pos(Pos::new(HPos::Left, VPos::Top));
        context
            .plotting_area()
            .strip_coord_spec()
            .draw_text(&bars.summary, &style, (10, 8))?;
        let small = TextStyle::from((FONT, 13).into_font())
            .color(&BLACK)
            .pos(Pos::new(HPos::Left, VPos::Top));
        for (k, note) in bars.notes.iter().enumerate() {
            context
                .plotting_area()
                .strip_coord_spec()
                .draw_text(note, &small, (10, 28 + 16 * k as i32))?;
        }

        draw_run(&lower, &bars.run)?;
        root.present()?;
    }
    Ok(svg)
}

// ---- Generator note --------------------------------------------------------

/// The SVG with a comment after its opening tag
pub fn with_comment(svg: &str, comment: &str) -> String {
    let note = format!("\n<!-- {comment} -->");
    match svg.find('>') {
        Some(end) if svg.starts_with("<svg") => format!("{}{}{}", &svg[..=end], note, &svg[end + 1..]),
        _ => svg.to_string(),
    }
}

// ---- Mark counting ---------------------------------------------------------

/// Counts of data marks by colour in an SVG, read with a small scan of its
/// elements: circles by fill (or by stroke when the fill is none), polygons by
/// fill, rects by fill. Keys are the element and colour ("circle #1F77B4").
/// Fails when a tag is left open or the elements do not nest.
pub fn marks(svg: &str) -> Result<BTreeMap<String, usize>> {
    let mut counts = BTreeMap::new();
    let mut open: Vec<&str> = Vec::new();
    let mut rest = svg;

    while let Some(start) = rest.find('<') {
        rest = &rest[start..];

        // Comments, declarations and processing instructions
        let skip = [
            ("<!--", "-->"),
            ("<![CDATA[", "]]>"),
            ("<?", "?>"),
            ("<!", ">"),
        ]
        .into_iter()
        .find(|(opening, _)| rest.starts_with(opening));
        if let Some((opening, closing)) = skip {
            let end = rest
                .find(closing)
                .ok_or_else(|| anyhow!("SVG ends inside {opening}"))?;
            rest = &rest[end + closing.len()..];
            continue;
        }

        let end = tag_end(rest).ok_or_else(|| anyhow!("SVG ends inside a tag"))?;
        let tag = &rest[1..end];
        rest = &rest[end + 1..];

        if let Some(name) = tag.strip_prefix('/') {
            let name = name.trim();
            match open.pop() {
                Some(top) if top == name => {}
                Some(top) => bail!("SVG closes <{name}> inside <{top}>"),
                None => bail!("SVG closes <{name}> that was never opened"),
            }
            continue;
        }

        let closed = tag.ends_with('/');
        let body = tag.trim_end_matches('/');
        let name_end = body.find(|c: char| c.is_whitespace()).unwrap_or(body.len());
        let name = &body[..name_end];
        ensure!(!name.is_empty(), "SVG has a tag with no name");
        if !closed {
            open.push(name);
        }

        if matches!(name, "circle" | "polygon" | "rect") {
            let attributes = attributes(&body[name_end..])?;
            let fill = attributes.get("fill").copied().unwrap_or("#000000");
            let colour = if name == "circle" && fill == "none" {
                attributes.get("stroke").copied().unwrap_or("none")
            } else {
                fill
            };
            *counts.entry(format!("{name} {colour}")).or_insert(0) += 1;
        }
    }

    if let Some(top) = open.last() {
        bail!("SVG ends with <{top}> still open");
    }
    Ok(counts)
}

// Index of the '>' that ends the tag at the start of `text`, skipping quoted
// attribute values
fn tag_end(text: &str) -> Option<usize> {
    let mut quote = None;
    for (k, c) in text.char_indices().skip(1) {
        match (quote, c) {
            (None, '"' | '\'') => quote = Some(c),
            (Some(q), _) if c == q => quote = None,
            (None, '>') => return Some(k),
            (None, '<') => return None,
            _ => {}
        }
    }
    None
}

fn attributes(text: &str) -> Result<BTreeMap<&str, &str>> {
    let mut found = BTreeMap::new();
    let mut rest = text.trim_start();
    while !rest.is_empty() {
        let equals = rest
            .find('=')
            .ok_or_else(|| anyhow!("SVG attribute without a value near \"{rest}\""))?;
        let name = rest[..equals].trim();
        let value = rest[equals + 1..].trim_start();
        let quote = value
            .chars()
            .next()
            .filter(|c| matches!(c, '"' | '\''))
            .ok_or_else(|| anyhow!("SVG attribute {name} is not quoted"))?;
        let close = value[1..]
            .find(quote)
            .ok_or_else(|| anyhow!("SVG attribute {name} is not closed"))?;
        found.insert(name, &value[1..1 + close]);
        rest = value[close + 2..].trim_start();
    }
    Ok(found)
}

// ---- Tests -----------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn series(name: &str, count: usize, mark: Mark, line: bool) -> Series {
        let points = (0..count)
            .map(|k| (1.0 + k as f64, 0.5 + (k as f64).sqrt()))
            .collect();
        Series {
            name: name.to_string(),
            points,
            line,
            mark,
        }
    }

    fn chart(series: Vec<Series>) -> Chart {
        Chart {
            title: "delay of a2 rise".to_string(),
            run: "tt_025C_1v80, commit 5d0b015, run tt-20261221T2130Z".to_string(),
            x_label: "load (fF)".to_string(),
            y_label: "delay (ps)".to_string(),
            x_log: false,
            y_log: false,
            zero_line: false,
            notes: Vec::new(),
            series,
        }
    }

    fn bars(counts: Vec<usize>) -> Bars {
        let edges = (0..=counts.len()).map(|k| -5.0 + 2.5 * k as f64).collect();
        Bars {
            title: "error against reference".to_string(),
            run: "tt_025C_1v80, commit 5d0b015, run tt-20261221T2130Z".to_string(),
            x_label: "error (%)".to_string(),
            y_label: "count per 2.5 %".to_string(),
            edges,
            counts,
            per: 2.5,
            summary: "count 6, median 1.25 %, worst -4.00 %".to_string(),
            notes: Vec::new(),
        }
    }

    // Heights of the filled bars, in pixels, in their order
    fn bar_heights(svg: &str) -> Vec<f64> {
        let document = roxmltree::Document::parse(svg).unwrap();
        let fill = colour(0);
        document
            .descendants()
            .filter(|node| node.has_tag_name("rect") && node.attribute("fill") == Some(fill.as_str()))
            .map(|node| node.attribute("height").unwrap().parse().unwrap())
            .collect()
    }

    #[test]
    fn a_bin_twice_as_wide_stands_half_as_tall() {
        let mut wide = bars(vec![4, 4]);
        wide.edges = vec![-5.0, -2.5, 2.5];
        let heights = bar_heights(&histogram_chart(&wide).unwrap());
        assert_eq!(heights.len(), 2);
        assert!((heights[0] - 2.0 * heights[1]).abs() <= 1.0, "{heights:?}");
        wide.per = 0.0;
        assert!(histogram_chart(&wide).unwrap_err().to_string().contains("bar width"));
    }

    fn palette_marks(svg: &str) -> BTreeMap<String, usize> {
        let palette: Vec<String> = (0..PALETTE.len()).map(colour).collect();
        marks(svg)
            .unwrap()
            .into_iter()
            .filter(|(key, _)| palette.iter().any(|c| key.ends_with(c.as_str())))
            .collect()
    }

    fn texts(svg: &str) -> Vec<String> {
        let document = roxmltree::Document::parse(svg).unwrap();
        document
            .descendants()
            .filter(|node| node.has_tag_name("text"))
            .map(|node| node.text().unwrap_or("").trim().to_string())
            .collect()
    }

    fn failure(chart: &Chart) -> String {
        line_chart(chart).unwrap_err().to_string()
    }

    // Palette

    #[test]
    fn palette_is_distinct_and_coloured() {
        let colours: Vec<String> = (0..PALETTE.len()).map(colour).collect();
        for (k, c) in colours.iter().enumerate() {
            assert_eq!(c.len(), 7);
            assert!(c.starts_with('#'));
            assert_eq!(c.to_uppercase(), *c);
            assert!(!colours[..k].contains(c));
            let (r, g, b) = PALETTE[k];
            assert!(r.max(g).max(b) - r.min(g).min(b) > 0x20, "{c} is grey");
        }
    }

    // Line charts

    #[test]
    fn plot_marks_match_series() {
        let chart = chart(vec![
            series("a rise", 3, Mark::Filled, true),
            series("a fall", 5, Mark::Hollow, true),
            series("b rise", 1, Mark::Triangle, false),
        ]);
        let svg = line_chart(&chart).unwrap();
        roxmltree::Document::parse(&svg).unwrap();

        let expected: BTreeMap<String, usize> = [
            (format!("circle {}", colour(0)), 3),
            (format!("circle {}", colour(1)), 5),
            (format!("polygon {}", colour(2)), 1),
        ]
        .into_iter()
        .collect();
        assert_eq!(palette_marks(&svg), expected);

        // Hollow marks carry their colour on the stroke
        let document = roxmltree::Document::parse(&svg).unwrap();
        let hollow = document
            .descendants()
            .filter(|node| node.has_tag_name("circle"))
            .filter(|node| node.attribute("fill") == Some("none"))
            .filter(|node| node.attribute("stroke") == Some(colour(1).as_str()))
            .count();
        assert_eq!(hollow, 5);
    }

    #[test]
    fn plot_log_axes() {
        let mut chart = chart(vec![
            series("a rise", 4, Mark::Filled, true),
            Series {
                name: "wide".to_string(),
                points: vec![(0.002, 3e-3), (40.0, 7e4)],
                line: true,
                mark: Mark::Hollow,
            },
        ]);
        chart.x_log = true;
        chart.y_log = true;
        let svg = line_chart(&chart).unwrap();
        roxmltree::Document::parse(&svg).unwrap();
        assert_eq!(palette_marks(&svg)[&format!("circle {}", colour(0))], 4);
        assert_eq!(palette_marks(&svg)[&format!("circle {}", colour(1))], 2);

        // Ranges reach down to a power of ten
        let (low, high) = span(&[16.0, 580.0], true, false);
        assert!(low < 10.0 && high > 580.0);
        let (low, high) = span(&[90.0, 580.0], true, false);
        assert!(low < 90.0 && low > 50.0 && high > 580.0);
        let (low, high) = span(&[3.0], true, false);
        assert!(low < 1.0 && high > 3.0);

        // Single point on log axes
        chart.series = vec![series("one", 1, Mark::Triangle, true)];
        line_chart(&chart).unwrap();
    }

    #[test]
    fn plot_failures_name_the_title() {
        let title = "delay of a2 rise";

        let mut zero = chart(vec![series("a rise", 3, Mark::Filled, true)]);
        zero.series[0].points[1].0 = 0.0;
        zero.x_log = true;
        assert!(failure(&zero).contains(title), "{}", failure(&zero));
        zero.x_log = false;
        zero.y_log = true;
        zero.series[0].points[1] = (2.0, 0.0);
        assert!(failure(&zero).contains(title));

        let mut nan = chart(vec![series("a rise", 3, Mark::Filled, true)]);
        nan.series[0].points[2].1 = f64::NAN;
        assert!(failure(&nan).contains(title));

        let empty = chart(vec![
            series("a rise", 3, Mark::Filled, true),
            series("none", 0, Mark::Hollow, true),
        ]);
        assert!(failure(&empty).contains(title));

        let bare = chart(Vec::new());
        assert!(failure(&bare).contains(title));

        let crowded = chart(
            (0..=PALETTE.len())
                .map(|k| series(&k.to_string(), 2, Mark::Filled, false))
                .collect(),
        );
        assert!(failure(&crowded).contains(title));
    }

    #[test]
    fn plot_zero_line() {
        let mut chart = chart(vec![series("a rise", 4, Mark::Filled, true)]);
        chart.zero_line = true;
        let ys: Vec<f64> = chart.series[0].points.iter().map(|p| p.1).collect();
        assert!(ys.iter().all(|&y| y > 0.0));
        let (low, high) = span(&ys, false, true);
        assert!(low < 0.0 && high > 0.0);

        let svg = line_chart(&chart).unwrap();
        roxmltree::Document::parse(&svg).unwrap();
        assert!(svg.contains(&format!("stroke=\"{}\"", "#606060")));
        assert!(texts(&svg).iter().any(|text| text == "0"));
    }

    #[test]
    fn plot_notes_are_escaped() {
        let mut chart = chart(vec![series("a rise", 3, Mark::Filled, true)]);
        chart.notes.push(Note {
            x: 2.0,
            y: 1.2,
            text: "swing 1.843 V <rail> & more".to_string(),
        });
        let svg = line_chart(&chart).unwrap();
        assert!(svg.contains("swing 1.843 V &lt;rail&gt; &amp; more"));
        assert!(texts(&svg)
            .iter()
            .any(|text| text == "swing 1.843 V <rail> & more"));
    }

    #[test]
    fn plot_run_line() {
        let chart = chart(vec![series("a rise", 3, Mark::Filled, true)]);
        let svg = line_chart(&chart).unwrap();
        assert!(texts(&svg).contains(&chart.run));
        assert!(texts(&svg).contains(&chart.title));
    }

    #[test]
    fn plot_single_point_linear() {
        let chart = chart(vec![Series {
            name: String::new(),
            points: vec![(3.0, 0.0)],
            line: true,
            mark: Mark::Filled,
        }]);
        let svg = line_chart(&chart).unwrap();
        assert_eq!(palette_marks(&svg)[&format!("circle {}", colour(0))], 1);
    }

    #[test]
    fn plot_ticks() {
        assert_eq!(tick(0.30000000000000004, 0.0), "0.3");
        assert_eq!(tick(1250.0, 0.0), "1250");
        assert_eq!(tick(0.00125, 0.0), "0.00125");
        assert_eq!(tick(2e-12, 0.0), "2e-12");
        assert_eq!(tick(-1e-17, 1e-9), "0");
    }

    // Histograms

    #[test]
    fn plot_histogram_bars() {
        let svg = histogram_chart(&bars(vec![0, 3, 0, 1, 2])).unwrap();
        roxmltree::Document::parse(&svg).unwrap();
        let expected: BTreeMap<String, usize> =
            [(format!("rect {}", colour(0)), 3)].into_iter().collect();
        assert_eq!(palette_marks(&svg), expected);
        assert!(svg.contains("count 6, median 1.25 %, worst -4.00 %"));
    }

    #[test]
    fn plot_histogram_failures() {
        let title = "error against reference";

        let none = histogram_chart(&bars(vec![0, 0, 0]))
            .unwrap_err()
            .to_string();
        assert!(none.contains(title));

        let mut mismatch = bars(vec![1, 2, 3]);
        mismatch.edges.pop();
        assert!(histogram_chart(&mismatch)
            .unwrap_err()
            .to_string()
            .contains(title));

        let mut decreasing = bars(vec![1, 2, 3]);
        decreasing.edges.swap(1, 2);
        assert!(histogram_chart(&decreasing)
            .unwrap_err()
            .to_string()
            .contains(title));
    }

    // Mark counting

    #[test]
    fn plot_marks_truncated() {
        let chart = chart(vec![series("a rise", 3, Mark::Filled, true)]);
        let svg = line_chart(&chart).unwrap();
        let start = svg.find("<circle").unwrap();
        assert!(marks(&svg[..start + 12]).is_err());
        assert!(marks(&svg[..svg.len() - 3]).is_err());
        assert!(marks(&svg).is_ok());
    }

    #[test]
    fn plot_marks_scan() {
        let svg = r##"<?xml version="1.0"?><!-- <circle fill="#1F77B4"/> -->
<svg xmlns="http://www.w3.org/2000/svg"><circle cx="1" fill="none" stroke="#FF7F0E"/>
<circle fill='#1F77B4' /><rect fill="#1F77B4"></rect><polygon points="1,2 3,4" fill="#2CA02C"/>
<text x="1">a &lt; b</text></svg>"##;
        let counts = marks(svg).unwrap();
        assert_eq!(counts["circle #FF7F0E"], 1);
        assert_eq!(counts["circle #1F77B4"], 1);
        assert_eq!(counts["rect #1F77B4"], 1);
        assert_eq!(counts["polygon #2CA02C"], 1);
        assert_eq!(counts.len(), 4);
        assert!(marks("<svg><circle fill=\"#1F77B4></svg>").is_err());
    }
}
