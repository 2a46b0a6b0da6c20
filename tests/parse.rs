// ---------------------------------------------------------------------------
// parse.rs  tests of ngspice log parsing and figure lookup
// ---------------------------------------------------------------------------


use paceline::ngspice::{Record, check_one_thread, parse, run};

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
    let path = crate::root()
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

// ---------------------------------------------------------------------------
// Final step lost to rounding
// ---------------------------------------------------------------------------

use paceline::ngspice::{LAST_STEP, rounding_step};

const TRIAL_FIGURES: [&str; 4] = ["x", "pass", "ok", "tstop"];

fn step_line(timestep: &str) -> String {
    format!(
        "doAnalyses: TRAN:  Timestep too small; time = 5.798e-09, timestep = {timestep}: trouble with node \"q\""
    )
}

// a trial record, then the lines between it and the next trial's record
fn abort_log(between: &[&str]) -> String {
    let mut lines = vec![
        "trial 0_0".to_string(),
        "x = 1.500000000000e-09".to_string(),
        "pass = 1.000000000000e+00".to_string(),
        "ok = 1.000000000000e+00".to_string(),
        "tstop = 5.798000000000e-09".to_string(),
        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000".to_string(),
    ];
    lines.extend(between.iter().map(|line| line.to_string()));
    lines.extend([
        "trial 0_0".to_string(),
        "x = -5.000000000000e-10".to_string(),
        "pass = 0.000000000000e+00".to_string(),
        "ok = 1.000000000000e+00".to_string(),
        "tstop = 5.798000000000e-09".to_string(),
        "deck end".to_string(),
    ]);
    lines.join("\n") + "\n"
}

#[test]
fn final_step_abort_is_skipped() {
    for between in [
        vec![step_line("2.5e-24"), "tran simulation(s) aborted".to_string()],
        vec![step_line("2.5e-24"), String::new(), "tran simulation(s) aborted".to_string()],
        vec![step_line("9.99e-21"), "tran simulation(s) aborted".to_string()],
    ] {
        let between: Vec<&str> = between.iter().map(String::as_str).collect();
        let records = parse(&abort_log(&between), &TRIAL_FIGURES).unwrap();
        assert_eq!(records.len(), 2, "{between:?}");
        assert_eq!(records[0].figure("x").unwrap(), 1.5e-9);
        assert_eq!(records[1].figure("x").unwrap(), -5e-10);
        assert_eq!(records[1].figure("pass").unwrap(), 0.0);
        assert_eq!(records[1].figure("tstop").unwrap(), 5.798e-9);
        assert_eq!(records[1].figures.len(), 4);
    }
}

#[test]
fn larger_step_is_a_fault() {
    for timestep in ["1.0e-20", "1e-20", "1e-15", "2.5e-12"] {
        let line = step_line(timestep);
        let error = error_text(parse(&abort_log(&[&line, "tran simulation(s) aborted"]), &TRIAL_FIGURES));
        assert!(error.contains("timestep too small"), "{timestep}: {error}");
    }
}

#[test]
fn abort_without_rounding_step_is_a_fault() {
    let error = error_text(parse(&abort_log(&["tran simulation(s) aborted"]), &TRIAL_FIGURES));
    assert!(error.contains("simulation(s) aborted"), "{error}");

    // the step line must come right before it
    let line = step_line("2.5e-24");
    let error = error_text(parse(
        &abort_log(&[&line, "No. of Data Rows : 1190", "tran simulation(s) aborted"]),
        &TRIAL_FIGURES,
    ));
    assert!(error.contains("simulation(s) aborted"), "{error}");

    // one step line excuses one abort
    let error = error_text(parse(
        &abort_log(&[&line, "tran simulation(s) aborted", "tran simulation(s) aborted"]),
        &TRIAL_FIGURES,
    ));
    assert!(error.contains("simulation(s) aborted"), "{error}");
}

#[test]
fn rounding_step_then_other_fault_fails() {
    let line = step_line("2.5e-24");
    for fault in [
        "Warning: singular matrix:  check nodes x1.a and x1.b",
        "Error: no such vector v(q)",
        "Warning: no convergence in transient",
    ] {
        let error = error_text(parse(&abort_log(&[&line, fault]), &TRIAL_FIGURES));
        assert!(error.contains("ngspice reports"), "{fault}: {error}");
    }
}

#[test]
fn garbled_step_is_a_fault() {
    for timestep in ["abc", "", "2.5e-24x"] {
        let line = step_line(timestep);
        let error = error_text(parse(&abort_log(&[&line, "tran simulation(s) aborted"]), &TRIAL_FIGURES));
        assert!(error.contains("timestep too small"), "{timestep:?}: {error}");
    }
}

#[test]
fn rounding_step_reads_the_step() {
    let lower = |text: &str| text.to_ascii_lowercase();
    assert_eq!(rounding_step(&lower(&step_line("2.5e-24"))), Some(2.5e-24));
    assert_eq!(rounding_step(&lower(&step_line("1.0e-20"))), Some(1e-20));
    assert_eq!(rounding_step("timestep too small; time = 6.1e-09, timestep = 1.25e-22"), Some(1.25e-22));
    assert_eq!(rounding_step("timestep too small; time = 6.1e-09, timestep = 3e-21, trouble"), Some(3e-21));
    assert_eq!(rounding_step("timestep too small; time = 6.1e-09, timestep =    4e-23\t"), Some(4e-23));
    assert!(rounding_step(&lower(&step_line("9.99e-21"))).unwrap() < LAST_STEP);
    assert_eq!(LAST_STEP, 1e-20);
}

#[test]
fn rounding_step_rejects_other_lines() {
    for line in [
        "tran simulation(s) aborted",
        "no. of data rows : 1190",
        "x = 2.5e-24",
        "timestep = 2.5e-24",
        "timestep too small",
        "timestep too small; time = 5.798e-09, timestep = abc",
        "timestep too small; time = 5.798e-09, timestep = ",
        "timestep too small; time = 5.798e-09, timestep = 0",
        "timestep too small; time = 5.798e-09, timestep = -2.5e-24",
        "timestep too small; time = 5.798e-09, timestep = nan",
        "timestep too small; time = 5.798e-09, timestep = inf",
    ] {
        assert_eq!(rounding_step(line), None, "{line}");
    }
}

#[test]
fn rounding_step_without_abort_is_a_fault() {
    let line = step_line("2.5e-24");
    let error = error_text(parse(&abort_log(&[&line]), &TRIAL_FIGURES));
    assert!(error.contains("timestep too small"), "{error}");
}

// ---------------------------------------------------------------------------
// One thread a session
// ---------------------------------------------------------------------------

const ONE_THREAD_DECK: &str = "* deck\nr1 a 0 1k\n.control\nset num_threads=1\nop\n.endc\n.end\n";

#[test]
fn deck_must_set_one_thread_in_its_control_block() {
    assert!(check_one_thread("deck", ONE_THREAD_DECK).is_ok());
    for (deck, case) in [
        (ONE_THREAD_DECK.replace("set num_threads=1\n", ""), "line missing"),
        (ONE_THREAD_DECK.replace("set num_threads=1", "set num_threads=2"), "two threads"),
        // outside the control block the line is not a command
        (ONE_THREAD_DECK.replace(".control\nset num_threads=1\n", "* set num_threads=1\n.control\n"), "outside the block"),
        (ONE_THREAD_DECK.replace("\n.control\n", "\n").replace(".endc\n", ""), "no control block"),
    ] {
        let message = format!("{:#}", check_one_thread("deck", &deck).unwrap_err());
        assert!(message.contains("num_threads=1"), "{case}: {message}");
    }
    // the runner refuses such a deck before it starts ngspice
    let folder = std::env::temp_dir().join(format!("paceline-parse-thread-{}", std::process::id()));
    let message = format!("{:#}", run(&folder, "deck", &ONE_THREAD_DECK.replace("set num_threads=1\n", ""), 0).err().unwrap());
    assert!(message.contains("num_threads=1") && !folder.exists(), "{message}");
}
