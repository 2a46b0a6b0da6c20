// ---------------------------------------------------------------------------
// packing.rs  delay deck sizes and benchmark figures
// ---------------------------------------------------------------------------

use paceline::flow::{BenchLine, DELAY_DECK, deck_sizes};
use paceline::results::Counts;

// ---------------------------------------------------------------------------
// Deck sizes
// ---------------------------------------------------------------------------

#[test]
fn sizes_sum_to_point_count() {
    for points in 0..=300 {
        let sizes = deck_sizes(points);
        assert_eq!(sizes.iter().sum::<usize>(), points, "{points}: {sizes:?}");
        assert!(sizes.iter().all(|size| *size > 0), "{points}: {sizes:?}");
    }
}

#[test]
fn full_decks_from_deck_size_up() {
    for points in DELAY_DECK..=300 {
        let sizes = deck_sizes(points);
        assert!(sizes.iter().all(|size| *size >= DELAY_DECK), "{points}: {sizes:?}");

        // one deck more would leave a deck short of DELAY_DECK
        assert!(points < (sizes.len() + 1) * DELAY_DECK, "{points}: {sizes:?}");
    }
}

#[test]
fn sizes_differ_by_at_most_one() {
    for points in 1..=300 {
        let sizes = deck_sizes(points);
        let largest = sizes.iter().max().unwrap();
        let smallest = sizes.iter().min().unwrap();
        assert!(largest - smallest <= 1, "{points}: {sizes:?}");
    }
}

#[test]
fn short_pass_in_one_deck() {
    for points in 1..DELAY_DECK {
        assert_eq!(deck_sizes(points), [points]);
    }
}

#[test]
fn empty_pass_makes_no_deck() {
    assert!(deck_sizes(0).is_empty(), "{:?}", deck_sizes(0));
}

#[test]
fn sizes_by_hand() {
    let cases: [(usize, &[usize]); 6] = [
        (63,  &[63]),
        (64,  &[64]),
        (65,  &[65]),
        (127, &[127]),
        (128, &[64, 64]),
        (129, &[65, 64]),
    ];
    for (points, sizes) in cases {
        assert_eq!(deck_sizes(points), sizes, "{points}");
    }
}

// ---------------------------------------------------------------------------
// Benchmark figures
// ---------------------------------------------------------------------------

#[test]
fn bench_line_figures_by_hand() {
    let line = BenchLine {
        work:   "D setup_rising, rise and fall".to_string(),
        points: 32,
        counts: Counts { decks: 1, model_loads: 2, transients: 381, cpu_seconds: 86.46 },
    };

    // 381 / 32, 86.46 / 32, 381 / 2 and (86.46 - 2 * 3.0) / 381
    let figures = [
        ("transients a point", line.transients_a_point(), 11.90625),
        ("cpu a point",        line.cpu_a_point(),        2.701875),
        ("transients a load",  line.transients_a_load(),  190.5),
        ("cpu a transient",    line.cpu_a_transient(3.0), 0.211181102362205),
    ];
    for (name, found, expected) in figures {
        assert!((found - expected).abs() <= 1e-12 * expected, "{name}: {found} against {expected}");
    }
}
