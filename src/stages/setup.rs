// ============================================================================
// setup.rs : load, clock buffer and energy window of each cell
// ============================================================================

use crate::bench::{CellSpec, LedgerBench, SEARCH};
use crate::engine::Runner;
use crate::session::Session;
use crate::setup::{check_setup, invx1_input_cap, largest_move, pick_window, setup_path, size_clock_buffer, window_lengths, window_runs, Setup, SetupCheck, WINDOW_STEP_PS};
use crate::states::State;
use anyhow::Result;

// Every cell is measured afresh in its own job, INVx1 included, so that set-up
// jobs of two cells can run at once and each file holds what its benches used.
// The load and the clock buffer come from ngspice. The window doubling runs
// every transition at twelve lengths, so it runs on the solver, except under
// `all`, which runs it on ngspice for the reference and has the solver repeat
// the whole set-up; the files hold ngspice's.
pub fn run(session: &Session, cells: &[CellSpec]) -> Result<Vec<SetupCheck>> {
    let context = &session.context;
    let mut checks = Vec::new();
    for spec in cells {
        let runner = session.runner(spec.name)?;
        let solver = session.engine_runner(spec.name, "solver")?;
        let ports = session.ports(spec)?;

        // load and clock buffer
        let invx1_input_cap_ff = invx1_input_cap(context, &runner)? * 1e15;
        let load_ff = 4.0 * invx1_input_cap_ff;
        println!("setup {} {} {}: INVx1 input {:.4} fF, load {:.4} fF", spec.name, session.corner(), session.flavour(), invx1_input_cap_ff, load_ff);
        let (fins, rise, fall) = size_clock_buffer(context, &runner, spec, &ports, load_ff * 1e-15)?;
        println!("setup {}: clock buffer n{} p{} (rise {:.2} ps, fall {:.2} ps)", spec.name, fins.0, fins.1, rise, fall);

        // window
        let window_runner = if session.reference.is_some() { &runner } else { &solver };
        let window_ps = window(session, spec, window_runner, &ports, load_ff * 1e-15, fins)?;

        let setup = Setup {
            corner: session.corner().to_string(),
            flavour: session.flavour().to_string(),
            cell: spec.name.to_string(),
            invx1_input_cap_ff,
            load_ff,
            clock_nfin: fins.0,
            clock_pfin: fins.1,
            clock_slew_rise_ps: rise,
            clock_slew_fall_ps: fall,
            window_ps,
        };

        // the solver's own set-up against it
        if session.reference.is_some() {
            let solver_cap_ff = invx1_input_cap(context, &solver)? * 1e15;
            let solver_load = 4.0 * solver_cap_ff * 1e-15;
            let (solver_fins, solver_rise, solver_fall) = size_clock_buffer(context, &solver, spec, &ports, solver_load)?;
            let on_solver = Setup {
                invx1_input_cap_ff: solver_cap_ff,
                load_ff: 4.0 * solver_cap_ff,
                clock_nfin: solver_fins.0,
                clock_pfin: solver_fins.1,
                clock_slew_rise_ps: solver_rise,
                clock_slew_fall_ps: solver_fall,
                window_ps: window(session, spec, &solver, &ports, solver_load, solver_fins)?,
                ..setup.clone()
            };
            let check = check_setup(&setup, &on_solver)?;
            println!("setup {}: the solver's set-up is within {:.3} of its limits of ngspice's", spec.name, check.worst);
            checks.push(check);
        }
        setup.write(&setup_path(&context.build, session.corner(), session.flavour(), spec.name))?;
    }
    Ok(checks)
}

fn window(session: &Session, spec: &CellSpec, runner: &Runner, ports: &[String], load: f64, fins: (u32, u32)) -> Result<f64> {
    let context = &session.context;
    let vdd = context.corner.vdd;
    session.solve_leakage(runner, spec)?;
    let bench = LedgerBench { context, spec: *spec, ports, load_farad: load, clock_fins: fins, tolerances: SEARCH };
    let leak = |state: &State| session.leakage_of(runner, spec, state);
    let runs = window_runs(&bench, runner, &leak)?;
    let lengths = window_lengths();
    let window = pick_window(&runs, &lengths, vdd)?;
    let settled = largest_move(&runs, &lengths, window, vdd)?;
    let shorter = if window > WINDOW_STEP_PS { format!(", {:.4} fJ at {} ps", largest_move(&runs, &lengths, window - WINDOW_STEP_PS, vdd)?, window - WINDOW_STEP_PS) } else { String::new() };
    let engine = if runner.solver.is_some() { "solver" } else { "ngspice" };
    println!("setup {} on {engine}: window {window} ps, whose doubling moves an energy by {settled:.4} fJ at most{shorter}", spec.name);
    Ok(window)
}
