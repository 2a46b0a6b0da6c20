// ---------------------------------------------------------------------------
// unseen.rs  placement, worst pick and bound of the unseen-point gate
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use paceline::cells::CellKind;
use paceline::measure::surface::{MEASURED_CLOCKS, MEASURED_DATA};
use paceline::results::{ArcKey, ArcResult, CellResult, Counts, SurfaceSummary, Table};
use paceline::unseen::{self, Comparison, Place, Point};

const CELL: &str = "sky130_fd_sc_hd__sdfxtp_1";

// 4 by 4 constraint grid of the first pass, in seconds
fn axis() -> Vec<f64> {
    vec![0.01e-9, 0.053133e-9, 0.282311e-9, 1.5e-9]
}

fn table() -> Table {
    Table { index_1: axis(), index_2: axis(), values: vec![vec![1e-10; 4]; 4] }
}

fn check_point(clock_slew: f64, input_slew: f64) -> Point {
    Point {
        cell: CELL.to_string(),
        pin: "SCE".to_string(),
        related_pin: "CLK".to_string(),
        timing_type: "setup_rising".to_string(),
        when: Some("D&!SCD".to_string()),
        clock_slew,
        input_slew: Some(input_slew),
        load: None,
    }
}

// The record of a constraint table measured on the first grid alone.
fn surface(arc: &ArcResult, table: &str) -> SurfaceSummary {
    SurfaceSummary {
        arc: ArcKey::of(CELL, arc),
        table: table.to_string(),
        clock_slews: vec![MEASURED_CLOCKS.to_vec()],
        data_slews: vec![MEASURED_DATA.to_vec()],
        measured: Vec::new(),
        written: None,
        departure: 0.0,
        rounds: 0,
        centres: 20,
        missed: 0,
        bisected: Vec::new(),
    }
}

fn result(arcs: Vec<ArcResult>) -> CellResult {
    let surfaces = arcs.iter().flat_map(|arc| arc.tables.keys().map(|name| surface(arc, name)).collect::<Vec<_>>()).collect();
    CellResult {
        cell: CELL.to_string(),
        library: "sky130_fd_sc_hd".to_string(),
        corner: "tt_025C_1v80".to_string(),
        area: 26.28,
        pins: Vec::new(),
        arcs,
        counts: Counts::default(),
        failures: Vec::new(),
        left_out: Vec::new(),
        between: Vec::new(),
        surfaces,
    }
}

fn setup_arc(when: &str) -> ArcResult {
    ArcResult {
        pin: "SCE".to_string(),
        related_pin: "CLK".to_string(),
        timing_type: "setup_rising".to_string(),
        timing_sense: None,
        when: Some(when.to_string()),
        sdf_cond: Some("c".to_string()),
        tables: BTreeMap::from([("rise_constraint".to_string(), table()), ("fall_constraint".to_string(), table())]),
    }
}

// ---------------------------------------------------------------------------
// Placement
// ---------------------------------------------------------------------------

#[test]
fn places_interior_last_and_edge_points() {
    let table = table();
    assert_eq!(unseen::placement(&table, 0.1288e-9, 0.2067e-9).unwrap(), Place::Interior);
    assert_eq!(unseen::placement(&table, 1.0982e-9, 0.6841e-9).unwrap(), Place::Last);
    assert_eq!(unseen::placement(&table, 1.0982e-9, 0.2067e-9).unwrap(), Place::Edge);
    assert_eq!(unseen::placement(&table, 0.1288e-9, 0.6841e-9).unwrap(), Place::Edge);
}

// The interval 0.053133 to 0.282311 ns: 0.1 of it lies at 0.0760508 ns,
// 0.4 and 0.6 at 0.144804 and 0.190640 ns.
#[test]
fn refuses_points_near_an_index_or_a_midpoint() {
    let axis = axis();
    assert!(unseen::interval(&axis, 0.0761e-9).is_ok());
    assert!(unseen::interval(&axis, 0.0760e-9).is_err());
    assert!(unseen::interval(&axis, 0.1448e-9).is_ok());
    assert!(unseen::interval(&axis, 0.1449e-9).is_err());
    assert!(unseen::interval(&axis, 0.1907e-9).is_ok());
    assert!(unseen::interval(&axis, 0.1906e-9).is_err());
    assert!(unseen::interval(&axis, 0.053133e-9).is_err());
    assert!(unseen::interval(&axis, 1.6e-9).is_err());
    assert!(unseen::interval(&axis, 0.005e-9).is_err());
    assert!(unseen::interval(&axis, f64::NAN).is_err());
}

// Constraint points at a third and two thirds of measured intervals in the
// logarithm: clock 0.1856 ns and data 0.2822 ns inside, clock 1.2177 ns and
// data 0.9888 ns in the last interval of both axes.
const INSIDE: (f64, f64) = (0.1856, 0.2822);
const LAST: (f64, f64) = (1.2177, 0.9888);

fn at(place: (f64, f64)) -> Point {
    check_point(place.0, place.1)
}

// An axis of two indices has one interval, which is also its last.
#[test]
fn two_index_axis_places_a_point_inside_its_one_interval() {
    let axis = [0.05e-9, 0.5e-9];
    assert_eq!(unseen::interval(&axis, 0.2e-9).unwrap(), (0, true));
    assert_eq!(unseen::log_interval(&axis, 0.1e-9).unwrap(), (0, true));
    assert!(unseen::interval(&axis[..1], 0.2e-9).is_err());
    assert!(unseen::log_interval(&axis[..1], 0.1e-9).is_err());
    let table = Table { index_1: axis.to_vec(), index_2: axis.to_vec(), values: vec![vec![1e-10; 2]; 2] };
    assert_eq!(unseen::placement(&table, 0.2e-9, 0.35e-9).unwrap(), Place::Last);
}

#[test]
fn coverage_needs_both_places_on_every_table() {
    let results = vec![result(vec![setup_arc("D&!SCD")])];
    let both = vec![at(INSIDE), at(LAST)];
    unseen::coverage(&both, &results).unwrap();

    let interior_only = vec![at(INSIDE), check_point(LAST.0, INSIDE.1)];
    let error = unseen::coverage(&interior_only, &results).unwrap_err();
    assert!(format!("{error:#}").contains("Last"), "{error:#}");

    let last_only = vec![at(LAST)];
    assert!(unseen::coverage(&last_only, &results).is_err());
}

#[test]
fn coverage_refuses_a_point_of_an_unmeasured_arc() {
    let results = vec![result(vec![setup_arc("D&!SCD")])];
    let mut other = at(INSIDE);
    other.when = Some("!D&SCD".to_string());
    let points = vec![at(INSIDE), at(LAST), other];
    assert!(unseen::coverage(&points, &results).is_err());
}

#[test]
fn coverage_refuses_an_arc_with_no_point() {
    let results = vec![result(vec![setup_arc("D&!SCD"), setup_arc("!D&SCD")])];
    let points = vec![at(INSIDE), at(LAST)];
    let error = unseen::coverage(&points, &results).unwrap_err();
    assert!(format!("{error:#}").contains("!D&SCD"), "{error:#}");
}

#[test]
fn coverage_of_a_constraint_table_without_its_surface_record_fails() {
    let mut results = vec![result(vec![setup_arc("D&!SCD")])];
    results[0].surfaces.retain(|surface| surface.table != "fall_constraint");
    let error = unseen::coverage(&[at(INSIDE), at(LAST)], &results).unwrap_err();
    assert!(format!("{error:#}").contains("no surface record"), "{error:#}");
}

// ---------------------------------------------------------------------------
// Constraint points against their surfaces
// ---------------------------------------------------------------------------

fn measured_surface(clocks: Vec<f64>, data: Vec<f64>) -> SurfaceSummary {
    SurfaceSummary { clock_slews: vec![clocks], data_slews: vec![data], ..surface(&setup_arc("D&!SCD"), "rise_constraint") }
}

fn nanoseconds(values: &[f64]) -> Vec<f64> {
    values.iter().map(|value| value * 1e-9).collect()
}

#[test]
fn constraint_points_are_placed_by_the_first_measured_grid() {
    let first = measured_surface(MEASURED_CLOCKS.to_vec(), MEASURED_DATA.to_vec());
    let table = table();
    assert_eq!(unseen::surface_placement(&table, &first, INSIDE.0 * 1e-9, INSIDE.1 * 1e-9).unwrap(), Place::Interior);
    assert_eq!(unseen::surface_placement(&table, &first, LAST.0 * 1e-9, LAST.1 * 1e-9).unwrap(), Place::Last);
    assert_eq!(unseen::surface_placement(&table, &first, LAST.0 * 1e-9, INSIDE.1 * 1e-9).unwrap(), Place::Edge);
}

// A third of an interval in the logarithm stays a third or two thirds of
// every half that refinement makes, so a refined grid keeps it apart.
#[test]
fn constraint_point_stays_apart_from_refined_indices() {
    let refined_clocks = nanoseconds(&[0.01, 0.035, 0.122, (0.122f64 * 0.429).sqrt(), 0.429, 0.802, (0.802f64 * 1.5).sqrt(), 1.5]);
    let refined_data = nanoseconds(&[0.01, 0.035, 0.122, 0.429, (0.429f64 * 1.5).sqrt(), 1.5]);
    let refined = measured_surface(refined_clocks, refined_data);
    assert_eq!(unseen::surface_placement(&table(), &refined, INSIDE.0 * 1e-9, INSIDE.1 * 1e-9).unwrap(), Place::Interior);
    assert_eq!(unseen::surface_placement(&table(), &refined, LAST.0 * 1e-9, LAST.1 * 1e-9).unwrap(), Place::Last);
}

#[test]
fn constraint_point_near_a_measured_centre_or_on_a_written_index_fails() {
    let first = measured_surface(MEASURED_CLOCKS.to_vec(), MEASURED_DATA.to_vec());
    // the centre of 0.122 to 0.429 ns in the logarithm is 0.2288 ns
    let centre = (0.122f64 * 0.429).sqrt() * 1e-9;
    let error = unseen::surface_placement(&table(), &first, centre * 1.01, INSIDE.1 * 1e-9).unwrap_err();
    assert!(format!("{error:#}").contains("centre"), "{error:#}");
    // a tenth of the interval from a measured index, in the logarithm, just inside and just past
    let near = 0.122e-9 * (0.429f64 / 0.122).powf(0.1);
    assert!(unseen::surface_placement(&table(), &first, near * 1.001, INSIDE.1 * 1e-9).is_ok());
    assert!(unseen::surface_placement(&table(), &first, near * 0.999, INSIDE.1 * 1e-9).is_err());
    // a written index that refinement put on the point
    let mut written = table();
    written.index_1[1] = INSIDE.0 * 1e-9;
    let error = unseen::surface_placement(&written, &first, INSIDE.0 * 1e-9, INSIDE.1 * 1e-9).unwrap_err();
    assert!(format!("{error:#}").contains("written clock slew index"), "{error:#}");
    // every side state's measured grid counts
    let other = measured_surface(nanoseconds(&[0.01, 0.035, 0.122, 0.1856 * 0.999, 0.429, 0.802, 1.5]), MEASURED_DATA.to_vec());
    let both = SurfaceSummary { clock_slews: [first.clock_slews.clone(), other.clock_slews.clone()].concat(), data_slews: [first.data_slews.clone(), other.data_slews].concat(), ..first };
    assert!(unseen::surface_placement(&table(), &both, INSIDE.0 * 1e-9, INSIDE.1 * 1e-9).is_err());
}

// ---------------------------------------------------------------------------
// Bound and worst pick
// ---------------------------------------------------------------------------

fn comparison(point: usize, lookup: f64, direct: f64) -> Comparison {
    unseen::compare(point, &at(INSIDE), "rise_constraint", lookup, direct).unwrap()
}

// 5 % of 100 ps is 5 ps; below 40 ps the 2 ps floor holds
#[test]
fn bound_is_five_percent_or_two_picoseconds() {
    assert!(comparison(1, 104.99e-12, 100e-12).ratio <= 1.0);
    assert!(comparison(1, 105.01e-12, 100e-12).ratio > 1.0);
    assert!(comparison(1, 11.99e-12, 10e-12).ratio <= 1.0);
    assert!(comparison(1, 12.01e-12, 10e-12).ratio > 1.0);
    assert!(comparison(1, -12.01e-12, -10e-12).ratio > 1.0);
}

#[test]
fn worst_pick_takes_the_larger_ratio_in_both_orders() {
    let small = comparison(1, 101e-12, 100e-12);
    let large = comparison(2, 104e-12, 100e-12);
    for list in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
        let worst = unseen::worst_by_class(&list);
        assert_eq!(worst["setup"].point, 2);
    }
}

#[test]
fn misses_keep_the_worst_of_each_arc_in_both_orders() {
    let within = comparison(1, 104e-12, 100e-12);
    let over = comparison(2, 106e-12, 100e-12);
    let further = comparison(3, 110e-12, 100e-12);
    assert!(unseen::misses(&[within.clone()]).is_empty());
    for list in [vec![within.clone(), over.clone(), further.clone()], vec![further.clone(), over.clone(), within.clone()]] {
        let misses = unseen::misses(&list);
        assert_eq!(misses.len(), 1);
        assert_eq!(misses[0].point, 3);
    }
}

#[test]
fn non_finite_values_fail() {
    let point = check_point(0.1288, 0.2067);
    assert!(unseen::compare(1, &point, "rise_constraint", f64::NAN, 1e-10).is_err());
    assert!(unseen::compare(1, &point, "rise_constraint", 1e-10, f64::INFINITY).is_err());
    assert!(unseen::compare(1, &point, "cell_rise", 1e-10, 1e-10).is_err());
}

#[test]
fn classes_follow_the_timing_type() {
    assert_eq!(unseen::class("rising_edge", "cell_fall").unwrap(), "clock-to-output delay");
    assert_eq!(unseen::class("rising_edge", "fall_transition").unwrap(), "clock-to-output slew");
    assert_eq!(unseen::class("setup_rising", "fall_constraint").unwrap(), "setup");
    assert_eq!(unseen::class("hold_rising", "rise_constraint").unwrap(), "hold");
    assert_eq!(unseen::class("combinational", "cell_rise").unwrap(), "through delay");
    assert_eq!(unseen::class("combinational", "rise_transition").unwrap(), "through slew");
    assert!(unseen::class("clear", "cell_fall").is_err());
    assert!(unseen::class("combinational", "rise_constraint").is_err());
}

// a combinational arc is gated through a latch or a clock gate only
#[test]
fn gated_arcs_by_cell_kind() {
    let mut arc = setup_arc("!SCE");
    assert!(unseen::gated(&arc, CellKind::FlipFlop));
    arc.timing_type = "combinational".to_string();
    assert!(!unseen::gated(&arc, CellKind::Combinational));
    assert!(!unseen::gated(&arc, CellKind::FlipFlop));
    assert!(unseen::gated(&arc, CellKind::Latch));
    assert!(unseen::gated(&arc, CellKind::ClockGate));
    arc.timing_type = "clear".to_string();
    assert!(!unseen::gated(&arc, CellKind::FlipFlop));
    arc.timing_type = "rising_edge".to_string();
    assert!(unseen::gated(&arc, CellKind::Latch));
}

// ---------------------------------------------------------------------------
// Point list
// ---------------------------------------------------------------------------

fn case(name: &str, text: &str) -> std::path::PathBuf {
    let path = std::env::temp_dir().join(format!("paceline-unseen-{}-{name}.toml", std::process::id()));
    std::fs::write(&path, text).unwrap();
    path
}

#[test]
fn the_committed_lists_read() {
    let root = crate::root();
    let points = unseen::load_points(&root.join("tests/cases/unseen/points.toml")).unwrap();
    assert!(points.iter().any(|point| point.pin == "SCD" && point.when.as_deref() == Some("SCE")));
    assert!(!points.iter().any(|point| point.pin == "SCE"), "the CI list holds an SCE point, which the CI sample leaves to the full run");
    let release = unseen::load_points(&root.join("tests/cases/unseen/release.toml")).unwrap();
    assert!(release.iter().any(|point| point.cell == "sky130_fd_sc_hd__sdfxtp_1" && point.pin == "SCE" && point.when.as_deref() == Some("!D&SCD")));
}

#[test]
fn garbled_lists_fail() {
    let head = "[[point]]\ncell = \"c__x\"\npin = \"D\"\nrelated_pin = \"CLK\"\n";
    let good = format!("{head}timing_type = \"setup_rising\"\nclock_slew = 0.1\ninput_slew = 0.2\n");
    assert!(unseen::load_points(&case("good", &good)).is_ok());
    let missing = format!("{head}timing_type = \"setup_rising\"\nclock_slew = 0.1\n");
    assert!(unseen::load_points(&case("missing", &missing)).is_err());
    let both = format!("{head}timing_type = \"setup_rising\"\nclock_slew = 0.1\ninput_slew = 0.2\nload = 0.01\n");
    assert!(unseen::load_points(&case("both", &both)).is_err());
    let negative = format!("{head}timing_type = \"setup_rising\"\nclock_slew = -0.1\ninput_slew = 0.2\n");
    assert!(unseen::load_points(&case("negative", &negative)).is_err());
    // exactly zero in each field
    for (name, fields) in [
        ("zero_clock", "timing_type = \"setup_rising\"\nclock_slew = 0.0\ninput_slew = 0.2\n"),
        ("zero_input", "timing_type = \"setup_rising\"\nclock_slew = 0.1\ninput_slew = 0.0\n"),
        ("zero_load", "timing_type = \"rising_edge\"\nclock_slew = 0.1\nload = 0.0\n"),
    ] {
        let error = unseen::load_points(&case(name, &format!("{head}{fields}"))).unwrap_err();
        assert!(format!("{error:#}").contains("not positive"), "{name}: {error:#}");
    }
    let combinational = format!("{head}timing_type = \"combinational\"\nclock_slew = 0.1\nload = 0.01\n");
    assert!(unseen::load_points(&case("combinational", &combinational)).is_ok());
    let clear = format!("{head}timing_type = \"clear\"\nclock_slew = 0.1\nload = 0.01\n");
    assert!(unseen::load_points(&case("clear", &clear)).is_err());
    let unknown = format!("{good}colour = \"red\"\n");
    assert!(unseen::load_points(&case("unknown", &unknown)).is_err());
    assert!(unseen::load_points(&case("empty", "")).is_err());
    assert!(unseen::load_points(Path::new("/nonexistent/points.toml")).is_err());
}

// ---------------------------------------------------------------------------
// Needed arcs
// ---------------------------------------------------------------------------

fn needing(needed: &'static [(&'static str, &'static str, &'static str, &'static str)]) -> paceline::flow::Sample {
    paceline::flow::Sample { needed, ..paceline::flow::CI_SAMPLE }
}

fn scan_arc(timing_type: &str) -> ArcResult {
    ArcResult { pin: "SCD".to_string(), timing_type: timing_type.to_string(), when: Some("SCE".to_string()), ..setup_arc("SCE") }
}

const SCAN: &[(&str, &str, &str, &str)] = &[("sdfxtp_1", "SCD", "setup_rising", "fault F3"), ("sdfxtp_1", "SCD", "hold_rising", "fault F3")];

#[test]
fn needed_arcs_written_leave_nothing_missing() {
    let results = vec![result(vec![scan_arc("setup_rising"), scan_arc("hold_rising")])];
    assert!(paceline::flow::missing_needed(&needing(SCAN), &results, &[]).is_empty());
}

#[test]
fn needed_arc_left_out_or_missed_is_named_in_both_orders() {
    for order in [false, true] {
        let mut arcs = vec![scan_arc("setup_rising"), scan_arc("hold_rising")];
        if order {
            arcs.reverse();
        }
        let mut results = vec![result(arcs)];
        let hold = ArcKey::of(CELL, &scan_arc("hold_rising"));
        results[0].left_out.push(paceline::results::LeftOut { arc: hold.clone(), reason: "rise_constraint: 3 of 30 centres missed".to_string() });
        let missing = paceline::flow::missing_needed(&needing(SCAN), &results, &[]);
        assert_eq!(missing.len(), 1, "{missing:?}");
        assert!(missing[0].contains("hold_rising") && missing[0].contains("fault F3") && missing[0].contains("3 of 30"), "{missing:?}");

        let results = vec![result(vec![scan_arc("setup_rising"), scan_arc("hold_rising")])];
        let setup = ArcKey::of(CELL, &scan_arc("setup_rising"));
        let missing = paceline::flow::missing_needed(&needing(SCAN), &results, &[setup]);
        assert_eq!(missing.len(), 1);
        assert!(missing[0].contains("setup_rising") && missing[0].contains("unseen-point gate"), "{missing:?}");
    }
}

#[test]
fn needed_arc_of_a_failed_absent_or_half_measured_cell_is_missing() {
    let mut failed = result(vec![scan_arc("setup_rising"), scan_arc("hold_rising")]);
    failed.failures.push("constraint SCD: point 0_0: a transient ended early".to_string());
    assert_eq!(paceline::flow::missing_needed(&needing(SCAN), &[failed], &[]).len(), 2);
    assert_eq!(paceline::flow::missing_needed(&needing(SCAN), &[], &[]).len(), 2);
    let mut half = scan_arc("hold_rising");
    half.tables.remove("fall_constraint");
    let missing = paceline::flow::missing_needed(&needing(SCAN), &[result(vec![scan_arc("setup_rising"), half])], &[]);
    assert_eq!(missing.len(), 1);
    assert!(missing[0].contains("not measured"), "{missing:?}");
}

// ---------------------------------------------------------------------------
// Points a sample measures
// ---------------------------------------------------------------------------

#[test]
fn points_of_pins_and_cells_left_to_other_runs_are_not_sampled() {
    let cold = paceline::flow::CI_COLD;
    let d = Point { pin: "D".to_string(), when: Some("!SCE".to_string()), ..check_point(0.1, 0.2) };
    assert!(unseen::sampled(&cold, &d));
    // SCE waits for the full run at every CI corner
    assert!(!unseen::sampled(&paceline::flow::CI_SAMPLE, &check_point(0.1, 0.2)));
    let scan = Point { pin: "SCD".to_string(), when: Some("SCE".to_string()), ..d.clone() };
    assert!(!unseen::sampled(&cold, &scan));
    assert!(unseen::sampled(&paceline::flow::CI_SAMPLE, &scan));
    let latch = Point { cell: "sky130_fd_sc_hd__dlxtp_1".to_string(), ..d.clone() };
    assert!(!unseen::sampled(&cold, &latch));
    assert!(unseen::sampled(&paceline::flow::CI_SAMPLE, &latch));
    let hdll = Point { cell: "sky130_fd_sc_hdll__sdfxtp_1".to_string(), ..d };
    assert!(!unseen::sampled(&cold, &hdll));
}

// Points are named by their position in the lists read in order, the CI
// list then the release list, whatever the sample leaves out: hd sdfrtp_2
// RESET_B recovery and removal are points 33 to 36 of the release list, 65
// to 68 of the two, where the release run of ec1cc49 printed the worst
// removal point as 66, its place among the points left after skipping.
#[test]
fn points_keep_their_place_in_the_lists() {
    let root = crate::root();
    let lists = [root.join("tests/cases/unseen/points.toml"), root.join("tests/cases/unseen/release.toml")];
    let ci = unseen::load_points(&lists[0]).unwrap().len();
    let sample = paceline::flow::full_samples()[0];
    assert_eq!((sample.library, sample.corner), ("sky130_fd_sc_hd", "tt_025C_1v80"));
    let (listed, positions, _) = unseen::listed_points(&lists, &sample, &["RESET_B".to_string()]).unwrap();
    let named: Vec<(usize, &str)> = positions.iter().zip(&listed).map(|(position, point)| (*position, point.timing_type.as_str())).collect();
    assert_eq!(named, [(ci + 33, "recovery_rising"), (ci + 34, "recovery_rising"), (ci + 35, "removal_rising"), (ci + 36, "removal_rising")]);
    // the same points with every pin, in the same places
    let (all, every, _) = unseen::listed_points(&lists, &sample, &[]).unwrap();
    for (position, point) in positions.iter().zip(&listed) {
        let at = every.iter().position(|other| other == position).unwrap();
        assert_eq!(&all[at], point);
    }
    // a list that is missing fails
    assert!(unseen::listed_points(&[root.join("tests/cases/unseen/nolist.toml")], &sample, &[]).is_err());
}
