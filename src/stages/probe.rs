// ============================================================================
// probe.rs : the probe rows of tests/cases/probes.txt on ngspice
// ============================================================================

use crate::bench::{toggle_pin, CellSpec};
use crate::constraint::{conditions, constrained_pins, Condition, near_seed, sampling_edge_rising, timing_type, Check, ConstraintBench, Entry, Searcher, FIRST_DECAY_PS, LATCH_TIMELINE, PROBE_LATCH_TIMELINE};
use crate::liberty::parse::read_library;
use crate::probe::{agreement, capacitance, parse, push_out, verdict, written_capacitance, written_constraint, Measured, Probe, Row};
use crate::states::{State, Transition};
use crate::timing::edge_cap;
use crate::session::Session;
use anyhow::{bail, Context as _, Result};
use rayon::prelude::*;
use std::fs;
use std::path::Path;

pub fn run(session: &Session, file: &Path) -> Result<()> {
    let text = fs::read_to_string(file).with_context(|| format!("probe file {} missing", file.display()))?;
    let rows = parse(&text, &file.display().to_string())?;
    let lib = read_library(session.liberty_path())?;
    let results = rows
        .par_iter()
        .map(|row| measure(session, &lib, row).with_context(|| format!("{}:{}: {}", file.display(), row.line, row.text)).map(|m| (row.clone(), m)))
        .collect::<Result<Vec<_>>>()?;
    verdict(&results)
}

// The one condition under which `pin` reaches the storage (SE low for a
// clock gate's ENA, ENA low for its SE); a pin searched under several is
// not a probe's
fn only_condition(spec: &CellSpec, pin: &str) -> Result<Condition> {
    let toggle = constrained_pins(spec.kind).into_iter().find(|&p| toggle_pin(p, spec) == pin).with_context(|| format!("{} has no constrained pin {pin}", spec.name))?;
    match conditions(spec.kind, toggle)?.as_slice() {
        [one] => Ok(one.clone()),
        list => bail!("{} pin {pin} has {} conditions, and a probe takes one", spec.name, list.len()),
    }
}

fn measure(session: &Session, lib: &crate::liberty::parse::Group, row: &Row) -> Result<Measured> {
    match &row.probe {
        Probe::GateHoldPushOut { cell, pin, pin_slew_ps, clock_slew_ps } => {
            let spec = session.cell(cell)?;
            let condition = only_condition(&spec, pin)?;
            let kind = timing_type(Check::Hold, sampling_edge_rising(spec.kind));
            let written = written_constraint(lib, spec.name, pin, spec.clock, &kind, false, *pin_slew_ps, *clock_slew_ps)?;
            let setup = session.setup(&spec)?;
            let ports = session.ports(&spec)?;
            let runner = session.runner("probe")?;
            let bench = ConstraintBench { context: &session.context, runner: &runner, spec, ports: &ports, load_ff: setup.load_ff, condition, tag: "_probe".to_string(), latch: LATCH_TIMELINE };
            let entry = Entry { check: Check::Hold, data_rising: false, data_slew_ps: *pin_slew_ps, clock_slew_ps: *clock_slew_ps };
            let (settled_ps, at_entry_ps) = bench.gate_delays(&entry, written)?;
            push_out(settled_ps, at_entry_ps, written)
        }
        Probe::LatchSetupSearch { cell, pin, rising, pin_slew_ps, clock_slew_ps } => {
            let spec = session.cell(cell)?;
            if spec.kind.transparent_level().is_none() {
                bail!("{} is not a latch", spec.name);
            }
            let condition = only_condition(&spec, pin)?;
            let kind = timing_type(Check::Setup, sampling_edge_rising(spec.kind));
            let written = written_constraint(lib, spec.name, pin, spec.clock, &kind, *rising, *pin_slew_ps, *clock_slew_ps)?;
            let setup = session.setup(&spec)?;
            let ports = session.ports(&spec)?;
            let runner = session.runner("probe")?;
            let bench = ConstraintBench { context: &session.context, runner: &runner, spec, ports: &ports, load_ff: setup.load_ff, condition, tag: "_probe_cycled".to_string(), latch: PROBE_LATCH_TIMELINE };
            let entry = Entry { check: Check::Setup, data_rising: *rising, data_slew_ps: *pin_slew_ps, clock_slew_ps: *clock_slew_ps };
            let searcher = Searcher::new(bench);
            let found = searcher.search(&entry, near_seed(written, FIRST_DECAY_PS), searcher.budget(&entry)?)?;
            if !found.settled {
                bail!("the ngspice search did not close within its {} runs; it passes at {:.3} ps", found.budget, found.offset_ps);
            }
            agreement(written, found.offset_ps)
        }
        Probe::PinCapacitance { cell, pin, state } => {
            let spec = session.cell(cell)?;
            let toggle = spec.kind.toggles().into_iter().find(|&p| toggle_pin(p, &spec) == pin).with_context(|| format!("{} has no input pin {pin}", spec.name))?;
            let from = State::parse(state).filter(|s| s.sides == spec.kind.sides() && spec.kind.legal(*s)).with_context(|| format!("{state} is not a legal state code of {}", spec.name))?;
            if from.level(toggle) {
                bail!("{pin} is high in {state}, and the row's state is the one before its rise");
            }
            let rise = Transition { from, to: spec.kind.next(from, toggle), toggle };
            let fall = Transition { from: rise.to, to: spec.kind.next(rise.to, toggle), toggle };
            let setup = session.setup(&spec)?;
            let ports = session.ports(&spec)?;
            let runner = session.runner("probe")?;
            let measured = (
                edge_cap(&session.context, &runner, &spec, &ports, setup.load_ff, &rise)?,
                edge_cap(&session.context, &runner, &spec, &ports, setup.load_ff, &fall)?,
            );
            capacitance(written_capacitance(lib, spec.name, pin)?, measured)
        }
    }
}
