* sky130_pin_far: Y = !A
.SUBCKT sky130_pin_far A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MP Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5 m=1
.ENDS sky130_pin_far
