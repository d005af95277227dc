* five kb_detff_1 in a chain at one period, levels at every rising edge
.param ramp='0.0966n/0.6'
.param high=0.2n period=0.6n
.param low='period-high'
.param t0=10n
vsupply vdd 0 {vdd}

* six 0.6 ns pulses with D at 0, then 16 pulses of the high time from t0
vprime clkp 0 pwl(0 0
+ 0.2n 0 {0.2n+ramp} {vdd} 0.8n {vdd} {0.8n+ramp} 0
+ 1.7n 0 {1.7n+ramp} {vdd} 2.3n {vdd} {2.3n+ramp} 0
+ 3.2n 0 {3.2n+ramp} {vdd} 3.8n {vdd} {3.8n+ramp} 0
+ 4.7n 0 {4.7n+ramp} {vdd} 5.3n {vdd} {5.3n+ramp} 0
+ 6.2n 0 {6.2n+ramp} {vdd} 6.8n {vdd} {6.8n+ramp} 0
+ 7.7n 0 {7.7n+ramp} {vdd} 8.3n {vdd} {8.3n+ramp} 0)
vclk clk clkp pulse(0 {vdd} {t0-ramp/2} {ramp} {ramp} {high-ramp} {period} 16)

* 1 0 0 0 1 0 0 1 1 0 1 0, each bit from the middle of the low phase before its edge
vd d1 0 pwl(0 0
+ {t0-low/2-ramp/2} 0 {t0-low/2+ramp/2} {vdd}
+ {t0+period-low/2-ramp/2} {vdd} {t0+period-low/2+ramp/2} 0
+ {t0+4*period-low/2-ramp/2} 0 {t0+4*period-low/2+ramp/2} {vdd}
+ {t0+5*period-low/2-ramp/2} {vdd} {t0+5*period-low/2+ramp/2} 0
+ {t0+7*period-low/2-ramp/2} 0 {t0+7*period-low/2+ramp/2} {vdd}
+ {t0+9*period-low/2-ramp/2} {vdd} {t0+9*period-low/2+ramp/2} 0
+ {t0+10*period-low/2-ramp/2} 0 {t0+10*period-low/2+ramp/2} {vdd}
+ {t0+11*period-low/2-ramp/2} {vdd} {t0+11*period-low/2+ramp/2} 0)

x1 q1 qb1 clk d1 vdd 0 kb_detff_1
x2 q2 qb2 clk q1 vdd 0 kb_detff_1
x3 q3 qb3 clk q2 vdd 0 kb_detff_1
x4 q4 qb4 clk q3 vdd 0 kb_detff_1
x5 q5 qb5 clk q4 vdd 0 kb_detff_1
x6 q6 qb6 clk q5 vdd 0 kb_detff_1
