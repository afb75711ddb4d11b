// ============================================================================
// flavours.rs : what a faster flavour costs, cell by cell
// ============================================================================

use crate::bench::CellSpec;
use crate::corners::Flavour;
use crate::ledger::{read_csv, Row};
use crate::session::{Session, LIBERTY_ENGINE};
use crate::states::Transition;
use crate::timing::CellTiming;
use anyhow::{bail, Result};
use std::fmt::Write as _;

// Figures of one cell in one library
#[derive(Clone, Debug, PartialEq)]
pub struct CellCost {
    pub base: String,
    pub columns: usize,
    pub e_total_fj: f64,
    pub delay_ps: f64,
    pub leakage_nw: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct LibraryCost {
    pub flavour: Flavour,
    pub corner: String,
    pub cells: Vec<CellCost>,
}

// Means over the output-moving study columns and over the states
pub fn cell_cost(spec: &CellSpec, rows: &[Row], timing: &CellTiming) -> Result<CellCost> {
    let mut moving: Vec<&Row> = Vec::new();
    for row in rows.iter().filter(|row| row.output_change) {
        let transition = Transition::parse(&row.transition, spec.kind).ok_or_else(|| anyhow::anyhow!("{}: ledger row {} is no transition of the cell", spec.name, row.transition))?;
        if transition.in_study(spec.kind) {
            moving.push(row);
        }
    }
    if moving.is_empty() {
        bail!("{}: no output-moving study column in its ledger", spec.name);
    }
    let delays: Vec<f64> = moving.iter().map(|row| row.t_event).collect::<Option<Vec<f64>>>().ok_or_else(|| anyhow::anyhow!("{}: an output-moving column has no event delay", spec.name))?;
    if timing.leakage.is_empty() {
        bail!("{}: its timing holds no state leakage", spec.name);
    }
    let mean = |values: &[f64]| values.iter().sum::<f64>() / values.len() as f64;
    let totals: Vec<f64> = moving.iter().map(|row| row.e_total).collect();
    let leakages: Vec<f64> = timing.leakage.iter().map(|state| state.power_pw * 1e-3).collect();
    Ok(CellCost { base: spec.base.to_string(), columns: moving.len(), e_total_fj: mean(&totals), delay_ps: mean(&delays), leakage_nw: mean(&leakages) })
}

// The published solver ledger and the written timing of every cell
pub fn library_cost(session: &Session, cells: &[CellSpec]) -> Result<LibraryCost> {
    let folder = session.ledger_folder();
    let mut found = Vec::new();
    for spec in cells {
        let rows = read_csv(&folder.join(format!("{}.solver.csv", spec.name)))?;
        let timing = CellTiming::read(&session.timing_path(spec, LIBERTY_ENGINE))?;
        found.push(cell_cost(spec, &rows, &timing)?);
    }
    Ok(LibraryCost { flavour: session.context.flavour, corner: session.corner().to_string(), cells: found })
}

// One table per figure, a column per flavour; a flavour not run is marked
pub fn report(corner: &str, libraries: &[LibraryCost], command: &str, commit: &str) -> Result<String> {
    let run: Vec<&LibraryCost> = Flavour::ALL.iter().filter_map(|flavour| libraries.iter().find(|library| library.flavour == *flavour && library.corner == corner)).collect();
    if run.is_empty() {
        bail!("no library at {corner} to compare");
    }
    let names: Vec<&str> = run.iter().map(|library| library.flavour.name()).collect();
    let mut out = String::new();
    writeln!(out, "# Flavours at {}", corner.to_uppercase())?;
    writeln!(out, "\nWritten by `{command}` at commit {commit} from the solver ledgers and timing of the flavours that this run wrote ({}). Generated; do not edit.", names.join(", "))?;
    let missing: Vec<&str> = Flavour::ALL.iter().filter(|flavour| !run.iter().any(|library| library.flavour == **flavour)).map(|flavour| flavour.name()).collect();
    if !missing.is_empty() {
        writeln!(out, "\nThe run did not write {}, so {} stand as a dash.", missing.join(" or "), if missing.len() == 1 { "its columns" } else { "their columns" })?;
    }

    let bases: Vec<&str> = run[0].cells.iter().map(|cell| cell.base.as_str()).collect();
    let tables: [(&str, &str, fn(&CellCost) -> f64); 3] = [
        ("1. Energy of an output move", "The mean e_total of the output-moving study columns of each cell, in fJ, with the column count.", |cell| cell.e_total_fj),
        ("2. Delay of an output move", "The mean delay from the event edge (CLK, or D of a transparent latch) to the output's 50% point over the same columns, in ps.", |cell| cell.delay_ps),
        ("3. Leakage", "The mean leakage power over the cell's stable states, in nW.", |cell| cell.leakage_nw),
    ];
    for (heading, sentence, figure) in tables {
        writeln!(out, "\n## {heading}\n\n{sentence}\n")?;
        let header: Vec<String> = Flavour::ALL.iter().map(|flavour| flavour.name().to_string()).collect();
        writeln!(out, "| Cell | Columns | {} |", header.join(" | "))?;
        writeln!(out, "|---|---:|{}", "---:|".repeat(header.len()))?;
        for base in &bases {
            let mut columns = None;
            let values: Vec<String> = Flavour::ALL
                .iter()
                .map(|flavour| match run.iter().find(|library| library.flavour == *flavour).and_then(|library| library.cells.iter().find(|cell| cell.base == *base)) {
                    Some(cell) => {
                        columns = Some(cell.columns);
                        format!("{:.3}", figure(cell))
                    }
                    None => "-".to_string(),
                })
                .collect();
            writeln!(out, "| {base} | {} | {} |", columns.map_or("-".to_string(), |n| n.to_string()), values.join(" | "))?;
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn library(flavour: Flavour, scale: f64) -> LibraryCost {
        let cell = |base: &str, e: f64| CellCost { base: base.into(), columns: 2, e_total_fj: e * scale, delay_ps: 60.0 / scale, leakage_nw: 0.5 * scale * scale };
        LibraryCost { flavour, corner: "tt".into(), cells: vec![cell("DFFHQNx1", 1.8), cell("DHLx1", 1.2)] }
    }

    fn row(transition: &str, moves: bool, e_total: f64, delay: Option<f64>) -> Row {
        Row { transition: transition.into(), output_change: moves, e_input: 0.0, e_clock: 0.0, e_internal: e_total, e_output: 0.0, e_total, e_deck: e_total, q_vdd: 0.0, q_vss: 0.0, i_peak: 0.0, t_event: delay, v_start: 0.0, v_end: 0.0, leak_nw: 0.0, leak_window: 0.0 }
    }

    fn timing(powers: &[f64]) -> CellTiming {
        let leakage = powers.iter().map(|&power_pw| crate::timing::Leakage { when: "!CLK".into(), power_pw }).collect();
        CellTiming { cell: "DFFHQNx1_ASAP7_75t_R".into(), slews: vec![], loads: vec![], arcs: vec![], caps: vec![], leakage, hidden: vec![] }
    }

    #[test]
    fn cell_cost_by_hand() {
        let spec = crate::bench::cell(Flavour::R, "DFFHQNx1").unwrap();
        // 001>100 and 010>111 move QN; 000>100 and 100>110 do not
        let rows = [row("001>100", true, 1.9, Some(60.0)), row("000>100", false, 0.7, None), row("010>111", true, 1.7, Some(62.0)), row("100>110", false, 0.2, None)];
        let cost = cell_cost(&spec, &rows, &timing(&[100.0, 300.0])).unwrap();
        assert_eq!((cost.columns, cost.base.as_str()), (2, "DFFHQNx1"));
        assert!((cost.e_total_fj - 1.8).abs() < 1e-12 && (cost.delay_ps - 61.0).abs() < 1e-12 && (cost.leakage_nw - 0.2).abs() < 1e-12, "{cost:?}");

        // no moving column, a moving column without its delay, no leakage
        assert!(cell_cost(&spec, &rows[1..2], &timing(&[100.0])).is_err());
        assert!(cell_cost(&spec, &[row("001>100", true, 1.9, None)], &timing(&[100.0])).is_err());
        assert!(cell_cost(&spec, &rows, &timing(&[])).is_err());
        assert!(cell_cost(&spec, &[row("001>1x0", true, 1.9, Some(60.0))], &timing(&[100.0])).unwrap_err().to_string().contains("no transition"));
    }

    #[test]
    fn columns_follow_the_flavours_and_mark_the_missing() {
        let text = report("tt", &[library(Flavour::L, 1.1), library(Flavour::R, 1.0)], "charge-ledger all", "abc1234").unwrap();
        assert!(text.contains("| DFFHQNx1 | 2 | 1.800 | 1.980 | - |"), "{text}");
        assert!(text.contains("| DHLx1 | 2 | 60.000 | 54.545 | - |"), "{text}");
        assert!(text.contains("| DHLx1 | 2 | 0.500 | 0.605 | - |"), "{text}");
        assert!(text.contains("did not write SL, so its columns stand as a dash"), "{text}");
        assert!(report("ff", &[library(Flavour::R, 1.0)], "c", "x").is_err());
    }
}
