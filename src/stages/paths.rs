// ---------------------------------------------------------------------------
// stages/paths.rs  stage delays from whole-path ngspice runs
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail, ensure};

use super::{Edge, StageDelay};
use crate::cells::evaluate;
use crate::deck::{self, Values, pwl, spice_number};
use crate::kit::{Kit, find_subckt, subckt_pins};
use crate::measure::bisect::{Bracket, HALVINGS_PER_WIDENING, MAX_WIDENINGS, Search, WIDEN_FACTOR};
use crate::measure::criterion::{Check, Criterion, DATA_FLOOR, Levels, PUSH_OUT, RELAXED_LEAD, RELAXED_TAIL, SETTLE, SETTLED, SETUP_CLOCK_FLOOR, Window};
use crate::measure::{FAST, Setup, level, preset_clock};
use crate::ngspice::{self, Record};
use crate::pipeline::{Direction, Instance, Net, Pipeline, Stage, gate_pins, is_register, register_pins};
use crate::results::Counts;

// ---------------------------------------------------------------------------
// Constants
// ---------------------------------------------------------------------------

// bracket about each estimate, halved to 0.5 ps
pub const HALF_WIDTH: f64 = 32e-12;
pub const HALVINGS: u32   = 7;

// SCE and SCD fall to 0 V at DATA_FLOOR, and the launch edge waits as long
// after them as DATA_FLOOR waits after the preset pulse. A wait of
// RELAXED_LEAD instead gave every stage of hd scan_nand at tt_025C_1v80 the
// same delay to the 0.5 ps resolution, but stage 1 rise 0.5 ps less, and took
// 34 % more CPU.
pub const SCAN_RELEASE: f64 = DATA_FLOOR;

// least time the clock rests at each rail within a trial's period
pub const CLOCK_REST: f64 = 5e-12;

// the deck's second-wave search gives this or later where no wave came
pub const NO_WAVE: f64 = 1.0;

const SCAN_ENABLE: &str = "SCE";
const SCAN_DATA: &str   = "SCD";

// functions of the chain gates
const FUNCTIONS: [(&str, &str); 3] = [("inv_1", "!A"), ("nand2_1", "!(A&B)"), ("a21oi_1", "!((A1&A2)|B1)")];

// search states the deck prints
const CONVERGED: f64   = 1.0;
const STOPPED: f64     = 2.0;
const BELOW_FLOOR: f64 = 3.0;
const NO_BRACKET: f64  = 4.0;
const NO_RELAXED: f64  = 5.0;

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

// One launch wave: the first register's preset picks every other preset,
// so that each register's D differs from its Q at the launch edge.
#[derive(Clone, Debug, PartialEq)]
pub struct Wave {
    // "w0", "w1"
    pub id: String,
    pub first: String,
    pub input: String,
    pub input_level: bool,
    pub presets: BTreeMap<String, bool>,
    // data edge at each stage's capturing D, in stage order
    pub edges: Vec<Edge>,
}

impl Wave {
    pub fn edge(&self, stage: usize) -> Edge {
        self.edges[stage - 1]
    }
}

// Stimulus and brackets of one pipeline's deck.
#[derive(Clone, Debug)]
pub struct Plan {
    pub pipeline: String,
    pub stages: Vec<Stage>,
    pub waves: Vec<Wave>,
    pub estimates: BTreeMap<(usize, Edge), f64>,
    pub vdd: f64,
    // full clock ramps and their shares before the input threshold
    pub rise_ramp: f64,
    pub rise_before: f64,
    pub fall_ramp: f64,
    pub fall_before: f64,
    // threshold crossing of every register's launch edge
    pub launch: f64,
    // least capture period whose clock keeps every ramp whole
    pub floor: f64,
}

impl Plan {
    pub fn new(setup: &Setup, pipeline: &Pipeline, clock_slew: f64, estimates: &[StageDelay]) -> Result<Plan> {
        let stages = pipeline.stages()?;
        check_registers(pipeline)?;
        let mut waves = Vec::new();
        for (index, first_level) in [false, true].into_iter().enumerate() {
            waves.push(wave(pipeline, &stages, index, first_level)?);
        }
        for stage in &stages {
            let (a, b) = (waves[0].edge(stage.index), waves[1].edge(stage.index));
            ensure!(a != b, "both runs launch a {a} edge into stage {}", stage.index);
        }

        // estimates
        let mut table = BTreeMap::new();
        for estimate in estimates {
            ensure!(stages.iter().any(|stage| stage.index == estimate.stage), "{} has no stage {}", pipeline.name, estimate.stage);
            ensure!(estimate.delay.is_finite() && estimate.delay > 0.0, "estimate {:e} of stage {} {} is not a positive delay", estimate.delay, estimate.stage, estimate.edge);
            ensure!(table.insert((estimate.stage, estimate.edge), estimate.delay).is_none(), "stage {} {} is estimated twice", estimate.stage, estimate.edge);
        }
        for stage in &stages {
            for edge in Edge::BOTH {
                ensure!(table.contains_key(&(stage.index, edge)), "stage {} {edge} has no estimate", stage.index);
            }
        }

        // clock
        let rise_ramp = setup.ramp(clock_slew, true)?;
        let fall_ramp = setup.ramp(clock_slew, false)?;
        let rise_before = setup.input_share(true) * rise_ramp;
        let fall_before = setup.input_share(false) * fall_ramp;
        let preset_end = preset_clock(setup.vdd()).last().map_or(0.0, |point| point.0);
        let launch = (SCAN_RELEASE + FAST + DATA_FLOOR - preset_end).max(SETUP_CLOCK_FLOOR + rise_before);
        let half = (rise_ramp - rise_before + fall_before).max(fall_ramp - fall_before + rise_before);
        let floor = 2.0 * (half + CLOCK_REST);
        Ok(Plan { pipeline: pipeline.name.clone(), stages, waves, estimates: table, vdd: setup.vdd(), rise_ramp, rise_before, fall_ramp, fall_before, launch, floor })
    }

    pub fn estimate(&self, stage: usize, edge: Edge) -> f64 {
        self.estimates[&(stage, edge)]
    }

    pub fn bracket(&self, stage: usize, edge: Edge) -> Bracket {
        let estimate = self.estimate(stage, edge);
        Bracket { pass: estimate + HALF_WIDTH, fail: estimate - HALF_WIDTH, halvings: HALVINGS }
    }

    pub fn relaxed_period(&self, stage: usize, edge: Edge) -> f64 {
        self.estimate(stage, edge) + RELAXED_LEAD
    }

    pub fn relaxed_stop(&self, wave: &Wave) -> f64 {
        let longest = self.stages.iter().map(|stage| self.relaxed_period(stage.index, wave.edge(stage.index))).fold(0.0, f64::max);
        self.launch + longest + (self.rise_ramp - self.rise_before) + RELAXED_TAIL
    }

    // the capture edge's threshold crossing
    pub fn capture_50(&self, period: f64) -> f64 {
        self.launch + period
    }

    // where the criterion reads the captured output
    pub fn check_at(&self, period: f64, clock_q: f64) -> f64 {
        self.capture_50(period) + PUSH_OUT * clock_q
    }

    // preset pulse and launch edge, shared by every register's clock
    pub fn clock_head(&self) -> Vec<(f64, f64)> {
        let start = self.launch - self.rise_before;
        let mut points = preset_clock(self.vdd);
        points.extend([(start, 0.0), (start + self.rise_ramp, self.vdd)]);
        points
    }

    // a capturing register's clock: the head, then half a period high and
    // half low before the capture edge, after which it stays high
    pub fn clock(&self, period: f64) -> Vec<(f64, f64)> {
        let mut points = self.clock_head();
        let fall = self.launch + period / 2.0 - self.fall_before;
        let rise = self.launch + period - self.rise_before;
        points.extend([(fall, self.vdd), (fall + self.fall_ramp, 0.0), (rise, 0.0), (rise + self.rise_ramp, self.vdd)]);
        points
    }

    // the flip-flop criterion of a stage's capture in one run
    pub fn criterion(&self, setup: &Setup, wave: &Wave, stage: usize) -> Criterion {
        let rising = wave.edge(stage) == Edge::Rise;
        Criterion::new(setup, Check::Setup, &Levels { preset: !rising, mid: !rising, last: rising, output_rising: rising })
    }
}

// Registers must hold their scan pins tied low and share one clock port.
fn check_registers(pipeline: &Pipeline) -> Result<()> {
    let mut clocks = BTreeSet::new();
    for register in pipeline.registers() {
        let (_, clock, _, _) = register_pins(&register.cell)?;
        for pin in [SCAN_ENABLE, SCAN_DATA] {
            ensure!(register.pins.get(pin) == Some(&Net::Tie(false)), "{}/{pin} is not tied low, and the deck drives it for the preset", register.name);
        }
        match register.pins.get(clock) {
            Some(Net::Wire(net)) => clocks.insert(net.clone()),
            _ => bail!("{}/{clock} is not on a net", register.name),
        };
    }
    let [clock] = clocks.iter().collect::<Vec<_>>()[..] else {
        bail!("the registers of {} are clocked from {} nets, not one", pipeline.name, clocks.len());
    };
    ensure!(pipeline.ports.iter().any(|(port, direction)| port == clock && *direction == Direction::Input), "clock net {clock} is not an input port");
    Ok(())
}

// Presets of one run. The register whose D comes from an input port takes
// `first_level`, and the port the other level so that it toggles too; each
// stage's capturing register takes the opposite of what its chain gives
// before the launch.
fn wave(pipeline: &Pipeline, stages: &[Stage], index: usize, first_level: bool) -> Result<Wave> {
    let mut presets = BTreeMap::new();
    let mut first = None;
    for register in pipeline.registers() {
        let (_, _, data, _) = register_pins(&register.cell)?;
        if let Some(Net::Wire(net)) = register.pins.get(data)
            && pipeline.ports.iter().any(|(port, direction)| port == net && *direction == Direction::Input)
        {
            ensure!(first.is_none(), "{} has more than one register fed from an input port", pipeline.name);
            first = Some((register.name.clone(), net.clone()));
            presets.insert(register.name.clone(), first_level);
        }
    }
    let (first, input) = first.ok_or_else(|| anyhow!("{} has no register fed from an input port", pipeline.name))?;

    // stages in the order their launching presets become known
    let mut edges = vec![None; stages.len()];
    while edges.iter().any(Option::is_none) {
        let mut progress = false;
        for stage in stages {
            if edges[stage.index - 1].is_some() {
                continue;
            }
            let Some(&launched) = presets.get(&stage.launch) else { continue };
            let before = chain(pipeline, stage, launched)?;
            ensure!(chain(pipeline, stage, !launched)? != before, "the chain of stage {} does not pass its launching register's edge", stage.index);
            ensure!(presets.insert(stage.capture.clone(), !before).is_none(), "register {} captures two stages", stage.capture);
            edges[stage.index - 1] = Some(if !before { Edge::Rise } else { Edge::Fall });
            progress = true;
        }
        ensure!(progress, "the stages of {} do not form a chain from its input register", pipeline.name);
    }
    for register in pipeline.registers() {
        ensure!(presets.contains_key(&register.name), "register {} neither starts the pipeline nor captures a stage", register.name);
    }
    Ok(Wave { id: format!("w{index}"), first, input, input_level: !first_level, presets, edges: edges.into_iter().map(Option::unwrap).collect() })
}

// the level at a stage's capturing D when its launching register holds `launched`
fn chain(pipeline: &Pipeline, stage: &Stage, launched: bool) -> Result<bool> {
    let mut value = launched;
    for name in &stage.gates {
        let gate = pipeline.instance(name)?;
        let (_, inputs, _) = gate_pins(&gate.cell)?;
        let function = FUNCTIONS.iter().find(|(cell, _)| *cell == gate.cell).map(|(_, function)| *function).ok_or_else(|| anyhow!("no function for {}", gate.cell))?;
        let mut values = BTreeMap::new();
        for pin in inputs {
            let level = match gate.pins.get(*pin) {
                Some(Net::Tie(high)) => *high,
                Some(Net::Wire(_)) => value,
                None => bail!("{name}/{pin} is not connected"),
            };
            values.insert(pin.to_string(), level);
        }
        value = evaluate(function, &values)?;
    }
    Ok(value)
}

// ---------------------------------------------------------------------------
// Netlist
// ---------------------------------------------------------------------------

// The subcircuits of a pipeline's cells, in one file the deck includes.
#[derive(Clone, Debug)]
pub struct Netlist {
    pub path: PathBuf,
    // full cell name to its subcircuit's ports
    pub ports: BTreeMap<String, Vec<String>>,
}

impl Netlist {
    pub fn write(kit: &Kit, pipeline: &Pipeline, folder: &Path, name: &str) -> Result<Netlist> {
        let library = pipeline.library.name();
        let mut text = format!("* cells of {} from {}\n", pipeline.name, kit.relative(&kit.netlist_path(library)?));
        let mut ports = BTreeMap::new();
        for instance in &pipeline.instances {
            let cell = pipeline.full_cell(instance)?;
            if ports.contains_key(&cell) {
                continue;
            }
            let subckt = kit.subckt(library, &cell)?;
            ports.insert(cell, subckt_pins(&subckt)?);
            text.push_str(&subckt);
            text.push('\n');
        }
        std::fs::create_dir_all(folder)?;
        let path = folder.join(format!("{name}_cells.sp"));
        std::fs::write(&path, text)?;
        Ok(Netlist { path, ports })
    }

    // Ports from subcircuit text already in hand, for decks rendered and
    // not run.
    pub fn from_text(path: &Path, text: &str, cells: &[String]) -> Result<Netlist> {
        let mut ports = BTreeMap::new();
        for cell in cells {
            ports.insert(cell.clone(), subckt_pins(&find_subckt(text, cell)?)?);
        }
        Ok(Netlist { path: path.to_path_buf(), ports })
    }
}

fn clock_node(register: &str) -> String {
    format!("clk_{}", register.to_ascii_lowercase())
}

fn scan_data_node(register: &str) -> String {
    format!("scd_{}", register.to_ascii_lowercase())
}

// an assigned net is its source's alias
fn net_node(pipeline: &Pipeline, net: &str) -> String {
    let mut net = net;
    for _ in 0..pipeline.assigns.len() {
        match pipeline.assigns.iter().find(|(left, _)| left == net) {
            Some((_, right)) => net = right,
            None => break,
        }
    }
    net.to_ascii_lowercase()
}

// Node of one subcircuit port of an instance.
fn port_node(pipeline: &Pipeline, instance: &Instance, port: &str) -> Result<String> {
    if matches!(port, "VPWR" | "VPB" | "VGND" | "VNB") {
        return Ok(deck::node(port));
    }
    // Every register takes its own ideal clock, and its scan pins the deck's
    // preset sources in place of their ties.
    if is_register(&instance.cell) {
        let (_, clock, _, _) = register_pins(&instance.cell)?;
        if port == clock {
            return Ok(clock_node(&instance.name));
        }
        if port == SCAN_ENABLE {
            return Ok("sce".to_string());
        }
        if port == SCAN_DATA {
            return Ok(scan_data_node(&instance.name));
        }
    }
    match instance.pins.get(port) {
        Some(Net::Wire(net)) => Ok(net_node(pipeline, net)),
        Some(Net::Tie(high)) => Ok(if *high { "vpwr" } else { "vgnd" }.to_string()),
        None => bail!("{}/{port} is not connected", instance.name),
    }
}

// Names that the deck's control block makes while a transient's vectors
// are current. A node of the same name would shadow them, and ngspice
// folds the case of node names.
fn check_nodes(pipeline: &Pipeline, nodes: &BTreeSet<String>, stages: usize) -> Result<()> {
    let mut folded = BTreeMap::new();
    for net in pipeline.ports.iter().map(|(port, _)| port).chain(&pipeline.wires) {
        if let Some(other) = folded.insert(net.to_ascii_lowercase(), net) {
            bail!("nets {other} and {net} differ only in case");
        }
    }
    let fixed = ["time", "tstop", "tlast", "tlast_v", "ok_v", "ok", "period", "qpre", "qcapture", "qend", "clock_q", "second", "running", "fall_start", "fall_end", "rise_start", "rise_end", "x", "tq", "vq", "vend", "pass", "centre", "state", "p", "f"];
    let stems = ["qpre_m", "qcapture_m", "qend_m", "clock_q_m", "crossing_m", "side_m", "first_m", "second_m", "vq_m", "vend_m", "cq", "pass_end", "fail_end", "left", "widened", "phase", "state", "period", "tq", "tend"];
    for node in nodes {
        let stemmed = stems.iter().any(|stem| (1..=stages).any(|stage| *node == format!("{stem}{stage}")));
        ensure!(!fixed.contains(&node.as_str()) && !stemmed, "net {node} has the name of a vector of the deck's control block");
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------

fn capture_nets(pipeline: &Pipeline, stage: &Stage) -> Result<(String, String)> {
    let register = pipeline.instance(&stage.capture)?;
    let (_, _, data, output) = register_pins(&register.cell)?;
    let net = |pin: &str| match register.pins.get(pin) {
        Some(Net::Wire(net)) => Ok(net_node(pipeline, net)),
        _ => Err(anyhow!("{}/{pin} is not on a net", register.name)),
    };
    Ok((net(data)?, net(output)?))
}

// A fragment's text without its ruled banner, which would otherwise come
// out once a stage and run in the rendered deck.
fn fragment(template: &str) -> &str {
    let mut lines = template.splitn(4, '\n');
    match (lines.next(), lines.next(), lines.next(), lines.next()) {
        (Some(rule), Some(_), Some(closing), Some(rest)) if rule.starts_with("* ---") && closing == rule => rest,
        _ => template,
    }
}

fn compare(rising: bool) -> &'static str {
    if rising { "gt" } else { "lt" }
}

pub fn render(setup: &Setup, pipeline: &Pipeline, plan: &Plan, netlist: &Netlist) -> Result<String> {
    let vdd = setup.vdd();

    // pipeline
    let mut instances = Vec::new();
    let mut nodes = BTreeSet::new();
    for instance in &pipeline.instances {
        let cell = pipeline.full_cell(instance)?;
        let ports = netlist.ports.get(&cell).ok_or_else(|| anyhow!("the netlist lacks {cell}"))?;
        for pin in instance.pins.keys() {
            ensure!(ports.contains(pin), "{cell} has no port {pin} for {}", instance.name);
        }
        let connected = ports.iter().map(|port| port_node(pipeline, instance, port)).collect::<Result<Vec<_>>>()?;
        nodes.extend(connected.iter().cloned());
        instances.push(format!("x{} {} {cell}", instance.name.to_ascii_lowercase(), connected.join(" ")));
    }
    check_nodes(pipeline, &nodes, plan.stages.len())?;

    // sources
    let registers = pipeline.registers();
    let release = [(0.0, vdd), (SCAN_RELEASE, vdd), (SCAN_RELEASE + FAST, 0.0)];
    let mut scan_sources = vec![format!("vsce sce 0 pwl({})", pwl(&release)?)];
    let head = pwl(&plan.clock_head())?;
    let input = &plan.waves[0].input;
    let mut sources = vec![format!("v{0} {0} 0 pwl(0 0 1e-9 0)", net_node(pipeline, input))];
    for register in &registers {
        scan_sources.push(format!("v{0} {0} 0 pwl(0 0 1e-9 0)", scan_data_node(&register.name)));
        sources.push(format!("v{0} {0} 0 pwl({head})", clock_node(&register.name)));
    }
    let mut saves: Vec<String> = registers.iter().map(|register| format!("v({})", clock_node(&register.name))).collect();
    for stage in &plan.stages {
        let (data, output) = capture_nets(pipeline, stage)?;
        saves.extend([format!("v({data})"), format!("v({output})")]);
    }

    let mut runs = Vec::new();
    for wave in &plan.waves {
        runs.push(render_run(setup, pipeline, plan, wave)?);
    }

    let mut values = Values::new();
    values
        .set("pipeline", pipeline.name.clone())
        .set("library", pipeline.library.name())
        .set("corner", setup.corner.name.clone())
        .set("models", setup.models.display().to_string())
        .set("process", setup.corner.process.clone())
        .set("netlist", netlist.path.display().to_string())
        .num("temp", setup.corner.temp)
        .set("options", setup.options.clone())
        .num("vdd", vdd)
        .num("release", SCAN_RELEASE)
        .set("scan_sources", scan_sources.join("\n"))
        .set("sources", sources.join("\n"))
        .set("instances", instances.join("\n"))
        .set("saves", saves.join(" "))
        .set("runs", runs.join("\n"));
    deck::render(deck::PATH_DECK, &values)
}

fn render_run(setup: &Setup, pipeline: &Pipeline, plan: &Plan, wave: &Wave) -> Result<String> {
    let vdd = setup.vdd();
    let run = &wave.id;
    let input_level = spice_number(level(wave.input_level, vdd));
    let mut presets = vec![format!("alter @v{}[pwl] = [ 0 {input_level} 1e-9 {input_level} ]", net_node(pipeline, &wave.input))];
    for (register, high) in &wave.presets {
        let points = [(0.0, level(*high, vdd)), (SCAN_RELEASE, level(*high, vdd)), (SCAN_RELEASE + FAST, 0.0)];
        presets.push(format!("alter @v{}[pwl] = [ {} ]", scan_data_node(register), pwl(&points)?));
    }

    let head = pwl(&plan.clock_head())?;
    let mut relaxed_clocks = Vec::new();
    let (mut relaxed, mut relaxed_records, mut start, mut place) = (Vec::new(), Vec::new(), Vec::new(), Vec::new());
    let (mut measure, mut judge, mut results, mut stopped) = (Vec::new(), Vec::new(), Vec::new(), Vec::new());
    for stage in &plan.stages {
        let index = stage.index;
        let edge = wave.edge(index);
        let rising = edge == Edge::Rise;
        let (data, output) = capture_nets(pipeline, stage)?;
        let criterion = plan.criterion(setup, wave, index);
        let period = plan.relaxed_period(index, edge);
        let source = format!("v{}", clock_node(&stage.capture));
        relaxed_clocks.push(format!("alter @{source}[pwl] = [ {} ]", pwl(&plan.clock(period))?));

        // the second wave reaches D as an edge against the first
        let vin = vdd * if rising { setup.header.input_threshold_pct_rise } else { setup.header.input_threshold_pct_fall } / 100.0;
        let mut values = Values::new();
        values.set("stage", index.to_string()).set("d", data.clone()).set("after", compare(rising)).num("vin", vin).num("launch", plan.launch).num("no_wave", NO_WAVE);
        let second_wave = deck::render(fragment(deck::PATH_SECOND), &values)?;

        let mut values = Values::new();
        values
            .set("stage", index.to_string())
            .set("q", output.clone())
            .num("launch_start", plan.launch - plan.rise_before)
            .num("capture_start", plan.capture_50(period) - plan.rise_before)
            .num("capture_50", plan.capture_50(period))
            .set("before", compare(!rising))
            .set("after", compare(rising))
            .num("vmid", criterion.vmid)
            .set("edge", if rising { "rise" } else { "fall" })
            .set("second_wave", second_wave.trim_end());
        relaxed.push(deck::render(fragment(deck::PATH_RELAXED), &values)?.trim_end().to_string());

        let mut values = Values::new();
        values.set("stage", index.to_string()).set("run", run.clone()).num("period", period);
        relaxed_records.push(deck::render(fragment(deck::PATH_RELAXED_RECORD), &values)?.trim_end().to_string());

        let bracket = plan.bracket(index, edge);
        let mut values = Values::new();
        values.set("stage", index.to_string()).num("pass_end", bracket.pass).num("fail_end", bracket.fail).set("halvings", bracket.halvings.to_string());
        start.push(deck::render(fragment(deck::PATH_START), &values)?.trim_end().to_string());

        let mut values = Values::new();
        values
            .set("stage", index.to_string())
            .num("floor", plan.floor)
            .num("relaxed_period", period)
            .num("launch", plan.launch)
            .num("fall_before", plan.fall_before)
            .num("fall_ramp", plan.fall_ramp)
            .num("rise_before", plan.rise_before)
            .num("rise_ramp", plan.rise_ramp)
            .set("source", source)
            .set("clock_head", head.clone())
            .num("vdd", vdd)
            .num("push_out", PUSH_OUT)
            .num("settle", SETTLE);
        place.push(deck::render(fragment(deck::PATH_PLACE), &values)?.trim_end().to_string());

        let indented: Vec<String> = second_wave.lines().map(|line| format!("    {line}")).collect();
        let mut values = Values::new();
        values.set("stage", index.to_string()).set("q", output.clone()).set("second_wave", indented.join("\n"));
        measure.push(deck::render(fragment(deck::PATH_MEASURE), &values)?.trim_end().to_string());

        let mut values = Values::new();
        values
            .set("stage", index.to_string())
            .set("run", run.clone())
            .set("compare", compare(rising))
            .num("vmid", criterion.vmid)
            .num("vsettle", if rising { (1.0 - SETTLED) * vdd } else { SETTLED * vdd })
            .set("max_widenings", MAX_WIDENINGS.to_string())
            .num("widen_factor", WIDEN_FACTOR)
            .set("halvings_per_widening", HALVINGS_PER_WIDENING.to_string());
        judge.push(deck::render(fragment(deck::PATH_JUDGE), &values)?.trim_end().to_string());

        let mut values = Values::new();
        values.set("stage", index.to_string()).set("run", run.clone());
        results.push(deck::render(fragment(deck::PATH_RESULT), &values)?.trim_end().to_string());

        stopped.push(format!("    if state{index} = 0\n      let state{index} = 2\n    end"));
    }

    let any: Vec<String> = plan.stages.iter().map(|stage| format!("(state{} = 0)", stage.index)).collect();
    let periods: Vec<String> = plan.stages.iter().map(|stage| format!("period{}", stage.index)).collect();
    let mut values = Values::new();
    values
        .set("run", run.clone())
        .set("first", wave.first.clone())
        .set("first_level", if wave.presets[&wave.first] { "1" } else { "0" })
        .set("presets", presets.join("\n"))
        .set("relaxed_clocks", relaxed_clocks.join("\n"))
        .num("tstep", setup.tstep)
        .num("retry_step", setup.retry_step())
        .num("relaxed_tstop", plan.relaxed_stop(wave))
        .set("relaxed", relaxed.join("\n"))
        .set("relaxed_records", relaxed_records.join("\n"))
        .set("start", start.join("\n"))
        .set("place", place.join("\n"))
        .set("any_searching", any.join(" | "))
        .num("settle", SETTLE)
        .set("measure", measure.join("\n"))
        .set("periods", periods.join(" "))
        .set("stopped", stopped.join("\n"))
        .set("judge", judge.join("\n"))
        .set("results", results.join("\n"));
    deck::render(fragment(deck::PATH_RUN), &values)
}

// ---------------------------------------------------------------------------
// Replay
// ---------------------------------------------------------------------------

// One stage's delay in one run, or why it has none.
#[derive(Debug)]
pub struct StageOutcome {
    pub stage: usize,
    pub edge: Edge,
    pub run: String,
    pub delay: Result<f64>,
    // trials the stage took in its run
    pub trials: usize,
}

#[derive(Debug)]
pub struct Outcome {
    pub stages: Vec<StageOutcome>,
    pub transients: u64,
}

// figure names of every record kind, with the periods of every stage
fn figure_names(stages: usize) -> Vec<String> {
    let mut names: Vec<String> = ["tlast", "tstop", "ok", "period", "qpre", "qcapture", "qend", "clock_q", "second", "x", "pass", "tq", "vq", "vend", "state", "p", "f"].iter().map(|name| name.to_string()).collect();
    names.extend((1..=stages).map(|stage| format!("period{stage}")));
    names
}

// One lockstep transient: its own record and the trial records of the
// stages it judged, by stage.
struct Transient<'a> {
    record: &'a Record,
    trials: BTreeMap<usize, &'a Record>,
}

// The records of one run, split by kind.
struct RunLog<'a> {
    relaxed: Option<&'a Record>,
    relaxed_stages: BTreeMap<usize, &'a Record>,
    transients: Vec<Transient<'a>>,
    results: BTreeMap<usize, &'a Record>,
}

fn stage_of(word: Option<&str>) -> Result<usize> {
    let word = word.ok_or_else(|| anyhow!("record without a stage"))?;
    word.strip_prefix('s').and_then(|number| number.parse().ok()).ok_or_else(|| anyhow!("garbled stage {word:?}"))
}

fn split_runs<'a>(records: &'a [Record], plan: &Plan) -> Result<BTreeMap<String, RunLog<'a>>> {
    let mut runs: BTreeMap<String, RunLog> = BTreeMap::new();
    for wave in &plan.waves {
        runs.insert(wave.id.clone(), RunLog { relaxed: None, relaxed_stages: BTreeMap::new(), transients: Vec::new(), results: BTreeMap::new() });
    }
    for record in records {
        let mut words = record.id.split_whitespace();
        let run = words.next().unwrap_or("");
        let log = runs.get_mut(run).ok_or_else(|| anyhow!("{} record of unknown run {:?}", record.kind, record.id))?;
        let stage = words.next();
        ensure!(words.next().is_none(), "garbled record id {:?}", record.id);
        match (record.kind.as_str(), stage) {
            ("relaxed", None) => {
                ensure!(log.relaxed.is_none() && log.transients.is_empty(), "run {run} printed a second relaxed run");
                log.relaxed = Some(record);
            }
            ("relaxed", stage) => {
                ensure!(log.relaxed.is_some() && log.transients.is_empty(), "run {run} printed a relaxed stage out of place");
                ensure!(log.relaxed_stages.insert(stage_of(stage)?, record).is_none(), "run {run} printed the relaxed {} twice", record.id);
            }
            ("point", None) => {
                ensure!(log.results.is_empty(), "run {run} printed a trial after its results");
                log.transients.push(Transient { record, trials: BTreeMap::new() });
            }
            ("trial", stage) => {
                let transient = log.transients.last_mut().ok_or_else(|| anyhow!("trial {} before any transient", record.id))?;
                ensure!(transient.trials.insert(stage_of(stage)?, record).is_none(), "trial {} printed twice in one transient", record.id);
            }
            ("result", stage) => {
                ensure!(log.results.insert(stage_of(stage)?, record).is_none(), "result {} printed twice", record.id);
            }
            (kind, _) => bail!("unexpected {kind} record {:?}", record.id),
        }
    }
    Ok(runs)
}

fn flag(value: f64) -> Result<bool> {
    match value {
        1.0 => Ok(true),
        0.0 => Ok(false),
        other => bail!("flag {other} is neither 0 nor 1"),
    }
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-15 + 1e-9 * a.abs().max(b.abs())
}

fn near_rail(volts: f64, high: bool, vdd: f64) -> bool {
    if high { volts > (1.0 - SETTLED) * vdd } else { volts < SETTLED * vdd }
}

// The capturing register's relaxed clock-to-Q, after checking that it held
// its preset before the launch and launched.
fn relaxed_capture(plan: &Plan, wave: &Wave, stage: &Stage, record: &Record) -> Result<f64> {
    let index = stage.index;
    let preset = wave.presets[&stage.capture];
    let period = plan.relaxed_period(index, wave.edge(index));
    ensure!(same(record.figure("period")?, period), "relaxed period {:e} where the plan has {period:e}", record.figure("period")?);
    let qpre = record.figure("qpre")?;
    ensure!(near_rail(qpre, preset, plan.vdd), "{} held {qpre:.3} V before the launch, not its preset {}", stage.capture, u8::from(preset));
    let qcapture = record.figure("qcapture")?;
    ensure!(near_rail(qcapture, !preset, plan.vdd), "{} was at {qcapture:.3} V before its capture edge, so it did not launch", stage.capture);
    let qend = record.figure("qend")?;
    ensure!(near_rail(qend, preset, plan.vdd), "{} ended the relaxed run at {qend:.3} V, so it did not capture", stage.capture);
    let clock_q = record.figure("clock_q")?;
    ensure!(clock_q > 0.0, "relaxed clock-to-Q {clock_q:e} is not positive");
    second_wave(plan, stage, record.figure("second")?, period, clock_q)?;
    Ok(clock_q)
}

// The register that captures stage k launches a second wave into stage k+1
// with its capture edge at P_k. That wave needs the register's clock-to-Q and
// the chain of stage k+1, which is that stage's delay less its setup, so it
// reaches the next D about P_k less the setup after the next capture edge
// while both periods lie near their stage delays. A flip-flop's hold is
// shorter than its clock-to-Q, and P_k is several times the setup, so the
// next capture is not disturbed. A widened bracket can move two periods far
// apart, so every trial records when the second wave reached D, and a stage
// fails where that came before its capture edge plus its relaxed
// clock-to-Q. In hd scan_nand at tt_025C_1v80 it came 182 ps or more later.
fn second_wave(plan: &Plan, stage: &Stage, second: f64, period: f64, clock_q: f64) -> Result<()> {
    let limit = plan.capture_50(period) + clock_q;
    ensure!(
        second >= limit,
        "the wave that {} launched at its own capture reached D of {} at {second:e}, before {limit:e}, so the stage's capture is not independent",
        stage.launch,
        stage.capture
    );
    Ok(())
}

// What one stage's search did in a run: its trials in transient order.
struct StageTrials<'a> {
    records: Vec<&'a Record>,
    transients: Vec<&'a Record>,
}

// Replay one stage's search in one run and check each trial against the
// deck: its period, check time, stop time, verdict and second wave.
fn replay_stage(setup: &Setup, plan: &Plan, wave: &Wave, stage: &Stage, clock_q: f64, trials: &StageTrials, result: &Record) -> Result<f64> {
    let index = stage.index;
    let edge = wave.edge(index);
    let criterion = plan.criterion(setup, wave, index);
    let mut search = Search::new(plan.bracket(index, edge))?;
    let word = |pass: bool| if pass { "pass" } else { "fail" };
    for (number, (record, transient)) in trials.records.iter().zip(&trials.transients).enumerate() {
        let trial = number + 1;
        let Some(expected) = search.next_offset() else {
            bail!("trial {trial} logged after convergence");
        };
        let x = record.figure("x")?;
        if expected < plan.floor {
            bail!("trial {trial} ran at {x:e}, below the period floor {:e}", plan.floor);
        }
        let tolerance = 1e-6 * expected.abs().max(search.width()).max(1e-15);
        ensure!((x - expected).abs() <= tolerance, "trial {trial} ran at {x:e} where the search asks for {expected:e}");
        ensure!(same(transient.figure(&format!("period{index}"))?, x), "trial {trial} printed a capture period unlike its clock's");
        let check_at = plan.check_at(x, clock_q);
        let window = Window { clock_50: plan.capture_50(x), check_at, tstop: transient.figure("tstop")?, fall: None };
        let verdict = criterion.judge(record, &window).with_context(|| format!("trial {trial}"))?;
        let pass = flag(record.figure("pass")?)?;
        ensure!(verdict == pass, "trial {trial} is a {} in the deck, but its figures make it a {}", word(pass), word(verdict));
        second_wave(plan, stage, record.figure("second")?, x, clock_q).with_context(|| format!("trial {trial}"))?;
        search.record(pass).with_context(|| format!("after trial {trial}"))?;
    }
    let state = result.figure("state")?;
    match search.next_offset() {
        None => {
            ensure!(state == CONVERGED, "the deck left the search in state {state} after it converged");
            let value = search.result()?;
            let printed = result.figure("p")?;
            ensure!(same(printed, value), "deck result {printed:e} differs from the replayed {value:e}");
            Ok(value)
        }
        Some(next) if next < plan.floor => {
            ensure!(state == BELOW_FLOOR, "the search stopped before {next:e} in state {state}");
            bail!("the bracket reached a capture period of {next:e}, below the {:e} that the clock ramps allow", plan.floor)
        }
        Some(next) => bail!("the log ends after {} trials before the search converged (next {next:e}, deck state {state})", trials.records.len()),
    }
}

// Check every transient's own figures: its end, its stop time from the
// stages it judged, and the periods of the stages parked in it.
fn check_transients(plan: &Plan, log: &RunLog, clock_qs: &BTreeMap<usize, f64>, parked: &BTreeMap<usize, f64>) -> Result<()> {
    let last = log.transients.len();
    for (number, transient) in log.transients.iter().enumerate() {
        let trial = number + 1;
        let record = transient.record;
        let (tstop, tlast) = (record.figure("tstop")?, record.figure("tlast")?);
        let ok = flag(record.figure("ok")?)?;
        ensure!(ok == (tlast >= tstop * (1.0 - 1e-5)), "trial {trial} ended at {tlast:e} of {tstop:e} and printed ok {}", u8::from(ok));
        if !ok {
            ensure!(transient.trials.is_empty(), "trial {trial} stopped short and still judged its stages");
            ensure!(trial == last, "the run went on after trial {trial} stopped short");
            continue;
        }
        ensure!(!transient.trials.is_empty(), "trial {trial} judged no stage");
        let mut latest = f64::NEG_INFINITY;
        for (stage, trial_record) in &transient.trials {
            let clock_q = clock_qs.get(stage).ok_or_else(|| anyhow!("trial {trial} judged stage {stage}, which printed no relaxed clock-to-Q"))?;
            latest = latest.max(plan.check_at(trial_record.figure("x")?, *clock_q));
        }
        ensure!(same(tstop, latest + SETTLE), "trial {trial} stopped at {tstop:e} where its stages ask for {:e}", latest + SETTLE);
        for stage in &plan.stages {
            let printed = record.figure(&format!("period{}", stage.index))?;
            if transient.trials.contains_key(&stage.index) {
                continue;
            }
            let expected = parked.get(&stage.index).copied().unwrap_or(f64::NAN);
            ensure!(same(printed, expected), "trial {trial} parked stage {} at {printed:e}, not {expected:e}", stage.index);
        }
    }
    Ok(())
}

// Read a deck's log: every stage's delay in every run, replayed.
pub fn read(log: &str, setup: &Setup, plan: &Plan) -> Result<Outcome> {
    let names = figure_names(plan.stages.len());
    let expected: Vec<&str> = names.iter().map(String::as_str).collect();
    let records = ngspice::parse(log, &expected)?;
    let runs = split_runs(&records, plan)?;
    let mut outcome = Outcome { stages: Vec::new(), transients: 0 };
    for wave in &plan.waves {
        let log = &runs[&wave.id];
        outcome.transients += u64::from(log.relaxed.is_some()) + log.transients.len() as u64;
        match read_run(setup, plan, wave, log) {
            Ok(stages) => outcome.stages.extend(stages),
            Err(error) => {
                let message = format!("{error:#}");
                for stage in &plan.stages {
                    let delay = Err(anyhow!("run {}: {message}", wave.id));
                    outcome.stages.push(StageOutcome { stage: stage.index, edge: wave.edge(stage.index), run: wave.id.clone(), delay, trials: 0 });
                }
            }
        }
    }
    Ok(outcome)
}

fn read_run(setup: &Setup, plan: &Plan, wave: &Wave, log: &RunLog) -> Result<Vec<StageOutcome>> {
    // relaxed run
    let relaxed = log.relaxed.ok_or_else(|| anyhow!("no relaxed run"))?;
    let stop = plan.relaxed_stop(wave);
    let tlast = relaxed.figure("tlast")?;
    ensure!(tlast >= stop * (1.0 - 1e-5), "the relaxed run ended at {tlast:e} before {stop:e}");
    let mut printed_clock_qs = BTreeMap::new();
    let mut captures = BTreeMap::new();
    for stage in &plan.stages {
        let record = log.relaxed_stages.get(&stage.index).ok_or_else(|| anyhow!("stage {} printed no relaxed capture", stage.index))?;
        printed_clock_qs.insert(stage.index, record.figure("clock_q")?);
        captures.insert(stage.index, relaxed_capture(plan, wave, stage, record));
    }

    // each stage's trials in order, then its replay
    let stopped = log.transients.last().filter(|transient| transient.record.figure("ok").is_ok_and(|ok| ok == 0.0));
    let mut outcomes = Vec::new();
    let mut parked = BTreeMap::new();
    for stage in &plan.stages {
        let index = stage.index;
        let edge = wave.edge(index);
        let mut trials = StageTrials { records: Vec::new(), transients: Vec::new() };
        for (number, transient) in log.transients.iter().enumerate() {
            if let Some(record) = transient.trials.get(&index) {
                ensure!(trials.records.len() == number, "stage {index} sat out a trial and was judged again in trial {}", number + 1);
                trials.records.push(record);
                trials.transients.push(transient.record);
            }
        }
        let result = log.results.get(&index).ok_or_else(|| anyhow!("stage {index} printed no result"))?;
        let state = result.figure("state")?;
        let capture = captures.remove(&index).unwrap_or_else(|| Err(anyhow!("no relaxed capture")));
        let delay = (|| -> Result<f64> {
            let clock_q = capture.context("relaxed run")?;
            ensure!(state != NO_RELAXED, "the deck found no relaxed capture where the replay did");
            if state == STOPPED {
                let transient = stopped.ok_or_else(|| anyhow!("the deck reports a transient that stopped short, and none did"))?;
                ensure!(trials.records.len() + 1 == log.transients.len(), "stage {index} had finished before the transient that stopped short");
                bail!("trial {} stopped at {:e} before its stop time {:e}", log.transients.len(), transient.record.figure("tlast")?, transient.record.figure("tstop")?);
            }
            let replayed = replay_stage(setup, plan, wave, stage, clock_q, &trials, result);
            if state == NO_BRACKET {
                let error = replayed.err().ok_or_else(|| anyhow!("the deck found no bracket where the replay converged"))?;
                ensure!(format!("{error:#}").contains("no bracket"), "the deck found no bracket where the replay says: {error:#}");
                return Err(error);
            }
            replayed
        })();
        // a converged stage parks at its passing end, a failed one at its
        // relaxed period
        parked.insert(index, if state == CONVERGED { result.figure("p")? } else { plan.relaxed_period(index, edge) });
        outcomes.push(StageOutcome { stage: index, edge, run: wave.id.clone(), delay: delay.with_context(|| format!("stage {index} {edge}")), trials: trials.records.len() });
    }
    check_transients(plan, log, &printed_clock_qs, &parked)?;
    Ok(outcomes)
}

// ---------------------------------------------------------------------------
// Run
// ---------------------------------------------------------------------------

#[derive(Debug)]
pub struct PathRun {
    pub delays: Vec<StageDelay>,
    // stages and edges without a delay, each with its reason
    pub failures: Vec<(usize, Edge, String)>,
    pub waves: Vec<Wave>,
    pub trials: Vec<(usize, Edge, usize)>,
    pub counts: Counts,
    pub deck: PathBuf,
}

impl PathRun {
    // every stage and edge's delay, or an error naming each that failed
    pub fn complete(&self) -> Result<&[StageDelay]> {
        if self.failures.is_empty() {
            return Ok(&self.delays);
        }
        let lines: Vec<String> = self.failures.iter().map(|(stage, edge, reason)| format!("stage {stage} {edge}: {reason}")).collect();
        bail!("{} in {}", lines.join("; "), self.deck.display())
    }
}

// Simulate every stage of a pipeline at one corner, both edges, in one
// deck written with its log into `folder`.
pub fn run(setup: &Setup, kit: &Kit, pipeline: &Pipeline, clock_slew: f64, estimates: &[StageDelay], folder: &Path, name: &str) -> Result<PathRun> {
    let plan = Plan::new(setup, pipeline, clock_slew, estimates)?;
    let netlist = Netlist::write(kit, pipeline, folder, name)?;
    let text = render(setup, pipeline, &plan, &netlist)?;
    let session = ngspice::run(folder, name, &text, 0)?;
    let deck = folder.join(format!("{name}.sp"));
    let outcome = read(&session.log, setup, &plan).with_context(|| format!("deck {}", deck.display()))?;
    let mut counts = session.counts;
    counts.transients = outcome.transients;
    let mut delays = Vec::new();
    let mut failures = Vec::new();
    let mut trials = Vec::new();
    for stage in outcome.stages {
        trials.push((stage.stage, stage.edge, stage.trials));
        match stage.delay {
            Ok(delay) => delays.push(StageDelay { stage: stage.stage, edge: stage.edge, delay }),
            Err(error) => failures.push((stage.stage, stage.edge, format!("{error:#}"))),
        }
    }
    delays.sort_by_key(|delay| (delay.stage, delay.edge));
    Ok(PathRun { delays, failures, waves: plan.waves, trials, counts, deck })
}
