// ============================================================================
// run.rs : one deck run on the solver, measures as ngspice prints
// ============================================================================

use super::circuit::Circuit;
use super::deck::{read, Analysis, Sources};
use super::engine::{Engine, Options, Trace};
use super::meas::{evaluate, windows, Waves};
use super::waveform::Waveform;
use anyhow::{anyhow, bail, Context as _, Result};
use nalgebra::DVector;
use std::collections::HashMap;
use std::path::Path;

pub struct Outcome {
    pub measures: HashMap<String, f64>,
    pub failed: Vec<(String, String)>,
    pub steps: usize,
    pub iterations: usize,
    pub fallbacks: usize,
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

pub fn run_deck(deck_name: &str, text: &str, sources: &Sources, options: Options, folder: &Path) -> Result<Outcome> {
    let started = std::time::Instant::now();
    let mut deck = read(deck_name, text, sources)?;
    let read_seconds = started.elapsed().as_secs_f64();
    let (trace, steps) = match deck.analysis.clone() {
        Analysis::Tran { stop, .. } => {
            // a run that only writes its final state reads no figure on the way
            let caps = if deck.measures.is_empty() { Vec::new() } else { windows(&deck.measures, stop) };
            let mut engine = Engine::new(&deck.circuit, options)?;
            let built = started.elapsed().as_secs_f64();
            let trace = engine.transient_windows(stop, &caps).with_context(|| format!("{deck_name}: solver"))?;
            if std::env::var_os("SOLVER_TIMES").is_some() {
                eprintln!("{deck_name}: read {read_seconds:.4} s, engine {:.4} s, transient {:.4} s", built - read_seconds, started.elapsed().as_secs_f64() - built);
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
    Ok(Outcome { measures, failed, steps, iterations: trace.iterations, fallbacks: trace.fallbacks })
}
