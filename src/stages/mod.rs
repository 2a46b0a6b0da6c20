// ---------------------------------------------------------------------------
// stages/mod.rs  stage delays of the timed pipelines and the timed-path gate
// ---------------------------------------------------------------------------

pub mod paths;
pub mod sta;

use std::fmt;

use anyhow::{Result, bail, ensure};
use serde::{Deserialize, Serialize};

// The edge of the data at the capturing register's D (report_checks
// -rise_to and -fall_to).
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub const BOTH: [Edge; 2] = [Edge::Rise, Edge::Fall];

    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

impl fmt::Display for Edge {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.name())
    }
}

// One stage's delay for one data edge, in seconds: from the launching
// clock edge to the capturing one, so clock-to-Q, logic and setup.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct StageDelay {
    pub stage: usize,
    pub edge: Edge,
    pub delay: f64,
}
