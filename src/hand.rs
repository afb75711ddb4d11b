// ============================================================================
// hand.rs : own checks against hand calculations and hand decks
// ============================================================================

use crate::bench::{CellSpec, Context, EVENT_PS, STOP_OFFSET_PS, WINDOW_LEAD_PS};
use crate::kitpower::{kit_groups, Edge};
use crate::liberty::parse::Group;
use crate::timing::CellTiming;
use crate::ledger::Row;
use crate::engine::{Measures, Runner};
use crate::templates::fill;
use crate::setup::{charge_over_swing, input_cap_deck};
use crate::states::{Kind, Transition};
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
    println!("hand: charge over swing of 1.000 fF reads {measured:.5} fF ({:.3}%)", 100.0 * relative_error(measured, 1.0));
    capacitor_check(measured)?;
    Ok(measured)
}

pub fn capacitor_check(measured_ff: f64) -> Result<()> {
    if !(relative_error(measured_ff, 1.0) <= HAND_TOLERANCE) {
        bail!("capacitance bench reads {measured_ff:.5} fF on 1.000 fF, past {}%", 100.0 * HAND_TOLERANCE);
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Output energy against C VDD^2 / 2 of the full swing
// ----------------------------------------------------------------------------

pub fn load_energy(load_ff: f64, v_start: f64, v_end: f64) -> f64 {
    load_ff * (v_end * v_end - v_start * v_start) / 2.0
}

// The swing is the one the transition should make, rail to rail, so a run
// whose output stops short fails instead of agreeing with its own end voltage
pub fn output_energy(rows: &[Row], kind: Kind, load_ff: f64, vdd: f64, rising: &str, falling: &str) -> Result<()> {
    for row in rows.iter().filter(|r| r.output_change) {
        let transition = Transition::parse(&row.transition, kind).with_context(|| format!("ledger row {} is no transition of the cell", row.transition))?;
        let (from, to) = (kind.output(transition.from), kind.output(transition.to));
        if from == to {
            bail!("{}: marked as an output change, but the cell's function leaves the output still", row.transition);
        }
        let level = |high: bool| if high { vdd } else { 0.0 };
        let expected = load_energy(load_ff, level(from), level(to));
        if relative_error(row.e_output, expected) > HAND_TOLERANCE {
            bail!("{}: e_output {:.5} fJ against C VDD^2/2 of the full swing, {expected:.5} fJ", row.transition, row.e_output);
        }
    }
    let find = |code: &str| rows.iter().find(|r| r.transition == code).with_context(|| format!("ledger has no row {code}"));
    let (up, down) = (find(rising)?, find(falling)?);
    if !(up.e_output > 0.0 && down.e_output < 0.0) {
        bail!("e_output signs: {rising} {:.4} fJ should be positive, {falling} {:.4} fJ negative", up.e_output, down.e_output);
    }
    println!("hand: e_output of {} rows within {}% of C VDD^2/2 of the full swing, {rising} {:+.4} fJ, {falling} {:+.4} fJ",
        rows.iter().filter(|r| r.output_change).count(), 100.0 * HAND_TOLERANCE, up.e_output, down.e_output);
    Ok(())
}

// ----------------------------------------------------------------------------
// Data pin energy against C V^2
// ----------------------------------------------------------------------------

// A data rise draws C V^2 from the driver's supply to charge the pin, once
// the driver's own share is taken off by its unloaded copy. 10% holds the
// pin's charge and catches a factor of 2 or the driver's own share left in.
pub const INPUT_ENERGY_SHARE: f64 = 0.1;

pub fn input_energy(row: &Row, pin_cap_ff: f64, vdd: f64) -> Result<f64> {
    let expected = pin_cap_ff * vdd * vdd;
    if !(pin_cap_ff > 0.0) || !(relative_error(row.e_input, expected) <= INPUT_ENERGY_SHARE) {
        bail!("{}: e_input {:.4} fJ against the pin's {pin_cap_ff:.4} fF times VDD squared, {expected:.4} fJ", row.transition, row.e_input);
    }
    Ok(expected)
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
    let e_input = -vdd * (get("q_data")? - get("q_data0")?) * 1e15;
    let e_clock = -vdd * (get("q_clock")? - get("q_clock0")?) * 1e15;
    let e_internal = -vdd * get("q_cell")? * 1e15;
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

// ----------------------------------------------------------------------------
// Load's share of the output internal power
// ----------------------------------------------------------------------------

// Between the lightest and heaviest load of a row of the table, an output
// rise draws C V more charge from VDD and an output fall returns C V more
// to VSS, while the written internal power, which leaves out C V^2, moves by
// a small part of C V^2 only. A C V^2 taken off twice, off the wrong edge or
// not at all moves it by the whole C V^2.
pub const LOAD_SHARE_TOLERANCE: f64 = 0.1;

pub struct LoadShare {
    pub load_energy_fj: f64,
    pub vdd_rise_fj: f64,
    pub vss_fall_fj: f64,
    pub rise_power_fj: f64,
    pub fall_power_fj: f64,
}

impl LoadShare {
    pub fn check(&self, label: &str) -> Result<()> {
        let allowed = LOAD_SHARE_TOLERANCE * self.load_energy_fj;
        let checks = [
            ("V x VDD charge of the output rise", self.vdd_rise_fj, self.load_energy_fj),
            ("V x VSS charge of the output fall", self.vss_fall_fj, self.load_energy_fj),
            ("written rise_power", self.rise_power_fj, 0.0),
            ("written fall_power", self.fall_power_fj, 0.0),
        ];
        let mut misses = Vec::new();
        for (name, moved, expected) in checks {
            println!("hand: {label}: {name} moves {moved:.4} fJ with the load, {expected:.4} fJ expected, {allowed:.4} fJ allowed");
            if !(moved.is_finite() && (moved - expected).abs() <= allowed) {
                misses.push(name);
            }
        }
        if !misses.is_empty() {
            bail!("{label}: {} off the hand calculation of the load's C V^2", misses.join(", "));
        }
        Ok(())
    }
}

// Load's share between the lightest and heaviest load of the clock arc at
// one slew, from the stored charges and from the written Liberty
pub fn load_share(spec: &CellSpec, timing: &CellTiming, lib: &Group, vdd: f64, slew: f64) -> Result<LoadShare> {
    let arc = timing.arcs.iter().find(|a| a.related == spec.clock).with_context(|| format!("{}: no arc from {}", spec.name, spec.clock))?;
    let row = timing.slews.iter().position(|s| (s - slew).abs() < 1e-9).with_context(|| format!("slew {slew} ps is not on the index"))?;
    let (light, heavy) = match (timing.loads.first(), timing.loads.last()) {
        (Some(light), Some(heavy)) if heavy > light => (*light, *heavy),
        _ => bail!("{}: load index has no two loads", spec.name),
    };
    let columns = timing.loads.len();
    let (first, last) = (row * columns, row * columns + columns - 1);
    let written = kit_groups(lib, spec.name)?;
    let moved = |edge: Edge| -> Result<f64> {
        let group = written
            .iter()
            .find(|g| g.pin == spec.output && g.related_pin.as_deref() == Some(spec.clock) && g.edge == edge)
            .with_context(|| format!("{}: written Liberty has no {} of {} related to {}", spec.name, edge.group(), spec.output, spec.clock))?;
        Ok(table_point(&group.table, slew, heavy)? - table_point(&group.table, slew, light)?)
    };
    Ok(LoadShare {
        load_energy_fj: (heavy - light) * vdd * vdd,
        vdd_rise_fj: vdd * (arc.rise_charges.q_vdd[last] - arc.rise_charges.q_vdd[first]),
        vss_fall_fj: vdd * (arc.fall_charges.q_vss[last] - arc.fall_charges.q_vss[first]),
        rise_power_fj: moved(Edge::Rise)?,
        fall_power_fj: moved(Edge::Fall)?,
    })
}

// Written table value at an index point, which must be a grid point
pub fn table_point(table: &crate::liberty::parse::Table, slew: f64, load: f64) -> Result<f64> {
    let find = |index: &[f64], value: f64| index.iter().position(|v| (v - value).abs() <= 1e-9 * value.abs().max(1.0));
    let (Some(row), Some(column)) = (find(&table.index_1, slew), find(&table.index_2, load)) else {
        bail!("slew {slew} and load {load} are not a grid point of the table");
    };
    table.values.get(row).and_then(|values| values.get(column)).copied().context("table shorter than its index")
}

// The hand-written decks are the generated circuit written out by hand, so
// the two differ only by the numerical noise of two decks, not by the
// ledger's limits
pub const CASE_ENERGY: (f64, f64) = (0.01, 0.005);
pub const CASE_CHARGE: (f64, f64) = (0.01, 0.005);
pub const CASE_PEAK: (f64, f64) = (0.01, 0.1);
pub const CASE_DELAY: (f64, f64) = (0.01, 0.1);

pub fn compare_case(row: &Row, case: &CaseFigures) -> Result<()> {
    let mut checks = vec![
        ("e_input fJ", row.e_input, case.e_input, CASE_ENERGY),
        ("e_clock fJ", row.e_clock, case.e_clock, CASE_ENERGY),
        ("e_internal fJ", row.e_internal, case.e_internal, CASE_ENERGY),
        ("e_output fJ", row.e_output, case.e_output, CASE_ENERGY),
        ("e_total fJ", row.e_total, case.e_total, CASE_ENERGY),
        ("q_vdd fC", row.q_vdd, case.q_vdd, CASE_CHARGE),
        ("q_vss fC", row.q_vss, case.q_vss, CASE_CHARGE),
        ("i_peak uA", row.i_peak, case.i_peak, CASE_PEAK),
    ];
    match (row.t_event, case.t_event) {
        (Some(ledger), Some(hand)) => checks.push(("t_event ps", ledger, hand, CASE_DELAY)),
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

    fn case_of(row: &Row) -> CaseFigures {
        CaseFigures {
            e_input: row.e_input, e_clock: row.e_clock, e_internal: row.e_internal, e_output: row.e_output,
            e_total: row.e_total, q_vdd: row.q_vdd, q_vss: row.q_vss, i_peak: row.i_peak, t_event: row.t_event,
        }
    }

    #[test]
    fn case_limits_are_the_noise_of_two_decks() {
        let ledger = Row { e_input: 0.3, e_clock: 0.36, e_internal: 0.49, e_total: 0.85, ..row("001>100", 0.49, 0.0, 0.7) };
        assert!(compare_case(&ledger, &case_of(&ledger)).is_ok());
        // each figure just inside and just past its own limit
        let moves: [(&str, fn(&mut CaseFigures, f64), f64, f64); 5] = [
            ("e_clock", |c, d| c.e_clock += d, 0.0049, 0.0051),
            ("e_internal", |c, d| c.e_internal += d, 0.0049, 0.0051),
            // 1% of the hand-written deck's value, which the move itself raises
            ("q_vdd", |c, d| c.q_vdd += d, 0.0099, 0.0103),
            ("i_peak", |c, d| c.i_peak += d, 0.299, 0.305),
            ("t_event", |c, d| c.t_event = c.t_event.map(|t| t + d), 0.199, 0.203),
        ];
        for (name, apply, inside, past) in moves {
            let mut case = case_of(&ledger);
            apply(&mut case, inside);
            assert!(compare_case(&ledger, &case).is_ok(), "{name} inside");
            let mut case = case_of(&ledger);
            apply(&mut case, past);
            assert!(compare_case(&ledger, &case).map_err(|e| e.to_string()).err().is_some_and(|e| e.contains(name)), "{name} past");
        }
        // the ledger's own 0.1 fJ would have let a 0.05 fJ move through
        let mut case = case_of(&ledger);
        case.e_total += 0.05;
        assert!(compare_case(&ledger, &case).is_err());
    }

    #[test]
    fn input_energy_against_pin_charge() {
        // 0.55 fF at 0.7 V: 0.2695 fJ
        let at = |e_input: f64| Row { e_input, ..row("000>010", 0.0, 0.0, 0.0) };
        assert!(input_energy(&at(0.280), 0.55, 0.7).is_ok());
        assert!(input_energy(&at(0.2695 * 1.099), 0.55, 0.7).is_ok());
        assert!(input_energy(&at(0.2695 * 1.101), 0.55, 0.7).is_err());
        assert!(input_energy(&at(0.2695 * 0.899), 0.55, 0.7).is_err());
        // the driver's own share left in doubles it
        assert!(input_energy(&at(0.618), 0.55, 0.7).is_err());
        assert!(input_energy(&at(0.28), 0.0, 0.7).is_err());
    }

    #[test]
    fn ideal_capacitor_just_inside_and_past_one_percent() {
        assert!(capacitor_check(1.0099).is_ok());
        assert!(capacitor_check(0.9901).is_ok());
        assert!(capacitor_check(1.0101).is_err());
        assert!(capacitor_check(0.9899).is_err());
        assert!(capacitor_check(f64::NAN).is_err());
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
        let ff = Kind::FlipFlopRising;
        let good = vec![row("001>100", 0.49, 0.0, 0.7), row("010>111", -0.49, 0.7, 0.0)];
        assert!(output_energy(&good, ff, 2.0, 0.7, "001>100", "010>111").is_ok());
        let doubled = vec![row("001>100", 0.98, 0.0, 0.7), row("010>111", -0.49, 0.7, 0.0)];
        assert!(output_energy(&doubled, ff, 2.0, 0.7, "001>100", "010>111").is_err());
        let just_past = vec![row("001>100", 0.49 * 1.0101, 0.0, 0.7), row("010>111", -0.49, 0.7, 0.0)];
        assert!(output_energy(&just_past, ff, 2.0, 0.7, "001>100", "010>111").is_err());
        assert!(output_energy(&good, ff, 2.0, 0.7, "010>111", "001>100").is_err());
        assert!(output_energy(&good[..1], ff, 2.0, 0.7, "001>100", "010>111").is_err());
    }

    #[test]
    fn partial_swing_fails_though_it_matches_its_own_end_voltage() {
        let ff = Kind::FlipFlopRising;
        // QN stops at 0.6 V: C v_end^2 / 2 agrees with itself, the full swing does not
        let short = vec![row("001>100", load_energy(2.0, 0.0, 0.6), 0.0, 0.6), row("010>111", -0.49, 0.7, 0.0)];
        let error = output_energy(&short, ff, 2.0, 0.7, "001>100", "010>111").unwrap_err().to_string();
        assert!(error.contains("001>100") && error.contains("full swing"), "{error}");
        // a row that claims a change the cell cannot make
        let still = vec![row("000>100", 0.49, 0.0, 0.7), row("001>100", 0.49, 0.0, 0.7), row("010>111", -0.49, 0.7, 0.0)];
        assert!(output_energy(&still, ff, 2.0, 0.7, "001>100", "010>111").is_err());
    }

    fn share(rise_power: f64, fall_power: f64) -> LoadShare {
        // 45.36 fF more load at 0.7 V: C V^2 = 22.2264 fJ
        LoadShare { load_energy_fj: 22.2264, vdd_rise_fj: 22.25, vss_fall_fj: 22.3, rise_power_fj: rise_power, fall_power_fj: fall_power }
    }

    #[test]
    fn load_share_catches_a_factor_of_two_and_a_swapped_edge() {
        assert!(share(0.027, 0.03).check("t").is_ok());
        // C V^2 taken off twice on the rise
        assert!(share(0.027 - 22.2264, 0.03).check("t").is_err());
        // taken off the fall instead of the rise
        assert!(share(22.25, 0.03 - 22.2264).check("t").is_err());
        // just past and just inside 10% of C V^2
        assert!(share(2.2227, 0.0).check("t").is_err());
        assert!(share(2.2226, 0.0).check("t").is_ok());
        assert!(share(f64::NAN, 0.0).check("t").is_err());
        let mut charges = share(0.0, 0.0);
        charges.vdd_rise_fj = 11.1;
        assert!(charges.check("t").is_err());
    }

    #[test]
    fn table_point_needs_a_grid_point() {
        let table = crate::liberty::parse::Table { index_1: vec![5.0, 80.0], index_2: vec![0.72, 46.08], values: vec![vec![1.0, 2.0], vec![3.0, 4.0]] };
        assert_eq!(table_point(&table, 80.0, 0.72).unwrap(), 3.0);
        assert_eq!(table_point(&table, 80.0, 46.08).unwrap(), 4.0);
        assert!(table_point(&table, 79.0, 0.72).is_err());
        assert!(table_point(&table, 80.0, 1.0).is_err());
        let short = crate::liberty::parse::Table { index_1: vec![5.0, 80.0], index_2: vec![0.72, 46.08], values: vec![vec![1.0, 2.0]] };
        assert!(table_point(&short, 80.0, 0.72).is_err());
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
