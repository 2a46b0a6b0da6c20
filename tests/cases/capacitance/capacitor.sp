* ---------------------------------------------------------------------------
* capacitor.sp  linear pin loads for the capacitance test
* ---------------------------------------------------------------------------

* A sees 2 fF to ground and 1 fF to the supply, B sees 0.5 fF to ground.
* Y is held at the supply through a resistor, so the deck's load has a
* driven node.
.subckt paceline_case__capacitor A B VGND VNB VPB VPWR Y
ca_ground  A VGND 2f
ca_supply  A VPWR 1f
cb_ground  B VGND 0.5f
ry_tie     Y VPWR 10k
.ends
