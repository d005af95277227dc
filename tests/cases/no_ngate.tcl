kb::cell no_ngate {
    ports {Y A VDD VSS}
    columns {
        {pgate A p {VDD Y 0.5} n {VSS Y 0.5}}
    }
    wires {
        {A hi g0.p}
        {Y lo 0R.n 0R.p}
    }
}
