// ---------------------------------------------------------------------------
// deck.rs  tests of template rendering, numbers and instances
// ---------------------------------------------------------------------------

use paceline::deck::{Values, instance, node, pwl, render, spice_number, subckt_ports};
use paceline::kit::{HD, KIT_NAME, Kit, subckt_pins};

// A cut-down netlist in the kit's layout, with a cell whose name starts
// with another's.
const NETLIST: &str = "\
* two cells
.subckt sky130_fd_sc_hd__nand2_12 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.SUBCKT sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 a_113_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
";

// ports split over a continuation line, as sdfbbn_1 is in the kit
const CONTINUED: &str = "\
.subckt sky130_fd_sc_hd__sdfbbn_1 CLK_N D RESET_B SCD SCE SET_B VGND VNB VPB VPWR
+ Q Q_N
.ends
";

fn significant_digits(text: &str) -> usize {
    let mantissa = text.split(['e', 'E']).next().unwrap();
    mantissa.chars().filter(char::is_ascii_digit).count()
}

// ---------------------------------------------------------------------------
// Rendering
// ---------------------------------------------------------------------------

#[test]
fn render_fills_every_key() {
    let mut values = Values::new();
    values.set("cell", "inv_1").num("load", 5e-15);
    let text = render(
        "* {{cell}}\ncload out 0 {{load}}\n* {{cell}} again\n",
        &values,
    )
    .unwrap();
    assert_eq!(
        text,
        "* inv_1\ncload out 0 5.00000000000e-15\n* inv_1 again\n"
    );
}

#[test]
fn render_missing_value_fails() {
    let mut values = Values::new();
    values.set("cell", "inv_1");
    let error = format!("{:#}", render("{{cell}} {{load}}", &values).unwrap_err());
    assert!(error.contains("load"), "{error}");
}

#[test]
fn render_unused_value_fails() {
    let mut values = Values::new();
    values.set("cell", "inv_1").set("load", "1e-15");
    let error = format!("{:#}", render("{{cell}}", &values).unwrap_err());
    assert!(error.contains("load"), "{error}");
}

#[test]
fn render_unclosed_braces_fail() {
    let mut values = Values::new();
    values.set("cell", "inv_1");
    assert!(render("{{cell}} {{load", &values).is_err());
    assert!(render("{{cell", &values).is_err());
}

// ---------------------------------------------------------------------------
// Numbers and waveforms
// ---------------------------------------------------------------------------

#[test]
fn spice_number_keeps_twelve_digits() {
    for value in [
        1.0,
        -2.5e-12,
        1.23456789012345e-10,
        6.02214076e23,
        9.999999999996e-13,
        1e-300,
    ] {
        let text = spice_number(value);
        assert_eq!(significant_digits(&text), 12, "{text}");
        let back: f64 = text.parse().unwrap();
        assert!(
            (back - value).abs() <= 5e-12 * value.abs(),
            "{value:e} came back as {back:e}"
        );
    }
}

#[test]
fn spice_number_round_trips_twelve_digit_values() {
    for value in [1.23456789012e-10, -7.5e-9, 1.8, 0.075, 4.26906e-10] {
        let back: f64 = spice_number(value).parse().unwrap();
        assert_eq!(back, value);
    }
    assert_eq!(spice_number(0.0), "0");
}

#[test]
fn pwl_pairs_in_order() {
    let text = pwl(&[(0.0, 0.0), (1e-9, 0.0), (1.1e-9, 1.8)]).unwrap();
    let words: Vec<f64> = text
        .split_whitespace()
        .map(|word| word.parse().unwrap())
        .collect();
    assert_eq!(words, [0.0, 0.0, 1e-9, 0.0, 1.1e-9, 1.8]);
}

#[test]
fn pwl_non_increasing_times_fail() {
    assert!(pwl(&[(0.0, 0.0), (1e-9, 0.0), (1e-9, 1.8)]).is_err());
    assert!(pwl(&[(0.0, 0.0), (2e-9, 0.0), (1e-9, 1.8)]).is_err());
    assert!(pwl(&[(0.0, 0.0), (f64::NAN, 1.8)]).is_err());
}

// ---------------------------------------------------------------------------
// Nodes and instances
// ---------------------------------------------------------------------------

#[test]
fn supplies_and_bodies_go_to_rails() {
    assert_eq!(node("VPWR"), "vpwr");
    assert_eq!(node("VPB"), "vpwr");
    assert_eq!(node("VGND"), "vgnd");
    assert_eq!(node("VNB"), "vgnd");
    assert_eq!(node("SCE"), "sce");
    assert_eq!(node("Q_N"), "q_n");
}

#[test]
fn instance_follows_port_order() {
    let ports = subckt_ports(NETLIST, "sky130_fd_sc_hd__nand2_1").unwrap();
    assert_eq!(ports, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]);
    assert_eq!(
        instance(NETLIST, "sky130_fd_sc_hd__nand2_1").unwrap(),
        "xcell a b vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__nand2_1"
    );
}

#[test]
fn instance_of_missing_cell_fails() {
    assert!(instance(NETLIST, "sky130_fd_sc_hd__nand2").is_err());
    assert!(instance(NETLIST, "sky130_fd_sc_hd__inv_1").is_err());
    assert!(instance("", "sky130_fd_sc_hd__nand2_1").is_err());
}

#[test]
fn instance_joins_continuation_lines() {
    let ports = subckt_ports(CONTINUED, "sky130_fd_sc_hd__sdfbbn_1").unwrap();
    assert_eq!(ports.last().map(String::as_str), Some("Q_N"));
    assert_eq!(
        instance(CONTINUED, "sky130_fd_sc_hd__sdfbbn_1").unwrap(),
        "xcell clk_n d reset_b scd sce set_b vgnd vgnd vpwr vpwr q q_n sky130_fd_sc_hd__sdfbbn_1"
    );
}

// CI always sets $PDK_ROOT, so a missing kit fails here rather than skipping.
#[test]
fn instance_of_kit_flip_flop() {
    let kit = Kit::from_env(KIT_NAME).expect("PDK_ROOT must point at the kit");
    let subckt = kit.subckt(HD, "sdfxtp_1").unwrap();
    let cell = "sky130_fd_sc_hd__sdfxtp_1";
    assert_eq!(
        subckt_ports(&subckt, cell).unwrap(),
        subckt_pins(&subckt).unwrap()
    );
    assert_eq!(
        instance(&subckt, cell).unwrap(),
        "xcell clk d scd sce vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__sdfxtp_1"
    );
}
