// ---------------------------------------------------------------------------
// criterion.rs  what a constraint trial must show to pass
// ---------------------------------------------------------------------------

use std::fmt::Debug;

use anyhow::{Result, bail};

use super::{FAST, Setup, level, preset_clock};
use crate::cells::{CellSpec, ClockHistory, ConstraintArc, DataHistory};
use crate::deck::{self, Values, pwl};
use crate::ngspice::Record;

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
// Under DataHistory::Lead the pin takes its held level at MID_EDGE and the
// clock edge keeps the hold's floor, so the lead is 2.98 ns from the end of
// that edge. The output follows it through the open latch, so its held
// level is read at LEAD_WATCH and no trial's data edge starts before then.
pub const LEAD_WATCH: f64 = 2.0e-9;
// quiet time after the later of the checked output time and the end of the
// data edge, in which the output must settle
pub const SETTLE: f64 = 0.5e-9;
// the relaxed run stops this long after its clock ramp ends
pub const RELAXED_TAIL: f64 = 1e-9;

// pass criterion of a flip-flop, against the relaxed clock-to-output
pub const PUSH_OUT: f64 = 1.10;
pub const RELAXED_LEAD: f64 = 2e-9;
// share of VDD within which an output counts as at its rail
pub const SETTLED: f64 = 0.10;

// ---------------------------------------------------------------------------
// Checks and levels
// ---------------------------------------------------------------------------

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
    pub fn relaxed_lead(self) -> bool {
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

// ---------------------------------------------------------------------------
// Windows
// ---------------------------------------------------------------------------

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
    pub data_history: DataHistory,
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
    pub fall: Option<Fall>,
}

// The clock's fall in a clock gate's trial, and the time by which GCLK must
// follow it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Fall {
    // the clock's threshold crossing
    pub clock_50: f64,
    pub check_at: f64,
}

// Delays of a row's relaxed run: clock to output, and for a clock gate also
// GCLK's fall after the clock's.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Relaxed {
    pub delay: f64,
    pub fall: Option<f64>,
}

impl Timing {
    // Earliest threshold crossing of the clock edge under test, and earliest
    // start of a trial's data edge.
    pub fn clock_floor(&self) -> f64 {
        match self.data_history {
            DataHistory::Rested => self.check.clock_floor(self.clock_before),
            DataHistory::Lead => HOLD_CLOCK_50,
        }
    }

    pub fn data_floor(&self) -> f64 {
        match self.data_history {
            DataHistory::Rested => DATA_FLOOR,
            DataHistory::Lead => LEAD_WATCH,
        }
    }

    pub fn with_history(self, data_history: DataHistory) -> Timing {
        Timing { data_history, ..self }
    }

    // Clock and stop time shared by every trial of the bracket (pass, fail):
    // the earliest data edge starts no sooner than the data floor, and the run
    // stops SETTLE after the later of the checked time and the last data edge.
    pub fn window(&self, pass: f64, fail: f64, relaxed: f64) -> Result<Window> {
        if !(pass.is_finite() && fail.is_finite() && relaxed.is_finite()) {
            bail!("bracket ({pass:e}, {fail:e}) or relaxed {relaxed:e} is not finite");
        }
        let direction = self.check.direction();
        let early = (direction * pass).min(direction * fail);
        let late = (direction * pass).max(direction * fail);
        let clock_50 = self.clock_floor().max(self.data_floor() + self.data_before - early);
        let check_at = clock_50 + PUSH_OUT * relaxed;
        let tstop = check_at.max(clock_50 + late - self.data_before + self.data_ramp) + SETTLE;
        Ok(Window { clock_50, check_at, tstop, fall: None })
    }

    // the relaxed run: data settled RELAXED_LEAD before the clock, or for
    // hold the mid level of the preset; its placement is that of D at rest
    // under either data history, so both share one reference
    pub fn relaxed(&self) -> Window {
        let mut clock_50 = self.check.clock_floor(self.clock_before);
        if self.check.relaxed_lead() {
            clock_50 = clock_50.max(DATA_FLOOR + self.data_ramp + RELAXED_LEAD);
        }
        let tstop = clock_50 + (self.clock_ramp - self.clock_before) + RELAXED_TAIL;
        Window { clock_50, check_at: f64::NAN, tstop, fall: None }
    }
}

// The relaxed run's deck, shared by the flip-flop and the latch: the clock
// wave, the constrained pin's wave, and the clock edge that the deck times the
// output from (its start and its threshold crossing).
pub struct RelaxedDeck<'a> {
    pub clock: &'a [(f64, f64)],
    pub pin: String,
    pub clock_start: f64,
    pub clock_50: f64,
    pub tstop: f64,
}

impl RelaxedDeck<'_> {
    pub fn render(&self, setup: &Setup, levels: &Levels, output: &str, id: &str) -> Result<String> {
        let mut values = Values::new();
        values
            .set("clock_pwl", pwl(self.clock)?)
            .set("relaxed_pwl", self.pin.clone())
            .num("tstep", setup.tstep)
            .num("retry_step", setup.retry_step())
            .num("tstop", self.tstop)
            .set("output", output)
            .num("vmid", setup.output_mid(levels.output_rising))
            .set("out_edge", if levels.output_rising { "rise" } else { "fall" })
            .num("clock_start", self.clock_start)
            .num("clock_50", self.clock_50)
            .set("id", id);
        deck::render(deck::CONSTRAINT_RELAXED, &values)
    }
}

// The pin's preset level, then its mid level from MID_EDGE.
pub fn data_head(levels: &Levels, vdd: f64) -> Result<String> {
    let (preset, mid) = (level(levels.preset, vdd), level(levels.mid, vdd));
    pwl(&[(0.0, preset), (MID_EDGE, preset), (MID_EDGE + FAST, mid)])
}

// The clock before the measured edge under a clock history.
pub fn history_clock(history: ClockHistory, vdd: f64) -> Vec<(f64, f64)> {
    match history {
        ClockHistory::Pulsed => preset_clock(vdd),
        ClockHistory::Held => vec![(0.0, 0.0)],
    }
}

pub fn history_note(history: ClockHistory) -> String {
    match history {
        ClockHistory::Pulsed => "* clock history: a pulse loads the preset data".to_string(),
        ClockHistory::Held => "* clock history: low from the operating point to the measured edge".to_string(),
    }
}

// ---------------------------------------------------------------------------
// Pass rule of a cell kind
// ---------------------------------------------------------------------------

// How the trials of one cell kind are laid out, rendered and judged.
pub trait PassRule: Debug + Sync {
    // Work out the data levels and the output edge the criterion expects,
    // and check that the side state lets the pin reach the storage node.
    fn levels(&self, cell: &CellSpec, arc: &ConstraintArc, check: Check, data_rising: bool) -> Result<Levels>;

    // header thresholds the trials rely on
    fn check_header(&self, _setup: &Setup) -> Result<()> {
        Ok(())
    }

    // Clock and stop time of the trials of the bracket (pass, fail).
    fn window(&self, timing: &Timing, pass: f64, fail: f64, relaxed: Relaxed) -> Result<Window>;

    fn relaxed_window(&self, timing: &Timing) -> Window {
        timing.relaxed()
    }

    // every point runs a relaxed run of its own; a row shares one otherwise
    fn relaxed_each_point(&self) -> bool {
        false
    }

    // A relaxed run's delays as its record prints them.
    fn read_relaxed(&self, record: &Record) -> Result<Relaxed> {
        let value = record.figure("relaxed")?;
        if !(value > 0.0) {
            bail!("relaxed clock-to-output {value:e} is not positive");
        }
        Ok(Relaxed { delay: value, fall: None })
    }

    fn judge(&self, criterion: &Criterion, record: &Record, window: &Window) -> Result<bool>;

    // Deck lines
    fn history_note(&self, arc: &ConstraintArc) -> String;

    // the clock before the measured edge
    fn clock_head(&self, cell: &CellSpec, history: ClockHistory, vdd: f64) -> Result<Vec<(f64, f64)>>;

    // the point template's lines that place a bracket's clock and stop time
    fn edge_lines(&self, cell: &CellSpec, clock_head: &str, vdd: f64) -> Result<String>;

    // vectors the points carry over besides the shared ones
    fn carried(&self) -> Option<&'static str> {
        None
    }

    #[allow(clippy::too_many_arguments)]
    fn relaxed_block(&self, setup: &Setup, cell: &CellSpec, arc: &ConstraintArc, timing: &Timing, levels: &Levels, clock_head: &[(f64, f64)], output: &str, id: &str) -> Result<String>;

    // the deck's lines that judge a trial
    fn trial(&self, criterion: &Criterion, id: &str, output: &str) -> Result<String>;
}

// ---------------------------------------------------------------------------
// Criterion
// ---------------------------------------------------------------------------

// What a trial must show to pass. The deck judges each trial and prints
// the figures it judged by; the replay judges them again and fails a point
// whose deck decided otherwise.
#[derive(Clone, Copy, Debug)]
pub struct Criterion {
    pub check: Check,
    // the output edge of a capture; for a clock gate, whether GCLK pulses
    pub capture_rising: bool,
    pub vdd: f64,
    pub vmid: f64,
    pub data_history: DataHistory,
    pub rule: &'static dyn PassRule,
}

impl Criterion {
    pub fn with_rule(rule: &'static dyn PassRule, setup: &Setup, check: Check, levels: &Levels) -> Criterion {
        Criterion { check, capture_rising: levels.output_rising, vdd: setup.vdd(), vmid: setup.output_mid(levels.output_rising), data_history: DataHistory::Rested, rule }
    }

    // the criterion of a variant measured under `data_history`
    pub fn with_history(self, data_history: DataHistory) -> Criterion {
        Criterion { data_history, ..self }
    }

    pub fn window(&self, timing: &Timing, pass: f64, fail: f64, relaxed: Relaxed) -> Result<Window> {
        self.rule.window(timing, pass, fail, relaxed)
    }

    pub fn relaxed_each_point(&self) -> bool {
        self.rule.relaxed_each_point()
    }

    pub fn relaxed_window(&self, timing: &Timing) -> Window {
        self.rule.relaxed_window(timing)
    }

    pub fn read_relaxed(&self, record: &Record) -> Result<Relaxed> {
        self.rule.read_relaxed(record)
    }

    pub fn judge(&self, record: &Record, window: &Window) -> Result<bool> {
        self.rule.judge(self, record, window)
    }

    pub fn trial(&self, id: &str, output: &str) -> Result<String> {
        self.rule.trial(self, id, output)
    }
}
