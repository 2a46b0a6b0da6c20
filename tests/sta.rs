// ---------------------------------------------------------------------------
// sta.rs  tests of OpenSTA table lookups
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use paceline::interp::bilinear;
use paceline::liberty_read::{Library, TableKey};
use paceline::results::Table;
use paceline::sta::{Arc, Lookup, Query, parse, run};

const CELL: &str = "sky130_fd_sc_hd__sdfxtp_1";
const NS: f64 = 1e-9;
const PF: f64 = 1e-12;

// OpenSTA against our own bilinear lookup on the same table
const TOLERANCE: f64 = 1e-4 * NS;

// ---------------------------------------------------------------------------
// Cases
// ---------------------------------------------------------------------------

fn root() -> &'static Path {
    crate::root()
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/sta").join(name)
}

// captured report without its comment line
fn captured(name: &str) -> String {
    let text = std::fs::read_to_string(case(name)).unwrap();
    let (comment, report) = text.split_once('\n').unwrap();
    assert!(comment.starts_with("# "), "{name} lacks its comment line");
    report.to_string()
}

fn delay(id: &str, clock_slew: f64, load: f64) -> Query {
    Query {
        id: id.to_string(),
        cell: CELL.to_string(),
        arc: Arc::Delay { related_pin: "CLK".to_string(), pin: "Q".to_string() },
        clock_slew,
        input_slew: 0.1 * NS,
        load,
    }
}

fn check(
    id: &str,
    pin: &str,
    timing_type: &str,
    when: &str,
    clock_slew: f64,
    input_slew: f64,
) -> Query {
    Query {
        id: id.to_string(),
        cell: CELL.to_string(),
        arc: Arc::Check {
            pin: pin.to_string(),
            related_pin: "CLK".to_string(),
            timing_type: timing_type.to_string(),
            when: Some(when.to_string()),
        },
        clock_slew,
        input_slew,
        load: 0.01 * PF,
    }
}

// off the grid in both axes of every table
fn sdfxtp_queries() -> Vec<Query> {
    vec![
        delay("clk_q", 0.07 * NS, 0.02 * PF),
        check("d_setup", "D", "setup_rising", "!SCE", 0.07 * NS, 0.15 * NS),
        check("d_hold", "D", "hold_rising", "!SCE", 0.07 * NS, 0.15 * NS),
    ]
}

fn sce_query(when: &str) -> Vec<Query> {
    vec![check("sce", "SCE", "setup_rising", when, 0.05 * NS, 0.3 * NS)]
}

// bilinear lookup of the same table in the Liberty text, in seconds
fn library_value(library: &Library, query: &Query, group: &str) -> f64 {
    let (pin, related_pin, timing_type, when, x, y) = match &query.arc {
        Arc::Delay { related_pin, pin } => (
            pin,
            related_pin,
            "rising_edge",
            None,
            query.clock_slew / library.time_unit,
            query.load / library.capacitance_unit,
        ),
        Arc::Check { pin, related_pin, timing_type, when } => (
            pin,
            related_pin,
            timing_type.as_str(),
            when.clone(),
            query.clock_slew / library.time_unit,
            query.input_slew / library.time_unit,
        ),
    };
    let key = TableKey {
        cell: query.cell.clone(),
        pin: pin.clone(),
        related_pin: related_pin.clone(),
        timing_type: timing_type.to_string(),
        when,
        table: group.to_string(),
    };
    let table = &library.tables[&key];
    let table = Table {
        index_1: table.index_1.clone(),
        index_2: table.index_2.clone(),
        values: table.values.clone(),
    };
    bilinear(&table, x, y).unwrap() * library.time_unit
}

fn assert_matches_library(library: &Library, queries: &[Query], lookups: &[Lookup]) {
    assert_eq!(lookups.len(), queries.len());
    for (query, lookup) in queries.iter().zip(lookups) {
        assert_eq!(lookup.id, query.id);
        let groups = match query.arc {
            Arc::Delay { .. } => 4,
            Arc::Check { .. } => 2,
        };
        assert_eq!(lookup.values.len(), groups, "{}", query.id);
        for (group, value) in &lookup.values {
            let expected = library_value(library, query, group);
            assert!(
                (value - expected).abs() <= TOLERANCE,
                "{} {group}: OpenSTA {value:e}, bilinear {expected:e}",
                query.id
            );
        }
    }
}

// the CI sample that paceline flow wrote at b1773ad, which holds the D
// setup and hold of sdfxtp_1 that the captured report looked up
fn sdfxtp_library() -> Library {
    Library::read(&case("sdfxtp.lib")).unwrap()
}

// ---------------------------------------------------------------------------
// Captured reports
// ---------------------------------------------------------------------------

#[test]
fn captured_report_parses() {
    let queries = sdfxtp_queries();
    let lookups = parse(&captured("sdfxtp.log"), &queries).unwrap();
    assert_matches_library(&sdfxtp_library(), &queries, &lookups);
}

#[test]
fn missing_section_fails() {
    let report = captured("sdfxtp.log");
    let start = report.find("query d_setup ").unwrap();
    let end = report.find("query d_hold ").unwrap();
    let without = format!("{}{}", &report[..start], &report[end..]);
    let error = parse(&without, &sdfxtp_queries()).unwrap_err();
    assert!(format!("{error:#}").contains("d_setup"), "{error:#}");
}

#[test]
fn repeated_section_fails() {
    let report = captured("sdfxtp.log");
    let start = report.find("query d_hold ").unwrap();
    let end = report.find("lookup end\n").unwrap();
    let repeated = format!("{}{}", &report[..end], &report[start..]);
    let error = parse(&repeated, &sdfxtp_queries()).unwrap_err();
    assert!(format!("{error:#}").contains("twice"), "{error:#}");
}

#[test]
fn garbled_value_fails() {
    let report = captured("sdfxtp.log");
    let start = report.find("Check = ").unwrap() + "Check = ".len();
    let garbled = format!("{}0.07x{}", &report[..start], &report[start + 4..]);
    let error = parse(&garbled, &sdfxtp_queries()).unwrap_err();
    assert!(format!("{error:#}").contains("garbled"), "{error:#}");
}

// ---------------------------------------------------------------------------
// When conditions
// ---------------------------------------------------------------------------

#[test]
fn when_conditions_told_apart() {
    let report = captured("when.log");
    let library = Library::read(&case("when.lib")).unwrap();
    let lookup = |when: &str| parse(&report, &sce_query(when)).map(|mut found| found.remove(0));

    let data = lookup("D&!SCD").unwrap();
    let scan = lookup("!D&SCD").unwrap();
    assert_matches_library(&library, &sce_query("D&!SCD"), std::slice::from_ref(&data));
    assert_matches_library(&library, &sce_query("!D&SCD"), std::slice::from_ref(&scan));
    for group in ["rise_constraint", "fall_constraint"] {
        assert!((data.values[group] - scan.values[group]).abs() > 0.1 * NS, "{group}");
    }

    // OpenSTA prints "D*!SCD"; any spelling of the same condition matches
    assert_eq!(lookup("!SCD & D").unwrap().values, data.values);
    assert_eq!(lookup("(SCD' D)").unwrap().values, data.values);
    assert!(lookup("D&SCD").is_err());
}

// ---------------------------------------------------------------------------
// OpenSTA
// ---------------------------------------------------------------------------

#[test]
fn sta_lookup_matches_bilinear() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("sta-lookup");
    let liberty = case("sdfxtp.lib");
    let queries = sdfxtp_queries();
    let lookups = run(&liberty, &queries, &folder)
        .unwrap_or_else(|error| panic!("OpenSTA lookup failed (sta on PATH?): {error:#}"));
    assert_matches_library(&sdfxtp_library(), &queries, &lookups);
}
