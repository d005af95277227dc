* sg13g2_dfrbp_1 least CLK high time, with the setup, hold and CLK to Q of benches/kit_flop.sp
.param vdd=1.2

* CLK and D are straight ramps of 0.0966 ns from 20% to 80%, an input slew of
* the kit's Liberty tables, and Q drives the D input of a kb_detff_1 on its
* own supply, as in the kb_detff_1 bench.
.param slew=0.0966n
.param ramp='slew/0.6'

* Event a stores 1 from Q = 0 and event b stores 0 from Q = 1, each behind a
* priming pulse that sets the starting Q. Each event has its own setup s to
* the rising edge, hold h after it and CLK high time w, all between 50%
* points, so both directions of a search share one transient. Other CLK
* pulses are 1 ns high, as in the kb_detff_1 bench.
.param sa=0.6n ha=0.4n wa=1n
.param sb=0.6n hb=0.4n wb=1n
.param ta=1.9n
.param tp='ta+2.2n'
.param tb='tp+2n'
.param tstop='tb+2.2n'

* The tail after tstop is run on its own: a cycle that takes Q up and one
* that takes it down, each ending in a stored state held for a time hold.
.param hold=3.5n
.param tu='tstop+0.5n'
.param tv='tu+hold'

vdd vdd 0 {vdd}
vload vddload 0 {vdd}

vclk clk 0 pwl(0 0
+ 0.1n 0 {0.1n+ramp} {vdd} 1.1n {vdd} {1.1n+ramp} 0
+ {ta} 0 {ta+ramp} {vdd} {ta+wa} {vdd} {ta+wa+ramp} 0
+ {tp} 0 {tp+ramp} {vdd} {tp+1n} {vdd} {tp+1n+ramp} 0
+ {tb} 0 {tb+ramp} {vdd} {tb+wb} {vdd} {tb+wb+ramp} 0
+ {tu+0.6n} 0 {tu+0.6n+ramp} {vdd} {tu+1.6n} {vdd} {tu+1.6n+ramp} 0
+ {tv+0.6n} 0 {tv+0.6n+ramp} {vdd} {tv+1.6n} {vdd} {tv+1.6n+ramp} 0)

vd d 0 pwl(0 0
+ {ta-sa} 0 {ta-sa+ramp} {vdd} {ta+ha} {vdd} {ta+ha+ramp} 0
+ {tp-0.4n} 0 {tp-0.4n+ramp} {vdd}
+ {tb-sb} {vdd} {tb-sb+ramp} 0 {tb+hb} 0 {tb+hb+ramp} {vdd}
+ {tstop} {vdd} {tstop+ramp} 0
+ {tu+0.2n} 0 {tu+0.2n+ramp} {vdd}
+ {tv+0.2n} {vdd} {tv+0.2n+ramp} 0)

xdut q qn clk d vdd vdd 0 sg13g2_dfrbp_1
xload qload qbload clk q vddload 0 kb_detff_1

.control
let half = 0.5*@vdd[dc]

* measured runs step at most 10 ps and searches 20 ps, as for kb_detff_1
let tmax_measure = 10e-12
let tmax_search = 20e-12
let stop = 8.4e-9

* vectors that outlive an analysis are made before the first one
let primed = 1
let tpq_a = 0
let tpq_b = 0
let leakage = 0
let charge = 0
let tsu = 0
let th = 0
let tcw = 0
let tsu_closed = 0
let th_closed = 0
let tcw_closed = 0
let closed = 0
let search = 0
let step = 0
let nominal = 0
let pass_a = 0
let fail_a = 0
let pass_b = 0
let fail_b = 0
let passed_a = 0
let failed_a = 0
let passed_b = 0
let failed_b = 0

* nominal run, with the tail
reset
tran 5p 16n 0 $&tmax_measure
meas tran rise_a when v(clk)=$&half rise=2
meas tran rise_b when v(clk)=$&half rise=4
meas tran start_q_a find v(q) at=$&rise_a
meas tran start_q_b find v(q) at=$&rise_b
if (start_q_a gt half) or (start_q_b lt half)
  let primed = 0
end
meas tran tpq_rise trig v(clk) val=$&half rise=2 targ v(q) val=$&half rise=1 td=$&rise_a
meas tran tpq_fall trig v(clk) val=$&half rise=4 targ v(q) val=$&half fall=1 td=$&rise_b
let tpq_a = tpq_rise
let tpq_b = tpq_fall

* supply charge of each 3.5 ns cycle of the tail, from the cell's own
* supply, which also charges the load
meas tran rise_u when v(clk)=$&half rise=5
meas tran rise_v when v(clk)=$&half rise=6
let up = rise_u - 0.6e-9
let down = rise_v - 0.6e-9
let down_end = down + 3.5e-9
meas tran charge_up integ i(vdd) from=$&up to=$&down
meas tran charge_down integ i(vdd) from=$&down to=$&down_end
let charge = -0.5*(charge_up + charge_down)

* Setup, hold and CLK high time in turn. Each search halves a bracket of
* 512 ps from a failing to a passing value 8 times, for both events at once.
* A step passes where Q takes the new value within 1.1 times its nominal
* delay and still holds it 2 ns after the rising edge. The figure is the
* worse event's, and stands only if both events passed at some step and the
* worse one also failed at some step.
foreach name s h w
  let search = search + 1
  if search eq 1
    let fail_a = -0.1e-9
    let pass_a = 0.412e-9
    let nominal = 0.6e-9
  end
  if search eq 2
    let fail_a = -0.3e-9
    let pass_a = 0.212e-9
    let nominal = 0.4e-9
  end
  if search eq 3
    let fail_a = 0
    let pass_a = 0.512e-9
    let nominal = 1e-9
  end
  let fail_b = fail_a
  let pass_b = pass_a
  let passed_a = 0
  let failed_a = 0
  let passed_b = 0
  let failed_b = 0
  repeat 8
    let step = (fail_a + pass_a)/2
    alterparam {$name}a = $&step
    let step = (fail_b + pass_b)/2
    alterparam {$name}b = $&step
    reset
    tran 5p $&stop 0 $&tmax_search
    meas tran rise_a when v(clk)=$&half rise=2
    meas tran rise_b when v(clk)=$&half rise=4
    meas tran start_q_a find v(q) at=$&rise_a
    meas tran start_q_b find v(q) at=$&rise_b
    if (start_q_a gt half) or (start_q_b lt half)
      let primed = 0
    end
    let late_a = rise_a + 2e-9
    let late_b = rise_b + 2e-9
    let due_a = rise_a + 1.1*tpq_a
    let due_b = rise_b + 1.1*tpq_b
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
  let step = pass_a
  let closed = passed_a*passed_b*failed_a
  if pass_b gt pass_a
    let step = pass_b
    let closed = passed_a*passed_b*failed_b
  end
  if closed eq 0
    echo "the $name search ended at a bracket end"
  end
  if search eq 1
    let tsu = step
    let tsu_closed = closed
  end
  if search eq 2
    let th = step
    let th_closed = closed
  end
  if search eq 3
    let tcw = step
    let tcw_closed = closed
  end
  alterparam {$name}a = $&nominal
  alterparam {$name}b = $&nominal
end

* Leakage is the supply current over the last 200 ns of a 1 us hold of
* each stored state (Q = D = 1 after the up cycle, Q = D = 0 after the down
* cycle). An operating point is not used, because ngspice drops a .nodeset
* on these latches and the kit cell's inner nets have no names after
* extraction to seed. Stack nodes settle for microseconds, so the 1 us hold
* reads about 5% above the operating point of sg13g2_dfrbp_1 at the
* typical corner.
alterparam hold = 1u
reset
tran 1n 2.02u 0 1n
meas tran rise_u when v(clk)=$&half rise=5
meas tran rise_v when v(clk)=$&half rise=6
let held_1 = rise_v - 0.6e-9
let quiet_1 = held_1 - 0.2e-6
let held_0 = held_1 + 1e-6
let quiet_0 = held_0 - 0.2e-6
meas tran leak_1 avg i(vdd) from=$&quiet_1 to=$&held_1
meas tran leak_0 avg i(vdd) from=$&quiet_0 to=$&held_0
meas tran stored_1 find v(q) at=$&held_1
meas tran stored_0 find v(q) at=$&held_0
let leakage = -0.5*(leak_0 + leak_1)*@vdd[dc]
if (stored_1 lt half) or (stored_0 gt half)
  let leakage = 0
  echo "a leakage state was not stored"
end

* Figures. Energy is the supply energy of a cycle in which Q toggles, mean
* of up and down, less leakage. A run in which a priming pulse did not set
* Q prints nothing, and tpq stands only where Q moved before the next
* rising edge.
if primed eq 0
  echo "a priming pulse did not set Q"
end
let tpq_ns = tpq_a*1e9
if tpq_b gt tpq_a
  let tpq_ns = tpq_b*1e9
end
let leakage_nw = leakage*1e9
let energy_fj = (charge*@vdd[dc] - leakage*3.5e-9)*1e15
if (primed eq 1) and (tpq_ns lt 2)
  echo "tpq_ns = $&tpq_ns"
end
if (primed eq 1) and (leakage gt 0)
  echo "leakage_nw = $&leakage_nw"
  echo "energy_fj = $&energy_fj"
end
if (primed eq 1) and (tsu_closed eq 1)
  let tsu_ns = tsu*1e9
  echo "tsu_ns = $&tsu_ns"
end
if (primed eq 1) and (th_closed eq 1)
  let th_ns = th*1e9
  echo "th_ns = $&th_ns"
end
if (primed eq 1) and (tcw_closed eq 1)
  let tcw_ns = tcw*1e9
  echo "tcw_ns = $&tcw_ns"
end
.endc

.end
