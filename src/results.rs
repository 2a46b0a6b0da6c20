// ---------------------------------------------------------------------------
// results.rs  measured tables of one cell at one corner
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

// Times are in seconds and capacitances in farads. The Liberty writer
// scales them to the header's units.

#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    // values[i][j] belongs to index_1[i] and index_2[j]
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn check(&self) -> Result<()> {
        if self.index_1.is_empty() || self.index_2.is_empty() {
            bail!("table with an empty index");
        }
        for axis in [&self.index_1, &self.index_2] {
            if axis.windows(2).any(|pair| !(pair[1] > pair[0])) {
                bail!("table index not strictly increasing: {axis:?}");
            }
        }
        if self.values.len() != self.index_1.len()
            || self.values.iter().any(|row| row.len() != self.index_2.len())
        {
            bail!("table values do not match its indices");
        }
        if self.values.iter().flatten().any(|value| !value.is_finite()) {
            bail!("table holds a non-finite value");
        }
        Ok(())
    }
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct ArcResult {
    pub pin: String,
    pub related_pin: String,
    // combinational, rising_edge, setup_rising, hold_rising
    pub timing_type: String,
    pub timing_sense: Option<String>,
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
    // keyed by Liberty group: cell_rise, cell_fall, rise_transition,
    // fall_transition, rise_constraint, fall_constraint
    pub tables: BTreeMap<String, Table>,
}

// An arc by cell, pins, timing type and condition, written
// CELL/PIN/TIMING_TYPE or CELL/PIN/TIMING_TYPE/when WHEN.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
pub struct ArcKey {
    pub cell: String,
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub when: Option<String>,
}

impl ArcKey {
    pub fn of(cell: &str, arc: &ArcResult) -> ArcKey {
        ArcKey {
            cell: cell.to_string(),
            pin: arc.pin.clone(),
            related_pin: arc.related_pin.clone(),
            timing_type: arc.timing_type.clone(),
            when: arc.when.clone(),
        }
    }
}

impl ArcKey {
    // the key of the arc's row in signoff/pending when it is left out at
    // a corner
    pub fn pending_key(&self, corner: &str) -> String {
        let mut key = format!("release:arc:{corner}/{}/{}/{}", self.cell, self.pin, self.timing_type);
        if let Some(when) = &self.when {
            key.push_str(&format!("[{}]", when.replace(' ', "")));
        }
        key
    }
}

// An arc measured but left out of the written library, with its reason.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct LeftOut {
    pub arc: ArcKey,
    pub reason: String,
}

impl std::fmt::Display for ArcKey {
    fn fmt(&self, formatter: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(formatter, "{}/{}/{}", self.cell, self.pin, self.timing_type)?;
        if let Some(when) = &self.when {
            write!(formatter, "/when {when}")?;
        }
        Ok(())
    }
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PinResult {
    pub name: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
}

impl PinResult {
    pub fn capacitance(&self) -> f64 {
        0.5 * (self.rise_capacitance + self.fall_capacitance)
    }
}

#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct Counts {
    pub decks: u64,
    pub model_loads: u64,
    pub transients: u64,
    pub cpu_seconds: f64,
}

impl Counts {
    pub fn add(&mut self, other: &Counts) {
        self.decks += other.decks;
        self.model_loads += other.model_loads;
        self.transients += other.transients;
        self.cpu_seconds += other.cpu_seconds;
    }
}

// Worst error of bilinear interpolation against ngspice over every centre of
// a delay or slew table's final grid.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Between {
    pub arc: String,
    pub table: String,
    pub worst_error_ps: f64,
    pub worst_error_pct: f64,
    // error over the arc bound; above 1 is a miss
    pub ratio: f64,
}

// A missed centre of a constraint surface, bisected at every side state.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct BisectedCentre {
    pub round: usize,
    pub clock_slew: f64,
    pub data_slew: f64,
    pub written: f64,
    pub measured: f64,
    pub allowed: f64,
}

// How one constraint table's surfaces ended: measured indices per side
// state, the written grid, the centres of the final check and every
// bisection.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct SurfaceSummary {
    pub arc: ArcKey,
    pub table: String,
    pub clock_slews: Vec<Vec<f64>>,
    pub data_slews: Vec<Vec<f64>>,
    // measured values of each side state on its own indices
    #[serde(default)]
    pub measured: Vec<Vec<Vec<f64>>>,
    pub written: Option<(usize, usize)>,
    // largest departure of the written grid from the fits
    #[serde(default)]
    pub departure: f64,
    pub rounds: usize,
    pub centres: usize,
    pub missed: usize,
    pub bisected: Vec<BisectedCentre>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct CellResult {
    pub cell: String,
    pub library: String,
    pub corner: String,
    // square microns, from the kit LEF
    pub area: f64,
    pub pins: Vec<PinResult>,
    pub arcs: Vec<ArcResult>,
    pub counts: Counts,
    // failed points and delay refinement misses; a cell with any is left out
    pub failures: Vec<String>,
    // constraint arcs that missed between points, left out alone
    #[serde(default)]
    pub left_out: Vec<LeftOut>,
    #[serde(default)]
    pub between: Vec<Between>,
    #[serde(default)]
    pub surfaces: Vec<SurfaceSummary>,
}

impl CellResult {
    pub fn load(path: &Path) -> Result<CellResult> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("reading {}", path.display()))?;
        let result: CellResult = serde_json::from_str(&text)
            .with_context(|| format!("parsing {}", path.display()))?;
        for arc in &result.arcs {
            for (name, table) in &arc.tables {
                table
                    .check()
                    .with_context(|| format!("{} {} {}", result.cell, arc.pin, name))?;
            }
        }
        Ok(result)
    }

    pub fn save(&self, path: &Path) -> Result<()> {
        if let Some(parent) = path.parent() {
            std::fs::create_dir_all(parent)?;
        }
        std::fs::write(path, serde_json::to_string_pretty(self)? + "\n")
            .with_context(|| format!("writing {}", path.display()))
    }
}
