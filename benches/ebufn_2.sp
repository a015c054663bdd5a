* ebufn_2: rise and fall balance of ne_ebufn_2, A to Z with the driver enabled
.param ramp={slew/0.6}

* TE_B stays low, so the driver is on for the whole run. A rises 2 ns in and falls at 8 ns, which
* leaves the slowest edge at 90 fF room to settle before the next one.
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vnb vnb 0 0
vte_b te_b 0 0
va a 0 pwl(0 0 2n 0 {2n+ramp} {vdd} 8n {vdd} {8n+ramp} 0)
xdut a te_b vgnd vnb vpb vpwr z ne_ebufn_2
cload z 0 {cload}

.option method=gear reltol=1e-4
.tran 1p 14n 0 5p

* delays to the rising and falling edge of Z
.meas tran a_rise trig v(a) val={vdd/2} rise=1 targ v(z) val={vdd/2} rise=1
.meas tran a_fall trig v(a) val={vdd/2} fall=1 targ v(z) val={vdd/2} fall=1

* 100 (t_rise - t_fall) / mean
.meas tran signed_pct param='200*(a_rise-a_fall)/(a_rise+a_fall)'
.meas tran mismatch_pct param='abs(signed_pct)'
.end
