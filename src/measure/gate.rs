// ---------------------------------------------------------------------------
// gate.rs  setup and hold of integrated clock gates
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use anyhow::{Context, Result, bail, ensure};

use super::Setup;
use super::criterion::{Check, Criterion, DATA_FLOOR, Fall, Levels, PUSH_OUT, PassRule, RELAXED_LEAD, RELAXED_TAIL, Relaxed, SETTLE, SETTLED, Timing, Window, history_clock, history_note};
use crate::cells::{CellSpec, ClockHistory, ConstraintArc, DataHistory};
use crate::deck::{self, Values, pwl};
use crate::ngspice::Record;

#[derive(Debug)]
pub struct Gate;

// Every trial clocks one whole pulse. The clock stays high this long
// between its ramps, so that GCLK reaches its rail before the clock falls
// even behind a 1.5 ns clock slew.
pub const FLAT: f64 = 1e-9;

// ---------------------------------------------------------------------------
// Levels
// ---------------------------------------------------------------------------

// Levels of an enable input under test. The latch takes the enable while
// the clock is low, so setup captures the pin's new level and hold its old
// one. output_rising holds whether GCLK pulses on the measured clock edge.
pub fn levels(cell: &CellSpec, arc: &ConstraintArc, check: Check, data_rising: bool) -> Result<Levels> {
    if !arc.sides.is_empty() {
        bail!("{} lists {} side states; a deck measures one variant", arc.pin, arc.sides.len());
    }
    if arc.data_history != DataHistory::Rested {
        bail!("{} has no data history but D at rest", cell.name);
    }
    let (preset, mid, last, captured) = match check {
        Check::Setup => (!data_rising, !data_rising, data_rising, data_rising),
        Check::Hold => (data_rising, !data_rising, data_rising, !data_rising),
        Check::Recovery | Check::Removal | Check::SetupFalling | Check::HoldFalling => bail!("{} is a clock gate and has no {}", cell.name, check.timing_type()),
    };
    let enabled = |high: bool| cell.gate_enabled(&with_pin(&arc.side, &arc.pin, high));
    if enabled(false)? == enabled(true)? {
        bail!("side state {:?} does not let {} decide the latched enable", arc.side, arc.pin);
    }
    Ok(Levels { preset, mid, last, output_rising: enabled(captured)? })
}

// Level of the pin under test that enables the gate.
pub fn enabling_level(cell: &CellSpec, arc: &ConstraintArc) -> Result<bool> {
    let (low, high) = (cell.gate_enabled(&with_pin(&arc.side, &arc.pin, false))?, cell.gate_enabled(&with_pin(&arc.side, &arc.pin, true))?);
    if low == high {
        bail!("side state {:?} does not let {} decide the latched enable", arc.side, arc.pin);
    }
    Ok(high)
}

fn with_pin(side: &BTreeMap<String, bool>, pin: &str, high: bool) -> BTreeMap<String, bool> {
    let mut state = side.clone();
    state.insert(pin.to_string(), high);
    state
}

// A trial's clock falls along the ramp it rose on, and GCLK's fall is read
// at the rise threshold. Both hold only where the header's rise and fall
// thresholds agree, as in the hd and hdll headers.
pub fn check_thresholds(setup: &Setup) -> Result<()> {
    let header = &setup.header;
    let pairs = [
        ("input_threshold_pct", header.input_threshold_pct_rise, header.input_threshold_pct_fall),
        ("output_threshold_pct", header.output_threshold_pct_rise, header.output_threshold_pct_fall),
        ("slew_lower_threshold_pct", header.slew_lower_threshold_pct_rise, header.slew_lower_threshold_pct_fall),
        ("slew_upper_threshold_pct", header.slew_upper_threshold_pct_rise, header.slew_upper_threshold_pct_fall),
    ];
    for (name, rise, fall) in pairs {
        if rise != fall {
            bail!("{name}_rise {rise} and {name}_fall {fall} differ, and a clock gate trial takes one clock ramp for both edges");
        }
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Windows
// ---------------------------------------------------------------------------

// The relaxed run has the enable settled RELAXED_LEAD before the clock in
// every table, because only an enabled gate gives a CLK to GCLK delay.
pub fn relaxed_window(timing: &Timing) -> Window {
    let clock_50 = timing.check.clock_floor(timing.clock_before).max(DATA_FLOOR + timing.data_ramp + RELAXED_LEAD);
    let rest = timing.clock_ramp - timing.clock_before;
    let fall_start = clock_50 + rest + FLAT;
    let fall = Fall { clock_50: fall_start + rest, check_at: f64::NAN };
    Window { clock_50, check_at: f64::NAN, tstop: fall_start + timing.clock_ramp + RELAXED_TAIL, fall: Some(fall) }
}

// Clock pulse and stop time shared by the trials of the bracket (pass,
// fail). The rising edge sits where a flip-flop's clock edge would, and the
// run stops SETTLE after the later of GCLK's fall check and the data edge.
pub fn window(timing: &Timing, pass: f64, fail: f64, relaxed: Relaxed) -> Result<Window> {
    let fall_delay = relaxed.fall.context("the relaxed run gave no delay after the clock's fall")?;
    let edge = timing.window(pass, fail, relaxed.delay)?;
    let rest = timing.clock_ramp - timing.clock_before;
    let fall_start = edge.clock_50 + rest + FLAT;
    ensure!(
        edge.check_at < fall_start,
        "GCLK is checked at {:e}, after the clock starts to fall at {fall_start:e}",
        edge.check_at
    );
    let fall = Fall { clock_50: fall_start + rest, check_at: fall_start + rest + PUSH_OUT * fall_delay };
    let direction = timing.check.direction();
    let late = (direction * pass).max(direction * fail);
    let data_end = edge.clock_50 + late - timing.data_before + timing.data_ramp;
    let tstop = fall.check_at.max(data_end) + SETTLE;
    Ok(Window { clock_50: edge.clock_50, check_at: edge.check_at, tstop, fall: Some(fall) })
}

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------

// The relaxed run of a row: the enable settles RELAXED_LEAD before one
// clock pulse, and GCLK's delays after both clock edges are measured.
#[allow(clippy::too_many_arguments)]
pub fn relaxed_block(setup: &Setup, cell: &CellSpec, arc: &ConstraintArc, timing: &Timing, levels: &Levels, clock_head: &[(f64, f64)], output: &str, id: &str) -> Result<String> {
    let vdd = setup.vdd();
    let window = relaxed_window(timing);
    let fall = window.fall.context("relaxed window without a clock fall")?;
    let clock_start = window.clock_50 - timing.clock_before;
    let fall_start = fall.clock_50 - (timing.clock_ramp - timing.clock_before);
    let mut clock = clock_head.to_vec();
    clock.extend([(clock_start, 0.0), (clock_start + timing.clock_ramp, vdd), (fall_start, vdd), (fall_start + timing.clock_ramp, 0.0)]);
    let preset = super::level(levels.preset, vdd);
    let enabled = super::level(enabling_level(cell, arc)?, vdd);
    let end = window.clock_50 - RELAXED_LEAD;
    let mut values = Values::new();
    values
        .set("clock_pwl", pwl(&clock)?)
        .set("relaxed_pwl", pwl(&[(0.0, preset), (end - timing.data_ramp, preset), (end, enabled)])?)
        .num("tstep", setup.tstep)
        .num("retry_step", setup.retry_step())
        .num("tstop", window.tstop)
        .set("output", output)
        .num("vmid", setup.output_mid(true))
        .num("clock_start", clock_start)
        .num("clock_50", window.clock_50)
        .num("fall_start", fall_start)
        .num("fall_50", fall.clock_50)
        .set("id", id);
    deck::render(deck::GATE_RELAXED, &values)
}

// The point template's lines that place a bracket's clock pulse and stop time.
pub fn pulse_lines(preset_clock: &str, vdd: f64) -> Result<String> {
    let mut values = Values::new();
    values
        .num("push_out", PUSH_OUT)
        .num("flat", FLAT)
        .num("settle", SETTLE)
        .set("preset_clock", preset_clock)
        .num("vdd", vdd);
    Ok(deck::render(deck::GATE_PULSE, &values)?.trim_end().to_string())
}

// ---------------------------------------------------------------------------
// Pass rule
// ---------------------------------------------------------------------------

impl PassRule for Gate {
    fn levels(&self, cell: &CellSpec, arc: &ConstraintArc, check: Check, data_rising: bool) -> Result<Levels> {
        levels(cell, arc, check, data_rising)
    }

    fn check_header(&self, setup: &Setup) -> Result<()> {
        check_thresholds(setup)
    }

    fn window(&self, timing: &Timing, pass: f64, fail: f64, relaxed: Relaxed) -> Result<Window> {
        window(timing, pass, fail, relaxed)
    }

    fn relaxed_window(&self, timing: &Timing) -> Window {
        relaxed_window(timing)
    }

    // both delays of the relaxed run, each positive
    fn read_relaxed(&self, record: &Record) -> Result<Relaxed> {
        let (delay, fall) = (record.figure("relaxed")?, record.figure("relaxed_fall")?);
        if !(delay > 0.0 && fall > 0.0) {
            bail!("relaxed CLK to GCLK delays {delay:e} and {fall:e} are not both positive");
        }
        Ok(Relaxed { delay, fall: Some(fall) })
    }

    // A pulse passes when GCLK is past its threshold PUSH_OUT times the
    // relaxed delay after each clock edge, reaches within SETTLED of VDD
    // in between, and ends within SETTLED of 0 V. A quiet clock passes while
    // GCLK stays within SETTLED of 0 V from the clock's ramp to the end.
    fn judge(&self, criterion: &Criterion, record: &Record, window: &Window) -> Result<bool> {
        let fall = window.fall.context("the trial's window has no clock fall")?;
        for (name, expected) in [("tq", window.check_at), ("tfall", fall.check_at)] {
            let at = record.figure(name)?;
            if (at - expected).abs() > 1e-15 + 1e-9 * expected {
                bail!("GCLK checked at {at:e} ({name}), where {PUSH_OUT} times the relaxed delay puts it at {expected:e}");
            }
        }
        let (vq, vfall, peak, vend) = (record.figure("vq")?, record.figure("vfall")?, record.figure("peak")?, record.figure("vend")?);
        let (vdd, vmid) = (criterion.vdd, criterion.vmid);
        Ok(if criterion.capture_rising {
            vq > vmid && peak >= (1.0 - SETTLED) * vdd && vfall < vmid && vend < SETTLED * vdd
        } else {
            peak <= SETTLED * vdd
        })
    }

    fn history_note(&self, arc: &ConstraintArc) -> String {
        history_note(arc.history)
    }

    fn clock_head(&self, _cell: &CellSpec, history: ClockHistory, vdd: f64) -> Result<Vec<(f64, f64)>> {
        Ok(history_clock(history, vdd))
    }

    fn edge_lines(&self, _cell: &CellSpec, clock_head: &str, vdd: f64) -> Result<String> {
        pulse_lines(clock_head, vdd)
    }

    fn carried(&self) -> Option<&'static str> {
        Some("let relaxed_fall_v = 0")
    }

    fn relaxed_block(&self, setup: &Setup, cell: &CellSpec, arc: &ConstraintArc, timing: &Timing, levels: &Levels, clock_head: &[(f64, f64)], output: &str, id: &str) -> Result<String> {
        relaxed_block(setup, cell, arc, timing, levels, clock_head, output, id)
    }

    fn trial(&self, criterion: &Criterion, id: &str, output: &str) -> Result<String> {
        let (vdd, vmid) = (criterion.vdd, criterion.vmid);
        let number = deck::spice_number;
        let pass = if criterion.capture_rising {
            format!("(vq gt {}) & (peak ge {}) & (vfall lt {}) & (vend lt {})", number(vmid), number((1.0 - SETTLED) * vdd), number(vmid), number(SETTLED * vdd))
        } else {
            format!("peak le {}", number(SETTLED * vdd))
        };
        let mut values = Values::new();
        values.set("id", id).set("output", output).set("pass", pass);
        deck::render(deck::GATE_TRIAL, &values)
    }
}
