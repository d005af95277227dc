package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases drive_setup]
source [file join $root benches drive_setup.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc arc_table {lib cell name} {
    set library [lindex [char::lib::parse [char::read_text $lib]] 0]
    return [dict get [drive_setup::setup_arc $library $cell] $name]
}

proc round {value} {
    return [format %.6f $value]
}

# interpolation
test interpolate-inside-the-grid {
    at CLK 0.3 ns and D 0.2 ns, halfway and a quarter into the first cell:
    0.375*0.01 + 0.375*(-0.1) + 0.125*0.3 + 0.125*0.2 = 0.02875
} -body {
    round [drive_setup::interpolate [arc_table [case small.lib] kb_detff_1 rise_constraint] 0.3 0.2]
} -result 0.028750

test interpolate-below-the-grid {
    at CLK 0.02 ns and D 0.05 ns, u = -0.2 and w = -0.125 on the first cell:
    1.35*0.01 + (-0.225)*(-0.1) + (-0.15)*0.3 + 0.025*0.2 = -0.004
} -body {
    round [drive_setup::interpolate [arc_table [case small.lib] kb_detff_1 rise_constraint] 0.02 0.05]
} -result -0.004000

test interpolate-beyond-the-grid {
    at CLK 3 ns and D 0.3 ns, u = 1.25 on the last CLK segment and w = 0.5:
    (-0.125)*(-0.1) + 0.625*(-0.3) + (-0.125)*0.2 + 0.625*0.05 = -0.16875
} -body {
    round [drive_setup::interpolate [arc_table [case small.lib] kb_detff_1 rise_constraint] 3.0 0.3]
} -result -0.168750

test interpolate-on-a-grid-point {
    a grid point gives its entry, the fall table with its own indices
} -body {
    round [drive_setup::interpolate [arc_table [case small.lib] kb_ddc_1 fall_constraint] 0.5 2.5]
} -result 0.700000

test template-variables-in-the-other-order {
    a template that names the D slew first, with the values turned, gives
    the same figures inside and outside the grid
} -body {
    set table [arc_table [case swapped.lib] kb_detff_1 rise_constraint]
    list [round [drive_setup::interpolate $table 0.3 0.2]] [round [drive_setup::interpolate $table 0.02 0.05]]
} -result {0.028750 -0.004000}

test project-liberty-holds-every-arc {
    the typical Liberty's kb_detff_1 rise table interpolates to its own first
    entry at its first grid point, and each cell's two tables are found at
    both corners
} -body {
    set table [arc_table [file join $root lib kb_central_typ_1p20V_25C.lib] kb_detff_1 rise_constraint]
    set first [lindex [dict get $table rows] 0 0]
    set found {}
    foreach corner {typ_1p20V_25C slow_1p08V_125C} {
        set library [lindex [char::lib::parse [char::read_text [file join $root lib kb_central_$corner.lib]]] 0]
        foreach cell {kb_detff_1 kb_detffw_1 kb_ddc_1} {
            lappend found [lsort [dict keys [drive_setup::setup_arc $library $cell]]]
        }
    }
    list [lsort -unique $found] [llength $found] \
        [expr {[round [drive_setup::interpolate $table [lindex [dict get $table clk] 0] [lindex [dict get $table d] 0]]] == [round $first]}]
} -result {{{fall_constraint rise_constraint}} 6 1}

# greatest excess
test greatest-excess-first-of-the-events {
    kb_detff_1's rising D 20 ps over the Liberty and kb_ddc_1's falling D 12 ps
} -body {
    lindex [drive_setup::report [case small.lib] [case worst_first.out]] end
} -result {setup_excess_ps = 20.000}

test greatest-excess-last-of-the-events {
    kb_detff_1's rising D 12 ps over the Liberty and kb_ddc_1's falling D 25 ps
} -body {
    lindex [drive_setup::report [case small.lib] [case worst_last.out]] end
} -result {setup_excess_ps = 25.000}

test greatest-of-two-orders {
    the greater value wins whichever comes first
} -body {
    list [drive_setup::greatest {a 1.5 b 2.5}] [drive_setup::greatest {a 2.5 b 1.5}]
} -result {{b 2.5} {a 2.5}}

test greatest-of-negative-values {
    excesses below zero are compared as numbers, not by their text
} -body {
    drive_setup::greatest {a -10 b -2}
} -result {b -2}

test report-line-of-each-cell-and-edge {
    one line for each cell and edge ahead of the figure, naming cell,
    edge, driver and the Liberty's value
} -body {
    set lines [drive_setup::report [case small.lib] [case worst_first.out]]
    list [llength $lines] [lindex $lines 0] [lindex $lines 5]
} -result {7 {kb_detff_1 D rising, sg13g2_buf_1 D: lead 0.0300 ns, D slew 0.1000 ns, CLK slew 0.1000 ns, Liberty 0.0100 ns, excess 20.0 ps} {kb_ddc_1 D falling, sg13g2_buf_1 D: lead 0.0320 ns, D slew 0.1000 ns, CLK slew 0.1000 ns, Liberty 0.0200 ns, excess 12.0 ps}}

test ideal-comparison-figure {
    with the comparison run's lines the greatest excess of the ideal D
    follows the buffered one's
} -body {
    lrange [drive_setup::report [case small.lib] [case ideal.out]] end-1 end
} -result {{setup_excess_ps = 20.000} {ideal_setup_excess_ps = 2.500}}

# inputs that must fail
test missing-liberty-fails {
    a corner without a Liberty fails
} -body {
    drive_setup::report [case nokit.lib] [case worst_first.out]
} -returnCodes error -match glob -result {no Liberty */nokit.lib}

test missing-arc-fails {
    kb_ddc_1's D pin with a hold arc and no setup_rising arc fails
} -body {
    drive_setup::report [case no_arc.lib] [case worst_first.out]
} -returnCodes error -result {0 setup_rising arcs of kb_ddc_1 D to CLK, 1 expected}

test missing-table-fails {
    kb_detffw_1's setup arc without its fall_constraint fails
} -body {
    drive_setup::report [case no_fall_table.lib] [case worst_first.out]
} -returnCodes error -result {0 fall_constraint tables of kb_detffw_1 D, 1 expected}

test missing-cell-fails {
    a cell that the Liberty does not hold fails
} -body {
    set library [lindex [char::lib::parse [char::read_text [case small.lib]]] 0]
    drive_setup::setup_arc $library kb_c3_1
} -returnCodes error -result {0 cells kb_c3_1, 1 expected}

test garbled-bench-line-fails {
    a lead with a trailing letter fails and names its line
} -body {
    drive_setup::report [case small.lib] [case garbled.out]
} -returnCodes error -result {line 7: garbled figure detff_fall_lead_ns: detff_fall_lead_ns = 0.025x}

test missing-bench-line-fails {
    a log without kb_ddc_1's CLK slew of the rising D fails
} -body {
    drive_setup::report [case small.lib] [case missing.out]
} -returnCodes error -result {no figure ddc_rise_clk_slew_ns in the bench's log}

test repeated-bench-line-fails {
    a figure printed twice fails
} -body {
    drive_setup::report [case small.lib] [case twice.out]
} -returnCodes error -result {line 11: detffw_rise_lead_ns is printed twice}

test partial-ideal-lines-fail {
    a comparison run that left out one search's lines fails
} -body {
    drive_setup::report [case small.lib] [case partial_ideal.out]
} -returnCodes error -result {no figure ddc_fall_ideal_lead_ns, ddc_fall_ideal_d_slew_ns, ddc_fall_ideal_clk_slew_ns in the bench's log}

test missing-bench-log-fails {
    a run folder without run.log fails
} -body {
    drive_setup::report [case small.lib] [case run.log]
} -returnCodes error -match glob -result {no bench log */run.log}

test script-exits-non-zero-without-figure {
    the post script at a corner without a Liberty exits 1 and prints no figure
} -body {
    set env(SIGNOFF_DIR) $cases
    set env(SIGNOFF_CORNER) nocorner
    set code [catch {exec tclsh [file join $root benches drive_setup.tcl]} message options]
    unset env(SIGNOFF_DIR) env(SIGNOFF_CORNER)
    list $code [lmap k {0 2} {lindex [dict get $options -errorcode] $k}] [string match *setup_excess_ps* $message] \
        [string match "drive_setup: no Liberty *kb_central_nocorner.lib" $message]
} -result {1 {CHILDSTATUS 1} 0 1}

cleanupTests
