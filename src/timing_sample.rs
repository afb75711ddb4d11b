// ============================================================================
// timing_sample.rs : solver Liberty tables against ngspice at fixed points
// ============================================================================

use crate::timing::Arc;
use anyhow::{anyhow, bail, Result};
use std::fmt::Write as _;

// Limits of architecture section 7 for figures written to Liberty
pub const DELAY: (f64, f64) = (0.02, 1.0);
pub const ENERGY: (f64, f64) = (0.02, 0.01);

// Eight points of a cell's index: five on the grid (the four corners and the
// middle) and three between grid points in both axes, where a table is read
// by interpolation. Every point gives both output edges, so five cells give
// the 40 points of the sample.
pub fn points(slews: &[f64], loads: &[f64]) -> Result<Vec<(f64, f64, &'static str)>> {
    if slews.len() < 7 || loads.len() < 7 {
        bail!("the sample needs a 7 by 7 index, found {} by {}", slews.len(), loads.len());
    }
    let between = |axis: &[f64], k: usize| (axis[k] * axis[k + 1]).sqrt();
    Ok(vec![
        (slews[0], loads[0], "grid"),
        (slews[3], loads[3], "grid"),
        (slews[6], loads[6], "grid"),
        (slews[6], loads[0], "grid"),
        (slews[0], loads[6], "grid"),
        (between(slews, 1), between(loads, 1), "between"),
        (between(slews, 4), between(loads, 4), "between"),
        (between(slews, 5), between(loads, 2), "between"),
    ])
}

#[derive(Clone, Debug)]
pub struct Check {
    pub cell: String,
    pub arc: String,
    pub figure: &'static str,
    pub slew: f64,
    pub load: f64,
    pub place: &'static str,
    pub ngspice: f64,
    pub solver: f64,
}

impl Check {
    fn limit(&self) -> (f64, f64) {
        if self.figure.ends_with("power") {
            ENERGY
        } else {
            DELAY
        }
    }

    pub fn error(&self) -> f64 {
        (self.solver - self.ngspice).abs()
    }

    pub fn allowed(&self) -> f64 {
        let (share, floor) = self.limit();
        (share * self.ngspice.abs()).max(floor)
    }

    pub fn ratio(&self) -> f64 {
        self.error() / self.allowed()
    }

    pub fn misses(&self) -> bool {
        !(self.ratio() <= 1.0)
    }

    pub fn describe(&self) -> String {
        let unit = if self.figure.ends_with("power") { "fJ" } else { "ps" };
        format!(
            "{} {} {} at {} ps, {} fF ({}): solver {:.4} {unit}, ngspice {:.4} {unit}, error {:.4} of {:.4} allowed",
            self.cell, self.arc, self.figure, self.slew, self.load, self.place, self.solver, self.ngspice, self.error(), self.allowed()
        )
    }
}

// Delay, slew and the written energy of every arc of one point on both
// engines; the arcs carry one-point tables
pub fn compare_point(cell: &str, slew: f64, load: f64, place: &'static str, ngspice: &[Arc], solver: &[Arc], vdd: f64) -> Result<Vec<Check>> {
    if ngspice.len() != solver.len() || ngspice.is_empty() {
        bail!("{cell}: {} arcs on ngspice, {} on the solver", ngspice.len(), solver.len());
    }
    let mut checks = Vec::new();
    for (a, b) in ngspice.iter().zip(solver) {
        if a.related != b.related || a.timing_type != b.timing_type {
            bail!("{cell}: arcs {} {} and {} {} compared", a.related, a.timing_type, b.related, b.timing_type);
        }
        let one = |values: &[f64]| values.first().copied().ok_or_else(|| anyhow!("{cell}: arc {} holds an empty table", a.related));
        let arc = format!("{} {}", a.related, a.timing_type);
        let figures = [
            ("cell_rise", one(&a.cell_rise)?, one(&b.cell_rise)?),
            ("rise_transition", one(&a.rise_transition)?, one(&b.rise_transition)?),
            ("cell_fall", one(&a.cell_fall)?, one(&b.cell_fall)?),
            ("fall_transition", one(&a.fall_transition)?, one(&b.fall_transition)?),
            ("rise_power", a.rise_charges.liberty_fj(0, vdd, load), b.rise_charges.liberty_fj(0, vdd, load)),
            ("fall_power", a.fall_charges.liberty_fj(0, vdd, 0.0), b.fall_charges.liberty_fj(0, vdd, 0.0)),
        ];
        for (figure, ngspice, solver) in figures {
            checks.push(Check { cell: cell.to_string(), arc: arc.clone(), figure, slew, load, place, ngspice, solver });
        }
    }
    Ok(checks)
}

pub fn worst<'a>(checks: impl IntoIterator<Item = &'a Check>) -> Option<&'a Check> {
    let mut best: Option<&Check> = None;
    for c in checks {
        if best.is_none_or(|b| c.ratio() > b.ratio()) {
            best = Some(c);
        }
    }
    best
}

pub fn markdown(corner: &str, command: &str, checks: &[Check]) -> Result<String> {
    let mut out = String::new();
    writeln!(out, "# Solver Liberty tables against ngspice, {}", corner.to_uppercase())?;
    writeln!(out, "\nWritten by `{command}`. The Liberty is written from the solver. At eight points of each cell's own index, the four corners and the middle of the grid and three points between grid points in both axes, every arc is run on both engines, and each delay, slew and written energy of both output edges is held to the specification's limits for figures written to Liberty: 2% or 1 ps, and 2% or 0.01 fJ.")?;
    writeln!(out, "\n## 1. Worst figure of each cell\n")?;
    writeln!(out, "| Cell | Figures | Worst | Error / allowed |")?;
    writeln!(out, "|---|---:|---|---:|")?;
    let mut cells: Vec<&str> = Vec::new();
    for c in checks {
        if !cells.contains(&c.cell.as_str()) {
            cells.push(&c.cell);
        }
    }
    for cell in cells {
        let of: Vec<&Check> = checks.iter().filter(|c| c.cell == cell).collect();
        let w = worst(of.iter().copied()).ok_or_else(|| anyhow!("{cell}: no figures"))?;
        writeln!(out, "| {cell} | {} | {} {} at {} ps, {} fF | {:.3} |", of.len(), w.arc, w.figure, w.slew, w.load, w.ratio())?;
    }
    writeln!(out, "\n## 2. Worst figure of each kind\n")?;
    for figure in ["cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power"] {
        if let Some(w) = worst(checks.iter().filter(|c| c.figure == figure)) {
            writeln!(out, "- {}", w.describe())?;
        }
    }
    writeln!(out, "\n## 3. Misses\n")?;
    let misses: Vec<&Check> = checks.iter().filter(|c| c.misses()).collect();
    if misses.is_empty() {
        writeln!(out, "None.")?;
    }
    for m in misses {
        writeln!(out, "- {}", m.describe())?;
    }
    Ok(out)
}

pub fn verdict(checks: &[Check]) -> Result<()> {
    if checks.is_empty() {
        bail!("the timing sample holds no figure");
    }
    let misses: Vec<String> = checks.iter().filter(|c| c.misses()).map(|c| c.describe()).collect();
    if !misses.is_empty() {
        bail!("solver Liberty tables miss against ngspice:\n{}", misses.join("\n"));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn check(figure: &'static str, ngspice: f64, solver: f64) -> Check {
        Check { cell: "C".into(), arc: "CLK rising_edge".into(), figure, slew: 5.0, load: 0.72, place: "grid", ngspice, solver }
    }

    #[test]
    fn limits_just_inside_and_past() {
        // 1 ps floor below 50 ps, 2% above
        assert!(!check("cell_rise", 40.0, 40.99).misses());
        assert!(check("cell_rise", 40.0, 41.01).misses());
        assert!(!check("cell_rise", 100.0, 101.99).misses());
        assert!(check("cell_rise", 100.0, 102.01).misses());
        // 0.01 fJ floor below 0.5 fJ, 2% above
        assert!(!check("rise_power", 0.3, 0.309).misses());
        assert!(check("rise_power", 0.3, 0.311).misses());
        assert!(!check("fall_power", 2.0, 2.039).misses());
        assert!(check("fall_power", 2.0, 2.041).misses());
        assert!(check("fall_transition", 20.0, f64::NAN).misses());
    }

    #[test]
    fn worst_in_both_orders_and_the_verdict() {
        let (a, b) = (check("cell_rise", 40.0, 40.5), check("cell_rise", 40.0, 40.2));
        assert_eq!(worst([&a, &b]).unwrap().solver, 40.5);
        assert_eq!(worst([&b, &a]).unwrap().solver, 40.5);
        assert!(verdict(&[a.clone(), b.clone()]).is_ok());
        assert!(verdict(&[a, check("cell_fall", 40.0, 41.5)]).unwrap_err().to_string().contains("cell_fall"));
        assert!(verdict(&[]).is_err());
    }

    #[test]
    fn points_on_and_between_the_grid() {
        let slews = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0];
        let loads = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08];
        let found = points(&slews, &loads).unwrap();
        assert_eq!(found.len(), 8);
        assert_eq!(found[1], (40.0, 5.76, "grid"));
        assert_eq!(found[3], (320.0, 0.72, "grid"));
        let (s, l, place) = found[5];
        assert!(place == "between" && s > 10.0 && s < 20.0 && l > 1.44 && l < 2.88);
        let (s, l, place) = found[7];
        assert!(place == "between" && s > 160.0 && s < 320.0 && l > 2.88 && l < 5.76);
        assert!(points(&slews[..3], &loads).is_err());
    }
}
