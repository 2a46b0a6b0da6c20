// ---------------------------------------------------------------------------
// capacitance.rs  input pin capacitance as charge over swing
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

use super::delay::header;
use super::{CellDeck, Setup, level};
use crate::cells::CellSpec;
use crate::deck::{self, Values, pwl};
use crate::ngspice;
use crate::results::{Counts, PinResult};

// index slew of the pin's ramp, and the time the charge is summed over
const SLEW: f64 = 0.05e-9;
const START: f64 = 0.2e-9;
const WINDOW: f64 = 2e-9;
// Each charge window opens in the flat stretch before its ramp. ngspice's
// integ drops the first sample inside the window, and a window opened on the
// ramp's breakpoint read a 3 fF test capacitor 1.2 % low.
const LEAD: f64 = 0.1e-9;
const LOAD: f64 = 1e-15;

// Every state of the other inputs while a pin is measured, in the order of
// the inputs' names. The pin's capacitance is the largest over them.
pub fn states(cell: &CellSpec, pin: &str) -> Vec<BTreeMap<String, bool>> {
    let others: Vec<&String> = cell.inputs.iter().filter(|name| *name != pin).collect();
    (0..1usize << others.len())
        .map(|bits| others.iter().enumerate().map(|(k, name)| ((*name).clone(), bits >> k & 1 == 1)).collect())
        .collect()
}

// The greatest of a pin's values over its states.
pub fn largest(values: &[f64]) -> Result<f64> {
    if values.is_empty() {
        bail!("no value to pick from");
    }
    if values.iter().any(|value| !value.is_finite()) {
        bail!("a non-finite value among {values:?}");
    }
    Ok(values.iter().copied().fold(f64::NEG_INFINITY, f64::max))
}

fn flat(volts: f64) -> Result<String> {
    pwl(&[(0.0, volts), (1e-9, volts)])
}

pub fn render(setup: &Setup, cell: &CellSpec, cell_deck: &CellDeck) -> Result<(String, f64)> {
    let vdd = setup.vdd();
    let rise = setup.ramp(SLEW, true)?;
    let fall = setup.ramp(SLEW, false)?;
    let fall_start = START + rise + WINDOW;
    let tstop = fall_start + fall + WINDOW;
    let sources: Vec<String> = cell
        .inputs
        .iter()
        .map(|pin| format!("vpin_{0} {0} 0 pwl(0 0 1e-9 0)", deck::node(pin)))
        .collect();
    let mut blocks = Vec::new();
    for pin in &cell.inputs {
        let node = deck::node(pin);
        let pin_pwl = pwl(&[
            (0.0, 0.0),
            (START, 0.0),
            (START + rise, vdd),
            (fall_start, vdd),
            (fall_start + fall, 0.0),
        ])?;
        for (number, state) in states(cell, pin).iter().enumerate() {
            let mut setting = Vec::new();
            for (name, high) in state {
                setting.push(format!("alter @vpin_{}[pwl] = [ {} ]", deck::node(name), flat(level(*high, vdd))?));
            }
            let mut values = Values::new();
            values
                .set("id", format!("{pin} {number}"))
                .set("node", node.clone())
                .set("pin_pwl", pin_pwl.clone())
                .num("tstep", setup.tstep)
                .num("tstop", tstop)
                .num("rise_from", START - LEAD)
                .num("rise_to", fall_start - LEAD)
                .num("fall_from", fall_start - LEAD)
                .num("fall_to", tstop - 1e-12)
                .set("rest_pwl", flat(0.0)?);
            blocks.push(format!("{}\n{}", setting.join("\n"), deck::render(deck::CAPACITANCE_POINT, &values)?));
        }
    }
    let mut saves = vec![format!("v({})", deck::node(&cell.outputs[0].name))];
    saves.extend(cell.inputs.iter().map(|pin| format!("i(vpin_{})", deck::node(pin))));
    let text = header(setup, cell, cell_deck, "capacitance", &sources.join("\n"), &saves.join(" "), LOAD, &blocks.join("\n"))?;
    Ok((text, tstop))
}

const FIGURES: [&str; 3] = ["tlast", "charge_rise", "charge_fall"];

pub fn parse(log: &str, cell: &CellSpec, tstop: f64, vdd: f64) -> Result<Vec<PinResult>> {
    let records = ngspice::parse(log, &FIGURES)?;
    let mut pins = Vec::new();
    for pin in &cell.inputs {
        let count = states(cell, pin).len();
        let mut rises = Vec::new();
        let mut falls = Vec::new();
        for number in 0..count {
            let id = format!("{pin} {number}");
            let record = records
                .iter()
                .find(|record| record.kind == "point" && record.id == id)
                .ok_or_else(|| anyhow::anyhow!("pin {pin} state {number} not printed"))?;
            let tlast = record.figure("tlast")?;
            if tlast < tstop * (1.0 - 1e-9) {
                bail!("pin {pin} state {number}: transient ended at {tlast:e} before {tstop:e}");
            }
            // the source delivers the rising charge, so its current is negative
            let rise = -record.figure("charge_rise")? / vdd;
            let fall = record.figure("charge_fall")? / vdd;
            if !(rise > 0.0 && fall > 0.0) {
                bail!("pin {pin} state {number}: charge over swing gives {rise:e} and {fall:e} F, not both positive");
            }
            rises.push(rise);
            falls.push(fall);
        }
        pins.push(PinResult { name: pin.clone(), rise_capacitance: largest(&rises)?, fall_capacitance: largest(&falls)? });
    }
    Ok(pins)
}

pub fn run(setup: &Setup, cell: &CellSpec, cell_deck: &CellDeck, name: &str) -> Result<(Vec<PinResult>, Counts)> {
    let (text, tstop) = render(setup, cell, cell_deck)?;
    let folder = ngspice::worker_folder(&setup.runs);
    let transients = cell.inputs.iter().map(|pin| states(cell, pin).len() as u64).sum();
    let session = ngspice::run(&folder, name, &text, transients)?;
    let pins = parse(&session.log, cell, tstop, setup.vdd()).with_context(|| format!("deck {} in {}", name, folder.display()))?;
    Ok((pins, session.counts))
}
