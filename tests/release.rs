// ---------------------------------------------------------------------------
// release.rs  tests of corners, corner headers and the leave-out rule
// ---------------------------------------------------------------------------

use std::path::PathBuf;

use paceline::flow::{self, CI_COLD, KitCell, Paths, Sample};
use paceline::kit::{Corner, HD, Kit};
use paceline::liberty_read::{Header, Library};
use paceline::results::{ArcKey, CellResult};

const CORNER: &str = "tt_n40C_1v80";

fn kit() -> Kit {
    Kit::from_env("sky130A").expect("the corner tests need $PDK_ROOT")
}

fn message<T>(result: anyhow::Result<T>) -> String {
    match result {
        Ok(_) => panic!("expected an error"),
        Err(error) => format!("{error:#}"),
    }
}

// ---------------------------------------------------------------------------
// Corner names
// ---------------------------------------------------------------------------

#[test]
fn corner_limits_hold_at_their_ends() {
    for name in ["tt_n40C_1v80", "tt_150C_1v80", "ss_100C_1v28", "ff_n40C_1v95"] {
        assert!(Corner::parse(name).is_ok(), "{name} was refused");
    }
}

#[test]
fn corner_just_past_each_limit_fails() {
    for (name, reason) in [
        ("tt_n41C_1v80", "-40 to 150 C"),
        ("tt_151C_1v80", "-40 to 150 C"),
        ("tt_025C_1v27", "1.28 to 1.95 V"),
        ("tt_025C_1v96", "1.28 to 1.95 V"),
    ] {
        let text = message(Corner::parse(name));
        assert!(text.contains(reason), "{name}: {text}");
    }
}

#[test]
fn garbled_corner_and_unknown_kit_fail() {
    for name in ["tt_n40_1v80", "tt_n40C1v80", "tt_-40C_1v80", "xx_n40C_1v80", "tt_n40C_1.80"] {
        assert!(Corner::parse(name).is_err(), "{name} was accepted");
    }
    let folder = std::env::var_os("PDK_ROOT").expect("the corner tests need $PDK_ROOT");
    let text = message(Kit::open(std::path::Path::new(&folder), "nokit"));
    assert!(text.contains("nokit"), "{text}");
}

// ---------------------------------------------------------------------------
// Corner headers
// ---------------------------------------------------------------------------

#[test]
fn kit_corner_header_takes_the_typical_one_where_the_kit_has_none() {
    let kit = kit();
    for (library, corner, temperature, source) in [
        (HD, "tt_n40C_1v80", -40.0, Some("sky130_fd_sc_hd__tt_025C_1v80")),
        (HD, "tt_125C_1v80", 125.0, Some("sky130_fd_sc_hd__tt_025C_1v80")),
        (HD, "tt_100C_1v80", 100.0, None),
        ("sky130_fd_sc_hdll", "tt_100C_1v80", 100.0, Some("sky130_fd_sc_hdll__tt_025C_1v80")),
    ] {
        let header = kit.corner_header(library, corner).unwrap();
        let conditions = &header.operating_conditions;
        assert_eq!((header.nom_temperature, conditions.temperature), (temperature, temperature), "{library} {corner}");
        assert_eq!(conditions.name, if source.is_some() { corner } else { conditions.name.as_str() });
        assert_eq!(header.taken_from.as_deref(), source, "{library} {corner}");
        assert_eq!((header.nom_voltage, conditions.voltage), (1.8, 1.8));
        assert_eq!(header.library, format!("{library}__{corner}"));
    }
    // another process or supply has no typical header to stand in
    assert!(message(kit.corner_header(HD, "ss_n40C_1v80")).contains("another process or supply"));
    assert!(message(kit.corner_header(HD, "tt_n40C_1v60")).contains("another process or supply"));
}

#[test]
fn liberty_names_the_header_it_took() {
    let mut header: Header = toml::from_str(&std::fs::read_to_string(crate::root().join("tests/cases/liberty/header.toml")).unwrap()).unwrap();
    let plain = paceline::liberty::write_library(&header, "paceline_case__tt_n40C_1v80", &[], "test").unwrap();
    assert!(!plain.contains("The kit ships no Liberty"), "{plain}");
    header.taken_from = Some("sky130_fd_sc_hd__tt_025C_1v80".to_string());
    let taken = paceline::liberty::write_library(&header, "paceline_case__tt_n40C_1v80", &[], "test").unwrap();
    assert!(taken.lines().nth(1).unwrap().contains("header is that of sky130_fd_sc_hd__tt_025C_1v80"), "{taken}");
    header.taken_from = Some("x */ y".to_string());
    assert!(paceline::liberty::write_library(&header, "paceline_case__tt_n40C_1v80", &[], "test").is_err());
}

// ---------------------------------------------------------------------------
// Leave-out rule
// ---------------------------------------------------------------------------

// A build tree of sdfxtp_1 at the cold corner, from the Liberty cases.
fn tree(tag: &str) -> (Paths, Sample, Vec<ArcKey>) {
    let folder = std::env::temp_dir().join(format!("paceline-release-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let paths = Paths { build: folder.join("build"), cells: folder.join("cells"), reports: folder.join("reports") };
    std::fs::create_dir_all(&paths.cells).unwrap();
    let cases = crate::root().join("tests/cases/liberty");
    std::fs::copy(cases.join("sdff.toml"), paths.cells.join("sdfxtp_1.toml")).unwrap();

    let name = format!("{HD}__sdfxtp_1");
    let kit_dir = paths.kit_dir(HD);
    std::fs::create_dir_all(&kit_dir).unwrap();
    let header: Header = toml::from_str(&std::fs::read_to_string(cases.join("header.toml")).unwrap()).unwrap();
    std::fs::write(kit_dir.join(format!("{CORNER}.header.json")), serde_json::to_string(&header).unwrap()).unwrap();
    let record = KitCell { name: name.clone(), area: 20.0, netlist: PathBuf::from("unused.sp") };
    std::fs::write(kit_dir.join(format!("{name}.json")), serde_json::to_string(&record).unwrap()).unwrap();

    let mut result = CellResult::load(&cases.join("sdff.json")).unwrap();
    result.cell = name.clone();
    let results = paths.results(HD, CORNER, &name);
    std::fs::create_dir_all(results.parent().unwrap()).unwrap();
    std::fs::write(&results, serde_json::to_string(&result).unwrap()).unwrap();

    let keys = result.arcs.iter().filter(|arc| arc.pin == "D").map(|arc| ArcKey::of(&name, arc)).collect();
    (paths, CI_COLD, keys)
}

#[test]
fn two_missed_tables_are_left_out_and_listed_in_both_orders() {
    for order in [false, true] {
        let (paths, sample, keys) = tree(if order { "reversed" } else { "forward" });
        assert_eq!(keys.len(), 2, "sdff holds D setup and hold");
        let mut misses = vec![
            (keys[0].clone(), "unseen points: 3.10 ps (1.55 of the bound)".to_string()),
            (keys[1].clone(), "unseen points: 2.40 ps (1.20 of the bound)".to_string()),
        ];
        if order {
            misses.reverse();
        }
        let (path, omitted) = flow::liberty_step(&paths, &sample, "test", &misses).unwrap();
        let written = Library::read(&path).unwrap();
        let arcs: Vec<(String, String)> = written.tables.keys().map(|table| (table.pin.clone(), table.timing_type.clone())).collect();
        for key in &keys {
            assert!(!arcs.contains(&(key.pin.clone(), key.timing_type.clone())), "{key} is still written");
            assert!(omitted.iter().any(|(arc, _)| *arc == key.to_string()), "{key} is not listed as omitted");
        }
        for kept in [("Q", "rising_edge"), ("SCD", "setup_rising"), ("SCD", "hold_rising")] {
            assert!(arcs.contains(&(kept.0.to_string(), kept.1.to_string())), "{kept:?} was left out too: {arcs:?}");
        }

        let left = flow::left_out(&paths, &sample, &misses).unwrap();
        let named: Vec<&str> = left.iter().map(|(key, _)| key.as_str()).collect();
        for key in &keys {
            assert!(named.contains(&key.pending_key(CORNER).as_str()), "{named:?}");
        }
        assert!(named.iter().all(|key| key.starts_with("release:arc:tt_n40C_1v80/")), "{named:?}");

        // a pending list with one of the two rows leaves the other unlisted
        let pending = paths.build.join("pending");
        std::fs::write(&pending, format!("# rows\n{}    reason\n", keys[0].pending_key(CORNER))).unwrap();
        let unlisted = flow::not_pending(left.clone(), &pending).unwrap();
        assert_eq!(unlisted.len(), 1, "{unlisted:?}");
        assert_eq!(unlisted[0].0, keys[1].pending_key(CORNER));
        // the same row at another corner does not stand for this one
        std::fs::write(&pending, format!("{}    reason\n{}    reason\n", keys[0].pending_key("tt_025C_1v80"), keys[1].pending_key(CORNER))).unwrap();
        assert_eq!(flow::not_pending(left.clone(), &pending).unwrap().len(), 1);
        assert!(flow::not_pending(left, &paths.build.join("no_such_pending")).is_err());
        std::fs::remove_dir_all(paths.build.parent().unwrap()).unwrap();
    }
}

#[test]
fn leaving_out_an_arc_that_was_not_measured_fails() {
    let (paths, sample, keys) = tree("unmeasured");
    let mut stray = keys[0].clone();
    stray.pin = "SCE".to_string();
    let text = message(flow::liberty_step(&paths, &sample, "test", &[(stray, "unseen points".to_string())]));
    assert!(text.contains("not among the measured arcs"), "{text}");
    std::fs::remove_dir_all(paths.build.parent().unwrap()).unwrap();
}

// ---------------------------------------------------------------------------
// Samples
// ---------------------------------------------------------------------------

#[test]
fn full_run_covers_both_libraries_at_every_release_corner() {
    let samples = flow::full_samples();
    assert_eq!(samples.len(), 2 * flow::RELEASE_CORNERS.len());
    for corner in flow::RELEASE_CORNERS {
        for library in [HD, "sky130_fd_sc_hdll"] {
            assert_eq!(samples.iter().filter(|sample| sample.corner == corner && sample.library == library).count(), 1, "{library} {corner}");
        }
    }
    assert!(samples.iter().all(|sample| sample.mapped && sample.later.is_empty()));
}

// Every arc that the unseen-point gate judges, of every cell of the full
// run in both libraries, has points in the lists. The release run of
// 2d884ce failed hdll at tt_025C_1v80 on the hdll sdlclkp_4 CLK to GCLK
// arc, which had none.
#[test]
fn lists_hold_points_on_every_gated_arc_of_the_full_run() {
    let root = crate::root();
    let mut points = paceline::unseen::load_points(&root.join("tests/cases/unseen/points.toml")).unwrap();
    points.extend(paceline::unseen::load_points(&root.join("tests/cases/unseen/release.toml")).unwrap());
    let mut lacking = Vec::new();
    for sample in flow::full_samples().iter().filter(|sample| sample.corner == "tt_025C_1v80") {
        for short in sample.cells {
            let spec = paceline::cells::CellSpec::load(&root.join(format!("cells/{short}.toml"))).unwrap();
            let cell = format!("{}__{short}", sample.library);
            let mut arcs: Vec<(String, String, String, Option<String>)> = Vec::new();
            for arc in &spec.delays {
                let through = arc.timing_type == "combinational" && matches!(spec.kind, paceline::cells::CellKind::Latch | paceline::cells::CellKind::ClockGate);
                if arc.timing_type == "rising_edge" || through {
                    arcs.push((arc.pin.clone(), arc.related_pin.clone(), arc.timing_type.clone(), arc.when.clone()));
                }
            }
            for arc in &spec.constraints {
                for timing_type in &arc.timing_types {
                    arcs.push((arc.pin.clone(), arc.related_pin.clone(), timing_type.clone(), arc.when.clone()));
                }
            }
            for (pin, related_pin, timing_type, when) in arcs {
                let found = points.iter().filter(|point| point.cell == cell && point.pin == pin && point.related_pin == related_pin && point.timing_type == timing_type && point.when == when).count();
                if found < 2 {
                    lacking.push(format!("{cell} {pin} from {related_pin}, {timing_type} when {when:?}: {found} points"));
                }
            }
        }
    }
    assert!(lacking.is_empty(), "arcs without an interior and a last-interval point: {lacking:#?}");
}
