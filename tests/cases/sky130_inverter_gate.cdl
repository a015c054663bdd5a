* sky130_inverter_gate: Z = !A while S is high and SB low; AB is the inverter's output
.SUBCKT sky130_inverter_gate A S SB VGND VNB VPB VPWR Z
*.PININFO A:I S:I SB:I VGND:I VNB:I VPB:I VPWR:I Z:O
MN AB A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MP AB A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 m=1
MT Z S AB VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MTP Z SB AB VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 m=1
.ENDS sky130_inverter_gate
