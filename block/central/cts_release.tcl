# Clock tree synthesis must move the CLK pin of every clock sink onto its
# tree, which a dont_touch instance refuses, so the kb_ flip-flops are let
# go for this stage alone. Repair removes buffers, never flip-flops, and the
# delay cells stay held.
source [file join [file dirname [info script]] kb_cells.tcl]
set released 0
foreach inst [kb_instances] {
    if {[$inst findITerm CLK] ne "NULL"} {
        unset_dont_touch [$inst getName]
        incr released
    }
}
puts "cts_release: $released kb_ clock sinks released"
