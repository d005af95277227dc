* ET-FF combination supply energy over eight cycles, plain transient
.param slew=0.0966n ramp='slew/0.6'
vsupply vdd 0 {vdd}
vload vddload 0 {vdd}
* clock: rising edges at 50% from 1 ns every 3.5 ns, each high for 1 ns
vclk clk 0 pulse(0 {vdd} '1n-ramp/2' {ramp} {ramp} '1n-ramp' 3.5n)
* D at 50% 1.3 ns before the edges at 8, 15, 22, 25.5 and 36 ns, so the
* edges from 8 to 32.5 ns store 1 1 0 0 1 0 0 0 after two that store 0
vd d 0 pwl(0 0 '6.7n-ramp/2' 0 '6.7n+ramp/2' {vdd} '13.7n-ramp/2' {vdd} '13.7n+ramp/2' 0
+ '20.7n-ramp/2' 0 '20.7n+ramp/2' {vdd} '24.2n-ramp/2' {vdd} '24.2n+ramp/2' 0
+ '34.7n-ramp/2' 0 '34.7n+ramp/2' {vdd})
* rising sample r, comparator x, selected m, falling flop on the inverted clock
xr r rb clk d vdd vdd 0 sg13g2_dfrbp_1
xx x r d vdd 0 sg13g2_xor2_1
xm m d q x vdd 0 sg13g2_mux2_1
xi clkb clk vdd 0 sg13g2_inv_1
xf q qb clkb m vdd vdd 0 sg13g2_dfrbp_1
xload qload qbload clk q vddload 0 kb_detff_1
.tran 5p 35.7n 0 10p
.meas tran charge integ i(vsupply) from=7.4n to=35.4n
.meas tran q_before find v(q) at=7.3n
.meas tran q_fifth find v(q) at=24.8n
.end
