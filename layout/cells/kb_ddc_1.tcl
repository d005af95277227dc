kb::cell kb_ddc_1 {
    ports {Q QB QC W CLK D VDD VSS}
    inputs {D}
    nmos_top 1.12
    pmos_bottom 2.30
    tracks {bot 0.515 t1 1.34 t2 1.71 t3 2.08 top 3.26 pm 2.52 b1 0.865 m1 0.82 m2 1.23 m6 2.87}
    probes {E EB F FB X Cd WH C CB CE}
    columns {
        {gate F   p {FB VDD 0.50} n {FB VSS 0.42}}
        {gate FB  p {VDD F 0.15 0.30} n {VSS F 0.15 0.30} space 0.03}
        {pgate CB ngate C p {F D 0.74} n {F D 0.38}}
        {gate C   p {D M 0.44}}
        {gate CB  n {D M 0.38} space 0.23}
        {gate MB  p {M VDD 0.15 0.30} n {M VSS 0.15 0.30} space 0.03}
        {gate M   p {VDD MB 0.74} n {VSS MB 0.38}}
        {pgate CB ngate C p {MB EB 0.74} n {MB EB 0.38}}
        {gate E   p {EB VDD 0.15 0.30} n {EB VSS 0.15 0.30}}
        {gate EB  p {VDD E 1.00} n {VSS E 0.64}}
        {gate EB  p {xp1 XB 0.74} n {VSS xn2 0.44}}
        {gate F   p {XB xp1 0.74} n {xn2 XB 0.44}}
        {gate fbw p {xp1 VDD 0.74} n {XB xn1 0.44} space 0.44}
        {gate E   p {VDD xp1 0.74} n {xn1 VSS 0.44}}
        {gate F   p {fbw VDD 0.44} n {fbw VSS 0.44}}
        {gate XB  p {VDD X 0.80} n {VSS X 0.44} space 0.44}
        {gate CE  p {VDD Cd 0.44} n {VSS Cd 0.44}}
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
        {F t1 g0+0.14 1R.n 1R.p}
        {D t1 2R.n 4L.n 2R.p}
        {M t1 5L.n 5L.p g6-0.14}
        {MB t3 6R.n 6R.p g5+0.03}
        {EB t1 7R.n 7R.p g9-0.14}
        {E t3 g8+0.03 9R.n 9R.p}
        {xp1 t3 10L.p 11R.p 13R.p}
        {EB m2 t1 p9-0.2@t1 g10@t2}
        {XB m2 2.12 10R.p 12L.n@t1 g15-0.25@t3 g17@t3}
        {X t2 15R.n 15R.p}
        {Cd t2 16R.n 16R.p g18}
        {W t1 17R.n 19R.n 19R.p}
        {CLK m2 0.925 p24+0.33@t1 g19-0.22@t2 g21:22@t1}
        {Cd m2 2.12 p18+0.12@t2 g20-0.25@t1 g23+0.25@t1}
        {EN t2 20L.p 20R.n 22R.n 23R.p}
        {EN m3 2.80 20L.p g39-0.25@t3}
        {fbw t2 14L.n 14L.p g12}
        {F m3 m1 p1+0.3@t1 g11+0.02@t1 g14+0.22@t1 p32-0.255@t2}
        {CB t2 24L.n 24L.p}
        {CLK t1 g24:25+0.12 -up}
        {CE t2 26L.n 26R.p}
        {C t1 g26+0.14 27L.n 27L.p}
        {C t3 27L.p g30.p g31.p}
        {CE t1 g30.n g31.n p29}
        {F t2 g29 g32}
        {C bot g2.n g3}
        {Q t2 34R.n 34R.p}
        {QI t2 g34:36+0.14}
        {K t2 36R.n 36R.p g37:38}
        {QB t2 38R.n 38R.p}
        {QI t1 37L.n}
        {QI t3 37L.p}
        {M m2 pm 3R.p@t3 5L.p@t2}
        {CB m2 top g2.p@top g4@top g7.p@top 24L.p g27+0.23@t2}
        {C m2 bot p2+0.27@bot g7.n@bot 27L.n@t1}
        {CE m3 m2 g16-0.22@t1 p26-0.19@t2 p29@t1}
        {E m3 m6 p9+0.14@t3 g13@t1}
        {E m3 2.17 g13@t1 g28-0.02@t2 g33+0.05@t2}
        {QI m2 0.555 30R.n 30R.p p35+0.26@t2 p37-0.37@t1 p37-0.37@t3}
        {X m3 3.28 15R.p p44-0.3@t2 g56+0.2@top g58-0.25@t3}
        {E m3 1.23 g33+0.05@t2 56L.p 57R.n@t1}
        {EN m2 top g39-0.25@t3 g42.p+0.25@top g44@top g46-0.25@top g49@top g52.p+0.2@top g54-0.12@top}
        {ENB t2 39R.n 39R.p}
        {ENB m2 bot p39+0.255@t2 g42.n+0.25@bot g43@bot g48@bot g52.n+0.25@bot g53@bot}
        {WH t3 42R.p g40+0.14}
        {WH t1 g40+0.14 42R.n 44L.n}
        {WHB t2 40L.n 40L.p g41}
        {X t2 43R.p 44R.n}
        {S t1 g45+0.14 47R.n 48L.n}
        {S t3 47R.n 48R.p}
        {SS t3 45L.n 45R.p g47-0.05}
        {A t3 52R.p g50+0.14}
        {A t1 g50+0.14 52R.n 54L.n}
        {qa1 t3 53R.p 55L.p}
        {QC t2 48R.n 49R.p 50L.n g51}
        {QM t2 56R.n 56R.p 57L.n 57L.p g55}
        {SS m2 1.93 p46-0.2@t3 56L.n@t1 57R.p}
        {E t3 56L.p}
        {SS t3 57R.p}
        {xbc t2 58R.n 58R.p}
        {xbc m2 bot 58R.n g57@bot}
    }
}
