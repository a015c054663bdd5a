* sky130_tinv: Z = !A while TE is high, floating while TE is low
.SUBCKT sky130_tinv A TE VGND VNB VPB VPWR Z
*.PININFO A:I TE:I VGND:I VNB:I VPB:I VPWR:I Z:O
MNE TEB TE VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MPE TEB TE VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 m=1
MNA NA A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MNT Z TE NA VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MPA PA A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 m=1
MPT Z TEB PA VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 m=1
.ENDS sky130_tinv
