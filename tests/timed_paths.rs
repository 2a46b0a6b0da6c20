// ---------------------------------------------------------------------------
// timed_paths.rs  the timed-path gate: OpenSTA stage delays against ngspice
// ---------------------------------------------------------------------------

use paceline::stages::{Edge, StageDelay, TIMED_PATH_LIMIT, compare};

fn delay(stage: usize, edge: Edge, ps: f64) -> StageDelay {
    StageDelay { stage, edge, delay: ps * 1e-12 }
}

// ngspice delays of two stages, both edges, all different
fn measured() -> Vec<StageDelay> {
    vec![delay(1, Edge::Rise, 500.0), delay(1, Edge::Fall, 520.0), delay(2, Edge::Rise, 610.0), delay(2, Edge::Fall, 640.0)]
}

#[test]
fn errors_are_relative_to_ngspice_with_their_sign() {
    let sta = vec![delay(1, Edge::Rise, 510.0), delay(1, Edge::Fall, 520.0), delay(2, Edge::Rise, 600.0), delay(2, Edge::Fall, 640.0)];
    let comparison = compare(&sta, &measured()).unwrap();
    assert!(comparison.passed);
    let first = comparison.rows[0];
    assert_eq!((first.stage, first.edge), (1, Edge::Rise));
    assert!((first.error - 0.02).abs() < 1e-12, "{first:?}");
    let third = comparison.rows[2];
    assert!((third.error - (-10.0 / 610.0)).abs() < 1e-12, "{third:?}");
    // the worst is the larger in size, 2 % against 1.64 %
    assert_eq!((comparison.worst.stage, comparison.worst.edge), (1, Edge::Rise));
}

#[test]
fn worst_is_picked_in_both_orders() {
    // stage 1 rise 3 % over, stage 2 fall 4 % under: the second is worst
    let sta = vec![delay(1, Edge::Rise, 515.0), delay(1, Edge::Fall, 520.0), delay(2, Edge::Rise, 610.0), delay(2, Edge::Fall, 614.4)];
    let worst = compare(&sta, &measured()).unwrap().worst;
    assert_eq!((worst.stage, worst.edge), (2, Edge::Fall));
    // and the other way about: stage 1 rise 4 %, stage 2 fall 3 %
    let sta = vec![delay(1, Edge::Rise, 520.0), delay(1, Edge::Fall, 520.0), delay(2, Edge::Rise, 610.0), delay(2, Edge::Fall, 620.8)];
    let worst = compare(&sta, &measured()).unwrap().worst;
    assert_eq!((worst.stage, worst.edge), (1, Edge::Rise));
    // the order of the rows given does not matter
    let mut reversed = sta.clone();
    reversed.reverse();
    let mut ngspice = measured();
    ngspice.reverse();
    assert_eq!(compare(&reversed, &ngspice).unwrap().worst, worst);
}

#[test]
fn a_stage_just_past_ten_percent_fails() {
    // 10 % of 640 ps is 64 ps
    for (sta_ps, passes) in [(704.0, true), (704.1, false), (576.0, true), (575.9, false)] {
        let sta = vec![delay(1, Edge::Rise, 500.0), delay(1, Edge::Fall, 520.0), delay(2, Edge::Rise, 610.0), delay(2, Edge::Fall, sta_ps)];
        let comparison = compare(&sta, &measured()).unwrap();
        assert_eq!(comparison.passed, passes, "{sta_ps} ps against 640 ps, {:?}", comparison.worst);
        assert_eq!((comparison.worst.stage, comparison.worst.edge), (2, Edge::Fall));
    }
    assert_eq!(TIMED_PATH_LIMIT, 0.10);
}

#[test]
fn missing_repeated_and_garbled_delays_fail() {
    let sta = measured();
    let fails = |sta: &[StageDelay], ngspice: &[StageDelay], says: &str| {
        let error = format!("{:#}", compare(sta, ngspice).unwrap_err());
        assert!(error.contains(says), "{error}");
    };
    fails(&sta[..3], &measured(), "OpenSTA gives no delay for stage 2 fall");
    fails(&sta, &measured()[..3], "ngspice gives no delay for stage 2 fall");
    let mut repeated = sta.clone();
    repeated[1] = delay(1, Edge::Rise, 520.0);
    fails(&repeated, &measured(), "OpenSTA gives stage 1 rise more than once");
    let mut garbled = measured();
    garbled[2].delay = f64::NAN;
    fails(&sta, &garbled, "ngspice stage 2 rise delay NaN is not finite");
    garbled[2].delay = 0.0;
    fails(&sta, &garbled, "is not positive");
    fails(&[], &measured(), "OpenSTA gives no stage delay");
}
