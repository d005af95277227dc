set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach part {corners results liberty ngspice} {
    source [file join $here $part.tcl]
}

if {[llength $argv] < 2} {
    puts stderr "cost: usage: cost.tcl \"CELL ...\" CORNER ..."
    exit 1
}
set cells [lindex $argv 0]
puts [format "%-16s %-12s %5s %10s %10s %9s %12s" corner cell decks transients "CPU s" "wall s" "CPU s each"]
set total_transients 0
set total_cpu 0.0
set deck_lines {}
foreach corner [lrange $argv 1 end] {
    foreach cell $cells {
        set decks [glob -nocomplain -directory [file join $root build char $corner $cell] -types d *]
        if {[llength $decks] == 0} {
            puts stderr "cost: no results of $cell at $corner"
            exit 1
        }
        set transients 0
        set cpu 0.0
        set wall 0.0
        foreach deck $decks {
            if {[catch {char::read_result [file join $deck result.tcl]} result]} {
                puts stderr "cost: $result"
                exit 1
            }
            incr transients [dict get $result transients]
            set cpu [expr {$cpu + [dict get $result cpu_s]}]
            set wall [expr {$wall + [dict get $result wall_s]}]
            set each -
            if {[dict get $result transients] > 0} {
                set each [format %.3f [expr {[dict get $result cpu_s] / [dict get $result transients]}]]
            }
            lappend deck_lines [format "%-16s %-12s %-12s %10d %10.1f %9.1f %12s" $corner $cell [file tail $deck] \
                [dict get $result transients] [dict get $result cpu_s] [dict get $result wall_s] $each]
        }
        set each -
        if {$transients > 0} {set each [format %.3f [expr {$cpu / $transients}]]}
        puts [format "%-16s %-12s %5d %10d %10.1f %9.1f %12s" $corner $cell [llength $decks] $transients $cpu $wall $each]
        incr total_transients $transients
        set total_cpu [expr {$total_cpu + $cpu}]
    }
}
puts [format "total: %d transients, %.2f core minutes" $total_transients [expr {$total_cpu / 60.0}]]
puts [format "%-16s %-12s %-12s %10s %10s %9s %12s" corner cell deck transients "CPU s" "wall s" "CPU s each"]
puts [join [lsort $deck_lines] \n]

# cost of one flop transient of 10 ns at the slow corner, at two time steps:
# one deck runs it once and another six times, so model loading drops out
set corner slow_1p08V_125C
set half [expr {[dict get [char::corner $corner] vdd] / 2.0}]
set netlist [file join $root build extracted sg13g2_dfrbp_1.spice]
if {![file readable $netlist]} {
    puts stderr "cost: no extracted netlist $netlist"
    exit 1
}
set lines [lrange [split [string trimright [char::read_text [file join $here flop_transient.sp]] \n] \n] 0 end-1]
foreach step {0.005 0.01} {
    set seconds {}
    foreach count {1 6} {
        set deck [list [lindex $lines 0] {*}[char::model_lines $corner] \
            ".param vdd=[dict get [char::corner $corner] vdd]" ".include $netlist" {*}[lrange $lines 1 end] \
            .control]
        set keys {}
        for {set k 0} {$k < $count} {incr k} {
            lappend deck reset "tran 10p 10n 0 ${step}n" \
                "meas tran clk_to_q trig v(clk) val=$half rise=1 targ v(q) val=$half rise=1" \
                "echo \"kbchar flop $k clk_to_q=\$&clk_to_q\""
            lappend keys $k
        }
        lappend deck .endc .end
        set folder [file join $root build char cost flop_${step}_$count]
        if {[catch {
            lassign [char::simulate $folder [join $deck \n]\n] output cpu wall
            set values [char::parse_output [file join $folder deck.sp] $output flop $keys clk_to_q]
        } message]} {
            puts stderr "cost: $message"
            exit 1
        }
        lappend seconds $cpu
    }
    lassign $seconds once six
    puts [format "sg13g2_dfrbp_1 at %s, 10 ns, largest step %.0f ps: %.2f s CPU a transient (%.2f s once, %.2f s six times), CLK to Q %.1f ps" \
        $corner [expr {$step * 1000}] [expr {($six - $once) / 5.0}] $once $six [expr {[dict get $values 0 clk_to_q] * 1e12}]]
}
