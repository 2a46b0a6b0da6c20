// ---------------------------------------------------------------------------
// centre_miss.rs  relaxed run of a centre in its check and bisection
// ---------------------------------------------------------------------------

use paceline::cells::{CellSpec, ConstraintArc};
use paceline::measure::CellDeck;
use paceline::measure::constraint::{self, ConstraintTable, data_edges};
use paceline::measure::criterion::Check;

use crate::common::{self, cell_path};

const CELL: &str    = "sky130_fd_sc_hd__sdfrtp_2";
const NETLIST: &str = ".subckt sky130_fd_sc_hd__sdfrtp_2 CLK D RESET_B SCD SCE VGND VNB VPB VPWR Q\n.ends\n";

// hd sdfrtp_2 RESET_B recovery_rising at tt_025C_1v80 in the release run of
// 2d884ce: the centre that missed, its written value and allowed error, and
// the fitted value its bisection started from
const CLOCK: f64   = 0.018708286933869707e-9;
const DATA: f64    = 0.19549982759466134e-9;
const WRITTEN: f64 = -37.19568324504324e-12;
const ALLOWED: f64 = 1.3111789788493284e-12;
const FITTED: f64  = -38.3416920973e-12;

// written data slews of that table, whose log midpoints are the centres of
// the clock slew's row in the check deck
const DATA_INDICES: [f64; 9] = [0.01e-9, 0.018708286933869707e-9, 0.035e-9, 0.122e-9, 0.16706450800020794e-9, 0.22877499863402906e-9, 0.429e-9, 0.8021845174272562e-9, 1.5e-9];

// ---------------------------------------------------------------------------
// Helpers
// ---------------------------------------------------------------------------

fn cell() -> CellSpec {
    CellSpec::load(&cell_path("sdfrtp_2")).unwrap()
}

fn recovery_arc(spec: &CellSpec) -> ConstraintArc {
    spec.constraints.iter().find(|arc| arc.pin == "RESET_B").unwrap().variant(0).unwrap()
}

fn cell_deck() -> CellDeck {
    CellDeck { name: CELL.to_string(), netlist_path: "build/kit/sdfrtp_2.sp".into(), netlist: NETLIST.to_string() }
}

// Stimulus and measure of the relaxed run that the row of point 0_0 shares.
fn relaxed_run(text: &str) -> Vec<String> {
    let start = text.find("echo \"point 0_0\"").expect("the deck has point 0_0");
    let end = start + text[start..].find("echo \"relaxed 0_0\"").expect("point 0_0 opens its row with a relaxed run");
    text[start..end]
        .lines()
        .filter(|line| line.starts_with("alter @") || line.starts_with("tran ") || line.starts_with("meas tran relaxed_at") || line.starts_with("let relaxed ="))
        .map(str::to_string)
        .collect()
}

// ---------------------------------------------------------------------------
// Check deck against bisection deck
// ---------------------------------------------------------------------------

// The centre's two trials ran in a deck whose row opened at data slew
// 0.0137 ns and took its relaxed clock-to-Q (207.394 ps) there, while its
// bisection ran alone in its row and took it at 0.1955 ns (207.252 ps). The
// 0.156 ps earlier check time turned the lower trial at -38.507 ps from a
// pass (0.9016 V at Q) into a fail (0.8973 V), so the centre missed by the
// trials and was within its allowed error by the bisection.
#[test]
fn centre_is_judged_against_one_relaxed_run() {
    let setup = common::setup("centre-miss");
    let spec = cell();
    let arc = recovery_arc(&spec);
    let rising = data_edges(&spec, &arc, Check::Recovery).unwrap()[0];

    // centre check, every centre of the clock slew's row
    let centres: Vec<f64> = DATA_INDICES.windows(2).map(|pair| (pair[0] * pair[1]).sqrt()).collect();
    assert!(centres.iter().any(|data| (data - DATA).abs() <= 1e-9 * DATA));
    let mut check = ConstraintTable::new(Check::Recovery, rising, &[CLOCK], &centres);
    check.guesses = Some(vec![vec![WRITTEN; centres.len()]]);
    check.allowed = Some(vec![vec![ALLOWED; centres.len()]]);
    let check_deck = constraint::render(&setup, &spec, &cell_deck(), &arc, &[check]).unwrap();

    // bisection of the missed centre alone
    let mut bisection = ConstraintTable::new(Check::Recovery, rising, &[CLOCK], &[DATA]);
    bisection.guesses = Some(vec![vec![FITTED]]);
    let bisection_deck = constraint::render(&setup, &spec, &cell_deck(), &arc, &[bisection]).unwrap();

    let (in_check, in_bisection) = (relaxed_run(&check_deck), relaxed_run(&bisection_deck));
    assert!(!in_check.is_empty());
    // a listed miss until the relaxed run no longer depends on its deck
    let detail = format!("the relaxed run that judges the centre at clock slew {CLOCK:e} data slew {DATA:e} depends on the other points of its deck: {in_check:?} against {in_bisection:?}");
    common::listed_miss("release:miss:relaxed-reference", in_check == in_bisection, &detail);
}
