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

// ---------------------------------------------------------------------------
// Timed-path gate
// ---------------------------------------------------------------------------

// Plan section 9.2: every STA stage delay, edge by edge, lies within 10 % of
// the whole-path ngspice one. The bound is the specification's and is never
// widened.
pub const TIMED_PATH_LIMIT: f64 = 0.10;

// One stage and edge, OpenSTA against ngspice.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Compared {
    pub stage: usize,
    pub edge: Edge,
    pub sta: f64,
    pub ngspice: f64,
    // (sta - ngspice) / ngspice
    pub error: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Comparison {
    pub rows: Vec<Compared>,
    // the row of the largest error in size; the first of equal ones
    pub worst: Compared,
    pub passed: bool,
}

// Pair every stage and edge of the two sides. Each side must hold every
// pair exactly once, with a finite delay, and the ngspice one positive.
pub fn compare(sta: &[StageDelay], ngspice: &[StageDelay]) -> Result<Comparison> {
    let key = |delay: &StageDelay| (delay.stage, delay.edge);
    for (side, delays) in [("OpenSTA", sta), ("ngspice", ngspice)] {
        ensure!(!delays.is_empty(), "{side} gives no stage delay");
        for delay in delays {
            ensure!(delay.delay.is_finite(), "{side} stage {} {} delay {} is not finite", delay.stage, delay.edge, delay.delay);
            if delays.iter().filter(|other| key(other) == key(delay)).count() > 1 {
                bail!("{side} gives stage {} {} more than once", delay.stage, delay.edge);
            }
        }
    }
    for delay in sta {
        ensure!(ngspice.iter().any(|other| key(other) == key(delay)), "ngspice gives no delay for stage {} {}", delay.stage, delay.edge);
    }
    let mut rows = Vec::new();
    for measured in ngspice {
        let Some(timed) = sta.iter().find(|delay| key(delay) == key(measured)) else {
            bail!("OpenSTA gives no delay for stage {} {}", measured.stage, measured.edge);
        };
        ensure!(measured.delay > 0.0, "ngspice stage {} {} delay {:e} is not positive", measured.stage, measured.edge, measured.delay);
        let error = (timed.delay - measured.delay) / measured.delay;
        rows.push(Compared { stage: measured.stage, edge: measured.edge, sta: timed.delay, ngspice: measured.delay, error });
    }
    rows.sort_by_key(|row| (row.stage, row.edge));
    let mut worst = rows[0];
    for row in &rows[1..] {
        if row.error.abs() > worst.error.abs() {
            worst = *row;
        }
    }
    let passed = rows.iter().all(|row| row.error.abs() <= TIMED_PATH_LIMIT);
    Ok(Comparison { rows, worst, passed })
}
