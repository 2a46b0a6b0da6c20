// ---------------------------------------------------------------------------
// lib.rs  paceline library crate root
// ---------------------------------------------------------------------------

pub mod cells;
pub mod compare;
pub mod deck;
pub mod flow;
pub mod interp;
pub mod kit;
pub mod liberty;
pub mod liberty_read;
pub mod mapping;
pub mod pipeline;
pub mod measure;
pub mod ngspice;
pub mod progress;
pub mod results;
pub mod sta;
pub mod stages;
pub mod stats;
pub mod study;
pub mod temperature;
pub mod unseen;
