// ============================================================================
// leakage.rs : DC leakage of each stable state
// ============================================================================

use crate::bench::{CellSpec, Context};
use crate::ngspice::Runner;
use crate::states::{legal_states, Kind, State};
use crate::timing::Leakage;
use anyhow::{bail, Result};

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct StateLeakage {
    pub vdd: f64,
    pub vdd_amp: f64,
    pub vss_amp: f64,
}

impl StateLeakage {
    pub fn power_watt(&self) -> f64 {
        self.vdd * self.vdd_amp
    }
}

pub fn when(spec: &CellSpec, state: &State) -> String {
    let level = |name: &str, high: bool| if high { name.to_string() } else { format!("!{name}") };
    let output = spec.kind.output(*state);
    format!("{} & {} & {}", level(spec.clock, state.clock), level(spec.data, state.data), level(spec.output, output))
}

pub fn state_leakage(_context: &Context, _runner: &Runner, spec: &CellSpec, _ports: &[String], state: &State) -> Result<StateLeakage> {
    bail!("{} {state}: DC leakage is not built yet", spec.name)
}

pub fn cell_leakage(context: &Context, runner: &Runner, spec: &CellSpec, ports: &[String]) -> Result<Vec<Leakage>> {
    let mut list = Vec::new();
    for state in legal_states(spec.kind) {
        let leak = state_leakage(context, runner, spec, ports, &state)?;
        list.push(Leakage { when: when(spec, &state), power_pw: leak.power_watt() * 1e12 });
    }
    if spec.kind == Kind::ClockGate {
        bail!("{}: clock gate leakage states are not built yet", spec.name);
    }
    Ok(list)
}
