kb::cell diffusion_break {
    ports {Y Z A B VDD VSS}
    columns {
        {gate A x 0.6 p {VDD Y 0.5} n {VSS Y 0.5}}
        {gate B x 1.62 p {VDD Z 0.5} n {VSS Z 0.5}}
    }
    wires {
        {A hi g0}
        {B hi g1}
        {Y lo 0R.n 0R.p}
        {Z lo 1R.n 1R.p}
    }
}
