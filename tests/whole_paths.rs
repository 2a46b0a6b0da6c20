// ---------------------------------------------------------------------------
// whole_paths.rs  whole-path stage delays, their replay and a period sweep
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::PathBuf;

use anyhow::{Context, Result, bail, ensure};

use crate::common::{self, printed};
use crate::hand_deck::{AGREEMENT, STEP_SIZE, SWEEP_TSTEP, boundary, figure, full_ramp, sections, step_list, steps};
use crate::kit_bench::run_deck;

use paceline::deck::{Values, pwl, render, spice_number};
use paceline::kit::{Corner, Kit, subckt_pins};
use paceline::measure::bisect::{self, Search};
use paceline::measure::criterion::{PUSH_OUT, SETTLE, SETTLED};
use paceline::measure::{OPTIONS, Setup, TSTEP};
use paceline::pipeline::{Net, Pipeline, is_register};
use paceline::stages::paths::{self, Outcome, PathRun, Plan};
use paceline::stages::{Edge, StageDelay};

const CORNER: &str    = "tt_025C_1v80";
const CLOCK_SLEW: f64 = 0.1e-9;

// OpenSTA stage delays of hd scan_nand from liberty/paceline_hd__tt_025C_1v80.lib
// at a 0.1 ns clock transition, in ns: stage, rise, fall
const ESTIMATES: [(usize, f64, f64); 4] = [
    (1, 0.4613, 0.4979),
    (2, 0.5306, 0.5672),
    (3, 0.4056, 0.4844),
    (4, 0.4749, 0.5536),
];

// relaxed clock-to-Q of the synthetic logs
const CLOCK_Q: f64 = 0.2e-9;

fn estimates() -> Vec<StageDelay> {
    let mut out = Vec::new();
    for (stage, rise, fall) in ESTIMATES {
        out.push(StageDelay { stage, edge: Edge::Rise, delay: rise * 1e-9 });
        out.push(StageDelay { stage, edge: Edge::Fall, delay: fall * 1e-9 });
    }
    out
}

fn pipeline(library: &str, name: &str) -> Pipeline {
    Pipeline::read(&crate::root().join(format!("tests/cases/pipelines/{library}/{name}.v"))).unwrap()
}

fn plan(estimates: &[StageDelay]) -> (Setup, Plan) {
    let setup = common::setup("paths");
    let plan = Plan::new(&setup, &pipeline("hd", "scan_nand"), CLOCK_SLEW, estimates).unwrap();
    (setup, plan)
}

// ---------------------------------------------------------------------------
// Runs and presets
// ---------------------------------------------------------------------------

#[test]
fn runs_launch_both_edges_into_every_stage() {
    let (_, plan) = plan(&estimates());
    let [first, second] = &plan.waves[..] else { panic!("{} runs", plan.waves.len()) };
    // every gate inverts, so a chain of depth 6, 8, 5 and 7 passes its
    // launching level, passes it, inverts it and inverts it
    assert_eq!((first.input.as_str(), first.input_level), ("din", true));
    let presets: Vec<bool> = ["r0", "r1", "r2", "r3", "r4"].iter().map(|name| first.presets[*name]).collect();
    assert_eq!(presets, [false, true, false, false, false]);
    assert_eq!(first.edges, [Edge::Rise, Edge::Fall, Edge::Fall, Edge::Fall]);
    assert_eq!(second.edges, [Edge::Fall, Edge::Rise, Edge::Rise, Edge::Rise]);
    for (name, level) in &first.presets {
        assert_eq!(second.presets[name], !level, "{name}");
    }

    // a21oi_1 and nand2_1 chains of depth 5, 7, 6 and 4
    let aoi = Plan::new(&common::setup("paths"), &pipeline("hdll", "scan_aoi"), CLOCK_SLEW, &estimates()).unwrap();
    assert_eq!(aoi.waves[0].edges, [Edge::Fall, Edge::Fall, Edge::Rise, Edge::Fall]);
}

#[test]
fn missing_or_repeated_estimates_fail() {
    let message = |estimates: &[StageDelay]| format!("{:#}", Plan::new(&common::setup("paths"), &pipeline("hd", "scan_nand"), CLOCK_SLEW, estimates).unwrap_err());
    let mut short = estimates();
    short.retain(|estimate| !(estimate.stage == 3 && estimate.edge == Edge::Fall));
    assert!(message(&short).contains("stage 3 fall has no estimate"), "{}", message(&short));
    let mut twice = estimates();
    twice.push(twice[0]);
    assert!(message(&twice).contains("estimated twice"));
    let mut stranger = estimates();
    stranger.push(StageDelay { stage: 5, edge: Edge::Rise, delay: 0.5e-9 });
    assert!(message(&stranger).contains("has no stage 5"));
    let mut negative = estimates();
    negative[2].delay = -negative[2].delay;
    assert!(message(&negative).contains("not a positive delay"));
}

// Every register clock takes the same ramps, and a trial's clock keeps its
// ramps whole down to the floor.
#[test]
fn clock_of_a_trial() {
    let (setup, plan) = plan(&estimates());
    let ramp = setup.ramp(CLOCK_SLEW, true).unwrap();
    assert!((plan.rise_ramp - ramp).abs() < 1e-18 && (plan.fall_ramp - ramp).abs() < 1e-18);
    assert!((plan.floor - 2.0 * (ramp + paths::CLOCK_REST)).abs() < 1e-18, "floor {:e}", plan.floor);
    let clock = plan.clock(plan.floor);
    assert!(clock.windows(2).all(|pair| pair[1].0 > pair[0].0), "{clock:?}");
    assert!(pwl(&plan.clock(2.0 * ramp - 1e-12)).is_err());
    let capture = clock[clock.len() - 2].0 + plan.rise_before;
    assert!((capture - plan.launch - plan.floor).abs() < 1e-18);
}

// ---------------------------------------------------------------------------
// Synthetic logs
// ---------------------------------------------------------------------------

// a marker line and its figures
type Block = (String, Vec<(String, f64)>);

// One stage's search while a synthetic log is written.
struct Searching {
    search: Search,
    state: f64,
}

// The log the deck prints when each stage's capture passes at and above
// `truth(run, stage)`.
fn fake(setup: &Setup, plan: &Plan, truth: impl Fn(usize, usize) -> f64) -> Vec<Block> {
    let vdd = setup.vdd();
    let level = |high: bool| if high { vdd } else { 0.0 };
    let mut blocks: Vec<Block> = Vec::new();
    for (run, wave) in plan.waves.iter().enumerate() {
        blocks.push((format!("relaxed {}", wave.id), vec![("tlast".into(), plan.relaxed_stop(wave))]));
        for stage in &plan.stages {
            let preset = wave.presets[&stage.capture];
            blocks.push((
                format!("relaxed {} s{}", wave.id, stage.index),
                vec![
                    ("period".into(), plan.relaxed_period(stage.index, wave.edge(stage.index))),
                    ("qpre".into(), level(preset)),
                    ("qcapture".into(), level(!preset)),
                    ("qend".into(), level(preset)),
                    ("clock_q".into(), CLOCK_Q),
                    ("second".into(), 1.0),
                ],
            ));
        }
        let mut searches: Vec<Searching> = plan.stages.iter().map(|stage| Searching { search: Search::new(plan.bracket(stage.index, wave.edge(stage.index))).unwrap(), state: 0.0 }).collect();
        loop {
            // place
            let mut periods = Vec::new();
            for (stage, searching) in plan.stages.iter().zip(&mut searches) {
                if searching.state == 0.0 {
                    match searching.search.next_offset() {
                        None => searching.state = 1.0,
                        Some(next) if next < plan.floor => searching.state = 3.0,
                        Some(next) => {
                            periods.push((stage.index, next, true));
                            continue;
                        }
                    }
                }
                let parked = if searching.state == 1.0 { searching.search.result().unwrap() } else { plan.relaxed_period(stage.index, wave.edge(stage.index)) };
                periods.push((stage.index, parked, false));
            }
            if !periods.iter().any(|(_, _, active)| *active) {
                break;
            }
            let tstop = periods.iter().filter(|(_, _, active)| *active).map(|(_, period, _)| plan.check_at(*period, CLOCK_Q)).fold(0.0, f64::max) + SETTLE;
            let mut figures = vec![("tstop".to_string(), tstop), ("tlast".into(), tstop), ("ok".into(), 1.0)];
            figures.extend(periods.iter().map(|(stage, period, _)| (format!("period{stage}"), *period)));
            blocks.push((format!("point {}", wave.id), figures));

            // judge
            for ((stage, period, active), searching) in periods.iter().zip(&mut searches) {
                if !active {
                    continue;
                }
                let pass = *period >= truth(run, *stage);
                let captured = wave.presets[&plan.stages[stage - 1].capture];
                let q = level(if pass { captured } else { !captured });
                blocks.push((
                    format!("trial {} s{stage}", wave.id),
                    vec![
                        ("x".into(), *period),
                        ("pass".into(), f64::from(u8::from(pass))),
                        ("tq".into(), plan.check_at(*period, CLOCK_Q)),
                        ("vq".into(), q),
                        ("vend".into(), q),
                        ("second".into(), 1.0),
                    ],
                ));
                if searching.search.record(pass).is_err() {
                    searching.state = 4.0;
                }
            }
        }
        for (stage, searching) in plan.stages.iter().zip(&searches) {
            let (pass_end, fail_end) = searching.search.ends();
            blocks.push((format!("result {} s{}", wave.id, stage.index), vec![("state".into(), searching.state), ("p".into(), pass_end), ("f".into(), fail_end)]));
        }
    }
    blocks
}

fn text(blocks: &[Block]) -> String {
    let mut out = String::new();
    for (marker, figures) in blocks {
        out.push_str(marker);
        out.push('\n');
        for (name, value) in figures {
            out.push_str(&format!("{name} = {}\n", printed(*value)));
        }
    }
    out.push_str("deck end\n");
    out
}

fn read(setup: &Setup, plan: &Plan, blocks: &[Block]) -> Outcome {
    paths::read(&text(blocks), setup, plan).unwrap()
}

// the nth block (from 0) under a marker
fn block<'a>(blocks: &'a mut [Block], marker: &str, nth: usize) -> &'a mut Vec<(String, f64)> {
    &mut blocks.iter_mut().filter(|(line, _)| line == marker).nth(nth).unwrap_or_else(|| panic!("no {marker} number {nth}")).1
}

fn set(figures: &mut [(String, f64)], name: &str, value: f64) {
    figures.iter_mut().find(|(key, _)| key == name).unwrap_or_else(|| panic!("no figure {name}")).1 = value;
}

fn delay(outcome: &Outcome, stage: usize, edge: Edge) -> &Result<f64> {
    &outcome.stages.iter().find(|found| found.stage == stage && found.edge == edge).unwrap().delay
}

fn failure(outcome: &Outcome, stage: usize, edge: Edge) -> String {
    match delay(outcome, stage, edge) {
        Ok(value) => panic!("stage {stage} {edge} gave {value:e}"),
        Err(error) => format!("{error:#}"),
    }
}

// the search's own value for a boundary
fn searched(plan: &Plan, stage: usize, edge: Edge, boundary: f64) -> f64 {
    bisect::run(plan.bracket(stage, edge), |period| Ok(period >= boundary)).unwrap().0
}

// true stage delays of the synthetic logs, a few ps off each estimate
fn truth(plan: &Plan, run: usize, stage: usize) -> f64 {
    let edge = plan.waves[run].edge(stage);
    plan.estimate(stage, edge) + (stage as f64 * 3.3 - 7.0) * 1e-12
}

// ---------------------------------------------------------------------------
// Replay
// ---------------------------------------------------------------------------

#[test]
fn replay_gives_every_stage_and_edge() {
    let (setup, plan) = plan(&estimates());
    let outcome = read(&setup, &plan, &fake(&setup, &plan, |run, stage| truth(&plan, run, stage)));
    assert_eq!(outcome.stages.len(), 8);
    for (run, wave) in plan.waves.iter().enumerate() {
        for stage in &plan.stages {
            let edge = wave.edge(stage.index);
            let value = *delay(&outcome, stage.index, edge).as_ref().unwrap();
            let expected = truth(&plan, run, stage.index);
            assert!((value - searched(&plan, stage.index, edge, expected)).abs() < 1e-18);
            assert!(value >= expected && value - expected <= 0.5e-12, "stage {} {edge}: {value:e} for {expected:e}", stage.index);
        }
    }
    // a relaxed run, 2 end checks and 7 halvings in each run
    assert_eq!(outcome.transients, 20);
}

// One stage widens its bracket and runs on alone while the others park at
// their passing ends, with the slower stage first and then last.
#[test]
fn lockstep_with_unequal_stages_in_both_orders() {
    let (setup, plan) = plan(&estimates());
    // stage 1 and 3 rise lie within 128 ps of the clock's floor, so only
    // stages 2 and 4 may widen
    for (wide, narrow) in [(2, 4), (4, 2)] {
        let boundary = |run: usize, stage: usize| {
            let estimate = plan.estimate(stage, plan.waves[run].edge(stage));
            if stage == wide { estimate + 50e-12 } else if stage == narrow { estimate - 20e-12 } else { estimate + 1e-12 }
        };
        let blocks = fake(&setup, &plan, boundary);
        let outcome = read(&setup, &plan, &blocks);
        for (run, wave) in plan.waves.iter().enumerate() {
            for stage in &plan.stages {
                let edge = wave.edge(stage.index);
                let expected = searched(&plan, stage.index, edge, boundary(run, stage.index));
                assert_eq!(delay(&outcome, stage.index, edge).as_ref().unwrap(), &expected, "stage {} {edge}", stage.index);
            }
            let trials = |stage: usize| outcome.stages.iter().find(|found| found.stage == stage && found.run == wave.id).unwrap().trials;
            assert_eq!((trials(wide), trials(narrow)), (12, 9));
        }
        assert_eq!(outcome.transients, 26);

        // a parked stage at any other period fails its run
        let mut moved = blocks.clone();
        let last = moved.iter().filter(|(line, _)| line == "point w0").count() - 1;
        let parked = format!("period{narrow}");
        let figures = block(&mut moved, "point w0", last);
        let value = figures.iter().find(|(key, _)| *key == parked).unwrap().1;
        set(figures, &parked, value + 1e-12);
        let outcome = read(&setup, &plan, &moved);
        assert!(failure(&outcome, wide, plan.waves[0].edge(wide)).contains(&format!("parked stage {narrow}")));
    }
}

#[test]
fn replay_fails_a_trial_the_deck_decided_otherwise() {
    let (setup, plan) = plan(&estimates());
    let blocks = fake(&setup, &plan, |run, stage| truth(&plan, run, stage));
    let edge = plan.waves[0].edge(2);

    // the verdict flipped, figures kept
    let mut flipped = blocks.clone();
    let figures = block(&mut flipped, "trial w0 s2", 4);
    let pass = figures.iter().find(|(key, _)| key == "pass").unwrap().1;
    set(figures, "pass", 1.0 - pass);
    let outcome = read(&setup, &plan, &flipped);
    let message = failure(&outcome, 2, edge);
    assert!(message.contains("trial 5 is a") && message.contains("but its figures make it"), "{message}");
    for stage in [1, 3, 4] {
        assert!(delay(&outcome, stage, plan.waves[0].edge(stage)).is_ok());
    }

    // the figures of a passing trial that never reached the threshold
    let mut late = blocks.clone();
    let first = block(&mut late, "trial w0 s3", 0);
    set(first, "vq", 0.5 * setup.vdd());
    let message = failure(&read(&setup, &plan, &late), 3, plan.waves[0].edge(3));
    assert!(message.contains("trial 1 is a pass in the deck, but its figures make it a fail"), "{message}");

    // a check time that is not 1.10 times the relaxed clock-to-Q after the edge
    let mut early = blocks.clone();
    let first = block(&mut early, "trial w0 s1", 0);
    let tq = first.iter().find(|(key, _)| key == "tq").unwrap().1;
    set(first, "tq", tq - 0.1 * CLOCK_Q);
    let message = failure(&read(&setup, &plan, &early), 1, plan.waves[0].edge(1));
    assert!(message.contains("output checked at"), "{message}");
}

#[test]
fn missing_figures_fail() {
    let (setup, plan) = plan(&estimates());
    let blocks = fake(&setup, &plan, |run, stage| truth(&plan, run, stage));

    // a trial's final output fails its stage
    let mut trial = blocks.clone();
    block(&mut trial, "trial w1 s4", 2).retain(|(key, _)| key != "vend");
    let message = failure(&read(&setup, &plan, &trial), 4, plan.waves[1].edge(4));
    assert!(message.contains("printed no vend"), "{message}");

    // a relaxed clock-to-Q or a stop time fails the whole run
    let mut relaxed = blocks.clone();
    block(&mut relaxed, "relaxed w0 s3", 0).retain(|(key, _)| key != "clock_q");
    let outcome = read(&setup, &plan, &relaxed);
    for stage in 1..=4 {
        assert!(failure(&outcome, stage, plan.waves[0].edge(stage)).contains("printed no clock_q"));
        assert!(delay(&outcome, stage, plan.waves[1].edge(stage)).is_ok());
    }
    let mut point = blocks.clone();
    block(&mut point, "point w1", 6).retain(|(key, _)| key != "tstop");
    assert!(failure(&read(&setup, &plan, &point), 2, plan.waves[1].edge(2)).contains("printed no tstop"));

    // a result
    let mut result = blocks.clone();
    result.retain(|(line, _)| line != "result w1 s1");
    assert!(failure(&read(&setup, &plan, &result), 1, plan.waves[1].edge(1)).contains("printed no result"));

    // a garbled figure fails the log
    let garbled = text(&blocks).replacen("vq = ", "vq = 1.2.3", 1);
    assert!(paths::read(&garbled, &setup, &plan).is_err());
}

#[test]
fn transients_that_stopped_short_fail() {
    let (setup, plan) = plan(&estimates());
    let blocks = fake(&setup, &plan, |run, stage| truth(&plan, run, stage));

    // the deck's own account: ok 0, no trials judged, and every stage left in state 2
    let mut stopped: Vec<Block> = Vec::new();
    let mut count = 0;
    let mut skipping = false;
    for (line, figures) in &blocks {
        if line == "point w0" {
            count += 1;
            skipping = count > 3;
            let mut figures = figures.clone();
            if count == 4 {
                let tstop = figures.iter().find(|(key, _)| key == "tstop").unwrap().1;
                set(&mut figures, "tlast", 0.8 * tstop);
                set(&mut figures, "ok", 0.0);
            }
            if count <= 4 {
                stopped.push((line.clone(), figures));
            }
            continue;
        }
        if line.starts_with("trial w0") && skipping {
            continue;
        }
        if line.starts_with("result w0") {
            let mut figures = figures.clone();
            set(&mut figures, "state", 2.0);
            stopped.push((line.clone(), figures));
            continue;
        }
        stopped.push((line.clone(), figures.clone()));
    }
    let outcome = read(&setup, &plan, &stopped);
    for stage in 1..=4 {
        let message = failure(&outcome, stage, plan.waves[0].edge(stage));
        assert!(message.contains("trial 4 stopped at"), "{message}");
        assert!(delay(&outcome, stage, plan.waves[1].edge(stage)).is_ok());
    }

    // a stop time missed with ok printed
    let mut short = blocks.clone();
    let figures = block(&mut short, "point w1", 2);
    let tstop = figures.iter().find(|(key, _)| key == "tstop").unwrap().1;
    set(figures, "tlast", tstop - 20e-12);
    assert!(failure(&read(&setup, &plan, &short), 3, plan.waves[1].edge(3)).contains("and printed ok 1"));

    // the relaxed run
    let mut relaxed = blocks.clone();
    let figures = block(&mut relaxed, "relaxed w1", 0);
    set(figures, "tlast", 4e-9);
    assert!(failure(&read(&setup, &plan, &relaxed), 1, plan.waves[1].edge(1)).contains("relaxed run ended"));
}

#[test]
fn stage_that_never_brackets_fails_after_three_widenings() {
    // estimates long enough that the widened fail ends stay above the floor
    let mut long = estimates();
    for estimate in &mut long {
        if estimate.stage == 3 {
            estimate.delay += 3e-9;
        }
    }
    let (setup, plan) = plan(&long);
    let blocks = fake(&setup, &plan, |run, stage| if stage == 3 { 20e-9 } else { truth(&plan, run, stage) });
    let outcome = read(&setup, &plan, &blocks);
    for wave in &plan.waves {
        let message = failure(&outcome, 3, wave.edge(3));
        assert!(message.contains("no bracket after 3 widenings"), "{message}");
        let trials = outcome.stages.iter().find(|found| found.stage == 3 && found.run == wave.id).unwrap().trials;
        assert_eq!(trials, 4);
        for stage in [1, 2, 4] {
            assert!(delay(&outcome, stage, wave.edge(stage)).is_ok());
        }
    }

    // a deck that claims convergence there fails all the same
    let mut claimed = blocks.clone();
    set(block(&mut claimed, "result w0 s3", 0), "state", 1.0);
    failure(&read(&setup, &plan, &claimed), 3, plan.waves[0].edge(3));

    // an estimate far too high sends the fail end below the clock's floor
    let (setup, plan) = self::plan(&estimates());
    let blocks = fake(&setup, &plan, |run, stage| if stage == 2 { 0.1e-9 } else { truth(&plan, run, stage) });
    let message = failure(&read(&setup, &plan, &blocks), 2, plan.waves[0].edge(2));
    assert!(message.contains("that the clock ramps allow"), "{message}");
    assert_eq!(read(&setup, &plan, &blocks).stages.iter().find(|found| found.stage == 2 && found.run == "w0").unwrap().trials, 5);
}

#[test]
fn second_wave_before_the_capture_settles_fails() {
    let (setup, plan) = plan(&estimates());
    let mut blocks = fake(&setup, &plan, |run, stage| truth(&plan, run, stage));
    let figures = block(&mut blocks, "trial w1 s3", 5);
    let x = figures.iter().find(|(key, _)| key == "x").unwrap().1;
    set(figures, "second", plan.launch + x + 0.9 * CLOCK_Q);
    let message = failure(&read(&setup, &plan, &blocks), 3, plan.waves[1].edge(3));
    assert!(message.contains("trial 6") && message.contains("not independent"), "{message}");

    // after the capture plus its clock-to-Q it is harmless
    let mut blocks = fake(&setup, &plan, |run, stage| truth(&plan, run, stage));
    let figures = block(&mut blocks, "trial w1 s3", 5);
    set(figures, "second", plan.launch + x + 1.01 * CLOCK_Q);
    assert!(delay(&read(&setup, &plan, &blocks), 3, plan.waves[1].edge(3)).is_ok());
}

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------

// subcircuits in the kit's port order, bodies left out
const CELLS: &str = "\
.subckt sky130_fd_sc_hd__sdfxtp_1 CLK D SCD SCE VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
";

#[test]
fn deck_follows_the_netlist() {
    let (setup, plan) = plan(&estimates());
    let pipeline = pipeline("hd", "scan_nand");
    let cells = ["sky130_fd_sc_hd__sdfxtp_1".to_string(), "sky130_fd_sc_hd__nand2_1".to_string()];
    let netlist = paths::Netlist::from_text(&PathBuf::from("cells.sp"), CELLS, &cells).unwrap();
    let deck = paths::render(&setup, &pipeline, &plan, &netlist).unwrap();
    paceline::ngspice::check_one_thread("paths", &deck).unwrap();

    // ties to the rails, scan pins and clocks to the deck's own sources
    assert!(deck.contains("\nxr2 clk_r2 s2_8 scd_r2 sce vgnd vgnd vpwr vpwr q2 sky130_fd_sc_hd__sdfxtp_1\n"), "{deck}");
    assert!(deck.contains("\nxg3_1 q2 vpwr vgnd vgnd vpwr vpwr s3_1 sky130_fd_sc_hd__nand2_1\n"));
    // no load beyond the netlist's gates, and nothing on dout
    let circuit = deck.split(".control").next().unwrap();
    assert!(!circuit.lines().any(|line| line.starts_with('c')), "a capacitor in the deck");
    assert!(!deck.contains("dout"));
    // one relaxed run and one search a run
    assert_eq!(deck.matches("\ntran 2.00000000000e-12 ").count(), 2);
    assert_eq!(deck.matches("echo \"result w1 s").count(), 4);
    // every SCD falls to 0 V with SCE at the release, in both runs
    let release = spice_number(paths::SCAN_RELEASE);
    let scan: Vec<&str> = deck.lines().filter(|line| line.starts_with("alter @vscd_")).collect();
    assert_eq!(scan.len(), 10);
    assert!(scan.iter().all(|line| line.contains(&release) && line.ends_with(" 0 ]")), "{scan:?}");
    assert!(deck.contains(&format!("vsce sce 0 pwl(0 1.80000000000e0 {release} 1.80000000000e0 ")));
    assert!(!deck.contains("path_place.sp"), "a fragment's banner in the deck");

    // a net that a control vector would shadow
    let shadowed = Pipeline::parse(&std::fs::read_to_string(crate::root().join("tests/cases/pipelines/hd/scan_nand.v")).unwrap().replace("s3_2", "period3")).unwrap();
    let message = format!("{:#}", paths::render(&setup, &shadowed, &plan, &netlist).unwrap_err());
    assert!(message.contains("net period3"), "{message}");
}

// ---------------------------------------------------------------------------
// Product run against a period sweep
// ---------------------------------------------------------------------------

// A setup of the pipeline's library in a folder of the test's own.
fn kit_setup(pipeline: &Pipeline, tag: &str) -> Result<(Kit, Setup, PathBuf)> {
    let kit = Kit::from_env("sky130A").context("the test needs $PDK_ROOT")?;
    let folder = std::env::temp_dir().join(format!("paceline-{tag}-{}", std::process::id()));
    std::fs::create_dir_all(&folder)?;
    let corner = Corner::parse(CORNER)?;
    let setup = Setup {
        models: kit.write_model_section(&corner.process, &folder)?,
        header: kit.corner_header(pipeline.library.name(), CORNER)?,
        corner,
        runs: folder.canonicalize()?,
        options: OPTIONS.to_string(),
        tstep: TSTEP,
    };
    Ok((kit, setup, folder.canonicalize()?))
}

fn report(run: &PathRun) {
    for delay in &run.delays {
        let (_, _, trials) = run.trials.iter().find(|(stage, edge, _)| *stage == delay.stage && *edge == delay.edge).unwrap();
        eprintln!("  stage {} {:4}  {:8.2} ps  {trials} trials", delay.stage, delay.edge, delay.delay * 1e12);
    }
    for (stage, edge, reason) in &run.failures {
        eprintln!("  stage {stage} {edge:4}  failed: {reason}");
    }
    eprintln!("  {} transients, {:.1} ngspice CPU s", run.counts.transients, run.counts.cpu_seconds);
}

// sweep deck timing
const PRESET_RISE: f64  = 0.2e-9;
const PRESET_FALL: f64  = 0.7e-9;
const PRESET_EDGE: f64  = 50e-12;
const RELEASE: f64      = 1.0e-9;
const LAUNCH_50: f64    = 2.5e-9;
const TAIL: f64         = 0.7e-9;
const RELAXED: f64      = 2e-9;

// rise and fall delays at least this far apart
const EDGE_GAP: f64 = 5e-12;

const SWEEP_TEMPLATE: &str = "\
* period sweep of {{pipeline}} stage {{stage}} at {{corner}}
* ---------------------------------------------------------------------------
* period sweep  capture of one stage against its clock period
* ---------------------------------------------------------------------------

.lib \"{{models}}\" {{process}}
.include \"{{netlist}}\"
.temp {{temp}}
.options {{options}}

* supplies and scan pins
vsupply vpwr 0 {{vdd}}
vground vgnd 0 0
vinput din 0 {{din}}
vscan sce 0 pwl({{scan_pwl}})
{{scan_data}}

* clocks
{{clocks}}

* pipeline
{{instances}}
.save v({{capture_clock}}) v({{q}})

.control
set num_threads=1
set numdgt=12

* relaxed run
alter @v{{capture_clock}}[pwl] = [ {{relaxed_clock}} ]
tran {{tstep}} {{relaxed_tstop}}
let tlast = time[length(time)-1]
let qend = v({{q}})[length(time)-1]
meas tran qbefore_m find v({{q}}) at={{relaxed_start}}
meas tran clock_q_m trig v({{capture_clock}}) val={{vclock}} rise=3 targ v({{q}}) val={{vmid}} {{edge}}=1 td={{relaxed_start}}
let qbefore = qbefore_m
let clock_q = clock_q_m
echo \"relaxed\"
print tlast qbefore clock_q qend

* period sweep
* A failed meas prints an error line, so the clock-to-output is measured
* only where Q starts at its launched level and ends past the threshold.
foreach step {{steps}}
  let period = {{centre}} + $step * {{step_size}}
  let fall_start = {{launch_50}} + period / 2 - {{fall_before}}
  let fall_end = fall_start + {{fall_ramp}}
  let rise_start = {{launch_50}} + period - {{rise_before}}
  let rise_end = rise_start + {{rise_ramp}}
  alter @v{{capture_clock}}[pwl] = [ {{head}} $&fall_start {{vdd}} $&fall_end 0 $&rise_start 0 $&rise_end {{vdd}} ]
  * the vectors above stay in the plot before the transient, so the
  * capture's start goes along as text
  set capture_start = \"$&rise_start\"
  tran {{tstep}} {{tstop}}
  let offset = {{centre}} + $step * {{step_size}}
  let tlast = time[length(time)-1]
  let qend = v({{q}})[length(time)-1]
  meas tran applied_m trig v({{capture_clock}}) val={{vclock}} rise=2 targ v({{capture_clock}}) val={{vclock}} rise=3
  meas tran qbefore_m find v({{q}}) at=$capture_start
  let applied = applied_m
  let qbefore = qbefore_m
  let clock_q = -1
  if (qbefore {{before}} {{vmid}}) & (qend {{after}} {{vmid}})
    meas tran clock_q_m trig v({{capture_clock}}) val={{vclock}} rise=3 targ v({{q}}) val={{vmid}} {{edge}}=1 td=$capture_start
    let clock_q = clock_q_m
  end
  echo \"offset $step\"
  print offset applied tlast qbefore clock_q qend
end

echo \"sweep end\"
quit
.endc
.end
";

// Presets that put a `rising` data edge on the capturing D of `stage`: its
// capturing register ends high, and its launching register is set so that
// it toggles at the launch, from the register before it or from din. Every
// gate of scan_nand inverts, so a chain passes its launching level when its
// depth is even. Returns the presets and din's level.
fn sweep_presets(pipeline: &Pipeline, stage: usize, rising: bool) -> Result<(BTreeMap<String, bool>, bool)> {
    let stages = pipeline.stages()?;
    let this = &stages[stage - 1];
    let odd = |depth: usize| depth % 2 == 1;
    let capture = rising;
    let launch = !capture ^ odd(this.depth());
    let mut presets: BTreeMap<String, bool> = pipeline.registers().iter().map(|register| (register.name.clone(), false)).collect();
    presets.insert(this.capture.clone(), capture);
    presets.insert(this.launch.clone(), launch);
    let din = match stages.iter().find(|other| other.capture == this.launch) {
        Some(before) => {
            presets.insert(before.launch.clone(), !launch ^ odd(before.depth()));
            false
        }
        None => {
            let register = pipeline.instance(&this.launch)?;
            ensure!(register.pins.get("D") == Some(&Net::Wire("din".to_string())), "{} takes neither a stage nor din", this.launch);
            !launch
        }
    };
    Ok((presets, din))
}

struct Swept {
    boundary: f64,
    relaxed: f64,
}

// Sweep the capture period of `stage` about `centre`. The stage's launching
// register and its capturing register take the launch edge, the capturing
// one its capture edge, and no other register is clocked after the preset.
fn sweep(kit: &Kit, setup: &Setup, folder: &std::path::Path, pipeline: &Pipeline, stage: usize, rising: bool, centre: f64) -> Result<Swept> {
    let vdd = setup.vdd();
    let header = &setup.header;
    let this = &pipeline.stages()?[stage - 1];
    let (presets, din) = sweep_presets(pipeline, stage, rising)?;
    let name = format!("sweep_s{stage}_{}", if rising { "rise" } else { "fall" });

    // own netlist of the pipeline's cells
    let library = pipeline.library.name();
    let mut cells = String::new();
    let mut ports = BTreeMap::new();
    let mut instances = Vec::new();
    for instance in &pipeline.instances {
        let cell = pipeline.full_cell(instance)?;
        if !ports.contains_key(&cell) {
            let subckt = kit.subckt(library, &cell)?;
            ports.insert(cell.clone(), subckt_pins(&subckt)?);
            cells.push_str(&subckt);
            cells.push('\n');
        }
        let mut nodes = Vec::new();
        for port in &ports[&cell] {
            let node = match (port.as_str(), instance.pins.get(port)) {
                ("VPWR" | "VPB", _) => "vpwr".to_string(),
                ("VGND" | "VNB", _) => "vgnd".to_string(),
                ("CLK", _) if is_register(&instance.cell) => format!("clk_{}", instance.name),
                ("SCE", _) if is_register(&instance.cell) => "sce".to_string(),
                ("SCD", _) if is_register(&instance.cell) => format!("scd_{}", instance.name),
                (_, Some(Net::Wire(net))) => net.clone(),
                (_, Some(Net::Tie(high))) => if *high { "vpwr" } else { "vgnd" }.to_string(),
                (_, None) => bail!("{}/{port} is open", instance.name),
            };
            nodes.push(node);
        }
        instances.push(format!("x{} {} {cell}", instance.name, nodes.join(" ")));
    }
    let netlist = folder.join(format!("{name}_cells.sp"));
    std::fs::write(&netlist, cells)?;

    // clocks
    let rise_ramp = full_ramp(header, CLOCK_SLEW, true);
    let fall_ramp = full_ramp(header, CLOCK_SLEW, false);
    let rise_before = rise_ramp * header.input_threshold_pct_rise / 100.0;
    let fall_before = fall_ramp * (1.0 - header.input_threshold_pct_fall / 100.0);
    let preset = vec![(0.0, 0.0), (PRESET_RISE, 0.0), (PRESET_RISE + PRESET_EDGE, vdd), (PRESET_FALL, vdd), (PRESET_FALL + PRESET_EDGE, 0.0)];
    let mut head = preset.clone();
    head.extend([(LAUNCH_50 - rise_before, 0.0), (LAUNCH_50 - rise_before + rise_ramp, vdd)]);
    let capture_clock = |period: f64| -> Result<String> {
        let mut points = head.clone();
        let fall = LAUNCH_50 + period / 2.0 - fall_before;
        let rise = LAUNCH_50 + period - rise_before;
        points.extend([(fall, vdd), (fall + fall_ramp, 0.0), (rise, 0.0), (rise + rise_ramp, vdd)]);
        pwl(&points)
    };
    let mut clocks = Vec::new();
    let mut scan_data = Vec::new();
    for register in pipeline.registers() {
        let wave = if register.name == this.capture || register.name == this.launch { pwl(&head)? } else { pwl(&preset)? };
        clocks.push(format!("vclk_{0} clk_{0} 0 pwl({wave})", register.name));
        let high = if presets[&register.name] { vdd } else { 0.0 };
        scan_data.push(format!("vscd_{0} scd_{0} 0 pwl({1})", register.name, pwl(&[(0.0, high), (RELEASE, high), (RELEASE + PRESET_EDGE, 0.0)])?));
    }

    let relaxed_period = centre + RELAXED;
    let relaxed_start = LAUNCH_50 + relaxed_period - rise_before;
    let tstop = LAUNCH_50 + centre + (2.0 * STEP_SIZE) - rise_before + rise_ramp + TAIL;
    let q = match pipeline.instance(&this.capture)?.pins.get("Q") {
        Some(Net::Wire(net)) => net.clone(),
        _ => bail!("{}/Q is not on a net", this.capture),
    };
    let mut values = Values::new();
    values
        .set("pipeline", pipeline.name.clone())
        .set("stage", stage.to_string())
        .set("corner", setup.corner.name.clone())
        .set("models", setup.models.display().to_string())
        .set("process", setup.corner.process.clone())
        .set("netlist", netlist.display().to_string())
        .num("temp", setup.corner.temp)
        .set("options", setup.options.clone())
        .num("vdd", vdd)
        .num("din", if din { vdd } else { 0.0 })
        .set("scan_pwl", pwl(&[(0.0, vdd), (RELEASE, vdd), (RELEASE + PRESET_EDGE, 0.0)])?)
        .set("scan_data", scan_data.join("\n"))
        .set("clocks", clocks.join("\n"))
        .set("instances", instances.join("\n"))
        .set("capture_clock", format!("clk_{}", this.capture))
        .set("q", q)
        .set("relaxed_clock", capture_clock(relaxed_period)?)
        .num("tstep", SWEEP_TSTEP)
        .num("relaxed_tstop", relaxed_start + rise_ramp + TAIL)
        .num("relaxed_start", relaxed_start)
        .num("vclock", vdd * header.input_threshold_pct_rise / 100.0)
        .num("vmid", vdd * if rising { header.output_threshold_pct_rise } else { header.output_threshold_pct_fall } / 100.0)
        .set("edge", if rising { "rise" } else { "fall" })
        .set("steps", step_list())
        .num("centre", centre)
        .num("step_size", STEP_SIZE)
        .num("launch_50", LAUNCH_50)
        .num("fall_before", fall_before)
        .num("fall_ramp", fall_ramp)
        .num("rise_before", rise_before)
        .num("rise_ramp", rise_ramp)
        .set("head", pwl(&head)?)
        .num("tstop", tstop)
        .set("before", if rising { "lt" } else { "gt" })
        .set("after", if rising { "gt" } else { "lt" });
    let log = run_deck(folder, &name, &render(SWEEP_TEMPLATE, &values)?)?;

    // relaxed run, then each period
    let names = ["tlast", "offset", "applied", "qbefore", "clock_q", "qend"];
    let blocks = sections(&log, &["relaxed", "offset"], &names, "sweep end")?;
    ensure!(blocks.first().is_some_and(|block| block.0 == "relaxed"), "the relaxed run printed nothing");
    let near = |volts: f64, high: bool| if high { volts > (1.0 - SETTLED) * vdd } else { volts < SETTLED * vdd };
    let relaxed = &blocks[0];
    ensure!(figure(relaxed, "tlast")? >= (relaxed_start + rise_ramp + TAIL) * (1.0 - 1e-9), "the relaxed run stopped early");
    ensure!(near(figure(relaxed, "qbefore")?, !rising) && near(figure(relaxed, "qend")?, rising), "the relaxed capture did not switch Q");
    let relaxed_clock_q = figure(relaxed, "clock_q")?;
    let mut passes = Vec::new();
    for (period, block) in steps(&blocks[1..], centre, tstop, "capture edge from the launch")? {
        ensure!(near(figure(block, "qbefore")?, !rising), "period {period:e}: Q was not at its launched level");
        let clock_q = figure(block, "clock_q")?;
        let pass = clock_q > 0.0 && clock_q <= PUSH_OUT * relaxed_clock_q && near(figure(block, "qend")?, rising);
        eprintln!("  period {:8.3} ps  clock-to-Q {:8.3} ps  {}", period * 1e12, clock_q * 1e12, if pass { "pass" } else { "fail" });
        passes.push((period, pass));
    }
    Ok(Swept { boundary: boundary(&passes)?, relaxed: relaxed_clock_q })
}

// Stage 2 of hd scan_nand, alone with its loads (scan_nand_stage2.v, where
// it is the only stage), by the product and by the sweep, for both edges. The
// whole pipeline costs three times as much a transient, and the CI flow
// runs it.
#[test]
fn scan_nand_stage_matches_period_sweep() -> Result<()> {
    let pipeline = pipeline("hd", "scan_nand_stage2");
    let (kit, setup, folder) = kit_setup(&pipeline, "paths")?;
    let (_, rise, fall) = ESTIMATES[1];
    let estimates = [StageDelay { stage: 1, edge: Edge::Rise, delay: rise * 1e-9 }, StageDelay { stage: 1, edge: Edge::Fall, delay: fall * 1e-9 }];
    let run = paths::run(&setup, &kit, &pipeline, CLOCK_SLEW, &estimates, &folder, "scan_nand_stage2")?;
    eprintln!("whole-path stage delays of hd scan_nand stage 2 alone at {CORNER}, clock slew {CLOCK_SLEW:e} s");
    report(&run);
    let delays = run.complete()?;

    let product = |edge: Edge| delays.iter().find(|delay| delay.stage == 1 && delay.edge == edge).map(|delay| delay.delay).unwrap();
    let (rise, fall) = (product(Edge::Rise), product(Edge::Fall));
    for (edge, value) in [(Edge::Rise, rise), (Edge::Fall, fall)] {
        let swept = sweep(&kit, &setup, &folder, &pipeline, 1, edge == Edge::Rise, value)?;
        eprintln!("stage 2 {edge}: product {:8.3} ps, sweep {:8.3} ps, sweep relaxed clock-to-Q {:8.3} ps", value * 1e12, swept.boundary * 1e12, swept.relaxed * 1e12);
        assert!((value - swept.boundary).abs() <= AGREEMENT, "stage 2 {edge}: product {value:e} and sweep {:e} differ by more than {AGREEMENT:e}", swept.boundary);
    }
    assert!((rise - fall).abs() > EDGE_GAP, "rise {rise:e} and fall {fall:e} are too close to tell the edges apart");

    std::fs::remove_dir_all(&folder)?;
    Ok(())
}
