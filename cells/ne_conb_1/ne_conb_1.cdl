* ne_conb_1: HI = 1, LO = 0
.SUBCKT ne_conb_1 HI LO VGND VNB VPB VPWR
*.PININFO HI:O LO:O VGND:I VNB:I VPB:I VPWR:I
MN0 n1 n1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
MP0 HI n1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
MN1 LO HI VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
.ENDS ne_conb_1
