// ---------------------------------------------------------------------------
// sta_stages.rs  tests of the OpenSTA stage delays of a pipeline
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use paceline::interp::bilinear;
use paceline::liberty_read::{Library, PinKey, TableKey};
use paceline::pipeline::{Net, Pipeline, Stage, gate_pins, register_pins};
use paceline::results::Table;
use paceline::stages::Edge;
use paceline::stages::sta::{StaStage, parse, run};

use crate::common::message;

const NS: f64 = 1e-9;
const PS: f64 = 1e-12;

// off the grid of both the clock-to-Q and the D setup tables
const CLOCK_TRANSITION: f64 = 0.1 * NS;

// OpenSTA against the hand calculation of one stage
const TOLERANCE: f64 = 1.0 * PS;

// JSON (four digits) against the text report (six decimals in ns)
const REPORT_TOLERANCE: f64 = 0.1 * PS;

// the SDC's clock period
const PERIOD: f64 = 4.0 * NS;

// ---------------------------------------------------------------------------
// Cases
// ---------------------------------------------------------------------------

fn sample() -> PathBuf {
    crate::root().join("liberty/paceline_hd__tt_025C_1v80.lib")
}

fn netlist(library: &str, name: &str) -> PathBuf {
    crate::root().join(format!("tests/cases/pipelines/{library}/{name}.v"))
}

fn sdc(name: &str) -> PathBuf {
    crate::root().join(format!("tests/cases/pipelines/{name}.sdc"))
}

fn folder(name: &str) -> PathBuf {
    Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("sta-stages-{name}"))
}

fn scan_nand() -> Pipeline {
    Pipeline::read(&netlist("hd", "scan_nand")).unwrap()
}

fn time_pipeline(name: &str, run_name: &str) -> anyhow::Result<Vec<StaStage>> {
    let pipeline = Pipeline::read(&netlist("hd", name))?;
    run(&sample(), &pipeline, &netlist("hd", name), &sdc(name), CLOCK_TRANSITION, &folder(run_name))
}

fn find(stages: &[StaStage], stage: usize, edge: Edge) -> &StaStage {
    stages.iter().find(|found| found.stage == stage && found.edge == edge).unwrap()
}

// ---------------------------------------------------------------------------
// Hand calculation
// ---------------------------------------------------------------------------

fn flip(edge: Edge) -> Edge {
    match edge {
        Edge::Rise => Edge::Fall,
        Edge::Fall => Edge::Rise,
    }
}

// bilinear lookup of one table of the sample, in library units
fn lookup(library: &Library, key: TableKey, index_1: f64, index_2: f64) -> f64 {
    let table = library.tables.get(&key).unwrap_or_else(|| panic!("the sample has no {key}"));
    let table = Table { index_1: table.index_1.clone(), index_2: table.index_2.clone(), values: table.values.clone() };
    bilinear(&table, index_1, index_2).unwrap_or_else(|error| panic!("{key}: {error:#}"))
}

fn key(cell: &str, pin: &str, related_pin: &str, timing_type: &str, when: Option<&str>, table: &str) -> TableKey {
    TableKey {
        cell:        cell.to_string(),
        pin:         pin.to_string(),
        related_pin: related_pin.to_string(),
        timing_type: timing_type.to_string(),
        when:        when.map(str::to_string),
        table:       table.to_string(),
    }
}

// the load pin's capacitance for the edge that reaches it
fn capacitance(library: &Library, cell: &str, pin: &str, edge: Edge) -> f64 {
    let attribute = format!("{edge}_capacitance");
    let key = PinKey { cell: cell.to_string(), pin: pin.to_string(), attribute };
    *library.capacitances.get(&key).unwrap_or_else(|| panic!("the sample has no {key}"))
}

fn delay_group(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "cell_rise",
        Edge::Fall => "cell_fall",
    }
}

fn transition_group(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "rise_transition",
        Edge::Fall => "fall_transition",
    }
}

// Arrival at the capturing D and the setup there, in seconds, walked from
// the clock edge through every table of the stage.
fn hand_stage(library: &Library, pipeline: &Pipeline, stage: &Stage, edge: Edge) -> (f64, f64) {
    let full = |name: &str| pipeline.full_cell(pipeline.instance(name).unwrap()).unwrap();
    let clock = CLOCK_TRANSITION / library.time_unit;

    // the wired input of each gate, then the capturing D
    let mut loads: Vec<(String, &str)> = Vec::new();
    for gate in &stage.gates {
        let instance = pipeline.instance(gate).unwrap();
        let (_, inputs, _) = gate_pins(&instance.cell).unwrap();
        let input = inputs.iter().copied().find(|pin| matches!(instance.pins.get(*pin), Some(Net::Wire(_)))).unwrap();
        loads.push((full(gate), input));
    }
    let capture = pipeline.instance(&stage.capture).unwrap();
    let (_, capture_clock, data, _) = register_pins(&capture.cell).unwrap();
    loads.push((full(&stage.capture), data));

    // every gate inverts, so the edge at Q follows from the depth
    let mut output = if stage.depth().is_multiple_of(2) { edge } else { flip(edge) };

    // clock to Q at the clock transition and the first gate's pin
    let launch = pipeline.instance(&stage.launch).unwrap();
    let (_, launch_clock, _, q) = register_pins(&launch.cell).unwrap();
    let launch_cell = full(&stage.launch);
    let load = capacitance(library, &loads[0].0, loads[0].1, output);
    let mut arrival = lookup(library, key(&launch_cell, q, launch_clock, "rising_edge", None, delay_group(output)), clock, load);
    let mut slew = lookup(library, key(&launch_cell, q, launch_clock, "rising_edge", None, transition_group(output)), clock, load);

    // gates at their input slew and the next pin
    for (position, gate) in stage.gates.iter().enumerate() {
        let (cell, input) = &loads[position];
        let (_, _, pin) = gate_pins(&pipeline.instance(gate).unwrap().cell).unwrap();
        output = flip(output);
        let (next_cell, next_pin) = &loads[position + 1];
        let load = capacitance(library, next_cell, next_pin, output);
        arrival += lookup(library, key(cell, pin, input, "combinational", None, delay_group(output)), slew, load);
        slew = lookup(library, key(cell, pin, input, "combinational", None, transition_group(output)), slew, load);
    }
    assert_eq!(output, edge, "the chain of stage {} ends on the wrong edge", stage.index);

    // SCE is tied low, so the D setup of !SCE applies. index_1 is the
    // clock's transition (checked by templates_put_the_clock_first).
    let group = match edge {
        Edge::Rise => "rise_constraint",
        Edge::Fall => "fall_constraint",
    };
    let setup_key = key(&full(&stage.capture), data, capture_clock, "setup_rising", Some("!SCE"), group);
    let setup = lookup(library, setup_key, clock, slew);
    (arrival * library.time_unit, setup * library.time_unit)
}

#[test]
fn templates_put_the_clock_first() {
    let text = std::fs::read_to_string(sample()).unwrap();
    let mut templates: BTreeMap<String, (String, String)> = BTreeMap::new();
    let mut open: Option<String> = None;
    let mut used: Vec<(String, String)> = Vec::new();
    for line in text.lines().map(str::trim) {
        if let Some(rest) = line.strip_prefix("lu_table_template (\"") {
            let name = rest.split('"').next().unwrap().to_string();
            templates.insert(name.clone(), (String::new(), String::new()));
            open = Some(name);
        } else if let (Some(name), Some(variable)) = (&open, line.strip_prefix("variable_1 : ")) {
            templates.get_mut(name).unwrap().0 = variable.trim_end_matches(';').to_string();
        } else if let (Some(name), Some(variable)) = (&open, line.strip_prefix("variable_2 : ")) {
            templates.get_mut(name).unwrap().1 = variable.trim_end_matches(';').to_string();
        } else if let Some((group, rest)) = line.split_once(" (\"")
            && ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint"].contains(&group)
        {
            used.push((group.to_string(), rest.split('"').next().unwrap().to_string()));
        } else if line == "}" {
            open = None;
        }
    }
    assert!(used.len() > 20, "the sample's table heads were not found");
    for (group, name) in used {
        let (first, second) = &templates[&name];
        let expected = if group.ends_with("_constraint") {
            ("related_pin_transition", "constrained_pin_transition")
        } else {
            ("input_net_transition", "total_output_net_capacitance")
        };
        assert_eq!((first.as_str(), second.as_str()), expected, "{group} of template {name}");
    }
}

// Stage 2 of hd scan_nand (r1 to r2, eight nand2_1) by hand, both edges.
#[test]
fn stage_two_matches_hand_calculation() {
    let pipeline = scan_nand();
    let stages = time_pipeline("scan_nand", "hand").unwrap_or_else(|error| panic!("OpenSTA failed (sta on PATH?): {error:#}"));
    for found in &stages {
        eprintln!(
            "stage {} {} arrival {:8.3} ps setup {:8.3} ps required {:9.3} ps delay {:8.3} ps",
            found.stage,
            found.edge,
            found.arrival / PS,
            found.setup / PS,
            found.required / PS,
            found.delay / PS
        );
    }
    let order: Vec<(usize, Edge)> = stages.iter().map(|found| (found.stage, found.edge)).collect();
    let expected: Vec<(usize, Edge)> = (1..=4).flat_map(|stage| Edge::BOTH.map(|edge| (stage, edge))).collect();
    assert_eq!(order, expected);

    let library = Library::read(&sample()).unwrap();
    let stage = &pipeline.stages().unwrap()[1];
    assert_eq!((stage.launch.as_str(), stage.capture.as_str(), stage.depth()), ("r1", "r2", 8));
    for edge in Edge::BOTH {
        let found = find(&stages, 2, edge);
        let (arrival, setup) = hand_stage(&library, &pipeline, stage, edge);
        eprintln!("stage 2 {edge} by hand: arrival {:8.3} ps setup {:8.3} ps delay {:8.3} ps", arrival / PS, setup / PS, (arrival + setup) / PS);
        assert!((found.arrival - arrival).abs() <= TOLERANCE, "{edge} arrival: OpenSTA {:e}, hand {arrival:e}", found.arrival);
        assert!((found.setup - setup).abs() <= TOLERANCE, "{edge} setup: OpenSTA {:e}, hand {setup:e}", found.setup);
        assert!((found.delay - (arrival + setup)).abs() <= TOLERANCE, "{edge} delay: OpenSTA {:e}", found.delay);
    }
}

// ---------------------------------------------------------------------------
// Edges
// ---------------------------------------------------------------------------

// Text report of r2/D for each edge, with the same set-up as the Tcl.
const TEXT_TCL: &str = "read_liberty $env(TEXT_LIBERTY)
read_verilog $env(TEXT_NETLIST)
link_design scan_nand
read_sdc $env(TEXT_SDC)
set_load 0 [get_nets *]
set_clock_transition [sta::time_sta_ui $env(TEXT_CLOCK_TRANSITION)] [all_clocks]
foreach edge {rise fall} {
  sta::report_line \"edge $edge\"
  report_checks -path_delay max -${edge}_to [get_pins r2/D] -digits 6
}
";

// per edge: the transition mark at r2/D, the arrival and the setup, seconds
fn text_report(text: &str) -> BTreeMap<String, (String, f64, f64)> {
    let mut reports = BTreeMap::new();
    let mut current: Option<String> = None;
    for line in text.lines().map(str::trim) {
        if let Some(edge) = line.strip_prefix("edge ") {
            reports.insert(edge.to_string(), (String::new(), f64::NAN, f64::NAN));
            current = Some(edge.to_string());
            continue;
        }
        let Some(entry) = current.as_ref().and_then(|edge| reports.get_mut(edge)) else {
            continue;
        };
        let words: Vec<&str> = line.split_whitespace().collect();
        if let Some(position) = words.iter().position(|word| *word == "r2/D") {
            entry.0 = words[position - 1].to_string();
        } else if line.ends_with("data arrival time") && entry.1.is_nan() {
            entry.1 = words[0].parse::<f64>().unwrap() * NS;
        } else if line.ends_with("library setup time") {
            entry.2 = -words[0].parse::<f64>().unwrap() * NS;
        }
    }
    reports
}

#[test]
fn edges_match_text_report() {
    let stages = time_pipeline("scan_nand", "edges").unwrap();
    let place = folder("edges-text");
    std::fs::create_dir_all(&place).unwrap();
    std::fs::write(place.join("text.tcl"), TEXT_TCL).unwrap();
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit", "text.tcl"])
        .current_dir(&place)
        .env("TEXT_LIBERTY", sample())
        .env("TEXT_NETLIST", netlist("hd", "scan_nand"))
        .env("TEXT_SDC", sdc("scan_nand"))
        .env("TEXT_CLOCK_TRANSITION", format!("{CLOCK_TRANSITION:e}"))
        .output()
        .unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let reports = text_report(&String::from_utf8(output.stdout).unwrap());

    for (edge, mark) in [(Edge::Rise, "^"), (Edge::Fall, "v")] {
        let (found_mark, arrival, setup) = &reports[edge.name()];
        let found = find(&stages, 2, edge);
        assert_eq!(found_mark, mark, "the text report of -{edge}_to");
        assert!((found.arrival - arrival).abs() <= REPORT_TOLERANCE, "{edge} arrival: JSON {:e}, text {arrival:e}", found.arrival);
        assert!((found.setup - setup).abs() <= REPORT_TOLERANCE, "{edge} setup: JSON {:e}, text {setup:e}", found.setup);
    }

    // the two edges of a stage take different paths through the tables
    let (rise, fall) = (find(&stages, 2, Edge::Rise), find(&stages, 2, Edge::Fall));
    assert!((rise.arrival - fall.arrival).abs() > 10.0 * PS, "rise {:e}, fall {:e}", rise.arrival, fall.arrival);
    assert!((rise.setup - fall.setup).abs() > 10.0 * PS, "rise {:e}, fall {:e}", rise.setup, fall.setup);
}

// ---------------------------------------------------------------------------
// OpenSTA failures
// ---------------------------------------------------------------------------

// g2_3 of unknown_cell.v is a nor2_1, which the sample lacks. The stages
// are those of scan_nand, whose registers the file keeps.
#[test]
fn unknown_cell_fails_in_sta() {
    let pipeline = scan_nand();
    let unknown = crate::root().join("tests/cases/pipelines/unknown_cell.v");
    let error = message(run(&sample(), &pipeline, &unknown, &sdc("scan_nand"), CLOCK_TRANSITION, &folder("unknown")));
    assert!(error.contains("sky130_fd_sc_hd__nor2_1") && error.contains("Warning"), "{error}");
}

// The CI sample holds no sdfrtp_2, so scan_aoi cannot be linked with it.
#[test]
fn scan_aoi_fails_without_sdfrtp_2() {
    let error = message(time_pipeline("scan_aoi", "aoi"));
    assert!(error.contains("sky130_fd_sc_hd__sdfrtp_2"), "{error}");
}

#[test]
fn sdc_error_fails() {
    let place = folder("sdc-error");
    std::fs::create_dir_all(&place).unwrap();
    let garbled = place.join("garbled.sdc");
    std::fs::write(&garbled, "create_clock -name clk -period [get_ports clk]\n").unwrap();
    let error = message(run(&sample(), &scan_nand(), &netlist("hd", "scan_nand"), &garbled, CLOCK_TRANSITION, &place));
    assert!(error.contains("sta exited with"), "{error}");
}

// ---------------------------------------------------------------------------
// Written logs
// ---------------------------------------------------------------------------

// a figure as report_checks -format json prints it (%.3e)
fn json_number(value: f64) -> String {
    let text = format!("{value:.3e}");
    let (mantissa, exponent) = text.split_once('e').unwrap();
    let exponent: i32 = exponent.parse().unwrap();
    format!("{mantissa}e{}{:02}", if exponent < 0 { '-' } else { '+' }, exponent.abs())
}

// one report_checks answer, its clock and data paths left empty; `unit`
// is the time unit of the printed figures
fn check_json(startpoint: &str, endpoint: &str, arrival: f64, margin: f64, unit: f64) -> String {
    let required = PERIOD - margin;
    let number = |value: f64| json_number(value / unit);
    format!(
        "{{\"checks\": [
{{
  \"type\": \"check\",
  \"path_group\": \"clk\",
  \"path_type\": \"max\",
  \"startpoint\": \"{startpoint}\",
  \"endpoint\": \"{endpoint}\",
  \"source_clock\": \"clk\",
  \"source_clock_edge\": \"rise\",
  \"source_clock_path\": [
  ],
  \"source_path\": [
  ],
  \"target_clock\": \"clk\",
  \"target_clock_edge\": \"rise\",
  \"target_clock_path\": [
  ],
  \"data_arrival_time\": {},
  \"crpr\": 0.000e+00,
  \"margin\": {},
  \"required_time\": {},
  \"slack\": {}
}}
]
}}
",
        number(arrival),
        number(margin),
        number(required),
        number(required - arrival)
    )
}

// arrival and setup of each stage and edge of hd scan_nand, in seconds
fn figures(stage: usize, edge: Edge) -> (f64, f64) {
    let base = (0.3 + 0.05 * stage as f64) * NS;
    match edge {
        Edge::Rise => (base, 0.0487 * NS),
        Edge::Fall => (base - 0.02 * NS, 0.108 * NS),
    }
}

// a log as stage_delays.tcl writes it for hd scan_nand
fn written_log() -> String {
    written_log_in(1.0)
}

fn written_log_in(unit: f64) -> String {
    let mut log = String::from("units time 1ns\nclock clk period 4.0 transitions 0.0999999944 0.0999999944 0.0999999944 0.0999999944 waveform 0.0 2.0\n");
    for stage in 1..=4 {
        for edge in Edge::BOTH {
            let (arrival, margin) = figures(stage, edge);
            log += &format!("stage r{stage}/D {edge}\n");
            log += &check_json(&format!("r{}/Q", stage - 1), &format!("r{stage}/D"), arrival, margin, unit);
        }
    }
    log + "stages end\n"
}

// the log without the section of one pin and edge
fn without(log: &str, pin: &str, edge: Edge) -> String {
    let start = log.find(&format!("stage {pin} {edge}\n")).unwrap();
    let end = start + 1 + log[start + 1..].find("\nstage").unwrap();
    format!("{}{}", &log[..start], &log[end + 1..])
}

fn parsed(log: &str) -> anyhow::Result<Vec<StaStage>> {
    parse(log, &scan_nand(), CLOCK_TRANSITION)
}

#[test]
fn written_log_parses() {
    let stages = parsed(&written_log()).unwrap();
    assert_eq!(stages.len(), 8);
    for found in &stages {
        let (arrival, margin) = figures(found.stage, found.edge);
        assert_eq!((found.launch.clone(), found.capture.clone()), (format!("r{}", found.stage - 1), format!("r{}", found.stage)));
        assert!((found.arrival - arrival).abs() <= 0.5 * PS, "{found:?}");
        assert!((found.setup - margin).abs() <= 0.05 * PS, "{found:?}");
        assert!((found.required - (PERIOD - margin)).abs() <= 1.0 * PS, "{found:?}");
        assert_eq!(found.delay, found.arrival + found.setup);
    }
}

#[test]
fn garbled_json_fails() {
    let log = written_log().replacen("\"margin\": 4.870e-11,", "\"margin\": 4.8x70e-11,", 1);
    assert!(message(parsed(&log)).contains("not JSON"));
    let log = written_log().replacen("]\n}\nstage r2/D rise", "]\nstage r2/D rise", 1);
    assert!(message(parsed(&log)).contains("r1/D fall"));
}

#[test]
fn missing_stage_or_edge_fails() {
    let log = without(&without(&written_log(), "r3/D", Edge::Rise), "r3/D", Edge::Fall);
    assert!(message(parsed(&log)).contains("stage 3 (r3/D rise)"));
    let log = without(&written_log(), "r2/D", Edge::Fall);
    assert!(message(parsed(&log)).contains("stage 2 (r2/D fall)"));
}

#[test]
fn repeated_edge_fails() {
    let log = written_log();
    let start = log.find("stage r2/D fall\n").unwrap();
    let end = log.find("stage r3/D rise\n").unwrap();
    let repeated = format!("{}{}{}", &log[..end], &log[start..end], &log[end..]);
    assert!(message(parsed(&repeated)).contains("r2/D fall is reported twice"));
}

#[test]
fn warning_line_fails() {
    let line = "Warning 198: scan_nand.v line 24, module sky130_fd_sc_hd__nor2_1 not found. Creating black box for g2_3.";
    let log = written_log().replacen("clock clk", &format!("{line}\nclock clk"), 1);
    let error = message(parsed(&log));
    assert!(error.contains("nor2_1"), "{error}");
}

#[test]
fn unparsed_line_fails() {
    let log = written_log().replacen("stage r1/D rise", "Startpoint: r0\nstage r1/D rise", 1);
    assert!(message(parsed(&log)).contains("unparsed line"));
    let log = written_log().replacen("stage r1/D rise", "stage r1/D rising", 1);
    assert!(message(parsed(&log)).contains("unknown edge"));
}

#[test]
fn missing_or_non_finite_field_fails() {
    let log = written_log().replacen("  \"margin\": 4.870e-11,\n", "", 1);
    assert!(message(parsed(&log)).contains("no number margin"));
    let log = written_log().replacen("\"margin\": 4.870e-11,", "\"margin\": null,", 1);
    assert!(message(parsed(&log)).contains("no number margin"));
    let log = written_log().replacen("\"data_arrival_time\": 3.500e-10,", "\"data_arrival_time\": 1e999,", 1);
    assert!(parsed(&log).is_err());
}

#[test]
fn wrong_endpoint_or_startpoint_fails() {
    let log = written_log().replacen("\"endpoint\": \"r2/D\"", "\"endpoint\": \"r2/SCD\"", 1);
    assert!(message(parsed(&log)).contains("ends at r2/SCD, not at r2/D"));
    let log = written_log().replacen("\"startpoint\": \"r1/Q\"", "\"startpoint\": \"r0/Q\"", 1);
    assert!(message(parsed(&log)).contains("starts at r0/Q, not at r1/Q"));
}

#[test]
fn required_time_off_the_clock_edge_fails() {
    // 5 ps off
    let log = written_log().replacen("\"required_time\": 3.951e-09", "\"required_time\": 3.956e-09", 1);
    assert!(message(parsed(&log)).contains("required time"));

    // figures in ns where seconds belong
    assert!(message(parsed(&written_log_in(NS))).contains("required time"));

    // the clock of the log is not the transition asked for
    let error = message(parse(&written_log(), &scan_nand(), 2.0 * CLOCK_TRANSITION));
    assert!(error.contains("transition"), "{error}");
}
