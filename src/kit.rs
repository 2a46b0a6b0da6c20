// ---------------------------------------------------------------------------
// kit.rs  kit paths, netlists, LEF sizes and Liberty headers
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fs::File;
use std::io::{BufReader, Read};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};

use crate::liberty_read::{Header, read_until_cell};

// ---------------------------------------------------------------------------
// Names
// ---------------------------------------------------------------------------

pub const KIT_NAME: &str       = "sky130A";
pub const HD: &str             = "sky130_fd_sc_hd";
pub const HDLL: &str           = "sky130_fd_sc_hdll";
pub const TYPICAL_CORNER: &str = "tt_025C_1v80";

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Library {
    Hd,
    Hdll,
}

impl Library {
    pub fn parse(name: &str) -> Result<Library> {
        match name {
            HD => Ok(Library::Hd),
            HDLL => Ok(Library::Hdll),
            _ => bail!("unknown library {name}, paceline knows {HD} and {HDLL}"),
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Library::Hd => HD,
            Library::Hdll => HDLL,
        }
    }

    // "inv_1" and "sky130_fd_sc_hd__inv_1" both give the full name
    pub fn full_name(self, cell: &str) -> Result<String> {
        let prefix = format!("{}__", self.name());
        if cell.starts_with(&prefix) {
            return Ok(cell.to_string());
        }
        if cell.is_empty() || cell.contains("__") || cell.contains(char::is_whitespace) {
            bail!("cell {cell:?} is not a cell name of {}", self.name());
        }
        Ok(format!("{prefix}{cell}"))
    }
}

// ---------------------------------------------------------------------------
// Corners
// ---------------------------------------------------------------------------

pub const TEMP_RANGE: (f64, f64) = (-40.0, 150.0);
pub const VDD_RANGE: (f64, f64)  = (1.28, 1.95);

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Corner {
    // kit pattern, e.g. tt_025C_1v80
    pub name: String,
    // model section of combined/sky130.lib.spice: tt, ss, ff, sf, fs
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

impl Corner {
    pub fn parse(name: &str) -> Result<Corner> {
        let parts: Vec<&str> = name.split('_').collect();
        if parts.len() != 3 {
            bail!("corner {name} is not PROCESS_TEMPC_VOLTS");
        }
        let process = parts[0];
        if !["tt", "ss", "ff", "sf", "fs"].contains(&process) {
            bail!("corner {name} has unknown process {process}");
        }

        // temperature, n for minus
        let temp_text = parts[1]
            .strip_suffix('C')
            .ok_or_else(|| anyhow!("corner {name} temperature lacks C"))?;
        let (sign, degrees) = match temp_text.strip_prefix('n') {
            Some(rest) => (-1.0, rest),
            None => (1.0, temp_text),
        };
        if !is_digits(degrees) {
            bail!("corner {name} has a garbled temperature {}", parts[1]);
        }
        let temp = sign * degrees.parse::<f64>()?;

        // supply, v for the decimal point
        let (whole, fraction) = parts[2]
            .split_once('v')
            .ok_or_else(|| anyhow!("corner {name} supply lacks v"))?;
        if !is_digits(whole) || !is_digits(fraction) {
            bail!("corner {name} has a garbled supply {}", parts[2]);
        }
        let vdd: f64 = format!("{whole}.{fraction}").parse()?;

        // the range of the temperature sweep of the datasheet, and the
        // supplies of the kit's own hd corners
        if !(TEMP_RANGE.0..=TEMP_RANGE.1).contains(&temp) {
            bail!("corner {name} lies outside {} to {} C", TEMP_RANGE.0, TEMP_RANGE.1);
        }
        if !(VDD_RANGE.0..=VDD_RANGE.1).contains(&vdd) {
            bail!("corner {name} lies outside {} to {} V", VDD_RANGE.0, VDD_RANGE.1);
        }
        Ok(Corner { name: name.to_string(), process: process.to_string(), vdd, temp })
    }
}

fn is_digits(text: &str) -> bool {
    !text.is_empty() && text.chars().all(|c| c.is_ascii_digit())
}

// ---------------------------------------------------------------------------
// Netlists and LEF
// ---------------------------------------------------------------------------

fn first_two(line: &str) -> (Option<&str>, Option<&str>) {
    let mut words = line.split_whitespace();
    (words.next(), words.next())
}

fn is_card(word: Option<&str>, card: &str) -> bool {
    word.is_some_and(|word| word.eq_ignore_ascii_case(card))
}

// The `.subckt NAME ... .ends` text of one subcircuit, continuation lines kept.
pub fn find_subckt(netlist: &str, name: &str) -> Result<String> {
    let mut found: Option<String> = None;
    let mut lines = netlist.lines().enumerate();
    while let Some((number, line)) = lines.next() {
        let (card, subckt) = first_two(line);
        if !is_card(card, ".subckt") || subckt != Some(name) {
            continue;
        }
        if found.is_some() {
            bail!("subcircuit {name} is defined twice (again on line {})", number + 1);
        }
        let mut text = format!("{line}\n");
        let mut closed = false;
        for (inner_number, inner) in lines.by_ref() {
            let (inner_card, _) = first_two(inner);
            if is_card(inner_card, ".subckt") {
                bail!("subcircuit {name} has no .ends before line {}", inner_number + 1);
            }
            text.push_str(inner);
            text.push('\n');
            if is_card(inner_card, ".ends") {
                closed = true;
                break;
            }
        }
        if !closed {
            bail!("subcircuit {name} has no .ends");
        }
        found = Some(text);
    }
    found.ok_or_else(|| anyhow!("subcircuit {name} is not in the netlist"))
}

// Names of every `.subckt` line, in either case of the card.
pub fn subckt_names(netlist: &str) -> Result<BTreeSet<String>> {
    let mut names = BTreeSet::new();
    for (number, line) in netlist.lines().enumerate() {
        let (card, name) = first_two(line);
        if !is_card(card, ".subckt") {
            continue;
        }
        let name = name.ok_or_else(|| anyhow!("line {}: .subckt without a name", number + 1))?;
        if !names.insert(name.to_string()) {
            bail!("line {}: subcircuit {name} is defined twice", number + 1);
        }
    }
    Ok(names)
}

// Pins of the `.subckt` line, with its `+` continuation lines joined.
pub fn subckt_pins(subckt: &str) -> Result<Vec<String>> {
    let mut lines = subckt.lines();
    let first = lines.next().unwrap_or_default();
    let mut words: Vec<&str> = first.split_whitespace().collect();
    if !is_card(words.first().copied(), ".subckt") || words.len() < 2 {
        bail!("text does not start with a .subckt line");
    }
    for line in lines {
        let Some(rest) = line.trim_start().strip_prefix('+') else {
            break;
        };
        words.extend(rest.split_whitespace());
    }
    let pins: Vec<String> = words[2..]
        .iter()
        .take_while(|word| !word.contains('='))
        .map(|word| word.to_string())
        .collect();
    if pins.is_empty() {
        bail!("subcircuit {} has no pins", words[1]);
    }
    Ok(pins)
}

// W * H of `SIZE W BY H ;` in `MACRO NAME`, in square microns
pub fn macro_area(lef: &str, name: &str) -> Result<f64> {
    let mut area: Option<f64> = None;
    let mut inside = false;
    let mut seen = false;
    for (number, line) in lef.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", macro_name] if *macro_name == name => {
                if seen {
                    bail!("line {}: MACRO {name} is defined twice", number + 1);
                }
                inside = true;
                seen = true;
            }
            ["END", end_name] if inside && *end_name == name => inside = false,
            ["SIZE", ..] if inside => {
                if area.is_some() {
                    bail!("line {}: MACRO {name} has a second SIZE", number + 1);
                }
                area = Some(parse_size(&words).with_context(|| {
                    format!("line {}: MACRO {name} has a garbled SIZE: {}", number + 1, line.trim())
                })?);
            }
            _ => {}
        }
    }
    if !seen {
        bail!("MACRO {name} is not in the LEF");
    }
    if inside {
        bail!("MACRO {name} has no END");
    }
    area.ok_or_else(|| anyhow!("MACRO {name} has no SIZE"))
}

fn parse_size(words: &[&str]) -> Result<f64> {
    let (width, height) = match words {
        ["SIZE", width, "BY", height, ";"] => (*width, *height),
        ["SIZE", width, "BY", height] => match height.strip_suffix(';') {
            Some(height) => (*width, height),
            None => bail!("SIZE lacks its ;"),
        },
        _ => bail!("not SIZE W BY H ;"),
    };
    let width: f64 = width.parse()?;
    let height: f64 = height.parse()?;
    if !(width > 0.0 && height > 0.0 && width.is_finite() && height.is_finite()) {
        bail!("SIZE is not positive");
    }
    Ok(width * height)
}

// ---------------------------------------------------------------------------
// CDL conversion
// ---------------------------------------------------------------------------

// layout parameters that only the CDL carries
const CDL_ONLY: [&str; 3] = ["topography", "area", "perim"];

// ngspice's own instance multiplier, declared by no model subcircuit
const MULTIPLIER: &str = "m";

// Length and width range of one model bin, in metres
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bin {
    pub lmin: f64,
    pub lmax: f64,
    pub wmin: f64,
    pub wmax: f64,
}

impl Bin {
    // ngspice's own bin test, with room for the last digit of the limits
    pub fn holds(&self, length: f64, width: f64) -> bool {
        let slack = |limit: f64| 1e-6 * limit.abs();
        length >= self.lmin - slack(self.lmin)
            && length <= self.lmax + slack(self.lmax)
            && width >= self.wmin - slack(self.wmin)
            && width <= self.wmax + slack(self.wmax)
    }
}

// What a model subcircuit declares, and the bins of its .model cards
#[derive(Clone, Debug, PartialEq)]
pub struct Model {
    pub parameters: BTreeSet<String>,
    pub bins: Vec<Bin>,
}

// by full model name
pub type ModelParameters = BTreeMap<String, Model>;

// CDL sizes are microns
const MICRON: f64 = 1e-6;

#[derive(Clone, Debug, PartialEq)]
pub struct CdlDevice {
    pub name: String,
    pub line: usize,
    // drain, gate, source, body
    pub nodes: Vec<String>,
    // CDL model name, e.g. nfet_01v8
    pub model: String,
    // card order, names in lower case, values as written
    pub parameters: Vec<(String, String)>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct CdlSubckt {
    pub name: String,
    pub pins: Vec<String>,
    pub devices: Vec<CdlDevice>,
}

impl CdlDevice {
    fn value(&self, parameter: &str) -> Option<&str> {
        self.parameters.iter().find(|(name, _)| name == parameter).map(|(_, value)| value.as_str())
    }

    fn number(&self, parameter: &str) -> Result<Option<f64>> {
        self.value(parameter)
            .map(|value| cdl_number(value).ok_or_else(|| anyhow!("garbled value {parameter}={value}")))
            .transpose()
    }
}

// Cards with their `+` lines joined, as (first line number, text). Comment
// and blank lines are dropped first, so a `+` line after a comment still
// continues the card above it; the fet models rely on that.
pub fn statements(text: &str) -> Result<Vec<(usize, String)>> {
    let mut cards: Vec<(usize, String)> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        match trimmed.strip_prefix('+') {
            Some(rest) => {
                let (_, card) = cards
                    .last_mut()
                    .ok_or_else(|| anyhow!("line {}: continuation line without a card", index + 1))?;
                card.push(' ');
                card.push_str(rest.trim());
            }
            None => cards.push((index + 1, trimmed.to_string())),
        }
    }
    Ok(cards)
}

// A bare decimal number. CDL sizes are microns, and the models' scale=1u
// makes w=0.65 the width that hd writes as 650000u. A value with a unit
// suffix would be scaled a second time, so it is refused.
fn cdl_number(text: &str) -> Option<f64> {
    if text.is_empty() || !text.chars().all(|c| c.is_ascii_digit() || ".+-eE".contains(c)) {
        return None;
    }
    text.parse::<f64>().ok().filter(|value| value.is_finite())
}

// One `.SUBCKT NAME ... .ENDS` block of a CDL file, parsed and checked.
pub fn parse_cdl_subckt(cdl: &str, name: &str) -> Result<CdlSubckt> {
    let cards = statements(cdl)?;

    // the one definition
    let opens_block = |text: &str| {
        let (card, subckt) = first_two(text);
        is_card(card, ".subckt") && subckt == Some(name)
    };
    let starts: Vec<usize> =
        cards.iter().enumerate().filter(|(_, (_, text))| opens_block(text)).map(|(index, _)| index).collect();
    let start = match starts.as_slice() {
        [start] => *start,
        [] => bail!("cell {name} is not in the CDL"),
        [_, second, ..] => bail!("cell {name} is defined twice (again on line {})", cards[*second].0),
    };

    let pins: Vec<String> = cards[start].1.split_whitespace().skip(2).map(str::to_string).collect();
    if pins.is_empty() || pins.iter().any(|pin| pin.contains('=')) {
        bail!("line {}: cell {name} has a garbled pin list", cards[start].0);
    }

    // body up to .ENDS
    let mut devices: Vec<CdlDevice> = Vec::new();
    let mut closed = false;
    for (line, text) in &cards[start + 1..] {
        let (card, ends_name) = first_two(text);
        if is_card(card, ".ends") {
            if let Some(other) = ends_name.filter(|ends_name| *ends_name != name) {
                bail!("line {line}: cell {name} is closed by .ENDS {other}");
            }
            closed = true;
            break;
        }
        if is_card(card, ".subckt") {
            bail!("cell {name} has no .ENDS before line {line}");
        }
        let device = parse_cdl_device(*line, text).with_context(|| format!("cell {name}, line {line}"))?;
        if devices.iter().any(|known| known.name.eq_ignore_ascii_case(&device.name)) {
            bail!("cell {name}, line {line}: device {} appears twice", device.name);
        }
        devices.push(device);
    }
    if !closed {
        bail!("cell {name} has no .ENDS");
    }
    if devices.is_empty() {
        bail!("cell {name} has no devices");
    }
    Ok(CdlSubckt { name: name.to_string(), pins, devices })
}

fn parse_cdl_device(line: usize, text: &str) -> Result<CdlDevice> {
    let words: Vec<&str> = text.split_whitespace().collect();
    let name = words[0];
    if !name.starts_with(['M', 'm']) {
        bail!("card {name} is not an M card, and only MOSFETs are converted");
    }

    // name, drain, gate, source, body, model
    let fields = words.iter().take_while(|word| !word.contains('=')).count();
    if fields != 6 {
        bail!("device {name} has {fields} fields before its parameters, not name, four nodes and model");
    }

    let mut parameters: Vec<(String, String)> = Vec::new();
    for word in &words[fields..] {
        let (parameter, value) = word
            .split_once('=')
            .filter(|(parameter, value)| !parameter.is_empty() && !value.is_empty())
            .ok_or_else(|| anyhow!("device {name} has a garbled parameter {word:?}"))?;
        let parameter = parameter.to_ascii_lowercase();
        if parameters.iter().any(|(known, _)| *known == parameter) {
            bail!("device {name} sets {parameter} twice");
        }

        // values, topography being a word
        let numeric = parameter != "topography";
        let number = cdl_number(value);
        if numeric && number.is_none() {
            bail!("device {name} has a garbled value {parameter}={value}");
        }
        let positive = ["w", "l", "nf", "m", "mult"].contains(&parameter.as_str());
        if number.is_some_and(|number| number < 0.0 || (positive && number <= 0.0)) {
            bail!("device {name} has an out-of-range value {parameter}={value}");
        }
        parameters.push((parameter, value.to_string()));
    }

    let device = CdlDevice {
        name: name.to_string(),
        line,
        nodes: words[1..5].iter().map(|node| node.to_string()).collect(),
        model: words[5].to_string(),
        parameters,
    };
    for required in ["w", "l", MULTIPLIER] {
        if device.value(required).is_none() {
            bail!("device {name} lacks {required}");
        }
    }
    Ok(device)
}

impl CdlSubckt {
    // sky130_fd_pr__ names of the models that the devices may map to
    pub fn models(&self) -> BTreeSet<String> {
        self.devices.iter().flat_map(|device| candidates(&device.model)).collect()
    }

    // `.subckt NAME pins`, one X card per device and `.ends`, in the form
    // that find_subckt returns for hd
    pub fn to_spice(&self, models: &ModelParameters) -> Result<String> {
        let mut text = format!(".subckt {} {}\n", self.name, self.pins.join(" "));
        for device in &self.devices {
            let card = x_card(device, models)
                .with_context(|| format!("cell {}, line {}: device {}", self.name, device.line, device.name))?;
            text.push_str(&card);
            text.push('\n');
        }
        text.push_str(".ends\n");
        Ok(text)
    }
}

fn model_name(cdl_model: &str) -> String {
    format!("sky130_fd_pr__{cdl_model}")
}

// The model of the CDL name first, then its special_ variant. The hdll CDL
// calls its 0.36 um nfets nfet_01v8, whose bins start at 0.42 um, so ngspice
// finds no model for them; the kit's hd netlists give such devices
// special_nfet_01v8, whose bins hold 0.36 to 0.42 um.
fn candidates(cdl_model: &str) -> [String; 2] {
    [model_name(cdl_model), model_name(&format!("special_{cdl_model}"))]
}

// The first candidate with a bin that holds the device's length and width.
fn binned_model<'a>(device: &CdlDevice, models: &'a ModelParameters) -> Result<(String, &'a Model)> {
    let [base, special] = candidates(&device.model);
    if !models.contains_key(&base) {
        bail!("unknown model {}: the combined models define no {base}", device.model);
    }
    let size = |name: &str| -> Result<f64> {
        device.number(name)?.filter(|value| *value > 0.0).ok_or_else(|| anyhow!("no positive {name}"))
    };
    let (length, width) = (size("l")? * MICRON, size("w")? * MICRON);
    for name in [base.clone(), special.clone()] {
        if let Some(model) = models.get(&name)
            && model.bins.iter().any(|bin| bin.holds(length, width))
        {
            return Ok((name, model));
        }
    }
    bail!("no bin of {base} or {special} holds l={length:e} m, w={width:e} m")
}

fn x_card(device: &CdlDevice, models: &ModelParameters) -> Result<String> {
    let (model, found) = binned_model(device, models)?;
    let declared = &found.parameters;

    // m scales the devices; mult scales only the mismatch term
    let multiplier_text = device.value(MULTIPLIER).ok_or_else(|| anyhow!("no {MULTIPLIER}"))?;
    let multiplier = cdl_number(multiplier_text)
        .ok_or_else(|| anyhow!("garbled value {MULTIPLIER}={multiplier_text}"))?;
    let scaled = multiplier > 1.0;

    // The CDL writes mult=1 beside m=4, so mult=1 or mult=m both read as m.
    // Any other mult would be a second multiplier whose meaning the CDL does
    // not state, so the device fails rather than guess.
    if let Some(mult) = device.number("mult")?
        && mult != 1.0
        && mult != multiplier
    {
        bail!("mult={mult} is neither 1 nor m={multiplier_text}");
    }

    let mut words: Vec<String> = vec![format!("X{}", device.name)];
    words.extend(device.nodes.iter().cloned());
    words.push(model.clone());
    for (parameter, value) in &device.parameters {
        if CDL_ONLY.contains(&parameter.as_str()) {
            continue;
        }
        if parameter != MULTIPLIER && !declared.contains(parameter) {
            bail!("unknown parameter {parameter}: {model} does not declare it");
        }
        let value = if parameter == "mult" && scaled { multiplier_text } else { value.as_str() };
        words.push(format!("{parameter}={value}"));
    }
    if scaled && device.value("mult").is_none() {
        if !declared.contains("mult") {
            bail!("{model} does not declare mult, so m={multiplier_text} cannot scale its mismatch");
        }
        words.push(format!("mult={multiplier_text}"));
    }
    Ok(words.join(" "))
}

// Parameter names that a model subcircuit declares: those of its .subckt
// card and of the .param cards right after it. None when the text does not
// define the subcircuit.
pub fn subckt_parameters(models: &str, name: &str) -> Result<Option<BTreeSet<String>>> {
    let cards = statements(models)?;
    let defines = |text: &str| {
        let (card, subckt) = first_two(text);
        is_card(card, ".subckt") && subckt == Some(name)
    };
    let starts: Vec<usize> =
        cards.iter().enumerate().filter(|(_, (_, text))| defines(text)).map(|(index, _)| index).collect();
    let start = match starts.as_slice() {
        [start] => *start,
        [] => return Ok(None),
        [_, second, ..] => bail!("subcircuit {name} is defined twice (again on line {})", cards[*second].0),
    };

    let mut parameters = BTreeSet::new();
    for (line, text) in cards[start..].iter().take_while(|(_, text)| {
        defines(text) || is_card(text.split_whitespace().next(), ".param")
    }) {
        let names = assigned_names(text).with_context(|| format!("line {line}: subcircuit {name}"))?;
        parameters.extend(names.into_iter().map(|name| name.to_ascii_lowercase()));
    }
    Ok(Some(parameters))
}

// Bins of the .model cards inside a model subcircuit. A card with none of
// lmin, lmax, wmin and wmax holds every size; one with some of them fails.
pub fn subckt_bins(models: &str, name: &str) -> Result<Option<Vec<Bin>>> {
    let cards = statements(models)?;
    let Some(start) = cards.iter().position(|(_, text)| {
        let (card, subckt) = first_two(text);
        is_card(card, ".subckt") && subckt == Some(name)
    }) else {
        return Ok(None);
    };

    let mut bins = Vec::new();
    let mut closed = false;
    for (line, text) in &cards[start + 1..] {
        let (card, _) = first_two(text);
        if is_card(card, ".ends") {
            closed = true;
            break;
        }
        if !is_card(card, ".model") {
            continue;
        }
        let limits = model_limits(text).with_context(|| format!("line {line}: subcircuit {name}"))?;
        bins.push(limits);
    }
    if !closed {
        bail!("subcircuit {name} has no .ends");
    }
    if bins.is_empty() {
        bail!("subcircuit {name} has no .model card");
    }
    Ok(Some(bins))
}

fn model_limits(card: &str) -> Result<Bin> {
    let text = card.replace(" = ", "=").replace("= ", "=").replace(" =", "=");
    let mut found: BTreeMap<&str, f64> = BTreeMap::new();
    for word in text.split_whitespace() {
        let Some((key, value)) = word.split_once('=') else { continue };
        let key = key.to_ascii_lowercase();
        if let Some(limit) = ["lmin", "lmax", "wmin", "wmax"].into_iter().find(|limit| *limit == key) {
            let number: f64 = value.parse().map_err(|_| anyhow!("garbled {limit}={value}"))?;
            if !number.is_finite() || found.insert(limit, number).is_some() {
                bail!("{limit} is given twice or is not finite");
            }
        }
    }
    match found.len() {
        0 => Ok(Bin { lmin: 0.0, lmax: f64::INFINITY, wmin: 0.0, wmax: f64::INFINITY }),
        4 => Ok(Bin { lmin: found["lmin"], lmax: found["lmax"], wmin: found["wmin"], wmax: found["wmax"] }),
        _ => bail!("a .model card gives only {:?} of lmin, lmax, wmin and wmax", found.keys().collect::<Vec<_>>()),
    }
}

// Names left of each `=` outside braces, parentheses and quotes, whether
// written `w=1` or `w = 1`.
fn assigned_names(text: &str) -> Result<Vec<String>> {
    let mut names = Vec::new();
    let mut depth = 0usize;
    let mut quoted = false;
    let mut word = String::new();
    let mut previous = String::new();
    for c in text.chars() {
        if quoted {
            quoted = c != '\'';
            continue;
        }
        match c {
            '{' | '(' | '\'' => {
                word.clear();
                previous = c.to_string();
                if c == '\'' {
                    quoted = true;
                } else {
                    depth += 1;
                }
            }
            '}' | ')' => depth = depth.checked_sub(1).ok_or_else(|| anyhow!("unbalanced {c:?}"))?,
            _ if depth > 0 => {}
            '=' => {
                if !word.is_empty() {
                    previous = std::mem::take(&mut word);
                }
                let identifier = previous.starts_with(|c: char| c.is_ascii_alphabetic() || c == '_')
                    && previous.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
                if !identifier {
                    bail!("'=' follows {previous:?}, not a parameter name");
                }
                names.push(std::mem::take(&mut previous));
            }
            c if c.is_whitespace() => {
                if !word.is_empty() {
                    previous = std::mem::take(&mut word);
                }
            }
            _ => word.push(c),
        }
    }
    if depth != 0 || quoted {
        bail!("unbalanced braces, parentheses or quotes");
    }
    Ok(names)
}

// `.include` files of a model file, as written
fn file_includes(text: &str) -> Result<Vec<String>> {
    let mut includes = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            [card, path] if is_card(Some(card), ".include") => includes.push(path.trim_matches('"').to_string()),
            [card, ..] if is_card(Some(card), ".include") => bail!("line {}: garbled .include", index + 1),
            _ => {}
        }
    }
    Ok(includes)
}

// `.include` files of one `.lib SECTION ... .endl` block, as written
fn section_includes(library: &str, section: &str) -> Result<Vec<String>> {
    file_includes(&model_section(library, section, Path::new(""))?)
}

// One `.lib SECTION ... .endl` block as a library file of its own, with its
// includes made absolute against `folder`, the combined file's folder. A
// nested .lib card fails, because the block would then read other parts of
// the file, and so does a second block of the same name.
pub fn model_section(library: &str, section: &str, folder: &Path) -> Result<String> {
    let mut body: Vec<String> = Vec::new();
    let (mut inside, mut found, mut includes) = (false, false, 0);
    for (index, line) in library.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if !inside {
            if let [card, name] = words.as_slice()
                && is_card(Some(card), ".lib")
                && *name == section
            {
                if found {
                    bail!("line {}: a second section {section}", index + 1);
                }
                (inside, found) = (true, true);
            }
            continue;
        }
        match words.as_slice() {
            [card, ..] if is_card(Some(card), ".endl") => inside = false,
            [card, path] if is_card(Some(card), ".include") => {
                body.push(format!(".include \"{}\"", folder.join(path.trim_matches('"')).display()));
                includes += 1;
            }
            [card, ..] if is_card(Some(card), ".include") => bail!("line {}: garbled .include", index + 1),
            [card, ..] if is_card(Some(card), ".lib") => bail!("line {}: .lib inside section {section}", index + 1),
            _ => body.push(line.to_string()),
        }
    }
    if inside {
        bail!("section {section} has no .endl");
    }
    if !found {
        bail!("there is no section {section}");
    }
    if includes == 0 {
        bail!("section {section} includes no files");
    }
    Ok(format!(".lib {section}\n{}\n.endl {section}\n", body.join("\n")))
}

// ---------------------------------------------------------------------------
// Kit
// ---------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Kit {
    pub pdk_root: PathBuf,
    // sky130A
    pub name: String,
}

impl Kit {
    pub fn open(pdk_root: &Path, name: &str) -> Result<Kit> {
        if name != KIT_NAME {
            bail!("kit {name} is not known, paceline knows only {KIT_NAME}");
        }
        let folder = pdk_root.join(name);
        if !folder.is_dir() {
            bail!("kit folder {} is missing", folder.display());
        }
        Ok(Kit { pdk_root: pdk_root.to_path_buf(), name: name.to_string() })
    }

    pub fn from_env(name: &str) -> Result<Kit> {
        let root = std::env::var_os("PDK_ROOT")
            .filter(|root| !root.is_empty())
            .ok_or_else(|| anyhow!("PDK_ROOT is not set, so kit {name} cannot be found"))?;
        Kit::open(Path::new(&root), name)
    }

    // --- paths -------------------------------------------------------------

    // combined models, as the kit ships them
    pub fn models(&self) -> PathBuf {
        self.pdk_root.join(&self.name).join("libs.tech/combined/sky130.lib.spice")
    }

    // The process section of the combined models, written to `folder` as a
    // library of its own that every deck reads with `.lib FILE PROCESS`.
    // ngspice reads every section of a .lib file to find the named one, and
    // the combined file holds ten sections over the same model files: an
    // inverter deck took 5.3 CPU s with the combined file and 0.46 s with the
    // tt section alone, with the same delay to 12 digits (one-off decks of
    // the session of issue 19; tests/kit.rs repeats the comparison).
    pub fn write_model_section(&self, process: &str, folder: &Path) -> Result<PathBuf> {
        let library = self.models();
        let combined = library.parent().ok_or_else(|| anyhow!("models path has no folder"))?;
        let section = model_section(&self.read(&library)?, process, combined)
            .with_context(|| format!("in {}", self.relative(&library)))?;
        let text = format!(
            "* section {process} of {}, written by paceline (kit.rs, write_model_section)\n{section}",
            self.relative(&library)
        );
        let path = folder.join(format!("sky130_{process}.lib.spice"));
        // several setups of one run may write the same file at once
        let partial = folder.join(format!("sky130_{process}.lib.spice.{}", std::process::id()));
        std::fs::write(&partial, text).with_context(|| format!("writing {}", partial.display()))?;
        std::fs::rename(&partial, &path)?;
        Ok(path)
    }

    fn library_folder(&self, library: Library) -> PathBuf {
        match library {
            Library::Hd => self.pdk_root.join(&self.name).join("libs.ref").join(HD),
            Library::Hdll => self.pdk_root.join(HDLL),
        }
    }

    // hd spice, or the hdll CDL
    pub fn netlist_path(&self, library: &str) -> Result<PathBuf> {
        let library = Library::parse(library)?;
        let folder = self.library_folder(library);
        Ok(match library {
            Library::Hd => folder.join(format!("spice/{HD}.spice")),
            Library::Hdll => folder.join(format!("cdl/{HDLL}.cdl")),
        })
    }

    pub fn lef_path(&self, library: &str) -> Result<PathBuf> {
        let library = Library::parse(library)?;
        let folder = self.library_folder(library);
        Ok(match library {
            Library::Hd => folder.join(format!("lef/{HD}.lef")),
            Library::Hdll => folder.join(format!("lef/{HDLL}_merged.lef")),
        })
    }

    pub fn liberty_path(&self, library: &str, corner: &str) -> Result<PathBuf> {
        let library = Library::parse(library)?;
        Corner::parse(corner)?;
        let folder = self.library_folder(library);
        Ok(match library {
            Library::Hd => folder.join(format!("lib/{HD}__{corner}.lib")),
            Library::Hdll => folder.join(format!("nldm/{HDLL}__{corner}.lib.gz")),
        })
    }

    // path as written in reports, e.g. $PDK_ROOT/sky130_fd_sc_hdll/cdl/...
    pub fn relative(&self, path: &Path) -> String {
        match path.strip_prefix(&self.pdk_root) {
            Ok(rest) => format!("$PDK_ROOT/{}", rest.display()),
            Err(_) => path.display().to_string(),
        }
    }

    fn read(&self, path: &Path) -> Result<String> {
        std::fs::read_to_string(path).with_context(|| format!("cannot read {}", self.relative(path)))
    }

    // --- netlists ----------------------------------------------------------

    // hd netlists are ngspice already; the hdll CDL is converted to X cards
    // of the combined models
    pub fn subckt(&self, library: &str, cell: &str) -> Result<String> {
        let parsed = Library::parse(library)?;
        let full_name = parsed.full_name(cell)?;
        let path = self.netlist_path(library)?;
        let text = self.read(&path)?;
        let subckt = match parsed {
            Library::Hd => find_subckt(&text, &full_name),
            Library::Hdll => self.convert_cdl(&text, &full_name),
        };
        subckt.with_context(|| format!("in {}", self.relative(&path)))
    }

    pub fn convert_cdl(&self, cdl: &str, name: &str) -> Result<String> {
        let subckt = parse_cdl_subckt(cdl, name)?;
        let models = self.model_parameters(&subckt.models())?;
        subckt.to_spice(&models)
    }

    // Declared parameters of the named model subcircuits, from the files that
    // the tt section of the combined models includes. Every section includes
    // the same continuous/models_fet.spice, so tt stands for all corners.
    // Names that no file defines are left out of the map.
    pub fn model_parameters(&self, names: &BTreeSet<String>) -> Result<ModelParameters> {
        let mut found = ModelParameters::new();
        if names.is_empty() {
            return Ok(found);
        }
        self.walk_section("tt", |path, text| {
            for name in names {
                let Some(parameters) = subckt_parameters(text, name)
                    .with_context(|| format!("in {}", self.relative(path)))?
                else {
                    continue;
                };
                let bins = subckt_bins(text, name)
                    .with_context(|| format!("in {}", self.relative(path)))?
                    .ok_or_else(|| anyhow!("model {name} in {} has no body", self.relative(path)))?;
                if found.insert(name.clone(), Model { parameters, bins }).is_some() {
                    bail!("model {name} is defined again in {}", self.relative(path));
                }
            }
            Ok(found.len() == names.len())
        })?;
        Ok(found)
    }

    // Hand each file that a section of the combined models includes to
    // `visit`, depth first in include order and each file once, until
    // `visit` returns true or the files run out.
    pub fn walk_section(&self, section: &str, mut visit: impl FnMut(&Path, &str) -> Result<bool>) -> Result<()> {
        let library = self.models();
        let folder = library.parent().ok_or_else(|| anyhow!("models path has no folder"))?;
        let includes = section_includes(&self.read(&library)?, section)
            .with_context(|| format!("in {}", self.relative(&library)))?;

        let mut pending: Vec<PathBuf> = includes.iter().rev().map(|include| folder.join(include)).collect();
        let mut read: BTreeSet<PathBuf> = BTreeSet::new();
        while let Some(path) = pending.pop() {
            if !read.insert(path.clone()) {
                continue;
            }
            let text = self.read(&path)?;
            if visit(&path, &text)? {
                return Ok(());
            }
            let here = path.parent().ok_or_else(|| anyhow!("{} has no folder", path.display()))?;
            for include in file_includes(&text).with_context(|| format!("in {}", self.relative(&path)))?.iter().rev() {
                pending.push(here.join(include));
            }
        }
        Ok(())
    }

    pub fn netlist_names(&self, library: &str) -> Result<BTreeSet<String>> {
        let path = self.netlist_path(library)?;
        subckt_names(&self.read(&path)?).with_context(|| format!("in {}", self.relative(&path)))
    }

    pub fn hdll_names(&self) -> Result<BTreeSet<String>> {
        self.netlist_names(HDLL)
    }

    // --- LEF ---------------------------------------------------------------

    pub fn area(&self, library: &str, cell: &str) -> Result<f64> {
        let full_name = Library::parse(library)?.full_name(cell)?;
        let path = self.lef_path(library)?;
        macro_area(&self.read(&path)?, &full_name)
            .with_context(|| format!("in {}", self.relative(&path)))
    }

    // --- Liberty headers ---------------------------------------------------

    pub fn header(&self, library: &str, corner: &str) -> Result<Header> {
        let path = self.liberty_path(library, corner)?;
        let origin = self.relative(&path);
        if !path.is_file() {
            bail!("kit has no {library} Liberty at corner {corner} ({origin})");
        }

        let text = if path.extension().is_some_and(|extension| extension == "gz") {
            read_gzip_header(&path, &origin)?
        } else {
            let file = File::open(&path).with_context(|| format!("cannot open {origin}"))?;
            read_until_cell(BufReader::new(file), &origin)?
        };

        let header = Header::parse(&text).with_context(|| format!("in the header of {origin}"))?;
        let expected = format!("{library}__{corner}");
        if header.library != expected {
            bail!("{origin} holds library {}, not {expected}", header.library);
        }
        Ok(header)
    }

    // Header of the corner, or of tt_025C_1v80 where the kit lacks that
    // corner. Returns the corner that was read.
    pub fn header_or_typical(&self, library: &str, corner: &str) -> Result<(Header, String)> {
        let path = self.liberty_path(library, corner)?;
        let read = if path.is_file() { corner } else { TYPICAL_CORNER };
        Ok((self.header(library, read)?, read.to_string()))
    }

    // The header that paceline writes at a corner. Where the kit ships no
    // Liberty there, the typical header of the same library is taken with
    // its nominal temperature and operating conditions set to the corner,
    // which must share its process and supply.
    pub fn corner_header(&self, library: &str, corner: &str) -> Result<Header> {
        let (mut header, read) = self.header_or_typical(library, corner)?;
        if read == corner {
            return Ok(header);
        }
        let wanted = Corner::parse(corner)?;
        let typical = Corner::parse(&read)?;
        if wanted.process != typical.process || wanted.vdd != typical.vdd {
            bail!("kit has no {library} Liberty at {corner}, and its {read} header is of another process or supply");
        }
        let conditions = &header.operating_conditions;
        if header.nom_voltage != wanted.vdd || conditions.voltage != wanted.vdd || conditions.temperature != header.nom_temperature {
            bail!("the {read} header of {library} does not hold its own corner's supply and temperature");
        }
        header.library = format!("{library}__{corner}");
        header.nom_temperature = wanted.temp;
        header.operating_conditions.name = corner.to_string();
        header.operating_conditions.temperature = wanted.temp;
        header.taken_from = Some(format!("{library}__{read}"));
        Ok(header)
    }
}

// Only the header is needed, so gzip is stopped once the first cell group
// shows up instead of inflating the whole file.
fn read_gzip_header(path: &Path, origin: &str) -> Result<String> {
    let mut child = Command::new("gzip")
        .arg("-dc")
        .arg(path)
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .context("cannot start gzip")?;
    let stdout = child.stdout.take().ok_or_else(|| anyhow!("gzip has no output pipe"))?;
    let result = read_until_cell(BufReader::new(stdout), origin);

    if result.is_ok() {
        let _ = child.kill();
        let _ = child.wait();
        return result;
    }
    let status = child.wait().context("gzip did not finish")?;
    if !status.success() {
        let mut message = String::new();
        if let Some(mut stderr) = child.stderr.take() {
            let _ = stderr.read_to_string(&mut message);
        }
        bail!("gzip -dc {origin} failed ({status}): {}", message.trim());
    }
    result
}

// ---------------------------------------------------------------------------
// Twins
// ---------------------------------------------------------------------------

// cells of the first release, sequential first
pub const RELEASE_CELLS: [&str; 7] = [
    "sdfxtp_1", "sdfrtp_2", "dlxtp_1", "sdlclkp_4", "nand2_1", "a21oi_1", "inv_1",
];

pub fn cell_kind(cell: &str) -> Result<&'static str> {
    match cell {
        "sdfxtp_1" | "sdfrtp_2" | "dlxtp_1" | "sdlclkp_4" => Ok("sequential"),
        "nand2_1" | "a21oi_1" | "inv_1" => Ok("combinational"),
        _ => bail!("cell {cell} is not a cell of the release"),
    }
}

// markdown for reports/twins.md
pub fn twins_report(kit: &Kit, cells: &[&str]) -> Result<String> {
    twins_document(kit, cells, None)
}

// the report with a line naming the command that wrote it
pub fn write_twins_report(kit: &Kit, cells: &[&str], command: &str, path: &Path) -> Result<()> {
    let text = twins_document(kit, cells, Some(command))?;
    std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
}

fn twins_document(kit: &Kit, cells: &[&str], command: Option<&str>) -> Result<String> {
    let hd_path = kit.netlist_path(HD)?;
    let hdll_path = kit.netlist_path(HDLL)?;
    let hd_names = kit.netlist_names(HD)?;
    let hdll_names = kit.hdll_names()?;

    // table rows
    let yes_no = |present: bool| if present { "yes" } else { "no" };
    let mut rows: Vec<[String; 5]> = Vec::new();
    let mut orphans: Vec<&str> = Vec::new();
    let mut twins: BTreeMap<&str, Vec<&str>> = BTreeMap::new();
    for cell in cells {
        let kind = cell_kind(cell)?;
        let in_hd = hd_names.contains(&Library::Hd.full_name(cell)?);
        let in_hdll = hdll_names.contains(&Library::Hdll.full_name(cell)?);
        let devices = if in_hdll {
            let netlist = kit.subckt(HDLL, &Library::Hdll.full_name(cell)?)?;
            netlist.lines().filter(|line| line.starts_with('X')).count().to_string()
        } else {
            orphans.push(cell);
            "-".to_string()
        };
        if in_hdll {
            twins.entry(kind).or_default().push(cell);
        }
        rows.push([
            cell.to_string(),
            kind.to_string(),
            yes_no(in_hd).to_string(),
            yes_no(in_hdll).to_string(),
            devices,
        ]);
    }
    let table = markdown_table(["Cell", "Kind", "hd netlist present", "hdll twin present", "hdll devices converted"], &rows);

    let mut text = String::from("# hdll twins of the hd cells\n\n");
    if let Some(command) = command {
        text.push_str(&format!(
            "This report was generated by `{command}` with $PDK_ROOT pointing at the kit.\n\n"
        ));
    }
    text.push_str(&format!(
        "An hdll twin has the hd cell name with the prefix {HDLL}__ in place of {HD}__. \
         The hdll names were read from the {} `.SUBCKT` lines of `{}`, and the hd names \
         from the {} `.subckt` lines of `{}`.\n\n",
        hdll_names.len(),
        kit.relative(&hdll_path),
        hd_names.len(),
        kit.relative(&hd_path),
    ));
    text.push_str(
        "The table below lists the cells that paceline characterises. Each twin's CDL block \
         was converted to X cards for the combined models, and the count of its converted \
         devices is given.\n\n",
    );
    text.push_str(&table);
    text.push('\n');
    for (kind, names) in &twins {
        text.push_str(&format!("The {kind} cells with an hdll twin are {}.\n", names.join(", ")));
    }
    match orphans.as_slice() {
        [] => text.push_str("Every listed cell has an hdll twin.\n"),
        [cell] => text.push_str(&format!(
            "{cell} has no hdll twin, so it is characterised in hd only.\n"
        )),
        _ => text.push_str(&format!(
            "{} have no hdll twin, so they are characterised in hd only.\n",
            orphans.join(", ")
        )),
    }
    Ok(text)
}

// columns padded to a common width
fn markdown_table<const N: usize>(head: [&str; N], rows: &[[String; N]]) -> String {
    let mut widths: [usize; N] = head.map(|title| title.len());
    for row in rows {
        for (width, value) in widths.iter_mut().zip(row) {
            *width = (*width).max(value.len());
        }
    }
    let line = |values: Vec<&str>| -> String {
        let cells: Vec<String> = values
            .iter()
            .zip(widths)
            .map(|(value, width)| format!("{value:<width$}"))
            .collect();
        format!("| {} |\n", cells.join(" | "))
    };

    let mut text = line(head.to_vec());
    let rule: Vec<String> = widths.iter().map(|width| "-".repeat(*width)).collect();
    text.push_str(&line(rule.iter().map(String::as_str).collect()));
    for row in rows {
        text.push_str(&line(row.iter().map(String::as_str).collect()));
    }
    text
}
