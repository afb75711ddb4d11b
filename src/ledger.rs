// ============================================================================
// ledger.rs : per-transition energy, charge, peak current and delay
// ============================================================================

use crate::bench::{CellSpec, LedgerBench, Window, EVENT_PS, WINDOW_LEAD_PS};
use crate::engine::{Measures, Runner};
use crate::states::{transitions, Kind, State, Transition};
use crate::files::{read_csv_lines, read_text, write_text};
use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use std::fmt::Write as _;
use std::path::Path;

// Rust sum and the deck's own .meas total must agree to the printed digits
pub const DECK_TOTAL_TOLERANCE_FJ: f64 = 0.001;

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub transition: String,
    pub output_change: bool,
    pub e_input: f64,
    pub e_clock: f64,
    pub e_internal: f64,
    pub e_output: f64,
    pub e_total: f64,
    pub e_deck: f64,
    pub q_vdd: f64,
    pub q_vss: f64,
    pub i_peak: f64,
    pub t_event: Option<f64>,
    pub v_start: f64,
    pub v_end: f64,
    pub leak_nw: f64,
    pub leak_window: f64,
}

pub fn total(e_input: f64, e_internal: f64, e_clock: f64, e_output: f64) -> f64 {
    e_input + e_internal + e_clock - e_output
}

// ----------------------------------------------------------------------------
// One row from the deck's measures (fJ, fC, uA, ps)
// ----------------------------------------------------------------------------

// Energies of a ledger-bench run (fJ), the Rust total held to the deck's own
pub struct Energies {
    pub e_input: f64,
    pub e_clock: f64,
    pub e_internal: f64,
    pub e_output: f64,
    pub e_total: f64,
    pub e_deck: f64,
}

pub fn energies(label: &str, measures: &Measures, vdd: f64) -> Result<Energies> {
    let get = |key: &str| -> Result<f64> {
        measures.get(key).copied().with_context(|| format!("{label}: measure {key} missing"))
    };
    // drivers less their unloaded copies
    let e_input = -vdd * (get("q_data")? - get("q_data0")?) * 1e15;
    let e_clock = -vdd * (get("q_clock")? - get("q_clock0")?) * 1e15;
    let e_internal = -vdd * get("q_cell")? * 1e15;
    let e_output = get("e_load")? * 1e15;
    let e_deck = get("e_deck")? * 1e15;
    let e_total = total(e_input, e_internal, e_clock, e_output);
    if (e_total - e_deck).abs() > DECK_TOTAL_TOLERANCE_FJ {
        bail!("{label}: e_total {e_total:.4} fJ differs from the deck's own total {e_deck:.4} fJ");
    }
    Ok(Energies { e_input, e_clock, e_internal, e_output, e_total, e_deck })
}

pub fn row_from(transition: &Transition, output_change: bool, measures: &Measures, vdd: f64, leak_watt: f64, window_ps: f64) -> Result<Row> {
    let get = |key: &str| -> Result<f64> {
        measures.get(key).copied().with_context(|| format!("{transition}: measure {key} missing"))
    };
    let Energies { e_input, e_clock, e_internal, e_output, e_total, e_deck } = energies(&transition.to_string(), measures, vdd)?;
    let t_event = match (output_change, measures.get("t_event")) {
        (true, Some(value)) => Some(value * 1e12),
        (true, None) => bail!("{transition}: the output should move but has no delay"),
        (false, _) => None,
    };
    Ok(Row {
        transition: transition.to_string(),
        output_change,
        e_input,
        e_clock,
        e_internal,
        e_output,
        e_total,
        e_deck,
        q_vdd: -get("q_cell")? * 1e15,
        q_vss: get("q_vss")? * 1e15,
        i_peak: -get("i_cell_min")? * 1e6,
        t_event,
        v_start: get("v_start")?,
        v_end: get("v_end")?,
        leak_nw: leak_watt * 1e9,
        leak_window: leak_watt * window_ps * 1e-12 * 1e15,
    })
}

// The output must sit at the from-state's level when the window opens and at
// the to-state's when it closes, within 10% of VDD, and it must have moved
// exactly when the transition moves it. A bench that wrote the wrong state
// fails here instead of publishing its energies.
pub const LEVEL_SHARE: f64 = 0.1;

pub fn check_levels(transition: &Transition, kind: Kind, row: &Row, vdd: f64) -> Result<()> {
    let level = |high: bool| if high { vdd } else { 0.0 };
    let (start, end) = (level(kind.output(transition.from)), level(kind.output(transition.to)));
    let limit = LEVEL_SHARE * vdd;
    if !((row.v_start - start).abs() <= limit) {
        bail!("{transition}: output at {:.4} V when the window opens, the from-state gives {start} V", row.v_start);
    }
    if !((row.v_end - end).abs() <= limit) {
        bail!("{transition}: output at {:.4} V when the window closes, the to-state gives {end} V", row.v_end);
    }
    let moved = (row.v_end - row.v_start).abs() > 0.5 * vdd;
    if moved != row.output_change || row.output_change != transition.output_changes(kind) {
        bail!("{transition}: row says output change {}, the run moved it {}", row.output_change, moved);
    }
    Ok(())
}

// Largest entry and its index; ties keep the first.
pub fn largest(values: &[f64]) -> Option<(usize, f64)> {
    let mut best: Option<(usize, f64)> = None;
    for (index, &value) in values.iter().enumerate() {
        if value.is_nan() {
            return None;
        }
        if best.map_or(true, |(_, top)| value > top) {
            best = Some((index, value));
        }
    }
    best
}

// ----------------------------------------------------------------------------
// Whole ledger of a cell
// ----------------------------------------------------------------------------

pub fn run_ledger(
    bench: &LedgerBench,
    runner: &Runner,
    window_ps: f64,
    only: Option<&str>,
    leakage: &(dyn Fn(&State) -> Result<f64> + Sync),
) -> Result<Vec<Row>> {
    Ok(run_ledger_timed(bench, runner, window_ps, only, leakage)?.into_iter().map(|(row, _)| row).collect())
}

// Rows with the wall time of each bench run (s), on one thread each; a row
// served from the committed reference has no time
pub fn run_ledger_timed(
    bench: &LedgerBench,
    runner: &Runner,
    window_ps: f64,
    only: Option<&str>,
    leakage: &(dyn Fn(&State) -> Result<f64> + Sync),
) -> Result<Vec<(Row, Option<f64>)>> {
    let mut list = transitions(bench.spec.kind);
    if let Some(code) = only {
        list.retain(|t| t.to_string() == code);
        if list.is_empty() {
            bail!("{}: no transition {code}", bench.spec.name);
        }
    }
    rows_timed(bench, runner, window_ps, &list, "ledger", leakage)
}

// Rows of the listed transitions; `prefix` names the run decks
pub fn run_rows(
    bench: &LedgerBench,
    runner: &Runner,
    window_ps: f64,
    list: &[Transition],
    prefix: &str,
    leakage: &(dyn Fn(&State) -> Result<f64> + Sync),
) -> Result<Vec<Row>> {
    Ok(rows_timed(bench, runner, window_ps, list, prefix, leakage)?.into_iter().map(|(row, _)| row).collect())
}

fn rows_timed(
    bench: &LedgerBench,
    runner: &Runner,
    window_ps: f64,
    list: &[Transition],
    prefix: &str,
    leakage: &(dyn Fn(&State) -> Result<f64> + Sync),
) -> Result<Vec<(Row, Option<f64>)>> {
    let window = Window { start_ps: EVENT_PS - WINDOW_LEAD_PS, lengths_ps: vec![window_ps] };
    let kind = bench.spec.kind;
    list.par_iter()
        .map(|transition| {
            let deck = bench.deck(transition, &window)?;
            let name = format!("{prefix}_{}_{}", bench.spec.name, transition.to_string().replace('>', "_"));
            let served = runner.serves(&name)?;
            let started = std::time::Instant::now();
            let measures = runner.run(&name, &deck)?;
            let seconds = (!served).then(|| started.elapsed().as_secs_f64());
            let leak = leakage(&transition.to)?;
            let row = row_from(transition, transition.output_changes(kind), &measures, bench.context.corner.vdd, leak, window_ps)?;
            check_levels(transition, kind, &row, bench.context.corner.vdd)?;
            Ok((row, seconds))
        })
        .collect()
}

// Bench times of a ledger run: transition, seconds, for the benches that ran
pub fn write_seconds(path: &Path, rows: &[(Row, Option<f64>)]) -> Result<()> {
    let mut text = String::from("transition,seconds\n");
    for (row, seconds) in rows {
        if let Some(seconds) = seconds {
            writeln!(text, "{},{seconds:.4}", row.transition)?;
        }
    }
    write_text(path, &text)
}

pub fn read_seconds(path: &Path) -> Result<Vec<(String, f64)>> {
    let text = read_text(path, "bench times", "ledger")?;
    let mut found = Vec::new();
    for entry in read_csv_lines(path, &text, "transition,seconds", 2)? {
        let seconds = entry.fields[1].parse::<f64>().ok().filter(|s| s.is_finite() && *s > 0.0).ok_or_else(|| entry.garbled())?;
        found.push((entry.fields[0].to_string(), seconds));
    }
    if found.is_empty() {
        bail!("{}: no bench times", path.display());
    }
    Ok(found)
}

pub const CSV_HEADER: &str = "transition,output_change,e_input_fj,e_clock_fj,e_internal_fj,e_output_fj,e_total_fj,e_deck_fj,q_vdd_fc,q_vss_fc,i_peak_ua,t_event_ps,leak_nw,leak_window_fj,v_start,v_end";

pub fn write_csv(path: &Path, rows: &[Row]) -> Result<()> {
    let mut text = String::from(CSV_HEADER);
    text.push('\n');
    for row in rows {
        let delay = row.t_event.map(|t| format!("{t:.3}")).unwrap_or_default();
        writeln!(
            text,
            "{},{},{:.5},{:.5},{:.5},{:.5},{:.5},{:.5},{:.5},{:.5},{:.3},{},{:.5},{:.6},{:.6},{:.6}",
            row.transition, row.output_change as u8, row.e_input, row.e_clock, row.e_internal, row.e_output,
            row.e_total, row.e_deck, row.q_vdd, row.q_vss, row.i_peak, delay, row.leak_nw, row.leak_window,
            row.v_start, row.v_end
        )?;
    }
    write_text(path, &text)
}

// One transition alone goes to a file of its own, never over the whole ledger
pub fn file_name(cell: &str, engine: &str, only: Option<&str>) -> String {
    match only {
        None => format!("{cell}.{engine}.csv"),
        Some(code) => format!("{cell}.{engine}.only_{}.csv", code.replace('>', "_")),
    }
}

// A transition code as the ledger writes it: two 3-bit states joined by '>'
// Two state codes of equal length, three bits and up to two side pins
fn is_code(text: &str) -> bool {
    let Some((from, to)) = text.split_once('>') else {
        return false;
    };
    let bits = |code: &str| (3..=5).contains(&code.len()) && code.bytes().all(|b| b == b'0' || b == b'1');
    from.len() == to.len() && bits(from) && bits(to)
}

pub fn read_csv(path: &Path) -> Result<Vec<Row>> {
    let text = read_text(path, "ledger", "ledger")?;
    let mut rows: Vec<Row> = Vec::new();
    for entry in read_csv_lines(path, &text, CSV_HEADER, 16)? {
        let fields = &entry.fields;
        let garbled = || entry.garbled();
        let value = |index: usize| fields[index].parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(garbled);
        // a peak, a delay and leakage are never below zero
        let positive = |index: usize| value(index).and_then(|v| if v >= 0.0 { Ok(v) } else { Err(garbled()) });
        if !is_code(fields[0]) {
            return Err(anyhow::anyhow!("{}: `{}` is no transition code", entry.place, fields[0]));
        }
        if rows.iter().any(|r| r.transition == fields[0]) {
            return Err(anyhow::anyhow!("{}: transition {} given twice", entry.place, fields[0]));
        }
        rows.push(Row {
            transition: fields[0].to_string(),
            output_change: match fields[1] {
                "1" => true,
                "0" => false,
                _ => return Err(garbled()),
            },
            e_input: value(2)?,
            e_clock: value(3)?,
            e_internal: value(4)?,
            e_output: value(5)?,
            e_total: value(6)?,
            e_deck: value(7)?,
            q_vdd: value(8)?,
            q_vss: value(9)?,
            i_peak: positive(10)?,
            t_event: if fields[11].is_empty() { None } else { Some(positive(11)?) },
            leak_nw: positive(12)?,
            leak_window: positive(13)?,
            v_start: value(14)?,
            v_end: value(15)?,
        });
    }
    if rows.is_empty() {
        bail!("{}: ledger holds no rows", path.display());
    }
    Ok(rows)
}

// A whole ledger holds every transition of the cell exactly once
pub fn check_cell(spec: &CellSpec, rows: &[Row]) -> Result<()> {
    let expected: Vec<String> = transitions(spec.kind).iter().map(|t| t.to_string()).collect();
    for (k, row) in rows.iter().enumerate() {
        if !expected.contains(&row.transition) {
            bail!("{}: ledger row {} is {}, which is no transition of the cell", spec.name, k + 1, row.transition);
        }
        if rows[..k].iter().any(|r| r.transition == row.transition) {
            bail!("{}: ledger holds {} twice", spec.name, row.transition);
        }
    }
    if let Some(missing) = expected.iter().find(|code| !rows.iter().any(|r| &r.transition == *code)) {
        bail!("{}: ledger holds {} of {} rows, {missing} missing", spec.name, rows.len(), expected.len());
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::fs;
    use crate::states::Kind;

    fn measures(e_load: f64, e_deck: f64) -> Measures {
        let mut m = Measures::new();
        m.insert("q_data".into(), -1.5e-15);
        m.insert("q_data0".into(), -0.5e-15);
        m.insert("q_clock".into(), -2.25e-15);
        m.insert("q_clock0".into(), -0.25e-15);
        m.insert("q_cell".into(), -3.0e-15);
        m.insert("q_vss".into(), 2.5e-15);
        m.insert("e_load".into(), e_load);
        m.insert("e_deck".into(), e_deck);
        m.insert("i_cell_min".into(), -40e-6);
        m.insert("v_start".into(), 0.0);
        m.insert("v_end".into(), 0.7);
        m.insert("t_event".into(), 30e-12);
        m
    }

    #[test]
    fn total_subtracts_output_energy() {
        let t = Transition::parse("001>100", Kind::FlipFlopRising).unwrap();
        let e_load = 0.5e-15;
        let e_deck = 0.7 * 6.0e-15 - e_load;
        let row = row_from(&t, true, &measures(e_load, e_deck), 0.7, 0.0, 300.0).unwrap();
        assert!((row.e_total - (4.2 - 0.5)).abs() < 1e-9);
        assert!((row.i_peak - 40.0).abs() < 1e-9);
        assert_eq!(row.t_event, Some(30.0));
    }

    #[test]
    fn deck_total_mismatch_just_past_tolerance_fails() {
        let t = Transition::parse("001>100", Kind::FlipFlopRising).unwrap();
        let inside = 0.7 * 6.0e-15 - 0.5e-15 + 0.0009e-15;
        assert!(row_from(&t, true, &measures(0.5e-15, inside), 0.7, 0.0, 300.0).is_ok());
        let outside = 0.7 * 6.0e-15 - 0.5e-15 + 0.0011e-15;
        assert!(row_from(&t, true, &measures(0.5e-15, outside), 0.7, 0.0, 300.0).is_err());
    }

    #[test]
    fn missing_measure_fails() {
        let t = Transition::parse("001>100", Kind::FlipFlopRising).unwrap();
        let mut m = measures(0.5e-15, 0.7 * 6.0e-15 - 0.5e-15);
        m.remove("q_vss");
        assert!(row_from(&t, true, &m, 0.7, 0.0, 300.0).is_err());
        m = measures(0.5e-15, 0.7 * 6.0e-15 - 0.5e-15);
        m.remove("t_event");
        assert!(row_from(&t, true, &m, 0.7, 0.0, 300.0).is_err());
    }

    #[test]
    fn csv_round_trip_and_garble() {
        let t = Transition::parse("001>100", Kind::FlipFlopRising).unwrap();
        let row = row_from(&t, true, &measures(0.5e-15, 0.7 * 6.0e-15 - 0.5e-15), 0.7, 2e-10, 300.0).unwrap();
        let path = std::env::temp_dir().join("charge-ledger-ledger-test.csv");
        write_csv(&path, &[row.clone()]).unwrap();
        let back = read_csv(&path).unwrap();
        assert_eq!(back[0].transition, "001>100");
        assert!((back[0].e_total - row.e_total).abs() < 1e-4);
        let text = fs::read_to_string(&path).unwrap();
        fs::write(&path, text.replace("001>100,1,", "001>100,2,")).unwrap();
        assert!(read_csv(&path).is_err());
        assert!(read_csv(Path::new("/nonexistent/ledger.csv")).is_err());

        // NaN, infinite, negative where it cannot be, an unknown code, a repeated row, no rows
        let line = text.lines().nth(1).unwrap().to_string();
        let fields: Vec<&str> = line.split(',').collect();
        let with = |index: usize, value: &str| {
            let mut changed = fields.clone();
            changed[index] = value;
            format!("{CSV_HEADER}\n{}\n", changed.join(","))
        };
        for (index, value) in [(2, "NaN"), (6, "inf"), (10, "-1.0"), (11, "-3.0"), (12, "-0.1"), (0, "001>1x0"), (0, "0011>100"), (4, "0.5x")] {
            fs::write(&path, with(index, value)).unwrap();
            let error = read_csv(&path).unwrap_err().to_string();
            assert!(error.contains("charge-ledger-ledger-test.csv line 2"), "{index} {value}: {error}");
        }
        fs::write(&path, format!("{CSV_HEADER}\n{line}\n{line}\n")).unwrap();
        assert!(read_csv(&path).unwrap_err().to_string().contains("twice"));
        fs::write(&path, format!("{CSV_HEADER}\n")).unwrap();
        assert!(read_csv(&path).unwrap_err().to_string().contains("no rows"));
    }

    fn level_row(code: &str, v_start: f64, v_end: f64) -> (Transition, Row) {
        let t = Transition::parse(code, Kind::FlipFlopRising).unwrap();
        let mut m = measures(0.5e-15, 0.7 * 6.0e-15 - 0.5e-15);
        m.insert("v_start".into(), v_start);
        m.insert("v_end".into(), v_end);
        let row = row_from(&t, t.output_changes(Kind::FlipFlopRising), &m, 0.7, 0.0, 300.0).unwrap();
        (t, row)
    }

    #[test]
    fn output_levels_just_inside_and_past_ten_percent() {
        // 001>100 captures 0, so QN rises from 0 to VDD
        let (t, row) = level_row("001>100", 0.069, 0.631);
        check_levels(&t, Kind::FlipFlopRising, &row, 0.7).unwrap();
        let (t, row) = level_row("001>100", 0.071, 0.7);
        assert!(check_levels(&t, Kind::FlipFlopRising, &row, 0.7).unwrap_err().to_string().contains("001>100"));
        let (t, row) = level_row("001>100", 0.0, 0.629);
        assert!(check_levels(&t, Kind::FlipFlopRising, &row, 0.7).unwrap_err().to_string().contains("closes"));
        // a bench that left the cell in the other state
        let (t, row) = level_row("000>100", 0.7, 0.7);
        assert!(check_levels(&t, Kind::FlipFlopRising, &row, 0.7).is_ok());
        let (t, row) = level_row("000>100", 0.0, 0.0);
        assert!(check_levels(&t, Kind::FlipFlopRising, &row, 0.7).is_err());
        // the row's flag against the run
        let (t, mut row) = level_row("001>100", 0.0, 0.7);
        row.output_change = false;
        assert!(check_levels(&t, Kind::FlipFlopRising, &row, 0.7).unwrap_err().to_string().contains("output change"));
    }

    #[test]
    fn one_transition_never_takes_the_whole_ledger_file() {
        let whole = file_name("DFFHQNx1_ASAP7_75t_R", "ngspice", None);
        let one = file_name("DFFHQNx1_ASAP7_75t_R", "ngspice", Some("001>100"));
        assert_eq!(whole, "DFFHQNx1_ASAP7_75t_R.ngspice.csv");
        assert_ne!(one, whole);
        assert_ne!(one, file_name("DFFHQNx1_ASAP7_75t_R", "ngspice", Some("000>100")));
        assert_ne!(whole, file_name("DFFHQNx1_ASAP7_75t_R", "solver", None));
    }

    #[test]
    fn partial_or_doubled_ledgers_fail() {
        let spec = crate::bench::cell(crate::corners::Flavour::R, "DFFHQNx1_ASAP7_75t_R").unwrap();
        let rows: Vec<Row> = transitions(spec.kind)
            .iter()
            .map(|t| Row { transition: t.to_string(), ..level_row("001>100", 0.0, 0.7).1 })
            .collect();
        check_cell(&spec, &rows).unwrap();
        assert!(check_cell(&spec, &rows[1..]).unwrap_err().to_string().contains("missing"));
        let mut doubled = rows.clone();
        doubled[3].transition = doubled[2].transition.clone();
        assert!(check_cell(&spec, &doubled).unwrap_err().to_string().contains("twice"));
        let mut unknown = rows.clone();
        unknown[0].transition = "011>011".into();
        assert!(check_cell(&spec, &unknown).unwrap_err().to_string().contains("no transition"));
        assert!(check_cell(&spec, &[]).is_err());
    }

    #[test]
    fn largest_picks_in_both_orders() {
        assert_eq!(largest(&[12.0, 31.5]), Some((1, 31.5)));
        assert_eq!(largest(&[31.5, 12.0]), Some((0, 31.5)));
        assert_eq!(largest(&[]), None);
        assert_eq!(largest(&[1.0, f64::NAN]), None);
        // a tie keeps the first of the two, in either place
        assert_eq!(largest(&[3.0, 7.0, 7.0]), Some((1, 7.0)));
        assert_eq!(largest(&[7.0, 7.0, 3.0]), Some((0, 7.0)));
    }
}
