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
use crate::measure::constraint::{self, ConstraintTable};
use crate::measure::criterion::Check;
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

// report order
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

// ---------------------------------------------------------------------------
// Fitted subsets
// ---------------------------------------------------------------------------

// Indices of `wanted` on a dense axis, each matched within 1 %.
pub fn pick(axis: &[f64], wanted: &[f64]) -> Result<Vec<usize>> {
    wanted
        .iter()
        .map(|value| {
            let found: Vec<usize> = (0..axis.len()).filter(|index| (axis[*index] - value).abs() <= 0.01 * value.abs()).collect();
            match found.as_slice() {
                [index] => Ok(*index),
                [] => bail!("{:.4} ns is not on the dense axis within 1 %", value * 1e9),
                _ => bail!("{:.4} ns matches {} indices of the dense axis", value * 1e9, found.len()),
            }
        })
        .collect()
}

// Every `step`-th index of an axis of `count`, both ends included.
pub fn every(count: usize, step: usize) -> Result<Vec<usize>> {
    ensure!(step > 0 && count > 1 && (count - 1) % step == 0, "{count} indices do not split into steps of {step}");
    Ok((0..count).step_by(step).collect())
}

// A measured subset of a dense table.
#[derive(Clone, Debug, PartialEq)]
pub struct Grid {
    pub name: String,
    pub clocks: Vec<usize>,
    pub data: Vec<usize>,
}

impl Grid {
    pub fn table(&self, dense: &Table) -> Table {
        Table {
            index_1: self.clocks.iter().map(|i| dense.index_1[*i]).collect(),
            index_2: self.data.iter().map(|j| dense.index_2[*j]).collect(),
            values: self.clocks.iter().map(|i| self.data.iter().map(|j| dense.values[*i][*j]).collect()).collect(),
        }
    }

    // Dense points that the fit did not use: off a measured clock slew or
    // off a measured data slew.
    pub fn unused(&self, clocks: usize, data: usize) -> Vec<(usize, usize)> {
        let mut out = Vec::new();
        for i in 0..clocks {
            for j in 0..data {
                if !(self.clocks.contains(&i) && self.data.contains(&j)) {
                    out.push((i, j));
                }
            }
        }
        out
    }
}

// Grids fitted on a square dense axis: 5 by 5 geometric, the plan's 6 by
// 5, and 9 by 9 geometric where the axis holds it with points to spare.
pub fn grids(axis: &[f64]) -> Result<Vec<Grid>> {
    let count = axis.len();
    let quarter = every(count, (count - 1) / 4)?;
    let mut out = vec![
        Grid { name: "5 by 5 geometric".to_string(), clocks: quarter.clone(), data: quarter },
        Grid {
            name: "6 by 5".to_string(),
            clocks: pick(axis, &crate::measure::surface::MEASURED_CLOCKS)?,
            data: pick(axis, &crate::measure::surface::MEASURED_DATA)?,
        },
    ];
    if count > 9 && (count - 1) % 8 == 0 {
        let eighth = every(count, (count - 1) / 8)?;
        out.push(Grid { name: "9 by 9 geometric".to_string(), clocks: eighth.clone(), data: eighth });
    }
    Ok(out)
}

// ---------------------------------------------------------------------------
// Shape-preserving Hermite cubic
// ---------------------------------------------------------------------------

// Fritsch-Carlson monotone piecewise cubic through (t, y), t strictly
// increasing. Between two knots it stays within their values whenever the
// data is monotone there.
#[derive(Clone, Debug)]
pub struct Monotone {
    knots: Vec<f64>,
    values: Vec<f64>,
    slopes: Vec<f64>,
}

impl Monotone {
    pub fn new(knots: &[f64], values: &[f64]) -> Result<Monotone> {
        let n = knots.len();
        ensure!(n == values.len(), "{n} knots for {} values", values.len());
        ensure!(n >= 2, "a Hermite cubic needs two knots, got {n}");
        ensure!(knots.iter().chain(values).all(|v| v.is_finite()), "a knot or value is not finite");
        ensure!(knots.windows(2).all(|pair| pair[1] > pair[0]), "knots {knots:?} are not strictly increasing");

        // secants, then their mean at interior knots, zero at a turn
        let secant: Vec<f64> = (0..n - 1).map(|k| (values[k + 1] - values[k]) / (knots[k + 1] - knots[k])).collect();
        let mut slopes = vec![0.0; n];
        slopes[0] = secant[0];
        slopes[n - 1] = secant[n - 2];
        for k in 1..n - 1 {
            slopes[k] = if secant[k - 1] * secant[k] > 0.0 { 0.5 * (secant[k - 1] + secant[k]) } else { 0.0 };
        }

        // limit each interval's end slopes to the circle of radius 3
        for k in 0..n - 1 {
            if secant[k] == 0.0 {
                slopes[k] = 0.0;
                slopes[k + 1] = 0.0;
                continue;
            }
            let (alpha, beta) = (slopes[k] / secant[k], slopes[k + 1] / secant[k]);
            let radius = alpha.hypot(beta);
            if radius > 3.0 {
                let tau = 3.0 / radius;
                slopes[k] = tau * alpha * secant[k];
                slopes[k + 1] = tau * beta * secant[k];
            }
        }
        Ok(Monotone { knots: knots.to_vec(), values: values.to_vec(), slopes })
    }

    pub fn value(&self, t: f64) -> Result<f64> {
        let (k, t) = match crate::measure::surface::locate(&self.knots, &self.values, t)? {
            crate::measure::surface::Located::Knot(value) => return Ok(value),
            crate::measure::surface::Located::Interval(k, t) => (k, t),
        };
        let h = self.knots[k + 1] - self.knots[k];
        let s = (t - self.knots[k]) / h;
        let (s2, s3) = (s * s, s * s * s);
        Ok((2.0 * s3 - 3.0 * s2 + 1.0) * self.values[k]
            + (s3 - 2.0 * s2 + s) * h * self.slopes[k]
            + (-2.0 * s3 + 3.0 * s2) * self.values[k + 1]
            + (s3 - s2) * h * self.slopes[k + 1])
    }
}

// Tensor product of monotone cubics in the logarithm of both slews, along
// the data slew and then along the clock slew.
#[derive(Clone, Debug)]
pub struct MonotoneSurface {
    log_clocks: Vec<f64>,
    rows: Vec<Monotone>,
}

impl MonotoneSurface {
    pub fn fit(table: &Table) -> Result<MonotoneSurface> {
        table.check()?;
        ensure!(table.index_1[0] > 0.0 && table.index_2[0] > 0.0, "a slew axis does not start above zero");
        let log_data: Vec<f64> = table.index_2.iter().map(|v| v.ln()).collect();
        let rows = table.values.iter().map(|row| Monotone::new(&log_data, row)).collect::<Result<Vec<_>>>()?;
        Ok(MonotoneSurface { log_clocks: table.index_1.iter().map(|v| v.ln()).collect(), rows })
    }

    pub fn value(&self, clock: f64, data: f64) -> Result<f64> {
        if !(clock > 0.0 && data > 0.0) {
            bail!("slews ({clock:e}, {data:e}) are not positive");
        }
        let column = self.rows.iter().map(|row| row.value(data.ln())).collect::<Result<Vec<f64>>>()?;
        let value = Monotone::new(&self.log_clocks, &column)?.value(clock.ln())?;
        ensure!(value.is_finite(), "fitted value at ({clock:e}, {data:e}) is not finite");
        Ok(value)
    }
}

// ---------------------------------------------------------------------------
// Methods
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Method {
    Bilinear,
    Spline,
    Hermite,
}

pub const METHODS: [Method; 3] = [Method::Bilinear, Method::Spline, Method::Hermite];

impl Method {
    pub fn title(self) -> &'static str {
        match self {
            Method::Bilinear => "Bilinear in the slews",
            Method::Spline => "Not-a-knot spline in the logarithm",
            Method::Hermite => "Shape-preserving Hermite cubic in the logarithm",
        }
    }

    pub fn short(self) -> &'static str {
        match self {
            Method::Bilinear => "bilinear",
            Method::Spline => "spline",
            Method::Hermite => "Hermite",
        }
    }

    pub fn fit(self, table: &Table) -> Result<Fit> {
        Ok(match self {
            Method::Bilinear => {
                table.check()?;
                Fit::Bilinear(table.clone())
            }
            Method::Spline => Fit::Spline(crate::measure::surface::Surface::fit(table)?),
            Method::Hermite => Fit::Hermite(MonotoneSurface::fit(table)?),
        })
    }
}

pub enum Fit {
    // looked up as OpenSTA does, linear in the slews themselves
    Bilinear(Table),
    Spline(crate::measure::surface::Surface),
    Hermite(MonotoneSurface),
}

impl Fit {
    pub fn value(&self, clock: f64, data: f64) -> Result<f64> {
        match self {
            Fit::Bilinear(table) => crate::interp::bilinear(table, clock, data),
            Fit::Spline(surface) => surface.value(clock, data),
            Fit::Hermite(surface) => surface.value(clock, data),
        }
    }
}

// ---------------------------------------------------------------------------
// Errors
// ---------------------------------------------------------------------------

// One dense point's error, as a share of 5 % or 2 ps of its measured value.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PointError {
    pub clock: f64,
    pub data: f64,
    pub measured: f64,
    pub fitted: f64,
    pub ratio: f64,
}

impl PointError {
    pub fn new(clock: f64, data: f64, measured: f64, fitted: f64) -> Result<PointError> {
        ensure!(measured.is_finite() && fitted.is_finite(), "value at ({clock:e}, {data:e}) is not finite: measured {measured:e}, fitted {fitted:e}");
        let ratio = (fitted - measured).abs() / grid::ARC_BOUND.allows(measured);
        Ok(PointError { clock, data, measured, fitted, ratio })
    }
}

// The largest ratio; ties keep the first.
pub fn worst(errors: &[PointError]) -> Option<PointError> {
    errors.iter().copied().fold(None, |best, next| match best {
        Some(current) if current.ratio >= next.ratio => Some(current),
        _ => Some(next),
    })
}

// Errors of one method fitted on one grid, at every dense point the fit
// did not use.
pub fn errors(dense: &Table, grid: &Grid, method: Method) -> Result<Vec<PointError>> {
    dense.check()?;
    let fit = method.fit(&grid.table(dense))?;
    grid.unused(dense.index_1.len(), dense.index_2.len())
        .into_iter()
        .map(|(i, j)| {
            let (clock, data) = (dense.index_1[i], dense.index_2[j]);
            let fitted = fit.value(clock, data).with_context(|| format!("{} on {} at ({i}, {j})", method.short(), grid.name))?;
            PointError::new(clock, data, dense.values[i][j], fitted)
        })
        .collect()
}

// The worst point of one table, edge, grid and method.
#[derive(Clone, Debug, PartialEq)]
pub struct Finding {
    pub table: String,
    pub edge: String,
    pub grid: String,
    pub method: Method,
    pub points: usize,
    pub worst: PointError,
}

pub fn evaluate(table: &StudyTable) -> Result<Vec<Finding>> {
    table.check()?;
    ensure!(table.clock_slews == table.data_slews, "{} has different clock and data slews", table.name);
    let mut out = Vec::new();
    for grid in grids(&table.clock_slews)? {
        for method in METHODS {
            for edge in EDGES {
                let errors = errors(&table.table(edge)?, &grid, method)?;
                let worst = worst(&errors).with_context(|| format!("{} {edge} on {} leaves no point unused", table.name, grid.name))?;
                out.push(Finding { table: table.name.clone(), edge: edge.to_string(), grid: grid.name.clone(), method, points: errors.len(), worst });
            }
        }
    }
    Ok(out)
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

pub const REPORT: &str = "reports/constraint-surfaces.md";

// The plan's figures for the spline on the sdfxtp_1 D setup and hold
// tables, from the same study on an earlier commit.
pub const PLAN_SPLINE_PLAN_GRID: f64 = 0.65;
pub const PLAN_SPLINE_QUARTER: (f64, f64) = (1.19, 1.90);
const PLAN_TABLES: [&str; 2] = ["sdfxtp_1_D_setup_rising", "sdfxtp_1_D_hold_rising"];

fn short_cell(table: &StudyTable) -> &str {
    table.cell.split("__").nth(1).unwrap_or(&table.cell)
}

pub fn label(table: &StudyTable) -> String {
    format!("{} {} {}", short_cell(table), table.pin, table.timing_type)
}

fn side_text(side: &BTreeMap<String, bool>) -> String {
    if side.is_empty() {
        return "none".to_string();
    }
    side.iter().map(|(pin, high)| format!("{pin}={}", u8::from(*high))).collect::<Vec<_>>().join(", ")
}

fn edge_word(edge: &str) -> &str {
    edge.split('_').next().unwrap_or(edge)
}

fn find<'a>(findings: &'a [Finding], table: &str, grid: &str, method: Method, edge: &str) -> Result<&'a Finding> {
    findings
        .iter()
        .find(|finding| finding.table == table && finding.grid == grid && finding.method == method && finding.edge == edge)
        .with_context(|| format!("no finding for {table} {edge} on {grid} by {}", method.short()))
}

// Grid names in the order they were evaluated, without repeats.
fn grid_names(findings: &[Finding], table: &str) -> Vec<String> {
    let mut names: Vec<String> = Vec::new();
    for finding in findings.iter().filter(|finding| finding.table == table) {
        if !names.contains(&finding.grid) {
            names.push(finding.grid.clone());
        }
    }
    names
}

// Rows of the share-of-bound table of one studied table: one a grid, each
// method as "fall, rise".
pub fn ratio_rows(table: &StudyTable, findings: &[Finding]) -> Result<Vec<String>> {
    let mut rows = Vec::new();
    for grid in grid_names(findings, &table.name) {
        let mut cells = vec![label(table), grid.clone()];
        for method in METHODS {
            let pair: Vec<String> = EDGES
                .iter()
                .map(|edge| find(findings, &table.name, &grid, method, edge).map(|finding| format!("{:.2}", finding.worst.ratio)))
                .collect::<Result<_>>()?;
            cells.push(pair.join(", "));
        }
        rows.push(format!("| {} |", cells.join(" | ")));
    }
    Ok(rows)
}

// Rows of the worst-point table of one studied table.
pub fn worst_rows(table: &StudyTable, findings: &[Finding]) -> Result<Vec<String>> {
    let mut rows = Vec::new();
    for edge in EDGES {
        for grid in grid_names(findings, &table.name) {
            for method in METHODS {
                let finding = find(findings, &table.name, &grid, method, edge)?;
                let worst = &finding.worst;
                rows.push(format!(
                    "| {} | {} | {grid} | {} | {} | {:.4} | {:.4} | {:.2} | {:.2} | {:.2} |",
                    label(table),
                    edge_word(edge),
                    method.short(),
                    finding.points,
                    worst.clock * 1e9,
                    worst.data * 1e9,
                    worst.measured * 1e12,
                    worst.fitted * 1e12,
                    worst.ratio
                ));
            }
        }
    }
    Ok(rows)
}

// Largest and smallest worst share of one method and grid over the plan's
// tables and both edges.
fn span(findings: &[Finding], grid: &str, method: Method) -> Result<(f64, f64)> {
    let ratios: Vec<f64> = findings
        .iter()
        .filter(|finding| PLAN_TABLES.contains(&finding.table.as_str()) && finding.grid == grid && finding.method == method)
        .map(|finding| finding.worst.ratio)
        .collect();
    ensure!(ratios.len() == 2 * PLAN_TABLES.len(), "{} findings of the plan's tables on {grid}", ratios.len());
    Ok((ratios.iter().copied().fold(f64::INFINITY, f64::min), ratios.iter().copied().fold(f64::NEG_INFINITY, f64::max)))
}

// The whole report, from new runs or with `from` from stored tables.
pub fn report(tables: &[StudyTable], record: &RunRecord, commit: &Commit, from: Option<&Path>) -> Result<String> {
    let generator = match from {
        Some(folder) => format!("paceline study --from {}", folder.display()),
        None => "paceline study".to_string(),
    };
    let mut findings = Vec::new();
    for table in tables {
        findings.extend(evaluate(table)?);
    }
    let mut out = String::new();
    let mut line = |text: &str| {
        out.push_str(text);
        out.push('\n');
    };

    line("# Constraint surfaces, dense study");
    line("");
    line(&format!("This report was generated by `{generator}` on commit {}. Every run of the generator rewrites it, so it is not edited by hand.", commit.describe()));
    let measured = record.note.trim_start_matches("written by paceline study ");
    match from {
        Some(_) => line(&format!("It was written from stored tables with no new runs, and the tables were measured by `paceline study` {measured}.")),
        None => line(&format!("Its tables were measured by the same run, {measured}.")),
    }
    line("");

    line("## 1. Design");
    line("");
    line(&format!(
        "Five constraint tables were measured on dense grids with paceline's own ngspice runs, in {} at {}, on geometric clock and data slews from 0.01 to 1.5 ns. \
         Every point is the offset bisection of the paceline architecture, section 4.4, stopped at a 0.5 ps bracket. \
         Each row of a table (one clock slew, every data slew) is one ngspice deck, so every row starts cold. Its first point starts from a 2 ns bracket, and each later point from the prediction of the points before it in the row. \
         Each table and data edge was then fitted on subsets of its dense grid, and the fit was compared with every dense point that it did not use. \
         The error at a point is the difference between the fitted and the measured value, taken as a share of the larger of 5 % of the measured value and 2 ps, so a share above 1 misses the arc bound.",
        record.library, record.corner
    ));
    line("");
    line("The studied tables are listed below, each under one side state.");
    line("");
    line("| Table | Related pin | Side state | Dense grid |");
    line("|---|---|---|---|");
    for table in tables {
        line(&format!("| {} | {} | {} | {} by {} |", label(table), table.related_pin, side_text(&table.side), table.clock_slews.len(), table.data_slews.len()));
    }
    line("");
    line("The fitted grids are given below.");
    line("");
    line("| Fitted grid | Clock slews | Data slews |");
    line("|---|---|---|");
    line("| 5 by 5 geometric | every fourth index of 17, every second of 9 | as the clock slews |");
    line("| 6 by 5 | 0.01, 0.035, 0.122, 0.429, 0.802 and 1.5 ns | 0.01, 0.035, 0.122, 0.429 and 1.5 ns |");
    line("| 9 by 9 geometric (17 by 17 tables only) | every second index of 17 | as the clock slews |");
    line("");
    line("The methods are given below.");
    line("");
    line("| Method | Form |");
    line("|---|---|");
    line("| bilinear | linear in both slews between the fitted points, as OpenSTA looks a table up |");
    line("| spline | not-a-knot cubic spline in the logarithm of each slew, along the data slew and then the clock slew |");
    line("| Hermite | Fritsch-Carlson monotone piecewise cubic in the logarithm of each slew, in the same order |");
    line("");

    line("## 2. Errors");
    line("");
    line("The worst error of each table, fitted grid and method is given below as a share of the bound, fall constraint first (fall, rise).");
    line("");
    line(&format!("| Table | Fitted grid | {} |", METHODS.map(Method::title).join(" | ")));
    line("|---|---|---|---|---|");
    for table in tables {
        for row in ratio_rows(table, &findings)? {
            line(&row);
        }
    }
    line("");

    line("## 3. Worst points");
    line("");
    line("The point where each worst error lies is given below. Points counts the dense points that the fit did not use, slews are in ns and values in ps.");
    line("");
    line("| Table | Edge | Fitted grid | Method | Points | Clock slew | Data slew | Measured | Fitted | Share of bound |");
    line("|---|---|---|---|---|---|---|---|---|---|");
    for table in tables {
        for row in worst_rows(table, &findings)? {
            line(&row);
        }
    }
    line("");

    line("## 4. Runs");
    line("");
    line(&format!(
        "The runs of each dense table, both data edges together, are given below. CPU time is ngspice's own, model loads included. The whole run took {:.1} wall minutes on {} workers.",
        record.wall_seconds / 60.0,
        record.workers
    ));
    line("");
    line("| Table | Decks | Points | Transients | Transients a point | CPU s | CPU s a point |");
    line("|---|---|---|---|---|---|---|");
    let mut sum = Counts::default();
    let mut all_points = 0;
    for table in tables {
        let counts = table.total()?;
        let points = EDGES.len() * table.clock_slews.len() * table.data_slews.len();
        line(&format!(
            "| {} | {} | {points} | {} | {:.1} | {:.0} | {:.2} |",
            label(table),
            counts.decks,
            counts.transients,
            counts.transients as f64 / points as f64,
            counts.cpu_seconds,
            counts.cpu_seconds / points as f64
        ));
        sum.add(&counts);
        all_points += points;
    }
    ensure!(
        sum.decks == record.counts.decks && sum.transients == record.counts.transients,
        "the tables count {} decks and {} transients, the run {} and {}",
        sum.decks,
        sum.transients,
        record.counts.decks,
        record.counts.transients
    );
    line(&format!(
        "| all | {} | {all_points} | {} | {:.1} | {:.0} | {:.2} |",
        sum.decks,
        sum.transients,
        sum.transients as f64 / all_points as f64,
        sum.cpu_seconds,
        sum.cpu_seconds / all_points as f64
    ));
    line("");

    line("## 5. Comparison with the plan");
    line("");
    let (_, plan_grid) = span(&findings, "6 by 5", Method::Spline)?;
    let (low, high) = span(&findings, "5 by 5 geometric", Method::Spline)?;
    line(&format!(
        "For the plan's review the same study of the sdfxtp_1 D setup and hold tables on an earlier commit gave the spline at most {PLAN_SPLINE_PLAN_GRID:.2} of the bound on 6 by 5 and {:.2} to {:.2} times it on 5 by 5 (paceline architecture, section 4.5), and this run gives at most {plan_grid:.2} on 6 by 5 and {low:.2} to {high:.2} on 5 by 5.",
        PLAN_SPLINE_QUARTER.0, PLAN_SPLINE_QUARTER.1
    ));
    line("");
    line("The Hermite column uses the Fritsch-Carlson slopes (the mean of the two neighbouring secants, zero at a turn, limited to a circle of radius 3) and does not reproduce the Hermite column of the plan, whose slope rule the plan does not name.");
    line("");

    line("## 6. Not run");
    line("");
    line(&format!(
        "Only the hd library at {} was run, with no hdll twin and no other corner. \
         Each table was measured under the one side state listed in section 1, so the other side states of the D and SCD arcs and the larger of the side states, which the written table takes, were not studied. \
         No setup table of SCD, dlxtp_1 or sdlclkp_4 was measured, nor any SCE table or any table of sdfrtp_2. \
         The written grid, the centre verification and the refinement of the plan were not run, and no fit was compared with OpenSTA's own lookup. \
         Every measured value carries the 0.5 ps resolution of its bisection.",
        record.corner
    ));
    Ok(out)
}

// Evaluate the tables and write the report under `root`.
pub fn write_report(root: &Path, tables: &[StudyTable], record: &RunRecord, commit: &Commit, from: Option<&Path>) -> Result<PathBuf> {
    let text = report(tables, record, commit, from)?;
    let path = root.join(REPORT);
    std::fs::write(&path, text).with_context(|| format!("writing {}", path.display()))?;
    Ok(path)
}
