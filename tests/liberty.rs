// ---------------------------------------------------------------------------
// liberty.rs  Liberty writer read back by OpenSTA and Yosys
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use paceline::cells::CellSpec;
use paceline::liberty::write_library;
use paceline::liberty_read::{Header, TABLE_KINDS};
use paceline::results::CellResult;

const LIBRARY: &str = "paceline_case__tt_025C_1v80";
const GENERATOR: &str = "paceline test";

// ---------------------------------------------------------------------------
// Cases
// ---------------------------------------------------------------------------

fn case(name: &str) -> PathBuf {
    crate::root().join("tests/cases/liberty").join(name)
}

fn header() -> Header {
    let text = std::fs::read_to_string(case("header.toml")).unwrap();
    toml::from_str(&text).unwrap()
}

fn cell(name: &str) -> (CellSpec, CellResult) {
    let spec = CellSpec::load(&case(&format!("{name}.toml"))).unwrap();
    let result = CellResult::load(&case(&format!("{name}.json"))).unwrap();
    (spec, result)
}

fn cells() -> Vec<(CellSpec, CellResult)> {
    vec![cell("inv"), cell("sdff")]
}

fn library(cells: &[(CellSpec, CellResult)]) -> String {
    write_library(&header(), LIBRARY, cells, GENERATOR).unwrap()
}

// scratch folder, removed when the test ends
struct Scratch(PathBuf);

impl Scratch {
    fn new(name: &str) -> Scratch {
        let path =
            std::env::temp_dir().join(format!("paceline-liberty-{}-{name}", std::process::id()));
        std::fs::create_dir_all(&path).unwrap();
        Scratch(path)
    }

    fn write(&self, name: &str, text: &str) -> PathBuf {
        let path = self.0.join(name);
        std::fs::write(&path, text).unwrap();
        path
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.0);
    }
}

// A missing tool fails the test, because a check that cannot run is no check.
fn run(tool: &str, arguments: &[&str], folder: &Path) -> (Output, String) {
    let output = Command::new(tool)
        .args(arguments)
        .current_dir(folder)
        .output()
        .unwrap_or_else(|error| panic!("{tool} could not be run: {error}"));
    let text = format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    (output, text)
}

// ---------------------------------------------------------------------------
// Reading the text back
// ---------------------------------------------------------------------------

fn quoted_list(line: &str) -> Vec<f64> {
    let start = line.find('"').unwrap() + 1;
    let end = line.rfind('"').unwrap();
    line[start..end].split(',').map(|value| value.trim().parse().unwrap()).collect()
}

// template name to its index_1 and index_2 lines
fn templates(text: &str) -> BTreeMap<String, (String, String)> {
    let lines: Vec<&str> = text.lines().map(str::trim).collect();
    let mut found = BTreeMap::new();
    for (position, line) in lines.iter().enumerate() {
        if let Some(rest) = line.strip_prefix("lu_table_template (\"") {
            let name = rest.split('"').next().unwrap().to_string();
            let index_1 = lines[position + 3].to_string();
            let index_2 = lines[position + 4].to_string();
            assert!(index_1.starts_with("index_1") && index_2.starts_with("index_2"));
            found.insert(name, (index_1, index_2));
        }
    }
    found
}

// every table group as (group, template, index_1 line, index_2 line)
fn tables(text: &str) -> Vec<(String, String, String, String)> {
    let lines: Vec<&str> = text.lines().map(str::trim).collect();
    let mut found = Vec::new();
    for (position, line) in lines.iter().enumerate() {
        for group in TABLE_KINDS {
            if let Some(rest) = line.strip_prefix(&format!("{group} (\"")) {
                let template = rest.split('"').next().unwrap().to_string();
                found.push((
                    group.to_string(),
                    template,
                    lines[position + 1].to_string(),
                    lines[position + 2].to_string(),
                ));
            }
        }
    }
    found
}

fn assert_templates_match(text: &str) {
    let templates = templates(text);
    let tables = tables(text);
    assert!(!tables.is_empty());
    for (group, template, index_1, index_2) in &tables {
        let (template_1, template_2) = templates
            .get(template)
            .unwrap_or_else(|| panic!("{group} names missing template {template}"));
        assert_eq!((index_1, index_2), (template_1, template_2), "{group} against {template}");
    }
}

// ---------------------------------------------------------------------------
// Text
// ---------------------------------------------------------------------------

#[test]
fn writes_expected_groups() {
    let text = library(&cells());
    let first = text.lines().next().unwrap();
    assert!(first.starts_with("/*") && first.contains("paceline") && first.contains(GENERATOR));
    assert!(first.contains("ngspice"));

    for expected in [
        "library (\"paceline_case__tt_025C_1v80\") {",
        "delay_model : table_lookup;",
        "time_unit : \"1ns\";",
        "capacitive_load_unit (1.0, \"pf\");",
        "slew_lower_threshold_pct_fall : 20.0;",
        "slew_derate_from_library : 1.0;",
        "nom_voltage : 1.8;",
        "default_operating_conditions : \"tt_025C_1v80\";",
        "operating_conditions (\"tt_025C_1v80\") {",
        "voltage_map (\"VPB\", 1.8);",
        "variable_1 : input_net_transition;",
        "variable_2 : total_output_net_capacitance;",
        "variable_1 : related_pin_transition;",
        "variable_2 : constrained_pin_transition;",
        "cell (\"paceline_case__sdfxtp_1\") {",
        "pg_pin (\"VPWR\") {",
        "pg_type : primary_power;",
        "related_bias_pin : \"VPB\";",
        "pg_type : pwell;",
        "physical_connection : device_layer;",
        "ff (\"IQ\", \"IQ_N\") {",
        "clocked_on : \"CLK\";",
        "next_state : \"(D&!SCE) | (SCD&SCE)\";",
        "clock : true;",
        "timing_type : setup_rising;",
        "timing_type : hold_rising;",
        "timing_type : rising_edge;",
        "when : \"!SCE\";",
        "sdf_cond : \"SCE == 1'b0\";",
        "related_power_pin : \"VPWR\";",
        "related_ground_pin : \"VGND\";",
        // 2.31 and 2.19 fF, in pF
        "capacitance : 0.002250;",
        "rise_capacitance : 0.002310;",
        // 0.05 pF of the description, unchanged in pF
        "max_capacitance : 0.050000;",
    ] {
        assert!(text.lines().any(|line| line.trim() == expected), "missing line {expected}");
    }
    assert!(!text.contains("normalized_driver_waveform"));

    // 12.345 ps written in ns
    let row = text
        .lines()
        .find(|line| line.contains("values (") && line.contains("0.012345"))
        .expect("12.345 ps row");
    assert!(row.contains("\"0.012345, 0.030700, 0.205200\""), "{row}");

    // negative hold values
    assert!(text.contains("\"-0.048300, -0.113400, -0.251600\""));

    assert_templates_match(&text);
    assert_eq!(templates(&text).len(), 4);
}

#[test]
fn small_values_keep_their_digits() {
    let mut cells = cells();
    cells[0].1.pins[0].rise_capacitance = 1.234567e-16;
    cells[0].1.arcs[0].tables.get_mut("cell_rise").unwrap().values[0][0] = 1.234567e-12;
    let text = library(&cells);
    assert!(text.contains("rise_capacitance : 0.000123457;"));
    assert!(text.contains("\"0.00123457, 0.046300, 0.312400\""));
}

#[test]
fn tables_with_other_indices_get_their_own_template() {
    let mut cells = cells();
    let table = cells[0].1.arcs[0].tables.get_mut("cell_rise").unwrap();
    table.index_2 = vec![6e-16, 6e-15, 6e-14];
    let text = library(&cells);

    let tables = tables(&text);
    let rise = tables.iter().find(|table| table.0 == "cell_rise").unwrap();
    let fall = tables.iter().find(|table| table.0 == "cell_fall").unwrap();
    assert_ne!(rise.1, fall.1);
    assert!(rise.1.starts_with("delay_3x3_") && fall.1.starts_with("delay_3x3_"));
    assert_eq!(quoted_list(&rise.3), vec![0.0006, 0.006, 0.06]);
    assert_eq!(quoted_list(&fall.3), vec![0.0005, 0.005, 0.05]);
    assert_templates_match(&text);
}

// ---------------------------------------------------------------------------
// Failures
// ---------------------------------------------------------------------------

fn fails(cells: &[(CellSpec, CellResult)], expected: &str) {
    let error = write_library(&header(), LIBRARY, cells, GENERATOR).unwrap_err();
    let message = format!("{error:#}");
    assert!(message.contains(expected), "{message}");
}

#[test]
fn non_finite_value_fails() {
    let mut cells = cells();
    cells[1].1.arcs[2].tables.get_mut("fall_constraint").unwrap().values[2][1] = f64::NAN;
    fails(&cells, "non-finite");

    let mut cells = self::cells();
    cells[0].1.arcs[0].tables.get_mut("cell_fall").unwrap().index_2[2] = f64::INFINITY;
    fails(&cells, "cell_fall");

    let mut cells = self::cells();
    cells[1].1.pins[1].fall_capacitance = f64::INFINITY;
    fails(&cells, "non-finite");

    let mut cells = self::cells();
    cells[0].1.area = f64::NAN;
    fails(&cells, "area");
}

#[test]
fn table_not_matching_its_indices_fails() {
    let mut cells = cells();
    cells[0].1.arcs[0].tables.get_mut("rise_transition").unwrap().values[1].pop();
    fails(&cells, "do not match");

    let mut cells = self::cells();
    cells[1].1.arcs[1].tables.get_mut("rise_constraint").unwrap().index_1.pop();
    fails(&cells, "do not match");
}

#[test]
fn garbled_cell_fails() {
    let mut cells = cells();
    cells[1].1.failures.push("CLK to Q point 3,2 did not converge".to_string());
    fails(&cells, "failures");

    let mut cells = self::cells();
    cells[1].1.pins.retain(|pin| pin.name != "SCE");
    fails(&cells, "no capacitance for input SCE");

    let mut cells = self::cells();
    cells[1].1.arcs[1].pin = "Q".to_string();
    fails(&cells, "wrong side");

    let mut cells = self::cells();
    cells.push(cells[0].clone());
    fails(&cells, "given twice");
}

// ---------------------------------------------------------------------------
// OpenSTA and Yosys
// ---------------------------------------------------------------------------

const NETLIST: &str = "\
module top (a, y, clk, d, scd, sce, q);
  input a, clk, d, scd, sce;
  output y, q;
  paceline_case__inv_1 u1 (.A(a), .Y(y));
  paceline_case__sdfxtp_1 u2 (.CLK(clk), .D(d), .SCD(scd), .SCE(sce), .Q(q));
endmodule
";

// OpenSTA's reading of the first number after `label` on a line holding it
fn figures(report: &str, label: &str) -> Vec<f64> {
    report
        .lines()
        .filter_map(|line| line.split_once(label))
        .filter_map(|(_, rest)| rest.split_whitespace().next()?.parse().ok())
        .collect()
}

#[test]
fn opensta_reads_library_and_looks_up_grid_points() {
    let scratch = Scratch::new("sta");
    let text = library(&cells());
    scratch.write("case.lib", &text);
    scratch.write("top.v", NETLIST);
    let script = scratch.write(
        "check.tcl",
        "\
read_liberty case.lib
read_verilog top.v
link_design top
set_input_transition 0.1 [get_ports a]
set_load 0.005 [get_ports y]
set_input_transition 0.5 [get_ports clk]
set_input_transition 1.5 [get_ports d]
puts \"== inverter\"
report_dcalc -from u1/A -to u1/Y -digits 6
puts \"== flip-flop\"
report_dcalc -from u2/CLK -to u2/D -digits 6
report_dcalc -from u2/CLK -to u2/D -digits 6 -min
",
    );
    let (output, report) =
        run("sta", &["-no_init", "-no_splash", "-exit", script.to_str().unwrap()], &scratch.0);
    println!("{report}");
    assert!(output.status.success(), "sta failed:\n{report}");
    for line in report.lines() {
        let lower = line.to_ascii_lowercase();
        assert!(!lower.contains("warning") && !lower.contains("error"), "sta said: {line}");
    }

    // slew 0.1 ns is index_1[1] and load 0.005 pF is index_2[1]
    let (inverter, flop) = report.split_once("== flip-flop").unwrap();
    assert_eq!(figures(inverter, "Delay =").len(), 2, "{inverter}");
    let lookups = [
        (inverter, "A ^ -> Y v", "Delay =", 0.0483),
        (inverter, "A ^ -> Y v", "Slew =", 0.0615),
        (inverter, "A v -> Y ^", "Delay =", 0.0618),
        (inverter, "A v -> Y ^", "Slew =", 0.0902),
    ];

    // clock slew 0.5 ns is index_1[1] and data slew 1.5 ns is index_2[2]
    let (setup, hold) = flop.split_once("Arc type: hold").unwrap();
    assert!(setup.contains("Arc type: setup"), "{flop}");
    let checks = [
        (setup, "CLK ^ -> D ^", "Check =", 0.3062),
        (setup, "CLK ^ -> D v", "Check =", 0.4061),
        (hold, "CLK ^ -> D ^", "Check =", -0.2183),
        (hold, "CLK ^ -> D v", "Check =", -0.2876),
    ];

    for (part, arc, label, expected) in lookups.into_iter().chain(checks) {
        let start = part.find(arc).unwrap_or_else(|| panic!("no arc {arc} in\n{part}"));
        let found = figures(&part[start..], label);
        assert!(
            found.first().is_some_and(|value| (value - expected).abs() <= 1e-4),
            "{arc} {label} {found:?}, expected {expected}"
        );
    }
}

#[test]
fn yosys_reads_library() {
    let scratch = Scratch::new("yosys");
    scratch.write("case.lib", &library(&cells()));
    let (output, report) = run("yosys", &["-p", "read_liberty -lib case.lib"], &scratch.0);
    println!("{report}");
    assert!(output.status.success(), "yosys failed:\n{report}");
    assert!(report.contains("Imported 2 cell types"), "{report}");
    for line in report.lines() {
        let lower = line.to_ascii_lowercase();
        assert!(!lower.contains("warning") && !lower.contains("error"), "yosys said: {line}");
    }
}
