* kb_detff_1: dual edge triggered flip-flop, Q takes D at the falling edge when D at the rising edge agrees
.subckt kb_detff_1 Q QB CLK D VDD VSS
* clock buffers
XP0 CB CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XN0 CB CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP1 C CB VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XN1 C CB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
* rising-edge sample: latch open while CLK is low, then latch open while CLK is high
XP2 D C M VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN2 D CB M VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP3 MB M VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XN3 MB M VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP4 M MB VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XN4 M MB VSS VSS sg13_lv_nmos w=0.15u l=0.30u ng=1
XP5 MB CB EB VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN5 MB C EB VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP6 E EB VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XN6 E EB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP7 EB E VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XN7 EB E VSS VSS sg13_lv_nmos w=0.15u l=0.30u ng=1
* falling-edge sample: latch open while CLK is high
XP8 D CB F VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN8 D C F VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP9 FB F VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XN9 FB F VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP10 F FB VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XN10 F FB VSS VSS sg13_lv_nmos w=0.15u l=0.30u ng=1
* C-element enable: CE rises once C has fallen and falls as soon as CLK rises
XP11 ce1 CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XP12 CE C ce1 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XN11 CE CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN12 CE C VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP13 CEB CE VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XN13 CEB CE VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
* clocked C-element on E and F, with a weak keeper
XP14 p1 E VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XP15 p2 F p1 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XP16 QI CEB p2 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XN14 n1 E VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN15 n2 F n1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN16 QI CE n2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP17 QI K VDD VDD sg13_lv_pmos w=0.15u l=0.60u ng=1
XN17 QI K VSS VSS sg13_lv_nmos w=0.15u l=0.60u ng=1
XP18 K QI VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN18 K QI VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
* outputs
XP19 Q QI VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XN19 Q QI VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP20 QB K VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XN20 QB K VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
.ends kb_detff_1
