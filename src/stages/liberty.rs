// ============================================================================
// liberty.rs : Liberty of a corner and flavour from stored tables
// ============================================================================

use crate::bench::CellSpec;
use crate::constraint::read_cell;
use crate::liberty::header::read_header;
use crate::liberty::write::library;
use crate::session::{listed_constraint_misses, Session};
use crate::timing::CellTiming;
use anyhow::{Context as _, Result};

pub fn run(session: &Session, cells: &[CellSpec], engine: &str) -> Result<()> {
    let context = &session.context;
    let header = read_header(&context.seq_library())?;
    let mut timings = Vec::new();
    for spec in cells {
        let constraints = read_cell(&session.timing_folder(), spec, engine, &listed_constraint_misses(spec)?)?;
        timings.push((*spec, CellTiming::read(&session.timing_path(spec, engine))?, constraints));
    }
    let name = session.library_name();
    let text = library(&name, &header, &context.corner, &timings, &context.kit.lef(session.flavour()))?;
    let path = session.liberty_path();
    std::fs::create_dir_all(path.parent().unwrap())?;
    std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
    println!("liberty {} {}: {} cells in {}", session.corner(), session.flavour(), cells.len(), path.display());
    Ok(())
}
