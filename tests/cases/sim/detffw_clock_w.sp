* kb_detffw_1 CLK falling to W and CLK rising to W, plain transient
.param slew=0.0966n ramp='slew/0.6' cload=23.4f
vsupply vdd 0 {vdd}
* clock: rises at 2, 8 and 14 ns and stays high for 2 ns
vclk clk 0 pulse(0 {vdd} 2n {ramp} {ramp} 2n 6n)
* D: 0 through the first pulse and at the second rise, then 1 from the
* second pulse's high phase, so the second fall finds the samples 0 and 1
vd d 0 pwl(0 0 9n 0 9.05n {vdd})
xdut q qb w clk d vdd 0 kb_detffw_1
cq q 0 {cload}
cqb qb 0 {cload}
cw w 0 {cload}
.tran 1p 16n
.meas tran delay_rise trig v(clk) val='vdd/2' td=9n fall=1 targ v(w) val='vdd/2' td=9n rise=1
.meas tran delay_fall trig v(clk) val='vdd/2' td=13n rise=1 targ v(w) val='vdd/2' td=13n fall=1
.end
