// ============================================================================
// case.rs : stored results against hand-written decks
// ============================================================================

use crate::bench::CellSpec;
use crate::hand::{compare_case, run_case};
use crate::ledger::run_ledger;
use crate::session::Session;
use crate::states::State;
use anyhow::Result;
use std::path::Path;

// One ledger entry against the same bench written out in tests/cases/
pub fn ledger_entry(session: &Session, deck: &Path, spec: &CellSpec, transition: &str) -> Result<()> {
    let runner = session.runner("case")?;
    let setup = session.setup(spec)?;
    let ports = session.ports(spec)?;
    let bench = session.ledger_bench(spec, &setup, &ports);
    let leak = |state: &State| session.leakage_of(&runner, spec, state);
    let rows = run_ledger(&bench, &runner, setup.window_ps, Some(transition), &leak)?;
    let case = run_case(&session.context, &runner, deck, setup.load_ff, bench.clock_fins, setup.window_ps)?;
    compare_case(&rows[0], &case)
}

// Written CLK-to-output delays against a deck on an independently converted
// netlist; the written Liberty of the session when none is named
pub fn delays(session: &Session, deck: &Path, liberty: Option<&Path>, convert: &Path, spec: &CellSpec) -> Result<()> {
    let written = session.liberty_path();
    let liberty = liberty.unwrap_or(&written);
    let runner = session.runner("delay-case")?;
    crate::delay_case::run(&session.context, &runner, deck, liberty, convert, spec)
}
