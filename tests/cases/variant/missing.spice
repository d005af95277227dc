* kb_tiny without XN1
.subckt kb_tiny Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XP1 Y A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XN0 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XP2 Z Y VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
.ends kb_tiny
