// ---------------------------------------------------------------------------
// cells.rs  tests of cell descriptions, functions and drive levels
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::PathBuf;

use paceline::cells::{CellSpec, ConstraintArc, evaluate};
use paceline::measure::constraint::{levels, worst_of_sides};
use paceline::measure::criterion::{Check, Levels};
use paceline::measure::delay::{drive, table_names};

const NEXT_STATE: &str = "(D&!SCE) | (SCD&SCE)";

// ---------------------------------------------------------------------------
// Helpers
// ---------------------------------------------------------------------------

fn cell_path(name: &str) -> PathBuf {
    crate::root()
        .join("cells")
        .join(format!("{name}.toml"))
}

fn cell(name: &str) -> CellSpec {
    CellSpec::load(&cell_path(name)).unwrap()
}

// description text with one substitution, checked to have taken place
fn changed_cell(name: &str, from: &str, to: &str) -> String {
    let text = std::fs::read_to_string(cell_path(name)).unwrap();
    assert!(text.contains(from), "{name} has no {from:?}");
    text.replacen(from, to, 1)
}

// parse and check, as CellSpec::load does
fn spec_from(text: &str) -> anyhow::Result<CellSpec> {
    let spec: CellSpec = toml::from_str(text)?;
    spec.check()?;
    Ok(spec)
}

fn values(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
    pairs
        .iter()
        .map(|(name, value)| (name.to_string(), *value))
        .collect()
}

fn data_arc(side: &[(&str, bool)]) -> (CellSpec, ConstraintArc) {
    let spec = cell("sdfxtp_1");
    let mut arc = spec.constraints[0].clone();
    assert_eq!(arc.pin, "D");
    arc.sides.clear();
    arc.side = values(side);
    (spec, arc)
}

const QUIET_SIDE: [(&str, bool); 2] = [("SCE", false), ("SCD", false)];

// ---------------------------------------------------------------------------
// Functions
// ---------------------------------------------------------------------------

#[test]
fn scan_mux_truth_table() {
    // D, SCD, SCE, next state
    let table = [
        (false, false, false, false),
        (true, false, false, true),
        (false, true, false, false),
        (true, true, false, true),
        (false, false, true, false),
        (true, false, true, false),
        (false, true, true, true),
        (true, true, true, true),
    ];
    for (d, scd, sce, expected) in table {
        let inputs = values(&[("D", d), ("SCD", scd), ("SCE", sce)]);
        assert_eq!(
            evaluate(NEXT_STATE, &inputs).unwrap(),
            expected,
            "{inputs:?}"
        );
    }
}

#[test]
fn operators() {
    for (a, b) in [(false, false), (false, true), (true, false), (true, true)] {
        let inputs = values(&[("A", a), ("B", b)]);
        assert_eq!(
            evaluate("!(A&B)", &inputs).unwrap(),
            !(a && b),
            "{inputs:?}"
        );
        assert_eq!(evaluate("A'", &inputs).unwrap(), !a, "{inputs:?}");
        assert_eq!(
            evaluate("(A|B)'", &inputs).unwrap(),
            !(a || b),
            "{inputs:?}"
        );
        assert_eq!(evaluate("A B", &inputs).unwrap(), a && b, "{inputs:?}");
        assert_eq!(evaluate("A*B", &inputs).unwrap(), a && b, "{inputs:?}");
        assert_eq!(evaluate("A !B", &inputs).unwrap(), a && !b, "{inputs:?}");
        assert_eq!(evaluate("A^B", &inputs).unwrap(), a ^ b, "{inputs:?}");
        assert_eq!(evaluate("A+B", &inputs).unwrap(), a || b, "{inputs:?}");
        assert!(evaluate("A | 1", &inputs).unwrap(), "{inputs:?}");
        assert!(!evaluate("B & 0", &inputs).unwrap(), "{inputs:?}");
    }
}

#[test]
fn and_binds_tighter_than_or() {
    for (a, b, c) in triples() {
        let inputs = values(&[("A", a), ("B", b), ("C", c)]);
        assert_eq!(
            evaluate("A|B&C", &inputs).unwrap(),
            a || (b && c),
            "{inputs:?}"
        );
        assert_eq!(
            evaluate("A+B C", &inputs).unwrap(),
            a || (b && c),
            "{inputs:?}"
        );
    }
}

// Liberty applies inversion first, then XOR, then AND, then OR, and OpenSTA
// parses the same way.
#[test]
fn xor_binds_tighter_than_and() {
    for (a, b, c) in triples() {
        let inputs = values(&[("A", a), ("B", b), ("C", c)]);
        assert_eq!(
            evaluate("A&B^C", &inputs).unwrap(),
            a && (b ^ c),
            "{inputs:?}"
        );
        assert_eq!(
            evaluate("A^B&C", &inputs).unwrap(),
            (a ^ b) && c,
            "{inputs:?}"
        );
    }
}

fn triples() -> Vec<(bool, bool, bool)> {
    (0..8)
        .map(|bits| (bits & 4 != 0, bits & 2 != 0, bits & 1 != 0))
        .collect()
}

#[test]
fn garbled_functions_fail() {
    let inputs = values(&[("A", true), ("B", true)]);
    for text in [
        "(A&B", "A&B)", "A&&", "A&", "!", "", "   ", "A $ B", "A B C (",
    ] {
        assert!(evaluate(text, &inputs).is_err(), "{text:?}");
    }
}

#[test]
fn unknown_name_fails() {
    // A is low, so a short cut past C would hide the missing value
    let inputs = values(&[("A", false), ("B", true)]);
    let error = format!("{:#}", evaluate("A&C", &inputs).unwrap_err());
    assert!(error.contains('C'), "{error}");
    assert!(evaluate("SCE", &inputs).is_err());
}

// ---------------------------------------------------------------------------
// Descriptions
// ---------------------------------------------------------------------------

#[test]
fn every_description_loads() {
    let folder = crate::root().join("cells");
    let mut names = Vec::new();
    for entry in std::fs::read_dir(&folder).unwrap() {
        let path = entry.unwrap().path();
        if path
            .extension()
            .is_some_and(|extension| extension == "toml")
        {
            let spec = CellSpec::load(&path)
                .unwrap_or_else(|error| panic!("{}: {error:#}", path.display()));
            spec.check().unwrap();
            let stem = path.file_stem().unwrap().to_str().unwrap();
            assert_eq!(spec.short_name(), stem);
            assert_eq!(spec.library(), "sky130_fd_sc_hd");
            names.push(stem.to_string());
        }
    }
    names.sort();
    assert_eq!(names, ["a21oi_1", "dlxtp_1", "inv_1", "nand2_1", "sdfrtp_2", "sdfxtp_1", "sdlclkp_4"]);
}

#[test]
fn unchanged_text_checks() {
    spec_from(&std::fs::read_to_string(cell_path("sdfxtp_1")).unwrap()).unwrap();
}

#[test]
fn bad_descriptions_fail() {
    let cases = [
        (
            "name = \"sky130_fd_sc_hd__sdfxtp_1\"",
            "name = \"sdfxtp_1\"",
        ),
        ("clock = \"CLK\"\n", ""),
        ("data = \"D\"\n", ""),
        (
            "side = { SCE = false, SCD = false }",
            "side = { SCE = false, SCX = false }",
        ),
        ("timing_sense = \"non_unate\"", "timing_sense = \"binate\""),
        (
            "timing_type = \"rising_edge\"",
            "timing_type = \"falling_edge\"",
        ),
        (
            "\"setup_rising\", \"hold_rising\"",
            "\"setup_rising\", \"recovery_rising\"",
        ),
        ("output = \"Q\"", "output = \"QN\""),
        ("sdf_cond = \"SCE == 1'b0\"\n", ""),
        (
            "kind = \"flip_flop\"",
            "kind = \"flip_flop\"\ncolour = \"red\"",
        ),
        ("max_capacitance = 0.16", "max_capacitance = \"0.16\""),
    ];
    for (from, to) in cases {
        let text = changed_cell("sdfxtp_1", from, to);
        assert!(spec_from(&text).is_err(), "{from:?} to {to:?} was accepted");
    }
}

// ---------------------------------------------------------------------------
// Delay side states of a21oi_1
// ---------------------------------------------------------------------------

const B1_SIDES: &str = "sides = [{ A1 = false, A2 = false }, { A1 = false, A2 = true }, { A1 = true, A2 = false }]";
const B1_THIRD: &str = "{ A1 = true, A2 = false }]";

// the a21oi_1 text with one substitution must fail its check with `reason`
fn a21oi_fails(from: &str, to: &str, reason: &str) {
    let error = format!("{:#}", spec_from(&changed_cell("a21oi_1", from, to)).unwrap_err());
    assert!(error.contains(reason), "{from:?} to {to:?}: {error}");
}

#[test]
fn a21oi_description_checks() {
    let spec = spec_from(&std::fs::read_to_string(cell_path("a21oi_1")).unwrap()).unwrap();
    assert_eq!(spec.outputs[0].function, "!((A1&A2)|B1)");
    let b1 = spec.delays.iter().find(|arc| arc.related_pin == "B1").unwrap();
    assert_eq!(
        b1.side_states(),
        [
            values(&[("A1", false), ("A2", false)]),
            values(&[("A1", false), ("A2", true)]),
            values(&[("A1", true), ("A2", false)]),
        ]
    );
    for arc in &spec.delays {
        assert_eq!((arc.timing_type.as_str(), arc.timing_sense.as_str()), ("combinational", "negative_unate"));
    }
}

#[test]
fn delay_side_and_sides_together_fail() {
    a21oi_fails(B1_SIDES, &format!("side = {{ A1 = false, A2 = false }}\n{B1_SIDES}"), "both side and sides");
}

#[test]
fn repeated_delay_side_state_fails() {
    a21oi_fails(B1_THIRD, "{ A2 = false, A1 = false }]", "listed twice");
}

#[test]
fn delay_side_state_holding_the_related_pin_fails() {
    a21oi_fails(B1_THIRD, "{ A1 = true, A2 = false, B1 = false }]", "own pin");
}

#[test]
fn delay_side_state_holding_the_output_fails() {
    a21oi_fails(B1_THIRD, "{ A1 = true, A2 = false, Y = true }]", "own pin");
}

#[test]
fn delay_side_state_naming_no_pin_fails() {
    a21oi_fails(B1_THIRD, "{ A1 = true, A3 = false }]", "unknown pin A3");
}

#[test]
fn delay_side_state_that_does_not_sensitise_fails() {
    a21oi_fails(B1_THIRD, "{ A1 = true, A2 = true }]", "does not sensitise");
    a21oi_fails("side = { A2 = true, B1 = false }", "side = { A2 = true, B1 = true }", "does not sensitise");
}

#[test]
fn delay_side_state_missing_an_input_fails() {
    a21oi_fails("side = { A1 = true, B1 = false }", "side = { A1 = true }", "no value for B1");
}

#[test]
fn delay_side_state_outside_its_when_fails() {
    a21oi_fails(B1_SIDES, &format!("when = \"!A1\"\n{B1_SIDES}"), "outside its when");
    spec_from(&changed_cell("a21oi_1", B1_SIDES, &format!("when = \"!(A1&A2)\"\n{B1_SIDES}"))).unwrap();
}

// a deck measures one side state; every variant drives B1 from high
#[test]
fn a21oi_variants_drive_one_state_each() {
    let spec = cell("a21oi_1");
    let b1 = spec.delays.iter().find(|arc| arc.related_pin == "B1").unwrap();
    assert!(format!("{:#}", drive(&spec, b1).unwrap_err()).contains("one variant"));
    for (index, state) in b1.side_states().iter().enumerate() {
        let found = drive(&spec, &b1.variant(index).unwrap()).unwrap();
        assert_eq!((found.input.as_str(), found.start_high, found.first_rising, found.both_edges), ("B1", true, true, true));
        assert_eq!(&found.side, state);
    }
    assert!(b1.variant(3).is_err());
    assert_eq!(table_names(&spec, b1).unwrap(), ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]);

    let a1 = &spec.delays[0];
    assert_eq!(a1.variant(0).unwrap(), *a1);
    assert!(a1.variant(1).is_err());
}

#[test]
fn missing_description_fails() {
    assert!(CellSpec::load(&cell_path("nand3_1")).is_err());
}

// ---------------------------------------------------------------------------
// Constraint levels
// ---------------------------------------------------------------------------

#[test]
fn setup_rising_gives_output_rising() {
    let (spec, arc) = data_arc(&QUIET_SIDE);
    assert_eq!(
        levels(&spec, &arc, Check::Setup, true).unwrap(),
        Levels {
            preset: false,
            mid: false,
            last: true,
            output_rising: true
        }
    );
}

#[test]
fn hold_rising_captures_low_mid_level() {
    let (spec, arc) = data_arc(&QUIET_SIDE);
    assert_eq!(
        levels(&spec, &arc, Check::Hold, true).unwrap(),
        Levels {
            preset: true,
            mid: false,
            last: true,
            output_rising: false
        }
    );
}

#[test]
fn setup_falling_gives_output_falling() {
    let (spec, arc) = data_arc(&QUIET_SIDE);
    assert_eq!(
        levels(&spec, &arc, Check::Setup, false).unwrap(),
        Levels {
            preset: true,
            mid: true,
            last: false,
            output_rising: false
        }
    );
}

#[test]
fn hold_falling_captures_high_mid_level() {
    let (spec, arc) = data_arc(&QUIET_SIDE);
    assert_eq!(
        levels(&spec, &arc, Check::Hold, false).unwrap(),
        Levels {
            preset: false,
            mid: true,
            last: false,
            output_rising: true
        }
    );
}

// With SCE high the mux selects SCD, so D cannot reach the storage node and
// the when condition !SCE is not met.
#[test]
fn data_under_scan_enable_fails() {
    for scd in [false, true] {
        let (spec, arc) = data_arc(&[("SCE", true), ("SCD", scd)]);
        for check in [Check::Setup, Check::Hold] {
            let error = format!("{:#}", levels(&spec, &arc, check, true).unwrap_err());
            assert!(error.contains("storage node"), "{error}");
        }
    }
}

#[test]
fn scan_data_under_scan_enable() {
    let (spec, mut arc) = data_arc(&[("SCE", true), ("D", false)]);
    arc.pin = "SCD".to_string();
    assert_eq!(
        levels(&spec, &arc, Check::Setup, true).unwrap(),
        Levels {
            preset: false,
            mid: false,
            last: true,
            output_rising: true
        }
    );
}

// Every side state of every condition lets its pin reach the storage node,
// so both data edges and both checks switch Q.
#[test]
fn every_side_state_reaches_the_storage_node() {
    let spec = cell("sdfxtp_1");
    let mut seen = Vec::new();
    for arc in &spec.constraints {
        for side in 0..arc.side_states().len() {
            let variant = arc.variant(side).unwrap();
            for check in [Check::Setup, Check::Hold] {
                for rising in [true, false] {
                    levels(&spec, &variant, check, rising).unwrap_or_else(|error| panic!("{} {:?}: {error:#}", arc.pin, variant.side));
                }
            }
            seen.push((arc.pin.clone(), arc.when.clone().unwrap_or_default()));
        }
    }
    for expected in [("D", "!SCE"), ("SCD", "SCE"), ("SCE", "D&!SCD"), ("SCE", "!D&SCD")] {
        assert!(seen.iter().any(|(pin, when)| pin == expected.0 && when == expected.1), "{expected:?} not described");
    }
}

// The scan enable moves Q from the D level to the SCD level, so the two must
// differ under each of its conditions.
#[test]
fn scan_enable_with_equal_data_fails() {
    let (spec, mut arc) = data_arc(&[("D", true), ("SCD", true)]);
    arc.pin = "SCE".to_string();
    let error = format!("{:#}", levels(&spec, &arc, Check::Setup, true).unwrap_err());
    assert!(error.contains("storage node"), "{error}");
}

#[test]
fn a_deck_takes_one_side_state() {
    let spec = cell("sdfxtp_1");
    let arc = spec.constraints.iter().find(|arc| arc.pin == "SCD").unwrap();
    assert_eq!(arc.side_states().len(), 2);
    assert!(levels(&spec, arc, Check::Setup, true).is_err());
    assert!(levels(&spec, &arc.variant(1).unwrap(), Check::Setup, true).is_ok());
    assert!(arc.variant(2).is_err());
}

#[test]
fn side_states_must_meet_their_condition() {
    let base = cell("sdfxtp_1");
    let position = base.constraints.iter().position(|arc| arc.pin == "SCD").unwrap();

    let mut outside = base.clone();
    outside.constraints[position].sides[1] = values(&[("SCE", false), ("D", true)]);
    let error = format!("{:#}", outside.check().unwrap_err());
    assert!(error.contains("outside its when"), "{error}");

    let mut unnamed = base.clone();
    unnamed.constraints[position].sides[1] = values(&[("D", true)]);
    assert!(unnamed.check().is_err());

    let mut twice = base.clone();
    twice.constraints[position].sides[1] = twice.constraints[position].sides[0].clone();
    assert!(twice.check().is_err());

    let mut both = base.clone();
    both.constraints[position].side = values(&[("SCE", true), ("D", false)]);
    assert!(both.check().is_err());

    let mut own = base.clone();
    own.constraints[position].sides[1].insert("SCD".to_string(), true);
    assert!(own.check().is_err());

    base.check().unwrap();
}

#[test]
fn the_larger_side_state_value_is_written() {
    assert_eq!(worst_of_sides(&[85.45e-12, 83.01e-12]).unwrap(), 85.45e-12);
    assert_eq!(worst_of_sides(&[83.01e-12, 85.45e-12]).unwrap(), 85.45e-12);
    assert_eq!(worst_of_sides(&[-126.46e-12, -109.86e-12]).unwrap(), -109.86e-12);
    assert_eq!(worst_of_sides(&[-109.86e-12, -126.46e-12]).unwrap(), -109.86e-12);
    assert!(worst_of_sides(&[]).is_err());
    assert!(worst_of_sides(&[1e-10, f64::NAN]).is_err());
}

#[test]
fn missing_side_input_fails() {
    let (spec, arc) = data_arc(&[("SCE", false)]);
    assert!(levels(&spec, &arc, Check::Setup, true).is_err());
}

#[test]
fn levels_without_flip_flop_fail() {
    let (_, arc) = data_arc(&QUIET_SIDE);
    assert!(levels(&cell("inv_1"), &arc, Check::Setup, true).is_err());
}

#[test]
fn check_names() {
    assert_eq!(Check::parse("setup_rising").unwrap(), Check::Setup);
    assert_eq!(Check::parse("hold_rising").unwrap(), Check::Hold);
    assert_eq!(Check::parse("recovery_rising").unwrap(), Check::Recovery);
    assert_eq!(Check::parse("removal_rising").unwrap(), Check::Removal);
    assert!(Check::parse("recovery_falling").is_err());
    assert!(Check::parse("").is_err());
}

// ---------------------------------------------------------------------------
// Delay drive
// ---------------------------------------------------------------------------

#[test]
fn inverter_starts_high() {
    let spec = cell("inv_1");
    let found = drive(&spec, &spec.delays[0]).unwrap();
    assert_eq!(found.input, "A");
    assert!(found.start_high);
    assert!(found.first_rising);
    assert!(found.side.is_empty());
}

#[test]
fn nand_starts_high_on_either_input() {
    let spec = cell("nand2_1");
    for (arc, input, other) in [(&spec.delays[0], "A", "B"), (&spec.delays[1], "B", "A")] {
        let found = drive(&spec, arc).unwrap();
        assert_eq!(found.input, input);
        assert!(found.start_high);
        assert!(found.first_rising);
        assert_eq!(found.side, values(&[(other, true)]));
    }
}

#[test]
fn nand_with_low_side_fails() {
    let spec = cell("nand2_1");
    let mut arc = spec.delays[0].clone();
    arc.side = values(&[("B", false)]);
    let error = format!("{:#}", drive(&spec, &arc).unwrap_err());
    assert!(error.contains("sensitise"), "{error}");
}

#[test]
fn nand_without_side_fails() {
    let spec = cell("nand2_1");
    let mut arc = spec.delays[0].clone();
    arc.side.clear();
    assert!(drive(&spec, &arc).is_err());
}

#[test]
fn nand_with_wrong_sense_fails() {
    let spec = cell("nand2_1");
    for sense in ["positive_unate", "non_unate"] {
        let mut arc = spec.delays[0].clone();
        arc.timing_sense = sense.to_string();
        assert!(drive(&spec, &arc).is_err(), "{sense}");
    }
}

#[test]
fn flip_flop_data_starts_low() {
    let spec = cell("sdfxtp_1");
    let found = drive(&spec, &spec.delays[0]).unwrap();
    assert_eq!(found.input, "D");
    assert!(!found.start_high);
    assert!(found.first_rising);
}

#[test]
fn flip_flop_under_scan_enable_fails() {
    let spec = cell("sdfxtp_1");
    let mut arc = spec.delays[0].clone();
    arc.side = values(&[("SCE", true), ("SCD", false)]);
    assert!(drive(&spec, &arc).is_err());
}
