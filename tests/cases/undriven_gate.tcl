kb::cell undriven_gate {
    ports {Y A VDD VSS}
    columns {
        {gate A p {VDD Y 0.5} n {VSS m 0.5}}
        {gate en p {Y VDD 0.5} n {m Y 0.5}}
    }
    wires {
        {A hi g0}
        {Y lo 0R.p 1R.n}
    }
}
