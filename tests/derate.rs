// ---------------------------------------------------------------------------
// derate.rs  hdll slew derate against a hand deck
// ---------------------------------------------------------------------------

use crate::hand_deck;
use crate::kit_bench;

use anyhow::{Context, Result, ensure};

use paceline::deck::{pwl, render};
use paceline::kit::HDLL;
use paceline::liberty_read::Header;
use paceline::measure::delay::{self, DelayPoint};

use hand_deck::{deck_values, log_figure};

// point under test
const SHORT: &str      = "inv_1";
const CORNER: &str     = "tt_025C_1v80";
const SLEW: f64        = 0.2e-9;
const LOAD: f64        = 10e-15;

// the hdll header's slew_derate_from_library; hd has 1.0
const HDLL_DERATE: f64 = 0.75;

// hand deck: A rises at 1 ns and falls at 4 ns, 1 ps steps
const RISE_START: f64  = 1e-9;
const FALL_START: f64  = 4e-9;
const TSTOP: f64       = 7e-9;
const HAND_STEP: f64   = 1e-12;

// The product steps at 2 ps and the hand deck at 1 ps. A derate applied
// twice or not at all moves a written transition by a quarter of it or
// more, some 20 ps at this point.
const AGREEMENT: f64   = 1e-12;
const FAR: f64         = 10.0;

// a straight pwl ramp is read back exactly between its breakpoints
const RAMP_READ: f64   = 0.01e-12;

const TEMPLATE: &str = include_str!("cases/derate/inv_edges.sp");

// ---------------------------------------------------------------------------
// Helpers
// ---------------------------------------------------------------------------

// 20 to 80 % share of a full ramp, from the header's thresholds
fn slew_share(header: &Header, rising: bool) -> f64 {
    if rising {
        (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100.0
    } else {
        (header.slew_upper_threshold_pct_fall - header.slew_lower_threshold_pct_fall) / 100.0
    }
}

// A measured 20 to 80 % time written with the derate once, never and twice.
fn alternatives(measured: f64) -> (f64, f64, f64) {
    (measured / HDLL_DERATE, measured, measured / (HDLL_DERATE * HDLL_DERATE))
}

// ---------------------------------------------------------------------------
// Product against the hand deck
// ---------------------------------------------------------------------------

#[test]
fn hdll_transitions_are_measured_over_the_derate() -> Result<()> {
    let bench = kit_bench::bench_in(HDLL, SHORT, CORNER, "derate")?;
    let (setup, spec, cell_deck) = (&bench.setup, &bench.spec, &bench.cell_deck);
    let header = &setup.header;
    ensure!(header.library == format!("{HDLL}__{CORNER}"), "header of {}", header.library);
    ensure!(
        (header.slew_derate_from_library - HDLL_DERATE).abs() < 1e-12,
        "the kit's hdll header has slew_derate_from_library {}, not {HDLL_DERATE}",
        header.slew_derate_from_library
    );
    ensure!(cell_deck.netlist.contains("sky130_fd_pr__nfet_01v8"), "the hdll netlist was not converted to model X cards");

    // product
    let arc = spec.delays.iter().find(|arc| arc.related_pin == "A").context("no A arc")?;
    let (figures, _) = delay::run(setup, spec, cell_deck, arc, &[DelayPoint { slew: SLEW, load: LOAD }], "derate")?;
    ensure!(figures.len() == 1, "product gave {} points", figures.len());
    let product = &figures[0];
    let (cell_rise, rise_transition) = (product.get("cell_rise")?, product.get("rise_transition")?);
    let (cell_fall, fall_transition) = (product.get("cell_fall")?, product.get("fall_transition")?);

    // hand ramps: the index times the derate is the 20 to 80 % time
    let vdd = setup.vdd();
    let input_time = SLEW * HDLL_DERATE;
    let ramp_rise = input_time / slew_share(header, true);
    let ramp_fall = input_time / slew_share(header, false);
    let input = pwl(&[(0.0, 0.0), (RISE_START, 0.0), (RISE_START + ramp_rise, vdd), (FALL_START, vdd), (FALL_START + ramp_fall, 0.0)])?;

    // hand deck
    let percent = |pct: f64| vdd * pct / 100.0;
    let mut values = deck_values(&bench);
    values
        .set("input_pwl", input)
        .num("load", LOAD)
        .num("tstep", HAND_STEP)
        .num("tstop", TSTOP)
        .num("tend", TSTOP - 1e-12)
        .num("rise_start", RISE_START)
        .num("fall_start", FALL_START)
        .num("vin_rise", percent(header.input_threshold_pct_rise))
        .num("vin_fall", percent(header.input_threshold_pct_fall))
        .num("vout_rise", percent(header.output_threshold_pct_rise))
        .num("vout_fall", percent(header.output_threshold_pct_fall))
        .num("vlow_rise", percent(header.slew_lower_threshold_pct_rise))
        .num("vhigh_rise", percent(header.slew_upper_threshold_pct_rise))
        .num("vlow_fall", percent(header.slew_lower_threshold_pct_fall))
        .num("vhigh_fall", percent(header.slew_upper_threshold_pct_fall));
    let log = kit_bench::run_deck(&bench.folder, "hand", &render(TEMPLATE, &values)?)?;
    ensure!(log.contains("deck end"), "the hand deck did not reach its end");
    ensure!(log_figure(&log, "tlast")? >= TSTOP * (1.0 - 1e-9), "the hand deck stopped early");
    ensure!(log_figure(&log, "ybefore_fall")? > 0.99 * vdd, "Y was not high before A rose");
    ensure!(log_figure(&log, "ybefore_rise")? < 0.01 * vdd, "Y was not low before A fell");
    ensure!(log_figure(&log, "yend")? > 0.99 * vdd, "Y did not settle high");

    // the ramps as applied
    let (input_rise, input_fall) = (log_figure(&log, "input_rise")?, log_figure(&log, "input_fall")?);
    ensure!((input_rise - input_time).abs() <= RAMP_READ, "A rose in {input_rise:e} s from 20 to 80 %, not {input_time:e}");
    ensure!((input_fall - input_time).abs() <= RAMP_READ, "A fell in {input_fall:e} s from 80 to 20 %, not {input_time:e}");

    // hand figures
    let (delay_rise, delay_fall) = (log_figure(&log, "delay_rise")?, log_figure(&log, "delay_fall")?);
    let (slew_rise, slew_fall) = (log_figure(&log, "slew_rise")?, log_figure(&log, "slew_fall")?);
    ensure!(delay_rise > 0.0 && delay_fall > 0.0 && slew_rise > 0.0 && slew_fall > 0.0, "hand figures not all positive");

    eprintln!("{} A to Y at slew index {:.1} ps, load {:.1} fF, derate {HDLL_DERATE}", cell_deck.name, SLEW * 1e12, LOAD * 1e15);
    eprintln!("  input 20 to 80 %  rise {:8.3} ps   fall {:8.3} ps", input_rise * 1e12, input_fall * 1e12);
    eprintln!("  {:<16} {:>9} {:>9}", "delay", "product", "hand");
    let delays = [("cell_rise", cell_rise, delay_rise), ("cell_fall", cell_fall, delay_fall)];
    for (name, value, hand) in delays {
        eprintln!("  {name:<16} {:9.3} {:9.3}", value * 1e12, hand * 1e12);
    }
    eprintln!("  {:<16} {:>9} {:>9} {:>9} {:>9}", "transition", "product", "t/0.75", "t", "t/0.5625");
    let transitions = [("rise_transition", rise_transition, slew_rise), ("fall_transition", fall_transition, slew_fall)];
    for (name, value, measured) in transitions {
        let (written, bare, twice) = alternatives(measured);
        eprintln!("  {name:<16} {:9.3} {:9.3} {:9.3} {:9.3}", value * 1e12, written * 1e12, bare * 1e12, twice * 1e12);
    }

    // checks
    for (name, value, hand) in delays {
        assert!((value - hand).abs() <= AGREEMENT, "{name} {value:e} against hand {hand:e}");
    }
    for (name, value, measured) in transitions {
        let (written, bare, twice) = alternatives(measured);
        assert!((value - written).abs() <= AGREEMENT, "{name} {value:e} against hand {written:e}");
        let gap = (written - bare).abs().min((twice - written).abs());
        assert!(FAR * AGREEMENT <= gap, "{name}: a missing or doubled derate moves it only {gap:e} s");
    }

    std::fs::remove_dir_all(&bench.folder)?;
    Ok(())
}
