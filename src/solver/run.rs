// ============================================================================
// run.rs : one deck run on the solver, measures as ngspice prints
// ============================================================================

use super::circuit::Circuit;
use super::deck::{read, Analysis, Sources};
use super::engine::{Checkpoint, Engine, Options, Trace, Window};
use super::meas::{evaluate, windows, Waves};
use super::waveform::Waveform;
use anyhow::{anyhow, bail, Context as _, Result};
use nalgebra::DVector;
use std::cell::RefCell;
use std::collections::HashMap;
use std::path::Path;

pub struct Outcome {
    pub measures: HashMap<String, f64>,
    pub failed: Vec<(String, String)>,
    pub steps: usize,
    pub iterations: usize,
    pub fallbacks: usize,
    // steps and iterations taken over from an earlier run of the thread
    pub resumed_steps: usize,
    pub resumed_iterations: usize,
}

// ----------------------------------------------------------------------------
// Runs that go on from an earlier one
// ----------------------------------------------------------------------------

// The runs of a search differ only after the edge that they move, so a run
// goes on from the last breakpoint up to which the thread's previous run had
// the same circuit, options, sources, breakpoints and capped windows. Its
// trace is then the one it would have had from zero, bit for bit.
struct Earlier {
    circuit: Circuit,
    options: Options,
    windows: Vec<Window>,
    breakpoints: Vec<f64>,
    trace: Trace,
    checkpoints: Vec<Checkpoint>,
}

thread_local! {
    static EARLIER: RefCell<Option<Earlier>> = const { RefCell::new(None) };
}

// Capped stretches from zero to `until`, merged, and whether `until` is
// capped, before any window ends on its crossings. Those ends come from the
// trace itself, so two runs that agree up to a time also end alike there.
fn capped_until(windows: &[Window], until: f64) -> (Vec<(f64, f64)>, bool) {
    let mut stretches: Vec<(f64, f64)> = windows
        .iter()
        .map(|window| (window.from * (1.0 - 1e-12), (window.to * (1.0 - 1e-12)).min(until)))
        .filter(|&(from, to)| from < to)
        .collect();
    stretches.sort_by(|a, b| a.0.total_cmp(&b.0).then(a.1.total_cmp(&b.1)));
    let mut merged: Vec<(f64, f64)> = Vec::new();
    for (from, to) in stretches {
        match merged.last_mut() {
            Some(last) if from <= last.1 => last.1 = last.1.max(to),
            _ => merged.push((from, to)),
        }
    }
    (merged, windows.iter().any(|window| window.caps(until, None)))
}

// The latest checkpoint of `earlier` that a run of `circuit` can go on from
fn resumable<'a>(earlier: &'a Earlier, circuit: &Circuit, options: Options, windows: &[Window], breakpoints: &[f64]) -> Option<&'a Checkpoint> {
    let same_crossings = earlier.windows.len() == windows.len() && earlier.windows.iter().zip(windows).all(|(then, now)| then.until == now.until);
    if earlier.options != options || !same_crossings || !earlier.circuit.same_elements(circuit) {
        return None;
    }
    earlier.checkpoints.iter().rev().find(|checkpoint| {
        let until = checkpoint.time;
        let before = |times: &[f64]| times.iter().copied().take_while(|&t| t <= until).collect::<Vec<f64>>();
        let now = before(breakpoints);
        now == before(&earlier.breakpoints)
            && now.last() == Some(&until)
            && circuit.sources.iter().zip(&earlier.circuit.sources).all(|(now, then)| now.wave.same_until(&then.wave, until))
            && capped_until(windows, until) == capped_until(&earlier.windows, until)
    })
}

// Transient of a deck's circuit, going on from the thread's previous run
// where it can, with the steps and iterations taken over
fn transient(circuit: &Circuit, options: Options, stop: f64, windows: &[Window], resume: bool) -> Result<(Trace, usize, usize)> {
    let mut engine = Engine::new(circuit, options)?;
    let breakpoints = engine.breakpoints(stop, windows)?;
    EARLIER.with(|cell| {
        let mut slot = cell.borrow_mut();
        let start = slot.as_ref().filter(|_| resume).and_then(|earlier| resumable(earlier, circuit, options, windows, &breakpoints).map(|checkpoint| (earlier, checkpoint)));
        let taken = start.map_or((0, 0), |(_, checkpoint)| (checkpoint.accepted(), checkpoint.iterations()));
        let outcome = engine.transient_from(stop, windows, start.map(|(earlier, checkpoint)| (&earlier.trace, earlier.checkpoints.as_slice(), checkpoint)));
        match outcome {
            Ok((trace, checkpoints)) => {
                *slot = Some(Earlier { circuit: circuit.clone(), options, windows: windows.to_vec(), breakpoints, trace: trace.clone(), checkpoints });
                Ok((trace, taken.0, taken.1))
            }
            Err(error) => {
                *slot = None;
                Err(error)
            }
        }
    })
}

// The final state as `wrdata FILE all` writes it: a header of names, then
// the values, so the leakage decks read both engines alike
fn write_state(path: &Path, circuit: &Circuit, trace: &Trace) -> Result<()> {
    let last = trace.states.last().ok_or_else(|| anyhow!("no point to write"))?;
    let mut names = vec!["time".to_string()];
    let mut values = vec![format!("{:e}", trace.times[trace.times.len() - 1])];
    for (k, node) in circuit.nodes.iter().enumerate().skip(1) {
        names.push(node.clone());
        values.push(format!("{:.9e}", last[k - 1]));
    }
    for (j, source) in circuit.sources.iter().enumerate() {
        names.push(format!("{}#branch", source.name.to_ascii_lowercase()));
        values.push(format!("{:.9e}", last[circuit.nodes.len() - 1 + j]));
    }
    std::fs::write(path, format!("{}\n{}\n", names.join(" "), values.join(" "))).with_context(|| format!("cannot write {}", path.display()))
}

// `resume` lets a transient go on from the thread's previous run; a run for
// a speed figure starts from zero
pub fn run_deck(deck_name: &str, text: &str, sources: &Sources, options: Options, folder: &Path, resume: bool) -> Result<Outcome> {
    let started = std::time::Instant::now();
    let mut deck = read(deck_name, text, sources)?;
    let read_seconds = started.elapsed().as_secs_f64();
    let mut resumed = (0, 0);
    let (trace, steps) = match deck.analysis.clone() {
        Analysis::Tran { stop, .. } => {
            // a run that only writes its final state reads no figure on the way
            let caps = if deck.measures.is_empty() { Vec::new() } else { windows(&deck.measures, stop) };
            let (trace, steps_taken, iterations_taken) = transient(&deck.circuit, options, stop, &caps, resume).with_context(|| format!("{deck_name}: solver"))?;
            resumed = (steps_taken, iterations_taken);
            if std::env::var_os("SOLVER_TIMES").is_some() {
                eprintln!(
                    "{deck_name}: read {read_seconds:.4} s, transient {:.4} s, {} steps of which {steps_taken} taken over, {} unknowns, {} resistors, {} capacitors, {} transistors",
                    started.elapsed().as_secs_f64() - read_seconds,
                    trace.accepted,
                    deck.circuit.unknowns(),
                    deck.circuit.resistors.len(),
                    deck.circuit.capacitors.len(),
                    deck.circuit.transistors.len()
                );
            }
            if let Some(file) = &deck.write_state {
                write_state(&folder.join(file), &deck.circuit, &trace)?;
            }
            let steps = trace.accepted;
            (trace, steps)
        }
        Analysis::Dc { source, value } => {
            let index = deck.circuit.source_index(&source).with_context(|| format!("{deck_name}: .dc source"))?;
            deck.circuit.sources[index].wave = Waveform::Dc(value);
            // nodes held by a grounded source start at its value, so that
            // Newton does not swing the nodeset cell between 0 V and the rail
            let mut start = vec![0.0; deck.circuit.unknowns()];
            for source in &deck.circuit.sources {
                if source.minus == 0 && source.plus != 0 {
                    start[source.plus - 1] = source.wave.value(0.0);
                }
            }
            for (node, volts) in &deck.nodesets {
                let at = deck.circuit.find(node).map_err(|_| anyhow!("{deck_name}: nodeset on {node}, which the circuit does not hold"))?;
                if at == 0 {
                    bail!("{deck_name}: nodeset on ground");
                }
                start[at - 1] = *volts;
            }
            let mut engine = Engine::new(&deck.circuit, options)?;
            let point = engine.dc(0.0, &start).with_context(|| format!("{deck_name}: solver operating point"))?;
            // the point twice, 1 fs apart, so that the measures read it as a run
            let state = DVector::from_vec(point);
            let trace = Trace { times: vec![0.0, 1e-15], states: vec![state.clone(), state], iterations: engine.iterations, fallbacks: engine.fallbacks(), ..Trace::default() };
            (trace, 0)
        }
    };
    let waves = Waves { circuit: &deck.circuit, trace: &trace };
    let (measures, failed) = evaluate(deck_name, &deck.measures, &deck.params, &waves)?;
    Ok(Outcome { measures, failed, steps, iterations: trace.iterations, fallbacks: trace.fallbacks, resumed_steps: resumed.0, resumed_iterations: resumed.1 })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::solver::engine::SOLVER;

    // 1 kohm into 1 fF behind a PWL source whose last edge starts at `late`
    fn rc(late: f64, ohms: f64) -> Circuit {
        let mut circuit = Circuit::new();
        let corners = vec![(0.0, 0.0), (10e-12, 0.0), (20e-12, 0.7), (late, 0.7), (late + 10e-12, 0.0)];
        circuit.add_source("VIN", "in", "0", Waveform::pwl(corners).unwrap()).unwrap();
        circuit.add_source("VREF", "ref", "0", Waveform::Dc(0.35)).unwrap();
        circuit.add_resistor("R1", "in", "out", ohms).unwrap();
        circuit.add_resistor("R2", "ref", "out", 1e5).unwrap();
        circuit.add_capacitor("C1", "out", "0", 1e-15).unwrap();
        circuit
    }

    fn windows() -> Vec<Window> {
        spans(&[(5e-12, 30e-12), (45e-12, 80e-12)])
    }

    fn spans(spans: &[(f64, f64)]) -> Vec<Window> {
        spans.iter().map(|&(from, to)| Window { from, to, until: Vec::new() }).collect()
    }

    fn fresh(circuit: &Circuit) -> Trace {
        Engine::new(circuit, SOLVER).unwrap().transient_windows(90e-12, &[(5e-12, 30e-12), (45e-12, 80e-12)]).unwrap()
    }

    fn same(a: &Trace, b: &Trace) -> bool {
        a.times == b.times && a.states == b.states && (a.accepted, a.rejected, a.halvings, a.iterations) == (b.accepted, b.rejected, b.halvings, b.iterations)
    }

    #[test]
    fn resumed_run_equals_a_run_from_zero() {
        let first = rc(50e-12, 1e3);
        let (trace, taken, _) = transient(&first, SOLVER, 90e-12, &windows(), true).unwrap();
        assert_eq!(taken, 0);
        assert!(same(&trace, &fresh(&first)));

        // the last edge moves later, so the run goes on from its old corner
        let second = rc(55e-12, 1e3);
        let (trace, taken, iterations) = transient(&second, SOLVER, 90e-12, &windows(), true).unwrap();
        assert!(taken > 10 && iterations > taken, "{taken} steps, {iterations} iterations");
        assert!(same(&trace, &fresh(&second)));

        // and earlier again, from a checkpoint that the first run left
        let third = rc(47e-12, 1e3);
        let (trace, taken, _) = transient(&third, SOLVER, 90e-12, &windows(), true).unwrap();
        assert!(taken > 10, "{taken}");
        assert!(same(&trace, &fresh(&third)));
    }

    #[test]
    fn run_from_zero_when_asked_or_when_anything_before_differs() {
        let first = rc(50e-12, 1e3);
        transient(&first, SOLVER, 90e-12, &windows(), true).unwrap();
        assert_eq!(transient(&rc(55e-12, 1e3), SOLVER, 90e-12, &windows(), false).unwrap().1, 0);

        // another element value, other options, other windows before the edge
        transient(&first, SOLVER, 90e-12, &windows(), true).unwrap();
        assert_eq!(transient(&rc(55e-12, 1.001e3), SOLVER, 90e-12, &windows(), true).unwrap().1, 0);
        transient(&first, SOLVER, 90e-12, &windows(), true).unwrap();
        let tighter = Options { reltol: 1e-5, ..SOLVER };
        assert_eq!(transient(&rc(55e-12, 1e3), tighter, 90e-12, &windows(), true).unwrap().1, 0);
        transient(&first, SOLVER, 90e-12, &windows(), true).unwrap();
        let moved = spans(&[(6e-12, 30e-12), (45e-12, 80e-12)]);
        assert_eq!(transient(&rc(55e-12, 1e3), SOLVER, 90e-12, &moved, true).unwrap().1, 0);
    }

    #[test]
    fn latest_fitting_checkpoint_is_taken() {
        let first = rc(50e-12, 1e3);
        transient(&first, SOLVER, 90e-12, &windows(), true).unwrap();
        let near = transient(&rc(55e-12, 1e3), SOLVER, 90e-12, &windows(), true).unwrap().1;
        transient(&first, SOLVER, 90e-12, &windows(), true).unwrap();
        let far = transient(&rc(35e-12, 1e3), SOLVER, 90e-12, &windows(), true).unwrap().1;
        assert!(near > far && far > 0, "{near} against {far}");

        // a window that ends later moves only the checkpoints after 30 ps
        transient(&first, SOLVER, 90e-12, &windows(), true).unwrap();
        let longer = spans(&[(5e-12, 30e-12), (45e-12, 85e-12)]);
        let taken = transient(&rc(55e-12, 1e3), SOLVER, 90e-12, &longer, true).unwrap().1;
        assert_eq!(taken, near);
    }

    #[test]
    fn capped_stretches_merge_and_stop_at_the_checkpoint() {
        let (stretches, at_end) = capped_until(&spans(&[(40e-12, 80e-12), (5e-12, 30e-12), (25e-12, 35e-12)]), 50e-12);
        assert_eq!(stretches.len(), 2);
        assert!((stretches[0].1 - 35e-12 * (1.0 - 1e-12)).abs() < 1e-24 && stretches[1].1 == 50e-12);
        assert!(at_end);
        assert!(!capped_until(&spans(&[(5e-12, 30e-12)]), 50e-12).1);
    }
}
