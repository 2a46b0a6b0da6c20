// ---------------------------------------------------------------------------
// cells.rs  cell descriptions read from cells/CELL.toml
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum CellKind {
    Combinational,
    FlipFlop,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct OutputPin {
    pub name: String,
    pub function: String,
    // pF, the project's own limit, and the top of the load axis
    pub max_capacitance: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FlipFlop {
    pub iq: String,
    pub iqn: String,
    pub clocked_on: String,
    pub next_state: String,
    // asynchronous clear of IQ, such as "!RESET_B"
    #[serde(default)]
    pub clear: Option<String>,
}

// A delay arc. For a combinational arc the side inputs are held at `side`.
// An arc that several side states sensitise lists them in `sides`; each is
// measured and the slower value of each table is written.
// For rising_edge the new value is set up on `data` long before the clock.
// For clear, `data` holds the level that a preset clock pulse loads, the one
// the clear then takes the output away from.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DelayArc {
    pub related_pin: String,
    pub pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    #[serde(default)]
    pub side: BTreeMap<String, bool>,
    #[serde(default)]
    pub sides: Vec<BTreeMap<String, bool>>,
    #[serde(default)]
    pub data: Option<String>,
    #[serde(default)]
    pub when: Option<String>,
    #[serde(default)]
    pub sdf_cond: Option<String>,
}

// Setup and hold of one pin against the clock, or recovery and removal of
// a clear pin. A condition that leaves a side input free lists every state
// it allows in `sides`; each is measured and the larger value is written.
// Recovery and removal are also measured under both clock histories of
// ClockHistory, and the larger is written.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ConstraintArc {
    pub pin: String,
    pub related_pin: String,
    pub timing_types: Vec<String>,
    pub output: String,
    #[serde(default)]
    pub side: BTreeMap<String, bool>,
    #[serde(default)]
    pub sides: Vec<BTreeMap<String, bool>>,
    #[serde(default)]
    pub when: Option<String>,
    #[serde(default)]
    pub sdf_cond: Option<String>,
    // set by variant(), never read from a description
    #[serde(skip)]
    pub history: ClockHistory,
}

// What the clock did while the clear held the cell. Nodes between series
// devices that are both off keep the charge of the last clock edge: in
// sdfrtp_2 two of them sat at 1.0 V after a clock pulse and at 0.02 V from
// the operating point, and removal moved from 370 ps to 450 ps with them
// (design review D23).
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub enum ClockHistory {
    // a clock pulse after the operating point, then the clock low
    #[default]
    Pulsed,
    // the clock low from the operating point on
    Held,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellSpec {
    pub name: String,
    pub kind: CellKind,
    pub inputs: Vec<String>,
    #[serde(default)]
    pub clock: Option<String>,
    #[serde(rename = "output")]
    pub outputs: Vec<OutputPin>,
    #[serde(default)]
    pub ff: Option<FlipFlop>,
    #[serde(default, rename = "delay")]
    pub delays: Vec<DelayArc>,
    #[serde(default, rename = "constraint")]
    pub constraints: Vec<ConstraintArc>,
}

const DELAY_TYPES: [&str; 3] = ["combinational", "rising_edge", "clear"];

impl DelayArc {
    pub fn side_states(&self) -> Vec<BTreeMap<String, bool>> {
        if self.sides.is_empty() { vec![self.side.clone()] } else { self.sides.clone() }
    }

    // The arc under one side state.
    pub fn variant(&self, index: usize) -> Result<DelayArc> {
        let states = self.side_states();
        let Some(side) = states.get(index) else {
            bail!("{} to {} has no variant {index}: {} side states", self.related_pin, self.pin, states.len());
        };
        Ok(DelayArc { side: side.clone(), sides: Vec::new(), ..self.clone() })
    }
}

impl ConstraintArc {
    pub fn side_states(&self) -> Vec<BTreeMap<String, bool>> {
        if self.sides.is_empty() { vec![self.side.clone()] } else { self.sides.clone() }
    }

    // Clock histories measured: both for recovery and removal, the pulse
    // that loads the preset data alone for setup and hold.
    pub fn histories(&self) -> Vec<ClockHistory> {
        let on_clear = self.timing_types.iter().any(|kind| kind.starts_with("recovery_") || kind.starts_with("removal_"));
        if on_clear { vec![ClockHistory::Pulsed, ClockHistory::Held] } else { vec![ClockHistory::Pulsed] }
    }

    // Measured variants: every side state under every clock history.
    pub fn variant_count(&self) -> usize {
        self.side_states().len() * self.histories().len()
    }

    // The arc under one side state and clock history, side state first.
    pub fn variant(&self, index: usize) -> Result<ConstraintArc> {
        let (states, histories) = (self.side_states(), self.histories());
        if index >= states.len() * histories.len() {
            bail!("{} has no variant {index}: {} side states under {} clock histories", self.pin, states.len(), histories.len());
        }
        let (side, history) = (&states[index / histories.len()], histories[index % histories.len()]);
        Ok(ConstraintArc { side: side.clone(), sides: Vec::new(), history, ..self.clone() })
    }
}

impl CellSpec {
    pub fn load(path: &Path) -> Result<CellSpec> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("reading {}", path.display()))?;
        let spec: CellSpec =
            toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
        spec.check()
            .with_context(|| format!("checking {}", path.display()))?;
        Ok(spec)
    }

    pub fn short_name(&self) -> &str {
        self.name.split("__").nth(1).unwrap_or(&self.name)
    }

    pub fn library(&self) -> &str {
        self.name.split("__").next().unwrap_or(&self.name)
    }

    pub fn is_pin(&self, name: &str) -> bool {
        self.inputs.iter().any(|pin| pin == name) || self.outputs.iter().any(|pin| pin.name == name)
    }

    pub fn check(&self) -> Result<()> {
        if !self.name.contains("__") {
            bail!("cell name {} has no library prefix", self.name);
        }
        if self.outputs.is_empty() {
            bail!("cell {} has no output", self.name);
        }
        if self.kind == CellKind::FlipFlop && (self.ff.is_none() || self.clock.is_none()) {
            bail!("flip-flop {} needs ff and clock", self.name);
        }
        for pin in self.clear_pins()? {
            if !self.inputs.contains(&pin) || self.clock.as_ref() == Some(&pin) {
                bail!("clear reads {pin}, which is not a data input of {}", self.name);
            }
        }
        for arc in &self.delays {
            if !arc.sides.is_empty() && !arc.side.is_empty() {
                bail!("delay arc {} to {} gives both side and sides", arc.related_pin, arc.pin);
            }
            let states = arc.side_states();
            for pin in [&arc.related_pin, &arc.pin].into_iter().chain(states.iter().flat_map(|state| state.keys())).chain(arc.data.iter()) {
                if !self.is_pin(pin) {
                    bail!("delay arc names unknown pin {pin}");
                }
            }
            if !DELAY_TYPES.contains(&arc.timing_type.as_str()) {
                bail!("unsupported delay timing_type {}", arc.timing_type);
            }
            if !["positive_unate", "negative_unate", "non_unate"].contains(&arc.timing_sense.as_str()) {
                bail!("unknown timing_sense {}", arc.timing_sense);
            }
            match arc.timing_type.as_str() {
                "rising_edge" => {
                    if arc.data.is_none() {
                        bail!("rising_edge arc {} needs a data pin", arc.pin);
                    }
                }
                "clear" => {
                    let level = self.clear_level(&arc.related_pin)?;
                    let sense = if level == self.cleared_output(&arc.pin)? { "positive_unate" } else { "negative_unate" };
                    if arc.timing_sense != sense {
                        bail!("clear arc {} to {} is {sense}, not {}", arc.related_pin, arc.pin, arc.timing_sense);
                    }
                    if arc.data.is_none() {
                        bail!("clear arc {} to {} needs a data pin that loads the output's other level", arc.related_pin, arc.pin);
                    }
                }
                _ => {}
            }
            for (index, state) in states.iter().enumerate() {
                let named = || format!("side state {state:?} of the {} to {} arc", arc.related_pin, arc.pin);
                if states[..index].contains(state) {
                    bail!("{} is listed twice", named());
                }
                if [&arc.related_pin, &arc.pin].into_iter().chain(arc.data.iter()).any(|pin| state.contains_key(pin)) {
                    bail!("{} holds the arc's own pin, output or data pin", named());
                }
                if let Some(when) = &arc.when {
                    if !evaluate(when, state).with_context(|| format!("when {when} of the {} to {} arc", arc.related_pin, arc.pin))? {
                        bail!("{} is outside its when {when}", named());
                    }
                }
                match arc.timing_type.as_str() {
                    "combinational" => self.sensitised(arc, state).with_context(named)?,
                    "rising_edge" => self.released(state).with_context(named)?,
                    "clear" => {
                        let mut released = state.clone();
                        released.insert(arc.related_pin.clone(), !self.clear_level(&arc.related_pin)?);
                        self.released(&released).with_context(named)?;
                    }
                    _ => {}
                }
            }
        }
        for arc in &self.constraints {
            if !arc.sides.is_empty() && !arc.side.is_empty() {
                bail!("constraint on {} gives both side and sides", arc.pin);
            }
            let states = arc.side_states();
            for (index, state) in states.iter().enumerate() {
                if states[..index].contains(state) {
                    bail!("constraint on {} lists side state {state:?} twice", arc.pin);
                }
                if state.contains_key(&arc.pin) {
                    bail!("constraint on {} holds its own pin in a side state", arc.pin);
                }
                if let Some(when) = &arc.when {
                    if !evaluate(when, state).with_context(|| format!("when {when} of {}", arc.pin))? {
                        bail!("side state {state:?} of {} is outside its when {when}", arc.pin);
                    }
                }
            }
            for pin in [&arc.related_pin, &arc.pin, &arc.output].into_iter().chain(states.iter().flat_map(|state| state.keys())) {
                if !self.is_pin(pin) {
                    bail!("constraint arc names unknown pin {pin}");
                }
            }
            let clear_pin = self.clear_pins()?.contains(&arc.pin);
            for kind in &arc.timing_types {
                match kind.as_str() {
                    "setup_rising" | "hold_rising" if clear_pin => bail!("{kind} on {}, which is a clear pin; it takes recovery and removal", arc.pin),
                    "setup_rising" | "hold_rising" => {}
                    "recovery_rising" | "removal_rising" if !clear_pin => bail!("{kind} on {}, which does not drive the clear", arc.pin),
                    "recovery_rising" | "removal_rising" if self.clock.as_ref() != Some(&arc.related_pin) => {
                        bail!("{kind} of {} is against {}, not the clock", arc.pin, arc.related_pin)
                    }
                    "recovery_rising" | "removal_rising" => {}
                    other => bail!("unsupported constraint timing_type {other}"),
                }
            }
            // a clear pin under test is released at the end of every trial
            for state in &states {
                let mut released = state.clone();
                if clear_pin {
                    released.insert(arc.pin.clone(), !self.clear_level(&arc.pin)?);
                }
                self.released(&released).with_context(|| format!("side state {state:?} of the constraint on {}", arc.pin))?;
            }
            if arc.when.is_some() != arc.sdf_cond.is_some() {
                bail!("constraint on {} needs both when and sdf_cond", arc.pin);
            }
        }
        Ok(())
    }

    // Pins that the ff group's clear reads, none without a clear.
    pub fn clear_pins(&self) -> Result<Vec<String>> {
        let Some(clear) = self.ff.as_ref().and_then(|ff| ff.clear.as_ref()) else {
            return Ok(Vec::new());
        };
        let pins = names(clear).with_context(|| format!("clear {clear}"))?;
        let low = pins.iter().map(|pin| (pin.clone(), false)).collect();
        evaluate(clear, &low).with_context(|| format!("clear {clear}"))?;
        Ok(pins)
    }

    // Level of `pin` that asserts the clear. The clear must read that pin
    // alone, as an active-low RESET_B does.
    pub fn clear_level(&self, pin: &str) -> Result<bool> {
        let Some(clear) = self.ff.as_ref().and_then(|ff| ff.clear.as_ref()) else {
            bail!("{} has no clear, so {pin} cannot clear it", self.name);
        };
        if self.clear_pins()? != [pin] {
            bail!("clear {clear} of {} does not read {pin} alone", self.name);
        }
        let asserted = |high: bool| evaluate(clear, &BTreeMap::from([(pin.to_string(), high)]));
        match (asserted(false)?, asserted(true)?) {
            (true, false) => Ok(false),
            (false, true) => Ok(true),
            _ => bail!("clear {clear} does not depend on {pin}"),
        }
    }

    // Level of an output while the clear holds IQ low.
    pub fn cleared_output(&self, output: &str) -> Result<bool> {
        let ff = self.ff.as_ref().ok_or_else(|| anyhow::anyhow!("{} has no ff group", self.name))?;
        let pin = self.outputs.iter().find(|pin| pin.name == output).ok_or_else(|| anyhow::anyhow!("{} has no output {output}", self.name))?;
        let stored = |iq: bool| evaluate(&pin.function, &BTreeMap::from([(ff.iq.clone(), iq), (ff.iqn.clone(), !iq)]));
        let cleared = stored(false)?;
        if cleared == stored(true)? {
            bail!("output {output} does not follow the stored state");
        }
        Ok(cleared)
    }

    // Fail unless toggling the related pin under the state moves the output
    // of a combinational arc.
    fn sensitised(&self, arc: &DelayArc, state: &BTreeMap<String, bool>) -> Result<()> {
        let output = self.outputs.iter().find(|pin| pin.name == arc.pin).ok_or_else(|| anyhow::anyhow!("{} is not an output of {}", arc.pin, self.name))?;
        let function = &output.function;
        let value = |high: bool| {
            let mut values = state.clone();
            values.insert(arc.related_pin.clone(), high);
            evaluate(function, &values).with_context(|| format!("function {function}"))
        };
        if value(false)? == value(true)? {
            bail!("{function} does not change when {} toggles, so the state does not sensitise the arc", arc.related_pin);
        }
        Ok(())
    }

    // Fail unless the state holds every clear pin at its released level.
    fn released(&self, state: &BTreeMap<String, bool>) -> Result<()> {
        let Some(clear) = self.ff.as_ref().and_then(|ff| ff.clear.as_ref()) else {
            return Ok(());
        };
        for pin in self.clear_pins()? {
            if !state.contains_key(&pin) {
                bail!("{pin} is not held, and the clear reads it");
            }
        }
        if evaluate(clear, state)? {
            bail!("the clear {clear} is asserted");
        }
        Ok(())
    }
}

// ---------------------------------------------------------------------------
// Boolean functions
// ---------------------------------------------------------------------------

// Evaluate a Liberty function such as "(D&!SCE) | (SCD&SCE)". Operators:
// ! and postfix ' for not, & * and a space for and, | + for or, ^ for xor.
pub fn evaluate(expression: &str, values: &BTreeMap<String, bool>) -> Result<bool> {
    let tokens = tokenize(expression)?;
    let mut parser = Parser { tokens: &tokens, position: 0, values };
    let value = parser.or()?;
    if parser.position != tokens.len() {
        bail!("unexpected {:?} in {expression}", tokens[parser.position]);
    }
    Ok(value)
}

// Pin names that a function reads, each once, in order of appearance.
fn names(expression: &str) -> Result<Vec<String>> {
    let mut found: Vec<String> = Vec::new();
    for token in tokenize(expression)? {
        if let Token::Name(name) = token {
            if !found.contains(&name) {
                found.push(name);
            }
        }
    }
    Ok(found)
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Name(String),
    Constant(bool),
    Not,
    Prime,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokenize(expression: &str) -> Result<Vec<Token>> {
    let mut tokens = Vec::new();
    let mut chars = expression.chars().peekable();
    let mut spaced = false;
    while let Some(&c) = chars.peek() {
        if c.is_whitespace() {
            chars.next();
            spaced = true;
            continue;
        }
        let starts_operand = c.is_alphanumeric() || c == '_' || c == '(' || c == '!';
        let ends_operand = matches!(tokens.last(), Some(Token::Name(_) | Token::Constant(_) | Token::Close | Token::Prime));
        if spaced && starts_operand && ends_operand {
            tokens.push(Token::And);
        }
        spaced = false;
        match c {
            '!' => tokens.push(Token::Not),
            '\'' => tokens.push(Token::Prime),
            '&' | '*' => tokens.push(Token::And),
            '|' | '+' => tokens.push(Token::Or),
            '^' => tokens.push(Token::Xor),
            '(' => tokens.push(Token::Open),
            ')' => tokens.push(Token::Close),
            _ if c.is_alphanumeric() || c == '_' => {
                let mut name = String::new();
                while let Some(&c) = chars.peek() {
                    if c.is_alphanumeric() || c == '_' {
                        name.push(c);
                        chars.next();
                    } else {
                        break;
                    }
                }
                tokens.push(match name.as_str() {
                    "0" => Token::Constant(false),
                    "1" => Token::Constant(true),
                    _ => Token::Name(name),
                });
                continue;
            }
            _ => bail!("unexpected character {c:?} in {expression}"),
        }
        chars.next();
    }
    if tokens.is_empty() {
        bail!("empty function");
    }
    Ok(tokens)
}

struct Parser<'a> {
    tokens: &'a [Token],
    position: usize,
    values: &'a BTreeMap<String, bool>,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position)
    }

    fn or(&mut self) -> Result<bool> {
        let mut value = self.and()?;
        while self.peek() == Some(&Token::Or) {
            self.position += 1;
            value |= self.and()?;
        }
        Ok(value)
    }

    fn and(&mut self) -> Result<bool> {
        let mut value = self.xor()?;
        while self.peek() == Some(&Token::And) {
            self.position += 1;
            value &= self.xor()?;
        }
        Ok(value)
    }

    // xor binds tighter than and, as in Liberty
    fn xor(&mut self) -> Result<bool> {
        let mut value = self.unary()?;
        while self.peek() == Some(&Token::Xor) {
            self.position += 1;
            value ^= self.unary()?;
        }
        Ok(value)
    }

    fn unary(&mut self) -> Result<bool> {
        let mut value = match self.peek().cloned() {
            Some(Token::Not) => {
                self.position += 1;
                !self.unary()?
            }
            Some(Token::Open) => {
                self.position += 1;
                let inner = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    bail!("unbalanced parenthesis");
                }
                self.position += 1;
                inner
            }
            Some(Token::Name(name)) => {
                self.position += 1;
                *self.values.get(&name).ok_or_else(|| anyhow::anyhow!("no value for {name}"))?
            }
            Some(Token::Constant(value)) => {
                self.position += 1;
                value
            }
            other => bail!("expected an operand, found {other:?}"),
        };
        while self.peek() == Some(&Token::Prime) {
            self.position += 1;
            value = !value;
        }
        Ok(value)
    }
}
