// ---------------------------------------------------------------------------
// parse.rs  tests of ngspice log parsing and figure lookup
// ---------------------------------------------------------------------------

use std::path::Path;

use paceline::ngspice::{Record, parse};

const CONSTRAINT_FIGURES: [&str; 8] = ["tlast", "relaxed", "x", "pass", "ok", "state", "p", "f"];
const DELAY_FIGURES: [&str; 5] = [
    "tlast",
    "delay_first",
    "slew_first",
    "delay_second",
    "slew_second",
];

// ---------------------------------------------------------------------------
// Cases
// ---------------------------------------------------------------------------

fn read_case(name: &str) -> String {
    let path = Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/parse")
        .join(name);
    std::fs::read_to_string(path).unwrap()
}

// case log with one substitution, checked to have taken place
fn changed_case(name: &str, from: &str, to: &str) -> String {
    let text = read_case(name);
    assert!(text.contains(from), "{name} has no {from:?}");
    text.replacen(from, to, 1)
}

fn error_text<T: std::fmt::Debug>(result: anyhow::Result<T>) -> String {
    format!("{:#}", result.expect_err("expected an error"))
}

// short log around one figure block
fn block(lines: &str) -> String {
    format!("point 0\n{lines}\ndeck end\n")
}

fn only_record(log: &str, expected: &[&str]) -> Record {
    let mut records = parse(log, expected).unwrap();
    assert_eq!(records.len(), 1);
    records.remove(0)
}

// ---------------------------------------------------------------------------
// Good logs
// ---------------------------------------------------------------------------

#[test]
fn constraint_log_parses() {
    let records = parse(&read_case("constraint.log"), &CONSTRAINT_FIGURES).unwrap();
    let kinds: Vec<&str> = records.iter().map(|record| record.kind.as_str()).collect();
    assert_eq!(
        kinds,
        [
            "point", "relaxed", "trial", "trial", "trial", "trial", "result"
        ]
    );
    assert!(records.iter().all(|record| record.id == "0_0"));

    let relaxed = &records[1];
    assert_eq!(relaxed.figure("tlast").unwrap(), 1.15e-8);
    assert_eq!(relaxed.figure("relaxed").unwrap(), 1.7388e-10);

    let offsets: Vec<f64> = records[2..6]
        .iter()
        .map(|record| record.figure("x").unwrap())
        .collect();
    assert_eq!(offsets, [1.5e-9, -5e-10, 5e-10, 5.169878828456e-26]);
    let passes: Vec<f64> = records[2..6]
        .iter()
        .map(|record| record.figure("pass").unwrap())
        .collect();
    assert_eq!(passes, [1.0, 0.0, 1.0, 0.0]);

    let result = &records[6];
    assert_eq!(result.figure("state").unwrap(), 1.0);
    assert_eq!(result.figure("p").unwrap(), 5e-10);
}

#[test]
fn delay_log_parses() {
    let records = parse(&read_case("delay.log"), &DELAY_FIGURES).unwrap();
    let ids: Vec<&str> = records.iter().map(|record| record.id.as_str()).collect();
    assert_eq!(ids, ["0", "1"]);
    assert!(records.iter().all(|record| record.kind == "point"));
    assert_eq!(records[0].figure("delay_first").unwrap(), 1.182371e-10);
    assert_eq!(records[1].figure("slew_second").unwrap(), 7.123871e-11);
    assert_eq!(records[1].figure("tlast").unwrap(), 8.734675714910e-9);
}

#[test]
fn unexpected_names_are_ignored() {
    let record = only_record(
        &block("tlast = 1e-8\nvq_v = abc\nother = 1.2.3"),
        &["tlast"],
    );
    assert_eq!(record.figures, [("tlast".to_string(), 1e-8)]);
}

#[test]
fn meas_echo_is_not_the_figure() {
    let record = only_record(
        &block("delay_first = 1e-10 targ= 2e-10 trig= 1e-10\ndelay_first = 1.5e-10"),
        &["delay_first"],
    );
    assert_eq!(record.figure("delay_first").unwrap(), 1.5e-10);
}

#[test]
fn meas_echo_alone_is_missing() {
    let record = only_record(
        &block("delay_first = 1e-10 targ= 2e-10 trig= 1e-10"),
        &["delay_first"],
    );
    assert!(record.figure("delay_first").is_err());
}

// ---------------------------------------------------------------------------
// Figures
// ---------------------------------------------------------------------------

#[test]
fn missing_figure_fails() {
    let log = changed_case("delay.log", "slew_second = 5.119241000000e-11\n", "");
    let records = parse(&log, &DELAY_FIGURES).unwrap();
    let error = error_text(records[0].figure("slew_second"));
    assert!(error.contains("no slew_second"), "{error}");
    assert!(records[1].figure("slew_second").is_ok());
}

#[test]
fn figure_printed_twice_fails() {
    let log = changed_case(
        "delay.log",
        "tlast = 8.634675714910e-09\n",
        "tlast = 8.634675714910e-09\ntlast = 8.6e-09\n",
    );
    let records = parse(&log, &DELAY_FIGURES).unwrap();
    let error = error_text(records[0].figure("tlast"));
    assert!(error.contains("twice"), "{error}");
}

#[test]
fn non_finite_figure_fails() {
    for text in ["nan", "inf", "-inf"] {
        let record = only_record(&block(&format!("x = {text}")), &["x"]);
        assert!(record.figure("x").is_err(), "x = {text}");
    }
}

#[test]
fn garbled_figure_fails() {
    for line in ["x = 1.2.3e-9", "x = abc", "x = ", "x = 1e-9 1e-9"] {
        let log = changed_case("constraint.log", "x = 5.000000000000e-10", line);
        let error = error_text(parse(&log, &CONSTRAINT_FIGURES));
        assert!(error.contains("garbled"), "{line}: {error}");
    }
}

#[test]
fn figure_before_marker_fails() {
    assert!(parse("tlast = 1e-8\npoint 0\ndeck end\n", &["tlast"]).is_err());
}

// ---------------------------------------------------------------------------
// Markers and faults
// ---------------------------------------------------------------------------

#[test]
fn log_without_deck_end_fails() {
    let log = changed_case("constraint.log", "deck end\n", "");
    let error = error_text(parse(&log, &CONSTRAINT_FIGURES));
    assert!(error.contains("ends before"), "{error}");
}

#[test]
fn log_cut_mid_point_fails() {
    let text = read_case("delay.log");
    let cut = &text[..text.find("point 1").unwrap()];
    assert!(parse(cut, &DELAY_FIGURES).is_err());
}

#[test]
fn unknown_deck_marker_fails() {
    let log = changed_case("delay.log", "deck end", "deck ended");
    assert!(parse(&log, &DELAY_FIGURES).is_err());
}

#[test]
fn marker_without_id_fails() {
    let log = changed_case("constraint.log", "result 0_0", "result");
    assert!(parse(&log, &CONSTRAINT_FIGURES).is_err());
}

#[test]
fn fault_lines_fail() {
    for line in [
        "Error: no such vector v(q)",
        "tran simulation(s) aborted",
        "doAnalyses: TRAN:  Timestep too small; time = 6.1e-09, timestep = 1.25e-22: trouble with node \"q\"",
        "Warning: singular matrix:  check nodes x1.a and x1.b",
        "ERROR: circuit not parsed.",
    ] {
        let log = changed_case("constraint.log", "No. of Data Rows : 1196", line);
        let error = error_text(parse(&log, &CONSTRAINT_FIGURES));
        assert!(error.contains("ngspice reports"), "{line}: {error}");
    }
}

#[test]
fn fault_after_deck_end_fails() {
    let log = format!("{}Error: something went wrong\n", read_case("delay.log"));
    assert!(parse(&log, &DELAY_FIGURES).is_err());
}
