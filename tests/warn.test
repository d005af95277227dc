package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root benches detff_warn.sp]
set cells [file join $root tests cases sim warn_cell.sp]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] warn_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The bench with the stand-in cells of cell_file after its title line, run in
# a folder of its own. Delays are in ps. Returns the figures of kb_ddc_1 that
# it printed.
proc warn {name args} {
    set cell_file $::cells
    set values [dict create tce 40 tpq 200 tcd 150 tq1 250 tq2 250 rise_late 1 spread 0 \
        paper 0 wh_open 0 stuck -1 w_dead 0]
    foreach {key value} $args {
        if {$key eq "cells"} {
            set cell_file $value
            continue
        }
        if {![dict exists $values $key]} {error "no parameter $key"}
        dict set values $key $value
    }
    set line ".param"
    dict for {key value} $values {
        if {$key in {rise_late paper wh_open stuck w_dead}} {
            append line " $key=$value"
        } else {
            append line " $key=${value}p"
        }
    }
    set lines [split [read_text $::bench] \n]
    set deck [join [list [lindex $lines 0] $line [read_text $cell_file] {*}[lrange $lines 1 end]] \n]
    set folder [file join $::scratch $name]
    file mkdir $folder
    foreach {file text} [list deck.sp $deck .spiceinit "set num_threads=1\n"] {
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    catch {exec bash -c "cd [list $folder] && ngspice -b deck.sp > ngspice.out 2>&1"}
    set output [read_text [file join $folder ngspice.out]]
    if {![regexp -line {^qc_end\s+=} $output]} {
        error "$name: ngspice did not run the bench: [string range $output end-500 end]"
    }
    set figures [dict create]
    foreach text [split $output \n] {
        if {[regexp {^(tpqc_ns|qc_hold|qc_consecutive|qc_early_\w+) = (\S*)$} $text -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# The figures in a fixed order, none where one was not printed, and tpqc_ns
# as expected where it lies within 5 ps of it: each switch of the stand-in
# acts at a time step.
proc figures {figures {tpqc none}} {
    set result {}
    foreach key {tpqc_ns qc_hold qc_consecutive qc_early_same_misses qc_early_differs_misses} {
        if {![dict exists $figures $key]} {
            lappend result none
            continue
        }
        set value [dict get $figures $key]
        if {$key eq "tpqc_ns" && $tpqc ne "none" && [string is double -strict $value]
                && abs($value - $tpqc) <= 0.005} {
            set value $tpqc
        }
        lappend result $value
    }
    return $result
}

test warn-base {
    EN opens 150 ps after the falling edge and QC leaves 250 ps later, so it
    settles at 0.4 ns; the two early changes whose intended value is the one
    before are missed
} -body {
    figures [warn base] 0.4
} -result {0.4 1 1 2 0}

test warn-rise-late {
    QC rises 300 ps and falls 250 ps after EN, so the rises set tpqc
} -body {
    figures [warn rise_late tq2 300 rise_late 1] 0.45
} -result {0.45 1 1 2 0}

test warn-fall-late {
    QC falls 300 ps and rises 250 ps after EN, so the falls set tpqc
} -body {
    figures [warn fall_late tq2 300 rise_late 0] 0.45
} -result {0.45 1 1 2 0}

test warn-last-crossing {
    QC crosses 0.3, 0.45 and 0.6 ns after the falling edge for each change,
    and tpqc is the last of the three
} -body {
    figures [warn last_crossing tq1 150 tq2 150 spread 150] 0.6
} -result {0.6 1 1 2 0}

test warn-tpqc-past-limit {
    QC settles 0.92 ns after the falling edge, past the 0.9 ns of the row
} -body {
    figures [warn past_limit tq1 770 tq2 770] 0.92
} -result {0.92 1 1 2 0}

# QC must settle ahead of the next rising edge, 1.5 ns after the falling edge
test warn-settled-before-rise {
    QC settles 1.49 ns after the falling edge
} -body {
    figures [warn before_rise tq1 1340 tq2 1340] 1.49
} -result {1.49 1 1 2 0}

test warn-settled-after-rise {
    QC settles 1.51 ns after the falling edge, in the next high phase, so it
    is not held and the late changes are not corrected in time
} -body {
    figures [warn after_rise tq1 1360 tq2 1360] 1.51
} -result {1.51 0 0 2 1}

# the plan's formula
test warn-plan-r4 {
    QC = Q XOR WH with WH open while Cd is low, so a correction is lost at
    the next rising edge
} -body {
    lrange [figures [warn plan_r4 paper 1 wh_open 1]] 1 2
} -result {0 0}

test warn-plan-s2 {
    QC = Q XOR WH with WH open while EN is high: the second of two late
    changes in a row gives the stale value
} -body {
    lrange [figures [warn plan_s2 paper 1]] 1 2
} -result {0 0}

test warn-plan-s2-rise-fall {
    the formula only after late falls, so only D rising then falling late
    goes wrong
} -body {
    lrange [figures [warn plan_rise_fall paper 2]] 1 2
} -result {0 0}

test warn-plan-s2-fall-rise {
    the formula only after late rises, so only D falling then rising late
    goes wrong
} -body {
    lrange [figures [warn plan_fall_rise paper 3]] 1 2
} -result {0 0}

# a QC or W that measures nothing prints no passing figure
test warn-no-warning {
    W never rises, so QC follows Q, the late changes are not corrected, and
    the early changes are not counted
} -body {
    lrange [figures [warn no_warning w_dead 1]] 1 end
} -result {1 0 none none}

test warn-qc-low {
    QC stays at 0, so it never settles and its early figures count the
    changes whose intended value is 1
} -body {
    figures [warn qc_low stuck 0]
} -result {none 0 0 1 1}

test warn-qc-midway {
    QC stays at half VDD, which is no level
} -body {
    figures [warn qc_midway stuck 0.5]
} -result {none 0 0 2 1}

test warn-no-cell {
    no kb_ddc_1 among the cells stops ngspice and is an error
} -body {
    set text [read_text $cells]
    regsub {\.subckt kb_ddc_1 .*\.ends kb_ddc_1\n} $text {} text
    set path [file join $scratch no_ddc.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    warn no_cell cells $path
} -returnCodes error -match glob -result {no_cell: ngspice did not run the bench:*}

file delete -force $scratch
cleanupTests
