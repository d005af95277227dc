* kb_cdly_1 and kb_cdly_2 against sg13g2_dlygate4sd1_1 at the same slew and load
.param vdd=1.2
.param slew=0.1n

vdd vdd 0 {vdd}
va a 0 pwl(0 0 1n 0 '1n+slew' {vdd} 4n {vdd} '4n+slew' 0)

xkit zkit a vdd 0 sg13g2_dlygate4sd1_1
xd1 z1 a vdd 0 kb_cdly_1
xd2 z2 a vdd 0 kb_cdly_2
ckit zkit 0 10f
cd1 z1 0 10f
cd2 z2 0 10f

xh1 h1 a vdd 0 kb_cdly_1
xh2 h2 a vdd 0 kb_cdly_2
ch1 h1 0 100f
ch2 h2 0 100f

.tran 2p 8n

.meas tran kr trig v(a) val='vdd/2' rise=1 targ v(zkit) val='vdd/2' rise=1
.meas tran kf trig v(a) val='vdd/2' fall=1 targ v(zkit) val='vdd/2' fall=1
.meas tran d1r trig v(a) val='vdd/2' rise=1 targ v(z1) val='vdd/2' rise=1
.meas tran d1f trig v(a) val='vdd/2' fall=1 targ v(z1) val='vdd/2' fall=1
.meas tran d2r trig v(a) val='vdd/2' rise=1 targ v(z2) val='vdd/2' rise=1
.meas tran d2f trig v(a) val='vdd/2' fall=1 targ v(z2) val='vdd/2' fall=1
.meas tran s1 trig v(h1) val='0.2*vdd' rise=1 targ v(h1) val='0.8*vdd' rise=1
.meas tran s2 trig v(h2) val='0.2*vdd' rise=1 targ v(h2) val='0.8*vdd' rise=1

.meas tran ratio1 param='(d1r+d1f)/(kr+kf)'
.meas tran ratio2 param='(d2r+d2f)/(kr+kf)'
.meas tran drive2 param='s2/s1'
.meas tran delay1_ns param='(d1r+d1f)/2*1e9'
.meas tran delay2_ns param='(d2r+d2f)/2*1e9'
.meas tran kit_delay_ns param='(kr+kf)/2*1e9'

.end
