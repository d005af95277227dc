package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases w_fall]
source [file join $root benches w_fall.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc figure {lib log} {
    lindex [w_fall::report [case $lib] [case $log]] end
}

# the band around the simulated delay
test band-just-past-the-share {
    kb_detffw_1 at 300 fF simulated 0.632 ns against 0.6 ns: 5% is 31.6 ps,
    so the entry lies 0.4 ps outside, 0.063% of 0.632 ns
} -body {
    figure small.lib just_past.out
} -result {w_fall_outside_pct = 0.063}

test band-just-inside-the-share {
    simulated 0.6315 ns against 0.6 ns lies 0.075 ps inside the band
} -body {
    figure small.lib just_inside.out
} -result {w_fall_outside_pct = -0.012}

test band-floor-of-2-ps {
    a 30 ps entry against 31.9 and 28.1 ps lies inside the 2 ps floor, where
    5% alone would put it 0.3 ps outside
} -body {
    figure small.lib floor.out
} -result {w_fall_outside_pct = -0.313}

test band-pessimistic-liberty {
    a Liberty 0.1 ns above a simulated 0.6 ns lies outside the band as well
} -body {
    figure small.lib pessimistic.out
} -result {w_fall_outside_pct = 11.667}

test every-case-inside {
    every simulated delay on its entry leaves each 5% inside
} -body {
    figure small.lib inside.out
} -result {w_fall_outside_pct = -5.000}

# the worst of unequal cases
test worst-case-first {
    kb_detffw_1's x case at point a 9.286% outside, ahead of kb_ddc_1's y
    case at point c 7.5% outside
} -body {
    figure small.lib worst_first.out
} -result {w_fall_outside_pct = 9.286}

test worst-case-last {
    kb_detffw_1's x case at point a 15% outside, ahead of kb_ddc_1's y case
    at point c 17.222% outside
} -body {
    figure small.lib worst_last.out
} -result {w_fall_outside_pct = 17.222}

test report-line-of-each-case {
    one line for each cell, point and polarity ahead of the figure
} -body {
    set lines [w_fall::report [case small.lib] [case worst_first.out]]
    list [llength $lines] [lindex $lines 0] [lindex $lines 11]
} -result {13 {kb_detffw_1 W fall, E 1 F 0, E falls, CLK slew 0.1000 ns, load 0.3000 pF: simulated 0.7000 ns, Liberty 0.6000 ns, -14.3%, outside by 9.29%} {kb_ddc_1 W fall, E 0 F 1, E rises, CLK slew 0.1000 ns, load 0.3000 pF: simulated 0.8000 ns, Liberty 0.7000 ns, -12.5%, outside by 7.50%}}

# Liberty
test template-variables-in-the-other-order {
    a template that names the load first, with the values turned, gives the
    same figures
} -body {
    list [figure turned.lib worst_first.out] [figure turned.lib floor.out]
} -result {{w_fall_outside_pct = 9.286} {w_fall_outside_pct = -0.313}}

test project-liberty-holds-both-tables {
    each corner's Liberty holds the W fall table of both cells, and the
    table gives its own entry at CLK 0.174 ns and 300 fF
} -body {
    set found {}
    foreach corner {typ_1p20V_25C slow_1p08V_125C} {
        set library [lindex [char::lib::parse [char::read_text [file join $root lib kb_central_$corner.lib]]] 0]
        foreach cell {kb_detffw_1 kb_ddc_1} {
            set table [w_fall::fall_table $library $cell]
            set entry [lindex [dict get $table rows] 2 6]
            lappend found [list [lindex [dict get $table clk] 2] [lindex [dict get $table d] 6] \
                [expr {abs([drive_setup::interpolate $table 0.174 0.3] - $entry) < 1e-9}]]
        }
    }
    lsort -unique $found
} -result {{0.174 0.3 1}}

# inputs that must fail
test missing-arc-fails {
    kb_ddc_1's W with the falling_edge arc alone fails
} -body {
    figure no_arc.lib inside.out
} -returnCodes error -result {0 rising_edge arcs of kb_ddc_1 W from CLK, 1 expected}

test missing-liberty-fails {
    a corner without a Liberty fails
} -body {
    figure nokit.lib inside.out
} -returnCodes error -match glob -result {no Liberty */nokit.lib}

test missing-bench-line-fails {
    a log without kb_ddc_1's x case at point c fails
} -body {
    figure small.lib missing.out
} -returnCodes error -result {no figure ddc_c_x_ns in the bench's log}

test garbled-bench-line-fails {
    a CLK slew with its unit on the number fails and names its line
} -body {
    figure small.lib garbled.out
} -returnCodes error -result {line 9: garbled figure detffw_b_clk_slew_ns: detffw_b_clk_slew_ns = 0.1ns}

test negative-delay-fails {
    a delay below zero fails
} -body {
    figure small.lib negative.out
} -returnCodes error -result {line 15: ddc_a_y_ns is not positive: -0.2}

test repeated-bench-line-fails {
    a figure printed twice fails
} -body {
    figure small.lib twice.out
} -returnCodes error -result {line 6: detffw_a_y_ns is printed twice}

test missing-bench-log-fails {
    a run folder without run.log fails
} -body {
    figure small.lib run.log
} -returnCodes error -match glob -result {no bench log */run.log}

test script-exits-non-zero-without-figure {
    the post script at a corner without a Liberty exits 1 and prints no figure
} -body {
    set env(SIGNOFF_DIR) $cases
    set env(SIGNOFF_CORNER) nocorner
    set code [catch {exec tclsh [file join $root benches w_fall.tcl]} message options]
    unset env(SIGNOFF_DIR) env(SIGNOFF_CORNER)
    list $code [lmap k {0 2} {lindex [dict get $options -errorcode] $k}] [string match *w_fall_outside_pct* $message] \
        [string match "w_fall: no Liberty *kb_central_nocorner.lib" $message]
} -result {1 {CHILDSTATUS 1} 0 1}

cleanupTests
