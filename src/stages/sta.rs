// ---------------------------------------------------------------------------
// stages/sta.rs  OpenSTA arrival, setup and delay of each stage
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;
use std::process::{Command, Stdio};

use anyhow::{Context, Result, bail, ensure};
use serde::{Deserialize, Serialize};
use serde_json::Value;

use super::Edge;
use crate::liberty_read::unit_scale;
use crate::pipeline::{Pipeline, register_pins};

// The Tcl is built into the binary and written into each run folder beside
// OpenSTA's log.
const STAGE_DELAYS_TCL: &str = include_str!("../../sta/stage_delays.tcl");

// files of one run
const SCRIPT: &str = "stage_delays.tcl";
const LOG: &str    = "stage_delays.log";

// OpenSTA keeps single precision
const SINGLE: f64 = 1e-6;

// report_checks -format json prints seconds with four significant digits
// (%.3e), whatever the library's time unit
const JSON_DIGITS: i32 = 4;

// One stage and data edge as OpenSTA times it, in seconds from the
// launching clock edge.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct StaStage {
    pub stage: usize,
    pub launch: String,
    pub capture: String,
    pub edge: Edge,
    // at the capturing register's data pin
    pub arrival: f64,
    // the capturing register's setup (the report's margin)
    pub setup: f64,
    // the capturing clock edge less the setup
    pub required: f64,
    // arrival plus setup
    pub delay: f64,
}

// The pins that bound a stage, as OpenSTA names them.
struct Capture {
    stage: usize,
    launch: String,
    capture: String,
    // output pin of the launching register
    startpoint: String,
    // data pin of the capturing register
    endpoint: String,
}

fn captures(pipeline: &Pipeline) -> Result<Vec<Capture>> {
    let mut captures = Vec::new();
    for stage in pipeline.stages()? {
        let (_, _, _, output) = register_pins(&pipeline.instance(&stage.launch)?.cell)?;
        let (_, _, data, _) = register_pins(&pipeline.instance(&stage.capture)?.cell)?;
        captures.push(Capture {
            stage:      stage.index,
            startpoint: format!("{}/{output}", stage.launch),
            endpoint:   format!("{}/{data}", stage.capture),
            launch:     stage.launch,
            capture:    stage.capture,
        });
    }
    Ok(captures)
}

// ---------------------------------------------------------------------------
// Run
// ---------------------------------------------------------------------------

// Time every stage of `pipeline` for both data edges in one sta session.
// `netlist` is the file the pipeline was read from and is linked as it
// stands. The clock transition is in seconds, as the library's slew at each
// register clock pin. The Tcl and OpenSTA's log stay in `folder`.
pub fn run(
    liberty: &Path,
    pipeline: &Pipeline,
    netlist: &Path,
    sdc: &Path,
    clock_transition: f64,
    folder: &Path,
) -> Result<Vec<StaStage>> {
    ensure!(
        clock_transition.is_finite() && clock_transition > 0.0,
        "clock transition is {clock_transition:e} s"
    );
    let captures = captures(pipeline)?;
    let pins: Vec<&str> = captures.iter().map(|capture| capture.endpoint.as_str()).collect();
    let mut files = Vec::new();
    for (kind, path) in [("Liberty", liberty), ("netlist", netlist), ("SDC", sdc)] {
        let path = std::fs::canonicalize(path)
            .with_context(|| format!("{kind} {} cannot be read", path.display()))?;
        files.push(path);
    }
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    std::fs::write(folder.join(SCRIPT), STAGE_DELAYS_TCL)?;

    // sta
    let log_path = folder.join(LOG);
    let log = std::fs::File::create(&log_path)
        .with_context(|| format!("cannot write {}", log_path.display()))?;
    let status = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit", SCRIPT])
        .current_dir(folder)
        .env("STAGES_LIBERTY", &files[0])
        .env("STAGES_NETLIST", &files[1])
        .env("STAGES_SDC", &files[2])
        .env("STAGES_MODULE", &pipeline.name)
        .env("STAGES_CLOCK_TRANSITION", format!("{clock_transition:e}"))
        .env("STAGES_PINS", pins.join(" "))
        .stdin(Stdio::null())
        .stdout(log.try_clone()?)
        .stderr(log)
        .status()
        .context("starting sta (is OpenSTA on PATH?)")?;
    let text = std::fs::read_to_string(&log_path)?;
    if !status.success() {
        let mut alarms = alarms(&text);
        if alarms.is_empty() {
            alarms.extend(text.lines().map(str::trim).rev().find(|line| !line.is_empty()));
        }
        bail!("sta exited with {status} in {}: {}", folder.display(), alarms.join("; "));
    }
    parse(&text, pipeline, clock_transition).with_context(|| format!("reading {}", log_path.display()))
}

fn alarms(log: &str) -> Vec<&str> {
    log.lines()
        .map(str::trim)
        .filter(|line| line.starts_with("Warning") || line.starts_with("Error"))
        .collect()
}

// ---------------------------------------------------------------------------
// Log
// ---------------------------------------------------------------------------

// seconds
struct Clock {
    period: f64,
    // first rising edge
    rise: f64,
    // as OpenSTA holds them, late and early
    transitions: Vec<f64>,
}

// one report_checks answer: its marker's line and the JSON below it
struct Section {
    line: usize,
    json: String,
}

struct Log {
    clocks: BTreeMap<String, Clock>,
    sections: BTreeMap<(String, Edge), Section>,
}

// Read the log of one stage_delays.tcl run of `pipeline` into one stage a
// data edge, in stage order, rise before fall.
pub fn parse(log: &str, pipeline: &Pipeline, clock_transition: f64) -> Result<Vec<StaStage>> {
    let alarms = alarms(log);
    ensure!(alarms.is_empty(), "OpenSTA: {}", alarms.join("; "));
    let captures = captures(pipeline)?;
    let mut log = read_log(log)?;

    // clocks as set
    ensure!(!log.clocks.is_empty(), "the log names no clock");
    for (name, clock) in &log.clocks {
        for slew in &clock.transitions {
            ensure!(
                (slew - clock_transition).abs() <= SINGLE * clock_transition,
                "clock {name} has transition {slew:e} s, not {clock_transition:e} s"
            );
        }
    }

    // every report answers a stage
    for (pin, edge) in log.sections.keys() {
        ensure!(
            captures.iter().any(|capture| capture.endpoint == *pin),
            "the log reports {pin} {edge}, which captures no stage"
        );
    }

    let mut stages = Vec::new();
    for capture in &captures {
        for edge in Edge::BOTH {
            let section =
                log.sections.remove(&(capture.endpoint.clone(), edge)).with_context(|| {
                    format!("the log has no report of stage {} ({} {edge})", capture.stage, capture.endpoint)
                })?;
            let stage = read_check(&section.json, capture, edge, &log.clocks).with_context(|| {
                format!(
                    "stage {} ({} {edge}) of line {}",
                    capture.stage, capture.endpoint, section.line
                )
            })?;
            stages.push(stage);
        }
    }
    Ok(stages)
}

fn read_log(text: &str) -> Result<Log> {
    let mut time: Option<f64> = None;
    let mut clocks = BTreeMap::new();
    let mut sections: BTreeMap<(String, Edge), Section> = BTreeMap::new();
    let mut current: Option<(String, Edge)> = None;
    let mut ended = false;

    for (position, raw) in text.lines().enumerate() {
        let number = position + 1;
        let line = raw.trim();
        if line.is_empty() {
            continue;
        }
        let at = || format!("line {number}: {line}");
        ensure!(!ended, "{}: text after 'stages end'", at());

        // library unit, before anything else
        let Some(scale) = time else {
            let unit = line
                .strip_prefix("units time ")
                .with_context(|| format!("{}: the log does not start with its units line", at()))?;
            time = Some(unit_scale(unit, "s").with_context(at)?);
            continue;
        };

        if line == "stages end" {
            ended = true;
            continue;
        }
        if let Some(rest) = line.strip_prefix("clock ") {
            ensure!(current.is_none(), "{}: clock line among the reports", at());
            let (name, clock) = clock_line(rest, scale).with_context(at)?;
            ensure!(!clocks.contains_key(&name), "{}: clock {name} is given twice", at());
            clocks.insert(name, clock);
            continue;
        }
        if let Some(rest) = line.strip_prefix("stage ") {
            let fields: Vec<&str> = rest.split_whitespace().collect();
            let [pin, edge] = fields.as_slice() else {
                bail!("{}: stage line does not hold a pin and an edge", at());
            };
            let edge = match *edge {
                "rise" => Edge::Rise,
                "fall" => Edge::Fall,
                _ => bail!("{}: unknown edge {edge}", at()),
            };
            let key = (pin.to_string(), edge);
            ensure!(!sections.contains_key(&key), "{}: {pin} {edge} is reported twice", at());
            sections.insert(key.clone(), Section { line: number, json: String::new() });
            current = Some(key);
            continue;
        }

        // report_checks JSON below its marker
        let section = current
            .as_ref()
            .and_then(|key| sections.get_mut(key))
            .with_context(|| format!("{}: unparsed line", at()))?;
        section.json.push_str(line);
        section.json.push('\n');
    }

    ensure!(ended, "the log ends before 'stages end'");
    Ok(Log { clocks, sections })
}

// "NAME period P transitions RISE FALL RISE FALL waveform RISE FALL" in
// library units
fn clock_line(text: &str, scale: f64) -> Result<(String, Clock)> {
    let fields: Vec<&str> = text.split_whitespace().collect();
    let [name, "period", period, "transitions", transitions @ .., "waveform", rise, _] =
        fields.as_slice()
    else {
        bail!("garbled clock line");
    };
    ensure!(transitions.len() == 4, "clock {name} gives {} transitions, not 4", transitions.len());
    let period = number(period)? * scale;
    ensure!(period > 0.0, "clock {name} has period {period:e} s");
    let rise = number(rise)? * scale;
    let transitions =
        transitions.iter().map(|slew| Ok(number(slew)? * scale)).collect::<Result<_>>()?;
    Ok((name.to_string(), Clock { period, rise, transitions }))
}

fn number(text: &str) -> Result<f64> {
    let value: f64 = text.parse().with_context(|| format!("garbled number {text:?}"))?;
    ensure!(value.is_finite(), "non-finite number {text:?}");
    Ok(value)
}

// ---------------------------------------------------------------------------
// Checks
// ---------------------------------------------------------------------------

fn read_check(
    json: &str,
    capture: &Capture,
    edge: Edge,
    clocks: &BTreeMap<String, Clock>,
) -> Result<StaStage> {
    ensure!(!json.trim().is_empty(), "the report is empty");
    let report: Value = serde_json::from_str(json).context("the report is not JSON")?;
    let checks = report.get("checks").and_then(Value::as_array).context("the report has no checks list")?;
    let [check] = checks.as_slice() else {
        bail!("the report holds {} paths, not one", checks.len());
    };

    // path
    let text = |field: &str| {
        check.get(field).and_then(Value::as_str).with_context(|| format!("the path has no {field}"))
    };
    ensure!(text("type")? == "check", "the path is a {}, not a check", text("type")?);
    ensure!(text("path_type")? == "max", "the path is a {} path", text("path_type")?);
    ensure!(
        text("startpoint")? == capture.startpoint,
        "the path starts at {}, not at {}",
        text("startpoint")?,
        capture.startpoint
    );
    ensure!(
        text("endpoint")? == capture.endpoint,
        "the path ends at {}, not at {}",
        text("endpoint")?,
        capture.endpoint
    );

    // figures
    let figure = |field: &str| -> Result<f64> {
        let value = check
            .get(field)
            .and_then(Value::as_f64)
            .with_context(|| format!("the path has no number {field}"))?;
        ensure!(value.is_finite(), "{field} is {value}");
        Ok(value)
    };
    let arrival = figure("data_arrival_time")?;
    let setup = figure("margin")?;
    let required = figure("required_time")?;

    // The registers launch and capture on the rising edge. The launching
    // edge must sit at 0, so that the arrival counts from it.
    let source = text("source_clock")?;
    let target = text("target_clock")?;
    ensure!(source == target, "the path is launched by {source} and captured by {target}");
    let clock = clocks.get(target).with_context(|| format!("the log has no clock {target}"))?;
    for field in ["source_clock_edge", "target_clock_edge"] {
        ensure!(text(field)? == "rise", "{field} is {}, not rise", text(field)?);
    }
    let launch = clock.rise;
    ensure!(launch == 0.0, "clock {target} rises at {launch:e} s, not at 0");

    // The edge comes from the period in library units and the figures are
    // taken as seconds, so the required time confirms the JSON's unit too.
    let edge_time = launch + clock.period;
    let expected = edge_time - setup;
    let tolerance = rounding(required) + rounding(setup) + SINGLE * edge_time;
    ensure!(
        (required - expected).abs() <= tolerance,
        "required time {required:e} s is not the clock edge {edge_time:e} s less the setup {setup:e} s"
    );

    Ok(StaStage {
        stage: capture.stage,
        launch: capture.launch.clone(),
        capture: capture.capture.clone(),
        edge,
        arrival,
        setup,
        required,
        delay: arrival + setup,
    })
}

// half a unit in the last digit that the JSON prints of `value`
fn rounding(value: f64) -> f64 {
    if value == 0.0 {
        return 0.0;
    }
    0.5 * 10f64.powi(value.abs().log10().floor() as i32 - (JSON_DIGITS - 1))
}
