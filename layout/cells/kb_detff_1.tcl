kb::cell kb_detff_1 {
    ports {Q QB CLK D VDD VSS}
    inputs {D}
    nmos_top 1.12
    pmos_bottom 2.30
    tracks {bot 0.515 t1 1.34 t2 1.71 t3 2.08 top 3.26 pm 2.52 b1 0.865 m1 0.82 m2 1.23 m6 2.87}
    probes {E EB F FB C CB CE}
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
        {CB t2 10L.n 10L.p}
        {CLK t1 g10:11+0.12 -up}
        {CE t2 12L.n 12R.p}
        {C t1 g12+0.14 13L.n 13L.p}
        {C t3 13L.p g16.p g17.p}
        {CE t1 g16.n g17.n p15}
        {F t2 g15 g18}
        {C bot g2.n g3}
        {Q t2 20R.n 20R.p}
        {QI t2 g20:22+0.14}
        {K t2 22R.n 22R.p g23:24}
        {QB t2 24R.n 24R.p}
        {QI t1 23L.n}
        {QI t3 23L.p}
        {M m2 pm 3R.p@t3 5L.p@t2}
        {CB m2 top g2.p@top g4@top g7.p@top 10L.p g13+0.23@t2}
        {C m2 bot p2+0.27@bot g7.n@bot 13L.n@t1}
        {CE m3 m2 p12-0.19@t2 p15@t1}
        {F m3 m1 p1+0.3@t1 p18-0.255@t2}
        {E m3 m6 p9+0.14@t3 g14-0.02@t2 g19+0.05@t2}
        {QI m2 b1 16R.n 16R.p p21+0.2@t2 p23-0.37@t1 p23-0.37@t3}
    }
}
