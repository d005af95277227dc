# tclsh block/lib/slack.tcl NETLIST TOP SDC SPEF CORNER PENDING LIBERTY ...

# run under sta, which sources this file after setting argv
if {[info commands ::sta::find_timing_paths] ne ""} {
    lassign $argv netlist top sdc spef
    foreach liberty [lrange $argv 4 end] {read_liberty $liberty}
    read_verilog $netlist
    link_design $top
    read_sdc $sdc
    set_propagated_clock [all_clocks]
    read_spef $spef
    foreach {kind delay} {setup max hold min} {
        set worst {}
        foreach end [find_timing_paths -path_delay $delay -group_path_count 1 -endpoint_path_count 1] {
            if {$worst eq "" || [$end slack] < [$worst slack]} {set worst $end}
        }
        if {$worst ne ""} {
            puts [list worst $kind [$worst slack] [get_full_name [get_property $worst endpoint]]]
        }
        foreach end [find_timing_paths -path_delay $delay -slack_max 0 -group_path_count 1000 -endpoint_path_count 1] {
            puts [list miss $kind [$end slack] [get_full_name [get_property $end endpoint]]]
        }
    }
    puts done
    return
}

set tool slack
source [file join [file dirname [info script]] sta.tcl]

lassign $argv netlist top sdc spef corner pending
set libraries [lrange $argv 6 end]
if {[llength $libraries] == 0} {
    fail "usage: slack.tcl NETLIST TOP SDC SPEF CORNER PENDING LIBERTY ..."
}
readable [list $netlist $sdc $spef $pending {*}$libraries]

lassign [run_sta [info script] [file normalize $netlist] $top \
    [file normalize $sdc] [file normalize $spef] {*}[lmap path $libraries {file normalize $path}]] status output

set worst {}
set misses {setup {} hold {}}
set complaints {}
foreach record [sta_records $status $output {worst 4 miss 4}] {
    lassign $record kind check seconds endpoint
    if {$check ni {setup hold} || ![string is double -strict $seconds]} {
        lappend complaints "unparsed line from sta: $record"
    } elseif {$kind eq "worst"} {
        dict set worst $check [list $seconds $endpoint]
    } else {
        dict lappend misses $check [list $seconds $endpoint]
    }
}
foreach kind {setup hold} {
    if {![dict exists $worst $kind]} {lappend complaints "sta found no $kind path"}
}
if {[llength $complaints] > 0} {
    foreach complaint $complaints {puts stderr "slack: $complaint"}
    exit 1
}

# pending rows of this block, by key
set rows {}
set channel [open $pending]
foreach line [split [read $channel] \n] {
    if {[regexp {^(block:\S+)} $line -> key]} {lappend rows $key}
}
close $channel

# A negative slack stands only with its row on the pending list, and a row
# whose slack is met must go.
set unlisted 0
foreach kind {setup hold} {
    lassign [dict get $worst $kind] seconds endpoint
    set ns [expr {$seconds * 1e9}]
    set key "block:$top:${kind}_slack/$corner"
    puts [format "%s %s %.3f ns at %s" $corner $kind $ns $endpoint]
    foreach miss [lsort -real -index 0 [dict get $misses $kind]] {
        puts [format "%s %s miss %.3f ns at %s" $corner $kind [expr {[lindex $miss 0] * 1e9}] [lindex $miss 1]]
    }
    if {$ns < 0 && $key ni $rows} {
        puts "negative $kind slack at $corner is not on $pending as $key"
        incr unlisted
    } elseif {$ns >= 0 && $key in $rows} {
        puts "$key is on $pending, but the $kind slack at $corner is met"
        incr unlisted
    }
}
exit [expr {$unlisted > 0}]
