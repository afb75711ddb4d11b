// ============================================================================
// sta_power.rs : one-flop STA power against the Liberty and ngspice
// ============================================================================

use crate::bench::{energy_measures, Edges, LedgerBench, EVENT_PS, STOP_OFFSET_PS, WINDOW_LEAD_PS};
use crate::engine::Measures;
use crate::kitpower::{literals, Edge, KitGroup, Rail};
use crate::ledger::energies;
use crate::liberty::lookup::lookup;
use crate::liberty::parse::Group;
use crate::sta::tagged;
use crate::states::{State, Toggle};
use anyhow::{anyhow, bail, Context as _, Result};
use std::collections::BTreeMap;

pub const CELL: &str = "DFFHQNx1";
pub const PERIOD_PS: f64 = 500.0;
pub const CYCLES: usize = 20;
pub const ACTIVITIES: [f64; 2] = [0.1, 0.5];
pub const SEED: u64 = 0x6368_6172_6765_0017;

// D moves in the clock's low phase, three quarters into the cycle, so it is
// captured at the next rising edge far from setup and hold
pub const DATA_PHASE: f64 = 0.75;

// OpenSTA against the hand calculation, and ngspice against OpenSTA
pub const HAND_LIMIT: f64 = 0.01;
pub const SIMULATION_LIMIT: f64 = 0.10;

const LEVEL_TOLERANCE: f64 = 0.1;

// ----------------------------------------------------------------------------
// Design
// ----------------------------------------------------------------------------

// Verilog of the one-flop design on the flavour's flop, for OpenSTA
pub fn one_flop(cell: &str) -> String {
    format!(
        r"// one_flop.v : one {cell} for the power check, written by charge-ledger sta-power

module one_flop (
    input  wire clk,
    input  wire d,
    output wire qn
);

    {cell} flop (
        .CLK (clk),
        .D   (d),
        .QN  (qn)
    );

endmodule
"
    )
}

// ----------------------------------------------------------------------------
// Stimulus
// ----------------------------------------------------------------------------

// Cycles in which D toggles. The count is exactly the activity times the
// cycles, so the stimulus has the activity that OpenSTA is given.
#[derive(Clone, Debug, PartialEq)]
pub struct Stimulus {
    pub activity: f64,
    pub toggles: Vec<bool>,
}

fn next(state: &mut u64) -> u64 {
    *state ^= *state >> 12;
    *state ^= *state << 25;
    *state ^= *state >> 27;
    state.wrapping_mul(0x2545_f491_4f6c_dd1d)
}

impl Stimulus {
    pub fn draw(activity: f64, cycles: usize, seed: u64) -> Result<Stimulus> {
        let wanted = activity * cycles as f64;
        let count = wanted.round();
        if !(activity > 0.0 && activity <= 1.0) || (wanted - count).abs() > 1e-9 || seed == 0 {
            bail!("activity {activity} over {cycles} cycles is not a whole number of D toggles in (0, 1] per cycle, or the seed is zero");
        }

        // partial Fisher-Yates over the cycles
        let mut order: Vec<usize> = (0..cycles).collect();
        let mut state = seed;
        for k in 0..count as usize {
            let pick = k + (next(&mut state) % (cycles - k) as u64) as usize;
            order.swap(k, pick);
        }
        let mut toggles = vec![false; cycles];
        for &cycle in &order[..count as usize] {
            toggles[cycle] = true;
        }
        Ok(Stimulus { activity, toggles })
    }

    pub fn cycles(&self) -> usize {
        self.toggles.len()
    }

    pub fn count(&self) -> usize {
        self.toggles.iter().filter(|&&t| t).count()
    }
}

// ----------------------------------------------------------------------------
// Trace of the flop
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Pin {
    Clock,
    Data,
}

// An edge at its 50% time, with the flop's state just before it
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Event {
    pub time_ps: f64,
    pub pin: Pin,
    pub rising: bool,
    pub before: State,
}

impl Event {
    pub fn after(&self) -> State {
        let s = self.before;
        match (self.pin, self.rising) {
            (Pin::Clock, true) => State::new(true, s.data, s.data),
            (Pin::Clock, false) => State::new(false, s.data, s.stored),
            (Pin::Data, level) => State::new(s.clock, level, s.stored),
        }
    }
}

// The window opens the ledger lead before the first rising edge and holds
// exactly the stimulus's cycles, each from just before one rising edge to
// just before the next.
pub fn window(stimulus: &Stimulus) -> (f64, f64) {
    let start = EVENT_PS - WINDOW_LEAD_PS;
    (start, start + stimulus.cycles() as f64 * PERIOD_PS)
}

// Every edge of the window, from the state with CLK, D and IQ low
pub fn events(stimulus: &Stimulus) -> Vec<Event> {
    let mut state = State::new(false, false, false);
    let mut list = Vec::new();
    let mut push = |time_ps: f64, pin: Pin, rising: bool, state: &mut State| {
        let event = Event { time_ps, pin, rising, before: *state };
        *state = event.after();
        list.push(event);
    };
    for (cycle, &toggle) in stimulus.toggles.iter().enumerate() {
        let edge = EVENT_PS + cycle as f64 * PERIOD_PS;
        push(edge, Pin::Clock, true, &mut state);
        push(edge + PERIOD_PS / 2.0, Pin::Clock, false, &mut state);
        if toggle {
            let rising = !state.data;
            push(edge + DATA_PHASE * PERIOD_PS, Pin::Data, rising, &mut state);
        }
    }
    list
}

// State at a time, the events before it applied
pub fn state_at(list: &[Event], time_ps: f64) -> State {
    list.iter().filter(|event| event.time_ps < time_ps).last().map_or(State::new(false, false, false), |event| event.after())
}

// Fraction of the window with D high
pub fn data_duty(stimulus: &Stimulus) -> f64 {
    let (start, stop) = window(stimulus);
    let list = events(stimulus);
    let mut high = 0.0;
    let mut since = start;
    let mut level = false;
    for event in list.iter().filter(|event| event.pin == Pin::Data) {
        if level {
            high += event.time_ps - since;
        }
        since = event.time_ps;
        level = event.rising;
    }
    if level {
        high += stop - since;
    }
    high / (stop - start)
}

// Rising edges of QN in the window, each of which charges the load
pub fn output_rises(list: &[Event]) -> usize {
    list.iter().filter(|event| event.pin == Pin::Clock && event.rising && event.before.stored && !event.before.data).count()
}

// ----------------------------------------------------------------------------
// Direct run on the ledger bench
// ----------------------------------------------------------------------------

pub fn deck(bench: &LedgerBench, stimulus: &Stimulus) -> Result<String> {
    let vdd = bench.context.corner.vdd;
    let kind = bench.spec.kind;
    let list = events(stimulus);
    let (start, stop) = window(stimulus);
    let mut edges = Edges::setup(kind, State::new(false, false, false));
    for event in &list {
        let toggle = if event.pin == Pin::Clock { Toggle::Clock } else { Toggle::Data };
        edges.push(toggle, event.time_ps, event.rising);
    }

    let mut measures = vec![energy_measures("", start, stop)];
    for cycle in 0..=stimulus.cycles() {
        let at = start + cycle as f64 * PERIOD_PS;
        measures.push(format!(".meas tran v_out{cycle} find v(out) at={at}p"));
    }
    let (low, high) = (0.1 * vdd, 0.9 * vdd);
    for (net, name) in [("clock_pin", "clock"), ("data_pin", "data")] {
        for (word, from, to) in [("rise", low, high), ("fall", high, low)] {
            measures.push(format!(
                ".meas tran slew_{name}_{word} trig v({net}) val={from} {word}=1 td={start}p targ v({net}) val={to} {word}=1 td={start}p"
            ));
        }
    }
    let title = format!("{} one-flop power at activity {} {}", bench.spec.name, stimulus.activity, bench.context.corner.name);
    bench.deck_with(&title, &edges, &[], stop + 2.0 + STOP_OFFSET_PS, &measures.join("\n"))
}

#[derive(Clone, Debug, PartialEq)]
pub struct Simulated {
    pub e_internal_fj: f64,
    pub rises: usize,
    pub load_fj: f64,
    pub per_cycle_fj: f64,
    pub clock_slew_ps: (f64, f64),
    pub data_slew_ps: (f64, f64),
}

// Cell energy per cycle as Liberty books it: the VDD pin's energy less
// C V^2 for each rise of QN, which STA counts as switching power
pub fn simulated(label: &str, measures: &Measures, stimulus: &Stimulus, vdd: f64, load_ff: f64) -> Result<Simulated> {
    let get = |key: &str| measures.get(key).copied().with_context(|| format!("{label}: measure {key} missing"));
    let e_internal_fj = energies(label, measures, vdd)?.e_internal;

    // QN at every cycle boundary, as the cell function gives it
    let list = events(stimulus);
    let (start, _) = window(stimulus);
    for cycle in 0..=stimulus.cycles() {
        let at = start + cycle as f64 * PERIOD_PS;
        let expected = if state_at(&list, at).stored { 0.0 } else { vdd };
        let level = get(&format!("v_out{cycle}"))?;
        if !((level - expected).abs() <= LEVEL_TOLERANCE * vdd) {
            bail!("{label}: QN at {level:.3} V at {at} ps, {expected} V expected from the stimulus");
        }
    }

    let slew = |key: &str| -> Result<f64> {
        let value = get(key)? * 1e12;
        if !(value.is_finite() && value > 0.0) {
            bail!("{label}: {key} of {value} ps");
        }
        Ok(value)
    };
    let rises = output_rises(&list);
    let load_fj = rises as f64 * load_ff * vdd * vdd;
    Ok(Simulated {
        e_internal_fj,
        rises,
        load_fj,
        per_cycle_fj: (e_internal_fj - load_fj) / stimulus.cycles() as f64,
        clock_slew_ps: (slew("slew_clock_rise")?, slew("slew_clock_fall")?),
        data_slew_ps: (slew("slew_data_rise")?, slew("slew_data_fall")?),
    })
}

// ----------------------------------------------------------------------------
// OpenSTA's figures
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Activity {
    pub pin: String,
    pub density_per_s: f64,
    pub duty: f64,
    pub origin: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct StaFigures {
    pub internal_w: f64,
    pub switching_w: f64,
    pub leakage_w: f64,
    pub total_w: f64,
    pub activities: Vec<Activity>,
    pub setup_slack_ps: f64,
    pub hold_slack_ps: f64,
}

fn numbers<const N: usize>(line: &str, words: [&str; N]) -> Result<[f64; N]> {
    let fields: Vec<&str> = line.split_whitespace().collect();
    if fields.len() != 2 * N {
        bail!("cannot read `{line}`");
    }
    let mut values = [0.0; N];
    for (k, word) in words.iter().enumerate() {
        let value: f64 = fields[2 * k + 1].parse().map_err(|_| anyhow!("cannot read `{line}`"))?;
        if fields[2 * k] != *word || !value.is_finite() {
            bail!("cannot read `{line}`");
        }
        values[k] = value;
    }
    Ok(values)
}

fn single<'a>(text: &'a str, tag: &str) -> Result<&'a str> {
    match tagged(text, tag).as_slice() {
        [line] => Ok(line),
        [] => bail!("OpenSTA output has no `{tag}:` line"),
        lines => bail!("OpenSTA output has {} `{tag}:` lines, one expected", lines.len()),
    }
}

// The `power:`, `activity:` and `timing:` lines that sta/power.tcl prints
pub fn parse_sta(text: &str) -> Result<StaFigures> {
    let [internal_w, switching_w, leakage_w, total_w] = numbers(single(text, "power")?, ["internal", "switching", "leakage", "total"])?;
    if (internal_w + switching_w + leakage_w - total_w).abs() > 1e-6 * total_w.abs() || internal_w <= 0.0 || leakage_w <= 0.0 {
        bail!("OpenSTA power line does not add up or holds no internal or leakage power");
    }
    let [setup_slack_ps, hold_slack_ps] = numbers(single(text, "timing")?, ["setup", "hold"])?;

    let mut activities = Vec::new();
    for line in tagged(text, "activity") {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let parsed = match fields.as_slice() {
            [pin, "density", density, "duty", duty, "origin", origin] => density.parse::<f64>().ok().zip(duty.parse::<f64>().ok()).map(|(d, u)| (pin, d, u, origin)),
            _ => None,
        };
        let Some((pin, density_per_s, duty, origin)) = parsed.filter(|(_, d, u, _)| d.is_finite() && (0.0..=1.0).contains(u)) else {
            bail!("cannot read activity line `{line}`");
        };
        activities.push(Activity { pin: pin.to_string(), density_per_s, duty, origin: origin.to_string() });
    }
    for pin in ["CLK", "D", "QN"] {
        if activities.iter().filter(|a| a.pin == pin).count() != 1 {
            bail!("OpenSTA output gives no single activity line for pin {pin}");
        }
    }
    Ok(StaFigures { internal_w, switching_w, leakage_w, total_w, activities, setup_slack_ps, hold_slack_ps })
}

// ----------------------------------------------------------------------------
// Hand calculation from the written Liberty
// ----------------------------------------------------------------------------

// What the design sets, in ps and fF; duty is D's fraction of time high
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Design {
    pub period_ps: f64,
    pub activity: f64,
    pub duty: f64,
    pub clock_slew_ps: (f64, f64),
    pub data_slew_ps: (f64, f64),
    pub load_ff: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Term {
    pub pin: String,
    pub when: Option<String>,
    pub edge: Edge,
    pub slew_ps: f64,
    pub load_ff: Option<f64>,
    pub energy_fj: f64,
    pub rate_per_ns: f64,
}

impl Term {
    // fJ per ns is uW
    pub fn power_uw(&self) -> f64 {
        self.energy_fj * self.rate_per_ns
    }
}

impl Design {
    // Probability that a pin is high, each pin taken apart from the others
    fn high(&self, pin: &str) -> Result<f64> {
        match pin {
            "CLK" => Ok(0.5),
            "D" => Ok(self.duty),
            "QN" => Ok(1.0 - self.duty),
            other => bail!("pin {other} of a condition is not a pin of the one-flop design"),
        }
    }

    pub fn probability(&self, when: Option<&str>) -> Result<f64> {
        let Some(when) = when else { return Ok(1.0) };
        let levels = literals(when).map_err(|problem| anyhow!("condition \"{when}\" {problem}"))?;
        levels.iter().try_fold(1.0, |product, (pin, &level)| Ok(product * if level { self.high(pin)? } else { 1.0 - self.high(pin)? }))
    }

    // Transitions per ns; QN follows D, at most once a cycle
    pub fn density_per_ns(&self, pin: &str) -> Result<f64> {
        match pin {
            "CLK" => Ok(2.0 / self.period_ps * 1e3),
            "D" => Ok(self.activity / self.period_ps * 1e3),
            "QN" => Ok(self.activity.min(1.0) / self.period_ps * 1e3),
            other => bail!("pin {other} is not a pin of the one-flop design"),
        }
    }

    pub fn slew_ps(&self, pin: &str, edge: Edge) -> Result<f64> {
        let (rise, fall) = match pin {
            "CLK" => self.clock_slew_ps,
            "D" => self.data_slew_ps,
            other => bail!("pin {other} has no slew in the one-flop design"),
        };
        Ok(if edge == Edge::Rise { rise } else { fall })
    }
}

// One term per group and edge. An input pin's group is taken at its own
// slew; each edge happens at half the pin's density times the probability
// of its condition. QN's group is taken at the clock slew of the same edge
// and the load, at half QN's density each.
pub fn hand_terms(groups: &[KitGroup], design: &Design) -> Result<Vec<Term>> {
    let mut terms = Vec::new();
    for group in groups {
        if group.rail != Rail::Vdd {
            bail!("{}: a group under {} is not read by this calculation, which books every event on VDD", group.place, group.rail.name());
        }
        let (slew_ps, load_ff) = match group.related_pin.as_deref() {
            None => (design.slew_ps(&group.pin, group.edge)?, None),
            Some("CLK") if group.pin == "QN" && group.when.is_none() => (design.slew_ps("CLK", group.edge)?, Some(design.load_ff)),
            Some(related) => bail!("{}: pin {} related to {related} with condition {:?} is not read by this calculation", group.place, group.pin, group.when),
        };
        let energy_fj = lookup(&group.table, slew_ps, load_ff).with_context(|| group.place.clone())?;
        let rate_per_ns = design.density_per_ns(&group.pin)? / 2.0 * design.probability(group.when.as_deref())?;
        terms.push(Term { pin: group.pin.clone(), when: group.when.clone(), edge: group.edge, slew_ps, load_ff, energy_fj, rate_per_ns });
    }
    if !terms.iter().any(|term| term.pin == "QN") {
        bail!("the flop has no internal power on QN");
    }
    Ok(terms)
}

// ----------------------------------------------------------------------------
// Leakage
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Leakage {
    pub cell_pw: f64,
    pub states: Vec<(String, f64)>,
}

pub fn leakage_groups(lib: &Group, cell: &str) -> Result<Leakage> {
    let unit = lib.text("leakage_power_unit")?;
    let scale = match unit.as_str() {
        "1pW" => 1.0,
        "1nW" => 1e3,
        other => bail!("leakage_power_unit {other} is neither 1pW nor 1nW"),
    };
    let group = lib.group("cell", cell)?;
    let cell_pw = group.number("cell_leakage_power")? * scale;
    let mut states = Vec::new();
    for leakage in group.children("leakage_power") {
        states.push((leakage.text("when")?, leakage.number("value")? * scale));
    }
    if states.is_empty() {
        bail!("{}: cell {cell} has no leakage_power group", group.place(group.line));
    }
    Ok(Leakage { cell_pw, states })
}

// Each state's leakage times the probability of its condition; the cell's
// own figure holds for whatever probability the conditions leave
pub fn hand_leakage_pw(leakage: &Leakage, design: &Design) -> Result<f64> {
    let mut sum = 0.0;
    let mut covered = 0.0;
    for (when, value) in &leakage.states {
        let probability = design.probability(Some(when))?;
        sum += value * probability;
        covered += probability;
    }
    Ok(sum + leakage.cell_pw * (1.0 - covered))
}

// ----------------------------------------------------------------------------
// The Liberty over the simulated trace
// ----------------------------------------------------------------------------

fn holds(when: Option<&str>, levels: &BTreeMap<&str, bool>) -> Result<bool> {
    let Some(when) = when else { return Ok(true) };
    let wanted = literals(when).map_err(|problem| anyhow!("condition \"{when}\" {problem}"))?;
    wanted.iter().try_fold(true, |all, (pin, level)| match levels.get(pin.as_str()) {
        Some(actual) => Ok(all && actual == level),
        None => bail!("condition \"{when}\" names pin {pin}, which the flop has not"),
    })
}

fn pin_levels(state: &State) -> BTreeMap<&'static str, bool> {
    BTreeMap::from([("CLK", state.clock), ("D", state.data), ("QN", !state.stored)])
}

fn one_group<'a>(groups: &'a [KitGroup], pin: &str, related: Option<&str>, edge: Edge, state: &State) -> Result<&'a KitGroup> {
    let levels = pin_levels(state);
    let mut found = Vec::new();
    for group in groups.iter().filter(|g| g.rail == Rail::Vdd && g.pin == pin && g.related_pin.as_deref() == related && g.edge == edge) {
        if holds(group.when.as_deref(), &levels)? {
            found.push(group);
        }
    }
    match found.as_slice() {
        [group] => Ok(group),
        [] => bail!("no {} group of pin {pin} holds in state {state}", edge.group()),
        _ => bail!("{} {} groups of pin {pin} hold in state {state}", found.len(), edge.group()),
    }
}

// Whole-window energies of the trace by part (fJ)
#[derive(Clone, Debug, PartialEq)]
pub struct TraceEnergy {
    pub clock_fj: f64,
    pub data_fj: f64,
    pub output_fj: f64,
    pub leakage_fj: f64,
    pub cycles: usize,
}

impl TraceEnergy {
    pub fn events_fj(&self) -> f64 {
        self.clock_fj + self.data_fj + self.output_fj
    }

    pub fn per_cycle_fj(&self) -> f64 {
        (self.events_fj() + self.leakage_fj) / self.cycles as f64
    }
}

// Each event priced from the group that holds in the state before it, at the
// slews and load of the design, and each state's leakage over its time. An
// output move is priced on QN at the rising clock's slew, because both QN
// edges come from that clock edge.
pub fn trace_energy(groups: &[KitGroup], leakage: &Leakage, stimulus: &Stimulus, design: &Design) -> Result<TraceEnergy> {
    let list = events(stimulus);
    let (mut clock_fj, mut data_fj, mut output_fj) = (0.0, 0.0, 0.0);
    for event in &list {
        let before = &event.before;
        let edge = if event.rising { Edge::Rise } else { Edge::Fall };
        match event.pin {
            Pin::Clock if event.rising && before.data != before.stored => {
                let qn_edge = if before.stored { Edge::Rise } else { Edge::Fall };
                let group = one_group(groups, "QN", Some("CLK"), qn_edge, before)?;
                output_fj += lookup(&group.table, design.clock_slew_ps.0, Some(design.load_ff))?;
            }
            Pin::Clock => clock_fj += lookup(&one_group(groups, "CLK", None, edge, before)?.table, design.slew_ps("CLK", edge)?, None)?,
            Pin::Data => data_fj += lookup(&one_group(groups, "D", None, edge, before)?.table, design.slew_ps("D", edge)?, None)?,
        }
    }

    // leakage of each state over its time in the window; pW times ps is 1e-9 fJ
    let (start, stop) = window(stimulus);
    let mut leakage_fj = 0.0;
    let mut since = start;
    let mut state = State::new(false, false, false);
    for event in list.iter().map(|e| (e.time_ps, e.after())).chain(std::iter::once((stop, State::new(false, false, false)))) {
        let levels = pin_levels(&state);
        let mut matching = Vec::new();
        for (when, value) in &leakage.states {
            if holds(Some(when), &levels)? {
                matching.push(*value);
            }
        }
        let [value] = matching.as_slice() else {
            bail!("{} leakage groups hold in state {state}, one expected", matching.len());
        };
        leakage_fj += value * (event.0 - since) * 1e-9;
        since = event.0;
        state = event.1;
    }
    Ok(TraceEnergy { clock_fj, data_fj, output_fj, leakage_fj, cycles: stimulus.cycles() })
}

// ----------------------------------------------------------------------------
// Verdicts
// ----------------------------------------------------------------------------

// Relative error against a reference, which must be a number and not zero
pub fn relative(value: f64, reference: f64) -> f64 {
    (value - reference) / reference.abs()
}

pub fn within(value: f64, reference: f64, limit: f64) -> bool {
    crate::hand::within(value, reference, (limit, 0.0))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse::parse_library;
    use crate::kitpower::kit_groups;

    const FLOP: &str = "DFFHQNx1_ASAP7_75t_R";

    #[test]
    fn stimulus_has_the_activity_and_is_fixed() {
        let a = Stimulus::draw(0.1, 20, SEED).unwrap();
        assert_eq!(a.count(), 2);
        assert_eq!(a, Stimulus::draw(0.1, 20, SEED).unwrap());
        assert_eq!(Stimulus::draw(0.5, 20, SEED).unwrap().count(), 10);
        assert_ne!(Stimulus::draw(0.5, 20, SEED).unwrap(), Stimulus::draw(0.5, 20, SEED + 1).unwrap());
        assert_eq!(Stimulus::draw(1.0, 20, SEED).unwrap().count(), 20);
        // 0.125 of 20 cycles is no whole count
        assert!(Stimulus::draw(0.125, 20, SEED).is_err());
        assert!(Stimulus::draw(0.0, 20, SEED).is_err());
        assert!(Stimulus::draw(1.05, 20, SEED).is_err());
        assert!(Stimulus::draw(0.1, 20, 0).is_err());
    }

    fn stimulus(toggles: &[usize], cycles: usize) -> Stimulus {
        let mut list = vec![false; cycles];
        toggles.iter().for_each(|&c| list[c] = true);
        Stimulus { activity: toggles.len() as f64 / cycles as f64, toggles: list }
    }

    #[test]
    fn trace_follows_the_flop() {
        // D rises in cycle 0 and falls in cycle 2
        let s = stimulus(&[0, 2], 4);
        let list = events(&s);
        assert_eq!(list.len(), 10);
        assert_eq!((list[2].time_ps, list[2].pin, list[2].rising), (1375.0, Pin::Data, true));
        // the rise of cycle 1 captures the 1, so QN falls there
        assert_eq!(list[3].before, State::new(false, true, false));
        assert_eq!(list[3].after(), State::new(true, true, true));
        // the rise of cycle 3 captures the 0, and QN rises once in the window
        assert_eq!(output_rises(&list), 1);
        assert_eq!(state_at(&list, 1900.0), State::new(false, true, true));
        assert_eq!(window(&s), (980.0, 2980.0));
        // D high from 1375 to 2375 ps of 2000 ps
        assert!((data_duty(&s) - 0.5).abs() < 1e-12);
    }

    #[test]
    fn probability_takes_each_pin_apart() {
        let design = Design { period_ps: 500.0, activity: 0.1, duty: 0.3, clock_slew_ps: (4.0, 5.0), data_slew_ps: (6.0, 7.0), load_ff: 2.0 };
        assert!((design.probability(Some("!D & QN")).unwrap() - 0.7 * 0.7).abs() < 1e-12);
        assert!((design.probability(Some("D & !QN")).unwrap() - 0.3 * 0.3).abs() < 1e-12);
        assert!((design.probability(Some("CLK & !QN")).unwrap() - 0.5 * 0.3).abs() < 1e-12);
        assert_eq!(design.probability(None).unwrap(), 1.0);
        assert!(design.probability(Some("SE & D")).is_err());
        assert!(design.probability(Some("D +")).is_err());
        assert!((design.density_per_ns("CLK").unwrap() - 4.0).abs() < 1e-12);
        assert!((design.density_per_ns("D").unwrap() - 0.2).abs() < 1e-12);
        assert_eq!(design.slew_ps("D", Edge::Fall).unwrap(), 7.0);
        assert!(design.slew_ps("QN", Edge::Rise).is_err());
    }

    // A small Liberty: every table's corners differ, QN on a 2 by 2 grid
    const SMALL: &str = r#"library (small) {
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1, ff);
  leakage_power_unit : "1pW";
  power_lut_template (p2) { variable_1 : input_transition_time; variable_2 : total_output_net_capacitance; index_1 ("5, 10"); index_2 ("1, 3"); }
  power_lut_template (p1) { variable_1 : input_transition_time; index_1 ("5, 10"); }
  cell (DFFHQNx1_ASAP7_75t_R) {
    cell_leakage_power : 150;
    leakage_power () { when : "!CLK & !D & QN"; value : 100; }
    leakage_power () { when : "!CLK & D & !QN"; value : 200; }
    leakage_power () { when : "CLK & !D & QN"; value : 300; }
    leakage_power () { when : "CLK & D & !QN"; value : 400; }
    leakage_power () { when : "!CLK & D & QN"; value : 500; }
    leakage_power () { when : "!CLK & !D & !QN"; value : 600; }
    leakage_power () { when : "CLK & D & QN"; value : 700; }
    leakage_power () { when : "CLK & !D & !QN"; value : 800; }
    pin (QN) {
      internal_power () { related_pin : "CLK"; related_pg_pin : VDD;
        rise_power (p2) { values ("1.0, 1.2", "1.4, 1.8"); }
        fall_power (p2) { values ("0.8, 0.9", "1.1, 1.5"); } }
    }
    pin (CLK) {
      internal_power () { when : "!D & QN"; related_pg_pin : VDD;
        rise_power (p1) { values ("0.4, 0.5"); }
        fall_power (p1) { values ("0.7, 0.9"); } }
      internal_power () { when : "D & !QN"; related_pg_pin : VDD;
        rise_power (p1) { values ("0.45, 0.6"); }
        fall_power (p1) { values ("0.75, 0.8"); } }
      internal_power () { when : "D & QN"; related_pg_pin : VDD;
        fall_power (p1) { values ("1.0, 1.1"); } }
      internal_power () { when : "!D & !QN"; related_pg_pin : VDD;
        fall_power (p1) { values ("1.2, 1.3"); } }
    }
    pin (D) {
      internal_power () { when : "!CLK & QN"; related_pg_pin : VDD;
        rise_power (p1) { values ("0.3, 0.2"); }
        fall_power (p1) { values ("0.5, 0.6"); } }
      internal_power () { when : "!CLK & !QN"; related_pg_pin : VDD;
        rise_power (p1) { values ("0.25, 0.35"); }
        fall_power (p1) { values ("0.55, 0.45"); } }
      internal_power () { when : "CLK & QN"; related_pg_pin : VDD;
        rise_power (p1) { values ("-0.05, -0.04"); }
        fall_power (p1) { values ("0.09, 0.08"); } }
      internal_power () { when : "CLK & !QN"; related_pg_pin : VDD;
        rise_power (p1) { values ("-0.08, -0.07"); }
        fall_power (p1) { values ("0.1, 0.12"); } }
    }
  }
}
"#;

    fn small() -> (Vec<KitGroup>, Leakage) {
        let lib = parse_library(SMALL, "small.lib").unwrap();
        (kit_groups(&lib, FLOP).unwrap(), leakage_groups(&lib, FLOP).unwrap())
    }

    // Hand calculation at one point, written out term by term
    #[test]
    fn hand_terms_at_one_point() {
        let (groups, leakage) = small();
        let design = Design { period_ps: 500.0, activity: 0.5, duty: 0.5, clock_slew_ps: (7.5, 6.0), data_slew_ps: (5.0, 10.0), load_ff: 2.0 };
        let terms = hand_terms(&groups, &design).unwrap();
        assert_eq!(terms.len(), 2 + 6 + 8);
        let total: f64 = terms.iter().map(Term::power_uw).sum();

        // QN: rise at 7.5 ps and 2 fF is half way on both axes, fall at 6 ps
        let qn_rise = (1.0 + 1.2 + 1.4 + 1.8) / 4.0;
        let qn_fall = 0.85 + 0.2 * (1.3 - 0.85);
        // one transition a ns, half of them each way
        let qn = (qn_rise + qn_fall) * 0.5;
        // CLK: 4 transitions a ns, each condition a quarter of the time
        let clock_rise = (0.4 + 0.5 * 0.1) + (0.45 + 0.5 * 0.15);
        let clock_fall = (0.7 + 0.2 * 0.2) + (0.75 + 0.2 * 0.05) + (1.0 + 0.2 * 0.1) + (1.2 + 0.2 * 0.1);
        let clock = (clock_rise + clock_fall) * 0.25 * 2.0;
        // D: 1 transition a ns, rise at 5 ps and fall at 10 ps
        let data_rise: f64 = 0.3 + 0.25 - 0.05 - 0.08;
        let data_fall: f64 = 0.6 + 0.45 + 0.08 + 0.12;
        let data = (data_rise + data_fall) * 0.25 * 0.5;
        assert!((total - (qn + clock + data)).abs() < 1e-12, "{total} against {}", qn + clock + data);

        // every state an eighth of the time: the mean of the eight
        assert!((hand_leakage_pw(&leakage, &design).unwrap() - 450.0).abs() < 1e-9);
    }

    #[test]
    fn energy_twice_as_large_moves_the_hand_total_twice() {
        let (mut groups, _) = small();
        let design = Design { period_ps: 500.0, activity: 0.1, duty: 0.4, clock_slew_ps: (4.3, 4.5), data_slew_ps: (6.0, 6.5), load_ff: 2.46 };
        let once: f64 = hand_terms(&groups, &design).unwrap().iter().map(Term::power_uw).sum();
        groups.iter_mut().for_each(|g| g.table.values.iter_mut().flatten().for_each(|v| *v *= 2.0));
        let twice: f64 = hand_terms(&groups, &design).unwrap().iter().map(Term::power_uw).sum();
        assert!((twice - 2.0 * once).abs() < 1e-12);
    }

    #[test]
    fn groups_the_calculation_cannot_read_fail() {
        let text = SMALL.replacen("internal_power () { related_pin : \"CLK\";", "internal_power () { related_pin : \"D\";", 1);
        let lib = parse_library(&text, "small.lib").unwrap();
        let design = Design { period_ps: 500.0, activity: 0.1, duty: 0.5, clock_slew_ps: (5.0, 5.0), data_slew_ps: (5.0, 5.0), load_ff: 2.0 };
        assert!(hand_terms(&kit_groups(&lib, FLOP).unwrap(), &design).is_err());
        let text = SMALL.replacen("when : \"!D & QN\"", "when : \"!D & SE\"", 1);
        let lib = parse_library(&text, "small.lib").unwrap();
        assert!(hand_terms(&kit_groups(&lib, FLOP).unwrap(), &design).is_err());
        let text = SMALL.replacen("leakage_power_unit : \"1pW\";", "leakage_power_unit : \"1mW\";", 1);
        assert!(leakage_groups(&parse_library(&text, "small.lib").unwrap(), FLOP).is_err());
    }

    #[test]
    fn trace_prices_each_event_from_its_state() {
        let (groups, leakage) = small();
        let design = Design { period_ps: 500.0, activity: 0.5, duty: 0.5, clock_slew_ps: (5.0, 10.0), data_slew_ps: (10.0, 5.0), load_ff: 1.0 };
        // D rises in cycle 0 and falls in cycle 2, four cycles
        let s = stimulus(&[0, 2], 4);
        let trace = trace_energy(&groups, &leakage, &s, &design).unwrap();
        // in time order: CLK rise !D&QN, fall !D&QN, D rise !CLK&QN, QN fall,
        // CLK fall D&!QN, rise D&!QN, fall D&!QN, D fall !CLK&!QN, QN rise,
        // CLK fall !D&QN; clock rises at 5 ps, falls at 10 ps
        let expected = 0.4 + 0.9 + 0.2 + 0.8 + 0.8 + 0.45 + 0.8 + 0.55 + 1.0 + 0.9;
        assert!((trace.events_fj() - expected).abs() < 1e-12, "{}", trace.events_fj());
        assert!((trace.output_fj - 1.8).abs() < 1e-12 && (trace.data_fj - 0.75).abs() < 1e-12);

        // 000 from 980 to 1000, 100 to 1250, 000 to 1375, 010 to 1500,
        // 111 to 1750, 011 to 2000, 111 to 2250, 011 to 2375, 001 to 2500,
        // 100 to 2750, 000 to 2980, in pW times ps
        let leak = 100.0 * 20.0 + 300.0 * 250.0 + 100.0 * 125.0 + 500.0 * 125.0 + 400.0 * 250.0 + 200.0 * 250.0
            + 400.0 * 250.0 + 200.0 * 125.0 + 600.0 * 125.0 + 300.0 * 250.0 + 100.0 * 230.0;
        assert!((trace.leakage_fj - leak * 1e-9).abs() < 1e-15, "{}", trace.leakage_fj);
        assert!((trace.per_cycle_fj() - (expected + leak * 1e-9) / 4.0).abs() < 1e-12);

        // a state that no group covers fails
        let missing: Vec<KitGroup> = groups.into_iter().filter(|g| g.when.as_deref() != Some("D & !QN")).collect();
        assert!(trace_energy(&missing, &leakage, &s, &design).is_err());
    }

    const STA_OUTPUT: &str = "some report\n\
power: internal 2.521419e-06 switching 1.204832e-07 leakage 1.661401e-10 total 2.642069e-06\n\
activity: CLK density 4.00000e+09 duty 0.500 origin clock\n\
activity: D density 2.00000e+08 duty 0.400 origin propagated\n\
activity: QN density 2.00000e+08 duty 0.600 origin propagated\n\
timing: setup 112.5 hold 370.1\n";

    #[test]
    fn sta_output_is_read_and_garbles_fail() {
        let figures = parse_sta(STA_OUTPUT).unwrap();
        assert_eq!(figures.internal_w, 2.521419e-6);
        assert_eq!(figures.activities[1].duty, 0.4);
        assert_eq!((figures.setup_slack_ps, figures.hold_slack_ps), (112.5, 370.1));

        let garbles = [
            String::new(),
            STA_OUTPUT.replace("power: internal", "power: internals"),
            STA_OUTPUT.replace("2.521419e-06", "two"),
            STA_OUTPUT.replace("2.521419e-06", "nan"),
            STA_OUTPUT.replace("2.521419e-06", "2.6e-06"),
            STA_OUTPUT.replace("leakage 1.661401e-10", "leakage 0"),
            STA_OUTPUT.replace("activity: QN density 2.00000e+08 duty 0.600 origin propagated\n", ""),
            STA_OUTPUT.replace("duty 0.400", "duty 1.4"),
            STA_OUTPUT.replace("timing: setup 112.5 hold 370.1\n", ""),
            format!("{STA_OUTPUT}power: internal 1 switching 1 leakage 1 total 3\n"),
            STA_OUTPUT.replace(" origin clock", ""),
        ];
        for text in garbles {
            assert!(parse_sta(&text).is_err(), "accepted:\n{text}");
        }
    }

    #[test]
    fn limits_are_relative_to_the_reference() {
        assert!(within(1.0099, 1.0, HAND_LIMIT) && within(0.9901, 1.0, HAND_LIMIT));
        assert!(!within(1.0101, 1.0, HAND_LIMIT) && !within(0.9899, 1.0, HAND_LIMIT));
        assert!(within(1.099, 1.0, SIMULATION_LIMIT) && within(0.901, 1.0, SIMULATION_LIMIT));
        assert!(!within(1.101, 1.0, SIMULATION_LIMIT) && !within(0.899, 1.0, SIMULATION_LIMIT));
        // a factor of 2 either way
        assert!(!within(2.0, 1.0, SIMULATION_LIMIT) && !within(0.5, 1.0, SIMULATION_LIMIT));
        assert!(!within(f64::NAN, 1.0, SIMULATION_LIMIT) && !within(1.0, 0.0, SIMULATION_LIMIT));
    }

    #[test]
    fn simulated_energy_takes_off_the_load() {
        let s = stimulus(&[0, 2], 4);
        let mut m = Measures::new();
        for (key, value) in [("q_data", 0.0), ("q_data0", 0.0), ("q_clock", 0.0), ("q_clock0", 0.0), ("q_cell", -10e-15), ("q_vss", 9e-15), ("e_load", 0.0)] {
            m.insert(key.into(), value);
        }
        m.insert("e_deck".into(), 0.7 * 10e-15);
        // QN: 0.7 at 980, 1480 and 1980 ps, 0 after the capture at 1500 ps
        for (cycle, level) in [0.7, 0.7, 0.0, 0.0, 0.7].iter().enumerate() {
            m.insert(format!("v_out{cycle}"), *level);
        }
        for key in ["slew_clock_rise", "slew_clock_fall", "slew_data_rise", "slew_data_fall"] {
            m.insert(key.into(), 5e-12);
        }
        let result = simulated("t", &m, &s, 0.7, 2.0).unwrap();
        assert_eq!(result.rises, 1);
        assert!((result.per_cycle_fj - (7.0 - 2.0 * 0.49) / 4.0).abs() < 1e-9, "{}", result.per_cycle_fj);

        let mut stuck = m.clone();
        stuck.insert("v_out3".into(), 0.7);
        assert!(simulated("t", &stuck, &s, 0.7, 2.0).is_err());
        let mut missing = m.clone();
        missing.remove("slew_data_fall");
        assert!(simulated("t", &missing, &s, 0.7, 2.0).is_err());
        let mut negative = m;
        negative.insert("slew_clock_rise".into(), -1e-12);
        assert!(simulated("t", &negative, &s, 0.7, 2.0).is_err());
    }
}
