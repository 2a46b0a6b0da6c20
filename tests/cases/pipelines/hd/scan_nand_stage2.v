// scan_nand_stage2 in sky130_fd_sc_hd: stage 2 of scan_nand alone, between two
// sdfxtp_1 registers, with r2 driving the first gate of stage 3 as in
// scan_nand. Written by tests/cases/pipelines/generate.py.
module scan_nand_stage2 (clk, din, dout);
  input clk;
  input din;
  output dout;
  wire q1, q2, s2_1, s2_2, s2_3, s2_4, s2_5, s2_6, s2_7, s2_8;
  sky130_fd_sc_hd__sdfxtp_1 r1 (.CLK(clk), .D(din), .SCD(1'b0), .SCE(1'b0), .Q(q1));
  sky130_fd_sc_hd__nand2_1 g2_1 (.A(q1), .B(1'b1), .Y(s2_1));
  sky130_fd_sc_hd__nand2_1 g2_2 (.A(s2_1), .B(1'b1), .Y(s2_2));
  sky130_fd_sc_hd__nand2_1 g2_3 (.A(s2_2), .B(1'b1), .Y(s2_3));
  sky130_fd_sc_hd__nand2_1 g2_4 (.A(s2_3), .B(1'b1), .Y(s2_4));
  sky130_fd_sc_hd__nand2_1 g2_5 (.A(s2_4), .B(1'b1), .Y(s2_5));
  sky130_fd_sc_hd__nand2_1 g2_6 (.A(s2_5), .B(1'b1), .Y(s2_6));
  sky130_fd_sc_hd__nand2_1 g2_7 (.A(s2_6), .B(1'b1), .Y(s2_7));
  sky130_fd_sc_hd__nand2_1 g2_8 (.A(s2_7), .B(1'b1), .Y(s2_8));
  sky130_fd_sc_hd__sdfxtp_1 r2 (.CLK(clk), .D(s2_8), .SCD(1'b0), .SCE(1'b0), .Q(q2));
  sky130_fd_sc_hd__nand2_1 g3_1 (.A(q2), .B(1'b1), .Y(dout));
endmodule
