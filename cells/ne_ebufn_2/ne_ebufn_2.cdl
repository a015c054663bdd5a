* ne_ebufn_2: Z = A while TE_B is low, else high impedance
* Inverters on A and TE_B make AN and TE. Each stack device is two fingers, and each finger pair
* is its own series stack with its own inner node, as drawn.
.SUBCKT ne_ebufn_2 A TE_B VGND VNB VPB VPWR Z
*.PININFO A:I TE_B:I VGND:I VNB:I VPB:I VPWR:I Z:O
* input inverters
MNA AN A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.59 l=0.5 m=1
MPA AN A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 m=1
MNT TE TE_B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.59 l=0.5 m=1
MPT TE TE_B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 m=1
* pull-down stack: enable at VGND, data on Z
MNE1 NM1 TE VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.62 l=0.5 m=1
MND1 Z AN NM1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.62 l=0.5 m=1
MND2 Z AN NM2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.62 l=0.5 m=1
MNE2 NM2 TE VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.62 l=0.5 m=1
* pull-up stack: enable at VPWR, data on Z
MPE1 PM1 TE_B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 m=1
MPD1 Z AN PM1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 m=1
MPD2 Z AN PM2 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 m=1
MPE2 PM2 TE_B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 m=1
.ENDS ne_ebufn_2
