// ---------------------------------------------------------------------------
// constraint.rs  setup, hold, recovery and removal by offset bisection
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

use super::bisect::{self, Bracket, HALVINGS_PER_WIDENING, MAX_WIDENINGS, Search, Trial, WARM_HALF_WIDTH, WARM_HALVINGS, WIDEN_FACTOR};
use super::surface;
use super::delay::header;
use super::gate;
use super::latch;
use super::{CellDeck, FAST, Setup, level, preset_clock, side_sources};
use crate::cells::{CellKind, CellSpec, ClockHistory, ConstraintArc, evaluate};
use crate::deck::{self, Values, pwl, spice_number};
use crate::ngspice::{self, Record};
use crate::results::{Counts, Table};

// Stimulus times. The preset pulse of preset_clock ends at 0.72 ns. A data
// edge or a setup table's clock edge that came sooner than about 0.5 ns after
// it moved setup by up to 2.8 ps, so both wait until DATA_FLOOR.
pub const DATA_FLOOR: f64 = 1.25e-9;
pub const SETUP_CLOCK_FLOOR: f64 = 1.3e-9;
// A hold table's data moves to its mid level at MID_EDGE and the clock
// crosses its threshold no sooner than HOLD_CLOCK_50. The hold of D still
// moved by 0.2 ps a nanosecond of that lead at 3 ns, because a node of the
// scan multiplexer settles slowly after D changes, so the lead stays at 3 ns.
pub const MID_EDGE: f64 = 1.0e-9;
pub const HOLD_CLOCK_50: f64 = 4.0e-9;
// quiet time after the later of the checked output time and the end of the
// data edge, in which the output must settle
pub const SETTLE: f64 = 0.5e-9;
// the relaxed run stops this long after its clock ramp ends
pub const RELAXED_TAIL: f64 = 1e-9;
// offsets beyond this fail the point
pub const OFFSET_LIMIT: f64 = 3e-9;
const LOAD: f64 = 5e-15;

// pass criterion of a flip-flop, against the relaxed clock-to-output
pub const PUSH_OUT: f64 = 1.10;
pub const RELAXED_LEAD: f64 = 2e-9;
// share of VDD within which an output counts as at its rail
pub const SETTLED: f64 = 0.10;

// brackets of the first point of a row, 2 ns halved to under 0.5 ps
pub const FIRST_SETUP: Bracket    = Bracket { pass: 1.5e-9, fail: -0.5e-9, halvings: 12 };
pub const FIRST_HOLD: Bracket     = Bracket { pass: 1.0e-9, fail: -1.0e-9, halvings: 12 };
pub const FIRST_RECOVERY: Bracket = Bracket { pass: 1.5e-9, fail: -0.5e-9, halvings: 12 };
pub const FIRST_REMOVAL: Bracket  = Bracket { pass: 1.0e-9, fail: -1.0e-9, halvings: 12 };

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Check {
    Setup,
    Hold,
    // a clear pin's release before the clock
    Recovery,
    // a clear pin's release after the clock
    Removal,
    // a latch's data against its closing edge, when that edge falls
    SetupFalling,
    HoldFalling,
}

impl Check {
    pub fn parse(timing_type: &str) -> Result<Check> {
        match timing_type {
            "setup_rising" => Ok(Check::Setup),
            "hold_rising" => Ok(Check::Hold),
            "recovery_rising" => Ok(Check::Recovery),
            "removal_rising" => Ok(Check::Removal),
            "setup_falling" => Ok(Check::SetupFalling),
            "hold_falling" => Ok(Check::HoldFalling),
            other => bail!("no constraint measurement for {other}"),
        }
    }

    fn first_bracket(self) -> Bracket {
        match self {
            Check::Setup | Check::SetupFalling => FIRST_SETUP,
            Check::Hold | Check::HoldFalling => FIRST_HOLD,
            Check::Recovery => FIRST_RECOVERY,
            Check::Removal => FIRST_REMOVAL,
        }
    }

    // Earliest threshold crossing of the clock edge under test. A clear pin
    // holds its preset level until its release, and a latch's data rests at
    // its first level from the operating point, so neither needs the hold
    // lead.
    pub fn clock_floor(self, clock_before: f64) -> f64 {
        match self {
            Check::Setup | Check::Recovery | Check::Removal | Check::SetupFalling | Check::HoldFalling => SETUP_CLOCK_FLOOR + clock_before,
            Check::Hold => HOLD_CLOCK_50,
        }
    }

    pub fn timing_type(self) -> &'static str {
        match self {
            Check::Setup => "setup_rising",
            Check::Hold => "hold_rising",
            Check::Recovery => "recovery_rising",
            Check::Removal => "removal_rising",
            Check::SetupFalling => "setup_falling",
            Check::HoldFalling => "hold_falling",
        }
    }

    // sign of the data edge's time against the clock for a growing offset
    pub fn direction(self) -> f64 {
        match self {
            Check::Setup | Check::Recovery | Check::SetupFalling => -1.0,
            Check::Hold | Check::Removal | Check::HoldFalling => 1.0,
        }
    }

    // the pin under test drives the clear
    pub fn on_clear(self) -> bool {
        matches!(self, Check::Recovery | Check::Removal)
    }

    // The relaxed run moves the pin to its last level RELAXED_LEAD before
    // the clock, except for hold, whose relaxed run keeps the mid level.
    fn relaxed_lead(self) -> bool {
        self != Check::Hold
    }
}

// Levels of the constrained pin in one table: preset before the first clock
// pulse, then `mid`, then `last` at the edge under test.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Levels {
    pub preset: bool,
    pub mid: bool,
    pub last: bool,
    pub output_rising: bool,
}

// Work out the data levels and the output edge the criterion expects, and
// check that the side state lets the pin reach the storage node.
pub fn levels(cell: &CellSpec, arc: &ConstraintArc, check: Check, data_rising: bool) -> Result<Levels> {
    if cell.kind == CellKind::ClockGate {
        return gate::levels(cell, arc, check, data_rising);
    }
    if cell.kind == CellKind::Latch {
        return latch::levels(cell, arc, check, data_rising);
    }
    let ff = cell.ff.as_ref().ok_or_else(|| anyhow::anyhow!("{} has no ff group", cell.name))?;
    if !arc.sides.is_empty() {
        bail!("{} lists {} side states; a deck measures one variant", arc.pin, arc.sides.len());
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

// Data edges that a check has tables for: both for setup and hold, the
// release of the clear pin alone for recovery and removal.
pub fn data_edges(cell: &CellSpec, arc: &ConstraintArc, check: Check) -> Result<Vec<bool>> {
    if check.on_clear() { Ok(vec![!cell.clear_level(&arc.pin)?]) } else { Ok(vec![true, false]) }
}

// What a trial must show to pass. The deck judges each trial and prints
// the figures it judged by; the replay judges them again and fails a point
// whose deck decided otherwise.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Criterion {
    pub check: Check,
    // the output edge of a capture; for a clock gate, whether GCLK pulses
    pub capture_rising: bool,
    pub vdd: f64,
    pub vmid: f64,
    pub kind: CellKind,
}

// Delays of a row's relaxed run: clock to output, and for a clock gate also
// GCLK's fall after the clock's.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Relaxed {
    pub delay: f64,
    pub fall: Option<f64>,
}

impl Criterion {
    pub fn new(setup: &Setup, check: Check, levels: &Levels) -> Criterion {
        Criterion { check, capture_rising: levels.output_rising, vdd: setup.vdd(), vmid: setup.output_mid(levels.output_rising), kind: CellKind::FlipFlop }
    }

    // The criterion of the cell's kind.
    pub fn for_cell(cell: &CellSpec, setup: &Setup, check: Check, levels: &Levels) -> Result<Criterion> {
        if cell.kind == CellKind::ClockGate {
            gate::check_thresholds(setup)?;
        }
        Ok(Criterion { kind: cell.kind, ..Criterion::new(setup, check, levels) })
    }

    // Clock and stop time of the trials of the bracket (pass, fail).
    pub fn window(&self, timing: &Timing, pass: f64, fail: f64, relaxed: Relaxed) -> Result<Window> {
        match self.kind {
            CellKind::ClockGate => gate::window(timing, pass, fail, relaxed),
            CellKind::Latch => latch::window(timing, pass, fail, relaxed),
            _ => timing.window(pass, fail, relaxed.delay),
        }
    }

    // A latch's transparent D-to-Q depends on the data slew, so each of its
    // points has a relaxed run of its own; a row shares one otherwise.
    pub fn relaxed_each_point(&self) -> bool {
        self.kind == CellKind::Latch
    }

    pub fn relaxed_window(&self, timing: &Timing) -> Window {
        match self.kind {
            CellKind::ClockGate => gate::relaxed_window(timing),
            _ => timing.relaxed(),
        }
    }

    // A relaxed run's delays as its record prints them.
    pub fn read_relaxed(&self, record: &Record) -> Result<Relaxed> {
        if self.kind == CellKind::ClockGate {
            return self.read_pulse_relaxed(record);
        }
        let value = record.figure("relaxed")?;
        if !(value > 0.0) {
            bail!("relaxed clock-to-output {value:e} is not positive");
        }
        Ok(Relaxed { delay: value, fall: None })
    }

    // Setup, hold and recovery pass when the output is past its threshold at
    // PUSH_OUT times the relaxed clock-to-output and within SETTLED of its
    // new rail at the end. Removal passes when the output never leaves
    // SETTLED of its cleared level.
    pub fn judge(&self, record: &Record, window: &Window) -> Result<bool> {
        if self.kind == CellKind::ClockGate {
            return self.judge_pulse(record, window);
        }
        if self.kind == CellKind::Latch {
            return self.judge_latch(record, window);
        }
        let (vdd, rising) = (self.vdd, self.capture_rising);
        if self.check == Check::Removal {
            let peak = record.figure("peak")?;
            return Ok(if rising { peak <= SETTLED * vdd } else { peak >= (1.0 - SETTLED) * vdd });
        }
        let at = record.figure("tq")?;
        if (at - window.check_at).abs() > 1e-15 + 1e-9 * window.check_at {
            bail!("output checked at {at:e}, where {PUSH_OUT} times the relaxed clock-to-output puts it at {:e}", window.check_at);
        }
        let (vq, vend) = (record.figure("vq")?, record.figure("vend")?);
        Ok(if rising { vq > self.vmid && vend > (1.0 - SETTLED) * vdd } else { vq < self.vmid && vend < SETTLED * vdd })
    }

    // the deck's lines that judge a trial
    fn trial(&self, id: &str, output: &str) -> Result<String> {
        if self.kind == CellKind::ClockGate {
            return self.pulse_trial(id, output);
        }
        if self.kind == CellKind::Latch {
            return self.latch_trial(id, output);
        }
        let (vdd, rising) = (self.vdd, self.capture_rising);
        let mut values = Values::new();
        values.set("id", id).set("output", output);
        if self.check == Check::Removal {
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
                .num("vmid", self.vmid)
                .num("vsettle", if rising { (1.0 - SETTLED) * vdd } else { SETTLED * vdd });
            deck::render(deck::CONSTRAINT_CAPTURE, &values)
        }
    }
}

// The written value of a point measured under several side states: the
// larger, which is the later setup or the later hold.
pub fn worst_of_sides(values: &[f64]) -> Result<f64> {
    if values.is_empty() {
        bail!("no side state was measured");
    }
    if let Some(value) = values.iter().find(|value| !value.is_finite()) {
        bail!("side state value {value} is not finite");
    }
    Ok(values.iter().copied().fold(f64::NEG_INFINITY, f64::max))
}

#[derive(Clone, Debug, PartialEq)]
pub struct ConstraintTable {
    pub check: Check,
    pub data_rising: bool,
    pub clock_slews: Vec<f64>,
    pub data_slews: Vec<f64>,
    // Predicted values, one a point. With them every point starts from a
    // bracket about its own prediction; without them the first row starts
    // cold and every later row is predicted from the row before it.
    pub guesses: Option<Vec<Vec<f64>>>,
    // With allowed errors, each point runs two trials at its guess plus and
    // less its allowed error instead of a search.
    pub allowed: Option<Vec<Vec<f64>>>,
}

// Outcome of a point's two trials, in the table of a trial deck.
pub const UPPER_FAILED: f64 = 0.0;
pub const WITHIN: f64 = 1.0;
pub const LOWER_PASSED: f64 = 2.0;

pub fn trials_of(code: f64) -> Result<surface::Trials> {
    if code == UPPER_FAILED {
        Ok(surface::Trials { upper: false, lower: None })
    } else if code == WITHIN {
        Ok(surface::Trials { upper: true, lower: Some(false) })
    } else if code == LOWER_PASSED {
        Ok(surface::Trials { upper: true, lower: Some(true) })
    } else {
        bail!("{code} is no trial outcome")
    }
}

impl ConstraintTable {
    pub fn new(check: Check, data_rising: bool, clock_slews: &[f64], data_slews: &[f64]) -> ConstraintTable {
        ConstraintTable { check, data_rising, clock_slews: clock_slews.to_vec(), data_slews: data_slews.to_vec(), guesses: None, allowed: None }
    }

    fn guess(&self, row: usize, column: usize) -> Result<Option<f64>> {
        let Some(guesses) = &self.guesses else { return Ok(None) };
        if guesses.len() != self.clock_slews.len() || guesses.iter().any(|line| line.len() != self.data_slews.len()) {
            bail!("guesses do not match the table's indices");
        }
        let value = guesses[row][column];
        if !value.is_finite() {
            bail!("guess {value} at ({row}, {column}) is not finite");
        }
        Ok(Some(value))
    }

    // the trials' written value and allowed error
    fn trial_ends(&self, row: usize, column: usize) -> Result<Option<(f64, f64)>> {
        let Some(allowed) = &self.allowed else { return Ok(None) };
        let Some(written) = self.guess(row, column)? else { bail!("trials without written values") };
        if allowed.len() != self.clock_slews.len() || allowed.iter().any(|line| line.len() != self.data_slews.len()) {
            bail!("allowed errors do not match the table's indices");
        }
        let error = allowed[row][column];
        if !(error > 0.0 && error.is_finite()) {
            bail!("allowed error {error} at ({row}, {column}) is not positive");
        }
        Ok(Some((written, error)))
    }
}

// Bracket of a point from the points measured before it: a given guess,
// the first row's rule, or for a later row its first point about the first
// point of the row before and every other point about its neighbour in the
// row before, shifted as the row's first point moved.
pub fn bracket(table: &ConstraintTable, row: usize, column: usize, before: &[Vec<Option<f64>>], this_row: &[Option<f64>]) -> Result<Bracket> {
    if let Some(guess) = table.guess(row, column)? {
        return bisect::about(guess);
    }
    let known = |value: Option<f64>| value.ok_or_else(|| anyhow::anyhow!("a point it is predicted from failed, so its bracket is unknown"));
    if row == 0 {
        if column == 0 {
            return Ok(table.check.first_bracket());
        }
        let values = this_row[..column].iter().map(|value| known(*value)).collect::<Result<Vec<f64>>>()?;
        return bisect::warm(bisect::predict(&table.data_slews, &values, column)?);
    }
    let above = before.get(row - 1).ok_or_else(|| anyhow::anyhow!("row {row} has no row before it"))?;
    let first_above = known(above[0])?;
    if column == 0 {
        return bisect::warm(first_above);
    }
    let first = known(this_row[0])?;
    bisect::about(known(above[column])? + first - first_above)
}

// Where the clock edge and the stop time of a bracket's trials lie. The deck
// works them out the same way; the replay checks every trial's stop time.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Timing {
    pub check: Check,
    // full clock ramp and its share before the input threshold
    pub clock_ramp: f64,
    pub clock_before: f64,
    pub data_ramp: f64,
    pub data_before: f64,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Window {
    // the clock's threshold crossing
    pub clock_50: f64,
    // the output must be past its threshold here; removal watches it at
    // least this long
    pub check_at: f64,
    pub tstop: f64,
    // a clock gate's trial clocks a whole pulse
    pub fall: Option<gate::Fall>,
}

impl Timing {
    // Clock and stop time shared by every trial of the bracket (pass, fail):
    // the earliest data edge starts no sooner than DATA_FLOOR, and the run
    // stops SETTLE after the later of the checked time and the last data edge.
    pub fn window(&self, pass: f64, fail: f64, relaxed: f64) -> Result<Window> {
        if !(pass.is_finite() && fail.is_finite() && relaxed.is_finite()) {
            bail!("bracket ({pass:e}, {fail:e}) or relaxed {relaxed:e} is not finite");
        }
        let direction = self.check.direction();
        let early = (direction * pass).min(direction * fail);
        let late = (direction * pass).max(direction * fail);
        let clock_50 = self.check.clock_floor(self.clock_before).max(DATA_FLOOR + self.data_before - early);
        let check_at = clock_50 + PUSH_OUT * relaxed;
        let tstop = check_at.max(clock_50 + late - self.data_before + self.data_ramp) + SETTLE;
        Ok(Window { clock_50, check_at, tstop, fall: None })
    }

    // the relaxed run: data settled RELAXED_LEAD before the clock, or for
    // hold the mid level of the preset
    pub fn relaxed(&self) -> Window {
        let mut clock_50 = self.check.clock_floor(self.clock_before);
        if self.check.relaxed_lead() {
            clock_50 = clock_50.max(DATA_FLOOR + self.data_ramp + RELAXED_LEAD);
        }
        let tstop = clock_50 + (self.clock_ramp - self.clock_before) + RELAXED_TAIL;
        Window { clock_50, check_at: f64::NAN, tstop, fall: None }
    }
}

pub fn timing(setup: &Setup, table: &ConstraintTable, row: usize, column: usize) -> Result<Timing> {
    let clock_ramp = setup.ramp(table.clock_slews[row], true)?;
    let data_ramp = setup.ramp(table.data_slews[column], table.data_rising)?;
    Ok(Timing {
        check: table.check,
        clock_ramp,
        clock_before: setup.input_share(true) * clock_ramp,
        data_ramp,
        data_before: setup.input_share(table.data_rising) * data_ramp,
    })
}

// Prefix of a table's point ids in a deck of several tables.
pub fn table_prefix(index: usize, count: usize) -> String {
    if count == 1 { String::new() } else { format!("t{index} ") }
}

pub fn render(setup: &Setup, cell: &CellSpec, cell_deck: &CellDeck, arc: &ConstraintArc, tables: &[ConstraintTable]) -> Result<String> {
    let vdd = setup.vdd();
    let output = deck::node(&arc.output);
    let mut sources = vec![match (cell.kind, arc.history) {
        (CellKind::Latch, _) => "* the latch is open from the operating point to its closing edge".to_string(),
        (_, ClockHistory::Pulsed) => "* clock history: a pulse loads the preset data".to_string(),
        (_, ClockHistory::Held) => "* clock history: low from the operating point to the measured edge".to_string(),
    }];
    sources.extend(side_sources(&arc.side, vdd));
    sources.push(format!("vclock {} 0 pwl(0 0 1e-9 0)", deck::node(&arc.related_pin)));
    sources.push(format!("vdata {} 0 pwl(0 0 1e-9 0)", deck::node(&arc.pin)));
    let clock_head = if cell.kind == CellKind::Latch { latch::open_clock(cell, vdd)? } else { history_clock(arc.history, vdd) };
    let preset_pulse = pwl(&clock_head)?;
    let window = match cell.kind {
        CellKind::ClockGate => gate::pulse_lines(&preset_pulse, vdd)?,
        CellKind::Latch => latch::edge_lines(cell, &preset_pulse, vdd)?,
        _ => edge_lines(&preset_pulse, vdd)?,
    };
    // vectors the points carry over, made in the const plot so that destroy all keeps them
    let mut blocks = vec!["let prev = 0\nlet prev2 = 0\nlet relaxed_v = 0".to_string()];
    for (index, table) in tables.iter().enumerate() {
        for row in 0..table.clock_slews.len() {
            for column in 0..table.data_slews.len() {
                blocks.push(format!("let {} = 0", stored(index, row, column)));
            }
        }
    }
    if cell.kind == CellKind::ClockGate {
        blocks.push("let relaxed_fall_v = 0".to_string());
    }
    for (index, table) in tables.iter().enumerate() {
        let prefix = table_prefix(index, tables.len());
        let levels = levels(cell, arc, table.check, table.data_rising)?;
        let criterion = Criterion::for_cell(cell, setup, table.check, &levels)?;
        let (preset, mid, last) = (level(levels.preset, vdd), level(levels.mid, vdd), level(levels.last, vdd));
        let head = pwl(&[(0.0, preset), (MID_EDGE, preset), (MID_EDGE + FAST, mid)])?;
        let vmid = setup.output_mid(levels.output_rising);
        for row in 0..table.clock_slews.len() {
            for column in 0..table.data_slews.len() {
                let timing = timing(setup, table, row, column)?;
                let id = format!("{prefix}{row}_{column}");
                let relaxed = if criterion.relaxed_each_point() {
                    latch::relaxed_block(setup, cell, &timing, &levels, &clock_head, &output, &id)?
                } else if column == 0 && cell.kind == CellKind::ClockGate {
                    gate::relaxed_block(setup, cell, arc, &timing, &levels, &clock_head, &output, &id)?
                } else if column == 0 {
                    let window = timing.relaxed();
                    let clock_start = window.clock_50 - timing.clock_before;
                    let mut clock = clock_head.clone();
                    clock.extend([(clock_start, 0.0), (clock_start + timing.clock_ramp, vdd)]);
                    let relaxed_pwl = if table.check.relaxed_lead() {
                        let end = window.clock_50 - RELAXED_LEAD;
                        pwl(&[(0.0, preset), (end - timing.data_ramp, preset), (end, last)])?
                    } else {
                        head.clone()
                    };
                    let mut values = Values::new();
                    values
                        .set("clock_pwl", pwl(&clock)?)
                        .set("relaxed_pwl", relaxed_pwl)
                        .num("tstep", setup.tstep)
                        .num("retry_step", setup.retry_step())
                        .num("tstop", window.tstop)
                        .set("output", output.clone())
                        .num("vmid", vmid)
                        .set("out_edge", if levels.output_rising { "rise" } else { "fall" })
                        .num("clock_start", clock_start)
                        .num("clock_50", window.clock_50)
                        .set("id", id.clone());
                    deck::render(deck::CONSTRAINT_RELAXED, &values)?
                } else {
                    String::new()
                };
                let (predict, pass_end, fail_end, halvings, widenings) = if let Some((written, error)) = table.trial_ends(row, column)? {
                    ("* two trials about the written value".to_string(), spice_number(written + error), spice_number(written - error), "0".to_string(), 0)
                } else if let Some(guess) = table.guess(row, column)? {
                    let bracket = bisect::about(guess)?;
                    ("* bracket about a fitted value".to_string(), spice_number(bracket.pass), spice_number(bracket.fail), bracket.halvings.to_string(), MAX_WIDENINGS)
                } else if row == 0 {
                    match column {
                        0 => {
                            let bracket = table.check.first_bracket();
                            ("* first point of the table".to_string(), spice_number(bracket.pass), spice_number(bracket.fail), bracket.halvings.to_string(), MAX_WIDENINGS)
                        }
                        1 => ("let pred = prev".to_string(), warm_end(1.0), warm_end(-1.0), WARM_HALVINGS.to_string(), MAX_WIDENINGS),
                        _ => {
                            let k = bisect::extrapolation(&table.data_slews, column)?;
                            (format!("let pred = prev + {} * (prev - prev2)", spice_number(k)), warm_end(1.0), warm_end(-1.0), WARM_HALVINGS.to_string(), MAX_WIDENINGS)
                        }
                    }
                } else if column == 0 {
                    (format!("let pred = {}", stored(index, row - 1, 0)), warm_end(1.0), warm_end(-1.0), WARM_HALVINGS.to_string(), MAX_WIDENINGS)
                } else {
                    let predict = format!(
                        "let pred = {} + {} - {}\n{}",
                        stored(index, row - 1, column),
                        stored(index, row, 0),
                        stored(index, row - 1, 0),
                        about_lines()
                    );
                    (predict, "pred + hw".to_string(), "pred - hw".to_string(), "nh".to_string(), MAX_WIDENINGS)
                };
                let mut values = Values::new();
                values
                    .set("trial", criterion.trial(&id, &output)?)
                    .set("id", id)
                    .num("data_ramp", timing.data_ramp)
                    .num("ramp_before", timing.data_before)
                    .num("clock_before", timing.clock_before)
                    .num("clock_ramp", timing.clock_ramp)
                    .set("relaxed", relaxed)
                    .set("predict", predict)
                    .set("pass_end", pass_end)
                    .set("fail_end", fail_end)
                    .set("halvings", halvings)
                    .set("store", format!("let {} = p", stored(index, row, column)))
                    .num("offset_limit", OFFSET_LIMIT)
                    .num("direction", table.check.direction())
                    .num("clock_floor", table.check.clock_floor(timing.clock_before))
                    .num("data_floor", DATA_FLOOR)
                    .set("window", window.clone())
                    .set("data_head", head.clone())
                    .num("data_mid", mid)
                    .num("data_final", last)
                    .num("tstep", setup.tstep)
                    .num("retry_step", setup.retry_step())
                    .set("max_widenings", widenings.to_string())
                    .num("widen_factor", WIDEN_FACTOR)
                    .set("halvings_per_widening", HALVINGS_PER_WIDENING.to_string());
                blocks.push(deck::render(deck::CONSTRAINT_POINT, &values)?);
            }
        }
    }
    header(setup, cell, cell_deck, "constraint", &sources.join("\n"), &format!("v({output})"), LOAD, &blocks.join("\n"))
}

// The clock before the measured edge under a clock history.
pub fn history_clock(history: ClockHistory, vdd: f64) -> Vec<(f64, f64)> {
    match history {
        ClockHistory::Pulsed => preset_clock(vdd),
        ClockHistory::Held => vec![(0.0, 0.0)],
    }
}

// The point template's lines that place a bracket's clock edge and stop time.
fn edge_lines(preset_clock: &str, vdd: f64) -> Result<String> {
    let mut values = Values::new();
    values.num("push_out", PUSH_OUT).num("settle", SETTLE).set("preset_clock", preset_clock).num("vdd", vdd);
    Ok(deck::render(deck::CONSTRAINT_EDGE, &values)?.trim_end().to_string())
}

// the deck's copy of a point's result, for the rows after it
fn stored(table: usize, row: usize, column: usize) -> String {
    format!("val_{table}_{row}_{column}")
}

// The deck's bracket about `pred`, as bisect::about works it out.
fn about_lines() -> String {
    format!(
        "let hw = {min}\nif abs(pred) * {fraction} gt hw\n  let hw = abs(pred) * {fraction}\nend\nlet nh = 0\nlet wd = 2 * hw\nwhile wd gt {resolution}\n  let wd = wd / 2\n  let nh = nh + 1\nend",
        min = spice_number(surface::MIN_HALF_WIDTH),
        fraction = spice_number(crate::measure::grid::ARC_BOUND.fraction),
        resolution = spice_number(surface::RESOLUTION * (1.0 + 1e-6)),
    )
}

fn warm_end(sign: f64) -> String {
    format!("pred {} {}", if sign > 0.0 { "+" } else { "-" }, spice_number(WARM_HALF_WIDTH))
}

const FIGURES: [&str; 18] = ["tlast", "relaxed", "relaxed_fall", "x", "pass", "ok", "tstop", "tq", "tfall", "tcheck", "vq", "vfall", "vend", "vheld", "peak", "state", "p", "f"];

// Read a deck's log and replay every point's search, table by table.
pub fn parse_tables(log: &str, setup: &Setup, cell: &CellSpec, arc: &ConstraintArc, tables: &[ConstraintTable]) -> Result<(Vec<Vec<Vec<Result<f64>>>>, u64)> {
    let records = ngspice::parse(log, &FIGURES)?;
    let mut points: BTreeMap<String, Vec<&Record>> = BTreeMap::new();
    let mut transients = 0u64;
    for record in &records {
        points.entry(record.id.clone()).or_default().push(record);
        if record.kind == "trial" || record.kind == "relaxed" {
            transients += 1;
        }
    }
    let mut out = Vec::new();
    for (index, table) in tables.iter().enumerate() {
        let criterion = Criterion::for_cell(cell, setup, table.check, &levels(cell, arc, table.check, table.data_rising)?)?;
        out.push(table_values(&points, setup, table, &criterion, &table_prefix(index, tables.len())));
    }
    Ok((out, transients))
}

// A deck of one table.
pub fn parse(log: &str, setup: &Setup, cell: &CellSpec, arc: &ConstraintArc, table: &ConstraintTable) -> Result<(Vec<Vec<Result<f64>>>, u64)> {
    let (mut values, transients) = parse_tables(log, setup, cell, arc, std::slice::from_ref(table))?;
    Ok((values.remove(0), transients))
}

fn table_values(points: &BTreeMap<String, Vec<&Record>>, setup: &Setup, table: &ConstraintTable, criterion: &Criterion, prefix: &str) -> Vec<Vec<Result<f64>>> {
    let mut values = Vec::new();
    for row in 0..table.clock_slews.len() {
        let mut row_values: Vec<Result<f64>> = Vec::new();
        let mut relaxed = None;
        for column in 0..table.data_slews.len() {
            let id = format!("{prefix}{row}_{column}");
            let records = points.get(&id).map(Vec::as_slice).unwrap_or(&[]);
            let value = (|| -> Result<f64> {
                let timing = timing(setup, table, row, column)?;
                if let Some((written, error)) = table.trial_ends(row, column)? {
                    let (code, row_relaxed) = trial_point(records, written, error, &timing, criterion, relaxed)?;
                    relaxed = (!criterion.relaxed_each_point()).then_some(row_relaxed);
                    return Ok(code);
                }
                let known = |row: &Vec<Result<f64>>| row.iter().map(|value| value.as_ref().ok().copied()).collect::<Vec<Option<f64>>>();
                let before: Vec<Vec<Option<f64>>> = values.iter().map(known).collect();
                let bracket = bracket(table, row, column, &before, &known(&row_values))?;
                let (value, row_relaxed) = point(records, bracket, &timing, criterion, relaxed)?;
                relaxed = (!criterion.relaxed_each_point()).then_some(row_relaxed);
                Ok(value)
            })()
            .with_context(|| format!("point {id}"));
            row_values.push(value);
        }
        values.push(row_values);
    }
    values
}

// What a point logged: the row's relaxed run, its trials with their
// records and stop times, and its result.
struct Logged<'a> {
    relaxed: Relaxed,
    trials: Vec<Trial>,
    records: Vec<&'a Record>,
    stops: Vec<f64>,
    state: f64,
    result: &'a Record,
}

fn logged<'a>(records: &[&'a Record], timing: &Timing, criterion: &Criterion, row_relaxed: Option<Relaxed>) -> Result<Logged<'a>> {
    if records.first().map(|record| record.kind.as_str()) != Some("point") {
        bail!("not printed");
    }
    let mut relaxed = row_relaxed;
    let mut trials = Vec::new();
    let mut trial_records = Vec::new();
    let mut stops = Vec::new();
    let mut result = None;
    for record in &records[1..] {
        match record.kind.as_str() {
            "relaxed" => {
                if row_relaxed.is_some() || relaxed.is_some() {
                    bail!("a relaxed run where the row has one already");
                }
                let window = criterion.relaxed_window(timing);
                let tlast = record.figure("tlast")?;
                if tlast < window.tstop * (1.0 - 1e-9) {
                    bail!("relaxed run ended at {tlast:e} before {:e}", window.tstop);
                }
                relaxed = Some(criterion.read_relaxed(record)?);
            }
            "trial" => {
                let ok = flag(record.figure("ok")?)?;
                if !ok {
                    bail!("trial at {:e} did not reach its stop time", record.figure("x")?);
                }
                trials.push(Trial { offset: record.figure("x")?, pass: flag(record.figure("pass")?)? });
                trial_records.push(*record);
                stops.push(record.figure("tstop")?);
            }
            "result" => result = Some(*record),
            other => bail!("unexpected {other} record"),
        }
    }
    let Some(relaxed) = relaxed else { bail!("the row has no relaxed run") };
    let Some(result) = result else { bail!("no result printed") };
    let state = result.figure("state")?;
    if state == 2.0 {
        bail!("a transient ended early");
    }
    Ok(Logged { relaxed, trials, records: trial_records, stops, state, result })
}

// Check one logged trial against its window: its stop time and the deck's
// verdict, judged again from its figures.
fn judged(logged: &Logged, number: usize, window: &Window, criterion: &Criterion) -> Result<()> {
    let expected = window.tstop;
    if (logged.stops[number] - expected).abs() > 1e-15 + 1e-9 * expected {
        bail!("trial {} stopped at {:e} where its bracket asks for {expected:e}", number + 1, logged.stops[number]);
    }
    let verdict = criterion.judge(logged.records[number], window).with_context(|| format!("trial {}", number + 1))?;
    if verdict != logged.trials[number].pass {
        let word = |pass: bool| if pass { "pass" } else { "fail" };
        bail!("trial {} is a {} in the deck, but its figures make it a {}", number + 1, word(logged.trials[number].pass), word(verdict));
    }
    Ok(())
}

// A point of two trials at the written value plus and less the allowed
// error. Returns its outcome code and the row's relaxed run.
fn trial_point(records: &[&Record], written: f64, error: f64, timing: &Timing, criterion: &Criterion, row_relaxed: Option<Relaxed>) -> Result<(f64, Relaxed)> {
    let logged = logged(records, timing, criterion, row_relaxed)?;
    let (upper, lower) = (written + error, written - error);
    let window = criterion.window(timing, upper, lower, logged.relaxed)?;
    let expected_count = if logged.trials.first().is_some_and(|trial| trial.pass) { 2 } else { 1 };
    if logged.trials.len() != expected_count {
        bail!("{} trials logged where the two-trial check runs {expected_count}", logged.trials.len());
    }
    for (number, (trial, offset)) in logged.trials.iter().zip([upper, lower]).enumerate() {
        if (trial.offset - offset).abs() > 1e-6 * (2.0 * error).max(offset.abs()) {
            bail!("trial {} ran at {:e} where the check asks for {offset:e}", number + 1, trial.offset);
        }
        judged(&logged, number, &window, criterion)?;
    }
    let code = match (logged.trials[0].pass, logged.trials.get(1).map(|trial| trial.pass)) {
        (false, _) => UPPER_FAILED,
        (true, Some(false)) => WITHIN,
        (true, Some(true)) => LOWER_PASSED,
        (true, None) => bail!("the lower trial is missing"),
    };
    let state = if code == WITHIN { 1.0 } else { 4.0 };
    if logged.state != state {
        bail!("deck state {} where its trials give {state}", logged.state);
    }
    Ok((code, logged.relaxed))
}

// One point's records: its relaxed run when it opens a row, its trials and
// its result. Returns the value and the relaxed clock-to-output of the row.
fn point(records: &[&Record], bracket: Bracket, timing: &Timing, criterion: &Criterion, row_relaxed: Option<Relaxed>) -> Result<(f64, Relaxed)> {
    let logged = logged(records, timing, criterion, row_relaxed)?;
    let state = logged.state;
    match state as i64 {
        1 => {}
        3 => bail!("the search left the offset limit of {OFFSET_LIMIT:e}"),
        4 => bail!("no bracket after {MAX_WIDENINGS} widenings"),
        _ => bail!("unknown search state {state}"),
    }
    let mut window = None;
    let value = bisect::replay_checked(bracket, &logged.trials, |number, search: &Search| {
        if search.starts_bracket() {
            let (pass, fail) = search.ends();
            window = Some(criterion.window(timing, pass, fail, logged.relaxed)?);
        }
        let window = window.ok_or_else(|| anyhow::anyhow!("trial {} before any bracket", number + 1))?;
        judged(&logged, number, &window, criterion)
    })?;
    let printed = logged.result.figure("p")?;
    if (printed - value).abs() > 1e-15 + 1e-9 * value.abs() {
        bail!("deck result {printed:e} differs from the replayed {value:e}");
    }
    Ok((value, logged.relaxed))
}

fn flag(value: f64) -> Result<bool> {
    if value == 1.0 {
        Ok(true)
    } else if value == 0.0 {
        Ok(false)
    } else {
        bail!("flag {value} is neither 0 nor 1")
    }
}

// Run the tables of one arc and check in one deck. Each table comes back
// whole or with the failures of its points.
pub fn run(setup: &Setup, cell: &CellSpec, cell_deck: &CellDeck, arc: &ConstraintArc, tables: &[ConstraintTable], name: &str) -> Result<(Vec<Result<Table>>, Counts)> {
    let text = render(setup, cell, cell_deck, arc, tables)?;
    let folder = ngspice::worker_folder(&setup.runs);
    let session = ngspice::run(&folder, name, &text, 0)?;
    let (values, transients) = parse_tables(&session.log, setup, cell, arc, tables).with_context(|| format!("deck {} in {}", name, folder.display()))?;
    let mut counts = session.counts;
    counts.transients = transients;
    let mut out = Vec::new();
    for (table, values) in tables.iter().zip(values) {
        let mut rows = Vec::new();
        let mut failures = Vec::new();
        for row in values {
            let mut row_out = Vec::new();
            for value in row {
                match value {
                    Ok(value) => row_out.push(value),
                    Err(error) => {
                        failures.push(format!("{error:#}"));
                        row_out.push(f64::NAN);
                    }
                }
            }
            rows.push(row_out);
        }
        if !failures.is_empty() {
            out.push(Err(anyhow::anyhow!("{}", failures.join("; "))));
            continue;
        }
        let result = Table { index_1: table.clock_slews.clone(), index_2: table.data_slews.clone(), values: rows };
        out.push(result.check().map(|_| result));
    }
    Ok((out, counts))
}
