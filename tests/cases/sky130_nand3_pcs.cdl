* sky130_nand3_pcs: Y = !(A & B & C)
.SUBCKT sky130_nand3_pcs A B C VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN1 x1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MN2 x2 B x1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MN3 Y C x2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 m=1
MP1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 m=1
MP2 Y B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 m=1
MP3 Y C VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 m=1
.ENDS sky130_nand3_pcs
