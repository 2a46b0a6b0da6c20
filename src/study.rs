// ---------------------------------------------------------------------------
// study.rs  dense constraint tables and their fitted surfaces
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

use anyhow::{Context, Result, bail, ensure};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};

use crate::cells::{CellSpec, ConstraintArc};
use crate::flow::{self, CI_SAMPLE, Paths};
use crate::kit::Kit;
use crate::measure::constraint::{self, Check, ConstraintTable};
use crate::measure::grid;
use crate::results::{Counts, Table};

// ---------------------------------------------------------------------------
// Studied tables
// ---------------------------------------------------------------------------

// both axes, geometric, in seconds
pub const LOW_SLEW: f64 = 0.01e-9;
pub const HIGH_SLEW: f64 = 1.5e-9;
// table names in report order
pub const EDGES: [&str; 2] = ["fall_constraint", "rise_constraint"];

pub struct Study {
    pub name:   &'static str,
    pub cell:   &'static str,
    pub pin:    &'static str,
    pub check:  Check,
    pub side:   &'static [(&'static str, bool)],
    pub points: usize,
}

// longest rows first, so the pool ends on short decks
pub const STUDIES: [Study; 5] = [
    Study { name: "sdfxtp_1_D_setup_rising",    cell: "sdfxtp_1",  pin: "D",    check: Check::Setup,       side: &[("SCE", false), ("SCD", false)], points: 17 },
    Study { name: "sdfxtp_1_D_hold_rising",     cell: "sdfxtp_1",  pin: "D",    check: Check::Hold,        side: &[("SCE", false), ("SCD", false)], points: 9 },
    Study { name: "sdfxtp_1_SCD_hold_rising",   cell: "sdfxtp_1",  pin: "SCD",  check: Check::Hold,        side: &[("SCE", true), ("D", false)],    points: 9 },
    Study { name: "dlxtp_1_D_hold_falling",     cell: "dlxtp_1",   pin: "D",    check: Check::HoldFalling, side: &[],                               points: 9 },
    Study { name: "sdlclkp_4_GATE_hold_rising", cell: "sdlclkp_4", pin: "GATE", check: Check::Hold,        side: &[("SCE", false)],                 points: 9 },
];

impl Study {
    pub fn slews(&self) -> Result<Vec<f64>> {
        grid::geometric(LOW_SLEW, HIGH_SLEW, self.points)
    }

    pub fn side_state(&self) -> BTreeMap<String, bool> {
        self.side.iter().map(|(pin, high)| (pin.to_string(), *high)).collect()
    }

    // The one variant of the cell's description whose side state is the
    // study's.
    pub fn variant(&self, spec: &CellSpec) -> Result<ConstraintArc> {
        let side = self.side_state();
        let mut found = Vec::new();
        for arc in spec.constraints.iter().filter(|arc| arc.pin == self.pin && arc.timing_types.iter().any(|kind| kind == self.check.timing_type())) {
            for index in 0..arc.variant_count() {
                let variant = arc.variant(index)?;
                if variant.side == side {
                    found.push(variant);
                }
            }
        }
        match found.len() {
            1 => Ok(found.remove(0)),
            count => bail!("{} {} has {count} variants with side state {side:?}, the study needs exactly one", spec.name, self.pin),
        }
    }
}

// ---------------------------------------------------------------------------
// Stored tables
// ---------------------------------------------------------------------------

// Where the study ran, taken from git when it starts.
#[derive(Clone, Debug, PartialEq)]
pub struct Commit {
    pub hash: String,
    pub clean: bool,
}

impl Commit {
    pub fn of(root: &Path) -> Result<Commit> {
        let git = |arguments: &[&str]| -> Result<String> {
            let output = Command::new("git").args(arguments).current_dir(root).output().context("starting git")?;
            ensure!(output.status.success(), "git {} failed: {}", arguments.join(" "), String::from_utf8_lossy(&output.stderr).trim());
            Ok(String::from_utf8(output.stdout)?.trim().to_string())
        };
        let hash = git(&["rev-parse", "--short", "HEAD"])?;
        ensure!(!hash.is_empty(), "git rev-parse gave no commit");
        let clean = git(&["status", "--porcelain"])?.is_empty();
        Ok(Commit { hash, clean })
    }

    pub fn describe(&self) -> String {
        format!("{}, {}", self.hash, if self.clean { "clean tree" } else { "with uncommitted changes" })
    }

    pub fn note(&self) -> String {
        format!("written by paceline study on commit {}", self.describe())
    }
}

// One dense table of a check, both data edges, times in seconds. The
// values of each edge are by clock slew, then data slew.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StudyTable {
    pub note:        String,
    pub name:        String,
    pub cell:        String,
    pub pin:         String,
    pub related_pin: String,
    pub timing_type: String,
    pub side:        BTreeMap<String, bool>,
    pub corner:      String,
    pub clock_slews: Vec<f64>,
    pub data_slews:  Vec<f64>,
    pub values:      BTreeMap<String, Vec<Vec<f64>>>,
    // the runs of each edge; the test inputs leave them out
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub counts:      Option<BTreeMap<String, Counts>>,
}

impl StudyTable {
    pub fn load(path: &Path) -> Result<StudyTable> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        let table: StudyTable = serde_json::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
        table.check().with_context(|| format!("checking {}", path.display()))?;
        Ok(table)
    }

    pub fn save(&self, path: &Path) -> Result<()> {
        self.check()?;
        if let Some(folder) = path.parent() {
            std::fs::create_dir_all(folder)?;
        }
        std::fs::write(path, serde_json::to_string_pretty(self)? + "\n").with_context(|| format!("writing {}", path.display()))
    }

    pub fn check(&self) -> Result<()> {
        ensure!(self.note.starts_with("written by paceline study"), "{} does not say that paceline study wrote it", self.name);
        let names: Vec<&str> = self.values.keys().map(String::as_str).collect();
        ensure!(names == EDGES, "{} holds tables {names:?}, expected {EDGES:?}", self.name);
        for edge in EDGES {
            let table = self.table(edge)?;
            ensure!(table.index_1[0] > 0.0 && table.index_2[0] > 0.0, "{} {edge} has a slew that is not positive", self.name);
        }
        if let Some(counts) = &self.counts {
            let names: Vec<&str> = counts.keys().map(String::as_str).collect();
            ensure!(names == EDGES, "{} counts runs of {names:?}, expected {EDGES:?}", self.name);
        }
        Ok(())
    }

    pub fn table(&self, edge: &str) -> Result<Table> {
        let values = self.values.get(edge).with_context(|| format!("{} has no {edge}", self.name))?;
        let table = Table { index_1: self.clock_slews.clone(), index_2: self.data_slews.clone(), values: values.clone() };
        table.check().with_context(|| format!("{} {edge}", self.name))?;
        Ok(table)
    }

    // runs of both edges
    pub fn total(&self) -> Result<Counts> {
        let counts = self.counts.as_ref().with_context(|| format!("{} holds no run counts", self.name))?;
        let mut total = Counts::default();
        counts.values().for_each(|edge| total.add(edge));
        Ok(total)
    }

    // the same values without the run counts
    pub fn values_only(&self) -> StudyTable {
        StudyTable { counts: None, ..self.clone() }
    }
}

// Totals of one measuring run.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RunRecord {
    pub note:         String,
    pub library:      String,
    pub corner:       String,
    pub workers:      usize,
    pub wall_seconds: f64,
    pub counts:       Counts,
}

impl RunRecord {
    pub fn load(path: &Path) -> Result<RunRecord> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        let record: RunRecord = serde_json::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
        ensure!(record.wall_seconds.is_finite() && record.counts.cpu_seconds.is_finite(), "{} holds a time that is not finite", path.display());
        Ok(record)
    }
}

pub const RUN_FILE: &str = "run.json";

pub fn table_path(folder: &Path, name: &str) -> PathBuf {
    folder.join(format!("{name}.json"))
}

// Every studied table from a folder, in study order.
pub fn load_folder(folder: &Path) -> Result<Vec<StudyTable>> {
    let mut tables = Vec::new();
    for study in &STUDIES {
        let table = StudyTable::load(&table_path(folder, study.name))?;
        ensure!(table.name == study.name, "{} holds table {}", table_path(folder, study.name).display(), table.name);
        ensure!(table.clock_slews.len() == study.points && table.data_slews.len() == study.points, "{} is not {} by {}", table.name, study.points, study.points);
        tables.push(table);
    }
    Ok(tables)
}

// ---------------------------------------------------------------------------
// Measurement
// ---------------------------------------------------------------------------

// One deck: a row of one table, a clock slew and every data slew, so each
// row starts from a cold bracket.
#[derive(Clone, Copy, Debug)]
struct Row {
    study: usize,
    rising: bool,
    row: usize,
}

fn edge_name(rising: bool) -> &'static str {
    if rising { "rise_constraint" } else { "fall_constraint" }
}

// Measure every studied table on `workers` ngspice workers, under
// build/study. Tables that measured whole are stored even when another
// failed; any failed point fails the run with its message.
pub fn measure(root: &Path, kit: &Kit, workers: usize, commit: &Commit) -> Result<(Vec<StudyTable>, RunRecord)> {
    let sample = &CI_SAMPLE;
    let paths = Paths { build: root.join("build").join("study"), cells: root.join("cells"), reports: root.join("reports") };
    flow::kit_header(&paths, kit, sample.library, sample.corner)?;
    let setup = flow::setup_for(&paths, kit, sample.library, sample.corner)?;

    // cells and variants
    let mut arcs = Vec::new();
    for study in &STUDIES {
        flow::kit_cell(&paths, kit, sample.library, study.cell)?;
        let (spec, deck) = flow::cell_deck(&paths, sample.library, study.cell)?;
        let arc = study.variant(&spec)?;
        let edges = constraint::data_edges(&spec, &arc, study.check)?;
        ensure!(edges.contains(&true) && edges.contains(&false), "{} has tables of one data edge only", study.name);
        let slews = study.slews()?;
        arcs.push((spec, deck, arc, slews));
    }

    // one deck a row
    let mut rows = Vec::new();
    for (index, study) in STUDIES.iter().enumerate() {
        for rising in [false, true] {
            rows.extend((0..study.points).map(|row| Row { study: index, rising, row }));
        }
    }
    let total = rows.len();
    let finished = AtomicUsize::new(0);
    let started = Instant::now();
    let pool = rayon::ThreadPoolBuilder::new().num_threads(workers).build()?;
    let outcomes: Vec<(Row, Result<(Vec<f64>, Counts)>)> = pool.install(|| {
        rows.into_par_iter()
            .with_max_len(1)
            .enumerate()
            .map(|(number, row)| {
                let study = &STUDIES[row.study];
                let (spec, deck, arc, slews) = &arcs[row.study];
                let table = ConstraintTable::new(study.check, row.rising, &slews[row.row..=row.row], slews);
                let outcome = constraint::run(&setup, spec, deck, arc, &[table], &format!("study_{number}")).and_then(|(mut tables, counts)| {
                    let table = tables.remove(0)?;
                    Ok((table.values[0].clone(), counts))
                });
                let count = finished.fetch_add(1, Ordering::Relaxed) + 1;
                let verdict = match &outcome {
                    Ok((_, counts)) => format!("{} transients, {:.0} CPU s", counts.transients, counts.cpu_seconds),
                    Err(_) => "FAILED".to_string(),
                };
                eprintln!("study: deck {count} of {total} at {:.0} s: {} {} row {}, {verdict}", started.elapsed().as_secs_f64(), study.name, edge_name(row.rising), row.row);
                (row, outcome)
            })
            .collect()
    });
    let wall_seconds = started.elapsed().as_secs_f64();

    // tables from rows
    let mut values: Vec<BTreeMap<&str, Vec<Option<Vec<f64>>>>> =
        STUDIES.iter().map(|study| EDGES.iter().map(|edge| (*edge, vec![None; study.points])).collect()).collect();
    let mut counts: Vec<BTreeMap<String, Counts>> = STUDIES.iter().map(|_| EDGES.iter().map(|edge| (edge.to_string(), Counts::default())).collect()).collect();
    let mut all = Counts::default();
    let mut failures = Vec::new();
    for (row, outcome) in outcomes {
        let study = &STUDIES[row.study];
        let edge = edge_name(row.rising);
        match outcome {
            Ok((line, run)) => {
                all.add(&run);
                counts[row.study].get_mut(edge).unwrap().add(&run);
                values[row.study].get_mut(edge).unwrap()[row.row] = Some(line);
            }
            Err(error) => {
                let clock = arcs[row.study].3[row.row];
                failures.push(format!("{} {edge} row {} (clock slew {:.4} ns): {error:#}", study.name, row.row, clock * 1e9));
            }
        }
    }

    let folder = paths.build.clone();
    let mut tables = Vec::new();
    for (index, study) in STUDIES.iter().enumerate() {
        let mut edges = BTreeMap::new();
        for (edge, lines) in &values[index] {
            if let Some(lines) = lines.iter().cloned().collect::<Option<Vec<Vec<f64>>>>() {
                edges.insert(edge.to_string(), lines);
            }
        }
        if edges.len() != EDGES.len() {
            continue;
        }
        let (spec, _, arc, slews) = &arcs[index];
        let table = StudyTable {
            note: commit.note(),
            name: study.name.to_string(),
            cell: spec.name.clone(),
            pin: arc.pin.clone(),
            related_pin: arc.related_pin.clone(),
            timing_type: study.check.timing_type().to_string(),
            side: arc.side.clone(),
            corner: sample.corner.to_string(),
            clock_slews: slews.clone(),
            data_slews: slews.clone(),
            values: edges,
            counts: Some(counts[index].clone()),
        };
        table.save(&table_path(&folder, study.name))?;
        tables.push(table);
    }
    let record = RunRecord {
        note: commit.note(),
        library: sample.library.to_string(),
        corner: sample.corner.to_string(),
        workers,
        wall_seconds,
        counts: all,
    };
    std::fs::write(folder.join(RUN_FILE), serde_json::to_string_pretty(&record)? + "\n")?;
    if !failures.is_empty() {
        bail!("study: {} decks failed:\n{}", failures.len(), failures.join("\n"));
    }

    // test inputs
    let cases = root.join(CASES);
    for table in &tables {
        table.values_only().save(&table_path(&cases, &table.name))?;
    }
    Ok((tables, record))
}

// the stored tables that the tests evaluate again
pub const CASES: &str = "tests/cases/surfaces";
