// ---------------------------------------------------------------------------
// refined_index.rs  the characterised results lie on the committed, settled index
// ---------------------------------------------------------------------------

use egwave::config::Config;
use egwave::flow;
use egwave::index::CornerIndex;
use egwave::model::CellModel;
use std::path::PathBuf;

const CORNER: &str = "tt_025C_1v80";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Every characterised cell has a settled entry, and the results of CI's sample, which every run of the
/// test command characterises, were simulated on exactly that index
#[test]
fn results_lie_on_the_settled_committed_index() {
    let config = Config::load(&root()).unwrap();
    let committed = CornerIndex::read(&root(), CORNER).unwrap();
    let seed = config.grid.seed_slews().unwrap();
    let mut faults = Vec::new();
    for name in &config.cells.characterise {
        let Some(entry) = committed.cell(name) else {
            faults.push(format!("{name}: no entry in config/index/{CORNER}.toml; run `egwave refine`"));
            continue;
        };
        if !entry.settled {
            faults.push(format!("{name}: the index of run {} is not settled; characterise and refine again", entry.run));
        }
        if !config.cells.ci_sample.contains(name) {
            continue;
        }
        let path = root().join("build/results").join(CORNER).join(format!("{name}.json"));
        match CellModel::read(&path) {
            Ok(model) => {
                if let Err(e) = flow::on_committed_index(&model, Some(entry), &seed) {
                    faults.push(format!("{name}: {e:#}"));
                }
            }
            Err(e) => faults.push(format!("{name}: {e:#}; run `egwave characterise` first")),
        }
    }
    assert!(faults.is_empty(), "{}", faults.join("\n"));
}

/// The committed file reads back to the same text, so that it stands as `egwave refine` wrote it
#[test]
fn committed_index_is_as_written() {
    let path = CornerIndex::path(&root(), CORNER);
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()));
    let read = CornerIndex::parse(&text, CORNER).unwrap();
    assert_eq!(read.text().unwrap(), text, "{} was edited after `egwave refine` wrote it", path.display());
}
