* The ET-FF combination in place of kb_detff_1 through the rows of Table 1 of "Dependable Techniques for Noise Block and Delay Variation Detection/Correction" (Section 3), by the kb_detff_1 bench
.param vdd=1.2

* CLK and D are straight ramps of 0.0966 ns from 20% to 80%, an input slew of
* the kit's Liberty tables, and each cell's Q drives the D input of a second
* cell of its own kind.
.param slew=0.0966n
.param ramp='slew/0.6'

* Every row opens with a set pulse that stores its starting Q from D at both
* edges, so no row depends on the power-up state or on the row before it.
* Within a row (ns from its start): D at 0, set pulse 1 to 2, D at 3.5, row
* pulse 5 to 6, D at 5.5, Q read at 8.8. Row 5 reads Q at 5.9, inside the
* high phase. Row 6 holds CLK low for 8 ns and row 7 holds it high for 5 ns,
* while D toggles every 0.4 ns.
.param t1=0n t2=9n t3=18n t4=27n t5=36n t6=45n t7=54n tend=65n

vdd vdd 0 {vdd}

vclk clk 0 pwl(0 0
+ {t1+1n} 0 {t1+1n+ramp} {vdd} {t1+2n} {vdd} {t1+2n+ramp} 0
+ {t1+5n} 0 {t1+5n+ramp} {vdd} {t1+6n} {vdd} {t1+6n+ramp} 0
+ {t2+1n} 0 {t2+1n+ramp} {vdd} {t2+2n} {vdd} {t2+2n+ramp} 0
+ {t2+5n} 0 {t2+5n+ramp} {vdd} {t2+6n} {vdd} {t2+6n+ramp} 0
+ {t3+1n} 0 {t3+1n+ramp} {vdd} {t3+2n} {vdd} {t3+2n+ramp} 0
+ {t3+5n} 0 {t3+5n+ramp} {vdd} {t3+6n} {vdd} {t3+6n+ramp} 0
+ {t4+1n} 0 {t4+1n+ramp} {vdd} {t4+2n} {vdd} {t4+2n+ramp} 0
+ {t4+5n} 0 {t4+5n+ramp} {vdd} {t4+6n} {vdd} {t4+6n+ramp} 0
+ {t5+1n} 0 {t5+1n+ramp} {vdd} {t5+2n} {vdd} {t5+2n+ramp} 0
+ {t5+5n} 0 {t5+5n+ramp} {vdd} {t5+6n} {vdd} {t5+6n+ramp} 0
+ {t6+1n} 0 {t6+1n+ramp} {vdd} {t6+2n} {vdd} {t6+2n+ramp} 0
+ {t7+1n} 0 {t7+1n+ramp} {vdd} {t7+2n} {vdd} {t7+2n+ramp} 0
+ {t7+5n} 0 {t7+5n+ramp} {vdd} {t7+10n} {vdd} {t7+10n+ramp} 0)

vd d 0 pwl(0 0
+ {t1+3.5n} 0 {t1+3.5n+ramp} {vdd}
+ {t2+3.5n} {vdd} {t2+3.5n+ramp} 0
+ {t3+3.5n} 0 {t3+3.5n+ramp} {vdd} {t3+5.5n} {vdd} {t3+5.5n+ramp} 0
+ {t4} 0 {t4+ramp} {vdd} {t4+3.5n} {vdd} {t4+3.5n+ramp} 0
+ {t4+5.5n} 0 {t4+5.5n+ramp} {vdd}
+ {t5} {vdd} {t5+ramp} 0 {t5+3.5n} 0 {t5+3.5n+ramp} {vdd}
+ {t6+3n} {vdd} {t6+3n+ramp} 0 {t6+3.4n} 0 {t6+3.4n+ramp} {vdd}
+ {t6+3.8n} {vdd} {t6+3.8n+ramp} 0 {t6+4.2n} 0 {t6+4.2n+ramp} {vdd}
+ {t6+4.6n} {vdd} {t6+4.6n+ramp} 0 {t6+5n} 0 {t6+5n+ramp} {vdd}
+ {t6+5.4n} {vdd} {t6+5.4n+ramp} 0 {t6+5.8n} 0 {t6+5.8n+ramp} {vdd}
+ {t6+6.2n} {vdd} {t6+6.2n+ramp} 0 {t6+6.6n} 0 {t6+6.6n+ramp} {vdd}
+ {t7} {vdd} {t7+ramp} 0 {t7+3.5n} 0 {t7+3.5n+ramp} {vdd}
+ {t7+5.5n} {vdd} {t7+5.5n+ramp} 0 {t7+5.9n} 0 {t7+5.9n+ramp} {vdd}
+ {t7+6.3n} {vdd} {t7+6.3n+ramp} 0 {t7+6.7n} 0 {t7+6.7n+ramp} {vdd}
+ {t7+7.1n} {vdd} {t7+7.1n+ramp} 0 {t7+7.5n} 0 {t7+7.5n+ramp} {vdd}
+ {t7+7.9n} {vdd} {t7+7.9n+ramp} 0 {t7+8.3n} 0 {t7+8.3n+ramp} {vdd}
+ {t7+8.7n} {vdd} {t7+8.7n+ramp} 0 {t7+9.1n} 0 {t7+9.1n+ramp} {vdd})

* the noise-block paper's combination of ET-FF, as in benches/etff_timing.sp
xrise r rn clk d vdd vdd 0 sg13g2_dfrbp_1
xcompare x r d vdd 0 sg13g2_xor2_1
xselect m d q x vdd 0 sg13g2_mux2_1
xclockn clkn clk vdd 0 sg13g2_inv_1
xfall q qb clkn m vdd vdd 0 sg13g2_dfrbp_1
xload qload qbload clk q vdd 0 kb_detff_1

* kb_detffw_1 takes copies of CLK, D and VDD, scaled by wcell. The first run
* holds them at 0 V, so that its kb_detff_1 rows step as they do without the
* second cell, and the second run drives them.
.param wcell=0
eclkw clkw 0 clk 0 {wcell}
edw dw 0 d 0 {wcell}
vddw vddw 0 {wcell*vdd}
xdutw wq wqb w clkw dw vddw 0 kb_detffw_1
xloadw wqload wqbload wload clkw wq vddw 0 kb_detffw_1

* read times
.csparam tend='tend'
.csparam read1='t1+8.8n' read2='t2+8.8n' read3='t3+8.8n' read4='t4+8.8n'
.csparam read5='t5+5.9n' read6='t6+8.8n' read7='t7+9.9n'
.csparam from5='t5+3.5n' from6='t6+3n' from7='t7+5.5n' to7='t7+10.9n'

.control
let full = @vdd[dc]
tran 10p $&tend 0 10p

* Rows (1) to (4): Q after the row pulse's falling edge. Hold rows: Q at the
* end of the phase under test. In row 7, E and F are both 1 for most of the
* long high phase, so a C-element that evaluated while CLK is high would set
* Q.
foreach row 1 2 3 4 5 6 7
  let at = read$row
  unlet level
  meas tran level find v(q) at=$&at
  let q$row = level/full
  print q$row
end

alterparam wcell = 1
reset
tran 10p $&tend 0 10p

* kb_detffw_1, Q read as for kb_detff_1
foreach row 1 2 3 4 5 6 7
  let at = read$row
  unlet level
  meas tran level find v(wq) at=$&at
  let wq$row = level/full
  print wq$row
end

* W is driven only while CLK is low and Cd has fallen, a few hundred ps
* after a falling edge. Rows (1) to (4) read it with Q, 2.8 ns into the low
* phase after the row pulse.
foreach row 1 2 3 4
  let at = read$row
  unlet level
  meas tran level find v(w) at=$&at
  let w$row = level/full
  print w$row
end

* Hold rows: the peak of W over the window under test. Row 5 runs from D
* rising in the low phase after the set pulse (E and F hold 0 there while
* the master follows D) through the rising edge to the Q read. Row 6 runs
* from the first D toggle to the Q read, inside the low phase after the set
* pulse. Row 7 runs from the first D toggle through the long high phase,
* where F follows D and X toggles with it, to 0.9 ns into the low phase after
* its falling edge, where E = F = 1.
unlet level
meas tran level max v(w) from=$&from5 to=$&read5
let w5 = level/full
print w5
unlet level
meas tran level max v(w) from=$&from6 to=$&read6
let w6 = level/full
print w6
unlet level
meas tran level max v(w) from=$&from7 to=$&to7
let w7 = level/full
print w7
.endc

.end
