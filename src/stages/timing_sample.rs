// ============================================================================
// timing_sample.rs : Liberty arcs of both engines at sample points
// ============================================================================

use crate::bench::CellSpec;
use crate::liberty::header::cell_delay_index;
use crate::liberty::parse::read_library;
use crate::session::Session;
use crate::states::State;
use crate::timing::run_arcs;
use crate::timing_sample::{compare_point, markdown, points, verdict, worst};
use anyhow::Result;
use rayon::prelude::*;

// Every arc of every cell at the eight sample points of its index, on both
// engines, held to the Liberty limits
pub fn run(session: &Session, cells: &[CellSpec], command: &str) -> Result<()> {
    let context = &session.context;
    let kit_library = read_library(context.seq_library())?;
    let mut checks = Vec::new();
    for spec in cells {
        let (slews, loads) = cell_delay_index(&kit_library, spec.name)?;
        let setup = session.setup(spec)?;
        let ports = session.ports(spec)?;
        let runners = [session.engine_runner(spec.name, "ngspice")?, session.engine_runner(spec.name, "solver")?];

        // points run side by side, each in its worker's own folder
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
    }
    let text = markdown(session.corner(), command, &checks)?;
    let path = session.report_path("timing_sample");
    crate::files::write_text(&path, &text)?;
    if let Some(worst) = worst(checks.iter()) {
        println!("timing sample: {} figures, worst {:.3} of its limit, {}; {}", checks.len(), worst.ratio(), worst.describe(), path.display());
    }
    verdict(&checks)
}
