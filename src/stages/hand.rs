// ============================================================================
// hand.rs : hand calculations against the stored results
// ============================================================================

use crate::hand::{ideal_capacitor, input_energy, load_share, output_energy};
use crate::ledger::{check_cell, read_csv};
use crate::liberty::parse::read_library;
use crate::session::{Session, LIBERTY_ENGINE};
use crate::setup::repeat_window_proof;
use crate::states::Transition;
use crate::timing::CellTiming;
use anyhow::{Context as _, Result};
use rayon::prelude::*;

pub fn run(session: &Session) -> Result<()> {
    let context = &session.context;
    let vdd = context.corner.vdd;
    let folder = session.ledger_folder();
    let runner = session.runner("hand")?;
    ideal_capacitor(context, &runner)?;
    for (base, rising, falling) in [("DFFHQNx1", "001>100", "010>111"), ("DHLx1", "010>111", "111>100")] {
        let spec = session.cell(base)?;
        let setup = session.setup(&spec)?;
        let rows = read_csv(&folder.join(format!("{}.ngspice.csv", spec.name)))?;
        check_cell(&spec, &rows)?;
        output_energy(&rows, spec.kind, setup.load_ff, vdd, rising, falling).with_context(|| format!("{} output energy", spec.name))?;
    }

    // load's share of the written internal power against a hand calculation at 80 ps
    let lib = read_library(session.liberty_path())?;
    let spec = session.cell("DFFHQNx1")?;
    let timing = CellTiming::read(&session.timing_path(&spec, LIBERTY_ENGINE))?;

    // data rise of DFFHQNx1 against the D pin's capacitance times VDD squared
    let rows = read_csv(&folder.join(format!("{}.ngspice.csv", spec.name)))?;
    let row = rows.iter().find(|r| r.transition == "000>010").context("DFFHQNx1 ledger has no 000>010")?;
    let pin = timing.caps.iter().find(|c| c.pin == spec.data).context("DFFHQNx1 timing has no D capacitance")?;
    let expected = input_energy(row, pin.rise, vdd)?;
    println!("hand: {} 000>010 e_input {:.4} fJ against D's {:.4} fF times VDD squared, {expected:.4} fJ", spec.name, row.e_input, pin.rise);
    load_share(&spec, &timing, &lib, vdd, 80.0)?.check(&format!("{} {}-to-{} at 80 ps", spec.name, spec.clock, spec.output))?;

    // window doubling repeated on ngspice, on the transitions with the
    // longest stack-node tails, against the length that setup picked
    let proofs = [("DFFHQNx1", "100>000"), ("DFFHQNx1", "010>111"), ("DHLx1", "100>000")];
    let moves = proofs
        .par_iter()
        .map(|(base, code)| {
            let spec = session.cell(base)?;
            let name = spec.name;
            let setup = session.setup(&spec)?;
            let ports = session.ports(&spec)?;
            let bench = session.ledger_bench(&spec, &setup, &ports);
            let transition = Transition::parse(code, spec.kind).with_context(|| format!("{name} has no transition {code}"))?;
            let leak = session.leakage_of(&runner, &spec, &transition.to)?;
            repeat_window_proof(&bench, &runner, &transition, setup.window_ps, leak).map(|moved| (name, code, setup.window_ps, moved))
        })
        .collect::<Result<Vec<_>>>()?;
    for (name, code, window, moved) in moves {
        println!("hand: {name} {code}, doubling the {window} ps window moves no energy by more than {moved:.5} fJ");
    }
    Ok(())
}
