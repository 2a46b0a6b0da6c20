// ---------------------------------------------------------------------------
// constraint.rs  setup, hold, recovery and removal by offset bisection
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

use super::bisect::{self, Bracket, HALVINGS_PER_WIDENING, MAX_WIDENINGS, Search, Trial, WARM_HALF_WIDTH, WARM_HALVINGS, WIDEN_FACTOR};
use super::criterion::{Check, Criterion, Levels, Relaxed, Timing, Window, data_head};
use super::delay::header;
use super::surface;
use super::{CellDeck, Setup, level, pass_rule, side_sources};
use crate::cells::{CellSpec, ConstraintArc, DataHistory};
use crate::deck::{self, Values, pwl, spice_number};
use crate::ngspice::{self, Record};
use crate::results::{Counts, Table};

// offsets beyond this fail the point
pub const OFFSET_LIMIT: f64 = 3e-9;
const LOAD: f64 = 5e-15;

// brackets of the first point of a row, 2 ns halved to under 0.5 ps
pub const FIRST_SETUP: Bracket    = Bracket { pass: 1.5e-9, fail: -0.5e-9, halvings: 12 };
pub const FIRST_HOLD: Bracket     = Bracket { pass: 1.0e-9, fail: -1.0e-9, halvings: 12 };
pub const FIRST_RECOVERY: Bracket = Bracket { pass: 1.5e-9, fail: -0.5e-9, halvings: 12 };
pub const FIRST_REMOVAL: Bracket  = Bracket { pass: 1.0e-9, fail: -1.0e-9, halvings: 12 };

impl Check {
    fn first_bracket(self) -> Bracket {
        match self {
            Check::Setup | Check::SetupFalling => FIRST_SETUP,
            Check::Hold | Check::HoldFalling => FIRST_HOLD,
            Check::Recovery => FIRST_RECOVERY,
            Check::Removal => FIRST_REMOVAL,
        }
    }
}

// Work out the data levels and the output edge the criterion expects, and
// check that the side state lets the pin reach the storage node.
pub fn levels(cell: &CellSpec, arc: &ConstraintArc, check: Check, data_rising: bool) -> Result<Levels> {
    pass_rule(cell.kind).levels(cell, arc, check, data_rising)
}

// Data edges that a check has tables for: both for setup and hold, the
// release of the clear pin alone for recovery and removal.
pub fn data_edges(cell: &CellSpec, arc: &ConstraintArc, check: Check) -> Result<Vec<bool>> {
    if check.on_clear() { Ok(vec![!cell.clear_level(&arc.pin)?]) } else { Ok(vec![true, false]) }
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

pub fn timing(setup: &Setup, table: &ConstraintTable, row: usize, column: usize) -> Result<Timing> {
    let clock_ramp = setup.ramp(table.clock_slews[row], true)?;
    let data_ramp = setup.ramp(table.data_slews[column], table.data_rising)?;
    Ok(Timing {
        check: table.check,
        clock_ramp,
        clock_before: setup.input_share(true) * clock_ramp,
        data_ramp,
        data_before: setup.input_share(table.data_rising) * data_ramp,
        data_history: DataHistory::Rested,
    })
}

// Prefix of a table's point ids in a deck of several tables.
pub fn table_prefix(index: usize, count: usize) -> String {
    if count == 1 { String::new() } else { format!("t{index} ") }
}

pub fn render(setup: &Setup, cell: &CellSpec, cell_deck: &CellDeck, arc: &ConstraintArc, tables: &[ConstraintTable]) -> Result<String> {
    let vdd = setup.vdd();
    let output = deck::node(&arc.output);
    let rule = pass_rule(cell.kind);
    let mut sources = vec![rule.history_note(arc)];
    sources.extend(side_sources(&arc.side, vdd));
    sources.push(format!("vclock {} 0 pwl(0 0 1e-9 0)", deck::node(&arc.related_pin)));
    sources.push(format!("vdata {} 0 pwl(0 0 1e-9 0)", deck::node(&arc.pin)));
    let clock_head = rule.clock_head(cell, arc.history, vdd)?;
    let window = rule.edge_lines(cell, &pwl(&clock_head)?, vdd)?;
    // vectors the points carry over, made in the const plot so that destroy all keeps them
    let mut blocks = vec!["let prev = 0\nlet prev2 = 0\nlet relaxed_v = 0".to_string()];
    for (index, table) in tables.iter().enumerate() {
        for row in 0..table.clock_slews.len() {
            for column in 0..table.data_slews.len() {
                blocks.push(format!("let {} = 0", stored(index, row, column)));
            }
        }
    }
    blocks.extend(rule.carried().map(str::to_string));
    for (index, table) in tables.iter().enumerate() {
        let prefix = table_prefix(index, tables.len());
        let levels = rule.levels(cell, arc, table.check, table.data_rising)?;
        let criterion = Criterion::for_cell(cell, setup, table.check, &levels)?.with_history(arc.data_history);
        let (mid, last) = (level(levels.mid, vdd), level(levels.last, vdd));
        let head = data_head(&levels, vdd)?;
        for row in 0..table.clock_slews.len() {
            for column in 0..table.data_slews.len() {
                let timing = timing(setup, table, row, column)?.with_history(arc.data_history);
                let id = format!("{prefix}{row}_{column}");
                let relaxed = if column == 0 || criterion.relaxed_each_point() {
                    rule.relaxed_block(setup, cell, arc, &timing, &levels, &clock_head, &output, &id)?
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
                    .num("clock_floor", timing.clock_floor())
                    .num("data_floor", timing.data_floor())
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
        let criterion = Criterion::for_cell(cell, setup, table.check, &levels(cell, arc, table.check, table.data_rising)?)?.with_history(arc.data_history);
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
                let timing = timing(setup, table, row, column)?.with_history(criterion.data_history);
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
