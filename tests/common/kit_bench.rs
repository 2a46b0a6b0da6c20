// ---------------------------------------------------------------------------
// kit_bench.rs  kit cell setups and plain ngspice runs for tests
// ---------------------------------------------------------------------------

// Each test crate that includes this file uses only part of it.
#![allow(dead_code)]

use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use anyhow::{Context, Result, bail, ensure};

use paceline::cells::CellSpec;
use paceline::kit::{Corner, HD, Kit, Library};
use paceline::measure::{CellDeck, OPTIONS, Setup, TSTEP};

pub struct Bench {
    pub folder: PathBuf,
    pub setup: Setup,
    pub spec: CellSpec,
    pub cell_deck: CellDeck,
}

// An hd cell of the kit with its description, in a folder of its own for
// each test, because the tests run in parallel and each removes its folder.
pub fn bench(short: &str, corner: &str, tag: &str) -> Result<Bench> {
    bench_in(HD, short, corner, tag)
}

// A cell of either library under that library's header. The descriptions
// name the hd cell, so the name takes the library's prefix as the flow's
// load_cell does; hdll netlists come converted from the CDL.
pub fn bench_in(library: &str, short: &str, corner: &str, tag: &str) -> Result<Bench> {
    let kit = Kit::from_env("sky130A").context("the test needs $PDK_ROOT")?;
    let cell = Library::parse(library)?.full_name(short)?;
    let folder = std::env::temp_dir().join(format!("paceline-{tag}-{}", std::process::id()));
    let runs = folder.join("runs");
    std::fs::create_dir_all(&runs)?;

    // netlist as the kit step writes it
    let netlist_path = folder.join(format!("{cell}.sp"));
    let source = kit.relative(&kit.netlist_path(library)?);
    let netlist = format!("* {cell} from {source}\n{}\n", kit.subckt(library, &cell)?);
    std::fs::write(&netlist_path, &netlist)?;

    // description
    let root = crate::root();
    let mut spec = CellSpec::load(&root.join(format!("cells/{short}.toml")))?;
    ensure!(spec.name == format!("{HD}__{short}"), "cells/{short}.toml names {}", spec.name);
    spec.name = cell.clone();

    let corner = Corner::parse(corner)?;
    let setup = Setup {
        models: kit.write_model_section(&corner.process, &folder)?,
        header: kit.corner_header(library, &corner.name)?,
        corner,
        runs: runs.canonicalize()?,
        options: OPTIONS.to_string(),
        tstep: TSTEP,
    };
    let cell_deck = CellDeck { name: cell, netlist_path: netlist_path.canonicalize()?, netlist };
    Ok(Bench { folder, setup, spec, cell_deck })
}

// Lines that mean ngspice went wrong. Failed measurements are among them,
// because the decks only measure where a crossing is certain.
const FAULTS: [&str; 7] = ["error", "failed", "abort", "timestep too small", "singular", "no such vector", "convergence"];

// Run a deck of the test's own in `folder` and return its log.
pub fn run_deck(folder: &Path, name: &str, text: &str) -> Result<String> {
    paceline::ngspice::check_one_thread(name, text)?;
    let deck = folder.join(format!("{name}.sp"));
    let log_path = folder.join(format!("{name}.log"));
    std::fs::write(&deck, text)?;
    let output = Command::new("ngspice")
        .arg("-b")
        .arg(&deck)
        .current_dir(folder)
        .stdin(Stdio::null())
        .output()
        .context("starting ngspice")?;
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(&log_path, &log)?;
    ensure!(output.status.success(), "ngspice exited with {} (log {})", output.status, log_path.display());
    for (number, line) in log.lines().enumerate() {
        let lower = line.to_ascii_lowercase();
        if let Some(fault) = FAULTS.iter().find(|fault| lower.contains(**fault)) {
            bail!("{} line {}: '{}' in {}", log_path.display(), number + 1, fault, line.trim());
        }
    }
    Ok(log)
}
