// ---------------------------------------------------------------------------
// tristate.v  logic with a three-state driver that no library maps
// ---------------------------------------------------------------------------

module mapping_top (
  input  clk,
  input  a,
  input  b,
  output y
);
  assign y = ~(a & b);
endmodule

module mapping_logic (
  input  a,
  input  b,
  input  enable,
  output y
);
  assign y = enable ? ~(a & b) : 1'bz;
endmodule
