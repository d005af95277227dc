kb::cell outer_pads {
    ports {Y Z A B VDD VSS}
    nmos_top 1.12
    pmos_bottom 2.30
    tracks {bot 0.515 mid 1.71 top 3.26 high 3.0}
    columns {
        {pgate A ngate B p {VDD Y 0.74} n {Z Y 0.38}}
        {gate A p {Y VDD 0.44} space 0.45}
    }
    wires {
        {A top g0.p+0.2 -right}
        {B bot g0.n -right}
        {Y mid 0R.n 0R.p}
        {Z mid 0L.n}
        {A m3 high g0.p+0.3@top g1@mid}
    }
}
