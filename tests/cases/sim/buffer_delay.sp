* kb_cdly_1 rise and fall at the fastest slew and the heaviest load, plain transient
.param slew=0.0186n ramp='slew/0.6' cload=300f half=40n
vsupply vdd 0 {vdd}
vin a 0 pulse(0 {vdd} 1n {ramp} {ramp} {half-ramp} {2*half})
xdut x a vdd 0 kb_cdly_1
cload x 0 {cload}
.tran 2p '1n+2*half'
.meas tran delay_rise trig v(a) val='vdd/2' rise=1 targ v(x) val='vdd/2' rise=1
.meas tran delay_fall trig v(a) val='vdd/2' fall=1 targ v(x) val='vdd/2' fall=1
.meas tran slew_rise trig v(x) val='0.2*vdd' rise=1 targ v(x) val='0.8*vdd' rise=1
.meas tran slew_fall trig v(x) val='0.8*vdd' fall=1 targ v(x) val='0.2*vdd' fall=1
.end
