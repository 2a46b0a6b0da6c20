// ---------------------------------------------------------------------------
// temperature.rs  tests of the temperature sweep's checks, with no ngspice
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;

use anyhow::Result;

use paceline::ngspice::Record;
use paceline::temperature::{
    self, HIGHEST, LOWEST, SHARE, STEP, analysis_temperatures, card_pairs, cell_devices, judge, model_warnings,
    probe_temperature, read_points, terms_in, temperatures,
};

use crate::common;

const PS: f64 = 1e-12;

// 50 ps at 27 C, rising as the 1.5th power of the absolute temperature
fn smooth(temperature: f64) -> f64 {
    50.0 * PS * ((temperature + 273.15) / 300.15).powf(1.5)
}

fn sweep(delay: impl Fn(f64) -> f64) -> Vec<(f64, f64)> {
    temperatures().into_iter().map(|temperature| (temperature, delay(temperature))).collect()
}

// 50 ps at -40 C, 0.1 ps more every 5 C, so the mean first difference is
// exactly 0.1 ps and the limit SHARE times that
fn straight() -> Vec<(f64, f64)> {
    sweep(|temperature| 50.0 * PS + 0.1 * PS * (temperature - LOWEST) / STEP)
}

// add `size` to the delay at one temperature
fn bumped(mut points: Vec<(f64, f64)>, at: f64, size: f64) -> Vec<(f64, f64)> {
    let point = points.iter_mut().find(|(temperature, _)| *temperature == at).unwrap();
    point.1 += size;
    points
}

fn error_text<T: std::fmt::Debug>(result: Result<T>) -> String {
    common::message(result)
}

// ---------------------------------------------------------------------------
// Smoothness
// ---------------------------------------------------------------------------

#[test]
fn the_sweep_holds_every_fifth_degree_from_minus_40_to_150() {
    let list = temperatures();
    assert_eq!(list.len(), 39);
    assert_eq!(list[0], -40.0);
    assert_eq!(list[38], 150.0);
    assert!(list.contains(&125.0));
}

#[test]
fn a_smooth_rising_sweep_passes() {
    let judged = judge(&sweep(smooth)).unwrap();
    assert!(judged.passed(), "{judged:?}");
    assert_eq!(judged.sense(), "rises");
    assert!(judged.worst.1.abs() < 0.05 * judged.limit, "a smooth curve sits far inside the limit: {judged:?}");
    assert_eq!(judged.lowest_delay, smooth(LOWEST));
    assert_eq!(judged.highest_delay, smooth(HIGHEST));
}

// pull-up delays fall with temperature in the kit's models at 1.8 V
#[test]
fn a_smooth_falling_sweep_passes() {
    let judged = judge(&sweep(|temperature| 2.0 * smooth(LOWEST) - smooth(temperature) + 20.0 * PS)).unwrap();
    assert!(judged.passed(), "{judged:?}");
    assert_eq!(judged.sense(), "falls");
    assert!(judged.mean_step < 0.0 && judged.limit > 0.0);
}

// A bump of b at one temperature gives second differences b, -2b and b, so
// the worst is 2b against a limit of SHARE times 0.1 ps.
#[test]
fn a_bump_just_past_the_limit_fails_and_one_just_inside_passes() {
    let limit = SHARE * 0.1 * PS;
    let judged = judge(&straight()).unwrap();
    assert!((judged.limit - limit).abs() < 1e-9 * limit, "limit {:e}", judged.limit);

    let past = judge(&bumped(straight(), 50.0, 0.5 * limit * 1.001)).unwrap();
    assert!(!past.passed());
    assert!(past.monotonic(), "the bump is smaller than a step, so only smoothness fails");
    assert_eq!(past.over.len(), 1);
    assert_eq!(past.worst.0, 50.0);
    assert!((past.worst.1 + limit * 1.001).abs() < 1e-6 * limit, "worst {:e}", past.worst.1);

    let inside = judge(&bumped(straight(), 50.0, 0.5 * limit * 0.999)).unwrap();
    assert!(inside.passed(), "{inside:?}");
    assert_eq!(inside.worst.0, 50.0);
}

#[test]
fn one_step_down_in_a_rising_sweep_fails() {
    // every delay from 60 C up drops by 1.5 steps, so 60 C sits below 55 C
    let points: Vec<(f64, f64)> = straight().into_iter().map(|(temperature, delay)| (temperature, if temperature >= 60.0 { delay - 0.15 * PS } else { delay })).collect();
    let judged = judge(&points).unwrap();
    assert!(!judged.passed());
    assert!(!judged.monotonic());
    assert_eq!(judged.reversals, vec![60.0]);
    assert_eq!(judged.sense(), "not monotonic");
}

#[test]
fn one_step_up_in_a_falling_sweep_fails() {
    let points: Vec<(f64, f64)> = straight().into_iter().map(|(temperature, delay)| (temperature, 100.0 * PS - delay)).collect();
    let judged = judge(&bumped(points, 0.0, 0.15 * PS)).unwrap();
    assert_eq!(judged.reversals, vec![0.0]);
    assert!(!judged.passed());
}

#[test]
fn a_flat_step_fails() {
    let mut points = straight();
    points[10].1 = points[9].1;
    let judged = judge(&points).unwrap();
    assert_eq!(judged.reversals, vec![points[10].0]);
}

// Two bumps past the limit, of unequal size, in both orders. Each gives one
// second difference past the limit, at its own temperature.
#[test]
fn two_kinks_are_reported_worst_first_in_both_orders() {
    let limit = SHARE * 0.1 * PS;
    let (large, small) = (0.8 * limit, 0.6 * limit);
    for (cold, hot) in [(large, small), (small, large)] {
        let judged = judge(&bumped(bumped(straight(), 0.0, cold), 80.0, hot)).unwrap();
        assert!(!judged.passed());
        let (worst_at, second_at) = if cold > hot { (0.0, 80.0) } else { (80.0, 0.0) };
        assert_eq!(judged.over.len(), 2, "{judged:?}");
        assert_eq!(judged.over[0].0, worst_at);
        assert_eq!(judged.over[1].0, second_at);
        assert!((judged.over[0].1 + 2.0 * large).abs() < 1e-6 * limit);
        assert!((judged.over[1].1 + 2.0 * small).abs() < 1e-6 * limit);
        assert_eq!(judged.worst, judged.over[0]);
    }
}

#[test]
fn a_missing_end_temperature_fails() {
    let mut points = straight();
    points.pop();
    assert!(error_text(judge(&points)).contains("150 C is missing"));
    let points = &straight()[1..];
    assert!(error_text(judge(points)).contains("-40 C is missing"));
}

#[test]
fn a_gap_in_the_steps_fails() {
    let points: Vec<(f64, f64)> = straight().into_iter().filter(|(temperature, _)| *temperature != 20.0).collect();
    let text = error_text(judge(&points));
    assert!(text.contains("gap") && text.contains("25 C follows 15 C"), "{text}");

    let mut shifted = straight();
    shifted[5].0 += 0.5;
    assert!(error_text(judge(&shifted)).contains("gap"));
}

#[test]
fn a_non_finite_delay_fails() {
    for bad in [f64::NAN, f64::INFINITY] {
        let mut points = straight();
        points[7].1 = bad;
        assert!(error_text(judge(&points)).contains("not a finite number"));
    }
}

#[test]
fn fewer_than_three_points_fail() {
    let points = [(LOWEST, 50.0 * PS), (LOWEST + STEP, 50.1 * PS)];
    assert!(error_text(judge(&points)).contains("at least three"));
    assert!(error_text(judge(&[])).contains("at least three"));
}

// ---------------------------------------------------------------------------
// Model warnings
// ---------------------------------------------------------------------------

// the lines of a sweep log around one point, as ngspice 45 prints them
const CLEAN_LOG: &str = "
Note: No compatibility mode selected!

Circuit: * paceline temperature sweep of sky130_fd_sc_hd__inv_1, process tt at 1.8 V

result checks
modcheck = 1.000000000000e+00
point 125
Doing analysis at TEMP = 125.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------
 Reference value :  2.99500e-09
No. of Data Rows : 3214
fall_m              =  5.623400e-11 targ=  3.455671e-10 trig=  2.895833e-10
tlast = 3.000000000000e-09
deck end
ngspice-45 done
";

#[test]
fn a_log_without_warnings_passes() {
    assert!(model_warnings(CLEAN_LOG).is_empty());
}

// The first three lines are as ngspice 45 printed them for a one-off BSIM4
// card with ngcon=1.5, gbmin=1e-21 and tcj=-0.02 at 125 C; the rest are
// forms that the BSIM4 temperature code prints.
#[test]
fn each_warning_form_is_found_with_its_line() {
    for warning in [
        "Checking parameters for BSIM 4.5 model nwarn",
        "Warning: Gbmin = 1e-21 is too small.",
        "Temperature effect has caused cjs to be negative. Cjs is clamped to zero.",
        "Fatal: Toxe = 0 is not positive.",
        "Ijthsfwd reset to 0.1.",
        "Given pbs is less than 0.1. Pbs is set to 0.1.",
        "warning: model issue on line 12",
    ] {
        let log = CLEAN_LOG.replacen("point 125\n", &format!("point 125\n{warning}\n"), 1);
        let found = model_warnings(&log);
        assert_eq!(found.len(), 1, "{warning}: {found:?}");
        assert_eq!(found[0].1, warning);
        assert_eq!(log.lines().nth(found[0].0 - 1).unwrap(), warning);
    }
}

#[test]
fn analysis_temperatures_are_read_in_order() {
    let log = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nx\nDoing analysis at TEMP = 125.000000 and TNOM = 27.000000\n";
    assert_eq!(analysis_temperatures(log).unwrap(), vec![-40.0, 125.0]);
    assert!(analysis_temperatures("Doing analysis at TEMP = hot and TNOM = 27\n").is_err());
}

// ---------------------------------------------------------------------------
// Points of a sweep
// ---------------------------------------------------------------------------

const VDD: f64   = 1.8;
const TSTOP: f64 = 3e-9;

// probe volts at a temperature, 1 V at 25 C and 1 mV a degree
fn probe(temperature: f64) -> f64 {
    1.0 + 1e-3 * (temperature - 25.0)
}

fn records() -> Vec<Record> {
    let mut out = vec![Record { kind: "result".to_string(), id: "checks".to_string(), figures: vec![("modcheck".to_string(), 1.0)] }];
    for temperature in temperatures() {
        out.push(Record {
            kind: "point".to_string(),
            id: format!("{temperature}"),
            figures: vec![
                ("tlast".to_string(), TSTOP),
                ("probe".to_string(), probe(temperature)),
                ("clock_to_q".to_string(), smooth(temperature)),
                ("before".to_string(), 0.001),
                ("after".to_string(), 1.799),
            ],
        });
    }
    out
}

fn read(records: &[Record]) -> Result<Vec<(f64, f64)>> {
    let mut points = read_points(records, &["clock_to_q"], &[("before", false), ("after", true)], TSTOP, VDD)?;
    Ok(points.remove("clock_to_q").unwrap())
}

fn changed(index: usize, figure: &str, value: f64) -> Vec<Record> {
    let mut out = records();
    out[index].figures.iter_mut().find(|(name, _)| name == figure).unwrap().1 = value;
    out
}

#[test]
fn a_complete_sweep_is_read_in_order() {
    let points = read(&records()).unwrap();
    assert_eq!(points, sweep(smooth));
    assert!((probe_temperature(probe(-40.0)) + 40.0).abs() < 1e-9);
}

#[test]
fn a_transient_at_the_wrong_temperature_fails() {
    // the point at 125 C read 25 C, as a deck that never set the temperature would
    let text = error_text(read(&changed(34, "probe", probe(25.0))));
    assert!(text.contains("set to 125 C ran at 25"), "{text}");
}

#[test]
fn a_missing_or_repeated_point_fails() {
    let mut short = records();
    short.remove(20);
    assert!(read(&short).is_err());
    let mut swapped = records();
    swapped.swap(3, 4);
    assert!(error_text(read(&swapped)).contains("was expected"));
}

#[test]
fn a_missing_figure_fails() {
    let mut out = records();
    out[5].figures.retain(|(name, _)| name != "clock_to_q");
    assert!(error_text(read(&out)).contains("printed no clock_to_q"));
}

#[test]
fn an_output_off_its_rail_fails() {
    assert!(error_text(read(&changed(2, "before", 0.3))).contains("not at the low rail"));
    assert!(error_text(read(&changed(2, "after", 1.7))).contains("not at the high rail"));
}

#[test]
fn a_short_transient_fails() {
    assert!(error_text(read(&changed(9, "tlast", 0.5 * TSTOP))).contains("stopped at"));
}

#[test]
fn model_checks_switched_off_fail() {
    assert!(error_text(read(&changed(0, "modcheck", 0.0))).contains("ng_nomodcheck"));
}

// ---------------------------------------------------------------------------
// Model cards
// ---------------------------------------------------------------------------

fn case(name: &str) -> (String, String) {
    let path = crate::root().join("tests/cases/temperature").join(name);
    (format!("tests/cases/temperature/{name}"), std::fs::read_to_string(path).unwrap())
}

fn names(list: &[&str]) -> BTreeSet<String> {
    list.iter().map(|name| name.to_string()).collect()
}

#[test]
fn card_pairs_read_every_spacing_and_keep_braces() {
    let pairs = card_pairs(".model m nmos a=1 b = 2 c= 3 d =4 e = {x + 1}").unwrap();
    let expected: Vec<(String, String)> =
        [("a", "1"), ("b", "2"), ("c", "3"), ("d", "4"), ("e", "{x + 1}")].iter().map(|(key, value)| (key.to_string(), value.to_string())).collect();
    assert_eq!(pairs, expected);
    assert_eq!(card_pairs(".model m pmos (level = 54 KT1 = -0.5)").unwrap()[1], ("kt1".to_string(), "-0.5".to_string()));
}

#[test]
fn garbled_card_pairs_fail() {
    assert!(card_pairs(".model m nmos kt1 -0.3").is_err());
    assert!(card_pairs(".model m nmos kt1 =").is_err());
    assert!(card_pairs(".model m nmos kt1 = 1 kt1 = 2").is_err());
    assert!(card_pairs(".model m nmos kt1 = {1").is_err());
    assert!(card_pairs(".model m nmos (kt1 = 1").is_err());
}

#[test]
fn card_terms_carry_ranges_over_their_bins() {
    let found = terms_in(&[case("cards.spice")], &names(&["case_nfet", "case_pfet"])).unwrap();
    let nfet = &found["case_nfet"];
    assert_eq!(nfet.bins.len(), 2);
    assert_eq!(nfet.base_terms(), vec!["tnom", "ute", "kt1", "at", "tcj"]);

    // kt1 in both bins, ute only in the first, lkt1 as a sized form
    let kt1 = nfet.range("kt1", None).unwrap();
    assert_eq!((kt1.bins, kt1.low, kt1.high), (2, -0.42, -0.31));
    let ute = nfet.range("ute", None).unwrap();
    assert_eq!((ute.bins, ute.low, ute.high), (1, -1.8, -1.8));
    assert_eq!(nfet.sized_forms("kt1"), vec!["lkt1".to_string()]);
    assert!(nfet.range("kt2", None).is_none());
    assert!(nfet.range("vth0", None).is_none(), "vth0 is no temperature term");

    // the second bin alone
    let second: BTreeSet<usize> = [1].into();
    assert!(nfet.range("ute", Some(&second)).is_none());
    assert_eq!(nfet.range("at", Some(&second)).unwrap().low, 9e4);

    // bins by size, the first that holds a size as ngspice takes it
    assert_eq!(nfet.bin_of(0.15e-6, 0.65e-6), Some(0));
    assert_eq!(nfet.bin_of(0.8e-6, 0.65e-6), Some(1));
    assert_eq!(nfet.bin_of(2e-6, 0.65e-6), None);

    let pfet = &found["case_pfet"];
    assert_eq!(pfet.bins.len(), 1);
    assert_eq!(pfet.range("kt2", None).unwrap().low, -0.04);
    assert_eq!(pfet.bin_of(1.0, 1.0), Some(0), "a card with no limits holds every size");
}

#[test]
fn a_device_that_no_file_defines_fails() {
    let text = error_text(terms_in(&[case("cards.spice")], &names(&["case_nfet", "case_missing"])));
    assert!(text.contains("case_missing"), "{text}");
}

#[test]
fn a_device_defined_in_two_files_fails() {
    let text = error_text(terms_in(&[case("cards.spice"), case("cards.spice")], &names(&["case_pfet"])));
    assert!(text.contains("again"), "{text}");
}

#[test]
fn a_garbled_card_fails() {
    let text = error_text(terms_in(&[case("garbled.spice")], &names(&["case_nfet"])));
    assert!(text.contains("kt1 = -0.3.1 is not a plain number"), "{text}");
}

#[test]
fn an_expression_on_a_temperature_term_fails() {
    let (source, text) = case("cards.spice");
    let changed = text.replacen("kt1=-0.42", "kt1={-0.42*1.1}", 1);
    assert_ne!(changed, text);
    assert!(error_text(terms_in(&[(source, changed)], &names(&["case_nfet"]))).contains("not a plain number"));
}

// The kit's own cards of the two swept cells, read with no ngspice run.
#[test]
fn the_kit_cards_of_the_swept_cells_are_found_and_hold_their_devices() {
    let kit = paceline::kit::Kit::from_env("sky130A").expect("the test needs $PDK_ROOT");
    let mut devices = Vec::new();
    for cell in ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__sdfxtp_1"] {
        devices.extend(cell_devices(&kit.subckt(paceline::kit::HD, cell).unwrap()).unwrap());
    }
    let models: BTreeSet<String> = devices.iter().map(|device| device.model.clone()).collect();
    assert_eq!(models, names(&["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__special_nfet_01v8"]));
    let found = temperature::kit_terms(&kit, &models).unwrap();
    for device in &devices {
        let terms = &found[&device.model];
        assert!(terms.bin_of(device.length, device.width).is_some(), "{} of {}", device.name, device.model);
        assert!(terms.source.starts_with("$PDK_ROOT/") && !terms.source.contains(".."), "{}", terms.source);
        for term in ["tnom", "kt1", "ute"] {
            assert_eq!(terms.range(term, None).map(|range| range.bins), Some(terms.bins.len()), "{term} of {}", device.model);
        }
    }
    let mut missing = models.clone();
    missing.insert("sky130_fd_pr__nfet_99v9".to_string());
    assert!(error_text(temperature::kit_terms(&kit, &missing)).contains("sky130_fd_pr__nfet_99v9"));
}

#[test]
fn cell_devices_read_sizes_in_metres() {
    let subckt = ".subckt inv A VGND VNB VPB VPWR Y\nX0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\nX1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n.ends\n";
    let devices = cell_devices(subckt).unwrap();
    assert_eq!(devices.len(), 2);
    assert_eq!(devices[1].model, "sky130_fd_pr__pfet_01v8_hvt");
    assert!((devices[0].width - 0.65e-6).abs() < 1e-15 && (devices[0].length - 0.15e-6).abs() < 1e-15);
    assert!((devices[1].width - 1e-6).abs() < 1e-15);
    assert!(cell_devices(&subckt.replace("w=650000u", "w=650000x")).is_err());
    assert!(cell_devices(&subckt.replace(" l=150000u\nX1", "\nX1")).is_err());
}

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------

#[test]
fn the_sweep_deck_sets_every_temperature_on_one_thread() {
    let mut setup = common::setup("temperature-deck");
    setup.tstep = temperature::TSTEP;
    let netlist = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n";
    let deck = temperature::render(&setup, "sky130_fd_sc_hd__inv_1", std::path::Path::new("inv_1.sp"), netlist, "inv_1").unwrap();
    paceline::ngspice::check_one_thread("inv_1", &deck).unwrap();
    let list: Vec<String> = temperatures().iter().map(|temperature| temperature.to_string()).collect();
    assert!(deck.contains(&format!("foreach temperature {}\n", list.join(" "))));
    assert!(deck.contains("  option temp=$temperature\n"));
    assert!(deck.contains("tran 1.00000000000e-12 "));
    assert!(deck.contains(".lib \"models/sky130.lib.spice\" tt\n"));
    assert!(deck.contains("xcell a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1"));
    assert!(!deck.contains("set ng_nomodcheck") && deck.contains("if $?ng_nomodcheck"));
}
