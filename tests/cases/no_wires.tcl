kb::cell no_wires {
    ports {Y A VDD VSS}
    columns {
        {gate A p {VDD Y 0.5} n {VSS Y 0.5}}
    }
}
