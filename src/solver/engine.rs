// ============================================================================
// engine.rs : Newton, DC and charge-based trapezoidal transient
// ============================================================================

use super::circuit::{Circuit, GROUND};
use super::measure::{nth_crossing, Edge};
use super::sparse::SparseSystem;
use crate::devices::GIDL;
use anyhow::{anyhow, bail, Error, Result};
use nalgebra::DVector;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Options {
    pub reltol: f64,
    pub vntol: f64,
    pub abstol: f64,
    pub charge_reltol: f64,
    pub chgtol: f64,
    pub max_step: f64,
    pub max_step_outside: f64,
    pub current_reltol: f64,
    pub current_abstol: f64,
    pub max_iterations: usize,
    pub max_halvings: usize,
    pub max_rejections: usize,
    pub max_steps: usize,
}

// Newton tolerances of architecture section 6; the truncation test holds each
// node's charge error per step to 1e-3 of its charge plus 1e-18 C, because the
// extraction's 0.5 ohm, 0.001 fF pieces ring at a few 1e-21 C a step under
// the trapezoidal rule and a relative test alone would reject every step.
// The step is capped at 1 ps inside the windows where figures are read and at
// 25 ps elsewhere, where the truncation test governs it. Inside the
// windows the step also keeps the straight line between accepted points
// within 1e-3 of each source current plus 50 nA, because a peak is read on
// those points: at the 1 ps cap alone the VDD current peak of DFFHQNx1
// 111>101 read 37.13 uA against ngspice's 40.23 uA at its own 0.25 ps step.
pub const SOLVER: Options = Options {
    reltol: 1e-4,
    vntol: 1e-6,
    abstol: 1e-12,
    charge_reltol: 1e-3,
    chgtol: 1e-18,
    max_step: 1e-12,
    max_step_outside: 25e-12,
    current_reltol: 1e-3,
    current_abstol: 0.05e-6,
    max_iterations: 50,
    max_halvings: 10,
    max_rejections: 20,
    max_steps: 2_000_000,
};

// ----------------------------------------------------------------------------
// Stamps
// ----------------------------------------------------------------------------

fn add(a: [f64; 4], b: [f64; 4]) -> [f64; 4] {
    [a[0] + b[0], a[1] + b[1], a[2] + b[2], a[3] + b[3]]
}

fn sub(a: [f64; 4], b: [f64; 4]) -> [f64; 4] {
    [a[0] - b[0], a[1] - b[1], a[2] - b[2], a[3] - b[3]]
}

fn neg(a: [f64; 4]) -> [f64; 4] {
    [-a[0], -a[1], -a[2], -a[3]]
}

fn var(node: usize) -> Option<usize> {
    (node != GROUND).then(|| node - 1)
}

// Slots of the Jacobian for every element, found once per circuit
#[derive(Default)]
struct Slots {
    resistors: Vec<[[Option<usize>; 2]; 2]>,
    capacitors: Vec<[[Option<usize>; 2]; 2]>,
    // rows drain, gate, source, bulk by columns gate, drain, source, bulk
    transistors: Vec<[[Option<usize>; 4]; 4]>,
    // (plus, branch), (minus, branch), (branch, plus), (branch, minus)
    sources: Vec<[Option<usize>; 4]>,
}

pub struct Engine<'a> {
    pub circuit: &'a Circuit,
    pub options: Options,
    system: SparseSystem,
    slots: Slots,
    nodes: usize,
    // work arrays
    residual: Vec<f64>,
    charge: Vec<f64>,
    scale: Vec<f64>,
    rounding: Vec<f64>,
    // first device found beyond its table in the last assembly
    outside: Option<String>,
    pub iterations: usize,
    pub factorisations: usize,
}

// How the charges enter one Newton solve
#[derive(Clone, Copy)]
enum Mode<'b> {
    Dc,
    // dynamic current alpha (q - q_old) - beta i_old
    Transient { alpha: f64, beta: f64, charge_old: &'b [f64], current_old: &'b [f64] },
}

#[derive(Debug)]
pub struct NoConvergence {
    pub node: String,
    pub residual: f64,
    pub iterations: usize,
}

impl<'a> Engine<'a> {
    pub fn new(circuit: &'a Circuit, options: Options) -> Result<Engine<'a>> {
        let nodes = circuit.nodes.len() - 1;
        let unknowns = circuit.unknowns();
        let mut pattern: Vec<(usize, usize)> = (0..unknowns).map(|k| (k, k)).collect();
        let pair = |a: usize, b: usize, pattern: &mut Vec<(usize, usize)>| {
            for (row, col) in [(a, a), (a, b), (b, a), (b, b)] {
                if let (Some(r), Some(c)) = (var(row), var(col)) {
                    pattern.push((r, c));
                }
            }
        };
        for r in &circuit.resistors {
            pair(r.a, r.b, &mut pattern);
        }
        for c in &circuit.capacitors {
            pair(c.a, c.b, &mut pattern);
        }
        for t in &circuit.transistors {
            for row in [t.drain, t.gate, t.source, t.bulk] {
                for col in [t.gate, t.drain, t.source, t.bulk] {
                    if let (Some(r), Some(c)) = (var(row), var(col)) {
                        pattern.push((r, c));
                    }
                }
            }
        }
        for (j, s) in circuit.sources.iter().enumerate() {
            let branch = nodes + j;
            for node in [s.plus, s.minus] {
                if let Some(n) = var(node) {
                    pattern.push((n, branch));
                    pattern.push((branch, n));
                }
            }
        }
        let system = SparseSystem::with_branches(unknowns, &pattern, &(nodes..unknowns).collect::<Vec<_>>())?;
        let slot = |row: usize, col: usize| -> Result<Option<usize>> {
            match (var(row), var(col)) {
                (Some(r), Some(c)) => Ok(Some(system.slot(r, c)?)),
                _ => Ok(None),
            }
        };
        let two = |a: usize, b: usize| -> Result<[[Option<usize>; 2]; 2]> { Ok([[slot(a, a)?, slot(a, b)?], [slot(b, a)?, slot(b, b)?]]) };
        let mut slots = Slots { resistors: Vec::new(), capacitors: Vec::new(), transistors: Vec::new(), sources: Vec::new() };
        for r in &circuit.resistors {
            slots.resistors.push(two(r.a, r.b)?);
        }
        for c in &circuit.capacitors {
            slots.capacitors.push(two(c.a, c.b)?);
        }
        for t in &circuit.transistors {
            let mut rows = [[None; 4]; 4];
            for (i, row) in [t.drain, t.gate, t.source, t.bulk].into_iter().enumerate() {
                for (k, col) in [t.gate, t.drain, t.source, t.bulk].into_iter().enumerate() {
                    rows[i][k] = slot(row, col)?;
                }
            }
            slots.transistors.push(rows);
        }
        for (j, s) in circuit.sources.iter().enumerate() {
            let branch = nodes + j;
            let at = |row: Option<usize>, col: Option<usize>| -> Result<Option<usize>> {
                match (row, col) {
                    (Some(r), Some(c)) => Ok(Some(system.slot(r, c)?)),
                    _ => Ok(None),
                }
            };
            slots.sources.push([
                at(var(s.plus), Some(branch))?,
                at(var(s.minus), Some(branch))?,
                at(Some(branch), var(s.plus))?,
                at(Some(branch), var(s.minus))?,
            ]);
        }
        Ok(Engine {
            circuit,
            options,
            system,
            slots,
            nodes,
            residual: vec![0.0; unknowns],
            charge: vec![0.0; nodes],
            scale: vec![0.0; unknowns],
            rounding: vec![0.0; unknowns],
            outside: None,
            iterations: 0,
            factorisations: 0,
        })
    }

    fn voltage(x: &[f64], node: usize) -> f64 {
        match var(node) {
            Some(k) => x[k],
            None => 0.0,
        }
    }

    // Residual (current leaving each node, source equations), node charges
    // and the Jacobian at x
    fn assemble(&mut self, x: &[f64], time: f64, mode: Mode) -> Result<()> {
        let slots = std::mem::take(&mut self.slots);
        let result = self.assemble_with(&slots, x, time, mode);
        self.slots = slots;
        result
    }

    fn assemble_with(&mut self, all: &Slots, x: &[f64], time: f64, mode: Mode) -> Result<()> {
        let circuit = self.circuit;
        self.system.clear();
        self.residual.iter_mut().for_each(|v| *v = 0.0);
        self.charge.iter_mut().for_each(|v| *v = 0.0);
        self.scale.iter_mut().for_each(|v| *v = 0.0);
        self.rounding.iter_mut().for_each(|v| *v = 0.0);
        self.outside = None;
        let alpha = match mode {
            Mode::Dc => 0.0,
            Mode::Transient { alpha, .. } => alpha,
        };

        // resistors
        for (r, slots) in circuit.resistors.iter().zip(&all.resistors) {
            let (va, vb) = (Self::voltage(x, r.a), Self::voltage(x, r.b));
            let current = r.conductance * (va - vb);
            self.current(r.a, current);
            self.current(r.b, -current);
            let size = r.conductance * (va.abs() + vb.abs());
            for node in [r.a, r.b] {
                if let Some(n) = var(node) {
                    self.rounding[n] += size;
                }
            }
            self.stamp2(slots, r.conductance);
        }

        // capacitors
        for (c, slots) in circuit.capacitors.iter().zip(&all.capacitors) {
            let q = c.farads * (Self::voltage(x, c.a) - Self::voltage(x, c.b));
            if let Some(a) = var(c.a) {
                self.charge[a] += q;
            }
            if let Some(b) = var(c.b) {
                self.charge[b] -= q;
            }
            if alpha > 0.0 {
                self.stamp2(slots, alpha * c.farads);
            }
        }

        // table transistors
        for (t, slots) in circuit.transistors.iter().zip(&all.transistors) {
            let (vg, vd, vs, vb) = (Self::voltage(x, t.gate), Self::voltage(x, t.drain), Self::voltage(x, t.source), Self::voltage(x, t.bulk));
            let (found, outside) = t.table.terminal_extended(&t.name, t.nfin, vg, vd, vs)?;
            // with the bulk on the source the table's own bias is the device's
            let ((gidl_drain, drain_g, drain_d, drain_out), (gidl_source, source_g, source_s, source_out)) = if t.bulk == t.source {
                ((found.value[GIDL], found.d_vgs[GIDL], found.d_vds[GIDL], false), (0.0, 0.0, 0.0, false))
            } else {
                (t.table.bulk_leakage(&t.name, t.nfin, vg, vd, vb)?, t.table.bulk_leakage(&t.name, t.nfin, vg, vs, vb)?)
            };
            if (outside || drain_out || source_out) && self.outside.is_none() {
                self.outside = Some(format!("device {} ({}): bias vg {vg:.4} V, vd {vd:.4} V, vs {vs:.4} V, vb {vb:.4} V lies outside its table", t.name, t.table.label()));
            }
            let [_, ig, qg, qd, qs, qb, _] = found.value;

            // The swept drain current holds GIDL with the bulk on the source;
            // it is taken out and booked again between drain or source and
            // the bulk at the device's own bulk bias.
            let partials = |q: usize| [found.d_vgs[q], found.d_vds[q], -(found.d_vgs[q] + found.d_vds[q]), 0.0];
            let core = found.value[0] - found.value[GIDL];
            let (dcore, dig) = (sub(partials(0), partials(GIDL)), partials(1));
            let ddrain = [drain_g, drain_d, 0.0, -(drain_g + drain_d)];
            let dsource = [source_g, 0.0, source_s, -(source_g + source_s)];
            self.current(t.drain, core + gidl_drain);
            self.current(t.gate, ig);
            self.current(t.source, -(core + ig) + gidl_source);
            self.current(t.bulk, -(gidl_drain + gidl_source));
            let rows = [add(dcore, ddrain), dig, add(neg(add(dcore, dig)), dsource), neg(add(ddrain, dsource))];
            for (row, derivative) in rows.iter().enumerate() {
                for k in 0..4 {
                    if let Some(slot) = slots[row][k] {
                        self.system.add(slot, derivative[k]);
                    }
                }
            }
            for (row, node, q, index) in [(1, t.gate, qg, 2), (0, t.drain, qd, 3), (2, t.source, qs, 4), (3, t.bulk, qb, 5)] {
                if let Some(n) = var(node) {
                    self.charge[n] += q;
                }
                if alpha > 0.0 {
                    let d = partials(index);
                    for k in 0..4 {
                        if let Some(slot) = slots[row][k] {
                            self.system.add(slot, alpha * d[k]);
                        }
                    }
                }
            }
        }

        // dynamic currents
        if let Mode::Transient { alpha, beta, charge_old, current_old } = mode {
            for n in 0..self.nodes {
                let dynamic = alpha * (self.charge[n] - charge_old[n]) - beta * current_old[n];
                self.residual[n] += dynamic;
                self.scale[n] = self.scale[n].max(dynamic.abs());
            }
        }

        // voltage sources
        for (j, (s, slots)) in circuit.sources.iter().zip(&all.sources).enumerate() {
            let branch = self.nodes + j;
            let current = x[branch];
            self.current(s.plus, current);
            self.current(s.minus, -current);
            let target = s.wave.value(time);
            self.residual[branch] = Self::voltage(x, s.plus) - Self::voltage(x, s.minus) - target;
            self.scale[branch] = target.abs().max(Self::voltage(x, s.plus).abs());
            for (slot, value) in slots.iter().zip([1.0, -1.0, 1.0, -1.0]) {
                if let Some(slot) = slot {
                    self.system.add(*slot, value);
                }
            }
        }
        Ok(())
    }

    fn current(&mut self, node: usize, value: f64) {
        if let Some(n) = var(node) {
            self.residual[n] += value;
            self.scale[n] = self.scale[n].max(value.abs());
        }
    }

    fn stamp2(&mut self, slots: &[[Option<usize>; 2]; 2], value: f64) {
        for (row, sign) in [(0, 1.0), (1, -1.0)] {
            if let Some(slot) = slots[row][0] {
                self.system.add(slot, sign * value);
            }
            if let Some(slot) = slots[row][1] {
                self.system.add(slot, -sign * value);
            }
        }
    }

    // Worst residual over its tolerance: KCL against reltol of the largest
    // current at the node plus abstol, a source equation against vntol. The
    // kit's 1e-5 ohm pieces turn one rounding step of a node voltage into
    // 1e-11 A, above abstol, so the KCL tolerance also holds the rounding
    // floor of the resistor currents at the node.
    fn residual_ratio(&self) -> (usize, f64) {
        let mut worst = (0, 0.0);
        for (k, value) in self.residual.iter().enumerate() {
            let tolerance = if k < self.nodes {
                self.options.reltol * self.scale[k] + self.options.abstol + 8.0 * f64::EPSILON * self.rounding[k]
            } else {
                self.options.reltol * self.scale[k] + self.options.vntol
            };
            let ratio = value.abs() / tolerance;
            if !(ratio <= worst.1) {
                worst = (k, ratio);
            }
        }
        worst
    }

    // solves that took faer's pivoting LU instead of the static order
    pub fn fallbacks(&self) -> usize {
        self.system.fallbacks()
    }

    pub fn unknown_name(&self, k: usize) -> String {
        if k < self.nodes {
            format!("node {}", self.circuit.nodes[k + 1])
        } else {
            format!("branch of {}", self.circuit.sources[k - self.nodes].name)
        }
    }

    // Newton from x. It stops at an x whose residual meets its tolerance and
    // whose next update would be within reltol and vntol (abstol for branch
    // currents); x is then kept as it is, so the charges of the last assembly
    // are those of x.
    // In a time step the factors of the first iteration are kept (a chord
    // step) while each update is less than half the one before, because the
    // Jacobian moves little within one step and the LU is most of an
    // iteration's cost. An operating point refactors every iteration.
    fn newton(&mut self, x: &mut [f64], time: f64, mode: Mode) -> Result<usize, Error> {
        let mut update = vec![0.0; x.len()];
        let mut last_size = f64::INFINITY;
        let mut chord = false;
        for iteration in 1..=self.options.max_iterations {
            self.assemble(x, time, mode)?;
            self.iterations += 1;
            let (worst, ratio) = self.residual_ratio();
            for (u, r) in update.iter_mut().zip(&self.residual) {
                *u = -r;
            }
            let reused = chord && self.system.solve_again(&mut update)?;
            if !reused {
                for (u, r) in update.iter_mut().zip(&self.residual) {
                    *u = -r;
                }
                self.system.solve(&mut update)?;
                self.factorisations += 1;
            }
            let size = update[..self.nodes].iter().fold(0.0f64, |m, v| m.max(v.abs()));
            chord = matches!(mode, Mode::Transient { .. }) && size < 0.5 * last_size;
            last_size = size;
            let small = x.iter().zip(&update).enumerate().all(|(k, (value, change))| {
                let floor = if k < self.nodes { self.options.vntol } else { self.options.abstol };
                change.abs() <= self.options.reltol * value.abs().max((value + change).abs()) + floor
            });
            if small && ratio <= 1.0 {
                if let Some(place) = self.outside.take() {
                    bail!("solution at {:.6} ps: {place}", time * 1e12);
                }
                return Ok(iteration);
            }
            if iteration == self.options.max_iterations {
                return Err(anyhow!(NoConvergenceError(NoConvergence { node: self.unknown_name(worst), residual: self.residual[worst], iterations: iteration })));
            }

            // a node moves by at most 0.5 V an iteration, to keep the
            // device biases inside their tables while Newton settles
            let largest = update[..self.nodes].iter().fold(0.0f64, |m, v| m.max(v.abs()));
            let damping = if largest > 0.5 { 0.5 / largest } else { 1.0 };
            for (value, change) in x.iter_mut().zip(&update) {
                *value += damping * change;
            }
        }
        unreachable!("the loop returns by its last iteration")
    }

    // Operating point with capacitors open at `time`, from `start`
    pub fn dc(&mut self, time: f64, start: &[f64]) -> Result<Vec<f64>> {
        let mut x = start.to_vec();
        if x.len() != self.circuit.unknowns() {
            bail!("start vector has {} values for {} unknowns", x.len(), self.circuit.unknowns());
        }
        match self.newton(&mut x, time, Mode::Dc) {
            Ok(_) => Ok(x),
            Err(error) => Err(located(error, time, "DC")),
        }
    }
}

#[derive(Debug)]
pub struct NoConvergenceError(pub NoConvergence);

impl std::fmt::Display for NoConvergenceError {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "Newton did not converge in {} iterations; worst {} with residual {:.4e}", self.0.iterations, self.0.node, self.0.residual)
    }
}

impl std::error::Error for NoConvergenceError {}

fn located(error: Error, time: f64, what: &str) -> Error {
    anyhow!("{what} at {:.6} ps: {error:#}", time * 1e12)
}

// ----------------------------------------------------------------------------
// Transient
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, Default)]
pub struct Trace {
    pub times: Vec<f64>,
    pub states: Vec<DVector<f64>>,
    pub accepted: usize,
    pub rejected: usize,
    pub halvings: usize,
    pub iterations: usize,
    pub fallbacks: usize,
}

impl Trace {
    pub fn voltage(&self, circuit: &Circuit, node: &str) -> Result<Vec<f64>> {
        let at = circuit.find(node)?;
        Ok(match var(at) {
            Some(k) => self.states.iter().map(|s| s[k]).collect(),
            None => vec![0.0; self.times.len()],
        })
    }

    // current into the source's plus end from the circuit, as ngspice's i(V)
    pub fn current(&self, circuit: &Circuit, source: &str) -> Result<Vec<f64>> {
        let k = circuit.nodes.len() - 1 + circuit.source_index(source)?;
        Ok(self.states.iter().map(|s| s[k]).collect())
    }
}

// A stretch whose step is capped. A window with crossings ends once every
// one of them has happened, because the measure that reads them needs no
// later point and the points before are those of a window to its end.
#[derive(Clone, Debug, PartialEq)]
pub struct Window {
    pub from: f64,
    pub to: f64,
    pub until: Vec<Crossing>,
}

impl Window {
    // Whether the step at `time` is capped, the window having ended at `end`
    // if its crossings have all happened
    pub fn caps(&self, time: f64, end: Option<f64>) -> bool {
        time >= self.from * (1.0 - 1e-12) && time < end.unwrap_or(self.to) * (1.0 - 1e-12)
    }
}

// The count-th crossing of a level by a node voltage after a time
#[derive(Clone, Debug, PartialEq)]
pub struct Crossing {
    pub node: String,
    pub level: f64,
    pub edge: Edge,
    pub count: usize,
    pub after: f64,
}

// State of a run on a breakpoint that it landed on. A later run whose
// circuit, sources, breakpoints and capped windows agree up to that time
// goes on from here and gives the same trace, bit for bit, as from zero.
#[derive(Clone, Debug)]
pub struct Checkpoint {
    pub time: f64,
    points: usize,
    charge: Vec<f64>,
    dynamic: Vec<f64>,
    history: Vec<(f64, Vec<f64>)>,
    previous: Option<(f64, Vec<f64>)>,
    currents: Vec<(f64, Vec<f64>)>,
    step: f64,
    accepted: usize,
    rejected: usize,
    halvings: usize,
    iterations: usize,
    fallbacks: usize,
    // time at which each window ended on its crossings
    ended: Vec<Option<f64>>,
}

impl Checkpoint {
    pub fn accepted(&self) -> usize {
        self.accepted
    }

    pub fn iterations(&self) -> usize {
        self.iterations
    }
}

// Divided difference of highest order over (times, values), values per node
fn divided_difference(times: &[f64], values: &[&[f64]], node: usize) -> f64 {
    let mut table: Vec<f64> = values.iter().map(|v| v[node]).collect();
    for order in 1..times.len() {
        for k in 0..times.len() - order {
            table[k] = (table[k + 1] - table[k]) / (times[k + order] - times[k]);
        }
    }
    table[0]
}

impl<'a> Engine<'a> {
    // Every time is read: the 1 ps cap holds throughout
    pub fn transient(&mut self, stop: f64) -> Result<Trace> {
        self.transient_windows(stop, &[(0.0, stop)])
    }

    // Figures are read only within `windows` (start, end in s)
    pub fn transient_windows(&mut self, stop: f64, windows: &[(f64, f64)]) -> Result<Trace> {
        let windows: Vec<Window> = windows.iter().map(|&(from, to)| Window { from, to, until: Vec::new() }).collect();
        Ok(self.transient_from(stop, &windows, None)?.0)
    }

    // Breakpoints of a run: source corners, window edges and the stop
    pub fn breakpoints(&self, stop: f64, windows: &[Window]) -> Result<Vec<f64>> {
        let mut breakpoints = self.circuit.breakpoints(stop);
        for &Window { from, to, .. } in windows {
            if !(from >= 0.0 && from < to) {
                bail!("window {from} to {to} s is empty or before zero");
            }
            breakpoints.extend([from, to].into_iter().filter(|&t| t > 0.0 && t < stop));
        }
        breakpoints.sort_by(f64::total_cmp);
        breakpoints.dedup_by(|a, b| (*a - *b).abs() < 1e-18);
        Ok(breakpoints)
    }

    // As transient_windows, going on from `start` (the trace of an earlier run,
    // its checkpoints and the one to go on from) when given, and with the
    // checkpoint of every breakpoint that the run landed on
    pub fn transient_from(&mut self, stop: f64, windows: &[Window], start: Option<(&Trace, &[Checkpoint], &Checkpoint)>) -> Result<(Trace, Vec<Checkpoint>)> {
        let options = self.options;
        let unknowns = self.circuit.unknowns();
        let breakpoints = self.breakpoints(stop, windows)?;
        let watched: Vec<Vec<(Option<usize>, &Crossing)>> = windows
            .iter()
            .map(|window| window.until.iter().map(|crossing| Ok((var(self.circuit.find(&crossing.node)?), crossing))).collect::<Result<Vec<_>>>())
            .collect::<Result<_>>()?;
        let mut ended: Vec<Option<f64>> = vec![None; windows.len()];
        let capped = |time: f64, ended: &[Option<f64>]| windows.iter().zip(ended).any(|(window, end)| window.caps(time, *end));
        let mut checkpoints = Vec::new();

        // last accepted charges, for the truncation estimate. They run on
        // through breakpoints: the kink of a source corner then reads as a
        // large divided difference and keeps the steps after it short.
        let (mut x, mut charge, mut dynamic, mut trace, mut history, mut time, mut step, mut previous, mut currents, iterations_before, fallbacks_before);
        match start {
            None => {
                x = self.dc(0.0, &vec![0.0; unknowns])?;
                self.assemble(&x, 0.0, Mode::Dc)?;
                charge = self.charge.clone();
                dynamic = vec![0.0; self.nodes];
                trace = Trace::default();
                trace.times.push(0.0);
                trace.states.push(DVector::from_vec(x.clone()));
                history = vec![(0.0, charge.clone())];
                time = 0.0;
                step = options.max_step.min(0.1 * breakpoints[0]);
                previous = None;
                currents = Vec::new();
                iterations_before = 0;
                fallbacks_before = 0;
            }
            Some((earlier, earlier_checkpoints, at)) => {
                if at.points == 0 || at.points > earlier.times.len() || earlier.times[at.points - 1] != at.time || at.charge.len() != self.nodes || earlier.states[0].len() != unknowns {
                    bail!("checkpoint at {:.6} ps does not belong to the trace or the circuit it is used with", at.time * 1e12);
                }
                trace = Trace {
                    times: earlier.times[..at.points].to_vec(),
                    states: earlier.states[..at.points].to_vec(),
                    accepted: at.accepted,
                    rejected: at.rejected,
                    halvings: at.halvings,
                    iterations: 0,
                    fallbacks: 0,
                };
                x = trace.states[at.points - 1].as_slice().to_vec();
                charge = at.charge.clone();
                dynamic = at.dynamic.clone();
                history = at.history.clone();
                time = at.time;
                step = at.step;
                previous = at.previous.clone();
                currents = at.currents.clone();
                iterations_before = at.iterations;
                fallbacks_before = at.fallbacks;
                if at.ended.len() != windows.len() {
                    bail!("checkpoint at {:.6} ps holds {} windows for {}", at.time * 1e12, at.ended.len(), windows.len());
                }
                ended.clone_from(&at.ended);
                checkpoints.extend(earlier_checkpoints.iter().take_while(|earlier| earlier.time <= at.time).cloned());
            }
        }
        let start_iterations = self.iterations;
        let mut next_break = 0;
        let mut after_break = true;
        let (mut halvings_here, mut rejections_here) = (0, 0);

        while time < stop * (1.0 - 1e-12) {
            if trace.accepted + trace.rejected >= options.max_steps {
                bail!("transient stopped at {:.6} ps after {} steps", time * 1e12, options.max_steps);
            }
            while breakpoints[next_break] <= time * (1.0 + 1e-12) + 1e-21 {
                next_break += 1;
            }
            let gap = breakpoints[next_break] - time;
            if after_break {
                step = step.min(0.1 * gap);
            }
            step = step.min(if capped(time, &ended) { options.max_step } else { options.max_step_outside });
            let mut landing = false;
            if step >= gap * (1.0 - 1e-9) {
                step = gap;
                landing = true;
            } else if step > 0.5 * gap {
                // two even steps instead of a long one and a sliver
                step = 0.5 * gap;
            }

            let order = if after_break { 1 } else { 2 };
            let (alpha, beta) = if order == 1 { (1.0 / step, 0.0) } else { (2.0 / step, 1.0) };
            // Newton starts from the line through the last two solutions,
            // except across a source corner, where the slope changes
            let mut guess = x.clone();
            if let (false, Some((previous_time, previous))) = (after_break, &previous) {
                let share = step / (time - previous_time);
                for (g, (now, before)) in guess.iter_mut().zip(x.iter().zip(previous.iter())) {
                    *g += share * (now - before);
                }
            }
            let mode = Mode::Transient { alpha, beta, charge_old: &charge, current_old: &dynamic };
            match self.newton(&mut guess, time + step, mode) {
                Err(error) => {
                    trace.halvings += 1;
                    halvings_here += 1;
                    if halvings_here > options.max_halvings {
                        return Err(located(error, time + step, &format!("transient, step halved {} times,", options.max_halvings)));
                    }
                    step *= 0.5;
                    continue;
                }
                Ok(_) => {}
            }
            let new_charge = self.charge.clone();

            // truncation error of the charges
            let mut ratio = 0.0f64;
            if history.len() > order {
                let mut times: Vec<f64> = vec![time + step];
                let mut values: Vec<&[f64]> = vec![&new_charge];
                for (t, q) in history.iter().rev().take(order + 1) {
                    times.push(*t);
                    values.push(q);
                }
                let factor = if order == 1 { step * step } else { step * step * step / 2.0 };
                for n in 0..self.nodes {
                    let error = factor * divided_difference(&times, &values, n).abs();
                    let tolerance = options.charge_reltol * new_charge[n].abs().max(charge[n].abs()) + options.chgtol;
                    ratio = ratio.max(error / tolerance);
                }
            }
            let exponent = 1.0 / (order as f64 + 1.0);
            if ratio > 1.0 {
                trace.rejected += 1;
                rejections_here += 1;
                if rejections_here > options.max_rejections {
                    bail!("transient at {:.6} ps: step rejected {rejections_here} times by the truncation test", time * 1e12);
                }
                step *= (0.9 * ratio.powf(-exponent)).clamp(0.1, 0.9);
                continue;
            }

            // accept
            for n in 0..self.nodes {
                dynamic[n] = alpha * (new_charge[n] - charge[n]) - beta * dynamic[n];
            }
            charge = new_charge;
            previous = Some((time, std::mem::replace(&mut x, guess)));
            time = if landing { breakpoints[next_break] } else { time + step };
            trace.accepted += 1;
            rejections_here = 0;
            halvings_here = 0;
            trace.times.push(time);
            trace.states.push(DVector::from_vec(x.clone()));
            let grow = if ratio > 0.0 { (0.9 * ratio.powf(-exponent)).min(2.0) } else { 2.0 };
            after_break = landing;
            history.push((time, charge.clone()));
            if history.len() > 3 {
                history.remove(0);
            }
            step *= grow.max(0.5);

            // source currents: the chord error of a step is h^2 |i''| / 8
            let branches = &x[self.nodes..];
            currents.push((time, branches.to_vec()));
            if currents.len() > 3 {
                currents.remove(0);
            }
            if capped(time, &ended) && currents.len() == 3 {
                let (t0, t1, t2) = (currents[0].0, currents[1].0, currents[2].0);
                for j in 0..branches.len() {
                    let (i0, i1, i2) = (currents[0].1[j], currents[1].1[j], currents[2].1[j]);
                    let second = 2.0 * ((i2 - i1) / (t2 - t1) - (i1 - i0) / (t1 - t0)) / (t2 - t0);
                    let tolerance = options.current_reltol * i2.abs() + options.current_abstol;
                    if second.abs() > 0.0 {
                        step = step.min((8.0 * tolerance / second.abs()).sqrt().max(options.max_step / 64.0));
                    }
                }
            }

            // windows whose crossings have all happened end here
            for (window, (end, crossings)) in windows.iter().zip(ended.iter_mut().zip(&watched)) {
                if end.is_none() && !crossings.is_empty() && time >= window.from && crossings.iter().all(|&(unknown, crossing)| {
                    let values: Vec<f64> = trace.states.iter().map(|state| unknown.map_or(0.0, |k| state[k])).collect();
                    nth_crossing(&trace.times, &values, crossing.level, crossing.edge, crossing.count, crossing.after).is_ok()
                }) {
                    *end = Some(time);
                }
            }

            if landing {
                checkpoints.push(Checkpoint {
                    time,
                    points: trace.times.len(),
                    charge: charge.clone(),
                    dynamic: dynamic.clone(),
                    history: history.clone(),
                    previous: previous.clone(),
                    currents: currents.clone(),
                    step,
                    accepted: trace.accepted,
                    rejected: trace.rejected,
                    halvings: trace.halvings,
                    iterations: iterations_before + self.iterations - start_iterations,
                    fallbacks: fallbacks_before + self.fallbacks(),
                    ended: ended.clone(),
                });
            }
        }
        trace.iterations = iterations_before + self.iterations - start_iterations;
        trace.fallbacks = fallbacks_before + self.fallbacks();
        Ok((trace, checkpoints))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::devices::DeviceTable;
    use crate::solver::circuit::Transistor;
    use crate::solver::measure::integral;
    use crate::solver::waveform::Waveform;
    use std::path::Path;
    use std::sync::Arc;

    // 1 V ramp over 10 ps from 10 ps into 1 kohm and 1 fF (tau 1 ps)
    fn rc() -> Circuit {
        let mut circuit = Circuit::new();
        circuit.add_source("VIN", "in", "0", Waveform::pwl(vec![(0.0, 0.0), (10e-12, 0.0), (20e-12, 1.0)]).unwrap()).unwrap();
        circuit.add_resistor("R1", "in", "out", 1e3).unwrap();
        circuit.add_capacitor("C1", "out", "0", 1e-15).unwrap();
        circuit
    }

    // exact response of the RC to the ramp
    fn ramp_response(t: f64) -> f64 {
        let (tau, start, length) = (1e-12, 10e-12, 10e-12);
        let ramp = |s: f64| if s <= 0.0 { 0.0 } else { (s - tau * (1.0 - (-s / tau).exp())) / length };
        ramp(t - start) - ramp(t - start - length)
    }

    #[test]
    fn rc_follows_its_exact_response_and_books_c_v() {
        let circuit = rc();
        let trace = Engine::new(&circuit, SOLVER).unwrap().transient(40e-12).unwrap();
        let out = trace.voltage(&circuit, "out").unwrap();
        for (t, v) in trace.times.iter().zip(&out) {
            assert!((v - ramp_response(*t)).abs() < 2e-3, "at {t}: {v} against {}", ramp_response(*t));
        }
        // the source delivers C V = 1 fC, drawn as negative i(VIN)
        let current = trace.current(&circuit, "VIN").unwrap();
        let charge = -integral(&trace.times, &current, 0.0, 40e-12).unwrap();
        assert!((charge - 1e-15).abs() < 1e-18, "{charge}");
        assert!(trace.times.windows(2).all(|w| w[1] - w[0] <= SOLVER.max_step * (1.0 + 1e-9)));
        assert!(trace.times.iter().any(|t| (t - 10e-12).abs() < 1e-21) && trace.times.iter().any(|t| (t - 20e-12).abs() < 1e-21));
    }

    // NMOS of the committed table window below a 100 Mohm pull-up to 10 mV
    fn sample_circuit() -> Circuit {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/device_sample_nmos_rvt.tbl");
        let table = Arc::new(DeviceTable::read(&path).unwrap());
        let mut circuit = Circuit::new();
        circuit.add_source("VG", "g", "0", Waveform::Dc(0.15)).unwrap();
        circuit.add_source("VD", "a", "0", Waveform::Dc(0.01)).unwrap();
        circuit.add_resistor("R1", "a", "d", 1e8).unwrap();
        let (drain, gate) = (circuit.find("d").unwrap(), circuit.find("g").unwrap());
        circuit.transistors.push(Transistor { name: "M1".into(), drain, gate, source: 0, bulk: 0, nfin: 1, table });
        circuit
    }

    #[test]
    fn newton_limit_just_past_fails_and_just_inside_passes() {
        let circuit = sample_circuit();
        let mut engine = Engine::new(&circuit, SOLVER).unwrap();
        // inside the table window: gate, supply, drain, then the two branches
        let start = vec![0.15, 0.01, 0.005, 0.0, 0.0];
        let before = engine.iterations;
        let solution = engine.dc(0.0, &start).unwrap();
        let needed = engine.iterations - before;
        assert!(needed >= 3, "{needed}");
        // the drain settles where the resistor carries the device current
        let d = circuit.find("d").unwrap() - 1;
        assert!(solution[d] > 0.0 && solution[d] < 0.01);

        let inside = Options { max_iterations: needed, ..SOLVER };
        assert!(Engine::new(&circuit, inside).unwrap().dc(0.0, &start).is_ok());
        let past = Options { max_iterations: needed - 1, ..SOLVER };
        let error = Engine::new(&circuit, past).unwrap().dc(0.0, &start).unwrap_err().to_string();
        assert!(error.contains("DC at 0.000000 ps") && error.contains("node") && error.contains("residual"), "{error}");
    }

    #[test]
    fn transient_that_cannot_converge_names_time_and_node() {
        // the DC start of the RC needs one iteration and every step two
        let circuit = rc();
        let options = Options { max_iterations: 1, ..SOLVER };
        let mut engine = Engine::new(&circuit, options).unwrap();
        let error = engine.transient(40e-12).unwrap_err().to_string();
        assert!(error.contains("halved 10 times") && error.contains(" ps") && error.contains("residual"), "{error}");
    }

    #[test]
    fn bias_outside_the_table_stops_the_run() {
        let mut circuit = sample_circuit();
        circuit.sources[1].wave = Waveform::Dc(0.5);
        let start = vec![0.15, 0.01, 0.005, 0.0, 0.0];
        let error = Engine::new(&circuit, SOLVER).unwrap().dc(0.0, &start).unwrap_err().to_string();
        assert!(error.contains("M1") && error.contains("outside its table"), "{error}");
    }

    #[test]
    fn window_ends_once_its_crossings_have_happened() {
        let circuit = rc();
        let plain = [Window { from: 0.0, to: 40e-12, until: Vec::new() }];
        let rising = |level: f64| Crossing { node: "out".into(), level, edge: Edge::Rise, count: 1, after: 5e-12 };
        let run = |windows: &[Window]| Engine::new(&circuit, SOLVER).unwrap().transient_from(40e-12, windows, None).unwrap().0;
        let capped = run(&plain);
        let ended = run(&[Window { until: vec![rising(0.5)], ..plain[0].clone() }]);

        // the same points up to the crossing, fewer after it
        let crossing = nth_crossing(&capped.times, &capped.voltage(&circuit, "out").unwrap(), 0.5, Edge::Rise, 1, 5e-12).unwrap();
        let shared = capped.times.iter().take_while(|&&t| t <= crossing).count() + 1;
        assert!(crossing > 15e-12 && crossing < 20e-12, "{crossing}");
        assert_eq!(capped.times[..shared], ended.times[..shared]);
        assert_eq!(capped.states[..shared], ended.states[..shared]);
        assert!(ended.times.len() + 10 < capped.times.len(), "{} against {}", ended.times.len(), capped.times.len());

        // a crossing that never comes, or one of two, keeps the cap
        let never = run(&[Window { until: vec![rising(2.0)], ..plain[0].clone() }]);
        let one_of_two = run(&[Window { until: vec![rising(0.5), rising(2.0)], ..plain[0].clone() }]);
        assert_eq!(never.times, capped.times);
        assert_eq!(one_of_two.times, capped.times);

        // a node the circuit does not hold is an error
        let lost = Engine::new(&circuit, SOLVER).unwrap().transient_from(40e-12, &[Window { until: vec![Crossing { node: "nowhere".into(), ..rising(0.5) }], ..plain[0].clone() }], None);
        assert!(lost.unwrap_err().to_string().contains("nowhere"));
    }

    #[test]
    fn divided_difference_of_a_cubic() {
        let times = [3.0, 2.0, 1.0, 0.0];
        let cubic: Vec<Vec<f64>> = times.iter().map(|t: &f64| vec![2.0 * t * t * t - t + 1.0]).collect();
        let values: Vec<&[f64]> = cubic.iter().map(|v| v.as_slice()).collect();
        assert!((divided_difference(&times, &values, 0) - 2.0).abs() < 1e-12);
    }
}
