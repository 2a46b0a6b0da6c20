// ---------------------------------------------------------------------------
// compare.rs  Liberty comparison on small written cases
// ---------------------------------------------------------------------------

use std::path::PathBuf;

use paceline::cells::CellSpec;
use paceline::compare::{Difference, Report, TablePlace, compare, compare_files};
use paceline::liberty::write_library;
use paceline::liberty_read::{CAPACITANCE_KINDS, Header, Library, TABLE_KINDS};
use paceline::results::CellResult;

const CELL: &str = "case_sdfxtp_1";

// ---------------------------------------------------------------------------
// Cases
// ---------------------------------------------------------------------------

fn case(name: &str) -> PathBuf {
    crate::root().join("tests/cases/compare").join(name)
}

fn text(name: &str) -> String {
    std::fs::read_to_string(case(name)).unwrap()
}

fn parse(text: &str) -> Library {
    Library::parse(text).unwrap()
}

// each value must occur once in the file, so that the edit lands where meant
fn changed(text: &str, edits: &[(&str, &str)]) -> String {
    let mut text = text.to_string();
    for (old, new) in edits {
        assert_eq!(text.matches(old).count(), 1, "{old} is not unique in the case");
        text = text.replacen(old, new, 1);
    }
    text
}

// 1-based number of the one line holding needle
fn line_of(text: &str, needle: &str) -> usize {
    let found: Vec<usize> = text
        .lines()
        .enumerate()
        .filter(|(_, line)| line.contains(needle))
        .map(|(position, _)| position + 1)
        .collect();
    assert_eq!(found.len(), 1, "{needle} is not on exactly one line");
    found[0]
}

fn without_line(text: &str, number: usize) -> String {
    text.lines()
        .enumerate()
        .filter(|(position, _)| position + 1 != number)
        .map(|(_, line)| format!("{line}\n"))
        .collect()
}

fn parse_error(text: &str) -> String {
    format!("{:#}", Library::parse(text).unwrap_err())
}

fn compare_texts(old: &str, new: &str) -> Report {
    compare(&parse(old), &parse(new)).unwrap()
}

fn compare_error(old: &str, new: &str) -> String {
    format!("{:#}", compare(&parse(old), &parse(new)).unwrap_err())
}

fn worst<'a>(report: &'a Report, kind: &str) -> &'a Difference<TablePlace> {
    report.kind(kind).unwrap().worst.absolute.as_ref().unwrap()
}

fn assert_unchanged(report: &Report, kinds: &[&str]) {
    for kind in kinds {
        let summary = report.kind(kind).unwrap();
        assert!(summary.tables > 0 && summary.entries > 0, "{kind} compared nothing");
        assert_eq!(worst(report, kind).absolute(), 0.0, "{kind}");
        assert_eq!(summary.worst.relative.as_ref().unwrap().relative(), 0.0, "{kind}");
    }
}

fn assert_place(
    difference: &Difference<TablePlace>,
    pin: &str,
    timing_type: &str,
    table: &str,
    index: (f64, f64),
) {
    let place = &difference.place;
    assert_eq!(place.key.cell, CELL);
    assert_eq!(place.key.pin, pin);
    assert_eq!(place.key.related_pin, "CLK");
    assert_eq!(place.key.timing_type, timing_type);
    assert_eq!(place.key.table, table);
    assert_eq!((place.index_1, place.index_2), index);
}

// ---------------------------------------------------------------------------
// Differences
// ---------------------------------------------------------------------------

#[test]
fn identical_files_differ_nowhere() {
    let report = compare_files(&case("base.lib"), &case("base.lib")).unwrap();
    assert_unchanged(&report, &TABLE_KINDS);
    for kind in TABLE_KINDS {
        let summary = report.kind(kind).unwrap();
        let tables = if kind.ends_with("constraint") { 2 } else { 1 };
        assert_eq!((summary.tables, summary.entries), (tables, 6 * tables), "{kind}");
    }
    for attribute in CAPACITANCE_KINDS {
        let summary = report.capacitance(attribute).unwrap();
        assert_eq!(summary.pins, 4);
        assert_eq!(summary.worst.absolute.as_ref().unwrap().absolute(), 0.0);
    }
}

#[test]
fn one_changed_entry_is_found_in_place() {
    let base = text("base.lib");
    let report = compare_texts(&base, &changed(&base, &[("0.187655", "0.189955")]));

    let difference = worst(&report, "cell_rise");
    assert_place(difference, "Q", "rising_edge", "cell_rise", (0.01, 0.01));
    assert_eq!((difference.old, difference.new), (0.187655, 0.189955));
    assert_eq!(difference.absolute(), (0.189955_f64 - 0.187655).abs());
    assert!((report.picoseconds(difference.absolute()) - 2.3).abs() < 1e-9);
    assert_eq!(report.kind("cell_rise").unwrap().worst.relative.as_ref().unwrap(), difference);
    assert_unchanged(
        &report,
        &["cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint"],
    );

    let markdown = report.markdown();
    let row = markdown.lines().find(|line| line.starts_with("| cell_rise |")).unwrap();
    assert!(row.starts_with("| cell_rise | 1 | 6 | 2.300 | 1.226 | "), "{row}");
    assert!(row.contains("rising_edge, cell_rise at (0.01, 0.01), 0.187655 to 0.189955"), "{row}");
}

#[test]
fn larger_of_two_changes_wins_when_first() {
    let base = text("base.lib");
    let report = compare_texts(
        &base,
        &changed(&base, &[("-0.079590", "-0.081590"), ("-0.477645", "-0.478645")]),
    );
    let difference = worst(&report, "fall_constraint");
    assert_place(difference, "D", "hold_rising", "fall_constraint", (0.01, 0.01));
    assert_eq!(difference.absolute(), (-0.081590_f64 - -0.079590).abs());
    assert_eq!(difference.place.key.when.as_deref(), Some("!SCE"));
}

#[test]
fn larger_of_two_changes_wins_when_second() {
    let base = text("base.lib");
    let report = compare_texts(
        &base,
        &changed(&base, &[("-0.079590", "-0.080590"), ("-0.477645", "-0.479645")]),
    );
    let difference = worst(&report, "fall_constraint");
    assert_place(difference, "D", "hold_rising", "fall_constraint", (1.5, 1.5));
    assert_eq!(difference.absolute(), (-0.479645_f64 - -0.477645).abs());
}

#[test]
fn larger_of_two_changes_wins_across_tables() {
    let base = text("base.lib");
    for (hold, setup, expected) in
        [("-0.125331", "0.152412", "setup_rising"), ("-0.126331", "0.151412", "hold_rising")]
    {
        let report =
            compare_texts(&base, &changed(&base, &[("-0.124331", hold), ("0.150412", setup)]));
        let difference = worst(&report, "rise_constraint");
        assert_eq!(difference.place.key.timing_type, expected);
        assert_eq!(report.kind("rise_constraint").unwrap().entries, 12);
    }
}

#[test]
fn worst_percent_is_kept_apart_from_worst_difference() {
    // 1 ps on the smallest delay, 2 ps on the largest
    let base = text("base.lib");
    let report = compare_texts(
        &base,
        &changed(&base, &[("0.161234", "0.162234"), ("0.487223", "0.489223")]),
    );
    let summary = report.kind("cell_rise").unwrap();
    assert_place(worst(&report, "cell_rise"), "Q", "rising_edge", "cell_rise", (1.5, 0.075));
    let relative = summary.worst.relative.as_ref().unwrap();
    assert_place(relative, "Q", "rising_edge", "cell_rise", (0.01, 0.0005));

    let markdown = report.markdown();
    assert!(markdown.contains("; worst % at "), "{markdown}");
}

#[test]
fn percent_matches_hand_calculation() {
    // 2 ps on 135.959 ps is 1.47103 %
    let base = text("base.lib");
    let report = compare_texts(&base, &changed(&base, &[("0.135959", "0.137959")]));
    let difference = worst(&report, "rise_constraint");
    assert_place(difference, "D", "setup_rising", "rise_constraint", (0.01, 0.282311));
    assert!((report.picoseconds(difference.absolute()) - 2.0).abs() < 1e-9);
    assert!((difference.relative() - 1.47103).abs() < 1e-5, "{}", difference.relative());
}

#[test]
fn pin_capacitance_is_compared() {
    let base = text("base.lib");
    let report = compare_texts(&base, &changed(&base, &[("0.001458", "0.001468")]));
    let summary = report.capacitance("rise_capacitance").unwrap();
    let difference = summary.worst.absolute.as_ref().unwrap();
    assert_eq!((difference.place.cell.as_str(), difference.place.pin.as_str()), (CELL, "D"));
    assert!((report.femtofarads(difference.absolute()) - 0.01).abs() < 1e-9);
    assert_unchanged(&report, &TABLE_KINDS);
}

// ---------------------------------------------------------------------------
// Grids
// ---------------------------------------------------------------------------

#[test]
fn refined_grids_compare_common_entries() {
    let base = text("base.lib");
    let refined = text("refined.lib");
    for report in [compare_texts(&base, &refined), compare_texts(&refined, &base)] {
        assert_unchanged(&report, &TABLE_KINDS);
        assert_eq!(report.kind("cell_rise").unwrap().entries, 6);
        assert_eq!(report.kind("rise_transition").unwrap().entries, 6);
        assert_eq!(report.kind("rise_constraint").unwrap().entries, 12);
    }

    // an entry past the inserted load
    let report = compare_texts(&base, &changed(&refined, &[("0.487223", "0.488223")]));
    let difference = worst(&report, "cell_rise");
    assert_place(difference, "Q", "rising_edge", "cell_rise", (1.5, 0.075));
    assert_eq!((difference.old, difference.new), (0.487223, 0.488223));
}

#[test]
fn table_without_common_entry_fails() {
    let base = text("base.lib");
    let line = line_of(&base, "0.161234") - 1;
    let edited: String = base
        .lines()
        .enumerate()
        .map(|(position, text)| {
            if position + 1 == line {
                format!(
                    "{}\n",
                    text.replace("0.000500, 0.010000, 0.075000", "0.000600, 0.020000, 0.080000")
                )
            } else {
                format!("{text}\n")
            }
        })
        .collect();
    let message = compare_error(&base, &edited);
    assert!(message.contains("no index pair common"), "{message}");
    assert!(message.contains("cell_rise"), "{message}");
}

// ---------------------------------------------------------------------------
// Missing tables and unreadable text
// ---------------------------------------------------------------------------

#[test]
fn missing_table_fails_either_way() {
    let base = text("base.lib");
    let short = text("short.lib");
    for (old, new, side) in [(&base, &short, "new"), (&short, &base, "old")] {
        let message = compare_error(old, new);
        assert!(message.contains(&format!("missing from the {side} file")), "{message}");
        assert!(message.contains("setup_rising when !SCE, fall_constraint"), "{message}");
    }
}

#[test]
fn garbled_number_fails() {
    let base = text("base.lib");
    let line = line_of(&base, "0.036127");
    let message = parse_error(&changed(&base, &[("0.036127", "0.03x6127")]));
    assert!(message.contains(&format!("line {line}")), "{message}");
    assert!(message.contains("garbled number \"0.03x6127\""), "{message}");
}

#[test]
fn short_values_row_fails() {
    let base = text("base.lib");
    let line = line_of(&base, "0.150083");
    let message =
        parse_error(&changed(&base, &[("0.150083, 0.169412, 0.305517", "0.150083, 0.169412")]));
    assert!(message.contains(&format!("line {line}")), "{message}");
    assert!(message.contains("values row holds 2 numbers, index_2 holds 3"), "{message}");
}

#[test]
fn missing_values_row_fails() {
    let base = text("base.lib");
    let line = line_of(&base, "0.017756");
    let edited = changed(&without_line(&base, line), &[("0.152268\", \\", "0.152268\");")]);
    let message = parse_error(&edited);
    assert!(message.contains(&format!("line {}", line - 1)), "{message}");
    assert!(message.contains("values hold 1 rows, index_1 holds 2"), "{message}");
}

#[test]
fn unclosed_group_fails() {
    // the brace after cell_fall, then the brace that ends the library
    let base = text("base.lib");
    let line = line_of(&base, "0.419842") + 1;
    let message = parse_error(&without_line(&base, line));
    let opened = line_of(&base, "cell_fall (");
    assert!(
        message.contains(&format!("cell_fall of line {opened}, which is not closed")),
        "{message}"
    );

    let last = base.lines().count();
    let message = parse_error(&without_line(&base, last));
    assert!(message.contains("line 2: group library is not closed"), "{message}");
}

// ---------------------------------------------------------------------------
// Written libraries
// ---------------------------------------------------------------------------

#[test]
fn writer_output_reads_back() {
    let folder = crate::root().join("tests/cases/liberty");
    let header: Header =
        toml::from_str(&std::fs::read_to_string(folder.join("header.toml")).unwrap()).unwrap();
    let cells: Vec<(CellSpec, CellResult)> = ["inv", "sdff"]
        .iter()
        .map(|name| {
            let spec = CellSpec::load(&folder.join(format!("{name}.toml"))).unwrap();
            let result = CellResult::load(&folder.join(format!("{name}.json"))).unwrap();
            (spec, result)
        })
        .collect();
    let text =
        write_library(&header, "paceline_case__tt_025C_1v80", &cells, "paceline test").unwrap();

    let library = parse(&text);
    let written: usize =
        cells.iter().flat_map(|(_, result)| &result.arcs).map(|arc| arc.tables.len()).sum();
    let inputs: usize = cells.iter().map(|(_, result)| result.pins.len()).sum();
    assert_eq!(library.tables.len(), written);
    assert_eq!(library.capacitances.len(), 3 * inputs);
    assert_eq!(library.time_unit, header.time_scale().unwrap());
    assert_eq!(library.capacitance_unit, header.capacitance_scale().unwrap());
}

#[test]
fn released_library_matches_itself() {
    let path = crate::root().join("liberty/paceline_hd__tt_025C_1v80.lib");
    let report = compare_files(&path, &path).unwrap();
    // the CI library leaves out every constraint arc that missed between
    // points, so only its delay tables are compared here
    assert_unchanged(&report, &TABLE_KINDS[..4]);
    for attribute in CAPACITANCE_KINDS {
        let summary = report.capacitance(attribute).unwrap();
        assert!(summary.pins > 0);
        assert_eq!(summary.worst.absolute.as_ref().unwrap().absolute(), 0.0);
    }
}

// Two entries of cell_rise that tie on percent, 1/512 on 0.125 and 1/256 on
// 0.25 (1.5625 % each, exact in binary), in both orders of the two. The
// percent worst keeps the first entry of the table in both, while the
// absolute worst follows the larger change.
#[test]
fn tie_on_percent_keeps_the_first_entry_in_both_orders() {
    let base = text("base.lib");
    for (first, last) in [("0.125", "0.25"), ("0.25", "0.125")] {
        let grow = |value: &str| if value == "0.125" { "0.126953125" } else { "0.25390625" };
        let old = changed(&base, &[("0.161234", first), ("0.487223", last)]);
        let new = changed(&base, &[("0.161234", grow(first)), ("0.487223", grow(last))]);
        let report = compare_texts(&old, &new);
        let summary = report.kind("cell_rise").unwrap();
        let relative = summary.worst.relative.as_ref().unwrap();
        assert_eq!(relative.relative(), 1.5625);
        assert_place(relative, "Q", "rising_edge", "cell_rise", (0.01, 0.0005));
        let larger = if first == "0.25" { (0.01, 0.0005) } else { (1.5, 0.075) };
        assert_place(worst(&report, "cell_rise"), "Q", "rising_edge", "cell_rise", larger);
    }
}
