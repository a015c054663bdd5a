* switch_ebuf: a three-state buffer of ideal switches, for hand calculations of enable and disable arcs
* each path is two 5 kOhm switches in series; 2 fF inside on Z
.subckt switch_ebuf A TE VGND VNB VPB VPWR Z
.model on_high sw vt=1.65 vh=0 ron=5k roff=1e12
.model on_low sw vt=-1.65 vh=0 ron=5k roff=1e12
supdata VPWR up A VGND on_high
supenable up Z TE VGND on_high
sdownenable Z down TE VGND on_high
sdowndata down VGND VGND A on_low
cinside Z VGND 2f
.ends switch_ebuf
