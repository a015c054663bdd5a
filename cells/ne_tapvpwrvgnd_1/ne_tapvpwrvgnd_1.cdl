* ne_tapvpwrvgnd_1: n-well tied to VPWR, substrate tied to VGND; the wells are no pins
.SUBCKT ne_tapvpwrvgnd_1 VGND VPWR
*.PININFO VGND:I VPWR:I
.ENDS ne_tapvpwrvgnd_1
