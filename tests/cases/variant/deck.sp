* two variants of an inverter, for benches/sizing/variant.tcl
.param fingers=2 w_p=1.00u w_n=0.64u

.subckt trial Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w={w_p} l=0.13u ng=1
XN0 Y A VSS VSS sg13_lv_nmos w={w_n} l=0.13u ng=1
.if (fingers == 2)
XP1 Y A VDD VDD sg13_lv_pmos w={w_p} l=0.13u ng=1
XN1 Y A VSS VSS sg13_lv_nmos w={w_n} l=0.13u ng=1
.endif
XP2 Z Y VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
.ends

.control
compose v_fingers values 1     2
compose v_w_p     values 1.12u 1.00u
compose v_w_n     values 0.74u 0.64u
foreach name one two
  echo $name
end
.endc
.end
