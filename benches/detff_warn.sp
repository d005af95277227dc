* kb_detffw_1 CLK to W, and Q held while W is 1 over D changes across both edges
.param vdd=1.2

* CLK and D are straight ramps of 0.0966 ns from 20% to 80%, as in the
* timing bench. Q and W each drive the D input of a second kb_detffw_1, the
* load of one stage of a DET-FF chain, which is also the load that tpq_ns
* of kb_detff_1 is taken at, so that row tpw_le_tpq compares like with like.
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

* Each pulse lasts two cycles, and the pulses repeat at four cycles plus a
* step, so that each pair of cases is a step later against its edge than the
* pair before.
vrise d dr pulse(0 {vdd} {rise0+rise_cycle*cycle+rise_first-ramp/2} {ramp} {ramp} {2*cycle-ramp} {4*cycle+rise_step} {rise_count})
vfall dr 0 pulse(0 {vdd} {fall0+fall_cycle*cycle+fall_first-ramp/2} {ramp} {ramp} {2*cycle-ramp} {4*cycle+fall_step} {fall_count})

xdut q qb w clk d vdd 0 kb_detffw_1
xqload qload qbload wqload clk q vdd 0 kb_detffw_1
xwload wload wbload wwload clk w vdd 0 kb_detffw_1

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
.endc

.end
