* ne_ebufn_schematic: ne_ebufn_2 drawn only as a schematic, Z = A while TE_B is low, else high impedance
* Each stack device is two fingers of one template column (0.65 um n, 1.70 um p) in one strip:
* rail, enable, inner node, data, Z, data, inner node, enable, rail. Diffusion sizes follow what Magic
* reports for our drawn cells: 0.285 um at the end of a strip, 0.14 um on each side of a shared region.
.subckt ne_ebufn_schematic A TE_B VGND VNB VPB VPWR Z
* input inverters
xainvn AN A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 ad=0.18525 pd=1.87 as=0.18525 ps=1.87
xainvp AN A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5 ad=0.4845 pd=3.97 as=0.4845 ps=3.97
xteinvn TE TE_B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 ad=0.18525 pd=1.87 as=0.18525 ps=1.87
xteinvp TE TE_B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5 ad=0.4845 pd=3.97 as=0.4845 ps=3.97
* pull-up stack
xpenable1 pmid TE_B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5 ad=0.238 pd=1.98 as=0.4845 ps=3.97
xpenable2 pmid TE_B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5 ad=0.238 pd=1.98 as=0.4845 ps=3.97
xpdata1 Z AN pmid VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5 ad=0.238 pd=1.98 as=0.238 ps=1.98
xpdata2 Z AN pmid VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5 ad=0.238 pd=1.98 as=0.238 ps=1.98
* pull-down stack
xndata1 Z AN nmid VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 ad=0.091 pd=0.93 as=0.091 ps=0.93
xndata2 Z AN nmid VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 ad=0.091 pd=0.93 as=0.091 ps=0.93
xnenable1 nmid TE VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 ad=0.091 pd=0.93 as=0.18525 ps=1.87
xnenable2 nmid TE VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 ad=0.091 pd=0.93 as=0.18525 ps=1.87
* wiring on Z
cwire Z VGND 0.5f
.ends ne_ebufn_schematic
