package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root benches detff_period.sp]
set cell [file join $root tests cases sim period_cell.sp]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] period_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The bench with the stand-in cell after its title line, each pair of
# edits (a line of the bench and its replacement) applied first, run in a
# folder of its own. Times are in ps. Returns the figures that it printed,
# and under "said" the reasons it gave for printing none.
proc chain {name parameters {edits {}}} {
    set values [dict create tcw1 250 tcw0 250 tpq 300]
    foreach {key value} $parameters {
        if {![dict exists $values $key]} {error "no parameter $key"}
        dict set values $key $value
    }
    set line ".param gq=1m"
    dict for {key value} $values {
        append line " $key=${value}p"
    }
    set lines [split [read_text $::bench] \n]
    foreach {old new} $edits {
        set at [lsearch -exact -all $lines $old]
        if {[llength $at] != 1} {error "$name: the bench has [llength $at] lines \"$old\""}
        set lines [lreplace $lines $at $at {*}[split $new \n]]
    }
    set deck [join [list [lindex $lines 0] $line [read_text $::cell] {*}[lrange $lines 1 end]] \n]
    set folder [file join $::scratch $name]
    file mkdir $folder
    foreach {file content} [list deck.sp $deck .spiceinit "set num_threads=1\n"] {
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $content
        close $channel
    }
    catch {exec bash -c "cd [list $folder] && ngspice -b deck.sp > ngspice.out 2>&1"}
    set output [read_text [file join $folder ngspice.out]]
    if {![regexp -line {^tpq_rise\s+=} $output]} {
        error "$name: ngspice did not run the bench: [string range $output end-500 end]"
    }
    set figures [dict create said {}]
    foreach text [split $output \n] {
        if {[regexp {^(period_ns|high_ns|low_ns) = (\S*)$} $text -> key value]} {dict set figures $key $value}
        if {[regexp {^(the chain .*|the high-time search .*|the period search .*|a transient .*|a priming pulse .*)$} $text -> reason]} {
            dict lappend figures said $reason
        }
    }
    return $figures
}

# the period, or none and the reasons
proc period {figures} {
    if {![dict exists $figures period_ns]} {return [list none [dict get $figures said]]}
    return [dict get $figures period_ns]
}

# whether a figure lies in a range of ns
proc within {figures key low high} {
    if {![dict exists $figures $key]} {return "no $key: [dict get $figures said]"}
    set value [dict get $figures $key]
    if {[string is double -strict $value] && $value >= $low && $value <= $high} {return in}
    return "$key $value outside $low to $high"
}

# The stand-in stores where its CLK high time passes tcw1 or tcw0, and the
# closer to it the slower, so the high-time search ends about 30 ps past it,
# where Q comes 10% late. In the chain that 10% adds to tpq, and its
# switches act at time steps of up to 20 ps, so the limit of the low phase
# lies up to 80 ps past tpq at 300 ps.
test period-base {
    tcw 250 ps and CLK to Q 300 ps: the high time, the low phase and their sum
} -body {
    set figures [chain base {}]
    list [within $figures high_ns 0.25 0.30] [within $figures low_ns 0.30 0.38] \
        [expr {abs([dict get $figures period_ns] - [dict get $figures high_ns] - [dict get $figures low_ns]) < 1e-6}]
} -result {in in 1}

test period-follows-clk-to-q {
    200 ps more CLK to Q lengthens the low phase by 220 ps (Q's 10% comes
    with it), to 20 ps, so a bisection off by a factor cannot pass
} -body {
    set short [chain short {}]
    set long [chain long {tpq 500}]
    set step [expr {[dict get $long low_ns] - [dict get $short low_ns]}]
    expr {abs($step - 0.22) < 0.02 ? "in" : "the low phase moved $step ns"}
} -result in

# the high time is the worse event's
test period-high-time-storing-1-worse {
    storing 1 needs 250 ps and storing 0 200 ps, so the high time is set by 1
} -body {
    within [chain high_by_1 {tcw1 250 tcw0 200}] high_ns 0.25 0.30
} -result in

test period-high-time-storing-0-worse {
    storing 0 needs 250 ps and storing 1 200 ps, so the high time is set by 0
} -body {
    within [chain high_by_0 {tcw1 200 tcw0 250}] high_ns 0.25 0.30
} -result in

test period-high-time-both-200 {
    both events need 200 ps, so the high time falls by 50 ps
} -body {
    within [chain high_200 {tcw1 200 tcw0 200}] high_ns 0.20 0.25
} -result in

# the bracket of the low phase runs from 0.2 to 1.48 ns
test period-inside-long-end {
    CLK to Q of 1.25 ns puts the limit inside the long end
} -body {
    within [chain inside_long {tpq 1250}] low_ns 1.25 1.45
} -result in

test period-past-long-end {
    CLK to Q of 1.45 ns puts the limit past the long end, which fails, so
    no figure is printed
} -body {
    period [chain past_long {tpq 1450}]
} -result {none {{the chain fails at the long end of the bracket}}}

test period-inside-short-end {
    CLK to Q of 200 ps puts the limit inside the short end
} -body {
    within [chain inside_short {tpq 200}] low_ns 0.20 0.25
} -result in

test period-past-short-end {
    CLK to Q of 80 ps puts the limit below the short end, which passes, so
    no figure is printed
} -body {
    period [chain past_short {tpq 80}]
} -result {none {{the chain passes at the short end of the bracket}}}

test period-high-time-not-closed {
    a stand-in that needs 600 ps, past the 512 ps bracket, stores at no step
} -body {
    period [chain wide {tcw1 600 tcw0 600}]
} -result {none {{the high-time search ended at a bracket end}}}

# a pattern off by one cycle fails at every period
test period-extra-stage {
    a sixth cell between stages 2 and 3 delays stages 3 to 5 by one cycle
} -body {
    period [chain extra_stage {} {
        {xs3 q3 qb3 clkc q2 vdd 0 kb_detff_1}
        "xextra qx qbx clkc q2 vdd 0 kb_detff_1\nxs3 q3 qb3 clkc qx vdd 0 kb_detff_1"
    }]
} -result {none {{the chain fails at the long end of the bracket}}}

test period-pattern-a-cycle-late {
    D of the first stage takes each bit one cycle late
} -body {
    period [chain late {} {{.param dt='t0-low/2'} {.param dt='t0+period-low/2'}}]
} -result {none {{the chain fails at the long end of the bracket}}}

test period-checked-a-cycle-early {
    each stage is checked against bit n at rising edge n + k - 1
} -body {
    period [chain check_early {} {
        {        let sample = t0 + (n + $k)*period} {        let sample = t0 + (n + $k - 1)*period}
    }]
} -result {none {{the chain fails at the long end of the bracket}}}

test period-checked-a-cycle-late {
    each stage is checked against bit n at rising edge n + k + 1
} -body {
    period [chain check_late {} {
        {        let sample = t0 + (n + $k)*period} {        let sample = t0 + (n + $k + 1)*period}
    }]
} -result {none {{the chain fails at the long end of the bracket}}}

# a missing or garbled input
test period-garbled-bit {
    bit 4 of the pattern is driven as 0, and the chain carries what it is given
} -body {
    period [chain garbled {} {
        {+ {dt+4*period-ramp/2} 0 {dt+4*period+ramp/2} {vdd}} {+ {dt+4*period-ramp/2} 0 {dt+4*period+ramp/2} 0}
        {+ {dt+5*period-ramp/2} {vdd} {dt+5*period+ramp/2} 0} {+ {dt+5*period-ramp/2} 0 {dt+5*period+ramp/2} 0}
    }]
} -result {none {{the chain fails at the long end of the bracket}}}

test period-d-missing {
    the first stage's D source drives a node of its own, and D is held at 0
} -body {
    period [chain no_d {} {{vd1 d1 0 pwl(0 0} "rd1 d1 0 1meg\nvd1 d1x 0 pwl(0 0"}]
} -result {none {{the chain fails at the long end of the bracket}}}

test period-stage-4-missing {
    stage 4 is left out, and a resistor holds Q4 at 0
} -body {
    period [chain no_stage {} {{xs4 q4 qb4 clkc q3 vdd 0 kb_detff_1} {r4 q4 0 1meg}}]
} -result {none {{the chain fails at the long end of the bracket}}}

test period-clock-wrong {
    the chain's CLK is 10 ps wider than the high time asked for
} -body {
    period [chain wide_clock {} {
        {vclkc clkc clkp pulse(0 {vdd} {t0-ramp/2} {ramp} {ramp} {high-ramp} {period} 16)}
        {vclkc clkc clkp pulse(0 {vdd} {t0-ramp/2} {ramp} {ramp} {high-ramp+10p} {period} 16)}
    }]
} -result {none {{the chain fails at the long end of the bracket}}}

test period-run-short {
    the chain's transients stop 1 ns early, so the search is void
} -body {
    period [chain short_run {} {
        {    tran 5p $&stop_chain 0 $&tmax_search} "    let short_stop = stop_chain - 1e-9\n    tran 5p \$&short_stop 0 \$&tmax_search"
    }]
} -result {none {{a transient stopped before its end}}}

file delete -force $scratch
cleanupTests
