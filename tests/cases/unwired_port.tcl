kb::cell unwired_port {
    ports {Y A VDD VSS}
    columns {
        {gate A p {VDD Y 0.5} n {VSS Y 0.5}}
    }
    wires {
        {Y lo 0R.n 0R.p}
    }
}
