// ---------------------------------------------------------------------------
// temperature.rs  temperature sweep, model-card terms and model warnings
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail, ensure};
use rayon::prelude::*;

use crate::deck::{self, Values, pwl, spice_number};
use crate::kit::{Bin, Corner, HD, Kit, Library, TYPICAL_CORNER, statements};
use crate::measure::{FAST, OPTIONS, Setup};
use crate::ngspice::{self, Record};
use crate::results::Counts;
use crate::study::Commit;

// ---------------------------------------------------------------------------
// Sweep
// ---------------------------------------------------------------------------

pub const LOWEST: f64  = -40.0;
pub const HIGHEST: f64 = 150.0;
pub const STEP: f64    = 5.0;
// the automotive hot corner, whose log must carry no model warning
pub const HOT: f64     = 125.0;

// every temperature of the sweep, coldest first
pub fn temperatures() -> Vec<f64> {
    let count = ((HIGHEST - LOWEST) / STEP).round() as usize + 1;
    (0..count).map(|index| LOWEST + STEP * index as f64).collect()
}

pub const COMMAND: &str = "paceline temperature";
pub const REPORT: &str  = "reports/temperature.md";

// ---------------------------------------------------------------------------
// Smoothness
// ---------------------------------------------------------------------------

// Every second difference d(T+5) - 2 d(T) + d(T-5) must lie within this
// share of the size of the mean first difference. A step of size s between two
// temperatures shows as second differences of s and -s, and a kink that
// changes the slope by c shows as one of c, so half a mean step of either is
// caught. A smooth delay curve stays far inside: d proportional to T^1.5 in
// kelvin gives a second difference of about 1 % of the first difference
// over 5 C steps.
pub const SHARE: f64 = 0.5;

// temperatures match within this, as the sweep prints them to 12 digits
const SAME_TEMPERATURE: f64 = 1e-6;

#[derive(Clone, Debug, PartialEq)]
pub struct Smoothness {
    // (delay at HIGHEST - delay at LOWEST) / (points - 1), signed
    pub mean_step: f64,
    pub limit: f64,
    // temperature and signed value of the largest second difference in size
    pub worst: (f64, f64),
    // second differences past the limit, largest in size first
    pub over: Vec<(f64, f64)>,
    // temperatures whose step from 5 C below does not go the sweep's way
    pub reversals: Vec<f64>,
    pub lowest_delay: f64,
    pub highest_delay: f64,
}

impl Smoothness {
    pub fn passed(&self) -> bool {
        self.over.is_empty() && self.reversals.is_empty()
    }

    pub fn monotonic(&self) -> bool {
        self.reversals.is_empty()
    }

    // the way the delay moves as the temperature rises
    pub fn sense(&self) -> &'static str {
        match (self.monotonic(), self.mean_step > 0.0) {
            (false, _) => "not monotonic",
            (true, true) => "rises",
            (true, false) => "falls",
        }
    }
}

// Judge a sweep of (temperature, delay), coldest first. A short, non-finite
// or incomplete sweep is an error. The delay must move strictly one way at
// every step, the way of the whole sweep, and every second difference must
// lie within the limit; a sweep that misses either is judged and fails its
// verdict. A pull-up delay may fall with temperature, so either way passes.
pub fn judge(points: &[(f64, f64)]) -> Result<Smoothness> {
    ensure!(points.len() >= 3, "{} points, and a second difference needs at least three", points.len());
    for (temperature, delay) in points {
        ensure!(temperature.is_finite() && delay.is_finite(), "the delay at {temperature} C is {delay}, not a finite number");
    }
    for pair in points.windows(2) {
        let (below, above) = (pair[0].0, pair[1].0);
        ensure!((above - below - STEP).abs() < SAME_TEMPERATURE, "a gap in the sweep: {above} C follows {below} C, not {} C", below + STEP);
    }
    let (first, last) = (points[0], points[points.len() - 1]);
    ensure!((first.0 - LOWEST).abs() < SAME_TEMPERATURE, "the sweep starts at {} C, so {LOWEST} C is missing", first.0);
    ensure!((last.0 - HIGHEST).abs() < SAME_TEMPERATURE, "the sweep ends at {} C, so {HIGHEST} C is missing", last.0);

    let mean_step = (last.1 - first.1) / (points.len() - 1) as f64;
    let limit = SHARE * mean_step.abs();

    // second differences, each at its middle temperature
    let seconds: Vec<(f64, f64)> = points
        .windows(3)
        .map(|three| (three[1].0, three[2].1 - 2.0 * three[1].1 + three[0].1))
        .collect();
    let worst = seconds.iter().copied().fold(seconds[0], |best, next| if next.1.abs() > best.1.abs() { next } else { best });
    let mut over: Vec<(f64, f64)> = seconds.iter().copied().filter(|(_, value)| value.abs() > limit).collect();
    over.sort_by(|left, right| right.1.abs().total_cmp(&left.1.abs()));

    // a flat step goes neither way
    let reversals = points
        .windows(2)
        .filter(|pair| !((pair[1].1 - pair[0].1) * mean_step > 0.0))
        .map(|pair| pair[1].0)
        .collect();
    let delays = points.iter().map(|(_, delay)| *delay);
    Ok(Smoothness {
        mean_step,
        limit,
        worst,
        over,
        reversals,
        lowest_delay: delays.clone().fold(f64::INFINITY, f64::min),
        highest_delay: delays.fold(f64::NEG_INFINITY, f64::max),
    })
}

// ---------------------------------------------------------------------------
// Model warnings
// ---------------------------------------------------------------------------

// Words of the lines that ngspice prints when a model check finds a
// parameter out of range or when a model changes a value itself: the BSIM4
// checks print "Checking parameters for BSIM 4.5 model NAME" and then
// "Warning: ..." or "Fatal: ...", and the BSIM4 temperature code prints
// "... is clamped to ...", "... reset to ..." and "... is set to ...".
pub const WARNING_WORDS: [&str; 6] = ["warning", "fatal", "clamped", "reset to", "is set to", "checking parameters"];

// The files that the BSIM4 checks write beside the deck when they warn.
const CHECK_FILES: &str = "bsim";

// Lines of a log that carry a warning word, with their line numbers.
pub fn model_warnings(log: &str) -> Vec<(usize, String)> {
    log.lines()
        .enumerate()
        .filter(|(_, line)| {
            let lower = line.to_ascii_lowercase();
            WARNING_WORDS.iter().any(|word| lower.contains(word))
        })
        .map(|(number, line)| (number + 1, line.trim().to_string()))
        .collect()
}

// Check files of the BSIM4 models in a run folder, such as bsim4v5.out.
fn check_files(folder: &Path) -> Result<Vec<PathBuf>> {
    let mut found = Vec::new();
    for entry in std::fs::read_dir(folder).with_context(|| format!("reading {}", folder.display()))? {
        let path = entry?.path();
        let name = path.file_name().and_then(|name| name.to_str()).unwrap_or_default().to_ascii_lowercase();
        if name.starts_with(CHECK_FILES) && name.ends_with(".out") {
            found.push(path);
        }
    }
    Ok(found)
}

// ---------------------------------------------------------------------------
// Model-card temperature terms
// ---------------------------------------------------------------------------

// BSIM4 temperature parameters, as the model cards may carry them
pub const TERMS: [&str; 35] = [
    "tnom", "tempmod", "ute", "kt1", "kt1l", "kt2", "ua1", "ub1", "uc1", "ud1", "ucste", "at", "prt",
    "tvoff", "tvfbsdoff", "tnfactor", "teta0", "tku0", "xtis", "xtid", "tpb", "tpbsw", "tpbswg", "tcj",
    "tcjsw", "tcjswg", "tnjts", "tnjtssw", "tnjtsswg", "xtss", "xtsd", "xtssws", "xtsswd", "xtsswgs", "xtsswgd",
];

// the terms that also have length, width and area forms (l, w and p)
const SIZED: [&str; 15] = ["ute", "kt1", "kt1l", "kt2", "ua1", "ub1", "uc1", "ud1", "ucste", "at", "prt", "tvoff", "tvfbsdoff", "tnfactor", "teta0"];

// The base term of a card key, kt1 for kt1 and for lkt1, wkt1 and pkt1.
pub fn base_term(key: &str) -> Option<&'static str> {
    if let Some(term) = TERMS.iter().find(|term| **term == key) {
        return Some(term);
    }
    let rest = key.strip_prefix(['l', 'w', 'p'])?;
    SIZED.iter().find(|term| **term == rest).copied()
}

// The temperature terms of one model subcircuit's .model cards, one card a
// bin, values by term (l, w and p forms under their own names).
#[derive(Clone, Debug, PartialEq)]
pub struct DeviceTerms {
    pub device: String,
    // file as written in reports
    pub source: String,
    pub bins: Vec<Bin>,
    pub values: BTreeMap<String, Vec<Option<f64>>>,
}

// Bins that carry a term and the term's least and greatest value over them.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct TermRange {
    pub bins: usize,
    pub low: f64,
    pub high: f64,
}

impl DeviceTerms {
    // Range over the listed bins, or over every bin for None.
    pub fn range(&self, term: &str, only: Option<&BTreeSet<usize>>) -> Option<TermRange> {
        let values: Vec<f64> = self
            .values
            .get(term)?
            .iter()
            .enumerate()
            .filter(|(index, _)| only.is_none_or(|only| only.contains(index)))
            .filter_map(|(_, value)| *value)
            .collect();
        if values.is_empty() {
            return None;
        }
        Some(TermRange {
            bins: values.len(),
            low: values.iter().copied().fold(f64::INFINITY, f64::min),
            high: values.iter().copied().fold(f64::NEG_INFINITY, f64::max),
        })
    }

    // the base terms that some bin carries, in the order of TERMS
    pub fn base_terms(&self) -> Vec<&'static str> {
        TERMS.iter().copied().filter(|term| self.values.contains_key(*term)).collect()
    }

    // the l, w and p forms of a base term that some bin carries
    pub fn sized_forms(&self, term: &str) -> Vec<String> {
        ["l", "w", "p"].iter().map(|prefix| format!("{prefix}{term}")).filter(|form| self.values.contains_key(form)).collect()
    }

    // the first bin that holds a device, as ngspice picks it
    pub fn bin_of(&self, length: f64, width: f64) -> Option<usize> {
        self.bins.iter().position(|bin| bin.holds(length, width))
    }
}

// `name = value` pairs of one joined card after its first three words
// (.model NAME TYPE), written `a=b`, `a = b`, `a= b` or `a =b`, with braced
// expressions kept whole and one pair of parentheses around the list allowed.
pub fn card_pairs(card: &str) -> Result<Vec<(String, String)>> {
    let mut words: Vec<String> = Vec::new();
    let mut word = String::new();
    let mut depth = 0usize;
    for c in card.chars() {
        match c {
            '{' => {
                depth += 1;
                word.push(c);
            }
            '}' => {
                depth = depth.checked_sub(1).ok_or_else(|| anyhow!("unbalanced braces"))?;
                word.push(c);
            }
            _ if depth > 0 => word.push(c),
            '=' => {
                if !word.is_empty() {
                    words.push(std::mem::take(&mut word));
                }
                words.push("=".to_string());
            }
            c if c.is_whitespace() => {
                if !word.is_empty() {
                    words.push(std::mem::take(&mut word));
                }
            }
            _ => word.push(c),
        }
    }
    ensure!(depth == 0, "unbalanced braces");
    if !word.is_empty() {
        words.push(word);
    }
    ensure!(words.len() >= 3, "a .model card needs a name and a type");

    // parameter list, parentheses dropped
    let mut rest: Vec<String> = words[3..].to_vec();
    if let Some(first) = rest.first_mut()
        && let Some(stripped) = first.strip_prefix('(')
    {
        *first = stripped.to_string();
        let last = rest.last_mut().unwrap();
        let Some(stripped) = last.strip_suffix(')') else { bail!("a '(' opens the parameter list and no ')' closes it") };
        *last = stripped.to_string();
        rest.retain(|word| !word.is_empty());
    }

    let mut pairs: Vec<(String, String)> = Vec::new();
    let mut index = 0;
    while index < rest.len() {
        let name = &rest[index];
        let is_name = name.starts_with(|c: char| c.is_ascii_alphabetic()) && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
        if !is_name || rest.get(index + 1).map(String::as_str) != Some("=") {
            bail!("{name:?} is not the name of a name = value pair");
        }
        let Some(value) = rest.get(index + 2).filter(|value| *value != "=") else { bail!("{name} has no value") };
        let key = name.to_ascii_lowercase();
        if pairs.iter().any(|(known, _)| *known == key) {
            bail!("{key} is given twice");
        }
        pairs.push((key, value.clone()));
        index += 3;
    }
    Ok(pairs)
}

// A plain decimal number, as every temperature term of the kit is written;
// an expression or a unit suffix cannot give a range and fails.
fn plain_number(key: &str, value: &str) -> Result<f64> {
    let number: f64 = value.parse().map_err(|_| anyhow!("{key} = {value} is not a plain number"))?;
    ensure!(number.is_finite(), "{key} = {value} is not finite");
    Ok(number)
}

fn card_bin(pairs: &[(String, String)]) -> Result<Bin> {
    let mut limits: BTreeMap<&str, f64> = BTreeMap::new();
    for (key, value) in pairs {
        if let Some(limit) = ["lmin", "lmax", "wmin", "wmax"].into_iter().find(|limit| limit == key) {
            limits.insert(limit, plain_number(key, value)?);
        }
    }
    match limits.len() {
        0 => Ok(Bin { lmin: 0.0, lmax: f64::INFINITY, wmin: 0.0, wmax: f64::INFINITY }),
        4 => Ok(Bin { lmin: limits["lmin"], lmax: limits["lmax"], wmin: limits["wmin"], wmax: limits["wmax"] }),
        _ => bail!("the card gives only {:?} of lmin, lmax, wmin and wmax", limits.keys().collect::<Vec<_>>()),
    }
}

fn card_word<'a>(text: &'a str, index: usize) -> Option<&'a str> {
    text.split_whitespace().nth(index)
}

fn is_card(text: &str, card: &str) -> bool {
    card_word(text, 0).is_some_and(|word| word.eq_ignore_ascii_case(card))
}

// The terms of every listed device that this model file defines.
pub fn file_terms(text: &str, source: &str, devices: &BTreeSet<String>) -> Result<Vec<DeviceTerms>> {
    let cards = statements(text).with_context(|| format!("in {source}"))?;
    let mut found: Vec<DeviceTerms> = Vec::new();
    for (start, (line, card)) in cards.iter().enumerate() {
        if !is_card(card, ".subckt") {
            continue;
        }
        let Some(device) = card_word(card, 1).filter(|name| devices.contains(*name)) else { continue };
        if found.iter().any(|known| known.device == device) {
            bail!("{source} line {line}: {device} is defined twice");
        }

        // .model cards up to .ends
        let mut terms = DeviceTerms { device: device.to_string(), source: source.to_string(), bins: Vec::new(), values: BTreeMap::new() };
        let mut closed = false;
        for (model_line, model) in &cards[start + 1..] {
            if is_card(model, ".ends") {
                closed = true;
                break;
            }
            if is_card(model, ".subckt") {
                break;
            }
            if !is_card(model, ".model") {
                continue;
            }
            let context = || format!("{source} line {model_line}: a .model card of {device}");
            let pairs = card_pairs(model).with_context(context)?;
            let bin = card_bin(&pairs).with_context(context)?;
            let index = terms.bins.len();
            terms.bins.push(bin);
            for (key, value) in &pairs {
                if base_term(key).is_none() {
                    continue;
                }
                let number = plain_number(key, value).with_context(context)?;
                terms.values.entry(key.clone()).or_default().resize(index, None);
                terms.values.get_mut(key).unwrap().push(Some(number));
            }
        }
        ensure!(closed, "{source} line {line}: {device} has no .ends");
        ensure!(!terms.bins.is_empty(), "{source} line {line}: {device} has no .model card");
        for values in terms.values.values_mut() {
            values.resize(terms.bins.len(), None);
        }
        found.push(terms);
    }
    Ok(found)
}

// Terms of every listed device over (source, text) files in order. A device
// that no file defines, or that two define, fails.
pub fn terms_in(files: &[(String, String)], devices: &BTreeSet<String>) -> Result<BTreeMap<String, DeviceTerms>> {
    let mut found = BTreeMap::new();
    for (source, text) in files {
        gather(&mut found, text, source, devices)?;
    }
    complete(found, devices)
}

// Terms of every listed device from the files that the tt section of the
// combined models includes, read until every device is found.
pub fn kit_terms(kit: &Kit, devices: &BTreeSet<String>) -> Result<BTreeMap<String, DeviceTerms>> {
    let mut found = BTreeMap::new();
    kit.walk_section("tt", |path, text| {
        gather(&mut found, text, &kit.relative(&lexical(path)), devices)?;
        Ok(found.len() == devices.len())
    })?;
    complete(found, devices)
}

// A path with its `..` components taken out by name, so that a model file
// reached through corners/../../../libs.ref reads as libs.ref.
fn lexical(path: &Path) -> PathBuf {
    let mut out = PathBuf::new();
    for component in path.components() {
        match component {
            std::path::Component::ParentDir if out.file_name().is_some() => {
                out.pop();
            }
            std::path::Component::CurDir => {}
            other => out.push(other),
        }
    }
    out
}

fn gather(found: &mut BTreeMap<String, DeviceTerms>, text: &str, source: &str, devices: &BTreeSet<String>) -> Result<()> {
    for terms in file_terms(text, source, devices)? {
        if let Some(earlier) = found.get(&terms.device) {
            bail!("{} is defined in {} and again in {source}", terms.device, earlier.source);
        }
        found.insert(terms.device.clone(), terms);
    }
    Ok(())
}

fn complete(found: BTreeMap<String, DeviceTerms>, devices: &BTreeSet<String>) -> Result<BTreeMap<String, DeviceTerms>> {
    let missing: Vec<&String> = devices.iter().filter(|device| !found.contains_key(*device)).collect();
    ensure!(missing.is_empty(), "no model file defines the cards of {missing:?}");
    Ok(found)
}

// One transistor of a kit netlist, sizes in metres.
#[derive(Clone, Debug, PartialEq)]
pub struct CellDevice {
    pub name: String,
    pub model: String,
    pub length: f64,
    pub width: f64,
}

// A size as the hd netlists write it (650000u), in metres. The combined
// models set scale=1u, so 650000u is read as 0.65 and then scaled to microns.
fn netlist_size(value: &str) -> Result<f64> {
    let (number, factor) = match value.strip_suffix(['u', 'U']) {
        Some(number) => (number, 1e-6),
        None => (value, 1.0),
    };
    let number: f64 = number.parse().map_err(|_| anyhow!("garbled size {value}"))?;
    ensure!(number.is_finite() && number > 0.0, "size {value} is not positive");
    Ok(number * factor * 1e-6)
}

// The X cards of one hd subcircuit.
pub fn cell_devices(subckt: &str) -> Result<Vec<CellDevice>> {
    let mut devices = Vec::new();
    for (line, card) in statements(subckt)? {
        let words: Vec<&str> = card.split_whitespace().collect();
        if !words[0].starts_with(['X', 'x']) {
            continue;
        }
        let fields = words.iter().take_while(|word| !word.contains('=')).count();
        ensure!(fields == 6, "line {line}: {} has {fields} fields before its parameters, not name, four nodes and model", words[0]);
        let size = |key: &str| -> Result<f64> {
            let found: Vec<&str> = words[fields..].iter().filter_map(|word| word.split_once('=')).filter(|(name, _)| name.eq_ignore_ascii_case(key)).map(|(_, value)| value).collect();
            match found.as_slice() {
                [value] => netlist_size(value).with_context(|| format!("line {line}: {} {key}", words[0])),
                _ => bail!("line {line}: {} gives {key} {} times", words[0], found.len()),
            }
        };
        devices.push(CellDevice { name: words[0].to_string(), model: words[5].to_string(), length: size("l")?, width: size("w")? });
    }
    ensure!(!devices.is_empty(), "the subcircuit has no X card");
    Ok(devices)
}

// ---------------------------------------------------------------------------
// Decks
// ---------------------------------------------------------------------------

// input slew of every measured edge, and the output load
pub const SLEW: f64          = 0.1e-9;
pub const LOAD: f64          = 5e-15;
pub const TSTEP: f64         = 1e-12;

// probe resistor: nominal temperature in C, tc1 per C, and 1 mA times 1 kOhm
const PROBE_TNOM: f64        = 25.0;
const PROBE_TC1: f64         = 1e-3;
const PROBE_VOLTS: f64       = 1.0;
const PROBE_TIME: f64        = 0.05e-9;

// inv_1: A rises, then falls
const RISE_START: f64        = 0.2e-9;
const FALL_START: f64        = 1.5e-9;
const INVERTER_STOP: f64     = 3.0e-9;

// sdfxtp_1: a preset pulse with D low loads Q low, D rises, then the edge
const PRESET_START: f64      = 0.1e-9;
const PRESET_END: f64        = 0.3e-9;
const DATA_RISE: f64         = 0.5e-9;
const EDGE_START: f64        = 1.5e-9;
const FLOP_STOP: f64         = 2.5e-9;

// levels are read 1 ps before the stop time
const END_MARGIN: f64        = 1e-12;
// a settled level lies within this share of VDD of its rail
const SETTLED: f64           = 0.01;

// The cells of the sweep. Each sequence is a figure of its deck and the
// label that the report gives it.
pub struct Sweep {
    pub cell: &'static str,
    pub sequences: &'static [(&'static str, &'static str)],
}

pub const SWEEPS: [Sweep; 2] = [
    Sweep { cell: "inv_1", sequences: &[("delay_fall", "inv_1 A to Y, cell_fall"), ("delay_rise", "inv_1 A to Y, cell_rise")] },
    Sweep { cell: "sdfxtp_1", sequences: &[("clock_to_q", "sdfxtp_1 CLK to Q, cell_rise")] },
];

// What one deck measures besides its delays: levels that must sit at a rail.
struct Plan {
    sources: Vec<String>,
    output: String,
    measures: Vec<String>,
    delays: Vec<&'static str>,
    levels: Vec<(&'static str, bool)>,
    tstop: f64,
}

fn inverter_plan(setup: &Setup) -> Result<Plan> {
    let vdd = setup.vdd();
    let (rise_ramp, fall_ramp) = (setup.ramp(SLEW, true)?, setup.ramp(SLEW, false)?);
    let rise_50 = RISE_START + rise_ramp * setup.input_share(true);
    let fall_50 = FALL_START + fall_ramp * setup.input_share(false);
    let input = pwl(&[(0.0, 0.0), (RISE_START, 0.0), (RISE_START + rise_ramp, vdd), (FALL_START, vdd), (FALL_START + fall_ramp, 0.0)])?;
    let n = spice_number;
    Ok(Plan {
        sources: vec![format!("vinput a 0 pwl({input})")],
        output: "y".to_string(),
        measures: vec![
            format!("meas tran fall_m trig at={} targ v(y) val={} fall=1 td={}", n(rise_50), n(setup.output_mid(false)), n(RISE_START)),
            format!("meas tran rise_m trig at={} targ v(y) val={} rise=1 td={}", n(fall_50), n(setup.output_mid(true)), n(FALL_START)),
            format!("meas tran before_m find v(y) at={}", n(RISE_START)),
            format!("meas tran between_m find v(y) at={}", n(FALL_START)),
            format!("meas tran after_m find v(y) at={}", n(INVERTER_STOP - END_MARGIN)),
            "let delay_fall = fall_m".to_string(),
            "let delay_rise = rise_m".to_string(),
            "let before = before_m".to_string(),
            "let between = between_m".to_string(),
            "let after = after_m".to_string(),
        ],
        delays: vec!["delay_fall", "delay_rise"],
        levels: vec![("before", true), ("between", false), ("after", true)],
        tstop: INVERTER_STOP,
    })
}

fn flop_plan(setup: &Setup) -> Result<Plan> {
    let vdd = setup.vdd();
    let ramp = setup.ramp(SLEW, true)?;
    let edge_50 = EDGE_START + ramp * setup.input_share(true);
    let clock = pwl(&[
        (0.0, 0.0),
        (PRESET_START, 0.0),
        (PRESET_START + FAST, vdd),
        (PRESET_END, vdd),
        (PRESET_END + FAST, 0.0),
        (EDGE_START, 0.0),
        (EDGE_START + ramp, vdd),
    ])?;
    let data = pwl(&[(0.0, 0.0), (DATA_RISE, 0.0), (DATA_RISE + FAST, vdd)])?;
    let n = spice_number;
    Ok(Plan {
        sources: vec![
            format!("vclock clk 0 pwl({clock})"),
            format!("vdata d 0 pwl({data})"),
            "vside_sce sce 0 0".to_string(),
            "vside_scd scd 0 0".to_string(),
        ],
        output: "q".to_string(),
        measures: vec![
            format!("meas tran clock_m trig at={} targ v(q) val={} rise=1 td={}", n(edge_50), n(setup.output_mid(true)), n(EDGE_START)),
            format!("meas tran before_m find v(q) at={}", n(EDGE_START)),
            format!("meas tran after_m find v(q) at={}", n(FLOP_STOP - END_MARGIN)),
            "let clock_to_q = clock_m".to_string(),
            "let before = before_m".to_string(),
            "let after = after_m".to_string(),
        ],
        delays: vec!["clock_to_q"],
        levels: vec![("before", false), ("after", true)],
        tstop: FLOP_STOP,
    })
}

fn plan(short: &str, setup: &Setup) -> Result<Plan> {
    match short {
        "inv_1" => inverter_plan(setup),
        "sdfxtp_1" => flop_plan(setup),
        other => bail!("no temperature sweep for {other}"),
    }
}

// The sweep deck of one cell.
pub fn render(setup: &Setup, cell: &str, netlist_path: &Path, netlist: &str, short: &str) -> Result<String> {
    let plan = plan(short, setup)?;
    let temperatures: Vec<String> = temperatures().iter().map(|temperature| format!("{temperature}")).collect();
    let mut figures: Vec<&str> = plan.delays.clone();
    figures.extend(plan.levels.iter().map(|(name, _)| *name));
    let mut values = Values::new();
    values
        .set("cell", cell)
        .set("models", setup.models.display().to_string())
        .set("process", setup.corner.process.clone())
        .set("netlist", netlist_path.display().to_string())
        .num("first", LOWEST)
        .set("options", setup.options.clone())
        .num("vdd", setup.vdd())
        .set("sources", plan.sources.join("\n"))
        .set("instance", deck::instance(netlist, cell)?)
        .set("output", plan.output.clone())
        .num("load", LOAD)
        .num("probe_tnom", PROBE_TNOM)
        .set("saves", format!("v({})", plan.output))
        .set("temperatures", temperatures.join(" "))
        .num("tstep", setup.tstep)
        .num("tstop", plan.tstop)
        .num("probe_time", PROBE_TIME)
        .set("measures", plan.measures.iter().map(|line| format!("  {line}")).collect::<Vec<_>>().join("\n"))
        .set("figures", figures.join(" "));
    deck::render(deck::TEMPERATURE_SWEEP, &values)
}

// The temperature that the probe resistor read, in C.
pub fn probe_temperature(volts: f64) -> f64 {
    PROBE_TNOM + (volts / PROBE_VOLTS - 1.0) / PROBE_TC1
}

// The temperatures of ngspice's "Doing analysis at TEMP = ..." lines, in
// log order.
pub fn analysis_temperatures(log: &str) -> Result<Vec<f64>> {
    let mut found = Vec::new();
    for (number, line) in log.lines().enumerate() {
        let Some(rest) = line.trim().strip_prefix("Doing analysis at TEMP =") else { continue };
        let text = rest.split_whitespace().next().unwrap_or_default();
        let value: f64 = text.parse().map_err(|_| anyhow!("line {}: garbled analysis temperature: {}", number + 1, line.trim()))?;
        found.push(value);
    }
    Ok(found)
}

// One deck's sweep, checked.
#[derive(Clone, Debug)]
pub struct DeckRun {
    pub cell: String,
    pub counts: Counts,
    // figure name to (temperature, value), coldest first
    pub delays: BTreeMap<String, Vec<(f64, f64)>>,
    pub warnings: Vec<String>,
}

// Read a sweep's records: the checks record, then one point a temperature
// in sweep order, each with every figure finite, its levels at their rails,
// its transient at its stop time and its probe at its temperature.
pub fn read_points(records: &[Record], delays: &[&str], levels: &[(&str, bool)], tstop: f64, vdd: f64) -> Result<BTreeMap<String, Vec<(f64, f64)>>> {
    let expected = temperatures();
    let checks = records.first().filter(|record| record.kind == "result" && record.id == "checks").ok_or_else(|| anyhow!("the deck printed no checks record first"))?;
    ensure!(checks.figure("modcheck")? == 1.0, "ng_nomodcheck is set, so ngspice ran without its model checks");
    let points = &records[1..];
    ensure!(points.len() == expected.len(), "the deck printed {} points, the sweep has {}", points.len(), expected.len());

    let mut out: BTreeMap<String, Vec<(f64, f64)>> = delays.iter().map(|name| (name.to_string(), Vec::new())).collect();
    for (record, temperature) in points.iter().zip(&expected) {
        ensure!(record.kind == "point", "record {} {} where a point was expected", record.kind, record.id);
        let printed: f64 = record.id.parse().map_err(|_| anyhow!("point id {} is not a temperature", record.id))?;
        ensure!((printed - temperature).abs() < SAME_TEMPERATURE, "point {} where {temperature} C was expected", record.id);
        ensure!(record.figure("tlast")? >= tstop * (1.0 - 1e-9), "the transient at {temperature} C stopped at {:e} s, before {tstop:e} s", record.figure("tlast")?);
        let probe = probe_temperature(record.figure("probe")?);
        ensure!((probe - temperature).abs() < 1e-3, "the transient set to {temperature} C ran at {probe} C");
        for (name, high) in levels {
            let level = record.figure(name)?;
            let settled = if *high { level > (1.0 - SETTLED) * vdd } else { level < SETTLED * vdd };
            ensure!(settled, "at {temperature} C the output level {name} is {level} V, not at the {} rail", if *high { "high" } else { "low" });
        }
        for name in delays {
            let delay = record.figure(name)?;
            ensure!(delay > 0.0, "at {temperature} C {name} is {delay:e} s, not positive");
            out.get_mut(*name).unwrap().push((*temperature, delay));
        }
    }
    Ok(out)
}

fn run_deck(setup: &Setup, kit: &Kit, folder: &Path, short: &str) -> Result<DeckRun> {
    let library = Library::Hd;
    let cell = library.full_name(short)?;
    let netlist = kit.subckt(HD, &cell)?;
    let netlist_path = folder.join(format!("{cell}.sp"));
    std::fs::write(&netlist_path, format!("* {cell} from {}\n{netlist}\n", kit.relative(&kit.netlist_path(HD)?)))?;
    let deck = render(setup, &cell, &netlist_path, &netlist, short)?;
    let plan = plan(short, setup)?;

    // checks of an earlier run must not count
    let runs = ngspice::worker_folder(&setup.runs);
    std::fs::create_dir_all(&runs)?;
    for stale in check_files(&runs)? {
        std::fs::remove_file(&stale)?;
    }
    let name = format!("temperature_{short}");
    let session = ngspice::run(&runs, &name, &deck, temperatures().len() as u64)?;

    // model warnings and check files
    let mut warnings: Vec<String> = model_warnings(&session.log).into_iter().map(|(line, text)| format!("{name}.log line {line}: {text}")).collect();
    for file in check_files(&runs)? {
        warnings.push(format!("ngspice wrote {}", file.file_name().unwrap_or_default().to_string_lossy()));
    }

    // every transient at its temperature, by ngspice's own account
    let analysed = analysis_temperatures(&session.log)?;
    let expected = temperatures();
    ensure!(
        analysed.len() == expected.len() && analysed.iter().zip(&expected).all(|(left, right)| (left - right).abs() < SAME_TEMPERATURE),
        "{name}: ngspice reports analyses at {analysed:?} C, not the sweep's temperatures"
    );

    let mut names: Vec<&str> = vec!["modcheck", "tlast", "probe"];
    names.extend(plan.delays.iter().copied());
    names.extend(plan.levels.iter().map(|(figure, _)| *figure));
    let records = ngspice::parse(&session.log, &names).with_context(|| format!("in {name}.log"))?;
    let delays = read_points(&records, &plan.delays, &plan.levels, plan.tstop, setup.vdd()).with_context(|| format!("in {name}.log"))?;
    Ok(DeckRun { cell, counts: session.counts, delays, warnings })
}

// ---------------------------------------------------------------------------
// The whole check
// ---------------------------------------------------------------------------

pub struct Sequence {
    pub label: &'static str,
    pub points: Vec<(f64, f64)>,
    pub smoothness: Smoothness,
}

pub struct Outcome {
    pub runs: Vec<DeckRun>,
    pub sequences: Vec<Sequence>,
    pub terms: BTreeMap<String, DeviceTerms>,
    // by device, the bins that hold the devices of the two cells
    pub used_bins: BTreeMap<String, BTreeSet<usize>>,
    pub workers: usize,
}

impl Outcome {
    pub fn warnings(&self) -> Vec<&String> {
        self.runs.iter().flat_map(|run| &run.warnings).collect()
    }

    pub fn counts(&self) -> Counts {
        let mut counts = Counts::default();
        for run in &self.runs {
            counts.add(&run.counts);
        }
        counts
    }

    pub fn failures(&self) -> Vec<String> {
        let mut failures = Vec::new();
        for sequence in &self.sequences {
            let smoothness = &sequence.smoothness;
            if !smoothness.monotonic() {
                let temperatures: Vec<String> = smoothness.reversals.iter().map(|temperature| temperature.to_string()).collect();
                failures.push(format!("{}: the delay turns back at {} C", sequence.label, temperatures.join(", ")));
            }
            for (temperature, value) in &smoothness.over {
                failures.push(format!("{}: second difference {:.4} ps at {temperature} C exceeds {:.4} ps", sequence.label, value * 1e12, smoothness.limit * 1e12));
            }
        }
        for warning in self.warnings() {
            failures.push(format!("model warning: {warning}"));
        }
        failures
    }
}

// Setup of the sweep: hd thresholds of tt_025C_1v80, the tt models, a 1 ps step.
pub fn setup(root: &Path, kit: &Kit) -> Result<Setup> {
    let runs = root.join("build").join("temperature").join("runs");
    std::fs::create_dir_all(&runs)?;
    let runs = runs.canonicalize()?;
    let corner = Corner::parse(TYPICAL_CORNER)?;
    Ok(Setup {
        models: kit.write_model_section(&corner.process, &runs)?,
        header: kit.header(HD, TYPICAL_CORNER)?,
        corner,
        runs,
        options: OPTIONS.to_string(),
        tstep: TSTEP,
    })
}

pub fn run(root: &Path, kit: &Kit, workers: usize) -> Result<Outcome> {
    // model cards first, as they need no ngspice
    let mut devices: Vec<CellDevice> = Vec::new();
    for sweep in &SWEEPS {
        let cell = Library::Hd.full_name(sweep.cell)?;
        devices.extend(cell_devices(&kit.subckt(HD, &cell)?).with_context(|| format!("in {cell}"))?);
    }
    let names: BTreeSet<String> = devices.iter().map(|device| device.model.clone()).collect();
    let terms = kit_terms(kit, &names)?;
    let mut used_bins: BTreeMap<String, BTreeSet<usize>> = BTreeMap::new();
    for device in &devices {
        let bin = terms[&device.model]
            .bin_of(device.length, device.width)
            .ok_or_else(|| anyhow!("no bin of {} holds {} (l = {:e} m, w = {:e} m)", device.model, device.name, device.length, device.width))?;
        used_bins.entry(device.model.clone()).or_default().insert(bin);
    }

    // one deck a cell
    let setup = setup(root, kit)?;
    let folder = setup.runs.parent().ok_or_else(|| anyhow!("runs folder has no parent"))?.to_path_buf();
    let workers = workers.clamp(1, SWEEPS.len());
    let pool = rayon::ThreadPoolBuilder::new().num_threads(workers).build()?;
    let outcomes: Vec<Result<DeckRun>> = pool.install(|| SWEEPS.par_iter().with_max_len(1).map(|sweep| run_deck(&setup, kit, &folder, sweep.cell)).collect());
    let mut runs = Vec::new();
    for (sweep, outcome) in SWEEPS.iter().zip(outcomes) {
        let run = outcome.with_context(|| format!("temperature sweep of {}", sweep.cell))?;
        eprintln!("temperature: {} swept, {} transients, {:.1} CPU s", run.cell, run.counts.transients, run.counts.cpu_seconds);
        runs.push(run);
    }

    let mut sequences = Vec::new();
    for (sweep, run) in SWEEPS.iter().zip(&runs) {
        for (figure, label) in sweep.sequences {
            let points = run.delays.get(*figure).cloned().ok_or_else(|| anyhow!("{} has no {figure}", run.cell))?;
            let smoothness = judge(&points).with_context(|| label.to_string())?;
            sequences.push(Sequence { label, points, smoothness });
        }
    }
    Ok(Outcome { runs, sequences, terms, used_bins, workers })
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

// A value to about five significant digits, plain where that reads well.
pub fn figure(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let magnitude = value.abs().log10().floor() as i32;
    if !(-3..5).contains(&magnitude) {
        return format!("{value:.4e}");
    }
    let decimals = (4 - magnitude).max(0) as usize;
    let text = format!("{value:.decimals$}");
    if text.contains('.') { text.trim_end_matches('0').trim_end_matches('.').to_string() } else { text }
}

fn range_text(range: Option<TermRange>) -> String {
    match range {
        None => "-".to_string(),
        Some(range) if figure(range.low) == figure(range.high) => figure(range.low),
        Some(range) => format!("{} to {}", figure(range.low), figure(range.high)),
    }
}

fn ps(seconds: f64) -> String {
    format!("{:.3}", seconds * 1e12)
}

pub fn report(outcome: &Outcome, commit: &Commit) -> Result<String> {
    let mut out = String::new();
    let mut line = |text: &str| {
        out.push_str(text);
        out.push('\n');
    };
    let counts = outcome.counts();
    let temperatures = temperatures();

    line("# Temperature sweep");
    line("");
    line(&format!("This report was generated by `{COMMAND}` on commit {}. Every run of the command rewrites it, so it is not edited by hand.", commit.describe()));
    line("");

    line("## 1. Runs");
    line("");
    line(&format!(
        "Each cell was swept in one ngspice session of the tt models at {} V, from {LOWEST} C to {HIGHEST} C in {STEP} C steps, one transient a temperature set with `option temp` and a {} ps step. \
         The measured input edges are straight ramps of {} ns (20 to 80 %), the output drives a {} fF load, and the delays are taken between the 50 % points of the hd tt_025C_1v80 header. \
         A probe resistor with tc1 = 1e-3 per C in each deck read back every temperature, and ngspice reported each analysis at its temperature. \
         The sessions are given below, with CPU time as the kernel counted it for ngspice, model loads included.",
        figure(Corner::parse(TYPICAL_CORNER)?.vdd),
        figure(TSTEP * 1e12),
        figure(SLEW * 1e9),
        figure(LOAD * 1e15),
    ));
    line("");
    line("| Deck | Cell | Model loads | Transients | CPU s |");
    line("|---|---|---|---|---|");
    for run in &outcome.runs {
        line(&format!("| temperature_{} | {} | {} | {} | {:.1} |", run.cell.trim_start_matches(&format!("{HD}__")), run.cell, run.counts.model_loads, run.counts.transients, run.counts.cpu_seconds));
    }
    line(&format!("| all | {} decks | {} | {} | {:.1} |", counts.decks, counts.model_loads, counts.transients, counts.cpu_seconds));
    line("");

    line("## 2. Delays");
    line("");
    line("The delays of every temperature are given below in ps.");
    line("");
    let labels: Vec<&str> = outcome.sequences.iter().map(|sequence| sequence.label).collect();
    line(&format!("| Temperature, C | {} |", labels.join(" | ")));
    line(&format!("|---|{}", "---|".repeat(labels.len())));
    for (index, temperature) in temperatures.iter().enumerate() {
        let values: Vec<String> = outcome.sequences.iter().map(|sequence| ps(sequence.points[index].1)).collect();
        line(&format!("| {temperature} | {} |", values.join(" | ")));
    }
    line("");

    line("## 3. Smoothness");
    line("");
    line(&format!(
        "A sequence passes when its delay moves the same way at every step, rising or falling with the temperature as the whole sweep does, and every second difference d(T+5) - 2 d(T) + d(T-5) lies within {SHARE} times the size of the mean first difference, (d({HIGHEST}) - d({LOWEST})) / {}. \
         A step in the delay shows as two second differences of its size and a kink as one of its change in slope, so either is caught once it reaches half a mean step. \
         The judgement of each sequence is given below in ps.",
        temperatures.len() - 1
    ));
    line("");
    line("| Sequence | Delay range | Mean first difference | Worst second difference | At, C | Limit | Sense | Verdict |");
    line("|---|---|---|---|---|---|---|---|");
    for sequence in &outcome.sequences {
        let smoothness = &sequence.smoothness;
        line(&format!(
            "| {} | {} to {} | {:.4} | {:.4} | {} | {:.4} | {} | {} |",
            sequence.label,
            ps(smoothness.lowest_delay),
            ps(smoothness.highest_delay),
            smoothness.mean_step * 1e12,
            smoothness.worst.1 * 1e12,
            smoothness.worst.0,
            smoothness.limit * 1e12,
            smoothness.sense(),
            if smoothness.passed() { "pass" } else { "FAIL" },
        ));
    }
    line("");

    line("## 4. Model-card temperature terms");
    line("");
    line(
        "The BSIM4 temperature parameters that the .model cards of each device carry are given below, read from the files that the tt section of the combined models includes. \
         Each card is one bin, and a range is given over every bin of the device and over the bins that hold the transistors of hd inv_1 and sdfxtp_1. \
         The last column lists the length, width and area forms of a term with the count of bins that carry each.",
    );
    line("");
    line("| Device | Source | Bins | Bins of the cells |");
    line("|---|---|---|---|");
    for (device, terms) in &outcome.terms {
        let used = outcome.used_bins.get(device).map(|bins| bins.len()).unwrap_or(0);
        line(&format!("| {device} | {} | {} | {used} |", terms.source, terms.bins.len()));
    }
    line("");
    line("The terms of each device are given below.");
    line("");
    line("| Device | Term | Bins carrying it | Range, every bin | Range, bins of the cells | l, w and p forms |");
    line("|---|---|---|---|---|---|");
    for (device, terms) in &outcome.terms {
        let used = outcome.used_bins.get(device);
        for term in terms.base_terms() {
            let all = terms.range(term, None);
            let forms: Vec<String> = terms
                .sized_forms(term)
                .iter()
                .map(|form| format!("{form} {}", terms.range(form, None).map(|range| range.bins).unwrap_or(0)))
                .collect();
            line(&format!(
                "| {device} | {term} | {} of {} | {} | {} | {} |",
                all.map(|range| range.bins).unwrap_or(0),
                terms.bins.len(),
                range_text(all),
                range_text(used.and_then(|used| terms.range(term, Some(used)))),
                if forms.is_empty() { "-".to_string() } else { forms.join(", ") },
            ));
        }
    }
    line("");

    line(&format!("## 5. Model warnings at {HOT} C"));
    line("");
    line(&format!(
        "A line of an ngspice log that holds any of the words {} (in any case) is taken as a model warning, and so is a check file such as bsim4v5.out that the BSIM4 models write beside the deck when they warn. \
         The BSIM4 checks print on standard error, unbuffered, and the deck's own lines go through buffered standard output, so a line cannot be placed at its temperature and the whole log of each sweep is checked. \
         Each sweep holds {HOT} C, so a log without such a line holds none at {HOT} C. Each deck also checked that ng_nomodcheck was not set, so the BSIM4 checks ran.",
        WARNING_WORDS.iter().map(|word| format!("\"{word}\"")).collect::<Vec<_>>().join(", ")
    ));
    line("");
    let warnings = outcome.warnings();
    if warnings.is_empty() {
        line(&format!("No model warning was found in the {} logs.", outcome.runs.len()));
    } else {
        line("The model warnings found are listed below.");
        line("");
        for warning in warnings {
            line(&format!("- {warning}"));
        }
    }
    line("");

    line("## 6. Verdict");
    line("");
    let failures = outcome.failures();
    if failures.is_empty() {
        line("Every sequence is monotonic and smooth within its limit, and no model warning was found.");
    } else {
        line("The checks below failed.");
        line("");
        for failure in &failures {
            line(&format!("- {failure}"));
        }
    }
    Ok(out)
}

pub fn write_report(root: &Path, outcome: &Outcome, commit: &Commit) -> Result<PathBuf> {
    let text = report(outcome, commit)?;
    let path = root.join(REPORT);
    std::fs::write(&path, text).with_context(|| format!("writing {}", path.display()))?;
    Ok(path)
}
