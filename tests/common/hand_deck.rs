// ---------------------------------------------------------------------------
// hand_deck.rs  values and log readers of the tests' own decks
// ---------------------------------------------------------------------------

// Each test crate that includes this file uses only part of it.
#![allow(dead_code)]

use anyhow::{Context, Result, bail, ensure};

use paceline::deck::Values;
use paceline::liberty_read::Header;
use paceline::measure::TSTEP;

use super::kit_bench::Bench;

// ---------------------------------------------------------------------------
// Deck values
// ---------------------------------------------------------------------------

// Offset sweeps: 5 runs 1 ps apart about the product's value, at half the
// product's transient step. The sweep's boundary is an offset of the grid,
// so only those within AGREEMENT of the centre (-1, 0 and 1 ps) can pass the
// comparison. Seeing one of them as the boundary needs a failing run below it
// and passing runs above it, and -2 to 2 ps holds that. A boundary at 2 ps
// or more from the centre fails the comparison or, outside the window, the
// sweep's own ends, as it did when the window was 25 runs wide.
pub const STEP_SIZE: f64   = 1e-12;
pub const HALF_STEPS: i32  = 2;
pub const SWEEP_TSTEP: f64 = 0.5 * TSTEP;

// sweep step plus the bisection's resolution
pub const AGREEMENT: f64   = 1.5e-12;

// Full ramp of a slew index, worked out from the header's own numbers.
pub fn full_ramp(header: &Header, slew: f64, rising: bool) -> f64 {
    let share = if rising {
        header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise
    } else {
        header.slew_upper_threshold_pct_fall - header.slew_lower_threshold_pct_fall
    };
    slew * header.slew_derate_from_library / (share / 100.0)
}

// cell, corner, models and supply, as every hand deck takes them
pub fn deck_values(bench: &Bench) -> Values {
    let setup = &bench.setup;
    let mut values = Values::new();
    values
        .set("cell", bench.cell_deck.name.clone())
        .set("corner", setup.corner.name.clone())
        .set("models", setup.models.display().to_string())
        .set("process", setup.corner.process.clone())
        .set("netlist", bench.cell_deck.netlist_path.display().to_string())
        .num("temp", setup.corner.temp)
        .set("options", setup.options.clone())
        .num("vdd", setup.vdd());
    values
}

// step numbers for the deck's foreach loop
pub fn step_list() -> String {
    let steps: Vec<String> = (-HALF_STEPS..=HALF_STEPS).map(|step| step.to_string()).collect();
    steps.join(" ")
}

// ---------------------------------------------------------------------------
// Sectioned logs
// ---------------------------------------------------------------------------

// "name = value" figures under each marker line, in order
pub type Section = (String, Vec<(String, f64)>);

// Markers are bare lines, a marker alone or followed by a word; figures
// not in `names` are passed over, and nothing may follow the `end` line.
pub fn sections(log: &str, markers: &[&str], names: &[&str], end: &str) -> Result<Vec<Section>> {
    let mut found: Vec<Section> = Vec::new();
    let mut ended = false;
    for line in log.lines() {
        let text = line.trim();
        if !text.contains('=') && markers.iter().any(|marker| text == *marker || text.starts_with(&format!("{marker} "))) {
            ensure!(!ended, "output after the deck's end: {text}");
            found.push((text.to_string(), Vec::new()));
            continue;
        }
        if text == end {
            ended = true;
            continue;
        }
        let Some((name, value)) = text.split_once('=') else { continue };
        let name = name.trim();
        if !names.contains(&name) {
            continue;
        }
        let value: f64 = value.trim().parse().with_context(|| format!("garbled figure: {text}"))?;
        let Some((_, figures)) = found.last_mut() else { bail!("figure before any marker: {text}") };
        figures.push((name.to_string(), value));
    }
    ensure!(ended, "the deck did not reach its end");
    Ok(found)
}

pub fn figure(block: &Section, name: &str) -> Result<f64> {
    let found: Vec<f64> = block.1.iter().filter(|(key, _)| key == name).map(|(_, value)| *value).collect();
    ensure!(found.len() == 1, "{} printed {} {} figures", block.0, found.len(), name);
    ensure!(found[0].is_finite(), "{} printed a non-finite {}", block.0, name);
    Ok(found[0])
}

// Steps of a sweep in order, each with its offset checked against the
// nominal one and against the edges measured in the waveform. `edges`
// names the two, as "D from GATE".
pub fn steps<'a>(sections: &'a [Section], centre: f64, tstop: f64, edges: &str) -> Result<Vec<(f64, &'a Section)>> {
    ensure!(sections.len() == (2 * HALF_STEPS + 1) as usize, "sweep printed {} steps", sections.len());
    let mut out = Vec::new();
    for (step, block) in (-HALF_STEPS..=HALF_STEPS).zip(sections) {
        ensure!(block.0 == format!("offset {step}"), "step {step} printed as {}", block.0);
        let nominal = centre + step as f64 * STEP_SIZE;
        ensure!((figure(block, "offset")? - nominal).abs() < 1e-15, "step {step}: deck offset differs from {nominal:e}");
        // alter reads $& values to six digits, a few fs at these times
        let applied = figure(block, "applied")?;
        ensure!((applied - nominal).abs() < 0.05e-12, "step {step}: {edges} measured as {applied:e}, not {nominal:e}");
        ensure!(figure(block, "tlast")? >= tstop * (1.0 - 1e-9), "step {step}: transient stopped early");
        out.push((nominal, block));
    }
    Ok(out)
}

// Smallest offset that passes, with every larger offset passing too.
pub fn boundary(passes: &[(f64, bool)]) -> Result<f64> {
    ensure!(!passes[0].1, "the sweep's smallest offset passes, so the boundary lies below it");
    ensure!(passes[passes.len() - 1].1, "the sweep's largest offset fails, so the boundary lies above it");
    let first_of_run = passes.iter().rposition(|(_, pass)| !pass).unwrap() + 1;
    Ok(passes[first_of_run].0)
}

// ---------------------------------------------------------------------------
// Flat logs
// ---------------------------------------------------------------------------

// The one "name = value" figure of a deck with a single run.
pub fn log_figure(log: &str, name: &str) -> Result<f64> {
    let found: Vec<f64> = log
        .lines()
        .filter_map(|line| line.split_once('='))
        .filter(|(key, _)| key.trim() == name)
        .map(|(_, value)| value.trim().parse::<f64>())
        .collect::<Result<_, _>>()
        .with_context(|| format!("garbled {name}"))?;
    ensure!(found.len() == 1, "{name} printed {} times", found.len());
    ensure!(found[0].is_finite(), "{name} is not finite");
    Ok(found[0])
}
