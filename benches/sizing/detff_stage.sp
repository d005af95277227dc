* kb_detff_1 variants of the revised output stage and their widths, schematic
* at the slow corner
.lib cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.08

* CLK and D are straight ramps of 0.0966 ns from 20% to 80%, an input slew of
* the kit's Liberty tables, and Q drives the D input of a second cell of the
* same variant.
.param slew=0.0966n
.param ramp='slew/0.6'

* Widths of one variant, set by alterparam before each run. stacks and
* q_fingers are the fingers of the C-element stacks and of Q's inverter, each
* one or two. w_row_p and w_row_n set the clock chain, the NOR but its NMOS on
* C, the stacks and the output inverters. The defaults are those of the
* revised cell.
.param stacks=2 q_fingers=2
.param w_row_p=1.12u w_row_n=0.74u
.param w_master_p=0.42u w_master_n=0.42u w_slave_p=0.84u w_slave_n=0.74u w_fgate_p=0.84u w_fgate_n=0.74u
.param w_mb_p=1.12u w_mb_n=0.74u w_e_p=1.12u w_e_n=0.74u w_fb_p=0.50u w_fb_n=0.42u
.param w_k_p=0.42u w_k_n=0.42u w_nor_n=0.74u

.subckt trial Q QB CLK D VDD VSS
XP0 CB CLK VDD VDD sg13_lv_pmos w={w_row_p} l=0.13u ng=1
XN0 CB CLK VSS VSS sg13_lv_nmos w={w_row_n} l=0.13u ng=1
XP1 C CB VDD VDD sg13_lv_pmos w={w_row_p} l=0.13u ng=1
XN1 C CB VSS VSS sg13_lv_nmos w={w_row_n} l=0.13u ng=1
XP2 ce1 CLK VDD VDD sg13_lv_pmos w={w_row_p} l=0.13u ng=1
XP3 CE C ce1 VDD sg13_lv_pmos w={w_row_p} l=0.13u ng=1
XN2 CE CLK VSS VSS sg13_lv_nmos w={w_row_n} l=0.13u ng=1
XN3 CE C VSS VSS sg13_lv_nmos w={w_nor_n} l=0.13u ng=1
XP4 D C M VDD sg13_lv_pmos w={w_master_p} l=0.13u ng=1
XN4 D CB M VSS sg13_lv_nmos w={w_master_n} l=0.13u ng=1
XP5 MB M VDD VDD sg13_lv_pmos w={w_mb_p} l=0.13u ng=1
XN5 MB M VSS VSS sg13_lv_nmos w={w_mb_n} l=0.13u ng=1
XP6 mk1 MB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP56 M CB mk1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XN6 mk2 MB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN56 M C mk2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP7 MB CB EB VDD sg13_lv_pmos w={w_slave_p} l=0.13u ng=1
XN7 MB C EB VSS sg13_lv_nmos w={w_slave_n} l=0.13u ng=1
XP8 E EB VDD VDD sg13_lv_pmos w={w_e_p} l=0.13u ng=1
XN8 E EB VSS VSS sg13_lv_nmos w={w_e_n} l=0.13u ng=1
XP9 EB E VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XN9 EB E VSS VSS sg13_lv_nmos w=0.15u l=0.30u ng=1
XP10 D CB F VDD sg13_lv_pmos w={w_fgate_p} l=0.13u ng=1
XN10 D C F VSS sg13_lv_nmos w={w_fgate_n} l=0.13u ng=1
XP11 FB F VDD VDD sg13_lv_pmos w={w_fb_p} l=0.13u ng=1
XN11 FB F VSS VSS sg13_lv_nmos w={w_fb_n} l=0.13u ng=1
XP12 fk1 FB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP58 F C fk1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XN12 fk2 FB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN58 F CB fk2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP13 pa1 E VDD VDD sg13_lv_pmos w={w_row_p} l=0.13u ng=1
XP14 pa2 F pa1 VDD sg13_lv_pmos w={w_row_p} l=0.13u ng=1
XP15 QI C pa2 VDD sg13_lv_pmos w={w_row_p} l=0.13u ng=1
XN13 na1 E VSS VSS sg13_lv_nmos w={w_row_n} l=0.13u ng=1
XN14 na2 F na1 VSS sg13_lv_nmos w={w_row_n} l=0.13u ng=1
XN15 QI CE na2 VSS sg13_lv_nmos w={w_row_n} l=0.13u ng=1
.if (stacks == 2)
XP16 QI C pb2 VDD sg13_lv_pmos w={w_row_p} l=0.13u ng=1
XP17 pb2 F pb1 VDD sg13_lv_pmos w={w_row_p} l=0.13u ng=1
XP18 pb1 E VDD VDD sg13_lv_pmos w={w_row_p} l=0.13u ng=1
XN16 QI CE nb2 VSS sg13_lv_nmos w={w_row_n} l=0.13u ng=1
XN17 nb2 F nb1 VSS sg13_lv_nmos w={w_row_n} l=0.13u ng=1
XN18 nb1 E VSS VSS sg13_lv_nmos w={w_row_n} l=0.13u ng=1
.endif
XP19 QI K VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XN19 QI K VSS VSS sg13_lv_nmos w=0.15u l=0.30u ng=1
XP20 K QI VDD VDD sg13_lv_pmos w={w_k_p} l=0.13u ng=1
XN20 K QI VSS VSS sg13_lv_nmos w={w_k_n} l=0.13u ng=1
XP21 Q QI VDD VDD sg13_lv_pmos w={w_row_p} l=0.13u ng=1
XN21 Q QI VSS VSS sg13_lv_nmos w={w_row_n} l=0.13u ng=1
.if (q_fingers == 2)
XP22 Q QI VDD VDD sg13_lv_pmos w={w_row_p} l=0.13u ng=1
XN22 Q QI VSS VSS sg13_lv_nmos w={w_row_n} l=0.13u ng=1
.endif
XP23 QB K VDD VDD sg13_lv_pmos w={w_row_p} l=0.13u ng=1
XN23 QB K VSS VSS sg13_lv_nmos w={w_row_n} l=0.13u ng=1
.ends

* Event a stores 1 from Q = 0 and event b stores 0 from Q = 1, each behind a
* priming pulse that sets the starting Q. s is the setup to the rising edge,
* h the hold after the falling edge and w the CLK high time, all between 50%
* points. Every low phase lasts 1.7 ns.
.param sa=0.6n ha=0.4n wa=1n
.param sb=0.6n hb=0.4n wb=1n
.param ta=2.8n
.param tp='ta+wa+1.7n'
.param tb='tp+2.7n'

vdd vdd 0 {vdd}

vclk clk 0 pwl(0 0
+ 0.1n 0 {0.1n+ramp} {vdd} 1.1n {vdd} {1.1n+ramp} 0
+ {ta} 0 {ta+ramp} {vdd} {ta+wa} {vdd} {ta+wa+ramp} 0
+ {tp} 0 {tp+ramp} {vdd} {tp+1n} {vdd} {tp+1n+ramp} 0
+ {tb} 0 {tb+ramp} {vdd} {tb+wb} {vdd} {tb+wb+ramp} 0)

vd d 0 pwl(0 0
+ {ta-sa} 0 {ta-sa+ramp} {vdd} {ta+wa+ha} {vdd} {ta+wa+ha+ramp} 0
+ {tp-0.5n} 0 {tp-0.5n+ramp} {vdd}
+ {tb-sb} {vdd} {tb-sb+ramp} 0 {tb+wb+hb} 0 {tb+wb+hb+ramp} {vdd})

xdut q qb clk d vdd 0 trial
xload qload qbload clk q vdd 0 trial

.control
set num_threads=1
let half = 0.5*1.08
let edge = 0.05*1.08
let tmax = 10e-12
let stop = 11e-9

* One column a variant, in the order of the foreach below: e1, e24 and the
* revised cell of the plan, then one change each from the revised cell (FB
* inverter, K inverter, master gate, the NOR's NMOS on C, F gate and the
* slave gate's PMOS), and last the widths of spice/kb_detff_1.spice, which
* its three-track row holds to 1.00/0.64 um and its transmission gates to
* 0.74/0.38 um.
compose v_stacks     values 1     2     2     2     2     2     2     2     2     2
compose v_q_fingers  values 1     1     2     2     2     2     2     2     2     2
compose v_w_master_p values 0.42u 0.42u 0.42u 0.42u 0.42u 0.84u 0.42u 0.42u 0.42u 0.44u
compose v_w_master_n values 0.42u 0.42u 0.42u 0.42u 0.42u 0.74u 0.42u 0.42u 0.42u 0.38u
compose v_w_mb_p     values 0.50u 1.12u 1.12u 1.12u 1.12u 1.12u 1.12u 1.12u 1.12u 0.74u
compose v_w_mb_n     values 0.42u 0.74u 0.74u 0.74u 0.74u 0.74u 0.74u 0.74u 0.74u 0.38u
compose v_w_slave_p  values 0.42u 0.84u 0.84u 0.84u 0.84u 0.84u 0.84u 0.84u 0.60u 0.74u
compose v_w_slave_n  values 0.42u 0.74u 0.74u 0.74u 0.74u 0.74u 0.74u 0.74u 0.74u 0.38u
compose v_w_e_p      values 0.50u 1.12u 1.12u 1.12u 1.12u 1.12u 1.12u 1.12u 1.12u 1.00u
compose v_w_e_n      values 0.42u 0.74u 0.74u 0.74u 0.74u 0.74u 0.74u 0.74u 0.74u 0.64u
compose v_w_fgate_p  values 0.42u 0.84u 0.84u 0.84u 0.84u 0.84u 0.84u 0.42u 0.84u 0.74u
compose v_w_fgate_n  values 0.42u 0.74u 0.74u 0.74u 0.74u 0.74u 0.74u 0.42u 0.74u 0.38u
compose v_w_fb_p     values 0.50u 0.50u 0.50u 1.12u 0.50u 0.50u 0.50u 0.50u 0.50u 0.50u
compose v_w_fb_n     values 0.42u 0.42u 0.42u 0.74u 0.42u 0.42u 0.42u 0.42u 0.42u 0.42u
compose v_w_k_p      values 0.42u 0.42u 0.42u 0.42u 0.30u 0.42u 0.42u 0.42u 0.42u 0.42u
compose v_w_k_n      values 0.42u 0.42u 0.42u 0.42u 0.30u 0.42u 0.42u 0.42u 0.42u 0.64u
compose v_w_nor_n    values 0.74u 0.74u 0.74u 0.74u 0.74u 0.74u 0.42u 0.74u 0.74u 0.64u
compose v_w_row_p    values 1.12u 1.12u 1.12u 1.12u 1.12u 1.12u 1.12u 1.12u 1.12u 1.00u
compose v_w_row_n    values 0.74u 0.74u 0.74u 0.74u 0.74u 0.74u 0.74u 0.74u 0.74u 0.64u

* vectors that outlive an analysis are made before the first one
let index = 0
let value = 0
let columns = 0
let primed = 1
let tpq_a = 0
let tpq_b = 0
let tpqb = 0
let cut_e = 0
let cut_margin = 0
let open_a = 0
let open_b = 0
let delay_a = 0
let delay_b = 0
let step = 0
let pass_a = 0
let fail_a = 0
let pass_b = 0
let fail_b = 0
let passed_a = 0
let failed_a = 0
let passed_b = 0
let failed_b = 0
let high_closed_a = 0
let high_closed_b = 0
let up_closed = 0
let down_closed = 0
let high_a = 0
let high_b = 0
let up_margin = 0
let down_margin = 0

foreach name e1 e24 revised fb_wider k_narrower master_wider nor_narrower f_gate_narrower slave_p_narrower drawn
  foreach p stacks q_fingers w_master_p w_master_n w_mb_p w_mb_n w_slave_p w_slave_n w_e_p w_e_n w_fgate_p w_fgate_n w_fb_p w_fb_n w_k_p w_k_n w_nor_n w_row_p w_row_n
    let value = v_{$p}[index]
    alterparam $p = $&value
  end
  * poly columns: 19 outside the stacks and Q's inverter, three a stack finger
  * and one a finger of Q's inverter
  let columns = 19 + 3*v_stacks[index] + v_q_fingers[index]
  let index = index + 1
  let primed = 1
  alterparam wa = 1n
  alterparam wb = 1n
  alterparam ha = 0.4n
  alterparam hb = 0.4n

  * nominal run
  reset
  tran 5p $&stop 0 $&tmax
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
  meas tran tpqb_rise trig v(clk) val=$&half fall=4 targ v(qb) val=$&half rise=1 td=$&fall_b
  meas tran tpqb_fall trig v(clk) val=$&half fall=2 targ v(qb) val=$&half fall=1 td=$&fall_a
  let tpqb = max(tpqb_rise, tpqb_fall)
  let tpq_a = tpq_rise
  let tpq_b = tpq_fall

  * At the rising edge the pull-up is cut off by C rising and the pull-down
  * by CE falling, and neither E nor EB may move before the later of the two.
  * EB moves first, through the slave gate's PMOS once CB falls, and the
  * margin to E alone is kept as well, because only E reaches the stacks.
  meas tran start_a when v(clk)=$&edge rise=2
  meas tran start_b when v(clk)=$&edge rise=4
  meas tran c_a when v(xdut.c)=$&half rise=1 td=$&start_a
  meas tran ce_a when v(xdut.ce)=$&half fall=1 td=$&start_a
  meas tran e_a when v(xdut.e)=$&half rise=1 td=$&start_a
  meas tran eb_a when v(xdut.eb)=$&half fall=1 td=$&start_a
  meas tran c_b when v(xdut.c)=$&half rise=1 td=$&start_b
  meas tran ce_b when v(xdut.ce)=$&half fall=1 td=$&start_b
  meas tran e_b when v(xdut.e)=$&half fall=1 td=$&start_b
  meas tran eb_b when v(xdut.eb)=$&half rise=1 td=$&start_b
  let cut_a = min(e_a, eb_a) - max(c_a, ce_a)
  let cut_b = min(e_b, eb_b) - max(c_b, ce_b)
  let cut_margin = min(cut_a, cut_b)
  let cut_e = min(e_a - max(c_a, ce_a), e_b - max(c_b, ce_b))

  * at the falling edge the pull-up opens with C falling and the pull-down
  * with CE rising
  meas tran open_up when v(xdut.c)=$&half fall=1 td=$&fall_b
  meas tran open_down when v(xdut.ce)=$&half rise=1 td=$&fall_a
  let open_b = open_up - fall_b
  let open_a = open_down - fall_a

  * Least CLK high time, storing a 1 (event a) and a 0 (event b). The bracket
  * of 512 ps from a failing to a passing value is halved 8 times for both
  * events at once. A step passes where Q takes the new value within 1.1 times
  * its nominal delay and still holds it 1.6 ns after the falling edge. A
  * figure stands only if its event both passed and failed at some step. The
  * shortest high time tried is just above the CLK ramp.
  let fail_a = 0.16e-9
  let pass_a = 0.672e-9
  let fail_b = fail_a
  let pass_b = pass_a
  let passed_a = 0
  let failed_a = 0
  let passed_b = 0
  let failed_b = 0
  repeat 8
    let step = (fail_a + pass_a)/2
    alterparam wa = $&step
    let step = (fail_b + pass_b)/2
    alterparam wb = $&step
    reset
    tran 5p $&stop 0 $&tmax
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
    let due_a = min(fall_a + 1.1*tpq_a, late_a)
    let due_b = min(fall_b + 1.1*tpq_b, late_b)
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
  let high_a = pass_a
  let high_b = pass_b
  let high_closed_a = passed_a*failed_a
  let high_closed_b = passed_b*failed_b
  alterparam wa = 1n
  alterparam wb = 1n

  * Falling-edge hazard. D changes in the high phase at F's own setup point,
  * the latest change for which F and FB still cross 50% within 1.1 times
  * the delay from D to FB with the latch wide open (D 0.3 ns ahead of the
  * falling edge) and FB holds the new value 1 ns after the edge. F counts as
  * settled at that bound. E holds the other value, so in event a a stale F
  * would let CE pull QI down, and in event b let C pull it up.
  alterparam ha = -0.3n
  alterparam hb = -0.3n
  reset
  tran 5p $&stop 0 $&tmax
  meas tran rise_a when v(clk)=$&half rise=2
  meas tran rise_b when v(clk)=$&half rise=4
  meas tran latch_a trig v(d) val=$&half fall=1 td=$&rise_a targ v(xdut.fb) val=$&half rise=1 td=$&rise_a
  meas tran latch_b trig v(d) val=$&half rise=1 td=$&rise_b targ v(xdut.fb) val=$&half fall=1 td=$&rise_b
  let delay_a = latch_a
  let delay_b = latch_b

  let fail_a = 0.212e-9
  let pass_a = -0.3e-9
  let fail_b = fail_a
  let pass_b = pass_a
  let passed_a = 0
  let failed_a = 0
  let passed_b = 0
  let failed_b = 0
  repeat 8
    let step = (fail_a + pass_a)/2
    alterparam ha = $&step
    let step = (fail_b + pass_b)/2
    alterparam hb = $&step
    reset
    tran 5p $&stop 0 $&tmax
    meas tran rise_a when v(clk)=$&half rise=2
    meas tran rise_b when v(clk)=$&half rise=4
    meas tran fall_a when v(clk)=$&half fall=2
    meas tran fall_b when v(clk)=$&half fall=4
    meas tran d_a when v(d)=$&half fall=1 td=$&rise_a
    meas tran d_b when v(d)=$&half rise=1 td=$&rise_b
    let due_a = min(d_a + 1.1*delay_a, fall_a + 1e-9)
    let due_b = min(d_b + 1.1*delay_b, fall_b + 1e-9)
    let late_a = fall_a + 1e-9
    let late_b = fall_b + 1e-9
    meas tran f_due_a find v(xdut.f) at=$&due_a
    meas tran fb_due_a find v(xdut.fb) at=$&due_a
    meas tran fb_late_a find v(xdut.fb) at=$&late_a
    meas tran f_due_b find v(xdut.f) at=$&due_b
    meas tran fb_due_b find v(xdut.fb) at=$&due_b
    meas tran fb_late_b find v(xdut.fb) at=$&late_b
    if (f_due_a lt half) and (fb_due_a gt half) and (fb_late_a gt half)
      let pass_a = (fail_a + pass_a)/2
      let passed_a = 1
    else
      let fail_a = (fail_a + pass_a)/2
      let failed_a = 1
    end
    if (f_due_b gt half) and (fb_due_b lt half) and (fb_late_b lt half)
      let pass_b = (fail_b + pass_b)/2
      let passed_b = 1
    else
      let fail_b = (fail_b + pass_b)/2
      let failed_b = 1
    end
  end
  let down_closed = passed_a*failed_a
  let up_closed = passed_b*failed_b
  let down_margin = open_a - pass_a - 1.1*delay_a
  let up_margin = open_b - pass_b - 1.1*delay_b
  alterparam ha = 0.4n
  alterparam hb = 0.4n

  * one line a variant, in ps; a search that ended at a bracket end prints
  * open, and a run whose priming pulse did not set Q prints unprimed
  let rise_ps = floor(tpq_a*1e12 + 0.5)
  let fall_ps = floor(tpq_b*1e12 + 0.5)
  let qb_ps = floor(tpqb*1e12 + 0.5)
  let high_1_ps = floor(high_a*1e12 + 0.5)
  let high_0_ps = floor(high_b*1e12 + 0.5)
  let up_ps = floor(up_margin*1e12 + 0.5)
  let down_ps = floor(down_margin*1e12 + 0.5)
  let cut_ps = floor(cut_margin*1e12 + 0.5)
  let cut_e_ps = floor(cut_e*1e12 + 0.5)
  set rise = "$&rise_ps"
  set fall = "$&fall_ps"
  set qb = "$&qb_ps"
  set high_1 = "$&high_1_ps"
  set high_0 = "$&high_0_ps"
  set up = "$&up_ps"
  set down = "$&down_ps"
  if high_closed_a eq 0
    set high_1 = open
  end
  if high_closed_b eq 0
    set high_0 = open
  end
  if up_closed eq 0
    set up = open
  end
  if down_closed eq 0
    set down = open
  end
  if primed eq 0
    set rise = unprimed
    set fall = unprimed
    set qb = unprimed
    set high_1 = unprimed
    set high_0 = unprimed
  end
  echo "variant $name columns $&columns rise $rise fall $fall high_1 $high_1 high_0 $high_0 up $up down $down cut $&cut_ps cut_e $&cut_e_ps qb $qb"
end
.endc
.end
