* kb_ddc_1 schematic: QC over on-time changes, single late transitions and late transitions in a row

* CLK and D are straight ramps of 0.0966 ns from 20% to 80%, and each output
* drives the D input of a second kb_ddc_1, as in the warning bench. CLK is
* high for 0.8 ns and low for 0.8 ns between 50% points.
.param slew=0.0966n
.param ramp='slew/0.6'
.param high=0.8n low=0.8n
.param cycle='high+low'
.param start=0.2n
.param r0='start+ramp/2'
.param cycles=21
.param tstop='r0+cycles*cycle'
.csparam low='low' high='high' cycle='cycle' r0='r0' cycles='cycles' tstop='tstop'

* D changes once a cycle at its 50% point. An on-time change lands 0.4 ns
* before its rising edge, a late one 0.3 ns after it or, in cycles 15 to 17,
* 0.2 ns before the falling edge.
.param on='-0.4n-ramp/2' late='0.3n-ramp/2' lag='high-0.2n-ramp/2'

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {start} {ramp} {ramp} {high-ramp} {cycle})
vd d 0 pwl(0 0
+ {r0+2*cycle+on} 0 {r0+2*cycle+on+ramp} {vdd}
+ {r0+3*cycle+on} {vdd} {r0+3*cycle+on+ramp} 0
+ {r0+4*cycle+late} 0 {r0+4*cycle+late+ramp} {vdd}
+ {r0+6*cycle+late} {vdd} {r0+6*cycle+late+ramp} 0
+ {r0+8*cycle+late} 0 {r0+8*cycle+late+ramp} {vdd}
+ {r0+9*cycle+late} {vdd} {r0+9*cycle+late+ramp} 0
+ {r0+11*cycle+on} 0 {r0+11*cycle+on+ramp} {vdd}
+ {r0+12*cycle+late} {vdd} {r0+12*cycle+late+ramp} 0
+ {r0+13*cycle+late} 0 {r0+13*cycle+late+ramp} {vdd}
+ {r0+15*cycle+lag} {vdd} {r0+15*cycle+lag+ramp} 0
+ {r0+16*cycle+lag} 0 {r0+16*cycle+lag+ramp} {vdd}
+ {r0+17*cycle+lag} {vdd} {r0+17*cycle+lag+ramp} 0
+ {r0+18*cycle+on} 0 {r0+18*cycle+on+ramp} {vdd}
+ {r0+19*cycle+on} {vdd} {r0+19*cycle+on+ramp} 0)

xdut q qb qc w clk d vdd 0 kb_ddc_1
xqload q1 qb1 qc1 w1 clk q vdd 0 kb_ddc_1
xqcload q2 qb2 qc2 w2 clk qc vdd 0 kb_ddc_1
xwload q3 qb3 qc3 w3 clk w vdd 0 kb_ddc_1

.control
let half = 0.5*@vdd[dc]
tran 5p $&tstop 0 10p

* expected values after each falling edge: Q by the function table, W where
* the samples differ, QC as D at the falling edge after a late change and as
* Q otherwise
compose q_want values 0 0 1 0 0 1 1 0 0 0 0 1 1 1 1 1 1 1 1 0 0
compose w_want values 0 0 0 0 1 0 1 0 1 1 0 0 1 1 0 1 1 1 0 0 0
compose qc_want values 0 0 1 0 1 1 0 0 1 0 0 1 0 1 1 0 1 0 1 0 0

* Cycle 0 settles the power-up state, so the count starts at cycle 1. QC is
* read 20 ps before the next rising edge and 20 ps before the next falling
* edge, and it may cross 50% only between its falling edge and that rising
* edge; tpqc is the last such crossing after the falling edge.
let errors = 0
let unmeasured = 0
let tpqc = 0
let k = 1
while k lt cycles - 1
  let fall_t = r0 + k*cycle + high
  let next_rise = r0 + (k+1)*cycle
  let next_fall = next_rise + high
  let early_read = next_rise - 20p
  let late_read = next_fall - 20p
  unlet q_at qc_at qc_held w_peak qc_least qc_most
  meas tran q_at find v(q) at=$&early_read
  meas tran qc_at find v(qc) at=$&early_read
  meas tran qc_held find v(qc) at=$&late_read
  meas tran w_peak max v(w) from=$&fall_t to=$&next_rise
  meas tran qc_least min v(qc) from=$&next_rise to=$&late_read
  meas tran qc_most max v(qc) from=$&next_rise to=$&late_read
  let found = 0
  let found = 1 + 0*(q_at + qc_at + qc_held + w_peak + qc_least + qc_most)
  let unmeasured = unmeasured + 1 - found
  let q_bit = q_at gt half
  let qc_bit = qc_at gt half
  let held_bit = qc_held gt half
  let w_bit = w_peak gt half
  let moved = (qc_least lt half) and (qc_most gt half)
  unlet window_least window_most qc_last
  meas tran window_least min v(qc) from=$&fall_t to=$&next_rise
  meas tran window_most max v(qc) from=$&fall_t to=$&next_rise
  if (window_least lt half) and (window_most gt half)
    meas tran qc_last when v(qc)=$&half cross=last from=$&fall_t to=$&next_rise
    if qc_last - fall_t gt tpqc
      let tpqc = qc_last - fall_t
    end
  end
  let bad = (q_bit ne q_want[k]) or (w_bit ne w_want[k]) or (qc_bit ne qc_want[k]) or (held_bit ne qc_want[k]) or moved
  let q_case = q_want[k]
  let w_case = w_want[k]
  let qc_case = qc_want[k]
  echo "cycle $&k: Q $&q_bit W $&w_bit QC $&qc_bit held $&held_bit moved $&moved, want Q $&q_case W $&w_case QC $&qc_case"
  if bad
    let errors = errors + 1
  end
  let k = k + 1
end

if unmeasured gt 0
  echo "$&unmeasured groups of measures failed"
else
  let tpqc_ns = tpqc*1e9
  echo "sequence_errors = $&errors"
  echo "tpqc_ns = $&tpqc_ns"
end
.endc

.end
