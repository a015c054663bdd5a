* ne_mux2_schematic: a thick-oxide multiplexer drawn only as a schematic, X = S ? A1 : A0
* An inverter on each input, a transmission gate for each data input, an output inverter.
.subckt ne_mux2_schematic A0 A1 S VGND VNB VPB VPWR X
xa0n a0_b A0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
xa0p a0_b A0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
xa1n a1_b A1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
xa1p a1_b A1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
xsn s_b S VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
xsp s_b S VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
xg0n middle s_b a0_b VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
xg0p middle S a0_b VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5
xg1n middle S a1_b VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
xg1p middle s_b a1_b VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5
xxn X middle VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
xxp X middle VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5
.ends ne_mux2_schematic
