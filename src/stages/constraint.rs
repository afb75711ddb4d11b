// ============================================================================
// constraint.rs : setup and hold tables of a cell
// ============================================================================

use crate::bench::{toggle_pin, CellSpec};
use crate::constraint::{condition_path, constrained_pins, pin_path, run_constraints};
use crate::session::{listed_constraint_misses, Session};
use anyhow::{bail, Result};
use std::time::Instant;

// Load: the ledger's, four INVx1 input capacitances from the set-up file
pub fn run(session: &Session, spec: &CellSpec, engine: &str) -> Result<()> {
    let context = &session.context;
    let runner = session.engine_runner(spec.name, engine)?;
    let setup = session.setup(spec)?;
    let ports = session.ports(spec)?;
    let listed = listed_constraint_misses(spec)?;
    for pin in constrained_pins(spec.kind) {
        let name = toggle_pin(pin, spec);
        let path = pin_path(&session.timing_folder(), spec, engine, pin);
        let started = Instant::now();
        let is_listed = listed.iter().any(|p| p == name);
        let pin_constraints = match run_constraints(context, &runner, spec, &ports, setup.load_ff, pin) {
            Ok(found) => found,
            Err(error) if is_listed => {
                println!("constraint {} pin {name}: left out of the Liberty, listed in signoff/pending: {error:#}", spec.name);
                if path.exists() {
                    std::fs::remove_file(&path)?;
                }
                continue;
            }
            Err(error) => return Err(error),
        };

        let (found, core_seconds) = (&pin_constraints.merged, pin_constraints.seconds);

        // each condition's own tables seed the searches of the timing sample
        if pin_constraints.conditions.len() > 1 {
            for (number, condition) in pin_constraints.conditions.iter().enumerate() {
                condition.write_condition(&condition_path(&session.timing_folder(), spec, engine, pin, number))?;
            }
        }
        let misses = pin_constraints.probes.iter().filter(|p| !p.passes()).count();
        println!(
            "constraint {} pin {name}: index {:?} ps; {} entries of finer indexes held to the coarser tables, {misses} past 3% or 1 ps",
            spec.name,
            found.index_ps,
            pin_constraints.probes.len()
        );

        // a table with an entry that no search closed is left out
        let open = found.open_entries();
        match (open.is_empty(), is_listed) {
            (true, true) => bail!("{} pin {name}: setup and hold now converge; remove its constraint row from signoff/pending", spec.name),
            (false, false) => bail!(
                "{} pin {name}: entries not converged within their run budget, and no constraint:{}/{name} row in signoff/pending:\n{}",
                spec.name,
                spec.name,
                open.join("\n")
            ),
            _ => {}
        }
        for entry in &open {
            println!("constraint {}: open, its table left out of the Liberty: {entry}", spec.name);
        }
        let constraints = found.settled();
        if constraints.tables.is_empty() {
            if path.exists() {
                std::fs::remove_file(&path)?;
            }
            continue;
        }
        constraints.write(&path)?;
        let runs: Vec<usize> = constraints.tables.iter().flat_map(|t| t.runs.iter().copied()).collect();
        println!(
            "constraint {} pin {}: {} runs, {:.2} mean and {} most per written entry (reference included), {:.0} s wall, {:.0} core-s, in {}",
            spec.name,
            constraints.pin,
            constraints.total_runs,
            runs.iter().sum::<usize>() as f64 / runs.len() as f64,
            runs.iter().max().copied().unwrap_or(0),
            started.elapsed().as_secs_f64(),
            core_seconds,
            path.display()
        );
    }
    Ok(())
}
