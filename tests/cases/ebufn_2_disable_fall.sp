* ebufn_2 disable fall: TE_B rises and a 50 kOhm pull moves Z by 10 % of the swing from where the driver held it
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

* Z as the driver held it against the pull, sampled until TE_B is at half swing and then kept
ebuffer zcopy 0 z 0 1
vsample sample 0 pwl(0 1 {2n+ramp/2} 1 {2n+ramp/2+10p} 0)
shold zcopy held sample 0 sampler
.model sampler sw vt=0.5 vh=0.1 ron=10 roff=1e15
chold held 0 1p
bmoved moved 0 v={v(held)-v(z)}

.option method=gear reltol=1e-4
.tran 1p 12n 0 5p

.meas tran disable_fall trig v(te_b) val={vdd/2} rise=1 targ v(moved) val={0.1*vdd} rise=1
.end
