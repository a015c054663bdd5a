* ne_tinv_schematic: a thick-oxide three-state inverter drawn only as a schematic, Z = !A when TE is high
.subckt ne_tinv_schematic A TE VGND VNB VPB VPWR Z
xteinv te_b TE VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
xteinvp te_b TE VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
xpdata pmid A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5
xpenable Z te_b pmid VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5
xnenable Z TE nmid VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
xndata nmid A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
.ends ne_tinv_schematic
