// ---------------------------------------------------------------------------
// flow.rs  kit, measure and liberty steps of the fixed sample
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

use anyhow::{Context, Result, bail, ensure};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};

use crate::cells::CellSpec;
use crate::kit::{self, Corner, Kit};
use crate::liberty_read::Header;
use crate::measure::constraint::{self, ConstraintTable};
use crate::measure::criterion::Check;
use crate::measure::delay::{self, DelayPoint, Figures};
use crate::measure::grid::{self, ARC_BOUND, Centre};
use crate::measure::surface::{self, Caps, SurfaceTable};
use crate::measure::{CellDeck, OPTIONS, Setup, TSTEP, capacitance};
use crate::ngspice;
use crate::progress::{self, Progress};
use crate::results::{ArcKey, ArcResult, Between, BisectedCentre, CellResult, Counts, LeftOut, SurfaceSummary, Table};

// ---------------------------------------------------------------------------
// Sample
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug)]
pub struct Sample {
    pub library: &'static str,
    pub short: &'static str,
    pub corner: &'static str,
    pub cells: &'static [&'static str],
    // refinement rounds of constraint surfaces and their index caps
    pub surface_rounds: usize,
    pub caps: Caps,
    // constraint pins measured in the full run only, by cell
    pub later: &'static [(&'static str, &'static str)],
    // constraint arcs whose miss fails the run (cell, pin, timing type),
    // with the check that needs each
    pub needed: &'static [(&'static str, &'static str, &'static str, &'static str)],
    // whether the mapping gate maps its design to this library; the
    // corner samples of CI hold sdfxtp_1 alone, which cannot map it
    pub mapped: bool,
    // pipelines of tests/cases/pipelines timed on this library and corner
    // by the timed-path gate
    pub pipelines: &'static [&'static str],
}

// The CI sample at the typical corner: the hd cells of the pipelines, and
// the hdll twins of the logic cells, which carry the CDL conversion and the
// hdll header on every landing and give the mapping gate three logic cells.
// The SCE arcs wait for the full run, and the D setup and SCD tables of
// sdfxtp_1 are needed by the timed paths and by fault F3.
pub const CI_SAMPLE: Sample = Sample {
    library: kit::HD,
    short: "hd",
    corner: "tt_025C_1v80",
    cells: &["inv_1", "nand2_1", "a21oi_1", "sdfxtp_1", "dlxtp_1", "sdlclkp_4"],
    surface_rounds: 1,
    caps: Caps::CI,
    later: &[("sdfxtp_1", "SCE"), ("sdlclkp_4", "SCE")],
    needed: &[
        ("sdfxtp_1", "D", "setup_rising", "the timed paths"),
        ("sdfxtp_1", "SCD", "setup_rising", "fault F3"),
        ("sdfxtp_1", "SCD", "hold_rising", "fault F3"),
    ],
    mapped: true,
    pipelines: &["scan_nand"],
};

pub const CI_HDLL: Sample = Sample {
    library: kit::HDLL,
    short: "hdll",
    corner: "tt_025C_1v80",
    cells: &["inv_1", "nand2_1", "a21oi_1"],
    surface_rounds: 1,
    caps: Caps::CI,
    later: &[],
    needed: &[],
    mapped: true,
    pipelines: &[],
};

// sdfxtp_1 clock-to-Q and D setup and hold at the automotive corners. At
// -40 C the D setup fall table still missed 2 of its 38 centres after the
// one round of the CI caps, so these tables refine as the full run does.
pub const CI_COLD: Sample = Sample {
    corner: "tt_n40C_1v80",
    cells: &["sdfxtp_1"],
    surface_rounds: 2,
    caps: Caps::FULL,
    later: &[("sdfxtp_1", "SCD"), ("sdfxtp_1", "SCE")],
    needed: &[],
    mapped: false,
    pipelines: &[],
    ..CI_SAMPLE
};

pub const CI_HOT: Sample = Sample { corner: "tt_125C_1v80", ..CI_COLD };

pub const CI_SAMPLES: [Sample; 4] = [CI_SAMPLE, CI_HDLL, CI_COLD, CI_HOT];

// The release run of the cells built so far, at every corner of the release.
pub const RELEASE_CORNERS: [&str; 4] = ["tt_025C_1v80", "tt_100C_1v80", "tt_n40C_1v80", "tt_125C_1v80"];

pub const FULL_SAMPLE: Sample = Sample {
    library: kit::HD,
    short: "hd",
    corner: "tt_025C_1v80",
    cells: &["inv_1", "nand2_1", "a21oi_1", "sdfxtp_1", "sdfrtp_2", "dlxtp_1", "sdlclkp_4"],
    surface_rounds: 2,
    caps: Caps::FULL,
    later: &[],
    needed: &[],
    mapped: true,
    pipelines: &["scan_nand", "scan_aoi"],
};

pub const FULL_HDLL: Sample = Sample {
    library: kit::HDLL,
    short: "hdll",
    cells: &["inv_1", "nand2_1", "a21oi_1", "sdfxtp_1", "sdfrtp_2", "sdlclkp_4"],
    ..FULL_SAMPLE
};

// both libraries at every release corner, the typical corner first
pub fn full_samples() -> Vec<Sample> {
    RELEASE_CORNERS
        .iter()
        .flat_map(|corner| [FULL_SAMPLE, FULL_HDLL].map(|sample| Sample { corner, ..sample }))
        .collect()
}

// delay grid of the first pass, and the constraint grid
pub const DELAY_SLEWS: (f64, f64, usize) = (0.01e-9, 1.5e-9, 8);
pub const DELAY_LOAD_LOW: f64 = 0.5e-15;
pub const DELAY_LOADS: usize = 8;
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
    let header = kit.corner_header(library, corner)?;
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

impl Job {
    fn cell(&self) -> usize {
        match self {
            Job::Delay { cell, .. } | Job::Constraint { cell, .. } | Job::Capacitance { cell } => *cell,
        }
    }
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
    // the side states of each constraint table by (arc, check, data rising)
    surfaces: BTreeMap<SurfaceKey, SurfaceTable>,
    surface_failures: BTreeMap<SurfaceKey, String>,
    surfaces_summary: Vec<crate::results::SurfaceSummary>,
    // constraint work of each check
    check_counts: BTreeMap<Check, Counts>,
    left_out: Vec<LeftOut>,
}

type SurfaceKey = (usize, Check, bool);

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

fn run_jobs(setup: &Setup, work: &[CellWork], jobs: Vec<Job>, label: &str, progress: &Mutex<Progress>) -> Vec<(Job, Outcome, Counts)> {
    progress.lock().unwrap().start(label, jobs.len());
    jobs.into_par_iter()
        .enumerate()
        .map(|(number, job)| {
            let (outcome, counts) = run_job(setup, work, &job, &format!("{}_{number}", label.replace(' ', "_")));
            progress::report(progress, &work[job.cell()].spec.name, &counts);
            (job, outcome, counts)
        })
        .collect()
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
        Job::Constraint { cell, arc, side, check, tables } => {
            let cell = &work[*cell];
            let variant = cell.spec.check_variant(&cell.spec.constraints[*arc], check.timing_type(), *side);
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

fn table_name(check: Check, rising: bool) -> (&'static str, &'static str) {
    (check.timing_type(), if rising { "rise_constraint" } else { "fall_constraint" })
}

pub fn setup_for(paths: &Paths, kit: &Kit, library: &str, corner: &str) -> Result<Setup> {
    let header = load_header(paths, library, corner)?;
    let runs = paths.build.join("runs");
    std::fs::create_dir_all(&runs)?;
    let corner = Corner::parse(corner)?;
    let runs = runs.canonicalize()?;
    Ok(Setup {
        models: kit.write_model_section(&corner.process, &runs)?,
        header,
        corner,
        runs,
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

// A cell's work, without the constraint pins in `later`.
fn cell_work(paths: &Paths, library: &str, short: &str, later: &[(&str, &str)]) -> Result<CellWork> {
    let (mut spec, kit_cell) = load_cell(paths, library, short)?;
    spec.constraints.retain(|arc| !later.contains(&(short, arc.pin.as_str())));
    let netlist = std::fs::read_to_string(&kit_cell.netlist)?;
    let slews = grid::geometric(DELAY_SLEWS.0, DELAY_SLEWS.1, DELAY_SLEWS.2)?;
    let max_load = spec.outputs[0].max_capacitance * 1e-12;
    let loads = grid::geometric(DELAY_LOAD_LOW, max_load, DELAY_LOADS)?;
    let arcs = spec.delays.len();
    let mut surfaces = BTreeMap::new();
    for (arc, description) in spec.constraints.iter().enumerate() {
        for timing_type in &description.timing_types {
            let check = Check::parse(timing_type)?;
            for rising in constraint::data_edges(&spec, description, check)? {
                surfaces.insert((arc, check, rising), SurfaceTable::new(spec.check_variants(description, timing_type)?.len()));
            }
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
        surfaces,
        surface_failures: BTreeMap::new(),
        surfaces_summary: Vec::new(),
        check_counts: BTreeMap::new(),
        left_out: Vec::new(),
    })
}

pub fn measure_step(paths: &Paths, kit: &Kit, sample: &Sample, workers: usize) -> Result<Counts> {
    let setup = setup_for(paths, kit, sample.library, sample.corner)?;
    let mut work = Vec::new();
    for short in sample.cells {
        work.push(cell_work(paths, sample.library, short, sample.later)?);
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
            surfaces: cell.surfaces_summary,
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
    let mut cell = cell_work(paths, sample.library, short, sample.later)?;
    ensure!(!cell.spec.delays.is_empty(), "{short} has no delay arc");
    cell.spec.constraints.clear();
    cell.surfaces.clear();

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
    let progress = Mutex::new(Progress::new("measure", sample.library));
    let pass = |work: &mut [CellWork], jobs: Vec<Job>, label: &str, kind: Pass, ledger: &mut Ledger| -> Result<()> {
        if jobs.is_empty() {
            return Ok(());
        }
        let outcomes = run_jobs(setup, work, jobs, label, &progress);
        book(ledger, label, &outcomes);
        absorb(work, outcomes, kind)
    };

    // first pass
    let mut jobs = Vec::new();
    for (index, cell) in work.iter().enumerate() {
        for arc in 0..cell.spec.delays.len() {
            let (slews, loads) = &cell.grids[arc];
            let points = slews.iter().flat_map(|slew| loads.iter().map(move |load| (*slew, *load))).collect();
            jobs.extend(delay_jobs(index, arc, points));
        }
        jobs.extend(surface_first_jobs(cell, index));
        if capacitance {
            jobs.push(Job::Capacitance { cell: index });
        }
    }
    pass(work, jobs, "first pass", Pass::First, &mut ledger)?;
    for cell in work.iter_mut() {
        cell.first_pass_transients = cell.counts.transients;
    }

    // refinement of delay tables, and centre checks and refinement of
    // constraint surfaces
    for round in 1..=REFINE_ROUNDS.max(sample.surface_rounds) {
        let delays = round <= REFINE_ROUNDS;
        let surfaces = round <= sample.surface_rounds;
        let mut jobs = Vec::new();
        for (index, cell) in work.iter_mut().enumerate() {
            if delays && !cell.failures.iter().any(|failure| failure.starts_with("delay")) {
                for arc in 0..cell.spec.delays.len() {
                    let (slews, loads) = &cell.grids[arc];
                    let points: Vec<(f64, f64)> = grid::midpoints(slews)
                        .iter()
                        .flat_map(|slew| grid::midpoints(loads).into_iter().map(move |load| (*slew, load)))
                        .filter(|(slew, load)| !cell.delays[arc].contains_key(&key(*slew, *load)))
                        .collect();
                    jobs.extend(delay_jobs(index, arc, points));
                }
            }
            if surfaces {
                jobs.extend(surface_centre_jobs(cell, index));
            }
        }
        pass(work, jobs, &format!("centres {round}"), Pass::Centres, &mut ledger)?;
        if surfaces {
            let mut jobs = Vec::new();
            for (index, cell) in work.iter_mut().enumerate() {
                surface_update(cell, false);
                jobs.extend(surface_bisect_jobs(cell, index));
            }
            pass(work, jobs, &format!("bisect {round}"), Pass::Centres, &mut ledger)?;
            work.iter_mut().for_each(|cell| surface_update(cell, true));
        }
        let mut jobs = Vec::new();
        for (index, cell) in work.iter_mut().enumerate() {
            if delays {
                for arc in 0..cell.spec.delays.len() {
                    if let Some(points) = refine(cell, arc, round)? {
                        jobs.extend(delay_jobs(index, arc, points));
                    }
                }
            }
            if surfaces {
                jobs.extend(surface_refine_jobs(cell, index, sample.caps, round));
            }
        }
        pass(work, jobs, &format!("refine {round}"), Pass::Refine, &mut ledger)?;
    }

    // every centre of the final grids: delay centres against the arc bound,
    // constraint centres by two trials, and a bisection of each miss
    let mut jobs = Vec::new();
    for (index, cell) in work.iter_mut().enumerate() {
        jobs.extend(surface_centre_jobs(cell, index));
        if cell.failures.iter().any(|failure| failure.starts_with("delay")) {
            continue;
        }
        for arc in 0..cell.spec.delays.len() {
            jobs.extend(delay_jobs(index, arc, unmeasured_centres(cell, arc)));
        }
    }
    pass(work, jobs, "verify", Pass::Centres, &mut ledger)?;
    let mut jobs = Vec::new();
    for (index, cell) in work.iter_mut().enumerate() {
        surface_update(cell, false);
        jobs.extend(surface_bisect_jobs(cell, index));
    }
    pass(work, jobs, "verify bisect", Pass::Centres, &mut ledger)?;
    for cell in work.iter_mut() {
        surface_update(cell, true);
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
                work.check_counts.entry(check).or_default().add(&counts);
                for (table, result) in tables.iter().zip(results) {
                    let key = (arc, check, table.data_rising);
                    let stored = result.and_then(|values| {
                        let surface = work.surfaces.get_mut(&key).ok_or_else(|| anyhow::anyhow!("no surface for the table"))?;
                        for (row, clock) in values.index_1.iter().enumerate() {
                            for (column, data) in values.index_2.iter().enumerate() {
                                let value = values.values[row][column];
                                if table.allowed.is_some() {
                                    surface.record_trials(side, *clock, *data, constraint::trials_of(value)?)?;
                                } else {
                                    surface.record(side, *clock, *data, value)?;
                                }
                            }
                        }
                        Ok(())
                    });
                    if let Err(error) = stored {
                        fail_surface(work, key, error.context(format!("side state {side}")));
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
// Constraint surfaces
// ---------------------------------------------------------------------------

fn describe_arc(arc: &crate::cells::ConstraintArc) -> String {
    match &arc.when {
        Some(when) => format!("{} when {when}", arc.pin),
        None => arc.pin.clone(),
    }
}

fn surface_name(cell: &CellWork, key: &SurfaceKey) -> String {
    let (arc, check, rising) = *key;
    let (timing_type, table_kind) = table_name(check, rising);
    format!("{} {timing_type} {table_kind}", describe_arc(&cell.spec.constraints[arc]))
}

fn surface_failed(cell: &CellWork, key: &SurfaceKey) -> bool {
    cell.surface_failures.contains_key(key)
}

// A failed measurement fails the cell; a written grid that cannot follow
// its fits is a miss of the table alone.
fn fail_surface(cell: &mut CellWork, key: SurfaceKey, error: anyhow::Error) {
    let name = surface_name(cell, &key);
    if error.downcast_ref::<surface::GridMiss>().is_none() {
        cell.failures.push(format!("constraint {name}: {error:#}"));
    }
    cell.surface_failures.entry(key).or_insert(format!("{error:#}"));
}

// A point of a deck: its slews, its predicted or written value, and for a
// two-trial check its allowed error.
type DeckPoint = ((f64, f64), Option<f64>, Option<f64>);

// Points of one side state and edge as decks' tables, one a clock slew.
fn row_tables(check: Check, rising: bool, points: &[DeckPoint]) -> Vec<ConstraintTable> {
    let mut rows: BTreeMap<u64, Vec<DeckPoint>> = BTreeMap::new();
    for point in points {
        rows.entry(point.0.0.to_bits()).or_default().push(*point);
    }
    let mut ordered: Vec<Vec<DeckPoint>> = rows.into_values().collect();
    ordered.sort_by(|a, b| a[0].0.0.total_cmp(&b[0].0.0));
    let mut tables = Vec::new();
    for mut row in ordered {
        row.sort_by(|a, b| a.0.1.total_cmp(&b.0.1));
        let data: Vec<f64> = row.iter().map(|point| point.0.1).collect();
        let mut table = ConstraintTable::new(check, rising, &[row[0].0.0], &data);
        if row.iter().all(|point| point.1.is_some()) {
            table.guesses = Some(vec![row.iter().map(|point| point.1.unwrap()).collect()]);
        }
        if row.iter().all(|point| point.2.is_some()) {
            table.allowed = Some(vec![row.iter().map(|point| point.2.unwrap()).collect()]);
        }
        tables.push(table);
    }
    tables
}

// Decks of the points gathered for each arc, side state and check, both
// data edges in one deck.
fn point_jobs(index: usize, gathered: BTreeMap<(usize, usize, Check), Vec<(bool, Vec<DeckPoint>)>>) -> Vec<Job> {
    let mut jobs = Vec::new();
    for ((arc, side, check), edges) in gathered {
        let mut tables = Vec::new();
        for (rising, points) in edges {
            tables.extend(row_tables(check, rising, &points));
        }
        if !tables.is_empty() {
            jobs.push(Job::Constraint { cell: index, arc, side, check, tables });
        }
    }
    jobs
}

// The measured grid of every side state, one deck a state and edge.
fn surface_first_jobs(cell: &CellWork, index: usize) -> Vec<Job> {
    let mut jobs = Vec::new();
    for (&(arc, check, rising), table) in &cell.surfaces {
        for (side, grid) in table.states.iter().enumerate() {
            jobs.push(Job::Constraint { cell: index, arc, side, check, tables: vec![ConstraintTable::new(check, rising, &grid.clocks, &grid.data)] });
        }
    }
    jobs
}

// Two trials at every centre not checked yet, at every side state.
fn surface_centre_jobs(cell: &mut CellWork, index: usize) -> Vec<Job> {
    let mut gathered: BTreeMap<(usize, usize, Check), Vec<(bool, Vec<DeckPoint>)>> = BTreeMap::new();
    let keys: Vec<SurfaceKey> = cell.surfaces.keys().copied().collect();
    for key in keys {
        if surface_failed(cell, &key) {
            continue;
        }
        let centres = match cell.surfaces[&key].unchecked() {
            Ok(centres) => centres,
            Err(error) => {
                fail_surface(cell, key, error);
                continue;
            }
        };
        if centres.is_empty() {
            continue;
        }
        let points: Vec<DeckPoint> = centres.iter().map(|centre| ((centre.clock, centre.data), Some(centre.written), Some(centre.allowed))).collect();
        let (arc, check, rising) = key;
        for side in 0..cell.surfaces[&key].states.len() {
            gathered.entry((arc, side, check)).or_default().push((rising, points.clone()));
        }
        cell.surfaces.get_mut(&key).unwrap().start_check(centres);
    }
    point_jobs(index, gathered)
}

// A bisection of every side state at each missed centre, from its own fit.
fn surface_bisect_jobs(cell: &mut CellWork, index: usize) -> Vec<Job> {
    let mut gathered: BTreeMap<(usize, usize, Check), Vec<(bool, Vec<DeckPoint>)>> = BTreeMap::new();
    let keys: Vec<SurfaceKey> = cell.surfaces.keys().copied().collect();
    for key in keys {
        if surface_failed(cell, &key) {
            continue;
        }
        let table = &cell.surfaces[&key];
        let missed = table.to_bisect();
        if missed.is_empty() {
            continue;
        }
        let fits = match table.fits() {
            Ok(fits) => fits,
            Err(error) => {
                fail_surface(cell, key, error);
                continue;
            }
        };
        let (arc, check, rising) = key;
        let mut failed = None;
        for (side, fit) in fits.iter().enumerate() {
            let mut points = Vec::new();
            for centre in &missed {
                match fit.value(centre.clock, centre.data) {
                    Ok(value) => points.push(((centre.clock, centre.data), Some(value), None)),
                    Err(error) => failed = Some(error),
                }
            }
            gathered.entry((arc, side, check)).or_default().push((rising, points));
        }
        if let Some(error) = failed {
            fail_surface(cell, key, error);
        }
    }
    point_jobs(index, gathered)
}

// New measured indices at the missed centres, within the caps, and their
// points from each state's present fit.
fn surface_refine_jobs(cell: &mut CellWork, index: usize, caps: surface::Caps, round: usize) -> Vec<Job> {
    let mut gathered: BTreeMap<(usize, usize, Check), Vec<(bool, Vec<DeckPoint>)>> = BTreeMap::new();
    let keys: Vec<SurfaceKey> = cell.surfaces.keys().copied().collect();
    for key in keys {
        if surface_failed(cell, &key) || cell.surfaces[&key].misses().is_empty() {
            continue;
        }
        let name = surface_name(cell, &key);
        let before: Vec<(usize, usize)> = cell.surfaces[&key].states.iter().map(|grid| (grid.clocks.len(), grid.data.len())).collect();
        let points = match cell.surfaces.get_mut(&key).unwrap().refine(caps) {
            Ok(points) => points,
            Err(error) => {
                fail_surface(cell, key, error);
                continue;
            }
        };
        let after: Vec<(usize, usize)> = cell.surfaces[&key].states.iter().map(|grid| (grid.clocks.len(), grid.data.len())).collect();
        if before == after {
            cell.notes.push(format!("round {round} {name}: refinement stopped at its caps"));
            continue;
        }
        cell.notes.push(format!("round {round} {name}: measured grids {after:?} after refinement"));
        let (arc, check, rising) = key;
        for (side, predicted) in points {
            let points = predicted.into_iter().map(|(point, value)| (point, Some(value), None)).collect();
            gathered.entry((arc, side, check)).or_default().push((rising, points));
        }
    }
    point_jobs(index, gathered)
}

// Judge the centres whose trials came back, or take the larger bisected
// value at each missed one.
fn surface_update(cell: &mut CellWork, bisected: bool) {
    let keys: Vec<SurfaceKey> = cell.surfaces.keys().copied().collect();
    for key in keys {
        if surface_failed(cell, &key) {
            continue;
        }
        let table = cell.surfaces.get_mut(&key).unwrap();
        let result = if bisected { table.settle() } else { table.judge() };
        if let Err(error) = result {
            fail_surface(cell, key, error);
        }
    }
}

fn summary(arc: ArcKey, table_kind: &str, table: &SurfaceTable, written: Option<&Table>) -> SurfaceSummary {
    SurfaceSummary {
        arc,
        table: table_kind.to_string(),
        clock_slews: table.states.iter().map(|grid| grid.clocks.clone()).collect(),
        data_slews: table.states.iter().map(|grid| grid.data.clone()).collect(),
        measured: table.states.iter().map(|grid| grid.table().map(|table| table.values).unwrap_or_default()).collect(),
        written: written.map(|table| (table.index_1.len(), table.index_2.len())),
        departure: table.written().map(|written| written.departure).unwrap_or(f64::NAN),
        rounds: table.rounds,
        centres: table.centres.len(),
        missed: table.centres.iter().filter(|centre| centre.passed == Some(false)).count(),
        bisected: table
            .bisected
            .iter()
            .map(|(round, centre)| BisectedCentre {
                round: *round,
                clock_slew: centre.clock,
                data_slew: centre.data,
                written: centre.written,
                measured: centre.measured.unwrap_or(f64::NAN),
                allowed: centre.allowed,
            })
            .collect(),
    }
}

fn describe_centre(centre: &surface::CentreCheck) -> String {
    let error = centre.error().unwrap_or(f64::NAN);
    format!(
        "centre at clock slew {:.4} ns data slew {:.4} ns: written {:.2} ps, ngspice {:.2} ps, error {:.2} ps against {:.2} ps allowed ({:.2} of it)",
        centre.clock * 1e9,
        centre.data * 1e9,
        centre.written * 1e12,
        centre.measured.unwrap_or(f64::NAN) * 1e12,
        error * 1e12,
        centre.allowed * 1e12,
        error / centre.allowed
    )
}

// Written tables of every constraint arc whose surfaces passed their
// centres; an arc with a missed table is left out with its worst centre.
fn constraint_results(cell: &mut CellWork) {
    if cell.failures.iter().any(|failure| failure.starts_with("constraint")) {
        return;
    }
    let mut written: BTreeMap<SurfaceKey, Table> = BTreeMap::new();
    let keys: Vec<SurfaceKey> = cell.surfaces.keys().copied().collect();
    for key in keys {
        let name = surface_name(cell, &key);
        let table = &cell.surfaces[&key];
        let (arc, check, rising) = key;
        let (timing_type, table_kind) = table_name(check, rising);
        let outcome = match cell.surface_failures.get(&key) {
            Some(reason) => Err(anyhow::anyhow!("{reason}")),
            None => table.passes().and_then(|passes| Ok((passes, table.written()?))),
        };
        if let Ok((_, written)) = &outcome {
            if written.capped {
                cell.notes.push(format!("final {name}: written grid stopped at {} indices an axis, {:.3} ps from the fit, taken from the allowed error", surface::MAX_WRITTEN, written.departure * 1e12));
            }
        }
        let outcome = outcome.map(|(passes, written)| (passes, written.table));
        let described = &cell.spec.constraints[arc];
        let arc_key = ArcKey {
            cell: cell.spec.name.clone(),
            pin: described.pin.clone(),
            related_pin: described.related_pin.clone(),
            timing_type: timing_type.to_string(),
            when: described.when.clone(),
        };
        let summary = summary(arc_key.clone(), table_kind, table, outcome.as_ref().ok().map(|(_, table)| table));
        cell.surfaces_summary.push(summary);
        match outcome {
            Ok((true, table)) => {
                cell.notes.push(format!("final {name}: every centre within the allowed error, written {} by {}", table.index_1.len(), table.index_2.len()));
                written.insert(key, table);
            }
            Ok((false, _)) => {
                let misses = cell.surfaces[&key].misses();
                let worst = misses.iter().max_by(|a, b| (a.error().unwrap_or(f64::INFINITY) / a.allowed).total_cmp(&(b.error().unwrap_or(f64::INFINITY) / b.allowed)));
                let reason = match worst {
                    Some(centre) => format!("{table_kind}: {} of {} centres missed after {} rounds, worst {}", misses.len(), cell.surfaces[&key].centres.len(), cell.surfaces[&key].rounds, describe_centre(centre)),
                    None => format!("{table_kind}: missed with no centre recorded"),
                };
                cell.notes.push(format!("final {name}: {reason}"));
                match cell.left_out.iter_mut().find(|left| left.arc == arc_key) {
                    Some(left) => left.reason.push_str(&format!("; {reason}")),
                    None => cell.left_out.push(LeftOut { arc: arc_key, reason }),
                }
            }
            Err(error) => {
                let reason = format!("{table_kind}: {error:#}");
                cell.notes.push(format!("final {name}: {reason}"));
                match cell.left_out.iter_mut().find(|left| left.arc == arc_key) {
                    Some(left) => left.reason.push_str(&format!("; {reason}")),
                    None => cell.left_out.push(LeftOut { arc: arc_key, reason }),
                }
            }
        }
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
            for (&(table_arc, table_check, rising), table) in &written {
                if table_arc == arc && table_check == check {
                    tables.insert(table_name(check, rising).1.to_string(), table.clone());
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

// One side state of sdfxtp_1 D (SCE and SCD low), its setup and hold rise
// tables, through the CI's surface method under build/bench, counted as
// the flow counts them.
pub fn bench_step(root: &Path, kit: &Kit, workers: usize) -> Result<BenchReport> {
    let sample = Sample { surface_rounds: 1, caps: Caps::CI, later: &[], needed: &[], ..CI_SAMPLE };
    let paths = Paths { build: root.join("build").join("bench"), cells: root.join("cells"), reports: root.join("build").join("bench") };
    kit_cell(&paths, kit, sample.library, BENCH_CELL)?;
    kit_header(&paths, kit, sample.library, sample.corner)?;
    let setup = setup_for(&paths, kit, sample.library, sample.corner)?;
    let mut cell = cell_work(&paths, sample.library, BENCH_CELL, &[])?;

    // one session that loads the models and runs nothing
    let empty = delay::header(&setup, &cell.spec, &cell.deck, "load", "", "v(q)", 1e-15, "")?;
    let load = ngspice::run(&setup.runs.join("load"), "load", &empty, 0)?;

    let mut arc = cell.spec.constraints.iter().find(|arc| arc.pin == "D").cloned().ok_or_else(|| anyhow::anyhow!("{} has no D constraint", cell.spec.name))?;
    arc.sides.truncate(1);
    cell.spec.delays.clear();
    cell.spec.constraints = vec![arc];
    cell.surfaces = [Check::Setup, Check::Hold].into_iter().map(|check| ((0, check, true), SurfaceTable::new(1))).collect();

    let pool = rayon::ThreadPoolBuilder::new().num_threads(workers).build()?;
    let mut work = vec![cell];
    let ledger = pool.install(|| measure_all(&setup, &sample, &mut work, false))?;
    std::fs::write(paths.build.join("ledger.json"), serde_json::to_string_pretty(&ledger)? + "\n")?;
    let cell = work.remove(0);
    let measured: BTreeMap<String, Vec<Table>> = cell
        .surfaces
        .iter()
        .map(|(key, table)| (surface_name(&cell, key), table.states.iter().filter_map(|grid| grid.table().ok()).collect()))
        .collect();
    std::fs::write(paths.build.join("measured.json"), serde_json::to_string_pretty(&measured)? + "\n")?;
    let mut lines = Vec::new();
    for check in [Check::Setup, Check::Hold] {
        let table = &cell.surfaces[&(0, check, true)];
        lines.push(BenchLine {
            work: format!("D {} rise_constraint, SCE and SCD low", check.timing_type()),
            points: table.states[0].values.len() as u64,
            counts: cell.check_counts.get(&check).cloned().unwrap_or_default(),
        });
    }
    let report = BenchReport {
        cell: cell.spec.name.clone(),
        corner: sample.corner.to_string(),
        workers,
        load_seconds: load.counts.cpu_seconds,
        lines,
        tables: cell.arcs,
        failures: cell.failures.into_iter().chain(cell.left_out.iter().map(|left| format!("{} left out: {}", left.arc, left.reason))).collect(),
    };
    std::fs::write(paths.build.join("bench.json"), serde_json::to_string_pretty(&report)? + "\n")?;
    Ok(report)
}

// ---------------------------------------------------------------------------
// Needed arcs
// ---------------------------------------------------------------------------

// Needed arcs that the written library lacks, each with the check that
// cannot run without it and the reason it is missing. An arc counts when
// its cell has no failure, it is measured with every table, and neither
// the measurement nor the gate left it out.
pub fn missing_needed(sample: &Sample, results: &[CellResult], gate_misses: &[ArcKey]) -> Vec<String> {
    let mut missing = Vec::new();
    for (short, pin, timing_type, check) in sample.needed {
        let cell = format!("{}__{short}", sample.library);
        let reason = match results.iter().find(|result| result.cell == cell) {
            None => "its cell has no results".to_string(),
            Some(result) if !result.failures.is_empty() => format!("its cell failed: {}", result.failures.join("; ")),
            Some(result) => {
                let matches = |key: &ArcKey| key.cell == cell && key.pin == *pin && key.timing_type == *timing_type;
                if let Some(left) = result.left_out.iter().find(|left| matches(&left.arc)) {
                    format!("left out: {}", left.reason)
                } else if let Some(key) = gate_misses.iter().find(|key| matches(key)) {
                    format!("{key} missed the unseen-point gate")
                } else if !result.arcs.iter().any(|arc| arc.pin == *pin && arc.timing_type == *timing_type && arc.tables.len() == 2) {
                    "not measured".to_string()
                } else {
                    continue;
                }
            }
        };
        missing.push(format!("{cell} {pin} {timing_type} is needed by {check}, which cannot run: {reason}"));
    }
    missing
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

// Every arc left out of the sample's library, by the gate or by its own
// measurement, as its pending key and reason.
pub fn left_out(paths: &Paths, sample: &Sample, gate_misses: &[(ArcKey, String)]) -> Result<Vec<(String, String)>> {
    let mut left: Vec<(ArcKey, String)> = gate_misses.to_vec();
    for short in sample.cells {
        let result = CellResult::load(&paths.results(sample.library, sample.corner, &format!("{}__{short}", sample.library)))?;
        left.extend(result.left_out.into_iter().map(|item| (item.arc, item.reason)));
    }
    Ok(left.into_iter().map(|(key, reason)| (key.pending_key(sample.corner), reason)).collect())
}

// The arcs of `left` whose key is not on the pending list.
pub fn not_pending(left: Vec<(String, String)>, pending: &Path) -> Result<Vec<(String, String)>> {
    let text = std::fs::read_to_string(pending).with_context(|| format!("reading {}", pending.display()))?;
    let keys: Vec<&str> = text
        .lines()
        .map(str::trim)
        .filter(|line| !line.is_empty() && !line.starts_with('#'))
        .filter_map(|line| line.split_whitespace().next())
        .collect();
    Ok(left.into_iter().filter(|(key, _)| !keys.contains(&key.as_str())).collect())
}
