* buf_4: rise and fall balance of ne_buf_4, A to X
.param ramp={slew/0.6}

vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vnb vnb 0 0
va a 0 pwl(0 0 2n 0 {2n+ramp} {vdd} 6n {vdd} {6n+ramp} 0)
xdut a vgnd vnb vpb vpwr x ne_buf_4
cload x 0 {cload}

.option method=gear reltol=1e-4
.tran 1p 10n 0 5p

* delays to the rising and falling edge of X
.meas tran a_rise trig v(a) val={vdd/2} rise=1 targ v(x) val={vdd/2} rise=1
.meas tran a_fall trig v(a) val={vdd/2} fall=1 targ v(x) val={vdd/2} fall=1

* 100 (t_rise - t_fall) / mean
.meas tran signed_pct param='200*(a_rise-a_fall)/(a_rise+a_fall)'
.meas tran mismatch_pct param='abs(signed_pct)'
.end
