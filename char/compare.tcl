set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here corners.tcl]
source [file join $here results.tcl]
source [file join $here liberty.tcl]

# grid points shown: the second slew with the second and the sixth load
set points {{1 1} {1 5}}
set cells {sg13g2_dlygate4sd1_1 kb_cdly_1 kb_cdly_2}

if {[llength $argv] == 0} {
    puts stderr "compare: usage: compare.tcl CORNER ..."
    exit 1
}
puts [format "%-16s %-21s %7s %7s %9s %9s %9s %7s %7s" corner cell "slew ns" "load pF" \
    "rise ns" "fall ns" "energy fJ" "delay x" "energy x"]
foreach corner $argv {
    foreach point $points {
        lassign $point i j
        set k [expr {7 * $i + $j}]
        set reference {}
        foreach cell $cells {
            if {[catch {char::read_result [file join $root build char $corner $cell A result.tcl]} result]} {
                puts stderr "compare: $result"
                exit 1
            }
            set tables [dict get $result tables]
            set rise [lindex [dict get $tables delay_rise] $k]
            set fall [lindex [dict get $tables delay_fall] $k]
            set energy [expr {1000 * ([lindex [dict get $tables energy_rise] $k] + [lindex [dict get $tables energy_fall] $k])}]
            set delay [expr {($rise + $fall) / 2.0}]
            if {$reference eq ""} {set reference [list $delay $energy]}
            puts [format "%-16s %-21s %7.4f %7.4f %9.4f %9.4f %9.2f %7.2f %7.2f" $corner $cell \
                [lindex $char::slews $i] [lindex $char::loads $j] $rise $fall $energy \
                [expr {$delay / [lindex $reference 0]}] [expr {$energy / [lindex $reference 1]}]]
        }
    }
}
