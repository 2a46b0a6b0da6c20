// ---------------------------------------------------------------------------
// latch.rs  latch setup, hold and delay drive
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use anyhow::{Result, bail};

use super::criterion::{Check, Criterion, LEAD_WATCH, Levels, MID_EDGE, PUSH_OUT, PassRule, RELAXED_LEAD, Relaxed, RelaxedDeck, SETTLE, SETTLED, Timing, Window};
use super::delay::Drive;
use super::{Setup, level};
use crate::cells::{CellSpec, ClockHistory, ConstraintArc, DataHistory, DelayArc};
use crate::deck::{self, Values, pwl};
use crate::ngspice::Record;

#[derive(Debug)]
pub struct Latch;

// ---------------------------------------------------------------------------
// Levels
// ---------------------------------------------------------------------------

// Setup and hold of a latch against its closing edge: the falling checks
// for an enable that is open while high.
pub fn closing_checks(cell: &CellSpec) -> Result<[Check; 2]> {
    let (_, open_high) = cell.latch_enable()?;
    Ok(if open_high { [Check::SetupFalling, Check::HoldFalling] } else { [Check::Setup, Check::Hold] })
}

// the hold side of the closing edge, where D moves after it
pub fn after_closing(check: Check) -> bool {
    matches!(check, Check::Hold | Check::HoldFalling)
}

// Levels of the data pin under test. The latch is open from the operating
// point with D at its old level, and Q starts there. D moves to its new
// level before the closing edge for setup and after it for hold. Under
// DataHistory::Lead a hold trial starts with D at the new level and takes
// it to the old one at MID_EDGE. output_rising is Q's edge when the new
// level gets through, which setup waits for and hold must not see.
pub fn levels(cell: &CellSpec, arc: &ConstraintArc, check: Check, data_rising: bool) -> Result<Levels> {
    if !arc.sides.is_empty() {
        bail!("{} lists {} side states; a deck measures one variant", arc.pin, arc.sides.len());
    }
    let (enable, open_high) = cell.latch_enable()?;
    if !closing_checks(cell)?.contains(&check) {
        bail!("{enable} closes {} on its {} edge, so it has no {}", cell.name, if open_high { "falling" } else { "rising" }, check.timing_type());
    }
    if arc.related_pin != enable {
        bail!("{} of {} is against {}, not the enable {enable}", check.timing_type(), arc.pin, arc.related_pin);
    }
    let output = |data_high: bool| {
        let mut values = arc.side.clone();
        values.insert(enable.clone(), open_high);
        values.insert(arc.pin.clone(), data_high);
        cell.transparent_output(&arc.output, &values)
    };
    if output(false)? == output(true)? {
        bail!("side state {:?} does not let {} reach the storage node", arc.side, arc.pin);
    }
    let preset = match arc.data_history {
        DataHistory::Rested => !data_rising,
        DataHistory::Lead if after_closing(check) => data_rising,
        DataHistory::Lead => bail!("{} of {} is measured with D at rest only", check.timing_type(), arc.pin),
    };
    Ok(Levels { preset, mid: !data_rising, last: data_rising, output_rising: output(data_rising)? })
}

// The enable's levels while the latch is open and once it has closed.
pub fn enable_levels(cell: &CellSpec, vdd: f64) -> Result<(f64, f64)> {
    let (_, open_high) = cell.latch_enable()?;
    Ok((level(open_high, vdd), level(!open_high, vdd)))
}

// ---------------------------------------------------------------------------
// Windows
// ---------------------------------------------------------------------------

// Closing edge and stop time shared by the trials of the bracket (pass,
// fail). The closing edge sits where a flip-flop's clock edge would, and
// check_at is the check of a trial at zero offset. Each trial checks Q
// PUSH_OUT times the transparent D-to-Q after its own data edge, so the run
// stops SETTLE after the latest such check, the end of the latest data edge
// and the end of the closing edge, whichever is last.
pub fn window(timing: &Timing, pass: f64, fail: f64, relaxed: Relaxed) -> Result<Window> {
    let edge = timing.window(pass, fail, relaxed.delay)?;
    let direction = timing.check.direction();
    let late = (direction * pass).max(direction * fail);
    let checked = edge.check_at + late;
    let data_end = edge.clock_50 + late - timing.data_before + timing.data_ramp;
    let closed = edge.clock_50 - timing.clock_before + timing.clock_ramp;
    Ok(Window { tstop: checked.max(data_end).max(closed) + SETTLE, ..edge })
}

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------

// The enable holds the latch open from the operating point.
pub fn open_clock(cell: &CellSpec, vdd: f64) -> Result<Vec<(f64, f64)>> {
    let (open, _) = enable_levels(cell, vdd)?;
    Ok(vec![(0.0, open)])
}

// The relaxed run of a point: D rests at its old level and moves to its new
// level RELAXED_LEAD before the closing edge, while the latch is well open,
// and the transparent D-to-Q is timed from D's threshold crossing. It
// depends on the data slew, so every point runs its own, the same under
// either data history.
#[allow(clippy::too_many_arguments)]
pub fn relaxed_block(setup: &Setup, cell: &CellSpec, timing: &Timing, levels: &Levels, open_clock: &[(f64, f64)], output: &str, id: &str) -> Result<String> {
    let vdd = setup.vdd();
    let (open, closed) = enable_levels(cell, vdd)?;
    let window = timing.relaxed();
    let clock_start = window.clock_50 - timing.clock_before;
    let mut clock = open_clock.to_vec();
    clock.extend([(clock_start, open), (clock_start + timing.clock_ramp, closed)]);
    let data_end = window.clock_50 - RELAXED_LEAD;
    let data_start = data_end - timing.data_ramp;
    let (old, last) = (level(levels.mid, vdd), level(levels.last, vdd));
    let pin = pwl(&[(0.0, old), (data_start, old), (data_end, last)])?;
    RelaxedDeck { clock: &clock, pin, clock_start: data_start, clock_50: data_start + timing.data_before, tstop: window.tstop }.render(setup, levels, output, id)
}

// The point template's lines that place a bracket's closing edge and stop time.
pub fn edge_lines(cell: &CellSpec, open_clock: &str, vdd: f64) -> Result<String> {
    let (open, closed) = enable_levels(cell, vdd)?;
    let mut values = Values::new();
    values
        .num("push_out", PUSH_OUT)
        .num("settle", SETTLE)
        .set("open_clock", open_clock)
        .num("open", open)
        .num("closed", closed);
    Ok(deck::render(deck::LATCH_EDGE, &values)?.trim_end().to_string())
}

// ---------------------------------------------------------------------------
// Pass rule
// ---------------------------------------------------------------------------

impl PassRule for Latch {
    fn levels(&self, cell: &CellSpec, arc: &ConstraintArc, check: Check, data_rising: bool) -> Result<Levels> {
        levels(cell, arc, check, data_rising)
    }

    fn window(&self, timing: &Timing, pass: f64, fail: f64, relaxed: Relaxed) -> Result<Window> {
        window(timing, pass, fail, relaxed)
    }

    // A latch's transparent D-to-Q depends on the data slew.
    fn relaxed_each_point(&self) -> bool {
        true
    }

    // Setup passes when Q is past its threshold PUSH_OUT times the
    // transparent D-to-Q after D's threshold crossing, and within SETTLED of
    // its new rail at the end, after the latch has closed. Hold passes while
    // Q stays less than SETTLED of VDD from the level it held before D moved.
    // A Q that held no rail at that time makes the run malformed.
    fn judge(&self, criterion: &Criterion, record: &Record, window: &Window) -> Result<bool> {
        let (vdd, rising) = (criterion.vdd, criterion.capture_rising);
        if after_closing(criterion.check) {
            let (held, peak) = (record.figure("vheld")?, record.figure("peak")?);
            if (held - level(!rising, vdd)).abs() > SETTLED * vdd {
                bail!("Q held {held:.4} V before D moved, off its rail by more than {SETTLED} of VDD");
            }
            return Ok((peak - held).abs() < SETTLED * vdd);
        }
        let expected = window.check_at + criterion.check.direction() * record.figure("x")?;
        let at = record.figure("tcheck")?;
        if (at - expected).abs() > 1e-15 + 1e-9 * expected.abs() {
            bail!("Q checked at {at:e}, where {PUSH_OUT} times the transparent D-to-Q after the data edge puts it at {expected:e}");
        }
        let (vq, vend) = (record.figure("vq")?, record.figure("vend")?);
        Ok(if rising { vq > criterion.vmid && vend > (1.0 - SETTLED) * vdd } else { vq < criterion.vmid && vend < SETTLED * vdd })
    }

    fn history_note(&self, arc: &ConstraintArc) -> String {
        let data = match arc.data_history {
            DataHistory::Rested => "* data history: D at rest from the operating point".to_string(),
            DataHistory::Lead => format!("* data history: D at the new level from the operating point, at the held level from {MID_EDGE:e} s"),
        };
        format!("* the latch is open from the operating point to its closing edge\n{data}")
    }

    fn clock_head(&self, cell: &CellSpec, _history: ClockHistory, vdd: f64) -> Result<Vec<(f64, f64)>> {
        open_clock(cell, vdd)
    }

    fn edge_lines(&self, cell: &CellSpec, clock_head: &str, vdd: f64) -> Result<String> {
        edge_lines(cell, clock_head, vdd)
    }

    fn relaxed_block(&self, setup: &Setup, cell: &CellSpec, _arc: &ConstraintArc, timing: &Timing, levels: &Levels, clock_head: &[(f64, f64)], output: &str, id: &str) -> Result<String> {
        relaxed_block(setup, cell, timing, levels, clock_head, output, id)
    }

    fn trial(&self, criterion: &Criterion, id: &str, output: &str) -> Result<String> {
        let (vdd, rising) = (criterion.vdd, criterion.capture_rising);
        let mut values = Values::new();
        values.set("id", id).set("output", output);
        if after_closing(criterion.check) {
            // Q is watched from before every trial's data edge, which starts
            // at the data floor or later; under the lead it has followed D
            // to the held level by LEAD_WATCH
            let watch_from = match criterion.data_history {
                DataHistory::Rested => MID_EDGE,
                DataHistory::Lead => LEAD_WATCH,
            };
            values
                .set("extreme", if rising { "max" } else { "min" })
                .num("limit", SETTLED * vdd)
                .num("watch_from", watch_from);
            deck::render(deck::LATCH_HOLD, &values)
        } else {
            values
                .num("direction", criterion.check.direction())
                .num("push_out", PUSH_OUT)
                .set("compare", if rising { "gt" } else { "lt" })
                .num("vmid", criterion.vmid)
                .num("vsettle", if rising { (1.0 - SETTLED) * vdd } else { SETTLED * vdd });
            deck::render(deck::LATCH_SETUP, &values)
        }
    }
}

// ---------------------------------------------------------------------------
// Delay drive
// ---------------------------------------------------------------------------

// How a delay arc of a latch is driven. D reaches Q through the open latch
// as a combinational arc, and the opening edge passes on a D that settled
// while the latch was closed. Both start where Q is low.
pub fn drive(cell: &CellSpec, arc: &DelayArc) -> Result<Drive> {
    if !arc.sides.is_empty() {
        bail!("{} to {} lists {} side states; a deck measures one variant", arc.related_pin, arc.pin, arc.sides.len());
    }
    let (enable, open_high) = cell.latch_enable()?;
    let (input, state) = match arc.timing_type.as_str() {
        "combinational" => (arc.related_pin.clone(), arc.side.clone()),
        "rising_edge" => {
            if arc.related_pin != enable || !open_high {
                bail!("{} to {} is no opening edge: {enable} opens the latch on its {} edge", arc.related_pin, arc.pin, if open_high { "rising" } else { "falling" });
            }
            let data = arc.data.clone().ok_or_else(|| anyhow::anyhow!("rising_edge arc needs data"))?;
            let mut state: BTreeMap<String, bool> = arc.side.clone();
            state.insert(enable, open_high);
            (data, state)
        }
        other => bail!("no latch delay drive for {other}"),
    };
    let value = |input_high: bool| -> Result<bool> {
        let mut values = state.clone();
        values.insert(input.clone(), input_high);
        cell.transparent_output(&arc.pin, &values)
    };
    let (low, high) = (value(false)?, value(true)?);
    if low == high {
        bail!("side state {:?} does not sensitise {input} to {}", arc.side, arc.pin);
    }
    if arc.timing_type == "combinational" && arc.timing_sense != if high { "positive_unate" } else { "negative_unate" } {
        bail!("{input} to {} is declared {} but the open latch gives the other sense", arc.pin, arc.timing_sense);
    }
    Ok(Drive { input, start_high: !high, first_rising: true, both_edges: true, side: arc.side.clone() })
}
