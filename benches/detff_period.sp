* kb_detff_1 five-stage shift chain, least period at the measured CLK high time
.param vdd=1.2

* CLK and D are straight ramps of 0.0966 ns from 20% to 80%, as in
* detff_timing, and every time below is between 50% points.
.param slew=0.0966n
.param ramp='slew/0.6'

* The high-time pair is detff_timing's: event a stores 1 from Q = 0 and
* event b stores 0 from Q = 1, each behind a priming pulse, and Q drives the
* D input of a second kb_detff_1. It starts at pair_at and the chain at
* chain_at, and the one not searched is moved out to 1 s, so that it stays
* still through the other's transients.
.param pair_at=0 chain_at=1
.param sa=0.6n ha=0.4n wa=1n
.param sb=0.6n hb=0.4n wb=1n
.param ta='pair_at+2.8n'
.param tp='ta+wa+1.7n'
.param tb='tp+2.7n'

vdd vdd 0 {vdd}

vclk clk 0 pwl(0 0
+ {pair_at+0.1n} 0 {pair_at+0.1n+ramp} {vdd} {pair_at+1.1n} {vdd} {pair_at+1.1n+ramp} 0
+ {ta} 0 {ta+ramp} {vdd} {ta+wa} {vdd} {ta+wa+ramp} 0
+ {tp} 0 {tp+ramp} {vdd} {tp+1n} {vdd} {tp+1n+ramp} 0
+ {tb} 0 {tb+ramp} {vdd} {tb+wb} {vdd} {tb+wb+ramp} 0)

vd d 0 pwl(0 0
+ {ta-sa} 0 {ta-sa+ramp} {vdd} {ta+wa+ha} {vdd} {ta+wa+ha+ramp} 0
+ {tp-0.5n} 0 {tp-0.5n+ramp} {vdd}
+ {tb-sb} {vdd} {tb-sb+ramp} 0 {tb+wb+hb} 0 {tb+wb+hb+ramp} {vdd})

xdut q qb clk d vdd 0 kb_detff_1
xload qload qbload clk q vdd 0 kb_detff_1

* The chain's CLK first gives six pulses of 0.6 ns every 1.5 ns with D at
* 0, which leave every stage storing 0 whatever its power-up state, and
* then 16 pulses of the high time, the first rising edge at t0.
.param high=0.5n low=1n
.param period='high+low'
.param t0='chain_at+10n'
vprime clkp 0 pulse(0 {vdd} {chain_at+0.2n} {ramp} {ramp} {0.6n-ramp} 1.5n 6)
vclkc clkc clkp pulse(0 {vdd} {t0-ramp/2} {ramp} {ramp} {high-ramp} {period} 16)

* D of the first stage takes bit n of the pattern 1 0 0 0 1 0 0 1 1 0 1 0
* in the middle of the low phase before rising edge n. That is after the
* cell's hold time and ahead of any stage's own Q, so the first stage never
* sets the limit.
.param dt='t0-low/2'
vd1 d1 0 pwl(0 0
+ {dt-ramp/2} 0 {dt+ramp/2} {vdd}
+ {dt+period-ramp/2} {vdd} {dt+period+ramp/2} 0
+ {dt+4*period-ramp/2} 0 {dt+4*period+ramp/2} {vdd}
+ {dt+5*period-ramp/2} {vdd} {dt+5*period+ramp/2} 0
+ {dt+7*period-ramp/2} 0 {dt+7*period+ramp/2} {vdd}
+ {dt+9*period-ramp/2} {vdd} {dt+9*period+ramp/2} 0
+ {dt+10*period-ramp/2} 0 {dt+10*period+ramp/2} {vdd}
+ {dt+11*period-ramp/2} {vdd} {dt+11*period+ramp/2} 0)

* five stages, the last loaded by a sixth cell whose output is not checked
xs1 q1 qb1 clkc d1 vdd 0 kb_detff_1
xs2 q2 qb2 clkc q1 vdd 0 kb_detff_1
xs3 q3 qb3 clkc q2 vdd 0 kb_detff_1
xs4 q4 qb4 clkc q3 vdd 0 kb_detff_1
xs5 q5 qb5 clkc q4 vdd 0 kb_detff_1
xend qend qbend clkc q5 vdd 0 kb_detff_1

.control
let half = 0.5*@vdd[dc]
let tmax_measure = 10e-12
let tmax_search = 20e-12
let stop = 11e-9

* vectors that outlive an analysis are made before the first one
compose pattern values 1 0 0 0 1 0 0 1 1 0 1 0
let bits = length(pattern)
* levels a trial reads: D at both edges and five stages a bit, and the 15
* zeros that the stages hold ahead of the pattern
let samples = 7*bits + 15
let complete = 1
let primed = 1
let tpq_a = 0
let tpq_b = 0
let step = 0
let fail_a = 0
let pass_a = 0.512e-9
let fail_b = 0
let pass_b = 0.512e-9
let passed_a = 0
let failed_a = 0
let passed_b = 0
let failed_b = 0
let high = 0
let high_closed = 0
let t0 = 10e-9
let fail_low = 0.2e-9
let pass_low = 1.48e-9
let low = 0
let period = 0
let stop_chain = 0
let trial = 0
let passes = 0
let right = 0
let bracket = 0
let moved_pass = 0
let moved_fail = 0

* nominal CLK to Q of the pair, with the chain still
reset
tran 5p $&stop 0 $&tmax_measure
let tend = time[length(time) - 1]
if tend lt stop - 1e-12
  let complete = 0
end
meas tran rise_a when v(clk)=$&half rise=2
meas tran rise_b when v(clk)=$&half rise=4
meas tran start_q_a find v(q) at=$&rise_a
meas tran start_q_b find v(q) at=$&rise_b
if (start_q_a gt half) or (start_q_b lt half)
  let primed = 0
end
meas tran fall_a when v(clk)=$&half fall=2
meas tran fall_b when v(clk)=$&half fall=4
meas tran tpq_rise trig v(clk) val=$&half fall=2 targ v(q) val=$&half rise=1 td=$&fall_a
meas tran tpq_fall trig v(clk) val=$&half fall=4 targ v(q) val=$&half fall=1 td=$&fall_b
let tpq_a = tpq_rise
let tpq_b = tpq_fall

* CLK high time by detff_timing's search: a bracket of 512 ps halved 8
* times for both events at once. A step passes where Q takes the new value
* within 1.1 times its nominal delay and still holds it 1.6 ns after the
* falling edge. The worse event's value stands only if both events passed at
* some step and the worse one also failed at some step.
repeat 8
  let step = (fail_a + pass_a)/2
  alterparam wa = $&step
  let step = (fail_b + pass_b)/2
  alterparam wb = $&step
  reset
  tran 5p $&stop 0 $&tmax_search
  let tend = time[length(time) - 1]
  if tend lt stop - 1e-12
    let complete = 0
  end
  meas tran rise_a when v(clk)=$&half rise=2
  meas tran rise_b when v(clk)=$&half rise=4
  meas tran start_q_a find v(q) at=$&rise_a
  meas tran start_q_b find v(q) at=$&rise_b
  if (start_q_a gt half) or (start_q_b lt half)
    let primed = 0
  end
  meas tran fall_a when v(clk)=$&half fall=2
  meas tran fall_b when v(clk)=$&half fall=4
  let late_a = fall_a + 1.6e-9
  let late_b = fall_b + 1.6e-9
  let due_a = fall_a + 1.1*tpq_a
  let due_b = fall_b + 1.1*tpq_b
  if due_a gt late_a
    let due_a = late_a
  end
  if due_b gt late_b
    let due_b = late_b
  end
  meas tran q_due_a find v(q) at=$&due_a
  meas tran q_late_a find v(q) at=$&late_a
  meas tran q_due_b find v(q) at=$&due_b
  meas tran q_late_b find v(q) at=$&late_b
  if (q_due_a gt half) and (q_late_a gt half)
    let pass_a = (fail_a + pass_a)/2
    let passed_a = 1
  else
    let fail_a = (fail_a + pass_a)/2
    let failed_a = 1
  end
  if (q_due_b lt half) and (q_late_b lt half)
    let pass_b = (fail_b + pass_b)/2
    let passed_b = 1
  else
    let fail_b = (fail_b + pass_b)/2
    let failed_b = 1
  end
end
let high = pass_a
let high_closed = passed_a*passed_b*failed_a
if pass_b gt pass_a
  let high = pass_b
  let high_closed = passed_a*passed_b*failed_b
end
if primed eq 0
  echo "a priming pulse did not set Q"
end
if high_closed eq 0
  echo "the high-time search ended at a bracket end"
end
let bracket = complete*primed*high_closed

* The chain is run with its own CLK high at that time, and the pair still.
alterparam pair_at = 1
alterparam chain_at = 0
alterparam high = $&high

* Least period by bisection of the low phase. At the limit the low phase
* exceeds CLK to Q plus setup (tpQ + tsu). Each stage's Q moves tpQ after a
* falling edge and must reach the next stage tsu before the next rising
* edge, and a stage whose D came that late gives its own Q later than tpQ
* and hands the lateness on. The same delay keeps D beyond the hold time. The
* bracket runs from 0.2 to 1.48 ns of low phase. 0.2 ns is under CLK to Q
* alone (0.29 ns at tt, 0.45 ns at ss), so each Q comes after the next
* rising edge and the pattern slips by a cycle a stage, and 1.48 ns is
* three times tpQ + tsu at ss. Both ends are run first, and the search
* gives no figure where the short end passes or the long end fails. Nine
* halvings leave 2.5 ps, and a result at an end (no step passed, or none
* failed) gives no figure either.
repeat 11
  let trial = trial + 1
  if trial eq 1
    let low = fail_low
  end
  if trial eq 2
    let low = pass_low
  end
  if trial gt 2
    let low = (fail_low + pass_low)/2
  end
  if bracket eq 1
    let period = high + low
    let stop_chain = t0 + 16*period + 0.1e-9
    alterparam low = $&low
    reset
    tran 5p $&stop_chain 0 $&tmax_search

    * A trial passes only where CLK ran at the period and high time asked
    * for, D of the first stage held the pattern at both edges of its 12
    * cycles, and every stage k held 0 at rising edges 0 to k - 1 and bit n
    * at rising edge n + k. A level not measured stays at half and counts
    * against the trial. A transient that stopped short voids the search.
    let passes = 0
    let right = 0
    let clock_right = 0
    let tend = time[length(time) - 1]
    if tend lt stop_chain - 1e-12
      let complete = 0
      let bracket = 0
    end
    let clk_rise = 0
    let clk_fall = 0
    let clk_last = 0
    meas tran clk_rise when v(clkc)=$&half rise=7
    meas tran clk_fall when v(clkc)=$&half fall=7
    meas tran clk_last when v(clkc)=$&half rise=22
    if (abs(clk_rise - t0) lt 1e-12) and (abs(clk_fall - clk_rise - high) lt 1e-12) and (abs(clk_last - clk_rise - 15*period) lt 1e-12)
      let clock_right = 1
    end
    let n = 0
    while n lt bits
      let expected = pattern[n]
      let sample = t0 + n*period
      let level = half
      meas tran level find v(d1) at=$&sample
      if ((expected eq 1) and (level gt half)) or ((expected eq 0) and (level lt half))
        let right = right + 1
      end
      let sample = t0 + n*period + high
      let level = half
      meas tran level find v(d1) at=$&sample
      if ((expected eq 1) and (level gt half)) or ((expected eq 0) and (level lt half))
        let right = right + 1
      end
      let n = n + 1
    end
    foreach k 1 2 3 4 5
      let n = -$k
      while n lt bits
        let expected = 0
        if n ge 0
          let expected = pattern[n]
        end
        let sample = t0 + (n + $k)*period
        let level = half
        meas tran level find v(q$k) at=$&sample
        if ((expected eq 1) and (level gt half)) or ((expected eq 0) and (level lt half))
          let right = right + 1
        end
        let n = n + 1
      end
    end
    if (clock_right eq 1) and (right eq samples)
      let passes = 1
    end

    if complete eq 1
      if trial eq 1
        if passes eq 1
          let bracket = 0
          echo "the chain passes at the short end of the bracket"
        end
      end
      if trial eq 2
        if passes eq 0
          let bracket = 0
          echo "the chain fails at the long end of the bracket"
        end
      end
      if trial gt 2
        if passes eq 1
          let pass_low = low
          let moved_pass = 1
        else
          let fail_low = low
          let moved_fail = 1
        end
      end
    end
  end
end
if complete eq 0
  echo "a transient stopped before its end"
end
if (bracket eq 1) and ((moved_pass eq 0) or (moved_fail eq 0))
  echo "the period search ended at a bracket end"
end

* figures
if (bracket eq 1) and (moved_pass eq 1) and (moved_fail eq 1)
  let period_ns = (high + pass_low)*1e9
  let high_ns = high*1e9
  let low_ns = pass_low*1e9
  echo "period_ns = $&period_ns"
  echo "high_ns = $&high_ns"
  echo "low_ns = $&low_ns"
end
.endc

.end
