* The device of units.cdl written the way the hd netlist writes it.

.subckt paceline_case__hd_nfet_1 D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
