# tclsh block/lib/launch.tcl NETLIST TOP SDC LIBERTY ...

set detff_cells {kb_detff_1 kb_detffw_1 kb_ddc_1}

# a D pin with this many paths fails, because sta lists no more
set path_limit 1000

# run under sta, which sources this file after setting argv
if {[info commands ::sta::find_timing_paths] ne ""} {
    package require json
    lassign $argv netlist top sdc
    foreach liberty [lrange $argv 3 end] {read_liberty $liberty}
    read_verilog $netlist
    link_design $top
    read_sdc $sdc
    set clocks [all_clocks]
    set inputs [all_inputs]

    foreach cell [get_cells -hierarchical *] {
        set ref [get_property $cell ref_name]
        if {$ref ni $detff_cells} {continue}
        foreach pin [get_pins -of_objects $cell] {
            if {[get_property $pin lib_pin_name] ne "D"} {continue}
            set d_pin [get_full_name $pin]
            puts [list detff $d_pin $ref]

            # every constrained path, then those launched at each clock edge
            set all [find_timing_paths -to $pin -path_delay max \
                -group_path_count $path_limit -endpoint_path_count $path_limit]
            puts [list count $d_pin [llength $all]]
            foreach edge {rise fall} {
                if {[llength $clocks] == 0} {continue}
                set ends [find_timing_paths -to $pin -path_delay max -${edge}_from $clocks \
                    -group_path_count $path_limit -endpoint_path_count $path_limit]
                foreach end $ends {
                    set capture [$end target_clk_edge]
                    puts [list path $d_pin $edge [get_full_name [get_property $end startpoint]] \
                        [get_name [get_property $end startpoint_clock]] \
                        [get_name [$capture clock]] [$capture transition]]
                }
                if {[llength $ends] == 0} {continue}

                # the launching edge of the worst of them, as report_checks gives it
                sta::redirect_string_begin
                set failed [catch {
                    report_checks -to $pin -path_delay max -${edge}_from $clocks -format json
                } message]
                set text [sta::redirect_string_end]
                if {$failed} {error $message}
                set reported [lmap check [dict get [json::json2dict $text] checks] {
                    dict get $check source_clock_edge
                }]
                puts [list reported $d_pin $edge $reported]
            }

            # ports without an input delay reach D unclocked
            foreach port $inputs {
                foreach end [find_timing_paths -to $pin -path_delay max -unconstrained -from $port] {
                    if {[$end is_unconstrained]} {puts [list unclocked $d_pin [get_full_name $port]]}
                }
            }
        }
    }
    puts done
    return
}

set tool launch
source [file join [file dirname [info script]] sta.tcl]

lassign $argv netlist top sdc
set libraries [lrange $argv 3 end]
if {$sdc eq "" || [llength $libraries] == 0} {
    fail "usage: launch.tcl NETLIST TOP SDC LIBERTY ..."
}
readable [list $netlist $sdc {*}$libraries]

lassign [run_sta [info script] [file normalize $netlist] $top [file normalize $sdc] \
    {*}[lmap path $libraries {file normalize $path}]] status output

# sta's records by kind
set pins {}
set cells {}
set count {}
set paths {}
set reported {}
set unclocked {}
set shapes {detff 3 count 3 path 7 reported 4 unclocked 3}
foreach record [sta_records $status $output $shapes] {
    set fields [lassign $record kind d_pin]
    switch -- $kind {
        detff {lappend pins $d_pin; dict set cells $d_pin [lindex $fields 0]}
        count {dict set count $d_pin [lindex $fields 0]}
        path {dict lappend paths $d_pin $fields}
        reported {dict set reported $d_pin [lindex $fields 0] [lindex $fields 1]}
        unclocked {dict lappend unclocked $d_pin [lindex $fields 0]}
    }
}
if {[llength $pins] == 0} {fail "$netlist has no instance of [join $detff_cells {, }]"}

proc note {problem} {
    upvar problems problems
    if {$problem ni $problems} {lappend problems $problem}
}

# one verdict a D pin
set broken 0
foreach d_pin $pins {
    set problems {}
    set starts {}
    set total [dict get $count $d_pin]
    set found [expr {[dict exists $paths $d_pin] ? [dict get $paths $d_pin] : {}}]
    if {$total >= $path_limit} {
        note "$d_pin: $path_limit or more paths, too many to read them all"
    } elseif {$total == 0} {
        note "$d_pin: no constrained path"
    } elseif {[llength $found] != $total} {
        note "$d_pin: [llength $found] of $total paths launched at a rising or falling clock edge"
    }

    foreach entry $found {
        lassign $entry edge start source target capture
        if {$edge eq "rise"} {
            note "$d_pin: launched at the rising edge of $source by $start"
        } elseif {$source ne $target} {
            note "$d_pin: launched by clock $source but captured by clock $target, from $start"
        } elseif {$capture ne "^"} {
            note "$d_pin: captured at the falling edge of $target (CLK inverted), from $start"
        } elseif {$start ni $starts} {
            lappend starts $start
        }

        # the filter and report_checks must name the same edge
        if {![dict exists $reported $d_pin $edge]} {
            note "$d_pin: report_checks gives no path for the $edge edge"
        } elseif {[lsort -unique [dict get $reported $d_pin $edge]] ne $edge} {
            note "$d_pin: report_checks gives [dict get $reported $d_pin $edge] for paths launched at the $edge edge"
        }
    }

    if {[dict exists $unclocked $d_pin]} {
        foreach port [dict get $unclocked $d_pin] {
            note "$d_pin: the path from input $port is launched by no clock"
        }
    }

    if {[llength $problems] > 0} {
        foreach problem $problems {puts $problem}
        incr broken
        continue
    }
    set clock [lindex $found 0 2]
    puts "$d_pin ([dict get $cells $d_pin]): $total paths, all launched at the falling edge of $clock by [join $starts {, }]"
}
exit [expr {$broken > 0}]
