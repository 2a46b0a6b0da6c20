// ---------------------------------------------------------------------------
// progress.rs  tests of the flow's progress lines
// ---------------------------------------------------------------------------

use paceline::progress::Progress;
use paceline::results::Counts;

fn counts(transients: u64, cpu_seconds: f64) -> Counts {
    Counts { decks: 1, model_loads: 1, transients, cpu_seconds }
}

// three decks of the first pass, in the order they end
fn run(decks: &[(&str, Counts)]) -> (Progress, Vec<String>) {
    let mut progress = Progress::new("measure", "sky130_fd_sc_hd");
    progress.start("first pass", decks.len());
    let lines = decks.iter().map(|(cell, counts)| progress.finish(cell, counts)).collect();
    (progress, lines)
}

#[test]
fn three_decks_count_up_to_the_total() {
    let (progress, lines) = run(&[
        ("sky130_fd_sc_hd__inv_1", counts(120, 30.0)),
        ("sky130_fd_sc_hd__nand2_1", counts(240, 60.0)),
        ("sky130_fd_sc_hd__sdfxtp_1", counts(600, 90.0)),
    ]);
    assert_eq!(
        lines,
        [
            "measure: sky130_fd_sc_hd first pass, deck 1 of 3, inv_1, 120 transients, 0.5 CPU minutes",
            "measure: sky130_fd_sc_hd first pass, deck 2 of 3, nand2_1, 360 transients, 1.5 CPU minutes",
            "measure: sky130_fd_sc_hd first pass, deck 3 of 3, sdfxtp_1, 960 transients, 3.0 CPU minutes",
        ]
    );
    assert_eq!(progress.done(), 3);
    assert_eq!(progress.counts().transients, 960);
    assert_eq!(progress.counts().decks, 3);
    assert_eq!(progress.counts().cpu_seconds, 180.0);
}

// Decks end in any order; each line counts the decks done, not the deck's
// place in the job list.
#[test]
fn decks_out_of_order_keep_the_count() {
    let (progress, lines) = run(&[
        ("sky130_fd_sc_hd__sdfxtp_1", counts(600, 90.0)),
        ("sky130_fd_sc_hd__inv_1", counts(120, 30.0)),
        ("sky130_fd_sc_hd__nand2_1", counts(240, 60.0)),
    ]);
    assert_eq!(
        lines,
        [
            "measure: sky130_fd_sc_hd first pass, deck 1 of 3, sdfxtp_1, 600 transients, 1.5 CPU minutes",
            "measure: sky130_fd_sc_hd first pass, deck 2 of 3, inv_1, 720 transients, 2.0 CPU minutes",
            "measure: sky130_fd_sc_hd first pass, deck 3 of 3, nand2_1, 960 transients, 3.0 CPU minutes",
        ]
    );
    assert_eq!(progress.counts().transients, 960);
    assert_eq!(progress.counts().cpu_seconds, 180.0);
}

// a failed deck counts as done and adds nothing
#[test]
fn deck_with_no_counts() {
    let (progress, lines) = run(&[
        ("sky130_fd_sc_hd__inv_1", counts(120, 30.0)),
        ("sky130_fd_sc_hd__dlxtp_1", Counts::default()),
        ("sky130_fd_sc_hd__nand2_1", counts(240, 60.0)),
    ]);
    assert_eq!(lines[1], "measure: sky130_fd_sc_hd first pass, deck 2 of 3, dlxtp_1, 120 transients, 0.5 CPU minutes");
    assert_eq!(lines[2], "measure: sky130_fd_sc_hd first pass, deck 3 of 3, nand2_1, 360 transients, 1.5 CPU minutes");
    assert_eq!(progress.done(), 3);
    assert_eq!(progress.counts().decks, 2);
    assert_eq!(progress.counts().transients, 360);
}

// The next pass counts its decks from one; transients and CPU run on.
#[test]
fn next_pass_keeps_the_step_totals() {
    let (mut progress, _) = run(&[("sky130_fd_sc_hd__inv_1", counts(120, 30.0))]);
    progress.start("centres 1", 2);
    let line = progress.finish("sky130_fd_sc_hd__inv_1", &counts(24, 6.0));
    assert_eq!(line, "measure: sky130_fd_sc_hd centres 1, deck 1 of 2, inv_1, 144 transients, 0.6 CPU minutes");
    assert_eq!(progress.done(), 1);
}

// a cell of another library keeps its whole name
#[test]
fn cell_of_another_library() {
    let (_, lines) = run(&[("sky130_fd_sc_hdll__inv_1", counts(120, 30.0))]);
    assert_eq!(lines[0], "measure: sky130_fd_sc_hd first pass, deck 1 of 1, sky130_fd_sc_hdll__inv_1, 120 transients, 0.5 CPU minutes");
}
