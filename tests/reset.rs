// ---------------------------------------------------------------------------
// reset.rs  RESET_B clear, recovery and removal of sdfrtp_2
// ---------------------------------------------------------------------------

use crate::common;
use crate::hand_deck;
use crate::kit_bench;

use std::collections::BTreeMap;
use std::process::Command;

use anyhow::{Context, Result, ensure};

use paceline::cells::{CellSpec, ClockHistory, ConstraintArc, DelayArc};
use paceline::deck::{Values, pwl, render};
use paceline::liberty::write_library;
use paceline::measure::bisect::{Bracket, HALVINGS_PER_WIDENING, Search, about};
use paceline::measure::constraint::{self, ConstraintTable, FIRST_RECOVERY, FIRST_REMOVAL, data_edges, levels};
use paceline::measure::criterion::{Check, Criterion, Levels, Window};
use paceline::measure::delay::{self, DelayPoint, drive, first_clock, table_names};
use paceline::measure::{CellDeck, Setup};

use hand_deck::{AGREEMENT, HALF_STEPS, STEP_SIZE, SWEEP_TSTEP, boundary, deck_values, figure, full_ramp, sections, step_list, steps};
use kit_bench::{Bench, run_deck};
use paceline::ngspice;
use paceline::results::{ArcResult, CellResult, PinResult, Table};
use common::{cell_path, changed, message, printed, record, spec_from};

const CELL: &str    = "sky130_fd_sc_hd__sdfrtp_2";
const CORNER: &str  = "tt_025C_1v80";
const NETLIST: &str = ".subckt sky130_fd_sc_hd__sdfrtp_2 CLK D RESET_B SCD SCE VGND VNB VPB VPWR Q\n.ends\n";

// the plan's criteria: recovery within 1.10 times the relaxed clock-to-Q
// and settled within a tenth of VDD, removal within a tenth of VDD of 0 V
const PUSH_OUT: f64     = 1.10;
const RELAXED_LEAD: f64 = 2e-9;
const SETTLED: f64      = 0.10;

// clock-to-output of the relaxed run in synthetic logs
const RELAXED: f64 = 0.25e-9;

// ---------------------------------------------------------------------------
// Helpers
// ---------------------------------------------------------------------------

fn cell() -> CellSpec {
    CellSpec::load(&cell_path("sdfrtp_2")).unwrap()
}

fn reset_arc(spec: &CellSpec) -> ConstraintArc {
    spec.constraints.iter().find(|arc| arc.pin == "RESET_B").unwrap().variant(0).unwrap()
}

// the first side state under one clock history
fn history_arc(spec: &CellSpec, history: ClockHistory) -> ConstraintArc {
    let arc = spec.constraints.iter().find(|arc| arc.pin == "RESET_B").unwrap();
    let found = (0..arc.variant_count()).map(|index| arc.variant(index).unwrap()).find(|variant| variant.history == history).unwrap();
    assert_eq!(found.side, arc.side_states()[0]);
    found
}

fn clear_arc(spec: &CellSpec) -> DelayArc {
    spec.delays.iter().find(|arc| arc.timing_type == "clear").unwrap().clone()
}

fn cell_deck() -> CellDeck {
    CellDeck { name: CELL.to_string(), netlist_path: "build/kit/sdfrtp_2.sp".into(), netlist: NETLIST.to_string() }
}

fn setup() -> Setup {
    common::setup("reset")
}

// ---------------------------------------------------------------------------
// Description
// ---------------------------------------------------------------------------

#[test]
fn description_holds_the_clear() {
    let spec = cell();
    assert_eq!(spec.ff.as_ref().unwrap().clear.as_deref(), Some("!RESET_B"));
    assert_eq!(spec.clear_pins().unwrap(), ["RESET_B"]);
    assert!(!spec.clear_level("RESET_B").unwrap());
    assert!(!spec.cleared_output("Q").unwrap());
    assert!(spec.clear_level("D").is_err());

    // RESET_B high wherever it is not the pin under test
    for arc in &spec.constraints {
        for state in arc.side_states() {
            if arc.pin == "RESET_B" {
                assert!(!state.contains_key("RESET_B"));
            } else {
                assert_eq!(state.get("RESET_B"), Some(&true), "{} {state:?}", arc.pin);
            }
        }
    }
    let clock = spec.delays.iter().find(|arc| arc.timing_type == "rising_edge").unwrap();
    assert_eq!(clock.side.get("RESET_B"), Some(&true));
}

#[test]
fn bad_reset_descriptions_fail() {
    let cases = [
        ("clear = \"!RESET_B\"\n", ""),
        ("clear = \"!RESET_B\"", "clear = \"!CLK\""),
        ("clear = \"!RESET_B\"", "clear = \"!RST_B\""),
        ("clear = \"!RESET_B\"", "clear = \"!(RESET_B\""),
        ("clear = \"!RESET_B\"", "clear = \"!RESET_B\"\npreset = \"!SET_B\""),
        ("side = { SCE = false, SCD = false, RESET_B = true }", "side = { SCE = false, SCD = false }"),
        ("side = { D = true, SCD = false, RESET_B = true }", "side = { D = true, SCD = false, RESET_B = false }"),
        ("{ SCE = false, SCD = true, RESET_B = true }", "{ SCE = false, SCD = true }"),
        ("timing_sense = \"positive_unate\"", "timing_sense = \"negative_unate\""),
        ("timing_type = \"clear\"\ntiming_sense = \"positive_unate\"\ndata = \"D\"\n", "timing_type = \"clear\"\ntiming_sense = \"positive_unate\"\n"),
        ("data = \"D\"\nside = { SCE = false, SCD = false }", "data = \"D\"\nside = { SCE = false, SCD = false, RESET_B = true }"),
        ("[\"recovery_rising\", \"removal_rising\"]", "[\"setup_rising\", \"removal_rising\"]"),
        ("[\"recovery_rising\", \"removal_rising\"]", "[\"recovery_falling\", \"removal_rising\"]"),
        ("timing_types = [\"setup_rising\", \"hold_rising\"]\nwhen = \"!SCE\"", "timing_types = [\"setup_rising\", \"recovery_rising\"]\nwhen = \"!SCE\""),
        ("pin = \"RESET_B\"\nrelated_pin = \"CLK\"", "pin = \"RESET_B\"\nrelated_pin = \"D\""),
    ];
    for (from, to) in cases {
        let text = changed("sdfrtp_2", from, to);
        assert!(spec_from(&text).is_err(), "{from:?} to {to:?} was accepted");
    }
    spec_from(&std::fs::read_to_string(cell_path("sdfrtp_2")).unwrap()).unwrap();
}

#[test]
fn clear_arc_needs_a_cell_with_a_clear() {
    let arc = "\n[[delay]]\nrelated_pin = \"SCE\"\npin = \"Q\"\ntiming_type = \"clear\"\ntiming_sense = \"positive_unate\"\ndata = \"D\"\nside = { SCD = false }\n";
    let text = std::fs::read_to_string(cell_path("sdfxtp_1")).unwrap() + arc;
    let error = message(spec_from(&text));
    assert!(error.contains("has no clear"), "{error}");
}

// ---------------------------------------------------------------------------
// Drive and tables
// ---------------------------------------------------------------------------

#[test]
fn clear_arc_starts_released_with_q_loaded_high() {
    let spec = cell();
    let found = drive(&spec, &clear_arc(&spec)).unwrap();
    assert_eq!(found.input, "RESET_B");
    assert!(found.start_high);
    assert!(!found.first_rising);
    assert!(!found.both_edges);
    let side: BTreeMap<String, bool> = [("D", true), ("SCD", false), ("SCE", false)].iter().map(|(pin, high)| (pin.to_string(), *high)).collect();
    assert_eq!(found.side, side);
}

#[test]
fn tables_of_each_arc() {
    let spec = cell();
    let clock = spec.delays.iter().find(|arc| arc.timing_type == "rising_edge").unwrap();
    assert_eq!(table_names(&spec, clock).unwrap(), ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]);
    assert_eq!(table_names(&spec, &clear_arc(&spec)).unwrap(), ["cell_fall", "fall_transition"]);
}

// ---------------------------------------------------------------------------
// Levels
// ---------------------------------------------------------------------------

#[test]
fn release_levels_of_both_checks() {
    let spec = cell();
    let arc = reset_arc(&spec);
    for check in [Check::Recovery, Check::Removal] {
        let expected = Levels { preset: false, mid: false, last: true, output_rising: true };
        assert_eq!(levels(&spec, &arc, check, true).unwrap(), expected, "{check:?}");
        let error = message(levels(&spec, &arc, check, false));
        assert!(error.contains("released by a rising edge"), "{error}");
        assert_eq!(data_edges(&spec, &arc, check).unwrap(), [true]);
    }
    let data = spec.constraints.iter().find(|arc| arc.pin == "D").unwrap().variant(0).unwrap();
    assert_eq!(data_edges(&spec, &data, Check::Setup).unwrap(), [true, false]);
}

// the scan arcs keep their levels with RESET_B held high beside them
#[test]
fn scan_arcs_reach_the_storage_node() {
    let spec = cell();
    for arc in spec.constraints.iter().filter(|arc| arc.pin != "RESET_B") {
        for side in 0..arc.side_states().len() {
            let variant = arc.variant(side).unwrap();
            for check in [Check::Setup, Check::Hold] {
                for rising in [true, false] {
                    levels(&spec, &variant, check, rising).unwrap_or_else(|error| panic!("{} {:?}: {error:#}", arc.pin, variant.side));
                }
            }
        }
    }
    let clock = spec.delays.iter().find(|arc| arc.timing_type == "rising_edge").unwrap();
    let found = drive(&spec, clock).unwrap();
    assert_eq!((found.input.as_str(), found.start_high, found.both_edges), ("D", false, true));

    // RESET_B is a DC source in the decks of the other pins
    let data = spec.constraints.iter().find(|arc| arc.pin == "D").unwrap().variant(1).unwrap();
    let text = constraint::render(&setup(), &spec, &cell_deck(), &data, &[ConstraintTable::new(Check::Setup, true, &[0.1e-9], &[0.2e-9])]).unwrap();
    assert!(text.contains("vside_reset_b reset_b 0 1.80000000000e0\n"), "{text}");
    let (text, _) = delay::render(&setup(), &spec, &cell_deck(), clock, &clear_points()).unwrap();
    assert!(text.contains("vside_reset_b reset_b 0 1.80000000000e0\n"), "{text}");
}

#[test]
fn release_that_the_clock_would_not_show_fails() {
    let spec = cell();
    let mut arc = reset_arc(&spec);
    arc.side.insert("D".to_string(), false);
    let error = message(levels(&spec, &arc, Check::Recovery, true));
    assert!(error.contains("cleared level"), "{error}");
}

// ---------------------------------------------------------------------------
// Criteria at their limits
// ---------------------------------------------------------------------------

fn table(check: Check) -> ConstraintTable {
    ConstraintTable::new(check, true, &[0.1e-9], &[0.2e-9])
}

fn criterion(check: Check) -> Criterion {
    let spec = cell();
    Criterion::new(&setup(), check, &levels(&spec, &reset_arc(&spec), check, true).unwrap())
}

fn first_window(check: Check) -> Window {
    let setup = setup();
    let bracket = first_bracket(check);
    constraint::timing(&setup, &table(check), 0, 0).unwrap().window(bracket.pass, bracket.fail, RELAXED).unwrap()
}

#[test]
fn removal_passes_up_to_a_tenth_of_vdd() {
    let criterion = criterion(Check::Removal);
    let window = first_window(Check::Removal);
    let limit = SETTLED * setup().vdd();
    assert!(criterion.judge(&record(&[("peak", limit * (1.0 - 1e-9))]), &window).unwrap());
    assert!(criterion.judge(&record(&[("peak", limit)]), &window).unwrap());
    assert!(!criterion.judge(&record(&[("peak", limit * (1.0 + 1e-9))]), &window).unwrap());
    assert!(criterion.judge(&record(&[("vq", 0.0), ("vend", 0.0)]), &window).is_err());
}

#[test]
fn recovery_passes_up_to_its_push_out() {
    let criterion = criterion(Check::Recovery);
    let window = first_window(Check::Recovery);
    let vdd = setup().vdd();
    let vmid = criterion.vmid;
    let settled = (1.0 - SETTLED) * vdd;
    let judge = |at: f64, vq: f64, vend: f64| criterion.judge(&record(&[("tq", at), ("vq", vq), ("vend", vend)]), &window);

    // Q past its threshold at 1.10 times relaxed, and settled at the end
    assert!(judge(window.check_at, vmid * (1.0 + 1e-9), vdd).unwrap());
    assert!(!judge(window.check_at, vmid * (1.0 - 1e-9), vdd).unwrap());
    assert!(judge(window.check_at, vdd, settled * (1.0 + 1e-9)).unwrap());
    assert!(!judge(window.check_at, vdd, settled * (1.0 - 1e-9)).unwrap());

    // the check time is 1.10 times relaxed after the clock
    assert!((window.check_at - window.clock_50 - PUSH_OUT * RELAXED).abs() < 1e-21);
    let late = window.clock_50 + 1.1001 * RELAXED;
    let error = message(judge(late, vdd, vdd));
    assert!(error.contains("checked at"), "{error}");
    assert!(criterion.judge(&record(&[("peak", 0.0)]), &window).is_err());
}

// ---------------------------------------------------------------------------
// Synthetic constraint logs
// ---------------------------------------------------------------------------

fn first_bracket(check: Check) -> Bracket {
    match check {
        Check::Recovery => FIRST_RECOVERY,
        Check::Removal => FIRST_REMOVAL,
        other => panic!("{other:?} is not a reset check"),
    }
}

// one marker of the log and the figures printed after it, as ngspice
// prints them (1.008652343750e-10)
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

    fn value(&self, name: &str) -> f64 {
        self.figures.iter().find(|(key, _)| *key == name).unwrap().1.parse().unwrap()
    }
}

struct Log {
    blocks: Vec<Block>,
    window: Window,
}

impl Log {
    fn text(&self) -> String {
        let mut lines = vec!["Circuit: * paceline constraint deck for sky130_fd_sc_hd__sdfrtp_2 at tt_025c_1v80".to_string()];
        for block in &self.blocks {
            lines.push(format!("{} 0_0", block.kind));
            for (name, text) in &block.figures {
                lines.push(format!("{name} = {text}"));
            }
        }
        lines.push("deck end".to_string());
        lines.join("\n") + "\n"
    }

    // the nth trial that the deck judged `pass`
    fn trial(&mut self, pass: bool, nth: usize) -> &mut Block {
        self.blocks.iter_mut().filter(|block| block.kind == "trial" && block.value("pass") == f64::from(u8::from(pass))).nth(nth).unwrap()
    }
}

// The deck's search at the first point of a table against the oracle
// offset >= boundary, every trial printing the figures of its verdict.
fn play_table(table: &ConstraintTable, bracket: Bracket, boundary: f64) -> Log {
    let setup = setup();
    let vdd = setup.vdd();
    let timing = constraint::timing(&setup, table, 0, 0).unwrap();
    let mut blocks = vec![Block::new("point"), Block::new("relaxed").with("tlast", timing.relaxed().tstop).with("relaxed", RELAXED)];
    let mut search = Search::new(bracket).unwrap();
    let mut window = None;
    while let Some(offset) = search.next_offset() {
        if search.starts_bracket() {
            let (pass, fail) = search.ends();
            window = Some(timing.window(pass, fail, RELAXED).unwrap());
        }
        let window = window.unwrap();
        let pass = offset >= boundary;
        let trial = Block::new("trial").with("x", offset).with("pass", f64::from(u8::from(pass))).with("ok", 1.0).with("tstop", window.tstop);
        blocks.push(match table.check {
            Check::Removal => trial.with("peak", if pass { 0.002 } else { vdd }),
            _ => trial.with("tq", window.check_at).with("vq", if pass { vdd } else { 0.0 }).with("vend", if pass { vdd } else { 0.0 }),
        });
        search.record(pass).unwrap();
    }
    let (pass, fail) = search.ends();
    blocks.push(Block::new("result").with("state", 1.0).with("p", pass).with("f", fail));
    Log { blocks, window: window.unwrap() }
}

fn play(check: Check, boundary: f64) -> Log {
    play_table(&table(check), first_bracket(check), boundary)
}

fn parse_table(table: &ConstraintTable, log: &Log) -> Result<f64> {
    let spec = cell();
    let (mut values, _) = constraint::parse(&log.text(), &setup(), &spec, &reset_arc(&spec), table)?;
    values.remove(0).remove(0)
}

fn parse(check: Check, log: &Log) -> Result<f64> {
    parse_table(&table(check), log)
}

// boundaries near those of sdfrtp_2: recovery below zero, removal above
const RECOVERY_BOUNDARY: f64 = -66.3e-12;
const REMOVAL_BOUNDARY: f64  = 199.1e-12;

#[test]
fn reset_logs_replay_to_their_boundaries() {
    for (check, boundary) in [(Check::Recovery, RECOVERY_BOUNDARY), (Check::Removal, REMOVAL_BOUNDARY)] {
        let log = play(check, boundary);
        let found = parse(check, &log).unwrap();
        assert!(found >= boundary && found - boundary <= 0.5e-12, "{check:?}: {found:e} against {boundary:e}");
        assert_eq!(log.blocks.iter().filter(|block| block.kind == "trial").count(), 2 + first_bracket(check).halvings as usize);
    }
}

// A bracket about a fitted value 30 ps short of the boundary fails at its
// pass end and widens, and the widened bracket's trials stop later, as for
// setup and hold.
#[test]
fn warm_reset_brackets_widen() {
    for (check, boundary) in [(Check::Recovery, RECOVERY_BOUNDARY), (Check::Removal, REMOVAL_BOUNDARY)] {
        let mut table = table(check);
        table.guesses = Some(vec![vec![boundary - 30e-12]]);
        let bracket = about(boundary - 30e-12).unwrap();
        let log = play_table(&table, bracket, boundary);
        let found = parse_table(&table, &log).unwrap();
        assert!(found >= boundary && found - boundary <= 0.5e-12, "{check:?}: {found:e} against {boundary:e}");

        let trials: Vec<&Block> = log.blocks.iter().filter(|block| block.kind == "trial").collect();
        assert_eq!(trials.len(), 3 + (bracket.halvings + HALVINGS_PER_WIDENING) as usize, "{check:?}");
        assert_eq!([trials[0].value("pass"), trials[1].value("pass"), trials[2].value("pass")], [0.0, 1.0, 0.0], "{check:?}");
        assert!(trials[1].value("tstop") > trials[0].value("tstop"), "{check:?}");

        // a widened trial that kept the first bracket's stop time
        let mut stale = play_table(&table, bracket, boundary);
        let first_stop = printed(trials[0].value("tstop"));
        stale.blocks.iter_mut().filter(|block| block.kind == "trial").nth(1).unwrap().set("tstop", &first_stop);
        let error = message(parse_table(&table, &stale));
        assert!(error.contains("trial 2 stopped at"), "{check:?}: {error}");
    }
}

#[test]
fn removal_trial_peak_past_a_tenth_of_vdd_fails_point() {
    let limit = SETTLED * setup().vdd();

    // just below the limit the deck's pass stands
    let mut log = play(Check::Removal, REMOVAL_BOUNDARY);
    log.trial(true, 1).set("peak", &printed(limit * (1.0 - 1e-9)));
    parse(Check::Removal, &log).unwrap();

    // just above, the figure contradicts it
    let mut log = play(Check::Removal, REMOVAL_BOUNDARY);
    log.trial(true, 1).set("peak", &printed(limit * (1.0 + 1e-9)));
    let error = message(parse(Check::Removal, &log));
    assert!(error.contains("a pass in the deck, but its figures make it a fail"), "{error}");

    // and a failed trial below it
    let mut log = play(Check::Removal, REMOVAL_BOUNDARY);
    log.trial(false, 0).set("peak", &printed(limit * (1.0 - 1e-9)));
    let error = message(parse(Check::Removal, &log));
    assert!(error.contains("a fail in the deck, but its figures make it a pass"), "{error}");
}

#[test]
fn recovery_trial_past_its_push_out_fails_point() {
    let vmid = criterion(Check::Recovery).vmid;

    // Q just past its threshold at 1.10 times relaxed
    let mut log = play(Check::Recovery, RECOVERY_BOUNDARY);
    log.trial(true, 1).set("vq", &printed(vmid * (1.0 + 1e-9)));
    parse(Check::Recovery, &log).unwrap();

    // just short of it, so clock-to-Q is just over 1.10 times relaxed
    let mut log = play(Check::Recovery, RECOVERY_BOUNDARY);
    log.trial(true, 1).set("vq", &printed(vmid * (1.0 - 1e-9)));
    let error = message(parse(Check::Recovery, &log));
    assert!(error.contains("its figures make it a fail"), "{error}");

    // checked later than 1.10 times relaxed
    let mut log = play(Check::Recovery, RECOVERY_BOUNDARY);
    let late = log.window.clock_50 + 1.1001 * RELAXED;
    log.trial(true, 1).set("tq", &printed(late));
    let error = message(parse(Check::Recovery, &log));
    assert!(error.contains("checked at"), "{error}");
}

#[test]
fn missing_or_garbled_trial_figure_fails() {
    // a removal trial without its peak
    let mut log = play(Check::Removal, REMOVAL_BOUNDARY);
    log.trial(true, 0).figures.retain(|(name, _)| *name != "peak");
    let error = message(parse(Check::Removal, &log));
    assert!(error.contains("printed no peak"), "{error}");

    // a recovery trial without its end level
    let mut log = play(Check::Recovery, RECOVERY_BOUNDARY);
    log.trial(false, 0).figures.retain(|(name, _)| *name != "vend");
    let error = message(parse(Check::Recovery, &log));
    assert!(error.contains("printed no vend"), "{error}");

    // a garbled peak fails the whole log
    let mut log = play(Check::Removal, REMOVAL_BOUNDARY);
    log.trial(false, 0).set("peak", "1.8e+00V");
    let error = message(parse(Check::Removal, &log));
    assert!(error.contains("garbled") && error.contains("1.8e+00V"), "{error}");

    // a non-finite peak
    let mut log = play(Check::Removal, REMOVAL_BOUNDARY);
    log.trial(true, 0).set("peak", "nan");
    let error = message(parse(Check::Removal, &log));
    assert!(error.contains("non-finite peak"), "{error}");
}

// ---------------------------------------------------------------------------
// Rendered decks
// ---------------------------------------------------------------------------

fn render_reset(check: Check, data_rising: bool) -> Result<String> {
    let spec = cell();
    let table = ConstraintTable::new(check, data_rising, &[0.1e-9], &[0.2e-9]);
    constraint::render(&setup(), &spec, &cell_deck(), &reset_arc(&spec), &[table])
}

// Recovery and removal: each side state under both clock histories, side
// state first; setup and hold under the preset pulse alone.
#[test]
fn release_checks_run_under_both_clock_histories() {
    let spec = cell();
    let reset = spec.constraints.iter().find(|arc| arc.pin == "RESET_B").unwrap();
    let states = reset.side_states();
    assert_eq!(states.len(), 2);
    assert_eq!(reset.variant_count(), 4);
    let expected = [(0, ClockHistory::Pulsed), (0, ClockHistory::Held), (1, ClockHistory::Pulsed), (1, ClockHistory::Held)];
    for (index, (side, history)) in expected.iter().enumerate() {
        let variant = reset.variant(index).unwrap();
        assert_eq!((&variant.side, variant.history), (&states[*side], *history), "variant {index}");
        assert!(variant.sides.is_empty());
    }
    let error = message(reset.variant(4));
    assert!(error.contains("no variant 4"), "{error}");
    for arc in spec.constraints.iter().filter(|arc| arc.pin != "RESET_B") {
        assert_eq!(arc.histories(), [ClockHistory::Pulsed], "{}", arc.pin);
        assert_eq!(arc.variant_count(), arc.side_states().len(), "{}", arc.pin);
    }
}

// The held deck starts from the operating point with the clock low and has
// no pulse before the measured edge; the pulsed deck has the preset pulse.
#[test]
fn held_clock_decks_have_no_preset_pulse() {
    let spec = cell();
    let table = ConstraintTable::new(Check::Removal, true, &[0.1e-9], &[0.2e-9]);
    let render_with = |history| constraint::render(&setup(), &spec, &cell_deck(), &history_arc(&spec, history), std::slice::from_ref(&table)).unwrap();
    let (pulsed, held) = (render_with(ClockHistory::Pulsed), render_with(ClockHistory::Held));
    assert!(pulsed.contains("alter @vclock[pwl] = [ 0 0 2.00000000000e-10 0 2.20000000000e-10 1.80000000000e0 7.00000000000e-10 1.80000000000e0 7.20000000000e-10 0 $&cs 0 $&ce 1.80000000000e0 ]"), "{pulsed}");
    assert!(held.contains("alter @vclock[pwl] = [ 0 0 $&cs 0 $&ce 1.80000000000e0 ]"), "{held}");
    assert!(held.contains("* clock history: low from the operating point to the measured edge"));
    assert!(pulsed.contains("* clock history: a pulse loads the preset data"));
    assert!(!held.contains("2.20000000000e-10"), "{held}");
}

#[test]
fn reset_decks_judge_by_their_criteria() {
    let recovery = render_reset(Check::Recovery, true).unwrap();
    assert!(recovery.contains("  print x pass ok tstop tq vq vend\n"), "{recovery}");
    assert!(recovery.contains("  let pass = (vq gt 9.00000000000e-1) & (vend gt 1.62000000000e0)\n"), "{recovery}");
    assert!(!recovery.contains("peak"));

    // Q watched from 1 ns, before every release and clock edge
    let removal = render_reset(Check::Removal, true).unwrap();
    assert!(removal.contains("  meas tran peak_v max v(q) from=1.00000000000e-9 to=$&tend\n"), "{removal}");
    assert!(removal.contains("  let pass = peak le 1.80000000000e-1\n"), "{removal}");
    assert!(removal.contains("  print x pass ok tstop peak\n"), "{removal}");
    assert!(!removal.contains("vq"));

    // RESET_B held low through the preset, then released to VDD
    for text in [&recovery, &removal] {
        assert!(text.contains("vside_d d 0 1.80000000000e0\n"));
        assert!(text.contains("alter @vdata[pwl] = [ 0 0 1.00000000000e-9 0 1.02000000000e-9 0 $&t1 0 $&t2 1.80000000000e0 ]"), "{text}");
        assert!(text.contains("meas tran relaxed_at when v(q)=9.00000000000e-1 rise=1"), "{text}");
    }

    for check in [Check::Recovery, Check::Removal] {
        assert!(render_reset(check, false).is_err(), "{check:?}");
    }
}

// ---------------------------------------------------------------------------
// Clear deck
// ---------------------------------------------------------------------------

fn clear_points() -> Vec<DelayPoint> {
    vec![DelayPoint { slew: 0.01e-9, load: 0.5e-15 }, DelayPoint { slew: 0.5e-9, load: 0.32e-12 }]
}

fn clear_deck() -> (String, Vec<f64>) {
    let spec = cell();
    delay::render(&setup(), &spec, &cell_deck(), &clear_arc(&spec), &clear_points()).unwrap()
}

#[test]
fn clear_deck_waits_for_q_to_settle() {
    let (text, tstops) = clear_deck();
    assert!(text.contains("paceline clear deck for sky130_fd_sc_hd__sdfrtp_2"));
    assert!(text.contains("alter @vclock[pwl] = [ 0 0 2.00000000000e-10 0 2.20000000000e-10 1.80000000000e0 7.00000000000e-10 1.80000000000e0 7.20000000000e-10 0 ]"));

    // RESET_B falls once Q has settled after the preset, later for the larger load
    let points = clear_points();
    for (point, start) in points.iter().zip([1.22e-9, 14.0e-9]) {
        assert!((first_clock(point.load) - start).abs() < 1e-12 * start, "{:e}", first_clock(point.load));
    }
    assert!(text.contains("alter @vinput[pwl] = [ 0 1.80000000000e0 1.22000000000e-9 1.80000000000e0 1.23666666667e-9 0 ]"), "{text}");
    assert!(text.contains("alter @vinput[pwl] = [ 0 1.80000000000e0 1.40000000000e-8 1.80000000000e0 1.48333333333e-8 0 ]"), "{text}");
    assert!(text.contains("meas tran level_before_m find v(q) at=1.40000000000e-8"));
    assert!(text.contains("fall=1 td=1.40000000000e-8"));
    assert!((tstops[1] - (14.0e-9 + 0.5e-9 / 0.6 + 13.8e-9)).abs() < 1e-12 * tstops[1]);
}

fn clear_log(points: &[[f64; 5]]) -> String {
    let mut lines = vec!["Circuit: * paceline clear deck for sky130_fd_sc_hd__sdfrtp_2 at tt_025c_1v80".to_string()];
    for (number, figures) in points.iter().enumerate() {
        lines.push(format!("point {number}"));
        lines.push("delay_m             =  1.388457e-10 targ=  1.357179e-09 trig=  1.218333e-09".to_string());
        for (name, value) in ["tlast", "delay", "slew", "level_before", "level_after"].iter().zip(figures) {
            lines.push(format!("{name} = {}", printed(*value)));
        }
    }
    lines.push("deck end".to_string());
    lines.join("\n") + "\n"
}

fn parse_clear(log: &str) -> Result<Vec<delay::Figures>> {
    let spec = cell();
    let (_, tstops) = clear_deck();
    delay::parse(log, &tstops, &drive(&spec, &clear_arc(&spec)).unwrap(), &setup())
}

fn settled_points() -> Vec<[f64; 5]> {
    let (_, tstops) = clear_deck();
    vec![[tstops[0], 138.8e-12, 26.0e-12, 1.7999, 2e-8], [tstops[1], 925.9e-12, 681.4e-12, 1.7998, 5e-9]]
}

#[test]
fn clear_deck_gives_its_two_tables() {
    let figures = parse_clear(&clear_log(&settled_points())).unwrap();
    assert_eq!(figures.len(), 2);
    assert_eq!(figures[1].tables(), ["cell_fall", "fall_transition"]);
    assert_eq!(figures[1].get("cell_fall").unwrap(), 925.9e-12);
    assert_eq!(figures[1].get("fall_transition").unwrap(), 681.4e-12);
    assert!(figures[1].get("cell_rise").is_err());
    assert!(figures[1].get("rise_transition").is_err());
}

#[test]
fn clear_deck_with_q_unsettled_fails() {
    // Q still rising from the preset when RESET_B falls
    let mut points = settled_points();
    points[1][3] = 1.62;
    let error = message(parse_clear(&clear_log(&points)));
    assert!(error.contains("point 1") && error.contains("before the edge, not settled"), "{error}");

    // Q not low by the stop time
    let mut points = settled_points();
    points[0][4] = 0.2;
    let error = message(parse_clear(&clear_log(&points)));
    assert!(error.contains("point 0") && error.contains("by the stop time"), "{error}");

    // a transient that stopped early
    let mut points = settled_points();
    points[1][0] *= 0.9;
    assert!(message(parse_clear(&clear_log(&points))).contains("before its stop time"));

    // a slew that is not positive
    let mut points = settled_points();
    points[0][2] = 0.0;
    assert!(message(parse_clear(&clear_log(&points))).contains("not positive"));
}

#[test]
fn clear_deck_missing_or_garbled_figure_fails() {
    let text = clear_log(&settled_points());
    let missing = text.replacen("slew = ", "slow = ", 1);
    assert!(message(parse_clear(&missing)).contains("printed no slew"));
    let garbled = text.replacen("delay = 1.388", "delay = x1.388", 1);
    assert!(message(parse_clear(&garbled)).contains("garbled"));
    let cut = text.replace("deck end\n", "");
    assert!(message(parse_clear(&cut)).contains("before the deck's last line"));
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

fn arc(pin: &str, related_pin: &str, timing_type: &str, sense: Option<&str>, tables: &[(&str, Table)]) -> ArcResult {
    ArcResult {
        pin: pin.to_string(),
        related_pin: related_pin.to_string(),
        timing_type: timing_type.to_string(),
        timing_sense: sense.map(str::to_string),
        when: None,
        sdf_cond: None,
        tables: tables.iter().map(|(name, table)| (name.to_string(), table.clone())).collect(),
    }
}

// The Liberty writer's sdfxtp_1 case renamed, with tables of round values
// for sdfrtp_2's clock, clear and release arcs.
fn reset_result() -> CellResult {
    let case = crate::root().join("tests/cases/liberty/sdff.json");
    let mut result = CellResult::load(&case).unwrap();
    result.cell = CELL.to_string();
    result.pins = ["CLK", "D", "RESET_B", "SCD", "SCE"].iter().map(|name| PinResult { name: name.to_string(), rise_capacitance: 2e-15, fall_capacitance: 2e-15 }).collect();
    result.arcs = vec![
        arc("Q", "CLK", "rising_edge", Some("non_unate"), &[
            ("cell_rise", delay_table(300e-12)),
            ("rise_transition", delay_table(40e-12)),
            ("cell_fall", delay_table(320e-12)),
            ("fall_transition", delay_table(30e-12)),
        ]),
        arc("Q", "RESET_B", "clear", Some("positive_unate"), &[("cell_fall", delay_table(200e-12)), ("fall_transition", delay_table(35e-12))]),
        arc("RESET_B", "CLK", "recovery_rising", None, &[("rise_constraint", check_table(-70e-12))]),
        arc("RESET_B", "CLK", "removal_rising", None, &[("rise_constraint", check_table(200e-12))]),
    ];
    result
}

fn reset_library(result: CellResult) -> Result<String> {
    write_library(&common::header(), "paceline_case__tt_025C_1v80", &[(cell(), result)], "paceline test")
}

// the timing group of one arc, from its related_pin line to its close
fn timing_group(text: &str, related_pin: &str, timing_type: &str) -> String {
    let lines: Vec<&str> = text.lines().map(str::trim).collect();
    let start = lines
        .windows(2)
        .position(|pair| pair[0] == format!("related_pin : \"{related_pin}\";") && pair[1] == format!("timing_type : {timing_type};"))
        .unwrap_or_else(|| panic!("no {timing_type} from {related_pin}"));
    let mut depth = 1;
    let mut group = Vec::new();
    for line in &lines[start..] {
        depth += line.matches('{').count();
        depth -= line.matches('}').count();
        if depth == 0 {
            break;
        }
        group.push(*line);
    }
    group.join("\n")
}

#[test]
fn liberty_writes_the_clear_and_release_arcs() {
    let text = reset_library(reset_result()).unwrap();
    let ff = text.lines().map(str::trim).skip_while(|line| !line.starts_with("ff (")).take(5).collect::<Vec<_>>();
    assert_eq!(ff, ["ff (\"IQ\", \"IQ_N\") {", "clocked_on : \"CLK\";", "next_state : \"(D&!SCE) | (SCD&SCE)\";", "clear : \"!RESET_B\";", "}"]);

    let clear = timing_group(&text, "RESET_B", "clear");
    assert!(clear.contains("timing_sense : positive_unate;"));
    assert!(clear.contains("cell_fall (") && clear.contains("fall_transition ("));
    assert!(!clear.contains("cell_rise") && !clear.contains("rise_transition"));
    for kind in ["recovery_rising", "removal_rising"] {
        let group = timing_group(&text, "CLK", kind);
        assert!(group.contains("rise_constraint (") && !group.contains("fall_constraint"), "{group}");
    }
    assert!(text.contains("\"-0.070000, -0.060000\""));
}

#[test]
fn liberty_refuses_tables_a_clear_pin_cannot_give() {
    let mut result = reset_result();
    result.arcs[1].tables.insert("cell_rise".to_string(), delay_table(200e-12));
    result.arcs[1].tables.insert("rise_transition".to_string(), delay_table(35e-12));
    let error = message(reset_library(result));
    assert!(error.contains("clear arc from RESET_B to Q"), "{error}");

    let mut result = reset_result();
    result.arcs[2].tables.insert("fall_constraint".to_string(), check_table(-70e-12));
    let error = message(reset_library(result));
    assert!(error.contains("recovery_rising arc"), "{error}");

    let mut result = reset_result();
    let table = result.arcs[3].tables.remove("rise_constraint").unwrap();
    result.arcs[3].tables.insert("fall_constraint".to_string(), table);
    assert!(message(reset_library(result)).contains("removal_rising arc"));

    // a clear arc on a cell without a clear
    let sdff = CellSpec::load(&crate::root().join("tests/cases/liberty/sdff.toml")).unwrap();
    let mut result = CellResult::load(&crate::root().join("tests/cases/liberty/sdff.json")).unwrap();
    result.arcs.push(arc("Q", "SCE", "clear", Some("positive_unate"), &[("cell_fall", delay_table(200e-12)), ("fall_transition", delay_table(35e-12))]));
    let error = format!("{:#}", write_library(&common::header(), "paceline_case__tt_025C_1v80", &[(sdff, result)], "paceline test").unwrap_err());
    assert!(error.contains("has no clear"), "{error}");
}

// OpenSTA reads the clear as a delay arc from RESET_B and the release
// checks against CLK, and looks up the written values.
#[test]
fn opensta_reads_the_reset_arcs() -> Result<()> {
    let folder = std::env::temp_dir().join(format!("paceline-reset-sta-{}", std::process::id()));
    std::fs::create_dir_all(&folder)?;
    std::fs::write(folder.join("case.lib"), reset_library(reset_result())?)?;
    std::fs::write(
        folder.join("top.v"),
        "module top (clk, d, reset_b, scd, sce, q);\n  input clk, d, reset_b, scd, sce;\n  output q;\n  sky130_fd_sc_hd__sdfrtp_2 u1 (.CLK(clk), .D(d), .RESET_B(reset_b), .SCD(scd), .SCE(sce), .Q(q));\nendmodule\n",
    )?;
    std::fs::write(
        folder.join("check.tcl"),
        "read_liberty case.lib\nread_verilog top.v\nlink_design top\nset_input_transition 1.0 [get_ports {clk reset_b}]\nset_load 0.1 [get_ports q]\nreport_dcalc -from u1/RESET_B -to u1/Q -digits 6\nreport_dcalc -from u1/CLK -to u1/RESET_B -digits 6\nreport_dcalc -from u1/CLK -to u1/RESET_B -digits 6 -min\n",
    )?;
    let output = Command::new("sta").args(["-no_init", "-no_splash", "-exit", "check.tcl"]).current_dir(&folder).output().context("sta could not be run")?;
    let report = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    eprintln!("{report}");
    ensure!(output.status.success(), "sta failed");
    for line in report.lines() {
        let lower = line.to_ascii_lowercase();
        ensure!(!lower.contains("warning") && !lower.contains("error"), "sta said: {line}");
    }

    // slew 1.0 ns and load 0.1 pF are index_1[1] and index_2[1]
    let arcs: Vec<&str> = report.split("Arc type: ").skip(1).collect();
    let find = |kind: &str| arcs.iter().find(|part| part.starts_with(kind)).copied().with_context(|| format!("no {kind} arc in the report"));
    let number = |part: &str, label: &str| -> Option<f64> { part.lines().find_map(|line| line.split_once(label)).and_then(|(_, rest)| rest.split_whitespace().next()?.parse().ok()) };
    let clear = find("Reg Set/Clr")?;
    ensure!(clear.contains("RESET_B v -> Q v"), "no falling clear arc:\n{clear}");
    ensure!(!report.contains("RESET_B ^ -> Q"), "a clear arc on the rising edge:\n{report}");
    ensure!(number(clear, "Delay =").is_some_and(|value| (value - 0.26).abs() < 1e-6), "clear delay:\n{clear}");
    ensure!(number(clear, "Slew =").is_some_and(|value| (value - 0.095).abs() < 1e-6), "clear slew:\n{clear}");
    for (kind, expected) in [("recovery", -0.04), ("removal", 0.23)] {
        let part = find(kind)?;
        ensure!(part.contains("CLK ^ -> RESET_B ^"), "{part}");
        ensure!(!part.contains("RESET_B v"), "{part}");
        ensure!(number(part, "Check =").is_some_and(|value| (value - expected).abs() < 1e-6), "{kind}:\n{part}");
    }

    std::fs::remove_dir_all(&folder)?;
    Ok(())
}

// ---------------------------------------------------------------------------
// Product against second simulations
// ---------------------------------------------------------------------------

// point under test, both slews off the CI grid geometric(0.01e-9, 1.5e-9, 4)
const CLOCK_SLEW: f64   = 0.1e-9;
const RELEASE_SLEW: f64 = 0.2e-9;
const LOAD: f64         = 5e-15;

// sweep deck timing: a preset pulse, then one clock edge at CLOCK_50
const PRESET_RISE: f64  = 0.5e-9;
const PRESET_FALL: f64  = 1.5e-9;
const PRESET_EDGE: f64  = 50e-12;
const CLOCK_50: f64     = 5e-9;
const TAIL: f64         = 3e-9;

// clear point: the largest load, where Q settles slowest after the preset;
// the hand deck takes the sweeps' preset pulse and 1 ps steps
const CLEAR_SLEW: f64     = 0.1e-9;
const CLEAR_LOAD: f64     = 0.32e-12;
const FALL_START: f64     = 12e-9;
const CLEAR_TAIL: f64     = 10e-9;
const HAND_STEP: f64      = 1e-12;
const HAND_AGREEMENT: f64 = 1e-12;

const RECOVERY_TEMPLATE: &str = include_str!("cases/reset/recovery_sweep.sp");
const REMOVAL_TEMPLATE: &str  = include_str!("cases/reset/removal_sweep.sp");
const CLEAR_TEMPLATE: &str    = include_str!("cases/reset/clear_delay.sp");

// every test gets its own folder, removed when it passes
fn bench(tag: &str) -> Result<Bench> {
    kit_bench::bench("sdfrtp_2", CORNER, &format!("reset-{tag}"))
}

// Product value of one check at the point under a clock history, and its
// relaxed clock-to-output.
fn product(bench: &Bench, check: Check, history: ClockHistory) -> Result<(f64, f64)> {
    let arc = history_arc(&bench.spec, history);
    let table = ConstraintTable::new(check, true, &[CLOCK_SLEW], &[RELEASE_SLEW]);
    let name = check.timing_type();
    let (results, _) = constraint::run(&bench.setup, &bench.spec, &bench.cell_deck, &arc, std::slice::from_ref(&table), name)?;
    let value = results.into_iter().next().context("no table returned")??.values[0][0];
    let log = std::fs::read_to_string(ngspice::worker_folder(&bench.setup.runs).join(format!("{name}.log")))?;
    let relaxed = ngspice::parse(&log, &["relaxed"])?.iter().find(|record| record.kind == "relaxed").context("no relaxed record")?.figure("relaxed")?;
    Ok((value, relaxed))
}

// Values both sweeps share, and the stop time. The release ramp of each
// step lies `centre` plus the step away from the clock's threshold. Under
// ClockHistory::Held the clock has no preset pulse and its measured edge is
// its first.
fn sweep_values(bench: &Bench, centre: f64, history: ClockHistory) -> Result<(Values, f64)> {
    let header = &bench.setup.header;
    let vdd = bench.setup.vdd();
    let clock_ramp = full_ramp(header, CLOCK_SLEW, true);
    let release_ramp = full_ramp(header, RELEASE_SLEW, true);
    let clock_start = CLOCK_50 - clock_ramp * header.input_threshold_pct_rise / 100.0;
    let tstop = CLOCK_50 + centre.abs() + HALF_STEPS as f64 * STEP_SIZE + release_ramp + TAIL;
    let relaxed_end = CLOCK_50 - RELAXED_LEAD;
    let mut clock = vec![(0.0, 0.0)];
    if history == ClockHistory::Pulsed {
        clock.extend([(PRESET_RISE, 0.0), (PRESET_RISE + PRESET_EDGE, vdd), (PRESET_FALL, vdd), (PRESET_FALL + PRESET_EDGE, 0.0)]);
    }
    clock.extend([(clock_start, 0.0), (clock_start + clock_ramp, vdd)]);
    let mut values = deck_values(bench);
    values
        .set("clock_pwl", pwl(&clock)?)
        .set("clock_rise", if history == ClockHistory::Pulsed { "2" } else { "1" })
        .num("load", LOAD)
        .num("tstep", SWEEP_TSTEP)
        .num("tstop", tstop)
        .num("relaxed_start", relaxed_end - release_ramp)
        .num("relaxed_end", relaxed_end)
        .set("steps", step_list())
        .num("clock_50", CLOCK_50)
        .num("centre", centre)
        .num("step_size", STEP_SIZE)
        .num("release_before", release_ramp * header.input_threshold_pct_rise / 100.0)
        .num("release_ramp", release_ramp)
        .num("vin", vdd * header.input_threshold_pct_rise / 100.0);
    Ok((values, tstop))
}

// Recovery: the release comes `offset` before the clock, and Q must rise
// within 1.10 times the relaxed clock-to-Q and settle high.
fn recovery_sweep(bench: &Bench, centre: f64) -> Result<(f64, f64)> {
    let vdd = bench.setup.vdd();
    let (mut values, tstop) = sweep_values(bench, centre, ClockHistory::Pulsed)?;
    let vout = vdd * bench.setup.header.output_threshold_pct_rise / 100.0;
    let header = &bench.setup.header;
    let clock_start = CLOCK_50 - full_ramp(header, CLOCK_SLEW, true) * header.input_threshold_pct_rise / 100.0;
    values.num("quiet_at", clock_start).num("vout", vout);
    let log = run_deck(&bench.folder, "recovery_sweep", &render(RECOVERY_TEMPLATE, &values)?)?;
    let sections = sections(&log, &["relaxed", "offset"], &["tlast", "offset", "applied", "qbefore", "clock_q", "qend"], "sweep end")?;
    ensure!(sections.first().is_some_and(|block| block.0 == "relaxed"), "the relaxed run printed nothing");

    let relaxed = &sections[0];
    ensure!(figure(relaxed, "tlast")? >= tstop * (1.0 - 1e-9), "relaxed run stopped early");
    ensure!(figure(relaxed, "qbefore")? < SETTLED * vdd, "Q was not low before the clock in the relaxed run");
    ensure!(figure(relaxed, "qend")? > (1.0 - SETTLED) * vdd, "Q did not settle high in the relaxed run");
    let relaxed_q = figure(relaxed, "clock_q")?;
    ensure!(relaxed_q > 0.0, "relaxed clock-to-Q {relaxed_q:e}");

    let mut passes = Vec::new();
    for (offset, block) in steps(&sections[1..], centre, tstop, "release from the clock")? {
        ensure!(figure(block, "qbefore")? < SETTLED * vdd, "offset {offset:e}: Q was not low before the clock");
        let clock_q = figure(block, "clock_q")?;
        let pass = clock_q > 0.0 && clock_q <= PUSH_OUT * relaxed_q && figure(block, "qend")? > (1.0 - SETTLED) * vdd;
        eprintln!("  offset {:8.3} ps  clock-to-Q {:8.3} ps  {}", offset * 1e12, clock_q * 1e12, if pass { "pass" } else { "fail" });
        passes.push((offset, pass));
    }
    Ok((boundary(&passes)?, relaxed_q))
}

// Removal: the release comes `offset` after the clock, and Q must stay
// within a tenth of VDD of 0 V over the whole transient.
fn removal_sweep(bench: &Bench, centre: f64, history: ClockHistory) -> Result<f64> {
    let vdd = bench.setup.vdd();
    let (values, tstop) = sweep_values(bench, centre, history)?;
    let log = run_deck(&bench.folder, "removal_sweep", &render(REMOVAL_TEMPLATE, &values)?)?;
    let sections = sections(&log, &["capture", "offset"], &["tlast", "offset", "applied", "qstart", "qpeak"], "sweep end")?;
    ensure!(sections.first().is_some_and(|block| block.0 == "capture"), "the capture run printed nothing");

    // released long before the clock, the 1 is captured
    let capture = &sections[0];
    ensure!(figure(capture, "tlast")? >= tstop * (1.0 - 1e-9), "capture run stopped early");
    ensure!(figure(capture, "qstart")? < SETTLED * vdd, "Q did not start low");
    ensure!(figure(capture, "qpeak")? > (1.0 - SETTLED) * vdd, "the capture run never took the 1");

    let mut passes = Vec::new();
    for (offset, block) in steps(&sections[1..], centre, tstop, "release from the clock")? {
        ensure!(figure(block, "qstart")? < SETTLED * vdd, "offset {offset:e}: Q did not start low");
        let peak = figure(block, "qpeak")?;
        let pass = peak <= SETTLED * vdd;
        eprintln!("  offset {:8.3} ps  Q peak {:.4} V  {}", offset * 1e12, peak, if pass { "pass" } else { "fail" });
        passes.push((offset, pass));
    }
    boundary(&passes)
}

#[test]
fn recovery_matches_offset_sweep() -> Result<()> {
    let bench = bench("recovery")?;
    let (value, product_relaxed) = product(&bench, Check::Recovery, ClockHistory::Pulsed)?;
    let (swept, sweep_relaxed) = recovery_sweep(&bench, value)?;
    eprintln!("recovery_rising RESET_B of {CELL} at clock slew {CLOCK_SLEW:e} s, release slew {RELEASE_SLEW:e} s");
    eprintln!("  product rise_constraint  {:8.3} ps", value * 1e12);
    eprintln!("  swept rise_constraint    {:8.3} ps", swept * 1e12);
    eprintln!("  relaxed clock-to-Q       {:8.3} ps product, {:8.3} ps sweep", product_relaxed * 1e12, sweep_relaxed * 1e12);
    assert!((value - swept).abs() <= AGREEMENT, "product {value:e} and sweep {swept:e} differ by more than {AGREEMENT:e}");
    // far enough from zero that half or twice the value misses the sweep
    assert!(value.abs() > 2.0 * AGREEMENT, "recovery {value:e} is too near zero to show a factor of 2");
    std::fs::remove_dir_all(&bench.folder)?;
    Ok(())
}

#[test]
fn removal_matches_offset_sweep() -> Result<()> {
    let bench = bench("removal")?;
    let (value, _) = product(&bench, Check::Removal, ClockHistory::Pulsed)?;
    let swept = removal_sweep(&bench, value, ClockHistory::Pulsed)?;
    eprintln!("removal_rising RESET_B of {CELL} after a clock pulse, at clock slew {CLOCK_SLEW:e} s, release slew {RELEASE_SLEW:e} s");
    eprintln!("  product rise_constraint  {:8.3} ps", value * 1e12);
    eprintln!("  swept rise_constraint    {:8.3} ps", swept * 1e12);
    assert!((value - swept).abs() <= AGREEMENT, "product {value:e} and sweep {swept:e} differ by more than {AGREEMENT:e}");
    assert!(value.abs() > 2.0 * AGREEMENT, "removal {value:e} is too near zero to show a factor of 2");
    std::fs::remove_dir_all(&bench.folder)?;
    Ok(())
}

// The clock held low since the operating point leaves two nodes of the
// cell's stacks near 0 V, where a clock pulse leaves them near 1 V, and
// removal is longer: a deck that ignored the history would give the pulsed
// value, more than AGREEMENT away.
#[test]
fn removal_with_the_clock_held_matches_offset_sweep() -> Result<()> {
    let bench = bench("removal-held")?;
    let (value, _) = product(&bench, Check::Removal, ClockHistory::Held)?;
    let swept = removal_sweep(&bench, value, ClockHistory::Held)?;
    eprintln!("removal_rising RESET_B of {CELL} with the clock held low, at clock slew {CLOCK_SLEW:e} s, release slew {RELEASE_SLEW:e} s");
    eprintln!("  product rise_constraint  {:8.3} ps", value * 1e12);
    eprintln!("  swept rise_constraint    {:8.3} ps", swept * 1e12);
    assert!((value - swept).abs() <= AGREEMENT, "product {value:e} and sweep {swept:e} differ by more than {AGREEMENT:e}");
    assert!(value.abs() > 2.0 * AGREEMENT, "removal {value:e} is too near zero to show a factor of 2");
    std::fs::remove_dir_all(&bench.folder)?;
    Ok(())
}

#[test]
fn clear_delay_matches_hand_deck() -> Result<()> {
    let bench = bench("clear")?;
    let setup = &bench.setup;
    let arc = clear_arc(&bench.spec);
    let (figures, _) = delay::run(setup, &bench.spec, &bench.cell_deck, &arc, &[DelayPoint { slew: CLEAR_SLEW, load: CLEAR_LOAD }], "clear")?;
    ensure!(figures.len() == 1, "product gave {} points", figures.len());
    let (product_delay, product_slew) = (figures[0].get("cell_fall")?, figures[0].get("fall_transition")?);

    // hand deck, thresholds from the header
    let header = &setup.header;
    let vdd = setup.vdd();
    let ramp = full_ramp(header, CLEAR_SLEW, false);
    let tstop = FALL_START + CLEAR_TAIL;
    let mut values = deck_values(&bench);
    values
        .set("clock_pwl", pwl(&[(0.0, 0.0), (PRESET_RISE, 0.0), (PRESET_RISE + PRESET_EDGE, vdd), (PRESET_FALL, vdd), (PRESET_FALL + PRESET_EDGE, 0.0)])?)
        .set("reset_pwl", pwl(&[(0.0, vdd), (FALL_START, vdd), (FALL_START + ramp, 0.0)])?)
        .num("load", CLEAR_LOAD)
        .num("tstep", HAND_STEP)
        .num("tstop", tstop)
        .num("tend", tstop - 1e-12)
        .num("edge_start", FALL_START)
        .num("vin", vdd * header.input_threshold_pct_fall / 100.0)
        .num("vout", vdd * header.output_threshold_pct_fall / 100.0)
        .num("vhigh", vdd * header.slew_upper_threshold_pct_fall / 100.0)
        .num("vlow", vdd * header.slew_lower_threshold_pct_fall / 100.0);
    let log = run_deck(&bench.folder, "clear_hand", &render(CLEAR_TEMPLATE, &values)?)?;
    let sections = sections(&log, &["edge"], &["tlast", "qbefore", "qend", "delay", "slew"], "deck end")?;
    ensure!(sections.len() == 1, "the hand deck printed {} edges", sections.len());
    let edge = &sections[0];
    ensure!(figure(edge, "tlast")? >= tstop * (1.0 - 1e-9), "the hand deck stopped early");
    ensure!(figure(edge, "qbefore")? > 0.99 * vdd, "Q was not high before the edge");
    ensure!(figure(edge, "qend")? < 0.01 * vdd, "Q did not settle low");
    let delay = figure(edge, "delay")?;
    let slew = figure(edge, "slew")? / header.slew_derate_from_library;

    eprintln!("{CELL} RESET_B to Q at slew {CLEAR_SLEW:e} s, load {CLEAR_LOAD:e} F");
    eprintln!("  cell_fall        product {:9.3} ps, hand deck {:9.3} ps", product_delay * 1e12, delay * 1e12);
    eprintln!("  fall_transition  product {:9.3} ps, hand deck {:9.3} ps", product_slew * 1e12, slew * 1e12);
    assert!((product_delay - delay).abs() <= HAND_AGREEMENT, "cell_fall {product_delay:e} against {delay:e}");
    assert!((product_slew - slew).abs() <= HAND_AGREEMENT, "fall_transition {product_slew:e} against {slew:e}");
    std::fs::remove_dir_all(&bench.folder)?;
    Ok(())
}
