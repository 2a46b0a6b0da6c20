// ---------------------------------------------------------------------------
// kit.rs  tests of kit paths, netlists, LEF sizes and headers
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use paceline::kit::{
    Bin, Corner, HD, HDLL, Kit, RELEASE_CELLS, TYPICAL_CORNER, find_subckt, macro_area, model_section,
    subckt_bins, subckt_names, subckt_pins, twins_report,
};
use paceline::liberty_read::{Header, unit_scale};


fn case(name: &str) -> PathBuf {
    crate::root().join("tests/cases/kit").join(name)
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
    let message = error_text(Kit::open(crate::root(), "nokit"));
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
    let message = error_text(kit.subckt(HDLL, "sky130_fd_sc_hdll__nosuchcell_1"));
    assert!(message.contains("sky130_fd_sc_hdll__nosuchcell_1 is not in the CDL"), "{message}");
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
    assert_eq!(row("sdfxtp_1"), ["sdfxtp_1", "sequential", "yes", "yes", "32"]);
    assert_eq!(row("sdfrtp_2"), ["sdfrtp_2", "sequential", "yes", "yes", "36"]);
    assert_eq!(row("dlxtp_1"), ["dlxtp_1", "sequential", "yes", "no", "-"]);
    assert_eq!(row("sdlclkp_4"), ["sdlclkp_4", "sequential", "yes", "yes", "22"]);
    assert_eq!(row("nand2_1"), ["nand2_1", "combinational", "yes", "yes", "4"]);

    // the device counts are those of the CDL's M cards
    assert!(report.contains("The combinational cells with an hdll twin are nand2_1, a21oi_1, inv_1.\n"), "{report}");
    assert!(report.contains("The sequential cells with an hdll twin are sdfxtp_1, sdfrtp_2, sdlclkp_4.\n"), "{report}");
    assert!(report.contains("dlxtp_1 has no hdll twin"), "{report}");

    assert!(twins_report(&kit, &["nosuchcell_1"]).is_err());
}

// ---------------------------------------------------------------------------
// hdll CDL conversion
// ---------------------------------------------------------------------------

// Cards of one block with `+` lines joined, comments dropped, split in words.
fn cards(block: &str) -> Vec<Vec<String>> {
    let mut cards: Vec<Vec<String>> = Vec::new();
    for line in block.lines().filter(|line| !line.trim().is_empty() && !line.starts_with('*')) {
        let words = line.split_whitespace().map(str::to_string);
        match line.strip_prefix('+') {
            Some(_) => cards.last_mut().unwrap().extend(words.skip(1)),
            None => cards.push(words.collect()),
        }
    }
    cards
}

fn parameter<'a>(card: &'a [String], name: &str) -> Option<&'a str> {
    card.iter().find_map(|word| word.strip_prefix(name)?.strip_prefix('='))
}

// sum of w times m over every device terminal on each net
fn width_per_net(devices: &[Vec<String>]) -> BTreeMap<String, f64> {
    let mut widths = BTreeMap::new();
    for card in devices {
        let w: f64 = parameter(card, "w").unwrap().parse().unwrap();
        let m: f64 = parameter(card, "m").unwrap().parse().unwrap();
        for net in &card[1..5] {
            *widths.entry(net.clone()).or_insert(0.0) += w * m;
        }
    }
    widths
}

fn hdll_block(cell: &str) -> String {
    let cdl = std::fs::read_to_string(kit().netlist_path(HDLL).unwrap()).unwrap();
    let start = cdl.find(&format!(".SUBCKT {cell} ")).unwrap();
    let end = start + cdl[start..].find(".ENDS").unwrap();
    cdl[start..end].to_string()
}

fn converted(cell: &str) -> Vec<Vec<String>> {
    let text = kit().subckt(HDLL, cell).unwrap();
    cards(&text).into_iter().filter(|card| card[0].starts_with('X')).collect()
}

fn case_fault(cell: &str) -> String {
    error_text(kit().convert_cdl(&read_case("cells.cdl"), cell))
}

#[test]
fn kit_models_declare_the_kept_parameters() {
    let kit = kit();
    let names = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_99v9"];
    let models = kit.model_parameters(&names.iter().map(|name| name.to_string()).collect()).unwrap();
    assert!(!models.contains_key("sky130_fd_pr__nfet_99v9"));
    for name in &names[..2] {
        let declared = &models[*name].parameters;
        for kept in ["w", "l", "nf", "sa", "sb", "sd", "mult"] {
            assert!(declared.contains(kept), "{name} lacks {kept}");
        }
        for dropped in ["m", "topography", "area", "perim"] {
            assert!(!declared.contains(dropped), "{name} declares {dropped}");
        }
    }
}

#[test]
fn kit_hdll_sdlclkp_4_keeps_width_per_net() {
    let cell = "sky130_fd_sc_hdll__sdlclkp_4";
    let block = hdll_block(cell);
    let cdl: Vec<Vec<String>> = cards(&block).into_iter().filter(|card| card[0].starts_with('M')).collect();
    let expected = width_per_net(&cdl);
    let found = width_per_net(&converted(cell));

    assert_eq!(found.keys().collect::<Vec<_>>(), expected.keys().collect::<Vec<_>>());
    for (net, width) in &expected {
        assert!(close(found[net], *width), "{net}: {} against {width}", found[net]);
    }

    // GCLK: 4 x 1.0 p and 4 x 0.65 n; VPWR: seven p sources and 4 x 1.0
    assert!(close(found["GCLK"], 6.6), "{}", found["GCLK"]);
    assert!(close(found["VPWR"], 9.34), "{}", found["VPWR"]);
}

#[test]
fn kit_hdll_inv_1_keeps_stress_terms() {
    let cell = "sky130_fd_sc_hdll__inv_1";
    let text = kit().subckt(HDLL, cell).unwrap();
    assert_eq!(find_subckt(&text, cell).unwrap(), text);
    assert_eq!(subckt_pins(&text).unwrap(), ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);

    let devices = converted(cell);
    let names: Vec<(&str, &str)> = devices.iter().map(|card| (card[0].as_str(), card[5].as_str())).collect();
    assert_eq!(names, [("XMMIN1", "sky130_fd_pr__nfet_01v8"), ("XMMIP1", "sky130_fd_pr__pfet_01v8_hvt")]);
    assert_eq!(devices[0][1..5].join(" "), "Y A VGND VNB");
    for card in &devices {
        assert_eq!((parameter(card, "sa"), parameter(card, "sb"), parameter(card, "sd")), (Some("0.265"), Some("0.265"), Some("0.28")));
        for dropped in ["topography", "area", "perim"] {
            assert_eq!(parameter(card, dropped), None, "{} keeps {dropped}", card[0]);
        }
    }
    assert_eq!(parameter(&devices[0], "w"), Some("0.65"));
}

#[test]
fn kit_hdll_multiplier_sets_mult() {
    let devices = converted("sky130_fd_sc_hdll__sdlclkp_4");
    let device = |name: &str| devices.iter().find(|card| card[0] == name).unwrap();
    let multipliers = |name: &str| (parameter(device(name), "m"), parameter(device(name), "mult"));
    assert_eq!(multipliers("XMI660"), (Some("4"), Some("4")));
    assert_eq!(multipliers("XMI653"), (Some("4"), Some("4")));
    assert_eq!(multipliers("XMI662"), (Some("1"), Some("1")));

    // m=2 without mult gains one
    let text = kit().convert_cdl(&read_case("cells.cdl"), "paceline_case__multiplier_1").unwrap();
    let case_cards = cards(&text);
    assert_eq!(parameter(&case_cards[1], "mult"), Some("4"));
    assert_eq!(parameter(&case_cards[2], "mult"), Some("1"));
    assert_eq!((parameter(&case_cards[3], "m"), parameter(&case_cards[3], "mult")), (Some("2"), Some("2")));
}

#[test]
fn cdl_unknown_model_fails() {
    let message = case_fault("paceline_case__model_1");
    assert!(message.contains("paceline_case__model_1") && message.contains("MMN1"), "{message}");
    assert!(message.contains("unknown model nfet_99v9"), "{message}");
}

#[test]
fn cdl_unknown_parameter_fails() {
    let message = case_fault("paceline_case__parameter_1");
    assert!(message.contains("paceline_case__parameter_1") && message.contains("MMN1"), "{message}");
    assert!(message.contains("unknown parameter pitch"), "{message}");
}

#[test]
fn cdl_garbled_number_fails() {
    for (cell, value) in [("paceline_case__number_1", "w=0.6S5"), ("paceline_case__suffix_1", "w=0.65u")] {
        let message = case_fault(cell);
        assert!(message.contains(cell) && message.contains("MMN1"), "{message}");
        assert!(message.contains(&format!("garbled value {value}")), "{message}");
    }
}

#[test]
fn cdl_missing_ends_fails() {
    let message = case_fault("paceline_case__unended_1");
    assert!(message.contains("paceline_case__unended_1 has no .ENDS"), "{message}");
}

#[test]
fn cdl_other_faults_fail() {
    for (cell, reason) in [
        ("paceline_case__fields_1", "fields before its parameters"),
        ("paceline_case__mult_1", "mult=2 is neither 1 nor m=4"),
        ("paceline_case__resistor_1", "not an M card"),
        ("paceline_case__width_1", "lacks w"),
        ("paceline_case__nosuchcell_1", "not in the CDL"),
    ] {
        let message = case_fault(cell);
        assert!(message.contains(cell) && message.contains(reason), "{message}");
    }
}

// The converted inv_1 with its input high, and the CDL device beside hd's
// form of it, in one operating point.
#[test]
fn kit_hdll_inv_1_runs_in_ngspice() {
    let kit = kit();
    let cell = "sky130_fd_sc_hdll__inv_1";
    let inverter = kit.subckt(HDLL, cell).unwrap();
    let nodes: Vec<&str> = subckt_pins(&inverter)
        .unwrap()
        .iter()
        .map(|pin| match pin.as_str() {
            "A" => "a",
            "Y" => "y",
            "VPWR" | "VPB" => "vpwr",
            "VGND" | "VNB" => "0",
            other => panic!("inv_1 has an unexpected pin {other}"),
        })
        .collect();
    let cdl_device = kit.convert_cdl(&read_case("units.cdl"), "paceline_case__nfet_1").unwrap();

    let folder = std::env::temp_dir().join(format!("paceline-kit-inv-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let models = kit.write_model_section("tt", &folder).unwrap();
    let deck = format!(
        "* converted hdll inv_1 and CDL units\n\
         .lib \"{}\" tt\n\
         {inverter}{cdl_device}{}\n\
         vpwr vpwr 0 1.8\n\
         va   a    0 1.8\n\
         xinv {} {cell}\n\
         vcdl vpwr dcdl 0\n\
         vhd  vpwr dhd  0\n\
         xcdl dcdl vpwr 0 0 paceline_case__nfet_1\n\
         xhd  dhd  vpwr 0 0 paceline_case__hd_nfet_1\n\
         .control\nset num_threads=1\nop\nprint v(y) i(vcdl) i(vhd)\n.endc\n.end\n",
        models.display(),
        read_case("units.spice"),
        nodes.join(" "),
    );

    let log = crate::kit_bench::run_deck(&folder, "inv_1", &deck).unwrap();
    std::fs::remove_dir_all(&folder).unwrap();

    let value = |name: &str| -> f64 {
        let line = log.lines().find(|line| line.trim_start().starts_with(&format!("{name} ="))).unwrap_or_else(|| panic!("no {name} in {log}"));
        line.split('=').nth(1).unwrap().trim().parse().unwrap()
    };
    assert!(value("v(y)").abs() < 0.01, "{log}");

    // w=0.65 in the CDL is hd's 650000u, so the two currents agree
    let (cdl, hd) = (value("i(vcdl)"), value("i(vhd)"));
    assert!(cdl.abs() > 1e-5 && ((cdl - hd) / hd).abs() < 1e-9, "{cdl} against {hd}");
}

// ---------------------------------------------------------------------------
// Model bins
// ---------------------------------------------------------------------------

fn model_of(text: &str, device: &str) -> String {
    let card = cards(text).into_iter().find(|card| card[0] == device).unwrap_or_else(|| panic!("no {device} in\n{text}"));
    card[5].clone()
}

// nfet_01v8 bins start at 0.42 um; the hd netlists give narrower nfets
// special_nfet_01v8, whose bins hold 0.36 to 0.42 um
#[test]
fn kit_narrow_nfets_take_the_special_model() {
    let text = kit().convert_cdl(&read_case("cells.cdl"), "paceline_case__narrow_1").unwrap();
    assert_eq!(model_of(&text, "XMMN1"), "sky130_fd_pr__special_nfet_01v8");
    assert_eq!(model_of(&text, "XMMN2"), "sky130_fd_pr__nfet_01v8");
    assert_eq!(model_of(&text, "XMMN3"), "sky130_fd_pr__special_nfet_01v8");
    assert!(text.contains("XMMN1 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 m=1 w=0.36 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28"), "{text}");
}

#[test]
fn kit_device_outside_every_bin_fails() {
    let message = case_fault("paceline_case__unbinned_1");
    assert!(message.contains("no bin of sky130_fd_pr__nfet_01v8 or sky130_fd_pr__special_nfet_01v8"), "{message}");
}

// hdll sdfxtp_1 holds four 0.36 um nfets, as hd sdfxtp_1 does
#[test]
fn kit_hdll_sdfxtp_1_models_match_hd_widths() {
    let hdll = converted("sky130_fd_sc_hdll__sdfxtp_1");
    let special: Vec<&Vec<String>> = hdll.iter().filter(|card| card[5] == "sky130_fd_pr__special_nfet_01v8").collect();
    assert_eq!(special.len(), 4);
    assert!(special.iter().all(|card| card.iter().any(|word| word == "w=0.36")));
    let hd = kit().subckt(HD, "sky130_fd_sc_hd__sdfxtp_1").unwrap();
    let hd_special = hd.lines().filter(|line| line.contains("sky130_fd_pr__special_nfet_01v8")).count();
    assert!(hd_special > 0, "hd sdfxtp_1 has no special nfet");
}

#[test]
fn kit_bin_edges() {
    let bin = Bin { lmin: 1.5e-7, lmax: 1.8e-7, wmin: 3.6e-7, wmax: 3.9e-7 };
    assert!(bin.holds(1.5e-7, 3.6e-7));
    assert!(bin.holds(1.8e-7, 3.9e-7));
    assert!(!bin.holds(1.5e-7, 3.59e-7));
    assert!(!bin.holds(1.5e-7, 3.91e-7));
    assert!(!bin.holds(1.49e-7, 3.7e-7));
    assert!(!bin.holds(1.81e-7, 3.7e-7));
}

#[test]
fn kit_model_card_limits() {
    let model = ".subckt sky130_fd_pr__case_nfet d g s b\n.param l = 1 w = 1\nmcase d g s b case_model l = {l} w = {w}\n.model case_model.0 nmos\n+ level = 54 lmin = 1.5e-07 lmax = 1.8e-07 wmin = 3.9e-07 wmax = 4.2e-7\n.ends\n";
    let bins = subckt_bins(model, "sky130_fd_pr__case_nfet").unwrap().unwrap();
    assert_eq!(bins, [Bin { lmin: 1.5e-7, lmax: 1.8e-7, wmin: 3.9e-7, wmax: 4.2e-7 }]);
    assert!(subckt_bins(model, "sky130_fd_pr__other").unwrap().is_none());

    // one limit missing, a garbled limit, no .ends
    for (from, to) in [(" wmax = 4.2e-7", ""), ("wmin = 3.9e-07", "wmin = 3.9x-07"), (".ends\n", "")] {
        let changed = model.replace(from, to);
        assert!(subckt_bins(&changed, "sky130_fd_pr__case_nfet").is_err(), "{to:?} was accepted");
    }
}


// ---------------------------------------------------------------------------
// Model sections
// ---------------------------------------------------------------------------

const SECTIONS: &str = "* two sections over shared files\n\
    .lib tt\n\
    .param corner_factor=1\n\
    .include continuous/models_fet.spice\n\
    .include \"corners/tt.spice\"\n\
    .endl tt\n\
    \n\
    .lib ss\n\
    .param corner_factor=2\n\
    .include continuous/models_ss.spice\n\
    .endl ss\n";

#[test]
fn model_section_keeps_one_block_with_absolute_includes() {
    let text = model_section(SECTIONS, "tt", Path::new("/kit/combined")).unwrap();
    assert_eq!(
        text,
        ".lib tt\n.param corner_factor=1\n.include \"/kit/combined/continuous/models_fet.spice\"\n\
         .include \"/kit/combined/corners/tt.spice\"\n.endl tt\n"
    );
    let other = model_section(SECTIONS, "ss", Path::new("/kit/combined")).unwrap();
    assert!(other.contains("corner_factor=2") && !other.contains("models_fet"), "{other}");
}

#[test]
fn bad_model_sections_fail() {
    let folder = Path::new("/kit/combined");
    for (text, section, reason) in [
        (SECTIONS.to_string(), "ff", "no section ff"),
        (SECTIONS.replace(".endl ss\n", ""), "ss", "no .endl"),
        (SECTIONS.replace(".include continuous/models_ss.spice\n", ""), "ss", "includes no files"),
        (SECTIONS.replace(".include continuous/models_ss.spice", ".include a.spice b.spice"), "ss", "garbled .include"),
        (SECTIONS.replace(".include continuous/models_ss.spice", ".lib other.spice tt"), "ss", ".lib inside"),
        (format!("{SECTIONS}.lib tt\n.include x.spice\n.endl tt\n"), "tt", "a second section tt"),
    ] {
        let message = error_text(model_section(&text, section, folder));
        assert!(message.contains(reason), "{section}: {message}");
    }
}

// One inverter transient read with the combined library and with its tt
// section alone must print the same figures to 12 digits.
#[test]
fn kit_model_section_gives_the_combined_figures() {
    let kit = kit();
    let folder = std::env::temp_dir().join(format!("paceline-kit-section-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let section = kit.write_model_section("tt", &folder).unwrap();
    let inverter = kit.subckt(HD, "sky130_fd_sc_hd__inv_1").unwrap();
    let mut printed = Vec::new();
    for (name, library) in [("combined", kit.models()), ("section", section)] {
        let deck = format!(
            "* inv_1 read through the {name} models\n\
             .lib \"{}\" tt\n\
             {inverter}\n\
             vpwr vpwr 0 1.8\n\
             va a 0 pwl(0 0 100p 0 150p 1.8)\n\
             xinv a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1\n\
             vgnd vgnd 0 0\n\
             cy y 0 5f\n\
             .control\nset num_threads=1\nset numdgt=12\ntran 2p 1n\n\
             meas tran tpd trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1\n\
             print tpd\n.endc\n.end\n",
            library.display(),
        );
        let log = crate::kit_bench::run_deck(&folder, name, &deck).unwrap();
        let line = log.lines().find(|line| line.starts_with("tpd = ")).unwrap_or_else(|| panic!("no tpd in {log}")).to_string();
        printed.push(line);
    }
    std::fs::remove_dir_all(&folder).unwrap();
    let delay: f64 = printed[0].trim_start_matches("tpd = ").trim().parse().unwrap();
    assert!(delay > 5e-12 && delay < 100e-12, "{}", printed[0]);
    assert_eq!(printed[0], printed[1]);
}
