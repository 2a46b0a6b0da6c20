// ---------------------------------------------------------------------------
// constraint.rs  setup and hold by bisection on the data-to-clock offset
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

use super::bisect::{self, Bracket, HALVINGS_PER_WIDENING, MAX_WIDENINGS, Trial, WIDEN_FACTOR};
use super::delay::header;
use super::{CellDeck, FAST, Setup, level, preset_clock, side_sources};
use crate::cells::{CellSpec, ConstraintArc, evaluate};
use crate::deck::{self, Values, pwl, spice_number};
use crate::ngspice::{self, Record};
use crate::results::{Counts, Table};

// The clock edge under test crosses its threshold here, late enough for the
// relaxed run's data to settle 2 ns before it.
const CLOCK_50: f64 = 4e-9;
// the data's preset edge
const PRESET_EDGE: f64 = 1.0e-9;
const WINDOW_START: f64 = 1.1e-9;
// Time after the clock edge. It holds the latest data edge of the first
// brackets, and then half a nanosecond in which a late data edge can still
// disturb the output.
const SETUP_TAIL: f64 = 2.5e-9;
const HOLD_TAIL: f64 = 3e-9;
const WINDOW_END_MARGIN: f64 = 0.5e-9;
const LOAD: f64 = 5e-15;

// pass criterion of a flip-flop, against the relaxed clock-to-output
pub const PUSH_OUT: f64 = 1.10;
pub const RELAXED_LEAD: f64 = 2e-9;

// brackets: the first point of a row, then every later one from its neighbour
pub const FIRST_SETUP: Bracket = Bracket { pass: 1.5e-9, fail: -0.5e-9, halvings: 13 };
pub const FIRST_HOLD: Bracket = Bracket { pass: 1.0e-9, fail: -1.0e-9, halvings: 13 };
pub const WARM_HALF_WIDTH: f64 = 64e-12;
pub const WARM_HALVINGS: u32 = 9;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Check {
    Setup,
    Hold,
}

impl Check {
    pub fn parse(timing_type: &str) -> Result<Check> {
        match timing_type {
            "setup_rising" => Ok(Check::Setup),
            "hold_rising" => Ok(Check::Hold),
            other => bail!("no constraint measurement for {other}"),
        }
    }

    fn first_bracket(self) -> Bracket {
        match self {
            Check::Setup => FIRST_SETUP,
            Check::Hold => FIRST_HOLD,
        }
    }

    // sign of the data edge's time against the clock for a growing offset
    fn direction(self) -> f64 {
        match self {
            Check::Setup => -1.0,
            Check::Hold => 1.0,
        }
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
    let ff = cell.ff.as_ref().ok_or_else(|| anyhow::anyhow!("{} has no ff group", cell.name))?;
    let stored = |pin_high: bool| -> Result<bool> {
        let mut values: BTreeMap<String, bool> = arc.side.clone();
        values.insert(arc.pin.clone(), pin_high);
        evaluate(&ff.next_state, &values)
    };
    if stored(false)? == stored(true)? {
        bail!("side state {:?} does not let {} reach the storage node", arc.side, arc.pin);
    }
    let (preset, mid, last) = match check {
        Check::Setup => (!data_rising, !data_rising, data_rising),
        Check::Hold => (data_rising, !data_rising, data_rising),
    };
    let captured = match check {
        Check::Setup => last,
        Check::Hold => mid,
    };
    let before = stored(preset)?;
    let after = stored(captured)?;
    if before == after {
        bail!("output would not switch for {:?} of {}", check, arc.pin);
    }
    Ok(Levels { preset, mid, last, output_rising: after })
}

pub struct ConstraintTable {
    pub check: Check,
    pub data_rising: bool,
    pub clock_slews: Vec<f64>,
    pub data_slews: Vec<f64>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PointLog {
    pub state: i64,
    pub trials: Vec<Trial>,
    pub pass_end: f64,
}

pub fn render(setup: &Setup, cell: &CellSpec, cell_deck: &CellDeck, arc: &ConstraintArc, table: &ConstraintTable) -> Result<(String, f64)> {
    let vdd = setup.vdd();
    let levels = levels(cell, arc, table.check, table.data_rising)?;
    let output = deck::node(&arc.output);
    let mut sources = side_sources(&arc.side, vdd);
    sources.push(format!("vclock {} 0 pwl(0 0 1e-9 0)", deck::node(&arc.related_pin)));
    sources.push(format!("vdata {} 0 pwl(0 0 1e-9 0)", deck::node(&arc.pin)));
    let max_clock_ramp = table
        .clock_slews
        .iter()
        .map(|slew| setup.ramp(*slew, true))
        .collect::<Result<Vec<_>>>()?
        .into_iter()
        .fold(0.0, f64::max);
    let clock_share = setup.input_share(true);
    let tail = match table.check {
        Check::Setup => SETUP_TAIL,
        Check::Hold => HOLD_TAIL,
    };
    let tstop = CLOCK_50 + (1.0 - clock_share) * max_clock_ramp + tail;
    let data_share = setup.input_share(table.data_rising);
    let (preset, mid, last) = (level(levels.preset, vdd), level(levels.mid, vdd), level(levels.last, vdd));
    let head = pwl(&[(0.0, preset), (PRESET_EDGE, preset), (PRESET_EDGE + FAST, mid)])?;
    let vmid = setup.output_mid(levels.output_rising);
    let (compare, vsettle) = if levels.output_rising { ("gt", 0.9 * vdd) } else { ("lt", 0.1 * vdd) };
    let mut blocks = Vec::new();
    for (row, clock_slew) in table.clock_slews.iter().enumerate() {
        let clock_ramp = setup.ramp(*clock_slew, true)?;
        let clock_start = CLOCK_50 - clock_share * clock_ramp;
        let mut clock = preset_clock(vdd);
        clock.extend([(clock_start, 0.0), (clock_start + clock_ramp, vdd)]);
        let clock = pwl(&clock)?;
        for (column, data_slew) in table.data_slews.iter().enumerate() {
            let data_ramp = setup.ramp(*data_slew, table.data_rising)?;
            let id = format!("{row}_{column}");
            let relaxed = if column == 0 {
                let relaxed_pwl = match table.check {
                    Check::Setup => {
                        let end = CLOCK_50 - RELAXED_LEAD;
                        pwl(&[(0.0, preset), (end - data_ramp, preset), (end, last)])?
                    }
                    Check::Hold => head.clone(),
                };
                let mut values = Values::new();
                values
                    .set("relaxed_pwl", relaxed_pwl)
                    .num("tstep", setup.tstep)
                    .num("tstop", tstop)
                    .set("output", output.clone())
                    .num("vmid", vmid)
                    .set("out_edge", if levels.output_rising { "rise" } else { "fall" })
                    .num("clock_start", clock_start)
                    .set("id", id.clone())
                    .num("push_out", PUSH_OUT);
                deck::render(deck::CONSTRAINT_RELAXED, &values)?
            } else {
                String::new()
            };
            let (pass_end, fail_end, halvings) = if column == 0 {
                let bracket = table.check.first_bracket();
                (spice_number(bracket.pass), spice_number(bracket.fail), bracket.halvings)
            } else {
                (
                    format!("prev + {}", spice_number(WARM_HALF_WIDTH)),
                    format!("prev - {}", spice_number(WARM_HALF_WIDTH)),
                    WARM_HALVINGS,
                )
            };
            let mut values = Values::new();
            values
                .set("id", id)
                .set("clock_pwl", clock.clone())
                .num("clock_50", CLOCK_50)
                .num("data_ramp", data_ramp)
                .num("ramp_before", data_share * data_ramp)
                .set("relaxed", relaxed)
                .set("pass_end", pass_end)
                .set("fail_end", fail_end)
                .set("halvings", halvings.to_string())
                .num("direction", table.check.direction())
                .num("window_start", WINDOW_START)
                .num("window_end", tstop - WINDOW_END_MARGIN)
                .set("data_head", head.clone())
                .num("data_mid", mid)
                .num("data_final", last)
                .num("tstep", setup.tstep)
                .num("tstop", tstop)
                .set("output", output.clone())
                .num("settle_at", tstop - 1e-12)
                .num("tstop_reached", tstop * (1.0 - 1e-9))
                .set("compare", compare)
                .num("vmid", vmid)
                .num("vsettle", vsettle)
                .set("max_widenings", MAX_WIDENINGS.to_string())
                .num("widen_factor", WIDEN_FACTOR)
                .set("halvings_per_widening", HALVINGS_PER_WIDENING.to_string());
            blocks.push(deck::render(deck::CONSTRAINT_POINT, &values)?);
        }
    }
    let text = header(setup, cell, cell_deck, "constraint", &sources.join("\n"), &format!("v({output})"), LOAD, &blocks.join("\n"))?;
    Ok((text, tstop))
}

const FIGURES: [&str; 8] = ["tlast", "relaxed", "x", "pass", "ok", "state", "p", "f"];

// Read a table deck's log and replay every point's search.
pub fn parse(log: &str, table: &ConstraintTable, tstop: f64) -> Result<(Vec<Vec<Result<f64>>>, u64)> {
    let records = ngspice::parse(log, &FIGURES)?;
    let mut points: BTreeMap<String, Vec<&Record>> = BTreeMap::new();
    let mut transients = 0u64;
    for record in &records {
        points.entry(record.id.clone()).or_default().push(record);
        if record.kind == "trial" || record.kind == "relaxed" {
            transients += 1;
        }
    }
    let mut values = Vec::new();
    let mut previous: Option<f64> = None;
    for row in 0..table.clock_slews.len() {
        let mut row_values = Vec::new();
        for column in 0..table.data_slews.len() {
            let id = format!("{row}_{column}");
            let records = points.get(&id).map(Vec::as_slice).unwrap_or(&[]);
            let bracket = if column == 0 {
                table.check.first_bracket()
            } else {
                match previous {
                    Some(value) => Bracket { pass: value + WARM_HALF_WIDTH, fail: value - WARM_HALF_WIDTH, halvings: WARM_HALVINGS },
                    None => {
                        row_values.push(Err(anyhow::anyhow!("point {id}: its neighbour failed, so its bracket is unknown")));
                        continue;
                    }
                }
            };
            let value = point(records, bracket, tstop).with_context(|| format!("point {id}"));
            previous = value.as_ref().ok().copied();
            row_values.push(value);
        }
        values.push(row_values);
    }
    Ok((values, transients))
}

fn point(records: &[&Record], bracket: Bracket, tstop: f64) -> Result<f64> {
    if records.first().map(|record| record.kind.as_str()) != Some("point") {
        bail!("not printed");
    }
    let mut trials = Vec::new();
    let mut result = None;
    for record in &records[1..] {
        match record.kind.as_str() {
            "relaxed" => {
                let tlast = record.figure("tlast")?;
                if tlast < tstop * (1.0 - 1e-9) {
                    bail!("relaxed run ended at {tlast:e} before {tstop:e}");
                }
                let relaxed = record.figure("relaxed")?;
                if !(relaxed > 0.0) {
                    bail!("relaxed clock-to-output {relaxed:e} is not positive");
                }
            }
            "trial" => {
                let ok = flag(record.figure("ok")?)?;
                if !ok {
                    bail!("trial at {:e} did not reach its stop time", record.figure("x")?);
                }
                trials.push(Trial { offset: record.figure("x")?, pass: flag(record.figure("pass")?)? });
            }
            "result" => result = Some(record),
            other => bail!("unexpected {other} record"),
        }
    }
    let Some(result) = result else { bail!("no result printed") };
    let state = result.figure("state")?;
    match state as i64 {
        1 => {}
        2 => bail!("a transient ended early"),
        3 => bail!("the search left the stimulus window"),
        4 => bail!("no bracket after {MAX_WIDENINGS} widenings"),
        _ => bail!("unknown search state {state}"),
    }
    let value = bisect::replay(bracket, &trials)?;
    let printed = result.figure("p")?;
    if (printed - value).abs() > 1e-15 + 1e-9 * value.abs() {
        bail!("deck result {printed:e} differs from the replayed {value:e}");
    }
    Ok(value)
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

pub fn run(setup: &Setup, cell: &CellSpec, cell_deck: &CellDeck, arc: &ConstraintArc, table: &ConstraintTable, name: &str) -> Result<(Result<Table>, Counts)> {
    let (text, tstop) = render(setup, cell, cell_deck, arc, table)?;
    let folder = ngspice::worker_folder(&setup.runs);
    let session = ngspice::run(&folder, name, &text, 0)?;
    let (values, transients) = parse(&session.log, table, tstop).with_context(|| format!("deck {} in {}", name, folder.display()))?;
    let mut counts = session.counts;
    counts.transients = transients;
    let mut rows = Vec::new();
    let mut failures = Vec::new();
    for row in values {
        let mut out = Vec::new();
        for value in row {
            match value {
                Ok(value) => out.push(value),
                Err(error) => {
                    failures.push(format!("{error:#}"));
                    out.push(f64::NAN);
                }
            }
        }
        rows.push(out);
    }
    if !failures.is_empty() {
        return Ok((Err(anyhow::anyhow!("{}", failures.join("; "))), counts));
    }
    let table = Table { index_1: table.clock_slews.clone(), index_2: table.data_slews.clone(), values: rows };
    table.check()?;
    Ok((Ok(table), counts))
}
