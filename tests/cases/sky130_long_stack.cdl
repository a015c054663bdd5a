* sky130_long_stack: open-drain NAND10 pull-down, Y low while A0 to A9 are all high
.SUBCKT sky130_long_stack A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 VGND VNB VPB VPWR Y
*.PININFO A0:I A1:I A2:I A3:I A4:I A5:I A6:I A7:I A8:I A9:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 n1 A0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MN1 n2 A1 n1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MN2 n3 A2 n2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MN3 n4 A3 n3 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MN4 n5 A4 n4 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MN5 n6 A5 n5 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MN6 n7 A6 n6 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MN7 n8 A7 n7 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MN8 n9 A8 n8 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MN9 Y A9 n9 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
.ENDS sky130_long_stack
