// ============================================================================
// all.rs : every stage of the chosen libraries
// ============================================================================

use crate::bench::CellSpec;
use crate::corners::{Flavour, CORNER_NAMES};
use crate::session::{require_built, Session, BUILT, LIBERTY_ENGINE};
use crate::stages::{compare, constraint, converge, devices, ledger, liberty, patterns, report, setup, solver_proof, sweep, timing, timing_sample, timed};
use anyhow::Result;
use rayon::prelude::*;
use std::path::Path;

pub const SOLVER_POINTS: &str = "tests/cases/solver_points.txt";

// Libraries as (flavour, corner). With neither named, every library built so
// far; a library named that is not built is an error naming its pending rows.
pub fn libraries(corners: &[String], flavours: &[String]) -> Result<Vec<(Flavour, &'static str)>> {
    let corner_names: Vec<&'static str> = if corners.is_empty() { CORNER_NAMES.to_vec() } else { corners.iter().map(|c| crate::corners::corner_name(c)).collect::<Result<_>>()? };
    let flavour_names: Vec<Flavour> = if flavours.is_empty() { Flavour::ALL.to_vec() } else { flavours.iter().map(|f| Flavour::parse(f)).collect::<Result<_>>()? };
    let mut found = Vec::new();
    for flavour in flavour_names {
        for corner in &corner_names {
            if corners.is_empty() && flavours.is_empty() && !BUILT.contains(&(flavour, *corner)) {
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

pub fn run(build: &Path, cells: &[CellSpec], corners: &[String], flavours: &[String]) -> Result<()> {
    for (flavour, corner) in libraries(corners, flavours)? {
        let session = Session::open(build, corner, flavour.name())?;
        let command = "charge-ledger all";
        timed("sweep", || sweep::run(&session, &[]))?;
        let (checked, set_up) = rayon::join(
            || timed("devices", || devices::run(&session, &[])),
            || timed("setup", || cells.par_iter().map(|spec| setup::run(&session, std::slice::from_ref(spec))).collect::<Result<Vec<_>>>()),
        );
        checked?;
        set_up?;
        let (proof, chains) = rayon::join(
            || timed("solver-proof", || solver_proof::run(&session, Path::new(SOLVER_POINTS))),
            || cells.par_iter().map(|spec| cell_chains(&session, spec)).collect::<Result<Vec<_>>>(),
        );
        proof?;
        chains?;
        timed("compare", || compare::run(&session, cells, command))?;
        timed("timing sample on both engines", || timing_sample::run(&session, cells, command))?;
        timed("liberty", || liberty::run(&session, cells, LIBERTY_ENGINE))?;
        timed("report", || report::run(&session, cells, command))?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn default_libraries_are_the_built_ones() {
        assert_eq!(libraries(&[], &[]).unwrap(), BUILT.to_vec());
        assert_eq!(libraries(&["tt".into()], &["R".into()]).unwrap(), vec![(Flavour::R, "tt")]);
    }

    #[test]
    fn a_library_named_but_not_built_fails() {
        let error = libraries(&["ff".into()], &["R".into()]).unwrap_err().to_string();
        assert!(error.contains("charge_ledger:liberty:ff/present"), "{error}");
        let error = libraries(&[], &["SL".into()]).unwrap_err().to_string();
        assert!(error.contains("charge_ledger_sl:logic:run"), "{error}");
        assert!(libraries(&["xx".into()], &[]).is_err());
    }
}
