* kb_detff_1 CLK falling to Q, storing 1 and then 0, plain transient
.param slew=0.0966n ramp='slew/0.6' cload=23.4f
vsupply vdd 0 {vdd}
* clock: rises at 2, 8 and 14 ns and stays high for 2 ns
vclk clk 0 pulse(0 {vdd} 2n {ramp} {ramp} 2n 6n)
* D: 0 through the first pulse, 1 through the second, 0 through the third
vd d 0 pwl(0 0 5n 0 5.05n {vdd} 11n {vdd} 11.05n 0)
xdut q qb clk d vdd 0 kb_detff_1
cq q 0 {cload}
cqb qb 0 {cload}
.tran 1p 20n
.meas tran delay_rise trig v(clk) val='vdd/2' td=9n fall=1 targ v(q) val='vdd/2' td=9n rise=1
.meas tran delay_fall trig v(clk) val='vdd/2' td=15n fall=1 targ v(q) val='vdd/2' td=15n fall=1
.end
