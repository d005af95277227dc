* kb_detffw_1 pulse sweep on D and D changes early in the high phase
.param vdd=1.2

* CLK and D are straight ramps of 0.0186 ns from 20% to 80%, the kit's
* fastest Liberty slew, so that the narrowest pulse of the sweep (half of
* tsu + th + tcw, about 0.13 ns at the typical corner) is flat at VDD for
* most of its width. Q and W each carry 8 fF, about the D input of
* kb_detff_1 (7.7 fF in the typical Liberty), because two load cells made
* every run 2.5 times slower and the figures here are levels, not delays.
.param slew=0.0186n
.param ramp='slew/0.6'
.param edge='ramp/2'

* Every run has four cycles. Cycle 0 stores 0 and cycle 2 stores 1, each
* with CLK high for 0.6 ns and D settled 0.5 ns ahead of the rising edge.
* Event a (cycle 1) takes D from 0 to 1 and back, and event b (cycle 3)
* from 1 to 0 and back, each with its own setup s from the D change to the
* rising edge, CLK high time w and hold h from the falling edge to D's
* return, all between 50% points. A negative setup places the change after
* the rising edge, and a negative hold the return ahead of the falling
* edge. Every low phase lasts 1.5 ns, so that Q and W settle in it at the
* slow corner.
.param sa=0.6n ha=0.4n wa=1n
.param sb=0.6n hb=0.4n wb=1n
.param ta=2.3n
.param tp='ta+wa+1.5n'
.param tb='tp+2.1n'

vdd vdd 0 {vdd}

vclk clk 0 pwl(0 0
+ {0.2n-edge} 0 {0.2n+edge} {vdd} {0.8n-edge} {vdd} {0.8n+edge} 0
+ {ta-edge} 0 {ta+edge} {vdd} {ta+wa-edge} {vdd} {ta+wa+edge} 0
+ {tp-edge} 0 {tp+edge} {vdd} {tp+0.6n-edge} {vdd} {tp+0.6n+edge} 0
+ {tb-edge} 0 {tb+edge} {vdd} {tb+wb-edge} {vdd} {tb+wb+edge} 0)

vd d 0 pwl(0 0
+ {ta-sa-edge} 0 {ta-sa+edge} {vdd} {ta+wa+ha-edge} {vdd} {ta+wa+ha+edge} 0
+ {tp-0.5n-edge} 0 {tp-0.5n+edge} {vdd}
+ {tb-sb-edge} {vdd} {tb-sb+edge} 0 {tb+wb+hb-edge} 0 {tb+wb+hb+edge} {vdd})

xdut q qb w clk d vdd 0 kb_detffw_1
cq q 0 8f
cw w 0 8f

.control
let half = 0.5*@vdd[dc]
let tmax = 10e-12

* Q and W are read 1.4 ns after each falling edge (late), and W's settled
* level is its least value from 1.0 ns to that point.
let late_after = 1.4e-9
let held_after = 1.0e-9

* tsu, th and tcw are searched here on kb_detffw_1 itself, by the criteria
* of the timing figures, because the sweep's sum must be that of the cell
* under test, whose E and F also carry the warning gate, and at this deck's
* edges and corner. The figures of benches/detff_timing.sp are kb_detff_1's.
*
* Runs in order: the nominal run, the setup, hold, CLK high time and
* return searches (steps runs each), the pulse sweep (widths runs), and
* the early changes (offsets runs that return, then offsets runs that
* hold). A width counts in the sweep only outside the guard band, more
* than band steps from the sum.
let steps = 9
let widths = 41
let offsets = 5
let band = 2
let first_sweep = 1 + 4*steps
let first_early = first_sweep + widths
let runs = first_early + 2*offsets

* vectors that outlive an analysis are made before the first one
let primed = 1
let unmeasured = 0
let run = 0
let kind = 0
let search = 0
let step_index = 0
let index = 0
let offset = 0
let shift = 0
let held_case = 0
let tpq_a = 0
let tpq_b = 0
let wa_now = 1e-9
let wb_now = 1e-9
let stop = 0
let event = 0
let rise_index = 0
let late = 0
let held = 0
let due = 0
let found = 0
let pass_step_a = 0
let pass_step_b = 0
let fail_a = 0
let pass_a = 0
let fail_b = 0
let pass_b = 0
let passed_a = 0
let failed_a = 0
let passed_b = 0
let failed_b = 0
let step_a = 0
let step_b = 0
let closed = 0
let result = 0
let tsu = 0
let th = 0
let lead = 0
let lead_closed = 0
let long_high = 0
let back_a = 0
let back_b = 0
let pass_a_ns = 0
let pass_b_ns = 0
let tcw = 0
let tsu_closed = 0
let th_closed = 0
let tcw_closed = 0
let measured = 0
let sum = 0
let width_step = 0
let width = 0
let width_ns = 0
let ahead = 0
let ahead_ns = 0
let early_high = 0
let early_hold = 0
let delay = 0
let blocked = 0
let sampled = 0
let moved = 0
let level = 0
let misclassified = 0
let misclassified_high = 0
let return_peak = -1
let held_least = 2

while run lt runs
  * what this run is and its parameters
  if run eq 0
    let kind = 0
  end
  if (run ge 1) and (run lt first_sweep)
    let kind = 1
    let step_index = run - 1 - steps*floor((run - 1)/steps)
    let search = 1 + floor((run - 1)/steps)
  end
  if (run ge first_sweep) and (run lt first_early)
    let kind = 2
    let index = run - first_sweep
  end
  if run ge first_early
    let kind = 3
    let index = run - first_early
    let held_case = floor(index/offsets)
    let offset = index - offsets*held_case
  end

  * A search starts from its bracket, and each later step halves the
  * bracket toward the side that the step before did not pass.
  if (kind eq 1) and (step_index eq 0)
    if search eq 1
      let fail_a = -0.1e-9
      let pass_a = 0.412e-9
    end
    if search eq 2
      let fail_a = -0.3e-9
      let pass_a = 0.212e-9
    end
    if search eq 3
      let fail_a = 0.05e-9
      let pass_a = 0.562e-9
    end
    if search eq 4
      let fail_a = -0.1e-9
      let pass_a = 0.412e-9
    end
    let fail_b = fail_a
    let pass_b = pass_a
    let passed_a = 0
    let failed_a = 0
    let passed_b = 0
    let failed_b = 0
  end
  if kind eq 1
    let step_a = (fail_a + pass_a)/2
    let step_b = (fail_b + pass_b)/2
    let wa_now = 1e-9
    let wb_now = 1e-9
    if search eq 1
      alterparam sa = $&step_a
      alterparam sb = $&step_b
    end
    if search eq 2
      alterparam ha = $&step_a
      alterparam hb = $&step_b
    end
    if search eq 3
      alterparam wa = $&step_a
      alterparam wb = $&step_b
      let wa_now = step_a
      let wb_now = step_b
    end

    * The return search finds F's own setup to the falling edge, which the
    * hold does not give: a rising D that comes back well ahead of the
    * hold still leaves F halfway when CLK falls, and W rises. D changes
    * tcw after the rising edge of a CLK pulse high for 3*tcw, and returns
    * step ahead of the falling edge.
    if search eq 4
      let ahead = -tcw
      let long_high = 3*tcw
      let back_a = -step_a
      let back_b = -step_b
      alterparam sa = $&ahead
      alterparam sb = $&ahead
      alterparam wa = $&long_high
      alterparam wb = $&long_high
      alterparam ha = $&back_a
      alterparam hb = $&back_b
      let wa_now = long_high
      let wb_now = long_high
    end
  end

  * Each sweep run places a high pulse (event a) and a low pulse (event b)
  * of the same width, each starting tsu ahead of the rising edge of a CLK
  * pulse that is high for tcw.
  if kind eq 2
    let width = sum*(0.5 + index/(widths - 1))
    let shift = width - tsu - tcw
    alterparam sa = $&tsu
    alterparam sb = $&tsu
    alterparam wa = $&tcw
    alterparam wb = $&tcw
    alterparam ha = $&shift
    alterparam hb = $&shift
    let wa_now = tcw
    let wb_now = tcw
  end

  * An early run changes D offset*tcw/(offsets - 1) after the rising edge,
  * up (event a) and down (event b), with CLK high for 3*tcw as in the
  * return search. In a return run D comes back three sweep steps ahead of
  * the earlier of the falling edge and the return search's point, as the
  * first sweep width outside the guard band does, so that D returns
  * before F samples. In a held run D returns 0.4 ns after the falling edge.
  if kind eq 3
    let ahead = -tcw*offset/(offsets - 1)
    let early_high = 3*tcw
    let early_hold = 3*width_step
    if lead gt 0
      let early_hold = early_hold + lead
    end
    let early_hold = -early_hold
    if held_case eq 1
      let early_hold = 0.4e-9
    end
    alterparam sa = $&ahead
    alterparam sb = $&ahead
    alterparam wa = $&early_high
    alterparam wb = $&early_high
    alterparam ha = $&early_hold
    alterparam hb = $&early_hold
    let wa_now = early_high
    let wb_now = early_high
  end

  * the run, 7.4 ns plus both events' CLK high times
  reset
  let stop = 7.4e-9 + wa_now + wb_now
  tran 5p $&stop 0 $&tmax

  * each event as read from Q and W
  let event = 0
  while event lt 2
    let rise_index = 2 + 2*event
    unlet rise_at fall_at q_start q_due q_late q_least q_most w_peak w_held
    meas tran rise_at when v(clk)=$&half rise=$&rise_index
    meas tran fall_at when v(clk)=$&half fall=$&rise_index
    let late = fall_at + late_after
    let held = fall_at + held_after
    let due = late
    if kind gt 0
      let delay = tpq_a
      if event eq 1
        let delay = tpq_b
      end
      if fall_at + 1.1*delay lt late
        let due = fall_at + 1.1*delay
      end
    end
    meas tran q_start find v(q) at=$&rise_at
    meas tran q_due find v(q) at=$&due
    meas tran q_late find v(q) at=$&late
    meas tran q_least min v(q) from=$&rise_at to=$&late
    meas tran q_most max v(q) from=$&rise_at to=$&late
    meas tran w_peak max v(w) from=$&fall_at to=$&late
    meas tran w_held min v(w) from=$&held to=$&late
    let found = 0
    let found = 1 + 0*(rise_at + fall_at + q_start + q_due + q_late + q_least + q_most + w_peak + w_held)
    let unmeasured = unmeasured + 1 - found

    * Event a stores 1 from Q = 0 and event b stores 0 from Q = 1, so Q
    * takes the pulse's value where it moves. sampled is W low and Q at the
    * new value, blocked W high and Q kept, and both are 0 otherwise.
    if event eq 0
      if q_start gt half
        let primed = 0
      end
      let sampled = (w_peak lt half) and (q_late gt half)
      let moved = q_most gt half
    else
      if q_start lt half
        let primed = 0
      end
      let sampled = (w_peak lt half) and (q_late lt half)
      let moved = q_least lt half
    end
    let blocked = (w_held gt half) and (moved eq 0)

    * nominal run: CLK to Q
    if (kind eq 0) and (event eq 0)
      meas tran tpq_rise trig v(clk) val=$&half fall=2 targ v(q) val=$&half rise=1 td=$&fall_at
      let tpq_a = tpq_rise
    end
    if (kind eq 0) and (event eq 1)
      meas tran tpq_fall trig v(clk) val=$&half fall=4 targ v(q) val=$&half fall=1 td=$&fall_at
      let tpq_b = tpq_fall
    end

    * Search step: Q at the new value within 1.1 times its nominal delay
    * and still there late, and for setup and high time W low as well. A
    * return step passes where W stays low and Q keeps its value.
    if kind eq 1
      let level = q_due gt half
      if event eq 1
        let level = q_due lt half
      end
      let level = level and sampled
      if search eq 2
        let level = (q_due gt half) and (q_late gt half)
        if event eq 1
          let level = (q_due lt half) and (q_late lt half)
        end
      end
      if search eq 4
        let level = (w_peak lt half) and (moved eq 0)
      end
      if event eq 0
        let pass_step_a = level
      else
        let pass_step_b = level
      end
    end

    * Sweep: a width more than band steps under the sum must be blocked,
    * and one more than band steps over it sampled.
    if kind eq 2
      let width_ns = width*1e9
      if event eq 0
        echo "high pulse $&index, $&width_ns ns: blocked $&blocked, sampled $&sampled"
      else
        echo "low pulse $&index, $&width_ns ns: blocked $&blocked, sampled $&sampled"
      end
      let level = 0
      if (index lt (widths - 1)/2 - band) and (blocked eq 0)
        let level = 1
      end
      if (index gt (widths - 1)/2 + band) and (sampled eq 0)
        let level = 1
      end
      if level eq 1
        let misclassified = misclassified + 1
        if event eq 0
          let misclassified_high = misclassified_high + 1
          echo "misclassified: high pulse $&index, $&width_ns ns"
        else
          echo "misclassified: low pulse $&index, $&width_ns ns"
        end
      end
    end

    * Early changes: the peak of W where D returned, and W's settled level
    * where it did not, taken as 0 where Q moved, because Q must keep its
    * value as well.
    if kind eq 3
      let ahead_ns = -ahead*1e9
      if held_case eq 0
        let level = w_peak/@vdd[dc]
        if level gt return_peak
          let return_peak = level
        end
        echo "early return $&event at $&ahead_ns ns: peak W $&level of VDD, Q moved $&moved"
      else
        let level = w_held/@vdd[dc]
        if moved eq 1
          let level = 0
        end
        if level lt held_least
          let held_least = level
        end
        echo "early held change $&event at $&ahead_ns ns: W $&level of VDD, Q moved $&moved"
      end
    end
    let event = event + 1
  end

  * the end of a search
  if kind eq 1
    if pass_step_a eq 1
      let pass_a = step_a
      let passed_a = 1
    else
      let fail_a = step_a
      let failed_a = 1
    end
    if pass_step_b eq 1
      let pass_b = step_b
      let passed_b = 1
    else
      let fail_b = step_b
      let failed_b = 1
    end
    if step_index eq steps - 1
      let pass_a_ns = pass_a*1e9
      let pass_b_ns = pass_b*1e9
      echo "search $&search: event a passes at $&pass_a_ns ns, event b at $&pass_b_ns ns"
      let result = pass_a
      let closed = passed_a*passed_b*failed_a
      if pass_b gt pass_a
        let result = pass_b
        let closed = passed_a*passed_b*failed_b
      end
      if search eq 1
        let tsu = result
        let tsu_closed = closed
        alterparam sa = 0.6n
        alterparam sb = 0.6n
        if closed eq 0
          echo "the setup search ended at a bracket end"
        end
      end
      if search eq 2
        let th = result
        let th_closed = closed
        alterparam ha = 0.4n
        alterparam hb = 0.4n
        if closed eq 0
          echo "the hold search ended at a bracket end"
        end
      end
      if search eq 3
        let tcw = result
        let tcw_closed = closed
        alterparam wa = 1n
        alterparam wb = 1n
        if closed eq 0
          echo "the CLK high time search ended at a bracket end"
        end
      end

      if search eq 4
        let lead = result
        let lead_closed = closed
        if closed eq 0
          echo "the return search ended at a bracket end"
        end
      end

      * The return search, the sweep and the early changes run only once
      * every search before them has closed.
      if search ge 3
        let measured = tsu_closed*th_closed*tcw_closed
        if search eq 4
          let measured = measured*lead_closed
        end
        let sum = tsu + th + tcw
        if sum le 0
          let measured = 0
          echo "tsu + th + tcw is not positive"
        end
        let width_step = sum/(widths - 1)
        if measured eq 0
          let runs = run + 1
        end
      end
    end
  end
  let run = run + 1
end

* Figures, printed only where every search closed, every priming cycle set
* Q and every measure was found, so that a run that fails prints none. The
* early figures are fractions of VDD, as W is in the function table rows:
* early_return_w the highest W of any return case, and early_held_w the
* lowest of any held case.
if primed eq 0
  echo "a priming cycle did not set Q"
end
if unmeasured gt 0
  echo "$&unmeasured groups of measures failed"
end
if (measured eq 1) and (primed eq 1) and (unmeasured eq 0)
  let tsu_ns = tsu*1e9
  let th_ns = th*1e9
  let tcw_ns = tcw*1e9
  let sum_ns = sum*1e9
  echo "tsu_ns = $&tsu_ns"
  echo "th_ns = $&th_ns"
  echo "tcw_ns = $&tcw_ns"
  echo "sum_ns = $&sum_ns"
  let lead_ns = lead*1e9
  echo "return_lead_ns = $&lead_ns"
  echo "misclassified = $&misclassified"
  echo "misclassified_high = $&misclassified_high"
  echo "early_return_w = $&return_peak"
  echo "early_held_w = $&held_least"
end
.endc

.end
