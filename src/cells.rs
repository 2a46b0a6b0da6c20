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
}

// A delay arc. For a combinational arc the side inputs are held at `side`.
// For rising_edge the new value is set up on `data` long before the clock.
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
    pub data: Option<String>,
    #[serde(default)]
    pub when: Option<String>,
    #[serde(default)]
    pub sdf_cond: Option<String>,
}

// Setup and hold of one pin against the clock. A condition that leaves a
// side input free lists every state it allows in `sides`; each is measured
// and the larger value is written.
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

impl ConstraintArc {
    pub fn side_states(&self) -> Vec<BTreeMap<String, bool>> {
        if self.sides.is_empty() { vec![self.side.clone()] } else { self.sides.clone() }
    }

    // The arc under one of its side states.
    pub fn variant(&self, index: usize) -> Result<ConstraintArc> {
        let states = self.side_states();
        let side = states.get(index).ok_or_else(|| anyhow::anyhow!("{} has no side state {index}", self.pin))?;
        Ok(ConstraintArc { side: side.clone(), sides: Vec::new(), ..self.clone() })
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
        for arc in &self.delays {
            for pin in [&arc.related_pin, &arc.pin].into_iter().chain(arc.side.keys()) {
                if !self.is_pin(pin) {
                    bail!("delay arc names unknown pin {pin}");
                }
            }
            if !["combinational", "rising_edge"].contains(&arc.timing_type.as_str()) {
                bail!("unsupported delay timing_type {}", arc.timing_type);
            }
            if !["positive_unate", "negative_unate", "non_unate"].contains(&arc.timing_sense.as_str()) {
                bail!("unknown timing_sense {}", arc.timing_sense);
            }
            if arc.timing_type == "rising_edge" && arc.data.is_none() {
                bail!("rising_edge arc {} needs a data pin", arc.pin);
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
            for kind in &arc.timing_types {
                if !["setup_rising", "hold_rising"].contains(&kind.as_str()) {
                    bail!("unsupported constraint timing_type {kind}");
                }
            }
            if arc.when.is_some() != arc.sdf_cond.is_some() {
                bail!("constraint on {} needs both when and sdf_cond", arc.pin);
            }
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
