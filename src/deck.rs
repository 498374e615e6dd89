// ---------------------------------------------------------------------------
// deck.rs  ngspice decks rendered from decks/*.sp
// ---------------------------------------------------------------------------

use anyhow::{Context, Result};
use serde::Serialize;
use std::path::Path;

#[derive(Clone, Debug, Serialize)]
pub struct Supply {
    pub pin: String,
    pub level: String,
}

/// One transient of a point, from the operating point to the end of its window, with every
/// parameter that it sets and the waveform file that it writes
#[derive(Clone, Debug, Serialize)]
pub struct Transient {
    pub params: Vec<(String, String)>,
    pub stop: String,
    pub file: String,
}

/// A point: one transient a window, in window order, sharing the step and the written vectors
#[derive(Clone, Debug, Serialize)]
pub struct DeckPoint {
    pub id: usize,
    pub step: String,
    pub vectors: Vec<String>,
    pub transients: Vec<Transient>,
}

#[derive(Clone, Debug, Serialize)]
pub struct ArcDeck {
    pub cell: String,
    pub corner: String,
    pub job: String,
    pub models: String,
    pub section: String,
    pub netlist: String,
    pub temp: f64,
    pub vdd: f64,
    pub t0: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub three_state: Vec<String>,
    pub supplies: Vec<Supply>,
    pub ports: Vec<String>,
    pub points: Vec<DeckPoint>,
    /// keep ngspice open after the points, for commands on its input
    pub session: bool,
}

#[derive(Clone, Debug, Serialize)]
pub struct PointCommands<'a> {
    pub point: &'a DeckPoint,
}

/// Engineering form that ngspice reads back exactly enough (12 significant digits)
pub fn number(value: f64) -> String {
    format!("{:.12e}", value)
}

/// Renders one template of the folder; the others of the folder can be included
pub fn render(template_dir: &Path, template: &str, context: &impl Serialize) -> Result<String> {
    let entries = std::fs::read_dir(template_dir).with_context(|| format!("cannot read deck templates in {}", template_dir.display()))?;
    let mut sources = Vec::new();
    for entry in entries {
        let path = entry?.path();
        if path.extension().and_then(|e| e.to_str()) == Some("sp") {
            let name = path.file_name().and_then(|n| n.to_str()).context("deck template name is not UTF-8")?.to_string();
            let source = std::fs::read_to_string(&path).with_context(|| format!("cannot read deck template {}", path.display()))?;
            sources.push((name, source));
        }
    }

    let mut env = minijinja::Environment::new();
    env.set_undefined_behavior(minijinja::UndefinedBehavior::Strict);
    for (name, source) in &sources {
        env.add_template(name, source)
            .with_context(|| format!("deck template {} does not parse", template_dir.join(name).display()))?;
    }
    let text = env
        .get_template(template)
        .with_context(|| format!("no deck template {} in {}", template, template_dir.display()))?
        .render(context)
        .with_context(|| format!("cannot render deck template {}", template_dir.join(template).display()))?;
    Ok(text + "\n")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn deck() -> ArcDeck {
        ArcDeck {
            cell: "sky130_fd_sc_hd__nand2_1".into(),
            corner: "tt_025C_1v80".into(),
            job: "grid_000".into(),
            models: "models.lib".into(),
            section: "tt".into(),
            netlist: "cell.spice".into(),
            temp: 25.0,
            vdd: 1.8,
            t0: number(2e-11),
            inputs: vec!["A".into(), "B".into()],
            outputs: vec!["Y".into()],
            three_state: Vec::new(),
            supplies: vec![Supply { pin: "VPWR".into(), level: "{vdd}".into() }],
            ports: vec!["A".into(), "B".into(), "VGND".into(), "VNB".into(), "VPB".into(), "VPWR".into(), "Y".into()],
            points: vec![DeckPoint {
                id: 7,
                step: number(3e-13),
                vectors: vec!["v(A)".into(), "v(Y)".into()],
                transients: vec![
                    Transient {
                        params: vec![("full".into(), number(1.6667e-11)), ("lo_A".into(), "0".into()), ("hi_A".into(), "1.8".into())],
                        stop: number(2e-9),
                        file: "point_0007_w0.txt".into(),
                    },
                    Transient {
                        params: vec![("full".into(), number(1.6667e-11)), ("lo_A".into(), "1.8".into()), ("hi_A".into(), "0".into())],
                        stop: number(2e-9),
                        file: "point_0007_w1.txt".into(),
                    },
                ],
            }],
            session: false,
        }
    }

    #[test]
    fn arc_deck_renders_title_sources_and_points() {
        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("decks");
        let text = render(&dir, "arc.sp", &deck()).unwrap();
        assert!(text.starts_with("* egwave arc deck sky130_fd_sc_hd__nand2_1"));
        assert!(text.contains("vpin_B B 0 pwl(0 {lo_B} {t0} {lo_B}"));
        assert!(text.contains("xdut A B VGND VNB VPB VPWR Y sky130_fd_sc_hd__nand2_1"));
        let tran = "reset\ntran 3.000000000000e-13 2.000000000000e-9 0 3.000000000000e-13";
        assert!(text.contains(&format!("alterparam lo_a=0\nalterparam hi_a=1.8\n{tran}\nwrdata point_0007_w0.txt v(A) v(Y)\ndestroy all\n")));
        assert!(text.contains(&format!("alterparam lo_a=1.8\nalterparam hi_a=0\n{tran}\nwrdata point_0007_w1.txt v(A) v(Y)\ndestroy all\n")));
        assert_eq!(text.matches("egwave point 7").count(), 1, "one marker a point, whatever its transients");
        assert!(text.find("point_0007_w0.txt").unwrap() < text.find("point_0007_w1.txt").unwrap());
        assert!(text.trim_end().ends_with(".end"));
        assert!(text.contains("echo \"egwave done\"\nquit\n.endc"));
    }

    #[test]
    fn session_deck_stays_open_and_point_commands_match_the_batch_deck() {
        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("decks");
        let batch = render(&dir, "arc.sp", &deck()).unwrap();
        let mut open = deck();
        open.session = true;
        let points = std::mem::take(&mut open.points);
        let session = render(&dir, "arc.sp", &open).unwrap();
        assert!(!session.contains("quit"));
        assert!(session.contains("echo \"egwave done\"\n.endc"));
        let commands = render(&dir, "point.sp", &PointCommands { point: &points[0] }).unwrap();
        assert!(commands.contains("echo \"egwave point 7\""));
        assert!(batch.contains(commands.trim_end()));
    }

    #[test]
    fn missing_template_value_fails() {
        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("decks");
        #[derive(Serialize)]
        struct Short {
            cell: String,
        }
        assert!(render(&dir, "arc.sp", &Short { cell: "x".into() }).is_err());
        assert!(render(&dir, "nokit.sp", &deck()).is_err());
    }
}
