// ============================================================================
// solver_proof.rs : solver against ngspice on INVx1 and a chain
// ============================================================================

use crate::bench::{pwl_slews, Context, LedgerBench, Window, EVENT_PS, REFERENCE, STOP_OFFSET_PS, WINDOW_LEAD_PS};
use crate::devices::{geometries, TableSet};
use crate::engine::{Measures, Runner};
use crate::netlist::{FlatCell, Library};
use crate::session::Session;
use crate::solver::circuit::Circuit;
use crate::solver::deck::Sources;
use crate::solver::engine::{Engine, SOLVER};
use crate::solver::measure::{crossing, integral, peak, slew};
use crate::solver::run::run_deck;
use crate::solver::waveform::Waveform;
use crate::states::Transition;
use crate::templates::{fill, template};
use anyhow::{anyhow, bail, Context as _, Result};
use std::fmt::Write as _;
use std::path::Path;
use std::time::Instant;

pub const STAGES: usize = 5;

// ----------------------------------------------------------------------------
// Fixed points
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Points {
    pub transfer: Vec<f64>,
    pub edges: Vec<(f64, f64)>,
    pub chain: (f64, f64),
    pub hand: (f64, f64, f64),
}

pub fn read_points(path: &Path) -> Result<Points> {
    let text = std::fs::read_to_string(path).with_context(|| format!("solver proof points {} missing", path.display()))?;
    parse_points(&path.display().to_string(), &text)
}

pub fn parse_points(name: &str, text: &str) -> Result<Points> {
    let mut transfer = None;
    let mut edges = Vec::new();
    let mut chain = None;
    let mut hand = None;
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let mut fields = line.split_whitespace();
        let key = fields.next().unwrap_or("");
        let values: Vec<f64> = fields
            .map(|f| f.parse::<f64>().ok().filter(|v| v.is_finite() && *v >= 0.0))
            .collect::<Option<_>>()
            .ok_or_else(|| anyhow!("{name} line {}: cannot read `{line}`", number + 1))?;
        let wrong = || anyhow!("{name} line {}: `{key}` has the wrong count of values", number + 1);
        match key {
            "transfer" if transfer.is_none() && !values.is_empty() => transfer = Some(values),
            "edge" if values.len() == 2 => edges.push((values[0], values[1])),
            "chain" if values.len() == 2 && chain.is_none() => chain = Some((values[0], values[1])),
            "hand" if values.len() == 3 && hand.is_none() => hand = Some((values[0], values[1], values[2])),
            "transfer" | "edge" | "chain" | "hand" => return Err(wrong()),
            _ => bail!("{name} line {}: unknown key `{key}`", number + 1),
        }
    }
    let transfer = transfer.ok_or_else(|| anyhow!("{name}: no transfer line"))?;
    if edges.is_empty() {
        bail!("{name}: no edge lines");
    }
    Ok(Points { transfer, edges, chain: chain.ok_or_else(|| anyhow!("{name}: no chain line"))?, hand: hand.ok_or_else(|| anyhow!("{name}: no hand line"))? })
}

// ----------------------------------------------------------------------------
// Comparisons
// ----------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Figure {
    pub case: String,
    pub name: String,
    pub unit: &'static str,
    pub solver: f64,
    pub ngspice: f64,
    pub relative: f64,
    pub floor: f64,
}

impl Figure {
    pub fn error(&self) -> f64 {
        (self.solver - self.ngspice).abs()
    }

    pub fn allowed(&self) -> f64 {
        (self.relative * self.ngspice.abs()).max(self.floor)
    }

    pub fn ratio(&self) -> f64 {
        self.error() / self.allowed()
    }

    pub fn misses(&self) -> bool {
        !(self.ratio() <= 1.0)
    }
}

// Limits of architecture section 7 by kind of figure
pub fn limit(kind: &str) -> Result<(f64, f64)> {
    Ok(match kind {
        "transfer" => (0.05, 2e-3),
        "delay" | "slew" => (0.05, 2e-12),
        "charge" => (0.05, 0.15e-15),
        "peak" => (0.05, 2e-6),
        other => bail!("no limit for figure kind {other}"),
    })
}

pub fn figure(case: &str, name: &str, kind: &str, solver: f64, ngspice: f64) -> Result<Figure> {
    let (relative, floor) = limit(kind)?;
    let unit = match kind {
        "transfer" => "V",
        "delay" | "slew" => "s",
        "charge" => "C",
        _ => "A",
    };
    Ok(Figure { case: case.to_string(), name: name.to_string(), unit, solver, ngspice, relative, floor })
}

pub fn worst(figures: &[Figure]) -> Option<&Figure> {
    let mut best: Option<&Figure> = None;
    for f in figures {
        if best.is_none_or(|b| f.ratio() > b.ratio()) {
            best = Some(f);
        }
    }
    best
}

// ----------------------------------------------------------------------------
// Benches
// ----------------------------------------------------------------------------

pub struct Kit<'a> {
    pub context: &'a Context,
    pub runner: &'a Runner,
    pub tables: &'a TableSet,
    pub inverter: FlatCell,
    // the flavour's INVx1, as the decks name it
    pub inverter_name: String,
}

impl<'a> Kit<'a> {
    pub fn new(context: &'a Context, runner: &'a Runner, tables: &'a TableSet, library: &Library) -> Result<Kit<'a>> {
        let inverter_name = context.flavour.cell("INVx1");
        Ok(Kit { context, runner, tables, inverter: library.flatten(&inverter_name)?, inverter_name })
    }

    fn vdd(&self) -> f64 {
        self.context.corner.vdd
    }

    // `stages` inverters from `input` through n1.. to out, each on VDD
    fn chain_circuit(&self, input: Waveform, stages: usize, load: f64) -> Result<Circuit> {
        let mut circuit = Circuit::new();
        circuit.add_source("VDD", "vdd", "0", Waveform::Dc(self.vdd()))?;
        circuit.add_source("VIN", "in", "0", input)?;
        for k in 1..=stages {
            let (a, y) = (stage_net(k - 1, stages), stage_net(k, stages));
            circuit.add_cell(&format!("x{k}"), &self.inverter, &[("VSS", "0"), ("VDD", "vdd"), ("A", &a), ("Y", &y)], self.tables)?;
        }
        circuit.add_capacitor("CLOAD", "out", "0", load)?;
        Ok(circuit)
    }

    fn deck(&self, title: &str, inputs: &str, stages: &str, loads: &str, analysis: &str, measures: &str) -> Result<String> {
        let mut values = self.context.common(title);
        values.extend([
            ("reltol", format!("{:e}", REFERENCE.reltol)),
            ("abstol", format!("{:e}", REFERENCE.abstol)),
            ("inputs", inputs.to_string()),
            ("stages", stages.to_string()),
            ("loads", loads.to_string()),
            ("analysis", analysis.to_string()),
            ("measures", measures.to_string()),
        ]);
        fill("inverter.sp", &template("inverter.sp")?, &values)
    }

    // Output of INVx1 at each input bias: one op with a copy per bias in
    // ngspice, a DC solve per bias from the last solution in the solver
    pub fn transfer(&self, biases: &[f64]) -> Result<Vec<Figure>> {
        let mut inputs = String::new();
        let mut stages = String::new();
        let mut prints = Vec::new();
        for (k, v) in biases.iter().enumerate() {
            writeln!(inputs, "VIN{k} in{k} 0 {v}")?;
            writeln!(stages, "X{k} 0 vdd in{k} out{k} {}", self.inverter_name)?;
            prints.push(format!("v(out{k})"));
        }
        let analysis = format!(".control\nset numdgt=10\nop\nprint {}\n.endc", prints.join(" "));
        let deck = self.deck("INVx1 transfer curve", &inputs, &stages, "", &analysis, "")?;
        let (_, output) = self.runner.run_text("solver_transfer", &deck)?;
        crate::ngspice::check_errors("solver_transfer", &output)?;
        let direct = crate::ngspice::parse_prints("solver_transfer", &output, &prints)?;

        let mut circuit = self.chain_circuit(Waveform::Dc(0.0), 1, 0.0)?;
        let input = circuit.source_index("VIN")?;
        let out = circuit.find("out")?;
        let mut figures = Vec::new();
        let mut x = vec![0.0; circuit.unknowns()];
        for (k, v) in biases.iter().enumerate() {
            circuit.sources[input].wave = Waveform::Dc(*v);
            let started = Instant::now();
            let mut engine = Engine::new(&circuit, SOLVER)?;
            x = engine.dc(0.0, &x).with_context(|| format!("transfer at {v} V"))?;
            crate::engine::add_solver_work("solver_proof", started.elapsed().as_secs_f64(), 0, engine.iterations);
            figures.push(figure(&format!("Vin {v} V"), "Vout", "transfer", x[out - 1], direct[k])?);
        }
        Ok(figures)
    }

    // Input rise at 50% time `rise`, fall at `fall`, with the same slew
    fn stimulus(&self, slew_ps: f64, load_ff: f64) -> (f64, f64, f64, String) {
        let full = slew_ps / 0.8;
        let settle = 600.0 + 15.0 * load_ff;
        let rise = 20.0 + full;
        let fall = rise + full + settle;
        let stop = fall + full + settle + STOP_OFFSET_PS;
        (rise, fall, stop, pwl_slews(&[(rise, true, slew_ps), (fall, false, slew_ps)], self.vdd()))
    }

    pub fn edge(&self, slew_ps: f64, load_ff: f64) -> Result<(Vec<Figure>, f64, f64)> {
        let vdd = self.vdd();
        let (rise, fall, stop, input) = self.stimulus(slew_ps, load_ff);
        let full = slew_ps / 0.8;
        let (fall_from, fall_to) = (rise - full / 2.0 - 10.0, fall - full / 2.0 - 10.0);
        let (rise_from, rise_to) = (fall_to, stop - STOP_OFFSET_PS);
        let h = vdd / 2.0;
        let measures = [
            format!(".meas tran tphl trig v(in) val={h} rise=1 targ v(out) val={h} fall=1"),
            format!(".meas tran tplh trig v(in) val={h} fall=1 targ v(out) val={h} rise=1"),
            format!(".meas tran tf trig v(out) val={} fall=1 targ v(out) val={} fall=1", 0.9 * vdd, 0.1 * vdd),
            format!(".meas tran tr trig v(out) val={} rise=1 targ v(out) val={} rise=1", 0.1 * vdd, 0.9 * vdd),
            format!(".meas tran q_fall integ i(VDD) from={fall_from}p to={fall_to}p"),
            format!(".meas tran q_rise integ i(VDD) from={rise_from}p to={rise_to}p"),
            format!(".meas tran i_fall min i(VDD) from={fall_from}p to={fall_to}p"),
            format!(".meas tran i_rise min i(VDD) from={rise_from}p to={rise_to}p"),
        ]
        .join("\n");
        let analysis = format!(".tran {0}p {stop}p 0 {0}p", REFERENCE.max_step_ps);
        let title = format!("INVx1 edge, {slew_ps} ps into {load_ff} fF");
        let deck = self.deck(&title, &format!("VIN in 0 PWL({input})"), &format!("X1 0 vdd in out {}", self.inverter_name), &format!("CLOAD out 0 {load_ff}f"), &analysis, &measures)?;
        let started = Instant::now();
        let direct = self.runner.run("solver_edge", &deck)?;
        let ngspice_seconds = started.elapsed().as_secs_f64();

        let started = Instant::now();
        let circuit = self.chain_circuit(Waveform::parse_pwl(&input)?, 1, load_ff * 1e-15)?;
        let trace = Engine::new(&circuit, SOLVER)?.transient(stop * 1e-12)?;
        let solver_seconds = started.elapsed().as_secs_f64();
        crate::engine::add_solver_work("solver_proof", solver_seconds, trace.accepted, trace.iterations);
        let (times, vin, vout, supply) = (&trace.times, trace.voltage(&circuit, "in")?, trace.voltage(&circuit, "out")?, trace.current(&circuit, "VDD")?);
        let ps = 1e-12;
        let tin_rise = crossing(times, &vin, h, true, 0.0)?;
        let tin_fall = crossing(times, &vin, h, false, tin_rise)?;
        let tout_fall = crossing(times, &vout, h, false, tin_rise)?;
        let tout_rise = crossing(times, &vout, h, true, tin_fall)?;
        let case = format!("{slew_ps} ps, {load_ff} fF");
        let figures = vec![
            figure(&case, "tphl", "delay", tout_fall - tin_rise, get(&direct, "tphl")?)?,
            figure(&case, "tplh", "delay", tout_rise - tin_fall, get(&direct, "tplh")?)?,
            figure(&case, "tf", "slew", slew(times, &vout, vdd, false, tin_rise)?, get(&direct, "tf")?)?,
            figure(&case, "tr", "slew", slew(times, &vout, vdd, true, tin_fall)?, get(&direct, "tr")?)?,
            figure(&case, "q_vdd fall", "charge", -integral(times, &supply, fall_from * ps, fall_to * ps)?, -get(&direct, "q_fall")?)?,
            figure(&case, "q_vdd rise", "charge", -integral(times, &supply, rise_from * ps, rise_to * ps)?, -get(&direct, "q_rise")?)?,
            figure(&case, "i_peak fall", "peak", peak(times, &supply, fall_from * ps, fall_to * ps, -1.0)?, -get(&direct, "i_fall")?)?,
            figure(&case, "i_peak rise", "peak", peak(times, &supply, rise_from * ps, rise_to * ps, -1.0)?, -get(&direct, "i_rise")?)?,
        ];
        Ok((figures, solver_seconds, ngspice_seconds))
    }

    // Stage delays of the chain for both input edges, and the whole chain
    pub fn chain(&self, slew_ps: f64, load_ff: f64) -> Result<(Vec<Figure>, f64, f64)> {
        let vdd = self.vdd();
        let h = vdd / 2.0;
        let (_, _, stop, input) = self.stimulus(slew_ps, load_ff);
        let mut stages = String::new();
        for k in 1..=STAGES {
            writeln!(stages, "X{k} 0 vdd {} {} {}", stage_net(k - 1, STAGES), stage_net(k, STAGES), self.inverter_name)?;
        }
        let mut measures = Vec::new();
        for (edge, input_rising) in [("a", true), ("b", false)] {
            for k in 1..=STAGES {
                // the stage's input rises with the chain's input on odd stages
                let rising = input_rising == (k % 2 == 1);
                measures.push(format!(
                    ".meas tran d{k}{edge} trig v({}) val={h} {}=1 targ v({}) val={h} {}=1",
                    stage_net(k - 1, STAGES),
                    edge_name(rising),
                    stage_net(k, STAGES),
                    edge_name(!rising)
                ));
            }
            let out_rising = input_rising == (STAGES % 2 == 0);
            measures.push(format!(".meas tran total{edge} trig v(in) val={h} {}=1 targ v(out) val={h} {}=1", edge_name(input_rising), edge_name(out_rising)));
        }
        let analysis = format!(".tran {0}p {stop}p 0 {0}p", REFERENCE.max_step_ps);
        let title = format!("five INVx1, {slew_ps} ps into {load_ff} fF");
        let deck = self.deck(&title, &format!("VIN in 0 PWL({input})"), &stages, &format!("CLOAD out 0 {load_ff}f"), &analysis, &measures.join("\n"))?;
        let started = Instant::now();
        let direct = self.runner.run("solver_chain", &deck)?;
        let ngspice_seconds = started.elapsed().as_secs_f64();

        let started = Instant::now();
        let circuit = self.chain_circuit(Waveform::parse_pwl(&input)?, STAGES, load_ff * 1e-15)?;
        let trace = Engine::new(&circuit, SOLVER)?.transient(stop * 1e-12)?;
        let solver_seconds = started.elapsed().as_secs_f64();
        crate::engine::add_solver_work("solver_proof", solver_seconds, trace.accepted, trace.iterations);
        let times = &trace.times;
        let waves: Vec<Vec<f64>> = (0..=STAGES).map(|k| trace.voltage(&circuit, &stage_net(k, STAGES))).collect::<Result<_>>()?;
        let mut figures = Vec::new();
        let case = format!("chain, {slew_ps} ps, {load_ff} fF");
        for (edge, input_rising) in [("a", true), ("b", false)] {
            let start = if input_rising { 0.0 } else { crossing(times, &waves[0], h, true, 0.0)? };
            let mut previous = crossing(times, &waves[0], h, input_rising, start)?;
            let first = previous;
            for k in 1..=STAGES {
                let rising = input_rising == (k % 2 == 0);
                let at = crossing(times, &waves[k], h, rising, previous)?;
                let name = format!("stage {k}, input {}", edge_name(input_rising));
                figures.push(figure(&case, &name, "delay", at - previous, get(&direct, &format!("d{k}{edge}"))?)?);
                previous = at;
            }
            figures.push(figure(&case, &format!("total, input {}", edge_name(input_rising)), "delay", previous - first, get(&direct, &format!("total{edge}"))?)?);
        }
        Ok((figures, solver_seconds, ngspice_seconds))
    }

    // Extra charge drawn from VDD on the output rise when the load grows,
    // against the growth times VDD. 5% holds the load's share while a factor
    // of 2 or the charge of the other edge cannot pass.
    pub fn hand(&self, slew_ps: f64, light_ff: f64, heavy_ff: f64) -> Result<Figure> {
        let mut charges = Vec::new();
        for load in [light_ff, heavy_ff] {
            let (_, fall, stop, input) = self.stimulus(slew_ps, heavy_ff);
            let full = slew_ps / 0.8;
            let started = Instant::now();
            let circuit = self.chain_circuit(Waveform::parse_pwl(&input)?, 1, load * 1e-15)?;
            let trace = Engine::new(&circuit, SOLVER)?.transient(stop * 1e-12)?;
            crate::engine::add_solver_work("solver_proof", started.elapsed().as_secs_f64(), trace.accepted, trace.iterations);
            let supply = trace.current(&circuit, "VDD")?;
            charges.push(-integral(&trace.times, &supply, (fall - full / 2.0 - 10.0) * 1e-12, (stop - STOP_OFFSET_PS) * 1e-12)?);
        }
        let hand = (heavy_ff - light_ff) * 1e-15 * self.vdd();
        Ok(Figure {
            case: format!("{slew_ps} ps, {light_ff} to {heavy_ff} fF"),
            name: "q_vdd rise growth against C V".to_string(),
            unit: "C",
            solver: charges[1] - charges[0],
            ngspice: hand,
            relative: 0.05,
            floor: 0.0,
        })
    }
}

fn stage_net(k: usize, stages: usize) -> String {
    if k == 0 {
        "in".to_string()
    } else if k == stages {
        "out".to_string()
    } else {
        format!("n{k}")
    }
}

fn edge_name(rising: bool) -> &'static str {
    if rising {
        "rise"
    } else {
        "fall"
    }
}

fn get(measures: &Measures, name: &str) -> Result<f64> {
    measures.get(name).copied().ok_or_else(|| anyhow!("measure {name} missing"))
}

// ----------------------------------------------------------------------------
// Ledger transition on the solver, for speed
// ----------------------------------------------------------------------------

pub struct LedgerSpeed {
    pub solver_seconds: f64,
    pub ngspice_seconds: f64,
    pub solver_q_cell: f64,
    pub ngspice_q_cell: f64,
    pub steps: usize,
    pub iterations: usize,
}

// One ledger bench of decks/ledger.sp on both engines, timed
pub fn ledger_transition(kit: &Kit, library: &Library, bench: &LedgerBench, transition: &Transition, window_ps: f64) -> Result<LedgerSpeed> {
    let window = Window { start_ps: EVENT_PS - WINDOW_LEAD_PS, lengths_ps: vec![window_ps] };
    let deck = bench.deck(transition, &window)?;
    // a bench served from the committed reference has no time of its own,
    // so the sample must list this deck
    if kit.runner.serves("solver_ledger")? {
        bail!("solver_ledger: the speed bench must run on ngspice, so the reference sample must list it");
    }
    let started = Instant::now();
    let direct = kit.runner.run("solver_ledger", &deck)?;
    let ngspice_seconds = started.elapsed().as_secs_f64();

    // the very deck text on the solver, measures read by the same cards
    let started = Instant::now();
    let kit_netlist = kit.context.kit_netlist();
    let model_card = kit.context.kit.model_card(kit.context.corner.name);
    let kit_dc_netlist = kit.context.kit_dc_netlist();
    let sources = Sources { kit_netlist: &kit_netlist, kit_dc_netlist: &kit_dc_netlist, model_card: &model_card, library, tables: kit.tables };
    let outcome = run_deck("solver_ledger", &deck, &sources, SOLVER, &kit.runner.worker_folder()?, false)?;
    let solver_seconds = started.elapsed().as_secs_f64();
    crate::engine::add_solver_work("solver_proof", solver_seconds, outcome.steps, outcome.iterations);
    let solver_q_cell = *outcome.measures.get("q_cell").ok_or_else(|| anyhow!("solver_ledger: q_cell failed on the solver"))?;
    Ok(LedgerSpeed { solver_seconds, ngspice_seconds, solver_q_cell, ngspice_q_cell: get(&direct, "q_cell")?, steps: outcome.steps, iterations: outcome.iterations })
}

// ----------------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------------

pub struct Speed {
    pub chain: (f64, f64),
    pub ledger: LedgerSpeed,
}

fn scaled(value: f64, unit: &str) -> (f64, &'static str) {
    match unit {
        "s" => (value * 1e12, "ps"),
        "C" => (value * 1e15, "fC"),
        "A" => (value * 1e6, "uA"),
        _ => (value * 1e3, "mV"),
    }
}

fn figure_table(out: &mut String, figures: &[Figure]) -> Result<()> {
    writeln!(out, "| Case | Figure | ngspice | Solver | Error | Allowed | Error / allowed |")?;
    writeln!(out, "|---|---|---:|---:|---:|---:|---:|")?;
    for f in figures {
        let (n, unit) = scaled(f.ngspice, f.unit);
        let (s, _) = scaled(f.solver, f.unit);
        let (e, _) = scaled(f.error(), f.unit);
        let (a, _) = scaled(f.allowed(), f.unit);
        writeln!(out, "| {} | {} | {n:.4} {unit} | {s:.4} {unit} | {e:.4} {unit} | {a:.4} {unit} | {:.3} |", f.case, f.name, f.ratio())?;
    }
    Ok(())
}

pub fn markdown(corner: &str, command: &str, transfer: &[Figure], edges: &[Figure], chain: &[Figure], hand: &Figure, speed: &Speed) -> Result<String> {
    let mut out = String::new();
    writeln!(out, "# Solver against ngspice, {}", corner.to_uppercase())?;
    writeln!(out, "\nWritten by `{command}`. The solver reads the kit's INVx1 with its parasitics through the nom parser and the device tables of `charge-ledger sweep`. ngspice runs the same bench from `decks/inverter.sp` on the converted kit netlist at reltol {:e}, abstol {:e} A and a {} ps step. The solver runs charge-based trapezoidal integration with reltol {:e}, vntol {:e} V, abstol {:e} A, a charge tolerance of {:e} of each node's charge plus {:e} C a step, and a {} ps step cap. The points are fixed in `tests/cases/solver_points.txt`. The ten input biases of the transfer curve lie off the 10 mV grid of the device tables, six of them within 60 mV of the switching point. The six slew and load pairs each lie between two points of the kit's 7 by 7 index on both axes and on no ledger, constraint or hidden-power grid, and two of them, with the chain's point, repeat the points of the throwaway prototype of the method. Every figure is an accuracy gate, and a miss fails the run.", REFERENCE.reltol, REFERENCE.abstol, REFERENCE.max_step_ps, SOLVER.reltol, SOLVER.vntol, SOLVER.abstol, SOLVER.charge_reltol, SOLVER.chgtol, SOLVER.max_step * 1e12)?;
    writeln!(out, "\n## 1. Transfer curve\n\nThe output of INVx1 at each input bias is held to 5% or 2 mV.\n")?;
    figure_table(&mut out, transfer)?;
    writeln!(out, "\n## 2. Inverter edges\n\nDelay and slew are held to 5% or 2 ps, the VDD charge of each output edge to 5% or 0.15 fC and its peak current to 5% or 2 uA. A rising input gives tphl and tf, a falling input tplh and tr.\n")?;
    figure_table(&mut out, edges)?;
    writeln!(out, "\n## 3. Five-stage chain\n\nEach stage's delay, from its input's 50% point to its output's, and the whole chain are held to 5% or 2 ps.\n")?;
    figure_table(&mut out, chain)?;
    let (solver, _) = scaled(hand.solver, "C");
    let (expected, _) = scaled(hand.ngspice, "C");
    writeln!(out, "\n## 4. Hand calculation\n\nAt {}, the solver's extra VDD charge of the output rise is {solver:.4} fC against the load's growth times VDD of {expected:.4} fC, an error of {:.2}% where 5% is allowed.", hand.case, 100.0 * hand.error() / hand.ngspice.abs())?;
    let ledger = &speed.ledger;
    writeln!(out, "\n## 5. Speed\n\nWall time of one run on one core each, measured in the run that wrote this report. It is a benchmark, not a test.\n")?;
    writeln!(out, "| Bench | ngspice | Solver | Ratio |")?;
    writeln!(out, "|---|---:|---:|---:|")?;
    writeln!(out, "| Five-stage chain | {:.3} s | {:.3} s | {:.1} |", speed.chain.1, speed.chain.0, speed.chain.1 / speed.chain.0)?;
    writeln!(out, "| DFFHQNx1 001>100, ledger bench | {:.3} s | {:.3} s | {:.1} |", ledger.ngspice_seconds, ledger.solver_seconds, ledger.ngspice_seconds / ledger.solver_seconds)?;
    writeln!(out, "\nngspice runs the ledger bench at its {} ps step. The solver ran the same deck text in {} accepted steps and {} Newton iterations, with its step rules of the figure windows in the energy window and a 25 ps cap before it. Its VDD charge over the window is {:.4} fC against ngspice's {:.4} fC; the ledger comparison entry by entry belongs to the solver ledger and is not judged here.", REFERENCE.max_step_ps, ledger.steps, ledger.iterations, -ledger.solver_q_cell * 1e15, -ledger.ngspice_q_cell * 1e15)?;
    Ok(out)
}

pub fn verdict(groups: &[&[Figure]], hand: &Figure) -> Result<()> {
    let misses: Vec<String> = groups
        .iter()
        .flat_map(|g| g.iter())
        .chain(std::iter::once(hand))
        .filter(|f| f.misses())
        .map(|f| format!("{} {}: solver {:.6e} against {:.6e} {}, {:.2} of the allowed error", f.case, f.name, f.solver, f.ngspice, f.unit, f.ratio()))
        .collect();
    if groups.iter().any(|g| g.is_empty()) {
        bail!("solver proof holds an empty group of figures");
    }
    if !misses.is_empty() {
        bail!("solver misses its limits:\n{}", misses.join("\n"));
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Stage
// ----------------------------------------------------------------------------

pub fn run(session: &Session, points: &Path) -> Result<()> {
    let context = &session.context;
    let points = read_points(points)?;
    let flavour = context.flavour;
    let names = [flavour.cell("INVx1"), flavour.cell("INVx2"), flavour.cell("DFFHQNx1")];
    let geometries = geometries(&session.library, &names.iter().map(String::as_str).collect::<Vec<_>>(), flavour)?;
    let tables = session.tables(&geometries)?;
    let runner = session.runner("solver-proof")?;
    let kit = Kit::new(context, &runner, &tables, &session.library)?;

    let transfer = kit.transfer(&points.transfer)?;
    let mut edges = Vec::new();
    for &(slew, load) in &points.edges {
        let (figures, solver_seconds, ngspice_seconds) = kit.edge(slew, load)?;
        println!("solver-proof: INVx1 {slew} ps into {load} fF, solver {solver_seconds:.3} s, ngspice {ngspice_seconds:.3} s");
        edges.extend(figures);
    }
    let (chain, chain_solver, chain_ngspice) = kit.chain(points.chain.0, points.chain.1)?;
    let hand = kit.hand(points.hand.0, points.hand.1, points.hand.2)?;

    // DFFHQNx1 ledger bench on both engines
    let spec = session.cell("DFFHQNx1")?;
    let setup = session.setup(&spec)?;
    let ports = session.ports(&spec)?;
    let bench = session.ledger_bench(&spec, &setup, &ports);
    let transition = Transition::parse("001>100", spec.kind).context("DFFHQNx1 has no transition 001>100")?;
    let ledger = ledger_transition(&kit, &session.library, &bench, &transition, setup.window_ps)?;

    let speed = Speed { chain: (chain_solver, chain_ngspice), ledger };
    let command = format!("charge-ledger solver-proof --corner {} --flavour {}", session.corner(), session.flavour());
    let text = markdown(session.corner(), &command, &transfer, &edges, &chain, &hand, &speed)?;
    let path = session.report_path("solver");
    crate::files::write_text(&path, &text)?;
    for (label, figures) in [("transfer", &transfer), ("edges", &edges), ("chain", &chain)] {
        if let Some(w) = worst(figures) {
            println!("solver-proof {label}: worst {:.3} of the limit, {} {}", w.ratio(), w.case, w.name);
        }
    }
    println!("solver-proof: hand {:.4e} C against {:.4e} C", hand.solver, hand.ngspice);
    println!(
        "solver-proof: chain {:.1} times faster, DFFHQNx1 001>100 {:.1} times faster ({} steps); {}",
        chain_ngspice / chain_solver,
        speed.ledger.ngspice_seconds / speed.ledger.solver_seconds,
        speed.ledger.steps,
        path.display()
    );
    verdict(&[&transfer, &edges, &chain], &hand)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn points_file_is_read_strictly() {
        let good = "# c\ntransfer 0.1 0.2\nedge 7.3 0.93\nedge 13.7 1.37\nchain 23 2.48\nhand 27.1 3.31 13.31\n";
        let points = parse_points("p", good).unwrap();
        assert_eq!(points.edges.len(), 2);
        assert_eq!(points.hand, (27.1, 3.31, 13.31));
        assert!(parse_points("p", &good.replace("edge 7.3 0.93", "edge 7.3")).unwrap_err().to_string().contains("p line 3"));
        assert!(parse_points("p", &good.replace("0.93", "x")).is_err());
        assert!(parse_points("p", &good.replace("0.93", "-0.93")).is_err());
        assert!(parse_points("p", &good.replace("chain 23 2.48\n", "")).unwrap_err().to_string().contains("no chain"));
        assert!(parse_points("p", &format!("{good}chain 1 2\n")).is_err());
        assert!(parse_points("p", &format!("{good}slope 1 2\n")).unwrap_err().to_string().contains("unknown"));
    }

    #[test]
    fn limits_just_inside_and_past() {
        let inside = figure("c", "tphl", "delay", 10.49e-12, 10e-12).unwrap();
        assert!(!inside.misses());
        assert!(figure("c", "tphl", "delay", 42.5e-12, 40e-12).unwrap().misses());
        assert!(!figure("c", "tphl", "delay", 41.9e-12, 40e-12).unwrap().misses());
        assert!(figure("c", "tphl", "delay", 12.1e-12, 10e-12).unwrap().misses());
        assert!(!figure("c", "v", "transfer", 0.0119, 0.0100).unwrap().misses());
        assert!(figure("c", "v", "transfer", 0.0121, 0.0100).unwrap().misses());
        assert!(figure("c", "q", "charge", 1.2e-15, 1.0e-15).unwrap().misses());
        assert!(!figure("c", "q", "charge", 1.14e-15, 1.0e-15).unwrap().misses());
        assert!(figure("c", "i", "peak", 52.7e-6, 50e-6).unwrap().misses());
        assert!(limit("energy").is_err());
        let (a, b) = (figure("c", "a", "delay", 10.3e-12, 10e-12).unwrap(), figure("c", "b", "delay", 10.1e-12, 10e-12).unwrap());
        assert_eq!(worst(&[a.clone(), b.clone()]).unwrap().name, "a");
        assert_eq!(worst(&[b.clone(), a.clone()]).unwrap().name, "a");
        let past = figure("c", "p", "delay", 12.1e-12, 10e-12).unwrap();
        assert!(verdict(&[&[a.clone(), b.clone()]], &b).is_ok());
        assert!(verdict(&[&[a.clone(), past.clone()]], &b).unwrap_err().to_string().contains("c p"));
        assert!(verdict(&[&[a.clone()]], &past).is_err());
        assert!(verdict(&[&[]], &a).is_err());
    }
}
