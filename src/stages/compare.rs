// ============================================================================
// compare.rs : solver ledgers against ngspice, entry by entry
// ============================================================================

use crate::bench::CellSpec;
use crate::compare::{compare_cell, compare_delays, markdown, passing, worst, Speed};
use crate::dq::data_pins;
use crate::files::{read_csv_lines, read_text, write_text};
use crate::ledger::{check_cell, read_csv, read_seconds, Row};
use crate::session::{pending_text, Session};
use anyhow::{bail, Context as _, Result};
use std::path::Path;

// Both engines' ledgers and D-to-Q delays of every cell, compared figure by
// figure. A cell that misses is left out of the published list and must stand
// in signoff/pending by name; a published cell that misses fails the run.
pub fn run(session: &Session, cells: &[CellSpec], command: &str) -> Result<()> {
    let folder = session.ledger_folder();
    let mut entries = Vec::new();
    let mut speeds = Vec::new();
    for spec in cells {
        let read = |engine: &str| -> Result<Vec<Row>> {
            let rows = read_csv(&folder.join(format!("{}.{engine}.csv", spec.name)))?;
            check_cell(spec, &rows)?;
            Ok(rows)
        };
        entries.extend(compare_cell(spec.name, &read("ngspice")?, &read("solver")?)?);
        let (ngspice_dq, solver_dq) = (read_dq(&folder, spec, "ngspice")?, read_dq(&folder, spec, "solver")?);
        if !data_pins(spec.kind).is_empty() {
            entries.extend(compare_delays(spec.name, &ngspice_dq, &solver_dq)?);
        }
        // the benches that ngspice ran in this run (all of them when the
        // reference is made, the sample's otherwise) against the solver's
        // runs of the same transitions
        let seconds = |engine: &str| read_seconds(&folder.join(format!("{}.{engine}.seconds.csv", spec.name)));
        let (ngspice, solver) = (seconds("ngspice")?, seconds("solver")?);
        let benches = ngspice.len();
        let ngspice_seconds: f64 = ngspice.iter().map(|(_, s)| s).sum();
        let solver_seconds = ngspice
            .iter()
            .map(|(transition, _)| solver.iter().find(|(t, _)| t == transition).map(|(_, s)| *s).with_context(|| format!("{}: the solver has no bench time of {transition}", spec.name)))
            .sum::<Result<f64>>()?;
        println!("compare {}: ngspice {ngspice_seconds:.2} s, solver {solver_seconds:.2} s over {benches} benches, {:.1} times", spec.name, ngspice_seconds / solver_seconds);
        speeds.push(Speed { cell: spec.name.to_string(), benches, ngspice_seconds, solver_seconds });
    }
    let text = session.name_ngspice_source(&markdown(session.corner(), command, &entries, &speeds)?);
    let path = session.report_path("compare");
    write_text(&path, &text)?;

    // published cells
    let pending = pending_text()?;
    let mut published = String::new();
    let mut unlisted = Vec::new();
    for (cell, missed) in passing(&entries) {
        match missed {
            None => published.push_str(&format!("{cell}\n")),
            Some(worst) => {
                println!("compare: {cell} left out, worst {}", worst.describe());
                if !pending.lines().any(|line| line.starts_with("solver-ledger:") && line.contains(&cell)) {
                    unlisted.push(worst.describe());
                }
            }
        }
    }
    write_text(&folder.join("published.txt"), &published)?;
    if let Some(worst) = worst(entries.iter()) {
        println!("compare: {} figures, worst {:.3} of its limit, {}; {}", entries.len(), worst.ratio(), worst.describe(), path.display());
    }
    if !unlisted.is_empty() {
        bail!("solver ledgers miss and their cells stand in no solver-ledger row of signoff/pending:\n{}", unlisted.join("\n"));
    }
    Ok(())
}

pub fn read_dq(folder: &Path, spec: &CellSpec, engine: &str) -> Result<Vec<(String, f64)>> {
    let path = folder.join(format!("{}.{engine}.dq.csv", spec.name));
    let text = read_text(&path, "D-to-Q delays", "ledger")?;
    let mut found = Vec::new();
    for entry in read_csv_lines(&path, &text, "pin,data_edge,delay_ps,offset_ps,runs", 5)? {
        let delay = entry.fields[2].parse::<f64>().ok().filter(|d| d.is_finite() && *d > 0.0).ok_or_else(|| entry.garbled())?;
        if !matches!(entry.fields[1], "rise" | "fall") {
            return Err(entry.garbled());
        }
        found.push((format!("{}-to-Q, data {}", entry.fields[0], entry.fields[1]), delay));
    }
    let expected = 2 * data_pins(spec.kind).len();
    if found.len() != expected {
        bail!("{}: {} D-to-Q delays, {expected} expected", path.display(), found.len());
    }
    Ok(found)
}
