// ============================================================================
// mod.rs : MNA transient solver on table transistors
// ============================================================================

pub mod circuit;
pub mod deck;
pub mod engine;
pub mod meas;
pub mod measure;
pub mod run;
pub mod sparse;
pub mod waveform;
