kb::cell no_gate {
    ports {Y A VDD VSS}
    columns {
        {gate A p {VDD n1 0.5} n {VSS n1 0.5}}
        {p {VDD Y 0.5} n {VSS Y 0.5}}
    }
    wires {
        {A hi g0}
        {n1 lo 0R.n 0R.p}
        {Y hi 1R.n 1R.p}
    }
}
