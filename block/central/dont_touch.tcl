# Power pins are joined first, because global_connect skips a dont_touch
# instance.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set held 0
foreach inst [[ord::get_db_block] getInsts] {
    if {[string match kb_* [[$inst getMaster] getName]]} {
        set_dont_touch [$inst getName]
        incr held
    }
}
if {$held == 0} {
    error "dont_touch: the netlist holds no kb_ instance"
}
puts "dont_touch: $held kb_ instances held"
