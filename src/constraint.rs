// ============================================================================
// constraint.rs : setup and hold of the data pin by secant search
// ============================================================================

use crate::bench::{cell_nets, edge_word, instance_line, toggle_pin, SideDrive, pwl_slews, side_sources, CellSpec, Context, LEDGER_SLEW_PS, STOP_OFFSET_PS};
pub use crate::liberty::header::KIT_INDEX_PS;
use crate::liberty::header::{CONSTRAINT_INDEX_PS, CONSTRAINT_TEMPLATE};
use crate::engine::{Measures, Runner};
use crate::templates::{fill, template};
use crate::states::{Kind, State, Toggle};
use anyhow::{anyhow, bail, Context as _, Result};
use nom::{
    bytes::complete::take_while1,
    character::complete::{digit1, space0, space1},
    combinator::map_res,
    multi::separated_list1,
    number::complete::double,
    sequence::preceded,
    IResult,
};
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::time::Instant;

// ----------------------------------------------------------------------------
// Checks and failure criteria
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Check {
    Setup,
    Hold,
}

pub const CHECKS: [Check; 2] = [Check::Setup, Check::Hold];

impl Check {
    pub fn word(self) -> &'static str {
        match self {
            Check::Setup => "setup",
            Check::Hold => "hold",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Criterion {
    // CLK-to-output push-out over a run with the data long settled
    ClockToOutput,
    // D-to-Q growth over the transparent D-to-Q
    DataToOutput,
    // excursion of the output from the level held at the closing edge
    HeldLevel,
    // clock gate enabled by the edge: CLK-to-GCLK growth of the passed pulse
    PulseDelay,
    // clock gate disabled at the closing edge: GCLK's rise off ground. It
    // jumps from a few mV to a whole pulse within a fraction of a ps, so
    // these searches bisect.
    PulseBlocked,
    // clock gate enabled at the closing edge: GCLK's dip below VDD and the
    // CLK-to-GCLK growth of the pulse, whichever is worse
    PulseWhole,
}

// `stored_rising` is the edge of the value the latch takes, which for a
// clock gate says whether the edge enables or disables the pulse
pub fn criterion(kind: Kind, check: Check, stored_rising: bool) -> Result<Criterion> {
    match (kind, check, stored_rising) {
        (Kind::FlipFlopRising | Kind::ScanFlipFlopRising, _, _) => Ok(Criterion::ClockToOutput),
        (Kind::LatchHigh | Kind::LatchLow, Check::Setup, _) => Ok(Criterion::DataToOutput),
        (Kind::LatchHigh | Kind::LatchLow, Check::Hold, _) => Ok(Criterion::HeldLevel),
        (Kind::ClockGate, Check::Setup, true) => Ok(Criterion::PulseDelay),
        (Kind::ClockGate, Check::Setup, false) | (Kind::ClockGate, Check::Hold, true) => Ok(Criterion::PulseBlocked),
        (Kind::ClockGate, Check::Hold, false) => Ok(Criterion::PulseWhole),
    }
}

// figures that step from pass to fail, searched by bisection()
pub fn steps(criterion: Criterion) -> bool {
    criterion == Criterion::PulseBlocked
}

// Capturing edge of a flip-flop, closing edge of a latch
pub fn sampling_edge_rising(kind: Kind) -> bool {
    kind.transparent_level().is_none_or(|open| !open)
}

pub fn timing_type(check: Check, sampling_rising: bool) -> String {
    format!("{}_{}", check.word(), if sampling_rising { "rising" } else { "falling" })
}

// Outcome of one run: the logarithm of the measured figure over its limit,
// which passes at zero or below, or a failed run that stored the wrong value
// or gave no output edge to time.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Outcome {
    Margin(f64),
    Failed,
}

pub const PUSH_OUT_LIMIT: f64 = 0.10;
pub const HELD_LIMIT: f64 = 0.10;

// Push-out and excursion grow about exponentially as the data edge nears the
// clock edge, so their logarithm is close to straight in the offset and the
// secant lands near the limit. Below a hundredth of the limit (or below zero,
// as a push-out can be) a figure carries no slope, so it is floored there.
const SLOPE_FLOOR: f64 = 0.01;

impl Outcome {
    pub fn passes(self) -> bool {
        matches!(self, Outcome::Margin(margin) if margin <= 0.0)
    }

    // margin above the floor, usable for a slope
    fn sloped(self) -> Option<f64> {
        match self {
            Outcome::Margin(margin) if margin > SLOPE_FLOOR.ln() + 1e-9 => Some(margin),
            _ => None,
        }
    }
}

fn margin(share_of_limit: f64) -> Outcome {
    Outcome::Margin(share_of_limit.max(SLOPE_FLOOR).ln())
}

pub fn growth(delay_ps: Option<f64>, settled: bool, reference_ps: f64) -> Outcome {
    match delay_ps {
        Some(delay) if settled && delay.is_finite() => margin((delay / reference_ps - 1.0) / PUSH_OUT_LIMIT),
        _ => Outcome::Failed,
    }
}

pub fn excursion(excursion_v: f64, settled: bool, vdd: f64) -> Outcome {
    if settled && excursion_v.is_finite() {
        margin(excursion_v / vdd / HELD_LIMIT)
    } else {
        Outcome::Failed
    }
}

// The worse of two figures of one run; a failed run fails both
pub fn worse(one: Outcome, other: Outcome) -> Outcome {
    match (one, other) {
        (Outcome::Margin(a), Outcome::Margin(b)) => Outcome::Margin(a.max(b)),
        _ => Outcome::Failed,
    }
}

// ----------------------------------------------------------------------------
// Search on the offset
// ----------------------------------------------------------------------------

pub const SEARCH_RUNS: usize = 8;

// The written value lies within this of the limit. It is a tenth of the 1 ps
// time step and of the solver's 1 ps bound on constraints. Probes on DFFHQNx1
// at 0.03 ps steps show the margin moving smoothly, and the limit moving by
// 0.003 ps when the step is cut to 0.25 ps, so simulator noise does not set
// the written value.
pub const RESOLUTION_PS: f64 = 0.1;

// A run aimed at a limit estimate lands this share of the resolution past
// it, on the side not yet seen, so that the bracket can close on the next run.
const GUARD: f64 = 0.45;
// A run placed near one end of the bracket is moved to this share of the
// resolution from it.
const SQUEEZE: f64 = 0.9;
// Until two runs give the slope, a jump from one passing margin covers only
// this share of the distance to the estimate, because a push-out tail
// flattens away from the limit and a full jump overshoots into failed
// captures, which say nothing about the distance.
const FIRST_JUMP: f64 = 0.7;
const MIN_DECAY_PS: f64 = 0.05;
// plateau and nearness
const FLAT_DECAY_PS: f64 = 20.0;
const NEAR_MARGIN: f64 = 0.25;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Seed {
    pub guess_ps: f64,
    // offset over which the margin falls by one (an e-fold of the figure)
    pub decay_ps: f64,
    // expected error of the guess
    pub spread_ps: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Found {
    pub offset_ps: f64,
    pub decay_ps: f64,
    pub points: Vec<(f64, Outcome)>,
    // the bracket closed to RESOLUTION_PS
    pub settled: bool,
    // runs the search was allowed
    pub budget: usize,
}

// Highest failing run and lowest passing run
pub fn ends(points: &[(f64, Outcome)]) -> (Option<(f64, Outcome)>, Option<(f64, Outcome)>) {
    let mut failing: Option<(f64, Outcome)> = None;
    let mut passing: Option<(f64, Outcome)> = None;
    for &(offset, outcome) in points {
        if outcome.passes() {
            if passing.is_none_or(|(low, _)| offset < low) {
                passing = Some((offset, outcome));
            }
        } else if failing.is_none_or(|(high, _)| offset > high) {
            failing = Some((offset, outcome));
        }
    }
    (failing, passing)
}

// Passing runs on a plateau: floored, or one of two neighbouring passing
// runs whose margin rises toward the limit by less than one per
// FLAT_DECAY_PS while both lie further than NEAR_MARGIN from it, as on the
// push-out plateau of a slow clock edge. Their margins say nothing about the
// distance to the limit.
fn plateau(points: &[(f64, Outcome)]) -> Vec<f64> {
    let mut passing: Vec<(f64, Outcome)> = points.iter().copied().filter(|(_, o)| o.passes()).collect();
    passing.sort_by(|a, b| a.0.total_cmp(&b.0));
    let mut flat: Vec<f64> = passing.iter().filter(|(_, o)| o.sloped().is_none()).map(|p| p.0).collect();
    for pair in passing.windows(2) {
        if let [(low, Outcome::Margin(low_margin)), (high, Outcome::Margin(high_margin))] = pair {
            let gentle = (low_margin - high_margin) * FLAT_DECAY_PS < high - low;
            if gentle && low_margin.abs() > NEAR_MARGIN && high_margin.abs() > NEAR_MARGIN {
                flat.extend([*low, *high]);
            }
        }
    }
    flat
}

struct Secant {
    limit: f64,
    decay: f64,
    // the nearer run lies further than NEAR_MARGIN from the limit
    far: bool,
}

// Secant through the two runs off the plateau whose margins lie nearest the
// limit, when their margin falls with the offset.
fn secant(points: &[(f64, Outcome)]) -> Option<Secant> {
    let flat = plateau(points);
    let mut sloped: Vec<(f64, f64)> = points.iter().filter(|(x, _)| !flat.contains(x)).filter_map(|&(x, o)| o.sloped().map(|m| (x, m))).collect();
    sloped.sort_by(|a, b| a.1.abs().total_cmp(&b.1.abs()));
    match sloped.as_slice() {
        [(nearest, margin), (other, other_margin), ..] => {
            let decay = (other - nearest) / (margin - other_margin);
            (decay > 0.0 && decay.is_finite()).then(|| {
                let decay = decay.max(MIN_DECAY_PS);
                Secant { limit: nearest + margin * decay, decay, far: margin.abs() > NEAR_MARGIN }
            })
        }
        _ => None,
    }
}

fn flat(points: &[(f64, Outcome)], high: (f64, Outcome)) -> bool {
    plateau(points).contains(&high.0)
}

fn doubling(count: u32) -> f64 {
    2f64.powi(count.clamp(1, 4) as i32 - 1)
}

// Next offset inside a bracket, by the first that applies: the secant if it
// lands inside from a run near the limit; Illinois false position if both
// ends carry a margin and the passing end is not flat; the secant from runs
// far from the limit, stretched as in jump() from the fourth run on one side;
// a jump from the one end that carries a slope; bisection. A run that would
// land next to an end near the limit is moved to just inside the resolution
// from it, so that a landing on the expected side closes the bracket. Next to
// an end far from the limit, or next to a failed capture, which says nothing
// about the distance, the bracket is bisected instead.
// Inverse quadratic interpolation through the three latest runs with usable
// margins, when they straddle the limit. The margin bends near the limit
// (DFFHQNx2 hold and DLLx1 setup at 320 ps), and a secant then creeps up on
// it from one side for several runs.
fn quadratic(points: &[(f64, Outcome)]) -> Option<f64> {
    let recent: Vec<(f64, f64)> = points.iter().rev().filter_map(|(x, outcome)| outcome.sloped().map(|m| (*x, m))).take(3).collect();
    if recent.len() < 3 || !(recent.iter().any(|p| p.1 > 0.0) && recent.iter().any(|p| p.1 <= 0.0)) {
        return None;
    }
    let [(a, fa), (b, fb), (c, fc)] = [recent[0], recent[1], recent[2]];
    if fa == fb || fa == fc || fb == fc {
        return None;
    }
    let root = a * fb * fc / ((fa - fb) * (fa - fc)) + b * fa * fc / ((fb - fa) * (fb - fc)) + c * fa * fb / ((fc - fa) * (fc - fb));
    root.is_finite().then_some(root)
}

fn inside(points: &[(f64, Outcome)], low: (f64, Outcome), high: (f64, Outcome), decay: f64, weights: [f64; 2], streak: u32) -> f64 {
    let middle = (low.0 + high.0) / 2.0;
    let within = |x: f64| x > low.0 && x < high.0;
    let flat_high = flat(points, high);
    let last = points.last().map_or(middle, |p| p.0);
    let estimate = match (secant(points), low.1, high.1) {
        _ if quadratic(points).is_some_and(within) => quadratic(points).unwrap_or(middle),
        (Some(line), _, _) if within(line.limit) && !line.far => line.limit,
        (_, Outcome::Margin(fail), Outcome::Margin(pass)) if !flat_high => {
            let (fail, pass) = (fail * weights[0], pass * weights[1]);
            high.0 - pass * (high.0 - low.0) / (pass - fail)
        }
        (Some(line), _, _) if within(line.limit) => last + (line.limit - last) * doubling(streak.saturating_sub(2)),
        (_, Outcome::Margin(fail), _) => low.0 + fail * decay,
        (_, Outcome::Failed, Outcome::Margin(pass)) if !flat_high => high.0 + pass * decay,
        _ => middle,
    };
    let estimate = if within(estimate) { estimate } else { middle };
    let near = |outcome: Outcome| matches!(outcome, Outcome::Margin(margin) if margin.abs() <= NEAR_MARGIN);
    if high.0 - estimate < SQUEEZE * RESOLUTION_PS {
        if near(high.1) { high.0 - SQUEEZE * RESOLUTION_PS } else { middle }
    } else if estimate - low.0 < SQUEEZE * RESOLUTION_PS {
        if near(low.1) { low.0 + SQUEEZE * RESOLUTION_PS } else { middle }
    } else {
        estimate
    }
}

// Jump from an end of a one-sided run set toward a limit estimate. From the
// third run on one side, while the runs are still far from the limit, the
// jump is doubled each time, because a margin that bends toward the limit
// keeps a plain secant short of it. It goes no further than twice the
// guess's spread, doubled in the same way.
fn jump(end: f64, limit: f64, streak: u32, spread: f64, far: bool) -> f64 {
    let stretch = if far { doubling(streak.saturating_sub(1)) } else { 1.0 };
    let reach = 2.0 * spread * stretch;
    end + ((limit - end) * stretch).clamp(-reach, reach)
}

// offsets in run order with their margins
pub fn trace(points: &[(f64, Outcome)]) -> String {
    points
        .iter()
        .map(|(x, o)| match o {
            Outcome::Margin(m) => format!("{x:.3} ({m:+.3})"),
            Outcome::Failed => format!("{x:.3} (failed)"),
        })
        .collect::<Vec<_>>()
        .join(", ")
}

// A search that ran out of runs with a bracket still wider than the
// resolution
#[derive(Debug)]
pub struct Unsettled {
    pub points: Vec<(f64, Outcome)>,
    pub budget: usize,
    pub message: String,
}

impl std::fmt::Display for Unsettled {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "{}", self.message)
    }
}

impl std::error::Error for Unsettled {}

impl Unsettled {
    // the lowest passing run, an upper bound of the limit
    pub fn bound(&self, decay_ps: f64) -> Result<Found> {
        match ends(&self.points) {
            (Some(_), Some(high)) => Ok(Found { offset_ps: high.0, decay_ps, points: self.points.clone(), settled: false, budget: self.budget }),
            _ => bail!("no bracket to bound the limit"),
        }
    }
}

fn unsettled(points: &[(f64, Outcome)], runs: usize) -> anyhow::Error {
    let lowest = points.iter().map(|p| p.0).fold(f64::INFINITY, f64::min);
    let highest = points.iter().map(|p| p.0).fold(f64::NEG_INFINITY, f64::max);
    let trace = trace(points);
    match ends(points) {
        (_, None) => anyhow!("no passing run among {runs} runs from {lowest:.3} to {highest:.3} ps: {trace}"),
        (None, _) => anyhow!("no failing run among {runs} runs from {lowest:.3} to {highest:.3} ps: {trace}"),
        (Some(low), Some(high)) => anyhow!(Unsettled {
            points: points.to_vec(),
            budget: runs,
            message: format!("not converged within {runs} runs: bracket {:.3} to {:.3} ps is wider than {RESOLUTION_PS} ps: {trace}", low.0, high.0),
        }),
    }
}

// Bisection runs that close a bracket of this width. A bracket closes below
// RESOLUTION_PS, so one halved to exactly the resolution takes one run more
// than ceil(log2(W / 0.1 ps)).
pub fn bisection_runs(width_ps: f64) -> usize {
    let mut runs = 0;
    while width_ps / 2f64.powi(runs) >= RESOLUTION_PS {
        runs += 1;
    }
    runs as usize
}

// Smallest passing offset to within RESOLUTION_PS. Runs pass above the limit
// and fail below it, for setup and hold alike.
pub fn search(seed: Seed, runs: usize, evaluate: &mut dyn FnMut(f64) -> Result<Outcome>) -> Result<Found> {
    searching(seed, runs, false, evaluate)
}

// Search on a figure that steps from pass to fail within a fraction of a
// ps, so that no run carries a slope. Up to `bracket_runs` runs find a
// bracket as in search(), then bisection closes it in bisection_runs() of
// the bracket's width.
pub fn bisection(seed: Seed, bracket_runs: usize, evaluate: &mut dyn FnMut(f64) -> Result<Outcome>) -> Result<Found> {
    searching(seed, bracket_runs, true, evaluate)
}

fn searching(seed: Seed, runs: usize, bisect: bool, evaluate: &mut dyn FnMut(f64) -> Result<Outcome>) -> Result<Found> {
    let mut budget = runs;
    let mut bracketed = false;
    let mut points: Vec<(f64, Outcome)> = Vec::new();
    let mut decay = seed.decay_ps;
    let mut weights = [1.0, 1.0];
    let mut last_passed: Option<bool> = None;
    let (mut failures_in_row, mut passes_in_row, mut spread_steps) = (0u32, 0u32, 0u32);
    loop {
        let (failing, passing) = ends(&points);
        if let (Some(low), Some(high)) = (failing, passing) {
            if high.0 < low.0 {
                bail!("run at {:.3} ps passes below a failing run at {:.3} ps", high.0, low.0);
            }
            if high.0 - low.0 < RESOLUTION_PS {
                return Ok(Found { offset_ps: high.0, decay_ps: decay, points, settled: true, budget });
            }
            if bisect && !bracketed {
                bracketed = true;
                budget = points.len() + bisection_runs(high.0 - low.0);
            }
        }
        if points.len() >= budget {
            return Err(unsettled(&points, budget));
        }
        let line = secant(&points);
        if let Some(found) = &line {
            decay = found.decay;
        }
        // until two runs give the slope, a jump from one passing margin is damped
        let damped = |end: (f64, Outcome)| {
            let margin = end.1.sloped()?;
            Some((end.0 + margin * decay * if end.1.passes() { FIRST_JUMP } else { 1.0 }, margin.abs() > NEAR_MARGIN))
        };
        let estimate = |end: (f64, Outcome)| line.as_ref().map(|l| (l.limit, l.far)).or_else(|| damped(end));

        // next offset; steps by the spread start at half of it and double
        // while they keep landing on one side
        let spread_step = seed.spread_ps / 2.0 * doubling(spread_steps + 1);
        let (next, by_spread) = match (failing, passing) {
            (None, None) => (seed.guess_ps, false),
            (Some(low), None) => match estimate(low) {
                Some((limit, far)) if limit > low.0 => (jump(low.0, limit, failures_in_row, seed.spread_ps, far) + GUARD * RESOLUTION_PS, false),
                _ => (low.0 + spread_step, true),
            },
            (None, Some(high)) => match estimate(high) {
                Some((limit, far)) if !flat(&points, high) && limit - GUARD * RESOLUTION_PS < high.0 - SQUEEZE * RESOLUTION_PS => {
                    (jump(high.0, limit, passes_in_row, seed.spread_ps, far) - GUARD * RESOLUTION_PS, false)
                }
                _ => (high.0 - spread_step, true),
            },
            (Some(low), Some(high)) if bisect => ((low.0 + high.0) / 2.0, false),
            (Some(low), Some(high)) => (inside(&points, low, high, decay, weights, failures_in_row.max(passes_in_row)), false),
        };
        spread_steps = if by_spread { spread_steps + 1 } else { 0 };
        let outcome = evaluate(next)?;
        points.push((next, outcome));

        // Illinois weights and run streaks
        let passed = outcome.passes();
        if last_passed == Some(passed) {
            weights[if passed { 0 } else { 1 }] *= 0.5;
        }
        weights[if passed { 1 } else { 0 }] = 1.0;
        last_passed = Some(passed);
        if passed {
            failures_in_row = 0;
            passes_in_row += 1;
        } else {
            failures_in_row += 1;
            passes_in_row = 0;
        }
    }
}

// ----------------------------------------------------------------------------
// Starting points
// ----------------------------------------------------------------------------

// Starting values from probe runs of DFFHQNx1 and DHLx1 at TT: the
// constraint at the fastest corner of the index (5 ps on both pins) and its
// slope against the square root of the data and of the clock slew. Slopes are
// used only until a second entry along an axis is solved. The clock gate's
// come from solver probes of ICGx1 at TT, the mean of ENA and SE, which lie
// within 0.5 ps of each other at 5 ps. Both pins reach the storage node some
// 30 ps later than CLK closes it, so both holds are negative.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Prior {
    pub first_ps: f64,
    pub data_slope: f64,
    pub clock_slope: f64,
}

impl Prior {
    fn with_lead(self, lead_ps: f64, check: Check) -> Prior {
        let first_ps = match check {
            Check::Setup => self.first_ps + lead_ps,
            Check::Hold => self.first_ps - lead_ps,
        };
        Prior { first_ps, ..self }
    }
}

pub fn prior(criterion: Criterion, check: Check, data_rising: bool) -> Prior {
    let (first_ps, data_slope, clock_slope) = match (criterion, check, data_rising) {
        (Criterion::ClockToOutput, Check::Setup, true) => (9.5, 1.7, -1.35),
        (Criterion::ClockToOutput, Check::Setup, false) => (1.5, 1.8, -2.6),
        (Criterion::ClockToOutput, Check::Hold, true) => (-4.0, -1.35, 1.2),
        (Criterion::ClockToOutput, Check::Hold, false) => (11.5, -1.4, 2.3),
        (Criterion::DataToOutput, _, true) => (1.5, 2.0, -2.5),
        (Criterion::DataToOutput, _, false) => (16.0, 1.7, -0.9),
        (Criterion::HeldLevel, _, true) => (2.5, -1.7, 2.85),
        (Criterion::HeldLevel, _, false) => (-10.0, -1.8, 1.1),
        (Criterion::PulseDelay, _, _) => (36.0, 2.27, 1.87),
        (Criterion::PulseBlocked, Check::Setup, _) => (32.65, 2.1, -0.9),
        (Criterion::PulseBlocked, Check::Hold, _) => (-30.9, -2.25, -2.0),
        (Criterion::PulseWhole, _, _) => (-22.6, -2.1, 0.58),
    };
    Prior { first_ps, data_slope, clock_slope }
}

// Expected error of a guess, used as the first step when a run lands in a
// failed capture or on a flat stretch of margin. A step from the prior's
// slope misses by about a quarter of its length in probes, and a line carried
// on to the 320 ps end of an axis by up to its whole length, because some
// constraints turn back at slow edges (DHLx1 setup of a falling D against
// the clock slew).
pub const FIRST_DECAY_PS: f64 = 1.5;
const FIRST_SPREAD_PS: f64 = 3.0;
const SPREAD_BASE_PS: f64 = 1.0;
const PRIOR_SPREAD: f64 = 0.25;
const LINE_SPREAD: f64 = 0.5;
const PLANE_SPREAD: f64 = 0.05;
const SEED_LEAD_PS: f64 = 0.5;

// Prediction for entry (i, j) from the entries already solved, and its
// spread: inside the table, the mean of the steps into it from the left and
// from above, each carried on from the rows or columns before (a plane next
// to the first row and column); a line along the first row or column; the
// prior at (0, 0). The axes are the square roots of the slews, on which the
// constraints of both kinds are close to straight.
pub fn predict(index_ps: &[f64], i: usize, j: usize, prior: Prior, solved: &dyn Fn(usize, usize) -> Option<f64>) -> Result<(f64, f64)> {
    let axis: Vec<f64> = index_ps.iter().map(|s| s.sqrt()).collect();
    let value = |a: usize, b: usize| solved(a, b).ok_or_else(|| anyhow!("entry ({a}, {b}) is not solved before ({i}, {j})"));
    let along = |values: &[f64], at: usize, slope: f64| -> (f64, f64) {
        let step = match at {
            1 => slope * (axis[1] - axis[0]),
            _ => (values[at - 1] - values[at - 2]) * (axis[at] - axis[at - 1]) / (axis[at - 1] - axis[at - 2]),
        };
        let share = if at == 1 { PRIOR_SPREAD } else { LINE_SPREAD };
        (values[at - 1] + step, SPREAD_BASE_PS + share * step.abs())
    };
    match (i, j) {
        (0, 0) => Ok((prior.first_ps, FIRST_SPREAD_PS)),
        (0, _) => Ok(along(&(0..j).map(|b| value(0, b)).collect::<Result<Vec<_>>>()?, j, prior.clock_slope)),
        (_, 0) => Ok(along(&(0..i).map(|a| value(a, 0)).collect::<Result<Vec<_>>>()?, i, prior.data_slope)),
        _ => {
            // increment into (i, j) along one axis, carried on from the two
            // rows (or columns) before it where there are two, else the plane
            let carried = |first: f64, second: Option<f64>, at: usize| match second {
                Some(second) => first + (first - second) * (axis[at] - axis[at - 1]) / (axis[at - 1] - axis[at - 2]),
                None => first,
            };
            let across_step = |row: usize| -> Result<f64> { Ok(value(row, j)? - value(row, j - 1)?) };
            let down_step = |column: usize| -> Result<f64> { Ok(value(i, column)? - value(i - 1, column)?) };
            let across = carried(across_step(i - 1)?, if i >= 2 { Some(across_step(i - 2)?) } else { None }, i);
            let down = carried(down_step(j - 1)?, if j >= 2 { Some(down_step(j - 2)?) } else { None }, j);
            let (from_left, from_above) = (value(i, j - 1)? + across, value(i - 1, j)? + down);
            let spread = SPREAD_BASE_PS + 0.5 * (from_left - from_above).abs() + PLANE_SPREAD * (across.abs() + down.abs());
            Ok(((from_left + from_above) / 2.0, spread))
        }
    }
}

// decay found at the entry before (i, j) along its row, else its column
fn neighbour_decay(i: usize, j: usize, solved: &dyn Fn(usize, usize) -> Option<(f64, f64)>) -> f64 {
    let neighbour = if j > 0 { solved(i, j - 1) } else if i > 0 { solved(i - 1, j) } else { None };
    neighbour.map_or(FIRST_DECAY_PS, |(_, decay)| decay)
}

// The first run is aimed a little past the prediction, on the passing side,
// where a run carries a slope.
pub fn seed(index_ps: &[f64], i: usize, j: usize, prior: Prior, solved: &dyn Fn(usize, usize) -> Option<(f64, f64)>) -> Result<Seed> {
    let (predicted, spread_ps) = predict(index_ps, i, j, prior, &|a, b| solved(a, b).map(|(v, _)| v))?;
    Ok(Seed { guess_ps: predicted + SEED_LEAD_PS, decay_ps: neighbour_decay(i, j, solved), spread_ps })
}

// Setup guess from the hold of the same data edge at the same slews. Setup
// and hold bound the window in which the cell mis-stores, and that window
// mostly moves far less with the slews than either bound: in probes, a line
// carried on to a 320 ps slew missed a setup by up to 11 ps where the window
// missed it by under 4 ps. DHLx1 with a falling D at 320 ps on CLK is the
// exception, where both bounds turn back, so the setup's own line still
// sets the spread.
pub fn window_seed(index_ps: &[f64], i: usize, j: usize, priors: (Prior, Prior), setup: &dyn Fn(usize, usize) -> Option<(f64, f64)>, hold: &dyn Fn(usize, usize) -> Option<(f64, f64)>) -> Result<Seed> {
    let (setup_prior, hold_prior) = priors;
    let window_prior = Prior {
        first_ps: setup_prior.first_ps + hold_prior.first_ps,
        data_slope: setup_prior.data_slope + hold_prior.data_slope,
        clock_slope: setup_prior.clock_slope + hold_prior.clock_slope,
    };
    let window = |a: usize, b: usize| Some(setup(a, b)?.0 + hold(a, b)?.0);
    let (predicted, spread) = predict(index_ps, i, j, window_prior, &window)?;
    let (own, own_spread) = predict(index_ps, i, j, setup_prior, &|a, b| setup(a, b).map(|(v, _)| v))?;
    let held = hold(i, j).ok_or_else(|| anyhow!("hold at ({i}, {j}) is not solved before its setup"))?.0;
    let guess = predicted - held;
    let spread_ps = spread.max(own_spread).max((own - guess).abs() / 2.0);
    Ok(Seed { guess_ps: guess + SEED_LEAD_PS, decay_ps: neighbour_decay(i, j, setup), spread_ps })
}

// Tables of a sibling condition or pin, read by the edge of the stored value
// that the pin's edge makes under each inversion
pub struct Hint {
    pub tables: CellConstraints,
    pub hint_invert: bool,
    pub own_invert: bool,
}

impl Hint {
    fn value(&self, check: Check, pin_rising: bool, at: usize) -> Option<f64> {
        let stored_rising = pin_rising != self.own_invert;
        let table = self.tables.table(check, stored_rising != self.hint_invert).ok()?;
        table.values_ps.get(at).copied()
    }
}

// Until an entry of its own table is solved, a hinted seed takes the
// sibling's value with this spread; then it carries the neighbours' shift
// from the sibling.
const HINT_SPREAD_PS: f64 = 5.0;

pub fn hinted_seed(i: usize, j: usize, hint: &dyn Fn(usize, usize) -> Option<f64>, solved: &dyn Fn(usize, usize) -> Option<(f64, f64)>) -> Option<Seed> {
    let at = hint(i, j)?;
    let mut shifts = Vec::new();
    for (a, b) in [(Some(i), j.checked_sub(1)), (i.checked_sub(1), Some(j))] {
        if let (Some(a), Some(b)) = (a, b) {
            if let (Some((own, _)), Some(other)) = (solved(a, b), hint(a, b)) {
                shifts.push(own - other);
            }
        }
    }
    let (shift, spread_ps) = match shifts.as_slice() {
        [] => (0.0, HINT_SPREAD_PS),
        [one] => (*one, SPREAD_BASE_PS + 0.5 * one.abs()),
        [first, second, ..] => ((first + second) / 2.0, SPREAD_BASE_PS + 0.5 * (first - second).abs()),
    };
    Some(Seed { guess_ps: at + shift + SEED_LEAD_PS, decay_ps: neighbour_decay(i, j, solved), spread_ps })
}

// ----------------------------------------------------------------------------
// Benches
// ----------------------------------------------------------------------------

// Stimulus timeline, ps. Supplies are up at 100 ps, and the stored bit is
// written with 20 ps edges before the first event edge starts.
const WRITE_DATA_PS: f64 = 150.0;
const WRITE_CLOCK_PS: [f64; 2] = [250.0, 350.0];
const OLD_DATA_PS: f64 = 400.0;
const FLIP_FLOP_EVENTS_PS: f64 = 470.0;

// Clock edges of a latch bench before its event edges: the latch opens at
// `open_ps` with the data at its old level, closes and opens again at the
// two times of `cycle_ps` where one is given, and the event ramps start at
// `events_ps`.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct LatchTimeline {
    pub open_ps: f64,
    pub cycle_ps: Option<(f64, f64)>,
    pub events_ps: f64,
}

// The latch benches of the tables close the latch once and open it again
// before the events, because a node that floats while the latch is open
// keeps the charge of the last closed phase, and a latch that has never
// been closed starts its tested edge from its power-up charge instead.
pub const LATCH_TIMELINE: LatchTimeline = LatchTimeline { open_ps: 150.0, cycle_ps: Some((250.0, 350.0)), events_ps: 500.0 };
// the probe's latch bench: one close at 400 ps and a reopening at 600 ps,
// with the event ramps from 900 ps
pub const PROBE_LATCH_TIMELINE: LatchTimeline = LatchTimeline { open_ps: 150.0, cycle_ps: Some((400.0, 600.0)), events_ps: 900.0 };
const GATE_EVENTS_PS: f64 = 470.0;
const SETTLED_LEAD_PS: f64 = 300.0;
const SETTLE_PS: f64 = 250.0;
const MEASURE_LEAD_PS: f64 = 5.0;
const MAX_STEP_PS: f64 = 1.0;

// A passed GCLK pulse counts as risen at this share of VDD. The dip window
// opens at the reference's CLK-to-risen time, because one opened at GCLK's
// 50% crossing would read the rest of its own rise as a dip.
const RISEN_SHARE: f64 = 0.99;

// (50% time, level reached, 10 to 90% slew)
type Edge = (f64, bool, f64);

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Entry {
    pub check: Check,
    pub data_rising: bool,
    pub data_slew_ps: f64,
    pub clock_slew_ps: f64,
}

// Levels of the other inputs that let the pin under test reach the storage,
// and whether the stored value is the pin's level or its inverse (SE of a
// scan flip-flop with D high and SI low)
#[derive(Clone, Debug, PartialEq)]
pub struct Condition {
    pub pin: Toggle,
    pub levels: Vec<(Toggle, bool)>,
    pub invert: bool,
    // how much later than D the pin reaches the storage, which moves the
    // priors' setup up and hold down by as much
    pub lead_ps: f64,
}

impl Condition {
    pub fn label(&self, spec: &CellSpec) -> String {
        let level = |toggle: Toggle, high: bool| format!("{}{}", if high { "" } else { "!" }, toggle_pin(toggle, spec));
        self.levels.iter().map(|&(toggle, high)| level(toggle, high)).collect::<Vec<_>>().join(" & ")
    }

    fn level(&self, toggle: Toggle) -> bool {
        self.levels.iter().find(|(t, _)| *t == toggle).is_some_and(|(_, high)| *high)
    }
}

// Pins with setup and hold, each with the side states whose worst entry is
// written: a select pin is held to both values it selects between
pub fn constrained_pins(kind: Kind) -> Vec<Toggle> {
    match kind {
        Kind::ScanFlipFlopRising => vec![Toggle::Data, Toggle::Side(1), Toggle::Side(0)],
        Kind::ClockGate => vec![Toggle::Data, Toggle::Side(0)],
        _ => vec![Toggle::Data],
    }
}

pub fn conditions(kind: Kind, pin: Toggle) -> Result<Vec<Condition>> {
    let (d, se, si) = (Toggle::Data, Toggle::Side(0), Toggle::Side(1));
    let make = |levels: Vec<(Toggle, bool)>, invert: bool| Condition { pin, levels, invert, lead_ps: 0.0 };
    let leading = |condition: Condition, lead_ps: f64| Condition { lead_ps, ..condition };
    Ok(match (kind, pin) {
        (Kind::FlipFlopRising | Kind::LatchHigh | Kind::LatchLow, Toggle::Data) => vec![make(vec![], false)],
        (Kind::ScanFlipFlopRising, Toggle::Data) => vec![make(vec![(se, false), (si, false)], false), make(vec![(se, false), (si, true)], false)],
        (Kind::ScanFlipFlopRising, Toggle::Side(1)) => vec![make(vec![(d, false), (se, true)], false), make(vec![(d, true), (se, true)], false)],
        // SE's limits at 5 ps lie 19 to 28 ps past D's priors with D high and
        // SI low, and 4 to 8 ps with D low and SI high (solver, TT). Seeded
        // from D's priors alone, the first condition's hold started 19 ps above
        // its limit, where SE's own edge pushes CLK-to-QN out by 1 to 3% with
        // no slope toward the limit, and ran out of runs.
        (Kind::ScanFlipFlopRising, Toggle::Side(0)) => vec![leading(make(vec![(d, true), (si, false)], true), 24.0), leading(make(vec![(d, false), (si, true)], false), 6.0)],
        (Kind::ClockGate, Toggle::Data) => vec![make(vec![(se, false)], false)],
        (Kind::ClockGate, Toggle::Side(0)) => vec![make(vec![(d, false)], false)],
        _ => bail!("{kind:?} has no setup or hold on {pin:?}"),
    })
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum Run {
    Reference,
    Offset(f64),
}

struct Stimulus {
    clock: Vec<Edge>,
    data: Vec<Edge>,
    stop_ps: f64,
    measures: Vec<String>,
}

pub struct ConstraintBench<'a> {
    pub context: &'a Context,
    pub runner: &'a Runner,
    pub spec: CellSpec,
    pub ports: &'a [String],
    pub load_ff: f64,
    pub condition: Condition,
    // names the condition in run names
    pub tag: String,
    pub latch: LatchTimeline,
}

fn delay_measure(vdd: f64, pin: &str, pin_rising: bool, out_rising: bool, after_ps: f64) -> String {
    format!(
        ".meas tran delay trig v({pin}) val={half} {}=1 td={after_ps:.4}p targ v(out) val={half} {}=1 td={after_ps:.4}p",
        edge_word(pin_rising),
        edge_word(out_rising),
        half = vdd / 2.0
    )
}

fn end_measure(stop_ps: f64) -> String {
    format!(".meas tran v_end find v(out) at={:.4}p", stop_ps - 1.0)
}

// Flip-flop: the stored bit is written opposite to the value the run should
// capture, so the output moves whenever the capture succeeds.
fn flip_flop(kind: Kind, vdd: f64, entry: &Entry, run: Run) -> (Stimulus, bool) {
    let (data_full, clock_full) = (entry.data_slew_ps / 0.8, entry.clock_slew_ps / 0.8);
    let new = entry.data_rising;
    let captured = match entry.check {
        Check::Setup => new,
        Check::Hold => !new,
    };
    let mut data = vec![(WRITE_DATA_PS, !captured, LEDGER_SLEW_PS)];
    let mut clock = vec![(WRITE_CLOCK_PS[0], true, LEDGER_SLEW_PS), (WRITE_CLOCK_PS[1], false, LEDGER_SLEW_PS)];
    let (event, data_end) = match (run, entry.check) {
        (Run::Reference, _) => {
            data.push((OLD_DATA_PS, captured, LEDGER_SLEW_PS));
            ((FLIP_FLOP_EVENTS_PS + clock_full / 2.0).max(OLD_DATA_PS + SETTLED_LEAD_PS), 0.0)
        }
        (Run::Offset(offset), Check::Setup) => {
            let event = FLIP_FLOP_EVENTS_PS + (clock_full / 2.0).max(data_full / 2.0 + offset);
            data.push((event - offset, new, entry.data_slew_ps));
            (event, event - offset + data_full / 2.0)
        }
        (Run::Offset(offset), Check::Hold) => {
            data.push((OLD_DATA_PS, captured, LEDGER_SLEW_PS));
            let event = FLIP_FLOP_EVENTS_PS + (clock_full / 2.0).max(data_full / 2.0 - offset);
            data.push((event + offset, new, entry.data_slew_ps));
            (event, event + offset + data_full / 2.0)
        }
    };
    clock.push((event, true, entry.clock_slew_ps));
    let out_high = kind.output(State::new(true, captured, captured));
    let stop_ps = (event + clock_full / 2.0).max(data_end) + SETTLE_PS;
    let measures = vec![delay_measure(vdd, "clock_pin", true, out_high, event - clock_full / 2.0 - MEASURE_LEAD_PS), end_measure(stop_ps)];
    (Stimulus { clock, data, stop_ps, measures }, out_high)
}

// Latch: opened with the data at its old value, closed and opened again as
// the timeline gives; the reference run does not close it after that.
fn latch(kind: Kind, vdd: f64, entry: &Entry, run: Run, open: bool, timeline: &LatchTimeline) -> (Stimulus, bool) {
    let (data_full, clock_full) = (entry.data_slew_ps / 0.8, entry.clock_slew_ps / 0.8);
    let (new, old) = (entry.data_rising, !entry.data_rising);
    let events_ps = timeline.events_ps;
    let mut data = vec![(timeline.open_ps, old, LEDGER_SLEW_PS)];
    let mut clock = vec![(timeline.open_ps, open, LEDGER_SLEW_PS)];
    if let Some((close_ps, reopen_ps)) = timeline.cycle_ps {
        clock.push((close_ps, !open, LEDGER_SLEW_PS));
        clock.push((reopen_ps, open, LEDGER_SLEW_PS));
    }
    let (data_edge, event) = match (run, entry.check) {
        (Run::Reference, _) => (events_ps + data_full / 2.0, None),
        (Run::Offset(offset), Check::Setup) => {
            let event = events_ps + (clock_full / 2.0).max(data_full / 2.0 + offset);
            (event - offset, Some(event))
        }
        (Run::Offset(offset), Check::Hold) => {
            let event = events_ps + (clock_full / 2.0).max(data_full / 2.0 - offset);
            (event + offset, Some(event))
        }
    };
    data.push((data_edge, new, entry.data_slew_ps));
    let mut last = data_edge + data_full / 2.0;
    let mut first = data_edge - data_full / 2.0;
    if let Some(event) = event {
        clock.push((event, !open, entry.clock_slew_ps));
        last = last.max(event + clock_full / 2.0);
        first = first.min(event - clock_full / 2.0);
    }
    let stop_ps = last + SETTLE_PS;
    let kept = match (run, entry.check) {
        (Run::Offset(_), Check::Hold) => old,
        _ => new,
    };
    let out_high = kind.output(State::new(open, kept, kept));
    let first_measure = match (run, entry.check) {
        (Run::Offset(_), Check::Hold) => format!(
            ".meas tran extreme {} v(out) from={:.4}p to={:.4}p",
            if out_high { "min" } else { "max" },
            first - MEASURE_LEAD_PS,
            stop_ps - 1.0
        ),
        _ => delay_measure(vdd, "data_pin", new, out_high, data_edge - data_full / 2.0 - MEASURE_LEAD_PS),
    };
    (Stimulus { clock, data, stop_ps, measures: vec![first_measure, end_measure(stop_ps)] }, out_high)
}

// Clock gate: the pin is set to its level before the run's edge while the
// latch is open, so that a first clock pulse shows it on GCLK, and the
// rising edge of a second pulse closes the latch. That pulse stays high
// until the pin has settled. The end level is read before CLK falls,
// because GCLK is low after every pulse. A reference enables the pulse long
// before its edge and gives the CLK-to-GCLK delay and the CLK-to-risen
// time. A pulse-whole run opens its dip window at the latter and also reads
// its own CLK-to-GCLK delay, whose growth over the former it is held to.
fn clock_gate(vdd: f64, entry: &Entry, run: Run, risen_ps: Option<f64>) -> Result<(Stimulus, bool)> {
    let (data_full, clock_full) = (entry.data_slew_ps / 0.8, entry.clock_slew_ps / 0.8);
    let new = entry.data_rising;
    let mut data = vec![(WRITE_DATA_PS, !new, LEDGER_SLEW_PS)];
    let mut clock = vec![(WRITE_CLOCK_PS[0], true, LEDGER_SLEW_PS), (WRITE_CLOCK_PS[1], false, LEDGER_SLEW_PS)];
    let (event, data_end, out_high) = match (run, entry.check) {
        (Run::Reference, _) => {
            data.push((OLD_DATA_PS, true, LEDGER_SLEW_PS));
            ((GATE_EVENTS_PS + clock_full / 2.0).max(OLD_DATA_PS + SETTLED_LEAD_PS), 0.0, true)
        }
        (Run::Offset(offset), Check::Setup) => {
            let event = GATE_EVENTS_PS + (clock_full / 2.0).max(data_full / 2.0 + offset);
            data.push((event - offset, new, entry.data_slew_ps));
            (event, event - offset + data_full / 2.0, new)
        }
        (Run::Offset(offset), Check::Hold) => {
            let event = GATE_EVENTS_PS + (clock_full / 2.0).max(data_full / 2.0 - offset);
            data.push((event + offset, new, entry.data_slew_ps));
            (event, event + offset + data_full / 2.0, !new)
        }
    };

    // event pulse
    let fall_start = (event + clock_full / 2.0).max(data_end) + SETTLE_PS;
    clock.push((event, true, entry.clock_slew_ps));
    clock.push((fall_start + clock_full / 2.0, false, entry.clock_slew_ps));
    let stop_ps = fall_start + clock_full + MEASURE_LEAD_PS;

    // measures
    let rise_start = event - clock_full / 2.0 - MEASURE_LEAD_PS;
    let delay = delay_measure(vdd, "clock_pin", true, true, rise_start);
    let mut measures = match (run, entry.check, new) {
        (Run::Reference, _, _) => vec![
            delay,
            format!(
                ".meas tran risen trig v(clock_pin) val={} rise=1 td={rise_start:.4}p targ v(out) val={} rise=1 td={rise_start:.4}p",
                vdd / 2.0,
                RISEN_SHARE * vdd
            ),
        ],
        (_, Check::Setup, true) => vec![delay],
        (_, Check::Hold, false) => {
            let risen = risen_ps.context("pulse-whole run without the reference's CLK-to-risen time")?;
            vec![delay, format!(".meas tran extreme min v(out) from={:.4}p to={fall_start:.4}p", event + risen)]
        }
        _ => vec![format!(".meas tran extreme max v(out) from={rise_start:.4}p to={fall_start:.4}p")],
    };
    measures.push(format!(".meas tran v_end find v(out) at={:.4}p", fall_start - 1.0));
    Ok((Stimulus { clock, data, stop_ps, measures }, out_high))
}

fn stimulus(kind: Kind, vdd: f64, entry: &Entry, run: Run, risen_ps: Option<f64>, timeline: &LatchTimeline) -> Result<(Stimulus, bool)> {
    match (kind, kind.transparent_level()) {
        (Kind::ClockGate, _) => clock_gate(vdd, entry, run, risen_ps),
        (_, None) => Ok(flip_flop(kind, vdd, entry, run)),
        (_, Some(open)) => Ok(latch(kind, vdd, entry, run, open, timeline)),
    }
}

impl ConstraintBench<'_> {
    fn vdd(&self) -> f64 {
        self.context.corner.vdd
    }

    // The stimulus's data edges go to the pin under test, in its own sense;
    // every other input is held at the condition's level
    fn deck(&self, title: &str, stimulus: &Stimulus) -> Result<String> {
        let vdd = self.vdd();
        let condition = &self.condition;
        let pin_edges: Vec<Edge> = stimulus.data.iter().map(|&(t, level, slew)| (t, level != condition.invert, slew)).collect();
        let held = |high: bool| format!("0 0 100p {}", if high { vdd } else { 0.0 });
        let mut sides: Vec<SideDrive> = (0..self.spec.side.len()).map(|index| SideDrive::Held(condition.level(Toggle::Side(index as u8)))).collect();
        let data_pwl = match condition.pin {
            Toggle::Data => pwl_slews(&pin_edges, vdd),
            Toggle::Side(index) => {
                sides[index as usize] = SideDrive::Ideal(pwl_slews(&pin_edges, vdd));
                held(condition.level(Toggle::Data))
            }
            Toggle::Clock => bail!("{}: the clock has no setup or hold of its own", self.spec.name),
        };
        let mut nets = cell_nets(&self.spec);
        let side = side_sources(&self.spec, vdd, &mut nets, &sides)?;
        let mut values = self.context.common(title);
        values.extend([
            ("clock_pwl", pwl_slews(&stimulus.clock, vdd)),
            ("data_pwl", data_pwl),
            ("side_sources", side),
            ("instance", instance_line("DUT", &self.spec, self.ports, &nets)?),
            ("load", format!("{:.6}f", self.load_ff)),
            ("stop", format!("{:.4}p", stimulus.stop_ps + STOP_OFFSET_PS)),
            ("max_step", format!("{MAX_STEP_PS}p")),
            ("measures", stimulus.measures.join("\n")),
        ]);
        fill("constraint.sp", &template("constraint.sp")?, &values)
    }

    // the stimulus is built on the stored value, which the pin's edge
    // moves the other way when the condition inverts it
    fn stored(&self, entry: &Entry) -> Entry {
        Entry { data_rising: entry.data_rising != self.condition.invert, ..*entry }
    }

    fn criterion(&self, entry: &Entry) -> Result<Criterion> {
        criterion(self.spec.kind, entry.check, self.stored(entry).data_rising)
    }

    fn simulate(&self, entry: &Entry, run: Run, risen_ps: Option<f64>) -> Result<(Measures, bool)> {
        let (stimulus, out_high) = stimulus(self.spec.kind, self.vdd(), &self.stored(entry), run, risen_ps, &self.latch)?;
        let edge = edge_word(entry.data_rising);
        let pin = toggle_pin(self.condition.pin, &self.spec);
        let (label, title) = match run {
            Run::Reference => ("reference".to_string(), "reference".to_string()),
            Run::Offset(offset) => (format!("{}", (offset * 1000.0).round() as i64), format!("offset {offset:.4} ps")),
        };
        let title = format!("{} {} {pin} {edge} {} slews {} {} {title}", self.spec.name, entry.check.word(), self.condition.label(&self.spec), entry.data_slew_ps, entry.clock_slew_ps);
        let name = format!(
            "constraint_{}_{pin}{}_{}_{edge}_{}_{}_{label}",
            self.spec.name,
            self.tag,
            entry.check.word(),
            entry.data_slew_ps,
            entry.clock_slew_ps
        );
        let deck = self.deck(&title, &stimulus)?;
        let measures = self.runner.run_allowing(&name, &deck, &["delay"])?;
        Ok((measures, out_high))
    }

    // CLK-to-GCLK delay (ps) of a clock gate's settled run and of its
    // pulse-whole run with the pin's edge at `offset`, None where GCLK has
    // no rising edge
    pub fn gate_delays(&self, entry: &Entry, offset: f64) -> Result<(f64, Option<f64>)> {
        if self.spec.kind != Kind::ClockGate || self.criterion(entry)? != Criterion::PulseWhole {
            bail!("{} {entry:?} is not a clock gate's hold of an enabled pulse", self.spec.name);
        }
        let settled = self.reference(entry)?;
        let (measures, _) = self.simulate(entry, Run::Offset(offset), settled.risen_ps)?;
        Ok((settled.delay_ps, measures.get("delay").map(|d| d * 1e12)))
    }

    // figures of a reference run, which must store its value
    fn reference(&self, entry: &Entry) -> Result<Settled> {
        let whole = self.criterion(entry)? == Criterion::PulseWhole;
        let (measures, out_high) = self.simulate(entry, Run::Reference, None)?;
        let positive = |name: &str| measures.get(name).filter(|value| **value > 0.0).map(|value| value * 1e12);
        match (settled(&measures, out_high, self.vdd())?, positive("delay"), positive("risen")) {
            (true, Some(delay_ps), risen_ps) if risen_ps.is_some() || !whole => Ok(Settled { delay_ps, risen_ps: risen_ps.filter(|_| whole) }),
            _ => bail!("reference run with the data settled did not store its value"),
        }
    }

    fn outcome(&self, entry: &Entry, offset: f64, reference: Option<Settled>) -> Result<Outcome> {
        let criterion = self.criterion(entry)?;
        let risen_ps = if criterion == Criterion::PulseWhole { reference.and_then(|r| r.risen_ps) } else { None };
        let (measures, out_high) = self.simulate(entry, Run::Offset(offset), risen_ps)?;
        judge(criterion, &measures, out_high, self.vdd(), reference.map(|r| r.delay_ps))
    }
}

// The output ends the run, or a clock-gate pulse, at the level stored
fn settled(measures: &Measures, out_high: bool, vdd: f64) -> Result<bool> {
    let end = measures.get("v_end").context("no v_end measure")?;
    let target = if out_high { vdd } else { 0.0 };
    Ok((end - target).abs() <= HELD_LIMIT * vdd)
}

fn judge(criterion: Criterion, measures: &Measures, out_high: bool, vdd: f64, reference_ps: Option<f64>) -> Result<Outcome> {
    let settled = settled(measures, out_high, vdd)?;
    let grown = || -> Result<Outcome> {
        let reference = reference_ps.context("growth criterion without a reference")?;
        Ok(growth(measures.get("delay").map(|d| d * 1e12), settled, reference))
    };
    let moved = || -> Result<Outcome> {
        let extreme = measures.get("extreme").context("no extreme measure")?;
        let held = if out_high { vdd } else { 0.0 };
        Ok(excursion((extreme - held).abs(), settled, vdd))
    };
    match criterion {
        Criterion::ClockToOutput | Criterion::DataToOutput | Criterion::PulseDelay => grown(),
        Criterion::HeldLevel | Criterion::PulseBlocked => moved(),
        Criterion::PulseWhole => Ok(worse(moved()?, grown()?)),
    }
}

// Figures of a run with the data long settled, shared by the entries of one
// reference key: its delay, and for a clock gate's passed pulse the
// CLK-to-risen time that opens the dip window
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Settled {
    pub delay_ps: f64,
    pub risen_ps: Option<f64>,
}

// Reference runs are shared by the entries with the same figure: CLK-to-output
// depends on the clock slew and the value captured, transparent D-to-Q on the
// data slew and edge, and a clock gate's passed pulse on the clock slew. The
// delay and the CLK-to-risen time of a clock gate are read from runs of
// their own.
// The first entry of each reference key, in the order given
fn first_of_each_key(entries: &[Entry], criterion: impl Fn(&Entry) -> Result<Criterion>) -> Result<Vec<Entry>> {
    let mut wanted: BTreeMap<(u64, bool), Entry> = BTreeMap::new();
    for e in entries {
        if let Some(key) = reference_key(criterion(e)?, e) {
            wanted.entry(key).or_insert(*e);
        }
    }
    Ok(wanted.into_values().collect())
}

fn reference_key(criterion: Criterion, entry: &Entry) -> Option<(u64, bool)> {
    match criterion {
        Criterion::ClockToOutput => Some((entry.clock_slew_ps.to_bits(), entry.data_rising == (entry.check == Check::Setup))),
        Criterion::DataToOutput => Some((entry.data_slew_ps.to_bits(), entry.data_rising)),
        Criterion::PulseDelay => Some((entry.clock_slew_ps.to_bits(), true)),
        Criterion::PulseWhole => Some((entry.clock_slew_ps.to_bits(), false)),
        Criterion::HeldLevel | Criterion::PulseBlocked => None,
    }
}

// ----------------------------------------------------------------------------
// Tables
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct ConstraintTable {
    pub check: Check,
    pub data_rising: bool,
    // index_1 is the data slew, index_2 the clock slew; row-major, ps
    pub values_ps: Vec<f64>,
    // ngspice runs of each entry, its reference run included
    pub runs: Vec<usize>,
    // runs each entry was allowed, SEARCH_RUNS unless bisected
    pub budget: Vec<usize>,
    // entries whose search ran out of runs, held at their lowest passing
    // run; never stored or written
    pub open: Vec<bool>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct CellConstraints {
    pub cell: String,
    pub pin: String,
    pub related: String,
    pub sampling_rising: bool,
    pub index_ps: Vec<f64>,
    pub tables: Vec<ConstraintTable>,
    // distinct ngspice runs of the cell, each shared reference counted once
    pub total_runs: usize,
}

impl CellConstraints {
    pub fn table(&self, check: Check, data_rising: bool) -> Result<&ConstraintTable> {
        self.tables
            .iter()
            .find(|t| t.check == check && t.data_rising == data_rising)
            .with_context(|| format!("{}: no {} {} table", self.cell, timing_type(check, self.sampling_rising), edge_word(data_rising)))
    }
}

// setup then hold, data rising then falling
const TABLES: [(Check, bool); 4] = [(Check::Setup, true), (Check::Setup, false), (Check::Hold, true), (Check::Hold, false)];

fn hold_table(data_rising: bool) -> usize {
    if data_rising { 2 } else { 3 }
}

fn entry(table: usize, index: &[f64], i: usize, j: usize) -> Entry {
    Entry { check: TABLES[table].0, data_rising: TABLES[table].1, data_slew_ps: index[i], clock_slew_ps: index[j] }
}

// ngspice runs an entry spends on its reference, which counts in its budget
fn reference_runs(criterion: Criterion) -> usize {
    match criterion {
        Criterion::ClockToOutput | Criterion::DataToOutput | Criterion::PulseDelay | Criterion::PulseWhole => 1,
        Criterion::HeldLevel | Criterion::PulseBlocked => 0,
    }
}

// runs a search may take besides its reference
fn search_budget(criterion: Criterion) -> usize {
    SEARCH_RUNS - reference_runs(criterion)
}

type Solved = BTreeMap<(usize, usize, usize), Found>;

// Every entry of the four tables, keyed by (table, i, j). Entries are solved
// in waves of equal i + j so that each search is seeded from entries already
// found, holds ahead of setups; within a wave they run in parallel.
// `search_entry` runs one search from its seed within its run budget.
// `hint` gives a solved value of the same entry on a sibling condition or
// pin, which seeds the search in place of the priors when present.
// `invert` says that the pin's edge moves the stored value the other way,
// and the priors follow the stored value's edge, moved by `lead_ps`.
fn solve(kind: Kind, index: &[f64], invert: bool, lead_ps: f64, hint: Option<&Hint>, search_entry: &(dyn Fn(usize, &Entry, Seed, usize) -> Result<Found> + Sync)) -> Result<Solved> {
    let size = index.len();
    let mut solved = Solved::new();
    for wave in 0..2 * size - 1 {
        for check in [Check::Hold, Check::Setup] {
            let jobs: Vec<(usize, usize, usize)> = (0..TABLES.len())
                .filter(|&t| TABLES[t].0 == check)
                .flat_map(|t| (0..size).filter_map(move |i| wave.checked_sub(i).filter(|&j| j < size).map(|j| (t, i, j))))
                .collect();
            let known = &solved;
            let results = jobs
                .par_iter()
                .map(|&(t, i, j)| {
                    let e = entry(t, index, i, j);
                    let found_in = |table: usize| move |a: usize, b: usize| known.get(&(table, a, b)).map(|f| (f.offset_ps, f.decay_ps));
                    let stored_rising = e.data_rising != invert;
                    let own_criterion = criterion(kind, check, stored_rising)?;
                    let own = prior(own_criterion, check, stored_rising).with_lead(lead_ps, check);
                    let hinted = hint.and_then(|h| hinted_seed(i, j, &|a, b| h.value(TABLES[t].0, e.data_rising, a * size + b), &found_in(t)));
                    let start = match (hinted, check) {
                        (Some(start), _) => start,
                        (None, Check::Hold) => seed(index, i, j, own, &found_in(t))?,
                        (None, Check::Setup) => {
                            let partner = hold_table(e.data_rising);
                            let priors = (own, prior(criterion(kind, Check::Hold, stored_rising)?, Check::Hold, stored_rising).with_lead(lead_ps, Check::Hold));
                            window_seed(index, i, j, priors, &found_in(t), &found_in(partner))?
                        }
                    };
                    let budget = search_budget(own_criterion);
                    Ok(((t, i, j), search_entry(t, &e, start, budget)?))
                })
                .collect::<Result<Vec<_>>>()?;
            solved.extend(results);
        }
    }
    Ok(solved)
}

// ----------------------------------------------------------------------------
// Searches of one condition
// ----------------------------------------------------------------------------

// One condition's bench with the runs it has made. Entries and references
// are kept while the index grows, so that no entry is searched twice.
pub struct Searcher<'a> {
    pub bench: ConstraintBench<'a>,
    references: Mutex<BTreeMap<(u64, bool), Settled>>,
    entries: Mutex<BTreeMap<(usize, u64, u64), Found>>,
    search_runs: Mutex<usize>,
    seconds: Mutex<f64>,
}

fn entry_key(table: usize, e: &Entry) -> (usize, u64, u64) {
    (table, e.data_slew_ps.to_bits(), e.clock_slew_ps.to_bits())
}

impl<'a> Searcher<'a> {
    pub fn new(bench: ConstraintBench<'a>) -> Searcher<'a> {
        Searcher { bench, references: Mutex::new(BTreeMap::new()), entries: Mutex::new(BTreeMap::new()), search_runs: Mutex::new(0), seconds: Mutex::new(0.0) }
    }

    fn place(&self, e: &Entry) -> String {
        let spec = &self.bench.spec;
        let pin = toggle_pin(self.bench.condition.pin, spec);
        let condition = self.bench.condition.label(spec);
        let condition = if condition.is_empty() { String::new() } else { format!(" with {condition}") };
        format!(
            "{} pin {pin} {} {}{condition}, {pin} slew {} ps, {} slew {} ps",
            spec.name,
            timing_type(e.check, sampling_edge_rising(spec.kind)),
            edge_word(e.data_rising),
            e.data_slew_ps,
            spec.clock,
            e.clock_slew_ps
        )
    }

    // Reference figure of an entry, run once per key. Two workers that ask
    // for one key at once may both run it; the first stored is kept.
    fn reference(&self, e: &Entry) -> Result<Option<Settled>> {
        let Some(key) = reference_key(self.bench.criterion(e)?, e) else {
            return Ok(None);
        };
        if let Some(value) = self.references.lock().unwrap().get(&key) {
            return Ok(Some(*value));
        }
        let started = Instant::now();
        let value = self.bench.reference(e).with_context(|| self.place(e))?;
        *self.seconds.lock().unwrap() += started.elapsed().as_secs_f64();
        Ok(Some(*self.references.lock().unwrap().entry(key).or_insert(value)))
    }

    // One search from its seed within `budget` runs. A search that runs out
    // of runs leaves its figure open at its lowest passing run.
    pub fn search(&self, e: &Entry, start: Seed, budget: usize) -> Result<Found> {
        let reference = self.reference(e)?;
        let started = Instant::now();
        let mut evaluate = |offset: f64| self.bench.outcome(e, offset, reference);
        let searched = if steps(self.bench.criterion(e)?) { bisection(start, budget, &mut evaluate) } else { search(start, budget, &mut evaluate) };
        let found = match searched {
            Ok(found) => found,
            Err(error) => match error.downcast_ref::<Unsettled>() {
                Some(open) => open.bound(start.decay_ps).with_context(|| format!("{}: {error}", self.place(e)))?,
                _ => return Err(error.context(self.place(e))),
            },
        };
        *self.seconds.lock().unwrap() += started.elapsed().as_secs_f64();
        *self.search_runs.lock().unwrap() += found.points.len();
        Ok(found)
    }

    // The shared reference runs of `entries`, each built from the first entry
    // of its key in the order given. Left to the searches, the first worker
    // to ask would build it, and the deck would change from run to run.
    pub fn prepare_references(&self, entries: &[Entry]) -> Result<()> {
        let wanted = first_of_each_key(entries, |e| self.bench.criterion(e))?;
        wanted.par_iter().map(|e| self.reference(e).map(|_| ())).collect()
    }

    pub fn budget(&self, e: &Entry) -> Result<usize> {
        Ok(search_budget(self.bench.criterion(e)?))
    }

    // a table entry, searched once however often the index is solved
    fn entry(&self, table: usize, e: &Entry, start: Seed, budget: usize) -> Result<Found> {
        if let Some(found) = self.entries.lock().unwrap().get(&entry_key(table, e)) {
            return Ok(found.clone());
        }
        let found = self.search(e, start, budget)?;
        let references = reference_runs(self.bench.criterion(e)?);
        let (runs, allowed) = (found.points.len() + references, found.budget + references);
        let state = if found.settled { "" } else { ", open, at or below" };
        println!("constraint {}: {:.3} ps in {runs} of {allowed} runs{state}: {}", self.place(e), found.offset_ps, trace(&found.points));
        self.entries.lock().unwrap().insert(entry_key(table, e), found.clone());
        Ok(found)
    }

    // distinct runs: every search and each shared reference once
    pub fn runs(&self) -> usize {
        *self.search_runs.lock().unwrap() + self.references.lock().unwrap().len()
    }

    pub fn seconds(&self) -> f64 {
        *self.seconds.lock().unwrap()
    }
}

// The four tables of one condition on `index`
fn run_condition(searcher: &Searcher, hint: Option<&Hint>, index: &[f64]) -> Result<CellConstraints> {
    let bench = &searcher.bench;
    let spec = &bench.spec;
    let pin = toggle_pin(bench.condition.pin, spec);
    let size = index.len();
    let criteria = TABLES.iter().map(|&(check, data_rising)| criterion(spec.kind, check, data_rising != bench.condition.invert)).collect::<Result<Vec<_>>>()?;

    // shared references first, side by side
    let entries: Vec<Entry> = (0..TABLES.len()).flat_map(|t| (0..size * size).map(move |k| entry(t, index, k / size, k % size))).collect();
    searcher.prepare_references(&entries)?;

    let search_entry = |t: usize, e: &Entry, start: Seed, budget: usize| searcher.entry(t, e, start, budget);
    let solved = solve(spec.kind, index, bench.condition.invert, bench.condition.lead_ps, hint, &search_entry)?;
    let mut tables = Vec::new();
    for (t, &(check, data_rising)) in TABLES.iter().enumerate() {
        let found: Vec<&Found> = (0..size * size).map(|k| &solved[&(t, k / size, k % size)]).collect();
        tables.push(ConstraintTable {
            check,
            data_rising,
            values_ps: found.iter().map(|f| f.offset_ps).collect(),
            runs: found.iter().map(|f| f.points.len() + reference_runs(criteria[t])).collect(),
            budget: found.iter().map(|f| f.budget + reference_runs(criteria[t])).collect(),
            open: found.iter().map(|f| !f.settled).collect(),
        });
    }
    Ok(CellConstraints {
        cell: spec.name.to_string(),
        pin: pin.to_string(),
        related: spec.clock.to_string(),
        sampling_rising: sampling_edge_rising(spec.kind),
        index_ps: index.to_vec(),
        tables,
        total_runs: searcher.runs(),
    })
}

// ----------------------------------------------------------------------------
// Index refinement
// ----------------------------------------------------------------------------

// Between grid points a table is read by bilinear interpolation in the
// slews, while the constraints are close to straight in their square roots.
// The written table must hold 5% or 2 ps against ngspice there, and the
// solver's own figures 2% or 1 ps, so an interval whose interpolation
// misses the solver's direct search at its middle by more than the
// difference, 3% or 1 ps, is split at a point of the kit's index.
pub const REFINE_BOUND: (f64, f64) = (0.03, 1.0);

// The kit point inside (low, high) nearest its arithmetic middle, where a
// chord of a square-root curve departs furthest from it
pub fn split_point(low: f64, high: f64) -> Option<f64> {
    let middle = (low + high) / 2.0;
    KIT_INDEX_PS.iter().copied().filter(|&p| p > low && p < high).min_by(|a, b| (a - middle).abs().total_cmp(&(b - middle).abs()))
}

// Bilinear value of a row-major square table at (data, clock) slews,
// extended past the ends as STA tools do
pub fn interpolate(index: &[f64], values: &[f64], data_ps: f64, clock_ps: f64) -> Result<f64> {
    use crate::liberty::parse::Table;
    let size = index.len();
    if values.len() != size * size {
        bail!("{} values for a {size} by {size} index", values.len());
    }
    let table = Table { index_1: index.to_vec(), index_2: index.to_vec(), values: values.chunks(size).map(|row| row.to_vec()).collect() };
    crate::liberty::lookup::lookup(&table, data_ps, Some(clock_ps))
}

pub fn within_bound(written: f64, direct: f64, bound: (f64, f64)) -> bool {
    (written - direct).abs() <= (bound.0 * direct.abs()).max(bound.1)
}

// An entry of a finer index against the coarser table's interpolation
#[derive(Clone, Debug, PartialEq)]
pub struct Probe {
    pub check: Check,
    pub data_rising: bool,
    pub data_slew_ps: f64,
    pub clock_slew_ps: f64,
    pub interpolated_ps: f64,
    pub direct_ps: f64,
}

impl Probe {
    pub fn passes(&self) -> bool {
        within_bound(self.interpolated_ps, self.direct_ps, REFINE_BOUND)
    }
}

// Seed of a search that another engine has closed at `value_ps`
pub fn near_seed(value_ps: f64, decay_ps: f64) -> Seed {
    Seed { guess_ps: value_ps + SEED_LEAD_PS, decay_ps, spread_ps: SPREAD_BASE_PS }
}

// Seed of a search at an arbitrary point from one condition's solved table
pub fn point_seed(table: &ConstraintTable, index: &[f64], data_ps: f64, clock_ps: f64, decay_ps: f64) -> Result<Seed> {
    let value = interpolate(index, &table.values_ps, data_ps, clock_ps)?;
    let size = index.len();
    let at = |slew: f64| index[..size - 1].iter().rposition(|&p| p <= slew).unwrap_or(0);
    let (i, j) = (at(data_ps), at(clock_ps));
    let corners = [table.values_ps[i * size + j], table.values_ps[i * size + j + 1], table.values_ps[(i + 1) * size + j], table.values_ps[(i + 1) * size + j + 1]];
    let range = corners.iter().fold(f64::NEG_INFINITY, |a, &b| a.max(b)) - corners.iter().fold(f64::INFINITY, |a, &b| a.min(b));
    Ok(Seed { guess_ps: value + SEED_LEAD_PS, decay_ps, spread_ps: SPREAD_BASE_PS + 0.25 * range })
}

pub struct PinConstraints {
    // the largest over the conditions, as written
    pub merged: CellConstraints,
    pub conditions: Vec<CellConstraints>,
    pub probes: Vec<Probe>,
    pub seconds: f64,
}

// Setup and hold tables of one input pin, each entry the largest over the
// pin's conditions. The index starts at CONSTRAINT_INDEX_PS. Each pass
// solves the tables again with the kit point nearest the middle of every
// interval added, and holds the new entries against the coarser table's
// interpolation, so the finer entries are the probes between the coarser
// grid points. While any misses REFINE_BOUND, the next pass splits again;
// the finest index solved is written.
// A condition is seeded from the one before when both pass the pin's level
// the same way, because the side pins then move a stored value that takes
// the same path (D with SI low or high, SI with D low or high). The two
// sides of SE's select switch different devices and differ by up to 20 ps,
// so each is seeded from the priors.
pub fn run_constraints(context: &Context, runner: &Runner, spec: &CellSpec, ports: &[String], load_ff: f64, pin: Toggle) -> Result<PinConstraints> {
    let list = conditions(spec.kind, pin)?;
    let several = list.len() > 1;
    let searchers: Vec<Searcher> = list
        .into_iter()
        .enumerate()
        .map(|(number, condition)| {
            let tag = if several { format!("c{number}") } else { String::new() };
            Searcher::new(ConstraintBench { context, runner, spec: *spec, ports, load_ff, condition, tag, latch: LATCH_TIMELINE })
        })
        .collect();
    let solve_all = |index: &[f64]| -> Result<(CellConstraints, Vec<CellConstraints>)> {
        let mut per_condition: Vec<CellConstraints> = Vec::new();
        let mut hint: Option<(CellConstraints, bool)> = None;
        for searcher in &searchers {
            let own_invert = searcher.bench.condition.invert;
            let sibling = hint.take().filter(|(_, hint_invert)| *hint_invert == own_invert).map(|(tables, hint_invert)| Hint { tables, hint_invert, own_invert });
            let found = run_condition(searcher, sibling.as_ref(), index)?;
            hint = Some((found.clone(), own_invert));
            per_condition.push(found);
        }
        let mut merged = per_condition[0].clone();
        for other in &per_condition[1..] {
            merged = larger(&merged, other)?;
        }
        merged.total_runs = searchers.iter().map(Searcher::runs).sum();
        Ok((merged, per_condition))
    };

    let mut index = CONSTRAINT_INDEX_PS.to_vec();
    let (mut merged, mut per_condition) = solve_all(&index)?;
    let mut probes = Vec::new();
    loop {
        let mut finer: Vec<f64> = index.iter().copied().chain(index.windows(2).filter_map(|pair| split_point(pair[0], pair[1]))).collect();
        finer.sort_by(f64::total_cmp);
        if finer.len() == index.len() {
            break;
        }
        let (finer_merged, finer_conditions) = solve_all(&finer)?;
        let found = level_probes(&merged, &finer_merged)?;
        let misses = found.iter().filter(|p| !p.passes()).count();
        println!("constraint {} pin {}: {} entries of the {:?} ps index against the {:?} ps tables, {misses} past 3% or 1 ps", spec.name, toggle_pin(pin, spec), found.len(), finer, index);
        probes.extend(found);
        (index, merged, per_condition) = (finer, finer_merged, finer_conditions);
        if misses == 0 {
            break;
        }
    }
    let seconds = searchers.iter().map(Searcher::seconds).sum();
    Ok(PinConstraints { merged, conditions: per_condition, probes, seconds })
}

// Entries of the finer tables that the coarser index does not hold, against
// the coarser tables' interpolation there
pub fn level_probes(coarse: &CellConstraints, fine: &CellConstraints) -> Result<Vec<Probe>> {
    let size = fine.index_ps.len();
    let mut probes = Vec::new();
    for table in &coarse.tables {
        let finer = fine.table(table.check, table.data_rising)?;
        if finer.values_ps.len() != size * size {
            bail!("{}: {} values for a {size} by {size} index", fine.cell, finer.values_ps.len());
        }
        for (i, &data_ps) in fine.index_ps.iter().enumerate() {
            for (j, &clock_ps) in fine.index_ps.iter().enumerate() {
                if coarse.index_ps.contains(&data_ps) && coarse.index_ps.contains(&clock_ps) {
                    continue;
                }
                let interpolated_ps = interpolate(&coarse.index_ps, &table.values_ps, data_ps, clock_ps)?;
                probes.push(Probe { check: table.check, data_rising: table.data_rising, data_slew_ps: data_ps, clock_slew_ps: clock_ps, interpolated_ps, direct_ps: finer.values_ps[i * size + j] });
            }
        }
    }
    Ok(probes)
}

impl CellConstraints {
    // Entries that stay open after every condition, one line each
    pub fn open_entries(&self) -> Vec<String> {
        let size = self.index_ps.len();
        let mut found = Vec::new();
        for table in &self.tables {
            for (k, value) in table.values_ps.iter().enumerate().filter(|(k, _)| table.open[*k]) {
                found.push(format!(
                    "{} {} {}, {} slew {} ps, {} slew {} ps, at or below {value:.3} ps",
                    self.pin,
                    timing_type(table.check, self.sampling_rising),
                    edge_word(table.data_rising),
                    self.pin,
                    self.index_ps[k / size],
                    self.related,
                    self.index_ps[k % size]
                ));
            }
        }
        found
    }

    // The tables whose every entry converged; a table with an open entry is
    // left out of the store and the Liberty
    pub fn settled(&self) -> CellConstraints {
        let tables = self.tables.iter().filter(|t| !t.open.iter().any(|open| *open)).cloned().collect();
        CellConstraints { tables, ..self.clone() }
    }
}

// Entry by entry the larger of two sets of tables of one pin, with the runs
// of the search that gave it; both count in the total. A search that ran out
// of runs still bounds its limit from above by its lowest passing run, so
// where that bound lies at or below the other condition's limit the other
// sets the entry. Two open entries, or an open one above a settled one,
// stay open.
pub fn larger(a: &CellConstraints, b: &CellConstraints) -> Result<CellConstraints> {
    if a.cell != b.cell || a.pin != b.pin || a.related != b.related || a.sampling_rising != b.sampling_rising || a.index_ps != b.index_ps {
        bail!("constraints of {} {} and {} {} do not share pin, clock edge and index", a.cell, a.pin, b.cell, b.pin);
    }
    let mut tables = Vec::new();
    for table in &a.tables {
        let other = b.table(table.check, table.data_rising)?;
        if other.values_ps.len() != table.values_ps.len() {
            bail!("{} {}: tables of {} and {} entries", a.cell, a.pin, table.values_ps.len(), other.values_ps.len());
        }
        let mut merged = table.clone();
        for k in 0..table.values_ps.len() {
            let take_other = match (table.open[k], other.open[k]) {
                (false, false) => other.values_ps[k] > table.values_ps[k],
                (true, false) => table.values_ps[k] <= other.values_ps[k],
                (false, true) => false,
                (true, true) => true,
            };
            let open = match (table.open[k], other.open[k]) {
                (false, false) => false,
                (true, false) => table.values_ps[k] > other.values_ps[k],
                (false, true) => other.values_ps[k] > table.values_ps[k],
                (true, true) => true,
            };
            if take_other {
                merged.values_ps[k] = other.values_ps[k];
                merged.runs[k] = other.runs[k];
                merged.budget[k] = other.budget[k];
            }
            merged.open[k] = open;
        }
        tables.push(merged);
    }
    Ok(CellConstraints { tables, total_runs: a.total_runs + b.total_runs, ..a.clone() })
}

// ----------------------------------------------------------------------------
// Stored form
// ----------------------------------------------------------------------------

pub fn stored_path(folder: &Path, cell: &str, engine: &str) -> PathBuf {
    folder.join(format!("{cell}.{engine}.constraint.txt"))
}

// The data pin's file keeps the plain name; a side pin's names the pin
pub fn pin_path(folder: &Path, spec: &CellSpec, engine: &str, pin: Toggle) -> PathBuf {
    match pin {
        Toggle::Data => stored_path(folder, spec.name, engine),
        _ => folder.join(format!("{}.{engine}.constraint.{}.txt", spec.name, toggle_pin(pin, spec))),
    }
}

// One condition's own tables, kept where a pin has several
pub fn condition_path(folder: &Path, spec: &CellSpec, engine: &str, pin: Toggle, number: usize) -> PathBuf {
    folder.join(format!("{}.{engine}.constraint.{}.c{number}.txt", spec.name, toggle_pin(pin, spec)))
}

// Constraints of every constrained pin of a cell, each read from its file; a
// pin named in `left_out` may have none
pub fn read_cell(folder: &Path, spec: &CellSpec, engine: &str, left_out: &[String]) -> Result<Vec<CellConstraints>> {
    let mut found = Vec::new();
    for pin in constrained_pins(spec.kind) {
        let path = pin_path(folder, spec, engine, pin);
        if !path.exists() && left_out.iter().any(|name| name == toggle_pin(pin, spec)) {
            continue;
        }
        let constraints = CellConstraints::read(&path)?;
        if constraints.tables.iter().any(|t| t.open.iter().any(|open| *open)) {
            bail!("{} holds an open entry, which no written table may", path.display());
        }
        if constraints.cell != spec.name || constraints.pin != toggle_pin(pin, spec) || constraints.related != spec.clock {
            bail!("constraints of {} pin {} against {} stand in the file of {} pin {}", constraints.cell, constraints.pin, constraints.related, spec.name, toggle_pin(pin, spec));
        }
        found.push(constraints);
    }
    Ok(found)
}

fn numbers(values: &[f64]) -> String {
    values.iter().map(|v| format!("{v:.4}")).collect::<Vec<_>>().join(" ")
}

fn counts(values: &[usize]) -> String {
    values.iter().map(|v| v.to_string()).collect::<Vec<_>>().join(" ")
}

fn word(input: &str) -> IResult<&str, &str> {
    preceded(space0, take_while1(|c: char| !c.is_whitespace()))(input)
}

fn number_list(input: &str) -> Result<Vec<f64>> {
    let parsed: IResult<&str, Vec<f64>> = preceded(space0, separated_list1(space1, double))(input);
    match parsed {
        Ok((rest, values)) if rest.trim().is_empty() => {
            if let Some(bad) = values.iter().find(|v| !v.is_finite()) {
                bail!("non-finite value {bad}");
            }
            Ok(values)
        }
        _ => bail!("not a list of numbers: `{}`", input.trim()),
    }
}

fn count_list(input: &str) -> Result<Vec<usize>> {
    let parsed: IResult<&str, Vec<usize>> = preceded(space0, separated_list1(space1, map_res(digit1, str::parse::<usize>)))(input);
    match parsed {
        Ok((rest, values)) if rest.trim().is_empty() => Ok(values),
        _ => bail!("not a list of run counts: `{}`", input.trim()),
    }
}

fn parse_timing_type(text: &str) -> Option<(Check, bool)> {
    let (check, edge) = text.split_once('_')?;
    let check = CHECKS.into_iter().find(|c| c.word() == check)?;
    match edge {
        "rising" => Some((check, true)),
        "falling" => Some((check, false)),
        _ => None,
    }
}

fn parse_edge(text: &str) -> Option<bool> {
    match text {
        "rise" => Some(true),
        "fall" => Some(false),
        _ => None,
    }
}

impl CellConstraints {
    pub fn write(&self, path: &Path) -> Result<()> {
        if self.tables.iter().any(|t| t.open.iter().any(|open| *open)) {
            bail!("{} pin {}: an entry whose search did not converge cannot be stored", self.cell, self.pin);
        }
        self.write_text(path)
    }

    // One condition's tables, open entries at their bounds and named on
    // `open` lines. They seed the searches of the timing sample and are
    // never written to Liberty.
    pub fn write_condition(&self, path: &Path) -> Result<()> {
        self.write_text(path)
    }

    fn write_text(&self, path: &Path) -> Result<()> {
        if self.tables.is_empty() {
            bail!("{} pin {}: no table to store", self.cell, self.pin);
        }
        let mut text = format!("# charge-ledger constraints of {}, written by `charge-ledger constraint`\n", self.cell);
        writeln!(text, "cell {}", self.cell)?;
        writeln!(text, "pin {} {}", self.pin, self.related)?;
        writeln!(text, "index {}", numbers(&self.index_ps))?;
        writeln!(text, "total_runs {}", self.total_runs)?;
        for table in &self.tables {
            let kind = timing_type(table.check, self.sampling_rising);
            let edge = edge_word(table.data_rising);
            writeln!(text, "table {kind} {edge} {}", numbers(&table.values_ps))?;
            writeln!(text, "runs {kind} {edge} {}", counts(&table.runs))?;
            if table.budget.iter().any(|&allowed| allowed != SEARCH_RUNS) {
                writeln!(text, "budget {kind} {edge} {}", counts(&table.budget))?;
            }
            let open: Vec<usize> = (0..table.open.len()).filter(|&k| table.open[k]).collect();
            if !open.is_empty() {
                writeln!(text, "open {kind} {edge} {}", counts(&open))?;
            }
        }
        for (check, data_rising) in TABLES {
            if !self.tables.iter().any(|t| t.check == check && t.data_rising == data_rising) {
                writeln!(text, "left_out {} {}", timing_type(check, self.sampling_rising), edge_word(data_rising))?;
            }
        }
        if let Some(parent) = path.parent() {
            fs::create_dir_all(parent)?;
        }
        fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
    }

    pub fn read(path: &Path) -> Result<CellConstraints> {
        let text = fs::read_to_string(path).with_context(|| format!("constraint file {} missing; run `charge-ledger constraint`", path.display()))?;
        CellConstraints::parse(&text).with_context(|| format!("in {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<CellConstraints> {
        let mut cell = None;
        let mut pins = None;
        let mut index_ps = None;
        let mut total_runs = None;
        let mut sampling: Option<bool> = None;
        let mut values: BTreeMap<(Check, bool), Vec<f64>> = BTreeMap::new();
        let mut runs: BTreeMap<(Check, bool), Vec<usize>> = BTreeMap::new();
        let mut budgets: BTreeMap<(Check, bool), Vec<usize>> = BTreeMap::new();
        let mut opens: BTreeMap<(Check, bool), Vec<usize>> = BTreeMap::new();
        let mut left_out: Vec<(Check, bool)> = Vec::new();
        for (number, line) in text.lines().enumerate() {
            let line = line.trim();
            if line.is_empty() || line.starts_with('#') {
                continue;
            }
            let garbled = |why: &str| anyhow!("line {}: {why}: `{line}`", number + 1);
            let (rest, key) = word(line).map_err(|_| garbled("no keyword"))?;
            let given = match key {
                "cell" => cell.is_some(),
                "pin" => pins.is_some(),
                "index" => index_ps.is_some(),
                "total_runs" => total_runs.is_some(),
                _ => false,
            };
            if given {
                return Err(garbled("repeated"));
            }
            match key {
                "cell" => {
                    let (rest, name) = word(rest).map_err(|_| garbled("no cell name"))?;
                    if !rest.trim().is_empty() {
                        return Err(garbled("more than one cell name"));
                    }
                    cell = Some(name.to_string());
                }
                "pin" => match rest.split_whitespace().collect::<Vec<_>>().as_slice() {
                    [pin, related] => pins = Some((pin.to_string(), related.to_string())),
                    _ => return Err(garbled("expected the pin and its related pin")),
                },
                "index" => index_ps = Some(number_list(rest).map_err(|e| garbled(&e.to_string()))?),
                "total_runs" => match count_list(rest).map_err(|e| garbled(&e.to_string()))?.as_slice() {
                    [count] => total_runs = Some(*count),
                    _ => return Err(garbled("expected one count")),
                },
                "left_out" => {
                    let (rest, kind) = word(rest).map_err(|_| garbled("no timing type"))?;
                    let (rest, edge) = word(rest).map_err(|_| garbled("no edge"))?;
                    let (check, rising) = parse_timing_type(kind).ok_or_else(|| garbled("unknown timing type"))?;
                    let data_rising = parse_edge(edge).ok_or_else(|| garbled("unknown edge"))?;
                    if !rest.trim().is_empty() || sampling.is_some_and(|s| s != rising) || left_out.contains(&(check, data_rising)) {
                        return Err(garbled("left_out takes one table once"));
                    }
                    sampling = Some(rising);
                    left_out.push((check, data_rising));
                }
                "table" | "runs" | "budget" | "open" => {
                    let (rest, kind) = word(rest).map_err(|_| garbled("no timing type"))?;
                    let (rest, edge) = word(rest).map_err(|_| garbled("no edge"))?;
                    let (check, rising) = parse_timing_type(kind).ok_or_else(|| garbled("unknown timing type"))?;
                    let data_rising = parse_edge(edge).ok_or_else(|| garbled("unknown edge"))?;
                    if sampling.is_some_and(|s| s != rising) {
                        return Err(garbled("tables disagree on the clock edge"));
                    }
                    sampling = Some(rising);
                    let slot = (check, data_rising);
                    let repeated = match key {
                        "table" => values.insert(slot, number_list(rest).map_err(|e| garbled(&e.to_string()))?).is_some(),
                        "runs" => runs.insert(slot, count_list(rest).map_err(|e| garbled(&e.to_string()))?).is_some(),
                        "open" => opens.insert(slot, count_list(rest).map_err(|e| garbled(&e.to_string()))?).is_some(),
                        _ => budgets.insert(slot, count_list(rest).map_err(|e| garbled(&e.to_string()))?).is_some(),
                    };
                    if repeated {
                        return Err(garbled("repeated"));
                    }
                }
                _ => return Err(garbled("unknown keyword")),
            }
        }
        let cell = cell.context("no cell line")?;
        let (pin, related) = pins.context("no pin line")?;
        let index_ps = index_ps.context("no index line")?;
        let total_runs = total_runs.context("no total_runs line")?;
        let sampling_rising = sampling.context("no tables")?;
        let points = index_ps.len() * index_ps.len();
        let mut tables = Vec::new();
        for (check, data_rising) in TABLES {
            let name = format!("{} {}", timing_type(check, sampling_rising), edge_word(data_rising));
            if left_out.contains(&(check, data_rising)) {
                if values.contains_key(&(check, data_rising)) || runs.contains_key(&(check, data_rising)) || budgets.contains_key(&(check, data_rising)) || opens.contains_key(&(check, data_rising)) {
                    bail!("{name} is given and left out");
                }
                continue;
            }
            let table_values = values.remove(&(check, data_rising)).with_context(|| format!("no table {name}"))?;
            let table_runs = runs.remove(&(check, data_rising)).with_context(|| format!("no runs of {name}"))?;
            if table_values.len() != points || table_runs.len() != points {
                bail!("{name} holds {} values and {} run counts, {points} expected", table_values.len(), table_runs.len());
            }
            // a bisected table states each entry's budget, the others take SEARCH_RUNS
            let budget = budgets.remove(&(check, data_rising)).unwrap_or_else(|| vec![SEARCH_RUNS; points]);
            if budget.len() != points {
                bail!("{name} holds {} run budgets, {points} expected", budget.len());
            }
            if let Some((used, allowed)) = table_runs.iter().zip(&budget).find(|(&used, &allowed)| used == 0 || used > allowed) {
                bail!("{name}: run count {used} outside 1 to {allowed}");
            }
            let mut open = vec![false; table_runs.len()];
            for k in opens.remove(&(check, data_rising)).unwrap_or_default() {
                *open.get_mut(k).with_context(|| format!("{name}: open entry {k} of {points}"))? = true;
            }
            tables.push(ConstraintTable { check, data_rising, values_ps: table_values, runs: table_runs, budget, open });
        }
        if tables.is_empty() {
            bail!("every table is left out");
        }
        Ok(CellConstraints { cell, pin, related, sampling_rising, index_ps, tables, total_runs })
    }
}

// ----------------------------------------------------------------------------
// Liberty timing groups of the data pin
// ----------------------------------------------------------------------------

// A written index runs over the kit's points from its first to its last
pub fn check_index(index_ps: &[f64]) -> Result<()> {
    let ends = (index_ps.first(), index_ps.last());
    if ends != (KIT_INDEX_PS.first(), KIT_INDEX_PS.last()) || index_ps.windows(2).any(|pair| !(pair[1] > pair[0])) || index_ps.iter().any(|p| !KIT_INDEX_PS.contains(p)) {
        bail!("constraint index {index_ps:?} ps is not a rising subset of {KIT_INDEX_PS:?} ps with both ends");
    }
    Ok(())
}

fn liberty_list(values: &[f64]) -> String {
    values.iter().map(|v| format!("{v}")).collect::<Vec<_>>().join(", ")
}

// Setup and hold groups in the kit's form, for the body of the data pin's
// group. Index and values are written in the library's time unit.
// Report section: every table with the runs its entries took
pub fn section(number: usize, cells: &[CellConstraints]) -> Result<String> {
    use std::fmt::Write as _;
    let mut out = String::new();
    writeln!(out, "## {number}. Setup and hold\n")?;
    writeln!(
        out,
        "Each entry is the passing end of a secant search on the data-to-clock offset, closed to {RESOLUTION_PS} ps within {SEARCH_RUNS} runs of the deck, its reference run included. \
         The index starts at 5, 40 and 320 ps on both axes and gains the kit's points while the entries of the finer index lie more than 3% or 1 ps from the coarser table's interpolation. \
         Rows are the data slew and columns the clock slew, both in ps, and values are in ps with the runs of each entry in parentheses. \
         Where the figure steps from pass to fail (the clock gate's blocked pulse), no run carries a slope and the search bisects. \
         Such an entry may take the runs that found its bracket plus the bisection runs that close a bracket of width W, ceil(log2(W / {RESOLUTION_PS} ps)), \
         and its runs are given over that budget.\n"
    )?;
    for constraints in cells {
        let index = &constraints.index_ps;
        let heading: Vec<String> = index.iter().map(|slew| format!("CLK {slew}")).collect();
        for table in &constraints.tables {
            let edge = if table.data_rising { "rise" } else { "fall" };
            let bisected = table.budget.iter().any(|&allowed| allowed != SEARCH_RUNS);
            let how = if bisected { ", bisected, runs over budget" } else { "" };
            writeln!(out, "{} {} of {}, {} {edge}, {} runs in all for the cell{how}:\n", constraints.cell, timing_type(table.check, constraints.sampling_rising), constraints.pin, constraints.pin, constraints.total_runs)?;
            writeln!(out, "| {} | {} |\n|---|{}", constraints.pin, heading.join(" | "), "---|".repeat(index.len()))?;
            for (row, slew) in index.iter().enumerate() {
                let cells: Vec<String> = (0..index.len())
                    .map(|column| {
                        let at = row * index.len() + column;
                        if bisected {
                            format!("{:.2} ({}/{})", table.values_ps[at], table.runs[at], table.budget[at])
                        } else {
                            format!("{:.2} ({})", table.values_ps[at], table.runs[at])
                        }
                    })
                    .collect();
                writeln!(out, "| {slew} | {} |", cells.join(" | "))?;
            }
            writeln!(out)?;
        }
        let missing: Vec<String> = TABLES
            .iter()
            .filter(|(check, rising)| constraints.table(*check, *rising).is_err())
            .map(|(check, rising)| format!("{} {}", timing_type(*check, constraints.sampling_rising), edge_word(*rising)))
            .collect();
        if !missing.is_empty() {
            writeln!(out, "{} {}: {} left out of the Liberty, because an entry did not converge; signoff/pending gives the entries.\n", constraints.cell, constraints.pin, missing.join(" and "))?;
        }
    }
    Ok(out)
}

pub fn liberty_groups(out: &mut String, constraints: &CellConstraints, time_unit_ps: f64) -> Result<()> {
    check_index(&constraints.index_ps).with_context(|| format!("{} pin {}", constraints.cell, constraints.pin))?;
    if constraints.tables.iter().any(|t| t.open.iter().any(|open| *open)) {
        bail!("{} pin {}: an open entry cannot be written to Liberty", constraints.cell, constraints.pin);
    }
    if time_unit_ps.is_nan() || time_unit_ps <= 0.0 {
        bail!("time unit of {time_unit_ps} ps");
    }
    let index: Vec<f64> = constraints.index_ps.iter().map(|v| v / time_unit_ps).collect();
    let size = index.len();
    // four decimals of a picosecond in any unit
    let decimals = (4.0 + time_unit_ps.log10().round().max(0.0)) as usize;
    for check in CHECKS {
        let edges: Vec<bool> = [true, false].into_iter().filter(|rising| constraints.table(check, *rising).is_ok()).collect();
        if edges.is_empty() {
            continue;
        }
        writeln!(out, "      timing () {{")?;
        writeln!(out, "        related_pin : \"{}\";", constraints.related)?;
        writeln!(out, "        timing_type : {};", timing_type(check, constraints.sampling_rising))?;
        for data_rising in edges {
            let table = constraints.table(check, data_rising)?;
            if table.values_ps.len() != size * size {
                bail!("{}: {} values for a {size}x{size} index", constraints.cell, table.values_ps.len());
            }
            writeln!(out, "        {}_constraint ({CONSTRAINT_TEMPLATE}) {{", edge_word(data_rising))?;
            writeln!(out, "          index_1 (\"{}\");", liberty_list(&index))?;
            writeln!(out, "          index_2 (\"{}\");", liberty_list(&index))?;
            writeln!(out, "          values ( \\")?;
            for (row, chunk) in table.values_ps.chunks(size).enumerate() {
                let line = chunk.iter().map(|v| format!("{:.*}", decimals, v / time_unit_ps)).collect::<Vec<_>>().join(", ");
                let end = if row + 1 == size { " \\" } else { ", \\" };
                writeln!(out, "            \"{line}\"{end}")?;
            }
            writeln!(out, "          );")?;
            writeln!(out, "        }}")?;
        }
        writeln!(out, "      }}")?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    // Push-out of a flip-flop-like cell: no capture below limit - gap, and a
    // figure that falls by e every `decay` ps above it
    fn model(limit: f64, decay: f64, gap: f64) -> impl FnMut(f64) -> Result<Outcome> {
        move |offset: f64| {
            Ok(if offset < limit - gap {
                Outcome::Failed
            } else {
                growth(Some(70.0 * (1.0 + PUSH_OUT_LIMIT * (-(offset - limit) / decay).exp())), true, 70.0)
            })
        }
    }

    #[test]
    fn split_points_lie_inside_nearest_the_middle() {
        assert_eq!(split_point(5.0, 40.0), Some(20.0));
        assert_eq!(split_point(40.0, 320.0), Some(160.0));
        assert_eq!(split_point(20.0, 40.0), None);
        assert_eq!(split_point(5.0, 20.0), Some(10.0));
    }

    #[test]
    fn finer_entries_are_held_to_the_coarser_interpolation() {
        let tables = |index: &[f64], value: &dyn Fn(f64, f64) -> f64| CellConstraints {
            cell: "C".into(),
            pin: "D".into(),
            related: "CLK".into(),
            sampling_rising: true,
            index_ps: index.to_vec(),
            tables: TABLES
                .iter()
                .map(|&(check, data_rising)| ConstraintTable {
                    check,
                    data_rising,
                    values_ps: index.iter().flat_map(|&d| index.iter().map(move |&c| value(d, c))).collect(),
                    runs: vec![5; index.len() * index.len()],
                    budget: vec![SEARCH_RUNS; index.len() * index.len()],
                    open: vec![false; index.len() * index.len()],
                })
                .collect(),
            total_runs: 0,
        };
        let plane = |d: f64, c: f64| 3.0 + 0.05 * d - 0.1 * c;
        let coarse = tables(&CONSTRAINT_INDEX_PS, &plane);
        let finer = [5.0, 20.0, 40.0, 160.0, 320.0];
        let probes = level_probes(&coarse, &tables(&finer, &plane)).unwrap();
        assert_eq!(probes.len(), 4 * 16);
        assert!(probes.iter().all(Probe::passes));

        // a square-root bend of 60 ps across the index misses between grid points
        let bent = |d: f64, c: f64| plane(d, c) + 60.0 * (d / 320.0).sqrt();
        let probes = level_probes(&tables(&CONSTRAINT_INDEX_PS, &bent), &tables(&finer, &bent)).unwrap();
        assert!(probes.iter().any(|p| !p.passes() && p.data_slew_ps == 20.0));
        assert!(probes.iter().filter(|p| p.data_slew_ps == 40.0 || p.data_slew_ps == 5.0 || p.data_slew_ps == 320.0).all(Probe::passes));
        let mut short = tables(&finer, &plane);
        short.tables[2].values_ps.pop();
        assert!(level_probes(&coarse, &short).is_err());
    }

    #[test]
    fn written_index_is_a_subset_of_the_kit_with_both_ends() {
        assert!(check_index(&[5.0, 40.0, 320.0]).is_ok());
        assert!(check_index(&KIT_INDEX_PS).is_ok());
        assert!(check_index(&[5.0, 40.0, 160.0]).is_err());
        assert!(check_index(&[5.0, 30.0, 320.0]).is_err());
        assert!(check_index(&[5.0, 160.0, 40.0, 320.0]).is_err());
        assert!(check_index(&[]).is_err());
    }

    #[test]
    fn probe_bound_just_inside_and_past() {
        let probe = |interpolated_ps: f64, direct_ps: f64| Probe { check: Check::Setup, data_rising: true, data_slew_ps: 14.1, clock_slew_ps: 113.1, interpolated_ps, direct_ps };
        assert!(probe(10.99, 10.0).passes());
        assert!(!probe(11.01, 10.0).passes());
        assert!(probe(-51.4, -50.0).passes());
        assert!(!probe(-51.6, -50.0).passes());
        assert!(!probe(f64::NAN, -50.0).passes());
    }

    #[test]
    fn interpolation_off_the_grid_and_in_the_last_interval() {
        // every entry differs; value = data + 10 * clock + data * clock / 100
        let index = [5.0, 40.0, 320.0];
        let exact = |d: f64, c: f64| d + 10.0 * c + d * c / 100.0;
        let values: Vec<f64> = index.iter().flat_map(|&d| index.iter().map(move |&c| exact(d, c))).collect();
        for (d, c) in [(20.0, 10.0), (200.0, 250.0), (7.0, 300.0), (40.0, 100.0)] {
            let found = interpolate(&index, &values, d, c).unwrap();
            assert!((found - exact(d, c)).abs() < 1e-9, "{d} {c}: {found}");
        }
        assert!(interpolate(&index, &values[..8], 20.0, 10.0).is_err());
        assert!(interpolate(&index, &values, f64::NAN, 10.0).is_err());
    }

    #[test]
    fn seeds_near_a_closed_search_and_from_a_table() {
        let near = near_seed(12.0, 0.8);
        assert!(near.guess_ps > 12.0 && near.guess_ps < 13.0 && near.decay_ps == 0.8 && near.spread_ps <= 1.0);
        let index = [5.0, 40.0, 320.0];
        let table = ConstraintTable { check: Check::Hold, data_rising: false, values_ps: vec![1.0, 2.0, 4.0, 3.0, 5.0, 9.0, 6.0, 10.0, 30.0], runs: vec![5; 9], budget: vec![8; 9], open: vec![false; 9] };
        let seed = point_seed(&table, &index, 200.0, 250.0, 1.5).unwrap();
        let value = interpolate(&index, &table.values_ps, 200.0, 250.0).unwrap();
        assert!((seed.guess_ps - value - 0.5).abs() < 1e-12);
        // the cell's corners span 5 to 30 ps
        assert!((seed.spread_ps - (1.0 + 0.25 * 25.0)).abs() < 1e-12);
    }

    #[test]
    fn push_out_just_past_the_limit_fails_and_just_inside_passes() {
        assert!(!growth(Some(77.07), true, 70.0).passes());
        assert!(growth(Some(76.93), true, 70.0).passes());
        assert!(!growth(None, true, 70.0).passes());
        assert!(!growth(Some(70.5), false, 70.0).passes());
        assert!(!growth(Some(f64::NAN), true, 70.0).passes());
    }

    #[test]
    fn excursion_just_past_the_limit_fails_and_just_inside_passes() {
        assert!(!excursion(0.0707, true, 0.7).passes());
        assert!(excursion(0.0693, true, 0.7).passes());
        assert!(!excursion(0.001, false, 0.7).passes());
    }

    #[test]
    fn margins_below_the_floor_carry_no_slope() {
        assert_eq!(growth(Some(69.0), true, 70.0), Outcome::Margin(SLOPE_FLOOR.ln()));
        assert!(growth(Some(69.0), true, 70.0).sloped().is_none());
        assert!(growth(Some(73.5), true, 70.0).sloped().is_some());
    }

    #[test]
    fn search_finds_an_exponential_limit() {
        for (guess, limit, decay, gap) in [(12.0, 9.4, 2.0, 1.6), (6.0, 9.4, 2.0, 1.6), (-2.0, 1.3, 0.4, 0.3), (20.0, 16.0, 1.0, 0.5)] {
            let mut evaluate = model(limit, decay, gap);
            let found = search(Seed { guess_ps: guess, decay_ps: 1.5, spread_ps: 3.0 }, 7, &mut evaluate).unwrap();
            assert!(found.offset_ps >= limit && found.offset_ps - limit < RESOLUTION_PS, "{found:?}");
            assert!(found.points.len() <= 6, "{guess} {limit}: {:?}", found.points);
        }
    }

    #[test]
    fn search_not_converged_within_its_runs_fails() {
        // floored passes and failed captures carry no slope, so only bisection is left
        let mut evaluate = |offset: f64| Ok(if offset < 0.37 { Outcome::Failed } else { growth(Some(70.0), true, 70.0) });
        let error = search(Seed { guess_ps: 0.0, decay_ps: 1.5, spread_ps: 3.0 }, 5, &mut evaluate).unwrap_err().to_string();
        assert!(error.contains("not converged within 5 runs"), "{error}");
        let found = search(Seed { guess_ps: 0.0, decay_ps: 1.5, spread_ps: 3.0 }, 8, &mut evaluate).unwrap();
        assert!(found.offset_ps >= 0.37 && found.offset_ps < 0.47, "{found:?}");
    }

    #[test]
    fn a_bracket_just_past_a_power_of_two_of_the_resolution_takes_one_more_bisection() {
        assert_eq!(bisection_runs(0.05), 0);
        assert_eq!(bisection_runs(0.799), 3);
        assert_eq!(bisection_runs(0.801), 4);
        assert_eq!(bisection_runs(25.6 - 1e-6), 8);
        assert_eq!(bisection_runs(25.6 + 1e-6), 9);
        // halved to exactly the resolution, a bracket is still open
        assert_eq!(bisection_runs(0.8), 4);
    }

    // blocked pulse: millivolts on GCLK above the limit, a whole pulse below it
    fn step(limit: f64) -> impl FnMut(f64) -> Result<Outcome> {
        move |offset: f64| Ok(if offset < limit { Outcome::Failed } else { excursion(0.004, true, 0.7) })
    }

    #[test]
    fn a_stepping_search_closes_within_its_bisection_budget() {
        for (guess, limit) in [(-61.369, -83.42), (32.979, 32.33), (73.964, 73.11), (29.288, 28.77)] {
            let seed = Seed { guess_ps: guess, decay_ps: 1.5, spread_ps: 3.0 };
            let found = bisection(seed, SEARCH_RUNS, &mut step(limit)).unwrap();
            assert!(found.settled && found.offset_ps >= limit && found.offset_ps - limit < RESOLUTION_PS, "{found:?}");
            let first = (1..=found.points.len()).find(|&n| matches!(ends(&found.points[..n]), (Some(_), Some(_)))).unwrap();
            let (Some(low), Some(high)) = ends(&found.points[..first]) else { unreachable!() };
            assert!(first <= SEARCH_RUNS);
            assert_eq!(found.budget, first + bisection_runs(high.0 - low.0), "{found:?}");
            assert!(found.points.len() <= found.budget);
        }
    }

    #[test]
    fn a_stepping_search_without_a_bracket_in_its_runs_fails() {
        let seed = Seed { guess_ps: -61.369, decay_ps: 1.5, spread_ps: 3.0 };
        let error = bisection(seed, SEARCH_RUNS, &mut step(-500.0)).unwrap_err();
        assert!(error.downcast_ref::<Unsettled>().is_none());
        assert!(error.to_string().contains("no failing run among 8 runs"), "{error}");
        let error = bisection(seed, 3, &mut step(-83.42)).unwrap_err().to_string();
        assert!(error.contains("no failing run among 3 runs"), "{error}");
    }

    #[test]
    fn bracket_without_a_passing_run_fails() {
        let mut evaluate = |_: f64| Ok(Outcome::Failed);
        let error = search(Seed { guess_ps: 0.0, decay_ps: 1.5, spread_ps: 3.0 }, SEARCH_RUNS, &mut evaluate).unwrap_err().to_string();
        assert!(error.contains("no passing run among 8 runs"), "{error}");
    }

    #[test]
    fn bracket_without_a_failing_run_fails() {
        let mut evaluate = |_: f64| Ok(Outcome::Margin(-1.0));
        let error = search(Seed { guess_ps: 0.0, decay_ps: 1.5, spread_ps: 3.0 }, SEARCH_RUNS, &mut evaluate).unwrap_err().to_string();
        assert!(error.contains("no failing run among 8 runs"), "{error}");
    }

    #[test]
    fn pass_below_a_failure_fails() {
        let mut evaluate = |offset: f64| Ok(if offset < 1.0 { Outcome::Margin(-1.0) } else { Outcome::Failed });
        assert!(search(Seed { guess_ps: 0.0, decay_ps: 1.5, spread_ps: 3.0 }, SEARCH_RUNS, &mut evaluate).is_err());
    }

    #[test]
    fn ends_are_highest_failing_and_lowest_passing_in_both_orders() {
        let points = [(1.0, Outcome::Failed), (2.0, Outcome::Margin(0.3)), (5.0, Outcome::Margin(-0.2)), (3.0, Outcome::Margin(-1.0))];
        let mut reversed = points;
        reversed.reverse();
        for list in [&points[..], &reversed[..]] {
            let (failing, passing) = ends(list);
            assert_eq!(failing.unwrap().0, 2.0);
            assert_eq!(passing.unwrap().0, 3.0);
        }
    }

    #[test]
    fn criteria_follow_the_cell_kind() {
        assert_eq!(criterion(Kind::FlipFlopRising, Check::Hold, true).unwrap(), Criterion::ClockToOutput);
        assert_eq!(criterion(Kind::LatchHigh, Check::Setup, false).unwrap(), Criterion::DataToOutput);
        assert_eq!(criterion(Kind::LatchLow, Check::Hold, true).unwrap(), Criterion::HeldLevel);
        assert_eq!(criterion(Kind::ClockGate, Check::Setup, true).unwrap(), Criterion::PulseDelay);
        assert_eq!(criterion(Kind::ClockGate, Check::Setup, false).unwrap(), Criterion::PulseBlocked);
        assert_eq!(criterion(Kind::ClockGate, Check::Hold, true).unwrap(), Criterion::PulseBlocked);
        assert_eq!(criterion(Kind::ClockGate, Check::Hold, false).unwrap(), Criterion::PulseWhole);
        assert_eq!(timing_type(Check::Setup, sampling_edge_rising(Kind::ClockGate)), "setup_rising");
        assert_eq!(timing_type(Check::Setup, sampling_edge_rising(Kind::LatchHigh)), "setup_falling");
        assert_eq!(timing_type(Check::Hold, sampling_edge_rising(Kind::LatchLow)), "hold_rising");
        assert_eq!(timing_type(Check::Hold, sampling_edge_rising(Kind::FlipFlopRising)), "hold_rising");
    }

    #[test]
    fn seeds_follow_lines_and_bilinear_tables_in_root_slew() {
        let index = CONSTRAINT_INDEX_PS;
        let truth = |i: usize, j: usize| 3.0 + 2.0 * index[i].sqrt() - index[j].sqrt();
        let solved = |i: usize, j: usize| if i + j <= 2 && !(i == 2 || j == 2) { Some((truth(i, j), 0.5)) } else { None };
        for (i, j) in [(1, 1), (2, 0), (0, 2)] {
            let guess = seed(&index, i, j, Prior { first_ps: 0.0, data_slope: 9.0, clock_slope: 9.0 }, &solved).unwrap();
            assert!((guess.guess_ps - SEED_LEAD_PS - truth(i, j)).abs() < 1e-9, "({i}, {j}) {guess:?}");
            assert_eq!(guess.decay_ps, 0.5);
        }
        let bilinear = |i: usize, j: usize| 3.0 + 2.0 * index[i].sqrt() - index[j].sqrt() + 0.3 * index[i].sqrt() * index[j].sqrt();
        let all_but_corner = |i: usize, j: usize| (i + j < 4).then(|| (bilinear(i, j), 0.5));
        let corner = seed(&index, 2, 2, Prior { first_ps: 0.0, data_slope: 0.0, clock_slope: 0.0 }, &all_but_corner).unwrap();
        assert!((corner.guess_ps - SEED_LEAD_PS - bilinear(2, 2)).abs() < 1e-9, "{corner:?}");
        let start = Prior { first_ps: 4.0, data_slope: 1.0, clock_slope: -2.0 };
        let first = seed(&index, 0, 1, start, &|i, j| (i, j).eq(&(0, 0)).then_some((4.0, 2.0))).unwrap();
        assert!((first.guess_ps - (4.0 - 2.0 * (40f64.sqrt() - 5f64.sqrt()) + SEED_LEAD_PS)).abs() < 1e-9);
        assert!(seed(&index, 1, 1, start, &|_, _| None).is_err());
    }

    #[test]
    fn ramps_keep_their_own_slews() {
        let text = pwl_slews(&[(100.0, true, 20.0), (300.0, true, 40.0), (500.0, false, 8.0)], 0.7);
        assert_eq!(text, "0.0000p 0 87.5000p 0 112.5000p 0.7 495.0000p 0.7 505.0000p 0");
    }

    // Replays the stimulus on the cell function and returns the stored bit
    // before and after the last clock edge.
    fn stored_around_event(kind: Kind, entry: &Entry, run: Run) -> (bool, bool, bool) {
        let (plan, out_high) = stimulus(kind, 0.7, entry, run, None, &LATCH_TIMELINE).unwrap();
        let mut events: Vec<(f64, bool, bool)> = plan.clock.iter().map(|&(t, l, _)| (t, true, l)).collect();
        events.extend(plan.data.iter().map(|&(t, l, _)| (t, false, l)));
        events.sort_by(|a, b| a.0.total_cmp(&b.0));
        let last_clock = plan.clock.last().unwrap().0;
        let mut state = State::new(false, false, false);
        let mut before = None;
        for (time, is_clock, level) in events {
            if is_clock && time == last_clock {
                before = Some(state.stored);
            }
            let current = if is_clock { state.clock } else { state.data };
            if current != level {
                state = kind.next(state, if is_clock { crate::states::Toggle::Clock } else { crate::states::Toggle::Data });
            }
        }
        (before.unwrap(), state.stored, out_high)
    }

    #[test]
    fn flip_flop_runs_move_the_output_on_a_good_capture() {
        for check in CHECKS {
            for data_rising in [true, false] {
                let entry = Entry { check, data_rising, data_slew_ps: 40.0, clock_slew_ps: 320.0 };
                let captured = if check == Check::Setup { data_rising } else { !data_rising };
                for run in [Run::Reference, Run::Offset(60.0)] {
                    let (before, after, out_high) = stored_around_event(Kind::FlipFlopRising, &entry, run);
                    assert_eq!((before, after), (!captured, captured), "{check:?} {data_rising} {run:?}");
                    assert_eq!(out_high, !captured);
                }
            }
        }
    }

    #[test]
    fn latch_runs_close_on_the_right_edge() {
        for kind in [Kind::LatchHigh, Kind::LatchLow] {
            let open = kind.transparent_level().unwrap();
            for data_rising in [true, false] {
                let setup = Entry { check: Check::Setup, data_rising, data_slew_ps: 5.0, clock_slew_ps: 40.0 };
                let (closing, _) = stimulus(kind, 0.7, &setup, Run::Offset(30.0), None, &LATCH_TIMELINE).unwrap();
                assert_eq!(closing.clock.last().unwrap().1, !open);
                assert_eq!(stored_around_event(kind, &setup, Run::Offset(30.0)).1, data_rising);
                let hold = Entry { check: Check::Hold, ..setup };
                let (before, after, out_high) = stored_around_event(kind, &hold, Run::Offset(30.0));
                assert_eq!((before, after, out_high), (!data_rising, !data_rising, !data_rising));
                let (reference, _) = stimulus(kind, 0.7, &setup, Run::Reference, None, &LATCH_TIMELINE).unwrap();
                assert_eq!(reference.clock.last().unwrap().1, open);
            }
        }
    }

    #[test]
    fn a_cycled_latch_closes_and_opens_again_before_its_events() {
        for kind in [Kind::LatchHigh, Kind::LatchLow] {
            let open = kind.transparent_level().unwrap();
            for run in [Run::Reference, Run::Offset(30.0), Run::Offset(-30.0)] {
                let entry = Entry { check: Check::Setup, data_rising: false, data_slew_ps: 320.0, clock_slew_ps: 320.0 };
                let (plan, _) = stimulus(kind, 0.7, &entry, run, None, &PROBE_LATCH_TIMELINE).unwrap();
                let levels: Vec<bool> = plan.clock.iter().map(|&(_, level, _)| level).collect();
                let expected = if run == Run::Reference { vec![open, !open, open] } else { vec![open, !open, open, !open] };
                assert_eq!(levels, expected, "{kind:?} {run:?}");
                assert_eq!((plan.clock[1].0, plan.clock[2].0), (400.0, 600.0));
                // every event ramp starts after the reopening edge has ended
                for &(time, _, slew) in plan.clock.iter().skip(3).chain(plan.data.iter().skip(1)) {
                    assert!(time - slew / 1.6 >= PROBE_LATCH_TIMELINE.events_ps - 1e-9 && PROBE_LATCH_TIMELINE.events_ps > 600.0 + LEDGER_SLEW_PS / 1.6, "{kind:?} {run:?}: {time}");
                }
            }
        }
    }

    #[test]
    fn references_are_shared_by_figure() {
        let entry = |check, data_rising, clock_slew_ps| Entry { check, data_rising, data_slew_ps: 40.0, clock_slew_ps };
        let key = |kind, e: &Entry| reference_key(criterion(kind, e.check, e.data_rising).unwrap(), e);
        let flop = Kind::FlipFlopRising;
        assert_eq!(key(flop, &entry(Check::Setup, true, 40.0)), key(flop, &entry(Check::Hold, false, 40.0)));
        assert_ne!(key(flop, &entry(Check::Setup, true, 40.0)), key(flop, &entry(Check::Setup, false, 40.0)));
        assert_ne!(key(flop, &entry(Check::Setup, true, 40.0)), key(flop, &entry(Check::Setup, true, 320.0)));
        assert_eq!(key(Kind::LatchHigh, &entry(Check::Setup, true, 5.0)), key(Kind::LatchHigh, &entry(Check::Setup, true, 320.0)));
        assert_eq!(key(Kind::LatchHigh, &entry(Check::Hold, true, 5.0)), None);
    }

    #[test]
    fn a_shared_reference_is_built_from_the_first_entry_of_its_key() {
        let flop = |e: &Entry| criterion(Kind::FlipFlopRising, e.check, e.data_rising);
        let setup = Entry { check: Check::Setup, data_rising: true, data_slew_ps: 5.0, clock_slew_ps: 40.0 };
        let hold = Entry { check: Check::Hold, data_rising: false, data_slew_ps: 320.0, clock_slew_ps: 40.0 };
        let other = Entry { clock_slew_ps: 320.0, ..setup };
        assert_eq!(first_of_each_key(&[setup, hold, other], flop).unwrap(), [setup, other]);
        assert_eq!(first_of_each_key(&[hold, setup, other], flop).unwrap(), [hold, other]);
        let latch = |e: &Entry| criterion(Kind::LatchHigh, e.check, e.data_rising);
        assert!(first_of_each_key(&[Entry { check: Check::Hold, ..setup }], latch).unwrap().is_empty());
    }

    #[test]
    fn event_edges_follow_the_write_in_every_deck() {
        for kind in [Kind::FlipFlopRising, Kind::LatchHigh, Kind::LatchLow] {
            let last_latch_edge = LATCH_TIMELINE.cycle_ps.map_or(LATCH_TIMELINE.open_ps, |(_, reopen_ps)| reopen_ps);
            let settled = if kind == Kind::FlipFlopRising { OLD_DATA_PS + LEDGER_SLEW_PS / 1.6 } else { last_latch_edge + LEDGER_SLEW_PS / 1.6 };
            for check in CHECKS {
                for (data_slew_ps, clock_slew_ps) in [(5.0, 5.0), (320.0, 5.0), (5.0, 320.0), (320.0, 320.0)] {
                    for run in [Run::Reference, Run::Offset(-80.0), Run::Offset(0.0), Run::Offset(80.0)] {
                        let entry = Entry { check, data_rising: true, data_slew_ps, clock_slew_ps };
                        let (plan, _) = stimulus(kind, 0.7, &entry, run, None, &LATCH_TIMELINE).unwrap();
                        // a reference has no data event on a flip-flop and no clock event on a latch
                        let events = match (kind, run) {
                            (Kind::FlipFlopRising, Run::Reference) => vec![&plan.clock],
                            (_, Run::Reference) => vec![&plan.data],
                            _ => vec![&plan.clock, &plan.data],
                        };
                        for edges in [&plan.clock, &plan.data] {
                            let times: Vec<f64> = pwl_slews(edges, 0.7).split_whitespace().step_by(2).map(|t| t.trim_end_matches('p').parse().unwrap()).collect();
                            assert!(times.windows(2).all(|w| w[0] < w[1]), "{kind:?} {check:?} {run:?}: {times:?}");
                        }
                        for edges in events {
                            let (event, _, slew) = *edges.last().unwrap();
                            assert!(event - slew / 1.6 > settled, "{kind:?} {check:?} {run:?}: event at {event}");
                            assert!(event + slew / 1.6 < plan.stop_ps - SETTLE_PS + 1e-9);
                        }
                    }
                }
            }
        }
    }

    fn sample() -> CellConstraints {
        let table = |check, data_rising, base: f64| ConstraintTable {
            check,
            data_rising,
            values_ps: (0..9).map(|k| base + k as f64 * 1.25).collect(),
            runs: vec![5, 6, 4, 5, 5, 7, 8, 5, 6],
            budget: vec![SEARCH_RUNS; 9],
            open: vec![false; 9],
        };
        CellConstraints {
            cell: "DHLx1_ASAP7_75t_R".into(),
            pin: "D".into(),
            related: "CLK".into(),
            sampling_rising: false,
            index_ps: CONSTRAINT_INDEX_PS.to_vec(),
            tables: vec![table(Check::Setup, true, -3.5), table(Check::Setup, false, 16.0), table(Check::Hold, true, 5.25), table(Check::Hold, false, -12.5)],
            total_runs: 190,
        }
    }

    // tests run in parallel threads of one process, so each call takes a file of its own
    fn stored_text() -> String {
        static CALLS: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let call = CALLS.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
        let path = std::env::temp_dir().join(format!("charge-ledger-constraint-{}-{call}.txt", std::process::id()));
        sample().write(&path).unwrap();
        let text = fs::read_to_string(&path).unwrap();
        fs::remove_file(&path).unwrap();
        text
    }

    #[test]
    fn stored_form_round_trips() {
        let text = stored_text();
        assert!(text.starts_with("# charge-ledger constraints of DHLx1_ASAP7_75t_R, written by `charge-ledger constraint`"));
        assert!(!text.contains("budget"));
        assert_eq!(CellConstraints::parse(&text).unwrap(), sample());
    }

    fn bisected() -> CellConstraints {
        let mut tables = sample();
        tables.tables[2].runs = vec![10, 12, 9, 11, 10, 12, 13, 9, 11];
        tables.tables[2].budget = vec![10, 12, 10, 11, 11, 13, 13, 9, 12];
        tables
    }

    #[test]
    fn a_bisected_table_keeps_its_budget_in_store_and_report() {
        let path = std::env::temp_dir().join(format!("charge-ledger-bisected-{}.txt", std::process::id()));
        bisected().write(&path).unwrap();
        let text = fs::read_to_string(&path).unwrap();
        fs::remove_file(&path).unwrap();
        assert!(text.contains("budget hold_falling rise 10 12 10 11 11 13 13 9 12\n"), "{text}");
        assert_eq!(CellConstraints::parse(&text).unwrap(), bisected());
        let line = text.lines().find(|l| l.starts_with("budget")).unwrap().to_string();
        for bad in [
            text.replace(&line, &line.replace(" 13 13 ", " 13 12 ")),
            text.replace(&line, &line.replace(" 9 12", " 9")),
            text.replace(&line, &line.replace(" 9 12", " 9 1x")),
            text.replace(&line, ""),
            format!("{text}{line}\n"),
            format!("{text}budget setup_falling rise 4 4 4 4 4 4 4 4 4\n"),
        ] {
            assert!(CellConstraints::parse(&bad).is_err(), "accepted:\n{bad}");
        }
        let report = section(12, &[bisected()]).unwrap();
        assert!(report.contains("hold_falling of D, D rise, 190 runs in all for the cell, bisected, runs over budget:"), "{report}");
        assert!(report.contains("| 5 | 5.25 (10/10) | 6.50 (12/12) | 7.75 (9/10) |"), "{report}");
        assert!(report.contains("| 5 | -3.50 (5) | -2.25 (6) | -1.00 (4) |"), "{report}");
    }

    #[test]
    fn the_scan_select_seeds_carry_its_lead_over_the_data_pin() {
        let kind = Kind::ScanFlipFlopRising;
        let leads: Vec<f64> = conditions(kind, Toggle::Side(0)).unwrap().iter().map(|c| c.lead_ps).collect();
        assert_eq!(leads, vec![24.0, 6.0]);
        for pin in [Toggle::Data, Toggle::Side(1)] {
            assert!(conditions(kind, pin).unwrap().iter().all(|c| c.lead_ps == 0.0));
        }
        let start = prior(Criterion::ClockToOutput, Check::Hold, false);
        assert_eq!(start.with_lead(24.0, Check::Hold).first_ps, start.first_ps - 24.0);
        assert_eq!(start.with_lead(24.0, Check::Setup).first_ps, start.first_ps + 24.0);
        assert_eq!(start.with_lead(24.0, Check::Hold).data_slope, start.data_slope);
    }

    #[test]
    fn quadratic_root_of_a_bent_margin() {
        // margin m(x) = 0.05 (x - 51) (x - 60): root at 51 between runs on both sides
        let m = |x: f64| 0.05 * (x - 51.0) * (x - 60.0);
        let points: Vec<(f64, Outcome)> = [48.0, 52.2, 49.9].iter().map(|&x| (x, Outcome::Margin(m(x)))).collect();
        let root = quadratic(&points).unwrap();
        assert!((root - 51.0).abs() < 0.1, "{root}");
        // no change of sign among the three, or two equal margins: no estimate
        let one_side: Vec<(f64, Outcome)> = [48.0, 49.0, 50.0].iter().map(|&x| (x, Outcome::Margin(m(x)))).collect();
        assert!(quadratic(&one_side).is_none());
        let twice = vec![(48.0, Outcome::Margin(0.3)), (49.0, Outcome::Margin(0.3)), (52.0, Outcome::Margin(-0.1))];
        assert!(quadratic(&twice).is_none());
        assert!(quadratic(&points[..2]).is_none());
    }

    #[test]
    fn garbled_or_missing_stored_file_fails() {
        let text = stored_text();
        let line = |key: &str| text.lines().find(|l| l.starts_with(key)).unwrap().to_string();
        let setup = line("table setup_falling rise");
        let runs = line("runs hold_falling fall");
        for bad in [
            text.replace(&setup, &setup.replace("-3.5000", "-3.5x")),
            text.replace(&setup, &setup.replace("-3.5000", "nan")),
            text.replace(&setup, &setup.replace("-3.5000", "inf")),
            text.replace(&setup, &setup.replace(" -3.5000", "")),
            text.replace(&setup, &format!("{setup} 4.0")),
            text.replace(&setup, ""),
            text.replace(&setup, &setup.replace("setup_falling", "setup_rising")),
            text.replace(&runs, &runs.replace(" 8 ", " 9 ")),
            text.replace(&runs, &runs.replace(" 8 ", " 8.5 ")),
            text.replace(&runs, &runs.replace(" 8 ", " ")),
            text.replace("total_runs 190", "total_runs"),
            text.replace("pin D CLK", "pin D"),
            text.replace("cell DHLx1", "cells DHLx1"),
            format!("{text}{setup}\n"),
            format!("{text}cell DFFHQNx1\n"),
            format!("{text}pin D CLK\n"),
            format!("{text}{}\n", line("index")),
        ] {
            assert!(CellConstraints::parse(&bad).is_err(), "accepted:\n{bad}");
        }
        assert!(CellConstraints::read(Path::new("/nonexistent/constraint.txt")).is_err());
    }

    #[test]
    fn liberty_groups_use_the_library_time_unit() {
        let mut out = String::new();
        liberty_groups(&mut out, &sample(), 1.0).unwrap();
        assert_eq!(out.matches("timing () {").count(), 2);
        assert!(out.contains("        timing_type : setup_falling;\n        rise_constraint (constraint_template_7x7) {\n          index_1 (\"5, 40, 320\");"));
        assert!(out.contains("            \"-3.5000, -2.2500, -1.0000\", \\\n"));
        assert!(out.contains("timing_type : hold_falling;"));
        let mut in_ns = String::new();
        liberty_groups(&mut in_ns, &sample(), 1000.0).unwrap();
        assert!(in_ns.contains("index_2 (\"0.005, 0.04, 0.32\");"));
        assert!(in_ns.contains("\"-0.0035000, -0.0022500, -0.0010000\", \\"));
        let mut other = sample();
        other.index_ps = vec![5.0, 40.0, 300.0];
        assert!(liberty_groups(&mut String::new(), &other, 1.0).is_err());
        // a table left out drops its edge only
        other = sample();
        other.tables.pop();
        let mut out = String::new();
        liberty_groups(&mut out, &other, 1.0).unwrap();
        assert_eq!((out.matches("fall_constraint").count(), out.matches("rise_constraint").count()), (1, 2));
    }

    // Margin between recorded runs: interpolated between two margins, failed
    // below the midpoint from a failed capture, carried on past the ends.
    fn recorded(curve: &[(f64, Option<f64>)], x: f64) -> Outcome {
        let below = curve.iter().filter(|p| p.0 <= x).last();
        let above = curve.iter().find(|p| p.0 >= x);
        let line = |a: (f64, f64), b: (f64, f64)| a.1 + (b.1 - a.1) * (x - a.0) / (b.0 - a.0);
        let sloped: Vec<(f64, f64)> = curve.iter().filter_map(|&(o, m)| m.map(|m| (o, m))).collect();
        match (below, above) {
            (Some(a), Some(b)) => match (a.1, b.1) {
                _ if a.0 == b.0 => a.1.map_or(Outcome::Failed, Outcome::Margin),
                (Some(low), Some(high)) => Outcome::Margin(line((a.0, low), (b.0, high))),
                (None, Some(high)) if x >= (a.0 + b.0) / 2.0 => Outcome::Margin(high),
                (Some(low), None) => Outcome::Margin(low),
                _ => Outcome::Failed,
            },
            (None, Some(b)) if b.1.is_some() && sloped.len() > 1 => Outcome::Margin(line(sloped[0], sloped[1])),
            (Some(a), None) if a.1.is_some() && sloped.len() > 1 => {
                Outcome::Margin(line(sloped[sloped.len() - 2], sloped[sloped.len() - 1]).max(SLOPE_FLOOR.ln()))
            }
            _ => Outcome::Failed,
        }
    }

    // Replays the searches of both cells on margins recorded from ngspice, in
    // the order and with the seeds of run_constraints().
    #[test]
    fn searches_meet_their_budget_on_recorded_margins() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/constraint_margins.txt");
        let text = fs::read_to_string(path).unwrap();
        let mut curves: BTreeMap<(String, String, String, u64, u64), Vec<(f64, Option<f64>)>> = BTreeMap::new();
        for line in text.lines().filter(|l| !l.starts_with('#')) {
            let (head, body) = line.split_once(" | ").unwrap();
            let f: Vec<&str> = head.split_whitespace().collect();
            let slew = |v: &str| v.parse::<f64>().unwrap().to_bits();
            let points = body
                .split_whitespace()
                .map(|p| {
                    let (x, m) = p.split_once(':').unwrap();
                    (x.parse().unwrap(), if m == "F" { None } else { Some(m.parse().unwrap()) })
                })
                .collect();
            curves.insert((f[0].into(), f[1].into(), f[2].into(), slew(f[3]), slew(f[4])), points);
        }
        for (cell, kind) in [("DFFHQNx1_ASAP7_75t_R", Kind::FlipFlopRising), ("DHLx1_ASAP7_75t_R", Kind::LatchHigh)] {
            let search_entry = |_: usize, e: &Entry, start: Seed, budget: usize| {
                let key = (cell.to_string(), timing_type(e.check, sampling_edge_rising(kind)), edge_word(e.data_rising).to_string(), e.data_slew_ps.to_bits(), e.clock_slew_ps.to_bits());
                let curve = &curves[&key];
                search(start, budget, &mut |x| Ok(recorded(curve, x))).with_context(|| format!("{key:?}"))
            };
            let solved = solve(kind, &CONSTRAINT_INDEX_PS, false, 0.0, None, &search_entry).unwrap();
            assert_eq!(solved.len(), 36);
            let runs: Vec<usize> = solved.iter().map(|((t, _, _), f)| f.points.len() + reference_runs(criterion(kind, TABLES[*t].0, TABLES[*t].1).unwrap())).collect();
            assert!(runs.iter().all(|&r| r <= SEARCH_RUNS), "{cell}: {runs:?}");
            let mean = runs.iter().sum::<usize>() as f64 / runs.len() as f64;
            assert!(mean < 6.0, "{cell}: mean of {mean:.2} runs");
        }
    }

    // two conditions of one pin: entry 0 of every table set by each in turn
    fn pair(first: (f64, bool), second: (f64, bool)) -> (CellConstraints, CellConstraints) {
        let with = |(value, open): (f64, bool)| {
            let mut c = sample();
            for table in &mut c.tables {
                table.values_ps[0] = value;
                table.open[0] = open;
                table.runs[0] = if open { 8 } else { 5 };
            }
            c
        };
        (with(first), with(second))
    }

    #[test]
    fn larger_takes_the_greater_limit_in_both_orders() {
        let (a, mut b) = pair((-12.4, false), (-12.2, false));
        b.tables[0].budget[0] = 13;
        for (x, y) in [(&a, &b), (&b, &a)] {
            let merged = larger(x, y).unwrap();
            assert_eq!(merged.tables[0].values_ps[0], -12.2);
            assert_eq!(merged.tables[0].budget[0], 13);
            assert!(!merged.tables[0].open[0]);
            assert_eq!(merged.total_runs, x.total_runs + y.total_runs);
        }
        let mut other = sample();
        other.pin = "SI".into();
        assert!(larger(&a, &other).is_err());
    }

    #[test]
    fn an_open_bound_at_or_below_the_other_limit_is_settled_by_it() {
        // the open search passed at -51.642, the other condition's limit is -51.239
        let (open, settled) = pair((-51.642, true), (-51.239, false));
        for (x, y) in [(&open, &settled), (&settled, &open)] {
            let merged = larger(x, y).unwrap();
            assert_eq!(merged.tables[0].values_ps[0], -51.239);
            assert!(!merged.tables[0].open[0]);
        }
        // equal bound: the other limit is the larger or equal, so it stands
        let (open, settled) = pair((-51.239, true), (-51.239, false));
        assert!(!larger(&open, &settled).unwrap().tables[0].open[0]);
        // a bound just above the other limit leaves the entry open, in both orders
        let (open, settled) = pair((-51.238, true), (-51.239, false));
        for (x, y) in [(&open, &settled), (&settled, &open)] {
            assert!(larger(x, y).unwrap().tables[0].open[0]);
        }
        let (first, second) = pair((-7.0, true), (-9.0, true));
        assert!(larger(&first, &second).unwrap().tables[0].open[0]);
    }

    #[test]
    fn a_condition_keeps_its_open_entries_for_the_sample_only() {
        let mut condition = sample();
        condition.tables[3].open[5] = true;
        condition.tables[3].open[7] = true;
        let path = std::env::temp_dir().join(format!("charge-ledger-condition-{}.txt", std::process::id()));
        condition.write_condition(&path).unwrap();
        let text = fs::read_to_string(&path).unwrap();
        fs::remove_file(&path).unwrap();
        assert!(text.contains("open hold_falling fall 5 7\n"), "{text}");
        assert_eq!(CellConstraints::parse(&text).unwrap(), condition);
        for bad in [text.replace("open hold_falling fall 5 7", "open hold_falling fall 5 9"), text.replace("open hold_falling fall 5 7", "open hold_falling fall 5 x"), format!("{text}open hold_falling fall 1\n")] {
            assert!(CellConstraints::parse(&bad).is_err(), "accepted:\n{bad}");
        }
        let mut header = String::new();
        assert!(liberty_groups(&mut header, &condition, 1.0).is_err());
        assert!(condition.write(&path).is_err());
    }

    #[test]
    fn an_open_entry_is_never_stored() {
        let (open, _) = pair((-7.0, true), (0.0, false));
        let path = std::env::temp_dir().join("charge-ledger-open-constraint.txt");
        assert!(open.write(&path).unwrap_err().to_string().contains("did not converge"));
        sample().write(&path).unwrap();
    }

    #[test]
    fn unsettled_search_bounds_its_limit_by_the_lowest_pass() {
        let mut evaluate = model(-20.0, 1.5, 0.0);
        let error = search(Seed { guess_ps: 10.0, decay_ps: 1.5, spread_ps: 1.0 }, 3, &mut evaluate).unwrap_err();
        let open = error.downcast_ref::<Unsettled>();
        // three runs from a poor seed reach no failing run, so nothing is bounded
        assert!(open.is_none(), "{error}");
        // a bracket wider than the resolution when the runs are spent
        let points = vec![(-40.2, Outcome::Margin(-2.2)), (-62.8, Outcome::Failed), (-49.8, Outcome::Margin(-0.7)), (-51.8, Outcome::Margin(0.1)), (-51.6, Outcome::Margin(-0.01))];
        let error = unsettled(&points, 5);
        let open = error.downcast_ref::<Unsettled>().expect("a bracket is an open search");
        let bound = open.bound(1.5).unwrap();
        assert!(!bound.settled);
        assert_eq!(bound.offset_ps, -51.6);
        assert!(error.to_string().contains("not converged within 5 runs"));
        let no_pass = vec![(-62.8, Outcome::Failed)];
        assert!(unsettled(&no_pass, 1).downcast_ref::<Unsettled>().is_none());
    }

    #[test]
    fn scan_pins_hold_the_other_inputs_where_the_pin_reaches_the_master() {
        let kind = Kind::ScanFlipFlopRising;
        assert_eq!(constrained_pins(kind), vec![Toggle::Data, Toggle::Side(1), Toggle::Side(0)]);
        for pin in constrained_pins(kind) {
            let list = conditions(kind, pin).unwrap();
            assert_eq!(list.len(), 2);
            for condition in &list {
                // the stored value follows the pin, or its inverse, in each condition
                for level in [false, true] {
                    let mut state = State::with_sides(false, false, false, 2);
                    for &(toggle, high) in &condition.levels {
                        state = if state.level(toggle) != high { kind.next(state, toggle) } else { state };
                    }
                    if state.level(pin) != level {
                        state = kind.next(state, pin);
                    }
                    let captured = kind.next(state, Toggle::Clock).stored;
                    assert_eq!(captured, level != condition.invert, "{pin:?} {:?}", condition.levels);
                }
            }
        }
        // SE selects between D and SI held apart, one of each sense
        let select = conditions(kind, Toggle::Side(0)).unwrap();
        assert!(select[0].invert && !select[1].invert);
        assert!(conditions(Kind::FlipFlopRising, Toggle::Side(0)).is_err());
        assert_eq!(conditions(Kind::LatchHigh, Toggle::Data).unwrap().len(), 1);
    }

    #[test]
    fn clock_gate_pins_hold_the_other_input_low_where_the_pin_reaches_the_latch() {
        let kind = Kind::ClockGate;
        assert_eq!(constrained_pins(kind), vec![Toggle::Data, Toggle::Side(0)]);
        for pin in constrained_pins(kind) {
            let list = conditions(kind, pin).unwrap();
            assert_eq!(list.len(), 1);
            let condition = &list[0];
            assert!(!condition.invert);
            assert_eq!(condition.levels.len(), 1);
            assert!(condition.levels.iter().all(|&(toggle, high)| toggle != pin && !high));
            for level in [false, true] {
                // latch open with CLK low, then closed by the rising edge
                let mut state = State::with_sides(false, false, false, 1);
                for &(toggle, high) in &condition.levels {
                    state = if state.level(toggle) != high { kind.next(state, toggle) } else { state };
                }
                if state.level(pin) != level {
                    state = kind.next(state, pin);
                }
                let closed = kind.next(state, Toggle::Clock);
                assert_eq!((closed.stored, kind.output(closed)), (level, level), "{pin:?} {level}");
                // a change after the edge leaves the pulse as it was
                let moved = kind.next(closed, pin);
                assert_eq!(kind.output(moved), level, "{pin:?} {level}");
            }
        }
    }

    fn measured(values: &[(&str, f64)]) -> Measures {
        values.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    #[test]
    fn clock_gate_figures_just_past_their_limits_fail_and_just_inside_pass() {
        let vdd = 0.7;
        // growth of a passed pulse over a 20 ps reference
        let passed = |delay_ps: f64| judge(Criterion::PulseDelay, &measured(&[("delay", delay_ps * 1e-12), ("v_end", vdd)]), true, vdd, Some(20.0)).unwrap();
        assert!(!passed(22.02).passes());
        assert!(passed(21.98).passes());
        // GCLK off ground in a blocked pulse
        let blocked = |peak: f64| judge(Criterion::PulseBlocked, &measured(&[("extreme", peak), ("v_end", 0.0)]), false, vdd, None).unwrap();
        assert!(!blocked(0.0707).passes());
        assert!(blocked(0.0693).passes());
        // dip of a whole pulse below VDD, and its CLK-to-GCLK growth over a
        // 20 ps reference
        let whole = |low: f64, delay_ps: f64| judge(Criterion::PulseWhole, &measured(&[("extreme", low), ("delay", delay_ps * 1e-12), ("v_end", vdd)]), true, vdd, Some(20.0)).unwrap();
        assert!(!whole(vdd - 0.0707, 20.0).passes());
        assert!(whole(vdd - 0.0693, 20.0).passes());
        assert!(!whole(vdd, 22.02).passes());
        assert!(whole(vdd, 21.98).passes());
    }

    #[test]
    fn a_whole_pulse_is_held_to_the_worse_of_its_dip_and_its_growth() {
        let vdd = 0.7;
        let whole = |low: f64, delay_ps: f64| judge(Criterion::PulseWhole, &measured(&[("extreme", low), ("delay", delay_ps * 1e-12), ("v_end", vdd)]), true, vdd, Some(20.0)).unwrap();
        // dip at 0.9 of its limit and growth at 0.5 of its limit, then the other way round
        let near = |outcome: Outcome, share: f64| matches!(outcome, Outcome::Margin(m) if (m - share.ln()).abs() < 1e-9);
        assert!(near(whole(vdd - 0.063, 21.0), 0.9));
        assert!(near(whole(vdd - 0.035, 21.8), 0.9));
        assert!(near(worse(Outcome::Margin(-1.0), Outcome::Margin(-2.0)), (-1.0f64).exp()));
        assert!(near(worse(Outcome::Margin(-2.0), Outcome::Margin(-1.0)), (-1.0f64).exp()));
        assert_eq!(worse(Outcome::Failed, Outcome::Margin(-2.0)), Outcome::Failed);
        assert_eq!(worse(Outcome::Margin(-2.0), Outcome::Failed), Outcome::Failed);
        // a pulse that passes late fails though GCLK never dips after it rose
        assert!(!whole(vdd, 37.7).passes());
    }

    #[test]
    fn a_clock_gate_pulse_on_the_wrong_side_of_the_latch_fails() {
        let vdd = 0.7;
        let judged = |criterion, values: &[(&str, f64)], out_high, reference| judge(criterion, &measured(values), out_high, vdd, reference);
        // pulse blocked, or no GCLK edge to time, where it should pass
        assert_eq!(judged(Criterion::PulseDelay, &[("delay", 20e-12), ("v_end", 0.01)], true, Some(20.0)).unwrap(), Outcome::Failed);
        assert_eq!(judged(Criterion::PulseDelay, &[("v_end", 0.0)], true, Some(20.0)).unwrap(), Outcome::Failed);
        // pulse passed where it should be blocked
        assert_eq!(judged(Criterion::PulseBlocked, &[("extreme", vdd), ("v_end", vdd)], false, None).unwrap(), Outcome::Failed);
        // pulse cut short, or blocked where it should pass
        assert_eq!(judged(Criterion::PulseWhole, &[("extreme", 0.0), ("delay", 20e-12), ("v_end", 0.0)], true, Some(20.0)).unwrap(), Outcome::Failed);
        assert_eq!(judged(Criterion::PulseWhole, &[("extreme", 0.0), ("v_end", vdd)], true, Some(20.0)).unwrap(), Outcome::Failed);
        // a whole pulse without its dip measure or its reference is an error
        assert!(judged(Criterion::PulseWhole, &[("delay", 20e-12), ("v_end", vdd)], true, Some(20.0)).is_err());
        assert!(judged(Criterion::PulseWhole, &[("extreme", vdd), ("delay", 20e-12), ("v_end", vdd)], true, None).is_err());
        // a missing measure or reference is an error
        assert!(judged(Criterion::PulseBlocked, &[("v_end", 0.0)], false, None).is_err());
        assert!(judged(Criterion::PulseDelay, &[("delay", 20e-12)], true, Some(20.0)).is_err());
        assert!(judged(Criterion::PulseDelay, &[("delay", 20e-12), ("v_end", vdd)], true, None).is_err());
    }

    // GCLK during the write pulse and the event pulse, replayed on the cell
    // function in the order of the edges' midpoints
    fn gate_pulses(entry: &Entry, run: Run) -> (bool, bool, bool) {
        let kind = Kind::ClockGate;
        let (plan, out_high) = stimulus(kind, 0.7, entry, run, Some(60.0), &LATCH_TIMELINE).unwrap();
        let mut events: Vec<(f64, Toggle, bool)> = plan.clock.iter().map(|&(t, l, _)| (t, Toggle::Clock, l)).collect();
        events.extend(plan.data.iter().map(|&(t, l, _)| (t, Toggle::Data, l)));
        events.sort_by(|a, b| a.0.total_cmp(&b.0));
        let mut state = State::with_sides(false, false, false, 1);
        let mut pulses = Vec::new();
        for (_, toggle, level) in events {
            if state.level(toggle) != level {
                state = kind.next(state, toggle);
                if toggle == Toggle::Clock && level {
                    pulses.push(kind.output(state));
                }
            }
        }
        assert_eq!(pulses.len(), 2);
        (pulses[0], pulses[1], out_high)
    }

    #[test]
    fn clock_gate_runs_show_the_old_level_then_the_closing_one() {
        for check in CHECKS {
            for data_rising in [true, false] {
                let entry = Entry { check, data_rising, data_slew_ps: 40.0, clock_slew_ps: 320.0 };
                let closing = if check == Check::Setup { data_rising } else { !data_rising };
                assert_eq!(gate_pulses(&entry, Run::Offset(150.0)), (!data_rising, closing, closing), "{check:?} {data_rising}");
                assert_eq!(gate_pulses(&entry, Run::Reference), (!data_rising, true, true));
            }
        }
        // the dip window opens at the reference's CLK-to-risen time, and the
        // run reads its own CLK-to-GCLK delay from the event pulse's rise
        let whole = Entry { check: Check::Hold, data_rising: false, data_slew_ps: 5.0, clock_slew_ps: 5.0 };
        assert!(stimulus(Kind::ClockGate, 0.7, &whole, Run::Offset(-20.0), None, &LATCH_TIMELINE).is_err());
        let (plan, _) = stimulus(Kind::ClockGate, 0.7, &whole, Run::Offset(-20.0), Some(54.0), &LATCH_TIMELINE).unwrap();
        let event = plan.clock[2].0;
        assert!(plan.measures.iter().any(|m| m.starts_with(&format!(".meas tran extreme min v(out) from={:.4}p", event + 54.0))), "{:?}", plan.measures);
        let delay = format!(".meas tran delay trig v(clock_pin) val=0.35 rise=1 td={:.4}p targ v(out) val=0.35 rise=1", event - 5.0 / 0.8 / 2.0 - MEASURE_LEAD_PS);
        assert!(plan.measures.iter().any(|m| m.starts_with(&delay)), "{:?}", plan.measures);
    }

    #[test]
    fn clock_gate_ramps_start_after_zero_at_320_ps() {
        let write_end = WRITE_CLOCK_PS[1] + LEDGER_SLEW_PS / 1.6;
        for check in CHECKS {
            for data_rising in [true, false] {
                for run in [Run::Reference, Run::Offset(-150.0), Run::Offset(0.0), Run::Offset(150.0)] {
                    let entry = Entry { check, data_rising, data_slew_ps: 320.0, clock_slew_ps: 320.0 };
                    let (plan, _) = stimulus(Kind::ClockGate, 0.7, &entry, run, Some(150.0), &LATCH_TIMELINE).unwrap();
                    for edges in [&plan.clock, &plan.data] {
                        assert!(edges.iter().all(|&(time, _, slew)| time - slew / 1.6 > 0.0), "{check:?} {run:?}: {edges:?}");
                        let times: Vec<f64> = pwl_slews(edges, 0.7).split_whitespace().step_by(2).map(|t| t.trim_end_matches('p').parse().unwrap()).collect();
                        assert!(times.windows(2).all(|w| w[0] < w[1]), "{check:?} {run:?}: {times:?}");
                    }
                    // event edges after the write pulse, and done before the stop
                    for &(time, _, slew) in plan.clock.iter().skip(2).chain(plan.data.iter().skip(1)) {
                        assert!(time - slew / 1.6 > write_end, "{check:?} {run:?}: edge at {time}");
                        assert!(time + slew / 1.6 < plan.stop_ps);
                    }
                }
            }
        }
    }

    #[test]
    fn a_hint_is_read_by_the_stored_edge() {
        let tables = sample();
        // same sense: the pin's rising table
        let same = Hint { tables: tables.clone(), hint_invert: false, own_invert: false };
        assert_eq!(same.value(Check::Setup, true, 0), Some(-3.5));
        // an inverting condition reads the sibling's other edge
        let inverted = Hint { tables, hint_invert: false, own_invert: true };
        assert_eq!(inverted.value(Check::Setup, true, 0), Some(16.0));
        assert_eq!(inverted.value(Check::Hold, false, 8), Some(5.25 + 8.0 * 1.25));
        assert_eq!(inverted.value(Check::Hold, false, 9), None);
    }

    #[test]
    fn a_hinted_seed_carries_the_shift_of_its_solved_neighbours() {
        let hint = |a: usize, b: usize| Some(10.0 * a as f64 + b as f64);
        let first = hinted_seed(0, 0, &hint, &|_, _| None).unwrap();
        assert_eq!((first.guess_ps, first.spread_ps), (0.0 + SEED_LEAD_PS, HINT_SPREAD_PS));
        // neighbours solved 2 ps and 4 ps above the hint
        let solved = |a: usize, b: usize| match (a, b) {
            (1, 0) => Some((12.0, 1.0)),
            (0, 1) => Some((5.0, 1.0)),
            _ => None,
        };
        let seed = hinted_seed(1, 1, &hint, &solved).unwrap();
        assert!((seed.guess_ps - (11.0 + 3.0 + SEED_LEAD_PS)).abs() < 1e-12, "{seed:?}");
        assert!((seed.spread_ps - (SPREAD_BASE_PS + 1.0)).abs() < 1e-12);
        assert!(hinted_seed(0, 0, &|_, _| None, &solved).is_none());
    }

    #[test]
    fn a_table_with_an_open_entry_is_left_out_and_named() {
        let (open, _) = pair((-7.0, true), (0.0, false));
        assert_eq!(open.open_entries().len(), 4);
        assert!(open.open_entries()[0].contains("at or below -7.000 ps"));
        assert!(open.settled().tables.is_empty());
        let mut one = sample();
        one.tables[2].open[4] = true;
        let settled = one.settled();
        assert_eq!(settled.tables.len(), 3);
        assert!(settled.table(Check::Hold, true).is_err());
        let report = section(12, std::slice::from_ref(&settled)).unwrap();
        assert!(report.contains("DHLx1_ASAP7_75t_R D: hold_falling rise left out of the Liberty"), "{report}");
        assert!(!section(12, &[sample()]).unwrap().contains("left out"));

        // the stored form names the table left out, and a reader holds it to that
        let path = std::env::temp_dir().join("charge-ledger-left-out.txt");
        settled.write(&path).unwrap();
        let text = fs::read_to_string(&path).unwrap();
        assert!(text.contains("left_out hold_falling rise"), "{text}");
        assert_eq!(CellConstraints::parse(&text).unwrap().tables.len(), 3);
        assert!(CellConstraints::parse(&text.replace("left_out hold_falling rise\n", "")).unwrap_err().to_string().contains("no table"));
        let doubled = format!("{text}left_out setup_falling rise\n");
        assert!(CellConstraints::parse(&doubled).unwrap_err().to_string().contains("given and left out"));
        let garbled = text.replace("left_out hold_falling rise", "left_out hold_falling rise fall");
        assert!(CellConstraints::parse(&garbled).is_err());
        let mut none = settled.clone();
        none.tables.clear();
        assert!(none.write(&path).is_err());

        // the Liberty carries the edges that are left
        let mut out = String::new();
        liberty_groups(&mut out, &settled, 1.0).unwrap();
        assert_eq!(out.matches("hold_falling").count(), 1);
        assert_eq!(out.matches("fall_constraint").count(), 2);
        assert_eq!(out.matches("rise_constraint").count(), 1);
        let mut setup_only = settled.clone();
        setup_only.tables.retain(|t| t.check == Check::Setup);
        let mut out = String::new();
        liberty_groups(&mut out, &setup_only, 1.0).unwrap();
        assert!(!out.contains("hold_falling"));
    }
}
