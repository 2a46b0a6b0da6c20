// ---------------------------------------------------------------------------
// capacitance.rs  pin capacitance against linear capacitor loads
// ---------------------------------------------------------------------------

use std::path::PathBuf;
use std::sync::OnceLock;

use paceline::cells::CellSpec;
use paceline::kit::{Corner, HD, Kit};
use paceline::measure::capacitance;
use paceline::measure::{CellDeck, OPTIONS, Setup, TSTEP};
use paceline::ngspice;
use paceline::results::PinResult;

const CORNER: &str = "tt_025C_1v80";

// capacitors of tests/cases/capacitance/capacitor.sp
const A_GROUND: f64 = 2e-15;
const A_SUPPLY: f64 = 1e-15;
const B_GROUND: f64 = 0.5e-15;

const TOLERANCE: f64 = 0.01;

// stop time, supply and charges of the recorded log
const LOG_TSTOP: f64  = 4.36666666667e-9;
const LOG_VDD: f64    = 1.8;
const LOG_RISE_A: f64 = -5.4e-15;
const LOG_FALL_A: f64 = 5.4e-15;
const LOG_RISE_B: f64 = -9.0e-16;
const LOG_FALL_B: f64 = 9.0e-16;

fn case(name: &str) -> PathBuf {
    crate::root().join("tests/cases/capacitance").join(name)
}

fn spec() -> CellSpec {
    CellSpec::load(&case("capacitor.toml")).unwrap()
}

fn within(measured: f64, expected: f64) -> bool {
    (measured - expected).abs() <= TOLERANCE * expected.abs()
}

fn pin<'a>(pins: &'a [PinResult], name: &str) -> &'a PinResult {
    pins.iter().find(|pin| pin.name == name).unwrap_or_else(|| panic!("no result for pin {name}"))
}

fn error_text<T: std::fmt::Debug>(result: anyhow::Result<T>) -> String {
    match result {
        Ok(value) => panic!("expected an error, parsed {value:?}"),
        Err(error) => format!("{error:#}"),
    }
}

// recorded log with one substitution, checked to have taken place
fn changed_log(from: &str, to: &str) -> String {
    let text = std::fs::read_to_string(case("capacitor.log")).unwrap();
    assert!(text.contains(from), "recorded log lacks {from:?}");
    text.replacen(from, to, 1)
}

// ---------------------------------------------------------------------------
// Simulation against the hand calculation
// ---------------------------------------------------------------------------

struct Measured {
    pins: Vec<PinResult>,
    log: String,
    vdd: f64,
}

// One deck serves every simulation test. Its folder is removed once the
// log is read, and kept when ngspice fails.
fn measured() -> &'static Measured {
    static MEASURED: OnceLock<Measured> = OnceLock::new();
    MEASURED.get_or_init(|| {
        let kit = Kit::from_env("sky130A").expect("the capacitance test needs $PDK_ROOT");
        let folder = std::env::temp_dir().join(format!("paceline-capacitance-{}", std::process::id()));
        let runs = folder.join("runs");
        std::fs::create_dir_all(&runs).unwrap();

        let corner = Corner::parse(CORNER).unwrap();
        let setup = Setup {
            models: kit.write_model_section(&corner.process, &folder).unwrap(),
            header: kit.header(HD, CORNER).unwrap(),
            corner,
            runs: runs.canonicalize().unwrap(),
            options: OPTIONS.to_string(),
            tstep: TSTEP,
        };
        let spec = spec();
        let netlist_path = case("capacitor.sp").canonicalize().unwrap();
        let netlist = std::fs::read_to_string(&netlist_path).unwrap();
        let cell_deck = CellDeck { name: spec.name.clone(), netlist_path, netlist };

        let (pins, counts) = capacitance::run(&setup, &spec, &cell_deck, "capacitor").unwrap();
        let log_path = ngspice::worker_folder(&setup.runs).join("capacitor.log");
        let log = std::fs::read_to_string(&log_path).unwrap();
        for pin in &pins {
            println!(
                "pin {}: rise {:.4} fF, fall {:.4} fF",
                pin.name,
                pin.rise_capacitance * 1e15,
                pin.fall_capacitance * 1e15
            );
        }
        println!("ngspice cpu {:.2} s", counts.cpu_seconds);
        let _ = std::fs::remove_dir_all(&folder);
        Measured { pins, log, vdd: setup.vdd() }
    })
}

// charge of pin A's source over one edge, as printed in the log
fn charge(figure: &str) -> f64 {
    let records = ngspice::parse(&measured().log, &["charge_rise", "charge_fall"]).unwrap();
    let record = records.iter().find(|record| record.kind == "point" && record.id == "A 0").unwrap();
    record.figure(figure).unwrap()
}

// A linear capacitor takes Q = C * VDD over a full swing, whichever edge.
// The supply is an ideal source, so the 1 fF from A to VPWR swings exactly
// as the 2 fF to VGND does, and A's charge over swing is 3 fF.
//   A  Q = (2 + 1) fF * 1.8 V = 5.4 fC   C = 3 fF
//   B  Q = 0.5 fF * 1.8 V     = 0.9 fC   C = 0.5 fF
// The pin's source delivers the rising charge, so its integrated current
// is -5.4 fC on the rise and +5.4 fC on the fall.
const EXPECTED: [(&str, f64); 2] = [("A", A_GROUND + A_SUPPLY), ("B", B_GROUND)];

#[test]
fn fall_matches_hand_calculation() {
    let measured = measured();
    for (name, expected) in EXPECTED {
        let fall = pin(&measured.pins, name).fall_capacitance;
        assert!(within(fall, expected), "pin {name} fall {fall:e} F, hand calculation {expected:e} F");
    }

    let expected = (A_GROUND + A_SUPPLY) * measured.vdd;
    let fall = charge("charge_fall");
    assert!(within(fall, expected), "pin A falling charge {fall:e} C, hand calculation {expected:e} C");
}

// ngspice's integ replaces the first sample inside the window by the value
// interpolated at its start. A window opened on the ramp's first corner read
// the rise 1.2 % low (2.964 fF for 3 fF), which this test caught.
#[test]
fn rise_matches_hand_calculation() {
    let measured = measured();
    for (name, expected) in EXPECTED {
        let result = pin(&measured.pins, name);
        let rise = result.rise_capacitance;
        let fall = result.fall_capacitance;
        assert!(within(rise, expected), "pin {name} rise {rise:e} F, hand calculation {expected:e} F");
        assert!(within(rise, fall), "pin {name} rise {rise:e} F and fall {fall:e} F differ on a linear load");
    }

    let expected = -(A_GROUND + A_SUPPLY) * measured.vdd;
    let rise = charge("charge_rise");
    assert!(within(rise, expected), "pin A rising charge {rise:e} C, hand calculation {expected:e} C");
}

// ---------------------------------------------------------------------------
// Parsing of recorded and broken logs
// ---------------------------------------------------------------------------

// Charge over swing of the recorded figures, the rising one negated.
#[test]
fn recorded_log_parses() {
    let log = std::fs::read_to_string(case("capacitor.log")).unwrap();
    let pins = capacitance::parse(&log, &spec(), LOG_TSTOP, LOG_VDD).unwrap();
    assert_eq!(pins.len(), 2);
    let exact = |measured: f64, expected: f64| (measured - expected).abs() <= 1e-12 * expected.abs();
    for (name, rise, fall) in [("A", LOG_RISE_A, LOG_FALL_A), ("B", LOG_RISE_B, LOG_FALL_B)] {
        let result = pin(&pins, name);
        assert!(exact(result.rise_capacitance, -rise / LOG_VDD), "pin {name}: {result:?}");
        assert!(exact(result.fall_capacitance, fall / LOG_VDD), "pin {name}: {result:?}");
    }
}

// Pin A is measured with B low and with B high; the larger charge wins,
// whichever state holds it.
#[test]
fn largest_state_is_taken_in_both_orders() {
    let first = changed_log("charge_fall = 5.400000000000e-15", "charge_fall = 6.300000000000e-15");
    let pins = capacitance::parse(&first, &spec(), LOG_TSTOP, LOG_VDD).unwrap();
    assert!(within(pin(&pins, "A").fall_capacitance, 3.5e-15), "{:?}", pin(&pins, "A"));

    let text = std::fs::read_to_string(case("capacitor.log")).unwrap();
    let at = text.find("point A 1").unwrap();
    let (head, tail) = text.split_at(at);
    let second = format!("{head}{}", tail.replacen("charge_fall = 5.400000000000e-15", "charge_fall = 6.300000000000e-15", 1));
    let pins = capacitance::parse(&second, &spec(), LOG_TSTOP, LOG_VDD).unwrap();
    assert!(within(pin(&pins, "A").fall_capacitance, 3.5e-15), "{:?}", pin(&pins, "A"));
    assert!(within(pin(&pins, "A").rise_capacitance, 3.0e-15), "{:?}", pin(&pins, "A"));
}

#[test]
fn largest_picks_the_greatest() {
    assert_eq!(capacitance::largest(&[1.0, 2.0]).unwrap(), 2.0);
    assert_eq!(capacitance::largest(&[2.0, 1.0]).unwrap(), 2.0);
    assert!(capacitance::largest(&[]).is_err());
    assert!(capacitance::largest(&[1.0, f64::NAN]).is_err());
}

#[test]
fn missing_state_fails() {
    let log = changed_log("point A 1", "point A 7");
    let error = error_text(capacitance::parse(&log, &spec(), LOG_TSTOP, LOG_VDD));
    assert!(error.contains("pin A state 1"), "{error}");
}

#[test]
fn missing_pin_fails() {
    let log = changed_log("point B", "point C");
    let error = error_text(capacitance::parse(&log, &spec(), LOG_TSTOP, LOG_VDD));
    assert!(error.contains("pin B"), "{error}");
}

#[test]
fn short_transient_fails() {
    let log = changed_log("tlast = 4.366", "tlast = 3.366");
    let error = error_text(capacitance::parse(&log, &spec(), LOG_TSTOP, LOG_VDD));
    assert!(error.contains("transient ended"), "{error}");
}

#[test]
fn garbled_figure_fails() {
    let log = changed_log("charge_fall = 5.", "charge_fall = 5.x");
    let error = error_text(capacitance::parse(&log, &spec(), LOG_TSTOP, LOG_VDD));
    assert!(error.contains("garbled"), "{error}");
}

// A positive source current on the rising edge is a sign error, which
// would give a negative rise capacitance.
#[test]
fn positive_rise_charge_fails() {
    let log = changed_log("charge_rise = -5.", "charge_rise = 5.");
    let error = error_text(capacitance::parse(&log, &spec(), LOG_TSTOP, LOG_VDD));
    assert!(error.contains("not both positive"), "{error}");
}
