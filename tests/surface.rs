// ---------------------------------------------------------------------------
// surface.rs  tests of fitted constraint surfaces and written grids
// ---------------------------------------------------------------------------

use crate::kit_bench;

use paceline::interp::bilinear;
use paceline::measure::constraint::{self, ConstraintTable};
use paceline::measure::criterion::Check;
use paceline::measure::surface::{self, MEASURED_CLOCKS, MEASURED_DATA, Spline, Surface, SurfaceTable, Trials};
use paceline::results::Table;

const PS: f64 = 1e-12;

fn on_grid(clocks: &[f64], data: &[f64], value: impl Fn(f64, f64) -> f64) -> Table {
    Table {
        index_1: clocks.to_vec(),
        index_2: data.to_vec(),
        values: clocks.iter().map(|x| data.iter().map(|y| value(*x, *y)).collect()).collect(),
    }
}

// A cubic in the logarithm of each slew, with a cross term, which a
// not-a-knot spline reproduces exactly. Every measured value differs.
fn cubic(x: f64, y: f64) -> f64 {
    let (u, v) = ((x / 1e-10).ln(), (y / 1e-10).ln());
    (60.0 + 2.0 * u + 0.5 * u * u + 0.3 * u * u * u + 1.5 * v + 0.3 * v * v - 0.1 * v * v * v + 0.3 * u * v) * PS
}

fn measured(value: impl Fn(f64, f64) -> f64) -> Table {
    on_grid(&MEASURED_CLOCKS, &MEASURED_DATA, value)
}

// ---------------------------------------------------------------------------
// Fit
// ---------------------------------------------------------------------------

#[test]
fn fit_reproduces_every_measured_value_exactly() {
    // a surface no cubic describes, so the spline rings between its knots
    let table = measured(|x, y| (50.0 + 30.0 * (x / 1e-9).sqrt() - 12.0 * (y * 3e9).sin()) * PS);
    let fit = Surface::fit(&table).unwrap();
    for (i, clock) in table.index_1.iter().enumerate() {
        for (j, data) in table.index_2.iter().enumerate() {
            assert_eq!(fit.value(*clock, *data).unwrap(), table.values[i][j]);
        }
    }
}

#[test]
fn fit_follows_a_known_surface_off_its_grid() {
    let fit = Surface::fit(&measured(cubic)).unwrap();
    // off the grid in both axes, in an interior cell and in the last
    // interval of both axes
    for (x, y) in [(0.02e-9, 0.07e-9), (0.3e-9, 0.05e-9), (1.2e-9, 1.1e-9), (0.9e-9, 0.6e-9), (1.49e-9, 1.45e-9)] {
        let error = (fit.value(x, y).unwrap() - cubic(x, y)).abs();
        assert!(error <= 0.1 * PS, "error {:.4} ps at ({x:e}, {y:e})", error / PS);
    }
}

#[test]
fn one_dimensional_spline_matches_a_hand_cubic() {
    // four knots give the one cubic through them: y = t^3 - 2 t at t = 1.5
    let knots = [0.0, 1.0, 2.0, 4.0];
    let values: Vec<f64> = knots.iter().map(|t| t * t * t - 2.0 * t).collect();
    let spline = Spline::new(&knots, &values).unwrap();
    assert!((spline.value(1.5).unwrap() - 0.375).abs() < 1e-12);
    assert!((spline.value(3.0).unwrap() - 21.0).abs() < 1e-12);
}

#[test]
fn fit_never_extrapolates() {
    let fit = Surface::fit(&measured(cubic)).unwrap();
    assert!(fit.value(0.009e-9, 0.1e-9).is_err());
    assert!(fit.value(0.1e-9, 1.6e-9).is_err());
    assert!(fit.value(1.6e-9, 0.1e-9).is_err());
}

#[test]
fn axis_of_three_measured_indices_fails() {
    let table = on_grid(&MEASURED_CLOCKS[..3], &MEASURED_DATA, cubic);
    let error = Surface::fit(&table).unwrap_err().to_string();
    assert!(error.contains("clock slew axis has 3"), "{error}");
    let table = on_grid(&MEASURED_CLOCKS, &MEASURED_DATA[..3], cubic);
    assert!(Surface::fit(&table).is_err());
    // four is enough
    let table = on_grid(&MEASURED_CLOCKS[..4], &MEASURED_DATA[..4], cubic);
    assert!(Surface::fit(&table).is_ok());
}

#[test]
fn missing_or_non_finite_value_fails() {
    let mut table = measured(cubic);
    table.values[2].pop();
    assert!(Surface::fit(&table).is_err());
    let mut table = measured(cubic);
    table.values[3][1] = f64::NAN;
    assert!(Surface::fit(&table).is_err());
    let mut table = measured(cubic);
    table.values[0][4] = f64::INFINITY;
    assert!(Surface::fit(&table).is_err());
}

#[test]
fn non_finite_fitted_value_fails() {
    // finite knots whose values overflow between them
    let table = measured(|x, y| if x > 0.4e-9 && y > 0.1e-9 { 1e308 } else { -1e308 });
    let error = Surface::fit(&table).and_then(|fit| surface::larger(&[fit], 0.6e-9, 0.8e-9));
    assert!(error.is_err(), "{error:?}");
}

// ---------------------------------------------------------------------------
// Written grid
// ---------------------------------------------------------------------------

#[test]
fn written_grid_gains_indices_at_a_bend_and_none_where_flat() {
    // state A is flat at 50 ps; state B is 30 ps at the smallest clock slew
    // and a cubic in log clock slew that crosses A near 0.2 ns, so the larger
    // bends there and is flat below it
    let bend = |x: f64| 30.0 + 20.0 * ((x / 0.01e-9).ln() / (20.0f64).ln()).powi(3);
    let flat = Surface::fit(&measured(|_, _| 50.0 * PS)).unwrap();
    let rising = Surface::fit(&measured(|x, _| bend(x) * PS)).unwrap();
    let table = surface::written(&[flat, rising]).unwrap().table;
    let crossing = 0.2e-9;
    assert!(bend(crossing) > 49.0 && bend(crossing) < 51.0, "{}", bend(crossing));
    // no index on the data axis and none in the flat clock intervals
    assert_eq!(table.index_2, MEASURED_DATA.to_vec());
    let inserted: Vec<f64> = table.index_1.iter().copied().filter(|x| !MEASURED_CLOCKS.iter().any(|m| (m - x).abs() < 1e-20)).collect();
    assert!(inserted.iter().all(|x| *x > 0.122e-9), "{inserted:?}");
    assert!(inserted.iter().any(|x| *x > 0.122e-9 && *x < 0.429e-9), "{inserted:?}");
}

#[test]
fn written_grid_follows_the_fit_within_a_tenth_of_a_picosecond() {
    let fits = [Surface::fit(&measured(cubic)).unwrap()];
    let table = surface::written(&fits).unwrap().table;
    for k in 0..40 {
        let x = 0.01e-9 * (150.0f64).powf((k as f64 + 0.37) / 40.0);
        let y = 0.01e-9 * (150.0f64).powf(((k * 7 % 40) as f64 + 0.61) / 40.0);
        let departure = (bilinear(&table, x, y).unwrap() - fits[0].value(x, y).unwrap()).abs();
        assert!(departure <= 0.1 * PS, "{:.4} ps at ({x:e}, {y:e})", departure / PS);
    }
}

#[test]
fn written_value_is_the_larger_of_crossing_states_in_both_orders() {
    // A falls and B rises along the clock slew, and they cross on the data axis too
    let a = Surface::fit(&measured(|x, y| (70.0 - 1.0 * (x / 1e-10).ln() + 0.3 * (y / 1e-10).ln()) * PS)).unwrap();
    let b = Surface::fit(&measured(|x, y| (69.0 + 0.8 * (x / 1e-10).ln() - 0.2 * (y / 1e-10).ln()) * PS)).unwrap();
    let first = surface::written(&[a.clone(), b.clone()]).unwrap().table;
    let second = surface::written(&[b.clone(), a.clone()]).unwrap().table;
    assert_eq!(first, second);
    let mut a_wins = 0;
    let mut b_wins = 0;
    for (i, x) in first.index_1.iter().enumerate() {
        for (j, y) in first.index_2.iter().enumerate() {
            let (va, vb) = (a.value(*x, *y).unwrap(), b.value(*x, *y).unwrap());
            assert_eq!(first.values[i][j], va.max(vb));
            if va > vb { a_wins += 1 } else { b_wins += 1 }
        }
    }
    assert!(a_wins > 0 && b_wins > 0, "{a_wins} {b_wins}");
}

// A step between two measured clock slews that no 48 indices follow within
// 0.1 ps: the grid stops at its cap with its departure, which the centres
// then take from their allowed error.
#[test]
fn written_grid_at_its_cap_keeps_its_departure() {
    let steep = Surface::fit(&measured(|x, _| if x > 0.2e-9 { 400.0 * PS } else { 0.0 })).unwrap();
    let written = surface::written(&[steep]).unwrap();
    assert!(written.capped);
    assert!(written.departure > 0.1 * PS);
    assert!(written.table.index_1.len() == surface::MAX_WRITTEN || written.table.index_2.len() == surface::MAX_WRITTEN);
    let smooth = surface::written(&[Surface::fit(&measured(cubic)).unwrap()]).unwrap();
    assert!(!smooth.capped && smooth.departure <= 0.1 * PS);
}

#[test]
fn departure_past_the_bound_leaves_the_table_a_miss() {
    let mut table = SurfaceTable::new(1);
    for clock in MEASURED_CLOCKS {
        for data in MEASURED_DATA {
            // one spike among zeros, where the bound is 2 ps
            let spike = (clock / 0.122e-9 - 1.0).abs() < 0.01 && (data / 0.122e-9 - 1.0).abs() < 0.01;
            table.record(0, clock, data, if spike { 300.0 * PS } else { 0.0 }).unwrap();
        }
    }
    let error = table.unchecked().unwrap_err();
    assert!(error.downcast_ref::<surface::GridMiss>().is_some(), "{error:#}");
}

// ---------------------------------------------------------------------------
// Centres
// ---------------------------------------------------------------------------

// A side state whose true value is `truth` tried at written plus and less
// the allowed error; larger offsets pass for every check.
fn tried(written: f64, allowed: f64, truth: f64) -> Trials {
    let upper = written + allowed >= truth;
    Trials { upper, lower: upper.then_some(written - allowed >= truth) }
}

#[test]
fn allowed_error_is_the_bound_less_the_margin() {
    // setup of 150 ps: 5 % is 7.5 ps, less 0.6
    assert!((surface::allowed(150.0 * PS).unwrap() - 6.9 * PS).abs() < 1e-18);
    // hold of -17 ps: 2 ps, less 0.6
    assert!((surface::allowed(-17.0 * PS).unwrap() - 1.4 * PS).abs() < 1e-18);
    assert!(surface::allowed(f64::NAN).is_err());
    // a written grid 0.3 ps from its fits takes that instead of 0.1 ps
    let bound = paceline::measure::grid::ARC_BOUND;
    assert!((surface::allowed_by(150.0 * PS, 0.3 * PS, bound).unwrap() - 6.7 * PS).abs() < 1e-18);
    assert!((surface::allowed_by(150.0 * PS, 0.05 * PS, bound).unwrap() - 6.9 * PS).abs() < 1e-18);
    // just past and just inside the whole 2 ps bound
    assert!(surface::allowed_by(-17.0 * PS, 1.51 * PS, bound).is_err());
    assert!(surface::allowed_by(-17.0 * PS, 1.49 * PS, bound).is_ok());
}

#[test]
fn centre_just_past_the_allowed_error_fails_and_just_inside_passes() {
    let delta = 0.01 * PS;
    // setup at 150 ps and hold at -17 ps
    for written in [150.0 * PS, -17.0 * PS] {
        let allowed = surface::allowed(written).unwrap();
        for (truth, expected) in [
            (written + allowed - delta, true),
            (written + allowed + delta, false),
            (written - allowed + delta, true),
            (written - allowed - delta, false),
        ] {
            let states = [tried(written, allowed, truth)];
            assert_eq!(surface::centre_passes(&states).unwrap(), expected, "written {written:e} truth {truth:e}");
        }
    }
}

#[test]
fn centre_judges_the_larger_side_state_in_both_orders() {
    let written = 100.0 * PS;
    let allowed = surface::allowed(written).unwrap();
    // the larger state lies inside, the other far below: a pass
    let inside = tried(written, allowed, written - 1.0 * PS);
    let below = tried(written, allowed, written - 40.0 * PS);
    assert!(surface::centre_passes(&[inside, below]).unwrap());
    assert!(surface::centre_passes(&[below, inside]).unwrap());
    // one state above the upper trial fails the centre whatever the other
    let above = tried(written, allowed, written + allowed + 1.0 * PS);
    assert!(!surface::centre_passes(&[above, inside]).unwrap());
    assert!(!surface::centre_passes(&[inside, above]).unwrap());
    // every state below the lower trial fails the centre
    assert!(!surface::centre_passes(&[below, below]).unwrap());
}

#[test]
fn centre_with_missing_trials_fails() {
    assert!(surface::centre_passes(&[]).is_err());
    assert!(surface::centre_passes(&[Trials { upper: true, lower: None }]).is_err());
}

#[test]
fn bracket_is_the_larger_of_eight_picoseconds_and_the_bound() {
    assert_eq!(surface::half_width(40.0 * PS).unwrap(), 8.0 * PS);
    assert!((surface::half_width(-300.0 * PS).unwrap() - 15.0 * PS).abs() < 1e-18);
    // 16 ps halved five times is 0.5 ps; 30 ps needs six
    assert_eq!(surface::halvings(8.0 * PS), 5);
    assert_eq!(surface::halvings(15.0 * PS), 6);
    assert!(surface::half_width(f64::INFINITY).is_err());
}


// ---------------------------------------------------------------------------
// Side-state tables
// ---------------------------------------------------------------------------

// Two side states measured on the 6 by 5 grid from the given surfaces.
fn measured_states(surfaces: &[&dyn Fn(f64, f64) -> f64]) -> SurfaceTable {
    let mut table = SurfaceTable::new(surfaces.len());
    for (state, value) in surfaces.iter().enumerate() {
        for clock in MEASURED_CLOCKS {
            for data in MEASURED_DATA {
                table.record(state, clock, data, value(clock, data)).unwrap();
            }
        }
    }
    table
}

// Trials of every state at every unchecked centre from the true surfaces.
fn try_centres(table: &mut SurfaceTable, truths: &[&dyn Fn(f64, f64) -> f64]) {
    let centres = table.unchecked().unwrap();
    for centre in &centres {
        for (state, truth) in truths.iter().enumerate() {
            table.record_trials(state, centre.clock, centre.data, tried(centre.written, centre.allowed, truth(centre.clock, centre.data))).unwrap();
        }
    }
    table.start_check(centres);
    table.judge().unwrap();
}

fn bisect_misses(table: &mut SurfaceTable, truths: &[&dyn Fn(f64, f64) -> f64]) {
    for centre in table.to_bisect() {
        for (state, truth) in truths.iter().enumerate() {
            table.record(state, centre.clock, centre.data, truth(centre.clock, centre.data)).unwrap();
        }
    }
    table.settle().unwrap();
}

#[test]
fn surface_table_passes_when_every_centre_lies_within() {
    let low = |x: f64, y: f64| cubic(x, y) - 5.0 * PS;
    let mut table = measured_states(&[&cubic, &low]);
    assert_eq!(table.unchecked().unwrap().len(), 5 * 4);
    try_centres(&mut table, &[&cubic, &low]);
    assert!(table.misses().is_empty());
    assert!(table.passes().unwrap());
}

#[test]
fn surface_table_with_unchecked_centres_cannot_pass() {
    let table = measured_states(&[&cubic]);
    assert!(table.passes().is_err());
    let mut table = measured_states(&[&cubic]);
    let centres = table.unchecked().unwrap();
    table.start_check(centres);
    assert!(table.judge().is_err(), "a centre without trials must not be judged");
}

#[test]
fn surface_table_missing_a_measured_value_fails() {
    let mut table = SurfaceTable::new(1);
    for clock in MEASURED_CLOCKS {
        for data in &MEASURED_DATA[..4] {
            table.record(0, clock, *data, cubic(clock, *data)).unwrap();
        }
    }
    assert!(table.written().is_err());
    assert!(table.record(0, 0.1e-9, 0.1e-9, f64::NAN).is_err());
    assert!(table.record(2, 0.1e-9, 0.1e-9, 1e-12).is_err());
}

// The second state's truth bulges between the measured points of one cell
// of its grid, so its fit misses there and the first state's does not.
fn bulge(x: f64, y: f64) -> f64 {
    let (u, v) = ((x / 0.23e-9).ln(), (y / 0.23e-9).ln());
    cubic(x, y) - 10.0 * PS + 14.0 * PS * (-(u * u + v * v) / 0.08).exp()
}

#[test]
fn missed_centre_becomes_measured_indices_of_the_state_that_missed() {
    for order in [false, true] {
        let truths: Vec<&dyn Fn(f64, f64) -> f64> = if order { vec![&bulge, &cubic] } else { vec![&cubic, &bulge] };
        let bulging = usize::from(!order);
        let mut table = measured_states(&truths);
        try_centres(&mut table, &truths);
        let misses = table.misses();
        assert!(!misses.is_empty(), "order {order}");
        bisect_misses(&mut table, &truths);
        let worst = table.misses()[0];
        assert!(worst.error().unwrap() > worst.allowed);

        let points = table.refine(surface::Caps::CI).unwrap();
        // only the bulging state gains indices, within 2 an axis
        assert_eq!(points.len(), 1, "order {order}");
        assert_eq!(points[0].0, bulging);
        let grid = &table.states[bulging];
        assert!(grid.clocks.len() > 6 && grid.clocks.len() <= 8);
        assert!(grid.data.len() > 5 && grid.data.len() <= 7);
        assert_eq!(table.states[1 - bulging].clocks.len(), 6);
        assert!(grid.clocks.iter().any(|x| (x - worst.clock).abs() < 1e-20));
        // new points come with the state's fit before refinement
        for ((clock, data), predicted) in &points[0].1 {
            assert!(predicted.is_finite() && !grid.values.contains_key(&(clock.to_bits(), data.to_bits())));
        }
        assert_eq!(table.rounds, 1);
        assert!(table.centres.is_empty());
    }
}

#[test]
fn refinement_at_its_caps_leaves_the_miss() {
    let truths: Vec<&dyn Fn(f64, f64) -> f64> = vec![&bulge];
    let mut table = measured_states(&truths);
    try_centres(&mut table, &truths);
    bisect_misses(&mut table, &truths);
    // caps already reached: nothing is added and the table misses
    let caps = surface::Caps { clocks: 6, data: 5 };
    assert!(table.refine(caps).unwrap().is_empty());
    assert_eq!(table.rounds, 0);
    assert!(!table.passes().unwrap());
}

#[test]
fn missed_centre_takes_the_larger_bisected_state() {
    let low = |x: f64, y: f64| bulge(x, y) - 20.0 * PS;
    for truths in [vec![&bulge as &dyn Fn(f64, f64) -> f64, &low], vec![&low as &dyn Fn(f64, f64) -> f64, &bulge]] {
        let mut table = measured_states(&truths);
        try_centres(&mut table, &truths);
        bisect_misses(&mut table, &truths);
        for centre in table.misses() {
            assert_eq!(centre.measured.unwrap(), bulge(centre.clock, centre.data));
        }
    }
}

#[test]
fn settling_without_every_state_bisected_fails() {
    let truths: Vec<&dyn Fn(f64, f64) -> f64> = vec![&cubic, &bulge];
    let mut table = measured_states(&truths);
    try_centres(&mut table, &truths);
    let centre = table.to_bisect()[0];
    table.record(1, centre.clock, centre.data, bulge(centre.clock, centre.data)).unwrap();
    assert!(table.settle().is_err());
}

// ---------------------------------------------------------------------------
// A fitted value at an inserted index against a direct bisection
// ---------------------------------------------------------------------------

// The dense SCD hold table of sdfxtp_1 (SCE high, D low) holds direct
// bisections on 9 geometric slews, and the measured grid's indices lie on
// them. The written grid of its 6 by 5 subset inserts log midpoints, which
// are dense points too, so the fitted fall value at clock 0.0655 ns and data
// 0.2291 ns is compared with the bisection there. The rise table and the
// other side state (D high), bisected now by the product's own search, lie
// outside the allowed error, so a value taken from either would fail.
#[test]
fn fitted_value_at_an_inserted_index_matches_a_direct_bisection() {
    let path = crate::root().join("tests/cases/surfaces/sdfxtp_1_SCD_hold_rising.json");
    let dense = paceline::study::StudyTable::load(&path).unwrap();
    assert_eq!(dense.side, [("D".to_string(), false), ("SCE".to_string(), true)].into_iter().collect());
    let near = |axis: &[f64], value: f64| axis.iter().position(|index| (index / value - 1.0).abs() < 0.01).unwrap();
    let fall = dense.table("fall_constraint").unwrap();
    let rise = dense.table("rise_constraint").unwrap();
    let clocks: Vec<usize> = MEASURED_CLOCKS.iter().map(|value| near(&fall.index_1, *value)).collect();
    let data: Vec<usize> = MEASURED_DATA.iter().map(|value| near(&fall.index_2, *value)).collect();
    let subset = Table {
        index_1: clocks.iter().map(|i| fall.index_1[*i]).collect(),
        index_2: data.iter().map(|j| fall.index_2[*j]).collect(),
        values: clocks.iter().map(|i| data.iter().map(|j| fall.values[*i][*j]).collect()).collect(),
    };
    let written = surface::written(&[Surface::fit(&subset).unwrap()]).unwrap().table;

    // dense indices 3 and 5, inserted between measured ones on both axes
    let (clock, slew) = (fall.index_1[3], fall.index_2[5]);
    assert!(!clocks.contains(&3) && !data.contains(&5));
    let at = |axis: &[f64], value: f64| axis.iter().position(|index| (index / value - 1.0).abs() < 1e-9).expect("an inserted index");
    let fitted = written.values[at(&written.index_1, clock)][at(&written.index_2, slew)];
    let direct = fall.values[3][5];
    let allowed = surface::allowed(direct).unwrap();
    assert!((fitted - direct).abs() <= allowed, "fitted {:.2} ps against {:.2} ps", fitted / PS, direct / PS);
    assert!((fitted - rise.values[3][5]).abs() > 4.0 * allowed, "rise {:.2} ps", rise.values[3][5] / PS);

    let bench = kit_bench::bench("sdfxtp_1", "tt_025C_1v80", "surface-state").unwrap();
    let described = bench.spec.constraints.iter().find(|arc| arc.pin == "SCD").unwrap();
    let other = [("D".to_string(), true), ("SCE".to_string(), true)].into_iter().collect();
    let side = described.side_states().iter().position(|state| *state == other).unwrap();
    let table = ConstraintTable::new(Check::Hold, false, &[clock], &[slew]);
    let (results, _) = constraint::run(&bench.setup, &bench.spec, &bench.cell_deck, &described.variant(side).unwrap(), &[table], "other_state").unwrap();
    let high = results.into_iter().next().unwrap().unwrap().values[0][0];
    std::fs::remove_dir_all(&bench.folder).ok();
    assert!((fitted - high).abs() > allowed, "D high {:.2} ps against the fit {:.2} ps", high / PS, fitted / PS);
}
