// ---------------------------------------------------------------------------
// deck.rs  deck templates and their rendering
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use anyhow::{Result, bail};

pub const HEADER: &str = include_str!("../templates/header.sp");
pub const DELAY_POINT: &str = include_str!("../templates/delay_point.sp");
pub const CLEAR_POINT: &str = include_str!("../templates/clear_point.sp");
pub const CONSTRAINT_POINT: &str = include_str!("../templates/constraint_point.sp");
pub const CONSTRAINT_RELAXED: &str = include_str!("../templates/constraint_relaxed.sp");
pub const CONSTRAINT_CAPTURE: &str = include_str!("../templates/constraint_capture.sp");
pub const CONSTRAINT_REMOVAL: &str = include_str!("../templates/constraint_removal.sp");
pub const CONSTRAINT_EDGE: &str = include_str!("../templates/constraint_edge.sp");
pub const GATE_PULSE: &str = include_str!("../templates/gate_pulse.sp");
pub const GATE_RELAXED: &str = include_str!("../templates/gate_relaxed.sp");
pub const GATE_TRIAL: &str = include_str!("../templates/gate_trial.sp");
pub const LATCH_EDGE: &str = include_str!("../templates/latch_edge.sp");
pub const LATCH_SETUP: &str = include_str!("../templates/latch_setup.sp");
pub const LATCH_HOLD: &str = include_str!("../templates/latch_hold.sp");
pub const CAPACITANCE_POINT: &str = include_str!("../templates/capacitance_point.sp");
pub const TEMPERATURE_SWEEP: &str = include_str!("../templates/temperature_sweep.sp");
pub const PATH_DECK: &str = include_str!("../templates/path_deck.sp");
pub const PATH_RUN: &str = include_str!("../templates/path_run.sp");
pub const PATH_RELAXED: &str = include_str!("../templates/path_relaxed.sp");
pub const PATH_RELAXED_RECORD: &str = include_str!("../templates/path_relaxed_record.sp");
pub const PATH_SECOND: &str = include_str!("../templates/path_second.sp");
pub const PATH_START: &str = include_str!("../templates/path_start.sp");
pub const PATH_PLACE: &str = include_str!("../templates/path_place.sp");
pub const PATH_MEASURE: &str = include_str!("../templates/path_measure.sp");
pub const PATH_JUDGE: &str = include_str!("../templates/path_judge.sp");
pub const PATH_RESULT: &str = include_str!("../templates/path_result.sp");

// Values for one rendering of a template.
#[derive(Default, Clone, Debug)]
pub struct Values(BTreeMap<String, String>);

impl Values {
    pub fn new() -> Values {
        Values::default()
    }

    pub fn set(&mut self, key: &str, value: impl Into<String>) -> &mut Values {
        self.0.insert(key.to_string(), value.into());
        self
    }

    // a non-finite number is kept as it is, and render refuses it
    pub fn num(&mut self, key: &str, value: f64) -> &mut Values {
        self.set(key, spice_number(value))
    }
}

// Replace every {{key}}. A key the template names but the values lack, or a
// value the template never uses, is an error.
pub fn render(template: &str, values: &Values) -> Result<String> {
    let mut out = String::with_capacity(template.len() + 256);
    let mut rest = template;
    let mut used = std::collections::BTreeSet::new();
    while let Some(start) = rest.find("{{") {
        out.push_str(&rest[..start]);
        let after = &rest[start + 2..];
        let Some(end) = after.find("}}") else {
            bail!("unclosed {{{{ in template");
        };
        let key = &after[..end];
        let Some(value) = values.0.get(key) else {
            bail!("template names {key}, which has no value");
        };
        used.insert(key.to_string());
        if ["NaN", "inf", "-inf"].iter().any(|bad| value.split_whitespace().any(|word| word == *bad)) {
            bail!("value {key} is not a finite number: {value}");
        }
        out.push_str(value);
        rest = &after[end + 2..];
    }
    out.push_str(rest);
    for key in values.0.keys() {
        if !used.contains(key) {
            bail!("value {key} is not used by the template");
        }
    }
    Ok(out)
}

// Plain exponent form with 12 significant digits, which ngspice reads.
pub fn spice_number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    format!("{value:.11e}")
}

pub fn pwl(points: &[(f64, f64)]) -> Result<String> {
    if points.iter().any(|(time, volts)| !time.is_finite() || !volts.is_finite()) {
        bail!("pwl holds a non-finite value: {points:?}");
    }
    if points.windows(2).any(|pair| !(pair[1].0 > pair[0].0)) {
        bail!("pwl times not increasing: {points:?}");
    }
    Ok(points
        .iter()
        .map(|(time, volts)| format!("{} {}", spice_number(*time), spice_number(*volts)))
        .collect::<Vec<_>>()
        .join(" "))
}

// Node name of a pin. Supplies and bodies go to the two rails.
pub fn node(pin: &str) -> String {
    match pin {
        "VPWR" | "VPB" => "vpwr".to_string(),
        "VGND" | "VNB" => "vgnd".to_string(),
        other => other.to_ascii_lowercase(),
    }
}

// Port list of a cell's .subckt line, with its continuation lines.
pub fn subckt_ports(netlist: &str, cell: &str) -> Result<Vec<String>> {
    let subckt = crate::kit::find_subckt(netlist, cell)?;
    crate::kit::subckt_pins(&subckt)
}

pub fn instance(netlist: &str, cell: &str) -> Result<String> {
    let ports = subckt_ports(netlist, cell)?;
    let nodes: Vec<String> = ports.iter().map(|port| node(port)).collect();
    Ok(format!("xcell {} {}", nodes.join(" "), cell))
}
