// ---------------------------------------------------------------------------
// flow.rs  kit, measure and liberty steps of the fixed sample
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail, ensure};
use indicatif::{ProgressBar, ProgressStyle};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};

use crate::cells::CellSpec;
use crate::kit::{self, Corner, Header, Kit};
use crate::measure::constraint::{self, Check, ConstraintTable};
use crate::measure::delay::{self, DelayPoint, Figures};
use crate::measure::grid::{self, ARC_BOUND, Centre};
use crate::measure::{CellDeck, OPTIONS, Setup, TSTEP, capacitance};
use crate::ngspice;
use crate::results::{ArcKey, ArcResult, Between, CellResult, Counts, LeftOut, Table};

// ---------------------------------------------------------------------------
// Sample
// ---------------------------------------------------------------------------

pub struct Sample {
    pub library: &'static str,
    pub short: &'static str,
    pub corner: &'static str,
    pub cells: &'static [&'static str],
    // refinement rounds of constraint families, and whether new points are
    // held to half the first pass's transients
    pub constraint_rounds: usize,
    pub constraint_cap: bool,
}

// The CI sample at the typical corner: the hd cells of the pipelines, and
// the hdll twins of the logic cells, which carry the CDL conversion and the
// hdll header on every landing and give the mapping gate three logic cells.
pub const CI_SAMPLE: Sample = Sample {
    library: kit::HD,
    short: "hd",
    corner: "tt_025C_1v80",
    cells: &["inv_1", "nand2_1", "a21oi_1", "sdfxtp_1", "dlxtp_1", "sdlclkp_4"],
    constraint_rounds: 2,
    constraint_cap: true,
};

pub const CI_HDLL: Sample = Sample {
    library: kit::HDLL,
    short: "hdll",
    corner: "tt_025C_1v80",
    cells: &["inv_1", "nand2_1", "a21oi_1"],
    constraint_rounds: 2,
    constraint_cap: true,
};

pub const CI_SAMPLES: [Sample; 2] = [CI_SAMPLE, CI_HDLL];

// The release run of the cells built so far. Under the CI cap every
// sdfxtp_1 constraint table still missed between points, so the release
// refines each family once without the cap. With four rounds the grids
// reached 12 by 12 in the second, and the run took 358 CPU minutes.
pub const FULL_SAMPLE: Sample = Sample {
    library: kit::HD,
    short: "hd",
    corner: "tt_025C_1v80",
    cells: &["inv_1", "nand2_1", "a21oi_1", "sdfxtp_1", "sdfrtp_2", "dlxtp_1", "sdlclkp_4"],
    constraint_rounds: 1,
    constraint_cap: false,
};

pub const FULL_HDLL: Sample = Sample {
    library: kit::HDLL,
    short: "hdll",
    corner: "tt_025C_1v80",
    cells: &["inv_1", "nand2_1", "a21oi_1", "sdfxtp_1", "sdfrtp_2", "sdlclkp_4"],
    constraint_rounds: 1,
    constraint_cap: false,
};

pub const FULL_SAMPLES: [Sample; 2] = [FULL_SAMPLE, FULL_HDLL];

// delay grid of the first pass, and the constraint grid
pub const DELAY_SLEWS: (f64, f64, usize) = (0.01e-9, 1.5e-9, 8);
pub const DELAY_LOAD_LOW: f64 = 0.5e-15;
pub const DELAY_LOADS: usize = 8;
pub const CONSTRAINT_SLEWS: (f64, f64, usize) = (0.01e-9, 1.5e-9, 4);
pub const REFINE_ROUNDS: usize = 2;
// A model load costs about as much as 25 delay transients, so a pass of an
// arc is split into decks of no fewer than this many points.
pub const DELAY_DECK: usize = 64;
pub const MAX_INDICES: usize = 12;
// new grid points of one cell's refinement: half its first pass, but at
// least one first-pass table per delay arc
pub const REFINE_FLOOR_PER_ARC: u64 = 64;

pub struct Paths {
    pub build: PathBuf,
    pub cells: PathBuf,
    pub reports: PathBuf,
}

impl Paths {
    pub fn new(root: &Path) -> Paths {
        Paths { build: root.join("build"), cells: root.join("cells"), reports: root.join("reports") }
    }

    // the release run keeps its results apart from the CI sample's
    pub fn full(root: &Path) -> Paths {
        Paths { build: root.join("build").join("full"), cells: root.join("cells"), reports: root.join("reports") }
    }

    pub fn kit_dir(&self, library: &str) -> PathBuf {
        self.build.join("kit").join(library)
    }

    pub fn results(&self, library: &str, corner: &str, cell: &str) -> PathBuf {
        self.build.join("results").join(library).join(corner).join(format!("{cell}.json"))
    }

    pub fn liberty(&self, short: &str, corner: &str) -> PathBuf {
        self.build.join("lib").join(corner).join(format!("paceline_{short}__{corner}.lib"))
    }
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct KitCell {
    pub name: String,
    pub area: f64,
    pub netlist: PathBuf,
}

// ---------------------------------------------------------------------------
// Kit step
// ---------------------------------------------------------------------------

pub fn kit_step(paths: &Paths, kit: &Kit, sample: &Sample) -> Result<()> {
    for short in sample.cells {
        kit_cell(paths, kit, sample.library, short)?;
    }
    kit_header(paths, kit, sample.library, sample.corner)?;
    kit::write_twins_report(kit, &kit::RELEASE_CELLS, "paceline flow (kit step)", &paths.reports.join("twins.md"))?;
    Ok(())
}

// Netlist and area of one cell, as the measure step reads them.
pub fn kit_cell(paths: &Paths, kit: &Kit, library: &str, short: &str) -> Result<()> {
    let folder = paths.kit_dir(library);
    std::fs::create_dir_all(&folder)?;
    let name = format!("{library}__{short}");
    let subckt = kit.subckt(library, &name)?;
    let netlist = folder.join(format!("{name}.sp"));
    std::fs::write(&netlist, format!("* {name} from {}\n{subckt}\n", kit.relative(&kit.netlist_path(library)?)))?;
    let area = kit.area(library, &name)?;
    let record = KitCell { name: name.clone(), area, netlist: netlist.canonicalize()? };
    std::fs::write(folder.join(format!("{name}.json")), serde_json::to_string_pretty(&record)?)?;
    Ok(())
}

pub fn kit_header(paths: &Paths, kit: &Kit, library: &str, corner: &str) -> Result<()> {
    let folder = paths.kit_dir(library);
    std::fs::create_dir_all(&folder)?;
    let header = kit.header(library, corner)?;
    std::fs::write(folder.join(format!("{corner}.header.json")), serde_json::to_string_pretty(&header)?)?;
    Ok(())
}

fn load_json<T: for<'de> Deserialize<'de>>(path: &Path) -> Result<T> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {} (run the kit step first)", path.display()))?;
    serde_json::from_str(&text).with_context(|| format!("parsing {}", path.display()))
}

pub fn load_header(paths: &Paths, library: &str, corner: &str) -> Result<Header> {
    load_json(&paths.kit_dir(library).join(format!("{corner}.header.json")))
}

pub fn load_cell(paths: &Paths, library: &str, short: &str) -> Result<(CellSpec, KitCell)> {
    let mut spec = CellSpec::load(&paths.cells.join(format!("{short}.toml")))?;
    let name = format!("{library}__{short}");
    spec.name = name.clone();
    let kit_cell: KitCell = load_json(&paths.kit_dir(library).join(format!("{name}.json")))?;
    Ok((spec, kit_cell))
}

// ---------------------------------------------------------------------------
// Measure step
// ---------------------------------------------------------------------------

enum Job {
    Delay { cell: usize, arc: usize, points: Vec<(f64, f64)> },
    // tables of one pin, condition, side state and check in one deck
    Constraint { cell: usize, arc: usize, side: usize, check: Check, tables: Vec<ConstraintTable> },
    Capacitance { cell: usize },
}

enum Outcome {
    Delay(Result<Vec<Figures>>),
    Constraint(Vec<Result<Table>>),
    Capacitance(Result<Vec<crate::results::PinResult>>),
}

struct CellWork {
    spec: CellSpec,
    deck: CellDeck,
    area: f64,
    counts: Counts,
    first_pass_transients: u64,
    refine_transients: u64,
    failures: Vec<String>,
    arcs: Vec<ArcResult>,
    // measured delay figures of each delay arc by (slew, load) bits
    delays: Vec<BTreeMap<(u64, u64), Figures>>,
    grids: Vec<(Vec<f64>, Vec<f64>)>,
    pins: Vec<crate::results::PinResult>,
    notes: Vec<String>,
    between: Vec<Between>,
    // measured constraint values of each (arc, side state, check, data
    // rising) by (clock slew, data slew) bits
    constraints: BTreeMap<(usize, usize, Check, bool), BTreeMap<(u64, u64), f64>>,
    // indices shared by a family: the constraint tables of one pin and check
    families: BTreeMap<(String, Check), (Vec<f64>, Vec<f64>)>,
    constraint_first_points: u64,
    constraint_first_transients: u64,
    constraint_refine_transients: u64,
    left_out: Vec<LeftOut>,
    // refinement transients planned for each family, at the first pass's
    // transients a point
    family_transients: BTreeMap<(String, Check), f64>,
}

fn key(slew: f64, load: f64) -> (u64, u64) {
    (slew.to_bits(), load.to_bits())
}

// A pass's points of one arc in as few decks as DELAY_DECK allows, of equal size.
pub fn deck_sizes(points: usize) -> Vec<usize> {
    let decks = (points / DELAY_DECK).max(1);
    (0..decks).map(|deck| points / decks + usize::from(deck < points % decks)).filter(|size| *size > 0).collect()
}

fn delay_jobs(cell: usize, arc: usize, points: Vec<(f64, f64)>) -> Vec<Job> {
    let mut jobs = Vec::new();
    let mut rest = points.as_slice();
    for size in deck_sizes(points.len()) {
        let (deck, after) = rest.split_at(size);
        jobs.push(Job::Delay { cell, arc, points: deck.to_vec() });
        rest = after;
    }
    jobs
}

// Counts of one pass over one kind of deck, for reports/budget.md.
pub type Ledger = BTreeMap<String, Counts>;

fn book(ledger: &mut Ledger, label: &str, outcomes: &[(Job, Outcome, Counts)]) {
    for (job, _, counts) in outcomes {
        let kind = match job {
            Job::Delay { .. } => "delay",
            Job::Constraint { .. } => "constraint",
            Job::Capacitance { .. } => "capacitance",
        };
        ledger.entry(format!("{label}, {kind}")).or_default().add(counts);
    }
}

fn run_jobs(setup: &Setup, work: &[CellWork], jobs: Vec<Job>, label: &str) -> Vec<(Job, Outcome, Counts)> {
    let bar = ProgressBar::new(jobs.len() as u64);
    bar.set_style(ProgressStyle::with_template("{prefix:>12} [{bar:30}] {pos}/{len} decks {elapsed}").unwrap().progress_chars("=> "));
    bar.set_prefix(label.to_string());
    let results: Vec<(Job, Outcome, Counts)> = jobs
        .into_par_iter()
        .enumerate()
        .map(|(number, job)| {
            let (outcome, counts) = run_job(setup, work, &job, &format!("{}_{number}", label.replace(' ', "_")));
            bar.inc(1);
            (job, outcome, counts)
        })
        .collect();
    bar.finish();
    results
}

fn run_job(setup: &Setup, work: &[CellWork], job: &Job, name: &str) -> (Outcome, Counts) {
    match job {
        Job::Delay { cell, arc, points } => {
            let cell = &work[*cell];
            let points: Vec<DelayPoint> = points.iter().map(|(slew, load)| DelayPoint { slew: *slew, load: *load }).collect();
            match delay::run(setup, &cell.spec, &cell.deck, &cell.spec.delays[*arc], &points, name) {
                Ok((figures, counts)) => (Outcome::Delay(Ok(figures)), counts),
                Err(error) => (Outcome::Delay(Err(error)), Counts::default()),
            }
        }
        Job::Constraint { cell, arc, side, tables, .. } => {
            let cell = &work[*cell];
            let variant = cell.spec.constraints[*arc].variant(*side);
            match variant.and_then(|variant| constraint::run(setup, &cell.spec, &cell.deck, &variant, tables, name)) {
                Ok((results, counts)) => (Outcome::Constraint(results), counts),
                Err(error) => (Outcome::Constraint(tables.iter().map(|_| Err(anyhow::anyhow!("{error:#}"))).collect()), Counts::default()),
            }
        }
        Job::Capacitance { cell } => {
            let cell = &work[*cell];
            match capacitance::run(setup, &cell.spec, &cell.deck, name) {
                Ok((pins, counts)) => (Outcome::Capacitance(Ok(pins)), counts),
                Err(error) => (Outcome::Capacitance(Err(error)), Counts::default()),
            }
        }
    }
}

// data edges of a constraint deck, in table order
const EDGES: [bool; 2] = [true, false];

fn table_name(check: Check, rising: bool) -> (&'static str, &'static str) {
    (check.timing_type(), if rising { "rise_constraint" } else { "fall_constraint" })
}

pub fn setup_for(paths: &Paths, kit: &Kit, library: &str, corner: &str) -> Result<Setup> {
    let header = load_header(paths, library, corner)?;
    let runs = paths.build.join("runs");
    std::fs::create_dir_all(&runs)?;
    Ok(Setup {
        models: kit.models(),
        header,
        corner: Corner::parse(corner)?,
        runs: runs.canonicalize()?,
        options: OPTIONS.to_string(),
        tstep: TSTEP,
    })
}

// A cell's description and the netlist its decks include.
pub fn cell_deck(paths: &Paths, library: &str, short: &str) -> Result<(CellSpec, CellDeck)> {
    let (spec, kit_cell) = load_cell(paths, library, short)?;
    let netlist = std::fs::read_to_string(&kit_cell.netlist)?;
    let deck = CellDeck { name: spec.name.clone(), netlist_path: kit_cell.netlist.clone(), netlist };
    Ok((spec, deck))
}

fn cell_work(paths: &Paths, library: &str, short: &str) -> Result<CellWork> {
    let (spec, kit_cell) = load_cell(paths, library, short)?;
    let netlist = std::fs::read_to_string(&kit_cell.netlist)?;
    let slews = grid::geometric(DELAY_SLEWS.0, DELAY_SLEWS.1, DELAY_SLEWS.2)?;
    let max_load = spec.outputs[0].max_capacitance * 1e-12;
    let loads = grid::geometric(DELAY_LOAD_LOW, max_load, DELAY_LOADS)?;
    let arcs = spec.delays.len();
    let constraint_slews = grid::geometric(CONSTRAINT_SLEWS.0, CONSTRAINT_SLEWS.1, CONSTRAINT_SLEWS.2)?;
    let mut families = BTreeMap::new();
    for arc in &spec.constraints {
        for timing_type in &arc.timing_types {
            families.insert((arc.pin.clone(), Check::parse(timing_type)?), (constraint_slews.clone(), constraint_slews.clone()));
        }
    }
    Ok(CellWork {
        deck: CellDeck { name: spec.name.clone(), netlist_path: kit_cell.netlist.clone(), netlist },
        area: kit_cell.area,
        spec,
        counts: Counts::default(),
        first_pass_transients: 0,
        refine_transients: 0,
        failures: Vec::new(),
        arcs: Vec::new(),
        delays: vec![BTreeMap::new(); arcs],
        grids: vec![(slews, loads); arcs],
        pins: Vec::new(),
        notes: Vec::new(),
        between: Vec::new(),
        constraints: BTreeMap::new(),
        families,
        constraint_first_points: 0,
        constraint_first_transients: 0,
        constraint_refine_transients: 0,
        left_out: Vec::new(),
        family_transients: BTreeMap::new(),
    })
}

pub fn measure_step(paths: &Paths, kit: &Kit, sample: &Sample, workers: usize) -> Result<Counts> {
    let setup = setup_for(paths, kit, sample.library, sample.corner)?;
    let mut work = Vec::new();
    for short in sample.cells {
        work.push(cell_work(paths, sample.library, short)?);
    }
    let pool = rayon::ThreadPoolBuilder::new().num_threads(workers).build()?;
    let ledger = pool.install(|| measure_all(&setup, sample, &mut work, true))?;
    let ledger_path = paths.build.join("results").join(sample.library).join(sample.corner).join("ledger.json");
    std::fs::create_dir_all(ledger_path.parent().unwrap())?;
    std::fs::write(&ledger_path, serde_json::to_string_pretty(&ledger)? + "\n")?;
    let mut total = Counts::default();
    for cell in work {
        total.add(&cell.counts);
        let mut arcs = cell.arcs;
        arcs.sort_by(|a, b| (a.pin.clone(), a.timing_type.clone()).cmp(&(b.pin.clone(), b.timing_type.clone())));
        let result = CellResult {
            cell: cell.spec.name.clone(),
            library: sample.library.to_string(),
            corner: sample.corner.to_string(),
            area: cell.area,
            pins: cell.pins,
            arcs,
            counts: cell.counts,
            failures: cell.failures,
            left_out: cell.left_out,
            between: cell.between,
        };
        result.save(&paths.results(sample.library, sample.corner, &cell.spec.name))?;
        let notes = paths.results(sample.library, sample.corner, &cell.spec.name).with_extension("notes.txt");
        std::fs::write(notes, cell.notes.join("\n") + "\n")?;
    }
    Ok(total)
}

// Measure and refine every arc of the cells, and their pin capacitances
// where `capacitance` asks for them.
// Read one cell from the kit again, measure its delay arcs alone and put
// their tables in place of the stored ones. Its constraints and pin
// capacitances are kept as stored. A fault that changes a netlist rebuilds
// this much and no more.
pub fn remeasure_delays(paths: &Paths, kit: &Kit, sample: &Sample, short: &str, workers: usize) -> Result<Counts> {
    ensure!(sample.cells.contains(&short), "{short} is not in the {} sample at {}", sample.short, sample.corner);
    let path = paths.results(sample.library, sample.corner, &format!("{}__{short}", sample.library));
    let mut result = CellResult::load(&path).with_context(|| format!("{short} has no stored results to update"))?;
    kit_cell(paths, kit, sample.library, short)?;
    let setup = setup_for(paths, kit, sample.library, sample.corner)?;
    let mut cell = cell_work(paths, sample.library, short)?;
    ensure!(!cell.spec.delays.is_empty(), "{short} has no delay arc");
    cell.spec.constraints.clear();
    cell.families.clear();

    let pool = rayon::ThreadPoolBuilder::new().num_threads(workers).build()?;
    pool.install(|| measure_all(&setup, sample, std::slice::from_mut(&mut cell), false))?;

    // swap the delay arcs
    let remeasured = |arc: &ArcResult| cell.spec.delays.iter().any(|delay| delay.pin == arc.pin && delay.related_pin == arc.related_pin && delay.timing_type == arc.timing_type && delay.when == arc.when);
    let before = result.arcs.len();
    result.arcs.retain(|arc| !remeasured(arc));
    ensure!(before - result.arcs.len() == cell.spec.delays.len(), "{short} stored {} delay arcs for {} described", before - result.arcs.len(), cell.spec.delays.len());
    ensure!(cell.arcs.iter().all(|arc| remeasured(arc)), "{short}: the delay pass returned an arc that is not a delay");
    result.arcs.extend(cell.arcs.iter().cloned());
    result.arcs.sort_by(|a, b| (a.pin.clone(), a.timing_type.clone()).cmp(&(b.pin.clone(), b.timing_type.clone())));
    let arcs: Vec<String> = cell.between.iter().map(|item| item.arc.clone()).collect();
    result.between.retain(|item| !arcs.contains(&item.arc));
    result.between.extend(cell.between.iter().cloned());
    result.failures.extend(cell.failures.iter().cloned());
    result.counts.add(&cell.counts);
    result.save(&path)?;
    Ok(cell.counts)
}

fn measure_all(setup: &Setup, sample: &Sample, work: &mut [CellWork], capacitance: bool) -> Result<Ledger> {
    let mut ledger = Ledger::new();
    // first pass
    let mut jobs = Vec::new();
    for (index, cell) in work.iter().enumerate() {
        for arc in 0..cell.spec.delays.len() {
            let (slews, loads) = &cell.grids[arc];
            let points = slews.iter().flat_map(|slew| loads.iter().map(move |load| (*slew, *load))).collect();
            jobs.extend(delay_jobs(index, arc, points));
        }
        for (arc, constraint_arc) in cell.spec.constraints.iter().enumerate() {
            for timing_type in &constraint_arc.timing_types {
                let check = Check::parse(timing_type)?;
                for side in 0..constraint_arc.variant_count() {
                    jobs.push(first_constraint_job(cell, index, arc, side, check)?);
                }
            }
        }
        if capacitance {
            jobs.push(Job::Capacitance { cell: index });
        }
    }
    let outcomes = run_jobs(setup, work, jobs, "first pass");
    book(&mut ledger, "first pass", &outcomes);
    absorb(work, outcomes, Pass::First)?;
    for cell in work.iter_mut() {
        cell.first_pass_transients = cell.counts.transients;
    }

    // refinement of delay tables and constraint families
    for round in 1..=REFINE_ROUNDS.max(sample.constraint_rounds) {
        let mut jobs = Vec::new();
        for (index, cell) in work.iter().enumerate() {
            for arc in 0..cell.spec.delays.len() {
                if round > REFINE_ROUNDS || cell.failures.iter().any(|failure| failure.starts_with("delay")) {
                    continue;
                }
                let (slews, loads) = &cell.grids[arc];
                let points: Vec<(f64, f64)> = grid::midpoints(slews)
                    .iter()
                    .flat_map(|slew| grid::midpoints(loads).into_iter().map(move |load| (*slew, load)))
                    .filter(|(slew, load)| !cell.delays[arc].contains_key(&key(*slew, *load)))
                    .collect();
                jobs.extend(delay_jobs(index, arc, points));
            }
            if round <= sample.constraint_rounds {
                jobs.extend(constraint_centre_jobs(cell, index)?);
            }
        }
        if jobs.is_empty() {
            break;
        }
        let outcomes = run_jobs(setup, work, jobs, &format!("centres {round}"));
        book(&mut ledger, &format!("centres {round}"), &outcomes);
        absorb(work, outcomes, Pass::Centres)?;
        let mut jobs = Vec::new();
        for (index, cell) in work.iter_mut().enumerate() {
            for arc in 0..cell.spec.delays.len() {
                if round > REFINE_ROUNDS {
                    continue;
                }
                if let Some(points) = refine(cell, arc, round)? {
                    jobs.extend(delay_jobs(index, arc, points));
                }
            }
            if round <= sample.constraint_rounds {
                jobs.extend(refine_constraints(cell, index, round, sample.constraint_cap)?);
            }
        }
        if jobs.is_empty() {
            break;
        }
        let outcomes = run_jobs(setup, work, jobs, &format!("refine {round}"));
        book(&mut ledger, &format!("refine {round}"), &outcomes);
        absorb(work, outcomes, Pass::Refine)?;
    }

    // every centre of the final grids against the arc bound
    let mut jobs = Vec::new();
    for (index, cell) in work.iter().enumerate() {
        jobs.extend(constraint_centre_jobs(cell, index)?);
        if cell.failures.iter().any(|failure| failure.starts_with("delay")) {
            continue;
        }
        for arc in 0..cell.spec.delays.len() {
            jobs.extend(delay_jobs(index, arc, unmeasured_centres(cell, arc)));
        }
    }
    let outcomes = run_jobs(setup, work, jobs, "verify");
    book(&mut ledger, "verify", &outcomes);
    absorb(work, outcomes, Pass::Centres)?;
    for cell in work.iter_mut() {
        verify_constraints(cell)?;
        if cell.failures.iter().any(|failure| failure.starts_with("delay")) {
            continue;
        }
        for arc in 0..cell.spec.delays.len() {
            verify(cell, arc)?;
        }
    }

    // final delay and constraint tables
    for cell in work.iter_mut() {
        for arc in 0..cell.spec.delays.len() {
            match delay_tables(cell, arc) {
                Ok(result) => cell.arcs.push(result),
                Err(error) => cell.failures.push(format!("delay {}: {error:#}", cell.spec.delays[arc].pin)),
            }
        }
        constraint_results(cell);
    }
    Ok(ledger)
}

#[derive(Clone, Copy, PartialEq)]
enum Pass {
    First,
    Centres,
    Refine,
}

fn absorb(work: &mut [CellWork], outcomes: Vec<(Job, Outcome, Counts)>, pass: Pass) -> Result<()> {
    for (job, outcome, counts) in outcomes {
        match (job, outcome) {
            (Job::Delay { cell, arc, points }, Outcome::Delay(result)) => {
                let work = &mut work[cell];
                work.counts.add(&counts);
                if pass == Pass::Refine {
                    work.refine_transients += counts.transients;
                }
                match result {
                    Ok(figures) => {
                        for ((slew, load), figure) in points.iter().zip(figures) {
                            work.delays[arc].insert(key(*slew, *load), figure);
                        }
                    }
                    Err(error) => work.failures.push(format!("delay {} from {}: {error:#}", work.spec.delays[arc].pin, work.spec.delays[arc].related_pin)),
                }
            }
            (Job::Constraint { cell, arc, side, check, tables }, Outcome::Constraint(results)) => {
                let work = &mut work[cell];
                work.counts.add(&counts);
                match pass {
                    Pass::First => {
                        work.constraint_first_transients += counts.transients;
                        work.constraint_first_points += tables.iter().map(|table| (table.clock_slews.len() * table.data_slews.len()) as u64).sum::<u64>();
                    }
                    Pass::Refine => work.constraint_refine_transients += counts.transients,
                    Pass::Centres => {}
                }
                let constraint_arc = work.spec.constraints[arc].clone();
                for (table, result) in tables.iter().zip(results) {
                    match result {
                        Ok(values) => {
                            let measured = work.constraints.entry((arc, side, check, table.data_rising)).or_default();
                            for (row, clock) in table.clock_slews.iter().enumerate() {
                                for (column, data) in table.data_slews.iter().enumerate() {
                                    measured.insert(key(*clock, *data), values.values[row][column]);
                                }
                            }
                        }
                        Err(error) => {
                            let (timing_type, table_kind) = table_name(check, table.data_rising);
                            work.failures.push(format!("constraint {timing_type} {table_kind} of {} variant {side}: {error:#}", describe_arc(&constraint_arc)));
                        }
                    }
                }
            }
            (Job::Capacitance { cell }, Outcome::Capacitance(result)) => {
                let work = &mut work[cell];
                work.counts.add(&counts);
                match result {
                    Ok(pins) => work.pins = pins,
                    Err(error) => work.failures.push(format!("capacitance: {error:#}")),
                }
            }
            _ => bail!("job and outcome do not match"),
        }
    }
    Ok(())
}

fn build_table(cell: &CellWork, arc: usize, name: &str) -> Result<Table> {
    let (slews, loads) = &cell.grids[arc];
    let mut values = Vec::new();
    for slew in slews {
        let mut row = Vec::new();
        for load in loads {
            let figures = cell.delays[arc]
                .get(&key(*slew, *load))
                .ok_or_else(|| anyhow::anyhow!("no measurement at slew {slew:e} load {load:e}"))?;
            row.push(figures.get(name)?);
        }
        values.push(row);
    }
    let table = Table { index_1: slews.clone(), index_2: loads.clone(), values };
    table.check()?;
    Ok(table)
}

// Compare the centres measured for the current grid with interpolation and
// return the new grid points to measure, or None when nothing misses.
fn refine(cell: &mut CellWork, arc: usize, round: usize) -> Result<Option<Vec<(f64, f64)>>> {
    if cell.failures.iter().any(|failure| failure.starts_with("delay")) {
        return Ok(None);
    }
    let (slews, loads) = cell.grids[arc].clone();
    let mut miss_i = Vec::new();
    let mut miss_j = Vec::new();
    let mut worst_ratio: f64 = 0.0;
    for (name, errors) in centre_check(cell, arc, ARC_BOUND.half())? {
        if let Some(worst) = grid::worst(&errors) {
            cell.notes.push(format!("round {round} {name}: {}", describe(&worst, "half bound")));
        }
        for error in &errors {
            worst_ratio = worst_ratio.max(error.ratio);
            if error.ratio > 1.0 {
                miss_i.push((error.ratio, error.centre.i));
                miss_j.push((error.ratio, error.centre.j));
            }
        }
    }
    let arc_name = format!("{} to {}", cell.spec.delays[arc].related_pin, cell.spec.delays[arc].pin);
    cell.notes.push(format!("round {round} {arc_name}: worst centre error {:.2} of the half bound", worst_ratio));
    if miss_i.is_empty() {
        return Ok(None);
    }
    let order = |mut misses: Vec<(f64, usize)>| -> Vec<usize> {
        misses.sort_by(|a, b| b.0.partial_cmp(&a.0).unwrap());
        let mut seen = Vec::new();
        for (_, index) in misses {
            if !seen.contains(&index) {
                seen.push(index);
            }
        }
        seen
    };
    // insert no more than the transient cap allows
    let cap = (cell.first_pass_transients / 2).max(REFINE_FLOOR_PER_ARC * cell.spec.delays.len() as u64);
    let mut new_slews = grid::insert(&slews, &order(miss_i.clone()), MAX_INDICES);
    let mut new_loads = grid::insert(&loads, &order(miss_j.clone()), MAX_INDICES);
    loop {
        let needed = new_slews.len() * new_loads.len() - slews.len() * loads.len();
        if cell.refine_transients + needed as u64 <= cap || (new_slews.len() == slews.len() && new_loads.len() == loads.len()) {
            break;
        }
        if new_slews.len() - slews.len() >= new_loads.len() - loads.len() && new_slews.len() > slews.len() {
            let keep = new_slews.len() - slews.len() - 1;
            new_slews = grid::insert(&slews, &order(miss_i.clone())[..keep], MAX_INDICES);
        } else {
            let keep = new_loads.len() - loads.len() - 1;
            new_loads = grid::insert(&loads, &order(miss_j.clone())[..keep], MAX_INDICES);
        }
    }
    if new_slews.len() == slews.len() && new_loads.len() == loads.len() {
        cell.notes.push(format!("round {round} {arc_name}: refinement stopped at its cap or index limit"));
        return Ok(None);
    }
    let points: Vec<(f64, f64)> = new_slews
        .iter()
        .flat_map(|slew| new_loads.iter().map(move |load| (*slew, *load)))
        .filter(|(slew, load)| !cell.delays[arc].contains_key(&key(*slew, *load)))
        .collect();
    cell.notes.push(format!(
        "round {round} {arc_name}: {} slews and {} loads after refinement, {} new points",
        new_slews.len(),
        new_loads.len(),
        points.len()
    ));
    cell.grids[arc] = (new_slews, new_loads);
    Ok(Some(points))
}

// Errors of bilinear interpolation at every centre of the arc's grid, for
// each of its tables.
fn centre_check(cell: &CellWork, arc: usize, bound: grid::Bound) -> Result<Vec<(&'static str, Vec<grid::CentreError>)>> {
    let (slews, loads) = &cell.grids[arc];
    let mut out = Vec::new();
    for &name in delay::table_names(&cell.spec, &cell.spec.delays[arc])? {
        let table = build_table(cell, arc, name)?;
        let mut centres = Vec::new();
        for (i, slew) in grid::midpoints(slews).iter().enumerate() {
            for (j, load) in grid::midpoints(loads).iter().enumerate() {
                let figures = cell.delays[arc]
                    .get(&key(*slew, *load))
                    .ok_or_else(|| anyhow::anyhow!("centre {slew:e} {load:e} not measured"))?;
                centres.push(Centre { i, j, x: *slew, y: *load, measured: figures.get(name)? });
            }
        }
        out.push((name, grid::centre_errors(&table, &centres, bound)?));
    }
    Ok(out)
}

// The worst centre of a table; a delay table's second axis is the load, a
// constraint table's the data slew.
fn describe(worst: &grid::CentreError, bound: &str) -> String {
    describe_on(worst, bound, "slew", ("load", 1e12, "pF"))
}

fn describe_constraint(worst: &grid::CentreError, bound: &str) -> String {
    describe_on(worst, bound, "clock slew", ("data slew", 1e9, "ns"))
}

fn describe_on(worst: &grid::CentreError, bound: &str, first: &str, second: (&str, f64, &str)) -> String {
    format!(
        "worst centre at {first} {:.4} ns {} {:.4} {}, measured {:.2} ps, interpolated {:.2} ps, {:.2} of the {bound}",
        worst.centre.x * 1e9,
        second.0,
        worst.centre.y * second.1,
        second.2,
        worst.centre.measured * 1e12,
        worst.interpolated * 1e12,
        worst.ratio
    )
}

// Centres of the final grids that no round measured.
fn unmeasured_centres(cell: &CellWork, arc: usize) -> Vec<(f64, f64)> {
    let (slews, loads) = &cell.grids[arc];
    grid::midpoints(slews)
        .iter()
        .flat_map(|slew| grid::midpoints(loads).into_iter().map(move |load| (*slew, load)))
        .filter(|(slew, load)| !cell.delays[arc].contains_key(&key(*slew, *load)))
        .collect()
}

// Every centre of the final grid against the whole arc bound. A table that
// misses is a failure of its cell.
fn verify(cell: &mut CellWork, arc: usize) -> Result<()> {
    let arc_name = format!("{} to {}", cell.spec.delays[arc].related_pin, cell.spec.delays[arc].pin);
    for (name, errors) in centre_check(cell, arc, ARC_BOUND)? {
        let Some(worst) = grid::worst(&errors) else { continue };
        let percent = 100.0 * worst.error / worst.centre.measured.abs().max(1e-30);
        cell.between.push(Between { arc: arc_name.clone(), table: name.to_string(), worst_error_ps: worst.error * 1e12, worst_error_pct: percent, ratio: worst.ratio });
        cell.notes.push(format!("final {arc_name} {name}: {}", describe(&worst, "arc bound")));
        if worst.ratio > 1.0 {
            cell.failures.push(format!(
                "delay {arc_name} {name}: between points {:.2} ps ({percent:.1} %) from ngspice after refinement, over 5 % or 2 ps",
                worst.error * 1e12
            ));
        }
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Constraint families
// ---------------------------------------------------------------------------

fn describe_arc(arc: &crate::cells::ConstraintArc) -> String {
    match &arc.when {
        Some(when) => format!("{} when {when}", arc.pin),
        None => arc.pin.clone(),
    }
}

// Arcs of a family: the constraint descriptions of one pin that hold the check.
fn members(spec: &CellSpec, family: &(String, Check)) -> Vec<usize> {
    spec.constraints
        .iter()
        .enumerate()
        .filter(|(_, arc)| arc.pin == family.0 && arc.timing_types.iter().any(|kind| Check::parse(kind).ok() == Some(family.1)))
        .map(|(index, _)| index)
        .collect()
}

fn first_constraint_job(cell: &CellWork, index: usize, arc: usize, side: usize, check: Check) -> Result<Job> {
    let family = (cell.spec.constraints[arc].pin.clone(), check);
    let (clocks, data) = cell.families.get(&family).with_context(|| format!("no grid for {family:?}"))?;
    let edges = constraint::data_edges(&cell.spec, &cell.spec.constraints[arc], check)?;
    let tables = edges.iter().map(|rising| ConstraintTable::new(check, *rising, clocks, data)).collect();
    Ok(Job::Constraint { cell: index, arc, side, check, tables })
}

fn variant_count(cell: &CellWork, arc: usize) -> usize {
    cell.spec.constraints[arc].variant_count()
}

// Value of one member and edge at a point: the larger over its side states.
fn constraint_value(cell: &CellWork, arc: usize, check: Check, rising: bool, clock: f64, slew: f64) -> Result<f64> {
    let mut values = Vec::new();
    for side in 0..variant_count(cell, arc) {
        let measured = cell
            .constraints
            .get(&(arc, side, check, rising))
            .with_context(|| format!("no values of {} variant {side}", describe_arc(&cell.spec.constraints[arc])))?;
        values.push(*measured.get(&key(clock, slew)).ok_or_else(|| anyhow::anyhow!("no value at clock slew {clock:e} data slew {slew:e} variant {side}"))?);
    }
    constraint::worst_of_sides(&values)
}

// The table of one side state, or with `side` None the written table, the
// larger over the side states, on the family's present grid.
fn constraint_table(cell: &CellWork, arc: usize, side: Option<usize>, check: Check, rising: bool) -> Result<Table> {
    let family = (cell.spec.constraints[arc].pin.clone(), check);
    let (clocks, data) = cell.families.get(&family).with_context(|| format!("no grid for {family:?}"))?;
    let mut values = Vec::new();
    for clock in clocks {
        let mut row = Vec::new();
        for slew in data {
            row.push(match side {
                Some(side) => *cell
                    .constraints
                    .get(&(arc, side, check, rising))
                    .and_then(|measured| measured.get(&key(*clock, *slew)))
                    .ok_or_else(|| anyhow::anyhow!("no value at clock slew {clock:e} data slew {slew:e} variant {side}"))?,
                None => constraint_value(cell, arc, check, rising, *clock, *slew)?,
            });
        }
        values.push(row);
    }
    let table = Table { index_1: clocks.clone(), index_2: data.clone(), values };
    table.check()?;
    Ok(table)
}

// A deck of the points of one member that are not measured yet, each row a
// table of its own, every point from a warm bracket about its value in
// `guide`, the member's table before the points were added.
fn constraint_point_job(cell: &CellWork, index: usize, arc: usize, side: usize, check: Check, points: &[(bool, Vec<(f64, f64)>, Table)]) -> Result<Option<Job>> {
    let mut tables = Vec::new();
    for (rising, wanted, guide) in points {
        let measured = cell.constraints.get(&(arc, side, check, *rising));
        let mut rows: BTreeMap<u64, (f64, Vec<f64>)> = BTreeMap::new();
        for (clock, data) in wanted {
            if measured.is_some_and(|values| values.contains_key(&key(*clock, *data))) {
                continue;
            }
            let row = rows.entry(clock.to_bits()).or_insert((*clock, Vec::new()));
            if !row.1.contains(data) {
                row.1.push(*data);
            }
        }
        let mut ordered: Vec<(f64, Vec<f64>)> = rows.into_values().collect();
        ordered.sort_by(|a, b| a.0.total_cmp(&b.0));
        for (clock, mut data) in ordered {
            data.sort_by(f64::total_cmp);
            let guesses = data.iter().map(|slew| crate::interp::bilinear(guide, clock, *slew)).collect::<Result<Vec<f64>>>()?;
            let mut table = ConstraintTable::new(check, *rising, &[clock], &data);
            table.guesses = Some(vec![guesses]);
            tables.push(table);
        }
    }
    if tables.is_empty() {
        return Ok(None);
    }
    Ok(Some(Job::Constraint { cell: index, arc, side, check, tables }))
}

fn constraint_failed(cell: &CellWork) -> bool {
    cell.failures.iter().any(|failure| failure.starts_with("constraint"))
}

// Centres of every family's present grid that are not measured yet.
fn constraint_centre_jobs(cell: &CellWork, index: usize) -> Result<Vec<Job>> {
    let mut jobs = Vec::new();
    if constraint_failed(cell) {
        return Ok(jobs);
    }
    for (family, (clocks, data)) in &cell.families {
        let centres: Vec<(f64, f64)> = grid::midpoints(clocks)
            .iter()
            .flat_map(|clock| grid::midpoints(data).into_iter().map(move |slew| (*clock, slew)))
            .collect();
        for arc in members(&cell.spec, family) {
            for side in 0..variant_count(cell, arc) {
                let mut points = Vec::new();
                for rising in constraint::data_edges(&cell.spec, &cell.spec.constraints[arc], family.1)? {
                    points.push((rising, centres.clone(), constraint_table(cell, arc, Some(side), family.1, rising)?));
                }
                jobs.extend(constraint_point_job(cell, index, arc, side, family.1, &points)?);
            }
        }
    }
    Ok(jobs)
}

// Errors of a written table at its centres against `bound`.
fn constraint_centre_errors(cell: &CellWork, arc: usize, check: Check, rising: bool, bound: grid::Bound) -> Result<Vec<grid::CentreError>> {
    let table = constraint_table(cell, arc, None, check, rising)?;
    let mut centres = Vec::new();
    for (i, clock) in grid::midpoints(&table.index_1).iter().enumerate() {
        for (j, slew) in grid::midpoints(&table.index_2).iter().enumerate() {
            let value = constraint_value(cell, arc, check, rising, *clock, *slew).with_context(|| format!("centre {clock:e} {slew:e}"))?;
            centres.push(Centre { i, j, x: *clock, y: *slew, measured: value });
        }
    }
    grid::centre_errors(&table, &centres, bound)
}


// One round of family refinement: compare each member's centres with the
// half bound, insert the worst intervals into the family's shared indices
// within the cell's transient cap, and return the decks of the new points.
fn refine_constraints(cell: &mut CellWork, index: usize, round: usize, capped: bool) -> Result<Vec<Job>> {
    let mut jobs = Vec::new();
    if constraint_failed(cell) {
        return Ok(jobs);
    }
    // each family gets an equal share of the cell's cap over both rounds
    let families: Vec<(String, Check)> = cell.families.keys().cloned().collect();
    let share = if capped { cell.constraint_first_transients as f64 / 2.0 / families.len().max(1) as f64 } else { f64::INFINITY };
    let per_point = cell.constraint_first_transients as f64 / cell.constraint_first_points.max(1) as f64;
    for family in families {
        let spent = cell.family_transients.get(&family).copied().unwrap_or(0.0);
        let (clocks, data) = cell.families[&family].clone();
        let arcs = members(&cell.spec, &family);
        let mut miss_i = Vec::new();
        let mut miss_j = Vec::new();
        let mut guides = Vec::new();
        for &arc in &arcs {
            for rising in constraint::data_edges(&cell.spec, &cell.spec.constraints[arc], family.1)? {
                let errors = constraint_centre_errors(cell, arc, family.1, rising, ARC_BOUND.half())?;
                let (_, table_kind) = table_name(family.1, rising);
                if let Some(worst) = grid::worst(&errors) {
                    cell.notes.push(format!(
                        "round {round} {} {} {table_kind}: {}",
                        describe_arc(&cell.spec.constraints[arc]),
                        family.1.timing_type(),
                        describe_constraint(&worst, "half bound")
                    ));
                }
                for error in errors.iter().filter(|error| error.ratio > 1.0) {
                    miss_i.push((error.ratio, error.centre.i));
                    miss_j.push((error.ratio, error.centre.j));
                }
                for side in 0..variant_count(cell, arc) {
                    guides.push((arc, side, rising, constraint_table(cell, arc, Some(side), family.1, rising)?));
                }
            }
        }
        let mut tables = 0;
        for &arc in &arcs {
            tables += variant_count(cell, arc) * constraint::data_edges(&cell.spec, &cell.spec.constraints[arc], family.1)?.len();
        }
        if miss_i.is_empty() {
            continue;
        }
        // Intervals are taken by the sum of the miss ratios along them, so an
        // axis that misses in every row goes before one that misses in one,
        // and each is kept while the family's share allows it.
        let (new_clocks, new_data) = choose_insertions(&clocks, &data, &miss_i, &miss_j, |clocks, data| {
            let added = (clocks.len() * data.len() - (cell.families[&family].0.len() * cell.families[&family].1.len())) * tables;
            spent + added as f64 * per_point <= share
        });
        let name = format!("{} {}", family.0, family.1.timing_type());
        if new_clocks.len() == clocks.len() && new_data.len() == data.len() {
            cell.notes.push(format!("round {round} {name}: refinement stopped at its cap or index limit"));
            continue;
        }
        let added = (new_clocks.len() * new_data.len() - clocks.len() * data.len()) * tables;
        cell.family_transients.insert(family.clone(), spent + added as f64 * per_point);
        cell.notes.push(format!("round {round} {name}: {} clock slews and {} data slews after refinement", new_clocks.len(), new_data.len()));
        let points: Vec<(f64, f64)> = new_clocks.iter().flat_map(|clock| new_data.iter().map(move |slew| (*clock, *slew))).collect();
        cell.families.insert(family.clone(), (new_clocks, new_data));
        for &arc in &arcs {
            for side in 0..variant_count(cell, arc) {
                let wanted: Vec<(bool, Vec<(f64, f64)>, Table)> = guides
                    .iter()
                    .filter(|(member, state, _, _)| *member == arc && *state == side)
                    .map(|(_, _, rising, guide)| (*rising, points.clone(), guide.clone()))
                    .collect();
                jobs.extend(constraint_point_job(cell, index, arc, side, family.1, &wanted)?);
            }
        }
    }
    Ok(jobs)
}

// Indices after inserting the midpoints of the missed intervals of both
// axes, best first by the summed ratio of their misses, each kept only when
// `fits` accepts the grid with it.
pub fn choose_insertions(clocks: &[f64], data: &[f64], miss_i: &[(f64, usize)], miss_j: &[(f64, usize)], fits: impl Fn(&[f64], &[f64]) -> bool) -> (Vec<f64>, Vec<f64>) {
    let score = |misses: &[(f64, usize)], axis: usize, intervals: usize| -> Vec<(f64, usize, usize)> {
        (0..intervals)
            .map(|interval| (misses.iter().filter(|(_, at)| *at == interval).map(|(ratio, _)| ratio).sum::<f64>(), axis, interval))
            .filter(|(total, _, _)| *total > 0.0)
            .collect()
    };
    let mut candidates = score(miss_i, 0, clocks.len().saturating_sub(1));
    candidates.extend(score(miss_j, 1, data.len().saturating_sub(1)));
    candidates.sort_by(|a, b| b.0.total_cmp(&a.0).then(a.1.cmp(&b.1)).then(a.2.cmp(&b.2)));
    let (mut chosen_i, mut chosen_j) = (Vec::new(), Vec::new());
    for (_, axis, interval) in candidates {
        let (mut try_i, mut try_j) = (chosen_i.clone(), chosen_j.clone());
        if axis == 0 { try_i.push(interval) } else { try_j.push(interval) }
        let (new_clocks, new_data) = (grid::insert(clocks, &try_i, MAX_INDICES), grid::insert(data, &try_j, MAX_INDICES));
        if fits(&new_clocks, &new_data) {
            (chosen_i, chosen_j) = (try_i, try_j);
        }
    }
    (grid::insert(clocks, &chosen_i, MAX_INDICES), grid::insert(data, &chosen_j, MAX_INDICES))
}

// Every centre of the final grids against the whole arc bound. A table
// that misses is a failure of its cell.
fn verify_constraints(cell: &mut CellWork) -> Result<()> {
    if constraint_failed(cell) {
        return Ok(());
    }
    let families: Vec<(String, Check)> = cell.families.keys().cloned().collect();
    for family in families {
        for arc in members(&cell.spec, &family) {
            for rising in constraint::data_edges(&cell.spec, &cell.spec.constraints[arc], family.1)? {
                let errors = constraint_centre_errors(cell, arc, family.1, rising, ARC_BOUND)?;
                let Some(worst) = grid::worst(&errors) else { continue };
                let (timing_type, table_kind) = table_name(family.1, rising);
                let arc_name = format!("{} {timing_type}", describe_arc(&cell.spec.constraints[arc]));
                let percent = 100.0 * worst.error / worst.centre.measured.abs().max(1e-30);
                cell.between.push(Between { arc: arc_name.clone(), table: table_kind.to_string(), worst_error_ps: worst.error * 1e12, worst_error_pct: percent, ratio: worst.ratio });
                cell.notes.push(format!("final {arc_name} {table_kind}: {}", describe_constraint(&worst, "arc bound")));
                if worst.ratio > 1.0 {
                    let described = &cell.spec.constraints[arc];
                    let key = ArcKey {
                        cell: cell.spec.name.clone(),
                        pin: described.pin.clone(),
                        related_pin: described.related_pin.clone(),
                        timing_type: timing_type.to_string(),
                        when: described.when.clone(),
                    };
                    let reason = format!(
                        "{table_kind} {:.2} ps ({percent:.1} %) from ngspice between points after refinement, {:.2} of 5 % or 2 ps",
                        worst.error * 1e12,
                        worst.ratio
                    );
                    match cell.left_out.iter_mut().find(|left| left.arc == key) {
                        Some(left) => left.reason.push_str(&format!("; {reason}")),
                        None => cell.left_out.push(LeftOut { arc: key, reason }),
                    }
                }
            }
        }
    }
    Ok(())
}

// Constraint arcs of the cell on their final grids.
fn constraint_results(cell: &mut CellWork) {
    if constraint_failed(cell) {
        return;
    }
    for (arc, description) in cell.spec.constraints.clone().iter().enumerate() {
        for timing_type in &description.timing_types {
            let Ok(check) = Check::parse(timing_type) else { continue };
            let key = ArcKey {
                cell: cell.spec.name.clone(),
                pin: description.pin.clone(),
                related_pin: description.related_pin.clone(),
                timing_type: timing_type.clone(),
                when: description.when.clone(),
            };
            if cell.left_out.iter().any(|left| left.arc == key) {
                continue;
            }
            let mut tables = BTreeMap::new();
            let edges = match constraint::data_edges(&cell.spec, description, check) {
                Ok(edges) => edges,
                Err(error) => {
                    cell.failures.push(format!("constraint {timing_type} of {}: {error:#}", describe_arc(description)));
                    continue;
                }
            };
            for rising in edges {
                let (_, table_kind) = table_name(check, rising);
                match constraint_table(cell, arc, None, check, rising) {
                    Ok(table) => {
                        tables.insert(table_kind.to_string(), table);
                    }
                    Err(error) => cell.failures.push(format!("constraint {timing_type} {table_kind} of {}: {error:#}", describe_arc(description))),
                }
            }
            cell.arcs.push(ArcResult {
                pin: description.pin.clone(),
                related_pin: description.related_pin.clone(),
                timing_type: timing_type.clone(),
                timing_sense: None,
                when: description.when.clone(),
                sdf_cond: description.sdf_cond.clone(),
                tables,
            });
        }
    }
}

fn delay_tables(cell: &CellWork, arc: usize) -> Result<ArcResult> {
    let spec = &cell.spec.delays[arc];
    let mut tables = BTreeMap::new();
    for name in delay::table_names(&cell.spec, spec)? {
        tables.insert(name.to_string(), build_table(cell, arc, name)?);
    }
    Ok(ArcResult {
        pin: spec.pin.clone(),
        related_pin: spec.related_pin.clone(),
        timing_type: spec.timing_type.clone(),
        timing_sense: Some(spec.timing_sense.clone()),
        when: spec.when.clone(),
        sdf_cond: spec.sdf_cond.clone(),
        tables,
    })
}

// ---------------------------------------------------------------------------
// Benchmark
// ---------------------------------------------------------------------------

// sdfxtp_1 D setup_rising, rise and fall, and the CLK to Q first-pass grid
pub const BENCH_CELL: &str = "sdfxtp_1";

#[derive(Clone, Debug, Default, Serialize, Deserialize)]
pub struct BenchLine {
    pub work: String,
    pub points: u64,
    pub counts: Counts,
}

impl BenchLine {
    pub fn transients_a_point(&self) -> f64 {
        self.counts.transients as f64 / self.points as f64
    }

    pub fn cpu_a_point(&self) -> f64 {
        self.counts.cpu_seconds / self.points as f64
    }

    pub fn transients_a_load(&self) -> f64 {
        self.counts.transients as f64 / self.counts.model_loads as f64
    }

    // ngspice CPU of one transient, less the measured model load
    pub fn cpu_a_transient(&self, load_seconds: f64) -> f64 {
        (self.counts.cpu_seconds - load_seconds * self.counts.model_loads as f64) / self.counts.transients as f64
    }
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct BenchReport {
    pub cell: String,
    pub corner: String,
    pub workers: usize,
    pub load_seconds: f64,
    pub lines: Vec<BenchLine>,
    pub tables: Vec<ArcResult>,
    pub failures: Vec<String>,
}

// Characterise the benchmark's tables alone, under build/bench, and count
// the work as the flow does.
pub fn bench_step(root: &Path, kit: &Kit, workers: usize) -> Result<BenchReport> {
    let sample = &CI_SAMPLE;
    let paths = Paths { build: root.join("build").join("bench"), cells: root.join("cells"), reports: root.join("build").join("bench") };
    kit_cell(&paths, kit, sample.library, BENCH_CELL)?;
    kit_header(&paths, kit, sample.library, sample.corner)?;
    let setup = setup_for(&paths, kit, sample.library, sample.corner)?;
    let mut work = vec![cell_work(&paths, sample.library, BENCH_CELL)?];

    // one session that loads the models and runs nothing
    let cell = &work[0];
    let empty = delay::header(&setup, &cell.spec, &cell.deck, "load", "", "v(q)", 1e-15, "")?;
    let load = ngspice::run(&setup.runs.join("load"), "load", &empty, 0)?;

    let arc = cell
        .spec
        .delays
        .iter()
        .position(|arc| arc.related_pin == "CLK")
        .ok_or_else(|| anyhow::anyhow!("{} has no CLK arc", cell.spec.name))?;
    let constraint_arc = cell
        .spec
        .constraints
        .iter()
        .position(|arc| arc.pin == "D")
        .ok_or_else(|| anyhow::anyhow!("{} has no D constraint", cell.spec.name))?;
    let (slews, loads) = &cell.grids[arc];
    let delay_points: Vec<(f64, f64)> = slews.iter().flat_map(|slew| loads.iter().map(move |load| (*slew, *load))).collect();
    let mut jobs = Vec::new();
    jobs.push(first_constraint_job(&work[0], 0, constraint_arc, 0, Check::Setup)?);
    let delay_count = delay_points.len() as u64;
    jobs.extend(delay_jobs(0, arc, delay_points));

    let pool = rayon::ThreadPoolBuilder::new().num_threads(workers).build()?;
    let outcomes = pool.install(|| run_jobs(&setup, &work, jobs, "bench"));
    let mut ledger = Ledger::new();
    book(&mut ledger, "bench", &outcomes);
    let constraint_points = (EDGES.len() * CONSTRAINT_SLEWS.2 * CONSTRAINT_SLEWS.2) as u64;
    absorb(&mut work, outcomes, Pass::First)?;

    let cell = work.remove(0);
    let pick = |kind: &str| ledger.get(&format!("bench, {kind}")).cloned().unwrap_or_default();
    let constraint = BenchLine { work: "D setup_rising, rise and fall".to_string(), points: constraint_points, counts: pick("constraint") };
    let delay = BenchLine { work: "CLK to Q, first pass".to_string(), points: delay_count, counts: pick("delay") };
    let mut both = Counts::default();
    both.add(&constraint.counts);
    both.add(&delay.counts);
    let all = BenchLine { work: "both".to_string(), points: constraint_points + delay_count, counts: both };
    let mut tables = Vec::new();
    let description = &cell.spec.constraints[constraint_arc];
    let mut setup_tables = BTreeMap::new();
    for rising in EDGES {
        if let Ok(table) = constraint_table(&cell, constraint_arc, Some(0), Check::Setup, rising) {
            setup_tables.insert(table_name(Check::Setup, rising).1.to_string(), table);
        }
    }
    tables.push(ArcResult {
        pin: description.pin.clone(),
        related_pin: description.related_pin.clone(),
        timing_type: Check::Setup.timing_type().to_string(),
        timing_sense: None,
        when: description.when.clone(),
        sdf_cond: description.sdf_cond.clone(),
        tables: setup_tables,
    });
    if let Ok(result) = delay_tables(&cell, arc) {
        tables.push(result);
    }
    let report = BenchReport {
        cell: cell.spec.name.clone(),
        corner: sample.corner.to_string(),
        workers,
        load_seconds: load.counts.cpu_seconds,
        lines: vec![constraint, delay, all],
        tables,
        failures: cell.failures,
    };
    std::fs::write(paths.build.join("bench.json"), serde_json::to_string_pretty(&report)? + "\n")?;
    Ok(report)
}

// ---------------------------------------------------------------------------
// Liberty step
// ---------------------------------------------------------------------------

// Write the library of the sample's cells that measured cleanly. Every cell
// left out is returned with its reason.
// Arcs in `left_out` are left out with their reason.
pub fn liberty_step(paths: &Paths, sample: &Sample, generator: &str, left_out: &[(ArcKey, String)]) -> Result<(PathBuf, Vec<(String, String)>)> {
    let header = load_header(paths, sample.library, sample.corner)?;
    let mut cells = Vec::new();
    let mut omitted = Vec::new();
    for short in sample.cells {
        let (spec, _) = load_cell(paths, sample.library, short)?;
        let mut result = CellResult::load(&paths.results(sample.library, sample.corner, &spec.name))?;
        for left in &result.left_out {
            omitted.push((left.arc.to_string(), left.reason.clone()));
        }
        for (key, reason) in left_out.iter().filter(|(key, _)| key.cell == spec.name) {
            let before = result.arcs.len();
            result.arcs.retain(|arc| ArcKey::of(&spec.name, arc) != *key);
            ensure!(result.arcs.len() + 1 == before, "{key} is not among the measured arcs");
            omitted.push((key.to_string(), reason.clone()));
        }
        if result.failures.is_empty() {
            cells.push((spec, result));
        } else {
            omitted.push((spec.name.clone(), result.failures.join("; ")));
        }
    }
    let library_name = format!("paceline_{}__{}", sample.short, sample.corner);
    let text = crate::liberty::write_library(&header, &library_name, &cells, generator)?;
    let path = paths.liberty(sample.short, sample.corner);
    std::fs::create_dir_all(path.parent().unwrap())?;
    std::fs::write(&path, text)?;
    let listing: String = omitted.iter().map(|(cell, reason)| format!("{cell}\t{reason}\n")).collect();
    std::fs::write(path.with_extension("omitted"), listing)?;
    Ok((path, omitted))
}

// Arcs left out of the written library whose key is not on the pending
// list, with their reasons.
pub fn unlisted(paths: &Paths, sample: &Sample, gate_misses: &[(ArcKey, String)], pending: &Path) -> Result<Vec<(String, String)>> {
    let text = std::fs::read_to_string(pending).with_context(|| format!("reading {}", pending.display()))?;
    let keys: Vec<&str> = text
        .lines()
        .map(str::trim)
        .filter(|line| !line.is_empty() && !line.starts_with('#'))
        .filter_map(|line| line.split_whitespace().next())
        .collect();
    let mut left: Vec<(ArcKey, String)> = gate_misses.to_vec();
    for short in sample.cells {
        let result = CellResult::load(&paths.results(sample.library, sample.corner, &format!("{}__{short}", sample.library)))?;
        left.extend(result.left_out.into_iter().map(|item| (item.arc, item.reason)));
    }
    Ok(left
        .into_iter()
        .filter(|(key, _)| !keys.contains(&key.pending_key().as_str()))
        .map(|(key, reason)| (key.pending_key(), reason))
        .collect())
}

