* kb_ddc_1 setup at the first constraint entry by plain transients

* CLK and D are straight ramps of 0.0186 ns from 20% to 80%, the first
* entry of the constraint tables, and every output carries 1 fF, the
* characteriser's lightest load. Each flop has its own CLK and D. No net is
* seeded: priming cycles store the state that the characteriser's trial
* seeds, and the trial's own edges follow at the characteriser's times.
.param rc='0.0186n/0.6' rd='0.0186n/0.6'
.param gap=1n lead=0.2n
.csparam rc='rc' rd='rd' gap='gap'

* The characteriser's settling window at the lightest load: its wait of
* 3 ns, two CLK ramps and 60 ns/pF of 1 fF.
.param settle='3n + 2*rc + 0.06n'
.csparam settle='settle'

* priming clock edges (50% times)
.param t1=0.2n t2=1.2n t3=2.2n t4=3.2n

* A setup flop holds the old D from the start. Its priming rise at t3
* opens the high phase in which the characteriser's trial starts. That
* trial centres its first fall, here t4, lead + rc/2 after its start, and
* counts its later edges from lead + gap after its start. s is the lead of
* D before CLK rises, and CLK then stays high for a ramp and a gap.
.param tsetup='t4 - rc/2 + gap'

vdd vdd 0 {vdd}

* kb_ddc_1
.param s_ddc_setup_rise=0.1n wait_ddc_setup_rise=3.1375n
.param rise_ddc_setup_rise='tsetup + rc + max(rc/2, rd/2 + s_ddc_setup_rise)'
.param fall_ddc_setup_rise='rise_ddc_setup_rise + rc + gap' change_ddc_setup_rise='rise_ddc_setup_rise - s_ddc_setup_rise'
.param end_ddc_setup_rise='max(fall_ddc_setup_rise + wait_ddc_setup_rise, change_ddc_setup_rise + rd/2 + 0.2n)'
.csparam fall_ddc_setup_rise='fall_ddc_setup_rise' end_ddc_setup_rise='end_ddc_setup_rise'
vclk_ddc_setup_rise clk_ddc_setup_rise 0 pwl(0 0 {t1-rc/2} 0 {t1+rc/2} {vdd} {t2-rc/2} {vdd} {t2+rc/2} 0
+ {t3-rc/2} 0 {t3+rc/2} {vdd} {t4-rc/2} {vdd} {t4+rc/2} 0
+ {rise_ddc_setup_rise-rc/2} 0 {rise_ddc_setup_rise+rc/2} {vdd} {fall_ddc_setup_rise-rc/2} {vdd} {fall_ddc_setup_rise+rc/2} 0)
vd_ddc_setup_rise d_ddc_setup_rise 0 pwl(0 0 {change_ddc_setup_rise-rd/2} 0 {change_ddc_setup_rise+rd/2} {vdd})
xdut_ddc_setup_rise q_ddc_setup_rise qb_ddc_setup_rise qc_ddc_setup_rise w_ddc_setup_rise clk_ddc_setup_rise d_ddc_setup_rise vdd 0 kb_ddc_1
cq_ddc_setup_rise q_ddc_setup_rise 0 1f
cqb_ddc_setup_rise qb_ddc_setup_rise 0 1f
cqc_ddc_setup_rise qc_ddc_setup_rise 0 1f
cw_ddc_setup_rise w_ddc_setup_rise 0 1f

.param s_ddc_setup_fall=0.1n wait_ddc_setup_fall=3.1375n
.param rise_ddc_setup_fall='tsetup + rc + max(rc/2, rd/2 + s_ddc_setup_fall)'
.param fall_ddc_setup_fall='rise_ddc_setup_fall + rc + gap' change_ddc_setup_fall='rise_ddc_setup_fall - s_ddc_setup_fall'
.param end_ddc_setup_fall='max(fall_ddc_setup_fall + wait_ddc_setup_fall, change_ddc_setup_fall + rd/2 + 0.2n)'
.csparam fall_ddc_setup_fall='fall_ddc_setup_fall' end_ddc_setup_fall='end_ddc_setup_fall'
vclk_ddc_setup_fall clk_ddc_setup_fall 0 pwl(0 0 {t1-rc/2} 0 {t1+rc/2} {vdd} {t2-rc/2} {vdd} {t2+rc/2} 0
+ {t3-rc/2} 0 {t3+rc/2} {vdd} {t4-rc/2} {vdd} {t4+rc/2} 0
+ {rise_ddc_setup_fall-rc/2} 0 {rise_ddc_setup_fall+rc/2} {vdd} {fall_ddc_setup_fall-rc/2} {vdd} {fall_ddc_setup_fall+rc/2} 0)
vd_ddc_setup_fall d_ddc_setup_fall 0 pwl(0 {vdd} {change_ddc_setup_fall-rd/2} {vdd} {change_ddc_setup_fall+rd/2} 0)
xdut_ddc_setup_fall q_ddc_setup_fall qb_ddc_setup_fall qc_ddc_setup_fall w_ddc_setup_fall clk_ddc_setup_fall d_ddc_setup_fall vdd 0 kb_ddc_1
cq_ddc_setup_fall q_ddc_setup_fall 0 1f
cqb_ddc_setup_fall qb_ddc_setup_fall 0 1f
cqc_ddc_setup_fall qc_ddc_setup_fall 0 1f
cw_ddc_setup_fall w_ddc_setup_fall 0 1f

* every check reads Q alone
.save v(q_ddc_setup_rise) v(q_ddc_setup_fall)

.control
set num_threads=1
let half = 0.5*@vdd[dc]
let near = 0.1*@vdd[dc]
let tmax = 10e-12
let reference = rc/2 + settle
let nominal_lead = rd + 2*gap

* vectors that outlive an analysis are made before the first one
let sound = 1
let stop = 0
let level = 0
let step = 0
let late = 0
let result = 0
let edge_at = 0
let end_at = 0
foreach cell ddc
  foreach edge rise fall
    let n_{$cell}_setup_{$edge} = 0
    let lo_{$cell}_setup_{$edge} = -0.1e-9
    let hi_{$cell}_setup_{$edge} = 0.3e-9
    let passed_{$cell}_setup_{$edge} = 0
    let failed_{$cell}_setup_{$edge} = 0
    let pass_{$cell}_setup_{$edge} = 0
    let step_{$cell}_setup_{$edge} = 0
  end
end

* Nominal run, as the characteriser's: D leads CLK by a ramp and two gaps,
* and each check waits the settling window.
foreach cell ddc
  foreach edge rise fall
    alterparam s_{$cell}_setup_{$edge} = $&nominal_lead
    alterparam wait_{$cell}_setup_{$edge} = $&reference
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
      set x = {$cell}_setup_{$edge}
      if end_$x gt stop
        let stop = end_$x
      end
    end
  end
  let stop = stop + 10e-12
  tran 1p $&stop 0 $&tmax

  * Q past 50% towards D within 1.1 times its nominal delay after CLK
  * falls, and within 10% of VDD of that rail at the end
  foreach cell ddc
    let level = 1
    foreach edge rise fall
      set x = {$cell}_setup_{$edge}
      let edge_at = fall_$x
      let end_at = end_$x
      if run eq 0
        meas tran nominal trig at=$&edge_at targ v(q_$x) val=$&half td=$&edge_at {$edge}=1
        let n_$x = nominal
        let late = edge_at + 2*n_$x
      else
        let late = edge_at + 1.1*n_$x
      end
      meas tran late_$x find v(q_$x) at=$&late
      meas tran end_q_$x find v(q_$x) at=$&end_at
      let pass_$x = (abs(end_q_$x - level*@vdd[dc]) lt near) and (abs(late_$x - level*@vdd[dc]) lt half)
      let level = 0
    end
  end

  * A nominal run that fails leaves every figure out. Each trial after it
  * waits half a CLK ramp, twice the nominal delay and 0.2 ns after CLK
  * falls, as the characteriser's, and its flop's bracket keeps the
  * half where the boundary lies.
  foreach cell ddc
    foreach edge rise fall
      set x = {$cell}_setup_{$edge}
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
      alterparam s_$x = $&step
    end
  end
  let run = run + 1
end

* A flop's figure, the passing end of its bracket, stands only where its
* search both passed and failed.
foreach cell ddc
  foreach edge rise fall
    set x = {$cell}_setup_{$edge}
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
