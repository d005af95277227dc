# tclsh layout/outline_area.tcl LEF LIMITS ROW ...
#
# The sign-off command takes a row cell's CELL.area_um2 rows from the drawing's
# bounding box, NWell overhang and rails included, so the named rows are held
# here to the SIZE of the cell's MACRO instead.

proc fail {message} {
    puts stderr "outline_area: $message"
    exit 1
}

proc read_file {path} {
    if {![file readable $path]} {fail "cannot read $path"}
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

source [file join [file dirname [file normalize [info script]]] lib lef.tcl]

# the [[spec]] rows of a limits file, each a dict of its keys
proc spec_rows {text} {
    set rows {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {continue}
        if {[string match {\[*} $line]} {
            if {$inside} {lappend rows $row}
            set inside [expr {$line eq {[[spec]]}}]
            set row [dict create]
            continue
        }
        if {!$inside} {continue}
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            fail "line $number of the limits is not key = value: $line"
        }
        set value [string trim $value]
        if {[regexp {^"(.*)"$} $value -> inner]} {set value $inner}
        dict set row $key $value
    }
    if {$inside} {lappend rows $row}
    return $rows
}

lassign $argv lef limits
set wanted [lrange $argv 2 end]
if {$lef eq "" || $limits eq "" || [llength $wanted] == 0} {
    fail "usage: outline_area.tcl LEF LIMITS ROW ..."
}
if {[catch {lef_sizes [read_file $lef]} sizes]} {fail "$lef: $sizes"}
set rows [dict create]
foreach row [spec_rows [read_file $limits]] {
    if {[dict exists $row name]} {dict set rows [dict get $row name] $row}
}

set unmet 0
foreach name $wanted {
    if {![dict exists $rows $name]} {fail "the limits have no row $name"}
    set row [dict get $rows $name]
    if {![dict exists $row figure] || ![regexp {^(\S+)\.area_um2$} [dict get $row figure] -> cell]} {
        fail "row $name is not an area row"
    }
    if {![dict exists $sizes $cell]} {fail "row $name: $lef has no MACRO $cell"}
    lassign [dict get $sizes $cell] w h
    set area [expr {$w * $h}]
    set bounds {}
    set met 1
    foreach {key test} {min {$area >= $limit} max {$area <= $limit}} {
        if {![dict exists $row $key]} {continue}
        set limit [dict get $row $key]
        if {![string is double -strict $limit]} {fail "row $name: $key is not a number"}
        lappend bounds "$key $limit"
        if {![expr $test]} {set met 0}
    }
    if {[llength $bounds] == 0} {fail "row $name has no bound"}
    set verdict [expr {$met ? "met" : "UNMET"}]
    puts [format "%-12s %-10s outline %.2f x %.2f um = %.4f um2 (%s): %s" $name $cell $w $h $area [join $bounds ", "] $verdict]
    if {!$met} {incr unmet}
}
exit [expr {$unmet > 0}]
