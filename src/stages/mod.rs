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

// ---------------------------------------------------------------------------
// Stage report
// ---------------------------------------------------------------------------

// build/stages/LIBRARY/CORNER/PIPELINE.json, written by `paceline stages`
// and by the flow: every stage and edge, OpenSTA against ngspice, and the
// cost of the whole-path runs.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StageReport {
    pub pipeline: String,
    pub library: String,
    pub corner: String,
    // the clock's slew in the Liberty's index (seconds): the deck's clock
    // ramp, and OpenSTA's clock transition
    pub clock_slew: f64,
    pub comparison: Comparison,
    pub transients: u64,
    pub cpu_seconds: f64,
}

impl StageReport {
    pub fn load(path: &std::path::Path) -> Result<StageReport> {
        let text = std::fs::read_to_string(path).map_err(|error| anyhow::anyhow!("cannot read stage report {}: {error}", path.display()))?;
        let report: StageReport = serde_json::from_str(&text).map_err(|error| anyhow::anyhow!("stage report {}: {error}", path.display()))?;
        Ok(report)
    }

    // Nominal stage means in ps for the yield engine: each stage's larger
    // ngspice delay over its two data edges (plan section 7.7). A stage
    // without both edges, or stages not numbered 1 to n, fail.
    pub fn nominal_means(&self) -> Result<Vec<f64>> {
        let rows = &self.comparison.rows;
        let count = rows.iter().map(|row| row.stage).max().unwrap_or(0);
        ensure!(count > 0, "stage report of {} holds no stage", self.pipeline);
        let mut means = Vec::with_capacity(count);
        for stage in 1..=count {
            let mut edges = Vec::new();
            for edge in Edge::BOTH {
                let found: Vec<&Compared> = rows.iter().filter(|row| row.stage == stage && row.edge == edge).collect();
                match found.as_slice() {
                    [row] if row.ngspice.is_finite() && row.ngspice > 0.0 => edges.push(row.ngspice),
                    [row] => bail!("stage {stage} {edge} of {} has ngspice delay {:e}", self.pipeline, row.ngspice),
                    [] => bail!("stage report of {} has no stage {stage} {edge}", self.pipeline),
                    _ => bail!("stage report of {} has stage {stage} {edge} more than once", self.pipeline),
                }
            }
            means.push(edges[0].max(edges[1]) * 1e12);
        }
        ensure!(rows.len() == 2 * count, "stage report of {} holds {} rows for {count} stages", self.pipeline, rows.len());
        Ok(means)
    }
}

// ---------------------------------------------------------------------------
// Arcs a pipeline needs
// ---------------------------------------------------------------------------

const DELAY_TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];
const SETUP_TABLES: [&str; 2] = ["rise_constraint", "fall_constraint"];

// Every arc that timing the pipeline reads from the written Liberty: each
// register's clock-to-Q tables and its data pin's setup tables, each chain
// gate's tables from its chain input, and the capacitance of every pin a
// stage drives. A cell or arc left out of the library at this corner makes
// the pipeline untimable, so each one missing is named.
pub fn missing_arcs(pipeline: &crate::pipeline::Pipeline, library: &crate::liberty_read::Library) -> Result<Vec<String>> {
    use crate::pipeline::{gate_pins, register_pins};
    let has_table = |cell: &str, pin: &str, related: &str, timing_type: &str, table: &str| {
        library.tables.keys().any(|key| key.cell == cell && key.pin == pin && key.related_pin == related && key.timing_type == timing_type && key.table == table)
    };
    let has_capacitance = |cell: &str, pin: &str| library.capacitances.keys().any(|key| key.cell == cell && key.pin == pin);
    let mut missing = Vec::new();
    let mut seen = std::collections::BTreeSet::new();
    for stage in pipeline.stages()? {
        let mut arcs = Vec::new();
        let launch = pipeline.instance(&stage.launch)?;
        let capture = pipeline.instance(&stage.capture)?;
        let (_, clock, _, output) = register_pins(&launch.cell)?;
        for table in DELAY_TABLES {
            arcs.push((pipeline.full_cell(launch)?, output.to_string(), clock.to_string(), "rising_edge", table));
        }
        for gate in &stage.gates {
            let instance = pipeline.instance(gate)?;
            let (_, inputs, output) = gate_pins(&instance.cell)?;
            let input = inputs
                .iter()
                .find(|pin| matches!(instance.pins.get(**pin), Some(crate::pipeline::Net::Wire(_))))
                .ok_or_else(|| anyhow::anyhow!("gate {gate} has no input on a wire"))?;
            for table in DELAY_TABLES {
                arcs.push((pipeline.full_cell(instance)?, output.to_string(), input.to_string(), "combinational", table));
            }
            if !has_capacitance(&pipeline.full_cell(instance)?, input) {
                missing.push(format!("{} pin {input} capacitance", pipeline.full_cell(instance)?));
            }
        }
        let (_, clock, data, _) = register_pins(&capture.cell)?;
        for table in SETUP_TABLES {
            arcs.push((pipeline.full_cell(capture)?, data.to_string(), clock.to_string(), "setup_rising", table));
        }
        if !has_capacitance(&pipeline.full_cell(capture)?, data) {
            missing.push(format!("{} pin {data} capacitance", pipeline.full_cell(capture)?));
        }
        for (cell, pin, related, timing_type, table) in arcs {
            if !has_table(&cell, &pin, &related, timing_type, table) {
                missing.push(format!("{cell} {pin} from {related}, {timing_type}, {table}"));
            }
        }
    }
    missing.retain(|line| seen.insert(line.clone()));
    Ok(missing)
}

// ---------------------------------------------------------------------------
// One pipeline on one library and corner
// ---------------------------------------------------------------------------

// where the pipelines' netlists (one folder a library) and SDC files lie
pub const PIPELINES: &str = "tests/cases/pipelines";

// The clock's slew in the Liberty's index for every timed pipeline: the
// ramp of every clock edge of the whole-path decks, and OpenSTA's clock
// transition.
pub const CLOCK_SLEW: f64 = 0.1e-9;

// Time a pipeline with OpenSTA on the library written for the sample, run
// its whole-path decks with OpenSTA's stage delays as their estimates, and
// compare the two. Writes build/stages/LIBRARY/CORNER/PIPELINE.json and
// keeps the runs beside it. A pipeline whose arcs are not all in the
// library fails here with each one named.
pub fn time_pipeline(paths: &crate::flow::Paths, kit: &crate::kit::Kit, sample: &crate::flow::Sample, name: &str, root: &std::path::Path) -> Result<StageReport> {
    let netlist = root.join(PIPELINES).join(sample.short).join(format!("{name}.v"));
    let sdc = root.join(PIPELINES).join(format!("{name}.sdc"));
    let pipeline = crate::pipeline::Pipeline::read(&netlist)?;
    ensure!(pipeline.library.name() == sample.library, "{} holds cells of {}, not of {}", netlist.display(), pipeline.library.name(), sample.library);
    let liberty = paths.liberty(sample.short, sample.corner);
    let library = crate::liberty_read::Library::read(&liberty)?;
    let missing = missing_arcs(&pipeline, &library)?;
    if !missing.is_empty() {
        bail!("{name} cannot be timed at {} {}: {} arcs are not in {}: {}", sample.short, sample.corner, missing.len(), liberty.display(), missing.join("; "));
    }
    let folder = paths.build.join("stages").join(sample.library).join(sample.corner).join(name);
    if folder.exists() {
        std::fs::remove_dir_all(&folder)?;
    }
    std::fs::create_dir_all(&folder)?;
    // the deck includes its netlist by this path, from its own run folder
    let folder = folder.canonicalize()?;
    let timed = sta::run(&liberty, &pipeline, &netlist, &sdc, CLOCK_SLEW, &folder.join("sta"))?;
    let estimates: Vec<StageDelay> = timed.iter().map(|stage| StageDelay { stage: stage.stage, edge: stage.edge, delay: stage.delay }).collect();
    let setup = crate::flow::setup_for(paths, kit, sample.library, sample.corner)?;
    let ngspice = folder.join("ngspice");
    std::fs::create_dir_all(&ngspice)?;
    let run = paths::run(&setup, kit, &pipeline, CLOCK_SLEW, &estimates, &ngspice, name)?;
    let comparison = compare(&estimates, run.complete()?)?;
    let report = StageReport {
        pipeline: name.to_string(),
        library: sample.library.to_string(),
        corner: sample.corner.to_string(),
        clock_slew: CLOCK_SLEW,
        comparison,
        transients: run.counts.transients,
        cpu_seconds: run.counts.cpu_seconds,
    };
    std::fs::write(folder.with_extension("json"), serde_json::to_string_pretty(&report)? + "\n")?;
    Ok(report)
}

// The report as the table that `paceline stages` prints, delays in ps.
pub fn table(report: &StageReport) -> String {
    let mut lines = vec![
        format!("stages: {} on {} at {}, clock slew {:.3} ns", report.pipeline, report.library, report.corner, report.clock_slew * 1e9),
        "| Stage | Edge | OpenSTA, ps | ngspice, ps | Error |".to_string(),
        "|---|---|---|---|---|".to_string(),
    ];
    for row in &report.comparison.rows {
        lines.push(format!("| {} | {} | {:.2} | {:.2} | {:+.2} % |", row.stage, row.edge, row.sta * 1e12, row.ngspice * 1e12, 100.0 * row.error));
    }
    let worst = &report.comparison.worst;
    lines.push(format!(
        "stages: worst {:+.2} % on stage {} {} against {:.0} %, {}; {} transients, {:.2} CPU minutes",
        100.0 * worst.error,
        worst.stage,
        worst.edge,
        100.0 * TIMED_PATH_LIMIT,
        if report.comparison.passed { "passed" } else { "missed" },
        report.transients,
        report.cpu_seconds / 60.0
    ));
    lines.join("\n")
}
