kb::cell track_word {
    ports {Y A VDD VSS}
    tracks {mid centre}
    columns {
        {gate A p {VDD Y 0.5} n {VSS Y 0.5}}
    }
    wires {
        {A mid g0}
        {Y lo 0R.n 0R.p}
    }
}
