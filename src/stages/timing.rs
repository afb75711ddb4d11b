// ============================================================================
// timing.rs : delay, power, capacitance and leakage tables of a cell
// ============================================================================

use crate::bench::CellSpec;
use crate::leakage::cell_leakage;
use crate::liberty::header::{cell_delay_index, read_header};
use crate::liberty::parse::read_library;
use crate::power::run_hidden;
use crate::session::Session;
use crate::states::State;
use crate::timing::{pin_cap, run_arcs, CellTiming};
use anyhow::{bail, Result};

pub fn run(session: &Session, spec: &CellSpec, engine: &str) -> Result<()> {
    let context = &session.context;
    let header = read_header(&context.seq_library())?;
    let runner = session.engine_runner(spec.name, engine)?;
    let setup = session.setup(spec)?;
    let window = setup.window_ps;
    let ports = session.ports(spec)?;
    session.solve_leakage(&runner, spec)?;
    let leak = |state: &State| session.leakage_of(&runner, spec, state);

    // delay, slew and internal power on the kit's index of the cell
    let kit_library = read_library(context.seq_library())?;
    let (slews, loads) = cell_delay_index(&kit_library, spec.name)?;
    let arcs = run_arcs(context, &runner, spec, &ports, &slews, &loads, window, &leak)?;

    // hidden power on the passive template's index
    let passive = &header.passive_template.index_1;
    if *passive != slews {
        bail!("kit passive power index {passive:?} differs from the delay index {slews:?}");
    }
    let hidden = run_hidden(context, &runner, spec, &ports, &slews, setup.load_ff, window, &leak)?;

    let caps = spec.kind.toggles().into_iter().map(|pin| pin_cap(context, &runner, spec, &ports, setup.load_ff, pin)).collect::<Result<Vec<_>>>()?;
    let leakage = cell_leakage(spec, &leak)?;
    let timing = CellTiming { cell: spec.name.to_string(), slews, loads, arcs, caps, leakage, hidden };
    let path = session.timing_path(spec, engine);
    timing.write(&path)?;
    println!("timing {}: {} arcs, {} hidden-power groups in {}", spec.name, timing.arcs.len(), timing.hidden.len(), path.display());
    Ok(())
}
