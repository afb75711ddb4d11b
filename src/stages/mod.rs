// ============================================================================
// mod.rs : one file per stage of the flow
// ============================================================================

pub mod all;
pub mod case;
pub mod compare;
pub mod constraint;
pub mod converge;
pub mod devices;
pub mod flavours;
pub mod hand;
pub mod ledger;
pub mod liberty;
pub mod patterns;
pub mod probe;
pub mod report;
pub mod setup;
pub mod solver_proof;
pub mod sta_power;
pub mod sweep;
pub mod timing;
pub mod timing_sample;

use anyhow::Result;
use std::time::Instant;

// Runs a stage and prints its wall time, which CI reads per step
pub fn timed<T>(label: &str, work: impl FnOnce() -> Result<T>) -> Result<T> {
    let started = Instant::now();
    let result = work();
    println!("time {label}: {:.1} s", started.elapsed().as_secs_f64());
    result
}
