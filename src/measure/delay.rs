// ---------------------------------------------------------------------------
// delay.rs  delay and slew of combinational, clock and clear arcs
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

use super::constraint::worst_of_sides;
use super::{CellDeck, FAST, Setup, level, preset_clock, side_sources};
use crate::cells::{CellKind, CellSpec, DelayArc, evaluate};
use crate::deck::{self, Values, pwl};
use crate::ngspice::{self, Record};
use crate::results::Counts;

// Quiet time after an output edge, grown with the load so that the slowest
// edge settles; every point checks that it did. 20 ns a pF left the rise of
// hdll a21oi_1 at 1.617 V under 75 fF, short of 95 % of the rail.
const SETTLE_BASE: f64 = 1e-9;
const SETTLE_PER_FARAD: f64 = 40e-9 / 1e-12;
const SETTLED: f64 = 0.05;

fn settle(load: f64) -> f64 {
    SETTLE_BASE + SETTLE_PER_FARAD * load
}

// The measured clock edge of a sequential arc waits for the output to settle
// after the preset pulse's rising edge. A fixed 1.2 ns start left Q of
// sdfxtp_1 at 0.42 V under 0.16 pF and read its clock-to-Q 322 ps early.
const PRESET_EDGE: f64 = 0.2e-9;
const FIRST_CLOCK: f64 = 1.2e-9;

pub fn first_clock(load: f64) -> f64 {
    FIRST_CLOCK.max(PRESET_EDGE + settle(load))
}

// How one arc is driven: the switching input starts at `start_high`, and
// the output's first edge is rising when `first_rising`. A clear drives one
// output edge; the other arcs drive both.
#[derive(Clone, Debug, PartialEq)]
pub struct Drive {
    pub input: String,
    pub start_high: bool,
    pub first_rising: bool,
    pub both_edges: bool,
    pub side: BTreeMap<String, bool>,
}

// Find the input level that makes the output's first edge a rise, and check
// that the side state sensitises the arc with the declared sense.
pub fn drive(cell: &CellSpec, arc: &DelayArc) -> Result<Drive> {
    if cell.kind == CellKind::Latch {
        return super::latch::drive(cell, arc);
    }
    if !arc.sides.is_empty() {
        bail!("{} to {} lists {} side states; a deck measures one variant", arc.related_pin, arc.pin, arc.sides.len());
    }
    let output = cell
        .outputs
        .iter()
        .find(|pin| pin.name == arc.pin)
        .ok_or_else(|| anyhow::anyhow!("{} has no output {}", cell.name, arc.pin))?;
    let (input, function) = match arc.timing_type.as_str() {
        "combinational" => (arc.related_pin.clone(), output.function.clone()),
        "rising_edge" => {
            let ff = cell.ff.as_ref().ok_or_else(|| anyhow::anyhow!("{} has no ff group", cell.name))?;
            let data = arc.data.clone().ok_or_else(|| anyhow::anyhow!("rising_edge arc needs data"))?;
            (data, ff.next_state.clone())
        }
        "clear" => return clear_drive(cell, arc),
        other => bail!("no delay drive for {other}"),
    };
    let nodes = cell.latched_nodes(&arc.side)?;
    let value = |input_high: bool| -> Result<bool> {
        let mut values = arc.side.clone();
        values.extend(nodes.clone());
        values.insert(input.clone(), input_high);
        evaluate(&function, &values)
    };
    let (low, high) = (value(false)?, value(true)?);
    if low == high {
        bail!("side state {:?} does not sensitise {} to {}", arc.side, input, arc.pin);
    }
    let positive = high;
    if arc.timing_type == "combinational" {
        let declared = arc.timing_sense == "positive_unate";
        if declared != positive || arc.timing_sense == "non_unate" {
            bail!("{} to {} is declared {} but the function gives the other sense", input, arc.pin, arc.timing_sense);
        }
    }
    // start the input where the output is low, so the first output edge rises
    Ok(Drive { input, start_high: !positive, first_rising: true, both_edges: true, side: arc.side.clone() })
}

// The clear pin starts released. The data pin joins the side state at the
// level that loads the output away from its cleared level.
fn clear_drive(cell: &CellSpec, arc: &DelayArc) -> Result<Drive> {
    let ff = cell.ff.as_ref().ok_or_else(|| anyhow::anyhow!("{} has no ff group", cell.name))?;
    let data = arc.data.clone().ok_or_else(|| anyhow::anyhow!("clear arc needs data"))?;
    let asserted = cell.clear_level(&arc.related_pin)?;
    let cleared = cell.cleared_output(&arc.pin)?;
    let sense = if asserted == cleared { "positive_unate" } else { "negative_unate" };
    if arc.timing_sense != sense {
        bail!("{} to {} is declared {} but the clear gives {sense}", arc.related_pin, arc.pin, arc.timing_sense);
    }
    let stored = |data_high: bool| -> Result<bool> {
        let mut values = arc.side.clone();
        values.insert(data.clone(), data_high);
        evaluate(&ff.next_state, &values)
    };
    if stored(false)? == stored(true)? {
        bail!("side state {:?} does not let {data} reach the storage node", arc.side);
    }
    // the clear takes IQ low, so the preset loads IQ high
    let data_high = stored(true)?;
    let mut side = arc.side.clone();
    side.insert(data, data_high);
    Ok(Drive { input: arc.related_pin.clone(), start_high: !asserted, first_rising: cleared, both_edges: false, side })
}

// Liberty tables that an arc measures
const BOTH_EDGES: [&str; 4] = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"];
const RISE_ONLY: [&str; 2] = ["cell_rise", "rise_transition"];
const FALL_ONLY: [&str; 2] = ["cell_fall", "fall_transition"];

// Every side state of the arc must measure the same tables.
pub fn table_names(cell: &CellSpec, arc: &DelayArc) -> Result<&'static [&'static str]> {
    let mut found: Option<&'static [&'static str]> = None;
    for index in 0..arc.side_states().len() {
        let drive = drive(cell, &arc.variant(index)?)?;
        let names: &'static [&'static str] = match (drive.both_edges, drive.first_rising) {
            (true, _) => &BOTH_EDGES,
            (false, true) => &RISE_ONLY,
            (false, false) => &FALL_ONLY,
        };
        if let Some(earlier) = found.filter(|earlier| *earlier != names) {
            bail!("side state {:?} of {} to {} measures {names:?}, an earlier one {earlier:?}", drive.side, arc.related_pin, arc.pin);
        }
        found = Some(names);
    }
    found.ok_or_else(|| anyhow::anyhow!("{} to {} has no side state", arc.related_pin, arc.pin))
}

pub struct DelayPoint {
    pub slew: f64,
    pub load: f64,
}

// Measured values of one point by Liberty table: the tables of the arc's
// table_names and no others.
#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    values: BTreeMap<&'static str, f64>,
}

impl Figures {
    pub fn new(values: &[(&'static str, f64)]) -> Figures {
        Figures { values: values.iter().copied().collect() }
    }

    pub fn get(&self, table: &str) -> Result<f64> {
        self.values.get(table).copied().ok_or_else(|| anyhow::anyhow!("the arc measures no {table}"))
    }

    pub fn tables(&self) -> Vec<&'static str> {
        self.values.keys().copied().collect()
    }
}

const FIGURES: [&str; 8] = ["tlast", "delay_first", "slew_first", "delay_second", "slew_second", "level_start", "level_first", "level_second"];
const CLEAR_FIGURES: [&str; 5] = ["tlast", "delay", "slew", "level_before", "level_after"];

// Render the deck of one arc over a list of points.
pub fn render(setup: &Setup, cell: &CellSpec, cell_deck: &CellDeck, arc: &DelayArc, points: &[DelayPoint]) -> Result<(String, Vec<f64>)> {
    let drive = drive(cell, arc)?;
    if !drive.both_edges {
        return render_clear(setup, cell, cell_deck, arc, &drive, points);
    }
    let vdd = setup.vdd();
    let sequential = arc.timing_type == "rising_edge";
    let mut sources = side_sources(&drive.side, vdd);
    if sequential {
        sources.push(format!("vclock {} 0 pwl(0 0 1e-9 0)", deck::node(&arc.related_pin)));
        sources.push(format!("vdata {} 0 pwl(0 0 1e-9 0)", deck::node(&drive.input)));
    } else {
        sources.push(format!("vinput {} 0 pwl(0 0 1e-9 0)", deck::node(&drive.input)));
    }
    let output = deck::node(&arc.pin);
    let mut blocks = Vec::new();
    let mut tstops = Vec::new();
    for (number, point) in points.iter().enumerate() {
        // the measured input edges rise then fall for a combinational arc;
        // a clock edge always rises
        let first_in_rising = sequential || !drive.start_high;
        let ramp_first = setup.ramp(point.slew, first_in_rising)?;
        let ramp_second = setup.ramp(point.slew, sequential || drive.start_high)?;
        let share_first = setup.input_share(first_in_rising);
        let share_second = setup.input_share(sequential || drive.start_high);
        let (alters, first_start, second_start, tstop);
        if sequential {
            let data_low = level(drive.start_high, vdd);
            let data_high = level(!drive.start_high, vdd);
            first_start = first_clock(point.load);
            let clock_high_end = first_start + ramp_first + settle(point.load).max(2e-9);
            second_start = clock_high_end + FAST + 0.5e-9;
            tstop = second_start + ramp_second + settle(point.load);
            let mut clock = preset_clock(vdd);
            clock.extend([
                (first_start, 0.0),
                (first_start + ramp_first, vdd),
                (clock_high_end, vdd),
                (clock_high_end + FAST, 0.0),
                (second_start, 0.0),
                (second_start + ramp_second, vdd),
            ]);
            let clock = pwl(&clock)?;
            // data changes well inside the clock's high phase, far from both
            // measured edges; an open latch would pass it on, so a latch's
            // data changes while its enable is low, as long before the
            // second edge as before the first
            let data_change = if cell.kind == CellKind::Latch { second_start - 0.2e-9 } else { first_start + ramp_first + 1.5e-9 };
            let data = pwl(&[
                (0.0, data_low),
                (first_start - 0.2e-9, data_low),
                (first_start - 0.2e-9 + FAST, data_high),
                (data_change, data_high),
                (data_change + FAST, data_low),
            ])?;
            alters = format!("alter @vclock[pwl] = [ {clock} ]\nalter @vdata[pwl] = [ {data} ]");
        } else {
            first_start = 0.2e-9;
            second_start = first_start + ramp_first + settle(point.load);
            tstop = second_start + ramp_second + settle(point.load);
            let start = level(drive.start_high, vdd);
            let other = level(!drive.start_high, vdd);
            let input = pwl(&[
                (0.0, start),
                (first_start, start),
                (first_start + ramp_first, other),
                (second_start, other),
                (second_start + ramp_second, start),
            ])?;
            alters = format!("alter @vinput[pwl] = [ {input} ]");
        }
        let (first_trig, first_targ) = setup.slew_levels(drive.first_rising);
        let (second_trig, second_targ) = setup.slew_levels(!drive.first_rising);
        let mut values = Values::new();
        values
            .set("id", number.to_string())
            .set("alters", alters)
            .num("load", point.load)
            .num("tstep", setup.tstep)
            .num("retry_step", setup.retry_step())
            .num("tstop", tstop)
            .set("output", output.clone())
            .num("settle_start", first_start)
            .num("settle_first", second_start)
            .num("settle_second", tstop - 1e-12)
            .num("vmid", setup.output_mid(drive.first_rising))
            .num("first_50", first_start + share_first * ramp_first)
            .num("first_start", first_start)
            .set("first_out", if drive.first_rising { "rise" } else { "fall" })
            .num("first_trig", first_trig)
            .num("first_targ", first_targ)
            .num("second_50", second_start + share_second * ramp_second)
            .num("second_start", second_start)
            .set("second_out", if drive.first_rising { "fall" } else { "rise" })
            .num("second_trig", second_trig)
            .num("second_targ", second_targ);
        if setup.output_mid(true) != setup.output_mid(false) {
            bail!("rise and fall output thresholds differ; the delay deck takes one");
        }
        blocks.push(deck::render(deck::DELAY_POINT, &values)?);
        tstops.push(tstop);
    }
    let deck_text = header(setup, cell, cell_deck, "delay", &sources.join("\n"), &format!("v({output})"), points.first().map(|point| point.load).unwrap_or(1e-15), &blocks.join("\n"))?;
    Ok((deck_text, tstops))
}

// One transient a point: a clock pulse loads the output away from its
// cleared level, which it reaches before the clear pin's edge as it would
// before a first clock edge, then the clear pin asserts with the point's slew.
fn render_clear(setup: &Setup, cell: &CellSpec, cell_deck: &CellDeck, arc: &DelayArc, drive: &Drive, points: &[DelayPoint]) -> Result<(String, Vec<f64>)> {
    let vdd = setup.vdd();
    let clock = cell.clock.as_ref().ok_or_else(|| anyhow::anyhow!("{} has no clock", cell.name))?;
    let mut sources = side_sources(&drive.side, vdd);
    sources.push(format!("vclock {} 0 pwl(0 0 1e-9 0)", deck::node(clock)));
    sources.push(format!("vinput {} 0 pwl(0 0 1e-9 0)", deck::node(&drive.input)));
    let output = deck::node(&arc.pin);
    let input_rising = !drive.start_high;
    let (released, asserted) = (level(drive.start_high, vdd), level(!drive.start_high, vdd));
    let preset = pwl(&preset_clock(vdd))?;
    let (slew_trig, slew_targ) = setup.slew_levels(drive.first_rising);
    let mut blocks = Vec::new();
    let mut tstops = Vec::new();
    for (number, point) in points.iter().enumerate() {
        let ramp = setup.ramp(point.slew, input_rising)?;
        let start = first_clock(point.load);
        let tstop = start + ramp + settle(point.load);
        let input = pwl(&[(0.0, released), (start, released), (start + ramp, asserted)])?;
        let mut values = Values::new();
        values
            .set("id", number.to_string())
            .set("alters", format!("alter @vclock[pwl] = [ {preset} ]\nalter @vinput[pwl] = [ {input} ]"))
            .num("load", point.load)
            .num("tstep", setup.tstep)
            .num("tstop", tstop)
            .set("output", output.clone())
            .num("edge_start", start)
            .num("edge_50", start + setup.input_share(input_rising) * ramp)
            .num("vmid", setup.output_mid(drive.first_rising))
            .set("out_edge", if drive.first_rising { "rise" } else { "fall" })
            .num("slew_trig", slew_trig)
            .num("slew_targ", slew_targ)
            .num("settle_at", tstop - 1e-12);
        blocks.push(deck::render(deck::CLEAR_POINT, &values)?);
        tstops.push(tstop);
    }
    let deck_text = header(setup, cell, cell_deck, "clear", &sources.join("\n"), &format!("v({output})"), points.first().map(|point| point.load).unwrap_or(1e-15), &blocks.join("\n"))?;
    Ok((deck_text, tstops))
}

#[allow(clippy::too_many_arguments)]
pub fn header(setup: &Setup, cell: &CellSpec, cell_deck: &CellDeck, kind: &str, sources: &str, saves: &str, load: f64, points: &str) -> Result<String> {
    let mut values = Values::new();
    values
        .set("deck", kind)
        .set("cell", cell.name.clone())
        .set("corner", setup.corner.name.clone())
        .set("models", setup.models.display().to_string())
        .set("process", setup.corner.process.clone())
        .set("netlist", cell_deck.netlist_path.display().to_string())
        .num("temp", setup.corner.temp)
        .set("options", setup.options.clone())
        .num("vdd", setup.vdd())
        .set("sources", sources)
        .set("instance", deck::instance(&cell_deck.netlist, &cell.name)?)
        .set("output", output_node(saves)?)
        .num("load", load)
        .set("saves", saves)
        .set("points", points);
    deck::render(deck::HEADER, &values)
}

// The load sits on the node of the first saved voltage.
fn output_node(saves: &str) -> Result<String> {
    saves
        .split_whitespace()
        .find_map(|save| save.strip_prefix("v(").and_then(|rest| rest.strip_suffix(')')))
        .map(str::to_string)
        .ok_or_else(|| anyhow::anyhow!("no saved output voltage in {saves}"))
}

// Read the figures of every point; a point that printed a figure twice or
// missed one fails the whole deck.
pub fn parse(log: &str, tstops: &[f64], drive: &Drive, setup: &Setup) -> Result<Vec<Figures>> {
    let records = ngspice::parse(log, if drive.both_edges { &FIGURES } else { &CLEAR_FIGURES })?;
    let points: Vec<&Record> = records.iter().filter(|record| record.kind == "point").collect();
    if points.len() != tstops.len() {
        bail!("deck printed {} points of {}", points.len(), tstops.len());
    }
    let mut out = Vec::new();
    for (number, (record, tstop)) in points.iter().zip(tstops).enumerate() {
        if record.id != number.to_string() {
            bail!("point {} printed out of order as {}", number, record.id);
        }
        let tlast = record.figure("tlast")?;
        if tlast < tstop * (1.0 - 1e-9) {
            bail!("point {number}: transient ended at {tlast:e} before its stop time {tstop:e}");
        }
        let figures = if drive.both_edges { both_edges(record, drive.first_rising, setup) } else { one_edge(record, drive.first_rising, setup) };
        out.push(figures.with_context(|| format!("point {number}"))?);
    }
    Ok(out)
}

// A positive 20 to 80 % time as a table value.
fn slew(record: &Record, name: &str, setup: &Setup) -> Result<f64> {
    let value = record.figure(name)?;
    if !(value > 0.0) {
        bail!("{name} is {value:e}, not positive");
    }
    Ok(setup.slew_value(value))
}

fn at_rail(volts: f64, high: bool, vdd: f64) -> bool {
    if high { volts >= (1.0 - SETTLED) * vdd } else { volts <= SETTLED * vdd }
}

fn both_edges(record: &Record, first_rising: bool, setup: &Setup) -> Result<Figures> {
    // the output must rest at its rail before the first edge and reach
    // each rail before the next edge
    let vdd = setup.vdd();
    let start = record.figure("level_start")?;
    if !at_rail(start, !first_rising, vdd) {
        bail!("output at {start:.3} V before its first edge, not settled at its rail");
    }
    let (high, low) = if first_rising {
        (record.figure("level_first")?, record.figure("level_second")?)
    } else {
        (record.figure("level_second")?, record.figure("level_first")?)
    };
    if !at_rail(high, true, vdd) || !at_rail(low, false, vdd) {
        bail!("output reached only {high:.3} V and {low:.3} V before the next edge");
    }
    // a slow input into a light load can give a negative delay, which
    // Liberty allows; a slew must be positive
    let (delay_first, slew_first) = (record.figure("delay_first")?, slew(record, "slew_first", setup)?);
    let (delay_second, slew_second) = (record.figure("delay_second")?, slew(record, "slew_second", setup)?);
    Ok(if first_rising {
        Figures::new(&[("cell_rise", delay_first), ("rise_transition", slew_first), ("cell_fall", delay_second), ("fall_transition", slew_second)])
    } else {
        Figures::new(&[("cell_fall", delay_first), ("fall_transition", slew_first), ("cell_rise", delay_second), ("rise_transition", slew_second)])
    })
}

// the output must rest at its loaded rail before the edge and reach the
// other one by the stop time
fn one_edge(record: &Record, rising: bool, setup: &Setup) -> Result<Figures> {
    let vdd = setup.vdd();
    let before = record.figure("level_before")?;
    if !at_rail(before, !rising, vdd) {
        bail!("output at {before:.3} V before the edge, not settled at its rail");
    }
    let after = record.figure("level_after")?;
    if !at_rail(after, rising, vdd) {
        bail!("output reached only {after:.3} V by the stop time");
    }
    let (delay, slew) = (record.figure("delay")?, slew(record, "slew", setup)?);
    Ok(if rising {
        Figures::new(&[("cell_rise", delay), ("rise_transition", slew)])
    } else {
        Figures::new(&[("cell_fall", delay), ("fall_transition", slew)])
    })
}

// The written figures of a point measured under several side states: each
// table's larger value on its own, which is the slower delay or slew.
pub fn slowest_of_sides(states: &[Figures]) -> Result<Figures> {
    let Some(first) = states.first() else {
        bail!("no side state was measured");
    };
    let tables = first.tables();
    for (index, figures) in states.iter().enumerate() {
        if figures.tables() != tables {
            bail!("side state {index} measured {:?}, side state 0 {tables:?}", figures.tables());
        }
    }
    let mut values = BTreeMap::new();
    for table in tables {
        let each = states.iter().map(|figures| figures.get(table)).collect::<Result<Vec<f64>>>()?;
        values.insert(table, worst_of_sides(&each).with_context(|| format!("{table} under {} side states", states.len()))?);
    }
    Ok(Figures { values })
}

// Every table the arc measures, at each point. An arc with several side
// states runs one deck a state, named after the state's index so that
// their logs stay apart.
pub fn run(setup: &Setup, cell: &CellSpec, cell_deck: &CellDeck, arc: &DelayArc, points: &[DelayPoint], name: &str) -> Result<(Vec<Figures>, Counts)> {
    let states = arc.side_states();
    if states.len() == 1 {
        return run_one(setup, cell, cell_deck, &arc.variant(0)?, points, name);
    }

    // one deck a side state
    let mut measured = Vec::new();
    let mut counts = Counts::default();
    for index in 0..states.len() {
        let deck_name = format!("{name}_side{index}");
        let (figures, deck_counts) = run_one(setup, cell, cell_deck, &arc.variant(index)?, points, &deck_name)
            .with_context(|| format!("side state {:?} of {} to {}", states[index], arc.related_pin, arc.pin))?;
        if figures.len() != points.len() {
            bail!("deck {deck_name} gave {} of {} points", figures.len(), points.len());
        }
        measured.push(figures);
        counts.add(&deck_counts);
    }

    // slowest state of each table at each point
    let mut out = Vec::new();
    for number in 0..points.len() {
        let at_point: Vec<Figures> = measured.iter().map(|figures| figures[number].clone()).collect();
        out.push(slowest_of_sides(&at_point).with_context(|| format!("point {number} of {} to {}", arc.related_pin, arc.pin))?);
    }
    Ok((out, counts))
}

fn run_one(setup: &Setup, cell: &CellSpec, cell_deck: &CellDeck, arc: &DelayArc, points: &[DelayPoint], name: &str) -> Result<(Vec<Figures>, Counts)> {
    let (deck_text, tstops) = render(setup, cell, cell_deck, arc, points)?;
    let folder = ngspice::worker_folder(&setup.runs);
    let session = ngspice::run(&folder, name, &deck_text, points.len() as u64)?;
    let figures = parse(&session.log, &tstops, &drive(cell, arc)?, setup)
        .with_context(|| format!("deck {} in {}", name, folder.display()))?;
    Ok((figures, session.counts))
}
