// ---------------------------------------------------------------------------
// timing.rs  constraint trial windows and rendered constraint decks
// ---------------------------------------------------------------------------

use crate::common;


use paceline::cells::{CellSpec, DataHistory};
use paceline::measure::constraint::{self, ConstraintTable};
use paceline::measure::criterion::{Check, Timing, Window};
use paceline::measure::grid::geometric;
use paceline::measure::{CellDeck, Setup};

const CELL: &str    = "sky130_fd_sc_hd__sdfxtp_1";
const NETLIST: &str = ".subckt sky130_fd_sc_hd__sdfxtp_1 CLK D SCD SCE VGND VNB VPB VPWR Q\n.ends\n";
// clock-to-output of the relaxed run
const RELAXED: f64  = 0.3e-9;

// ---------------------------------------------------------------------------
// Setup and cell
// ---------------------------------------------------------------------------

fn setup() -> Setup {
    common::setup("timing")
}

fn cell() -> CellSpec {
    CellSpec::load(&crate::root().join("cells/sdfxtp_1.toml")).unwrap()
}

fn cell_deck() -> CellDeck {
    CellDeck { name: CELL.to_string(), netlist_path: "build/kit/sdfxtp_1.sp".into(), netlist: NETLIST.to_string() }
}

fn table(check: Check, data_rising: bool, clock_slews: &[f64], data_slews: &[f64]) -> ConstraintTable {
    ConstraintTable::new(check, data_rising, clock_slews, data_slews)
}

// clock ramp 0.1 ns and data ramp 0.2 ns, both at 50 % thresholds
fn short_ramps(check: Check) -> Timing {
    Timing { check, clock_ramp: 0.1e-9, clock_before: 0.05e-9, data_ramp: 0.2e-9, data_before: 0.1e-9, data_history: DataHistory::Rested }
}

fn assert_window(found: Window, clock_50: f64, check_at: f64, tstop: f64) {
    for (name, found, expected) in [("clock_50", found.clock_50, clock_50), ("check_at", found.check_at, check_at), ("tstop", found.tstop, tstop)] {
        assert!((found - expected).abs() <= 1e-21, "{name}: {found:e} against {expected:e}");
    }
}

// ---------------------------------------------------------------------------
// Trial windows
// ---------------------------------------------------------------------------

#[test]
fn setup_clock_floor_decides() {
    // clock floor 1.3 + 0.05 = 1.35 ns, data floor 1.25 + 0.1 - 0.02 = 1.33 ns
    // check at 1.35 + 1.1 * 0.3 = 1.68 ns
    // last data edge ends 1.35 + 0.1 - 0.1 + 0.2 = 1.55 ns
    let window = short_ramps(Check::Setup).window(-0.02e-9, -0.1e-9, RELAXED).unwrap();
    assert_window(window, 1.35e-9, 1.68e-9, 2.18e-9);
}

#[test]
fn setup_data_floor_decides() {
    // clock floor 1.35 ns, data floor 1.25 + 0.1 + 0.5 = 1.85 ns
    // check at 1.85 + 0.33 = 2.18 ns
    // last data edge ends 1.85 - 0.3 - 0.1 + 0.2 = 1.65 ns
    let window = short_ramps(Check::Setup).window(0.5e-9, 0.3e-9, RELAXED).unwrap();
    assert_window(window, 1.85e-9, 2.18e-9, 2.68e-9);
}

#[test]
fn hold_at_hold_clock() {
    // data floor 1.25 + 0.1 + 0.1 = 1.45 ns, well before 4 ns
    // check at 4.33 ns, last data edge ends 4 + 0.1 - 0.1 + 0.2 = 4.2 ns
    let window = short_ramps(Check::Hold).window(0.1e-9, -0.1e-9, RELAXED).unwrap();
    assert_window(window, 4.0e-9, 4.33e-9, 4.83e-9);
}

#[test]
fn hold_fail_end_pushes_clock_later() {
    // data floor 1.25 + 0.1 + 3 = 4.35 ns, past 4 ns
    // check at 4.35 + 0.33 = 4.68 ns
    // last data edge ends 4.35 - 2 - 0.1 + 0.2 = 2.45 ns
    let window = short_ramps(Check::Hold).window(-2.0e-9, -3.0e-9, RELAXED).unwrap();
    assert_window(window, 4.35e-9, 4.68e-9, 5.18e-9);
}

#[test]
fn stop_time_from_check_or_data_edge() {
    let timing = short_ramps(Check::Hold);

    // hold bracket well after the clock at 4 ns: its last data edge
    // ends 4 + 1 - 0.1 + 0.2 = 5.1 ns, after the check at 4.33 ns
    let window = timing.window(1.0e-9, 0.6e-9, RELAXED).unwrap();
    assert_window(window, 4.0e-9, 4.33e-9, 5.6e-9);

    // same bracket with a slow output: check at 4 + 1.1 * 1.2 = 5.32 ns
    let window = timing.window(1.0e-9, 0.6e-9, 1.2e-9).unwrap();
    assert_window(window, 4.0e-9, 5.32e-9, 5.82e-9);

    // setup bracket before the clock: data edge ends 1.85 - 0.1 - 0.1 + 0.2
    // = 1.85 ns, before the check at 2.18 ns
    let window = short_ramps(Check::Setup).window(0.5e-9, 0.1e-9, RELAXED).unwrap();
    assert_window(window, 1.85e-9, 2.18e-9, 2.68e-9);

    // setup bracket reaching 0.8 ns past the clock at 1.35 ns: data edge
    // ends 1.35 + 0.8 - 0.1 + 0.2 = 2.25 ns, after the check at 1.68 ns
    let window = short_ramps(Check::Setup).window(-0.02e-9, -0.8e-9, RELAXED).unwrap();
    assert_window(window, 1.35e-9, 1.68e-9, 2.75e-9);
}

#[test]
fn ends_in_either_order_agree() {
    let cases = [
        (Check::Setup, -0.02e-9, -0.1e-9),
        (Check::Setup, 0.5e-9,   0.3e-9),
        (Check::Hold,  0.1e-9,   -0.1e-9),
        (Check::Hold,  -2.0e-9,  -3.0e-9),
        (Check::Hold,  1.0e-9,   0.6e-9),
    ];
    for (check, high, low) in cases {
        let timing = short_ramps(check);
        let below = timing.window(low, high, RELAXED).unwrap();
        let above = timing.window(high, low, RELAXED).unwrap();
        assert_eq!(below, above, "{check:?} ({high:e}, {low:e})");
    }
}

#[test]
fn non_finite_ends_fail() {
    let timing = short_ramps(Check::Setup);
    let cases = [
        (f64::NAN,      -0.1e-9,           RELAXED),
        (0.1e-9,        f64::NAN,          RELAXED),
        (0.1e-9,        -0.1e-9,           f64::NAN),
        (f64::INFINITY, -0.1e-9,           RELAXED),
        (0.1e-9,        f64::NEG_INFINITY, RELAXED),
        (0.1e-9,        -0.1e-9,           f64::INFINITY),
    ];
    for (pass, fail, relaxed) in cases {
        let error = timing.window(pass, fail, relaxed).unwrap_err();
        assert!(format!("{error:#}").contains("not finite"), "({pass:e}, {fail:e}) {relaxed:e}: {error:#}");
    }
}

// ---------------------------------------------------------------------------
// Relaxed run
// ---------------------------------------------------------------------------

#[test]
fn relaxed_setup_from_lead() {
    // 1.25 + 0.2 + 2 = 3.45 ns against the clock floor of 1.35 ns
    // stop 3.45 + (0.1 - 0.05) + 1 = 4.5 ns
    let window = short_ramps(Check::Setup).relaxed();
    assert!((window.clock_50 - 3.45e-9).abs() <= 1e-21, "{:e}", window.clock_50);
    assert!((window.tstop - 4.5e-9).abs() <= 1e-21, "{:e}", window.tstop);
    assert!(window.check_at.is_nan());
}

#[test]
fn relaxed_setup_from_long_clock() {
    // clock floor 1.3 + 2.5 = 3.8 ns against 3.45 ns from the lead
    // stop 3.8 + 2.5 + 1 = 7.3 ns
    let timing = Timing { clock_ramp: 5.0e-9, clock_before: 2.5e-9, ..short_ramps(Check::Setup) };
    let window = timing.relaxed();
    assert!((window.clock_50 - 3.8e-9).abs() <= 1e-21, "{:e}", window.clock_50);
    assert!((window.tstop - 7.3e-9).abs() <= 1e-21, "{:e}", window.tstop);
}

#[test]
fn relaxed_hold_at_hold_clock() {
    // stop 4 + 0.05 + 1 = 5.05 ns
    let window = short_ramps(Check::Hold).relaxed();
    assert!((window.clock_50 - 4.0e-9).abs() <= 1e-21, "{:e}", window.clock_50);
    assert!((window.tstop - 5.05e-9).abs() <= 1e-21, "{:e}", window.tstop);
    assert!(window.check_at.is_nan());
}

// ---------------------------------------------------------------------------
// Ramps of a table point
// ---------------------------------------------------------------------------

#[test]
fn timing_from_hd_thresholds() {
    // 20 to 80 % at derate 1: ramp = slew / 0.6, half of it before 50 %
    // clock slew 0.3 ns gives 0.5 ns, data slew 0.06 ns gives 0.1 ns
    let setup = setup();
    let table = table(Check::Hold, false, &[0.01e-9, 0.3e-9], &[0.06e-9, 0.9e-9]);
    let timing = constraint::timing(&setup, &table, 1, 0).unwrap();
    assert_eq!(timing.check, Check::Hold);
    for (name, found, expected) in [
        ("clock_ramp",   timing.clock_ramp,   0.5e-9),
        ("clock_before", timing.clock_before, 0.25e-9),
        ("data_ramp",    timing.data_ramp,    0.1e-9),
        ("data_before",  timing.data_before,  0.05e-9),
    ] {
        assert!((found - expected).abs() <= 1e-21, "{name}: {found:e} against {expected:e}");
    }
    assert_eq!(timing.clock_before, 0.5 * timing.clock_ramp);
}

// ---------------------------------------------------------------------------
// Rendered decks
// ---------------------------------------------------------------------------

fn slews() -> Vec<f64> {
    geometric(0.01e-9, 1.5e-9, 4).unwrap()
}

fn render(tables: &[ConstraintTable]) -> String {
    let cell = cell();
    let arc = cell.constraints.iter().find(|arc| arc.pin == "D").unwrap().variant(0).unwrap();
    constraint::render(&setup(), &cell, &cell_deck(), &arc, tables).unwrap()
}

fn two_tables() -> Vec<ConstraintTable> {
    vec![
        table(Check::Setup, true, &[0.01e-9, 1.5e-9], &slews()),
        table(Check::Setup, false, &[0.01e-9, 1.5e-9], &slews()),
    ]
}

// text before the first point, then every point's id and lines
fn points(text: &str) -> (String, Vec<(String, Vec<String>)>) {
    let mut opening = String::new();
    let mut points: Vec<(String, Vec<String>)> = Vec::new();
    for line in text.lines() {
        if let Some(id) = line.strip_prefix("* point ") {
            points.push((id.to_string(), Vec::new()));
        } else if let Some((_, lines)) = points.last_mut() {
            lines.push(line.to_string());
        } else {
            opening.push_str(line);
            opening.push('\n');
        }
    }
    (opening, points)
}

fn ids(prefix: &str, rows: usize, columns: usize) -> Vec<String> {
    (0..rows).flat_map(|row| (0..columns).map(move |column| format!("{prefix}{row}_{column}"))).collect()
}

fn echoes(lines: &[String], kind: &str) -> Vec<String> {
    let start = format!("echo \"{kind} ");
    lines.iter().filter_map(|line| line.trim_start().strip_prefix(&start)).map(|rest| rest.trim_end_matches('"').to_string()).collect()
}

#[test]
fn two_table_deck_prefixes_ids() {
    let (_, points) = points(&render(&two_tables()));
    let expected = [ids("t0 ", 2, 4), ids("t1 ", 2, 4)].concat();
    let found: Vec<String> = points.iter().map(|(id, _)| id.clone()).collect();
    assert_eq!(found, expected);

    // every marker a point echoes carries its own id
    for (id, lines) in &points {
        assert_eq!(echoes(lines, "point"), [id.clone()], "{id}");
        assert!(!echoes(lines, "trial").is_empty(), "{id}");
        assert!(echoes(lines, "trial").iter().all(|echoed| echoed == id), "{id}");
        assert_eq!(echoes(lines, "result"), [id.clone()], "{id}");
    }
}

#[test]
fn one_table_deck_has_no_prefix() {
    let text = render(&two_tables()[..1]);
    let (_, points) = points(&text);
    let found: Vec<String> = points.iter().map(|(id, _)| id.clone()).collect();
    assert_eq!(found, ids("", 2, 4));
    for (id, lines) in &points {
        assert_eq!(echoes(lines, "point"), [id.clone()], "{id}");
        assert_eq!(echoes(lines, "result"), [id.clone()], "{id}");
    }
    assert!(!text.contains("\"point t"), "{text}");
}

// The first row predicts along itself; every later row from the row before
// it, shifted by its own first point, about the larger of 8 ps and 5 %.
#[test]
fn warm_predictions_in_deck() {
    let (_, points) = points(&render(&two_tables()));
    for (id, lines) in &points {
        let (table, place) = id.split_once(' ').map(|(table, place)| (table.trim_start_matches('t'), place)).unwrap();
        let (row, column) = place.split_once('_').unwrap();
        let (row, column): (usize, usize) = (row.parse().unwrap(), column.parse().unwrap());
        let predictions: Vec<&String> = lines.iter().filter(|line| line.starts_with("let pred =")).collect();
        let has = |wanted: &str| lines.iter().any(|line| line == wanted);
        match (row, column) {
            (0, 0) => {
                assert!(predictions.is_empty(), "{id}: {predictions:?}");
                assert!(has("* first point of the table"), "{id}");
                assert!(has("let p = 1.50000000000e-9"), "{id}");
                assert!(has("let f = -5.00000000000e-10"), "{id}");
            }
            (0, 1) => assert_eq!(predictions, ["let pred = prev"], "{id}"),
            // ln(r) / ln(r) on a geometric axis
            (0, _) => assert_eq!(predictions, ["let pred = prev + 1.00000000000e0 * (prev - prev2)"], "{id}"),
            (_, 0) => {
                assert_eq!(predictions, [&format!("let pred = val_{table}_{}_0", row - 1)], "{id}");
                assert!(has("let p = pred + 1.60000000000e-11") && has("let n = 6"), "{id}");
            }
            (_, _) => {
                let above = format!("val_{table}_{}", row - 1);
                assert_eq!(predictions, [&format!("let pred = {above}_{column} + val_{table}_{row}_0 - {above}_0")], "{id}");
                assert!(has("let hw = 8.00000000000e-12") && has("  let hw = abs(pred) * 5.00000000000e-2"), "{id}");
                assert!(has("let p = pred + hw") && has("let f = pred - hw") && has("let n = nh"), "{id}");
            }
        }
        assert!(has(&format!("let val_{table}_{row}_{column} = p")), "{id}");
    }
}

#[test]
fn relaxed_run_opens_each_row() {
    let (_, points) = points(&render(&two_tables()));
    for (id, lines) in &points {
        let column: usize = id.rsplit('_').next().unwrap().parse().unwrap();
        let relaxed = echoes(lines, "relaxed");
        if column == 0 {
            assert_eq!(relaxed, [id.clone()], "{id}");
            assert_eq!(lines.iter().filter(|line| line.starts_with("let const.relaxed_v =")).count(), 1, "{id}");
        } else {
            assert!(relaxed.is_empty(), "{id}: {relaxed:?}");
        }
    }
}

#[test]
fn deck_opens_with_carried_vectors() {
    let text = render(&two_tables());
    let (opening, _) = points(&text);
    let control = opening.split_once(".control\n").unwrap().1;
    let lines: Vec<&str> = control.lines().filter(|line| line.starts_with("let ")).collect();
    let mut expected = vec!["let prev = 0".to_string(), "let prev2 = 0".to_string(), "let relaxed_v = 0".to_string()];
    for table in 0..2 {
        expected.extend(ids("", 2, 4).iter().map(|place| format!("let val_{table}_{place} = 0")));
    }
    assert_eq!(lines, expected);
}
