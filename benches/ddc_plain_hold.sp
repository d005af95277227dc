* kb_ddc_1 hold at the first constraint entry by plain transients

* CLK and D are straight ramps of 0.0186 ns from 20% to 80%, the first
* entry of the constraint tables, and every output carries 1 fF, the
* characteriser's lightest load. Each flop has its own CLK and D. No net is
* seeded: priming cycles store the state that the characteriser's trial
* seeds, and the trial's own edges follow at the characteriser's times.
.param rc='0.0186n/0.6' rd='0.0186n/0.6'
.param gap=1n
.csparam rc='rc' rd='rd' gap='gap'

* The characteriser's settling window at the lightest load: its wait of
* 3 ns, two CLK ramps and 60 ns/pF of 1 fF.
.param settle='3n + 2*rc + 0.06n'
.csparam settle='settle'

* priming clock edges and priming D edges (50% times)
.param t1=0.2n t2=1.2n t3=2.2n t4=3.2n
.param u2=1.7n u3=2.7n u4=3.7n

* A hold flop stores at t2 the value to which the trial moves D, samples
* the other value at t3 and the first again in the high phase, so that
* after t4 it keeps Q with the samples apart, as the trial's seeds have
* it. D then takes the other value, and the trial's first rise comes at
* 4.5 ns. h is the delay of D after CLK falls, in both of the
* characteriser's hold cycles.
.param thold='4.5n - rc/2' high='rc + gap + rd'

vdd vdd 0 {vdd}

* kb_ddc_1
.param h_ddc_hold_rise=0.1n wait_ddc_hold_rise=3.1375n
.param rise_ddc_hold_rise='thold + max(rc/2, rd/2 - h_ddc_hold_rise - high)' fall_ddc_hold_rise='rise_ddc_hold_rise + high'
.param change_ddc_hold_rise='fall_ddc_hold_rise + h_ddc_hold_rise' enda_ddc_hold_rise='max(fall_ddc_hold_rise + wait_ddc_hold_rise, change_ddc_hold_rise + rd/2 + gap)'
.param riseb_ddc_hold_rise='enda_ddc_hold_rise + gap + rc/2' away_ddc_hold_rise='riseb_ddc_hold_rise + rc/2 + gap/2 + rd/2'
.param back_ddc_hold_rise='max(away_ddc_hold_rise + rd/2 + gap/2 + rc/2 + h_ddc_hold_rise, away_ddc_hold_rise + rd + 0.01n)'
.param fallb_ddc_hold_rise='back_ddc_hold_rise - h_ddc_hold_rise' endb_ddc_hold_rise='max(fallb_ddc_hold_rise, back_ddc_hold_rise + rd/2) + wait_ddc_hold_rise'
.csparam fall_ddc_hold_rise='fall_ddc_hold_rise' enda_ddc_hold_rise='enda_ddc_hold_rise' fallb_ddc_hold_rise='fallb_ddc_hold_rise' endb_ddc_hold_rise='endb_ddc_hold_rise'
vclk_ddc_hold_rise clk_ddc_hold_rise 0 pwl(0 0 {t1-rc/2} 0 {t1+rc/2} {vdd} {t2-rc/2} {vdd} {t2+rc/2} 0
+ {t3-rc/2} 0 {t3+rc/2} {vdd} {t4-rc/2} {vdd} {t4+rc/2} 0
+ {rise_ddc_hold_rise-rc/2} 0 {rise_ddc_hold_rise+rc/2} {vdd} {fall_ddc_hold_rise-rc/2} {vdd} {fall_ddc_hold_rise+rc/2} 0
+ {riseb_ddc_hold_rise-rc/2} 0 {riseb_ddc_hold_rise+rc/2} {vdd} {fallb_ddc_hold_rise-rc/2} {vdd} {fallb_ddc_hold_rise+rc/2} 0)
vd_ddc_hold_rise d_ddc_hold_rise 0 pwl(0 {vdd} {u2-rd/2} {vdd} {u2+rd/2} 0 {u3-rd/2} 0 {u3+rd/2} {vdd} {u4-rd/2} {vdd} {u4+rd/2} 0
+ {change_ddc_hold_rise-rd/2} 0 {change_ddc_hold_rise+rd/2} {vdd} {away_ddc_hold_rise-rd/2} {vdd} {away_ddc_hold_rise+rd/2} 0 {back_ddc_hold_rise-rd/2} 0 {back_ddc_hold_rise+rd/2} {vdd})
xdut_ddc_hold_rise q_ddc_hold_rise qb_ddc_hold_rise qc_ddc_hold_rise w_ddc_hold_rise clk_ddc_hold_rise d_ddc_hold_rise vdd 0 kb_ddc_1
cq_ddc_hold_rise q_ddc_hold_rise 0 1f
cqb_ddc_hold_rise qb_ddc_hold_rise 0 1f
cqc_ddc_hold_rise qc_ddc_hold_rise 0 1f
cw_ddc_hold_rise w_ddc_hold_rise 0 1f

.param h_ddc_hold_fall=0.1n wait_ddc_hold_fall=3.1375n
.param rise_ddc_hold_fall='thold + max(rc/2, rd/2 - h_ddc_hold_fall - high)' fall_ddc_hold_fall='rise_ddc_hold_fall + high'
.param change_ddc_hold_fall='fall_ddc_hold_fall + h_ddc_hold_fall' enda_ddc_hold_fall='max(fall_ddc_hold_fall + wait_ddc_hold_fall, change_ddc_hold_fall + rd/2 + gap)'
.param riseb_ddc_hold_fall='enda_ddc_hold_fall + gap + rc/2' away_ddc_hold_fall='riseb_ddc_hold_fall + rc/2 + gap/2 + rd/2'
.param back_ddc_hold_fall='max(away_ddc_hold_fall + rd/2 + gap/2 + rc/2 + h_ddc_hold_fall, away_ddc_hold_fall + rd + 0.01n)'
.param fallb_ddc_hold_fall='back_ddc_hold_fall - h_ddc_hold_fall' endb_ddc_hold_fall='max(fallb_ddc_hold_fall, back_ddc_hold_fall + rd/2) + wait_ddc_hold_fall'
.csparam fall_ddc_hold_fall='fall_ddc_hold_fall' enda_ddc_hold_fall='enda_ddc_hold_fall' fallb_ddc_hold_fall='fallb_ddc_hold_fall' endb_ddc_hold_fall='endb_ddc_hold_fall'
vclk_ddc_hold_fall clk_ddc_hold_fall 0 pwl(0 0 {t1-rc/2} 0 {t1+rc/2} {vdd} {t2-rc/2} {vdd} {t2+rc/2} 0
+ {t3-rc/2} 0 {t3+rc/2} {vdd} {t4-rc/2} {vdd} {t4+rc/2} 0
+ {rise_ddc_hold_fall-rc/2} 0 {rise_ddc_hold_fall+rc/2} {vdd} {fall_ddc_hold_fall-rc/2} {vdd} {fall_ddc_hold_fall+rc/2} 0
+ {riseb_ddc_hold_fall-rc/2} 0 {riseb_ddc_hold_fall+rc/2} {vdd} {fallb_ddc_hold_fall-rc/2} {vdd} {fallb_ddc_hold_fall+rc/2} 0)
vd_ddc_hold_fall d_ddc_hold_fall 0 pwl(0 0 {u2-rd/2} 0 {u2+rd/2} {vdd} {u3-rd/2} {vdd} {u3+rd/2} 0 {u4-rd/2} 0 {u4+rd/2} {vdd}
+ {change_ddc_hold_fall-rd/2} {vdd} {change_ddc_hold_fall+rd/2} 0 {away_ddc_hold_fall-rd/2} 0 {away_ddc_hold_fall+rd/2} {vdd} {back_ddc_hold_fall-rd/2} {vdd} {back_ddc_hold_fall+rd/2} 0)
xdut_ddc_hold_fall q_ddc_hold_fall qb_ddc_hold_fall qc_ddc_hold_fall w_ddc_hold_fall clk_ddc_hold_fall d_ddc_hold_fall vdd 0 kb_ddc_1
cq_ddc_hold_fall q_ddc_hold_fall 0 1f
cqb_ddc_hold_fall qb_ddc_hold_fall 0 1f
cqc_ddc_hold_fall qc_ddc_hold_fall 0 1f
cw_ddc_hold_fall w_ddc_hold_fall 0 1f

* every check reads Q alone
.save v(q_ddc_hold_rise) v(q_ddc_hold_fall)

.control
set num_threads=1
let half = 0.5*@vdd[dc]
let near = 0.1*@vdd[dc]
let tmax = 10e-12
let reference = rc/2 + settle

* vectors that outlive an analysis are made before the first one
let sound = 1
let stop = 0
let level = 0
let step = 0
let result = 0
let edge_at = 0
let end_at = 0
let stand_at = 0
let stop_at = 0
foreach cell ddc
  foreach edge rise fall
    let n_{$cell}_hold_{$edge} = 0
    let lo_{$cell}_hold_{$edge} = -0.1e-9
    let hi_{$cell}_hold_{$edge} = 0.3e-9
    let passed_{$cell}_hold_{$edge} = 0
    let failed_{$cell}_hold_{$edge} = 0
    let pass_{$cell}_hold_{$edge} = 0
    let step_{$cell}_hold_{$edge} = 0
  end
end

* Nominal run, as the characteriser's: D trails CLK's fall by half a ramp
* and the settling window, and each check waits that window.
foreach cell ddc
  foreach edge rise fall
    alterparam h_{$cell}_hold_{$edge} = $&reference
    alterparam wait_{$cell}_hold_{$edge} = $&reference
  end
end

* Runs 0 to 10: the nominal run, then 10 halvings of the bracket of
* -0.1 to 0.3 ns, 0.39 ps at the end, for both flops at once.
let run = 0
repeat 11
  reset
  let stop = 0
  foreach cell ddc
    foreach edge rise fall
      set x = {$cell}_hold_{$edge}
      if endb_$x gt stop
        let stop = endb_$x
      end
    end
  end
  let stop = stop + 10e-12
  tran 1p $&stop 0 $&tmax

  * Q takes the old D and keeps it to the end of the first cycle, and
  * stays at it through the second
  foreach cell ddc
    let level = 1
    foreach edge rise fall
      set x = {$cell}_hold_{$edge}
      let edge_at = fall_$x
      let end_at = enda_$x
      let stand_at = fallb_$x - rc/2
      let stop_at = endb_$x
      if run eq 0
        if level eq 1
          meas tran nominal trig at=$&edge_at targ v(q_$x) val=$&half td=$&edge_at fall=1
        else
          meas tran nominal trig at=$&edge_at targ v(q_$x) val=$&half td=$&edge_at rise=1
        end
        let n_$x = nominal
      end
      meas tran enda_q_$x find v(q_$x) at=$&end_at
      meas tran endb_q_$x find v(q_$x) at=$&stop_at
      if level eq 1
        meas tran stand_q_$x max v(q_$x) from=$&stand_at to=$&stop_at
      else
        meas tran stand_q_$x min v(q_$x) from=$&stand_at to=$&stop_at
      end
      let step = (1 - level)*@vdd[dc]
      let pass_$x = (abs(enda_q_$x - step) lt near) and (abs(endb_q_$x - step) lt near) and (abs(stand_q_$x - step) lt near)
      let level = 0
    end
  end

  * A nominal run that fails leaves every figure out. Each trial after it
  * waits half a CLK ramp, twice the nominal delay and 0.2 ns after CLK
  * falls, as the characteriser's, and its flop's bracket keeps the
  * half where the boundary lies.
  foreach cell ddc
    foreach edge rise fall
      set x = {$cell}_hold_{$edge}
      if run eq 0
        if pass_$x eq 0
          echo "$x fails its nominal run"
          let sound = 0
        end
        let step = rc/2 + 2*n_$x + 0.2e-9
        alterparam wait_$x = $&step
      else
        if pass_$x eq 1
          let hi_$x = step_$x
          let passed_$x = 1
        else
          let lo_$x = step_$x
          let failed_$x = 1
        end
      end
      let step = (lo_$x + hi_$x)/2
      let step_$x = step
      alterparam h_$x = $&step
    end
  end
  let run = run + 1
end

* A flop's figure, the passing end of its bracket, stands only where its
* search both passed and failed.
foreach cell ddc
  foreach edge rise fall
    set x = {$cell}_hold_{$edge}
    if (passed_$x eq 0) or (failed_$x eq 0)
      echo "the $x search ended at a bracket end"
    end
    if (sound eq 1) and (passed_$x eq 1) and (failed_$x eq 1)
      let result = hi_$x*1e12
      echo "{$x}_ps = $&result"
    end
  end
end
.endc

.end
