kb::cell narrowest {
    ports {Y A VDD VSS}
    columns {
        {gate A p {VDD Y 0.15} n {VSS Y 0.15}}
    }
    wires {
        {A hi g0}
        {Y lo 0R.n 0R.p}
    }
}
