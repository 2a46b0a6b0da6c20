// ---------------------------------------------------------------------------
// stats/mod.rs  pipeline yield from stage delay statistics
// ---------------------------------------------------------------------------

pub mod clark;
pub mod mvn;
pub mod normal;
