* kb_detff_1, kb_detffw_1 and kb_ddc_1 setup with D from sg13g2_buf_1 and CLK from sg13g2_buf_2
.param vdd=1.2

* The inputs of both buffers are straight ramps of 50 ps from 20% to 80%.
* Each cell and D edge has its own flop, its own sg13g2_buf_1 on D and its
* own sg13g2_buf_2 on CLK, and every output of a flop carries 1 fF, the
* characteriser's lightest load.
.param slew=50p
.param ramp='slew/0.6'
.csparam ramp='ramp'

* A priming pulse stores the old D in every flop. CLK then rises at trise
* and falls after a high phase of a ramp and 1 ns, the characteriser's
* setup trial, and D changes once, s ahead of trise at the buffer inputs.
.param tprime=0.2n
.param trise=4n
.param high='ramp+1n'
.param tstop='trise+high+2n'
.csparam tstop='tstop'

* With ideal = 1 each D pin is fed straight from a ramp of its own, rd, in
* place of its buffer. compare = 1 runs that second search after the first,
* with rd set to the D slew that the buffer gave.
.param ideal=0
.param compare=0
.csparam compare='compare'
.param s_detff_rise=2n s_detff_fall=2n
.param s_detffw_rise=2n s_detffw_fall=2n
.param s_ddc_rise=2n s_ddc_fall=2n
.param rd_detff_rise='ramp' rd_detff_fall='ramp'
.param rd_detffw_rise='ramp' rd_detffw_fall='ramp'
.param rd_ddc_rise='ramp' rd_ddc_fall='ramp'
.param r_kit='1m+ideal*1g'
.param r_ideal='1g-ideal*(1g-1m)'

vdd vdd 0 {vdd}
vclk ck 0 pwl(0 0
+ {tprime-ramp/2} 0 {tprime+ramp/2} {vdd} {tprime+high-ramp/2} {vdd} {tprime+high+ramp/2} 0
+ {trise-ramp/2} 0 {trise+ramp/2} {vdd} {trise+high-ramp/2} {vdd} {trise+high+ramp/2} 0)

* kb_detff_1
va_detff_rise a_detff_rise 0 pwl(0 0 {trise-s_detff_rise-ramp/2} 0 {trise-s_detff_rise+ramp/2} {vdd})
vi_detff_rise i_detff_rise 0 pwl(0 0 {trise-s_detff_rise-rd_detff_rise/2} 0 {trise-s_detff_rise+rd_detff_rise/2} {vdd})
xd_detff_rise b_detff_rise a_detff_rise vdd 0 sg13g2_buf_1
rb_detff_rise b_detff_rise d_detff_rise {r_kit}
ri_detff_rise i_detff_rise d_detff_rise {r_ideal}
xc_detff_rise clk_detff_rise ck vdd 0 sg13g2_buf_2
xdut_detff_rise q_detff_rise qb_detff_rise clk_detff_rise d_detff_rise vdd 0 kb_detff_1
cq_detff_rise q_detff_rise 0 1f
cqb_detff_rise qb_detff_rise 0 1f

va_detff_fall a_detff_fall 0 pwl(0 {vdd} {trise-s_detff_fall-ramp/2} {vdd} {trise-s_detff_fall+ramp/2} 0)
vi_detff_fall i_detff_fall 0 pwl(0 {vdd} {trise-s_detff_fall-rd_detff_fall/2} {vdd} {trise-s_detff_fall+rd_detff_fall/2} 0)
xd_detff_fall b_detff_fall a_detff_fall vdd 0 sg13g2_buf_1
rb_detff_fall b_detff_fall d_detff_fall {r_kit}
ri_detff_fall i_detff_fall d_detff_fall {r_ideal}
xc_detff_fall clk_detff_fall ck vdd 0 sg13g2_buf_2
xdut_detff_fall q_detff_fall qb_detff_fall clk_detff_fall d_detff_fall vdd 0 kb_detff_1
cq_detff_fall q_detff_fall 0 1f
cqb_detff_fall qb_detff_fall 0 1f

* kb_detffw_1
va_detffw_rise a_detffw_rise 0 pwl(0 0 {trise-s_detffw_rise-ramp/2} 0 {trise-s_detffw_rise+ramp/2} {vdd})
vi_detffw_rise i_detffw_rise 0 pwl(0 0 {trise-s_detffw_rise-rd_detffw_rise/2} 0 {trise-s_detffw_rise+rd_detffw_rise/2} {vdd})
xd_detffw_rise b_detffw_rise a_detffw_rise vdd 0 sg13g2_buf_1
rb_detffw_rise b_detffw_rise d_detffw_rise {r_kit}
ri_detffw_rise i_detffw_rise d_detffw_rise {r_ideal}
xc_detffw_rise clk_detffw_rise ck vdd 0 sg13g2_buf_2
xdut_detffw_rise q_detffw_rise qb_detffw_rise w_detffw_rise clk_detffw_rise d_detffw_rise vdd 0 kb_detffw_1
cq_detffw_rise q_detffw_rise 0 1f
cqb_detffw_rise qb_detffw_rise 0 1f
cw_detffw_rise w_detffw_rise 0 1f

va_detffw_fall a_detffw_fall 0 pwl(0 {vdd} {trise-s_detffw_fall-ramp/2} {vdd} {trise-s_detffw_fall+ramp/2} 0)
vi_detffw_fall i_detffw_fall 0 pwl(0 {vdd} {trise-s_detffw_fall-rd_detffw_fall/2} {vdd} {trise-s_detffw_fall+rd_detffw_fall/2} 0)
xd_detffw_fall b_detffw_fall a_detffw_fall vdd 0 sg13g2_buf_1
rb_detffw_fall b_detffw_fall d_detffw_fall {r_kit}
ri_detffw_fall i_detffw_fall d_detffw_fall {r_ideal}
xc_detffw_fall clk_detffw_fall ck vdd 0 sg13g2_buf_2
xdut_detffw_fall q_detffw_fall qb_detffw_fall w_detffw_fall clk_detffw_fall d_detffw_fall vdd 0 kb_detffw_1
cq_detffw_fall q_detffw_fall 0 1f
cqb_detffw_fall qb_detffw_fall 0 1f
cw_detffw_fall w_detffw_fall 0 1f

* kb_ddc_1
va_ddc_rise a_ddc_rise 0 pwl(0 0 {trise-s_ddc_rise-ramp/2} 0 {trise-s_ddc_rise+ramp/2} {vdd})
vi_ddc_rise i_ddc_rise 0 pwl(0 0 {trise-s_ddc_rise-rd_ddc_rise/2} 0 {trise-s_ddc_rise+rd_ddc_rise/2} {vdd})
xd_ddc_rise b_ddc_rise a_ddc_rise vdd 0 sg13g2_buf_1
rb_ddc_rise b_ddc_rise d_ddc_rise {r_kit}
ri_ddc_rise i_ddc_rise d_ddc_rise {r_ideal}
xc_ddc_rise clk_ddc_rise ck vdd 0 sg13g2_buf_2
xdut_ddc_rise q_ddc_rise qb_ddc_rise qc_ddc_rise w_ddc_rise clk_ddc_rise d_ddc_rise vdd 0 kb_ddc_1
cq_ddc_rise q_ddc_rise 0 1f
cqb_ddc_rise qb_ddc_rise 0 1f
cqc_ddc_rise qc_ddc_rise 0 1f
cw_ddc_rise w_ddc_rise 0 1f

va_ddc_fall a_ddc_fall 0 pwl(0 {vdd} {trise-s_ddc_fall-ramp/2} {vdd} {trise-s_ddc_fall+ramp/2} 0)
vi_ddc_fall i_ddc_fall 0 pwl(0 {vdd} {trise-s_ddc_fall-rd_ddc_fall/2} {vdd} {trise-s_ddc_fall+rd_ddc_fall/2} 0)
xd_ddc_fall b_ddc_fall a_ddc_fall vdd 0 sg13g2_buf_1
rb_ddc_fall b_ddc_fall d_ddc_fall {r_kit}
ri_ddc_fall i_ddc_fall d_ddc_fall {r_ideal}
xc_ddc_fall clk_ddc_fall ck vdd 0 sg13g2_buf_2
xdut_ddc_fall q_ddc_fall qb_ddc_fall qc_ddc_fall w_ddc_fall clk_ddc_fall d_ddc_fall vdd 0 kb_ddc_1
cq_ddc_fall q_ddc_fall 0 1f
cqb_ddc_fall qb_ddc_fall 0 1f
cqc_ddc_fall qc_ddc_fall 0 1f
cw_ddc_fall w_ddc_fall 0 1f

.control
set num_threads=1
let half = 0.5*@vdd[dc]
let low = 0.2*@vdd[dc]
let high = 0.8*@vdd[dc]

* Every run steps at most 10 ps, a fifth of the characteriser's trial step,
* because the search resolves 1 ps.
let tmax = 10e-12
let stop = tstop

* The first bracket runs from D 200 ps after CLK to D 312 ps ahead of it at
* the buffer inputs. An ideal D leads at the pins by the delay of CLK's
* buffer more, 102 ps at the slow corner, so the bracket must reach that far
* behind CLK for the lead at the pins to come out below zero.
let pass_first = 0.312e-9
let fail_first = -0.2e-9

* vectors that outlive an analysis are made before the first one
let primed = 1
let up = 1
let step = 0
let closed = 0
let due = 0
let end_at = 0
let target = 0
let lead = 0
let slew_d = 0
let slew_clk = 0
let runs = 1
let run = 0
foreach cell detff detffw ddc
  foreach edge rise fall
    let tpq_{$cell}_{$edge} = 0
    let pass_{$cell}_{$edge} = 0
    let fail_{$cell}_{$edge} = 0
    let passed_{$cell}_{$edge} = 0
    let failed_{$cell}_{$edge} = 0
    let lead_{$cell}_{$edge} = 0
    let slew_d_{$cell}_{$edge} = 0
    let slew_clk_{$cell}_{$edge} = 0
    let kit_slew_{$cell}_{$edge} = 0
  end
end
if compare eq 1
  let runs = 2
end

* The first search drives D through its buffer, a second one under compare
* feeds each D pin the ramp of the slew that its buffer gave.
repeat $&runs
  let run = run + 1
  if run eq 2
    alterparam ideal = 1
    foreach cell detff detffw ddc
      foreach edge rise fall
        let step = kit_slew_{$cell}_{$edge}/0.6
        alterparam rd_{$cell}_{$edge} = $&step
      end
    end
  end

  * Nominal run: D 2 ns ahead of CLK at the buffer inputs, as far as the
  * characteriser's nominal setup trial puts it. It gives each flop's delay
  * from CLK falling to Q.
  foreach cell detff detffw ddc
    foreach edge rise fall
      alterparam s_{$cell}_{$edge} = 2e-9
    end
  end
  reset
  tran 5p $&stop 0 $&tmax
  foreach cell detff detffw ddc
    let up = 1
    foreach edge rise fall
      meas tran t_rise when v(clk_{$cell}_{$edge})=$&half rise=2
      meas tran t_fall when v(clk_{$cell}_{$edge})=$&half fall=2
      meas tran q_start find v(q_{$cell}_{$edge}) at=$&t_rise
      if abs(q_start - (1 - up)*@vdd[dc]) gt half
        let primed = 0
      end
      meas tran t_q trig v(clk_{$cell}_{$edge}) val=$&half fall=2 targ v(q_{$cell}_{$edge}) val=$&half {$edge}=1 td=$&t_fall
      let tpq_{$cell}_{$edge} = t_q
      let pass_{$cell}_{$edge} = pass_first
      let fail_{$cell}_{$edge} = fail_first
      let passed_{$cell}_{$edge} = 0
      let failed_{$cell}_{$edge} = 0
      let up = 0
    end
  end

  * Setup search. The bracket of 512 ps between the buffer inputs is halved
  * 9 times, for every flop at once. A step passes where Q crosses 50%
  * towards the new D within 1.1 times its nominal delay after CLK falls at
  * the pin, and lies within 10% of VDD of that rail half a CLK ramp, twice
  * that delay and 0.2 ns after the edge, the characteriser's setup
  * criterion. The lead and slews kept are those of the last passing step.
  repeat 9
    foreach cell detff detffw ddc
      foreach edge rise fall
        let step = (fail_{$cell}_{$edge} + pass_{$cell}_{$edge})/2
        alterparam s_{$cell}_{$edge} = $&step
      end
    end
    reset
    tran 5p $&stop 0 $&tmax
    foreach cell detff detffw ddc
      let up = 1
      foreach edge rise fall
        let step = (fail_{$cell}_{$edge} + pass_{$cell}_{$edge})/2
        let target = up*@vdd[dc]
        meas tran t_rise when v(clk_{$cell}_{$edge})=$&half rise=2
        meas tran t_fall when v(clk_{$cell}_{$edge})=$&half fall=2
        meas tran t_d when v(d_{$cell}_{$edge})=$&half {$edge}=1
        meas tran q_start find v(q_{$cell}_{$edge}) at=$&t_rise
        if abs(q_start - (1 - up)*@vdd[dc]) gt half
          let primed = 0
        end
        let due = t_fall + 1.1*tpq_{$cell}_{$edge}
        let end_at = t_fall + ramp/2 + 2*tpq_{$cell}_{$edge} + 0.2e-9
        meas tran q_due find v(q_{$cell}_{$edge}) at=$&due
        meas tran q_end find v(q_{$cell}_{$edge}) at=$&end_at
        if (abs(q_due - target) lt half) and (abs(q_end - target) lt 0.1*@vdd[dc])
          let pass_{$cell}_{$edge} = step
          let passed_{$cell}_{$edge} = 1
          if up eq 1
            meas tran d_slew trig v(d_{$cell}_{$edge}) val=$&low rise=1 targ v(d_{$cell}_{$edge}) val=$&high rise=1
          else
            meas tran d_slew trig v(d_{$cell}_{$edge}) val=$&high fall=1 targ v(d_{$cell}_{$edge}) val=$&low fall=1
          end
          meas tran clk_slew trig v(clk_{$cell}_{$edge}) val=$&low rise=2 targ v(clk_{$cell}_{$edge}) val=$&high rise=2
          let lead_{$cell}_{$edge} = t_rise - t_d
          let slew_d_{$cell}_{$edge} = d_slew
          let slew_clk_{$cell}_{$edge} = clk_slew
        else
          let fail_{$cell}_{$edge} = step
          let failed_{$cell}_{$edge} = 1
        end
        let up = 0
      end
    end
  end

  * Figures. A flop's lead stands only if its search both passed and failed
  * at some step, and no run at all stands where a priming pulse failed.
  if primed eq 0
    echo "a priming pulse did not store the old D"
  end
  foreach cell detff detffw ddc
    foreach edge rise fall
      let lead = lead_{$cell}_{$edge}*1e9
      let slew_d = slew_d_{$cell}_{$edge}*1e9
      let slew_clk = slew_clk_{$cell}_{$edge}*1e9
      let kit_slew_{$cell}_{$edge} = slew_d_{$cell}_{$edge}
      let closed = passed_{$cell}_{$edge}*failed_{$cell}_{$edge}
      if closed eq 0
        echo "the $cell $edge search ended at a bracket end"
      end
      if (primed eq 1) and (closed eq 1)
        if run eq 1
          echo "{$cell}_{$edge}_lead_ns = $&lead"
          echo "{$cell}_{$edge}_d_slew_ns = $&slew_d"
          echo "{$cell}_{$edge}_clk_slew_ns = $&slew_clk"
        else
          echo "{$cell}_{$edge}_ideal_lead_ns = $&lead"
          echo "{$cell}_{$edge}_ideal_d_slew_ns = $&slew_d"
          echo "{$cell}_{$edge}_ideal_clk_slew_ns = $&slew_clk"
        end
      end
    end
  end
end
.endc

.end
