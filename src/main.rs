// ---------------------------------------------------------------------------
// main.rs  paceline command line
// ---------------------------------------------------------------------------

use std::path::PathBuf;
use std::time::Instant;

use anyhow::{Result, bail};
use clap::{Parser, Subcommand};

use paceline::flow::{self, CI_SAMPLES, Paths, Sample};
use paceline::kit::{KIT_NAME, Kit};
use paceline::results::ArcKey;
use paceline::unseen::{Comparison, describe};

// the fixed point list of the unseen-point gate, from the project's root
const UNSEEN_POINTS: &str = "tests/cases/unseen/points.toml";
// the design of the mapping gate
const MAPPING_DESIGN: &str = "tests/cases/mapping/mapping.v";
// and the points of the cells that only the release run measures
const RELEASE_POINTS: &str = "tests/cases/unseen/release.toml";

#[derive(Parser)]
#[command(name = "paceline", about = "Characterise sky130 sequential cells with ngspice and write Liberty")]
struct Cli {
    // project root holding cells/ and build/
    #[arg(long, default_value = ".")]
    root: PathBuf,
    // ngspice workers; 0 takes one a core
    #[arg(long, default_value_t = 0)]
    workers: usize,
    /// The release run: every built cell, under build/full
    #[arg(long, global = true)]
    full: bool,
    /// Only the samples of this library, e.g. sky130_fd_sc_hdll
    #[arg(long, global = true)]
    library: Option<String>,
    /// Only the samples of this corner, e.g. tt_n40C_1v80
    #[arg(long, global = true)]
    corner: Option<String>,
    #[command(subcommand)]
    command: Step,
}

#[derive(Subcommand)]
enum Step {
    /// Read netlists, areas, headers and twins from the kit
    Kit,
    /// Run the ngspice decks of the sample
    Measure,
    /// Write Liberty from the stored results
    Liberty,
    /// Write the library from the stored results, run the unseen-point gate
    /// and leave out what misses
    Gate,
    /// Run the kit, measure and gate steps in turn, then the mapping gate
    Flow,
    /// Map the mapping design with Yosys to every library written at a
    /// corner, then link and time it with OpenSTA
    Map,
    /// Compare OpenSTA's lookups with direct runs at the fixed unseen points
    Unseen {
        /// only the arcs of these pins, comma separated
        #[arg(long, value_delimiter = ',')]
        pins: Vec<String>,
    },
    /// Read one cell from the kit again and measure its delay arcs alone,
    /// keeping its stored constraints and capacitances
    Remeasure {
        /// cell name without its library prefix, e.g. sdfxtp_1
        cell: String,
    },
    /// Time the sdfxtp_1 D setup table and one delay arc alone
    Bench,
    /// Measure the dense constraint tables of the surface study, fit their
    /// subsets and write reports/constraint-surfaces.md
    Study {
        /// write the report from the tables stored in this folder, with no new runs
        #[arg(long)]
        from: Option<PathBuf>,
    },
    /// Sweep hd inv_1 and sdfxtp_1 from -40 C to 150 C, read the model
    /// cards' temperature terms and write reports/temperature.md
    Temperature,
    /// Pipeline mean, sigma and yield at a target delay from stage statistics
    Yield {
        /// stage names, means and sigmas in ps, and their correlation matrix
        stages: PathBuf,
        /// target delay, ps
        #[arg(long)]
        target: f64,
        /// a stage report of `paceline stages`, whose larger ngspice delay
        /// of each stage's two edges replaces the file's means
        #[arg(long)]
        means: Option<PathBuf>,
    },
    /// Least target delay that each stage allows for a target yield
    Bound {
        /// stage names, means and sigmas in ps, and their correlation matrix
        stages: PathBuf,
        /// target yield, a probability strictly between 0 and 1
        #[arg(long = "yield")]
        target_yield: f64,
    },
    /// OpenSTA stage delays of a pipeline against whole-path ngspice runs,
    /// on the written library of every chosen sample that times it
    Stages {
        /// a pipeline of tests/cases/pipelines, such as scan_nand
        pipeline: String,
    },
    /// Worst difference of each table kind between two Liberty files
    Compare {
        /// Liberty written before the change
        old: PathBuf,
        /// Liberty written after the change
        new: PathBuf,
    },
}

fn main() -> Result<()> {
    let cli = Cli::parse();
    // the yield method reads no sample
    match &cli.command {
        Step::Yield { stages, target, means } => return pipeline_yield(stages, *target, means.as_deref()),
        Step::Bound { stages, target_yield } => return bound(stages, *target_yield),
        _ => {}
    }
    let (paths, samples, lists, generator) = if cli.full {
        (Paths::full(&cli.root), flow::full_samples(), vec![cli.root.join(UNSEEN_POINTS), cli.root.join(RELEASE_POINTS)], "paceline flow --full")
    } else {
        (Paths::new(&cli.root), CI_SAMPLES.to_vec(), vec![cli.root.join(UNSEEN_POINTS)], "paceline flow")
    };
    let chosen: Vec<&Sample> = samples
        .iter()
        .filter(|sample| cli.library.as_deref().is_none_or(|library| sample.library == library))
        .filter(|sample| cli.corner.as_deref().is_none_or(|corner| sample.corner == corner))
        .collect();
    if chosen.is_empty() {
        bail!("no sample of library {} at corner {}", cli.library.as_deref().unwrap_or("any"), cli.corner.as_deref().unwrap_or("any"));
    }
    let samples = chosen;
    let workers = if cli.workers == 0 { std::thread::available_parallelism()?.get() } else { cli.workers };
    let started = Instant::now();
    match cli.command {
        Step::Kit => samples.iter().try_for_each(|sample| kit(&paths, sample))?,
        Step::Measure => samples.iter().try_for_each(|sample| measure(&paths, sample, workers))?,
        Step::Liberty => samples.iter().try_for_each(|sample| liberty(&paths, sample, &[], generator))?,
        Step::Unseen { pins } => {
            let mut misses = 0;
            let mut points = 0;
            for sample in &samples {
                let (count, missed) = unseen(&paths, sample, &lists, &pins, workers)?;
                points += count;
                misses += missed.len();
            }
            if points == 0 {
                bail!("no listed point is on a written arc of the chosen pins {pins:?}");
            }
            if misses > 0 {
                bail!("unseen points: {misses} arcs missed 5 % or 2 ps");
            }
        }
        Step::Remeasure { cell } => {
            let Some(library) = cli.library.as_deref() else { bail!("remeasure needs --library") };
            let sample = samples.iter().find(|sample| sample.cells.contains(&cell.as_str()));
            let Some(sample) = sample else { bail!("no sample of {library} holds {cell}") };
            let kit = Kit::from_env(KIT_NAME)?;
            let counts = flow::remeasure_delays(&paths, &kit, sample, &cell, workers)?;
            eprintln!("remeasure: {cell} delay arcs, {} decks, {} transients, {:.1} CPU minutes", counts.decks, counts.transients, counts.cpu_seconds / 60.0);
        }
        Step::Bench => bench(&cli.root, workers)?,
        Step::Study { from } => study(&cli.root, from.as_deref(), workers)?,
        Step::Compare { old, new } => compare(&old, &new)?,
        Step::Yield { .. } | Step::Bound { .. } => unreachable!("the yield method returns before the samples are chosen"),
        Step::Temperature => temperature(&cli.root, workers)?,
        Step::Flow if cli.full => full_flow(&paths, &samples, &lists, &cli.root, workers, generator)?,
        Step::Flow => {
            for sample in &samples {
                kit(&paths, sample)?;
                measure(&paths, sample, workers)?;
                gate(&paths, sample, &lists, &cli.root, workers, generator)?;
                stages(&paths, sample, sample.pipelines, &cli.root)?;
            }
            map(&paths, &samples, &cli.root)?;
        }
        Step::Map => map(&paths, &samples, &cli.root)?,
        Step::Stages { pipeline } => {
            let timing: Vec<&&Sample> = samples.iter().filter(|sample| sample.pipelines.contains(&pipeline.as_str())).collect();
            if timing.is_empty() {
                bail!("no chosen sample times {pipeline}");
            }
            for sample in timing {
                stages(&paths, sample, &[pipeline.as_str()], &cli.root)?;
            }
        }
        Step::Gate => samples.iter().try_for_each(|sample| gate(&paths, sample, &lists, &cli.root, workers, generator).map(|_| ()))?,
    }
    let names: Vec<String> = samples.iter().map(|sample| format!("{} {}", sample.short, sample.corner)).collect();
    eprintln!("done in {:.1} s for {}", started.elapsed().as_secs_f64(), names.join(", "));
    Ok(())
}

// The release run goes on past a sample that fails, so that every library
// and corner is measured and gated and every pipeline timed, and exits
// non-zero at the end if any sample or timed-path gate failed or an arc was
// left out.
fn full_flow(paths: &Paths, samples: &[&Sample], lists: &[PathBuf], root: &std::path::Path, workers: usize, generator: &str) -> Result<()> {
    let mut failed = Vec::new();
    let mut left_out = Vec::new();
    let mut timed_paths = Vec::new();
    for sample in samples {
        let run = kit(paths, sample).and_then(|_| measure(paths, sample, workers)).and_then(|_| gate(paths, sample, lists, root, workers, generator));
        match run {
            Ok(arcs) => left_out.extend(arcs.into_iter().map(|arc| format!("{} {}: {arc}", sample.short, sample.corner))),
            Err(error) => {
                eprintln!("flow: {} {} failed: {error:#}", sample.short, sample.corner);
                failed.push(format!("{} {}", sample.short, sample.corner));
            }
        }
        // a library that failed is still timed, so that the missing arcs of
        // each pipeline are named
        if let Err(error) = stages(paths, sample, sample.pipelines, root) {
            eprintln!("flow: {error:#}");
            timed_paths.push(format!("{} {} pipelines", sample.short, sample.corner));
        }
    }
    let written: Vec<&Sample> = samples.iter().copied().filter(|sample| !failed.contains(&format!("{} {}", sample.short, sample.corner))).collect();
    failed.extend(timed_paths);
    if let Err(error) = map(paths, &written, root) {
        eprintln!("flow: mapping gate failed: {error:#}");
        failed.push("mapping gate".to_string());
    }
    for arc in &left_out {
        eprintln!("flow: left out {arc}");
    }
    if !failed.is_empty() || !left_out.is_empty() {
        bail!("release run: {} failed ({}), {} arcs left out", failed.len(), failed.join(", "), left_out.len());
    }
    Ok(())
}

// Write the library, run the unseen-point gate, leave out what misses and
// require every arc left out to stand on signoff/pending. Returns the pending
// keys of every arc left out.
fn gate(paths: &Paths, sample: &Sample, lists: &[PathBuf], root: &std::path::Path, workers: usize, generator: &str) -> Result<Vec<String>> {
    liberty(paths, sample, &[], generator)?;
    let (_, misses) = unseen(paths, sample, lists, &[], workers)?;
    let left_out: Vec<(ArcKey, String)> = misses.iter().map(|miss| (miss.arc.clone(), format!("unseen points: {}", describe(miss)))).collect();
    if !left_out.is_empty() {
        liberty(paths, sample, &left_out, generator)?;
    }
    let all_left = flow::left_out(paths, sample, &left_out)?;
    let unlisted = flow::not_pending(all_left.clone(), &root.join("signoff/pending"))?;
    for (key, reason) in &unlisted {
        eprintln!("flow: left out and not on signoff/pending: {key}  {reason}");
    }
    if !unlisted.is_empty() {
        bail!("{} arcs were left out of the library and are not on signoff/pending", unlisted.len());
    }
    let mut results = Vec::new();
    for short in sample.cells {
        results.push(paceline::results::CellResult::load(&paths.results(sample.library, sample.corner, &format!("{}__{short}", sample.library)))?);
    }
    let gate_misses: Vec<ArcKey> = misses.iter().map(|miss| miss.arc.clone()).collect();
    let missing = flow::missing_needed(sample, &results, &gate_misses);
    for line in &missing {
        eprintln!("flow: {line}");
    }
    if !missing.is_empty() {
        bail!("{} needed arcs are not in the {} library", missing.len(), sample.short);
    }
    Ok(all_left.into_iter().map(|(key, _)| key).collect())
}

// The timed-path gate on each named pipeline of the sample: every stage and
// edge of OpenSTA within 10 % of whole-path ngspice. Every pipeline is run
// and printed before a miss or a failure fails the step.
fn stages(paths: &Paths, sample: &Sample, pipelines: &[&str], root: &std::path::Path) -> Result<()> {
    let kit = Kit::from_env(KIT_NAME)?;
    let mut failed = Vec::new();
    for name in pipelines {
        match paceline::stages::time_pipeline(paths, &kit, sample, name, root) {
            Ok(report) => {
                println!("{}", paceline::stages::table(&report));
                if !report.comparison.passed {
                    failed.push(format!("{name} missed 10 %"));
                }
            }
            Err(error) => {
                eprintln!("stages: {name} at {} {} failed: {error:#}", sample.short, sample.corner);
                failed.push(format!("{name} failed"));
            }
        }
    }
    if !failed.is_empty() {
        bail!("timed-path gate at {} {}: {}", sample.short, sample.corner, failed.join(", "));
    }
    Ok(())
}

// The mapping gate on the libraries of each corner, read together.
fn map(paths: &Paths, samples: &[&Sample], root: &std::path::Path) -> Result<()> {
    for sample in samples.iter().filter(|sample| !sample.mapped) {
        println!("mapping: {} {} holds {} alone and is not mapped", sample.short, sample.corner, sample.cells.join(", "));
    }
    let mapped: Vec<&Sample> = samples.iter().copied().filter(|sample| sample.mapped).collect();
    if mapped.is_empty() {
        println!("mapping: no chosen sample is mapped, so the mapping gate has no library to map");
        return Ok(());
    }
    let mut corners: Vec<&str> = mapped.iter().map(|sample| sample.corner).collect();
    corners.sort();
    corners.dedup();
    for corner in corners {
        let libraries: Vec<PathBuf> = mapped.iter().filter(|sample| sample.corner == corner).map(|sample| paths.liberty(sample.short, corner)).collect();
        let folder = paths.build.join("mapping").join(corner);
        let report = paceline::mapping::run(&libraries, &root.join(MAPPING_DESIGN), &folder)?;
        for run in &report.runs {
            let cells: usize = run.cells.iter().map(|cell| cell.count).sum();
            let verdict = if run.passed() { "pass" } else { "FAIL" };
            println!("mapping: {corner} {} on {} libraries: {cells} cells, {} Yosys warnings excused, {verdict}", run.module, run.libraries.len(), run.yosys_excused.len());
        }
        for failure in report.failures() {
            println!("mapping: miss: {failure}");
        }
        if !report.passed() {
            bail!("mapping gate at {corner}: {} runs failed", report.runs.iter().filter(|run| !run.passed()).count());
        }
    }
    Ok(())
}

fn kit(paths: &Paths, sample: &Sample) -> Result<()> {
    let kit = Kit::from_env(KIT_NAME)?;
    flow::kit_step(paths, &kit, sample)?;
    eprintln!("kit: {} cells of {} read", sample.cells.len(), sample.library);
    Ok(())
}

fn measure(paths: &Paths, sample: &Sample, workers: usize) -> Result<()> {
    let kit = Kit::from_env(KIT_NAME)?;
    let counts = flow::measure_step(paths, &kit, sample, workers)?;
    eprintln!(
        "measure: {} decks, {} model loads, {} transients, {:.1} CPU minutes on {} workers",
        counts.decks,
        counts.model_loads,
        counts.transients,
        counts.cpu_seconds / 60.0,
        workers
    );
    Ok(())
}

fn bench(root: &std::path::Path, workers: usize) -> Result<()> {
    let kit = Kit::from_env(KIT_NAME)?;
    let report = flow::bench_step(root, &kit, workers)?;
    println!("bench: {} at {} on {} workers, model load {:.2} CPU s", report.cell, report.corner, report.workers, report.load_seconds);
    println!("| Work | Points | Decks | Transients | Transients a point | CPU s a point | CPU s a transient | Transients a model load |");
    println!("|---|---|---|---|---|---|---|---|");
    for line in &report.lines {
        println!(
            "| {} | {} | {} | {} | {:.2} | {:.3} | {:.4} | {:.1} |",
            line.work,
            line.points,
            line.counts.decks,
            line.counts.transients,
            line.transients_a_point(),
            line.cpu_a_point(),
            line.cpu_a_transient(report.load_seconds),
            line.transients_a_load()
        );
    }
    if !report.failures.is_empty() {
        bail!("bench: {} failures: {}", report.failures.len(), report.failures.join("; "));
    }
    if let Some(line) = report.lines.iter().find(|line| line.points == 0 || line.counts.model_loads == 0 || line.counts.transients == 0) {
        bail!("bench: {} counted no point, model load or transient", line.work);
    }
    Ok(())
}

fn study(root: &std::path::Path, from: Option<&std::path::Path>, workers: usize) -> Result<()> {
    use paceline::study::{self, Commit, RUN_FILE, RunRecord};
    let commit = Commit::of(root)?;
    let (tables, record) = match from {
        Some(folder) => (study::load_folder(folder)?, RunRecord::load(&folder.join(RUN_FILE))?),
        None => study::measure(root, &Kit::from_env(KIT_NAME)?, workers, &commit)?,
    };
    let counts = &record.counts;
    println!(
        "study: {} decks, {} transients, {:.1} CPU minutes, {:.1} wall minutes on {} workers",
        counts.decks,
        counts.transients,
        counts.cpu_seconds / 60.0,
        record.wall_seconds / 60.0,
        record.workers
    );
    let path = study::write_report(root, &tables, &record, &commit, from)?;
    println!("study: wrote {}", path.display());
    Ok(())
}

fn temperature(root: &std::path::Path, workers: usize) -> Result<()> {
    use paceline::temperature;
    let commit = paceline::study::Commit::of(root)?;
    let outcome = temperature::run(root, &Kit::from_env(KIT_NAME)?, workers)?;
    let counts = outcome.counts();
    println!("temperature: {} decks, {} transients, {:.1} CPU s on {} workers", counts.decks, counts.transients, counts.cpu_seconds, outcome.workers);
    for sequence in &outcome.sequences {
        let smoothness = &sequence.smoothness;
        println!(
            "temperature: {}: {:.3} to {:.3} ps, {} with temperature, worst second difference {:.4} ps at {} C against {:.4} ps, {}",
            sequence.label,
            smoothness.lowest_delay * 1e12,
            smoothness.highest_delay * 1e12,
            smoothness.sense(),
            smoothness.worst.1 * 1e12,
            smoothness.worst.0,
            smoothness.limit * 1e12,
            if smoothness.passed() { "pass" } else { "FAIL" }
        );
    }
    let path = temperature::write_report(root, &outcome, &commit)?;
    println!("temperature: wrote {}", path.display());
    let failures = outcome.failures();
    if !failures.is_empty() {
        bail!("temperature: {} checks failed:\n{}", failures.len(), failures.join("\n"));
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Yield method
// ---------------------------------------------------------------------------

fn pipeline_yield(path: &std::path::Path, target: f64, means: Option<&std::path::Path>) -> Result<()> {
    use paceline::stats::{stages::Stages, yields};
    yields::check_target(target)?;
    let mut stages = Stages::load(path)?;
    if let Some(report) = means {
        let nominal = paceline::stages::StageReport::load(report)?.nominal_means()?;
        stages = stages.with_means(&nominal)?;
        let listed: Vec<String> = nominal.iter().map(|mean| format!("{mean:.2}")).collect();
        println!("yield: stage means {} ps from {}", listed.join(", "), report.display());
    }
    let analysis = yields::analyse(&stages, target)?;
    let integral = yields::integral_yield(&stages.stages, &stages.correlation, target);
    let kind = if stages.independent() { "independent" } else { "correlated" };
    println!("yield: {}, {} {kind} stages, target {target:.3} ps", path.display(), stages.count());
    println!("| Model | Mean, ps | Sigma, ps | Yield |");
    println!("|---|---|---|---|");
    println!("| Clark maximum in stage order, Gaussian yield | {:.4} | {:.4} | {:.4} % |", analysis.fold.mean, analysis.fold.sigma, 100.0 * analysis.gaussian);
    println!("| IDD product, equation 6 | | | {:.4} % |", 100.0 * analysis.idd);
    match &integral {
        Ok(estimate) => println!(
            "| multivariate normal integral, seed {} | | | {:.4} % (error {:.1e}, {} blocks) |",
            yields::ORTHANT_SEED,
            100.0 * estimate.value,
            estimate.error,
            estimate.blocks
        ),
        Err(error) => println!("| multivariate normal integral, seed {} | | | failed: {error:#} |", yields::ORTHANT_SEED),
    }
    println!("| compared: equations 11 and 12, independent stages | {:.4} | {:.4} | |", analysis.moments.mean, analysis.moments.sigma);
    let c = analysis.lrr.c.map_or("none, one stage".to_string(), |c| format!("{c:.4} ps"));
    println!("| compared: LRR bound on the mean, equations 13 to 15, c {c} | {:.4} | | |", analysis.lrr.bound);
    integral.map(|_| ())
}

fn bound(path: &std::path::Path, target_yield: f64) -> Result<()> {
    use paceline::stats::{bound, stages::Stages};
    bound::check_yield(target_yield)?;
    let stages = Stages::load(path)?;
    let limits = bound::limits(&stages.stages, target_yield)?;
    let pipeline = bound::pipeline(&limits)?;
    let applies = if stages.independent() { "independent, so the allowed limit for independent stages applies" } else { "correlated, so the allowed limit for any correlation applies" };
    println!("bound: {}, {} stages, target yield {:.4} %; the stages are {applies}", path.display(), stages.count(), 100.0 * target_yield);
    println!("bound: each limit is the least target delay that the stage allows; equation 21 is necessary only");
    println!("| Stage | Mean, ps | Sigma, ps | Necessary, equation 21, ps | Allowed, independent, ps | Allowed, any correlation, ps |");
    println!("|---|---|---|---|---|---|");
    for ((name, stage), limit) in stages.names.iter().zip(&stages.stages).zip(&limits) {
        println!(
            "| {name} | {:.4} | {:.4} | {:.4} | {:.4} | {:.4} |",
            stage.mean, stage.sigma, limit.necessary, limit.independent, limit.any_correlation
        );
    }
    println!("| pipeline | | | {:.4} | {:.4} | {:.4} |", pipeline.necessary, pipeline.independent, pipeline.any_correlation);
    Ok(())
}

fn compare(old: &std::path::Path, new: &std::path::Path) -> Result<()> {
    let report = paceline::compare::compare_files(old, new)?;
    print!("{}", report.markdown());
    Ok(())
}

// Points compared and the misses of one sample.
fn unseen(paths: &Paths, sample: &Sample, lists: &[PathBuf], pins: &[String], workers: usize) -> Result<(usize, Vec<Comparison>)> {
    let kit = Kit::from_env(KIT_NAME)?;
    let report = paceline::unseen::gate(paths, &kit, sample, lists, pins, workers)?;
    println!("unseen: {} {}: {} points, {} transients, {:.1} CPU minutes", sample.short, sample.corner, report.points, report.counts.transients, report.counts.cpu_seconds / 60.0);
    if report.points == 0 {
        println!("unseen: {} {} writes no clock-to-output or constraint arc of the chosen pins", sample.short, sample.corner);
        return Ok((0, report.misses));
    }
    println!("| Class | Worst error, ps | Bound, ps | Share of bound | Where |");
    println!("|---|---|---|---|---|");
    for (class, worst) in &report.worst {
        println!(
            "| {class} | {:.2} | {:.2} | {:.2} | {} {} point {} |",
            worst.error * 1e12,
            worst.error / worst.ratio * 1e12,
            worst.ratio,
            worst.arc,
            worst.table,
            worst.point
        );
    }
    for skipped in &report.skipped {
        println!("unseen: skipped, left out of the library: {skipped}");
    }
    for miss in &report.misses {
        println!("unseen: miss: {}", describe(miss));
    }
    Ok((report.points, report.misses))
}

fn liberty(paths: &Paths, sample: &Sample, left_out: &[(ArcKey, String)], generator: &str) -> Result<()> {
    let (path, omitted) = flow::liberty_step(paths, sample, generator, left_out)?;
    eprintln!("liberty: wrote {}", path.display());
    for (cell, reason) in &omitted {
        eprintln!("liberty: left out {cell}: {reason}");
    }
    Ok(())
}
