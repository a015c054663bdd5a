* switch_inv: an inverter of ideal switches, for hand calculations of the characteriser's figures
* pull-up 10 kOhm, pull-down 5 kOhm, 5 fF inside on Y, 3 fF on A, 1 MOhm from VPWR to VGND
.subckt switch_inv A VGND VNB VPB VPWR Y
.model up sw vt=-1.65 vh=0 ron=10k roff=1e12
.model down sw vt=1.65 vh=0 ron=5k roff=1e12
sup VPWR Y VGND A up
sdown Y VGND A VGND down
cinside Y VGND 5f
cinput A VGND 3f
rleak VPWR VGND 1meg
.ends switch_inv
