package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root benches detff_pulse.sp]
set cell [file join $root tests cases sim pulse_cell.sp]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pulse_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The bench with the stand-in cell after its title line, run in a folder of
# its own. Delays are in ps, and mshut and close, the CLK levels at which
# the master and F's latch shut, are fractions of VDD. Returns the figures
# that it printed, and under misses the pulses that it listed as
# misclassified.
proc pulse {name args} {
    set values [dict create mrise 20.5 mfall 20.5 mshut 0.25 frise 5 ffall 5 ftau 0 close 0.1 slave 150.7 \
        keep_efb 1 keep_ebf 1 stuck 0]
    foreach {key value} $args {
        if {![dict exists $values $key]} {error "no parameter $key"}
        dict set values $key $value
    }
    set line ".param rise_first=[expr {[dict get $values frise] <= [dict get $values ffall]}]"
    append line " m_rise_first=[expr {[dict get $values mrise] <= [dict get $values mfall]}]"
    dict for {key value} $values {
        switch -- $key {
            close - mshut {append line " $key=[expr {$value * 1.2}]"}
            mrise - mfall - frise - ffall - ftau - slave {append line " $key=${value}p"}
            default {append line " $key=$value"}
        }
    }
    set lines [split [read_text $::bench] \n]
    set deck [join [list [lindex $lines 0] $line [read_text $::cell] {*}[lrange $lines 1 end]] \n]
    set folder [file join $::scratch $name]
    file mkdir $folder
    foreach {file text} [list deck.sp $deck .spiceinit "set num_threads=1\n"] {
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    catch {exec bash -c "cd [list $folder] && ngspice -b deck.sp > ngspice.out 2>&1"}
    set output [read_text [file join $folder ngspice.out]]
    if {![regexp -line {^search 1:} $output]} {
        error "$name: ngspice did not run the bench: [string range $output end-500 end]"
    }
    set figures [dict create misses {}]
    foreach text [split $output \n] {
        if {[regexp {^(\w+) = (\S*)$} $text -> key value]} {dict set figures $key $value}
        if {[regexp {^misclassified: (high|low) pulse (\d+),} $text -> sign index]} {
            dict lappend figures misses "$sign $index"
        }
    }
    return $figures
}

# The named figures, each rounded to the digits given or none where it was
# not printed, and the listed misses.
proc figures {figures keys} {
    set result {}
    foreach {key digits} $keys {
        if {![dict exists $figures $key]} {
            lappend result none
        } elseif {$digits eq "list"} {
            lappend result [dict get $figures $key]
        } else {
            set value [dict get $figures $key]
            if {[string is double -strict $value]} {
                lappend result [format %.${digits}f $value]
            } else {
                lappend result "garbled $value"
            }
        }
    }
    return $result
}

proc summary {figures} {
    figures $figures {misclassified 0 early_return_w 2 early_held_w 2 misses list}
}

# The early return cases in which W rose past half VDD, as event and offset
# index (event 0 takes D up, event 1 down).
proc early_returns {name} {
    set output [read_text [file join $::scratch $name ngspice.out]]
    set result {}
    set index 0
    foreach text [split $output \n] {
        if {[regexp {^early return (\d) at \S+ ns: peak W (\S+) of VDD} $text -> event level]} {
            if {$level > 0.5} {lappend result "$event [expr {$index / 2}]"}
            incr index
        }
    }
    return $result
}

# The stand-in's setup, hold and CLK high time come out at 29, 6 and 100
# ps, so a step of the sweep is 3.4 ps and the guard band runs from width
# 18 to width 22.
test pulse-base {
    every width outside the guard band as it must be, and both early rows met
} -body {
    set result [pulse base]
    list {*}[figures $result {tsu_ns 3 th_ns 3 tcw_ns 3}] {*}[summary $result]
} -result {0.029 0.006 0.100 0 0.00 1.00 {}}

# F takes a falling D later than a rising one, so high pulses are sampled
# below the sum, and the hold of the rising D sets the sum
test pulse-under-band-inside {
    D falls into F 10 ps late, and the first high pulse sampled is width 18,
    inside the band
} -body {
    summary [pulse under_inside ffall 15]
} -result {0 0.00 1.00 {}}

test pulse-under-band-past {
    D falls into F 11 ps late, so width 17, just under the band, is sampled
} -body {
    summary [pulse under_past ffall 16]
} -result {1 0.00 1.00 {{high 17}}}

test pulse-under-band-past-rising {
    D rises into F 11 ps late, so the hold of the falling D sets the sum
    and low pulse 17 is sampled
} -body {
    summary [pulse under_past_rising frise 16]
} -result {1 0.00 1.00 {{low 17}}}

# an RC on F's input lets a short pulse leave F sooner than a long one, so
# pulses just over the sum are not sampled
test pulse-over-band-inside {
    a 48 ps RC, and the last blocked width is inside the band
} -body {
    summary [pulse over_inside ftau 48]
} -result {0 0.00 1.00 {}}

test pulse-over-band-past {
    a 50 ps RC leaves width 23, just over the band, unsampled both ways
} -body {
    summary [pulse over_past ftau 50]
} -result {2 0.00 1.00 {{high 23} {low 23}}}

# The master shuts 8 ps after CLK and a D change reaches it 2 ps late in one
# direction, so a change at the rising edge in that direction is taken.
# The early rows are the worst of all cases whichever direction it is.
test pulse-early-rising-taken {
    a rising D at the rising edge reaches E, so its return raises W and its
    held change does not
} -body {
    set result [pulse early_rising mrise 2 mshut 0.75]
    list {*}[figures $result {early_return_w 2 early_held_w 2}] [early_returns early_rising]
} -result {1.00 0.00 {{0 0}}}

test pulse-early-falling-taken {
    a falling D at the rising edge reaches E
} -body {
    set result [pulse early_falling mfall 2 mshut 0.75]
    list {*}[figures $result {early_return_w 2 early_held_w 2}] [early_returns early_falling]
} -result {1.00 0.00 {{1 0}}}

test pulse-held-no-warning-rising {
    W's gate has no E·FB term, so a high pulse and a falling held change
    never warn
} -body {
    set result [pulse no_efb keep_efb 0]
    list {*}[figures $result {misclassified 0 early_return_w 2 early_held_w 2}] \
        [llength [dict get $result misses]] [lsort -unique [lmap miss [dict get $result misses] {lindex $miss 0}]]
} -result {18 0.00 0.00 18 high}

test pulse-held-no-warning-falling {
    W's gate has no EB·F term, so a low pulse and a rising held change
    never warn
} -body {
    set result [pulse no_ebf keep_ebf 0]
    list {*}[figures $result {misclassified 0 early_return_w 2 early_held_w 2}] \
        [llength [dict get $result misses]] [lsort -unique [lmap miss [dict get $result misses] {lindex $miss 0}]]
} -result {18 0.00 0.00 18 low}

# F takes one direction of D later than the other, so the return search
# must keep the worse event's lead, or that direction's early returns come
# back after F has shut
test pulse-return-lead-falling {
    D falls into F 25 ps late, and every early return still leaves W at 0
} -body {
    set result [pulse lead_falling ffall 30]
    list {*}[figures $result {early_return_w 2 early_held_w 2}] [early_returns lead_falling]
} -result {0.00 1.00 {}}

test pulse-return-lead-rising {
    D rises into F 25 ps late
} -body {
    set result [pulse lead_rising frise 30]
    list {*}[figures $result {early_return_w 2 early_held_w 2}] [early_returns lead_rising]
} -result {0.00 1.00 {}}

# a run that cannot measure prints no figure, never a count of 0
test pulse-q-stuck {
    Q sits at half VDD, so no priming cycle sets it
} -body {
    summary [pulse q_stuck stuck 1]
} -result {none none none {}}

test pulse-setup-out-of-bracket {
    D reaches the master 500 ps late, past the setup bracket
} -body {
    summary [pulse setup_out mrise 500 mfall 500]
} -result {none none none {}}

test pulse-high-time-out-of-bracket {
    E reaches W's gate 800 ps late, past the CLK high time bracket
} -body {
    summary [pulse high_time_out slave 800]
} -result {none none none {}}

file delete -force $scratch
cleanupTests
