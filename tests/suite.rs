// ---------------------------------------------------------------------------
// suite.rs  every integration test of paceline in one test binary
// ---------------------------------------------------------------------------

// One binary links the library once, where a binary a file linked it 28
// times, and the shared helpers of tests/common are built once.

use std::path::Path;

// the project's folder, above the tests' package
pub fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR")).parent().expect("the tests' package lies inside the project")
}

mod common;
#[path = "common/hand_deck.rs"]
mod hand_deck;
#[path = "common/kit_bench.rs"]
mod kit_bench;
#[path = "common/sampling.rs"]
mod sampling;

mod bisect;
mod capacitance;
mod cells;
mod centre_miss;
mod clock_gate;
mod clock_to_q;
mod compare;
mod deck;
mod delay_sides;
mod derate;
mod grid;
mod interp;
mod kit;
mod latch;
mod latch_lead;
mod liberty;
mod mapping;
mod mvn;
mod packing;
mod parse;
mod pipeline;
mod progress;
mod release;
mod reset;
mod setup_sweep;
mod sta;
mod sta_stages;
mod study;
mod surface;
mod temperature;
mod timed_paths;
mod timing;
mod twins;
mod unseen;
mod verdict;
mod warm_bracket;
mod whole_paths;
mod yield_model;
