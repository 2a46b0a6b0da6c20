#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# generate.py  writes the structural Verilog of the timed pipelines
# ---------------------------------------------------------------------------
#
# Plan section 6.1: scan_nand holds 5 sdfxtp_1 registers and nand2_1 chains
# of depth 6, 8, 5 and 7; scan_aoi holds 5 sdfrtp_2 registers and chains of
# a21oi_1 and nand2_1, alternating from an a21oi_1, of depth 5, 7, 6 and 4.
# Side inputs sit at the non-controlling value, so every gate inverts. One
# netlist is written for each library, hd and hdll, under LIBRARY/.
#
# hd/scan_nand_stage2.v is stage 2 of scan_nand alone: r1, the chain of 8
# nand2_1 and r2, with r2's output driving the first gate of stage 3 as in
# scan_nand. The tests compare the product's stage delay with a period sweep
# on it, where the whole pipeline would cost three times as much a transient.
#
# Run from this folder: python3 generate.py

LIBRARIES = ["sky130_fd_sc_hd", "sky130_fd_sc_hdll"]

NAND = ("nand2_1", "A", [("B", "1'b1")])
AOI = ("a21oi_1", "A1", [("A2", "1'b1"), ("B1", "1'b0")])

PIPELINES = [
    ("scan_nand", "sdfxtp_1", [("SCD", "1'b0"), ("SCE", "1'b0")], [6, 8, 5, 7], [NAND]),
    ("scan_aoi", "sdfrtp_2", [("SCD", "1'b0"), ("SCE", "1'b0"), ("RESET_B", "1'b1")], [5, 7, 6, 4], [AOI, NAND]),
]


def netlist(library, name, register, register_pins, depths, gates):
    lines = [
        f"// {name} in {library}: 4 stages between 5 {register} registers",
        "// (plan section 6.1). Written by tests/cases/pipelines/generate.py.",
        "// Side inputs sit at the non-controlling value, so every gate inverts.",
        f"module {name} (clk, din, dout);",
        "  input clk;",
        "  input din;",
        "  output dout;",
    ]
    wires = [f"q{r}" for r in range(5)]
    wires += [f"s{k}_{g}" for k, depth in enumerate(depths, start=1) for g in range(1, depth + 1)]
    lines.append("  wire " + ", ".join(wires) + ";")
    for r in range(5):
        data = "din" if r == 0 else f"s{r}_{depths[r - 1]}"
        pins = [".CLK(clk)", f".D({data})"] + [f".{pin}({value})" for pin, value in register_pins] + [f".Q(q{r})"]
        lines.append(f"  {library}__{register} r{r} ({', '.join(pins)});")
    for k, depth in enumerate(depths, start=1):
        lines.append(f"  // stage {k}: r{k - 1} to r{k}, depth {depth}")
        previous = f"q{k - 1}"
        for g in range(1, depth + 1):
            cell, input_pin, sides = gates[(g - 1) % len(gates)]
            pins = [f".{input_pin}({previous})"] + [f".{pin}({value})" for pin, value in sides] + [f".Y(s{k}_{g})"]
            lines.append(f"  {library}__{cell} g{k}_{g} ({', '.join(pins)});")
            previous = f"s{k}_{g}"
    lines.append("  assign dout = q4;")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def stage_two(library):
    lines = [
        f"// scan_nand_stage2 in {library}: stage 2 of scan_nand alone, between two",
        "// sdfxtp_1 registers, with r2 driving the first gate of stage 3 as in",
        "// scan_nand. Written by tests/cases/pipelines/generate.py.",
        "module scan_nand_stage2 (clk, din, dout);",
        "  input clk;",
        "  input din;",
        "  output dout;",
        "  wire " + ", ".join(["q1", "q2"] + [f"s2_{g}" for g in range(1, 9)]) + ";",
        f"  {library}__sdfxtp_1 r1 (.CLK(clk), .D(din), .SCD(1'b0), .SCE(1'b0), .Q(q1));",
    ]
    previous = "q1"
    for g in range(1, 9):
        lines.append(f"  {library}__nand2_1 g2_{g} (.A({previous}), .B(1'b1), .Y(s2_{g}));")
        previous = f"s2_{g}"
    lines.append(f"  {library}__sdfxtp_1 r2 (.CLK(clk), .D(s2_8), .SCD(1'b0), .SCE(1'b0), .Q(q2));")
    lines.append(f"  {library}__nand2_1 g3_1 (.A(q2), .B(1'b1), .Y(dout));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    import os

    for library in LIBRARIES:
        folder = library.split("_")[-1]
        os.makedirs(folder, exist_ok=True)
        for name, register, register_pins, depths, gates in PIPELINES:
            with open(os.path.join(folder, f"{name}.v"), "w") as out:
                out.write(netlist(library, name, register, register_pins, depths, gates))
    with open(os.path.join("hd", "scan_nand_stage2.v"), "w") as out:
        out.write(stage_two("sky130_fd_sc_hd"))
