* ne_fill_1: fill, no devices
.SUBCKT ne_fill_1 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS ne_fill_1
