* kb_detffw_1 and kb_ddc_1 CLK rising to W falling, both warning polarities, D from sg13g2_dfrbp_1
.param vdd=1.2

* Each DUT has its own CLK ramp at a slew of the Liberty's grid and the same
* load on every output. Points a and c take 300 fF at CLK 0.174 and
* 0.6408 ns, and point b takes 64.8 fF at CLK 0.174 ns.
.param ramp_a='0.174n/0.6' ramp_b='0.174n/0.6' ramp_c='0.6408n/0.6'
.param load_a=300f load_b=64.8f load_c=300f
.csparam ramp_a='ramp_a'
.csparam ramp_b='ramp_b'
.csparam ramp_c='ramp_c'
.csparam load_a='load_a'
.csparam load_b='load_b'
.csparam load_c='load_c'

* D comes from a toggling sg13g2_dfrbp_1 on the DUT's own CLK, so every
* rising edge launches a new D, and each pair of samples differs. The
* warning of the first cycle has E = 0 and F = 1 and ends at the rising
* edge t2 with E rising (polarity y), and that of the second has E = 1 and
* F = 0 and ends at t3 with E falling (polarity x). The low phase of
* 40 ns lets W rise to its rail at 300 fF before each of them.
.param tr=1n period=45n high=5n
.param t1=2n t2='t1+period' t3='t2+period'
.param tstop='t3+high'
.csparam t2='t2'
.csparam t3='t3'
.csparam tstop='tstop'

vdd vdd 0 {vdd}
vreset reset_b 0 pwl(0 0 {tr} 0 {tr+50p} {vdd})

vclk_a clk_a 0 pwl(0 0
+ {t1-ramp_a/2} 0 {t1+ramp_a/2} {vdd} {t1+high-ramp_a/2} {vdd} {t1+high+ramp_a/2} 0
+ {t2-ramp_a/2} 0 {t2+ramp_a/2} {vdd} {t2+high-ramp_a/2} {vdd} {t2+high+ramp_a/2} 0
+ {t3-ramp_a/2} 0 {t3+ramp_a/2} {vdd})
vclk_b clk_b 0 pwl(0 0
+ {t1-ramp_b/2} 0 {t1+ramp_b/2} {vdd} {t1+high-ramp_b/2} {vdd} {t1+high+ramp_b/2} 0
+ {t2-ramp_b/2} 0 {t2+ramp_b/2} {vdd} {t2+high-ramp_b/2} {vdd} {t2+high+ramp_b/2} 0
+ {t3-ramp_b/2} 0 {t3+ramp_b/2} {vdd})
vclk_c clk_c 0 pwl(0 0
+ {t1-ramp_c/2} 0 {t1+ramp_c/2} {vdd} {t1+high-ramp_c/2} {vdd} {t1+high+ramp_c/2} 0
+ {t2-ramp_c/2} 0 {t2+ramp_c/2} {vdd} {t2+high-ramp_c/2} {vdd} {t2+high+ramp_c/2} 0
+ {t3-ramp_c/2} 0 {t3+ramp_c/2} {vdd})

* kb_detffw_1
xsrc_detffw_a d_detffw_a nd_detffw_a clk_a nd_detffw_a reset_b vdd 0 sg13g2_dfrbp_1
xdut_detffw_a q_detffw_a qb_detffw_a w_detffw_a clk_a d_detffw_a vdd 0 kb_detffw_1
cq_detffw_a q_detffw_a 0 {load_a}
cqb_detffw_a qb_detffw_a 0 {load_a}
cw_detffw_a w_detffw_a 0 {load_a}

xsrc_detffw_b d_detffw_b nd_detffw_b clk_b nd_detffw_b reset_b vdd 0 sg13g2_dfrbp_1
xdut_detffw_b q_detffw_b qb_detffw_b w_detffw_b clk_b d_detffw_b vdd 0 kb_detffw_1
cq_detffw_b q_detffw_b 0 {load_b}
cqb_detffw_b qb_detffw_b 0 {load_b}
cw_detffw_b w_detffw_b 0 {load_b}

xsrc_detffw_c d_detffw_c nd_detffw_c clk_c nd_detffw_c reset_b vdd 0 sg13g2_dfrbp_1
xdut_detffw_c q_detffw_c qb_detffw_c w_detffw_c clk_c d_detffw_c vdd 0 kb_detffw_1
cq_detffw_c q_detffw_c 0 {load_c}
cqb_detffw_c qb_detffw_c 0 {load_c}
cw_detffw_c w_detffw_c 0 {load_c}

* kb_ddc_1
xsrc_ddc_a d_ddc_a nd_ddc_a clk_a nd_ddc_a reset_b vdd 0 sg13g2_dfrbp_1
xdut_ddc_a q_ddc_a qb_ddc_a qc_ddc_a w_ddc_a clk_a d_ddc_a vdd 0 kb_ddc_1
cq_ddc_a q_ddc_a 0 {load_a}
cqb_ddc_a qb_ddc_a 0 {load_a}
cqc_ddc_a qc_ddc_a 0 {load_a}
cw_ddc_a w_ddc_a 0 {load_a}

xsrc_ddc_b d_ddc_b nd_ddc_b clk_b nd_ddc_b reset_b vdd 0 sg13g2_dfrbp_1
xdut_ddc_b q_ddc_b qb_ddc_b qc_ddc_b w_ddc_b clk_b d_ddc_b vdd 0 kb_ddc_1
cq_ddc_b q_ddc_b 0 {load_b}
cqb_ddc_b qb_ddc_b 0 {load_b}
cqc_ddc_b qc_ddc_b 0 {load_b}
cw_ddc_b w_ddc_b 0 {load_b}

xsrc_ddc_c d_ddc_c nd_ddc_c clk_c nd_ddc_c reset_b vdd 0 sg13g2_dfrbp_1
xdut_ddc_c q_ddc_c qb_ddc_c qc_ddc_c w_ddc_c clk_c d_ddc_c vdd 0 kb_ddc_1
cq_ddc_c q_ddc_c 0 {load_c}
cqb_ddc_c qb_ddc_c 0 {load_c}
cqc_ddc_c qc_ddc_c 0 {load_c}
cw_ddc_c w_ddc_c 0 {load_c}

.control
set num_threads=1
tran 10p $&tstop 0 10p

* W must stand at its rail when each edge starts, and D must have moved
* after the edge of polarity x, or the case is not the one the row names.
let half = 0.5*@vdd[dc]
let low = 0.2*@vdd[dc]
let high = 0.8*@vdd[dc]
foreach point a b c
  let load = load_{$point}*1e12
  let before_y = t2 - ramp_{$point}/2
  let before_x = t3 - ramp_{$point}/2
  foreach cell detffw ddc
    meas tran w_y find v(w_{$cell}_{$point}) at=$&before_y
    meas tran w_x find v(w_{$cell}_{$point}) at=$&before_x
    meas tran d_x find v(d_{$cell}_{$point}) at=$&tstop
    if (w_y lt 0.99*@vdd[dc]) or (w_x lt 0.99*@vdd[dc]) or (d_x lt half)
      echo "the warning of $cell at point $point did not form"
    else
      meas tran fall_y trig at=$&t2 targ v(w_{$cell}_{$point}) val=$&half fall=1 td=$&before_y
      meas tran fall_x trig at=$&t3 targ v(w_{$cell}_{$point}) val=$&half fall=1 td=$&before_x
      meas tran clk_slew trig v(clk_{$point}) val=$&low rise=3 targ v(clk_{$point}) val=$&high rise=3
      let y_ns = fall_y*1e9
      let x_ns = fall_x*1e9
      let slew_ns = clk_slew*1e9
      echo "{$cell}_{$point}_y_ns = $&y_ns"
      echo "{$cell}_{$point}_x_ns = $&x_ns"
      echo "{$cell}_{$point}_clk_slew_ns = $&slew_ns"
      echo "{$cell}_{$point}_load_pf = $&load"
    end
  end
end
.endc

.end
