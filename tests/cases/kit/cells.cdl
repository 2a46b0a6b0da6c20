* CDL written for the paceline kit tests, one fault per cell.

.SUBCKT paceline_case__multiplier_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN1 Y A VGND VNB nfet_01v8 m=4 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMP2 Y A VPWR VPB pfet_01v8_hvt m=2 w=1.0 l=0.18 sa=0.265
+ sb=0.265 sd=0.28
.ENDS paceline_case__multiplier_1

.SUBCKT paceline_case__model_1 A VGND VNB Y
MMN1 Y A VGND VNB nfet_99v9 m=1 w=0.65 l=0.15 mult=1
.ENDS

.SUBCKT paceline_case__parameter_1 A VGND VNB Y
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 pitch=0.5
.ENDS

.SUBCKT paceline_case__number_1 A VGND VNB Y
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.6S5 l=0.15 mult=1
.ENDS

.SUBCKT paceline_case__suffix_1 A VGND VNB Y
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65u l=0.15 mult=1
.ENDS

.SUBCKT paceline_case__fields_1 A VGND VNB Y
MMN1 Y A VGND nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS

.SUBCKT paceline_case__mult_1 A VGND VNB Y
MMN1 Y A VGND VNB nfet_01v8 m=4 w=0.65 l=0.15 mult=2
.ENDS

.SUBCKT paceline_case__resistor_1 A Y
rR1 A Y sky130_fd_pr__res_generic_po
.ENDS

.SUBCKT paceline_case__width_1 A VGND VNB Y
MMN1 Y A VGND VNB nfet_01v8 m=1 l=0.15 mult=1
.ENDS

.SUBCKT paceline_case__narrow_1 A VGND VNB Y
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.36 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
MMN2 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
MMN3 Y A VGND VNB nfet_01v8 m=1 w=0.41 l=0.15 mult=1
.ENDS

.SUBCKT paceline_case__unbinned_1 A VGND VNB Y
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.30 l=0.15 mult=1
.ENDS

.SUBCKT paceline_case__unended_1 A VGND VNB Y
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
