package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach part {corners results ngspice} {
    source [file join $root char $part.tcl]
}

# a deck under the corner's models and the extracted kb_detff_1, in its own
# folder; returns what ngspice printed
proc run_deck {name corner body} {
    set lines [list "* crosscheck $name at $corner"]
    lappend lines {*}[char::model_lines $corner]
    lappend lines ".param vdd=[dict get [char::corner $corner] vdd]"
    lappend lines ".include [file join $::root build extracted kb_detff_1.spice]"
    lappend lines {*}$body
    set output [lindex [char::simulate [file join $::root build crosscheck $corner $name] [join $lines \n]\n] 0]
    foreach line [split $output \n] {
        if {[regexp -nocase {^error|failed!$} [string trim $line]]} {error "$name: $line"}
    }
    return $output
}

# the bench's figures, with its own supply line left to the corner's
proc bench_period {corner} {
    set lines [lrange [split [char::read_text [file join $::root benches detff_period.sp]] \n] 1 end]
    set lines [lsearch -all -inline -not -regexp $lines {^\.param vdd=}]
    set output [run_deck detff_period $corner $lines]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(period_ns|high_ns) = (\S+)$} $line -> key value] && [char::is_number $value]} {
            dict set figures $key $value
        }
    }
    if {[dict size $figures] != 2} {
        error "the bench printed no period at $corner: [string range $output end-1500 end]"
    }
    return $figures
}

# A second simulation of the chain at one period and high time (ns), with
# its own check: stage k must hold 0 at rising edges 0 to k - 1 and bit n of
# the pattern at edge n + k. Returns the list of wrong levels, or passes.
proc chain_run {name corner period high} {
    set half [expr {0.5 * [dict get [char::corner $corner] vdd]}]
    set pattern {1 0 0 0 1 0 0 1 1 0 1 0}
    set t0 10.0
    set body {}
    foreach line [lrange [split [char::read_text [file join $::root tests cases sim detff_chain.sp]] \n] 1 end] {
        if {[regexp {^\.param high=} $line]} {set line ".param high=${high}n period=${period}n"}
        lappend body $line
    }
    lappend body .control "tran 5p [expr {$t0 + 16 * $period + 0.1}]n 0 20p"
    lappend body "meas tran width trig v(clk) val=$half rise=7 targ v(clk) val=$half fall=7"
    lappend body "meas tran cycle trig v(clk) val=$half rise=7 targ v(clk) val=$half rise=8"
    foreach stage {1 2 3 4 5} {
        for {set edge 0} {$edge <= 16} {incr edge} {
            lappend body "meas tran q${stage}_$edge find v(q$stage) at=[expr {$t0 + $edge * $period}]n"
        }
    }
    lappend body .endc .end
    set output [run_deck $name $corner $body]
    set levels [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> key value] && [char::is_number $value]} {dict set levels $key $value}
    }
    if {![dict exists $levels width] || abs([dict get $levels width] * 1e9 - $high) > 1e-3
            || ![dict exists $levels cycle] || abs([dict get $levels cycle] * 1e9 - $period) > 1e-3} {
        error "$name: CLK did not run at $period ns with $high ns high"
    }
    set wrong {}
    foreach stage {1 2 3 4 5} {
        for {set edge 0} {$edge <= 16} {incr edge} {
            set bit [expr {$edge - $stage}]
            if {$bit >= 12} {continue}
            set expected [expr {$bit < 0 ? 0 : [lindex $pattern $bit]}]
            set key q${stage}_$edge
            if {![dict exists $levels $key]} {error "$name: no level $key"}
            set level [dict get $levels $key]
            if {($level > $half) != $expected} {lappend wrong "$key=[format %.3f $level]"}
        }
    }
    return [expr {[llength $wrong] ? $wrong : "passes"}]
}

# The bench's least period, tried again on a chain of its own at the typical
# corner with the same time steps: it must pass there and fail 2% under it.
# A bisection off by a factor of two would fail the first or pass the second.
test least-period-of-the-kb_detff_1-chain {
    the bench's period passes a second simulation of the chain and 2% under
    it fails, at the bench's own high time, typical corner
} -body {
    set corner typ_1p20V_25C
    set figures [bench_period $corner]
    set period [dict get $figures period_ns]
    set high [dict get $figures high_ns]
    set under [expr {0.98 * $period}]
    set at [chain_run chain_at $corner $period $high]
    set below [chain_run chain_under $corner $under $high]
    puts [format "  %-52s bench %-10s second run %s, and at %.4f ns %s" "kb_detff_1 chain period, ns" $period $at $under \
        [expr {$below eq "passes" ? "passes" : "fails"}]]
    list $at [expr {$below ne "passes"}]
} -result {passes 1}

cleanupTests
