* kb_detff_1 C-element races at the rising and the falling edge
.param vdd=1.2

* CLK and D are straight ramps of 0.0966 ns from 20% to 80%, as in the
* timing bench, and Q drives the D input of a second kb_detff_1 on its own
* supply.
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
.param rise1='start+ramp/2+cycle'
.param fall1='rise1+high'
.param rise2='rise1+(count+2)*cycle'
.param fall2='rise2+high'
.param tstop='rise2+(count+1)*cycle'
.csparam count='count'
.csparam watch='watch'
.csparam tstop='tstop'

vdd vdd 0 {vdd}
vload vddload 0 {vdd}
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
vsweep_rise d4 0 pulse(0 {vdd} {fall2+cycle+sweep_rise-ramp/2} {ramp} {ramp} {back-sweep_rise-ramp} {cycle+step} {count})

xdut q qb clk d vdd 0 kb_detff_1
xload qload qbload clk q vddload 0 kb_detff_1

.control
let half = 0.5*@vdd[dc]
let edge = 0.05*@vdd[dc]
let stretch = 1.1
tran 5p $&tstop 0 10p

* A failed meas leaves its vector undefined, so the sum after each group of
* them fails as well and leaves found at 0. Such a run prints no figure.
let unmeasured = 0

* At the rising edge the pull-up is cut off by C rising and the pull-down by
* CE falling, and E may not cross 50% before the later of them. EB moves
* first, one transmission gate after CB falls, but it drives only E's
* inverter and keeper, never the stacks, so the margin is taken from E.
* The early cycle of the first group takes E from 0 to 1 (a), that of the
* second group takes it back to 0 (b).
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

* At the falling edge E holds the value that F is leaving, so a C-element
* that opens while F is stale pulls QI the wrong way. CE rising opens the
* pull-down while F falls in the first group, and C falling opens the
* pull-up while F rises in the second. F counts as settled 1.1 times its
* open delay (D to FB at the early change) after D changes, as in the
* timing bench. A change is taken where F and FB have crossed 50% by then
* and FB still holds the new value 0.6 ns after the falling edge. The margin
* runs from settled to the opening, at the first change of the sweep that
* is not taken. That change is at most one step later than the latest one
* that is, so the figure is never above the one that a search would give.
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
  meas tran f_before find v(xdut.f) at=$&d_early
  meas tran open_delay trig v(d) val=$&half $d_edge=1 td=$&rise_early targ v(xdut.fb) val=$&half $fb_edge=1 td=$&rise_early
  let late = fall_early + watch
  meas tran fb_early find v(xdut.fb) at=$&late
  let found = 0
  let found = 1 + 0*(rise_early + fall_early + d_early + f_before + open_delay + fb_early)
  let unmeasured = unmeasured + 1 - found
  if (sense*(half - f_before) le 0) or (sense*(half - fb_early) le 0)
    let swept = 0
    echo "group $&group: F did not take the early change from its old value"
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
    meas tran f_stale find v(xdut.f) at=$&d_k
    meas tran open_k when v(xdut.$enable)=$&half $enable_edge=1 td=$&rise_k
    let settled = d_k + stretch*open_delay
    let late = fall_k + watch
    let due = settled
    if due gt late
      let due = late
    end
    meas tran f_due find v(xdut.f) at=$&due
    meas tran fb_due find v(xdut.fb) at=$&due
    meas tran fb_late find v(xdut.fb) at=$&late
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
  let ce_cut_margin_ps = cut_margin*1e12
  echo "ce_cut_margin_ps = $&ce_cut_margin_ps"
  if swept eq 1
    let ce_match_margin_ps = match_margin*1e12
    echo "ce_match_margin_ps = $&ce_match_margin_ps"
  end
end
.endc

.end
