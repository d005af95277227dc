* kb_c3_1 PMOS stack width against its stacked keeper, schematic at the slow corner
.lib cornerMOSlv.lib mos_ss
.param vdd=1.08 wp=1.12u
.temp 125

.subckt trial Y A B C VDD VSS
XP0 p1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XP1 p2 B p1 VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XP2 yb C p2 VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XN0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN1 n2 B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2 yb C n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPK0 yb Y pk VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPK1 pk Y VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XNK0 yb Y nk VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNK1 nk Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP3 Y yb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN3 Y yb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends

vdd vdd 0 {vdd}
va a 0 pulse(0 {vdd} 1n 0.1n 0.1n 4n 10n)
vb b 0 pwl(0 0 0.5n 0 0.6n {vdd} 3n {vdd} 3.1n 0)
vc c 0 pwl(0 0 0.5n 0 0.6n {vdd} 3n {vdd} 3.1n 0)
x1 y a b c vdd 0 trial
cy y 0 10f

.control
set num_threads=1
foreach wp 0.74u 0.84u 1.0u 1.12u
  alterparam wp=$wp
  reset
  tran 5p 8n
  meas tran tr trig v(a) val=0.54 rise=1 targ v(y) val=0.54 rise=1
  meas tran tf trig v(a) val=0.54 fall=1 targ v(y) val=0.54 fall=1
  let rise_ps = tr * 1e12
  let fall_ps = tf * 1e12
  echo "wp $wp"
  print rise_ps fall_ps
end
.endc
.end
