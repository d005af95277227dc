* kb_c3_1 A to Y with B and C high, plain transient
.param slew=0.3294n ramp='slew/0.6' cload=39f
vsupply vdd 0 {vdd}
va a 0 pwl(0 0 2n 0 '2n+ramp' {vdd})
vb b 0 pwl(0 0 0.5n 0 0.53n {vdd})
vc c 0 pwl(0 0 0.5n 0 0.53n {vdd})
xdut y a b c vdd 0 kb_c3_1
cload y 0 {cload}
.tran 1p 8n
.meas tran delay_rise trig v(a) val='vdd/2' rise=1 targ v(y) val='vdd/2' rise=1
.meas tran slew_rise trig v(y) val='0.2*vdd' rise=1 targ v(y) val='0.8*vdd' rise=1
.end
