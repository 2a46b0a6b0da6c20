// ---------------------------------------------------------------------------
// unlinked.v  mapping_logic mapped to hd cells, for an hdll link
// ---------------------------------------------------------------------------

module mapping_logic (a, b, c, d, y, z, w);
  input a;
  input b;
  input c;
  input d;
  output y;
  output z;
  output w;
  wire ab;
  wire cd;
  wire abc;

  sky130_fd_sc_hd__a21oi_1 u1 (.A1(a), .A2(b), .B1(c), .Y(y));
  sky130_fd_sc_hd__nand2_1 u2 (.A(a), .B(b), .Y(ab));
  sky130_fd_sc_hd__nand2_1 u3 (.A(c), .B(d), .Y(cd));
  sky130_fd_sc_hd__nand2_1 u4 (.A(ab), .B(cd), .Y(z));
  sky130_fd_sc_hd__inv_1   u5 (.A(ab), .Y(abc));
  sky130_fd_sc_hd__nand2_1 u6 (.A(abc), .B(c), .Y(w));
endmodule
