// ---------------------------------------------------------------------------
// latch_lead.rs  dlxtp_1 hold after an earlier D edge against the sample
// ---------------------------------------------------------------------------

use crate::hand_deck;
use crate::kit_bench;

use anyhow::{Context, Result, ensure};

use paceline::cells::DataHistory;
use paceline::deck::{pwl, render};
use paceline::liberty_read::{Library, TableKey};
use paceline::measure::constraint::{self, ConstraintTable};
use paceline::measure::criterion::Check;
use paceline::measure::level;

use hand_deck::{AGREEMENT, SWEEP_TSTEP, Section, deck_values, figure, full_ramp, sections};
use kit_bench::{Bench, run_deck};

const CELL: &str   = "sky130_fd_sc_hd__dlxtp_1";
const CORNER: &str = "tt_025C_1v80";
const SAMPLE: &str = "liberty/paceline_hd__tt_025C_1v80.lib";

// the last written index on both axes, in library units (ns)
const GATE_SLEW: f64 = 1.5;
const DATA_SLEW: f64 = 1.5;
const LOAD: f64      = 5e-15;

// D's earlier edge ends LEAD before GATE's threshold crossing, and Q's held
// level is read WATCH before it, once Q has followed that edge
const LEAD: f64    = 3e-9;
const WATCH: f64   = 2e-9;
const GATE_50: f64 = 6.5e-9;
const TAIL: f64    = 3e-9;

// bracket about the written value, halved to 0.25 ps
const HALF_WIDTH: f64 = 16e-12;
const HALVINGS: usize = 7;

// latch hold criterion, and the bound of the unseen points
const SETTLED: f64  = 0.10;
const FRACTION: f64 = 0.05;
const FLOOR: f64    = 2e-12;

const TEMPLATE: &str = include_str!("cases/latch/hold_lead.sp");

// ---------------------------------------------------------------------------
// Written value
// ---------------------------------------------------------------------------

// The sample's hold_falling value at the table's last index on both axes,
// in seconds.
fn written(library: &Library, table: &str) -> Result<f64> {
    let key = TableKey {
        cell: CELL.to_string(),
        pin: "D".to_string(),
        related_pin: "GATE".to_string(),
        timing_type: "hold_falling".to_string(),
        when: None,
        table: table.to_string(),
    };
    let found = library.tables.get(&key).with_context(|| format!("{SAMPLE} has no {key}"))?;
    let (clock, data) = (found.index_1.len() - 1, found.index_2.len() - 1);
    ensure!(found.index_1[clock] == GATE_SLEW && found.index_2[data] == DATA_SLEW, "{key} ends at ({}, {}), not ({GATE_SLEW}, {DATA_SLEW})", found.index_1[clock], found.index_2[data]);
    Ok(found.values[clock][data] * library.time_unit)
}

// ---------------------------------------------------------------------------
// Direct search
// ---------------------------------------------------------------------------

// The least offset of D's second edge after GATE's threshold at which Q
// holds, bisected in the deck and replayed here. D rises for rise_constraint,
// so it falls to the held level first.
fn search(bench: &Bench, rising: bool, centre: f64) -> Result<f64> {
    let setup = &bench.setup;
    let header = &setup.header;
    let vdd = setup.vdd();
    let unit = 1e-9;
    let gate_ramp = full_ramp(header, GATE_SLEW * unit, false);
    let gate_before = gate_ramp * (100.0 - header.input_threshold_pct_fall) / 100.0;
    let data_ramp = full_ramp(header, DATA_SLEW * unit, rising);
    let data_before = data_ramp * if rising { header.input_threshold_pct_rise } else { 100.0 - header.input_threshold_pct_fall } / 100.0;
    let lead_ramp = full_ramp(header, DATA_SLEW * unit, !rising);
    let (held, new) = (level(!rising, vdd), level(rising, vdd));
    let lead_end = GATE_50 - LEAD;
    ensure!(lead_end - lead_ramp > 0.5e-9, "the earlier edge starts at {:e}", lead_end - lead_ramp);
    let tstop = GATE_50 + gate_ramp + TAIL;
    let input_pct = if rising { header.input_threshold_pct_rise } else { header.input_threshold_pct_fall };

    let mut values = deck_values(bench);
    values
        .set("gate_pwl", pwl(&[(0.0, vdd), (GATE_50 - gate_before, vdd), (GATE_50 - gate_before + gate_ramp, 0.0)])?)
        .set("lead_pwl", pwl(&[(0.0, new), (lead_end - lead_ramp, new), (lead_end, held)])?)
        .num("d_held", held)
        .num("d_new", new)
        .num("load", LOAD)
        .num("pass_end", centre + HALF_WIDTH)
        .num("fail_end", centre - HALF_WIDTH)
        .set("trials", (HALVINGS + 2).to_string())
        .num("gate_50", GATE_50)
        .num("data_before", data_before)
        .num("data_ramp", data_ramp)
        .num("tstep", SWEEP_TSTEP)
        .num("tstop", tstop)
        .num("watch_from", GATE_50 - WATCH)
        .num("watch_to", tstop - 1e-12)
        .set("extreme", if rising { "max" } else { "min" })
        .num("vgate", vdd * header.input_threshold_pct_fall / 100.0)
        .num("vin", vdd * input_pct / 100.0)
        .set("d_edge", if rising { "rise" } else { "fall" })
        .num("limit", SETTLED * vdd);
    let name = format!("hold_lead_{}", if rising { "rise" } else { "fall" });
    let log = run_deck(&bench.folder, &name, &render(TEMPLATE, &values)?)?;
    let trials = sections(&log, &["trial"], &["x", "applied", "tlast", "qheld", "qpeak", "pass"], "search end")?;
    replay(&trials, centre, tstop, rising, vdd)
}

// Judge every trial again from its figures and follow the search.
fn replay(trials: &[Section], centre: f64, tstop: f64, rising: bool, vdd: f64) -> Result<f64> {
    ensure!(trials.len() == HALVINGS + 2, "the search printed {} trials", trials.len());
    let (mut pass_end, mut fail_end) = (centre + HALF_WIDTH, centre - HALF_WIDTH);
    for (number, trial) in trials.iter().enumerate() {
        ensure!(trial.0 == format!("trial {number}"), "trial {number} printed as {}", trial.0);
        let expected = match number {
            0 => pass_end,
            1 => fail_end,
            _ => 0.5 * (pass_end + fail_end),
        };
        let offset = figure(trial, "x")?;
        ensure!((offset - expected).abs() < 1e-16, "trial {number} ran at {offset:e}, not {expected:e}");
        // alter reads $& values to six digits, a few fs at these times
        let applied = figure(trial, "applied")?;
        ensure!((applied - offset).abs() < 0.05e-12, "trial {number}: D from GATE measured as {applied:e}, not {offset:e}");
        ensure!(figure(trial, "tlast")? >= tstop * (1.0 - 1e-9), "trial {number} stopped early");
        let held = figure(trial, "qheld")?;
        let at_rail = if rising { held < SETTLED * vdd } else { held > (1.0 - SETTLED) * vdd };
        ensure!(at_rail, "trial {number}: Q at {held} V had not followed D's earlier edge");
        let pass = (figure(trial, "qpeak")? - held).abs() < SETTLED * vdd;
        ensure!(figure(trial, "pass")? == f64::from(u8::from(pass)), "trial {number}: the deck's verdict differs from its figures");
        eprintln!("  offset {:8.3} ps  Q furthest {:.4} V  {}", offset * 1e12, figure(trial, "qpeak")?, if pass { "pass" } else { "fail" });
        match number {
            0 => ensure!(pass, "the bracket's upper end {offset:e} fails, so the hold lies above it"),
            1 => ensure!(!pass, "the bracket's lower end {offset:e} passes, so the hold lies below it"),
            _ if pass => pass_end = offset,
            _ => fail_end = offset,
        }
    }
    Ok(pass_end)
}

// ---------------------------------------------------------------------------
// Product's lead history
// ---------------------------------------------------------------------------

// The product's hold under DataHistory::Lead at the point, rise then fall,
// from one deck whose brackets start about `guesses`.
fn product(bench: &Bench, guesses: [f64; 2]) -> Result<[f64; 2]> {
    let spec = &bench.spec;
    let variants = spec.check_variants(&spec.constraints[0], "hold_falling")?;
    let lead = variants.iter().find(|variant| variant.data_history == DataHistory::Lead).context("hold_falling has no lead variant")?;
    let tables = [true, false].map(|rising| {
        let mut table = ConstraintTable::new(Check::HoldFalling, rising, &[GATE_SLEW * 1e-9], &[DATA_SLEW * 1e-9]);
        table.guesses = Some(vec![vec![guesses[usize::from(!rising)]]]);
        table
    });
    let (results, _) = constraint::run(&bench.setup, spec, &bench.cell_deck, lead, &tables, "hold_lead_product")?;
    ensure!(results.len() == 2, "product gave {} tables", results.len());
    let mut values = [0.0; 2];
    for (slot, result) in values.iter_mut().zip(results) {
        *slot = result?.values[0][0];
    }
    Ok(values)
}

// ---------------------------------------------------------------------------
// Sample and product against the direct runs
// ---------------------------------------------------------------------------

// D moves to the held level with the table's data slew, its ramp ending 3 ns
// before GATE's threshold crossing, and moves away after GATE has fallen.
// The written hold must lie within the bound of the unseen points of the
// direct value on both edges, and the product's lead history, whose earlier
// edge is a fast one ending 2.98 ns ahead, within the sweeps' agreement.
#[test]
fn hold_after_an_earlier_d_edge_meets_the_written_table() -> Result<()> {
    let library = Library::read(&crate::root().join(SAMPLE))?;
    let bench = kit_bench::bench("dlxtp_1", CORNER, "latch-lead")?;
    let tables = ["rise_constraint", "fall_constraint"];
    let written = [written(&library, tables[0])?, written(&library, tables[1])?];
    let product = product(&bench, written)?;
    let mut misses = Vec::new();
    for (index, rising) in [true, false].into_iter().enumerate() {
        let table = tables[index];
        let direct = search(&bench, rising, written[index])?;
        let bound = (FRACTION * written[index].abs()).max(FLOOR);
        let error = direct - written[index];
        eprintln!("hold_falling {table} of {CELL} at GATE slew {GATE_SLEW} ns, D slew {DATA_SLEW} ns, earlier D edge {LEAD:e} s ahead");
        eprintln!("  written {:8.3} ps, direct {:8.3} ps, error {:6.3} ps against {:.3} ps", written[index] * 1e12, direct * 1e12, error * 1e12, bound * 1e12);
        eprintln!("  product lead history {:8.3} ps", product[index] * 1e12);
        if error.abs() > bound {
            misses.push(format!("{table}: written {:.3} ps, direct {:.3} ps", written[index] * 1e12, direct * 1e12));
        }
        if (product[index] - direct).abs() > AGREEMENT {
            misses.push(format!("{table}: product {:.3} ps, direct {:.3} ps", product[index] * 1e12, direct * 1e12));
        }
    }
    // rise and fall far enough apart that exchanging them misses
    ensure!((product[0] - product[1]).abs() > 2.0 * AGREEMENT, "rise {:e} and fall {:e} are too close to tell apart", product[0], product[1]);
    ensure!(misses.is_empty(), "{}", misses.join("; "));
    std::fs::remove_dir_all(&bench.folder)?;
    Ok(())
}
