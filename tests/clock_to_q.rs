// ---------------------------------------------------------------------------
// clock_to_q.rs  product clock-to-output against a one-edge deck
// ---------------------------------------------------------------------------

use crate::hand_deck;
use crate::kit_bench;

use anyhow::{Context, Result, ensure};

use paceline::deck::{pwl, render};
use paceline::measure::delay::{self, DelayPoint};

use hand_deck::{deck_values, full_ramp, log_figure};

// the largest load of the grid with the fastest clock, where Q takes longest
// to settle after the preset
const CELL: &str        = "sky130_fd_sc_hd__sdfxtp_1";
const CORNER: &str      = "tt_025C_1v80";
const CLOCK_SLEW: f64   = 0.01e-9;
const LOAD: f64         = 0.16e-12;

// hand deck: preset at 0.1 ns, D high at 0.5 ns, the edge at 3 ns, 1 ps steps
const PRESET_START: f64 = 0.1e-9;
const PRESET_END: f64   = 0.3e-9;
const DATA_RISE: f64    = 0.5e-9;
const EDGE_START: f64   = 3.0e-9;
const TAIL: f64         = 10e-9;
const FAST: f64         = 20e-12;
const HAND_STEP: f64    = 1e-12;

// the two decks agreed within 0.1 ps when Q was settled in both
const AGREEMENT: f64    = 1e-12;

const TEMPLATE: &str = include_str!("cases/clock_to_q/clock_to_q.sp");

#[test]
fn clock_to_q_at_the_largest_load_matches_a_settled_deck() -> Result<()> {
    compare_with_hand_deck(CORNER, CLOCK_SLEW, LOAD, "clock-to-q")
}

// At the hot corner the header is the typical one with the corner's
// temperature, and the deck must run at 125 C on both sides.
#[test]
fn clock_to_q_at_125_c_matches_a_settled_deck() -> Result<()> {
    compare_with_hand_deck("tt_125C_1v80", 0.1e-9, 0.02e-12, "clock-to-q-hot")
}

fn compare_with_hand_deck(corner: &str, clock_slew: f64, load: f64, tag: &str) -> Result<()> {
    let bench = kit_bench::bench("sdfxtp_1", corner, tag)?;
    let (folder, setup, spec, cell_deck) = (&bench.folder, &bench.setup, &bench.spec, &bench.cell_deck);
    let arc = spec.delays.iter().find(|arc| arc.related_pin == "CLK").context("no CLK arc")?;

    // product
    let (figures, _) = delay::run(&setup, &spec, &cell_deck, arc, &[DelayPoint { slew: clock_slew, load }], "clock_to_q")?;
    let product = &figures[0];
    let (cell_rise, rise_transition, cell_fall) = (product.get("cell_rise")?, product.get("rise_transition")?, product.get("cell_fall")?);

    // hand deck, thresholds from the header
    let header = &setup.header;
    let vdd = setup.vdd();
    let ramp = full_ramp(header, clock_slew, true);
    let edge_50 = EDGE_START + ramp * header.input_threshold_pct_rise / 100.0;
    let tstop = EDGE_START + TAIL;
    let clock = pwl(&[(0.0, 0.0), (PRESET_START, 0.0), (PRESET_START + FAST, vdd), (PRESET_END, vdd), (PRESET_END + FAST, 0.0), (EDGE_START, 0.0), (EDGE_START + ramp, vdd)])?;
    let data = pwl(&[(0.0, 0.0), (DATA_RISE, 0.0), (DATA_RISE + FAST, vdd)])?;
    let mut values = deck_values(&bench);
    values
        .set("clock_pwl", clock)
        .set("data_pwl", data)
        .num("load", load)
        .num("tstep", HAND_STEP)
        .num("tstop", tstop)
        .num("tend", tstop - 1e-12)
        .num("edge_start", EDGE_START)
        .num("edge_50", edge_50)
        .num("vmid", vdd * header.output_threshold_pct_rise / 100.0)
        .num("vlow", vdd * header.slew_lower_threshold_pct_rise / 100.0)
        .num("vhigh", vdd * header.slew_upper_threshold_pct_rise / 100.0);
    let log = kit_bench::run_deck(folder, "hand", &render(TEMPLATE, &values)?)?;
    let product_log = std::fs::read_to_string(paceline::ngspice::worker_folder(&setup.runs).join("clock_to_q.log"))?;
    let at = format!("TEMP = {:.6}", setup.corner.temp);
    ensure!(product_log.contains(&at) && log.contains(&at), "a deck did not run at {at}");
    ensure!(log.contains("deck end"), "the hand deck did not reach its end");
    ensure!(log_figure(&log, "tlast")? >= tstop * (1.0 - 1e-9), "the hand deck stopped early");
    ensure!(log_figure(&log, "qbefore")? < 0.01 * vdd, "Q was not low before the edge");
    ensure!(log_figure(&log, "qend")? > 0.99 * vdd, "Q did not settle high");
    let delay = log_figure(&log, "delay")?;
    let slew = log_figure(&log, "slew")? / header.slew_derate_from_library;

    eprintln!("{CELL} CLK to Q at {corner}, clock slew {clock_slew:e} s, load {load:e} F");
    eprintln!("  cell_rise        product {:9.3} ps, hand deck {:9.3} ps", cell_rise * 1e12, delay * 1e12);
    eprintln!("  rise_transition  product {:9.3} ps, hand deck {:9.3} ps", rise_transition * 1e12, slew * 1e12);
    eprintln!("  cell_fall        product {:9.3} ps", cell_fall * 1e12);
    assert!((cell_rise - delay).abs() <= AGREEMENT, "cell_rise {cell_rise:e} against {delay:e}");
    assert!((rise_transition - slew).abs() <= AGREEMENT, "rise_transition {rise_transition:e} against {slew:e}");
    assert!((cell_fall - delay).abs() > 10.0 * AGREEMENT, "rise and fall too close to tell an exchanged edge");

    std::fs::remove_dir_all(&folder)?;
    Ok(())
}

// The first pass of the release run of 319e0ba lost its whole hdll sdfxtp_1
// deck when ngspice gave up on this point part-way ("Timestep too small" on
// vdata#branch at 7.775 ns). The point must now complete, through the retry
// at a step just off half the step where ngspice gives up again.
#[test]
fn hdll_slowest_clock_point_completes() -> Result<()> {
    let bench = kit_bench::bench_in(paceline::kit::HDLL, "sdfxtp_1", CORNER, "clock-to-q-hdll")?;
    let arc = bench.spec.delays.iter().find(|arc| arc.related_pin == "CLK").context("no CLK arc")?;
    let points = [DelayPoint { slew: 1.5e-9, load: 0.16e-12 }];
    let (figures, counts) = delay::run(&bench.setup, &bench.spec, &bench.cell_deck, arc, &points, "slowest")?;
    ensure!(figures.len() == 1 && counts.transients == 1, "one point, one counted transient");
    let log = std::fs::read_to_string(paceline::ngspice::worker_folder(&bench.setup.runs).join("slowest.log"))?;
    let retried = log.to_ascii_lowercase().contains("timestep too small");
    eprintln!("hdll sdfxtp_1 CLK to Q at 1.5 ns, 0.16 pF: cell_rise {:.3} ps, cell_fall {:.3} ps, retried {retried}", figures[0].get("cell_rise")? * 1e12, figures[0].get("cell_fall")? * 1e12);
    ensure!(retried, "ngspice no longer gives up at this point, so the retry went untested");
    std::fs::remove_dir_all(&bench.folder)?;
    Ok(())
}
