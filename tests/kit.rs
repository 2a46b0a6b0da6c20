// ---------------------------------------------------------------------------
// kit.rs  tests of kit paths, netlists, LEF sizes and headers
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use paceline::kit::{
    Corner, HD, HDLL, Header, Kit, RELEASE_CELLS, TYPICAL_CORNER, find_subckt, macro_area,
    subckt_names, subckt_pins, twins_report, unit_scale,
};


fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit").join(name)
}

fn read_case(name: &str) -> String {
    std::fs::read_to_string(case(name)).unwrap()
}

// real kit; CI always sets $PDK_ROOT, so a missing kit fails the test
fn kit() -> Kit {
    Kit::from_env("sky130A").expect("the real-kit tests need $PDK_ROOT")
}

fn error_text<T>(result: anyhow::Result<T>) -> String {
    match result {
        Ok(_) => panic!("expected an error"),
        Err(error) => format!("{error:#}"),
    }
}

// case header with one substitution, checked to have taken place
fn changed_header(from: &str, to: &str) -> String {
    let text = read_case("header.lib");
    assert!(text.contains(from), "case header lacks {from:?}");
    text.replacen(from, to, 1)
}

fn close(left: f64, right: f64) -> bool {
    (left - right).abs() <= 1e-12 * right.abs().max(1.0)
}

// ---------------------------------------------------------------------------
// Units and corners
// ---------------------------------------------------------------------------

#[test]
fn unit_scale_reads_prefixes() {
    assert_eq!(unit_scale("1ns", "s").unwrap(), 1e-9);
    assert_eq!(unit_scale("1pf", "f").unwrap(), 1e-12);
    assert_eq!(unit_scale("1V", "V").unwrap(), 1.0);
    assert_eq!(unit_scale("1kohm", "ohm").unwrap(), 1e3);
    assert_eq!(unit_scale("10ps", "s").unwrap(), 10.0 * 1e-12);
}

#[test]
fn unit_scale_rejects_garbled_units() {
    for text in ["1xs", "ns", "1ns", "0ns", "1.2.3ns", "1e-9s", ""] {
        let base = if text == "1ns" { "f" } else { "s" };
        assert!(unit_scale(text, base).is_err(), "{text} in {base} was accepted");
    }
}

#[test]
fn corner_parse_reads_temperature_and_supply() {
    let cold = Corner::parse("tt_n40C_1v80").unwrap();
    assert_eq!(cold.process, "tt");
    assert_eq!(cold.temp, -40.0);
    assert_eq!(cold.vdd, 1.80);

    let typical = Corner::parse("tt_025C_1v80").unwrap();
    assert_eq!(typical.temp, 25.0);
    assert_eq!(typical.vdd, 1.80);

    let hot = Corner::parse("ss_100C_1v60").unwrap();
    assert_eq!((hot.process.as_str(), hot.temp, hot.vdd), ("ss", 100.0, 1.60));
}

#[test]
fn corner_parse_rejects_garbled_names() {
    for name in [
        "tt_025_1v80", "xx_025C_1v80", "tt_025C_180", "tt_025C_1v8x", "tt_025C_v80",
        "tt_n-40C_1v80", "tt_+25C_1v80", "tt_C_1v80", "tt_025C", "tt_025C_1v80_x", "",
    ] {
        assert!(Corner::parse(name).is_err(), "{name} was accepted");
    }
}

// ---------------------------------------------------------------------------
// Header of the project's case file
// ---------------------------------------------------------------------------

#[test]
fn header_parse_reads_every_field() {
    let header = Header::parse(&read_case("header.lib")).unwrap();
    assert_eq!(header.library, "paceline_case__tt_n40C_1v80");
    assert_eq!(header.time_unit, "1ps");
    assert_eq!(header.voltage_unit, "1mV");
    assert_eq!(header.current_unit, "1uA");
    assert_eq!(header.pulling_resistance_unit, "1ohm");
    assert_eq!(header.leakage_power_unit, "1pW");
    assert_eq!(header.capacitive_load_unit, (2.0, "ff".to_string()));
    assert_eq!(header.input_threshold_pct_rise, 55.0);
    assert_eq!(header.input_threshold_pct_fall, 45.0);
    assert_eq!(header.output_threshold_pct_rise, 60.0);
    assert_eq!(header.output_threshold_pct_fall, 40.0);
    assert_eq!(header.slew_lower_threshold_pct_rise, 30.0);
    assert_eq!(header.slew_lower_threshold_pct_fall, 10.0);
    assert_eq!(header.slew_upper_threshold_pct_rise, 70.0);
    assert_eq!(header.slew_upper_threshold_pct_fall, 90.0);
    assert_eq!(header.slew_derate_from_library, 0.6);
    assert_eq!(header.nom_process, 1.0);
    assert_eq!(header.nom_voltage, 1.8);
    assert_eq!(header.nom_temperature, -40.0);
    assert_eq!(header.default_max_transition, 1.25);

    // the default conditions, not the first group
    let conditions = &header.operating_conditions;
    assert_eq!(conditions.name, "tt_n40C_1v80");
    assert_eq!(conditions.temperature, -40.0);
    assert_eq!(conditions.voltage, 1.8);
    assert_eq!(conditions.process, 1.0);
    assert_eq!(conditions.tree_type, "balanced_tree");

    // file order
    let supplies: Vec<(&str, f64)> =
        header.voltage_map.iter().map(|(name, value)| (name.as_str(), *value)).collect();
    assert_eq!(supplies, [("VPB", 1.8), ("VGND", 0.0), ("VPWR", 1.8), ("VNB", 0.0)]);

    assert!(close(header.time_scale().unwrap(), 1e-12));
    assert!(close(header.capacitance_scale().unwrap(), 2e-15));
}

#[test]
fn header_parse_stops_at_first_cell() {
    // the case's cell group holds a second derate of 0.25 and garbage
    let header = Header::parse(&read_case("header.lib")).unwrap();
    assert_eq!(header.slew_derate_from_library, 0.6);
}

#[test]
fn header_garbled_threshold_fails() {
    let text = changed_header("input_threshold_pct_rise : 55.000000000;", "input_threshold_pct_rise : 5S.0;");
    let message = error_text(Header::parse(&text));
    assert!(message.contains("input_threshold_pct_rise"), "{message}");
}

#[test]
fn header_missing_derate_fails() {
    let text = changed_header("slew_derate_from_library : 0.6000000000;\n", "");
    let message = error_text(Header::parse(&text));
    assert!(message.contains("slew_derate_from_library"), "{message}");
}

#[test]
fn header_other_faults_fail_naming_the_field() {
    let faults = [
        ("time_unit : \"1ps\";", "time_unit : \"1pq\";", "time_unit"),
        ("time_unit : \"1ps\";", "", "time_unit"),
        ("capacitive_load_unit(2.0000000000, \"ff\");", "capacitive_load_unit(2.0, \"fq\");", "capacitive_load_unit"),
        ("capacitive_load_unit(2.0000000000, \"ff\");", "capacitive_load_unit(2.0);", "capacitive_load_unit"),
        ("slew_derate_from_library : 0.6000000000;", "slew_derate_from_library : 1.5;", "slew_derate_from_library"),
        ("slew_derate_from_library : 0.6000000000;", "slew_derate_from_library : nan;", "slew_derate_from_library"),
        ("slew_upper_threshold_pct_rise :  70.00000000;", "slew_upper_threshold_pct_rise : 170.0;", "slew_upper_threshold_pct_rise"),
        ("nom_voltage : 1.8000000000;", "nom_voltage : 1.8000000000;\n    nom_voltage : 1.6;", "nom_voltage"),
        ("default_operating_conditions : \"tt_n40C_1v80\";", "default_operating_conditions : \"tt_n40C_1v60\";", "operating_conditions"),
        ("temperature : -40.000000000;", "temperature : cold;", "temperature"),
        ("voltage_map(\"VGND\", 0.0000000000);", "voltage_map(\"VGND\", ground);", "voltage_map"),
        ("voltage_map(\"VNB\", 0.0000000000);", "voltage_map(\"VPB\", 0.0);", "voltage_map"),
        ("default_max_transition : 1.2500000000;", "default_max_transition : 1.25 2.5;", "default_max_transition"),
    ];
    for (from, to, field) in faults {
        let message = error_text(Header::parse(&changed_header(from, to)));
        assert!(message.contains(field), "{to:?} gave {message}");
    }

    // structure
    let no_voltage_map: String =
        read_case("header.lib").lines().filter(|line| !line.contains("voltage_map")).collect::<Vec<_>>().join("\n");
    assert!(error_text(Header::parse(&no_voltage_map)).contains("voltage_map"));
    assert!(Header::parse(&changed_header("*/\nlibrary", "\nlibrary")).is_err());
    assert!(Header::parse(&changed_header("fanout_length( 1, 20.5);", "fanout_length( 1, 20.5;")).is_err());
    assert!(Header::parse(&changed_header("library (", "librar (")).is_err());
    assert!(Header::parse("").is_err());
}

#[test]
fn header_truncated_inside_a_group_fails() {
    let text = read_case("header.lib");
    let cut = text.find("tree_type : \"worst_case_tree\"").unwrap();
    assert!(Header::parse(&text[..cut]).is_err());
}

// ---------------------------------------------------------------------------
// Netlist and LEF text
// ---------------------------------------------------------------------------

#[test]
fn find_subckt_returns_the_block() {
    let netlist = read_case("cells.spice");
    let inverter = find_subckt(&netlist, "paceline_case__inv_1").unwrap();
    assert!(inverter.starts_with(".subckt paceline_case__inv_1 "));
    assert!(inverter.trim_end().ends_with(".ends"));
    assert_eq!(inverter.lines().count(), 4);
    assert_eq!(subckt_pins(&inverter).unwrap(), ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);

    // upper-case cards and a continued pin list
    let buffer = find_subckt(&netlist, "paceline_case__buf_1").unwrap();
    assert_eq!(subckt_pins(&buffer).unwrap(), ["A", "VGND", "VNB", "VPB", "VPWR", "X"]);
}

#[test]
fn find_subckt_faults_fail() {
    let netlist = read_case("cells.spice");
    assert!(find_subckt(&netlist, "paceline_case__nand2_1").is_err());
    assert!(find_subckt(&netlist, "paceline_case__inv").is_err());
    assert!(error_text(find_subckt(&netlist, "paceline_case__unended_1")).contains(".ends"));

    let twice = format!("{netlist}\n.subckt paceline_case__inv_1 A Y\n.ends\n");
    assert!(find_subckt(&twice, "paceline_case__inv_1").is_err());
    assert!(subckt_names(&twice).is_err());
}

#[test]
fn subckt_names_reads_both_cases() {
    let names = subckt_names(&read_case("cells.spice")).unwrap();
    let names: Vec<&str> = names.iter().map(String::as_str).collect();
    assert_eq!(names, ["paceline_case__buf_1", "paceline_case__inv_1", "paceline_case__unended_1"]);
}

#[test]
fn macro_area_multiplies_size() {
    let lef = read_case("cells.lef");
    assert!(close(macro_area(&lef, "paceline_case__inv_1").unwrap(), 1.84 * 2.72));
}

#[test]
fn macro_area_faults_fail() {
    let lef = read_case("cells.lef");
    for (name, reason) in [
        ("paceline_case__nosize_1", "no SIZE"),
        ("paceline_case__garbled_1", "garbled SIZE"),
        ("paceline_case__unclosed_1", "no END"),
        ("paceline_case__nand2_1", "not in the LEF"),
        ("unitcase", "not in the LEF"),
    ] {
        let message = error_text(macro_area(&lef, name));
        assert!(message.contains(reason), "{name} gave {message}");
    }
}

// ---------------------------------------------------------------------------
// Kit
// ---------------------------------------------------------------------------

#[test]
fn unknown_kit_fails() {
    let message = error_text(Kit::open(Path::new(env!("CARGO_MANIFEST_DIR")), "nokit"));
    assert!(message.contains("nokit"), "{message}");
    assert!(Kit::from_env("nokit").is_err());
}

#[test]
fn missing_kit_folder_fails() {
    let message = error_text(Kit::open(&case(""), "sky130A"));
    assert!(message.contains("missing"), "{message}");
}

#[test]
fn kit_paths_exist() {
    let kit = kit();
    let mut paths = vec![
        kit.models(),
        kit.netlist_path(HD).unwrap(),
        kit.netlist_path(HDLL).unwrap(),
        kit.lef_path(HD).unwrap(),
        kit.lef_path(HDLL).unwrap(),
    ];
    for library in [HD, HDLL] {
        paths.push(kit.liberty_path(library, TYPICAL_CORNER).unwrap());
    }
    for path in paths {
        assert!(path.is_file(), "{} is missing", path.display());
    }
    assert_eq!(
        kit.relative(&kit.netlist_path(HDLL).unwrap()),
        "$PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl"
    );
    assert!(kit.netlist_path("sky130_fd_sc_nokit").is_err());
}

#[test]
fn kit_hd_header() {
    let kit = kit();
    let header = kit.header(HD, TYPICAL_CORNER).unwrap();
    assert_eq!(header.library, "sky130_fd_sc_hd__tt_025C_1v80");
    assert_eq!(header.slew_derate_from_library, 1.0);
    assert_eq!(header.time_unit, "1ns");
    assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));
    assert_eq!(header.input_threshold_pct_rise, 50.0);
    assert_eq!(header.output_threshold_pct_fall, 50.0);
    assert_eq!(header.slew_lower_threshold_pct_rise, 20.0);
    assert_eq!(header.slew_upper_threshold_pct_fall, 80.0);
    assert_eq!(header.nom_temperature, 25.0);
    assert_eq!(header.nom_voltage, 1.8);
    assert_eq!(header.default_max_transition, 1.5);
    assert_eq!(header.operating_conditions.name, TYPICAL_CORNER);
    assert_eq!(header.operating_conditions.temperature, 25.0);
    assert_eq!(header.voltage_map.first(), Some(&("VSS".to_string(), 0.0)));
    assert!(header.voltage_map.contains(&("VPWR".to_string(), 1.8)));
}

#[test]
fn kit_hdll_header_derate() {
    let kit = kit();
    let header = kit.header(HDLL, TYPICAL_CORNER).unwrap();
    assert_eq!(header.library, "sky130_fd_sc_hdll__tt_025C_1v80");
    assert_eq!(header.slew_derate_from_library, 0.75);
    assert_eq!(header.time_unit, "1ns");
    let supplies: Vec<&str> = header.voltage_map.iter().map(|(name, _)| name.as_str()).collect();
    assert_eq!(supplies, ["VPWR", "VGND", "VNB", "VPB"]);
}

#[test]
fn kit_header_corner_fallback() {
    let kit = kit();

    // hd ships tt at 25 C and 100 C only
    assert!(kit.header(HD, "tt_n40C_1v80").is_err());
    let (header, read) = kit.header_or_typical(HD, "tt_n40C_1v80").unwrap();
    assert_eq!(read, TYPICAL_CORNER);
    assert_eq!(header.nom_temperature, 25.0);

    let (header, read) = kit.header_or_typical(HD, "tt_100C_1v80").unwrap();
    assert_eq!(read, "tt_100C_1v80");
    assert_eq!(header.nom_temperature, 100.0);

    // hdll ships tt at 25 C only
    let (header, read) = kit.header_or_typical(HDLL, "tt_100C_1v80").unwrap();
    assert_eq!(read, TYPICAL_CORNER);
    assert_eq!(header.slew_derate_from_library, 0.75);

    assert!(kit.header_or_typical(HD, "tt_hot_1v80").is_err());
    assert!(kit.header("sky130_fd_sc_nokit", TYPICAL_CORNER).is_err());
}

#[test]
fn kit_inv_1_area_matches_lef() {
    let kit = kit();
    // SIZE 1.380 BY 2.720 in the hd LEF
    let area = kit.area(HD, "sky130_fd_sc_hd__inv_1").unwrap();
    assert!((area - 3.7536).abs() < 1e-9, "{area}");
    assert_eq!(kit.area(HD, "inv_1").unwrap(), area);
    assert!(kit.area(HD, "sky130_fd_sc_hd__nosuchcell_1").is_err());
    assert!(kit.area(HD, "sky130_fd_sc_hdll__inv_1").is_err());
}

#[test]
fn kit_nand2_1_subckt() {
    let kit = kit();
    let text = kit.subckt(HD, "sky130_fd_sc_hd__nand2_1").unwrap();
    let first = text.lines().next().unwrap();
    assert_eq!(first.split_whitespace().skip(2).collect::<Vec<_>>().join(" "), "A B VGND VNB VPB VPWR Y");
    assert!(text.trim_end().ends_with(".ends"));
    assert_eq!(subckt_pins(&text).unwrap().join(" "), "A B VGND VNB VPB VPWR Y");
}

#[test]
fn kit_subckt_faults_fail() {
    let kit = kit();
    assert!(kit.subckt(HD, "sky130_fd_sc_hd__nosuchcell_1").is_err());
    let message = error_text(kit.subckt(HDLL, "sky130_fd_sc_hdll__inv_1"));
    assert!(message.contains("not built yet"), "{message}");
}

#[test]
fn kit_hdll_twins() {
    let kit = kit();
    let names = kit.hdll_names().unwrap();
    for cell in ["sdfxtp_1", "sdfrtp_2", "sdlclkp_4", "nand2_1", "a21oi_1", "inv_1"] {
        assert!(names.contains(&format!("sky130_fd_sc_hdll__{cell}")), "hdll lacks {cell}");
    }
    assert!(!names.contains("sky130_fd_sc_hdll__dlxtp_1"));

    let report = twins_report(&kit, &RELEASE_CELLS).unwrap();
    assert!(report.contains("$PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl"));
    assert!(!report.contains(&kit.pdk_root.display().to_string()));
    let row = |cell: &str| -> Vec<String> {
        let line = report
            .lines()
            .find(|line| line.starts_with(&format!("| {cell} ")))
            .unwrap_or_else(|| panic!("no row for {cell}"));
        line.split('|').map(|field| field.trim().to_string()).filter(|field| !field.is_empty()).collect()
    };
    assert_eq!(row("sdfxtp_1"), ["sdfxtp_1", "sequential", "yes", "yes"]);
    assert_eq!(row("sdfrtp_2"), ["sdfrtp_2", "sequential", "yes", "yes"]);
    assert_eq!(row("dlxtp_1"), ["dlxtp_1", "sequential", "yes", "no"]);
    assert_eq!(row("sdlclkp_4"), ["sdlclkp_4", "sequential", "yes", "yes"]);
    assert_eq!(row("nand2_1"), ["nand2_1", "combinational", "yes", "yes"]);

    assert!(twins_report(&kit, &["nosuchcell_1"]).is_err());
}
