// ---------------------------------------------------------------------------
// flipflop.rs  flip-flop pass criterion of constraint trials
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use anyhow::{Result, bail};

use super::criterion::{Check, Criterion, Levels, MID_EDGE, PUSH_OUT, PassRule, RELAXED_LEAD, Relaxed, RelaxedDeck, SETTLE, SETTLED, Timing, Window, data_head, history_clock, history_note};
use super::{Setup, level};
use crate::cells::{CellSpec, ClockHistory, ConstraintArc, DataHistory, evaluate};
use crate::deck::{self, Values, pwl};
use crate::ngspice::Record;

#[derive(Debug)]
pub struct FlipFlop;

impl Criterion {
    // the criterion of a flip-flop
    pub fn new(setup: &Setup, check: Check, levels: &Levels) -> Criterion {
        Criterion::with_rule(&FlipFlop, setup, check, levels)
    }
}

// ---------------------------------------------------------------------------
// Levels
// ---------------------------------------------------------------------------

fn levels(cell: &CellSpec, arc: &ConstraintArc, check: Check, data_rising: bool) -> Result<Levels> {
    let ff = cell.ff.as_ref().ok_or_else(|| anyhow::anyhow!("{} has no ff group", cell.name))?;
    if !arc.sides.is_empty() {
        bail!("{} lists {} side states; a deck measures one variant", arc.pin, arc.sides.len());
    }
    if arc.data_history != DataHistory::Rested {
        bail!("{} has no data history but D at rest", cell.name);
    }
    let (preset, mid, last, captured) = match check {
        Check::Setup => (!data_rising, !data_rising, data_rising, data_rising),
        Check::Hold => (data_rising, !data_rising, data_rising, !data_rising),
        Check::Recovery | Check::Removal => return clear_levels(cell, arc, check, data_rising),
        Check::SetupFalling | Check::HoldFalling => bail!("{} is a flip-flop and has no {}", cell.name, check.timing_type()),
    };
    let stored = |pin_high: bool| -> Result<bool> {
        let mut values: BTreeMap<String, bool> = arc.side.clone();
        values.insert(arc.pin.clone(), pin_high);
        evaluate(&ff.next_state, &values)
    };
    if stored(false)? == stored(true)? {
        bail!("side state {:?} does not let {} reach the storage node", arc.side, arc.pin);
    }
    let before = stored(preset)?;
    let after = stored(captured)?;
    if before == after {
        bail!("output would not switch for {:?} of {}", check, arc.pin);
    }
    Ok(Levels { preset, mid, last, output_rising: after })
}

// The clear pin is asserted from the start and released at the edge under
// test. `output_rising` is the edge of the output when the clock captures
// the side state's data, which recovery waits for and removal must not see.
fn clear_levels(cell: &CellSpec, arc: &ConstraintArc, check: Check, data_rising: bool) -> Result<Levels> {
    let ff = cell.ff.as_ref().ok_or_else(|| anyhow::anyhow!("{} has no ff group", cell.name))?;
    let asserted = cell.clear_level(&arc.pin)?;
    if data_rising == asserted {
        bail!("{} is released by a {} edge, so {} has no {} table", arc.pin, if asserted { "falling" } else { "rising" }, check.timing_type(), if data_rising { "rise" } else { "fall" });
    }
    if !evaluate(&ff.next_state, &arc.side)? {
        bail!("side state {:?} makes the clock capture the cleared level, so the release of {} cannot show", arc.side, arc.pin);
    }
    let output_rising = !cell.cleared_output(&arc.output)?;
    Ok(Levels { preset: asserted, mid: asserted, last: !asserted, output_rising })
}

// ---------------------------------------------------------------------------
// Pass rule
// ---------------------------------------------------------------------------

impl PassRule for FlipFlop {
    fn levels(&self, cell: &CellSpec, arc: &ConstraintArc, check: Check, data_rising: bool) -> Result<Levels> {
        levels(cell, arc, check, data_rising)
    }

    fn window(&self, timing: &Timing, pass: f64, fail: f64, relaxed: Relaxed) -> Result<Window> {
        timing.window(pass, fail, relaxed.delay)
    }

    // Setup, hold and recovery pass when the output is past its threshold at
    // PUSH_OUT times the relaxed clock-to-output and within SETTLED of its
    // new rail at the end. Removal passes when the output never leaves
    // SETTLED of its cleared level.
    fn judge(&self, criterion: &Criterion, record: &Record, window: &Window) -> Result<bool> {
        let (vdd, rising) = (criterion.vdd, criterion.capture_rising);
        if criterion.check == Check::Removal {
            let peak = record.figure("peak")?;
            return Ok(if rising { peak <= SETTLED * vdd } else { peak >= (1.0 - SETTLED) * vdd });
        }
        let at = record.figure("tq")?;
        if (at - window.check_at).abs() > 1e-15 + 1e-9 * window.check_at {
            bail!("output checked at {at:e}, where {PUSH_OUT} times the relaxed clock-to-output puts it at {:e}", window.check_at);
        }
        let (vq, vend) = (record.figure("vq")?, record.figure("vend")?);
        Ok(if rising { vq > criterion.vmid && vend > (1.0 - SETTLED) * vdd } else { vq < criterion.vmid && vend < SETTLED * vdd })
    }

    fn history_note(&self, arc: &ConstraintArc) -> String {
        history_note(arc.history)
    }

    fn clock_head(&self, _cell: &CellSpec, history: ClockHistory, vdd: f64) -> Result<Vec<(f64, f64)>> {
        Ok(history_clock(history, vdd))
    }

    fn edge_lines(&self, _cell: &CellSpec, clock_head: &str, vdd: f64) -> Result<String> {
        let mut values = Values::new();
        values.num("push_out", PUSH_OUT).num("settle", SETTLE).set("preset_clock", clock_head).num("vdd", vdd);
        Ok(deck::render(deck::CONSTRAINT_EDGE, &values)?.trim_end().to_string())
    }

    // The relaxed run of a row: the pin at its last level RELAXED_LEAD
    // before the clock, or for hold at its mid level.
    fn relaxed_block(&self, setup: &Setup, _cell: &CellSpec, _arc: &ConstraintArc, timing: &Timing, levels: &Levels, clock_head: &[(f64, f64)], output: &str, id: &str) -> Result<String> {
        let vdd = setup.vdd();
        let window = timing.relaxed();
        let clock_start = window.clock_50 - timing.clock_before;
        let mut clock = clock_head.to_vec();
        clock.extend([(clock_start, 0.0), (clock_start + timing.clock_ramp, vdd)]);
        let relaxed_pwl = if timing.check.relaxed_lead() {
            let (preset, last) = (level(levels.preset, vdd), level(levels.last, vdd));
            let end = window.clock_50 - RELAXED_LEAD;
            pwl(&[(0.0, preset), (end - timing.data_ramp, preset), (end, last)])?
        } else {
            data_head(levels, vdd)?
        };
        RelaxedDeck { clock: &clock, pin: relaxed_pwl, clock_start, clock_50: window.clock_50, tstop: window.tstop }.render(setup, levels, output, id)
    }

    fn trial(&self, criterion: &Criterion, id: &str, output: &str) -> Result<String> {
        let (vdd, rising) = (criterion.vdd, criterion.capture_rising);
        let mut values = Values::new();
        values.set("id", id).set("output", output);
        if criterion.check == Check::Removal {
            // MID_EDGE comes before the release and the clock edge of every trial
            values
                .set("extreme", if rising { "max" } else { "min" })
                .set("compare", if rising { "le" } else { "ge" })
                .num("limit", if rising { SETTLED * vdd } else { (1.0 - SETTLED) * vdd })
                .num("watch_from", MID_EDGE);
            deck::render(deck::CONSTRAINT_REMOVAL, &values)
        } else {
            values
                .set("compare", if rising { "gt" } else { "lt" })
                .num("vmid", criterion.vmid)
                .num("vsettle", if rising { (1.0 - SETTLED) * vdd } else { SETTLED * vdd });
            deck::render(deck::CONSTRAINT_CAPTURE, &values)
        }
    }
}
