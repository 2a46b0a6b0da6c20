* Netlist written for the paceline kit tests.

.subckt paceline_case__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.SUBCKT paceline_case__buf_1 A VGND VNB VPB VPWR
+ X
X0 n A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 X n VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 X n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ENDS

.subckt paceline_case__unended_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
