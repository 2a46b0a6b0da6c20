// ---------------------------------------------------------------------------
// warm_bracket.rs  warm brackets replayed from synthetic constraint logs
// ---------------------------------------------------------------------------

use crate::common;


use anyhow::Result;

use paceline::cells::{CellSpec, ConstraintArc};
use paceline::measure::bisect::{Bracket, MAX_WIDENINGS, Search, WARM_HALF_WIDTH, WARM_HALVINGS, WIDEN_FACTOR, about};
use paceline::measure::constraint::{self, ConstraintTable, FIRST_HOLD, FIRST_RECOVERY, FIRST_REMOVAL, FIRST_SETUP, OFFSET_LIMIT};
use paceline::measure::criterion::Check;
use paceline::measure::grid::geometric;
use paceline::measure::surface;
use paceline::measure::Setup;

const PICO: f64       = 1e-12;
const RELAXED: f64    = 0.2e-9;
const RESOLUTION: f64 = 0.5e-12;
// margin of a boundary about the last widened end
const MARGIN: f64     = 3e-12;

// ---------------------------------------------------------------------------
// Setup and tables
// ---------------------------------------------------------------------------

fn setup() -> Setup {
    common::setup("warm")
}

fn data_slews() -> Vec<f64> {
    geometric(0.01e-9, 1.5e-9, 4).unwrap()
}

fn table(check: Check, data_rising: bool, clock_slews: &[f64], data_slews: &[f64]) -> ConstraintTable {
    ConstraintTable::new(check, data_rising, clock_slews, data_slews)
}

fn row_table(check: Check, data_rising: bool) -> ConstraintTable {
    table(check, data_rising, &[0.1e-9], &data_slews())
}

fn two_row_table(check: Check, data_rising: bool) -> ConstraintTable {
    table(check, data_rising, &[0.01e-9, 1.5e-9], &data_slews())
}

fn picoseconds(values: &[f64]) -> Vec<f64> {
    values.iter().map(|value| value * PICO).collect()
}

fn first_bracket(check: Check) -> Bracket {
    match check {
        Check::Setup | Check::SetupFalling => FIRST_SETUP,
        Check::Hold | Check::HoldFalling => FIRST_HOLD,
        Check::Recovery => FIRST_RECOVERY,
        Check::Removal => FIRST_REMOVAL,
    }
}

// D of sdfxtp_1 with SCE and SCD low, whose output follows D
fn subject() -> (CellSpec, ConstraintArc) {
    let cell = CellSpec::load(&crate::root().join("cells/sdfxtp_1.toml")).unwrap();
    let arc = cell.constraints.iter().find(|arc| arc.pin == "D").unwrap().variant(0).unwrap();
    (cell, arc)
}

// ---------------------------------------------------------------------------
// Synthetic deck log
// ---------------------------------------------------------------------------

// ngspice prints vectors with 12 digits after the point and a two digit
// exponent (1.008652343750e-10)
fn printed(value: f64) -> String {
    let text = format!("{value:.12e}");
    let (mantissa, exponent) = text.split_once('e').unwrap();
    let exponent: i32 = exponent.parse().unwrap();
    format!("{mantissa}e{}{:02}", if exponent < 0 { '-' } else { '+' }, exponent.abs())
}

// one marker of the log and the figures printed after it
#[derive(Clone, Debug)]
struct Block {
    kind: &'static str,
    id: String,
    figures: Vec<(&'static str, String)>,
}

impl Block {
    fn new(kind: &'static str, id: &str) -> Block {
        Block { kind, id: id.to_string(), figures: Vec::new() }
    }

    fn with(mut self, name: &'static str, value: f64) -> Block {
        self.figures.push((name, printed(value)));
        self
    }

    fn set(&mut self, name: &str, text: &str) {
        let figure = self.figures.iter_mut().find(|(key, _)| *key == name).unwrap();
        figure.1 = text.to_string();
    }

    fn value(&self, name: &str) -> f64 {
        self.figures.iter().find(|(key, _)| *key == name).unwrap().1.parse().unwrap()
    }
}

// what the deck did at one point
#[derive(Clone, Debug)]
struct PointRun {
    centre: Option<f64>,
    bracket: Bracket,
    state: i64,
    pass_end: f64,
}

struct Log {
    blocks: Vec<Block>,
    points: Vec<Vec<PointRun>>,
}

// The deck's prediction: the neighbour for column 1, else a line through the
// two pass ends before it, with k printed to 12 digits in the deck.
fn deck_prediction(axis: &[f64], previous: &[f64], column: usize) -> Option<f64> {
    match column {
        0 => None,
        1 => Some(previous[0]),
        _ => {
            let k = (axis[column] / axis[column - 1]).ln() / (axis[column - 1] / axis[column - 2]).ln();
            let k: f64 = format!("{k:.11e}").parse().unwrap();
            let last = previous[column - 1];
            Some(last + k * (last - previous[column - 2]))
        }
    }
}

// Play the deck's search at every point against the oracle offset >= boundary.
fn play(setup: &Setup, table: &ConstraintTable, boundaries: &[Vec<f64>]) -> Log {
    assert_eq!(boundaries.len(), table.clock_slews.len());
    let mut blocks = Vec::new();
    let mut points: Vec<Vec<PointRun>> = Vec::new();
    for (row, row_boundaries) in boundaries.iter().enumerate() {
        assert_eq!(row_boundaries.len(), table.data_slews.len());
        let mut previous = Vec::new();
        let mut runs = Vec::new();
        for (column, &boundary) in row_boundaries.iter().enumerate() {
            let id = format!("{row}_{column}");
            let timing = constraint::timing(setup, table, row, column).unwrap();
            blocks.push(Block::new("point", &id));
            if column == 0 {
                let relaxed = Block::new("relaxed", &id)
                    .with("tlast", timing.relaxed().tstop)
                    .with("relaxed", RELAXED);
                blocks.push(relaxed);
            }

            // bracket: the first row's rule, then each row from the one before
            let (centre, bracket) = if row == 0 {
                let centre = deck_prediction(&table.data_slews, &previous, column);
                let bracket = match centre {
                    None => first_bracket(table.check),
                    Some(centre) => Bracket {
                        pass:     centre + WARM_HALF_WIDTH,
                        fail:     centre - WARM_HALF_WIDTH,
                        halvings: WARM_HALVINGS,
                    },
                };
                (centre, bracket)
            } else if column == 0 {
                let centre = points[row - 1][0].pass_end;
                (Some(centre), Bracket { pass: centre + WARM_HALF_WIDTH, fail: centre - WARM_HALF_WIDTH, halvings: WARM_HALVINGS })
            } else {
                let centre = points[row - 1][column].pass_end + previous[0] - points[row - 1][0].pass_end;
                (Some(centre), about(centre).unwrap())
            };

            // trials, with the output at the rail of the deck's verdict at
            // both of its checks
            let (cell, arc) = subject();
            let output_rising = constraint::levels(&cell, &arc, table.check, table.data_rising).unwrap().output_rising;
            let mut search = Search::new(bracket).unwrap();
            let mut window = None;
            let state = loop {
                let Some(offset) = search.next_offset() else { break 1 };
                if search.starts_bracket() {
                    let (pass, fail) = search.ends();
                    if pass.abs() > OFFSET_LIMIT || fail.abs() > OFFSET_LIMIT {
                        break 3;
                    }
                    window = Some(timing.window(pass, fail, RELAXED).unwrap());
                }
                let window = window.unwrap();
                let pass = offset >= boundary;
                let output = if pass == output_rising { setup.vdd() } else { 0.0 };
                let trial = Block::new("trial", &id)
                    .with("x", offset)
                    .with("pass", if pass { 1.0 } else { 0.0 })
                    .with("ok", 1.0)
                    .with("tstop", window.tstop)
                    .with("tq", window.check_at)
                    .with("vq", output)
                    .with("vend", output);
                blocks.push(trial);
                if search.record(pass).is_err() {
                    assert_eq!(search.widenings(), MAX_WIDENINGS);
                    break 4;
                }
            };

            // result
            let (pass_end, fail_end) = search.ends();
            let result = Block::new("result", &id)
                .with("state", state as f64)
                .with("p", pass_end)
                .with("f", fail_end);
            blocks.push(result);
            previous.push(pass_end);
            runs.push(PointRun { centre, bracket, state, pass_end });
        }
        points.push(runs);
    }
    Log { blocks, points }
}

impl Log {
    fn text(&self) -> String {
        let mut lines = vec![
            "Note: No compatibility mode selected!".to_string(),
            String::new(),
            "Circuit: * paceline constraint deck for sky130_fd_sc_hd__sdfxtp_1 at tt_025c_1v80".to_string(),
            String::new(),
        ];
        for block in &self.blocks {
            if block.kind == "trial" || block.kind == "relaxed" {
                lines.push("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000".to_string());
                lines.push("No. of Data Rows : 1190".to_string());
            }
            if block.kind == "trial" {
                lines.push("vq_v                =  1.799871e+00".to_string());
                lines.push("vend_v              =  1.800002e+00".to_string());
            }
            lines.push(format!("{} {}", block.kind, block.id));
            for (name, text) in &block.figures {
                lines.push(format!("{name} = {text}"));
            }
        }
        lines.push("deck end".to_string());
        lines.join("\n") + "\n"
    }

    // position of the nth block of a kind at a point
    fn position(&self, kind: &str, id: &str, nth: usize) -> usize {
        self.blocks
            .iter()
            .enumerate()
            .filter(|(_, block)| block.kind == kind && block.id == id)
            .nth(nth)
            .unwrap_or_else(|| panic!("no {kind} {id} number {nth}"))
            .0
    }

    fn block_mut(&mut self, kind: &str, id: &str, nth: usize) -> &mut Block {
        let position = self.position(kind, id, nth);
        &mut self.blocks[position]
    }

    fn blocks_of(&self, kind: &str, id: &str) -> Vec<&Block> {
        self.blocks.iter().filter(|block| block.kind == kind && block.id == id).collect()
    }
}

// ---------------------------------------------------------------------------
// Checks
// ---------------------------------------------------------------------------

type Values = Vec<Vec<Result<f64>>>;

fn parse(log: &Log, setup: &Setup, table: &ConstraintTable) -> (Values, u64) {
    let (cell, arc) = subject();
    constraint::parse(&log.text(), setup, &cell, &arc, table).unwrap()
}

fn value(values: &Values, row: usize, column: usize) -> f64 {
    match &values[row][column] {
        Ok(value) => *value,
        Err(error) => panic!("point {row}_{column}: {error:#}"),
    }
}

fn failure(values: &Values, row: usize, column: usize) -> String {
    match &values[row][column] {
        Ok(value) => panic!("point {row}_{column} gave {value:e} where it should fail"),
        Err(error) => format!("{error:#}"),
    }
}

fn assert_failure(values: &Values, row: usize, column: usize, words: &str) {
    let message = failure(values, row, column);
    assert!(message.contains(&format!("point {row}_{column}")), "{message}");
    assert!(message.contains(words), "point {row}_{column}: {message}");
}

// on the passing side of the boundary, within the resolution
fn assert_converged(values: &Values, log: &Log, boundaries: &[Vec<f64>]) {
    for (row, row_boundaries) in boundaries.iter().enumerate() {
        for (column, &boundary) in row_boundaries.iter().enumerate() {
            let label = format!("point {row}_{column}");
            let found = value(values, row, column);
            let deck = log.points[row][column].pass_end;
            assert!(found >= boundary, "{label}: {found:e} fails against {boundary:e}");
            assert!(found - boundary <= RESOLUTION * (1.0 + 1e-9), "{label}: {found:e} far from {boundary:e}");
            assert!((found - deck).abs() <= 1e-18, "{label}: {found:e} against the deck's {deck:e}");
        }
    }
}

fn trial_count(log: &Log) -> u64 {
    log.blocks.iter().filter(|block| block.kind == "trial" || block.kind == "relaxed").count() as u64
}

// ends of a warm bracket after `count` widenings
fn widened(centre: f64, count: u32) -> (f64, f64) {
    let half = WARM_HALF_WIDTH * WIDEN_FACTOR.powi(count as i32);
    (centre + half, centre - half)
}

// ends of a point's own bracket after `count` widenings
fn widened_run(run: &PointRun, count: u32) -> (f64, f64) {
    let centre = 0.5 * (run.bracket.pass + run.bracket.fail);
    let half = 0.5 * (run.bracket.pass - run.bracket.fail) * WIDEN_FACTOR.powi(count as i32);
    (centre + half, centre - half)
}

fn tstop(setup: &Setup, table: &ConstraintTable, row: usize, column: usize, ends: (f64, f64)) -> f64 {
    let timing = constraint::timing(setup, table, row, column).unwrap();
    timing.window(ends.0, ends.1, RELAXED).unwrap().tstop
}

fn assert_close(found: f64, expected: f64, what: &str) {
    assert!((found - expected).abs() <= 1e-18, "{what}: {found:e} against {expected:e}");
}

// ---------------------------------------------------------------------------
// Predictions inside the warm bracket
// ---------------------------------------------------------------------------

#[test]
fn predictions_inside_warm_bracket() {
    let setup = setup();
    let cases = [
        (Check::Setup, true, [100.0, 103.0, 108.0, 115.0]),
        (Check::Setup, false, [60.0, 50.0, 42.0, 30.0]),
        (Check::Hold, true, [-40.0, -38.0, -33.0, -25.0]),
        (Check::Hold, false, [10.0, 2.0, -8.0, -20.0]),
    ];
    for (check, data_rising, row) in cases {
        let table = row_table(check, data_rising);
        let boundaries = vec![picoseconds(&row)];
        let log = play(&setup, &table, &boundaries);
        let (values, transients) = parse(&log, &setup, &table);

        assert_converged(&values, &log, &boundaries);
        assert_eq!(log.blocks_of("trial", "0_0").len(), 2 + first_bracket(check).halvings as usize);
        for column in 1..4 {
            let id = format!("0_{column}");
            let trials = log.blocks_of("trial", &id);
            assert_eq!(trials.len(), 2 + WARM_HALVINGS as usize, "{check:?} {id}");
            assert_eq!(trials[0].value("pass"), 1.0, "{check:?} {id}");
            assert_eq!(trials[1].value("pass"), 0.0, "{check:?} {id}");
        }
        let expected = 1 + 2 + first_bracket(check).halvings as u64 + 3 * (2 + WARM_HALVINGS as u64);
        assert_eq!(transients, expected, "{check:?}");
        assert_eq!(transients, trial_count(&log));
    }
}

// ---------------------------------------------------------------------------
// Widening
// ---------------------------------------------------------------------------

#[test]
fn prediction_high_widens_from_fail_end() {
    // boundary of 0_1 lies below its fail end, so the fail end passes
    let setup = setup();
    let table = row_table(Check::Setup, false);
    let boundaries = vec![picoseconds(&[100.0, 80.0, 70.0, 78.0])];
    let log = play(&setup, &table, &boundaries);
    let (values, _) = parse(&log, &setup, &table);
    assert_converged(&values, &log, &boundaries);

    let centre = value(&values, 0, 0);
    let first = widened(centre, 0);
    let second = widened(centre, 1);
    let trials = log.blocks_of("trial", "0_1");
    let offsets: Vec<f64> = trials.iter().map(|trial| trial.value("x")).collect();
    let passes: Vec<f64> = trials.iter().map(|trial| trial.value("pass")).collect();
    assert_eq!(trials.len(), 2 + 2 + (WARM_HALVINGS + 2) as usize);
    assert_close(offsets[0], first.0, "pass end");
    assert_close(offsets[1], first.1, "fail end");
    assert_close(offsets[2], second.0, "widened pass end");
    assert_close(offsets[3], second.1, "widened fail end");
    assert_eq!(&passes[..4], [1.0, 1.0, 1.0, 0.0]);

    // the widened bracket moves the clock, so its trials stop elsewhere
    let first_stop = tstop(&setup, &table, 0, 1, first);
    let second_stop = tstop(&setup, &table, 0, 1, second);
    assert!((first_stop - second_stop).abs() > 1e-12, "{first_stop:e} {second_stop:e}");
    for (number, trial) in trials.iter().enumerate() {
        let expected = if number < 2 { first_stop } else { second_stop };
        assert!((trial.value("tstop") - expected).abs() <= 1e-9 * expected, "trial {number}");
    }

    let mut stale = play(&setup, &table, &boundaries);
    for nth in 2..trials.len() {
        stale.block_mut("trial", "0_1", nth).set("tstop", &printed(first_stop));
    }
    let (values, _) = parse(&stale, &setup, &table);
    assert_failure(&values, 0, 1, "stopped at");
    assert_failure(&values, 0, 2, "bracket is unknown");
}

#[test]
fn prediction_low_widens_from_pass_end() {
    // boundary of 0_2 lies above its pass end, so the pass end fails
    let setup = setup();
    let table = row_table(Check::Hold, true);
    let boundaries = vec![picoseconds(&[100.0, 100.0, 130.0, 160.0])];
    let log = play(&setup, &table, &boundaries);
    let (values, _) = parse(&log, &setup, &table);
    assert_converged(&values, &log, &boundaries);

    let centre = value(&values, 0, 1) + (value(&values, 0, 1) - value(&values, 0, 0));
    let first = widened(centre, 0);
    let second = widened(centre, 1);
    let trials = log.blocks_of("trial", "0_2");
    let offsets: Vec<f64> = trials.iter().map(|trial| trial.value("x")).collect();
    let passes: Vec<f64> = trials.iter().map(|trial| trial.value("pass")).collect();
    assert_eq!(trials.len(), 1 + 2 + (WARM_HALVINGS + 2) as usize);
    assert_close(offsets[0], first.0, "pass end");
    assert_close(offsets[1], second.0, "widened pass end");
    assert_close(offsets[2], second.1, "widened fail end");
    assert_eq!(&passes[..3], [0.0, 1.0, 0.0]);

    let first_stop = tstop(&setup, &table, 0, 2, first);
    let second_stop = tstop(&setup, &table, 0, 2, second);
    assert!((first_stop - second_stop).abs() > 1e-12, "{first_stop:e} {second_stop:e}");
    assert!((trials[0].value("tstop") - first_stop).abs() <= 1e-9 * first_stop);
    for trial in &trials[1..] {
        assert!((trial.value("tstop") - second_stop).abs() <= 1e-9 * second_stop);
    }

    let mut stale = play(&setup, &table, &boundaries);
    stale.block_mut("trial", "0_2", 1).set("tstop", &printed(first_stop));
    let (values, _) = parse(&stale, &setup, &table);
    assert_failure(&values, 0, 2, "stopped at");
    assert!(values[0][1].is_ok());
}

// In a later row a failed point fails itself alone, because the points
// after it are predicted from the row before.
#[test]
fn boundary_past_last_widening_fails_its_point() {
    let setup = setup();
    let table = two_row_table(Check::Hold, false);
    let first_row = picoseconds(&[-40.0, -38.0, -33.0, -25.0]);
    let probe = play(&setup, &table, &[first_row.clone(), picoseconds(&[-30.0, -28.0, -20.0, -10.0])]);
    let (pass_end, fail_end) = widened_run(&probe.points[1][1], MAX_WIDENINGS);

    // fail end passes at every width, then the pass end fails at every width
    let cases = [(fail_end - MARGIN, 2 * (MAX_WIDENINGS + 1)), (pass_end + MARGIN, MAX_WIDENINGS + 1)];
    for (boundary, count) in cases {
        let boundaries = vec![first_row.clone(), vec![-30.0 * PICO, boundary, -20.0 * PICO, -10.0 * PICO]];
        let log = play(&setup, &table, &boundaries);
        assert_eq!(log.points[1][1].state, 4);
        assert_eq!(log.blocks_of("trial", "1_1").len(), count as usize);
        assert_eq!(log.blocks_of("result", "1_1")[0].value("state"), 4.0);

        let (values, _) = parse(&log, &setup, &table);
        assert_converged(&values, &log, &boundaries[..1]);
        let found = value(&values, 1, 0);
        assert!(found >= boundaries[1][0] && found - boundaries[1][0] <= RESOLUTION);
        assert_failure(&values, 1, 1, "no bracket after 3 widenings");
        for column in 2..4 {
            let found = value(&values, 1, column);
            assert!(found >= boundaries[1][column] && found - boundaries[1][column] <= RESOLUTION);
        }
    }
}

#[test]
fn boundary_inside_last_widening_converges() {
    let setup = setup();
    let table = row_table(Check::Setup, false);
    let start = picoseconds(&[100.0, 104.0, 110.0]);
    let probe = play(&setup, &table, &[[start.clone(), vec![116.0 * PICO]].concat()]);
    let centre = probe.points[0][3].centre.unwrap();
    let (pass_end, fail_end) = widened(centre, MAX_WIDENINGS);
    let halvings = (WARM_HALVINGS + MAX_WIDENINGS * 2) as usize;

    // two trials a width on the fail side, one on the pass side
    for (boundary, checks) in [(fail_end + MARGIN, 2 * MAX_WIDENINGS), (pass_end - MARGIN, MAX_WIDENINGS)] {
        let boundaries = vec![[start.clone(), vec![boundary]].concat()];
        let log = play(&setup, &table, &boundaries);
        let (values, _) = parse(&log, &setup, &table);
        assert_converged(&values, &log, &boundaries);

        let trials = log.blocks_of("trial", "0_3");
        assert_eq!(trials.len(), checks as usize + 2 + halvings);
        assert_close(trials[checks as usize].value("x"), pass_end, "last pass end");
        assert_close(trials[checks as usize + 1].value("x"), fail_end, "last fail end");
        let last_stop = tstop(&setup, &table, 0, 3, (pass_end, fail_end));
        for trial in &trials[checks as usize..] {
            assert!((trial.value("tstop") - last_stop).abs() <= 1e-9 * last_stop);
        }
    }
}

// ---------------------------------------------------------------------------
// Short rows
// ---------------------------------------------------------------------------

#[test]
fn row_of_two_points() {
    let setup = setup();
    let table = table(Check::Setup, true, &[0.1e-9], &[0.01e-9, 1.5e-9]);
    let boundaries = vec![picoseconds(&[100.0, 110.0])];
    let log = play(&setup, &table, &boundaries);
    let (values, transients) = parse(&log, &setup, &table);
    assert_converged(&values, &log, &boundaries);

    // bracketed about its neighbour alone
    let neighbour = value(&values, 0, 0);
    let trials = log.blocks_of("trial", "0_1");
    assert_eq!(trials.len(), 2 + WARM_HALVINGS as usize);
    assert_close(trials[0].value("x"), neighbour + WARM_HALF_WIDTH, "pass end");
    assert_close(trials[1].value("x"), neighbour - WARM_HALF_WIDTH, "fail end");
    assert_eq!(transients, 1 + 2 + 12 + 2 + WARM_HALVINGS as u64);
}

#[test]
fn rows_of_one_point() {
    let setup = setup();
    let table = table(Check::Hold, true, &[0.01e-9, 1.5e-9], &[0.1e-9]);
    let boundaries = vec![picoseconds(&[-40.0]), picoseconds(&[-31.0])];
    let log = play(&setup, &table, &boundaries);
    let (values, transients) = parse(&log, &setup, &table);
    assert_converged(&values, &log, &boundaries);

    // the first row starts cold, the second about the first row's value
    let trials = log.blocks_of("trial", "0_0");
    assert_eq!(trials.len(), 2 + FIRST_HOLD.halvings as usize);
    assert_eq!(trials[0].value("x"), FIRST_HOLD.pass);
    assert_eq!(trials[1].value("x"), FIRST_HOLD.fail);
    let above = value(&values, 0, 0);
    let trials = log.blocks_of("trial", "1_0");
    assert_close(trials[0].value("x"), above + WARM_HALF_WIDTH, "pass end");
    assert_close(trials[1].value("x"), above - WARM_HALF_WIDTH, "fail end");
    for id in ["0_0", "1_0"] {
        assert_eq!(log.blocks_of("relaxed", id).len(), 1);
    }
    assert_eq!(transients, trial_count(&log));
}

// ---------------------------------------------------------------------------
// Broken logs
// ---------------------------------------------------------------------------

fn plain_row() -> (Setup, ConstraintTable, Vec<Vec<f64>>) {
    (setup(), row_table(Check::Setup, true), vec![picoseconds(&[100.0, 103.0, 108.0, 115.0])])
}

#[test]
fn garbled_trial_line_fails_parse() {
    let (setup, table, boundaries) = plain_row();
    let mut log = play(&setup, &table, &boundaries);
    log.block_mut("trial", "0_2", 3).set("x", "1.0e-10junk");
    let (cell, arc) = subject();
    let error = constraint::parse(&log.text(), &setup, &cell, &arc, &table).unwrap_err();
    let message = format!("{error:#}");
    assert!(message.contains("garbled"), "{message}");
    assert!(message.contains("1.0e-10junk"), "{message}");
}

#[test]
fn trial_off_its_window_fails_point() {
    let (setup, table, boundaries) = plain_row();
    let mut log = play(&setup, &table, &boundaries);
    let trial = log.block_mut("trial", "0_2", 3);
    let moved = trial.value("tstop") + 1e-12;
    trial.set("tstop", &printed(moved));
    let (values, _) = parse(&log, &setup, &table);
    assert!(values[0][0].is_ok() && values[0][1].is_ok());
    assert_failure(&values, 0, 2, "trial 4 stopped at");
    assert_failure(&values, 0, 3, "bracket is unknown");
}

#[test]
fn missing_relaxed_run_fails_row() {
    let setup = setup();
    let table = two_row_table(Check::Setup, true);
    let boundaries = vec![
        picoseconds(&[100.0, 103.0, 108.0, 115.0]),
        picoseconds(&[150.0, 152.0, 156.0, 162.0]),
    ];
    let mut log = play(&setup, &table, &boundaries);
    let position = log.position("relaxed", "1_0", 0);
    log.blocks.remove(position);
    let (values, _) = parse(&log, &setup, &table);

    assert_converged(&values, &log, &boundaries[..1]);
    assert_failure(&values, 1, 0, "no relaxed run");
    for column in 1..4 {
        assert_failure(&values, 1, column, "bracket is unknown");
    }
}

#[test]
fn relaxed_run_cut_short_fails_row() {
    let (setup, table, boundaries) = plain_row();
    let mut log = play(&setup, &table, &boundaries);
    let relaxed = log.block_mut("relaxed", "0_0", 0);
    let short = 0.9 * relaxed.value("tlast");
    relaxed.set("tlast", &printed(short));
    let (values, _) = parse(&log, &setup, &table);
    assert_failure(&values, 0, 0, "relaxed run ended at");
    assert_failure(&values, 0, 3, "bracket is unknown");
}

#[test]
fn second_relaxed_run_fails() {
    let (setup, table, boundaries) = plain_row();
    let log = play(&setup, &table, &boundaries);
    let relaxed = log.blocks[log.position("relaxed", "0_0", 0)].clone();

    // in a later point of the row
    let mut later = play(&setup, &table, &boundaries);
    let position = later.position("point", "0_2", 0);
    later.blocks.insert(position + 1, Block { id: "0_2".to_string(), ..relaxed.clone() });
    let (values, _) = parse(&later, &setup, &table);
    assert!(values[0][0].is_ok() && values[0][1].is_ok());
    assert_failure(&values, 0, 2, "has one already");
    assert_failure(&values, 0, 3, "bracket is unknown");

    // twice at the first point
    let mut twice = play(&setup, &table, &boundaries);
    let position = twice.position("relaxed", "0_0", 0);
    twice.blocks.insert(position + 1, relaxed);
    let (values, _) = parse(&twice, &setup, &table);
    assert_failure(&values, 0, 0, "has one already");
}

#[test]
fn trial_short_of_its_stop_fails_point() {
    let (setup, table, boundaries) = plain_row();
    let mut log = play(&setup, &table, &boundaries);
    log.block_mut("trial", "0_1", 5).set("ok", &printed(0.0));
    let (values, _) = parse(&log, &setup, &table);
    assert!(values[0][0].is_ok());
    assert_failure(&values, 0, 1, "did not reach its stop time");
    assert_failure(&values, 0, 2, "bracket is unknown");
}

// A transient that ngspice gave up on prints its trial without the figures
// it would have been judged by, and fails its point alone.
#[test]
fn trial_without_judged_figures_fails_point() {
    let (setup, table, boundaries) = plain_row();
    let mut log = play(&setup, &table, &boundaries);
    let block = log.block_mut("trial", "0_1", 5);
    block.set("ok", &printed(0.0));
    block.set("pass", &printed(0.0));
    block.figures.retain(|(name, _)| ["x", "pass", "ok", "tstop"].contains(name));
    let (values, _) = parse(&log, &setup, &table);
    assert!(values[0][0].is_ok());
    assert_failure(&values, 0, 1, "did not reach its stop time");
    assert_failure(&values, 0, 2, "bracket is unknown");

    // and a trial that says it ran to its stop time must carry them
    let mut bare = play(&setup, &table, &boundaries);
    bare.block_mut("trial", "0_1", 5).figures.retain(|(name, _)| ["x", "pass", "ok", "tstop"].contains(name));
    let (values, _) = parse(&bare, &setup, &table);
    assert!(values[0][0].is_ok());
    assert!(values[0][1].is_err());
}

#[test]
fn deck_result_off_replay_fails_point() {
    let (setup, table, boundaries) = plain_row();
    let mut log = play(&setup, &table, &boundaries);
    let result = log.block_mut("result", "0_2", 0);
    let moved = result.value("p") + 1e-12;
    result.set("p", &printed(moved));
    let (values, _) = parse(&log, &setup, &table);
    assert!(values[0][0].is_ok() && values[0][1].is_ok());
    assert_failure(&values, 0, 2, "differs from the replayed");
}

// ---------------------------------------------------------------------------
// Extrapolation on an uneven axis
// ---------------------------------------------------------------------------

#[test]
fn extrapolation_on_uneven_axis_in_both_directions() {
    // k is ln 4 / ln 2 = 2 at column 2 and ln 2 / ln 4 = 0.5 at column 3
    let setup = setup();
    let axis = [0.01e-9, 0.02e-9, 0.08e-9, 0.16e-9];
    let table = table(Check::Setup, true, &[0.01e-9, 1.5e-9], &axis);
    let boundaries = vec![
        picoseconds(&[100.0, 110.0, 130.0, 141.0]),
        picoseconds(&[140.0, 130.0, 110.0, 99.0]),
    ];
    let log = play(&setup, &table, &boundaries);
    let (values, _) = parse(&log, &setup, &table);
    assert_converged(&values, &log, &boundaries);

    for row in 0..1 {
        let found: Vec<f64> = (0..4).map(|column| value(&values, row, column)).collect();
        let hand = [
            found[1] + 2.0 * (found[1] - found[0]),
            found[2] + 0.5 * (found[2] - found[1]),
        ];
        let rough = [130.0, 140.0];
        for (column, (expected, near)) in [2, 3].into_iter().zip(hand.into_iter().zip(rough)) {
            let id = format!("{row}_{column}");
            let trials = log.blocks_of("trial", &id);
            assert_eq!(trials.len(), 2 + WARM_HALVINGS as usize, "{id}");
            let centre = 0.5 * (trials[0].value("x") + trials[1].value("x"));
            assert!((centre - expected).abs() <= 1e-18, "{id}: centre {centre:e} against {expected:e}");
            assert!((centre - near * PICO).abs() <= 2e-12, "{id}: centre {centre:e} far from {near} ps");
            assert_close(trials[0].value("x") - trials[1].value("x"), 2.0 * WARM_HALF_WIDTH, &id);
        }
    }

    // a later row: each point about its neighbour in the row before,
    // shifted as the first point moved, plus and minus 8 ps or its bound
    let shift = value(&values, 1, 0) - value(&values, 0, 0);
    for column in 1..4 {
        let id = format!("1_{column}");
        let expected = value(&values, 0, column) + shift;
        let trials = log.blocks_of("trial", &id);
        let centre = 0.5 * (trials[0].value("x") + trials[1].value("x"));
        let half = (0.05 * expected.abs()).max(8.0 * PICO);
        assert!((centre - expected).abs() <= 1e-18, "{id}: centre {centre:e} against {expected:e}");
        assert!((0.5 * (trials[0].value("x") - trials[1].value("x")) - half).abs() <= 1e-18, "{id}");
    }
}

// ---------------------------------------------------------------------------
// Decks of two tables
// ---------------------------------------------------------------------------

type TableValues = Vec<Values>;

// a table's log with its ids behind a prefix
fn prefixed(log: &Log, prefix: &str) -> Log {
    let blocks = log.blocks.iter().map(|block| Block { id: format!("{prefix}{}", block.id), ..block.clone() }).collect();
    Log { blocks, points: Vec::new() }
}

// one deck's log of the tables in order
fn joined(logs: &[&Log]) -> Log {
    let blocks = logs.iter().flat_map(|log| log.blocks.iter().cloned()).collect();
    Log { blocks, points: Vec::new() }
}

fn parse_tables(log: &Log, setup: &Setup, tables: &[ConstraintTable]) -> (TableValues, u64) {
    let (cell, arc) = subject();
    constraint::parse_tables(&log.text(), setup, &cell, &arc, tables).unwrap()
}

fn assert_table_failure(values: &Values, prefix: &str, row: usize, column: usize, words: &str) {
    let message = failure(values, row, column);
    assert!(message.contains(&format!("point {prefix}{row}_{column}")), "{message}");
    assert!(message.contains(words), "point {prefix}{row}_{column}: {message}");
}

fn same_values(found: &Values, alone: &Values) {
    for (row, (found_row, alone_row)) in found.iter().zip(alone).enumerate() {
        for (column, (found, alone)) in found_row.iter().zip(alone_row).enumerate() {
            assert_eq!(found.as_ref().ok(), alone.as_ref().ok(), "point {row}_{column}");
        }
    }
}

fn rise_and_fall() -> (Vec<ConstraintTable>, Vec<Vec<f64>>, Vec<Vec<f64>>) {
    let tables = vec![two_row_table(Check::Setup, true), two_row_table(Check::Setup, false)];
    let rise = vec![
        picoseconds(&[100.0, 103.0, 108.0, 115.0]),
        picoseconds(&[110.0, 112.0, 117.0, 125.0]),
    ];
    let fall = vec![
        picoseconds(&[60.0, 50.0, 42.0, 30.0]),
        picoseconds(&[68.0, 58.0, 50.0, 37.0]),
    ];
    (tables, rise, fall)
}

#[test]
fn two_table_log_gives_both_tables() {
    let setup = setup();
    let (tables, rise, fall) = rise_and_fall();
    let first = play(&setup, &tables[0], &rise);
    let second = play(&setup, &tables[1], &fall);
    let deck = joined(&[&prefixed(&first, "t0 "), &prefixed(&second, "t1 ")]);
    let (values, _) = parse_tables(&deck, &setup, &tables);

    assert_eq!(values.len(), 2);
    assert_converged(&values[0], &first, &rise);
    assert_converged(&values[1], &second, &fall);
    same_values(&values[0], &parse(&first, &setup, &tables[0]).0);
    same_values(&values[1], &parse(&second, &setup, &tables[1]).0);
}

#[test]
fn failing_point_in_second_table_keeps_first() {
    let setup = setup();
    let tables = vec![two_row_table(Check::Hold, true), two_row_table(Check::Hold, false)];
    let rise = vec![
        picoseconds(&[-40.0, -38.0, -33.0, -25.0]),
        picoseconds(&[-30.0, -27.0, -21.0, -12.0]),
    ];
    let first_row = picoseconds(&[10.0, 2.0, -8.0, -20.0]);
    let probe = play(&setup, &tables[1], &[first_row.clone(), picoseconds(&[-30.0, -28.0, -20.0, -10.0])]);
    let (_, fail_end) = widened_run(&probe.points[1][1], MAX_WIDENINGS);
    let fall = vec![first_row, vec![-30.0 * PICO, fail_end - MARGIN, -20.0 * PICO, -10.0 * PICO]];

    let first = play(&setup, &tables[0], &rise);
    let second = play(&setup, &tables[1], &fall);
    assert_eq!(second.points[1][1].state, 4);
    let deck = joined(&[&prefixed(&first, "t0 "), &prefixed(&second, "t1 ")]);
    let (values, _) = parse_tables(&deck, &setup, &tables);

    assert_converged(&values[0], &first, &rise);
    same_values(&values[0], &parse(&first, &setup, &tables[0]).0);
    assert_converged(&values[1], &second, &fall[..1]);
    assert!(values[1][1][0].is_ok());
    assert_table_failure(&values[1], "t1 ", 1, 1, "no bracket after 3 widenings");
    assert!(values[1][1][2].is_ok() && values[1][1][3].is_ok());
}

#[test]
fn unprefixed_second_table_not_printed() {
    let setup = setup();
    let (tables, rise, fall) = rise_and_fall();
    let first = play(&setup, &tables[0], &rise);
    let second = play(&setup, &tables[1], &fall);
    let deck = joined(&[&prefixed(&first, "t0 "), &second]);
    let (values, _) = parse_tables(&deck, &setup, &tables);

    assert_converged(&values[0], &first, &rise);
    // the first point is not printed, and every other point is predicted from it
    assert_table_failure(&values[1], "t1 ", 0, 0, "not printed");
    for row in 0..2 {
        for column in usize::from(row == 0)..4 {
            assert_table_failure(&values[1], "t1 ", row, column, "bracket is unknown");
        }
    }
}

#[test]
fn transients_counted_over_both_tables() {
    let setup = setup();
    let (tables, rise, fall) = rise_and_fall();
    let first = play(&setup, &tables[0], &rise);
    let second = play(&setup, &tables[1], &fall);
    let deck = joined(&[&prefixed(&first, "t0 "), &prefixed(&second, "t1 ")]);
    let (_, transients) = parse_tables(&deck, &setup, &tables);

    // every prediction inside its bracket: a relaxed run a row, the first
    // bracket and three warm brackets in the first row, and in the second
    // a 16 ps bracket and three of 8 ps
    let first_row = 1 + 2 + FIRST_SETUP.halvings as u64 + 3 * (2 + WARM_HALVINGS as u64);
    let second_row = 1 + 2 + WARM_HALVINGS as u64 + 3 * (2 + surface::halvings(8.0 * PICO) as u64);
    assert_eq!(transients, 2 * (first_row + second_row));
    assert_eq!(transients, trial_count(&first) + trial_count(&second));
    assert_eq!(transients, trial_count(&deck));
}
