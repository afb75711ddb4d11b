// ============================================================================
// timing_sample.rs : solver Liberty tables against ngspice at fixed points
// ============================================================================

use crate::compare::{histogram_of, BINS};
use crate::timing::Arc;
use anyhow::{anyhow, bail, Context as _, Result};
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

// Limits of the constraint sample: a written entry and a direct search
// between grid points against ngspice's same search, and the written
// table's interpolation against ngspice between grid points
pub const CONSTRAINT: (f64, f64) = (0.02, 1.0);
pub const BETWEEN: (f64, f64) = (0.05, 2.0);

// Two fixed points between grid points in both axes, (data, clock) in ps.
// They lie a third of the way (in the logarithm) between points of the
// kit's index, so no index that the tables can gain holds them.
pub const BETWEEN_POINTS_PS: [(f64, f64); 2] = [(6.2996, 253.9842), (100.7937, 15.8740)];

#[derive(Clone, Debug)]
pub struct Check {
    pub cell: String,
    pub arc: String,
    pub figure: &'static str,
    pub at: String,
    pub place: &'static str,
    pub ngspice: f64,
    // the solver's figure, or the written Liberty's where `source` says so
    pub ours: f64,
    pub source: &'static str,
    pub limit: (f64, f64),
    pub unit: &'static str,
}

impl Check {
    pub fn error(&self) -> f64 {
        (self.ours - self.ngspice).abs()
    }

    pub fn allowed(&self) -> f64 {
        let (share, floor) = self.limit;
        (share * self.ngspice.abs()).max(floor)
    }

    pub fn ratio(&self) -> f64 {
        self.error() / self.allowed()
    }

    pub fn misses(&self) -> bool {
        !(self.ratio() <= 1.0)
    }

    pub fn describe(&self) -> String {
        let unit = self.unit;
        format!(
            "{} {} {} at {} ({}): {} {:.4} {unit}, ngspice {:.4} {unit}, error {:.4} of {:.4} allowed",
            self.cell, self.arc, self.figure, self.at, self.place, self.source, self.ours, self.ngspice, self.error(), self.allowed()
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
            let (limit, unit) = if figure.ends_with("power") { (ENERGY, "fJ") } else { (DELAY, "ps") };
            checks.push(Check { cell: cell.to_string(), arc: arc.clone(), figure, at: format!("{slew} ps, {load} fF"), place, ngspice, ours: solver, source: "solver", limit, unit });
        }
    }
    Ok(checks)
}

// Points of one constraint table: its four corners, its middle entry and
// the fixed points between grid points, as (data, clock, place, grid entry)
pub const MIDDLE_PS: f64 = 40.0;

pub fn constraint_points(index: &[f64]) -> Result<Vec<(f64, f64, &'static str, Option<(usize, usize)>)>> {
    let size = index.len();
    if size < 3 {
        bail!("a constraint table of {size} points a side has no middle entry");
    }
    let last = size - 1;
    let mut found: Vec<(f64, f64, &'static str, Option<(usize, usize)>)> = [(0, 0), (0, last), (last, 0), (last, last)]
        .into_iter()
        .map(|(i, j)| (index[i], index[j], "corner", Some((i, j))))
        .collect();
    // the starting index's middle, which every split keeps, so that the
    // points do not move when the solver refines the index
    let middle = index.iter().position(|&p| p == MIDDLE_PS).with_context(|| format!("index {index:?} lacks the {MIDDLE_PS} ps middle"))?;
    found.push((MIDDLE_PS, MIDDLE_PS, "middle", Some((middle, middle))));
    for (data, clock) in BETWEEN_POINTS_PS {
        if index.iter().any(|&p| p == data || p == clock) || data < index[0] || data > index[last] || clock < index[0] || clock > index[last] {
            bail!("between point ({data}, {clock}) ps is not between grid points of {index:?}");
        }
        found.push((data, clock, "between", None));
    }
    Ok(found)
}

// Figures of one constraint table at one sample point: the written value
// (at a grid point the entry, between them the interpolation), the
// solver's and ngspice's searches, each the largest over the conditions
pub struct ConstraintPoint {
    pub cell: String,
    pub table: String,
    pub check: &'static str,
    pub data_ps: f64,
    pub clock_ps: f64,
    pub place: &'static str,
    pub written: f64,
    pub solver: f64,
    pub ngspice: f64,
}

// The largest figure over a pin's conditions, each as (value, closed). A
// search that did not close bounds its limit from above, and stands only
// where that bound lies at or below a closed condition's figure, as in the
// merge of the tables themselves.
pub fn largest_settled(found: &[(f64, bool)]) -> Result<f64> {
    if let Some(bad) = found.iter().find(|f| !f.0.is_finite()) {
        bail!("a condition's figure is {}", bad.0);
    }
    let largest = found.iter().filter(|f| f.1).map(|f| f.0).fold(f64::NEG_INFINITY, f64::max);
    if largest == f64::NEG_INFINITY {
        bail!("no condition's search closed");
    }
    if let Some(open) = found.iter().find(|f| !f.1 && f.0 > largest) {
        bail!("an open search bounds its limit at {:.3} ps, above the closed {largest:.3} ps", open.0);
    }
    Ok(largest)
}

pub fn constraint_checks(point: &ConstraintPoint) -> Vec<Check> {
    let at = format!("{:.4} ps, {:.4} ps", point.data_ps, point.clock_ps);
    let check = |figure: &'static str, ours: f64, source: &'static str, limit: (f64, f64)| Check {
        cell: point.cell.clone(),
        arc: point.table.clone(),
        figure,
        at: at.clone(),
        place: point.place,
        ngspice: point.ngspice,
        ours,
        source,
        limit,
        unit: "ps",
    };
    if point.place == "between" {
        vec![check(point.check, point.solver, "solver", CONSTRAINT), check(between_figure(point.check), point.written, "Liberty", BETWEEN)]
    } else {
        vec![check(point.check, point.written, "Liberty", CONSTRAINT)]
    }
}

fn between_figure(check: &str) -> &'static str {
    if check == "setup" {
        "setup between"
    } else {
        "hold between"
    }
}

// One hidden-power group at one slew on both engines, as written
pub fn hidden_check(cell: &str, group: &str, slew: f64, place: &'static str, ngspice_fj: f64, solver_fj: f64) -> Check {
    Check {
        cell: cell.to_string(),
        arc: group.to_string(),
        figure: "hidden_power",
        at: format!("{slew} ps"),
        place,
        ngspice: ngspice_fj,
        ours: solver_fj,
        source: "solver",
        limit: ENERGY,
        unit: "fJ",
    }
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

pub const FIGURES: [&str; 11] = [
    "cell_rise",
    "rise_transition",
    "cell_fall",
    "fall_transition",
    "rise_power",
    "fall_power",
    "hidden_power",
    "setup",
    "hold",
    "setup between",
    "hold between",
];

pub fn markdown(corner: &str, command: &str, checks: &[Check]) -> Result<String> {
    let mut out = String::new();
    writeln!(out, "# Solver Liberty tables against ngspice, {}", corner.to_uppercase())?;
    writeln!(out, "\nWritten by `{command}`. The Liberty is written from the solver, and this sample holds it to ngspice at the specification's limits for figures written to Liberty. Every arc is run on both engines at eight points of its cell's index (the four corners and the middle of the grid, and three points between grid points in both axes), and each delay and slew is held to 2% or 1 ps and each written energy to 2% or 0.01 fJ. Every hidden-power group is run on ngspice at the smallest, middle and largest slew of its index and held to its written value within 2% or 0.01 fJ. Every written setup and hold table is searched on both engines at its four corners, its middle entry and two fixed points between grid points in both axes, each figure the largest over the pin's side conditions. Entries and the solver's direct searches between grid points are held to ngspice within 2% or 1 ps, and at the points between grid points the table's bilinear interpolation is held to ngspice's direct search within 5% or 2 ps. Every figure is an accuracy gate, and a miss fails the run.")?;

    writeln!(out, "\n## 1. Error over the allowed error\n\nThe table gives, per figure, how many points of all cells fall in each bin.\n")?;
    write!(out, "| Figure | Points |")?;
    for (_, label) in BINS {
        write!(out, " {label} |")?;
    }
    writeln!(out, " Worst |")?;
    writeln!(out, "|---|---:|{}---:|", "---:|".repeat(BINS.len()))?;
    for figure in FIGURES {
        let of: Vec<&Check> = checks.iter().filter(|c| c.figure == figure).collect();
        if of.is_empty() {
            continue;
        }
        write!(out, "| {figure} | {} |", of.len())?;
        for count in histogram_of(of.iter().map(|c| c.ratio())) {
            write!(out, " {count} |")?;
        }
        writeln!(out, " {:.3} |", worst(of.iter().copied()).map_or(0.0, Check::ratio))?;
    }

    writeln!(out, "\n## 2. Worst figure of each cell\n")?;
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
        writeln!(out, "| {cell} | {} | {} {} at {} | {:.3} |", of.len(), w.arc, w.figure, w.at, w.ratio())?;
    }

    writeln!(out, "\n## 3. Worst figure of each kind\n")?;
    for figure in FIGURES {
        if let Some(w) = worst(checks.iter().filter(|c| c.figure == figure)) {
            writeln!(out, "- {}", w.describe())?;
        }
    }

    writeln!(out, "\n## 4. Constraint tables between grid points\n\nThe table gives, for every written setup and hold table, the larger error of its interpolated value against ngspice's direct search at the two points between grid points, and the solver's direct search against ngspice's at the same points.\n")?;
    writeln!(out, "| Cell | Table | Interpolated, ps | Of allowed | Solver, ps | Of allowed |")?;
    writeln!(out, "|---|---|---:|---:|---:|---:|")?;
    let mut tables: Vec<(&str, &str)> = Vec::new();
    for c in checks.iter().filter(|c| c.figure.ends_with("between")) {
        if !tables.contains(&(c.cell.as_str(), c.arc.as_str())) {
            tables.push((&c.cell, &c.arc));
        }
    }
    for (cell, table) in tables {
        let of = |between: bool| worst(checks.iter().filter(|c| c.cell == cell && c.arc == table && c.place == "between" && c.figure.ends_with("between") == between));
        let (Some(interpolated), Some(solver)) = (of(true), of(false)) else {
            bail!("{cell} {table}: a between point has no figure");
        };
        writeln!(out, "| {cell} | {table} | {:.3} | {:.3} | {:.3} | {:.3} |", interpolated.error(), interpolated.ratio(), solver.error(), solver.ratio())?;
    }

    writeln!(out, "\n## 5. Misses\n")?;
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
        let (limit, unit) = if figure.ends_with("power") { (ENERGY, "fJ") } else { (DELAY, "ps") };
        Check { cell: "C".into(), arc: "CLK rising_edge".into(), figure, at: "5 ps, 0.72 fF".into(), place: "grid", ngspice, ours: solver, source: "solver", limit, unit }
    }

    fn point(place: &'static str, written: f64, solver: f64, ngspice: f64) -> ConstraintPoint {
        ConstraintPoint { cell: "C".into(), table: "D setup_rising rise".into(), check: "setup", data_ps: 6.3, clock_ps: 254.0, place, written, solver, ngspice }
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
    fn hidden_power_limits() {
        assert!(!hidden_check("C", "D rise when CLK", 5.0, "smallest", 0.039, 0.0489).misses());
        assert!(hidden_check("C", "D rise when CLK", 5.0, "smallest", 0.039, 0.0491).misses());
        assert!(!hidden_check("C", "D rise when CLK", 320.0, "largest", 1.0, 0.9801).misses());
        assert!(hidden_check("C", "D rise when CLK", 320.0, "largest", 1.0, 0.9799).misses());
    }

    #[test]
    fn constraint_limits_on_the_grid_and_between() {
        // on the grid only the written entry, 2% or 1 ps
        let grid = constraint_checks(&point("corner", 10.99, 0.0, 10.0));
        assert_eq!(grid.len(), 1);
        assert!(!grid[0].misses() && grid[0].source == "Liberty");
        assert!(constraint_checks(&point("middle", 11.01, 0.0, 10.0))[0].misses());
        assert!(!constraint_checks(&point("corner", -81.6, 0.0, -80.0))[0].misses());
        assert!(constraint_checks(&point("corner", -81.7, 0.0, -80.0))[0].misses());
        // between, the solver's search at 2% or 1 ps and the interpolation at 5% or 2 ps
        let between = constraint_checks(&point("between", 11.99, 10.99, 10.0));
        assert_eq!(between.iter().map(|c| c.figure).collect::<Vec<_>>(), ["setup", "setup between"]);
        assert!(between.iter().all(|c| !c.misses()));
        let past = constraint_checks(&point("between", 12.01, 11.01, 10.0));
        assert!(past.iter().all(Check::misses));
        assert!(!constraint_checks(&point("between", 52.4, 50.0, 50.0))[1].misses());
        assert!(constraint_checks(&point("between", 52.6, 50.0, 50.0))[1].misses());
        assert!(constraint_checks(&point("between", f64::NAN, 50.0, 50.0))[1].misses());
    }

    #[test]
    fn largest_over_conditions_in_both_orders() {
        assert_eq!(largest_settled(&[(-18.5, true), (-20.0, true)]).unwrap(), -18.5);
        assert_eq!(largest_settled(&[(-20.0, true), (-18.5, true)]).unwrap(), -18.5);
        // an open bound at or below the closed figure stands, above it fails
        assert_eq!(largest_settled(&[(-81.6, false), (-18.5, true)]).unwrap(), -18.5);
        assert_eq!(largest_settled(&[(-18.5, true), (-18.5, false)]).unwrap(), -18.5);
        assert!(largest_settled(&[(-18.4, false), (-18.5, true)]).is_err());
        assert!(largest_settled(&[(-18.5, false)]).is_err());
        assert!(largest_settled(&[]).is_err());
        assert!(largest_settled(&[(f64::NAN, true), (1.0, true)]).is_err());
    }

    #[test]
    fn worst_in_both_orders_and_the_verdict() {
        let (a, b) = (check("cell_rise", 40.0, 40.5), check("cell_rise", 40.0, 40.2));
        assert_eq!(worst([&a, &b]).unwrap().ours, 40.5);
        assert_eq!(worst([&b, &a]).unwrap().ours, 40.5);
        assert!(verdict(&[a.clone(), b.clone()]).is_ok());
        assert!(verdict(&[a, check("cell_fall", 40.0, 41.5)]).unwrap_err().to_string().contains("cell_fall"));
        assert!(verdict(&[]).is_err());
    }

    #[test]
    fn report_gives_each_table_its_worst_between_point_in_both_orders() {
        let near = constraint_checks(&point("between", 10.5, 10.2, 10.0));
        let far = constraint_checks(&point("between", 11.5, 10.1, 10.0));
        for order in [[near.clone(), far.clone()].concat(), [far, near].concat()] {
            let text = markdown("tt", "test", &order).unwrap();
            assert!(text.contains("| C | D setup_rising rise | 1.500 | 0.750 | 0.200 | 0.200 |"), "{text}");
            assert!(text.contains("| setup between | 2 |"), "{text}");
        }
    }

    #[test]
    fn constraint_points_on_any_index() {
        let found = constraint_points(&[5.0, 40.0, 320.0]).unwrap();
        assert_eq!(found.len(), 7);
        assert_eq!(found[3], (320.0, 320.0, "corner", Some((2, 2))));
        assert_eq!(found[4], (40.0, 40.0, "middle", Some((1, 1))));
        let uneven = constraint_points(&[5.0, 10.0, 40.0, 320.0]).unwrap();
        assert_eq!(uneven[4], (40.0, 40.0, "middle", Some((2, 2))));
        assert!(constraint_points(&[5.0, 20.0, 80.0, 320.0]).unwrap_err().to_string().contains("40 ps middle"));
        let wide = constraint_points(&[5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]).unwrap();
        assert_eq!(wide[4], (40.0, 40.0, "middle", Some((3, 3))));
        for (data, clock, place, grid) in &wide[5..] {
            assert!(*place == "between" && grid.is_none());
            assert!(!crate::constraint::KIT_INDEX_PS.contains(data) && !crate::constraint::KIT_INDEX_PS.contains(clock));
        }
        assert!(constraint_points(&[5.0, 320.0]).is_err());
        assert!(constraint_points(&[10.0, 40.0, 80.0]).is_err());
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
