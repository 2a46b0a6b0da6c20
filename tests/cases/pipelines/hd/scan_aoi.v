// scan_aoi in sky130_fd_sc_hd: 4 stages between 5 sdfrtp_2 registers
// (plan section 6.1). Written by tests/cases/pipelines/generate.py.
// Side inputs sit at the non-controlling value, so every gate inverts.
module scan_aoi (clk, din, dout);
  input clk;
  input din;
  output dout;
  wire q0, q1, q2, q3, q4, s1_1, s1_2, s1_3, s1_4, s1_5, s2_1, s2_2, s2_3, s2_4, s2_5, s2_6, s2_7, s3_1, s3_2, s3_3, s3_4, s3_5, s3_6, s4_1, s4_2, s4_3, s4_4;
  sky130_fd_sc_hd__sdfrtp_2 r0 (.CLK(clk), .D(din), .SCD(1'b0), .SCE(1'b0), .RESET_B(1'b1), .Q(q0));
  sky130_fd_sc_hd__sdfrtp_2 r1 (.CLK(clk), .D(s1_5), .SCD(1'b0), .SCE(1'b0), .RESET_B(1'b1), .Q(q1));
  sky130_fd_sc_hd__sdfrtp_2 r2 (.CLK(clk), .D(s2_7), .SCD(1'b0), .SCE(1'b0), .RESET_B(1'b1), .Q(q2));
  sky130_fd_sc_hd__sdfrtp_2 r3 (.CLK(clk), .D(s3_6), .SCD(1'b0), .SCE(1'b0), .RESET_B(1'b1), .Q(q3));
  sky130_fd_sc_hd__sdfrtp_2 r4 (.CLK(clk), .D(s4_4), .SCD(1'b0), .SCE(1'b0), .RESET_B(1'b1), .Q(q4));
  // stage 1: r0 to r1, depth 5
  sky130_fd_sc_hd__a21oi_1 g1_1 (.A1(q0), .A2(1'b1), .B1(1'b0), .Y(s1_1));
  sky130_fd_sc_hd__nand2_1 g1_2 (.A(s1_1), .B(1'b1), .Y(s1_2));
  sky130_fd_sc_hd__a21oi_1 g1_3 (.A1(s1_2), .A2(1'b1), .B1(1'b0), .Y(s1_3));
  sky130_fd_sc_hd__nand2_1 g1_4 (.A(s1_3), .B(1'b1), .Y(s1_4));
  sky130_fd_sc_hd__a21oi_1 g1_5 (.A1(s1_4), .A2(1'b1), .B1(1'b0), .Y(s1_5));
  // stage 2: r1 to r2, depth 7
  sky130_fd_sc_hd__a21oi_1 g2_1 (.A1(q1), .A2(1'b1), .B1(1'b0), .Y(s2_1));
  sky130_fd_sc_hd__nand2_1 g2_2 (.A(s2_1), .B(1'b1), .Y(s2_2));
  sky130_fd_sc_hd__a21oi_1 g2_3 (.A1(s2_2), .A2(1'b1), .B1(1'b0), .Y(s2_3));
  sky130_fd_sc_hd__nand2_1 g2_4 (.A(s2_3), .B(1'b1), .Y(s2_4));
  sky130_fd_sc_hd__a21oi_1 g2_5 (.A1(s2_4), .A2(1'b1), .B1(1'b0), .Y(s2_5));
  sky130_fd_sc_hd__nand2_1 g2_6 (.A(s2_5), .B(1'b1), .Y(s2_6));
  sky130_fd_sc_hd__a21oi_1 g2_7 (.A1(s2_6), .A2(1'b1), .B1(1'b0), .Y(s2_7));
  // stage 3: r2 to r3, depth 6
  sky130_fd_sc_hd__a21oi_1 g3_1 (.A1(q2), .A2(1'b1), .B1(1'b0), .Y(s3_1));
  sky130_fd_sc_hd__nand2_1 g3_2 (.A(s3_1), .B(1'b1), .Y(s3_2));
  sky130_fd_sc_hd__a21oi_1 g3_3 (.A1(s3_2), .A2(1'b1), .B1(1'b0), .Y(s3_3));
  sky130_fd_sc_hd__nand2_1 g3_4 (.A(s3_3), .B(1'b1), .Y(s3_4));
  sky130_fd_sc_hd__a21oi_1 g3_5 (.A1(s3_4), .A2(1'b1), .B1(1'b0), .Y(s3_5));
  sky130_fd_sc_hd__nand2_1 g3_6 (.A(s3_5), .B(1'b1), .Y(s3_6));
  // stage 4: r3 to r4, depth 4
  sky130_fd_sc_hd__a21oi_1 g4_1 (.A1(q3), .A2(1'b1), .B1(1'b0), .Y(s4_1));
  sky130_fd_sc_hd__nand2_1 g4_2 (.A(s4_1), .B(1'b1), .Y(s4_2));
  sky130_fd_sc_hd__a21oi_1 g4_3 (.A1(s4_2), .A2(1'b1), .B1(1'b0), .Y(s4_3));
  sky130_fd_sc_hd__nand2_1 g4_4 (.A(s4_3), .B(1'b1), .Y(s4_4));
  assign dout = q4;
endmodule
