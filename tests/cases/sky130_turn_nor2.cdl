* sky130_turn_nor2: Y = !(A | B)
.SUBCKT sky130_turn_nor2 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
MNA Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MNB Y B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MPA n1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5 m=1
MPB Y B n1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5 m=1
.ENDS sky130_turn_nor2
