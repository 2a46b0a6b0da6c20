// ---------------------------------------------------------------------------
// twins.rs  hd against hdll sdfxtp_1 clock-to-Q
// ---------------------------------------------------------------------------

use crate::kit_bench;

use anyhow::{Context, Result, bail, ensure};
use serde::Deserialize;

use paceline::kit::{HD, HDLL};
use paceline::measure::delay::{self, DelayPoint, Figures};
use paceline::measure::grid::ARC_BOUND;
use paceline::ngspice;

const SHORT: &str  = "sdfxtp_1";
const CORNER: &str = "tt_025C_1v80";
const POINTS: &str = include_str!("cases/twins/signoff_points.toml");

// ---------------------------------------------------------------------------
// Signoff points
// ---------------------------------------------------------------------------

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PointFile {
    point: Vec<Point>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Point {
    edge: String,
    clock_slew_ps: f64,
    load_ff: f64,
    table_delay_ps: f64,
    table_slew_ps: f64,
}

impl Point {
    fn rising(&self) -> Result<bool> {
        match self.edge.as_str() {
            "rise" => Ok(true),
            "fall" => Ok(false),
            other => bail!("edge {other:?} is neither rise nor fall"),
        }
    }

    // delay and slew tables of the point's edge
    fn tables(&self) -> Result<[&'static str; 2]> {
        Ok(if self.rising()? { ["cell_rise", "rise_transition"] } else { ["cell_fall", "fall_transition"] })
    }
}

fn points() -> Result<Vec<Point>> {
    let file: PointFile = toml::from_str(POINTS).context("tests/cases/twins/signoff_points.toml")?;
    for point in &file.point {
        point.rising()?;
        let numbers = [point.clock_slew_ps, point.load_ff, point.table_delay_ps, point.table_slew_ps];
        ensure!(numbers.iter().all(|number| number.is_finite() && *number > 0.0), "point {} ps, {} fF has a value that is not a positive number", point.clock_slew_ps, point.load_ff);
    }
    ensure!(file.point.len() == 4, "{} points, signoff checked 4", file.point.len());
    Ok(file.point)
}

// ---------------------------------------------------------------------------
// hd against hdll
// ---------------------------------------------------------------------------

// The product's clock-to-Q figures of one library's netlist at the points.
fn clock_to_q(library: &str, points: &[DelayPoint], header_from: Option<&kit_bench::Bench>) -> Result<(Vec<Figures>, kit_bench::Bench)> {
    let tag = format!("twins-{}", if library == HD { "hd" } else { "hdll" });
    let mut bench = kit_bench::bench_in(library, SHORT, CORNER, &tag)?;
    if let Some(other) = header_from {
        bench.setup.header = other.setup.header.clone();
    }
    let arc = bench.spec.delays.iter().find(|arc| arc.timing_type == "rising_edge").context("no rising_edge arc")?;
    let (figures, _) = delay::run(&bench.setup, &bench.spec, &bench.cell_deck, arc, points, "clock_to_q")
        .with_context(|| format!("{} CLK to Q did not run{}", bench.cell_deck.name, ngspice_errors(&bench)))?;
    ensure!(figures.len() == points.len(), "{} gave {} of {} points", bench.cell_deck.name, figures.len(), points.len());
    Ok((figures, bench))
}

// ngspice's own error lines, with the card each one names cut short
fn ngspice_errors(bench: &kit_bench::Bench) -> String {
    let path = ngspice::worker_folder(&bench.setup.runs).join("clock_to_q.log");
    let Ok(log) = std::fs::read_to_string(&path) else {
        return String::new();
    };
    let lines: Vec<&str> = log.lines().map(str::trim).collect();
    let mut found = Vec::new();
    for (number, line) in lines.iter().enumerate() {
        let lower = line.to_ascii_lowercase();
        if lower.contains("error") || lower.contains("could not") {
            found.push(line.to_string());
        }
        if lower.starts_with("error on line") && number + 1 < lines.len() {
            found.push(lines[number + 1].chars().take(100).collect());
        }
    }
    if found.is_empty() {
        return String::new();
    }
    format!("; ngspice said:\n  {}", found.join("\n  "))
}

#[test]
fn hdll_clock_to_q_misses_hd_at_signoff_points() -> Result<()> {
    let points = points()?;
    let delay_points: Vec<DelayPoint> = points.iter().map(|point| DelayPoint { slew: point.clock_slew_ps * 1e-12, load: point.load_ff * 1e-15 }).collect();

    // Both runs take the hd header, as F4 does, since it swaps only the
    // netlist. Under hdll's derate of 0.75 the same index would give a
    // shorter clock ramp, and Q's slew would be written over 0.75.
    let (hd, hd_bench) = clock_to_q(HD, &delay_points, None)?;
    ensure!(hd_bench.setup.header.slew_derate_from_library == 1.0, "the hd header has derate {}", hd_bench.setup.header.slew_derate_from_library);
    let (hdll, hdll_bench) = clock_to_q(HDLL, &delay_points, Some(&hd_bench))?;
    ensure!(hdll_bench.cell_deck.name == format!("{HDLL}__{SHORT}"), "measured {}", hdll_bench.cell_deck.name);

    // table of the eight figures
    eprintln!("{SHORT} CLK to Q, hd and hdll netlists under the hd {CORNER} header, bound {:.0} % or {:.0} ps", ARC_BOUND.fraction * 100.0, ARC_BOUND.absolute * 1e12);
    eprintln!(
        "  {:>4} {:>9} {:>9}  {:<15} {:>9} {:>9} {:>9} {:>9} {:>9}  {}",
        "edge", "slew ps", "load fF", "table", "signoff", "hd", "hdll", "diff", "bound", "beyond"
    );
    let mut misses = Vec::new();
    for (point, (hd_figures, hdll_figures)) in points.iter().zip(hd.iter().zip(&hdll)) {
        let mut beyond = 0;
        let signoff = [point.table_delay_ps, point.table_slew_ps];
        for (table, signoff) in point.tables()?.into_iter().zip(signoff) {
            let (hd_value, hdll_value) = (hd_figures.get(table)?, hdll_figures.get(table)?);
            let difference = hdll_value - hd_value;
            let bound = ARC_BOUND.allows(hd_value);
            let outside = difference.abs() > bound;
            beyond += outside as usize;
            eprintln!(
                "  {:>4} {:9.2} {:9.3}  {table:<15} {:9.1} {:9.1} {:9.1} {:+9.1} {:9.1}  {}",
                point.edge,
                point.clock_slew_ps,
                point.load_ff,
                signoff,
                hd_value * 1e12,
                hdll_value * 1e12,
                difference * 1e12,
                bound * 1e12,
                if outside { "yes" } else { "no" }
            );
        }
        if beyond == 0 {
            misses.push(format!("{} at {} ps, {} fF", point.edge, point.clock_slew_ps, point.load_ff));
        }
    }
    assert!(misses.is_empty(), "hdll sdfxtp_1 stays within 5 % or 2 ps of hd in both delay and slew at: {}; signoff's arcs check would not see F4 there", misses.join("; "));

    std::fs::remove_dir_all(&hd_bench.folder)?;
    std::fs::remove_dir_all(&hdll_bench.folder)?;
    Ok(())
}
