// ============================================================================
// compare.rs : solver ledger entry by entry against ngspice
// ============================================================================

use crate::ledger::Row;
use anyhow::{anyhow, bail, Result};
use std::fmt::Write as _;

// Limits of architecture section 7: relative share, floor
pub const ENERGY: (f64, f64) = (0.05, 0.1);
pub const CHARGE: (f64, f64) = (0.05, 0.15);
pub const PEAK: (f64, f64) = (0.05, 2.0);
pub const DELAY: (f64, f64) = (0.05, 2.0);
pub const LEAKAGE: (f64, f64) = (0.05, 0.0);

pub const FIGURES: [(&str, &str); 10] = [
    ("e_input", "fJ"),
    ("e_clock", "fJ"),
    ("e_internal", "fJ"),
    ("e_output", "fJ"),
    ("e_total", "fJ"),
    ("q_vdd", "fC"),
    ("q_vss", "fC"),
    ("i_peak", "uA"),
    ("t_event", "ps"),
    ("leakage", "nW"),
];

fn limit(figure: &str) -> (f64, f64) {
    match figure {
        "q_vdd" | "q_vss" => CHARGE,
        "i_peak" => PEAK,
        "t_event" | "t_dq" => DELAY,
        "leakage" => LEAKAGE,
        _ => ENERGY,
    }
}

#[derive(Clone, Debug)]
pub struct Entry {
    pub cell: String,
    pub transition: String,
    pub figure: &'static str,
    pub ngspice: f64,
    pub solver: f64,
}

impl Entry {
    pub fn error(&self) -> f64 {
        (self.solver - self.ngspice).abs()
    }

    pub fn allowed(&self) -> f64 {
        let (share, floor) = limit(self.figure);
        (share * self.ngspice.abs()).max(floor)
    }

    pub fn ratio(&self) -> f64 {
        self.error() / self.allowed()
    }

    pub fn misses(&self) -> bool {
        !(self.ratio() <= 1.0)
    }

    pub fn describe(&self) -> String {
        let unit = FIGURES.iter().find(|(f, _)| *f == self.figure).map(|(_, u)| *u).unwrap_or("ps");
        format!(
            "{} {} {}: solver {:.4} {unit}, ngspice {:.4} {unit}, error {:.4} of {:.4} allowed",
            self.cell, self.transition, self.figure, self.solver, self.ngspice, self.error(), self.allowed()
        )
    }
}

fn values(row: &Row) -> [Option<f64>; 10] {
    [
        Some(row.e_input),
        Some(row.e_clock),
        Some(row.e_internal),
        Some(row.e_output),
        Some(row.e_total),
        Some(row.q_vdd),
        Some(row.q_vss),
        Some(row.i_peak),
        row.t_event,
        Some(row.leak_nw),
    ]
}

// Every figure of every entry; both ledgers must hold the same transitions
pub fn compare_cell(cell: &str, ngspice: &[Row], solver: &[Row]) -> Result<Vec<Entry>> {
    if ngspice.is_empty() {
        bail!("{cell}: the ngspice ledger holds no entry");
    }
    let mut entries = Vec::new();
    for reference in ngspice {
        let row = solver
            .iter()
            .find(|r| r.transition == reference.transition)
            .ok_or_else(|| anyhow!("{cell}: the solver ledger has no entry {}", reference.transition))?;
        if row.output_change != reference.output_change {
            bail!("{cell} {}: the engines disagree on whether the output moves", reference.transition);
        }
        for ((figure, _), (a, b)) in FIGURES.iter().zip(values(reference).into_iter().zip(values(row))) {
            match (a, b) {
                (Some(ngspice), Some(solver)) => entries.push(Entry { cell: cell.to_string(), transition: reference.transition.clone(), figure, ngspice, solver }),
                (None, None) => {}
                _ => bail!("{cell} {}: {figure} is given by one engine only", reference.transition),
            }
        }
    }
    if let Some(extra) = solver.iter().find(|r| !ngspice.iter().any(|n| n.transition == r.transition)) {
        bail!("{cell}: the solver ledger holds {}, which the ngspice ledger does not", extra.transition);
    }
    Ok(entries)
}

// D-to-Q delays of both engines, by the same labels
pub fn compare_delays(cell: &str, ngspice: &[(String, f64)], solver: &[(String, f64)]) -> Result<Vec<Entry>> {
    if ngspice.len() != solver.len() || ngspice.is_empty() {
        bail!("{cell}: {} D-to-Q delays on ngspice, {} on the solver", ngspice.len(), solver.len());
    }
    ngspice
        .iter()
        .map(|(label, reference)| {
            let value = solver.iter().find(|(l, _)| l == label).ok_or_else(|| anyhow!("{cell}: the solver has no {label}"))?.1;
            Ok(Entry { cell: cell.to_string(), transition: label.clone(), figure: "t_dq", ngspice: *reference, solver: value })
        })
        .collect()
}

// Largest error over allowed; a tie keeps the first
pub fn worst<'a>(entries: impl IntoIterator<Item = &'a Entry>) -> Option<&'a Entry> {
    let mut best: Option<&Entry> = None;
    for e in entries {
        if best.is_none_or(|b| e.ratio() > b.ratio()) {
            best = Some(e);
        }
    }
    best
}

pub const BINS: [(f64, &str); 6] = [(0.01, "below 0.01"), (0.05, "0.01 to 0.05"), (0.1, "0.05 to 0.1"), (0.5, "0.1 to 0.5"), (1.0, "0.5 to 1"), (f64::INFINITY, "above 1 (miss)")];

pub fn histogram<'a>(entries: impl IntoIterator<Item = &'a Entry>) -> [usize; 6] {
    histogram_of(entries.into_iter().map(Entry::ratio))
}

// Counts of error-over-allowed ratios in BINS; a ratio that is not a number
// counts as a miss
pub fn histogram_of(ratios: impl IntoIterator<Item = f64>) -> [usize; 6] {
    let mut counts = [0; 6];
    for r in ratios {
        let bin = if r.is_nan() { 5 } else { BINS.iter().position(|(top, _)| r < *top || (*top == 1.0 && r <= 1.0)).unwrap_or(5) };
        counts[bin] += 1;
    }
    counts
}

// Seconds of one bench on each engine, per cell
pub struct Speed {
    pub cell: String,
    pub benches: usize,
    pub ngspice_seconds: f64,
    pub solver_seconds: f64,
}

pub fn markdown(corner: &str, command: &str, entries: &[Entry], speeds: &[Speed]) -> Result<String> {
    let mut out = String::new();
    writeln!(out, "# Solver ledger against ngspice, {}", corner.to_uppercase())?;
    writeln!(out, "\nWritten by `{command}`. Every figure of every ledger entry of the solver is held against the ngspice run of the same deck text, to the specification's limits: energies 5% or 0.1 fJ, charges 5% or 0.15 fC, the VDD current peak 5% or 2 uA, delays 5% or 2 ps and leakage per state 5%. A cell whose solver ledger misses is left out of the published ledger.")?;
    writeln!(out, "\n## 1. Error over the allowed error\n\nThe table gives, per figure, how many entries of all cells fall in each bin.\n")?;
    write!(out, "| Figure | Entries |")?;
    for (_, label) in BINS {
        write!(out, " {label} |")?;
    }
    writeln!(out, " Worst |")?;
    writeln!(out, "|---|---:|{}---:|", "---:|".repeat(BINS.len()))?;
    for figure in FIGURES.iter().map(|(f, _)| *f).chain(["t_dq"]) {
        let of: Vec<&Entry> = entries.iter().filter(|e| e.figure == figure).collect();
        if of.is_empty() {
            continue;
        }
        write!(out, "| {figure} | {} |", of.len())?;
        for count in histogram(of.iter().copied()) {
            write!(out, " {count} |")?;
        }
        writeln!(out, " {:.3} |", worst(of.iter().copied()).map(|w| w.ratio()).unwrap_or(0.0))?;
    }
    writeln!(out, "\n## 2. Worst entry of each figure\n")?;
    for figure in FIGURES.iter().map(|(f, _)| *f).chain(["t_dq"]) {
        if let Some(w) = worst(entries.iter().filter(|e| e.figure == figure)) {
            writeln!(out, "- {}", w.describe())?;
        }
    }
    writeln!(out, "\n## 3. Misses\n")?;
    let misses: Vec<&Entry> = entries.iter().filter(|e| e.misses()).collect();
    if misses.is_empty() {
        writeln!(out, "None.")?;
    }
    for m in misses {
        writeln!(out, "- {}", m.describe())?;
    }
    writeln!(out, "\n## 4. Speed\n\nWall time of the ledger benches that ngspice ran in the run that wrote this report, each on one core, against the solver's runs of the same transitions, summed per cell. Where the ngspice figures are served from the committed reference, these are the benches of its sample.\n")?;
    writeln!(out, "| Cell | Benches | ngspice | Solver | Ratio |")?;
    writeln!(out, "|---|---:|---:|---:|---:|")?;
    for s in speeds {
        writeln!(out, "| {} | {} | {:.2} s | {:.2} s | {:.1} |", s.cell, s.benches, s.ngspice_seconds, s.solver_seconds, s.ngspice_seconds / s.solver_seconds)?;
    }
    Ok(out)
}

// Cells whose every entry meets its limits, and the worst miss of the others
pub fn passing(entries: &[Entry]) -> Vec<(String, Option<Entry>)> {
    let mut cells: Vec<String> = Vec::new();
    for e in entries {
        if !cells.contains(&e.cell) {
            cells.push(e.cell.clone());
        }
    }
    cells
        .into_iter()
        .map(|cell| {
            let missed = worst(entries.iter().filter(|e| e.cell == cell && e.misses())).cloned();
            (cell, missed)
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(code: &str, scale: f64) -> Row {
        Row {
            transition: code.into(),
            output_change: true,
            e_input: 0.3 * scale,
            e_clock: 0.37 * scale,
            e_internal: 2.2 * scale,
            e_output: 0.6 * scale,
            e_total: 2.27 * scale,
            e_deck: 2.27 * scale,
            q_vdd: 3.17 * scale,
            q_vss: 1.77 * scale,
            i_peak: 69.0 * scale,
            t_event: Some(60.3 * scale),
            v_start: 0.0,
            v_end: 0.7,
            leak_nw: 0.16 * scale,
            leak_window: 0.0,
        }
    }

    fn entry(figure: &'static str, ngspice: f64, solver: f64) -> Entry {
        Entry { cell: "C".into(), transition: "001>100".into(), figure, ngspice, solver }
    }

    #[test]
    fn limits_just_inside_and_just_past() {
        // floors
        assert!(!entry("e_input", 0.3, 0.399).misses());
        assert!(entry("e_input", 0.3, 0.401).misses());
        assert!(!entry("q_vss", 1.77, 1.919).misses());
        assert!(entry("q_vss", 1.77, 1.921).misses());
        assert!(!entry("i_peak", 20.0, 21.99).misses());
        assert!(entry("i_peak", 20.0, 22.01).misses());
        assert!(!entry("t_event", 30.0, 31.99).misses());
        assert!(entry("t_event", 30.0, 32.01).misses());
        // 5% above the floors
        assert!(!entry("e_internal", 4.0, 4.199).misses());
        assert!(entry("e_internal", 4.0, 4.201).misses());
        assert!(!entry("i_peak", 69.0, 72.44).misses());
        assert!(entry("i_peak", 69.0, 72.46).misses());
        // leakage has no floor
        assert!(!entry("leakage", 0.16, 0.1679).misses());
        assert!(entry("leakage", 0.16, 0.1681).misses());
        assert!(entry("e_total", 1.0, f64::NAN).misses());
    }

    #[test]
    fn worst_in_both_orders() {
        let (a, b) = (entry("q_vdd", 3.17, 3.2), entry("q_vdd", 3.17, 3.3));
        assert_eq!(worst([&a, &b]).unwrap().solver, 3.3);
        assert_eq!(worst([&b, &a]).unwrap().solver, 3.3);
    }

    #[test]
    fn every_figure_of_every_entry() {
        let ngspice = vec![row("001>100", 1.0), row("000>100", 1.0)];
        let solver = vec![row("000>100", 1.001), row("001>100", 1.002)];
        let entries = compare_cell("C", &ngspice, &solver).unwrap();
        assert_eq!(entries.len(), 20);
        assert!(entries.iter().all(|e| !e.misses()));
        let found = passing(&entries);
        assert!(found.len() == 1 && found[0].0 == "C" && found[0].1.is_none());
        // a missing entry, an extra entry, and disagreement on the output
        assert!(compare_cell("C", &ngspice, &solver[..1]).unwrap_err().to_string().contains("no entry 001>100"));
        let mut extra = solver.clone();
        extra.push(row("010>111", 1.0));
        assert!(compare_cell("C", &ngspice, &extra).unwrap_err().to_string().contains("010>111"));
        let mut still = solver.clone();
        still[0].output_change = false;
        assert!(compare_cell("C", &ngspice, &still).is_err());
        let mut no_delay = solver.clone();
        no_delay[0].t_event = None;
        assert!(compare_cell("C", &ngspice, &no_delay).unwrap_err().to_string().contains("one engine only"));
        assert!(compare_cell("C", &[], &solver).is_err());
    }

    #[test]
    fn delays_by_label() {
        let ngspice = vec![("D-to-Q, data rise".to_string(), 75.7), ("D-to-Q, data fall".to_string(), 67.7)];
        let solver = vec![("D-to-Q, data fall".to_string(), 67.6), ("D-to-Q, data rise".to_string(), 80.0)];
        let entries = compare_delays("C", &ngspice, &solver).unwrap();
        assert_eq!(entries.len(), 2);
        assert!(entries[0].misses() && !entries[1].misses());
        assert!(compare_delays("C", &ngspice, &solver[..1]).is_err());
        assert!(compare_delays("C", &[], &[]).is_err());
    }

    #[test]
    fn a_miss_names_its_cell() {
        let ngspice = vec![row("001>100", 1.0)];
        let mut solver = vec![row("001>100", 1.0)];
        solver[0].i_peak = 80.0;
        let entries = compare_cell("C", &ngspice, &solver).unwrap();
        let found = passing(&entries);
        assert_eq!(found[0].1.as_ref().unwrap().figure, "i_peak");
        let text = markdown("tt", "charge-ledger compare", &entries, &[]).unwrap();
        assert!(text.contains("C 001>100 i_peak"));
        assert_eq!(histogram(entries.iter()).iter().sum::<usize>(), 10);
    }
}
