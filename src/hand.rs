// ============================================================================
// hand.rs : own checks against hand calculations and hand decks
// ============================================================================

use crate::bench::{Context, EVENT_PS, STOP_OFFSET_PS, WINDOW_LEAD_PS};
use crate::ledger::Row;
use crate::ngspice::{fill, Measures, Runner};
use crate::setup::{charge_over_swing, input_cap_deck};
use anyhow::{bail, Context as _, Result};
use std::fs;
use std::path::Path;

// Limits of the ledger against ngspice, one figure for every entry
pub const ENERGY_LIMIT: (f64, f64) = (0.05, 0.1);
pub const CHARGE_LIMIT: (f64, f64) = (0.05, 0.15);
pub const PEAK_LIMIT: (f64, f64) = (0.05, 2.0);
pub const HAND_TOLERANCE: f64 = 0.01;

// Relative or absolute limit, whichever is larger
pub fn within(value: f64, reference: f64, limit: (f64, f64)) -> bool {
    let allowed = (limit.0 * reference.abs()).max(limit.1);
    value.is_finite() && (value - reference).abs() <= allowed
}

pub fn relative_error(value: f64, reference: f64) -> f64 {
    (value - reference).abs() / reference.abs()
}

// ----------------------------------------------------------------------------
// Capacitance bench on an ideal capacitor
// ----------------------------------------------------------------------------

pub fn ideal_capacitor(context: &Context, runner: &Runner) -> Result<f64> {
    let deck = input_cap_deck(context, "ideal 1.000 fF capacitor", "CTEST in 0 1.000f")?;
    let measured = charge_over_swing(&runner.run("input_cap_ideal", &deck)?, context.corner.vdd)? * 1e15;
    let error = relative_error(measured, 1.0);
    println!("hand: charge over swing of 1.000 fF reads {measured:.5} fF ({:.3}%)", 100.0 * error);
    if error > HAND_TOLERANCE {
        bail!("capacitance bench reads {measured:.5} fF on 1.000 fF, past {}%", 100.0 * HAND_TOLERANCE);
    }
    Ok(measured)
}

// ----------------------------------------------------------------------------
// Output energy against C (v_end^2 - v_start^2) / 2
// ----------------------------------------------------------------------------

pub fn load_energy(load_ff: f64, v_start: f64, v_end: f64) -> f64 {
    load_ff * (v_end * v_end - v_start * v_start) / 2.0
}

pub fn output_energy(rows: &[Row], load_ff: f64, rising: &str, falling: &str) -> Result<()> {
    for row in rows.iter().filter(|r| r.output_change) {
        let expected = load_energy(load_ff, row.v_start, row.v_end);
        if relative_error(row.e_output, expected) > HAND_TOLERANCE {
            bail!("{}: e_output {:.5} fJ against C(v_end^2 - v_start^2)/2 = {expected:.5} fJ", row.transition, row.e_output);
        }
    }
    let find = |code: &str| rows.iter().find(|r| r.transition == code).with_context(|| format!("ledger has no row {code}"));
    let (up, down) = (find(rising)?, find(falling)?);
    if !(up.e_output > 0.0 && down.e_output < 0.0) {
        bail!("e_output signs: {rising} {:.4} fJ should be positive, {falling} {:.4} fJ negative", up.e_output, down.e_output);
    }
    println!("hand: e_output of {} rows within {}% of C(v_end^2 - v_start^2)/2, {rising} {:+.4} fJ, {falling} {:+.4} fJ",
        rows.iter().filter(|r| r.output_change).count(), 100.0 * HAND_TOLERANCE, up.e_output, down.e_output);
    Ok(())
}

// ----------------------------------------------------------------------------
// Hand-written deck against one ledger entry
// ----------------------------------------------------------------------------

pub struct CaseFigures {
    pub e_input: f64,
    pub e_clock: f64,
    pub e_internal: f64,
    pub e_output: f64,
    pub e_total: f64,
    pub q_vdd: f64,
    pub q_vss: f64,
    pub i_peak: f64,
    pub t_event: Option<f64>,
}

pub fn case_figures(measures: &Measures, vdd: f64) -> Result<CaseFigures> {
    let get = |key: &str| measures.get(key).copied().with_context(|| format!("case measure {key} missing"));
    let (e_input, e_clock, e_internal) = (-vdd * get("q_data")? * 1e15, -vdd * get("q_clock")? * 1e15, -vdd * get("q_cell")? * 1e15);
    let e_output = get("e_load")? * 1e15;
    Ok(CaseFigures {
        e_input,
        e_clock,
        e_internal,
        e_output,
        e_total: e_input + e_clock + e_internal - e_output,
        q_vdd: -get("q_cell")? * 1e15,
        q_vss: get("q_vss")? * 1e15,
        i_peak: -get("i_cell_min")? * 1e6,
        t_event: measures.get("t_event").map(|t| t * 1e12),
    })
}

pub fn run_case(context: &Context, runner: &Runner, deck_path: &Path, load_ff: f64, fins: (u32, u32), window_ps: f64) -> Result<CaseFigures> {
    let template = fs::read_to_string(deck_path).with_context(|| format!("case deck {} missing", deck_path.display()))?;
    let window_end = EVENT_PS - WINDOW_LEAD_PS + window_ps;
    let mut values = vec![
        ("model_card", context.kit.model_card(context.corner.name).display().to_string()),
        ("kit_netlist", context.kit_netlist().display().to_string()),
        ("temp", format!("{}", context.corner.temp)),
        ("vdd", format!("{}", context.corner.vdd)),
    ];
    values.extend([
        ("clock_nfin", fins.0.to_string()),
        ("clock_pfin", fins.1.to_string()),
        ("load", format!("{load_ff:.6}f")),
        ("stop", format!("{}p", window_end + 2.0 + STOP_OFFSET_PS)),
        ("window_end", format!("{window_end}p")),
    ]);
    let deck = fill(&deck_path.display().to_string(), &template, &values)?;
    let name = deck_path.file_stem().and_then(|s| s.to_str()).unwrap_or("case");
    case_figures(&runner.run(&format!("case_{name}"), &deck)?, context.corner.vdd)
}

pub const DELAY_LIMIT: (f64, f64) = (0.05, 2.0);

pub fn compare_case(row: &Row, case: &CaseFigures) -> Result<()> {
    let mut checks = vec![
        ("e_input fJ", row.e_input, case.e_input, ENERGY_LIMIT),
        ("e_clock fJ", row.e_clock, case.e_clock, ENERGY_LIMIT),
        ("e_internal fJ", row.e_internal, case.e_internal, ENERGY_LIMIT),
        ("e_output fJ", row.e_output, case.e_output, ENERGY_LIMIT),
        ("e_total fJ", row.e_total, case.e_total, ENERGY_LIMIT),
        ("q_vdd fC", row.q_vdd, case.q_vdd, CHARGE_LIMIT),
        ("q_vss fC", row.q_vss, case.q_vss, CHARGE_LIMIT),
        ("i_peak uA", row.i_peak, case.i_peak, PEAK_LIMIT),
    ];
    match (row.t_event, case.t_event) {
        (Some(ledger), Some(hand)) => checks.push(("t_event ps", ledger, hand, DELAY_LIMIT)),
        (None, None) => {}
        _ => bail!("ledger entry {} and the hand-written deck disagree on whether the output moves", row.transition),
    }
    let mut misses = Vec::new();
    for (name, ledger, hand, limit) in checks {
        let margin = (limit.0 * hand.abs()).max(limit.1);
        println!("case {}: {name} ledger {ledger:.4}, hand-written deck {hand:.4}, difference {:.4} of {margin:.4} allowed", row.transition, (ledger - hand).abs());
        if !within(ledger, hand, limit) {
            misses.push(name);
        }
    }
    if !misses.is_empty() {
        bail!("ledger entry {} differs from the hand-written deck in {}", row.transition, misses.join(", "));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn limit_is_the_larger_of_relative_and_absolute() {
        assert!(within(10.49, 10.0, ENERGY_LIMIT));
        assert!(!within(10.51, 10.0, ENERGY_LIMIT));
        assert!(within(1.099, 1.0, ENERGY_LIMIT));
        assert!(!within(1.101, 1.0, ENERGY_LIMIT));
        assert!(!within(f64::NAN, 1.0, ENERGY_LIMIT));
    }

    #[test]
    fn load_energy_sign_follows_the_edge() {
        assert!((load_energy(2.0, 0.0, 0.7) - 0.49).abs() < 1e-12);
        assert!((load_energy(2.0, 0.7, 0.0) + 0.49).abs() < 1e-12);
    }

    fn row(code: &str, e_output: f64, v_start: f64, v_end: f64) -> Row {
        Row {
            transition: code.into(), output_change: true, e_input: 0.0, e_clock: 0.0, e_internal: 0.0,
            e_output, e_total: 0.0, e_deck: 0.0, q_vdd: 1.0, q_vss: 1.0, i_peak: 30.0, t_event: Some(20.0),
            leak_nw: 0.0, leak_window: 0.0, v_start, v_end,
        }
    }

    #[test]
    fn output_energy_check_catches_a_factor_of_two_and_a_swapped_sign() {
        let good = vec![row("001>100", 0.49, 0.0, 0.7), row("010>111", -0.49, 0.7, 0.0)];
        assert!(output_energy(&good, 2.0, "001>100", "010>111").is_ok());
        let doubled = vec![row("001>100", 0.98, 0.0, 0.7), row("010>111", -0.49, 0.7, 0.0)];
        assert!(output_energy(&doubled, 2.0, "001>100", "010>111").is_err());
        let just_past = vec![row("001>100", 0.49 * 1.0101, 0.0, 0.7), row("010>111", -0.49, 0.7, 0.0)];
        assert!(output_energy(&just_past, 2.0, "001>100", "010>111").is_err());
        assert!(output_energy(&good, 2.0, "010>111", "001>100").is_err());
        assert!(output_energy(&good[..1], 2.0, "001>100", "010>111").is_err());
    }

    fn case_of(row: &Row) -> CaseFigures {
        CaseFigures {
            e_input: row.e_input, e_clock: row.e_clock, e_internal: row.e_internal, e_output: row.e_output,
            e_total: row.e_total, q_vdd: row.q_vdd, q_vss: row.q_vss, i_peak: row.i_peak, t_event: row.t_event,
        }
    }

    #[test]
    fn case_mismatch_fails() {
        let ledger = row("001>100", 0.6, 0.0, 0.7);
        let mut case = case_of(&ledger);
        assert!(compare_case(&ledger, &case).is_ok());
        case.i_peak = 32.1;
        assert!(compare_case(&ledger, &case).is_err());
        let mut case = case_of(&ledger);
        case.t_event = Some(22.1);
        assert!(compare_case(&ledger, &case).is_err());
        case.t_event = None;
        assert!(compare_case(&ledger, &case).is_err());
        let mut case = case_of(&ledger);
        case.e_output = -0.6;
        assert!(compare_case(&ledger, &case).is_err());
    }
}
