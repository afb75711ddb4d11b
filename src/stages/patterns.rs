// ============================================================================
// patterns.rs : the study's activity classes against the ledger
// ============================================================================

use crate::bench::CellSpec;
use crate::ledger::{check_cell, read_csv};
use crate::patterns::{run_patterns, write_csv};
use crate::session::{pending_text, Session};
use crate::states::{Kind, State};
use anyhow::{bail, Result};

// The study's activity classes hold the output still under a clock-only
// pattern, which an enabled clock gate does not, so the clock gate has none
pub fn has_patterns(spec: &CellSpec) -> bool {
    spec.kind != Kind::ClockGate
}

// A cell without a pattern set must stand in signoff/pending
pub fn require_listed(spec: &CellSpec) -> Result<()> {
    if !pending_text()?.lines().any(|line| line.starts_with(&format!("patterns:{} ", spec.name))) {
        bail!("{}: no pattern set, and no patterns:{} row in signoff/pending", spec.name, spec.name);
    }
    Ok(())
}

pub fn run(session: &Session, spec: &CellSpec) -> Result<()> {
    if !has_patterns(spec) {
        bail!("{}: the study's activity classes are not defined for a clock gate; signoff/pending lists it", spec.name);
    }
    let runner = session.runner(spec.name)?;
    let setup = session.setup(spec)?;
    let ports = session.ports(spec)?;
    let bench = session.ledger_bench(spec, &setup, &ports);
    let folder = session.ledger_folder();
    let rows = read_csv(&folder.join(format!("{}.ngspice.csv", spec.name)))?;
    check_cell(spec, &rows)?;
    session.solve_leakage(&runner, spec)?;
    let leak = |state: &State| session.leakage_of(&runner, spec, state);
    let outcomes = run_patterns(&bench, &runner, &rows, setup.window_ps, &leak)?;
    for outcome in &outcomes {
        let result = &outcome.result;
        println!(
            "patterns {} test {}: predicted {:.4} fJ, simulated {:.4} fJ, difference {:+.4} of {:.4} allowed, {} ({:.2} ns in {:.1} s)",
            spec.name, result.test, result.predicted_fj, result.simulated_fj, result.difference(), result.allowed(),
            result.verdict(), outcome.stop_ps / 1000.0, outcome.seconds
        );
    }
    let results: Vec<_> = outcomes.into_iter().map(|outcome| outcome.result).collect();
    let path = folder.join(format!("{}.patterns.csv", spec.name));
    write_csv(&path, &results)?;
    println!("patterns {}: {} patterns in {}", spec.name, results.len(), path.display());
    Ok(())
}
