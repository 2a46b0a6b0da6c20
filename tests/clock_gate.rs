// ---------------------------------------------------------------------------
// clock_gate.rs  sdlclkp_4 description, criterion, Liberty and sweep
// ---------------------------------------------------------------------------

use crate::common;
use crate::hand_deck;
use crate::kit_bench;

use std::collections::BTreeMap;
use std::path::Path;
use std::process::Command;

use anyhow::{Context, Result, ensure};

use paceline::cells::{CellKind, CellSpec, ConstraintArc};
use paceline::deck::{pwl, render};
use paceline::liberty::write_library;
use paceline::measure::bisect::{Bracket, Search};
use paceline::measure::constraint::{self, ConstraintTable, FIRST_HOLD, FIRST_SETUP, levels};
use paceline::measure::criterion::{self, Check, Criterion, Levels, Relaxed, Window};
use paceline::measure::delay::{drive, table_names};
use paceline::measure::{CellDeck, Setup, gate};
use paceline::ngspice::{self, Record};
use paceline::results::{ArcResult, CellResult, PinResult, Table};

use hand_deck::{AGREEMENT, STEP_SIZE, SWEEP_TSTEP, Section, boundary, deck_values, figure, full_ramp, sections, step_list, steps};
use kit_bench::{Bench, run_deck};
use common::{cell_path, message, printed, record, spec_from};

const CELL: &str    = "sky130_fd_sc_hd__sdlclkp_4";
const CORNER: &str  = "tt_025C_1v80";
const NETLIST: &str = ".subckt sky130_fd_sc_hd__sdlclkp_4 CLK GATE SCE VGND VNB VPB VPWR GCLK\n.ends\n";

// the plan's criterion: both GCLK edges within 1.10 times the relaxed
// delays, the rail within a tenth of VDD
const PUSH_OUT: f64     = 1.10;
const RELAXED_LEAD: f64 = 2e-9;
const SETTLED: f64      = 0.10;

// CLK to GCLK delays of the relaxed run in synthetic logs
const RELAXED: f64      = 0.13e-9;
const RELAXED_FALL: f64 = 0.155e-9;

// ---------------------------------------------------------------------------
// Helpers
// ---------------------------------------------------------------------------

fn cell() -> CellSpec {
    CellSpec::load(&cell_path("sdlclkp_4")).unwrap()
}

fn text() -> String {
    std::fs::read_to_string(cell_path("sdlclkp_4")).unwrap()
}

// description text with one substitution, checked to have taken place
fn changed(from: &str, to: &str) -> String {
    common::changed("sdlclkp_4", from, to)
}

fn enable_arc(spec: &CellSpec, pin: &str) -> ConstraintArc {
    spec.constraints.iter().find(|arc| arc.pin == pin).unwrap().variant(0).unwrap()
}

fn cell_deck() -> CellDeck {
    CellDeck { name: CELL.to_string(), netlist_path: "build/kit/sdlclkp_4.sp".into(), netlist: NETLIST.to_string() }
}

fn setup() -> Setup {
    common::setup("gate")
}

fn state(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
    pairs.iter().map(|(pin, high)| (pin.to_string(), *high)).collect()
}

// ---------------------------------------------------------------------------
// Description
// ---------------------------------------------------------------------------

#[test]
fn description_holds_the_gate() {
    let spec = cell();
    assert_eq!(spec.kind, CellKind::ClockGate);
    let gate = spec.clock_gate.as_ref().unwrap();
    assert_eq!(
        [gate.integrated.as_str(), &gate.clock_pin, &gate.enable_pin, &gate.test_pin, &gate.out_pin],
        ["latch_posedge_precontrol", "CLK", "GATE", "SCE", "GCLK"]
    );
    let table = spec.statetable.as_ref().unwrap();
    assert_eq!(table.header(), ("CLK GATE SCE".to_string(), "M0".to_string()));

    // M0 follows GATE | SCE while CLK is low and holds while it is high
    for bits in 0..16 {
        let (clock, enable, test, held) = (bits & 1 == 1, bits & 2 == 2, bits & 4 == 4, bits & 8 == 8);
        let next = table.next(&state(&[("CLK", clock), ("GATE", enable), ("SCE", test), ("M0", held)])).unwrap();
        assert_eq!(next["M0"], if clock { held } else { enable || test }, "{bits:04b}");
    }
    assert_eq!(spec.latched_nodes(&state(&[("GATE", true), ("SCE", false)])).unwrap(), state(&[("M0", true)]));
    assert!(!spec.gate_enabled(&state(&[("GATE", false), ("SCE", false)])).unwrap());
    assert!(spec.gate_enabled(&state(&[("GATE", false), ("SCE", true)])).unwrap());
    let error = message(table.forced(&state(&[("CLK", true), ("GATE", true), ("SCE", false)])));
    assert!(error.contains("holding its value"), "{error}");
}

#[test]
fn bad_gate_descriptions_fail() {
    let cases = [
        ("enable_pin = \"GATE\"", "enable_pin = \"EN\""),
        ("enable_pin = \"GATE\"", "enable_pin = \"GCLK\""),
        ("enable_pin = \"GATE\"", "enable_pin = \"SCE\""),
        ("test_pin = \"SCE\"\n", ""),
        ("test_pin = \"SCE\"", "test_pin = \"CLK\""),
        ("clock_pin = \"CLK\"", "clock_pin = \"GATE\""),
        ("out_pin = \"GCLK\"", "out_pin = \"Q\""),
        ("integrated = \"latch_posedge_precontrol\"", "integrated = \"latch_negedge_precontrol\""),
        ("kind = \"clock_gate\"", "kind = \"flip_flop\""),
        ("kind = \"clock_gate\"", "kind = \"combinational\""),
        ("function = \"CLK&M0\"", "function = \"CLK|M0\""),
        ("function = \"CLK&M0\"", "function = \"CLK&GATE\""),
        ("internal = [\"M0\"]", "internal = [\"GCLK\"]"),
        ("inputs = [\"CLK\", \"GATE\", \"SCE\"]\ninternal", "inputs = [\"CLK\", \"GATE\"]\ninternal"),
        ("    \"L H L : - : H\",\n", "    \"L H L : - : L\",\n"),
        ("    \"H - - : - : N\",\n", "    \"H - - : - : H\",\n"),
        ("timing_type = \"combinational\"", "timing_type = \"rising_edge\""),
        ("side = { GATE = true, SCE = false }", "side = { GATE = false, SCE = false }"),
        ("side = { SCE = false }", "side = { SCE = true }"),
        ("side = { GATE = false }", "side = { GATE = true }"),
        ("pin = \"SCE\"\nrelated_pin = \"CLK\"", "pin = \"CLK\"\nrelated_pin = \"CLK\""),
        ("related_pin = \"CLK\"\noutput = \"GCLK\"", "related_pin = \"SCE\"\noutput = \"GCLK\""),
        ("[\"setup_rising\", \"hold_rising\"]", "[\"setup_rising\", \"recovery_rising\"]"),
    ];
    for (from, to) in cases {
        let result = spec_from(&changed(from, to));
        assert!(result.is_err(), "{from:?} to {to:?} was accepted");
        eprintln!("{from:?} to {to:?}: {:#}", result.unwrap_err());
    }
    spec_from(&text()).unwrap();

    // the gate groups belong to a clock gate alone
    let stray = std::fs::read_to_string(cell_path("sdfxtp_1")).unwrap() + "\n[clock_gate]\nintegrated = \"latch_posedge_precontrol\"\nclock_pin = \"CLK\"\nenable_pin = \"D\"\ntest_pin = \"SCE\"\nout_pin = \"Q\"\n";
    let error = message(spec_from(&stray));
    assert!(error.contains("is no clock gate"), "{error}");
}

#[test]
fn statetable_with_a_missing_row_fails() {
    let text = changed("    \"L H H : - : H\",\n", "");
    let error = message(spec_from(&text));
    assert!(error.contains("no statetable row covers"), "{error}");

    // and the Liberty writer, which checks the description it writes
    let mut spec = cell();
    spec.statetable.as_mut().unwrap().table.retain(|row| row != "L H H : - : H");
    let error = format!("{:#}", write_library(&common::header(), "paceline_case__tt_025C_1v80", &[(spec, gate_result())], "paceline test").unwrap_err());
    assert!(error.contains("no statetable row covers"), "{error}");
}

#[test]
fn garbled_statetable_rows_fail() {
    let cases = [
        ("\"L L L : - : L\"", "\"L L : - : L\"", "gives 2 input values"),
        ("\"L L L : - : L\"", "\"L L X : - : L\"", "not L, H or -"),
        ("\"L L L : - : L\"", "\"L L L : - : Q\"", "not L, H or N"),
        ("\"L L L : - : L\"", "\"L L L : L\"", "three fields"),
        ("\"L L L : - : L\"", "\"L - L : - : L\"", "2 statetable rows cover"),
    ];
    for (from, to, expected) in cases {
        let error = message(spec_from(&changed(from, to)));
        assert!(error.contains(expected), "{to}: {error}");
    }
}

// ---------------------------------------------------------------------------
// Levels and the clock arc
// ---------------------------------------------------------------------------

// Setup captures the new level of the pin and hold the old one; GATE or SCE
// high enables the gate, so GCLK pulses when the captured level is high.
#[test]
fn levels_of_each_check_and_edge() {
    let spec = cell();
    for pin in ["GATE", "SCE"] {
        let arc = enable_arc(&spec, pin);
        let expected = [
            (Check::Setup, true, Levels { preset: false, mid: false, last: true, output_rising: true }),
            (Check::Setup, false, Levels { preset: true, mid: true, last: false, output_rising: false }),
            (Check::Hold, true, Levels { preset: true, mid: false, last: true, output_rising: false }),
            (Check::Hold, false, Levels { preset: false, mid: true, last: false, output_rising: true }),
        ];
        for (check, rising, levels_expected) in expected {
            assert_eq!(levels(&spec, &arc, check, rising).unwrap(), levels_expected, "{pin} {check:?} {rising}");
        }
        assert_eq!(constraint::data_edges(&spec, &arc, Check::Setup).unwrap(), [true, false]);
        let error = message(levels(&spec, &arc, Check::Recovery, true));
        assert!(error.contains("has no recovery_rising"), "{error}");
    }

    // the other enable input high leaves the pin nothing to decide
    let mut arc = enable_arc(&spec, "GATE");
    arc.side.insert("SCE".to_string(), true);
    let error = message(levels(&spec, &arc, Check::Setup, true));
    assert!(error.contains("does not let GATE decide"), "{error}");
}

#[test]
fn clock_arc_is_measured_enabled() {
    let spec = cell();
    let arc = &spec.delays[0];
    let found = drive(&spec, arc).unwrap();
    assert_eq!((found.input.as_str(), found.start_high, found.first_rising, found.both_edges), ("CLK", false, true, true));
    assert_eq!(table_names(&spec, arc).unwrap(), ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]);

    let mut disabled = arc.clone();
    disabled.side.insert("GATE".to_string(), false);
    let error = message(drive(&spec, &disabled));
    assert!(error.contains("does not sensitise"), "{error}");
}

// ---------------------------------------------------------------------------
// Criterion
// ---------------------------------------------------------------------------

fn table(check: Check, rising: bool) -> ConstraintTable {
    ConstraintTable::new(check, rising, &[0.1e-9], &[0.2e-9])
}

fn first_bracket(check: Check) -> Bracket {
    match check {
        Check::Setup => FIRST_SETUP,
        Check::Hold => FIRST_HOLD,
        other => panic!("{other:?} is not a clock gate check"),
    }
}

fn relaxed() -> Relaxed {
    Relaxed { delay: RELAXED, fall: Some(RELAXED_FALL) }
}

fn criterion(check: Check, rising: bool) -> Criterion {
    let (spec, setup) = (cell(), setup());
    Criterion::for_cell(&spec, &setup, check, &levels(&spec, &enable_arc(&spec, "GATE"), check, rising).unwrap()).unwrap()
}

fn first_window(check: Check, rising: bool) -> Window {
    let bracket = first_bracket(check);
    let timing = constraint::timing(&setup(), &table(check, rising), 0, 0).unwrap();
    criterion(check, rising).window(&timing, bracket.pass, bracket.fail, relaxed()).unwrap()
}

// GCLK at the rise check, at the fall check, its peak and its end
#[derive(Clone, Copy)]
struct Shape {
    vq: f64,
    vfall: f64,
    peak: f64,
    vend: f64,
}

const FULL: Shape  = Shape { vq: 1.8, vfall: 0.0, peak: 1.8, vend: 0.0 };
const QUIET: Shape = Shape { vq: 0.0, vfall: 0.0, peak: 0.002, vend: 0.0 };
// rises past its threshold, not to the rail
const RUNT: Shape  = Shape { vq: 1.1, vfall: 0.0, peak: 1.3, vend: 0.0 };

fn shape_record(window: &Window, shape: Shape) -> Record {
    record(&[
        ("tq", window.check_at),
        ("tfall", window.fall.unwrap().check_at),
        ("vq", shape.vq),
        ("vfall", shape.vfall),
        ("peak", shape.peak),
        ("vend", shape.vend),
    ])
}

fn judge(check: Check, rising: bool, shape: Shape) -> Result<bool> {
    let window = first_window(check, rising);
    criterion(check, rising).judge(&shape_record(&window, shape), &window)
}

// The correct output of each data edge passes and the other one fails: a
// pulse for an enabling setup and a disabling hold, a quiet GCLK for a
// disabling setup and an enabling hold.
#[test]
fn each_data_edge_passes_on_its_correct_output() {
    let cases = [(Check::Setup, true, true), (Check::Setup, false, false), (Check::Hold, true, false), (Check::Hold, false, true)];
    for (check, rising, pulse) in cases {
        let (pass, fail) = if pulse { (FULL, QUIET) } else { (QUIET, FULL) };
        assert!(judge(check, rising, pass).unwrap(), "{check:?} {rising}");
        assert!(!judge(check, rising, fail).unwrap(), "{check:?} {rising}");
        assert!(!judge(check, rising, RUNT).unwrap(), "{check:?} {rising}: a runt pulse passed");
    }
}

// GATE falls long before the clock and GCLK never moves: the setup of the
// disabling edge passes, where a criterion that waited for a pulse fails it.
#[test]
fn early_safe_disabling_edge_passes() {
    assert!(judge(Check::Setup, false, Shape { peak: 0.0, ..QUIET }).unwrap());
    assert!(!judge(Check::Setup, true, Shape { peak: 0.0, ..QUIET }).unwrap());
}

#[test]
fn runt_or_late_pulse_fails() {
    // a pulse that rises past its threshold but stops short of the rail
    assert!(!judge(Check::Setup, true, RUNT).unwrap());
    assert!(!judge(Check::Hold, false, RUNT).unwrap());

    // a rise later than 1.10 times relaxed, and a fall later than it
    assert!(!judge(Check::Setup, true, Shape { vq: 0.5, ..FULL }).unwrap());
    assert!(!judge(Check::Setup, true, Shape { vfall: 1.2, ..FULL }).unwrap());

    // GCLK high at the end
    assert!(!judge(Check::Setup, true, Shape { vend: 1.8, ..FULL }).unwrap());
}

#[test]
fn criterion_at_its_limits() {
    let vdd = setup().vdd();
    let vmid = criterion(Check::Setup, true).vmid;
    let just = |value: f64, above: bool| value * if above { 1.0 + 1e-9 } else { 1.0 - 1e-9 };

    // a pulse: past the threshold at 1.10 times relaxed after each clock
    // edge, within a tenth of VDD of the rail at its peak and at its end
    let pulse = |shape: Shape| judge(Check::Setup, true, shape).unwrap();
    assert!(pulse(Shape { vq: just(vmid, true), ..FULL }));
    assert!(!pulse(Shape { vq: just(vmid, false), ..FULL }));
    assert!(pulse(Shape { vfall: just(vmid, false), ..FULL }));
    assert!(!pulse(Shape { vfall: just(vmid, true), ..FULL }));
    assert!(pulse(Shape { peak: (1.0 - SETTLED) * vdd, ..FULL }));
    assert!(!pulse(Shape { peak: just((1.0 - SETTLED) * vdd, false), ..FULL }));
    assert!(pulse(Shape { vend: just(SETTLED * vdd, false), ..FULL }));
    assert!(!pulse(Shape { vend: just(SETTLED * vdd, true), ..FULL }));

    // quiet: at most a tenth of VDD
    let quiet = |shape: Shape| judge(Check::Setup, false, shape).unwrap();
    assert!(quiet(Shape { peak: SETTLED * vdd, ..QUIET }));
    assert!(!quiet(Shape { peak: just(SETTLED * vdd, true), ..QUIET }));

    // both checks lie 1.10 times the relaxed delays after the clock edges
    let window = first_window(Check::Setup, true);
    let fall = window.fall.unwrap();
    assert!((window.check_at - window.clock_50 - PUSH_OUT * RELAXED).abs() < 1e-21);
    assert!((fall.check_at - fall.clock_50 - PUSH_OUT * RELAXED_FALL).abs() < 1e-21);
    for (name, late) in [("tq", window.clock_50 + 1.1001 * RELAXED), ("tfall", fall.clock_50 + 1.1001 * RELAXED_FALL)] {
        let mut trial = shape_record(&window, FULL);
        trial.figures.iter_mut().find(|(key, _)| key == name).unwrap().1 = late;
        let error = message(criterion(Check::Setup, true).judge(&trial, &window));
        assert!(error.contains("checked at") && error.contains(name), "{error}");
    }
}

#[test]
fn missing_or_non_finite_figure_fails() {
    let window = first_window(Check::Hold, true);
    for name in ["tq", "tfall", "vq", "vfall", "peak", "vend"] {
        let mut trial = shape_record(&window, QUIET);
        trial.figures.retain(|(key, _)| key != name);
        let error = message(criterion(Check::Hold, true).judge(&trial, &window));
        assert!(error.contains(&format!("printed no {name}")), "{error}");
    }
    let mut trial = shape_record(&window, QUIET);
    trial.figures.iter_mut().find(|(key, _)| key == "peak").unwrap().1 = f64::NAN;
    let error = message(criterion(Check::Hold, true).judge(&trial, &window));
    assert!(error.contains("non-finite peak"), "{error}");

    // a flip-flop window carries no clock fall
    let timing = constraint::timing(&setup(), &table(Check::Hold, true), 0, 0).unwrap();
    let edge = timing.window(FIRST_HOLD.pass, FIRST_HOLD.fail, RELAXED).unwrap();
    let error = message(criterion(Check::Hold, true).judge(&shape_record(&window, QUIET), &edge));
    assert!(error.contains("no clock fall"), "{error}");
}

// The clock falls FLAT after its rise ends, GCLK's fall is checked 1.10
// times the relaxed fall after the clock's, and the run stops SETTLE later.
#[test]
fn gate_window_clocks_a_whole_pulse() {
    let timing = constraint::timing(&setup(), &table(Check::Setup, true), 0, 0).unwrap();
    let window = gate::window(&timing, FIRST_SETUP.pass, FIRST_SETUP.fail, relaxed()).unwrap();
    let edge = timing.window(FIRST_SETUP.pass, FIRST_SETUP.fail, RELAXED).unwrap();
    let fall = window.fall.unwrap();
    let rest = timing.clock_ramp - timing.clock_before;
    assert_eq!((window.clock_50, window.check_at), (edge.clock_50, edge.check_at));
    assert!((fall.clock_50 - (edge.clock_50 + 2.0 * rest + gate::FLAT)).abs() < 1e-21);
    assert!((window.tstop - (fall.check_at + criterion::SETTLE)).abs() < 1e-21);

    // the relaxed run has the same pulse, its enable settled 2 ns ahead
    let relaxed_window = gate::relaxed_window(&timing);
    assert!(relaxed_window.clock_50 >= criterion::DATA_FLOOR + timing.data_ramp + RELAXED_LEAD);
    assert!(relaxed_window.tstop > relaxed_window.fall.unwrap().clock_50 + rest);

    // a run without the relaxed fall has no window
    let error = message(gate::window(&timing, FIRST_SETUP.pass, FIRST_SETUP.fail, Relaxed { delay: RELAXED, fall: None }));
    assert!(error.contains("no delay after the clock's fall"), "{error}");
}

// ---------------------------------------------------------------------------
// Synthetic constraint logs
// ---------------------------------------------------------------------------

#[derive(Clone, Debug)]
struct Block {
    kind: &'static str,
    figures: Vec<(&'static str, String)>,
}

impl Block {
    fn new(kind: &'static str) -> Block {
        Block { kind, figures: Vec::new() }
    }

    fn with(mut self, name: &'static str, value: f64) -> Block {
        self.figures.push((name, printed(value)));
        self
    }

    fn set(&mut self, name: &str, text: &str) {
        self.figures.iter_mut().find(|(key, _)| *key == name).unwrap().1 = text.to_string();
    }
}

struct Log {
    blocks: Vec<Block>,
}

impl Log {
    fn text(&self) -> String {
        let mut lines = vec![format!("Circuit: * paceline constraint deck for {CELL} at tt_025c_1v80")];
        for block in &self.blocks {
            lines.push(format!("{} 0_0", block.kind));
            for (name, text) in &block.figures {
                lines.push(format!("{name} = {text}"));
            }
        }
        lines.push("deck end".to_string());
        lines.join("\n") + "\n"
    }

    fn block(&mut self, kind: &str, nth: usize) -> &mut Block {
        self.blocks.iter_mut().filter(|block| block.kind == kind).nth(nth).unwrap()
    }
}

// The deck's search at the first point of a table against the oracle
// offset >= boundary, each trial printing the GCLK shape of its verdict.
fn play(check: Check, rising: bool, boundary: f64) -> Log {
    let setup = setup();
    let gate_criterion = criterion(check, rising);
    let timing = constraint::timing(&setup, &table(check, rising), 0, 0).unwrap();
    let relaxed_run = gate::relaxed_window(&timing);
    let mut blocks = vec![Block::new("point"), Block::new("relaxed").with("tlast", relaxed_run.tstop).with("relaxed", RELAXED).with("relaxed_fall", RELAXED_FALL)];
    let mut search = Search::new(first_bracket(check)).unwrap();
    let mut window = None;
    while let Some(offset) = search.next_offset() {
        if search.starts_bracket() {
            let (pass, fail) = search.ends();
            window = Some(gate_criterion.window(&timing, pass, fail, relaxed()).unwrap());
        }
        let window = window.unwrap();
        let pass = offset >= boundary;
        let shape = if pass == gate_criterion.capture_rising { FULL } else { QUIET };
        blocks.push(
            Block::new("trial")
                .with("x", offset)
                .with("pass", f64::from(u8::from(pass)))
                .with("ok", 1.0)
                .with("tstop", window.tstop)
                .with("tq", window.check_at)
                .with("tfall", window.fall.unwrap().check_at)
                .with("vq", shape.vq)
                .with("vfall", shape.vfall)
                .with("peak", shape.peak)
                .with("vend", shape.vend),
        );
        search.record(pass).unwrap();
    }
    let (pass, fail) = search.ends();
    blocks.push(Block::new("result").with("state", 1.0).with("p", pass).with("f", fail));
    Log { blocks }
}

fn parse(check: Check, rising: bool, log: &Log) -> Result<f64> {
    let spec = cell();
    let (mut values, _) = constraint::parse(&log.text(), &setup(), &spec, &enable_arc(&spec, "GATE"), &table(check, rising))?;
    values.remove(0).remove(0)
}

// boundaries near the product's GATE values at this point
const BOUNDARIES: [(Check, bool, f64); 4] = [(Check::Setup, true, 114.6e-12), (Check::Setup, false, 178.1e-12), (Check::Hold, true, -73.3e-12), (Check::Hold, false, -155.8e-12)];

#[test]
fn gate_logs_replay_to_their_boundaries() {
    for (check, rising, boundary) in BOUNDARIES {
        let log = play(check, rising, boundary);
        let found = parse(check, rising, &log).unwrap();
        assert!(found >= boundary && found - boundary <= 0.5e-12, "{check:?} {rising}: {found:e} against {boundary:e}");
        assert_eq!(log.blocks.iter().filter(|block| block.kind == "trial").count(), 2 + first_bracket(check).halvings as usize);
    }
}

#[test]
fn trial_that_contradicts_its_figures_fails_point() {
    for (check, rising, boundary) in BOUNDARIES {
        // a passing trial whose GCLK is a runt
        let mut log = play(check, rising, boundary);
        let runt = log.block("trial", 0);
        for (name, value) in [("vq", RUNT.vq), ("peak", RUNT.peak)] {
            runt.set(name, &printed(value));
        }
        let error = message(parse(check, rising, &log));
        assert!(error.contains("a pass in the deck, but its figures make it a fail"), "{check:?} {rising}: {error}");

        // a trial stopped at the flip-flop's stop time, before GCLK's fall check
        let mut log = play(check, rising, boundary);
        let timing = constraint::timing(&setup(), &table(check, rising), 0, 0).unwrap();
        let short = timing.window(first_bracket(check).pass, first_bracket(check).fail, RELAXED).unwrap().tstop;
        log.block("trial", 0).set("tstop", &printed(short));
        let error = message(parse(check, rising, &log));
        assert!(error.contains("trial 1 stopped at"), "{check:?} {rising}: {error}");
    }
}

#[test]
fn garbled_or_missing_gate_figure_fails() {
    let (check, rising, boundary) = BOUNDARIES[0];

    // the relaxed run without GCLK's fall fails the point
    let mut log = play(check, rising, boundary);
    log.block("relaxed", 0).figures.retain(|(name, _)| *name != "relaxed_fall");
    let error = message(parse(check, rising, &log));
    assert!(error.contains("printed no relaxed_fall"), "{error}");

    // a relaxed fall that is not positive
    let mut log = play(check, rising, boundary);
    log.block("relaxed", 0).set("relaxed_fall", "-1.0e-12");
    let error = message(parse(check, rising, &log));
    assert!(error.contains("not both positive"), "{error}");

    // a trial without its fall level
    let mut log = play(check, rising, boundary);
    log.block("trial", 1).figures.retain(|(name, _)| *name != "vfall");
    let error = message(parse(check, rising, &log));
    assert!(error.contains("printed no vfall"), "{error}");

    // a garbled peak fails the whole log
    let mut log = play(check, rising, boundary);
    log.block("trial", 0).set("peak", "1.8e+00V");
    let error = message(parse(check, rising, &log));
    assert!(error.contains("garbled") && error.contains("1.8e+00V"), "{error}");
}

// ---------------------------------------------------------------------------
// Rendered decks
// ---------------------------------------------------------------------------

fn render_gate(check: Check, rising: bool) -> Result<String> {
    let spec = cell();
    constraint::render(&setup(), &spec, &cell_deck(), &enable_arc(&spec, "GATE"), &[table(check, rising)])
}

#[test]
fn gate_decks_clock_a_whole_pulse() {
    let setup_rise = render_gate(Check::Setup, true).unwrap();
    assert!(setup_rise.contains("let relaxed_fall_v = 0\n"), "{setup_rise}");
    assert!(setup_rise.contains("    alter @vclock[pwl] = [ 0 0 2.00000000000e-10 0 2.20000000000e-10 1.80000000000e0 7.00000000000e-10 1.80000000000e0 7.20000000000e-10 0 $&cs 0 $&ce 1.80000000000e0 $&cf 1.80000000000e0 $&fe 0 ]\n"), "{setup_rise}");
    assert!(setup_rise.contains("    let cf = tc + clock_ramp - clock_before + 1.00000000000e-9\n"), "{setup_rise}");
    assert!(setup_rise.contains("    let tfall = cf + clock_ramp - clock_before + 1.10000000000e0 * relaxed_fall_v\n"), "{setup_rise}");
    assert!(setup_rise.contains("meas tran relaxed_fall_at when v(gclk)=9.00000000000e-1 fall=1 td="), "{setup_rise}");
    assert!(setup_rise.contains("let const.relaxed_fall_v = relaxed_fall\n"), "{setup_rise}");
    assert!(setup_rise.contains("  let pass = (vq gt 9.00000000000e-1) & (peak ge 1.62000000000e0) & (vfall lt 9.00000000000e-1) & (vend lt 1.80000000000e-1)\n"), "{setup_rise}");
    assert!(setup_rise.contains("  meas tran peak_v max v(gclk) from=$&cs to=$&tend\n"), "{setup_rise}");
    assert!(setup_rise.contains("  print x pass ok tstop tq tfall vq vfall peak vend\n"), "{setup_rise}");
    assert!(setup_rise.contains("vside_sce sce 0 0\n"), "{setup_rise}");

    // the relaxed run enables the gate even where the table's data falls
    let setup_fall = render_gate(Check::Setup, false).unwrap();
    assert!(setup_fall.contains("  let pass = peak le 1.80000000000e-1\n"), "{setup_fall}");
    let relaxed_line = setup_fall.lines().find(|line| line.starts_with("alter @vdata[pwl]")).unwrap();
    assert!(relaxed_line.ends_with("1.80000000000e0 ]") && relaxed_line.starts_with("alter @vdata[pwl] = [ 0 1.80000000000e0 "), "{relaxed_line}");
    let hold_fall = render_gate(Check::Hold, false).unwrap();
    let relaxed_line = hold_fall.lines().find(|line| line.starts_with("alter @vdata[pwl]")).unwrap();
    assert!(relaxed_line.ends_with("1.80000000000e0 ]") && relaxed_line.starts_with("alter @vdata[pwl] = [ 0 0 "), "{relaxed_line}");
}

// A clock gate trial takes one clock ramp for both edges, so a header whose
// rise and fall thresholds differ cannot be measured.
#[test]
fn uneven_thresholds_fail_the_gate_deck() {
    let spec = cell();
    let mut setup = setup();
    setup.header.input_threshold_pct_fall = 40.0;
    let error = message(constraint::render(&setup, &spec, &cell_deck(), &enable_arc(&spec, "GATE"), &[table(Check::Setup, true)]));
    assert!(error.contains("input_threshold_pct_rise"), "{error}");
}

// ---------------------------------------------------------------------------
// Liberty
// ---------------------------------------------------------------------------

fn small(values: [[f64; 2]; 2], index_2: [f64; 2]) -> Table {
    Table { index_1: vec![0.1e-9, 1.0e-9], index_2: index_2.to_vec(), values: values.iter().map(|row| row.to_vec()).collect() }
}

fn delay_table(base: f64) -> Table {
    small([[base, base + 20e-12], [base + 40e-12, base + 60e-12]], [1e-15, 100e-15])
}

fn check_table(base: f64) -> Table {
    small([[base, base + 10e-12], [base + 20e-12, base + 30e-12]], [0.1e-9, 1.0e-9])
}

fn arc(pin: &str, timing_type: &str, sense: Option<&str>, tables: &[(&str, Table)]) -> ArcResult {
    ArcResult {
        pin: pin.to_string(),
        related_pin: "CLK".to_string(),
        timing_type: timing_type.to_string(),
        timing_sense: sense.map(str::to_string),
        when: None,
        sdf_cond: None,
        tables: tables.iter().map(|(name, table)| (name.to_string(), table.clone())).collect(),
    }
}

// The Liberty writer's sdfxtp_1 case renamed, with tables of round values
// for the clock gate's arcs.
fn gate_result() -> CellResult {
    let case = crate::root().join("tests/cases/liberty/sdff.json");
    let mut result = CellResult::load(&case).unwrap();
    result.cell = CELL.to_string();
    result.pins = ["CLK", "GATE", "SCE"].iter().map(|name| PinResult { name: name.to_string(), rise_capacitance: 2e-15, fall_capacitance: 2e-15 }).collect();
    let mut arcs = vec![arc("GCLK", "combinational", Some("positive_unate"), &[
        ("cell_rise", delay_table(150e-12)),
        ("rise_transition", delay_table(30e-12)),
        ("cell_fall", delay_table(170e-12)),
        ("fall_transition", delay_table(25e-12)),
    ])];
    for (pin, offset) in [("GATE", 0.0), ("SCE", 10e-12)] {
        arcs.push(arc(pin, "setup_rising", None, &[("rise_constraint", check_table(110e-12 + offset)), ("fall_constraint", check_table(180e-12 + offset))]));
        arcs.push(arc(pin, "hold_rising", None, &[("rise_constraint", check_table(-70e-12 - offset)), ("fall_constraint", check_table(-150e-12 - offset))]));
    }
    result.arcs = arcs;
    result
}

fn gate_library() -> Result<String> {
    write_library(&common::header(), "paceline_case__tt_025C_1v80", &[(cell(), gate_result())], "paceline test")
}

// lines of a group, from its head to its close
fn group(text: &str, head: &str) -> Vec<String> {
    let lines: Vec<&str> = text.lines().map(str::trim).collect();
    let start = lines.iter().position(|line| line.starts_with(head)).unwrap_or_else(|| panic!("no {head}"));
    let mut depth = 0;
    let mut found = Vec::new();
    for line in &lines[start..] {
        depth += line.matches('{').count();
        depth -= line.matches('}').count();
        found.push(line.to_string());
        if depth == 0 {
            break;
        }
    }
    found
}

#[test]
fn liberty_writes_the_clock_gate() {
    let text = gate_library().unwrap();
    let cell_lines = group(&text, "cell (\"sky130_fd_sc_hd__sdlclkp_4\")");
    assert_eq!(cell_lines[1], "clock_gating_integrated_cell : \"latch_posedge_precontrol\";");
    assert_eq!(group(&text, "statetable ("), [
        "statetable (\"CLK GATE SCE\", \"M0\") {",
        "table : \"L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, H - - : - : N\";",
        "}",
    ]);
    assert_eq!(group(&text, "pin (\"M0\")"), [
        "pin (\"M0\") {",
        "direction : internal;",
        "internal_node : \"M0\";",
        "related_power_pin : \"VPWR\";",
        "related_ground_pin : \"VGND\";",
        "}",
    ]);
    for (pin, role) in [("CLK", "clock_gate_clock_pin"), ("GATE", "clock_gate_enable_pin"), ("SCE", "clock_gate_test_pin"), ("GCLK", "clock_gate_out_pin")] {
        let lines = group(&text, &format!("pin (\"{pin}\")"));
        assert!(lines.contains(&format!("{role} : true;")), "{pin}: {lines:?}");
        let roles = lines.iter().filter(|line| line.starts_with("clock_gate_")).count();
        assert_eq!(roles, 1, "{pin}: {lines:?}");
    }
    let output = group(&text, "pin (\"GCLK\")");
    assert!(output.contains(&"state_function : \"CLK&M0\";".to_string()), "{output:?}");
    assert!(!output.iter().any(|line| line.starts_with("function")), "{output:?}");
    let gate = group(&text, "pin (\"GATE\")").join("\n");
    assert!(gate.contains("timing_type : setup_rising;") && gate.contains("timing_type : hold_rising;"), "{gate}");
    assert!(gate.contains("\"0.110000, 0.120000\"") && gate.contains("\"-0.150000, -0.140000\""), "{gate}");
}

fn run_tool(folder: &Path, tool: &str, arguments: &[&str]) -> Result<String> {
    let output = Command::new(tool).args(arguments).current_dir(folder).output().with_context(|| format!("{tool} could not be run"))?;
    let report = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    eprintln!("{report}");
    ensure!(output.status.success(), "{tool} failed");
    for line in report.lines() {
        let lower = line.to_ascii_lowercase();
        ensure!(!lower.contains("warning") && !lower.contains("error"), "{tool} said: {line}");
    }
    Ok(report)
}

// OpenSTA takes GATE and SCE as clock-gating checks against CLK, with the
// written setup and hold, and times CLK to GCLK.
#[test]
fn opensta_reports_the_clock_gating_checks() -> Result<()> {
    let folder = std::env::temp_dir().join(format!("paceline-gate-sta-{}", std::process::id()));
    std::fs::create_dir_all(&folder)?;
    std::fs::write(folder.join("case.lib"), gate_library()?)?;
    std::fs::write(
        folder.join("top.v"),
        "module top (clk, en, te, gclk);\n  input clk, en, te;\n  output gclk;\n  sky130_fd_sc_hd__sdlclkp_4 u1 (.CLK(clk), .GATE(en), .SCE(te), .GCLK(gclk));\nendmodule\n",
    )?;
    // clock and data slews at index 1.0 ns, GATE and SCE falling at 1 ns
    std::fs::write(
        folder.join("check.tcl"),
        "read_liberty case.lib\nread_verilog top.v\nlink_design top\ncreate_clock -name clk -period 10 [get_ports clk]\nset_clock_transition 1.0 [get_clocks clk]\nset_input_transition 1.0 [get_ports {clk en te}]\nset_input_delay 1.0 -clock clk [get_ports {en te}]\nset_load 0.1 [get_ports gclk]\nreport_checks -to u1/GATE -path_delay min_max -digits 4\nreport_checks -to u1/SCE -path_delay min_max -digits 4\nreport_dcalc -from u1/CLK -to u1/GCLK -digits 4\n",
    )?;
    let report = run_tool(&folder, "sta", &["-no_init", "-no_splash", "-exit", "check.tcl"])?;

    // At (1.0 ns, 1.0 ns) the worst data edge is the falling one for setup
    // (0.21 ns) and the rising one for hold (-0.04 ns), 0.01 ns more for SCE.
    // The setup line gives the required time's change, minus the setup.
    let paths: Vec<&str> = report.split("Startpoint: ").skip(1).collect();
    ensure!(paths.len() == 4, "{} checked paths:\n{report}", paths.len());
    for (port, setup_value, hold_value) in [("en", 0.21, -0.04), ("te", 0.22, -0.05)] {
        for (kind, label, change) in [("max", "library setup time", -setup_value), ("min", "library hold time", hold_value)] {
            let path = paths
                .iter()
                .find(|path| path.starts_with(&format!("{port} ")) && path.contains(&format!("Path Type: {kind}")))
                .with_context(|| format!("no {kind} path from {port}"))?;
            ensure!(path.contains("Endpoint: u1 (rising clock gating-check end-point clocked by clk)"), "{port} {kind} is not a clock-gating check:\n{path}");
            let line = path.lines().find(|line| line.contains(label)).with_context(|| format!("no {label} from {port}"))?;
            let found: f64 = line.split_whitespace().next().context("empty check line")?.parse().with_context(|| format!("garbled check: {line}"))?;
            ensure!((found - change).abs() < 1e-6, "{port} {label} {found} against {change}");
        }
    }
    ensure!(report.contains("CLK ^ -> GCLK ^") && report.contains("CLK v -> GCLK v"), "no CLK to GCLK arc:\n{report}");

    std::fs::remove_dir_all(&folder)?;
    Ok(())
}

#[test]
fn yosys_reads_the_clock_gate() -> Result<()> {
    let folder = std::env::temp_dir().join(format!("paceline-gate-yosys-{}", std::process::id()));
    std::fs::create_dir_all(&folder)?;
    std::fs::write(folder.join("case.lib"), gate_library()?)?;
    let report = run_tool(&folder, "yosys", &["-p", "read_liberty -lib case.lib"])?;
    ensure!(report.contains("Imported 1 cell types"), "{report}");
    std::fs::remove_dir_all(&folder)?;
    Ok(())
}

// ---------------------------------------------------------------------------
// Product against an offset sweep
// ---------------------------------------------------------------------------

// point under test, both slews off the CI grid geometric(0.01e-9, 1.5e-9, 4)
const CLOCK_SLEW: f64 = 0.1e-9;
const GATE_SLEW: f64  = 0.2e-9;
const LOAD: f64       = 5e-15;

// sweep deck timing: no preset pulse, one clock pulse high for 2 ns
const CLOCK_50: f64    = 5e-9;
const CLOCK_HIGH: f64  = 2e-9;
const TAIL: f64        = 2e-9;

const SWEEP_TEMPLATE: &str = include_str!("cases/clock_gate/gate_setup_sweep.sp");

fn bench(tag: &str) -> Result<Bench> {
    kit_bench::bench("sdlclkp_4", CORNER, &format!("gate-{tag}"))
}

// Product GATE setup of one data edge at the point, and the relaxed delays
// read back from its log.
fn product(bench: &Bench, rising: bool) -> Result<(f64, f64, f64)> {
    let arc = enable_arc(&bench.spec, "GATE");
    let table = ConstraintTable::new(Check::Setup, rising, &[CLOCK_SLEW], &[GATE_SLEW]);
    let name = format!("gate_setup_{}", if rising { "rise" } else { "fall" });
    let (results, _) = constraint::run(&bench.setup, &bench.spec, &bench.cell_deck, &arc, std::slice::from_ref(&table), &name)?;
    let value = results.into_iter().next().context("no table returned")??.values[0][0];
    let log = std::fs::read_to_string(ngspice::worker_folder(&bench.setup.runs).join(format!("{name}.log")))?;
    let records = ngspice::parse(&log, &["relaxed", "relaxed_fall"])?;
    let relaxed = records.iter().find(|record| record.kind == "relaxed").context("no relaxed record")?;
    Ok((value, relaxed.figure("relaxed")?, relaxed.figure("relaxed_fall")?))
}

// GCLK in one run of the sweep
struct Run {
    tlast: f64,
    before: f64,
    peak: f64,
    rise: f64,
    fall: f64,
    end: f64,
}

fn run_figures(block: &Section) -> Result<Run> {
    Ok(Run {
        tlast: figure(block, "tlast")?,
        before: figure(block, "gbefore")?,
        peak: figure(block, "peak")?,
        rise: figure(block, "rise")?,
        fall: figure(block, "fall")?,
        end: figure(block, "gend")?,
    })
}

// Sweep GATE's edge in 1 ps steps about `centre` before one clock pulse
// and return the smallest passing offset, every larger one passing too.
// The rising edge must give a full pulse with both delays within 1.10
// times the relaxed ones, the falling edge must leave GCLK below a tenth
// of VDD.
fn sweep(bench: &Bench, rising: bool, centre: f64) -> Result<(f64, f64, f64)> {
    let setup = &bench.setup;
    let header = &setup.header;
    let vdd = setup.vdd();
    let clock_ramp = full_ramp(header, CLOCK_SLEW, true);
    let clock_start = CLOCK_50 - clock_ramp * header.input_threshold_pct_rise / 100.0;
    let fall_start = clock_start + clock_ramp + CLOCK_HIGH;
    let tstop = fall_start + full_ramp(header, CLOCK_SLEW, false) + TAIL;
    let gate_ramp = full_ramp(header, GATE_SLEW, rising);
    let gate_share = gate_ramp * if rising { header.input_threshold_pct_rise / 100.0 } else { 1.0 - header.input_threshold_pct_fall / 100.0 };
    let relaxed_end = CLOCK_50 - RELAXED_LEAD;
    let (before, after) = if rising { (0.0, vdd) } else { (vdd, 0.0) };
    let clock = pwl(&[(0.0, 0.0), (clock_start, 0.0), (clock_start + clock_ramp, vdd), (fall_start, vdd), (fall_start + full_ramp(header, CLOCK_SLEW, false), 0.0)])?;

    let mut values = deck_values(bench);
    values
        .set("clock_pwl", clock)
        .num("gate_before", before)
        .num("gate_after", after)
        .set("gate_edge", if rising { "rise" } else { "fall" })
        .num("load", LOAD)
        .num("tstep", SWEEP_TSTEP)
        .num("tstop", tstop)
        .num("quiet_at", clock_start)
        .num("fall_start", fall_start)
        .num("relaxed_start", relaxed_end - full_ramp(header, GATE_SLEW, true))
        .num("relaxed_end", relaxed_end)
        .set("steps", step_list())
        .num("clock_50", CLOCK_50)
        .num("centre", centre)
        .num("step_size", STEP_SIZE)
        .num("gate_share", gate_share)
        .num("gate_ramp", gate_ramp)
        .num("vin", vdd * header.input_threshold_pct_rise / 100.0)
        .num("vout", vdd * header.output_threshold_pct_rise / 100.0);
    let log = run_deck(&bench.folder, &format!("sweep_{}", if rising { "rise" } else { "fall" }), &render(SWEEP_TEMPLATE, &values)?)?;
    let names = ["tlast", "offset", "applied", "gbefore", "peak", "rise", "fall", "gend"];
    let sections = sections(&log, &["relaxed", "offset"], &names, "sweep end")?;
    ensure!(sections.first().is_some_and(|block| block.0 == "relaxed"), "the relaxed run printed nothing");

    // the relaxed run gives a full pulse
    let relaxed = run_figures(&sections[0])?;
    ensure!(relaxed.tlast >= tstop * (1.0 - 1e-9), "relaxed run stopped early");
    ensure!(relaxed.before < SETTLED * vdd && relaxed.end < SETTLED * vdd, "GCLK was not low around the relaxed pulse");
    ensure!(relaxed.peak > (1.0 - SETTLED) * vdd, "the relaxed pulse peaked at {:.3} V", relaxed.peak);
    ensure!(relaxed.rise > 0.0 && relaxed.fall > 0.0, "relaxed delays {:e} and {:e}", relaxed.rise, relaxed.fall);

    let mut passes = Vec::new();
    for (offset, block) in steps(&sections[1..], centre, tstop, "GATE before the clock")? {
        let run = run_figures(block)?;
        ensure!(run.before < SETTLED * vdd, "offset {offset:e}: GCLK was {:.3} V before the clock", run.before);
        let pass = if rising {
            run.rise > 0.0 && run.rise <= PUSH_OUT * relaxed.rise && run.fall > 0.0 && run.fall <= PUSH_OUT * relaxed.fall && run.peak >= (1.0 - SETTLED) * vdd && run.end < SETTLED * vdd
        } else {
            run.peak <= SETTLED * vdd
        };
        let delay = |value: f64| if value > 0.0 { format!("{:8.3} ps", value * 1e12) } else { "    none   ".to_string() };
        eprintln!(
            "  offset {:8.3} ps  rise {}  fall {}  peak {:.3} V  {}",
            offset * 1e12,
            delay(run.rise),
            delay(run.fall),
            run.peak,
            if pass { "pass" } else { "fail" }
        );
        passes.push((offset, pass));
    }
    Ok((boundary(&passes)?, relaxed.rise, relaxed.fall))
}

// Both GATE setup values against their own sweeps. The two edges lie far
// more than the agreement apart, so an exchanged edge is caught.
#[test]
fn gate_setup_matches_offset_sweep() -> Result<()> {
    let bench = bench("setup")?;
    let (rise, relaxed_rise, relaxed_fall) = product(&bench, true)?;
    let (fall, _, _) = product(&bench, false)?;
    let (swept_rise, sweep_relaxed_rise, sweep_relaxed_fall) = sweep(&bench, true, rise)?;
    let (swept_fall, _, _) = sweep(&bench, false, fall)?;

    eprintln!("setup_rising GATE of {CELL} at clock slew {CLOCK_SLEW:e} s, GATE slew {GATE_SLEW:e} s");
    eprintln!("  product rise_constraint  {:8.3} ps, swept {:8.3} ps", rise * 1e12, swept_rise * 1e12);
    eprintln!("  product fall_constraint  {:8.3} ps, swept {:8.3} ps", fall * 1e12, swept_fall * 1e12);
    eprintln!("  relaxed CLK to GCLK rise {:8.3} ps product, {:8.3} ps sweep", relaxed_rise * 1e12, sweep_relaxed_rise * 1e12);
    eprintln!("  relaxed CLK to GCLK fall {:8.3} ps product, {:8.3} ps sweep", relaxed_fall * 1e12, sweep_relaxed_fall * 1e12);

    assert!((rise - swept_rise).abs() <= AGREEMENT, "rise: product {rise:e} and sweep {swept_rise:e} differ by more than {AGREEMENT:e}");
    assert!((fall - swept_fall).abs() <= AGREEMENT, "fall: product {fall:e} and sweep {swept_fall:e} differ by more than {AGREEMENT:e}");
    assert!((rise - fall).abs() > 2.0 * AGREEMENT, "rise {rise:e} and fall {fall:e} are too close to tell the edges apart");
    assert!(rise.abs() > 2.0 * AGREEMENT, "setup {rise:e} is too near zero to show a factor of 2");
    std::fs::remove_dir_all(&bench.folder)?;
    Ok(())
}
