* ne_mux2_direct_schematic: the rejected multiplexer, X = S ? A1 : A0 with each data pin wired straight onto its transmission gate
* Built from ne_mux2_schematic without its data inverters. The inverter ahead of the output inverter restores the polarity.
* A test case of the ne_mux2_1 driver study, whose select run must fail on it.
.subckt ne_mux2_direct_schematic A0 A1 S VGND VNB VPB VPWR X
xsn s_b S VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
xsp s_b S VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
xg0n middle s_b A0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
xg0p middle S A0 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5
xg1n middle S A1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
xg1p middle s_b A1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5
xmn middle_b middle VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
xmp middle_b middle VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
xxn X middle_b VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
xxp X middle_b VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5
.ends ne_mux2_direct_schematic
