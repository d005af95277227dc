* kb_cdly_1 input charged from 0 V by a constant current
irise 0 a pulse(0 1u 1n 10p 10p 20n 40n)
rhold a 0 1g
vsupply vdd 0 {vdd}
xdut x a vdd 0 kb_cdly_1
cload x 0 1f
.tran 1p 6n
.meas tran charge_time trig v(a) val='0.02*vdd' rise=1 targ v(a) val='0.98*vdd' rise=1
.end
