kb::cell narrow {
    ports {Y A VDD VSS}
    columns {
        {gate A p {VDD Y 0.5} n {VSS Y 0.14}}
    }
    wires {
        {A hi g0}
        {Y lo 0R.n 0R.p}
    }
}
