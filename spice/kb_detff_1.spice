* kb_detff_1: dual edge triggered flip-flop, Q takes D at the falling edge when D at the rising edge agrees
.subckt kb_detff_1 Q QB CLK D VDD VSS
* clock buffers
XP0 CB CLK VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XN0 CB CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XP1 C CB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XN1 C CB VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
* C-element pull-down enable: CE rises once C has fallen and falls as soon as CLK rises
XP2 ce1 CLK VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XP3 CE C ce1 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XN2 CE CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XN3 CE C VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
* rising-edge sample: latch open while CLK is low, then latch open while CLK is high
* The keepers of M and F are off while their latch is open, so a kit driver
* on D writes them without overpowering a keeper.
XP4 D C M VDD sg13_lv_pmos w=0.44u l=0.13u ng=1
XN4 D CB M VSS sg13_lv_nmos w=0.38u l=0.13u ng=1
XP5 MB M VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
XN5 MB M VSS VSS sg13_lv_nmos w=0.38u l=0.13u ng=1
XP6 mk1 MB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP56 M CB mk1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XN6 mk2 MB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN56 M C mk2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP7 MB CB EB VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
XN7 MB C EB VSS sg13_lv_nmos w=0.38u l=0.13u ng=1
XP8 E EB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XN8 E EB VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XP9 EB E VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XN9 EB E VSS VSS sg13_lv_nmos w=0.15u l=0.30u ng=1
* falling-edge sample: latch open while CLK is high
XP10 D CB F VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
XN10 D C F VSS sg13_lv_nmos w=0.38u l=0.13u ng=1
XP11 FB F VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XN11 FB F VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP12 fk1 FB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP58 F C fk1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XN12 fk2 FB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN58 F CB fk2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* clocked C-element on E and F in two fingers: the pull-up opens on C low, the pull-down on CE high
XP13 pa1 E VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XP14 pa2 F pa1 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XP15 QI C pa2 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XP16 QI C pb2 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XP17 pb2 F pb1 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XP18 pb1 E VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XN13 na1 E VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XN14 na2 F na1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XN15 QI CE na2 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XN16 QI CE nb2 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XN17 nb2 F nb1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XN18 nb1 E VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XP19 QI K VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XN19 QI K VSS VSS sg13_lv_nmos w=0.15u l=0.30u ng=1
XP20 K QI VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN20 K QI VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
* outputs, Q at twice the drive of QB
XP21 Q QI VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XP22 Q QI VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XN21 Q QI VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XN22 Q QI VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XP23 QB K VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XN23 QB K VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
.ends kb_detff_1
