kb::cell unwired_gate {
    ports {X A VDD VSS}
    columns {
        {gate A p {n1 VDD 0.5} n {n1 VSS 0.5}}
        {gate n1 p {VDD X 0.5} n {VSS X 0.5}}
    }
    wires {
        {A hi g0}
        {n1 lo 0L.n 0L.p}
        {X hi 1R.n 1R.p}
    }
}
