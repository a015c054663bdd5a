* mux2_1: rise and fall balance and data skew of ne_mux2_1, A0 and A1 to X
.param ramp={slew/0.6}

* One run of four 12 ns segments, one for each data arc and side state. The side inputs move at
* the start of a segment, and the data input rises 3 ns in and falls 4.5 ns later.
*   0 ns   S = 0, A1 = 0, A0 moves
*  12 ns   S = 0, A1 = 1, A0 moves
*  24 ns   S = 1, A0 = 0, A1 moves
*  36 ns   S = 1, A0 = 1, A1 moves
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vnb vnb 0 0
va0 a0 0 pwl(0 0 3n 0 {3n+ramp} {vdd} 7.5n {vdd} {7.5n+ramp} 0
+ 15n 0 {15n+ramp} {vdd} 19.5n {vdd} {19.5n+ramp} 0 36n 0 {36n+ramp} {vdd})
va1 a1 0 pwl(0 0 12n 0 {12n+ramp} {vdd} 24n {vdd} {24n+ramp} 0
+ 27n 0 {27n+ramp} {vdd} 31.5n {vdd} {31.5n+ramp} 0 39n 0 {39n+ramp} {vdd} 43.5n {vdd} {43.5n+ramp} 0)
vs s 0 pwl(0 0 24n 0 {24n+ramp} {vdd})
xdut a0 a1 s vgnd vnb vpb vpwr x ne_mux2_1
cload x 0 {cload}

.option method=gear reltol=1e-4
.tran 1p 48n 0 5p

* delays to the rising and falling edge of X, named by data input, edge of X and the idle data
* input's level
.meas tran a0_rise_a1_low trig v(a0) val={vdd/2} td=2n rise=1 targ v(x) val={vdd/2} td=2n rise=1
.meas tran a0_fall_a1_low trig v(a0) val={vdd/2} td=2n fall=1 targ v(x) val={vdd/2} td=2n fall=1
.meas tran a0_rise_a1_high trig v(a0) val={vdd/2} td=14n rise=1 targ v(x) val={vdd/2} td=14n rise=1
.meas tran a0_fall_a1_high trig v(a0) val={vdd/2} td=14n fall=1 targ v(x) val={vdd/2} td=14n fall=1
.meas tran a1_rise_a0_low trig v(a1) val={vdd/2} td=26n rise=1 targ v(x) val={vdd/2} td=26n rise=1
.meas tran a1_fall_a0_low trig v(a1) val={vdd/2} td=26n fall=1 targ v(x) val={vdd/2} td=26n fall=1
.meas tran a1_rise_a0_high trig v(a1) val={vdd/2} td=38n rise=1 targ v(x) val={vdd/2} td=38n rise=1
.meas tran a1_fall_a0_high trig v(a1) val={vdd/2} td=38n fall=1 targ v(x) val={vdd/2} td=38n fall=1

* signed balance of each arc and side state, 100 (t_rise - t_fall) / mean
.meas tran a0_a1_low_pct param='200*(a0_rise_a1_low-a0_fall_a1_low)/(a0_rise_a1_low+a0_fall_a1_low)'
.meas tran a0_a1_high_pct param='200*(a0_rise_a1_high-a0_fall_a1_high)/(a0_rise_a1_high+a0_fall_a1_high)'
.meas tran a1_a0_low_pct param='200*(a1_rise_a0_low-a1_fall_a0_low)/(a1_rise_a0_low+a1_fall_a0_low)'
.meas tran a1_a0_high_pct param='200*(a1_rise_a0_high-a1_fall_a0_high)/(a1_rise_a0_high+a1_fall_a0_high)'

* worst arc, the first one on a tie. Each value is compared with the others in one expression,
* because a comparison with a figure that an earlier measure computed can miss by rounding.
.meas tran signed_pct param='abs(a0_a1_low_pct)>=max(abs(a0_a1_high_pct),max(abs(a1_a0_low_pct),abs(a1_a0_high_pct))) ? a0_a1_low_pct : abs(a0_a1_high_pct)>=max(abs(a1_a0_low_pct),abs(a1_a0_high_pct)) ? a0_a1_high_pct : abs(a1_a0_low_pct)>=abs(a1_a0_high_pct) ? a1_a0_low_pct : a1_a0_high_pct'
.meas tran mismatch_pct param='abs(signed_pct)'

* skew for each output edge, pairing each arc with the other data input's arc whose idle data
* input sits at the same level (A0 moving with A1 low against A1 moving with A0 low)
.meas tran skew_rise_low_pct param='200*abs(a0_rise_a1_low-a1_rise_a0_low)/(a0_rise_a1_low+a1_rise_a0_low)'
.meas tran skew_rise_high_pct param='200*abs(a0_rise_a1_high-a1_rise_a0_high)/(a0_rise_a1_high+a1_rise_a0_high)'
.meas tran skew_fall_low_pct param='200*abs(a0_fall_a1_low-a1_fall_a0_low)/(a0_fall_a1_low+a1_fall_a0_low)'
.meas tran skew_fall_high_pct param='200*abs(a0_fall_a1_high-a1_fall_a0_high)/(a0_fall_a1_high+a1_fall_a0_high)'
.meas tran skew_pct param='max(max(skew_rise_low_pct,skew_rise_high_pct),max(skew_fall_low_pct,skew_fall_high_pct))'
.end
