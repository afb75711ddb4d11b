// ============================================================================
// mod.rs : MNA transient solver on table transistors
// ============================================================================

pub mod circuit;
pub mod engine;
pub mod measure;
pub mod proof;
pub mod sparse;
pub mod waveform;
