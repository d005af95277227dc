kb::cell m2_buf {
    ports {X A VDD VSS}
    columns {
        {gate A p {n1 VDD 0.5} n {n1 VSS 0.5}}
        {gate n1 p {VDD X 0.5} n {VSS X 0.5} space 0.44}
    }
    wires {
        {A hi g0}
        {n1 lo 0L.n}
        {X hi 1R.n 1R.p}
        {n1 m2 2.9 0L.p p0-0.255@lo g1-0.25@lo}
    }
}
