set held 0
foreach inst [[ord::get_db_block] getInsts] {
    if {[string match kb_* [[$inst getMaster] getName]]} {
        set_dont_touch [$inst getName]
        incr held
    }
}
puts "cts_hold: $held kb_ instances held again"
