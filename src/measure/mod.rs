// ---------------------------------------------------------------------------
// measure/mod.rs  characterisation of one corner
// ---------------------------------------------------------------------------

pub mod bisect;
pub mod capacitance;
pub mod constraint;
pub mod criterion;
pub mod delay;
pub mod flipflop;
pub mod gate;
pub mod grid;
pub mod latch;
pub mod surface;

use std::path::PathBuf;

use anyhow::{Result, bail};

use self::criterion::{Check, Criterion, Levels, PassRule};
use crate::cells::{CellKind, CellSpec};
use crate::kit::Corner;
use crate::liberty_read::Header;

// Everything a deck needs besides the cell.
#[derive(Clone, Debug)]
pub struct Setup {
    pub models: PathBuf,
    pub header: Header,
    pub corner: Corner,
    pub runs: PathBuf,
    pub options: String,
    // transient step; it also bounds ngspice's internal step
    pub tstep: f64,
}

pub const OPTIONS: &str = "method=gear trtol=1";
// A 10 ps step read a 20.9 ps clock-to-output slew of sdfxtp_1 as 24.3 ps,
// and put its hold 1.6 ps on the unsafe side of a 1 ps sweep. At 2 ps both
// agree with 1 ps runs within 0.15 ps. A source corner at the time the
// trials read did not help at 10 ps, so the error lies in the solution.
pub const TSTEP: f64 = 2e-12;

impl Setup {
    pub fn vdd(&self) -> f64 {
        self.corner.vdd
    }

    // Step of a transient run again after it stopped short. ngspice gave up
    // ("Timestep too small") where a source breakpoint met the step grid: a
    // sdlclkp_4 relaxed run at 2 ps and again at 1 ps, while 0.999, 1.5 and
    // 2.1 ps all ran through. The retry therefore takes a step just off half
    // the step, which no breakpoint printed to 12 digits lands on.
    pub fn retry_step(&self) -> f64 {
        0.4995 * self.tstep
    }

    // Full 0 to 100 % time of a straight ramp whose table index is `slew`.
    // The index is the 20 to 80 % time divided by the derate.
    pub fn ramp(&self, slew: f64, rising: bool) -> Result<f64> {
        let header = &self.header;
        let (lower, upper) = if rising {
            (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise)
        } else {
            (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall)
        };
        if !(slew > 0.0) || !(upper > lower) {
            bail!("cannot make a ramp for slew {slew:e}");
        }
        Ok(slew * header.slew_derate_from_library / ((upper - lower) / 100.0))
    }

    // Share of a ramp that lies before its input threshold.
    pub fn input_share(&self, rising: bool) -> f64 {
        if rising {
            self.header.input_threshold_pct_rise / 100.0
        } else {
            1.0 - self.header.input_threshold_pct_fall / 100.0
        }
    }

    pub fn output_mid(&self, rising: bool) -> f64 {
        let pct = if rising {
            self.header.output_threshold_pct_rise
        } else {
            self.header.output_threshold_pct_fall
        };
        self.vdd() * pct / 100.0
    }

    // Output slew thresholds in the order they are crossed.
    pub fn slew_levels(&self, rising: bool) -> (f64, f64) {
        let header = &self.header;
        if rising {
            (
                self.vdd() * header.slew_lower_threshold_pct_rise / 100.0,
                self.vdd() * header.slew_upper_threshold_pct_rise / 100.0,
            )
        } else {
            (
                self.vdd() * header.slew_upper_threshold_pct_fall / 100.0,
                self.vdd() * header.slew_lower_threshold_pct_fall / 100.0,
            )
        }
    }

    // A measured 20 to 80 % time as a table value.
    pub fn slew_value(&self, measured: f64) -> f64 {
        measured / self.header.slew_derate_from_library
    }
}

// Netlist and deck header shared by every deck of one cell.
#[derive(Clone, Debug)]
pub struct CellDeck {
    pub name: String,
    pub netlist_path: PathBuf,
    pub netlist: String,
}

pub fn level(high: bool, vdd: f64) -> f64 {
    if high { vdd } else { 0.0 }
}

// edge of the preset pulse and of other edges that are not measured
pub const FAST: f64 = 20e-12;

// A clock pulse that loads the flip-flop with its preset data, then the
// clock low until the measured edges.
pub fn preset_clock(vdd: f64) -> Vec<(f64, f64)> {
    vec![(0.0, 0.0), (0.2e-9, 0.0), (0.2e-9 + FAST, vdd), (0.7e-9, vdd), (0.7e-9 + FAST, 0.0)]
}

// DC sources that hold the side inputs.
pub fn side_sources(side: &std::collections::BTreeMap<String, bool>, vdd: f64) -> Vec<String> {
    side.iter()
        .map(|(pin, high)| {
            let node = crate::deck::node(pin);
            format!("vside_{node} {node} 0 {}", crate::deck::spice_number(level(*high, vdd)))
        })
        .collect()
}

// ---------------------------------------------------------------------------
// Pass rules
// ---------------------------------------------------------------------------

// The pass rule of a cell kind. A combinational cell gets the flip-flop's,
// whose levels find no ff group.
pub fn pass_rule(kind: CellKind) -> &'static dyn PassRule {
    match kind {
        CellKind::ClockGate => &gate::Gate,
        CellKind::Latch => &latch::Latch,
        CellKind::FlipFlop | CellKind::Combinational => &flipflop::FlipFlop,
    }
}

impl Criterion {
    // The criterion of the cell's kind.
    pub fn for_cell(cell: &CellSpec, setup: &Setup, check: Check, levels: &Levels) -> Result<Criterion> {
        let rule = pass_rule(cell.kind);
        rule.check_header(setup)?;
        Ok(Criterion::with_rule(rule, setup, check, levels))
    }
}
