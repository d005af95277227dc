kb::cell kb_cdly_1 {
    ports {X A VDD VSS}
    pmos_bottom 2.18
    columns {
        {gate A  p {n1 VDD 0.42} n {n1 VSS 0.42}}
        {gate n1 p {VDD n2 1.0 0.30} n {VSS n2 0.42 0.30} space 0.02}
        {gate n2 p {VDD n3 1.0 0.30} n {VSS n3 0.42 0.30}}
        {gate n3 p {VDD X 1.12} n {VSS X 0.74}}
    }
    wires {
        {A  hi g0+0.135 -right}
        {n1 lo 0L.n 0L.p g1-0.06}
        {n2 hi 1R.n 1R.p g2-0.06}
        {n3 lo 2R.n 2R.p g3-0.14}
        {X  hi 3R.n 3R.p}
    }
}
