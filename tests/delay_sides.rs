// ---------------------------------------------------------------------------
// delay_sides.rs  delay arcs measured under several side states
// ---------------------------------------------------------------------------

use crate::kit_bench;

use std::collections::BTreeMap;

use anyhow::{Context, Result, ensure};

use paceline::cells::DelayArc;
use paceline::measure::delay::{self, DelayPoint, Figures, slowest_of_sides};
use paceline::ngspice;

const CORNER: &str = "tt_025C_1v80";
const SLEW: f64    = 0.1e-9;
const LOAD: f64    = 10e-15;
const TABLES: [&str; 4] = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"];

fn figures(values: [f64; 4]) -> Figures {
    let pairs: Vec<(&'static str, f64)> = TABLES.iter().copied().zip(values).collect();
    Figures::new(&pairs)
}

fn state(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
    pairs.iter().map(|(pin, high)| (pin.to_string(), *high)).collect()
}

// ---------------------------------------------------------------------------
// Pick of the slowest state
// ---------------------------------------------------------------------------

#[test]
fn each_table_takes_its_own_larger_value() {
    let first = figures([41.2e-12, 60.5e-12, 23.9e-12, 30.1e-12]);
    let second = figures([38.7e-12, 62.0e-12, 25.3e-12, 29.4e-12]);
    let expected = figures([41.2e-12, 62.0e-12, 25.3e-12, 30.1e-12]);
    assert_eq!(slowest_of_sides(&[first.clone(), second.clone()]).unwrap(), expected);
    assert_eq!(slowest_of_sides(&[second, first]).unwrap(), expected);
}

// a slow input into a light load gives negative delays; the later is written
#[test]
fn negative_delays_keep_the_later_value() {
    let first = figures([-3.5e-12, 8.0e-12, -1.2e-12, 6.0e-12]);
    let second = figures([-2.1e-12, 7.5e-12, -4.0e-12, 6.5e-12]);
    let expected = figures([-2.1e-12, 8.0e-12, -1.2e-12, 6.5e-12]);
    assert_eq!(slowest_of_sides(&[first.clone(), second.clone()]).unwrap(), expected);
    assert_eq!(slowest_of_sides(&[second, first]).unwrap(), expected);
}

#[test]
fn a_single_state_is_written_as_measured() {
    let only = figures([41.2e-12, 60.5e-12, 23.9e-12, 30.1e-12]);
    assert_eq!(slowest_of_sides(std::slice::from_ref(&only)).unwrap(), only);
}

#[test]
fn no_state_fails() {
    assert!(slowest_of_sides(&[]).is_err());
}

#[test]
fn a_non_finite_value_fails() {
    let good = figures([41.2e-12, 60.5e-12, 23.9e-12, 30.1e-12]);
    for bad in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
        let broken = figures([41.2e-12, 60.5e-12, bad, 30.1e-12]);
        let error = format!("{:#}", slowest_of_sides(&[good.clone(), broken.clone()]).unwrap_err());
        assert!(error.contains("cell_fall"), "{error}");
        assert!(slowest_of_sides(&[broken]).is_err(), "{bad}");
    }
}

#[test]
fn states_with_different_tables_fail() {
    let both = figures([41.2e-12, 60.5e-12, 23.9e-12, 30.1e-12]);
    let fall = Figures::new(&[("cell_fall", 23.9e-12), ("fall_transition", 30.1e-12)]);
    assert!(slowest_of_sides(&[both.clone(), fall.clone()]).is_err());
    assert!(slowest_of_sides(&[fall, both]).is_err());
}

// ---------------------------------------------------------------------------
// B1 to Y of a21oi_1 against each state alone
// ---------------------------------------------------------------------------

fn b1_arc(arcs: &[DelayArc]) -> Result<DelayArc> {
    arcs.iter().find(|arc| arc.related_pin == "B1").cloned().context("no B1 arc")
}

// Measured at 0.1 ns and 10 fF, in ps for A1 A2 at 00, 01 and 10:
//   cell_rise        172.106  215.752  234.815
//   rise_transition  169.680  230.580  244.827
//   cell_fall         76.601   76.881   77.064
//   fall_transition   53.832   53.640   57.156
// A1 high with A2 low came out slowest in all four tables.
#[test]
fn written_value_is_the_slowest_single_state() -> Result<()> {
    let bench = kit_bench::bench("a21oi_1", CORNER, "delay-sides")?;
    let (setup, spec, cell_deck) = (&bench.setup, &bench.spec, &bench.cell_deck);
    let arc = b1_arc(&spec.delays)?;
    let point = [DelayPoint { slew: SLEW, load: LOAD }];

    // product over all states
    let (written, counts) = delay::run(setup, spec, cell_deck, &arc, &point, "b1_sides")?;
    ensure!(written.len() == 1, "{} points written", written.len());
    ensure!(counts.decks == 3 && counts.transients == 3, "counts {counts:?}");
    for index in 0..3 {
        let log = ngspice::worker_folder(&setup.runs).join(format!("b1_sides_side{index}.log"));
        ensure!(log.is_file(), "no log {}", log.display());
    }

    // each state alone, its deck run by hand and its log checked for faults
    let states = arc.side_states();
    let mut alone = Vec::new();
    for index in 0..states.len() {
        let variant = arc.variant(index)?;
        let (text, tstops) = delay::render(setup, spec, cell_deck, &variant, &point)?;
        let log = kit_bench::run_deck(&bench.folder, &format!("b1_alone{index}"), &text)?;
        let figures = delay::parse(&log, &tstops, &delay::drive(spec, &variant)?, setup)?;
        alone.push(figures.into_iter().next().context("no point")?);
    }

    eprintln!("a21oi_1 B1 to Y at slew {SLEW:e} s, load {LOAD:e} F, ps");
    for table in TABLES {
        let each: Vec<f64> = alone.iter().map(|figures| figures.get(table)).collect::<Result<_>>()?;
        let largest = each.iter().copied().fold(f64::NEG_INFINITY, f64::max);
        let slowest = each.iter().position(|value| *value == largest).context("no largest")?;
        let shown: Vec<String> = each.iter().map(|value| format!("{:9.3}", value * 1e12)).collect();
        eprintln!("  {table:16} states {}  written {:9.3}  slowest {:?}", shown.join(" "), written[0].get(table)? * 1e12, states[slowest]);
        assert_eq!(written[0].get(table)?, largest, "{table}");
    }
    assert_eq!(written[0].tables().len(), TABLES.len());

    std::fs::remove_dir_all(&bench.folder)?;
    Ok(())
}

// a state that cannot be measured fails the run, never falls back on another
#[test]
fn a_failing_state_fails_the_run() -> Result<()> {
    let bench = kit_bench::bench("a21oi_1", CORNER, "delay-sides-fail")?;
    let mut arc = b1_arc(&bench.spec.delays)?;
    arc.sides = vec![state(&[("A1", false), ("A2", false)]), state(&[("A1", true), ("A2", true)])];
    let point = [DelayPoint { slew: SLEW, load: LOAD }];
    let error = format!("{:#}", delay::run(&bench.setup, &bench.spec, &bench.cell_deck, &arc, &point, "b1_fail").unwrap_err());
    assert!(error.contains("does not sensitise"), "{error}");
    std::fs::remove_dir_all(&bench.folder)?;
    Ok(())
}
