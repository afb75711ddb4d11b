// ============================================================================
// all.rs : every stage of the chosen libraries
// ============================================================================

use crate::bench::{self, CellSpec};
use crate::corners::{Flavour, CORNER_NAMES};
use crate::engine::{kinds_since, solver_kinds, solver_seconds, Work};
use crate::files::write_text;
use crate::engine::Runner;
use crate::reference::{facts as reference_facts, relative_difference, renew_command, Mode, Reference, FOLDER as REFERENCE_FOLDER, SAMPLE};
use crate::session::{chosen, commit, require_built, Session, LIBERTY_ENGINE, WRITTEN};
use crate::setup::SetupCheck;
use crate::stages::{compare, constraint, converge, devices, flavours, ledger, liberty, patterns, report, setup, solver_proof, sweep, timing, timing_sample, timed};
use anyhow::{bail, Context as _, Result};
use rayon::prelude::*;
use std::fmt::Write as _;
use std::path::Path;
use std::sync::Arc;

pub const SOLVER_POINTS: &str = "tests/cases/solver_points.txt";

// Libraries as (flavour, corner). With neither named, every library written
// by default; a library named that is not built is an error naming its
// pending rows.
pub fn libraries(corners: &[String], flavours: &[String]) -> Result<Vec<(Flavour, &'static str)>> {
    let corner_names: Vec<&'static str> = if corners.is_empty() { CORNER_NAMES.to_vec() } else { corners.iter().map(|c| crate::corners::corner_name(c)).collect::<Result<_>>()? };
    let flavour_names: Vec<Flavour> = if flavours.is_empty() { Flavour::ALL.to_vec() } else { flavours.iter().map(|f| Flavour::parse(f)).collect::<Result<_>>()? };
    let mut found = Vec::new();
    for flavour in flavour_names {
        for corner in &corner_names {
            if corners.is_empty() && flavours.is_empty() && !WRITTEN.contains(&(flavour, *corner)) {
                continue;
            }
            require_built(flavour, corner)?;
            found.push((flavour, *corner));
        }
    }
    Ok(found)
}

// The stages of one cell after its set-up. The ngspice reference and the
// solver's tables are two chains that share nothing, so they run side by
// side, and the cells run side by side as well, so that the long runs of
// one cell never leave a core idle.
fn cell_chains(session: &Session, spec: &CellSpec) -> Result<()> {
    let reference = || -> Result<()> {
        timed(&format!("ledger {} on ngspice", spec.name), || ledger::run(session, spec, None, "ngspice"))?;
        timed(&format!("converge {}", spec.name), || converge::run(session, spec))?;
        timed(&format!("patterns {}", spec.name), || patterns::run(session, spec))?;
        Ok(())
    };
    let published = || -> Result<()> {
        timed(&format!("ledger {} on the solver", spec.name), || ledger::run(session, spec, None, "solver"))?;
        timed(&format!("timing {} on the solver", spec.name), || timing::run(session, spec, LIBERTY_ENGINE))?;
        timed(&format!("constraint {} on the solver", spec.name), || constraint::run(session, spec, LIBERTY_ENGINE))?;
        Ok(())
    };
    let (reference, published) = rayon::join(reference, published);
    reference.and(published)
}

// The command line as the reference tables and the reports name it
fn command_line() -> String {
    let mut words = vec!["charge-ledger".to_string()];
    words.extend(std::env::args().skip(1));
    words.join(" ")
}

// `reference` is "full" to run every ngspice deck and write the library's
// reference, or "committed" to serve the committed one. Cells are named by
// full or base name, and each library takes its own flavour's.
pub fn run(build: &Path, names: &[String], corners: &[String], flavours: &[String], reference: &str) -> Result<()> {
    let full = match reference {
        "full" => true,
        "committed" => false,
        other => bail!("--reference {other}: give full or committed"),
    };
    let command = command_line();
    let mut costs = Vec::new();
    let mut jobs = Vec::new();
    for (flavour, corner) in libraries(corners, flavours)? {
        jobs.push((flavour, corner, chosen(flavour, names)?));
    }
    for (flavour, corner, cells) in jobs {
        let cells = cells.as_slice();
        let mut session = Session::open(build, corner, flavour.name())?;
        let library = format!("{}_{corner}", flavour.name());
        let folder = Path::new(REFERENCE_FOLDER).join(&library);
        let renew = renew_command(corner, flavour.name());
        let facts = reference_facts(&session.context.kit.osdi())?;
        let vdd = session.context.corner.vdd;
        let served = if full {
            // A full run of some cells runs their decks on ngspice but writes
            // no reference, because its tables replace the whole committed one.
            let mut recorded = Reference::record(&library, vdd, &folder, &renew, facts);
            recorded.writes_tables = cells.len() == bench::cells(flavour).len();
            recorded
        } else {
            let sample = std::fs::read_to_string(SAMPLE).with_context(|| format!("{SAMPLE} missing"))?;
            let served = Reference::replay(&library, vdd, &folder, &renew, facts, &sample, SAMPLE)?;
            println!("reference {library}: served from {}, made by `{}` at commit {}", folder.display(), served.made_by.as_ref().map(|m| m.command.as_str()).unwrap_or_default(), served.made_by.as_ref().map(|m| m.commit.as_str()).unwrap_or_default());
            served
        };
        session.reference = Some(Arc::new(served));
        let session = session;
        let solver_before = solver_seconds();
        let kinds_before = solver_kinds();
        let started = std::time::Instant::now();

        timed("sweep", || sweep::run(&session, &[]))?;
        let (checked, set_up) = rayon::join(
            || timed("devices", || devices::run(&session, &[])),
            || timed("setup", || cells.par_iter().map(|spec| setup::run(&session, std::slice::from_ref(spec))).collect::<Result<Vec<_>>>()),
        );
        checked?;
        let setup_checks: Vec<SetupCheck> = set_up?.into_iter().flatten().collect();
        let (proof, chains) = rayon::join(
            || timed("solver-proof", || solver_proof::run(&session, Path::new(SOLVER_POINTS))),
            || cells.par_iter().map(|spec| cell_chains(&session, spec)).collect::<Result<Vec<_>>>(),
        );
        proof?;
        chains?;
        timed("pattern sums of the solver's ledger", || cells.par_iter().map(|spec| patterns::solver_sums(&session, spec)).collect::<Result<Vec<_>>>())?;
        timed("compare", || compare::run(&session, cells, &command))?;
        timed("timing sample on both engines", || timing_sample::run(&session, cells, &command))?;
        timed("liberty", || liberty::run(&session, cells, LIBERTY_ENGINE))?;
        timed("report", || report::run(&session, cells, &command))?;
        costs.push(flavours::library_cost(&session, cells)?);

        let reference = session.reference.as_deref().context("the session lost its reference")?;
        if full && reference.writes_tables {
            let written = reference.write(&commit()?, &command)?;
            println!("reference {library}: {} rows in {} tables under {}", reference.rows_recorded(), written.len(), folder.display());
        } else if full {
            println!("reference {library}: {} rows of {} cells ran on ngspice and were not written, because the reference holds every cell", reference.rows_recorded(), cells.len());
        } else {
            let names: Vec<&str> = cells.iter().map(|spec| spec.name).collect();
            reference.check_sample_ran(&names)?;
            two_workers(&session, reference)?;
        }
        let solver_core_seconds = solver_seconds() - solver_before;
        let kinds = kinds_since(&kinds_before, &solver_kinds());
        let text = reference_report(reference, &setup_checks, &command, solver_core_seconds, &kinds, started.elapsed().as_secs_f64())?;
        write_text(&session.report_path("reference"), &text)?;
        for (kind, work) in &kinds {
            println!("solver work of {library}, {kind} decks: {} runs, {:.0} core-seconds, {} steps, {} Newton iterations", work.runs, work.seconds, work.steps, work.iterations);
        }
        println!("solver work of {library}: {solver_core_seconds:.0} core-seconds");
    }

    // what a faster flavour costs, at each corner run
    let mut corners_run: Vec<String> = costs.iter().map(|cost| cost.corner.clone()).collect();
    corners_run.sort();
    corners_run.dedup();
    for corner in corners_run {
        let text = flavours::report(&corner, &costs, &command, &commit()?)?;
        write_text(Path::new(&format!("reports/flavours_{corner}.md")), &text)?;
    }
    Ok(())
}

// One sampled DFFHQNx1 bench twice more, at once, each on a thread and run
// folder of its own, to show how far two workers' runs of one deck differ
fn two_workers(session: &Session, reference: &Reference) -> Result<()> {
    let (name, deck) = reference.workers_deck().context("the sample ran no DFFHQNx1 ledger bench")?;
    let runner = Runner::new(&session.runs, &session.job("reference-workers"), &session.context.kit.osdi())?;
    let (first, second) = std::thread::scope(|scope| {
        let first = scope.spawn(|| runner.run(&name, &deck));
        let second = scope.spawn(|| runner.run(&name, &deck));
        (first.join(), second.join())
    });
    let panicked = || anyhow::anyhow!("{name}: a run on its own worker panicked");
    let (first, second) = (first.map_err(|_| panicked())??, second.map_err(|_| panicked())??);
    let difference = relative_difference(&first, &second)?;
    println!("reference: two runs of {name} on two workers differ by {difference:e} at most");
    *reference.workers.lock().unwrap() = Some((name, difference));
    Ok(())
}

// ----------------------------------------------------------------------------
// Report of the reference in use
// ----------------------------------------------------------------------------

pub fn reference_report(reference: &Reference, setups: &[SetupCheck], command: &str, solver_core_seconds: f64, kinds: &[(String, Work)], wall_seconds: f64) -> Result<String> {
    let mut out = String::new();
    let library = &reference.library;
    writeln!(out, "# ngspice reference of {library} and its sample")?;
    writeln!(out, "\nWritten by `{command}` at commit {}. Generated; do not edit.", commit()?)?;
    match (&reference.mode, &reference.made_by) {
        (Mode::Record, _) if reference.writes_tables => writeln!(out, "\nThis run ran every ngspice deck of the library and wrote them to `{}`. No sample was run again, because every deck ran.", reference.folder.display())?,
        (Mode::Record, _) => writeln!(out, "\nThis run ran every ngspice deck of the cells below and wrote no reference, because a reference in `{}` holds every cell of the library.", reference.folder.display())?,
        (Mode::Replay, Some(made)) => {
            writeln!(out, "\nThe ngspice figures of this run are served from `{}`. The tables were made by `{}` at commit {}, on a host whose ngspice DFFHQNx1 ledger bench took {:.2} s. Before any deck was served, ngspice's version line, the OSDI model and the `.spiceinit` text were held to each table's header. Every deck of the run was built and its digest held to its row.", reference.folder.display(), made.command, made.commit, made.bench_seconds)?;
            writeln!(out, "\n| Simulator fact | Committed and found |\n|---|---|")?;
            writeln!(out, "| ngspice | {} |", made.facts.ngspice)?;
            writeln!(out, "| OSDI model, SHA-256 | `{}` |", made.facts.osdi)?;
            writeln!(out, "| `.spiceinit`, SHA-256 | `{}` |", made.facts.spiceinit)?;
            let runs = reference.sampled();
            writeln!(out, "\n## 1. Sample run again on ngspice\n\nEach deck of `{SAMPLE}` for {library} ran again on ngspice. Every measure it prints must equal its reference row within one hundredth of the limit of the figure that it feeds (section 7 of the architecture). The last column gives the largest move as a fraction of that hundredth.\n")?;
            writeln!(out, "| Deck | Table | ngspice time | Largest move | Measure |\n|---|---|---:|---:|---|")?;
            for run in &runs {
                let measure = if run.measure.is_empty() { "(no measure)" } else { run.measure.as_str() };
                writeln!(out, "| {} | {} | {:.2} s | {:.3} | {measure} |", run.name, run.table, run.seconds, run.fraction)?;
            }
            match reference.workers.lock().unwrap().clone() {
                Some((deck, difference)) if difference == 0.0 => writeln!(out, "\nTwo more runs of {deck} at once, each on a thread and run folder of its own, gave the same value of every measure.")?,
                Some((deck, difference)) => writeln!(out, "\nTwo more runs of {deck} at once, each on a thread and run folder of its own, differ by at most {difference:.2e} of a measure's value.")?,
                None => bail!("the report of {library} has no two-worker runs"),
            }
        }
        (Mode::Replay, None) => bail!("the served reference of {library} has no header"),
    }
    writeln!(out, "\n## 2. Bench set-up on the solver\n\nThe solver measures the INVx1 input capacitance, sizes the clock buffer and doubles the window itself. It is held to the set-up of the ngspice reference within 2% or 0.01 fF and 2% or 1 ps, with the same fin counts and window. The last column gives the largest error over its limit.\n")?;
    writeln!(out, "| Cell | INVx1 input, ngspice | solver | Clock rise, ngspice | solver | Clock fall, ngspice | solver | Fins | Window | Worst |\n|---|---:|---:|---:|---:|---:|---:|---|---:|---:|")?;
    for check in setups {
        let (ngspice, solver) = (&check.committed, &check.solver);
        writeln!(
            out,
            "| {} | {:.4} fF | {:.4} fF | {:.2} ps | {:.2} ps | {:.2} ps | {:.2} ps | n{} p{} | {} ps | {:.3} |",
            check.cell,
            ngspice.invx1_input_cap_ff,
            solver.invx1_input_cap_ff,
            ngspice.clock_slew_rise_ps,
            solver.clock_slew_rise_ps,
            ngspice.clock_slew_fall_ps,
            solver.clock_slew_fall_ps,
            ngspice.clock_nfin,
            ngspice.clock_pfin,
            ngspice.window_ps,
            check.worst
        )?;
    }
    writeln!(out, "\n## 3. Solver work\n\nThe solver's runs of this library took {solver_core_seconds:.0} core-seconds, summed over every solver run of every stage, in {wall_seconds:.0} s of wall time on {} workers. By kind of deck (the words of its name before the cell):\n", rayon::current_num_threads())?;
    writeln!(out, "| Decks | Runs | Core-seconds | Share | Steps a run | Newton iterations a step | Milliseconds a step |\n|---|---:|---:|---:|---:|---:|---:|")?;
    let mut sorted = kinds.to_vec();
    sorted.sort_by(|a, b| b.1.seconds.total_cmp(&a.1.seconds).then_with(|| a.0.cmp(&b.0)));
    for (kind, work) in &sorted {
        let per_step = |value: f64| if work.steps > 0 { format!("{value:.2}") } else { "-".to_string() };
        writeln!(
            out,
            "| {kind} | {} | {:.0} | {:.1}% | {:.0} | {} | {} |",
            work.runs,
            work.seconds,
            100.0 * work.seconds / solver_core_seconds.max(f64::MIN_POSITIVE),
            work.steps as f64 / work.runs as f64,
            per_step(work.iterations as f64 / work.steps as f64),
            per_step(1e3 * work.seconds / work.steps as f64)
        )?;
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn default_libraries_are_the_built_ones() {
        assert_eq!(libraries(&[], &[]).unwrap(), WRITTEN.to_vec());
        assert_eq!(libraries(&["tt".into()], &["R".into()]).unwrap(), vec![(Flavour::R, "tt")]);
    }

    #[test]
    fn a_library_named_but_not_built_fails() {
        let error = libraries(&["ff".into()], &["R".into()]).unwrap_err().to_string();
        assert!(error.contains("charge_ledger:liberty:ff/present"), "{error}");
        let error = libraries(&[], &["SL".into()]).unwrap_err().to_string();
        assert!(error.contains("flavour SL at corner ff") && error.contains("charge_ledger_sl:liberty:run"), "{error}");
        assert!(libraries(&["xx".into()], &[]).is_err());
    }
}
