// ---------------------------------------------------------------------------
// unseen.rs  OpenSTA lookups against direct runs off the grid
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;
use std::sync::Mutex;

use anyhow::{Context, Result, bail, ensure};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};

use crate::cells::CellKind;
use crate::flow::{self, Paths, Sample};
use crate::kit::Kit;
use crate::measure::constraint::{self, ConstraintTable};
use crate::measure::criterion::Check;
use crate::measure::delay::{self, DelayPoint};
use crate::measure::grid::ARC_BOUND;
use crate::measure::surface::{MEASURED_CLOCKS, MEASURED_DATA};
use crate::progress::{self, Progress};
use crate::results::{ArcKey, ArcResult, CellResult, Counts, SurfaceSummary, Table};
use crate::sta;

// ---------------------------------------------------------------------------
// Point list
// ---------------------------------------------------------------------------

// One point of the fixed list, in the Liberty's units (ns and pF).
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Point {
    pub cell: String,
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    #[serde(default)]
    pub when: Option<String>,
    pub clock_slew: f64,
    // constrained pin's slew of a check
    #[serde(default)]
    pub input_slew: Option<f64>,
    // output load of a clock-to-output arc
    #[serde(default)]
    pub load: Option<f64>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct PointList {
    point: Vec<Point>,
}

pub const NANOSECOND: f64 = 1e-9;
pub const PICOFARAD: f64 = 1e-12;

impl Point {
    pub fn key(&self) -> ArcKey {
        ArcKey {
            cell: self.cell.clone(),
            pin: self.pin.clone(),
            related_pin: self.related_pin.clone(),
            timing_type: self.timing_type.clone(),
            when: self.when.clone(),
        }
    }

    pub fn is_check(&self) -> bool {
        Check::parse(&self.timing_type).is_ok()
    }

    // the second table axis: data slew of a check, load of a delay, in SI units
    pub fn second(&self) -> Result<f64> {
        match (self.is_check(), self.input_slew, self.load) {
            (true, Some(slew), None) => Ok(slew * NANOSECOND),
            (false, None, Some(load)) => Ok(load * PICOFARAD),
            _ => bail!("{} needs input_slew for a check or load for a delay, and not both", self.key()),
        }
    }

    pub fn first(&self) -> f64 {
        self.clock_slew * NANOSECOND
    }

    fn check(&self) -> Result<()> {
        if !self.is_check() && !["rising_edge", "combinational"].contains(&self.timing_type.as_str()) {
            bail!("{}: the gate covers clock-to-output, through and constraint arcs, not {}", self.key(), self.timing_type);
        }
        let second = self.second()?;
        for value in [self.first(), second] {
            ensure!(value.is_finite() && value > 0.0, "{}: index value {value:e} is not positive", self.key());
        }
        Ok(())
    }
}

pub fn load_points(path: &Path) -> Result<Vec<Point>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let list: PointList = toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
    ensure!(!list.point.is_empty(), "{} lists no point", path.display());
    for point in &list.point {
        point.check().with_context(|| format!("in {}", path.display()))?;
    }
    Ok(list.point)
}

// ---------------------------------------------------------------------------
// Placement
// ---------------------------------------------------------------------------

// A point must lie at least this share of its interval away from the
// interval's ends and from its midpoint, where refinement measures.
pub const APART: f64 = 0.1;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Place {
    // off the grid and outside the last interval in both axes
    Interior,
    // in the last interval of both axes
    Last,
    // in the last interval of one axis only
    Edge,
}

// Interval of an axis that holds `value`, and whether it is the last.
pub fn interval(axis: &[f64], value: f64) -> Result<(usize, bool)> {
    ensure!(axis.len() >= 2, "an axis of {} indices has no interval", axis.len());
    ensure!(value.is_finite(), "value {value} is not finite");
    let last = axis.len() - 2;
    let Some(index) = axis.windows(2).position(|pair| value > pair[0] && value < pair[1]) else {
        bail!("{value:e} is not strictly inside an interval of {:e} to {:e}", axis[0], axis[axis.len() - 1]);
    };
    let (low, high) = (axis[index], axis[index + 1]);
    let share = (value - low) / (high - low);
    if share < APART || share > 1.0 - APART || (share - 0.5).abs() < APART {
        bail!("{value:e} lies at {share:.3} of the interval {low:e} to {high:e}, too near an index or the midpoint");
    }
    Ok((index, index == last))
}

// Interval of a measured axis that holds `value`, and whether it is the
// last. Its share of the interval is taken in the logarithm, where the
// centres and every refinement lie, and must keep APART from both ends and
// from the centre.
pub fn log_interval(axis: &[f64], value: f64) -> Result<(usize, bool)> {
    ensure!(axis.len() >= 2, "an axis of {} indices has no interval", axis.len());
    ensure!(value.is_finite() && value > 0.0, "value {value} is not finite and positive");
    let last = axis.len() - 2;
    let Some(index) = axis.windows(2).position(|pair| value > pair[0] && value < pair[1]) else {
        bail!("{value:e} is not strictly inside an interval of {:e} to {:e}", axis[0], axis[axis.len() - 1]);
    };
    let (low, high) = (axis[index], axis[index + 1]);
    let share = (value / low).ln() / (high / low).ln();
    if share < APART || share > 1.0 - APART || (share - 0.5).abs() < APART {
        bail!("{value:e} lies at {share:.3} of the measured interval {low:e} to {high:e} in the logarithm, too near an index or the centre");
    }
    Ok((index, index == last))
}

// A point of a constraint table: apart from every side state's measured
// indices and centres, on no written index, and placed by the measured
// grid that every side state starts from.
pub fn surface_placement(table: &Table, surface: &SurfaceSummary, first: f64, second: f64) -> Result<Place> {
    ensure!(surface.clock_slews.len() == surface.data_slews.len() && !surface.clock_slews.is_empty(), "the surface record holds no measured grid");
    for (clocks, data) in surface.clock_slews.iter().zip(&surface.data_slews) {
        log_interval(clocks, first).context("measured clock slews")?;
        log_interval(data, second).context("measured data slews")?;
    }
    for (axis, value, name) in [(&table.index_1, first, "clock"), (&table.index_2, second, "data")] {
        if let Some(index) = axis.iter().find(|index| (*index - value).abs() <= 1e-6 * value.abs()) {
            bail!("{value:e} lies on the written {name} slew index {index:e}");
        }
    }
    let (_, first_last) = log_interval(&MEASURED_CLOCKS, first).context("first measured clock slews")?;
    let (_, second_last) = log_interval(&MEASURED_DATA, second).context("first measured data slews")?;
    Ok(match (first_last, second_last) {
        (false, false) => Place::Interior,
        (true, true) => Place::Last,
        _ => Place::Edge,
    })
}

pub fn placement(table: &Table, first: f64, second: f64) -> Result<Place> {
    let (_, first_last) = interval(&table.index_1, first).context("first axis")?;
    let (_, second_last) = interval(&table.index_2, second).context("second axis")?;
    Ok(match (first_last, second_last) {
        (false, false) => Place::Interior,
        (true, true) => Place::Last,
        _ => Place::Edge,
    })
}

// Tables of the gate's arcs: clock-to-output and constraints.
// Clock-to-output and constraint arcs of every cell, and the arcs through a
// latch (D to Q while transparent) or a clock gate (CLK to GCLK), which the
// pipelines time as they do a clock-to-output arc.
pub fn gated(arc: &ArcResult, kind: CellKind) -> bool {
    arc.timing_type == "rising_edge"
        || Check::parse(&arc.timing_type).is_ok()
        || (arc.timing_type == "combinational" && matches!(kind, CellKind::Latch | CellKind::ClockGate))
}

// Whether the sample measures the point's cell and pin.
pub fn sampled(sample: &Sample, point: &Point) -> bool {
    sample.cells.iter().any(|short| {
        point.cell == format!("{}__{short}", sample.library) && !sample.later.contains(&(*short, point.pin.as_str()))
    })
}

// Points on arcs that were measured and left out, which the gate skips.
pub fn skipped(points: &[Point], results: &[CellResult]) -> Vec<usize> {
    points
        .iter()
        .enumerate()
        .filter(|(_, point)| results.iter().any(|result| result.left_out.iter().any(|left| left.arc == point.key())))
        .map(|(index, _)| index)
        .collect()
}

// Every table of every arc given, which the caller has narrowed to the
// gated ones, needs an interior point and a point in the last interval, and
// every point must name an arc that was measured and written.
pub fn coverage(points: &[Point], results: &[CellResult]) -> Result<()> {
    let mut arcs: BTreeMap<ArcKey, &ArcResult> = BTreeMap::new();
    for result in results {
        for arc in &result.arcs {
            ensure!(arcs.insert(ArcKey::of(&result.cell, arc), arc).is_none(), "{} is measured twice", ArcKey::of(&result.cell, arc));
        }
    }
    let mut surfaces: BTreeMap<(ArcKey, String), &SurfaceSummary> = BTreeMap::new();
    for result in results {
        for surface in &result.surfaces {
            surfaces.insert((surface.arc.clone(), surface.table.clone()), surface);
        }
    }
    let mut places: BTreeMap<(ArcKey, String), Vec<Place>> = BTreeMap::new();
    for (number, point) in points.iter().enumerate() {
        let key = point.key();
        let arc = arcs.get(&key).with_context(|| format!("point {} names {key}, which has no measured arc", number + 1))?;
        for (name, table) in &arc.tables {
            let place = if name.ends_with("_constraint") {
                let surface = surfaces.get(&(key.clone(), name.clone())).with_context(|| format!("point {} on {key} {name}: the table has no surface record", number + 1))?;
                surface_placement(table, surface, point.first(), point.second()?)
            } else {
                placement(table, point.first(), point.second()?)
            }
            .with_context(|| format!("point {} on {key} {name}", number + 1))?;
            places.entry((key.clone(), name.clone())).or_default().push(place);
        }
    }
    for (key, arc) in &arcs {
        for name in arc.tables.keys() {
            let found = places.get(&(key.clone(), name.clone())).cloned().unwrap_or_default();
            for needed in [Place::Interior, Place::Last] {
                ensure!(found.contains(&needed), "{key} {name} has no {needed:?} point in the list");
            }
        }
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Comparison
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Comparison {
    // position in the lists of the run read in order (the CI list, then
    // the release list), from 1
    pub point: usize,
    pub arc: ArcKey,
    pub table: String,
    pub class: String,
    pub clock_slew: f64,
    pub second: f64,
    pub lookup: f64,
    pub direct: f64,
    pub error: f64,
    // error over the arc bound at the direct value; above 1 is a miss
    pub ratio: f64,
}

// Class of a table, over which the worst error is taken.
pub fn class(timing_type: &str, table: &str) -> Result<&'static str> {
    Ok(match (timing_type, table) {
        ("rising_edge", "cell_rise" | "cell_fall") => "clock-to-output delay",
        ("rising_edge", "rise_transition" | "fall_transition") => "clock-to-output slew",
        ("combinational", "cell_rise" | "cell_fall") => "through delay",
        ("combinational", "rise_transition" | "fall_transition") => "through slew",
        (kind, "rise_constraint" | "fall_constraint") if kind.starts_with("setup") => "setup",
        (kind, "rise_constraint" | "fall_constraint") if kind.starts_with("hold") => "hold",
        (kind, "rise_constraint" | "fall_constraint") if kind.starts_with("recovery") => "recovery",
        (kind, "rise_constraint" | "fall_constraint") if kind.starts_with("removal") => "removal",
        _ => bail!("no class for {timing_type} {table}"),
    })
}

pub fn compare(point: usize, source: &Point, table: &str, lookup: f64, direct: f64) -> Result<Comparison> {
    ensure!(lookup.is_finite() && direct.is_finite(), "point {point} {table}: lookup {lookup:e} or direct {direct:e} is not finite");
    let error = (lookup - direct).abs();
    Ok(Comparison {
        point,
        arc: source.key(),
        table: table.to_string(),
        class: class(&source.timing_type, table)?.to_string(),
        clock_slew: source.first(),
        second: source.second()?,
        lookup,
        direct,
        error,
        ratio: error / ARC_BOUND.allows(direct),
    })
}

// Worst comparison of each class by its ratio to the bound; a tie keeps the
// first in the list.
pub fn worst_by_class(comparisons: &[Comparison]) -> BTreeMap<String, Comparison> {
    let mut worst: BTreeMap<String, Comparison> = BTreeMap::new();
    for comparison in comparisons {
        match worst.get(&comparison.class) {
            Some(current) if current.ratio >= comparison.ratio => {}
            _ => {
                worst.insert(comparison.class.clone(), comparison.clone());
            }
        }
    }
    worst
}

// Worst comparison of each arc that misses the bound.
pub fn misses(comparisons: &[Comparison]) -> Vec<Comparison> {
    let mut worst: BTreeMap<ArcKey, Comparison> = BTreeMap::new();
    for comparison in comparisons.iter().filter(|comparison| comparison.ratio > 1.0) {
        match worst.get(&comparison.arc) {
            Some(current) if current.ratio >= comparison.ratio => {}
            _ => {
                worst.insert(comparison.arc.clone(), comparison.clone());
            }
        }
    }
    worst.into_values().collect()
}

pub fn describe(comparison: &Comparison) -> String {
    let second = if comparison.class.starts_with("clock") {
        format!("load {:.5} pF", comparison.second / PICOFARAD)
    } else {
        format!("data slew {:.4} ns", comparison.second / NANOSECOND)
    };
    format!(
        "{} {} at point {} (clock slew {:.4} ns, {second}): OpenSTA {:.2} ps, ngspice {:.2} ps, error {:.2} ps, {:.2} of 5 % or 2 ps",
        comparison.arc,
        comparison.table,
        comparison.point,
        comparison.clock_slew / NANOSECOND,
        comparison.lookup * 1e12,
        comparison.direct * 1e12,
        comparison.error * 1e12,
        comparison.ratio
    )
}

// ---------------------------------------------------------------------------
// Gate
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Report {
    pub liberty: String,
    pub points: usize,
    // points on arcs left out of the library before the gate ran
    pub skipped: Vec<String>,
    pub comparisons: Vec<Comparison>,
    pub worst: BTreeMap<String, Comparison>,
    pub misses: Vec<Comparison>,
    pub counts: Counts,
}

enum Work {
    Delay { cell: usize, arc: usize, points: Vec<usize> },
    Constraint { cell: usize, arc: usize, side: usize, check: Check, points: Vec<usize> },
}

impl Work {
    fn cell(&self) -> usize {
        match self {
            Work::Delay { cell, .. } | Work::Constraint { cell, .. } => *cell,
        }
    }
}

// The points of the lists that lie on the sample's library and on the
// chosen pins (all when `pins` is empty), each with its position in the
// lists read in order, from 1, by which the reports name it, and the count
// of those that lie on cells or pins the sample leaves to other runs.
pub fn listed_points(lists: &[std::path::PathBuf], sample: &Sample, pins: &[String]) -> Result<(Vec<Point>, Vec<usize>, usize)> {
    let chosen = |pin: &str| pins.is_empty() || pins.iter().any(|name| name == pin);
    let prefix = format!("{}__", sample.library);
    let mut listed: Vec<Point> = Vec::new();
    let mut positions: Vec<usize> = Vec::new();
    let mut elsewhere = 0;
    let mut position = 0;
    for list in lists {
        for point in load_points(list)? {
            position += 1;
            if !(chosen(&point.pin) && point.cell.starts_with(&prefix)) {
                continue;
            }
            if sampled(sample, &point) {
                listed.push(point);
                positions.push(position);
            } else {
                elsewhere += 1;
            }
        }
    }
    Ok((listed, positions, elsewhere))
}

// Run the gate on the written Liberty of the sample. `pins` narrows it to
// the arcs of those pins, as the fault of the scan arcs does.
pub fn gate(paths: &Paths, kit: &Kit, sample: &Sample, lists: &[std::path::PathBuf], pins: &[String], workers: usize) -> Result<Report> {
    let liberty = paths.liberty(sample.short, sample.corner);
    ensure!(liberty.is_file(), "no Liberty at {} (run the liberty step first)", liberty.display());
    let chosen = |pin: &str| pins.is_empty() || pins.iter().any(|name| name == pin);

    // results of the written cells, narrowed to the chosen pins
    // a cell with failures is left out whole, so its arcs count as left out
    let mut results = Vec::new();
    for short in sample.cells {
        let mut result = CellResult::load(&paths.results(sample.library, sample.corner, &format!("{}__{short}", sample.library)))?;
        if !result.failures.is_empty() {
            let reason = result.failures.join("; ");
            for arc in result.arcs.drain(..) {
                result.left_out.push(crate::results::LeftOut { arc: ArcKey::of(&result.cell, &arc), reason: reason.clone() });
            }
        }
        let (spec, _) = flow::load_cell(paths, sample.library, short)?;
        result.arcs.retain(|arc| gated(arc, spec.kind) && chosen(&arc.pin));
        results.push(result);
    }
    // points of this sample's library, less those of cells and pins that
    // the sample does not measure
    let (listed, positions, elsewhere) = listed_points(lists, sample, pins)?;
    if elsewhere > 0 {
        println!("unseen: {} {}: {elsewhere} listed points lie on cells or pins that this sample leaves to other runs", sample.short, sample.corner);
    }
    let left = skipped(&listed, &results);
    let skipped_points: Vec<String> = left.iter().map(|index| format!("point {} on {}", positions[*index], listed[*index].key())).collect();
    let points: Vec<Point> = listed.iter().enumerate().filter(|(index, _)| !left.contains(index)).map(|(_, point)| point.clone()).collect();
    let positions: Vec<usize> = positions.iter().enumerate().filter(|(index, _)| !left.contains(index)).map(|(_, position)| *position).collect();
    coverage(&points, &results)?;
    let folder = paths.build.join("unseen").join(sample.library).join(sample.corner);
    std::fs::create_dir_all(&folder)?;

    // a sample with no clock-to-output or constraint arc written has nothing to compare
    if results.iter().all(|result| result.arcs.is_empty()) {
        ensure!(points.is_empty(), "{} points are listed on {} arcs that are not written", points.len(), sample.library);
        let report = Report { liberty: liberty.display().to_string(), points: 0, skipped: skipped_points, worst: BTreeMap::new(), misses: Vec::new(), comparisons: Vec::new(), counts: Counts::default() };
        std::fs::write(folder.join("report.json"), serde_json::to_string_pretty(&report)? + "\n")?;
        return Ok(report);
    }
    ensure!(!points.is_empty(), "no listed point is on a written arc of the chosen pins {pins:?}");

    // OpenSTA's lookups
    let queries: Vec<sta::Query> = points
        .iter()
        .enumerate()
        .map(|(index, point)| -> Result<sta::Query> {
            let arc = if point.is_check() {
                sta::Arc::Check { pin: point.pin.clone(), related_pin: point.related_pin.clone(), timing_type: point.timing_type.clone(), when: point.when.clone() }
            } else {
                sta::Arc::Delay { related_pin: point.related_pin.clone(), pin: point.pin.clone() }
            };
            let second = point.second()?;
            Ok(sta::Query {
                id: format!("p{}", index + 1),
                cell: point.cell.clone(),
                arc,
                clock_slew: point.first(),
                input_slew: if point.is_check() { second } else { 0.0 },
                load: if point.is_check() { 0.0 } else { second },
            })
        })
        .collect::<Result<_>>()?;
    let lookups = sta::run(&liberty, &queries, &folder.join("sta"))?;
    ensure!(lookups.len() == points.len(), "OpenSTA answered {} of {} points", lookups.len(), points.len());

    // direct runs, one deck an arc and check
    let setup = flow::setup_for(paths, kit, sample.library, sample.corner)?;
    let mut cells = Vec::new();
    let mut work: Vec<Work> = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let short = point.cell.split("__").nth(1).with_context(|| format!("cell name {}", point.cell))?;
        let cell = match cells.iter().position(|(name, _, _)| name == &point.cell) {
            Some(cell) => cell,
            None => {
                let (spec, deck) = flow::cell_deck(paths, sample.library, short)?;
                cells.push((point.cell.clone(), spec, deck));
                cells.len() - 1
            }
        };
        let spec = &cells[cell].1;
        if point.is_check() {
            let check = Check::parse(&point.timing_type)?;
            let arc = spec
                .constraints
                .iter()
                .position(|arc| arc.pin == point.pin && arc.related_pin == point.related_pin && arc.when == point.when && arc.timing_types.contains(&point.timing_type))
                .with_context(|| format!("{} has no description in cells/", point.key()))?;
            for side in 0..spec.check_variants(&spec.constraints[arc], &point.timing_type)?.len() {
                let found = work.iter_mut().find_map(|item| match item {
                    Work::Constraint { cell: c, arc: a, side: s, check: k, points } if *c == cell && *a == arc && *s == side && *k == check => Some(points),
                    _ => None,
                });
                match found {
                    Some(points) => points.push(index),
                    None => work.push(Work::Constraint { cell, arc, side, check, points: vec![index] }),
                }
            }
        } else {
            let arc = spec
                .delays
                .iter()
                .position(|arc| arc.pin == point.pin && arc.related_pin == point.related_pin && arc.timing_type == point.timing_type && arc.when == point.when)
                .with_context(|| format!("{} has no description in cells/", point.key()))?;
            let found = work.iter_mut().find_map(|item| match item {
                Work::Delay { cell: c, arc: a, points } if *c == cell && *a == arc => Some(points),
                _ => None,
            });
            match found {
                Some(points) => points.push(index),
                None => work.push(Work::Delay { cell, arc, points: vec![index] }),
            }
        }
    }

    let pool = rayon::ThreadPoolBuilder::new().num_threads(workers).build()?;
    let mut progress = Progress::new("unseen", sample.library);
    progress.start("direct runs", work.len());
    let progress = Mutex::new(progress);
    let outcomes: Vec<Result<(Vec<(usize, String, f64)>, Counts)>> = pool.install(|| {
        work.par_iter()
            .enumerate()
            .map(|(number, item)| {
                let outcome = direct(&setup, &cells, &points, item, &format!("unseen_{number}"));
                let counts = outcome.as_ref().map(|(_, counts)| counts.clone()).unwrap_or_default();
                progress::report(&progress, &cells[item.cell()].0, &counts);
                outcome
            })
            .collect()
    });
    // a constraint under several side states takes the larger value
    let mut side_values: BTreeMap<(usize, String), Vec<f64>> = BTreeMap::new();
    let mut counts = Counts::default();
    for outcome in outcomes {
        let (values, run_counts) = outcome?;
        counts.add(&run_counts);
        for (index, table, value) in values {
            side_values.entry((index, table)).or_default().push(value);
        }
    }
    let mut direct_values: BTreeMap<(usize, String), f64> = BTreeMap::new();
    for ((index, table), values) in side_values {
        let point = &points[index];
        let expected = if point.is_check() {
            let (_, spec, _) = cells.iter().find(|(name, _, _)| *name == point.cell).context("cell of a point")?;
            let arc = spec.constraints.iter().find(|arc| arc.pin == point.pin && arc.when == point.when).context("arc of a point")?;
            spec.check_variants(arc, &point.timing_type)?.len()
        } else {
            1
        };
        ensure!(values.len() == expected, "point {} {table} has {} values for {expected} variants", index + 1, values.len());
        direct_values.insert((index, table), constraint::worst_of_sides(&values)?);
    }

    // comparisons of every table the arc holds
    let mut comparisons = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let lookup = &lookups[index];
        ensure!(lookup.id == queries[index].id, "OpenSTA answered {} in place of {}", lookup.id, queries[index].id);
        let result = results.iter().find(|result| result.cell == point.cell).with_context(|| format!("no results of {}", point.cell))?;
        let arc = result.arcs.iter().find(|arc| ArcKey::of(&result.cell, arc) == point.key()).with_context(|| format!("no arc {}", point.key()))?;
        for table in arc.tables.keys() {
            let looked = *lookup.values.get(table).with_context(|| format!("OpenSTA gave no {table} for point {}", index + 1))?;
            let measured = *direct_values.get(&(index, table.clone())).with_context(|| format!("no direct {table} for point {}", index + 1))?;
            comparisons.push(compare(positions[index], point, table, looked, measured)?);
        }
    }
    let report = Report {
        liberty: liberty.display().to_string(),
        points: points.len(),
        skipped: skipped_points,
        worst: worst_by_class(&comparisons),
        misses: misses(&comparisons),
        comparisons,
        counts,
    };
    std::fs::write(folder.join("report.json"), serde_json::to_string_pretty(&report)? + "\n")?;
    Ok(report)
}

// Direct ngspice values of one work item: (point, table, value in seconds).
fn direct(
    setup: &crate::measure::Setup,
    cells: &[(String, crate::cells::CellSpec, crate::measure::CellDeck)],
    points: &[Point],
    work: &Work,
    name: &str,
) -> Result<(Vec<(usize, String, f64)>, Counts)> {
    let mut out = Vec::new();
    match work {
        Work::Delay { cell, arc, points: chosen } => {
            let (_, spec, deck) = &cells[*cell];
            let grid: Vec<DelayPoint> = chosen.iter().map(|index| Ok(DelayPoint { slew: points[*index].first(), load: points[*index].second()? })).collect::<Result<_>>()?;
            let (figures, counts) = delay::run(setup, spec, deck, &spec.delays[*arc], &grid, name)?;
            ensure!(figures.len() == chosen.len(), "deck {name} gave {} of {} points", figures.len(), chosen.len());
            for (index, figure) in chosen.iter().zip(figures) {
                for table in figure.tables() {
                    out.push((*index, table.to_string(), figure.get(table)?));
                }
            }
            Ok((out, counts))
        }
        Work::Constraint { cell, arc, side, check, points: chosen } => {
            let (_, spec, deck) = &cells[*cell];
            let variant = spec.check_variant(&spec.constraints[*arc], check.timing_type(), *side)?;
            let edges = constraint::data_edges(spec, &variant, *check)?;
            let mut tables = Vec::new();
            for index in chosen {
                for rising in &edges {
                    tables.push(ConstraintTable::new(*check, *rising, &[points[*index].first()], &[points[*index].second()?]));
                }
            }
            let (results, counts) = constraint::run(setup, spec, deck, &variant, &tables, name)?;
            ensure!(results.len() == tables.len(), "deck {name} gave {} of {} tables", results.len(), tables.len());
            let mut results = results.into_iter();
            for index in chosen {
                for rising in edges.iter().copied() {
                    let table = results.next().context("table missing")?.with_context(|| format!("point {}", index + 1))?;
                    let kind = if rising { "rise_constraint" } else { "fall_constraint" };
                    out.push((*index, kind.to_string(), table.values[0][0]));
                }
            }
            Ok((out, counts))
        }
    }
}
