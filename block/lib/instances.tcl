# tclsh block/lib/instances.tcl STRUCTURAL ROUTED TOP LIBERTY ...

# run under sta, which sources this file after setting argv
if {[info commands ::sta::find_timing_paths] ne ""} {
    lassign $argv netlist top
    foreach liberty [lrange $argv 2 end] {read_liberty $liberty}
    read_verilog $netlist
    link_design $top
    foreach instance [get_cells -hierarchical *] {
        if {[get_property $instance is_hierarchical]} {continue}
        puts [list instance [get_full_name $instance] [get_property $instance ref_name]]
    }
    puts done
    return
}

set tool instances
source [file join [file dirname [info script]] sta.tcl]

# leaf instance name to cell, for one netlist
proc instances {netlist top libraries} {
    lassign [run_sta [info script] [file normalize $netlist] $top {*}$libraries] status output
    set found {}
    foreach record [sta_records $status $output {instance 3} "$netlist: "] {
        dict set found [lindex $record 1] [lindex $record 2]
    }
    return $found
}

lassign $argv structural routed top
set libraries [lrange $argv 3 end]
if {$top eq "" || [llength $libraries] == 0} {
    fail "usage: instances.tcl STRUCTURAL ROUTED TOP LIBERTY ..."
}
readable [list $structural $routed {*}$libraries]
set libraries [lmap path $libraries {file normalize $path}]

set before [instances $structural $top $libraries]
set after [instances $routed $top $libraries]

# every kb_ instance under its name and cell
set kept 0
set lost 0
dict for {name cell} $before {
    if {![string match kb_* $cell]} {continue}
    if {![dict exists $after $name]} {
        puts "missing: $name ($cell)"
        incr lost
    } elseif {[dict get $after $name] ne $cell} {
        puts "changed: $name is $cell in $structural and [dict get $after $name] in $routed"
        incr lost
    } else {
        incr kept
    }
}
if {$kept + $lost == 0} {fail "$structural has no kb_ instance"}
if {$lost > 0} {
    puts "$lost of [expr {$kept + $lost}] kb_ instances of $structural are missing or changed in $routed"
    exit 1
}
puts "$kept kb_ instances of $structural found in $routed with the same name and cell"
