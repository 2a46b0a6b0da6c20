// ---------------------------------------------------------------------------
// timed_paths.rs  the timed-path gate: OpenSTA stage delays against ngspice
// ---------------------------------------------------------------------------

use paceline::stages::{Edge, StageDelay, StageReport, TIMED_PATH_LIMIT, compare};
use paceline::liberty_read::Library;
use paceline::pipeline::Pipeline;
use paceline::stages::missing_arcs;
use paceline::stats::stages::Stages;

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

// ---------------------------------------------------------------------------
// Stage report and the yield engine's nominal means
// ---------------------------------------------------------------------------

fn report(ngspice: &[StageDelay]) -> StageReport {
    StageReport {
        pipeline: "scan_nand".into(),
        library: "sky130_fd_sc_hd".into(),
        corner: "tt_025C_1v80".into(),
        clock_slew: 0.1e-9,
        comparison: compare(ngspice, ngspice).unwrap(),
        transients: 1,
        cpu_seconds: 1.0,
    }
}

#[test]
fn nominal_means_take_the_larger_edge_in_both_orders() {
    // stage 1: fall larger; stage 2: rise larger
    let delays = vec![delay(1, Edge::Rise, 500.0), delay(1, Edge::Fall, 520.0), delay(2, Edge::Rise, 650.0), delay(2, Edge::Fall, 640.0)];
    let means = report(&delays).nominal_means().unwrap();
    assert_eq!(means.len(), 2);
    assert!((means[0] - 520.0).abs() < 1e-9 && (means[1] - 650.0).abs() < 1e-9, "{means:?}");
}

#[test]
fn stage_reports_without_an_edge_or_garbled_fail() {
    let mut missing = report(&measured());
    missing.comparison.rows.retain(|row| !(row.stage == 2 && row.edge == Edge::Rise));
    let error = format!("{:#}", missing.nominal_means().unwrap_err());
    assert!(error.contains("has no stage 2 rise"), "{error}");
    let folder = std::env::temp_dir().join(format!("paceline-stage-report-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("scan_nand.json");
    let text = serde_json::to_string(&report(&measured())).unwrap();
    std::fs::write(&path, &text).unwrap();
    assert_eq!(StageReport::load(&path).unwrap(), report(&measured()));
    std::fs::write(&path, text.replace("\"transients\"", "\"transient\"")).unwrap();
    assert!(StageReport::load(&path).is_err());
    std::fs::write(&path, &text[..text.len() / 2]).unwrap();
    assert!(StageReport::load(&path).is_err());
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn yield_stages_take_the_report_means() {
    let stages = Stages::load(&crate::root().join("tests/cases/yield/four_correlated.toml")).unwrap();
    let means = [530.0, 567.0, 480.0, 515.0];
    let moved = stages.with_means(&means).unwrap();
    for (stage, (mean, old)) in moved.stages.iter().zip(means.iter().zip(&stages.stages)) {
        assert_eq!(stage.mean, *mean);
        assert_eq!(stage.sigma, old.sigma);
    }
    assert_eq!(moved.correlation, stages.correlation);
    assert!(stages.with_means(&means[..3]).is_err());
    assert!(stages.with_means(&[530.0, f64::NAN, 480.0, 515.0]).is_err());
}

// ---------------------------------------------------------------------------
// Arcs a pipeline needs from the written library
// ---------------------------------------------------------------------------

fn pipeline(name: &str) -> Pipeline {
    Pipeline::read(&crate::root().join(format!("tests/cases/pipelines/hd/{name}.v"))).unwrap()
}

fn sample() -> Library {
    Library::read(&crate::root().join("liberty/paceline_hd__tt_025C_1v80.lib")).unwrap()
}

#[test]
fn the_ci_sample_holds_every_arc_of_scan_nand() {
    assert_eq!(missing_arcs(&pipeline("scan_nand"), &sample()).unwrap(), Vec::<String>::new());
}

#[test]
fn a_left_out_cell_or_arc_is_named() {
    // sdfrtp_2 is measured in the full run only
    let missing = missing_arcs(&pipeline("scan_aoi"), &sample()).unwrap();
    assert!(missing.iter().any(|line| line == "sky130_fd_sc_hd__sdfrtp_2 D from CLK, setup_rising, rise_constraint"), "{missing:?}");
    assert!(missing.iter().any(|line| line == "sky130_fd_sc_hd__sdfrtp_2 Q from CLK, rising_edge, cell_fall"), "{missing:?}");
    assert!(!missing.iter().any(|line| line.contains("a21oi_1")), "{missing:?}");
    // a D setup fall table left out of the sample, and a NAND's input capacitance
    let mut library = sample();
    library.tables.retain(|key, _| !(key.cell == "sky130_fd_sc_hd__sdfxtp_1" && key.pin == "D" && key.timing_type == "setup_rising" && key.table == "fall_constraint"));
    library.capacitances.retain(|key, _| !(key.cell == "sky130_fd_sc_hd__nand2_1" && key.pin == "A"));
    let missing = missing_arcs(&pipeline("scan_nand"), &library).unwrap();
    assert_eq!(missing, ["sky130_fd_sc_hd__nand2_1 pin A capacitance", "sky130_fd_sc_hd__sdfxtp_1 D from CLK, setup_rising, fall_constraint"]);
}
