kb::cell m2_overlap {
    ports {Y A VDD VSS}
    columns {
        {gate A p {VDD Y 0.5} n {VSS Y 0.5}}
    }
    wires {
        {A hi g0}
        {Y lo 0R.n 0R.p}
        {Y m2 2.9 0R.p 0R.n@lo}
        {A m2 2.9 g0-0.3@hi g0+0.7@hi}
    }
}
