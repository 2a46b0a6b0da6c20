// ---------------------------------------------------------------------------
// stats/mod.rs  pipeline yield from stage delay statistics
// ---------------------------------------------------------------------------

pub mod bound;
pub mod clark;
pub mod compared;
pub mod mvn;
pub mod normal;
pub mod stages;
pub mod yields;
