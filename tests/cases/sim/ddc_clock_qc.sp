* kb_ddc_1 CLK falling to QC, rising after Q's sample and falling on its own complement, plain transient
.param slew=0.0966n ramp='slew/0.6' cload=23.4f
vsupply vdd 0 {vdd}
* clock: rises at 2, 8 and 14 ns and stays high for 2 ns
vclk clk 0 pulse(0 {vdd} 2n {ramp} {ramp} 2n 6n)
* D: 0 through the first pulse and 1 through the second, so QC rises after
* the second fall with Q; 1 at the third rise and 0 from its high phase, so
* the third fall finds the samples 1 and 0, Q stays and QC falls on its own
* complement
vd d 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0)
xdut q qb qc w clk d vdd 0 kb_ddc_1
cq q 0 {cload}
cqb qb 0 {cload}
cqc qc 0 {cload}
cw w 0 {cload}
.tran 1p 20n
* QC's last 50% crossing within each low phase, from the clock's 50% time
.meas tran fall_before_rise when v(clk)='vdd/2' fall=2
.meas tran fall_before_fall when v(clk)='vdd/2' fall=3
.meas tran settle_rise when v(qc)='vdd/2' rise=last from=10n to=14n
.meas tran settle_fall when v(qc)='vdd/2' fall=last from=16n to=20n
.end
