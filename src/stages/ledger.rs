// ============================================================================
// ledger.rs : state-transition ledger and D-to-Q delays of a cell
// ============================================================================

use crate::bench::{CellSpec, LedgerBench, SEARCH};
use crate::dq::{data_pins, flip_flop_minimum, latch_transparent, DataToOutput};
use crate::ledger::{check_cell, file_name, run_ledger_timed, write_csv, write_seconds};
use crate::session::Session;
use crate::states::{State, Toggle};
use anyhow::Result;
use rayon::prelude::*;
use std::fmt::Write as _;

pub fn run(session: &Session, spec: &CellSpec, only: Option<&str>, engine: &str) -> Result<()> {
    let runner = session.engine_runner(spec.name, engine)?;
    let setup = session.setup(spec)?;
    let ports = session.ports(spec)?;
    let bench = session.ledger_bench(spec, &setup, &ports);
    session.solve_leakage(&runner, spec)?;
    let leak = |state: &State| session.leakage_of(&runner, spec, state);
    let timed = run_ledger_timed(&bench, &runner.from_zero(), setup.window_ps, only, &leak)?;
    let rows: Vec<_> = timed.iter().map(|(row, _)| row.clone()).collect();
    if only.is_none() {
        check_cell(spec, &rows)?;
    }
    let folder = session.ledger_folder();
    let path = folder.join(file_name(spec.name, engine, only));
    write_csv(&path, &rows)?;
    let ran: Vec<f64> = timed.iter().filter_map(|(_, s)| *s).collect();
    let seconds: f64 = ran.iter().sum();
    let served = rows.len() - ran.len();
    let served = if served > 0 { format!(", {served} served from the committed reference") } else { String::new() };
    println!("ledger {} on {engine}: {} rows in {}, {seconds:.2} s of bench time over {} benches{served}", spec.name, rows.len(), path.display(), ran.len());
    if only.is_some() {
        return Ok(());
    }
    write_seconds(&folder.join(format!("{}.{engine}.seconds.csv", spec.name)), &timed)?;

    // D-to-Q delays
    let mut text = String::from("pin,data_edge,delay_ps,offset_ps,runs\n");
    let delay_bench = LedgerBench { tolerances: SEARCH, ..bench };
    let searches: Vec<(Toggle, bool)> = data_pins(spec.kind).into_iter().flat_map(|pin| [(pin, true), (pin, false)]).collect();
    let searches: Vec<DataToOutput> = searches
        .par_iter()
        .map(|&(pin, data_rising)| match spec.kind.transparent_level() {
            None => flip_flop_minimum(&delay_bench, &runner, pin, data_rising),
            Some(_) => latch_transparent(&delay_bench, &runner, data_rising),
        })
        .collect::<Result<Vec<_>>>()?;
    for found in searches {
        let edge = if found.data_rising { "rise" } else { "fall" };
        let offset = found.offset_ps.map(|o| format!("{o:.3}")).unwrap_or_default();
        writeln!(text, "{},{edge},{:.3},{offset},{}", found.pin, found.delay_ps, found.runs)?;
        let offset = found.offset_ps.map(|o| format!(", data {o:.3} ps ahead")).unwrap_or_default();
        println!("ledger {}: {}-to-Q, data {edge}, {:.3} ps{offset} ({} runs)", spec.name, found.pin, found.delay_ps, found.runs);
    }
    std::fs::write(folder.join(format!("{}.{engine}.dq.csv", spec.name)), text)?;
    Ok(())
}
