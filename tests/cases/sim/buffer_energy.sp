* kb_cdly_1 supply charge over each half period at one slew and load, plain transient
.param slew=0.0966n ramp='slew/0.6' cload=23.4f half=10n
vsupply vdd 0 {vdd}
vin a 0 pulse(0 {vdd} 1n {ramp} {ramp} {half-ramp} {2*half})
xdut x a vdd 0 kb_cdly_1
cload x 0 {cload}
.tran 1p '1n+2*half'
.meas tran charge_rise integ i(vsupply) from=1n to='1n+half'
.meas tran charge_fall integ i(vsupply) from='1n+half' to='1n+2*half'
.end
