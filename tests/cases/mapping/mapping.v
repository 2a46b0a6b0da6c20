// ---------------------------------------------------------------------------
// mapping.v  small design for the Yosys mapping gate
// ---------------------------------------------------------------------------

// The libraries hold no plain D flip-flop, so Yosys could not map an
// inferred register. The scan flip-flops and their clock gate are therefore
// instantiated, and the logic and the latch are left to Yosys.
module mapping_top (
  input      clk,
  input      enable,
  input      scan_enable,
  input      scan_in,
  input      a,
  input      b,
  input      c,
  input      d,
  output     y,
  output reg held,
  output     q0,
  output     q1
);
  wire gated_clock;

  // and-or-invert and nand chain
  wire n1 = ~(a & b);
  wire n2 = ~(n1 & c);
  wire n3 = ~(n2 & d);

  assign y = ~((a & b) | c);

  // transparent while clk is high, so that OpenSTA times it on the clock
  always_latch
    if (clk) held <= d;

  // gated scan flip-flops
  sky130_fd_sc_hd__sdlclkp_4 clock_gate (.CLK(clk), .GATE(enable), .SCE(scan_enable), .GCLK(gated_clock));
  sky130_fd_sc_hd__sdfxtp_1  flop0      (.CLK(gated_clock), .D(n3), .SCD(scan_in), .SCE(scan_enable), .Q(q0));
  sky130_fd_sc_hd__sdfxtp_1  flop1      (.CLK(gated_clock), .D(~((q0 & held) | d)), .SCD(q0), .SCE(scan_enable), .Q(q1));
endmodule

// logic alone, mapped to each library by itself
module mapping_logic (
  input  a,
  input  b,
  input  c,
  input  d,
  output y,
  output z,
  output w
);
  assign y = ~((a & b) | c);
  assign z = ~(~(a & b) & ~(c & d));
  assign w = ~(a & b & c);
endmodule
