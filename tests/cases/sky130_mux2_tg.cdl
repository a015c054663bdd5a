* sky130_mux2_tg: Z = D0 while S is low and SB high, D1 while S is high and SB low
.SUBCKT sky130_mux2_tg D0 D1 S SB VGND VNB VPB VPWR Z
*.PININFO D0:I D1:I S:I SB:I VGND:I VNB:I VPB:I VPWR:I Z:O
MG0N Z SB D0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MG0P Z S D0 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 m=1
MG1N Z S D1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MG1P Z SB D1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 m=1
.ENDS sky130_mux2_tg
