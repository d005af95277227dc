* kb_c3_1: three-input Muller C-element with a weak stacked keeper
.subckt kb_c3_1 Y A B C VDD VSS
XP0 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP1 p2 B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2 yb C p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN1 n2 B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2 yb C n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPK0 yb Y pk VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPK1 pk Y VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XNK0 yb Y nk VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNK1 nk Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP3 Y yb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN3 Y yb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends kb_c3_1
