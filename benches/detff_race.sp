* kb_detff_1 C-element races and kb_detffw_1 warning races at the rising and the falling edge
.param vdd=1.2

* CLK and D are straight ramps of 0.0966 ns from 20% to 80%, as in the
* timing bench. Both cells run in one transient on the same CLK and D. Q and
* W each carry 7.7 fF, about the D input of one kb_detffw_1 (7.66 fF in the
* typical Liberty), the load of a DET-FF chain, so that a load cell's
* devices are not simulated with every mismatch sample.
.param slew=0.0966n
.param ramp='slew/0.6'

* Every cycle has the same CLK, high for 1 ns and low for 0.8 ns between
* 50% points. Cycle 0 stores 0. The next count+1 cycles hold D = 1 at the
* rising edge and drop it in the high phase, so F falls while E = 1 and Q
* = 0. One cycle then stores 1, and the last count+1 cycles hold D = 0 at
* the rising edge and raise it in the high phase, so F rises while E = 0
* and Q = 1. Q keeps that value up to the first change that F misses. The
* first cycle of each group changes D 0.3 ns ahead of the falling edge
* (early), and the others sweep the change in steps from the group's start,
* all against CLK falling at 50%. D returns 0.3 ns after the falling edge
* (back), one step later in each cycle of a sweep.
.param high=1n low=0.8n
.param cycle='high+low'
.param start=0.2n

* The latest change that F takes lies 0.03 to 0.07 ns after the falling
* edge for F falling and 0.13 to 0.05 ns ahead of it for F rising, on the
* schematics and the extracted cell at both corners, and each sweep holds
* its range with a few steps to spare either side.
.param count=18 step=10p
.param sweep_fall=-0.06n sweep_rise=-0.18n
.param early=-0.3n back=0.3n
.param watch='low-0.2n'
.param watch_w='low-ramp/2'
.param rise1='start+ramp/2+cycle'
.param fall1='rise1+high'
.param rise2='rise1+(count+2)*cycle'
.param fall2='rise2+high'
.param tstop='rise2+(count+1)*cycle'

* The run goes on for two more cycles (extra), from the cycle at tstop,
* which only kb_detffw_1's figures read. D rises 0.3 ns into its high phase
* and falls 0.3 ns into the next one, so that E moves at two rising edges in
* a row after a low phase with W = 1, once each way, and X has settled well
* ahead of each falling edge.
.param rise3=tstop
.param extra_change=0.3n
.param tstop_w='rise3+2*cycle+high'
.csparam count='count'
.csparam high='high'
.csparam watch='watch'
.csparam watch_w='watch_w'
.csparam tstop_w='tstop_w'

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {start} {ramp} {ramp} {high-ramp} {cycle})

* D is a level, 1 from cycle 1 to the cycle that stores 1, plus pulses that
* invert it. The sweep's pulses repeat at cycle+step, so each one starts a
* step later against its falling edge than the one before.
vlevel d d1 pwl(0 0
+ {rise1-0.4n-ramp/2} 0 {rise1-0.4n+ramp/2} {vdd}
+ {rise2-0.4n-ramp/2} {vdd} {rise2-0.4n+ramp/2} 0)
vearly_fall d1 d2 pulse(0 {-vdd} {fall1+early-ramp/2} {ramp} {ramp} {back-early-ramp} {cycle} 1)
vsweep_fall d2 d3 pulse(0 {-vdd} {fall1+cycle+sweep_fall-ramp/2} {ramp} {ramp} {back-sweep_fall-ramp} {cycle+step} {count})
vearly_rise d3 d4 pulse(0 {vdd} {fall2+early-ramp/2} {ramp} {ramp} {back-early-ramp} {cycle} 1)
vsweep_rise d4 extra pulse(0 {vdd} {fall2+cycle+sweep_rise-ramp/2} {ramp} {ramp} {back-sweep_rise-ramp} {cycle+step} {count})

vextra extra 0 pulse(0 {vdd} {rise3+extra_change-ramp/2} {ramp} {ramp} {cycle-ramp} {3*cycle} 1)

xdut q qb clk d vdd 0 kb_detff_1
xdutw wq wqb w clk d vdd 0 kb_detffw_1
cq q 0 7.7f
cwq wq 0 7.7f
cw w 0 7.7f

.control
let half = 0.5*@vdd[dc]
let edge = 0.05*@vdd[dc]
let stretch = 1.1
let section = 0
tran 5p $&tstop_w 0 10p
foreach dut xdut xdutw
  let section = section + 1

  * A failed meas leaves its vector undefined, so the sum after each group of
  * them fails as well and leaves found at 0. Such a run prints no figure.
  let unmeasured = 0

  if section eq 1
    * At the rising edge the pull-up is cut off by C rising and the pull-down
    * by CE falling, and E may not cross 50% before the later of them. EB
    * moves first, one transmission gate after CB falls, but it drives only
    * E's inverter and keeper, never the stacks, so the margin is taken from
    * E. The early cycle of the first group takes E from 0 to 1 (a), that of
    * the second group takes it back to 0 (b).
    let group2 = count + 4
    meas tran start_a when v(clk)=$&edge rise=2
    meas tran start_b when v(clk)=$&edge rise=$&group2
    meas tran cut_c_a when v(xdut.c)=$&half rise=1 td=$&start_a
    meas tran cut_ce_a when v(xdut.ce)=$&half fall=1 td=$&start_a
    meas tran e_a when v(xdut.e)=$&half rise=1 td=$&start_a
    meas tran cut_c_b when v(xdut.c)=$&half rise=1 td=$&start_b
    meas tran cut_ce_b when v(xdut.ce)=$&half fall=1 td=$&start_b
    meas tran e_b when v(xdut.e)=$&half fall=1 td=$&start_b
    let found = 0
    let found = 1 + 0*(start_a + start_b + cut_c_a + cut_ce_a + e_a + cut_c_b + cut_ce_b + e_b)
    let unmeasured = unmeasured + 1 - found
    let cut_a = cut_c_a
    if cut_ce_a gt cut_a
      let cut_a = cut_ce_a
    end
    let move_a = e_a
    let cut_b = cut_c_b
    if cut_ce_b gt cut_b
      let cut_b = cut_ce_b
    end
    let move_b = e_b
    let cut_margin = move_a - cut_a
    if move_b - cut_b lt cut_margin
      let cut_margin = move_b - cut_b
    end
  else
    * W = NOR(XB, CLK, Cd), so its NMOS on CLK pulls it down as CLK rises,
    * one gate after the edge and ahead of CB, C and Cd. The margin runs from
    * W falling through 50% to the first of E, EB, F and FB to cross 50%,
    * after each of four low phases with W = 1: the early cycles of the two
    * groups, after which F moves each way, and the two extra cycles, after
    * which E moves each way. W must be 1 at the rising edge and fall within
    * half the high phase, or no figure is printed.
    let group2 = count + 4
    let close_margin = 1
    let closing = 1
    let case = 0
    while case lt 4
      let case = case + 1
      let index = 3
      if case eq 2
        let index = group2 + 1
      end
      if case eq 3
        let index = 2*count + 6
      end
      if case eq 4
        let index = 2*count + 7
      end
      let late = 0
      unlet start_w w_start w_least
      meas tran start_w when v(clk)=$&edge rise=$&index
      let late = start_w + 0.5*high
      meas tran w_start find v(w) at=$&start_w
      meas tran w_least min v(w) from=$&start_w to=$&late
      let found = 0
      let found = 1 + 0*(start_w + w_start + w_least)
      let unmeasured = unmeasured + 1 - found
      if (w_start lt half) or (w_least gt half)
        let closing = 0
        echo "close case $&case: W was not 1 at the rising edge or did not fall"
      else
        unlet w_close
        meas tran w_close when v(w)=$&half fall=1 td=$&start_w
        let first = late
        foreach node e eb f fb
          unlet node_start node_least node_most node_move
          meas tran node_start find v(xdutw.$node) at=$&start_w
          meas tran node_least min v(xdutw.$node) from=$&start_w to=$&late
          meas tran node_most max v(xdutw.$node) from=$&start_w to=$&late
          if (node_start gt half) and (node_least lt half)
            meas tran node_move when v(xdutw.$node)=$&half fall=1 td=$&start_w
            if node_move lt first
              let first = node_move
            end
          end
          if (node_start lt half) and (node_most gt half)
            meas tran node_move when v(xdutw.$node)=$&half rise=1 td=$&start_w
            if node_move lt first
              let first = node_move
            end
          end
        end
        if first ge late
          let closing = 0
          echo "close case $&case: no stored node moved"
        end
        if first - w_close lt close_margin
          let close_margin = first - w_close
        end
      end
    end
  end

  * At the falling edge E holds the value that F is leaving, so a C-element
  * that opens while F is stale pulls QI the wrong way. CE rising opens the
  * pull-down while F falls in the first group, and C falling opens the
  * pull-up while F rises in the second. F counts as settled 1.1 times its
  * open delay (D to FB at the early change) after D changes, as in the
  * timing bench. A change is taken where F and FB have crossed 50% by then
  * and FB still holds the new value 0.6 ns after the falling edge. The
  * margin runs from settled to the opening, at the first change of the
  * sweep that is not taken. That change is at most one step later than the
  * latest one that is, so the figure is never above the one that a search
  * would give.
  *
  * W's enable opens in the same way at every falling edge, so its opening
  * is taken in the extra cycle with the group's E and F, where X settled
  * well ahead of the edge: W must be 0 and X 1 at the edge, and W's rise
  * through 50% after it, up to the start of CLK's next rise, is the opening.
  * Loaded, W rises about 0.6 ns after the edge at the slow corner, so the
  * whole low phase is watched. The margin of kb_detffw_1 runs from F
  * settled at the first change that its own F misses to that opening. A Cd
  * input held at 0 V opens W with CLK alone and makes the margin negative,
  * and one left floating above the NMOS threshold keeps W at 0, so that no
  * margin is printed.
  let group = 0
  let match_margin = 1
  let swept = 1
  foreach enable ce c
    let group = group + 1
    if group eq 1
      set d_edge = fall
      set fb_edge = rise
      set enable_edge = rise
      let sense = -1
      let reference = 2
    else
      set d_edge = rise
      set fb_edge = fall
      set enable_edge = fall
      let sense = 1
      let reference = group2
    end
    * early change, open delay
    unlet rise_early fall_early d_early f_before open_delay fb_early
    meas tran rise_early when v(clk)=$&half rise=$&reference
    meas tran fall_early when v(clk)=$&half fall=$&reference
    meas tran d_early when v(d)=$&half $d_edge=1 td=$&rise_early
    meas tran f_before find v({$dut}.f) at=$&d_early
    meas tran open_delay trig v(d) val=$&half $d_edge=1 td=$&rise_early targ v({$dut}.fb) val=$&half $fb_edge=1 td=$&rise_early
    let late = fall_early + watch
    meas tran fb_early find v({$dut}.fb) at=$&late
    let found = 0
    let found = 1 + 0*(rise_early + fall_early + d_early + f_before + open_delay + fb_early)
    let unmeasured = unmeasured + 1 - found
    if (sense*(half - f_before) le 0) or (sense*(half - fb_early) le 0)
      let swept = 0
      echo "group $&group: F did not take the early change from its old value"
    end

    * W's opening
    let open_w = 0
    if section eq 2
      let opening = 2*count + 7 - group
      unlet fall_open x_open w_shut w_most
      meas tran fall_open when v(clk)=$&half fall=$&opening
      let late = fall_open + watch_w
      meas tran x_open find v(xdutw.x) at=$&fall_open
      meas tran w_shut find v(w) at=$&fall_open
      meas tran w_most max v(w) from=$&fall_open to=$&late
      let found = 0
      let found = 1 + 0*(fall_open + x_open + w_shut + w_most)
      let unmeasured = unmeasured + 1 - found
      if (x_open gt half) and (w_shut lt half) and (w_most gt half)
        unlet w_open
        meas tran w_open when v(w)=$&half rise=1 td=$&fall_open
        let open_w = w_open - fall_open
      else
        let swept = 0
        echo "group $&group: W did not open from 0 with X at 1 in the extra cycle"
      end
    end

    * sweep
    let k = 0
    let failed = 0
    while k lt count
      let index = reference + k + 1
      unlet rise_k fall_k d_k f_stale open_k f_due fb_due fb_late
      meas tran rise_k when v(clk)=$&half rise=$&index
      meas tran fall_k when v(clk)=$&half fall=$&index
      meas tran d_k when v(d)=$&half $d_edge=1 td=$&rise_k
      meas tran f_stale find v({$dut}.f) at=$&d_k
      if section eq 1
        meas tran open_k when v(xdut.$enable)=$&half $enable_edge=1 td=$&rise_k
      else
        let open_k = fall_k + open_w
      end
      let settled = d_k + stretch*open_delay
      let late = fall_k + watch
      let due = settled
      if due gt late
        let due = late
      end
      meas tran f_due find v({$dut}.f) at=$&due
      meas tran fb_due find v({$dut}.fb) at=$&due
      meas tran fb_late find v({$dut}.fb) at=$&late
      let found = 0
      let found = 1 + 0*(rise_k + fall_k + d_k + f_stale + open_k + f_due + fb_due + fb_late)
      let unmeasured = unmeasured + 1 - found
      if sense*(half - f_stale) le 0
        let swept = 0
        echo "group $&group: F did not hold its old value up to sweep point $&k"
      end
      let taken = 0
      if (sense*(f_due - half) gt 0) and (sense*(half - fb_due) gt 0) and (sense*(half - fb_late) gt 0)
        let taken = 1
      end
      if (taken eq 1) and (failed eq 1)
        let swept = 0
        echo "group $&group: the change at sweep point $&k is taken after a later one failed"
      end
      if (taken eq 0) and (failed eq 0)
        let failed = 1
        if k eq 0
          let swept = 0
          echo "group $&group: F missed the first change of the sweep"
        end
        if (group eq 1) or (open_k - settled lt match_margin)
          let match_margin = open_k - settled
        end
      end
      let k = k + 1
    end
    if failed eq 0
      let swept = 0
      echo "group $&group: F took every change of the sweep"
    end
  end

  * figures
  if unmeasured gt 0
    echo "$&unmeasured groups of measures failed"
  else
    if section eq 1
      let ce_cut_margin_ps = cut_margin*1e12
      echo "ce_cut_margin_ps = $&ce_cut_margin_ps"
      if swept eq 1
        let ce_match_margin_ps = match_margin*1e12
        echo "ce_match_margin_ps = $&ce_match_margin_ps"
      end
    else
      if closing eq 1
        let w_close_margin_ps = close_margin*1e12
        echo "w_close_margin_ps = $&w_close_margin_ps"
      end
      if swept eq 1
        let w_open_margin_ps = match_margin*1e12
        echo "w_open_margin_ps = $&w_open_margin_ps"
      end
    end
  end
end
.endc

.end
