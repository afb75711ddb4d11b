// ============================================================================
// setup.rs : load, clock buffer and energy window of each cell
// ============================================================================

use crate::bench::{CellSpec, LedgerBench, SEARCH};
use crate::session::Session;
use crate::setup::{check_setup, invx1_input_cap, largest_move, pick_window, setup_path, size_clock_buffer, window_lengths, window_runs, Setup, SetupCheck, WINDOW_STEP_PS};
use crate::states::State;
use anyhow::Result;

// Every cell is measured afresh in its own job, INVx1 included, so that set-up
// jobs of two cells can run at once and each file holds what its benches used.
// The load and the clock buffer come from ngspice, or from the committed
// reference when one is served. The window doubling runs every transition at
// twelve lengths, so it runs on the solver. Under `all` the solver also
// measures the load and sizes the clock buffer itself, and both must agree
// with ngspice's (architecture section 7); the files hold ngspice's.
pub fn run(session: &Session, cells: &[CellSpec]) -> Result<Vec<SetupCheck>> {
    let context = &session.context;
    let mut checks = Vec::new();
    for spec in cells {
        let runner = session.runner(spec.name)?;
        let invx1_input_cap_ff = invx1_input_cap(context, &runner)? * 1e15;
        let load_ff = 4.0 * invx1_input_cap_ff;
        println!("setup {} {} {}: INVx1 input {:.4} fF, load {:.4} fF", spec.name, session.corner(), session.flavour(), invx1_input_cap_ff, load_ff);

        let ports = session.ports(spec)?;
        let load = load_ff * 1e-15;
        let (fins, rise, fall) = size_clock_buffer(context, &runner, spec, &ports, load)?;

        // window on the solver
        let solver = session.engine_runner(spec.name, "solver")?;
        session.solve_leakage(&solver, spec)?;
        let bench = LedgerBench { context, spec: *spec, ports: &ports, load_farad: load, clock_fins: fins, tolerances: SEARCH };
        let leak = |state: &State| session.leakage_of(&solver, spec, state);
        let runs = window_runs(&bench, &solver, &leak)?;
        let lengths = window_lengths();
        let solved_window = pick_window(&runs, &lengths, context.corner.vdd)?;
        let settled = largest_move(&runs, &lengths, solved_window, context.corner.vdd)?;
        let shorter = if solved_window > WINDOW_STEP_PS { format!(", {:.4} fJ at {} ps", largest_move(&runs, &lengths, solved_window - WINDOW_STEP_PS, context.corner.vdd)?, solved_window - WINDOW_STEP_PS) } else { String::new() };
        println!(
            "setup {}: clock buffer n{} p{} (rise {:.2} ps, fall {:.2} ps), window {} ps, whose doubling moves an energy by {:.4} fJ at most{shorter}",
            spec.name, fins.0, fins.1, rise, fall, solved_window, settled
        );
        let window = match &session.reference {
            Some(reference) => reference.value("setup", &format!("window_ps:{}", spec.name), solved_window)?,
            None => solved_window,
        };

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
            window_ps: window,
        };

        // the solver's own set-up against it
        if session.reference.is_some() {
            let solver_cap_ff = invx1_input_cap(context, &solver)? * 1e15;
            let (solver_fins, solver_rise, solver_fall) = size_clock_buffer(context, &solver, spec, &ports, 4.0 * solver_cap_ff * 1e-15)?;
            let on_solver = Setup {
                invx1_input_cap_ff: solver_cap_ff,
                load_ff: 4.0 * solver_cap_ff,
                clock_nfin: solver_fins.0,
                clock_pfin: solver_fins.1,
                clock_slew_rise_ps: solver_rise,
                clock_slew_fall_ps: solver_fall,
                window_ps: solved_window,
                ..setup.clone()
            };
            let check = check_setup(&setup, &on_solver)?;
            println!("setup {}: the solver's set-up is within {:.3} of its limits of the committed one", spec.name, check.worst);
            checks.push(check);
        }
        setup.write(&setup_path(&context.build, session.corner(), session.flavour(), spec.name))?;
    }
    Ok(checks)
}
