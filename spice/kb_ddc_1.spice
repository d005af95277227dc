* kb_ddc_1: kb_detffw_1 with the corrected output QC, which holds its own state
.subckt kb_ddc_1 Q QB QC W CLK D VDD VSS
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
* Cd = NOT CE falls one stage after CE rises at the falling edge
XP24 Cd CE VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1
XN24 Cd CE VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
* fbw, a copy of FB beside the warning gate
XP25 fbw F VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1
XN25 fbw F VSS VSS sg13_lv_nmos w=0.44u l=0.13u ng=1
* XB = NOT(E FB + EB F) with fbw for FB, X its complement
XP26 xp1 E VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
XP27 xp1 fbw VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
XP28 XB EB xp1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
XP29 XB F xp1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
XN26 XB fbw xn1 VSS sg13_lv_nmos w=0.44u l=0.13u ng=1
XN27 xn1 E VSS VSS sg13_lv_nmos w=0.44u l=0.13u ng=1
XN28 XB F xn2 VSS sg13_lv_nmos w=0.44u l=0.13u ng=1
XN29 xn2 EB VSS VSS sg13_lv_nmos w=0.44u l=0.13u ng=1
* X's PMOS is 0.80 um, against 0.44 um in kb_detffw_1, so that X's Metal3 lane
* to the latches lands on its contact clear of XB's Metal2
XP30 X XB VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XN30 X XB VSS VSS sg13_lv_nmos w=0.44u l=0.13u ng=1
* W = NOR(XB, CLK, Cd): open from Cd falling to CLK rising, while the samples differ
XP31 wp1 XB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XP32 wp2 Cd wp1 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XP33 W CLK wp2 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XN31 W CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN32 W Cd VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN33 W XB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
* warning enable EN = NOR(CLK, Cd) in two halves, because EN crosses the
* cell to the latches and a single gate left QC settling 85 ps later at ss;
* the PMOS on Cd is 0.80 um, so that EN's Metal3 lands on its contact
XP34 en1 CLK VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XP35 EN Cd en1 VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XN34 EN CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN35 EN Cd VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP54 en2 CLK VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XP55 EN Cd en2 VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XN54 EN CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN55 EN Cd VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
* ENB
XP36 ENB EN VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XN36 ENB EN VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
* WH, S and A hold through a keeper that the enable turns off while their
* latch is open, because a plain 0.15/0.30 keeper fights the gate that writes
* them. On WH and A it held them for about 0.3 ns at tt, so that QC settled
* after the next rising edge, and on S it held QC over 0.1 V below VDD through
* the high phase at ss.
* WH, X held from one warning window to the next
XP37 X ENB WH VDD sg13_lv_pmos w=0.44u l=0.13u ng=1
XN37 X EN WH VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP38 WHB WH VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1
XN38 WHB WH VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP39 wk1 WHB VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XP40 WH EN wk1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XN39 wk2 WHB VSS VSS sg13_lv_nmos w=0.15u l=0.30u ng=1
XN40 WH ENB wk2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* S, a copy of QC taken while EN is low, so SS is NOT QC through the window.
* Its pass gate is of the least width, because nothing fights it and S has
* from the rising edge to the next window to follow QC, while every gate on
* EN and ENB delays QC's settling.
XP41 QC EN S VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XN41 QC ENB S VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP42 SS S VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1
XN42 SS S VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP43 sk1 SS VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XP47 S ENB sk1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XN43 S SS sk2 VSS sg13_lv_nmos w=0.15u l=0.30u ng=1
XN47 sk2 EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* xbc, a copy of XB beside QC's mux
XP44 xbc X VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1
XN44 xbc X VSS VSS sg13_lv_nmos w=0.44u l=0.13u ng=1
* QM = X ? SS : E, that is NOT QC on a warning and otherwise E, which Q
* takes at the same falling edge. X equals WH whenever the QC latch is open,
* and X and E are settled when EN rises, so QC waits neither for WH to leave
* its old value nor for Q.
XP45 SS xbc QM VDD sg13_lv_pmos w=0.44u l=0.13u ng=1
XN45 SS X QM VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP46 E X QM VDD sg13_lv_pmos w=0.44u l=0.13u ng=1
XN46 E xbc QM VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* QC latch, a clocked inverter open while EN is high, with its keeper on QC
XP49 qa1 QM VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XP50 A ENB qa1 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XN49 qa2 QM VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XN50 A EN qa2 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XP51 ak1 QC VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XP52 A EN ak1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XN51 ak2 QC VSS VSS sg13_lv_nmos w=0.15u l=0.30u ng=1
XN52 A ENB ak2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP53 QC A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XN53 QC A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
.ends kb_ddc_1
