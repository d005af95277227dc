kb::cell bad_offset {
    ports {Y A VDD VSS}
    columns {
        {gate A p {VDD Y 0.5} n {VSS Y 0.5}}
    }
    wires {
        {A hi g0+0.1.2}
        {Y lo 0R.n 0R.p}
    }
}
