* kb_detff_1 keeper lengths against the rows that store, and what the
* C-element keeper costs in CLK to Q, schematic at the slow corner
.lib cornerMOSlv.lib mos_ss
.param vdd=1.08 lk=0.60u ll=0.30u
.temp 125

.subckt trial Q QB CLK D VDD VSS
XP0 CB CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XN0 CB CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP1 C CB VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XN1 C CB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP2 D C M VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN2 D CB M VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP3 MB M VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XN3 MB M VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP4 M MB VDD VDD sg13_lv_pmos w=0.15u l={ll} ng=1
XN4 M MB VSS VSS sg13_lv_nmos w=0.15u l={ll} ng=1
XP5 MB CB EB VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN5 MB C EB VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP6 E EB VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XN6 E EB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP7 EB E VDD VDD sg13_lv_pmos w=0.15u l={ll} ng=1
XN7 EB E VSS VSS sg13_lv_nmos w=0.15u l={ll} ng=1
XP8 D CB F VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN8 D C F VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP9 FB F VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XN9 FB F VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP10 F FB VDD VDD sg13_lv_pmos w=0.15u l={ll} ng=1
XN10 F FB VSS VSS sg13_lv_nmos w=0.15u l={ll} ng=1
XP11 ce1 CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XP12 CE C ce1 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XN11 CE CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN12 CE C VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP13 CEB CE VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XN13 CEB CE VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP14 p1 E VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XP15 p2 F p1 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XP16 QI CEB p2 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XN14 n1 E VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN15 n2 F n1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN16 QI CE n2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP17 QI K VDD VDD sg13_lv_pmos w=0.15u l={lk} ng=1
XN17 QI K VSS VSS sg13_lv_nmos w=0.15u l={lk} ng=1
XP18 K QI VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN18 K QI VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP19 Q QI VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XN19 Q QI VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP20 QB K VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XN20 QB K VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
.ends

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n 30p 30p 1n 4n)
vd d 0 pwl(0 0 3n 0 3.03n {vdd} 7.5n {vdd} 7.53n 0)
x1 q qb clk d vdd 0 trial
* the second flip-flop's D loads Q, as in benches/detff_timing.sp
x2 qq qqb clk q vdd 0 trial

.control
set num_threads=1
foreach lk 0.40u 0.50u 0.60u
  alterparam lk=$lk
  reset
  tran 5p 12n
  meas tran q1 find v(q) at=7.5n
  meas tran q2 find v(q) at=11.5n
  let stored = (q1 gt 0.9*1.08) and (q2 lt 0.1*1.08)
  echo "length $lk"
  print stored
end
alterparam lk=0.60u
foreach ll 0.13u 0.30u
  alterparam ll=$ll
  reset
  tran 5p 12n
  meas tran q1 find v(q) at=7.5n
  meas tran q2 find v(q) at=11.5n
  let stored = (q1 gt 0.9*1.08) and (q2 lt 0.1*1.08)
  echo "latch $ll"
  print stored
end
alterparam ll=0.30u
* CLK falling to CE rising, QI rising and Q falling at 50%, at the falling
* edge that stores 0 (10.03 ns).
foreach lk 0.60u 0.80u 1.00u 2.00u
  alterparam lk=$lk
  reset
  tran 5p 12n
  meas tran tclk when v(clk)=0.54 fall=3
  meas tran tce when v(x1.ce)=0.54 rise=3
  meas tran tqi when v(x1.qi)=0.54 rise=2
  meas tran tq when v(q)=0.54 fall=2
  let ce_ps = floor((tce - tclk)*1e12 + 0.5)
  let qi_ps = floor((tqi - tclk)*1e12 + 0.5)
  let q_ps = floor((tq - tclk)*1e12 + 0.5)
  echo "tpq $lk CE $&ce_ps ps, QI $&qi_ps ps, Q $&q_ps ps after CLK falls"
end
.endc
.end
