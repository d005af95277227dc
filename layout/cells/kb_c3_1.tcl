kb::cell kb_c3_1 {
    ports {Y A B C VDD VSS}
    columns {
        {gate A p {VDD p1 1.12} n {VSS n1 0.74}}
        {gate B p {p1 p2 1.12} n {n1 n2 0.74}}
        {gate C p {p2 yb 1.12} n {n2 yb 0.74}}
        {gate Y p {yb pk 0.15} n {yb nk 0.15} space 0.035}
        {gate Y p {pk VDD 0.15} n {nk VSS 0.15}}
        {gate yb p {VDD Y 1.12} n {VSS Y 0.74}}
    }
    wires {
        {A hi g0-0.1}
        {B hi g1-0.1}
        {C hi g2-0.1}
        {yb lo 3L.n 3L.p g5-0.14}
        {Y hi g3:4 5R.n 5R.p}
    }
}
