* ne_buf_4: X = A
* An input inverter of one column drives AB, and the output inverter of four fingers drives X.
.SUBCKT ne_buf_4 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
* input inverter
MN0 AB A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MP0 AB A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5 m=1
* output inverter, one line per finger
MN1 X AB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MN2 X AB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MN3 X AB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MN4 X AB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MP1 X AB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 m=1
MP2 X AB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 m=1
MP3 X AB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 m=1
MP4 X AB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 m=1
.ENDS ne_buf_4
