set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach part {corners cells deck results liberty ngspice search flop} {
    source [file join $here $part.tcl]
}
source [file join $root layout lib lef.tcl]

proc fail {message} {
    puts stderr "char: $message"
    exit 1
}

proc netlist {cell} {
    set path [file join $::root build extracted $cell.spice]
    if {![file readable $path]} {fail "no extracted netlist $path (run signoff extract)"}
    return $path
}

lassign $argv command target
# one slew row of a flop's delay job, in a folder of its own under the job's
if {$command eq "row"} {
    set parts [file split $target]
    if {[llength $parts] != 3 || [llength $argv] != 3} {fail "usage: run.tcl row CORNER/CELL/ARC ROW"}
    lassign $parts corner cell arc
    set row [lindex $argv 2]
    if {[catch {char::cell $cell} description] || ![dict exists $description flop]
        || $arc ne [dict get $description flop clock]} {
        fail "$target is not the delay job of a flop"
    }
    set folder [file join $root build char $corner $cell $arc row_$row]
    if {[catch {char::clock_part $cell $corner [netlist $cell] $folder [list $row]} part]} {fail $part}
    char::write_text [file join $folder part.tcl] "$part\n"
    puts [format "%-16s %-22s %-8s %3d transients %7.1f s CPU %7.1f s wall" \
        $corner $cell "$arc row $row" [dict get $part transients] [dict get $part cpu_s] [dict get $part wall_s]]
    exit 0
}
if {$command eq "result"} {
    set parts [file split $target]
    if {[llength $parts] != 3} {fail "a result is CORNER/CELL/ARC, not $target"}
    lassign $parts corner cell arc
    set command [expr {$arc eq "leakage" ? "leakage" : "arc"}]
    if {$command eq "arc" && ![catch {char::cell $cell} description] && [dict exists $description flop]} {
        set command [expr {$arc eq [dict get $description flop clock] ? "clock" : "constraint"}]
    }
    set argv [list $command $corner $cell $arc]
}

switch -- $command {
    arc {
        lassign $argv - corner cell arc
        set folder [file join $root build char $corner $cell $arc]
        if {[catch {
            set spec [dict get [char::cell $cell] arcs $arc]
            set text [char::arc_deck $cell $arc $corner [netlist $cell]]
        } message]} {fail $message}
        if {[catch {char::simulate $folder $text} run]} {fail $run}
        lassign $run output cpu wall
        set deck [file join $folder deck.sp]
        set keys {}
        for {set i 0} {$i < 7} {incr i} {for {set j 0} {$j < 7} {incr j} {lappend keys "$i $j"}}
        if {[catch {
            set points [char::parse_output $deck $output point $keys [char::arc_fields $spec]]
            set figures [char::reduce_arc $deck $spec [char::corner $corner] $points]
        } message]} {fail $message}
        set transients [llength $keys]
    }
    clock {
        lassign $argv - corner cell arc
        set folder [file join $root build char $corner $cell $arc]
        # the rows written by "run.tcl row", which make runs as jobs of their own
        set parts {}
        for {set row 0} {$row < 7} {incr row} {
            set path [file join $folder row_$row part.tcl]
            if {[catch {char::read_result $path} part]} {
                fail "$part (run.tcl row $corner/$cell/$arc $row writes it)"
            }
            lappend parts $part
        }
        if {[catch {char::clock_figures $cell $corner $folder $parts} figures]} {fail $figures}
        set transients [dict get $figures transients]
        set cpu [dict get $figures cpu_s]
        set wall [dict get $figures wall_s]
    }
    constraint {
        lassign $argv - corner cell job
        set folder [file join $root build char $corner $cell $job]
        if {[catch {char::constraint_search $cell $job $corner [netlist $cell] $folder} figures]} {fail $figures}
        set transients [dict get $figures transients]
        set cpu [dict get $figures cpu_s]
        set wall [dict get $figures wall_s]
    }
    leakage {
        lassign $argv - corner cell
        set folder [file join $root build char $corner $cell leakage]
        if {[catch {
            set description [char::cell $cell]
            set flop [dict exists $description flop]
            if {$flop} {
                set text [char::flop_leakage_deck $cell $corner [netlist $cell]]
            } else {
                set text [char::leakage_deck $cell $corner [netlist $cell]]
            }
        } message]} {fail $message}
        if {[catch {char::simulate $folder $text} run]} {fail $run}
        lassign $run output cpu wall
        set deck [file join $folder deck.sp]
        set keys {}
        for {set k 0} {$k < [llength [dict get $description leakage]]} {incr k} {lappend keys $k}
        set fields supply
        foreach input [dict get $description inputs] {lappend fields in_[char::net $input]}
        dict for {pin spec} [dict get $description pins] {lappend fields [string tolower $pin]}
        if {$flop} {lappend fields {*}[char::flop_leakage_fields $description]}
        if {[catch {
            set points [char::parse_output $deck $output leakage $keys $fields]
            if {$flop} {char::check_leakage_nodes $deck $description [char::corner $corner] $points}
            set figures [dict create states [char::reduce_leakage $deck $description [char::corner $corner] $points]]
        } message]} {fail $message}
        set transients [expr {$flop ? [llength $keys] : 0}]
    }
    liberty {
        lassign $argv - corner lef out
        set cells [lrange $argv 4 end]
        if {[llength $cells] == 0} {fail "liberty: no cell given"}
        if {[catch {
            set sizes [lef_sizes [char::read_text $lef]]
            set library [file rootname [file tail $out]]
            set text [char::liberty $library $corner $sizes [file join $root build char $corner] $cells]
        } message]} {fail $message}
        char::write_text $out $text
        puts "wrote $out"
        exit 0
    }
    default {
        fail "usage: run.tcl result CORNER/CELL/ARC | row CORNER/CELL/ARC ROW | arc CORNER CELL ARC | clock CORNER CELL ARC | constraint CORNER CELL JOB | leakage CORNER CELL | liberty CORNER LEF OUT CELL..."
    }
}

dict set figures transients $transients
dict set figures cpu_s $cpu
dict set figures wall_s $wall
char::write_text [file join $folder result.tcl] "$figures\n"
puts [format "%-16s %-22s %-8s %3d transients %7.1f s CPU %7.1f s wall" \
    $corner $cell [file tail $folder] $transients $cpu $wall]
