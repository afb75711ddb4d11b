// ============================================================================
// timing.rs : delay, slew and pin capacitance tables from ramp benches
// ============================================================================

use crate::bench::{cell_nets, edge_word, event_edges, held_sides, toggle_pin, SideDrive, instance_line, pwl, side_sources, CellSpec, Context, EVENT_PS, LEDGER_SLEW_PS, STOP_OFFSET_PS};
use crate::engine::{Measures, Runner};
use crate::ledger::largest;
use crate::templates::{fill, template};
use crate::states::{transitions, Kind, State, Toggle, Transition};
use crate::files::write_text;
use anyhow::{bail, Context as _, Result};
use nom::{
    bytes::complete::take_while1,
    character::complete::{space0, space1},
    multi::separated_list1,
    number::complete::double,
    sequence::preceded,
    IResult,
};
use rayon::prelude::*;
use std::fmt::Write as _;
use std::fs;
use std::path::Path;

// pW times ps in fJ
pub const PW_PS_IN_FJ: f64 = 1e-9;

// Energy windows open this long before a ramp leaves its rail
pub const WINDOW_OPEN_PS: f64 = 10.0;

// ----------------------------------------------------------------------------
// Supply charges of one event over a table's points
// ----------------------------------------------------------------------------

// Charges in fC, windows in ps, leakage of the state after the event in pW
#[derive(Clone, Debug, PartialEq)]
pub struct Charges {
    pub q_vdd: Vec<f64>,
    pub q_vss: Vec<f64>,
    pub window: Vec<f64>,
    pub leak_pw: f64,
}

impl Charges {
    pub fn empty(leak_pw: f64) -> Charges {
        Charges { q_vdd: vec![], q_vss: vec![], window: vec![], leak_pw }
    }

    pub fn len(&self) -> usize {
        self.q_vdd.len()
    }

    pub fn is_empty(&self) -> bool {
        self.q_vdd.is_empty()
    }

    pub fn leakage_fj(&self, point: usize) -> f64 {
        self.leak_pw * self.window[point] * PW_PS_IN_FJ
    }

    // Liberty's figure: energy drawn from the cell's VDD pin, less leakage
    // times window, less C V^2 where the cell charges the load
    pub fn liberty_fj(&self, point: usize, vdd: f64, charged_load_ff: f64) -> f64 {
        vdd * self.q_vdd[point] - self.leakage_fj(point) - charged_load_ff * vdd * vdd
    }

    // The kit's convention: half of V times each rail's charge, summed over
    // both rails, less leakage times window and the load's share
    pub fn rails_fj(&self, point: usize, vdd: f64, load_ff: f64) -> f64 {
        vdd * (self.q_vdd[point] + self.q_vss[point]) / 2.0 - self.leakage_fj(point) - load_ff * vdd * vdd / 2.0
    }

    pub fn check(&self, points: usize, label: &str) -> Result<()> {
        for (name, values) in [("q_vdd", &self.q_vdd), ("q_vss", &self.q_vss), ("window", &self.window)] {
            if values.len() != points {
                bail!("{label}: {name} holds {} values, {points} expected", values.len());
            }
            if let Some(bad) = values.iter().find(|v| !v.is_finite()) {
                bail!("{label}: {name} holds {bad}");
            }
        }
        if let Some(short) = self.window.iter().find(|w| **w <= 0.0) {
            bail!("{label}: window of {short} ps");
        }
        if !(self.leak_pw.is_finite() && self.leak_pw > 0.0) {
            bail!("{label}: leakage {} pW", self.leak_pw);
        }
        Ok(())
    }
}

// ----------------------------------------------------------------------------
// Energy window of one event
// ----------------------------------------------------------------------------

// The window must close at least one cell window after the later of the
// ramp's end and the output's 90% point, so the tail of the event is inside.
pub fn check_window(label: &str, ramp_end_ps: f64, output_end_ps: Option<f64>, window_end_ps: f64, cell_window_ps: f64) -> Result<()> {
    let settled = output_end_ps.map_or(ramp_end_ps, |end| end.max(ramp_end_ps));
    if window_end_ps < settled + cell_window_ps {
        bail!(
            "{label}: energy window closes at {window_end_ps:.1} ps, {:.1} ps after the event settles at {settled:.1} ps, short of the {cell_window_ps} ps cell window",
            window_end_ps - settled
        );
    }
    Ok(())
}

pub fn charge_measures(tag: &str, start_ps: f64, end_ps: f64) -> String {
    let span = format!("from={start_ps:.4}p to={end_ps:.4}p");
    [
        format!(".meas tran q_vdd_{tag} integ i(VDD) {span}"),
        format!(".meas tran q_vss_{tag} integ i(VSS) {span}"),
    ]
    .join("\n")
}

// q_vdd_TAG and q_vss_TAG of a run, as charges drawn from VDD and returned to VSS (fC)
pub fn read_charges(measures: &Measures, tag: &str) -> Result<(f64, f64)> {
    let get = |key: String| measures.get(&key).copied().with_context(|| format!("measure {key} missing"));
    Ok((-get(format!("q_vdd_{tag}"))? * 1e15, get(format!("q_vss_{tag}"))? * 1e15))
}

// Hidden power of one pin, edge and condition
#[derive(Clone, Debug, PartialEq)]
pub struct Hidden {
    pub pin: String,
    pub when: String,
    pub rising: bool,
    pub charges: Charges,
}

// ----------------------------------------------------------------------------
// Timing tables of a cell
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Related {
    Clock,
    Data,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Arc {
    pub related: String,
    pub timing_type: String,
    pub timing_sense: String,
    pub cell_rise: Vec<f64>,
    pub rise_transition: Vec<f64>,
    pub cell_fall: Vec<f64>,
    pub fall_transition: Vec<f64>,
    pub rise_charges: Charges,
    pub fall_charges: Charges,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PinCap {
    pub pin: String,
    pub rise: f64,
    pub fall: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Leakage {
    pub when: String,
    pub power_pw: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct CellTiming {
    pub cell: String,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub arcs: Vec<Arc>,
    pub caps: Vec<PinCap>,
    pub leakage: Vec<Leakage>,
    pub hidden: Vec<Hidden>,
}

// ----------------------------------------------------------------------------
// Arc stimulus
// ----------------------------------------------------------------------------

pub struct Plan {
    pub related: Related,
    pub timing_type: &'static str,
    pub timing_sense: &'static str,
    pub clock: Vec<(f64, bool)>,
    pub data: Vec<(f64, bool)>,
    // event time, related pin rising, output rising
    pub events: [(f64, bool, bool); 2],
    pub stop: f64,
}

// Edges of one table point. The gap between edges grows with the load
// because a heavy load's output edge and the energy window after it must end
// before the next edge starts.
pub const GAP_PS: f64 = 600.0;
pub const GAP_PER_FF_PS: f64 = 12.0;

pub fn arc_plans(kind: Kind, slew_ps: f64, load_ff: f64) -> Vec<Plan> {
    let full = slew_ps / 0.8;
    let gap = 2.0 * full + GAP_PS + GAP_PER_FF_PS * load_ff;
    // a latch's first clock edge uses the table's slew, so it starts late
    // enough for a 320 ps ramp to begin after 0 s
    let start = 150.0_f64.max(50.0 + full / 2.0);
    if kind == Kind::ClockGate {
        // ENA rises while the clock is low and the latch passes it, so every
        // clock edge after it moves GCLK
        let first = start + 2.0 * gap;
        let second = first + gap;
        return vec![Plan {
            related: Related::Clock,
            timing_type: "combinational",
            timing_sense: "positive_unate",
            clock: vec![(start, true), (start + gap, false), (first, true), (second, false)],
            data: vec![(start + 1.5 * gap, true)],
            events: [(first, true, true), (second, false, false)],
            stop: second + gap,
        }];
    }
    match kind.transparent_level() {
        None => {
            let first = start + 2.0 * gap;
            let second = first + 2.0 * gap;
            vec![Plan {
                related: Related::Clock,
                timing_type: "rising_edge",
                timing_sense: "non_unate",
                clock: vec![(start + 0.5 * gap, true), (start + gap, false), (first, true), (first + gap, false), (second, true)],
                data: vec![(start, true), (start + 1.5 * gap, false), (first + 1.5 * gap, true)],
                events: [(first, true, true), (second, true, false)],
                stop: second + gap,
            }]
        }
        Some(open) => {
            let edge_type = if open { "rising_edge" } else { "falling_edge" };
            let first = start + 2.0 * gap;
            let second = first + 2.0 * gap;
            let through_clock = Plan {
                related: Related::Clock,
                timing_type: edge_type,
                timing_sense: "non_unate",
                clock: vec![(start, open), (start + gap, !open), (first, open), (first + gap, !open), (second, open)],
                data: vec![(start + 1.5 * gap, true), (first + 1.5 * gap, false)],
                events: [(first, open, true), (second, open, false)],
                stop: second + gap,
            };
            let through_data = Plan {
                related: Related::Data,
                timing_type: "combinational",
                timing_sense: "positive_unate",
                clock: vec![(start, open)],
                data: vec![(start + gap, true), (start + 2.0 * gap, false)],
                events: [(start + gap, true, true), (start + 2.0 * gap, false, false)],
                stop: start + 3.0 * gap,
            };
            vec![through_clock, through_data]
        }
    }
}

// Slews of the clock and data ramps of a plan
fn plan_slews(plan: &Plan, slew_ps: f64) -> (f64, f64) {
    match plan.related {
        Related::Clock => (slew_ps, 20.0),
        Related::Data => (20.0, slew_ps),
    }
}

// Every edge of a plan that moves its pin, in time order, with its full
// ramp length
fn plan_moves(plan: &Plan, slew_ps: f64) -> Vec<(f64, Toggle, bool, f64)> {
    let (clock_slew, data_slew) = plan_slews(plan, slew_ps);
    let mut moves = Vec::new();
    for (edges, toggle, full) in [(&plan.clock, Toggle::Clock, clock_slew / 0.8), (&plan.data, Toggle::Data, data_slew / 0.8)] {
        let mut level = false;
        for &(time, target) in edges {
            if target != level {
                moves.push((time, toggle, target, full));
                level = target;
            }
        }
    }
    moves.sort_by(|a, b| a.0.total_cmp(&b.0));
    moves
}

// Energy window of each event: it opens before the event's ramp leaves its
// rail and closes before the next ramp of either pin leaves its rail
pub fn event_windows(plan: &Plan, slew_ps: f64) -> Vec<(f64, f64)> {
    let moves = plan_moves(plan, slew_ps);
    let full = slew_ps / 0.8;
    plan.events
        .iter()
        .map(|&(time, _, _)| {
            let end = match moves.iter().find(|m| m.0 > time) {
                Some(&(next, _, _, next_full)) => next - next_full / 2.0 - WINDOW_OPEN_PS,
                None => plan.stop - WINDOW_OPEN_PS,
            };
            (time - full / 2.0 - WINDOW_OPEN_PS, end)
        })
        .collect()
}

// Cell state just after each event, replayed from the cell function. The
// stored bit before the first capturing edge does not matter to any event.
pub fn event_states(kind: Kind, plan: &Plan, slew_ps: f64) -> Vec<State> {
    let mut state = State::with_sides(false, false, false, kind.sides());
    let mut after = Vec::new();
    for (time, toggle, _, _) in plan_moves(plan, slew_ps) {
        state = kind.next(state, toggle);
        if plan.events.iter().any(|e| e.0 == time) {
            after.push(state);
        }
    }
    after
}

fn arc_measures(plan: &Plan, slew_ps: f64, vdd: f64) -> String {
    let full = slew_ps / 0.8;
    let net = match plan.related {
        Related::Clock => "clock_pin",
        Related::Data => "data_pin",
    };
    let (half, low, high) = (vdd / 2.0, 0.1 * vdd, 0.9 * vdd);
    let mut lines = Vec::new();
    for ((time, related_rising, out_rising), (start, end)) in plan.events.iter().zip(event_windows(plan, slew_ps)) {
        let tag = edge_word(*out_rising);
        let td = format!("td={:.4}p", time - full);
        let o = edge_word(*out_rising);
        lines.push(format!(
            ".meas tran delay_{tag} trig v({net}) val={half} {}=1 {td} targ v(out) val={half} {o}=1 {td}",
            edge_word(*related_rising)
        ));
        let (from, to) = if *out_rising { (low, high) } else { (high, low) };
        lines.push(format!(".meas tran slew_{tag} trig v(out) val={from} {o}=1 {td} targ v(out) val={to} {o}=1 {td}"));
        lines.push(format!(".meas tran settled_{tag} when v(out)={to} {o}=1 {td}"));
        lines.push(charge_measures(tag, start, end));
    }
    lines.join("\n")
}

// Deck of the timing template: ideal supplies, ramps from ideal sources and a
// capacitor load
#[allow(clippy::too_many_arguments)]
pub fn ramp_deck(context: &Context, spec: &CellSpec, ports: &[String], title: &str, clock_pwl: &str, data_pwl: &str, sides: &[SideDrive], load_ff: f64, stop_ps: f64, max_step_ps: f64, measures: &str) -> Result<String> {
    let mut nets = cell_nets(spec);
    let side = side_sources(spec, context.corner.vdd, &mut nets, sides)?;
    let mut values = context.common(title);
    values.extend([
        ("clock_pwl", clock_pwl.to_string()),
        ("data_pwl", data_pwl.to_string()),
        ("side_sources", side),
        ("instance", instance_line("DUT", spec, ports, &nets)?),
        ("load", format!("{load_ff}f")),
        ("stop", format!("{:.3}p", stop_ps + STOP_OFFSET_PS)),
        ("max_step", format!("{max_step_ps:.2}p")),
        ("measures", measures.to_string()),
    ]);
    fill("timing.sp", &template("timing.sp")?, &values)
}

// The output edge into a light load lasts about 10 ps under a 400 ps input
// ramp. A step of a fortieth of the ramp (4 ps) read DLLx1's rise slew at
// 320 ps and 0.72 fF as 15.21 ps in ngspice against 14.17 ps at 1 ps and
// 14.10 ps at 0.25 ps, so arcs step at 1 ps whatever the input slew.
pub const ARC_MAX_STEP_PS: f64 = 1.0;

pub fn arc_deck(context: &Context, spec: &CellSpec, ports: &[String], plan: &Plan, slew_ps: f64, load_ff: f64) -> Result<String> {
    let vdd = context.corner.vdd;
    let (clock_slew, data_slew) = plan_slews(plan, slew_ps);
    let max_step = ARC_MAX_STEP_PS;
    let title = format!("{} {} {} slew {} load {}", spec.name, plan.timing_type, edge_word(true), slew_ps, load_ff);
    let clock = pwl(&plan.clock, clock_slew, vdd);
    let data = pwl(&plan.data, data_slew, vdd);
    ramp_deck(context, spec, ports, &title, &clock, &data, &held_sides(spec), load_ff, plan.stop, max_step, &arc_measures(plan, slew_ps, vdd))
}

// Table point of one arc run: delays and slews in ps, charges in fC, windows in ps
struct ArcPoint {
    delay: [f64; 2],
    slew: [f64; 2],
    charges: [(f64, f64, f64); 2],
}

fn arc_point(spec: &CellSpec, plan: &Plan, slew_ps: f64, load_ff: f64, measures: &Measures, cell_window_ps: f64) -> Result<ArcPoint> {
    let mut point = ArcPoint { delay: [0.0; 2], slew: [0.0; 2], charges: [(0.0, 0.0, 0.0); 2] };
    for ((time, _, out_rising), (start, end)) in plan.events.iter().zip(event_windows(plan, slew_ps)) {
        let tag = edge_word(*out_rising);
        let get = |key: String| measures.get(&key).copied().with_context(|| format!("measure {key} missing"));
        let index = if *out_rising { 0 } else { 1 };
        point.delay[index] = get(format!("delay_{tag}"))? * 1e12;
        point.slew[index] = get(format!("slew_{tag}"))? * 1e12;
        let label = format!("{} {} output {tag} at slew {slew_ps} ps, load {load_ff} fF", spec.name, plan.timing_type);
        check_window(&label, time + slew_ps / 0.8 / 2.0, Some(get(format!("settled_{tag}"))? * 1e12), end, cell_window_ps)?;
        let (q_vdd, q_vss) = read_charges(measures, tag)?;
        point.charges[index] = (q_vdd, q_vss, end - start);
    }
    Ok(point)
}

pub fn run_arcs(
    context: &Context,
    runner: &Runner,
    spec: &CellSpec,
    ports: &[String],
    slews: &[f64],
    loads: &[f64],
    cell_window_ps: f64,
    leakage: &(dyn Fn(&State) -> Result<f64> + Sync),
) -> Result<Vec<Arc>> {
    let plans_count = arc_plans(spec.kind, slews[0], loads[0]).len();
    let mut arcs = Vec::new();
    for which in 0..plans_count {
        let points: Vec<(usize, usize)> = (0..slews.len()).flat_map(|i| (0..loads.len()).map(move |j| (i, j))).collect();
        let results: Vec<ArcPoint> = points
            .par_iter()
            .map(|&(i, j)| {
                let plan = &arc_plans(spec.kind, slews[i], loads[j])[which];
                let deck = arc_deck(context, spec, ports, plan, slews[i], loads[j])?;
                let name = format!("timing_{}_{}_{}_{}_{}", spec.name, plan.timing_type, plan.timing_sense, i, j);
                arc_point(spec, plan, slews[i], loads[j], &runner.run(&name, &deck)?, cell_window_ps).with_context(|| name.clone())
            })
            .collect::<Result<Vec<_>>>()?;
        let plan = &arc_plans(spec.kind, slews[0], loads[0])[which];

        // leakage of the state after each event, the same at every table point
        let mut charges = Vec::new();
        for (index, state) in event_states(spec.kind, plan, slews[0]).iter().enumerate() {
            let mut found = Charges::empty(leakage(state)? * 1e12);
            for result in &results {
                let (q_vdd, q_vss, window) = result.charges[index];
                found.q_vdd.push(q_vdd);
                found.q_vss.push(q_vss);
                found.window.push(window);
            }
            charges.push(found);
        }
        let [rise_charges, fall_charges]: [Charges; 2] = charges.try_into().map_err(|_| anyhow::anyhow!("{}: plan has no two events", spec.name))?;
        let arc = Arc {
            related: match plan.related {
                Related::Clock => spec.clock.to_string(),
                Related::Data => spec.data.to_string(),
            },
            timing_type: plan.timing_type.to_string(),
            timing_sense: plan.timing_sense.to_string(),
            cell_rise: results.iter().map(|r| r.delay[0]).collect(),
            rise_transition: results.iter().map(|r| r.slew[0]).collect(),
            cell_fall: results.iter().map(|r| r.delay[1]).collect(),
            fall_transition: results.iter().map(|r| r.slew[1]).collect(),
            rise_charges,
            fall_charges,
        };
        check_positive(spec.name, &arc)?;
        arcs.push(arc);
    }
    Ok(arcs)
}

// ----------------------------------------------------------------------------
// Pin capacitance by charge over swing
// ----------------------------------------------------------------------------

// A pin's rise and fall capacitance: the largest charge over swing of each
// edge over every state of the other pins and the stored bit, those where
// the edge moves the output included, as the field reads one capacitance
// per pin and edge
pub fn pin_cap(context: &Context, runner: &Runner, spec: &CellSpec, ports: &[String], load_ff: f64, toggle: Toggle) -> Result<PinCap> {
    let pin = toggle_pin(toggle, spec);
    let moves: Vec<Transition> = transitions(spec.kind).into_iter().filter(|t| t.toggle == toggle).collect();
    let edges = moves
        .par_iter()
        .map(|t| edge_cap(context, runner, spec, ports, load_ff, t).map(|cap| (t.to.level(toggle), cap)))
        .collect::<Result<Vec<_>>>()?;
    let (rise, fall) = largest_per_edge(&edges).with_context(|| format!("{} pin {pin}: no rise or no fall among its transitions", spec.name))?;
    Ok(PinCap { pin: pin.to_string(), rise, fall })
}

// The largest figure of the rising and of the falling edges
pub fn largest_per_edge(edges: &[(bool, f64)]) -> Option<(f64, f64)> {
    let of_edge = |rising: bool| largest(&edges.iter().filter(|(r, _)| *r == rising).map(|(_, v)| *v).collect::<Vec<_>>()).map(|(_, value)| value);
    Some((of_edge(true)?, of_edge(false)?))
}

// Charge over swing of one edge of a pin. The ledger's writing edges put the
// cell in the transition's from-state, every pin on an ideal source at the
// ledger slew and the output on `load_ff`, and the pin's source charge is
// integrated from 50 ps before the event edge to 450 ps after it. fF, and
// positive for either edge.
pub const EDGE_CAP_LEAD_PS: f64 = 50.0;
pub const EDGE_CAP_TAIL_PS: f64 = 450.0;

pub fn edge_cap(context: &Context, runner: &Runner, spec: &CellSpec, ports: &[String], load_ff: f64, transition: &Transition) -> Result<f64> {
    let vdd = context.corner.vdd;
    let toggle = transition.toggle;
    let pin = toggle_pin(toggle, spec);
    let rising = transition.to.level(toggle);
    if transition.from.level(toggle) == rising {
        bail!("{} pin {pin}: transition {} does not move the pin", spec.name, transition.from.code());
    }
    let edges = event_edges(spec.kind, transition);
    let sides: Vec<SideDrive> = edges.side.iter().map(|side| SideDrive::Ideal(pwl(side, LEDGER_SLEW_PS, vdd))).collect();
    let source = match toggle {
        Toggle::Clock => "VCLK".to_string(),
        Toggle::Data => "VDATA".to_string(),
        Toggle::Side(_) => format!("V{pin}"),
    };
    let mut nets = cell_nets(spec);
    let side = side_sources(spec, vdd, &mut nets, &sides)?;
    let edge = edge_word(rising);
    let mut values = context.common(&format!("{} pin {pin} {edge} from {}", spec.name, transition.from.code()));
    values.extend([
        ("clock_pwl", pwl(&edges.clock, LEDGER_SLEW_PS, vdd)),
        ("data_pwl", pwl(&edges.data, LEDGER_SLEW_PS, vdd)),
        ("side_sources", side),
        ("instance", instance_line("DUT", spec, ports, &nets)?),
        ("load", format!("{load_ff:.6}f")),
        ("stop", format!("{}p", EVENT_PS + EDGE_CAP_TAIL_PS + 50.0 + STOP_OFFSET_PS)),
        ("source", source),
        ("from", format!("{}", EVENT_PS - EDGE_CAP_LEAD_PS)),
        ("to", format!("{}", EVENT_PS + EDGE_CAP_TAIL_PS)),
    ]);
    let deck = fill("pin_cap_edge.sp", &template("pin_cap_edge.sp")?, &values)?;
    let measures = runner.run(&format!("pin_cap_{}_{pin}_{edge}_{}", spec.name, transition.from.code()), &deck)?;
    let charge = *measures.get("q_edge").context("no q_edge measure")?;
    // a source delivers negative current into the circuit while it charges the pin
    let cap = if rising { -charge } else { charge } / vdd * 1e15;
    if !(cap.is_finite() && cap > 0.0) {
        bail!("{} pin {pin} {edge} from {}: charge over swing {cap} fF is not positive", spec.name, transition.from.code());
    }
    Ok(cap)
}

// ----------------------------------------------------------------------------
// Stored form
// ----------------------------------------------------------------------------

fn numbers(values: &[f64]) -> String {
    values.iter().map(|v| format!("{v:.6}")).collect::<Vec<_>>().join(" ")
}

fn write_charges(text: &mut String, edge: &str, charges: &Charges) -> Result<()> {
    let prefix = if edge.is_empty() { String::new() } else { format!("{edge} ") };
    writeln!(text, "leak {prefix}{:.6}", charges.leak_pw)?;
    for (name, values) in [("q_vdd", &charges.q_vdd), ("q_vss", &charges.q_vss), ("window", &charges.window)] {
        writeln!(text, "charge {prefix}{name} {}", numbers(values))?;
    }
    Ok(())
}

// Block that the table, charge and leak lines below belong to
enum Block {
    None,
    Arc,
    Hidden,
}

fn charges_of<'a>(charges: &'a mut Charges, name: &str) -> Option<&'a mut Vec<f64>> {
    match name {
        "q_vdd" => Some(&mut charges.q_vdd),
        "q_vss" => Some(&mut charges.q_vss),
        "window" => Some(&mut charges.window),
        _ => None,
    }
}

impl CellTiming {
    pub fn write(&self, path: &Path) -> Result<()> {
        let mut text = format!("# charge-ledger timing of {}, written by `charge-ledger timing`\n", self.cell);
        writeln!(text, "cell {}", self.cell)?;
        writeln!(text, "slews {}", numbers(&self.slews))?;
        writeln!(text, "loads {}", numbers(&self.loads))?;
        for arc in &self.arcs {
            writeln!(text, "arc {} {} {}", arc.related, arc.timing_type, arc.timing_sense)?;
            for (name, table) in [("cell_rise", &arc.cell_rise), ("rise_transition", &arc.rise_transition), ("cell_fall", &arc.cell_fall), ("fall_transition", &arc.fall_transition)] {
                writeln!(text, "table {name} {}", numbers(table))?;
            }
            write_charges(&mut text, "rise", &arc.rise_charges)?;
            write_charges(&mut text, "fall", &arc.fall_charges)?;
        }
        for hidden in &self.hidden {
            writeln!(text, "hidden {} {} {}", hidden.pin, edge_word(hidden.rising), hidden.when)?;
            write_charges(&mut text, "", &hidden.charges)?;
        }
        for cap in &self.caps {
            writeln!(text, "capacitance {} {:.6} {:.6}", cap.pin, cap.rise, cap.fall)?;
        }
        for leak in &self.leakage {
            writeln!(text, "leakage {} {:.6}", leak.when, leak.power_pw)?;
        }
        write_text(path, &text)
    }

    pub fn read(path: &Path) -> Result<CellTiming> {
        let text = fs::read_to_string(path).with_context(|| format!("timing file {} missing; run `charge-ledger timing`", path.display()))?;
        CellTiming::parse(&text).with_context(|| format!("in {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<CellTiming> {
        let mut timing = CellTiming { cell: String::new(), slews: vec![], loads: vec![], arcs: vec![], caps: vec![], leakage: vec![], hidden: vec![] };
        let mut block = Block::None;
        let mut seen: Vec<&str> = Vec::new();
        for (number, line) in text.lines().enumerate() {
            let line = line.trim();
            if line.is_empty() || line.starts_with('#') {
                continue;
            }
            let garbled = || anyhow::anyhow!("line {}: cannot read `{line}`", number + 1);
            let (rest, key) = word(line).map_err(|_| garbled())?;
            let rest = rest.trim();
            let twice = || anyhow::anyhow!("line {}: `{line}` repeats an earlier entry", number + 1);
            match key {
                "cell" | "slews" | "loads" if seen.contains(&key) => return Err(twice()),
                "cell" => timing.cell = rest.to_string(),
                "slews" => timing.slews = number_list(rest).map_err(|_| garbled())?,
                "loads" => timing.loads = number_list(rest).map_err(|_| garbled())?,
                "arc" => {
                    let fields: Vec<&str> = rest.split_whitespace().collect();
                    if fields.len() != 3 {
                        return Err(garbled());
                    }
                    if !matches!(fields[1], "rising_edge" | "falling_edge" | "combinational") {
                        bail!("line {}: unknown timing_type {}", number + 1, fields[1]);
                    }
                    if !matches!(fields[2], "positive_unate" | "negative_unate" | "non_unate") {
                        bail!("line {}: unknown timing_sense {}", number + 1, fields[2]);
                    }
                    if timing.arcs.iter().any(|a| a.related == fields[0] && a.timing_type == fields[1]) {
                        return Err(twice());
                    }
                    timing.arcs.push(Arc {
                        related: fields[0].into(),
                        timing_type: fields[1].into(),
                        timing_sense: fields[2].into(),
                        cell_rise: vec![],
                        rise_transition: vec![],
                        cell_fall: vec![],
                        fall_transition: vec![],
                        rise_charges: Charges::empty(f64::NAN),
                        fall_charges: Charges::empty(f64::NAN),
                    });
                    block = Block::Arc;
                }
                "hidden" => {
                    let mut fields = rest.splitn(3, ' ');
                    let (Some(pin), Some(rising), Some(when)) = (fields.next(), fields.next(), fields.next()) else {
                        return Err(garbled());
                    };
                    let rising = match rising {
                        "rise" => true,
                        "fall" => false,
                        _ => return Err(garbled()),
                    };
                    if timing.hidden.iter().any(|h| h.pin == pin && h.rising == rising && h.when == when.trim()) {
                        return Err(twice());
                    }
                    timing.hidden.push(Hidden { pin: pin.into(), when: when.trim().into(), rising, charges: Charges::empty(f64::NAN) });
                    block = Block::Hidden;
                }
                "table" => {
                    let (values, name) = word(rest).map_err(|_| garbled())?;
                    let values = number_list(values.trim()).map_err(|_| garbled())?;
                    let arc = match block {
                        Block::Arc => timing.arcs.last_mut().ok_or_else(garbled)?,
                        _ => return Err(garbled()),
                    };
                    match name {
                        "cell_rise" => arc.cell_rise = values,
                        "rise_transition" => arc.rise_transition = values,
                        "cell_fall" => arc.cell_fall = values,
                        "fall_transition" => arc.fall_transition = values,
                        _ => return Err(garbled()),
                    }
                }
                "leak" | "charge" => {
                    let mut rest = rest;
                    let charges = match block {
                        Block::Arc => {
                            let arc = timing.arcs.last_mut().ok_or_else(garbled)?;
                            let (after, edge_word) = word(rest).map_err(|_| garbled())?;
                            rest = after.trim();
                            match edge_word {
                                "rise" => &mut arc.rise_charges,
                                "fall" => &mut arc.fall_charges,
                                _ => return Err(garbled()),
                            }
                        }
                        Block::Hidden => &mut timing.hidden.last_mut().ok_or_else(garbled)?.charges,
                        Block::None => return Err(garbled()),
                    };
                    if key == "leak" {
                        match number_list(rest).map_err(|_| garbled())?.as_slice() {
                            [value] => charges.leak_pw = *value,
                            _ => return Err(garbled()),
                        }
                    } else {
                        let (values, name) = word(rest).map_err(|_| garbled())?;
                        let values = number_list(values.trim()).map_err(|_| garbled())?;
                        *charges_of(charges, name).ok_or_else(garbled)? = values;
                    }
                }
                "capacitance" => {
                    let (values, pin) = word(rest).map_err(|_| garbled())?;
                    if timing.caps.iter().any(|c| c.pin == pin) {
                        return Err(twice());
                    }
                    match number_list(values.trim()).map_err(|_| garbled())?.as_slice() {
                        [rise, fall] if *rise > 0.0 && *fall > 0.0 => timing.caps.push(PinCap { pin: pin.into(), rise: *rise, fall: *fall }),
                        _ => return Err(garbled()),
                    }
                }
                "leakage" => {
                    let (when, value) = rest.rsplit_once(' ').ok_or_else(garbled)?;
                    let power_pw = value.trim().parse::<f64>().ok().filter(|v| v.is_finite() && *v >= 0.0).ok_or_else(garbled)?;
                    if timing.leakage.iter().any(|l| l.when == when.trim()) {
                        return Err(twice());
                    }
                    timing.leakage.push(Leakage { when: when.trim().into(), power_pw });
                }
                _ => return Err(garbled()),
            }
            seen.push(key);
        }
        let points = timing.slews.len() * timing.loads.len();
        if timing.cell.is_empty() || points == 0 || timing.arcs.is_empty() {
            bail!("timing has no cell, index or arc");
        }
        for arc in &timing.arcs {
            let label = format!("arc {} {}", arc.related, arc.timing_type);
            for table in [&arc.cell_rise, &arc.rise_transition, &arc.cell_fall, &arc.fall_transition] {
                if table.len() != points {
                    bail!("{label} holds {} values, {} expected", table.len(), points);
                }
            }
            arc.rise_charges.check(points, &format!("{label} rise"))?;
            arc.fall_charges.check(points, &format!("{label} fall"))?;
        }
        for hidden in &timing.hidden {
            hidden.charges.check(timing.slews.len(), &format!("hidden {} {} {}", hidden.pin, edge_word(hidden.rising), hidden.when))?;
        }
        Ok(timing)
    }
}

// Delays and slews of a written table are above zero, NaN never
pub fn check_positive(cell: &str, arc: &Arc) -> Result<()> {
    for (name, table) in [("cell_rise", &arc.cell_rise), ("cell_fall", &arc.cell_fall), ("rise_transition", &arc.rise_transition), ("fall_transition", &arc.fall_transition)] {
        if let Some(bad) = table.iter().find(|v| !(**v > 0.0)) {
            bail!("{cell} {} {name}: non-positive value {bad}", arc.related);
        }
    }
    Ok(())
}

fn word(input: &str) -> IResult<&str, &str> {
    take_while1(|c: char| !c.is_whitespace())(input)
}

fn number_list(input: &str) -> Result<Vec<f64>> {
    let parsed: IResult<&str, Vec<f64>> = preceded(space0, separated_list1(space1, double))(input);
    match parsed {
        Ok((rest, values)) if rest.trim().is_empty() && values.iter().all(|v| v.is_finite()) => Ok(values),
        _ => bail!("not a list of finite numbers: {input}"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pin_capacitance_is_the_largest_of_each_edge() {
        // unequal values, largest first and largest last, on either edge
        assert_eq!(largest_per_edge(&[(true, 0.5), (false, 0.4), (true, 0.3), (false, 0.6)]), Some((0.5, 0.6)));
        assert_eq!(largest_per_edge(&[(true, 0.3), (false, 0.6), (true, 0.5), (false, 0.4)]), Some((0.5, 0.6)));
        // a pin with no rise or no fall among its transitions has no figure
        assert_eq!(largest_per_edge(&[(true, 0.5)]), None);
        assert_eq!(largest_per_edge(&[(false, 0.5)]), None);
        assert_eq!(largest_per_edge(&[]), None);
        // a garbled figure gives none
        assert_eq!(largest_per_edge(&[(true, f64::NAN), (false, 0.5)]), None);
    }

    fn sample() -> CellTiming {
        CellTiming {
            cell: "DHLx1_ASAP7_75t_R".into(),
            slews: vec![5.0, 10.0],
            loads: vec![0.72, 1.44],
            arcs: vec![Arc {
                related: "D".into(),
                timing_type: "combinational".into(),
                timing_sense: "positive_unate".into(),
                cell_rise: vec![1.0, 2.0, 3.0, 4.0],
                rise_transition: vec![5.0, 6.0, 7.0, 8.0],
                cell_fall: vec![1.5, 2.5, 3.5, 4.5],
                fall_transition: vec![5.5, 6.5, 7.5, 8.5],
                rise_charges: charges(4, 1.0),
                fall_charges: charges(4, 2.0),
            }],
            caps: vec![PinCap { pin: "D".into(), rise: 0.5, fall: 0.45 }],
            leakage: vec![Leakage { when: "!CLK&D&Q".into(), power_pw: 190.0 }],
            hidden: vec![Hidden { pin: "CLK".into(), when: "!D & !Q".into(), rising: true, charges: charges(2, 3.0) }],
        }
    }

    fn charges(points: usize, base: f64) -> Charges {
        Charges {
            q_vdd: (0..points).map(|i| base + i as f64).collect(),
            q_vss: (0..points).map(|i| base + 0.5 * i as f64).collect(),
            window: vec![450.0; points],
            leak_pw: 140.0 + base,
        }
    }

    #[test]
    fn round_trip() {
        let path = std::env::temp_dir().join("charge-ledger-timing-test.txt");
        sample().write(&path).unwrap();
        assert_eq!(CellTiming::read(&path).unwrap(), sample());
    }

    #[test]
    fn short_table_and_garble_fail() {
        let path = std::env::temp_dir().join("charge-ledger-timing-test2.txt");
        sample().write(&path).unwrap();
        let text = fs::read_to_string(&path).unwrap();
        assert!(CellTiming::parse(&text.replace("table cell_rise 1.000000 2.000000 3.000000 4.000000", "table cell_rise 1 2 3")).is_err());
        assert!(CellTiming::parse(&text.replace("loads 0.720000", "loads x0.72")).is_err());
        assert!(CellTiming::parse(&text.replace("capacitance D", "capacity D")).is_err());
        assert!(CellTiming::read(Path::new("/nonexistent/timing.txt")).is_err());
    }

    #[test]
    fn tables_hold_only_positive_values() {
        let mut arc = sample().arcs[0].clone();
        check_positive("c", &arc).unwrap();
        arc.cell_fall[2] = 1e-9;
        check_positive("c", &arc).unwrap();
        arc.cell_fall[2] = 0.0;
        assert!(check_positive("c", &arc).unwrap_err().to_string().contains("cell_fall"));
        arc.cell_fall[2] = f64::NAN;
        assert!(check_positive("c", &arc).is_err());
        let mut arc = sample().arcs[0].clone();
        arc.rise_transition[0] = -0.1;
        assert!(check_positive("c", &arc).unwrap_err().to_string().contains("rise_transition"));
    }

    #[test]
    fn unknown_senses_repeats_and_non_finite_values_fail() {
        let path = std::env::temp_dir().join("charge-ledger-timing-test4.txt");
        sample().write(&path).unwrap();
        let text = fs::read_to_string(&path).unwrap();
        assert!(CellTiming::parse(&text).is_ok());
        let error = CellTiming::parse(&text.replace("positive_unate", "positive_unite")).unwrap_err().to_string();
        assert!(error.contains("unknown timing_sense"), "{error}");
        assert!(CellTiming::parse(&text.replace("combinational", "sideways")).is_err());
        assert!(CellTiming::parse(&text.replace("table cell_rise 1.000000", "table cell_rise NaN")).is_err());
        assert!(CellTiming::parse(&text.replace("table cell_rise 1.000000", "table cell_rise inf")).is_err());
        let leakage = text.lines().find(|l| l.starts_with("leakage")).unwrap().to_string();
        assert!(CellTiming::parse(&format!("{text}{leakage}\n")).unwrap_err().to_string().contains("repeats"));
        assert!(CellTiming::parse(&text.replace(&leakage, &leakage.replace("190.000000", "-190.0"))).is_err());
        let cap = text.lines().find(|l| l.starts_with("capacitance")).unwrap().to_string();
        assert!(CellTiming::parse(&format!("{text}{cap}\n")).is_err());
        assert!(CellTiming::parse(&text.replace(&cap, "capacitance D 0.000000 0.450000")).is_err());
        let cell = text.lines().find(|l| l.starts_with("cell")).unwrap().to_string();
        assert!(CellTiming::parse(&format!("{cell}\n{text}")).is_err());
    }

    #[test]
    fn charge_lines_are_checked() {
        let path = std::env::temp_dir().join("charge-ledger-timing-test3.txt");
        sample().write(&path).unwrap();
        let text = fs::read_to_string(&path).unwrap();
        assert!(text.contains("hidden CLK rise !D & !Q\nleak 143.000000\n"), "{text}");
        let short = text.replace("charge rise q_vss 1.000000 1.500000 2.000000 2.500000", "charge rise q_vss 1.0 1.5 2.0");
        assert!(CellTiming::parse(&short).is_err());
        assert!(CellTiming::parse(&text.replace("charge fall window", "charge fall windows")).is_err());
        assert!(CellTiming::parse(&text.replace("leak fall 142.000000", "leak fall nan")).is_err());
        assert!(CellTiming::parse(&text.replace("leak fall 142.000000\n", "")).is_err());
        assert!(CellTiming::parse(&text.replace("hidden CLK rise", "hidden CLK up")).is_err());
        assert!(CellTiming::parse(&text.replace("charge q_vdd 3.000000 4.000000", "charge q_vdd 3.000000")).is_err());
        let orphan = text.replacen("arc D combinational positive_unate\n", "", 1);
        assert!(CellTiming::parse(&orphan).is_err());
    }

    #[test]
    fn windows_close_before_the_next_ramp() {
        for kind in [Kind::FlipFlopRising, Kind::LatchHigh, Kind::LatchLow, Kind::ClockGate] {
            for slew in [5.0, 320.0] {
                for plan in arc_plans(kind, slew, 46.08) {
                    let moves = plan_moves(&plan, slew);
                    for ((time, _, _), (start, end)) in plan.events.iter().zip(event_windows(&plan, slew)) {
                        assert!((start - (time - slew / 0.8 / 2.0 - 10.0)).abs() < 1e-9);
                        assert!(end > time + slew / 0.8 / 2.0 + 200.0, "{kind:?} {}", plan.timing_type);
                        for (other, _, _, full) in &moves {
                            if other > time {
                                assert!(end <= other - full / 2.0 - 10.0 + 1e-9);
                            }
                        }
                    }
                }
            }
        }
    }

    #[test]
    fn every_ramp_starts_after_zero() {
        for kind in [Kind::FlipFlopRising, Kind::LatchHigh, Kind::LatchLow, Kind::ClockGate] {
            for slew in [5.0, 160.0, 320.0] {
                for plan in arc_plans(kind, slew, 0.72) {
                    for (time, _, _, full) in plan_moves(&plan, slew) {
                        assert!(time - full / 2.0 > 0.0, "{kind:?} {} at {slew} ps: ramp from {}", plan.timing_type, time - full / 2.0);
                    }
                }
            }
        }
    }

    #[test]
    fn rise_event_comes_first_and_states_match_the_output() {
        for kind in [Kind::FlipFlopRising, Kind::LatchHigh, Kind::LatchLow, Kind::ClockGate] {
            for plan in arc_plans(kind, 40.0, 2.88) {
                assert!(plan.events[0].2 && !plan.events[1].2);
                assert!(plan.events[0].0 < plan.events[1].0);
                let states = event_states(kind, &plan, 40.0);
                assert_eq!(states.len(), 2);
                assert!(kind.output(states[0]) && !kind.output(states[1]), "{kind:?} {}", plan.timing_type);
            }
        }
    }

    #[test]
    fn flip_flop_plan_events_follow_the_stored_bit() {
        use crate::states::{State, Toggle};
        let plan = &arc_plans(Kind::FlipFlopRising, 80.0, 2.88)[0];
        let mut events: Vec<(f64, bool, bool)> = plan.clock.iter().map(|&(t, l)| (t, true, l)).collect();
        events.extend(plan.data.iter().map(|&(t, l)| (t, false, l)));
        events.sort_by(|a, b| a.0.partial_cmp(&b.0).unwrap());
        let mut state = State::new(false, false, false);
        for (time, is_clock, level) in events {
            let before = Kind::FlipFlopRising.output(state);
            let toggle = if is_clock { Toggle::Clock } else { Toggle::Data };
            if (if is_clock { state.clock } else { state.data }) != level {
                state = Kind::FlipFlopRising.next(state, toggle);
            }
            if let Some(&(_, _, out_rising)) = plan.events.iter().find(|e| e.0 == time) {
                assert_ne!(before, Kind::FlipFlopRising.output(state));
                assert_eq!(Kind::FlipFlopRising.output(state), out_rising);
            }
        }
    }
}
