* kb_detffw_1 CLK to W and Q held while W is 1, kb_ddc_1 QC settling, holding and corrected over late transitions in a row
.param vdd=1.2

* CLK and D are straight ramps of 0.0966 ns from 20% to 80%, as in the
* timing bench. Q and W each drive the D input of a second kb_detffw_1, the
* load of one stage of a DET-FF chain, which is also the load that tpq_ns
* of kb_detff_1 is taken at, so that row tpw_le_tpq compares like with like.
* kb_ddc_1 runs on a clock and a D of its own, and its QC drives the D
* input of a kb_detff_1. Its Q and W are read only for their levels, so they
* carry no load.
.param slew=0.0966n
.param ramp='slew/0.6'

* Every cycle has the same CLK, high for 0.8 ns and low for 0.8 ns between
* 50% points. Cycles 0 and 1 store 0. From cycle 2 each case takes two
* cycles: D changes once in the case cycle, at an offset from one of its
* edges against CLK at 50%, and holds through the next cycle, which stores
* the new value. Cases come in pairs at the same offset, D rising in the
* first and falling in the second. The rising-edge sweep has rise_count
* offsets from rise_first in steps of rise_step, and the falling-edge sweep
* fall_count offsets from fall_first in steps of fall_step.
.param high=0.8n low=0.8n
.param cycle='high+low'
.param start=0.2n
.param rise_first=-0.18n rise_step=60p rise_count=7
.param fall_first=-0.24n fall_step=30p fall_count=14
.param rise0='start+ramp/2'
.param fall0='rise0+high'
.param rise_cycle=2
.param fall_cycle='rise_cycle+4*rise_count'
.param tstop='rise0+(fall_cycle+4*fall_count+1)*cycle'
.csparam high='high'
.csparam rise_count='rise_count' fall_count='fall_count'
.csparam rise_cycle='rise_cycle' fall_cycle='fall_cycle'
.csparam tstop='tstop'

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {start} {ramp} {ramp} {high-ramp} {cycle})

* kb_ddc_1's clock is that of block/central, high for 0.6 ns and low for
* 1.5 ns, so that a QC within row tpqc_ns settles ahead of the next rising
* edge. Its sequence takes seq_count cycles from seq_cycle, and the clock
* stops low two cycles later, which saves about 8% of the run.
.param ddc_high=0.6n ddc_low=1.5n
.param ddc_cycle='ddc_high+ddc_low'
.param ddc_rise0='start+ramp/2'
.param seq_cycle=2 seq_count=15
.csparam ddc_high='ddc_high' ddc_low='ddc_low' ddc_cycle='ddc_cycle' ddc_rise0='ddc_rise0'
.csparam seq_cycle='seq_cycle' seq_count='seq_count'
vclkc clkc 0 pulse(0 {vdd} {start} {ramp} {ramp} {ddc_high-ramp} {ddc_cycle} {seq_cycle+seq_count+2})

* Each pulse lasts two cycles, and the pulses repeat at four cycles plus a
* step, so that each pair of cases is a step later against its edge than the
* pair before.
vrise d dr pulse(0 {vdd} {rise0+rise_cycle*cycle+rise_first-ramp/2} {ramp} {ramp} {2*cycle-ramp} {4*cycle+rise_step} {rise_count})
vfall dr 0 pulse(0 {vdd} {fall0+fall_cycle*cycle+fall_first-ramp/2} {ramp} {ramp} {2*cycle-ramp} {4*cycle+fall_step} {fall_count})

* The sequence of kb_ddc_1 changes its D at most twice a cycle, at the 50%
* point: on time 0.4 ns ahead of the rising edge, late or early 0.2 ns after
* it, and lag 0.2 ns ahead of the falling edge, clear of F's aperture. Late
* and early changes are placed alike, and differ in the value that they are
* meant to give, D at the falling edge for a late change and D at the rising
* edge for an early one. Sequence cycles 0 and 1 are late changes in a row
* with D up then down, 3 and 4 the other way round, followed by lag changes
* in 5 to 7. Cycles 9 and 11 are early changes whose intended value is the
* one before (D up, then down), and 13 an early change to a new value.
.param on=-0.4n late=0.2n early=0.2n lag='ddc_high-0.2n'
.param s0='ddc_rise0+seq_cycle*ddc_cycle-ramp/2'
vseq dd 0 pwl(0 0
+ {s0+late} 0 {s0+late+ramp} {vdd}
+ {s0+ddc_cycle+late} {vdd} {s0+ddc_cycle+late+ramp} 0
+ {s0+2*ddc_cycle+on} 0 {s0+2*ddc_cycle+on+ramp} {vdd}
+ {s0+3*ddc_cycle+late} {vdd} {s0+3*ddc_cycle+late+ramp} 0
+ {s0+4*ddc_cycle+late} 0 {s0+4*ddc_cycle+late+ramp} {vdd}
+ {s0+5*ddc_cycle+lag} {vdd} {s0+5*ddc_cycle+lag+ramp} 0
+ {s0+6*ddc_cycle+lag} 0 {s0+6*ddc_cycle+lag+ramp} {vdd}
+ {s0+7*ddc_cycle+lag} {vdd} {s0+7*ddc_cycle+lag+ramp} 0
+ {s0+9*ddc_cycle+early} 0 {s0+9*ddc_cycle+early+ramp} {vdd}
+ {s0+11*ddc_cycle+early} {vdd} {s0+11*ddc_cycle+early+ramp} 0
+ {s0+13*ddc_cycle+on} 0 {s0+13*ddc_cycle+on+ramp} {vdd}
+ {s0+13*ddc_cycle+early} {vdd} {s0+13*ddc_cycle+early+ramp} 0)

xdut q qb w clk d vdd 0 kb_detffw_1
xqload qload qbload wqload clk q vdd 0 kb_detffw_1
xwload wload wbload wwload clk w vdd 0 kb_detffw_1

xddc qd qbd qcd wd clkc dd vdd 0 kb_ddc_1
xqcload qcload qbcload clkc qcd vdd 0 kb_detff_1

.control
let half = 0.5*@vdd[dc]
tran 5p $&tstop 0 10p

* A failed meas leaves its vector undefined, so the sum after each group of
* them fails as well and leaves found at 0. Such a run prints no figure.
let unmeasured = 0

* A case counts where W crosses 50% in the low phase after the case's
* falling edge and Q crosses 50% anywhere from the case's rising edge to
* the next one. The sweeps start and end clear of both edges, so the end
* cases must warn where D changes inside the high phase (the rising sweep's
* last offset, the falling sweep's first) and must not warn where it
* changes in a low phase (the rising sweep's first, the falling sweep's
* last), or no count is printed. CLK to W is taken at the rising sweep's
* last offset, where X settles early in the high phase, as the larger of the
* two directions.
let moves = 0
let expected = 1
let tpw = 0
let cases = 2*rise_count + 2*fall_count
let case = 0
while case lt cases
  let pair = floor(case/2)
  let index = rise_cycle + 2*case + 1
  let edge_last = 0
  let edge_first = 0
  if pair lt rise_count
    if pair eq rise_count - 1
      let edge_last = 1
    end
    if pair eq 0
      let edge_first = 1
    end
  else
    if pair eq rise_count
      let edge_last = 1
    end
    if pair eq rise_count + fall_count - 1
      let edge_first = 1
    end
  end
  let next = index + 1
  unlet rise_c fall_c rise_next w_peak q_start q_least q_most
  meas tran rise_c when v(clk)=$&half rise=$&index
  meas tran fall_c when v(clk)=$&half fall=$&index
  meas tran rise_next when v(clk)=$&half rise=$&next
  meas tran w_peak max v(w) from=$&fall_c to=$&rise_next
  meas tran q_start find v(q) at=$&rise_c
  meas tran q_least min v(q) from=$&rise_c to=$&rise_next
  meas tran q_most max v(q) from=$&rise_c to=$&rise_next
  let found = 0
  let found = 1 + 0*(rise_c + fall_c + rise_next + w_peak + q_start + q_least + q_most)
  let unmeasured = unmeasured + 1 - found
  let warned = 0
  if w_peak gt half
    let warned = 1
  end
  let moved = 0
  if ((q_start gt half) and (q_least lt half)) or ((q_start lt half) and (q_most gt half))
    let moved = 1
  end
  echo "case $&case: warned $&warned, Q moved $&moved"
  if (warned eq 1) and (moved eq 1)
    let moves = moves + 1
  end

  * end cases
  if (edge_last eq 1) and (warned eq 0)
    let expected = 0
    echo "case $&case: D changed inside the high phase and W stayed 0"
  end
  if (edge_first eq 1) and (warned eq 1)
    let expected = 0
    echo "case $&case: D changed in a low phase and W rose"
  end
  if (pair eq rise_count - 1) and (warned eq 1)
    unlet w_rise
    meas tran w_rise when v(w)=$&half rise=1 td=$&fall_c
    if w_rise - fall_c gt tpw
      let tpw = w_rise - fall_c
    end
  end
  let case = case + 1
end

* figures
if unmeasured gt 0
  echo "$&unmeasured groups of measures failed"
else
  if (expected eq 1) and (tpw gt 0)
    let tpw_ns = tpw*1e9
    echo "tpw_ns = $&tpw_ns"
    echo "q_moves_under_w = $&moves"
  end
end

* kb_ddc_1 from cycle 1 to the end of its sequence, with QC read 0.1 ns
* ahead of each falling edge, before the clock's ramp starts. On a warning
* (W above 50% in the low phase) QC must take the complement of its value
* at the falling edge, otherwise Q, and keep it through the next high
* phase: it may cross 50% only ahead of the next rising edge, and tpqc is
* the last crossing after the falling edge. A level more than 10% of VDD
* from both rails is undecided, and fails the cycle.
let rail = @vdd[dc]
let lead = 100p
let level_low = 0.1*rail
let level_high = 0.9*rail

* sequence plan: W and Q by the function table, the intended value, and the
* kind of change (1 late, 2 early with the intended value equal to the one
* before, 3 early with a new intended value, 0 on time or none)
compose seq_w values 1 1 0 1 1 1 1 1 0 1 0 1 0 1 0
compose seq_q values 0 0 1 1 1 1 1 1 0 0 1 1 0 0 0
compose seq_intended values 1 0 1 0 1 0 1 0 0 0 1 1 0 1 0
compose seq_kind values 1 1 0 1 1 1 1 1 0 2 0 2 0 3 0

let first = 1
let last = seq_cycle + seq_count
let ddc_unmeasured = 0
let cycles_read = 0
let seq_read = 0
let tpqc = 0
let settled = 0
let held = 1
let planned = 1
let consecutive = 1
let same_misses = 0
let differs_misses = 0
let read_t = ddc_rise0 + first*ddc_cycle + ddc_high - lead
unlet qc_end
meas tran qc_end find v(qcd) at=$&read_t
let qc_prev = 0
let qc_prev = qc_end
let k = first
while k lt last
  let fall_t = ddc_rise0 + k*ddc_cycle + ddc_high
  let next_rise = fall_t + ddc_low
  let next_fall = next_rise + ddc_high
  let q_t = next_rise - lead
  let end_t = next_fall - lead
  unlet w_peak q_read qc_end qc_least qc_most
  meas tran w_peak max v(wd) from=$&fall_t to=$&next_rise
  meas tran q_read find v(qd) at=$&q_t
  meas tran qc_end find v(qcd) at=$&end_t
  meas tran qc_least min v(qcd) from=$&fall_t to=$&next_fall
  meas tran qc_most max v(qcd) from=$&fall_t to=$&next_fall
  let found = 0
  let found = 1 + 0*(w_peak + q_read + qc_end + qc_least + qc_most)
  let ddc_unmeasured = ddc_unmeasured + 1 - found
  let cycles_read = cycles_read + found
  let warned = w_peak gt half
  let q_bit = q_read gt half
  let prev_bit = qc_prev gt half
  let qc_bit = qc_end gt half
  let prev_decided = (qc_prev lt level_low) or (qc_prev gt level_high)
  let q_decided = (q_read lt level_low) or (q_read gt level_high)
  let qc_decided = (qc_end lt level_low) or (qc_end gt level_high)
  let decided = prev_decided and q_decided and qc_decided
  let want = q_bit
  if warned eq 1
    let want = 1 - prev_bit
  end

  * settling
  let late_move = 0
  if (qc_least lt half) and (qc_most gt half)
    unlet qc_last
    meas tran qc_last when v(qcd)=$&half cross=last from=$&fall_t to=$&next_fall
    let found = 0
    let found = 1 + 0*qc_last
    let ddc_unmeasured = ddc_unmeasured + 1 - found
    if found eq 1
      let settled = settled + 1
      if qc_last - fall_t gt tpqc
        let tpqc = qc_last - fall_t
      end
      if qc_last gt next_rise
        let late_move = 1
      end
    end
  end
  if (decided eq 0) or (qc_bit ne want) or (late_move eq 1)
    let held = 0
    echo "kb_ddc_1 cycle $&k: W $&warned Q $&q_bit QC $&prev_bit to $&qc_bit, want $&want, decided $&decided, moved in the high phase $&late_move"
  end

  * sequence
  if k ge seq_cycle
    let j = k - seq_cycle
    let seq_read = seq_read + 1
    let intended = seq_intended[j]
    let kind = seq_kind[j]
    if (warned ne seq_w[j]) or (q_bit ne seq_q[j])
      let planned = 0
    end
    let right = decided and (qc_bit eq intended) and (late_move eq 0)
    echo "kb_ddc_1 sequence cycle $&j: W $&warned Q $&q_bit QC $&qc_bit, intended $&intended, kind $&kind"
    if (kind eq 1) and (right eq 0)
      let consecutive = 0
    end
    if (kind eq 2) and (right eq 0)
      let same_misses = same_misses + 1
      echo "kb_ddc_1 miss: early change in sequence cycle $&j, QC $&qc_bit against the intended $&intended"
    end
    if (kind eq 3) and (right eq 0)
      let differs_misses = differs_misses + 1
    end
  end
  let qc_prev = qc_end
  let k = k + 1
end

* figures of kb_ddc_1
if (ddc_unmeasured gt 0) or (cycles_read ne last - first) or (seq_read ne seq_count)
  echo "kb_ddc_1: $&ddc_unmeasured groups of measures failed, $&cycles_read cycles read"
else
  if settled gt 0
    let tpqc_ns = tpqc*1e9
    echo "tpqc_ns = $&tpqc_ns"
  end
  echo "qc_hold = $&held"
  echo "qc_consecutive = $&consecutive"
  if planned eq 1
    echo "qc_early_same_misses = $&same_misses"
    echo "qc_early_differs_misses = $&differs_misses"
  else
    echo "kb_ddc_1: W or Q of the sequence differs from its plan, so its early changes are not counted"
  end
end
.endc

.end
