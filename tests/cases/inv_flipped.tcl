kb::cell inv_flipped {
    ports {Y A VDD VSS}
    columns {
        {gate A p {Y VDD 0.5} n {Y VSS 0.5}}
    }
    wires {
        {A hi g0}
        {Y lo 0L.n 0L.p}
    }
}
