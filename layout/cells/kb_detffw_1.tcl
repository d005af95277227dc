kb::cell kb_detffw_1 {
    ports {Q QB W CLK D VDD VSS}
    inputs {D}
    nmos_top 1.12
    pmos_bottom 2.30
    tracks {bot 0.515 t1 1.34 t2 1.71 t3 2.08 top 3.26 pm 2.52 b1 0.865 m1 0.82 m2 1.23 m6 2.87}
    probes {E EB F FB X Cd C CB CE}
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
        {gate XB  p {VDD X 0.44} n {VSS X 0.44} space 0.44}
        {gate CE  p {VDD Cd 0.44} n {VSS Cd 0.44}}
        {gate XB  p {VDD wp1 1.00} n {VSS W 0.42}}
        {gate Cd  p {wp1 wp2 1.00} n {W VSS 0.42}}
        {gate CLK p {wp2 W 1.00} n {VSS W 0.42} space 0.44}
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
        {CLK m2 t1 p20+0.33@t1 g19-0.22@t2}
        {fbw t2 14L.n 14L.p g12}
        {F m3 m1 p1+0.3@t1 g11+0.02@t1 g14+0.22@t1 p28-0.255@t2}
        {CB t2 20L.n 20L.p}
        {CLK t1 g20:21+0.12 -up}
        {CE t2 22L.n 22R.p}
        {C t1 g22+0.14 23L.n 23L.p}
        {C t3 23L.p g26.p g27.p}
        {CE t1 g26.n g27.n p25}
        {F t2 g25 g28}
        {C bot g2.n g3}
        {Q t2 30R.n 30R.p}
        {QI t2 g30:32+0.14}
        {K t2 32R.n 32R.p g33:34}
        {QB t2 34R.n 34R.p}
        {QI t1 33L.n}
        {QI t3 33L.p}
        {M m2 pm 3R.p@t3 5L.p@t2}
        {CB m2 top g2.p@top g4@top g7.p@top 20L.p g23+0.23@t2}
        {C m2 bot p2+0.27@bot g7.n@bot 23L.n@t1}
        {CE m3 m2 g16-0.22@t1 p22-0.19@t2 p25@t1}
        {E m3 m6 p9+0.14@t3 g13@t1 g24-0.02@t2 g29+0.05@t2}
        {QI m2 b1 26R.n 26R.p p31+0.2@t2 p33-0.37@t1 p33-0.37@t3}
    }
}
