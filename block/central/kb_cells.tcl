proc kb_instances {} {
    set found {}
    foreach inst [[ord::get_db_block] getInsts] {
        if {[string match kb_* [[$inst getMaster] getName]]} {lappend found $inst}
    }
    return $found
}

proc hold_kb_instances {stage} {
    set held [kb_instances]
    if {[llength $held] == 0} {error "$stage: the netlist holds no kb_ instance"}
    foreach inst $held {set_dont_touch [$inst getName]}
    puts "$stage: [llength $held] kb_ instances held"
}
