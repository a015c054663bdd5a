* sky130_two_inverters: Y1 = !A1, Y2 = !A2, with the sources of both on one column
.SUBCKT sky130_two_inverters A1 A2 VGND VNB VPB VPWR Y1 Y2
*.PININFO A1:I A2:I VGND:I VNB:I VPB:I VPWR:I Y1:O Y2:O
MN1 Y1 A1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MP1 Y1 A1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5 m=1
MN2 Y2 A2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MP2 Y2 A2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5 m=1
.ENDS sky130_two_inverters
