* sky130_three_fingers: open-drain pull-down, three fingers of 0.42 um
.SUBCKT sky130_three_fingers A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.5 m=1
.ENDS sky130_three_fingers
