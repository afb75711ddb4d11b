// ============================================================================
// run.rs : one deck run on the solver, measures as ngspice prints
// ============================================================================

use super::deck::{read, Analysis, Sources};
use super::engine::{Engine, Options, Trace};
use super::meas::{evaluate, windows, Waves};
use super::waveform::Waveform;
use anyhow::{anyhow, bail, Context as _, Result};
use nalgebra::DVector;
use std::collections::HashMap;

pub struct Outcome {
    pub measures: HashMap<String, f64>,
    pub failed: Vec<(String, String)>,
    pub steps: usize,
    pub iterations: usize,
}

pub fn run_deck(deck_name: &str, text: &str, sources: &Sources, options: Options) -> Result<Outcome> {
    let mut deck = read(deck_name, text, sources)?;
    let (trace, steps) = match deck.analysis.clone() {
        Analysis::Tran { stop, .. } => {
            let caps = windows(&deck.measures, stop);
            let trace = Engine::new(&deck.circuit, options)?.transient_windows(stop, &caps).with_context(|| format!("{deck_name}: solver"))?;
            let steps = trace.accepted;
            (trace, steps)
        }
        Analysis::Dc { source, value } => {
            let index = deck.circuit.source_index(&source).with_context(|| format!("{deck_name}: .dc source"))?;
            deck.circuit.sources[index].wave = Waveform::Dc(value);
            let mut start = vec![0.0; deck.circuit.unknowns()];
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
            let trace = Trace { times: vec![0.0, 1e-15], states: vec![state.clone(), state], iterations: engine.iterations, ..Trace::default() };
            (trace, 0)
        }
    };
    let waves = Waves { circuit: &deck.circuit, trace: &trace };
    let (measures, failed) = evaluate(deck_name, &deck.measures, &deck.params, &waves)?;
    Ok(Outcome { measures, failed, steps, iterations: trace.iterations })
}
