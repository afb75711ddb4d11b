// ============================================================================
// timing_sample.rs : Liberty tables of both engines at sample points
// ============================================================================

use crate::bench::{edge_word, toggle_pin, CellSpec};
use crate::constraint::{LATCH_TIMELINE, condition_path, conditions, constrained_pins, interpolate, near_seed, point_seed, read_cell, timing_type, CellConstraints, ConstraintBench, ConstraintTable, Entry, Searcher, FIRST_DECAY_PS};
use crate::liberty::header::cell_delay_index;
use crate::liberty::parse::read_library;
use crate::power::run_hidden;
use crate::session::{listed_constraint_misses, Session, LIBERTY_ENGINE};
use crate::states::State;
use crate::timing::{run_arcs, CellTiming};
use crate::timing_sample::{compare_point, constraint_checks, constraint_points, hidden_check, largest_settled, markdown, points, verdict, worst, Check, ConstraintPoint};
use anyhow::{bail, Context as _, Result};
use rayon::prelude::*;

// Every arc, hidden-power group and constraint table of every cell at the
// sample points of its index, on both engines, held to the Liberty limits
pub fn run(session: &Session, cells: &[CellSpec], command: &str) -> Result<()> {
    let context = &session.context;
    let kit_library = read_library(context.seq_library())?;
    let mut checks = Vec::new();
    for spec in cells {
        let (slews, loads) = cell_delay_index(&kit_library, spec.name)?;
        let setup = session.setup(spec)?;
        let ports = session.ports(spec)?;
        let runners = [session.engine_runner(spec.name, "ngspice")?, session.engine_runner(spec.name, "solver")?];

        // arcs, points side by side, each in its worker's own folder
        let found = points(&slews, &loads)?
            .into_par_iter()
            .map(|(slew, load, place)| {
                let mut arcs = Vec::new();
                for runner in &runners {
                    let leak = |state: &State| session.leakage_of(runner, spec, state);
                    arcs.push(run_arcs(context, runner, spec, &ports, &[slew], &[load], setup.window_ps, &leak)?);
                }
                compare_point(spec.name, slew, load, place, &arcs[0], &arcs[1], context.corner.vdd)
            })
            .collect::<Result<Vec<_>>>()?;
        checks.extend(found.into_iter().flatten());

        checks.extend(hidden_sample(session, spec, &slews)?);
        checks.extend(constraint_sample(session, spec)?);
    }
    let text = session.name_ngspice_source(&markdown(session.corner(), command, &checks)?);
    let path = session.report_path("timing_sample");
    crate::files::write_text(&path, &text)?;
    if let Some(worst) = worst(checks.iter()) {
        println!("timing sample: {} figures, worst {:.3} of its limit, {}; {}", checks.len(), worst.ratio(), worst.describe(), path.display());
    }
    verdict(&checks)
}

// Hidden power at the smallest, middle and largest slew of the index, run
// on ngspice and held to the written (solver) figure
fn hidden_sample(session: &Session, spec: &CellSpec, slews: &[f64]) -> Result<Vec<Check>> {
    let context = &session.context;
    let vdd = context.corner.vdd;
    let setup = session.setup(spec)?;
    let ports = session.ports(spec)?;
    let written = CellTiming::read(&session.timing_path(spec, LIBERTY_ENGINE))?;
    if written.slews != slews {
        bail!("{}: written hidden power on {:?} ps, the kit's index is {slews:?} ps", spec.name, written.slews);
    }
    let chosen = [0, slews.len() / 2, slews.len() - 1];
    let places = ["smallest", "middle", "largest"];
    let sample: Vec<f64> = chosen.iter().map(|&k| slews[k]).collect();
    let runner = session.engine_runner(spec.name, "ngspice")?;
    let leak = |state: &State| session.leakage_of(&runner, spec, state);
    let simulated = run_hidden(context, &runner, spec, &ports, &sample, setup.load_ff, setup.window_ps, &leak)?;
    if simulated.len() != written.hidden.len() {
        bail!("{}: {} hidden-power groups on ngspice, {} written", spec.name, simulated.len(), written.hidden.len());
    }
    let mut checks = Vec::new();
    for group in &simulated {
        let ours = written
            .hidden
            .iter()
            .find(|h| h.pin == group.pin && h.when == group.when && h.rising == group.rising)
            .with_context(|| format!("{}: hidden power of {} when {} is not written", spec.name, group.pin, group.when))?;
        let label = format!("{} {} when {}", group.pin, edge_word(group.rising), group.when);
        for (point, &k) in chosen.iter().enumerate() {
            let ngspice = group.charges.liberty_fj(point, vdd, 0.0);
            let solver = ours.charges.liberty_fj(k, vdd, 0.0);
            checks.push(hidden_check(spec.name, &label, slews[k], places[point], ngspice, solver));
        }
    }
    Ok(checks)
}

// Every written setup and hold table at its sample points. Each condition of
// the pin is searched on the solver from its own table, and on ngspice from
// the solver's answer. The figure is the largest over the conditions, as
// the table's entries are.
fn constraint_sample(session: &Session, spec: &CellSpec) -> Result<Vec<Check>> {
    let context = &session.context;
    let setup = session.setup(spec)?;
    let ports = session.ports(spec)?;
    let folder = session.timing_folder();
    let runners = [session.engine_runner(spec.name, "solver")?, session.engine_runner(spec.name, "ngspice")?];
    let mut checks = Vec::new();
    for merged in read_cell(&folder, spec, LIBERTY_ENGINE, &listed_constraint_misses(spec)?)? {
        let pin = constrained_pins(spec.kind)
            .into_iter()
            .find(|&p| toggle_pin(p, spec) == merged.pin)
            .with_context(|| format!("{} has no constrained pin {}", spec.name, merged.pin))?;
        let list = conditions(spec.kind, pin)?;
        let several = list.len() > 1;
        let mut own: Vec<CellConstraints> = Vec::new();
        for number in 0..list.len() {
            let path = condition_path(&folder, spec, LIBERTY_ENGINE, pin, number);
            own.push(if several { CellConstraints::read(&path)? } else { merged.clone() });
        }
        let searchers: Vec<[Searcher; 2]> = list
            .iter()
            .enumerate()
            .map(|(number, condition)| {
                let tag = if several { format!("_sample_c{number}") } else { "_sample".to_string() };
                [0, 1].map(|k| Searcher::new(ConstraintBench { context, runner: &runners[k], spec: *spec, ports: &ports, load_ff: setup.load_ff, condition: condition.clone(), tag: tag.clone(), latch: LATCH_TIMELINE }))
            })
            .collect();
        let sample_points = constraint_points(&merged.index_ps)?;
        let jobs: Vec<(&ConstraintTable, (f64, f64, &'static str, Option<(usize, usize)>))> =
            merged.tables.iter().flat_map(|table| sample_points.iter().map(move |point| (table, *point))).collect();
        let entries: Vec<Entry> = jobs.iter().map(|&(table, (data_ps, clock_ps, ..))| Entry { check: table.check, data_rising: table.data_rising, data_slew_ps: data_ps, clock_slew_ps: clock_ps }).collect();
        for pair in &searchers {
            for searcher in pair {
                searcher.prepare_references(&entries)?;
            }
        }
        let found = jobs
            .par_iter()
            .map(|&(table, (data_ps, clock_ps, place, grid))| {
                let e = Entry { check: table.check, data_rising: table.data_rising, data_slew_ps: data_ps, clock_slew_ps: clock_ps };
                let (mut solver, mut ngspice) = (Vec::new(), Vec::new());
                for (number, [on_solver, on_ngspice]) in searchers.iter().enumerate() {
                    let (seed_index, seed_table) = match own[number].table(table.check, table.data_rising) {
                        Ok(found) => (&own[number].index_ps, found),
                        Err(_) => (&merged.index_ps, table),
                    };
                    let start = point_seed(seed_table, seed_index, data_ps, clock_ps, FIRST_DECAY_PS)?;
                    let first = on_solver.search(&e, start, on_solver.budget(&e)?)?;
                    // ngspice starts from the solver's answer; a served
                    // reference gives the start of its own run, so that the
                    // same points are built again whatever the solver finds
                    let key = format!("{}:{}:{number}:{}:{}:{data_ps}:{clock_ps}", spec.name, merged.pin, e.check.word(), edge_word(e.data_rising));
                    let (guess_ps, decay_ps) = match &session.reference {
                        Some(reference) => reference.seed(&key, first.offset_ps, first.decay_ps)?,
                        None => (first.offset_ps, first.decay_ps),
                    };
                    let second = on_ngspice.search(&e, near_seed(guess_ps, decay_ps), on_ngspice.budget(&e)?)?;
                    solver.push((first.offset_ps, first.settled));
                    ngspice.push((second.offset_ps, second.settled));
                }
                let place_of = |engine: &str| format!("{} pin {} {:?} at {data_ps} ps, {clock_ps} ps on {engine}", spec.name, merged.pin, e);
                let solver = largest_settled(&solver).with_context(|| place_of("the solver"))?;
                let ngspice = largest_settled(&ngspice).with_context(|| place_of("ngspice"))?;
                let size = merged.index_ps.len();
                let written = match grid {
                    Some((i, j)) => table.values_ps[i * size + j],
                    None => interpolate(&merged.index_ps, &table.values_ps, data_ps, clock_ps)?,
                };
                Ok(ConstraintPoint {
                    cell: spec.name.to_string(),
                    table: format!("{} {} {}", merged.pin, timing_type(table.check, merged.sampling_rising), edge_word(table.data_rising)),
                    check: table.check.word(),
                    data_ps,
                    clock_ps,
                    place,
                    written,
                    solver,
                    ngspice,
                })
            })
            .collect::<Result<Vec<_>>>()?;
        let runs: usize = searchers.iter().map(|pair| pair[1].runs()).sum();
        println!("timing sample {} pin {}: {} points of {} tables, {runs} ngspice runs", spec.name, merged.pin, sample_points.len(), merged.tables.len());
        checks.extend(found.iter().flat_map(constraint_checks));
    }
    Ok(checks)
}
