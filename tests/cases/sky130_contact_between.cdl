* sky130_contact_between: two inverters' worth of devices in parallel on Y
.SUBCKT sky130_contact_between A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN1 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MN2 Y B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
MP1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 m=1
MP2 Y B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5 m=1
.ENDS sky130_contact_between
