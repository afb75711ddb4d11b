// ============================================================================
// patterns.rs : activity classes against the ledger
// ============================================================================

use crate::bench::CellSpec;
use crate::ledger::{check_cell, read_csv};
use crate::patterns::{predict_again, read_csv as read_patterns, run_patterns, write_csv, PatternResult};
use crate::session::Session;
use crate::states::State;
use anyhow::{bail, Result};

pub fn run(session: &Session, spec: &CellSpec) -> Result<()> {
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

// The direct runs of `run` against the prediction from the solver's
// published ledger, written beside them; a miss fails
pub fn solver_sums(session: &Session, spec: &CellSpec) -> Result<Vec<PatternResult>> {
    let folder = session.ledger_folder();
    let setup = session.setup(spec)?;
    let direct = read_patterns(&folder.join(format!("{}.patterns.csv", spec.name)), spec.kind)?;
    let rows = read_csv(&folder.join(format!("{}.solver.csv", spec.name)))?;
    check_cell(spec, &rows)?;
    let solver = session.engine_runner(spec.name, "solver")?;
    let leak = |state: &State| session.leakage_of(&solver, spec, state);
    let again = predict_again(spec.kind, &direct, &rows, setup.window_ps, &leak)?;
    let path = folder.join(format!("{}.patterns.solver.csv", spec.name));
    write_csv(&path, &again)?;
    for result in &again {
        println!(
            "patterns {} test {} from the solver's ledger: predicted {:.4} fJ, simulated {:.4} fJ, difference {:+.4} of {:.4} allowed, {}",
            spec.name, result.test, result.predicted_fj, result.simulated_fj, result.difference(), result.allowed(), result.verdict()
        );
    }
    let misses: Vec<String> = again.iter().filter(|r| r.misses()).map(|r| format!("test {} by {:+.4} fJ of {:.4} allowed", r.test, r.difference(), r.allowed())).collect();
    if !misses.is_empty() {
        bail!("{}: the solver's ledger predicts patterns outside the limit: {}", spec.name, misses.join(", "));
    }
    Ok(again)
}
