* kb_cdly_1 inner gate length against sg13g2_dlygate4sd1_1, schematic at the slow corner
.lib cornerMOSlv.lib mos_ss
.include sg13g2_stdcell.spice
.param vdd=1.08 length=0.30u
.temp 125

.subckt trial X A VDD VSS
XP0 n1 A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN0 n1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP1 n2 n1 VDD VDD sg13_lv_pmos w=1.0u l={length} ng=1
XN1 n2 n1 VSS VSS sg13_lv_nmos w=0.42u l={length} ng=1
XP2 n3 n2 VDD VDD sg13_lv_pmos w=1.0u l={length} ng=1
XN2 n3 n2 VSS VSS sg13_lv_nmos w=0.42u l={length} ng=1
XP3 X n3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN3 X n3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends

vdd vdd 0 {vdd}
va a 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
xkit zkit a vdd 0 sg13g2_dlygate4sd1_1
xtry ztry a vdd 0 trial
ckit zkit 0 10f
ctry ztry 0 10f

.control
set num_threads=1
foreach length 0.13u 0.25u 0.28u 0.30u 0.32u
  alterparam length=$length
  reset
  tran 2p 8n
  meas tran kr trig v(a) val=0.54 rise=1 targ v(zkit) val=0.54 rise=1
  meas tran kf trig v(a) val=0.54 fall=1 targ v(zkit) val=0.54 fall=1
  meas tran tr trig v(a) val=0.54 rise=1 targ v(ztry) val=0.54 rise=1
  meas tran tf trig v(a) val=0.54 fall=1 targ v(ztry) val=0.54 fall=1
  let ratio = (tr + tf) / (kr + kf)
  echo "length $length"
  print ratio
end
.endc
.end
