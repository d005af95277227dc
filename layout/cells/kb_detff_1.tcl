kb::cell kb_detff_1 {
    ports {Q QB CLK D VDD VSS}
    inputs {D}
    nmos_top 0.90
    pmos_bottom 2.80
    tracks {t1 1.12 t2 1.485 t3 1.85 t4 2.215 t5 2.58 low 0.66 high 3.12}
    probes {E EB F FB C CB CE CEB}
    columns {
        {gate CE  p {CEB VDD 0.50} n {CEB VSS 0.42}}
        {gate CLK p {VDD ce1 0.50} n {VSS CE 0.42}}
        {gate C   p {ce1 CE 0.50} n {CE VSS 0.42}}
        {gate CLK p {VDD CB 0.50} n {VSS CB 0.42}}
        {gate CB  p {VDD C 0.50} n {VSS C 0.42} space 0.1}
        {gate F   p {FB VDD 0.50} n {FB VSS 0.42}}
        {gate FB  p {VDD F 0.15 0.30} n {VSS F 0.15 0.30} space 0.1}
        {pgate CB ngate C p {F D 0.42} n {F D 0.42}}
        {pgate C ngate CB p {D M 0.42} n {D M 0.42} space 0.5}
        {gate MB  p {M VDD 0.15 0.30} n {M VSS 0.15 0.30} space 0.65}
        {gate M   p {VDD MB 0.50} n {VSS MB 0.42} space 0.1}
        {pgate CB ngate C p {MB EB 0.42} n {MB EB 0.42}}
        {gate E   p {EB VDD 0.15 0.30} n {EB VSS 0.15 0.30} space 0.14}
        {gate EB  p {VDD E 0.50} n {VSS E 0.42} space 0.15}
        {gate E   p {VDD p1 0.50} n {VSS n1 0.42}}
        {gate F   p {p1 p2 0.50} n {n1 n2 0.42}}
        {pgate CEB ngate CE p {p2 QI 0.50} n {n2 QI 0.42}}
        {gate K   p {QI VDD 0.15 0.60} n {QI VSS 0.15 0.60}}
        {gate QI  p {VDD K 0.42} n {VSS K 0.42} space 0.1}
        {gate QI  p {Q VDD 0.50} n {Q VSS 0.42}}
        {gate K   p {VDD QB 0.50} n {VSS QB 0.42} space 0.15}
    }
    wires {
        {CE t2 1R.n g0}
        {CE t4 2R.p g0}
        {CLK t3 g1 g3}
        {C t2 4R.n 4R.p g2+0.15}
        {CB t1 3R.n g4-0.15}
        {CB t5 3R.p g4-0.15}
        {F t1 6R.n g5+0.2}
        {F t5 6R.p g5+0.2}
        {F t3 g5 g15-0.1}
        {D t1 8L.n p7+0.545}
        {D t5 8L.p}
        {M t1 8R.n g10-0.2}
        {M t5 8R.p g10-0.2}
        {EB t1 11R.n g13-0.2}
        {EB t5 11R.p g13-0.2}
        {QI t1 16R.n g18-0.2}
        {QI t5 16R.p g18-0.2}
        {Q t3 19L.n 19L.p}
        {QB t3 20R.n 20R.p}
        {C m2 low 4R.n@t2 g7.n+0.25@t2 g11.n+0.25@t2 g8.p+0.75@t4}
        {CB m2 high 3R.p g7.p+0.25@t4 g11.p+0.25@t4 g8.n+0.25@t2}
        {CE m3 t1 p1-0.2@t2 g16.n@t2}
        {CEB m3 t5 0L.p 0L.n@t1 g16.p@t4}
        {D m2 t1 8L.n@t1 8L.p@t5}
        {FB m2 t4 5L.p@t5 5L.n@t2 g6@t4}
        {MB m2 t2 10R.p@t5 10R.n@t1 g9@t2}
        {E m2 t4 13R.p@t5 13R.n@t1 g12+0.1@t4 g14-0.2@t4}
        {K t2 18R.n g17}
        {K m2 t3 18R.p@t5 g17@t3 g20-0.25@t3}
        {QI m2 t1 p17@t1 g19+0.25@t1}
    }
}
