* sky130_diff_strip_gap: open-drain NAND2 pull-down, Y low while A and B are high
.SUBCKT sky130_diff_strip_gap A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN1 n1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MN2 Y B n1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
.ENDS sky130_diff_strip_gap
