* sky130_four_fingers: Y = !A, each device in four fingers
.SUBCKT sky130_four_fingers A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN1 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
MN2 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
MN3 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
MN4 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
MP1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 m=1
MP2 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 m=1
MP3 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 m=1
MP4 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 m=1
.ENDS sky130_four_fingers
