* kb_cdly_1: four-stage delay buffer, long-channel inner stages, drive 1
.subckt kb_cdly_1 X A VDD VSS
XP0 n1 A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN0 n1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP1 n2 n1 VDD VDD sg13_lv_pmos w=1.0u l=0.30u ng=1
XN1 n2 n1 VSS VSS sg13_lv_nmos w=0.42u l=0.30u ng=1
XP2 n3 n2 VDD VDD sg13_lv_pmos w=1.0u l=0.30u ng=1
XN2 n3 n2 VSS VSS sg13_lv_nmos w=0.42u l=0.30u ng=1
XP3 X n3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN3 X n3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends kb_cdly_1
