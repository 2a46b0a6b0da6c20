// ---------------------------------------------------------------------------
// main.rs  paceline command line
// ---------------------------------------------------------------------------

use std::path::PathBuf;
use std::time::Instant;

use anyhow::{Result, bail};
use clap::{Parser, Subcommand};

use paceline::flow::{self, CI_SAMPLE, Paths};
use paceline::kit::{KIT_NAME, Kit};

#[derive(Parser)]
#[command(name = "paceline", about = "Characterise sky130 sequential cells with ngspice and write Liberty")]
struct Cli {
    // project root holding cells/ and build/
    #[arg(long, default_value = ".")]
    root: PathBuf,
    // ngspice workers; 0 takes one a core
    #[arg(long, default_value_t = 0)]
    workers: usize,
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
    /// Run the kit, measure and liberty steps in turn
    Flow {
        /// Every cell at every corner of the release
        #[arg(long)]
        full: bool,
    },
    /// Time the sdfxtp_1 D setup table and one delay arc alone
    Bench,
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
    let paths = Paths::new(&cli.root);
    let workers = if cli.workers == 0 { std::thread::available_parallelism()?.get() } else { cli.workers };
    let sample = &CI_SAMPLE;
    let started = Instant::now();
    match cli.command {
        Step::Kit => kit(&paths)?,
        Step::Measure => measure(&paths, workers)?,
        Step::Liberty => liberty(&paths)?,
        Step::Bench => bench(&cli.root, workers)?,
        Step::Compare { old, new } => compare(&old, &new)?,
        Step::Flow { full } => {
            if full {
                bail!("paceline flow --full is not built yet; it stands on signoff/pending");
            }
            kit(&paths)?;
            measure(&paths, workers)?;
            liberty(&paths)?;
        }
    }
    eprintln!("done in {:.1} s for {} {}", started.elapsed().as_secs_f64(), sample.short, sample.corner);
    Ok(())
}

fn kit(paths: &Paths) -> Result<()> {
    let kit = Kit::from_env(KIT_NAME)?;
    flow::kit_step(paths, &kit, &CI_SAMPLE)?;
    eprintln!("kit: {} cells of {} read", CI_SAMPLE.cells.len(), CI_SAMPLE.library);
    Ok(())
}

fn measure(paths: &Paths, workers: usize) -> Result<()> {
    let kit = Kit::from_env(KIT_NAME)?;
    let counts = flow::measure_step(paths, &kit, &CI_SAMPLE, workers)?;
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

fn compare(old: &std::path::Path, new: &std::path::Path) -> Result<()> {
    let report = paceline::compare::compare_files(old, new)?;
    print!("{}", report.markdown());
    Ok(())
}

fn liberty(paths: &Paths) -> Result<()> {
    let (path, omitted) = flow::liberty_step(paths, &CI_SAMPLE, "paceline flow")?;
    eprintln!("liberty: wrote {}", path.display());
    for (cell, reason) in &omitted {
        eprintln!("liberty: left out {cell}: {reason}");
    }
    Ok(())
}
