* ebufn_2 disable fall: TE_B rises and a 50 kOhm pull moves Z by 10 % of the swing from its level at TE_B's half swing
.param ramp={slew/0.6}

vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vnb vnb 0 0
va a 0 {vdd}
vte_b te_b 0 pwl(0 0 2n 0 {2n+ramp} {vdd})
xdut a te_b vgnd vnb vpb vpwr z ne_ebufn_2
cload z 0 {cload}
rpull z vgnd 50k

.option method=gear reltol=1e-4
.tran 1p 12n 0 1p

* Z's level at TE_B's half swing is interpolated between time points, because coupling from a
* fast TE_B edge still moves Z there.
.control
run
let swing = v(vpwr)[0]
let half = swing / 2
meas tran held find v(z) when v(te_b)=$&half rise=1
let level = held - 0.1 * swing
meas tran disable_fall trig v(te_b) val=$&half rise=1 targ v(z) val=$&level fall=1
.endc
.end
