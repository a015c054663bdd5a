* sky130_width_step: ne_mux2_1 with its transmission gates' p-channel devices at 1.20 um
* An inverter on each data input drives its transmission gate, the select inverter makes SB, and
* the output inverter restores the polarity from Z.
.SUBCKT sky130_width_step A0 A1 S VGND VNB VPB VPWR X
*.PININFO A0:I A1:I S:I VGND:I VNB:I VPB:I VPWR:I X:O
* data path 0: input inverter and gate, on while S is low
MN0 D0 A0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MP0 D0 A0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5 m=1
MT0N Z SB D0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MT0P Z S D0 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 m=1
* data path 1: on while S is high
MN1 D1 A1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MP1 D1 A1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5 m=1
MT1N Z S D1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MT1P Z SB D1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 m=1
* select inverter
MSN SB S VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MSP SB S VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5 m=1
* output inverter
MXN X Z VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MXP X Z VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.58 l=0.5 m=1
.ENDS sky130_width_step
