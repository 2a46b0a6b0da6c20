// ---------------------------------------------------------------------------
// bisect.rs  tests of the offset bisection and its replay
// ---------------------------------------------------------------------------

use anyhow::Result;

use paceline::measure::bisect::{
    Bracket, HALVINGS_PER_WIDENING, MAX_WIDENINGS, Search, Trial, WIDEN_FACTOR, replay, run,
};

// ---------------------------------------------------------------------------
// Oracles and helpers
// ---------------------------------------------------------------------------

// passes at and above the boundary
fn above(boundary: f64) -> impl FnMut(f64) -> Result<bool> {
    move |offset| Ok(offset >= boundary)
}

// passes at and below the boundary
fn below(boundary: f64) -> impl FnMut(f64) -> Result<bool> {
    move |offset| Ok(offset <= boundary)
}

// Same loop as run(), but the search is kept so its state can be read.
fn drive(
    bracket: Bracket,
    mut oracle: impl FnMut(f64) -> Result<bool>,
) -> Result<(Search, Vec<Trial>)> {
    let mut search = Search::new(bracket)?;
    let mut trials = Vec::new();
    while let Some(offset) = search.next_offset() {
        let pass = oracle(offset)?;
        trials.push(Trial { offset, pass });
        search.record(pass)?;
    }
    Ok((search, trials))
}

fn resolution(bracket: Bracket) -> f64 {
    (bracket.pass - bracket.fail).abs() / 2f64.powi(bracket.halvings as i32)
}

// ends of the bracket after `count` widenings
fn widened(bracket: Bracket, count: u32) -> (f64, f64) {
    let centre = 0.5 * (bracket.pass + bracket.fail);
    let scale = WIDEN_FACTOR.powi(count as i32);
    (
        centre + scale * (bracket.pass - centre),
        centre + scale * (bracket.fail - centre),
    )
}

// ngspice prints vectors with numdgt=12
fn printed(value: f64) -> f64 {
    format!("{value:.11e}").parse().unwrap()
}

const SETUP: Bracket = Bracket {
    pass: 1.5e-9,
    fail: -0.5e-9,
    halvings: 13,
};
const MIRRORED: Bracket = Bracket {
    pass: -1.0e-9,
    fail: 0.6e-9,
    halvings: 13,
};
const UNIT: Bracket = Bracket {
    pass: 1.0,
    fail: 0.0,
    halvings: 4,
};

// ---------------------------------------------------------------------------
// Convergence
// ---------------------------------------------------------------------------

#[test]
fn pass_end_above_converges_on_passing_side() {
    let boundary = 0.3137e-9;
    let (value, trials) = run(SETUP, above(boundary)).unwrap();

    assert!(
        value >= boundary,
        "{value:e} is on the failing side of {boundary:e}"
    );
    assert!(
        value - boundary <= resolution(SETUP),
        "{value:e} is not within resolution"
    );
    assert!(above(boundary)(value).unwrap());
    assert_eq!(trials.len(), 2 + SETUP.halvings as usize);

    // result is the nearest passing trial, one resolution from the nearest fail
    let nearest_pass = trials
        .iter()
        .filter(|trial| trial.pass)
        .map(|trial| trial.offset)
        .fold(f64::INFINITY, f64::min);
    let nearest_fail = trials
        .iter()
        .filter(|trial| !trial.pass)
        .map(|trial| trial.offset)
        .fold(f64::NEG_INFINITY, f64::max);
    assert_eq!(value, nearest_pass);
    assert!((value - nearest_fail - resolution(SETUP)).abs() <= 1e-9 * resolution(SETUP));
}

#[test]
fn pass_end_below_converges_on_passing_side() {
    let boundary = 0.4e-9;
    let (value, trials) = run(MIRRORED, below(boundary)).unwrap();

    assert!(
        value <= boundary,
        "{value:e} is on the failing side of {boundary:e}"
    );
    assert!(
        boundary - value <= resolution(MIRRORED),
        "{value:e} is not within resolution"
    );
    assert!(below(boundary)(value).unwrap());
    assert_eq!(trials.len(), 2 + MIRRORED.halvings as usize);

    let nearest_pass = trials
        .iter()
        .filter(|trial| trial.pass)
        .map(|trial| trial.offset)
        .fold(f64::NEG_INFINITY, f64::max);
    let nearest_fail = trials
        .iter()
        .filter(|trial| !trial.pass)
        .map(|trial| trial.offset)
        .fold(f64::INFINITY, f64::min);
    assert_eq!(value, nearest_pass);
    assert!((nearest_fail - value - resolution(MIRRORED)).abs() <= 1e-9 * resolution(MIRRORED));
}

#[test]
fn end_checks_come_first() {
    let (_, trials) = run(SETUP, above(0.0)).unwrap();
    assert_eq!(
        trials[0],
        Trial {
            offset: SETUP.pass,
            pass: true
        }
    );
    assert_eq!(
        trials[1],
        Trial {
            offset: SETUP.fail,
            pass: false
        }
    );
    assert_eq!(trials[2].offset, 0.5 * (SETUP.pass + SETUP.fail));
}

#[test]
fn trial_count_is_end_checks_plus_halvings() {
    for halvings in 0..8 {
        let bracket = Bracket { halvings, ..UNIT };
        let (search, trials) = drive(bracket, above(0.37)).unwrap();
        assert_eq!(trials.len(), 2 + halvings as usize, "{halvings} halvings");
        assert_eq!(search.widenings(), 0);
        assert!((search.width() - resolution(bracket)).abs() <= 1e-12);
    }
}

#[test]
fn zero_halvings_stops_after_end_checks() {
    let bracket = Bracket {
        halvings: 0,
        ..UNIT
    };
    let (search, trials) = drive(bracket, above(0.5)).unwrap();
    assert_eq!(trials.len(), 2);
    assert_eq!(search.next_offset(), None);
    assert_eq!(search.result().unwrap(), bracket.pass);
}

#[test]
fn boundary_on_pass_end_converges_there() {
    let (value, _) = run(UNIT, above(UNIT.pass)).unwrap();
    assert_eq!(value, UNIT.pass);
}

// ---------------------------------------------------------------------------
// Widening
// ---------------------------------------------------------------------------

#[test]
fn one_widening_from_fail_end() {
    // fail end passes, so the bracket widens once about its centre
    let (search, trials) = drive(UNIT, above(-0.9)).unwrap();
    let (pass_end, fail_end) = widened(UNIT, 1);

    assert_eq!(search.widenings(), 1);
    assert_eq!(
        trials[0],
        Trial {
            offset: UNIT.pass,
            pass: true
        }
    );
    assert_eq!(
        trials[1],
        Trial {
            offset: UNIT.fail,
            pass: true
        }
    );
    assert_eq!(
        trials[2],
        Trial {
            offset: pass_end,
            pass: true
        }
    );
    assert_eq!(
        trials[3],
        Trial {
            offset: fail_end,
            pass: false
        }
    );

    // four times as wide, same centre
    let width = (trials[2].offset - trials[3].offset).abs();
    assert_eq!(width, WIDEN_FACTOR * (UNIT.pass - UNIT.fail).abs());
    assert_eq!(
        0.5 * (trials[2].offset + trials[3].offset),
        0.5 * (UNIT.pass + UNIT.fail)
    );

    // two more halvings keep the resolution
    let halvings = UNIT.halvings + HALVINGS_PER_WIDENING;
    assert_eq!(trials.len(), 2 + 2 + halvings as usize);
    assert!((search.width() - resolution(UNIT)).abs() <= 1e-12);
}

#[test]
fn one_widening_from_pass_end() {
    // pass end fails, so the search widens after a single trial
    let (search, trials) = drive(UNIT, above(1.2)).unwrap();
    let (pass_end, fail_end) = widened(UNIT, 1);

    assert_eq!(search.widenings(), 1);
    assert_eq!(
        trials[0],
        Trial {
            offset: UNIT.pass,
            pass: false
        }
    );
    assert_eq!(
        trials[1],
        Trial {
            offset: pass_end,
            pass: true
        }
    );
    assert_eq!(
        trials[2],
        Trial {
            offset: fail_end,
            pass: false
        }
    );
    let halvings = UNIT.halvings + HALVINGS_PER_WIDENING;
    assert_eq!(trials.len(), 1 + 2 + halvings as usize);

    let value = search.result().unwrap();
    assert!(value >= 1.2 && value - 1.2 <= resolution(UNIT));
}

#[test]
fn boundary_just_inside_last_widening_on_fail_side() {
    let (_, fail_end) = widened(UNIT, MAX_WIDENINGS);
    let boundary = fail_end + 0.01;
    let (search, _) = drive(UNIT, above(boundary)).unwrap();

    assert_eq!(search.widenings(), MAX_WIDENINGS);
    let value = search.result().unwrap();
    assert!(value >= boundary && value - boundary <= resolution(UNIT));
}

#[test]
fn boundary_just_past_last_widening_on_fail_side() {
    let (_, fail_end) = widened(UNIT, MAX_WIDENINGS);
    assert!(run(UNIT, above(fail_end - 0.01)).is_err());
}

#[test]
fn boundary_just_inside_last_widening_on_pass_side() {
    let (pass_end, _) = widened(UNIT, MAX_WIDENINGS);
    let boundary = pass_end - 0.01;
    let (search, _) = drive(UNIT, above(boundary)).unwrap();

    assert_eq!(search.widenings(), MAX_WIDENINGS);
    let value = search.result().unwrap();
    assert!(value >= boundary && value - boundary <= resolution(UNIT));
}

#[test]
fn boundary_just_past_last_widening_on_pass_side() {
    let (pass_end, _) = widened(UNIT, MAX_WIDENINGS);
    assert!(run(UNIT, above(pass_end + 0.01)).is_err());
}

#[test]
fn boundary_far_outside_never_brackets() {
    for boundary in [-1e3, 1e3] {
        let mut calls = 0;
        let result = run(UNIT, |offset| {
            calls += 1;
            Ok(offset >= boundary)
        });
        let error = format!("{:#}", result.unwrap_err());
        assert!(error.contains("widenings"), "{error}");
        assert!(calls <= 2 * (MAX_WIDENINGS as usize + 1));
    }
}

// ---------------------------------------------------------------------------
// Bad brackets and misuse
// ---------------------------------------------------------------------------

#[test]
fn empty_bracket_fails() {
    assert!(
        Search::new(Bracket {
            pass: 1e-9,
            fail: 1e-9,
            halvings: 4
        })
        .is_err()
    );
}

#[test]
fn non_finite_bracket_fails() {
    for (pass, fail) in [
        (f64::NAN, 0.0),
        (0.0, f64::NAN),
        (f64::INFINITY, 0.0),
        (0.0, f64::NEG_INFINITY),
    ] {
        let bracket = Bracket {
            pass,
            fail,
            halvings: 4,
        };
        assert!(Search::new(bracket).is_err(), "{bracket:?}");
        assert!(run(bracket, above(0.0)).is_err(), "{bracket:?}");
    }
}

#[test]
fn record_after_convergence_fails() {
    let (mut search, _) = drive(UNIT, above(0.5)).unwrap();
    assert!(search.record(true).is_err());
}

#[test]
fn result_before_convergence_fails() {
    let mut search = Search::new(UNIT).unwrap();
    assert!(search.result().is_err());
    search.record(true).unwrap();
    assert!(search.result().is_err());
}

#[test]
fn oracle_error_stops_the_run() {
    let result = run(UNIT, |_| anyhow::bail!("transient ended early"));
    assert!(result.is_err());
}

// ---------------------------------------------------------------------------
// Replay
// ---------------------------------------------------------------------------

fn setup_log() -> (f64, Vec<Trial>) {
    run(SETUP, above(0.3137e-9)).unwrap()
}

#[test]
fn replay_gives_run_value() {
    let (value, trials) = setup_log();
    assert_eq!(replay(SETUP, &trials).unwrap(), value);

    let (value, trials) = run(MIRRORED, below(0.4e-9)).unwrap();
    assert_eq!(replay(MIRRORED, &trials).unwrap(), value);
}

#[test]
fn replay_after_widening_gives_run_value() {
    let (value, trials) = run(UNIT, above(-7.0)).unwrap();
    assert_eq!(replay(UNIT, &trials).unwrap(), value);
}

#[test]
fn replay_accepts_twelve_digit_offsets() {
    let (value, trials) = setup_log();
    let rounded: Vec<Trial> = trials
        .iter()
        .map(|trial| Trial {
            offset: printed(trial.offset),
            ..*trial
        })
        .collect();
    assert_eq!(replay(SETUP, &rounded).unwrap(), value);
}

#[test]
fn replay_rejects_offset_just_past_tolerance() {
    // first trial: tolerance is 1e-6 of the larger of the offset and the width
    let (_, trials) = setup_log();
    let tolerance = 1e-6 * SETUP.pass.abs().max((SETUP.pass - SETUP.fail).abs());

    let mut inside = trials.clone();
    inside[0].offset += 0.5 * tolerance;
    assert!(replay(SETUP, &inside).is_ok());

    let mut past = trials.clone();
    past[0].offset += 2.0 * tolerance;
    assert!(replay(SETUP, &past).is_err());
}

#[test]
fn replay_rejects_offset_altered_mid_log() {
    let (_, trials) = setup_log();
    let mut altered = trials.clone();
    altered[6].offset += 1e-12;
    assert!(replay(SETUP, &altered).is_err());
}

#[test]
fn replay_rejects_short_log() {
    let (_, trials) = setup_log();
    assert!(replay(SETUP, &trials[..trials.len() - 1]).is_err());
    assert!(replay(SETUP, &[]).is_err());
}

#[test]
fn replay_rejects_extra_trial() {
    let (value, mut trials) = setup_log();
    trials.push(Trial {
        offset: value,
        pass: true,
    });
    assert!(replay(SETUP, &trials).is_err());
}

#[test]
fn replay_rejects_wrong_bracket() {
    let (_, trials) = setup_log();
    let other = Bracket {
        halvings: SETUP.halvings + 1,
        ..SETUP
    };
    assert!(replay(other, &trials).is_err());
    let shifted = Bracket {
        pass: SETUP.pass + 1e-12,
        ..SETUP
    };
    assert!(replay(shifted, &trials).is_err());
}

#[test]
fn replay_with_flipped_flag_differs_or_fails() {
    let (value, trials) = setup_log();
    for position in 0..trials.len() {
        let mut flipped = trials.clone();
        flipped[position].pass = !flipped[position].pass;
        if let Ok(other) = replay(SETUP, &flipped) {
            assert_ne!(other, value, "flag {position} flipped");
        }
    }

    // mid-log the next offset moves, so the log no longer matches
    let mut flipped = trials.clone();
    flipped[5].pass = !flipped[5].pass;
    assert!(replay(SETUP, &flipped).is_err());

    // on the last trial the log still matches, but ends elsewhere
    let mut flipped = trials.clone();
    let last = flipped.len() - 1;
    flipped[last].pass = !flipped[last].pass;
    assert_ne!(replay(SETUP, &flipped).unwrap(), value);
}

// ---------------------------------------------------------------------------
// Warm brackets
// ---------------------------------------------------------------------------

use paceline::measure::bisect::{WARM_HALF_WIDTH, WARM_HALVINGS, extrapolation, predict, warm};
use paceline::measure::grid::geometric;

const PICO: f64 = 1e-12;

#[test]
fn extrapolation_is_one_on_geometric_axis() {
    // ratios that divide exactly
    for axis in [[1.0, 2.0, 4.0, 8.0], [1.0, 10.0, 100.0, 1000.0], [0.01e-9, 0.02e-9, 0.04e-9, 0.08e-9]] {
        for column in 2..4 {
            assert_eq!(extrapolation(&axis, column).unwrap(), 1.0, "{axis:?} column {column}");
        }
    }

    // the table grid, whose ratio is rounded
    let axis = geometric(0.01e-9, 1.5e-9, 4).unwrap();
    for column in 2..4 {
        let k = extrapolation(&axis, column).unwrap();
        assert!((k - 1.0).abs() <= 1e-12, "column {column}: {k}");
    }
}

#[test]
fn extrapolation_on_uneven_axis() {
    let axis = [1.0, 2.0, 8.0, 16.0];
    assert!((extrapolation(&axis, 2).unwrap() - 2.0).abs() <= 1e-15);
    assert!((extrapolation(&axis, 3).unwrap() - 0.5).abs() <= 1e-15);

    // ln(5/3) / ln 3
    let axis = [0.01e-9, 0.03e-9, 0.05e-9];
    assert!((extrapolation(&axis, 2).unwrap() - 0.464973520718).abs() <= 1e-11);
}

#[test]
fn extrapolation_needs_two_columns_before() {
    let axis = [1.0, 2.0, 4.0, 8.0];
    for column in [0, 1, 4, 5] {
        assert!(extrapolation(&axis, column).is_err(), "column {column}");
    }
    assert!(extrapolation(&[], 2).is_err());
}

#[test]
fn extrapolation_rejects_bad_axis() {
    for axis in [
        [1.0, 1.0, 2.0],
        [1.0, 2.0, 2.0],
        [2.0, 1.0, 3.0],
        [3.0, 2.0, 1.0],
        [0.0, 1.0, 2.0],
        [-1.0, 1.0, 2.0],
        [1.0, 2.0, f64::INFINITY],
        [1.0, 2.0, f64::NAN],
        [f64::NAN, 1.0, 2.0],
    ] {
        assert!(extrapolation(&axis, 2).is_err(), "{axis:?}");
    }
}

#[test]
fn predict_column_one_is_neighbour() {
    let axis = [1.0, 2.0, 8.0, 16.0];
    assert_eq!(predict(&axis, &[103.0 * PICO], 1).unwrap(), 103.0 * PICO);
    assert_eq!(predict(&axis, &[103.0 * PICO, 90.0 * PICO, 50.0 * PICO], 1).unwrap(), 103.0 * PICO);
}

#[test]
fn predict_column_two_is_line() {
    // k = 2 on the uneven axis, 1 on the geometric one
    let uneven = [1.0, 2.0, 8.0];
    let even = [1.0, 2.0, 4.0];
    for (axis, before, expected) in [
        (uneven, [100.0, 110.0], 130.0),
        (uneven, [110.0, 100.0], 80.0),
        (even, [100.0, 110.0], 120.0),
        (even, [-20.0, -35.0], -50.0),
    ] {
        let found = predict(&axis, &[before[0] * PICO, before[1] * PICO], 2).unwrap();
        assert!((found - expected * PICO).abs() <= 1e-24, "{before:?}: {found:e}");
    }
}

#[test]
fn predict_needs_results_before() {
    let axis = [1.0, 2.0, 4.0, 8.0];
    assert!(predict(&axis, &[100.0 * PICO], 0).is_err());
    assert!(predict(&axis, &[], 1).is_err());
    assert!(predict(&axis, &[100.0 * PICO], 2).is_err());
    assert!(predict(&axis, &[100.0 * PICO, 110.0 * PICO], 3).is_err());
}

#[test]
fn predict_rejects_non_finite_result() {
    let axis = [1.0, 2.0, 4.0, 8.0];
    for bad in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
        assert!(predict(&axis, &[bad], 1).is_err(), "{bad}");
        assert!(predict(&axis, &[bad, 110.0 * PICO], 2).is_err(), "{bad}");
        assert!(predict(&axis, &[100.0 * PICO, bad], 2).is_err(), "{bad}");
    }
}

#[test]
fn warm_bracket_about_prediction() {
    for prediction in [100.0 * PICO, -37.5 * PICO, 0.0] {
        let bracket = warm(prediction).unwrap();
        assert_eq!(bracket.halvings, WARM_HALVINGS);
        assert!((bracket.pass - (prediction + 16.0 * PICO)).abs() <= 1e-24, "{bracket:?}");
        assert!((bracket.fail - (prediction - 16.0 * PICO)).abs() <= 1e-24, "{bracket:?}");
    }
    assert_eq!(WARM_HALF_WIDTH, 16.0 * PICO);

    // 32 ps halved six times
    assert_eq!(2.0 * WARM_HALF_WIDTH / 2f64.powi(WARM_HALVINGS as i32), 0.5 * PICO);
    let bracket = warm(100.0 * PICO).unwrap();
    for boundary in [91.3 * PICO, 45.0 * PICO, 130.0 * PICO] {
        let (search, _) = drive(bracket, above(boundary)).unwrap();
        assert!((search.width() - 0.5 * PICO).abs() <= 1e-9 * PICO, "{boundary:e}: {:e}", search.width());
        let value = search.result().unwrap();
        assert!(value >= boundary && value - boundary <= 0.5 * PICO + 1e-24, "{boundary:e}: {value:e}");
    }
}

#[test]
fn warm_rejects_non_finite_prediction() {
    for prediction in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
        assert!(warm(prediction).is_err(), "{prediction}");
    }
}
