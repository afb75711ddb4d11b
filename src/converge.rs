// ============================================================================
// converge.rs : convergence proof of the ngspice reference
// ============================================================================

use crate::hand::{CHARGE_LIMIT, DELAY_LIMIT, ENERGY_LIMIT, PEAK_LIMIT};
use crate::ledger::Row;
use crate::states::{transitions, Kind, Transition};
use crate::files::{read_csv_lines, read_text, write_text};
use anyhow::{bail, Context, Result};
use std::fmt::Write as _;
use std::path::Path;

// Share of each ledger limit that the tighter run may move a figure by
pub const SHARE: f64 = 0.2;

#[derive(Clone, Debug, PartialEq)]
pub struct Movement {
    pub transition: String,
    pub figure: String,
    pub reference: f64,
    pub tight: f64,
    pub allowed: f64,
}

impl Movement {
    pub fn moved(&self) -> f64 {
        (self.tight - self.reference).abs()
    }

    pub fn holds(&self) -> bool {
        self.tight.is_finite() && self.moved() <= self.allowed
    }
}

fn share(limit: (f64, f64)) -> (f64, f64) {
    (limit.0 * SHARE, limit.1 * SHARE)
}

// Transitions that move the output draw the most charge and set the peak
// current, so the proof runs on them.
pub fn proof_transitions(kind: Kind) -> Vec<Transition> {
    transitions(kind).into_iter().filter(|t| t.output_changes(kind)).collect()
}

// Every figure of a row, held to a fifth of its ledger limit
pub fn movements(reference: &Row, tight: &Row) -> Result<Vec<Movement>> {
    if reference.transition != tight.transition {
        bail!("rows {} and {} compared", reference.transition, tight.transition);
    }
    let mut figures = vec![
        ("e_input", reference.e_input, tight.e_input, share(ENERGY_LIMIT)),
        ("e_clock", reference.e_clock, tight.e_clock, share(ENERGY_LIMIT)),
        ("e_internal", reference.e_internal, tight.e_internal, share(ENERGY_LIMIT)),
        ("e_output", reference.e_output, tight.e_output, share(ENERGY_LIMIT)),
        ("e_total", reference.e_total, tight.e_total, share(ENERGY_LIMIT)),
        ("q_vdd", reference.q_vdd, tight.q_vdd, share(CHARGE_LIMIT)),
        ("q_vss", reference.q_vss, tight.q_vss, share(CHARGE_LIMIT)),
        ("i_peak", reference.i_peak, tight.i_peak, share(PEAK_LIMIT)),
    ];
    match (reference.t_event, tight.t_event) {
        (Some(a), Some(b)) => figures.push(("t_event", a, b, share(DELAY_LIMIT))),
        (None, None) => {}
        _ => bail!("{}: the tighter run disagrees on whether the output moves", reference.transition),
    }
    Ok(figures
        .into_iter()
        .map(|(figure, reference_value, tight_value, limit)| Movement {
            transition: reference.transition.clone(),
            figure: figure.to_string(),
            reference: reference_value,
            tight: tight_value,
            allowed: (limit.0 * reference_value.abs()).max(limit.1),
        })
        .collect())
}

// Largest movement as a share of its allowance; ties keep the first
pub fn worst(found: &[Movement]) -> Option<&Movement> {
    let mut best: Option<&Movement> = None;
    for movement in found {
        let ratio = movement.moved() / movement.allowed;
        if !ratio.is_finite() {
            return Some(movement);
        }
        if best.map_or(true, |b| ratio > b.moved() / b.allowed) {
            best = Some(movement);
        }
    }
    best
}

pub fn check(cell: &str, found: &[Movement]) -> Result<()> {
    if found.is_empty() {
        bail!("{cell}: convergence proof compared no figure");
    }
    let misses: Vec<String> = found
        .iter()
        .filter(|m| !m.holds())
        .map(|m| format!("{} {} moved {:.4} of {:.4}", m.transition, m.figure, m.moved(), m.allowed))
        .collect();
    if !misses.is_empty() {
        bail!("{cell}: the tighter ngspice run moves {}", misses.join(", "));
    }
    Ok(())
}

// Report section: the largest movement of each figure over the proof's rows
pub fn section(number: usize, cells: &[(String, Vec<Movement>)]) -> Result<String> {
    let mut out = String::new();
    writeln!(out, "## {number}. Convergence of the ngspice reference
")?;
    writeln!(
        out,
        "Every transition that moves the output was run again with the step halved to {} ps, reltol tightened to {:e} and abstol to {:e} A. \
         No ledger figure may move by more than {:.0}% of its limit. The largest movement of each figure is given below.\n",
        crate::bench::TIGHT.max_step_ps, crate::bench::TIGHT.reltol, crate::bench::TIGHT.abstol, 100.0 * SHARE
    )?;
    writeln!(out, "| Cell | Figure | Transition | Reference | Tighter run | Moved | Allowed |\n|---|---|---|---|---|---|---|")?;
    for (cell, found) in cells {
        check(cell, found)?;
        let mut figures: Vec<&str> = Vec::new();
        for movement in found {
            if !figures.contains(&movement.figure.as_str()) {
                figures.push(&movement.figure);
            }
        }
        for figure in figures {
            let of_figure: Vec<Movement> = found.iter().filter(|m| m.figure == figure).cloned().collect();
            let top = worst(&of_figure).context("no movement")?;
            writeln!(
                out,
                "| {cell} | {figure} | {} | {:.4} | {:.4} | {:.4} | {:.4} |",
                top.transition, top.reference, top.tight, top.moved(), top.allowed
            )?;
        }
    }
    Ok(out)
}

// ----------------------------------------------------------------------------
// Stored form
// ----------------------------------------------------------------------------

const HEADER: &str = "transition,figure,reference,tight,allowed";

pub fn write_csv(path: &Path, found: &[Movement]) -> Result<()> {
    let mut text = format!("{HEADER}\n");
    for m in found {
        writeln!(text, "{},{},{:.6},{:.6},{:.6}", m.transition, m.figure, m.reference, m.tight, m.allowed)?;
    }
    write_text(path, &text)
}

pub fn read_csv(path: &Path) -> Result<Vec<Movement>> {
    let text = read_text(path, "convergence proof", "converge")?;
    let mut found = Vec::new();
    for entry in read_csv_lines(path, &text, HEADER, 5)? {
        let fields = &entry.fields;
        let garbled = || entry.garbled();
        let value = |index: usize| -> Result<f64> {
            let parsed = fields[index].parse::<f64>().map_err(|_| garbled())?;
            if parsed.is_finite() { Ok(parsed) } else { Err(garbled()) }
        };
        let allowed = value(4)?;
        if !(allowed > 0.0) {
            return Err(garbled());
        }
        if found.iter().any(|m: &Movement| m.transition == fields[0] && m.figure == fields[1]) {
            bail!("{}: {} {} given twice", entry.place, fields[0], fields[1]);
        }
        found.push(Movement { transition: fields[0].into(), figure: fields[1].into(), reference: value(2)?, tight: value(3)?, allowed });
    }
    if found.is_empty() {
        bail!("{}: no figure", path.display());
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::fs;

    fn row(e_total: f64, i_peak: f64, t_event: Option<f64>) -> Row {
        Row {
            transition: "001>100".into(), output_change: t_event.is_some(), e_input: 0.0, e_clock: 0.37, e_internal: 2.2,
            e_output: 0.6, e_total, e_deck: e_total, q_vdd: 3.17, q_vss: 1.77, i_peak, t_event,
            leak_nw: 0.16, leak_window: 0.00003, v_start: 0.0, v_end: 0.7,
        }
    }

    #[test]
    fn charge_held_to_a_fifth_of_its_limit() {
        // q_vss 1.77 fC: a fifth of 5% is 0.0177 fC, under the 0.03 fC floor
        let find = |found: &[Movement], figure: &str| found.iter().find(|m| m.figure == figure).unwrap().holds();
        let reference = row(2.0, 70.0, Some(60.0));
        let mut tight = reference.clone();
        tight.q_vss += 0.0299;
        assert!(find(&movements(&reference, &tight).unwrap(), "q_vss"));
        tight.q_vss = reference.q_vss - 0.0301;
        assert!(!find(&movements(&reference, &tight).unwrap(), "q_vss"));
        // q_vdd 3.17 fC: 1% is 0.0317 fC, above the floor
        let mut tight = reference.clone();
        tight.q_vdd += 0.0316;
        assert!(find(&movements(&reference, &tight).unwrap(), "q_vdd"));
        tight.q_vdd = reference.q_vdd + 0.0318;
        assert!(!find(&movements(&reference, &tight).unwrap(), "q_vdd"));
    }

    #[test]
    fn a_fifth_of_each_limit() {
        // e_total 2.0 fJ: 1% is 0.02 fJ, equal to the 0.02 fJ floor
        let found = movements(&row(2.0, 70.0, Some(60.0)), &row(2.0199, 70.0, Some(60.0))).unwrap();
        assert!(check("c", &found).is_ok());
        let found = movements(&row(2.0, 70.0, Some(60.0)), &row(2.0201, 70.0, Some(60.0))).unwrap();
        assert!(check("c", &found).is_err());
        // i_peak 70 uA: 1% is 0.7 uA
        let found = movements(&row(2.0, 70.0, Some(60.0)), &row(2.0, 70.69, Some(60.0))).unwrap();
        assert!(check("c", &found).is_ok());
        let found = movements(&row(2.0, 70.0, Some(60.0)), &row(2.0, 70.71, Some(60.0))).unwrap();
        assert!(check("c", &found).is_err());
        // t_event 60 ps: 0.6 ps
        let found = movements(&row(2.0, 70.0, Some(60.0)), &row(2.0, 70.0, Some(60.61))).unwrap();
        assert!(check("c", &found).is_err());
    }

    #[test]
    fn disagreement_or_garble_fails() {
        assert!(movements(&row(2.0, 70.0, Some(60.0)), &row(2.0, 70.0, None)).is_err());
        let mut other = row(2.0, 70.0, None);
        other.transition = "010>111".into();
        assert!(movements(&row(2.0, 70.0, None), &other).is_err());
        let found = movements(&row(2.0, 70.0, None), &row(f64::NAN, 70.0, None)).unwrap();
        assert!(check("c", &found).is_err());
        assert!(check("c", &[]).is_err());
    }

    #[test]
    fn worst_in_both_orders() {
        let found = movements(&row(2.0, 70.0, None), &row(2.01, 70.6, None)).unwrap();
        let forward = worst(&found).unwrap().figure.clone();
        let mut reversed = found.clone();
        reversed.reverse();
        assert_eq!(forward, "i_peak");
        assert_eq!(worst(&reversed).unwrap().figure, forward);
    }

    #[test]
    fn csv_round_trip_and_garble() {
        let found = movements(&row(2.0, 70.0, Some(60.0)), &row(2.01, 70.2, Some(60.1))).unwrap();
        let path = std::env::temp_dir().join("charge-ledger-converge-test.csv");
        write_csv(&path, &found).unwrap();
        assert_eq!(read_csv(&path).unwrap().len(), found.len());
        let text = fs::read_to_string(&path).unwrap();
        fs::write(&path, text.replace("001>100,e_total,2.000000", "001>100,e_total,two")).unwrap();
        assert!(read_csv(&path).is_err());
        fs::write(&path, format!("{HEADER}\n")).unwrap();
        assert!(read_csv(&path).is_err());
        assert!(read_csv(Path::new("/nonexistent/converge.csv")).is_err());
        // a repeated figure, an allowed move of zero, NaN
        let first = text.lines().nth(1).unwrap();
        fs::write(&path, format!("{text}{first}\n")).unwrap();
        assert!(read_csv(&path).unwrap_err().to_string().contains("twice"));
        let fields: Vec<&str> = first.split(',').collect();
        let zero = format!("{},{},{},{},0", fields[0], fields[1], fields[2], fields[3]);
        fs::write(&path, format!("{HEADER}\n{zero}\n")).unwrap();
        assert!(read_csv(&path).is_err());
        let nan = format!("{},{},NaN,{},{}", fields[0], fields[1], fields[3], fields[4]);
        fs::write(&path, format!("{HEADER}\n{nan}\n")).unwrap();
        assert!(read_csv(&path).is_err());
    }

    #[test]
    fn proof_runs_on_output_moves() {
        let codes: Vec<String> = proof_transitions(Kind::FlipFlopRising).iter().map(|t| t.to_string()).collect();
        assert_eq!(codes, ["001>100", "010>111"]);
        assert_eq!(proof_transitions(Kind::LatchHigh).len(), 4);
    }
}
