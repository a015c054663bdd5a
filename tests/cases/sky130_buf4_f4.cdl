* sky130_buf4_f4: X = A through two inverters, the second of four fingers
.SUBCKT sky130_buf4_f4 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
MN1 AB A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MP1 AB A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5 m=1
MN2A X AB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.57 l=0.5 m=1
MN2B X AB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.57 l=0.5 m=1
MN2C X AB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.57 l=0.5 m=1
MN2D X AB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.57 l=0.5 m=1
MP2A X AB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5 m=1
MP2B X AB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5 m=1
MP2C X AB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5 m=1
MP2D X AB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5 m=1
.ENDS sky130_buf4_f4
