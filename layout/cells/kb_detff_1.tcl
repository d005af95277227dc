kb::cell kb_detff_1 {
    ports {Q QB CLK D VDD VSS}
    inputs {D}
    nmos_top 1.12
    pmos_bottom 2.30
    tracks {bot 0.52 t1 1.34 t2 1.71 t3 2.08 top 3.26 pm 2.52 b1 0.865 m1 0.82 m2 1.23 m6 2.87}
    probes {E EB F FB C CB CE}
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
        {F t1 g0+0.14 2R.n 4L.n 4L.p}
        {fk1 t3 1R.p 3L.p}
        {D t1 4R.n 6L.n 4R.p}
        {M t2 7L.n 7L.p g9-0.14}
        {MB t3 9R.n 9R.p g8-0.03}
        {EB t1 10R.n 10R.p g12-0.14}
        {E t3 g11+0.03 12R.n 12R.p}
        {CB t2 13L.n 13L.p}
        {CLK t1 g13:14+0.12 -up}
        {CE t2 15L.n 15R.p}
        {C t1 g15+0.14 16L.n 16L.p}
        {C t3 16L.p g19.p g20.p}
        {CE t1 g19.n g20.n p18}
        {F t2 g18 g21}
        {C bot g3 g4.n g5}
        {Q t2 23R.n 23R.p}
        {Q t3 23R.p p23+0.54}
        {QI t2 g23:25+0.14}
        {K t2 25R.n 25R.p g26:27}
        {QB t2 27R.n 27R.p}
        {QI t1 26L.n}
        {QI t3 26L.p}
        {M m2 pm 5R.p@t3 7L.p@t2}
        {CB m2 top g2@top g4.p@top g6@top g7.p+0.05@top g10.p@top 13L.p g16+0.23@t2}
        {C m2 bot p4+0.27@bot g7.n+0.195@t1 g10.n@bot 16L.n@t1}
        {CE m3 m2 p15-0.19@t2 p18@t1}
        {F m3 m1 p1+0.3@t1 p21-0.255@t2}
        {E m3 m6 p12+0.14@t3 g17-0.02@t2 g22+0.05@t2}
        {QI m2 b1 19R.n 19R.p p24+0.2@t2 p26-0.37@t1 p26-0.37@t3}
    }
}
