// ============================================================================
// lib.rs : charge-ledger library root
// ============================================================================

pub mod kit;
pub mod corners;
pub mod files;
pub mod netlist;
pub mod states;
pub mod templates;
pub mod ngspice;
pub mod reference;
pub mod engine;
pub mod liberty;
pub mod bench;
pub mod setup;
pub mod ledger;
pub mod timing;
pub mod timing_sample;
pub mod power;
pub mod constraint;
pub mod leakage;
pub mod dq;
pub mod hand;
pub mod converge;
pub mod delay_case;
pub mod report;
pub mod patterns;
pub mod probe;
pub mod sta;
pub mod sta_power;
pub mod kitpower;
pub mod table;
pub mod compare;
pub mod devices;
pub mod sweep;
pub mod device_check;
pub mod device_sample;
pub mod solver;
pub mod session;
pub mod stages;
