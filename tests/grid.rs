// ---------------------------------------------------------------------------
// grid.rs  tests of table indices, error bounds and refinement
// ---------------------------------------------------------------------------

use paceline::measure::grid::{
    ARC_BOUND, Bound, Centre, CentreError, centre_errors, geometric, insert, midpoints, worst,
};
use paceline::results::Table;

fn square(values: [[f64; 2]; 2]) -> Table {
    Table {
        index_1: vec![10e-12, 30e-12],
        index_2: vec![1e-15, 5e-15],
        values: values.iter().map(|row| row.to_vec()).collect(),
    }
}

fn centre(measured: f64) -> Centre {
    Centre {
        i: 0,
        j: 0,
        x: 20e-12,
        y: 3e-15,
        measured,
    }
}

fn error_with_ratio(i: usize, ratio: f64) -> CentreError {
    CentreError {
        centre: Centre {
            i,
            j: 0,
            x: 0.0,
            y: 0.0,
            measured: 1.0,
        },
        interpolated: 1.0,
        error: 0.0,
        ratio,
    }
}

// ---------------------------------------------------------------------------
// Geometric indices
// ---------------------------------------------------------------------------

#[test]
fn geometric_ends_exact_and_ratio_constant() {
    for (low, high, count) in [(1e-12, 1e-9, 4), (0.0005, 0.075, 7), (0.01, 1.5, 2)] {
        let values = geometric(low, high, count).unwrap();
        assert_eq!(values.len(), count);
        assert_eq!(values[0], low);
        assert_eq!(values[count - 1], high);

        let ratio = (high / low).powf(1.0 / (count - 1) as f64);
        for pair in values.windows(2) {
            assert!(
                (pair[1] / pair[0] - ratio).abs() <= 1e-12 * ratio,
                "{values:?}"
            );
        }
    }
}

#[test]
fn geometric_bad_arguments_fail() {
    for (low, high, count) in [
        (0.0, 1.0, 4),
        (-1.0, 1.0, 4),
        (1.0, 1.0, 4),
        (2.0, 1.0, 4),
        (1.0, 2.0, 1),
        (1.0, 2.0, 0),
        (f64::NAN, 2.0, 4),
        (1.0, f64::NAN, 4),
    ] {
        assert!(
            geometric(low, high, count).is_err(),
            "({low}, {high}, {count})"
        );
    }
}

#[test]
fn geometric_infinite_high_fails() {
    assert!(geometric(1.0, f64::INFINITY, 3).is_err());
}

#[test]
fn midpoints_of_each_interval() {
    assert_eq!(midpoints(&[1.0, 2.0, 4.0, 8.0]), [1.5, 3.0, 6.0]);
    assert!(midpoints(&[1.0]).is_empty());
}

// ---------------------------------------------------------------------------
// Bounds
// ---------------------------------------------------------------------------

#[test]
fn bound_fraction_wins_on_large_value() {
    // 5 % of 100 ps is 5 ps, above the 2 ps floor
    assert!((ARC_BOUND.allows(100e-12) - 5e-12).abs() <= 1e-24);
    assert!((ARC_BOUND.allows(-100e-12) - 5e-12).abs() <= 1e-24);
}

#[test]
fn bound_absolute_wins_on_small_value() {
    // 5 % of 10 ps is 0.5 ps, below the 2 ps floor
    assert_eq!(ARC_BOUND.allows(10e-12), 2e-12);
    assert_eq!(ARC_BOUND.allows(0.0), 2e-12);
}

#[test]
fn bound_crossover_just_either_side() {
    // the two terms meet at 40 ps
    assert_eq!(ARC_BOUND.allows(39.9e-12), 2e-12);
    assert!(ARC_BOUND.allows(40.1e-12) > 2e-12);
}

#[test]
fn bound_half() {
    let half = ARC_BOUND.half();
    assert_eq!(
        half,
        Bound {
            fraction: 0.025,
            absolute: 1e-12
        }
    );
    assert!((half.allows(100e-12) - 2.5e-12).abs() <= 1e-24);
    assert_eq!(half.allows(10e-12), 1e-12);
}

// ---------------------------------------------------------------------------
// Centre errors
// ---------------------------------------------------------------------------

// Half of the arc bound applies at the centres. Measured values sit just
// either side of it, above and below the interpolated value.
#[test]
fn centre_error_fraction_bound() {
    let table = square([[80e-12, 100e-12], [110e-12, 130e-12]]);
    let interpolated = 0.25 * (80e-12 + 100e-12 + 110e-12 + 130e-12);
    let half = ARC_BOUND.half();
    let cases = [
        (interpolated / (1.0 - half.fraction) * (1.0 + 1e-6), true),
        (interpolated / (1.0 - half.fraction) * (1.0 - 1e-6), false),
        (interpolated / (1.0 + half.fraction) * (1.0 - 1e-6), true),
        (interpolated / (1.0 + half.fraction) * (1.0 + 1e-6), false),
    ];
    for (measured, miss) in cases {
        let errors = centre_errors(&table, &[centre(measured)], half).unwrap();
        let found = errors[0];
        assert!((found.interpolated - interpolated).abs() <= 1e-9 * interpolated);
        assert!((found.error - (measured - interpolated).abs()).abs() <= 1e-9 * found.error);
        assert_eq!(
            found.ratio > 1.0,
            miss,
            "measured {measured:e} ratio {}",
            found.ratio
        );
    }
}

#[test]
fn centre_error_absolute_bound() {
    let table = square([[8e-12, 10e-12], [11e-12, 13e-12]]);
    let interpolated = 0.25 * (8e-12 + 10e-12 + 11e-12 + 13e-12);
    let half = ARC_BOUND.half();
    let cases = [
        (interpolated + half.absolute * (1.0 + 1e-6), true),
        (interpolated + half.absolute * (1.0 - 1e-6), false),
        (interpolated - half.absolute * (1.0 + 1e-6), true),
        (interpolated - half.absolute * (1.0 - 1e-6), false),
    ];
    for (measured, miss) in cases {
        let errors = centre_errors(&table, &[centre(measured)], half).unwrap();
        assert_eq!(
            errors[0].ratio > 1.0,
            miss,
            "measured {measured:e} ratio {}",
            errors[0].ratio
        );
    }
}

#[test]
fn centre_error_bad_centre_fails() {
    let table = square([[8e-12, 10e-12], [11e-12, 13e-12]]);
    assert!(centre_errors(&table, &[centre(f64::NAN)], ARC_BOUND).is_err());
    assert!(centre_errors(&table, &[centre(f64::INFINITY)], ARC_BOUND).is_err());

    let outside = Centre {
        x: 40e-12,
        ..centre(10e-12)
    };
    assert!(centre_errors(&table, &[outside], ARC_BOUND).is_err());
}

#[test]
fn worst_picks_larger_ratio_in_either_order() {
    let (small, large) = (error_with_ratio(0, 0.5), error_with_ratio(1, 1.5));
    assert_eq!(worst(&[small, large]).unwrap().centre.i, 1);
    assert_eq!(worst(&[large, small]).unwrap().centre.i, 1);
    assert_eq!(worst(&[small, large, small]).unwrap().centre.i, 1);
}

#[test]
fn worst_tie_keeps_first() {
    let (first, second) = (error_with_ratio(0, 0.8), error_with_ratio(1, 0.8));
    assert_eq!(worst(&[first, second]).unwrap().centre.i, 0);
}

#[test]
fn worst_of_nothing_is_none() {
    assert_eq!(worst(&[]), None);
}

// ---------------------------------------------------------------------------
// Refinement
// ---------------------------------------------------------------------------

#[test]
fn insert_keeps_order() {
    let axis = [1.0, 2.0, 4.0, 8.0];
    assert_eq!(insert(&axis, &[2, 0], 6), [1.0, 1.5, 2.0, 4.0, 6.0, 8.0]);
    assert_eq!(insert(&axis, &[], 6), axis);
}

#[test]
fn insert_respects_limit() {
    let axis = [1.0, 2.0, 4.0, 8.0];

    // worst interval first, so the limit drops the later ones
    assert_eq!(insert(&axis, &[2, 0, 1], 5), [1.0, 2.0, 4.0, 6.0, 8.0]);
    assert_eq!(insert(&axis, &[2, 0, 1], 6), [1.0, 1.5, 2.0, 4.0, 6.0, 8.0]);
    assert_eq!(
        insert(&axis, &[2, 0, 1], 7),
        [1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0]
    );
    assert_eq!(insert(&axis, &[2, 0, 1], 4), axis);
}

#[test]
fn insert_adds_no_duplicates() {
    let axis = [1.0, 2.0, 4.0, 8.0];
    assert_eq!(insert(&axis, &[1, 1, 1], 7), [1.0, 2.0, 3.0, 4.0, 8.0]);
}

#[test]
#[should_panic]
fn insert_interval_past_axis_fails() {
    insert(&[1.0, 2.0, 4.0], &[2], 5);
}
