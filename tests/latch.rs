// ---------------------------------------------------------------------------
// latch.rs  dlxtp_1 description, criterion, decks, Liberty and sweeps
// ---------------------------------------------------------------------------

use crate::common;
use crate::hand_deck;
use crate::kit_bench;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use anyhow::{Context, Result, ensure};

use paceline::cells::{CellKind, CellSpec, ConstraintArc, DataHistory};
use paceline::deck::{Values, pwl, render};
use paceline::liberty::write_library;
use paceline::liberty_read::Header;
use paceline::measure::bisect::{self, Bracket, Search};
use paceline::measure::constraint::{self, ConstraintTable, FIRST_HOLD, FIRST_SETUP, data_edges, levels};
use paceline::measure::criterion::DATA_FLOOR;
use paceline::measure::criterion::{Check, Criterion, HOLD_CLOCK_50, LEAD_WATCH, Levels, Relaxed, Timing, Window};
use paceline::measure::delay::{self, DelayPoint, drive, table_names};
use paceline::measure::latch::{self, after_closing, closing_checks};
use paceline::measure::{CellDeck, Setup, level};
use paceline::ngspice;
use paceline::results::CellResult;

use hand_deck::{AGREEMENT, STEP_SIZE, SWEEP_TSTEP, boundary, deck_values, figure, full_ramp, sections, step_list, steps};
use kit_bench::{Bench, run_deck};
use common::{cell_path, changed, message, printed, record, spec_from};

const CELL: &str    = "sky130_fd_sc_hd__dlxtp_1";
const CORNER: &str  = "tt_025C_1v80";
const NETLIST: &str = ".subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q\n.ends\n";

// latch criterion: D-to-Q within 1.10 times the transparent D-to-Q and Q
// within a tenth of VDD of its new rail at the end, or for hold, Q less
// than a tenth of VDD from the level it held
const PUSH_OUT: f64     = 1.10;
const SETTLED: f64      = 0.10;
const RELAXED_LEAD: f64 = 2e-9;

// transparent D-to-Q of the relaxed runs in synthetic logs
const RELAXED: f64 = 0.28e-9;

// ---------------------------------------------------------------------------
// Helpers
// ---------------------------------------------------------------------------

fn cell() -> CellSpec {
    CellSpec::load(&cell_path("dlxtp_1")).unwrap()
}

fn data_arc() -> ConstraintArc {
    cell().constraints[0].variant(0).unwrap()
}

fn cell_deck() -> CellDeck {
    CellDeck { name: CELL.to_string(), netlist_path: "build/kit/dlxtp_1.sp".into(), netlist: NETLIST.to_string() }
}

fn setup() -> Setup {
    common::setup("latch")
}

// ---------------------------------------------------------------------------
// Description
// ---------------------------------------------------------------------------

#[test]
fn description_holds_the_latch() {
    let spec = cell();
    assert_eq!(spec.kind, CellKind::Latch);
    assert_eq!(spec.clock.as_deref(), Some("GATE"));
    assert_eq!(spec.latch_enable().unwrap(), ("GATE".to_string(), true));
    assert_eq!(closing_checks(&spec).unwrap(), [Check::SetupFalling, Check::HoldFalling]);

    // Q follows D while GATE is high, and the closed latch passes nothing
    let state = |gate: bool, data: bool| BTreeMap::from([("GATE".to_string(), gate), ("D".to_string(), data)]);
    assert!(spec.transparent_output("Q", &state(true, true)).unwrap());
    assert!(!spec.transparent_output("Q", &state(true, false)).unwrap());
    let error = message(spec.transparent_output("Q", &state(false, true)));
    assert!(error.contains("the latch is closed"), "{error}");

    // both delay arcs start from D low and measure both Q edges
    for arc in &spec.delays {
        let found = drive(&spec, arc).unwrap();
        assert_eq!((found.input.as_str(), found.start_high, found.first_rising, found.both_edges), ("D", false, true, true), "{} to Q", arc.related_pin);
        assert_eq!(table_names(&spec, arc).unwrap(), ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]);
    }
    let combinational = spec.delays.iter().find(|arc| arc.timing_type == "combinational").unwrap();
    assert_eq!(combinational.side, BTreeMap::from([("GATE".to_string(), true)]));
}

#[test]
fn bad_latch_descriptions_fail() {
    let cases = [
        // latch group
        ("enable = \"GATE\"", "enable = \"GATE_N\"", "GATE_N"),
        ("enable = \"GATE\"", "enable = \"GATE & D\"", "reads 2 pins"),
        ("data_in = \"D\"", "data_in = \"DATA\"", "data_in DATA"),
        ("data_in = \"D\"", "data_in = \"GATE\"", "data_in GATE"),
        ("iqn = \"IQ_N\"", "iqn = \"IQ\"", "state names"),
        ("iq = \"IQ\"", "iq = \"Q\"", "state names"),
        ("clock = \"GATE\"\n", "", "must be the cell's clock"),
        ("clock = \"GATE\"", "clock = \"D\"", "must be the cell's clock"),
        ("[latch]\niq = \"IQ\"\niqn = \"IQ_N\"\nenable = \"GATE\"\ndata_in = \"D\"\n", "", "no latch group"),
        ("kind = \"latch\"", "kind = \"flip_flop\"", "needs ff and clock"),
        // an enable open while low closes the latch on the rise
        ("enable = \"GATE\"", "enable = \"!GATE\"", "opening edge"),
        // delay arcs
        ("side = { GATE = true }", "side = { GATE = false }", "the latch is closed"),
        ("side = { GATE = true }", "side = { }", "no value for GATE"),
        ("timing_sense = \"positive_unate\"", "timing_sense = \"negative_unate\"", "positive_unate through the open latch, not negative_unate"),
        ("related_pin = \"GATE\"\npin = \"Q\"\ntiming_type = \"rising_edge\"", "related_pin = \"D\"\npin = \"Q\"\ntiming_type = \"rising_edge\"", "opening edge"),
        ("data = \"D\"\n", "", "opening edge"),
        ("related_pin = \"D\"\npin = \"Q\"\ntiming_type = \"combinational\"", "related_pin = \"GATE\"\npin = \"Q\"\ntiming_type = \"combinational\"", "neither D through the open latch"),
        // constraints
        ("pin = \"D\"\nrelated_pin = \"GATE\"\noutput", "pin = \"GATE\"\nrelated_pin = \"D\"\noutput", "not the latch's data_in"),
        ("pin = \"D\"\nrelated_pin = \"GATE\"\noutput", "pin = \"D\"\nrelated_pin = \"D\"\noutput", "not the enable GATE"),
        ("[\"setup_falling\", \"hold_falling\"]", "[\"setup_rising\", \"hold_falling\"]", "closes the latch on its falling edge"),
        ("[\"setup_falling\", \"hold_falling\"]", "[\"setup_falling\", \"hold_rising\"]", "closes the latch on its falling edge"),
        ("[\"setup_falling\", \"hold_falling\"]", "[\"setup_falling\", \"removal_falling\"]", "closes the latch on its falling edge"),
    ];
    for (from, to, expected) in cases {
        let text = changed("dlxtp_1", from, to);
        let error = message(spec_from(&text));
        assert!(error.contains(expected), "{from:?} to {to:?}: {error}");
    }
    spec_from(&std::fs::read_to_string(cell_path("dlxtp_1")).unwrap()).unwrap();

    // a flip-flop takes neither falling checks nor a latch group
    let text = changed("sdfxtp_1", "[\"setup_rising\", \"hold_rising\"]", "[\"setup_falling\", \"hold_rising\"]");
    assert!(message(spec_from(&text)).contains("only a latch is measured against a falling edge"));
    let text = std::fs::read_to_string(cell_path("sdfxtp_1")).unwrap() + "\n[latch]\niq = \"IQ\"\niqn = \"IQ_N\"\nenable = \"CLK\"\ndata_in = \"D\"\n";
    assert!(message(spec_from(&text)).contains("is no latch"));
}

// ---------------------------------------------------------------------------
// Levels
// ---------------------------------------------------------------------------

// GATE is high from the operating point, so the old level of D is already
// in the storage node, and the new one reaches it until the closing edge.
#[test]
fn every_data_edge_reaches_the_storage_node_while_gate_is_high() {
    let spec = cell();
    let arc = data_arc();
    for check in [Check::SetupFalling, Check::HoldFalling] {
        assert_eq!(data_edges(&spec, &arc, check).unwrap(), [true, false]);
        for rising in [true, false] {
            let expected = Levels { preset: !rising, mid: !rising, last: rising, output_rising: rising };
            assert_eq!(levels(&spec, &arc, check, rising).unwrap(), expected, "{check:?} rising {rising}");
        }
    }
    for check in [Check::Setup, Check::Hold, Check::Recovery] {
        let error = message(levels(&spec, &arc, check, true));
        assert!(error.contains("on its falling edge"), "{check:?}: {error}");
    }

    // a flip-flop has no falling checks
    let flop = CellSpec::load(&cell_path("sdfxtp_1")).unwrap();
    let error = message(levels(&flop, &flop.constraints[0].variant(0).unwrap(), Check::SetupFalling, true));
    assert!(error.contains("is a flip-flop"), "{error}");
}

fn render_latch(check: Check, data_slews: &[f64]) -> String {
    let tables = [true, false].map(|rising| ConstraintTable::new(check, rising, &[0.1e-9], data_slews));
    constraint::render(&setup(), &cell(), &cell_deck(), &data_arc(), &tables).unwrap()
}

#[test]
fn decks_hold_gate_high_until_the_closing_edge() {
    for check in [Check::SetupFalling, Check::HoldFalling] {
        let text = render_latch(check, &[0.1e-9, 0.2e-9]);
        assert!(text.contains("* the latch is open from the operating point to its closing edge\n"), "{text}");
        assert!(!text.contains("clock history"));
        assert!(text.contains("vclock gate 0 pwl(0 0 1e-9 0)\nvdata d 0 pwl(0 0 1e-9 0)\n"), "{text}");

        // trials: GATE high from 0 s, falling at each bracket's edge
        assert_eq!(text.matches("    alter @vclock[pwl] = [ 0 1.80000000000e0 $&cs 1.80000000000e0 $&ce 0 ]\n").count(), 4, "{text}");
        assert!(text.contains("    let ce = cs + clock_ramp\n    if ce gt tstop\n      let tstop = ce\n    end\n"), "{text}");

        // D rests at its old level from 0 s until the edge under test
        assert!(text.contains("alter @vdata[pwl] = [ 0 0 1.00000000000e-9 0 1.02000000000e-9 0 $&t1 0 $&t2 1.80000000000e0 ]"), "{text}");
        assert!(text.contains("alter @vdata[pwl] = [ 0 1.80000000000e0 1.00000000000e-9 1.80000000000e0 1.02000000000e-9 1.80000000000e0 $&t1 1.80000000000e0 $&t2 0 ]"), "{text}");

        // every point has its own relaxed run, with GATE high until it falls
        assert_eq!(text.matches("echo \"relaxed ").count(), 4, "{text}");
        let relaxed: Vec<&str> = text.lines().filter(|line| line.starts_with("alter @vclock[pwl] = [ ")).collect();
        assert_eq!(relaxed.len(), 4);
        for line in relaxed {
            let values: Vec<&str> = line.trim_start_matches("alter @vclock[pwl] = [ ").trim_end_matches(" ]").split(' ').collect();
            assert_eq!(&values[..4], ["0", "1.80000000000e0", &values[2], "1.80000000000e0"], "{line}");
            assert_eq!(values[values.len() - 1], "0", "{line}");
            assert_eq!(values.len(), 6, "{line}");
        }
    }

    let setup_deck = render_latch(Check::SetupFalling, &[0.2e-9]);
    assert!(setup_deck.contains("  let tcheck_v = tc + -1.00000000000e0 * x + 1.10000000000e0 * relaxed_v\n"), "{setup_deck}");
    assert!(setup_deck.contains("  let pass = (vq gt 9.00000000000e-1) & (vend gt 1.62000000000e0)\n"), "{setup_deck}");
    assert!(setup_deck.contains("  let pass = (vq lt 9.00000000000e-1) & (vend lt 1.80000000000e-1)\n"), "{setup_deck}");
    assert!(setup_deck.contains("  print x pass ok tstop tcheck vq vend\n"));

    // Q watched from 1 ns, before every data edge
    let hold_deck = render_latch(Check::HoldFalling, &[0.2e-9]);
    assert!(hold_deck.contains("  meas tran peak_v max v(q) from=1.00000000000e-9 to=$&tend\n"), "{hold_deck}");
    assert!(hold_deck.contains("  meas tran peak_v min v(q) from=1.00000000000e-9 to=$&tend\n"), "{hold_deck}");
    assert!(hold_deck.contains("  meas tran vheld_v find v(q) at=1.00000000000e-9\n"), "{hold_deck}");
    assert!(hold_deck.contains("  let pass = abs(peak - vheld) lt 1.80000000000e-1\n"), "{hold_deck}");
    assert!(hold_deck.contains("  print x pass ok tstop vheld peak\n"));
}

// ---------------------------------------------------------------------------
// Windows
// ---------------------------------------------------------------------------

fn ramps(check: Check, clock_ramp: f64) -> Timing {
    Timing { check, clock_ramp, clock_before: 0.5 * clock_ramp, data_ramp: 0.2e-9, data_before: 0.1e-9, data_history: DataHistory::Rested }
}

fn assert_window(found: Window, clock_50: f64, check_at: f64, tstop: f64) {
    for (name, found, expected) in [("clock_50", found.clock_50, clock_50), ("check_at", found.check_at, check_at), ("tstop", found.tstop, tstop)] {
        assert!((found - expected).abs() <= 1e-21, "{name}: {found:e} against {expected:e}");
    }
}

#[test]
fn trials_stop_after_the_last_check_and_the_closing_edge() {
    let relaxed = Relaxed { delay: 0.3e-9, fall: None };

    // Setup bracket (0.2, 0.1) ns: GATE at 1.25 + 0.1 + 0.2 = 1.55 ns, the
    // zero-offset check at 1.88 ns and the latest trial's at 1.78 ns
    let window = latch::window(&ramps(Check::SetupFalling, 0.1e-9), 0.2e-9, 0.1e-9, relaxed).unwrap();
    assert_window(window, 1.55e-9, 1.88e-9, 2.28e-9);

    // a 2.5 ns GATE ramp ends 1.25 ns after its threshold, and the run waits for it
    let window = latch::window(&ramps(Check::SetupFalling, 2.5e-9), 0.2e-9, 0.1e-9, relaxed).unwrap();
    assert_window(window, 2.55e-9, 2.88e-9, 4.3e-9);
    let flop = ramps(Check::Setup, 2.5e-9).window(0.2e-9, 0.1e-9, 0.3e-9).unwrap();
    assert!(flop.tstop < 4.3e-9 - 0.5e-9, "{flop:?}");

    // Hold bracket (0.1, -0.05) ns: the latest data edge 0.1 ns after GATE
    let window = latch::window(&ramps(Check::HoldFalling, 0.1e-9), 0.1e-9, -0.05e-9, relaxed).unwrap();
    assert_window(window, 1.4e-9, 1.73e-9, 2.33e-9);
}

// ---------------------------------------------------------------------------
// Synthetic constraint logs
// ---------------------------------------------------------------------------

// one marker of the log and the figures printed after it, as ngspice
// prints them (1.008652343750e-10)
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
        self.figures.iter_mut().find(|(key, _)| *key == name).unwrap().1 = text.to_string();
    }

    fn value(&self, name: &str) -> f64 {
        self.figures.iter().find(|(key, _)| *key == name).unwrap().1.parse().unwrap()
    }
}

struct Log {
    blocks: Vec<Block>,
}

impl Log {
    fn text(&self) -> String {
        let mut lines = vec![format!("Circuit: * paceline constraint deck for {CELL} at tt_025c_1v80")];
        for block in &self.blocks {
            lines.push(format!("{} {}", block.kind, block.id));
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

fn table(check: Check, rising: bool, data_slews: &[f64]) -> ConstraintTable {
    ConstraintTable::new(check, rising, &[0.1e-9], data_slews)
}

fn first_bracket(check: Check) -> Bracket {
    if after_closing(check) { FIRST_HOLD } else { FIRST_SETUP }
}

// The deck's search over a row against the oracle offset >= boundary. Each
// point prints its own relaxed run, with the point's transparent D-to-Q in
// `relaxed`, and every trial prints the figures of its verdict.
fn play_row(table: &ConstraintTable, boundary: f64, relaxed: &[f64]) -> Log {
    play_row_of(&data_arc(), table, boundary, relaxed)
}

// The same under the arc's own data history.
fn play_row_of(arc: &ConstraintArc, table: &ConstraintTable, boundary: f64, relaxed: &[f64]) -> Log {
    let setup = setup();
    let vdd = setup.vdd();
    let rising = levels(&cell(), arc, table.check, table.data_rising).unwrap().output_rising;
    let (old, new) = (level(!rising, vdd), level(rising, vdd));
    let mut blocks = Vec::new();
    let mut before: Vec<f64> = Vec::new();
    for column in 0..table.data_slews.len() {
        let id = format!("0_{column}");
        let timing = constraint::timing(&setup, table, 0, column).unwrap().with_history(arc.data_history);
        let delay = Relaxed { delay: relaxed[column], fall: None };
        blocks.push(Block::new("point", &id));
        blocks.push(Block::new("relaxed", &id).with("tlast", timing.relaxed().tstop).with("relaxed", relaxed[column]));
        let bracket = if column == 0 { first_bracket(table.check) } else { bisect::warm(bisect::predict(&table.data_slews, &before, column).unwrap()).unwrap() };
        let mut search = Search::new(bracket).unwrap();
        let mut window = None;
        while let Some(offset) = search.next_offset() {
            if search.starts_bracket() {
                let (pass, fail) = search.ends();
                window = Some(latch::window(&timing, pass, fail, delay).unwrap());
            }
            let window = window.unwrap();
            let pass = offset >= boundary;
            let trial = Block::new("trial", &id).with("x", offset).with("pass", f64::from(u8::from(pass))).with("ok", 1.0).with("tstop", window.tstop);
            blocks.push(if after_closing(table.check) {
                trial.with("vheld", old).with("peak", if pass { old } else { new })
            } else {
                let at = window.check_at + table.check.direction() * offset;
                trial.with("tcheck", at).with("vq", if pass { new } else { old }).with("vend", if pass { new } else { old })
            });
            search.record(pass).unwrap();
        }
        let (pass, fail) = search.ends();
        blocks.push(Block::new("result", &id).with("state", 1.0).with("p", pass).with("f", fail));
        before.push(pass);
    }
    Log { blocks }
}

fn play(check: Check, rising: bool) -> Log {
    play_row(&table(check, rising, &[0.2e-9]), boundary_of(check, rising), &[RELAXED])
}

fn parse_row(table: &ConstraintTable, log: &Log) -> Result<Vec<f64>> {
    let (mut values, _) = constraint::parse(&log.text(), &setup(), &cell(), &data_arc(), table)?;
    values.remove(0).into_iter().collect()
}

fn parse(check: Check, rising: bool, log: &Log) -> Result<f64> {
    Ok(parse_row(&table(check, rising, &[0.2e-9]), log)?[0])
}

// boundaries near those of dlxtp_1: setup above zero, hold below
fn boundary_of(check: Check, rising: bool) -> f64 {
    match (after_closing(check), rising) {
        (false, true) => 146.9e-12,
        (false, false) => 71.2e-12,
        (true, true) => -139.7e-12,
        (true, false) => -65.5e-12,
    }
}

const CHECKS: [Check; 2] = [Check::SetupFalling, Check::HoldFalling];

#[test]
fn latch_logs_replay_to_their_boundaries() {
    for check in CHECKS {
        for rising in [true, false] {
            let boundary = boundary_of(check, rising);
            let log = play(check, rising);
            let found = parse(check, rising, &log).unwrap();
            assert!(found >= boundary && found - boundary <= 0.5e-12, "{check:?} rising {rising}: {found:e} against {boundary:e}");
            assert_eq!(log.blocks.iter().filter(|block| block.kind == "trial").count(), 2 + first_bracket(check).halvings as usize);
        }
    }
}

// The second point of a row checks Q against its own transparent D-to-Q,
// not the first point's.
#[test]
fn every_point_takes_its_own_relaxed_run() {
    let slews = [0.1e-9, 0.4e-9];
    for check in CHECKS {
        let table = table(check, true, &slews);
        let boundary = boundary_of(check, true);
        let values = parse_row(&table, &play_row(&table, boundary, &[0.27e-9, 0.31e-9])).unwrap();
        for value in &values {
            assert!(*value >= boundary && value - boundary <= 0.5e-12, "{check:?}: {values:?}");
        }

        // a second point without its relaxed run fails alone
        let mut log = play_row(&table, boundary, &[0.27e-9, 0.31e-9]);
        log.blocks.retain(|block| !(block.kind == "relaxed" && block.id == "0_1"));
        let (values, _) = constraint::parse(&log.text(), &setup(), &cell(), &data_arc(), &table).unwrap();
        assert!(values[0][0].is_ok());
        let error = format!("{:#}", values[0][1].as_ref().unwrap_err());
        assert!(error.contains("point 0_1") && error.contains("no relaxed run"), "{check:?}: {error}");
    }

    // setup trials checked with the first point's D-to-Q
    let table = table(Check::SetupFalling, true, &slews);
    let mut log = play_row(&table, boundary_of(Check::SetupFalling, true), &[0.27e-9, 0.31e-9]);
    log.blocks.iter_mut().find(|block| block.kind == "relaxed" && block.id == "0_1").unwrap().set("relaxed", &printed(0.27e-9));
    let (values, _) = constraint::parse(&log.text(), &setup(), &cell(), &data_arc(), &table).unwrap();
    let error = format!("{:#}", values[0][1].as_ref().unwrap_err());
    assert!(error.contains("stopped at") || error.contains("checked at"), "{error}");
}

// ---------------------------------------------------------------------------
// Criterion at its limits
// ---------------------------------------------------------------------------

fn criterion(check: Check, rising: bool) -> Criterion {
    let spec = cell();
    Criterion::for_cell(&spec, &setup(), check, &levels(&spec, &data_arc(), check, rising).unwrap()).unwrap()
}

fn first_window(check: Check) -> Window {
    let bracket = first_bracket(check);
    let timing = constraint::timing(&setup(), &table(check, true, &[0.2e-9]), 0, 0).unwrap();
    latch::window(&timing, bracket.pass, bracket.fail, Relaxed { delay: RELAXED, fall: None }).unwrap()
}

// Q past its threshold 1.10 times the transparent D-to-Q after D's
// threshold crossing, and within a tenth of VDD of the new rail at the end
#[test]
fn setup_passes_up_to_its_push_out_on_both_edges() {
    let vdd = setup().vdd();
    let window = first_window(Check::SetupFalling);
    let offset = 150e-12;
    let at = window.check_at - offset;
    assert!((window.check_at - window.clock_50 - PUSH_OUT * RELAXED).abs() < 1e-21);
    for rising in [true, false] {
        let criterion = criterion(Check::SetupFalling, rising);
        let (vmid, new) = (criterion.vmid, level(rising, vdd));
        let settled = if rising { (1.0 - SETTLED) * vdd } else { SETTLED * vdd };
        let judge = |at: f64, vq: f64, vend: f64| criterion.judge(&record(&[("x", offset), ("tcheck", at), ("vq", vq), ("vend", vend)]), &window);
        let (past, short) = if rising { (1.0 + 1e-9, 1.0 - 1e-9) } else { (1.0 - 1e-9, 1.0 + 1e-9) };
        assert!(judge(at, vmid * past, new).unwrap(), "rising {rising}");
        assert!(!judge(at, vmid * short, new).unwrap(), "rising {rising}");
        let (inside, outside) = if rising { (settled * (1.0 + 1e-9), settled * (1.0 - 1e-9)) } else { (settled * (1.0 - 1e-9), settled * (1.0 + 1e-9)) };
        assert!(judge(at, new, inside).unwrap(), "rising {rising}");
        assert!(!judge(at, new, outside).unwrap(), "rising {rising}");

        // checked later than 1.10 times the transparent D-to-Q
        let late = window.clock_50 - offset + 1.1001 * RELAXED;
        assert!(message(judge(late, new, new)).contains("checked at"), "rising {rising}");
        assert!(criterion.judge(&record(&[("x", offset), ("vheld", 0.0), ("peak", 0.0)]), &window).is_err());
    }
}

// Q less than a tenth of VDD from the level it held before D moved
#[test]
fn hold_passes_below_a_tenth_of_vdd_on_both_edges() {
    let vdd = setup().vdd();
    let window = first_window(Check::HoldFalling);
    let limit = SETTLED * vdd;
    for rising in [true, false] {
        let criterion = criterion(Check::HoldFalling, rising);
        let held = level(!rising, vdd);
        let towards = if rising { 1.0 } else { -1.0 };
        let judge = |vheld: f64, peak: f64| criterion.judge(&record(&[("x", 0.0), ("vheld", vheld), ("peak", peak)]), &window);
        assert!(judge(held, held + towards * limit * (1.0 - 1e-9)).unwrap(), "rising {rising}");
        assert!(!judge(held, held + towards * limit * (1.0 + 1e-9)).unwrap(), "rising {rising}");

        // measured from the held level, not the rail
        let off_rail = held + towards * 0.05;
        assert!(judge(off_rail, off_rail + towards * limit * (1.0 - 1e-9)).unwrap(), "rising {rising}");
        assert!(!judge(off_rail, held + towards * limit * (1.0 - 1e-9) + towards * 0.06).unwrap(), "rising {rising}");

        // a Q that held no rail is a malformed run
        let error = message(judge(held + towards * limit * 1.5, held + towards * limit * 1.5));
        assert!(error.contains("off its rail"), "rising {rising}: {error}");
        assert!(criterion.judge(&record(&[("x", 0.0), ("tcheck", window.check_at), ("vq", 0.0), ("vend", 0.0)]), &window).is_err());
    }
}

// A deck's verdict that its own figures contradict fails the point, in
// both orders and on both data edges.
#[test]
fn setup_verdict_against_its_figures_fails_point() {
    let vdd = setup().vdd();
    for rising in [true, false] {
        let vmid = criterion(Check::SetupFalling, rising).vmid;
        let (past, short) = if rising { (1.0 + 1e-9, 1.0 - 1e-9) } else { (1.0 - 1e-9, 1.0 + 1e-9) };

        // Q just past its threshold at 1.10 times the transparent D-to-Q
        let mut log = play(Check::SetupFalling, rising);
        log.trial(true, 1).set("vq", &printed(vmid * past));
        parse(Check::SetupFalling, rising, &log).unwrap();

        // just short of it: a pass in the deck that its figures fail
        let mut log = play(Check::SetupFalling, rising);
        log.trial(true, 1).set("vq", &printed(vmid * short));
        let error = message(parse(Check::SetupFalling, rising, &log));
        assert!(error.contains("a pass in the deck, but its figures make it a fail"), "rising {rising}: {error}");

        // a fail in the deck whose figures pass
        let mut log = play(Check::SetupFalling, rising);
        let new = printed(level(rising, vdd));
        log.trial(false, 0).set("vq", &new);
        log.trial(false, 0).set("vend", &new);
        let error = message(parse(Check::SetupFalling, rising, &log));
        assert!(error.contains("a fail in the deck, but its figures make it a pass"), "rising {rising}: {error}");

        // checked later than 1.10 times
        let mut log = play(Check::SetupFalling, rising);
        let at = log.trial(true, 1).value("tcheck");
        log.trial(true, 1).set("tcheck", &printed(at + 0.0001 * RELAXED));
        let error = message(parse(Check::SetupFalling, rising, &log));
        assert!(error.contains("checked at"), "rising {rising}: {error}");
    }
}

#[test]
fn hold_verdict_against_its_figures_fails_point() {
    let vdd = setup().vdd();
    let limit = SETTLED * vdd;
    for rising in [true, false] {
        let held = level(!rising, vdd);
        let towards = if rising { 1.0 } else { -1.0 };

        // just below a tenth of VDD the deck's pass stands
        let mut log = play(Check::HoldFalling, rising);
        log.trial(true, 1).set("peak", &printed(held + towards * limit * (1.0 - 1e-9)));
        parse(Check::HoldFalling, rising, &log).unwrap();

        // just above, the figure contradicts it
        let mut log = play(Check::HoldFalling, rising);
        log.trial(true, 1).set("peak", &printed(held + towards * limit * (1.0 + 1e-9)));
        let error = message(parse(Check::HoldFalling, rising, &log));
        assert!(error.contains("a pass in the deck, but its figures make it a fail"), "rising {rising}: {error}");

        // and a failed trial below it
        let mut log = play(Check::HoldFalling, rising);
        log.trial(false, 0).set("peak", &printed(held + towards * limit * (1.0 - 1e-9)));
        let error = message(parse(Check::HoldFalling, rising, &log));
        assert!(error.contains("a fail in the deck, but its figures make it a pass"), "rising {rising}: {error}");
    }
}

#[test]
fn garbled_or_missing_latch_figure_fails() {
    // a setup trial without its check time, a hold trial without its held level
    let mut log = play(Check::SetupFalling, true);
    log.trial(true, 0).figures.retain(|(name, _)| *name != "tcheck");
    assert!(message(parse(Check::SetupFalling, true, &log)).contains("printed no tcheck"));
    let mut log = play(Check::HoldFalling, false);
    log.trial(false, 0).figures.retain(|(name, _)| *name != "vheld");
    assert!(message(parse(Check::HoldFalling, false, &log)).contains("printed no vheld"));

    // a garbled peak fails the whole log
    let mut log = play(Check::HoldFalling, true);
    log.trial(false, 0).set("peak", "1.8e+00V");
    let error = message(parse(Check::HoldFalling, true, &log));
    assert!(error.contains("garbled") && error.contains("1.8e+00V"), "{error}");

    // a non-finite level, and a non-finite or missing relaxed D-to-Q
    let mut log = play(Check::SetupFalling, false);
    log.trial(true, 0).set("vq", "nan");
    assert!(message(parse(Check::SetupFalling, false, &log)).contains("non-finite vq"));
    let mut log = play(Check::SetupFalling, true);
    log.blocks[1].set("relaxed", "nan");
    assert!(message(parse(Check::SetupFalling, true, &log)).contains("non-finite relaxed"));
    let mut log = play(Check::HoldFalling, true);
    log.blocks.retain(|block| block.kind != "relaxed");
    assert!(message(parse(Check::HoldFalling, true, &log)).contains("no relaxed run"));

    // a trial that never reached its stop time
    let mut log = play(Check::HoldFalling, true);
    log.trial(true, 0).set("ok", "0");
    assert!(message(parse(Check::HoldFalling, true, &log)).contains("did not reach its stop time"));
}

// ---------------------------------------------------------------------------
// Delay decks
// ---------------------------------------------------------------------------

// times and levels of a rendered pwl source
fn pwl_points(text: &str, source: &str) -> Vec<(f64, f64)> {
    let head = format!("alter @{source}[pwl] = [ ");
    let line = text.lines().find(|line| line.starts_with(&head)).unwrap_or_else(|| panic!("no {source} in\n{text}"));
    let numbers: Vec<f64> = line[head.len()..].trim_end_matches(" ]").split(' ').map(|word| word.parse().unwrap()).collect();
    numbers.chunks(2).map(|pair| (pair[0], pair[1])).collect()
}

// GATE opens onto a D that changed while it was low: D rises 0.2 ns before
// the first opening edge and falls 0.2 ns before the second, after the
// latch has closed again. D to Q runs with GATE held high.
#[test]
fn delay_decks_change_d_only_while_the_latch_is_closed() {
    let spec = cell();
    let vdd = setup().vdd();
    let point = [DelayPoint { slew: 0.1e-9, load: 5e-15 }];
    let gate = spec.delays.iter().find(|arc| arc.related_pin == "GATE").unwrap();
    let (text, _) = delay::render(&setup(), &spec, &cell_deck(), gate, &point).unwrap();
    let clock = pwl_points(&text, "vclock");
    let data = pwl_points(&text, "vdata");
    assert_eq!(clock.len(), 11, "{clock:?}");
    assert_eq!(data.len(), 5, "{data:?}");

    // preset pulse, first opening edge, closing, second opening edge
    let (preset_end, first, closed, second) = (clock[4].0, clock[5].0, clock[8].0, clock[9].0);
    assert_eq!(first, delay::first_clock(5e-15));
    assert_eq!([clock[4].1, clock[5].1, clock[6].1, clock[7].1, clock[8].1, clock[9].1, clock[10].1], [0.0, 0.0, vdd, vdd, 0.0, 0.0, vdd]);
    assert!((data[1].0 - (first - 0.2e-9)).abs() < 1e-21 && data[1].0 > preset_end, "{data:?}");
    assert!((data[3].0 - (second - 0.2e-9)).abs() < 1e-21 && data[3].0 > closed, "{data:?}");
    assert_eq!([data[0].1, data[1].1, data[2].1, data[3].1, data[4].1], [0.0, 0.0, vdd, vdd, 0.0]);

    // Q must rest at its rail before each opening edge
    assert!(text.contains(&format!("meas tran level_start_m find v(q) at={}", paceline::deck::spice_number(first))), "{text}");
    assert!(text.contains(&format!("meas tran level_first_m find v(q) at={}", paceline::deck::spice_number(second))), "{text}");

    let through = spec.delays.iter().find(|arc| arc.related_pin == "D").unwrap();
    let (text, _) = delay::render(&setup(), &spec, &cell_deck(), through, &point).unwrap();
    assert!(text.contains("vside_gate gate 0 1.80000000000e0\nvinput d 0 pwl(0 0 1e-9 0)\n"), "{text}");
    let input = pwl_points(&text, "vinput");
    assert_eq!([input[0].1, input[1].1, input[2].1, input[3].1, input[4].1], [0.0, 0.0, vdd, vdd, 0.0]);
}

// ---------------------------------------------------------------------------
// Liberty
// ---------------------------------------------------------------------------

fn case(name: &str) -> PathBuf {
    crate::root().join("tests/cases/latch").join(name)
}

fn latch_library() -> Result<String> {
    let result = CellResult::load(&case("dlxtp.json"))?;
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
fn liberty_writes_the_latch_group_and_arcs() {
    let text = latch_library().unwrap();
    let group: Vec<&str> = text.lines().map(str::trim).skip_while(|line| !line.starts_with("latch (")).take(4).collect();
    assert_eq!(group, ["latch (\"IQ\", \"IQ_N\") {", "enable : \"GATE\";", "data_in : \"D\";", "}"]);
    assert!(!text.contains("ff ("));

    // GATE is the cell's clock pin
    let gate: Vec<&str> = text.lines().map(str::trim).skip_while(|line| *line != "pin (\"GATE\") {").take(3).collect();
    assert_eq!(gate, ["pin (\"GATE\") {", "direction : input;", "clock : true;"]);

    let opening = timing_group(&text, "GATE", "rising_edge");
    assert!(opening.contains("timing_sense : non_unate;") && opening.contains("cell_rise (") && opening.contains("cell_fall ("), "{opening}");
    let through = timing_group(&text, "D", "combinational");
    assert!(through.contains("timing_sense : positive_unate;") && through.contains("rise_transition ("), "{through}");
    for kind in ["setup_falling", "hold_falling"] {
        let check = timing_group(&text, "GATE", kind);
        assert!(check.contains("rise_constraint (") && check.contains("fall_constraint ("), "{check}");
        assert!(!check.contains("timing_sense"), "{check}");
    }
    assert!(text.contains("\"-0.140000, -0.150000\""), "{text}");
}

// A missing tool fails the test, because a check that cannot run is no check.
fn run_tool(tool: &str, arguments: &[&str], folder: &Path) -> Result<(Output, String)> {
    let output = Command::new(tool).args(arguments).current_dir(folder).output().with_context(|| format!("{tool} could not be run"))?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    Ok((output, text))
}

fn quiet(tool: &str, report: &str) -> Result<()> {
    for line in report.lines() {
        let lower = line.to_ascii_lowercase();
        ensure!(!lower.contains("warning") && !lower.contains("error"), "{tool} said: {line}");
    }
    Ok(())
}

// The case tables at index_1[1] and index_2[1], where OpenSTA reads them
// without interpolation.
fn case_value(result: &CellResult, pin: &str, related_pin: &str, timing_type: &str, table: &str) -> Result<f64> {
    let arc = result.arcs.iter().find(|arc| arc.pin == pin && arc.related_pin == related_pin && arc.timing_type == timing_type).with_context(|| format!("no {timing_type} arc"))?;
    Ok(arc.tables.get(table).with_context(|| format!("no {table}"))?.values[1][1] * 1e9)
}

#[test]
fn opensta_and_yosys_read_the_latch() -> Result<()> {
    let folder = std::env::temp_dir().join(format!("paceline-latch-liberty-{}", std::process::id()));
    std::fs::create_dir_all(&folder)?;
    std::fs::write(folder.join("case.lib"), latch_library()?)?;
    std::fs::write(folder.join("top.v"), format!("module top (d, gate, q);\n  input d, gate;\n  output q;\n  {CELL} u1 (.D(d), .GATE(gate), .Q(q));\nendmodule\n"))?;
    std::fs::write(
        folder.join("check.tcl"),
        "read_liberty case.lib\nread_verilog top.v\nlink_design top\nset_input_transition 1.0 [get_ports {d gate}]\nset_load 0.1 [get_ports q]\nputs \"== opening\"\nreport_dcalc -from u1/GATE -to u1/Q -digits 6\nputs \"== through\"\nreport_dcalc -from u1/D -to u1/Q -digits 6\nputs \"== setup\"\nreport_dcalc -from u1/GATE -to u1/D -digits 6\nputs \"== hold\"\nreport_dcalc -from u1/GATE -to u1/D -digits 6 -min\n",
    )?;
    let (output, report) = run_tool("sta", &["-no_init", "-no_splash", "-exit", "check.tcl"], &folder)?;
    eprintln!("{report}");
    ensure!(output.status.success(), "sta failed");
    quiet("sta", &report)?;

    // slew 1.0 ns and load 0.1 pF are index_1[1] and index_2[1]
    let result = CellResult::load(&case("dlxtp.json"))?;
    let part = |from: &str, to: &str| -> Result<String> {
        let start = report.find(&format!("== {from}")).with_context(|| format!("no {from} part"))?;
        let rest = &report[start..];
        Ok(match rest.find(&format!("== {to}")) {
            Some(end) => rest[..end].to_string(),
            None => rest.to_string(),
        })
    };
    let number = |text: &str, arc: &str, label: &str| -> Result<f64> {
        let start = text.find(arc).with_context(|| format!("no arc {arc} in\n{text}"))?;
        text[start..].lines().find_map(|line| line.split_once(label)).and_then(|(_, rest)| rest.split_whitespace().next()?.parse().ok()).with_context(|| format!("no {label} after {arc}"))
    };
    let lookups = [
        ("opening", "through", "GATE ^ -> Q ^", "Delay =", case_value(&result, "Q", "GATE", "rising_edge", "cell_rise")?),
        ("opening", "through", "GATE ^ -> Q v", "Delay =", case_value(&result, "Q", "GATE", "rising_edge", "cell_fall")?),
        ("through", "setup", "D ^ -> Q ^", "Delay =", case_value(&result, "Q", "D", "combinational", "cell_rise")?),
        ("through", "setup", "D v -> Q v", "Delay =", case_value(&result, "Q", "D", "combinational", "cell_fall")?),
        ("through", "setup", "D v -> Q v", "Slew =", case_value(&result, "Q", "D", "combinational", "fall_transition")?),
        ("setup", "hold", "GATE v -> D ^", "Check =", case_value(&result, "D", "GATE", "setup_falling", "rise_constraint")?),
        ("setup", "hold", "GATE v -> D v", "Check =", case_value(&result, "D", "GATE", "setup_falling", "fall_constraint")?),
        ("hold", "end", "GATE v -> D ^", "Check =", case_value(&result, "D", "GATE", "hold_falling", "rise_constraint")?),
        ("hold", "end", "GATE v -> D v", "Check =", case_value(&result, "D", "GATE", "hold_falling", "fall_constraint")?),
    ];
    for (from, to, arc, label, expected) in lookups {
        let found = number(&part(from, to)?, arc, label)?;
        eprintln!("{from:8} {arc:14} {label:8} {found:9.6} ns, table {expected:9.6} ns");
        ensure!((found - expected).abs() < 1e-6, "{from} {arc} {label} {found}, expected {expected}");
    }
    ensure!(!part("opening", "through")?.contains("GATE v"), "an arc on GATE's falling edge:\n{report}");

    // Yosys reads the cell as a black box
    let (output, report) = run_tool("yosys", &["-p", "read_liberty -lib case.lib"], &folder)?;
    eprintln!("{report}");
    ensure!(output.status.success(), "yosys failed");
    ensure!(report.contains("Imported 1 cell types"), "yosys imported no cell");
    quiet("yosys", &report)?;

    std::fs::remove_dir_all(&folder)?;
    Ok(())
}

// ---------------------------------------------------------------------------
// Data histories
// ---------------------------------------------------------------------------

fn lead_arc() -> ConstraintArc {
    let spec = cell();
    spec.check_variant(&spec.constraints[0], "hold_falling", 1).unwrap()
}

#[test]
fn hold_alone_is_measured_under_both_data_histories() {
    let spec = cell();
    let arc = &spec.constraints[0];
    let histories = |timing_type: &str| spec.check_variants(arc, timing_type).unwrap().iter().map(|variant| variant.data_history).collect::<Vec<_>>();
    assert_eq!(histories("hold_falling"), [DataHistory::Rested, DataHistory::Lead]);
    assert_eq!(histories("setup_falling"), [DataHistory::Rested]);
    assert_eq!(lead_arc(), ConstraintArc { data_history: DataHistory::Lead, ..data_arc() });
    assert!(message(spec.check_variant(arc, "hold_falling", 2)).contains("has no variant 2"));
    assert!(message(spec.check_variants(arc, "hold_rising")).contains("has no hold_rising"));

    // a flip-flop's hold and a clear's removal keep D at rest
    let flop = CellSpec::load(&cell_path("sdfxtp_1")).unwrap();
    let data = flop.constraints.iter().find(|arc| arc.pin == "D").unwrap();
    let variants = flop.check_variants(data, "hold_rising").unwrap();
    assert_eq!(variants.len(), data.variant_count());
    assert!(variants.iter().all(|variant| variant.data_history == DataHistory::Rested));
    let reset = CellSpec::load(&cell_path("sdfrtp_2")).unwrap();
    let clear = reset.constraints.iter().find(|arc| arc.pin == "RESET_B").unwrap();
    let variants = reset.check_variants(clear, "removal_rising").unwrap();
    assert_eq!(variants.len(), 4);
    for (index, variant) in variants.iter().enumerate() {
        assert_eq!(*variant, clear.variant(index).unwrap());
    }
}

#[test]
fn lead_trials_start_from_the_new_level() {
    let spec = cell();
    for rising in [true, false] {
        let found = levels(&spec, &lead_arc(), Check::HoldFalling, rising).unwrap();
        assert_eq!(found, Levels { preset: rising, mid: !rising, last: rising, output_rising: rising });
        assert_eq!(levels(&spec, &data_arc(), Check::HoldFalling, rising).unwrap(), Levels { preset: !rising, ..found });
    }
    let error = message(levels(&spec, &lead_arc(), Check::SetupFalling, true));
    assert!(error.contains("setup_falling of D is measured with D at rest only"), "{error}");

    // no other kind takes a data history
    for (name, pin, check) in [("sdfxtp_1", "D", Check::Hold), ("sdlclkp_4", "GATE", Check::Hold)] {
        let other = CellSpec::load(&cell_path(name)).unwrap();
        let arc = other.constraints.iter().find(|arc| arc.pin == pin).unwrap().variant(0).unwrap();
        let error = message(levels(&other, &ConstraintArc { data_history: DataHistory::Lead, ..arc }, check, true));
        assert!(error.contains("has no data history but D at rest"), "{name}: {error}");
    }
}

// Under the lead the closing edge keeps the hold's 4 ns floor, and a trial's
// data edge starts no sooner than LEAD_WATCH, where Q's held level is read.
#[test]
fn lead_trials_keep_the_hold_floor() {
    let relaxed = Relaxed { delay: 0.3e-9, fall: None };
    let rested = ramps(Check::HoldFalling, 0.1e-9);
    let lead = rested.with_history(DataHistory::Lead);
    assert_eq!((lead.clock_floor(), lead.data_floor()), (HOLD_CLOCK_50, LEAD_WATCH));
    assert_eq!((rested.clock_floor(), rested.data_floor()), (1.3e-9 + 0.05e-9, DATA_FLOOR));
    let (of_lead, of_rested) = (lead.relaxed(), rested.relaxed());
    assert_eq!((of_lead.clock_50, of_lead.tstop), (of_rested.clock_50, of_rested.tstop));

    // the earliest data edge at LEAD_WATCH exactly, and 10 ps before it;
    // the latest trial is checked 0.33 ns after its edge at 0.1 ns
    let window = latch::window(&lead, 0.1e-9, -1.9e-9, relaxed).unwrap();
    assert_window(window, 4.0e-9, 4.33e-9, 4.93e-9);
    let window = latch::window(&lead, 0.1e-9, -1.91e-9, relaxed).unwrap();
    assert!((window.clock_50 - 4.01e-9).abs() <= 1e-21, "{window:?}");
    let window = latch::window(&rested, 0.1e-9, -1.9e-9, relaxed).unwrap();
    assert!((window.clock_50 - 3.25e-9).abs() <= 1e-21, "{window:?}");
}

#[test]
fn lead_decks_move_d_to_the_held_level_before_the_trials() {
    let tables = [true, false].map(|rising| ConstraintTable::new(Check::HoldFalling, rising, &[0.1e-9], &[0.2e-9]));
    let text = constraint::render(&setup(), &cell(), &cell_deck(), &lead_arc(), &tables).unwrap();
    assert!(text.contains("* the latch is open from the operating point to its closing edge\n* data history: D at the new level from the operating point, at the held level from 1e-9 s\n"), "{text}");
    assert!(text.contains("  alter @vdata[pwl] = [ 0 1.80000000000e0 1.00000000000e-9 1.80000000000e0 1.02000000000e-9 0 $&t1 0 $&t2 1.80000000000e0 ]\n"), "{text}");
    assert!(text.contains("  alter @vdata[pwl] = [ 0 0 1.00000000000e-9 0 1.02000000000e-9 1.80000000000e0 $&t1 1.80000000000e0 $&t2 0 ]\n"), "{text}");
    assert_eq!(text.matches("    let tc = 4.00000000000e-9\n").count(), 2, "{text}");
    assert_eq!(text.matches("      let tc = 2.00000000000e-9 + before - early\n").count(), 2, "{text}");
    assert!(text.contains("  meas tran vheld_v find v(q) at=2.00000000000e-9\n"), "{text}");
    assert!(text.contains("  meas tran peak_v max v(q) from=2.00000000000e-9 to=$&tend\n"), "{text}");

    // the relaxed runs are those of D at rest
    let rested = constraint::render(&setup(), &cell(), &cell_deck(), &data_arc(), &tables).unwrap();
    assert!(rested.contains("* data history: D at rest from the operating point\n"), "{rested}");
    let relaxed = |deck: &str| deck.lines().filter(|line| line.starts_with("alter @v")).map(str::to_string).collect::<Vec<_>>();
    assert_eq!(relaxed(&text), relaxed(&rested));
    assert_eq!(relaxed(&text).len(), 4);
}

// A lead log replays under the lead's floors and no other.
#[test]
fn lead_logs_replay_with_their_own_floors() {
    for rising in [true, false] {
        let table = table(Check::HoldFalling, rising, &[0.2e-9, 0.4e-9]);
        let boundary = boundary_of(Check::HoldFalling, rising);
        let log = play_row_of(&lead_arc(), &table, boundary, &[RELAXED, RELAXED]);
        let (values, _) = constraint::parse(&log.text(), &setup(), &cell(), &lead_arc(), &table).unwrap();
        for value in &values[0] {
            let value = *value.as_ref().unwrap();
            assert!(value >= boundary && value - boundary <= 0.5e-12, "rising {rising}: {value:e}");
        }
        let error = message(parse_row(&table, &log));
        assert!(error.contains("stopped at"), "rising {rising}: {error}");
    }
}

// ---------------------------------------------------------------------------
// Product against offset sweeps
// ---------------------------------------------------------------------------

// point under test, both slews off the CI grid geometric(0.01e-9, 1.5e-9, 4)
const GATE_SLEW: f64 = 0.1e-9;
const DATA_SLEW: f64 = 0.2e-9;
const LOAD: f64      = 5e-15;

// sweep deck timing: GATE falls once, its threshold at GATE_50
const GATE_50: f64     = 5e-9;
const QUIET_AT: f64    = 1e-9;
const TAIL: f64        = 3e-9;

const SETUP_TEMPLATE: &str = include_str!("cases/latch/setup_sweep.sp");
const HOLD_TEMPLATE: &str  = include_str!("cases/latch/hold_sweep.sp");

// every test gets its own folder, removed when it passes
fn bench(tag: &str) -> Result<Bench> {
    kit_bench::bench("dlxtp_1", CORNER, &format!("latch-{tag}"))
}

// Product values of one check at the point, rise then fall, from one deck,
// and the transparent D-to-Q of each table's relaxed run.
fn product(bench: &Bench, check: Check) -> Result<([f64; 2], [f64; 2])> {
    let arc = bench.spec.constraints[0].variant(0)?;
    let tables = [true, false].map(|rising| ConstraintTable::new(check, rising, &[GATE_SLEW], &[DATA_SLEW]));
    let name = check.timing_type();
    let (results, _) = constraint::run(&bench.setup, &bench.spec, &bench.cell_deck, &arc, &tables, name)?;
    ensure!(results.len() == 2, "product gave {} tables", results.len());
    let mut values = [0.0; 2];
    for (slot, result) in values.iter_mut().zip(results) {
        *slot = result?.values[0][0];
    }
    let log = std::fs::read_to_string(ngspice::worker_folder(&bench.setup.runs).join(format!("{name}.log")))?;
    let records = ngspice::parse(&log, &["relaxed"])?;
    let mut relaxed = [0.0; 2];
    for (slot, id) in relaxed.iter_mut().zip(["t0 0_0", "t1 0_0"]) {
        *slot = records.iter().find(|record| record.kind == "relaxed" && record.id == id).with_context(|| format!("no relaxed run of {id}"))?.figure("relaxed")?;
    }
    Ok((values, relaxed))
}

// Full ramp of a slew index and its share before the input threshold.
fn ramp(header: &Header, slew: f64, rising: bool) -> (f64, f64) {
    let threshold = if rising { header.input_threshold_pct_rise } else { 100.0 - header.input_threshold_pct_fall };
    let full = full_ramp(header, slew, rising);
    (full, full * threshold / 100.0)
}

// Values both sweeps share for the data edge `rising`, and the stop time.
fn sweep_values(bench: &Bench, rising: bool, centre: f64) -> Result<(Values, f64)> {
    let setup = &bench.setup;
    let header = &setup.header;
    let vdd = setup.vdd();
    let (gate_ramp, gate_before) = ramp(header, GATE_SLEW, false);
    let (data_ramp, data_before) = ramp(header, DATA_SLEW, rising);
    let gate_start = GATE_50 - gate_before;
    let tstop = GATE_50 + gate_ramp + TAIL;
    let relaxed_end = GATE_50 - RELAXED_LEAD;
    let input_pct = if rising { header.input_threshold_pct_rise } else { header.input_threshold_pct_fall };
    let mut values = deck_values(bench);
    values
        .set("gate_pwl", pwl(&[(0.0, vdd), (gate_start, vdd), (gate_start + gate_ramp, 0.0)])?)
        .num("d_old", level(!rising, vdd))
        .num("d_new", level(rising, vdd))
        .num("load", LOAD)
        .num("tstep", SWEEP_TSTEP)
        .num("tstop", tstop)
        .num("relaxed_start", relaxed_end - data_ramp)
        .num("relaxed_end", relaxed_end)
        .set("steps", step_list())
        .num("gate_50", GATE_50)
        .num("centre", centre)
        .num("step_size", STEP_SIZE)
        .num("data_before", data_before)
        .num("data_ramp", data_ramp)
        .num("vin", vdd * input_pct / 100.0)
        .num("vgate", vdd * header.input_threshold_pct_fall / 100.0)
        .set("d_edge", if rising { "rise" } else { "fall" });
    Ok((values, tstop))
}

fn near(volts: f64, high: bool, vdd: f64) -> bool {
    if high { volts > (1.0 - SETTLED) * vdd } else { volts < SETTLED * vdd }
}

// Setup: D moves `offset` before GATE's threshold, and Q must cross its
// threshold within 1.10 times the transparent D-to-Q of the relaxed run and
// end within a tenth of VDD of the new rail, 3 ns after GATE has fallen.
fn setup_sweep(bench: &Bench, rising: bool, centre: f64) -> Result<(f64, f64)> {
    let vdd = bench.setup.vdd();
    let header = &bench.setup.header;
    let (mut values, tstop) = sweep_values(bench, rising, centre)?;
    let vout = vdd * if rising { header.output_threshold_pct_rise } else { header.output_threshold_pct_fall } / 100.0;
    values
        .num("vout", vout)
        .set("q_edge", if rising { "rise" } else { "fall" })
        .set("q_old_side", if rising { "lt" } else { "gt" })
        .set("q_new_side", if rising { "gt" } else { "lt" })
        .num("quiet_at", QUIET_AT);
    let name = format!("setup_sweep_{}", if rising { "rise" } else { "fall" });
    let log = run_deck(&bench.folder, &name, &render(SETUP_TEMPLATE, &values)?)?;
    let sections = sections(&log, &["relaxed", "offset"], &["tlast", "offset", "applied", "qbefore", "d_q", "qend"], "sweep end")?;
    ensure!(sections.first().is_some_and(|block| block.0 == "relaxed"), "the relaxed run printed nothing");

    let relaxed = &sections[0];
    ensure!(figure(relaxed, "tlast")? >= tstop * (1.0 - 1e-9), "relaxed run stopped early");
    ensure!(near(figure(relaxed, "qbefore")?, !rising, vdd), "Q was not at its old rail before D moved in the relaxed run");
    ensure!(near(figure(relaxed, "qend")?, rising, vdd), "Q did not settle at its new rail in the relaxed run");
    let relaxed_d_q = figure(relaxed, "d_q")?;
    ensure!(relaxed_d_q > 0.0, "transparent D-to-Q {relaxed_d_q:e}");

    let mut passes = Vec::new();
    for (offset, block) in steps(&sections[1..], centre, tstop, "D from GATE")? {
        ensure!(near(figure(block, "qbefore")?, !rising, vdd), "offset {offset:e}: Q was not at its old rail before D moved");
        let d_q = figure(block, "d_q")?;
        let pass = d_q > 0.0 && d_q <= PUSH_OUT * relaxed_d_q && near(figure(block, "qend")?, rising, vdd);
        let shown = if d_q > 0.0 { format!("{:8.3} ps", d_q * 1e12) } else { "    none   ".to_string() };
        eprintln!("  offset {:8.3} ps  D-to-Q {shown}  final Q {:.3} V  {}", offset * 1e12, figure(block, "qend")?, if pass { "pass" } else { "fail" });
        passes.push((offset, pass));
    }
    Ok((boundary(&passes)?, relaxed_d_q))
}

// Hold: D moves `offset` after GATE's threshold, and Q must stay less than
// a tenth of VDD from its level at 0 s over the whole transient.
fn hold_sweep(bench: &Bench, rising: bool, centre: f64) -> Result<f64> {
    let vdd = bench.setup.vdd();
    let (mut values, tstop) = sweep_values(bench, rising, centre)?;
    values.set("extreme", if rising { "vecmax" } else { "vecmin" });
    let name = format!("hold_sweep_{}", if rising { "rise" } else { "fall" });
    let log = run_deck(&bench.folder, &name, &render(HOLD_TEMPLATE, &values)?)?;
    let sections = sections(&log, &["capture", "offset"], &["tlast", "offset", "applied", "qheld", "qpeak", "qend"], "sweep end")?;
    ensure!(sections.first().is_some_and(|block| block.0 == "capture"), "the capture run printed nothing");

    // D moved long before GATE fell, so Q takes it
    let capture = &sections[0];
    ensure!(figure(capture, "tlast")? >= tstop * (1.0 - 1e-9), "capture run stopped early");
    ensure!(near(figure(capture, "qheld")?, !rising, vdd), "Q did not start at its old rail");
    ensure!(near(figure(capture, "qend")?, rising, vdd), "the capture run never took the new level");

    let mut passes = Vec::new();
    for (offset, block) in steps(&sections[1..], centre, tstop, "D from GATE")? {
        let held = figure(block, "qheld")?;
        ensure!(near(held, !rising, vdd), "offset {offset:e}: Q did not start at its old rail");
        let peak = figure(block, "qpeak")?;
        let pass = (peak - held).abs() < SETTLED * vdd;
        eprintln!("  offset {:8.3} ps  Q furthest {:.4} V  {}", offset * 1e12, peak, if pass { "pass" } else { "fail" });
        passes.push((offset, pass));
    }
    boundary(&passes)
}

#[test]
fn setup_matches_offset_sweeps_on_both_edges() -> Result<()> {
    let bench = bench("setup")?;
    let (values, relaxed) = product(&bench, Check::SetupFalling)?;
    let mut swept = [0.0; 2];
    for (index, rising) in [true, false].into_iter().enumerate() {
        let (value, sweep_relaxed) = setup_sweep(&bench, rising, values[index])?;
        eprintln!("  transparent D-to-Q {:8.3} ps product, {:8.3} ps sweep", relaxed[index] * 1e12, sweep_relaxed * 1e12);
        swept[index] = value;
    }
    eprintln!("setup_falling D of {CELL} at GATE slew {GATE_SLEW:e} s, data slew {DATA_SLEW:e} s");
    eprintln!("  product rise_constraint  {:8.3} ps, swept {:8.3} ps", values[0] * 1e12, swept[0] * 1e12);
    eprintln!("  product fall_constraint  {:8.3} ps, swept {:8.3} ps", values[1] * 1e12, swept[1] * 1e12);
    for index in 0..2 {
        assert!((values[index] - swept[index]).abs() <= AGREEMENT, "product {:e} and sweep {:e} differ by more than {AGREEMENT:e}", values[index], swept[index]);
    }
    // rise and fall far enough apart that exchanging them misses the sweeps
    assert!((values[0] - values[1]).abs() > 2.0 * AGREEMENT, "rise {:e} and fall {:e} are too close to tell apart", values[0], values[1]);
    std::fs::remove_dir_all(&bench.folder)?;
    Ok(())
}

#[test]
fn hold_matches_offset_sweeps_on_both_edges() -> Result<()> {
    let bench = bench("hold")?;
    let (values, _) = product(&bench, Check::HoldFalling)?;
    let mut swept = [0.0; 2];
    for (index, rising) in [true, false].into_iter().enumerate() {
        swept[index] = hold_sweep(&bench, rising, values[index])?;
    }
    eprintln!("hold_falling D of {CELL} at GATE slew {GATE_SLEW:e} s, data slew {DATA_SLEW:e} s");
    eprintln!("  product rise_constraint  {:8.3} ps, swept {:8.3} ps", values[0] * 1e12, swept[0] * 1e12);
    eprintln!("  product fall_constraint  {:8.3} ps, swept {:8.3} ps", values[1] * 1e12, swept[1] * 1e12);
    for index in 0..2 {
        assert!((values[index] - swept[index]).abs() <= AGREEMENT, "product {:e} and sweep {:e} differ by more than {AGREEMENT:e}", values[index], swept[index]);
    }
    assert!((values[0] - values[1]).abs() > 2.0 * AGREEMENT, "rise {:e} and fall {:e} are too close to tell apart", values[0], values[1]);
    std::fs::remove_dir_all(&bench.folder)?;
    Ok(())
}

// Both delay arcs run through the product's decks at one point, with Q
// settled at its rails where the settle rules ask.
#[test]
fn delay_arcs_run_with_settled_output() -> Result<()> {
    let bench = bench("delay")?;
    for arc in &bench.spec.delays {
        let name = format!("delay_{}", arc.related_pin.to_lowercase());
        let (figures, _) = delay::run(&bench.setup, &bench.spec, &bench.cell_deck, arc, &[DelayPoint { slew: GATE_SLEW, load: LOAD }], &name)?;
        ensure!(figures.len() == 1, "{name} gave {} points", figures.len());
        eprintln!("{} to Q of {CELL} at slew {GATE_SLEW:e} s, load {LOAD:e} F", arc.related_pin);
        for table in figures[0].tables() {
            let value = figures[0].get(table)?;
            eprintln!("  {table:16} {:8.3} ps", value * 1e12);
            ensure!(value > 0.0, "{table} {value:e}");
        }
    }
    std::fs::remove_dir_all(&bench.folder)?;
    Ok(())
}
