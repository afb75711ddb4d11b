// ============================================================================
// sweep.rs : device tables of the corner
// ============================================================================

use crate::session::Session;
use crate::sweep::run_sweep;
use anyhow::Result;
use std::time::Instant;

pub fn run(session: &Session, cells: &[String]) -> Result<()> {
    let geometries = session.swept_geometries(cells)?;
    let started = Instant::now();
    let written = run_sweep(&session.context, &session.runner("sweep")?, &geometries)?;
    for path in &written {
        println!("sweep {}: {}", session.corner(), path.display());
    }
    println!("sweep {}: {} geometries in one ngspice session, {:.1} s", session.corner(), written.len(), started.elapsed().as_secs_f64());
    Ok(())
}
