// ============================================================================
// converge.rs : ngspice reference again at tighter tolerances
// ============================================================================

use crate::bench::{CellSpec, TIGHT};
use crate::converge::{check, movements, proof_transitions, worst, write_csv};
use crate::ledger::{check_cell, read_csv, run_rows};
use crate::session::Session;
use crate::states::State;
use anyhow::{Context as _, Result};

pub fn run(session: &Session, spec: &CellSpec) -> Result<()> {
    let runner = session.runner(spec.name)?;
    let setup = session.setup(spec)?;
    let ports = session.ports(spec)?;
    let mut bench = session.ledger_bench(spec, &setup, &ports);
    bench.tolerances = TIGHT;
    let leak = |state: &State| session.leakage_of(&runner, spec, state);
    let folder = session.ledger_folder();
    let stored = read_csv(&folder.join(format!("{}.ngspice.csv", spec.name)))?;
    check_cell(spec, &stored)?;
    let tight = run_rows(&bench, &runner, setup.window_ps, &proof_transitions(spec.kind), "converge", &leak)?;
    let mut found = Vec::new();
    for row in &tight {
        let reference = stored.iter().find(|r| r.transition == row.transition).with_context(|| format!("{}: ledger has no row {}", spec.name, row.transition))?;
        found.extend(movements(reference, row)?);
    }
    write_csv(&folder.join(format!("{}.converge.csv", spec.name)), &found)?;
    if let Some(worst) = worst(&found) {
        println!(
            "converge {}: {} rows at {:e} reltol, {:e} A abstol and a {} ps step; largest move {} {} by {:.4} of {:.4} allowed",
            spec.name, tight.len(), TIGHT.reltol, TIGHT.abstol, TIGHT.max_step_ps, worst.transition, worst.figure, worst.moved(), worst.allowed
        );
    }
    check(spec.name, &found)
}
