// ---------------------------------------------------------------------------
// study.rs  tests of the dense constraint study
// ---------------------------------------------------------------------------

use std::path::PathBuf;

use paceline::measure::grid::geometric;
use paceline::measure::surface::{MEASURED_CLOCKS, MEASURED_DATA, Spline};
use paceline::results::Table;
use paceline::study::{self, Grid, METHODS, Method, Monotone, MonotoneSurface, PointError, StudyTable};

const PS: f64 = 1e-12;
const NS: f64 = 1e-9;

fn dense(count: usize) -> Vec<f64> {
    geometric(study::LOW_SLEW, study::HIGH_SLEW, count).unwrap()
}

fn on_grid(clocks: &[f64], data: &[f64], value: impl Fn(f64, f64) -> f64) -> Table {
    Table {
        index_1: clocks.to_vec(),
        index_2: data.to_vec(),
        values: clocks.iter().map(|x| data.iter().map(|y| value(*x, *y)).collect()).collect(),
    }
}

// a setup-like surface that turns back at large clock slews
fn turning(x: f64, y: f64) -> f64 {
    (40.0 + 25.0 * (y / NS).sqrt() - 30.0 * (x / NS) + 45.0 * (x / NS) * (x / NS) + 8.0 * (3.0 * x / NS).sin()) * PS
}

fn case(name: &str) -> PathBuf {
    crate::root().join(study::CASES).join(format!("{name}.json"))
}

fn scratch(tag: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("paceline-study-{tag}-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

// ---------------------------------------------------------------------------
// Methods
// ---------------------------------------------------------------------------

#[test]
fn every_method_reproduces_its_knots() {
    let axis = dense(5);
    let table = on_grid(&axis, &axis, turning);
    for method in METHODS {
        let fit = method.fit(&table).unwrap();
        for (i, clock) in axis.iter().enumerate() {
            for (j, data) in axis.iter().enumerate() {
                let value = fit.value(*clock, *data).unwrap();
                assert!((value - table.values[i][j]).abs() <= 1e-9 * PS, "{} at ({i}, {j}): {value:e} for {:e}", method.short(), table.values[i][j]);
            }
        }
    }
}

#[test]
fn bilinear_matches_a_hand_value() {
    let table = Table { index_1: vec![0.1 * NS, 0.5 * NS], index_2: vec![0.2 * NS, 1.0 * NS], values: vec![vec![10.0 * PS, 30.0 * PS], vec![50.0 * PS, 90.0 * PS]] };
    // a quarter along the clock slew and half along the data slew:
    // 0.75 (0.5 10 + 0.5 30) + 0.25 (0.5 50 + 0.5 90) = 15 + 17.5
    let value = Method::Bilinear.fit(&table).unwrap().value(0.2 * NS, 0.6 * NS).unwrap();
    assert!((value - 32.5 * PS).abs() < 1e-6 * PS, "{value:e}");
}

#[test]
fn spline_matches_a_hand_value() {
    // cubic in the logarithm of the clock slew and linear in that of the
    // data slew, which the not-a-knot spline reproduces
    let value = |x: f64, y: f64| {
        let (u, v) = ((x / (0.01 * NS)).ln(), (y / (0.01 * NS)).ln());
        (5.0 + u * u * u - 4.0 * u + 3.0 * v) * PS
    };
    let axis = dense(5);
    let fit = Method::Spline.fit(&on_grid(&axis, &axis, value)).unwrap();
    // at clock 0.1 ns and data 0.2 ns: u = ln 10, v = ln 20
    let (u, v) = (10f64.ln(), 20f64.ln());
    let hand = (5.0 + u * u * u - 4.0 * u + 3.0 * v) * PS;
    let fitted = fit.value(0.1 * NS, 0.2 * NS).unwrap();
    assert!((fitted - hand).abs() < 1e-6 * PS, "{:.6} ps for {:.6} ps", fitted / PS, hand / PS);
}

#[test]
fn hermite_keeps_monotone_data_monotone_where_the_spline_overshoots() {
    let knots = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0];
    let values = [0.0, 0.0, 0.0, 1.0, 1.0, 1.0];
    let spline = Spline::new(&knots, &values).unwrap();
    let hermite = Monotone::new(&knots, &values).unwrap();
    let samples: Vec<f64> = (0..=500).map(|k| 5.0 * k as f64 / 500.0).collect();
    let spline_values: Vec<f64> = samples.iter().map(|t| spline.value(*t).unwrap()).collect();
    assert!(spline_values.iter().any(|v| *v < -0.01 || *v > 1.01), "the spline should overshoot this step");
    let mut before = f64::NEG_INFINITY;
    for t in &samples {
        let value = hermite.value(*t).unwrap();
        assert!((0.0..=1.0).contains(&value), "{value} at {t}");
        assert!(value >= before, "falls from {before} to {value} at {t}");
        before = value;
    }
}

#[test]
fn hermite_surface_stays_between_monotone_neighbours() {
    // a step along the data slew on every row
    let axis = dense(5);
    let table = on_grid(&axis, &axis, |x, y| if y > 0.1 * NS { 80.0 * PS + x * 1e-3 } else { 20.0 * PS });
    let fit = MonotoneSurface::fit(&table).unwrap();
    let fine = dense(41);
    for clock in &fine {
        let mut before = f64::NEG_INFINITY;
        for data in &fine {
            let value = fit.value(*clock, *data).unwrap();
            assert!(value >= before - 1e-9 * PS && value >= 20.0 * PS - 1e-9 * PS && value <= 82.0 * PS, "{value:e} at ({clock:e}, {data:e})");
            before = value;
        }
    }
}

// ---------------------------------------------------------------------------
// Grids
// ---------------------------------------------------------------------------

#[test]
fn plan_grid_is_picked_by_value() {
    assert_eq!(study::pick(&dense(17), &MEASURED_CLOCKS).unwrap(), vec![0, 4, 8, 12, 14, 16]);
    assert_eq!(study::pick(&dense(17), &MEASURED_DATA).unwrap(), vec![0, 4, 8, 12, 16]);
    assert_eq!(study::pick(&dense(9), &MEASURED_CLOCKS).unwrap(), vec![0, 2, 4, 6, 7, 8]);
    assert_eq!(study::pick(&dense(9), &MEASURED_DATA).unwrap(), vec![0, 2, 4, 6, 8]);
}

#[test]
fn picking_fails_off_the_dense_axis() {
    let error = study::pick(&dense(17), &[0.01 * NS, 0.02 * NS]).unwrap_err();
    assert!(error.to_string().contains("0.0200 ns"), "{error}");
}

#[test]
fn grids_of_each_dense_axis() {
    let names = |count| study::grids(&dense(count)).unwrap().into_iter().map(|grid| grid.name).collect::<Vec<_>>();
    assert_eq!(names(17), ["5 by 5 geometric", "6 by 5", "9 by 9 geometric"]);
    assert_eq!(names(9), ["5 by 5 geometric", "6 by 5"]);
    assert!(study::every(17, 3).is_err());
}

#[test]
fn unused_points_skip_every_knot() {
    for grid in study::grids(&dense(17)).unwrap() {
        let unused = grid.unused(17, 17);
        assert_eq!(unused.len(), 17 * 17 - grid.clocks.len() * grid.data.len(), "{}", grid.name);
        for (i, j) in &unused {
            assert!(!(grid.clocks.contains(i) && grid.data.contains(j)), "{} uses ({i}, {j})", grid.name);
        }
    }
    // a point on a fitted clock slew but off the fitted data slews is unused
    let grid = Grid { name: "corners".to_string(), clocks: vec![0, 2], data: vec![0, 2] };
    assert_eq!(grid.unused(3, 3), vec![(0, 1), (1, 0), (1, 1), (1, 2), (2, 1)]);
}

// ---------------------------------------------------------------------------
// Errors
// ---------------------------------------------------------------------------

#[test]
fn worst_pick_in_both_orders() {
    // 3 ps off 20 ps is 1.5 of 2 ps; 6 ps off 200 ps is 0.6 of 10 ps
    let small = PointError::new(0.1 * NS, 0.2 * NS, 20.0 * PS, 23.0 * PS).unwrap();
    let large = PointError::new(0.3 * NS, 0.4 * NS, 200.0 * PS, 194.0 * PS).unwrap();
    assert!((small.ratio - 1.5).abs() < 1e-9 && (large.ratio - 0.6).abs() < 1e-9);
    assert_eq!(study::worst(&[small, large]).unwrap(), small);
    assert_eq!(study::worst(&[large, small]).unwrap(), small);
    assert!(study::worst(&[]).is_none());
}

#[test]
fn a_non_finite_value_is_an_error() {
    assert!(PointError::new(0.1 * NS, 0.1 * NS, f64::NAN, 1.0 * PS).is_err());
}

// ---------------------------------------------------------------------------
// Stored tables
// ---------------------------------------------------------------------------

#[test]
fn a_missing_table_file_fails() {
    let error = StudyTable::load(&scratch("missing").join("nothing.json")).unwrap_err();
    assert!(format!("{error:#}").contains("reading"), "{error:#}");
}

#[test]
fn a_garbled_table_file_fails() {
    let folder = scratch("garbled");
    let text = std::fs::read_to_string(case("sdfxtp_1_D_hold_rising")).unwrap();

    // cut short
    let cut = folder.join("cut.json");
    std::fs::write(&cut, &text[..text.len() / 2]).unwrap();
    assert!(StudyTable::load(&cut).is_err());

    // a row one value short
    let mut table: StudyTable = serde_json::from_str(&text).unwrap();
    table.values.get_mut("rise_constraint").unwrap()[3].pop();
    let short = folder.join("short.json");
    std::fs::write(&short, serde_json::to_string(&table).unwrap()).unwrap();
    assert!(StudyTable::load(&short).is_err());

    // letters in a number
    let letters = folder.join("letters.json");
    std::fs::write(&letters, text.replacen("e-11", "e-11x", 1)).unwrap();
    assert!(StudyTable::load(&letters).is_err());

    // one edge only
    let mut table: StudyTable = serde_json::from_str(&text).unwrap();
    table.values.remove("fall_constraint");
    let edge = folder.join("edge.json");
    std::fs::write(&edge, serde_json::to_string(&table).unwrap()).unwrap();
    assert!(StudyTable::load(&edge).is_err());
}

#[test]
fn every_stored_table_loads_whole() {
    for entry in study::STUDIES {
        let table = StudyTable::load(&case(entry.name)).unwrap();
        assert!(table.counts.is_none(), "{} keeps run counts", entry.name);
        // serde_json may read a value back one unit in the last place off
        let slews = entry.slews().unwrap();
        assert_eq!(table.clock_slews.len(), slews.len(), "{}", entry.name);
        for (stored, expected) in table.clock_slews.iter().chain(&table.data_slews).zip(slews.iter().chain(&slews)) {
            assert!((stored - expected).abs() <= 1e-12 * expected, "{}: {stored:e} for {expected:e}", entry.name);
        }
        assert_eq!(table.corner, "tt_025C_1v80");
    }
}

// The report's figures of the sdfxtp_1 D setup table, evaluated again from
// the stored test input.
#[test]
fn report_gives_the_stored_setup_figures() {
    let table = StudyTable::load(&case("sdfxtp_1_D_setup_rising")).unwrap();
    let findings = study::evaluate(&table).unwrap();
    assert_eq!(findings.len(), 3 * 3 * 2);
    let report = std::fs::read_to_string(crate::root().join(study::REPORT)).unwrap();
    let lines: Vec<&str> = report.lines().collect();
    let rows: Vec<String> = study::ratio_rows(&table, &findings).unwrap().into_iter().chain(study::worst_rows(&table, &findings).unwrap()).collect();
    assert_eq!(rows.len(), 3 + 18);
    for row in rows {
        assert!(lines.contains(&row.as_str()), "the report lacks {row}");
    }
}
