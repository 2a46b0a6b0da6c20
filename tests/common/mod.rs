// ---------------------------------------------------------------------------
// common/mod.rs  setup for constraint tests that run no deck
// ---------------------------------------------------------------------------

use std::path::Path;

use paceline::kit::{Corner, Header};
use paceline::measure::{OPTIONS, Setup, TSTEP};

// hd thresholds: 50 % delay, 20 to 80 % slew, derate 1
pub fn header() -> Header {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/header.toml");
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
