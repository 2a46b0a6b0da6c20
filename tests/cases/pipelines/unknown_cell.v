// ---------------------------------------------------------------------------
// unknown_cell.v  hd scan_nand with a nor2_1 outside the CI sample
// ---------------------------------------------------------------------------

// g2_3 is a nor2_1 with B tied low, so the chain still inverts. The CI
// sample of hd holds no nor2_1, so OpenSTA cannot link it.
module scan_nand (clk, din, dout);
  input clk;
  input din;
  output dout;
  wire q0, q1, q2, q3, q4, s1_1, s1_2, s1_3, s1_4, s1_5, s1_6, s2_1, s2_2, s2_3, s2_4, s2_5, s2_6, s2_7, s2_8, s3_1, s3_2, s3_3, s3_4, s3_5, s4_1, s4_2, s4_3, s4_4, s4_5, s4_6, s4_7;
  sky130_fd_sc_hd__sdfxtp_1 r0 (.CLK(clk), .D(din), .SCD(1'b0), .SCE(1'b0), .Q(q0));
  sky130_fd_sc_hd__sdfxtp_1 r1 (.CLK(clk), .D(s1_6), .SCD(1'b0), .SCE(1'b0), .Q(q1));
  sky130_fd_sc_hd__sdfxtp_1 r2 (.CLK(clk), .D(s2_8), .SCD(1'b0), .SCE(1'b0), .Q(q2));
  sky130_fd_sc_hd__sdfxtp_1 r3 (.CLK(clk), .D(s3_5), .SCD(1'b0), .SCE(1'b0), .Q(q3));
  sky130_fd_sc_hd__sdfxtp_1 r4 (.CLK(clk), .D(s4_7), .SCD(1'b0), .SCE(1'b0), .Q(q4));
  // stage 1: r0 to r1, depth 6
  sky130_fd_sc_hd__nand2_1 g1_1 (.A(q0), .B(1'b1), .Y(s1_1));
  sky130_fd_sc_hd__nand2_1 g1_2 (.A(s1_1), .B(1'b1), .Y(s1_2));
  sky130_fd_sc_hd__nand2_1 g1_3 (.A(s1_2), .B(1'b1), .Y(s1_3));
  sky130_fd_sc_hd__nand2_1 g1_4 (.A(s1_3), .B(1'b1), .Y(s1_4));
  sky130_fd_sc_hd__nand2_1 g1_5 (.A(s1_4), .B(1'b1), .Y(s1_5));
  sky130_fd_sc_hd__nand2_1 g1_6 (.A(s1_5), .B(1'b1), .Y(s1_6));
  // stage 2: r1 to r2, depth 8
  sky130_fd_sc_hd__nand2_1 g2_1 (.A(q1), .B(1'b1), .Y(s2_1));
  sky130_fd_sc_hd__nand2_1 g2_2 (.A(s2_1), .B(1'b1), .Y(s2_2));
  sky130_fd_sc_hd__nor2_1 g2_3 (.A(s2_2), .B(1'b0), .Y(s2_3));
  sky130_fd_sc_hd__nand2_1 g2_4 (.A(s2_3), .B(1'b1), .Y(s2_4));
  sky130_fd_sc_hd__nand2_1 g2_5 (.A(s2_4), .B(1'b1), .Y(s2_5));
  sky130_fd_sc_hd__nand2_1 g2_6 (.A(s2_5), .B(1'b1), .Y(s2_6));
  sky130_fd_sc_hd__nand2_1 g2_7 (.A(s2_6), .B(1'b1), .Y(s2_7));
  sky130_fd_sc_hd__nand2_1 g2_8 (.A(s2_7), .B(1'b1), .Y(s2_8));
  // stage 3: r2 to r3, depth 5
  sky130_fd_sc_hd__nand2_1 g3_1 (.A(q2), .B(1'b1), .Y(s3_1));
  sky130_fd_sc_hd__nand2_1 g3_2 (.A(s3_1), .B(1'b1), .Y(s3_2));
  sky130_fd_sc_hd__nand2_1 g3_3 (.A(s3_2), .B(1'b1), .Y(s3_3));
  sky130_fd_sc_hd__nand2_1 g3_4 (.A(s3_3), .B(1'b1), .Y(s3_4));
  sky130_fd_sc_hd__nand2_1 g3_5 (.A(s3_4), .B(1'b1), .Y(s3_5));
  // stage 4: r3 to r4, depth 7
  sky130_fd_sc_hd__nand2_1 g4_1 (.A(q3), .B(1'b1), .Y(s4_1));
  sky130_fd_sc_hd__nand2_1 g4_2 (.A(s4_1), .B(1'b1), .Y(s4_2));
  sky130_fd_sc_hd__nand2_1 g4_3 (.A(s4_2), .B(1'b1), .Y(s4_3));
  sky130_fd_sc_hd__nand2_1 g4_4 (.A(s4_3), .B(1'b1), .Y(s4_4));
  sky130_fd_sc_hd__nand2_1 g4_5 (.A(s4_4), .B(1'b1), .Y(s4_5));
  sky130_fd_sc_hd__nand2_1 g4_6 (.A(s4_5), .B(1'b1), .Y(s4_6));
  sky130_fd_sc_hd__nand2_1 g4_7 (.A(s4_6), .B(1'b1), .Y(s4_7));
  assign dout = q4;
endmodule
