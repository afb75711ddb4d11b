// ============================================================================
// patterns.rs : activity-class patterns against the ledger
// ============================================================================

use crate::bench::{energy_measures, Edges, LedgerBench, EVENT_PS, STOP_OFFSET_PS, WINDOW_LEAD_PS};
use crate::ledger::{energies, Row};
use crate::engine::{Measures, Runner};
use crate::report::fixed;
use crate::states::{transitions, Kind, State, Toggle, Transition};
use crate::files::{read_csv_lines, read_text, write_text};
use anyhow::{bail, Context as _, Result};
use rayon::prelude::*;
use std::fmt::Write as _;
use std::path::Path;
use std::time::Instant;

pub const PERIOD_PS:       f64 = 1000.0;
pub const CLOCK_RETURN_PS: f64 = 500.0;
pub const DATA_ONLY_PS:    [f64; 2] = [250.0, 750.0];
pub const EARLY_PS:        f64 = 250.0;
pub const MID_PS:          f64 = 750.0;
pub const LATE_PS:         f64 = 900.0;
pub const PULSE_PS:        [f64; 2] = [600.0, 800.0];

// relative, and fJ per transition; the larger applies
pub const PATTERN_LIMIT:   (f64, f64) = (0.05, 0.1);
pub const LEVEL_TOLERANCE: f64 = 0.1;

// ----------------------------------------------------------------------------
// Classes and patterns
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Class {
    ClockOnly,
    DataOnly,
    AllSwitching,
    NoOutput,
    // clock gate, SE held low
    ClockEnabled,
    ClockDisabled,
    EnableClockLow,
    EnableClockHigh,
    EnableAndClock,
}

impl Class {
    pub const ALL: [Class; 9] = [
        Class::ClockOnly, Class::DataOnly, Class::AllSwitching, Class::NoOutput,
        Class::ClockEnabled, Class::ClockDisabled, Class::EnableClockLow, Class::EnableClockHigh, Class::EnableAndClock,
    ];

    pub fn key(self) -> &'static str {
        match self {
            Class::ClockOnly       => "clock_only",
            Class::DataOnly        => "data_only",
            Class::AllSwitching    => "all_switching",
            Class::NoOutput        => "no_output",
            Class::ClockEnabled    => "clock_enabled",
            Class::ClockDisabled   => "clock_disabled",
            Class::EnableClockLow  => "enable_clock_low",
            Class::EnableClockHigh => "enable_clock_high",
            Class::EnableAndClock  => "enable_and_clock",
        }
    }

    pub fn label(self) -> &'static str {
        match self {
            Class::ClockOnly       => "clock only",
            Class::DataOnly        => "data only",
            Class::AllSwitching    => "all switching",
            Class::NoOutput        => "clock and data, no output",
            Class::ClockEnabled    => "clock only, gate enabled (GCLK toggles)",
            Class::ClockDisabled   => "clock only, gate disabled (GCLK low)",
            Class::EnableClockLow  => "ENA only, CLK low (latch transparent)",
            Class::EnableClockHigh => "ENA only, CLK high (latch opaque)",
            Class::EnableAndClock  => "ENA and CLK (GCLK pulses come and go)",
        }
    }

    pub fn from_key(key: &str) -> Option<Class> {
        Class::ALL.into_iter().find(|class| class.key() == key)
    }

    pub fn of_test(kind: Kind, test: u32) -> Option<Class> {
        match (kind, test) {
            (Kind::ClockGate, 1) => Some(Class::ClockEnabled),
            (Kind::ClockGate, 2) => Some(Class::ClockDisabled),
            (Kind::ClockGate, 3) => Some(Class::EnableClockLow),
            (Kind::ClockGate, 4 | 5) => Some(Class::EnableClockHigh),
            (Kind::ClockGate, 6 | 7) => Some(Class::EnableAndClock),
            (Kind::ClockGate, _) => None,
            (_, 1 | 2) => Some(Class::ClockOnly),
            (_, 3 | 4) => Some(Class::DataOnly),
            (_, 5..=7) => Some(Class::AllSwitching),
            (_, 8) => Some(Class::NoOutput),
            _ => None,
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Event {
    pub time_ps: f64,
    pub toggle: Toggle,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Pattern {
    pub test: u32,
    pub class: Class,
    pub start: State,
    pub cycles: usize,
    pub events: Vec<Event>,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Step {
    pub time_ps: f64,
    pub transition: Transition,
}

fn clock_edges(cycles: usize) -> Vec<Event> {
    let mut events = Vec::new();
    for cycle in 0..cycles {
        let start = cycle as f64 * PERIOD_PS;
        events.push(Event { time_ps: start, toggle: Toggle::Clock });
        events.push(Event { time_ps: start + CLOCK_RETURN_PS, toggle: Toggle::Clock });
    }
    events
}

fn data_edges(times: &[f64]) -> Vec<Event> {
    times.iter().map(|&time_ps| Event { time_ps, toggle: Toggle::Data }).collect()
}

fn merged(mut events: Vec<Event>, more: Vec<Event>) -> Vec<Event> {
    events.extend(more);
    events.sort_by(|a, b| a.time_ps.total_cmp(&b.time_ps));
    events
}

// Clock level before the capturing (flip-flop) or opening (latch) edge
pub fn idle_level(kind: Kind) -> bool {
    kind.transparent_level().map_or(false, |level| !level)
}

pub fn patterns(kind: Kind) -> Vec<Pattern> {
    match kind {
        Kind::ClockGate => clock_gate_patterns(),
        _ => study_patterns(kind),
    }
}

// The study's eight tests
pub fn study_patterns(kind: Kind) -> Vec<Pattern> {
    let idle = idle_level(kind);
    let mut list = Vec::new();

    // clock only
    for (test, level) in [(1, false), (2, true)] {
        let start = State::with_sides(idle, level, level, kind.sides());
        list.push(Pattern { test, class: Class::ClockOnly, start, cycles: 1, events: clock_edges(1) });
    }

    // data only, clock held opaque
    let held = match kind.transparent_level() {
        None => [(false, false), (true, false)],
        Some(level) => [(!level, false), (!level, true)],
    };
    for (test, (clock, stored)) in [(3, held[0]), (4, held[1])] {
        let start = State::with_sides(clock, false, stored, kind.sides());
        list.push(Pattern { test, class: Class::DataOnly, start, cycles: 1, events: data_edges(&DATA_ONLY_PS) });
    }

    // all switching
    // A data edge in the opaque phase starts opposite the stored bit, so the
    // next capturing or opening edge moves the output. A data edge in the
    // transparent phase moves the output itself, so it starts equal.
    for (test, offset) in [(5, EARLY_PS), (6, MID_PS), (7, LATE_PS)] {
        let level = if offset < CLOCK_RETURN_PS { !idle } else { idle };
        let start = State::with_sides(idle, !kind.is_transparent(level), false, kind.sides());
        let events = merged(clock_edges(2), data_edges(&[offset, PERIOD_PS + offset]));
        list.push(Pattern { test, class: Class::AllSwitching, start, cycles: 2, events });
    }

    // clock and data, no output
    let events = merged(clock_edges(1), data_edges(&PULSE_PS));
    list.push(Pattern { test: 8, class: Class::NoOutput, start: State::with_sides(idle, false, false, kind.sides()), cycles: 1, events });
    list
}

// The clock gate's own classes, SE held low. Each cycle starts with the
// rising CLK edge, where the latch closes, so CLK is low at both ends.
pub fn clock_gate_patterns() -> Vec<Pattern> {
    let kind = Kind::ClockGate;
    let state = |clock, enable, stored| State::with_sides(clock, enable, stored, kind.sides());
    let mut list = Vec::new();

    // clock only
    list.push(Pattern { test: 1, class: Class::ClockEnabled, start: state(false, true, true), cycles: 1, events: clock_edges(1) });
    list.push(Pattern { test: 2, class: Class::ClockDisabled, start: state(false, false, false), cycles: 1, events: clock_edges(1) });

    // ENA only, CLK held low or high
    list.push(Pattern { test: 3, class: Class::EnableClockLow, start: state(false, false, false), cycles: 1, events: data_edges(&DATA_ONLY_PS) });
    for (test, stored) in [(4, false), (5, true)] {
        list.push(Pattern { test, class: Class::EnableClockHigh, start: state(true, false, stored), cycles: 1, events: data_edges(&DATA_ONLY_PS) });
    }

    // ENA and CLK
    // ENA rises in the first cycle and falls in the second, so the first
    // clock pulse is blocked and the second passes. In test 6 ENA moves in
    // the low phase and the transparent latch follows it at once; in test 7
    // it moves in the high phase and the latch takes it at the falling edge.
    for (test, offset) in [(6, MID_PS), (7, EARLY_PS)] {
        let events = merged(clock_edges(2), data_edges(&[offset, PERIOD_PS + offset]));
        list.push(Pattern { test, class: Class::EnableAndClock, start: state(false, false, false), cycles: 2, events });
    }
    list
}

impl Pattern {
    // Every toggle must be a ledger transition, the pattern must end in its
    // start state, and its toggles must make its class.
    pub fn steps(&self, kind: Kind) -> Result<Vec<Step>> {
        let name = format!("test {}", self.test);
        let table = transitions(kind);
        let end_ps = self.cycles as f64 * PERIOD_PS;
        let mut state = self.start;
        let mut steps: Vec<Step> = Vec::new();
        for event in &self.events {
            if steps.last().is_some_and(|last| event.time_ps <= last.time_ps) {
                bail!("{name}: event times must increase");
            }
            if !(0.0..end_ps).contains(&event.time_ps) {
                bail!("{name}: event at {} ps lies outside its {} cycles", event.time_ps, self.cycles);
            }
            let Some(transition) = table.iter().find(|t| t.from == state && t.toggle == event.toggle) else {
                bail!("{name}: a {:?} toggle from {state} is not a transition of {kind:?}", event.toggle);
            };
            steps.push(Step { time_ps: event.time_ps, transition: *transition });
            state = transition.to;
        }
        if steps.is_empty() {
            bail!("{name}: no events");
        }
        if state != self.start {
            bail!("{name}: ends in {state}, not in its start state {}", self.start);
        }
        self.check_class(kind, &steps)?;
        if Class::of_test(kind, self.test) != Some(self.class) {
            bail!("{name}: class {} is not the class of this test on {kind:?}", self.class.label());
        }
        Ok(steps)
    }

    fn check_class(&self, kind: Kind, steps: &[Step]) -> Result<()> {
        let mut clock = vec![0; self.cycles];
        let mut data = vec![0; self.cycles];
        let mut output = vec![0; self.cycles];
        for step in steps {
            let cycle = (step.time_ps / PERIOD_PS) as usize;
            match step.transition.toggle {
                Toggle::Clock => clock[cycle] += 1,
                Toggle::Data => data[cycle] += 1,
                Toggle::Side(_) => bail!("test {}: patterns toggle no side pin", self.test),
            }
            if step.transition.output_changes(kind) {
                output[cycle] += 1;
            }
        }
        let none = |counts: &[usize]| counts.iter().all(|&n| n == 0);
        let every = |counts: &[usize]| counts.iter().all(|&n| n > 0);
        let some = |counts: &[usize]| !none(counts) && !every(counts);
        let clock_low = !self.start.clock;
        let holds = match self.class {
            Class::ClockOnly => every(&clock) && none(&data) && none(&output),
            Class::DataOnly => none(&clock) && every(&data) && none(&output),
            Class::AllSwitching => every(&clock) && every(&data) && every(&output),
            Class::NoOutput => every(&clock) && every(&data) && none(&output),
            Class::ClockEnabled => every(&clock) && none(&data) && every(&output),
            Class::ClockDisabled => every(&clock) && none(&data) && none(&output),
            Class::EnableClockLow => none(&clock) && every(&data) && none(&output) && clock_low,
            Class::EnableClockHigh => none(&clock) && every(&data) && none(&output) && !clock_low,
            Class::EnableAndClock => every(&clock) && every(&data) && some(&output),
        };
        if !holds {
            bail!("test {}: its toggles do not make the {} class on {kind:?}", self.test, self.class.label());
        }
        Ok(())
    }
}

pub fn sequence(steps: &[Step]) -> String {
    steps.iter().map(|step| step.transition.to_string()).collect::<Vec<_>>().join(" ")
}

// ----------------------------------------------------------------------------
// Prediction from the ledger
// ----------------------------------------------------------------------------

// Each row less its own leakage times window, plus the leakage of every state
// over the time the pattern holds it (fJ). The last state is held for one
// window, which matches the direct run's window.
pub fn predict(steps: &[Step], rows: &[Row], window_ps: f64, leakage: &(dyn Fn(&State) -> Result<f64> + Sync)) -> Result<f64> {
    let mut energy = 0.0;
    for (index, step) in steps.iter().enumerate() {
        let code = step.transition.to_string();
        let row = rows.iter().find(|row| row.transition == code).with_context(|| format!("ledger has no row {code}"))?;
        let held_ps = match steps.get(index + 1) {
            Some(next) => next.time_ps - step.time_ps,
            None => window_ps,
        };
        energy += row.e_total - row.leak_window + leakage(&step.transition.to)? * held_ps * 1e3;
    }
    Ok(energy)
}

// ----------------------------------------------------------------------------
// Direct run
// ----------------------------------------------------------------------------

// The window closes where the last transition's own ledger window would
// close. Its length is then the last event less the first plus one window,
// because the lead before the first event and the lead missing after the
// last are both spent in the start state.
pub fn window(steps: &[Step], window_ps: f64) -> (f64, f64) {
    let shift = EVENT_PS - steps[0].time_ps;
    let last = steps[steps.len() - 1].time_ps + shift;
    (EVENT_PS - WINDOW_LEAD_PS, last - WINDOW_LEAD_PS + window_ps)
}

pub fn pattern_deck(bench: &LedgerBench, pattern: &Pattern, steps: &[Step], window_ps: f64) -> Result<String> {
    let mut edges = Edges::setup(bench.spec.kind, pattern.start);
    let shift = EVENT_PS - steps[0].time_ps;
    for step in steps {
        let t = &step.transition;
        edges.push(t.toggle, step.time_ps + shift, t.to.level(t.toggle));
    }
    let (start, stop) = window(steps, window_ps);
    let measures = [
        energy_measures("", start, stop),
        format!(".meas tran v_start find v(out) at={start}p"),
        format!(".meas tran v_end find v(out) at={stop}p"),
    ]
    .join("\n");
    let title = format!("{} pattern test {} {}", bench.spec.name, pattern.test, bench.context.corner.name);
    bench.deck_with(&title, &edges, &[], stop + 2.0 + STOP_OFFSET_PS, &measures)
}

// Pattern energy (fJ); the output must sit at its start level at both ends
pub fn simulated_energy(name: &str, measures: &Measures, vdd: f64, output_high: bool) -> Result<f64> {
    let get = |key: &str| measures.get(key).copied().with_context(|| format!("{name}: measure {key} missing"));
    let e_total = energies(name, measures, vdd)?.e_total;
    let expected = if output_high { vdd } else { 0.0 };
    for (key, end) in [("v_start", "start"), ("v_end", "end")] {
        let level = get(key)?;
        if !((level - expected).abs() <= LEVEL_TOLERANCE * vdd) {
            bail!("{name}: output at {level:.3} V at the window's {end}, {expected} V expected from the start state");
        }
    }
    Ok(e_total)
}

#[derive(Clone, Debug, PartialEq)]
pub struct PatternResult {
    pub test: u32,
    pub class: Class,
    pub sequence: String,
    pub predicted_fj: f64,
    pub simulated_fj: f64,
}

// Energies are kept at the results file's precision, so a result read back
// equals the one written and gets the same verdict.
fn rounded(value: f64) -> f64 {
    (value * 1e5).round() / 1e5
}

impl PatternResult {
    pub fn new(test: u32, class: Class, sequence: String, predicted_fj: f64, simulated_fj: f64) -> PatternResult {
        PatternResult { test, class, sequence, predicted_fj: rounded(predicted_fj), simulated_fj: rounded(simulated_fj) }
    }

    pub fn transitions(&self) -> usize {
        self.sequence.split_whitespace().count()
    }

    pub fn difference(&self) -> f64 {
        self.simulated_fj - self.predicted_fj
    }

    pub fn allowed(&self) -> f64 {
        (PATTERN_LIMIT.0 * self.predicted_fj.abs()).max(PATTERN_LIMIT.1 * self.transitions() as f64)
    }

    pub fn misses(&self) -> bool {
        !(self.difference().abs() <= self.allowed())
    }

    pub fn verdict(&self) -> &'static str {
        if self.misses() { "miss" } else { "pass" }
    }
}

pub struct Outcome {
    pub result: PatternResult,
    pub stop_ps: f64,
    pub seconds: f64,
}

pub fn run_patterns(
    bench: &LedgerBench,
    runner: &Runner,
    rows: &[Row],
    window_ps: f64,
    leakage: &(dyn Fn(&State) -> Result<f64> + Sync),
) -> Result<Vec<Outcome>> {
    let kind = bench.spec.kind;

    // plan and predict before any run
    let mut planned = Vec::new();
    for pattern in patterns(kind) {
        let name = format!("{} test {}", bench.spec.name, pattern.test);
        let steps = pattern.steps(kind).with_context(|| bench.spec.name.to_string())?;
        let predicted = predict(&steps, rows, window_ps, leakage).with_context(|| name.clone())?;
        planned.push((name, pattern, steps, predicted));
    }

    planned
        .par_iter()
        .map(|(name, pattern, steps, predicted)| {
            let started = Instant::now();
            let deck = pattern_deck(bench, pattern, steps, window_ps)?;
            let measures = runner.run(&format!("pattern_{}_test{}", bench.spec.name, pattern.test), &deck)?;
            let simulated = simulated_energy(name, &measures, bench.context.corner.vdd, kind.output(pattern.start))?;
            Ok(Outcome {
                result: PatternResult::new(pattern.test, pattern.class, sequence(steps), *predicted, simulated),
                stop_ps: window(steps, window_ps).1 + 2.0 + STOP_OFFSET_PS,
                seconds: started.elapsed().as_secs_f64(),
            })
        })
        .collect()
}

// The same patterns predicted from another ledger, the solver's published
// one, against the direct ngspice runs of `results`
pub fn predict_again(kind: Kind, results: &[PatternResult], rows: &[Row], window_ps: f64, leakage: &(dyn Fn(&State) -> Result<f64> + Sync)) -> Result<Vec<PatternResult>> {
    let planned = patterns(kind);
    if planned.len() != results.len() {
        bail!("{} pattern results where the cell has {} patterns", results.len(), planned.len());
    }
    let mut again = Vec::new();
    for (pattern, result) in planned.iter().zip(results) {
        let steps = pattern.steps(kind)?;
        if pattern.test != result.test || sequence(&steps) != result.sequence {
            bail!("pattern result of test {} does not hold test {}'s sequence", result.test, pattern.test);
        }
        let predicted = predict(&steps, rows, window_ps, leakage).with_context(|| format!("test {}", pattern.test))?;
        again.push(PatternResult::new(pattern.test, pattern.class, result.sequence.clone(), predicted, result.simulated_fj));
    }
    Ok(again)
}

// ----------------------------------------------------------------------------
// Results file
// ----------------------------------------------------------------------------

pub const CSV_HEADER: &str = "test,class,sequence,transitions,predicted_fj,simulated_fj,difference_fj,allowed_fj,verdict";

fn csv_line(result: &PatternResult) -> String {
    format!(
        "{},{},{},{},{:.5},{:.5},{:.5},{:.5},{}",
        result.test, result.class.key(), result.sequence, result.transitions(), result.predicted_fj,
        result.simulated_fj, result.difference(), result.allowed(), result.verdict()
    )
}

pub fn write_csv(path: &Path, results: &[PatternResult]) -> Result<()> {
    let mut text = String::from(CSV_HEADER);
    text.push('\n');
    for result in results {
        text.push_str(&csv_line(result));
        text.push('\n');
    }
    write_text(path, &text)
}

fn is_transition_code(code: &str) -> bool {
    code.split_once('>').is_some_and(|(from, to)| State::parse(from).is_some() && State::parse(to).is_some())
}

// Each line is rebuilt from its test, class, sequence and energies and must
// match the file exactly, so an edited difference, limit or verdict fails.
pub fn read_csv(path: &Path, kind: Kind) -> Result<Vec<PatternResult>> {
    let text = read_text(path, "pattern results", "patterns")?;
    let mut results = Vec::new();
    for entry in read_csv_lines(path, &text, CSV_HEADER, 9)? {
        let (fields, line) = (&entry.fields, entry.text);
        let garbled = || entry.garbled();
        let test: u32 = fields[0].parse().map_err(|_| garbled())?;
        let class = Class::from_key(fields[1]).ok_or_else(garbled)?;
        if test as usize != results.len() + 1 || Class::of_test(kind, test) != Some(class) {
            return Err(garbled());
        }
        if fields[2].is_empty() || !fields[2].split(' ').all(is_transition_code) {
            return Err(garbled());
        }
        let energy = |index: usize| match fields[index].parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(value),
            _ => Err(garbled()),
        };
        let result = PatternResult::new(test, class, fields[2].to_string(), energy(4)?, energy(5)?);
        if csv_line(&result) != line {
            bail!("{}: figures disagree with its energies in `{line}`", entry.place);
        }
        results.push(result);
    }
    let expected = patterns(kind).len();
    if results.len() != expected {
        bail!("{}: holds {} patterns, {expected} expected", path.display(), results.len());
    }
    Ok(results)
}

// ----------------------------------------------------------------------------
// Report section
// ----------------------------------------------------------------------------

// signed, without a sign on a value that rounds to zero
fn signed(value: f64, decimals: usize) -> String {
    let text = format!("{value:+.decimals$}");
    if text[1..].chars().all(|c| c == '0' || c == '.') { text[1..].to_string() } else { text }
}

fn percent(result: &PatternResult) -> String {
    format!("{}%", signed(100.0 * result.difference() / result.predicted_fj.abs(), 1))
}

// The section with a second table: the same direct runs against the
// prediction from the solver's published ledger
pub fn section_with_solver(number: usize, cell: &str, kind: Kind, results: &[PatternResult], solver: &[PatternResult]) -> Result<String> {
    let mut out = section(number, cell, kind, results)?;
    writeln!(out, "\nThe published ledger is the solver's, so each direct run is also held to the prediction from the solver's ledger at the same limit, and a miss fails the run.\n")?;
    writeln!(out, "| Test | Predicted from the solver | Simulated | Difference | Allowed | Verdict |")?;
    writeln!(out, "|---|---|---|---|---|---|")?;
    for result in solver {
        writeln!(out, "| {} | {} | {} | {} ({}) | {} | {} |", result.test, fixed(result.predicted_fj), fixed(result.simulated_fj), signed(result.difference(), 3), percent(result), fixed(result.allowed()), result.verdict())?;
    }
    Ok(out)
}

pub fn section(number: usize, cell: &str, kind: Kind, results: &[PatternResult]) -> Result<String> {
    let mut out = String::new();
    writeln!(out, "## {number}. Activity classes of {cell}\n")?;
    let subject = match kind {
        Kind::ClockGate => "Each pattern of the clock gate's own activity classes",
        _ => "Each test pattern of the study",
    };
    writeln!(
        out,
        "{subject} was run whole in ngspice on the ledger bench and compared with the energy predicted from the ledger. \
         The prediction is the sum of e_total over the pattern's transitions, each less its leakage times window, plus the leakage of every state over the time the pattern holds it. \
         The direct window opens {WINDOW_LEAD_PS} ps before the first event and closes one window after the last transition's window opens.\n"
    )?;
    let limit = format!(
        "A pattern passes when its simulated energy is within {}% of the prediction or {} fJ per transition, whichever is larger.",
        100.0 * PATTERN_LIMIT.0, PATTERN_LIMIT.1
    );
    match kind {
        Kind::ClockGate => writeln!(
            out,
            "The clock period is {PERIOD_PS} ps and SE is held low. The rising CLK edge starts each cycle and CLK falls at {CLOCK_RETURN_PS} ps. \
             ENA is held high in test 1 and low in test 2. \
             ENA edges are placed at {} and {} ps in tests 3, 4 and 5, with CLK held low in test 3 and high in tests 4 and 5 (the latch holding 0 and 1). \
             Tests 6 and 7 run two cycles, with ENA rising in the first and falling in the second, at {MID_PS} ps (CLK low) in test 6 and at {EARLY_PS} ps (CLK high) in test 7, \
             so that the first clock pulse is blocked and the second passes. {limit}\n",
            DATA_ONLY_PS[0], DATA_ONLY_PS[1]
        )?,
        _ => writeln!(
            out,
            "The clock period is {PERIOD_PS} ps. The capturing (flip-flop) or opening (latch) clock edge starts each cycle and the other clock edge follows at {CLOCK_RETURN_PS} ps. \
             Data edges are placed at {} and {} ps in tests 3 and 4, at {EARLY_PS}, {MID_PS} and {LATE_PS} ps in tests 5, 6 and 7, which run two cycles so that the data returns, and at {} and {} ps in test 8. \
             {limit}\n",
            DATA_ONLY_PS[0], DATA_ONLY_PS[1], PULSE_PS[0], PULSE_PS[1]
        )?,
    }
    writeln!(out, "The results are given below, with energies in fJ.\n")?;
    writeln!(out, "| Test | Class | Transitions | Predicted | Simulated | Difference | Allowed | Verdict |")?;
    writeln!(out, "|---|---|---|---|---|---|---|---|")?;
    for result in results {
        writeln!(
            out,
            "| {} | {} | {} | {} | {} | {} ({}) | {} | {} |",
            result.test, result.class.label(), result.sequence, fixed(result.predicted_fj), fixed(result.simulated_fj),
            signed(result.difference(), 3), percent(result), fixed(result.allowed()), result.verdict()
        )?;
    }
    let misses: Vec<&PatternResult> = results.iter().filter(|result| result.misses()).collect();
    writeln!(out)?;
    if misses.is_empty() {
        writeln!(out, "Every pattern is within its limit.")?;
    }
    for miss in misses {
        writeln!(
            out,
            "Test {} ({}) misses by {} fJ ({}) against {} fJ allowed.",
            miss.test, miss.class.label(), signed(miss.difference(), 3), percent(miss), fixed(miss.allowed())
        )?;
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::fs;
    use crate::bench::{cell, Context, REFERENCE};
    use crate::states::study_transitions;
    use crate::corners::{Corner, Flavour};
    use crate::kit::Kit;
    use std::path::PathBuf;

    fn sequences(kind: Kind) -> Vec<String> {
        patterns(kind).iter().map(|pattern| sequence(&pattern.steps(kind).unwrap())).collect()
    }

    #[test]
    fn flip_flop_patterns() {
        let expected = [
            "000>100 100>000",
            "011>111 111>011",
            "000>010 010>000",
            "100>110 110>100",
            "010>111 111>101 101>001 001>100 100>110 110>010",
            "010>111 111>011 011>001 001>100 100>000 000>010",
            "010>111 111>011 011>001 001>100 100>000 000>010",
            "000>100 100>000 000>010 010>000",
        ];
        assert_eq!(sequences(Kind::FlipFlopRising), expected);
    }

    #[test]
    fn high_latch_patterns() {
        let expected = [
            "000>100 100>000",
            "011>111 111>011",
            "000>010 010>000",
            "001>011 011>001",
            "000>100 100>111 111>011 011>111 111>100 100>000",
            "010>111 111>011 011>001 001>100 100>000 000>010",
            "010>111 111>011 011>001 001>100 100>000 000>010",
            "000>100 100>000 000>010 010>000",
        ];
        assert_eq!(sequences(Kind::LatchHigh), expected);
    }

    #[test]
    fn low_latch_patterns() {
        let expected = [
            "100>000 000>100",
            "111>011 011>111",
            "100>110 110>100",
            "101>111 111>101",
            "100>000 000>011 011>111 111>011 011>000 000>100",
            "110>011 011>111 111>101 101>000 000>100 100>110",
            "110>011 011>111 111>101 101>000 000>100 100>110",
            "100>000 000>100 100>110 110>100",
        ];
        assert_eq!(sequences(Kind::LatchLow), expected);
    }

    #[test]
    fn toggles_are_ledger_transitions_and_classes_hold() {
        for kind in [Kind::FlipFlopRising, Kind::LatchHigh, Kind::LatchLow] {
            let table = transitions(kind);
            let list = patterns(kind);
            assert_eq!(list.iter().map(|p| p.test).collect::<Vec<_>>(), (1..=8).collect::<Vec<_>>());
            for pattern in list {
                let steps = pattern.steps(kind).unwrap();
                assert!(steps.iter().all(|step| table.contains(&step.transition)), "{kind:?} test {}", pattern.test);
                assert_eq!(steps[0].transition.from, pattern.start);
                assert_eq!(steps[steps.len() - 1].transition.to, pattern.start);
                for cycle in 0..pattern.cycles {
                    let moves = steps
                        .iter()
                        .filter(|s| (s.time_ps / PERIOD_PS) as usize == cycle && s.transition.output_changes(kind))
                        .count();
                    match pattern.test {
                        5..=7 => assert!(moves > 0, "{kind:?} test {} cycle {cycle}", pattern.test),
                        _ => assert_eq!(moves, 0, "{kind:?} test {}", pattern.test),
                    }
                }
            }
        }
    }

    #[test]
    fn clock_gate_output_breaks_the_clock_only_class() {
        let list = study_patterns(Kind::ClockGate);
        let error = list[1].steps(Kind::ClockGate).unwrap_err().to_string();
        assert!(error.contains("do not make the clock only class"), "{error}");
    }

    #[test]
    fn clock_gate_patterns() {
        let expected = [
            "0110>1110 1110>0110",
            "0000>1000 1000>0000",
            "0000>0110 0110>0000",
            "1000>1100 1100>1000",
            "1010>1110 1110>1010",
            "0000>1000 1000>0000 0000>0110 0110>1110 1110>0110 0110>0000",
            "0000>1000 1000>1100 1100>0110 0110>1110 1110>1010 1010>0000",
        ];
        assert_eq!(sequences(Kind::ClockGate), expected);
    }

    #[test]
    fn clock_gate_patterns_walk_the_ledger_with_se_low() {
        let kind = Kind::ClockGate;
        let table = transitions(kind);
        let mut used = Vec::new();
        for pattern in patterns(kind) {
            assert_eq!(Class::of_test(kind, pattern.test), Some(pattern.class));
            for step in pattern.steps(kind).unwrap() {
                assert!(table.contains(&step.transition) && step.transition.in_study(kind), "test {} {}", pattern.test, step.transition);
                used.push(step.transition);
            }
        }
        // between them the patterns take every SE-low column
        assert!(study_transitions(kind).iter().all(|column| used.contains(column)));
    }

    #[test]
    fn clock_gate_class_breaks_are_refused() {
        let kind = Kind::ClockGate;
        let list = patterns(kind);
        let refused = |pattern: &Pattern, words: &str| {
            let error = pattern.steps(kind).unwrap_err().to_string();
            assert!(error.contains(words), "{error}");
        };

        // GCLK moves in the disabled class, or stays low in the enabled one
        let mut moving = list[1].clone();
        moving.start = State::parse("0110").unwrap();
        refused(&moving, "gate disabled");
        let mut still = list[0].clone();
        still.start = State::parse("0000").unwrap();
        refused(&still, "gate enabled");

        // ENA only at the other clock level
        let mut high = list[2].clone();
        high.start = State::parse("1000").unwrap();
        refused(&high, "CLK low");
        let mut low = list[3].clone();
        low.start = State::parse("0000").unwrap();
        refused(&low, "CLK high");

        // ENA and CLK with a pulse in every cycle, or in none
        let every = Pattern { start: State::parse("0110").unwrap(), cycles: 1, events: merged(clock_edges(1), data_edges(&[250.0, 750.0])), ..list[5].clone() };
        refused(&every, "come and go");
        let none = Pattern { cycles: 1, events: merged(clock_edges(1), data_edges(&[250.0, 400.0])), ..list[5].clone() };
        refused(&none, "come and go");

        // a side pin, a test number of another class, a study class
        let mut side = list[2].clone();
        for event in &mut side.events {
            event.toggle = Toggle::Side(0);
        }
        refused(&side, "side pin");
        let mut renamed = list[0].clone();
        renamed.test = 2;
        refused(&renamed, "not the class of this test");
        let mut study = list[0].clone();
        study.class = Class::NoOutput;
        assert!(study.steps(kind).is_err());
    }

    // 100 nW with CLK high, 60 nW with CLK low and the latch holding 1, 40 nW otherwise
    fn gate_leakage(state: &State) -> Result<f64> {
        Ok(if state.clock { 100e-9 } else if state.stored { 60e-9 } else { 40e-9 })
    }

    #[test]
    fn clock_gate_prediction_on_a_hand_table() {
        let kind = Kind::ClockGate;
        let steps = patterns(kind)[5].steps(kind).unwrap();
        let mut rows = vec![
            row("0000>1000", 0.5, 0.01),
            row("1000>0000", 0.6, 0.01),
            row("0000>0110", 0.9, 0.02),
            row("0110>1110", 1.7, 0.02),
            row("1110>0110", 1.6, 0.03),
            row("0110>0000", 0.8, 0.01),
        ];

        // 6.1 - 0.1 of rows, then 1000 for 500 ps, 0000 for 250, 0110 for 250,
        // 1110 for 500, 0110 for 250 and 0000 for one 200 ps window
        let leakage = 0.05 + 0.01 + 0.015 + 0.05 + 0.015 + 0.008;
        let predicted = predict(&steps, &rows, 200.0, &gate_leakage).unwrap();
        assert!((predicted - (6.0 + leakage)).abs() < 1e-12, "{predicted}");

        rows.remove(4);
        let error = predict(&steps, &rows, 200.0, &gate_leakage).unwrap_err().to_string();
        assert!(error.contains("1110>0110"), "{error}");
    }

    #[test]
    fn clock_gate_results_file_and_section() {
        let kind = Kind::ClockGate;
        let path = std::env::temp_dir().join("charge-ledger-patterns-gate-test.csv");
        let results: Vec<PatternResult> = patterns(kind)
            .iter()
            .map(|p| PatternResult::new(p.test, p.class, sequence(&p.steps(kind).unwrap()), 1.0 + 0.1 * p.test as f64, 1.0 + 0.1 * p.test as f64 + 0.01))
            .collect();
        write_csv(&path, &results).unwrap();
        assert_eq!(read_csv(&path, kind).unwrap(), results);
        assert!(read_csv(&path, Kind::FlipFlopRising).is_err());
        let text = fs::read_to_string(&path).unwrap();
        for garbled in [
            text.replacen("1,clock_enabled", "1,clock_disabled", 1),
            text.replacen("2,clock_disabled", "2,clock_only", 1),
            text.lines().take(7).collect::<Vec<_>>().join("\n"),
        ] {
            fs::write(&path, &garbled).unwrap();
            assert!(read_csv(&path, kind).is_err(), "accepted:\n{garbled}");
        }
        write_csv(&path, &sample()).unwrap();
        assert!(read_csv(&path, kind).is_err());

        let text = section(13, "ICGx1_ASAP7_75t_R", kind, &results).unwrap();
        assert!(text.contains("clock gate's own activity classes"));
        assert!(text.contains("| 2 | clock only, gate disabled (GCLK low) | 0000>1000 1000>0000 | 1.200 | 1.210 |"), "{text}");
        assert!(text.contains("at 750 ps (CLK low) in test 6 and at 250 ps (CLK high) in test 7"));
        assert!(text.contains("Every pattern is within its limit."));
    }

    #[test]
    fn broken_patterns_are_refused() {
        let kind = Kind::FlipFlopRising;
        let good = patterns(kind)[4].clone();
        assert!(good.steps(kind).is_ok());

        let mut open = good.clone();
        open.events.pop();
        assert!(open.steps(kind).unwrap_err().to_string().contains("start state"));

        let mut wrong_class = patterns(kind)[7].clone();
        wrong_class.events.retain(|event| event.toggle == Toggle::Data);
        assert!(wrong_class.steps(kind).unwrap_err().to_string().contains("class"));

        let mut illegal = patterns(Kind::LatchHigh)[2].clone();
        illegal.start = State::new(true, false, true);
        assert!(illegal.steps(Kind::LatchHigh).unwrap_err().to_string().contains("not a transition"));

        let mut late = good.clone();
        late.events[5].time_ps = 2000.0;
        assert!(late.steps(kind).is_err());

        let mut swapped = good.clone();
        swapped.events.swap(0, 1);
        assert!(swapped.steps(kind).is_err());

        let mut renamed = good;
        renamed.test = 2;
        assert!(renamed.steps(kind).is_err());
    }

    fn row(code: &str, e_total: f64, leak_window: f64) -> Row {
        Row {
            transition: code.into(), output_change: false, e_input: 0.0, e_clock: 0.0, e_internal: e_total,
            e_output: 0.0, e_total, e_deck: e_total, q_vdd: 0.0, q_vss: 0.0, i_peak: 0.0, t_event: None,
            leak_nw: 0.0, leak_window, v_start: 0.7, v_end: 0.7,
        }
    }

    // 100 nW in 100, 50 nW in 000
    fn hand_leakage(state: &State) -> Result<f64> {
        Ok(if state.clock { 100e-9 } else { 50e-9 })
    }

    #[test]
    fn leakage_is_counted_over_the_pattern_time() {
        let steps = patterns(Kind::FlipFlopRising)[0].steps(Kind::FlipFlopRising).unwrap();
        let rows = vec![row("000>100", 1.0, 0.02), row("100>000", 0.5, 0.01)];

        // (1.0 - 0.02) + (0.5 - 0.01) + 100 nW x 500 ps + 50 nW x 200 ps
        let predicted = predict(&steps, &rows, 200.0, &hand_leakage).unwrap();
        assert!((predicted - (0.98 + 0.49 + 0.05 + 0.01)).abs() < 1e-12, "{predicted}");
    }

    #[test]
    fn solver_sums_keep_the_direct_runs_and_refuse_another_sequence() {
        let kind = Kind::FlipFlopRising;
        let rows: Vec<Row> = crate::states::transitions(kind).iter().map(|t| row(&t.to_string(), 1.0, 0.0)).collect();
        let none = |_: &State| -> Result<f64> { Ok(0.0) };
        let direct: Vec<PatternResult> = patterns(kind).iter().map(|p| PatternResult::new(p.test, p.class, sequence(&p.steps(kind).unwrap()), 9.0, 2.5)).collect();
        let again = predict_again(kind, &direct, &rows, 200.0, &none).unwrap();
        // each transition costs 1 fJ, so a pattern predicts its count
        for (a, d) in again.iter().zip(&direct) {
            assert_eq!(a.predicted_fj, a.transitions() as f64);
            assert_eq!(a.simulated_fj, d.simulated_fj);
        }
        let text = section_with_solver(4, "DFFHQNx1_ASAP7_75t_R", kind, &direct, &again).unwrap();
        assert!(text.contains("| 1 | 2.000 | 2.500 | +0.500 (+25.0%) | 0.200 | miss |"), "{text}");
        let mut other = direct.clone();
        other[2].sequence = other[3].sequence.clone();
        assert!(predict_again(kind, &other, &rows, 200.0, &none).unwrap_err().to_string().contains("does not hold"));
        assert!(predict_again(kind, &direct[1..], &rows, 200.0, &none).is_err());
        assert!(predict_again(kind, &direct, &rows[1..], 200.0, &none).is_err());
    }

    #[test]
    fn transition_missing_from_the_ledger_fails() {
        let steps = patterns(Kind::FlipFlopRising)[0].steps(Kind::FlipFlopRising).unwrap();
        let rows = vec![row("000>100", 1.0, 0.02)];
        let error = predict(&steps, &rows, 200.0, &hand_leakage).unwrap_err().to_string();
        assert!(error.contains("100>000"), "{error}");
        let failing = |_: &State| -> Result<f64> { bail!("no DC solution") };
        let rows = vec![row("000>100", 1.0, 0.02), row("100>000", 0.5, 0.01)];
        assert!(predict(&steps, &rows, 200.0, &failing).is_err());
    }

    fn result(predicted: f64, simulated: f64, sequence: &str) -> PatternResult {
        PatternResult::new(1, Class::ClockOnly, sequence.to_string(), predicted, simulated)
    }

    #[test]
    fn limit_is_five_percent_or_a_tenth_per_transition() {
        let two = "000>100 100>000";
        assert!(!result(10.0, 10.49, two).misses());
        assert!(result(10.0, 10.51, two).misses());
        assert!(!result(10.0, 9.51, two).misses());
        assert!(result(10.0, 9.49, two).misses());
        assert!(!result(1.0, 1.19, two).misses());
        assert!(result(1.0, 1.21, two).misses());
        assert!(result(1.0, 0.79, two).misses());
        let four = "000>100 100>000 000>010 010>000";
        assert!(!result(1.0, 1.39, four).misses());
        assert!(result(1.0, 1.41, four).misses());
        assert!(result(1.0, f64::NAN, two).misses());
    }

    fn measures(e_load: f64, e_deck: f64, v_start: f64, v_end: f64) -> Measures {
        let mut m = Measures::new();
        m.insert("q_data".into(), -1.5e-15);
        m.insert("q_data0".into(), -0.5e-15);
        m.insert("q_clock".into(), -2.25e-15);
        m.insert("q_clock0".into(), -0.25e-15);
        m.insert("q_cell".into(), -3.0e-15);
        m.insert("q_vss".into(), 2.5e-15);
        m.insert("e_load".into(), e_load);
        m.insert("e_deck".into(), e_deck);
        m.insert("v_start".into(), v_start);
        m.insert("v_end".into(), v_end);
        m
    }

    #[test]
    fn simulated_energy_checks_total_and_levels() {
        let deck = 0.7 * 6.0e-15 - 0.1e-15;
        let energy = simulated_energy("t", &measures(0.1e-15, deck, 0.7, 0.7), 0.7, true).unwrap();
        assert!((energy - 4.1).abs() < 1e-9);
        assert!(simulated_energy("t", &measures(0.1e-15, deck + 0.0011e-15, 0.7, 0.7), 0.7, true).is_err());
        assert!(simulated_energy("t", &measures(0.1e-15, deck, 0.7, 0.7), 0.7, false).is_err());
        assert!(simulated_energy("t", &measures(0.1e-15, deck, 0.0, 0.069), 0.7, false).is_ok());
        let error = simulated_energy("DHLx1 test 7", &measures(0.1e-15, deck, 0.0, 0.071), 0.7, false).unwrap_err().to_string();
        assert!(error.contains("DHLx1 test 7") && error.contains("end"), "{error}");
        assert!(simulated_energy("t", &measures(0.1e-15, deck, 0.629, 0.7), 0.7, true).is_err());
        let mut missing = measures(0.1e-15, deck, 0.7, 0.7);
        missing.remove("v_end");
        assert!(simulated_energy("t", &missing, 0.7, true).is_err());
    }

    #[test]
    fn direct_window_and_deck() {
        let kind = Kind::FlipFlopRising;
        let list = patterns(kind);
        let steps = list[6].steps(kind).unwrap();
        assert_eq!(window(&steps, 200.0), (980.0, 3080.0));
        let data_only = list[2].steps(kind).unwrap();
        assert_eq!(window(&data_only, 200.0), (980.0, 1680.0));

        let kit = Kit { pdk_root: PathBuf::from("/nokit"), flow_home: PathBuf::from("/nokit") };
        let context = Context { kit, corner: Corner { name: "tt", vdd: 0.7, temp: 25.0 }, flavour: Flavour::R, build: PathBuf::from("/nokit/build") };
        let ports: Vec<String> = ["VSS", "VDD", "CLK", "D", "QN"].iter().map(|p| p.to_string()).collect();
        let bench = LedgerBench {
            context: &context, spec: cell(Flavour::R, "DFFHQNx1_ASAP7_75t_R").unwrap(), ports: &ports,
            load_farad: 2.4e-15, clock_fins: (3, 4), tolerances: REFERENCE,
        };
        let deck = pattern_deck(&bench, &list[6], &steps, 200.0).unwrap();
        assert!(deck.contains(".meas tran e_deck param="));
        assert!(deck.contains("integ i(VCELL) from=980p to=3080p"));
        assert!(deck.contains(".meas tran v_end find v(out) at=3080p"));
        assert!(deck.contains(".tran 0.25p 3082.37p"));

        // data falls at 1900 ps and rises at 2900 ps, 50% points
        assert!(deck.contains("1887.5000p 0.7 1912.5000p 0"));
        assert!(deck.contains("2887.5000p 0 2912.5000p 0.7"));
    }

    fn sample() -> Vec<PatternResult> {
        let kind = Kind::FlipFlopRising;
        patterns(kind)
            .iter()
            .map(|p| {
                let steps = p.steps(kind).unwrap();
                let simulated = if p.test == 7 { 6.9 } else { 2.0 + 0.01 * p.test as f64 };
                PatternResult::new(p.test, p.class, sequence(&steps), 2.0 + 0.013 * p.test as f64, simulated)
            })
            .collect()
    }

    #[test]
    fn results_file_round_trip_and_garble() {
        let path = std::env::temp_dir().join("charge-ledger-patterns-test.csv");
        let results = sample();
        write_csv(&path, &results).unwrap();
        assert_eq!(read_csv(&path, Kind::FlipFlopRising).unwrap(), results);
        let text = fs::read_to_string(&path).unwrap();
        assert!(text.lines().nth(7).unwrap().ends_with(",miss"));

        let garbles = [
            text.replacen("test,class", "test,kind", 1),
            text.replacen("7,all_switching", "7,all_toggling", 1),
            text.replacen("7,all_switching", "6,all_switching", 1),
            text.replacen("1,clock_only", "1,data_only", 1),
            text.replacen(",miss", ",pass", 1),
            text.replacen("000>100 100>000,2,", "000>100 100>000,3,", 1),
            text.replacen("000>100 100>000,", "000>100 1x0>000,", 1),
            text.replacen("2.01300", "two", 1),
            text.replacen("2.01300", "inf", 1),
            text.replacen("2.01300", "2.01400", 1),
            text.replacen(",pass\n", ",pass,extra\n", 1),
            text.lines().take(8).collect::<Vec<_>>().join("\n"),
            String::new(),
        ];
        for garbled in garbles {
            fs::write(&path, &garbled).unwrap();
            assert!(read_csv(&path, Kind::FlipFlopRising).is_err(), "accepted:\n{garbled}");
        }
        assert!(read_csv(Path::new("/nonexistent/DFFHQNx1.patterns.csv"), Kind::FlipFlopRising).is_err());
    }

    #[test]
    fn section_names_each_miss() {
        let results = sample();
        let text = section(4, "DFFHQNx1_ASAP7_75t_R", Kind::FlipFlopRising, &results).unwrap();
        assert!(text.starts_with("## 4. Activity classes of DFFHQNx1_ASAP7_75t_R\n"));
        assert!(text.contains("| 7 | all switching | 010>111 111>011 011>001 001>100 100>000 000>010 | 2.091 | 6.900 | +4.809 (+230.0%) | 0.600 | miss |"));
        assert!(text.contains("Test 7 (all switching) misses by +4.809 fJ (+230.0%) against 0.600 fJ allowed."));
        assert!(!text.contains("Every pattern"));
        assert!(text.contains("at 250, 750 and 900 ps"));

        let passing: Vec<PatternResult> = results.into_iter().filter(|r| !r.misses()).collect();
        let text = section(4, "DFFHQNx1_ASAP7_75t_R", Kind::FlipFlopRising, &passing).unwrap();
        assert!(text.contains("Every pattern is within its limit."));
        assert!(!text.contains("misses by"));
    }

    #[test]
    fn zero_carries_no_sign() {
        assert_eq!(signed(-0.0004, 3), "0.000");
        assert_eq!(signed(0.0004, 3), "0.000");
        assert_eq!(signed(-0.0006, 3), "-0.001");
        assert_eq!(signed(0.04, 1), "0.0");
        assert_eq!(signed(2.06, 1), "+2.1");
    }

    #[test]
    fn class_keys_round_trip() {
        for class in Class::ALL {
            assert_eq!(Class::from_key(class.key()), Some(class));
        }
        assert_eq!(Class::from_key("nokit"), None);
        assert_eq!(Class::of_test(Kind::FlipFlopRising, 9), None);
        assert_eq!(Class::of_test(Kind::ClockGate, 8), None);
    }
}
