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

#[derive(Clone, Debug, Serialize)]
pub struct DeckPoint {
    pub id: usize,
    pub params: Vec<(String, String)>,
    pub step: String,
    pub stop: String,
    pub file: String,
    pub vectors: Vec<String>,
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
    pub supplies: Vec<Supply>,
    pub ports: Vec<String>,
    pub points: Vec<DeckPoint>,
}

/// Engineering form that ngspice reads back exactly enough (12 significant digits)
pub fn number(value: f64) -> String {
    format!("{:.12e}", value)
}

pub fn render(template_dir: &Path, template: &str, context: &impl Serialize) -> Result<String> {
    let path = template_dir.join(template);
    let source = std::fs::read_to_string(&path).with_context(|| format!("cannot read deck template {}", path.display()))?;
    let mut env = minijinja::Environment::new();
    env.set_undefined_behavior(minijinja::UndefinedBehavior::Strict);
    env.add_template(template, &source)
        .with_context(|| format!("deck template {} does not parse", path.display()))?;
    let text = env
        .get_template(template)?
        .render(context)
        .with_context(|| format!("cannot render deck template {}", path.display()))?;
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
            supplies: vec![Supply { pin: "VPWR".into(), level: "{vdd}".into() }],
            ports: vec!["A".into(), "B".into(), "VGND".into(), "VNB".into(), "VPB".into(), "VPWR".into(), "Y".into()],
            points: vec![DeckPoint {
                id: 7,
                params: vec![("full".into(), number(1.6667e-11)), ("hi_A".into(), "1.8".into())],
                step: number(3e-13),
                stop: number(2e-9),
                file: "point_0007.txt".into(),
                vectors: vec!["v(A)".into(), "v(Y)".into()],
            }],
        }
    }

    #[test]
    fn arc_deck_renders_title_sources_and_points() {
        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("decks");
        let text = render(&dir, "arc.sp", &deck()).unwrap();
        assert!(text.starts_with("* egwave arc deck sky130_fd_sc_hd__nand2_1"));
        assert!(text.contains("vpin_B B 0 pwl(0 {lo_B} {t0} {lo_B}"));
        assert!(text.contains("xdut A B VGND VNB VPB VPWR Y sky130_fd_sc_hd__nand2_1"));
        assert!(text.contains("alterparam hi_A=1.8\nreset\ntran 3.000000000000e-13 2.000000000000e-9 0 3.000000000000e-13"));
        assert!(text.contains("wrdata point_0007.txt v(A) v(Y)"));
        assert!(text.trim_end().ends_with(".end"));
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
