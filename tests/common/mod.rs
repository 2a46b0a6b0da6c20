// ---------------------------------------------------------------------------
// common/mod.rs  setup for constraint tests that run no deck
// ---------------------------------------------------------------------------

// each test file takes the helpers it needs
#![allow(dead_code)]

use std::path::PathBuf;

use anyhow::Result;

use paceline::cells::CellSpec;
use paceline::kit::Corner;
use paceline::liberty_read::Header;
use paceline::measure::{OPTIONS, Setup, TSTEP};
use paceline::ngspice::Record;

// hd thresholds: 50 % delay, 20 to 80 % slew, derate 1
pub fn header() -> Header {
    let path = crate::root().join("tests/cases/liberty/header.toml");
    toml::from_str(&std::fs::read_to_string(path).unwrap()).unwrap()
}

// No deck is run, so the models path and the runs folder are never opened.
pub fn setup(tag: &str) -> Setup {
    Setup {
        models:  "models/sky130.lib.spice".into(),
        header:  header(),
        corner:  Corner::parse("tt_025C_1v80").unwrap(),
        runs:    std::env::temp_dir().join(format!("paceline-{tag}-{}", std::process::id())),
        options: OPTIONS.to_string(),
        tstep:   TSTEP,
    }
}

// ---------------------------------------------------------------------------
// Descriptions and synthetic logs
// ---------------------------------------------------------------------------

pub fn cell_path(name: &str) -> PathBuf {
    crate::root().join("cells").join(format!("{name}.toml"))
}

// description text with one substitution, checked to have taken place
pub fn changed(name: &str, from: &str, to: &str) -> String {
    let text = std::fs::read_to_string(cell_path(name)).unwrap();
    assert!(text.contains(from), "{name} has no {from:?}");
    text.replacen(from, to, 1)
}

pub fn spec_from(text: &str) -> Result<CellSpec> {
    let spec: CellSpec = toml::from_str(text)?;
    spec.check()?;
    Ok(spec)
}

pub fn message<T: std::fmt::Debug>(result: Result<T>) -> String {
    format!("{:#}", result.unwrap_err())
}

// one trial's record with the given figures
pub fn record(figures: &[(&str, f64)]) -> Record {
    Record { kind: "trial".to_string(), id: "0_0".to_string(), figures: figures.iter().map(|(name, value)| (name.to_string(), *value)).collect() }
}

// a figure as ngspice prints it
pub fn printed(value: f64) -> String {
    let text = format!("{value:.12e}");
    let (mantissa, exponent) = text.split_once('e').unwrap();
    let exponent: i32 = exponent.parse().unwrap();
    format!("{mantissa}e{}{:02}", if exponent < 0 { '-' } else { '+' }, exponent.abs())
}


// ---------------------------------------------------------------------------
// Listed misses
// ---------------------------------------------------------------------------

// A test of a known weakness is kept as a listed miss: it passes while the
// weakness shows and stands on signoff/pending under `key`, and fails when
// the weakness shows unlisted, or when it no longer shows and the row is
// still there, so that the row is then removed.
pub fn listed_miss(key: &str, holds: bool, detail: &str) {
    let pending = std::fs::read_to_string(crate::root().join("signoff/pending")).expect("signoff/pending is readable");
    let listed = pending.lines().any(|line| line.split_whitespace().next() == Some(key));
    match (holds, listed) {
        (true, true) => panic!("{key} holds now: take its row off signoff/pending ({detail})"),
        (true, false) => {}
        (false, true) => eprintln!("listed miss {key}: {detail}"),
        (false, false) => panic!("{detail}, and signoff/pending has no row {key}"),
    }
}
