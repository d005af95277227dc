kb::cell shared_pitch {
    ports {Y A B VDD VSS}
    columns {
        {gate A x 0.6 p {VDD Y 0.5} n {VSS m 0.5}}
        {gate B x 1.11 p {Y VDD 0.5} n {m Y 0.5}}
    }
    wires {
        {A hi g0}
        {B hi g1}
        {Y lo 0R.p 1R.n}
    }
}
