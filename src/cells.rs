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
    ClockGate,
    Latch,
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

// A level-sensitive latch: IQ follows data_in while enable is true, and
// keeps its value once enable goes false.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Latch {
    pub iq: String,
    pub iqn: String,
    // one pin or its inverse, such as "GATE"
    pub enable: String,
    pub data_in: String,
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
// ClockHistory, and a latch's hold under both data histories of
// DataHistory, and the larger is written.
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
    // set by variant() and CellSpec::check_variants(), never read from a
    // description
    #[serde(skip)]
    pub history: ClockHistory,
    #[serde(skip)]
    pub data_history: DataHistory,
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

// What D did before a latch closes on it. The latch keeps charge from D's
// last edge for tens of ns, so a D that moved a few ns before the closing
// edge needs more hold than a D at rest (design review D35).
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub enum DataHistory {
    // D at the held level from the operating point on
    #[default]
    Rested,
    // D at the other level from the operating point, moved to the held
    // level a fixed lead before the closing edge
    Lead,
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
    #[serde(default)]
    pub clock_gate: Option<ClockGate>,
    #[serde(default)]
    pub statetable: Option<Statetable>,
    #[serde(default)]
    pub latch: Option<Latch>,
}

// Pins of an integrated clock gate and its Liberty type.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ClockGate {
    pub integrated: String,
    pub clock_pin: String,
    pub enable_pin: String,
    pub test_pin: String,
    pub out_pin: String,
}

// The only clock gate type described: enable and test pin are ORed before a
// latch that is open while the clock is low.
pub const LATCH_POSEDGE_PRECONTROL: &str = "latch_posedge_precontrol";

// A Liberty statetable. Each row reads "INPUTS : NODES : NEXT", with L, H
// or - for every input and present node value, and L, H or N (no change)
// for every next node value.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Statetable {
    pub inputs: Vec<String>,
    pub internal: Vec<String>,
    pub table: Vec<String>,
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
    // Data histories measured for one check: both for a latch's hold, D at
    // rest otherwise.
    pub fn data_histories(&self, timing_type: &str) -> Vec<DataHistory> {
        if self.kind == CellKind::Latch && timing_type.starts_with("hold_") { vec![DataHistory::Rested, DataHistory::Lead] } else { vec![DataHistory::Rested] }
    }

    // Measured variants of one check of an arc: every variant of the arc
    // under every data history of the check, variant first.
    pub fn check_variants(&self, arc: &ConstraintArc, timing_type: &str) -> Result<Vec<ConstraintArc>> {
        if !arc.timing_types.iter().any(|kind| kind == timing_type) {
            bail!("{} has no {timing_type}", arc.pin);
        }
        let mut out = Vec::new();
        for index in 0..arc.variant_count() {
            let variant = arc.variant(index)?;
            for data_history in self.data_histories(timing_type) {
                out.push(ConstraintArc { data_history, ..variant.clone() });
            }
        }
        Ok(out)
    }

    // One of them.
    pub fn check_variant(&self, arc: &ConstraintArc, timing_type: &str, index: usize) -> Result<ConstraintArc> {
        let mut variants = self.check_variants(arc, timing_type)?;
        if index >= variants.len() {
            bail!("{} {timing_type} has no variant {index}: {} measured", arc.pin, variants.len());
        }
        Ok(variants.swap_remove(index))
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
        if self.kind == CellKind::ClockGate {
            self.check_clock_gate().with_context(|| format!("clock gate {}", self.name))?;
        } else if self.clock_gate.is_some() || self.statetable.is_some() {
            bail!("{} is no clock gate, so it takes no clock_gate or statetable", self.name);
        }
        if self.kind == CellKind::Latch {
            self.check_latch().with_context(|| format!("latch {}", self.name))?;
        } else if self.latch.is_some() {
            bail!("{} is no latch, so it takes no latch group", self.name);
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
                    "setup_falling" | "hold_falling" if self.kind != CellKind::Latch => bail!("{kind} on {}: only a latch is measured against a falling edge", arc.pin),
                    "setup_falling" | "hold_falling" => {}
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
        if self.latch.is_some() {
            return self.open_sense(arc, state).map(|_| ());
        }
        let output = self.outputs.iter().find(|pin| pin.name == arc.pin).ok_or_else(|| anyhow::anyhow!("{} is not an output of {}", arc.pin, self.name))?;
        let function = &output.function;
        let nodes = self.latched_nodes(state)?;
        let value = |high: bool| {
            let mut values = state.clone();
            values.extend(nodes.clone());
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
// Clock gates
// ---------------------------------------------------------------------------

impl CellSpec {
    // Internal nodes of the statetable as the inputs of `state` set them
    // while the clock is low, which a latch_posedge_precontrol gate keeps
    // once the clock rises. Empty for a cell without a statetable.
    pub fn latched_nodes(&self, state: &BTreeMap<String, bool>) -> Result<BTreeMap<String, bool>> {
        let Some(table) = &self.statetable else {
            return Ok(BTreeMap::new());
        };
        let gate = self.clock_gate.as_ref().ok_or_else(|| anyhow::anyhow!("{} has a statetable but no clock_gate", self.name))?;
        let mut inputs = state.clone();
        inputs.insert(gate.clock_pin.clone(), false);
        table.forced(&inputs).with_context(|| format!("{} with the clock low", gate.clock_pin))
    }

    // Whether the latched enable is set once the inputs of `state` have
    // held while the clock was low.
    pub fn gate_enabled(&self, state: &BTreeMap<String, bool>) -> Result<bool> {
        let table = self.statetable.as_ref().ok_or_else(|| anyhow::anyhow!("{} has no statetable", self.name))?;
        let [node] = table.internal.as_slice() else {
            bail!("the statetable of {} holds {} nodes, not one", self.name, table.internal.len());
        };
        Ok(self.latched_nodes(state)?[node])
    }

    fn check_clock_gate(&self) -> Result<()> {
        let gate = self.clock_gate.as_ref().ok_or_else(|| anyhow::anyhow!("no clock_gate group"))?;
        let table = self.statetable.as_ref().ok_or_else(|| anyhow::anyhow!("no statetable"))?;
        if gate.integrated != LATCH_POSEDGE_PRECONTROL {
            bail!("clock_gating_integrated_cell {} is not supported, only {LATCH_POSEDGE_PRECONTROL}", gate.integrated);
        }

        // pins
        if self.clock.as_deref() != Some(gate.clock_pin.as_str()) {
            bail!("clock_gate_clock_pin {} is not the cell's clock", gate.clock_pin);
        }
        for (role, pin) in [("clock", &gate.clock_pin), ("enable", &gate.enable_pin), ("test", &gate.test_pin)] {
            if !self.inputs.contains(pin) {
                bail!("clock_gate_{role}_pin {pin} is not an input");
            }
        }
        if gate.enable_pin == gate.clock_pin || gate.test_pin == gate.clock_pin || gate.enable_pin == gate.test_pin {
            bail!("clock, enable and test pins must differ: {}, {}, {}", gate.clock_pin, gate.enable_pin, gate.test_pin);
        }
        let output = self
            .outputs
            .iter()
            .find(|pin| pin.name == gate.out_pin)
            .ok_or_else(|| anyhow::anyhow!("clock_gate_out_pin {} is not an output", gate.out_pin))?;

        // statetable of the latch
        table.check(self)?;
        let [node] = table.internal.as_slice() else {
            bail!("a {LATCH_POSEDGE_PRECONTROL} statetable holds one node, not {}", table.internal.len());
        };
        for pin in [&gate.clock_pin, &gate.enable_pin, &gate.test_pin] {
            if !table.inputs.contains(pin) {
                bail!("the statetable does not read {pin}");
            }
        }
        for values in assignments(table.inputs.iter().chain([node])) {
            let next = table.next(&values)?[node];
            let expected = if values[&gate.clock_pin] { values[node] } else { values[&gate.enable_pin] || values[&gate.test_pin] };
            if next != expected {
                bail!("the statetable gives {node} {next} under {values:?}, where a {LATCH_POSEDGE_PRECONTROL} gate gives {expected}");
            }
        }

        // gated clock
        for values in assignments(self.inputs.iter().chain([node])) {
            let gated = evaluate(&output.function, &values).with_context(|| format!("function {} of {}", output.function, output.name))?;
            if gated != (values[&gate.clock_pin] && values[node]) {
                bail!("{} = {} is not {} gated by {node}", output.name, output.function, gate.clock_pin);
            }
        }

        // arcs
        for arc in &self.delays {
            if arc.timing_type != "combinational" || arc.related_pin != gate.clock_pin || arc.pin != gate.out_pin {
                bail!("delay arc {} to {} ({}) is not the combinational arc from {} to {}", arc.related_pin, arc.pin, arc.timing_type, gate.clock_pin, gate.out_pin);
            }
        }
        for arc in &self.constraints {
            if arc.pin != gate.enable_pin && arc.pin != gate.test_pin {
                bail!("constraint on {}, which is neither the enable nor the test pin", arc.pin);
            }
            if arc.related_pin != gate.clock_pin || arc.output != gate.out_pin {
                bail!("constraint on {} is against {} at {}, not {} at {}", arc.pin, arc.related_pin, arc.output, gate.clock_pin, gate.out_pin);
            }
            for state in arc.side_states() {
                let enabled = |high: bool| {
                    let mut values = state.clone();
                    values.insert(arc.pin.clone(), high);
                    self.gate_enabled(&values)
                };
                if enabled(false)? == enabled(true)? {
                    bail!("side state {state:?} of the constraint on {} leaves the latched enable the same at both levels of the pin", arc.pin);
                }
            }
        }
        Ok(())
    }
}

// Every assignment of the names, each once, in binary order.
fn assignments<'a>(names: impl Iterator<Item = &'a String>) -> Vec<BTreeMap<String, bool>> {
    let mut unique: Vec<&String> = Vec::new();
    for name in names {
        if !unique.contains(&name) {
            unique.push(name);
        }
    }
    (0..1usize << unique.len())
        .map(|bits| unique.iter().enumerate().map(|(k, name)| ((*name).clone(), bits >> k & 1 == 1)).collect())
        .collect()
}

// ---------------------------------------------------------------------------
// Statetables
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Entry {
    Low,
    High,
    Any,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum NextState {
    Low,
    High,
    Keep,
}

struct Row {
    inputs: Vec<Entry>,
    nodes: Vec<Entry>,
    next: Vec<NextState>,
}

impl Entry {
    fn matches(self, value: bool) -> bool {
        match self {
            Entry::Low => !value,
            Entry::High => value,
            Entry::Any => true,
        }
    }
}

impl Statetable {
    // The Liberty header of the group, as in statetable ("CLK GATE SCE", "M0").
    pub fn header(&self) -> (String, String) {
        (self.inputs.join(" "), self.internal.join(" "))
    }

    fn rows(&self) -> Result<Vec<Row>> {
        let mut rows = Vec::new();
        for text in &self.table {
            let fields: Vec<&str> = text.split(':').collect();
            let [inputs, nodes, next] = fields.as_slice() else {
                bail!("statetable row {text:?} does not hold three fields");
            };
            let words = |field: &str, count: usize, part: &str| -> Result<Vec<String>> {
                let found: Vec<String> = field.split_whitespace().map(str::to_string).collect();
                if found.len() != count {
                    bail!("statetable row {text:?} gives {} {part} values for {count}", found.len());
                }
                Ok(found)
            };
            let entry = |word: &String| match word.as_str() {
                "L" => Ok(Entry::Low),
                "H" => Ok(Entry::High),
                "-" => Ok(Entry::Any),
                other => Err(anyhow::anyhow!("statetable row {text:?} holds {other}, not L, H or -")),
            };
            let next_state = |word: &String| match word.as_str() {
                "L" => Ok(NextState::Low),
                "H" => Ok(NextState::High),
                "N" => Ok(NextState::Keep),
                other => Err(anyhow::anyhow!("statetable row {text:?} gives next state {other}, not L, H or N")),
            };
            rows.push(Row {
                inputs: words(inputs, self.inputs.len(), "input")?.iter().map(entry).collect::<Result<_>>()?,
                nodes: words(nodes, self.internal.len(), "node")?.iter().map(entry).collect::<Result<_>>()?,
                next: words(next, self.internal.len(), "next state")?.iter().map(next_state).collect::<Result<_>>()?,
            });
        }
        Ok(rows)
    }

    // Next node values from `values`, which holds every input and node of
    // the table. Exactly one row must match.
    pub fn next(&self, values: &BTreeMap<String, bool>) -> Result<BTreeMap<String, bool>> {
        let value = |name: &String| values.get(name).copied().ok_or_else(|| anyhow::anyhow!("no value for {name}"));
        let inputs = self.inputs.iter().map(value).collect::<Result<Vec<bool>>>()?;
        let nodes = self.internal.iter().map(value).collect::<Result<Vec<bool>>>()?;
        let rows = self.rows()?;
        let matching: Vec<&Row> = rows
            .iter()
            .filter(|row| row.inputs.iter().zip(&inputs).all(|(entry, level)| entry.matches(*level)))
            .filter(|row| row.nodes.iter().zip(&nodes).all(|(entry, level)| entry.matches(*level)))
            .collect();
        let row = match matching.as_slice() {
            [row] => row,
            [] => bail!("no statetable row covers {values:?}"),
            _ => bail!("{} statetable rows cover {values:?}", matching.len()),
        };
        Ok(self
            .internal
            .iter()
            .zip(&row.next)
            .zip(&nodes)
            .map(|((name, next), present)| {
                let level = match next {
                    NextState::Low => false,
                    NextState::High => true,
                    NextState::Keep => *present,
                };
                (name.clone(), level)
            })
            .collect())
    }

    // Node values that the inputs set whatever the nodes held before. Inputs
    // that leave a node holding its value fail.
    pub fn forced(&self, inputs: &BTreeMap<String, bool>) -> Result<BTreeMap<String, bool>> {
        let mut found: Option<BTreeMap<String, bool>> = None;
        for present in assignments(self.internal.iter()) {
            let mut values = inputs.clone();
            values.extend(present);
            let next = self.next(&values)?;
            if found.as_ref().is_some_and(|earlier| *earlier != next) {
                bail!("the inputs {inputs:?} leave {} holding its value", self.internal.join(" "));
            }
            found = Some(next);
        }
        found.ok_or_else(|| anyhow::anyhow!("the statetable has no node"))
    }

    // Inputs are pins of the cell, nodes are not, and every assignment of
    // inputs and nodes matches exactly one row.
    fn check(&self, cell: &CellSpec) -> Result<()> {
        for (index, name) in self.inputs.iter().enumerate() {
            if !cell.inputs.contains(name) {
                bail!("statetable input {name} is not an input of the cell");
            }
            if self.inputs[..index].contains(name) {
                bail!("statetable lists input {name} twice");
            }
        }
        for (index, name) in self.internal.iter().enumerate() {
            if cell.is_pin(name) || self.internal[..index].contains(name) {
                bail!("statetable node {name} is a pin or listed twice");
            }
        }
        if self.internal.is_empty() {
            bail!("statetable has no node");
        }
        self.rows()?;
        for values in assignments(self.inputs.iter().chain(&self.internal)) {
            self.next(&values)?;
        }
        Ok(())
    }
}

// ---------------------------------------------------------------------------
// Latches
// ---------------------------------------------------------------------------

impl CellSpec {
    // The pin that the latch's enable reads and the level that opens it.
    // The enable must read that pin alone, as "GATE" or "!GATE_N" do.
    pub fn latch_enable(&self) -> Result<(String, bool)> {
        let latch = self.latch.as_ref().ok_or_else(|| anyhow::anyhow!("{} has no latch group", self.name))?;
        let pins = names(&latch.enable).with_context(|| format!("enable {}", latch.enable))?;
        let [pin] = pins.as_slice() else {
            bail!("enable {} reads {} pins, not one", latch.enable, pins.len());
        };
        if !self.inputs.contains(pin) {
            bail!("enable {} reads {pin}, which is not an input of {}", latch.enable, self.name);
        }
        let open = |high: bool| evaluate(&latch.enable, &BTreeMap::from([(pin.clone(), high)]));
        match (open(false)?, open(true)?) {
            (false, true) => Ok((pin.clone(), true)),
            (true, false) => Ok((pin.clone(), false)),
            _ => bail!("enable {} does not depend on {pin}", latch.enable),
        }
    }

    // An output of the open latch, where IQ takes data_in. `values` must
    // hold the enable's pin, data_in and every other pin the output reads.
    pub fn transparent_output(&self, output: &str, values: &BTreeMap<String, bool>) -> Result<bool> {
        let latch = self.latch.as_ref().ok_or_else(|| anyhow::anyhow!("{} has no latch group", self.name))?;
        let pin = self.outputs.iter().find(|pin| pin.name == output).ok_or_else(|| anyhow::anyhow!("{} has no output {output}", self.name))?;
        if !evaluate(&latch.enable, values).with_context(|| format!("enable {}", latch.enable))? {
            bail!("the latch is closed under {values:?}, so {} does not reach {output}", latch.data_in);
        }
        let data = *values.get(&latch.data_in).ok_or_else(|| anyhow::anyhow!("no value for {}", latch.data_in))?;
        let mut stored = values.clone();
        stored.insert(latch.iq.clone(), data);
        stored.insert(latch.iqn.clone(), !data);
        evaluate(&pin.function, &stored).with_context(|| format!("function {} of {output}", pin.function))
    }

    // The sense of an arc through the open latch under the state. Fails
    // unless toggling the related pin moves the output.
    fn open_sense(&self, arc: &DelayArc, state: &BTreeMap<String, bool>) -> Result<&'static str> {
        let value = |high: bool| {
            let mut values = state.clone();
            values.insert(arc.related_pin.clone(), high);
            self.transparent_output(&arc.pin, &values)
        };
        let (low, high) = (value(false)?, value(true)?);
        if low == high {
            bail!("{} does not change when {} toggles through the open latch", arc.pin, arc.related_pin);
        }
        Ok(if high { "positive_unate" } else { "negative_unate" })
    }

    fn check_latch(&self) -> Result<()> {
        let latch = self.latch.as_ref().ok_or_else(|| anyhow::anyhow!("no latch group"))?;
        if self.ff.is_some() {
            bail!("a latch takes no ff group");
        }

        // storage and pins
        if latch.iq == latch.iqn || self.is_pin(&latch.iq) || self.is_pin(&latch.iqn) {
            bail!("state names {} and {} must differ from each other and from every pin", latch.iq, latch.iqn);
        }
        let (enable, open_high) = self.latch_enable()?;
        if self.clock.as_deref() != Some(enable.as_str()) {
            bail!("the enable reads {enable}, which must be the cell's clock");
        }
        if !self.inputs.contains(&latch.data_in) || latch.data_in == enable {
            bail!("data_in {} is not a data input", latch.data_in);
        }
        for output in &self.outputs {
            let stored = |iq: bool| evaluate(&output.function, &BTreeMap::from([(latch.iq.clone(), iq), (latch.iqn.clone(), !iq)]));
            if stored(false).with_context(|| format!("function {} of {}", output.function, output.name))? == stored(true)? {
                bail!("output {} does not follow the stored state", output.name);
            }
        }

        // The enable opens the latch onto a settled D, and D reaches Q
        // while it is open.
        for arc in &self.delays {
            match arc.timing_type.as_str() {
                "rising_edge" if arc.related_pin == enable && open_high && arc.data.as_ref() == Some(&latch.data_in) => {}
                "rising_edge" => bail!("rising_edge arc from {} is not the opening edge of {enable} onto {}", arc.related_pin, latch.data_in),
                "combinational" if arc.related_pin == latch.data_in => {
                    for state in arc.side_states() {
                        let sense = self.open_sense(arc, &state)?;
                        if arc.timing_sense != sense {
                            bail!("{} to {} is {sense} through the open latch, not {}", arc.related_pin, arc.pin, arc.timing_sense);
                        }
                    }
                }
                other => bail!("{other} arc from {} to {} is neither D through the open latch nor its opening edge", arc.related_pin, arc.pin),
            }
        }

        // setup and hold of data_in against the closing edge
        let closing = if open_high { "falling" } else { "rising" };
        for arc in &self.constraints {
            if arc.pin != latch.data_in {
                bail!("constraint on {}, which is not the latch's data_in {}", arc.pin, latch.data_in);
            }
            if arc.related_pin != enable {
                bail!("constraint on {} is against {}, not the enable {enable}", arc.pin, arc.related_pin);
            }
            for kind in &arc.timing_types {
                if *kind != format!("setup_{closing}") && *kind != format!("hold_{closing}") {
                    bail!("{kind} on {}: {enable} closes the latch on its {closing} edge", arc.pin);
                }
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

// Pin names that a function reads, each once, in order of appearance.
pub fn names(expression: &str) -> Result<Vec<String>> {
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
