kb::cell kb_ddc_1 {
    ports {Q QB QC W CLK D VDD VSS}
    inputs {D}
    nmos_top 1.12
    pmos_bottom 2.30
    tracks {bot 0.52 t1 1.34 t2 1.71 t3 2.08 top 3.26 pm 2.52 b1 0.865 m1 0.82 m2 1.23 m6 2.87}
    probes {E EB F FB X Cd WH C CB CE}
    columns {
        {gate F   p {FB VDD 0.50} n {FB VSS 0.42}}
        {gate FB  p {VDD fk1 0.15} n {VSS fk2 0.15} space 0.10}
        {gate CB  n {fk2 F 0.15}}
        {gate C   p {fk1 F 0.15} space 0.26}
        {pgate CB ngate C p {F D 0.74} n {F D 0.38}}
        {gate C   p {D M 0.44}}
        {gate CB  n {D M 0.38} space 0.23}
        {pgate CB ngate C p {M mk1 0.15} n {M mk2 0.15} space 0.03}
        {gate MB  p {mk1 VDD 0.15} n {mk2 VSS 0.15} space 0.03}
        {gate M   p {VDD MB 0.74} n {VSS MB 0.38} space 0.04}
        {pgate CB ngate C p {MB EB 0.74} n {MB EB 0.38}}
        {gate E   p {EB VDD 0.15 0.30} n {EB VSS 0.15 0.30}}
        {gate EB  p {VDD E 1.00} n {VSS E 0.64}}
        {gate EB  p {xp1 XB 0.74} n {VSS xn2 0.44}}
        {gate F   p {XB xp1 0.74} n {xn2 XB 0.44}}
        {gate fbw p {xp1 VDD 0.74} n {XB xn1 0.44} space 0.44}
        {gate E   p {VDD xp1 0.74} n {xn1 VSS 0.44}}
        {gate F   p {fbw VDD 0.44} n {fbw VSS 0.44}}
        {gate XB  p {VDD X 0.80} n {VSS X 0.44} space 0.44}
        {gate CE  p {VDD Cd 0.44} n {VSS Cd 0.64}}
        {gate XB  p {VDD wp1 1.00} n {VSS W 0.42}}
        {gate Cd  p {wp1 wp2 1.00} n {W VSS 0.42}}
        {gate CLK p {wp2 W 1.00} n {VSS W 0.42} space 0.44}
        {gate Cd  p {EN en1 0.80} n {VSS EN 0.42}}
        {gate CLK p {en1 VDD 1.00} n {EN VSS 0.42}}
        {gate CLK p {VDD en2 1.00} n {VSS EN 0.42}}
        {gate Cd  p {en2 EN 0.80} n {EN VSS 0.42}}
        {gate CLK p {CB VDD 1.00} n {CB VSS 0.64}}
        {gate CLK p {VDD ce1 1.00} n {VSS CE 0.64}}
        {gate C   p {ce1 CE 1.00} n {CE VSS 0.64}}
        {gate CB  p {C VDD 1.00} n {C VSS 0.64}}
        {gate E   p {VDD pa1 1.00} n {VSS na1 0.64} space 0.44}
        {gate F   p {pa1 pa2 1.00} n {na1 na2 0.64}}
        {pgate C ngate CE p {pa2 QI 1.00} n {na2 QI 0.64}}
        {pgate C ngate CE p {QI pb2 1.00} n {QI nb2 0.64}}
        {gate F   p {pb2 pb1 1.00} n {nb2 nb1 0.64}}
        {gate E   p {pb1 VDD 1.00} n {nb1 VSS 0.64}}
        {gate QI  p {VDD Q 1.00} n {VSS Q 0.64}}
        {gate QI  p {Q VDD 1.00} n {Q VSS 0.64}}
        {gate QI  p {VDD K 0.42} n {VSS K 0.64}}
        {gate K   p {QI VDD 0.15 0.30} n {QI VSS 0.15 0.30}}
        {gate K   p {VDD QB 1.00} n {VSS QB 0.64}}
        {gate EN  p {VDD ENB 1.00} n {VSS ENB 0.64}}
        {gate WH  p {WHB VDD 0.44} n {WHB VSS 0.30}}
        {gate WHB p {VDD wk1 0.15 0.30} n {VSS wk2 0.15 0.30}}
        {pgate EN ngate ENB p {wk1 WH 0.15} n {wk2 WH 0.15}}
        {gate ENB p {WH X 0.44} space 0.45}
        {gate EN  n {WH X 0.30} space 0.45}
        {gate S   p {VDD SS 0.44} n {SS VSS 0.30}}
        {gate EN  n {VSS sk2 0.15}}
        {gate SS  p {VDD sk1 0.15 0.30} n {sk2 S 0.15 0.30}}
        {gate ENB p {sk1 S 0.15} n {S QC 0.15}}
        {gate EN  p {S QC 0.15}}
        {gate A   p {QC VDD 1.00} n {QC VSS 0.64} space 0.44}
        {gate QC  p {VDD ak1 0.15 0.30} n {VSS ak2 0.15 0.30}}
        {pgate EN ngate ENB p {ak1 A 0.15} n {ak2 A 0.15}}
        {gate ENB p {A qa1 1.00} space 0.45}
        {gate EN  n {A qa2 0.64} space 0.6}
        {gate QM  p {qa1 VDD 1.00} n {qa2 VSS 0.64} space 0.16}
        {gate X   p {E QM 0.44} n {SS QM 0.30}}
        {gate xbc p {QM SS 0.44} n {QM E 0.30} space 0.16}
        {gate X   p {VDD xbc 0.44} n {VSS xbc 0.44}}
    }
    wires {
        {FB t2 0L.n 0L.p g1-0.03}
        {F t1 g0+0.14 2R.n 4L.n 4L.p}
        {fk1 t3 1R.p 3L.p}
        {D t1 4R.n 6L.n 4R.p}
        {M t2 7L.n 7L.p g9-0.14}
        {MB t3 9R.n 9R.p g8-0.03}
        {EB t1 10R.n 10R.p g12-0.14}
        {E t3 g11+0.03 12R.n 12R.p}
        {xp1 t3 13L.p 14R.p 16R.p}
        {EB m2 t1 p12-0.2@t1 g13@t2}
        {XB m2 2.12 13R.p 15L.n@t1 g18-0.25@t3 g20@t3}
        {X t2 18R.n 18R.p}
        {Cd t2 19R.n 19R.p g21}
        {W t1 20R.n 22R.n 22R.p}
        {CLK m2 0.93 p27+0.33@t1 g22-0.22@t2 g24:25@t1}
        {Cd m2 2.12 p21+0.12@t2 g23-0.25@t1 g26+0.25@t1}
        {EN t2 23L.p 23R.n 25R.n 26R.p}
        {EN m3 2.80 23L.p g42-0.25@t3}
        {fbw t2 17L.n 17L.p g15}
        {F m3 m1 p1+0.3@t1 g14+0.02@t1 g17+0.22@t1 p35-0.255@t2}
        {CB t2 27L.n 27L.p}
        {CLK t1 g27:28+0.12 -up}
        {CE t2 29L.n 29R.p}
        {C t1 g29+0.14 30L.n 30L.p}
        {C t3 30L.p g33.p g34.p}
        {CE t1 g33.n g34.n p32}
        {F t2 g32 g35}
        {C bot g3 g4.n g5}
        {Q t2 37R.n 37R.p}
        {QI t2 g37:39+0.14}
        {K t2 39R.n 39R.p g40:41}
        {QB t2 41R.n 41R.p p41+0.53}
        {QI t1 40L.n}
        {QI t3 40L.p}
        {M m2 pm 5R.p@t3 7L.p@t2}
        {CB m2 top g2@top g4.p@top g6@top g7.p+0.05@top g10.p@top 27L.p g30+0.23@t2}
        {C m2 bot p4+0.27@bot g7.n+0.195@t1 g10.n@bot 30L.n@t1}
        {CE m3 m2 g19-0.22@t1 p29-0.19@t2 p32@t1}
        {E m3 m6 p12+0.14@t3 g16@t1}
        {E m3 2.17 g16@t1 g31-0.02@t2 g36+0.05@t2}
        {QI m2 0.555 33R.n 33R.p p38+0.26@t2 p40-0.37@t1 p40-0.37@t3}
        {X m3 3.28 18R.p p47-0.3@t2 g59+0.2@top g61-0.25@t3}
        {E m3 1.23 g36+0.05@t2 59L.p 60R.n@t1}
        {EN m2 top g42-0.25@t3 g45.p+0.25@top g47@top g49-0.25@top g52@top g55.p+0.2@top g57-0.12@top}
        {ENB t2 42R.n 42R.p}
        {ENB m2 bot p42+0.255@t2 g45.n+0.25@bot g46@bot g51@bot g55.n+0.25@bot g56@bot}
        {WH t3 45R.p g43+0.14}
        {WH t1 g43+0.14 45R.n 47L.n}
        {WHB t2 43L.n 43L.p g44}
        {X t2 46R.p 47R.n}
        {S t1 g48+0.14 50R.n 51L.n}
        {S t3 50R.n 51R.p}
        {SS t3 48L.n 48R.p g50-0.05}
        {A t3 55R.p g53+0.14}
        {A t1 g53+0.14 55R.n 57L.n}
        {qa1 t3 56R.p 58L.p}
        {QC t2 51R.n 52R.p 53L.n g54}
        {QM t2 59R.n 59R.p 60L.n 60L.p g58}
        {SS m2 1.93 p49-0.2@t3 59L.n@t1 60R.p}
        {E t3 59L.p}
        {SS t3 60R.p}
        {xbc t2 61R.n 61R.p}
        {xbc m2 bot 61R.n g60@bot}
    }
}
