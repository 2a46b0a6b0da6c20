* One hdll-style device, for the ngspice check of CDL units.

.SUBCKT paceline_case__nfet_1 D G S B
MMN1 D G S B nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS paceline_case__nfet_1
