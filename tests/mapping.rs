// ---------------------------------------------------------------------------
// mapping.rs  tests of the Yosys mapping gate
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use paceline::mapping::{LOGIC, TOP, gate, time, yosys_warnings};

// ---------------------------------------------------------------------------
// Cases
// ---------------------------------------------------------------------------

fn case(name: &str) -> PathBuf {
    crate::root().join("tests/cases/mapping").join(name)
}

fn design() -> PathBuf {
    case("mapping.v")
}

// scratch folder, removed when the test ends
struct Scratch(PathBuf);

impl Scratch {
    fn new(name: &str) -> Scratch {
        let path =
            std::env::temp_dir().join(format!("paceline-mapping-{}-{name}", std::process::id()));
        std::fs::create_dir_all(&path).unwrap();
        Scratch(path)
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.0);
    }
}

fn gate_error(libraries: &[&str], name: &str) -> String {
    let scratch = Scratch::new(name);
    let libraries: Vec<PathBuf> = libraries.iter().map(|library| case(library)).collect();
    let error = gate(&libraries, &design(), &scratch.0).expect_err("the gate passed");
    let text = format!("{error:#}");
    println!("{text}");
    text
}

// ---------------------------------------------------------------------------
// Passing libraries
// ---------------------------------------------------------------------------

#[test]
fn full_libraries_map() {
    let scratch = Scratch::new("full");
    let libraries = [case("hd_full.lib"), case("hdll_logic.lib")];
    let report = gate(&libraries, &design(), &scratch.0).unwrap();
    println!("{report:#?}");

    let modules: Vec<&str> = report.runs.iter().map(|run| run.module.as_str()).collect();
    assert_eq!(modules, [TOP, LOGIC, LOGIC]);
    for run in &report.runs {
        assert!(run.yosys_warnings.is_empty() && run.sta_warnings.is_empty(), "{run:?}");
        assert!(!run.cells.is_empty(), "{run:?}");
    }

    // the latch and the instantiated cells of the top
    let count = |cell: &str| {
        let name = format!("sky130_fd_sc_hd__{cell}");
        report.runs[0].cells.iter().find(|count| count.cell == name).map(|count| count.count)
    };
    assert_eq!(count("dlxtp_1"), Some(1));
    assert_eq!(count("sdfxtp_1"), Some(2));
    assert_eq!(count("sdlclkp_4"), Some(1));

    // the logic of each library alone, from that library
    for (run, library) in report.runs[1..].iter().zip(&libraries) {
        let library = std::fs::canonicalize(library).unwrap();
        assert_eq!(run.libraries, std::slice::from_ref(&library));
        assert!(run.cells.iter().all(|count| count.library == library), "{run:?}");
    }
}

// The flow passes build/mapping/CORNER, relative to the project. Yosys runs
// in each run's folder, where a relative folder for ABC's temporary files
// named nothing and every run failed.
#[test]
fn relative_folder_maps() {
    let scratch = Scratch::new("relative");
    let root = std::env::current_dir().unwrap();
    let relative = pathdiff(&scratch.0, &root);
    assert!(relative.is_relative());
    let libraries = [case("hd_full.lib"), case("hdll_logic.lib")];
    gate(&libraries, &design(), &relative).unwrap();
}

// `to` written relative to `from`, both absolute
fn pathdiff(to: &Path, from: &Path) -> PathBuf {
    let (to, from): (Vec<_>, Vec<_>) = (to.components().collect(), from.components().collect());
    let shared = to.iter().zip(&from).take_while(|(a, b)| a == b).count();
    let mut path = PathBuf::new();
    for _ in shared..from.len() {
        path.push("..");
    }
    for part in &to[shared..] {
        path.push(part.as_os_str());
    }
    path
}

// ---------------------------------------------------------------------------
// Failing libraries
// ---------------------------------------------------------------------------

#[test]
fn missing_latch_is_unmapped() {
    let error = gate_error(&["no_latch.lib"], "no-latch");
    assert!(error.contains("$_DLATCH_P_") && error.contains("D latches are not supported"));
}

#[test]
fn missing_clock_gate_is_unknown() {
    let error = gate_error(&["no_gate.lib"], "no-gate");
    assert!(error.contains("unknown module 'sky130_fd_sc_hd__sdlclkp_4'"));
}

// ABC maps no three-state driver, and Yosys leaves it in without an error.
#[test]
fn unmapped_driver_fails() {
    let scratch = Scratch::new("tristate");
    let libraries = [case("hd_full.lib")];
    let error = gate(&libraries, &case("tristate.v"), &scratch.0).unwrap_err();
    let text = format!("{error:#}");
    println!("{text}");
    assert!(text.contains("mapping_logic on hd_full.lib: unmapped cell $_TBUF_, 1 of them"));
    assert!(!text.contains("mapping_top on"));
}

#[test]
fn garbled_library_fails() {
    let error = gate_error(&["garbled.lib"], "garbled");
    assert!(error.contains("garbled.lib: yosys exited with 1"));
    assert!(error.contains("ERROR: Syntax error in liberty file"));
}

#[test]
fn missing_library_fails() {
    let error = gate_error(&["hd_full.lib", "missing.lib"], "missing");
    assert!(error.contains("missing.lib cannot be read"));
}

#[test]
fn library_given_twice_fails() {
    let error = gate_error(&["hd_full.lib", "hd_full.lib"], "twice");
    assert!(error.contains("given twice"));
}

#[test]
fn library_warning_fails() {
    let error = gate_error(&["warning.lib"], "warning");
    assert!(error.contains(
        "yosys warning: Warning: Wire mapping_top.\\gated_clock is used but has no driver."
    ));
}

// yosys-abc's read_lib refuses a library of two cell classes, so the logic
// cannot be mapped to one of inv_1 and nand2_1 alone.
#[test]
fn two_cell_library_is_refused() {
    let error = gate_error(&["hd_full.lib", "hdll_two.lib"], "two");
    assert!(error.contains("mapping_logic on hdll_two.lib"));
    assert!(error.contains("Library with only 2 cell classes cannot be used."));
    assert!(!error.contains("mapping_top on"));
}

#[test]
fn unlinked_netlist_fails() {
    let scratch = Scratch::new("unlinked");
    let timing =
        time(&[case("hdll_logic.lib")], &case("unlinked.v"), LOGIC, None, &scratch.0).unwrap();
    let error = format!("{:#}", timing.check().unwrap_err());
    println!("{error}");
    assert!(error.contains("module sky130_fd_sc_hd__nand2_1 not found"));
    assert!(error.contains("instance u1 of sky130_fd_sc_hd__a21oi_1 is not linked"));
}

// ---------------------------------------------------------------------------
// Warning rule
// ---------------------------------------------------------------------------

const BUFFER_NOTE: &str = "ABC: Warnings: genlib library reader cannot detect the buffer gate.";

#[test]
fn buffer_note_alone_is_excused() {
    let log = format!("Build succeeded: 0 errors, 0 warnings\n{BUFFER_NOTE}\n");
    let warnings = yosys_warnings(&log).unwrap();
    assert!(warnings.counted.is_empty());
    assert_eq!(warnings.excused, [BUFFER_NOTE]);
}

#[test]
fn other_warnings_count() {
    let lines = [
        "Warning: Wire top.\\x is used but has no driver.",
        "ABC: Warning: Templates are not defined.",
        "ABC: Warnings: genlib library reader cannot detect the invertor gate.",
        "mapping.v:3:1: warning: unused net 'x'",
    ];
    let log = format!("{}\nWarnings: 1 unique messages, 1 total\n", lines.join("\n"));
    let warnings = yosys_warnings(&log).unwrap();
    assert_eq!(warnings.counted, lines);
    assert!(warnings.excused.is_empty());
}

#[test]
fn warning_tally_must_match() {
    let log = "Warning: one\nWarnings: 2 unique messages, 2 total\n";
    assert!(yosys_warnings(log).is_err());
    let log = "Warning: one\n";
    assert!(yosys_warnings(log).is_err());
}
