// ---------------------------------------------------------------------------
// liberty.rs  Liberty writer for measured cells
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use anyhow::{Context, Result, bail, ensure};

use crate::cells::{CellSpec, OutputPin, names};
use crate::liberty_read::{Header, unit_scale};
use crate::results::{ArcResult, CellResult, PinResult, Table};

// ---------------------------------------------------------------------------
// Groups and kinds
// ---------------------------------------------------------------------------

const DELAY_TABLES: [&str; 4] = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"];
const CONSTRAINT_TABLES: [&str; 2] = ["rise_constraint", "fall_constraint"];

const DELAY_TYPES: [&str; 5] = ["combinational", "rising_edge", "falling_edge", "preset", "clear"];
const CONSTRAINT_TYPES: [&str; 8] = [
    "setup_rising",
    "setup_falling",
    "hold_rising",
    "hold_falling",
    "recovery_rising",
    "recovery_falling",
    "removal_rising",
    "removal_falling",
];

const POWER: &str = "VPWR";
const GROUND: &str = "VGND";
const NWELL: &str = "VPB";
const PWELL: &str = "VNB";

// ---------------------------------------------------------------------------
// Number formatting
// ---------------------------------------------------------------------------

// finest steps written, ten times below the 0.01 ps the flow resolves
const TIME_STEP: f64 = 1e-15;
const CAPACITANCE_STEP: f64 = 1e-18;

const SIGNIFICANT_DIGITS: i32 = 6;
const MOST_DECIMALS: usize = 12;

#[derive(Clone, Copy, Debug)]
struct Scale {
    // SI value of one library unit
    unit: f64,
    decimals: usize,
}

impl Scale {
    fn new(unit: f64, step: f64) -> Result<Scale> {
        ensure!(unit.is_finite() && unit > 0.0, "library unit {unit} is not positive");
        let digits = (unit / step).log10();
        let decimals = (digits - 1e-9).ceil().clamp(0.0, MOST_DECIMALS as f64) as usize;
        Ok(Scale { unit, decimals })
    }

    fn format(&self, value: f64) -> Result<String> {
        number(value / self.unit, self.decimals)
    }
}

// Fixed decimals for the resolution, widened so that small values keep
// SIGNIFICANT_DIGITS, then trimmed of trailing zeros back to the fixed width.
fn number(value: f64, decimals: usize) -> Result<String> {
    ensure!(value.is_finite(), "non-finite value {value}");
    let wide = if value == 0.0 {
        decimals
    } else {
        let magnitude = value.abs().log10().floor() as i32;
        let significant = (SIGNIFICANT_DIGITS - 1 - magnitude).max(0) as usize;
        decimals.max(significant).min(MOST_DECIMALS.max(decimals))
    };

    let mut text = format!("{value:.wide$}");
    if let Some(point) = text.find('.') {
        while text.len() - point - 1 > decimals && text.ends_with('0') {
            text.pop();
        }
        if text.ends_with('.') {
            text.pop();
        }
    }

    if text.trim_start_matches('-').chars().all(|c| c == '0' || c == '.') {
        text = format!("{:.decimals$}", 0.0);
    }
    Ok(text)
}

// header figures, as short as they round-trip, always with a point
fn plain(value: f64) -> Result<String> {
    ensure!(value.is_finite(), "non-finite header value {value}");
    let text = format!("{}", if value == 0.0 { 0.0 } else { value });
    Ok(if text.contains('.') { text } else { text + ".0" })
}

fn quote(text: &str) -> Result<String> {
    ensure!(
        !text.contains(['"', '\\', '\n', '\r']),
        "Liberty string {text:?} holds a quote, backslash or line break"
    );
    Ok(format!("\"{text}\""))
}

// ---------------------------------------------------------------------------
// Text with indentation
// ---------------------------------------------------------------------------

#[derive(Default)]
struct Text {
    body: String,
    depth: usize,
}

impl Text {
    fn line(&mut self, text: &str) {
        if !text.is_empty() {
            self.body.push_str(&"    ".repeat(self.depth));
        }
        self.body.push_str(text);
        self.body.push('\n');
    }

    fn attribute(&mut self, name: &str, value: &str) {
        self.line(&format!("{name} : {value};"));
    }

    fn open(&mut self, head: &str) {
        self.line(&format!("{head} {{"));
        self.depth += 1;
    }

    fn close(&mut self) {
        self.depth -= 1;
        self.line("}");
    }
}

// ---------------------------------------------------------------------------
// Table templates
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Family {
    Delay,
    Constraint,
}

impl Family {
    fn prefix(self) -> &'static str {
        match self {
            Family::Delay => "delay",
            Family::Constraint => "constraint",
        }
    }

    fn variables(self) -> [&'static str; 2] {
        match self {
            Family::Delay => ["input_net_transition", "total_output_net_capacitance"],
            Family::Constraint => ["related_pin_transition", "constrained_pin_transition"],
        }
    }
}

type TemplateKey = (Family, Vec<String>, Vec<String>);

// One template per family and exact pair of written indices. The name holds
// the sizes and a hash of the indices, and a counter is added on a collision.
#[derive(Default)]
struct Templates {
    names: BTreeMap<TemplateKey, String>,
    order: Vec<(String, TemplateKey)>,
    taken: BTreeSet<String>,
}

impl Templates {
    fn name(&mut self, family: Family, index_1: &[String], index_2: &[String]) -> String {
        let key = (family, index_1.to_vec(), index_2.to_vec());
        if let Some(name) = self.names.get(&key) {
            return name.clone();
        }

        let mut hash: u32 = 0x811c_9dc5;
        for byte in family
            .prefix()
            .bytes()
            .chain(index_1.join(",").bytes())
            .chain([b';'])
            .chain(index_2.join(",").bytes())
        {
            hash ^= byte as u32;
            hash = hash.wrapping_mul(0x0100_0193);
        }
        let base = format!("{}_{}x{}_{hash:08x}", family.prefix(), index_1.len(), index_2.len());
        let mut name = base.clone();
        let mut counter = 1;
        while self.taken.contains(&name) {
            name = format!("{base}_{counter}");
            counter += 1;
        }

        self.taken.insert(name.clone());
        self.names.insert(key.clone(), name.clone());
        self.order.push((name.clone(), key));
        name
    }

    fn write(&self, text: &mut Text) -> Result<()> {
        for (name, (family, index_1, index_2)) in &self.order {
            let [variable_1, variable_2] = family.variables();
            text.line("");
            text.open(&format!("lu_table_template ({})", quote(name)?));
            text.attribute("variable_1", variable_1);
            text.attribute("variable_2", variable_2);
            text.line(&format!("index_1 (\"{}\");", index_1.join(", ")));
            text.line(&format!("index_2 (\"{}\");", index_2.join(", ")));
            text.close();
        }
        Ok(())
    }
}

// ---------------------------------------------------------------------------
// Library
// ---------------------------------------------------------------------------

struct Units {
    time: Scale,
    capacitance: Scale,
}

pub fn write_library(
    header: &Header,
    library_name: &str,
    cells: &[(CellSpec, CellResult)],
    generator: &str,
) -> Result<String> {
    let units = Units {
        time: Scale::new(header.time_scale()?, TIME_STEP).context("time_unit")?,
        capacitance: Scale::new(header.capacitance_scale()?, CAPACITANCE_STEP)
            .context("capacitive_load_unit")?,
    };
    for name in [POWER, GROUND, NWELL, PWELL] {
        ensure!(
            header.voltage_map.iter().any(|(voltage, _)| voltage == name),
            "header voltage_map lacks {name}"
        );
    }

    // cells first, so that their templates are known
    let mut templates = Templates::default();
    let mut body = Text { body: String::new(), depth: 1 };
    let mut seen = BTreeSet::new();
    for (spec, result) in cells {
        ensure!(seen.insert(spec.name.clone()), "cell {} given twice", spec.name);
        write_cell(&mut body, &mut templates, &units, spec, result)
            .with_context(|| format!("cell {}", spec.name))?;
    }

    let mut text = Text::default();
    ensure!(!generator.contains("*/"), "generator {generator:?} would end the comment");
    text.line(&format!(
        "/* Generated by paceline ({generator}). Its tables come from paceline's own ngspice runs. */"
    ));
    if let Some(source) = &header.taken_from {
        ensure!(!source.contains("*/"), "header source {source:?} would end the comment");
        text.line(&format!(
            "/* The kit ships no Liberty at this corner, so the header is that of {source}, with nom_temperature and operating_conditions set to this corner. */"
        ));
    }
    text.open(&format!("library ({})", quote(library_name)?));
    write_header(&mut text, header)?;
    templates.write(&mut text)?;
    text.body.push_str(&body.body);
    text.close();
    Ok(text.body)
}

fn write_header(text: &mut Text, header: &Header) -> Result<()> {
    text.attribute("delay_model", "table_lookup");
    text.attribute("time_unit", &quote(&header.time_unit)?);
    text.attribute("voltage_unit", &quote(&header.voltage_unit)?);
    text.attribute("current_unit", &quote(&header.current_unit)?);
    text.attribute("pulling_resistance_unit", &quote(&header.pulling_resistance_unit)?);
    text.attribute("leakage_power_unit", &quote(&header.leakage_power_unit)?);
    let (load, load_unit) = &header.capacitive_load_unit;
    text.line(&format!("capacitive_load_unit ({}, {});", plain(*load)?, quote(load_unit)?));
    text.line("");

    // thresholds
    let thresholds = [
        ("input_threshold_pct_rise", header.input_threshold_pct_rise),
        ("input_threshold_pct_fall", header.input_threshold_pct_fall),
        ("output_threshold_pct_rise", header.output_threshold_pct_rise),
        ("output_threshold_pct_fall", header.output_threshold_pct_fall),
        ("slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise),
        ("slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall),
        ("slew_upper_threshold_pct_rise", header.slew_upper_threshold_pct_rise),
        ("slew_upper_threshold_pct_fall", header.slew_upper_threshold_pct_fall),
        ("slew_derate_from_library", header.slew_derate_from_library),
        ("default_max_transition", header.default_max_transition),
    ];
    for (name, value) in thresholds {
        text.attribute(name, &plain(value).with_context(|| name.to_string())?);
    }
    text.line("");

    // nominal and operating conditions
    let conditions = &header.operating_conditions;
    text.attribute("nom_process", &plain(header.nom_process)?);
    text.attribute("nom_voltage", &plain(header.nom_voltage)?);
    text.attribute("nom_temperature", &plain(header.nom_temperature)?);
    text.attribute("default_operating_conditions", &quote(&conditions.name)?);
    text.open(&format!("operating_conditions ({})", quote(&conditions.name)?));
    text.attribute("process", &plain(conditions.process)?);
    text.attribute("voltage", &plain(conditions.voltage)?);
    text.attribute("temperature", &plain(conditions.temperature)?);
    text.attribute("tree_type", &quote(&conditions.tree_type)?);
    text.close();
    text.line("");

    // supplies
    for (name, volts) in &header.voltage_map {
        text.line(&format!("voltage_map ({}, {});", quote(name)?, plain(*volts)?));
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Cells
// ---------------------------------------------------------------------------

fn write_cell(
    text: &mut Text,
    templates: &mut Templates,
    units: &Units,
    spec: &CellSpec,
    result: &CellResult,
) -> Result<()> {
    spec.check()?;
    ensure!(result.cell == spec.name, "result is for cell {}", result.cell);
    ensure!(result.failures.is_empty(), "result holds failures: {}", result.failures.join("; "));
    ensure!(result.area.is_finite() && result.area > 0.0, "area {} is not positive", result.area);

    // inputs, with the clock added when the description lists it apart
    let mut inputs: Vec<&str> = spec.inputs.iter().map(String::as_str).collect();
    if let Some(clock) = &spec.clock {
        if !inputs.contains(&clock.as_str()) {
            inputs.push(clock);
        }
    }
    for pin in &result.pins {
        ensure!(
            inputs.contains(&pin.name.as_str()),
            "capacitance given for unknown input {}",
            pin.name
        );
    }
    for arc in &result.arcs {
        let constraint = CONSTRAINT_TYPES.contains(&arc.timing_type.as_str());
        let delay = DELAY_TYPES.contains(&arc.timing_type.as_str());
        ensure!(constraint || delay, "unsupported timing_type {}", arc.timing_type);
        let on_input = inputs.contains(&arc.pin.as_str());
        let on_output = spec.outputs.iter().any(|output| output.name == arc.pin);
        ensure!(
            (constraint && on_input) || (delay && on_output),
            "{} arc on pin {} is on the wrong side of the cell",
            arc.timing_type,
            arc.pin
        );
        ensure!(
            spec.is_pin(&arc.related_pin) || inputs.contains(&arc.related_pin.as_str()),
            "arc names unknown related_pin {}",
            arc.related_pin
        );
        if let Some(expected) = clear_tables(spec, arc)? {
            let found: BTreeSet<&str> = arc.tables.keys().map(String::as_str).collect();
            ensure!(
                found == expected,
                "{} arc from {} to {} holds {found:?}, where its clear pin gives {expected:?}",
                arc.timing_type,
                arc.related_pin,
                arc.pin
            );
        }
    }

    text.line("");
    text.open(&format!("cell ({})", quote(&spec.name)?));
    if let Some(gate) = &spec.clock_gate {
        text.attribute("clock_gating_integrated_cell", &quote(&gate.integrated)?);
    }
    text.attribute("area", &plain(result.area)?);
    write_pg_pins(text)?;

    // storage
    if let Some(ff) = &spec.ff {
        text.open(&format!("ff ({}, {})", quote(&ff.iq)?, quote(&ff.iqn)?));
        text.attribute("clocked_on", &quote(&ff.clocked_on)?);
        text.attribute("next_state", &quote(&ff.next_state)?);
        if let Some(clear) = &ff.clear {
            text.attribute("clear", &quote(clear)?);
        }
        text.close();
    }
    if let Some(latch) = &spec.latch {
        text.open(&format!("latch ({}, {})", quote(&latch.iq)?, quote(&latch.iqn)?));
        text.attribute("enable", &quote(&latch.enable)?);
        text.attribute("data_in", &quote(&latch.data_in)?);
        text.close();
    }
    if let Some(table) = &spec.statetable {
        let (inputs, nodes) = table.header();
        text.open(&format!("statetable ({}, {})", quote(&inputs)?, quote(&nodes)?));
        text.attribute("table", &quote(&table.table.join(", "))?);
        text.close();
    }

    for name in &inputs {
        let capacitance = result
            .pins
            .iter()
            .find(|pin| pin.name == *name)
            .with_context(|| format!("no capacitance for input {name}"))?;
        let is_clock = spec.clock.as_deref() == Some(*name);
        write_input(text, templates, units, capacitance, is_clock, gate_role(spec, name), &result.arcs)
            .with_context(|| format!("pin {name}"))?;
    }
    for node in spec.statetable.iter().flat_map(|table| &table.internal) {
        text.open(&format!("pin ({})", quote(node)?));
        text.attribute("direction", "internal");
        text.attribute("internal_node", &quote(node)?);
        text.attribute("related_power_pin", &quote(POWER)?);
        text.attribute("related_ground_pin", &quote(GROUND)?);
        text.close();
    }
    for output in &spec.outputs {
        write_output(text, templates, units, spec, output, &result.arcs)
            .with_context(|| format!("pin {}", output.name))?;
    }

    text.close();
    Ok(())
}

// Tables of an arc that a clear pin drives: the output's edge to its
// cleared level for a clear arc, the pin's release edge for recovery and
// removal. None for any other arc.
fn clear_tables(spec: &CellSpec, arc: &ArcResult) -> Result<Option<BTreeSet<&'static str>>> {
    let kind = arc.timing_type.as_str();
    let tables: &[&'static str] = if kind == "clear" {
        spec.clear_level(&arc.related_pin)?;
        if spec.cleared_output(&arc.pin)? { &["cell_rise", "rise_transition"] } else { &["cell_fall", "fall_transition"] }
    } else if kind.starts_with("recovery_") || kind.starts_with("removal_") {
        if spec.clear_level(&arc.pin)? { &["fall_constraint"] } else { &["rise_constraint"] }
    } else {
        return Ok(None);
    };
    Ok(Some(tables.iter().copied().collect()))
}

// The clock gate attribute of a pin, if it has one.
fn gate_role(spec: &CellSpec, pin: &str) -> Option<&'static str> {
    let gate = spec.clock_gate.as_ref()?;
    [
        (&gate.clock_pin, "clock_gate_clock_pin"),
        (&gate.enable_pin, "clock_gate_enable_pin"),
        (&gate.test_pin, "clock_gate_test_pin"),
        (&gate.out_pin, "clock_gate_out_pin"),
    ]
    .into_iter()
    .find(|(name, _)| name.as_str() == pin)
    .map(|(_, role)| role)
}

fn write_pg_pins(text: &mut Text) -> Result<()> {
    let pins = [
        (GROUND, "primary_ground", Some(PWELL)),
        (PWELL, "pwell", None),
        (NWELL, "nwell", None),
        (POWER, "primary_power", Some(NWELL)),
    ];
    for (name, kind, bias) in pins {
        text.open(&format!("pg_pin ({})", quote(name)?));
        text.attribute("pg_type", kind);
        match bias {
            Some(bias) => text.attribute("related_bias_pin", &quote(bias)?),
            None => text.attribute("physical_connection", "device_layer"),
        }
        text.attribute("voltage_name", &quote(name)?);
        text.close();
    }
    Ok(())
}

fn write_input(
    text: &mut Text,
    templates: &mut Templates,
    units: &Units,
    pin: &PinResult,
    is_clock: bool,
    gate_role: Option<&str>,
    arcs: &[ArcResult],
) -> Result<()> {
    text.open(&format!("pin ({})", quote(&pin.name)?));
    text.attribute("direction", "input");
    if is_clock {
        text.attribute("clock", "true");
    }
    if let Some(role) = gate_role {
        text.attribute(role, "true");
    }
    text.attribute("capacitance", &units.capacitance.format(pin.capacitance())?);
    text.attribute("rise_capacitance", &units.capacitance.format(pin.rise_capacitance)?);
    text.attribute("fall_capacitance", &units.capacitance.format(pin.fall_capacitance)?);
    text.attribute("related_power_pin", &quote(POWER)?);
    text.attribute("related_ground_pin", &quote(GROUND)?);

    for arc in arcs.iter().filter(|arc| arc.pin == pin.name) {
        write_timing(text, templates, units, arc, Family::Constraint)?;
    }
    text.close();
    Ok(())
}

fn write_output(
    text: &mut Text,
    templates: &mut Templates,
    units: &Units,
    spec: &CellSpec,
    pin: &OutputPin,
    arcs: &[ArcResult],
) -> Result<()> {
    ensure!(
        pin.max_capacitance.is_finite() && pin.max_capacitance > 0.0,
        "max_capacitance {} is not positive",
        pin.max_capacitance
    );
    let max_capacitance = pin.max_capacitance * unit_scale("1pf", "f")?;

    text.open(&format!("pin ({})", quote(&pin.name)?));
    text.attribute("direction", "output");
    if let Some(role) = gate_role(spec, &pin.name) {
        text.attribute(role, "true");
    }

    // an output that reads a statetable node takes state_function
    let nodes: Vec<String> = spec.statetable.iter().flat_map(|table| table.internal.clone()).collect();
    let reads_node = names(&pin.function)?.iter().any(|name| nodes.contains(name));
    text.attribute(if reads_node { "state_function" } else { "function" }, &quote(&pin.function)?);
    text.attribute("max_capacitance", &units.capacitance.format(max_capacitance)?);
    text.attribute("related_power_pin", &quote(POWER)?);
    text.attribute("related_ground_pin", &quote(GROUND)?);

    for arc in arcs.iter().filter(|arc| arc.pin == pin.name) {
        write_timing(text, templates, units, arc, Family::Delay)?;
    }
    text.close();
    Ok(())
}

// ---------------------------------------------------------------------------
// Timing groups and tables
// ---------------------------------------------------------------------------

fn write_timing(
    text: &mut Text,
    templates: &mut Templates,
    units: &Units,
    arc: &ArcResult,
    family: Family,
) -> Result<()> {
    let label = format!("{} arc from {}", arc.timing_type, arc.related_pin);
    let groups: &[&str] = match family {
        Family::Delay => &DELAY_TABLES,
        Family::Constraint => &CONSTRAINT_TABLES,
    };
    for name in arc.tables.keys() {
        ensure!(groups.contains(&name.as_str()), "{label} holds table {name}, not allowed there");
    }
    ensure!(!arc.tables.is_empty(), "{label} holds no table");
    if family == Family::Delay {
        for (delay, slew) in [("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")] {
            ensure!(
                arc.tables.contains_key(delay) == arc.tables.contains_key(slew),
                "{label} holds only one of {delay} and {slew}"
            );
        }
    }

    text.open("timing ()");
    text.attribute("related_pin", &quote(&arc.related_pin)?);
    text.attribute("timing_type", &arc.timing_type);
    if let Some(sense) = &arc.timing_sense {
        ensure!(
            ["positive_unate", "negative_unate", "non_unate"].contains(&sense.as_str()),
            "{label} has unknown timing_sense {sense}"
        );
        text.attribute("timing_sense", sense);
    }
    if let Some(when) = &arc.when {
        text.attribute("when", &quote(when)?);
    }
    if let Some(condition) = &arc.sdf_cond {
        text.attribute("sdf_cond", &quote(condition)?);
    }

    for name in groups {
        if let Some(table) = arc.tables.get(*name) {
            write_table(text, templates, units, name, table, family)
                .with_context(|| format!("{label}, table {name}"))?;
        }
    }
    text.close();
    Ok(())
}

fn write_table(
    text: &mut Text,
    templates: &mut Templates,
    units: &Units,
    group: &str,
    table: &Table,
    family: Family,
) -> Result<()> {
    table.check()?;
    let second = match family {
        Family::Delay => units.capacitance,
        Family::Constraint => units.time,
    };
    let index_1 =
        table.index_1.iter().map(|value| units.time.format(*value)).collect::<Result<Vec<_>>>()?;
    let index_2 =
        table.index_2.iter().map(|value| second.format(*value)).collect::<Result<Vec<_>>>()?;
    for (axis, written) in [("index_1", &index_1), ("index_2", &index_2)] {
        if written.windows(2).any(|pair| pair[0] == pair[1]) {
            bail!("{axis} has values closer than the written resolution: {written:?}");
        }
    }

    let template = templates.name(family, &index_1, &index_2);
    text.open(&format!("{group} ({})", quote(&template)?));
    text.line(&format!("index_1 (\"{}\");", index_1.join(", ")));
    text.line(&format!("index_2 (\"{}\");", index_2.join(", ")));

    let rows = table
        .values
        .iter()
        .map(|row| {
            let entries =
                row.iter().map(|value| units.time.format(*value)).collect::<Result<Vec<_>>>()?;
            Ok(format!("\"{}\"", entries.join(", ")))
        })
        .collect::<Result<Vec<_>>>()?;
    let last = rows.len() - 1;
    for (position, row) in rows.iter().enumerate() {
        let lead = if position == 0 { "values (" } else { "        " };
        let tail = if position == last { ");" } else { ", \\" };
        text.line(&format!("{lead}{row}{tail}"));
    }
    text.close();
    Ok(())
}
