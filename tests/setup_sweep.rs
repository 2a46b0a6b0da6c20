// ---------------------------------------------------------------------------
// setup_sweep.rs  product setup and hold values against offset sweeps
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::hand_deck;
use crate::kit_bench;

use anyhow::{Context, Result, bail, ensure};

use paceline::deck::{Values, pwl, render};
use paceline::measure::constraint::{self, ConstraintTable};
use paceline::measure::criterion::Check;
use paceline::measure::side_sources;
use paceline::ngspice;

use hand_deck::{AGREEMENT, STEP_SIZE, SWEEP_TSTEP, Section, boundary, deck_values, figure, full_ramp, sections, step_list, steps};
use kit_bench::{Bench, run_deck};

// point under test, both slews off the CI grid geometric(0.01e-9, 1.5e-9, 4)
const CELL: &str       = "sky130_fd_sc_hd__sdfxtp_1";
const CORNER: &str     = "tt_025C_1v80";
const CLOCK_SLEW: f64  = 0.1e-9;
const DATA_SLEW: f64   = 0.2e-9;

// pass criterion and load of the project's constraint measurement
const PUSH_OUT: f64     = 1.10;
const RELAXED_LEAD: f64 = 2e-9;
const SETTLED: f64      = 0.10;
const LOAD: f64         = 5e-15;

// sweep deck timing
const CLOCK_50: f64    = 5e-9;
const PRESET_RISE: f64 = 0.5e-9;
const PRESET_FALL: f64 = 1.5e-9;
const PRESET_EDGE: f64 = 50e-12;
const TAIL: f64        = 3e-9;

// rise and fall values at least this far apart
const EDGE_GAP: f64    = 5e-12;

const SETUP_TEMPLATE: &str = include_str!("cases/sweep/setup_sweep.sp");
const HOLD_TEMPLATE: &str  = include_str!("cases/sweep/hold_sweep.sp");

// ---------------------------------------------------------------------------
// Product value
// ---------------------------------------------------------------------------

// The tests run in parallel and each removes its folder at the end, so
// every test gets its own.
fn bench(tag: &str) -> Result<Bench> {
    kit_bench::bench("sdfxtp_1", CORNER, &format!("sweep-{tag}"))
}

// The constrained pin, its condition and the side state of the sweep.
struct Subject {
    pin: &'static str,
    when: &'static str,
    side: [(&'static str, bool); 2],
}

const D_PLAIN: Subject = Subject { pin: "D", when: "!SCE", side: [("SCE", false), ("SCD", false)] };
// SCE rising moves the multiplexer from D low to SCD high, so Q rises
const SCE_TO_SCD: Subject = Subject { pin: "SCE", when: "!D&SCD", side: [("D", false), ("SCD", true)] };

impl Subject {
    fn side(&self) -> BTreeMap<String, bool> {
        self.side.iter().map(|(pin, high)| (pin.to_string(), *high)).collect()
    }
}

// Product constraint value of the subject at the point, and its relaxed
// clock-to-output read back from the deck's log.
fn product(bench: &Bench, subject: &Subject, check: Check, data_rising: bool) -> Result<(f64, f64)> {
    let timing_type = check.timing_type();
    let prefix = format!("{}_{}", subject.pin.to_lowercase(), if check == Check::Setup { "setup" } else { "hold" });
    let described = bench
        .spec
        .constraints
        .iter()
        .find(|arc| arc.pin == subject.pin && arc.when.as_deref() == Some(subject.when) && arc.timing_types.iter().any(|kind| kind == timing_type))
        .with_context(|| format!("no {timing_type} arc of {} when {}", subject.pin, subject.when))?;
    let side = described
        .side_states()
        .iter()
        .position(|state| *state == subject.side())
        .with_context(|| format!("{} when {} has no side state {:?}", subject.pin, subject.when, subject.side))?;
    let variant = described.variant(side)?;
    let arc = &variant;
    let table = ConstraintTable::new(check, data_rising, &[CLOCK_SLEW], &[DATA_SLEW]);
    let name = format!("{prefix}_{}", if data_rising { "rise" } else { "fall" });
    let (results, _) = constraint::run(&bench.setup, &bench.spec, &bench.cell_deck, arc, std::slice::from_ref(&table), &name)?;
    let value = results.into_iter().next().context("no table returned")??.values[0][0];

    let log_path = ngspice::worker_folder(&bench.setup.runs).join(format!("{name}.log"));
    let log = std::fs::read_to_string(&log_path)?;
    let records = ngspice::parse(&log, &["relaxed"])?;
    let relaxed = records
        .iter()
        .find(|record| record.kind == "relaxed")
        .context("product log has no relaxed record")?
        .figure("relaxed")?;
    Ok((value, relaxed))
}

// ---------------------------------------------------------------------------
// Sweep deck
// ---------------------------------------------------------------------------

struct Run {
    tlast: f64,
    before: f64,
    clock_q: f64,
    end: f64,
}

// the relaxed run, and each step's nominal offset with its run
struct Sweep {
    relaxed: Run,
    steps: Vec<(f64, Run)>,
}

// Values both sweep decks share. The data edge under test rises in both.
fn sweep_values(bench: &Bench, subject: &Subject, centre: f64) -> Result<(Values, f64)> {
    let setup = &bench.setup;
    let header = &setup.header;
    let vdd = setup.vdd();
    let clock_ramp = full_ramp(header, CLOCK_SLEW, true);
    let data_ramp = full_ramp(header, DATA_SLEW, true);
    let clock_before = clock_ramp * header.input_threshold_pct_rise / 100.0;
    let data_before = data_ramp * header.input_threshold_pct_rise / 100.0;
    let clock_start = CLOCK_50 - clock_before;
    let tstop = CLOCK_50 + clock_ramp + TAIL;
    let clock = pwl(&[
        (0.0, 0.0),
        (PRESET_RISE, 0.0),
        (PRESET_RISE + PRESET_EDGE, vdd),
        (PRESET_FALL, vdd),
        (PRESET_FALL + PRESET_EDGE, 0.0),
        (clock_start, 0.0),
        (clock_start + clock_ramp, vdd),
    ])?;

    let mut values = deck_values(bench);
    values
        .set("pin", subject.pin.to_lowercase())
        .set("side_sources", side_sources(&subject.side(), vdd).join("\n"))
        .set("clock_pwl", clock)
        .num("load", LOAD)
        .num("tstep", SWEEP_TSTEP)
        .num("tstop", tstop)
        .num("quiet_at", clock_start)
        .set("steps", step_list())
        .num("clock_50", CLOCK_50)
        .num("centre", centre)
        .num("step_size", STEP_SIZE)
        .num("data_before", data_before)
        .num("data_ramp", data_ramp);
    Ok((values, tstop))
}

fn render_setup_sweep(bench: &Bench, subject: &Subject, centre: f64) -> Result<(String, f64)> {
    let header = &bench.setup.header;
    let (mut values, tstop) = sweep_values(bench, subject, centre)?;
    let relaxed_end = CLOCK_50 - RELAXED_LEAD;
    values
        .num("relaxed_start", relaxed_end - full_ramp(header, DATA_SLEW, true))
        .num("relaxed_end", relaxed_end)
        .num("vmid", bench.setup.vdd() * header.output_threshold_pct_rise / 100.0);
    Ok((render(SETUP_TEMPLATE, &values)?, tstop))
}

// D falls to its captured low level in every run, and in the relaxed run
// it never rises again.
fn render_hold_sweep(bench: &Bench, subject: &Subject, centre: f64) -> Result<(String, f64)> {
    let header = &bench.setup.header;
    let vdd = bench.setup.vdd();
    let (mut values, tstop) = sweep_values(bench, subject, centre)?;
    let fall_end = CLOCK_50 - RELAXED_LEAD;
    values
        .num("fall_start", fall_end - full_ramp(header, DATA_SLEW, false))
        .num("fall_end", fall_end)
        .num("vin", vdd * header.input_threshold_pct_rise / 100.0)
        .num("vout", vdd * header.output_threshold_pct_fall / 100.0);
    Ok((render(HOLD_TEMPLATE, &values)?, tstop))
}

fn run_figures(block: &Section) -> Result<Run> {
    Ok(Run {
        tlast: figure(block, "tlast")?,
        before: figure(block, "qbefore")?,
        clock_q: figure(block, "clock_q")?,
        end: figure(block, "qend")?,
    })
}

fn read_sweep(log: &str, centre: f64, tstop: f64) -> Result<Sweep> {
    let names = ["tlast", "offset", "applied", "qbefore", "clock_q", "qend"];
    let blocks = sections(log, &["relaxed", "offset"], &names, "sweep end")?;
    ensure!(blocks.first().is_some_and(|block| block.0 == "relaxed"), "the relaxed run printed nothing");
    let relaxed = run_figures(&blocks[0])?;
    let mut runs = Vec::new();
    for (offset, block) in steps(&blocks[1..], centre, tstop, "data edge from the clock")? {
        runs.push((offset, run_figures(block)?));
    }
    Ok(Sweep { relaxed, steps: runs })
}

// Boundary of the sweep. Q starts near one rail and must settle near the
// other, the high one when `q_rising`.
fn sweep_boundary(sweep: &Sweep, tstop: f64, vdd: f64, q_rising: bool) -> Result<f64> {
    let near = |volts: f64, high: bool| if high { volts > (1.0 - SETTLED) * vdd } else { volts < SETTLED * vdd };
    let started = |volts: f64| near(volts, !q_rising);
    let settled = |volts: f64| near(volts, q_rising);
    let (from, to) = if q_rising { ("low", "high") } else { ("high", "low") };

    let relaxed = &sweep.relaxed;
    ensure!(relaxed.tlast >= tstop * (1.0 - 1e-9), "relaxed run stopped at {:e}", relaxed.tlast);
    ensure!(started(relaxed.before), "Q was not {from} before the clock in the relaxed run");
    ensure!(settled(relaxed.end), "Q did not settle {to} in the relaxed run");
    ensure!(relaxed.clock_q > 0.0, "relaxed clock-to-output {:e}", relaxed.clock_q);

    let mut passes = Vec::new();
    for (offset, run) in &sweep.steps {
        ensure!(started(run.before), "offset {offset:e}: Q was {:.3} V before the clock", run.before);
        let pass = run.clock_q > 0.0 && run.clock_q <= PUSH_OUT * relaxed.clock_q && settled(run.end);
        let clock_q = if run.clock_q > 0.0 { format!("{:8.3} ps", run.clock_q * 1e12) } else { "    none   ".to_string() };
        eprintln!(
            "  offset {:8.3} ps  clock-to-Q {clock_q}  final Q {:.3} V  {}",
            offset * 1e12,
            run.end,
            if pass { "pass" } else { "fail" }
        );
        passes.push((*offset, pass));
    }
    boundary(&passes)
}

// ---------------------------------------------------------------------------
// Check
// ---------------------------------------------------------------------------

// Product value of one rise table against the sweep, and its fall value far
// enough away to tell an exchanged edge.
fn compare_with_sweep(subject: &Subject, check: Check) -> Result<()> {
    let timing_type = check.timing_type();
    let label = format!("{}_{}", subject.pin.to_lowercase(), if check == Check::Setup { "setup" } else { "hold" });
    let bench = bench(&label)?;
    let vdd = bench.setup.vdd();

    let (rise, product_relaxed) = product(&bench, subject, check, true)?;
    let (fall, _) = product(&bench, subject, check, false)?;

    let (text, tstop) = match check {
        Check::Setup => render_setup_sweep(&bench, subject, rise)?,
        Check::Hold => render_hold_sweep(&bench, subject, rise)?,
        other => bail!("{other:?} is swept in tests/reset.rs"),
    };
    let log = run_deck(&bench.folder, &format!("{label}_sweep"), &text)?;
    let sweep = read_sweep(&log, rise, tstop)?;
    let swept = sweep_boundary(&sweep, tstop, vdd, check == Check::Setup)?;

    eprintln!("{timing_type} {} when {} of {CELL} at clock slew {CLOCK_SLEW:e} s, data slew {DATA_SLEW:e} s", subject.pin, subject.when);
    eprintln!("  product rise_constraint  {:8.3} ps", rise * 1e12);
    eprintln!("  product fall_constraint  {:8.3} ps", fall * 1e12);
    eprintln!("  swept rise_constraint    {:8.3} ps", swept * 1e12);
    eprintln!(
        "  relaxed clock-to-Q       {:8.3} ps product, {:8.3} ps sweep",
        product_relaxed * 1e12,
        sweep.relaxed.clock_q * 1e12
    );

    assert!((rise - swept).abs() <= AGREEMENT, "product {rise:e} and sweep {swept:e} differ by more than {AGREEMENT:e}");
    assert!((rise - fall).abs() > EDGE_GAP, "rise {rise:e} and fall {fall:e} are too close to tell the edges apart");

    std::fs::remove_dir_all(&bench.folder)?;
    Ok(())
}

#[test]
fn setup_rise_matches_offset_sweep() -> Result<()> {
    compare_with_sweep(&D_PLAIN, Check::Setup)
}

#[test]
fn hold_rise_matches_offset_sweep() -> Result<()> {
    compare_with_sweep(&D_PLAIN, Check::Hold)
}

#[test]
fn scan_enable_setup_rise_matches_offset_sweep() -> Result<()> {
    compare_with_sweep(&SCE_TO_SCD, Check::Setup)
}
