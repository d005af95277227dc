kb::cell bad_terminal {
    ports {Y A VDD VSS}
    columns {
        {gate A p {VDD Y 0.5} n {VSS Y 0.5}}
    }
    wires {
        {A hi gate0}
        {Y lo 0R.n 0R.p}
    }
}
