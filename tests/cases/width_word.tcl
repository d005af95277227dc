kb::cell width_word {
    ports {Y A VDD VSS}
    columns {
        {gate A p {VDD Y wide} n {VSS Y 0.5}}
    }
    wires {
        {A hi g0}
        {Y lo 0R.n 0R.p}
    }
}
